use super::delay::TABLE_NAMES;
use super::refine::Refined;
use super::stimulus::Conditions;
use super::constraint::{self, Check, Plans};
use super::{limits, CellResult, Method};
use crate::cells::{Description, Kind};
use crate::liberty::{Group, Item, Table, Value};
use anyhow::{anyhow, Result};
use std::collections::BTreeSet;

fn text(value: &str) -> Value {
    Value::Str(value.to_string())
}

fn word(value: &str) -> Value {
    Value::Word(value.to_string())
}

fn number(value: f64) -> Value {
    Value::number(value)
}

fn unit(value: f64, base: &str) -> String {
    let prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")];
    for (scale, prefix) in prefixes {
        let count = value / scale;
        if (count - count.round()).abs() < 1e-9 && (1.0..1000.0).contains(&count.round()) {
            return format!("{}{prefix}{base}", count.round() as i64);
        }
    }
    format!("{value}{base}")
}

// HEADER
fn header(name: &str, conditions: &Conditions, templates: &BTreeSet<(String, Vec<String>, Vec<usize>)>, ramp_slews: &[f64]) -> Result<Group> {
    let header = &conditions.header;
    let units = &header.units;
    let thresholds = &header.thresholds;
    let mut library = Group::new("library", vec![text(&format!("{name}__{}", conditions.corner))]);
    library.push_complex("technology", vec![word("cmos")]);
    library.push_simple("delay_model", word("table_lookup"));
    library.push_simple("time_unit", text(&unit(units.time, "s")));
    library.push_simple("voltage_unit", text(&unit(units.voltage, "V")));
    library.push_simple("current_unit", text(&unit(units.current, "A")));
    library.push_simple("leakage_power_unit", text(&unit(units.leakage_power, "W")));
    library.push_simple("pulling_resistance_unit", text(&unit(units.resistance, "ohm")));
    let (cap_count, cap_unit) = if (units.capacitance / 1e-12 - 1.0).abs() < 1e-9 { (1.0, "pf") } else { (units.capacitance / 1e-15, "ff") };
    library.push_complex("capacitive_load_unit", vec![number(cap_count), word(cap_unit)]);
    library.push_simple("input_threshold_pct_rise", number(thresholds.input_rise * 100.0));
    library.push_simple("input_threshold_pct_fall", number(thresholds.input_fall * 100.0));
    library.push_simple("output_threshold_pct_rise", number(thresholds.output_rise * 100.0));
    library.push_simple("output_threshold_pct_fall", number(thresholds.output_fall * 100.0));
    library.push_simple("slew_lower_threshold_pct_rise", number(thresholds.slew_lower_rise * 100.0));
    library.push_simple("slew_lower_threshold_pct_fall", number(thresholds.slew_lower_fall * 100.0));
    library.push_simple("slew_upper_threshold_pct_rise", number(thresholds.slew_upper_rise * 100.0));
    library.push_simple("slew_upper_threshold_pct_fall", number(thresholds.slew_upper_fall * 100.0));
    library.push_simple("slew_derate_from_library", number(header.slew_derate));
    library.push_simple("nom_process", number(header.nom_process));
    library.push_simple("nom_voltage", number(conditions.vdd / units.voltage));
    library.push_simple("nom_temperature", number(conditions.temperature));
    library.push_simple("default_operating_conditions", text(&conditions.corner));
    let mut operating = Group::new("operating_conditions", vec![text(&conditions.corner)]);
    operating.push_simple("process", number(header.nom_process));
    operating.push_simple("voltage", number(conditions.vdd / units.voltage));
    operating.push_simple("temperature", number(conditions.temperature));
    library.push_group(operating);
    for (name, volts) in [("VPWR", conditions.vdd), ("VPB", conditions.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        library.push_complex("voltage_map", vec![word(name), number(volts / units.voltage)]);
    }

    // The ramp the tables were measured with: full swing over transition x derate / (upper - lower).
    let mut driver_template = Group::new("lu_table_template", vec![text("driver_waveform_template")]);
    driver_template.push_simple("variable_1", word("input_net_transition"));
    driver_template.push_simple("variable_2", word("normalized_voltage"));
    driver_template.push_complex("index_1", vec![text(&(1..=ramp_slews.len()).map(|n| n.to_string()).collect::<Vec<_>>().join(", "))]);
    driver_template.push_complex("index_2", vec![text("1, 2")]);
    library.push_group(driver_template);
    let rows: Vec<Vec<f64>> = ramp_slews
        .iter()
        .map(|slew| {
            let rising = header.ramp_time(*slew, true) / units.time;
            vec![0.0, rising]
        })
        .collect();
    let table = Table::new_2d("driver_waveform_template", ramp_slews.iter().map(|slew| slew / units.time).collect(), vec![0.0, 1.0], rows)?;
    let mut waveform = table.to_group("normalized_driver_waveform");
    waveform.push_simple("driver_waveform_name", text("ramp"));
    library.push_group(waveform);
    let widest = ramp_slews.last().ok_or_else(|| anyhow!("the driver waveform has no transition"))?;
    library.push_simple("default_max_transition", number(widest / units.time));

    for (name, variables, sizes) in templates {
        let mut template = Group::new("lu_table_template", vec![text(name)]);
        for (position, variable) in variables.iter().enumerate() {
            template.push_simple(&format!("variable_{}", position + 1), word(variable));
        }
        for (position, size) in sizes.iter().enumerate() {
            let index: Vec<String> = (1..=*size).map(|n| n.to_string()).collect();
            template.push_complex(&format!("index_{}", position + 1), vec![text(&index.join(", "))]);
        }
        library.push_group(template);
    }
    Ok(library)
}

fn pin_group(pin: &str, direction: &str) -> Group {
    let mut group = Group::new("pin", vec![text(pin)]);
    group.push_simple("direction", word(direction));
    group.push_simple("related_power_pin", text("VPWR"));
    group.push_simple("related_ground_pin", text("VGND"));
    group
}

fn scaled(refined: &Refined, table: usize, template: &str, units: (f64, f64, f64)) -> Result<Table> {
    let raw = refined.table(table, template)?;
    let index_1: Vec<f64> = raw.index_1.iter().map(|x| x / units.0).collect();
    let values: Vec<Vec<f64>> = raw.values.iter().map(|row| row.iter().map(|value| value / units.2).collect()).collect();
    if raw.index_2.is_empty() {
        return Table::new_1d(template, index_1, values.iter().map(|row| row[0]).collect());
    }
    let index_2: Vec<f64> = raw.index_2.iter().map(|x| x / units.1).collect();
    Table::new_2d(template, index_1, index_2, values)
}

// Axis names with the factor and unit each is printed in.
pub type Axes = [(String, f64, &'static str); 2];

pub fn delay_axes() -> Axes {
    [("slew".to_string(), 1e12, "ps"), ("load".to_string(), 1e15, "fF")]
}

// A setup or hold table runs along the related pin's slew, then the constrained pin's; a pulse-width
// table along the pulse's slew, with the other edges of the run at the fastest slew.
pub fn constraint_axes(plans: &dyn Plans, check: Check) -> Axes {
    let (constrained, related) = plans.pins(check);
    let second = if check.is_pulse() { "other edges of".to_string() } else { format!("{constrained} slew") };
    [(format!("{related} slew"), 1e12, "ps"), (second, 1e12, "ps")]
}

fn describe_miss(refined: &Refined, names: &[&str], axes: &Axes) -> String {
    refined
        .worst_unseen
        .iter()
        .flatten()
        .filter(|miss| !(miss.ratio() <= 1.0))
        .map(|miss| {
            let (first, second) = (&axes[0], &axes[1]);
            format!(
                "{} off by {:.2} ps at {} {:.2} {}, {} {:.2} {} against {:.2} ps allowed",
                names[miss.table],
                miss.error() * 1e12,
                first.0,
                miss.x1 * first.1,
                first.2,
                second.0,
                miss.x2 * second.1,
                second.2,
                miss.allowed * 1e12
            )
        })
        .collect::<Vec<_>>()
        .join("; ")
}

// The left-out list keeps one line a part, so a multi-line error (quoted ngspice output) is folded.
fn one_line(text: &str) -> String {
    text.split('\n').map(str::trim).filter(|line| !line.is_empty()).collect::<Vec<_>>().join(" | ")
}

// A table goes into the library only when its search ran and it meets its bound between grid points.
fn accepted<'a>(refined: &'a Result<Refined>, label: &str, names: &[&str], axes: &Axes, misses: &mut Vec<String>) -> Option<&'a Refined> {
    match refined {
        Ok(refined) if refined.passes() => Some(refined),
        Ok(refined) => {
            misses.push(format!("{label}: left out, {}", describe_miss(refined, names, axes)));
            None
        }
        Err(error) => {
            misses.push(format!("{label}: failed, {}", one_line(&format!("{error:#}"))));
            None
        }
    }
}

pub fn library(name: &str, conditions: &Conditions, description: &Description, results: &[&CellResult], previous: Option<&Group>) -> Result<(Group, Vec<String>)> {
    let units = &conditions.header.units;
    let mut templates = BTreeSet::new();
    let mut cells = Vec::new();
    let mut misses = Vec::new();
    // The driver waveform covers the shipped transitions and every written delay index.
    let mut ramp_bits: BTreeSet<u64> = conditions
        .header
        .driver_waveform
        .iter()
        .flat_map(|waveform| waveform.transitions.iter().map(|transition| (transition * conditions.header.units.time).to_bits()))
        .collect();

    for result in results {
        let cell = description.cell(&result.cell)?;
        let plans = if result.constraints.is_empty() { None } else { Some(constraint::plans(cell)?) };
        let mut group = Group::new("cell", vec![text(&result.full_name)]);
        group.push_simple("area", number(result.area));
        if let Some(kind) = &cell.clock_gating_integrated_cell {
            group.push_simple("clock_gating_integrated_cell", text(kind));
        }

        // LEAKAGE
        match &result.leakage {
            Some(Ok(states)) => {
                let mean = states.iter().map(|state| state.watts).sum::<f64>() / states.len() as f64;
                group.push_simple("cell_leakage_power", number(mean / units.leakage_power));
                for state in states {
                    let mut leakage = Group::new("leakage_power", vec![]);
                    leakage.push_simple("value", number(state.watts / units.leakage_power));
                    leakage.push_simple("when", text(&state.when));
                    group.push_group(leakage);
                }
            }
            Some(Err(error)) => misses.push(format!("{}/{}/leakage: failed, {}", result.full_name, result.corner, one_line(&format!("{error:#}")))),
            None => {}
        }

        for (name, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
            let mut pg = Group::new("pg_pin", vec![text(name)]);
            pg.push_simple("pg_type", word(kind));
            pg.push_simple("voltage_name", text(name));
            group.push_group(pg);
        }

        // INPUT PINS
        for pin in &cell.inputs {
            let mut group_pin = pin_group(pin, "input");
            match cell.role(pin) {
                Some("clock_gate_clock") => {
                    group_pin.push_simple("clock", word("true"));
                    group_pin.push_simple("clock_gate_clock_pin", word("true"));
                }
                Some("clock_gate_enable") => {
                    group_pin.push_simple("clock_gate_enable_pin", word("true"));
                }
                Some("latch_enable") => {
                    group_pin.push_simple("clock", word("true"));
                }
                _ => {}
            }
            if let Some((_, found)) = result.capacitance.iter().find(|(name, _)| name == pin) {
                match found {
                    Ok(capacitance) => {
                        group_pin.push_simple("capacitance", number(capacitance.rise.max(capacitance.fall) / units.capacitance));
                        group_pin.push_simple("rise_capacitance", number(capacitance.rise / units.capacitance));
                        group_pin.push_simple("fall_capacitance", number(capacitance.fall / units.capacitance));
                    }
                    Err(error) => misses.push(format!("{}/{}/capacitance/{pin}: failed, {}", result.full_name, result.corner, one_line(&format!("{error:#}")))),
                }
            }

            // CONSTRAINTS
            let mut by_type: Vec<(&str, String, Vec<Group>)> = Vec::new();
            for (check, refined) in &result.constraints {
                let plans = plans.as_deref().ok_or_else(|| anyhow!("{} has constraints and no plans", cell.name))?;
                let (constrained, related) = plans.pins(*check);
                if constrained != pin {
                    continue;
                }
                let name = plans.name(*check);
                let label = format!("{}/{}/{name}", result.full_name, result.corner);
                let Some(refined) = accepted(refined, &label, &["constraint"], &constraint_axes(plans, *check), &mut misses) else { continue };
                let (timing_type, kind) = (plans.timing_type(*check), check.table());
                let template = if check.is_pulse() {
                    let name = format!("mpw_{}", refined.index_1.len());
                    templates.insert((name.clone(), vec!["related_pin_transition".to_string()], vec![refined.index_1.len()]));
                    name
                } else {
                    let name = format!("vio_{}_{}", refined.index_1.len(), refined.index_2.len());
                    templates.insert((name.clone(), vec!["related_pin_transition".to_string(), "constrained_pin_transition".to_string()], vec![refined.index_1.len(), refined.index_2.len()]));
                    name
                };
                let table = if check.is_pulse() {
                    let raw = refined.table(0, &template)?;
                    Table::new_1d(&template, raw.index_1.iter().map(|x| x / units.time).collect(), raw.values.iter().map(|row| row[0] / units.time).collect())?
                } else {
                    scaled(refined, 0, &template, (units.time, units.time, units.time))?
                };
                let position = by_type.iter().position(|(name, _, _)| *name == timing_type);
                let slot = match position {
                    Some(index) => index,
                    None => {
                        by_type.push((timing_type, related.to_string(), Vec::new()));
                        by_type.len() - 1
                    }
                };
                by_type[slot].2.push(table.to_group(kind));
            }
            for (timing_type, related, tables) in by_type {
                let mut timing = Group::new("timing", vec![]);
                timing.push_simple("related_pin", text(&related));
                timing.push_simple("timing_type", word(timing_type));
                if timing_type == "min_pulse_width" {
                    let plans = plans.as_deref().ok_or_else(|| anyhow!("{} has constraints and no plans", cell.name))?;
                    timing.push_simple("related_output_pin", text(plans.output()));
                }
                for table in tables {
                    timing.push_group(table);
                }
                group_pin.push_group(timing);
            }
            group.push_group(group_pin);
        }

        // OUTPUT PINS
        for pin in &cell.outputs {
            let mut group_pin = pin_group(pin, "output");
            let function = &cell.functions[pin];
            if cell.kind == Kind::ClockGate {
                group_pin.push_simple("clock_gate_out_pin", word("true"));
                group_pin.push_simple("state_function", text(function));
            } else {
                group_pin.push_simple("function", text(function));
            }
            for found in &result.delays {
                let arc = &found.arc;
                if &arc.to != pin {
                    continue;
                }
                let label = format!("{}/{}/{}", result.full_name, result.corner, arc.label());
                let behaviour = match &found.behaviour {
                    Ok(behaviour) => behaviour,
                    Err(error) => {
                        misses.push(format!("{label}: failed, {}", one_line(&format!("sense and timing type: {error:#}"))));
                        continue;
                    }
                };
                let Some(refined) = accepted(&found.refined, &label, &TABLE_NAMES, &delay_axes(), &mut misses) else { continue };
                ramp_bits.extend(refined.index_1.iter().map(|slew| slew.to_bits()));
                let template = format!("del_{}_{}", refined.index_1.len(), refined.index_2.len());
                templates.insert((template.clone(), vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()], vec![refined.index_1.len(), refined.index_2.len()]));
                let mut timing = Group::new("timing", vec![]);
                timing.push_simple("related_pin", text(&arc.from));
                timing.push_simple("timing_sense", word(behaviour.sense.liberty()));
                timing.push_simple("timing_type", word(behaviour.timing_type));
                for (index, kind) in TABLE_NAMES.iter().enumerate() {
                    let table = scaled(refined, index, &template, (units.time, units.capacitance, units.time))?;
                    timing.push_group(table.to_group(kind));
                }
                group_pin.push_group(timing);
            }
            group.push_group(group_pin);
        }

        // LOAD AND SLEW LIMITS
        limits::annotate(&mut group, &|template| templates.iter().find(|(name, _, _)| name == template).map(|(_, variables, _)| variables.clone()))?;

        if let Some(latch) = &cell.latch {
            let mut group_latch = Group::new("latch", vec![text(&latch.states[0]), text(&latch.states[1])]);
            group_latch.push_simple("data_in", text(&latch.data_in));
            group_latch.push_simple("enable", text(&latch.enable));
            group.push_group(group_latch);
        }
        if let (Some(internal), Some(table), Some(inputs)) = (&cell.internal, &cell.statetable, &cell.statetable_inputs) {
            let mut node = Group::new("pin", vec![text(internal)]);
            node.push_simple("direction", word("internal"));
            node.push_simple("internal_node", text(internal));
            group.push_group(node);
            let mut state = Group::new("statetable", vec![text(inputs), text(internal)]);
            state.push_simple("table", text(table));
            group.push_group(state);
        }
        cells.push(group);
    }

    let mut ramp_slews: Vec<f64> = ramp_bits.into_iter().map(f64::from_bits).collect();
    ramp_slews.sort_by(f64::total_cmp);
    ramp_slews.dedup_by(|a, b| (*a - *b).abs() <= 1e-5 * b.abs());
    let mut library = header(name, conditions, &templates, &ramp_slews)?;

    // A run filtered to some cells or arcs keeps the rest of the previous library.
    if let Some(previous) = previous {
        for item in &previous.items {
            if let Item::Group(old) = item {
                if old.kind == "lu_table_template" && !library.groups("lu_table_template").any(|new| new.names == old.names) {
                    library.push_group(old.clone());
                }
            }
        }
        for item in &previous.items {
            if let Item::Group(old) = item {
                if old.kind == "cell" {
                    match cells.iter_mut().find(|new| new.names == old.names) {
                        Some(new) => *new = merge_cell(old, new),
                        None => cells.push(old.clone()),
                    }
                }
            }
        }
    }
    for cell in cells {
        library.push_group(cell);
    }
    Ok((library, misses))
}

