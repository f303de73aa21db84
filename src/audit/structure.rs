use super::finding::{Finding, Severity};
use super::probe::{Observation, Phase};
use crate::cells::logic::{self, Expr, Level, Statetable};
use crate::cells::Cell;
use crate::liberty::{self, Group, Value};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::{BTreeMap, BTreeSet};

const SETTLE_LIMIT: usize = 8;

// Liberty's latch group: while enable is true the first state takes data_in and the second its
// complement, and otherwise both hold.
#[derive(Clone, Debug)]
pub struct LatchGroup {
    pub states: [String; 2],
    pub enable: Expr,
    pub data_in: Expr,
}

impl LatchGroup {
    pub fn new(states: [String; 2], enable: &str, data_in: &str) -> Result<LatchGroup> {
        Ok(LatchGroup {
            states,
            enable: Expr::parse(enable).context("latch enable")?,
            data_in: Expr::parse(data_in).context("latch data_in")?,
        })
    }

    // Same enable and data_in for every input level, whatever the names of the states.
    pub fn same_as(&self, other: &LatchGroup) -> Result<bool> {
        Ok(logic::equivalent(&self.enable, &other.enable)?.is_none()
            && logic::equivalent(&self.data_in, &other.data_in)?.is_none())
    }

    fn settle(
        &self,
        inputs: &BTreeMap<String, Level>,
        state: &mut BTreeMap<String, Level>,
    ) -> Result<()> {
        let enable = evaluate(&self.enable, inputs).context("latch enable")?;
        let data = evaluate(&self.data_in, inputs).context("latch data_in")?;
        let stored = state[&self.states[0]];
        let next = match enable {
            Level::High => data,
            Level::Low => stored,
            Level::Unknown if stored == data => stored,
            Level::Unknown => Level::Unknown,
        };
        state.insert(self.states[0].clone(), next);
        state.insert(self.states[1].clone(), invert(next));
        Ok(())
    }

    pub fn text(&self) -> String {
        format!("enable {}, data_in {}", self.enable, self.data_in)
    }
}

fn invert(level: Level) -> Level {
    match level {
        Level::Low => Level::High,
        Level::High => Level::Low,
        Level::Unknown => Level::Unknown,
    }
}

// Liberty's ff group: on the edge where clocked_on turns true the first state takes next_state,
// as the inputs stood just before it, and the second its complement. While clear is true the first
// state is low.
#[derive(Clone, Debug)]
pub struct FfGroup {
    pub states: [String; 2],
    pub clocked_on: Expr,
    pub next_state: Expr,
    pub clear: Option<Expr>,
}

impl FfGroup {
    pub fn new(
        states: [String; 2],
        clocked_on: &str,
        next_state: &str,
        clear: Option<&str>,
    ) -> Result<FfGroup> {
        Ok(FfGroup {
            states,
            clocked_on: Expr::parse(clocked_on).context("ff clocked_on")?,
            next_state: Expr::parse(next_state).context("ff next_state")?,
            clear: clear
                .map(|clear| Expr::parse(clear).context("ff clear"))
                .transpose()?,
        })
    }

    // Same clock, next state and clear for every input level, whatever the names of the states.
    pub fn same_as(&self, other: &FfGroup) -> Result<bool> {
        let clear = match (&self.clear, &other.clear) {
            (None, None) => true,
            (Some(mine), Some(theirs)) => logic::equivalent(mine, theirs)?.is_none(),
            _ => false,
        };
        Ok(clear
            && logic::equivalent(&self.clocked_on, &other.clocked_on)?.is_none()
            && logic::equivalent(&self.next_state, &other.next_state)?.is_none())
    }

    fn settle(
        &self,
        before: Option<&BTreeMap<String, Level>>,
        inputs: &BTreeMap<String, Level>,
        state: &mut BTreeMap<String, Level>,
    ) -> Result<()> {
        let stored = state[&self.states[0]];
        let mut next = stored;
        if let Some(before) = before {
            let was = evaluate(&self.clocked_on, before).context("ff clocked_on")?;
            let is = evaluate(&self.clocked_on, inputs).context("ff clocked_on")?;
            let captured = evaluate(&self.next_state, before).context("ff next_state")?;
            next = match (was, is) {
                (Level::Low, Level::High) => captured,
                (Level::High, _) | (_, Level::Low) => stored,
                _ if captured == stored => stored,
                _ => Level::Unknown,
            };
        }
        if let Some(clear) = &self.clear {
            next = match evaluate(clear, inputs).context("ff clear")? {
                Level::High => Level::Low,
                Level::Low => next,
                Level::Unknown if next == Level::Low => next,
                Level::Unknown => Level::Unknown,
            };
        }
        state.insert(self.states[0].clone(), next);
        state.insert(self.states[1].clone(), invert(next));
        Ok(())
    }

    pub fn text(&self) -> String {
        let clear = match &self.clear {
            Some(clear) => format!(", clear {clear}"),
            None => String::new(),
        };
        format!(
            "clocked_on {}, next_state {}{clear}",
            self.clocked_on, self.next_state
        )
    }
}

// A cell's behaviour as Liberty states it: an optional statetable, latch or ff group, and the
// output's function.
#[derive(Clone, Debug)]
pub struct Model {
    pub statetable: Option<Statetable>,
    pub latch: Option<LatchGroup>,
    pub ff: Option<FfGroup>,
    pub function: Expr,
}

impl Model {
    pub fn new(statetable: Option<Statetable>, function: &str) -> Result<Model> {
        Ok(Model {
            statetable,
            latch: None,
            ff: None,
            function: Expr::parse(function)?,
        })
    }

    pub fn with_latch(latch: LatchGroup, function: &str) -> Result<Model> {
        Ok(Model {
            statetable: None,
            latch: Some(latch),
            ff: None,
            function: Expr::parse(function)?,
        })
    }

