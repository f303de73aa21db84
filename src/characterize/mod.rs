pub mod constraint;
pub mod delay;
pub mod limits;
pub mod predict;
pub mod refine;
pub mod settling;
pub mod statics;
pub mod stimulus;
pub mod study;
pub mod write;

use crate::cells::{self, Cell, Description};
use crate::liberty::{self, Group, Header, Table};
use crate::spice::bench::{self, Bench, BenchInput};
use crate::spice::cache::{self, Cache};
use crate::spice::netlist;
use crate::spice::pool::Pool;
use crate::spice::sim::{Progress, Simulator};
use anyhow::{anyhow, bail, Context as _, Result};
use constraint::Check;
use refine::{Bound, Limits, Refined};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;
use stimulus::{Conditions, Transient};

pub const CI_FLOW: &str = include_str!("../../flows/ci.toml");

const RUNS_A_DAY: usize = 9999; // serials of one flow, commit and date

pub struct Options {
    pub flow: Option<PathBuf>,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub arcs: Vec<String>,
    pub jobs: Option<usize>,
    pub count: bool,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flow {
    pub name: String,
    pub kit: String,
    #[serde(rename = "library")]
    pub libraries: Vec<Library>,
    #[serde(default)]
    pub method: Method,
}

// One Liberty file a corner, written as build/liberty/NAME__CORNER.lib with every cell listed.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub name: String,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
}

// One cell at one corner, and the library that holds it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Part {
    pub library: String,
    pub cell: String,
    pub corner: String,
}

pub fn liberty_path(root: &Path, library: &str, corner: &str) -> PathBuf {
    root.join("build/liberty")
        .join(format!("{library}__{corner}.lib"))
}

// What was left out of one library file, kept beside it and rewritten with it by any flow.
pub fn left_out_path(root: &Path, library: &str, corner: &str) -> PathBuf {
    root.join("build/liberty")
        .join(format!("{library}__{corner}.left_out.txt"))
}

// Names in their first order, each once.
pub fn unique(names: impl Iterator<Item = String>) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for name in names {
        if !found.contains(&name) {
            found.push(name);
        }
    }
    found
}

pub fn corner_of<'a>(corners: &'a [CornerData], part: &Part) -> Result<&'a CornerData> {
    corners
        .iter()
        .find(|corner| corner.name == part.corner)
        .ok_or_else(|| anyhow!("corner {} was not read", part.corner))
}

pub fn cells_of(parts: &[Part]) -> Vec<String> {
    unique(parts.iter().map(|part| part.cell.clone()))
}

pub fn corners_of(parts: &[Part]) -> Vec<String> {
    unique(parts.iter().map(|part| part.corner.clone()))
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields, default)]
pub struct Method {
    pub seed: u64,
    pub delay_unseen: usize,
    pub delay_inserts: usize, // index values a delay table may gain on each axis
    pub constraint_inserts: usize, // on each axis of a constraint table
    pub pulse_inserts: usize, // on the clock-slew axis of a pulse-width table
    pub rounds: usize,        // fresh draws of unseen points after a miss there
    pub probe_share: f64,     // share of the bound that delay refinement probes hold to
    pub resolution: f64,      // seconds
    pub pushout: f64,
    pub swing_fraction: f64,
    pub widenings: usize,
    pub warm_half_width: f64,
    pub cold_half_width: f64,
    pub delay_bound_relative: f64,
    pub delay_bound_absolute: f64,
    pub constraint_bound: f64,
    pub reltol: f64,
    pub step_per_ramp: f64,
    pub max_step_per_ramp: f64,
    pub max_step_floor: f64,
    pub spice_options: String,
    pub replacements: usize,
}

impl Default for Method {
    fn default() -> Self {
        Method {
            seed: 1,
            delay_unseen: 10,
            delay_inserts: 4,
            constraint_inserts: 9,
            pulse_inserts: 12,
            rounds: 2,
            probe_share: 0.5,
            resolution: 0.25e-12,
            pushout: 0.10,
            swing_fraction: 0.10,
            widenings: 14,
            warm_half_width: 2e-12,
            cold_half_width: 40e-12,
            delay_bound_relative: 0.05,
            delay_bound_absolute: 2e-12,
            constraint_bound: 3e-12,
            reltol: 1e-6,
            step_per_ramp: 0.1,
            max_step_per_ramp: 0.25,
            max_step_floor: 40e-12,
            spice_options: "method=gear abstol=1e-13 vntol=1e-7 trtol=1".to_string(),
            replacements: 8,
        }
    }
}

impl Flow {
    pub fn read(path: Option<&Path>) -> Result<Flow> {
        let (text, origin) = match path {
            Some(path) => (
                std::fs::read_to_string(path)
                    .with_context(|| format!("cannot read flow {}", path.display()))?,
                path.display().to_string(),
            ),
            None => (CI_FLOW.to_string(), "the embedded CI flow".to_string()),
        };
        let flow: Flow = toml::from_str(&text).with_context(|| format!("cannot read {origin}"))?;
        if flow.name.is_empty()
            || !flow
                .name
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-')
        {
            bail!(
                "{origin}: flow name '{}' must be letters, digits, _ and - only, since it starts every run name",
                flow.name
            );
        }
        if flow.libraries.is_empty() {
            bail!("{origin} names no library");
        }
        let mut seen: Vec<(&str, &str)> = Vec::new();
        for (position, library) in flow.libraries.iter().enumerate() {
            if library.name.is_empty()
                || !library
                    .name
                    .chars()
                    .all(|c| c.is_ascii_alphanumeric() || c == '_')
            {
                bail!(
                    "{origin}: library '{}' needs a name of letters, digits and underscores",
                    library.name
                );
            }
            if flow.libraries[..position]
                .iter()
                .any(|other| other.name == library.name)
            {
                bail!("{origin}: library {} is named twice", library.name);
            }
            if library.cells.is_empty() || library.corners.is_empty() {
                bail!(
                    "{origin}: library {} names no cell or no corner",
                    library.name
                );
            }
            for (what, names) in [("cell", &library.cells), ("corner", &library.corners)] {
                if let Some(twice) = names
                    .iter()
                    .enumerate()
                    .find(|(at, name)| names[..*at].contains(name))
                {
                    bail!(
                        "{origin}: {what} {} is named twice in library {}",
                        twice.1,
                        library.name
                    );
                }
            }
            for cell in &library.cells {
                for corner in &library.corners {
                    if seen.contains(&(cell.as_str(), corner.as_str())) {
                        bail!("{origin}: {cell} at {corner} is in two libraries");
                    }
                    seen.push((cell, corner));
                }
            }
        }
        Ok(flow)
    }

    pub fn parts(&self) -> Vec<Part> {
        let mut parts = Vec::new();
        for library in &self.libraries {
            for corner in &library.corners {
                for cell in &library.cells {
                    parts.push(Part {
                        library: library.name.clone(),
                        cell: cell.clone(),
                        corner: corner.clone(),
                    });
                }
            }
        }
        parts
    }

    pub fn cells(&self) -> Vec<String> {
        cells_of(&self.parts())
    }

    pub fn corners(&self) -> Vec<String> {
        corners_of(&self.parts())
    }
}

// Index grids taken from the shipped corner: only the index values, never a table entry.
#[derive(Clone, Debug)]
pub struct Grids {
    pub delay_slews: Vec<f64>, // the first delay arc's, for runs that need a typical input edge and load
    pub delay_loads: Vec<f64>,
    pub delay_grids: Vec<(String, Vec<f64>, Vec<f64>)>, // each delay arc's, by its label
    pub clock_slews: Vec<f64>, // the related pin's: CLK of a clock gate, the enable of a latch
    pub constrained_slews: Vec<f64>,
    pub pulse_slews: Vec<f64>,
    pub constraint_load: f64,
    pub constrained_fastest: f64,
}

fn index_of(table: &Table, units: (f64, f64)) -> (Vec<f64>, Vec<f64>) {
    (
        table.index_1.iter().map(|x| x * units.0).collect(),
        table.index_2.iter().map(|x| x * units.1).collect(),
    )
}

