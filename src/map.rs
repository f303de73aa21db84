use crate::cells::{Description, Kind};
use crate::characterize::{liberty_path, unique, Flow};
use crate::liberty;
use anyhow::{bail, Context as _, Result};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

pub const DESIGN: &str = "tests/cases/yosys/latches.v";
const TOP: &str = "latches";
const GATE: &str = "dlclkp_1"; // the clock gate the design instantiates
const TOOL: &str = "yosys";

// One corner's run: the libraries Yosys reads and what its log must show.
#[derive(Clone, Debug, Default)]
pub struct Mapping {
    pub corner: String,
    pub gate_libraries: Vec<PathBuf>,  // read as black boxes
    pub latch_libraries: Vec<PathBuf>, // given to dfflibmap
    pub latches: Vec<String>,          // the only sequential cells dfflibmap may choose
    pub required: Vec<String>,         // cells the stat must count at least once
    pub watched: Vec<String>,          // names no warning may carry
}

#[derive(Debug, Default)]
pub struct Verdict {
    pub cells: Vec<(String, usize)>,
    pub failures: Vec<String>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

// PLAN

// Every corner at which the flow writes both a library with a clock gate and one with a latch.
pub fn plan(flow: &Flow, root: &Path) -> Result<Vec<Mapping>> {
    let description = Description::for_kit(&flow.kit)?;
    let gate = description.full_name(description.cell(GATE)?);
    let mut mappings = Vec::new();
    for corner in flow.corners() {
        let mut mapping = Mapping {
            corner: corner.clone(),
            required: vec![gate.clone()],
            ..Mapping::default()
        };
        for library in flow
            .libraries
            .iter()
            .filter(|library| library.corners.contains(&corner))
        {
            let path = liberty_path(root, &library.name, &corner);
            let (mut holds_gate, mut holds_latch) = (false, false);
            for name in &library.cells {
                let cell = description.cell(name)?;
                let full_name = description.full_name(cell);
                match cell.kind {
                    Kind::ClockGate => holds_gate = true,
                    Kind::Latch => {
                        holds_latch = true;
                        mapping.latches.push(full_name.clone());
                        mapping.required.push(full_name.clone());
                    }
                    // dfflibmap does not map onto scan flip-flops, so they take no part in the mapping.
                    Kind::FlipFlop | Kind::Inverter => {}
                }
                mapping.watched.push(full_name);
            }
            if holds_gate {
                mapping.gate_libraries.push(path.clone());
            }
            if holds_latch {
                mapping.latch_libraries.push(path.clone());
            }
            mapping.watched.push(library.name.clone());
            mapping.watched.push(format!("{}__{corner}", library.name));
            mapping.watched.push(shown(&path, root));
        }
        if !mapping.gate_libraries.is_empty() && !mapping.latch_libraries.is_empty() {
            mappings.push(mapping);
        }
    }
    Ok(mappings)
}

// A path as the script and the report give it: from the repository root where it lies below it.
fn shown(path: &Path, root: &Path) -> String {
    path.strip_prefix(root)
        .unwrap_or(path)
        .display()
        .to_string()
}

// SCRIPT

pub fn script(mapping: &Mapping, design: &Path, root: &Path, others: &[String]) -> Result<String> {
    let design = shown(design, root);
    let gates = unique(mapping.gate_libraries.iter().map(|path| shown(path, root)));
    let latches = unique(mapping.latch_libraries.iter().map(|path| shown(path, root)));
    let every = unique(gates.iter().chain(&latches).cloned());
    if let Some(path) = std::iter::once(&design)
        .chain(&every)
        .find(|path| path.contains(char::is_whitespace))
    {
        bail!("the Yosys script can not name a path with white space: '{path}'");
    }

    let mut lines = vec![format!("read_verilog {design}")];
    lines.extend(gates.iter().map(|path| format!("read_liberty -lib {path}")));
    lines.push(format!("hierarchy -check -top {TOP}"));
    lines.push("proc".to_string());

    // Yosys 0.69 dfflibmap refuses the word-level $dlatch that proc leaves, so split it first.
    lines.push("simplemap".to_string());

    let mut dfflibmap = "dfflibmap".to_string();
    for path in &latches {
        dfflibmap += &format!(" -liberty {path}");
    }
    for cell in others {
        dfflibmap += &format!(" -dont_use {cell}");
    }
    lines.push(dfflibmap);
    lines.push("opt_clean".to_string());

    let mut stat = "stat".to_string();
    for path in &every {
        stat += &format!(" -liberty {path}");
    }
    lines.push(stat);
    Ok(lines.join("\n") + "\n")
}

// Sequential cells of the latch libraries that the flow did not put there as latches. dfflibmap is
// kept off them, which changes nothing on a written library and lets a shipped corner stand in for
// one in the tests.
fn other_sequentials(mapping: &Mapping) -> Result<Vec<String>> {
    let mut found = Vec::new();
    let mut others = Vec::new();
    for path in &mapping.latch_libraries {
        let library = liberty::parse_file(path)?;
        for cell in library.groups("cell") {
            let Some(name) = cell.name() else { continue };
            if mapping.latches.iter().any(|latch| latch == name) {
                found.push(name.to_string());
            } else if cell.groups("ff").next().is_some() || cell.groups("latch").next().is_some() {
                others.push(name.to_string());
            }
        }
    }
    if let Some(latch) = mapping.latches.iter().find(|latch| !found.contains(latch)) {
        let paths: Vec<String> = mapping
            .latch_libraries
            .iter()
            .map(|path| path.display().to_string())
            .collect();
        bail!("{} holds no cell {latch}", paths.join(", "));
    }
    Ok(others)
}

// RUN

fn check_inputs(mapping: &Mapping, design: &Path) -> Result<()> {
    for path in std::iter::once(design)
        .chain(mapping.gate_libraries.iter().map(PathBuf::as_path))
        .chain(mapping.latch_libraries.iter().map(PathBuf::as_path))
    {
        if !path.is_file() {
            bail!(
                "missing file {}; characterise the flow first",
                path.display()
            );
        }
    }
    Ok(())
}

pub fn run_corner(mapping: &Mapping, design: &Path, root: &Path, folder: &Path) -> Result<Verdict> {
    check_inputs(mapping, design)?;

    // Remove the last run's log to avoid judging or naming it when Yosys writes none.
    let log_path = folder.join("map.log");
    if log_path.exists() {
        std::fs::remove_file(&log_path)
            .with_context(|| format!("cannot remove {}", log_path.display()))?;
    }

    let others = other_sequentials(mapping)?;
    let text = script(mapping, design, root, &others)?;
    std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot create {}", folder.display()))?;
    let script_path = folder.join("map.ys");
    std::fs::write(&script_path, text)
        .with_context(|| format!("cannot write {}", script_path.display()))?;

    // The log holds everything, so the console output of -q is dropped.
    let status = Command::new(TOOL)
        .args([
            "-q",
            "-l",
            &shown(&log_path, root),
            "-s",
            &shown(&script_path, root),
        ])
        .current_dir(root)
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .status()
        .with_context(|| format!("cannot run {TOOL}; it must be on PATH"))?;

    let log = std::fs::read_to_string(&log_path)
        .with_context(|| format!("{TOOL} wrote no log {}", log_path.display()))?;
    Ok(judge(
        &log,
        status.code(),
        &mapping.watched,
        &mapping.required,
    ))
}

pub fn run(flow_path: Option<&Path>) -> Result<()> {
    let flow = Flow::read(flow_path)?;
    map(&std::env::current_dir()?, &flow)
}

pub fn map(root: &Path, flow: &Flow) -> Result<()> {
    let mappings = plan(flow, root)?;
    if mappings.is_empty() {
        bail!("flow {} has no corner with both a clock-gate library and a latch library, so there is nothing to map", flow.name);
    }
    let design = root.join(DESIGN);
    let map_dir = root.join("build/map");
    for mapping in &mappings {
        check_inputs(mapping, &design)?;
    }

    let mut text = format!("# Yosys mapping, flow {}\n", flow.name);
    let mut failed = Vec::new();
    for mapping in &mappings {
        let folder = map_dir.join(&mapping.corner);
        println!("mapping {DESIGN} at {} with {TOOL}", mapping.corner);
        let verdict = run_corner(mapping, &design, root, &folder).unwrap_or_else(|error| Verdict {
            cells: Vec::new(),
            failures: vec![format!("{error:#}")],
        });
        let log = folder.join("map.log");
        let log = log.is_file().then(|| shown(&log, root));
        text += &section(mapping, &verdict, root, log.as_deref());
        if !verdict.passed() {
            failed.push(format!(
                "{}: {}",
                mapping.corner,
                verdict.failures.join(", ")
            ));
        }
    }
    let skipped: Vec<String> = flow
        .corners()
        .into_iter()
        .filter(|corner| !mappings.iter().any(|mapping| &mapping.corner == corner))
        .collect();
    if !skipped.is_empty() {
        text += &format!(
            "\nNot mapped, for want of a clock-gate and a latch library at the same corner: {}.\n",
            skipped.join(", ")
        );
    }

    std::fs::create_dir_all(&map_dir)
        .with_context(|| format!("cannot create {}", map_dir.display()))?;
    let summary = map_dir.join("summary.md");
    std::fs::write(&summary, &text)
        .with_context(|| format!("cannot write {}", summary.display()))?;
    println!("{text}");
    if !failed.is_empty() {
        bail!("Yosys mapping failed at {}", failed.join("; "));
    }
    Ok(())
}

fn section(mapping: &Mapping, verdict: &Verdict, root: &Path, log: Option<&str>) -> String {
    let gates: Vec<String> = mapping
        .gate_libraries
        .iter()
        .map(|path| shown(path, root))
        .collect();
    let latches: Vec<String> = mapping
        .latch_libraries
        .iter()
        .map(|path| shown(path, root))
        .collect();
    let mut text = format!("\n## {}\n\n", mapping.corner);
    text += &format!(
        "The clock gate is read from {} and the latches are mapped onto {}.",
        gates.join(", "),
        latches.join(", ")
    );
    if let Some(log) = log {
        text += &format!(" The log is {log}.");
    }
    text += "\n\n";
    if !verdict.cells.is_empty() {
        text += "| cell | count |\n|---|---:|\n";
        for (cell, count) in &verdict.cells {
            text += &format!("| {cell} | {count} |\n");
        }
        text += "\n";
    }
    if verdict.passed() {
        text += "Verdict: PASS\n";
    } else {
        text += "Verdict: FAIL\n\n";
        for failure in &verdict.failures {
            text += &format!("- {failure}\n");
        }
    }
    text
}

// JUDGE

// Whether the line holds the name with no letter, digit or underscore on either side.
fn names(line: &str, name: &str) -> bool {
    let word = |c: char| c.is_ascii_alphanumeric() || c == '_';
    line.match_indices(name).any(|(at, _)| {
        let before = line[..at].chars().next_back();
        let after = line[at + name.len()..].chars().next();
        !before.is_some_and(word) && !after.is_some_and(word)
    })
}

pub fn judge(log: &str, exit: Option<i32>, watched: &[String], required: &[String]) -> Verdict {
    let mut verdict = Verdict::default();
    match exit {
        Some(0) => {}
        Some(code) => verdict
            .failures
            .push(format!("{TOOL} exited with status {code}")),
        None => verdict
            .failures
            .push(format!("{TOOL} ended without an exit status")),
    }

    for line in log.lines() {
        if line.starts_with("ERROR") {
            verdict.failures.push(format!("error: {}", line.trim()));
        }
        if line.contains("Warning") {
            if let Some(name) = watched.iter().find(|name| names(line, name)) {
                verdict
                    .failures
                    .push(format!("warning naming {name}: {}", line.trim()));
            }
        }
    }

    match stat_cells(log) {
        Ok(cells) => verdict.cells = cells,
        Err(failure) => {
            verdict.failures.push(failure);
            return verdict;
        }
    }
    for (cell, count) in &verdict.cells {
        if cell.starts_with('$') {
            verdict
                .failures
                .push(format!("generic cell left: {count} {cell}"));
        }
    }
    for cell in required {
        if !verdict
            .cells
            .iter()
            .any(|(name, count)| name == cell && *count > 0)
        {
            verdict
                .failures
                .push(format!("no {cell} in the mapped design"));
        }
    }
    verdict
}

// The cell types and counts of the last stat in the log, which must cover exactly one module.
fn stat_cells(log: &str) -> Result<Vec<(String, usize)>, String> {
    let lines: Vec<&str> = log.lines().collect();
    let start = lines
        .iter()
        .rposition(|line| line.trim_end().ends_with("Printing statistics."))
        .ok_or("the log holds no stat section")?;
    let section = &lines[start + 1..];

    let modules: Vec<usize> = (0..section.len())
        .filter(|&at| section[at].starts_with("=== ") && section[at].trim_end().ends_with(" ==="))
        .collect();
    let [module] = modules[..] else {
        return Err(format!(
            "the stat section covers {} modules, where the design has one",
            modules.len()
        ));
    };

    let total_line = (module + 1..section.len())
        .take_while(|&at| !section[at].starts_with("==="))
        .find(|&at| {
            let words: Vec<&str> = section[at].split_whitespace().collect();
            words.last() == Some(&"cells")
                && words
                    .first()
                    .is_some_and(|word| word.parse::<usize>().is_ok())
        })
        .ok_or("the stat section gives no cell count")?;
    let total: usize = section[total_line]
        .split_whitespace()
        .next()
        .and_then(|word| word.parse().ok())
        .unwrap_or_default();

    // Each cell type follows on its own line, as a count, an area or '-' when the stat has a
    // Liberty file, and the name, up to a blank line.
    let mut cells = Vec::new();
    for line in section[total_line + 1..]
        .iter()
        .take_while(|line| !line.trim().is_empty())
    {
        let words: Vec<&str> = line.split_whitespace().collect();
        let parsed = match words[..] {
            [count, name] => count.parse::<usize>().ok().map(|count| (name, count)),
            [count, area, name] if area == "-" || area.parse::<f64>().is_ok() => {
                count.parse::<usize>().ok().map(|count| (name, count))
            }
            _ => None,
        };
        let Some((name, count)) = parsed.filter(|(name, _)| {
            name.starts_with(|c: char| c.is_ascii_alphabetic() || matches!(c, '$' | '\\' | '_'))
        }) else {
            return Err(format!("cannot read the stat cell line '{}'", line.trim()));
        };
        cells.push((name.to_string(), count));
    }
    let counted: usize = cells.iter().map(|(_, count)| count).sum();
    if counted != total {
        return Err(format!(
            "the stat lists {counted} cells by type but gives {total} in all"
        ));
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SHIPPED: &str =
        "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/yosys").join(name)
    }

