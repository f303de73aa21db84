use super::constraint::{self, Check, Plans};
use super::delay::TABLE_NAMES;
use super::refine::Refined;
use super::stimulus::Conditions;
use super::{delay, limits, slot_label, CellResult, Method, Work};
use crate::cells::logic::Expr;
use crate::cells::{Cell, Description, FlipFlop, Kind};
use crate::liberty::{self, Group, Item, Table, Units, Value};
use anyhow::{anyhow, bail, Context as _, Result};
use std::collections::BTreeMap;
use std::path::Path;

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
    let prefixes = [
        (1e-15, "f"),
        (1e-12, "p"),
        (1e-9, "n"),
        (1e-6, "u"),
        (1e-3, "m"),
        (1.0, ""),
        (1e3, "k"),
    ];
    for (scale, prefix) in prefixes {
        let count = value / scale;
        if (count - count.round()).abs() < 1e-9 && (1.0..1000.0).contains(&count.round()) {
            return format!("{}{prefix}{base}", count.round() as i64);
        }
    }
    format!("{value}{base}")
}

// HEADER
fn header<'a>(
    name: &str,
    conditions: &Conditions,
    templates: impl Iterator<Item = &'a Group>,
    ramp_slews: &[f64],
) -> Result<Group> {
    let header = &conditions.header;
    let units = &header.units;
    let thresholds = &header.thresholds;
    let mut library = Group::new(
        "library",
        vec![text(&format!("{name}__{}", conditions.corner))],
    );
    library.push_complex("technology", vec![word("cmos")]);
    library.push_simple("delay_model", word("table_lookup"));
    library.push_simple("time_unit", text(&unit(units.time, "s")));
    library.push_simple("voltage_unit", text(&unit(units.voltage, "V")));
    library.push_simple("current_unit", text(&unit(units.current, "A")));
    library.push_simple("leakage_power_unit", text(&unit(units.leakage_power, "W")));
    library.push_simple(
        "pulling_resistance_unit",
        text(&unit(units.resistance, "ohm")),
    );
    let (cap_count, cap_unit) = if (units.capacitance / 1e-12 - 1.0).abs() < 1e-9 {
        (1.0, "pf")
    } else {
        (units.capacitance / 1e-15, "ff")
    };
    library.push_complex(
        "capacitive_load_unit",
        vec![number(cap_count), word(cap_unit)],
    );
    library.push_simple(
        "input_threshold_pct_rise",
        number(thresholds.input_rise * 100.0),
    );
    library.push_simple(
        "input_threshold_pct_fall",
        number(thresholds.input_fall * 100.0),
    );
    library.push_simple(
        "output_threshold_pct_rise",
        number(thresholds.output_rise * 100.0),
    );
    library.push_simple(
        "output_threshold_pct_fall",
        number(thresholds.output_fall * 100.0),
    );
    library.push_simple(
        "slew_lower_threshold_pct_rise",
        number(thresholds.slew_lower_rise * 100.0),
    );
    library.push_simple(
        "slew_lower_threshold_pct_fall",
        number(thresholds.slew_lower_fall * 100.0),
    );
    library.push_simple(
        "slew_upper_threshold_pct_rise",
        number(thresholds.slew_upper_rise * 100.0),
    );
    library.push_simple(
        "slew_upper_threshold_pct_fall",
        number(thresholds.slew_upper_fall * 100.0),
    );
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
    for (name, volts) in [
        ("VPWR", conditions.vdd),
        ("VPB", conditions.vdd),
        ("VGND", 0.0),
        ("VNB", 0.0),
    ] {
        library.push_complex(
            "voltage_map",
            vec![word(name), number(volts / units.voltage)],
        );
    }

    // The ramp the tables were measured with: full swing over transition x derate / (upper - lower).
    let mut driver_template =
        Group::new("lu_table_template", vec![text("driver_waveform_template")]);
    driver_template.push_simple("variable_1", word("input_net_transition"));
    driver_template.push_simple("variable_2", word("normalized_voltage"));
    driver_template.push_complex(
        "index_1",
        vec![text(
            &(1..=ramp_slews.len())
                .map(|n| n.to_string())
                .collect::<Vec<_>>()
                .join(", "),
        )],
    );
    driver_template.push_complex("index_2", vec![text("1, 2")]);
    library.push_group(driver_template);
    let rows: Vec<Vec<f64>> = ramp_slews
        .iter()
        .map(|slew| vec![0.0, header.ramp_time(slew * units.time, true) / units.time])
        .collect();
    let table = Table::new_2d(
        "driver_waveform_template",
        ramp_slews.to_vec(),
        vec![0.0, 1.0],
        rows,
    )?;
    let mut waveform = table.to_group("normalized_driver_waveform");
    waveform.push_simple("driver_waveform_name", text("ramp"));
    library.push_group(waveform);
    let widest = ramp_slews
        .last()
        .ok_or_else(|| anyhow!("the driver waveform has no transition"))?;
    library.push_simple("default_max_transition", number(*widest));
    for template in templates {
        library.push_group(template.clone());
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

fn scaled(
    refined: &Refined,
    table: usize,
    template: &str,
    units: (f64, f64, f64),
) -> Result<Table> {
    let raw = refined.table(table, template)?;
    let index_1: Vec<f64> = raw.index_1.iter().map(|x| x / units.0).collect();
    let values: Vec<Vec<f64>> = raw
        .values
        .iter()
        .map(|row| row.iter().map(|value| value / units.2).collect())
        .collect();
    if raw.index_2.is_empty() {
        return Table::new_1d(template, index_1, values.iter().map(|row| row[0]).collect());
    }
    let index_2: Vec<f64> = raw.index_2.iter().map(|x| x / units.1).collect();
    Table::new_2d(template, index_1, index_2, values)
}

// Axis names with the factor and unit each is printed in.
pub type Axes = [(String, f64, &'static str); 2];

pub fn delay_axes() -> Axes {
    [
        ("slew".to_string(), 1e12, "ps"),
        ("load".to_string(), 1e15, "fF"),
    ]
}

// A setup or hold table runs along the related pin's slew, then the constrained pin's; a pulse-width
// table along the pulse's slew, with the other edges of the run at the fastest slew.
pub fn constraint_axes(plans: &dyn Plans, check: Check) -> Axes {
    let (constrained, related) = plans.pins(check);
    let second = if check.is_pulse() {
        "other edges of".to_string()
    } else {
        format!("{constrained} slew")
    };
    [
        (format!("{related} slew"), 1e12, "ps"),
        (second, 1e12, "ps"),
    ]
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
    text.split('\n')
        .map(str::trim)
        .filter(|line| !line.is_empty())
        .collect::<Vec<_>>()
        .join(" | ")
}

// A table goes into the library only when its search ran and it meets its bound between grid points.
fn accepted<'a>(
    refined: &'a Result<Refined>,
    label: &str,
    names: &[&str],
    axes: &Axes,
    misses: &mut Vec<String>,
) -> Option<&'a Refined> {
    match refined {
        Ok(refined) if refined.passes() => Some(refined),
        Ok(refined) => {
            misses.push(format!(
                "{label}: left out, {}",
                describe_miss(refined, names, axes)
            ));
            None
        }
        Err(error) => {
            misses.push(format!(
                "{label}: failed, {}",
                one_line(&format!("{error:#}"))
            ));
            None
        }
    }
}

// What a filtered run did not measure comes from the library it rewrites, slot by slot and in the
// writer's own order, so every part it did not run keeps its bytes. A slot that was run and failed is
// left out, never filled from the earlier file.
fn old_pin<'a>(old: Option<&'a Group>, pin: &str) -> Option<&'a Group> {
    old.and_then(|cell| cell.group_named("pin", pin))
}

fn old_simples(group: Option<&Group>, names: &[&str]) -> Vec<Item> {
    let Some(group) = group else {
        return Vec::new();
    };
    group
        .items
        .iter()
        .filter(|item| matches!(item, Item::Simple { name, .. } if names.contains(&name.as_str())))
        .cloned()
        .collect()
}

fn old_timing<'a>(
    pin: Option<&'a Group>,
    related: &str,
    timing_type: Option<&str>,
) -> Option<&'a Group> {
    pin?.groups("timing").find(|timing| {
        timing.simple("related_pin").map(|value| value.as_str()) == Some(related)
            && timing_type.is_none_or(|wanted| {
                timing.simple("timing_type").map(|value| value.as_str()) == Some(wanted)
            })
    })
}

// A table template this run defined, else the one the earlier library defines.
fn template_definition<'a>(
    templates: &'a BTreeMap<String, Group>,
    previous: Option<&'a Group>,
    name: &str,
) -> Option<&'a Group> {
    templates.get(name).or_else(|| {
        previous?
            .groups("lu_table_template")
            .find(|group| group.name() == Some(name))
    })
}

