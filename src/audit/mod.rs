pub mod compare;
pub mod finding;
pub mod flip_flop;
pub mod latch;
pub mod library;
pub mod plot;
pub mod probe;
pub mod report;
pub mod structure;
pub mod tables;
pub mod verdict;

pub use finding::{Finding, Severity};
pub use library::{library_medians, median_of, read_library_medians, LibraryFigure, LibraryMedian};

use crate::cells::{Description, Kind};
use crate::characterize::{self, delay, CornerData, Engine, Flow};
use crate::liberty::{self, Group};
use crate::spice::sim::Progress;
use anyhow::{anyhow, bail, ensure, Context as _, Result};
use compare::Entry;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;

pub struct Options {
    pub flow: Option<PathBuf>,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub jobs: Option<usize>,
    pub count: bool, // print the estimate and start no worker
}

// What one corner's audit found, kept beside its report so a summary can join corners of several runs.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Record {
    pub corner: String,
    pub run: String, // the run that wrote the record last
    pub entries: Vec<Entry>,
    pub findings: Vec<Finding>,
    pub notes: Vec<String>,
    pub agreements: Vec<String>,
    pub libraries: Vec<LibraryFigure>, // the flow's libraries at this corner
    #[serde(default)]
    pub cells: Vec<CellRun>, // every audited cell, with the run that measured it
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellRun {
    pub cell: String, // full name, as in the entries
    pub run: String,
}

// A note or agreement names its cell before the first colon.
fn names_cell(note: &str, cell: &str) -> bool {
    note.strip_prefix(cell)
        .is_some_and(|rest| rest.starts_with(": "))
}

impl Record {
    pub fn empty(corner: &str, run: &str) -> Record {
        Record {
            corner: corner.to_string(),
            run: run.to_string(),
            entries: Vec::new(),
            findings: Vec::new(),
            notes: Vec::new(),
            agreements: Vec::new(),
            libraries: Vec::new(),
            cells: Vec::new(),
        }
    }

    /// The record's cells with their runs. A record written before the cells were listed was
    /// written whole by its one run, so each cell of its entries and findings is given that run.
    pub fn cell_runs(&self) -> Vec<CellRun> {
        if !self.cells.is_empty() {
            return self.cells.clone();
        }
        let mut cells: Vec<CellRun> = Vec::new();
        for cell in self
            .entries
            .iter()
            .map(|entry| &entry.cell)
            .chain(self.findings.iter().map(|finding| &finding.cell))
        {
            if !cells.iter().any(|listed| &listed.cell == cell) {
                cells.push(CellRun {
                    cell: cell.clone(),
                    run: self.run.clone(),
                });
            }
        }
        cells
    }

    /// Every cell named by an entry or finding is listed once, with a run.
    fn check_cells(&self) -> Result<()> {
        for (position, listed) in self.cells.iter().enumerate() {
            if listed.cell.trim().is_empty() || listed.run.trim().is_empty() {
                bail!("cell {} of the list has an empty name or run", position + 1);
            }
            if self.cells[..position]
                .iter()
                .any(|earlier| earlier.cell == listed.cell)
            {
                bail!("cell {} is listed twice", listed.cell);
            }
        }
        for cell in self
            .entries
            .iter()
            .map(|entry| &entry.cell)
            .chain(self.findings.iter().map(|finding| &finding.cell))
        {
            if !self.cells.iter().any(|listed| &listed.cell == cell) {
                bail!("{cell} has entries or findings but is not among the audited cells");
            }
        }
        Ok(())
    }

    /// The runs that measured the record's cells, each once, in sorted order.
    pub fn runs(&self) -> Vec<String> {
        let mut runs: Vec<String> = self
            .cell_runs()
            .into_iter()
            .map(|listed| listed.run)
            .collect();
        if runs.is_empty() {
            runs.push(self.run.clone());
        }
        runs.sort();
        runs.dedup();
        runs
    }

    /// "run A" or "runs A, B".
    pub fn runs_label(&self) -> String {
        match self.runs().as_slice() {
            [one] => format!("run {one}"),
            runs => format!("runs {}", runs.join(", ")),
        }
    }

