use super::delay::settle;
use super::refine::{Cost, Evaluate, Point, Straddle};
use super::stimulus::{self, edges, Stimulus};
use super::Context;
use crate::cells::Cell;
use crate::measure::pulse;
use crate::measure::search::{bisect, neighbour_guess, row_guess, search, straddle, Probe, SearchSpec};
use crate::measure::{crossing, pass};
use crate::spice::job::{JobResult, Window};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// A pulse this narrow never passes, so a search never builds it.
const PULSE_FLOOR: f64 = 1e-13;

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

    pub fn name(self) -> &'static str {
        match self {
            Check::SetupRise => "setup_rising/rise_constraint",
            Check::SetupFall => "setup_rising/fall_constraint",
            Check::HoldRise => "hold_rising/rise_constraint",
            Check::HoldFall => "hold_rising/fall_constraint",
            Check::PulseHigh => "min_pulse_width/rise_constraint",
            Check::PulseLow => "min_pulse_width/fall_constraint",
        }
    }

    pub fn from_name(name: &str) -> Option<Check> {
        Check::all().into_iter().find(|check| check.name() == name)
    }

    // The constrained pin and the pin it is related to, in a clock gate.
    pub fn pins(self, cell: &Cell) -> Result<(&str, &str)> {
        let clock = cell.pin_with_role("clock_gate_clock")?;
        let constrained = if self.is_pulse() { clock } else { cell.pin_with_role("clock_gate_enable")? };
        Ok((constrained, clock))
    }

    pub fn is_pulse(self) -> bool {
        matches!(self, Check::PulseHigh | Check::PulseLow)
    }

    pub fn is_setup(self) -> bool {
        matches!(self, Check::SetupRise | Check::SetupFall)
    }

    // Tests that judge a level against the rail need no ample run.
    pub fn needs_reference(self) -> bool {
        !matches!(self, Check::SetupFall | Check::HoldRise)
    }

    // Tests that judge a pushout give a continuous figure on the passing side.
    pub fn judges_pushout(self) -> bool {
        matches!(self, Check::SetupRise | Check::PulseHigh | Check::PulseLow)
    }

    pub fn enable_rises(self) -> bool {
        matches!(self, Check::SetupRise | Check::HoldRise)
    }

    // The pass test each check uses, as the reports state it.
    pub fn criterion(self) -> &'static str {
        match self {
            Check::SetupRise => "GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin",
            Check::SetupFall => "GCLK stands: it never moves by more than 10% of swing",
            Check::HoldRise => "the absent GCLK pulse stays absent: GCLK never rises past 10% of swing",
            Check::HoldFall => "the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low",
            Check::PulseHigh => "GCLK completes its rise to within 10% of swing, with CLK to GCLK at most 10% longer than with a wide pulse, and ends low",
            Check::PulseLow => "latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width",
        }
    }
}

struct Pins<'a> {
    clock: &'a str,
    enable: &'a str,
    out: &'a str,
}

fn pins<'a>(context: &'a Context) -> Result<Pins<'a>> {
    Ok(Pins {
        clock: context.cell.pin_with_role("clock_gate_clock")?,
        enable: context.cell.pin_with_role("clock_gate_enable")?,
        out: context.cell.pin_with_role("clock_gate_out")?,
    })
}

struct Plan {
    stimulus: Stimulus,
    windows: Vec<Window>,
    clock_edge: f64, // start of the clock edge that the output answers
    clock_rising: bool,
}

fn run(context: &Context, plan: &Plan) -> Result<JobResult> {
    let pins = pins(context)?;
    let probes = vec![stimulus::probe(pins.clock), stimulus::probe(pins.out)];
    let job = stimulus::job(&context.conditions, &plan.stimulus, &probes, plan.windows.clone())?;
    context.sim.run(&context.bench, job)
}

fn clock_to_out(plan: &Plan, result: &JobResult, out_rising: bool) -> Result<f64> {
    let mid_in = if plan.clock_rising { stimulus::IN_RISE } else { stimulus::IN_FALL };
    let mid_out = if out_rising { stimulus::OUT_RISE } else { stimulus::OUT_FALL };
    crossing::delay(&result.crossings[0], &result.crossings[1], mid_in, mid_out, plan.clock_rising, out_rising, plan.clock_edge)
}

