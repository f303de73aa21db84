use crate::cells::Description;
use crate::characterize::{liberty_path, write, Flow};
use crate::full::{corner_outcome, left_out_parts, read_report_at, run_cost, sha256, RunCost};
use crate::liberty;
use crate::pending::{library_left_out, missing_slots};
use anyhow::{bail, Context as _, Result};
use std::path::Path;

// SIGN-OFF RECORD OF A LIBRARY BUILT OUTSIDE CI
// A library written in parts can hold cells from several commits, so a record names the run of each
// cell at each corner and is written only when all of them come from one commit.

#[derive(Clone, Debug, PartialEq)]
pub struct CornerRecord {
    pub corner: String,
    pub runs: Vec<(String, Vec<String>)>, // each run with the cells it wrote
    pub left_out: Vec<String>,
    pub costs: Vec<RunCost>,
    pub signoff: String,
}

// The commit of a run named FLOW-COMMIT-DATE-SERIAL.
pub fn commit_of(run: &str) -> Result<&str> {
    let parts: Vec<&str> = run.split('-').collect();
    match parts.as_slice() {
        [_, commit, _, _, _, _]
            if commit.len() == 7 && commit.chars().all(|c| c.is_ascii_hexdigit()) =>
        {
            Ok(commit)
        }
        _ => bail!("run '{run}' is not named FLOW-COMMIT-DATE-SERIAL with a 7-digit commit"),
    }
}

// The one commit that every cell of every corner came from.
pub fn one_commit(records: &[CornerRecord]) -> Result<String> {
    let mut found: Vec<(String, String)> = Vec::new();
    for record in records {
        for (run, cells) in &record.runs {
            let commit = commit_of(run)?.to_string();
            for cell in cells {
                found.push((
                    commit.clone(),
                    format!("{cell} at {} (run {run})", record.corner),
                ));
            }
        }
    }
    let Some((first, _)) = found.first().cloned() else {
        bail!("no cell of the library names a run")
    };
    let others: Vec<&str> = found
        .iter()
        .filter(|(commit, _)| *commit != first)
        .map(|(_, place)| place.as_str())
        .collect();
    if !others.is_empty() {
        let ours: Vec<&str> = found
            .iter()
            .filter(|(commit, _)| *commit == first)
            .map(|(_, place)| place.as_str())
            .collect();
        bail!(
            "the library holds cells from more than one commit: {} from {first}, and {}; run the library again at one commit (a rebuild through the cache is cheap where the measurement code has not changed)",
            ours.join(", "),
            others.join(", ")
        );
    }
    Ok(first)
}

// Whether the configuration (with its included file) reads a library at each corner it names.
fn corners_read(root: &Path, config: &Path) -> Result<Vec<(String, bool)>> {
    let mut found = Vec::new();
    let mut files = vec![config.to_path_buf()];
    while let Some(file) = files.pop() {
        let text = std::fs::read_to_string(root.join(&file))
            .with_context(|| format!("cannot read {}", file.display()))?;
        let value: toml::Value =
            toml::from_str(&text).with_context(|| format!("cannot read {}", file.display()))?;
        if let Some(include) = value.get("include").and_then(|include| include.as_str()) {
            files.push(include.into());
        }
        for corner in value
            .get("corner")
            .and_then(|corners| corners.as_array())
            .into_iter()
            .flatten()
        {
            let name = corner
                .get("name")
                .and_then(|name| name.as_str())
                .with_context(|| format!("{}: a [[corner]] has no name", file.display()))?;
            found.push((name.to_string(), corner.get("lib").is_some()));
        }
    }
    Ok(found)
}

fn config_name(config: &Path) -> Result<String> {
    let text = std::fs::read_to_string(config)
        .with_context(|| format!("cannot read {}", config.display()))?;
    let value: toml::Value =
        toml::from_str(&text).with_context(|| format!("cannot read {}", config.display()))?;
    if let Some(name) = value.get("name") {
        return name
            .as_str()
            .map(str::to_string)
            .with_context(|| format!("{}: name is not a string", config.display()));
    }
    config
        .file_stem()
        .and_then(|stem| stem.to_str())
        .map(str::to_string)
        .with_context(|| format!("{} has no file name", config.display()))
}