    /// This record with the cells of `fresh` put in place of the same cells of `self`. Every other
    /// cell keeps what its own run found, and the library figures are taken again from the joined
    /// entries, those of `libraries` over any of the same name.
    pub fn merged(self, fresh: Record, libraries: &[(String, Vec<String>)]) -> Result<Record> {
        ensure!(
            self.corner == fresh.corner,
            "the record of corner {} can not take cells audited at {}",
            self.corner,
            fresh.corner
        );
        let fresh_cells = fresh.cell_runs();
        let earlier_cells = self.cell_runs();
        let replaced = |cell: &str| fresh_cells.iter().any(|listed| listed.cell == cell);
        let kept_note = |note: &String| {
            !fresh_cells
                .iter()
                .any(|listed| names_cell(note, &listed.cell))
        };
        let mut record = Record {
            corner: fresh.corner.clone(),
            run: fresh.run.clone(),
            entries: self
                .entries
                .into_iter()
                .filter(|entry| !replaced(&entry.cell))
                .collect(),
            findings: self
                .findings
                .into_iter()
                .filter(|finding| !replaced(&finding.cell))
                .collect(),
            notes: self.notes.into_iter().filter(kept_note).collect(),
            agreements: self.agreements.into_iter().filter(kept_note).collect(),
            libraries: Vec::new(),
            cells: earlier_cells
                .into_iter()
                .filter(|listed| !replaced(&listed.cell))
                .collect(),
        };
        record.entries.extend(fresh.entries);
        record.findings.extend(fresh.findings);
        record.notes.extend(fresh.notes);
        record.agreements.extend(fresh.agreements);
        record.cells.extend(fresh_cells);

        let mut named: Vec<(String, Vec<String>)> = self
            .libraries
            .into_iter()
            .map(|figure| (figure.name, figure.cells))
            .collect();
        for (name, cells) in libraries {
            match named.iter_mut().find(|(held, _)| held == name) {
                Some((_, held)) => *held = cells.clone(),
                None => named.push((name.clone(), cells.clone())),
            }
        }
        record.libraries = named
            .iter()
            .map(|(name, cells)| LibraryFigure::of(name, cells, &record.entries))
            .collect();
        Ok(record)
    }
}

struct CellAudit {
    entries: Vec<Entry>,
    findings: Vec<Finding>,
    notes: Vec<String>,
    agreements: Vec<String>,
}

fn audit_cell(
    engine: &Engine,
    corner: &CornerData,
    description: &Description,
    name: &str,
    method: &characterize::Method,
    written: Option<&tables::Written>,
) -> Result<CellAudit> {
    let cell = description.cell(name)?;
    let context = engine.context(corner, description, cell, method)?;
    let shipped = liberty::cell(&corner.library, &context.full_name).ok_or_else(|| {
        anyhow!(
            "the shipped corner {} has no cell {}",
            corner.name,
            context.full_name
        )
    })?;
    let subject = structure::Subject {
        cell,
        full_name: &context.full_name,
        corner: &corner.name,
        shipped,
    };

    // STRUCTURE, FROM A PROBE SIMULATION
    let mut findings = match cell.kind {
        Kind::ClockGate => {
            let clock = cell.pin_with_role("clock_gate_clock")?;
            let enable = cell.pin_with_role("clock_gate_enable")?;
            let test = cell.pins_with_role("clock_gate_test").first().copied();
            let out = cell.pin_with_role("clock_gate_out")?;
            let observation = probe::observe(
                &context,
                &probe::clock_gate_sequence(clock, enable, test),
                out,
            )?;
            structure::clock_gate(&subject, &observation)?
        }
        Kind::Latch => {
            let (enable, open_high) = cell.latch_enable()?;
            let observations = probe::observe_outputs(
                &context,
                &probe::latch_sequence(enable, open_high, &cell.latch()?.data_in),
                &cell.outputs,
            )?;
            let mut behaviours = Vec::new();
            for arc in delay::arcs(cell)? {
                let behaviour = delay::simulate_behaviour(&context, &arc)
                    .with_context(|| format!("sense and timing type of {}", arc.label()))?;
                behaviours.push((arc, behaviour));
            }
            latch::latch(&subject, &observations, &behaviours)?
        }
        Kind::FlipFlop => {
            let pins = flip_flop::ScanPins::of(cell)?;
            let plans = characterize::constraint::plans(cell)?;
            let planned: Vec<(&str, &str, &str)> = plans
                .checks()
                .into_iter()
                .filter(|check| !check.is_pulse())
                .map(|check| {
                    let (constrained, related) = plans.pins(check);
                    (constrained, related, plans.timing_type(check))
                })
                .collect();
            flip_flop::plans_agree(cell, &planned)?;
            let observations = probe::observe_outputs(
                &context,
                &probe::flip_flop_sequence(
                    &pins.clock,
                    pins.rising,
                    &pins.data,
                    &pins.scan_data,
                    &pins.scan_enable,
                ),
                &cell.outputs,
            )?;
            let mut behaviours = Vec::new();
            for arc in delay::arcs(cell)? {
                let behaviour = delay::simulate_behaviour(&context, &arc)
                    .with_context(|| format!("sense and timing type of {}", arc.label()))?;
                behaviours.push((arc, behaviour));
            }
            flip_flop::flip_flop(&subject, &observations, &behaviours)?
        }
        Kind::Inverter => Vec::new(),
    };

    // TABLES
    let compared = tables::compare(&context, &corner.library, shipped, written)?;
    findings.extend(tables::table_findings(
        &context,
        &compared.entries,
        &compared.own_tables,
    )?);
    findings.extend(tables::criterion_findings(
        &context,
        &compared.verdicts,
        &compare::Bounds::of(method),
    )?);
    Ok(CellAudit {
        entries: compared.entries,
        findings,
        notes: compared.notes,
        agreements: compared.agreements,
    })
}

