#![allow(dead_code)]

use ogrin::cells::Description;
use ogrin::characterize::{read_corner, Context, CornerData, Engine, Flow, Part};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

pub const WORKER: &str = env!("CARGO_BIN_EXE_ogrin");

// A written library of the CI flow at tt_025C_1v80, as a filtered run finds it.
pub fn sample() -> String {
    std::fs::read_to_string(
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/write/ogrin__tt_025C_1v80.lib"),
    )
    .unwrap()
}

pub fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ogrin-test-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

// Engine root of every session in one cargo test run, which is the parent of each test binary, so a
// job that one test simulated is read from the cache by every later one. Folders of runs whose cargo
// has ended are removed.
pub fn shared_root() -> &'static Path {
    static ROOT: OnceLock<PathBuf> = OnceLock::new();
    ROOT.get_or_init(|| {
        let runs = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-runs");
        let run = std::os::unix::process::parent_id();
        for entry in std::fs::read_dir(&runs).into_iter().flatten().flatten() {
            let id = entry
                .file_name()
                .to_str()
                .and_then(|name| name.parse::<u32>().ok());
            if id.is_some_and(|id| id != run && !Path::new("/proc").join(id.to_string()).exists()) {
                std::fs::remove_dir_all(entry.path()).ok();
            }
        }
        let root = runs.join(run.to_string());
        std::fs::create_dir_all(&root).expect("shared test root");
        root
    })
}

// One cell at tt_025C_1v80 on the embedded CI flow, with its own workers and run folder. The cache is
// shared by every session of the cargo test run, and the scratch folder holds the test's own files.
pub struct Session {
    pub flow: Flow,
    pub description: Description,
    pub corner: CornerData,
    pub engine: Engine,
    pub root: PathBuf,
    pub cell: String,
}

impl Session {
    pub fn tt(cell: &str, label: &str, workers: usize) -> Session {
        let flow = Flow::read(None).expect("embedded flow");
        let description = Description::for_kit(&flow.kit).expect("kit description");
        let corner = read_corner(&description, "tt_025C_1v80").expect("shipped tt corner");
        let root = scratch(label);
        let parts = vec![Part {
            library: "test".to_string(),
            cell: cell.to_string(),
            corner: corner.name.clone(),
        }];
        let engine = Engine::start(
            &flow,
            &description,
            std::slice::from_ref(&corner),
            &parts,
            Some(workers),
            shared_root(),
            Path::new(WORKER),
        )
        .expect("engine");
        Session {
            flow,
            description,
            corner,
            engine,
            root,
            cell: cell.to_string(),
        }
    }

    pub fn clock_gate_tt(label: &str, workers: usize) -> Session {
        Session::tt("dlclkp_1", label, workers)
    }

    pub fn context(&self) -> Context<'_> {
        let cell = self.description.cell(&self.cell).expect("cell");
        self.engine
            .context(&self.corner, &self.description, cell, &self.flow.method)
            .expect("context")
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        std::fs::remove_dir_all(&self.root).ok();
        std::fs::remove_dir_all(&self.engine.run_dir).ok();
    }
}