// SETUP AND HOLD ON THE CLOSING EDGE (CLK RISE)
fn gate_plan(context: &Context, check: Check, clock_slew: f64, gate_slew: f64, offset: Option<f64>) -> Result<Plan> {
    let pins = pins(context)?;
    let vdd = context.conditions.vdd;
    let load = context.grids.constraint_load;
    let clock_ramp = context.conditions.ramp(clock_slew, true);
    let rises = check.enable_rises();
    let gate_ramp = context.conditions.ramp(gate_slew, rises);

    // Offset of the enable's 50% point after the clock's 50% point; None keeps the enable still.
    let after = offset.map(|value| if check.is_setup() { -value } else { value });
    let lead = after.map(|after| (-after + gate_ramp / 2.0).max(0.0)).unwrap_or(0.0);
    let clock_mid = 0.1e-9 + (clock_ramp / 2.0).max(lead);
    let clock_start = clock_mid - clock_ramp / 2.0;
    let gate_end = after.map(|after| clock_mid + after + gate_ramp / 2.0).unwrap_or(clock_mid);
    let high = (clock_ramp + settle(load, clock_ramp)).max(gate_end - clock_mid + 0.3e-9);
    let fall_start = clock_start + clock_ramp + high;
    let end = fall_start + clock_ramp + settle(load, clock_ramp);

    let mut stimulus = Stimulus::new(end);
    stimulus.waveform(pins.clock, edges(false, vdd, &[(clock_start, clock_ramp), (fall_start, clock_ramp)])?, clock_ramp);
    match after {
        Some(after) => stimulus.waveform(pins.enable, edges(!rises, vdd, &[(clock_mid + after - gate_ramp / 2.0, gate_ramp)])?, gate_ramp),
        None => stimulus.hold(pins.enable, vdd),
    }
    stimulus.load(pins.out, load);
    Ok(Plan { stimulus, windows: vec![Window { probe: 1, from: 0.0, to: end - stimulus::WINDOW_GUARD }], clock_edge: clock_start, clock_rising: true })
}

#[derive(Clone, Copy, Debug)]
struct Reference {
    delay: f64,   // clock 50% to output 50%
    reach90: f64, // clock 50% to output 90%
}

// The ample run gives GATE the history that the search's runs give it. A GATE held high from the
// operating point leaves the NAND's stack node fully charged, which no run with a GATE edge reaches
// within a cycle, and at tt it made CLK to GCLK 0.55 ps slower than a GATE edge 1 ns ahead did.
pub fn ample_margin(context: &Context) -> f64 {
    let gate_ramp = context.conditions.ramp(context.grids.constrained_fastest, true);
    2.0 * settle(context.grids.constraint_load, gate_ramp)
}

fn gate_reference(context: &Context, check: Check, clock_slew: f64) -> Result<Reference> {
    let gate_slew = context.grids.constrained_fastest;
    let offset = if check == Check::SetupRise { Some(ample_margin(context)) } else { None };
    let plan = gate_plan(context, check, clock_slew, gate_slew, offset)?;
    let result = run(context, &plan)?;
    let delay = clock_to_out(&plan, &result, true)?;
    let clock_mid = crossing::first_after(&result.crossings[0], stimulus::IN_RISE, true, plan.clock_edge).ok_or_else(|| anyhow!("reference run has no clock edge"))?;
    let high = crossing::first_after(&result.crossings[1], stimulus::L90, true, plan.clock_edge).ok_or_else(|| anyhow!("reference run: GCLK never reaches 90% of swing"))?;
    Ok(Reference { delay, reach90: high - clock_mid })
}

// What one transient of a pass test showed: the verdict and the figures it rests on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Verdict {
    pub pass: bool,
    pub pushout: Option<f64>,   // delay against the ample or wide reference, as a share; None where the edge never came
    pub excursion: Option<f64>, // largest move from the rail that must stand, as a share of swing
}

