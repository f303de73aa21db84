use super::bench::Bench;
use super::cache::Cache;
use super::job::{Job, JobResult};
use super::pool::Pool;
use anyhow::{anyhow, Result};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, OnceLock};

// Cache in front of the pool.
pub struct Simulator {
    pub pool: Pool,
    pub cache: Cache,
    pub hits: AtomicUsize,
    pub runs: AtomicUsize,
    progress: OnceLock<Progress>,
}

// Transients done against the count printed before the run: a bar on a terminal, otherwise a line
// every so many transients, so that a log shows the run moving too.
pub struct Progress {
    bar: Option<indicatif::ProgressBar>,
    every: usize,
    printed: AtomicUsize, // lines printed so far, so that threads that count together print once
    expected: usize,     // the count printed before the run
    most: Option<usize>, // and the most it may come to, where refinement can add runs
}

// Lines in a log: one every twentieth of the count, and at least every 500 transients.
pub fn line_spacing(expected: usize) -> usize {
    (expected / 20).clamp(1, 500)
}

impl Progress {
    pub fn new(expected: usize, most: Option<usize>, terminal: bool) -> Result<Progress> {
        let bar = if terminal {
            let bar = indicatif::ProgressBar::new(expected.max(1) as u64);
            bar.set_style(indicatif::ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} transients {msg}").map_err(|error| anyhow!("{error}"))?);
            Some(bar)
        } else {
            None
        };
        Ok(Progress { bar, every: line_spacing(expected), printed: AtomicUsize::new(0), expected, most })
    }

    fn tick(&self, runs: usize, hits: usize) {
        let done = runs + hits;
        match &self.bar {
            Some(bar) => {
                if done as u64 > bar.length().unwrap_or(0) {
                    bar.set_length(done as u64);
                }
                bar.set_position(done as u64);
                bar.set_message(format!("({runs} simulated, {hits} from the cache{})", self.limit()));
            }
            None if self.due(done) => eprintln!("{}", self.line(runs, hits)),
            None => {}
        }
    }

    // A line is due each time the count passes another spacing, even where threads skip a value.
    fn due(&self, done: usize) -> bool {
        let lines = done / self.every;
        self.printed.fetch_max(lines, Ordering::Relaxed) < lines
    }

    fn limit(&self) -> String {
        self.most.map(|most| format!("; at most {most}")).unwrap_or_default()
    }

    pub fn line(&self, runs: usize, hits: usize) -> String {
        format!("{} of {} transients done ({runs} simulated, {hits} from the cache{})", runs + hits, self.expected, self.limit())
    }

    pub fn finish(&self, runs: usize, hits: usize) {
        match &self.bar {
            Some(bar) => bar.finish(),
            None => eprintln!("{}", self.line(runs, hits)),
        }
    }
}

impl Simulator {
    pub fn new(pool: Pool, cache: Cache) -> Simulator {
        Simulator { pool, cache, hits: AtomicUsize::new(0), runs: AtomicUsize::new(0), progress: OnceLock::new() }
    }

    pub fn show_progress(&self, progress: Progress) -> Result<()> {
        self.progress.set(progress).map_err(|_| anyhow!("progress is already shown for this run"))
    }

    pub fn finish_progress(&self) {
        if let Some(progress) = self.progress.get() {
            progress.finish(self.runs.load(Ordering::Relaxed), self.hits.load(Ordering::Relaxed));
        }
    }

    fn progress(&self) {
        if let Some(progress) = self.progress.get() {
            progress.tick(self.runs.load(Ordering::Relaxed), self.hits.load(Ordering::Relaxed));
        }
    }

    pub fn run(&self, bench: &Arc<Bench>, job: Job) -> Result<JobResult> {
        bench.check_job(&job.lines)?;
        let key = self.cache.key(bench, &job);
        if let Some(result) = self.cache.get(&key) {
            self.hits.fetch_add(1, Ordering::Relaxed);
            self.progress();
            return Ok(result);
        }
        let result = self.pool.run(bench, job)?;
        self.runs.fetch_add(1, Ordering::Relaxed);
        self.cache.put(&key, &result)?;
        self.progress();
        Ok(result)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn log_lines_follow_the_count() {
        assert_eq!(line_spacing(703), 35);
        assert_eq!(line_spacing(10), 1);
        assert_eq!(line_spacing(0), 1);
        assert_eq!(line_spacing(10_000), 500);
        assert_eq!(line_spacing(10_019), 500);
        assert_eq!(line_spacing(9_999), 499);
        let progress = Progress::new(703, Some(2_000), false).unwrap();
        assert_eq!(progress.line(30, 5), "35 of 703 transients done (30 simulated, 5 from the cache; at most 2000)");
        let progress = Progress::new(703, None, false).unwrap();
        let due: Vec<usize> = [34, 35, 35, 36, 69, 71, 71, 70, 105].into_iter().filter(|done| progress.due(*done)).collect();
        assert_eq!(due, [35, 71, 105]);
        assert_eq!(progress.line(700, 5), "705 of 703 transients done (700 simulated, 5 from the cache)");
    }
}
