use super::compare::{span, trimmed, Axis, Bounds, Class, Entry, Judgement, Summary};
use super::finding::{Finding, Severity};
use crate::cells::{Cell, Kind};
use crate::characterize::constraint::{self, Check, ConstraintEvaluator, Verdict};
use crate::characterize::delay::{self, ArcKind, DelayArc, DelayEvaluator, TABLE_NAMES};
use crate::characterize::predict::Guess;
use crate::characterize::refine::{Evaluate, Point};
use crate::characterize::Context;
use crate::liberty::{self, template_variables, Group, Table};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;

// Written values carry ten significant digits.
const WRITTEN_TOLERANCE: f64 = 1e-15;

#[derive(Clone, Debug)]
pub enum Source {
    Delay(DelayArc),
    Check(Check),
}

// One timing group Ogrin measures for a cell, by Liberty's names.
#[derive(Clone, Debug)]
pub struct OwnArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub tables: Vec<&'static str>,
    pub class: Class,
    pub source: Source,
}

// The class of a delay arc's tables.
pub fn delay_class(cell: &Cell, arc: &DelayArc) -> Result<Class> {
    Ok(match (cell.kind, arc.kind) {
        (Kind::ClockGate, _) => Class::ClockGate,
        (Kind::Latch, ArcKind::Transparent) => Class::LatchTransparency,
        (Kind::Latch, ArcKind::Enable) => Class::LatchEnable,
        (Kind::FlipFlop, ArcKind::Clock) => Class::ClockToOutput,
        (Kind::Inverter, ArcKind::Combinational) => Class::Inverter,
        (kind, arc_kind) => bail!(
            "{}: a {arc_kind:?} arc of a {kind:?} cell falls in no class of the audit",
            cell.name
        ),
    })
}

// The class of a constraint table. Checks on a clock gate's test enable and on a flip-flop's scan
// data and scan enable are kept apart from those on the functional data path.
pub fn check_class(cell: &Cell, check: Check) -> Result<Class> {
    if check.is_pulse() {
        return Ok(Class::PulseWidth);
    }
    let scan = matches!(
        cell.role(check.pin(cell)?)?,
        "clock_gate_test" | "scan_data" | "scan_enable"
    );
    Ok(match (scan, check.is_setup()) {
        (false, true) => Class::Setup,
        (false, false) => Class::Hold,
        (true, true) => Class::ScanSetup,
        (true, false) => Class::ScanHold,
    })
}

pub fn own_arcs(cell: &Cell) -> Result<Vec<OwnArc>> {
    let mut arcs = Vec::new();
    for arc in delay::arcs(cell)? {
        let class = delay_class(cell, &arc)?;
        let timing_type = delay::stated_timing_type(cell, &arc)?;
        arcs.push(OwnArc {
            pin: arc.to.clone(),
            related_pin: arc.from.clone(),
            timing_type: timing_type.to_string(),
            tables: TABLE_NAMES.to_vec(),
            class,
            source: Source::Delay(arc),
        });
    }
    if cell.kind == Kind::Inverter {
        return Ok(arcs);
    }
    let plans = constraint::plans(cell)?;
    for check in plans.checks() {
        let (pin, related) = plans.pins(check);
        arcs.push(OwnArc {
            pin: pin.to_string(),
            related_pin: related.to_string(),
            timing_type: plans.timing_type(check).to_string(),
            tables: vec![check.table()],
            class: check_class(cell, check)?,
            source: Source::Check(check),
        });
    }
    Ok(arcs)
}

// Ogrin's arc that measures a shipped table, with its place in the list.
pub fn counterpart<'a>(own: &'a [OwnArc], shipped: &ShippedTable) -> Option<(usize, &'a OwnArc)> {
    own.iter().enumerate().find(|(_, arc)| {
        arc.pin == shipped.pin
            && arc.related_pin == shipped.related_pin
            && arc.timing_type == shipped.timing_type
            && arc.tables.contains(&shipped.table)
    })
}

// One shipped table, with its index values in SI, slew first, and its values in seconds.
#[derive(Clone, Debug)]
pub struct ShippedTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: &'static str,
    pub first: Vec<f64>,
    pub second: Option<Vec<f64>>,
    pub axes: (Axis, Option<Axis>),
    pub axis_pins: (String, Option<String>), // the pin whose slew or load each index is
    pub values: Vec<Vec<f64>>,               // [first][second]
    pub degrade_pct: Option<f64>,
}

impl ShippedTable {
    pub fn points(&self) -> Vec<(usize, usize, f64, Option<f64>)> {
        let mut points = Vec::new();
        for (i, &x1) in self.first.iter().enumerate() {
            match &self.second {
                Some(second) => points.extend(
                    second
                        .iter()
                        .enumerate()
                        .map(|(j, &x2)| (i, j, x1, Some(x2))),
                ),
                None => points.push((i, 0, x1, None)),
            }
        }
        points
    }

    pub fn label(&self) -> String {
        format!(
            "{}-{} {} {}",
            self.related_pin, self.pin, self.timing_type, self.table
        )
    }
}

// The pin a template variable indexes: the related pin's slew, the constrained pin's slew or the
// output's load.
fn axis_pin(variable: &str, pin: &str, related: &str, timing: &Group) -> Result<String> {
    match variable {
        "input_net_transition" | "related_pin_transition" => Ok(related.to_string()),
        "constrained_pin_transition" | "total_output_net_capacitance" => Ok(pin.to_string()),
        "related_out_total_output_net_capacitance" => match timing.simple("related_output_pin") {
            Some(output) => Ok(output.as_str().to_string()),
            None => bail!("template variable {variable} without a related_output_pin"),
        },
        _ => bail!("template variable '{variable}' names no pin"),
    }
}

fn axis_scale(axis: Axis, time: f64, capacitance: f64) -> f64 {
    match axis {
        Axis::Time => time,
        Axis::Capacitance => capacitance,
    }
}

