use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::units::significant;

/// A centre splits its cell when its sigma differs from the bilinear value of the
/// cell's corners by more than this share of the sigma bound.
pub const SPLIT_SHARE: f64 = 0.5;
/// Refinement rounds at most of a SigmaGrid, counted for each state on its own.
pub const ROUNDS_LIMIT: usize = 4;
/// Values a SigmaGrid adds to each axis at most, counted from the grid the state started from.
pub const VALUES_LIMIT: usize = 24;
/// Values the nominal rounds of one state add to each axis of a SigmaGrid at most.
pub const NOMINAL_VALUES_LIMIT: usize = 24;
/// The bound of a nominal value between entries, in ns: 5% of the value or 2 ps,
/// whichever is larger.
pub fn nominal_bound_ns(value_ns: f64) -> f64 {
    (0.05 * value_ns.abs()).max(2.0e-3)
}

/// Slew (ns) and load (pF) axes of one input's sigma and nominal tables.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn geometric_mean(a: f64, b: f64) -> f64 {
    (a * b).sqrt()
}

/// One third of the way from `low` to `high` in log coordinates.
pub fn log_third(low: f64, high: f64) -> f64 {
    (low.ln() + (high.ln() - low.ln()) / 3.0).exp()
}

fn check_axis(name: &str, values: &[f64]) -> Result<()> {
    if values.len() < 2 {
        bail!("the {} axis holds {} values, at least 2 are needed", name, values.len());
    }
    if let Some(value) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("the {} axis holds {}, every value must be positive", name, value);
    }
    if let Some(pair) = values.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("the {} axis is not strictly increasing ({} then {})", name, pair[0], pair[1]);
    }
    Ok(())
}

/// Corners of one grid cell: slews s0 < s1 and loads l0 < l1.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
pub struct GridCell {
    pub slews: [f64; 2],
    pub loads: [f64; 2],
}

impl GridCell {
    /// The geometric mean of the corners on each axis, to five significant digits so
    /// that a Liberty index holds it exactly once it becomes a grid value.
    pub fn centre(&self) -> (f64, f64) {
        (significant(geometric_mean(self.slews[0], self.slews[1]), 5), significant(geometric_mean(self.loads[0], self.loads[1]), 5))
    }

    /// The point the refinement never looks at: a third of the cell on both axes in log coordinates.
    pub fn unseen(&self) -> (f64, f64) {
        (log_third(self.slews[0], self.slews[1]), log_third(self.loads[0], self.loads[1]))
    }

    /// True when `other` lies within this cell, edges included.
    pub fn holds(&self, other: &GridCell) -> bool {
        self.slews[0] <= other.slews[0] && other.slews[1] <= self.slews[1] && self.loads[0] <= other.loads[0] && other.loads[1] <= self.loads[1]
    }

    /// Bilinear interpolation of corner values [[s0l0, s0l1], [s1l0, s1l1]] at (slew, load),
    /// linear in the index values as a Liberty reader interpolates.
    pub fn bilinear(&self, corners: [[f64; 2]; 2], slew: f64, load: f64) -> f64 {
        let x = (slew - self.slews[0]) / (self.slews[1] - self.slews[0]);
        let y = (load - self.loads[0]) / (self.loads[1] - self.loads[0]);
        let low = corners[0][0] + (corners[1][0] - corners[0][0]) * x;
        let high = corners[0][1] + (corners[1][1] - corners[0][1]) * x;
        low + (high - low) * y
    }
}

impl Grid {
    pub fn validate(&self) -> Result<()> {
        check_axis("slew", &self.slews)?;
        check_axis("load", &self.loads)
    }

