mod clock_gate;
mod ff;
mod latch;

pub use clock_gate::{ample_margin, low_pulse_widths, ClockGate, LowPulseWidths};
pub use ff::FlipFlop;
pub use latch::Latch;

use super::predict::{self, Guess, Start, Widths};
use super::refine::{Cost, Evaluate, Point, Straddle};
use super::{Context, SEARCH_TRANSIENTS};
use crate::cells::{Cell, Kind};
use crate::measure::search::{search, straddle, Probe, SearchResult, SearchSpec};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, OnceLock};

// A pulse this narrow never passes, so a search never builds it.
const PULSE_FLOOR: f64 = 1e-13;

// Every reference run of a pushout test puts its constrained edge's 50% point this far ahead of the
// related edge's (the wide pulse is this wide), or the constrained edge's own settling allowance past
// half its ramp where that is longer. CLK to GCLK of dlclkp_1 drifts by tenths of a ps over
// nanoseconds of GATE margin, so the margin is one rule at every corner.
pub const REFERENCE_MARGIN: f64 = 3.0e-9;

pub fn reference_margin(context: &Context, ramp: f64) -> f64 {
    REFERENCE_MARGIN.max(
        ramp / 2.0
            + context
                .settling
                .allowance(ramp, context.grids.constraint_load),
    )
}

// A run whose output never came is a failure only where its window, from the related edge's 50%
// point, is as long as the reference run took to reach 90% of swing plus the pushout. A shorter
// window can not tell a late edge from a missing one.
pub fn window_tells(room: f64, reference: &Reference, pushout: f64) -> Result<()> {
    if !(reference.reach90.is_finite() && reference.reach90 > 0.0) {
        bail!("the reference run gives no time to 90% of swing ({:e} s), so a run without an output edge can not be judged", reference.reach90);
    }
    let needed = reference.reach90 * (1.0 + pushout);
    if room < needed {
        bail!(
            "the output never came in the {:.1} ps the run leaves after the edge, and the reference run took {:.1} ps to reach 90% of swing, {:.1} ps with the pushout, so the window is too short to tell a failure at this corner",
            room * 1e12,
            reference.reach90 * 1e12,
            needed * 1e12
        );
    }
    Ok(())
}

// The constrained pin's edge (setup and hold) or the pulse's level (pulse width).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Case {
    SetupRise,
    SetupFall,
    HoldRise,
    HoldFall,
    PulseHigh,
    PulseLow,
}

impl Case {
    pub fn all() -> [Case; 6] {
        [
            Case::SetupRise,
            Case::SetupFall,
            Case::HoldRise,
            Case::HoldFall,
            Case::PulseHigh,
            Case::PulseLow,
        ]
    }

    pub fn setup_and_hold() -> [Case; 4] {
        [
            Case::SetupRise,
            Case::SetupFall,
            Case::HoldRise,
            Case::HoldFall,
        ]
    }
}

// One constraint table: its case on one constrained pin, given by its place among the cell's inputs.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Check {
    pub pin: u8,
    pub case: Case,
}

impl Check {
    pub fn new(cell: &Cell, pin: &str, case: Case) -> Result<Check> {
        let place = cell
            .inputs
            .iter()
            .position(|input| input == pin)
            .ok_or_else(|| anyhow!("cell {} has no input {pin} to constrain", cell.name))?;
        Ok(Check {
            pin: u8::try_from(place)?,
            case,
        })
    }

    // The constrained pin's name.
    pub fn pin<'a>(&self, cell: &'a Cell) -> Result<&'a str> {
        cell.inputs
            .get(self.pin as usize)
            .map(String::as_str)
            .ok_or_else(|| anyhow!("cell {} has no input at place {}", cell.name, self.pin))
    }

    pub fn table(self) -> &'static str {
        match self.case {
            Case::SetupRise | Case::HoldRise | Case::PulseHigh => "rise_constraint",
            Case::SetupFall | Case::HoldFall | Case::PulseLow => "fall_constraint",
        }
    }

    pub fn is_pulse(self) -> bool {
        matches!(self.case, Case::PulseHigh | Case::PulseLow)
    }

    pub fn is_setup(self) -> bool {
        matches!(self.case, Case::SetupRise | Case::SetupFall)
    }

    pub fn is_hold(self) -> bool {
        matches!(self.case, Case::HoldRise | Case::HoldFall)
    }

    pub fn rises(self) -> bool {
        matches!(
            self.case,
            Case::SetupRise | Case::HoldRise | Case::PulseHigh
        )
    }

    // The word an --arc filter names it by.
    pub fn family(self) -> &'static str {
        if self.is_setup() {
            "setup"
        } else if self.is_hold() {
            "hold"
        } else {
            "pulse"
        }
    }
}

// The first table of a case, on the first pin the cell constrains that way.
pub fn first(cell: &Cell, case: Case) -> Result<Check> {
    checks(cell)?
        .into_iter()
        .find(|check| check.case == case)
        .ok_or_else(|| anyhow!("cell {} has no {case:?} table", cell.name))
}

// The reference run of a pass test: ample margin, transparent latch or wide pulse.
#[derive(Clone, Copy, Debug)]
pub struct Reference {
    pub delay: f64,   // constrained or clock 50% to output 50%
    pub reach90: f64, // the same 50% point to the output's 90% of swing (10% falling)
}

