use ogrin::cells::Description;
use ogrin::characterize::constraint::low_pulse_widths;
use ogrin::characterize::{read_corner, Engine, Flow};
use std::path::PathBuf;

const WORKER: &str = env!("CARGO_BIN_EXE_ogrin");

fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ogrin-review-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

// Second review, case 1: a low CLK pulse can let GCLK fall in full while the latch misses a
// disable, so the next CLK rise sends out an unwanted pulse. The search judges that rise.
#[test]
fn low_pulse_width_judges_the_next_clock_rise() {
    let flow = Flow::read(None).expect("embedded flow");
    let description = Description::for_kit(&flow.kit).expect("kit description");
    let corner = read_corner(&description, "tt_025C_1v80").expect("shipped tt corner");
    let cells = vec!["dlclkp_1".to_string()];
    let root = scratch("low-pulse");
    let engine = Engine::start(&flow, &description, std::slice::from_ref(&corner), &cells, Some(3), &root, std::path::Path::new(WORKER), None).expect("engine");
    let cell = description.cell("dlclkp_1").expect("cell");
    let context = engine.context(&corner, &description, cell, &flow.method).expect("context");
    let clock_slew = context.grids.pulse_slews[0];
    let widths = low_pulse_widths(&context, clock_slew).expect("low pulse searches");
    println!(
        "dlclkp_1 low pulse at tt_025C_1v80, CLK slew {:.1} ps: GCLK fall only {:.2} ps, disabling with the next rise judged {:.2} ps, enabling {:.2} ps",
        clock_slew * 1e12,
        widths.fall_only * 1e12,
        widths.disabling * 1e12,
        widths.enabling * 1e12
    );
    assert!(widths.disabling - widths.fall_only > 3e-12, "the fall-only criterion would have written a width short enough to miss a disable");
    let written = widths.disabling.max(widths.enabling);
    assert!(written >= widths.fall_only);
    std::fs::remove_dir_all(&root).ok();
}
