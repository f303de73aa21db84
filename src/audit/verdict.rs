use super::compare::{trimmed, Bounds, Class, Entry, Judgement};
use super::finding::{Finding, Severity};

// One class the verdict names, with its worst entry: the one whose shipped value lies furthest
// below Ogrin's.
#[derive(Clone, Debug, PartialEq)]
pub struct Optimistic {
    pub class: Class,
    pub count: usize,
    pub judged: usize, // entries of the class, ramp floors left out
    pub worst: Entry,
}

impl Optimistic {
    /// How far below Ogrin's value the worst entry lies, in ps.
    pub fn amount(&self) -> f64 {
        -self.worst.absolute() / 1e-12
    }

    /// The amount, with the share of Ogrin's value for a delay or slew.
    pub fn amount_text(&self) -> String {
        let ps = format!("{} ps", trimmed(self.amount(), 1));
        match (self.class.is_constraint(), self.worst.relative()) {
            (false, Some(relative)) => format!("{ps} or {}%", trimmed(-relative * 100.0, 1)),
            _ => ps,
        }
    }

    fn name(&self) -> String {
        if self.class.is_constraint() {
            self.class.name().to_string()
        } else {
            format!("{} delay and slew for setup timing", self.class.name())
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub compared: usize,
    pub optimistic: Vec<Optimistic>, // in class order
    pub ramp_floors: usize,
    pub structural_errors: usize,
    pub kinds: Vec<&'static str>, // of the cells compared, from their delay classes
}

// The kind of cell a delay class belongs to; a constraint class may belong to several.
fn kind_of(class: Class) -> Option<&'static str> {
    match class {
        Class::ClockGate => Some("clock-gate"),
        Class::LatchTransparency | Class::LatchEnable => Some("latch"),
        Class::ClockToOutput | Class::Clear => Some("flip-flop"),
        Class::Inverter => Some("inverter"),
        _ => None,
    }
}

impl Verdict {
    pub fn of(entries: &[Entry], findings: &[Finding], bounds: &Bounds) -> Verdict {
        let mut optimistic = Vec::new();
        for class in Class::ALL {
            let members: Vec<&Entry> = entries
                .iter()
                .filter(|entry| entry.class == class && !entry.at_ramp_floor())
                .collect();
            let found: Vec<&Entry> = members
                .iter()
                .copied()
                .filter(|entry| entry.judgement(bounds) == Judgement::Optimistic)
                .collect();

            // Furthest below first, then the entry that sorts first, whatever the input order.
            let worst = found.iter().copied().max_by(|a, b| {
                b.absolute()
                    .total_cmp(&a.absolute())
                    .then_with(|| b.order(a))
            });
            if let Some(worst) = worst {
                optimistic.push(Optimistic {
                    class,
                    count: found.len(),
                    judged: members.len(),
                    worst: worst.clone(),
                });
            }
        }
        let mut kinds = Vec::new();
        for kind in Class::ALL.into_iter().filter_map(|class| {
            entries
                .iter()
                .any(|entry| entry.class == class)
                .then(|| kind_of(class))
                .flatten()
        }) {
            if !kinds.contains(&kind) {
                kinds.push(kind);
            }
        }
        Verdict {
            kinds,
            compared: entries.len(),
            optimistic,
            ramp_floors: entries.iter().filter(|entry| entry.at_ramp_floor()).count(),
            structural_errors: findings
                .iter()
                .filter(|finding| {
                    finding.severity == Severity::Error
                        && !matches!(finding.topic.as_str(), "criterion" | "table")
                })
                .count(),
        }
    }

    pub fn trusted(&self) -> bool {
        self.compared > 0 && self.optimistic.is_empty()
    }

    // "the shipped clock-gate and inverter tables"
    fn tables(&self) -> String {
        let kinds: Vec<String> = self.kinds.iter().map(|kind| kind.to_string()).collect();
        if kinds.is_empty() {
            "the shipped tables".to_string()
        } else {
            format!("the shipped {} tables", joined(&kinds))
        }
    }