    fn ci_mapping() -> Mapping {
        let mappings = plan(&Flow::read(None).unwrap(), &root()).unwrap();
        assert_eq!(mappings.len(), 1);
        mappings[0].clone()
    }

    // A Yosys 0.69 log of the CI script, with the shipped tt corner standing in for both written
    // libraries.
    fn clean() -> String {
        std::fs::read_to_string(case("clean.txt")).unwrap()
    }

    fn judged(log: &str, exit: Option<i32>) -> Verdict {
        let mapping = ci_mapping();
        judge(log, exit, &mapping.watched, &mapping.required)
    }

    fn failed_on(verdict: &Verdict, text: &str) -> bool {
        !verdict.passed()
            && verdict
                .failures
                .iter()
                .any(|failure| failure.contains(text))
    }

    // PLAN

    #[test]
    fn ci_flow_maps_one_corner() {
        let mapping = ci_mapping();
        assert_eq!(mapping.corner, "tt_025C_1v80");
        assert_eq!(
            mapping.gate_libraries,
            vec![liberty_path(&root(), "ogrin", "tt_025C_1v80")]
        );
        assert_eq!(
            mapping.latch_libraries,
            vec![liberty_path(&root(), "ogrin_seq", "tt_025C_1v80")]
        );
        assert_eq!(
            mapping.required,
            [
                "sky130_fd_sc_hd__dlclkp_1",
                "sky130_fd_sc_hd__dlxtp_1",
                "sky130_fd_sc_hd__dlxbn_2"
            ]
        );
        assert!(mapping
            .watched
            .contains(&"build/liberty/ogrin_seq__tt_025C_1v80.lib".to_string()));
    }