// Every group of a cell that a filtered run leaves to the earlier library, and which that library lacks.
// A filtered run writes the rest of each cell from there, so a gap would go into the new file unseen.
// `scope` holds the --arc filters of a whole cell in the file (none for build/liberty).
pub fn unheld(
    description: &Description,
    cells: &[String],
    measured: &[(String, Work)],
    earlier: &Group,
    scope: &[String],
) -> Result<Vec<String>> {
    let mut lacking = Vec::new();
    for short in cells {
        let cell = description.cell(short)?;
        let full_name = description.full_name(cell);
        let old = liberty::cell(earlier, &full_name);
        let whole = Work::of(cell, scope)?;
        let ran = measured
            .iter()
            .find(|(name, _)| name == &cell.name)
            .map(|(_, work)| work);

        // Each group the run does not measure, and whether the earlier cell holds it.
        let mut kept: Vec<(String, bool)> = Vec::new();
        if !ran.is_some_and(|work| work.leakage) {
            kept.push((
                "leakage".to_string(),
                old.is_some_and(|old| old.simple("cell_leakage_power").is_some()),
            ));
        }
        for pin in whole
            .pins
            .iter()
            .filter(|pin| !ran.is_some_and(|work| work.pins.contains(pin)))
        {
            kept.push((
                format!("capacitance of {pin}"),
                old_pin(old, pin)
                    .and_then(|group| group.simple("capacitance"))
                    .is_some(),
            ));
        }
        for arc in whole.delays.iter().filter(|arc| {
            !ran.is_some_and(|work| work.delays.iter().any(|done| done.label() == arc.label()))
        }) {
            kept.push((
                arc.label(),
                old_timing(old_pin(old, &arc.to), &arc.from, None).is_some(),
            ));
        }
        if !whole.checks.is_empty() {
            let plans = constraint::plans(cell)?;
            for check in whole
                .checks
                .iter()
                .filter(|check| !ran.is_some_and(|work| work.checks.contains(check)))
            {
                let (constrained, related) = plans.pins(*check);
                let held = old_timing(
                    old_pin(old, constrained),
                    related,
                    Some(plans.timing_type(*check)),
                )
                .and_then(|timing| timing.groups(check.table()).next())
                .is_some();
                kept.push((
                    format!(
                        "{related}-{constrained} {}/{}",
                        plans.timing_type(*check),
                        check.table()
                    ),
                    held,
                ));
            }
        }

        if old.is_none() && !kept.is_empty() {
            lacking.push(format!("cell {full_name}"));
        } else {
            lacking.extend(
                kept.into_iter()
                    .filter(|(_, held)| !held)
                    .map(|(name, _)| format!("{full_name} {name}")),
            );
        }
    }
    Ok(lacking)
}

