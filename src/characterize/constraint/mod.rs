mod clock_gate;
mod latch;

pub use clock_gate::{ample_margin, low_pulse_widths, ClockGate, LowPulseWidths};
pub use latch::Latch;

use super::refine::{Cost, Evaluate, Point, Straddle};
use super::{Context, SEARCH_TRANSIENTS};
use crate::cells::{Cell, Kind};
use crate::measure::search::{neighbour_guess, row_guess, search, straddle, Probe, SearchSpec};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// A pulse this narrow never passes, so a search never builds it.
const PULSE_FLOOR: f64 = 1e-13;

// The constrained pin's edge (setup and hold) or the pulse's level (pulse width).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    SetupRise,
    SetupFall,
    HoldRise,
    HoldFall,
    PulseHigh,
    PulseLow,
}

impl Check {
    pub fn all() -> [Check; 6] {
        [Check::SetupRise, Check::SetupFall, Check::HoldRise, Check::HoldFall, Check::PulseHigh, Check::PulseLow]
    }

    pub fn table(self) -> &'static str {
        match self {
            Check::SetupRise | Check::HoldRise | Check::PulseHigh => "rise_constraint",
            Check::SetupFall | Check::HoldFall | Check::PulseLow => "fall_constraint",
        }
    }

    pub fn is_pulse(self) -> bool {
        matches!(self, Check::PulseHigh | Check::PulseLow)
    }

    pub fn is_setup(self) -> bool {
        matches!(self, Check::SetupRise | Check::SetupFall)
    }

    pub fn is_hold(self) -> bool {
        matches!(self, Check::HoldRise | Check::HoldFall)
    }

    pub fn rises(self) -> bool {
        matches!(self, Check::SetupRise | Check::HoldRise | Check::PulseHigh)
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

// The reference run of a pass test: ample margin, transparent latch or wide pulse.
#[derive(Clone, Copy, Debug)]
pub struct Reference {
    pub delay: f64,   // constrained or clock 50% to output 50%
    pub reach90: f64, // clock 50% to output 90% (clock gate only)
}

// What one transient of a pass test showed: the verdict and the figures it rests on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Verdict {
    pub pass: bool,
    pub pushout: Option<f64>,   // delay against the ample or wide reference, as a share; None where the edge never came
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
    fn states(&self, check: Check) -> &'static [&'static str];
    fn needs_reference(&self, check: Check) -> bool;
    // A pushout test gives a continuous figure on the passing side; a level test is bisected.
    fn judges_pushout(&self, check: Check) -> bool;
    // The slew of the point that the reference run depends on; one run serves every point that shares it.
    fn reference_slew(&self, check: Check, point: Point) -> f64;
    fn reference(&self, context: &Context, check: Check, point: Point, state: usize) -> Result<Reference>;
    fn verdict(&self, context: &Context, check: Check, point: Point, value: f64, state: usize, reference: Option<&Reference>) -> Result<Verdict>;
    fn cold_guess(&self, context: &Context, check: Check, point: Point) -> f64;

    fn name(&self, check: Check) -> String {
        format!("{}/{}", self.timing_type(check), check.table())
    }

    fn from_name(&self, name: &str) -> Option<Check> {
        self.checks().into_iter().find(|check| self.name(*check) == name)
    }
}

