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
}

impl Simulator {
    pub fn new(pool: Pool, cache: Cache) -> Simulator {
        Simulator { pool, cache, hits: AtomicUsize::new(0), runs: AtomicUsize::new(0) }
    }

    pub fn run(&self, bench: &Arc<Bench>, job: Job) -> Result<JobResult> {
        let key = self.cache.key(bench, &job);
        if let Some(result) = self.cache.get(&key) {
            self.hits.fetch_add(1, Ordering::Relaxed);
            return Ok(result);
        }
        let result = self.pool.run(bench, job)?;
        self.runs.fetch_add(1, Ordering::Relaxed);
        self.cache.put(&key, &result)?;
        Ok(result)
    }
}
