use super::predict::{self, Guess, Line};
use crate::liberty::table::Table;
pub use crate::measure::search::Straddle;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug)]
pub struct Bound {
    pub relative: f64,
    pub absolute: f64, // seconds
}

impl Bound {
    pub fn allowed(&self, reference: f64) -> f64 {
        (self.relative * reference.abs()).max(self.absolute)
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Limits {
    pub inserts_1: usize,
    pub inserts_2: usize,
    pub unseen: usize,
    pub seed: u64,
    pub rounds: usize, // times a miss at unseen points may add index values and draw new points
    pub probe_share: f64, // share of the bound that the refinement's own probes hold to
}

#[derive(Clone, Debug)]
pub struct Miss {
    pub table: usize,
    pub x1: f64,
    pub x2: f64,
    pub direct: f64,
    pub interpolated: f64,
    pub allowed: f64,
}

impl Miss {
    pub fn error(&self) -> f64 {
        self.interpolated - self.direct
    }

    pub fn ratio(&self) -> f64 {
        self.error().abs() / self.allowed
    }
}

// Transients a constraint table spent, filled in by its evaluator's owner.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Cost {
    pub searches: usize,
    pub search_runs: usize, // transients of the searches, ample runs left out
    pub check_runs: usize,  // transients of the two-point tests
    pub reference_runs: usize, // ample-margin and wide-pulse runs
    pub further_searches: usize, // states an entry searched after its first, as they failed at its value
    pub settled: usize,          // states that passed at an entry's value, settled by one transient
}

#[derive(Clone, Debug)]
pub struct Refined {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>, // [table][i1][i2]
    pub inserted_1: usize,
    pub inserted_2: usize,
    pub evaluations: usize,
    pub worst_unseen: Vec<Option<Miss>>, // per table, the checked point with the largest share of its bound
    pub checked: usize,                  // points of the final check
    pub searched: usize,                 // of them, measured in full
    pub cost: Cost,
    pub log: Vec<String>,
}

impl Refined {
    pub fn table(&self, table: usize, template: &str) -> Result<Table> {
        if self.index_2.len() == 1 {
            let row: Vec<f64> = self.values[table].iter().map(|column| column[0]).collect();
            return Table::new_1d(template, self.index_1.clone(), row);
        }
        Table::new_2d(
            template,
            self.index_1.clone(),
            self.index_2.clone(),
            self.values[table].clone(),
        )
    }

    pub fn passes(&self) -> bool {
        self.worst_unseen
            .iter()
            .flatten()
            .all(|miss| miss.ratio() <= 1.0)
    }
}

pub type Point = (f64, f64);

// Points in, one figure a table out for each point, with what the table already predicts there.
pub trait Evaluate {
    fn evaluate(&self, points: &[Point], guesses: &[Guess]) -> Result<Vec<Vec<f64>>>;

    // A one-table evaluator whose figure is a pass/fail boundary can tell, in two transients, whether
    // the boundary at a point lies within a bound of a value: None where it can only measure.
    fn straddle(&self, _checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
        Ok(None)
    }