    pub fn with_ff(ff: FfGroup, function: &str) -> Result<Model> {
        Ok(Model {
            statetable: None,
            latch: None,
            ff: Some(ff),
            function: Expr::parse(function)?,
        })
    }

    // The output at the end of each phase, starting from an unknown state.
    pub fn predict(&self, phases: &[Phase]) -> Result<Vec<Level>> {
        let mut state: BTreeMap<String, Level> = BTreeMap::new();
        if let Some(table) = &self.statetable {
            for internal in table.internals() {
                state.insert(internal.clone(), Level::Unknown);
            }
        }
        if let Some(latch) = &self.latch {
            for name in &latch.states {
                state.insert(name.clone(), Level::Unknown);
            }
        }
        if let Some(ff) = &self.ff {
            for name in &ff.states {
                state.insert(name.clone(), Level::Unknown);
            }
        }
        let mut levels = Vec::new();
        let mut before: Option<BTreeMap<String, Level>> = None;
        for phase in phases {
            let inputs: BTreeMap<String, Level> = phase
                .iter()
                .map(|(pin, high)| (pin.clone(), Level::from(*high)))
                .collect();
            if let Some(table) = &self.statetable {
                let wanted: BTreeMap<String, Level> = table
                    .inputs()
                    .iter()
                    .map(|name| {
                        inputs
                            .get(name)
                            .copied()
                            .map(|level| (name.clone(), level))
                            .ok_or_else(|| {
                                anyhow!(
                                    "the statetable reads {name}, which the cell does not drive"
                                )
                            })
                    })
                    .collect::<Result<_>>()?;
                state = table.settle(&wanted, &state, SETTLE_LIMIT)?;
            }
            if let Some(latch) = &self.latch {
                latch.settle(&inputs, &mut state)?;
            }
            if let Some(ff) = &self.ff {
                ff.settle(before.as_ref(), &inputs, &mut state)?;
            }
            let mut known = inputs.clone();
            known.extend(state.clone());
            levels.push(evaluate(&self.function, &known)?);
            before = Some(inputs);
        }
        Ok(levels)
    }
}

// Three-valued: an unknown variable that can change the result makes it unknown.
pub fn evaluate(function: &Expr, values: &BTreeMap<String, Level>) -> Result<Level> {
    let variables: Vec<String> = function.variables().into_iter().collect();
    let unknown: Vec<&String> = variables
        .iter()
        .filter(|name| values.get(*name) == Some(&Level::Unknown))
        .collect();
    for name in &variables {
        if !values.contains_key(name) {
            bail!("the function {function} reads {name}, which is neither a pin nor a state");
        }
    }
    let mut seen = BTreeSet::new();
    for assignment in 0..(1u32 << unknown.len()) {
        let value = |name: &str| -> Option<bool> {
            match values.get(name)? {
                Level::Low => Some(false),
                Level::High => Some(true),
                Level::Unknown => {
                    let position = unknown
                        .iter()
                        .position(|candidate| candidate.as_str() == name)?;
                    Some(assignment >> position & 1 == 1)
                }
            }
        };
        seen.insert(function.eval(&value)?);
    }
    Ok(match (seen.contains(&false), seen.contains(&true)) {
        (true, false) => Level::Low,
        (false, true) => Level::High,
        _ => Level::Unknown,
    })
}

// Phases where a prediction names a level and the cell did something else.
pub fn disagreements(predicted: &[Level], observed: &[Level]) -> Vec<usize> {
    predicted
        .iter()
        .zip(observed)
        .enumerate()
        .filter(|(_, (predicted, observed))| **predicted != Level::Unknown && predicted != observed)
        .map(|(number, _)| number)
        .collect()
}

pub(super) fn levels_text(levels: &[Level]) -> String {
    levels
        .iter()
        .map(|level| level.to_string())
        .collect::<Vec<_>>()
        .join(" ")
}

// CLOCK-GATE KINDS
// Liberty's integrated clock-gate kinds that a gate of two inputs, or of three with a test enable,
// can be, as models.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Closing {
    Rising,
    Falling,
}

// Where a test enable joins the enable: ahead of the latch, past it, or with no latch.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Control {
    Pre,
    Post,
    Direct,
}

pub struct GateKind {
    pub name: &'static str,
    pub model: Model,
    pub closing: Option<Closing>, // the clock edge on which the enable latch closes
    pub control: Option<Control>, // None for a gate without a test enable
}