    #[test]
    fn flow_without_latch_library_maps_nothing() {
        let flow: Flow = toml::from_str("name = \"gate\"\nkit = \"sky130_fd_sc_hd\"\n[[library]]\nname = \"ogrin\"\ncells = [\"dlclkp_1\"]\ncorners = [\"tt_025C_1v80\"]\n").unwrap();
        assert!(plan(&flow, &root()).unwrap().is_empty());
    }

    #[test]
    fn unknown_kit_fails() {
        let flow = Flow::read(Some(&root().join("tests/cases/flows/nokit.toml"))).unwrap();
        assert!(format!("{:#}", plan(&flow, &root()).unwrap_err()).contains("nokit"));
    }

    // JUDGE

    #[test]
    fn clean_log_passes() {
        let verdict = judged(&clean(), Some(0));
        assert!(verdict.passed(), "{:?}", verdict.failures);
        assert_eq!(verdict.cells.len(), 3);
        assert!(verdict.cells.iter().all(|(_, count)| *count == 1));
    }

    #[test]
    fn nonzero_or_missing_exit_fails() {
        assert!(failed_on(&judged(&clean(), Some(1)), "status 1"));
        assert!(failed_on(&judged(&clean(), None), "without an exit status"));
    }

    #[test]
    fn warning_naming_written_library_fails() {
        for name in [
            "build/liberty/ogrin_seq__tt_025C_1v80.lib",
            "ogrin__tt_025C_1v80",
            "sky130_fd_sc_hd__dlxtp_1",
        ] {
            let log = clean().replace(
                "8. Printing statistics.",
                &format!("Warning: something about {name}.\n\n8. Printing statistics."),
            );
            assert!(failed_on(&judged(&log, Some(0)), name), "{name}");
        }
    }

