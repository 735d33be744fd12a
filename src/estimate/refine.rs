use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Cell;
use crate::estimate::check::bound_ns;
use crate::estimate::grid::{centre_miss, Grid, GridCell};
use crate::estimate::sigma_grid::{SigmaGrid, Source};
use crate::estimate::estimators::{edge_sigma, Estimating};
use crate::estimate::{arc_label, KINDS};
use crate::simulate::bench::Bench;
use crate::simulate::job::OutputEdge;
use crate::simulate::plan::{Estimator, Point, Store, What};
use crate::units::PS_IN_NS;

/// One centre looked at: where its sigma missed the bilinear value of its piece's
/// corners by the largest share of half the bound, over the arcs of the input and the
/// two kinds of the edge.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CentreRecord {
    pub round: usize,
    pub edge: OutputEdge,
    pub slew: f64,
    pub load: f64,
    pub ratio: f64,
    pub arc: String,
    pub kind: String,
    pub sigma_ps: f64,
    pub bilinear_ps: f64,
}

/// One input's sigma grid and the centres its refinement looked at in this state.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct InputGrid {
    pub sigma: SigmaGrid,
    pub centres: Vec<CentreRecord>,
}

/// The sigma grids of one cell by input, and the tested points of each simulated arc
/// by its label, in the order of the cell's arcs.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct CellGrids {
    pub inputs: BTreeMap<String, InputGrid>,
    pub tested: Vec<(String, Vec<(f64, f64)>)>,
}

/// grid.json: the sigma grids and tested points of every cell of a run.
pub type GridFile = BTreeMap<String, CellGrids>;

/// Where the sigma grids of a characterisation come from.
pub enum Start {
    /// the nominal grid, refined in this state
    Nominal,
    /// an earlier run's grids and tested points, taken as they are
    Given(GridFile),
    /// an earlier run's grids and tested points, refined further in this state (the
    /// after state of a watch)
    Handed(GridFile),
}

impl Start {
    pub fn tested_given(&self) -> bool {
        !matches!(self, Start::Nominal)
    }
}

pub fn read_grid_file(path: &Path) -> Result<GridFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read sigma grids {}", path.display()))?;
    grid_file_from_text(&text, path)
}

pub fn grid_file_from_text(text: &str, path: &Path) -> Result<GridFile> {
    let file: GridFile = serde_json::from_str(text).with_context(|| format!("{} is not a grid file of lavfwatch", path.display()))?;
    for (cell, grids) in &file {
        for (input, grid) in &grids.inputs {
            grid.sigma.validate().with_context(|| format!("{}: sigma grid of {} input {}", path.display(), cell, input))?;
        }
    }
    Ok(file)
}

/// The grids an earlier run gives for the cells of this one: every input must have
/// one that holds the cell's nominal grid, and every arc its tested points.
pub fn grids_for(file: &GridFile, path: &Path, cells: &BTreeMap<String, Cell>) -> Result<GridFile> {
    let mut taken = GridFile::new();
    for cell in cells.values() {
        let grids = file.get(&cell.name).with_context(|| format!("{} holds no sigma grid for {}", path.display(), cell.name))?;
        let nominal = Grid { slews: cell.slews.clone(), loads: cell.loads.clone() };
        for input in &cell.inputs {
            let grid = grids.inputs.get(input).with_context(|| format!("{} holds no sigma grid for {} input {}", path.display(), cell.name, input))?;
            if !grid.sigma.grid.holds(&nominal) {
                bail!("{}: the grid of {} input {} does not hold the cell's nominal grid", path.display(), cell.name, input);
            }
        }
        if grids.inputs.keys().any(|input| !cell.inputs.contains(input)) {
            bail!("{}: {} has a sigma grid for an input the cell lacks", path.display(), cell.name);
        }
        let labels: Vec<String> = cell.arcs.iter().map(arc_label).collect();
        let given: Vec<&String> = grids.tested.iter().map(|(label, _)| label).collect();
        if given.len() != labels.len() || labels.iter().zip(&given).any(|(a, b)| a != *b) {
            bail!("{}: the tested points of {} are given for arcs {:?}, the cell has {:?}", path.display(), cell.name, given, labels);
        }
        taken.insert(cell.name.clone(), grids.clone());
    }
    Ok(taken)
}

