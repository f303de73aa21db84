use super::compare::{
    binned, class_figures, span, summarize, trimmed, Bounds, Class, Entry, Judgement, Summary,
    RAMP_MATCH, RELATIVE_FLOOR,
};
use super::finding::{Finding, Severity};
use super::library::library_runs;
use super::verdict::Verdict;
use super::Record;
use std::cmp::{Ordering, Reverse};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

const BAR_WIDTH: usize = 60; // longest bar of a text histogram, in characters

// CORNER REPORT

pub fn corner_report(
    corner: &str,
    runs: &[String],
    entries: &[Entry],
    findings: &[Finding],
    notes: &[String],
    bounds: &Bounds,
) -> String {
    let mut text = String::new();
    let label = if runs.len() == 1 { "run" } else { "runs" };
    let _ = writeln!(
        text,
        "# Audit of {}, {label} {}\n",
        cell(corner),
        cell(&runs.join(", "))
    );
    let verdict = Verdict::of(entries, findings, bounds);
    let _ = writeln!(text, "**Verdict.** {}\n", verdict.line());
    if !verdict.optimistic.is_empty() {
        text.push_str("| optimistic class | entries | worst below Ogrin's | worst at |\n|---|---:|---:|---|\n");
        for class in &verdict.optimistic {
            let _ = writeln!(
                text,
                "| {} | {} of {} | {} | {} |",
                class.class.name(),
                class.count,
                class.judged,
                class.amount_text(),
                cell(&format!(
                    "{} {} {}",
                    class.worst.cell,
                    class.worst.arc_key(),
                    class.worst.point()
                ))
            );
        }
        text.push('\n');
    }
    text.push_str(&convention(bounds));

    // Classes
    text.push_str("\n## Classes\n\n");
    if entries.is_empty() {
        text.push_str("No table entries were compared.\n");
    } else {
        text.push_str("| class | entries | without figure | median abs error | signed median | worst | worst at |\n");
        text.push_str("|---|---:|---:|---:|---:|---:|---|\n");
        for (class, summary) in summarize(entries, |entry| entry.class) {
            let _ = writeln!(
                text,
                "| {} | {} | {} |",
                class.name(),
                columns(class, &summary),
                worst_place(&summary, true)
            );
        }
    }

    // Arcs
    if !entries.is_empty() {
        text.push_str("\n## Arcs\n\n");
        text.push_str("| cell | arc | class | entries | without figure | median abs error | signed median | worst | worst at |\n");
        text.push_str("|---|---|---|---:|---:|---:|---:|---:|---|\n");
        let arcs = summarize(entries, |entry| {
            (entry.cell.clone(), entry.arc_key(), entry.class)
        });
        for ((cell_name, arc, class), summary) in arcs {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} |",
                cell(&cell_name),
                cell(&arc),
                class.name(),
                columns(class, &summary),
                worst_place(&summary, false)
            );
        }
    }

    // Histograms
    if !entries.is_empty() {
        text.push_str("\n## Histograms\n");
        for class in Class::ALL {
            let members = entries.iter().filter(|entry| entry.class == class).count();
            if members > 0 {
                text.push_str(&text_histogram(entries, class, members, bounds));
            }
        }
    }

    text.push_str(&ramp_floors(entries));

    text.push_str("\n## Pass tests\n\n");
    text.push_str(&pass_tests(findings));

    text.push_str("\n## Findings\n\n");
    text.push_str(&findings_table(findings));

    text.push_str("\n## Notes\n\n");
    if notes.is_empty() {
        text.push_str("None.\n");
    }
    for note in notes {
        let _ = writeln!(text, "- {note}");
    }
    text
}

fn text_histogram(entries: &[Entry], class: Class, members: usize, bounds: &Bounds) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "\n### {} ({})\n", class.name(), class.unit());
    let figures = class_figures(entries, class);
    let floors = entries
        .iter()
        .filter(|entry| entry.class == class && entry.at_ramp_floor())
        .count();
    let under = members - figures.len() - floors;
    let mut left_out = Vec::new();
    if under > 0 {
        left_out.push(format!(
            "{under} of {members} entries have an own value under {} ps",
            trimmed(RELATIVE_FLOOR / 1e-12, 3)
        ));
    }
    if floors > 0 {
        left_out.push(format!(
            "{floors} of {members} entries sit at the ramp floor"
        ));
    }
    if figures.is_empty() {
        let _ = writeln!(
            text,
            "No entry of this class has a figure to bin ({}).",
            left_out.join(", and ")
        );
        return text;
    }
    let counts = match binned(&figures) {
        Ok(counts) => counts,
        Err(error) => {
            let _ = writeln!(text, "Not binned: {error:#}.");
            return text;
        }
    };
    if let Some((least, greatest)) = span(&figures) {
        let _ = writeln!(
            text,
            "Error, shipped minus Ogrin's, in {}, against the number of entries. The least is {} and the greatest {}.\n",
            class.unit(),
            figure(class, least, true),
            figure(class, greatest, true)
        );
    }

    let tallest = counts.counts.iter().copied().max().unwrap_or(0);
    let per_mark = tallest.div_ceil(BAR_WIDTH).max(1);
    let labels: Vec<String> = (0..counts.counts.len())
        .map(|bin| counts.bin_label(bin))
        .collect();
    let axis = format!("error ({})", class.unit());
    let label_width = labels
        .iter()
        .map(String::len)
        .chain([axis.len()])
        .max()
        .unwrap_or(0);
    let count_width = tallest.to_string().len().max("entries".len());
    text.push_str("```text\n");
    let _ = writeln!(text, "{axis:>label_width$}  {:>count_width$}", "entries");
    for (bin, (label, count)) in labels.iter().zip(&counts.counts).enumerate() {
        if bin == counts.below_zero() {
            let _ = writeln!(
                text,
                "{}  above this line the shipped value is below Ogrin's",
                "-".repeat(label_width)
            );
        }
        let bar = "#".repeat(count.div_ceil(per_mark));
        let line = format!("{label:>label_width$}  {count:>count_width$}  {bar}");
        let _ = writeln!(text, "{}", line.trim_end());
    }
    text.push_str("```\n");
    if per_mark > 1 {
        let _ = writeln!(text, "\nEach # stands for up to {per_mark} entries.");
    }
    let optimistic = entries
        .iter()
        .filter(|entry| entry.class == class && entry.judgement(bounds) == Judgement::Optimistic)
        .count();
    let bound = if class.is_constraint() {
        format!("{} ps", trimmed(bounds.constraint / 1e-12, 3))
    } else {
        format!(
            "{}% or {} ps",
            trimmed(bounds.delay.relative * 100.0, 3),
            trimmed(bounds.delay.absolute / 1e-12, 3)
        )
    };
    if optimistic == 0 {
        let _ = writeln!(
            text,
            "\nNo entry lies below Ogrin's by more than the bound of {bound}."
        );
    } else {
        let _ = writeln!(
            text,
            "\nThe verdict counts {optimistic} of the {members} entries as {}, since they lie below Ogrin's by more than the bound of {bound}.",
            class.optimistic_for()
        );
    }
    if !left_out.is_empty() {
        let _ = writeln!(text, "\nNot binned: {}.", left_out.join(", and "));
    }
    text
}

