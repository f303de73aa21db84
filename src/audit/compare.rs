use super::finding::Finding;
use crate::characterize::refine::Bound;
use crate::characterize::Method;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::path::Path;

/// Smallest own value a relative error is taken against (10 ps).
pub const RELATIVE_FLOOR: f64 = 10e-12;

/// Share of the ramp within which a shipped pulse width is the ramp itself. The kit prints its
/// widths to seven or eight significant digits (0.8333333 ns for 0.5 ns / 0.6).
pub const RAMP_MATCH: f64 = 1e-6;

/// Bins a histogram aims at; the step is rounded up to 1, 2, 2.5 or 5 times a power of ten.
const TARGET_BINS: f64 = 16.0;

const PICO: f64 = 1e-12;
const FEMTO: f64 = 1e-15;

// A difference of two values in seconds is off in its last bits, so an error within a millionth
// of a ps of a bound is taken to lie on it.
const BOUND_SLACK: f64 = 1e-18;

// CLASSES

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Class {
    ClockGate,
    LatchTransparency,
    LatchEnable,
    ClockToOutput,
    Clear,
    Inverter,
    Setup,
    Hold,
    ScanSetup,
    ScanHold,
    PulseWidth,
}

impl Class {
    pub const ALL: [Class; 11] = [
        Class::ClockGate,
        Class::LatchTransparency,
        Class::LatchEnable,
        Class::ClockToOutput,
        Class::Clear,
        Class::Inverter,
        Class::Setup,
        Class::Hold,
        Class::ScanSetup,
        Class::ScanHold,
        Class::PulseWidth,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Class::ClockGate => "clock gate",
            Class::LatchTransparency => "latch transparency",
            Class::LatchEnable => "latch enable",
            Class::ClockToOutput => "clock to output",
            Class::Clear => "clear",
            Class::Inverter => "inverter",
            Class::Setup => "setup",
            Class::Hold => "hold",
            Class::ScanSetup => "scan setup",
            Class::ScanHold => "scan hold",
            Class::PulseWidth => "pulse width",
        }
    }

    pub fn is_constraint(self) -> bool {
        matches!(
            self,
            Class::Setup | Class::Hold | Class::ScanSetup | Class::ScanHold | Class::PulseWidth
        )
    }

    /// Unit of the class's error figure.
    pub fn unit(self) -> &'static str {
        if self.is_constraint() {
            "ps"
        } else {
            "%"
        }
    }

    /// What the optimistic side is optimistic for.
    pub fn optimistic_for(self) -> &'static str {
        if self.is_constraint() {
            "optimistic"
        } else {
            "optimistic for setup"
        }
    }
}

// JUDGEMENT

/// The bounds an entry is judged against, from the run's method.
#[derive(Clone, Copy, Debug)]
pub struct Bounds {
    pub delay: Bound,
    pub constraint: f64, // seconds a passing constraint may lie above Ogrin's value
}