pub fn grids(library: &Group, header: &Header, cell: &Cell, full_name: &str) -> Result<Grids> {
    let shipped = liberty::cell(library, full_name)
        .ok_or_else(|| anyhow!("the shipped corner has no cell {full_name}"))?;
    let time = header.units.time;
    let cap = header.units.capacitance;
    let find = |pin: &str, related: &str, timing_type: &str, kind: &str| -> Result<Table> {
        let group = liberty::pin(shipped, pin)
            .ok_or_else(|| anyhow!("{full_name} has no pin {pin} in the shipped corner"))?;
        for timing in liberty::timing_groups(group) {
            if timing.is_related_to(related) && timing.timing_type == timing_type {
                if let Some(table) = timing.table(kind, library)? {
                    return Ok(table);
                }
            }
        }
        bail!("{full_name} pin {pin} has no {timing_type} {kind} table related to {related}")
    };

    // Each delay arc starts from its own shipped grid; the outputs of one cell may differ in load.
    let mut delay_grids = Vec::new();
    for arc in delay::arcs(cell)? {
        let (slews, loads) = index_of(
            &find(
                &arc.to,
                &arc.from,
                delay::stated_timing_type(cell, &arc)?,
                "cell_rise",
            )?,
            (time, cap),
        );
        if slews.is_empty() || loads.is_empty() {
            bail!(
                "the shipped {} table of {full_name} has an empty index",
                arc.label()
            );
        }
        delay_grids.push((arc.label(), slews, loads));
    }
    let (_, delay_slews, delay_loads) = delay_grids
        .first()
        .cloned()
        .ok_or_else(|| anyhow!("{full_name} has no delay arc"))?;

    let (clock_slews, constrained_slews, pulse_slews) = match constraint::checks(cell)?.as_slice() {
        [] => (Vec::new(), Vec::new(), Vec::new()),
        checks => {
            let plans = constraint::plans(cell)?;
            let setup_check = constraint::first(cell, constraint::Case::SetupRise)?;
            let (constrained, related) = plans.pins(setup_check);
            let setup = find(
                constrained,
                related,
                plans.timing_type(setup_check),
                setup_check.table(),
            )?;
            let (clock, constrained) = index_of(&setup, (time, time));
            let pulse_check = checks
                .iter()
                .rev()
                .find(|check| check.is_pulse())
                .ok_or_else(|| anyhow!("{full_name} has no pulse-width check"))?;
            let (pin, related) = plans.pins(*pulse_check);
            let pulse = find(
                pin,
                related,
                plans.timing_type(*pulse_check),
                pulse_check.table(),
            )?;
            (
                clock,
                constrained,
                pulse.index_1.iter().map(|x| x * time).collect(),
            )
        }
    };
    Ok(Grids {
        constraint_load: delay_loads[0],
        constrained_fastest: constrained_slews.first().copied().unwrap_or(delay_slews[0]),
        delay_slews,
        delay_loads,
        delay_grids,
        clock_slews,
        constrained_slews,
        pulse_slews,
    })
}

impl Grids {
    pub fn delay_grid(&self, arc: &delay::DelayArc) -> Result<(&[f64], &[f64])> {
        let label = arc.label();
        self.delay_grids
            .iter()
            .find(|(name, _, _)| *name == label)
            .map(|(_, slews, loads)| (slews.as_slice(), loads.as_slice()))
            .ok_or_else(|| anyhow!("no shipped grid was read for {label}"))
    }
}

pub struct Context<'a> {
    pub sim: &'a Simulator,
    pub bench: Arc<Bench>,
    pub cell: &'a Cell,
    pub full_name: String,
    pub conditions: Conditions,
    pub method: &'a Method,
    pub grids: Grids,
    pub settling: settling::Settling,
}

pub struct DelayResult {
    pub arc: delay::DelayArc,
    pub behaviour: Result<delay::Behaviour>, // sense and timing type, from what the output did
    pub refined: Result<Refined>,
}

pub struct CellResult {
    pub library: String,
    pub cell: String,
    pub full_name: String,
    pub corner: String,
    pub area: f64,
    pub delays: Vec<DelayResult>,
    pub constraints: Vec<(Check, Result<Refined>)>,
    pub capacitance: Vec<(String, Result<statics::PinCapacitance>)>,
    pub leakage: Option<Result<Vec<statics::Leakage>>>,
    pub settling: String, // the allowance its plans took
}

// ARC FILTERS
fn wanted(filters: &[String], names: &[&str]) -> bool {
    filters.is_empty()
        || filters
            .iter()
            .any(|filter| names.iter().any(|name| name.eq_ignore_ascii_case(filter)))
}

// What a run measures of one cell once the --arc filters are applied.
pub struct Work {
    pub delays: Vec<delay::DelayArc>,
    pub checks: Vec<Check>,
    pub pins: Vec<String>,
    pub leakage: bool,
}

impl Work {
    pub fn of(cell: &Cell, filters: &[String]) -> Result<Work> {
        Ok(Work {
            delays: delay::arcs(cell)?
                .into_iter()
                .filter(|arc| wanted(filters, &["delay", &arc.label()]))
                .collect(),
            checks: constraint::checks(cell)?
                .into_iter()
                .filter(|check| wanted(filters, &[check.family()]))
                .collect(),
            pins: if wanted(filters, &["capacitance"]) {
                cell.inputs.clone()
            } else {
                Vec::new()
            },
            leakage: wanted(filters, &["leakage"]),
        })
    }

    pub fn is_empty(&self) -> bool {
        self.delays.is_empty() && self.checks.is_empty() && self.pins.is_empty() && !self.leakage
    }

    // Whether this is all a run can measure of the cell, so that none of it is kept from an earlier file.
    pub fn is_whole(&self, cell: &Cell) -> Result<bool> {
        let whole = Work::of(cell, &[])?;
        Ok(self.delays.len() == whole.delays.len()
            && self.checks == whole.checks
            && self.pins == whole.pins
            && self.leakage == whole.leakage)
    }

    // What this work measures, by the names that the run's record and the left-out list give it after
    // CELL/CORNER/.
    pub fn slots(&self, cell: &Cell) -> Result<Vec<String>> {
        let mut slots: Vec<String> = self.delays.iter().map(delay::DelayArc::label).collect();
        if !self.checks.is_empty() {
            let plans = constraint::plans(cell)?;
            slots.extend(self.checks.iter().map(|check| plans.name(*check)));
        }
        slots.extend(self.pins.iter().map(|pin| format!("capacitance/{pin}")));
        if self.leakage {
            slots.push("leakage".to_string());
        }
        Ok(slots)
    }
}

// What the run's record and the left-out list call one measured group: CELL/CORNER/SLOT, where SLOT is
// one of Work::slots.
pub fn slot_label(full_name: &str, corner: &str, slot: &str) -> String {
    format!("{full_name}/{corner}/{slot}")
}

// The left-out list after a run that measured only some parts: the lines of what it measured give way
// to what it left out now, and every other line stays.
pub fn merge_left_out(earlier: &str, measured: &[String], misses: &[String]) -> String {
    let mut lines: Vec<&str> = earlier
        .lines()
        .filter(|line| {
            !measured
                .iter()
                .any(|label| line.split(": ").next() == Some(label.as_str()))
        })
        .collect();
    lines.extend(misses.iter().map(String::as_str));
    lines.iter().map(|line| format!("{line}\n")).collect()
}

// The left-out labels of every part that a run with these --arc filters measures.
pub fn measured_slots(
    description: &Description,
    parts: &[Part],
    arcs: &[String],
) -> Result<Vec<String>> {
    let mut measured = Vec::new();
    for part in parts {
        let cell = description.cell(&part.cell)?;
        let full_name = description.full_name(cell);
        measured.extend(
            Work::of(cell, arcs)?
                .slots(cell)?
                .iter()
                .map(|slot| slot_label(&full_name, &part.corner, slot)),
        );
    }
    Ok(measured)
}

// The file is rewritten whatever the run left out, so a part that now passes loses its old line. A
// list left with no lines stays as an empty file, which `ogrin pending` reads as nothing left out.
pub fn renew_left_out(path: &Path, measured: &[String], misses: &[String]) -> Result<()> {
    let earlier =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    std::fs::write(path, merge_left_out(&earlier, measured, misses))
        .with_context(|| format!("cannot write {}", path.display()))
}

// The words --arc takes for a cell.
pub fn arc_names(cell: &Cell) -> Result<Vec<String>> {
    let mut names = vec!["delay".to_string()];
    names.extend(delay::arcs(cell)?.iter().map(delay::DelayArc::label));
    names.extend(unique(
        constraint::checks(cell)?
            .iter()
            .map(|check| check.family().to_string()),
    ));
    names.extend(["capacitance".to_string(), "leakage".to_string()]);
    Ok(names)
}

// Every --arc filter must name something of the selected cells; parts left with nothing to run are
// dropped, so their benches are never loaded and their groups stay as written.
pub fn apply_arcs(
    description: &Description,
    parts: Vec<Part>,
    filters: &[String],
) -> Result<Vec<Part>> {
    let cells = cells_of(&parts);
    let mut known: Vec<String> = Vec::new();
    for name in &cells {
        known.extend(arc_names(description.cell(name)?)?);
    }
    let known = unique(known.into_iter());
    let one = cells.len() == 1;
    for filter in filters {
        if known.iter().any(|name| name.eq_ignore_ascii_case(filter)) {
            continue;
        }
        let mut elsewhere = false;
        for cell in &description.cells {
            elsewhere |= arc_names(cell)?
                .iter()
                .any(|name| name.eq_ignore_ascii_case(filter));
        }
        if elsewhere {
            bail!(
                "{} {} no arc '{filter}'; {} {}",
                cells.join(", "),
                if one { "has" } else { "have" },
                if one { "it takes" } else { "they take" },
                known.join(", ")
            );
        }
        bail!(
            "unknown arc '{filter}': {} take{} {}",
            cells.join(", "),
            if one { "s" } else { "" },
            known.join(", ")
        );
    }
    let mut kept = Vec::new();
    let mut untouched = Vec::new();
    for part in parts {
        if Work::of(description.cell(&part.cell)?, filters)?.is_empty() {
            untouched.push(part.cell);
        } else {
            kept.push(part);
        }
    }
    if !untouched.is_empty() {
        eprintln!(
            "--arc {} names nothing of {}, which stay as written",
            filters.join(","),
            unique(untouched.into_iter()).join(", ")
        );
    }
    Ok(kept)
}

