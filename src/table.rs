use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// A Liberty table: values[i][j] at index_1[i] (input slew) and index_2[j] (load).
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.is_empty() {
        bail!("table {} is empty", name);
    }
    if let Some(value) = axis.iter().find(|value| !value.is_finite()) {
        bail!("table {} holds {}", name, value);
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("table {} is not strictly increasing ({} then {})", name, pair[0], pair[1]);
    }
    Ok(())
}

/// Index of the interval used for `value`: the enclosing one inside the axis, the
/// edge interval outside it.
fn interval(axis: &[f64], value: f64) -> usize {
    let size = axis.len();
    if size <= 1 || value <= axis[0] {
        0
    } else if value >= axis[size - 1] {
        size - 2
    } else {
        axis.partition_point(|point| *point <= value) - 1
    }
}

/// Position of `value` in interval `index`, 0 at its lower end and 1 at its upper end.
fn fraction(axis: &[f64], index: usize, value: f64) -> f64 {
    if axis.len() == 1 {
        0.0
    } else {
        (value - axis[index]) / (axis[index + 1] - axis[index])
    }
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        let table = Table { index_1, index_2, values };
        table.validate()?;
        Ok(table)
    }

    /// Fails on empty or unordered axes, a wrong row or column count or a non-finite value.
    pub fn validate(&self) -> Result<()> {
        check_axis("index_1", &self.index_1)?;
        check_axis("index_2", &self.index_2)?;
        if self.values.len() != self.index_1.len() {
            bail!("table has {} rows for {} index_1 values", self.values.len(), self.index_1.len());
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                bail!("table row {} has {} values for {} index_2 values", i, row.len(), self.index_2.len());
            }
            if let Some((j, value)) = row.iter().enumerate().find(|(_, value)| !value.is_finite()) {
                bail!("table entry ({}, {}) is {}", i, j, value);
            }
        }
        Ok(())
    }

    pub fn same_axes(&self, other: &Table) -> bool {
        self.index_1 == other.index_1 && self.index_2 == other.index_2
    }

    /// Bilinear interpolation as OpenSTA reads a two-axis table: inside the grid on the
    /// enclosing cell, outside it by linear extrapolation of the edge interval. An axis
    /// of one value is constant along that axis.
    pub fn lookup(&self, x: f64, y: f64) -> f64 {
        let i = interval(&self.index_1, x);
        let j = interval(&self.index_2, y);
        let dx = fraction(&self.index_1, i, x);
        let dy = fraction(&self.index_2, j, y);
        let i1 = (i + 1).min(self.index_1.len() - 1);
        let j1 = (j + 1).min(self.index_2.len() - 1);
        let v = &self.values;
        (1.0 - dx) * (1.0 - dy) * v[i][j] + dx * (1.0 - dy) * v[i1][j] + dx * dy * v[i1][j1] + (1.0 - dx) * dy * v[i][j1]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * (1.0 + b.abs())
    }

    // 3 by 3, every corner of every cell different, and not a plane
    fn sample() -> Table {
        Table::new(
            vec![0.1, 0.3, 0.7],
            vec![1.0, 2.0, 6.0],
            vec![vec![10.0, 12.0, 20.0], vec![13.0, 16.0, 27.0], vec![19.0, 25.0, 41.0]],
        )
        .unwrap()
    }

    #[test]
    fn grid_points_return_their_value() {
        let table = sample();
        for (i, x) in table.index_1.iter().enumerate() {
            for (j, y) in table.index_2.iter().enumerate() {
                assert!(close(table.lookup(*x, *y), table.values[i][j]), "({}, {})", i, j);
            }
        }
    }

    #[test]
    fn inside_the_first_cell() {
        // x 0.15 is a quarter of 0.1..0.3, y 1.5 half of 1..2
        // 0.75*0.5*10 + 0.25*0.5*13 + 0.25*0.5*16 + 0.75*0.5*12 = 3.75 + 1.625 + 2.0 + 4.5
        assert!(close(sample().lookup(0.15, 1.5), 11.875));
    }

    #[test]
    fn last_interval_of_both_axes() {
        // x 0.6 is 0.75 of 0.3..0.7, y 5 is 0.75 of 2..6
        // 0.25*0.25*16 + 0.75*0.25*25 + 0.75*0.75*41 + 0.25*0.75*27 = 1 + 4.6875 + 23.0625 + 5.0625
        assert!(close(sample().lookup(0.6, 5.0), 33.8125));
    }

    #[test]
    fn beyond_both_upper_edges() {
        // x 0.9 is 1.5 of 0.3..0.7, y 8 is 1.5 of 2..6
        // (-0.5)(-0.5)*16 + 1.5*(-0.5)*25 + 1.5*1.5*41 + (-0.5)*1.5*27 = 4 - 18.75 + 92.25 - 20.25
        assert!(close(sample().lookup(0.9, 8.0), 57.25));
    }

    #[test]
    fn below_both_lower_edges() {
        // x 0.05 is -0.25 of 0.1..0.3, y 0.5 is -0.5 of 1..2
        // 1.25*1.5*10 + (-0.25)*1.5*13 + (-0.25)*(-0.5)*16 + 1.25*(-0.5)*12 = 18.75 - 4.875 + 2 - 7.5
        assert!(close(sample().lookup(0.05, 0.5), 8.375));
    }

    #[test]
    fn off_grid_on_one_axis_only() {
        // x on 0.3, y 8 is 1.5 of 2..6: 16 + 1.5 * (27 - 16)
        assert!(close(sample().lookup(0.3, 8.0), 32.5));
        // y on 1, x 0.05 is -0.25 of 0.1..0.3: 10 - 0.25 * (13 - 10)
        assert!(close(sample().lookup(0.05, 1.0), 9.25));
    }

    #[test]
    fn single_value_axes() {
        let row = Table::new(vec![0.2], vec![1.0, 3.0], vec![vec![4.0, 8.0]]).unwrap();
        assert!(close(row.lookup(9.0, 2.0), 6.0));
        assert!(close(row.lookup(9.0, 4.0), 10.0));
        let point = Table::new(vec![0.2], vec![1.0], vec![vec![4.0]]).unwrap();
        assert!(close(point.lookup(0.0, 0.0), 4.0));
    }

    #[test]
    fn malformed_tables_fail() {
        let rows = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], rows()).is_ok());
        assert!(Table::new(vec![], vec![1.0, 2.0], vec![]).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![], vec![vec![], vec![]]).is_err());
        assert!(Table::new(vec![0.2, 0.1], vec![1.0, 2.0], rows()).is_err());
        assert!(Table::new(vec![0.1, 0.1], vec![1.0, 2.0], rows()).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![2.0, 1.0], rows()).is_err());
        assert!(Table::new(vec![0.1, f64::NAN], vec![1.0, 2.0], rows()).is_err());
        assert!(Table::new(vec![0.1, 0.2, 0.3], vec![1.0, 2.0], rows()).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0, f64::INFINITY]]).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![f64::NAN, 4.0]]).is_err());
    }
}
