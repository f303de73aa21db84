use crate::audit::{read_library_medians, LibraryMedian};
use crate::cells::Description;
use crate::characterize::{liberty_path, screen_path, unique, write, Costs, Flow};
use crate::pending;
use anyhow::{anyhow, bail, Context as _, Result};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::Path;

pub const REFINE_LIMIT: f64 = 25.0; // the sign-off's kit median of delay and slew, %, up to which a corner is refined
pub const FULL_FLOW: &str = "full";

// The configurations and the report are named after the full flow, so any other flow is refused
// before anything else is read or written.
pub fn full_flow(path: &Path) -> Result<Flow> {
    let flow = Flow::read(Some(path))?;
    if flow.name != FULL_FLOW {
        bail!(
            "{} is flow '{}', not the full flow '{FULL_FLOW}': `ogrin full` writes signoff/NAME-full.toml, signoff/NAME-screen.toml and reports/full.md for the full flow alone, so it writes nothing for this one",
            path.display(),
            flow.name
        );
    }
    Ok(flow)
}

// AUDIT MEDIANS
// The audit's own figure, relative to Ogrin's value with entries under 10 ps left out. It is shown
// beside the sign-off's median in the report and decides nothing.
pub fn medians(root: &Path) -> Result<Vec<LibraryMedian>> {
    let folder = root.join("build/audit");
    if !folder.exists() {
        return Ok(Vec::new());
    }
    read_library_medians(&folder).context("cannot read the audit's medians")
}

pub fn audit_median(medians: &[LibraryMedian], library: &str, corner: &str) -> String {
    match crate::audit::library::find(medians, library, corner) {
        Err(_) => "not audited".to_string(),
        Ok(found) => match found.value() {
            Ok(value) => format!("{value:.1}% ({})", found.run),
            Err(_) if !found.complete() => format!(
                "none, audited without {} ({})",
                found.missing.join(", "),
                found.run
            ),
            Err(_) => format!("none ({})", found.run),
        },
    }
}

// SCREENING
// Each corner is first written with its delay, slew, capacitance and leakage tables alone to
// build/screen, and `signoff run signoff/NAME-screen.toml --only reference` judges those files.
pub fn screen_config_name(library: &str) -> String {
    format!("{library}_screen")
}

pub fn screen_config_path(library: &str) -> String {
    format!("signoff/{library}-screen.toml")
}

fn screen_file(library: &str, corner: &str) -> String {
    format!("build/screen/{library}__{corner}.lib")
}

fn screen_report_path(library: &str) -> String {
    format!("build/signoff/{}/report.json", screen_config_name(library))
}

// The reference check's figure for one corner of plain netlists.
fn median_figure(corner: &str) -> String {
    format!("kit_median_error_{corner}_plain_pct")
}

// What the screening sign-off gave one library at one corner, and the screening file it read.
#[derive(Clone, Debug, PartialEq)]
pub struct Screened {
    pub median: f64,
    pub runs: Vec<String>,    // that wrote the screening library
    pub hash: String,         // SHA-256 of the screening library, as the report read it
    pub missing: Vec<String>, // cells of the library's list that the screening library lacks
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Decision {
    Locked, // signed off with its library in build/liberty, whatever its median
    Refined,
    Over,
    Undecided(String), // the reason
}

#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub library: String,
    pub corner: String,
    pub decision: Decision,
    pub screened: Option<Screened>,
    pub written: bool, // the library is written at this corner in build/liberty
}

impl Choice {
    pub fn refined(&self) -> bool {
        self.decision == Decision::Refined
    }

    pub fn reads_library(&self) -> bool {
        self.refined() && self.written
    }

    pub fn state(&self) -> &'static str {
        match (&self.decision, self.written) {
            (Decision::Locked, _) => "locked corner",
            (Decision::Refined, true) => "refined",
            (Decision::Refined, false) => "not refined yet",
            (Decision::Over, _) => "left out",
            (Decision::Undecided(_), _) => "undecided",
        }
    }

    // The screening library that the median was taken on.
    fn screen_source(&self) -> String {
        match &self.screened {
            Some(screened) => format!(
                "{}, sha256 {}, run {}",
                screen_file(&self.library, &self.corner),
                screened.hash,
                screened.runs.join(", ")
            ),
            None => "no screening library judged".to_string(),
        }
    }

    fn median(&self) -> f64 {
        self.screened
            .as_ref()
            .map_or(f64::NAN, |screened| screened.median)
    }
}