fn gate_verdict(context: &Context, check: Check, clock_slew: f64, gate_slew: f64, value: f64, reference: Option<&Reference>) -> Result<Verdict> {
    let ample = || reference.ok_or_else(|| anyhow!("{} needs its ample run", check.name()));
    let vdd = context.conditions.vdd;
    let fraction = context.method.swing_fraction;
    let mut plan = gate_plan(context, check, clock_slew, gate_slew, Some(value))?;
    let clock_ramp = context.conditions.ramp(clock_slew, true);
    let clock_mid = plan.clock_edge + clock_ramp / 2.0;
    if check == Check::HoldFall {
        let fall_start = plan.stimulus.inputs[pins(context)?.clock][3].0;
        // GCLK must reach 90% of swing within the 10% pushout of the ample run and then hold there.
        plan.windows.push(Window { probe: 1, from: clock_mid + ample()?.reach90 * (1.0 + context.method.pushout), to: fall_start });
    }
    let result = run(context, &plan)?;
    Ok(match check {
        Check::SetupRise => {
            let reached = crossing::first_after(&result.crossings[1], stimulus::L90, true, plan.clock_edge).is_some();
            let delay = if reached { clock_to_out(&plan, &result, true).ok() } else { None };
            let reference = ample()?;
            let pass = delay.is_some_and(|delay| pass::within_pushout(delay, reference.delay, context.method.pushout)) && pass::reaches(result.last[1], false, vdd, fraction);
            Verdict { pass, pushout: delay.map(|delay| pass::pushout(delay, reference.delay)), excursion: None }
        }
        Check::SetupFall | Check::HoldRise => Verdict { pass: pass::stands(&result.windows[0], false, vdd, fraction), pushout: None, excursion: Some(pass::excursion(&result.windows[0], false, vdd)) },
        Check::HoldFall => Verdict {
            pass: pass::stands(&result.windows[1], true, vdd, fraction) && pass::reaches(result.last[1], false, vdd, fraction),
            pushout: None,
            excursion: Some(pass::excursion(&result.windows[1], true, vdd)),
        },
        _ => bail!("{} is not a GATE check", check.name()),
    })
}


// MINIMUM PULSE WIDTH ON CLK
fn pulse_plan(context: &Context, check: Check, clock_slew: f64, width: f64, enabling: bool) -> Result<Plan> {
    let pins = pins(context)?;
    let vdd = context.conditions.vdd;
    let load = context.grids.constraint_load;
    let ramp = context.conditions.ramp(clock_slew, check == Check::PulseHigh);
    let gate_ramp = context.conditions.ramp(context.grids.constrained_fastest, true);
    let mut stimulus;
    let plan_edge;
    let rising;
    if check == Check::PulseHigh {
        let start = 0.1e-9;
        let end = start + width + ramp + settle(load, ramp) + 0.2e-9;
        stimulus = Stimulus::new(end);
        stimulus.waveform(pins.clock, stimulus::dedupe([vec![(0.0, 0.0)], pulse::pulse(start, 0.0, vdd, ramp, width)?].concat())?, ramp);
        stimulus.hold(pins.enable, vdd);
        plan_edge = start;
        rising = true;
    } else {
        // The latch is set opposite to GATE while CLK is high, so the low pulse alone must flip it.
        let first = 0.1e-9;
        let change = first + ramp + 0.5 * settle(load, ramp);
        let start = first + ramp + settle(load, ramp);
        let end = start + width + ramp + settle(load, ramp);
        stimulus = Stimulus::new(end);
        let mut clock = vec![(0.0, 0.0)];
        clock.extend(pulse::ramp(first, 0.0, vdd, ramp));
        clock.extend(pulse::pulse(start, vdd, 0.0, ramp, width)?);
        stimulus.waveform(pins.clock, stimulus::dedupe(clock)?, ramp);
        stimulus.waveform(pins.enable, edges(!enabling, vdd, &[(change, gate_ramp)])?, gate_ramp);
        plan_edge = start;
        rising = false;
    }
    stimulus.load(pins.out, load);
    let end = stimulus.end;
    Ok(Plan { stimulus, windows: vec![Window { probe: 1, from: 0.0, to: end - stimulus::WINDOW_GUARD }], clock_edge: plan_edge, clock_rising: rising })
}

