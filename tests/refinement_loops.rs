//! The two loops of the refinement that need ngspice, on small grids of sg13g2_inv_8
//! at the baseline state: the nominal refinement and the check of filled corners.

mod common;

use std::collections::BTreeMap;

use common::{state, Setup, INV};
use lavfwatch::estimate::grid::Grid;
use lavfwatch::estimate::refine::{check_filled_corners, entry_needs, nominal_grids, CellGrids, GridFile, InputGrid};
use lavfwatch::estimate::sigma_grid::{SigmaGrid, Source};
use lavfwatch::simulate::job::OutputEdge;
use lavfwatch::simulate::plan::Estimator;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-loops-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn one_input(sigma: SigmaGrid) -> GridFile {
    let inputs = BTreeMap::from([("A".to_string(), InputGrid { sigma, centres: Vec::new(), corners: Vec::new(), nominal_centres: Vec::new() })]);
    GridFile::from([(INV.to_string(), CellGrids { inputs, tested: Vec::new() })])
}

/// The first slew interval of the kit index, 0.0186 to 0.0966 ns, over the first two
/// load intervals: the delay is concave in slew there, so round 1 splits it at
/// 0.042388 ns, and the loop ends with every centre of the last round within half
/// the bound.
#[test]
fn the_nominal_refinement_splits_the_first_slew_interval_and_stops() {
    let dir = scratch("nominal");
    let setup = Setup::new(state("baseline"), &dir);
    let cell = setup.cell();
    let grid = Grid { slews: cell.slews[..2].to_vec(), loads: cell.loads[..3].to_vec() };
    let mut grids = one_input(SigmaGrid::new(grid).unwrap());
    let mut bench = setup.bench(&dir);
    bench.ensure("entries", &entry_needs(cell, "A", &grids[INV].inputs["A"].sigma, Estimator::Sensitivity).unwrap()).unwrap();
    nominal_grids(&mut bench, &setup.cells, &mut grids).unwrap();

    let input = &grids[INV].inputs["A"];
    input.sigma.validate().unwrap();
    assert!(input.sigma.grid.slews.contains(&0.042388), "{:?}", input.sigma.grid.slews);
    assert!(input.sigma.own_nominal_rounds() >= 1);
    let last = input.nominal_centres.iter().map(|record| record.round).max().unwrap();
    assert!(input.nominal_centres.iter().filter(|record| record.round == last).all(|record| record.ratio <= 1.0));
    assert!(input.nominal_centres.iter().any(|record| record.round == 1 && record.ratio > 1.0 && record.sides.is_some()));
    // every cell of the final grid has had its centre looked at
    for piece in input.sigma.grid.cells() {
        assert!(input.nominal_centres.iter().any(|record| (record.slew, record.load) == piece.centre()), "{:?}", piece);
    }
    // the new entries are filled for both edges
    for edge in OutputEdge::BOTH {
        assert!(matches!(input.sigma.source(edge, 0.042388, cell.loads[0]), Some(Source::Filled { .. })));
    }
    std::fs::remove_dir_all(&dir).ok();
}

/// A rise split of the first of two slew intervals leaves the far corner of the
/// second interval's half filled. The check runs the estimator there and either
/// keeps it within half the bound or simulates it, and ends with a record for every
/// filled corner left.
#[test]
fn the_check_of_filled_corners_records_every_corner_and_stops() {
    let dir = scratch("corners");
    let setup = Setup::new(state("baseline"), &dir);
    let cell = setup.cell();
    let grid = Grid { slews: cell.slews[3..6].to_vec(), loads: cell.loads[5..7].to_vec() };
    let first = grid.cells()[0];
    let mut sigma = SigmaGrid::new(grid).unwrap();
    sigma.round(|edge, piece| Ok(if edge == OutputEdge::Rise && *piece == first { 2.0 } else { 0.5 })).unwrap();
    let corners = sigma.filled_corners(OutputEdge::Rise);
    assert_eq!(corners.len(), 1, "{:?}", corners);
    let mut grids = one_input(sigma);
    let mut bench = setup.bench(&dir);
    bench.ensure("entries", &entry_needs(cell, "A", &grids[INV].inputs["A"].sigma, Estimator::Sensitivity).unwrap()).unwrap();
    check_filled_corners(&mut bench, &setup.cells, &mut grids).unwrap();

    let input = &grids[INV].inputs["A"];
    input.sigma.validate().unwrap();
    let record = input.corners.iter().find(|record| (record.slew, record.load) == corners[0]).expect("the corner was checked");
    eprintln!("corner {:?}: filled {:.4} ps, direct {:.4} ps, ratio {:.3}", corners[0], record.filled_ps, record.sigma_ps, record.ratio);
    assert!(record.sigma_ps > 0.0 && record.ratio >= 0.0);
    assert_eq!(record.simulated, record.ratio > 1.0);
    let source = input.sigma.source(OutputEdge::Rise, corners[0].0, corners[0].1).unwrap();
    assert_eq!(*source == Source::Simulated, record.simulated);
    for (slew, load) in input.sigma.filled_corners(OutputEdge::Rise) {
        assert!(input.corners.iter().any(|record| (record.slew, record.load) == (slew, load) && !record.simulated && record.ratio <= 1.0));
    }
    std::fs::remove_dir_all(&dir).ok();
}
