use super::ast::{format_number, Group, Value};
use anyhow::{anyhow, bail, Result};

// Shapes, all in the library's units:
//   scalar: index_1 and index_2 empty, values = [[v]]
//   1-D:    index_2 empty, values[i1] = [v] (one row of one column per index_1 entry)
//   2-D:    values[i1][i2]
// Axes are in the order the table gives them; which quantity each axis is comes from the
// template's variable_1 and variable_2 (see views::template_variables).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new_scalar(template: &str, value: f64) -> Result<Table> {
        let table = Table {
            template: template.to_string(),
            index_1: Vec::new(),
            index_2: Vec::new(),
            values: vec![vec![value]],
        };
        table.validate()?;
        Ok(table)
    }

    pub fn new_1d(template: &str, index_1: Vec<f64>, values: Vec<f64>) -> Result<Table> {
        let values = values.into_iter().map(|v| vec![v]).collect();
        let table = Table {
            template: template.to_string(),
            index_1,
            index_2: Vec::new(),
            values,
        };
        table.validate()?;
        Ok(table)
    }

    pub fn new_2d(
        template: &str,
        index_1: Vec<f64>,
        index_2: Vec<f64>,
        values: Vec<Vec<f64>>,
    ) -> Result<Table> {
        if index_2.is_empty() {
            bail!("a 2-D table needs index_2");
        }
        let table = Table {
            template: template.to_string(),
            index_1,
            index_2,
            values,
        };
        table.validate()?;
        Ok(table)
    }

    pub fn is_scalar(&self) -> bool {
        self.index_1.is_empty()
    }

    pub fn is_2d(&self) -> bool {
        !self.index_2.is_empty()
    }

    pub fn validate(&self) -> Result<()> {
        if self.index_1.is_empty() && !self.index_2.is_empty() {
            bail!("index_2 without index_1");
        }
        check_index("index_1", &self.index_1)?;
        check_index("index_2", &self.index_2)?;
        let rows = self.index_1.len().max(1);
        let columns = self.index_2.len().max(1);
        if self.values.len() != rows {
            bail!(
                "values has {} rows, expected {rows} (one per index_1 entry)",
                self.values.len()
            );
        }
        for (row, line) in self.values.iter().enumerate() {
            if line.len() != columns {
                bail!(
                    "values row {} has {} numbers, expected {columns}",
                    row + 1,
                    line.len()
                );
            }
            if let Some(bad) = line.iter().find(|v| !v.is_finite()) {
                bail!("values row {} holds {bad}", row + 1);
            }
        }
        Ok(())
    }

    // A table group carrying its own index_1/index_2; a scalar needs none.
    pub fn from_group(group: &Group) -> Result<Table> {
        Table::read(group, None)
    }

    // A missing index_1/index_2 is taken from the named template in `library`.
    pub fn from_group_with_templates(group: &Group, library: &Group) -> Result<Table> {
        Table::read(group, Some(library))
    }

    fn read(group: &Group, library: Option<&Group>) -> Result<Table> {
        let at = || format!("{} on line {}", group.title(), group.line);
        let template = group.name().unwrap_or("").to_string();
        let template_group = match library {
            Some(library) if template != "scalar" => find_template(library, &template, &group.kind),
            _ => None,
        };
        let index = |name: &str| -> Result<Vec<f64>> {
            let own = group.complex(name);
            let args = own.or_else(|| template_group.and_then(|t| t.complex(name)));
            match args {
                Some(args) => numbers(args).map_err(|e| anyhow!("{}: {name}: {e}", at())),
                None => Ok(Vec::new()),
            }
        };
        let index_1 = index("index_1")?;
        let index_2 = index("index_2")?;
        if group.complex("index_3").is_some()
            || template_group.is_some_and(|t| t.complex("index_3").is_some())
        {
            bail!("{}: 3-D tables are not supported", at());
        }
        // A template naming variable_2 makes the table 2-D even if the index lives elsewhere.
        if let Some(t) = template_group {
            if t.simple("variable_2").is_some() && index_2.is_empty() {
                bail!(
                    "{}: template '{template}' has variable_2 but no index_2 is given",
                    at()
                );
            }
        }
        if index_1.is_empty()
            && template != "scalar"
            && group
                .complex("values")
                .is_some_and(|v| numbers(v).map_or(true, |n| n.len() != 1))
        {
            let source = if library.is_some() {
                "nor in a template of that name"
            } else {
                "(no library given to find the template)"
            };
            bail!("{}: no index_1 in the group {source}", at());
        }
        let Some(rows) = group.complex("values") else {
            bail!("{}: no values", at())
        };
        let values = if index_2.is_empty() {
            // 1-D and scalar values may be one string or several; the count is what matters.
            let flat = numbers(rows).map_err(|e| anyhow!("{}: values: {e}", at()))?;
            let expected = index_1.len().max(1);
            if flat.len() != expected {
                bail!(
                    "{}: values holds {} numbers, index_1 has {}",
                    at(),
                    flat.len(),
                    expected
                );
            }
            flat.into_iter().map(|v| vec![v]).collect()
        } else {
            if rows.len() != index_1.len() {
                bail!(
                    "{}: values has {} rows, index_1 has {} entries",
                    at(),
                    rows.len(),
                    index_1.len()
                );
            }
            let mut values = Vec::with_capacity(rows.len());
            for (n, row) in rows.iter().enumerate() {
                let row = numbers(std::slice::from_ref(row))
                    .map_err(|e| anyhow!("{}: values row {}: {e}", at(), n + 1))?;
                if row.len() != index_2.len() {
                    bail!(
                        "{}: values row {} has {} numbers, index_2 has {}",
                        at(),
                        n + 1,
                        row.len(),
                        index_2.len()
                    );
                }
                values.push(row);
            }
            values
        };
        let table = Table {
            template,
            index_1,
            index_2,
            values,
        };
        table.validate().map_err(|e| anyhow!("{}: {e}", at()))?;
        Ok(table)
    }

    // Bilinear inside, linear extrapolation from the end interval outside, each axis on its
    // own; an axis of one entry is constant. This is OpenSTA's Table1/Table2::findValue.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        if self.index_1.is_empty() {
            return self.values[0][0];
        }
        if self.index_2.is_empty() {
            let column: Vec<f64> = self.values.iter().map(|row| row[0]).collect();
            return interpolate(&self.index_1, &column, x1);
        }
        let n1 = self.index_1.len();
        let n2 = self.index_2.len();
        if n1 == 1 {
            if n2 == 1 {
                return self.values[0][0];
            }
            return interpolate(&self.index_2, &self.values[0], x2);
        }
        if n2 == 1 {
            let column: Vec<f64> = self.values.iter().map(|row| row[0]).collect();
            return interpolate(&self.index_1, &column, x1);
        }
        let (i1, d1) = position(&self.index_1, x1);
        let (i2, d2) = position(&self.index_2, x2);
        let y00 = self.values[i1][i2];
        let y10 = self.values[i1 + 1][i2];
        let y11 = self.values[i1 + 1][i2 + 1];
        let y01 = self.values[i1][i2 + 1];
        (1.0 - d1) * (1.0 - d2) * y00
            + d1 * (1.0 - d2) * y10
            + d1 * d2 * y11
            + (1.0 - d1) * d2 * y01
    }

    // The group Liberty writes: kind (template) { index_1(...); index_2(...); values(...); }
    pub fn to_group(&self, kind: &str) -> Group {
        let mut group = Group::new(kind, vec![Value::Str(self.template.clone())]);
        if !self.index_1.is_empty() {
            group.push_complex("index_1", vec![Value::Str(join(&self.index_1))]);
        }
        if !self.index_2.is_empty() {
            group.push_complex("index_2", vec![Value::Str(join(&self.index_2))]);
            group.push_complex(
                "values",
                self.values
                    .iter()
                    .map(|row| Value::Str(join(row)))
                    .collect(),
            );
        } else {
            let column: Vec<f64> = self.values.iter().map(|row| row[0]).collect();
            group.push_complex("values", vec![Value::Str(join(&column))]);
        }
        group
    }
}

