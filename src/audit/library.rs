use super::compare::{median, Entry};
use super::Record;
use anyhow::{anyhow, bail, ensure, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

// A stored median may differ from one taken again in the last bits after a JSON round trip.
const STORED_TOLERANCE: f64 = 1e-9;

/// One library of the flow at a record's corner: its cells and the median magnitude of the relative
/// error of their delay and slew entries. A library the record holds in part has no median.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LibraryFigure {
    pub name: String,
    pub cells: Vec<String>, // every cell the flow puts in the library at the corner
    pub missing: Vec<String>, // of those, the cells without a delay or slew entry in the record
    pub entries: usize,     // delay and slew entries with a figure
    pub median_percent: Option<f64>,
}

impl LibraryFigure {
    pub fn of(name: &str, cells: &[String], entries: &[Entry]) -> LibraryFigure {
        let delays: Vec<&Entry> = entries
            .iter()
            .filter(|entry| !entry.class.is_constraint() && cells.contains(&entry.cell))
            .collect();
        let missing: Vec<String> = cells
            .iter()
            .filter(|cell| !delays.iter().any(|entry| &entry.cell == *cell))
            .cloned()
            .collect();
        let magnitudes: Vec<f64> = delays
            .iter()
            .filter_map(|entry| entry.figure())
            .map(f64::abs)
            .collect();
        let entries = magnitudes.len();
        let median_percent = if missing.is_empty() {
            median(magnitudes)
        } else {
            None
        };
        LibraryFigure {
            name: name.to_string(),
            cells: cells.to_vec(),
            missing,
            entries,
            median_percent,
        }
    }

    // The same figure taken again from the record's entries, which a stored one must equal.
    fn agrees(&self, entries: &[Entry]) -> Result<()> {
        let again = LibraryFigure::of(&self.name, &self.cells, entries);
        let same_median = match (self.median_percent, again.median_percent) {
            (Some(stored), Some(taken)) => {
                (stored - taken).abs() <= STORED_TOLERANCE * taken.abs().max(1.0)
            }
            (stored, taken) => stored.is_none() && taken.is_none(),
        };
        ensure!(
            same_median && self.missing == again.missing && self.entries == again.entries,
            "library {} states {} entries, median {} and missing [{}], but its entries give {} entries, median {} and missing [{}]",
            self.name,
            self.entries,
            percent(self.median_percent),
            self.missing.join(", "),
            again.entries,
            percent(again.median_percent),
            again.missing.join(", ")
        );
        Ok(())
    }
}

fn percent(value: Option<f64>) -> String {
    value
        .map(|value| format!("{value}%"))
        .unwrap_or_else(|| "none".to_string())
}

/// One library at one audited corner, with the audit's own median, which decides nothing.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryMedian {
    pub library: String,
    pub corner: String,
    pub run: String,
    pub cells: Vec<String>,
    pub missing: Vec<String>,
    pub entries: usize,
    pub median_percent: Option<f64>, // none where the record lacks a cell or no entry has a figure
}

impl LibraryMedian {
    pub fn complete(&self) -> bool {
        self.missing.is_empty()
    }

    /// The median in percent, or an error where the corner was audited in part or gave no figure.
    pub fn value(&self) -> Result<f64> {
        if !self.cells.is_empty() && self.missing.len() == self.cells.len() {
            bail!(
                "library {} at {} was not audited (run {}): the audit record holds none of {}; audit the corner with every cell of the library",
                self.library,
                self.corner,
                self.run,
                self.cells.join(", ")
            );
        }
        if !self.complete() {
            bail!(
                "library {} at {} was audited in part (run {}): the audit record lacks {}, so it gives no median; audit the corner with every cell of the library",
                self.library,
                self.corner,
                self.run,
                self.missing.join(", ")
            );
        }
        self.median_percent.ok_or_else(|| anyhow!("library {} at {} (run {}) has no delay or slew entry with a figure, so it gives no median", self.library, self.corner, self.run))
    }
}

/// The runs that measured a library's cells in a record, or the run that wrote the record where
/// none of them was measured.
pub fn library_runs(record: &Record, cells: &[String]) -> String {
    let mut runs: Vec<String> = record
        .cell_runs()
        .into_iter()
        .filter(|listed| cells.contains(&listed.cell))
        .map(|listed| listed.run)
        .collect();
    runs.sort();
    runs.dedup();
    if runs.is_empty() {
        record.run.clone()
    } else {
        runs.join(", ")
    }
}

/// Every library of every record, in record order and the flow's library order.
pub fn library_medians(records: &[Record]) -> Vec<LibraryMedian> {
    let mut found = Vec::new();
    for record in records {
        for figure in &record.libraries {
            found.push(LibraryMedian {
                library: figure.name.clone(),
                corner: record.corner.clone(),
                run: library_runs(record, &figure.cells),
                cells: figure.cells.clone(),
                missing: figure.missing.clone(),
                entries: figure.entries,
                median_percent: figure.median_percent,
            });
        }
    }
    found
}

