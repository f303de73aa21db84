mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

// A filtered characterisation run from a scratch project folder, which holds only what the case put in
// build/liberty. The kit is read, but the run must stop before its first worker starts.
fn filtered(label: &str, libraries: &[(&str, String)], arguments: &[&str]) -> (String, PathBuf) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = common::scratch(label);
    std::fs::create_dir_all(folder.join("build/liberty")).unwrap();
    for (name, text) in libraries {
        std::fs::write(folder.join("build/liberty").join(name), text).unwrap();
    }
    let flow = root.join("flows/ci.toml");
    let output = Command::new(common::WORKER)
        .arg("characterize")
        .arg("--flow")
        .arg(&flow)
        .args(arguments)
        .args(["-j", "1"])
        .env("RUST_BACKTRACE", "1")
        .current_dir(&folder)
        .output()
        .unwrap();
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "the run went ahead:\n{printed}");
    assert!(
        !folder.join("build/runs").exists(),
        "a run folder was made, so workers were started:\n{printed}"
    );
    (printed, folder)
}

#[test]
fn filtered_run_without_an_earlier_library_fails_first() {
    let (printed, folder) = filtered(
        "no-earlier",
        &[],
        &[
            "--cell",
            "clkinv_1",
            "--corner",
            "ff_n40C_1v95",
            "--arc",
            "leakage",
        ],
    );
    assert!(
        printed.contains("build/liberty/ogrin__ff_n40C_1v95.lib is not written yet"),
        "{printed}"
    );
    assert!(
        printed.contains("a whole run of library ogrin at ff_n40C_1v95"),
        "{printed}"
    );
    assert!(
        !printed.to_lowercase().contains("backtrace"),
        "a user error printed a trace:\n{printed}"
    );
    std::fs::remove_dir_all(folder).ok();
}

#[test]
fn filtered_run_on_a_library_without_a_cell_fails_first() {
    let sample = common::sample();
    let start = sample
        .find("    cell (\"sky130_fd_sc_hd__dlclkp_1\")")
        .unwrap();
    let end = sample
        .find("    cell (\"sky130_fd_sc_hd__clkinv_1\")")
        .unwrap();
    let without = format!("{}{}", &sample[..start], &sample[end..]);
    let (printed, folder) = filtered(
        "no-cell",
        &[("ogrin__tt_025C_1v80.lib", without)],
        &[
            "--cell",
            "clkinv_1",
            "--corner",
            "tt_025C_1v80",
            "--arc",
            "A-Y",
        ],
    );
    assert!(printed.contains("build/liberty/ogrin__tt_025C_1v80.lib lacks what this filtered run would keep from it: cell sky130_fd_sc_hd__dlclkp_1;"), "{printed}");
    std::fs::remove_dir_all(folder).ok();
}

#[test]
fn filtered_run_on_a_library_without_a_table_names_it() {
    let sample = common::sample();
    let setup = sample.find("timing_type : setup_rising").unwrap();
    let table = setup + sample[setup..].find("fall_constraint (").unwrap();
    assert!(
        table < sample.find("timing_type : hold_rising").unwrap(),
        "the sample's setup group has no fall_constraint"
    );
    let without = format!(
        "{}fall_constraint_gone ({}",
        &sample[..table],
        &sample[table + "fall_constraint (".len()..]
    );
    let (printed, folder) = filtered(
        "no-table",
        &[("ogrin__tt_025C_1v80.lib", without)],
        &["--cell", "clkinv_1", "--corner", "tt_025C_1v80"],
    );
    assert!(printed.contains("lacks what this filtered run would keep from it: sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising/fall_constraint;"), "{printed}");
    std::fs::remove_dir_all(folder).ok();
}

// Every cell of library ogrin with every arc, filtered away from the other library only: nothing would
// be kept from an earlier file, so none is needed. The run goes ahead (and is stopped by its count).
#[test]
fn a_filter_that_keeps_a_whole_library_needs_no_earlier_one() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = common::scratch("whole-library");
    let output = Command::new(common::WORKER)
        .arg("characterize")
        .arg("--flow")
        .arg(root.join("flows/ci.toml"))
        .args([
            "--cell",
            "dlclkp_1,clkinv_1",
            "--corner",
            "ff_n40C_1v95",
            "--count",
        ])
        .current_dir(&folder)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let ogrin = ogrin::characterize::Flow::read(Some(&root.join("flows/ci.toml"))).unwrap();
    let description = ogrin::cells::Description::for_kit(&ogrin.kit).unwrap();
    let parts = ogrin::characterize::select(
        &ogrin,
        &description,
        &["dlclkp_1".to_string(), "clkinv_1".to_string()],
        &["ff_n40C_1v95".to_string()],
    )
    .unwrap();
    assert!(ogrin::characterize::earlier_libraries(
        &folder,
        ogrin::characterize::Target::Liberty,
        &ogrin,
        &description,
        &parts,
        &[]
    )
    .unwrap()
    .is_empty());
    let one = ogrin::characterize::select(
        &ogrin,
        &description,
        &["dlclkp_1".to_string()],
        &["ff_n40C_1v95".to_string()],
    )
    .unwrap();
    assert!(ogrin::characterize::earlier_libraries(
        &folder,
        ogrin::characterize::Target::Liberty,
        &ogrin,
        &description,
        &one,
        &[]
    )
    .is_err());
    std::fs::remove_dir_all(folder).ok();
}

// Without --screen, the tables that screening takes still merge only into a library written whole
// (design review finding 25).
#[test]
fn screening_arcs_without_screen_need_a_whole_library() {
    let (printed, folder) = filtered(
        "screen-arcs",
        &[],
        &[
            "--corner",
            "ff_n40C_1v95",
            "--arc",
            "delay,capacitance,leakage",
        ],
    );
    assert!(
        printed.contains("build/liberty/ogrin__ff_n40C_1v95.lib is not written yet"),
        "{printed}"
    );
    assert!(!folder.join("build/screen").exists());
    std::fs::remove_dir_all(folder).ok();
}

// A screening count names no constraint job and writes nothing; a screening run that needs an earlier
// screening library fails before its workers start and leaves build/liberty alone.
#[test]
fn a_screening_run_counts_and_fails_apart_from_build_liberty() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = common::scratch("screen-count");
    let output = Command::new(common::WORKER)
        .arg("characterize")
        .arg("--flow")
        .arg(root.join("flows/ci.toml"))
        .args(["--screen", "--corner", "tt_025C_1v80", "--count"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let table = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(
        table.contains("delay and slew") && table.contains("leakage"),
        "{table}"
    );
    for constraint in ["setup", "hold", "pulse"] {
        assert!(!table.contains(constraint), "{table}");
    }
    assert!(!folder.join("build").exists());
    std::fs::remove_dir_all(&folder).ok();

    let whole = common::sample();
    let (printed, folder) = filtered(
        "screen-earlier",
        &[("ogrin__tt_025C_1v80.lib", whole.clone())],
        &["--screen", "--cell", "clkinv_1", "--corner", "tt_025C_1v80"],
    );
    assert!(
        printed.contains("build/screen/ogrin__tt_025C_1v80.lib is not written yet"),
        "{printed}"
    );
    assert_eq!(
        std::fs::read_to_string(folder.join("build/liberty/ogrin__tt_025C_1v80.lib")).unwrap(),
        whole
    );
    std::fs::remove_dir_all(folder).ok();
}