/// Runs at every entry of one input's grid: the probe and the nominal run everywhere,
/// and the estimator's runs of each output edge where the grid simulates its sigma.
pub fn entry_needs(cell: &Cell, input: &str, sigma: &SigmaGrid, estimator: Estimator) -> Result<Vec<(Point, What)>> {
    let mut needs = Vec::new();
    for (slew, load) in sigma.grid.entries() {
        let mut simulated = Vec::new();
        for edge in OutputEdge::BOTH {
            match sigma.source(edge, slew, load) {
                Some(Source::Simulated) => simulated.push(edge),
                Some(_) => {}
                None => bail!("{} input {}: entry {} ns, {} pF has no source for the output {} edge", cell.name, input, slew, load, edge.name()),
            }
        }
        let what = match simulated[..] {
            [_, _] => What::Sigma(estimator),
            [edge] => What::EdgeSigma(estimator, edge),
            _ => What::Nominal,
        };
        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
            needs.push((Point::new(&cell.name, index, slew, load), what));
        }
    }
    Ok(needs)
}

/// Sigma of every entry of one arc and kind, simulated or filled, slews by loads.
fn kind_table(store: &Store, how: Estimating, cell: &Cell, arc: usize, sigma: &SigmaGrid, edge: OutputEdge, slot: usize) -> Result<Vec<Vec<f64>>> {
    sigma.table(edge, |slew, load| Ok(edge_sigma(store, how, cell, &Point::new(&cell.name, arc, slew, load), edge, false)?[slot]))
}

fn value_at(grid: &Grid, table: &[Vec<f64>], slew: f64, load: f64) -> Result<f64> {
    let i = grid.slews.iter().position(|value| *value == slew).with_context(|| format!("slew {} ns is no grid value", slew))?;
    let j = grid.loads.iter().position(|value| *value == load).with_context(|| format!("load {} pF is no grid value", load))?;
    Ok(table[i][j])
}

/// The miss of one piece's centre for one output edge: the largest over the input's
/// arcs and the edge's two kinds.
fn piece_miss(store: &Store, how: Estimating, cell: &Cell, input: &str, sigma: &SigmaGrid, tables: &BTreeMap<(usize, usize), Vec<Vec<f64>>>, edge: OutputEdge, piece: &GridCell, round: usize) -> Result<CentreRecord> {
    let (slew, load) = piece.centre();
    let mut worst = CentreRecord { round, edge, slew, load, ratio: -1.0, arc: String::new(), kind: String::new(), sigma_ps: 0.0, bilinear_ps: 0.0 };
    for (index, arc) in cell.arcs.iter().enumerate().filter(|(_, arc)| arc.input == input) {
        let centre = edge_sigma(store, how, cell, &Point::new(&cell.name, index, slew, load), edge, false)?;
        for (slot, k) in edge.kinds().iter().enumerate() {
            let table = &tables[&(index, *k)];
            let at = |s: f64, l: f64| value_at(&sigma.grid, table, s, l);
            let [s0, s1] = piece.slews;
            let [l0, l1] = piece.loads;
            let corners = [[at(s0, l0)?, at(s0, l1)?], [at(s1, l0)?, at(s1, l1)?]];
            let ratio = centre_miss(piece, corners, centre[slot], bound_ns);
            if ratio > worst.ratio {
                worst = CentreRecord {
                    ratio,
                    arc: arc_label(arc),
                    kind: KINDS[*k].to_string(),
                    sigma_ps: centre[slot] / PS_IN_NS,
                    bilinear_ps: piece.bilinear(corners, slew, load) / PS_IN_NS,
                    ..worst
                };
            }
        }
    }
    Ok(worst)
}