fn wide(context: &Context, clock_slew: f64) -> f64 {
    let ramp = context.conditions.ramp(clock_slew, true);
    ramp + settle(context.grids.constraint_load, ramp)
}

fn pulse_reference(context: &Context, check: Check, clock_slew: f64, enabling: bool) -> Result<Reference> {
    let width = wide(context, clock_slew);
    let plan = pulse_plan(context, check, clock_slew, width, enabling)?;
    let result = run(context, &plan)?;
    let (delay, _) = pulse_delays(context, check, &plan, &result, width, clock_slew, enabling)?;
    Ok(Reference { delay, reach90: 0.0 })
}

// CLK to GCLK of the edge that the pulse width governs: the rise for a high pulse, the fall
// (disabling) or the following rise (enabling) for a low pulse.
fn pulse_delays(context: &Context, check: Check, plan: &Plan, result: &JobResult, width: f64, clock_slew: f64, enabling: bool) -> Result<(f64, f64)> {
    let ramp = context.conditions.ramp(clock_slew, check == Check::PulseHigh);
    if check == Check::PulseHigh || !enabling {
        let out_rising = check == Check::PulseHigh;
        let delay = clock_to_out(plan, result, out_rising)?;
        return Ok((delay, plan.clock_edge + width + ramp / 2.0));
    }
    let second = Plan { stimulus: Stimulus::default(), windows: Vec::new(), clock_edge: plan.clock_edge + ramp / 2.0 + 1e-15, clock_rising: true };
    let delay = clock_to_out(&second, result, true)?;
    Ok((delay, 0.0))
}

fn pulse_verdict(context: &Context, check: Check, clock_slew: f64, width: f64, enabling: bool, reference: &Reference, judge_next_rise: bool) -> Result<Verdict> {
    let vdd = context.conditions.vdd;
    let fraction = context.method.swing_fraction;
    let ramp = context.conditions.ramp(clock_slew, check == Check::PulseHigh);
    let mut plan = pulse_plan(context, check, clock_slew, width, enabling)?;
    let after = plan.clock_edge + width + ramp / 2.0;
    if check == Check::PulseLow && !enabling {
        plan.windows.push(Window { probe: 1, from: after, to: plan.stimulus.end - stimulus::WINDOW_GUARD });
    }
    let result = run(context, &plan)?;
    let output = &result.crossings[1];
    let came = match (check, enabling) {
        (Check::PulseHigh, _) => crossing::first_after(output, stimulus::L90, true, plan.clock_edge).is_some(),
        (Check::PulseLow, false) => crossing::first_after(output, stimulus::L10, false, plan.clock_edge).is_some(),
        (Check::PulseLow, true) => crossing::first_after(output, stimulus::L90, true, after).is_some(),
        _ => bail!("{} is not a pulse check", check.name()),
    };
    let delay = if came { pulse_delays(context, check, &plan, &result, width, clock_slew, enabling).ok().map(|(delay, _)| delay) } else { None };
    let in_time = delay.is_some_and(|delay| pass::within_pushout(delay, reference.delay, context.method.pushout));
    let pushout = delay.map(|delay| pass::pushout(delay, reference.delay));
    Ok(match (check, enabling) {
        (Check::PulseLow, false) => Verdict {
            pass: in_time && (!judge_next_rise || pass::stands(&result.windows[1], false, vdd, fraction)),
            pushout,
            excursion: Some(pass::excursion(&result.windows[1], false, vdd)),
        },
        (Check::PulseLow, true) => Verdict { pass: in_time && pass::reaches(result.last[1], true, vdd, fraction), pushout, excursion: None },
        _ => Verdict { pass: in_time && pass::reaches(result.last[1], false, vdd, fraction), pushout, excursion: None },
    })
}

// REVIEW CASE: A LOW PULSE THAT LETS THE LATCH MISS A DISABLE
#[derive(Clone, Copy, Debug)]
pub struct LowPulseWidths {
    pub fall_only: f64, // GCLK completes its fall; the next CLK rise is not judged
    pub disabling: f64, // and GCLK does not move past 10% at the next CLK rise
    pub enabling: f64,  // latch holds 0 with GATE high: the next CLK rise gives the full pulse
}

