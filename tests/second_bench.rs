mod common;

use common::Session;
use ogrin::cells::{self, Cell, Description};
use ogrin::characterize::constraint::{self, Case, Check, ConstraintEvaluator};
use ogrin::characterize::refine::Evaluate;
use ogrin::characterize::Context;
use ogrin::pending::parse_pending;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

const AGREEMENT: f64 = 0.5e-12;
const PENDING: &str = "signoff/pending";
const PENDING_PREFIX: &str = "case:second-bench:";

// Fills a deck of tests/cases/benches and runs it with the ngspice command; returns the figures it
// prints as NAME = VALUE.
fn run_deck(
    template: &str,
    values: &BTreeMap<&str, String>,
    folder: &Path,
    name: &str,
) -> BTreeMap<String, f64> {
    let mut text = std::fs::read_to_string(Path::new("tests/cases/benches").join(template))
        .unwrap_or_else(|error| panic!("deck template {template}: {error}"));
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    assert!(
        !text.contains('{'),
        "a placeholder of {template} is left unfilled"
    );
    let deck = folder.join(format!("{name}.sp"));
    std::fs::write(&deck, &text).expect("deck");
    // One thread a run: ngspice reads .spiceinit from the folder it starts in.
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").expect(".spiceinit");
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .env("OMP_NUM_THREADS", "1")
        .current_dir(folder)
        .output()
        .expect("the ngspice command");
    let printed = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join(format!("{name}.log")), &printed).expect("deck log");
    assert!(
        output.status.success(),
        "ngspice failed on {}:\n{printed}",
        deck.display()
    );
    figures(&printed)
}

fn figures(printed: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in printed.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [name, "=", value, ..] = words.as_slice() {
            if let Ok(number) = value.parse::<f64>() {
                found.insert(name.to_string(), number);
            }
        }
    }
    found
}

fn figure(figures: &BTreeMap<String, f64>, name: &str, deck: &str) -> Result<f64, String> {
    match figures.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => Err(format!("{deck} printed {name} = {value}")),
        None => Err(format!("{deck} printed no {name}")),
    }
}

// Full-swing ramp of a Liberty transition: 20-80% thresholds with slew_derate 1.
fn ramp(transition: f64) -> f64 {
    transition / 0.6
}

