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
    pub screen: bool, // delay, slew, capacitance and leakage only, to build/screen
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
    #[serde(default)]
    pub cases: Vec<PathBuf>, // fixed cases that `ogrin pending` judges on the flow's libraries
    #[serde(default)]
    pub cache_limit_mb: Option<u64>, // bound on build/cache that `ogrin pending` holds the flow to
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

// WHERE A RUN WRITES
// A screening library holds the tables that decide a corner's kit median and nothing else, so it is
// kept apart from build/liberty, where every cell has had every table measured by some run.
pub const SCREEN_ARCS: [&str; 3] = ["delay", "capacitance", "leakage"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Target {
    Liberty,
    Screen,
}

impl Target {
    pub fn folder(self) -> &'static str {
        match self {
            Target::Liberty => "build/liberty",
            Target::Screen => "build/screen",
        }
    }

    pub fn library_path(self, root: &Path, library: &str, corner: &str) -> PathBuf {
        root.join(self.folder())
            .join(format!("{library}__{corner}.lib"))
    }

    pub fn left_out_path(self, root: &Path, library: &str, corner: &str) -> PathBuf {
        root.join(self.folder())
            .join(format!("{library}__{corner}.left_out.txt"))
    }

    // The --arc filters that make up a whole cell in this folder.
    pub fn scope(self) -> Vec<String> {
        match self {
            Target::Liberty => Vec::new(),
            Target::Screen => SCREEN_ARCS.iter().map(|arc| arc.to_string()).collect(),
        }
    }
}

pub fn liberty_path(root: &Path, library: &str, corner: &str) -> PathBuf {
    Target::Liberty.library_path(root, library, corner)
}

// What was left out of one library file, kept beside it and rewritten with it by any flow.
pub fn left_out_path(root: &Path, library: &str, corner: &str) -> PathBuf {
    Target::Liberty.left_out_path(root, library, corner)
}

pub fn screen_path(root: &Path, library: &str, corner: &str) -> PathBuf {
    Target::Screen.library_path(root, library, corner)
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
    pub probe_share: f64, // share of the bound that refinement probes and constraint quarter points hold to
    pub resolution: f64,  // seconds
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
            constraint_inserts: 12,
            pulse_inserts: 15,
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

    // Whether this is all a run can measure of the cell in its folder (`scope` as Target::scope gives
    // it), so that none of it is kept from an earlier file.
    pub fn is_whole(&self, cell: &Cell, scope: &[String]) -> Result<bool> {
        let whole = Work::of(cell, scope)?;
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

    // Every costs.json of the flow's own runs, newest first: by the date in the run name, then by when
    // the file was written, then by serial. A run name is matched by its parsed flow, never by prefix.
    pub fn of_flow(root: &Path, flow: &str) -> Result<Vec<Costs>> {
        let runs = root.join("build/runs");
        let Ok(folders) = std::fs::read_dir(&runs) else {
            return Ok(Vec::new());
        };
        let mut found = Vec::new();
        for folder in folders {
            let folder = folder?.path();
            let path = folder.join("costs.json");
            let Some(id) = folder
                .file_name()
                .and_then(|name| name.to_str())
                .and_then(RunId::parse)
            else {
                continue;
            };
            if id.flow != flow || !path.is_file() {
                continue;
            }
            let written = std::fs::metadata(&path)?.modified()?;
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("cannot read {}", path.display()))?;
            let costs: Costs = serde_json::from_str(&text).with_context(|| {
                format!(
                    "cannot read {}; remove it or run the flow again",
                    path.display()
                )
            })?;
            found.push(((id.date, written, id.serial), costs));
        }
        found.sort_by(|a, b| b.0.cmp(&a.0));
        Ok(found.into_iter().map(|(_, costs)| costs).collect())
    }

    // The newest run of the flow that measured constraint searches.
    pub fn last(root: &Path, flow: &str) -> Result<Option<Costs>> {
        Ok(Costs::of_flow(root, flow)?
            .into_iter()
            .find(|costs| costs.searches > 0))
    }

    // The audit's line on where its figures come from, all of one run.
    pub fn source(costs: Option<&Costs>) -> String {
        match costs {
            Some(costs) => format!("constraint searches counted at {:.1} transients and check points at {:.1}, as run {} measured them", costs.per_search(), costs.per_check(), costs.run),
            None => format!("constraint searches counted at {SEARCH_TRANSIENTS} transients and check points at 2, since no earlier run of the flow measured them"),
        }
    }
}

// A run name taken apart: FLOW-COMMIT-DATE-N, where the flow may hold dashes of its own.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RunId {
    pub flow: String,
    pub commit: String,
    pub date: String,
    pub serial: usize,
}

impl RunId {
    pub fn parse(run: &str) -> Option<RunId> {
        let digits = |word: &str, length: usize| {
            word.len() == length && word.chars().all(|c| c.is_ascii_digit())
        };
        let words: Vec<&str> = run.split('-').collect();
        let (serial, words) = words.split_last()?;
        if serial.is_empty() || !serial.chars().all(|c| c.is_ascii_digit()) {
            return None;
        }
        let (date, words) = match words {
            [rest @ .., "nodate"] => ("nodate".to_string(), rest),
            [rest @ .., year, month, day]
                if digits(year, 4) && digits(month, 2) && digits(day, 2) =>
            {
                (format!("{year}-{month}-{day}"), rest)
            }
            _ => return None,
        };
        let (commit, flow) = words.split_last()?;
        let flow = flow.join("-");
        let hex = commit.len() == 7 && commit.chars().all(|c| c.is_ascii_hexdigit());
        if flow.is_empty() || !(hex || *commit == "nocommit") {
            return None;
        }
        Some(RunId {
            flow,
            commit: commit.to_string(),
            date,
            serial: serial.parse().ok()?,
        })
    }
}

// One figure of the count, with the run that measured it; none where the default stands.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub value: f64,
    pub run: Option<String>,
}

impl Figure {
    fn describe(&self, what: &str, flow: &str) -> String {
        match &self.run {
            Some(run) => format!(
                "{:.1} transients a {what}, the mean of run {run}",
                self.value
            ),
            None => format!(
                "the default {} transients a {what}, since no run of flow {flow} measured one",
                self.value
            ),
        }
    }
}