// What the audit's progress counts against: the settling and probe transients, Ogrin's own value at every shipped
// point (each search counted at the measured transients a search, as `characterize --count` does) and
// the pass test at each shipped constraint value. Values from the cache count as done.
pub fn count(
    description: &Description,
    corners: &[CornerData],
    parts: &[characterize::Part],
    per_search: f64,
) -> Result<usize> {
    Ok(count_parts(description, corners, parts, per_search)?
        .iter()
        .sum())
}

/// The count of each part, in the order of `parts`.
pub fn count_parts(
    description: &Description,
    corners: &[CornerData],
    parts: &[characterize::Part],
    per_search: f64,
) -> Result<Vec<usize>> {
    let mut counts = Vec::new();
    for part in parts {
        let mut total = 0;
        let cell = description.cell(&part.cell)?;
        let corner = characterize::corner_of(corners, part)?;
        let full_name = description.full_name(cell);
        let shipped = liberty::cell(&corner.library, &full_name)
            .ok_or_else(|| anyhow!("the shipped corner {} has no cell {full_name}", corner.name))?;
        let units = &corner.header.units;
        total += characterize::settling::count(cell)?;
        match cell.kind {
            Kind::ClockGate => total += 1,
            Kind::Latch | Kind::FlipFlop => {
                total += 1 + behaviour_runs(cell)?;
            }
            Kind::Inverter => {}
        }
        let own = tables::own_arcs(cell)?;
        let mut measured: Vec<(usize, Vec<f64>, Option<Vec<f64>>)> = Vec::new();
        for table in
            tables::shipped_tables(&corner.library, shipped, units.time, units.capacitance)?
        {
            let Some((number, arc)) = tables::counterpart(&own, &table) else {
                continue;
            };
            let points = table.points().len();
            let first_time =
                !measured.contains(&(number, table.first.clone(), table.second.clone()));
            measured.push((number, table.first.clone(), table.second.clone()));
            match &arc.source {
                tables::Source::Delay(delay_arc) if first_time => {
                    total += points * delay_arc.states.len()
                }
                tables::Source::Delay(_) => {}
                tables::Source::Check(check) => {
                    let states = characterize::constraint::plans(cell)?.states(*check).len();
                    if first_time {
                        total += (points as f64 * states as f64 * per_search).ceil() as usize
                            + table.first.len();
                    }
                    total += points * states;
                }
            }
        }
        counts.push(total);
    }
    Ok(counts)
}

// The sense and timing type of each delay arc come from every side state at both ends of its grid.
fn behaviour_runs(cell: &crate::cells::Cell) -> Result<usize> {
    Ok(2 * delay::arcs(cell)?
        .iter()
        .map(|arc| arc.states.len())
        .sum::<usize>())
}

// Each library of the flow at a corner with the full names of all its cells, whatever the run selected.
fn libraries_at(
    flow: &Flow,
    description: &Description,
    corner: &str,
) -> Result<Vec<(String, Vec<String>)>> {
    let mut libraries: Vec<(String, Vec<String>)> = Vec::new();
    for part in flow
        .parts()
        .into_iter()
        .filter(|part| part.corner == corner)
    {
        let full_name = description.full_name(description.cell(&part.cell)?);
        match libraries.iter_mut().find(|(name, _)| *name == part.library) {
            Some((_, cells)) => cells.push(full_name),
            None => libraries.push((part.library, vec![full_name])),
        }
    }
    Ok(libraries)
}

fn read_written(root: &Path, library: &str, corner: &str) -> Result<Option<(Group, String)>> {
    let path = characterize::liberty_path(root, library, corner);
    if !path.is_file() {
        return Ok(None);
    }
    let written = liberty::parse_file(&path)
        .with_context(|| format!("written library {}", path.display()))?;
    Ok(Some((
        written,
        format!("build/liberty/{library}__{corner}.lib"),
    )))
}

pub fn write_corner(folder: &Path, record: &Record, bounds: &compare::Bounds) -> Result<()> {
    std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot create {}", folder.display()))?;
    compare::write_entries(&folder.join("entries.csv"), &record.entries, bounds)?;
    compare::write_findings(&folder.join("findings.csv"), &record.findings)?;
    let notes: Vec<String> = record
        .notes
        .iter()
        .chain(&record.agreements)
        .cloned()
        .collect();
    let text = report::corner_report(
        &record.corner,
        &record.runs(),
        &record.entries,
        &record.findings,
        &notes,
        bounds,
    );
    std::fs::write(folder.join("report.md"), text)
        .with_context(|| format!("cannot write {}", folder.join("report.md").display()))?;
    let panels = plot::class_panels(&record.entries, bounds)?;
    let svg = plot::histograms_svg(
        &format!(
            "Shipped against Ogrin, {} ({})",
            record.corner,
            record.runs_label()
        ),
        &panels,
    );
    std::fs::write(folder.join("histograms.svg"), svg)
        .with_context(|| format!("cannot write {}", folder.join("histograms.svg").display()))?;
    let json = serde_json::to_string_pretty(record)?;
    std::fs::write(folder.join("audit.json"), json)
        .with_context(|| format!("cannot write {}", folder.join("audit.json").display()))?;
    Ok(())
}