    #[test]
    fn warning_not_naming_written_library_passes() {
        let log = clean().replace("8. Printing statistics.", "Warning: Replacing memory \\latches.ogrin_old with list of registers.\n\n8. Printing statistics.");
        let verdict = judged(&log, Some(0));
        assert!(verdict.passed(), "{:?}", verdict.failures);
    }

    #[test]
    fn generic_latch_left_fails() {
        let log = clean().replace(
            "        1   15.014   sky130_fd_sc_hd__dlxtp_1",
            "        1        -   $_DLATCH_P_",
        );
        let verdict = judged(&log, Some(0));
        assert!(failed_on(&verdict, "generic cell left: 1 $_DLATCH_P_"));
        assert!(failed_on(&verdict, "no sky130_fd_sc_hd__dlxtp_1"));
    }

    #[test]
    fn missing_stat_section_fails() {
        let log = clean();
        let cut = &log[..log.find("8. Printing statistics.").unwrap()];
        assert!(failed_on(&judged(cut, Some(0)), "no stat section"));
    }

    #[test]
    fn unreadable_stat_line_fails() {
        for line in [
            "        1   15.014",
            "        one   15.014   sky130_fd_sc_hd__dlxtp_1",
            "        1   fast   sky130_fd_sc_hd__dlxtp_1",
        ] {
            let log = clean().replace("        1   15.014   sky130_fd_sc_hd__dlxtp_1", line);
            assert!(
                failed_on(&judged(&log, Some(0)), "cannot read the stat cell line"),
                "{line}"
            );
        }
    }