pub fn gate_kinds(clock: &str, enable: &str, test: Option<&str>) -> Result<Vec<GateKind>> {
    let Some(test) = test else {
        let pins = format!("{clock} {enable}");
        return Ok(vec![
            GateKind {
                name: "latch_posedge",
                model: Model::new(
                    Some(Statetable::parse(
                        &pins,
                        "IQ",
                        "L L : - : L, L H : - : H, H - : - : N",
                    )?),
                    &format!("{clock}&IQ"),
                )?,
                closing: Some(Closing::Rising),
                control: None,
            },
            GateKind {
                name: "latch_negedge",
                model: Model::new(
                    Some(Statetable::parse(
                        &pins,
                        "IQ",
                        "H L : - : L, H H : - : H, L - : - : N",
                    )?),
                    &format!("{clock}|!IQ"),
                )?,
                closing: Some(Closing::Falling),
                control: None,
            },
            GateKind {
                name: "none_posedge",
                model: Model::new(None, &format!("{clock}&{enable}"))?,
                closing: None,
                control: None,
            },
            GateKind {
                name: "none_negedge",
                model: Model::new(None, &format!("{clock}|!{enable}"))?,
                closing: None,
                control: None,
            },
        ]);
    };
    let both = format!("{clock} {enable}");
    let all = format!("{clock} {enable} {test}");
    Ok(vec![
        GateKind {
            name: "latch_posedge_precontrol",
            model: Model::new(
                Some(Statetable::parse(
                    &all,
                    "IQ",
                    "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N",
                )?),
                &format!("{clock}&IQ"),
            )?,
            closing: Some(Closing::Rising),
            control: Some(Control::Pre),
        },
        GateKind {
            name: "latch_posedge_postcontrol",
            model: Model::new(
                Some(Statetable::parse(
                    &both,
                    "IQ",
                    "L L : - : L, L H : - : H, H - : - : N",
                )?),
                &format!("{clock}&(IQ|{test})"),
            )?,
            closing: Some(Closing::Rising),
            control: Some(Control::Post),
        },
        GateKind {
            name: "latch_negedge_precontrol",
            model: Model::new(
                Some(Statetable::parse(
                    &all,
                    "IQ",
                    "H L L : - : L, H L H : - : H, H H L : - : H, H H H : - : H, L - - : - : N",
                )?),
                &format!("{clock}|!IQ"),
            )?,
            closing: Some(Closing::Falling),
            control: Some(Control::Pre),
        },
        GateKind {
            name: "latch_negedge_postcontrol",
            model: Model::new(
                Some(Statetable::parse(
                    &both,
                    "IQ",
                    "H L : - : L, H H : - : H, L - : - : N",
                )?),
                &format!("{clock}|!(IQ|{test})"),
            )?,
            closing: Some(Closing::Falling),
            control: Some(Control::Post),
        },
        GateKind {
            name: "none_posedge_control",
            model: Model::new(None, &format!("{clock}&({enable}|{test})"))?,
            closing: None,
            control: Some(Control::Direct),
        },
        GateKind {
            name: "none_negedge_control",
            model: Model::new(None, &format!("{clock}|!({enable}|{test})"))?,
            closing: None,
            control: Some(Control::Direct),
        },
    ])
}

// The inputs whose every change left the output alone, and those that moved it at least once.
pub fn movers(observation: &Observation) -> (BTreeSet<String>, BTreeSet<String>) {
    let mut moved = BTreeSet::new();
    let mut changed = BTreeSet::new();
    for number in 1..observation.phases.len() {
        let (before, after) = (&observation.phases[number - 1], &observation.phases[number]);
        for (pin, level) in after {
            if before.get(pin) != Some(level) {
                changed.insert(pin.clone());
                if observation.levels[number] != observation.levels[number - 1] {
                    moved.insert(pin.clone());
                }
            }
        }
    }
    let still = changed.difference(&moved).cloned().collect();
    (moved, still)
}

// SHIPPED GROUPS
pub(super) fn text_attribute<'a>(group: &'a Group, name: &str) -> Option<&'a str> {
    group.simple(name).map(Value::as_str)
}

pub(super) fn pins_with(shipped: &Group, attribute: &str) -> BTreeSet<String> {
    shipped
        .groups("pin")
        .filter(|pin| {
            text_attribute(pin, attribute).is_some_and(|value| value.eq_ignore_ascii_case("true"))
        })
        .filter_map(|pin| pin.name().map(str::to_string))
        .collect()
}

// The cell's latch group; None where it has none, an error where it has one the audit can not model.
pub fn shipped_latch(shipped: &Group) -> Result<Option<LatchGroup>> {
    let mut groups = shipped.groups("latch");
    let Some(group) = groups.next() else {
        return Ok(None);
    };
    if groups.next().is_some() {
        bail!("the shipped cell has more than one latch group");
    }
    let names: Vec<&str> = group.names.iter().map(Value::as_str).collect();
    let [stored, complement] = names.as_slice() else {
        bail!(
            "the shipped latch group names {} states, not two",
            names.len()
        )
    };
    for attribute in ["clear", "preset", "clear_preset_var1", "clear_preset_var2"] {
        if group.simple(attribute).is_some() {
            bail!("the shipped latch group has {attribute}, which a latch without clear or preset can not have");
        }
    }
    let enable = text_attribute(group, "enable")
        .ok_or_else(|| anyhow!("the shipped latch group has no enable"))?;
    let data_in = text_attribute(group, "data_in")
        .ok_or_else(|| anyhow!("the shipped latch group has no data_in"))?;
    Ok(Some(
        LatchGroup::new(
            [stored.to_string(), complement.to_string()],
            enable,
            data_in,
        )
        .context("shipped latch group")?,
    ))
}

// The ff group directly inside `group` (a cell or its test_cell); None where it has none, an error
// where it has one the audit can not model.
pub fn shipped_ff(group: &Group) -> Result<Option<FfGroup>> {
    let mut groups = group.groups("ff");
    let Some(ff) = groups.next() else {
        return Ok(None);
    };
    if groups.next().is_some() {
        bail!("the shipped {} has more than one ff group", group.kind);
    }
    let names: Vec<&str> = ff.names.iter().map(Value::as_str).collect();
    let [stored, complement] = names.as_slice() else {
        bail!("the shipped ff group names {} states, not two", names.len())
    };
    for attribute in ["preset", "clear_preset_var1", "clear_preset_var2"] {
        if ff.simple(attribute).is_some() {
            bail!("the shipped ff group has {attribute}, which the audit can not model");
        }
    }
    let clocked_on = text_attribute(ff, "clocked_on")
        .ok_or_else(|| anyhow!("the shipped ff group has no clocked_on"))?;
    let next_state = text_attribute(ff, "next_state")
        .ok_or_else(|| anyhow!("the shipped ff group has no next_state"))?;
    Ok(Some(
        FfGroup::new(
            [stored.to_string(), complement.to_string()],
            clocked_on,
            next_state,
            text_attribute(ff, "clear"),
        )
        .context("shipped ff group")?,
    ))
}