    // What its searches and two-point tests have cost so far, where it counts them.
    fn spent(&self) -> Option<Cost> {
        None
    }
}

fn key(point: Point) -> (u64, u64) {
    (point.0.to_bits(), point.1.to_bits())
}

struct Known {
    tables: usize,
    values: BTreeMap<(u64, u64), Vec<f64>>,
}

impl Known {
    fn tables_at(&self, index_1: &[f64], index_2: &[f64]) -> Result<Vec<Table>> {
        (0..self.tables)
            .map(|table| {
                let rows: Vec<Vec<f64>> = index_1
                    .iter()
                    .map(|&x1| {
                        index_2
                            .iter()
                            .map(|&x2| self.values[&key((x1, x2))][table])
                            .collect()
                    })
                    .collect();
                if index_2.len() == 1 {
                    Table::new_1d(
                        "refine",
                        index_1.to_vec(),
                        rows.iter().map(|row| row[0]).collect(),
                    )
                } else {
                    Table::new_2d("refine", index_1.to_vec(), index_2.to_vec(), rows)
                }
            })
            .collect()
    }
}

// The largest miss over the tables at one point, as a share of its bound.
fn share(direct: &[f64], interpolated: &[f64], bound: Bound) -> f64 {
    direct
        .iter()
        .zip(interpolated)
        .map(|(direct, interpolated)| (interpolated - direct).abs() / bound.allowed(*direct))
        .fold(0.0, f64::max)
}

fn lookup(tables: &[Table], point: Point) -> Vec<f64> {
    tables
        .iter()
        .map(|table| table.lookup(point.0, point.1))
        .collect()
}

fn midpoint(low: f64, high: f64, geometric: bool) -> f64 {
    if geometric && low > 0.0 {
        (low * high).sqrt()
    } else {
        0.5 * (low + high)
    }
}

// The point a quarter of the way into an interval from its low end, or from its high end.
fn quarter(low: f64, high: f64, side: Side, geometric: bool) -> f64 {
    let share = match side {
        Side::Low => 0.25,
        Side::High => 0.75,
    };
    if geometric && low > 0.0 {
        low * (high / low).powf(share)
    } else {
        low + (high - low) * share
    }
}

// A small fixed-seed generator, so that unseen points repeat from run to run.
pub struct Lcg(u64);

impl Lcg {
    pub fn new(seed: u64) -> Lcg {
        Lcg(seed
            .wrapping_mul(6364136223846793005)
            .wrapping_add(1442695040888963407))
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self
            .0
            .wrapping_mul(6364136223846793005)
            .wrapping_add(1442695040888963407);
        ((self.0 >> 11) as f64) / ((1u64 << 53) as f64)
    }
}

pub fn unseen_points(
    index_1: &[f64],
    index_2: &[f64],
    count: usize,
    seed: u64,
    geometric_2: bool,
) -> Vec<Point> {
    let mut random = Lcg::new(seed);
    let (low_1, high_1) = (index_1[0], index_1[index_1.len() - 1]);
    let (low_2, high_2) = (index_2[0], index_2[index_2.len() - 1]);
    (0..count)
        .map(|_| {
            let x1 = low_1 + (high_1 - low_1) * random.next();
            let share = random.next();
            let x2 = if index_2.len() == 1 {
                low_2
            } else if geometric_2 && low_2 > 0.0 {
                low_2 * (high_2 / low_2).powf(share)
            } else {
                low_2 + (high_2 - low_2) * share
            };
            (x1, x2)
        })
        .collect()
}

// The larger share of its bound wins; on a tie the point seen first stays. A share that is no number
// (a failed comparison) is worse than any figure, so it is never hidden behind one.
pub fn keep_worse(slot: &mut Option<Miss>, candidate: Miss) {
    let worse = match slot {
        Some(current) => match (candidate.ratio().is_nan(), current.ratio().is_nan()) {
            (true, false) => true,
            (false, false) => candidate.ratio() > current.ratio(),
            _ => false,
        },
        None => true,
    };
    if worse {
        *slot = Some(candidate);
    }
}

// FILL
// A figure for every grid point not known yet. The first fill knows nothing; a later one passes each
// point what the grid before this round's insertions predicts there. Where `staged`, the points on
// both inserted values of a crossing come after the lines, from their neighbours on those lines.
fn fill(
    known: &mut Known,
    previous: Option<(&[f64], &[f64])>,
    axis_1: &[f64],
    axis_2: &[f64],
    staged: bool,
    evaluator: &dyn Evaluate,
    evaluations: &mut usize,
    log: &mut Vec<String>,
) -> Result<()> {
    let missing: Vec<Point> = axis_1
        .iter()
        .flat_map(|&x1| axis_2.iter().map(move |&x2| (x1, x2)))
        .filter(|point| !known.values.contains_key(&key(*point)))
        .collect();
    if missing.is_empty() {
        return Ok(());
    }
    let Some((before_1, before_2)) = previous else {
        let spent = evaluator.spent();
        known.add(
            &missing,
            &evaluator.evaluate(&missing, &vec![Guess::Cold; missing.len()])?,
            evaluations,
        )?;
        note(
            log,
            "of the first fill",
            missing.len(),
            spent,
            evaluator.spent(),
        );
        return Ok(());
    };
    let before = known.tables_at(before_1, before_2)?;
    let on_line = |point: &Point| before_1.contains(&point.0) || before_2.contains(&point.1);
    let (lines, crossings): (Vec<Point>, Vec<Point>) = if staged {
        missing.iter().partition(|point| on_line(point))
    } else {
        (missing.clone(), Vec::new())
    };
    let guesses: Vec<Guess> = lines
        .iter()
        .map(|point| {
            let line = if before_1.contains(&point.0) {
                Line {
                    axis: 2,
                    value: point.1.to_bits(),
                }
            } else {
                Line {
                    axis: 1,
                    value: point.0.to_bits(),
                }
            };
            let higher: Option<Vec<f64>> = (0..known.tables)
                .map(|table| {
                    predict::second_order(
                        before_1,
                        before_2,
                        |i, j| known.values[&key((before_1[i], before_2[j]))][table],
                        *point,
                    )
                })
                .collect();
            Guess::OnLine {
                line,
                linear: lookup(&before, *point),
                higher,
            }
        })
        .collect();
    let spent = evaluator.spent();
    let figures = evaluator.evaluate(&lines, &guesses)?;
    known.add(&lines, &figures, evaluations)?;
    note(
        log,
        "on inserted lines",
        lines.len(),
        spent,
        evaluator.spent(),
    );
    if crossings.is_empty() {
        return Ok(());
    }

    // Each crossing lies between index values of the grid before, on lines now known.
    let neighbours = |axis: &[f64], x: f64| -> Result<(f64, f64)> {
        let upper = axis.partition_point(|value| *value <= x);
        match (
            upper.checked_sub(2).map(|below| axis[below]),
            axis.get(upper),
        ) {
            (Some(low), Some(high)) => Ok((low, *high)),
            _ => bail!("an inserted index value {x:e} lies at the end of its axis"),
        }
    };
    let guesses: Vec<Guess> = crossings
        .iter()
        .map(|&(x1, x2)| {
            let ((low_1, high_1), (low_2, high_2)) =
                (neighbours(axis_1, x1)?, neighbours(axis_2, x2)?);
            let between = |a: Point, b: Point, share: f64| -> Vec<f64> {
                known.values[&key(a)]
                    .iter()
                    .zip(&known.values[&key(b)])
                    .map(|(a, b)| a + (b - a) * share)
                    .collect()
            };
            Ok(Guess::Between {
                along_1: between((low_1, x2), (high_1, x2), (x1 - low_1) / (high_1 - low_1)),
                along_2: between((x1, low_2), (x1, high_2), (x2 - low_2) / (high_2 - low_2)),
            })
        })
        .collect::<Result<_>>()?;
    let spent = evaluator.spent();
    let figures = evaluator.evaluate(&crossings, &guesses)?;
    known.add(&crossings, &figures, evaluations)?;
    note(
        log,
        "where inserted lines cross",
        crossings.len(),
        spent,
        evaluator.spent(),
    );
    Ok(())
}

// The log's line on what a fill cost, where the evaluator counts it.
fn note(
    log: &mut Vec<String>,
    what: &str,
    points: usize,
    before: Option<Cost>,
    after: Option<Cost>,
) {
    if let (Some(before), Some(after)) = (before, after) {
        log.push(format!(
            "{points} entries {what}: {} searches, {} transients",
            after.searches - before.searches,
            after.search_runs - before.search_runs
        ));
    }
}

impl Known {
    fn add(
        &mut self,
        points: &[Point],
        figures: &[Vec<f64>],
        evaluations: &mut usize,
    ) -> Result<()> {
        if figures.len() != points.len() {
            bail!(
                "an evaluation gave {} answers for {} points",
                figures.len(),
                points.len()
            );
        }
        for (point, figure) in points.iter().zip(figures) {
            if figure.len() != self.tables {
                bail!(
                    "an evaluation gave {} figures for {} tables",
                    figure.len(),
                    self.tables
                );
            }
            self.values.insert(key(*point), figure.clone());
        }
        *evaluations += points.len();
        Ok(())
    }
}

// A point measured on its own, as a probe or a check point is, with the current table's value there.
fn alone(tables: &[Table], point: Point) -> Guess {
    Guess::OnLine {
        line: Line { axis: 0, value: 0 },
        linear: lookup(tables, point),
        higher: None,
    }
}

pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    tables: usize,
    bound: Bound,
    limits: Limits,
    geometric_2: bool,
    evaluator: &dyn Evaluate,
) -> Result<Refined> {
    if index_1.len() < 2 || index_2.is_empty() {
        bail!("a table to refine needs two points on its first axis");
    }
    if evaluator.straddle(&[])?.is_some() {
        if tables != 1 || bound.relative != 0.0 {
            bail!("two-point tests need one table and an absolute bound");
        }
        return refine_checked(index_1, index_2, bound, limits, geometric_2, evaluator);
    }
    let mut axis_1: Vec<f64> = index_1.to_vec();
    let mut axis_2: Vec<f64> = index_2.to_vec();
    let mut known = Known {
        tables,
        values: BTreeMap::new(),
    };
    let mut evaluations = 0;
    let mut log = Vec::new();
    let (mut inserted_1, mut inserted_2) = (0, 0);
    let mut checked: BTreeSet<(u64, u64, u64, u64)> = BTreeSet::new();
    let half = Bound {
        relative: bound.relative * limits.probe_share,
        absolute: bound.absolute * limits.probe_share,
    };

    fill(
        &mut known,
        None,
        &axis_1,
        &axis_2,
        false,
        evaluator,
        &mut evaluations,
        &mut log,
    )?;

    let mut forced: Vec<(f64, (f64, f64, f64, f64))> = Vec::new();
    let mut round = 0;
    let worst_unseen = loop {
        // MIDPOINT REFINEMENT
        loop {
            let columns: Vec<(f64, f64)> = if axis_2.len() == 1 {
                vec![(axis_2[0], axis_2[0])]
            } else {
                axis_2.windows(2).map(|pair| (pair[0], pair[1])).collect()
            };
            let tables_now = known.tables_at(&axis_1, &axis_2)?;
            let mut failing = std::mem::take(&mut forced);
            if failing.is_empty() {
                let mut cells = Vec::new();
                for pair_1 in axis_1.windows(2) {
                    for &(low_2, high_2) in &columns {
                        let id = (
                            pair_1[0].to_bits(),
                            pair_1[1].to_bits(),
                            low_2.to_bits(),
                            high_2.to_bits(),
                        );
                        if checked.insert(id) {
                            cells.push((pair_1[0], pair_1[1], low_2, high_2));
                        }
                    }
                }
                if cells.is_empty() {
                    break;
                }
                let centres: Vec<Point> = cells
                    .iter()
                    .map(|cell| {
                        (
                            midpoint(cell.0, cell.1, false),
                            midpoint(cell.2, cell.3, geometric_2),
                        )
                    })
                    .collect();
                let guesses: Vec<Guess> = centres
                    .iter()
                    .map(|point| alone(&tables_now, *point))
                    .collect();
                let direct = evaluator.evaluate(&centres, &guesses)?;
                evaluations += centres.len();
                for ((cell, centre), figures) in cells.iter().zip(&centres).zip(&direct) {
                    let interpolated = lookup(&tables_now, *centre);
                    let worst = share(figures, &interpolated, half);
                    if worst > 1.0 {
                        failing.push((worst, *cell));
                    }
                }
                log.push(format!(
                    "checked {} midpoints, {} miss the probes' bound",
                    cells.len(),
                    failing.len()
                ));
                if failing.is_empty() {
                    break;
                }
            }
            failing.sort_by(|a, b| b.0.total_cmp(&a.0));

            // Edge midpoints tell which axis bends.
            let mut edges = Vec::new();
            for (_, cell) in &failing {
                edges.push((midpoint(cell.0, cell.1, false), cell.2));
                if axis_2.len() > 1 {
                    edges.push((cell.0, midpoint(cell.2, cell.3, geometric_2)));
                }
            }
            let edge_guesses: Vec<Guess> = edges
                .iter()
                .map(|point| alone(&tables_now, *point))
                .collect();
            let edge_direct = if edges.is_empty() {
                Vec::new()
            } else {
                evaluator.evaluate(&edges, &edge_guesses)?
            };
            evaluations += edges.len();
            let edge_ratio = |index: usize| -> f64 {
                share(
                    &edge_direct[index],
                    &lookup(&tables_now, edges[index]),
                    half,
                )
            };

            // Every insertion a miss asks for, largest miss first.
            let mut wanted: Vec<(f64, usize, f64)> = Vec::new();
            let stride = if axis_2.len() > 1 { 2 } else { 1 };
            for (number, (worst, cell)) in failing.iter().enumerate() {
                let ratio_1 = edge_ratio(number * stride);
                let ratio_2 = if stride == 2 {
                    edge_ratio(number * stride + 1)
                } else {
                    0.0
                };
                if ratio_1 >= ratio_2 || ratio_1 > 1.0 {
                    wanted.push((*worst, 1, midpoint(cell.0, cell.1, false)));
                }
                if stride == 2 && (ratio_2 > ratio_1 || ratio_2 > 1.0) {
                    wanted.push((*worst, 2, midpoint(cell.2, cell.3, geometric_2)));
                }
            }
            wanted.sort_by(|a, b| b.0.total_cmp(&a.0));

            let previous = (axis_1.clone(), axis_2.clone());
            let wanted: Vec<(usize, f64)> = wanted
                .into_iter()
                .map(|(_, axis, value)| (axis, value))
                .collect();
            if !insert(
                &wanted,
                &mut axis_1,
                &mut axis_2,
                (&mut inserted_1, &mut inserted_2),
                &limits,
                &mut log,
            ) {
                break;
            }
            fill(
                &mut known,
                Some((&previous.0, &previous.1)),
                &axis_1,
                &axis_2,
                false,
                evaluator,
                &mut evaluations,
                &mut log,
            )?;
        }

        // UNSEEN POINTS
        let tables_final = known.tables_at(&axis_1, &axis_2)?;
        let points = unseen_points(
            &axis_1,
            &axis_2,
            limits.unseen,
            limits.seed + round as u64,
            geometric_2,
        );
        log.push(format!("round {round}: {} unseen points", points.len()));
        let guesses: Vec<Guess> = points
            .iter()
            .map(|point| alone(&tables_final, *point))
            .collect();
        let direct = if points.is_empty() {
            Vec::new()
        } else {
            evaluator.evaluate(&points, &guesses)?
        };
        evaluations += points.len();
        let mut worst_unseen: Vec<Option<Miss>> = vec![None; tables];
        for (point, figures) in points.iter().zip(&direct) {
            let interpolated = lookup(&tables_final, *point);
            for table in 0..tables {
                let miss = Miss {
                    table,
                    x1: point.0,
                    x2: point.1,
                    direct: figures[table],
                    interpolated: interpolated[table],
                    allowed: bound.allowed(figures[table]),
                };
                keep_worse(&mut worst_unseen[table], miss);
            }
        }

        // A miss at points the grid never saw adds an index value there, and fresh points are drawn.
        let mut missed: Vec<(f64, (f64, f64, f64, f64))> = Vec::new();
        for miss in worst_unseen
            .iter()
            .flatten()
            .filter(|miss| miss.ratio() > 1.0)
        {
            let (low_1, high_1) = cell_of(&axis_1, miss.x1);
            let (low_2, high_2) = cell_of(&axis_2, miss.x2);
            missed.push((miss.ratio(), (low_1, high_1, low_2, high_2)));
        }
        let room = inserted_1 < limits.inserts_1 || inserted_2 < limits.inserts_2;
        if missed.is_empty() || round >= limits.rounds || !room {
            break worst_unseen;
        }
        log.push(format!("round {round}: {} tables miss at unseen points; inserting there and drawing new points", missed.len()));
        forced = missed;
        round += 1;
    };

    let values = (0..tables)
        .map(|table| {
            axis_1
                .iter()
                .map(|&x1| {
                    axis_2
                        .iter()
                        .map(|&x2| known.values[&key((x1, x2))][table])
                        .collect()
                })
                .collect()
        })
        .collect();
    let checked = limits.unseen;
    Ok(Refined {
        index_1: axis_1,
        index_2: axis_2,
        values,
        inserted_1,
        inserted_2,
        evaluations,
        worst_unseen,
        checked,
        searched: checked,
        cost: Cost::default(),
        log,
    })
}