pub fn plans(cell: &Cell) -> Result<Box<dyn Plans>> {
    Ok(match cell.kind {
        Kind::ClockGate => Box::new(ClockGate::new(cell)?),
        Kind::Latch => Box::new(Latch::new(cell, 1.0)?),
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
pub struct ConstraintEvaluator<'a> {
    pub context: &'a Context<'a>,
    pub check: Check,
    pub plans: Box<dyn Plans>,
    references: Mutex<BTreeMap<(u64, usize), Reference>>,
    searches: AtomicUsize,
    search_runs: AtomicUsize,
    check_runs: AtomicUsize,
}

impl<'a> ConstraintEvaluator<'a> {
    pub fn new(context: &'a Context<'a>, check: Check) -> Result<Self> {
        Self::with_plans(context, check, plans(context.cell)?)
    }

    pub fn with_plans(context: &'a Context<'a>, check: Check, plans: Box<dyn Plans>) -> Result<Self> {
        if !plans.checks().contains(&check) {
            bail!("cell {} has no {check:?} table", context.cell.name);
        }
        Ok(ConstraintEvaluator { context, check, plans, references: Mutex::new(BTreeMap::new()), searches: AtomicUsize::new(0), search_runs: AtomicUsize::new(0), check_runs: AtomicUsize::new(0) })
    }

    pub fn name(&self) -> String {
        self.plans.name(self.check)
    }

    pub fn cost(&self) -> Cost {
        Cost { searches: self.searches.load(Ordering::Relaxed), search_runs: self.search_runs.load(Ordering::Relaxed), check_runs: self.check_runs.load(Ordering::Relaxed) }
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

    fn reference(&self, point: Point, state: usize) -> Result<Reference> {
        let key = (self.plans.reference_slew(self.check, point).to_bits(), state);
        if let Some(found) = self.references.lock().map_err(|_| anyhow!("lock poisoned"))?.get(&key) {
            return Ok(*found);
        }
        self.context.sim.plan(1);
        let found = self.plans.reference(self.context, self.check, point, state)?;
        self.references.lock().map_err(|_| anyhow!("lock poisoned"))?.insert(key, found);
        Ok(found)
    }

    fn verdict(&self, point: Point, value: f64, state: usize) -> Result<Verdict> {
        let reference = if self.plans.needs_reference(self.check) { Some(self.reference(point, state)?) } else { None };
        self.plans.verdict(self.context, self.check, point, value, state, reference.as_ref())
    }

    // The pass test's transient at one value, for each state the entry takes the worst of.
    pub fn verdicts(&self, point: Point, value: f64) -> Result<Vec<(&'static str, Verdict)>> {
        let labels = self.plans.states(self.check);
        let mut found = Vec::new();
        for (state, label) in labels.iter().enumerate() {
            found.push((*label, self.verdict(point, value, state)?));
        }
        Ok(found)
    }

    // Start: the guess and half-width a neighbour or the table predicts; None starts cold.
    fn search_one(&self, point: Point, start: Option<(f64, f64)>, state: usize) -> Result<f64> {
        let method = self.context.method;
        let (guess, half) = start.unwrap_or_else(|| (self.plans.cold_guess(self.context, self.check, point), method.cold_half_width));
        let spec = SearchSpec { guess, half_width: half, resolution: method.resolution, widenings: method.widenings, pass_above: true };

        // The progress total takes the counted transients a search, and each one past them.
        self.context.sim.plan(SEARCH_TRANSIENTS);
        let runs = AtomicUsize::new(0);
        let attempt = |spec: &SearchSpec| {
            search(spec, |value| {
                if self.check.is_pulse() && value <= PULSE_FLOOR {
                    return Ok(Probe::level(false));
                }
                self.search_runs.fetch_add(1, Ordering::Relaxed);
                if runs.fetch_add(1, Ordering::Relaxed) >= SEARCH_TRANSIENTS {
                    self.context.sim.plan(1);
                }
                self.probe(point, value, state)
            })
        };

        // A warm bracket that lands on a non-monotonic stretch near the boundary is tried once more, wide.
        let mut result = attempt(&spec);
        if result.is_err() && start.is_some() {
            result = attempt(&SearchSpec { half_width: method.cold_half_width, ..spec });
        }
        self.searches.fetch_add(1, Ordering::Relaxed);
        let (related, constrained) = point;
        let result = result.with_context(|| format!("{} search at related slew {related:e} s, constrained slew {constrained:e} s", self.name()))?;
        Ok(result.value)
    }

    fn probe(&self, point: Point, value: f64, state: usize) -> Result<Probe> {
        if self.check.is_pulse() && value <= PULSE_FLOOR {
            return Ok(Probe::level(false));
        }
        let verdict = self.verdict(point, value, state)?;
        Ok(if self.plans.judges_pushout(self.check) {
            Probe::pushout(verdict.pass, verdict.pushout.map(|share| share - self.context.method.pushout))
        } else {
            Probe::level(verdict.pass)
        })
    }

    fn entry(&self, point: Point, start: Option<(f64, f64)>) -> Result<f64> {
        let mut worst = f64::NEG_INFINITY;
        for state in self.states() {
            worst = worst.max(self.search_one(point, start, state)?);
        }
        Ok(worst)
    }
}

impl Evaluate for ConstraintEvaluator<'_> {
    fn straddle(&self, checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
        std::thread::scope(|scope| {
            let handles: Vec<_> = checks.iter().map(|&(point, value, bound)| scope.spawn(move || self.straddle_one(point, value, bound))).collect();
            handles.into_iter().map(|handle| handle.join().map_err(|_| anyhow!("check thread panicked"))?).collect::<Result<Vec<_>>>()
        })
        .map(Some)
    }

    fn evaluate(&self, points: &[Point], guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
        let method = self.context.method;
        for point in points {
            if !(point.0 >= 0.0 && point.1 >= 0.0) {
                bail!("a constraint grid point has a negative or undefined slew: {point:?}");
            }
        }
        if guesses.iter().any(Option::is_some) {
            return self.evaluate_lines(points, guesses);
        }

        // A cold grid runs row by row, so that each entry starts from what its neighbours along the
        // row and along the column predict, in a bracket as narrow as their disagreement allows.
        let mut rows: BTreeMap<u64, Vec<usize>> = BTreeMap::new();
        for (index, point) in points.iter().enumerate() {
            rows.entry(point.0.to_bits()).or_default().push(index);
        }
        let mut columns: BTreeMap<u64, Vec<(f64, f64)>> = BTreeMap::new();
        let mut values = vec![f64::NAN; points.len()];
        for row in rows.values() {
            let mut done: Vec<(f64, f64)> = Vec::new();
            for &index in row {
                let (x1, x2) = points[index];
                let column = columns.get(&x2.to_bits()).map(Vec::as_slice).unwrap_or(&[]);
                let start = neighbour_guess(row_guess(&done, x2), row_guess(column, x1), 0.5 * method.warm_half_width, method.warm_half_width);
                let value = self.entry(points[index], start)?;
                done.push((x2, value));
                columns.entry(x2.to_bits()).or_default().push((x1, value));
                values[index] = value;
            }
        }
        Ok(values.into_iter().map(|value| vec![value]).collect())
    }
}

impl ConstraintEvaluator<'_> {
    // Points added by refinement lie on inserted index values. Each such line is searched in order
    // along it, and a point starts from its guess moved by the error the line's previous point showed,
    // because a bend that the grid missed changes slowly along the inserted value. Lines run in parallel.
    fn evaluate_lines(&self, points: &[Point], guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
        let method = self.context.method;
        let distinct = |pick: fn(&Point) -> f64| points.iter().map(|point| pick(point).to_bits()).collect::<std::collections::BTreeSet<u64>>().len();
        let by_column = distinct(|point| point.1) < distinct(|point| point.0);
        let mut lines: BTreeMap<u64, Vec<usize>> = BTreeMap::new();
        for (index, point) in points.iter().enumerate() {
            lines.entry(if by_column { point.1 } else { point.0 }.to_bits()).or_default().push(index);
        }
        let along = |index: usize| if by_column { points[index].0 } else { points[index].1 };
        for line in lines.values_mut() {
            line.sort_by(|a, b| along(*a).total_cmp(&along(*b)));
        }

        let found: Vec<Vec<(usize, f64)>> = std::thread::scope(|scope| {
            let handles: Vec<_> = lines
                .values()
                .map(|line| {
                    scope.spawn(move || -> Result<Vec<(usize, f64)>> {
                        let mut done: Vec<(usize, f64)> = Vec::new();
                        let mut error: Option<f64> = None;
                        let mut trail: Vec<(f64, f64)> = Vec::new();
                        for &index in line {
                            let guess = guesses[index].as_ref().map(|figures| figures[0]);
                            let start = match guess {
                                Some(guess) => Some((guess + error.unwrap_or(0.0), method.warm_half_width)),
                                None => neighbour_guess(row_guess(&trail, along(index)), None, 0.5 * method.warm_half_width, method.warm_half_width),
                            };
                            let value = self.entry(points[index], start)?;
                            if let Some(guess) = guess {
                                error = Some(value - guess);
                            }
                            trail.push((along(index), value));
                            done.push((index, value));
                        }
                        Ok(done)
                    })
                })
                .collect();
            handles.into_iter().map(|handle| handle.join().map_err(|_| anyhow!("search thread panicked"))?).collect::<Result<Vec<_>>>()
        })?;
        let mut values = vec![f64::NAN; points.len()];
        for (index, value) in found.into_iter().flatten() {
            values[index] = value;
        }
        Ok(values.into_iter().map(|value| vec![value]).collect())
    }
}