fn cell_group(
    cell: &Cell,
    result: &CellResult,
    old: Option<&Group>,
    previous: Option<&Group>,
    units: &Units,
    templates: &mut BTreeMap<String, Group>,
    misses: &mut Vec<String>,
) -> Result<Group> {
    // The plans are built only where a constraint table is written or may be kept from the earlier
    // cell, because nothing else in the cell needs them.
    let checks = if result.constraints.is_empty() && old.is_none() {
        Vec::new()
    } else {
        constraint::checks(cell)?
    };
    let plans = if checks.is_empty() {
        None
    } else {
        Some(constraint::plans(cell)?)
    };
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
        Some(Err(error)) => misses.push(format!(
            "{}: failed, {}",
            slot_label(&result.full_name, &result.corner, "leakage"),
            one_line(&format!("{error:#}"))
        )),
        None => {
            group
                .items
                .extend(old_simples(old, &["cell_leakage_power"]));
            for leakage in old.into_iter().flat_map(|old| old.groups("leakage_power")) {
                group.push_group(leakage.clone());
            }
        }
    }

    for (name, kind) in [
        ("VGND", "primary_ground"),
        ("VNB", "pwell"),
        ("VPB", "nwell"),
        ("VPWR", "primary_power"),
    ] {
        let mut pg = Group::new("pg_pin", vec![text(name)]);
        pg.push_simple("pg_type", word(kind));
        pg.push_simple("voltage_name", text(name));
        group.push_group(pg);
    }

    // INPUT PINS
    for pin in &cell.inputs {
        let old_input = old_pin(old, pin);
        let mut group_pin = pin_group(pin, "input");
        match cell.role(pin)? {
            "clock_gate_clock" => {
                group_pin.push_simple("clock", word("true"));
                group_pin.push_simple("clock_gate_clock_pin", word("true"));
            }
            "clock_gate_enable" => {
                group_pin.push_simple("clock_gate_enable_pin", word("true"));
            }
            "clock_gate_test" => {
                group_pin.push_simple("clock_gate_test_pin", word("true"));
            }
            "latch_enable" | "clock" => {
                group_pin.push_simple("clock", word("true"));
            }
            _ => {}
        }
        match result.capacitance.iter().find(|(name, _)| name == pin) {
            Some((_, Ok(capacitance))) => {
                group_pin.push_simple(
                    "capacitance",
                    number(capacitance.rise.max(capacitance.fall) / units.capacitance),
                );
                group_pin.push_simple(
                    "rise_capacitance",
                    number(capacitance.rise / units.capacitance),
                );
                group_pin.push_simple(
                    "fall_capacitance",
                    number(capacitance.fall / units.capacitance),
                );
            }
            Some((_, Err(error))) => misses.push(format!(
                "{}: failed, {}",
                slot_label(
                    &result.full_name,
                    &result.corner,
                    &format!("capacitance/{pin}")
                ),
                one_line(&format!("{error:#}"))
            )),
            None => group_pin.items.extend(old_simples(
                old_input,
                &["capacitance", "rise_capacitance", "fall_capacitance"],
            )),
        }

        // CONSTRAINTS
        let mut by_type: Vec<(&str, String, Vec<Group>)> = Vec::new();
        for check in &checks {
            let plans = plans
                .as_deref()
                .ok_or_else(|| anyhow!("{} has constraints and no plans", cell.name))?;
            let (constrained, related) = plans.pins(*check);
            if constrained != pin {
                continue;
            }
            let (timing_type, kind) = (plans.timing_type(*check), check.table());
            let table = match result.constraints.iter().find(|(ran, _)| ran == check) {
                Some((_, refined)) => {
                    let label = slot_label(&result.full_name, &result.corner, &plans.name(*check));
                    let Some(refined) = accepted(
                        refined,
                        &label,
                        &["constraint"],
                        &constraint_axes(plans, *check),
                        misses,
                    ) else {
                        continue;
                    };
                    let template = if check.is_pulse() {
                        let name = format!("mpw_{}", refined.index_1.len());
                        templates.insert(
                            name.clone(),
                            template_group(
                                &name,
                                &["related_pin_transition"],
                                &[refined.index_1.len()],
                            ),
                        );
                        name
                    } else {
                        let name =
                            format!("vio_{}_{}", refined.index_1.len(), refined.index_2.len());
                        templates.insert(
                            name.clone(),
                            template_group(
                                &name,
                                &["related_pin_transition", "constrained_pin_transition"],
                                &[refined.index_1.len(), refined.index_2.len()],
                            ),
                        );
                        name
                    };
                    let table = if check.is_pulse() {
                        let raw = refined.table(0, &template)?;
                        Table::new_1d(
                            &template,
                            raw.index_1.iter().map(|x| x / units.time).collect(),
                            raw.values.iter().map(|row| row[0] / units.time).collect(),
                        )?
                    } else {
                        scaled(refined, 0, &template, (units.time, units.time, units.time))?
                    };
                    table.to_group(kind)
                }
                None => match old_timing(old_input, related, Some(timing_type))
                    .and_then(|timing| timing.groups(kind).next())
                {
                    Some(table) => table.clone(),
                    None => continue,
                },
            };
            let slot = match by_type.iter().position(|(name, _, _)| *name == timing_type) {
                Some(index) => index,
                None => {
                    by_type.push((timing_type, related.to_string(), Vec::new()));
                    by_type.len() - 1
                }
            };
            by_type[slot].2.push(table);
        }
        for (timing_type, related, tables) in by_type {
            let mut timing = Group::new("timing", vec![]);
            timing.push_simple("related_pin", text(&related));
            timing.push_simple("timing_type", word(timing_type));
            if timing_type == "min_pulse_width" {
                let plans = plans
                    .as_deref()
                    .ok_or_else(|| anyhow!("{} has constraints and no plans", cell.name))?;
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
        let old_output = old_pin(old, pin);
        let mut group_pin = pin_group(pin, "output");
        let function = &cell.functions[pin];
        if cell.kind == Kind::ClockGate {
            group_pin.push_simple("clock_gate_out_pin", word("true"));
            group_pin.push_simple("state_function", text(function));
        } else {
            group_pin.push_simple("function", text(function));
        }
        for arc in delay::arcs(cell)?.iter().filter(|arc| &arc.to == pin) {
            let Some(found) = result
                .delays
                .iter()
                .find(|found| found.arc.label() == arc.label())
            else {
                if let Some(timing) = old_timing(old_output, &arc.from, None) {
                    group_pin.push_group(timing.clone());
                }
                continue;
            };
            let label = slot_label(&result.full_name, &result.corner, &arc.label());
            let behaviour = match &found.behaviour {
                Ok(behaviour) => behaviour,
                Err(error) => {
                    misses.push(format!(
                        "{label}: failed, {}",
                        one_line(&format!("sense and timing type: {error:#}"))
                    ));
                    continue;
                }
            };
            let Some(refined) =
                accepted(&found.refined, &label, &TABLE_NAMES, &delay_axes(), misses)
            else {
                continue;
            };
            let template = format!("del_{}_{}", refined.index_1.len(), refined.index_2.len());
            templates.insert(
                template.clone(),
                template_group(
                    &template,
                    &["input_net_transition", "total_output_net_capacitance"],
                    &[refined.index_1.len(), refined.index_2.len()],
                ),
            );
            let mut timing = Group::new("timing", vec![]);
            timing.push_simple("related_pin", text(&arc.from));
            timing.push_simple("timing_sense", word(behaviour.sense.liberty()));
            timing.push_simple("timing_type", word(behaviour.timing_type));
            for (index, kind) in TABLE_NAMES.iter().enumerate() {
                let table = scaled(
                    refined,
                    index,
                    &template,
                    (units.time, units.capacitance, units.time),
                )?;
                timing.push_group(table.to_group(kind));
            }
            group_pin.push_group(timing);
        }
        group.push_group(group_pin);
    }

    // LOAD AND SLEW LIMITS
    // Taken from the cell's final tables, the earlier file's included, so a filtered run writes the
    // limits a full one would.
    limits::annotate(&mut group, &|template| {
        template_definition(templates, previous, template).map(liberty::variables_of)
    })?;

    if let Some(latch) = &cell.latch {
        let mut group_latch = Group::new(
            "latch",
            vec![text(&latch.states[0]), text(&latch.states[1])],
        );
        group_latch.push_simple("data_in", text(&latch.data_in));
        group_latch.push_simple("enable", text(&latch.enable));
        group.push_group(group_latch);
    }
    if let Some(ff) = &cell.ff {
        group.push_group(ff_group(ff, &ff.next_state));
        if let Some(test) = test_cell(cell)? {
            group.push_group(test);
        }
    }
    if let (Some(internal), Some(table), Some(inputs)) =
        (&cell.internal, &cell.statetable, &cell.statetable_inputs)
    {
        let mut node = Group::new("pin", vec![text(internal)]);
        node.push_simple("direction", word("internal"));
        node.push_simple("internal_node", text(internal));
        group.push_group(node);
        let mut state = Group::new("statetable", vec![text(inputs), text(internal)]);
        state.push_simple("table", text(table));
        group.push_group(state);
    }
    Ok(group)
}

fn ff_group(ff: &FlipFlop, next_state: &str) -> Group {
    let mut group = Group::new("ff", vec![text(&ff.states[0]), text(&ff.states[1])]);
    group.push_simple("clocked_on", text(&ff.clocked_on));
    group.push_simple("next_state", text(next_state));
    if let Some(clear) = &ff.clear {
        group.push_simple("clear", text(clear));
    }
    group
}

// SCAN TEST CELL
// The flip-flop as scan tools see it: the scan pins marked, and an ff group whose next state is the
// one the cell takes with the scan enable low. OpenSTA reads signal_type only inside this group.
fn test_cell(cell: &Cell) -> Result<Option<Group>> {
    let ff = cell.ff()?;
    let scan_data = cell.pins_with_role("scan_data");
    let scan_enable = cell.pins_with_role("scan_enable");
    if scan_data.is_empty() && scan_enable.is_empty() {
        return Ok(None);
    }
    let (&[scan_in], &[enable]) = (scan_data.as_slice(), scan_enable.as_slice()) else {
        bail!(
            "cell {} field roles: a scan flip-flop needs one scan_data and one scan_enable pin, and it has {} and {}",
            cell.name,
            scan_data.len(),
            scan_enable.len()
        );
    };
    let next_state = functional_next_state(cell, enable, scan_in)
        .with_context(|| format!("cell {} field ff.next_state", cell.name))?;

    let mut test = Group::new("test_cell", vec![]);
    test.push_group(ff_group(ff, &next_state));
    for pin in &cell.inputs {
        let mut group_pin = Group::new("pin", vec![text(pin)]);
        group_pin.push_simple("direction", word("input"));
        if pin == scan_in {
            group_pin.push_simple("signal_type", text("test_scan_in"));
        } else if pin == enable {
            group_pin.push_simple("signal_type", text("test_scan_enable"));
        }
        test.push_group(group_pin);
    }
    for output in &cell.outputs {
        let function = &cell.functions[output];
        let signal = if function == &ff.states[0] {
            "test_scan_out"
        } else if function == &ff.states[1] {
            "test_scan_out_inverted"
        } else {
            bail!(
                "cell {} field functions.{output}: a scan flip-flop's output must be {} or {}, not \"{function}\"",
                cell.name,
                ff.states[0],
                ff.states[1]
            );
        };
        let mut group_pin = Group::new("pin", vec![text(output)]);
        group_pin.push_simple("direction", word("output"));
        group_pin.push_simple("function", text(function));
        group_pin.push_simple("signal_type", text(signal));
        test.push_group(group_pin);
    }
    Ok(Some(test))
}

// The next state with the scan enable low, as the one data pin it follows ("D" or "!D"). With the
// scan enable high the cell must take the scan data pin as it is.
fn functional_next_state(cell: &Cell, enable: &str, scan_in: &str) -> Result<String> {
    let stated = &cell.ff()?.next_state;
    let next = Expr::parse(stated)?;
    let mut names: Vec<String> = next.variables().into_iter().collect();
    names.retain(|name| name != enable);

    // Whether the next state equals `pin` (or its complement) at every level of the other inputs.
    let follows = |enable_high: bool, pin: &str, inverted: bool| -> Result<bool> {
        for bits in 0..(1usize << names.len()) {
            let level = |name: &str| {
                if name == enable {
                    return Some(enable_high);
                }
                names
                    .iter()
                    .position(|held| held == name)
                    .map(|place| bits & (1 << place) != 0)
            };
            let Some(wanted) = level(pin) else {
                return Ok(false);
            };
            if next.eval(&level)? != (wanted != inverted) {
                return Ok(false);
            }
        }
        Ok(true)
    };

    if !follows(true, scan_in, false)? {
        bail!("\"{stated}\" does not take {scan_in} with {enable} high");
    }
    let mut found = Vec::new();
    for pin in &names {
        for inverted in [false, true] {
            if follows(false, pin, inverted)? {
                found.push(if inverted {
                    format!("!{pin}")
                } else {
                    pin.clone()
                });
            }
        }
    }
    let [data] = found.as_slice() else {
        bail!("\"{stated}\" follows no single input with {enable} low");
    };
    let pin = data.trim_start_matches('!');
    if cell.role(pin)? != "data" {
        bail!("\"{stated}\" follows {pin} with {enable} low, whose role is not data");
    }
    Ok(data.clone())
}

fn template_group(name: &str, variables: &[&str], sizes: &[usize]) -> Group {
    let mut template = Group::new("lu_table_template", vec![text(name)]);
    for (position, variable) in variables.iter().enumerate() {
        template.push_simple(&format!("variable_{}", position + 1), word(variable));
    }
    for (position, size) in sizes.iter().enumerate() {
        let index: Vec<String> = (1..=*size).map(|n| n.to_string()).collect();
        template.push_complex(
            &format!("index_{}", position + 1),
            vec![text(&index.join(", "))],
        );
    }
    template
}

// Every table group of a cell: the groups inside its timing groups that carry values.
fn tables_of(cell: &Group) -> impl Iterator<Item = (&Group, &Group, &Group)> {
    cell.groups("pin").flat_map(|pin| {
        pin.groups("timing").flat_map(move |timing| {
            timing.items.iter().filter_map(move |item| match item {
                Item::Group(table) if table.complex("values").is_some() => {
                    Some((pin, timing, table))
                }
                _ => None,
            })
        })
    })
}

// A value as the file prints it, so a table read back gives the same driver waveform as a fresh one.
fn printed(value: f64) -> Result<f64> {
    number(value).as_f64()
}

// `cells` is the flow's list for this library, in its order; `results` are the parts this run measured.
pub fn library(
    name: &str,
    conditions: &Conditions,
    description: &Description,
    cells: &[String],
    results: &[&CellResult],
    previous: Option<&Group>,
) -> Result<(Group, Vec<String>)> {
    let units = &conditions.header.units;
    let mut templates: BTreeMap<String, Group> = BTreeMap::new();
    let mut written = Vec::new();
    let mut misses = Vec::new();
    for short in cells {
        let cell = description.cell(short)?;
        let full_name = description.full_name(cell);
        let old = previous.and_then(|library| liberty::cell(library, &full_name));
        match results.iter().find(|result| result.cell == cell.name) {
            Some(result) => written.push(cell_group(
                cell,
                result,
                old,
                previous,
                units,
                &mut templates,
                &mut misses,
            )?),
            None => written.extend(old.cloned()),
        }
    }
    if let Some(result) = results.iter().find(|result| !cells.contains(&result.cell)) {
        bail!(
            "{} was measured for library {name}, which does not name it",
            result.cell
        );
    }
    for old in previous
        .into_iter()
        .flat_map(|library| library.groups("cell"))
    {
        if !written.iter().any(|cell| cell.names == old.names) {
            bail!(
                "the earlier {name} at {} holds {}, which the flow's library does not name",
                conditions.corner,
                old.title()
            );
        }
    }

    // TEMPLATES AND DRIVER WAVEFORM, FROM THE TABLES WRITTEN
    // The driver waveform covers the shipped transitions and every written delay index.
    let mut used: BTreeMap<String, Group> = BTreeMap::new();
    let mut ramp_slews: Vec<f64> = Vec::new();
    for transition in conditions
        .header
        .driver_waveform
        .iter()
        .flat_map(|waveform| &waveform.transitions)
    {
        ramp_slews.push(printed(*transition)?);
    }
    for cell in &written {
        for (pin, _, table) in tables_of(cell) {
            let template = table
                .name()
                .ok_or_else(|| anyhow!("{}: a {} group has no template", cell.title(), table.kind))?
                .to_string();
            if !used.contains_key(&template) {
                let definition = template_definition(&templates, previous, &template).ok_or_else(|| anyhow!("{}: table template {template} is defined neither by this run nor by the earlier library", cell.title()))?;
                used.insert(template.clone(), definition.clone());
            }
            if pin.simple("direction").map(|value| value.as_str()) == Some("output")
                && table.kind == TABLE_NAMES[0]
            {
                let index = Table::from_group(table)
                    .with_context(|| format!("{} pin {}", cell.title(), pin.title()))?
                    .index_1;
                for slew in index {
                    ramp_slews.push(printed(slew)?);
                }
            }
        }
    }
    ramp_slews.sort_by(f64::total_cmp);
    ramp_slews.dedup_by(|a, b| (*a - *b).abs() <= 1e-5 * b.abs());
    let mut library = header(name, conditions, used.values(), &ramp_slews)?;
    for cell in written {
        library.push_group(cell);
    }
    Ok((library, misses))
}

// RUNS OF EACH CELL
// A library built in parts holds cells of several runs, so each cell names every run that measured a
// part of it, one comment a run just inside its group. Liberty readers skip comments.
const MEASURED_BY: &str = "measured by run ";

fn measured_whole(
    description: &Description,
    result: &CellResult,
    scope: &[String],
) -> Result<bool> {
    let whole = Work::of(description.cell(&result.cell)?, scope)?;
    Ok(result.delays.len() == whole.delays.len()
        && result.constraints.len() == whole.checks.len()
        && result.capacitance.len() == whole.pins.len()
        && result.leakage.is_some() == whole.leakage)
}

// A cell this run measured whole names this run alone, one it measured in part adds this run to the
// runs the earlier file names, and one it kept keeps them.
pub fn cell_runs_after(
    written: &Group,
    description: &Description,
    results: &[&CellResult],
    run: &str,
    earlier: &[(String, Vec<String>)],
    scope: &[String],
) -> Result<Vec<(String, Vec<String>)>> {
    let mut runs = Vec::new();
    for cell in written.groups("cell") {
        let name = cell
            .name()
            .ok_or_else(|| anyhow!("a written cell has no name"))?;
        let before: Vec<String> = earlier
            .iter()
            .find(|(held, _)| held == name)
            .map(|(_, runs)| runs.clone())
            .unwrap_or_default();
        let named = match results.iter().find(|result| result.full_name == name) {
            Some(result) if measured_whole(description, result, scope)? => vec![run.to_string()],
            Some(_) if before.is_empty() => bail!("{name} was measured in part by run {run}, and the earlier library names no run for the rest of it"),
            Some(_) => {
                let mut named = before;
                if !named.iter().any(|held| held == run) {
                    named.push(run.to_string());
                }
                named
            }
            None if before.is_empty() => bail!("{name} is kept from the earlier library, which names no run that measured it"),
            None => before,
        };
        runs.push((name.to_string(), named));
    }
    Ok(runs)
}

// The library as written to its file, with the runs of each cell.
pub fn library_text(library: &Group, runs: &[(String, Vec<String>)]) -> Result<String> {
    let runs_of = |name: &str| {
        runs.iter()
            .find(|(held, _)| held == name)
            .map(|(_, runs)| runs.as_slice())
            .unwrap_or(&[])
    };
    for cell in library.groups("cell") {
        let name = cell.name().unwrap_or("");
        let named = runs_of(name);
        if named.is_empty() {
            bail!("cell {name} names no run that measured it");
        }
        if let Some(odd) = named.iter().find(|run| {
            run.is_empty()
                || !run
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || matches!(c, '-' | '_' | '.'))
        }) {
            bail!("run name '{odd}' of cell {name} can not stand in a Liberty comment");
        }
    }
    Ok(liberty::write_noted(library, &|group| {
        if group.kind != "cell" {
            return Vec::new();
        }
        runs_of(group.name().unwrap_or(""))
            .iter()
            .map(|run| format!("{MEASURED_BY}{run}"))
            .collect()
    }))
}