/// The library medians of every corner audited so far under `audit` (build/audit).
pub fn read_library_medians(audit: &Path) -> Result<Vec<LibraryMedian>> {
    Ok(library_medians(&super::read_records(audit)?))
}

/// The one record of a library at a corner, which fails where no record or more than one holds it.
pub fn find<'a>(
    medians: &'a [LibraryMedian],
    library: &str,
    corner: &str,
) -> Result<&'a LibraryMedian> {
    let found: Vec<&LibraryMedian> = medians
        .iter()
        .filter(|median| median.library == library && median.corner == corner)
        .collect();
    match found.as_slice() {
        [] => bail!("no audit record gives library {library} at {corner}; audit that corner first"),
        [one] => Ok(one),
        _ => bail!(
            "{} audit records give library {library} at {corner}",
            found.len()
        ),
    }
}

/// The median of one library at one corner, which fails where no record holds the library at that
/// corner or the record holds it in part.
pub fn median_of(medians: &[LibraryMedian], library: &str, corner: &str) -> Result<f64> {
    find(medians, library, corner)?.value()
}

// Stored figures must follow from the record's own entries.
pub(super) fn check_record(record: &Record) -> Result<()> {
    let mut names = Vec::new();
    for figure in &record.libraries {
        ensure!(
            !names.contains(&&figure.name),
            "library {} is given twice",
            figure.name
        );
        names.push(&figure.name);
        figure.agrees(&record.entries)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{constraint, delay};
    use crate::audit::compare::Class;

    const PS: f64 = 1e-12;

    fn of(cell: &str, class: Class, shipped: f64, own: f64) -> Entry {
        let mut entry = delay(class, 10.0 * PS, shipped, own);
        entry.cell = cell.to_string();
        entry.check().unwrap()
    }

    fn names(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|cell| cell.to_string()).collect()
    }

    fn audited(entries: Vec<Entry>, libraries: &[(&str, &[&str])]) -> Record {
        let libraries = libraries
            .iter()
            .map(|(name, cells)| LibraryFigure::of(name, &names(cells), &entries))
            .collect();
        Record {
            corner: "tt_025C_1v80".into(),
            run: "full-test".into(),
            entries,
            findings: vec![],
            notes: vec![],
            agreements: vec![],
            libraries,
            cells: vec![],
        }
    }

    // Errors of 100 ps own values: -30, +10, +20 and +4% with one own value under the floor, and a
    // setup entry, which carries no relative error. The magnitudes 4, 10, 20, 30 give (10 + 20) / 2 =
    // 15%, and without the +20% entry 10%.
    #[test]
    fn library_median_by_hand() {
        let own = 100.0 * PS;
        let mut entries = vec![
            of("dlclkp_1", Class::ClockGate, 70.0 * PS, own),
            of("dlclkp_1", Class::ClockGate, 110.0 * PS, own),
            of("clkinv_1", Class::Inverter, 104.0 * PS, own),
            of("clkinv_1", Class::Inverter, 12.0 * PS, 9.0 * PS),
            constraint("setup_rising", Class::Setup, 10.0 * PS, 150.0 * PS, own),
        ];
        let even = LibraryFigure::of(
            "ogrin",
            &names(&["dlclkp_1", "clkinv_1"]),
            &[
                entries.clone(),
                vec![of("clkinv_1", Class::Inverter, 120.0 * PS, own)],
            ]
            .concat(),
        );
        assert_eq!((even.entries, even.missing.len()), (4, 0), "{even:?}");
        assert!(
            (even.median_percent.unwrap() - 15.0).abs() < 1e-9,
            "{even:?}"
        );

        let odd = LibraryFigure::of("ogrin", &names(&["dlclkp_1", "clkinv_1"]), &entries);
        assert_eq!(odd.entries, 3);
        assert!((odd.median_percent.unwrap() - 10.0).abs() < 1e-9, "{odd:?}");

        // The order of the entries does not matter
        entries.reverse();
        let reversed = LibraryFigure::of("ogrin", &names(&["dlclkp_1", "clkinv_1"]), &entries);
        assert_eq!(reversed, odd);
    }

    // The latches' errors of 50% and 60% stay out of ogrin's median of 10% and 30%.
    #[test]
    fn another_library_is_not_mixed_in() {
        let own = 100.0 * PS;
        let entries = vec![
            of("dlclkp_1", Class::ClockGate, 110.0 * PS, own),
            of("clkinv_1", Class::Inverter, 70.0 * PS, own),
            of("dlxtp_1", Class::LatchTransparency, 150.0 * PS, own),
            of("dlxbn_2", Class::LatchEnable, 160.0 * PS, own),
        ];
        let record = audited(
            entries,
            &[
                ("ogrin", &["dlclkp_1", "clkinv_1"]),
                ("ogrin_seq", &["dlxtp_1", "dlxbn_2"]),
            ],
        );
        let medians = library_medians(&[record]);
        assert_eq!(
            medians
                .iter()
                .map(|median| (median.library.as_str(), median.entries))
                .collect::<Vec<_>>(),
            [("ogrin", 2), ("ogrin_seq", 2)]
        );
        assert!((median_of(&medians, "ogrin", "tt_025C_1v80").unwrap() - 20.0).abs() < 1e-9);
        assert!((median_of(&medians, "ogrin_seq", "tt_025C_1v80").unwrap() - 55.0).abs() < 1e-9);
        let absent = median_of(&medians, "ogrin", "ss_100C_1v60")
            .unwrap_err()
            .to_string();
        assert!(
            absent.contains("no audit record gives library ogrin at ss_100C_1v60"),
            "{absent}"
        );
    }

    // A corner audited with --cell clkinv_1 lacks the clock gate and both latches.
    #[test]
    fn a_record_missing_a_cell_is_incomplete() {
        let entries = vec![of("clkinv_1", Class::Inverter, 110.0 * PS, 100.0 * PS)];
        let record = audited(
            entries,
            &[
                ("ogrin", &["dlclkp_1", "clkinv_1"]),
                ("ogrin_seq", &["dlxtp_1", "dlxbn_2"]),
            ],
        );
        let medians = library_medians(&[record]);
        assert_eq!(
            (
                medians[0].complete(),
                medians[0].median_percent,
                medians[0].entries
            ),
            (false, None, 1)
        );
        let error = median_of(&medians, "ogrin", "tt_025C_1v80")
            .unwrap_err()
            .to_string();
        assert!(error.contains("library ogrin at tt_025C_1v80 was audited in part (run full-test): the audit record lacks dlclkp_1,"), "{error}");
        let error = medians[1].value().unwrap_err().to_string();
        assert!(
            error.contains("library ogrin_seq at tt_025C_1v80 was not audited (run full-test): the audit record holds none of dlxtp_1, dlxbn_2;"),
            "{error}"
        );

        // A cell with constraint entries alone still lacks its delays
        let entries = vec![
            of("clkinv_1", Class::Inverter, 110.0 * PS, 100.0 * PS),
            constraint(
                "setup_rising",
                Class::Setup,
                10.0 * PS,
                150.0 * PS,
                100.0 * PS,
            ),
        ];
        let record = audited(entries, &[("ogrin", &["dlclkp_1", "clkinv_1"])]);
        assert_eq!(record.libraries[0].missing, ["dlclkp_1"]);

        // Every entry under the floor gives no median, and says so
        let entries = vec![of("clkinv_1", Class::Inverter, 9.0 * PS, 8.0 * PS)];
        let medians = library_medians(&[record_of(entries)]);
        assert!(medians[0]
            .value()
            .unwrap_err()
            .to_string()
            .contains("has no delay or slew entry with a figure"));
    }

    fn record_of(entries: Vec<Entry>) -> Record {
        audited(entries, &[("ogrin", &["clkinv_1"])])
    }

    #[test]
    fn a_stored_figure_must_follow_from_the_entries() {
        let mut record = record_of(vec![of(
            "clkinv_1",
            Class::Inverter,
            110.0 * PS,
            100.0 * PS,
        )]);
        check_record(&record).unwrap();
        record.libraries[0].median_percent = Some(11.0);
        let error = check_record(&record).unwrap_err().to_string();
        assert!(
            error.contains("library ogrin states 1 entries, median 11%"),
            "{error}"
        );
        record.libraries[0].median_percent = Some(10.0 + 1e-12);
        check_record(&record).unwrap();
        record.libraries.push(record.libraries[0].clone());
        assert!(check_record(&record)
            .unwrap_err()
            .to_string()
            .contains("library ogrin is given twice"));
    }

    #[test]
    fn a_garbled_or_older_audit_json_fails_naming_the_file() {
        for (case, reason) in [
            ("records_garbled", "EOF while parsing"),
            ("records_older", "missing field `libraries`"),
        ] {
            let folder = Path::new("tests/cases/audit").join(case);
            let error = format!("{:#}", read_library_medians(&folder).unwrap_err());
            assert!(
                error.contains(&format!(
                    "cannot read {}",
                    folder.join("tt_025C_1v80/audit.json").display()
                )),
                "{error}"
            );
            assert!(error.contains(reason), "{error}");
        }
        let error = format!(
            "{:#}",
            read_library_medians(Path::new("tests/cases/audit/records_stale")).unwrap_err()
        );
        assert!(
            error.contains("records_stale/tt_025C_1v80/audit.json")
                && error.contains("library ogrin states 1 entries, median 25%"),
            "{error}"
        );
        let error = format!(
            "{:#}",
            read_library_medians(Path::new("tests/cases/audit/records_misplaced")).unwrap_err()
        );
        assert!(
            error.contains(
                "records_misplaced/ss_100C_1v60/audit.json holds the record of corner tt_025C_1v80"
            ),
            "{error}"
        );
        let error = format!(
            "{:#}",
            read_library_medians(Path::new("tests/cases/audit/no_such_folder")).unwrap_err()
        );
        assert!(
            error.contains("cannot read tests/cases/audit/no_such_folder"),
            "{error}"
        );
    }
}