    /// One line a designer can act on.
    pub fn line(&self) -> String {
        let mut text = if self.compared == 0 {
            "No shipped table was compared at this corner, so the audit gives no verdict on its tables.".to_string()
        } else if self.optimistic.is_empty() {
            format!(
                "Trust {} as they are, since none of the {} compared entries is optimistic.",
                self.tables(),
                self.compared
            )
        } else {
            let parts: Vec<String> = self
                .optimistic
                .iter()
                .map(|class| {
                    format!(
                        "{} ({} of {}, by up to {})",
                        class.name(),
                        class.count,
                        counted(class.judged, "entry", "entries"),
                        class.amount_text()
                    )
                })
                .collect();
            format!(
                "Do not use {} as they are, since they are optimistic in {}.",
                self.tables(),
                joined(&parts)
            )
        };
        if self.ramp_floors > 0 {
            let verb = if self.ramp_floors == 1 { "sits" } else { "sit" };
            text.push_str(&format!(
                " {} {verb} at the ramp floor and {} listed apart.",
                counted(self.ramp_floors, "pulse-width entry", "pulse-width entries"),
                if self.ramp_floors == 1 { "is" } else { "are" }
            ));
        }
        if self.structural_errors > 0 {
            let verb = if self.structural_errors == 1 {
                "is an error"
            } else {
                "are errors"
            };
            text.push_str(&format!(
                " {} {verb}.",
                counted(
                    self.structural_errors,
                    "structural finding",
                    "structural findings"
                )
            ));
        }
        text
    }
}

pub fn counted(count: usize, one: &str, more: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { more })
}

