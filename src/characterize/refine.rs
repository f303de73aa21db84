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
        Table::new_2d(template, self.index_1.clone(), self.index_2.clone(), self.values[table].clone())
    }

    pub fn passes(&self) -> bool {
        self.worst_unseen.iter().flatten().all(|miss| miss.ratio() <= 1.0)
    }
}

pub type Point = (f64, f64);

// Points in, one figure a table out for each point; guesses are the current table's interpolation.
pub trait Evaluate {
    fn evaluate(&self, points: &[Point], guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>>;

    // A one-table evaluator whose figure is a pass/fail boundary can tell, in two transients, whether
    // the boundary at a point lies within a bound of a value: None where it can only measure.
    fn straddle(&self, _checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
        Ok(None)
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
                    .map(|&x1| index_2.iter().map(|&x2| self.values[&key((x1, x2))][table]).collect())
                    .collect();
                if index_2.len() == 1 {
                    Table::new_1d("refine", index_1.to_vec(), rows.iter().map(|row| row[0]).collect())
                } else {
                    Table::new_2d("refine", index_1.to_vec(), index_2.to_vec(), rows)
                }
            })
            .collect()
    }
}

// The largest miss over the tables at one point, as a share of its bound.
fn share(direct: &[f64], interpolated: &[f64], bound: Bound) -> f64 {
    direct.iter().zip(interpolated).map(|(direct, interpolated)| (interpolated - direct).abs() / bound.allowed(*direct)).fold(0.0, f64::max)
}

// A point on an inserted index value, where no whole rows surround it, takes the line through the two
// nearest known values of its row, else of its column.
fn line_guess(known: &Known, point: Point, axis_1: &[f64], axis_2: &[f64]) -> Option<Vec<f64>> {
    let row: Vec<(f64, &Vec<f64>)> = axis_2.iter().filter_map(|&x2| known.values.get(&key((point.0, x2))).map(|figures| (x2, figures))).collect();
    let column: Vec<(f64, &Vec<f64>)> = axis_1.iter().filter_map(|&x1| known.values.get(&key((x1, point.1))).map(|figures| (x1, figures))).collect();
    along(&row, point.1).or_else(|| along(&column, point.0))
}

// Known values in increasing x; inside them the bracketing pair, outside the two nearest.
fn along(known: &[(f64, &Vec<f64>)], x: f64) -> Option<Vec<f64>> {
    if known.len() < 2 {
        return None;
    }
    let upper = known.iter().position(|(at, _)| *at > x).unwrap_or(known.len()).clamp(1, known.len() - 1);
    let ((x0, y0), (x1, y1)) = (known[upper - 1], known[upper]);
    let share = (x - x0) / (x1 - x0);
    Some(y0.iter().zip(y1.iter()).map(|(a, b)| a + (b - a) * share).collect())
}

fn lookup(tables: &[Table], point: Point) -> Vec<f64> {
    tables.iter().map(|table| table.lookup(point.0, point.1)).collect()
}

fn midpoint(low: f64, high: f64, geometric: bool) -> f64 {
    if geometric && low > 0.0 {
        (low * high).sqrt()
    } else {
        0.5 * (low + high)
    }
}

// A small fixed-seed generator, so that unseen points repeat from run to run.
pub struct Lcg(u64);

impl Lcg {
    pub fn new(seed: u64) -> Lcg {
        Lcg(seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407))
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((self.0 >> 11) as f64) / ((1u64 << 53) as f64)
    }
}

