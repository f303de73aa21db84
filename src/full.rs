use crate::audit::{read_library_medians, LibraryMedian};
use crate::cells::Description;
use crate::characterize::{liberty_path, write, Costs, Flow};
use crate::pending;
use anyhow::{anyhow, bail, Context as _, Result};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::Path;

pub const REFINE_LIMIT: f64 = 25.0; // kit median of delay and slew, %, up to which a corner is refined
pub const FULL_FLOW: &str = "full";
const AUDIT_FIRST: &str = "the full configurations need an audit of every corner of the full flow with every cell of each library first (`ogrin audit --flow flows/full.toml`, which takes hours)";

// The configurations and the report are named after the full flow, so any other flow is refused
// before anything else is read or written.
pub fn full_flow(path: &Path) -> Result<Flow> {
    let flow = Flow::read(Some(path))?;
    if flow.name != FULL_FLOW {
        bail!(
            "{} is flow '{}', not the full flow '{FULL_FLOW}': `ogrin full` writes signoff/NAME-full.toml and reports/full.md for the full flow alone, so it writes nothing for this one",
            path.display(),
            flow.name
        );
    }
    Ok(flow)
}

// AUDITED MEDIANS
fn audit_file(corner: &str) -> String {
    format!("build/audit/{corner}/audit.json")
}

pub fn medians(root: &Path) -> Result<Vec<LibraryMedian>> {
    read_library_medians(&root.join("build/audit"))
        .context("the kit medians come from the audit, which runs first at every corner")
}

// REFINE OR AUDIT ONLY
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub library: String,
    pub corner: String,
    pub median: f64,
    pub run: String, // the audit's
    pub refined: bool,
    pub written: bool, // the library is written at this corner
}

// Every library and corner of the flow, in its order. Each needs a median over all of its cells.
pub fn choose(flow: &Flow, medians: &[LibraryMedian]) -> Result<Vec<Choice>> {
    let mut choices = Vec::new();
    for library in &flow.libraries {
        let name = &library.name;
        for corner in &library.corners {
            let file = audit_file(corner);
            let others = crate::characterize::unique(
                medians
                    .iter()
                    .filter(|median| median.corner == *corner && median.library != *name)
                    .map(|median| median.library.clone()),
            );
            let found = crate::audit::library::find(medians, name, corner).map_err(|error| {
                if others.is_empty() {
                    anyhow!("{file}: {error}")
                } else {
                    anyhow!(
                        "{file}: {error}; the audit there covered library {} instead, and {AUDIT_FIRST}",
                        others.join(", ")
                    )
                }
            })?;
            let median = found.value().map_err(|error| {
                if found.complete() {
                    anyhow!("{file}: {error}")
                } else {
                    anyhow!("{file}: {error}; {AUDIT_FIRST}")
                }
            })?;
            if !median.is_finite() || median < 0.0 {
                bail!("{file} gives library {name} at {corner} a kit median of {median}%");
            }
            choices.push(Choice {
                library: name.clone(),
                corner: corner.clone(),
                median,
                run: found.run.clone(),
                refined: median <= REFINE_LIMIT,
                written: false,
            });
        }
    }
    Ok(choices)
}

// A corner within the limit whose library is not written yet is refined later, and until then it
// stands without a library, as a corner left out does.
pub fn mark_written(root: &Path, choices: &mut [Choice]) {
    for choice in choices {
        choice.written = liberty_path(root, &choice.library, &choice.corner).is_file();
    }
}

fn state_of(choice: &Choice) -> &'static str {
    match (choice.refined, choice.written) {
        (true, true) => "refined",
        (true, false) => "not refined yet",
        (false, _) => "audited only",
    }
}

// CORNER CONDITIONS
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub process: String,
    pub vdd: f64,
    pub temperature: i32,
}

// A kit corner name: process, temperature in C with n for minus, and supply with v for the point
// (tt_025C_1v80, ss_n40C_1v28).
pub fn conditions(corner: &str) -> Result<Conditions> {
    let garbled = |why: String| {
        anyhow!(
            "corner '{corner}' is not named PROCESS_TEMPERATUREC_SUPPLY like tt_025C_1v80: {why}"
        )
    };
    let [process, temperature, supply] = corner.split('_').collect::<Vec<_>>()[..] else {
        return Err(garbled("it has not three parts".to_string()));
    };
    if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
        return Err(garbled(format!(
            "'{process}' is none of tt, ss, ff, sf, fs"
        )));
    }
    let digits = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_digit());
    let degrees = temperature
        .strip_suffix('C')
        .ok_or_else(|| garbled(format!("temperature '{temperature}' does not end in C")))?;
    let (sign, magnitude) = match degrees.strip_prefix('n') {
        Some(magnitude) => (-1, magnitude),
        None => (1, degrees),
    };
    if !digits(magnitude) {
        return Err(garbled(format!(
            "temperature '{temperature}' is not digits before C"
        )));
    }
    let temperature = sign
        * magnitude
            .parse::<i32>()
            .map_err(|error| garbled(format!("temperature '{temperature}': {error}")))?;
    let (volts, fraction) = supply
        .split_once('v')
        .ok_or_else(|| garbled(format!("supply '{supply}' has no v")))?;
    if !digits(volts) || !digits(fraction) {
        return Err(garbled(format!("supply '{supply}' is not digits around v")));
    }
    let vdd = format!("{volts}.{fraction}")
        .parse::<f64>()
        .map_err(|error| garbled(format!("supply '{supply}': {error}")))?;
    Ok(Conditions {
        process: process.to_string(),
        vdd,
        temperature,
    })
}

// CONFIGURATIONS
pub fn config_name(library: &str) -> String {
    format!("{library}_full")
}

pub fn config_path(library: &str) -> String {
    format!("signoff/{library}-full.toml")
}

