mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

// A characterisation run from a scratch project folder that must be refused before its first worker
// starts: no run folder is made and no count table is printed. Returns what it printed on stderr.
fn refused(
    label: &str,
    prepare: impl FnOnce(&Path),
    flow: &str,
    arguments: &[&str],
) -> (String, PathBuf) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = common::scratch(label);
    prepare(&folder);
    let output = Command::new(common::WORKER)
        .arg("characterize")
        .arg("--flow")
        .arg(root.join(flow))
        .args(arguments)
        .args(["-j", "1"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    let table = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(!output.status.success(), "the run went ahead:\n{printed}");
    assert!(
        !folder.join("build/runs").exists(),
        "a run folder was made, so workers were started:\n{printed}"
    );
    assert!(
        !table.contains("estimated total"),
        "the count was printed first:\n{table}"
    );
    (printed, folder)
}

#[test]
fn flow_names_with_a_space_or_dots_fail_before_a_worker_starts() {
    for (case, name) in [("spaced_name", "my flow"), ("dotted_name", "../../evil")] {
        let (printed, folder) =
            refused(case, |_| {}, &format!("tests/cases/flows/{case}.toml"), &[]);
        assert!(
            printed.contains(&format!(
                "flow name '{name}' must be letters, digits, _ and - only"
            )),
            "{printed}"
        );
        assert!(!folder.join("build").exists() && !folder.parent().unwrap().join("evil").exists());
        std::fs::remove_dir_all(folder).ok();
    }
}

#[test]
fn an_output_that_can_not_be_written_fails_before_a_worker_starts() {
    let (printed, folder) = refused(
        "output-folder",
        |folder| {
            std::fs::create_dir_all(folder.join("build/liberty/ogrin_seq__tt_025C_1v80.lib"))
                .unwrap()
        },
        "flows/ci.toml",
        &["--corner", "tt_025C_1v80"],
    );
    assert!(
        printed.contains("build/liberty/ogrin_seq__tt_025C_1v80.lib is a folder where the run writes a file; remove it"),
        "{printed}"
    );
    assert!(!folder
        .join("build/liberty/ogrin__tt_025C_1v80.lib")
        .exists());
    std::fs::remove_dir_all(folder).ok();
}

#[test]
fn a_library_file_holding_a_cell_the_flow_does_not_name_is_not_written_over() {
    let (printed, folder) = refused(
        "foreign-cell",
        |folder| {
            std::fs::create_dir_all(folder.join("build/liberty")).unwrap();
            std::fs::write(
                folder.join("build/liberty/ogrin__tt_025C_1v80.lib"),
                common::sample(),
            )
            .unwrap();
        },
        "tests/cases/flows/mine.toml",
        &[],
    );
    assert!(
        printed.contains("build/liberty/ogrin__tt_025C_1v80.lib holds sky130_fd_sc_hd__dlclkp_1, which library ogrin of flow mine does not name"),
        "{printed}"
    );
    assert_eq!(
        std::fs::read_to_string(folder.join("build/liberty/ogrin__tt_025C_1v80.lib")).unwrap(),
        common::sample()
    );
    std::fs::remove_dir_all(folder).ok();
}

// The earlier library names the run of each cell, so only the missing list stops the run.
#[test]
fn a_filtered_run_without_the_list_beside_its_library_fails_first() {
    let mut library = common::sample();
    for cell in ["dlclkp_1", "clkinv_1"] {
        let opening = format!("    cell (\"sky130_fd_sc_hd__{cell}\") {{\n");
        library = library.replace(
            &opening,
            &format!("{opening}        /* measured by run ci-1c7692e-2026-12-20-1 */\n"),
        );
    }
    let (printed, folder) = refused(
        "no-list",
        |folder| {
            std::fs::create_dir_all(folder.join("build/liberty")).unwrap();
            std::fs::write(
                folder.join("build/liberty/ogrin__tt_025C_1v80.lib"),
                library,
            )
            .unwrap();
        },
        "flows/ci.toml",
        &[
            "--cell",
            "clkinv_1",
            "--corner",
            "tt_025C_1v80",
            "--arc",
            "leakage",
        ],
    );
    assert!(
        printed.contains("build/liberty/ogrin__tt_025C_1v80.left_out.txt is missing, and this filtered run merges into the library beside it"),
        "{printed}"
    );
    std::fs::remove_dir_all(folder).ok();
}