pub fn shipped_model(shipped: &Group, output: &str) -> Result<Model> {
    let statetable = match shipped.groups("statetable").next() {
        Some(group) => {
            let names: Vec<&str> = group.names.iter().map(Value::as_str).collect();
            let [inputs, internals] = names.as_slice() else {
                bail!(
                    "the shipped statetable names {} column lists, not two",
                    names.len()
                )
            };
            let table = text_attribute(group, "table")
                .ok_or_else(|| anyhow!("the shipped statetable has no table"))?;
            Some(Statetable::parse(inputs, internals, table).context("shipped statetable")?)
        }
        None => None,
    };
    let latch = shipped_latch(shipped)?;
    let ff = shipped_ff(shipped)?;
    let stores = [statetable.is_some(), latch.is_some(), ff.is_some()];
    if stores.iter().filter(|present| **present).count() > 1 {
        bail!("the shipped cell has more than one of a statetable, a latch group and an ff group");
    }
    let pin = liberty::pin(shipped, output)
        .ok_or_else(|| anyhow!("the shipped cell has no pin {output}"))?;
    let function = text_attribute(pin, "state_function")
        .or_else(|| text_attribute(pin, "function"))
        .ok_or_else(|| {
            anyhow!("the shipped pin {output} has neither state_function nor function")
        })?;
    let model = Model::new(statetable, function)
        .with_context(|| format!("shipped function of {output}"))?;
    Ok(Model { latch, ff, ..model })
}

pub fn description_latch(cell: &Cell) -> Result<LatchGroup> {
    let latch = cell.latch()?;
    LatchGroup::new(latch.states.clone(), &latch.enable, &latch.data_in)
        .with_context(|| format!("cell {} field latch", cell.name))
}

pub fn description_model(cell: &Cell, output: &str) -> Result<Model> {
    let statetable = match (&cell.statetable_inputs, &cell.internal, &cell.statetable) {
        (Some(inputs), Some(internal), Some(table)) => Some(
            Statetable::parse(inputs, internal, table)
                .with_context(|| format!("cell {} field statetable", cell.name))?,
        ),
        _ => None,
    };
    let latch = if cell.latch.is_some() {
        Some(description_latch(cell)?)
    } else {
        None
    };
    let ff = if cell.ff.is_some() {
        Some(description_ff(cell)?)
    } else {
        None
    };
    let function = cell
        .functions
        .get(output)
        .ok_or_else(|| anyhow!("cell {} has no function for {output}", cell.name))?;
    let model = Model::new(statetable, function)
        .with_context(|| format!("cell {} field functions.{output}", cell.name))?;
    Ok(Model { latch, ff, ..model })
}

pub fn description_ff(cell: &Cell) -> Result<FfGroup> {
    let ff = cell.ff()?;
    FfGroup::new(
        ff.states.clone(),
        &ff.clocked_on,
        &ff.next_state,
        ff.clear.as_deref(),
    )
    .with_context(|| format!("cell {} field ff", cell.name))
}

// FINDINGS OF A CLOCK GATE
pub struct Subject<'a> {
    pub cell: &'a Cell,
    pub full_name: &'a str,
    pub corner: &'a str,
    pub shipped: &'a Group,
}

pub(super) fn finding(
    subject: &Subject,
    pin: &str,
    arc: &str,
    topic: &str,
    expected: String,
    seen: String,
    confirmed: bool,
    action_refuted: &str,
) -> Finding {
    Finding {
        cell: subject.full_name.to_string(),
        pin: pin.to_string(),
        arc: arc.to_string(),
        corner: subject.corner.to_string(),
        topic: topic.to_string(),
        expected,
        seen,
        severity: if confirmed {
            Severity::Info
        } else {
            Severity::Error
        },
        action: if confirmed {
            "trust the shipped group".to_string()
        } else {
            action_refuted.to_string()
        },
        evidence: if confirmed {
            "confirmed by simulation".to_string()
        } else {
            "refuted by simulation".to_string()
        },
        past_bound: None,
    }
}