// Every delay, slew and constraint table of a shipped cell, with the axes its template names.
pub fn shipped_tables(
    library: &Group,
    cell: &Group,
    time: f64,
    capacitance: f64,
) -> Result<Vec<ShippedTable>> {
    let mut found = Vec::new();
    for pin in cell.groups("pin") {
        let pin_name = pin
            .name()
            .ok_or_else(|| anyhow!("a shipped pin has no name"))?;
        for timing in liberty::timing_groups(pin) {
            let related = timing
                .related_pin
                .ok_or_else(|| anyhow!("pin {pin_name}: a timing group has no related_pin"))?;
            let degrade_pct = match timing.group.simple("violation_delay_degrade_pct") {
                Some(value) => Some(
                    value
                        .as_f64()
                        .with_context(|| format!("pin {pin_name}: violation_delay_degrade_pct"))?,
                ),
                None => None,
            };
            for (kind, group) in timing.tables() {
                let label = format!(
                    "pin {pin_name} {} {kind} related to {related}",
                    timing.timing_type
                );
                let table = Table::from_group_with_templates(group, library)
                    .with_context(|| label.clone())?;
                if table.is_scalar() {
                    bail!("{label}: a scalar table can not be compared point by point");
                }
                let variables = template_variables(library, &table.template).ok_or_else(|| {
                    anyhow!("{label}: template {} is not in the library", table.template)
                })?;
                let variable_1 = variables.first().ok_or_else(|| {
                    anyhow!("{label}: template {} names no variable", table.template)
                })?;
                let axis_1 = Axis::from_variable(variable_1)?;
                let pin_1 = axis_pin(variable_1, pin_name, related, timing.group)
                    .with_context(|| label.clone())?;
                let scale_1 = axis_scale(axis_1, time, capacitance);
                let index_1: Vec<f64> = table.index_1.iter().map(|x| x * scale_1).collect();
                let values: Vec<Vec<f64>> = table
                    .values
                    .iter()
                    .map(|row| row.iter().map(|value| value * time).collect())
                    .collect();
                let shipped = if table.is_2d() {
                    let variable_2 = variables.get(1).ok_or_else(|| {
                        anyhow!(
                            "{label}: template {} names one variable for a 2-D table",
                            table.template
                        )
                    })?;
                    let axis_2 = Axis::from_variable(variable_2)?;
                    let pin_2 = axis_pin(variable_2, pin_name, related, timing.group)
                        .with_context(|| label.clone())?;
                    let scale_2 = axis_scale(axis_2, time, capacitance);
                    let index_2: Vec<f64> = table.index_2.iter().map(|x| x * scale_2).collect();
                    // Slew first: a template that puts the load first is turned round.
                    if axis_1 == Axis::Capacitance && axis_2 == Axis::Time {
                        let turned: Vec<Vec<f64>> = (0..index_2.len())
                            .map(|j| values.iter().map(|row| row[j]).collect())
                            .collect();
                        (
                            index_2,
                            Some(index_1),
                            (axis_2, Some(axis_1)),
                            (pin_2, Some(pin_1)),
                            turned,
                        )
                    } else {
                        (
                            index_1,
                            Some(index_2),
                            (axis_1, Some(axis_2)),
                            (pin_1, Some(pin_2)),
                            values,
                        )
                    }
                } else {
                    (index_1, None, (axis_1, None), (pin_1, None), values)
                };
                let table_name = liberty::views::TABLE_KINDS
                    .iter()
                    .find(|name| **name == kind)
                    .copied()
                    .ok_or_else(|| anyhow!("{label}: unknown table kind"))?;
                found.push(ShippedTable {
                    pin: pin_name.to_string(),
                    related_pin: related.to_string(),
                    timing_type: timing.timing_type.to_string(),
                    table: table_name,
                    first: shipped.0,
                    second: shipped.1,
                    axes: shipped.2,
                    axis_pins: shipped.3,
                    values: shipped.4,
                    degrade_pct,
                });
            }
        }
    }
    Ok(found)
}

// Own values at the shipped grid points, through the same evaluators as characterisation, so a
// characterised corner answers from the cache.
fn own_values(context: &Context, arc: &OwnArc, shipped: &ShippedTable) -> Result<Vec<Vec<f64>>> {
    let points: Vec<Point> = shipped
        .points()
        .iter()
        .map(|&(_, _, x1, x2)| match (&arc.source, x2) {
            (Source::Check(check), None) if check.is_pulse() => {
                Ok((x1, context.grids.constrained_fastest))
            }
            (_, Some(x2)) => Ok((x1, x2)),
            (_, None) => Err(anyhow!(
                "{}: a one-axis table where Ogrin measures two",
                shipped.label()
            )),
        })
        .collect::<Result<_>>()?;
    let guesses = vec![Guess::Cold; points.len()];
    match &arc.source {
        Source::Delay(delay_arc) => DelayEvaluator {
            context,
            arc: delay_arc,
        }
        .evaluate(&points, &guesses),
        Source::Check(check) => {
            ConstraintEvaluator::new(context, *check)?.evaluate(&points, &guesses)
        }
    }
}

// The table of one timing group in a written library, if it holds one.
fn written_table(written: &Group, cell: &str, shipped: &ShippedTable) -> Result<Option<Table>> {
    let Some(cell) = liberty::cell(written, cell) else {
        return Ok(None);
    };
    let Some(pin) = liberty::pin(cell, &shipped.pin) else {
        return Ok(None);
    };
    for timing in liberty::timing_groups(pin) {
        if timing.is_related_to(&shipped.related_pin) && timing.timing_type == shipped.timing_type {
            return timing.table(shipped.table, written);
        }
    }
    Ok(None)
}

// Where Ogrin's own version of a shipped table is, so an action never points to a table that was
// not written.
#[derive(Clone, Debug, PartialEq)]
pub enum OwnTable {
    Written(String),
    LeftOut(String),
    NotWritten,
}

impl OwnTable {
    /// The end of an action: Ogrin's table to use instead, or why there is none.
    pub fn instead(&self) -> String {
        match self {
            OwnTable::Written(path) => format!(", or use Ogrin's table in {path}"),
            OwnTable::LeftOut(path) => format!(" (Ogrin's table is left out of {path}, so there is none to use instead)"),
            OwnTable::NotWritten => " (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead)".to_string(),
        }
    }
}

pub struct Compared {
    pub entries: Vec<Entry>,
    pub verdicts: Vec<TableVerdict>,
    pub own_tables: BTreeMap<String, OwnTable>, // by table label
    pub notes: Vec<String>,
    pub agreements: Vec<String>, // tables whose written entries equal the audit's at every shipped point
}