/// The sigma grids of every input of every cell: started as `start` says, simulated
/// entry by entry, and refined round by round where a piece's centre misses. A grid
/// given as it is goes through no round.
pub fn sigma_grids(bench: &mut Bench, cells: &BTreeMap<String, Cell>, start: &Start) -> Result<GridFile> {
    let mut grids = GridFile::new();
    for cell in cells.values() {
        let given = match start {
            Start::Nominal => None,
            Start::Given(file) | Start::Handed(file) => Some(file.get(&cell.name).with_context(|| format!("no sigma grid given for {}", cell.name))?),
        };
        let mut entry = CellGrids::default();
        for input in &cell.inputs {
            let sigma = match (start, given) {
                (Start::Nominal, _) => SigmaGrid::new(Grid { slews: cell.slews.clone(), loads: cell.loads.clone() })?,
                (Start::Given(_), Some(given)) => given.inputs[input].sigma.clone(),
                (Start::Handed(_), Some(given)) => given.inputs[input].sigma.handed(),
                _ => bail!("no sigma grid given for {} input {}", cell.name, input),
            };
            entry.inputs.insert(input.clone(), InputGrid { sigma, centres: Vec::new() });
        }
        if let Some(given) = given {
            entry.tested = given.tested.clone();
        }
        grids.insert(cell.name.clone(), entry);
    }

    let mut stage = "sigma grid".to_string();
    loop {
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                needs.extend(entry_needs(cell, input, &grid.sigma, bench.planner.estimator)?);
            }
        }
        bench.ensure(&stage, &needs)?;
        if matches!(start, Start::Given(_)) {
            break;
        }

        // a probe and the runs of its edge at the centre of every piece looked at
        let mut needs = Vec::new();
        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                for edge in OutputEdge::BOTH {
                    for piece in grid.sigma.to_look_at(edge) {
                        let (slew, load) = piece.centre();
                        for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                            needs.push((Point::new(&cell.name, index, slew, load), What::EdgeSigma(bench.planner.estimator, edge)));
                        }
                    }
                }
            }
        }
        if needs.is_empty() {
            break;
        }
        let round = grids.values().flat_map(|cell| cell.inputs.values()).map(|grid| grid.sigma.rounds()).max().unwrap_or(0) + 1;
        bench.ensure(&format!("centres of round {}", round), &needs)?;

        let how = Estimating::of(&bench.planner);
        for cell in cells.values() {
            let entry = grids.get_mut(&cell.name).expect("every cell has grids");
            for (input, grid) in entry.inputs.iter_mut() {
                let mut tables = BTreeMap::new();
                for (index, _) in cell.arcs.iter().enumerate().filter(|(_, arc)| &arc.input == input) {
                    for edge in OutputEdge::BOTH {
                        for (slot, k) in edge.kinds().iter().enumerate() {
                            tables.insert((index, *k), kind_table(&bench.store, how, cell, index, &grid.sigma, edge, slot)?);
                        }
                    }
                }
                let round = grid.sigma.rounds() + 1;
                let before = grid.sigma.clone();
                let store = &bench.store;
                let looked = &mut grid.centres;
                grid.sigma.round(|edge, piece| {
                    let record = piece_miss(store, how, cell, input, &before, &tables, edge, piece, round)?;
                    let ratio = record.ratio;
                    looked.push(record);
                    Ok(ratio)
                })?;
            }
        }

        for cell in cells.values() {
            for (input, grid) in &grids[&cell.name].inputs {
                for dropped in grid.sigma.dropped.iter().filter(|dropped| dropped.round == grid.sigma.rounds()) {
                    eprintln!(
                        "lavfwatch: {} input {}: the {} piece {:?} ns by {:?} pF missed at {:.2} of its threshold and could not split, because both axes hold their {} added values",
                        cell.name, input, dropped.edge.name(), dropped.piece.slews, dropped.piece.loads, dropped.ratio, crate::estimate::grid::VALUES_LIMIT
                    );
                }
            }
        }

        // the next pass simulates the new entries, and the loop ends once a round
        // leaves no piece to look at
        stage = format!("refinement round {}", round);
    }
    for (cell, entry) in &grids {
        for (input, grid) in &entry.inputs {
            let (slews, loads) = grid.sigma.added();
            let simulated: Vec<usize> = OutputEdge::BOTH.iter().map(|edge| grid.sigma.simulated(*edge).len()).collect();
            eprintln!(
                "lavfwatch: {} input {}: sigma grid {} by {}, {} slews and {} loads added in {} rounds, sigma simulated at {} rise and {} fall entries",
                cell,
                input,
                grid.sigma.grid.slews.len(),
                grid.sigma.grid.loads.len(),
                slews,
                loads,
                grid.sigma.rounds(),
                simulated[0],
                simulated[1]
            );
        }
    }
    Ok(grids)
}

