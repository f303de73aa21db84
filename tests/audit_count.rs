use std::path::Path;
use std::process::{Command, Output};

const OGRIN: &str = env!("CARGO_BIN_EXE_ogrin");
const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// The command in a folder of its own, so anything it writes under build/ shows.
fn audit_count(label: &str, arguments: &[&str]) -> (Output, std::path::PathBuf) {
    let folder =
        std::env::temp_dir().join(format!("ogrin-audit-count-{}-{label}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(OGRIN)
        .current_dir(&folder)
        .env(
            "PDK_ROOT",
            std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()),
        )
        .arg("audit")
        .arg("--count")
        .args(arguments)
        .output()
        .expect("ogrin runs");
    (output, folder)
}

// clkinv_1 at tt_025C_1v80 counts 51 transients (see the count's own test), and no worker starts.
#[test]
fn audit_count_exits_before_any_worker_starts() {
    let flow = Path::new(ROOT).join("flows/ci.toml");
    let (output, folder) = audit_count(
        "inverter",
        &[
            "--flow",
            flow.to_str().unwrap(),
            "--cell",
            "clkinv_1",
            "--corner",
            "tt_025C_1v80",
            "-j",
            "2",
        ],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stdout}{stderr}");
    assert!(
        stdout.starts_with("Estimate: the audit counts about 51 transients"),
        "{stdout}"
    );
    assert!(
        stdout.contains("since no earlier run of flow ci measured its searches"),
        "{stdout}"
    );
    assert!(
        stdout.contains("  sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: 51\n"),
        "{stdout}"
    );
    assert!(!stderr.contains("worker"), "{stderr}");
    assert!(!folder.join("build").exists(), "{stderr}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn audit_count_fails_on_a_missing_cell_or_flow() {
    let flow = Path::new(ROOT).join("flows/ci.toml");
    let (output, folder) = audit_count(
        "no-cell",
        &["--flow", flow.to_str().unwrap(), "--cell", "nokit_cell"],
    );
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nokit_cell"));
    assert!(output.stdout.is_empty());
    std::fs::remove_dir_all(folder).unwrap();

    let (output, folder) = audit_count("no-flow", &["--flow", "no_such_flow.toml"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no_such_flow.toml"));
    assert!(!folder.join("build").exists());
    std::fs::remove_dir_all(folder).unwrap();
}