// What one transient of a pass test showed: the verdict and the figures it rests on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Verdict {
    pub pass: bool,
    pub pushout: Option<f64>, // delay against the ample or wide reference, as a share; None where the edge never came
    pub excursion: Option<f64>, // largest move from the rail that must stand, as a share of swing
}

// Stimulus plans and pass tests of one kind of sequential cell. A point is (related pin slew,
// constrained pin slew); a pulse-width point carries the pulse's slew first.
pub trait Plans: Send + Sync {
    fn checks(&self) -> Vec<Check>;
    // Constrained pin and related pin.
    fn pins(&self, check: Check) -> (&str, &str);
    // The output whose behaviour the pass tests judge.
    fn output(&self) -> &str;
    fn timing_type(&self, check: Check) -> &'static str;
    // The pass test, as the reports state it.
    fn criterion(&self, check: Check) -> &'static str;
    // Initial or side states whose worst the entry is.
    fn states(&self, check: Check) -> Vec<String>;
    fn needs_reference(&self, check: Check) -> bool;
    // A pushout test gives a continuous figure on the passing side; a level test is bisected.
    fn judges_pushout(&self, check: Check) -> bool;
    // The slew of the point that the reference run depends on; one run serves every point that shares it.
    fn reference_slew(&self, check: Check, point: Point) -> f64;
    fn reference(
        &self,
        context: &Context,
        check: Check,
        point: Point,
        state: usize,
    ) -> Result<Reference>;
    fn verdict(
        &self,
        context: &Context,
        check: Check,
        point: Point,
        value: f64,
        state: usize,
        reference: Option<&Reference>,
    ) -> Result<Verdict>;
    fn cold_guess(&self, context: &Context, check: Check, point: Point) -> f64;

    // The table's name in reports and left-out labels: constrained pin, timing type and table.
    fn name(&self, check: Check) -> String {
        format!(
            "{}/{}/{}",
            self.pins(check).0,
            self.timing_type(check),
            check.table()
        )
    }

    fn from_name(&self, name: &str) -> Option<Check> {
        self.checks()
            .into_iter()
            .find(|check| self.name(*check) == name)
    }
}

pub fn plans(cell: &Cell) -> Result<Box<dyn Plans>> {
    Ok(match cell.kind {
        Kind::ClockGate => Box::new(ClockGate::new(cell)?),
        Kind::Latch => Box::new(Latch::new(cell, 1.0)?),
        Kind::FlipFlop => Box::new(FlipFlop::new(cell)?),
        Kind::Inverter => bail!("cell {} is an inverter and has no constraints", cell.name),
    })
}

// The constraint tables a cell carries; none for a combinational cell.
pub fn checks(cell: &Cell) -> Result<Vec<Check>> {
    if cell.kind == Kind::Inverter {
        return Ok(Vec::new());
    }
    Ok(plans(cell)?.checks())
}

// SEARCHES
// A search of one table entry; a bracket that never holds fails with the table and the point.
pub fn search_at(
    table: &str,
    point: Point,
    spec: &SearchSpec,
    test: impl FnMut(f64) -> Result<Probe>,
) -> Result<SearchResult> {
    let (related, constrained) = point;
    search(spec, test).with_context(|| {
        format!("{table} search at related slew {related:e} s, constrained slew {constrained:e} s")
    })
}

pub struct ConstraintEvaluator<'a> {
    pub context: &'a Context<'a>,
    pub check: Check,
    pub plans: Box<dyn Plans>,
    references: Mutex<BTreeMap<(u64, usize), Arc<OnceLock<Result<Reference, String>>>>>,
    reference_runs: AtomicUsize,
    searches: AtomicUsize,
    search_runs: AtomicUsize,
    check_runs: AtomicUsize,
    entries: Entries,
}

impl<'a> ConstraintEvaluator<'a> {
    pub fn new(context: &'a Context<'a>, check: Check) -> Result<Self> {
        Self::with_plans(context, check, plans(context.cell)?)
    }

    pub fn with_plans(
        context: &'a Context<'a>,
        check: Check,
        plans: Box<dyn Plans>,
    ) -> Result<Self> {
        if !plans.checks().contains(&check) {
            bail!("cell {} has no {check:?} table", context.cell.name);
        }
        Ok(ConstraintEvaluator {
            context,
            check,
            plans,
            references: Mutex::new(BTreeMap::new()),
            reference_runs: AtomicUsize::new(0),
            searches: AtomicUsize::new(0),
            search_runs: AtomicUsize::new(0),
            check_runs: AtomicUsize::new(0),
            entries: Entries::default(),
        })
    }

    pub fn name(&self) -> String {
        self.plans.name(self.check)
    }

    pub fn cost(&self) -> Cost {
        Cost {
            searches: self.searches.load(Ordering::Relaxed),
            search_runs: self.search_runs.load(Ordering::Relaxed),
            check_runs: self.check_runs.load(Ordering::Relaxed),
            reference_runs: self.reference_runs.load(Ordering::Relaxed),
            further_searches: self.entries.further_searches.load(Ordering::Relaxed),
            settled: self.entries.settled.load(Ordering::Relaxed),
        }
    }

    fn states(&self) -> std::ops::Range<usize> {
        0..self.plans.states(self.check).len()
    }

