use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};

use crate::cells::Cell;
use crate::estimate::check::{self, Check, References, SigmaItem};
use crate::estimate::grid::inside_point;
use crate::estimate::refine::CellGrids;
use crate::estimate::estimators::{edge_sigma, point_sigma, Estimating};
use crate::estimate::{arc_label, default_label, monte_carlo, nominal, ArcTables, KINDS};
use crate::simulate::bench::Bench;
use crate::simulate::job::OutputEdge;
use crate::simulate::plan::{Estimator, Point, Store, What};

/// Gives every needed point off its final grid cell's corners the edges of those
/// corners, which must have been probed, so that only grid entries and centres take a
/// probe run.
pub fn edges_inside(bench: &mut Bench, cells: &BTreeMap<String, Cell>, grids: &BTreeMap<String, CellGrids>, needs: &[(Point, What)]) -> Result<()> {
    for (point, _) in needs {
        let input = &cells[&point.cell].arcs[point.arc].input;
        let grid = &grids[&point.cell].inputs[input].sigma.grid;
        if grid.slews.contains(&point.slew) && grid.loads.contains(&point.load) {
            continue;
        }
        let cell = grid.cell_of(point.slew, point.load).with_context(|| format!("{} input {}", point.cell, input))?;
        let corners = [(cell.slews[0], cell.loads[0]), (cell.slews[0], cell.loads[1]), (cell.slews[1], cell.loads[0]), (cell.slews[1], cell.loads[1])];
        if !bench.planner.edges_from_corners(&mut bench.store, point, &corners)? {
            bail!("{} arc {}: a corner of the cell around {} ns, {} pF has no probe", point.cell, point.arc, point.slew, point.load);
        }
    }
    Ok(())
}

fn arcs_of<'a>(cell: &'a Cell, input: &'a str) -> impl Iterator<Item = usize> + 'a {
    cell.arcs.iter().enumerate().filter(move |(_, arc)| arc.input == input).map(|(index, _)| index)
}

/// Runs of the unseen-point stage: the estimator's runs of an edge at the unseen point
/// of every piece of that edge, and every arc's runs of both edges at the inside and,
/// where the tested points are decided here, the last-interval point.
pub fn unseen_needs(cell: &Cell, grids: &CellGrids, decide_tested: bool, estimator: Estimator) -> Result<Vec<(Point, What)>> {
    let mut needs = Vec::new();
    let inside = inside_point(&cell.kit_slews, &cell.kit_loads).with_context(|| cell.name.clone())?;
    for (input, grid) in &grids.inputs {
        for edge in OutputEdge::BOTH {
            for (slew, load) in grid.sigma.unseen_points(edge) {
                needs.extend(arcs_of(cell, input).map(|arc| (Point::new(&cell.name, arc, slew, load), What::EdgeSigma(estimator, edge))));
            }
        }
        if decide_tested {
            let last = grid.sigma.grid.last_interval().with_context(|| format!("{} input {}", cell.name, input))?;
            for point in [inside, last] {
                needs.extend(arcs_of(cell, input).map(|arc| (Point::new(&cell.name, arc, point.0, point.1), What::Sigma(estimator))));
            }
        }
    }
    Ok(needs)
}

/// The direct sigma of one output edge of each side state at a point, in KINDS order;
/// the other edge's kinds are not a number and never read.
fn edge_references(store: &Store, how: Estimating, cell: &Cell, arcs: &[usize], point: (f64, f64), edge: OutputEdge) -> Result<References> {
    arcs.iter()
        .map(|arc| {
            let sigma = edge_sigma(store, how, cell, &Point::new(&cell.name, *arc, point.0, point.1), edge, false)?;
            let mut all = [f64::NAN; 4];
            for (slot, k) in edge.kinds().iter().enumerate() {
                all[*k] = sigma[slot];
            }
            Ok((*arc, all))
        })
        .collect()
}