// Keeps every pin timing group and attribute of the old cell that the new one did not measure.
fn merge_cell(old: &Group, new: &Group) -> Group {
    let mut merged = new.clone();
    for item in &old.items {
        match item {
            Item::Group(old_pin) if old_pin.kind == "pin" => {
                let Some(new_pin) = merged.items.iter_mut().find_map(|item| match item {
                    Item::Group(group) if group.kind == "pin" && group.names == old_pin.names => Some(group),
                    _ => None,
                }) else {
                    merged.push_group(old_pin.clone());
                    continue;
                };
                for old_item in &old_pin.items {
                    let present = new_pin.items.iter().any(|new_item| same_slot(old_item, new_item));
                    if !present {
                        new_pin.items.push(old_item.clone());
                    }
                }
            }
            Item::Group(old_group) if old_group.kind == "leakage_power" => {
                if !merged.groups("leakage_power").any(|_| true) {
                    merged.push_group(old_group.clone());
                }
            }
            Item::Simple { name, .. } if name == "cell_leakage_power" => {
                if merged.simple(name).is_none() {
                    merged.items.insert(1, item.clone());
                }
            }
            _ => {}
        }
    }
    merged
}

fn same_slot(old: &Item, new: &Item) -> bool {
    match (old, new) {
        (Item::Simple { name: a, .. }, Item::Simple { name: b, .. }) => a == b,
        (Item::Group(a), Item::Group(b)) if a.kind == "timing" && b.kind == "timing" => a.simple("related_pin") == b.simple("related_pin") && a.simple("timing_type") == b.simple("timing_type"),
        (Item::Group(a), Item::Group(b)) => a.kind == b.kind && a.names == b.names,
        _ => false,
    }
}