// Every cell of a written library with the runs it names, none where it names none. The cells are
// found by line and must be the ones the parser reads, so a file in another layout fails.
pub fn runs_as_written(path: &Path) -> Result<Vec<(String, Vec<String>)>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    runs_in(&text).with_context(|| path.display().to_string())
}

fn runs_in(text: &str) -> Result<Vec<(String, Vec<String>)>> {
    let parsed =
        liberty::parse(text).map_err(|error| anyhow!("line {}: {}", error.line, error.message))?;
    let mut found: Vec<(String, Vec<String>)> = Vec::new();
    let mut opening = false;
    for (index, line) in text.lines().enumerate() {
        if let Some(name) = line
            .strip_prefix("    cell (")
            .and_then(|rest| rest.strip_suffix(") {"))
        {
            found.push((name.trim_matches('"').to_string(), Vec::new()));
            opening = true;
            continue;
        }
        let run = line
            .trim()
            .strip_prefix("/* ")
            .and_then(|rest| rest.strip_suffix(" */"))
            .and_then(|note| note.strip_prefix(MEASURED_BY));
        match (run, found.last_mut()) {
            (Some(run), Some((_, runs))) if opening => runs.push(run.to_string()),
            (Some(_), _) => bail!(
                "line {}: '{}' stands outside the opening lines of a cell",
                index + 1,
                line.trim()
            ),
            (None, _) => opening = false,
        }
    }
    let cells: Vec<&str> = parsed.groups("cell").filter_map(Group::name).collect();
    if !found
        .iter()
        .map(|(name, _)| name.as_str())
        .eq(cells.iter().copied())
    {
        bail!("the cell groups found line by line are not the {} that the parser reads, so the file is not laid out as Ogrin writes it", cells.len());
    }
    Ok(found)
}

// Each cell and a run that measured it, once for each run; a cell that names no run fails.
pub fn cell_runs(path: &Path) -> Result<Vec<(String, String)>> {
    let mut pairs = Vec::new();
    for (cell, runs) in runs_as_written(path)? {
        if runs.is_empty() {
            bail!(
                "{}: cell {cell} names no run that measured it",
                path.display()
            );
        }
        pairs.extend(runs.into_iter().map(|run| (cell.clone(), run)));
    }
    Ok(pairs)
}

// RUN RECORD
fn record_row(refined: &Result<Refined>) -> String {
    match refined {
        Ok(refined) => {
            let worst = refined
                .worst_unseen
                .iter()
                .flatten()
                .map(|miss| miss.ratio())
                .fold(0.0, f64::max);
            format!(
                "{} x {} | {} + {} | {} | {:.2}",
                refined.index_1.len(),
                refined.index_2.len(),
                refined.inserted_1,
                refined.inserted_2,
                refined.evaluations,
                worst
            )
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
            let per_search = if cost.searches == 0 {
                "none".to_string()
            } else {
                format!("{:.1}", cost.search_runs as f64 / cost.searches as f64)
            };
            format!(
                "{} x {} | {} + {} | {} | {} | {worst} | {} | {per_search} | {} | {} | {} | {}",
                refined.index_1.len(),
                refined.index_2.len(),
                refined.inserted_1,
                refined.inserted_2,
                refined.checked,
                refined.searched,
                cost.searches,
                cost.check_runs,
                cost.reference_runs,
                cost.further_searches,
                cost.settled
            )
        }
        Err(error) => format!(
            "failed: {} | | | | | | | | | |",
            one_line(&format!("{error:#}"))
        ),
    }
}