// The mean costs a count is estimated at, each figure from the newest run of the flow that measured it.
#[derive(Clone, Debug, PartialEq)]
pub struct Estimate {
    pub search: Figure,
    pub check: Figure,
}

impl Default for Estimate {
    fn default() -> Self {
        Estimate {
            search: Figure {
                value: SEARCH_TRANSIENTS as f64,
                run: None,
            },
            check: Figure {
                value: 2.0,
                run: None,
            },
        }
    }
}

impl Estimate {
    pub fn newest(root: &Path, flow: &str) -> Result<Estimate> {
        let runs = Costs::of_flow(root, flow)?;
        let mut estimate = Estimate::default();
        if let Some(costs) = runs.iter().find(|costs| costs.searches > 0) {
            estimate.search = Figure {
                value: costs.per_search(),
                run: Some(costs.run.clone()),
            };
        }
        if let Some(costs) = runs.iter().find(|costs| costs.checks > 0) {
            estimate.check = Figure {
                value: costs.per_check(),
                run: Some(costs.run.clone()),
            };
        }
        Ok(estimate)
    }

    // The figures as the count and the run's summary name them, after "estimated at".
    pub fn source(&self, flow: &str) -> String {
        match (&self.search.run, &self.check.run) {
            (None, None) => format!(
                "the default costs, {} transients a constraint search and {} a check point, since no run of flow {flow} measured them",
                self.search.value, self.check.value
            ),
            (Some(search), Some(check)) if search == check => format!(
                "the mean costs of run {search}, {:.1} transients a constraint search and {:.1} a check point",
                self.search.value, self.check.value
            ),
            _ => format!(
                "{}, and {}",
                self.search.describe("constraint search", flow),
                self.check.describe("check point", flow)
            ),
        }
    }
}

// Check points of a grid of n1 x n2: the two quarter points of each cell and of each interval of the
// border, or of each interval of a grid of one column.
fn check_count(n1: usize, n2: usize) -> usize {
    if n2 > 1 {
        2 * (n1 - 1) * (n2 - 1) + 4 * (n1 - 1) + 4 * (n2 - 1)
    } else {
        2 * (n1 - 1)
    }
}

// A constraint table of n1 x n2 entries: a search an entry, an ample run a row, and its check points.
fn constraint_transients(n1: usize, n2: usize, estimate: &Estimate) -> usize {
    ((n1 * n2) as f64 * estimate.search.value
        + n1 as f64
        + check_count(n1, n2) as f64 * estimate.check.value)
        .ceil() as usize
}

// The two ends of the count: every table at its shipped grid, and every table grown by the most index
// values the method allows. Neither is a bound, since searches are counted at a mean.
pub const BEFORE: &str = "before insertion";
pub const MOST: &str = "with the most insertions";

// The transients of the rows at one end of the count.
pub fn total(rows: &[(String, String, String, usize)], end: &str) -> usize {
    let other = if end == BEFORE { MOST } else { BEFORE };
    rows.iter()
        .filter(|row| !row.2.ends_with(other))
        .map(|row| row.3)
        .sum()
}