fn limits_path(library: &str) -> String {
    format!("signoff/{library}.limits.toml")
}

fn library_file(library: &str, corner: &str) -> String {
    format!("build/liberty/{library}__{corner}.lib")
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<LockedCorner>,
}

#[derive(Deserialize)]
struct LockedCorner {
    name: String,
}

// The corners a locked limits file names; the including configuration takes them as they are.
pub fn locked_corners(root: &Path, library: &str) -> Result<Vec<String>> {
    let shown = limits_path(library);
    let text = std::fs::read_to_string(root.join(&shown))
        .with_context(|| format!("cannot read the locked {shown}"))?;
    let limits: Limits =
        toml::from_str(&text).with_context(|| format!("cannot read the corners of {shown}"))?;
    Ok(limits
        .corner
        .into_iter()
        .map(|corner| corner.name)
        .collect())
}

// One library's configuration. The locked corners come from the included limits file and are not
// repeated, since included files add up and none can override another. Every other corner keeps its
// [[corner]], and only a refined one reads a library, because signoff takes a corner without `lib`
// as left out and a deleted one as nothing at all.
pub fn config_text(
    library: &str,
    command: &str,
    locked: &[String],
    choices: &[Choice],
) -> Result<String> {
    let mut text = format!(
        "# Generated by `{command}` (src/full.rs) from the audit's kit medians; run it again rather than editing.\n\
         # A corner within {REFINE_LIMIT}% is refined and read from its library, the others are audited only\n\
         # and stand on signoff/pending, and the locked corners come from the limits file.\n\
         include = \"{}\"\nname = \"{}\"\n",
        limits_path(library),
        config_name(library)
    );
    for choice in choices
        .iter()
        .filter(|choice| choice.library == library && !locked.contains(&choice.corner))
    {
        let Conditions {
            process,
            vdd,
            temperature,
        } = conditions(&choice.corner)?;
        let state = state_of(choice);
        text.push_str(&format!(
            "\n# {state}, kit median {:.1}% (run {})\n[[corner]]\nname = \"{}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = {temperature}\n",
            choice.median, choice.run, choice.corner
        ));
        if choice.refined && choice.written {
            text.push_str(&format!(
                "lib = [\"{}\"]\n",
                library_file(library, &choice.corner)
            ));
        }
    }
    Ok(text)
}

// The signoff/pending rows of the corners left out, and of those within the limit not refined yet.
pub fn pending_rows(choices: &[Choice], locked: &[String]) -> Vec<(String, String)> {
    choices
        .iter()
        .filter(|choice| !(choice.refined && choice.written) && !locked.contains(&choice.corner))
        .map(|choice| {
            let key = format!("{}:liberty:{}/present", config_name(&choice.library), choice.corner);
            let reason = if choice.refined {
                format!("not refined yet: the audit puts the kit median of delay and slew at {:.1}%, within the {REFINE_LIMIT}% up to which a corner is refined, and no library of {} is written at this corner yet (run {})", choice.median, choice.library, choice.run)
            } else {
                format!("left out: the audit puts the kit median of delay and slew at {:.1}%, over the {REFINE_LIMIT}% up to which a corner is refined (run {})", choice.median, choice.run)
            };
            (key, reason)
        })
        .collect()
}

pub fn configs(root: &Path, flow_path: &Path) -> Result<()> {
    let flow = full_flow(flow_path)?;
    let mut choices = choose(&flow, &medians(root)?)?;
    mark_written(root, &mut choices);
    let command = format!("ogrin full configs --flow {}", flow_path.display());
    let mut rows = Vec::new();
    for library in &flow.libraries {
        let locked = locked_corners(root, &library.name)?;
        for choice in choices.iter().filter(|choice| {
            choice.library == library.name && !choice.refined && locked.contains(&choice.corner)
        }) {
            eprintln!(
                "note: {} is locked in {}, so {} is signed off with its file although its kit median is {:.1}%",
                choice.corner,
                limits_path(&library.name),
                library.name,
                choice.median
            );
        }
        let ours: Vec<Choice> = choices
            .iter()
            .filter(|choice| choice.library == library.name)
            .cloned()
            .collect();
        let path = root.join(config_path(&library.name));
        std::fs::write(&path, config_text(&library.name, &command, &locked, &ours)?)
            .with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("wrote {}", config_path(&library.name));
        rows.extend(pending_rows(&ours, &locked));
    }
    let width = rows.iter().map(|(key, _)| key.len()).max().unwrap_or(0);
    if rows.is_empty() {
        println!(
            "No corner is left out, so signoff/pending needs no row for the full configurations."
        );
    } else {
        println!("Rows for signoff/pending:");
        for (key, reason) in rows {
            println!("{key:<width$} {reason}");
        }
    }
    Ok(())
}

// REPORT
#[derive(Clone, Debug, PartialEq)]
pub struct RunCost {
    pub run: String,
    pub simulated: usize,
    pub cached: usize,
    pub seconds: u64,
    pub workers: usize,
    pub inserted: Vec<crate::characterize::Inserted>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub choice: Choice,
    pub locked: bool,
    pub runs: Vec<(String, Vec<String>)>, // each run of the written library with the cells it measured
    pub costs: Vec<RunCost>,
    pub signoff: String,
    pub left_out: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub library: String,
    pub verdict: Option<String>, // None where the configuration has not been run
    pub not_run: Vec<String>,
}

#[derive(Deserialize)]
pub struct SignoffReport {
    pub verdict: String,
    #[serde(default)]
    pub not_run: Vec<String>,
    checks: BTreeMap<String, SignoffCheck>,
    #[serde(default)]
    inputs: BTreeMap<String, String>, // file and its SHA-256
}

