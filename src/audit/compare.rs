use super::finding::Finding;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::path::Path;

/// Smallest own value a relative error is taken against (10 ps).
pub const RELATIVE_FLOOR: f64 = 10e-12;

const PICO: f64 = 1e-12;
const FEMTO: f64 = 1e-15;

// CLASSES

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Class {
    ClockGate,
    LatchTransparency,
    LatchEnable,
    ClockToOutput,
    Clear,
    Setup,
    Hold,
    PulseWidth,
}

impl Class {
    pub const ALL: [Class; 8] = [
        Class::ClockGate,
        Class::LatchTransparency,
        Class::LatchEnable,
        Class::ClockToOutput,
        Class::Clear,
        Class::Setup,
        Class::Hold,
        Class::PulseWidth,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Class::ClockGate => "clock gate",
            Class::LatchTransparency => "latch transparency",
            Class::LatchEnable => "latch enable",
            Class::ClockToOutput => "clock to output",
            Class::Clear => "clear",
            Class::Setup => "setup",
            Class::Hold => "hold",
            Class::PulseWidth => "pulse width",
        }
    }

    pub fn is_constraint(self) -> bool {
        matches!(self, Class::Setup | Class::Hold | Class::PulseWidth)
    }

    /// Unit of the class's error figure.
    pub fn unit(self) -> &'static str {
        if self.is_constraint() {
            "ps"
        } else {
            "%"
        }
    }

    /// Histogram bin edges in the class's unit, -50 to 50 in steps of 5.
    pub fn edges(self) -> Vec<f64> {
        (-10..=10).map(|step| f64::from(step) * 5.0).collect()
    }
}

// INDEX AXES

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Axis {
    Time,
    Capacitance,
}

impl Axis {
    /// The axis a Liberty template variable stands for.
    pub fn from_variable(variable: &str) -> Result<Axis> {
        match variable {
            "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" => {
                Ok(Axis::Time)
            }
            "total_output_net_capacitance" | "related_out_total_output_net_capacitance" => {
                Ok(Axis::Capacitance)
            }
            _ => bail!("template variable '{variable}' is neither a transition nor a load"),
        }
    }

    /// Unit the axis is printed in.
    pub fn unit(self) -> &'static str {
        match self {
            Axis::Time => "ps",
            Axis::Capacitance => "fF",
        }
    }

    /// SI value of one printed unit.
    pub fn scale(self) -> f64 {
        match self {
            Axis::Time => PICO,
            Axis::Capacitance => FEMTO,
        }
    }
}

// ENTRIES

const DELAY_TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];
const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

/// One shipped table entry against Ogrin's own value at the same point and corner, all in SI.
/// Build it as a literal and pass it through `check` before use.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String, // Liberty table group, e.g. cell_rise or rise_constraint
    pub class: Class,
    pub index_1: f64,
    pub axis_1: Axis,
    pub index_2: Option<f64>,
    pub axis_2: Option<Axis>,
    pub shipped: f64,
    pub own: f64,
}

impl Entry {
    /// The entry back when every field is usable, otherwise an error naming it.
    pub fn check(self) -> Result<Entry> {
        self.validate()
            .with_context(|| format!("table entry {}", self.label()))?;
        Ok(self)
    }

    fn validate(&self) -> Result<()> {
        for (field, text) in [
            ("cell", &self.cell),
            ("corner", &self.corner),
            ("pin", &self.pin),
            ("related_pin", &self.related_pin),
            ("timing_type", &self.timing_type),
        ] {
            ensure!(!text.trim().is_empty(), "{field} is empty");
        }
        let constraint_table = CONSTRAINT_TABLES.contains(&self.table.as_str());
        ensure!(
            constraint_table || DELAY_TABLES.contains(&self.table.as_str()),
            "'{}' is not a delay, slew or constraint table",
            self.table
        );
        ensure!(
            constraint_table == self.class.is_constraint(),
            "table {} does not belong to class {}",
            self.table,
            self.class.name()
        );
        let timing_prefix = match self.class {
            Class::Setup => Some("setup_"),
            Class::Hold => Some("hold_"),
            Class::PulseWidth => Some("min_pulse_width"),
            _ => None,
        };
        if let Some(prefix) = timing_prefix {
            ensure!(
                self.timing_type.starts_with(prefix),
                "timing_type {} does not belong to class {}",
                self.timing_type,
                self.class.name()
            );
        }
        ensure!(self.index_1.is_finite(), "index_1 is {}", self.index_1);
        match (self.index_2, self.axis_2) {
            (Some(value), Some(_)) => ensure!(value.is_finite(), "index_2 is {value}"),
            (None, None) => {}
            (Some(_), None) => bail!("index_2 is given without its axis"),
            (None, Some(_)) => bail!("axis_2 is given without index_2"),
        }
        ensure!(
            self.shipped.is_finite(),
            "shipped value is {}",
            self.shipped
        );
        ensure!(self.own.is_finite(), "own value is {}", self.own);
        Ok(())
    }

