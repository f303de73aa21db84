use crate::cells::{Cell, Description};
use crate::characterize::delay::TABLE_NAMES;
use crate::characterize::{
    constraint, corners_of, left_out_path, liberty_path, slot_label, unique, write, Part, Work,
};
use crate::liberty::{self, template_variables, Group, Header, Table, TimingView};
use crate::spice::cache;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

// Reason wording that marks an accuracy gate, matched after folding case and '-' or '_' to a space
const GATE_WORDS: [&str; 3] = ["kit median", "unseen", "timed path"];
const ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LeftOut {
    pub label: String,
    pub reason: String, // after the label's ': ', such as "left out, off by 3.25 ps"
    pub origin: String, // the list it stands in
    pub line: usize,
}

// Second '/' part of CELL/CORNER/PART, or None when the label has fewer than three non-empty parts
fn corner_of(label: &str) -> Option<&str> {
    let parts: Vec<&str> = label.split('/').collect();
    if parts.len() < 3 || parts.iter().any(|part| part.is_empty()) {
        return None;
    }
    Some(parts[1])
}

// PARSING
pub fn parse_pending(text: &str, origin: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        if !key.contains(':') {
            bail!("{origin} line {line}: key '{key}' has no ':'");
        }
        if key.split(':').any(|part| part.is_empty()) {
            bail!("{origin} line {line}: key '{key}' has an empty part between its ':'");
        }
        if reason.is_empty() {
            bail!("{origin} line {line}: row '{key}' has a key but no reason");
        }
        if let Some(label) = key.strip_prefix("left-out:") {
            if corner_of(label).is_none() {
                bail!("{origin} line {line}: left-out label '{label}' is not CELL/CORNER/PART");
            }
        }
        if let Some(first) = seen.insert(key.to_string(), line) {
            bail!("{origin} line {line}: key '{key}' stands twice, first at line {first}");
        }
        rows.push(Row {
            key: key.to_string(),
            reason: reason.to_string(),
            line,
        });
    }
    Ok(rows)
}

pub fn parse_left_out(text: &str, origin: &str) -> Result<Vec<LeftOut>> {
    let mut entries: Vec<LeftOut> = Vec::new();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let raw = raw.trim_end_matches('\r');
        let garbled = || {
            format!("{origin} line {line}: expected 'LABEL: left out, ...' or 'LABEL: failed, ...', found '{raw}'")
        };
        let Some((label, rest)) = raw.split_once(": ") else {
            bail!(garbled())
        };
        let detail = rest
            .strip_prefix("left out, ")
            .or_else(|| rest.strip_prefix("failed, "));
        let Some(detail) = detail else {
            bail!(garbled())
        };

        // A miss whose error is not a number is written with nothing after the comma.
        if detail.trim().is_empty() {
            bail!(
                "{origin} line {line}: '{label}' gives no error after '{}'",
                &rest[..rest.len() - detail.len()]
            );
        }
        if label.is_empty() || label.contains(char::is_whitespace) || corner_of(label).is_none() {
            bail!("{origin} line {line}: label '{label}' is not CELL/CORNER/PART");
        }
        if let Some(first) = seen.insert(label.to_string(), line) {
            bail!("{origin} line {line}: '{label}' stands twice, first at line {first}");
        }
        entries.push(LeftOut {
            label: label.to_string(),
            reason: rest.to_string(),
            origin: origin.to_string(),
            line,
        });
    }
    Ok(entries)
}

fn short_name(cell: &str) -> &str {
    cell.split_once("__").map_or(cell, |(_, short)| short)
}

fn shown(path: &Path, root: &Path) -> String {
    path.strip_prefix(root)
        .unwrap_or(path)
        .display()
        .to_string()
}

// LEFT-OUT LIST OF A LIBRARY
// A run writes a library file and its left-out list together, so one without the other is refused.
// `cells` are the library's cells in the flow, by short or full name. None where neither is written.
pub fn library_left_out(
    root: &Path,
    library: &str,
    corner: &str,
    cells: &[String],
) -> Result<Option<Vec<LeftOut>>> {
    let file = liberty_path(root, library, corner);
    let list = left_out_path(root, library, corner);
    let (file_shown, list_shown) = (shown(&file, root), shown(&list, root));
    match (file.is_file(), list.is_file()) {
        (false, false) => return Ok(None),
        (true, false) => bail!("{file_shown} has no left-out list {list_shown} beside it; the library must be written again by a run of this version, which writes the list with it"),
        (false, true) => bail!("{list_shown} stands without its library {file_shown}; the library must be written again by a run of this version, which writes the two together"),
        (true, true) => {}
    }
    let text = std::fs::read_to_string(&list)
        .with_context(|| format!("cannot read the left-out list {list_shown}"))?;
    let entries = parse_left_out(&text, &list_shown)?;
    for entry in &entries {
        let mut parts = entry.label.split('/');
        let (cell, at) = (parts.next().unwrap_or(""), parts.next().unwrap_or(""));
        if at != corner {
            bail!(
                "{list_shown} line {}: {} is at {at}, but the list is that of library {library} at {corner}",
                entry.line,
                entry.label
            );
        }
        if !cells
            .iter()
            .any(|name| short_name(name) == short_name(cell))
        {
            bail!(
                "{list_shown} line {}: {cell} is not a cell of library {library} ({})",
                entry.line,
                cells.join(", ")
            );
        }
    }
    Ok(Some(entries))
}

// TABLES OF A WRITTEN LIBRARY
// The sign-off notes a missing setup or hold table without failing, so a library written before its
// constraint tables were measured would pass. Every group the cell description derives must therefore
// be in the file, readable, or on the left-out list beside it, and never both.
#[derive(Debug)]
enum Piece {
    Held,
    Absent,
    Garbled(String),
}

fn number_piece(group: Option<&Group>, name: &str) -> Piece {
    match group.and_then(|group| group.simple(name)) {
        None => Piece::Absent,
        Some(value) => match value.as_f64() {
            Ok(number) if number.is_finite() => Piece::Held,
            Ok(number) => Piece::Garbled(format!("{number} is not a finite number")),
            Err(error) => Piece::Garbled(error.to_string()),
        },
    }
}

// The first table of that kind among the timing groups, read with the library's templates.
fn table_piece<'a>(
    mut timings: impl Iterator<Item = TimingView<'a>>,
    kind: &str,
    library: &Group,
) -> Piece {
    match timings.find_map(|timing| timing.table_group(kind)) {
        None => Piece::Absent,
        Some(table) => match Table::from_group_with_templates(table, library) {
            Ok(_) => Piece::Held,
            Err(error) => Piece::Garbled(format!("{error:#}")),
        },
    }
}