// Shipped pulse widths that are the ramp of their transition, apart from every figure.
fn ramp_floors(entries: &[Entry]) -> String {
    let floors: Vec<(&Entry, f64)> = entries
        .iter()
        .filter(|entry| entry.at_ramp_floor())
        .filter_map(|entry| entry.ramp.map(|ramp| (entry, ramp)))
        .collect();
    if floors.is_empty() {
        return String::new();
    }
    let mut text = String::from("\n## Ramp floor\n\n");
    text.push_str("These shipped pulse widths equal the full-swing ramp of their transition, so they state the ramp and not a measured width. They are left out of every figure above.\n\n");
    text.push_str("| cell | arc | point | shipped | full-swing ramp | Ogrin |\n|---|---|---|---:|---:|---:|\n");
    for (entry, ramp) in floors {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} ps | {} ps | {} ps |",
            cell(&entry.cell),
            cell(&entry.arc_key()),
            cell(&entry.point()),
            trimmed(entry.shipped / 1e-12, 2),
            trimmed(ramp / 1e-12, 2),
            trimmed(entry.own / 1e-12, 2)
        );
    }
    text
}

// COMMITTED SUMMARY

pub fn summary(corners: &[Record], bounds: &Bounds) -> String {
    let mut text = String::from("# Shipped Liberty audit\n\n");
    text.push_str("Written by `ogrin audit` (src/audit/report.rs) into build/audit/summary.md from the audit.json of every corner audited so far. An audit of some cells replaces only those cells in a corner's record, so each row names the runs that measured its cells, and a cell is marked with its run where a corner holds several.\n\n");
    text.push_str("| corner | run | cells audited | verdict |\n|---|---|---|---|\n");
    for corner in corners {
        let verdict = Verdict::of(&corner.entries, &corner.findings, bounds);
        let runs = corner.runs();
        let mut audited = corner.cell_runs();
        audited.sort_by(|first, second| first.cell.cmp(&second.cell));
        let audited = if audited.is_empty() {
            "none".to_string()
        } else {
            audited
                .iter()
                .map(|listed| {
                    if runs.len() > 1 {
                        format!("{} ({})", listed.cell, listed.run)
                    } else {
                        listed.cell.clone()
                    }
                })
                .collect::<Vec<_>>()
                .join(", ")
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} |",
            cell(&corner.corner),
            cell(&runs.join(", ")),
            cell(&audited),
            cell(&verdict.line())
        );
    }
    text.push('\n');
    text.push_str(&convention(bounds));

    text.push_str("\n| corner | run | class | entries | without figure | median abs error | signed median | worst | worst at |\n");
    text.push_str("|---|---|---|---:|---:|---:|---:|---:|---|\n");
    for corner in corners {
        if corner.entries.is_empty() {
            let _ = writeln!(
                text,
                "| {} | {} | none | 0 | 0 | | | | |",
                cell(&corner.corner),
                cell(&corner.runs().join(", "))
            );
        }
        for (class, summary) in summarize(&corner.entries, |entry| entry.class) {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} |",
                cell(&corner.corner),
                cell(&corner.runs().join(", ")),
                class.name(),
                columns(class, &summary),
                worst_place(&summary, true)
            );
        }
    }

    text.push_str(&library_medians(corners));

    // Findings, condensed by corner, cell and severity, info rows by topic
    let all: Vec<Finding> = corners
        .iter()
        .flat_map(|corner| corner.findings.iter().cloned())
        .collect();
    let (info, serious): (Vec<Finding>, Vec<Finding>) = all
        .into_iter()
        .partition(|finding| finding.severity == Severity::Info);
    text.push_str("\n## Pass tests\n\n");
    text.push_str(&pass_tests(
        &serious.iter().chain(&info).cloned().collect::<Vec<_>>(),
    ));

    text.push_str("\n## Findings\n\n");
    text.push_str(&condensed_findings(&serious));
    if !info.is_empty() {
        let mut topics: BTreeMap<&str, (usize, BTreeSet<&str>, BTreeSet<&str>, BTreeSet<&str>)> =
            BTreeMap::new();
        for finding in &info {
            let (count, corner_names, cells, evidence) =
                topics.entry(finding.topic.as_str()).or_default();
            *count += 1;
            corner_names.insert(finding.corner.as_str());
            cells.insert(finding.cell.as_str());
            evidence.insert(finding.evidence.as_str());
        }
        text.push_str("\nInformation only, by topic:\n\n");
        text.push_str(
            "| topic | findings | corners | cells | evidence |\n|---|---:|---|---|---|\n",
        );
        for (topic, (count, corner_names, cells, evidence)) in topics {
            let _ = writeln!(
                text,
                "| {} | {count} | {} | {} | {} |",
                cell(topic),
                cell(&corner_names.into_iter().collect::<Vec<_>>().join(", ")),
                cell(&cells.into_iter().collect::<Vec<_>>().join(", ")),
                cell(&evidence.into_iter().collect::<Vec<_>>().join("; "))
            );
        }
    }

    let mut notes: Vec<String> = Vec::new();
    for corner in corners {
        notes.extend(
            corner
                .notes
                .iter()
                .map(|note| format!("- {}: {note}", corner.corner)),
        );
        if !corner.agreements.is_empty() {
            notes.push(format!(
                "- {}: {} tables agree with the corner's written library at every shipped point",
                corner.corner,
                corner.agreements.len()
            ));
        }
    }
    if !notes.is_empty() {
        text.push_str("\n## Notes\n\n");
        for note in notes {
            let _ = writeln!(text, "{note}");
        }
    }
    text
}

