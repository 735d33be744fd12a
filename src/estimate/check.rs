use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Cell;
use crate::estimate::{arc_label, default_label, tested_points, CellEstimates, KINDS};
use crate::units::PS_IN_NS;

/// Share of the Monte Carlo sigma allowed as error.
pub const RELATIVE_LIMIT: f64 = 0.15;
/// Smallest allowed error, ps.
pub const FLOOR_PS: f64 = 0.3;

/// One written default arc, kind and tested point against Monte Carlo.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SigmaItem {
    pub cell: String,
    /// default arc, input->output
    pub arc: String,
    /// the simulated arc whose Monte Carlo sigma is largest, with its side state
    pub state: String,
    pub kind: String,
    /// slew ns, load pF
    pub point: (f64, f64),
    pub sigma_lib_ps: f64,
    pub sigma_mc_ps: f64,
    pub limit_ps: f64,
    pub error_ps: f64,
    pub pass: bool,
}

impl SigmaItem {
    /// One line for the console.
    pub fn describe(&self) -> String {
        format!(
            "{} {} at {}, {} at {} ns, {} pF: library {:.3} ps, Monte Carlo {:.3} ps, error {:.3} ps against {:.3} ps{}",
            self.cell,
            self.arc,
            self.state,
            self.kind,
            self.point.0,
            self.point.1,
            self.sigma_lib_ps,
            self.sigma_mc_ps,
            self.error_ps,
            self.limit_ps,
            if self.pass { "" } else { ", fails" }
        )
    }
}

pub fn limit_ps(sigma_mc_ps: f64) -> f64 {
    (RELATIVE_LIMIT * sigma_mc_ps).max(FLOOR_PS)
}