    // The entry is the worst of its states, so it passes at a value where every state passes.
    fn straddle_one(&self, point: Point, value: f64, bound: f64) -> Result<Straddle> {
        self.context.sim.plan(2 * self.states().len());
        straddle(value, bound, |x| {
            for state in self.states() {
                self.check_runs.fetch_add(1, Ordering::Relaxed);
                if !self.probe(point, x, state)?.pass {
                    return Ok(false);
                }
            }
            Ok(true)
        })
    }

    // One run serves every point that shares the reference's slew. Threads that ask for it at once
    // wait for the first one's run rather than simulate it again.
    fn reference(&self, point: Point, state: usize) -> Result<Reference> {
        let key = (
            self.plans.reference_slew(self.check, point).to_bits(),
            state,
        );
        let slot = Arc::clone(
            self.references
                .lock()
                .map_err(|_| anyhow!("lock poisoned"))?
                .entry(key)
                .or_default(),
        );
        let found = slot.get_or_init(|| {
            self.context.sim.plan(1);
            self.reference_runs.fetch_add(1, Ordering::Relaxed);
            self.plans
                .reference(self.context, self.check, point, state)
                .map_err(|error| format!("{error:#}"))
        });
        found.clone().map_err(|error| anyhow!("{error}"))
    }

    fn verdict(&self, point: Point, value: f64, state: usize) -> Result<Verdict> {
        let reference = if self.plans.needs_reference(self.check) {
            Some(self.reference(point, state)?)
        } else {
            None
        };
        self.plans.verdict(
            self.context,
            self.check,
            point,
            value,
            state,
            reference.as_ref(),
        )
    }

    // The pass test's transient at one value, for each state the entry takes the worst of.
    pub fn verdicts(&self, point: Point, value: f64) -> Result<Vec<(String, Verdict)>> {
        let labels = self.plans.states(self.check);
        let mut found = Vec::new();
        for (state, label) in labels.into_iter().enumerate() {
            let verdict = self.verdict(point, value, state)?;
            found.push((label, verdict));
        }
        Ok(found)
    }

    // Start: the guess and half-width the table predicts; None starts cold.
    fn search_one(&self, point: Point, start: Option<Start>, state: usize) -> Result<f64> {
        let method = self.context.method;
        let start = start.unwrap_or_else(|| Start {
            guess: self.plans.cold_guess(self.context, self.check, point),
            half_width: method.cold_half_width,
        });
        let spec = SearchSpec {
            guess: start.guess,
            half_width: start.half_width,
            resolution: method.resolution,
            widenings: method.widenings,
            pass_above: true,
        };

        // The progress total takes the transients a search is planned at, and each one past them.
        let planned = self
            .context
            .sim
            .search_transients()
            .unwrap_or(SEARCH_TRANSIENTS);
        self.context.sim.plan(planned);
        let runs = AtomicUsize::new(0);
        let result = search_at(&self.name(), point, &spec, |value| {
            if self.check.is_pulse() && value <= PULSE_FLOOR {
                return Ok(Probe::level(false));
            }
            self.search_runs.fetch_add(1, Ordering::Relaxed);
            if runs.fetch_add(1, Ordering::Relaxed) >= planned {
                self.context.sim.plan(1);
            }
            self.probe(point, value, state)
        });
        self.searches.fetch_add(1, Ordering::Relaxed);
        Ok(result?.value)
    }

    fn probe(&self, point: Point, value: f64, state: usize) -> Result<Probe> {
        if self.check.is_pulse() && value <= PULSE_FLOOR {
            return Ok(Probe::level(false));
        }
        let verdict = self.verdict(point, value, state)?;
        Ok(if self.plans.judges_pushout(self.check) {
            Probe::pushout(
                verdict.pass,
                verdict
                    .pushout
                    .map(|share| share - self.context.method.pushout),
            )
        } else {
            Probe::level(verdict.pass)
        })
    }
}

impl Evaluate for ConstraintEvaluator<'_> {
    fn straddle(&self, checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
        std::thread::scope(|scope| {
            let handles: Vec<_> = checks
                .iter()
                .map(|&(point, value, bound)| {
                    scope.spawn(move || self.straddle_one(point, value, bound))
                })
                .collect();
            handles
                .into_iter()
                .map(|handle| {
                    handle
                        .join()
                        .map_err(|_| anyhow!("check thread panicked"))?
                })
                .collect::<Result<Vec<_>>>()
        })
        .map(Some)
    }

    fn spent(&self) -> Option<Cost> {
        Some(self.cost())
    }

    fn evaluate(&self, points: &[Point], guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
        self.entries.evaluate(self, points, guesses)
    }
}

impl States for ConstraintEvaluator<'_> {
    fn count(&self) -> usize {
        self.states().len()
    }

    fn search(&self, point: Point, start: Option<Start>, state: usize) -> Result<f64> {
        self.search_one(point, start, state)
    }

    fn passes(&self, point: Point, value: f64, state: usize) -> Result<bool> {
        self.search_runs.fetch_add(1, Ordering::Relaxed);
        self.context.sim.plan(1);
        Ok(self.probe(point, value, state)?.pass)
    }

    fn widths(&self) -> Widths {
        let method = self.context.method;
        Widths {
            resolution: method.resolution,
            warm: method.warm_half_width,
            cold: method.cold_half_width,
        }
    }
}