// One row a library and corner. The figure is the audit's own and decides nothing, since the corners
// of the full flow are chosen by the sign-off's kit median of their screening libraries.
fn library_medians(corners: &[Record]) -> String {
    if corners.iter().all(|corner| corner.libraries.is_empty()) {
        return String::new();
    }
    let mut text = String::from("\n## Audit medians\n\n");
    let _ = writeln!(
        text,
        "Each audit median is the magnitude of the error relative to Ogrin's value over every delay and slew entry of the library's cells at the corner, entries under {} ps left out. It is the audit's own figure, not the sign-off's kit median, and decides nothing. A library whose cells the corner's record holds only in part gives no median, and one with none of its cells in the record is not audited.\n",
        trimmed(RELATIVE_FLOOR / 1e-12, 3)
    );
    text.push_str("| corner | run | library | cells | entries | audit median, relative to Ogrin |\n|---|---|---|---|---:|---:|\n");
    for corner in corners {
        for library in &corner.libraries {
            let median =
                if !library.cells.is_empty() && library.missing.len() == library.cells.len() {
                    "none, not audited".to_string()
                } else {
                    match (library.missing.is_empty(), library.median_percent) {
                        (false, _) => format!(
                            "none, audited in part without {}",
                            library.missing.join(", ")
                        ),
                        (true, Some(value)) => format!("{value:.1}%"),
                        (true, None) => "none, no entry has a figure".to_string(),
                    }
                };
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} |",
                cell(&corner.corner),
                cell(&library_runs(corner, &library.cells)),
                cell(&library.name),
                cell(&library.cells.join(", ")),
                library.entries,
                cell(&median)
            );
        }
    }
    text
}

// SHARED PIECES

fn convention(bounds: &Bounds) -> String {
    format!(
        "Every error is the shipped value minus Ogrin's at the same index point and corner. \
         Delay and slew errors are relative to Ogrin's value and are left out where it is under {floor} ps. \
         Setup, hold and pulse width errors are in ps, and so are those of scan setup and scan hold, \
         the checks on a clock gate's test enable and on a flip-flop's scan data and scan enable. \
         Without figure counts those delays and slews and the pulse widths at the ramp floor.\n\n\
         A setup, hold or pulse-width entry is optimistic where Ogrin's pass test fails at the shipped value \
         and that value lies more than {constraint} ps below Ogrin's. It is pessimistic where the test passes and the shipped value lies \
         more than {constraint} ps above Ogrin's, wasting that margin. \
         A delay or slew entry is optimistic for setup timing where the shipped value lies below Ogrin's by more than \
         {relative}% of Ogrin's value or {absolute} ps, whichever is larger, and pessimistic where it lies as far above. \
         A table finding is an error where one of its entries is optimistic and a warning where some are pessimistic and none optimistic. \
         A corner's tables can be trusted as they are where no entry is optimistic. \
         Otherwise the verdict names each optimistic class with its count of entries and how far its worst entry lies below Ogrin's.\n\n\
         A shipped pulse width that equals the full-swing ramp of its transition, transition x slew_derate / \
         (upper - lower slew threshold) at the corner's thresholds, to within {ramp_match} ppm of the ramp, is the ramp floor \
         and not a measured width. Such entries are listed apart and left out of every figure, histogram and verdict.\n\n\
         Ogrin's values come from the kit's pre-layout netlists (the plain netlist under libs.ref/sky130_fd_sc_hd/spice), \
         with no layout parasitics. Where a shipped table includes the wiring inside the cell, part of its error comes \
         from that wiring and not from a fault of the table.\n",
        floor = trimmed(RELATIVE_FLOOR / 1e-12, 3),
        constraint = trimmed(bounds.constraint / 1e-12, 3),
        relative = trimmed(bounds.delay.relative * 100.0, 3),
        absolute = trimmed(bounds.delay.absolute / 1e-12, 3),
        ramp_match = trimmed(RAMP_MATCH * 1e6, 3),
    )
}

// Each test once, with the checks it judged: constraint criteria by arc, the rest by count.
fn pass_tests(findings: &[Finding]) -> String {
    let mut tests: BTreeMap<String, (usize, BTreeSet<String>, BTreeSet<String>)> = BTreeMap::new();
    for finding in findings {
        let (test, arc) = match finding.topic.as_str() {
            "criterion" => (
                finding
                    .expected
                    .trim_start_matches("Ogrin's test: ")
                    .to_string(),
                Some(format!("{} {}", finding.cell, finding.arc)),
            ),
            "table" => (format!("delay and slew: {}", finding.expected), None),
            _ if finding.evidence.ends_with("by simulation") => (
                "structure: the shipped group or attribute states what the probe simulation shows"
                    .to_string(),
                None,
            ),
            _ => continue,
        };
        let (count, cells, arcs) = tests.entry(test).or_default();
        *count += 1;
        cells.insert(finding.cell.clone());
        arcs.extend(arc);
    }
    if tests.is_empty() {
        return "None.\n".to_string();
    }
    let mut text = String::from("| pass test | judged |\n|---|---|\n");
    for (test, (count, cells, arcs)) in tests {
        let judged = if arcs.is_empty() {
            format!(
                "{count} finding(s) of {}",
                cells.into_iter().collect::<Vec<_>>().join(", ")
            )
        } else {
            arcs.into_iter().collect::<Vec<_>>().join(", ")
        };
        let _ = writeln!(text, "| {} | {} |", cell(&test), cell(&judged));
    }
    text
}