// The pass test run at the shipped value of one grid point.
#[derive(Clone, Debug)]
pub struct PointVerdict {
    pub entry: Entry,
    pub states: Vec<(String, Verdict)>,
}

pub struct TableVerdict {
    pub shipped: ShippedTable,
    pub points: Vec<PointVerdict>,
    pub own_table: OwnTable,
}

pub struct Written<'a> {
    pub library: &'a Group,
    pub path: String,
}

pub fn compare(
    context: &Context,
    library: &Group,
    shipped_cell: &Group,
    written: Option<&Written>,
) -> Result<Compared> {
    let header = &context.conditions.header;
    let units = &header.units;
    let tables = shipped_tables(library, shipped_cell, units.time, units.capacitance)
        .with_context(|| {
            format!(
                "shipped {} at {}",
                context.full_name, context.conditions.corner
            )
        })?;
    let own = own_arcs(context.cell)?;
    let mut entries = Vec::new();
    let mut verdicts = Vec::new();
    let mut own_tables = BTreeMap::new();
    let mut notes = Vec::new();
    let mut agreements = Vec::new();
    let mut measured: BTreeMap<(String, String, String, &'static str), bool> = BTreeMap::new();

    // Tables that share an arc and a grid are measured once.
    let mut cached: Vec<(usize, Vec<f64>, Option<Vec<f64>>, Vec<Vec<f64>>)> = Vec::new();
    for shipped in &tables {
        let Some((number, arc)) = counterpart(&own, shipped) else {
            notes.push(format!("{}: the shipped table {} has no counterpart among Ogrin's arcs of this cell, so it is not compared", context.full_name, shipped.label()));
            continue;
        };
        measured.insert(
            (
                arc.pin.clone(),
                arc.related_pin.clone(),
                arc.timing_type.clone(),
                shipped.table,
            ),
            true,
        );
        let figures = match cached.iter().find(|(owner, first, second, _)| {
            *owner == number && *first == shipped.first && *second == shipped.second
        }) {
            Some((_, _, _, figures)) => figures.clone(),
            None => {
                let figures = own_values(context, arc, shipped).with_context(|| {
                    format!(
                        "own values of {} {} at {}",
                        context.full_name,
                        shipped.label(),
                        context.conditions.corner
                    )
                })?;
                cached.push((
                    number,
                    shipped.first.clone(),
                    shipped.second.clone(),
                    figures.clone(),
                ));
                figures
            }
        };
        let position = arc
            .tables
            .iter()
            .position(|table| *table == shipped.table)
            .ok_or_else(|| anyhow!("{} has no table {}", shipped.label(), shipped.table))?;
        let mut point_verdicts = Vec::new();
        for (number, &(i, j, x1, x2)) in shipped.points().iter().enumerate() {
            let own_value = *figures
                .get(number)
                .and_then(|figures| figures.get(position))
                .ok_or_else(|| anyhow!("{}: no own figure at point {number}", shipped.label()))?;

            // A pulse starts with the edge its table is named for.
            let ramp = (arc.class == Class::PulseWidth)
                .then(|| header.ramp_time(x1, shipped.table == "rise_constraint"));
            let mut entry = Entry {
                cell: context.full_name.clone(),
                corner: context.conditions.corner.clone(),
                pin: shipped.pin.clone(),
                related_pin: shipped.related_pin.clone(),
                timing_type: shipped.timing_type.clone(),
                table: shipped.table.to_string(),
                class: arc.class,
                index_1: x1,
                axis_1: shipped.axes.0,
                pin_1: shipped.axis_pins.0.clone(),
                index_2: x2,
                axis_2: shipped.axes.1,
                pin_2: shipped.axis_pins.1.clone(),
                shipped: shipped.values[i][j],
                own: own_value,
                passes: None,
                ramp,
            };
            if let Source::Check(check) = &arc.source {
                let point = (x1, x2.unwrap_or(context.grids.constrained_fastest));
                let states = ConstraintEvaluator::new(context, *check)?
                    .verdicts(point, entry.shipped)
                    .with_context(|| {
                        format!(
                            "{} at the shipped value {:.2} ps, {}",
                            shipped.label(),
                            entry.shipped * 1e12,
                            entry.point()
                        )
                    })?;
                entry.passes = Some(states.iter().all(|(_, verdict)| verdict.pass));
                point_verdicts.push(PointVerdict {
                    entry: entry.clone().check()?,
                    states,
                });
            }
            entries.push(entry.check()?);
        }

        // A written library of the corner holds the same figures at the shipped index values.
        let own_table = match written {
            None => OwnTable::NotWritten,
            Some(written) => match written_table(written.library, &context.full_name, shipped)? {
                None => {
                    notes.push(format!("{}: {} is not in {} (left out or not written); its own values were measured at the shipped points", context.full_name, shipped.label(), written.path));
                    OwnTable::LeftOut(written.path.clone())
                }
                Some(table) => {
                    let scale_value = units.time;
                    let mut checked = 0;
                    for (number, &(_, _, x1, x2)) in shipped.points().iter().enumerate() {
                        let own_value = figures[number][position];
                        let value = written_value(
                            &table,
                            x1,
                            x2,
                            units.time,
                            shipped.axes,
                            units.capacitance,
                        )
                        .with_context(|| format!("{} in {}", shipped.label(), written.path))?
                            * scale_value;
                        if (value - own_value).abs() > WRITTEN_TOLERANCE.max(1e-9 * own_value.abs())
                        {
                            bail!("{} holds {:.4} ps for {} at a shipped point where the audit measures {:.4} ps; characterise again before auditing", written.path, value * 1e12, shipped.label(), own_value * 1e12);
                        }
                        checked += 1;
                    }
                    agreements.push(format!(
                        "{}: {} agrees with {} at all {checked} shipped points",
                        context.full_name,
                        shipped.label(),
                        written.path
                    ));
                    OwnTable::Written(written.path.clone())
                }
            },
        };
        own_tables.insert(shipped.label(), own_table.clone());
        if matches!(arc.source, Source::Check(_)) {
            verdicts.push(TableVerdict {
                shipped: shipped.clone(),
                points: point_verdicts,
                own_table,
            });
        }
    }
    for arc in &own {
        for table in &arc.tables {
            if !measured.contains_key(&(
                arc.pin.clone(),
                arc.related_pin.clone(),
                arc.timing_type.clone(),
                *table,
            )) {
                notes.push(format!(
                    "{}: Ogrin measures {}-{} {} {}; the shipped corner has no such table",
                    context.full_name, arc.related_pin, arc.pin, arc.timing_type, table
                ));
            }
        }
    }
    Ok(Compared {
        entries,
        verdicts,
        own_tables,
        notes,
        agreements,
    })
}

// The written entry at exactly one shipped index point; a written grid only gains points.
fn written_value(
    table: &Table,
    x1: f64,
    x2: Option<f64>,
    time: f64,
    axes: (Axis, Option<Axis>),
    capacitance: f64,
) -> Result<f64> {
    let find = |index: &[f64], value: f64, scale: f64| -> Result<usize> {
        index
            .iter()
            .position(|x| (x * scale - value).abs() <= 1e-6 * value.abs().max(1e-18))
            .ok_or_else(|| anyhow!("the written index lacks the shipped value {value:e}"))
    };
    let i = find(&table.index_1, x1, axis_scale(axes.0, time, capacitance))?;
    match (x2, axes.1) {
        (Some(x2), Some(axis)) => {
            let j = find(&table.index_2, x2, axis_scale(axis, time, capacitance))?;
            Ok(table.values[i][j])
        }
        _ => Ok(table.values[i][0]),
    }
}

// CRITERION FINDINGS
fn describe_states(verdicts: &[PointVerdict]) -> String {
    let mut pushouts = Vec::new();
    let mut excursions = Vec::new();
    for point in verdicts {
        for (_, verdict) in &point.states {
            if let Some(share) = verdict.pushout {
                pushouts.push(share * 100.0);
            }
            if let Some(share) = verdict.excursion {
                excursions.push(share * 100.0);
            }
        }
    }
    let mut parts = Vec::new();
    if let Some((low, high)) = span(&pushouts) {
        parts.push(format!("delay pushout {low:.1}% to {high:.1}%"));
    }
    if let Some((low, high)) = span(&excursions) {
        parts.push(format!("output moves {low:.1}% to {high:.1}% of swing"));
    }
    let missing = verdicts
        .iter()
        .flat_map(|point| &point.states)
        .filter(|(_, verdict)| verdict.pushout.is_none() && verdict.excursion.is_none())
        .count();
    if missing > 0 {
        parts.push(format!("the output edge never came in {missing} run(s)"));
    }
    parts.join(", ")
}

// Rounded up to a whole ps, past the last bits of a difference of two values in seconds.
fn whole_ps(ps: f64) -> f64 {
    (ps - 1e-6).ceil()
}

// The entry with the greatest figure, the one that sorts first among equals, whatever the order.
fn greatest<'a>(
    entries: impl Iterator<Item = &'a Entry>,
    figure: impl Fn(&Entry) -> f64,
) -> Option<&'a Entry> {
    entries.max_by(|a, b| figure(a).total_cmp(&figure(b)).then_with(|| b.order(a)))
}