// A report that judged this corner must have read the screening library as it is now.
fn screened(
    root: &Path,
    report: Option<&SignoffReport>,
    library: &str,
    cells: &[String],
    corner: &str,
) -> Result<(Decision, Option<Screened>)> {
    let file = screen_file(library, corner);
    let shown = screen_report_path(library);
    let again = format!(
        "run `signoff run {} --only reference` again",
        screen_config_path(library)
    );
    let path = screen_path(root, library, corner);
    if !path.is_file() {
        if let Some(read) = report.and_then(|report| report.inputs.get(&file)) {
            bail!("{shown} read {file} (sha256 {read}), which is no longer written; screen the corner again (`ogrin characterize --flow flows/full.toml --screen --corner {corner}`) and {again}");
        }
        return Ok((
            Decision::Undecided(format!("not screened yet, {file} is not written")),
            None,
        ));
    }
    let hash = sha256(&path)?;
    let held = write::cell_runs(&path).with_context(|| {
        format!("cannot read the cells and runs of the screening library {file}")
    })?;
    let runs = unique(held.iter().map(|(_, run)| run.clone()));
    let missing: Vec<String> = cells
        .iter()
        .filter(|cell| !held.iter().any(|(name, _)| name == *cell))
        .cloned()
        .collect();

    let Some(report) = report else {
        return Ok((
            Decision::Undecided(format!(
                "not judged yet, {shown} is not written; run `signoff run {} --only reference`",
                screen_config_path(library)
            )),
            None,
        ));
    };
    match report.inputs.get(&file) {
        None => bail!("{shown} did not read {file} (sha256 {hash}); {again}"),
        Some(read) if *read != hash => bail!(
            "{shown} read {file} with sha256 {read}, but the file has sha256 {hash} now; {again}"
        ),
        Some(_) => {}
    }
    let key = median_figure(corner);
    let median = match report.figures.get(&key) {
        None => bail!("{shown} gives no reference figure {key} for {file}; {again}"),
        Some(value) => value
            .as_f64()
            .ok_or_else(|| anyhow!("{shown}: reference figure {key} is {value}, not a number"))?,
    };
    if !median.is_finite() || median < 0.0 {
        bail!("{shown}: reference figure {key} is {median}%");
    }
    let decision = if !missing.is_empty() {
        Decision::Undecided(format!(
            "{file} lacks {}, so the sign-off's median of {median:.1}% covers part of the library (run {}); screen the corner with every cell and {again}",
            missing.join(", "),
            runs.join(", ")
        ))
    } else if median <= REFINE_LIMIT {
        Decision::Refined
    } else {
        Decision::Over
    };
    Ok((
        decision,
        Some(Screened {
            median,
            runs,
            hash,
            missing,
        }),
    ))
}

// The screening report of one library, which must be the screening configuration's own and hold the
// reference check.
pub fn screen_report(root: &Path, library: &str) -> Result<Option<SignoffReport>> {
    let shown = screen_report_path(library);
    let Some(report) = read_report_at(root, &shown)? else {
        return Ok(None);
    };
    let name = screen_config_name(library);
    if report.name != name {
        bail!("{shown} is the report of '{}', not of {name}", report.name);
    }
    if !report.checks.contains_key("reference") {
        bail!(
            "{shown} holds no reference check; run `signoff run {} --only reference`",
            screen_config_path(library)
        );
    }
    Ok(Some(report))
}