/// Direct sigma of both edges of each side state at a point.
pub fn direct(store: &Store, how: Estimating, cell: &Cell, arcs: &[usize], point: (f64, f64)) -> Result<References> {
    arcs.iter().map(|arc| Ok((*arc, point_sigma(store, how, cell, &Point::new(&cell.name, *arc, point.0, point.1), false)?))).collect()
}

/// The unseen-point gate: every sigma table of every written arc at the unseen point
/// of every piece of its edge, against the direct sigma there.
pub fn unseen_items(store: &Store, how: Estimating, cell: &Cell, grids: &CellGrids, written: &[ArcTables]) -> Result<Vec<SigmaItem>> {
    let mut items = Vec::new();
    for (arc, tables) in cell.written_arcs().iter().zip(written) {
        let sigma = &grids.inputs.get(&arc.input).with_context(|| format!("{} input {} has no sigma grid", cell.name, arc.input))?.sigma;
        for edge in OutputEdge::BOTH {
            let points = sigma
                .unseen_points(edge)
                .into_iter()
                .map(|point| Ok((point, edge_references(store, how, cell, &arc.arcs, point, edge)?)))
                .collect::<Result<Vec<_>>>()?;
            items.extend(check::table_items(Check::Unseen, cell, &cell.written_label(arc), &arc.arcs, tables, &points, &edge.kinds())?);
        }
    }
    Ok(items)
}

/// The worst unseen point of each default arc, with the side state that gave its
/// reference: a tested point of that arc.
pub fn worst_unseen_points(cell: &Cell, grids: &CellGrids, items: &[SigmaItem]) -> Result<Vec<((f64, f64), usize)>> {
    let mut worst = Vec::new();
    for default in &cell.default_arcs {
        let grid = &grids.inputs[&default.input].sigma.grid;
        let last = grid.last_interval().with_context(|| format!("{} input {}", cell.name, default.input))?;
        let labels: Vec<String> =
            cell.written_arcs().iter().filter(|arc| arc.input == default.input && arc.output == default.output).map(|arc| cell.written_label(arc)).collect();
        let item = check::worst_unseen(items, &labels, &[last])?;
        let state = cell
            .arcs
            .iter()
            .position(|arc| arc_label(arc) == item.state)
            .with_context(|| format!("{}: the worst unseen item names state {}, not an arc", cell.name, item.state))?;
        worst.push((item.point, state));
    }
    Ok(worst)
}

/// Runs of both edges of every side state of each default arc at its worst unseen
/// point, where the tested points are decided.
pub fn worst_unseen_needs(cell: &Cell, worst: &[((f64, f64), usize)], estimator: Estimator) -> Vec<(Point, What)> {
    let mut needs = Vec::new();
    for (default, (point, _)) in cell.default_arcs.iter().zip(worst) {
        needs.extend(default.arcs.iter().map(|arc| (Point::new(&cell.name, *arc, point.0, point.1), What::Sigma(estimator))));
    }
    needs
}

/// Tested points of each simulated arc: five on the worst side state of each input
/// and the inside point on the others, and at each of the five the states that set
/// the default's largest sigma and the state of the worst unseen item.
pub fn decide_tested(store: &Store, how: Estimating, cell: &Cell, grids: &CellGrids, worst: &[((f64, f64), usize)]) -> Result<Vec<Vec<(f64, f64)>>> {
    let inside = inside_point(&cell.kit_slews, &cell.kit_loads).with_context(|| cell.name.clone())?;
    let mut points = vec![Vec::new(); cell.arcs.len()];
    for (default, (worst_unseen, unseen_state)) in cell.default_arcs.iter().zip(worst) {
        let worst_state = check::worst_side_state(default, |arc| {
            let at = nominal(store, cell, &Point::new(&cell.name, arc, inside.0, inside.1))?;
            Ok([at[0], at[1]])
        })?;
        let grid = &grids.inputs[&default.input].sigma.grid;
        let last = grid.last_interval().with_context(|| format!("{} input {}", cell.name, default.input))?;
        let mut add = |arc: usize, point: (f64, f64)| {
            if !points[arc].contains(&point) {
                points[arc].push(point);
            }
        };
        add(worst_state, inside);
        for arc in &default.arcs {
            add(*arc, inside);
        }
        for point in [last, (grid.slews[0], grid.loads[0]), (grid.slews[grid.slews.len() - 1], grid.loads[0]), *worst_unseen] {
            add(worst_state, point);
            if default.arcs.len() > 1 {
                for arc in check::largest_sigma_states(&direct(store, how, cell, &default.arcs, point)?)? {
                    add(arc, point);
                }
            }
        }
        add(*unseen_state, *worst_unseen);
    }
    Ok(points)
}