pub fn run_id(flow: &str) -> String {
    let commit = std::process::Command::new("git")
        .args(["rev-parse", "--short=7", "HEAD"])
        .output()
        .ok()
        .filter(|output| output.status.success())
        .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
        .unwrap_or_else(|| "nocommit".to_string());
    let date = std::process::Command::new("date")
        .arg("+%Y-%m-%d")
        .output()
        .ok()
        .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
        .unwrap_or_else(|| "nodate".to_string());
    format!("{flow}-{commit}-{date}")
}

// A run's folder is made here and nowhere else, so two runs of one flow, commit and day never share
// one: the first free serial after the flow, commit and date names it.
pub fn new_run(root: &Path, flow: &str) -> Result<(String, PathBuf)> {
    let runs = root.join("build/runs");
    std::fs::create_dir_all(&runs).with_context(|| format!("cannot create {}", runs.display()))?;
    let base = run_id(flow);
    for serial in 1..=RUNS_A_DAY {
        let run = format!("{base}-{serial}");
        let folder = runs.join(&run);
        match std::fs::create_dir(&folder) {
            Ok(()) => return Ok((run, folder)),
            Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => continue,
            Err(error) => {
                return Err(error).with_context(|| format!("cannot create {}", folder.display()))
            }
        }
    }
    bail!(
        "{} already holds {RUNS_A_DAY} runs named {base}-N; clear old runs from it",
        runs.display()
    )
}

// The parts of a flow that the filters keep; a filter naming anything outside the flow fails.
pub fn select(
    flow: &Flow,
    description: &Description,
    cells: &[String],
    corners: &[String],
) -> Result<Vec<Part>> {
    let flow_cells = flow.cells();
    let flow_corners = flow.corners();
    for filter in corners {
        if !flow_corners.contains(filter) {
            bail!(
                "corner '{filter}' is not in flow {}, which has {}",
                flow.name,
                flow_corners.join(", ")
            );
        }
    }
    let mut wanted_cells = Vec::new();
    for filter in cells {
        let known = description
            .cell(filter)
            .ok()
            .filter(|cell| flow_cells.contains(&cell.name));
        let Some(cell) = known else {
            bail!(
                "cell '{filter}' is not in flow {}, which has {}",
                flow.name,
                flow_cells.join(", ")
            );
        };
        wanted_cells.push(cell.name.clone());
    }
    let parts: Vec<Part> = flow
        .parts()
        .into_iter()
        .filter(|part| {
            (wanted_cells.is_empty() || wanted_cells.contains(&part.cell))
                && (corners.is_empty() || corners.contains(&part.corner))
        })
        .collect();
    if parts.is_empty() {
        bail!(
            "the filters leave no cell at any corner of flow {}",
            flow.name
        );
    }
    for cell in cells_of(&parts) {
        description.cell(&cell)?;
    }
    Ok(parts)
}

pub fn read_corners(description: &Description, names: &[String]) -> Result<Vec<CornerData>> {
    cells::check_kit(&description.kit)?;
    std::thread::scope(|scope| {
        let handles: Vec<_> = names
            .iter()
            .map(|corner| scope.spawn(|| read_corner(description, corner)))
            .collect();
        handles
            .into_iter()
            .map(|handle| {
                handle
                    .join()
                    .map_err(|_| anyhow!("corner reader panicked"))?
            })
            .collect::<Result<Vec<_>>>()
    })
}

pub struct CornerData {
    pub name: String,
    pub header: Header,
    pub library: Group,
}

pub fn read_corner(description: &Description, corner: &str) -> Result<CornerData> {
    let path = cells::shipped_liberty(&description.kit, corner)?;
    let library = liberty::parse_file(&path)?;
    let header =
        Header::from_library(&library).with_context(|| format!("header of {}", path.display()))?;
    Ok(CornerData {
        name: corner.to_string(),
        header,
        library,
    })
}

pub fn conditions(corner: &CornerData, method: &Method) -> Result<Conditions> {
    let operating = corner
        .header
        .default_conditions()
        .or_else(|| corner.header.operating_conditions.first())
        .ok_or_else(|| anyhow!("corner {} has no operating conditions", corner.name))?;
    Ok(Conditions {
        corner: corner.name.clone(),
        vdd: operating.voltage * corner.header.units.voltage,
        temperature: operating.temperature,
        header: corner.header.clone(),
        tran_options: Transient {
            reltol: method.reltol,
            step_per_ramp: method.step_per_ramp,
            max_step_per_ramp: method.max_step_per_ramp,
            max_step_floor: method.max_step_floor,
        },
    })
}

// COUNT
// The budget is held as this count times the measured seconds a transient.
// Transients a search took in run ci-8de59d3-2026-12-20 (10.7 over all tables of the CI flow), rounded
// up; a count uses it only where no earlier run of the flow measured its own.
pub const SEARCH_TRANSIENTS: usize = 11;

// What a run's constraint tables spent: searches and their transients, and the check points of their
// final grids with the two-point transients that checking and refining them took.
#[derive(Clone, Debug, Default, PartialEq, serde::Serialize, Deserialize)]
pub struct Costs {
    pub run: String,
    pub searches: usize,
    pub search_runs: usize,
    pub checks: usize,
    pub check_runs: usize,
    pub reference_runs: usize,
    #[serde(default)]
    pub simulated: Option<usize>, // transients, the whole run's
    #[serde(default)]
    pub cached: Option<usize>,
    #[serde(default)]
    pub seconds: Option<u64>, // wall time
    #[serde(default)]
    pub workers: Option<usize>,
    #[serde(default)]
    pub inserted: Vec<Inserted>, // the most index values a table gained, by library and corner
}

// The most index values any setup or hold table gained on one axis, and any pulse-width table.
#[derive(Clone, Debug, Default, PartialEq, Eq, serde::Serialize, Deserialize)]
pub struct Inserted {
    pub library: String,
    pub corner: String,
    pub setup_hold: usize,
    pub pulse_width: usize,
}

impl Costs {
    pub fn of(run: &str, results: &[CellResult]) -> Costs {
        let mut costs = Costs {
            run: run.to_string(),
            ..Costs::default()
        };
        for refined in results
            .iter()
            .flat_map(|result| &result.constraints)
            .filter_map(|(_, refined)| refined.as_ref().ok())
        {
            costs.searches += refined.cost.searches;
            costs.search_runs += refined.cost.search_runs;
            costs.checks += refined.checked;
            costs.check_runs += refined.cost.check_runs;
            costs.reference_runs += refined.cost.reference_runs;
        }
        for result in results {
            let at = match costs
                .inserted
                .iter()
                .position(|held| held.library == result.library && held.corner == result.corner)
            {
                Some(at) => at,
                None => {
                    costs.inserted.push(Inserted {
                        library: result.library.clone(),
                        corner: result.corner.clone(),
                        ..Inserted::default()
                    });
                    costs.inserted.len() - 1
                }
            };
            for (check, refined) in &result.constraints {
                let Ok(refined) = refined else { continue };
                let held = &mut costs.inserted[at];
                if check.is_pulse() {
                    held.pulse_width = held.pulse_width.max(refined.inserted_1);
                } else {
                    held.setup_hold = held
                        .setup_hold
                        .max(refined.inserted_1)
                        .max(refined.inserted_2);
                }
            }
        }
        costs
    }

    pub fn per_search(&self) -> f64 {
        if self.searches == 0 {
            SEARCH_TRANSIENTS as f64
        } else {
            self.search_runs as f64 / self.searches as f64
        }
    }

    pub fn per_check(&self) -> f64 {
        if self.checks == 0 {
            2.0
        } else {
            self.check_runs as f64 / self.checks as f64
        }
    }

    // The costs of the newest run of a flow that measured constraint tables, from build/runs/RUN/costs.json.
    pub fn last(root: &Path, flow: &str) -> Result<Option<Costs>> {
        let runs = root.join("build/runs");
        let Ok(folders) = std::fs::read_dir(&runs) else {
            return Ok(None);
        };
        let mut newest: Option<(std::time::SystemTime, PathBuf)> = None;
        for folder in folders {
            let path = folder?.path().join("costs.json");
            let named = path
                .parent()
                .and_then(|folder| folder.file_name())
                .and_then(|name| name.to_str())
                .is_some_and(|name| name.starts_with(&format!("{flow}-")));
            if !named || !path.is_file() {
                continue;
            }
            let written = std::fs::metadata(&path)?.modified()?;
            if newest.as_ref().is_none_or(|(time, _)| written > *time) {
                newest = Some((written, path));
            }
        }
        let Some((_, path)) = newest else {
            return Ok(None);
        };
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read {}", path.display()))?;
        let costs: Costs = serde_json::from_str(&text).with_context(|| {
            format!(
                "cannot read {}; remove it or run the flow again",
                path.display()
            )
        })?;
        Ok(Some(costs).filter(|costs| costs.searches > 0))
    }

    // The count's line on where its figures come from.
    pub fn source(costs: Option<&Costs>) -> String {
        match costs {
            Some(costs) => format!("constraint searches counted at {:.1} transients and check points at {:.1}, as run {} measured them", costs.per_search(), costs.per_check(), costs.run),
            None => format!("constraint searches counted at {SEARCH_TRANSIENTS} transients and check points at 2, since no earlier run of the flow measured them"),
        }
    }
}