impl Bounds {
    pub fn of(method: &Method) -> Bounds {
        Bounds {
            delay: Bound {
                relative: method.delay_bound_relative,
                absolute: method.delay_bound_absolute,
            },
            constraint: method.constraint_bound,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Judgement {
    Within,
    Optimistic,
    Pessimistic,
    RampFloor,
}

impl Judgement {
    pub fn name(self) -> &'static str {
        match self {
            Judgement::Within => "within",
            Judgement::Optimistic => "optimistic",
            Judgement::Pessimistic => "pessimistic",
            Judgement::RampFloor => "ramp floor",
        }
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

    /// What the index of the axis is of a pin, as in "CLK slew".
    pub fn quantity(self) -> &'static str {
        match self {
            Axis::Time => "slew",
            Axis::Capacitance => "load",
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
    pub pin_1: String, // the pin whose slew or load index_1 is
    pub index_2: Option<f64>,
    pub axis_2: Option<Axis>,
    pub pin_2: Option<String>,
    pub shipped: f64,
    pub own: f64,
    pub passes: Option<bool>, // constraints: Ogrin's pass test run at the shipped value
    pub ramp: Option<f64>,    // pulse widths: full-swing ramp of the table's transition
}

/// True where a shipped pulse width equals the full-swing ramp to within RAMP_MATCH of the ramp.
pub fn ramp_floor(shipped: f64, ramp: f64) -> bool {
    (shipped - ramp).abs() <= RAMP_MATCH * ramp.abs()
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
            ("pin_1", &self.pin_1),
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
            Class::Setup | Class::ScanSetup => Some("setup_"),
            Class::Hold | Class::ScanHold => Some("hold_"),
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
        match (self.index_2, self.axis_2, &self.pin_2) {
            (Some(value), Some(_), Some(pin)) => {
                ensure!(value.is_finite(), "index_2 is {value}");
                ensure!(!pin.trim().is_empty(), "pin_2 is empty");
            }
            (None, None, None) => {}
            (Some(_), None, _) => bail!("index_2 is given without its axis"),
            (None, Some(_), _) => bail!("axis_2 is given without index_2"),
            (Some(_), Some(_), None) => bail!("index_2 is given without its pin"),
            (None, None, Some(_)) => bail!("pin_2 is given without index_2"),
        }
        ensure!(
            self.passes.is_some() == self.class.is_constraint(),
            "the pass test at the shipped value is {} for class {}",
            if self.passes.is_some() {
                "given"
            } else {
                "missing"
            },
            self.class.name()
        );
        match (self.ramp, self.class) {
            (Some(ramp), Class::PulseWidth) => {
                ensure!(ramp.is_finite() && ramp > 0.0, "ramp is {ramp}")
            }
            (None, Class::PulseWidth) => bail!("a pulse width is given without its ramp"),
            (Some(_), _) => bail!("a ramp is given for class {}", self.class.name()),
            (None, _) => {}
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

    /// Name of the first index, e.g. "CLK slew".
    pub fn name_1(&self) -> String {
        format!("{} {}", self.pin_1, self.axis_1.quantity())
    }

    /// Name of the second index, e.g. "GCLK load".
    pub fn name_2(&self) -> Option<String> {
        match (&self.pin_2, self.axis_2) {
            (Some(pin), Some(axis)) => Some(format!("{pin} {}", axis.quantity())),
            _ => None,
        }
    }

    /// Index point with its axes, e.g. "(CLK slew 10 ps, GCLK load 0.5 fF)".
    pub fn point(&self) -> String {
        let first = format!(
            "{} {} {}",
            self.name_1(),
            trimmed(self.index_1 / self.axis_1.scale(), 3),
            self.axis_1.unit()
        );
        match (self.index_2, self.axis_2, self.name_2()) {
            (Some(value), Some(axis), Some(name)) => {
                format!(
                    "({first}, {name} {} {})",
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

    /// A shipped pulse width equal to the full-swing ramp of its transition, which is no
    /// measured width.
    pub fn at_ramp_floor(&self) -> bool {
        match self.ramp {
            Some(ramp) => ramp_floor(self.shipped, ramp),
            None => false,
        }
    }

    /// Optimistic where Ogrin's test fails at a shipped constraint that lies more than the
    /// constraint bound below Ogrin's value, or where a shipped delay or slew lies below Ogrin's by
    /// more than the delay bound (optimistic for setup timing).
    pub fn judgement(&self, bounds: &Bounds) -> Judgement {
        if self.at_ramp_floor() {
            return Judgement::RampFloor;
        }
        let error = self.absolute();
        match self.passes {
            Some(false) if error < -bounds.constraint - BOUND_SLACK => Judgement::Optimistic,
            Some(true) if error > bounds.constraint + BOUND_SLACK => Judgement::Pessimistic,
            Some(_) => Judgement::Within,
            None => {
                let allowed = bounds.delay.allowed(self.own) + BOUND_SLACK;
                if error < -allowed {
                    Judgement::Optimistic
                } else if error > allowed {
                    Judgement::Pessimistic
                } else {
                    Judgement::Within
                }
            }
        }
    }

    /// Seconds the error lies past its bound, for an optimistic or pessimistic entry only.
    pub fn past_bound(&self, bounds: &Bounds) -> Option<f64> {
        let bound = if self.class.is_constraint() {
            bounds.constraint
        } else {
            bounds.delay.allowed(self.own)
        };
        match self.judgement(bounds) {
            Judgement::Optimistic | Judgement::Pessimistic => Some(self.absolute().abs() - bound),
            Judgement::Within | Judgement::RampFloor => None,
        }
    }

    /// Shipped minus own over |own|, where |own| reaches the floor.
    pub fn relative(&self) -> Option<f64> {
        if self.own.abs() >= RELATIVE_FLOOR {
            Some(self.absolute() / self.own.abs())
        } else {
            None
        }
    }

    /// The judged error: ps for constraints, % for delay and slew (none under the floor, none
    /// at the ramp floor).
    pub fn figure(&self) -> Option<f64> {
        if self.at_ramp_floor() {
            None
        } else if self.class.is_constraint() {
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

/// counts[i] holds the values in [edges[i], edges[i + 1]); no value lies outside the edges.
#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
}

impl Histogram {
    /// Range of bin `bin`, e.g. "-50 to -45".
    pub fn bin_label(&self, bin: usize) -> String {
        format!(
            "{} to {}",
            trimmed(self.edges[bin], 3),
            trimmed(self.edges[bin + 1], 3)
        )
    }

    /// Bins that lie below zero, the side where the shipped value is under Ogrin's.
    pub fn below_zero(&self) -> usize {
        self.edges[1..].iter().filter(|edge| **edge <= 0.0).count()
    }

    /// The bin that holds a value, none outside the edges.
    pub fn bin_of(&self, value: f64) -> Option<usize> {
        let (first, last) = (self.edges[0], self.edges[self.edges.len() - 1]);
        (value >= first && value < last)
            .then(|| self.edges.partition_point(|edge| *edge <= value) - 1)
    }
}

/// Bins of every value, values outside the edges being an error.
pub fn histogram(values: &[f64], edges: &[f64]) -> Result<Histogram> {
    ensure!(
        edges.len() >= 2,
        "histogram needs two bin edges or more, not {}",
        edges.len()
    );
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

    let mut counts = vec![0; edges.len() - 1];
    let (first, last) = (edges[0], edges[edges.len() - 1]);
    for (position, value) in values.iter().enumerate() {
        ensure!(
            value.is_finite(),
            "histogram value {} (number {} of {}) is not finite",
            value,
            position + 1,
            values.len()
        );
        ensure!(
            *value >= first && *value < last,
            "histogram value {value} lies outside the bins {first} to {last}"
        );
        counts[edges.partition_point(|edge| edge <= value) - 1] += 1;
    }
    Ok(Histogram {
        edges: edges.to_vec(),
        counts,
    })
}

/// Edges at whole steps that take in every value and zero, so that the optimistic side of a
/// class always starts at an edge.
pub fn bin_edges(values: &[f64]) -> Result<Vec<f64>> {
    ensure!(!values.is_empty(), "there is no value to bin");
    if let Some((position, bad)) = values
        .iter()
        .enumerate()
        .find(|(_, value)| !value.is_finite())
    {
        bail!(
            "value {bad} (number {} of {}) is not finite",
            position + 1,
            values.len()
        );
    }
    let low = values.iter().copied().fold(0.0, f64::min);
    let high = values.iter().copied().fold(0.0, f64::max);
    let step = if high > low {
        nice_step((high - low) / TARGET_BINS)
    } else {
        1.0
    };

    // Rounding of k x step is met by moving an end out a step.
    let edge = |k: i64| k as f64 * step;
    let mut first = (low / step).floor() as i64;
    let mut last = (high / step).floor() as i64 + 1;
    while edge(first) > low {
        first -= 1;
    }
    while edge(last) <= high {
        last += 1;
    }
    Ok((first..=last).map(edge).collect())
}

/// The least of 1, 2, 2.5 and 5 times a power of ten that is at least `raw`.
fn nice_step(raw: f64) -> f64 {
    let power = 10f64.powf(raw.log10().floor());
    for factor in [1.0, 2.0, 2.5, 5.0] {
        if factor * power >= raw {
            return factor * power;
        }
    }
    10.0 * power
}

/// Bins that follow the values.
/// The least and the greatest of some values; none where there is no finite one.
pub fn span(values: &[f64]) -> Option<(f64, f64)> {
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (least.is_finite() && greatest.is_finite()).then_some((least, greatest))
}

pub fn binned(values: &[f64]) -> Result<Histogram> {
    histogram(values, &bin_edges(values)?)
}

// CSV

/// Index columns are in the axis unit given in the column beside them; values are in ps.
pub fn write_entries(path: &Path, entries: &[Entry], bounds: &Bounds) -> Result<()> {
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
            "index_1_name",
            "index_1",
            "index_1_unit",
            "index_2_name",
            "index_2",
            "index_2_unit",
            "shipped_ps",
            "own_ps",
            "error_ps",
            "error_pct",
            "test_at_shipped",
            "ramp_ps",
            "judgement",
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
            let test = match entry.passes {
                Some(true) => "pass",
                Some(false) => "fail",
                None => "",
            };
            writer.write_record([
                entry.cell.clone(),
                entry.corner.clone(),
                entry.pin.clone(),
                entry.related_pin.clone(),
                entry.timing_type.clone(),
                entry.table.clone(),
                entry.class.name().to_string(),
                entry.name_1(),
                trimmed(entry.index_1 / entry.axis_1.scale(), 6),
                entry.axis_1.unit().to_string(),
                entry.name_2().unwrap_or_default(),
                index_2,
                index_2_unit,
                trimmed(entry.shipped / PICO, 6),
                trimmed(entry.own / PICO, 6),
                trimmed(entry.absolute() / PICO, 6),
                match entry.relative() {
                    Some(relative) => trimmed(relative * 100.0, 6),
                    None => String::new(),
                },
                test.to_string(),
                entry
                    .ramp
                    .map(|ramp| trimmed(ramp / PICO, 6))
                    .unwrap_or_default(),
                entry.judgement(bounds).name().to_string(),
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
            "cell",
            "pin",
            "arc",
            "corner",
            "topic",
            "expected",
            "seen",
            "severity",
            "action",
            "evidence",
            "past_bound_ps",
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
                &finding
                    .past_bound
                    .map(|past| trimmed(past / PICO, 6))
                    .unwrap_or_default(),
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
            pin_1: "CLK".into(),
            index_2: Some(0.0005 * PF),
            axis_2: Some(Axis::Capacitance),
            pin_2: Some("GCLK".into()),
            shipped,
            own,
            passes: None,
            ramp: None,
        }
        .check()
        .unwrap()
    }

    // Ogrin's test passes at the shipped value where it is not below Ogrin's.
    pub(crate) fn constraint(
        timing_type: &str,
        class: Class,
        index_1: f64,
        shipped: f64,
        own: f64,
    ) -> Entry {
        tested(timing_type, class, index_1, shipped, own, shipped >= own)
    }

    pub(crate) fn tested(
        timing_type: &str,
        class: Class,
        index_1: f64,
        shipped: f64,
        own: f64,
        passes: bool,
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
            pin_1: "CLK".into(),
            index_2: Some(0.01 * NS),
            axis_2: Some(Axis::Time),
            pin_2: Some("GATE".into()),
            shipped,
            own,
            passes: Some(passes),
            ramp: None,
        }
        .check()
        .unwrap()
    }

    // A CLK low pulse width at the tt thresholds, whose ramp is the transition / 0.6.
    pub(crate) fn pulse(index_1: f64, shipped: f64, own: f64) -> Entry {
        Entry {
            cell: "dlclkp_1".into(),
            corner: "tt_025C_1v80".into(),
            pin: "CLK".into(),
            related_pin: "CLK".into(),
            timing_type: "min_pulse_width".into(),
            table: "fall_constraint".into(),
            class: Class::PulseWidth,
            index_1,
            axis_1: Axis::Time,
            pin_1: "CLK".into(),
            index_2: None,
            axis_2: None,
            pin_2: None,
            shipped,
            own,
            passes: Some(shipped >= own),
            ramp: Some(index_1 / 0.6),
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
        //   [-10, -5): -10            -> 1
        //   [-5, 0):   -3             -> 1
        //   [0, 5):    0, 4.9         -> 2
        //   [5, 10):   5, 9.99        -> 2
        let edges = [-10.0, -5.0, 0.0, 5.0, 10.0];
        let counts = histogram(&[-10.0, -3.0, 0.0, 4.9, 5.0, 9.99], &edges).unwrap();
        assert_eq!(counts.counts, vec![1, 1, 2, 2]);
        assert_eq!(counts.bin_label(0), "-10 to -5");
        assert_eq!(counts.bin_label(3), "5 to 10");
        assert_eq!(counts.below_zero(), 2);

        // Just under the first edge and on the last one fall outside the bins
        for outside in [-10.000001, 10.0, 60.0] {
            let error = histogram(&[1.0, outside], &edges).unwrap_err().to_string();
            assert!(error.contains("lies outside the bins -10 to 10"), "{error}");
        }
    }

    #[test]
    fn histogram_rejects_bad_edges_and_values() {
        let error = histogram(&[1.0], &[0.0, 5.0, 5.0]).unwrap_err().to_string();
        assert!(error.contains("5 is followed by 5"), "{error}");
        assert!(histogram(&[1.0], &[5.0, 0.0]).is_err());
        assert!(histogram(&[1.0], &[0.0, f64::INFINITY]).is_err());
        assert!(histogram(&[1.0], &[]).is_err());
        assert!(histogram(&[1.0], &[0.0]).is_err());
        let error = histogram(&[1.0, f64::NAN], &[0.0, 5.0])
            .unwrap_err()
            .to_string();
        assert!(error.contains("NaN (number 2 of 2)"), "{error}");
    }

    #[test]
    fn span_takes_the_least_and_greatest_in_either_order() {
        assert_eq!(span(&[3.0, -1.0, 2.0]), Some((-1.0, 3.0)));
        assert_eq!(span(&[2.0, -1.0, 3.0]), Some((-1.0, 3.0)));
        assert_eq!(span(&[]), None);
        assert_eq!(span(&[f64::INFINITY]), None);
    }

    fn covers(values: &[f64]) -> Histogram {
        let binned = binned(values).unwrap();
        let (least, greatest) = span(values).unwrap();
        let edges = &binned.edges;
        assert!(
            edges[0] <= least && greatest < edges[edges.len() - 1],
            "{edges:?} for {values:?}"
        );
        assert!(edges.contains(&0.0), "{edges:?}");
        assert!(edges.len() <= 20, "{} edges", edges.len());
        assert_eq!(binned.counts.iter().sum::<usize>(), values.len());
        binned
    }

    #[test]
    fn bins_take_in_the_least_and_the_greatest_value() {
        // The ff setup and hold spread that the fixed -50 to 50 bins lost: 173 / 16 = 10.8 is
        // rounded up to a step of 20, from -120 to 80
        let binned = covers(&[-109.72, -39.3, 12.84, 63.24]);
        assert_eq!(
            (binned.edges[0], binned.edges[binned.edges.len() - 1]),
            (-120.0, 80.0)
        );
        assert_eq!(binned.bin_label(0), "-120 to -100");
        assert_eq!(binned.below_zero(), 6);

        // One far outlier: (1822 + 3) / 16 = 114 is rounded up to a step of 200
        let binned = covers(&[-3.0, -1.0, 2.0, 4.0, 1821.19]);
        assert_eq!(
            binned.edges,
            vec![
                -200.0, 0.0, 200.0, 400.0, 600.0, 800.0, 1000.0, 1200.0, 1400.0, 1600.0, 1800.0,
                2000.0
            ]
        );
        assert_eq!(binned.counts[0], 2);
        assert_eq!(binned.counts[10], 1);

        // A greatest value on an edge still gets a bin, values all on one side still reach zero
        let binned = covers(&[16.0, 4.0]);
        assert_eq!(binned.edges[0], 0.0);
        covers(&[-0.004, -0.001]);
        covers(&[0.0]);
        covers(&[-123.4]);

        // Order does not move an edge
        assert_eq!(
            bin_edges(&[5.0, -123.4, 1822.0]).unwrap(),
            bin_edges(&[1822.0, 5.0, -123.4]).unwrap()
        );
    }

    #[test]
    fn bins_of_nothing_or_of_a_garbled_value_fail() {
        assert!(bin_edges(&[])
            .unwrap_err()
            .to_string()
            .contains("no value to bin"));
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let error = binned(&[1.0, bad]).unwrap_err().to_string();
            assert!(error.contains("(number 2 of 2) is not finite"), "{error}");
        }
    }

    // RAMP FLOOR

    #[test]
    fn pulse_width_at_the_ramp_is_the_floor() {
        // 0.5 ns / 0.6 = 833.333 ps, printed by the kit as 0.8333333 ns
        let at = pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS);
        assert!(at.at_ramp_floor());
        assert_eq!(at.figure(), None);
        let bounds = Bounds::of(&Method::default());
        assert_eq!(at.judgement(&bounds), Judgement::RampFloor);

        // One part in a million of the ramp is the limit either way
        let ramp = 1.5 * NS / 0.6;
        assert!(pulse(1.5 * NS, ramp * (1.0 + 0.9e-6), 300.0 * PS).at_ramp_floor());
        assert!(pulse(1.5 * NS, ramp * (1.0 - 0.9e-6), 300.0 * PS).at_ramp_floor());
        for off in [
            ramp * (1.0 + 1.1e-6),
            ramp * (1.0 - 1.1e-6),
            ramp + 1.0 * PS,
        ] {
            let entry = pulse(1.5 * NS, off, 300.0 * PS);
            assert!(!entry.at_ramp_floor(), "{off:e}");
            assert_eq!(entry.judgement(&bounds), Judgement::Pessimistic);
            assert!(entry.figure().is_some());
        }

        // A width with no ramp is refused, and so is a ramp on another class
        let error = Entry {
            ramp: None,
            ..at.clone()
        }
        .check()
        .unwrap_err();
        assert!(
            format!("{error:#}").contains("without its ramp"),
            "{error:#}"
        );
        let setup = constraint("setup_rising", Class::Setup, 0.01 * NS, 1.0 * PS, 1.0 * PS);
        let error = Entry {
            ramp: Some(1.0 * NS),
            ..setup
        }
        .check()
        .unwrap_err();
        assert!(
            format!("{error:#}").contains("a ramp is given for class setup"),
            "{error:#}"
        );
    }

    // JUDGEMENT

    #[test]
    fn judgement_at_each_bound() {
        let bounds = Bounds::of(&Method::default()); // 3 ps for constraints, 5% or 2 ps for delays
        let own = 100.0 * PS;
        let judge = |shipped: f64, passes: bool| {
            tested(
                "setup_rising",
                Class::Setup,
                0.01 * NS,
                shipped,
                own,
                passes,
            )
            .judgement(&bounds)
        };
        assert_eq!(judge(own - 2.9 * PS, false), Judgement::Within);
        assert_eq!(judge(own - 3.1 * PS, false), Judgement::Optimistic);
        assert_eq!(judge(own - 0.01 * PS, false), Judgement::Within);
        assert_eq!(judge(own, true), Judgement::Within);
        assert_eq!(judge(own + 2.99 * PS, true), Judgement::Within);
        assert_eq!(judge(own + 3.01 * PS, true), Judgement::Pessimistic);
        // The test decides as well as the bound: a pass under Ogrin's value is within, and so is a
        // failing test at a value above it
        assert_eq!(judge(own - 0.1 * PS, true), Judgement::Within);
        assert_eq!(judge(own - 3.1 * PS, true), Judgement::Within);
        assert_eq!(judge(own + 3.1 * PS, false), Judgement::Within);

        // Past the bound by what lies beyond it, on either side
        let past = |shipped: f64, passes: bool| {
            tested(
                "setup_rising",
                Class::Setup,
                0.01 * NS,
                shipped,
                own,
                passes,
            )
            .past_bound(&bounds)
        };
        assert!((past(own - 3.1 * PS, false).unwrap() - 0.1 * PS).abs() < 1e-18);
        assert!((past(own + 3.5 * PS, true).unwrap() - 0.5 * PS).abs() < 1e-18);
        assert_eq!(past(own - 2.9 * PS, false), None);

        // 5% of 100 ps is 5 ps, above the 2 ps floor; 2 ps rules under 40 ps
        let delay_judge = |shipped: f64, own: f64| {
            delay(Class::ClockGate, 0.01 * NS, shipped, own).judgement(&bounds)
        };
        assert_eq!(delay_judge(94.99 * PS, own), Judgement::Optimistic);
        assert_eq!(delay_judge(95.01 * PS, own), Judgement::Within);
        assert_eq!(delay_judge(104.99 * PS, own), Judgement::Within);
        assert_eq!(delay_judge(105.01 * PS, own), Judgement::Pessimistic);
        assert_eq!(delay_judge(7.99 * PS, 10.0 * PS), Judgement::Optimistic);
        assert_eq!(delay_judge(8.01 * PS, 10.0 * PS), Judgement::Within);
        let past = |shipped: f64, own: f64| {
            delay(Class::ClockGate, 0.01 * NS, shipped, own).past_bound(&bounds)
        };
        assert!((past(94.9 * PS, own).unwrap() - 0.1 * PS).abs() < 1e-18);
        assert!((past(7.9 * PS, 10.0 * PS).unwrap() - 0.1 * PS).abs() < 1e-18);
        assert_eq!(past(95.1 * PS, own), None);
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
        assert_eq!(entry.point(), "(CLK slew 10 ps, GCLK load 0.5 fF)");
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
        let counts = binned(&values).unwrap();
        // 33 / 16 is rounded up to a step of 2.5 from -22.5: -21 in [-22.5, -20), 4 in [2.5, 5),
        // 12 in [10, 12.5)
        assert_eq!(counts.edges[0], -22.5);
        assert_eq!(counts.counts[0], 1);
        assert_eq!(counts.counts[10], 1);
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
                "dlclkp_1 tt_025C_1v80 CLK-GCLK combinational cell_rise at (CLK slew 10 ps, GCLK load 0.5 fF)"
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
            pin_2: None,
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}").contains("index_2 is given without its pin"));

        let error = Entry {
            passes: Some(true),
            ..good.clone()
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}")
            .contains("the pass test at the shipped value is given for class clock gate"));

        let setup = constraint("setup_rising", Class::Setup, 0.01 * NS, 1.0 * PS, 1.0 * PS);
        let error = Entry {
            passes: None,
            ..setup
        }
        .check()
        .unwrap_err();
        assert!(format!("{error:#}")
            .contains("the pass test at the shipped value is missing for class setup"));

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
            constraint("hold_rising", Class::Hold, 0.01 * NS, -2.5 * PS, 1.0 * PS),
            pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS),
        ];
        let path = scratch("entries.csv");
        write_entries(&path, &entries, &Bounds::of(&Method::default())).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].ends_with("class,index_1_name,index_1,index_1_unit,index_2_name,index_2,index_2_unit,shipped_ps,own_ps,error_ps,error_pct,test_at_shipped,ramp_ps,judgement"), "{}", lines[0]);
        assert!(
            lines[1].ends_with("clock gate,CLK slew,10,ps,GCLK load,0.5,fF,89.7527,80,9.7527,12.190875,,,pessimistic"),
            "{}",
            lines[1]
        );
        assert!(
            lines[2].ends_with("hold,CLK slew,10,ps,GATE slew,10,ps,-2.5,1,-3.5,,fail,,optimistic"),
            "{}",
            lines[2]
        );
        assert!(
            lines[3].contains("pulse width,CLK slew,500,ps,,,,833.3333,300,533.3333,"),
            "{}",
            lines[3]
        );
        assert!(
            lines[3].ends_with(",pass,833.333333,ramp floor"),
            "{}",
            lines[3]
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
            past_bound: Some(2.9e-12),
        };
        let path = scratch("findings.csv");
        write_findings(&path, &[finding]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(
            text.lines().next().unwrap(),
            "cell,pin,arc,corner,topic,expected,seen,severity,action,evidence,past_bound_ps"
        );
        assert!(
            text.contains("\"+5.9 ps, with a comma\",warning,check,table comparison,2.9\n"),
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
        let error = write_entries(&path, &[], &Bounds::of(&Method::default()))
            .unwrap_err()
            .to_string();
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
        let error = format!(
            "{:#}",
            write_entries(&path, &[entry], &Bounds::of(&Method::default())).unwrap_err()
        );
        assert!(
            error.contains("bad.csv") && error.contains("own value is NaN"),
            "{error}"
        );
        std::fs::remove_file(path).unwrap();
    }

    // Scan checks are constraints in ps, and keep the setup or hold timing type of their class.
    #[test]
    fn scan_classes_are_constraints_of_their_own() {
        for class in [Class::ScanSetup, Class::ScanHold] {
            assert!(class.is_constraint());
            assert_eq!(class.unit(), "ps");
        }
        assert_eq!(Class::ScanSetup.name(), "scan setup");
        let scan = constraint(
            "setup_rising",
            Class::ScanSetup,
            0.01 * NS,
            1.0 * PS,
            1.0 * PS,
        );
        assert_eq!(
            scan.judgement(&Bounds::of(&Method::default())),
            Judgement::Within
        );
        let error = Entry {
            class: Class::ScanHold,
            ..scan.clone()
        }
        .check()
        .unwrap_err();
        assert!(
            format!("{error:#}")
                .contains("timing_type setup_rising does not belong to class scan hold"),
            "{error:#}"
        );
        let summaries = summarize(
            &[
                scan.clone(),
                constraint("setup_rising", Class::Setup, 0.01 * NS, 5.0 * PS, 1.0 * PS),
            ],
            |entry| entry.class,
        );
        assert_eq!(
            summaries.keys().copied().collect::<Vec<_>>(),
            [Class::Setup, Class::ScanSetup]
        );
    }
}