    pub fn entries(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|slew| self.loads.iter().map(move |load| (*slew, *load))).collect()
    }

    pub fn cells(&self) -> Vec<GridCell> {
        let mut cells = Vec::new();
        for slews in self.slews.windows(2) {
            for loads in self.loads.windows(2) {
                cells.push(GridCell { slews: [slews[0], slews[1]], loads: [loads[0], loads[1]] });
            }
        }
        cells
    }

    /// The cell that holds a point, corners included.
    pub fn cell_of(&self, slew: f64, load: f64) -> Result<GridCell> {
        let interval = |axis: &[f64], value: f64| axis.windows(2).position(|pair| pair[0] <= value && value <= pair[1]);
        match (interval(&self.slews, slew), interval(&self.loads, load)) {
            (Some(i), Some(j)) => Ok(GridCell { slews: [self.slews[i], self.slews[i + 1]], loads: [self.loads[j], self.loads[j + 1]] }),
            _ => bail!("{} ns, {} pF lies outside the grid", slew, load),
        }
    }

    /// One unseen point in every cell.
    pub fn unseen_points(&self) -> Vec<(f64, f64)> {
        self.cells().iter().map(GridCell::unseen).collect()
    }

    /// The last-interval tested point: a third of the last interval on both axes.
    pub fn last_interval(&self) -> Result<(f64, f64)> {
        self.validate()?;
        let (s, l) = (&self.slews, &self.loads);
        let point = (log_third(s[s.len() - 2], s[s.len() - 1]), log_third(l[l.len() - 2], l[l.len() - 1]));
        if !(point.0 > s[s.len() - 2] && point.0 < s[s.len() - 1] && point.1 > l[l.len() - 2] && point.1 < l[l.len() - 1]) {
            bail!("the last-interval point {:?} does not lie inside the last interval of the sigma grid", point);
        }
        Ok(point)
    }

    /// True when the grid holds every value of `other` on both axes.
    pub fn holds(&self, other: &Grid) -> bool {
        other.slews.iter().all(|v| self.slews.contains(v)) && other.loads.iter().all(|v| self.loads.contains(v))
    }
}

/// The inside tested point: a third of the way from kit value m to m + 1 on each
/// axis in log coordinates, m = floor(k / 2) for k values.
pub fn inside_point(kit_slews: &[f64], kit_loads: &[f64]) -> Result<(f64, f64)> {
    check_axis("kit slew", kit_slews)?;
    check_axis("kit load", kit_loads)?;
    let third = |values: &[f64]| {
        let m = (values.len() / 2).min(values.len() - 2);
        log_third(values[m], values[m + 1])
    };
    Ok((third(kit_slews), third(kit_loads)))
}