// Check points of a grid of n1 x n2: one in each cell and one in each interval of the border, or two
// in each interval of a grid of one column.
fn check_count(n1: usize, n2: usize) -> usize {
    if n2 > 1 {
        (n1 - 1) * (n2 - 1) + 2 * (n1 - 1) + 2 * (n2 - 1)
    } else {
        2 * (n1 - 1)
    }
}

// A constraint table of n1 x n2 entries: a search an entry, an ample run a row, and its check points.
fn constraint_transients(n1: usize, n2: usize, costs: Option<&Costs>) -> usize {
    let (per_search, per_check) = match costs {
        Some(costs) => (costs.per_search(), costs.per_check()),
        None => (SEARCH_TRANSIENTS as f64, 2.0),
    };
    ((n1 * n2) as f64 * per_search + n1 as f64 + check_count(n1, n2) as f64 * per_check).ceil()
        as usize
}

pub fn count(
    flow: &Flow,
    description: &Description,
    corners: &[CornerData],
    parts: &[Part],
    filters: &[String],
    costs: Option<&Costs>,
) -> Result<Vec<(String, String, String, usize)>> {
    let method = &flow.method;
    let mut rows = Vec::new();
    for part in parts {
        let cell = description.cell(&part.cell)?;
        let full = description.full_name(cell);
        let corner = corner_of(corners, part)?;
        let grids = grids(&corner.library, &corner.header, cell, &full)?;
        let work = Work::of(cell, filters)?;
        let mut row = |kind: String, number: usize| {
            rows.push((full.clone(), corner.name.clone(), kind, number))
        };
        row("settling".to_string(), settling::count(cell)?);

        if !work.delays.is_empty() {
            let (mut before, mut most) = (0, 0);
            for arc in &work.delays {
                let (slews, loads) = grids.delay_grid(arc)?;
                let (n1, n2, states) = (slews.len(), loads.len(), arc.states.len());
                before += states * (n1 * n2 + (n1 - 1) * (n2 - 1) + method.delay_unseen);
                most += states
                    * ((n1 + method.delay_inserts) * (n2 + method.delay_inserts) * 4
                        + method.delay_unseen);
            }
            row("delay and slew, before insertion".to_string(), before);
            row("delay and slew, at most".to_string(), most);
        }

        if !work.checks.is_empty() {
            let plans = constraint::plans(cell)?;
            // Each side state of an entry may need a search of its own, so every state counts as one.
            let tables = work.checks.iter().filter(|check| !check.is_pulse()).count();
            let states: usize = work
                .checks
                .iter()
                .filter(|check| !check.is_pulse())
                .map(|check| plans.states(*check).len())
                .sum();
            if tables > 0 {
                let (c1, c2) = (grids.clock_slews.len(), grids.constrained_slews.len());
                let label = if states == tables {
                    format!("{tables} tables")
                } else {
                    format!("{tables} tables, {states} searches an entry")
                };
                row(
                    format!("setup and hold, {label}, before insertion"),
                    states * constraint_transients(c1, c2, costs),
                );
                let (i1, i2) = (
                    c1 + method.constraint_inserts,
                    c2 + method.constraint_inserts,
                );
                row(
                    format!("setup and hold, {label}, at most"),
                    states * constraint_transients(i1, i2, costs),
                );
            }
            let searches: usize = work
                .checks
                .iter()
                .filter(|check| check.is_pulse())
                .map(|check| plans.states(*check).len())
                .sum();
            if searches > 0 {
                let p1 = grids.pulse_slews.len();
                row(
                    format!("pulse width, {searches} searches an entry, before insertion"),
                    searches * constraint_transients(p1, 1, costs),
                );
                row(
                    format!("pulse width, {searches} searches an entry, at most"),
                    searches * constraint_transients(p1 + method.pulse_inserts, 1, costs),
                );
            }
        }
        if !work.pins.is_empty() {
            row(
                "capacitance".to_string(),
                work.pins.len() * (1 << (cell.inputs.len() - 1)),
            );
        }
        if work.leakage {
            row("leakage".to_string(), statics::leak_state_count(cell)?);
        }
    }
    Ok(rows)
}

// The count as a table whose columns are as wide as their longest entry.
pub fn count_table(
    rows: &[(String, String, String, usize)],
    expected: usize,
    most: usize,
) -> String {
    let mut lines: Vec<[String; 4]> = vec![[
        "cell".into(),
        "corner".into(),
        "job type".into(),
        "transients".into(),
    ]];
    lines.extend(rows.iter().map(|(cell, corner, kind, number)| {
        [
            cell.clone(),
            corner.clone(),
            kind.clone(),
            number.to_string(),
        ]
    }));
    lines.push([
        "total before insertion".into(),
        String::new(),
        String::new(),
        expected.to_string(),
    ]);
    lines.push([
        "total at most".into(),
        String::new(),
        String::new(),
        most.to_string(),
    ]);
    let width = |column: usize| {
        lines
            .iter()
            .map(|line| line[column].chars().count())
            .max()
            .unwrap_or(0)
    };
    let (cell, corner, kind, number) = (width(0), width(1), width(2), width(3));
    lines
        .iter()
        .map(|line| {
            format!(
                "{:<cell$}  {:<corner$}  {:<kind$}  {:>number$}\n",
                line[0], line[1], line[2], line[3]
            )
        })
        .collect()
}