pub fn gather(
    root: &Path,
    flow: &Flow,
    config: &Path,
) -> Result<(Vec<CornerRecord>, Option<(String, Vec<String>)>)> {
    let description = Description::for_kit(&flow.kit)?;
    let name = config_name(&root.join(config))?;
    let report = read_report_at(root, &format!("build/signoff/{name}/report.json"))?;
    let read = corners_read(root, config)?;
    let mut records = Vec::new();
    for library in &flow.libraries {
        let wanted: Vec<String> = library
            .cells
            .iter()
            .map(|cell| Ok(description.full_name(description.cell(cell)?)))
            .collect::<Result<_>>()?;
        for corner in &library.corners {
            let path = liberty_path(root, &library.name, corner);
            let Some(left_out) = library_left_out(root, &library.name, corner, &library.cells)?
            else {
                bail!(
                    "{} is not written, so the library has no record at {corner}",
                    path.display()
                );
            };
            let shown = path
                .strip_prefix(root)
                .unwrap_or(&path)
                .display()
                .to_string();
            let missing = missing_slots(
                &shown,
                &liberty::parse_file(&path)?,
                &description,
                &library.cells,
                corner,
                &left_out,
            )?;
            if !missing.is_empty() {
                bail!(
                    "{} problem(s) with the tables of {shown}:\n{}",
                    missing.len(),
                    missing
                        .iter()
                        .map(|problem| format!("  {problem}"))
                        .collect::<Vec<_>>()
                        .join("\n")
                );
            }
            let mut record = CornerRecord {
                corner: corner.clone(),
                runs: Vec::new(),
                left_out: left_out_parts(&left_out),
                costs: Vec::new(),
                signoff: "not run".to_string(),
            };
            let held = write::cell_runs(&path)?;
            for cell in &wanted {
                let Some((_, run)) = held.iter().find(|(name, _)| name == cell) else {
                    bail!("{} holds no {cell}", path.display())
                };
                let short = cell
                    .split_once("__")
                    .map_or(cell.as_str(), |(_, short)| short)
                    .to_string();
                match record.runs.iter_mut().find(|(named, _)| named == run) {
                    Some((_, cells)) => cells.push(short),
                    None => record.runs.push((run.clone(), vec![short])),
                }
            }
            for (run, _) in &record.runs {
                record.costs.push(run_cost(root, run)?);
            }
            let reads = read
                .iter()
                .find(|(name, _)| name == corner)
                .map(|(_, reads)| *reads);
            match (reads, &report) {
                (None, _) => bail!("{} names no corner {corner}", config.display()),
                (Some(false), Some(report)) => {
                    record.signoff = format!(
                        "left out of the sign-off: {}",
                        corner_outcome(report, &library.name, corner, None)?
                    )
                }
                (Some(true), Some(report)) => {
                    record.signoff =
                        corner_outcome(report, &library.name, corner, Some(&sha256(&path)?))?
                }
                (_, None) => {}
            }
            records.push(record);
        }
    }
    Ok((
        records,
        report.map(|report| (report.verdict, report.not_run)),
    ))
}

pub fn render(
    command: &str,
    config: &Path,
    commit: &str,
    records: &[CornerRecord],
    verdict: &Option<(String, Vec<String>)>,
) -> String {
    let mut text = format!(
        "# Scan library sign-off\n\n\
         Generated by `{command}` (src/record.rs). Every cell at every corner below was written by a run of commit {commit}, \
         and the sign-off read these very files.\n\n\
         | corner | runs of its cells | left out | sign-off at the corner | transients and time |\n\
         |---|---|---|---|---|\n"
    );
    for record in records {
        let runs: Vec<String> = record
            .runs
            .iter()
            .map(|(run, cells)| format!("{run} ({})", cells.join(", ")))
            .collect();
        let costs: Vec<String> = record
            .costs
            .iter()
            .map(|cost| {
                format!(
                    "{}: {} simulated and {} cached, {} min {} s on {} workers",
                    cost.run,
                    cost.simulated,
                    cost.cached,
                    cost.seconds / 60,
                    cost.seconds % 60,
                    cost.workers
                )
            })
            .collect();
        let left_out = if record.left_out.is_empty() {
            "nothing".to_string()
        } else {
            record.left_out.join("; ")
        };
        text.push_str(&format!(
            "| {} | {} | {} | {} | {} |\n",
            record.corner,
            runs.join("; "),
            left_out.replace('|', "\\|"),
            record.signoff.replace('|', "\\|"),
            costs.join("; ")
        ));
    }
    let ended = match verdict {
        Some((outcome, not_run)) if not_run.is_empty() => format!(
            "`signoff run {}` ended in SIGNOFF {outcome}.",
            config.display()
        ),
        Some((outcome, not_run)) => format!(
            "`signoff run {}` ended in SIGNOFF {outcome} with {} not run.",
            config.display(),
            not_run.join(", ")
        ),
        None => format!("`signoff run {}` has not been run.", config.display()),
    };
    text.push_str(&format!(
        "\n{ended} Transients and time are each whole run's, which may cover other corners too.\n"
    ));
    text
}