// One corner's record, checked against its own entries and its folder's name.
fn read_record(folder: &Path) -> Result<Record> {
    let path = folder.join("audit.json");
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("cannot read {}", path.display()))?;
    let mut record: Record = serde_json::from_str(&text).with_context(|| {
        format!(
            "cannot read {}; where an older ogrin wrote it, audit that corner again",
            path.display()
        )
    })?;
    record.cells = record.cell_runs();
    record
        .check_cells()
        .with_context(|| format!("{} disagrees with its own entries", path.display()))?;
    library::check_record(&record)
        .with_context(|| format!("{} disagrees with its own entries", path.display()))?;
    if folder.file_name().and_then(|name| name.to_str()) != Some(record.corner.as_str()) {
        bail!(
            "{} holds the record of corner {}, not of its own folder",
            path.display(),
            record.corner
        );
    }
    Ok(record)
}

// Every corner audited so far, whichever run audited it, in corner order.
pub fn read_records(audit: &Path) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    let mut folders: Vec<PathBuf> = std::fs::read_dir(audit)
        .with_context(|| format!("cannot read {}", audit.display()))?
        .map(|entry| entry.map(|entry| entry.path()))
        .collect::<std::io::Result<_>>()?;
    folders.sort();
    for folder in folders.into_iter().filter(|path| path.is_dir()) {
        records.push(read_record(&folder)?);
    }
    Ok(records)
}

/// The record a corner holds from earlier audits, none where the corner was never audited. A
/// folder whose record can not be read fails, since the audit would otherwise replace it.
pub fn earlier_record(audit: &Path, corner: &str) -> Result<Option<Record>> {
    let folder = audit.join(corner);
    if !folder.exists() {
        return Ok(None);
    }
    read_record(&folder).map(Some).with_context(|| {
        format!(
            "the audit adds its cells to the earlier record of {corner}; mend or remove {} first",
            folder.display()
        )
    })
}

// What the audit will simulate, said before any worker starts.
fn estimate_text(
    description: &Description,
    parts: &[characterize::Part],
    per_part: &[usize],
    flow: &str,
    costs: Option<&characterize::Costs>,
    per_search: f64,
) -> Result<String> {
    let total: usize = per_part.iter().sum();
    let mut text = format!(
        "Estimate: the audit counts about {total} transients, those whose values build/cache already holds included, though they take no simulation.\n"
    );
    let source = match costs {
        Some(costs) => format!(
            "Each constraint search is counted at {per_search:.1} transients, as run {} measured them.",
            costs.run
        ),
        None => format!(
            "Each constraint search is counted at {per_search:.1} transients, since no earlier run of flow {flow} measured its searches."
        ),
    };
    text.push_str(&source);
    text.push('\n');
    for (part, transients) in parts.iter().zip(per_part) {
        let full_name = description.full_name(description.cell(&part.cell)?);
        text.push_str(&format!("  {full_name} at {}: {transients}\n", part.corner));
    }
    Ok(text)
}