// The interval of an axis that holds x, or the axis's one value twice.
fn cell_of(axis: &[f64], x: f64) -> (f64, f64) {
    if axis.len() == 1 {
        return (axis[0], axis[0]);
    }
    let upper = axis
        .partition_point(|value| *value < x)
        .clamp(1, axis.len() - 1);
    (axis[upper - 1], axis[upper])
}

// Each wanted value goes onto its axis while that axis has room; false where none went in.
fn insert(
    wanted: &[(usize, f64)],
    axis_1: &mut Vec<f64>,
    axis_2: &mut Vec<f64>,
    inserted: (&mut usize, &mut usize),
    limits: &Limits,
    log: &mut Vec<String>,
) -> bool {
    let (inserted_1, inserted_2) = inserted;
    let mut added = false;
    for &(axis, value) in wanted {
        let (values, inserted, limit) = if axis == 1 {
            (&mut *axis_1, &mut *inserted_1, limits.inserts_1)
        } else {
            (&mut *axis_2, &mut *inserted_2, limits.inserts_2)
        };
        if *inserted < limit && !values.contains(&value) {
            values.push(value);
            values.sort_by(f64::total_cmp);
            *inserted += 1;
            added = true;
            log.push(format!("inserted {value:e} on axis {axis}"));
        }
    }
    if !added {
        log.push("insertion limit reached".to_string());
    }
    added
}

// THE CHECK OF A CONSTRAINT TABLE
// What a check point stands for: one of a cell's two quarter points on its diagonal (the cell's bounds
// on both axes), or one of the two quarter points of an interval of the first or last row or column,
// or of a one-column table's axis (the axis it runs along, the other axis's value, and its bounds).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Side {
    Low,
    High,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Spot {
    Quarter(u64, u64, u64, u64, Side),
    Edge(usize, u64, u64, u64, Side),
}

impl Spot {
    fn cell(&self) -> Option<(u64, u64, u64, u64)> {
        match *self {
            Spot::Quarter(a, b, c, d, _) => Some((a, b, c, d)),
            Spot::Edge(..) => None,
        }
    }
}

// Every check point of a grid: the two quarter points of each cell on its diagonal, and the two quarter
// points of every interval of the first and last row and column, or of a one-column table's one axis.
//
// The quarter points hold the probe share of the bound, half of it. Along an interval where the bend
// keeps one sign, the interpolation error is concave and zero at both ends, so it is at least half its
// peak at one of the two quarter points. Where the bend changes sign inside the interval, the error
// changes sign too and can be near zero at the middle. For a bend that varies linearly along the
// interval, as a cubic's does, the error peaks at most 4/3 of the larger of the two. Both keep the
// interval within the bound once its quarter points hold half of it. A cell's diagonal quarter points
// see a bend along either axis, or the sum of two bends of one sign, the same way.
fn spots(axis_1: &[f64], axis_2: &[f64], geometric_2: bool) -> Vec<(Spot, Point)> {
    let bits = |value: f64| value.to_bits();
    let sides = [Side::Low, Side::High];
    let mut found = Vec::new();
    if axis_2.len() == 1 {
        let x2 = axis_2[0];
        for pair in axis_1.windows(2) {
            for side in sides {
                found.push((
                    Spot::Edge(1, bits(x2), bits(pair[0]), bits(pair[1]), side),
                    (quarter(pair[0], pair[1], side, false), x2),
                ));
            }
        }
        return found;
    }
    for side in sides {
        for pair_1 in axis_1.windows(2) {
            for pair_2 in axis_2.windows(2) {
                found.push((
                    Spot::Quarter(
                        bits(pair_1[0]),
                        bits(pair_1[1]),
                        bits(pair_2[0]),
                        bits(pair_2[1]),
                        side,
                    ),
                    (
                        quarter(pair_1[0], pair_1[1], side, false),
                        quarter(pair_2[0], pair_2[1], side, geometric_2),
                    ),
                ));
            }
        }
    }
    for side in sides {
        for x1 in [axis_1[0], axis_1[axis_1.len() - 1]] {
            for pair in axis_2.windows(2) {
                found.push((
                    Spot::Edge(2, bits(x1), bits(pair[0]), bits(pair[1]), side),
                    (x1, quarter(pair[0], pair[1], side, geometric_2)),
                ));
            }
        }
        for x2 in [axis_2[0], axis_2[axis_2.len() - 1]] {
            for pair in axis_1.windows(2) {
                found.push((
                    Spot::Edge(1, bits(x2), bits(pair[0]), bits(pair[1]), side),
                    (quarter(pair[0], pair[1], side, false), x2),
                ));
            }
        }
    }
    found
}

