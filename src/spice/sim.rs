use super::bench::Bench;
use super::cache::{Cache, Lookup};
use super::job::{Job, JobResult};
use super::pool::Pool;
use anyhow::{anyhow, Result};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, OnceLock};
use std::time::{Duration, Instant};

// Cache in front of the pool.
pub struct Simulator {
    pub pool: Pool,
    pub cache: Cache,
    pub hits: AtomicUsize,
    pub runs: AtomicUsize,
    progress: OnceLock<Progress>,
    search_transients: AtomicUsize, // what a search is expected to cost, where the caller knows it
}

// Transients done against a total: a bar on a terminal, otherwise a line every so many transients and
// at most one every few seconds, so that a log shows the run moving without filling up. The total starts
// at the count printed before the run and grows as the measurements announce work past it
// (refinement, a search that widens), so the done count never passes it. Threads tick in any order,
// so the shown figures are taken and shown under one lock and only ever rise.
pub struct Progress {
    bar: Option<indicatif::ProgressBar>,
    every: usize,
    pause: Duration,     // least time between two log lines
    counted: usize,      // the count printed before the run
    most: Option<usize>, // its estimate with the most insertions, where refinement can add runs
    shown: Mutex<Shown>,
}

#[derive(Default)]
struct Shown {
    planned: usize, // transients the measurements announced so far
    total: usize,
    done: usize,
    lines: usize,          // spacings passed at the last log line
    last: Option<Instant>, // when that line was printed
}

// Lines in a log: one every twentieth of the count, and at least every 500 transients.
pub fn line_spacing(expected: usize) -> usize {
    (expected / 20).clamp(1, 500)
}

pub const LINE_PAUSE: Duration = Duration::from_secs(5);

impl Progress {
    pub fn new(expected: usize, most: Option<usize>, terminal: bool) -> Result<Progress> {
        let bar = if terminal {
            Some(indicatif::ProgressBar::new(expected.max(1) as u64))
        } else {
            None
        };
        Progress::with_bar(expected, most, bar, LINE_PAUSE)
    }

    fn with_bar(
        expected: usize,
        most: Option<usize>,
        bar: Option<indicatif::ProgressBar>,
        pause: Duration,
    ) -> Result<Progress> {
        if let Some(bar) = &bar {
            bar.set_style(
                indicatif::ProgressStyle::with_template(
                    "{elapsed_precise} [{bar:30}] {pos}/{len} transients {msg}",
                )
                .map_err(|error| anyhow!("{error}"))?,
            );
        }
        Ok(Progress {
            bar,
            every: line_spacing(expected),
            pause,
            counted: expected,
            most,
            shown: Mutex::new(Shown {
                total: expected,
                ..Shown::default()
            }),
        })
    }

    fn shown(&self) -> std::sync::MutexGuard<'_, Shown> {
        self.shown
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    // Work a measurement is about to run, at most this many transients.
    pub fn plan(&self, transients: usize) {
        let mut shown = self.shown();
        shown.planned += transients;
        shown.total = shown.total.max(shown.planned);
    }

    // Moves the shown counts on and hands `print` the log line where one is due. The counters are read
    // and the line printed under the lock, so that no thread shows a lower count after a higher one.
    fn tick(
        &self,
        counters: impl FnOnce() -> (usize, usize),
        now: Instant,
        print: impl FnOnce(&str),
    ) {
        let mut shown = self.shown();
        let (runs, hits) = counters();
        shown.done = shown.done.max(runs + hits);
        shown.total = shown.total.max(shown.done);
        let (done, total) = (shown.done, shown.total);
        match &self.bar {
            Some(bar) => {
                bar.set_length(total as u64);
                bar.set_position(done as u64);
                bar.set_message(format!(
                    "({runs} simulated, {hits} from the cache{})",
                    self.limit()
                ));
            }
            None => {
                let lines = done / self.every;
                let rested = shown
                    .last
                    .is_none_or(|last| now.duration_since(last) >= self.pause);
                if lines > shown.lines && rested {
                    shown.lines = lines;
                    shown.last = Some(now);
                    print(&self.line(done, total, runs, hits));
                }
            }
        }
    }

    fn limit(&self) -> String {
        self.most
            .map(|most| format!("; {most} estimated {}", crate::characterize::MOST))
            .unwrap_or_default()
    }

    fn line(&self, done: usize, total: usize, runs: usize, hits: usize) -> String {
        format!(
            "{done} of {total} transients done ({runs} simulated, {hits} from the cache{})",
            self.limit()
        )
    }

