use super::bench::Bench;
use super::cache::Cache;
use super::job::{Job, JobResult};
use super::pool::Pool;
use anyhow::Result;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Arc;

// Cache in front of the pool.
pub struct Simulator {
    pub pool: Pool,
    pub cache: Cache,
    pub hits: AtomicUsize,
    pub runs: AtomicUsize,
    every: AtomicUsize,    // a progress line every so many transients; 0 for none
    expected: AtomicUsize, // the counts printed before the run: before insertion, and at most
    most: AtomicUsize,
}

impl Simulator {
    pub fn new(pool: Pool, cache: Cache) -> Simulator {
        Simulator { pool, cache, hits: AtomicUsize::new(0), runs: AtomicUsize::new(0), every: AtomicUsize::new(0), expected: AtomicUsize::new(0), most: AtomicUsize::new(0) }
    }

    // Where no progress bar can be drawn (a CI log), a line every so many transients says how far the run is.
    pub fn report_every(&self, every: usize, expected: usize, most: usize) {
        self.every.store(every, Ordering::Relaxed);
        self.expected.store(expected, Ordering::Relaxed);
        self.most.store(most, Ordering::Relaxed);
    }

    fn progress(&self) {
        let every = self.every.load(Ordering::Relaxed);
        let (runs, hits) = (self.runs.load(Ordering::Relaxed), self.hits.load(Ordering::Relaxed));
        if every > 0 && (runs + hits) % every == 0 {
            eprintln!("{} transients done ({runs} simulated, {hits} from the cache); {} were counted before insertion and at most {}", runs + hits, self.expected.load(Ordering::Relaxed), self.most.load(Ordering::Relaxed));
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