pub fn record(root: &Path, flow_path: &Path, config: &Path, out: &Path) -> Result<()> {
    let flow = Flow::read(Some(flow_path))?;
    let (records, verdict) = gather(root, &flow, config)?;
    if verdict.is_none() {
        bail!(
            "the sign-off of {} has not been run, so there is nothing to record",
            config.display()
        );
    }
    let commit = one_commit(&records)?;
    let command = format!(
        "ogrin record --flow {} --config {} --out {}",
        flow_path.display(),
        config.display(),
        out.display()
    );
    let text = render(&command, config, &commit, &records, &verdict);
    let path = root.join(out);
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&path, &text).with_context(|| format!("cannot write {}", path.display()))?;
    print!("{text}");
    eprintln!("wrote {}", out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(corner: &str, runs: &[(&str, &[&str])]) -> CornerRecord {
        CornerRecord {
            corner: corner.to_string(),
            runs: runs
                .iter()
                .map(|(run, cells)| {
                    (
                        run.to_string(),
                        cells.iter().map(|cell| cell.to_string()).collect(),
                    )
                })
                .collect(),
            left_out: Vec::new(),
            costs: Vec::new(),
            signoff: "pass, 12 items".to_string(),
        }
    }

    #[test]
    fn run_names_give_their_commit() {
        assert_eq!(commit_of("scan-1557dec-2026-12-20-2").unwrap(), "1557dec");
        for garbled in [
            "scan-1557de-2026-12-20-2",
            "scan-1557dex-2026-12-20-2",
            "scan-1557dec-2026-12-20",
            "1557dec",
        ] {
            assert!(commit_of(garbled).is_err(), "{garbled}");
        }
    }

    // A library built in parts at two commits is refused, whichever part comes first.
    #[test]
    fn cells_from_two_commits_are_refused_in_either_order() {
        let a = record(
            "tt_025C_1v80",
            &[("scan-aaaaaaa-2026-12-20-1", &["sdlclkp_4"])],
        );
        let b = record(
            "tt_025C_1v80",
            &[("scan-bbbbbbb-2026-12-20-1", &["sdfxtp_1"])],
        );
        for records in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let error = one_commit(&records).unwrap_err().to_string();
            assert!(
                error.contains("sdlclkp_4 at tt_025C_1v80 (run scan-aaaaaaa-2026-12-20-1)")
                    && error.contains("sdfxtp_1 at tt_025C_1v80 (run scan-bbbbbbb-2026-12-20-1)"),
                "{error}"
            );
        }
        let same = record(
            "ff_n40C_1v95",
            &[("scan-aaaaaaa-2026-12-21-1", &["sdfxtp_1", "sdlclkp_4"])],
        );
        assert_eq!(one_commit(&[a, same]).unwrap(), "aaaaaaa");
        assert!(one_commit(&[]).is_err());
        assert!(one_commit(&[record("tt_025C_1v80", &[("garbled", &["sdfxtp_1"])])]).is_err());
    }

    #[test]
    fn a_missing_library_or_an_unrun_sign_off_fails() {
        let root = std::env::temp_dir().join(format!("ogrin-record-{}", std::process::id()));
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::write(
            root.join("signoff/x.toml"),
            "include = \"signoff/x.limits.toml\"\n",
        )
        .unwrap();
        let flow = Flow::read(Some(Path::new("flows/scan.toml"))).unwrap();
        let error = gather(&root, &flow, Path::new("signoff/x.toml"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("cannot read signoff/x.limits.toml"),
            "{error}"
        );
        std::fs::write(root.join("signoff/x.limits.toml"), "[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"build/liberty/ogrin_scan__tt_025C_1v80.lib\"]\n").unwrap();
        let error = gather(&root, &flow, Path::new("signoff/x.toml"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("ogrin_scan__tt_025C_1v80.lib is not written"),
            "{error}"
        );

        // A library without its left-out list, and the list alone
        let library = "build/liberty/ogrin_scan__tt_025C_1v80.lib";
        let list = "build/liberty/ogrin_scan__tt_025C_1v80.left_out.txt";
        std::fs::create_dir_all(root.join("build/liberty")).unwrap();
        std::fs::copy(Path::new(WRITTEN).join(library), root.join(library)).unwrap();
        let error = format!(
            "{:#}",
            gather(&root, &flow, Path::new("signoff/x.toml")).unwrap_err()
        );
        assert!(
            error.contains(&format!("{library} has no left-out list {list}"))
                && error.contains("written again by a run of this version"),
            "{error}"
        );
        std::fs::remove_file(root.join(library)).unwrap();
        std::fs::copy(Path::new(WRITTEN).join(list), root.join(list)).unwrap();
        let error = format!(
            "{:#}",
            gather(&root, &flow, Path::new("signoff/x.toml")).unwrap_err()
        );
        assert!(
            error.contains(&format!("{list} stands without its library {library}")),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }

    const WRITTEN: &str = "tests/cases/record/written";

    #[test]
    fn a_record_gives_what_the_list_beside_each_library_left_out() {
        let flow: Flow = toml::from_str("name = \"scan\"\nkit = \"sky130_fd_sc_hd\"\n[[library]]\nname = \"ogrin_scan\"\ncells = [\"sdlclkp_4\", \"sdfxtp_1\"]\ncorners = [\"tt_025C_1v80\"]\n").unwrap();
        let config = Path::new("signoff/scan.toml");
        let (records, verdict) = gather(Path::new(WRITTEN), &flow, config).unwrap();
        assert!(verdict.is_none());
        assert_eq!(
            records[0].left_out,
            ["sdfxtp_1 D/setup_rising/fall_constraint (constraint off by 5.54 ps at CLK slew 1454.76 ps, D slew 82.07 ps against 3.00 ps allowed)"]
        );
        let text = render("ogrin record", config, "aaaaaaa", &records, &verdict);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[4],
            "| corner | runs of its cells | left out | sign-off at the corner | transients and time |"
        );
        assert_eq!(
            lines[6],
            "| tt_025C_1v80 | scan-aaaaaaa-2026-12-21-1 (sdlclkp_4, sdfxtp_1) | sdfxtp_1 D/setup_rising/fall_constraint (constraint off by 5.54 ps at CLK slew 1454.76 ps, D slew 82.07 ps against 3.00 ps allowed) | not run | scan-aaaaaaa-2026-12-21-1: 24322 simulated and 40222 cached, 33 min 33 s on 8 workers |"
        );
    }

    // A copy of written/ whose library lacks the setup table of SCD rising, which its list does not name
    #[test]
    fn a_library_missing_an_unlisted_table_is_not_recorded() {
        let root = std::env::temp_dir().join(format!("ogrin-record-tables-{}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        let library = "build/liberty/ogrin_scan__tt_025C_1v80.lib";
        for file in [
            library,
            "build/liberty/ogrin_scan__tt_025C_1v80.left_out.txt",
            "build/runs/scan-aaaaaaa-2026-12-21-1/costs.json",
            "signoff/scan.toml",
        ] {
            std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
            std::fs::copy(Path::new(WRITTEN).join(file), root.join(file)).unwrap();
        }
        let text = std::fs::read_to_string(root.join(library)).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let cell = lines
            .iter()
            .position(|line| line.contains("sky130_fd_sc_hd__sdfxtp_1"))
            .unwrap();
        let pin = cell
            + lines[cell..]
                .iter()
                .position(|line| line.contains("pin (\"SCD\")"))
                .unwrap();
        let setup = pin
            + lines[pin..]
                .iter()
                .position(|line| line.contains("rise_constraint"))
                .unwrap();
        let kept: Vec<&str> = lines[..setup]
            .iter()
            .chain(&lines[setup + 5..])
            .copied()
            .collect();
        std::fs::write(root.join(library), kept.join("\n") + "\n").unwrap();

        let flow: Flow = toml::from_str("name = \"scan\"\nkit = \"sky130_fd_sc_hd\"\n[[library]]\nname = \"ogrin_scan\"\ncells = [\"sdlclkp_4\", \"sdfxtp_1\"]\ncorners = [\"tt_025C_1v80\"]\n").unwrap();
        let error = format!(
            "{:#}",
            gather(&root, &flow, Path::new("signoff/scan.toml")).unwrap_err()
        );
        assert!(
            error.starts_with(&format!("1 problem(s) with the tables of {library}"))
                && error.contains(&format!("{library} lacks sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/SCD/setup_rising/rise_constraint (rise_constraint missing)")),
            "{error}"
        );
        std::fs::remove_dir_all(&root).unwrap();
    }
}