// "a", "a and b", "a, b and c"
fn joined(parts: &[String]) -> String {
    match parts {
        [] => String::new(),
        [only] => only.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{constraint, delay, pulse, tested};
    use crate::characterize::Method;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    fn bounds() -> Bounds {
        Bounds::of(&Method::default())
    }

    #[test]
    fn one_optimistic_setup_entry_is_named() {
        let own = 100.0 * PS;
        let entries = vec![
            tested(
                "setup_rising",
                Class::Setup,
                0.01 * NS,
                90.0 * PS,
                own,
                false,
            ),
            constraint("setup_rising", Class::Setup, 0.5 * NS, 101.0 * PS, own),
            constraint("hold_rising", Class::Hold, 0.01 * NS, 100.0 * PS, own),
            delay(Class::ClockGate, 0.01 * NS, 103.0 * PS, own),
        ];
        let verdict = Verdict::of(&entries, &[], &bounds());
        assert!(!verdict.trusted());
        assert_eq!(verdict.optimistic.len(), 1);
        assert_eq!(
            (
                verdict.optimistic[0].class,
                verdict.optimistic[0].count,
                verdict.optimistic[0].judged
            ),
            (Class::Setup, 1, 2)
        );
        assert_eq!(verdict.line(), "Do not use the shipped clock-gate tables as they are, since they are optimistic in setup (1 of 2 entries, by up to 10 ps).");

        // The same entry passing Ogrin's test is trusted
        let passing: Vec<Entry> = entries
            .iter()
            .map(|entry| Entry {
                passes: entry.passes.map(|_| true),
                ..entry.clone()
            })
            .collect();
        let verdict = Verdict::of(&passing, &[], &bounds());
        assert!(verdict.trusted());
        assert_eq!(verdict.line(), "Trust the shipped clock-gate tables as they are, since none of the 4 compared entries is optimistic.");
    }

    #[test]
    fn classes_ramp_floors_and_structure_join_the_line() {
        let own = 100.0 * PS;
        let entries = vec![
            tested("hold_rising", Class::Hold, 0.01 * NS, 40.0 * PS, own, false),
            delay(Class::ClockGate, 0.01 * NS, 77.0 * PS, own),
            pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS),
            pulse(0.01 * NS, 290.0 * PS, 300.0 * PS),
        ];
        let mut error = Finding {
            cell: "dlclkp_1".into(),
            pin: "GCLK".into(),
            arc: "cell".into(),
            corner: "tt_025C_1v80".into(),
            topic: "statetable".into(),
            expected: "a".into(),
            seen: "b".into(),
            severity: Severity::Error,
            action: "c".into(),
            evidence: "refuted by simulation".into(),
            past_bound: None,
        };
        let criterion = Finding {
            topic: "criterion".into(),
            ..error.clone()
        };
        let verdict = Verdict::of(&entries, &[error.clone(), criterion], &bounds());
        assert_eq!(
            verdict.line(),
            "Do not use the shipped clock-gate tables as they are, since they are optimistic in clock gate delay and slew for setup timing (1 of 1 entry, by up to 23 ps or 23%), hold (1 of 1 entry, by up to 60 ps) and pulse width (1 of 1 entry, by up to 10 ps). 1 pulse-width entry sits at the ramp floor and is listed apart. 1 structural finding is an error."
        );
        error.severity = Severity::Warning;
        assert_eq!(
            Verdict::of(&entries, &[error], &bounds()).structural_errors,
            0
        );
        assert!(Verdict::of(&[], &[], &bounds())
            .line()
            .starts_with("No shipped table was compared"));
    }

    // The inverter is no sequential cell, so its verdict names its own kind of table.
    #[test]
    fn the_verdict_names_the_kinds_of_cell_compared() {
        let own = 100.0 * PS;
        let inverter = delay(Class::Inverter, 0.01 * NS, 101.0 * PS, own);
        let short = delay(Class::Inverter, 0.5 * NS, 80.0 * PS, own);
        assert_eq!(
            Verdict::of(std::slice::from_ref(&inverter), &[], &bounds()).line(),
            "Trust the shipped inverter tables as they are, since none of the 1 compared entries is optimistic."
        );
        assert_eq!(
            Verdict::of(&[inverter.clone(), short], &[], &bounds()).line(),
            "Do not use the shipped inverter tables as they are, since they are optimistic in inverter delay and slew for setup timing (1 of 2 entries, by up to 20 ps or 20%)."
        );

        // Kinds follow the order of the classes, whatever the order of the entries
        let latch = delay(Class::LatchEnable, 0.01 * NS, 100.0 * PS, own);
        let gate = delay(Class::ClockGate, 0.01 * NS, 100.0 * PS, own);
        let flop = delay(Class::ClockToOutput, 0.01 * NS, 100.0 * PS, own);
        let setup = constraint("setup_rising", Class::Setup, 0.01 * NS, 100.0 * PS, own);
        let entries = [inverter, latch, setup.clone(), gate, flop];
        for order in [entries.to_vec(), entries.iter().rev().cloned().collect()] {
            assert!(Verdict::of(&order, &[], &bounds()).line().starts_with(
                "Trust the shipped clock-gate, latch, flip-flop and inverter tables as they are"
            ));
        }

        // Constraint entries alone name no kind
        assert!(Verdict::of(&[setup], &[], &bounds())
            .line()
            .starts_with("Trust the shipped tables as they are"));
    }

    #[test]
    fn input_order_never_changes_the_verdict() {
        let own = 100.0 * PS;

        // Equal entries at two points: the one that sorts first is the worst either way
        let first = tested(
            "setup_rising",
            Class::Setup,
            0.01 * NS,
            80.0 * PS,
            own,
            false,
        );
        let second = tested(
            "setup_rising",
            Class::Setup,
            0.5 * NS,
            80.0 * PS,
            own,
            false,
        );
        let forward = Verdict::of(&[first.clone(), second.clone()], &[], &bounds());
        let backward = Verdict::of(&[second.clone(), first.clone()], &[], &bounds());
        assert_eq!(forward, backward);
        assert_eq!(forward.optimistic[0].worst, first);

        // Unequal entries: the one further below is the worst either way
        let further = tested(
            "setup_rising",
            Class::Setup,
            1.5 * NS,
            60.0 * PS,
            own,
            false,
        );
        let forward = Verdict::of(&[first.clone(), further.clone()], &[], &bounds());
        let backward = Verdict::of(&[further.clone(), first.clone()], &[], &bounds());
        assert_eq!(forward, backward);
        assert_eq!(forward.optimistic[0].worst, further);
        assert!((forward.optimistic[0].amount() - 40.0).abs() < 1e-9);
        assert_eq!(forward.line(), backward.line());
    }
}