    // Every job has ended, so the total is what was done. A bar is left on its own line, since
    // indicatif leaves the cursor at its end.
    pub fn finish(&self, runs: usize, hits: usize) -> String {
        let done = runs + hits;
        let mut text = String::new();
        if let Some(bar) = &self.bar {
            bar.set_length(done as u64);
            bar.set_position(done as u64);
            bar.finish();
            text.push('\n');
        }
        text.push_str(&format!("{done} transients done ({runs} simulated, {hits} from the cache), against {} counted before the run", self.counted));
        text
    }
}

impl Simulator {
    pub fn new(pool: Pool, cache: Cache) -> Simulator {
        Simulator {
            pool,
            cache,
            hits: AtomicUsize::new(0),
            runs: AtomicUsize::new(0),
            progress: OnceLock::new(),
            search_transients: AtomicUsize::new(0),
        }
    }

    pub fn show_progress(&self, progress: Progress) -> Result<()> {
        self.progress
            .set(progress)
            .map_err(|_| anyhow!("progress is already shown for this run"))
    }

    pub fn finish_progress(&self) {
        if let Some(progress) = self.progress.get() {
            eprintln!(
                "{}",
                progress.finish(
                    self.runs.load(Ordering::Relaxed),
                    self.hits.load(Ordering::Relaxed)
                )
            );
        }
    }

    // The transients a search is planned at, as the last run measured them; None before it is set.
    pub fn set_search_transients(&self, transients: usize) {
        self.search_transients.store(transients, Ordering::Relaxed);
    }

    pub fn search_transients(&self) -> Option<usize> {
        Some(self.search_transients.load(Ordering::Relaxed)).filter(|transients| *transients > 0)
    }

    // Transients a measurement is about to run; the progress total grows where they pass the count.
    pub fn plan(&self, transients: usize) {
        if let Some(progress) = self.progress.get() {
            progress.plan(transients);
        }
    }

    fn progress(&self) {
        if let Some(progress) = self.progress.get() {
            progress.tick(
                || {
                    (
                        self.runs.load(Ordering::Relaxed),
                        self.hits.load(Ordering::Relaxed),
                    )
                },
                Instant::now(),
                |line| eprintln!("{line}"),
            );
        }
    }