/// What one table's judgement gives a finding.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub severity: Severity,
    pub seen: String,
    pub action: String,
    pub past_bound: Option<f64>, // seconds, of the worst entry on the side that set the severity
}

// The worst entry past the bound on one side, the one that sorts first among equals.
fn furthest<'a>(entries: impl Iterator<Item = &'a Entry>, bounds: &Bounds) -> Option<&'a Entry> {
    greatest(entries, |entry| {
        entry.past_bound(bounds).unwrap_or(f64::NEG_INFINITY)
    })
}

/// Severity, the sign seen and the action for one constraint table. A shipped value at which
/// Ogrin's test fails and which lies more than the constraint bound below Ogrin's value is
/// optimistic, an error. A passing one more than the bound above is pessimistic, a warning with the
/// margin it wastes. Ramp floors are left out.
pub fn criterion_judgement(entries: &[&Entry], bounds: &Bounds, own_table: &OwnTable) -> Judged {
    let floors = entries.iter().filter(|entry| entry.at_ramp_floor()).count();
    let judged = entries.len() - floors;
    let of = |judgement: Judgement| {
        entries
            .iter()
            .copied()
            .filter(move |entry| entry.judgement(bounds) == judgement)
    };
    let optimistic = of(Judgement::Optimistic).count();
    let pessimistic = of(Judgement::Pessimistic).count();
    let failing = entries
        .iter()
        .filter(|entry| !entry.at_ramp_floor() && entry.passes == Some(false))
        .count();
    let bound = trimmed(bounds.constraint * 1e12, 3);
    let tests = if failing == 0 {
        "Ogrin's test passes at every shipped value".to_string()
    } else {
        format!("Ogrin's test fails at {failing} of {judged} shipped values")
    };

    let mut judgement = if let Some(worst) = furthest(of(Judgement::Optimistic), bounds) {
        let below = -worst.absolute() * 1e12;
        Judged {
            severity: Severity::Error,
            seen: format!(
                "optimistic: {tests}, {optimistic} of them more than {bound} ps below Ogrin's value, by up to {below:.1} ps, at {}",
                worst.point()
            ),
            action: format!(
                "the shipped check is optimistic, so raise it by {:.0} ps{}",
                whole_ps(below),
                own_table.instead()
            ),
            past_bound: worst.past_bound(bounds),
        }
    } else {
        let tests = if failing == 0 {
            tests
        } else {
            format!("{tests}, none more than {bound} ps below Ogrin's")
        };
        if let Some(worst) = furthest(of(Judgement::Pessimistic), bounds) {
            let above = worst.absolute() * 1e12;
            Judged {
                severity: Severity::Warning,
                seen: format!(
                    "pessimistic: {tests}, {pessimistic} of {judged} lie more than {bound} ps above Ogrin's, by up to {above:.1} ps at {}",
                    worst.point()
                ),
                action: format!(
                    "keep the check, which is safe but wastes up to {:.0} ps of margin{}",
                    whole_ps(above),
                    own_table.instead()
                ),
                past_bound: worst.past_bound(bounds),
            }
        } else {
            Judged {
                severity: Severity::Info,
                seen: format!("{tests}, none more than {bound} ps above Ogrin's"),
                action: "trust the table".to_string(),
                past_bound: None,
            }
        }
    };
    if floors > 0 {
        judgement.seen.push_str(&format!(
            ", and {floors} value(s) at the ramp floor are left out"
        ));
    }
    judgement
}