/// Tested points by arc index from the labelled list of grid.json.
pub fn tested_by_arc(cell: &Cell, grids: &CellGrids) -> Result<Vec<Vec<(f64, f64)>>> {
    let mut points = Vec::new();
    for (arc, (label, at)) in cell.arcs.iter().zip(&grids.tested) {
        if arc_label(arc) != *label {
            bail!("{}: tested points are given for {} where arc {} stands", cell.name, label, arc_label(arc));
        }
        points.push(at.clone());
    }
    if points.len() != cell.arcs.len() || grids.tested.len() != cell.arcs.len() {
        bail!("{}: tested points are given for {} arcs, the cell has {}", cell.name, grids.tested.len(), cell.arcs.len());
    }
    Ok(points)
}

/// The after state of a watch takes the before state's tested points, and where its own
/// refinement split the last interval of an input's grid, the handed last-interval
/// point no longer lies in it: the arcs tested there are tested at the point of the
/// new last interval too. Returns whether a point was added.
pub fn add_own_last_interval(cell: &Cell, grids: &CellGrids, points: &mut [Vec<(f64, f64)>]) -> Result<bool> {
    let mut added = false;
    for (input, grid) in &grids.inputs {
        let handed = grid.sigma.start_grid().last_interval().with_context(|| format!("{} input {}: the handed grid", cell.name, input))?;
        let own = grid.sigma.grid.last_interval().with_context(|| format!("{} input {}", cell.name, input))?;
        if own == handed {
            continue;
        }
        for arc in arcs_of(cell, input) {
            if points[arc].contains(&handed) && !points[arc].contains(&own) {
                points[arc].push(own);
                added = true;
            }
        }
    }
    Ok(added)
}

/// Every input's grid must hold its last-interval tested point inside its last
/// interval on both axes, where some arc of the input is tested there.
pub fn last_interval_tested(cell: &Cell, grids: &CellGrids, points: &[Vec<(f64, f64)>]) -> Result<()> {
    for (input, grid) in &grids.inputs {
        let last = grid.sigma.grid.last_interval().with_context(|| format!("{} input {}", cell.name, input))?;
        if !arcs_of(cell, input).any(|arc| points[arc].contains(&last)) {
            bail!("{} input {}: no arc is tested at {} ns, {} pF, the point of the last interval of its sigma grid", cell.name, input, last.0, last.1);
        }
    }
    Ok(())
}

/// Runs of the tested points: the estimator's runs at the table step and at half of
/// it, and the Monte Carlo runs, of each arc at each of its points. A cluster
/// estimator adds each member of its clusters stepped alone, which its additivity
/// check needs.
pub fn tested_needs(cell: &Cell, points: &[Vec<(f64, f64)>], estimator: Estimator) -> Vec<(Point, What)> {
    let mut wanted = vec![What::Sigma(estimator), What::HalfStep(estimator), What::MonteCarlo];
    if matches!(estimator, Estimator::Cluster | Estimator::ClusterLiteral) {
        wanted.push(What::Members { literal: estimator == Estimator::ClusterLiteral });
    }
    let mut needs = Vec::new();
    for (arc, at) in points.iter().enumerate() {
        for point in at {
            for what in wanted.iter().copied() {
                needs.push((Point::new(&cell.name, arc, point.0, point.1), what));
            }
        }
    }
    needs
}