    #[test]
    fn missing_latch_fails() {
        let log = clean()
            .replace("        1    21.27   sky130_fd_sc_hd__dlxbn_2\n", "")
            .replace("        3   53.802 cells", "        2   32.531 cells");
        assert!(failed_on(
            &judged(&log, Some(0)),
            "no sky130_fd_sc_hd__dlxbn_2"
        ));

        // A count of cells by type that disagrees with the total
        let log = clean().replace("        1    21.27   sky130_fd_sc_hd__dlxbn_2\n", "");
        assert!(failed_on(&judged(&log, Some(0)), "gives 3 in all"));
    }

    // RUN

    #[test]
    fn missing_or_garbled_input_fails_naming_it() {
        let folder = std::env::temp_dir().join(format!("ogrin-map-{}-inputs", std::process::id()));
        let mut mapping = ci_mapping();
        mapping.gate_libraries = vec![PathBuf::from(SHIPPED)];
        mapping.latch_libraries = vec![PathBuf::from(SHIPPED)];

        let design = case("absent.v");
        let error = format!(
            "{:#}",
            run_corner(&mapping, &design, &root(), &folder).unwrap_err()
        );
        assert!(error.contains(&design.display().to_string()), "{error}");

        let design = root().join(DESIGN);
        for library in [
            case("absent.lib"),
            root().join("tests/cases/liberty/garbled_missing_brace.lib"),
        ] {
            mapping.latch_libraries = vec![library.clone()];
            let error = format!(
                "{:#}",
                run_corner(&mapping, &design, &root(), &folder).unwrap_err()
            );
            assert!(error.contains(&library.display().to_string()), "{error}");
        }
    }

