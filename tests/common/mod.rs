#![allow(dead_code)]

use ogrin::cells::Description;
use ogrin::characterize::{read_corner, Context, CornerData, Engine, Flow, Part};
use std::path::{Path, PathBuf};

pub const WORKER: &str = env!("CARGO_BIN_EXE_ogrin");

pub fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ogrin-test-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

// One cell at tt_025C_1v80 on the embedded CI flow, with its own workers and cache in a scratch folder.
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
        let parts = vec![Part { library: "test".to_string(), cell: cell.to_string(), corner: corner.name.clone() }];
        let engine = Engine::start(&flow, &description, std::slice::from_ref(&corner), &parts, Some(workers), &root, Path::new(WORKER)).expect("engine");
        Session { flow, description, corner, engine, root, cell: cell.to_string() }
    }

    pub fn clock_gate_tt(label: &str, workers: usize) -> Session {
        Session::tt("dlclkp_1", label, workers)
    }

    pub fn context(&self) -> Context<'_> {
        let cell = self.description.cell(&self.cell).expect("cell");
        self.engine.context(&self.corner, &self.description, cell, &self.flow.method).expect("context")
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        std::fs::remove_dir_all(&self.root).ok();
    }
}