// ENTRIES OF SEVERAL STATES
// What settling an entry asks of its table: a full search of one state, or one transient of it.
trait States: Sync {
    fn count(&self) -> usize;
    fn search(&self, point: Point, start: Option<Start>, state: usize) -> Result<f64>;
    fn passes(&self, point: Point, value: f64, state: usize) -> Result<bool>;
    fn widths(&self) -> Widths;
}

// The state that was worst at each entry of the table searched so far, and how its further states
// were settled.
#[derive(Default)]
struct Entries {
    worst: Mutex<BTreeMap<(u64, u64), usize>>,
    further_searches: AtomicUsize,
    settled: AtomicUsize,
}

// Distance on log slew axes, so that 10 to 20 ps is as far as 1 to 2 ns. A zero slew is near only
// to itself.
fn log_distance(a: Point, b: Point) -> f64 {
    let along = |a: f64, b: f64| {
        if a == b {
            0.0
        } else if a > 0.0 && b > 0.0 {
            (a.max(b) / a.min(b)).ln()
        } else {
            f64::INFINITY
        }
    };
    along(a.0, b.0).hypot(along(a.1, b.1))
}

// The state worst at the nearest entry found, the lowest point on a tie; the first state where none
// is found.
fn first_state(found: &BTreeMap<(u64, u64), usize>, point: Point) -> usize {
    let mut nearest: Option<(f64, usize)> = None;
    for (&(x1, x2), &state) in found {
        let distance = log_distance((f64::from_bits(x1), f64::from_bits(x2)), point);
        if distance.is_finite() && nearest.map_or(true, |(closest, _)| distance < closest) {
            nearest = Some((distance, state));
        }
    }
    nearest.map_or(0, |(_, state)| state)
}

fn key(point: Point) -> (u64, u64) {
    (point.0.to_bits(), point.1.to_bits())
}

impl Entries {
    fn evaluate(
        &self,
        states: &impl States,
        points: &[Point],
        guesses: &[Guess],
    ) -> Result<Vec<Vec<f64>>> {
        for point in points {
            if !(point.0 >= 0.0 && point.1 >= 0.0) {
                bail!("a constraint grid point has a negative or undefined slew: {point:?}");
            }
        }
        if guesses.len() != points.len() {
            bail!("{} guesses for {} points", guesses.len(), points.len());
        }
        let known = self
            .worst
            .lock()
            .map_err(|_| anyhow!("lock poisoned"))?
            .clone();
        let found = if guesses.iter().all(|guess| *guess == Guess::Cold) {
            self.first_fill(states, points, known)?
        } else {
            self.lines(states, points, guesses, &known)?
        };

        // Entries of one batch are kept only once the batch is done, in the order of its points.
        let mut worst = self.worst.lock().map_err(|_| anyhow!("lock poisoned"))?;
        for (point, (_, state)) in points.iter().zip(&found) {
            worst.insert(key(*point), *state);
        }
        Ok(found.into_iter().map(|(value, _)| vec![value]).collect())
    }

    // The entry is the worst of its states, and gives it. The state worst at the nearest entry found
    // so far is searched first. Each other state is run once at the worst value so far and searched
    // above it only where it fails there, since the entry is then the passing end of a state within
    // the resolution of the worst boundary.
    fn entry(
        &self,
        states: &impl States,
        point: Point,
        start: Option<Start>,
        first: usize,
    ) -> Result<(f64, usize)> {
        let widths = states.widths();
        let mut worst = (states.search(point, start, first)?, first);
        for state in (0..states.count()).filter(|state| *state != first) {
            if states.passes(point, worst.0, state)? {
                self.settled.fetch_add(1, Ordering::Relaxed);
                continue;
            }
            self.further_searches.fetch_add(1, Ordering::Relaxed);
            let step = start
                .map(|start| start.half_width)
                .unwrap_or(widths.warm)
                .max(widths.resolution);
            let value = states.search(
                point,
                Some(Start {
                    guess: worst.0 + step,
                    half_width: step,
                }),
                state,
            )?;
            if value > worst.0 {
                worst = (value, state);
            }
        }
        Ok(worst)
    }

    // A cold grid runs row by row, so that each entry starts from what the entries found before it
    // along its row and its column predict (predict::first_fill). Its entries run in one thread, so
    // each one also takes its first state from those found before it.
    fn first_fill(
        &self,
        states: &impl States,
        points: &[Point],
        mut known: BTreeMap<(u64, u64), usize>,
    ) -> Result<Vec<(f64, usize)>> {
        let widths = states.widths();
        let mut rows: BTreeMap<u64, Vec<usize>> = BTreeMap::new();
        for (index, point) in points.iter().enumerate() {
            rows.entry(point.0.to_bits()).or_default().push(index);
        }
        let mut found: BTreeMap<(u64, u64), f64> = BTreeMap::new();
        let mut columns: BTreeMap<u64, Vec<(f64, f64)>> = BTreeMap::new();
        let mut twist = None;
        let mut entries = vec![(f64::NAN, 0); points.len()];
        for row in rows.values() {
            let mut done: Vec<(f64, f64)> = Vec::new();
            for &index in row {
                let point = points[index];
                let column = columns
                    .get(&point.1.to_bits())
                    .map(Vec::as_slice)
                    .unwrap_or(&[]);
                let corner = match (done.last(), column.last()) {
                    (Some(&(x2, _)), Some(&(x1, _))) => found
                        .get(&(x1.to_bits(), x2.to_bits()))
                        .map(|value| ((x1, x2), *value)),
                    _ => None,
                };
                let start = predict::first_fill(
                    &done,
                    column,
                    corner.map(|(_, value)| value),
                    twist,
                    point,
                    &widths,
                );
                let (value, worst) =
                    self.entry(states, point, start, first_state(&known, point))?;
                if let (Some(((x1, x2), _)), Some(start)) = (corner, start) {
                    twist = Some(predict::twist(start.guess, value, (x1, x2), point));
                }
                done.push((point.1, value));
                columns
                    .entry(point.1.to_bits())
                    .or_default()
                    .push((point.0, value));
                found.insert(key(point), value);
                known.insert(key(point), worst);
                entries[index] = (value, worst);
            }
        }
        Ok(entries)
    }