pub fn unseen_points(index_1: &[f64], index_2: &[f64], count: usize, seed: u64, geometric_2: bool) -> Vec<Point> {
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

// The between-grid check of a constraint table: one point drawn inside every cell, off the grid on both
// axes, and the midpoint of every interval of the first and last row and column. A table of one column
// gets a drawn point and the midpoint of every interval.
pub fn check_points(index_1: &[f64], index_2: &[f64], seed: u64, geometric_2: bool) -> Vec<Point> {
    let mut random = Lcg::new(seed);
    let inside = |low: f64, high: f64, geometric: bool, draw: f64| -> f64 {
        let share = 0.05 + 0.9 * draw;
        if geometric && low > 0.0 {
            low * (high / low).powf(share)
        } else {
            low + (high - low) * share
        }
    };
    let mut points = Vec::new();
    if index_2.len() == 1 {
        for pair in index_1.windows(2) {
            points.push((inside(pair[0], pair[1], false, random.next()), index_2[0]));
        }
        for pair in index_1.windows(2) {
            points.push((midpoint(pair[0], pair[1], false), index_2[0]));
        }
        return points;
    }
    for pair_1 in index_1.windows(2) {
        for pair_2 in index_2.windows(2) {
            let x1 = inside(pair_1[0], pair_1[1], false, random.next());
            let x2 = inside(pair_2[0], pair_2[1], geometric_2, random.next());
            points.push((x1, x2));
        }
    }
    for x1 in [index_1[0], index_1[index_1.len() - 1]] {
        for pair in index_2.windows(2) {
            points.push((x1, midpoint(pair[0], pair[1], geometric_2)));
        }
    }
    for x2 in [index_2[0], index_2[index_2.len() - 1]] {
        for pair in index_1.windows(2) {
            points.push((midpoint(pair[0], pair[1], false), x2));
        }
    }
    points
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
    let mut axis_1: Vec<f64> = index_1.to_vec();
    let mut axis_2: Vec<f64> = index_2.to_vec();
    let mut known = Known { tables, values: BTreeMap::new() };
    let mut evaluations = 0;
    let mut log = Vec::new();
    let (mut inserted_1, mut inserted_2) = (0, 0);
    let mut checked: BTreeSet<(u64, u64, u64, u64)> = BTreeSet::new();
    let mut checked_edges: BTreeSet<(usize, u64, u64)> = BTreeSet::new();
    let half = Bound { relative: bound.relative * limits.probe_share, absolute: bound.absolute * limits.probe_share };
    let two_point = evaluator.straddle(&[])?.is_some();
    if two_point && (tables != 1 || bound.relative != 0.0) {
        bail!("two-point tests need one table and an absolute bound");
    }
    let (mut check_count, mut searched);

    let fill = |known: &mut Known, axis_1: &[f64], axis_2: &[f64], evaluations: &mut usize| -> Result<()> {
        let missing: Vec<Point> = axis_1
            .iter()
            .flat_map(|&x1| axis_2.iter().map(move |&x2| (x1, x2)))
            .filter(|point| !known.values.contains_key(&key(*point)))
            .collect();
        if missing.is_empty() {
            return Ok(());
        }
        let guesses: Vec<Option<Vec<f64>>> = if known.values.is_empty() {
            vec![None; missing.len()]
        } else {
            let tables = known.tables_at(&axis_1.iter().copied().filter(|x1| axis_2.iter().all(|x2| known.values.contains_key(&key((*x1, *x2))))).collect::<Vec<_>>(), axis_2);
            match tables {
                Ok(tables) => missing.iter().map(|point| Some(lookup(&tables, *point))).collect(),
                Err(_) => missing.iter().map(|point| line_guess(known, *point, axis_1, axis_2)).collect(),
            }
        };
        let figures = evaluator.evaluate(&missing, &guesses)?;
        *evaluations += missing.len();
        for (point, figure) in missing.iter().zip(figures) {
            if figure.len() != known.tables {
                bail!("an evaluation gave {} figures for {} tables", figure.len(), known.tables);
            }
            known.values.insert(key(*point), figure);
        }
        Ok(())
    };

    fill(&mut known, &axis_1, &axis_2, &mut evaluations)?;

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
            // Intervals that the two-point probes found missing, as (rank, axis, low, high).
            let mut failing_edges: Vec<(f64, usize, f64, f64)> = Vec::new();
            if failing.is_empty() {
                let mut cells = Vec::new();
                for pair_1 in axis_1.windows(2) {
                    for &(low_2, high_2) in &columns {
                        let id = (pair_1[0].to_bits(), pair_1[1].to_bits(), low_2.to_bits(), high_2.to_bits());
                        if checked.insert(id) {
                            cells.push((pair_1[0], pair_1[1], low_2, high_2));
                        }
                    }
                }

                // A bend along the table's border is seen by the midpoints of its edges, not by the
                // centres, so a two-point refinement probes those too.
                let mut border: Vec<(usize, f64, f64, Point)> = Vec::new();
                if two_point && axis_2.len() > 1 {
                    for x1 in [axis_1[0], axis_1[axis_1.len() - 1]] {
                        for pair in axis_2.windows(2) {
                            border.push((2, pair[0], pair[1], (x1, midpoint(pair[0], pair[1], geometric_2))));
                        }
                    }
                    for x2 in [axis_2[0], axis_2[axis_2.len() - 1]] {
                        for pair in axis_1.windows(2) {
                            border.push((1, pair[0], pair[1], (midpoint(pair[0], pair[1], false), x2)));
                        }
                    }
                    border.retain(|(axis, _, _, point)| checked_edges.insert((*axis, point.0.to_bits(), point.1.to_bits())));
                }
                if cells.is_empty() && border.is_empty() {
                    break;
                }
                let checked_cells = cells.len();
                let mut centres: Vec<Point> = cells.iter().map(|cell| (midpoint(cell.0, cell.1, false), midpoint(cell.2, cell.3, geometric_2))).collect();

                // A boundary within the probes' share of the bound needs no search. A probe that
                // misses is ranked by a second test at the whole bound, and a cell's edge midpoints
                // tell which axis bends, all by two-point tests.
                if two_point {
                    let probe = |points: &[Point], bound: f64| -> Result<Vec<bool>> {
                        if points.is_empty() {
                            return Ok(Vec::new());
                        }
                        let checks: Vec<(Point, f64, f64)> = points.iter().map(|point| (*point, lookup(&tables_now, *point)[0], bound)).collect();
                        let verdicts = evaluator.straddle(&checks)?.ok_or_else(|| anyhow::anyhow!("the evaluator stopped answering two-point tests"))?;
                        Ok(verdicts.iter().map(|verdict| *verdict != Straddle::Holds).collect())
                    };
                    let mut points = centres.clone();
                    points.extend(border.iter().map(|edge| edge.3));
                    let misses = probe(&points, half.absolute)?;
                    let missed: Vec<Point> = points.iter().zip(&misses).filter(|(_, miss)| **miss).map(|(point, _)| *point).collect();
                    let severe: BTreeSet<(u64, u64)> = missed.iter().zip(probe(&missed, bound.absolute)?).filter(|(_, miss)| *miss).map(|(point, _)| key(*point)).collect();
                    let rank = |point: Point| if severe.contains(&key(point)) { 3.0 } else { 2.0 };
                    let (centre_misses, border_misses) = misses.split_at(centres.len());
                    for (edge, _) in border.iter().zip(border_misses).filter(|(_, miss)| **miss) {
                        failing_edges.push((rank(edge.3), edge.0, edge.1, edge.2));
                    }
                    let cells_missed: Vec<(f64, f64, f64, f64)> = cells.iter().zip(centre_misses).filter(|(_, miss)| **miss).map(|(cell, _)| *cell).collect();
                    // A table of one column can only gain values on its first axis.
                    let one_column = axis_2.len() == 1;
                    let mut sides = Vec::new();
                    for cell in cells_missed.iter().filter(|_| !one_column) {
                        sides.push((midpoint(cell.0, cell.1, false), cell.2));
                        sides.push((cell.0, midpoint(cell.2, cell.3, geometric_2)));
                    }
                    let side_misses = probe(&sides, half.absolute)?;
                    for (number, cell) in cells_missed.iter().enumerate() {
                        let centre = (midpoint(cell.0, cell.1, false), midpoint(cell.2, cell.3, geometric_2));
                        let (along_1, along_2) = if one_column { (true, false) } else { (side_misses[2 * number], side_misses[2 * number + 1]) };
                        // A bend that neither edge sees lies inside the cell, so both axes gain a value.
                        if along_1 || !along_2 {
                            failing_edges.push((rank(centre), 1, cell.0, cell.1));
                        }
                        if along_2 || !along_1 {
                            failing_edges.push((rank(centre), 2, cell.2, cell.3));
                        }
                    }
                    log.push(format!("probed the centres of {} cells and {} border intervals: {} and {} miss {:.2} ps, {} of them {:.2} ps", checked_cells, border.len(), cells_missed.len(), border_misses.iter().filter(|miss| **miss).count(), half.absolute * 1e12, severe.len(), bound.absolute * 1e12));
                    if failing_edges.is_empty() {
                        break;
                    }
                    cells.clear();
                    centres.clear();
                }
                let guesses: Vec<Option<Vec<f64>>> = centres.iter().map(|point| Some(lookup(&tables_now, *point))).collect();
                let direct = if centres.is_empty() { Vec::new() } else { evaluator.evaluate(&centres, &guesses)? };
                evaluations += centres.len();
                for ((cell, centre), figures) in cells.iter().zip(&centres).zip(&direct) {
                    let interpolated = lookup(&tables_now, *centre);
                    let worst = share(figures, &interpolated, half);
                    if worst > 1.0 {
                        failing.push((worst, *cell));
                    }
                }
                if !two_point {
                    log.push(format!("checked {} midpoints, {} miss the probes' bound", checked_cells, failing.len()));
                    if failing.is_empty() {
                        break;
                    }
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
            let edge_guesses: Vec<Option<Vec<f64>>> = edges.iter().map(|point| Some(lookup(&tables_now, *point))).collect();
            let edge_direct = if edges.is_empty() { Vec::new() } else { evaluator.evaluate(&edges, &edge_guesses)? };
            evaluations += edges.len();
            let edge_ratio = |index: usize| -> f64 {
                share(&edge_direct[index], &lookup(&tables_now, edges[index]), half)
            };

            // Every insertion a miss asks for, largest miss first.
            let mut wanted: Vec<(f64, usize, f64)> = Vec::new();
            let stride = if axis_2.len() > 1 { 2 } else { 1 };
            for (number, (worst, cell)) in failing.iter().enumerate() {
                let ratio_1 = edge_ratio(number * stride);
                let ratio_2 = if stride == 2 { edge_ratio(number * stride + 1) } else { 0.0 };
                if ratio_1 >= ratio_2 || ratio_1 > 1.0 {
                    wanted.push((*worst, 1, midpoint(cell.0, cell.1, false)));
                }
                if stride == 2 && (ratio_2 > ratio_1 || ratio_2 > 1.0) {
                    wanted.push((*worst, 2, midpoint(cell.2, cell.3, geometric_2)));
                }
            }
            for (worst, axis, low, high) in &failing_edges {
                wanted.push((*worst, *axis, midpoint(*low, *high, *axis == 2 && geometric_2)));
            }
            wanted.sort_by(|a, b| b.0.total_cmp(&a.0));

            let mut added = false;
            for (_, axis, value) in wanted {
                let (values, inserted, limit) = if axis == 1 { (&mut axis_1, &mut inserted_1, limits.inserts_1) } else { (&mut axis_2, &mut inserted_2, limits.inserts_2) };
                if *inserted < limit && !values.iter().any(|x| *x == value) {
                    values.push(value);
                    values.sort_by(f64::total_cmp);
                    *inserted += 1;
                    added = true;
                    log.push(format!("inserted {value:e} on axis {axis}"));
                }
            }
            if !added {
                log.push("insertion limit reached".to_string());
                break;
            }
            fill(&mut known, &axis_1, &axis_2, &mut evaluations)?;
        }


        // UNSEEN POINTS, OR THE CHECK OF EVERY CELL
        let tables_final = known.tables_at(&axis_1, &axis_2)?;
        let drawn = if two_point { check_points(&axis_1, &axis_2, limits.seed + round as u64, geometric_2) } else { unseen_points(&axis_1, &axis_2, limits.unseen, limits.seed + round as u64, geometric_2) };
        check_count = drawn.len();
        let points: Vec<Point> = if two_point {
            let checks: Vec<(Point, f64, f64)> = drawn.iter().map(|point| (*point, lookup(&tables_final, *point)[0], bound.absolute)).collect();
            let verdicts = evaluator.straddle(&checks)?.ok_or_else(|| anyhow::anyhow!("the evaluator stopped answering two-point tests"))?;
            drawn.iter().zip(&verdicts).filter(|(_, verdict)| **verdict != Straddle::Holds).map(|(point, _)| *point).collect()
        } else {
            drawn
        };
        searched = points.len();
        log.push(format!("round {round}: {check_count} check points, {searched} searched in full"));
        let guesses: Vec<Option<Vec<f64>>> = points.iter().map(|point| Some(lookup(&tables_final, *point))).collect();
        let direct = if points.is_empty() { Vec::new() } else { evaluator.evaluate(&points, &guesses)? };
        evaluations += points.len();
        let mut worst_unseen: Vec<Option<Miss>> = vec![None; tables];
        for (point, figures) in points.iter().zip(&direct) {
            let interpolated = lookup(&tables_final, *point);
            for table in 0..tables {
                let miss = Miss { table, x1: point.0, x2: point.1, direct: figures[table], interpolated: interpolated[table], allowed: bound.allowed(figures[table]) };
                keep_worse(&mut worst_unseen[table], miss);
            }
        }


            // A miss at points the grid never saw adds an index value there, and fresh points are drawn.
            let cell_of = |axis: &[f64], x: f64| -> (f64, f64) {
                if axis.len() == 1 {
                    return (axis[0], axis[0]);
                }
                let upper = axis.partition_point(|value| *value < x).clamp(1, axis.len() - 1);
                (axis[upper - 1], axis[upper])
            };
            let mut missed: Vec<(f64, (f64, f64, f64, f64))> = Vec::new();
            for miss in worst_unseen.iter().flatten().filter(|miss| miss.ratio() > 1.0) {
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
        .map(|table| axis_1.iter().map(|&x1| axis_2.iter().map(|&x2| known.values[&key((x1, x2))][table]).collect()).collect())
        .collect();
    Ok(Refined { index_1: axis_1, index_2: axis_2, values, inserted_1, inserted_2, evaluations, worst_unseen, checked: check_count, searched, cost: Cost::default(), log })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inserted_points_take_the_line_of_their_row_or_column() {
        let mut known = Known { tables: 1, values: BTreeMap::new() };
        for (x1, x2, value) in [(1.0, 1.0, 10.0), (1.0, 3.0, 30.0), (1.0, 4.0, 50.0), (2.0, 1.0, 100.0), (4.0, 1.0, 160.0)] {
            known.values.insert(key((x1, x2)), vec![value]);
        }
        let (axis_1, axis_2) = ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]);
        // inside the row, past its last value, and down a column where the row has too few
        assert_eq!(line_guess(&known, (1.0, 2.0), &axis_1, &axis_2), Some(vec![20.0]));
        assert_eq!(line_guess(&known, (1.0, 5.0), &axis_1, &axis_2), Some(vec![70.0]));
        assert_eq!(line_guess(&known, (3.0, 1.0), &axis_1, &axis_2), Some(vec![130.0]));
        assert_eq!(line_guess(&known, (3.0, 2.0), &axis_1, &axis_2), None);
    }
    use std::cell::Cell;

    struct Surface<F: Fn(f64, f64) -> f64> {
        function: F,
        calls: Cell<usize>,
    }

    impl<F: Fn(f64, f64) -> f64> Evaluate for Surface<F> {
        fn evaluate(&self, points: &[Point], _guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
            self.calls.set(self.calls.get() + points.len());
            Ok(points.iter().map(|point| vec![(self.function)(point.0, point.1)]).collect())
        }
    }

    const LIMITS: Limits = Limits { inserts_1: 8, inserts_2: 8, unseen: 10, seed: 1, rounds: 0, probe_share: 0.5 };
    const BOUND: Bound = Bound { relative: 0.0, absolute: 3e-12 };

    #[test]
    fn plane_needs_no_insertion() {
        let surface = Surface { function: |x: f64, y: f64| 1e-10 + 2.0 * x + 3e-3 * y, calls: Cell::new(0) };
        let refined = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[0.01e-9, 0.5e-9, 1.5e-9], 1, BOUND, LIMITS, false, &surface).unwrap();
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
        let surface = Surface { function: bend, calls: Cell::new(0) };
        let refined = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[0.01e-9, 0.5e-9, 1.5e-9], 1, BOUND, LIMITS, false, &surface).unwrap();
        assert!(refined.inserted_1 > 0);
        assert_eq!(refined.inserted_2, 0);
        assert!(refined.passes(), "{:?}", refined.worst_unseen);
    }

    #[test]
    fn bend_past_the_insertion_limit_is_a_listed_miss() {
        let surface = Surface { function: bend, calls: Cell::new(0) };
        let limits = Limits { inserts_1: 1, ..LIMITS };
        let refined = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[0.01e-9, 0.5e-9, 1.5e-9], 1, BOUND, limits, false, &surface).unwrap();
        assert_eq!(refined.inserted_1, 1);
        assert!(!refined.passes());
        let miss = refined.worst_unseen[0].as_ref().unwrap();
        assert!(miss.error().abs() > 3e-12);
    }

    #[test]
    fn worst_unseen_point_is_the_same_in_either_order() {
        let small = Miss { table: 0, x1: 1.0, x2: 1.0, direct: 100e-12, interpolated: 101e-12, allowed: 3e-12 };
        let large = Miss { table: 0, x1: 2.0, x2: 2.0, direct: 100e-12, interpolated: 98e-12, allowed: 3e-12 };
        let mut forward = None;
        keep_worse(&mut forward, small.clone());
        keep_worse(&mut forward, large.clone());
        let mut backward = None;
        keep_worse(&mut backward, large);
        keep_worse(&mut backward, small);
        assert_eq!(forward.unwrap().x1, 2.0);
        assert_eq!(backward.unwrap().x1, 2.0);
    }

    #[test]
    fn a_failed_comparison_is_kept_over_any_figure_in_either_order() {
        let large = Miss { table: 0, x1: 2.0, x2: 2.0, direct: 100e-12, interpolated: 90e-12, allowed: 3e-12 };
        let failed = Miss { table: 0, x1: 3.0, x2: 3.0, direct: f64::NAN, interpolated: 90e-12, allowed: 3e-12 };
        let mut forward = None;
        keep_worse(&mut forward, large.clone());
        keep_worse(&mut forward, failed.clone());
        let mut backward = None;
        keep_worse(&mut backward, failed);
        keep_worse(&mut backward, large);
        assert_eq!(forward.unwrap().x1, 3.0);
        assert_eq!(backward.unwrap().x1, 3.0);
    }

    #[test]
    fn bound_is_the_larger_of_share_and_floor() {
        let bound = Bound { relative: 0.05, absolute: 2e-12 };
        assert_eq!(bound.allowed(10e-12), 2e-12);
        assert!((bound.allowed(100e-12) - 5e-12).abs() < 1e-24);
        let just_past = Miss { table: 0, x1: 0.0, x2: 0.0, direct: 100e-12, interpolated: 105.001e-12, allowed: bound.allowed(100e-12) };
        assert!(just_past.ratio() > 1.0);
        let inside = Miss { interpolated: 104.999e-12, ..just_past };
        assert!(inside.ratio() <= 1.0);
    }

    // A kink between grid points that no cell centre sees: only the unseen points find it.
    fn kink(x: f64, _y: f64) -> f64 {
        100e-12 + 20e-12 * ((x - 0.13e-9).abs() / 0.1e-9).min(1.0)
    }

    #[test]
    fn miss_at_unseen_points_adds_points_and_draws_afresh() {
        let surface = Surface { function: kink, calls: Cell::new(0) };
        let once = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[1e-15], 1, BOUND, Limits { inserts_1: 6, inserts_2: 0, unseen: 10, seed: 1, rounds: 0, probe_share: 0.5 }, false, &surface).unwrap();
        let surface = Surface { function: kink, calls: Cell::new(0) };
        let rounds = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[1e-15], 1, BOUND, Limits { inserts_1: 6, inserts_2: 0, unseen: 10, seed: 1, rounds: 3, probe_share: 0.5 }, false, &surface).unwrap();
        assert!(!once.passes(), "{:?}", once.log);
        assert_eq!(once.index_1.len(), 3);
        assert!(rounds.log.iter().any(|line| line.starts_with("round 0")), "{:?}", rounds.log);
        assert!(rounds.index_1.len() > 3);
        assert!(rounds.passes(), "{:?}", rounds.worst_unseen);
    }

    #[test]
    fn unseen_points_repeat_and_stay_inside() {
        let first = unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 7, true);
        assert_eq!(first, unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 7, true));
        assert!(first.iter().all(|(x, y)| (1.0..=2.0).contains(x) && (0.5..=150.0).contains(y)));
        assert_ne!(first, unseen_points(&[1.0, 2.0], &[0.5, 150.0], 10, 8, true));
    }

    // A pass/fail boundary that answers two-point tests, as a constraint search does.
    struct Boundary<F: Fn(f64, f64) -> f64> {
        function: F,
    }

    impl<F: Fn(f64, f64) -> f64> Evaluate for Boundary<F> {
        fn evaluate(&self, points: &[Point], _guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
            Ok(points.iter().map(|point| vec![(self.function)(point.0, point.1)]).collect())
        }

        fn straddle(&self, checks: &[(Point, f64, f64)]) -> Result<Option<Vec<Straddle>>> {
            let verdicts = checks.iter().map(|&(point, value, bound)| crate::measure::search::straddle(value, bound, |x| Ok(x >= (self.function)(point.0, point.1)))).collect::<Result<Vec<_>>>()?;
            Ok(Some(verdicts))
        }
    }

    const UNEQUAL_1: [f64; 5] = [0.01e-9, 0.05e-9, 0.3e-9, 0.4e-9, 1.5e-9];
    const UNEQUAL_2: [f64; 4] = [0.01e-9, 0.2e-9, 0.25e-9, 1.5e-9];

    #[test]
    fn one_check_point_inside_every_cell() {
        let points = check_points(&UNEQUAL_1, &UNEQUAL_2, 7, false);
        assert_eq!(points, check_points(&UNEQUAL_1, &UNEQUAL_2, 7, false));
        assert_ne!(points, check_points(&UNEQUAL_1, &UNEQUAL_2, 8, false));
        let cells = (UNEQUAL_1.len() - 1) * (UNEQUAL_2.len() - 1);
        for (i, pair_1) in UNEQUAL_1.windows(2).enumerate() {
            for (j, pair_2) in UNEQUAL_2.windows(2).enumerate() {
                let inside: Vec<&Point> = points[..cells].iter().filter(|(x1, x2)| *x1 > pair_1[0] && *x1 < pair_1[1] && *x2 > pair_2[0] && *x2 < pair_2[1]).collect();
                assert_eq!(inside.len(), 1, "cell {i}, {j}");
            }
        }
        assert!(points[..cells].iter().all(|(x1, x2)| !UNEQUAL_1.contains(x1) && !UNEQUAL_2.contains(x2)));

        // the midpoint of every interval on the first and last row and column
        let edges = &points[cells..];
        assert_eq!(edges.len(), 2 * (UNEQUAL_2.len() - 1) + 2 * (UNEQUAL_1.len() - 1));
        let has = |x1: f64, x2: f64| edges.iter().any(|point| (point.0 - x1).abs() < 1e-21 && (point.1 - x2).abs() < 1e-21);
        assert!(has(0.01e-9, 0.225e-9) && has(1.5e-9, 0.875e-9) && has(0.35e-9, 0.01e-9) && has(0.95e-9, 1.5e-9));

        // one column: a drawn point and the midpoint of every interval
        let row = check_points(&UNEQUAL_1, &[0.01e-9], 3, false);
        assert_eq!(row.len(), 2 * (UNEQUAL_1.len() - 1));
    }

    // A bump that is zero on the grid lines of one cell and large inside it.
    fn bump(x: f64, low: f64, high: f64) -> f64 {
        if x <= low || x >= high {
            0.0
        } else {
            (std::f64::consts::PI * (x - low) / (high - low)).sin()
        }
    }

    const NO_INSERTS: Limits = Limits { inserts_1: 0, inserts_2: 0, unseen: 4, seed: 1, rounds: 0, probe_share: 0.5 };

    #[test]
    fn bend_inside_one_inner_cell_is_caught() {
        let plane = |x: f64, y: f64| 50e-12 + 20.0 * x + 10.0 * y;
        let surface = Boundary { function: move |x: f64, y: f64| plane(x, y) + 200e-12 * bump(x, 0.05e-9, 0.3e-9) * bump(y, 0.2e-9, 0.25e-9) };
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, &surface).unwrap();
        assert!(!refined.passes(), "{:?}", refined.log);
        let miss = refined.worst_unseen[0].clone().unwrap();
        assert!(miss.x1 > 0.05e-9 && miss.x1 < 0.3e-9 && miss.x2 > 0.2e-9 && miss.x2 < 0.25e-9, "{miss:?}");
        assert_eq!(refined.checked, 12 + 6 + 8);
        assert!(refined.searched >= 1 && refined.searched < refined.checked);

        // the same table without the bump passes with no full search
        let flat = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, &Boundary { function: plane }).unwrap();
        assert!(flat.passes() && flat.searched == 0, "{:?}", flat.log);
    }

    #[test]
    fn bend_inside_one_edge_interval_is_caught() {
        // confined to a sliver along the first row, where only the edge midpoints look
        let sliver = 0.0005e-9;
        let surface = Boundary { function: move |x: f64, y: f64| 50e-12 + 20.0 * x + 40e-12 * bump(y, 0.25e-9, 1.5e-9) * (1.0 - (x - 0.01e-9) / sliver).max(0.0) };
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, NO_INSERTS, false, &surface).unwrap();
        assert!(!refined.passes(), "{:?}", refined.log);
        let miss = refined.worst_unseen[0].clone().unwrap();
        assert_eq!((miss.x1, miss.x2), (0.01e-9, 0.875e-9));
    }

    #[test]
    fn bend_along_the_border_gains_values_on_its_own_axis() {
        let sliver = 0.0005e-9;
        let surface = Boundary { function: move |x: f64, y: f64| 50e-12 + 20.0 * x + 40e-12 * bump(y, 0.25e-9, 1.5e-9) * (1.0 - (x - 0.01e-9) / sliver).max(0.0) };
        let refined = refine(&UNEQUAL_1, &UNEQUAL_2, 1, BOUND, LIMITS, false, &surface).unwrap();
        // The border probe sees it first; the sliver's steep side then draws values on axis 1 as well.
        let first = refined.log.iter().find(|line| line.starts_with("inserted")).unwrap();
        assert_eq!(first, "inserted 8.75e-10 on axis 2", "{:?}", refined.log);
        assert!(refined.passes(), "{:?}", refined.worst_unseen);
    }

    #[test]
    fn failed_evaluation_fails_the_table() {
        struct Broken;
        impl Evaluate for Broken {
            fn evaluate(&self, _points: &[Point], _guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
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
        fn evaluate(&self, points: &[Point], _guesses: &[Option<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
            Ok(points.iter().map(|(x, _)| vec![100e-12 + 40e-12 * (x / 1e-9) - 30e-12 * (x / 1e-9).powi(2)]).collect())
        }
    }

    #[test]
    fn constraint_error_between_grid_points_matches_a_hand_calculation() {
        let limits = Limits { inserts_1: 0, inserts_2: 0, unseen: 4, seed: 3, rounds: 2, probe_share: 0.5 };
        let bound = Bound { relative: 0.0, absolute: 3e-12 };
        let refined = refine(&[0.01e-9, 0.5e-9, 1.5e-9], &[0.01e-9], 1, bound, limits, false, &Fixed).unwrap();
        let miss = refined.worst_unseen[0].clone().unwrap();

        // By hand: the grid holds f(0.01) = 100.397, f(0.5) = 112.5 and f(1.5) = 92.5 ps; the line
        // between the last two at x gives 112.5 - 20 (x - 0.5), the curve gives 100 + 40 x - 30 x^2.
        let x = miss.x1 / 1e-9;
        let line = if x <= 0.5 { 100.397 + (112.5 - 100.397) * (x - 0.01) / 0.49 } else { 112.5 - 20.0 * (x - 0.5) };
        let curve = 100.0 + 40.0 * x - 30.0 * x * x;
        assert!((miss.interpolated * 1e12 - line).abs() < 1e-3, "{} against {line}", miss.interpolated * 1e12);
        assert!((miss.direct * 1e12 - curve).abs() < 1e-9);
        assert!((miss.error() * 1e12 - (line - curve)).abs() < 1e-3);
        assert_eq!(refined.passes(), (line - curve).abs() <= 3.0);
    }
}