// A constraint table is checked, and refined, at its check points alone. Each check point is a two-point
// test against the probe share of the bound: the pass test passes at the interpolated value plus that
// share and fails at it less the share. A cell or border interval whose check point holds is decided and
// is never probed again, since its interpolation depends only on its own corners, which stay as they are
// until an inserted value splits it; the parts of a split get check points of their own. A missed cell
// asks for a value on the axis along whose low edge a quarter point also misses the probe share, or on
// both axes where neither or both do, and a missed border interval for one on its own axis. When
// nothing misses, or the axes have no room left, the check of the final grid is the set of its check
// points, and those that missed are searched in full for their error and judged against the probe share.
fn refine_checked(
    index_1: &[f64],
    index_2: &[f64],
    bound: Bound,
    limits: Limits,
    geometric_2: bool,
    evaluator: &dyn Evaluate,
) -> Result<Refined> {
    let mut axis_1: Vec<f64> = index_1.to_vec();
    let mut axis_2: Vec<f64> = index_2.to_vec();
    let mut known = Known {
        tables: 1,
        values: BTreeMap::new(),
    };
    let mut evaluations = 0;
    let mut log = Vec::new();
    let (mut inserted_1, mut inserted_2) = (0, 0);
    let mut decided: BTreeMap<Spot, bool> = BTreeMap::new();
    let probe = limits.probe_share;
    if !(probe > 0.0 && probe <= 1.0) {
        bail!("the probe share of a constraint bound must lie above 0 and at most 1, not {probe}");
    }
    let held = bound.absolute * probe;
    let two_point = |tables: &[Table], points: &[Point]| -> Result<Vec<bool>> {
        if points.is_empty() {
            return Ok(Vec::new());
        }
        let checks: Vec<(Point, f64, f64)> = points
            .iter()
            .map(|point| (*point, lookup(tables, *point)[0], held))
            .collect();
        let verdicts = evaluator
            .straddle(&checks)?
            .ok_or_else(|| anyhow::anyhow!("the evaluator stopped answering two-point tests"))?;
        Ok(verdicts
            .iter()
            .map(|verdict| *verdict == Straddle::Holds)
            .collect())
    };

    fill(
        &mut known,
        None,
        &axis_1,
        &axis_2,
        true,
        evaluator,
        &mut evaluations,
        &mut log,
    )?;
    loop {
        let tables_now = known.tables_at(&axis_1, &axis_2)?;
        let pending: Vec<(Spot, Point)> = spots(&axis_1, &axis_2, geometric_2)
            .into_iter()
            .filter(|(spot, _)| !decided.contains_key(spot))
            .collect();
        if pending.is_empty() {
            break;
        }
        let value = f64::from_bits;

        // BORDER INTERVALS FIRST
        // A missed border interval asks for a value on its own axis, and a cell that such a value
        // splits is left to the next round, where its parts are checked instead.
        let (edges, cells): (Vec<(Spot, Point)>, Vec<(Spot, Point)>) = pending
            .iter()
            .partition(|(spot, _)| matches!(spot, Spot::Edge(..)));
        let edge_points: Vec<Point> = edges.iter().map(|(_, point)| *point).collect();
        let edge_holds = two_point(&tables_now, &edge_points)?;
        let mut wanted: Vec<(usize, f64)> = Vec::new();
        for ((spot, _), holds) in edges.iter().zip(&edge_holds) {
            decided.insert(*spot, *holds);
            if let (Spot::Edge(axis, _, low, high, _), false) = (spot, holds) {
                wanted.push((
                    *axis,
                    midpoint(value(*low), value(*high), *axis == 2 && geometric_2),
                ));
            }
        }
        let planned = {
            let (mut trial_1, mut trial_2, mut room_1, mut room_2) =
                (axis_1.clone(), axis_2.clone(), inserted_1, inserted_2);
            insert(
                &wanted,
                &mut trial_1,
                &mut trial_2,
                (&mut room_1, &mut room_2),
                &limits,
                &mut Vec::new(),
            );
            (trial_1, trial_2)
        };
        let split = |spot: &Spot| match spot.cell() {
            Some((low_1, high_1, low_2, high_2)) => {
                planned
                    .0
                    .iter()
                    .any(|x| *x > value(low_1) && *x < value(high_1))
                    || planned
                        .1
                        .iter()
                        .any(|x| *x > value(low_2) && *x < value(high_2))
            }
            None => false,
        };
        let (left, cells): (Vec<(Spot, Point)>, Vec<(Spot, Point)>) =
            cells.into_iter().partition(|(spot, _)| split(spot));

        // CELLS
        let cell_points: Vec<Point> = cells.iter().map(|(_, point)| *point).collect();
        let cell_holds = two_point(&tables_now, &cell_points)?;
        let mut missed = Vec::new();
        for ((spot, _), holds) in cells.iter().zip(&cell_holds) {
            decided.insert(*spot, *holds);
            if let (Some(cell), false) = (spot.cell(), holds) {
                if !missed.contains(&cell) {
                    missed.push(cell);
                }
            }
        }
        log.push(format!(
            "checked {} cell points and {} border points: {} cells and {} border points miss {:.2} ps; {} cell points left to the split that the border asks for",
            cells.len(),
            edges.len(),
            missed.len(),
            edge_holds.iter().filter(|holds| !**holds).count(),
            held * 1e12,
            left.len()
        ));

        // A missed cell's low edges tell which axis bends, at their quarter points and held to the
        // probe share as the cell's own are.
        let mut sides = Vec::new();
        for &(low_1, high_1, low_2, high_2) in &missed {
            for side in [Side::Low, Side::High] {
                sides.push((
                    quarter(value(low_1), value(high_1), side, false),
                    value(low_2),
                ));
                sides.push((
                    value(low_1),
                    quarter(value(low_2), value(high_2), side, geometric_2),
                ));
            }
        }
        let side_holds = two_point(&tables_now, &sides)?;
        for (&(low_1, high_1, low_2, high_2), holds) in missed.iter().zip(side_holds.chunks(4)) {
            let along_1 = !holds[0] || !holds[2];
            let along_2 = !holds[1] || !holds[3];
            if along_1 || !along_2 {
                wanted.push((1, midpoint(value(low_1), value(high_1), false)));
            }
            if along_2 || !along_1 {
                wanted.push((2, midpoint(value(low_2), value(high_2), geometric_2)));
            }
        }
        if wanted.is_empty() && left.is_empty() {
            break;
        }
        let previous = (axis_1.clone(), axis_2.clone());
        if !insert(
            &wanted,
            &mut axis_1,
            &mut axis_2,
            (&mut inserted_1, &mut inserted_2),
            &limits,
            &mut log,
        ) {
            break;
        }
        fill(
            &mut known,
            Some((&previous.0, &previous.1)),
            &axis_1,
            &axis_2,
            true,
            evaluator,
            &mut evaluations,
            &mut log,
        )?;
    }

    // THE CHECK OF THE FINAL GRID
    let tables_final = known.tables_at(&axis_1, &axis_2)?;
    let final_spots = spots(&axis_1, &axis_2, geometric_2);
    let misses: Vec<Point> = final_spots
        .iter()
        .filter(|(spot, _)| decided.get(spot) != Some(&true))
        .map(|(_, point)| *point)
        .collect();
    log.push(format!(
        "the final grid: {} check points, {} searched in full",
        final_spots.len(),
        misses.len()
    ));
    let guesses: Vec<Guess> = misses
        .iter()
        .map(|point| alone(&tables_final, *point))
        .collect();
    let direct = if misses.is_empty() {
        Vec::new()
    } else {
        evaluator.evaluate(&misses, &guesses)?
    };
    evaluations += misses.len();
    let mut worst = None;
    for (point, figures) in misses.iter().zip(&direct) {
        keep_worse(
            &mut worst,
            Miss {
                table: 0,
                x1: point.0,
                x2: point.1,
                direct: figures[0],
                interpolated: lookup(&tables_final, *point)[0],
                allowed: held,
            },
        );
    }

    let values = vec![axis_1
        .iter()
        .map(|&x1| {
            axis_2
                .iter()
                .map(|&x2| known.values[&key((x1, x2))][0])
                .collect()
        })
        .collect()];
    Ok(Refined {
        index_1: axis_1,
        index_2: axis_2,
        values,
        inserted_1,
        inserted_2,
        evaluations,
        worst_unseen: vec![worst],
        checked: final_spots.len(),
        searched: misses.len(),
        cost: Cost::default(),
        log,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    // Records what each evaluation was given, and answers from a table whose corners all differ.
    struct Recorder {
        given: std::cell::RefCell<Vec<Vec<(Point, Guess)>>>,
    }

    impl Evaluate for Recorder {
        fn evaluate(&self, points: &[Point], guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
            self.given.borrow_mut().push(
                points
                    .iter()
                    .copied()
                    .zip(guesses.iter().cloned())
                    .collect(),
            );
            Ok(points
                .iter()
                .map(|(x1, x2)| vec![10.0 + 2.0 * x1 + 3.0 * x2 + 0.5 * x1 * x1 + x1 * x2])
                .collect())
        }
    }

    // A round that inserts a row and a column: the points on the lines come first with the previous
    // grid's first and second order, then the crossing with the interpolations between its neighbours.
    #[test]
    fn a_staged_fill_gives_lines_first_and_crossings_after() {
        let recorder = Recorder {
            given: std::cell::RefCell::new(Vec::new()),
        };
        let table = |x1: f64, x2: f64| 10.0 + 2.0 * x1 + 3.0 * x2 + 0.5 * x1 * x1 + x1 * x2;
        let mut known = Known {
            tables: 1,
            values: BTreeMap::new(),
        };
        let mut evaluations = 0;
        let (before_1, before_2) = (vec![0.0, 2.0, 4.0], vec![0.0, 4.0]);
        fill(
            &mut known,
            None,
            &before_1,
            &before_2,
            true,
            &recorder,
            &mut evaluations,
            &mut Vec::new(),
        )
        .unwrap();
        assert!(recorder.given.borrow()[0]
            .iter()
            .all(|(_, guess)| *guess == Guess::Cold));
        let (axis_1, axis_2) = (vec![0.0, 1.0, 2.0, 4.0], vec![0.0, 2.0, 4.0]);
        fill(
            &mut known,
            Some((&before_1, &before_2)),
            &axis_1,
            &axis_2,
            true,
            &recorder,
            &mut evaluations,
            &mut Vec::new(),
        )
        .unwrap();
        assert_eq!(evaluations, 12);
        let given = recorder.given.borrow();
        assert_eq!(given.len(), 3);

        // (1, 0) lies on the inserted row: first order 13, second order 12.5, the table itself
        let (point, guess) = given[1]
            .iter()
            .find(|(point, _)| *point == (1.0, 0.0))
            .unwrap()
            .clone();
        assert_eq!(
            guess,
            Guess::OnLine {
                line: Line {
                    axis: 1,
                    value: point.0.to_bits()
                },
                linear: vec![13.0],
                higher: Some(vec![table(1.0, 0.0)])
            }
        );
        // (4, 2) lies on the inserted column, along a row of the previous grid
        let (_, guess) = given[1]
            .iter()
            .find(|(point, _)| *point == (4.0, 2.0))
            .unwrap()
            .clone();
        let Guess::OnLine { line, linear, .. } = guess else {
            panic!("{guess:?}")
        };
        assert_eq!(
            (line, linear),
            (
                Line {
                    axis: 2,
                    value: 2.0f64.to_bits()
                },
                vec![0.5 * (table(4.0, 0.0) + table(4.0, 4.0))]
            )
        );
        assert_eq!(given[1].len(), 5);

        // the crossing (1, 2), between (0, 2) and (2, 2) and between (1, 0) and (1, 4)
        assert_eq!(given[2].len(), 1);
        let along_1 = 0.5 * (table(0.0, 2.0) + table(2.0, 2.0));
        let along_2 = 0.5 * (table(1.0, 0.0) + table(1.0, 4.0));
        assert_eq!(
            given[2][0],
            (
                (1.0, 2.0),
                Guess::Between {
                    along_1: vec![along_1],
                    along_2: vec![along_2]
                }
            )
        );
    }

    use std::cell::Cell;

    struct Surface<F: Fn(f64, f64) -> f64> {
        function: F,
        calls: Cell<usize>,
    }

    impl<F: Fn(f64, f64) -> f64> Evaluate for Surface<F> {
        fn evaluate(&self, points: &[Point], _guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
            self.calls.set(self.calls.get() + points.len());
            Ok(points
                .iter()
                .map(|point| vec![(self.function)(point.0, point.1)])
                .collect())
        }
    }

    const LIMITS: Limits = Limits {
        inserts_1: 8,
        inserts_2: 8,
        unseen: 10,
        seed: 1,
        rounds: 0,
        probe_share: 0.5,
    };
    const BOUND: Bound = Bound {
        relative: 0.0,
        absolute: 3e-12,
    };

    #[test]
    fn plane_needs_no_insertion() {
        let surface = Surface {
            function: |x: f64, y: f64| 1e-10 + 2.0 * x + 3e-3 * y,
            calls: Cell::new(0),
        };
        let refined = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[0.01e-9, 0.5e-9, 1.5e-9],
            1,
            BOUND,
            LIMITS,
            false,
            &surface,
        )
        .unwrap();
        assert_eq!((refined.inserted_1, refined.inserted_2), (0, 0));
        assert!(refined.passes());
        assert_eq!(refined.evaluations, surface.calls.get());
    }

    // A 3 x 3 table with a 55 ps bend along the first axis, as the shipped GATE setup shows.
    fn bend(x: f64, _y: f64) -> f64 {
        let centre = 0.5e-9;
        100e-12 - 55e-12 * (1.0 - ((x - centre) / 1.0e-9).powi(2)).max(0.0)
    }

    #[test]
    fn bend_gains_points_on_its_own_axis_only() {
        let surface = Surface {
            function: bend,
            calls: Cell::new(0),
        };
        let refined = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[0.01e-9, 0.5e-9, 1.5e-9],
            1,
            BOUND,
            LIMITS,
            false,
            &surface,
        )
        .unwrap();
        assert!(refined.inserted_1 > 0);
        assert_eq!(refined.inserted_2, 0);
        assert!(refined.passes(), "{:?}", refined.worst_unseen);
    }

    #[test]
    fn bend_past_the_insertion_limit_is_a_listed_miss() {
        let surface = Surface {
            function: bend,
            calls: Cell::new(0),
        };
        let limits = Limits {
            inserts_1: 1,
            ..LIMITS
        };
        let refined = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[0.01e-9, 0.5e-9, 1.5e-9],
            1,
            BOUND,
            limits,
            false,
            &surface,
        )
        .unwrap();
        assert_eq!(refined.inserted_1, 1);
        assert!(!refined.passes());
        let miss = refined.worst_unseen[0].as_ref().unwrap();
        assert!(miss.error().abs() > 3e-12);
    }

    // The limit is a count: a checked table that needs exactly the limit passes, and with one value
    // fewer it is a miss that gives its worst error.
    #[test]
    fn index_limit_met_exactly_passes_and_one_short_misses() {
        let run = |limit: usize| {
            refine(
                &UNEQUAL_1,
                &UNEQUAL_2,
                1,
                BOUND,
                Limits {
                    inserts_1: limit,
                    inserts_2: 0,
                    ..LIMITS
                },
                false,
                &Boundary { function: bend },
            )
            .unwrap()
        };
        let needed = (0..=LIMITS.inserts_1)
            .find(|&limit| run(limit).passes())
            .expect("the bend fits within the test's limit");
        assert!(needed >= 2, "{needed}");
        let exact = run(needed);
        assert_eq!(exact.inserted_1, needed, "{:?}", exact.log);
        let short = run(needed - 1);
        assert!(
            !short.passes() && short.inserted_1 == needed - 1,
            "{:?}",
            short.log
        );
        assert!(short.worst_unseen[0].as_ref().unwrap().error().abs() > BOUND.absolute);
    }

    // A miss at the point (x, x).
    fn miss_at(x: f64, direct: f64, interpolated: f64, allowed: f64) -> Miss {
        Miss {
            table: 0,
            x1: x,
            x2: x,
            direct,
            interpolated,
            allowed,
        }
    }

    // Where the kept miss lies when `a` is found first and when `b` is.
    fn kept_in_either_order(a: &Miss, b: &Miss) -> (f64, f64) {
        let mut forward = None;
        keep_worse(&mut forward, a.clone());
        keep_worse(&mut forward, b.clone());
        let mut backward = None;
        keep_worse(&mut backward, b.clone());
        keep_worse(&mut backward, a.clone());
        (forward.unwrap().x1, backward.unwrap().x1)
    }

    #[test]
    fn worst_unseen_point_is_the_same_in_either_order() {
        let small = miss_at(1.0, 100e-12, 101e-12, 3e-12);
        let large = miss_at(2.0, 100e-12, 98e-12, 3e-12);
        assert_eq!(kept_in_either_order(&small, &large), (2.0, 2.0));
    }

    #[test]
    fn a_failed_comparison_is_kept_over_any_figure_in_either_order() {
        let large = miss_at(2.0, 100e-12, 90e-12, 3e-12);
        let failed = miss_at(3.0, f64::NAN, 90e-12, 3e-12);
        assert_eq!(kept_in_either_order(&large, &failed), (3.0, 3.0));
    }

    // A point 2.0 ps off against its 1.5 ps is a larger share of its bound than one 3.3 ps off against
    // 3 ps, so it is the table's worst whichever is found first.
    #[test]
    fn the_larger_share_of_its_own_bound_is_kept_in_either_order() {
        let tight = miss_at(2.0, 100e-12, 98e-12, 1.5e-12);
        let loose = miss_at(3.0, 100e-12, 96.7e-12, 3e-12);
        assert_eq!(kept_in_either_order(&tight, &loose), (2.0, 2.0));
    }

    #[test]
    fn bound_is_the_larger_of_share_and_floor() {
        let bound = Bound {
            relative: 0.05,
            absolute: 2e-12,
        };
        assert_eq!(bound.allowed(10e-12), 2e-12);
        assert!((bound.allowed(100e-12) - 5e-12).abs() < 1e-24);
        let just_past = Miss {
            table: 0,
            x1: 0.0,
            x2: 0.0,
            direct: 100e-12,
            interpolated: 105.001e-12,
            allowed: bound.allowed(100e-12),
        };
        assert!(just_past.ratio() > 1.0);
        let inside = Miss {
            interpolated: 104.999e-12,
            ..just_past
        };
        assert!(inside.ratio() <= 1.0);
    }

    // A kink between grid points that no cell centre sees: only the unseen points find it.
    fn kink(x: f64, _y: f64) -> f64 {
        100e-12 + 20e-12 * ((x - 0.13e-9).abs() / 0.1e-9).min(1.0)
    }

    #[test]
    fn miss_at_unseen_points_adds_points_and_draws_afresh() {
        let surface = Surface {
            function: kink,
            calls: Cell::new(0),
        };
        let once = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[1e-15],
            1,
            BOUND,
            Limits {
                inserts_1: 6,
                inserts_2: 0,
                unseen: 10,
                seed: 1,
                rounds: 0,
                probe_share: 0.5,
            },
            false,
            &surface,
        )
        .unwrap();
        let surface = Surface {
            function: kink,
            calls: Cell::new(0),
        };
        let rounds = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[1e-15],
            1,
            BOUND,
            Limits {
                inserts_1: 6,
                inserts_2: 0,
                unseen: 10,
                seed: 1,
                rounds: 3,
                probe_share: 0.5,
            },
            false,
            &surface,
        )
        .unwrap();
        assert!(!once.passes(), "{:?}", once.log);
        assert_eq!(once.index_1.len(), 3);
        assert!(
            rounds.log.iter().any(|line| line.starts_with("round 0")),
            "{:?}",
            rounds.log
        );
        assert!(rounds.index_1.len() > 3);
        assert!(rounds.passes(), "{:?}", rounds.worst_unseen);
    }

    #[test]
    fn unseen_points_repeat_and_stay_inside() {
        let first = unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 7, true);
        assert_eq!(
            first,
            unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 7, true)
        );
        assert!(first
            .iter()
            .all(|(x, y)| (1.0..=2.0).contains(x) && (0.5..=150.0).contains(y)));
        assert_ne!(
            first,
            unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 8, true)
        );
    }

    // A pass/fail boundary that answers two-point tests, as a constraint search does.
    struct Boundary<F: Fn(f64, f64) -> f64> {
        function: F,
    }

    impl<F: Fn(f64, f64) -> f64> Evaluate for Boundary<F> {
        fn evaluate(&self, points: &[Point], _guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
            Ok(points
                .iter()
                .map(|point| vec![(self.function)(point.0, point.1)])
                .collect())
        }

        fn straddle(&self, checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
            let verdicts = checks
                .iter()
                .map(|&(point, value, bound)| {
                    crate::measure::search::straddle(value, bound, |x| {
                        Ok(x >= (self.function)(point.0, point.1))
                    })
                })
                .collect::<Result<Vec<_>>>()?;
            Ok(Some(verdicts))
        }
    }

    const UNEQUAL_1: [f64; 5] = [0.01e-9, 0.05e-9, 0.3e-9, 0.4e-9, 1.5e-9];
    const UNEQUAL_2: [f64; 4] = [0.01e-9, 0.2e-9, 0.25e-9, 1.5e-9];

    #[test]
    fn two_quarter_points_inside_every_cell() {
        let found = spots(&UNEQUAL_1, &UNEQUAL_2, false);
        let points: Vec<Point> = found.iter().map(|(_, point)| *point).collect();
        let cells = (UNEQUAL_1.len() - 1) * (UNEQUAL_2.len() - 1);
        for (i, pair_1) in UNEQUAL_1.windows(2).enumerate() {
            for (j, pair_2) in UNEQUAL_2.windows(2).enumerate() {
                let inside = points[..2 * cells]
                    .iter()
                    .filter(|(x1, x2)| {
                        *x1 > pair_1[0] && *x1 < pair_1[1] && *x2 > pair_2[0] && *x2 < pair_2[1]
                    })
                    .count();
                assert_eq!(inside, 2, "cell {i}, {j}");
            }
        }

        // on the diagonal, a quarter of the way in from the low corner and from the high one, a
        // geometric second axis's taken on a log scale
        let near = |points: &[Point], x1: f64, x2: f64| {
            points
                .iter()
                .any(|point| (point.0 - x1).abs() < 1e-21 && (point.1 - x2).abs() < 1e-21)
        };
        let (low, high) = (&points[..cells], &points[cells..2 * cells]);
        assert!(near(low, 0.325e-9, 0.2125e-9) && near(high, 0.375e-9, 0.2375e-9));
        assert!(near(low, 0.675e-9, 0.5625e-9) && near(high, 1.225e-9, 1.1875e-9));
        let geometric: Vec<Point> = spots(&UNEQUAL_1, &UNEQUAL_2, true)
            .iter()
            .map(|(_, point)| *point)
            .collect();
        assert!(near(
            &geometric[..cells],
            0.325e-9,
            0.2e-9_f64 * 1.25_f64.powf(0.25)
        ));

        // the two quarter points of every interval on the first and last row and column
        let edges = &points[2 * cells..];
        assert_eq!(
            edges.len(),
            4 * (UNEQUAL_2.len() - 1) + 4 * (UNEQUAL_1.len() - 1)
        );
        let has = |x1: f64, x2: f64| {
            edges
                .iter()
                .any(|point| (point.0 - x1).abs() < 1e-21 && (point.1 - x2).abs() < 1e-21)
        };
        assert!(
            has(0.01e-9, 0.5625e-9)
                && has(1.5e-9, 1.1875e-9)
                && has(0.325e-9, 0.01e-9)
                && has(1.225e-9, 1.5e-9)
        );

        // a cell keeps its points when the grid gains a value elsewhere
        let mut wider = UNEQUAL_1.to_vec();
        wider.insert(3, 0.35e-9);
        let again = spots(&wider, &UNEQUAL_2, false);
        for (spot, point) in &found {
            if let Some((_, kept)) = again.iter().find(|(other, _)| other == spot) {
                assert_eq!(point, kept);
            }
        }
        assert_eq!(
            again
                .iter()
                .filter(|(spot, _)| found.iter().any(|(other, _)| other == spot))
                .count(),
            2 * (cells - 3) + 4 * (UNEQUAL_2.len() - 1) + 4 * (UNEQUAL_1.len() - 2)
        );

        // one column: the two quarter points of every interval
        let row = spots(&UNEQUAL_1, &[0.01e-9], false);
        assert_eq!(row.len(), 2 * (UNEQUAL_1.len() - 1));
        let row: Vec<Point> = row.iter().map(|(_, point)| *point).collect();
        assert!(near(&row, 0.02e-9, 0.01e-9) && near(&row, 0.04e-9, 0.01e-9));
    }

    // A bump that is zero on the grid lines of one cell and large inside it.
    fn bump(x: f64, low: f64, high: f64) -> f64 {
        if x <= low || x >= high {
            0.0
        } else {
            (std::f64::consts::PI * (x - low) / (high - low)).sin()
        }
    }

    const NO_INSERTS: Limits = Limits {
        inserts_1: 0,
        inserts_2: 0,
        unseen: 4,
        seed: 1,
        rounds: 0,
        probe_share: 0.5,
    };

    // A bend inside the cell 0.05-0.3 ns by 0.2-0.25 ns on a plane whose corners all differ: zero on the
    // cell's edges and `peak` above the plane at its centre, half of that at its quarter points, since
    // sin(pi/4) squared is a half.
    const BENT: (f64, f64, f64, f64) = (0.05e-9, 0.3e-9, 0.2e-9, 0.25e-9);

    fn plane(x: f64, y: f64) -> f64 {
        50e-12 + 20.0 * x + 10.0 * y
    }

    fn bent(peak: f64) -> impl Fn(f64, f64) -> f64 {
        move |x: f64, y: f64| plane(x, y) + peak * bump(x, BENT.0, BENT.1) * bump(y, BENT.2, BENT.3)
    }

    // The table refined with no room to insert fails, and its worst check point is the listed miss.
    fn listed_miss_with_no_room(surface: &dyn Evaluate) -> Miss {
        let stuck = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, surface).unwrap();
        assert!(!stuck.passes(), "{:?}", stuck.log);
        stuck.worst_unseen[0].clone().unwrap()
    }

    #[test]
    fn bend_peaking_at_the_centre_is_refined_at_its_quarter_points() {
        let function = bent(3.5e-12);
        let surface = Boundary {
            function: &function,
        };

        // the quarter points miss, so the cell gains values inside it and the refined table holds
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, LIMITS, false, &surface).unwrap();
        assert!(refined.passes(), "{:?}", refined.log);
        assert!(
            refined.index_1.iter().any(|x| *x > BENT.0 && *x < BENT.1)
                || refined.index_2.iter().any(|x| *x > BENT.2 && *x < BENT.3),
            "{:?}",
            refined.log
        );

        // with no room to insert, a quarter point on the cell's diagonal is the listed miss
        let miss = listed_miss_with_no_room(&surface);
        let quarters = [(0.1125e-9, 0.2125e-9), (0.2375e-9, 0.2375e-9)];
        assert!(
            quarters
                .iter()
                .any(|q| (miss.x1 - q.0).abs() < 1e-21 && (miss.x2 - q.1).abs() < 1e-21),
            "{miss:?}"
        );
        assert!((miss.error() + 1.75e-12).abs() < 1e-15, "{miss:?}");
        assert!((miss.allowed - 1.5e-12).abs() < 1e-18, "{miss:?}");
    }

    // A table refined with no room to insert holds or misses, and is searched in full only where it
    // misses.
    fn refined_with_no_room(
        index_1: &[f64],
        index_2: &[f64],
        function: &dyn Fn(f64, f64) -> f64,
        holds: bool,
    ) -> Refined {
        let surface = Boundary { function };
        let refined = refine(index_1, index_2, 1, BOUND, NO_INSERTS, false, &surface).unwrap();
        assert_eq!(refined.passes(), holds, "{:?}", refined.log);
        assert_eq!(refined.searched == 0, holds, "{:?}", refined.log);
        refined
    }

    // The quarter points hold half the bound: a bend that stands 1.4 ps off at them holds, and one
    // at 1.6 ps misses.
    #[test]
    fn bend_at_the_quarter_points_just_inside_half_the_bound_passes_and_just_past_it_misses() {
        for (at_quarter, holds) in [(1.4e-12, true), (1.6e-12, false)] {
            let function = bent(2.0 * at_quarter);
            refined_with_no_room(&UNEQUAL_1, &UNEQUAL_2, &function, holds);
        }
    }

    // A bend of one sign inside BENT that peaks at a fifth of the cell along axis 1 and at its middle
    // along axis 2, `peak` above the plane there and zero on the cell's edges.
    fn off_centre(peak: f64) -> impl Fn(f64, f64) -> f64 {
        let power = 0.5_f64.ln() / 0.2_f64.ln();
        move |x: f64, y: f64| {
            let plane = 50e-12 + 20.0 * x + 10.0 * y;
            let (s, t) = (
                (x - BENT.0) / (BENT.1 - BENT.0),
                (y - BENT.2) / (BENT.3 - BENT.2),
            );
            if !(s > 0.0 && s < 1.0 && t > 0.0 && t < 1.0) {
                return plane;
            }
            plane
                + peak
                    * (std::f64::consts::PI * s.powf(power)).sin()
                    * (std::f64::consts::PI * t).sin()
        }
    }

    // The largest interpolation error of a refined table over a 41 x 41 lattice of BENT.
    fn worst_in_bent(refined: &Refined, function: &dyn Fn(f64, f64) -> f64) -> f64 {
        let table = refined.table(0, "test").unwrap();
        let mut worst: f64 = 0.0;
        for i in 0..=40 {
            for j in 0..=40 {
                let x = BENT.0 + (BENT.1 - BENT.0) * i as f64 / 40.0;
                let y = BENT.2 + (BENT.3 - BENT.2) * j as f64 / 40.0;
                worst = worst.max((table.lookup(x, y) - function(x, y)).abs());
            }
        }
        worst
    }

    // 3.3 ps at its peak and about 2.3 ps at the low quarter point: the quarter points held to the
    // whole bound hold, and the cell keeps its grid with 3.3 ps inside it. Held to half the bound they
    // miss, and the refined table is within the bound all over the cell.
    #[test]
    fn bend_peaking_off_the_centre_is_bounded_by_half_the_bound_at_the_quarter_points() {
        let function = off_centre(3.3e-12);
        let low = (
            quarter(BENT.0, BENT.1, Side::Low, false),
            quarter(BENT.2, BENT.3, Side::Low, false),
        );
        let at_low = function(low.0, low.1) - plane(low.0, low.1);
        assert!(at_low > 1.5e-12 && at_low < 3e-12, "{at_low:e}");

        let surface = Boundary {
            function: &function,
        };
        let whole = Limits {
            probe_share: 1.0,
            ..LIMITS
        };
        let kept = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, whole, false, &surface).unwrap();
        assert!(kept.passes() && kept.index_1 == UNEQUAL_1 && kept.index_2 == UNEQUAL_2);
        assert!(worst_in_bent(&kept, &function) > 3.2e-12);

        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, LIMITS, false, &surface).unwrap();
        assert!(refined.passes(), "{:?}", refined.log);
        assert!(
            worst_in_bent(&refined, &function) <= 3e-12,
            "{:e}: {:?}",
            worst_in_bent(&refined, &function),
            refined.log
        );

        // with no room, the low quarter point is the listed miss, judged against half the bound
        let miss = listed_miss_with_no_room(&surface);
        assert_eq!((miss.x1, miss.x2), low);
        assert!((miss.allowed - 1.5e-12).abs() < 1e-18, "{miss:?}");
        assert!((miss.error() + at_low).abs() < 1e-15, "{miss:?}");
    }

    // A one-column table on the CLK slews of dlclkp_1's low pulse width at tt_025C_1v80.
    const PULSE_SLEWS: [f64; 6] = [10e-12, 500e-12, 750e-12, 1000e-12, 1250e-12, 1500e-12];
    const PULSE_COLUMN: [f64; 1] = [10e-12];

    // A width that rises slowly at small slews and faster above, the shape of that low pulse: its bend
    // changes sign near 120 ps, so the straight line from 10 to 500 ps runs 8.7 ps above it near 80 ps
    // and crosses it before the middle. Past 500 ps it is a straight line.
    fn sign_changing(x: f64, _y: f64) -> f64 {
        let softplus = |z: f64| z.max(0.0) + (-z.abs()).exp().ln_1p();
        let u = x * 1e12;
        (0.21 * u + 0.35 * 15.0 * softplus((u - 80.0) / 15.0)
            - 0.18 * 20.0 * softplus((u - 160.0) / 20.0))
            * 1e-12
    }

    // The largest interpolation error of a refined one-column table, every picosecond of its axis.
    fn worst_along(refined: &Refined, function: &dyn Fn(f64, f64) -> f64) -> f64 {
        let table = refined.table(0, "test").unwrap();
        let (first, last) = (
            refined.index_1[0],
            refined.index_1[refined.index_1.len() - 1],
        );
        let steps = ((last - first) / 1e-12).round() as usize;
        (0..=steps)
            .map(|step| first + step as f64 * 1e-12)
            .map(|x| (table.lookup(x, PULSE_COLUMN[0]) - function(x, PULSE_COLUMN[0])).abs())
            .fold(0.0, f64::max)
    }

    #[test]
    fn bend_changing_sign_inside_an_interval_is_caught_at_its_quarter_points() {
        let (low, high) = (PULSE_SLEWS[0], PULSE_SLEWS[1]);
        let error = |x: f64| {
            let line = sign_changing(low, 0.0)
                + (sign_changing(high, 0.0) - sign_changing(low, 0.0)) * (x - low) / (high - low);
            line - sign_changing(x, 0.0)
        };

        // the midpoint within half the bound, so a check of the midpoint alone keeps the interval,
        // while the line runs more than 8 ps off
        let middle = midpoint(low, high, false);
        assert!(error(middle).abs() < 1.5e-12, "{:e}", error(middle));
        let peak = (0..=490)
            .map(|step| error(low + step as f64 * 1e-12))
            .fold(0.0, f64::max);
        assert!(peak > 8e-12, "{peak:e}");

        let surface = Boundary {
            function: sign_changing,
        };
        let refined = refine(
            &PULSE_SLEWS,
            &PULSE_COLUMN,
            1,
            BOUND,
            LIMITS,
            false,
            &surface,
        )
        .unwrap();
        assert!(refined.passes(), "{:?}", refined.log);
        assert!(refined.index_1.len() > PULSE_SLEWS.len());
        let worst = worst_along(&refined, &sign_changing);
        assert!(worst <= 3e-12, "{worst:e}: {:?}", refined.log);

        // with no room, the low quarter point is the listed miss, judged against half the bound
        let stuck = refine(
            &PULSE_SLEWS,
            &PULSE_COLUMN,
            1,
            BOUND,
            NO_INSERTS,
            false,
            &surface,
        )
        .unwrap();
        assert!(!stuck.passes(), "{:?}", stuck.log);
        let miss = stuck.worst_unseen[0].clone().unwrap();
        let low_quarter = quarter(low, high, Side::Low, false);
        assert_eq!(miss.x1, low_quarter, "{miss:?}");
        assert!(
            (miss.error() - error(low_quarter)).abs() < 1e-15,
            "{miss:?}"
        );
        assert!((miss.allowed - 1.5e-12).abs() < 1e-18, "{miss:?}");
    }

    // A cubic bend along 10 to 500 ps that is zero at the middle, so that a midpoint alone would keep it
    // at any size: its quarter points at 1.4 ps hold half the bound and at 1.6 ps miss it.
    #[test]
    fn cubic_bend_at_the_quarter_points_just_inside_half_the_bound_passes_and_just_past_it_misses()
    {
        let (low, high) = (PULSE_SLEWS[0], PULSE_SLEWS[1]);
        for (at_quarter, holds) in [(1.4e-12, true), (1.6e-12, false)] {
            // t(1-t)(1-2t) is 3/32 at a quarter
            let function = move |x: f64, _y: f64| {
                let t = ((x - low) / (high - low)).clamp(0.0, 1.0);
                100e-12 + 0.4 * x + at_quarter * 32.0 / 3.0 * t * (1.0 - t) * (1.0 - 2.0 * t)
            };
            let refined = refined_with_no_room(&PULSE_SLEWS, &PULSE_COLUMN, &function, holds);
            assert!(worst_along(&refined, &function) < 4.0 / 3.0 * at_quarter);
        }
    }

    #[test]
    fn a_probe_share_outside_zero_to_one_is_refused() {
        let surface = Boundary {
            function: off_centre(3.3e-12),
        };
        for share in [0.0, 1.01, f64::NAN] {
            let limits = Limits {
                probe_share: share,
                ..LIMITS
            };
            let refused = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, limits, false, &surface);
            assert!(refused.is_err(), "{share}");
        }
        let one = Limits {
            probe_share: 1.0,
            ..LIMITS
        };
        assert!(refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, one, false, &surface).is_ok());
    }

    #[test]
    fn bend_inside_one_inner_cell_is_caught() {
        let plane = |x: f64, y: f64| 50e-12 + 20.0 * x + 10.0 * y;
        let surface = Boundary {
            function: move |x: f64, y: f64| {
                plane(x, y) + 200e-12 * bump(x, 0.05e-9, 0.3e-9) * bump(y, 0.2e-9, 0.25e-9)
            },
        };
        let refined = refine(
            &UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, &surface,
        )
        .unwrap();
        assert!(!refined.passes(), "{:?}", refined.log);
        let miss = refined.worst_unseen[0].clone().unwrap();
        assert!(
            miss.x1 > 0.05e-9 && miss.x1 < 0.3e-9 && miss.x2 > 0.2e-9 && miss.x2 < 0.25e-9,
            "{miss:?}"
        );
        assert_eq!(refined.checked, 2 * 12 + 2 * (6 + 8));
        assert!(refined.searched >= 1 && refined.searched < refined.checked);

        // the same table without the bump passes with no full search
        let flat = refine(
            &UNEQUAL_1,
            &UNEQUAL_2,
            1,
            BOUND,
            NO_INSERTS,
            false,
            &Boundary { function: plane },
        )
        .unwrap();
        assert!(flat.passes() && flat.searched == 0, "{:?}", flat.log);
    }

    #[test]
    fn bend_inside_one_edge_interval_is_caught() {
        // confined to a sliver along the first row, where only the border's quarter points look
        let sliver = 0.0005e-9;
        let surface = Boundary {
            function: move |x: f64, y: f64| {
                50e-12
                    + 20.0 * x
                    + 40e-12 * bump(y, 0.25e-9, 1.5e-9) * (1.0 - (x - 0.01e-9) / sliver).max(0.0)
            },
        };
        let refined = refine(
            &UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, &surface,
        )
        .unwrap();
        assert!(!refined.passes(), "{:?}", refined.log);
        let miss = refined.worst_unseen[0].clone().unwrap();
        assert!(
            miss.x1 == 0.01e-9
                && [Side::Low, Side::High]
                    .iter()
                    .any(|side| miss.x2 == quarter(0.25e-9, 1.5e-9, *side, false)),
            "{miss:?}"
        );
    }

    #[test]
    fn bend_along_the_border_gains_values_on_its_own_axis() {
        let sliver = 0.0005e-9;
        let surface = Boundary {
            function: move |x: f64, y: f64| {
                50e-12
                    + 20.0 * x
                    + 40e-12 * bump(y, 0.25e-9, 1.5e-9) * (1.0 - (x - 0.01e-9) / sliver).max(0.0)
            },
        };
        // The border probe sees it first; the sliver's steep side then draws values on axis 1 as well,
        // more than LIMITS allows, since its kink lies 0.5 ps past the first value of a 40 ps interval.
        let room = Limits {
            inserts_1: 12,
            ..LIMITS
        };
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, room, false, &surface).unwrap();
        let first = refined
            .log
            .iter()
            .find(|line| line.starts_with("inserted"))
            .unwrap();
        assert_eq!(first, "inserted 8.75e-10 on axis 2", "{:?}", refined.log);
        assert!(refined.passes(), "{:?}", refined.worst_unseen);
    }

    // Counts the points of each batch of two-point tests.
    struct Counted<F: Fn(f64, f64) -> f64> {
        function: F,
        batches: std::cell::RefCell<Vec<Vec<Point>>>,
    }

    impl<F: Fn(f64, f64) -> f64> Evaluate for Counted<F> {
        fn evaluate(&self, points: &[Point], _guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
            Ok(points
                .iter()
                .map(|point| vec![(self.function)(point.0, point.1)])
                .collect())
        }

        fn straddle(&self, checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
            if !checks.is_empty() {
                self.batches
                    .borrow_mut()
                    .push(checks.iter().map(|check| check.0).collect());
            }
            Boundary {
                function: &self.function,
            }
            .straddle(checks)
        }
    }

    // A bend along axis 2 that every row shows: the first row's border intervals miss and ask for
    // values on axis 2, so the cells those values split are never tested on the shipped grid, and every
    // cell of the final grid is.
    #[test]
    fn cells_the_border_splits_wait_for_their_parts() {
        let surface = Counted {
            function: |x: f64, y: f64| 50e-12 + 20.0 * x + 60e-12 * bump(y, 0.01e-9, 1.5e-9),
            batches: std::cell::RefCell::new(Vec::new()),
        };
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, LIMITS, false, &surface).unwrap();
        assert!(refined.passes(), "{:?}", refined.log);
        let batches = surface.batches.borrow();
        let edges = 4 * (UNEQUAL_2.len() - 1) + 4 * (UNEQUAL_1.len() - 1);
        assert_eq!(batches[0].len(), edges, "{:?}", refined.log);
        // The one border interval that misses first runs from 0.25 to 1.5 ns; its midpoint splits the
        // four cells of that column band, and the other eight are tested at their quarter points.
        assert_eq!(
            refined.log[1], "inserted 8.75e-10 on axis 2",
            "{:?}",
            refined.log
        );
        assert!(
            refined.log[0].ends_with("8 cell points left to the split that the border asks for"),
            "{:?}",
            refined.log
        );
        let first_cells: Vec<&Point> = batches[1]
            .iter()
            .filter(|point| !UNEQUAL_1.contains(&point.0) && !UNEQUAL_2.contains(&point.1))
            .collect();
        assert_eq!(first_cells.len(), 16);
        assert!(
            first_cells.iter().all(|point| point.1 < 0.25e-9),
            "{first_cells:?}"
        );
        assert_eq!(
            refined.checked,
            2 * (refined.index_1.len() - 1) * (refined.index_2.len() - 1)
                + 4 * (refined.index_1.len() - 1)
                + 4 * (refined.index_2.len() - 1)
        );
    }

    #[test]
    fn failed_evaluation_fails_the_table() {
        struct Broken;
        impl Evaluate for Broken {
            fn evaluate(&self, _points: &[Point], _guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
                bail!("transient failed")
            }
        }
        assert!(refine(&[0.0, 1.0], &[0.0, 1.0], 1, BOUND, LIMITS, false, &Broken).is_err());
    }
}