// Errors first, then by place, and by text where two findings share a place
fn listed_order(first: &Finding, second: &Finding) -> Ordering {
    second
        .severity
        .cmp(&first.severity)
        .then_with(|| first.corner.cmp(&second.corner))
        .then_with(|| first.cell.cmp(&second.cell))
        .then_with(|| first.pin.cmp(&second.pin))
        .then_with(|| first.arc.cmp(&second.arc))
        .then_with(|| first.topic.cmp(&second.topic))
        .then_with(|| first.expected.cmp(&second.expected))
        .then_with(|| first.seen.cmp(&second.seen))
        .then_with(|| first.action.cmp(&second.action))
        .then_with(|| first.evidence.cmp(&second.evidence))
}

fn findings_table(findings: &[Finding]) -> String {
    if findings.is_empty() {
        return "None.\n".to_string();
    }
    let mut sorted: Vec<&Finding> = findings.iter().collect();
    sorted.sort_by(|first, second| listed_order(first, second));
    let mut text = String::from(
        "| cell | pin | arc | corner | topic | expected | seen | severity | action | evidence |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for finding in sorted {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            cell(&finding.cell),
            cell(&finding.pin),
            cell(&finding.arc),
            cell(&finding.corner),
            cell(&finding.topic),
            cell(&finding.expected),
            cell(&finding.seen),
            finding.severity,
            cell(&finding.action),
            cell(&finding.evidence)
        );
    }
    text
}

// Whether the verdict counts a finding as optimistic. A table finding is an error exactly where a
// shipped value lies past the bound on the optimistic side, and a structural finding never is.
fn optimistic(finding: &Finding) -> bool {
    matches!(finding.topic.as_str(), "criterion" | "table") && finding.severity == Severity::Error
}

// Furthest past the bound first, findings without an amount after them, ties in listed order.
fn worst_order(first: &Finding, second: &Finding) -> Ordering {
    let past = |finding: &Finding| finding.past_bound.unwrap_or(f64::NEG_INFINITY);
    past(second)
        .total_cmp(&past(first))
        .then_with(|| listed_order(first, second))
}

// One row a corner, cell and severity, which names the group's worst finding.
fn condensed_findings(findings: &[Finding]) -> String {
    if findings.is_empty() {
        return "None.\n".to_string();
    }
    let mut groups: BTreeMap<(&str, &str, Reverse<Severity>), Vec<&Finding>> = BTreeMap::new();
    for finding in findings {
        groups
            .entry((
                finding.corner.as_str(),
                finding.cell.as_str(),
                Reverse(finding.severity),
            ))
            .or_default()
            .push(finding);
    }
    let mut text = String::from("| corner | cell | severity | findings | optimistic | worst finding | past the bound | seen |\n|---|---|---|---:|---:|---|---:|---|\n");
    for ((corner, cell_name, Reverse(severity)), group) in groups {
        let counted = group.iter().filter(|finding| optimistic(finding)).count();
        let Some(worst) = group.iter().copied().min_by(|a, b| worst_order(a, b)) else {
            continue;
        };
        let past = worst
            .past_bound
            .map(|past| format!("{} ps", trimmed(past / 1e-12, 1)))
            .unwrap_or_default();
        let _ = writeln!(
            text,
            "| {} | {} | {severity} | {} | {counted} | {} | {past} | {} |",
            cell(corner),
            cell(cell_name),
            group.len(),
            cell(&format!("{} ({})", worst.arc, worst.topic)),
            cell(&worst.seen)
        );
    }
    text.push_str(
        "\nA table finding, of a constraint (topic criterion) or of a delay or slew (topic table), is optimistic where it is an error, \
         because a shipped value then lies past the bound below Ogrin's. A structural finding never is. \
         The worst finding is the one whose worst entry lies furthest past the bound. \
         Structural findings carry no such amount and follow the table findings in the order of the corner's report. \
         Every finding, with its expected and seen text and its action, is listed in full in build/audit/CORNER/findings.csv and build/audit/CORNER/report.md.\n",
    );
    text
}

/// Entries, without figure, median magnitude, signed median and worst figure.
fn columns(class: Class, summary: &Summary) -> String {
    let magnitude = match summary.median_magnitude {
        Some(value) => figure(class, value, false),
        None => "none".to_string(),
    };
    let signed = match summary.median_signed {
        Some(value) => figure(class, value, true),
        None => "none".to_string(),
    };
    let worst = match &summary.worst {
        Some(worst) => figure(class, worst.figure, true),
        None => "none".to_string(),
    };
    format!(
        "{} | {} | {magnitude} | {signed} | {worst}",
        summary.count, summary.without_figure
    )
}

fn worst_place(summary: &Summary, with_arc: bool) -> String {
    match &summary.worst {
        Some(worst) if with_arc => cell(&format!(
            "{} {} {}",
            worst.entry.cell,
            worst.entry.arc_key(),
            worst.entry.point()
        )),
        Some(worst) => cell(&worst.entry.point()),
        None => String::new(),
    }
}

/// A figure in its class unit: % to 0.1, ps to 0.01.
fn figure(class: Class, value: f64, signed: bool) -> String {
    let decimals = if class.is_constraint() { 2 } else { 1 };
    let mut text = if signed {
        format!("{value:+.decimals$}")
    } else {
        format!("{value:.decimals$}")
    };
    if text
        .trim_start_matches(['+', '-'])
        .chars()
        .all(|c| c == '0' || c == '.')
    {
        text = text.trim_start_matches(['+', '-']).to_string();
    }
    if class.is_constraint() {
        format!("{text} ps")
    } else {
        format!("{text}%")
    }
}