pub fn clock_gate(subject: &Subject, observation: &Observation) -> Result<Vec<Finding>> {
    let cell = subject.cell;
    let clock = cell.pin_with_role("clock_gate_clock")?;
    let enable = cell.pin_with_role("clock_gate_enable")?;
    let test = match cell.pins_with_role("clock_gate_test").as_slice() {
        [] => None,
        [pin] => Some(*pin),
        more => bail!(
            "cell {} has {} pins with role clock_gate_test, not one",
            cell.name,
            more.len()
        ),
    };
    let out = cell.pin_with_role("clock_gate_out")?;
    let observed = &observation.levels;
    let phases = &observation.phases;
    if observation.output != out {
        bail!(
            "the probe of {} watched {}, not the gated clock {out}",
            subject.full_name,
            observation.output
        );
    }
    if let Some(number) = observed.iter().position(|level| *level == Level::Unknown) {
        bail!(
            "{} at {}: {out} did not settle to a rail in probe phase {number} ({})",
            subject.full_name,
            subject.corner,
            levels_text(observed)
        );
    }

    // The description must say what the cell does, or nothing can be judged against it.
    let own = description_model(cell, out)?;
    let misses = disagreements(&own.predict(phases)?, observed);
    if !misses.is_empty() {
        bail!("the description of {} disagrees with simulation at {} in probe phases {misses:?}: it predicts {}, the cell gives {}", cell.name, subject.corner, levels_text(&own.predict(phases)?), levels_text(observed));
    }
    let kinds = gate_kinds(clock, enable, test)?;
    let mut matching = Vec::new();
    for kind in &kinds {
        if disagreements(&kind.model.predict(phases)?, observed).is_empty() {
            matching.push(kind);
        }
    }
    let [simulated] = matching.as_slice() else {
        bail!(
            "{} at {}: the probe fits {} clock-gate kinds ({}), so it cannot name one",
            subject.full_name,
            subject.corner,
            matching.len(),
            matching
                .iter()
                .map(|kind| kind.name)
                .collect::<Vec<_>>()
                .join(", ")
        );
    };
    if cell.clock_gating_integrated_cell.as_deref() != Some(simulated.name) {
        bail!(
            "the description of {} calls it {:?}, the probe finds {}",
            cell.name,
            cell.clock_gating_integrated_cell,
            simulated.name
        );
    }
    let (moved, still) = movers(observation);
    let quiet: BTreeSet<String> = std::iter::once(enable)
        .chain(test)
        .map(str::to_string)
        .collect();
    if moved != BTreeSet::from([clock.to_string()]) || still != quiet {
        bail!("{} at {}: the probe finds {moved:?} moving {out} and {still:?} never moving it, against the description's clock {clock} and enables {quiet:?}", subject.full_name, subject.corner);
    }

    let mut findings = Vec::new();
    let shipped = subject.shipped;
    let shipped_kind = text_attribute(shipped, "clock_gating_integrated_cell")
        .unwrap_or("absent")
        .to_string();
    let rising = simulated.closing == Some(Closing::Rising);
    let (open, edge, closed) = if rising {
        ("low", "rise", "high")
    } else {
        ("high", "fall", "low")
    };
    let control = match (test, simulated.control) {
        (Some(test), Some(Control::Pre)) => {
            format!("; {test} enters the latch beside {enable}")
        }
        (Some(test), Some(Control::Post)) => {
            format!("; {test} joins the latch's output and reaches {out} at once")
        }
        _ => String::new(),
    };
    findings.push(finding(
        subject,
        "",
        "cell",
        "clock_gating_integrated_cell",
        format!("{} (a {enable} change while {clock} is {open} reaches {out} at the next {clock} {edge}; one while it is {closed} does not{control})", simulated.name),
        shipped_kind.clone(),
        shipped_kind == simulated.name,
        "correct clock_gating_integrated_cell before clock-gate insertion: tools pick and check the gate by this kind",
    ));

    // PIN ROLES
    let mut roles = vec![
        ("clock_gate_clock_pin", Some(clock)),
        ("clock_gate_enable_pin", Some(enable)),
        ("clock_gate_out_pin", Some(out)),
    ];
    if test.is_some() || !pins_with(shipped, "clock_gate_test_pin").is_empty() {
        roles.push(("clock_gate_test_pin", test));
    }
    for (attribute, pin) in roles {
        let seen = pins_with(shipped, attribute);
        let expected: BTreeSet<String> = pin.map(str::to_string).into_iter().collect();
        let text = |pins: &BTreeSet<String>| {
            if pins.is_empty() {
                "no pin".to_string()
            } else {
                pins.iter().cloned().collect::<Vec<_>>().join(", ")
            }
        };
        findings.push(finding(
            subject,
            pin.unwrap_or(""),
            "cell",
            attribute,
            text(&expected),
            text(&seen),
            seen == expected,
            "correct the pin roles: a clock-gating tool would gate or check the wrong pin",
        ));
    }

    // STATETABLE AND STATE FUNCTION
    findings.push(model_finding(
        subject,
        observation,
        0,
        "statetable and state_function",
        "do not use the shipped statetable or state_function for functional simulation or equivalence checks; use the behaviour found here",
        "do not use the shipped statetable or state_function; use the behaviour found here",
    ));

    // SETUP AND HOLD ON THE CLOSING EDGE
    let Some(closing) = simulated.closing else {
        bail!(
            "{} is a clock gate without a latch, so it has no closing edge",
            subject.full_name
        );
    };
    for constrained in std::iter::once(enable).chain(test) {
        findings.extend(closing_edge_findings(
            subject,
            constrained,
            clock,
            closing,
            Holder::Latch,
        )?);
    }
    Ok(findings)
}

// The shipped model of one output against what the output did in every probe phase from `from`
// on. Earlier phases, where a flip-flop has stored nothing yet, are shown as '-'. A judged phase
// the model leaves unknown counts against it.
pub fn model_finding(
    subject: &Subject,
    observation: &Observation,
    from: usize,
    topic: &str,
    action_refuted: &str,
    action_unreadable: &str,
) -> Finding {
    let out = observation.output.as_str();
    let judged = |levels: &[Level]| -> Vec<Level> { levels.iter().skip(from).copied().collect() };
    let shown = |levels: &[Level]| -> String {
        let skipped = vec!["-"; from.min(levels.len())].join(" ");
        let rest = levels_text(&judged(levels));
        [skipped, rest]
            .into_iter()
            .filter(|part| !part.is_empty())
            .collect::<Vec<_>>()
            .join(" ")
    };
    let observed = judged(&observation.levels);
    let expected_text = format!("{out} by phase {}", shown(&observation.levels));
    match shipped_model(subject.shipped, out) {
        Ok(model) => {
            let (confirmed, seen) = match model.predict(&observation.phases) {
                Ok(predicted) => {
                    let misses: Vec<usize> = disagreements(&judged(&predicted), &observed)
                        .into_iter()
                        .map(|number| number + from)
                        .collect();
                    let unknown = judged(&predicted)
                        .iter()
                        .filter(|level| **level == Level::Unknown)
                        .count();
                    (
                        misses.is_empty() && unknown == 0,
                        format!(
                            "shipped model predicts {}{}",
                            shown(&predicted),
                            if misses.is_empty() {
                                String::new()
                            } else {
                                format!(", wrong in phases {misses:?}")
                            }
                        ),
                    )
                }
                Err(error) => (
                    false,
                    format!("shipped model can not be evaluated: {error:#}"),
                ),
            };
            finding(
                subject,
                out,
                "cell",
                topic,
                expected_text,
                seen,
                confirmed,
                action_refuted,
            )
        }
        Err(error) => finding(
            subject,
            out,
            "cell",
            topic,
            expected_text,
            format!("{error:#}"),
            false,
            action_unreadable,
        ),
    }
}