/// Checks the sigma tables of every written default arc at every tested point and kind
/// against the largest Monte Carlo sigma of its side states.
pub fn sigma_check(cell: &Cell, estimates: &CellEstimates) -> Result<Vec<SigmaItem>> {
    if estimates.cell != cell.name {
        bail!("estimates of {} given for cell {}", estimates.cell, cell.name);
    }
    if estimates.defaults.len() != cell.default_arcs.len() {
        bail!("{}: {} default arcs estimated for {}", cell.name, estimates.defaults.len(), cell.default_arcs.len());
    }
    if estimates.monte_carlo.len() != cell.arcs.len() {
        bail!("{}: Monte Carlo sigma of {} arcs for {}", cell.name, estimates.monte_carlo.len(), cell.arcs.len());
    }
    let points = tested_points(cell)?;
    if estimates.points != points {
        bail!("{}: estimated at points {:?}, the tested points are {:?}", cell.name, estimates.points, points);
    }
    if let Some(index) = estimates.monte_carlo.iter().position(|at_points| at_points.len() != points.len()) {
        bail!("{} arc {}: Monte Carlo sigma at {} of {} tested points", cell.name, arc_label(&cell.arcs[index]), estimates.monte_carlo[index].len(), points.len());
    }

    let mut items = Vec::new();
    for (default, tables) in cell.default_arcs.iter().zip(&estimates.defaults) {
        let label = default_label(default);
        if default.arcs.is_empty() {
            bail!("{} default arc {} has no simulated arcs", cell.name, label);
        }
        if let Some(index) = default.arcs.iter().find(|index| **index >= cell.arcs.len()) {
            bail!("{} default arc {} names arc {}", cell.name, label, index);
        }
        if tables.sigma.len() != KINDS.len() {
            bail!("{} default arc {} has {} sigma tables", cell.name, label, tables.sigma.len());
        }
        for (p, (slew, load)) in points.iter().enumerate() {
            for (k, kind) in KINDS.iter().enumerate() {
                // the side state with the largest Monte Carlo sigma
                let mut chosen = default.arcs[0];
                for index in &default.arcs {
                    let sigma = estimates.monte_carlo[*index][p][k];
                    if !sigma.is_finite() {
                        bail!("{} arc {}: Monte Carlo {} sigma is {}", cell.name, arc_label(&cell.arcs[*index]), kind, sigma);
                    }
                    if sigma > estimates.monte_carlo[chosen][p][k] {
                        chosen = *index;
                    }
                }

                let table = &tables.sigma[k];
                table.validate().with_context(|| format!("{} default arc {} sigma {}", cell.name, label, kind))?;
                let sigma_lib_ps = table.lookup(*slew, *load) / PS_IN_NS;
                let sigma_mc_ps = estimates.monte_carlo[chosen][p][k] / PS_IN_NS;
                let limit_ps = limit_ps(sigma_mc_ps);
                let error_ps = (sigma_lib_ps - sigma_mc_ps).abs();

                // a zero on either side means the shift sources did not act
                let pass = sigma_lib_ps != 0.0 && sigma_mc_ps != 0.0 && error_ps <= limit_ps;
                items.push(SigmaItem {
                    cell: cell.name.clone(),
                    arc: label.clone(),
                    state: arc_label(&cell.arcs[chosen]),
                    kind: kind.to_string(),
                    point: (*slew, *load),
                    sigma_lib_ps,
                    sigma_mc_ps,
                    limit_ps,
                    error_ps,
                    pass,
                });
            }
        }
    }
    Ok(items)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::estimate::TESTED_POINTS;
    use crate::estimate::{testing, ArcTables};
    use crate::table::Table;

    /// A plane in slew and load, ns, so a bilinear lookup is exact anywhere.
    fn plane(at_origin: f64, per_slew: f64, per_load: f64) -> Table {
        let slews = vec![0.1, 0.4];
        let loads = vec![0.01, 0.09];
        let values = slews.iter().map(|s| loads.iter().map(|l| at_origin + per_slew * s + per_load * l).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    fn flat(value_ps: f64) -> Table {
        plane(value_ps * PS_IN_NS, 0.0, 0.0)
    }

    /// Estimates of the made-up cell with every written sigma `lib_ps` and Monte Carlo
    /// sigma `mc_ps` on the A->Y states (B=0, B=1) and on B->Y.
    fn estimates(lib_ps: f64, mc_ps: [f64; 3]) -> (Cell, CellEstimates) {
        let cell = testing::cell();
        let tables = |value: f64| ArcTables { nominal: vec![flat(20.0); 4], sigma: vec![flat(value); 4] };
        let estimates = CellEstimates {
            cell: cell.name.clone(),
            arcs: vec![tables(lib_ps), tables(lib_ps), tables(lib_ps)],
            defaults: vec![tables(lib_ps), tables(lib_ps)],
            points: tested_points(&cell).unwrap(),
            monte_carlo: mc_ps.iter().map(|mc| vec![[mc * PS_IN_NS; 4]; TESTED_POINTS]).collect(),
            capacitance: Vec::new(),
        };
        (cell, estimates)
    }

    fn passes(lib_ps: f64, mc_ps: f64) -> bool {
        let (cell, estimates) = estimates(lib_ps, [mc_ps, mc_ps, mc_ps]);
        let items = sigma_check(&cell, &estimates).unwrap();
        assert_eq!(items.len(), 2 * TESTED_POINTS * 4);
        let verdict = items[0].pass;
        assert!(items.iter().all(|item| item.pass == verdict));
        verdict
    }

    #[test]
    fn relative_limit_on_a_large_sigma() {
        // 15% of 10 ps is 1.5 ps
        assert!(passes(11.49, 10.0));
        assert!(!passes(11.51, 10.0));
        assert!(passes(8.51, 10.0));
        assert!(!passes(8.49, 10.0));
    }

    #[test]
    fn floor_on_a_small_sigma() {
        // 15% of 1 ps is below the 0.3 ps floor
        assert!(passes(1.29, 1.0));
        assert!(!passes(1.31, 1.0));
        assert!(passes(0.71, 1.0));
        assert!(!passes(0.69, 1.0));
    }

    #[test]
    fn zero_sigma_fails_the_item() {
        assert!(!passes(0.0, 0.1));
        assert!(!passes(0.1, 0.0));
        assert!(!passes(0.0, 0.0));
    }

    #[test]
    fn description_names_the_item() {
        let (cell, estimates) = estimates(0.0, [1.0, 2.0, 1.0]);
        let text = sigma_check(&cell, &estimates).unwrap()[0].describe();
        assert!(text.contains("test_cell A->Y at A->Y (B=1), cell_rise") && text.contains("fails"), "{}", text);
    }

    #[test]
    fn largest_monte_carlo_state_is_checked_in_either_order() {
        // A->Y: the B=1 state is larger, then the B=0 state
        for (mc, state) in [([10.0, 12.0, 12.0], "A->Y (B=1)"), ([12.0, 10.0, 12.0], "A->Y (B=0)")] {
            let (cell, estimates) = estimates(12.0, mc);
            let items = sigma_check(&cell, &estimates).unwrap();
            let first = &items[0];
            assert_eq!(first.arc, "A->Y");
            assert_eq!(first.state, state);
            assert!((first.sigma_mc_ps - 12.0).abs() < 1e-9);
            assert!(first.pass);
        }

        // with the smaller state 11.6 ps would fail against 10 ps
        let (cell, estimates) = estimates(11.6, [10.0, 12.0, 11.6]);
        assert!(sigma_check(&cell, &estimates).unwrap().iter().all(|item| item.pass));
    }

    #[test]
    fn lookup_is_at_the_tested_point() {
        let (cell, mut estimates) = estimates(1.0, [1.0, 1.0, 1.0]);
        let sigma = plane(2e-3, 4e-3, 50e-3);
        estimates.defaults[1].sigma = vec![sigma.clone(); 4];
        let points = estimates.points.clone();
        for (p, (slew, load)) in points.iter().enumerate() {
            let expected_ps = (2e-3 + 4e-3 * slew + 50e-3 * load) / PS_IN_NS;
            for k in 0..4 {
                estimates.monte_carlo[2][p][k] = expected_ps * PS_IN_NS;
            }
        }
        let items = sigma_check(&cell, &estimates).unwrap();
        let b_items: Vec<&SigmaItem> = items.iter().filter(|item| item.arc == "B->Y").collect();
        assert_eq!(b_items.len(), TESTED_POINTS * 4);
        for item in b_items {
            let expected_ps = (2e-3 + 4e-3 * item.point.0 + 50e-3 * item.point.1) / PS_IN_NS;
            assert!((item.sigma_lib_ps - expected_ps).abs() < 1e-9, "{:?}", item);
            assert!(item.error_ps < 1e-9 && item.pass);
            assert_eq!(item.limit_ps, FLOOR_PS.max(RELATIVE_LIMIT * item.sigma_mc_ps));
        }
    }

    #[test]
    fn inconsistent_estimates_fail() {
        let (cell, good) = estimates(1.0, [1.0, 1.0, 1.0]);
        assert!(sigma_check(&cell, &good).is_ok());

        let mut broken = good.clone();
        broken.defaults.pop();
        assert!(sigma_check(&cell, &broken).is_err());

        let mut broken = good.clone();
        broken.monte_carlo[1].pop();
        assert!(sigma_check(&cell, &broken).is_err());

        let mut broken = good.clone();
        broken.points[1].0 *= 1.01;
        assert!(sigma_check(&cell, &broken).is_err());

        let mut broken = good.clone();
        broken.monte_carlo[0][0][2] = f64::NAN;
        assert!(sigma_check(&cell, &broken).is_err());

        let mut broken = good.clone();
        broken.defaults[0].sigma[3].values[0][0] = f64::INFINITY;
        assert!(sigma_check(&cell, &broken).is_err());

        let mut broken = good;
        broken.cell = "other".to_string();
        assert!(sigma_check(&cell, &broken).is_err());
    }
}
