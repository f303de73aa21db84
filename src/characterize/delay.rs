use super::refine::{Evaluate, Point};
use super::stimulus::{self, edges, Conditions, Stimulus};
use super::Context;
use crate::cells::Kind;
use crate::measure::{crossing, pass};
use crate::spice::job::{JobResult, Window};
use anyhow::{bail, Context as _, Result};

pub const CELL_RISE: usize = 0;
pub const CELL_FALL: usize = 1;
pub const RISE_TRANSITION: usize = 2;
pub const FALL_TRANSITION: usize = 3;
pub const TABLE_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Clone, Debug)]
pub struct DelayArc {
    pub from: String,
    pub to: String,
    pub positive: bool,
    pub states: Vec<String>,
}

pub fn arcs(context: &Context) -> Result<Vec<DelayArc>> {
    let cell = context.cell;
    match cell.kind {
        Kind::Inverter => Ok(vec![DelayArc { from: cell.inputs[0].clone(), to: cell.outputs[0].clone(), positive: false, states: vec![format!("{}", cell.inputs[0])] }]),
        Kind::ClockGate => Ok(vec![DelayArc {
            from: cell.pin_with_role("clock_gate_clock")?.to_string(),
            to: cell.pin_with_role("clock_gate_out")?.to_string(),
            positive: true,
            states: vec!["enable held".to_string(), "enable falls while the clock is high".to_string()],
        }]),
    }
}

// Output settling allowance for a load, generous enough for the weakest drive at the slow corners.
pub fn settle(load: f64, ramp: f64) -> f64 {
    0.4e-9 + ramp + 40e3 * load
}

pub struct EdgePlan {
    pub stimulus: Stimulus,
    pub first: f64,  // start of the input's rising ramp
    pub second: f64, // start of the input's falling ramp
}

// One transient carries both edges of the input.
pub fn plan(context: &Context, arc: &DelayArc, state: usize, slew: f64, load: f64) -> Result<EdgePlan> {
    let conditions = &context.conditions;
    let vdd = conditions.vdd;
    let rise = conditions.ramp(slew, true);
    let fall = conditions.ramp(slew, false);
    let first = 0.1e-9;
    let second = first + rise + settle(load, rise);
    let end = second + fall + settle(load, fall);
    let mut stimulus = Stimulus::new(end);
    stimulus.waveform(&arc.from, edges(false, vdd, &[(first, rise), (second, fall)])?, rise.min(fall));
    stimulus.load(&arc.to, load);
    if context.cell.kind == Kind::ClockGate {
        let enable = context.cell.pin_with_role("clock_gate_enable")?;
        match state {
            0 => stimulus.hold(enable, vdd),
            1 => {
                let ramp = conditions.ramp(context.grids.constrained_fastest, false);
                let change = first + rise + 0.5 * settle(load, rise);
                stimulus.waveform(enable, edges(true, vdd, &[(change, ramp)])?, ramp);
            }
            _ => bail!("clock gate delay state {state} is not defined"),
        }
    }
    Ok(EdgePlan { stimulus, first, second })
}

#[derive(Clone, Debug)]
pub struct EdgeFigures {
    pub rise_delay: f64,
    pub rise_slew: f64,
    pub fall_delay: f64,
    pub fall_slew: f64,
}