type Pieces = Vec<(&'static str, Piece)>;

// Each slot of the whole cell, as Work::slots names it, with the pieces the writer puts in the file.
fn slot_pieces(cell: &Cell, group: &Group, library: &Group) -> Result<Vec<(String, Pieces)>> {
    let work = Work::of(cell, &[])?;
    let mut slots = Vec::new();

    // DELAY ARCS
    for arc in &work.delays {
        let pin = liberty::pin(group, &arc.to);
        let pieces = TABLE_NAMES
            .iter()
            .map(|&kind| {
                let timings = pin
                    .into_iter()
                    .flat_map(liberty::timing_groups)
                    .filter(|timing| timing.is_related_to(&arc.from));
                (kind, table_piece(timings, kind, library))
            })
            .collect();
        slots.push((arc.label(), pieces));
    }

    // CONSTRAINTS
    if !work.checks.is_empty() {
        let plans = constraint::plans(cell)?;
        for check in &work.checks {
            let (constrained, related) = plans.pins(*check);
            let timing_type = plans.timing_type(*check);
            let timings = liberty::pin(group, constrained)
                .into_iter()
                .flat_map(liberty::timing_groups)
                .filter(|timing| {
                    timing.is_related_to(related) && timing.timing_type == timing_type
                });
            let piece = table_piece(timings, check.table(), library);
            slots.push((plans.name(*check), vec![(check.table(), piece)]));
        }
    }

    // CAPACITANCE AND LEAKAGE
    for name in &work.pins {
        let pin = liberty::pin(group, name);
        let pieces = ["capacitance", "rise_capacitance", "fall_capacitance"]
            .into_iter()
            .map(|simple| (simple, number_piece(pin, simple)))
            .collect();
        slots.push((format!("capacitance/{name}"), pieces));
    }
    if work.leakage {
        let states: Vec<&Group> = group.groups("leakage_power").collect();
        let state_piece = if states.is_empty() {
            Piece::Absent
        } else {
            states
                .iter()
                .map(|state| number_piece(Some(state), "value"))
                .find(|piece| !matches!(piece, Piece::Held))
                .unwrap_or(Piece::Held)
        };
        slots.push((
            "leakage".to_string(),
            vec![
                (
                    "cell_leakage_power",
                    number_piece(Some(group), "cell_leakage_power"),
                ),
                ("leakage_power", state_piece),
            ],
        ));
    }
    Ok(slots)
}

// Problems with the tables of `cells` (short names) in one written library, naming `file`.
pub fn missing_slots(
    file: &str,
    library: &Group,
    description: &Description,
    cells: &[String],
    corner: &str,
    left_out: &[LeftOut],
) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for short in cells {
        let cell = description.cell(short)?;
        let full_name = description.full_name(cell);
        let derived = Work::of(cell, &[])?.slots(cell)?;

        // The list's lines of this cell, by slot
        let mut listed: BTreeMap<&str, &LeftOut> = BTreeMap::new();
        for entry in left_out {
            let mut parts = entry.label.splitn(3, '/');
            let (name, at, slot) = (
                parts.next().unwrap_or(""),
                parts.next().unwrap_or(""),
                parts.next().unwrap_or(""),
            );
            if short_name(name) != cell.name || at != corner {
                continue;
            }
            if !derived.iter().any(|known| known == slot) {
                found.push(format!(
                    "{} line {}: {} names {slot}, which the cell description does not derive for {full_name} ({})",
                    entry.origin,
                    entry.line,
                    entry.label,
                    derived.join(", ")
                ));
            }
            listed.insert(slot, entry);
        }

        let Some(group) = liberty::cell(library, &full_name) else {
            let unlisted: Vec<&str> = derived
                .iter()
                .map(String::as_str)
                .filter(|slot| !listed.contains_key(slot))
                .collect();
            if !unlisted.is_empty() {
                found.push(format!(
                    "{file} holds no cell {full_name}, and its left-out list does not name {}",
                    unlisted.join(", ")
                ));
            }
            continue;
        };

        for (slot, pieces) in slot_pieces(cell, group, library)? {
            let label = slot_label(&full_name, corner, &slot);
            let names = |wanted: fn(&Piece) -> bool| -> Vec<&str> {
                pieces
                    .iter()
                    .filter(|(_, piece)| wanted(piece))
                    .map(|(name, _)| *name)
                    .collect()
            };
            let held = names(|piece| !matches!(piece, Piece::Absent));
            let absent = names(|piece| matches!(piece, Piece::Absent));
            for (name, piece) in &pieces {
                if let Piece::Garbled(why) = piece {
                    found.push(format!(
                        "{file}: {label} has a {name} that can not be read: {why}"
                    ));
                }
            }
            match listed.get(slot.as_str()) {
                Some(entry) if !held.is_empty() => found.push(format!(
                    "{file} holds {label} ({}), which {} line {} lists as left out",
                    held.join(", "),
                    entry.origin,
                    entry.line
                )),
                None if !absent.is_empty() => found.push(format!(
                    "{file} lacks {label} ({} missing), and its left-out list does not name it",
                    absent.join(", ")
                )),
                _ => {}
            }
        }
    }
    Ok(found)
}

// RULES
fn is_present_row(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    parts.len() >= 3 && parts[1] == "liberty" && key.ends_with("/present")
}

fn names_gate(reason: &str) -> Option<&'static str> {
    let folded: String = reason
        .to_lowercase()
        .chars()
        .map(|c| if c == '-' || c == '_' { ' ' } else { c })
        .collect();
    let folded = folded.split_whitespace().collect::<Vec<_>>().join(" ");
    GATE_WORDS.into_iter().find(|word| folded.contains(word))
}

fn names_run(reason: &str) -> bool {
    reason.match_indices("(run ").any(|(start, opening)| {
        let after = &reason[start + opening.len()..];
        after
            .split_once(')')
            .is_some_and(|(name, _)| !name.is_empty() && !name.contains(char::is_whitespace))
    })
}

// A left-out label is judged against the run only where the flow measures its cell at its corner.
pub fn problems(
    rows: &[Row],
    left_out: &[LeftOut],
    parts: &[Part],
    cache_bytes: u64,
    cache_limit: Option<u64>,
) -> Vec<String> {
    let mut found = Vec::new();
    let written: BTreeSet<&str> = left_out.iter().map(|entry| entry.label.as_str()).collect();
    let listed: BTreeSet<&str> = rows
        .iter()
        .filter_map(|row| row.key.strip_prefix("left-out:"))
        .collect();

    // ACCURACY GATES AND LISTED PARTS
    for row in rows {
        let name = format!("pending line {} ({})", row.line, row.key);
        let key = row.key.to_lowercase();
        if let Some(check) = key.split(':').find(|part| ACCURACY_CHECKS.contains(part)) {
            found.push(format!(
                "{name}: the accuracy check '{check}' never stands on the pending list"
            ));
        }
        if key.starts_with("gate:") {
            found.push(format!("{name}: a gate never stands on the pending list"));
        }

        // Left-out rows state their measured error by design, so only their run is read.
        if let Some(label) = row.key.strip_prefix("left-out:") {
            let cell = label.split('/').next().unwrap_or("");
            let measured = |corner: &str| {
                parts
                    .iter()
                    .any(|part| part.corner == corner && short_name(&part.cell) == short_name(cell))
            };
            match corner_of(label) {
                Some(corner) if measured(corner) => {
                    if !written.contains(label) {
                        found.push(format!(
                            "{name}: {label} is listed as left out, but the run wrote it"
                        ));
                    }
                }
                Some(corner) => {
                    if !names_run(&row.reason) {
                        found.push(format!("{name}: {cell} at corner {corner} is outside the flow, so the reason must name the run that measured it as '(run NAME)'"));
                    }
                }
                None => found.push(format!(
                    "{name}: left-out label '{label}' is not CELL/CORNER/PART"
                )),
            }
        } else if !is_present_row(&row.key) {
            if let Some(word) = names_gate(&row.reason) {
                found.push(format!(
                    "{name}: the reason names an accuracy gate ('{word}')"
                ));
            }
        }
    }

    // PARTS THE RUN LEFT OUT
    for entry in left_out {
        if !listed.contains(entry.label.as_str()) {
            found.push(format!(
                "{} line {}: {} is left out of the library but not listed as left-out:{}",
                entry.origin, entry.line, entry.label, entry.label
            ));
        }
    }

    // CACHE
    if let Some(limit) = cache_limit {
        if cache_bytes > limit {
            found.push(format!(
                "the cache holds {cache_bytes} bytes, more than the {limit} allowed"
            ));
        }
    }
    found
}