    /// Grouping key of one arc and table, e.g. "CLK-GATE setup_rising rise_constraint".
    pub fn arc_key(&self) -> String {
        format!(
            "{}-{} {} {}",
            self.related_pin, self.pin, self.timing_type, self.table
        )
    }

    /// Index point in printed units, e.g. "(10 ps, 0.5 fF)".
    pub fn point(&self) -> String {
        let first = format!(
            "{} {}",
            trimmed(self.index_1 / self.axis_1.scale(), 3),
            self.axis_1.unit()
        );
        match (self.index_2, self.axis_2) {
            (Some(value), Some(axis)) => {
                format!(
                    "({first}, {} {})",
                    trimmed(value / axis.scale(), 3),
                    axis.unit()
                )
            }
            _ => format!("({first})"),
        }
    }

    /// Cell, corner, arc and point, for messages.
    pub fn label(&self) -> String {
        format!(
            "{} {} {} at {}",
            self.cell,
            self.corner,
            self.arc_key(),
            self.point()
        )
    }

    /// Shipped minus own, in seconds.
    pub fn absolute(&self) -> f64 {
        self.shipped - self.own
    }

    /// Shipped minus own over |own|, where |own| reaches the floor.
    pub fn relative(&self) -> Option<f64> {
        if self.own.abs() >= RELATIVE_FLOOR {
            Some(self.absolute() / self.own.abs())
        } else {
            None
        }
    }

    /// The judged error: ps for constraints, % for delay and slew (none under the floor).
    pub fn figure(&self) -> Option<f64> {
        if self.class.is_constraint() {
            Some(self.absolute() / PICO)
        } else {
            self.relative().map(|relative| relative * 100.0)
        }
    }

    /// Total order used to break ties, so a pick never depends on the input order.
    pub fn order(&self, other: &Entry) -> Ordering {
        self.cell
            .cmp(&other.cell)
            .then_with(|| self.pin.cmp(&other.pin))
            .then_with(|| self.related_pin.cmp(&other.related_pin))
            .then_with(|| self.timing_type.cmp(&other.timing_type))
            .then_with(|| self.table.cmp(&other.table))
            .then_with(|| self.index_1.total_cmp(&other.index_1))
            .then_with(|| match (self.index_2, other.index_2) {
                (Some(mine), Some(theirs)) => mine.total_cmp(&theirs),
                (mine, theirs) => mine.is_some().cmp(&theirs.is_some()),
            })
            .then_with(|| self.corner.cmp(&other.corner))
            .then_with(|| self.class.cmp(&other.class))
    }
}

// SUMMARIES

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub figure: f64, // signed, in the class's unit
    pub entry: Entry,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub count: usize,          // every entry of the group
    pub without_figure: usize, // own value under the floor, left out of medians
    pub median_magnitude: Option<f64>,
    pub median_signed: Option<f64>,
    pub worst: Option<Worst>,
}

impl Summary {
    pub fn of(entries: &[&Entry]) -> Summary {
        let figures: Vec<(f64, &Entry)> = entries
            .iter()
            .filter_map(|entry| entry.figure().map(|figure| (figure, *entry)))
            .collect();
        let signed: Vec<f64> = figures.iter().map(|(figure, _)| *figure).collect();
        let magnitudes: Vec<f64> = signed.iter().map(|figure| figure.abs()).collect();

        // Largest magnitude first, then the entry that sorts first, then the lower sign.
        let worst = figures
            .iter()
            .min_by(|(mine, my_entry), (theirs, their_entry)| {
                theirs
                    .abs()
                    .total_cmp(&mine.abs())
                    .then_with(|| my_entry.order(their_entry))
                    .then_with(|| mine.total_cmp(theirs))
            })
            .map(|(figure, entry)| Worst {
                figure: *figure,
                entry: (*entry).clone(),
            });

        Summary {
            count: entries.len(),
            without_figure: entries.len() - figures.len(),
            median_magnitude: median(magnitudes),
            median_signed: median(signed),
            worst,
        }
    }
}