// The lower index of the interval used for x and the fraction along it (outside 0..1 when extrapolating).
fn position(axis: &[f64], x: f64) -> (usize, f64) {
    let n = axis.len();
    let lower = if x <= axis[0] {
        0
    } else if x >= axis[n - 1] {
        n - 2
    } else {
        axis.partition_point(|&a| a <= x) - 1
    };
    (lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower]))
}

fn interpolate(axis: &[f64], values: &[f64], x: f64) -> f64 {
    if axis.len() == 1 {
        return values[0];
    }
    let (i, d) = position(axis, x);
    (1.0 - d) * values[i] + d * values[i + 1]
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if let Some(bad) = index.iter().find(|v| !v.is_finite()) {
        bail!("{name} holds {bad}");
    }
    if let Some(at) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "{name} is not strictly increasing: entry {} is {} after {}",
            at + 2,
            index[at + 1],
            index[at]
        );
    }
    Ok(())
}

// Numbers from quoted or bare arguments, each holding numbers split by commas or blanks.
fn numbers(args: &[Value]) -> Result<Vec<f64>> {
    let mut out = Vec::new();
    for arg in args {
        for field in arg
            .as_str()
            .split(|c: char| c == ',' || c.is_ascii_whitespace())
            .filter(|f| !f.is_empty())
        {
            out.push(
                field
                    .parse::<f64>()
                    .map_err(|_| anyhow!("'{field}' is not a number"))?,
            );
        }
    }
    Ok(out)
}

