use crate::spice::cache;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

pub const CACHE_LIMIT: u64 = 100_000_000;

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
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line });
    }
    Ok(rows)
}

pub fn parse_left_out(text: &str, origin: &str) -> Result<Vec<LeftOut>> {
    let mut entries: Vec<LeftOut> = Vec::new();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let raw = raw.trim_end_matches('\r');
        let garbled = || format!("{origin} line {line}: expected 'LABEL: left out, ...' or 'LABEL: failed, ...', found '{raw}'");
        let Some((label, rest)) = raw.split_once(": ") else { bail!(garbled()) };
        let detail = rest.strip_prefix("left out, ").or_else(|| rest.strip_prefix("failed, "));
        let Some(detail) = detail else { bail!(garbled()) };

        // A miss whose error is not a number is written with nothing after the comma.
        if detail.trim().is_empty() {
            bail!("{origin} line {line}: '{label}' gives no error after '{}'", &rest[..rest.len() - detail.len()]);
        }
        if label.is_empty() || label.contains(char::is_whitespace) || corner_of(label).is_none() {
            bail!("{origin} line {line}: label '{label}' is not CELL/CORNER/PART");
        }
        if let Some(first) = seen.insert(label.to_string(), line) {
            bail!("{origin} line {line}: '{label}' stands twice, first at line {first}");
        }
        entries.push(LeftOut { label: label.to_string(), line });
    }
    Ok(entries)
}

// RULES
fn is_present_row(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    parts.len() >= 3 && parts[1] == "liberty" && key.ends_with("/present")
}

fn names_gate(reason: &str) -> Option<&'static str> {
    let folded: String = reason.to_lowercase().chars().map(|c| if c == '-' || c == '_' { ' ' } else { c }).collect();
    let folded = folded.split_whitespace().collect::<Vec<_>>().join(" ");
    GATE_WORDS.into_iter().find(|word| folded.contains(word))
}

fn names_run(reason: &str) -> bool {
    reason.match_indices("(run ").any(|(start, opening)| {
        let after = &reason[start + opening.len()..];
        after.split_once(')').is_some_and(|(name, _)| !name.is_empty() && !name.contains(char::is_whitespace))
    })
}

pub fn problems(rows: &[Row], left_out: &[LeftOut], flow_corners: &[String], cache_bytes: u64) -> Vec<String> {
    let mut found = Vec::new();
    let written: BTreeSet<&str> = left_out.iter().map(|entry| entry.label.as_str()).collect();
    let listed: BTreeSet<&str> = rows.iter().filter_map(|row| row.key.strip_prefix("left-out:")).collect();

    // ACCURACY GATES AND LISTED PARTS
    for row in rows {
        let name = format!("pending line {} ({})", row.line, row.key);
        let key = row.key.to_lowercase();
        if let Some(check) = key.split(':').find(|part| ACCURACY_CHECKS.contains(part)) {
            found.push(format!("{name}: the accuracy check '{check}' never stands on the pending list"));
        }
        if key.starts_with("gate:") {
            found.push(format!("{name}: a gate never stands on the pending list"));
        }

        // Left-out rows state their measured error by design, so only their run is read.
        if let Some(label) = row.key.strip_prefix("left-out:") {
            match corner_of(label) {
                Some(corner) if flow_corners.iter().any(|flow| flow == corner) => {
                    if !written.contains(label) {
                        found.push(format!("{name}: {label} is listed as left out, but the run wrote it"));
                    }
                }
                Some(corner) => {
                    if !names_run(&row.reason) {
                        found.push(format!("{name}: corner {corner} is outside the flow, so the reason must name the run that measured it as '(run NAME)'"));
                    }
                }
                None => found.push(format!("{name}: left-out label '{label}' is not CELL/CORNER/PART")),
            }
        } else if !is_present_row(&row.key) {
            if let Some(word) = names_gate(&row.reason) {
                found.push(format!("{name}: the reason names an accuracy gate ('{word}')"));
            }
        }
    }

    // PARTS THE RUN LEFT OUT
    for entry in left_out {
        if !listed.contains(entry.label.as_str()) {
            found.push(format!("left_out.txt line {}: {} is left out of the library but not listed as left-out:{}", entry.line, entry.label, entry.label));
        }
    }

    // CACHE
    if cache_bytes > CACHE_LIMIT {
        found.push(format!("the cache holds {cache_bytes} bytes, more than the {CACHE_LIMIT} allowed"));
    }
    found
}