    // Points added by refinement lie on inserted index values. Each line is searched in order along it,
    // and a point starts from the grid's interpolation moved by the error that the line's previous point
    // showed (predict::on_line). Points where two inserted lines cross start between their neighbours
    // (predict::between). Lines, and crossings, run in parallel.
    //
    // A point takes its first state from the entries found before the batch and the earlier points of
    // its own line only. A line running in another thread must never decide it, or the transients
    // spent would follow the threads' timing and a run would not repeat.
    fn lines(
        &self,
        states: &impl States,
        points: &[Point],
        guesses: &[Guess],
        known: &BTreeMap<(u64, u64), usize>,
    ) -> Result<Vec<(f64, usize)>> {
        let widths = states.widths();
        let mut lines: BTreeMap<(usize, u64, usize), Vec<usize>> = BTreeMap::new();
        for (index, guess) in guesses.iter().enumerate() {
            let line = match guess {
                Guess::OnLine { line, .. } if line.axis != 0 => (line.axis, line.value, 0),
                _ => (0, 0, index),
            };
            lines.entry(line).or_default().push(index);
        }
        for ((axis, _, _), line) in lines.iter_mut() {
            line.sort_by(|a, b| {
                if *axis == 1 {
                    points[*a].1.total_cmp(&points[*b].1)
                } else {
                    points[*a].0.total_cmp(&points[*b].0)
                }
            });
        }

        let found: Vec<Vec<(usize, (f64, usize))>> = std::thread::scope(|scope| {
            let handles: Vec<_> = lines
                .values()
                .map(|line| {
                    scope.spawn(move || -> Result<Vec<(usize, (f64, usize))>> {
                        let mut known = known.clone();
                        let mut done = Vec::new();
                        let mut errors: Vec<f64> = Vec::new();
                        for &index in line {
                            let start = match &guesses[index] {
                                Guess::OnLine { linear, higher, .. } => predict::on_line(
                                    linear[0],
                                    higher.as_ref().map(|higher| higher[0]),
                                    &errors,
                                    &widths,
                                ),
                                Guess::Between { along_1, along_2 } => {
                                    predict::between(along_1[0], along_2[0], &widths)
                                }
                                Guess::Cold => {
                                    bail!("a cold point among the points of inserted lines")
                                }
                            };
                            let point = points[index];
                            let (value, worst) =
                                self.entry(states, point, Some(start), first_state(&known, point))?;
                            if let Guess::OnLine { linear, .. } = &guesses[index] {
                                errors.push(value - linear[0]);
                            }
                            known.insert(key(point), worst);
                            done.push((index, (value, worst)));
                        }
                        Ok(done)
                    })
                })
                .collect();
            handles
                .into_iter()
                .map(|handle| {
                    handle
                        .join()
                        .map_err(|_| anyhow!("search thread panicked"))?
                })
                .collect::<Result<Vec<_>>>()
        })?;
        let mut entries = vec![(f64::NAN, 0); points.len()];
        for (index, entry) in found.into_iter().flatten() {
            entries[index] = entry;
        }
        Ok(entries)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // The ample run reached 90% 200 ps after the edge, so with 10% pushout 220 ps of room tells.
    #[test]
    fn window_without_an_edge_tells_only_past_the_pushed_reference() {
        let reference = Reference {
            delay: 150e-12,
            reach90: 200e-12,
        };
        assert!(window_tells(220.5e-12, &reference, 0.10).is_ok());
        let error = window_tells(219.5e-12, &reference, 0.10)
            .unwrap_err()
            .to_string();
        assert!(error.contains("too short"), "{error}");
        assert!(window_tells(
            1e-9,
            &Reference {
                delay: 150e-12,
                reach90: 0.0
            },
            0.10
        )
        .is_err());
        assert!(window_tells(
            1e-9,
            &Reference {
                delay: 150e-12,
                reach90: f64::NAN
            },
            0.10
        )
        .is_err());
    }

    // A bracket that never holds gives up after its widenings and names the table and the point.
    #[test]
    fn a_search_that_never_brackets_names_its_point() {
        let spec = SearchSpec {
            guess: 100e-12,
            half_width: 0.5e-12,
            resolution: 0.25e-12,
            widenings: 3,
            pass_above: true,
        };
        let mut runs = 0;
        let error = search_at(
            "setup_rising/rise_constraint",
            (0.01e-9, 0.5e-9),
            &spec,
            |_| {
                runs += 1;
                Ok(Probe::level(true))
            },
        )
        .unwrap_err();
        let message = format!("{error:#}");
        assert!(message.starts_with("setup_rising/rise_constraint search at related slew 1e-11 s, constrained slew 5e-10 s: "), "{message}");
        assert!(
            message.contains("after 3 widenings: both ends pass"),
            "{message}"
        );
        assert_eq!(runs, 1 + 4);

        // one widening more reaches a boundary 3.9 ps below the guess
        let spec = SearchSpec {
            widenings: 4,
            ..spec
        };
        let found = search_at(
            "setup_rising/rise_constraint",
            (0.01e-9, 0.5e-9),
            &spec,
            |x| Ok(Probe::level(x >= 96.1e-12)),
        )
        .unwrap();
        assert!(
            found.value >= 96.1e-12 && found.value - 96.1e-12 <= 0.25e-12,
            "{found:?}"
        );
        assert_eq!(found.widened, 3);
    }

    // STATE ORDER
    const RESOLUTION: f64 = 0.25e-12;

    // A table whose states pass at and above boundaries it knows exactly, so that each search lands on
    // its state's boundary. It keeps the full searches and single transients it was asked for.
    struct Stepped {
        states: usize,
        boundary: fn(Point, usize) -> f64,
        slow: Option<f64>, // related slew whose searches take 100 ms
        searched: Mutex<Vec<(Point, usize)>>,
        runs: Mutex<Vec<(Point, usize, bool)>>,
    }

    impl Stepped {
        fn new(states: usize, boundary: fn(Point, usize) -> f64) -> Stepped {
            Stepped {
                states,
                boundary,
                slow: None,
                searched: Mutex::new(Vec::new()),
                runs: Mutex::new(Vec::new()),
            }
        }

        fn first_searched(&self, point: Point) -> usize {
            self.searched
                .lock()
                .unwrap()
                .iter()
                .find(|(at, _)| *at == point)
                .map(|(_, state)| *state)
                .unwrap_or_else(|| panic!("{point:?} was never searched"))
        }

        // The worst state's boundary, which the entry must give.
        fn worst(&self, point: Point) -> f64 {
            (0..self.states)
                .map(|state| (self.boundary)(point, state))
                .fold(f64::MIN, f64::max)
        }
    }

    impl States for Stepped {
        fn count(&self) -> usize {
            self.states
        }

        fn search(&self, point: Point, _start: Option<Start>, state: usize) -> Result<f64> {
            self.searched.lock().unwrap().push((point, state));
            if Some(point.0) == self.slow {
                std::thread::sleep(std::time::Duration::from_millis(100));
            }
            let boundary = (self.boundary)(point, state);
            if !boundary.is_finite() {
                bail!("no boundary at {point:?}");
            }
            Ok(boundary)
        }

        fn passes(&self, point: Point, value: f64, state: usize) -> Result<bool> {
            let pass = value >= (self.boundary)(point, state);
            self.runs.lock().unwrap().push((point, state, pass));
            Ok(pass)
        }

        fn widths(&self) -> Widths {
            Widths {
                resolution: RESOLUTION,
                warm: 2e-12,
                cold: 40e-12,
            }
        }
    }

    // A point searched alone, as a check point is, with what the table gives there.
    fn alone(value: f64) -> Guess {
        Guess::OnLine {
            line: predict::Line { axis: 0, value: 0 },
            linear: vec![value],
            higher: None,
        }
    }

    // Each point a batch of its own, the first one cold.
    fn one_by_one(entries: &Entries, table: &Stepped, points: &[Point]) -> Vec<f64> {
        points
            .iter()
            .enumerate()
            .map(|(at, point)| {
                let guess = if at == 0 { Guess::Cold } else { alone(100e-12) };
                entries.evaluate(table, &[*point], &[guess]).unwrap()[0][0]
            })
            .collect()
    }

    fn counts(entries: &Entries) -> (usize, usize) {
        (
            entries.further_searches.load(Ordering::Relaxed),
            entries.settled.load(Ordering::Relaxed),
        )
    }

    // The second state is worst by 10 ps below 0.1 ns of related slew, and the first above it.
    fn split(point: Point, state: usize) -> f64 {
        let worst = (state == 1) == (point.0 < 0.1e-9);
        100e-12 + 0.02 * point.0 + if worst { 10e-12 } else { 0.0 }
    }

    const ROW: [Point; 4] = [
        (0.01e-9, 0.05e-9),
        (0.02e-9, 0.05e-9),
        (0.5e-9, 0.05e-9),
        (1.5e-9, 0.05e-9),
    ];

    #[test]
    fn each_entry_searches_first_the_state_worst_at_the_nearest_point_in_both_orders() {
        let reversed: Vec<Point> = ROW.iter().rev().copied().collect();
        for (points, firsts, spent) in [
            (ROW.to_vec(), [0, 1, 1, 0], (2, 2)),
            (reversed, [0, 0, 0, 1], (1, 3)),
        ] {
            let table = Stepped::new(2, split);
            let entries = Entries::default();
            let values = one_by_one(&entries, &table, &points);
            let searched_first: Vec<usize> = points
                .iter()
                .map(|point| table.first_searched(*point))
                .collect();
            assert_eq!(searched_first, firsts, "{points:?}");
            assert_eq!(counts(&entries), spent, "{points:?}");

            // the first state always first, as before
            let before = Stepped::new(2, split);
            let first_always = Entries::default();
            for (point, value) in points.iter().zip(&values) {
                let (old, _) = first_always.entry(&before, *point, None, 0).unwrap();
                assert_eq!(*value, old, "{point:?}");
                assert_eq!(*value, table.worst(*point), "{point:?}");
            }
        }
    }

    // The first state's pass end at 100.20 ps and the second state's boundary at 100.40 ps: a transient
    // above the pass end (100.45 ps) would pass the second state and write the entry 0.2 ps short, so the
    // one transient is taken at the pass end itself.
    fn close(_point: Point, state: usize) -> f64 {
        [100.20e-12, 100.40e-12][state]
    }

    #[test]
    fn another_state_just_above_the_pass_end_is_searched_in_full() {
        let table = Stepped::new(2, close);
        let entries = Entries::default();
        let point = (0.01e-9, 0.05e-9);
        let value = entries.evaluate(&table, &[point], &[Guess::Cold]).unwrap()[0][0];
        assert_eq!(value, 100.40e-12);
        let runs = table.runs.lock().unwrap().clone();
        assert_eq!(runs, [(point, 1, false)]);
        assert_eq!(counts(&entries), (1, 0));
    }

    // Three states, the first worst everywhere by 5 ps and more.
    fn first_worst(point: Point, state: usize) -> f64 {
        100e-12 + 0.02 * point.0 + 0.01 * point.1 - 5e-12 * state as f64
    }

    const AXIS: [f64; 3] = [0.01e-9, 0.5e-9, 1.5e-9];
    const INSERTED: f64 = 1.0e-9;

    // The first fill of a 3 x 3 grid, then a batch of two inserted lines and their crossing.
    fn grid_and_lines(entries: &Entries, table: &Stepped) -> Vec<Point> {
        let grid: Vec<Point> = AXIS
            .iter()
            .flat_map(|&x1| AXIS.iter().map(move |&x2| (x1, x2)))
            .collect();
        entries
            .evaluate(table, &grid, &vec![Guess::Cold; grid.len()])
            .unwrap();
        let on_line = |axis: usize| Guess::OnLine {
            line: predict::Line {
                axis,
                value: INSERTED.to_bits(),
            },
            linear: vec![100e-12],
            higher: None,
        };
        let mut points = Vec::new();
        let mut guesses = Vec::new();
        for &x in &AXIS {
            points.push((INSERTED, x));
            guesses.push(on_line(1));
            points.push((x, INSERTED));
            guesses.push(on_line(2));
        }
        points.push((INSERTED, INSERTED));
        guesses.push(Guess::Between {
            along_1: vec![100e-12],
            along_2: vec![101e-12],
        });
        entries.evaluate(table, &points, &guesses).unwrap();
        grid.into_iter().chain(points).collect()
    }

    #[test]
    fn a_table_whose_first_state_is_always_worst_searches_as_before() {
        let table = Stepped::new(3, first_worst);
        let entries = Entries::default();
        let points = grid_and_lines(&entries, &table);
        assert_eq!(points.len(), 9 + 7);

        // one search of the first state at each entry, and one passing transient of each other state
        let searched = table.searched.lock().unwrap().clone();
        assert_eq!(searched.len(), points.len());
        assert!(
            searched.iter().all(|(_, state)| *state == 0),
            "{searched:?}"
        );
        let runs = table.runs.lock().unwrap().clone();
        for point in &points {
            let at: Vec<(usize, bool)> = runs
                .iter()
                .filter(|(run, _, _)| run == point)
                .map(|(_, state, pass)| (*state, *pass))
                .collect();
            assert_eq!(at, [(1, true), (2, true)], "{point:?}");
        }
        assert_eq!(counts(&entries), (0, 2 * points.len()));
    }

    // Three states, the worst one turning with the point.
    fn turning(point: Point, state: usize) -> f64 {
        let turn = ((point.0 * 1e10).round() + (point.1 * 1e10).round()) as usize % 3;
        100e-12
            + if state == turn {
                10e-12
            } else {
                state as f64 * 1e-12
            }
    }

    #[test]
    fn counts_per_table_add_up() {
        let tables = [Stepped::new(2, split), Stepped::new(3, turning)];
        let entries = [Entries::default(), Entries::default()];
        let mut spent = Vec::new();
        for (table, entries) in tables.iter().zip(&entries) {
            let points = grid_and_lines(entries, table);
            let (further, settled) = counts(entries);
            let searches = table.searched.lock().unwrap().len();
            let runs = table.runs.lock().unwrap().len();
            assert_eq!(searches, points.len() + further);
            assert_eq!(runs, further + settled);
            assert_eq!(further + settled, points.len() * (table.states - 1));
            spent.push((further, settled));
        }
        assert!(spent[1].0 > 0 && spent[1].1 > 0, "{spent:?}");

        // a table's counts are its own
        let again = Stepped::new(3, turning);
        let separate = Entries::default();
        grid_and_lines(&separate, &again);
        assert_eq!(counts(&separate), spent[1]);
    }

    // The second state is worst below 1 ns of related slew, except at one point of line A.
    const LINE_A: [Point; 2] = [(0.3e-9, 0.05e-9), (0.3e-9, 0.5e-9)];
    const LINE_B: [Point; 2] = [(0.31e-9, 0.05e-9), (0.31e-9, 0.5e-9)];

    fn patched(point: Point, state: usize) -> f64 {
        let worst = if point == LINE_A[1] || point.0 >= 1e-9 {
            0
        } else {
            1
        };
        100e-12 + if state == worst { 10e-12 } else { 0.0 }
    }

    // Line B runs slowly, so that line A is done before B's second point is decided. That point is
    // nearest A's second point, yet it must follow its own line's first point and what came before.
    #[test]
    fn a_batch_decides_from_what_was_found_before_it_and_along_each_line() {
        let mut decided = Vec::new();
        for _ in 0..2 {
            let mut table = Stepped::new(2, patched);
            table.slow = Some(LINE_B[0].0);
            let entries = Entries::default();
            entries
                .evaluate(&table, &[(1.5e-9, 0.05e-9)], &[Guess::Cold])
                .unwrap();
            let mut points = Vec::new();
            let mut guesses = Vec::new();
            for line in [LINE_A, LINE_B] {
                for point in line {
                    points.push(point);
                    guesses.push(Guess::OnLine {
                        line: predict::Line {
                            axis: 1,
                            value: point.0.to_bits(),
                        },
                        linear: vec![100e-12],
                        higher: None,
                    });
                }
            }
            entries.evaluate(&table, &points, &guesses).unwrap();
            let firsts: Vec<usize> = points
                .iter()
                .map(|point| table.first_searched(*point))
                .collect();
            assert_eq!(firsts, [0, 1, 0, 1]);

            // a later batch sees the whole of this one
            let near_a = (0.3e-9, 0.6e-9);
            entries
                .evaluate(&table, &[near_a], &[alone(100e-12)])
                .unwrap();
            assert_eq!(table.first_searched(near_a), 0);
            decided.push((firsts, counts(&entries)));
        }
        assert_eq!(decided[0], decided[1]);
    }

    #[test]
    fn the_nearest_entry_on_log_axes_decides_and_a_tie_goes_to_the_lower_point() {
        let found = |list: &[(Point, usize)]| -> BTreeMap<(u64, u64), usize> {
            list.iter()
                .map(|(point, state)| (key(*point), *state))
                .collect()
        };
        let point = (0.5e-9, 0.1e-9);
        let (lower, upper) = ((0.25e-9, 0.1e-9), (1e-9, 0.1e-9));
        assert_eq!(first_state(&found(&[(lower, 1), (upper, 2)]), point), 1);
        assert_eq!(first_state(&found(&[(lower, 2), (upper, 1)]), point), 2);

        // just nearer, on either side
        let nearer_upper = (1e-9 * (1.0 - 1e-6), 0.1e-9);
        let nearer_lower = (0.25e-9 * (1.0 + 1e-6), 0.1e-9);
        assert_eq!(
            first_state(&found(&[(lower, 1), (nearer_upper, 2)]), point),
            2
        );
        assert_eq!(
            first_state(&found(&[(nearer_lower, 2), (upper, 1)]), point),
            2
        );

        // the second axis counts as the first does: 2 ns on 1 ns is as far as 0.2 on 0.1
        let across = (0.5e-9, 0.2e-9 * (1.0 - 1e-6));
        assert_eq!(first_state(&found(&[(upper, 1), (across, 2)]), point), 2);

        // a zero slew is near only to itself, and with nothing near the first state leads
        assert_eq!(first_state(&found(&[]), point), 0);
        let zero = (0.0, 0.1e-9);
        assert_eq!(first_state(&found(&[(upper, 2)]), zero), 0);
        assert_eq!(
            first_state(&found(&[(upper, 2), ((0.0, 0.2e-9), 1)]), zero),
            1
        );
    }

    #[test]
    fn garbled_points_and_failed_searches_fail_the_batch() {
        let table = Stepped::new(2, split);
        let entries = Entries::default();
        for point in [(-0.1e-9, 0.05e-9), (0.1e-9, f64::NAN)] {
            let error = entries
                .evaluate(&table, &[point], &[Guess::Cold])
                .unwrap_err();
            assert!(
                error.to_string().contains("negative or undefined"),
                "{error}"
            );
        }
        let error = entries
            .evaluate(&table, &ROW[..2], &[Guess::Cold])
            .unwrap_err();
        assert!(
            error.to_string().contains("1 guesses for 2 points"),
            "{error}"
        );
        let error = entries
            .evaluate(&table, &ROW[..2], &[Guess::Cold, alone(100e-12)])
            .unwrap_err();
        assert!(error.to_string().contains("a cold point"), "{error:#}");

        // a search that fails fails the batch, and nothing of it is kept
        let broken = Stepped::new(2, |point, state| {
            if point == ROW[1] && state == 1 {
                f64::NAN
            } else {
                split(point, state)
            }
        });
        let error = entries
            .evaluate(&broken, &ROW, &vec![Guess::Cold; 4])
            .unwrap_err();
        assert!(error.to_string().contains("no boundary"), "{error:#}");
        assert!(entries.worst.lock().unwrap().is_empty());
    }
}