/// Median; an even count gives the mean of the two middle values.
pub fn median(mut values: Vec<f64>) -> Option<f64> {
    values.sort_by(f64::total_cmp);
    let count = values.len();
    match count {
        0 => None,
        _ if count % 2 == 1 => Some(values[count / 2]),
        _ => Some((values[count / 2 - 1] + values[count / 2]) / 2.0),
    }
}

/// One summary per key. A key must not mix constraint with delay and slew classes,
/// because their figures are in different units.
pub fn summarize<K: Ord>(entries: &[Entry], key: impl Fn(&Entry) -> K) -> BTreeMap<K, Summary> {
    let mut groups: BTreeMap<K, Vec<&Entry>> = BTreeMap::new();
    for entry in entries {
        groups.entry(key(entry)).or_default().push(entry);
    }
    groups
        .into_iter()
        .map(|(key, members)| (key, Summary::of(&members)))
        .collect()
}

/// Figures of one class, in its unit.
pub fn class_figures(entries: &[Entry], class: Class) -> Vec<f64> {
    entries
        .iter()
        .filter(|entry| entry.class == class)
        .filter_map(Entry::figure)
        .collect()
}

// HISTOGRAMS

/// counts[0] is below edges[0], counts[i] is [edges[i-1], edges[i]), the last is at or above
/// the last edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
}

impl Histogram {
    /// Range of bin `bin`, e.g. "< -50", "-50 to -45" or ">= 50".
    pub fn bin_label(&self, bin: usize) -> String {
        let last = self.edges.len();
        match bin {
            0 => format!("< {}", trimmed(self.edges[0], 3)),
            _ if bin == last => format!(">= {}", trimmed(self.edges[last - 1], 3)),
            _ => format!(
                "{} to {}",
                trimmed(self.edges[bin - 1], 3),
                trimmed(self.edges[bin], 3)
            ),
        }
    }
}

pub fn histogram(values: &[f64], edges: &[f64]) -> Result<Histogram> {
    ensure!(!edges.is_empty(), "histogram has no bin edges");
    if let Some(bad) = edges.iter().find(|edge| !edge.is_finite()) {
        bail!("histogram bin edge {bad} is not finite");
    }
    for pair in edges.windows(2) {
        ensure!(
            pair[0] < pair[1],
            "histogram bin edges must increase, but {} is followed by {}",
            pair[0],
            pair[1]
        );
    }

    let mut counts = vec![0; edges.len() + 1];
    for (position, value) in values.iter().enumerate() {
        ensure!(
            value.is_finite(),
            "histogram value {} (number {} of {}) is not finite",
            value,
            position + 1,
            values.len()
        );
        counts[edges.partition_point(|edge| edge <= value)] += 1;
    }
    Ok(Histogram {
        edges: edges.to_vec(),
        counts,
    })
}

// CSV

/// Index columns are in the axis unit given in the column beside them; values are in ps.
pub fn write_entries(path: &Path, entries: &[Entry]) -> Result<()> {
    let mut writer = csv::Writer::from_path(path)
        .with_context(|| format!("cannot create {}", path.display()))?;
    let write = |writer: &mut csv::Writer<std::fs::File>| -> Result<()> {
        writer.write_record([
            "cell",
            "corner",
            "pin",
            "related_pin",
            "timing_type",
            "table",
            "class",
            "index_1",
            "index_1_unit",
            "index_2",
            "index_2_unit",
            "shipped_ps",
            "own_ps",
            "error_ps",
            "error_pct",
        ])?;
        for entry in entries {
            entry
                .validate()
                .with_context(|| format!("table entry {}", entry.label()))?;
            let (index_2, index_2_unit) = match (entry.index_2, entry.axis_2) {
                (Some(value), Some(axis)) => {
                    (trimmed(value / axis.scale(), 6), axis.unit().to_string())
                }
                _ => (String::new(), String::new()),
            };
            writer.write_record([
                entry.cell.clone(),
                entry.corner.clone(),
                entry.pin.clone(),
                entry.related_pin.clone(),
                entry.timing_type.clone(),
                entry.table.clone(),
                entry.class.name().to_string(),
                trimmed(entry.index_1 / entry.axis_1.scale(), 6),
                entry.axis_1.unit().to_string(),
                index_2,
                index_2_unit,
                trimmed(entry.shipped / PICO, 6),
                trimmed(entry.own / PICO, 6),
                trimmed(entry.absolute() / PICO, 6),
                match entry.relative() {
                    Some(relative) => trimmed(relative * 100.0, 6),
                    None => String::new(),
                },
            ])?;
        }
        writer.flush()?;
        Ok(())
    };
    write(&mut writer).with_context(|| format!("cannot write {}", path.display()))
}