fn cell(text: &str) -> String {
    text.replace('|', "\\|").replace('\n', " ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{constraint, delay, pulse, tested};
    use crate::audit::LibraryFigure;
    use crate::characterize::Method;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    fn bounds() -> Bounds {
        Bounds::of(&Method::default())
    }

    fn runs() -> Vec<String> {
        vec!["ci-test".to_string()]
    }

    fn finding(severity: Severity, topic: &str, corner: &str) -> Finding {
        Finding {
            cell: "dlclkp_1".into(),
            pin: "GCLK".into(),
            arc: "CLK-GCLK".into(),
            corner: corner.into(),
            topic: topic.into(),
            expected: "latch_posedge".into(),
            seen: "latch_posedge".into(),
            severity,
            action: "none".into(),
            evidence: "description".into(),
            past_bound: None,
        }
    }

    // Setup errors -3, +1, +2, +6 ps: signed median (1 + 2) / 2 = +1.50 ps, magnitude (2 + 3) / 2 = 2.50 ps.
    // Clock gate errors +4%, +12%, -21% plus one own value under 10 ps:
    //   signed -21, 4, 12 -> +4.0%; magnitudes 4, 12, 21 -> 12.0%; worst -21.0% at 30 ps.
    fn constructed() -> Vec<Entry> {
        let own = 100.0 * PS;
        vec![
            constraint("setup_rising", Class::Setup, 10.0 * PS, 97.0 * PS, own),
            constraint("setup_rising", Class::Setup, 20.0 * PS, 101.0 * PS, own),
            constraint("setup_rising", Class::Setup, 30.0 * PS, 102.0 * PS, own),
            constraint("setup_rising", Class::Setup, 40.0 * PS, 106.0 * PS, own),
            delay(Class::ClockGate, 10.0 * PS, 104.0 * PS, own),
            delay(Class::ClockGate, 20.0 * PS, 112.0 * PS, own),
            delay(Class::ClockGate, 30.0 * PS, 79.0 * PS, own),
            delay(Class::ClockGate, 40.0 * PS, 12.0 * PS, 9.0 * PS),
        ]
    }

    #[test]
    fn corner_report_carries_hand_medians() {
        let findings = [finding(Severity::Warning, "criterion", "tt_025C_1v80")];
        let notes = ["own setup table left out".to_string()];
        let report = corner_report(
            "tt_025C_1v80",
            &runs(),
            &constructed(),
            &findings,
            &notes,
            &bounds(),
        );

        // The setup entry 3 ps below Ogrin's lies on the bound, not past it
        assert!(report.starts_with("# Audit of tt_025C_1v80, run ci-test\n\n**Verdict.** Do not use the shipped clock-gate tables as they are, since they are optimistic in clock gate delay and slew for setup timing (1 of 4 entries, by up to 21 ps or 21%).\n"), "{report}");
        assert!(report.contains("| clock gate | 1 of 4 | 21 ps or 21% | dlclkp_1 CLK-GCLK combinational cell_rise (CLK slew 30 ps, GCLK load 0.5 fF) |\n\n"), "{report}");
        assert!(
            report.contains("| clock gate | 4 | 1 | 12.0% | +4.0% | -21.0% | dlclkp_1 CLK-GCLK combinational cell_rise (CLK slew 30 ps, GCLK load 0.5 fF) |"),
            "{report}"
        );
        assert!(
            report.contains("| setup | 4 | 0 | 2.50 ps | +1.50 ps | +6.00 ps | dlclkp_1 CLK-GATE setup_rising rise_constraint (CLK slew 40 ps, GATE slew 10 ps) |"),
            "{report}"
        );
        assert!(report.contains("| dlclkp_1 | CLK-GCLK combinational cell_rise | clock gate | 4 | 1 | 12.0% | +4.0% | -21.0% | (CLK slew 30 ps, GCLK load 0.5 fF) |"));
        assert!(
            report.contains("\n   error (%)  entries\n-22.5 to -20        1  #\n"),
            "{report}"
        );
        assert!(report.contains("\n    5 to 6        1  #\n"), "{report}"); // setup +6 ps, a float just under 6
        assert!(report.contains("\n   -1 to 0        0\n----------  above this line the shipped value is below Ogrin's\n    0 to 1        1  #\n"), "{report}");
        assert!(report.contains("```\n\nThe verdict counts 1 of the 4 entries as optimistic for setup, since they lie below Ogrin's by more than the bound of 5% or 2 ps.\n"), "{report}");
        assert!(
            report.contains("```\n\nNo entry lies below Ogrin's by more than the bound of 3 ps.\n"),
            "{report}"
        );
        assert!(
            report.contains("The least is -3.00 ps and the greatest +6.00 ps."),
            "{report}"
        );
        assert!(report.contains("1 of 4 entries have an own value under 10 ps"));
        assert!(report.contains(
            "the plain netlist under libs.ref/sky130_fd_sc_hd/spice), with no layout parasitics"
        ));
        assert_eq!(
            report
                .matches("A setup, hold or pulse-width entry is optimistic where")
                .count(),
            1
        );
        assert!(report.contains("| dlclkp_1 | GCLK | CLK-GCLK | tt_025C_1v80 | criterion | latch_posedge | latch_posedge | warning | none |"));
        assert!(report.ends_with("## Notes\n\n- own setup table left out\n"));
    }

    // The CLK low pulse of dlclkp_1 at tt: 0.5 and 1.5 ns ship as the ramp, 0.01 ns is measured.
    #[test]
    fn ramp_floors_are_listed_apart() {
        let entries = vec![
            pulse(0.01 * NS, 132.8 * PS, 140.0 * PS),
            pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS),
            pulse(1.5 * NS, 2.5 * NS, 678.0 * PS),
        ];
        let report = corner_report("tt_025C_1v80", &runs(), &entries, &[], &[], &bounds());
        assert!(report.contains("optimistic in pulse width (1 of 1 entry, by up to 7.2 ps). 2 pulse-width entries sit at the ramp floor and are listed apart.\n"), "{report}");
        assert!(
            report.contains("| pulse width | 3 | 2 | 7.20 ps | -7.20 ps | -7.20 ps |"),
            "{report}"
        );
        assert!(report.contains("\n## Ramp floor\n"), "{report}");
        assert!(report.contains("| dlclkp_1 | CLK-CLK min_pulse_width fall_constraint | (CLK slew 500 ps) | 833.33 ps | 833.33 ps | 300 ps |"), "{report}");
        assert!(report.contains("| dlclkp_1 | CLK-CLK min_pulse_width fall_constraint | (CLK slew 1500 ps) | 2500 ps | 2500 ps | 678 ps |"), "{report}");
        assert!(
            report.contains("Not binned: 2 of 3 entries sit at the ramp floor."),
            "{report}"
        );
        assert!(!report.contains("2200"), "{report}");

        // Without a measured width there is nothing to bin
        let report = corner_report("tt_025C_1v80", &runs(), &entries[1..], &[], &[], &bounds());
        assert!(report.contains("No entry of this class has a figure to bin (2 of 2 entries sit at the ramp floor)."), "{report}");
        assert!(report.contains("**Verdict.** Trust the shipped tables as they are, since none of the 2 compared entries is optimistic. 2 pulse-width entries sit"), "{report}");
    }

    #[test]
    fn verdicts_lead_the_summary() {
        let own = 100.0 * PS;
        let trusted = Record {
            corner: "ff_n40C_1v95".into(),
            run: "ci-two".into(),
            entries: vec![constraint(
                "hold_rising",
                Class::Hold,
                0.01 * NS,
                101.0 * PS,
                own,
            )],
            findings: vec![],
            notes: vec![],
            agreements: vec![],
            libraries: vec![],
            cells: vec![],
        };
        let optimistic = Record {
            corner: "tt_025C_1v80".into(),
            run: "ci-one".into(),
            entries: vec![tested(
                "setup_rising",
                Class::Setup,
                0.01 * NS,
                96.0 * PS,
                own,
                false,
            )],
            ..trusted.clone()
        };
        let text = summary(&[trusted, optimistic], &bounds());
        assert!(text.contains("| corner | run | cells audited | verdict |\n|---|---|---|---|\n| ff_n40C_1v95 | ci-two | dlclkp_1 | Trust the shipped tables as they are, since none of the 1 compared entries is optimistic. |\n| tt_025C_1v80 | ci-one | dlclkp_1 | Do not use the shipped tables as they are, since they are optimistic in setup (1 of 1 entry, by up to 4 ps). |\n"), "{text}");
        assert_eq!(
            text.matches("A setup, hold or pulse-width entry is optimistic where")
                .count(),
            1
        );
    }

    #[test]
    fn pass_tests_are_stated_once_each() {
        let mut criterion = finding(Severity::Warning, "criterion", "tt_025C_1v80");
        criterion.expected = "Ogrin's test: Q keeps the captured value".into();
        criterion.arc = "GATE-D hold_falling/rise_constraint".into();
        let mut other = criterion.clone();
        other.arc = "GATE-D hold_falling/fall_constraint".into();
        let mut table = finding(Severity::Info, "table", "tt_025C_1v80");
        table.expected = "within 5% or 2 ps".into();
        let mut structural = finding(Severity::Error, "latch", "tt_025C_1v80");
        structural.evidence = "refuted by simulation".into();
        let unjudged = finding(Severity::Info, "note", "tt_025C_1v80");
        let findings = [other, criterion, table.clone(), table, structural, unjudged];
        for order in [findings.to_vec(), findings.iter().rev().cloned().collect()] {
            let report = corner_report("tt_025C_1v80", &runs(), &[], &order, &[], &bounds());
            let section =
                &report[report.find("## Pass tests").unwrap()..report.find("## Findings").unwrap()];
            assert_eq!(
                section
                    .lines()
                    .filter(|line| line.starts_with("| ") && !line.starts_with("| pass test"))
                    .count(),
                3,
                "{section}"
            );
            assert!(section.contains("| Q keeps the captured value | dlclkp_1 GATE-D hold_falling/fall_constraint, dlclkp_1 GATE-D hold_falling/rise_constraint |"), "{section}");
            assert!(
                section
                    .contains("| delay and slew: within 5% or 2 ps | 2 finding(s) of dlclkp_1 |"),
                "{section}"
            );
            assert!(section.contains("| structure: the shipped group or attribute states what the probe simulation shows | 1 finding(s) of dlclkp_1 |"), "{section}");
        }
        assert!(
            corner_report("tt_025C_1v80", &runs(), &[], &[], &[], &bounds())
                .contains("## Pass tests\n\nNone.\n")
        );
    }

    #[test]
    fn empty_corner_report_says_so() {
        let report = corner_report("tt_025C_1v80", &runs(), &[], &[], &[], &bounds());
        assert!(report.contains("No table entries were compared."));
        assert!(report.contains("## Findings\n\nNone.\n"));
        assert!(!report.contains("## Histograms"));
    }

    #[test]
    fn summary_names_run_and_condenses_info() {
        let corners = [
            Record {
                corner: "tt_025C_1v80".into(),
                run: "ci-one".into(),
                entries: constructed(),
                findings: vec![
                    finding(Severity::Info, "statetable", "tt_025C_1v80"),
                    finding(Severity::Error, "table", "tt_025C_1v80"),
                ],
                notes: vec![],
                agreements: vec![],
                libraries: vec![LibraryFigure::of(
                    "ogrin",
                    &["dlclkp_1".to_string()],
                    &constructed(),
                )],
                cells: vec![],
            },
            Record {
                corner: "ff_n40C_1v95".into(),
                run: "ci-two".into(),
                entries: vec![],
                findings: vec![finding(Severity::Info, "statetable", "ff_n40C_1v95")],
                notes: vec!["no own library".into()],
                agreements: vec!["a table agrees".into()],
                libraries: vec![LibraryFigure::of(
                    "ogrin",
                    &["dlclkp_1".to_string(), "clkinv_1".to_string()],
                    &[],
                )],
                cells: vec![],
            },
        ];
        let text = summary(&corners, &bounds());
        assert!(
            text.contains("| tt_025C_1v80 | ci-one | setup | 4 | 0 | 2.50 ps | +1.50 ps |"),
            "{text}"
        );
        assert!(text.contains("| tt_025C_1v80 | ci-one | clock gate | 4 | 1 | 12.0% | +4.0% |"));
        assert!(text.contains("| ff_n40C_1v95 | ci-two | none | 0 | 0 |"));
        assert!(text.contains("| tt_025C_1v80 | ci-one | ogrin | dlclkp_1 | 3 | 12.0% |\n| ff_n40C_1v95 | ci-two | ogrin | dlclkp_1, clkinv_1 | 0 | none, not audited |\n"), "{text}");
        assert!(text.contains("## Findings\n\n| corner | cell | severity | findings | optimistic | worst finding | past the bound | seen |\n|---|---|---|---:|---:|---|---:|---|\n| tt_025C_1v80 | dlclkp_1 | error | 1 | 1 | CLK-GCLK (table) |  | latch_posedge |\n\nA table finding, of"), "{text}");
        assert!(!text.contains("| info |"), "{text}");
        assert!(text.contains("Every finding, with its expected and seen text and its action, is listed in full in build/audit/CORNER/findings.csv and build/audit/CORNER/report.md.\n"));
        assert!(
            text.contains("- ff_n40C_1v95: 1 tables agree with the corner's written library"),
            "{text}"
        );
        assert!(
            text.contains("| statetable | 2 | ff_n40C_1v95, tt_025C_1v80 | dlclkp_1 |"),
            "{text}"
        );
        assert!(text.contains("- ff_n40C_1v95: no own library"));
    }

    fn placed(
        severity: Severity,
        topic: &str,
        corner: &str,
        pin: &str,
        arc: &str,
        seen: &str,
        past_ps: Option<f64>,
    ) -> Finding {
        Finding {
            pin: pin.into(),
            arc: arc.into(),
            seen: seen.into(),
            past_bound: past_ps.map(|past| past * PS),
            ..finding(severity, topic, corner)
        }
    }

    fn holding(corner: &str, findings: Vec<Finding>) -> Record {
        Record {
            findings,
            ..Record::empty(corner, "ci-test")
        }
    }

    fn findings_section(text: &str) -> String {
        text[text.find("## Findings").unwrap()..text.find("\nA table finding, of").unwrap()]
            .to_string()
    }

    #[test]
    fn summary_condenses_findings_by_corner_cell_and_severity() {
        let long = "shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, 6 of them more than 3 ps below Ogrin's value, by up to 552.5 ps, at (CLK slew 10 ps, GATE slew 5000 ps); in the runs at the shipped values, output moves 0.1% to 109.1% of swing";
        let (tt, ff) = ("tt_025C_1v80", "ff_n40C_1v95");
        let typical = vec![
            placed(
                Severity::Error,
                "criterion",
                tt,
                "GATE",
                "CLK-GATE setup_rising/rise_constraint",
                "optimistic by 9 ps",
                Some(6.0),
            ),
            placed(
                Severity::Error,
                "statetable",
                tt,
                "GCLK",
                "cell",
                "a | b",
                None,
            ),
            placed(
                Severity::Error,
                "criterion",
                tt,
                "GATE",
                "CLK-GATE hold_rising/rise_constraint",
                long,
                Some(549.5),
            ),
            placed(
                Severity::Error,
                "criterion",
                ff,
                "GATE",
                "CLK-GATE setup_rising/fall_constraint",
                "optimistic by 5 ps",
                Some(2.0),
            ),
            placed(
                Severity::Warning,
                "table",
                ff,
                "GCLK",
                "CLK-GCLK combinational cell_rise",
                "median +4.0%",
                Some(1.5),
            ),
            placed(
                Severity::Error,
                "criterion",
                ff,
                "GATE",
                "CLK-GATE hold_rising/fall_constraint",
                "optimistic by 7 ps",
                Some(4.0),
            ),
            placed(
                Severity::Warning,
                "criterion",
                ff,
                "GATE",
                "CLK-GATE setup_rising/rise_constraint",
                "pessimistic by 40 ps",
                Some(37.0),
            ),
            placed(
                Severity::Info,
                "statetable",
                ff,
                "GCLK",
                "cell",
                "latch_posedge",
                None,
            ),
        ];
        let mut sections = Vec::new();
        for order in [typical.clone(), typical.iter().rev().cloned().collect()] {
            let (first, second): (Vec<Finding>, Vec<Finding>) =
                order.into_iter().partition(|finding| finding.corner == ff);
            let text = summary(&[holding(ff, first), holding(tt, second)], &bounds());
            sections.push(findings_section(&text));
        }
        assert_eq!(sections[0], sections[1]);
        let expected = format!(
            "## Findings\n\n| corner | cell | severity | findings | optimistic | worst finding | past the bound | seen |\n|---|---|---|---:|---:|---|---:|---|\n\
             | ff_n40C_1v95 | dlclkp_1 | error | 2 | 2 | CLK-GATE hold_rising/fall_constraint (criterion) | 4 ps | optimistic by 7 ps |\n\
             | ff_n40C_1v95 | dlclkp_1 | warning | 2 | 0 | CLK-GATE setup_rising/rise_constraint (criterion) | 37 ps | pessimistic by 40 ps |\n\
             | tt_025C_1v80 | dlclkp_1 | error | 3 | 2 | CLK-GATE hold_rising/rise_constraint (criterion) | 549.5 ps | {long} |\n"
        );
        assert_eq!(sections[0], expected);

        // Structural findings alone: the first in the report's order, escaped and not cut short
        let mut structural = vec![typical[1].clone(), typical[1].clone()];
        structural[0].pin = "CLK".into();
        structural[0].seen = "c | d".into();
        let text = summary(&[holding(tt, structural)], &bounds());
        assert!(
            text.contains(
                "| tt_025C_1v80 | dlclkp_1 | error | 2 | 0 | cell (statetable) |  | c \\| d |\n"
            ),
            "{text}"
        );

        // No finding, or information only
        let text = summary(&[holding(tt, vec![])], &bounds());
        assert!(text.contains("## Findings\n\nNone.\n"), "{text}");
        assert!(!text.contains("A table finding, of"), "{text}");
        let text = summary(&[holding(ff, typical[7..].to_vec())], &bounds());
        assert!(
            text.contains("## Findings\n\nNone.\n\nInformation only, by topic:\n"),
            "{text}"
        );
    }

    // The clock gate's CLK pulse width, 0.5 ps past its bound, lists before its hold, 133 ps past, in
    // the report's order. The summary names the hold whichever comes first, and of two findings
    // equally far past it names the one the report lists first.
    #[test]
    fn summary_names_the_worst_finding_in_either_order() {
        let tt = "tt_025C_1v80";
        let pulse = placed(
            Severity::Error,
            "criterion",
            tt,
            "CLK",
            "CLK-CLK min_pulse_width/fall_constraint",
            "raise it by 4 ps",
            Some(0.5),
        );
        let hold = placed(
            Severity::Error,
            "criterion",
            tt,
            "GATE",
            "CLK-GATE hold_rising/rise_constraint",
            "raise it by 136 ps",
            Some(133.0),
        );
        let structural = placed(
            Severity::Error,
            "statetable",
            tt,
            "CLK",
            "cell",
            "refuted",
            None,
        );
        assert_eq!(listed_order(&pulse, &hold), Ordering::Less);
        for order in [
            vec![pulse.clone(), hold.clone(), structural.clone()],
            vec![structural.clone(), hold.clone(), pulse.clone()],
        ] {
            let text = summary(&[holding(tt, order)], &bounds());
            assert!(
                findings_section(&text).ends_with("| tt_025C_1v80 | dlclkp_1 | error | 3 | 2 | CLK-GATE hold_rising/rise_constraint (criterion) | 133 ps | raise it by 136 ps |\n"),
                "{text}"
            );
        }

        let twin = Finding {
            past_bound: Some(133.0 * PS),
            seen: "raise it by 136 ps too".into(),
            ..pulse.clone()
        };
        for order in [
            vec![hold.clone(), twin.clone()],
            vec![twin.clone(), hold.clone()],
        ] {
            let text = summary(&[holding(tt, order)], &bounds());
            assert!(
                findings_section(&text).contains("| CLK-CLK min_pulse_width/fall_constraint (criterion) | 133 ps | raise it by 136 ps too |"),
                "{text}"
            );
        }
    }

    // A corner audited for clkinv_1 alone holds ogrin in part and none of ogrin_seq.
    #[test]
    fn a_library_without_an_audited_cell_is_not_audited() {
        let mut inverter = delay(Class::Inverter, 10.0 * PS, 110.0 * PS, 100.0 * PS);
        inverter.cell = "clkinv_1".into();
        let names = |cells: &[&str]| {
            cells
                .iter()
                .map(|cell| cell.to_string())
                .collect::<Vec<_>>()
        };
        let entries = vec![inverter];
        let record = Record {
            libraries: vec![
                LibraryFigure::of("ogrin", &names(&["dlclkp_1", "clkinv_1"]), &entries),
                LibraryFigure::of("ogrin_seq", &names(&["dlxtp_1", "dlxbn_2"]), &entries),
            ],
            entries,
            ..Record::empty("tt_025C_1v80", "ci-test")
        };
        let text = summary(&[record], &bounds());
        assert!(text.contains("| tt_025C_1v80 | ci-test | clkinv_1 | Trust the shipped inverter tables as they are, since none of the 1 compared entries is optimistic. |"), "{text}");
        assert!(text.contains("| tt_025C_1v80 | ci-test | ogrin | dlclkp_1, clkinv_1 | 1 | none, audited in part without dlclkp_1 |\n| tt_025C_1v80 | ci-test | ogrin_seq | dlxtp_1, dlxbn_2 | 0 | none, not audited |\n"), "{text}");
        assert!(!text.contains("sequential"), "{text}");
    }

    // 16 corners, 4 cells and 2 severities give at most 128 rows, however many findings each holds.
    #[test]
    fn condensed_findings_stay_short_at_every_corner() {
        let seen = "x".repeat(330); // the longest seen text of the committed audit
        let mut findings = Vec::new();
        for corner in 0..16 {
            for name in ["dlclkp_1", "clkinv_1", "dlxtp_1", "dlxbn_2"] {
                for severity in [Severity::Error, Severity::Warning] {
                    for arc in 0..6 {
                        findings.push(Finding {
                            cell: format!("sky130_fd_sc_hd__{name}"),
                            arc: format!("arc {arc}"),
                            seen: seen.clone(),
                            ..finding(severity, "criterion", &format!("corner_{corner:02}"))
                        });
                    }
                }
            }
        }
        let table = condensed_findings(&findings);
        assert_eq!(
            table
                .lines()
                .filter(|line| line.starts_with("| corner_"))
                .count(),
            128
        );
        assert!(table.len() < 64 * 1024, "{} bytes", table.len());
    }

    #[test]
    fn figures_print_in_class_units() {
        assert_eq!(figure(Class::Hold, -3.0, true), "-3.00 ps");
        assert_eq!(figure(Class::ClockGate, 12.190875, true), "+12.2%");
        assert_eq!(figure(Class::ClockGate, -0.01, true), "0.0%");
        assert_eq!(cell("a|b"), "a\\|b");
    }

    // Scan setup gets its own class row and histogram beside setup, in the order of the classes.
    #[test]
    fn scan_classes_get_their_own_sections() {
        let own = 100.0 * PS;
        let mut entries = constructed();
        entries.push(constraint(
            "setup_rising",
            Class::ScanSetup,
            10.0 * PS,
            110.0 * PS,
            own,
        ));
        entries.push(constraint(
            "hold_rising",
            Class::ScanHold,
            10.0 * PS,
            96.0 * PS,
            own,
        ));
        let report = corner_report("tt_025C_1v80", &runs(), &entries, &[], &[], &bounds());
        assert!(
            report.contains("| scan setup | 1 | 0 | 10.00 ps | +10.00 ps | +10.00 ps |"),
            "{report}"
        );
        assert!(
            report.contains("| scan hold | 1 | 0 | 4.00 ps | -4.00 ps | -4.00 ps |"),
            "{report}"
        );
        assert!(
            report.contains("| setup | 4 | 0 | 2.50 ps | +1.50 ps | +6.00 ps |"),
            "{report}"
        );
        let sections: Vec<&str> = report
            .lines()
            .filter(|line| line.starts_with("### "))
            .collect();
        assert_eq!(
            sections,
            [
                "### clock gate (%)",
                "### setup (ps)",
                "### scan setup (ps)",
                "### scan hold (ps)"
            ]
        );
        assert!(
            report.contains("scan hold (1 of 1 entry, by up to 4 ps)"),
            "{report}"
        );
    }
}