/// Severity, what was seen and the action for one delay or slew table. A shipped value more than the
/// bound below Ogrin's is optimistic for setup, an error, and only that asks for uncertainty. One
/// above it is pessimistic, a warning, since it is safe for setup, wastes margin there and is
/// optimistic for hold.
pub fn delay_judgement(group: &[&Entry], bounds: &Bounds, own_table: &OwnTable) -> Judged {
    let of = |judgement: Judgement| {
        group
            .iter()
            .copied()
            .filter(move |entry| entry.judgement(bounds) == judgement)
    };
    let below = of(Judgement::Optimistic).count();
    let above = of(Judgement::Pessimistic).count();
    let median = Summary::of(group).median_signed;
    let worst = greatest(group.iter().copied(), |entry| entry.absolute().abs())
        .expect("a group holds at least one entry");
    let seen = format!(
        "median {} against Ogrin, worst {:+.1} ps ({}) at {}, {below} of {} below Ogrin's by more than the bound (optimistic for setup) and {above} above it (pessimistic for setup)",
        median.map(|median| format!("{median:+.1}%")).unwrap_or_else(|| "not defined".to_string()),
        worst.absolute() * 1e12,
        worst.relative().map(|relative| format!("{:+.1}%", relative * 100.0)).unwrap_or_else(|| "no relative error".to_string()),
        worst.point(),
        group.len()
    );
    let short = furthest(of(Judgement::Optimistic), bounds);
    let long = furthest(of(Judgement::Pessimistic), bounds);
    let whole = |entry: &Entry| whole_ps(entry.absolute().abs() * 1e12);
    let (severity, action, past_bound) = match (short, long) {
        (Some(short), long) => {
            let also = long.map(|long| format!("; elsewhere it lies up to {:.0} ps above Ogrin's, which hold checks should not rely on", whole(long))).unwrap_or_default();
            (
                Severity::Error,
                format!("allow {0:.0} ps of uncertainty on setup paths through this arc, where the shipped value is up to {0:.0} ps short{also}{1}", whole(short), own_table.instead()),
                short.past_bound(bounds),
            )
        }
        (None, Some(long)) => (
            Severity::Warning,
            format!("keep the table for setup, which is safe but wastes up to {:.0} ps of margin; it is optimistic for hold by as much{}", whole(long), own_table.instead()),
            long.past_bound(bounds),
        ),
        (None, None) => (Severity::Info, "trust the table".to_string(), None),
    };
    Judged {
        severity,
        seen,
        action,
        past_bound,
    }
}

pub fn criterion_findings(
    context: &Context,
    verdicts: &[TableVerdict],
    bounds: &Bounds,
) -> Result<Vec<Finding>> {
    if verdicts.is_empty() {
        return Ok(Vec::new());
    }
    let plans = constraint::plans(context.cell)?;
    let mut findings = Vec::new();
    for verdict in verdicts {
        let shipped = &verdict.shipped;
        let check = plans
            .from_name(&format!(
                "{}/{}/{}",
                shipped.pin, shipped.timing_type, shipped.table
            ))
            .ok_or_else(|| anyhow!("{} is not one of Ogrin's checks", shipped.label()))?;
        let points: Vec<&Entry> = verdict.points.iter().map(|point| &point.entry).collect();
        let judged = criterion_judgement(&points, bounds, &verdict.own_table);
        let degrade = match shipped.degrade_pct {
            Some(pct) => format!("shipped with violation_delay_degrade_pct {pct}%"),
            None => "shipped without a stated criterion".to_string(),
        };
        let seen = format!(
            "{degrade}; {}; in the runs at the shipped values, {}",
            judged.seen,
            describe_states(&verdict.points)
        );
        findings.push(Finding {
            cell: context.full_name.clone(),
            pin: shipped.pin.clone(),
            arc: format!(
                "{}-{} {}/{}",
                shipped.related_pin, shipped.pin, shipped.timing_type, shipped.table
            ),
            corner: context.conditions.corner.clone(),
            topic: "criterion".to_string(),
            expected: format!("Ogrin's test: {}", plans.criterion(check)),
            seen,
            severity: judged.severity,
            action: judged.action,
            evidence: format!(
                "{} simulations at the shipped values",
                verdict
                    .points
                    .iter()
                    .map(|point| point.states.len())
                    .sum::<usize>()
            ),
            past_bound: judged.past_bound,
        });
    }
    Ok(findings)
}