#[cfg(test)]
mod constraint_hand_check {
    use super::*;

    struct Fixed;

    // A pulse-width row whose true curve bends between its grid points.
    impl Evaluate for Fixed {
        fn evaluate(&self, points: &[Point], _guesses: &[Guess]) -> Result<Vec<Vec<f64>>> {
            Ok(points
                .iter()
                .map(|(x, _)| vec![100e-12 + 40e-12 * (x / 1e-9) - 30e-12 * (x / 1e-9).powi(2)])
                .collect())
        }
    }

    #[test]
    fn constraint_error_between_grid_points_matches_a_hand_calculation() {
        let limits = Limits {
            inserts_1: 0,
            inserts_2: 0,
            unseen: 4,
            seed: 3,
            rounds: 2,
            probe_share: 0.5,
        };
        let bound = Bound {
            relative: 0.0,
            absolute: 3e-12,
        };
        let refined = refine(
            &[0.01e-9, 0.5e-9, 1.5e-9],
            &[0.01e-9],
            1,
            bound,
            limits,
            false,
            &Fixed,
        )
        .unwrap();
        let miss = refined.worst_unseen[0].clone().unwrap();

        // By hand: the grid holds f(0.01) = 100.397, f(0.5) = 112.5 and f(1.5) = 92.5 ps; the line
        // between the last two at x gives 112.5 - 20 (x - 0.5), the curve gives 100 + 40 x - 30 x^2.
        let x = miss.x1 / 1e-9;
        let line = if x <= 0.5 {
            100.397 + (112.5 - 100.397) * (x - 0.01) / 0.49
        } else {
            112.5 - 20.0 * (x - 0.5)
        };
        let curve = 100.0 + 40.0 * x - 30.0 * x * x;
        assert!(
            (miss.interpolated * 1e12 - line).abs() < 1e-3,
            "{} against {line}",
            miss.interpolated * 1e12
        );
        assert!((miss.direct * 1e12 - curve).abs() < 1e-9);
        assert!((miss.error() * 1e12 - (line - curve)).abs() < 1e-3);
        assert_eq!(refined.passes(), (line - curve).abs() <= 3.0);
    }
}