pub fn record(
    run: &str,
    description: &Description,
    results: &[CellResult],
    misses: &[String],
    method: &Method,
) -> Result<String> {
    let mut text = format!("# Characterisation run {run}\n\nWritten by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md; reports/ci.md is its copy for the CI flow. Inserted counts are index values added on each axis.\n\n");
    text.push_str("## Settling allowance\n\nEach plan leaves an input edge, from the start of its ramp, the whole ramp, five times the cell's intrinsic response and 1.5 times its response to load before the next edge; the response is measured at the smallest and the largest point of the cell's delay grids.\n\n| cell | corner | allowance |\n|---|---|---|\n");
    for result in results {
        text.push_str(&format!(
            "| {} | {} | {} |\n",
            result.cell, result.corner, result.settling
        ));
    }
    text.push('\n');
    text.push_str("## Delay and slew\n\nThe last column is the worst error at points the grid never saw, as a share of its bound.\n\n");
    text.push_str("| cell | corner | arc | type and sense, simulated | index values | inserted | evaluations | worst unseen error (share of bound) |\n|---|---|---|---|---|---|---|---|\n");
    for result in results {
        for found in &result.delays {
            let behaviour = match &found.behaviour {
                Ok(behaviour) => {
                    format!("{}, {}", behaviour.timing_type, behaviour.sense.liberty())
                }
                Err(_) => "failed".to_string(),
            };
            text.push_str(&format!(
                "| {} | {} | {} delay and slew | {behaviour} | {} |\n",
                result.cell,
                result.corner,
                found.arc.label(),
                record_row(&found.refined)
            ));
        }
    }
    text.push_str("\n## Constraints\n\nEvery cell of the final grid holds two check points, its quarter points on its diagonal, and every interval of the first and last row and column, or of a table's one column, its two quarter points. A check point holds when the pass test passes at the interpolated value plus the probe share of the bound and fails at it less that share; one that does not is searched in full and judged against that share, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included, and a search's transients include the tests of an entry's further states at the worst value found. Two-point transients are those of the check points of every grid the refinement passed through and of the edge quarter points that chose an axis; reference transients are the ample-margin and wide-pulse runs.\n\nAn entry of several states searches first the state that was worst at the nearest entry found before it on log slew axes, and the first state where there is none. Entries searched in parallel take it only from what was found before their batch or earlier on their own line, so a run repeats. Each further state is run once at the worst value so far. It is settled by that transient where it passes, and searched in full where it fails. The last two columns count these further states, so they add up to the entries searched times one less than the states, and the searches less the further searches are the entries searched.\n\n");
    text.push_str("| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients | reference transients | further states searched in full | further states settled by one transient |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    for result in results {
        if result.constraints.is_empty() {
            continue;
        }
        let plans = constraint::plans(description.cell(&result.cell)?)?;
        for (check, refined) in &result.constraints {
            let axes = constraint_axes(plans.as_ref(), *check);
            text.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                result.cell,
                result.corner,
                plans.name(*check),
                constraint_row(refined, &axes, method.constraint_bound)
            ));
        }
    }
    text.push_str(&format!(
        "\nBounds: delay and slew {}% or {} ps at unseen points, constraints {} ps, {} ps at their quarter points; searches to {} ps.\n",
        method.delay_bound_relative * 100.0,
        method.delay_bound_absolute * 1e12,
        method.constraint_bound * 1e12,
        method.constraint_bound * method.probe_share * 1e12,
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
    use crate::characterize::delay::{Behaviour, Sense};
    use crate::characterize::refine::Cost;
    use crate::characterize::{conditions, statics, CornerData, DelayResult};
    use crate::liberty::Header;

    // Written by `ogrin characterize --flow flows/ci.toml` in run ci-1c7692e-2026-12-20-1 (see tests/cases/write/README.md).
    const SAMPLE: &str = "tests/cases/write/ogrin__tt_025C_1v80.lib";

    fn tt() -> Conditions {
        let library = crate::liberty::kit::library().0.clone();
        let header = Header::from_library(&library).unwrap();
        conditions(
            &CornerData {
                name: "tt_025C_1v80".into(),
                header,
                library,
            },
            &Method::default(),
        )
        .unwrap()
    }

    fn sample() -> (String, Group) {
        let text = std::fs::read_to_string(SAMPLE).unwrap();
        let group = liberty::parse(&text).unwrap();
        (text, group)
    }

    // The clkinv_1 A to Y arc measured again on the sample's own grid.
    fn inverter_rerun(previous: &Group, delay: Result<Refined>) -> CellResult {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell("clkinv_1").unwrap();
        let arc = delay::arcs(cell).unwrap().remove(0);
        CellResult {
            library: "ogrin".into(),
            cell: "clkinv_1".into(),
            full_name: "sky130_fd_sc_hd__clkinv_1".into(),
            corner: "tt_025C_1v80".into(),
            area: liberty::cell(previous, "sky130_fd_sc_hd__clkinv_1")
                .unwrap()
                .simple("area")
                .unwrap()
                .as_f64()
                .unwrap(),
            delays: vec![DelayResult {
                arc,
                behaviour: Ok(Behaviour {
                    sense: Sense::Negative,
                    timing_type: "combinational",
                }),
                refined: delay,
            }],
            constraints: Vec::new(),
            capacitance: Vec::new(),
            leakage: None,
            settling: String::new(),
        }
    }

    fn scaled_arc(previous: &Group, factor: f64) -> Refined {
        let pin = liberty::pin(
            liberty::cell(previous, "sky130_fd_sc_hd__clkinv_1").unwrap(),
            "Y",
        )
        .unwrap();
        let timing = pin.groups("timing").next().unwrap();
        let tables: Vec<Table> = TABLE_NAMES
            .iter()
            .map(|kind| Table::from_group(timing.groups(kind).next().unwrap()).unwrap())
            .collect();
        Refined {
            index_1: tables[0].index_1.iter().map(|x| x * 1e-9).collect(),
            index_2: tables[0].index_2.iter().map(|x| x * 1e-12).collect(),
            values: tables
                .iter()
                .map(|table| {
                    table
                        .values
                        .iter()
                        .map(|row| row.iter().map(|value| value * factor * 1e-9).collect())
                        .collect()
                })
                .collect(),
            inserted_1: 0,
            inserted_2: 0,
            evaluations: 0,
            worst_unseen: vec![None; 4],
            checked: 0,
            searched: 0,
            cost: Cost::default(),
            log: Vec::new(),
        }
    }

    fn header_text(text: &str) -> &str {
        &text[..text.find("    cell (").unwrap()]
    }

    fn pin_text(library: &Group, cell: &str, pin: &str) -> String {
        liberty::write(liberty::pin(liberty::cell(library, cell).unwrap(), pin).unwrap())
    }

    #[test]
    fn sample_reads_back_to_its_own_bytes() {
        let (text, group) = sample();
        assert_eq!(liberty::write(&group), text);
    }

    // A run of one arc rewrites that timing group alone; the header, the other cell, and every other
    // group of the same cell keep their bytes.
    #[test]
    fn filtered_run_keeps_every_group_it_did_not_run() {
        let (text, previous) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let result = inverter_rerun(&previous, Ok(scaled_arc(&previous, 1.01)));
        let cells = ["dlclkp_1".to_string(), "clkinv_1".to_string()];
        let (written, misses) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&result],
            Some(&previous),
        )
        .unwrap();
        assert!(misses.is_empty(), "{misses:?}");
        let out = liberty::write(&written);
        assert_eq!(header_text(&out), header_text(&text));
        let clock_gate = "sky130_fd_sc_hd__dlclkp_1";
        assert_eq!(
            liberty::write(liberty::cell(&written, clock_gate).unwrap()),
            liberty::write(liberty::cell(&previous, clock_gate).unwrap())
        );
        let inverter = "sky130_fd_sc_hd__clkinv_1";
        assert_eq!(
            pin_text(&written, inverter, "A"),
            pin_text(&previous, inverter, "A")
        );
        assert_ne!(
            pin_text(&written, inverter, "Y"),
            pin_text(&previous, inverter, "Y")
        );
        let limit = |library: &Group, pin: &str, name: &str| {
            liberty::pin(liberty::cell(library, inverter).unwrap(), pin)
                .unwrap()
                .simple(name)
                .unwrap()
                .as_f64()
                .unwrap()
        };
        assert_eq!(
            limit(&written, "Y", "max_capacitance"),
            limit(&previous, "Y", "max_capacitance")
        );
        assert!(
            (limit(&written, "Y", "max_transition") / limit(&previous, "Y", "max_transition")
                - 1.01)
                .abs()
                < 1e-9
        );
        let (old_cell, new_cell) = (
            liberty::cell(&previous, inverter).unwrap(),
            liberty::cell(&written, inverter).unwrap(),
        );
        let leakage = |cell: &Group| {
            cell.groups("leakage_power")
                .map(liberty::write)
                .collect::<Vec<_>>()
                .join("")
        };
        assert_eq!(leakage(new_cell), leakage(old_cell));
        assert_eq!(
            new_cell.simple("cell_leakage_power"),
            old_cell.simple("cell_leakage_power")
        );
        let names = |library: &Group| library.groups("cell").map(Group::title).collect::<Vec<_>>();
        assert_eq!(names(&written), names(&previous));

        // Given the same figures as before, the rewrite is the earlier file to the byte.
        let same = inverter_rerun(&previous, Ok(scaled_arc(&previous, 1.0)));
        let (again, _) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&same],
            Some(&previous),
        )
        .unwrap();
        assert_eq!(liberty::write(&again), text);
    }

    // A slot that was run and failed is left out and listed, never filled from the earlier file.
    #[test]
    fn failed_slot_is_left_out_not_kept() {
        let (_, previous) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let result = inverter_rerun(&previous, Err(anyhow!("a constructed failure")));
        let cells = ["dlclkp_1".to_string(), "clkinv_1".to_string()];
        let (written, misses) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&result],
            Some(&previous),
        )
        .unwrap();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(
            misses[0].contains(
                "sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: failed, a constructed failure"
            ),
            "{misses:?}"
        );
        let pin = liberty::pin(
            liberty::cell(&written, "sky130_fd_sc_hd__clkinv_1").unwrap(),
            "Y",
        )
        .unwrap();
        assert_eq!(pin.groups("timing").count(), 0);
        assert!(pin.simple("max_capacitance").is_none() && pin.simple("max_transition").is_none());
        let input = liberty::pin(
            liberty::cell(&written, "sky130_fd_sc_hd__clkinv_1").unwrap(),
            "A",
        )
        .unwrap();
        assert!(input.simple("max_transition").is_none() && input.simple("capacitance").is_some());
    }

    // The inverter measured whole: its arc, its input's capacitance and its leakage.
    fn whole_inverter(previous: &Group) -> CellResult {
        let mut result = inverter_rerun(previous, Ok(scaled_arc(previous, 1.0)));
        result.capacitance = vec![(
            "A".to_string(),
            Ok(statics::PinCapacitance {
                pin: "A".into(),
                rise: 2.45e-15,
                fall: 2.44e-15,
            }),
        )];
        result.leakage = Some(Ok(vec![
            statics::Leakage {
                when: "!A&Y".into(),
                watts: 3.3e-12,
            },
            statics::Leakage {
                when: "A&!Y".into(),
                watts: 11.8e-12,
            },
        ]));
        result
    }

    // The clock gate's leakage alone.
    fn gate_leakage(previous: &Group) -> CellResult {
        CellResult {
            library: "ogrin".into(),
            cell: "dlclkp_1".into(),
            full_name: "sky130_fd_sc_hd__dlclkp_1".into(),
            corner: "tt_025C_1v80".into(),
            area: liberty::cell(previous, "sky130_fd_sc_hd__dlclkp_1")
                .unwrap()
                .simple("area")
                .unwrap()
                .as_f64()
                .unwrap(),
            delays: Vec::new(),
            constraints: Vec::new(),
            capacitance: Vec::new(),
            leakage: Some(Ok(vec![statics::Leakage {
                when: "!CLK&!GATE&!GCLK".into(),
                watts: 36e-12,
            }])),
            settling: String::new(),
        }
    }

    fn pairs(list: &[(&str, &str)]) -> Vec<(String, String)> {
        list.iter()
            .map(|(cell, run)| (cell.to_string(), run.to_string()))
            .collect()
    }

    const GATE: &str = "sky130_fd_sc_hd__dlclkp_1";
    const INVERTER: &str = "sky130_fd_sc_hd__clkinv_1";
    const SAMPLE_RUN: &str = "ci-1c7692e-2026-12-20-1";

    // The sample as its own run wrote it, then `--cell clkinv_1` (run A) and `--cell dlclkp_1 --arc
    // leakage` (run B): the inverter names A alone, the clock gate the sample's run and B.
    #[test]
    fn each_cell_names_the_runs_that_measured_it() {
        let (_, sample) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cells = ["dlclkp_1".to_string(), "clkinv_1".to_string()];
        let folder = std::env::temp_dir().join(format!("ogrin-cell-runs-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("ogrin__tt_025C_1v80.lib");
        let (first, second) = ("full-aaaaaaa-2026-12-20-1", "full-bbbbbbb-2026-12-20-1");
        let sample_runs = vec![
            (GATE.to_string(), vec![SAMPLE_RUN.to_string()]),
            (INVERTER.to_string(), vec![SAMPLE_RUN.to_string()]),
        ];

        let inverter = whole_inverter(&sample);
        let (written, _) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&inverter],
            Some(&sample),
        )
        .unwrap();
        let runs = cell_runs_after(
            &written,
            &description,
            &[&inverter],
            first,
            &sample_runs,
            &[],
        )
        .unwrap();
        let text = library_text(&written, &runs).unwrap();
        assert_eq!(
            liberty::parse(&text).unwrap().without_lines(),
            written.without_lines()
        );
        assert!(text.contains(&format!("    cell (\"{INVERTER}\") {{\n        /* measured by run {first} */\n        area : ")), "{text}");
        std::fs::write(&path, &text).unwrap();
        assert_eq!(
            cell_runs(&path).unwrap(),
            pairs(&[(GATE, SAMPLE_RUN), (INVERTER, first)])
        );

        let earlier = liberty::parse_file(&path).unwrap();
        let gate = gate_leakage(&earlier);
        let (written, misses) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&gate],
            Some(&earlier),
        )
        .unwrap();
        assert!(misses.is_empty(), "{misses:?}");
        let runs = cell_runs_after(
            &written,
            &description,
            &[&gate],
            second,
            &runs_as_written(&path).unwrap(),
            &[],
        )
        .unwrap();
        let text = library_text(&written, &runs).unwrap();
        assert_eq!(
            liberty::parse(&text).unwrap().without_lines(),
            written.without_lines()
        );
        std::fs::write(&path, &text).unwrap();
        assert_eq!(
            cell_runs(&path).unwrap(),
            pairs(&[(GATE, SAMPLE_RUN), (GATE, second), (INVERTER, first)])
        );
        assert!(text.contains(&format!("    cell (\"{GATE}\") {{\n        /* measured by run {SAMPLE_RUN} */\n        /* measured by run {second} */\n        area : ")), "{text}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // A cell measured in every table its folder takes (here leakage alone) names its run alone.
    #[test]
    fn a_cell_whole_within_its_scope_names_its_run_alone() {
        let (_, sample) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let gate = gate_leakage(&sample);
        let cells = ["dlclkp_1".to_string(), "clkinv_1".to_string()];
        let (written, _) = library("ogrin", &tt(), &description, &cells, &[&gate], None).unwrap();
        let run = "full-aaaaaaa-2026-12-21-1";
        let scope = ["leakage".to_string()];
        let runs = cell_runs_after(&written, &description, &[&gate], run, &[], &scope).unwrap();
        assert_eq!(runs, [(GATE.to_string(), vec![run.to_string()])]);
        let error = cell_runs_after(&written, &description, &[&gate], run, &[], &[]).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("was measured in part by run full-aaaaaaa-2026-12-21-1"),
            "{error}"
        );
    }

    // A cell with no run named fails, whether read back or about to be written.
    #[test]
    fn cell_without_a_run_fails() {
        let error = format!("{:#}", cell_runs(Path::new(SAMPLE)).unwrap_err());
        assert_eq!(
            error,
            format!("{SAMPLE}: cell {GATE} names no run that measured it")
        );

        let (_, sample) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cells = ["dlclkp_1".to_string(), "clkinv_1".to_string()];
        let only_inverter = vec![(INVERTER.to_string(), vec![SAMPLE_RUN.to_string()])];
        let inverter = whole_inverter(&sample);
        let (written, _) = library(
            "ogrin",
            &tt(),
            &description,
            &cells,
            &[&inverter],
            Some(&sample),
        )
        .unwrap();
        let error = cell_runs_after(
            &written,
            &description,
            &[&inverter],
            "full-aaaaaaa-2026-12-20-1",
            &only_inverter,
            &[],
        )
        .unwrap_err();
        assert_eq!(
            error.to_string(),
            format!("{GATE} is kept from the earlier library, which names no run that measured it")
        );

        let only_gate = vec![(GATE.to_string(), vec![SAMPLE_RUN.to_string()])];
        let arc = inverter_rerun(&sample, Ok(scaled_arc(&sample, 1.01)));
        let (written, _) =
            library("ogrin", &tt(), &description, &cells, &[&arc], Some(&sample)).unwrap();
        let error = cell_runs_after(
            &written,
            &description,
            &[&arc],
            "full-aaaaaaa-2026-12-20-1",
            &only_gate,
            &[],
        )
        .unwrap_err();
        assert!(error.to_string().contains(&format!("{INVERTER} was measured in part by run full-aaaaaaa-2026-12-20-1, and the earlier library names no run for the rest")), "{error}");
        assert!(library_text(&written, &only_gate)
            .unwrap_err()
            .to_string()
            .contains(&format!("cell {INVERTER} names no run")));
        let odd = vec![
            (GATE.to_string(), vec!["a */ b".to_string()]),
            (INVERTER.to_string(), vec![SAMPLE_RUN.to_string()]),
        ];
        assert!(library_text(&written, &odd).is_err());
    }

    // Run names anywhere but the opening lines of a cell, or cells laid out otherwise, fail the reader.
    #[test]
    fn misplaced_or_foreign_run_names_fail() {
        let (text, _) = sample();
        let named = text.replace(
            "    cell (\"sky130_fd_sc_hd__dlclkp_1\") {\n",
            &format!("    cell (\"{GATE}\") {{\n        /* measured by run a */\n"),
        );
        assert_eq!(
            runs_in(&named).unwrap()[0],
            (GATE.to_string(), vec!["a".to_string()])
        );
        let misplaced = named.replace(
            "        area : 17.5168 ;\n",
            "        area : 17.5168 ;\n        /* measured by run b */\n",
        );
        assert!(runs_in(&misplaced)
            .unwrap_err()
            .to_string()
            .contains("stands outside the opening lines of a cell"));
        let foreign = text.replace("    cell (", "  cell (");
        assert!(runs_in(&foreign)
            .unwrap_err()
            .to_string()
            .contains("not laid out as Ogrin writes it"));
        assert!(runs_in("library (x) {").is_err());
    }

    // SCAN CELLS
    // A constructed sdfxtp_1 and sdlclkp_4: every input's capacitance, two leakage states and, for
    // the flip-flop, its CLK to Q arc with the sample inverter's tables standing in for measured ones.
    fn scan_result(previous: &Group, name: &str, when: [&str; 2]) -> CellResult {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell(name).unwrap();
        let delays = if cell.kind == Kind::FlipFlop {
            vec![DelayResult {
                arc: delay::arcs(cell).unwrap().remove(0),
                behaviour: Ok(Behaviour {
                    sense: Sense::Non,
                    timing_type: "rising_edge",
                }),
                refined: Ok(scaled_arc(previous, 1.0)),
            }]
        } else {
            Vec::new()
        };
        CellResult {
            library: "ogrin_seq".into(),
            cell: name.into(),
            full_name: description.full_name(cell),
            corner: "tt_025C_1v80".into(),
            area: 25.0,
            delays,
            constraints: Vec::new(),
            capacitance: cell
                .inputs
                .iter()
                .map(|pin| {
                    (
                        pin.clone(),
                        Ok(statics::PinCapacitance {
                            pin: pin.clone(),
                            rise: 1.9e-15,
                            fall: 1.8e-15,
                        }),
                    )
                })
                .collect(),
            leakage: Some(Ok(when
                .iter()
                .map(|when| statics::Leakage {
                    when: when.to_string(),
                    watts: 9e-12,
                })
                .collect())),
            settling: String::new(),
        }
    }

    fn scan_library() -> Group {
        let (_, sample) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let gate = scan_result(
            &sample,
            "sdlclkp_4",
            ["!CLK&!GATE&!GCLK&!SCE", "!CLK&!GATE&!GCLK&SCE"],
        );
        let ff = scan_result(
            &sample,
            "sdfxtp_1",
            ["!CLK&!D&SCD&!SCE&!Q", "CLK&!D&SCD&SCE&Q"],
        );
        let cells = ["sdlclkp_4".to_string(), "sdfxtp_1".to_string()];
        let (written, misses) = library(
            "ogrin_seq",
            &tt(),
            &description,
            &cells,
            &[&gate, &ff],
            None,
        )
        .unwrap();
        assert!(misses.is_empty(), "{misses:?}");
        written
    }

    #[test]
    fn scan_cells_carry_their_test_groups() {
        let written = scan_library();
        let ff = liberty::cell(&written, "sky130_fd_sc_hd__sdfxtp_1").unwrap();
        let group = ff.groups("ff").next().unwrap();
        assert_eq!(group.title(), "ff (IQ, IQ_N)");
        assert_eq!(group.simple("clocked_on").unwrap().as_str(), "CLK");
        assert_eq!(
            group.simple("next_state").unwrap().as_str(),
            "(D&!SCE) | (SCD&SCE)"
        );
        assert!(group.simple("clear").is_none());
        let flag = |cell: &Group, pin: &str, name: &str| {
            liberty::pin(cell, pin)
                .unwrap()
                .simple(name)
                .map(|value| value.as_str().to_string())
        };
        assert_eq!(flag(ff, "CLK", "clock").as_deref(), Some("true"));
        assert_eq!(flag(ff, "D", "clock"), None);
        assert_eq!(flag(ff, "Q", "function").as_deref(), Some("IQ"));
        assert_eq!(flag(ff, "SCD", "signal_type"), None);

        let test = ff.groups("test_cell").next().unwrap();
        let plain = test.groups("ff").next().unwrap();
        assert_eq!(plain.simple("clocked_on").unwrap().as_str(), "CLK");
        assert_eq!(plain.simple("next_state").unwrap().as_str(), "D");
        let signals: Vec<(String, Option<String>)> = test
            .groups("pin")
            .map(|pin| {
                (
                    pin.title(),
                    pin.simple("signal_type")
                        .map(|value| value.as_str().to_string()),
                )
            })
            .collect();
        let expected: Vec<(String, Option<String>)> = [
            ("CLK", None),
            ("D", None),
            ("SCD", Some("test_scan_in")),
            ("SCE", Some("test_scan_enable")),
            ("Q", Some("test_scan_out")),
        ]
        .iter()
        .map(|(pin, signal)| (format!("pin ({pin})"), signal.map(str::to_string)))
        .collect();
        assert_eq!(signals, expected);
        assert_eq!(flag(test, "Q", "function").as_deref(), Some("IQ"));
        assert_eq!(flag(test, "SCE", "direction").as_deref(), Some("input"));

        let gate = liberty::cell(&written, "sky130_fd_sc_hd__sdlclkp_4").unwrap();
        assert_eq!(
            flag(gate, "SCE", "clock_gate_test_pin").as_deref(),
            Some("true")
        );
        assert_eq!(flag(gate, "SCE", "clock"), None);
        assert_eq!(flag(gate, "GATE", "clock_gate_test_pin"), None);
        let table = gate.groups("statetable").next().unwrap();
        assert_eq!(table.title(), "statetable (CLK GATE SCE, M0)");
        assert_eq!(
            table.simple("table").unwrap().as_str(),
            "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"
        );
        assert!(gate.groups("test_cell").next().is_none());
    }

    // A clear goes into both ff groups; an inverted data pin gives an inverted plain next state, and a
    // second output on the complement is the inverted scan out.
    #[test]
    fn test_cell_follows_the_description() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let mut cell = description.cell("sdfxtp_1").unwrap().clone();
        let ff = cell.ff.as_mut().unwrap();
        ff.clear = Some("!RESET_B".into());
        ff.next_state = "(!D&!SCE) | (SCD&SCE)".into();
        cell.inputs.push("RESET_B".into());
        cell.roles.insert("RESET_B".into(), "clear".into());
        cell.outputs.push("Q_N".into());
        cell.roles.insert("Q_N".into(), "output".into());
        cell.functions.insert("Q_N".into(), "IQ_N".into());
        let test = test_cell(&cell).unwrap().unwrap();
        let plain = test.groups("ff").next().unwrap();
        assert_eq!(plain.simple("next_state").unwrap().as_str(), "!D");
        assert_eq!(plain.simple("clear").unwrap().as_str(), "!RESET_B");
        assert!(test
            .group_named("pin", "RESET_B")
            .unwrap()
            .simple("signal_type")
            .is_none());
        assert_eq!(
            test.group_named("pin", "Q_N")
                .unwrap()
                .simple("signal_type")
                .unwrap()
                .as_str(),
            "test_scan_out_inverted"
        );
        assert_eq!(
            ff_group(cell.ff().unwrap(), "D")
                .simple("clear")
                .unwrap()
                .as_str(),
            "!RESET_B"
        );

        let inverter = description.cell("clkinv_1").unwrap();
        assert!(test_cell(inverter).is_err());
        let mut plain_ff = description.cell("sdfxtp_1").unwrap().clone();
        plain_ff.inputs.retain(|pin| pin != "SCD" && pin != "SCE");
        plain_ff.roles.retain(|pin, _| pin != "SCD" && pin != "SCE");
        plain_ff.ff.as_mut().unwrap().next_state = "D".into();
        assert!(test_cell(&plain_ff).unwrap().is_none());
    }

    fn test_cell_refusal(cell: &Cell) -> String {
        match test_cell(cell) {
            Ok(group) => panic!("a test cell where a failure was due: {group:?}"),
            Err(error) => format!("{error:#}"),
        }
    }

    // A scan flip-flop without a scan enable, or whose next state is garbled or does not select its
    // pins by the scan enable, fails with the cell and the field named.
    #[test]
    fn scan_flip_flop_without_its_pins_or_next_state_fails() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let original = description.cell("sdfxtp_1").unwrap();

        let mut cell = original.clone();
        cell.roles.insert("SCE".into(), "data".into());
        assert_eq!(test_cell_refusal(&cell), "cell sdfxtp_1 field roles: a scan flip-flop needs one scan_data and one scan_enable pin, and it has 1 and 0");
        let (_, sample) = sample();
        let ff = scan_result(
            &sample,
            "sdfxtp_1",
            ["!CLK&!D&SCD&!SCE&!Q", "CLK&!D&SCD&SCE&Q"],
        );
        let altered = Description {
            kit: description.kit.clone(),
            cells: vec![cell.clone()],
        };
        let cells = ["sdfxtp_1".to_string()];
        let error = match library("ogrin_seq", &tt(), &altered, &cells, &[&ff], None) {
            Ok(_) => panic!("the library was written without a scan enable"),
            Err(error) => format!("{error:#}"),
        };
        assert!(error.contains("cell sdfxtp_1 field roles"), "{error}");

        let next_state = |text: &str| {
            let mut cell = original.clone();
            cell.ff.as_mut().unwrap().next_state = text.into();
            test_cell_refusal(&cell)
        };
        let garbled = next_state("(D&!SCE) | (SCD&");
        assert!(
            garbled.starts_with("cell sdfxtp_1 field ff.next_state: "),
            "{garbled}"
        );
        assert_eq!(
            next_state("(D&SCE) | (SCD&!SCE)"),
            "cell sdfxtp_1 field ff.next_state: \"(D&SCE) | (SCD&!SCE)\" does not take SCD with SCE high"
        );
        assert_eq!(
            next_state("(D&!SCE&SCD) | (SCD&SCE)"),
            "cell sdfxtp_1 field ff.next_state: \"(D&!SCE&SCD) | (SCD&SCE)\" follows no single input with SCE low"
        );
        assert_eq!(
            next_state("SCD"),
            "cell sdfxtp_1 field ff.next_state: \"SCD\" follows SCD with SCE low, whose role is not data"
        );
        let mut cell = original.clone();
        cell.roles.insert("D".into(), "scan_data".into());
        cell.roles.insert("SCD".into(), "data".into());
        assert_eq!(
            test_cell_refusal(&cell),
            "cell sdfxtp_1 field ff.next_state: \"(D&!SCE) | (SCD&SCE)\" does not take D with SCE high"
        );
        let mut cell = original.clone();
        cell.ff.as_mut().unwrap().next_state = "(CLK&!SCE) | (SCD&SCE)".into();
        assert_eq!(
            test_cell_refusal(&cell),
            "cell sdfxtp_1 field ff.next_state: \"(CLK&!SCE) | (SCD&SCE)\" follows CLK with SCE low, whose role is not data"
        );
        let mut cell = original.clone();
        cell.functions.insert("Q".into(), "!IQ".into());
        assert_eq!(
            test_cell_refusal(&cell),
            "cell sdfxtp_1 field functions.Q: a scan flip-flop's output must be IQ or IQ_N, not \"!IQ\""
        );
    }

    // The written scan cells as OpenSTA 3.1.0 and Yosys 0.69 read them: neither may print a warning
    // or an error. OpenSTA must find the scan pins in the test cell, and Yosys's dfflibmap must find
    // no cell to map onto.
    #[test]
    fn scan_cells_read_cleanly_in_opensta_and_yosys() {
        let written = scan_library();
        let runs: Vec<(String, Vec<String>)> = written
            .groups("cell")
            .map(|cell| {
                (
                    cell.name().unwrap().to_string(),
                    vec![SAMPLE_RUN.to_string()],
                )
            })
            .collect();
        let folder = std::env::temp_dir().join(format!("ogrin-scan-read-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("ogrin_seq__tt_025C_1v80.lib");
        std::fs::write(&path, library_text(&written, &runs).unwrap()).unwrap();
        let run = |tool: &str, args: &[&str]| {
            let output = std::process::Command::new(tool)
                .args(args)
                .current_dir(&folder)
                .output()
                .unwrap_or_else(|error| {
                    panic!("{tool} can not be run ({error}); this test needs it on PATH")
                });
            let printed = String::from_utf8_lossy(&output.stdout).to_string()
                + &String::from_utf8_lossy(&output.stderr);
            assert!(
                output.status.success(),
                "{tool} ended with {}:\n{printed}",
                output.status
            );
            printed
        };

        let script = folder.join("read.tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {}\nset cell [get_lib_cell ogrin_seq__tt_025C_1v80/sky130_fd_sc_hd__sdfxtp_1]\nset ports [[$cell test_cell] liberty_port_iterator]\nwhile {{[$ports has_next]}} {{\n  set port [$ports next]\n  puts \"[get_name $port] [$port scan_signal_type]\"\n}}\n$ports finish\n",
                path.display()
            ),
        )
        .unwrap();
        let printed = run("sta", &["-no_init", "-no_splash", "-exit", "read.tcl"]);
        assert_eq!(
            printed.lines().collect::<Vec<_>>(),
            [
                "CLK none",
                "D none",
                "SCD input",
                "SCE enable",
                "Q output",
                "IQ none",
                "IQ_N none"
            ],
            "{printed}"
        );

        let library = path.display().to_string();
        run(
            "yosys",
            &[
                "-q",
                "-l",
                "read.log",
                "-p",
                &format!("read_liberty -lib {library}; dfflibmap -info -liberty {library}; stat -liberty {library}"),
            ],
        );
        let log = std::fs::read_to_string(folder.join("read.log")).unwrap();
        assert!(
            log.contains("Imported 2 cell types from liberty file."),
            "{log}"
        );
        assert!(log.contains("final dff/dlatch cell mappings:"), "{log}");
        assert!(
            !log.contains("sdfxtp_1"),
            "dfflibmap took the scan flip-flop:\n{log}"
        );
        assert!(
            !log.lines()
                .any(|line| line.contains("Warning") || line.starts_with("ERROR")),
            "{log}"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // A cell measured for a library that does not name it is refused rather than written.
    #[test]
    fn result_outside_the_library_fails() {
        let (_, previous) = sample();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let result = inverter_rerun(&previous, Ok(scaled_arc(&previous, 1.01)));
        let error = library(
            "ogrin",
            &tt(),
            &description,
            &["dlclkp_1".to_string()],
            &[&result],
            Some(&previous),
        )
        .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("clkinv_1 was measured for library ogrin, which does not name it"),
            "{error}"
        );
    }

    // LIBRARY AND LEFT-OUT LIST TOGETHER
    const SOLO_TT: (&str, &str) = ("solo", "tt_025C_1v80");

    // The inverter measured whole with its arc failed, so that arc is left out of the file and listed.
    fn failed_inverter(previous: &Group) -> CellResult {
        let mut result = whole_inverter(previous);
        result.delays[0].refined = Err(anyhow!("no output edge"));
        result
    }

    // Writes library solo at tt_025C_1v80 as a run of `flow` would, merging where `arcs` filter it.
    fn write_solo(root: &Path, flow: &str, result: &CellResult, arcs: &[&str], run: &str) {
        let flow = crate::characterize::Flow::read(Some(Path::new(&format!(
            "tests/cases/flows/{flow}.toml"
        ))))
        .unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let arcs: Vec<String> = arcs.iter().map(|arc| arc.to_string()).collect();
        let parts = crate::characterize::select(&flow, &description, &[], &[SOLO_TT.1.to_string()])
            .unwrap();
        let earlier = if arcs.is_empty() {
            BTreeMap::new()
        } else {
            crate::characterize::earlier_libraries(
                root,
                crate::characterize::Target::Liberty,
                &flow,
                &description,
                &parts,
                &arcs,
            )
            .unwrap()
        };
        let staged = crate::characterize::stage_library(
            root,
            crate::characterize::Target::Liberty,
            &flow.libraries[0],
            &tt(),
            &description,
            &[result],
            earlier.get(&(SOLO_TT.0.to_string(), SOLO_TT.1.to_string())),
            &crate::characterize::measured_slots(&description, &parts, &arcs).unwrap(),
            run,
        )
        .unwrap();
        crate::characterize::place(&[staged.library, staged.left_out], || Ok(())).unwrap();
    }

    // The list beside the file, after checking that it lists the inverter's arc exactly where the file
    // lacks its timing group.
    fn solo_list(root: &Path) -> String {
        let path = crate::characterize::liberty_path(root, SOLO_TT.0, SOLO_TT.1);
        let written = liberty::parse_file(&path).unwrap();
        let timing = liberty::pin(
            liberty::cell(&written, "sky130_fd_sc_hd__clkinv_1").unwrap(),
            "Y",
        )
        .unwrap()
        .groups("timing")
        .count();
        let list = std::fs::read_to_string(crate::characterize::left_out_path(
            root, SOLO_TT.0, SOLO_TT.1,
        ))
        .unwrap();
        let listed = list.contains("sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: ");
        assert_eq!(timing == 0, listed, "{list}");
        list
    }

    // Flows solo_one and solo-two both write library solo. In either order the list beside the file is
    // the one of the run that wrote it last, and a run of another library leaves both alone.
    #[test]
    fn two_flows_over_one_library_leave_the_list_that_matches_the_file() {
        let (_, previous) = sample();
        let root = std::env::temp_dir().join(format!("ogrin-two-flows-{}", std::process::id()));
        let elsewhere = crate::characterize::left_out_path(&root, "ogrin_scan", SOLO_TT.1);
        std::fs::create_dir_all(elsewhere.parent().unwrap()).unwrap();
        let scan_line = "sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/CLK-Q: failed, no output edge\n";
        std::fs::write(&elsewhere, scan_line).unwrap();
        let miss = "sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: failed, no output edge\n";

        write_solo(
            &root,
            "solo_one",
            &failed_inverter(&previous),
            &[],
            "solo_one-aaaaaaa-2026-12-20-1",
        );
        assert_eq!(solo_list(&root), miss);
        write_solo(
            &root,
            "solo_two",
            &whole_inverter(&previous),
            &[],
            "solo-two-aaaaaaa-2026-12-20-1",
        );
        assert_eq!(solo_list(&root), "");

        write_solo(
            &root,
            "solo_two",
            &whole_inverter(&previous),
            &[],
            "solo-two-aaaaaaa-2026-12-20-2",
        );
        assert_eq!(solo_list(&root), "");
        write_solo(
            &root,
            "solo_one",
            &failed_inverter(&previous),
            &[],
            "solo_one-aaaaaaa-2026-12-20-2",
        );
        assert_eq!(solo_list(&root), miss);

        // A filtered run that fails the arc again renews its line, and one that passes it removes it.
        let mut again = failed_inverter(&previous);
        again.capacitance.clear();
        write_solo(
            &root,
            "solo_two",
            &again,
            &["A-Y", "leakage"],
            "solo-two-aaaaaaa-2026-12-20-3",
        );
        assert_eq!(solo_list(&root), miss);
        let arc = inverter_rerun(&previous, Ok(scaled_arc(&previous, 1.0)));
        write_solo(
            &root,
            "solo_two",
            &arc,
            &["A-Y"],
            "solo-two-aaaaaaa-2026-12-20-4",
        );
        assert_eq!(solo_list(&root), "");

        assert_eq!(std::fs::read_to_string(&elsewhere).unwrap(), scan_line);
        assert!(!crate::characterize::left_out_path(&root, SOLO_TT.0, "ff_n40C_1v95").exists());
        assert!(!root.join("build/liberty/left_out.txt").exists());
        std::fs::remove_dir_all(&root).unwrap();
    }

    // A run filtered by --corner writes each library at that corner whole, list and all.
    #[test]
    fn a_run_filtered_by_corner_writes_the_lists_of_its_libraries() {
        let flow = crate::characterize::Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts =
            crate::characterize::select(&flow, &description, &[], &["ff_n40C_1v95".to_string()])
                .unwrap();
        assert_eq!(
            crate::characterize::library_corners(&parts),
            [("ogrin".to_string(), "ff_n40C_1v95".to_string())]
        );
        let (_, previous) = sample();
        let root = std::env::temp_dir().join(format!("ogrin-by-corner-{}", std::process::id()));
        write_solo(
            &root,
            "solo_one",
            &failed_inverter(&previous),
            &[],
            "solo_one-aaaaaaa-2026-12-20-1",
        );
        assert!(solo_list(&root).contains("A-Y: failed"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Two tables of dlxtp_1 with unlike counts of further states, and a third that failed.
    #[test]
    fn summary_counts_further_states_per_table() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let cell = description.cell("dlxtp_1").unwrap();
        let checks = constraint::checks(cell).unwrap();
        let refined = |further_searches: usize, settled: usize| -> Result<Refined> {
            Ok(Refined {
                index_1: vec![0.01e-9, 1.5e-9],
                index_2: vec![0.01e-9, 1.5e-9],
                values: vec![vec![vec![100e-12, 120e-12], vec![110e-12, 130e-12]]],
                inserted_1: 0,
                inserted_2: 0,
                evaluations: 4,
                worst_unseen: vec![None],
                checked: 5,
                searched: 0,
                cost: Cost {
                    searches: 4 + further_searches,
                    search_runs: 40,
                    check_runs: 10,
                    reference_runs: 2,
                    further_searches,
                    settled,
                },
                log: Vec::new(),
            })
        };
        let result = CellResult {
            library: "ogrin".into(),
            cell: "dlxtp_1".into(),
            full_name: "sky130_fd_sc_hd__dlxtp_1".into(),
            corner: "tt_025C_1v80".into(),
            area: 15.0,
            delays: Vec::new(),
            constraints: vec![
                (checks[0], refined(3, 1)),
                (checks[1], refined(1, 3)),
                (checks[2], Err(anyhow!("no boundary"))),
            ],
            capacitance: Vec::new(),
            leakage: None,
            settling: String::new(),
        };
        let text = record("run", &description, &[result], &[], &Method::default()).unwrap();
        let section = &text[text.find("## Constraints").unwrap()..];
        let header = section
            .lines()
            .find(|line| line.starts_with("| cell"))
            .unwrap();
        assert!(
            header.ends_with(
                "| further states searched in full | further states settled by one transient |"
            ),
            "{header}"
        );
        let columns = header.matches('|').count();
        let rows: Vec<&str> = section
            .lines()
            .filter(|line| line.starts_with("| dlxtp_1"))
            .collect();
        assert_eq!(rows.len(), 3, "{section}");
        for row in &rows {
            assert_eq!(row.matches('|').count(), columns, "{row}");
        }
        let plans = constraint::plans(cell).unwrap();
        let cells = |row: &str| -> Vec<String> {
            row.split('|').map(|cell| cell.trim().to_string()).collect()
        };
        for (row, (check, searches, further, settled)) in rows
            .iter()
            .zip([(checks[0], "7", "3", "1"), (checks[1], "5", "1", "3")])
        {
            let cells = cells(row);
            assert_eq!(cells[3], plans.name(check));
            assert_eq!(cells[9], searches, "{row}");
            assert_eq!(
                cells[cells.len() - 3..cells.len() - 1],
                [further, settled],
                "{row}"
            );
        }
        assert!(rows[2].contains("failed: no boundary"), "{}", rows[2]);
    }
}