    // The libraries are checked before any corner is mapped, so no log is named or left behind.
    #[test]
    fn a_missing_library_fails_before_any_log_is_named() {
        let project =
            std::env::temp_dir().join(format!("ogrin-map-{}-unwritten", std::process::id()));
        std::fs::remove_dir_all(&project).ok();
        std::fs::create_dir_all(project.join("tests/cases/yosys")).unwrap();
        std::fs::copy(root().join(DESIGN), project.join(DESIGN)).unwrap();
        let error = format!(
            "{:#}",
            map(&project, &Flow::read(None).unwrap()).unwrap_err()
        );
        let library = liberty_path(&project, "ogrin", "tt_025C_1v80");
        assert!(
            error.contains(&format!("missing file {}", library.display()))
                && !error.contains("map.log"),
            "{error}"
        );
        assert!(!project.join("build/map").exists());
        std::fs::remove_dir_all(&project).unwrap();
    }

    #[test]
    fn section_names_the_log_only_when_it_was_written() {
        let mapping = ci_mapping();
        let failed = Verdict {
            cells: Vec::new(),
            failures: vec!["cannot run yosys".to_string()],
        };
        let text = section(&mapping, &failed, &root(), None);
        assert!(!text.contains("log"), "{text}");
        let text = section(
            &mapping,
            &failed,
            &root(),
            Some("build/map/tt_025C_1v80/map.log"),
        );
        assert!(
            text.contains("The log is build/map/tt_025C_1v80/map.log."),
            "{text}"
        );
    }

    #[test]
    fn shipped_corner_maps_both_latches_and_the_gate() {
        let folder = std::env::temp_dir().join(format!("ogrin-map-{}-shipped", std::process::id()));
        let mut mapping = ci_mapping();
        mapping.gate_libraries = vec![PathBuf::from(SHIPPED)];
        mapping.latch_libraries = vec![PathBuf::from(SHIPPED)];
        mapping.watched = vec![
            SHIPPED.to_string(),
            "sky130_fd_sc_hd__tt_025C_1v80".to_string(),
        ];

        let verdict = run_corner(&mapping, &root().join(DESIGN), &root(), &folder).unwrap();
        assert!(verdict.passed(), "{:?}", verdict.failures);
        for cell in [
            "sky130_fd_sc_hd__dlxtp_1",
            "sky130_fd_sc_hd__dlxbn_2",
            "sky130_fd_sc_hd__dlclkp_1",
        ] {
            assert!(
                verdict
                    .cells
                    .iter()
                    .any(|(name, count)| name == cell && *count == 1),
                "{cell}: {:?}",
                verdict.cells
            );
        }
        assert!(verdict.cells.iter().all(|(name, _)| !name.starts_with('$')));
        std::fs::remove_dir_all(&folder).ok();
    }
}