fn join(numbers: &[f64]) -> String {
    numbers
        .iter()
        .map(|&v| format_number(v))
        .collect::<Vec<_>>()
        .join(", ")
}

// Power tables name power_lut_template, the others lu_table_template; any *_template is accepted.
fn find_template<'a>(library: &'a Group, name: &str, table_kind: &str) -> Option<&'a Group> {
    let preferred = if table_kind.ends_with("_power") {
        "power_lut_template"
    } else {
        "lu_table_template"
    };
    library.group_named(preferred, name).or_else(|| {
        library
            .items
            .iter()
            .filter_map(|item| match item {
                super::ast::Item::Group(g) if g.kind.ends_with("_template") => Some(g),
                _ => None,
            })
            .find(|g| g.names.iter().any(|n| n.as_str() == name))
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() < 1e-12,
            "got {actual}, expected {expected}"
        );
    }

    // Not a plane: the cross term is nonzero in every cell, so a wrong corner or weight shows.
    //            x2:  1     2     4
    //   x1 = 0.1:    1.0   2.0   5.0
    //   x1 = 0.2:    3.0   7.0  10.0
    //   x1 = 0.4:    4.0   9.0  20.0
    fn bent() -> Table {
        Table::new_2d(
            "t3",
            vec![0.1, 0.2, 0.4],
            vec![1.0, 2.0, 4.0],
            vec![
                vec![1.0, 2.0, 5.0],
                vec![3.0, 7.0, 10.0],
                vec![4.0, 9.0, 20.0],
            ],
        )
        .unwrap()
    }

    #[test]
    fn grid_points_are_exact() {
        let t = bent();
        for (i, &x1) in t.index_1.iter().enumerate() {
            for (j, &x2) in t.index_2.iter().enumerate() {
                close(t.lookup(x1, x2), t.values[i][j]);
            }
        }
    }

    #[test]
    fn bilinear_inside_first_cell() {
        // x1 = 0.15: d1 = (0.15-0.1)/(0.2-0.1) = 0.5; x2 = 1.25: d2 = (1.25-1)/(2-1) = 0.25
        // (1-.5)(1-.25)*1 + .5(1-.25)*3 + .5*.25*7 + (1-.5)*.25*2 = 0.375 + 1.125 + 0.875 + 0.25 = 2.625
        close(bent().lookup(0.15, 1.25), 2.625);
    }

    #[test]
    fn bilinear_in_last_interval_of_both_axes() {
        // x1 = 0.3: d1 = (0.3-0.2)/(0.4-0.2) = 0.5; x2 = 3: d2 = (3-2)/(4-2) = 0.5
        // corners y00 = 7, y10 = 9, y11 = 20, y01 = 10: 0.25 * (7 + 9 + 20 + 10) = 11.5
        close(bent().lookup(0.3, 3.0), 11.5);
    }

    #[test]
    fn extrapolates_past_each_end_of_each_axis() {
        let t = bent();
        // Below index_1: x1 = 0.05, d1 = (0.05-0.1)/(0.2-0.1) = -0.5; x2 = 3, d2 = (3-2)/(4-2) = 0.5
        // y00 = 2, y10 = 7, y11 = 10, y01 = 5
        // (1.5)(0.5)*2 + (-0.5)(0.5)*7 + (-0.5)(0.5)*10 + (1.5)(0.5)*5 = 1.5 - 1.75 - 2.5 + 3.75 = 1
        close(t.lookup(0.05, 3.0), 1.0);
        // Above index_1: x1 = 0.6, interval [0.2, 0.4], d1 = (0.6-0.2)/0.2 = 2; x2 = 1.5, d2 = 0.5 in [1, 2]
        // y00 = 3, y10 = 4, y11 = 9, y01 = 7
        // (1-2)(0.5)*3 + 2(0.5)*4 + 2(0.5)*9 + (1-2)(0.5)*7 = -1.5 + 4 + 9 - 3.5 = 8
        close(t.lookup(0.6, 1.5), 8.0);
        // Below index_2: x2 = 0.5, d2 = (0.5-1)/1 = -0.5; x1 = 0.15, d1 = 0.5 in [0.1, 0.2]
        // y00 = 1, y10 = 3, y11 = 7, y01 = 2
        // (0.5)(1.5)*1 + (0.5)(1.5)*3 + (0.5)(-0.5)*7 + (0.5)(-0.5)*2 = 0.75 + 2.25 - 1.75 - 0.5 = 0.75
        close(t.lookup(0.15, 0.5), 0.75);
        // Above index_2: x2 = 8, interval [2, 4], d2 = (8-2)/2 = 3; x1 = 0.3, d1 = 0.5 in [0.2, 0.4]
        // y00 = 7, y10 = 9, y11 = 20, y01 = 10
        // (0.5)(-2)*7 + (0.5)(-2)*9 + (0.5)(3)*20 + (0.5)(3)*10 = -7 - 9 + 30 + 15 = 29
        close(t.lookup(0.3, 8.0), 29.0);
        // Past both ends at once: x1 = 0.0 (d1 = -1 in [0.1, 0.2]), x2 = 0.0 (d2 = -1 in [1, 2])
        // (2)(2)*1 + (-1)(2)*3 + (-1)(-1)*7 + (2)(-1)*2 = 4 - 6 + 7 - 4 = 1
        close(t.lookup(0.0, 0.0), 1.0);
    }

    #[test]
    fn one_dimensional_lookup() {
        // index 1, 2, 4 with values 10, 30, 40 (slopes 20 then 5)
        let t = Table::new_1d("t1", vec![1.0, 2.0, 4.0], vec![10.0, 30.0, 40.0]).unwrap();
        close(t.lookup(1.5, 99.0), 20.0); // 10 + 0.5 * 20
        close(t.lookup(3.0, 0.0), 35.0); // last interval: 30 + 0.5 * 10
        close(t.lookup(0.0, 0.0), -10.0); // below: d = -1 in [1, 2]: 2*10 - 30
        close(t.lookup(6.0, 0.0), 50.0); // above: d = 2 in [2, 4]: -30 + 2*40
        close(t.lookup(4.0, 0.0), 40.0);
    }

    #[test]
    fn single_entry_axis_is_constant_along_it() {
        let t = Table::new_2d("t", vec![0.5], vec![1.0, 3.0], vec![vec![2.0, 6.0]]).unwrap();
        close(t.lookup(100.0, 2.0), 4.0);
        close(t.lookup(-1.0, 5.0), 10.0);
        let s = Table::new_scalar("scalar", 7.0).unwrap();
        close(s.lookup(1.0, 2.0), 7.0);
    }

    #[test]
    fn validation_rejects_bad_shapes() {
        assert!(Table::new_1d("t", vec![1.0, 1.0], vec![1.0, 2.0]).is_err());
        assert!(Table::new_1d("t", vec![2.0, 1.0], vec![1.0, 2.0]).is_err());
        assert!(Table::new_1d("t", vec![1.0, 2.0], vec![1.0]).is_err());
        let ragged = vec![vec![1.0, 2.0], vec![3.0]];
        let err = Table::new_2d("t", vec![1.0, 2.0], vec![1.0, 2.0], ragged).unwrap_err();
        assert!(err.to_string().contains("row 2"), "{err}");
        assert!(Table::new_2d("t", vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table::new_2d("t", vec![1.0], vec![1.0, f64::NAN], vec![vec![1.0, 2.0]]).is_err());
    }

    #[test]
    fn reads_groups_with_and_without_their_own_index() {
        let lib = parse(
            "library (l) {\n\
             lu_table_template (tpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;\n\
               index_1 (\"1, 2\"); index_2 (\"1, 2, 3\"); }\n\
             cell (c) { pin (Y) { timing () {\n\
               cell_rise (tpl) { index_2 (\"0.1, 0.2, 0.4\"); values (\"1, 2, 3\", \\\n \"4, 5, 6\"); }\n\
               cell_fall (tpl) { values (\"1, 2, 3\", \"4, 5\"); }\n\
               rise_power (scalar) { values (\"0.5\"); }\n\
             } } }\n}\n",
        )
        .unwrap();
        let timing = lib
            .groups("cell")
            .next()
            .unwrap()
            .groups("pin")
            .next()
            .unwrap()
            .groups("timing")
            .next()
            .unwrap();
        let rise = timing.groups("cell_rise").next().unwrap();
        let t = Table::from_group_with_templates(rise, &lib).unwrap();
        assert_eq!(t.index_1, vec![1.0, 2.0]);
        assert_eq!(t.index_2, vec![0.1, 0.2, 0.4]);
        assert_eq!(t.values[1], vec![4.0, 5.0, 6.0]);
        let err = Table::from_group(rise).unwrap_err().to_string();
        assert!(err.contains("line 5") && err.contains("index_1"), "{err}");
        let fall = timing.groups("cell_fall").next().unwrap();
        let err = Table::from_group_with_templates(fall, &lib)
            .unwrap_err()
            .to_string();
        assert!(err.contains("line 7") && err.contains("row 2"), "{err}");
        let power = timing.groups("rise_power").next().unwrap();
        assert_eq!(
            Table::from_group_with_templates(power, &lib)
                .unwrap()
                .lookup(3.0, 4.0),
            0.5
        );
    }

    #[test]
    fn non_numbers_are_named() {
        let g = parse("cell_rise (t) { index_1 (\"1, x2\"); values (\"1, 2\"); }").unwrap();
        let err = Table::from_group(&g).unwrap_err().to_string();
        assert!(err.contains("x2") && err.contains("line 1"), "{err}");
    }

    #[test]
    fn to_group_reads_back() {
        let t = bent();
        let g = t.to_group("cell_rise");
        assert_eq!(g.kind, "cell_rise");
        assert_eq!(g.complex("values").unwrap().len(), 3);
        assert_eq!(Table::from_group(&g).unwrap(), t);
        let one = Table::new_1d("t1", vec![1.0, 2.0], vec![3.0, 4.0]).unwrap();
        assert_eq!(
            one.to_group("rise_constraint").complex("values").unwrap(),
            &[Value::Str("3, 4".into())]
        );
        assert_eq!(
            Table::from_group(&one.to_group("rise_constraint")).unwrap(),
            one
        );
    }
}