// RUN RECORD
fn record_row(refined: &Result<Refined>) -> String {
    match refined {
        Ok(refined) => {
            let worst = refined.worst_unseen.iter().flatten().map(|miss| miss.ratio()).fold(0.0, f64::max);
            format!("{} x {} | {} + {} | {} | {:.2}", refined.index_1.len(), refined.index_2.len(), refined.inserted_1, refined.inserted_2, refined.evaluations, worst)
        }
        Err(error) => format!("failed: {} | | |", one_line(&format!("{error:#}"))),
    }
}

// The worst error that a full search found at a check point, with that point; a table whose check
// points all held is within the bound everywhere they looked.
fn constraint_row(refined: &Result<Refined>, axes: &Axes, bound: f64) -> String {
    match refined {
        Ok(refined) => {
            let worst = match refined.worst_unseen.iter().flatten().next() {
                Some(miss) => format!(
                    "{:+.2} ps at ({:.2} {}, {:.2} {})",
                    miss.error() * 1e12,
                    miss.x1 * axes[0].1,
                    axes[0].2,
                    miss.x2 * axes[1].1,
                    axes[1].2
                ),
                None => format!("within {:.0} ps", bound * 1e12),
            };
            let cost = refined.cost;
            let per_search = if cost.searches == 0 { "none".to_string() } else { format!("{:.1}", cost.search_runs as f64 / cost.searches as f64) };
            format!(
                "{} x {} | {} + {} | {} | {} | {worst} | {} | {per_search} | {}",
                refined.index_1.len(),
                refined.index_2.len(),
                refined.inserted_1,
                refined.inserted_2,
                refined.checked,
                refined.searched,
                cost.searches,
                cost.check_runs
            )
        }
        Err(error) => format!("failed: {} | | | | | | | |", one_line(&format!("{error:#}"))),
    }
}