pub fn low_pulse_widths(context: &Context, clock_slew: f64) -> Result<LowPulseWidths> {
    let method = context.method;
    let evaluator = ConstraintEvaluator::new(context, Check::PulseLow);
    let guess = evaluator.cold_guess(clock_slew);
    let spec = SearchSpec { guess, half_width: method.cold_half_width, resolution: method.resolution, widenings: method.widenings, pass_above: true };
    let mut widths = [0.0; 3];
    for (slot, (enabling, judge)) in [(false, false), (false, true), (true, true)].into_iter().enumerate() {
        let reference = evaluator.reference(clock_slew, enabling)?;
        widths[slot] = bisect(&spec, |width| if width <= PULSE_FLOOR { Ok(false) } else { Ok(pulse_verdict(context, Check::PulseLow, clock_slew, width, enabling, &reference, judge)?.pass) })?.value;
    }
    Ok(LowPulseWidths { fall_only: widths[0], disabling: widths[1], enabling: widths[2] })
}

// SEARCHES
pub struct ConstraintEvaluator<'a> {
    pub context: &'a Context<'a>,
    pub check: Check,
    references: Mutex<BTreeMap<(u64, bool), Reference>>,
    searches: AtomicUsize,
    search_runs: AtomicUsize,
    check_runs: AtomicUsize,
}

impl<'a> ConstraintEvaluator<'a> {
    pub fn new(context: &'a Context<'a>, check: Check) -> Self {
        ConstraintEvaluator { context, check, references: Mutex::new(BTreeMap::new()), searches: AtomicUsize::new(0), search_runs: AtomicUsize::new(0), check_runs: AtomicUsize::new(0) }
    }

    pub fn cost(&self) -> Cost {
        Cost { searches: self.searches.load(Ordering::Relaxed), search_runs: self.search_runs.load(Ordering::Relaxed), check_runs: self.check_runs.load(Ordering::Relaxed) }
    }