pub fn figures(conditions: &Conditions, arc: &DelayArc, plan: &EdgePlan, result: &JobResult) -> Result<EdgeFigures> {
    let input = &result.crossings[0];
    let output = &result.crossings[1];
    let (in_mid_rise, in_mid_fall) = (stimulus::IN_RISE, stimulus::IN_FALL);
    let mid = |rising: bool| if rising { stimulus::OUT_RISE } else { stimulus::OUT_FALL };
    let slew = |rising: bool, after: f64| -> Result<f64> {
        let (low, high) = if rising { (stimulus::SLEW_LOW_RISE, stimulus::SLEW_HIGH_RISE) } else { (stimulus::SLEW_LOW_FALL, stimulus::SLEW_HIGH_FALL) };
        Ok(conditions.slew_from(crossing::slew(output, low, high, rising, after)?))
    };

    // Each output edge must finish before the next input edge starts.
    let out_first = arc.positive;
    let settled = |rising: bool, by: f64| -> Result<()> {
        let level = if rising { stimulus::L90 } else { stimulus::L10 };
        match crossing::first_after(output, level, rising, plan.first) {
            Some(time) if time <= by => Ok(()),
            _ => bail!("{} did not finish its {} edge before {by:e} s", arc.to, if rising { "rising" } else { "falling" }),
        }
    };
    settled(out_first, plan.second)?;

    let first_delay = crossing::delay(input, output, in_mid_rise, mid(out_first), true, out_first, plan.first)?;
    let first_slew = slew(out_first, plan.first)?;
    let second_delay = crossing::delay(input, output, in_mid_fall, mid(!out_first), false, !out_first, plan.second)?;
    let second_slew = slew(!out_first, plan.second)?;
    let last = result.last[1];
    if !pass::reaches(last, !out_first, conditions.vdd, 0.1) {
        bail!("{} ended at {last:.3} V, short of its rail", arc.to);
    }
    Ok(if out_first {
        EdgeFigures { rise_delay: first_delay, rise_slew: first_slew, fall_delay: second_delay, fall_slew: second_slew }
    } else {
        EdgeFigures { rise_delay: second_delay, rise_slew: second_slew, fall_delay: first_delay, fall_slew: first_slew }
    })
}

pub fn measure_state(context: &Context, arc: &DelayArc, state: usize, slew: f64, load: f64) -> Result<EdgeFigures> {
    let plan = plan(context, arc, state, slew, load)?;
    let probes = vec![stimulus::probe(&arc.from), stimulus::probe(&arc.to)];
    let job = stimulus::job(&context.conditions, &plan.stimulus, &probes, Vec::<Window>::new())?;
    let result = context.sim.run(&context.bench, job)?;
    figures(&context.conditions, arc, &plan, &result).with_context(|| format!("{}-{} state '{}' at slew {slew:e} s, load {load:e} F", arc.from, arc.to, arc.states[state]))
}

// The table entry is the slowest side state, with that state's own slew.
pub fn measure_point(context: &Context, arc: &DelayArc, slew: f64, load: f64) -> Result<Vec<f64>> {
    let states: Vec<EdgeFigures> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..arc.states.len()).map(|state| scope.spawn(move || measure_state(context, arc, state, slew, load))).collect();
        handles.into_iter().map(|handle| handle.join().map_err(|_| anyhow::anyhow!("measurement thread panicked"))?).collect::<Result<Vec<_>>>()
    })?;
    let rises: Vec<(f64, f64)> = states.iter().map(|state| (state.rise_delay, state.rise_slew)).collect();
    let falls: Vec<(f64, f64)> = states.iter().map(|state| (state.fall_delay, state.fall_slew)).collect();
    let (_, rise_delay, rise_slew) = pass::slowest(&rises)?;
    let (_, fall_delay, fall_slew) = pass::slowest(&falls)?;
    Ok(vec![rise_delay, fall_delay, rise_slew, fall_slew])
}

pub struct DelayEvaluator<'a> {
    pub context: &'a Context<'a>,
    pub arc: &'a DelayArc,
}

impl Evaluate for DelayEvaluator<'_> {
    fn evaluate(&self, points: &[Point], _guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
        std::thread::scope(|scope| {
            let handles: Vec<_> = points.iter().map(|&(slew, load)| scope.spawn(move || measure_point(self.context, self.arc, slew, load))).collect();
            handles.into_iter().map(|handle| handle.join().map_err(|_| anyhow::anyhow!("measurement thread panicked"))?).collect()
        })
    }
}