// DELAY AND SLEW FINDINGS
pub fn table_findings(
    context: &Context,
    entries: &[Entry],
    own_tables: &BTreeMap<String, OwnTable>,
) -> Result<Vec<Finding>> {
    let method = context.method;
    let bounds = Bounds::of(method);
    let mut by_table: BTreeMap<String, Vec<&Entry>> = BTreeMap::new();
    for entry in entries.iter().filter(|entry| !entry.class.is_constraint()) {
        by_table.entry(entry.arc_key()).or_default().push(entry);
    }
    let mut findings = Vec::new();
    for (key, group) in by_table {
        let first = group[0];
        let own_table = own_tables
            .get(&key)
            .ok_or_else(|| anyhow!("{key}: the audit lost where Ogrin's table is"))?;
        let judged = delay_judgement(&group, &bounds, own_table);
        findings.push(Finding {
            cell: first.cell.clone(),
            pin: first.pin.clone(),
            arc: key,
            corner: first.corner.clone(),
            topic: "table".to_string(),
            expected: format!(
                "within {}% or {} ps of Ogrin's value at every shipped point",
                method.delay_bound_relative * 100.0,
                method.delay_bound_absolute * 1e12
            ),
            seen: judged.seen,
            severity: judged.severity,
            action: judged.action,
            evidence: format!(
                "{} shipped grid points against Ogrin's simulations",
                group.len()
            ),
            past_bound: judged.past_bound,
        });
    }
    Ok(findings)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{delay, pulse, tested};
    use crate::audit::structure::read_shipped;
    use std::path::Path;

    fn case() -> Group {
        read_shipped(Path::new("tests/cases/audit/clock_gate_correct.lib")).unwrap()
    }

    #[test]
    fn shipped_tables_come_out_in_seconds_and_farads() {
        let library = case();
        let cell = liberty::cell(&library, "sky130_fd_sc_hd__dlclkp_1").unwrap();
        let tables = shipped_tables(&library, cell, 1e-9, 1e-12).unwrap();
        let labels: Vec<String> = tables.iter().map(ShippedTable::label).collect();
        assert_eq!(labels.len(), 7, "{labels:?}");
        let delay = tables
            .iter()
            .find(|table| table.table == "cell_rise")
            .unwrap();
        assert_eq!(delay.axes, (Axis::Time, Some(Axis::Capacitance)));
        assert!(
            (delay.first[1] - 1.5e-9).abs() < 1e-21
                && (delay.second.as_ref().unwrap()[0] - 0.5e-15).abs() < 1e-27
        );
        assert!((delay.values[1][0] - 0.35e-9).abs() < 1e-21);
        let pulse = tables
            .iter()
            .find(|table| table.timing_type == "min_pulse_width")
            .unwrap();
        assert_eq!(
            (
                pulse.second.is_none(),
                pulse.points().len(),
                pulse.degrade_pct
            ),
            (true, 2, Some(10.0))
        );
        let hold = tables
            .iter()
            .find(|table| table.timing_type == "hold_rising" && table.table == "fall_constraint")
            .unwrap();
        assert!(
            (hold.values[1][0] - 0.05e-9).abs() < 1e-21,
            "{:?}",
            hold.values
        );
    }

    // Every shipped table of the constructed latches finds its own arc, in the class the histograms show.
    #[test]
    fn latch_tables_meet_own_arcs() {
        let description = crate::cells::Description::for_kit("sky130_fd_sc_hd").unwrap();
        for (case, name, enable_type) in [
            ("latch_correct.lib", "dlxtp_1", "rising_edge"),
            ("latch_low_correct.lib", "dlxbn_2", "falling_edge"),
        ] {
            let library = read_shipped(&Path::new("tests/cases/audit").join(case)).unwrap();
            let cell = description.cell(name).unwrap();
            let shipped = liberty::cell(&library, &format!("sky130_fd_sc_hd__{name}")).unwrap();
            let tables = shipped_tables(&library, shipped, 1e-9, 1e-12).unwrap();
            let own = own_arcs(cell).unwrap();
            let mut classes = Vec::new();
            for table in &tables {
                let arc = own.iter().find(|arc| {
                    arc.pin == table.pin
                        && arc.related_pin == table.related_pin
                        && arc.timing_type == table.timing_type
                        && arc.tables.contains(&table.table)
                });
                let arc = arc.unwrap_or_else(|| panic!("{case}: {} has no own arc", table.label()));
                if !classes.contains(&arc.class) {
                    classes.push(arc.class);
                }
            }
            classes.sort();
            assert_eq!(
                classes,
                [
                    Class::LatchTransparency,
                    Class::LatchEnable,
                    Class::Setup,
                    Class::Hold,
                    Class::PulseWidth
                ],
                "{case}"
            );
            let enable = own
                .iter()
                .find(|arc| arc.class == Class::LatchEnable)
                .unwrap();
            assert_eq!(enable.timing_type, enable_type);
        }
    }

    // clkinv_1 gives one A to Y arc of four delay and slew tables, and no constraint arc.
    #[test]
    fn the_inverter_is_a_delay_arc_alone() {
        let description = crate::cells::Description::for_kit("sky130_fd_sc_hd").unwrap();
        let own = own_arcs(description.cell("clkinv_1").unwrap()).unwrap();
        assert_eq!(own.len(), 1);
        let arc = &own[0];
        assert_eq!(
            (
                arc.related_pin.as_str(),
                arc.pin.as_str(),
                arc.timing_type.as_str(),
                arc.class
            ),
            ("A", "Y", "combinational", Class::Inverter)
        );
        assert_eq!(arc.tables, TABLE_NAMES);
        assert!(matches!(&arc.source, Source::Delay(delay) if delay.states.len() == 1));
    }

    // CRITERION JUDGEMENT

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    fn judged(entries: &[Entry], own_table: &OwnTable) -> (Severity, String, String) {
        let points: Vec<&Entry> = entries.iter().collect();
        let judged = criterion_judgement(
            &points,
            &Bounds::of(&crate::characterize::Method::default()),
            own_table,
        );
        (judged.severity, judged.seen, judged.action)
    }

    fn setup(index_1: f64, shipped: f64, passes: bool) -> Entry {
        tested(
            "setup_rising",
            Class::Setup,
            index_1,
            shipped,
            100.0 * PS,
            passes,
        )
    }

    #[test]
    fn a_shipped_check_past_the_bound_below_is_an_error_and_above_a_warning() {
        let written = OwnTable::Written("build/liberty/ogrin__tt_025C_1v80.lib".into());

        // Just past the constraint bound downwards: an error with the amount
        let (severity, seen, action) = judged(&[setup(0.01 * NS, 96.9 * PS, false)], &written);
        assert_eq!(severity, Severity::Error);
        assert_eq!(seen, "optimistic: Ogrin's test fails at 1 of 1 shipped values, 1 of them more than 3 ps below Ogrin's value, by up to 3.1 ps, at (CLK slew 10 ps, GATE slew 10 ps)");
        assert_eq!(action, "the shipped check is optimistic, so raise it by 4 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib");

        // Just inside downwards, where the test fails: no error, and the failure is still stated
        let (severity, seen, action) = judged(&[setup(0.01 * NS, 97.1 * PS, false)], &written);
        assert_eq!(
            (severity, action.as_str()),
            (Severity::Info, "trust the table")
        );
        assert_eq!(seen, "Ogrin's test fails at 1 of 1 shipped values, none more than 3 ps below Ogrin's, none more than 3 ps above Ogrin's");

        // Just inside: at Ogrin's value, and 2.99 ps above it
        for shipped in [100.0 * PS, 102.99 * PS] {
            let (severity, seen, action) = judged(&[setup(0.01 * NS, shipped, true)], &written);
            assert_eq!(
                (severity, action.as_str()),
                (Severity::Info, "trust the table"),
                "{seen}"
            );
        }

        // Just past the constraint bound upwards: a warning with the wasted margin
        let (severity, seen, action) = judged(&[setup(0.01 * NS, 103.01 * PS, true)], &written);
        assert_eq!(severity, Severity::Warning);
        assert!(seen.starts_with("pessimistic: Ogrin's test passes at every shipped value, 1 of 1 lie more than 3 ps above Ogrin's, by up to 3.0 ps"), "{seen}");
        assert_eq!(action, "keep the check, which is safe but wastes up to 4 ps of margin, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib");

        // An optimistic point outweighs a pessimistic one
        let (severity, seen, _) = judged(
            &[
                setup(0.01 * NS, 150.0 * PS, true),
                setup(0.5 * NS, 40.0 * PS, false),
            ],
            &written,
        );
        assert_eq!(severity, Severity::Error);
        assert!(
            seen.contains("fails at 1 of 2 shipped values, 1 of them more than 3 ps below Ogrin's value, by up to 60.0 ps"),
            "{seen}"
        );

        // A failing test at a value above Ogrin's is no error
        let (severity, seen, _) = judged(&[setup(0.01 * NS, 100.1 * PS, false)], &written);
        assert_eq!(severity, Severity::Info, "{seen}");
    }

    // The clock gate's CLK low pulse at tt ships 1.3 ps short of Ogrin's, and its hold 136 ps short.
    #[test]
    fn a_check_short_by_less_than_the_bound_is_no_error() {
        let bounds = Bounds::of(&crate::characterize::Method::default());
        let short = pulse(0.01 * NS, 138.7 * PS, 140.0 * PS);
        assert_eq!(short.passes, Some(false));
        assert_eq!(short.judgement(&bounds), Judgement::Within);
        let judged = criterion_judgement(&[&short], &bounds, &OwnTable::NotWritten);
        assert_eq!(judged.severity, Severity::Info);
        assert_eq!(judged.past_bound, None);

        let hold = tested(
            "hold_rising",
            Class::Hold,
            0.01 * NS,
            -36.0 * PS,
            100.0 * PS,
            false,
        );
        let judged = criterion_judgement(&[&hold], &bounds, &OwnTable::NotWritten);
        assert_eq!(judged.severity, Severity::Error);
        assert!(
            (judged.past_bound.unwrap() - 133.0 * PS).abs() < 1e-18,
            "{judged:?}"
        );
    }

    #[test]
    fn the_worst_point_does_not_follow_the_input_order() {
        let written = OwnTable::NotWritten;
        let near = setup(0.01 * NS, 90.0 * PS, false);
        let far = setup(1.5 * NS, 70.0 * PS, false);
        let twin = setup(0.5 * NS, 70.0 * PS, false);
        for entries in [
            [near.clone(), far.clone(), twin.clone()],
            [twin.clone(), far.clone(), near.clone()],
            [far.clone(), twin.clone(), near.clone()],
        ] {
            let (_, seen, action) = judged(&entries, &written);
            assert!(
                seen.ends_with("by up to 30.0 ps, at (CLK slew 500 ps, GATE slew 10 ps)"),
                "{seen}"
            );
            assert!(
                action.starts_with("the shipped check is optimistic, so raise it by 30 ps"),
                "{action}"
            );
        }
    }

    // DELAY JUDGEMENT

    fn delayed(entries: &[Entry]) -> (Severity, String, String) {
        let points: Vec<&Entry> = entries.iter().collect();
        let judged = delay_judgement(
            &points,
            &Bounds::of(&crate::characterize::Method::default()),
            &OwnTable::NotWritten,
        );
        (judged.severity, judged.seen, judged.action)
    }

    // The bound at 100 ps is 5 ps: 94 ps is short of Ogrin's by more, an error for setup, and
    // 106 ps long by more, a warning.
    #[test]
    fn a_delay_finding_acts_on_its_own_sign() {
        let short = delay(Class::ClockGate, 0.01 * NS, 94.0 * PS, 100.0 * PS);
        let long = delay(Class::ClockGate, 0.5 * NS, 106.0 * PS, 100.0 * PS);
        let inside = delay(Class::ClockGate, 1.5 * NS, 104.9 * PS, 100.0 * PS);
        for entries in [
            [short.clone(), inside.clone()],
            [inside.clone(), short.clone()],
        ] {
            let (severity, seen, action) = delayed(&entries);
            assert_eq!(severity, Severity::Error);
            assert!(seen.contains("1 of 2 below Ogrin's by more than the bound (optimistic for setup) and 0 above it"), "{seen}");
            assert!(action.starts_with("allow 6 ps of uncertainty on setup paths through this arc, where the shipped value is up to 6 ps short ("), "{action}");
        }
        for entries in [
            [long.clone(), inside.clone()],
            [inside.clone(), long.clone()],
        ] {
            let (severity, seen, action) = delayed(&entries);
            assert_eq!(severity, Severity::Warning);
            assert!(seen.contains("0 of 2 below Ogrin's by more than the bound (optimistic for setup) and 1 above it"), "{seen}");
            assert!(
                action.starts_with(
                    "keep the table for setup, which is safe but wastes up to 6 ps of margin"
                ),
                "{action}"
            );
            assert!(!action.contains("uncertainty"), "{action}");
        }
        for entries in [[short.clone(), long.clone()], [long.clone(), short.clone()]] {
            let (severity, _, action) = delayed(&entries);
            assert_eq!(severity, Severity::Error);
            assert!(
                action.starts_with("allow 6 ps of uncertainty on setup paths")
                    && action.contains("elsewhere it lies up to 6 ps above Ogrin's"),
                "{action}"
            );
        }
        let (severity, _, action) = delayed(&[inside]);
        assert_eq!(
            (severity, action.as_str()),
            (Severity::Info, "trust the table")
        );
    }

    // 4.9 ps short of 100 ps is inside the 5 ps bound and 5.1 ps short past it. Under 40 ps the
    // 2 ps floor of the bound holds: 1.9 ps short of 20 ps is inside and 2.1 ps past it.
    #[test]
    fn a_delay_just_past_the_bound_is_an_error() {
        let bounds = Bounds::of(&crate::characterize::Method::default());
        for (shipped, own, severity) in [
            (95.1 * PS, 100.0 * PS, Severity::Info),
            (94.9 * PS, 100.0 * PS, Severity::Error),
            (104.9 * PS, 100.0 * PS, Severity::Info),
            (105.1 * PS, 100.0 * PS, Severity::Warning),
            (18.1 * PS, 20.0 * PS, Severity::Info),
            (17.9 * PS, 20.0 * PS, Severity::Error),
        ] {
            let entry = delay(Class::Inverter, 0.01 * NS, shipped, own);
            let judged = delay_judgement(&[&entry], &bounds, &OwnTable::NotWritten);
            assert_eq!(judged.severity, severity, "{shipped:e} against {own:e}");
            match severity {
                Severity::Info => assert_eq!(judged.past_bound, None),
                _ => assert!(
                    (judged.past_bound.unwrap() - 0.1 * PS).abs() < 1e-18,
                    "{judged:?}"
                ),
            }
        }
    }

    #[test]
    fn ramp_floors_stay_out_of_the_criterion() {
        let entries = [
            pulse(0.01 * NS, 140.0 * PS, 140.0 * PS),
            pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS),
            pulse(1.5 * NS, 2.5 * NS, 678.0 * PS),
        ];
        let (severity, seen, _) = judged(&entries, &OwnTable::NotWritten);
        assert_eq!(severity, Severity::Info);
        assert_eq!(seen, "Ogrin's test passes at every shipped value, none more than 3 ps above Ogrin's, and 2 value(s) at the ramp floor are left out");
    }

    // At ss the written library leaves six dlclkp_1 constraint tables out, and a corner outside the
    // flow has none written.
    #[test]
    fn no_action_points_to_a_table_that_was_not_written() {
        let left_out = OwnTable::LeftOut("build/liberty/ogrin__ss_100C_1v60.lib".into());
        for own_table in [left_out, OwnTable::NotWritten] {
            for entries in [
                [setup(0.01 * NS, 80.0 * PS, false)],
                [setup(0.01 * NS, 180.0 * PS, true)],
                [setup(0.01 * NS, 100.0 * PS, true)],
            ] {
                let (_, _, action) = judged(&entries, &own_table);
                assert!(!action.contains("use Ogrin's table"), "{action}");
            }
            assert!(!own_table.instead().contains("use Ogrin's table"));
        }
        let (_, _, action) = judged(
            &[setup(0.01 * NS, 80.0 * PS, false)],
            &OwnTable::LeftOut("build/liberty/ogrin__ss_100C_1v60.lib".into()),
        );
        assert_eq!(action, "the shipped check is optimistic, so raise it by 20 ps (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead)");
        let (_, _, action) = judged(&[setup(0.01 * NS, 180.0 * PS, true)], &OwnTable::NotWritten);
        assert_eq!(action, "keep the check, which is safe but wastes up to 80 ps of margin (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead)");
    }

    #[test]
    fn written_value_is_taken_at_the_shipped_index_only() {
        let table = Table::new_2d(
            "t",
            vec![0.01, 0.2, 1.5],
            vec![0.0005, 0.15],
            vec![vec![0.1, 0.2], vec![0.3, 0.4], vec![0.5, 0.6]],
        )
        .unwrap();
        let axes = (Axis::Time, Some(Axis::Capacitance));
        assert_eq!(
            written_value(&table, 0.2e-9, Some(0.15e-12), 1e-9, axes, 1e-12).unwrap(),
            0.4
        );
        let error = written_value(&table, 0.3e-9, Some(0.15e-12), 1e-9, axes, 1e-12)
            .unwrap_err()
            .to_string();
        assert!(error.contains("lacks the shipped value"), "{error}");
    }

    // Checks on the test enable, the scan data and the scan enable are scan classes; the rest keep
    // the data classes, and CLK to Q is clock to output.
    #[test]
    fn scan_checks_fall_in_their_own_classes() {
        use crate::characterize::constraint::Case;
        let description = crate::cells::Description::for_kit("sky130_fd_sc_hd").unwrap();
        let ff = description.cell("sdfxtp_1").unwrap();
        for (pin, case, class) in [
            ("D", Case::SetupRise, Class::Setup),
            ("D", Case::HoldFall, Class::Hold),
            ("SCD", Case::SetupFall, Class::ScanSetup),
            ("SCD", Case::HoldRise, Class::ScanHold),
            ("SCE", Case::SetupRise, Class::ScanSetup),
            ("SCE", Case::HoldFall, Class::ScanHold),
            ("CLK", Case::PulseHigh, Class::PulseWidth),
        ] {
            let check = Check::new(ff, pin, case).unwrap();
            assert_eq!(check_class(ff, check).unwrap(), class, "{pin} {case:?}");
        }
        let arcs = delay::arcs(ff).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!(delay_class(ff, &arcs[0]).unwrap(), Class::ClockToOutput);
        let beyond = Check {
            pin: 9,
            case: Case::SetupRise,
        };
        assert!(check_class(ff, beyond)
            .unwrap_err()
            .to_string()
            .contains("sdfxtp_1 has no input at place 9"));

        // Every shipped table of the scan clock gate finds its own arc.
        let gate = description.cell("sdlclkp_4").unwrap();
        let library =
            read_shipped(Path::new("tests/cases/audit/clock_gate_test_correct.lib")).unwrap();
        let shipped = liberty::cell(&library, "sky130_fd_sc_hd__sdlclkp_4").unwrap();
        let own = own_arcs(gate).unwrap();
        let mut classes: Vec<(String, Class)> = shipped_tables(&library, shipped, 1e-9, 1e-12)
            .unwrap()
            .iter()
            .map(|table| {
                let (_, arc) = counterpart(&own, table)
                    .unwrap_or_else(|| panic!("{} has no own arc", table.label()));
                (format!("{} {}", table.pin, table.timing_type), arc.class)
            })
            .collect();
        classes.dedup();
        assert_eq!(
            classes,
            [
                ("CLK min_pulse_width".to_string(), Class::PulseWidth),
                ("GATE setup_rising".to_string(), Class::Setup),
                ("GATE hold_rising".to_string(), Class::Hold),
                ("GCLK combinational".to_string(), Class::ClockGate),
                ("SCE setup_rising".to_string(), Class::ScanSetup),
                ("SCE hold_rising".to_string(), Class::ScanHold),
            ]
        );
    }
}