// Every library and corner of the flow, in its order.
pub fn choose(root: &Path, flow: &Flow) -> Result<Vec<Choice>> {
    let description = Description::for_kit(&flow.kit)?;
    let mut choices = Vec::new();
    for library in &flow.libraries {
        let locked = locked_corners(root, &library.name)?;
        let report = screen_report(root, &library.name)?;
        let cells: Vec<String> = library
            .cells
            .iter()
            .map(|short| Ok(description.full_name(description.cell(short)?)))
            .collect::<Result<_>>()?;
        for corner in &library.corners {
            let (decision, screened) = if locked.contains(corner) {
                (Decision::Locked, None)
            } else {
                screened(root, report.as_ref(), &library.name, &cells, corner)?
            };
            choices.push(Choice {
                library: library.name.clone(),
                corner: corner.clone(),
                decision,
                screened,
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

fn corner_table(corner: &str) -> Result<String> {
    let Conditions {
        process,
        vdd,
        temperature,
    } = conditions(corner)?;
    Ok(format!(
        "[[corner]]\nname = \"{corner}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = {temperature}\n"
    ))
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

// The screening configuration of one library. signoff requires the locked limits file, and included
// files add up without overriding one another, so a locked corner keeps the library in build/liberty
// that the limits file gives it and only the other corners read their screening libraries. A corner
// not screened yet reads none, because the reference check stops at the first library it can not
// find and gives no figure for the corners after it.
pub fn screen_config_text(
    library: &str,
    command: &str,
    locked: &[String],
    corners: &[(String, bool)], // each corner, and whether its screening library is written
) -> Result<String> {
    let mut text = format!(
        "# Generated by `{command}` (src/full.rs); run it again rather than editing.\n\
         # Each corner reads its screening library, with delay, slew, capacitance and leakage alone, for\n\
         # `signoff run {} --only reference`, whose kit medians decide the corners of {}.\n\
         # The locked corners come from the limits file with their libraries in build/liberty.\n\
         include = \"{}\"\nname = \"{}\"\n",
        screen_config_path(library),
        config_path(library),
        limits_path(library),
        screen_config_name(library)
    );
    for (corner, screened) in corners
        .iter()
        .filter(|(corner, _)| !locked.contains(corner))
    {
        text.push_str(if *screened {
            "\n"
        } else {
            "\n# not screened yet\n"
        });
        text.push_str(&corner_table(corner)?);
        if *screened {
            text.push_str(&format!("lib = [\"{}\"]\n", screen_file(library, corner)));
        }
    }
    Ok(text)
}

// One library's configuration. The locked corners come from the included limits file and are not
// repeated, since included files add up and none can override another. Every other corner keeps its
// [[corner]], and only a refined one reads a library, because signoff takes a corner without `lib`
// as left out and a deleted one as nothing at all.
pub fn config_text(library: &str, command: &str, choices: &[Choice]) -> Result<String> {
    let mut text = format!(
        "# Generated by `{command}` (src/full.rs) from the screening sign-off's kit medians; run it again rather than editing.\n\
         # A corner within {REFINE_LIMIT}% is refined and read from its library, the others stand on signoff/pending,\n\
         # and the locked corners come from the limits file.\n\
         include = \"{}\"\nname = \"{}\"\n",
        limits_path(library),
        config_name(library)
    );
    for choice in choices
        .iter()
        .filter(|choice| choice.library == library && choice.decision != Decision::Locked)
    {
        let detail = match &choice.decision {
            Decision::Undecided(reason) => reason.clone(),
            _ => format!(
                "kit median {:.1}% ({})",
                choice.median(),
                choice.screen_source()
            ),
        };
        text.push_str(&format!("\n# {}, {detail}\n", choice.state()));
        text.push_str(&corner_table(&choice.corner)?);
        if choice.reads_library() {
            text.push_str(&format!(
                "lib = [\"{}\"]\n",
                library_file(library, &choice.corner)
            ));
        }
    }
    Ok(text)
}

// The signoff/pending rows of every corner that reads no library, locked ones aside.
pub fn pending_rows(choices: &[Choice]) -> Vec<(String, String)> {
    choices
        .iter()
        .filter(|choice| !choice.reads_library() && choice.decision != Decision::Locked)
        .map(|choice| {
            let key = format!("{}:liberty:{}/present", config_name(&choice.library), choice.corner);
            let median = choice.median();
            let reason = match &choice.decision {
                Decision::Refined => format!("not refined yet: the screening sign-off puts the kit median of delay and slew at {median:.1}%, within the {REFINE_LIMIT}% up to which a corner is refined, and no library of {} is written at this corner yet ({})", choice.library, choice.screen_source()),
                Decision::Over => format!("left out: the screening sign-off puts the kit median of delay and slew at {median:.1}%, over the {REFINE_LIMIT}% up to which a corner is refined ({})", choice.screen_source()),
                Decision::Undecided(reason) => format!("undecided: {reason}"),
                Decision::Locked => unreachable!("locked corners are filtered out above"),
            };
            (key, reason)
        })
        .collect()
}

fn write_configs(root: &Path, files: &[(String, String)]) -> Result<()> {
    for (shown, text) in files {
        let path = root.join(shown);
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("wrote {shown}");
    }
    Ok(())
}

// The screening configurations are written before the choice is made, so that a choice refused for
// a report that did not read a newly screened corner leaves a configuration that reads it.
pub fn configs(root: &Path, flow_path: &Path) -> Result<()> {
    let flow = full_flow(flow_path)?;
    let command = format!("ogrin full configs --flow {}", flow_path.display());
    let mut screens = Vec::new();
    for library in &flow.libraries {
        let locked = locked_corners(root, &library.name)?;
        let corners: Vec<(String, bool)> = library
            .corners
            .iter()
            .map(|corner| {
                let written = screen_path(root, &library.name, corner).is_file();
                (corner.clone(), written)
            })
            .collect();
        screens.push((
            screen_config_path(&library.name),
            screen_config_text(&library.name, &command, &locked, &corners)?,
        ));
    }
    write_configs(root, &screens)?;

    let mut choices = choose(root, &flow)?;
    mark_written(root, &mut choices);
    let mut files = Vec::new();
    let mut rows = Vec::new();
    for library in &flow.libraries {
        let ours: Vec<Choice> = choices
            .iter()
            .filter(|choice| choice.library == library.name)
            .cloned()
            .collect();
        files.push((
            config_path(&library.name),
            config_text(&library.name, &command, &ours)?,
        ));
        rows.extend(pending_rows(&ours));
    }
    write_configs(root, &files)?;
    let width = rows.iter().map(|(key, _)| key.len()).max().unwrap_or(0);
    if rows.is_empty() {
        println!(
            "Every corner is refined, so signoff/pending needs no row for the full configurations."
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
    pub audit: String, // the audit's own median, which decides nothing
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
    #[serde(default)]
    pub name: String,
    pub verdict: String,
    #[serde(default)]
    pub not_run: Vec<String>,
    #[serde(default)]
    figures: BTreeMap<String, serde_json::Value>,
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
    let mut choices = choose(root, flow)?;
    mark_written(root, &mut choices);
    let audited = medians(root)?;
    let mut rows = Vec::new();
    let mut verdicts = Vec::new();
    for library in &flow.libraries {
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
            let locked = choice.decision == Decision::Locked;
            let mut row = Row {
                choice: choice.clone(),
                audit: audit_median(&audited, &library.name, &choice.corner),
                runs: Vec::new(),
                costs: Vec::new(),
                signoff: "not run".to_string(),
                left_out: Vec::new(),
            };
            let path = liberty_path(root, &library.name, &choice.corner);
            let read = choice.reads_library() || locked;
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

// The screening sign-off's median with the runs of the screening library, where it counts.
fn screen_column(choice: &Choice) -> String {
    match (&choice.decision, &choice.screened) {
        (Decision::Locked, _) => "none, locked corner".to_string(),
        (_, Some(screened)) if screened.missing.is_empty() => {
            format!("{:.1}% ({})", screened.median, screened.runs.join(", "))
        }
        (_, Some(screened)) => format!(
            "none, the screening library lacks {} ({})",
            screened.missing.join(", "),
            screened.runs.join(", ")
        ),
        (_, None) => "none".to_string(),
    }
}

pub fn render(command: &str, rows: &[Row], verdicts: &[Verdict]) -> String {
    let mut text = format!(
        "# Sign-off outside CI\n\n\
         Generated by `{command}` (src/full.rs). The kit median of delay and slew that `signoff run signoff/NAME-screen.toml --only reference` \
         gives each corner's screening library decides it: within {REFINE_LIMIT}% the corner is refined and signed off with its written library, \
         and otherwise it keeps its corner in the full configuration without a library and stands on signoff/pending, as does a corner \
         whose screening library lacks a cell or is not judged yet. The audit's median is its own figure and decides nothing.\n\n\
         | library | corner | screening median (runs) | audit median, relative to Ogrin, entries under 10 ps left out (run) | choice | runs of its cells | sign-off | left out | most values inserted an axis (setup and hold, pulse width) | transients and time |\n\
         |---|---|---|---|---|---|---|---|---|---|\n"
    );
    for row in rows {
        let choice = &row.choice;
        let state = match &choice.decision {
            Decision::Undecided(reason) => format!("undecided: {reason}"),
            _ => choice.state().to_string(),
        };
        let inserted = most_inserted(row);
        let read = choice.reads_library() || choice.decision == Decision::Locked;
        let (runs, costs, left_out) = if read {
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
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
            choice.library,
            choice.corner,
            cell_text(&screen_column(choice)),
            cell_text(&row.audit),
            cell_text(&state),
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
    const TT: &str = "tt_025C_1v80";
    const SS: &str = "ss_n40C_1v28";
    const SS_HOT: &str = "ss_100C_1v60";
    const FF: &str = "ff_n40C_1v95";
    const SCREENED: &str = "build/signoff/ogrin_seq_screen/report.json";

    fn flow(corners: &[&str]) -> Flow {
        toml::from_str(&flow_text(corners)).unwrap()
    }

    fn flow_text(corners: &[&str]) -> String {
        let listed = corners
            .iter()
            .map(|corner| format!("\"{corner}\""))
            .collect::<Vec<_>>()
            .join(", ");
        format!("name = \"full\"\nkit = \"sky130_fd_sc_hd\"\n[[library]]\nname = \"ogrin_seq\"\ncells = [\"dlxtp_1\", \"dlxbn_2\"]\ncorners = [{listed}]\n")
    }

    // A project folder with the locked limits of ogrin_seq and the given case folders laid over one
    // another.
    fn project(test: &str, cases: &[&str]) -> std::path::PathBuf {
        let root = std::env::temp_dir().join(format!("ogrin-full-{}-{test}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        for case in cases {
            crate::testing::copy_tree(&Path::new(CASES).join(case), &root);
        }
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::copy(
            "signoff/ogrin_seq.limits.toml",
            root.join("signoff/ogrin_seq.limits.toml"),
        )
        .unwrap();
        root
    }

    // The constructed screening report, edited.
    fn edit_report(root: &Path, edit: impl FnOnce(&mut serde_json::Value)) {
        let path = root.join(SCREENED);
        let mut report: serde_json::Value =
            serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        edit(&mut report);
        std::fs::write(&path, serde_json::to_string_pretty(&report).unwrap()).unwrap();
    }

    fn set_median(root: &Path, corner: &str, value: serde_json::Value) {
        edit_report(root, |report| {
            report["figures"][median_figure(corner)] = value;
        });
    }

    fn decisions(choices: &[Choice]) -> Vec<(String, Decision)> {
        choices
            .iter()
            .map(|choice| (choice.corner.clone(), choice.decision.clone()))
            .collect()
    }

    fn named(pairs: &[(&str, Decision)]) -> Vec<(String, Decision)> {
        pairs
            .iter()
            .map(|(corner, decision)| (corner.to_string(), decision.clone()))
            .collect()
    }

    fn error_of(root: &Path, corners: &[&str]) -> String {
        format!("{:#}", choose(root, &flow(corners)).unwrap_err())
    }

    // screened/ holds screening libraries of ogrin_seq at ss_100C_1v60 and ss_n40C_1v28, with both
    // cells, and at ff_n40C_1v95 without dlxbn_2, and the report that judged them (24.9%, 25.1% and
    // 14.3%).
    #[test]
    fn a_screened_corner_within_the_limit_is_refined_in_either_order() {
        let root = project("limit", &["screened"]);
        for corners in [[TT, SS_HOT, SS], [TT, SS, SS_HOT]] {
            let mut found = decisions(&choose(&root, &flow(&corners)).unwrap());
            found.sort();
            assert_eq!(
                found,
                named(&[
                    (SS_HOT, Decision::Refined),
                    (SS, Decision::Over),
                    (TT, Decision::Locked)
                ])
            );
        }

        set_median(&root, SS_HOT, 25.1.into());
        set_median(&root, SS, 24.9.into());
        for corners in [[SS_HOT, SS], [SS, SS_HOT]] {
            let mut found = decisions(&choose(&root, &flow(&corners)).unwrap());
            found.sort();
            assert_eq!(
                found,
                named(&[(SS_HOT, Decision::Over), (SS, Decision::Refined)])
            );
        }

        set_median(&root, SS, 25.0.into());
        set_median(&root, SS_HOT, 0.0.into());
        let found = choose(&root, &flow(&[SS, SS_HOT])).unwrap();
        assert_eq!(
            decisions(&found),
            named(&[(SS, Decision::Refined), (SS_HOT, Decision::Refined)])
        );
        let screened = found[0].screened.as_ref().unwrap();
        assert_eq!(screened.runs, ["full-eeeeeee-2026-12-21-1"]);
        assert_eq!(
            screened.hash,
            sha256(&root.join("build/screen/ogrin_seq__ss_n40C_1v28.lib")).unwrap()
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // The configuration records each corner's screening median, hash and run, reads the library of
    // a refined corner and lists the one over the limit.
    #[test]
    fn full_configs_read_the_screening_report() {
        let root = project("configs", &["screened"]);
        std::fs::create_dir_all(root.join("flows")).unwrap();
        std::fs::write(root.join("flows/full.toml"), flow_text(&[TT, SS_HOT, SS])).unwrap();
        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        for corner in [SS_HOT, SS] {
            std::fs::write(liberty_path(&root, "ogrin_seq", corner), "").unwrap();
        }
        configs(&root, &root.join("flows/full.toml")).unwrap();

        let text = std::fs::read_to_string(root.join("signoff/ogrin_seq-full.toml")).unwrap();
        let hot = "49064e14d65164d4f9ec29fc5e664fb6e7a3ea553f460c4d903c8274297f3b2a";
        let cold = "7bcb7d9d51d53977543091480949c92db2e8776396d5ef35978fb9a7eede51f9";
        assert!(text.contains(&format!("\n# refined, kit median 24.9% (build/screen/ogrin_seq__ss_100C_1v60.lib, sha256 {hot}, run full-eeeeeee-2026-12-21-1)\n[[corner]]\nname = \"ss_100C_1v60\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\nlib = [\"build/liberty/ogrin_seq__ss_100C_1v60.lib\"]\n")), "{text}");
        assert!(text.ends_with(&format!("\n# left out, kit median 25.1% (build/screen/ogrin_seq__ss_n40C_1v28.lib, sha256 {cold}, run full-eeeeeee-2026-12-21-1)\n[[corner]]\nname = \"ss_n40C_1v28\"\nprocess = \"ss\"\nvdd = 1.28\ntemp = -40\n")), "{text}");
        assert!(!text.contains(TT), "{text}");
        let parsed: toml::Value = toml::from_str(&text).unwrap();
        assert_eq!(parsed["corner"].as_array().unwrap().len(), 2);

        let screen = std::fs::read_to_string(root.join("signoff/ogrin_seq-screen.toml")).unwrap();
        assert!(
            screen.contains(
                "include = \"signoff/ogrin_seq.limits.toml\"\nname = \"ogrin_seq_screen\"\n"
            ),
            "{screen}"
        );
        assert!(screen.contains("lib = [\"build/screen/ogrin_seq__ss_n40C_1v28.lib\"]\n"));

        let mut choices = choose(&root, &flow(&[TT, SS_HOT, SS])).unwrap();
        mark_written(&root, &mut choices);
        let rows = pending_rows(&choices);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ss_n40C_1v28/present");
        assert_eq!(rows[0].1, format!("left out: the screening sign-off puts the kit median of delay and slew at 25.1%, over the 25% up to which a corner is refined (build/screen/ogrin_seq__ss_n40C_1v28.lib, sha256 {cold}, run full-eeeeeee-2026-12-21-1)"));

        // Within the limit without its library in build/liberty, the corner waits to be refined.
        std::fs::remove_file(liberty_path(&root, "ogrin_seq", SS_HOT)).unwrap();
        mark_written(&root, &mut choices);
        let rows = pending_rows(&choices);
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ss_100C_1v60/present");
        assert!(rows[0].1.starts_with("not refined yet: the screening sign-off puts the kit median of delay and slew at 24.9%, within the 25% up to which a corner is refined, and no library of ogrin_seq is written at this corner yet (build/screen/"), "{}", rows[0].1);
        let text = config_text("ogrin_seq", "ogrin full configs", &choices).unwrap();
        assert!(
            text.contains("\n# not refined yet, kit median 24.9%") && !text.contains("lib = "),
            "{text}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Finding 27: a median counts only over every cell of the library's list.
    #[test]
    fn a_screening_library_without_a_cell_leaves_the_corner_undecided() {
        let root = project("missing-cell", &["screened"]);
        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        std::fs::write(liberty_path(&root, "ogrin_seq", FF), "").unwrap();
        let mut choices = choose(&root, &flow(&[FF, SS_HOT])).unwrap();
        mark_written(&root, &mut choices);
        let Decision::Undecided(reason) = &choices[0].decision else {
            panic!("{:?}", choices[0]);
        };
        assert!(reason.starts_with("build/screen/ogrin_seq__ff_n40C_1v95.lib lacks sky130_fd_sc_hd__dlxbn_2, so the sign-off's median of 14.3% covers part of the library (run full-ddddddd-2026-12-20-3)"), "{reason}");
        assert_eq!(
            choices[0].screened.as_ref().unwrap().missing,
            ["sky130_fd_sc_hd__dlxbn_2"]
        );
        assert!(!choices[0].reads_library());
        assert_eq!(choices[1].decision, Decision::Refined);

        let rows = pending_rows(&choices);
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ff_n40C_1v95/present");
        assert!(rows[0].1.starts_with("undecided: build/screen/ogrin_seq__ff_n40C_1v95.lib lacks sky130_fd_sc_hd__dlxbn_2,"), "{}", rows[0].1);
        let text = config_text("ogrin_seq", "ogrin full configs", &choices).unwrap();
        assert!(text.contains("\n# undecided, build/screen/ogrin_seq__ff_n40C_1v95.lib lacks sky130_fd_sc_hd__dlxbn_2,") && !text.contains("lib = [\"build/liberty/ogrin_seq__ff_n40C_1v95.lib\"]"), "{text}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Finding 27: a screening library rewritten after the report decides its corner again.
    #[test]
    fn a_report_that_read_another_screening_library_fails_naming_both_hashes() {
        let root = project("rewritten", &["screened"]);
        std::fs::create_dir_all(root.join("flows")).unwrap();
        std::fs::write(root.join("flows/full.toml"), flow_text(&[TT, SS_HOT, SS])).unwrap();
        let path = root.join("build/screen/ogrin_seq__ss_n40C_1v28.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace("area : 21.3;", "area : 21.4;")).unwrap();
        let now = sha256(&path).unwrap();
        let error = format!(
            "{:#}",
            configs(&root, &root.join("flows/full.toml")).unwrap_err()
        );
        assert_eq!(error, format!("{SCREENED} read build/screen/ogrin_seq__ss_n40C_1v28.lib with sha256 7bcb7d9d51d53977543091480949c92db2e8776396d5ef35978fb9a7eede51f9, but the file has sha256 {now} now; run `signoff run signoff/ogrin_seq-screen.toml --only reference` again"));
        assert!(root.join("signoff/ogrin_seq-screen.toml").is_file());
        assert!(!root.join("signoff/ogrin_seq-full.toml").exists());

        // A screening library the report never read fails alike.
        std::fs::copy(&path, root.join("build/screen/ogrin_seq__tt_100C_1v80.lib")).unwrap();
        let error = error_of(&root, &["tt_100C_1v80"]);
        assert!(
            error.starts_with(&format!(
                "{SCREENED} did not read build/screen/ogrin_seq__tt_100C_1v80.lib (sha256 {now})"
            )),
            "{error}"
        );

        // So does one the report read and that is gone.
        std::fs::remove_file(&path).unwrap();
        let error = error_of(&root, &[SS]);
        assert!(
            error.starts_with(&format!(
                "{SCREENED} read build/screen/ogrin_seq__ss_n40C_1v28.lib (sha256 7bcb7d9d"
            )) && error.contains("which is no longer written"),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_report_without_its_reference_figure_fails_naming_it() {
        let root = project("figures", &["screened"]);
        let key = median_figure(SS_HOT);
        edit_report(&root, |report| {
            report["figures"].as_object_mut().unwrap().remove(&key);
        });
        let error = error_of(&root, &[SS_HOT]);
        assert!(error.starts_with(&format!("{SCREENED} gives no reference figure kit_median_error_ss_100C_1v60_plain_pct for build/screen/ogrin_seq__ss_100C_1v60.lib")), "{error}");
        // The other corners of the same report still decide.
        assert_eq!(
            decisions(&choose(&root, &flow(&[SS])).unwrap()),
            named(&[(SS, Decision::Over)])
        );

        for (value, says) in [
            (serde_json::json!("24.9"), "is \"24.9\", not a number"),
            (serde_json::json!(-1.0), "is -1%"),
            (serde_json::Value::Null, "is null, not a number"),
        ] {
            set_median(&root, SS_HOT, value);
            let error = error_of(&root, &[SS_HOT]);
            assert!(error.contains(&format!("{key} {says}")), "{error}");
        }

        edit_report(&root, |report| {
            report["checks"]
                .as_object_mut()
                .unwrap()
                .remove("reference");
        });
        let error = error_of(&root, &[SS]);
        assert!(error.starts_with(&format!("{SCREENED} holds no reference check; run `signoff run signoff/ogrin_seq-screen.toml --only reference`")), "{error}");

        edit_report(&root, |report| report["name"] = "ogrin_seq_full".into());
        let error = error_of(&root, &[SS]);
        assert!(
            error.starts_with(&format!(
                "{SCREENED} is the report of 'ogrin_seq_full', not of ogrin_seq_screen"
            )),
            "{error}"
        );

        std::fs::write(root.join(SCREENED), "{\"name\": \"ogrin_seq_screen\", ").unwrap();
        let error = error_of(&root, &[SS]);
        assert!(
            error.contains(&format!("cannot read the verdict and items of {SCREENED}")),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // Before the screening sign-off has run, every corner with a screening library waits for it, and
    // one without waits to be screened; the screening configuration reads only the libraries written.
    #[test]
    fn without_a_screening_report_every_corner_is_undecided() {
        let root = project("unjudged", &["screened"]);
        std::fs::remove_file(root.join(SCREENED)).unwrap();
        let corners = [TT, "tt_100C_1v80", SS];
        let choices = choose(&root, &flow(&corners)).unwrap();
        assert_eq!(choices[0].decision, Decision::Locked);
        assert_eq!(
            choices[1].decision,
            Decision::Undecided(
                "not screened yet, build/screen/ogrin_seq__tt_100C_1v80.lib is not written".into()
            )
        );
        assert_eq!(choices[2].decision, Decision::Undecided(format!("not judged yet, {SCREENED} is not written; run `signoff run signoff/ogrin_seq-screen.toml --only reference`")));
        assert!(choices.iter().all(|choice| choice.screened.is_none()));

        let text = screen_config_text(
            "ogrin_seq",
            "ogrin full configs --flow flows/full.toml",
            &[TT.to_string()],
            &[
                (TT.to_string(), true),
                ("tt_100C_1v80".to_string(), false),
                (SS.to_string(), true),
            ],
        )
        .unwrap();
        let expected = "# Generated by `ogrin full configs --flow flows/full.toml` (src/full.rs); run it again rather than editing.
# Each corner reads its screening library, with delay, slew, capacitance and leakage alone, for
# `signoff run signoff/ogrin_seq-screen.toml --only reference`, whose kit medians decide the corners of signoff/ogrin_seq-full.toml.
# The locked corners come from the limits file with their libraries in build/liberty.
include = \"signoff/ogrin_seq.limits.toml\"
name = \"ogrin_seq_screen\"

# not screened yet
[[corner]]
name = \"tt_100C_1v80\"
process = \"tt\"
vdd = 1.8
temp = 100

[[corner]]
name = \"ss_n40C_1v28\"
process = \"ss\"
vdd = 1.28
temp = -40
lib = [\"build/screen/ogrin_seq__ss_n40C_1v28.lib\"]
";
        assert_eq!(text, expected);
        assert!(
            screen_config_text("ogrin_seq", "x", &[], &[("tt_025C_1v8x".into(), true)]).is_err()
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    // The report that signoff wrote on two screening libraries of `ogrin`, with the real flow and limits.
    #[test]
    fn a_real_screening_report_decides_its_corners() {
        let root = std::env::temp_dir().join(format!("ogrin-full-{}-real", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        crate::testing::copy_tree(Path::new("tests/fixtures/full/screened_ogrin"), &root);
        crate::testing::copy_tree(Path::new("flows"), &root.join("flows"));
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        for library in ["ogrin", "ogrin_seq", "ogrin_scan"] {
            std::fs::copy(limits_path(library), root.join(limits_path(library))).unwrap();
        }
        configs(&root, Path::new("flows/full.toml")).unwrap();
        let choices = choose(&root, &full_flow(Path::new("flows/full.toml")).unwrap()).unwrap();
        assert_eq!(choices.len(), 48);
        let medians: Vec<(&str, String, &str)> = choices
            .iter()
            .filter_map(|choice| {
                choice.screened.as_ref().map(|screened| {
                    (
                        choice.corner.as_str(),
                        format!("{:.3}", screened.median),
                        screened.runs[0].as_str(),
                    )
                })
            })
            .collect();
        assert_eq!(
            medians,
            [
                (
                    "ff_100C_1v65",
                    "12.786".to_string(),
                    "full-4f31840-2026-12-21-4"
                ),
                (
                    "ss_100C_1v40",
                    "20.132".to_string(),
                    "full-4f31840-2026-12-21-2"
                )
            ]
        );
        let refined: Vec<&str> = choices
            .iter()
            .filter(|choice| choice.refined())
            .map(|choice| choice.corner.as_str())
            .collect();
        assert_eq!(refined, ["ff_100C_1v65", "ss_100C_1v40"]);
        assert_eq!(
            choices
                .iter()
                .filter(|choice| choice.decision == Decision::Locked)
                .count(),
            5
        );

        let screen = std::fs::read_to_string(root.join("signoff/ogrin-screen.toml")).unwrap();
        assert_eq!(screen.matches("lib = ").count(), 2, "{screen}");
        assert_eq!(screen.matches("[[corner]]").count(), 13, "{screen}");
        let full = std::fs::read_to_string(root.join("signoff/ogrin-full.toml")).unwrap();
        assert!(full.contains("# not refined yet, kit median 20.1% (build/screen/ogrin__ss_100C_1v40.lib, sha256 97d1c26cbaa2aec4ad56b7f988007c9a5c444c2ccf30b5a373860bb62334ad33, run full-4f31840-2026-12-21-2)\n"), "{full}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    // audited/ holds real records with three delay and slew entries for each library and corner,
    // except ogrin_seq at ss_n40C_1v28, which has a setup entry alone for dlxbn_2.
    #[test]
    fn audit_medians_are_shown_under_their_own_name() {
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
        assert_eq!(
            audit_median(&found, "ogrin_seq", TT),
            "18.6% (full-aaaaaaa-2026-12-20-1)"
        );
        assert_eq!(
            audit_median(&found, "ogrin_seq", SS),
            "none, audited without sky130_fd_sc_hd__dlxbn_2 (full-bbbbbbb-2026-12-20-1)"
        );
        assert_eq!(audit_median(&found, "ogrin_seq", SS_HOT), "not audited");
        assert!(medians(&Path::new(CASES).join("absent"))
            .unwrap()
            .is_empty());
    }

    #[test]
    fn a_garbled_or_refused_audit_record_fails_naming_its_file() {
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

    fn screened(median: f64) -> Option<Screened> {
        Some(Screened {
            median,
            runs: vec!["full-eeeeeee-2026-12-21-1".into()],
            hash: "4".repeat(64),
            missing: Vec::new(),
        })
    }

    fn choice(corner: &str, decision: Decision, median: Option<f64>) -> Choice {
        Choice {
            library: "ogrin_seq".into(),
            corner: corner.into(),
            decision,
            screened: median.and_then(screened),
            written: true,
        }
    }

    #[test]
    fn configuration_keeps_every_corner_and_drops_only_the_library() {
        let choices = [
            choice(TT, Decision::Locked, None),
            choice(SS_HOT, Decision::Refined, Some(22.04)),
            choice(SS, Decision::Over, Some(31.25)),
        ];
        let text = config_text(
            "ogrin_seq",
            "ogrin full configs --flow flows/full.toml",
            &choices,
        )
        .unwrap();
        let hash = "4".repeat(64);
        let expected = format!("# Generated by `ogrin full configs --flow flows/full.toml` (src/full.rs) from the screening sign-off's kit medians; run it again rather than editing.
# A corner within 25% is refined and read from its library, the others stand on signoff/pending,
# and the locked corners come from the limits file.
include = \"signoff/ogrin_seq.limits.toml\"
name = \"ogrin_seq_full\"

# refined, kit median 22.0% (build/screen/ogrin_seq__ss_100C_1v60.lib, sha256 {hash}, run full-eeeeeee-2026-12-21-1)
[[corner]]
name = \"ss_100C_1v60\"
process = \"ss\"
vdd = 1.6
temp = 100
lib = [\"build/liberty/ogrin_seq__ss_100C_1v60.lib\"]

# left out, kit median 31.2% (build/screen/ogrin_seq__ss_n40C_1v28.lib, sha256 {hash}, run full-eeeeeee-2026-12-21-1)
[[corner]]
name = \"ss_n40C_1v28\"
process = \"ss\"
vdd = 1.28
temp = -40
");
        assert_eq!(text, expected);
        let parsed: toml::Value = toml::from_str(&text).unwrap();
        assert_eq!(parsed["corner"].as_array().unwrap().len(), 2);

        let rows = pending_rows(&choices);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].0, "ogrin_seq_full:liberty:ss_n40C_1v28/present");
        assert!(pending_rows(&[choice(TT, Decision::Locked, None)]).is_empty());

        let garbled = [choice("tt_025C_1v8x", Decision::Refined, Some(10.0))];
        assert!(config_text("ogrin_seq", "ogrin full configs", &garbled).is_err());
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
        let root = project("refused", &["audited"]);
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
            [
                "ogrin_seq-full.toml",
                "ogrin_seq-screen.toml",
                "ogrin_seq.limits.toml"
            ]
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn report_reads_the_list_beside_each_library() {
        let root = project("list", &["audited", "written"]);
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
            choice: choice(SS_HOT, Decision::Refined, Some(20.71)),
            audit: "33.0% (full-aaaaaaa-2026-12-20-2)".into(),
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
            choice: choice(SS, Decision::Over, Some(31.25)),
            audit: "not audited".into(),
            runs: Vec::new(),
            costs: Vec::new(),
            signoff: "open: liberty:ss_n40C_1v28/present".into(),
            left_out: Vec::new(),
        };
        let locked_row = Row {
            choice: choice(TT, Decision::Locked, None),
            audit: "25.5% (full-aaaaaaa-2026-12-20-2)".into(),
            runs: vec![(
                "ci-eeeeeee-2026-12-20-1".into(),
                vec!["dlxtp_1".into(), "dlxbn_2".into()],
            )],
            costs: Vec::new(),
            signoff: "not run".into(),
            left_out: Vec::new(),
        };
        let mut partial = choice(
            FF,
            Decision::Undecided(
                "build/screen/ogrin_seq__ff_n40C_1v95.lib lacks sky130_fd_sc_hd__dlxbn_2".into(),
            ),
            Some(14.3),
        );
        partial.screened.as_mut().unwrap().missing = vec!["sky130_fd_sc_hd__dlxbn_2".into()];
        let undecided_row = Row {
            choice: partial,
            audit: "none, audited without sky130_fd_sc_hd__dlxbn_2 (full-bbbbbbb-2026-12-20-1)"
                .into(),
            runs: Vec::new(),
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
            &[locked_row, refined_row, left_row, undecided_row],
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
        assert_eq!(lines[4], "| library | corner | screening median (runs) | audit median, relative to Ogrin, entries under 10 ps left out (run) | choice | runs of its cells | sign-off | left out | most values inserted an axis (setup and hold, pulse width) | transients and time |");
        assert_eq!(lines[6], "| ogrin_seq | tt_025C_1v80 | none, locked corner | 25.5% (full-aaaaaaa-2026-12-20-2) | locked corner | ci-eeeeeee-2026-12-20-1 (dlxtp_1, dlxbn_2) | not run | nothing | none |  |");
        assert_eq!(
            lines[7],
            "| ogrin_seq | ss_100C_1v60 | 20.7% (full-eeeeeee-2026-12-21-1) | 33.0% (full-aaaaaaa-2026-12-20-2) | refined | full-ccccccc-2026-12-20-1 (dlxtp_1); full-ddddddd-2026-12-20-1 (dlxbn_2) | pass, 52 items | dlxtp_1 D-Q (failed, no crossing \\| at 10 ps) | 7, 8 | full-ccccccc-2026-12-20-1: 4,674 simulated and 227 cached, 3 min 9 s on 6 workers; full-ddddddd-2026-12-20-1: 12 simulated and 1,234,567 cached, 0 min 59 s on 2 workers |"
        );
        assert_eq!(lines[8], "| ogrin_seq | ss_n40C_1v28 | 31.2% (full-eeeeeee-2026-12-21-1) | not audited | left out | none | open: liberty:ss_n40C_1v28/present | the whole corner | none | none |");
        assert_eq!(lines[9], "| ogrin_seq | ff_n40C_1v95 | none, the screening library lacks sky130_fd_sc_hd__dlxbn_2 (full-eeeeeee-2026-12-21-1) | none, audited without sky130_fd_sc_hd__dlxbn_2 (full-bbbbbbb-2026-12-20-1) | undecided: build/screen/ogrin_seq__ff_n40C_1v95.lib lacks sky130_fd_sc_hd__dlxbn_2 | none | not run | the whole corner | none | none |");
        assert_eq!(
            lines[11],
            "`signoff run signoff/ogrin-full.toml` ended in SIGNOFF PASS, and signoff/ogrin_seq-full.toml has not been run, and `signoff run signoff/ogrin_scan-full.toml` ended in SIGNOFF PARTIAL with logic, arcs not run. Transients and time are each whole run's, which may cover other corners too."
        );
        assert_eq!(lines.len(), 12);
    }
}