pub fn count(
    flow: &Flow,
    description: &Description,
    corners: &[CornerData],
    parts: &[Part],
    filters: &[String],
    estimate: &Estimate,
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
            row(format!("delay and slew, {BEFORE}"), before);
            row(format!("delay and slew, {MOST}"), most);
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
                    format!("setup and hold, {label}, {BEFORE}"),
                    states * constraint_transients(c1, c2, estimate),
                );
                let (i1, i2) = (
                    c1 + method.constraint_inserts,
                    c2 + method.constraint_inserts,
                );
                row(
                    format!("setup and hold, {label}, {MOST}"),
                    states * constraint_transients(i1, i2, estimate),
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
                    format!("pulse width, {searches} searches an entry, {BEFORE}"),
                    searches * constraint_transients(p1, 1, estimate),
                );
                row(
                    format!("pulse width, {searches} searches an entry, {MOST}"),
                    searches * constraint_transients(p1 + method.pulse_inserts, 1, estimate),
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
        format!("estimated total {BEFORE}"),
        String::new(),
        String::new(),
        expected.to_string(),
    ]);
    lines.push([
        format!("estimated total {MOST}"),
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
    let target = if options.screen {
        Target::Screen
    } else {
        Target::Liberty
    };
    if options.screen && !options.arcs.is_empty() {
        bail!(
            "--screen measures {} of each cell and nothing else, so it takes no --arc",
            SCREEN_ARCS.join(", ")
        );
    }
    let arcs = if options.screen {
        target.scope()
    } else {
        options.arcs.clone()
    };

    let parts = select(&flow, &description, &options.cells, &options.corners)?;
    let parts = apply_arcs(&description, parts, &arcs)?;
    if parts.is_empty() {
        bail!(
            "--arc {} names nothing of the selected cells",
            arcs.join(",")
        );
    }
    let corners_selected = corners_of(&parts);

    eprintln!(
        "reading {} shipped corner(s) for their headers and index grids",
        corners_selected.len()
    );
    let corners = read_corners(&description, &corners_selected)?;

    let root = std::env::current_dir()?;
    let estimate = Estimate::newest(&root, &flow.name)?;
    let rows = count(&flow, &description, &corners, &parts, &arcs, &estimate)?;
    let (expected, most) = (total(&rows, BEFORE), total(&rows, MOST));
    if options.count {
        println!("estimated at {}", estimate.source(&flow.name));
        print!("{}", count_table(&rows, expected, most));
        return Ok(());
    }

    // CHECKS BEFORE ANY WORKER STARTS
    let writes = library_corners(&parts);
    refuse_foreign_cells(&root, target, &flow, &description, &writes)?;
    let partial = !arcs.is_empty() || !options.cells.is_empty();
    let mut previous: BTreeMap<(String, String), Earlier> = BTreeMap::new();
    if partial {
        previous = earlier_libraries(&root, target, &flow, &description, &parts, &arcs)?;
    }
    check_outputs(&root, target, &writes)?;
    println!("estimated at {}", estimate.source(&flow.name));
    print!("{}", count_table(&rows, expected, most));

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
    if estimate.search.run.is_some() {
        sim.set_search_transients(estimate.search.value.ceil() as usize);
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
            let arcs = &arcs;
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

    // LIBRARIES AND LEFT-OUT LISTS
    let mut files = Vec::new();
    let mut misses = Vec::new();
    for (library_name, corner_name) in &writes {
        let library = flow
            .libraries
            .iter()
            .find(|library| &library.name == library_name)
            .ok_or_else(|| anyhow!("library {library_name} is not in flow {}", flow.name))?;
        let corner = corners
            .iter()
            .find(|corner| &corner.name == corner_name)
            .ok_or_else(|| anyhow!("corner {corner_name} was not read"))?;
        let at_corner: Vec<&CellResult> = results
            .iter()
            .filter(|result| &result.library == library_name && &result.corner == corner_name)
            .collect();
        let here: Vec<Part> = parts
            .iter()
            .filter(|part| &part.library == library_name && &part.corner == corner_name)
            .cloned()
            .collect();
        let staged = stage_library(
            &root,
            target,
            library,
            &conditions(corner, &method)?,
            &description,
            &at_corner,
            previous.get(&(library_name.clone(), corner_name.clone())),
            &measured_slots(&description, &here, &arcs)?,
            run,
        )?;
        misses.extend(staged.misses);
        files.push(staged.library);
        files.push(staged.left_out);
    }

    // THE RUN'S RECORD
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
    record.push_str(&format!(
        "Its {} transients stand against the count's estimate of {expected} {BEFORE} and {most} {MOST}, made at {}.\n",
        simulated + cached,
        estimate.source(&flow.name)
    ));
    let costs = Costs {
        simulated: Some(simulated),
        cached: Some(cached),
        seconds: Some(elapsed),
        workers: Some(engine.workers),
        ..Costs::of(run, &results)
    };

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
    std::fs::write(run_dir.join("misses.txt"), listing(&misses))?;

    // The summary and costs go in before any library is renamed into place, so that every run a
    // library names has its record.
    place(&files, || {
        let summary = run_dir.join("summary.md");
        std::fs::write(&summary, &record)
            .with_context(|| format!("cannot write {}", summary.display()))?;
        let path = run_dir.join("costs.json");
        std::fs::write(&path, serde_json::to_string_pretty(&costs)?)
            .with_context(|| format!("cannot write {}", path.display()))
    })?;
    for (path, _) in &files {
        eprintln!(
            "wrote {}",
            path.strip_prefix(&root).unwrap_or(path).display()
        );
    }
    println!("{record}");
    println!(
        "run {run}: {simulated} transients simulated, {cached} taken from the cache, {} bench loads; record {}; cache {} bytes",
        sim.pool.loads(),
        run_dir.join("summary.md").strip_prefix(&root).unwrap_or(&run_dir.join("summary.md")).display(),
        cache::size(&root.join("build/cache"))?
    );
    Ok(())
}

// Each library and corner that a run writes, in the flow's order.
pub fn library_corners(parts: &[Part]) -> Vec<(String, String)> {
    let mut found: Vec<(String, String)> = Vec::new();
    for part in parts {
        let pair = (part.library.clone(), part.corner.clone());
        if !found.contains(&pair) {
            found.push(pair);
        }
    }
    found
}

// LEFT-OUT LISTS
// Lines as the list holds them, each ended by a newline.
pub fn listing(lines: &[String]) -> String {
    lines.iter().map(|line| format!("{line}\n")).collect()
}

// Every line of a library's list must be CELL/CORNER/SLOT: reason, for a cell of that library at its
// own corner.
pub fn check_left_out(text: &str, origin: &str, cells: &[String], corner: &str) -> Result<()> {
    for (index, line) in text.lines().enumerate() {
        let fields = line.split_once(": ").and_then(|(label, reason)| {
            let mut parts = label.splitn(3, '/');
            Some((parts.next()?, parts.next()?, parts.next()?, reason))
        });
        let fits = fields.is_some_and(|(cell, at, slot, reason)| {
            cells.iter().any(|name| name == cell)
                && at == corner
                && !slot.is_empty()
                && !reason.trim().is_empty()
        });
        if !fits {
            bail!(
                "{origin} line {}: '{line}' is not a line CELL/CORNER/SLOT: reason of a cell of this library at {corner}",
                index + 1
            );
        }
    }
    Ok(())
}

// One library file and its left-out list as a run writes them, with what was left out.
pub struct Staged {
    pub library: (PathBuf, String),
    pub left_out: (PathBuf, String),
    pub misses: Vec<String>,
}

// A library merged into an earlier file merges into its list too: the lines of what the run measured
// give way and every other line stays. Otherwise the list is rewritten whole.
pub fn stage_library(
    root: &Path,
    target: Target,
    library: &Library,
    conditions: &Conditions,
    description: &Description,
    results: &[&CellResult],
    earlier: Option<&Earlier>,
    measured: &[String],
    run: &str,
) -> Result<Staged> {
    let corner = &conditions.corner;
    let (written, misses) = write::library(
        &library.name,
        conditions,
        description,
        &library.cells,
        results,
        earlier.map(|earlier| &earlier.library),
    )?;
    let runs = write::cell_runs_after(
        &written,
        description,
        results,
        run,
        earlier
            .map(|earlier| earlier.runs.as_slice())
            .unwrap_or(&[]),
        &target.scope(),
    )?;
    let list = match earlier.and_then(|earlier| earlier.left_out.as_deref()) {
        Some(before) => merge_left_out(before, measured, &misses),
        None => listing(&misses),
    };
    let path = target.left_out_path(root, &library.name, corner);
    check_left_out(
        &list,
        &path.display().to_string(),
        &full_names(description, &library.cells)?,
        corner,
    )?;
    Ok(Staged {
        library: (
            target.library_path(root, &library.name, corner),
            write::library_text(&written, &runs)?,
        ),
        left_out: (path, list),
        misses,
    })
}

fn full_names(description: &Description, cells: &[String]) -> Result<Vec<String>> {
    cells
        .iter()
        .map(|short| Ok(description.full_name(description.cell(short)?)))
        .collect()
}

// Each file goes to a temporary beside it first. Once all are written, `between` runs, and only then
// are they renamed into place, so a failure up to that point leaves every earlier file as it was.
pub fn place(files: &[(PathBuf, String)], between: impl FnOnce() -> Result<()>) -> Result<()> {
    let mut temporaries: Vec<(PathBuf, &Path)> = Vec::new();
    let stage = || -> Result<()> {
        for (path, text) in files {
            let (Some(folder), Some(name)) = (path.parent(), path.file_name()) else {
                bail!("{} names no file in a folder", path.display());
            };
            std::fs::create_dir_all(folder)
                .with_context(|| format!("cannot create {}", folder.display()))?;
            let temporary = folder.join(format!(
                ".{}.{}.tmp",
                name.to_string_lossy(),
                std::process::id()
            ));
            std::fs::write(&temporary, text)
                .with_context(|| format!("cannot write {}", temporary.display()))?;
            temporaries.push((temporary, path));
        }
        between()
    };
    if let Err(error) = stage() {
        for (temporary, _) in &temporaries {
            std::fs::remove_file(temporary).ok();
        }
        return Err(error);
    }
    for (temporary, path) in &temporaries {
        std::fs::rename(temporary, path).with_context(|| {
            format!("cannot move {} to {}", temporary.display(), path.display())
        })?;
    }
    Ok(())
}

// OUTPUTS
// Every library file and list the run writes, and its run folder, must be writable before a worker
// starts, since a run that fails after its simulations has nothing to show for them.
pub fn check_outputs(root: &Path, target: Target, writes: &[(String, String)]) -> Result<()> {
    for (library, corner) in writes {
        writable_file(&target.library_path(root, library, corner))?;
        writable_file(&target.left_out_path(root, library, corner))?;
    }
    writable_folder(&root.join("build/runs"))
}

fn writable_file(path: &Path) -> Result<()> {
    if path.is_dir() {
        bail!(
            "{} is a folder where the run writes a file; remove it",
            path.display()
        );
    }
    if path.exists() {
        std::fs::OpenOptions::new()
            .append(true)
            .open(path)
            .with_context(|| format!("cannot write {}", path.display()))?;
    }
    let folder = path
        .parent()
        .ok_or_else(|| anyhow!("{} has no folder", path.display()))?;
    writable_folder(folder)
}

// A folder that does not exist yet must have a folder as its nearest existing ancestor, and that
// ancestor must take a new file.
fn writable_folder(folder: &Path) -> Result<()> {
    let mut existing = folder;
    while std::fs::symlink_metadata(existing).is_err() {
        existing = existing
            .parent()
            .ok_or_else(|| anyhow!("no part of {} exists", folder.display()))?;
    }
    if !existing.is_dir() {
        bail!(
            "{} is not a folder, so the run can not write {}",
            existing.display(),
            folder.display()
        );
    }
    let probe = existing.join(format!(".ogrin-probe-{}", std::process::id()));
    std::fs::write(&probe, "")
        .with_context(|| format!("cannot write in {}", existing.display()))?;
    std::fs::remove_file(&probe).with_context(|| format!("cannot remove {}", probe.display()))
}

// FOREIGN CELLS
// A run writes each library from its own flow's list of cells, so a file that holds another cell would
// lose it. Such a file is refused, naming the flows under flows/ that do name the cell there.
pub fn refuse_foreign_cells(
    root: &Path,
    target: Target,
    flow: &Flow,
    description: &Description,
    writes: &[(String, String)],
) -> Result<()> {
    for (library_name, corner) in writes {
        let Some(library) = flow
            .libraries
            .iter()
            .find(|library| &library.name == library_name)
        else {
            continue;
        };
        let path = target.library_path(root, library_name, corner);
        if !path.is_file() {
            continue;
        }
        let shown = path
            .strip_prefix(root)
            .unwrap_or(&path)
            .display()
            .to_string();
        let held = liberty::parse_file(&path).with_context(|| {
            format!("cannot read the cells of {shown}, which this run would write over; remove it or mend it")
        })?;
        let named = full_names(description, &library.cells)?;
        let foreign: Vec<String> = held
            .groups("cell")
            .filter_map(Group::name)
            .filter(|name| !named.iter().any(|ours| ours == name))
            .map(str::to_string)
            .collect();
        if foreign.is_empty() {
            continue;
        }
        let it = if foreign.len() == 1 { "it" } else { "them" };
        let owners = flows_naming(root, description, library_name, corner, &foreign);
        let owners = match owners.len() {
            0 => format!("no flow under flows/ names {it} there"),
            1 => format!("{} names {it} there", owners[0]),
            _ => format!("{} name {it} there", owners.join(" and ")),
        };
        bail!(
            "{shown} holds {}, which library {library_name} of flow {} does not name, so this run would drop {it} from the file; {owners}. Run a flow that names {it}, or give this flow's library another name",
            foreign.join(", "),
            flow.name
        );
    }
    Ok(())
}

// The flows under flows/ whose library of this name names any of these cells at this corner.
fn flows_naming(
    root: &Path,
    description: &Description,
    library: &str,
    corner: &str,
    cells: &[String],
) -> Vec<String> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(root.join("flows"))
        .into_iter()
        .flatten()
        .flatten()
        .map(|entry| entry.path())
        .filter(|path| {
            path.extension()
                .is_some_and(|extension| extension == "toml")
        })
        .collect();
    paths.sort();
    let mut found = Vec::new();
    for path in paths {
        let Ok(other) = Flow::read(Some(&path)) else {
            continue;
        };
        let names = other.libraries.iter().any(|held| {
            held.name == library
                && held.corners.iter().any(|at| at == corner)
                && full_names(description, &held.cells)
                    .is_ok_and(|names| names.iter().any(|name| cells.contains(name)))
        });
        if names {
            let shown = path.strip_prefix(root).unwrap_or(&path).display();
            found.push(format!("flow {} ({shown})", other.name));
        }
    }
    found
}

// A library that a filtered run merges into, with the runs each of its cells names and its left-out
// list. The list is none where the run measures the whole library at that corner, so that it is
// written whole.
pub struct Earlier {
    pub library: Group,
    pub runs: Vec<(String, Vec<String>)>,
    pub left_out: Option<String>,
}

// The libraries a filtered run merges into. Each must exist and hold every group that the run leaves
// to it, since the run rewrites only what it measures and copies the rest, and every cell that it
// keeps in whole or in part must name the runs that measured it.
pub fn earlier_libraries(
    root: &Path,
    target: Target,
    flow: &Flow,
    description: &Description,
    parts: &[Part],
    arcs: &[String],
) -> Result<BTreeMap<(String, String), Earlier>> {
    let scope = target.scope();
    let mut found = BTreeMap::new();
    for library in &flow.libraries {
        let ours: Vec<Part> = parts
            .iter()
            .filter(|part| part.library == library.name)
            .cloned()
            .collect();
        for corner in corners_of(&ours) {
            let path = target.library_path(root, &library.name, &corner);
            let shown = path
                .strip_prefix(root)
                .unwrap_or(&path)
                .display()
                .to_string();
            let whole_run = whole_run(target, &library.name, &corner);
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
            let whole = write::unheld(
                description,
                &library.cells,
                &measured,
                &Group::new("library", Vec::new()),
                &scope,
            )?
            .is_empty();
            if !path.is_file() {
                if whole {
                    continue;
                }
                bail!("{shown} is not written yet, and a run filtered by --cell or --arc only rewrites part of a library: {whole_run} writes it first");
            }
            let earlier = earlier_library(&path, &library.name, &corner)?;
            let lacking = write::unheld(description, &library.cells, &measured, &earlier, &scope)?;
            if !lacking.is_empty() {
                let add = match target {
                    Target::Liberty => "add them to --cell and --arc",
                    Target::Screen => "add them to --cell",
                };
                bail!("{shown} lacks what this filtered run would keep from it: {}; {add}, or run the whole library at {corner}", lacking.join(", "));
            }
            let runs = write::runs_as_written(&path)?;
            let mut unnamed = Vec::new();
            for (name, named) in &runs {
                let mut whole = false;
                for (short, work) in &measured {
                    let cell = description.cell(short)?;
                    whole |= description.full_name(cell) == *name && work.is_whole(cell, &scope)?;
                }
                if !whole && named.is_empty() {
                    unnamed.push(name.clone());
                }
            }
            if !unnamed.is_empty() {
                bail!("{shown} names no run for {}, which this filtered run would keep in whole or in part; {whole_run} writes it with the run of every cell", unnamed.join(", "));
            }
            let left_out = if whole {
                None
            } else {
                Some(earlier_left_out(
                    root,
                    target,
                    description,
                    library,
                    &corner,
                )?)
            };
            found.insert(
                (library.name.clone(), corner),
                Earlier {
                    library: earlier,
                    runs,
                    left_out,
                },
            );
        }
    }
    Ok(found)
}

// How a library is written whole at one corner, for the messages of a filtered run.
fn whole_run(target: Target, library: &str, corner: &str) -> String {
    match target {
        Target::Liberty => format!("a whole run of library {library} at {corner} (--corner {corner} without --cell or --arc)"),
        Target::Screen => format!("a whole screening run of library {library} at {corner} (--screen --corner {corner} without --cell)"),
    }
}

// The list beside a library that a filtered run merges into must be there and read cleanly, since the
// run keeps every line of what it does not measure.
pub fn earlier_left_out(
    root: &Path,
    target: Target,
    description: &Description,
    library: &Library,
    corner: &str,
) -> Result<String> {
    let path = target.left_out_path(root, &library.name, corner);
    let shown = path
        .strip_prefix(root)
        .unwrap_or(&path)
        .display()
        .to_string();
    if !path.is_file() {
        bail!(
            "{shown} is missing, and this filtered run merges into the library beside it: {} writes both",
            whole_run(target, &library.name, corner)
        );
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {shown}"))?;
    check_left_out(
        &text,
        &shown,
        &full_names(description, &library.cells)?,
        corner,
    )
    .context("the left-out list that this filtered run merges into is garbled; a whole run of the library rewrites it")?;
    Ok(text)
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
                    // Checked at its check points, so unseen points and rounds are the delay tables' only.
                    let limits = Limits {
                        inserts_1,
                        inserts_2,
                        unseen: 0,
                        seed: method.seed,
                        rounds: 0,
                        probe_share: method.probe_share,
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
            screen: false,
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
            total(
                &count(
                    &flow,
                    &description,
                    &corners,
                    &parts,
                    &filters,
                    &Estimate::default(),
                )
                .unwrap(),
                BEFORE,
            )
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
        let renewed = |parts: &[Part], arcs: &[&str], misses: &[&str]| -> String {
            let arcs: Vec<String> = arcs.iter().map(|arc| arc.to_string()).collect();
            let misses: Vec<String> = misses.iter().map(|miss| miss.to_string()).collect();
            let text = merge_left_out(
                &stale,
                &measured_slots(&description, parts, &arcs).unwrap(),
                &misses,
            );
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

        // the list ends up empty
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

        // a 3 x 3 table: 9 searches, 3 ample runs and 24 check points, 8 in its cells and 16 on its
        // border; 24 x 1.8 is 43.2, rounded up with the rest
        let estimate = Estimate::newest(&root, "ci").unwrap();
        assert_eq!(constraint_transients(3, 3, &estimate), 45 + 3 + 44);
        assert_eq!(
            constraint_transients(3, 3, &Estimate::default()),
            99 + 3 + 48
        );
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
        std::fs::write(left_out_path(&root, "ogrin", "tt_025C_1v80"), "").unwrap();
        let error = format!(
            "{:#}",
            earlier_libraries(&root, Target::Liberty, &flow, &description, &parts, &[])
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
        let found =
            earlier_libraries(&root, Target::Liberty, &flow, &description, &parts, &[]).unwrap();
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
            earlier_libraries(
                &root,
                Target::Liberty,
                &flow,
                &description,
                &parts,
                &["A-Y".to_string()]
            )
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

    #[test]
    fn run_names_are_taken_apart_from_the_right() {
        let id = RunId::parse("ci-x-62621d1-2026-12-21-12").unwrap();
        assert_eq!(
            id,
            RunId {
                flow: "ci-x".into(),
                commit: "62621d1".into(),
                date: "2026-12-21".into(),
                serial: 12
            }
        );
        assert_eq!(RunId::parse("ci-62621d1-2026-12-21-1").unwrap().flow, "ci");
        assert_eq!(
            RunId::parse("ci-nocommit-nodate-3").unwrap(),
            RunId {
                flow: "ci".into(),
                commit: "nocommit".into(),
                date: "nodate".into(),
                serial: 3
            }
        );
        for odd in [
            "ci-62621d1-2026-12-21",
            "ci-62621d1-2026-12-21-x",
            "ci-62621d1-2026-12-21-",
            "ci-62621g1-2026-12-21-1",
            "ci-62621d-2026-12-21-1",
            "ci-62621d1-2026-1-21-1",
            "62621d1-2026-12-21-1",
            "-62621d1-2026-12-21-1",
            "",
        ] {
            assert_eq!(RunId::parse(odd), None, "{odd}");
        }
    }

    fn write_costs(root: &Path, costs: &Costs) {
        let folder = root.join("build/runs").join(&costs.run);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(
            folder.join("costs.json"),
            serde_json::to_string(costs).unwrap(),
        )
        .unwrap();
        std::thread::sleep(std::time::Duration::from_millis(20));
    }

    fn costs(
        run: &str,
        searches: usize,
        search_runs: usize,
        checks: usize,
        check_runs: usize,
    ) -> Costs {
        Costs {
            run: run.into(),
            searches,
            search_runs,
            checks,
            check_runs,
            ..Costs::default()
        }
    }

    // A flow whose name starts the same way is another flow, whichever of the two ran last.
    #[test]
    fn count_takes_no_figure_from_a_flow_that_starts_the_same_way() {
        let root = std::env::temp_dir().join(format!("ogrin-prefix-{}", std::process::id()));
        let ours = costs("ci-aaaaaaa-2026-12-20-1", 10, 50, 10, 30);
        let theirs = costs("ci-x-bbbbbbb-2026-12-21-1", 10, 200, 10, 90);
        write_costs(&root, &ours);
        write_costs(&root, &theirs);
        assert_eq!(Costs::last(&root, "ci").unwrap(), Some(ours.clone()));
        assert_eq!(Costs::last(&root, "ci-x").unwrap(), Some(theirs.clone()));
        let estimate = Estimate::newest(&root, "ci").unwrap();
        assert_eq!(estimate.search.run.as_deref(), Some(ours.run.as_str()));
        assert_eq!((estimate.search.value, estimate.check.value), (5.0, 3.0));

        // the other order on disk
        write_costs(&root, &ours);
        let estimate = Estimate::newest(&root, "ci-x").unwrap();
        assert_eq!((estimate.search.value, estimate.check.value), (20.0, 9.0));
        assert_eq!(Estimate::newest(&root, "c").unwrap(), Estimate::default());
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Each figure comes from the newest run that measured it: a run of the delay arcs alone measures
    // neither, and a run of pulse tables alone measures searches but no check point.
    #[test]
    fn each_count_figure_comes_from_the_newest_run_that_measured_it() {
        let root = std::env::temp_dir().join(format!("ogrin-figures-{}", std::process::id()));
        let whole = costs("ci-aaaaaaa-2026-12-20-1", 100, 900, 50, 120);
        let pulse = costs("ci-aaaaaaa-2026-12-20-2", 10, 300, 0, 0);
        let delay = costs("ci-aaaaaaa-2026-12-20-3", 0, 0, 0, 0);
        for run in [&whole, &pulse, &delay] {
            write_costs(&root, run);
        }
        let estimate = Estimate::newest(&root, "ci").unwrap();
        assert_eq!(
            estimate,
            Estimate {
                search: Figure {
                    value: 30.0,
                    run: Some(pulse.run.clone())
                },
                check: Figure {
                    value: 2.4,
                    run: Some(whole.run.clone())
                },
            }
        );
        assert_eq!(estimate.source("ci"), "30.0 transients a constraint search, the mean of run ci-aaaaaaa-2026-12-20-2, and 2.4 transients a check point, the mean of run ci-aaaaaaa-2026-12-20-1");

        // a later day wins over a file written later
        let later = costs("ci-bbbbbbb-2026-12-21-1", 10, 70, 10, 20);
        write_costs(&root, &later);
        write_costs(&root, &whole);
        let estimate = Estimate::newest(&root, "ci").unwrap();
        assert_eq!(
            (
                estimate.search.run.as_deref(),
                estimate.check.run.as_deref()
            ),
            (Some(later.run.as_str()), Some(later.run.as_str()))
        );
        assert_eq!(estimate.source("ci"), "the mean costs of run ci-bbbbbbb-2026-12-21-1, 7.0 transients a constraint search and 2.0 a check point");
        std::fs::remove_dir_all(&root).unwrap();
        assert_eq!(Estimate::newest(&root, "ci").unwrap().source("ci"), "the default costs, 11 transients a constraint search and 2 a check point, since no run of flow ci measured them");
    }

    // An earlier list must hold lines of the library's own cells at its own corner only.
    #[test]
    fn left_out_lines_must_belong_to_the_library() {
        let cells = ["sky130_fd_sc_hd__clkinv_1".to_string()];
        let tt = "tt_025C_1v80";
        let good = "sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: failed, no crossing\n";
        assert!(check_left_out(good, "list", &cells, tt).is_ok());
        assert!(check_left_out("", "list", &cells, tt).is_ok());
        for (bad, line) in [
            (
                "sky130_fd_sc_hd__clkinv_1/ff_n40C_1v95/A-Y: failed, no crossing\n",
                1,
            ),
            (
                "sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/CLK-GCLK: failed, no crossing\n",
                1,
            ),
            ("sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y failed\n", 1),
            ("sky130_fd_sc_hd__clkinv_1/tt_025C_1v80: failed\n", 1),
            ("sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: \n", 1),
            ("\n", 1),
        ] {
            let text = format!("{good}{bad}");
            let error = check_left_out(&text, "list", &cells, tt)
                .unwrap_err()
                .to_string();
            assert!(
                error.starts_with(&format!("list line {}:", line + 1)),
                "{error}"
            );
        }
    }

    // A scratch project folder with the written sample as ogrin at tt_025C_1v80, each cell naming a run.
    fn sample_project(label: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("ogrin-{label}-{}", std::process::id()));
        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        let mut sample =
            std::fs::read_to_string("tests/cases/write/ogrin__tt_025C_1v80.lib").unwrap();
        for cell in ["dlclkp_1", "clkinv_1"] {
            let opening = format!("    cell (\"sky130_fd_sc_hd__{cell}\") {{\n");
            sample = sample.replace(
                &opening,
                &format!("{opening}        /* measured by run ci-1c7692e-2026-12-20-1 */\n"),
            );
        }
        std::fs::write(liberty_path(&root, "ogrin", "tt_025C_1v80"), sample).unwrap();
        root
    }

    // A filtered run keeps the lines of what it does not measure, so it needs the list beside the
    // library; one that measures the whole library writes the list whole and needs none.
    #[test]
    fn a_filtered_run_needs_the_list_of_the_library_it_merges_into() {
        let root = sample_project("earlier-list");
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let tt = ["tt_025C_1v80".to_string()];
        let inverter = select(&flow, &description, &["clkinv_1".to_string()], &tt).unwrap();
        let error = format!(
            "{:#}",
            earlier_libraries(&root, Target::Liberty, &flow, &description, &inverter, &[])
                .err()
                .unwrap()
        );
        assert!(error.starts_with("build/liberty/ogrin__tt_025C_1v80.left_out.txt is missing, and this filtered run merges into the library beside it"), "{error}");

        let list = left_out_path(&root, "ogrin", "tt_025C_1v80");
        std::fs::write(
            &list,
            "sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/D-Q: failed, no crossing\n",
        )
        .unwrap();
        let error = format!(
            "{:#}",
            earlier_libraries(&root, Target::Liberty, &flow, &description, &inverter, &[])
                .err()
                .unwrap()
        );
        assert!(
            error.contains("is garbled") && error.contains("line 1"),
            "{error}"
        );

        let line = "sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/CLK-GCLK: failed, no crossing\n";
        std::fs::write(&list, line).unwrap();
        let found =
            earlier_libraries(&root, Target::Liberty, &flow, &description, &inverter, &[]).unwrap();
        let earlier = &found[&("ogrin".to_string(), "tt_025C_1v80".to_string())];
        assert_eq!(earlier.left_out.as_deref(), Some(line));

        std::fs::remove_file(&list).unwrap();
        let both = select(
            &flow,
            &description,
            &["clkinv_1".to_string(), "dlclkp_1".to_string()],
            &tt,
        )
        .unwrap();
        let found =
            earlier_libraries(&root, Target::Liberty, &flow, &description, &both, &[]).unwrap();
        assert_eq!(
            found[&("ogrin".to_string(), "tt_025C_1v80".to_string())].left_out,
            None
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn screening_libraries_are_kept_apart() {
        let root = Path::new("/r");
        assert_eq!(
            screen_path(root, "ogrin", "ss_100C_1v40"),
            Path::new("/r/build/screen/ogrin__ss_100C_1v40.lib")
        );
        assert_eq!(
            Target::Screen.left_out_path(root, "ogrin", "ss_100C_1v40"),
            Path::new("/r/build/screen/ogrin__ss_100C_1v40.left_out.txt")
        );
        assert_eq!(
            Target::Liberty.library_path(root, "ogrin", "ss_100C_1v40"),
            liberty_path(root, "ogrin", "ss_100C_1v40")
        );
        assert_eq!(Target::Screen.scope(), ["delay", "capacitance", "leakage"]);
        assert!(Target::Liberty.scope().is_empty());

        let mut screened = options("flows/ci.toml");
        screened.screen = true;
        screened.arcs = vec!["delay".to_string()];
        let error = run(&screened).unwrap_err().to_string();
        assert_eq!(
            error,
            "--screen measures delay, capacitance, leakage of each cell and nothing else, so it takes no --arc"
        );
    }

    // A screening run filtered by --cell merges into the screening library of its corner, which
    // holds no constraint table; in build/liberty the same file can not stand for a whole library
    // (design review finding 25).
    #[test]
    fn a_screening_run_merges_only_into_a_screening_library() {
        let root = std::env::temp_dir().join(format!("ogrin-screen-{}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let tt = ["tt_025C_1v80".to_string()];
        let scope = Target::Screen.scope();
        let inverter = select(&flow, &description, &["clkinv_1".to_string()], &tt).unwrap();
        let both = select(
            &flow,
            &description,
            &["dlclkp_1".to_string(), "clkinv_1".to_string()],
            &tt,
        )
        .unwrap();
        let earlier = |target: Target, parts: &[Part], arcs: &[String]| {
            earlier_libraries(&root, target, &flow, &description, parts, arcs)
        };

        assert!(earlier(Target::Screen, &both, &scope).unwrap().is_empty());
        let error = format!(
            "{:#}",
            earlier(Target::Screen, &inverter, &scope).err().unwrap()
        );
        assert_eq!(error, "build/screen/ogrin__tt_025C_1v80.lib is not written yet, and a run filtered by --cell or --arc only rewrites part of a library: a whole screening run of library ogrin at tt_025C_1v80 (--screen --corner tt_025C_1v80 without --cell) writes it first");
        let error = format!(
            "{:#}",
            earlier(Target::Liberty, &both, &scope).err().unwrap()
        );
        assert!(
            error.starts_with("build/liberty/ogrin__tt_025C_1v80.lib is not written yet"),
            "{error}"
        );

        let sample =
            std::fs::read_to_string("tests/cases/write/screen_ogrin__tt_025C_1v80.lib").unwrap();
        std::fs::create_dir_all(root.join("build/screen")).unwrap();
        std::fs::write(screen_path(&root, "ogrin", "tt_025C_1v80"), &sample).unwrap();
        let error = format!(
            "{:#}",
            earlier(Target::Screen, &inverter, &scope).err().unwrap()
        );
        assert!(
            error.starts_with("build/screen/ogrin__tt_025C_1v80.left_out.txt is missing")
                && error.contains("--screen --corner tt_025C_1v80 without --cell"),
            "{error}"
        );
        std::fs::write(
            Target::Screen.left_out_path(&root, "ogrin", "tt_025C_1v80"),
            "",
        )
        .unwrap();
        let found = earlier(Target::Screen, &inverter, &scope).unwrap();
        let kept = &found[&("ogrin".to_string(), "tt_025C_1v80".to_string())];
        assert_eq!(
            kept.runs[0],
            (
                "sky130_fd_sc_hd__dlclkp_1".to_string(),
                vec!["full-4f31840-2026-12-21-5".to_string()]
            )
        );
        assert_eq!(kept.left_out.as_deref(), Some(""));

        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        std::fs::write(liberty_path(&root, "ogrin", "tt_025C_1v80"), &sample).unwrap();
        std::fs::write(left_out_path(&root, "ogrin", "tt_025C_1v80"), "").unwrap();
        let error = format!(
            "{:#}",
            earlier(Target::Liberty, &inverter, &[]).err().unwrap()
        );
        assert!(error.starts_with("build/liberty/ogrin__tt_025C_1v80.lib lacks what this filtered run would keep from it: sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising/rise_constraint,"), "{error}");
        assert!(
            error.ends_with(
                "add them to --cell and --arc, or run the whole library at tt_025C_1v80"
            ),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // A flow whose library takes another flow's name would drop that flow's cells from the file.
    #[test]
    fn a_library_file_holding_a_cell_the_flow_does_not_name_is_refused() {
        let root = sample_project("foreign");
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let mine = Flow::read(Some(Path::new("tests/cases/flows/mine.toml"))).unwrap();
        let writes = library_corners(&mine.parts());
        let error = refuse_foreign_cells(&root, Target::Liberty, &mine, &description, &writes)
            .unwrap_err()
            .to_string();
        assert_eq!(error, "build/liberty/ogrin__tt_025C_1v80.lib holds sky130_fd_sc_hd__dlclkp_1, which library ogrin of flow mine does not name, so this run would drop it from the file; no flow under flows/ names it there. Run a flow that names it, or give this flow's library another name");

        std::fs::create_dir_all(root.join("flows")).unwrap();
        for name in ["ci", "full", "scan"] {
            std::fs::copy(
                format!("flows/{name}.toml"),
                root.join(format!("flows/{name}.toml")),
            )
            .unwrap();
        }
        let error = refuse_foreign_cells(&root, Target::Liberty, &mine, &description, &writes)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains(
                "; flow ci (flows/ci.toml) and flow full (flows/full.toml) name it there."
            ),
            "{error}"
        );

        // the flow that names every cell of the file, and a file not there yet
        let ci = Flow::read(None).unwrap();
        refuse_foreign_cells(
            &root,
            Target::Liberty,
            &ci,
            &description,
            &library_corners(&ci.parts()),
        )
        .unwrap();
        std::fs::remove_file(liberty_path(&root, "ogrin", "tt_025C_1v80")).unwrap();
        refuse_foreign_cells(&root, Target::Liberty, &mine, &description, &writes).unwrap();

        // a file that can not be read is not written over
        std::fs::write(
            liberty_path(&root, "ogrin", "tt_025C_1v80"),
            "library (x) {",
        )
        .unwrap();
        let error = format!(
            "{:#}",
            refuse_foreign_cells(&root, Target::Liberty, &mine, &description, &writes).unwrap_err()
        );
        assert!(
            error.starts_with("cannot read the cells of build/liberty/ogrin__tt_025C_1v80.lib"),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn outputs_that_can_not_be_written_are_found_first() {
        let root = std::env::temp_dir().join(format!("ogrin-outputs-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        let writes = vec![
            ("ogrin".to_string(), "tt_025C_1v80".to_string()),
            ("ogrin_seq".to_string(), "tt_025C_1v80".to_string()),
        ];
        check_outputs(&root, Target::Liberty, &writes).unwrap();
        assert!(!root.join("build").exists(), "the check made a folder");

        let blocked = liberty_path(&root, "ogrin_seq", "tt_025C_1v80");
        std::fs::create_dir_all(&blocked).unwrap();
        let error = check_outputs(&root, Target::Liberty, &writes)
            .unwrap_err()
            .to_string();
        assert_eq!(
            error,
            format!(
                "{} is a folder where the run writes a file; remove it",
                blocked.display()
            )
        );
        std::fs::remove_dir(&blocked).unwrap();

        let list = left_out_path(&root, "ogrin", "tt_025C_1v80");
        std::fs::create_dir_all(&list).unwrap();
        assert!(check_outputs(&root, Target::Liberty, &writes)
            .unwrap_err()
            .to_string()
            .contains(".left_out.txt is a folder"));
        std::fs::remove_dir(&list).unwrap();
        check_outputs(&root, Target::Liberty, &writes).unwrap();

        let runs = root.join("build/runs");
        std::fs::write(&runs, "").unwrap();
        assert_eq!(
            check_outputs(&root, Target::Liberty, &writes)
                .unwrap_err()
                .to_string(),
            format!(
                "{} is not a folder, so the run can not write {}",
                runs.display(),
                runs.display()
            )
        );
        std::fs::remove_file(&runs).unwrap();

        std::fs::remove_dir_all(root.join("build")).unwrap();
        std::fs::write(root.join("build"), "").unwrap();
        let error = check_outputs(&root, Target::Liberty, &writes)
            .unwrap_err()
            .to_string();
        assert!(error.contains("build is not a folder"), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Temporaries are removed where the step between them and the renames fails, and the earlier files
    // keep their text.
    #[test]
    fn files_are_placed_only_once_every_one_is_written() {
        let root = std::env::temp_dir().join(format!("ogrin-place-{}", std::process::id()));
        let first = root.join("build/liberty/a__tt.lib");
        let second = root.join("build/liberty/a__tt.left_out.txt");
        let files = vec![
            (first.clone(), "new a\n".to_string()),
            (second.clone(), String::new()),
        ];
        std::fs::create_dir_all(first.parent().unwrap()).unwrap();
        std::fs::write(&first, "old a\n").unwrap();
        let error = place(&files, || bail!("no summary")).unwrap_err();
        assert_eq!(error.to_string(), "no summary");
        assert_eq!(std::fs::read_to_string(&first).unwrap(), "old a\n");
        assert!(!second.exists());
        assert_eq!(
            std::fs::read_dir(first.parent().unwrap()).unwrap().count(),
            1
        );

        let mut between = false;
        place(&files, || {
            between = true;
            assert_eq!(std::fs::read_to_string(&first).unwrap(), "old a\n");
            Ok(())
        })
        .unwrap();
        assert!(between);
        assert_eq!(std::fs::read_to_string(&first).unwrap(), "new a\n");
        assert_eq!(std::fs::read_to_string(&second).unwrap(), "");
        assert_eq!(
            std::fs::read_dir(first.parent().unwrap()).unwrap().count(),
            2
        );

        let blocked = vec![
            (second.clone(), "x\n".to_string()),
            (root.join("build/liberty/a__tt.lib/inside"), String::new()),
        ];
        assert!(place(&blocked, || Ok(())).is_err());
        assert_eq!(std::fs::read_to_string(&second).unwrap(), "");
        assert_eq!(
            std::fs::read_dir(first.parent().unwrap()).unwrap().count(),
            2
        );
        std::fs::remove_dir_all(&root).unwrap();
    }
}