    // Initial states whose worst the entry is: both for the low pulse, one for the rest.
    fn states(&self) -> &'static [bool] {
        if self.check == Check::PulseLow {
            &[false, true]
        } else {
            &[false]
        }
    }

    fn passes(&self, point: Point, value: f64, enabling: bool) -> Result<bool> {
        Ok(self.probe(point, value, enabling)?.pass)
    }

    // The entry is the worst of its states, so it passes at a value where every state passes.
    fn straddle_one(&self, point: Point, value: f64, bound: f64) -> Result<Straddle> {
        straddle(value, bound, |x| {
            for &enabling in self.states() {
                self.check_runs.fetch_add(1, Ordering::Relaxed);
                if !self.passes(point, x, enabling)? {
                    return Ok(false);
                }
            }
            Ok(true)
        })
    }

    // One ample-margin run serves a whole row of one clock slew.
    fn reference(&self, clock_slew: f64, enabling: bool) -> Result<Reference> {
        let key = (clock_slew.to_bits(), enabling);
        if let Some(found) = self.references.lock().map_err(|_| anyhow!("lock poisoned"))?.get(&key) {
            return Ok(*found);
        }
        let found = if self.check.is_pulse() {
            pulse_reference(self.context, self.check, clock_slew, enabling)?
        } else {
            gate_reference(self.context, self.check, clock_slew)?
        };
        self.references.lock().map_err(|_| anyhow!("lock poisoned"))?.insert(key, found);
        Ok(found)
    }

    fn verdict(&self, point: Point, value: f64, enabling: bool) -> Result<Verdict> {
        let (clock_slew, gate_slew) = point;
        let reference = if self.check.needs_reference() { Some(self.reference(clock_slew, enabling)?) } else { None };
        if self.check.is_pulse() {
            let reference = reference.ok_or_else(|| anyhow!("{} needs its wide-pulse run", self.check.name()))?;
            pulse_verdict(self.context, self.check, clock_slew, value, enabling, &reference, true)
        } else {
            gate_verdict(self.context, self.check, clock_slew, gate_slew, value, reference.as_ref())
        }
    }

    // The pass test's transient at one value, for each initial state the entry takes the worst of.
    pub fn verdicts(&self, point: Point, value: f64) -> Result<Vec<(&'static str, Verdict)>> {
        let states: &[(bool, &'static str)] = match self.check {
            Check::PulseLow => &[(false, "disabling"), (true, "enabling")],
            _ => &[(false, "")],
        };
        let mut found = Vec::new();
        for &(enabling, label) in states {
            let verdict = self.verdict(point, value, enabling)?;
            found.push((label, verdict));
        }
        Ok(found)
    }

    // Start: the guess and half-width a neighbour or the table predicts; None starts cold.
    fn search_one(&self, point: Point, start: Option<(f64, f64)>, enabling: bool) -> Result<f64> {
        let (clock_slew, gate_slew) = point;
        let method = self.context.method;
        let (guess, half) = start.unwrap_or_else(|| (self.cold_guess(clock_slew), method.cold_half_width));
        let spec = SearchSpec { guess, half_width: half, resolution: method.resolution, widenings: method.widenings, pass_above: true };
        let attempt = |spec: &SearchSpec| {
            search(spec, |value| {
                if self.check.is_pulse() && value <= PULSE_FLOOR {
                    return Ok(Probe::level(false));
                }
                self.search_runs.fetch_add(1, Ordering::Relaxed);
                self.probe(point, value, enabling)
            })
        };

        // A warm bracket that lands on a non-monotonic stretch near the boundary is tried once more, wide.
        let mut result = attempt(&spec);
        if result.is_err() && start.is_some() {
            result = attempt(&SearchSpec { half_width: method.cold_half_width, ..spec });
        }
        self.searches.fetch_add(1, Ordering::Relaxed);
        let result = result.with_context(|| format!("{} search at CLK slew {clock_slew:e} s, GATE slew {gate_slew:e} s", self.check.name()))?;
        Ok(result.value)
    }

    // Pushout tests give the secant a figure; tests that judge a level are bisected.
    fn probe(&self, point: Point, value: f64, enabling: bool) -> Result<Probe> {
        if self.check.is_pulse() && value <= PULSE_FLOOR {
            return Ok(Probe::level(false));
        }
        let verdict = self.verdict(point, value, enabling)?;
        Ok(if self.check.judges_pushout() {
            Probe::pushout(verdict.pass, verdict.pushout.map(|share| share - self.context.method.pushout))
        } else {
            Probe::level(verdict.pass)
        })
    }

    fn cold_guess(&self, clock_slew: f64) -> f64 {
        let ramp = self.context.conditions.ramp(clock_slew, true);
        match self.check {
            Check::SetupRise | Check::SetupFall => 0.1e-9,
            Check::HoldRise | Check::HoldFall => -0.1e-9,
            Check::PulseHigh | Check::PulseLow => 0.15e-9 + 0.3 * ramp,
        }
    }

    fn entry(&self, point: Point, start: Option<(f64, f64)>) -> Result<f64> {
        if self.check == Check::PulseLow {
            let disabling = self.search_one(point, start, false)?;
            let enabling = self.search_one(point, start, true)?;
            return Ok(disabling.max(enabling));
        }
        self.search_one(point, start, false)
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
        let warm = guesses.iter().all(Option::is_some);
        if warm {
            return std::thread::scope(|scope| {
                let handles: Vec<_> = points.iter().zip(guesses).map(|(point, guess)| {
                    let start = guess.as_ref().map(|figures| (figures[0], method.warm_half_width));
                    scope.spawn(move || self.entry(*point, start).map(|value| vec![value]))
                }).collect();
                handles.into_iter().map(|handle| handle.join().map_err(|_| anyhow!("search thread panicked"))?).collect()
            });
        }

        // A cold grid runs row by row, so that each entry starts from what its neighbours along the
        // row and along the column predict, in a bracket as narrow as their disagreement allows.
        let mut rows: BTreeMap<u64, Vec<usize>> = BTreeMap::new();
        for (index, point) in points.iter().enumerate() {
            if !(point.0 >= 0.0 && point.1 >= 0.0) {
                bail!("a constraint grid point has a negative or undefined slew: {point:?}");
            }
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