/// The after state of a watch must hold every entry of the before state's grids with
/// the same source, or simulated where the before state filled it, and every tested
/// point of the before state.
pub fn holds_handed(before: &GridFile, after: &GridFile) -> Result<()> {
    for (cell, grids) in before {
        let theirs = after.get(cell).with_context(|| format!("the after state holds no sigma grid for {}", cell))?;
        for (input, grid) in &grids.inputs {
            let other = theirs.inputs.get(input).with_context(|| format!("the after state holds no sigma grid for {} input {}", cell, input))?;
            if !other.sigma.grid.holds(&grid.sigma.grid) {
                bail!("the after state's sigma grid of {} input {} lacks values of the before state's", cell, input);
            }
            for (slew, load) in grid.sigma.grid.entries() {
                for edge in OutputEdge::BOTH {
                    let (ours, theirs) = (grid.sigma.source(edge, slew, load), other.sigma.source(edge, slew, load));
                    // a split of the after state may simulate an entry that the before state filled
                    let kept = ours == theirs || (matches!(ours, Some(Source::Filled { .. })) && theirs == Some(&Source::Simulated));
                    if !kept {
                        bail!("{} input {}: the {} sigma at {} ns, {} pF is {:?} in the before state and {:?} in the after state", cell, input, edge.name(), slew, load, ours, theirs);
                    }
                }
            }
        }
        // the after state may add the point of its own last interval
        let kept = grids.tested.len() == theirs.tested.len()
            && grids.tested.iter().zip(&theirs.tested).all(|((arc, points), (other, more))| arc == other && points.iter().all(|point| more.contains(point)));
        if !kept {
            bail!("the after state's tested points of {} do not hold the before state's", cell);
        }
    }
    if let Some(cell) = after.keys().find(|cell| !before.contains_key(*cell)) {
        bail!("the before state holds no sigma grid for {}", cell);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::job::OutputEdge::Rise;

    fn nominal() -> Grid {
        Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.04] }
    }

    fn file(sigma: SigmaGrid, tested: Vec<(String, Vec<(f64, f64)>)>) -> GridFile {
        let inputs = BTreeMap::from([("A".to_string(), InputGrid { sigma, centres: Vec::new() })]);
        GridFile::from([("unit_inv".to_string(), CellGrids { inputs, tested })])
    }

    fn tested(point: (f64, f64)) -> Vec<(String, Vec<(f64, f64)>)> {
        vec![("A->Y".to_string(), vec![point])]
    }

    /// The nominal grid split once at its centre for the rise edge.
    fn split() -> SigmaGrid {
        let mut grid = SigmaGrid::new(nominal()).unwrap();
        assert!(grid.round(|edge, _| Ok(if edge == Rise { 2.0 } else { 0.5 })).unwrap());
        grid
    }

    #[test]
    fn the_after_state_holds_the_before_entries_and_tested_points() {
        let before = file(SigmaGrid::new(nominal()).unwrap(), tested((0.2, 0.02)));

        // the after state refined further: every before entry kept
        let after = file(split(), tested((0.2, 0.02)));
        holds_handed(&before, &after).unwrap();

        // but not the other way round: the before state's new entries are missing
        assert!(format!("{:#}", holds_handed(&after, &before).unwrap_err()).contains("lacks values"));

        // a tested point more, as where the after state split its last interval
        let more = file(split(), vec![("A->Y".to_string(), vec![(0.2, 0.02), (0.3, 0.03)])]);
        holds_handed(&before, &more).unwrap();

        // another tested point
        let moved = file(split(), tested((0.2, 0.03)));
        assert!(format!("{:#}", holds_handed(&before, &moved).unwrap_err()).contains("tested points"));

        // an entry that the before state simulated and the after state filled
        let refined = file(split(), tested((0.2, 0.02)));
        let mut further = split().handed();
        further.round(|edge, _| Ok(if edge == Rise { 2.0 } else { 0.5 })).unwrap();
        holds_handed(&refined, &file(further, tested((0.2, 0.02)))).unwrap();
        assert!(matches!(refined["unit_inv"].inputs["A"].sigma.source(OutputEdge::Fall, 0.2, 0.02), Some(Source::Filled { .. })));
        let simulated_fall = {
            let mut grid = SigmaGrid::new(nominal()).unwrap();
            grid.round(|_, _| Ok(2.0)).unwrap();
            grid
        };
        // the before state simulated the fall sigma at the centre, the after state filled it
        let error = format!("{:#}", holds_handed(&file(simulated_fall, tested((0.2, 0.02))), &refined).unwrap_err());
        // the first entry in grid order of the five that the rise split added
        assert!(error.contains("fall sigma at 0.1 ns, 0.02 pF is Some(Simulated) in the before state"), "{}", error);

        // a cell of one side alone
        let mut more = refined.clone();
        more.insert("unit_nor".to_string(), CellGrids::default());
        assert!(holds_handed(&refined, &more).is_err());
        assert!(holds_handed(&more, &refined).is_err());
    }

    #[test]
    fn a_grid_file_must_hold_every_input_the_nominal_grid_and_the_tested_arcs() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-grid-file-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let cell = crate::cells::testing::inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
        let label = arc_label(&cell.arcs[0]);
        let write = |file: &GridFile| {
            let path = dir.join("grid.json");
            std::fs::write(&path, serde_json::to_string(file).unwrap()).unwrap();
            path
        };
        let good = file(split(), vec![(label.clone(), vec![(0.2, 0.02)])]);
        let path = write(&good);
        let taken = grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap();
        assert_eq!(taken["unit_inv"].inputs["A"].sigma, good["unit_inv"].inputs["A"].sigma);

        // a grid that lacks a nominal value
        let coarse = file(SigmaGrid::new(Grid { slews: vec![0.1, 0.8], loads: vec![0.01, 0.04] }).unwrap(), vec![(label.clone(), vec![])]);
        let path = write(&coarse);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("nominal grid"));

        // tested points of another arc, and of no arc
        for tested in [vec![("B->Y".to_string(), vec![])], vec![]] {
            let path = write(&file(split(), tested));
            assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("tested points"));
        }

        // another cell, another input, a garbled and a missing file
        let mut other = good.clone();
        let grids = other.remove("unit_inv").unwrap();
        other.insert("unit_nor".to_string(), grids);
        let path = write(&other);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("no sigma grid for unit_inv"));
        let mut renamed = good.clone();
        let input = renamed.get_mut("unit_inv").unwrap().inputs.remove("A").unwrap();
        renamed.get_mut("unit_inv").unwrap().inputs.insert("B".to_string(), input);
        let path = write(&renamed);
        assert!(format!("{:#}", grids_for(&read_grid_file(&path).unwrap(), &path, &cells).unwrap_err()).contains("input A"));
        std::fs::write(dir.join("garbled.json"), "{\"unit_inv\": ").unwrap();
        assert!(format!("{:#}", read_grid_file(&dir.join("garbled.json")).unwrap_err()).contains("not a grid file"));
        assert!(read_grid_file(&dir.join("missing.json")).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