pub fn write_findings(path: &Path, findings: &[Finding]) -> Result<()> {
    let mut writer = csv::Writer::from_path(path)
        .with_context(|| format!("cannot create {}", path.display()))?;
    let write = |writer: &mut csv::Writer<std::fs::File>| -> Result<()> {
        writer.write_record([
            "cell", "pin", "arc", "corner", "topic", "expected", "seen", "severity", "action",
            "evidence",
        ])?;
        for finding in findings {
            writer.write_record([
                finding.cell.as_str(),
                &finding.pin,
                &finding.arc,
                &finding.corner,
                &finding.topic,
                &finding.expected,
                &finding.seen,
                &finding.severity.to_string(),
                &finding.action,
                &finding.evidence,
            ])?;
        }
        writer.flush()?;
        Ok(())
    };
    write(&mut writer).with_context(|| format!("cannot write {}", path.display()))
}

// NUMBERS

/// Fixed-point text with trailing zeros dropped, e.g. 10.000 -> "10", 1.2978 -> "1.298" at 3.
pub fn trimmed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    };
    if text == "-0" {
        "0".to_string()
    } else {
        text
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::audit::Severity;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;
    const PF: f64 = 1e-12;

    pub(crate) fn delay(class: Class, index_1: f64, shipped: f64, own: f64) -> Entry {
        Entry {
            cell: "dlclkp_1".into(),
            corner: "tt_025C_1v80".into(),
            pin: "GCLK".into(),
            related_pin: "CLK".into(),
            timing_type: "combinational".into(),
            table: "cell_rise".into(),
            class,
            index_1,
            axis_1: Axis::Time,
            index_2: Some(0.0005 * PF),
            axis_2: Some(Axis::Capacitance),
            shipped,
            own,
        }
        .check()
        .unwrap()
    }

    pub(crate) fn constraint(
        timing_type: &str,
        class: Class,
        index_1: f64,
        shipped: f64,
        own: f64,
    ) -> Entry {
        Entry {
            cell: "dlclkp_1".into(),
            corner: "tt_025C_1v80".into(),
            pin: "GATE".into(),
            related_pin: "CLK".into(),
            timing_type: timing_type.into(),
            table: "rise_constraint".into(),
            class,
            index_1,
            axis_1: Axis::Time,
            index_2: Some(0.01 * NS),
            axis_2: Some(Axis::Time),
            shipped,
            own,
        }
        .check()
        .unwrap()
    }

    fn close(seen: f64, expected: f64) {
        assert!((seen - expected).abs() < 1e-9, "{seen} against {expected}");
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("ogrin-compare-{}-{name}", std::process::id()))
    }

    // HISTOGRAM

    #[test]
    fn histogram_matches_hand_count() {
        // Edges -10, -5, 0, 5, 10:
        //   below -10: -12            -> 1
        //   [-10, -5): none           -> 0
        //   [-5, 0):   -3             -> 1
        //   [0, 5):    0, 4.9         -> 2
        //   [5, 10):   5              -> 1
        //   10 and up: 17, 60         -> 2
        let edges = [-10.0, -5.0, 0.0, 5.0, 10.0];
        let counts = histogram(&[-12.0, -3.0, 0.0, 4.9, 5.0, 17.0, 60.0], &edges).unwrap();
        assert_eq!(counts.counts, vec![1, 0, 1, 2, 1, 2]);

        // Just under and exactly on the first edge
        let counts = histogram(&[-10.000001, -10.0], &edges).unwrap();
        assert_eq!(counts.counts, vec![1, 1, 0, 0, 0, 0]);
        assert_eq!(counts.bin_label(0), "< -10");
        assert_eq!(counts.bin_label(1), "-10 to -5");
        assert_eq!(counts.bin_label(5), ">= 10");
    }

    #[test]
    fn histogram_rejects_bad_edges_and_values() {
        let error = histogram(&[1.0], &[0.0, 5.0, 5.0]).unwrap_err().to_string();
        assert!(error.contains("5 is followed by 5"), "{error}");
        assert!(histogram(&[1.0], &[5.0, 0.0]).is_err());
        assert!(histogram(&[1.0], &[0.0, f64::INFINITY]).is_err());
        assert!(histogram(&[1.0], &[]).is_err());
        let error = histogram(&[1.0, f64::NAN], &[0.0, 5.0])
            .unwrap_err()
            .to_string();
        assert!(error.contains("NaN (number 2 of 2)"), "{error}");
    }

    #[test]
    fn class_edges_span_fifty() {
        let edges = Class::Setup.edges();
        assert_eq!(edges.len(), 21);
        assert_eq!(edges[0], -50.0);
        assert_eq!(edges[20], 50.0);
        assert!(histogram(&[], &edges).is_ok());
    }

    // ERRORS

    #[test]
    fn hold_crossing_zero_is_judged_in_ps() {
        // Shipped -2 ps against own +1 ps: -2 - 1 = -3 ps, and 1 ps is under the floor.
        let hold = constraint("hold_rising", Class::Hold, 0.01 * NS, -2.0 * PS, 1.0 * PS);
        close(hold.absolute() / PS, -3.0);
        assert_eq!(hold.relative(), None);
        close(hold.figure().unwrap(), -3.0);
    }

    #[test]
    fn delay_under_floor_has_no_figure() {
        let under = delay(Class::ClockGate, 0.01 * NS, 12.0 * PS, 9.99 * PS);
        assert_eq!(under.relative(), None);
        assert_eq!(under.figure(), None);

        // 12 ps against exactly 10 ps is +20%
        let at_floor = delay(Class::ClockGate, 0.02 * NS, 12.0 * PS, 10.0 * PS);
        close(at_floor.figure().unwrap(), 20.0);

        let summaries = summarize(&[under, at_floor], |entry| entry.class);
        let summary = &summaries[&Class::ClockGate];
        assert_eq!(summary.count, 2);
        assert_eq!(summary.without_figure, 1);
        close(summary.median_signed.unwrap(), 20.0);

        let alone = summarize(
            &[delay(Class::ClockGate, 0.01 * NS, 12.0 * PS, 9.99 * PS)],
            |entry| entry.class,
        );
        let alone = &alone[&Class::ClockGate];
        assert_eq!((alone.count, alone.without_figure), (1, 1));
        assert_eq!(
            (
                alone.median_magnitude,
                alone.median_signed,
                alone.worst.clone()
            ),
            (None, None, None)
        );
    }

    #[test]
    fn relative_error_at_named_point() {
        // Shipped dlclkp_1 CLK to GCLK cell_rise at tt_025C_1v80, (0.01 ns, 0.0005 pF): 0.0897527 ns.
        // Against a made-up own 80.0 ps: (89.7527 - 80.0) / 80.0 = 9.7527 / 80 = +12.190875%.
        let entry = delay(Class::ClockGate, 0.01 * NS, 0.0897527 * NS, 80.0 * PS);
        close(entry.figure().unwrap(), 12.190875);
        assert_eq!(entry.arc_key(), "CLK-GCLK combinational cell_rise");
        assert_eq!(entry.point(), "(10 ps, 0.5 fF)");
    }

    #[test]
    fn constraint_error_at_named_point() {
        // Shipped setup_rising rise_constraint at (0.01 ns, 0.01 ns): 100.877 ps, own 95.0 ps.
        // 100.877 - 95.0 = +5.877 ps, and 5.877 / 95.0 = +6.1863%.
        let entry = constraint(
            "setup_rising",
            Class::Setup,
            0.01 * NS,
            0.100877 * NS,
            95.0 * PS,
        );
        close(entry.figure().unwrap(), 5.877);
        close(entry.relative().unwrap() * 100.0, 6.186315789);
        assert_eq!(entry.arc_key(), "CLK-GATE setup_rising rise_constraint");
    }

    #[test]
    fn class_medians_match_hand_count() {
        // Setup errors -3, +1, +2, +6 ps:
        //   signed sorted -3, 1, 2, 6 -> (1 + 2) / 2 = 1.5
        //   magnitudes 1, 2, 3, 6     -> (2 + 3) / 2 = 2.5
        // Clock gate errors +4%, +12%, -21% (own 100 ps):
        //   signed -21, 4, 12 -> 4; magnitudes 4, 12, 21 -> 12
        let own = 100.0 * PS;
        let entries = vec![
            constraint("setup_rising", Class::Setup, 10.0 * PS, 97.0 * PS, own),
            constraint("setup_rising", Class::Setup, 20.0 * PS, 101.0 * PS, own),
            constraint("setup_rising", Class::Setup, 30.0 * PS, 102.0 * PS, own),
            constraint("setup_rising", Class::Setup, 40.0 * PS, 106.0 * PS, own),
            delay(Class::ClockGate, 10.0 * PS, 104.0 * PS, own),
            delay(Class::ClockGate, 20.0 * PS, 112.0 * PS, own),
            delay(Class::ClockGate, 30.0 * PS, 79.0 * PS, own),
        ];
        let summaries = summarize(&entries, |entry| entry.class);
        let setup = &summaries[&Class::Setup];
        close(setup.median_signed.unwrap(), 1.5);
        close(setup.median_magnitude.unwrap(), 2.5);
        close(setup.worst.as_ref().unwrap().figure, 6.0);
        let gate = &summaries[&Class::ClockGate];
        close(gate.median_signed.unwrap(), 4.0);
        close(gate.median_magnitude.unwrap(), 12.0);
        close(gate.worst.as_ref().unwrap().figure, -21.0);
        assert_eq!(gate.count, 3);

        let values = class_figures(&entries, Class::ClockGate);
        let counts = histogram(&values, &Class::ClockGate.edges()).unwrap();
        // -21 in [-25, -20), 4 in [0, 5), 12 in [10, 15)
        assert_eq!(counts.counts[6], 1);
        assert_eq!(counts.counts[11], 1);
        assert_eq!(counts.counts[13], 1);
        assert_eq!(counts.counts.iter().sum::<usize>(), 3);
    }

    #[test]
    fn worst_ignores_input_order() {
        let own = 100.0 * PS;
        let small = delay(Class::ClockGate, 10.0 * PS, 108.0 * PS, own); // +8%
        let large = delay(Class::ClockGate, 20.0 * PS, 88.0 * PS, own); // -12%
        for entries in [
            [small.clone(), large.clone()],
            [large.clone(), small.clone()],
        ] {
            let worst = summarize(&entries, |entry| entry.class)[&Class::ClockGate]
                .worst
                .clone()
                .unwrap();
            assert_eq!(worst.entry, large);
            close(worst.figure, -12.0);
        }

        // +12.5% at 30 ps and -12.5% at 20 ps tie exactly, because own is a power of two
        // (2^-33 s) and both errors are 2^-36 s. The 20 ps point sorts first.
        let own = 2f64.powi(-33);
        let later = delay(Class::ClockGate, 30.0 * PS, own * 1.125, own);
        let earlier = delay(Class::ClockGate, 20.0 * PS, own * 0.875, own);
        assert_eq!(later.figure().unwrap(), -earlier.figure().unwrap());
        for entries in [
            [later.clone(), earlier.clone()],
            [earlier.clone(), later.clone()],
        ] {
            let worst = summarize(&entries, |entry| entry.class)[&Class::ClockGate]
                .worst
                .clone()
                .unwrap();
            assert_eq!(worst.entry, earlier);
            assert_eq!(worst.figure, -12.5);
        }

        // Same tie with the signs the other way round
        let later = delay(Class::ClockGate, 30.0 * PS, own * 0.875, own);
        let earlier = delay(Class::ClockGate, 20.0 * PS, own * 1.125, own);
        for entries in [
            [later.clone(), earlier.clone()],
            [earlier.clone(), later.clone()],
        ] {
            let worst = summarize(&entries, |entry| entry.class)[&Class::ClockGate]
                .worst
                .clone()
                .unwrap();
            assert_eq!(worst.entry, earlier);
            assert_eq!(worst.figure, 12.5);
        }
    }

    #[test]
    fn median_of_even_and_odd_counts() {
        assert_eq!(median(vec![]), None);
        assert_eq!(median(vec![3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(vec![4.0, 1.0, 3.0, 2.0]), Some(2.5));
    }

    // GARBLED ENTRIES

    #[test]
    fn bad_entries_fail_naming_the_entry() {
        let good = delay(Class::ClockGate, 0.01 * NS, 90.0 * PS, 80.0 * PS);

        let error = Entry {
            own: f64::NAN,
            ..good.clone()
        }
        .check()
        .unwrap_err();
        let text = format!("{error:#}");
        assert!(
            text.contains(
                "dlclkp_1 tt_025C_1v80 CLK-GCLK combinational cell_rise at (10 ps, 0.5 fF)"
            ),
            "{text}"
        );
        assert!(text.contains("own value is NaN"), "{text}");

        let error = Entry {
            shipped: f64::INFINITY,
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("shipped value is inf"));

        let error = Entry {
            class: Class::Setup,
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("does not belong to class setup"));

        let error = Entry {
            table: "rise_power".into(),
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("'rise_power' is not"));

        let error = Entry {
            axis_2: None,
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("index_2 is given without its axis"));

        let error = Entry {
            cell: String::new(),
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("cell is empty"));

        let error = constraint("setup_rising", Class::Setup, 0.01 * NS, 1.0 * PS, 1.0 * PS);
        let error = Entry {
            class: Class::Hold,
            ..error
        }
        .check()
        .unwrap_err();
        assert!(
            format!("{error:#}").contains("timing_type setup_rising does not belong to class hold")
        );
    }

    #[test]
    fn axis_comes_from_template_variable() {
        assert_eq!(
            Axis::from_variable("related_pin_transition").unwrap(),
            Axis::Time
        );
        assert_eq!(
            Axis::from_variable("total_output_net_capacitance").unwrap(),
            Axis::Capacitance
        );
        let error = Axis::from_variable("nokit_length").unwrap_err().to_string();
        assert!(error.contains("nokit_length"), "{error}");
    }

    // CSV

    #[test]
    fn csv_writers_round_trip() {
        let entries = vec![
            delay(Class::ClockGate, 0.01 * NS, 0.0897527 * NS, 80.0 * PS),
            constraint("hold_rising", Class::Hold, 0.01 * NS, -2.0 * PS, 1.0 * PS),
        ];
        let path = scratch("entries.csv");
        write_entries(&path, &entries).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 3);
        assert!(lines[0].ends_with("shipped_ps,own_ps,error_ps,error_pct"));
        assert!(
            lines[1].ends_with("clock gate,10,ps,0.5,fF,89.7527,80,9.7527,12.190875"),
            "{}",
            lines[1]
        );
        assert!(
            lines[2].ends_with("hold,10,ps,10,ps,-2,1,-3,"),
            "{}",
            lines[2]
        );

        let finding = Finding {
            cell: "dlclkp_1".into(),
            pin: "GATE".into(),
            arc: "setup_rising/rise_constraint".into(),
            corner: "tt_025C_1v80".into(),
            topic: "table".into(),
            expected: "within 5 ps".into(),
            seen: "+5.9 ps, with a comma".into(),
            severity: Severity::Warning,
            action: "check".into(),
            evidence: "table comparison".into(),
        };
        let path = scratch("findings.csv");
        write_findings(&path, &[finding]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(
            text.lines().next().unwrap(),
            "cell,pin,arc,corner,topic,expected,seen,severity,action,evidence"
        );
        assert!(
            text.contains("\"+5.9 ps, with a comma\",warning,check,table comparison"),
            "{text}"
        );

        write_findings(&path, &[]).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap().lines().count(), 1);
        std::fs::remove_file(scratch("entries.csv")).unwrap();
        std::fs::remove_file(path).unwrap();
    }

    #[test]
    fn csv_writers_name_a_missing_folder() {
        let path = std::env::temp_dir()
            .join("ogrin-no-such-folder")
            .join("entries.csv");
        let error = write_entries(&path, &[]).unwrap_err().to_string();
        assert!(
            error.contains("ogrin-no-such-folder/entries.csv"),
            "{error}"
        );
        let error = write_findings(&path, &[]).unwrap_err().to_string();
        assert!(
            error.contains("ogrin-no-such-folder/entries.csv"),
            "{error}"
        );
    }

    #[test]
    fn csv_writer_rejects_unchecked_entry() {
        let mut entry = delay(Class::ClockGate, 0.01 * NS, 90.0 * PS, 80.0 * PS);
        entry.own = f64::NAN;
        let path = scratch("bad.csv");
        let error = format!("{:#}", write_entries(&path, &[entry]).unwrap_err());
        assert!(
            error.contains("bad.csv") && error.contains("own value is NaN"),
            "{error}"
        );
        std::fs::remove_file(path).unwrap();
    }
}