#[derive(Deserialize)]
struct SignoffCheck {
    items: Vec<SignoffItem>,
}

#[derive(Deserialize)]
struct SignoffItem {
    name: String,
    status: String,
    #[serde(default)]
    pending: Option<String>,
}

fn report_path(library: &str) -> String {
    format!("build/signoff/{}/report.json", config_name(library))
}

fn read_report(root: &Path, library: &str) -> Result<Option<SignoffReport>> {
    read_report_at(root, &report_path(library))
}

pub fn read_report_at(root: &Path, shown: &str) -> Result<Option<SignoffReport>> {
    let path = root.join(&shown);
    if !path.exists() {
        return Ok(None);
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {shown}"))?;
    Ok(Some(serde_json::from_str(&text).with_context(|| {
        format!("cannot read the verdict and items of {shown}")
    })?))
}

pub fn sha256(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(Sha256::digest(&bytes)
        .iter()
        .map(|byte| format!("{byte:02x}"))
        .collect())
}

// What the sign-off judged at one corner, by its items there. `hash` is the written library's as it
// is now, or None where the corner reads no library; a run that read another file is stale.
pub fn corner_outcome(
    report: &SignoffReport,
    library: &str,
    corner: &str,
    hash: Option<&str>,
) -> Result<String> {
    let file = library_file(library, corner);
    match (hash, report.inputs.get(&file)) {
        (Some(_), None) => return Ok("stale: the run did not read the library".to_string()),
        (Some(now), Some(read)) if now != read => {
            return Ok("stale: the library changed after the run".to_string())
        }
        (None, Some(_)) => {
            return Ok("stale: the run read a library that is left out now".to_string())
        }
        _ => {}
    }
    let (mut passed, mut open, mut failed) = (0, Vec::new(), Vec::new());
    for (check, found) in &report.checks {
        for item in found
            .items
            .iter()
            .filter(|item| item.name.split('/').any(|part| part == corner))
        {
            let key = format!("{check}:{}", item.name);
            match (item.status.as_str(), &item.pending) {
                ("pass", _) => passed += 1,
                ("fail", Some(_)) => open.push(key),
                ("fail", None) => failed.push(key),
                ("n/a", _) => {}
                (status, _) => bail!("{}: item {key} has status '{status}'", report_path(library)),
            }
        }
    }
    Ok(if !failed.is_empty() {
        format!("fail: {}", failed.join(", "))
    } else if !open.is_empty() {
        format!(
            "open: {}{}",
            open.join(", "),
            if passed > 0 {
                format!("; {passed} items pass")
            } else {
                String::new()
            }
        )
    } else if passed > 0 {
        format!("pass, {passed} items")
    } else {
        "no item at this corner".to_string()
    })
}

pub fn run_cost(root: &Path, run: &str) -> Result<RunCost> {
    let shown = format!("build/runs/{run}/costs.json");
    let text = std::fs::read_to_string(root.join(&shown))
        .with_context(|| format!("cannot read {shown}"))?;
    let costs: Costs =
        serde_json::from_str(&text).with_context(|| format!("cannot read {shown}"))?;
    match (costs.simulated, costs.cached, costs.seconds, costs.workers) {
        (Some(simulated), Some(cached), Some(seconds), Some(workers)) => Ok(RunCost { run: run.to_string(), simulated, cached, seconds, workers, inserted: costs.inserted }),
        _ => bail!("{shown} holds no transient count, wall time or worker count, which runs record only since `ogrin full` reads them; rewrite the library with a new run"),
    }
}

// Each part left out of a library, with its error.
pub fn left_out_parts(entries: &[pending::LeftOut]) -> Vec<String> {
    entries
        .iter()
        .map(|entry| {
            let mut parts = entry.label.splitn(3, '/');
            let cell = parts.next().unwrap_or("");
            let part = parts.nth(1).unwrap_or("");
            let error = entry
                .reason
                .strip_prefix("left out, ")
                .unwrap_or(&entry.reason);
            format!("{} {part} ({error})", short_name(cell))
        })
        .collect()
}

fn short_name(full: &str) -> &str {
    full.split_once("__").map_or(full, |(_, short)| short)
}

pub fn gather(root: &Path, flow: &Flow) -> Result<(Vec<Row>, Vec<Verdict>)> {
    let description = Description::for_kit(&flow.kit)?;
    let mut choices = choose(flow, &medians(root)?)?;
    mark_written(root, &mut choices);
    let mut rows = Vec::new();
    let mut verdicts = Vec::new();
    for library in &flow.libraries {
        let locked = locked_corners(root, &library.name)?;
        let report = read_report(root, &library.name)?;
        verdicts.push(Verdict {
            library: library.name.clone(),
            verdict: report.as_ref().map(|report| report.verdict.clone()),
            not_run: report
                .as_ref()
                .map(|report| report.not_run.clone())
                .unwrap_or_default(),
        });
        for cell in &library.cells {
            description.cell(cell)?;
        }

        for choice in choices
            .iter()
            .filter(|choice| choice.library == library.name)
        {
            let locked = locked.contains(&choice.corner);
            let mut row = Row {
                choice: choice.clone(),
                locked,
                runs: Vec::new(),
                costs: Vec::new(),
                signoff: "not run".to_string(),
                left_out: Vec::new(),
            };
            let path = liberty_path(root, &library.name, &choice.corner);
            let read = (choice.refined && choice.written) || locked;
            let left_out =
                pending::library_left_out(root, &library.name, &choice.corner, &library.cells)?;
            if read {
                let Some(left_out) = left_out else {
                    bail!(
                        "{} is not written, and the {} corner {} is signed off with it",
                        library_file(&library.name, &choice.corner),
                        if locked { "locked" } else { "refined" },
                        choice.corner
                    );
                };
                row.left_out = left_out_parts(&left_out);
                for (cell, run) in write::cell_runs(&path)? {
                    match row.runs.iter_mut().find(|(held, _)| *held == run) {
                        Some((_, cells)) => cells.push(short_name(&cell).to_string()),
                        None => row.runs.push((run, vec![short_name(&cell).to_string()])),
                    }
                }
                for (run, _) in &row.runs {
                    row.costs.push(run_cost(root, run)?);
                }
            }
            if let Some(report) = &report {
                let hash = if read { Some(sha256(&path)?) } else { None };
                row.signoff =
                    corner_outcome(report, &library.name, &choice.corner, hash.as_deref())?;
            }
            rows.push(row);
        }
    }
    Ok((rows, verdicts))
}

fn grouped(number: usize) -> String {
    let digits = number.to_string();
    let mut out = String::new();
    for (index, digit) in digits.chars().enumerate() {
        if index > 0 && (digits.len() - index) % 3 == 0 {
            out.push(',');
        }
        out.push(digit);
    }
    out
}

fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

// The most index values a table of this library and corner gained, over the runs that wrote its cells.
fn most_inserted(row: &Row) -> String {
    let found: Vec<&crate::characterize::Inserted> = row
        .costs
        .iter()
        .flat_map(|cost| &cost.inserted)
        .filter(|held| held.library == row.choice.library && held.corner == row.choice.corner)
        .collect();
    if found.is_empty() {
        return "none".to_string();
    }
    let setup_hold = found
        .iter()
        .map(|held| held.setup_hold)
        .max()
        .unwrap_or_default();
    let pulse_width = found
        .iter()
        .map(|held| held.pulse_width)
        .max()
        .unwrap_or_default();
    format!("{setup_hold}, {pulse_width}")
}

pub fn render(command: &str, rows: &[Row], verdicts: &[Verdict]) -> String {
    let mut text = format!(
        "# Sign-off outside CI\n\n\
         Generated by `{command}` (src/full.rs). The audit's kit median of delay and slew decides each corner: \
         within {REFINE_LIMIT}% it is refined and signed off with its written library, and otherwise it keeps its \
         corner in the full configuration without a library and stands on signoff/pending.\n\n\
         | library | corner | kit median (audit run) | choice | runs of its cells | sign-off | left out | most values inserted an axis (setup and hold, pulse width) | transients and time |\n\
         |---|---|---|---|---|---|---|---|---|\n"
    );
    for row in rows {
        let choice = &row.choice;
        let state = match (row.locked, choice.refined) {
            (true, true) => "refined, locked corner".to_string(),
            (true, false) => format!("locked corner, over {REFINE_LIMIT}%"),
            (false, _) => state_of(choice).to_string(),
        };
        let inserted = most_inserted(row);
        let (runs, costs, left_out) = if row.locked || (choice.refined && choice.written) {
            let runs = row
                .runs
                .iter()
                .map(|(run, cells)| format!("{run} ({})", cells.join(", ")))
                .collect::<Vec<_>>()
                .join("; ");
            let costs = row
                .costs
                .iter()
                .map(|cost| {
                    format!(
                        "{}: {} simulated and {} cached, {} min {} s on {} workers",
                        cost.run,
                        grouped(cost.simulated),
                        grouped(cost.cached),
                        cost.seconds / 60,
                        cost.seconds % 60,
                        cost.workers
                    )
                })
                .collect::<Vec<_>>()
                .join("; ");
            let left_out = if row.left_out.is_empty() {
                "nothing".to_string()
            } else {
                row.left_out.join("; ")
            };
            (runs, costs, left_out)
        } else {
            (
                "none".to_string(),
                "none".to_string(),
                "the whole corner".to_string(),
            )
        };
        text.push_str(&format!(
            "| {} | {} | {:.1}% ({}) | {state} | {} | {} | {} | {} | {} |\n",
            choice.library,
            choice.corner,
            choice.median,
            choice.run,
            cell_text(&runs),
            cell_text(&row.signoff),
            cell_text(&left_out),
            inserted,
            cell_text(&costs)
        ));
    }

    let ended: Vec<String> = verdicts
        .iter()
        .map(|verdict| match &verdict.verdict {
            Some(outcome) if verdict.not_run.is_empty() => format!(
                "`signoff run {}` ended in SIGNOFF {outcome}",
                config_path(&verdict.library)
            ),
            Some(outcome) => format!(
                "`signoff run {}` ended in SIGNOFF {outcome} with {} not run",
                config_path(&verdict.library),
                verdict.not_run.join(", ")
            ),
            None => format!("{} has not been run", config_path(&verdict.library)),
        })
        .collect();
    text.push_str(&format!(
        "\n{}. Transients and time are each whole run's, which may cover other corners too.\n",
        ended.join(", and ")
    ));
    text
}

pub fn report(root: &Path, flow_path: &Path) -> Result<()> {
    let flow = full_flow(flow_path)?;
    let (rows, verdicts) = gather(root, &flow)?;
    let text = render(
        &format!("ogrin full report --flow {}", flow_path.display()),
        &rows,
        &verdicts,
    );
    let path = root.join("reports/full.md");
    std::fs::create_dir_all(root.join("reports"))?;
    std::fs::write(&path, &text).with_context(|| format!("cannot write {}", path.display()))?;
    print!("{text}");
    eprintln!("wrote reports/full.md");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = "tests/cases/full";

    fn flow(corners: &[&str]) -> Flow {
        let listed = corners
            .iter()
            .map(|corner| format!("\"{corner}\""))
            .collect::<Vec<_>>()
            .join(", ");
        toml::from_str(&format!("name = \"full\"\nkit = \"sky130_fd_sc_hd\"\n[[library]]\nname = \"ogrin_seq\"\ncells = [\"dlxtp_1\", \"dlxbn_2\"]\ncorners = [{listed}]\n")).unwrap()
    }

    fn median(corner: &str, value: Option<f64>) -> LibraryMedian {
        LibraryMedian {
            library: "ogrin_seq".into(),
            corner: corner.into(),
            run: format!("full-aaaaaaa-2026-12-20-{corner}"),
            cells: vec![
                "sky130_fd_sc_hd__dlxtp_1".into(),
                "sky130_fd_sc_hd__dlxbn_2".into(),
            ],
            missing: Vec::new(),
            entries: 1176,
            median_percent: value,
        }
    }

    fn refined(choices: &[Choice]) -> Vec<(&str, bool)> {
        choices
            .iter()
            .map(|choice| (choice.corner.as_str(), choice.refined))
            .collect()
    }

    const TT: &str = "tt_025C_1v80";
    const SS: &str = "ss_n40C_1v28";

    #[test]
    fn corner_within_the_limit_is_refined() {
        let flow = flow(&[TT, SS]);
        let (low, high) = (median(TT, Some(24.9)), median(SS, Some(25.1)));
        assert_eq!(
            refined(&choose(&flow, &[low.clone(), high.clone()]).unwrap()),
            [(TT, true), (SS, false)]
        );
        assert_eq!(
            refined(&choose(&flow, &[high, low]).unwrap()),
            [(TT, true), (SS, false)]
        );
        let (high, low) = (median(TT, Some(25.1)), median(SS, Some(24.9)));
        assert_eq!(
            refined(&choose(&flow, &[high.clone(), low.clone()]).unwrap()),
            [(TT, false), (SS, true)]
        );
        assert_eq!(
            refined(&choose(&flow, &[low, high]).unwrap()),
            [(TT, false), (SS, true)]
        );
        let on = choose(&flow, &[median(TT, Some(25.0)), median(SS, Some(0.0))]).unwrap();
        assert_eq!(refined(&on), [(TT, true), (SS, true)]);
        assert_eq!(on[0].run, format!("full-aaaaaaa-2026-12-20-{TT}"));
    }

    #[test]
    fn missing_or_partial_median_fails_naming_its_file() {
        let flow = flow(&[TT, SS]);
        let error = choose(&flow, &[median(TT, Some(12.0)), median(SS, None)])
            .unwrap_err()
            .to_string();
        assert!(error.starts_with(&format!("build/audit/{SS}/audit.json: library ogrin_seq at {SS} (run full-aaaaaaa-2026-12-20-{SS}) has no delay or slew entry with a figure")), "{error}");
        let error = choose(&flow, &[median(TT, Some(12.0))])
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with(&format!(
                "build/audit/{SS}/audit.json: no audit record gives library ogrin_seq at {SS}"
            )),
            "{error}"
        );
        let error = choose(
            &flow,
            &[
                median(TT, Some(12.0)),
                median(SS, Some(12.0)),
                median(SS, Some(30.0)),
            ],
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.starts_with(&format!(
                "build/audit/{SS}/audit.json: 2 audit records give library ogrin_seq at {SS}"
            )),
            "{error}"
        );
        let mut partial = median(SS, None);
        partial.missing = vec!["sky130_fd_sc_hd__dlxbn_2".into()];
        let error = choose(&flow, &[median(TT, Some(12.0)), partial])
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with(&format!(
                "build/audit/{SS}/audit.json: library ogrin_seq at {SS} was audited in part"
            )) && error.contains("lacks sky130_fd_sc_hd__dlxbn_2,"),
            "{error}"
        );

        // A record cannot hold these, but the choice refuses them all the same
        assert!(
            choose(&flow, &[median(TT, Some(12.0)), median(SS, Some(f64::NAN))])
                .unwrap_err()
                .to_string()
                .contains("a kit median of NaN%")
        );
        assert!(
            choose(&flow, &[median(TT, Some(12.0)), median(SS, Some(-1.0))])
                .unwrap_err()
                .to_string()
                .contains("a kit median of -1%")
        );
    }

    // audited/ holds real records with three delay and slew entries for each library and corner,
    // except ogrin_seq at ss_n40C_1v28, which has a setup entry alone for dlxbn_2.
    #[test]
    fn medians_are_read_from_every_audited_corner() {
        let found = medians(&Path::new(CASES).join("audited")).unwrap();
        let keys: Vec<(&str, &str, usize, Vec<String>)> = found
            .iter()
            .map(|median| {
                (
                    median.library.as_str(),
                    median.corner.as_str(),
                    median.entries,
                    median.missing.clone(),
                )
            })
            .collect();
        assert_eq!(
            keys,
            [
                ("ogrin", SS, 3, vec![]),
                (
                    "ogrin_seq",
                    SS,
                    1,
                    vec!["sky130_fd_sc_hd__dlxbn_2".to_string()]
                ),
                ("ogrin", TT, 3, vec![]),
                ("ogrin_seq", TT, 3, vec![])
            ]
        );
        for (index, expected) in [(0, Some(31.2)), (1, None), (2, Some(11.8)), (3, Some(18.6))] {
            match (found[index].median_percent, expected) {
                (Some(value), Some(expected)) => {
                    assert!((value - expected).abs() < 1e-9, "{:?}", found[index])
                }
                (value, expected) => assert_eq!(value, expected),
            }
        }
        let error = format!("{:#}", choose(&flow(&[TT, SS]), &found).unwrap_err());
        assert!(error.starts_with(&format!("build/audit/{SS}/audit.json: library ogrin_seq at {SS} was audited in part (run full-bbbbbbb-2026-12-20-1)")), "{error}");
        assert!(error.contains("lacks sky130_fd_sc_hd__dlxbn_2,"), "{error}");
        let choices = choose(&flow(&[TT]), &found).unwrap();
        assert_eq!(
            (choices[0].run.as_str(), choices[0].refined),
            ("full-aaaaaaa-2026-12-20-1", true)
        );
        assert!((choices[0].median - 18.6).abs() < 1e-9);
    }

    #[test]
    fn a_garbled_or_refused_record_fails_naming_its_file() {
        for (case, reason) in [
            ("garbled", "EOF while parsing"),
            ("nan_median", "expected value"),
            (
                "negative_median",
                "library ogrin states 1 entries, median -11.8",
            ),
        ] {
            let error = format!("{:#}", medians(&Path::new(CASES).join(case)).unwrap_err());
            assert!(
                error.contains(&format!("{case}/build/audit/{TT}/audit.json"))
                    && error.contains(reason),
                "{error}"
            );
        }
        let error = format!(
            "{:#}",
            medians(&Path::new(CASES).join("absent")).unwrap_err()
        );
        assert!(error.contains("absent/build/audit"), "{error}");
    }

    #[test]
    fn conditions_come_from_the_corner_name() {
        assert_eq!(
            conditions("tt_025C_1v80").unwrap(),
            Conditions {
                process: "tt".into(),
                vdd: 1.8,
                temperature: 25
            }
        );
        assert_eq!(
            conditions("ss_n40C_1v28").unwrap(),
            Conditions {
                process: "ss".into(),
                vdd: 1.28,
                temperature: -40
            }
        );
        assert_eq!(
            conditions("ff_100C_1v65").unwrap(),
            Conditions {
                process: "ff".into(),
                vdd: 1.65,
                temperature: 100
            }
        );
        for (garbled, why) in [
            ("xx_025C_1v80", "'xx' is none of"),
            ("tt_025_1v80", "does not end in C"),
            ("tt_0x5C_1v80", "is not digits before C"),
            ("tt_nC_1v80", "is not digits before C"),
            ("tt_025C_180", "has no v"),
            ("tt_025C_1v", "is not digits around v"),
            ("tt_025C_av80", "is not digits around v"),
            ("tt_025C", "not three parts"),
            ("tt_025C_1v80_x", "not three parts"),
            ("", "not three parts"),
        ] {
            let error = conditions(garbled).unwrap_err().to_string();
            assert!(
                error.starts_with(&format!("corner '{garbled}' is not named"))
                    && error.contains(why),
                "{garbled}: {error}"
            );
        }
    }

    fn choice(corner: &str, median: f64) -> Choice {
        Choice {
            library: "ogrin_seq".into(),
            corner: corner.into(),
            median,
            run: "full-aaaaaaa-2026-12-20-2".into(),
            refined: median <= REFINE_LIMIT,
            written: true,
        }
    }

    // A corner within the limit whose library is not written yet reads none and stands on the list.
    #[test]
    fn corner_within_the_limit_without_its_library_stands_on_the_list() {
        let unwritten = Choice {
            written: false,
            ..choice("ss_100C_1v60", 22.04)
        };
        let text = config_text(
            "ogrin_seq",
            "ogrin full configs",
            &[TT.to_string()],
            &[choice(TT, 18.6), unwritten.clone()],
        )
        .unwrap();
        assert!(
            text.contains("# not refined yet, kit median 22.0%") && !text.contains("lib = "),
            "{text}"
        );
        let rows = pending_rows(&[choice(TT, 18.6), unwritten], &[TT.to_string()]);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ss_100C_1v60/present");
        assert!(rows[0].1.starts_with("not refined yet: the audit puts the kit median of delay and slew at 22.0%, within the 25% "), "{}", rows[0].1);
    }

    // The locked corner is left to the limits file, a refined corner reads its library, and a corner
    // audited only keeps its conditions without one.
    #[test]
    fn configuration_keeps_every_corner_and_drops_only_the_library() {
        let choices = [
            choice(TT, 18.6),
            choice("ss_100C_1v60", 22.04),
            choice(SS, 31.25),
        ];
        let text = config_text(
            "ogrin_seq",
            "ogrin full configs --flow flows/full.toml",
            &[TT.to_string()],
            &choices,
        )
        .unwrap();
        let expected = "# Generated by `ogrin full configs --flow flows/full.toml` (src/full.rs) from the audit's kit medians; run it again rather than editing.
# A corner within 25% is refined and read from its library, the others are audited only
# and stand on signoff/pending, and the locked corners come from the limits file.
include = \"signoff/ogrin_seq.limits.toml\"
name = \"ogrin_seq_full\"

# refined, kit median 22.0% (run full-aaaaaaa-2026-12-20-2)
[[corner]]
name = \"ss_100C_1v60\"
process = \"ss\"
vdd = 1.6
temp = 100
lib = [\"build/liberty/ogrin_seq__ss_100C_1v60.lib\"]

# audited only, kit median 31.2% (run full-aaaaaaa-2026-12-20-2)
[[corner]]
name = \"ss_n40C_1v28\"
process = \"ss\"
vdd = 1.28
temp = -40
";
        assert_eq!(text, expected);
        let parsed: toml::Value = toml::from_str(&text).unwrap();
        assert_eq!(parsed["corner"].as_array().unwrap().len(), 2);

        let rows = pending_rows(&choices, &[TT.to_string()]);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ss_n40C_1v28/present");
        assert!(
            rows[0].1.contains("31.2%") && rows[0].1.ends_with("(run full-aaaaaaa-2026-12-20-2)"),
            "{}",
            rows[0].1
        );
        assert!(pending_rows(&[choice(TT, 40.0)], &[TT.to_string()]).is_empty());

        let garbled = [choice("tt_025C_1v8x", 10.0)];
        assert!(config_text("ogrin_seq", "ogrin full configs", &[], &garbled).is_err());
    }

    #[test]
    fn locked_corners_are_read_from_the_limits_file() {
        assert_eq!(
            locked_corners(Path::new("."), "ogrin").unwrap(),
            ["tt_025C_1v80", "tt_100C_1v80", "ff_n40C_1v95"]
        );
        assert_eq!(locked_corners(Path::new("."), "ogrin_seq").unwrap(), [TT]);
        assert!(
            format!("{:#}", locked_corners(Path::new("."), "nokit").unwrap_err())
                .contains("signoff/nokit.limits.toml")
        );
    }

    fn signoff_report() -> SignoffReport {
        serde_json::from_str(
            &std::fs::read_to_string(Path::new(CASES).join("report.json")).unwrap(),
        )
        .unwrap()
    }

    #[test]
    fn corner_outcome_follows_its_items_and_the_file_read() {
        let report = signoff_report();
        let tt = "1".repeat(64);
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", TT, Some(&tt)).unwrap(),
            "pass, 3 items"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", TT, Some(&"3".repeat(64))).unwrap(),
            "stale: the library changed after the run"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", SS, None).unwrap(),
            "open: liberty:ss_n40C_1v28/present"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", "ff_n40C_1v95", Some(&"2".repeat(64))).unwrap(),
            "fail: arcs:sky130_fd_sc_hd__dlxtp_1/ff_n40C_1v95/delay/D-Q/rise"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", "ff_n40C_1v95", None).unwrap(),
            "stale: the run read a library that is left out now"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", "ss_100C_1v60", Some(&tt)).unwrap(),
            "stale: the run did not read the library"
        );
        assert_eq!(
            corner_outcome(&report, "ogrin_seq", "ss_100C_1v60", None).unwrap(),
            "no item at this corner"
        );

        let mut odd = signoff_report();
        odd.checks.get_mut("liberty").unwrap().items[0].status = "skipped".into();
        assert!(corner_outcome(&odd, "ogrin_seq", TT, Some(&tt))
            .unwrap_err()
            .to_string()
            .contains("has status 'skipped'"));
    }

    // A project folder with the audited medians, the locked limits of ogrin_seq and, unless left
    // bare, its library at tt_025C_1v80 with the list and costs of the run that wrote it
    fn project(test: &str, bare: bool) -> std::path::PathBuf {
        fn copy(from: &Path, to: &Path) {
            std::fs::create_dir_all(to).unwrap();
            for entry in std::fs::read_dir(from).unwrap() {
                let path = entry.unwrap().path();
                let target = to.join(path.file_name().unwrap());
                if path.is_dir() {
                    copy(&path, &target);
                } else {
                    std::fs::copy(&path, &target).unwrap();
                }
            }
        }
        let root = std::env::temp_dir().join(format!("ogrin-full-{}-{test}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        copy(&Path::new(CASES).join("audited"), &root);
        if !bare {
            copy(&Path::new(CASES).join("written"), &root);
        }
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::copy(
            "signoff/ogrin_seq.limits.toml",
            root.join("signoff/ogrin_seq.limits.toml"),
        )
        .unwrap();
        root
    }

    fn listing(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn a_flow_other_than_the_full_flow_is_refused_before_anything_is_written() {
        let root = project("refused", true);
        let ci = Path::new("tests/cases/flows/seq_ci.toml");
        for error in [configs(&root, ci), report(&root, ci)] {
            let error = format!("{:#}", error.unwrap_err());
            assert!(
                error.starts_with(
                    "tests/cases/flows/seq_ci.toml is flow 'ci', not the full flow 'full'"
                ),
                "{error}"
            );
        }
        assert_eq!(listing(&root.join("signoff")), ["ogrin_seq.limits.toml"]);
        assert!(!root.join("reports").exists());

        // The same library and corner under the full flow's name is written.
        configs(&root, Path::new("tests/cases/flows/seq_full.toml")).unwrap();
        assert_eq!(
            listing(&root.join("signoff")),
            ["ogrin_seq-full.toml", "ogrin_seq.limits.toml"]
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_corner_audited_for_another_library_names_the_audit_it_needs() {
        let mut other = median(SS, Some(12.0));
        other.library = "ogrin".into();
        let error = choose(&flow(&[TT, SS]), &[median(TT, Some(12.0)), other])
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with(&format!(
                "build/audit/{SS}/audit.json: no audit record gives library ogrin_seq at {SS}"
            )) && error.contains("the audit there covered library ogrin instead")
                && error.contains(AUDIT_FIRST),
            "{error}"
        );
        let mut partial = median(SS, None);
        partial.missing = vec!["sky130_fd_sc_hd__dlxbn_2".into()];
        let error = choose(&flow(&[TT, SS]), &[median(TT, Some(12.0)), partial])
            .unwrap_err()
            .to_string();
        assert!(error.ends_with(AUDIT_FIRST), "{error}");
    }

    #[test]
    fn report_reads_the_list_beside_each_library() {
        let root = project("list", false);
        let (rows, _) = gather(&root, &flow(&[TT])).unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(
            rows[0].left_out,
            [
                "dlxbn_2 D/setup_rising/fall_constraint (constraint off by 4.50 ps at GATE_N slew 10.00 ps, D slew 1500.00 ps against 3.00 ps allowed)",
                "dlxtp_1 D-Q (failed, no crossing)"
            ]
        );
        assert_eq!(
            rows[0].runs,
            [(
                "full-ccccccc-2026-12-20-1".to_string(),
                vec!["dlxtp_1".to_string(), "dlxbn_2".to_string()]
            )]
        );

        let list = root.join("build/liberty/ogrin_seq__tt_025C_1v80.left_out.txt");
        let library = root.join("build/liberty/ogrin_seq__tt_025C_1v80.lib");
        std::fs::rename(&list, root.join("list.txt")).unwrap();
        let error = format!("{:#}", gather(&root, &flow(&[TT])).unwrap_err());
        assert!(
            error.contains("build/liberty/ogrin_seq__tt_025C_1v80.lib has no left-out list")
                && error.contains("written again by a run of this version"),
            "{error}"
        );

        std::fs::rename(root.join("list.txt"), &list).unwrap();
        std::fs::remove_file(&library).unwrap();
        let error = format!("{:#}", gather(&root, &flow(&[TT])).unwrap_err());
        assert!(
            error.contains("left_out.txt stands without its library"),
            "{error}"
        );

        std::fs::remove_file(&list).unwrap();
        let error = format!("{:#}", gather(&root, &flow(&[TT])).unwrap_err());
        assert!(
            error.contains(&format!("build/liberty/ogrin_seq__tt_025C_1v80.lib is not written, and the locked corner {TT}")),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn report_gives_a_row_for_each_library_and_corner() {
        let refined_row = Row {
            choice: choice("ss_100C_1v60", 20.71),
            locked: false,
            runs: vec![
                ("full-ccccccc-2026-12-20-1".into(), vec!["dlxtp_1".into()]),
                ("full-ddddddd-2026-12-20-1".into(), vec!["dlxbn_2".into()]),
            ],
            costs: vec![
                RunCost {
                    run: "full-ccccccc-2026-12-20-1".into(),
                    simulated: 4674,
                    cached: 227,
                    seconds: 189,
                    workers: 6,
                    inserted: vec![crate::characterize::Inserted {
                        library: "ogrin_seq".into(),
                        corner: "ss_100C_1v60".into(),
                        setup_hold: 5,
                        pulse_width: 8,
                    }],
                },
                RunCost {
                    run: "full-ddddddd-2026-12-20-1".into(),
                    simulated: 12,
                    cached: 1_234_567,
                    seconds: 59,
                    workers: 2,
                    inserted: vec![
                        crate::characterize::Inserted {
                            library: "ogrin_seq".into(),
                            corner: "ss_100C_1v60".into(),
                            setup_hold: 7,
                            pulse_width: 3,
                        },
                        crate::characterize::Inserted {
                            library: "ogrin".into(),
                            corner: "ss_100C_1v60".into(),
                            setup_hold: 11,
                            pulse_width: 11,
                        },
                    ],
                },
            ],
            signoff: "pass, 52 items".into(),
            left_out: vec!["dlxtp_1 D-Q (failed, no crossing | at 10 ps)".into()],
        };
        let left_row = Row {
            choice: choice(SS, 31.25),
            locked: false,
            runs: Vec::new(),
            costs: Vec::new(),
            signoff: "open: liberty:ss_n40C_1v28/present".into(),
            left_out: Vec::new(),
        };
        let locked_row = Row {
            choice: choice(TT, 25.5),
            locked: true,
            runs: vec![(
                "ci-eeeeeee-2026-12-20-1".into(),
                vec!["dlxtp_1".into(), "dlxbn_2".into()],
            )],
            costs: Vec::new(),
            signoff: "not run".into(),
            left_out: Vec::new(),
        };
        let verdicts = [
            Verdict {
                library: "ogrin".into(),
                verdict: Some("PASS".into()),
                not_run: Vec::new(),
            },
            Verdict {
                library: "ogrin_seq".into(),
                verdict: None,
                not_run: Vec::new(),
            },
            Verdict {
                library: "ogrin_scan".into(),
                verdict: Some("PARTIAL".into()),
                not_run: vec!["logic".into(), "arcs".into()],
            },
        ];
        let text = render(
            "ogrin full report --flow flows/full.toml",
            &[locked_row, refined_row, left_row],
            &verdicts,
        );
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "# Sign-off outside CI");
        assert!(
            lines[2].starts_with(
                "Generated by `ogrin full report --flow flows/full.toml` (src/full.rs)."
            ),
            "{text}"
        );
        assert_eq!(lines[4], "| library | corner | kit median (audit run) | choice | runs of its cells | sign-off | left out | most values inserted an axis (setup and hold, pulse width) | transients and time |");
        assert_eq!(lines[6], "| ogrin_seq | tt_025C_1v80 | 25.5% (full-aaaaaaa-2026-12-20-2) | locked corner, over 25% | ci-eeeeeee-2026-12-20-1 (dlxtp_1, dlxbn_2) | not run | nothing | none |  |");
        assert_eq!(
            lines[7],
            "| ogrin_seq | ss_100C_1v60 | 20.7% (full-aaaaaaa-2026-12-20-2) | refined | full-ccccccc-2026-12-20-1 (dlxtp_1); full-ddddddd-2026-12-20-1 (dlxbn_2) | pass, 52 items | dlxtp_1 D-Q (failed, no crossing \\| at 10 ps) | 7, 8 | full-ccccccc-2026-12-20-1: 4,674 simulated and 227 cached, 3 min 9 s on 6 workers; full-ddddddd-2026-12-20-1: 12 simulated and 1,234,567 cached, 0 min 59 s on 2 workers |"
        );
        assert_eq!(lines[8], "| ogrin_seq | ss_n40C_1v28 | 31.2% (full-aaaaaaa-2026-12-20-2) | audited only | none | open: liberty:ss_n40C_1v28/present | the whole corner | none | none |");
        assert_eq!(
            lines[10],
            "`signoff run signoff/ogrin-full.toml` ended in SIGNOFF PASS, and signoff/ogrin_seq-full.toml has not been run, and `signoff run signoff/ogrin_scan-full.toml` ended in SIGNOFF PARTIAL with logic, arcs not run. Transients and time are each whole run's, which may cover other corners too."
        );
        assert_eq!(lines.len(), 11);
    }
}