pub fn record(run: &str, description: &Description, results: &[CellResult], misses: &[String], method: &Method) -> Result<String> {
    let mut text = format!("# Characterisation run {run}\n\nWritten by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md; reports/ci.md is its copy for the CI flow. Inserted counts are index values added on each axis.\n\n");
    text.push_str("## Delay and slew\n\nThe last column is the worst error at points the grid never saw, as a share of its bound.\n\n");
    text.push_str("| cell | corner | arc | type and sense, simulated | index values | inserted | evaluations | worst unseen error (share of bound) |\n|---|---|---|---|---|---|---|---|\n");
    for result in results {
        for found in &result.delays {
            let behaviour = match &found.behaviour {
                Ok(behaviour) => format!("{}, {}", behaviour.timing_type, behaviour.sense.liberty()),
                Err(_) => "failed".to_string(),
            };
            text.push_str(&format!("| {} | {} | {} delay and slew | {behaviour} | {} |\n", result.cell, result.corner, found.arc.label(), record_row(&found.refined)));
        }
    }
    text.push_str("\n## Constraints\n\nEvery cell of the final grid holds one check point drawn inside it, and every interval of the first and last row and column its midpoint. A check point holds when the pass test passes at the interpolated value plus the bound and fails at it less the bound; one that does not is searched in full, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included; two-point transients are those of the check points and of the refinement's cell centres.\n\n");
    text.push_str("| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for result in results {
        if result.constraints.is_empty() {
            continue;
        }
        let plans = constraint::plans(description.cell(&result.cell)?)?;
        for (check, refined) in &result.constraints {
            let axes = constraint_axes(plans.as_ref(), *check);
            text.push_str(&format!("| {} | {} | {} | {} |\n", result.cell, result.corner, plans.name(*check), constraint_row(refined, &axes, method.constraint_bound)));
        }
    }
    text.push_str(&format!(
        "\nBounds: delay and slew {}% or {} ps at unseen points, constraints {} ps; searches to {} ps.\n",
        method.delay_bound_relative * 100.0,
        method.delay_bound_absolute * 1e12,
        method.constraint_bound * 1e12,
        method.resolution * 1e12
    ));
    if misses.is_empty() {
        text.push_str("\nNothing was left out.\n");
    } else {
        text.push_str("\nLeft out of the written libraries:\n\n");
        for miss in misses {
            text.push_str(&format!("- {miss}\n"));
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse, pin};

    fn cell(text: &str) -> Group {
        parse(&format!("library (l) {{ cell (c) {{ {text} }} }}")).unwrap().group_named("cell", "c").unwrap().without_lines()
    }

    fn values(cell: &Group, pin_name: &str, name: &str) -> Vec<String> {
        pin(cell, pin_name)
            .unwrap()
            .items
            .iter()
            .filter_map(|item| match item {
                Item::Simple { name: found, value, .. } if found == name => Some(value.as_str().to_string()),
                _ => None,
            })
            .collect()
    }

    // MERGED LIMITS
    #[test]
    fn an_old_limit_stays_only_where_no_new_table_was_written() {
        let table = "index_1 (\"0.01, 1.5\"); index_2 (\"0.0005, 0.19044\"); values (\"0.1, 0.5\", \"0.3, 0.7\");";
        let old = cell(&format!(
            "pin (A) {{ direction : input ; capacitance : 0.002 ; max_transition : 1.2 ; }} \
             pin (Y) {{ direction : output ; function : \"!A\" ; max_capacitance : 0.3 ; max_transition : 1.1 ; \
               timing () {{ related_pin : \"A\" ; timing_type : combinational ; fall_transition (del) {{ {table} }} }} }}"
        ));
        let variables = |template: &str| (template == "del").then(|| vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()]);

        let mut capacitance_only = cell("pin (A) { direction : input ; capacitance : 0.0025 ; } pin (Y) { direction : output ; function : \"!A\" ; }");
        limits::annotate(&mut capacitance_only, &variables).unwrap();
        let merged = merge_cell(&old, &capacitance_only);
        assert_eq!(values(&merged, "A", "max_transition"), ["1.2"]);
        assert_eq!(values(&merged, "Y", "max_capacitance"), ["0.3"]);
        assert_eq!(values(&merged, "Y", "max_transition"), ["1.1"]);

        let mut delay_only = cell(&format!(
            "pin (A) {{ direction : input ; }} \
             pin (Y) {{ direction : output ; function : \"!A\" ; \
               timing () {{ related_pin : \"A\" ; timing_type : combinational ; fall_transition (del) {{ {table} }} }} }}"
        ));
        limits::annotate(&mut delay_only, &variables).unwrap();
        let merged = merge_cell(&old, &delay_only);
        assert_eq!(values(&merged, "A", "max_transition"), ["1.5"]);
        assert_eq!(values(&merged, "Y", "max_capacitance"), ["0.19044"]);
        assert_eq!(values(&merged, "Y", "max_transition"), ["0.7"]);
    }
}