// The audit's GCLK excursion at a disabling-setup value, against a hand-written deck run by the ngspice
// command: dlclkp_1 GATE setup_rising fall_constraint at tt_025C_1v80, 10 ps slews, at the shipped
// 126.51 ps (GCLK stands) and at 100 ps, well inside Ogrin's setup (GCLK pulses). A factor of two or a
// move measured from the wrong rail shows as tens of percent.
#[test]
fn disabling_excursion_matches_a_second_bench() {
    let session = Session::clock_gate_tt("excursion", 2);
    let context = session.context();
    let (description, root) = (&session.description, &session.root);
    let slew = 10e-12;
    let evaluator = ConstraintEvaluator::new(
        &context,
        constraint::first(context.cell, Case::SetupFall).expect("check"),
    )
    .expect("evaluator");
    let mut values = corner_values(description, &context);
    values.insert(
        "clock_ramp",
        format!("{:e}", context.conditions.ramp(slew, true)),
    );
    values.insert(
        "gate_ramp",
        format!("{:e}", context.conditions.ramp(slew, false)),
    );
    let cases = [("stands", 126.5118e-12), ("pulses", 100e-12)];
    let runs: Vec<(f64, f64)> = std::thread::scope(|scope| {
        let handles: Vec<_> = cases
            .iter()
            .map(|&(name, setup)| {
                let mut values = values.clone();
                values.insert("setup", format!("{setup:e}"));
                let evaluator = &evaluator;
                scope.spawn(move || {
                    let ours = evaluator.verdicts((slew, slew), setup).expect("verdict")[0]
                        .1
                        .excursion
                        .expect("an excursion");
                    let figures = run_deck("dlclkp_1_gate_fall_peak.sp", &values, root, name);
                    (
                        ours,
                        figure(&figures, "peak", name).expect("the deck's peak") / 1.8,
                    )
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("case thread"))
            .collect()
    });
    for (&(name, setup), &(ours, bench)) in cases.iter().zip(&runs) {
        println!("GATE falling {:.2} ps before CLK ({name}): GCLK moves {:.1}% of swing in the audit, {:.1}% on the second bench", setup * 1e12, ours * 100.0, bench * 100.0);
        assert!(
            (ours - bench).abs() <= 0.05,
            "{name}: {:.1}% against {:.1}%",
            ours * 100.0,
            bench * 100.0
        );
    }
    assert!(
        runs[0].0 < 0.1 && runs[1].0 > 0.9,
        "the two cases do not span a standing and a pulsing GCLK: {runs:?}"
    );
}

// Placeholders every deck at tt_025C_1v80 takes.
fn corner_values(description: &Description, context: &Context) -> BTreeMap<&'static str, String> {
    assert_eq!(context.conditions.vdd, 1.8, "tt_025C_1v80 supply");
    assert_eq!(
        context.conditions.temperature, 25.0,
        "tt_025C_1v80 temperature"
    );
    [
        (
            "models",
            cells::expand(&description.kit.models)
                .unwrap()
                .display()
                .to_string(),
        ),
        (
            "netlist",
            cells::expand(&description.kit.netlist)
                .unwrap()
                .display()
                .to_string(),
        ),
        ("process", "tt".to_string()),
        ("vdd", "1.8".to_string()),
        ("temp", "25".to_string()),
        ("load", format!("{:e}", context.grids.constraint_load)),
    ]
    .into_iter()
    .collect()
}

// The audit's delay pushout at a shipped setup value, against a hand-written deck run by the ngspice
// command at the same point: dlclkp_1 GATE setup_rising rise_constraint at tt_025C_1v80, CLK and
// GATE slews 10 ps, the shipped 100.877 ps.
#[test]
fn setup_pushout_at_the_shipped_value_matches_a_second_bench() {
    let session = Session::clock_gate_tt("setup", 2);
    let context = session.context();
    let (description, root) = (&session.description, &session.root);
    let slew = 10e-12;
    let shipped = 100.877e-12;
    let evaluator = ConstraintEvaluator::new(
        &context,
        constraint::first(context.cell, Case::SetupRise).expect("check"),
    )
    .expect("evaluator");
    let verdicts = evaluator
        .verdicts((slew, slew), shipped)
        .expect("verdict at the shipped value");
    let ours = verdicts[0]
        .1
        .pushout
        .expect("a pushout at the shipped value");

    let mut values = corner_values(description, &context);
    values.insert(
        "clock_ramp",
        format!("{:e}", context.conditions.ramp(slew, true)),
    );
    values.insert(
        "gate_ramp",
        format!("{:e}", context.conditions.ramp(slew, true)),
    );
    let runs: Vec<BTreeMap<String, f64>> = std::thread::scope(|scope| {
        let handles: Vec<_> = [
            ("ample", 1e-9, 0),
            ("shipped", shipped, 0),
            ("held", 1e-9, 1),
        ]
        .into_iter()
        .map(|(name, setup, held)| {
            let mut values = values.clone();
            values.insert("setup", format!("{setup:e}"));
            values.insert("held", held.to_string());
            let root = &root;
            scope.spawn(move || run_deck("dlclkp_1_setup_rise.sp", &values, root, name))
        })
        .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("deck thread"))
            .collect()
    });
    let (ample, at_shipped) = (runs[0]["delay"], runs[1]["delay"]);
    let bench = (at_shipped - ample) / ample;
    println!("CLK to GCLK with ample margin {:.3} ps, at the shipped setup {:.3} ps: pushout {:.2}% on the second bench, {:.2}% in the audit", ample * 1e12, at_shipped * 1e12, bench * 100.0, ours * 100.0);
    assert!(
        runs[1]["peak"] > 0.9 * 1.8,
        "the second bench gives no full GCLK pulse at the shipped setup"
    );

    // GATE held high from the operating point leaves the NAND's stack node charged higher than any
    // GATE edge does, and CLK to GCLK slower: that reference let setup values come out too short.
    let held = runs[2]["delay"];
    println!("held GATE: CLK to GCLK {:.3} ps, stack node {:.3} V against {:.3} V 1 ns after a GATE edge", held * 1e12, runs[2]["stack"], runs[0]["stack"]);
    assert!(
        held - ample > 0.3e-12 && runs[2]["stack"] - runs[0]["stack"] > 0.1,
        "held {:.3} ps against ample {:.3} ps",
        held * 1e12,
        ample * 1e12
    );
    assert!(
        (bench - ours).abs() < 0.005,
        "pushout {:.2}% on the second bench against {:.2}% in the audit",
        bench * 100.0,
        ours * 100.0
    );
}

// EVERY CONSTRAINT KIND AGAINST ITS OWN BISECTION
struct Comparison {
    label: &'static str, // pending key after case:second-bench:
    case: Case,
    deck: &'static str,
    clock_slew: f64,
    gate_slew: f64,
}

const FAST: f64 = 10e-12;
const SLOW: f64 = 255e-12;
const BRACKET: f64 = 8e-12; // each side of Ogrin's value

const COMPARISONS: [Comparison; 7] = [
    Comparison {
        label: "setup_rise",
        case: Case::SetupRise,
        deck: "dlclkp_1_setup_rise_search.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
    Comparison {
        label: "setup_rise_255ps",
        case: Case::SetupRise,
        deck: "dlclkp_1_setup_rise_search.sp",
        clock_slew: SLOW,
        gate_slew: SLOW,
    },
    Comparison {
        label: "setup_fall",
        case: Case::SetupFall,
        deck: "dlclkp_1_setup_fall.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
    Comparison {
        label: "hold_rise",
        case: Case::HoldRise,
        deck: "dlclkp_1_hold_rise.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
    Comparison {
        label: "hold_fall",
        case: Case::HoldFall,
        deck: "dlclkp_1_hold_fall.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
    Comparison {
        label: "pulse_high",
        case: Case::PulseHigh,
        deck: "dlclkp_1_pulse_high.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
    Comparison {
        label: "pulse_low",
        case: Case::PulseLow,
        deck: "dlclkp_1_pulse_low.sp",
        clock_slew: FAST,
        gate_slew: FAST,
    },
];

#[derive(Clone, Debug)]
struct Outcome {
    label: String,
    ours: f64,
    bench: f64,
}

// Problems with a set of comparisons against the keys listed in signoff/pending: an unlisted miss, a
// listed comparison that agrees, a listed key that names no comparison.
fn judge(outcomes: &[Outcome], listed: &BTreeSet<String>) -> Vec<String> {
    let mut problems = Vec::new();
    for outcome in outcomes {
        let key = format!("{PENDING_PREFIX}{}", outcome.label);
        if !(outcome.ours.is_finite() && outcome.bench.is_finite()) {
            problems.push(format!(
                "{}: a figure is not finite (Ogrin {:e} s, bench {:e} s)",
                outcome.label, outcome.ours, outcome.bench
            ));
            continue;
        }
        let difference = outcome.bench - outcome.ours;
        // one part in 1e9 of the limit, so that a difference exactly on it agrees
        let agrees = difference.abs() <= AGREEMENT * (1.0 + 1e-9);
        match (agrees, listed.contains(outcome.label.as_str())) {
            (false, false) => problems.push(format!(
                "{}: Ogrin {:.3} ps against {:.3} ps on the second bench, {:+.3} ps apart, and {PENDING} has no row {key}",
                outcome.label,
                outcome.ours * 1e12,
                outcome.bench * 1e12,
                difference * 1e12
            )),
            (true, true) => problems.push(format!("{}: agrees within {:.1} ps ({:+.3} ps), remove the row {key} from {PENDING}", outcome.label, AGREEMENT * 1e12, difference * 1e12)),
            _ => {}
        }
    }
    for label in listed {
        if !outcomes.iter().any(|outcome| &outcome.label == label) {
            problems.push(format!(
                "{PENDING} row {PENDING_PREFIX}{label} names no second-bench comparison"
            ));
        }
    }
    problems
}

// Labels of the second-bench rows of a pending list.
fn listed_misses(text: &str, origin: &str) -> anyhow::Result<BTreeSet<String>> {
    Ok(parse_pending(text, origin)?
        .into_iter()
        .filter_map(|row| row.key.strip_prefix(PENDING_PREFIX).map(str::to_string))
        .collect())
}

// The cell a label compares: a label starts with its cell, except dlclkp_1's, which carry none.
fn cell_of(label: &str) -> &str {
    label.split_once(':').map_or("dlclkp_1", |(cell, _)| cell)
}

fn listed_rows() -> BTreeSet<String> {
    listed_misses(
        &std::fs::read_to_string(PENDING).expect("signoff/pending"),
        PENDING,
    )
    .expect("signoff/pending reads")
}

// Second-bench rows of signoff/pending that belong to the given cells.
fn rows_of(cells: &[&str]) -> BTreeSet<String> {
    listed_rows()
        .into_iter()
        .filter(|label| cells.contains(&cell_of(label)))
        .collect()
}

// Ogrin's cold search of each constraint kind of dlclkp_1 at tt_025C_1v80 against a hand-written deck
// that runs the same pass test with its own bisection in the ngspice command, from a bracket of 8 ps
// either side of Ogrin's value. Kinds run in parallel, so deck loads overlap Ogrin's searches.
#[test]
fn every_constraint_kind_matches_its_second_bench() {
    let started = Instant::now();
    let session = Session::clock_gate_tt("kinds", 2);
    let context = session.context();
    let (description, root) = (&session.description, &session.root);
    let listed = rows_of(&["dlclkp_1"]);

    // The decks take their ramps from the slews directly, so Ogrin must agree on them.
    for slew in [FAST, SLOW] {
        assert!(
            (context.conditions.ramp(slew, true) - ramp(slew)).abs() < 1e-18,
            "Ogrin's ramp of {slew:e} s is {:e} s",
            context.conditions.ramp(slew, true)
        );
    }
    assert!(
        (context.grids.constrained_fastest - FAST).abs() < 1e-18,
        "fastest GATE slew of the shipped setup table is {:e} s",
        context.grids.constrained_fastest
    );
    let corner_values = corner_values(description, &context);

    let outcomes: Vec<Outcome> = std::thread::scope(|scope| {
        let handles: Vec<_> = COMPARISONS
            .iter()
            .map(|comparison| {
                let (context, root, corner_values) = (&context, &root, &corner_values);
                scope.spawn(move || {
                    let began = Instant::now();
                    let evaluator = ConstraintEvaluator::new(
                        context,
                        constraint::first(context.cell, comparison.case).expect("check"),
                    )
                    .expect("evaluator");
                    let found = evaluator
                        .evaluate(
                            &[(comparison.clock_slew, comparison.gate_slew)],
                            &[ogrin::characterize::predict::Guess::Cold],
                        )
                        .unwrap_or_else(|error| {
                            panic!("{}: Ogrin's search: {error:#}", comparison.label)
                        });
                    let ours = found[0][0];
                    let searched = began.elapsed().as_secs_f64();

                    let mut values = corner_values.clone();
                    values.insert("clock_ramp", format!("{:e}", ramp(comparison.clock_slew)));
                    values.insert("gate_ramp", format!("{:e}", ramp(comparison.gate_slew)));
                    values.insert("fast_gate_ramp", format!("{:e}", ramp(FAST)));
                    values.insert("lo", format!("{:e}", ours - BRACKET));
                    values.insert("hi", format!("{:e}", ours + BRACKET));
                    let figures = run_deck(comparison.deck, &values, root, comparison.label);
                    let bench = figure(&figures, "boundary", comparison.deck)
                        .unwrap_or_else(|error| panic!("{}: {error}", comparison.label));
                    println!(
                        "{}: Ogrin's search took {searched:.1} s, the second bench {:.1} s",
                        comparison.label,
                        began.elapsed().as_secs_f64() - searched
                    );
                    Outcome {
                        label: comparison.label.to_string(),
                        ours,
                        bench,
                    }
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("comparison thread"))
            .collect()
    });

    println!("dlclkp_1 at tt_025C_1v80, CLK and GATE slews as labelled (10 ps unless 255ps):");
    for outcome in &outcomes {
        let listed_here = if listed.contains(&outcome.label) {
            ", listed"
        } else {
            ""
        };
        println!(
            "  {:<18} Ogrin {:9.3} ps  bench {:9.3} ps  difference {:+7.3} ps{listed_here}",
            outcome.label,
            outcome.ours * 1e12,
            outcome.bench * 1e12,
            (outcome.bench - outcome.ours) * 1e12
        );
    }
    println!("whole comparison {:.1} s", started.elapsed().as_secs_f64());
    let problems = judge(&outcomes, &listed);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

// LATCHES AND THE CLOCK GATE'S TEST ENABLE
struct CellComparison {
    label: &'static str, // pending key after case:second-bench:
    case: Case,
    deck: &'static str,
}

const CELL_WORKERS: usize = 3;
const DECKS_AT_ONCE: usize = 3;

const DLXTP_1: [CellComparison; 5] = [
    CellComparison {
        label: "dlxtp_1:setup_rise",
        case: Case::SetupRise,
        deck: "dlxtp_1_setup.sp",
    },
    CellComparison {
        label: "dlxtp_1:setup_fall",
        case: Case::SetupFall,
        deck: "dlxtp_1_setup.sp",
    },
    CellComparison {
        label: "dlxtp_1:hold_rise",
        case: Case::HoldRise,
        deck: "dlxtp_1_hold.sp",
    },
    CellComparison {
        label: "dlxtp_1:hold_fall",
        case: Case::HoldFall,
        deck: "dlxtp_1_hold.sp",
    },
    CellComparison {
        label: "dlxtp_1:pulse_high",
        case: Case::PulseHigh,
        deck: "dlxtp_1_pulse_high.sp",
    },
];

const DLXBN_2: [CellComparison; 5] = [
    CellComparison {
        label: "dlxbn_2:setup_rise",
        case: Case::SetupRise,
        deck: "dlxbn_2_setup.sp",
    },
    CellComparison {
        label: "dlxbn_2:setup_fall",
        case: Case::SetupFall,
        deck: "dlxbn_2_setup.sp",
    },
    CellComparison {
        label: "dlxbn_2:hold_rise",
        case: Case::HoldRise,
        deck: "dlxbn_2_hold.sp",
    },
    CellComparison {
        label: "dlxbn_2:hold_fall",
        case: Case::HoldFall,
        deck: "dlxbn_2_hold.sp",
    },
    CellComparison {
        label: "dlxbn_2:pulse_low",
        case: Case::PulseLow,
        deck: "dlxbn_2_pulse_low.sp",
    },
];

// Runs every job on at most `threads` threads at once and returns the results in job order.
fn at_most<T: Sync, R: Send>(jobs: &[T], threads: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let done = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..threads.min(jobs.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::Relaxed);
                let Some(job) = jobs.get(index) else { break };
                let result = work(job);
                done.lock().expect("results lock").push((index, result));
            });
        }
    });
    let mut done = done.into_inner().expect("results lock");
    done.sort_by_key(|(index, _)| *index);
    done.into_iter().map(|(_, result)| result).collect()
}

// Ogrin's cold search of one cell's kinds at one point (related slew, constrained slew), then each
// kind's deck from a bracket of 8 ps either side of Ogrin's value. The decks start once the searches
// are done and the session's workers are gone, so no more than three simulations run at once.
fn compare_cell(
    cell: &str,
    comparisons: &[CellComparison],
    point: (f64, f64),
    check_of: fn(&Cell, Case) -> anyhow::Result<Check>,
) -> Vec<Outcome> {
    let session = Session::tt(cell, &format!("kinds-{cell}"), CELL_WORKERS);
    let context = session.context();
    for slew in [FAST, point.0, point.1] {
        for rising in [true, false] {
            assert!(
                (context.conditions.ramp(slew, rising) - ramp(slew)).abs() < 1e-18,
                "{cell}: Ogrin's ramp of {slew:e} s is {:e} s",
                context.conditions.ramp(slew, rising)
            );
        }
    }
    assert!(
        (context.grids.clock_slews[0] - FAST).abs() < 1e-18,
        "{cell}: fastest related slew of the shipped setup table is {:e} s",
        context.grids.clock_slews[0]
    );
    assert!(
        (context.grids.constrained_fastest - FAST).abs() < 1e-18,
        "{cell}: fastest constrained slew of the shipped setup table is {:e} s",
        context.grids.constrained_fastest
    );

    let searched: Vec<(f64, f64)> = std::thread::scope(|scope| {
        let handles: Vec<_> = comparisons
            .iter()
            .map(|comparison| {
                let context = &context;
                scope.spawn(move || {
                    let began = Instant::now();
                    let evaluator = ConstraintEvaluator::new(
                        context,
                        check_of(context.cell, comparison.case).expect("check"),
                    )
                    .expect("evaluator");
                    let found = evaluator
                        .evaluate(&[point], &[ogrin::characterize::predict::Guess::Cold])
                        .unwrap_or_else(|error| {
                            panic!("{}: Ogrin's search: {error:#}", comparison.label)
                        });
                    (found[0][0], began.elapsed().as_secs_f64())
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().expect("search thread"))
            .collect()
    });
    // The decks of the clock gate and the flip-flop wait, past each edge's ramp, the allowance Ogrin's
    // plans give it. In a pulse-width run the flip-flop's D waits the fitted answer past the ramp.
    let load = context.grids.constraint_load;
    let settle = context.settling.allowance(0.0, load);
    let answer = context.settling.after_ramp(0.0, load);
    let mut corner_values = corner_values(&session.description, &context);
    corner_values.insert("settle", format!("{settle:e}"));
    corner_values.insert("answer", format!("{answer:e}"));
    drop(session);

    let folder = common::scratch(&format!("decks-{cell}"));
    let jobs: Vec<(&CellComparison, f64)> = comparisons
        .iter()
        .zip(searched.iter().map(|&(ours, _)| ours))
        .collect();
    let benched = at_most(&jobs, DECKS_AT_ONCE, |&(comparison, ours)| {
        let mut values = corner_values.clone();
        values.insert("enable_ramp", format!("{:e}", ramp(point.0)));
        values.insert("pulse_ramp", format!("{:e}", ramp(point.0)));
        values.insert("data_ramp", format!("{:e}", ramp(point.1)));
        values.insert("fast_enable_ramp", format!("{:e}", ramp(FAST)));
        values.insert("fast_data_ramp", format!("{:e}", ramp(FAST)));
        values.insert("clock_ramp", format!("{:e}", ramp(point.0)));
        values.insert("gate_ramp", format!("{:e}", ramp(point.1)));
        values.insert("fast_gate_ramp", format!("{:e}", ramp(FAST)));
        values.insert(
            "rising",
            u8::from(matches!(
                comparison.case,
                Case::SetupRise | Case::HoldRise | Case::PulseHigh
            ))
            .to_string(),
        );
        values.insert("lo", format!("{:e}", ours - BRACKET));
        values.insert("hi", format!("{:e}", ours + BRACKET));
        let began = Instant::now();
        let name = comparison.label.replace(':', "_");
        let figures = run_deck(comparison.deck, &values, &folder, &name);
        let bench = figure(&figures, "boundary", comparison.deck)
            .unwrap_or_else(|error| panic!("{}: {error}", comparison.label));
        (bench, began.elapsed().as_secs_f64())
    });
    std::fs::remove_dir_all(&folder).ok();

    comparisons
        .iter()
        .zip(searched.iter().zip(&benched))
        .map(
            |(comparison, (&(ours, search_time), &(bench, deck_time)))| {
                println!(
                    "{}: Ogrin's search took {search_time:.1} s, the second bench {deck_time:.1} s",
                    comparison.label
                );
                Outcome {
                    label: comparison.label.to_string(),
                    ours,
                    bench,
                }
            },
        )
        .collect()
}

// Every constraint kind of dlxtp_1 and dlxbn_2 at tt_025C_1v80, 10 ps enable and D slews, against a
// hand-written deck with its own bisection. The two cells run one after the other.
#[test]
fn every_latch_kind_matches_its_second_bench() {
    let started = Instant::now();
    let listed = rows_of(&["dlxtp_1", "dlxbn_2"]);
    let mut outcomes = compare_cell("dlxtp_1", &DLXTP_1, (FAST, FAST), constraint::first);
    outcomes.extend(compare_cell(
        "dlxbn_2",
        &DLXBN_2,
        (FAST, FAST),
        constraint::first,
    ));

    print_outcomes(
        "latches at tt_025C_1v80, enable and D slews 10 ps:",
        &outcomes,
        &listed,
    );
    println!("whole comparison {:.1} s", started.elapsed().as_secs_f64());
    let problems = judge(&outcomes, &listed);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

fn print_outcomes(heading: &str, outcomes: &[Outcome], listed: &BTreeSet<String>) {
    println!("{heading}");
    for outcome in outcomes {
        let listed_here = if listed.contains(&outcome.label) {
            ", listed"
        } else {
            ""
        };
        println!(
            "  {:<24} Ogrin {:9.3} ps  bench {:9.3} ps  difference {:+7.3} ps{listed_here}",
            outcome.label,
            outcome.ours * 1e12,
            outcome.bench * 1e12,
            (outcome.bench - outcome.ours) * 1e12
        );
    }
}

// SCE of sdlclkp_4 is judged as GATE is, with GATE held low. Its shipped tables at tt_025C_1v80 have the
// index values of the GATE tables that Ogrin takes its grid from (10 ps, 0.5 ns and 1.5 ns each way).
const SDLCLKP_4_SCE: [CellComparison; 4] = [
    CellComparison {
        label: "sdlclkp_4:sce_setup_rise",
        case: Case::SetupRise,
        deck: "sdlclkp_4_sce_setup_rise.sp",
    },
    CellComparison {
        label: "sdlclkp_4:sce_setup_fall",
        case: Case::SetupFall,
        deck: "sdlclkp_4_sce_setup_fall.sp",
    },
    CellComparison {
        label: "sdlclkp_4:sce_hold_rise",
        case: Case::HoldRise,
        deck: "sdlclkp_4_sce_hold_rise.sp",
    },
    CellComparison {
        label: "sdlclkp_4:sce_hold_fall",
        case: Case::HoldFall,
        deck: "sdlclkp_4_sce_hold_fall.sp",
    },
];

fn sce_check(cell: &Cell, case: Case) -> anyhow::Result<Check> {
    Check::new(cell, "SCE", case)
}

// SCE setup and hold of sdlclkp_4 at tt_025C_1v80, 10 ps CLK and SCE slews, against a hand-written deck
// with its own bisection that holds GATE low.
#[test]
fn clock_gate_test_enable_matches_its_second_bench() {
    let started = Instant::now();
    let listed = rows_of(&["sdlclkp_4"]);
    let outcomes = compare_cell("sdlclkp_4", &SDLCLKP_4_SCE, (FAST, FAST), sce_check);
    print_outcomes(
        "sdlclkp_4 SCE at tt_025C_1v80 with GATE low, CLK and SCE slews 10 ps:",
        &outcomes,
        &listed,
    );
    println!("whole comparison {:.1} s", started.elapsed().as_secs_f64());
    let problems = judge(&outcomes, &listed);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

// The scan flip-flop's D in its side states with SCE low, and CLK's pulse widths through D.
const SDFXTP_1: [CellComparison; 6] = [
    CellComparison {
        label: "sdfxtp_1:setup_rise",
        case: Case::SetupRise,
        deck: "sdfxtp_1_setup.sp",
    },
    CellComparison {
        label: "sdfxtp_1:setup_fall",
        case: Case::SetupFall,
        deck: "sdfxtp_1_setup.sp",
    },
    CellComparison {
        label: "sdfxtp_1:hold_rise",
        case: Case::HoldRise,
        deck: "sdfxtp_1_hold.sp",
    },
    CellComparison {
        label: "sdfxtp_1:hold_fall",
        case: Case::HoldFall,
        deck: "sdfxtp_1_hold.sp",
    },
    CellComparison {
        label: "sdfxtp_1:pulse_high",
        case: Case::PulseHigh,
        deck: "sdfxtp_1_pulse_high.sp",
    },
    CellComparison {
        label: "sdfxtp_1:pulse_low",
        case: Case::PulseLow,
        deck: "sdfxtp_1_pulse_low.sp",
    },
];

fn data_or_clock_check(cell: &Cell, case: Case) -> anyhow::Result<Check> {
    match case {
        Case::PulseHigh | Case::PulseLow => Check::new(cell, "CLK", case),
        _ => Check::new(cell, "D", case),
    }
}

// D setup and hold and the CLK pulse widths of sdfxtp_1 at tt_025C_1v80, 10 ps CLK and D slews, against
// a hand-written deck with its own bisection in both side states.
#[test]
fn flip_flop_matches_its_second_bench() {
    let started = Instant::now();
    let listed = rows_of(&["sdfxtp_1"]);
    let outcomes = compare_cell("sdfxtp_1", &SDFXTP_1, (FAST, FAST), data_or_clock_check);
    print_outcomes(
        "sdfxtp_1 at tt_025C_1v80, CLK and D slews 10 ps:",
        &outcomes,
        &listed,
    );
    println!("whole comparison {:.1} s", started.elapsed().as_secs_f64());
    let problems = judge(&outcomes, &listed);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

// A second-bench row of signoff/pending must name a comparison of some test here, since each test
// judges only the rows of its own cells.
#[test]
fn every_listed_second_bench_row_names_a_comparison() {
    let known: BTreeSet<&str> = COMPARISONS
        .iter()
        .map(|comparison| comparison.label)
        .chain(
            DLXTP_1
                .iter()
                .chain(&DLXBN_2)
                .chain(&SDLCLKP_4_SCE)
                .chain(&SDFXTP_1)
                .map(|comparison| comparison.label),
        )
        .collect();
    let unknown: Vec<String> = listed_rows()
        .into_iter()
        .filter(|label| !known.contains(label.as_str()))
        .collect();
    assert!(
        unknown.is_empty(),
        "{PENDING} lists second-bench rows that name no comparison: {unknown:?}"
    );
}

// RULES OF THE COMPARISON
fn outcome(label: &str, ours: f64, bench: f64) -> Outcome {
    Outcome {
        label: label.to_string(),
        ours,
        bench,
    }
}

fn labels(list: &[&str]) -> BTreeSet<String> {
    list.iter().map(|label| label.to_string()).collect()
}

#[test]
fn agreement_limit_in_both_orders() {
    let none = BTreeSet::new();
    for (ours, bench) in [(100e-12, 100.5e-12), (100.5e-12, 100e-12)] {
        assert!(
            judge(&[outcome("setup_fall", ours, bench)], &none).is_empty(),
            "{ours:e} against {bench:e}"
        );
    }
    for (ours, bench) in [(100e-12, 100.502e-12), (100.502e-12, 100e-12)] {
        let problems = judge(&[outcome("setup_fall", ours, bench)], &none);
        assert_eq!(problems.len(), 1, "{ours:e} against {bench:e}");
        assert!(
            problems[0].contains("has no row case:second-bench:setup_fall"),
            "{}",
            problems[0]
        );
    }
}

#[test]
fn listed_miss_passes_and_listed_agreement_fails() {
    let listed = labels(&["hold_fall"]);
    assert!(judge(&[outcome("hold_fall", -50e-12, -48e-12)], &listed).is_empty());
    let problems = judge(&[outcome("hold_fall", -50e-12, -50.1e-12)], &listed);
    assert_eq!(problems.len(), 1);
    assert!(
        problems[0].contains("remove the row case:second-bench:hold_fall"),
        "{}",
        problems[0]
    );
}

#[test]
fn listed_row_without_a_comparison_fails() {
    let problems = judge(
        &[outcome("pulse_low", 157e-12, 157.1e-12)],
        &labels(&["pulse_lo"]),
    );
    assert_eq!(problems.len(), 1);
    assert!(
        problems[0].contains("case:second-bench:pulse_lo names no second-bench comparison"),
        "{}",
        problems[0]
    );
}

#[test]
fn rows_belong_to_the_cell_they_name() {
    assert_eq!(cell_of("setup_rise_255ps"), "dlclkp_1");
    assert_eq!(cell_of("dlxbn_2:pulse_low"), "dlxbn_2");
    assert_eq!(cell_of("dlxtp_1:hold_fall"), "dlxtp_1");
    assert_eq!(cell_of("sdlclkp_4:sce_setup_fall"), "sdlclkp_4");
    assert_eq!(cell_of("sdfxtp_1:pulse_low"), "sdfxtp_1");
}

#[test]
fn missing_figure_is_a_problem() {
    let problems = judge(&[outcome("pulse_high", f64::NAN, 80e-12)], &BTreeSet::new());
    assert_eq!(problems.len(), 1);
    assert!(
        problems[0].contains("pulse_high: a figure is not finite"),
        "{}",
        problems[0]
    );
}

#[test]
fn pending_rows_are_read_and_garbled_ones_rejected() {
    let text =
        "mission:ring  not built yet\ncase:second-bench:setup_fall  bench 0.8 ps above Ogrin\n";
    assert_eq!(
        listed_misses(text, "pending").unwrap(),
        labels(&["setup_fall"])
    );
    let error = listed_misses("case:second-bench:setup_fall\n", "pending").unwrap_err();
    assert!(
        error.to_string().contains("line 1") && error.to_string().contains("no reason"),
        "{error}"
    );
}

#[test]
fn deck_output_is_read_by_name() {
    let found = figures(
        "tin                 =  2.383334e-10\nsetup 1.3E-10 passed 1\nboundary = 9.269530e-11\n",
    );
    assert_eq!(found["boundary"], 9.26953e-11);
    assert_eq!(found["tin"], 2.383334e-10);
    assert_eq!(
        figure(&found, "boundary", "dlclkp_1_pulse_high.sp"),
        Ok(9.26953e-11)
    );
    assert_eq!(
        figure(&found, "reference_delay", "dlclkp_1_pulse_high.sp"),
        Err("dlclkp_1_pulse_high.sp printed no reference_delay".to_string())
    );
    let garbled = figures("boundary = nan\n");
    assert_eq!(
        figure(&garbled, "boundary", "dlclkp_1_pulse_low.sp"),
        Err("dlclkp_1_pulse_low.sp printed boundary = NaN".to_string())
    );
}

// FIXED CASES BETWEEN GRID POINTS
// Each fixed case's figure between grid points, run again on the second bench of its kind. A figure
// from the independent bench so stands on two benches, and one from the second bench is repeated.
struct FixedCase {
    file: &'static str,
    name: &'static str,
    deck: &'static str,
}

const FIXED_CASES: [FixedCase; 5] = [
    FixedCase {
        file: "tests/cases/bench_points.toml",
        name: "pulse-low-71",
        deck: "dlclkp_1_pulse_low.sp",
    },
    FixedCase {
        file: "tests/cases/bench_points.toml",
        name: "hold-fall-55-782",
        deck: "dlxtp_1_hold.sp",
    },
    FixedCase {
        file: "tests/cases/bench_points.toml",
        name: "setup-fall-35-750",
        deck: "dlxtp_1_setup.sp",
    },
    FixedCase {
        file: "tests/cases/bench_points_scan.toml",
        name: "setup-fall-52-76",
        deck: "sdfxtp_1_setup.sp",
    },
    FixedCase {
        file: "tests/cases/bench_points_scan.toml",
        name: "setup-fall-41-71",
        deck: "sdfxtp_1_setup.sp",
    },
];

fn fixed_case(file: &str, name: &str) -> ogrin::pending::Case {
    let text = std::fs::read_to_string(file).unwrap_or_else(|error| panic!("{file}: {error}"));
    ogrin::pending::parse_cases(&text, file)
        .unwrap_or_else(|error| panic!("{error:#}"))
        .into_iter()
        .find(|case| case.name == name)
        .unwrap_or_else(|| panic!("{file} has no case {name}"))
}

#[test]
fn fixed_cases_between_grid_points_match_the_second_bench() {
    let cases: Vec<ogrin::pending::Case> = FIXED_CASES
        .iter()
        .map(|fixed| fixed_case(fixed.file, fixed.name))
        .collect();
    let mut by_cell: BTreeMap<&str, Vec<(&FixedCase, &ogrin::pending::Case)>> = BTreeMap::new();
    for (fixed, case) in FIXED_CASES.iter().zip(&cases) {
        let short = case.cell.rsplit("__").next().expect("cell name");
        by_cell.entry(short).or_default().push((fixed, case));
    }

    let mut problems = Vec::new();
    for (cell, list) in by_cell {
        let session = Session::tt(cell, &format!("fixed-{cell}"), 1);
        let context = session.context();
        let load = context.grids.constraint_load;
        assert!(
            (load - 0.5e-15).abs() < 1e-21,
            "{cell}: constraint load {load:e} F, the fixed cases were benched at 0.5 fF"
        );
        let mut values = corner_values(&session.description, &context);
        values.insert(
            "settle",
            format!("{:e}", context.settling.allowance(0.0, load)),
        );
        values.insert("fast_data_ramp", format!("{:e}", ramp(FAST)));
        values.insert("fast_enable_ramp", format!("{:e}", ramp(FAST)));
        values.insert("fast_gate_ramp", format!("{:e}", ramp(FAST)));
        let folder = common::scratch(&format!("fixed-decks-{cell}"));
        drop(session);

        let outcomes = at_most(&list, DECKS_AT_ONCE, |&(fixed, case)| {
            let mut values = values.clone();
            let related = ramp(case.related_slew_ps * 1e-12);
            values.insert("enable_ramp", format!("{related:e}"));
            values.insert("clock_ramp", format!("{related:e}"));
            if let Some(slew) = case.constrained_slew_ps {
                values.insert("data_ramp", format!("{:e}", ramp(slew * 1e-12)));
            }
            values.insert(
                "rising",
                u8::from(case.table == "rise_constraint").to_string(),
            );
            let benched = case.bench_ps * 1e-12;
            values.insert("lo", format!("{:e}", benched - BRACKET));
            values.insert("hi", format!("{:e}", benched + BRACKET));
            let figures = run_deck(fixed.deck, &values, &folder, fixed.name);
            figure(&figures, "boundary", fixed.deck)
                .unwrap_or_else(|error| panic!("{}: {error}", fixed.name))
        });
        std::fs::remove_dir_all(&folder).ok();
        for ((_, case), second) in list.iter().zip(outcomes) {
            let difference = second - case.bench_ps * 1e-12;
            println!(
                "case {}: the case's bench figure {:.2} ps, second bench {:.2} ps, difference {:+.2} ps",
                case.name,
                case.bench_ps,
                second * 1e12,
                difference * 1e12
            );
            if difference.abs() > AGREEMENT {
                problems.push(format!(
                    "case {}: the second bench gives {:.2} ps against the case's bench figure of {} ps",
                    case.name,
                    second * 1e12,
                    case.bench_ps
                ));
            }
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}