pub fn run(options: &Options) -> Result<()> {
    let flow = Flow::read(options.flow.as_deref())?;
    let description = Description::for_kit(&flow.kit)?;
    let parts = characterize::select(&flow, &description, &options.cells, &options.corners)?;

    let corner_names = characterize::corners_of(&parts);
    eprintln!("reading {} shipped corner(s)", corner_names.len());
    let corners = characterize::read_corners(&description, &corner_names)?;
    let root = std::env::current_dir()?;
    let costs = characterize::Costs::last(&root, &flow.name)?;
    let per_search = costs
        .as_ref()
        .map(characterize::Costs::per_search)
        .unwrap_or(characterize::SEARCH_TRANSIENTS as f64);
    let per_part = count_parts(&description, &corners, &parts, per_search)?;
    let expected: usize = per_part.iter().sum();
    let estimate = estimate_text(
        &description,
        &parts,
        &per_part,
        &flow.name,
        costs.as_ref(),
        per_search,
    )?;
    if options.count {
        print!("{estimate}");
        return Ok(());
    }
    eprint!("{estimate}");

    // Earlier records take the new cells and the summary joins them all, so each must be readable
    // before anything runs.
    let audit_dir = root.join("build/audit");
    let mut earlier = Vec::new();
    for corner in &corners {
        earlier.push(earlier_record(&audit_dir, &corner.name)?);
    }
    if audit_dir.is_dir() {
        read_records(&audit_dir).context("the summary joins every earlier record")?;
    }

    let engine = Engine::start(
        &flow,
        &description,
        &corners,
        &parts,
        options.jobs,
        &root,
        &std::env::current_exe()?,
    )?;
    engine.sim.show_progress(Progress::new(
        expected,
        None,
        std::io::IsTerminal::is_terminal(&std::io::stderr()),
    )?)?;
    engine.sim.set_search_transients(per_search.ceil() as usize);
    let method = &flow.method;

    // EVERY CELL AT EVERY CORNER
    let mut written = Vec::new();
    for part in &parts {
        let corner = characterize::corner_of(&corners, part)?;
        written.push((corner, read_written(&root, &part.library, &part.corner)?));
    }
    let outcomes: Vec<(String, String, Result<CellAudit>)> = std::thread::scope(|scope| {
        let mut handles = Vec::new();
        for (part, (corner, written)) in parts.iter().zip(&written) {
            let corner = *corner;
            let (engine, description) = (&engine, &description);
            let written = written.as_ref().map(|(library, path)| tables::Written {
                library,
                path: path.clone(),
            });
            let name = &part.cell;
            handles.push((
                corner.name.clone(),
                part.cell.clone(),
                scope.spawn(move || {
                    audit_cell(engine, corner, description, name, method, written.as_ref())
                        .with_context(|| format!("audit of {name} at {}", corner.name))
                }),
            ));
        }
        handles
            .into_iter()
            .map(|(corner, cell, handle)| {
                (
                    corner,
                    cell,
                    handle
                        .join()
                        .unwrap_or_else(|_| Err(anyhow!("audit thread panicked"))),
                )
            })
            .collect()
    });

    engine.sim.finish_progress();

    // REPORTS
    std::fs::create_dir_all(&audit_dir)
        .with_context(|| format!("cannot create {}", audit_dir.display()))?;
    let mut failures = Vec::new();
    for (corner, earlier) in corners.iter().zip(earlier) {
        let mut fresh = Record::empty(&corner.name, &engine.run);
        let mut complete = true;
        for (at, cell, outcome) in &outcomes {
            if at != &corner.name {
                continue;
            }
            match outcome {
                Ok(found) => {
                    let full_name = description.full_name(description.cell(cell)?);
                    if !fresh.cells.iter().any(|listed| listed.cell == full_name) {
                        fresh.cells.push(CellRun {
                            cell: full_name,
                            run: engine.run.clone(),
                        });
                    }
                    fresh.entries.extend(found.entries.iter().cloned());
                    fresh.findings.extend(found.findings.iter().cloned());
                    fresh.notes.extend(found.notes.iter().cloned());
                    fresh.agreements.extend(found.agreements.iter().cloned());
                }
                Err(error) => {
                    complete = false;
                    failures.push(format!("{error:#}"));
                }
            }
        }

        // A corner with a failed cell keeps its earlier record as it was.
        if !complete {
            continue;
        }
        let libraries = libraries_at(&flow, &description, &corner.name)?;
        let record = earlier
            .unwrap_or_else(|| Record::empty(&corner.name, &engine.run))
            .merged(fresh, &libraries)?;
        let folder = audit_dir.join(&corner.name);
        if folder.exists() {
            std::fs::remove_dir_all(&folder)
                .with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        write_corner(&folder, &record, &compare::Bounds::of(method))?;
        eprintln!("wrote {}", folder.display());
    }
    for failure in &failures {
        eprintln!("audit failed: {failure}");
    }
    let records = read_records(&audit_dir)?;
    let text = report::summary(&records, &compare::Bounds::of(method));
    std::fs::write(audit_dir.join("summary.md"), &text)
        .with_context(|| format!("cannot write {}", audit_dir.join("summary.md").display()))?;
    println!("{text}");
    println!(
        "run {}: audit of {} corner(s), {} transients simulated, {} taken from the cache, {} bench loads",
        engine.run,
        corners.len(),
        engine.sim.runs.load(Ordering::Relaxed),
        engine.sim.hits.load(Ordering::Relaxed),
        engine.sim.pool.loads()
    );
    if !failures.is_empty() {
        bail!("the audit could not finish:\n  {}", failures.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{delay, tested};
    use crate::audit::compare::Class;
    use crate::characterize::Method;

    const PS: f64 = 1e-12;
    const TT: &str = "tt_025C_1v80";
    const GATE: &str = "sky130_fd_sc_hd__sdlclkp_4";
    const INVERTER: &str = "sky130_fd_sc_hd__clkinv_1";

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("ogrin-records-{}-{name}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn bounds() -> compare::Bounds {
        compare::Bounds::of(&Method::default())
    }

    fn libraries() -> Vec<(String, Vec<String>)> {
        vec![
            (
                "ogrin".to_string(),
                vec![
                    "sky130_fd_sc_hd__dlclkp_1".to_string(),
                    INVERTER.to_string(),
                ],
            ),
            (
                "ogrin_scan".to_string(),
                vec![GATE.to_string(), "sky130_fd_sc_hd__sdfxtp_1".to_string()],
            ),
        ]
    }

    // What one run found for one cell: a delay entry per shipped value, and one table finding.
    fn audited(cell: &str, run: &str, shipped: &[f64]) -> Record {
        let mut record = Record::empty(TT, run);
        for (position, value) in shipped.iter().enumerate() {
            let mut entry = delay(
                Class::Inverter,
                (10 + position) as f64 * PS,
                value * PS,
                100.0 * PS,
            );
            entry.cell = cell.to_string();
            record.entries.push(entry);
        }
        let mut hold = tested(
            "hold_rising",
            Class::Hold,
            10.0 * PS,
            -36.0 * PS,
            100.0 * PS,
            false,
        );
        hold.cell = cell.to_string();
        record.entries.push(hold);
        record.findings.push(Finding {
            cell: cell.to_string(),
            pin: "Y".into(),
            arc: "A-Y combinational cell_rise".into(),
            corner: TT.into(),
            topic: "table".into(),
            expected: "within 5% or 2 ps".into(),
            seen: format!("found by {run}"),
            severity: Severity::Error,
            action: "allow".into(),
            evidence: "shipped grid points".into(),
            past_bound: Some(1.0 * PS),
        });
        record.notes.push(format!("{cell}: noted by {run}"));
        record.agreements.push(format!("{cell}: agreed in {run}"));
        record.cells.push(CellRun {
            cell: cell.to_string(),
            run: run.to_string(),
        });
        record
    }

    // One audit of `fresh` at the corner, as `run` joins it to the folder's earlier record.
    fn audit_into(audit: &Path, fresh: Record) -> Record {
        let record = earlier_record(audit, TT)
            .unwrap()
            .unwrap_or_else(|| Record::empty(TT, &fresh.run))
            .merged(fresh, &libraries())
            .unwrap();
        let folder = audit.join(TT);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        write_corner(&folder, &record, &bounds()).unwrap();
        record
    }

    fn rows_of(path: &Path, cell: &str) -> usize {
        std::fs::read_to_string(path)
            .unwrap()
            .lines()
            .filter(|line| line.starts_with(&format!("{cell},")))
            .count()
    }

    // The clock gate from the scan flow, then the inverter from another flow: both stay in the
    // corner's entries, findings and summary, each with the run that measured it.
    #[test]
    fn an_audit_of_one_cell_keeps_the_others() {
        let audit = scratch("keeps");
        audit_into(&audit, audited(GATE, "scan-1", &[90.0, 101.0]));
        let record = audit_into(&audit, audited(INVERTER, "ci-2", &[99.0, 98.0, 97.0]));
        let folder = audit.join(TT);
        for (cell, entries) in [(GATE, 3), (INVERTER, 4)] {
            assert_eq!(
                rows_of(&folder.join("entries.csv"), cell),
                entries,
                "{cell}"
            );
            assert_eq!(rows_of(&folder.join("findings.csv"), cell), 1, "{cell}");
        }
        assert_eq!(
            record.cells,
            [
                CellRun {
                    cell: GATE.into(),
                    run: "scan-1".into()
                },
                CellRun {
                    cell: INVERTER.into(),
                    run: "ci-2".into()
                }
            ]
        );
        assert_eq!(record.run, "ci-2");
        assert_eq!(record.notes.len(), 2);

        let records = read_records(&audit).unwrap();
        assert_eq!(records[0].cells, record.cells);
        let summary = report::summary(&records, &bounds());
        assert!(
            summary.contains(&format!(
                "| {TT} | ci-2, scan-1 | {INVERTER} (ci-2), {GATE} (scan-1) |"
            )),
            "{summary}"
        );
        assert!(
            summary.contains(&format!("| {TT} | {GATE} | error | 1 | 1 |")),
            "{summary}"
        );
        assert!(
            summary.contains(&format!("| {TT} | {INVERTER} | error | 1 | 1 |")),
            "{summary}"
        );
        let report = std::fs::read_to_string(folder.join("report.md")).unwrap();
        assert!(
            report.starts_with(&format!("# Audit of {TT}, runs ci-2, scan-1\n")),
            "{report}"
        );

        // Each library keeps the cells it was given and names what it lacks
        let medians = library_medians(&records);
        assert_eq!(
            medians
                .iter()
                .map(|median| (
                    median.library.as_str(),
                    median.run.as_str(),
                    median.missing.len()
                ))
                .collect::<Vec<_>>(),
            [("ogrin", "ci-2", 1), ("ogrin_scan", "scan-1", 1)]
        );
        std::fs::remove_dir_all(audit).unwrap();
    }

    // The inverter again replaces its own entries, findings and notes and nothing of the gate's.
    #[test]
    fn an_audit_again_replaces_only_its_own_cell() {
        let audit = scratch("again");
        audit_into(&audit, audited(GATE, "scan-1", &[90.0, 101.0]));
        let before = audit_into(&audit, audited(INVERTER, "ci-2", &[99.0, 98.0, 97.0]));
        let after = audit_into(&audit, audited(INVERTER, "ci-3", &[120.0]));

        let of = |record: &Record, cell: &str| -> Vec<Entry> {
            record
                .entries
                .iter()
                .filter(|entry| entry.cell == cell)
                .cloned()
                .collect()
        };
        assert_eq!(of(&after, GATE), of(&before, GATE));
        assert_eq!(of(&after, INVERTER).len(), 2);
        assert!((of(&after, INVERTER)[0].shipped - 120.0 * PS).abs() < 1e-18);
        let seen: Vec<&str> = after
            .findings
            .iter()
            .map(|finding| finding.seen.as_str())
            .collect();
        assert_eq!(seen, ["found by scan-1", "found by ci-3"]);
        assert_eq!(
            after.notes,
            [
                format!("{GATE}: noted by scan-1"),
                format!("{INVERTER}: noted by ci-3")
            ]
        );
        assert_eq!(
            after
                .cells
                .iter()
                .map(|listed| listed.run.as_str())
                .collect::<Vec<_>>(),
            ["scan-1", "ci-3"]
        );
        let folder = audit.join(TT);
        assert_eq!(rows_of(&folder.join("entries.csv"), INVERTER), 2);
        assert_eq!(rows_of(&folder.join("entries.csv"), GATE), 3);
        std::fs::remove_dir_all(audit).unwrap();
    }

    // The inverter at 110 ps in one run and the clock gate at 80 ps in another: ogrin's median over
    // both cells, |+10%| and |-20%|, is 15%.
    #[test]
    fn a_library_median_follows_the_joined_entries() {
        let audit = scratch("median");
        let mut gate = audited("sky130_fd_sc_hd__dlclkp_1", "ci-1", &[80.0]);
        gate.findings.clear();
        audit_into(&audit, gate);
        let record = audit_into(&audit, audited(INVERTER, "ci-2", &[110.0]));
        let ogrin = &record.libraries[0];
        assert_eq!((ogrin.name.as_str(), ogrin.missing.len()), ("ogrin", 0));
        assert!(
            (ogrin.median_percent.unwrap() - 15.0).abs() < 1e-9,
            "{ogrin:?}"
        );
        let medians = read_library_medians(&audit).unwrap();
        assert_eq!(medians[0].run, "ci-1, ci-2");
        std::fs::remove_dir_all(audit).unwrap();
    }

    // A record that can not be read stops the audit before anything runs, and is left as it was.
    #[test]
    fn a_garbled_earlier_record_fails() {
        let audit = scratch("garbled");
        let folder = audit.join(TT);
        std::fs::create_dir_all(&folder).unwrap();
        let error = format!("{:#}", earlier_record(&audit, TT).unwrap_err());
        assert!(
            error.contains(&format!("mend or remove {} first", folder.display())),
            "{error}"
        );
        assert!(error.contains("audit.json"), "{error}");

        std::fs::write(
            folder.join("audit.json"),
            "{\"corner\": \"tt_025C_1v80\", \"run\"",
        )
        .unwrap();
        let error = format!("{:#}", earlier_record(&audit, TT).unwrap_err());
        assert!(
            error.contains("cannot read") && error.contains("EOF while parsing"),
            "{error}"
        );
        assert_eq!(
            std::fs::read_to_string(folder.join("audit.json")).unwrap(),
            "{\"corner\": \"tt_025C_1v80\", \"run\""
        );

        // An entry of a cell the record does not list
        let mut record = audited(GATE, "scan-1", &[90.0]);
        record.cells.clear();
        record.cells.push(CellRun {
            cell: INVERTER.into(),
            run: "scan-1".into(),
        });
        std::fs::write(
            folder.join("audit.json"),
            serde_json::to_string(&record).unwrap(),
        )
        .unwrap();
        let error = format!("{:#}", earlier_record(&audit, TT).unwrap_err());
        assert!(
            error.contains(&format!(
                "{GATE} has entries or findings but is not among the audited cells"
            )),
            "{error}"
        );

        // A cell listed twice
        record.cells = vec![
            CellRun {
                cell: GATE.into(),
                run: "scan-1".into(),
            },
            CellRun {
                cell: GATE.into(),
                run: "scan-2".into(),
            },
        ];
        std::fs::write(
            folder.join("audit.json"),
            serde_json::to_string(&record).unwrap(),
        )
        .unwrap();
        let error = format!("{:#}", earlier_record(&audit, TT).unwrap_err());
        assert!(
            error.contains(&format!("cell {GATE} is listed twice")),
            "{error}"
        );

        assert!(earlier_record(&audit, "ss_100C_1v60").unwrap().is_none());
        std::fs::remove_dir_all(audit).unwrap();
    }

    // A record written before the cells were listed gives each of its cells its one run.
    #[test]
    fn a_record_without_its_cell_list_was_one_run() {
        let records = read_records(Path::new("tests/cases/full/audited/build/audit")).unwrap();
        let record = &records[1];
        assert_eq!(record.corner, TT);
        let cells = record.cell_runs();
        assert_eq!(cells.len(), 4);
        assert!(cells.iter().all(|listed| listed.run == record.run));

        let mut fresh = audited(INVERTER, "ci-9", &[100.0]);
        fresh.findings.clear();
        let merged = record.clone().merged(fresh, &libraries()).unwrap();
        let runs: Vec<(&str, &str)> = merged
            .cells
            .iter()
            .map(|listed| (listed.cell.as_str(), listed.run.as_str()))
            .collect();
        assert_eq!(runs.len(), 4);
        assert_eq!(runs[3], (INVERTER, "ci-9"));

        let elsewhere = Record::empty("ss_100C_1v60", "ci-9");
        assert!(record.clone().merged(elsewhere, &[]).is_err());
    }

    // dlclkp_1 at tt_025C_1v80, by hand: the settling runs, CLK to GCLK in 2 side states at both ends
    // of its grid (4); the probe (1); CLK to GCLK at 49 points in 2 side states (98);
    // four 3 x 3 setup and hold tables of one state, each 9 searches of 11, 3 ample rows and 9 runs at
    // the shipped values (4 x 111); the low pulse, the only pulse-width table the corner ships, in 2
    // states, 6 x 11 + 3 + 6 (75). That is 622.
    #[test]
    fn audit_count_of_the_clock_gate_by_hand() {
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts = characterize::select(
            &flow,
            &description,
            &["dlclkp_1".to_string()],
            &["tt_025C_1v80".to_string()],
        )
        .unwrap();
        let corners =
            characterize::read_corners(&description, &["tt_025C_1v80".to_string()]).unwrap();
        assert_eq!(
            count(
                &description,
                &corners,
                &parts,
                characterize::SEARCH_TRANSIENTS as f64
            )
            .unwrap(),
            622
        );
    }

    // clkinv_1 at tt_025C_1v80, by hand: the settling runs at both ends of the grid (2); no probe; A
    // to Y ships its four tables on one 7 x 7 grid, measured once in its one state (49). That is 51.
    #[test]
    fn audit_count_of_the_inverter_by_hand() {
        let flow = Flow::read(None).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts = characterize::select(
            &flow,
            &description,
            &["clkinv_1".to_string()],
            &["tt_025C_1v80".to_string()],
        )
        .unwrap();
        let corners =
            characterize::read_corners(&description, &["tt_025C_1v80".to_string()]).unwrap();
        assert_eq!(
            count(
                &description,
                &corners,
                &parts,
                characterize::SEARCH_TRANSIENTS as f64
            )
            .unwrap(),
            51
        );
    }

    // The estimate names the costs it rests on: the flow's last run, or the fixed figure.
    #[test]
    fn the_estimate_says_what_it_rests_on() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let parts = vec![
            characterize::Part {
                library: "ogrin".into(),
                cell: "clkinv_1".into(),
                corner: TT.into(),
            },
            characterize::Part {
                library: "ogrin".into(),
                cell: "dlclkp_1".into(),
                corner: TT.into(),
            },
        ];
        let text = estimate_text(&description, &parts, &[51, 622], "ci", None, 11.0).unwrap();
        assert_eq!(
            text,
            "Estimate: the audit counts about 673 transients, those whose values build/cache already holds included, though they take no simulation.\n\
             Each constraint search is counted at 11.0 transients, since no earlier run of flow ci measured its searches.\n  \
             sky130_fd_sc_hd__clkinv_1 at tt_025C_1v80: 51\n  \
             sky130_fd_sc_hd__dlclkp_1 at tt_025C_1v80: 622\n"
        );
        let costs = characterize::Costs {
            run: "ci-0000000-2026-12-21-1".into(),
            searches: 10,
            search_runs: 107,
            ..characterize::Costs::default()
        };
        let text = estimate_text(
            &description,
            &parts[..1],
            &[51],
            "ci",
            Some(&costs),
            costs.per_search(),
        )
        .unwrap();
        assert!(text.contains("Each constraint search is counted at 10.7 transients, as run ci-0000000-2026-12-21-1 measured them.\n"), "{text}");
        let error = estimate_text(
            &description,
            &[characterize::Part {
                library: "ogrin".into(),
                cell: "nokit_cell".into(),
                corner: TT.into(),
            }],
            &[1],
            "ci",
            None,
            11.0,
        )
        .unwrap_err();
        assert!(format!("{error:#}").contains("nokit_cell"), "{error:#}");
    }

    // Every cell of the library is named at a corner, also where the run selects one of them.
    #[test]
    fn libraries_at_a_corner_follow_the_flow() {
        let flow = Flow::read(Some(Path::new("flows/full.toml"))).unwrap();
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        let libraries = libraries_at(&flow, &description, "ss_100C_1v60").unwrap();
        let names: Vec<(&str, Vec<&str>)> = libraries
            .iter()
            .map(|(name, cells)| (name.as_str(), cells.iter().map(String::as_str).collect()))
            .collect();
        assert_eq!(
            names,
            [
                (
                    "ogrin",
                    vec!["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__clkinv_1"]
                ),
                (
                    "ogrin_seq",
                    vec!["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlxbn_2"]
                ),
                (
                    "ogrin_scan",
                    vec!["sky130_fd_sc_hd__sdlclkp_4", "sky130_fd_sc_hd__sdfxtp_1"]
                )
            ]
        );
        assert!(libraries_at(&flow, &description, "nokit_corner")
            .unwrap()
            .is_empty());
    }

    // Sense and timing type run every side state at both ends of the grid: CLK to Q of sdfxtp_1
    // through D and SCD at both levels of the other data pin (4), and the latches' arcs.
    #[test]
    fn behaviour_runs_by_hand() {
        let description = Description::for_kit("sky130_fd_sc_hd").unwrap();
        assert_eq!(
            behaviour_runs(description.cell("sdfxtp_1").unwrap()).unwrap(),
            8
        );
        // D to Q open (1), GATE to Q with D high and low (2)
        assert_eq!(
            behaviour_runs(description.cell("dlxtp_1").unwrap()).unwrap(),
            6
        );
        // and the same for Q_N
        assert_eq!(
            behaviour_runs(description.cell("dlxbn_2").unwrap()).unwrap(),
            12
        );
    }
}
