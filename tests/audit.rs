use ogrin::audit::probe::{clock_gate_sequence, observe};
use ogrin::audit::structure::{clock_gate, Subject};
use ogrin::audit::Severity;
use ogrin::cells::Description;
use ogrin::characterize::{read_corner, Engine, Flow};
use ogrin::liberty;
use std::path::PathBuf;

const WORKER: &str = env!("CARGO_BIN_EXE_ogrin");

fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ogrin-audit-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

// The probe simulation of dlclkp_1 at tt finds a latch_posedge gate with CLK as clock and GATE as
// enable, and confirms every structural group of the shipped cell.
#[test]
fn shipped_clock_gate_structure_is_confirmed_by_simulation() {
    let flow = Flow::read(None).expect("embedded flow");
    let description = Description::for_kit(&flow.kit).expect("kit description");
    let corner = read_corner(&description, "tt_025C_1v80").expect("shipped tt corner");
    let cells = vec!["dlclkp_1".to_string()];
    let root = scratch("probe");
    let engine = Engine::start(&flow, &description, std::slice::from_ref(&corner), &cells, Some(1), &root, std::path::Path::new(WORKER), None).expect("engine");
    let cell = description.cell("dlclkp_1").expect("cell");
    let context = engine.context(&corner, &description, cell, &flow.method).expect("context");
    let observation = observe(&context, &clock_gate_sequence("CLK", "GATE"), "GCLK").expect("probe");
    let levels: Vec<String> = observation.levels.iter().map(|level| level.to_string()).collect();
    assert_eq!(levels.join(" "), "L L L L H H L L L L H L L L");

    let shipped = liberty::cell(&corner.library, &context.full_name).expect("shipped cell");
    let subject = Subject { cell, full_name: &context.full_name, corner: "tt_025C_1v80", shipped };
    let findings = clock_gate(&subject, &observation).expect("structural findings");
    for finding in &findings {
        println!("{} {} {}: expected {}, seen {} ({})", finding.topic, finding.pin, finding.severity, finding.expected, finding.seen, finding.evidence);
    }
    assert_eq!(findings.len(), 7);
    assert!(findings.iter().all(|finding| finding.severity == Severity::Info && finding.evidence == "confirmed by simulation"));
    std::fs::remove_dir_all(&root).ok();
}