/// The Monte Carlo gate on every written arc at its tested points, and the half-step
/// check of every simulated arc at its own.
pub fn tested_items(store: &Store, how: Estimating, cell: &Cell, points: &[Vec<(f64, f64)>], written: &[ArcTables]) -> Result<Vec<SigmaItem>> {
    let mut items = Vec::new();
    for (arc, tables) in cell.written_arcs().iter().zip(written) {
        let mut at: Vec<((f64, f64), References)> = Vec::new();
        for member in &arc.arcs {
            for point in &points[*member] {
                let sigma = monte_carlo(store, cell, &Point::new(&cell.name, *member, point.0, point.1))?;
                match at.iter_mut().find(|(p, _)| p == point) {
                    Some((_, found)) => found.push((*member, sigma)),
                    None => at.push((*point, vec![(*member, sigma)])),
                }
            }
        }
        items.extend(check::table_items(Check::MonteCarlo, cell, &cell.written_label(arc), &arc.arcs, tables, &at, &[0, 1, 2, 3])?);
    }
    for (index, arc) in cell.arcs.iter().enumerate() {
        let default = cell.default_arcs.iter().find(|default| default.arcs.contains(&index)).with_context(|| format!("{} arc {} has no default arc", cell.name, index))?;
        for point in &points[index] {
            let place = Point::new(&cell.name, index, point.0, point.1);
            let full = point_sigma(store, how, cell, &place, false)?;
            let half = point_sigma(store, how, cell, &place, true)?;
            for (k, kind) in KINDS.iter().enumerate() {
                items.push(check::judge(Check::HalfStep, &cell.name, &default_label(default), &arc_label(arc), kind, *point, full[k], half[k])?);
            }
        }
    }
    Ok(items)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::estimate::grid::Grid;
    use crate::estimate::refine::InputGrid;
    use crate::estimate::sigma_grid::SigmaGrid;
    use crate::simulate::job::OutputEdge::Rise;

    fn grids(sigma: SigmaGrid) -> CellGrids {
        CellGrids { inputs: BTreeMap::from([("A".to_string(), InputGrid { sigma, centres: Vec::new(), corners: Vec::new(), nominal_centres: Vec::new() })]), tested: Vec::new() }
    }

    #[test]
    fn an_after_state_that_split_its_last_interval_tests_the_new_one_too() {
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4, 1.6], vec![0.01, 0.04, 0.16]);
        let before = SigmaGrid::new(Grid { slews: cell.slews.clone(), loads: cell.loads.clone() }).unwrap();
        let handed_last = before.grid.last_interval().unwrap();
        let inside = (0.2, 0.02);

        // the after state splits the last cell, so its last interval is a quarter of it
        let mut after = before.handed();
        after.round(|edge, piece| Ok(if edge == Rise && piece.slews[0] == 0.4 && piece.loads[0] == 0.04 { 2.0 } else { 0.5 })).unwrap();
        let own_last = after.grid.last_interval().unwrap();
        assert_ne!(own_last, handed_last);
        let mut points = vec![vec![inside, handed_last]];
        assert!(add_own_last_interval(&cell, &grids(after.clone()), &mut points).unwrap());
        assert_eq!(points, [vec![inside, handed_last, own_last]]);
        last_interval_tested(&cell, &grids(after.clone()), &points).unwrap();

        // an arc not tested at the handed last point gets no new one, and the check fails
        let mut elsewhere = vec![vec![inside]];
        assert!(!add_own_last_interval(&cell, &grids(after.clone()), &mut elsewhere).unwrap());
        assert!(format!("{:#}", last_interval_tested(&cell, &grids(after), &elsewhere).unwrap_err()).contains("last interval"));

        // a split elsewhere leaves the last interval and the points as they were
        let mut other = before.handed();
        other.round(|edge, piece| Ok(if edge == Rise && piece.slews[0] == 0.1 && piece.loads[0] == 0.01 { 2.0 } else { 0.5 })).unwrap();
        assert_eq!(other.grid.last_interval().unwrap(), handed_last);
        let mut same = vec![vec![inside, handed_last]];
        assert!(!add_own_last_interval(&cell, &grids(other.clone()), &mut same).unwrap());
        last_interval_tested(&cell, &grids(other), &same).unwrap();
    }
}
