use serde::{Deserialize, Serialize};
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Severity {
    Info,
    Warning,
    Error,
}

impl fmt::Display for Severity {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(match self {
            Severity::Info => "info",
            Severity::Warning => "warning",
            Severity::Error => "error",
        })
    }
}

// One thing a designer should know about a shipped cell, with what to do about it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Finding {
    pub cell: String,
    pub pin: String,
    pub arc: String, // e.g. "CLK-GCLK", "setup_rising/rise_constraint", or "cell"
    pub corner: String,
    pub topic: String, // e.g. "clock_gating_integrated_cell", "statetable", "timing_type", "criterion", "table"
    pub expected: String,
    pub seen: String,
    pub severity: Severity,
    pub action: String,
    pub evidence: String, // what the finding rests on: the description, a probe simulation, the table comparison
    #[serde(default)]
    pub past_bound: Option<f64>, // seconds its worst entry lies past the bound, for an optimistic or pessimistic table
}