// What stores the constrained pin's value on the edge its setup and hold are taken to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Holder {
    Latch,
    FlipFlop,
}

impl Holder {
    fn stores(self) -> &'static str {
        match self {
            Holder::Latch => "the latch closes",
            Holder::FlipFlop => "the flip-flop captures",
        }
    }

    fn misses(self) -> &'static str {
        match self {
            Holder::Latch => "the latch does not close",
            Holder::FlipFlop => "the flip-flop does not capture",
        }
    }
}

// Setup and hold of `constrained` must be taken to `related` on the edge where the latch closes or
// the flip-flop captures.
pub fn closing_edge_findings(
    subject: &Subject,
    constrained: &str,
    related: &str,
    closing: Closing,
    holder: Holder,
) -> Result<Vec<Finding>> {
    let edge = match closing {
        Closing::Rising => "rising",
        Closing::Falling => "falling",
    };
    let pin = liberty::pin(subject.shipped, constrained)
        .ok_or_else(|| anyhow!("the shipped {} has no pin {constrained}", subject.full_name))?;
    let mut findings = Vec::new();
    for check in ["setup", "hold"] {
        let seen: BTreeSet<String> = liberty::timing_groups(pin)
            .filter(|timing| timing.timing_type.starts_with(check))
            .map(|timing| {
                format!(
                    "{} to {}",
                    timing.timing_type,
                    timing.related_pin.unwrap_or("no related_pin")
                )
            })
            .collect();
        let expected = format!("{check}_{edge} to {related}");
        let seen_text = if seen.is_empty() {
            "none".to_string()
        } else {
            seen.iter().cloned().collect::<Vec<_>>().join(", ")
        };
        findings.push(finding(
            subject,
            constrained,
            &format!("{related}-{constrained}"),
            "timing_type",
            format!("{expected} ({} on the {related} {edge} edge)", holder.stores()),
            seen_text,
            seen == BTreeSet::from([expected.clone()]),
            &format!("re-characterise the {constrained} {check} check on the {related} {edge} edge: the shipped check is taken on an edge where {}", holder.misses()),
        ));
    }
    Ok(findings)
}