pub fn run(options: &Options) -> Result<()> {
    let flow = Flow::read(options.flow.as_deref())?;
    let description = Description::for_kit(&flow.kit)?;
    let method = flow.method.clone();

    let parts = select(&flow, &description, &options.cells, &options.corners)?;
    let parts = apply_arcs(&description, parts, &options.arcs)?;
    if parts.is_empty() {
        bail!(
            "--arc {} names nothing of the selected cells",
            options.arcs.join(",")
        );
    }
    let corners_selected = corners_of(&parts);

    eprintln!(
        "reading {} shipped corner(s) for their headers and index grids",
        corners_selected.len()
    );
    let corners = read_corners(&description, &corners_selected)?;

    let root = std::env::current_dir()?;
    let costs = Costs::last(&root, &flow.name)?;
    let rows = count(
        &flow,
        &description,
        &corners,
        &parts,
        &options.arcs,
        costs.as_ref(),
    )?;
    println!("{}", Costs::source(costs.as_ref()));
    let expected: usize = rows
        .iter()
        .filter(|row| !row.2.contains("at most"))
        .map(|row| row.3)
        .sum();
    let most: usize = rows
        .iter()
        .filter(|row| !row.2.contains("before insertion"))
        .map(|row| row.3)
        .sum();
    print!("{}", count_table(&rows, expected, most));
    if options.count {
        return Ok(());
    }

    // A filtered run merges into the libraries it rewrites, so they are read before anything runs.
    let partial = !options.arcs.is_empty() || !options.cells.is_empty();
    let mut previous: BTreeMap<(String, String), Earlier> = BTreeMap::new();
    if partial {
        previous = earlier_libraries(&root, &flow, &description, &parts, &options.arcs)?;
    }

    let started = std::time::Instant::now();
    let engine = Engine::start(
        &flow,
        &description,
        &corners,
        &parts,
        options.jobs,
        &root,
        &std::env::current_exe()?,
    )?;
    let (sim, run, run_dir) = (&engine.sim, &engine.run, &engine.run_dir);
    sim.show_progress(Progress::new(
        expected,
        Some(most),
        std::io::IsTerminal::is_terminal(&std::io::stderr()),
    )?)?;
    if let Some(costs) = &costs {
        sim.set_search_transients(costs.per_search().ceil() as usize);
    }
    let engine = &engine;
    let lef = cells::expand(&description.kit.lef)?;

    // CHARACTERISE EVERY CELL AT EVERY CORNER
    let results: Vec<CellResult> = std::thread::scope(|scope| {
        let mut handles = Vec::new();
        for part in &parts {
            let corner = corner_of(&corners, part)?;
            let description = &description;
            let method = &method;
            let lef = &lef;
            let arcs = &options.arcs;
            handles.push(scope.spawn(move || -> Result<CellResult> {
                let cell = description.cell(&part.cell)?;
                let context = engine.context(corner, description, cell, method)?;
                let area = cells::lef_area(lef, &context.full_name)?;
                characterize_cell(&context, &part.library, arcs, area)
            }));
        }
        handles
            .into_iter()
            .map(|handle| {
                handle
                    .join()
                    .map_err(|_| anyhow!("characterisation thread panicked"))?
            })
            .collect::<Result<Vec<_>>>()
    })?;
    sim.finish_progress();

    // LIBRARIES AND THE RUN'S RECORD
    let liberty_dir = root.join("build/liberty");
    std::fs::create_dir_all(&liberty_dir)?;
    let mut misses = Vec::new();
    for library in &flow.libraries {
        for corner in corners.iter().filter(|corner| {
            parts
                .iter()
                .any(|part| part.library == library.name && part.corner == corner.name)
        }) {
            let at_corner: Vec<&CellResult> = results
                .iter()
                .filter(|result| result.library == library.name && result.corner == corner.name)
                .collect();
            let conditions = conditions(corner, &method)?;
            let path = liberty_path(&root, &library.name, &corner.name);
            let earlier = previous.get(&(library.name.clone(), corner.name.clone()));
            let (written, corner_misses) = write::library(
                &library.name,
                &conditions,
                &description,
                &library.cells,
                &at_corner,
                earlier.map(|earlier| &earlier.library),
            )?;
            misses.extend(corner_misses);
            let runs = write::cell_runs_after(
                &written,
                &description,
                &at_corner,
                run,
                earlier
                    .map(|earlier| earlier.runs.as_slice())
                    .unwrap_or(&[]),
            )?;
            std::fs::write(&path, write::library_text(&written, &runs)?)
                .with_context(|| format!("cannot write {}", path.display()))?;
            eprintln!("wrote {}", path.display());
        }
    }
    let mut record = write::record(run, &description, &results, &misses, &method)?;
    let elapsed = started.elapsed().as_secs();
    let simulated = sim.runs.load(std::sync::atomic::Ordering::Relaxed);
    let cached = sim.hits.load(std::sync::atomic::Ordering::Relaxed);
    record.push_str(&format!(
        "\nThe run simulated {simulated} transients and took {cached} from the cache, with {} bench loads, in {} min {} s on {} workers.\n",
        sim.pool.loads(),
        elapsed / 60,
        elapsed % 60,
        engine.workers
    ));
    std::fs::write(run_dir.join("summary.md"), &record)?;
    let costs = Costs {
        simulated: Some(simulated),
        cached: Some(cached),
        seconds: Some(elapsed),
        workers: Some(engine.workers),
        ..Costs::of(run, &results)
    };
    std::fs::write(
        run_dir.join("costs.json"),
        serde_json::to_string_pretty(&costs)?,
    )?;

    // Each table's refinement, step by step, beside the summary.
    let logs = run_dir.join("tables");
    std::fs::create_dir_all(&logs)?;
    for result in &results {
        let plans = if result.constraints.is_empty() {
            None
        } else {
            Some(constraint::plans(description.cell(&result.cell)?)?)
        };
        let tables = result
            .delays
            .iter()
            .map(|found| (found.arc.label(), &found.refined))
            .chain(result.constraints.iter().filter_map(|(check, refined)| {
                plans
                    .as_ref()
                    .map(|plans| (plans.name(*check).replace('/', "__"), refined))
            }));
        for (name, refined) in tables {
            let text = match refined {
                Ok(refined) => format!(
                    "index_1 {:?}\nindex_2 {:?}\n{}\n",
                    refined.index_1,
                    refined.index_2,
                    refined.log.join("\n")
                ),
                Err(error) => format!("failed: {error:#}\n"),
            };
            let path = logs.join(format!("{}__{}__{name}.log", result.cell, result.corner));
            std::fs::write(&path, text)
                .with_context(|| format!("cannot write {}", path.display()))?;
        }
    }
    let listing = misses.join("\n") + if misses.is_empty() { "" } else { "\n" };
    std::fs::write(run_dir.join("misses.txt"), &listing)?;

    // Only a whole run of the flow starts the left-out list; a narrower one keeps it current.
    let left_out = liberty_dir.join("left_out.txt");
    if !partial && options.corners.is_empty() {
        std::fs::write(&left_out, &listing)?;
    } else if left_out.is_file() {
        renew_left_out(
            &left_out,
            &measured_slots(&description, &parts, &options.arcs)?,
            &misses,
        )?;
    }
    println!("{record}");
    println!(
        "run {run}: {} transients simulated, {} taken from the cache, {} bench loads; record {}; cache {} bytes",
        sim.runs.load(std::sync::atomic::Ordering::Relaxed),
        sim.hits.load(std::sync::atomic::Ordering::Relaxed),
        sim.pool.loads(),
        run_dir.join("summary.md").strip_prefix(&root).unwrap_or(&run_dir.join("summary.md")).display(),
        cache::size(&root.join("build/cache"))?
    );
    Ok(())
}

// A library that a filtered run merges into, with the runs each of its cells names.
pub struct Earlier {
    pub library: Group,
    pub runs: Vec<(String, Vec<String>)>,
}

// The libraries a filtered run merges into. Each must exist and hold every group that the run leaves
// to it, since the run rewrites only what it measures and copies the rest, and every cell that it
// keeps in whole or in part must name the runs that measured it.
pub fn earlier_libraries(
    root: &Path,
    flow: &Flow,
    description: &Description,
    parts: &[Part],
    arcs: &[String],
) -> Result<BTreeMap<(String, String), Earlier>> {
    let mut found = BTreeMap::new();
    for library in &flow.libraries {
        let ours: Vec<Part> = parts
            .iter()
            .filter(|part| part.library == library.name)
            .cloned()
            .collect();
        for corner in corners_of(&ours) {
            let path = liberty_path(root, &library.name, &corner);
            let shown = path
                .strip_prefix(root)
                .unwrap_or(&path)
                .display()
                .to_string();
            let measured: Vec<(String, Work)> = ours
                .iter()
                .filter(|part| part.corner == corner)
                .map(|part| {
                    Ok((
                        part.cell.clone(),
                        Work::of(description.cell(&part.cell)?, arcs)?,
                    ))
                })
                .collect::<Result<_>>()?;

            // A run that measures the whole library needs none before it.
            if !path.is_file() {
                if write::unheld(
                    description,
                    &library.cells,
                    &measured,
                    &Group::new("library", Vec::new()),
                )?
                .is_empty()
                {
                    continue;
                }
                bail!("{shown} is not written yet, and a run filtered by --cell or --arc only rewrites part of a library: a whole run of library {} at {corner} (--corner {corner} without --cell or --arc) writes it first", library.name);
            }
            let earlier = earlier_library(&path, &library.name, &corner)?;
            let lacking = write::unheld(description, &library.cells, &measured, &earlier)?;
            if !lacking.is_empty() {
                bail!("{shown} lacks what this filtered run would keep from it: {}; add them to --cell and --arc, or run the whole library at {corner}", lacking.join(", "));
            }
            let runs = write::runs_as_written(&path)?;
            let mut unnamed = Vec::new();
            for (name, named) in &runs {
                let mut whole = false;
                for (short, work) in &measured {
                    let cell = description.cell(short)?;
                    whole |= description.full_name(cell) == *name && work.is_whole(cell)?;
                }
                if !whole && named.is_empty() {
                    unnamed.push(name.clone());
                }
            }
            if !unnamed.is_empty() {
                bail!("{shown} names no run for {}, which this filtered run would keep in whole or in part; a whole run of library {} at {corner} (--corner {corner} without --cell or --arc) writes it with the run of every cell", unnamed.join(", "), library.name);
            }
            found.insert(
                (library.name.clone(), corner),
                Earlier {
                    library: earlier,
                    runs,
                },
            );
        }
    }
    Ok(found)
}

// A library that a filtered run rewrites must read cleanly and be the one of its name and corner.
pub fn earlier_library(path: &Path, library: &str, corner: &str) -> Result<Group> {
    let group = liberty::parse_file(path).with_context(|| format!("the earlier library {} that this filtered run merges into cannot be read; remove it or run the whole library", path.display()))?;
    let expected = format!("{library}__{corner}");
    if group.kind != "library" || group.name() != Some(expected.as_str()) {
        bail!("{} holds {} where library (\"{expected}\") was expected; remove it or run the whole library", path.display(), group.title());
    }
    Ok(group)
}

pub struct Engine {
    pub sim: Simulator,
    pub workers: usize,
    pub benches: BTreeMap<(String, String), Arc<Bench>>,
    pub run: String,
    pub run_dir: PathBuf,
}