pub fn run(pending: &Path, left_out: &Path, cache_folder: &Path, flow_corners: &[String]) -> Result<()> {
    if flow_corners.is_empty() {
        bail!("no corner of the flow was given, so no left-out row can be compared with the run");
    }
    let pending_text = std::fs::read_to_string(pending).with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let rows = parse_pending(&pending_text, &pending.display().to_string())?;
    let left_out_text = std::fs::read_to_string(left_out).with_context(|| format!("cannot read the run's left-out list {}", left_out.display()))?;
    let entries = parse_left_out(&left_out_text, &left_out.display().to_string())?;
    if !cache_folder.is_dir() {
        bail!("cache folder {} is missing", cache_folder.display());
    }
    let cache_bytes = cache::size(cache_folder)?;

    println!("{}:", pending.display());
    print!("{pending_text}");
    if !pending_text.is_empty() && !pending_text.ends_with('\n') {
        println!();
    }
    println!("{}: {} bytes ({:.1} MB)", cache_folder.display(), cache_bytes, cache_bytes as f64 / 1e6);

    let found = problems(&rows, &entries, flow_corners, cache_bytes);
    if !found.is_empty() {
        bail!(
            "{} problem(s) with {}, {} and {}:\n{}",
            found.len(),
            pending.display(),
            left_out.display(),
            cache_folder.display(),
            found.iter().map(|problem| format!("  {problem}")).collect::<Vec<_>>().join("\n")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const SETUP: &str = "sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/setup_rising/rise_constraint";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending").join(name)
    }

    fn read(name: &str) -> String {
        std::fs::read_to_string(case(name)).unwrap()
    }

    fn flow() -> Vec<String> {
        ["tt_025C_1v80", "tt_100C_1v80", "ff_n40C_1v95"].map(String::from).to_vec()
    }

    fn rows(text: &str) -> Vec<Row> {
        parse_pending(text, "list").unwrap()
    }

    fn left_out(text: &str) -> Vec<LeftOut> {
        parse_left_out(text, "left_out.txt").unwrap()
    }

    fn error(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // LIMITS
    #[test]
    fn cache_passes_at_the_limit_and_fails_one_byte_over() {
        assert!(problems(&[], &[], &flow(), 100_000_000).is_empty());
        let found = problems(&[], &[], &flow(), 100_000_001);
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("100000001 bytes"), "{found:?}");
    }

    #[test]
    fn good_list_and_run_pass() {
        let found = problems(&rows(&read("good.pending")), &left_out(&read("good_left_out.txt")), &flow(), 0);
        assert!(found.is_empty(), "{found:?}");
    }

    // ACCURACY GATES
    #[test]
    fn every_form_of_accuracy_gate_fails() {
        let found = problems(&rows(&read("gates.pending")), &[], &flow(), 0);
        for key in ["ogrin:arcs:", "ogrin_seq:reference ", "gate:x", "mission:median", "mission:unseen", "ogrin-full:logic:paths"] {
            assert!(found.iter().any(|problem| problem.contains(key.trim_end())), "{key} not caught in {found:?}");
        }
        assert_eq!(found.len(), 6, "{found:?}");
    }

    #[test]
    fn left_out_and_present_rows_may_state_errors() {
        let text = format!(
            "left-out:{SETUP} off by 3.25 ps, kit median 11.6%, on unseen points (run ci-667a02f-2026-12-19)\n\
             ogrin:liberty:sky130_fd_sc_hd__dlclkp_1/ss_100C_1v60/present library not written, its unseen points miss\n"
        );
        let found = problems(&rows(&text), &left_out(&format!("{SETUP}: left out, off by 3.25 ps\n")), &flow(), 0);
        assert!(found.is_empty(), "{found:?}");
    }

    // LEFT-OUT PARTS
    #[test]
    fn unlisted_left_out_table_fails() {
        let found = problems(&[], &left_out(&format!("{SETUP}: left out, off by 3.25 ps\n")), &flow(), 0);
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("left_out.txt line 1") && found[0].contains(SETUP), "{found:?}");
    }

    #[test]
    fn listed_table_written_again_fails() {
        let found = problems(&rows(&read("good.pending")), &[], &flow(), 0);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("pending line 4") && found[0].contains("the run wrote it"), "{found:?}");
    }

    #[test]
    fn corner_outside_the_flow_needs_its_run() {
        let label = "sky130_fd_sc_hd__dlclkp_1/ss_100C_1v60/hold_rising/fall_constraint";
        let with_run = format!("left-out:{label} off by 4.1 ps (run full-abc1234-2026-12-20)\n");
        assert!(problems(&rows(&with_run), &[], &flow(), 0).is_empty());
        for reason in ["off by 4.1 ps", "off by 4.1 ps (run )", "off by 4.1 ps (run full abc)"] {
            let found = problems(&rows(&format!("left-out:{label} {reason}\n")), &[], &flow(), 0);
            assert_eq!(found.len(), 1, "{reason}: {found:?}");
            assert!(found[0].contains("ss_100C_1v60") && found[0].contains("(run NAME)"), "{found:?}");
        }
    }

    // MISSING AND GARBLED INPUT
    #[test]
    fn garbled_pending_rows_fail_with_their_line() {
        let message = error(parse_pending(&read("no_reason.pending"), "no_reason.pending"));
        assert!(message.contains("no_reason.pending line 3") && message.contains("no reason"), "{message}");
        let message = error(parse_pending(&read("duplicate.pending"), "duplicate.pending"));
        assert!(message.contains("duplicate.pending line 3") && message.contains("first at line 1"), "{message}");
        let message = error(parse_pending("mission-audit not built yet\n", "list"));
        assert!(message.contains("list line 1") && message.contains("no ':'"), "{message}");
        let message = error(parse_pending("left-out:sky130_fd_sc_hd__dlclkp_1 left out\n", "list"));
        assert!(message.contains("list line 1") && message.contains("CELL/CORNER/PART"), "{message}");
    }

    #[test]
    fn garbled_left_out_lines_fail_with_their_line() {
        let message = error(parse_left_out(&read("garbled_left_out.txt"), "garbled_left_out.txt"));
        assert!(message.contains("garbled_left_out.txt line 2"), "{message}");
        for (text, expected) in [
            (format!("{SETUP}: left out, \n"), "gives no error"),
            (format!("{SETUP}: skipped, off by 1 ps\n"), "expected 'LABEL"),
            ("sky130_fd_sc_hd__dlclkp_1: failed, no bench\n".to_string(), "CELL/CORNER/PART"),
            (format!("{SETUP}: failed, no bench\n{SETUP}: failed, no bench\n"), "first at line 1"),
        ] {
            let message = error(parse_left_out(&text, "left_out.txt"));
            assert!(message.contains("left_out.txt line") && message.contains(expected), "{message}");
        }
    }

    #[test]
    fn empty_left_out_is_valid() {
        assert!(left_out(&read("empty_left_out.txt")).is_empty());
    }

    #[test]
    fn missing_files_fail_with_their_path() {
        let message = error(run(&case("absent.pending"), &case("good_left_out.txt"), &case("cache"), &flow()));
        assert!(message.contains("absent.pending"), "{message}");
        let message = error(run(&case("good.pending"), &case("absent_left_out.txt"), &case("cache"), &flow()));
        assert!(message.contains("absent_left_out.txt"), "{message}");
        let message = error(run(&case("good.pending"), &case("good_left_out.txt"), &case("absent_cache"), &flow()));
        assert!(message.contains("absent_cache") && message.contains("missing"), "{message}");
        let message = error(run(&case("good.pending"), &case("good_left_out.txt"), &case("cache"), &[]));
        assert!(message.contains("no corner of the flow"), "{message}");
    }

    #[test]
    fn run_passes_on_good_files_and_lists_every_problem() {
        run(&case("good.pending"), &case("good_left_out.txt"), &case("cache"), &flow()).unwrap();
        let message = error(run(&case("gates.pending"), &case("good_left_out.txt"), &case("cache"), &flow()));
        assert!(message.starts_with("7 problem(s)"), "{message}");
    }

    #[test]
    fn real_pending_list_parses() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
        let listed = parse_pending(&std::fs::read_to_string(&path).unwrap(), "signoff/pending").unwrap();
        assert!(listed.iter().any(|row| row.key.starts_with("mission:")));
    }
}
