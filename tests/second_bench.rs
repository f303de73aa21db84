use ogrin::cells::{self, Description};
use ogrin::characterize::constraint::{Check, ConstraintEvaluator};
use ogrin::characterize::{read_corner, Engine, Flow};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const WORKER: &str = env!("CARGO_BIN_EXE_ogrin");

fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ogrin-second-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

// Fills a deck of tests/cases/benches and runs it with the ngspice command; returns its .meas figures.
fn run_deck(template: &str, values: &BTreeMap<&str, String>, folder: &Path, name: &str) -> BTreeMap<String, f64> {
    let mut text = std::fs::read_to_string(Path::new("tests/cases/benches").join(template)).expect("deck template");
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    assert!(!text.contains('{'), "a placeholder of {template} is left unfilled");
    let deck = folder.join(format!("{name}.sp"));
    std::fs::write(&deck, &text).expect("deck");
    let output = Command::new("ngspice").arg("-b").arg(&deck).current_dir(folder).output().expect("the ngspice command");
    let printed = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed on {}:\n{printed}", deck.display());
    let mut figures = BTreeMap::new();
    for line in printed.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [name, "=", value, ..] = words.as_slice() {
            if let Ok(number) = value.parse::<f64>() {
                figures.insert(name.to_string(), number);
            }
        }
    }
    figures
}

// The audit's delay pushout at a shipped setup value, against a hand-written deck run by the ngspice
// command at the same point: dlclkp_1 GATE setup_rising rise_constraint at tt_025C_1v80, CLK and
// GATE slews 10 ps, the shipped 100.877 ps.
#[test]
fn setup_pushout_at_the_shipped_value_matches_a_second_bench() {
    let flow = Flow::read(None).expect("embedded flow");
    let description = Description::for_kit(&flow.kit).expect("kit description");
    let corner = read_corner(&description, "tt_025C_1v80").expect("shipped tt corner");
    let cells_wanted = vec!["dlclkp_1".to_string()];
    let root = scratch("setup");
    let engine = Engine::start(&flow, &description, std::slice::from_ref(&corner), &cells_wanted, Some(2), &root, Path::new(WORKER), None).expect("engine");
    let cell = description.cell("dlclkp_1").expect("cell");
    let context = engine.context(&corner, &description, cell, &flow.method).expect("context");
    let slew = 10e-12;
    let shipped = 100.877e-12;
    let evaluator = ConstraintEvaluator::new(&context, Check::SetupRise);
    let verdicts = evaluator.verdicts((slew, slew), shipped).expect("verdict at the shipped value");
    let ours = verdicts[0].1.pushout.expect("a pushout at the shipped value");

    let values: BTreeMap<&str, String> = [
        ("models", cells::expand(&description.kit.models).unwrap().display().to_string()),
        ("netlist", cells::expand(&description.kit.netlist).unwrap().display().to_string()),
        ("process", "tt".to_string()),
        ("vdd", "1.8".to_string()),
        ("temp", "25".to_string()),
        ("clock_ramp", format!("{:e}", context.conditions.ramp(slew, true))),
        ("gate_ramp", format!("{:e}", context.conditions.ramp(slew, true))),
        ("load", format!("{:e}", context.grids.constraint_load)),
    ]
    .into_iter()
    .collect();
    let runs: Vec<BTreeMap<String, f64>> = std::thread::scope(|scope| {
        let handles: Vec<_> = [("ample", 1e-9, 0), ("shipped", shipped, 0), ("held", 1e-9, 1)]
            .into_iter()
            .map(|(name, setup, held)| {
                let mut values = values.clone();
                values.insert("setup", format!("{setup:e}"));
                values.insert("held", held.to_string());
                let root = &root;
                scope.spawn(move || run_deck("dlclkp_1_setup_rise.sp", &values, root, name))
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("deck thread")).collect()
    });
    let (ample, at_shipped) = (runs[0]["delay"], runs[1]["delay"]);
    let bench = (at_shipped - ample) / ample;
    println!("CLK to GCLK with ample margin {:.3} ps, at the shipped setup {:.3} ps: pushout {:.2}% on the second bench, {:.2}% in the audit", ample * 1e12, at_shipped * 1e12, bench * 100.0, ours * 100.0);
    assert!(runs[1]["peak"] > 0.9 * 1.8, "the second bench gives no full GCLK pulse at the shipped setup");

    // GATE held high from the operating point leaves the NAND's stack node charged higher than any
    // GATE edge does, and CLK to GCLK slower: that reference let setup values come out too short.
    let held = runs[2]["delay"];
    println!("held GATE: CLK to GCLK {:.3} ps, stack node {:.3} V against {:.3} V 1 ns after a GATE edge", held * 1e12, runs[2]["stack"], runs[0]["stack"]);
    assert!(held - ample > 0.3e-12 && runs[2]["stack"] - runs[0]["stack"] > 0.1, "held {:.3} ps against ample {:.3} ps", held * 1e12, ample * 1e12);
    assert!((bench - ours).abs() < 0.005, "pushout {:.2}% on the second bench against {:.2}% in the audit", bench * 100.0, ours * 100.0);
    std::fs::remove_dir_all(&root).ok();
}