impl Engine {
    // Each command is a run of its own, with its workers' folders under build/runs/RUN.
    pub fn start(
        flow: &Flow,
        description: &Description,
        corners: &[CornerData],
        parts: &[Part],
        jobs: Option<usize>,
        root: &Path,
        exe: &Path,
    ) -> Result<Engine> {
        let method = &flow.method;
        let (run, run_dir) = new_run(root, &flow.name)?;
        let command: Vec<String> = std::env::args().collect();
        std::fs::write(run_dir.join("command.txt"), command.join(" ") + "\n")
            .with_context(|| format!("cannot write {}", run_dir.join("command.txt").display()))?;
        let version = std::process::Command::new(exe)
            .args(["worker", "--version-only"])
            .output()
            .context("cannot ask libngspice for its version")?;
        if !version.status.success() {
            bail!(
                "libngspice did not start: {}",
                String::from_utf8_lossy(&version.stderr).trim()
            );
        }
        let version = String::from_utf8_lossy(&version.stdout).trim().to_string();
        let workers = jobs.unwrap_or_else(|| {
            std::thread::available_parallelism()
                .map(|count| count.get())
                .unwrap_or(1)
        });
        eprintln!("run {run}: {workers} worker(s), {version}, cache build/cache");
        let pool = Pool::new(exe, &run_dir, workers, method.replacements)?;
        let cache = Cache::new(&root.join("build/cache"), &version)?;
        let sim = Simulator::new(pool, cache);

        // BENCHES, ONE A CELL AND PROCESS
        let models = cells::expand(&description.kit.models)?;
        let netlist_path = cells::expand(&description.kit.netlist)?;
        let mut benches: BTreeMap<(String, String), Arc<Bench>> = BTreeMap::new();
        let mut model_hashes: BTreeMap<String, String> = BTreeMap::new();
        for corner in corners {
            let process = cells::process_of(&corner.name)?.to_string();
            if !model_hashes.contains_key(&process) {
                let files = netlist::model_files(&models, &process)?;
                model_hashes.insert(process.clone(), netlist::hash_files(&files)?);
            }
            for name in cells_of(parts).iter().filter(|name| {
                parts
                    .iter()
                    .any(|part| &part.cell == *name && part.corner == corner.name)
            }) {
                let cell = description.cell(name)?;
                let key = (cell.name.clone(), process.clone());
                if benches.contains_key(&key) {
                    continue;
                }
                let subckt = netlist::read_subckt(&netlist_path, &description.full_name(cell))?;
                let vdd = conditions(corner, method)?.vdd;
                let input = BenchInput {
                    subckt: &subckt,
                    inputs: &cell.inputs,
                    outputs: &cell.outputs,
                    models: &models,
                    process: &process,
                    model_hash: &model_hashes[&process],
                    vdd,
                    options: &method.spice_options,
                };
                benches.insert(
                    key,
                    Arc::new(bench::build(&input, &run_dir.join("benches"))?),
                );
            }
        }
        Ok(Engine {
            sim,
            workers,
            benches,
            run,
            run_dir,
        })
    }

    pub fn context<'a>(
        &'a self,
        corner: &CornerData,
        description: &Description,
        cell: &'a Cell,
        method: &'a Method,
    ) -> Result<Context<'a>> {
        let full_name = description.full_name(cell);
        let process = cells::process_of(&corner.name)?.to_string();
        let bench = self
            .benches
            .get(&(cell.name.clone(), process.clone()))
            .ok_or_else(|| anyhow!("no bench was built for {} at process {process}", cell.name))?;
        let mut context = Context {
            sim: &self.sim,
            bench: Arc::clone(bench),
            cell,
            full_name: full_name.clone(),
            conditions: conditions(corner, method)?,
            method,
            grids: grids(&corner.library, &corner.header, cell, &full_name)?,
            settling: settling::Settling::probe(),
        };
        context.settling = settling::measure(&context)?;
        Ok(context)
    }
}

// A part whose thread panicked stays in the record as a failure, so it is listed and never dropped.
fn joined<T>(outcome: std::thread::Result<Result<T>>, what: &str) -> Result<T> {
    outcome.unwrap_or_else(|_| Err(anyhow!("{what}: measurement thread panicked")))
}