// FIXED CASES
// A point where an independent bench disagreed with a written table, judged on every run.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String,
    pub related_slew_ps: f64,
    pub constrained_slew_ps: Option<f64>, // none for a pulse-width table
    pub bench_ps: f64,
    pub allowed_ps: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Cases {
    case: Vec<Case>,
}

pub fn parse_cases(text: &str, origin: &str) -> Result<Vec<Case>> {
    let cases: Cases =
        toml::from_str(text).with_context(|| format!("cannot read the fixed cases {origin}"))?;
    let mut names = BTreeSet::new();
    for case in &cases.case {
        ensure!(
            names.insert(case.name.as_str()),
            "{origin}: case {} is given twice",
            case.name
        );
        ensure!(
            case.allowed_ps > 0.0 && case.allowed_ps.is_finite(),
            "{origin}: case {} allows {} ps",
            case.name,
            case.allowed_ps
        );
        ensure!(
            [case.related_slew_ps, case.bench_ps]
                .iter()
                .chain(&case.constrained_slew_ps)
                .all(|value| value.is_finite()),
            "{origin}: case {} has a figure that is not a number",
            case.name
        );
    }
    Ok(cases.case)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Outcome {
    Agrees(f64), // written less bench, in ps
    Misses(f64),
    LeftOut,
}

// The written table's value at the case's point, by the library's own interpolation.
pub fn judge(case: &Case, library: &Group) -> Result<Outcome> {
    let header = Header::from_library(library)?;
    let time = header.units.time;
    let cell = liberty::cell(library, &case.cell)
        .ok_or_else(|| anyhow!("case {}: the library has no cell {}", case.name, case.cell))?;
    let pin = liberty::pin(cell, &case.pin)
        .ok_or_else(|| anyhow!("case {}: {} has no pin {}", case.name, case.cell, case.pin))?;
    let Some(timing) = liberty::timing_groups(pin).find(|timing| {
        timing.is_related_to(&case.related_pin) && timing.timing_type == case.timing_type
    }) else {
        return Ok(Outcome::LeftOut);
    };
    let Some(table) = timing.table(&case.table, library)? else {
        return Ok(Outcome::LeftOut);
    };
    let variables = template_variables(library, &table.template)
        .ok_or_else(|| anyhow!("case {}: template {} is missing", case.name, table.template))?;
    let related = case.related_slew_ps * 1e-12 / time;
    let constrained = case.constrained_slew_ps.map(|slew| slew * 1e-12 / time);
    let names: Vec<&str> = variables.iter().map(String::as_str).collect();
    let value = match (names.as_slice(), constrained) {
        (["related_pin_transition", "constrained_pin_transition"], Some(constrained)) => {
            table.lookup(related, constrained)
        }
        (["constrained_pin_transition", "related_pin_transition"], Some(constrained)) => {
            table.lookup(constrained, related)
        }
        (["related_pin_transition"], None) => table.lookup(related, 0.0),
        ([_, _], None) => bail!(
            "case {}: template {} has two variables and the case gives no constrained_slew_ps",
            case.name,
            table.template
        ),
        (["related_pin_transition"], Some(_)) => bail!(
            "case {}: template {} has the related pin's slew alone, and the case gives a constrained_slew_ps",
            case.name,
            table.template
        ),
        (other, _) => bail!(
            "case {}: template {} has variables {other:?}",
            case.name,
            table.template
        ),
    };
    let difference = value * time / 1e-12 - case.bench_ps;
    Ok(if difference.abs() <= case.allowed_ps {
        Outcome::Agrees(difference)
    } else {
        Outcome::Misses(difference)
    })
}

pub fn case_problems(rows: &[Row], outcomes: &[(Case, Outcome)]) -> Vec<String> {
    let listed: BTreeSet<&str> = rows
        .iter()
        .filter_map(|row| row.key.strip_prefix("case:"))
        .collect();
    let mut found = Vec::new();
    for (case, outcome) in outcomes {
        let row = listed.contains(case.name.as_str());
        match outcome {
            Outcome::Misses(difference) if !row => found.push(format!("case {} misses the bench by {difference:+.2} ps against {} ps allowed and is not listed as case:{}", case.name, case.allowed_ps, case.name)),
            Outcome::Agrees(difference) if row => found.push(format!("case {} now agrees with the bench ({difference:+.2} ps); remove its row case:{}", case.name, case.name)),
            _ => {}
        }
    }
    found
}

// Every run that a written library names must have finished, which its summary shows: a run that
// failed while writing may leave libraries behind without one.
pub fn unfinished_runs(root: &Path, library: &Path) -> Result<Vec<String>> {
    let named = unique(write::cell_runs(library)?.into_iter().map(|(_, run)| run));
    Ok(named
        .into_iter()
        .filter(|run| !root.join("build/runs").join(run).join("summary.md").is_file())
        .map(|run| {
            format!(
                "{} names run {run}, but build/runs/{run}/ holds no summary.md, so that run did not finish",
                shown(library, root)
            )
        })
        .collect())
}

pub fn run(
    root: &Path,
    pending: &Path,
    cache_folder: &Path,
    parts: &[Part],
    description: &Description,
    case_files: &[PathBuf],
    cache_limit: Option<u64>,
) -> Result<()> {
    if corners_of(parts).is_empty() {
        bail!("no corner of the flow was given, so no left-out row can be compared with the run");
    }
    let pending_text = std::fs::read_to_string(pending)
        .with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let rows = parse_pending(&pending_text, &pending.display().to_string())?;

    // LIBRARIES, THEIR LISTS, TABLES AND RUNS
    let mut entries = Vec::new();
    let mut unfinished = Vec::new();
    let mut untabled = Vec::new();
    let mut libraries: BTreeMap<String, Group> = BTreeMap::new();
    let mut read: Vec<(&str, &str)> = Vec::new();
    for part in parts {
        let key = (part.library.as_str(), part.corner.as_str());
        if read.contains(&key) {
            continue;
        }
        read.push(key);
        let cells: Vec<String> = parts
            .iter()
            .filter(|other| other.library == part.library && other.corner == part.corner)
            .map(|other| other.cell.clone())
            .collect();
        let file = liberty_path(root, &part.library, &part.corner);
        let Some(found) = library_left_out(root, &part.library, &part.corner, &cells)? else {
            bail!(
                "{} is not written, so the pending list can not be compared with a run; characterise the flow first",
                shown(&file, root)
            );
        };
        let library = liberty::parse_file(&file)?;
        untabled.extend(missing_slots(
            &shown(&file, root),
            &library,
            description,
            &cells,
            &part.corner,
            &found,
        )?);
        libraries.insert(format!("{}__{}.lib", part.library, part.corner), library);
        entries.extend(found);
        unfinished.extend(unfinished_runs(root, &file)?);
    }

    if !cache_folder.is_dir() {
        bail!("cache folder {} is missing", cache_folder.display());
    }
    let cache_bytes = cache::size(cache_folder)?;

    println!("{}:", pending.display());
    print!("{pending_text}");
    if !pending_text.is_empty() && !pending_text.ends_with('\n') {
        println!();
    }
    println!(
        "{}: {} bytes ({:.1} MB), {}",
        cache_folder.display(),
        cache_bytes,
        cache_bytes as f64 / 1e6,
        match cache_limit {
            Some(limit) => format!("held to {:.0} MB by the flow", limit as f64 / 1e6),
            None => "with no bound, since the flow names none".to_string(),
        }
    );

    let mut cases = Vec::new();
    for file in case_files {
        let text = std::fs::read_to_string(file)
            .with_context(|| format!("cannot read the fixed cases {}", file.display()))?;
        cases.extend(parse_cases(&text, &file.display().to_string())?);
    }
    let mut names = BTreeSet::new();
    for case in &cases {
        ensure!(
            names.insert(case.name.clone()),
            "case {} is given in two of the fixed-case files",
            case.name
        );
    }
    if case_files.is_empty() {
        println!("the flow names no fixed cases");
    }
    let mut outcomes = Vec::new();
    for case in cases {
        let short = case.cell.rsplit("__").next().unwrap_or(&case.cell);
        let Some(part) = parts
            .iter()
            .find(|part| part.cell == short && part.corner == case.corner)
        else {
            bail!(
                "case {} is {} at {}, which the flow does not cover",
                case.name,
                case.cell,
                case.corner
            );
        };
        let file = format!("{}__{}.lib", part.library, part.corner);
        let outcome = judge(&case, &libraries[&file])?;
        println!(
            "case {}: {}",
            case.name,
            match outcome {
                Outcome::Agrees(difference) => format!(
                    "written {difference:+.2} ps from the bench's {} ps, within {} ps",
                    case.bench_ps, case.allowed_ps
                ),
                Outcome::Misses(difference) => format!(
                    "written {difference:+.2} ps from the bench's {} ps, past {} ps",
                    case.bench_ps, case.allowed_ps
                ),
                Outcome::LeftOut => "its table is left out of the library".to_string(),
            }
        );
        outcomes.push((case, outcome));
    }

    let mut found = problems(&rows, &entries, parts, cache_bytes, cache_limit);
    found.extend(case_problems(&rows, &outcomes));
    found.extend(untabled);
    found.extend(unfinished);
    if !found.is_empty() {
        bail!(
            "{} problem(s) with {}, the flow's libraries with their tables, left-out lists and runs, {} and the fixed cases{}:\n{}",
            found.len(),
            pending.display(),
            cache_folder.display(),
            case_files
                .iter()
                .map(|file| format!(" {}", file.display()))
                .collect::<String>(),
            found
                .iter()
                .map(|problem| format!("  {problem}"))
                .collect::<Vec<_>>()
                .join("\n")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const SETUP: &str = "sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/GATE/setup_rising/rise_constraint";
    const LIMIT: u64 = 100_000_000;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/pending")
            .join(name)
    }

    fn read(name: &str) -> String {
        std::fs::read_to_string(case(name)).unwrap()
    }

    fn part(library: &str, cell: &str, corner: &str) -> Part {
        Part {
            library: library.to_string(),
            cell: cell.to_string(),
            corner: corner.to_string(),
        }
    }

    // The library ogrin of the CI flow, with the given cells at its three corners
    fn flow_of(cells: &[&str]) -> Vec<Part> {
        ["tt_025C_1v80", "tt_100C_1v80", "ff_n40C_1v95"]
            .into_iter()
            .flat_map(|corner| cells.iter().map(move |cell| part("ogrin", cell, corner)))
            .collect()
    }

    fn flow() -> Vec<Part> {
        flow_of(&["dlclkp_1", "clkinv_1"])
    }

    // Two libraries at one corner, as written under tests/cases/pending/two_libraries
    fn parts() -> Vec<Part> {
        vec![
            part("ogrin", "dlclkp_1", "tt_025C_1v80"),
            part("ogrin_seq", "dlxtp_1", "tt_025C_1v80"),
        ]
    }

    fn rows(text: &str) -> Vec<Row> {
        parse_pending(text, "list").unwrap()
    }

    fn left_out(text: &str) -> Vec<LeftOut> {
        parse_left_out(text, "left_out.txt").unwrap()
    }

    fn kit() -> Description {
        Description::for_kit("sky130_fd_sc_hd").unwrap()
    }

    fn error(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // LIMITS
    #[test]
    fn cache_passes_at_the_limit_and_fails_one_byte_over() {
        assert!(problems(&[], &[], &flow(), 100_000_000, Some(LIMIT)).is_empty());
        assert!(problems(&[], &[], &flow(), 100_000_001, None).is_empty());
        let ci = crate::characterize::Flow::read(None).unwrap();
        assert_eq!(ci.cache_limit_mb, Some(100), "the CI sample's cache bound");
        let found = problems(&[], &[], &flow(), 100_000_001, Some(LIMIT));
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("100000001 bytes"), "{found:?}");
    }

    #[test]
    fn good_list_and_run_pass() {
        let found = problems(
            &rows(&read("good.pending")),
            &left_out(&read("good_left_out.txt")),
            &flow(),
            0,
            Some(LIMIT),
        );
        assert!(found.is_empty(), "{found:?}");
    }

    // ACCURACY GATES
    #[test]
    fn every_form_of_accuracy_gate_fails() {
        let found = problems(&rows(&read("gates.pending")), &[], &flow(), 0, Some(LIMIT));
        for key in [
            "ogrin:arcs:",
            "ogrin_seq:reference ",
            "gate:x",
            "mission:median",
            "mission:unseen",
            "ogrin-full:logic:paths",
        ] {
            assert!(
                found.iter().any(|problem| problem.contains(key.trim_end())),
                "{key} not caught in {found:?}"
            );
        }
        assert_eq!(found.len(), 6, "{found:?}");
    }

    #[test]
    fn left_out_and_present_rows_may_state_errors() {
        let text = format!(
            "left-out:{SETUP} off by 3.25 ps, kit median 11.6%, on unseen points (run ci-667a02f-2026-12-19)\n\
             ogrin:liberty:sky130_fd_sc_hd__dlclkp_1/ss_100C_1v60/present library not written, its unseen points miss\n"
        );
        let found = problems(
            &rows(&text),
            &left_out(&format!("{SETUP}: left out, off by 3.25 ps\n")),
            &flow(),
            0,
            Some(LIMIT),
        );
        assert!(found.is_empty(), "{found:?}");
    }

    // LEFT-OUT PARTS
    // A scan cell's table at a CI corner is not the CI run's to write, so its row names its own run.
    #[test]
    fn left_out_row_of_a_cell_outside_the_flow_names_its_run() {
        let label = "sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/D/setup_rising/rise_constraint";
        let with_run = format!("left-out:{label} left out of the library: off by 12.57 ps (run scan-c1dff23-2026-12-21-1)\n");
        assert!(problems(&rows(&with_run), &[], &flow(), 0, Some(LIMIT)).is_empty());
        let without = format!("left-out:{label} left out of the library: off by 12.57 ps\n");
        let found = problems(&rows(&without), &[], &flow(), 0, Some(LIMIT));
        assert_eq!(found.len(), 1);
        assert!(
            found[0]
                .contains("sky130_fd_sc_hd__sdfxtp_1 at corner tt_025C_1v80 is outside the flow"),
            "{found:?}"
        );
        let found = problems(
            &rows(&with_run),
            &[],
            &flow_of(&["sdfxtp_1"]),
            0,
            Some(LIMIT),
        );
        assert!(
            found.len() == 1 && found[0].contains("listed as left out, but the run wrote it"),
            "{found:?}"
        );
    }

    #[test]
    fn unlisted_left_out_table_fails() {
        let found = problems(
            &[],
            &left_out(&format!("{SETUP}: left out, off by 3.25 ps\n")),
            &flow(),
            0,
            Some(LIMIT),
        );
        assert_eq!(found.len(), 1);
        assert!(
            found[0].contains("left_out.txt line 1") && found[0].contains(SETUP),
            "{found:?}"
        );
    }

    #[test]
    fn listed_table_written_again_fails() {
        let found = problems(&rows(&read("good.pending")), &[], &flow(), 0, Some(LIMIT));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(
            found[0].contains("pending line 4") && found[0].contains("the run wrote it"),
            "{found:?}"
        );
    }

    // The CI flow measures dlxtp_1 at tt_025C_1v80 alone, though ogrin covers tt_100C_1v80 too.
    #[test]
    fn cell_of_the_flow_at_a_corner_it_is_not_measured_at_needs_its_run() {
        let label = "sky130_fd_sc_hd__dlxtp_1/tt_100C_1v80/D/setup_falling/rise_constraint";
        let mut ci = flow();
        ci.push(part("ogrin_seq", "dlxtp_1", "tt_025C_1v80"));
        let with_run = format!("left-out:{label} off by 4.1 ps (run full-abc1234-2026-12-20)\n");
        assert!(problems(&rows(&with_run), &[], &ci, 0, Some(LIMIT)).is_empty());
        let found = problems(
            &rows(&format!("left-out:{label} off by 4.1 ps\n")),
            &[],
            &ci,
            0,
            Some(LIMIT),
        );
        assert!(
            found.len() == 1
                && found[0].contains("dlxtp_1 at corner tt_100C_1v80 is outside the flow"),
            "{found:?}"
        );
    }

    #[test]
    fn corner_outside_the_flow_needs_its_run() {
        let label = "sky130_fd_sc_hd__dlclkp_1/ss_100C_1v60/GATE/hold_rising/fall_constraint";
        let with_run = format!("left-out:{label} off by 4.1 ps (run full-abc1234-2026-12-20)\n");
        assert!(problems(&rows(&with_run), &[], &flow(), 0, Some(LIMIT)).is_empty());
        for reason in [
            "off by 4.1 ps",
            "off by 4.1 ps (run )",
            "off by 4.1 ps (run full abc)",
        ] {
            let found = problems(
                &rows(&format!("left-out:{label} {reason}\n")),
                &[],
                &flow(),
                0,
                Some(LIMIT),
            );
            assert_eq!(found.len(), 1, "{reason}: {found:?}");
            assert!(
                found[0].contains("ss_100C_1v60") && found[0].contains("(run NAME)"),
                "{found:?}"
            );
        }
    }

    // MISSING AND GARBLED INPUT
    #[test]
    fn garbled_pending_rows_fail_with_their_line() {
        let message = error(parse_pending(
            &read("no_reason.pending"),
            "no_reason.pending",
        ));
        assert!(
            message.contains("no_reason.pending line 3") && message.contains("no reason"),
            "{message}"
        );
        let message = error(parse_pending(
            &read("duplicate.pending"),
            "duplicate.pending",
        ));
        assert!(
            message.contains("duplicate.pending line 3") && message.contains("first at line 1"),
            "{message}"
        );
        let message = error(parse_pending("mission-audit not built yet\n", "list"));
        assert!(
            message.contains("list line 1") && message.contains("no ':'"),
            "{message}"
        );
        let message = error(parse_pending(
            "left-out:sky130_fd_sc_hd__dlclkp_1 left out\n",
            "list",
        ));
        assert!(
            message.contains("list line 1") && message.contains("CELL/CORNER/PART"),
            "{message}"
        );
    }

    #[test]
    fn garbled_left_out_lines_fail_with_their_line() {
        let message = error(parse_left_out(
            &read("garbled_left_out.txt"),
            "garbled_left_out.txt",
        ));
        assert!(message.contains("garbled_left_out.txt line 2"), "{message}");
        for (text, expected) in [
            (format!("{SETUP}: left out, \n"), "gives no error"),
            (
                format!("{SETUP}: skipped, off by 1 ps\n"),
                "expected 'LABEL",
            ),
            (
                "sky130_fd_sc_hd__dlclkp_1: failed, no bench\n".to_string(),
                "CELL/CORNER/PART",
            ),
            (
                format!("{SETUP}: failed, no bench\n{SETUP}: failed, no bench\n"),
                "first at line 1",
            ),
        ] {
            let message = error(parse_left_out(&text, "left_out.txt"));
            assert!(
                message.contains("left_out.txt line") && message.contains(expected),
                "{message}"
            );
        }
    }

    #[test]
    fn empty_left_out_is_valid() {
        assert!(left_out(&read("empty_left_out.txt")).is_empty());
    }

    #[test]
    fn missing_files_fail_with_their_path() {
        let root = case("two_libraries");
        let message = error(run(
            &root,
            &case("absent.pending"),
            &case("cache"),
            &parts(),
            &kit(),
            &[case("no_cases.toml")],
            Some(LIMIT),
        ));
        assert!(message.contains("absent.pending"), "{message}");
        let message = error(run(
            &root,
            &case("two_libraries.pending"),
            &case("absent_cache"),
            &parts(),
            &kit(),
            &[case("no_cases.toml")],
            Some(LIMIT),
        ));
        assert!(
            message.contains("absent_cache") && message.contains("missing"),
            "{message}"
        );
        let message = error(run(
            &root,
            &case("two_libraries.pending"),
            &case("cache"),
            &[],
            &kit(),
            &[case("no_cases.toml")],
            Some(LIMIT),
        ));
        assert!(message.contains("no corner of the flow"), "{message}");
    }

    #[test]
    fn run_passes_on_good_files_and_lists_every_problem() {
        checked(&case("two_libraries"), &case("two_libraries.pending")).unwrap();
        let message = error(run(
            &case("two_libraries"),
            &case("gates.pending"),
            &case("cache"),
            &parts(),
            &kit(),
            &[case("no_cases.toml")],
            Some(LIMIT),
        ));
        assert!(message.starts_with("8 problem(s)"), "{message}");
    }

    // LEFT-OUT LISTS BESIDE THE LIBRARIES
    fn checked(root: &Path, pending: &Path) -> Result<()> {
        run(
            root,
            pending,
            &case("cache"),
            &parts(),
            &kit(),
            &[case("cases.toml")],
            Some(LIMIT),
        )
    }

    #[test]
    fn fixed_cases_come_from_every_file_named_and_each_name_once() {
        let root = case("two_libraries");
        let pending = case("two_libraries.pending");
        let run_with = |files: &[PathBuf]| {
            run(
                &root,
                &pending,
                &case("cache"),
                &parts(),
                &kit(),
                files,
                Some(LIMIT),
            )
        };
        run_with(&[case("cases.toml"), case("no_cases.toml")]).unwrap();
        let message = error(run_with(&[case("cases.toml"), case("cases.toml")]));
        assert!(
            message.contains("given in two of the fixed-case files"),
            "{message}"
        );
        let message = error(run_with(&[case("cases.toml"), case("absent_cases.toml")]));
        assert!(message.contains("absent_cases.toml"), "{message}");
    }

    // A copy of the two written libraries, their lists and runs, to change one file in
    fn copied(test: &str) -> PathBuf {
        let root =
            std::env::temp_dir().join(format!("ogrin-pending-{}-{test}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        crate::testing::copy_tree(&case("two_libraries"), &root);
        root
    }

    const SEQ_LIST: &str = "build/liberty/ogrin_seq__tt_025C_1v80.left_out.txt";
    const GATE_LIST: &str = "build/liberty/ogrin__tt_025C_1v80.left_out.txt";

    #[test]
    fn each_library_is_judged_by_its_own_list() {
        let root = copied("own-list");
        let full = read("two_libraries.pending");
        for (dropped, list) in [("dlxtp_1", SEQ_LIST), ("dlclkp_1", GATE_LIST)] {
            let pending = root.join("dropped.pending");
            let kept: Vec<&str> = full
                .lines()
                .filter(|line| !(line.starts_with("left-out:") && line.contains(dropped)))
                .collect();
            std::fs::write(&pending, kept.join("\n") + "\n").unwrap();
            let message = error(checked(&root, &pending));
            assert!(
                message.starts_with("1 problem(s)")
                    && message.contains(&format!("{list} line 1: sky130_fd_sc_hd__{dropped}/")),
                "{message}"
            );
        }

        // A line of the other library's cell
        let line = std::fs::read_to_string(root.join(SEQ_LIST)).unwrap();
        std::fs::write(root.join(GATE_LIST), line).unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains(&format!(
                "{GATE_LIST} line 1: sky130_fd_sc_hd__dlxtp_1 is not a cell of library ogrin"
            )),
            "{message}"
        );

        // A line of another corner
        std::fs::write(
            root.join(GATE_LIST),
            format!("{SETUP}: left out, off by 3.25 ps\n"),
        )
        .unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains(&format!("{GATE_LIST} line 1: {SETUP} is at ff_n40C_1v95")),
            "{message}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_library_without_its_list_or_a_list_without_its_library_fails() {
        let root = copied("unpaired");
        std::fs::remove_file(root.join(SEQ_LIST)).unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains(&format!(
                "build/liberty/ogrin_seq__tt_025C_1v80.lib has no left-out list {SEQ_LIST}"
            )) && message.contains("must be written again by a run of this version"),
            "{message}"
        );

        let root = copied("unpaired");
        std::fs::remove_file(root.join("build/liberty/ogrin_seq__tt_025C_1v80.lib")).unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains(&format!(
                "{SEQ_LIST} stands without its library build/liberty/ogrin_seq__tt_025C_1v80.lib"
            )),
            "{message}"
        );

        std::fs::remove_file(root.join(SEQ_LIST)).unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains("build/liberty/ogrin_seq__tt_025C_1v80.lib is not written"),
            "{message}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_garbled_list_fails_naming_its_line() {
        let root = copied("garbled");
        std::fs::copy(case("garbled_left_out.txt"), root.join(GATE_LIST)).unwrap();
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.contains(&format!("{GATE_LIST} line 2")),
            "{message}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // ogrin_seq names ci-bbbbbbb-2026-12-20-2 after ci-aaaaaaa-2026-12-20-1, which ogrin names too.
    #[test]
    fn a_library_naming_a_run_without_its_summary_fails() {
        let root = copied("summary");
        checked(&root, &case("two_libraries.pending")).unwrap();
        for run in ["ci-bbbbbbb-2026-12-20-2", "ci-aaaaaaa-2026-12-20-1"] {
            let summary = root.join(format!("build/runs/{run}/summary.md"));
            std::fs::rename(&summary, root.join("kept.md")).unwrap();
            let message = error(checked(&root, &case("two_libraries.pending")));
            let seq = format!("build/liberty/ogrin_seq__tt_025C_1v80.lib names run {run}, but build/runs/{run}/ holds no summary.md");
            assert!(message.contains(&seq), "{message}");
            let gate = message.contains(&format!("ogrin__tt_025C_1v80.lib names run {run}"));
            assert_eq!(gate, run.contains("aaaaaaa"), "{message}");
            std::fs::rename(root.join("kept.md"), &summary).unwrap();
        }
        checked(&root, &case("two_libraries.pending")).unwrap();
        std::fs::remove_dir_all(&root).unwrap();
    }

    // TABLES OF A WRITTEN LIBRARY
    const GATE_LIBRARY: &str = "build/liberty/ogrin__tt_025C_1v80.lib";
    const SEQ_LIBRARY: &str = "build/liberty/ogrin_seq__tt_025C_1v80.lib";
    const GATE_HOLD: &str =
        "sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/GATE/hold_rising/fall_constraint";
    const HOLD_VALUES: &str = "values (\"-0.12, -0.47\", \"0.05, -0.30\");";

    // The text without the table group whose values line holds `values`.
    fn cut(text: &str, values: &str) -> String {
        let lines: Vec<&str> = text.lines().collect();
        let at = lines.iter().position(|line| line.contains(values)).unwrap();
        let start = (0..at).rev().find(|&n| lines[n].ends_with(") {")).unwrap();
        let end = (at..lines.len()).find(|&n| lines[n].trim() == "}").unwrap();
        let kept: Vec<&str> = lines[..start]
            .iter()
            .chain(&lines[end + 1..])
            .copied()
            .collect();
        kept.join("\n") + "\n"
    }

    fn edit(root: &Path, file: &str, change: impl Fn(&str) -> String) {
        let path = root.join(file);
        let text = std::fs::read_to_string(&path).unwrap();
        let changed = change(&text);
        assert_ne!(changed, text, "{file} did not change");
        std::fs::write(&path, changed).unwrap();
    }

    // Problems with the tables of one cell of a library given as text, against a list given as text.
    fn slot_problems(library: &str, cell: &str, list: &str) -> Vec<String> {
        let library = liberty::parse(library).unwrap();
        missing_slots(
            "lib",
            &library,
            &kit(),
            &[cell.to_string()],
            "tt_025C_1v80",
            &left_out(list),
        )
        .unwrap()
    }

    fn gate_library() -> String {
        read(&format!("two_libraries/{GATE_LIBRARY}"))
    }

    fn gate_list() -> String {
        read(&format!("two_libraries/{GATE_LIST}"))
    }

    #[test]
    fn complete_libraries_have_every_table_they_derive() {
        assert!(slot_problems(&gate_library(), "dlclkp_1", &gate_list()).is_empty());
        let seq = read(&format!("two_libraries/{SEQ_LIBRARY}"));
        let seq_list = read(&format!("two_libraries/{SEQ_LIST}"));
        assert!(slot_problems(&seq, "dlxtp_1", &seq_list).is_empty());
    }

    // The inverter as a run of the CI flow wrote it
    #[test]
    fn a_written_sample_has_every_table_it_derives() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("liberty/samples/ogrin_clkinv_1__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(path).unwrap();
        assert!(slot_problems(&text, "clkinv_1", "").is_empty());
        let found = slot_problems(
            &text,
            "clkinv_1",
            "sky130_fd_sc_hd__clkinv_1/tt_025C_1v80/A-Y: failed, no bench\n",
        );
        assert!(
            found.len() == 1
                && found[0].contains("(cell_rise, cell_fall, rise_transition, fall_transition), which left_out.txt line 1 lists as left out"),
            "{found:?}"
        );
    }

    #[test]
    fn slots_checked_are_those_the_description_derives() {
        let library = liberty::parse(&gate_library()).unwrap();
        let group = liberty::cell(&library, "sky130_fd_sc_hd__dlclkp_1").unwrap();
        for cell in &kit().cells {
            let checked: Vec<String> = slot_pieces(cell, group, &library)
                .unwrap()
                .into_iter()
                .map(|(slot, _)| slot)
                .collect();
            assert_eq!(
                checked,
                Work::of(cell, &[]).unwrap().slots(cell).unwrap(),
                "{}",
                cell.name
            );
        }
    }

    #[test]
    fn a_missing_table_that_its_list_does_not_name_fails_pending() {
        let root = copied("missing-table");
        edit(&root, GATE_LIBRARY, |text| cut(text, HOLD_VALUES));
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(
            message.starts_with("1 problem(s)")
                && message.contains(&format!(
                    "{GATE_LIBRARY} lacks {GATE_HOLD} (fall_constraint missing), and its left-out list does not name it"
                )),
            "{message}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn the_same_table_named_on_its_list_passes() {
        let root = copied("listed-table");
        edit(&root, GATE_LIBRARY, |text| cut(text, HOLD_VALUES));
        edit(&root, GATE_LIST, |text| {
            format!("{text}{GATE_HOLD}: left out, constraint off by 3.10 ps\n")
        });
        let pending = root.join("listed.pending");
        std::fs::write(
            &pending,
            format!(
                "{}left-out:{GATE_HOLD} left out of the library: off by 3.10 ps (run ci-aaaaaaa-2026-12-20-1)\n",
                read("two_libraries.pending")
            ),
        )
        .unwrap();
        checked(&root, &pending).unwrap();
        std::fs::remove_dir_all(&root).unwrap();
    }

    // One of the four tables of a delay arc gone is enough to fail it.
    #[test]
    fn a_delay_arc_short_of_one_table_fails() {
        let text = cut(&gate_library(), "values (\"0.02, 1.0\", \"0.15, 1.1\");");
        let found = slot_problems(&text, "dlclkp_1", &gate_list());
        assert_eq!(
            found,
            ["lib lacks sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/CLK-GCLK (fall_transition missing), and its left-out list does not name it"]
        );
    }

    #[test]
    fn a_table_without_values_fails_even_where_listed() {
        let text = gate_library().replace(&format!("\n                    {HOLD_VALUES}"), "");
        let found = slot_problems(&text, "dlclkp_1", &gate_list());
        assert!(
            found.len() == 1
                && found[0].contains(&format!(
                    "lib: {GATE_HOLD} has a fall_constraint that can not be read"
                ))
                && found[0].contains("no values"),
            "{found:?}"
        );
        let list = format!("{}{GATE_HOLD}: left out, off by 3.10 ps\n", gate_list());
        let found = slot_problems(&text, "dlclkp_1", &list);
        assert!(
            found.len() == 2
                && found[0].contains("can not be read")
                && found[1].contains("lib holds")
                && found[1].contains("lists as left out"),
            "{found:?}"
        );

        // A row short of one number
        let text = gate_library().replace("\"0.05, -0.30\"", "\"0.05\"");
        let found = slot_problems(&text, "dlclkp_1", &gate_list());
        assert!(
            found.len() == 1 && found[0].contains("values row 2 has 1 numbers"),
            "{found:?}"
        );
    }

    #[test]
    fn capacitance_and_leakage_must_be_numbers_and_all_there() {
        let label = "sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80";
        let library = gate_library();
        for (changed, expected) in [
            (
                library.replace("rise_capacitance : 0.002;", "rise_capacitance : \"x\";"),
                format!("lib: {label}/capacitance/GATE has a rise_capacitance that can not be read: 'x' is not a number"),
            ),
            (
                library.replace("            fall_capacitance : 0.0019;\n", ""),
                format!("lib lacks {label}/capacitance/GATE (fall_capacitance missing)"),
            ),
            (
                library.replace("cell_leakage_power : 0.21;", "cell_leakage_power : nan;"),
                format!("lib: {label}/leakage has a cell_leakage_power that can not be read: NaN is not a finite number"),
            ),
            (
                library.replace("            value : 0.24;\n", ""),
                format!("lib lacks {label}/leakage (leakage_power missing)"),
            ),
            (
                library.replace("leakage_power ()", "leakage_state ()"),
                format!("lib lacks {label}/leakage (leakage_power missing)"),
            ),
        ] {
            assert_ne!(changed, library, "{expected}");
            let found = slot_problems(&changed, "dlclkp_1", &gate_list());
            assert!(
                found.len() == 1 && found[0].starts_with(&expected),
                "{expected}: {found:?}"
            );
        }
    }

    #[test]
    fn a_table_both_written_and_listed_fails() {
        let list = format!("{}{GATE_HOLD}: left out, off by 3.10 ps\n", gate_list());
        let found = slot_problems(&gate_library(), "dlclkp_1", &list);
        assert_eq!(
            found,
            [format!("lib holds {GATE_HOLD} (fall_constraint), which left_out.txt line 2 lists as left out")]
        );
    }

    #[test]
    fn a_list_line_of_no_derived_table_fails() {
        let label = "sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/GATE/recovery_rising/rise_constraint";
        let list = format!("{}{label}: left out, off by 3.10 ps\n", gate_list());
        let found = slot_problems(&gate_library(), "dlclkp_1", &list);
        assert!(
            found.len() == 1
                && found[0].starts_with(&format!("left_out.txt line 2: {label} names GATE/recovery_rising/rise_constraint, which the cell description does not derive")),
            "{found:?}"
        );
    }

    #[test]
    fn a_cell_missing_from_the_file_fails_unless_its_list_names_every_table() {
        let empty = "library (ogrin__tt_025C_1v80) {\n    time_unit : \"1ns\";\n}\n";
        let found = slot_problems(empty, "dlclkp_1", &gate_list());
        assert!(
            found.len() == 1
                && found[0].starts_with("lib holds no cell sky130_fd_sc_hd__dlclkp_1, and its left-out list does not name CLK-GCLK, GATE/setup_rising/rise_constraint")
                && !found[0].contains("CLK/min_pulse_width/rise_constraint")
                && found[0].ends_with("capacitance/GATE, leakage"),
            "{found:?}"
        );
        let cell = kit();
        let cell = cell.cell("dlclkp_1").unwrap();
        let every: String = Work::of(cell, &[])
            .unwrap()
            .slots(cell)
            .unwrap()
            .iter()
            .map(|slot| {
                format!("sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/{slot}: failed, no bench\n")
            })
            .collect();
        assert!(slot_problems(empty, "dlclkp_1", &every).is_empty());
    }

    #[test]
    fn an_unreadable_library_fails_pending() {
        let root = copied("unreadable");
        edit(&root, SEQ_LIBRARY, |text| text.replacen('}', "", 1));
        let message = error(checked(&root, &case("two_libraries.pending")));
        assert!(message.contains("ogrin_seq__tt_025C_1v80.lib"), "{message}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    // FIXED CASES
    fn outcomes() -> Vec<(Case, Outcome)> {
        let library =
            liberty::parse_file(&case("two_libraries/build/liberty/ogrin__tt_025C_1v80.lib"))
                .unwrap();
        let cases = parse_cases(&read("cases.toml"), "cases.toml").unwrap();
        cases
            .into_iter()
            .map(|case| {
                let outcome = judge(&case, &library).unwrap();
                (case, outcome)
            })
            .collect()
    }

    #[test]
    fn fixed_case_reads_the_written_table_between_grid_points() {
        // by hand: halfway between 110 and 90 ps is 100 ps; 102.9 is 2.9 ps off, 103.1 is 3.1 ps off
        let found = outcomes();
        let difference = |outcome: &Outcome| match outcome {
            Outcome::Agrees(value) | Outcome::Misses(value) => *value,
            Outcome::LeftOut => f64::NAN,
        };
        assert!(
            matches!(found[0].1, Outcome::Agrees(_))
                && (difference(&found[0].1) + 2.9).abs() < 1e-9,
            "{:?}",
            found[0].1
        );
        assert!(
            matches!(found[1].1, Outcome::Misses(_))
                && (difference(&found[1].1) + 3.1).abs() < 1e-9,
            "{:?}",
            found[1].1
        );
        assert_eq!(found[2].1, Outcome::LeftOut);
    }

    #[test]
    fn pulse_width_case_reads_the_one_variable_table_and_needs_no_constrained_slew() {
        // by hand: halfway between 0.14 and 2.4 ns is 1270 ps; 1272.9 is 2.9 ps off, 1266.9 is 3.1 ps off
        let library =
            liberty::parse_file(&case("two_libraries/build/liberty/ogrin__tt_025C_1v80.lib"))
                .unwrap();
        let cases = parse_cases(&read("pulse_cases.toml"), "pulse_cases.toml").unwrap();
        match judge(&cases[0], &library).unwrap() {
            Outcome::Agrees(difference) => assert!((difference + 2.9).abs() < 1e-9, "{difference}"),
            other => panic!("{other:?}"),
        }
        match judge(&cases[1], &library).unwrap() {
            Outcome::Misses(difference) => assert!((difference - 3.1).abs() < 1e-9, "{difference}"),
            other => panic!("{other:?}"),
        }
        let given = error(judge(&cases[2], &library));
        assert!(given.contains("gives a constrained_slew_ps"), "{given}");
        let missing = error(judge(&cases[3], &library));
        assert!(
            missing.contains("gives no constrained_slew_ps"),
            "{missing}"
        );
    }

    #[test]
    fn fixed_case_rows_follow_their_outcomes() {
        let found = outcomes();
        let none = case_problems(&rows("mission:x not built yet\n"), &found);
        assert_eq!(none.len(), 1, "{none:?}");
        assert!(
            none[0].contains("case misses") && none[0].contains("not listed"),
            "{none:?}"
        );
        let listed = case_problems(
            &rows("case:misses still off\ncase:left-out its table is left out\n"),
            &found,
        );
        assert!(listed.is_empty(), "{listed:?}");
        let stale = case_problems(
            &rows("case:misses still off\ncase:agrees was off\n"),
            &found,
        );
        assert_eq!(stale.len(), 1);
        assert!(stale[0].contains("remove its row case:agrees"), "{stale:?}");
    }

    #[test]
    fn garbled_or_doubled_cases_fail() {
        let message = error(parse_cases(
            &read("garbled_cases.toml"),
            "garbled_cases.toml",
        ));
        assert!(message.contains("garbled_cases.toml"), "{message}");
        let doubled = read("cases.toml").replace("name = \"misses\"", "name = \"agrees\"");
        assert!(error(parse_cases(&doubled, "doubled")).contains("given twice"));
        let message = error(run(
            &case("two_libraries"),
            &case("two_libraries.pending"),
            &case("cache"),
            &parts(),
            &kit(),
            &[case("absent_cases.toml")],
            Some(LIMIT),
        ));
        assert!(message.contains("absent_cases.toml"), "{message}");
        let message = error(checked(
            &case("absent_root"),
            &case("two_libraries.pending"),
        ));
        assert!(
            message.contains("build/liberty/ogrin__tt_025C_1v80.lib is not written"),
            "{message}"
        );
    }

    #[test]
    fn every_flow_names_fixed_cases_that_it_covers() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for (flow, count) in [("ci", 7), ("scan", 2), ("full", 9)] {
            let path = root.join(format!("flows/{flow}.toml"));
            let flow = crate::characterize::Flow::read(Some(&path)).unwrap();
            let parts = flow.parts();
            let mut cases = Vec::new();
            for file in &flow.cases {
                let text = std::fs::read_to_string(root.join(file)).unwrap();
                cases.extend(parse_cases(&text, &file.display().to_string()).unwrap());
            }
            assert_eq!(cases.len(), count, "{}", flow.name);
            for case in &cases {
                let short = case.cell.rsplit("__").next().unwrap();
                assert!(
                    parts
                        .iter()
                        .any(|part| part.cell == short && part.corner == case.corner),
                    "{}: case {}",
                    flow.name,
                    case.name
                );
            }
        }
    }

    #[test]
    fn real_pending_list_parses() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
        let listed =
            parse_pending(&std::fs::read_to_string(&path).unwrap(), "signoff/pending").unwrap();
        assert!(listed.iter().any(|row| row.key.starts_with("mission:")));
    }
}