    pub fn run(&self, bench: &Arc<Bench>, job: Job) -> Result<JobResult> {
        bench.check_job(&job.lines)?;
        let key = self.cache.key(bench, &job);
        let claim = match self.cache.lookup(&key) {
            Lookup::Cached(result) => {
                self.hits.fetch_add(1, Ordering::Relaxed);
                self.progress();
                return Ok(result);
            }
            Lookup::Claimed(claim) => claim,
        };
        let result = self.pool.run(bench, job)?;
        self.runs.fetch_add(1, Ordering::Relaxed);
        self.cache.put(&key, &result)?;
        drop(claim);
        self.progress();
        Ok(result)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // A log that pauses no time between lines, and one that holds its lines in memory.
    fn unpaused(expected: usize, most: Option<usize>) -> Progress {
        Progress::with_bar(expected, most, None, Duration::ZERO).unwrap()
    }

    fn ticked(progress: &Progress, done: usize, now: Instant) -> Option<String> {
        let mut printed = None;
        progress.tick(|| (done, 0), now, |line| printed = Some(line.to_string()));
        printed
    }

    #[test]
    fn log_lines_follow_the_count() {
        assert_eq!(line_spacing(703), 35);
        assert_eq!(line_spacing(10), 1);
        assert_eq!(line_spacing(0), 1);
        assert_eq!(line_spacing(10_000), 500);
        assert_eq!(line_spacing(10_019), 500);
        assert_eq!(line_spacing(9_999), 499);
        let progress = unpaused(703, Some(2_000));
        assert_eq!(
            progress.line(35, 703, 30, 5),
            "35 of 703 transients done (30 simulated, 5 from the cache; 2000 estimated with the most insertions)"
        );
        let progress = unpaused(703, None);
        let now = Instant::now();
        let due: Vec<usize> = [34, 35, 35, 36, 69, 71, 71, 70, 105]
            .into_iter()
            .filter(|done| ticked(&progress, *done, now).is_some())
            .collect();
        assert_eq!(due, [35, 71, 105]);
    }

    // An all-cache run ticks hundreds of times in half a second; its log gets the first line alone
    // until the pause has passed, and then the next one due.
    #[test]
    fn log_lines_wait_out_the_pause() {
        let progress = Progress::new(400, None, false).unwrap();
        let start = Instant::now();
        let mut printed = Vec::new();
        for done in 1..=400 {
            let now = start + Duration::from_micros(1_250 * done as u64);
            printed.extend(ticked(&progress, done, now));
        }
        assert_eq!(
            printed,
            ["20 of 400 transients done (20 simulated, 0 from the cache)"]
        );
        let just_short =
            start + Duration::from_micros(25_000) + LINE_PAUSE - Duration::from_millis(1);
        assert_eq!(ticked(&progress, 401, just_short), None);
        let after = start + Duration::from_micros(25_000) + LINE_PAUSE;
        assert_eq!(
            ticked(&progress, 401, after).as_deref(),
            Some("401 of 401 transients done (401 simulated, 0 from the cache)")
        );
        assert_eq!(ticked(&progress, 402, after + LINE_PAUSE), None);
    }

    // "X of Y" from a progress line.
    fn counts(line: &str) -> (usize, usize) {
        let mut words = line.split_whitespace();
        let done = words.next().unwrap().parse().unwrap();
        assert_eq!(words.next(), Some("of"), "{line}");
        (done, words.next().unwrap().parse().unwrap())
    }

    // A job list counted at 10 that refinement grows to 40 while it runs, ticked by threads that read the
    // counters late (done 6, then 4, then 3), and work past every announcement at the end.
    fn replay(progress: &Progress) -> Vec<(usize, usize)> {
        let now = Instant::now();
        let mut shown = Vec::new();
        let mut record = |progress: &Progress, done: usize| {
            let line = ticked(progress, done, now);
            match &progress.bar {
                Some(bar) => shown.push((bar.position() as usize, bar.length().unwrap() as usize)),
                None => shown.extend(line.map(|line| counts(&line))),
            }
        };
        progress.plan(8);
        for done in [1, 2, 6, 4, 3, 7, 8] {
            record(progress, done);
        }
        progress.plan(20);
        for done in 9..=25 {
            record(progress, done);
        }
        progress.plan(12);
        for done in [26, 30, 29, 40, 38, 41, 44] {
            record(progress, done);
        }
        shown
    }

    fn holds(shown: &[(usize, usize)]) {
        assert!(shown.len() > 10, "{shown:?}");
        for pair in shown.windows(2) {
            assert!(
                pair[1].0 >= pair[0].0 && pair[1].1 >= pair[0].1,
                "a count fell: {shown:?}"
            );
        }
        assert!(
            shown.iter().all(|(done, total)| done <= total),
            "done passed the total: {shown:?}"
        );
        assert_eq!(shown.first().unwrap().1, 10);
        assert!(
            shown.iter().any(|(_, total)| *total == 40),
            "the total did not grow with the plan: {shown:?}"
        );
        assert_eq!(*shown.last().unwrap(), (44, 44));
    }

    #[test]
    fn a_growing_job_list_never_shows_done_past_its_total_or_falling() {
        holds(&replay(&unpaused(10, None)));
        let bar = indicatif::ProgressBar::with_draw_target(
            Some(10),
            indicatif::ProgressDrawTarget::hidden(),
        );
        let progress = Progress::with_bar(10, None, Some(bar), LINE_PAUSE).unwrap();
        holds(&replay(&progress));
        assert_eq!(progress.finish(40, 4), "\n44 transients done (40 simulated, 4 from the cache), against 10 counted before the run");
        assert_eq!(
            unpaused(10, None).finish(40, 4),
            "44 transients done (40 simulated, 4 from the cache), against 10 counted before the run"
        );
    }

    // Threads that count a job and tick at once, as the simulator's do: the printed counts never fall.
    #[test]
    fn progress_from_many_threads_never_goes_backwards() {
        let progress = unpaused(309, None);
        let runs = AtomicUsize::new(0);
        let printed = Mutex::new(Vec::new());
        std::thread::scope(|scope| {
            for _ in 0..8 {
                scope.spawn(|| {
                    for _ in 0..300 {
                        runs.fetch_add(1, Ordering::Relaxed);
                        progress.tick(
                            || (runs.load(Ordering::Relaxed), 0),
                            Instant::now(),
                            |line| printed.lock().unwrap().push(counts(line)),
                        );
                    }
                });
            }
        });
        let printed = printed.into_inner().unwrap();
        assert!(printed.len() > 100, "{}", printed.len());
        for pair in printed.windows(2) {
            assert!(
                pair[1].0 > pair[0].0 && pair[1].1 >= pair[0].1,
                "a count fell: {pair:?}"
            );
        }
        assert_eq!(*printed.last().unwrap(), (2_400, 2_400));
    }
}