pub fn characterize_cell(
    context: &Context,
    library: &str,
    arcs: &[String],
    area: f64,
) -> Result<CellResult> {
    let cell = context.cell;
    let method = context.method;
    let mut result = CellResult {
        library: library.to_string(),
        cell: cell.name.clone(),
        full_name: context.full_name.clone(),
        corner: context.conditions.corner.clone(),
        area,
        delays: Vec::new(),
        constraints: Vec::new(),
        capacitance: Vec::new(),
        leakage: None,
        settling: context.settling.describe(),
    };
    let Work {
        delays: delay_arcs,
        checks,
        pins,
        leakage,
    } = Work::of(cell, arcs)?;

    std::thread::scope(|scope| {
        let delay_handles: Vec<_> = delay_arcs
            .iter()
            .map(|arc| {
                scope.spawn(move || {
                    let behaviour = delay::simulate_behaviour(context, arc);
                    let evaluator = delay::DelayEvaluator { context, arc };
                    let bound = Bound {
                        relative: method.delay_bound_relative,
                        absolute: method.delay_bound_absolute,
                    };
                    let limits = Limits {
                        inserts_1: method.delay_inserts,
                        inserts_2: method.delay_inserts,
                        unseen: method.delay_unseen,
                        seed: method.seed,
                        rounds: method.rounds,
                        probe_share: method.probe_share,
                    };
                    let (slews, loads) = context.grids.delay_grid(arc)?;
                    Ok((
                        behaviour,
                        refine::refine(slews, loads, 4, bound, limits, true, &evaluator),
                    ))
                })
            })
            .collect();
        let constraint_handles: Vec<_> = checks
            .iter()
            .map(|&check| {
                scope.spawn(move || {
                    let evaluator = constraint::ConstraintEvaluator::new(context, check)?;
                    let bound = Bound {
                        relative: 0.0,
                        absolute: method.constraint_bound,
                    };
                    let (index_1, index_2, inserts_2) = if check.is_pulse() {
                        (
                            context.grids.pulse_slews.clone(),
                            vec![context.grids.constrained_fastest],
                            0,
                        )
                    } else {
                        (
                            context.grids.clock_slews.clone(),
                            context.grids.constrained_slews.clone(),
                            method.constraint_inserts,
                        )
                    };
                    let inserts_1 = if check.is_pulse() {
                        method.pulse_inserts
                    } else {
                        method.constraint_inserts
                    };
                    // Checked at its check points, so unseen points, rounds and probe shares are the delay tables' only.
                    let limits = Limits {
                        inserts_1,
                        inserts_2,
                        unseen: 0,
                        seed: method.seed,
                        rounds: 0,
                        probe_share: 1.0,
                    };
                    let mut refined =
                        refine::refine(&index_1, &index_2, 1, bound, limits, false, &evaluator)?;
                    refined.cost = evaluator.cost();
                    Ok(refined)
                })
            })
            .collect();
        let capacitance_handles: Vec<_> = pins
            .iter()
            .map(|pin| scope.spawn(move || statics::capacitance(context, pin)))
            .collect();
        let leakage_handle = if leakage {
            Some(scope.spawn(|| statics::leakage(context)))
        } else {
            None
        };

        for (arc, handle) in delay_arcs.iter().zip(delay_handles) {
            let (behaviour, refined) = match joined(handle.join(), &arc.label()) {
                Ok(found) => found,
                Err(error) => (Err(anyhow!("{error:#}")), Err(error)),
            };
            result.delays.push(DelayResult {
                arc: arc.clone(),
                behaviour,
                refined,
            });
        }
        for (check, handle) in checks.iter().zip(constraint_handles) {
            result
                .constraints
                .push((*check, joined(handle.join(), &format!("{check:?}"))));
        }
        for (pin, handle) in pins.iter().zip(capacitance_handles) {
            result
                .capacitance
                .push((pin.to_string(), joined(handle.join(), pin)));
        }
        if let Some(handle) = leakage_handle {
            result.leakage = Some(joined(handle.join(), "leakage"));
        }
    });
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn options(flow: &str) -> Options {
        Options {
            flow: Some(PathBuf::from(flow)),
            cells: Vec::new(),
            corners: Vec::new(),
            arcs: Vec::new(),
            jobs: Some(1),
            count: true,
        }
    }

    #[test]
    fn flow_on_a_wrong_kit_fails_clearly() {
        let error = format!(
            "{:#}",
            run(&options("tests/cases/flows/nokit.toml")).unwrap_err()
        );
        assert!(error.contains("unknown kit 'nokit'"), "{error}");
    }

    #[test]
    fn flow_on_an_unshipped_corner_fails_clearly() {
        let error = format!(
            "{:#}",
            run(&options("tests/cases/flows/unshipped_corner.toml")).unwrap_err()
        );
        assert!(error.contains("ships no corner 'tt_070C_1v70'"), "{error}");
    }

    #[test]
    fn garbled_or_missing_flow_fails_with_its_path() {
        let error = format!(
            "{:#}",
            Flow::read(Some(Path::new("tests/cases/flows/garbled.toml"))).unwrap_err()
        );
        assert!(error.contains("tests/cases/flows/garbled.toml"), "{error}");
        let error = format!(
            "{:#}",
            Flow::read(Some(Path::new("tests/cases/flows/absent.toml"))).unwrap_err()
        );
        assert!(error.contains("absent.toml"), "{error}");
    }

    #[test]
    fn flow_with_a_part_in_two_libraries_fails() {
        let error = format!(
            "{:#}",
            Flow::read(Some(Path::new("tests/cases/flows/twice.toml"))).unwrap_err()
        );
        assert!(
            error.contains("dlclkp_1 at tt_025C_1v80 is in two libraries"),
            "{error}"
        );
    }

    #[test]
    fn ci_flow_writes_two_libraries() {
        let flow = Flow::read(None).unwrap();
        let names: Vec<&str> = flow
            .libraries
            .iter()
            .map(|library| library.name.as_str())
            .collect();
        assert_eq!(names, ["ogrin", "ogrin_seq"]);
        let parts = flow.parts();
        assert_eq!(parts.len(), 8);
        assert!(parts.contains(&Part {
            library: "ogrin_seq".into(),
            cell: "dlxbn_2".into(),
            corner: "tt_025C_1v80".into()
        }));
        assert_eq!(
            liberty_path(Path::new("/r"), "ogrin_seq", "tt_025C_1v80"),
            Path::new("/r/build/liberty/ogrin_seq__tt_025C_1v80.lib")
        );
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let latches = select(&flow, &description, &["dlxtp_1".to_string()], &[]).unwrap();
        assert_eq!(
            latches,
            vec![Part {
                library: "ogrin_seq".into(),
                cell: "dlxtp_1".into(),
                corner: "tt_025C_1v80".into()
            }]
        );
        assert!(select(
            &flow,
            &description,
            &["dlxtp_1".to_string()],
            &["ff_n40C_1v95".to_string()]
        )
        .is_err());
    }

    // Every name is checked before the kit is read or a worker starts, so these runs (not counts) fail at once.
    #[test]
    fn unknown_names_fail_naming_the_valid_ones() {
        let mut wrong = options("flows/ci.toml");
        wrong.count = false;
        wrong.cells = vec!["clkinv_1".to_string()];
        wrong.arcs = vec!["BOGUS".to_string()];
        let error = format!("{:#}", run(&wrong).unwrap_err());
        assert_eq!(
            error,
            "unknown arc 'BOGUS': clkinv_1 takes delay, A-Y, capacitance, leakage"
        );
        wrong.arcs = vec!["setup".to_string()];
        assert_eq!(
            format!("{:#}", run(&wrong).unwrap_err()),
            "clkinv_1 has no arc 'setup'; it takes delay, A-Y, capacitance, leakage"
        );
        wrong.cells = vec!["clkinv_1".to_string(), "dlclkp_1".to_string()];
        wrong.arcs = vec!["D-Q".to_string()];
        assert_eq!(format!("{:#}", run(&wrong).unwrap_err()), "dlclkp_1, clkinv_1 have no arc 'D-Q'; they take delay, CLK-GCLK, setup, hold, pulse, capacitance, leakage, A-Y");
        wrong.cells = vec!["clkinv_1".to_string()];
        wrong.arcs = Vec::new();
        wrong.cells = vec!["clkinv_2".to_string()];
        assert_eq!(
            format!("{:#}", run(&wrong).unwrap_err()),
            "cell 'clkinv_2' is not in flow ci, which has dlclkp_1, clkinv_1, dlxtp_1, dlxbn_2"
        );
        wrong.cells = Vec::new();
        wrong.corners = vec!["tt_025C_1v8".to_string()];
        assert_eq!(format!("{:#}", run(&wrong).unwrap_err()), "corner 'tt_025C_1v8' is not in flow ci, which has tt_025C_1v80, tt_100C_1v80, ff_n40C_1v95");
    }

    #[test]
    fn arc_filters_are_case_blind_and_drop_untouched_parts() {
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts = select(&flow, &description, &[], &["tt_025C_1v80".to_string()]).unwrap();
        let kept = apply_arcs(&description, parts.clone(), &["clk-gclk".to_string()]).unwrap();
        assert_eq!(cells_of(&kept), ["dlclkp_1"]);
        let kept = apply_arcs(&description, parts.clone(), &["hold".to_string()]).unwrap();
        assert_eq!(cells_of(&kept), ["dlclkp_1", "dlxtp_1", "dlxbn_2"]);
        assert_eq!(apply_arcs(&description, parts, &[]).unwrap().len(), 4);
    }

    // --count honours --arc: the clock gate's CLK to GCLK arc alone is a part of its whole count.
    #[test]
    fn count_honours_the_arc_filter() {
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let corners = read_corners(&description, &["tt_025C_1v80".to_string()]).unwrap();
        let parts = select(
            &flow,
            &description,
            &["dlclkp_1".to_string()],
            &["tt_025C_1v80".to_string()],
        )
        .unwrap();
        let total = |filters: &[&str]| -> usize {
            let filters: Vec<String> = filters.iter().map(|filter| filter.to_string()).collect();
            count(&flow, &description, &corners, &parts, &filters, None)
                .unwrap()
                .iter()
                .filter(|row| !row.2.contains("at most"))
                .map(|row| row.3)
                .sum()
        };
        let (whole, clock, setup, leakage) = (
            total(&[]),
            total(&["CLK-GCLK"]),
            total(&["setup"]),
            total(&["leakage"]),
        );
        assert!(
            clock < whole && setup < whole && leakage < clock,
            "{whole} {clock} {setup} {leakage}"
        );
        assert_eq!(
            total(&[
                "CLK-GCLK",
                "setup",
                "hold",
                "pulse",
                "capacitance",
                "leakage"
            ]),
            whole
        );
        assert_eq!(total(&["delay"]), clock);
    }

    #[test]
    fn a_narrower_run_renews_only_its_own_lines_of_the_left_out_list() {
        let earlier = "c/tt/setup_rising/rise_constraint: left out, off by 4 ps\nc/tt/CLK-GCLK: failed, no crossing\nc/ff/setup_rising/rise_constraint: left out, off by 5 ps\n";
        let measured = vec![
            "c/tt/setup_rising/rise_constraint".to_string(),
            "c/tt/hold_rising/rise_constraint".to_string(),
        ];
        let misses = vec!["c/tt/hold_rising/rise_constraint: left out, off by 3.5 ps".to_string()];
        assert_eq!(merge_left_out(earlier, &measured, &misses), "c/tt/CLK-GCLK: failed, no crossing\nc/ff/setup_rising/rise_constraint: left out, off by 5 ps\nc/tt/hold_rising/rise_constraint: left out, off by 3.5 ps\n");
        assert_eq!(merge_left_out("", &measured, &[]), "");
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let gate = description.cell("dlclkp_1").unwrap();
        assert_eq!(
            Work::of(gate, &["setup".to_string(), "leakage".to_string()])
                .unwrap()
                .slots(gate)
                .unwrap(),
            [
                "GATE/setup_rising/rise_constraint",
                "GATE/setup_rising/fall_constraint",
                "leakage"
            ]
        );
        assert_eq!(
            Work::of(gate, &["capacitance".to_string()])
                .unwrap()
                .slots(gate)
                .unwrap(),
            ["capacitance/CLK", "capacitance/GATE"]
        );
    }

    // A stale line of a part the run measured goes, with or without a new miss; a line of a part it did
    // not run stays. The result must still read as a left-out list.
    #[test]
    fn a_partial_run_rewrites_the_left_out_list_for_what_it_ran() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let part = |cell: &str, corner: &str| Part {
            library: "ogrin".to_string(),
            cell: cell.to_string(),
            corner: corner.to_string(),
        };
        let stale = std::fs::read_to_string("tests/cases/left_out/stale.txt").unwrap();
        let kept = "sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/GATE/setup_rising/rise_constraint: left out, constraint off by 3.25 ps\n";
        let folder = std::env::temp_dir().join(format!("ogrin-left-out-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("left_out.txt");
        let renewed = |parts: &[Part], arcs: &[&str], misses: &[&str]| -> String {
            std::fs::write(&path, &stale).unwrap();
            let arcs: Vec<String> = arcs.iter().map(|arc| arc.to_string()).collect();
            let misses: Vec<String> = misses.iter().map(|miss| miss.to_string()).collect();
            renew_left_out(
                &path,
                &measured_slots(&description, parts, &arcs).unwrap(),
                &misses,
            )
            .unwrap();
            let text = std::fs::read_to_string(&path).unwrap();
            crate::pending::parse_left_out(&text, "left_out.txt").unwrap();
            text
        };

        // both parts with no misses, in either order
        let (gate, latch) = (
            part("dlclkp_1", "tt_025C_1v80"),
            part("dlxtp_1", "tt_025C_1v80"),
        );
        assert_eq!(renewed(&[gate.clone(), latch.clone()], &[], &[]), kept);
        assert_eq!(renewed(&[latch.clone(), gate.clone()], &[], &[]), kept);

        // one part, so the other's line stays
        let latch_line = "sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/D-Q: failed, no output edge\n";
        assert_eq!(
            renewed(&[gate.clone()], &[], &[]),
            format!("{latch_line}{kept}")
        );
        let gate_text = renewed(&[latch.clone()], &[], &[]);
        assert!(
            !gate_text.contains("dlxtp_1")
                && gate_text.contains("dlclkp_1/tt_025C_1v80/CLK-GCLK")
                && gate_text.ends_with(kept),
            "{gate_text}"
        );

        // a new miss replaces the old line of the same slot
        let miss = "sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/D-Q: left out, delay off by 2 ps";
        assert_eq!(
            renewed(&[gate.clone(), latch.clone()], &[], &[miss]),
            format!("{kept}{miss}\n")
        );
        assert_eq!(
            renewed(&[latch, gate], &[], &[miss]),
            format!("{kept}{miss}\n")
        );

        // an --arc filter renews only the slots it names
        let setup_only = renewed(&[part("dlclkp_1", "tt_025C_1v80")], &["setup"], &[]);
        assert!(
            setup_only.contains("dlclkp_1/tt_025C_1v80/CLK-GCLK")
                && !setup_only.contains("dlclkp_1/tt_025C_1v80/GATE/setup_rising"),
            "{setup_only}"
        );

        // the list ends up empty but present, and a missing one is an error
        let ff = renewed(
            &[
                part("dlclkp_1", "ff_n40C_1v95"),
                part("dlclkp_1", "tt_025C_1v80"),
                part("dlxtp_1", "tt_025C_1v80"),
            ],
            &[],
            &[],
        );
        assert_eq!(ff, "");
        assert!(crate::pending::parse_left_out(&ff, "left_out.txt")
            .unwrap()
            .is_empty());
        std::fs::remove_file(&path).unwrap();
        assert!(renew_left_out(&path, &[], &[])
            .unwrap_err()
            .to_string()
            .contains("cannot read"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    // --count takes its figures from the newest costs.json of the flow's runs, whatever their names.
    #[test]
    fn count_follows_the_last_run_of_the_flow() {
        let root = std::env::temp_dir().join(format!("ogrin-costs-{}", std::process::id()));
        let write = |run: &str, costs: &Costs| {
            std::fs::create_dir_all(root.join("build/runs").join(run)).unwrap();
            std::fs::write(
                root.join("build/runs").join(run).join("costs.json"),
                serde_json::to_string(costs).unwrap(),
            )
            .unwrap();
            std::thread::sleep(std::time::Duration::from_millis(20));
        };
        assert_eq!(Costs::last(&root, "ci").unwrap(), None);
        let cheap = Costs {
            run: "ci-bbbbbbb-2026-12-20-1".into(),
            searches: 100,
            search_runs: 500,
            checks: 50,
            check_runs: 90,
            reference_runs: 20,
            ..Costs::default()
        };
        let dear = Costs {
            run: "ci-aaaaaaa-2026-12-20-2".into(),
            searches: 100,
            search_runs: 900,
            checks: 50,
            check_runs: 120,
            reference_runs: 20,
            ..Costs::default()
        };
        write(&dear.run, &dear);
        write(&cheap.run, &cheap);
        write(
            "full-ccccccc-2026-12-20-1",
            &Costs {
                run: "full-ccccccc-2026-12-20-1".into(),
                searches: 10,
                search_runs: 300,
                checks: 5,
                check_runs: 10,
                reference_runs: 2,
                ..Costs::default()
            },
        );
        let last = Costs::last(&root, "ci").unwrap().unwrap();
        assert_eq!(last, cheap);
        assert_eq!((last.per_search(), last.per_check()), (5.0, 1.8));
        assert_eq!(Costs::source(Some(&last)), "constraint searches counted at 5.0 transients and check points at 1.8, as run ci-bbbbbbb-2026-12-20-1 measured them");

        // a 3 x 3 table: 9 searches, 3 ample runs and 12 check points
        assert_eq!(constraint_transients(3, 3, Some(&last)), 45 + 3 + 22);
        assert_eq!(constraint_transients(3, 3, None), 99 + 3 + 24);
        write(&dear.run, &dear);
        assert_eq!(Costs::last(&root, "ci").unwrap().unwrap(), dear);

        std::fs::write(
            root.join("build/runs").join(&dear.run).join("costs.json"),
            "{\"run\": 3",
        )
        .unwrap();
        assert!(format!("{:#}", Costs::last(&root, "ci").unwrap_err()).contains("costs.json"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    // The number column lines up whatever the length of a job type.
    #[test]
    fn count_columns_follow_the_longest_entry() {
        let rows = vec![
            (
                "sky130_fd_sc_hd__dlclkp_1".to_string(),
                "tt_025C_1v80".to_string(),
                "pulse width, 3 searches an entry, before insertion".to_string(),
                144,
            ),
            (
                "sky130_fd_sc_hd__clkinv_1".to_string(),
                "tt_025C_1v80".to_string(),
                "leakage".to_string(),
                2,
            ),
        ];
        let table = count_table(&rows, 146, 900);
        let ends: Vec<usize> = table
            .lines()
            .map(|line| line.trim_end().chars().count())
            .collect();
        assert!(ends.iter().all(|end| *end == ends[0]), "{table}");
        assert!(
            table
                .lines()
                .nth(1)
                .unwrap()
                .ends_with("before insertion         144"),
            "{table}"
        );
    }

    // Two runs of one flow on one commit and day keep two folders, and so two records.
    #[test]
    fn runs_of_one_day_keep_their_own_folders() {
        let root = std::env::temp_dir().join(format!("ogrin-runs-{}", std::process::id()));
        let (first, first_folder) = new_run(&root, "ci").unwrap();
        let (second, second_folder) = new_run(&root, "ci").unwrap();
        assert_ne!(first, second);
        assert!(
            first.ends_with("-1") && second.ends_with("-2"),
            "{first} {second}"
        );
        std::fs::write(first_folder.join("summary.md"), "first").unwrap();
        std::fs::write(second_folder.join("summary.md"), "second").unwrap();
        assert_eq!(
            std::fs::read_to_string(first_folder.join("summary.md")).unwrap(),
            "first"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // A filtered run reads the library it merges into before anything runs.
    #[test]
    fn corrupt_earlier_library_fails_before_the_run() {
        let error = format!(
            "{:#}",
            earlier_library(
                Path::new("tests/cases/liberty/garbled_missing_brace.lib"),
                "ogrin",
                "tt_025C_1v80"
            )
            .unwrap_err()
        );
        assert!(error.contains("the earlier library tests/cases/liberty/garbled_missing_brace.lib that this filtered run merges into cannot be read"), "{error}");
        let error = format!(
            "{:#}",
            earlier_library(
                Path::new("tests/cases/write/ogrin__tt_025C_1v80.lib"),
                "ogrin",
                "ff_n40C_1v95"
            )
            .unwrap_err()
        );
        assert!(
            error.contains("where library (\"ogrin__ff_n40C_1v95\") was expected"),
            "{error}"
        );
        assert!(earlier_library(
            Path::new("tests/cases/write/ogrin__tt_025C_1v80.lib"),
            "ogrin",
            "tt_025C_1v80"
        )
        .is_ok());
    }

    // A filtered run keeps cells of the earlier library only where that library names their runs.
    #[test]
    fn earlier_library_must_name_the_runs_of_what_is_kept() {
        let root = std::env::temp_dir().join(format!("ogrin-earlier-runs-{}", std::process::id()));
        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        let path = liberty_path(&root, "ogrin", "tt_025C_1v80");
        let sample = std::fs::read_to_string("tests/cases/write/ogrin__tt_025C_1v80.lib").unwrap();
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts = select(
            &flow,
            &description,
            &["clkinv_1".to_string()],
            &["tt_025C_1v80".to_string()],
        )
        .unwrap();

        std::fs::write(&path, &sample).unwrap();
        let error = format!(
            "{:#}",
            earlier_libraries(&root, &flow, &description, &parts, &[])
                .err()
                .unwrap()
        );
        assert!(
            error.contains(
                "names no run for sky130_fd_sc_hd__dlclkp_1, which this filtered run would keep"
            ),
            "{error}"
        );

        let gate = "    cell (\"sky130_fd_sc_hd__dlclkp_1\") {\n";
        std::fs::write(
            &path,
            sample.replace(
                gate,
                &format!("{gate}        /* measured by run ci-1c7692e-2026-12-20-1 */\n"),
            ),
        )
        .unwrap();
        let found = earlier_libraries(&root, &flow, &description, &parts, &[]).unwrap();
        let earlier = &found[&("ogrin".to_string(), "tt_025C_1v80".to_string())];
        assert_eq!(
            earlier.runs[0],
            (
                "sky130_fd_sc_hd__dlclkp_1".to_string(),
                vec!["ci-1c7692e-2026-12-20-1".to_string()]
            )
        );
        assert!(earlier.runs[1].1.is_empty());

        // The inverter's A to Y arc alone keeps the rest of a cell that names no run.
        let error = format!(
            "{:#}",
            earlier_libraries(&root, &flow, &description, &parts, &["A-Y".to_string()])
                .err()
                .unwrap()
        );
        assert!(
            error.contains("names no run for sky130_fd_sc_hd__clkinv_1,"),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn filters_outside_the_flow_fail() {
        let mut wrong = options("flows/ci.toml");
        wrong.corners = vec!["ss_100C_1v60".to_string()];
        assert!(format!("{:#}", run(&wrong).unwrap_err()).contains("not in flow ci"));
        let mut wrong = options("flows/ci.toml");
        wrong.cells = vec!["sdfxtp_1".to_string()];
        assert!(run(&wrong).is_err());
    }

    // A flow name starts every run name and folder, so an odd one fails before any worker starts.
    #[test]
    fn flow_names_are_checked_on_reading() {
        for (case, name) in [("spaced_name", "my flow"), ("dotted_name", "../../evil")] {
            let path = format!("tests/cases/flows/{case}.toml");
            let error = format!("{:#}", Flow::read(Some(Path::new(&path))).unwrap_err());
            assert_eq!(error, format!("{path}: flow name '{name}' must be letters, digits, _ and - only, since it starts every run name"));
            let mut attempt = options(&path);
            attempt.count = false;
            assert_eq!(format!("{:#}", run(&attempt).unwrap_err()), error);
        }
        assert_eq!(
            Flow::read(Some(Path::new("tests/cases/flows/solo_two.toml")))
                .unwrap()
                .name,
            "solo-two"
        );
    }

    #[test]
    fn a_cell_named_twice_in_one_library_says_so() {
        let error = format!(
            "{:#}",
            Flow::read(Some(Path::new("tests/cases/flows/named_twice.toml"))).unwrap_err()
        );
        assert!(
            error.ends_with("cell clkinv_1 is named twice in library mine"),
            "{error}"
        );
    }
}