/// Miss ratio of one centre for one arc and kind: the centre's sigma from a direct
/// sensitivity run against the bilinear sigma of the cell's corners
/// [[s0l0, s0l1], [s1l0, s1l1]], as a share of SPLIT_SHARE times the bound of the
/// centre's sigma. `bound` maps a sigma in ns to its bound in ns.
pub fn centre_miss(cell: &GridCell, corners: [[f64; 2]; 2], centre: f64, bound: impl Fn(f64) -> f64) -> f64 {
    let (slew, load) = cell.centre();
    (centre - cell.bilinear(corners, slew, load)).abs() / (SPLIT_SHARE * bound(centre))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bound(sigma: f64) -> f64 {
        (0.15 * sigma).max(0.3e-3)
    }

    #[test]
    fn points_of_the_x1_kit_index() {
        let slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
        let loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];
        let (slew, load) = inside_point(&slews, &loads).unwrap();
        // 0.3294 * (0.6408 / 0.3294)^(1/3) and 0.0648 * (0.108 / 0.0648)^(1/3)
        assert!((slew - 0.41120).abs() < 5e-5, "{}", slew);
        assert!((load - 0.076826).abs() < 5e-6, "{}", load);
        let mut written = Grid { slews: slews.to_vec(), loads: loads.to_vec() };
        written.loads.insert(1, 0.0048374);
        let (slew, load) = written.last_interval().unwrap();
        assert!((slew - 1.58736).abs() < 5e-5, "{}", slew);
        assert!((load - 0.21340).abs() < 5e-5, "{}", load);
    }

    #[test]
    fn inside_point_of_a_two_value_axis() {
        let (slew, _) = inside_point(&[0.1, 0.8], &[0.01, 0.02, 0.04]).unwrap();
        assert!((slew - 0.2).abs() < 1e-12);
        assert!(inside_point(&[0.1], &[0.01, 0.02]).is_err());
        assert!(inside_point(&[0.1, 0.1], &[0.01, 0.02]).is_err());
        assert!(inside_point(&[0.1, 0.2], &[0.0, 0.02]).is_err());
    }

    #[test]
    fn bilinear_of_a_cell_whose_corners_all_differ() {
        let cell = GridCell { slews: [1.0, 3.0], loads: [10.0, 20.0] };
        let corners = [[1.0, 2.0], [5.0, 11.0]];
        assert_eq!(cell.bilinear(corners, 1.0, 10.0), 1.0);
        assert_eq!(cell.bilinear(corners, 3.0, 20.0), 11.0);
        // x = 0.25, y = 0.7: low 2.0, high 4.25
        assert!((cell.bilinear(corners, 1.5, 17.0) - (2.0 + 2.25 * 0.7)).abs() < 1e-12);
    }

    /// A cell whose corners read a at 0.1 ns and 2a at 0.4 ns on both loads, with a
    /// valley at the centre. The centre slew, 0.2 ns, lies a third of the way, so the
    /// bilinear sigma there is a + (2a - a) / 3 = 4a / 3.
    fn valley(a: f64, centre: f64) -> f64 {
        let cell = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        centre_miss(&cell, [[a, a], [2.0 * a, 2.0 * a]], centre, bound)
    }

    #[test]
    fn valley_just_past_half_the_bound_splits_and_just_inside_does_not() {
        // centre 0.02 ps: the bound is the 0.3 ps floor and half of it 0.15 ps, so
        // 4a / 3 - 0.02 ps = 0.15 ps at a = 0.1275 ps
        assert!(valley(0.12752e-3, 0.02e-3) > 1.0);
        assert!(valley(0.12748e-3, 0.02e-3) < 1.0);
        // centre 4 ps: half the bound is 0.3 ps, so 4a / 3 = 4.3 ps at a = 3.225 ps
        assert!(valley(3.2252e-3, 4e-3) > 1.0);
        assert!(valley(3.2248e-3, 4e-3) < 1.0);
    }

    #[test]
    fn a_centre_on_the_bilinear_value_gives_no_miss() {
        let cell = GridCell { slews: [0.1, 0.4], loads: [0.01, 0.04] };
        let corners = [[1.0e-3, 1.2e-3], [1.4e-3, 1.9e-3]];
        let (slew, load) = cell.centre();
        assert!(centre_miss(&cell, corners, cell.bilinear(corners, slew, load), bound) < 1e-9);
    }

    #[test]
    fn cell_of_a_point() {
        let grid = Grid { slews: vec![0.02, 0.04, 0.08], loads: vec![0.001, 0.003, 0.009] };
        assert_eq!(grid.cell_of(0.03, 0.005).unwrap(), GridCell { slews: [0.02, 0.04], loads: [0.003, 0.009] });
        assert_eq!(grid.cell_of(0.08, 0.001).unwrap(), GridCell { slews: [0.04, 0.08], loads: [0.001, 0.003] });
        assert!(grid.cell_of(0.081, 0.002).is_err());
        assert!(grid.cell_of(0.03, 0.0009).is_err());
    }

    #[test]
    fn bad_grids_fail() {
        assert!(Grid { slews: vec![0.1], loads: vec![0.01, 0.02] }.validate().is_err());
        assert!(Grid { slews: vec![0.2, 0.1], loads: vec![0.01, 0.02] }.validate().is_err());
        assert!(Grid { slews: vec![0.1, 0.2], loads: vec![0.0, 0.02] }.validate().is_err());
        assert!(Grid { slews: vec![0.1, f64::NAN], loads: vec![0.01, 0.02] }.validate().is_err());
    }
}