pub fn read_shipped(path: &std::path::Path) -> Result<Group> {
    liberty::parse_file(path).with_context(|| format!("shipped Liberty {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::probe::clock_gate_sequence;
    use crate::cells::Description;
    use std::path::Path;

    fn findings_of(case: &str) -> Vec<Finding> {
        let library = read_shipped(&Path::new("tests/cases/audit").join(case)).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell("dlclkp_1").unwrap();
        let shipped = liberty::cell(&library, "sky130_fd_sc_hd__dlclkp_1").unwrap();
        let subject = Subject {
            cell,
            full_name: "sky130_fd_sc_hd__dlclkp_1",
            corner: "case",
            shipped,
        };
        let observation = Observation {
            phases: clock_gate_sequence("CLK", "GATE", None),
            output: "GCLK".to_string(),
            levels: posedge_levels(),
        };
        clock_gate(&subject, &observation).unwrap()
    }

    fn refuted(findings: &[Finding]) -> Vec<String> {
        findings
            .iter()
            .filter(|finding| finding.severity == Severity::Error)
            .map(|finding| format!("{} {}", finding.topic, finding.pin))
            .collect()
    }

    #[test]
    fn correct_clock_gate_gives_no_finding() {
        let findings = findings_of("clock_gate_correct.lib");
        assert_eq!(refuted(&findings), Vec::<String>::new(), "{findings:#?}");
        assert!(findings
            .iter()
            .all(|finding| finding.evidence == "confirmed by simulation"));
        assert_eq!(findings.len(), 7);
    }

    #[test]
    fn exchanged_roles_are_found() {
        assert_eq!(
            refuted(&findings_of("clock_gate_roles_exchanged.lib")),
            vec!["clock_gate_clock_pin CLK", "clock_gate_enable_pin GATE"]
        );
    }

    #[test]
    fn exchanged_statetable_columns_are_found() {
        let findings = findings_of("clock_gate_statetable_exchanged.lib");
        assert_eq!(
            refuted(&findings),
            vec!["statetable and state_function GCLK"]
        );
        let found = findings
            .iter()
            .find(|finding| finding.severity == Severity::Error)
            .unwrap();
        assert!(found.seen.contains("wrong in phases"), "{}", found.seen);
    }

    #[test]
    fn setup_on_the_wrong_edge_is_found() {
        let findings = findings_of("clock_gate_setup_falling.lib");
        assert_eq!(refuted(&findings), vec!["timing_type GATE"]);
        let found = findings
            .iter()
            .find(|finding| finding.severity == Severity::Error)
            .unwrap();
        assert!(
            found.seen.contains("setup_falling to CLK")
                && found.expected.contains("setup_rising to CLK"),
            "{found:?}"
        );
    }

    #[test]
    fn garbled_or_missing_shipped_file_fails_with_its_path() {
        let error = format!(
            "{:#}",
            read_shipped(Path::new("tests/cases/audit/clock_gate_garbled.lib")).unwrap_err()
        );
        assert!(
            error.contains("tests/cases/audit/clock_gate_garbled.lib"),
            "{error}"
        );
        let error = format!(
            "{:#}",
            read_shipped(Path::new("tests/cases/audit/absent.lib")).unwrap_err()
        );
        assert!(error.contains("tests/cases/audit/absent.lib"), "{error}");
    }

    #[test]
    fn description_that_disagrees_with_simulation_stops_the_audit() {
        let library = read_shipped(Path::new("tests/cases/audit/clock_gate_correct.lib")).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell("dlclkp_1").unwrap();
        let shipped = liberty::cell(&library, "sky130_fd_sc_hd__dlclkp_1").unwrap();
        let subject = Subject {
            cell,
            full_name: "sky130_fd_sc_hd__dlclkp_1",
            corner: "case",
            shipped,
        };
        let mut levels = posedge_levels();
        levels[5] = Level::Low; // the pulse cut short by GATE falling while CLK is high
        let observation = Observation {
            phases: clock_gate_sequence("CLK", "GATE", None),
            output: "GCLK".to_string(),
            levels,
        };
        let error = clock_gate(&subject, &observation).unwrap_err().to_string();
        assert!(error.contains("disagrees with simulation"), "{error}");
        levels = posedge_levels();
        levels[3] = Level::Unknown;
        let observation = Observation {
            phases: clock_gate_sequence("CLK", "GATE", None),
            output: "GCLK".to_string(),
            levels,
        };
        assert!(clock_gate(&subject, &observation)
            .unwrap_err()
            .to_string()
            .contains("did not settle"));
    }

    fn posedge_levels() -> Vec<Level> {
        use Level::{High as H, Low as L};
        vec![L, L, L, L, H, H, L, L, L, L, H, L, L, L]
    }

    #[test]
    fn posedge_gate_predicts_the_probe() {
        let phases = clock_gate_sequence("CLK", "GATE", None);
        let kinds = gate_kinds("CLK", "GATE", None).unwrap();
        let fits: Vec<&str> = kinds
            .iter()
            .filter(|kind| {
                disagreements(&kind.model.predict(&phases).unwrap(), &posedge_levels()).is_empty()
            })
            .map(|kind| kind.name)
            .collect();
        assert_eq!(fits, vec!["latch_posedge"]);
    }

    #[test]
    fn unknown_state_gives_an_unknown_output_only_where_it_matters() {
        let function = Expr::parse("CLK&M0").unwrap();
        let values = BTreeMap::from([
            ("CLK".to_string(), Level::Low),
            ("M0".to_string(), Level::Unknown),
        ]);
        assert_eq!(evaluate(&function, &values).unwrap(), Level::Low);
        let values = BTreeMap::from([
            ("CLK".to_string(), Level::High),
            ("M0".to_string(), Level::Unknown),
        ]);
        assert_eq!(evaluate(&function, &values).unwrap(), Level::Unknown);
        let values = BTreeMap::from([("CLK".to_string(), Level::High)]);
        assert!(evaluate(&function, &values)
            .unwrap_err()
            .to_string()
            .contains("M0"));
    }

    #[test]
    fn movers_split_clock_from_enable() {
        let phases = clock_gate_sequence("CLK", "GATE", None);
        let observation = Observation {
            phases,
            output: "GCLK".to_string(),
            levels: posedge_levels(),
        };
        let (moved, still) = movers(&observation);
        assert_eq!(moved, BTreeSet::from(["CLK".to_string()]));
        assert_eq!(still, BTreeSet::from(["GATE".to_string()]));
    }

    // SCAN CLOCK GATE

    // GCLK of a precontrol gate through the probe with SCE: the plain gate's levels, then SCE alone
    // enables the next CLK pulse and its changes while CLK is high reach nothing.
    fn precontrol_levels() -> Vec<Level> {
        use Level::{High as H, Low as L};
        let mut levels = posedge_levels();
        levels.extend([L, L, H, H, L, L, L, H, L, L, L, L]);
        levels
    }

    fn test_observation(levels: Vec<Level>) -> Observation {
        Observation {
            phases: clock_gate_sequence("CLK", "GATE", Some("SCE")),
            output: "GCLK".to_string(),
            levels,
        }
    }

    fn scan_gate_findings(text: &str, levels: Vec<Level>) -> Result<Vec<Finding>> {
        let library = liberty::parse(text).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell("sdlclkp_4").unwrap();
        let shipped = liberty::cell(&library, "sky130_fd_sc_hd__sdlclkp_4").unwrap();
        let subject = Subject {
            cell,
            full_name: "sky130_fd_sc_hd__sdlclkp_4",
            corner: "case",
            shipped,
        };
        clock_gate(&subject, &test_observation(levels))
    }

    fn scan_gate_case() -> String {
        std::fs::read_to_string("tests/cases/audit/clock_gate_test_correct.lib").unwrap()
    }

    #[test]
    fn correct_scan_clock_gate_gives_no_finding() {
        let findings = scan_gate_findings(&scan_gate_case(), precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), Vec::<String>::new(), "{findings:#?}");
        let topics: Vec<String> = findings
            .iter()
            .map(|finding| format!("{} {}", finding.topic, finding.pin))
            .collect();
        assert_eq!(
            topics,
            [
                "clock_gating_integrated_cell ",
                "clock_gate_clock_pin CLK",
                "clock_gate_enable_pin GATE",
                "clock_gate_out_pin GCLK",
                "clock_gate_test_pin SCE",
                "statetable and state_function GCLK",
                "timing_type GATE",
                "timing_type GATE",
                "timing_type SCE",
                "timing_type SCE",
            ]
        );
        assert!(
            findings[0]
                .expected
                .contains("SCE enters the latch beside GATE"),
            "{}",
            findings[0].expected
        );
        assert!(findings[8]
            .expected
            .starts_with("setup_rising to CLK (the latch closes on the CLK rising edge)"));
    }

    #[test]
    fn probe_names_the_precontrol_gate_alone() {
        let phases = clock_gate_sequence("CLK", "GATE", Some("SCE"));
        let kinds = gate_kinds("CLK", "GATE", Some("SCE")).unwrap();
        assert_eq!(kinds.len(), 6);
        let fits: Vec<&str> = kinds
            .iter()
            .filter(|kind| {
                disagreements(&kind.model.predict(&phases).unwrap(), &precontrol_levels())
                    .is_empty()
            })
            .map(|kind| kind.name)
            .collect();
        assert_eq!(fits, ["latch_posedge_precontrol"]);
        let (moved, still) = movers(&test_observation(precontrol_levels()));
        assert_eq!(moved, BTreeSet::from(["CLK".to_string()]));
        assert_eq!(
            still,
            BTreeSet::from(["GATE".to_string(), "SCE".to_string()])
        );
    }

    #[test]
    fn scan_clock_gate_faults_are_found() {
        let text = scan_gate_case();

        let missing_role = text.replace("            clock_gate_test_pin : \"true\";\n", "");
        assert_ne!(missing_role, text);
        let findings = scan_gate_findings(&missing_role, precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), ["clock_gate_test_pin SCE"]);
        assert_eq!(findings[4].seen, "no pin");

        let kind = text.replace(
            "\"latch_posedge_precontrol\"",
            "\"latch_posedge_postcontrol\"",
        );
        let findings = scan_gate_findings(&kind, precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), ["clock_gating_integrated_cell "]);

        // SCE alone no longer sets the latch, so the CLK rise of phase 16 gives no pulse.
        let table = text.replace("L L H : - : H, L H L", "L L H : - : L, L H L");
        assert_ne!(table, text);
        let findings = scan_gate_findings(&table, precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), ["statetable and state_function GCLK"]);
        assert!(
            findings[5].seen.contains("wrong in phases [16, 17]"),
            "{}",
            findings[5].seen
        );

        // A missing or garbled statetable is refuted with the group named.
        let start = text.find("        statetable (").unwrap();
        let end = start + text[start..].find("        }\n").unwrap() + 10;
        let findings = scan_gate_findings(
            &format!("{}{}", &text[..start], &text[end..]),
            precontrol_levels(),
        )
        .unwrap();
        assert_eq!(refuted(&findings), ["statetable and state_function GCLK"]);
        assert!(
            findings[5].seen.contains("reads M0"),
            "{}",
            findings[5].seen
        );
        let garbled = text.replace("L H H : - : H, H - -", "L H : - : H, H - -");
        let findings = scan_gate_findings(&garbled, precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), ["statetable and state_function GCLK"]);
        assert!(
            findings[5].seen.starts_with("shipped statetable"),
            "{}",
            findings[5].seen
        );
        assert_eq!(findings[5].cell, "sky130_fd_sc_hd__sdlclkp_4");

        let sce = text.find("pin (\"SCE\")").unwrap();
        let mut falling = text.clone();
        falling.replace_range(
            sce..,
            &text[sce..].replacen("\"setup_rising\"", "\"setup_falling\"", 1),
        );
        let findings = scan_gate_findings(&falling, precontrol_levels()).unwrap();
        assert_eq!(refuted(&findings), ["timing_type SCE"]);

        let error = scan_gate_findings(
            &text.replace("pin (\"SCE\")", "pin (\"SCX\")"),
            precontrol_levels(),
        )
        .unwrap_err()
        .to_string();
        assert!(error.contains("sdlclkp_4 has no pin SCE"), "{error}");
    }

    // A gate whose SCE bypasses the latch disagrees with the description, so the audit stops.
    #[test]
    fn postcontrol_behaviour_stops_the_scan_gate_audit() {
        let mut levels = precontrol_levels();
        levels[14] = Level::High;
        levels[17] = Level::Low;
        let error = scan_gate_findings(&scan_gate_case(), levels)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("the description of sdlclkp_4 disagrees with simulation")
                && error.contains("[14, 17]"),
            "{error}"
        );
    }

    // A test pin marked on a gate that has none is wrong too.
    #[test]
    fn a_test_pin_on_a_gate_without_one_is_found() {
        let text = std::fs::read_to_string("tests/cases/audit/clock_gate_correct.lib").unwrap();
        let marked = text.replace(
            "clock_gate_enable_pin : \"true\";",
            "clock_gate_enable_pin : \"true\";\n            clock_gate_test_pin : \"true\";",
        );
        let library = liberty::parse(&marked).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let subject = Subject {
            cell: description.cell("dlclkp_1").unwrap(),
            full_name: "sky130_fd_sc_hd__dlclkp_1",
            corner: "case",
            shipped: liberty::cell(&library, "sky130_fd_sc_hd__dlclkp_1").unwrap(),
        };
        let observation = Observation {
            phases: clock_gate_sequence("CLK", "GATE", None),
            output: "GCLK".to_string(),
            levels: posedge_levels(),
        };
        let findings = clock_gate(&subject, &observation).unwrap();
        assert_eq!(refuted(&findings), ["clock_gate_test_pin "]);
        let found = &findings[4];
        assert_eq!(
            (found.expected.as_str(), found.seen.as_str()),
            ("no pin", "GATE")
        );
    }

    #[test]
    fn shipped_tt_scan_clock_gate_reads_as_described() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let library = &crate::liberty::kit::library().0;
        let subject = Subject {
            cell: description.cell("sdlclkp_4").unwrap(),
            full_name: "sky130_fd_sc_hd__sdlclkp_4",
            corner: "tt_025C_1v80",
            shipped: liberty::cell(library, "sky130_fd_sc_hd__sdlclkp_4").unwrap(),
        };
        let findings = clock_gate(&subject, &test_observation(precontrol_levels())).unwrap();
        assert_eq!(findings.len(), 10);
        assert_eq!(refuted(&findings), Vec::<String>::new(), "{findings:#?}");
    }
}
