use std::collections::BTreeSet;

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::estimate::grid::{Grid, GridCell, NOMINAL_VALUES_LIMIT, ROUNDS_LIMIT, VALUES_LIMIT};
use crate::simulate::job::OutputEdge;

/// Where the sigma of one entry of one output edge comes from.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(rename_all = "lowercase")]
pub enum Source {
    Simulated,
    /// the bilinear value of the cell of the grid of `round` that holds the entry
    Filled { round: usize, cell: GridCell },
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct EntrySource {
    pub slew: f64,
    pub load: f64,
    pub source: Source,
}

/// A cell of the grid whose nominal centre missed by `ratio`, a share of half the
/// nominal bound above 1, and the axes whose centre values it adds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NominalMiss {
    pub ratio: f64,
    pub cell: GridCell,
    pub slew: bool,
    pub load: bool,
}

/// A piece whose centre missed and that could not split, because both of its centre
/// values were left out at the limit of added values and none of its five points
/// changed its source. Its table stays one bilinear surface that missed.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Dropped {
    /// the round of this state, counted from the grid it started from
    pub round: usize,
    pub edge: OutputEdge,
    pub piece: GridCell,
    pub ratio: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
pub struct PerEdge<T> {
    pub rise: T,
    pub fall: T,
}

impl<T> PerEdge<T> {
    pub fn get(&self, edge: OutputEdge) -> &T {
        match edge {
            OutputEdge::Rise => &self.rise,
            OutputEdge::Fall => &self.fall,
        }
    }

    fn get_mut(&mut self, edge: OutputEdge) -> &mut T {
        match edge {
            OutputEdge::Rise => &mut self.rise,
            OutputEdge::Fall => &mut self.fall,
        }
    }
}

/// The sigma grid of one input, shared by its arcs and both output edges, with the
/// grid of every round and the source of every entry for each edge. Read from a file,
/// it must pass `validate` before any other method is called.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SigmaGrid {
    pub grid: Grid,
    /// grids of the rounds before the present one, the nominal grid first
    earlier_grids: Vec<Grid>,
    /// round whose grid this state started from, after the rounds of the state that handed it over
    start_round: usize,
    own_rounds: usize,
    /// in `Grid::entries` order
    sources: PerEdge<Vec<EntrySource>>,
    /// pieces whose centres the next round looks at
    next_round: PerEdge<Vec<GridCell>>,
    /// misses that could not split, in the order of the rounds
    #[serde(default)]
    pub dropped: Vec<Dropped>,
    /// rounds whose grid the nominal refinement made, in order: their values were added
    /// where the nominal tables needed them, and the sigma of their new entries was filled
    #[serde(default)]
    nominal_rounds: Vec<usize>,
}

fn position(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|v| v.to_bits() == value.to_bits())
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

fn cell_key(cell: &GridCell) -> [u64; 4] {
    [cell.slews[0].to_bits(), cell.slews[1].to_bits(), cell.loads[0].to_bits(), cell.loads[1].to_bits()]
}

/// The interval of `positions`, sorted indices into the present axis, that holds
/// the present interval from `i` to `i + 1`.
fn bracket(positions: &[usize], i: usize) -> (usize, usize) {
    let above = positions.partition_point(|p| *p <= i);
    (positions[above - 1], positions[above])
}

impl SigmaGrid {
    pub fn new(nominal: Grid) -> Result<SigmaGrid> {
        nominal.validate().context("the nominal sigma grid")?;
        let simulated: Vec<EntrySource> =
            nominal.entries().into_iter().map(|(slew, load)| EntrySource { slew, load, source: Source::Simulated }).collect();
        let cells = nominal.cells();
        Ok(SigmaGrid {
            grid: nominal,
            earlier_grids: Vec::new(),
            start_round: 0,
            own_rounds: 0,
            sources: PerEdge { rise: simulated.clone(), fall: simulated },
            next_round: PerEdge { rise: cells.clone(), fall: cells },
            dropped: Vec::new(),
            nominal_rounds: Vec::new(),
        })
    }

    /// The start of the other state of a watch: every entry and source kept, every
    /// piece of both edges looked at in its first round, and rounds and added values
    /// counted afresh from here.
    pub fn handed(&self) -> SigmaGrid {
        SigmaGrid {
            start_round: self.present_round(),
            own_rounds: 0,
            next_round: PerEdge { rise: self.pieces(OutputEdge::Rise), fall: self.pieces(OutputEdge::Fall) },
            dropped: Vec::new(),
            ..self.clone()
        }
    }

    /// The grid this state started from: the nominal grid, or the grid it was handed.
    pub fn start_grid(&self) -> &Grid {
        self.grid_of_round(self.start_round).expect("the start round is one of the grid's rounds")
    }

    fn present_round(&self) -> usize {
        self.earlier_grids.len()
    }

    /// The grid of a round, the nominal grid being round 0's.
    pub fn grid_of_round(&self, round: usize) -> Option<&Grid> {
        match round.cmp(&self.present_round()) {
            std::cmp::Ordering::Less => Some(&self.earlier_grids[round]),
            std::cmp::Ordering::Equal => Some(&self.grid),
            std::cmp::Ordering::Greater => None,
        }
    }

    /// The first round whose grid holds an entry.
    fn round_added(&self, slew: f64, load: f64) -> Option<usize> {
        (0..=self.present_round()).find(|round| {
            let grid = self.grid_of_round(*round).unwrap();
            position(&grid.slews, slew).is_some() && position(&grid.loads, load).is_some()
        })
    }

    pub fn rounds(&self) -> usize {
        self.own_rounds
    }

    /// Slew and load values that the sigma rounds of this state added.
    pub fn added(&self) -> (usize, usize) {
        self.additions(false)
    }

    /// Slew and load values that the nominal rounds of this state added.
    pub fn nominal_added(&self) -> (usize, usize) {
        self.additions(true)
    }

    /// Nominal rounds of this state.
    pub fn own_nominal_rounds(&self) -> usize {
        self.nominal_rounds.iter().filter(|round| **round > self.start_round).count()
    }

    fn additions(&self, nominal: bool) -> (usize, usize) {
        let mut added = (0, 0);
        for round in self.start_round + 1..=self.present_round() {
            if self.nominal_rounds.contains(&round) != nominal {
                continue;
            }
            let (grid, earlier) = (self.grid_of_round(round).unwrap(), self.grid_of_round(round - 1).unwrap());
            added.0 += grid.slews.len().saturating_sub(earlier.slews.len());
            added.1 += grid.loads.len().saturating_sub(earlier.loads.len());
        }
        added
    }

    pub fn validate(&self) -> Result<()> {
        // grids
        for round in 0..=self.present_round() {
            let grid = self.grid_of_round(round).unwrap();
            grid.validate().with_context(|| format!("the sigma grid of round {}", round))?;
            if round == 0 {
                continue;
            }
            let earlier = self.grid_of_round(round - 1).unwrap();
            ensure!(grid.holds(earlier), "the sigma grid of round {} lacks values of round {}", round, round - 1);
            let ends = |grid: &Grid| [grid.slews[0], grid.slews[grid.slews.len() - 1], grid.loads[0], grid.loads[grid.loads.len() - 1]];
            ensure!(ends(grid) == ends(earlier), "the sigma grid of round {} ends at other values than round {}", round, round - 1);
        }

        // counts
        ensure!(
            self.start_round <= self.present_round(),
            "the sigma grid starts from round {} but holds {} rounds",
            self.start_round,
            self.present_round()
        );
        ensure!(self.own_rounds <= ROUNDS_LIMIT, "the sigma grid ran {} rounds, at most {} are allowed", self.own_rounds, ROUNDS_LIMIT);
        ensure!(
            self.nominal_rounds.windows(2).all(|pair| pair[0] < pair[1]) && self.nominal_rounds.iter().all(|round| (1..=self.present_round()).contains(round)),
            "the nominal rounds {:?} are not rounds of the sigma grid in order",
            self.nominal_rounds
        );
        ensure!(
            self.present_round() - self.start_round - self.own_nominal_rounds() <= self.own_rounds,
            "the sigma grid holds {} grids of sigma rounds after round {} but ran {} rounds",
            self.present_round() - self.start_round - self.own_nominal_rounds(),
            self.start_round,
            self.own_rounds
        );
        for ((slews, loads), limit, what) in [(self.added(), VALUES_LIMIT, "the sigma grid"), (self.nominal_added(), NOMINAL_VALUES_LIMIT, "the nominal rounds")] {
            ensure!(slews <= limit && loads <= limit, "{} added {} slews and {} loads, at most {} an axis are allowed", what, slews, loads, limit);
        }

        // sources
        let entries = self.grid.entries();
        for edge in OutputEdge::BOTH {
            let sources = self.sources.get(edge);
            ensure!(
                sources.len() == entries.len(),
                "the {} sources hold {} entries and the sigma grid {}",
                edge.name(),
                sources.len(),
                entries.len()
            );
            for (entry, (slew, load)) in sources.iter().zip(&entries) {
                ensure!(
                    key(entry.slew, entry.load) == key(*slew, *load),
                    "the {} source of {} ns, {} pF stands where the sigma grid has {} ns, {} pF",
                    edge.name(),
                    entry.slew,
                    entry.load,
                    slew,
                    load
                );
                let Source::Filled { round, cell } = &entry.source else {
                    continue;
                };
                let added = self.round_added(*slew, *load).unwrap();
                let at = format!("the {} entry at {} ns, {} pF", edge.name(), slew, load);
                ensure!(added > 0, "{} is in the nominal grid and is filled", at);
                ensure!(*round + 1 == added, "{} was added in round {} and is filled from round {}", at, added, round);
                let holder = self.grid_of_round(*round).unwrap().cell_of(*slew, *load)?;
                ensure!(
                    *cell == holder,
                    "{} is filled from {:?} ns by {:?} pF, which is not the cell of round {} that holds it",
                    at,
                    cell.slews,
                    cell.loads,
                    round
                );
            }
        }

        // a state's nominal rounds follow its sigma rounds and only fill
        let own_nominal: Vec<usize> = self.nominal_rounds.iter().copied().filter(|round| *round > self.start_round).collect();
        if let Some(first) = own_nominal.first() {
            ensure!(
                (*first..=self.present_round()).all(|round| own_nominal.contains(&round)),
                "a sigma round of the grid follows its nominal round {}",
                first
            );
        }
        for round in own_nominal {
            let earlier = self.grid_of_round(round - 1).unwrap();
            for (slew, load) in self.grid_of_round(round).unwrap().entries() {
                if position(&earlier.slews, slew).is_some() && position(&earlier.loads, load).is_some() {
                    continue;
                }
                for edge in OutputEdge::BOTH {
                    ensure!(
                        matches!(self.source(edge, slew, load), Some(Source::Filled { .. })),
                        "the {} entry at {} ns, {} pF was added by nominal round {} and is not filled",
                        edge.name(),
                        slew,
                        load,
                        round
                    );
                }
            }
        }

        // next round
        for edge in OutputEdge::BOTH {
            let pieces: BTreeSet<[u64; 4]> = self.pieces(edge).iter().map(cell_key).collect();
            if let Some(cell) = self.next_round.get(edge).iter().find(|cell| !pieces.contains(&cell_key(cell))) {
                bail!("the next round looks at {:?} ns by {:?} pF, which is not a {} piece", cell.slews, cell.loads, edge.name());
            }
        }
        Ok(())
    }

    /// Pieces whose centres the next round looks at, empty once the round limit is reached.
    pub fn to_look_at(&self, edge: OutputEdge) -> Vec<GridCell> {
        if self.own_rounds >= ROUNDS_LIMIT {
            return Vec::new();
        }
        self.next_round.get(edge).clone()
    }

    /// One round. `miss` gives the miss ratio of a piece's centre for one edge, over
    /// the input's arcs and that edge's two kinds. Returns whether the grid changed.
    pub fn round(&mut self, mut miss: impl FnMut(OutputEdge, &GridCell) -> Result<f64>) -> Result<bool> {
        if self.own_rounds >= ROUNDS_LIMIT || OutputEdge::BOTH.iter().all(|edge| self.next_round.get(*edge).is_empty()) {
            return Ok(false);
        }
        self.own_rounds += 1;
        let before = PerEdge { rise: self.pieces(OutputEdge::Rise), fall: self.pieces(OutputEdge::Fall) };

        // centres
        let mut misses = Vec::new();
        for edge in OutputEdge::BOTH {
            for piece in self.next_round.get(edge).clone() {
                let ratio = miss(edge, &piece)
                    .with_context(|| format!("the centre of the {} piece {:?} ns by {:?} pF", edge.name(), piece.slews, piece.loads))?;
                if !(ratio.is_finite() && ratio >= 0.0) {
                    bail!("the centre of the {} piece {:?} ns by {:?} pF gives a miss ratio of {}", edge.name(), piece.slews, piece.loads, ratio);
                }
                if ratio > 1.0 {
                    misses.push((ratio, edge, piece));
                }
            }
        }
        misses.sort_by(|a, b| b.0.total_cmp(&a.0));

        // values, worst first
        let previous = self.grid.clone();
        let (mut added_slews, mut added_loads) = self.added();
        let inside = |value: f64, ends: [f64; 2]| value > ends[0] && value < ends[1];
        for (_, _, piece) in &misses {
            let (slew, load) = piece.centre();
            if added_slews < VALUES_LIMIT && inside(slew, piece.slews) && position(&self.grid.slews, slew).is_none() {
                self.grid.slews.push(slew);
                added_slews += 1;
            }
            if added_loads < VALUES_LIMIT && inside(load, piece.loads) && position(&self.grid.loads, load).is_none() {
                self.grid.loads.push(load);
                added_loads += 1;
            }
        }
        self.grid.slews.sort_by(f64::total_cmp);
        self.grid.loads.sort_by(f64::total_cmp);

        // A miss splits when it added its centre slew or load, or another miss of the
        // round added one, because the two edges' pieces often are one rectangle and the
        // second edge would otherwise be filled where its own centre missed. A piece
        // whose centre lies on filled lines, as a handed piece crossed by the rows of
        // other splits does, splits by simulating those of its five points that were
        // filled. Either way its five points are simulated for its edge.
        let entry = |slew: f64, load: f64| position(&self.grid.slews, slew).is_some() && position(&self.grid.loads, load).is_some();
        let mut split_points: PerEdge<BTreeSet<(u64, u64)>> = PerEdge::default();
        for (ratio, edge, piece) in &misses {
            let (slew, load) = piece.centre();
            let [s0, s1] = piece.slews;
            let [l0, l1] = piece.loads;
            let points: Vec<(f64, f64)> = [(slew, load), (slew, l0), (slew, l1), (s0, load), (s1, load)].into_iter().filter(|(s, l)| entry(*s, *l)).collect();
            let changes = points.iter().any(|(s, l)| match (position(&previous.slews, *s), position(&previous.loads, *l)) {
                (Some(i), Some(j)) => self.sources.get(*edge)[i * previous.loads.len() + j].source != Source::Simulated,
                _ => true,
            });
            // a round that added its centre slew or load makes new entries of its points,
            // so a miss that changes none of them added neither
            if !changes {
                self.dropped.push(Dropped { round: self.own_rounds, edge: *edge, piece: *piece, ratio: *ratio });
                continue;
            }
            for (s, l) in points {
                split_points.get_mut(*edge).insert(key(s, l));
            }
        }
        if self.grid == previous && split_points.rise.is_empty() && split_points.fall.is_empty() {
            self.next_round = PerEdge::default();
            return Ok(false);
        }

        // entries of the previous round that were filled and are simulated now
        let mut turned: PerEdge<BTreeSet<(u64, u64)>> = PerEdge::default();
        for edge in OutputEdge::BOTH {
            for entry in self.sources.get(edge) {
                if entry.source != Source::Simulated && split_points.get(edge).contains(&key(entry.slew, entry.load)) {
                    turned.get_mut(edge).insert(key(entry.slew, entry.load));
                }
            }
        }

        self.close_round(previous, &split_points)?;

        // pieces made or changed: new rectangles, and pieces that kept their rectangle
        // while a corner filled before is simulated now
        for edge in OutputEdge::BOTH {
            let old: BTreeSet<[u64; 4]> = before.get(edge).iter().map(cell_key).collect();
            let turned = turned.get(edge);
            let changed = |piece: &GridCell| {
                !old.contains(&cell_key(piece)) || [(0, 0), (0, 1), (1, 0), (1, 1)].iter().any(|(i, j)| turned.contains(&key(piece.slews[*i], piece.loads[*j])))
            };
            *self.next_round.get_mut(edge) = self.pieces(edge).into_iter().filter(|piece| changed(piece)).collect();
        }
        Ok(true)
    }

    /// One round of the nominal refinement. Each miss, a cell of the present grid whose
    /// nominal centre missed, adds the centre values of the axes it names, worst first,
    /// while the axis has fewer than NOMINAL_VALUES_LIMIT values added by this state's
    /// nominal rounds. A miss none of whose named values is a grid value then, added by
    /// itself or by another miss in its row or column, adds the centre value of its
    /// other axis instead. The sigma of every new entry is filled from the cell of the
    /// previous grid that holds it, so the sigma tables and their pieces are unchanged.
    /// Returns the cells of the new grid that the previous grid did not hold, for the
    /// next round to look at, and the misses of which neither centre value is a grid
    /// value.
    pub fn nominal_round(&mut self, misses: &[NominalMiss]) -> Result<(Vec<GridCell>, Vec<GridCell>)> {
        let mut misses = misses.to_vec();
        if let Some(miss) = misses.iter().find(|miss| !(miss.ratio.is_finite() && miss.ratio > 1.0)) {
            bail!("the nominal centre of {:?} ns by {:?} pF gives a miss ratio of {}, not a miss", miss.cell.slews, miss.cell.loads, miss.ratio);
        }
        if let Some(miss) = misses.iter().find(|miss| !(miss.slew || miss.load)) {
            bail!("the nominal miss of {:?} ns by {:?} pF names no axis to split", miss.cell.slews, miss.cell.loads);
        }
        misses.sort_by(|a, b| b.ratio.total_cmp(&a.ratio));
        let previous = self.grid.clone();
        for miss in &misses {
            ensure!(previous.cells().contains(&miss.cell), "{:?} ns by {:?} pF is no cell of the present grid", miss.cell.slews, miss.cell.loads);
        }
        let mut added = self.nominal_added();
        let inside = |value: f64, ends: [f64; 2]| value > ends[0] && value < ends[1];
        let centre_value = |cell: &GridCell, slew: bool| if slew { (cell.centre().0, cell.slews) } else { (cell.centre().1, cell.loads) };
        let mut add = |grid: &mut Grid, cell: &GridCell, slew: bool| {
            let (value, ends) = centre_value(cell, slew);
            let (axis, count) = if slew { (&mut grid.slews, &mut added.0) } else { (&mut grid.loads, &mut added.1) };
            if inside(value, ends) && position(axis, value).is_none() && *count < NOMINAL_VALUES_LIMIT {
                axis.push(value);
                *count += 1;
            }
        };
        let holds = |grid: &Grid, cell: &GridCell, slew: bool| {
            let (value, ends) = centre_value(cell, slew);
            inside(value, ends) && position(if slew { &grid.slews } else { &grid.loads }, value).is_some()
        };
        for miss in &misses {
            for slew in [true, false].into_iter().filter(|slew| if *slew { miss.slew } else { miss.load }) {
                add(&mut self.grid, &miss.cell, slew);
            }
        }
        for miss in &misses {
            if !(miss.slew && holds(&self.grid, &miss.cell, true)) && !(miss.load && holds(&self.grid, &miss.cell, false)) {
                add(&mut self.grid, &miss.cell, !miss.slew);
            }
        }
        let stuck: Vec<GridCell> = misses.iter().map(|miss| miss.cell).filter(|cell| !holds(&self.grid, cell, true) && !holds(&self.grid, cell, false)).collect();
        if self.grid == previous {
            return Ok((Vec::new(), stuck));
        }
        self.grid.slews.sort_by(f64::total_cmp);
        self.grid.loads.sort_by(f64::total_cmp);

        let old: BTreeSet<[u64; 4]> = previous.cells().iter().map(cell_key).collect();
        self.close_round(previous, &PerEdge::default())?;
        self.nominal_rounds.push(self.present_round());
        let new = self.grid.cells().into_iter().filter(|cell| !old.contains(&cell_key(cell))).collect();
        Ok((new, stuck))
    }

    /// Ends a round whose grid was `previous`: the entries in `simulated` are simulated
    /// for their edge, every other entry of the previous grid keeps its source, and every
    /// new entry is filled from the cell of the previous grid that holds it.
    fn close_round(&mut self, previous: Grid, simulated: &PerEdge<BTreeSet<(u64, u64)>>) -> Result<()> {
        let fill_round = self.present_round();
        for edge in OutputEdge::BOTH {
            let old = self.sources.get(edge);
            let mut sources = Vec::new();
            for (slew, load) in self.grid.entries() {
                let source = match (position(&previous.slews, slew), position(&previous.loads, load)) {
                    _ if simulated.get(edge).contains(&key(slew, load)) => Source::Simulated,
                    (Some(i), Some(j)) => old[i * previous.loads.len() + j].source.clone(),
                    _ => Source::Filled { round: fill_round, cell: previous.cell_of(slew, load)? },
                };
                sources.push(EntrySource { slew, load, source });
            }
            *self.sources.get_mut(edge) = sources;
        }
        self.earlier_grids.push(previous);
        Ok(())
    }

    pub fn source(&self, edge: OutputEdge, slew: f64, load: f64) -> Option<&Source> {
        let i = position(&self.grid.slews, slew)?;
        let j = position(&self.grid.loads, load)?;
        self.sources.get(edge).get(i * self.grid.loads.len() + j).map(|entry| &entry.source)
    }

    /// Filled entries of an edge that are a corner of one of its pieces, by slew then
    /// load. Such an entry took the bilinear value of a cell of an earlier grid that
    /// later splits have cut, so it is not a point of any piece's surface.
    pub fn filled_corners(&self, edge: OutputEdge) -> Vec<(f64, f64)> {
        let mut corners = BTreeSet::new();
        for piece in self.pieces(edge) {
            for slew in piece.slews {
                for load in piece.loads {
                    if matches!(self.source(edge, slew, load), Some(Source::Filled { .. })) {
                        corners.insert((position(&self.grid.slews, slew).unwrap(), position(&self.grid.loads, load).unwrap()));
                    }
                }
            }
        }
        corners.into_iter().map(|(i, j)| (self.grid.slews[i], self.grid.loads[j])).collect()
    }

    /// Filled entries of an edge simulated from now on, as a split simulates an entry
    /// that was filled. The pieces that a turned entry cuts or that have it as a corner
    /// are looked at by the next round, beside those the round already had.
    pub fn turn(&mut self, edge: OutputEdge, points: &[(f64, f64)]) -> Result<()> {
        let before: BTreeSet<[u64; 4]> = self.pieces(edge).iter().map(cell_key).collect();
        let mut turned = BTreeSet::new();
        for (slew, load) in points {
            let (i, j) = match (position(&self.grid.slews, *slew), position(&self.grid.loads, *load)) {
                (Some(i), Some(j)) => (i, j),
                _ => bail!("{} ns, {} pF is no entry of the sigma grid", slew, load),
            };
            let entry = &mut self.sources.get_mut(edge)[i * self.grid.loads.len() + j];
            ensure!(matches!(entry.source, Source::Filled { .. }), "the {} sigma at {} ns, {} pF is not filled", edge.name(), slew, load);
            entry.source = Source::Simulated;
            turned.insert(key(*slew, *load));
        }
        let waiting: BTreeSet<[u64; 4]> = self.next_round.get(edge).iter().map(cell_key).collect();
        let next = self
            .pieces(edge)
            .into_iter()
            .filter(|piece| {
                waiting.contains(&cell_key(piece))
                    || !before.contains(&cell_key(piece))
                    || piece.slews.iter().any(|s| piece.loads.iter().any(|l| turned.contains(&key(*s, *l))))
            })
            .collect();
        *self.next_round.get_mut(edge) = next;
        Ok(())
    }

    /// Entries simulated for an edge, by slew then load.
    pub fn simulated(&self, edge: OutputEdge) -> Vec<(f64, f64)> {
        self.sources
            .get(edge)
            .iter()
            .filter(|entry| entry.source == Source::Simulated)
            .map(|entry| (entry.slew, entry.load))
            .collect()
    }

    /// The regions on which an edge's table is one bilinear surface: for each cell of
    /// the present grid, the coarsest cell of any round's grid that holds it and holds
    /// no entry simulated for the edge other than its own four corners.
    pub fn pieces(&self, edge: OutputEdge) -> Vec<GridCell> {
        let (slews, loads) = (&self.grid.slews, &self.grid.loads);
        let sources = self.sources.get(edge);
        let simulated = |i: usize, j: usize| sources[i * loads.len() + j].source == Source::Simulated;

        // simulated entries counted over every rectangle from the first entry
        let mut count = vec![vec![0usize; loads.len() + 1]; slews.len() + 1];
        for i in 0..slews.len() {
            for j in 0..loads.len() {
                count[i + 1][j + 1] = count[i][j + 1] + count[i + 1][j] - count[i][j] + usize::from(simulated(i, j));
            }
        }
        let only_corners = |i0: usize, i1: usize, j0: usize, j1: usize| {
            let all = count[i1 + 1][j1 + 1] + count[i0][j0] - count[i0][j1 + 1] - count[i1 + 1][j0];
            let corners = [(i0, j0), (i0, j1), (i1, j0), (i1, j1)].iter().filter(|(i, j)| simulated(*i, *j)).count();
            all == corners
        };

        let positions = |axis: &[f64], present: &[f64]| -> Vec<usize> { axis.iter().map(|v| position(present, *v).unwrap()).collect() };
        let rounds: Vec<(Vec<usize>, Vec<usize>)> = (0..=self.present_round())
            .map(|round| {
                let grid = self.grid_of_round(round).unwrap();
                (positions(&grid.slews, slews), positions(&grid.loads, loads))
            })
            .collect();
        let mut pieces = BTreeSet::new();
        for i in 0..slews.len() - 1 {
            for j in 0..loads.len() - 1 {
                for (round_slews, round_loads) in &rounds {
                    let (i0, i1) = bracket(round_slews, i);
                    let (j0, j1) = bracket(round_loads, j);
                    if only_corners(i0, i1, j0, j1) {
                        pieces.insert((i0, i1, j0, j1));
                        break;
                    }
                }
            }
        }
        pieces.into_iter().map(|(i0, i1, j0, j1)| GridCell { slews: [slews[i0], slews[i1]], loads: [loads[j0], loads[j1]] }).collect()
    }

    /// One point in every piece, a third of it on both axes in log coordinates.
    pub fn unseen_points(&self, edge: OutputEdge) -> Vec<(f64, f64)> {
        self.pieces(edge).iter().map(GridCell::unseen).collect()
    }

    /// The sigma of every entry of an edge, slews by loads. `simulated` is asked once
    /// at each entry simulated for the edge; a filled entry is the bilinear value of
    /// its cell's corners, taken round by round so that the corners are known first.
    pub fn table(&self, edge: OutputEdge, mut simulated: impl FnMut(f64, f64) -> Result<f64>) -> Result<Vec<Vec<f64>>> {
        let (slews, loads) = (&self.grid.slews, &self.grid.loads);
        let sources = self.sources.get(edge);
        let mut values = vec![vec![f64::NAN; loads.len()]; slews.len()];
        let value_at = |values: &Vec<Vec<f64>>, slew: f64, load: f64| -> Result<f64> {
            let value = match (position(slews, slew), position(loads, load)) {
                (Some(i), Some(j)) => values[i][j],
                _ => f64::NAN,
            };
            ensure!(!value.is_nan(), "the {} corner at {} ns, {} pF is not known before the entries filled from it", edge.name(), slew, load);
            Ok(value)
        };
        for round in 0..=self.present_round() {
            let earlier = if round > 0 { self.grid_of_round(round - 1) } else { None };
            for (slew, load) in self.grid_of_round(round).unwrap().entries() {
                if earlier.is_some_and(|grid| position(&grid.slews, slew).is_some() && position(&grid.loads, load).is_some()) {
                    continue;
                }
                let (i, j) = (position(slews, slew).unwrap(), position(loads, load).unwrap());
                values[i][j] = match &sources[i * loads.len() + j].source {
                    Source::Simulated => {
                        let value = simulated(slew, load).with_context(|| format!("the {} sigma at {} ns, {} pF", edge.name(), slew, load))?;
                        ensure!(value.is_finite(), "the {} sigma at {} ns, {} pF is {}", edge.name(), slew, load, value);
                        value
                    }
                    Source::Filled { cell, .. } => {
                        let corner = |s: usize, l: usize| value_at(&values, cell.slews[s], cell.loads[l]);
                        let corners = [[corner(0, 0)?, corner(0, 1)?], [corner(1, 0)?, corner(1, 1)?]];
                        cell.bilinear(corners, slew, load)
                    }
                };
            }
        }
        Ok(values)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::estimate::grid::centre_miss;
    use OutputEdge::{Fall, Rise};

    fn cell(slews: [f64; 2], loads: [f64; 2]) -> GridCell {
        GridCell { slews, loads }
    }

    /// 4 by 4 values a factor of four apart, so the centres of the nominal cells lie at
    /// 0.04, 0.16 and 0.64 ns and at 0.002, 0.008 and 0.032 pF.
    fn nominal() -> SigmaGrid {
        SigmaGrid::new(Grid { slews: vec![0.02, 0.08, 0.32, 1.28], loads: vec![0.001, 0.004, 0.016, 0.064] }).unwrap()
    }

    fn first() -> GridCell {
        cell([0.02, 0.08], [0.001, 0.004])
    }

    /// Ratio 2 at the listed pieces of one edge, 0.5 at every other.
    fn missing(edge: OutputEdge, pieces: Vec<GridCell>) -> impl FnMut(OutputEdge, &GridCell) -> Result<f64> {
        move |looked, piece| Ok(if looked == edge && pieces.contains(piece) { 2.0 } else { 0.5 })
    }

    fn keys(cells: &[GridCell]) -> BTreeSet<[u64; 4]> {
        cells.iter().map(cell_key).collect()
    }

    #[test]
    fn filled_entries_are_the_bilinear_value_of_their_cell() {
        let mut grid = nominal();
        assert!(grid.round(missing(Rise, vec![first()])).unwrap());
        // the half of the cell above in load, cut by the simulated midpoint at 0.04 ns
        assert!(grid.round(missing(Rise, vec![cell([0.04, 0.08], [0.004, 0.016])])).unwrap());
        // filled in round 2 from a round 1 cell whose corners at 0.04 ns were filled in round 1
        assert_eq!(grid.source(Rise, 0.056569, 0.064), Some(&Source::Filled { round: 1, cell: cell([0.04, 0.08], [0.016, 0.064]) }));
        assert!(matches!(grid.source(Rise, 0.04, 0.064), Some(Source::Filled { round: 0, .. })));
        assert!(matches!(grid.source(Rise, 0.04, 0.016), Some(Source::Filled { round: 0, .. })));

        // neither linear nor equal at any two entries
        let sigma = |slew: f64, load: f64| 1e-3 * (1.0 + 3.0 * slew + 50.0 * load + 7.0 * slew * slew + 400.0 * slew * load);
        let (slews, loads) = (&grid.grid.slews, &grid.grid.loads);
        for edge in OutputEdge::BOTH {
            let mut asked = Vec::new();
            let table = grid
                .table(edge, |slew, load| {
                    asked.push((slew, load));
                    Ok(sigma(slew, load))
                })
                .unwrap();
            asked.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
            assert_eq!(asked, grid.simulated(edge));
            let at = |slew: f64, load: f64| table[position(slews, slew).unwrap()][position(loads, load).unwrap()];
            let mut filled = 0;
            for (i, slew) in slews.iter().enumerate() {
                for (j, load) in loads.iter().enumerate() {
                    match grid.source(edge, *slew, *load).unwrap() {
                        Source::Simulated => assert_eq!(table[i][j], sigma(*slew, *load)),
                        Source::Filled { cell, .. } => {
                            let [s0, s1] = cell.slews;
                            let [l0, l1] = cell.loads;
                            let corners = [[at(s0, l0), at(s0, l1)], [at(s1, l0), at(s1, l1)]];
                            assert_eq!(table[i][j], cell.bilinear(corners, *slew, *load), "{} ns, {} pF", slew, load);
                            filled += 1;
                        }
                    }
                }
            }
            // 6 by 6 entries: rise simulates 16 nominal and 5 + 5 split points, fall the 16 alone
            assert_eq!(filled, if edge == Rise { 10 } else { 20 });
        }
    }

    #[test]
    fn every_piece_is_one_bilinear_surface() {
        let mut two_rounds = nominal();
        two_rounds.round(missing(Rise, vec![first(), cell([0.32, 1.28], [0.016, 0.064])])).unwrap();
        two_rounds.round(missing(Rise, vec![cell([0.04, 0.08], [0.004, 0.016]), cell([0.32, 0.64], [0.016, 0.032])])).unwrap();
        let mut handed = two_rounds.handed();
        handed.round(missing(Fall, vec![cell([0.02, 0.08], [0.016, 0.064])])).unwrap();
        let sigma = |slew: f64, load: f64| 1e-3 * (1.0 + 3.0 * slew + 50.0 * load + 7.0 * slew * slew + 400.0 * slew * load);
        for grid in [&two_rounds, &handed] {
            let (slews, loads) = (&grid.grid.slews, &grid.grid.loads);
            for edge in OutputEdge::BOTH {
                let table = grid.table(edge, |slew, load| Ok(sigma(slew, load))).unwrap();
                let at = |slew: f64, load: f64| table[position(slews, slew).unwrap()][position(loads, load).unwrap()];
                let pieces = grid.pieces(edge);
                assert!(pieces.len() < grid.grid.cells().len());
                for piece in pieces {
                    let [s0, s1] = piece.slews;
                    let [l0, l1] = piece.loads;
                    let corners = [[at(s0, l0), at(s0, l1)], [at(s1, l0), at(s1, l1)]];
                    for (slew, load) in grid.grid.entries().into_iter().filter(|(s, l)| s0 <= *s && *s <= s1 && l0 <= *l && *l <= l1) {
                        let surface = piece.bilinear(corners, slew, load);
                        assert!((at(slew, load) - surface).abs() <= 1e-12 * surface, "{} ns, {} pF off the {} piece {:?}", slew, load, edge.name(), piece);
                    }
                }
            }
        }
    }

    #[test]
    fn one_split_simulates_its_five_new_entries_and_nothing_else() {
        let mut grid = nominal();
        grid.round(missing(Rise, vec![first()])).unwrap();
        // 5 by 5 entries, 9 of them new
        assert_eq!(grid.grid.entries().len(), 25);
        assert_eq!(grid.simulated(Rise).len(), 16 + 5);
        assert_eq!(grid.simulated(Fall).len(), 16);
        let nominal = nominal().grid;
        let new: Vec<(f64, f64)> =
            grid.simulated(Rise).into_iter().filter(|(slew, load)| !(nominal.slews.contains(slew) && nominal.loads.contains(load))).collect();
        assert_eq!(new, [(0.02, 0.002), (0.04, 0.001), (0.04, 0.002), (0.04, 0.004), (0.08, 0.002)]);
    }

    #[test]
    fn a_split_of_one_edge_is_filled_on_the_other() {
        let mut grid = nominal();
        grid.round(missing(Fall, vec![first()])).unwrap();
        for (slew, load) in [(0.04, 0.002), (0.04, 0.001), (0.04, 0.004), (0.02, 0.002), (0.08, 0.002)] {
            assert_eq!(grid.source(Fall, slew, load), Some(&Source::Simulated));
            // 0.004 pF is the edge of two nominal cells, and the one with the smaller loads fills it
            assert_eq!(grid.source(Rise, slew, load), Some(&Source::Filled { round: 0, cell: first() }));
        }
        assert_eq!(grid.source(Fall, 0.04, 0.016), Some(&Source::Filled { round: 0, cell: cell([0.02, 0.08], [0.004, 0.016]) }));
        assert_eq!(grid.simulated(Rise), nominal().simulated(Rise));
        assert!(grid.to_look_at(Rise).is_empty());
    }

    #[test]
    fn a_cell_missing_on_both_edges_simulates_both() {
        // the rise miss adds both values, and the fall miss, the same rectangle, still splits
        let mut grid = nominal();
        grid.round(|_, piece| Ok(if *piece == first() { 2.0 } else { 0.5 })).unwrap();
        assert_eq!(grid.simulated(Rise).len(), 21);
        assert_eq!(grid.simulated(Fall), grid.simulated(Rise));
    }

    fn assert_unseen_points_off(grid: &SigmaGrid, edge: OutputEdge, looked: &[(f64, f64)]) {
        let near = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
        let pieces = grid.pieces(edge);
        let unseen = grid.unseen_points(edge);
        assert_eq!(unseen.len(), pieces.len());
        for ((slew, load), piece) in unseen.iter().zip(&pieces) {
            assert!(piece.slews[0] < *slew && *slew < piece.slews[1] && piece.loads[0] < *load && *load < piece.loads[1]);
            assert!(grid.grid.slews.iter().all(|value| !near(*value, *slew)), "slew {} is a grid value", slew);
            assert!(grid.grid.loads.iter().all(|value| !near(*value, *load)), "load {} is a grid value", load);
            for (centre_slew, centre_load) in looked {
                assert!(!near(*centre_slew, *slew) && !near(*centre_load, *load), "({}, {}) is on a centre's value", slew, load);
            }
        }
    }

    fn looked_in_a_round(grid: &mut SigmaGrid, edge: OutputEdge, pieces: Vec<GridCell>) -> Vec<(f64, f64)> {
        let mut looked = Vec::new();
        let mut ratio = missing(edge, pieces);
        grid.round(|edge, piece| {
            looked.push(piece.centre());
            ratio(edge, piece)
        })
        .unwrap();
        for edge in OutputEdge::BOTH {
            looked.extend(grid.to_look_at(edge).iter().map(GridCell::centre));
        }
        looked
    }

    #[test]
    fn one_unseen_point_a_piece_with_one_split_and_with_two_adjacent_splits() {
        // one split: the 4 quarters, the 2 halves of each neighbour whose edge got a
        // simulated midpoint, the 2 cells crossed by filled entries alone and the 4
        // untouched cells, 14 pieces
        let mut grid = nominal();
        let looked = looked_in_a_round(&mut grid, Rise, vec![first()]);
        assert_eq!(grid.pieces(Rise).len(), 4 + 2 + 2 + 2 + 4);
        assert_eq!(grid.pieces(Fall).len(), 9);
        for edge in OutputEdge::BOTH {
            assert_unseen_points_off(&grid, edge, &looked);
        }

        // two adjacent splits along the load axis: 4 + 4 quarters, 2 halves of the cell
        // above them in load and 2 halves of each of the two beside them in slew, the 2
        // cells crossed by the filled column at 0.32 to 1.28 ns, and 2 untouched, 18 pieces
        let mut grid = nominal();
        let looked = looked_in_a_round(&mut grid, Rise, vec![first(), cell([0.02, 0.08], [0.004, 0.016])]);
        assert_eq!(grid.grid.slews.len() * grid.grid.loads.len(), 30);
        assert_eq!(grid.pieces(Rise).len(), 4 + 4 + 2 + 2 + 2 + 2 + 2);
        assert_eq!(grid.pieces(Fall).len(), 9);
        for edge in OutputEdge::BOTH {
            assert_unseen_points_off(&grid, edge, &looked);
        }
    }

    /// A cell whose corners read a at 0.1 ns and 2a at 0.4 ns on both loads, with a
    /// valley at the centre. The centre slew, 0.2 ns, lies a third of the way, so the
    /// bilinear sigma there is 4a / 3. The bound is max(15%, 0.3 ps).
    fn valley(a: f64, centre: f64) -> f64 {
        let cell = cell([0.1, 0.4], [0.01, 0.04]);
        centre_miss(&cell, [[a, a], [2.0 * a, 2.0 * a]], centre, |sigma| (0.15 * sigma).max(0.3e-3))
    }

    #[test]
    fn a_centre_just_past_half_the_bound_splits_and_just_inside_does_not() {
        let split = |a: f64| {
            let mut grid = SigmaGrid::new(Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.04] }).unwrap();
            // 4a / 3 - 0.02 ps against half the 0.3 ps floor, 0.15 ps, at a = 0.1275 ps
            let changed = grid.round(|edge, _| Ok(if edge == Fall { valley(a, 0.02e-3) } else { 0.0 })).unwrap();
            (changed, grid)
        };
        let (changed, grid) = split(0.12752e-3);
        assert!(changed);
        assert_eq!(grid.grid, Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![0.01, 0.02, 0.04] });
        assert_eq!(grid.simulated(Fall).len(), 9);
        assert_eq!(grid.to_look_at(Fall).len(), 4);
        let (changed, grid) = split(0.12748e-3);
        assert!(!changed);
        assert_eq!(grid.grid, Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.04] });
        assert!(grid.to_look_at(Fall).is_empty() && grid.to_look_at(Rise).is_empty());
    }

    #[test]
    fn rounds_and_values_stop_a_table_that_keeps_missing() {
        let mut grid = SigmaGrid::new(Grid { slews: vec![0.02, 0.08, 0.32], loads: vec![0.001, 0.004, 0.016] }).unwrap();
        // every split simulates all its new entries, so every cell is a new piece: 4, 16,
        // 64 and 256 pieces an edge add 2, 4, 8 and then 10 of 16 values an axis
        let mut looked = Vec::new();
        let mut added = Vec::new();
        loop {
            let mut count = 0;
            let changed = grid
                .round(|_, _| {
                    count += 1;
                    Ok(2.0)
                })
                .unwrap();
            if !changed {
                assert_eq!(count, 0);
                break;
            }
            looked.push(count);
            added.push(grid.added());
        }
        assert_eq!(looked, [8, 32, 128, 512]);
        assert_eq!(added, [(2, 2), (6, 6), (14, 14), (VALUES_LIMIT, VALUES_LIMIT)]);
        assert_eq!(grid.rounds(), ROUNDS_LIMIT);
        assert!(grid.to_look_at(Rise).is_empty() && grid.to_look_at(Fall).is_empty());
        grid.validate().unwrap();

        // the other state of a watch counts its own
        let handed = grid.handed();
        assert_eq!((handed.rounds(), handed.added()), (0, (0, 0)));
        assert_eq!(handed.to_look_at(Rise).len(), handed.pieces(Rise).len());
        handed.validate().unwrap();
    }

    #[test]
    fn the_second_round_looks_only_at_pieces_made_or_changed() {
        let mut grid = nominal();
        grid.round(missing(Rise, vec![first()])).unwrap();
        // the quarters, and the halves of the neighbours whose edges got a simulated
        // midpoint; the cells crossed by the filled row at 0.04 ns and the filled column
        // at 0.002 pF alone are not looked at again
        let expected = [
            cell([0.02, 0.04], [0.001, 0.002]),
            cell([0.02, 0.04], [0.002, 0.004]),
            cell([0.04, 0.08], [0.001, 0.002]),
            cell([0.04, 0.08], [0.002, 0.004]),
            cell([0.02, 0.04], [0.004, 0.016]),
            cell([0.04, 0.08], [0.004, 0.016]),
            cell([0.08, 0.32], [0.001, 0.002]),
            cell([0.08, 0.32], [0.002, 0.004]),
        ];
        assert_eq!(keys(&grid.to_look_at(Rise)), keys(&expected));
        assert!(grid.to_look_at(Fall).is_empty());
        assert!(grid.pieces(Rise).contains(&cell([0.02, 0.08], [0.016, 0.064])));
        assert!(grid.pieces(Rise).contains(&cell([0.32, 1.28], [0.001, 0.004])));

        let mut looked = Vec::new();
        assert!(!grid
            .round(|edge, piece| {
                looked.push((edge, *piece));
                Ok(0.5)
            })
            .unwrap());
        assert_eq!(looked.len(), 8);
        assert!(looked.iter().all(|(edge, _)| *edge == Rise));
        assert_eq!(grid.rounds(), 2);
    }

    fn slews_25() -> SigmaGrid {
        SigmaGrid::new(Grid { slews: (1..=26).map(|k| 0.01 * k as f64).collect(), loads: vec![0.001, 0.004] }).unwrap()
    }

    #[test]
    fn worst_first_across_both_edges_when_the_values_run_out() {
        // 25 slew intervals: rise misses the first 24 at 2.00 to 2.23, fall the last one
        let centres: Vec<f64> = slews_25().grid.cells().iter().map(|cell| cell.centre().0).collect();
        let run = |fall: f64| {
            let mut grid = slews_25();
            let interval = |piece: &GridCell| centres.iter().position(|centre| *centre == piece.centre().0).unwrap();
            grid.round(|edge, piece| {
                let k = interval(piece);
                Ok(match edge {
                    Rise if k < 24 => 2.0 + 0.01 * k as f64,
                    Fall if k == 24 => fall,
                    _ => 0.0,
                })
            })
            .unwrap();
            assert_eq!(grid.added(), (VALUES_LIMIT, 1));
            grid
        };

        // the fall miss is the worst, so the least rise miss loses its slew
        let grid = run(3.0);
        assert!(grid.grid.slews.contains(&centres[24]) && !grid.grid.slews.contains(&centres[0]));
        assert!(centres[1..24].iter().all(|centre| grid.grid.slews.contains(centre)));
        assert_eq!(grid.source(Fall, centres[24], 0.001), Some(&Source::Simulated));

        // the fall miss is the least and loses its slew; its load, added by the rise
        // misses, still makes its two midpoints on that load simulated for fall
        let grid = run(1.5);
        assert!(!grid.grid.slews.contains(&centres[24]) && centres[..24].iter().all(|centre| grid.grid.slews.contains(centre)));
        assert_eq!(grid.source(Fall, 0.25, 0.002), Some(&Source::Simulated));
        assert_eq!(grid.source(Fall, 0.26, 0.002), Some(&Source::Simulated));
        assert_eq!(grid.simulated(Fall).len(), 52 + 2);
    }

    fn one_split_then_settled() -> SigmaGrid {
        let mut grid = nominal();
        assert!(grid.round(missing(Rise, vec![first()])).unwrap());
        assert!(!grid.round(|_, _| Ok(0.5)).unwrap());
        grid
    }

    #[test]
    fn a_handed_grid_keeps_its_entries_and_looks_at_every_piece() {
        let before = one_split_then_settled();
        assert!(before.to_look_at(Rise).is_empty());
        let after = before.handed();
        assert_eq!(after.grid, before.grid);
        for edge in OutputEdge::BOTH {
            for (slew, load) in before.grid.entries() {
                assert_eq!(after.source(edge, slew, load), before.source(edge, slew, load));
            }
            assert_eq!(after.to_look_at(edge), after.pieces(edge));
        }
        assert_eq!((after.to_look_at(Rise).len(), after.to_look_at(Fall).len()), (14, 9));
        assert_eq!((after.rounds(), after.added()), (0, (0, 0)));
        after.validate().unwrap();
    }

    #[test]
    fn a_handed_piece_whose_centre_misses_splits() {
        let mut after = one_split_then_settled().handed();
        let last = cell([0.32, 1.28], [0.016, 0.064]);
        let mut looked = 0;
        let mut ratio = missing(Fall, vec![last]);
        assert!(after
            .round(|edge, piece| {
                looked += 1;
                ratio(edge, piece)
            })
            .unwrap());
        assert_eq!(looked, 14 + 9);
        assert_eq!((after.rounds(), after.added()), (1, (1, 1)));
        // an entry on the edge of two cells of round 1 is filled from the one with the smaller values
        let below = cell([0.32, 1.28], [0.004, 0.016]);
        let beside = cell([0.08, 0.32], [0.016, 0.064]);
        for (slew, load, from) in [(0.64, 0.032, last), (0.64, 0.016, below), (0.64, 0.064, last), (0.32, 0.032, beside), (1.28, 0.032, last)] {
            assert_eq!(after.source(Fall, slew, load), Some(&Source::Simulated));
            assert_eq!(after.source(Rise, slew, load), Some(&Source::Filled { round: 1, cell: from }));
        }
        assert_eq!(after.source(Rise, 0.04, 0.002), Some(&Source::Simulated));
        assert_eq!(after.source(Rise, 0.04, 0.016), Some(&Source::Filled { round: 0, cell: cell([0.02, 0.08], [0.004, 0.016]) }));
        after.validate().unwrap();
    }

    #[test]
    fn a_handed_centre_on_a_filled_line_simulates_its_two_midpoints() {
        // the piece 0.02 to 0.08 ns by 0.016 to 0.064 pF is crossed at its centre slew
        // by the row filled at 0.04 ns, so its split adds the load alone, and the
        // midpoints of its two load edges, filled before, are simulated now
        let mut after = one_split_then_settled().handed();
        let crossed = cell([0.02, 0.08], [0.016, 0.064]);
        assert!(after.round(missing(Rise, vec![crossed])).unwrap());
        assert_eq!(after.added(), (0, 1));
        for (slew, load) in [(0.04, 0.032), (0.02, 0.032), (0.08, 0.032), (0.04, 0.016), (0.04, 0.064)] {
            assert_eq!(after.source(Rise, slew, load), Some(&Source::Simulated), "{} ns, {} pF", slew, load);
        }
        assert!(matches!(after.source(Fall, 0.04, 0.016), Some(Source::Filled { round: 0, .. })));
        after.validate().unwrap();
        // the four quarters are pieces and the next round looks at them
        let quarters = [cell([0.02, 0.04], [0.016, 0.032]), cell([0.02, 0.04], [0.032, 0.064]), cell([0.04, 0.08], [0.016, 0.032]), cell([0.04, 0.08], [0.032, 0.064])];
        for quarter in quarters {
            assert!(after.pieces(Rise).contains(&quarter) && after.to_look_at(Rise).contains(&quarter), "{:?}", quarter);
        }
    }

    #[test]
    fn a_handed_piece_centred_on_a_filled_entry_splits_by_simulating_it() {
        // splits of the top-left and bottom-right nominal cells fill a row at 0.04 ns and
        // a column at 0.002 pF through the first cell, whose centre is then a filled entry
        let mut before = nominal();
        before.round(missing(Rise, vec![cell([0.02, 0.08], [0.016, 0.064]), cell([0.32, 1.28], [0.001, 0.004])])).unwrap();
        assert!(before.pieces(Rise).contains(&first()));
        assert!(matches!(before.source(Rise, 0.04, 0.002), Some(Source::Filled { .. })));
        let mut after = before.handed();
        assert!(after.round(missing(Rise, vec![first()])).unwrap());
        assert_eq!(after.grid, before.grid);
        for (slew, load) in [(0.04, 0.002), (0.04, 0.001), (0.04, 0.004), (0.02, 0.002), (0.08, 0.002)] {
            assert_eq!(after.source(Rise, slew, load), Some(&Source::Simulated), "{} ns, {} pF", slew, load);
            assert!(matches!(after.source(Fall, slew, load), Some(Source::Filled { .. })), "{} ns, {} pF", slew, load);
        }
        assert!(!after.pieces(Rise).contains(&first()));
        // the quarters, and the halves of the neighbours at larger loads and slews, which
        // keep their rectangles but have a corner simulated now, at 0.04 ns and 0.004 pF
        // and at 0.08 ns and 0.002 pF
        let looked = after.to_look_at(Rise);
        assert_eq!(looked.len(), 4 + 2 + 2);
        for neighbour in [cell([0.02, 0.04], [0.004, 0.016]), cell([0.04, 0.08], [0.004, 0.016]), cell([0.08, 0.32], [0.001, 0.002]), cell([0.08, 0.32], [0.002, 0.004])] {
            assert!(before.pieces(Rise).contains(&neighbour) && looked.contains(&neighbour), "{:?}", neighbour);
        }
        after.validate().unwrap();
    }

    #[test]
    fn a_miss_left_out_at_the_value_limit_is_recorded() {
        // 25 by 25 cells, of which the 25 on the diagonal miss, the first least: the
        // other 24 take the 24 values of each axis, and the first shares no row or column
        // with them, so it adds nothing and stays one surface that missed
        let axis = |first: f64| -> Vec<f64> { (0..26).map(|k| crate::units::significant(first * 1.2f64.powi(k), 5)).collect() };
        let (slews, loads) = (axis(0.01), axis(0.001));
        let mut grid = SigmaGrid::new(Grid { slews: slews.clone(), loads: loads.clone() }).unwrap();
        let diagonal = |piece: &GridCell| slews.iter().position(|v| *v == piece.slews[0]) == loads.iter().position(|v| *v == piece.loads[0]);
        grid.round(|edge, piece| Ok(if edge == Rise && diagonal(piece) { 2.0 + piece.slews[0] } else { 0.5 })).unwrap();
        assert_eq!(grid.added(), (VALUES_LIMIT, VALUES_LIMIT));
        assert_eq!(grid.dropped.len(), 1);
        let dropped = &grid.dropped[0];
        assert_eq!((dropped.round, dropped.edge), (1, Rise));
        assert_eq!((dropped.piece.slews, dropped.piece.loads), ([slews[0], slews[1]], [loads[0], loads[1]]));
        assert!((dropped.ratio - 2.01).abs() < 1e-12);
        assert!(grid.pieces(Rise).contains(&dropped.piece));
        let text = serde_json::to_string(&grid).unwrap();
        let back: SigmaGrid = serde_json::from_str(&text).unwrap();
        assert_eq!(back, grid);
    }

    #[test]
    fn bad_ratios_and_grids_fail() {
        for ratio in [f64::NAN, f64::INFINITY, -0.5] {
            let mut grid = nominal();
            let error = format!("{:#}", grid.round(|_, _| Ok(ratio)).unwrap_err());
            assert!(error.contains("miss ratio"), "{}", error);
        }
        let mut grid = nominal();
        let error = format!("{:#}", grid.round(|_, _| bail!("no run")).unwrap_err());
        assert!(error.contains("no run") && error.contains("rise piece"), "{}", error);
        assert!(SigmaGrid::new(Grid { slews: vec![0.1], loads: vec![0.01, 0.02] }).is_err());
        assert!(SigmaGrid::new(Grid { slews: vec![0.2, 0.1], loads: vec![0.01, 0.02] }).is_err());
        let error = format!("{:#}", nominal().table(Fall, |_, _| Ok(f64::NAN)).unwrap_err());
        assert!(error.contains("fall sigma"), "{}", error);
    }

    fn refused(grid: &SigmaGrid) -> String {
        format!("{:#}", grid.validate().unwrap_err())
    }

    #[test]
    fn validate_refuses_a_garbled_record() {
        let mut grid = nominal();
        grid.round(missing(Rise, vec![first()])).unwrap();
        grid.round(missing(Rise, vec![cell([0.04, 0.08], [0.004, 0.016])])).unwrap();
        grid.validate().unwrap();

        let mut garbled = grid.clone();
        garbled.sources.rise.remove(7);
        assert!(refused(&garbled).contains("rise sources hold 35 entries"));

        let mut garbled = grid.clone();
        let entry = garbled.sources.fall.iter_mut().find(|entry| entry.slew == 0.04 && entry.load == 0.064).unwrap();
        entry.source = Source::Filled { round: 0, cell: cell([0.02, 0.32], [0.016, 0.064]) };
        assert!(refused(&garbled).contains("not the cell of round 0"));

        let mut garbled = grid.clone();
        let entry = garbled.sources.fall.iter_mut().find(|entry| entry.slew == 0.04 && entry.load == 0.064).unwrap();
        entry.source = Source::Filled { round: 1, cell: cell([0.02, 0.04], [0.016, 0.064]) };
        assert!(refused(&garbled).contains("added in round 1 and is filled from round 1"));

        let mut garbled = grid.clone();
        garbled.sources.rise[0].source = Source::Filled { round: 0, cell: first() };
        assert!(refused(&garbled).contains("in the nominal grid and is filled"));

        let mut garbled = grid.clone();
        garbled.grid.slews.swap(1, 2);
        assert!(refused(&garbled).contains("not strictly increasing"));

        let mut garbled = grid.clone();
        garbled.earlier_grids[1].loads.insert(3, 0.005);
        assert!(refused(&garbled).contains("round 2 lacks values of round 1"));

        let mut garbled = grid.clone();
        garbled.next_round.rise.push(first());
        assert!(refused(&garbled).contains("not a rise piece"));

        let mut garbled = grid.clone();
        garbled.own_rounds = ROUNDS_LIMIT + 1;
        assert!(refused(&garbled).contains("ran 5 rounds"));
    }

    #[test]
    fn the_record_reads_back_equal() {
        let mut grid = one_split_then_settled().handed();
        grid.round(missing(Fall, vec![cell([0.32, 1.28], [0.016, 0.064])])).unwrap();
        let text = serde_json::to_string_pretty(&grid).unwrap();
        assert!(text.contains("\"simulated\"") && text.contains("\"filled\""));
        let read: SigmaGrid = serde_json::from_str(&text).unwrap();
        read.validate().unwrap();
        assert_eq!(read, grid);
        let short = text.replacen("\"next_round\"", "\"later\"", 1);
        assert!(serde_json::from_str::<SigmaGrid>(&short).is_err());
    }

    /// The sigma table of an edge on the grid, from a surface that is neither linear
    /// nor equal at any two entries.
    fn surface_table(grid: &SigmaGrid, edge: OutputEdge) -> crate::table::Table {
        let sigma = |slew: f64, load: f64| 1e-3 * (1.0 + 3.0 * slew + 50.0 * load + 7.0 * slew * slew + 400.0 * slew * load);
        let values = grid.table(edge, |slew, load| Ok(sigma(slew, load))).unwrap();
        crate::table::Table::new(grid.grid.slews.clone(), grid.grid.loads.clone(), values).unwrap()
    }

    fn both(ratio: f64, cell: GridCell) -> NominalMiss {
        NominalMiss { ratio, cell, slew: true, load: true }
    }

    #[test]
    fn a_nominal_miss_adds_the_values_of_its_axes_and_the_other_when_they_are_out() {
        // slew alone, then load alone
        let mut grid = nominal();
        let (new, _) = grid.nominal_round(&[NominalMiss { load: false, ..both(2.0, first()) }]).unwrap();
        assert_eq!((grid.grid.slews.len(), grid.grid.loads.len(), new.len()), (5, 4, 6));
        assert!(grid.grid.slews.contains(&0.04));
        let mut grid = nominal();
        grid.nominal_round(&[NominalMiss { slew: false, ..both(2.0, first()) }]).unwrap();
        assert_eq!((grid.grid.slews.len(), grid.grid.loads.len()), (4, 5));
        assert!(grid.grid.loads.contains(&0.002));

        // a slew miss whose slew is out at the limit adds its load instead
        let mut grid = slews_25();
        let cells = grid.grid.cells();
        let mut misses: Vec<NominalMiss> = cells[..24].iter().map(|piece| NominalMiss { load: false, ..both(2.0, *piece) }).collect();
        misses.push(NominalMiss { load: false, ..both(1.5, cells[24]) });
        let (_, stuck) = grid.nominal_round(&misses).unwrap();
        assert!(stuck.is_empty());
        assert_eq!(grid.nominal_added(), (NOMINAL_VALUES_LIMIT, 1));
        assert!(!grid.grid.slews.contains(&cells[24].centre().0) && grid.grid.loads.contains(&0.002));
        grid.validate().unwrap();
    }

    #[test]
    fn a_nominal_round_adds_centre_values_and_leaves_the_sigma_tables_as_they_were() {
        let mut grid = nominal();
        grid.round(missing(Rise, vec![first()])).unwrap();
        let before = grid.clone();
        let tables = OutputEdge::BOTH.map(|edge| surface_table(&grid, edge));
        let missed = cell([0.32, 1.28], [0.016, 0.064]);
        let (new, stuck) = grid.nominal_round(&[both(2.0, missed)]).unwrap();
        assert!(stuck.is_empty());
        assert!(grid.grid.slews.contains(&0.64) && grid.grid.loads.contains(&0.032));
        assert_eq!((grid.added(), grid.nominal_added(), grid.rounds(), grid.own_nominal_rounds()), (before.added(), (1, 1), 1, 1));
        grid.validate().unwrap();

        // the new entries are filled from the cell of the previous grid that holds them
        for edge in OutputEdge::BOTH {
            assert_eq!(grid.source(edge, 0.64, 0.001), Some(&Source::Filled { round: 1, cell: cell([0.32, 1.28], [0.001, 0.002]) }));
            assert_eq!(grid.source(edge, 0.04, 0.032), Some(&Source::Filled { round: 1, cell: cell([0.02, 0.04], [0.016, 0.064]) }));
            assert_eq!(grid.pieces(edge), before.pieces(edge));
            assert_eq!(grid.simulated(edge), before.simulated(edge));
        }
        assert_eq!(grid.source(Rise, 0.04, 0.002), Some(&Source::Simulated));

        // so every entry of the new tables reads what the old tables read there
        for (k, edge) in OutputEdge::BOTH.iter().enumerate() {
            let table = surface_table(&grid, *edge);
            for (i, slew) in grid.grid.slews.iter().enumerate() {
                for (j, load) in grid.grid.loads.iter().enumerate() {
                    let old = tables[k].lookup(*slew, *load);
                    assert!((table.values[i][j] - old).abs() <= 1e-12 * old.abs(), "{} at {} ns, {} pF: {} against {}", edge.name(), slew, load, table.values[i][j], old);
                }
            }
        }

        // the cells to look at next are those with a new value on an edge
        let with_new = |piece: &GridCell| piece.slews.contains(&0.64) || piece.loads.contains(&0.032);
        assert!(new.iter().all(with_new));
        assert_eq!(new.len(), grid.grid.cells().iter().filter(|piece| with_new(piece)).count());
        assert_eq!(new.len(), 2 * (grid.grid.loads.len() - 1) + 2 * (grid.grid.slews.len() - 1) - 4);

        let text = serde_json::to_string(&grid).unwrap();
        let read: SigmaGrid = serde_json::from_str(&text).unwrap();
        read.validate().unwrap();
        assert_eq!(read, grid);

        // the other state of a watch counts its own nominal rounds, and refines on top
        let mut handed = grid.handed();
        assert_eq!((handed.own_nominal_rounds(), handed.nominal_added(), handed.added()), (0, (0, 0), (0, 0)));
        handed.validate().unwrap();
        assert!(handed.round(missing(Fall, vec![cell([0.32, 1.28], [0.016, 0.064])])).unwrap());
        handed.validate().unwrap();
        handed.nominal_round(&[both(1.5, cell([0.02, 0.04], [0.001, 0.002]))]).unwrap();
        handed.validate().unwrap();
        assert_eq!((handed.own_nominal_rounds(), handed.nominal_added()), (1, (1, 1)));
    }

    #[test]
    fn a_nominal_round_refuses_what_is_no_miss_or_no_cell() {
        let mut grid = nominal();
        for ratio in [1.0, 0.5, f64::NAN, f64::INFINITY] {
            assert!(grid.nominal_round(&[both(ratio, first())]).is_err(), "{}", ratio);
        }
        // a rectangle of two cells, and a cell of another grid
        assert!(grid.nominal_round(&[both(2.0, cell([0.02, 0.32], [0.001, 0.004]))]).is_err());
        assert!(grid.nominal_round(&[both(2.0, cell([0.02, 0.08], [0.001, 0.005]))]).is_err());
        assert!(grid.nominal_round(&[NominalMiss { slew: false, load: false, ..both(2.0, first()) }]).is_err());
        assert_eq!(grid, nominal());

        // a cell too narrow for a five-digit centre adds nothing
        let mut narrow = SigmaGrid::new(Grid { slews: vec![0.1, 0.100001, 0.2], loads: vec![0.001, 0.0010000001, 0.004] }).unwrap();
        let (new, stuck) = narrow.nominal_round(&[both(2.0, cell([0.1, 0.100001], [0.001, 0.0010000001]))]).unwrap();
        assert!(new.is_empty());
        assert_eq!(stuck, [cell([0.1, 0.100001], [0.001, 0.0010000001])]);
    }

    #[test]
    fn a_nominal_miss_whose_values_other_misses_added_splits() {
        // the least miss's centre, 0.04 ns and 0.008 pF, is added by the miss in its
        // column and the miss in its row
        let mut grid = nominal();
        let misses = [both(3.0, first()), both(2.5, cell([0.08, 0.32], [0.004, 0.016])), both(2.0, cell([0.02, 0.08], [0.004, 0.016]))];
        let (new, stuck) = grid.nominal_round(&misses).unwrap();
        assert!(stuck.is_empty(), "{:?}", stuck);
        assert_eq!((grid.grid.slews.clone(), grid.grid.loads.clone()), (vec![0.02, 0.04, 0.08, 0.16, 0.32, 1.28], vec![0.001, 0.002, 0.004, 0.008, 0.016, 0.064]));
        assert!(new.contains(&cell([0.04, 0.08], [0.008, 0.016])));
        grid.validate().unwrap();
    }

    #[test]
    fn nominal_values_go_to_the_worst_misses_first_when_they_run_out() {
        // 25 by 25 intervals, misses on the diagonal: 24 slews and 24 loads can be
        // added, so the least miss is the one that adds nothing
        for rising in [true, false] {
            let mut grid = SigmaGrid::new(Grid { slews: (1..=26).map(|k| 0.01 * k as f64).collect(), loads: (1..=26).map(|k| 0.001 * k as f64).collect() }).unwrap();
            let cells = grid.grid.cells();
            let diagonal: Vec<GridCell> = (0..25).map(|k| cells[k * 25 + k]).collect();
            let misses: Vec<NominalMiss> = diagonal
                .iter()
                .enumerate()
                .map(|(k, piece)| both(if rising { 1.1 + 0.01 * k as f64 } else { 1.5 - 0.01 * k as f64 }, *piece))
                .collect();
            let (_, stuck) = grid.nominal_round(&misses).unwrap();
            let least = if rising { diagonal[0] } else { diagonal[24] };
            assert_eq!(stuck, [least]);
            assert!(!grid.grid.slews.contains(&least.centre().0) && !grid.grid.loads.contains(&least.centre().1));
            assert_eq!(grid.nominal_added(), (NOMINAL_VALUES_LIMIT, NOMINAL_VALUES_LIMIT));
            grid.validate().unwrap();
        }
    }

    #[test]
    fn nominal_rounds_that_are_no_rounds_of_the_grid_are_refused() {
        let mut grid = nominal();
        grid.nominal_round(&[both(2.0, first())]).unwrap();
        grid.validate().unwrap();
        let refused = |grid: &SigmaGrid| format!("{:#}", grid.validate().unwrap_err());
        let mut garbled = grid.clone();
        garbled.nominal_rounds = vec![2];
        assert!(refused(&garbled).contains("not rounds of the sigma grid"));
        let mut garbled = grid.clone();
        garbled.nominal_rounds = vec![];
        assert!(refused(&garbled).contains("grids of sigma rounds"));

        // a sigma round labelled nominal: its split simulated entries
        let mut split = nominal();
        split.round(missing(Rise, vec![first()])).unwrap();
        split.own_rounds = 0;
        split.nominal_rounds = vec![1];
        assert!(refused(&split).contains("was added by nominal round 1 and is not filled"));

        // a sigma round after a nominal round of the same state
        let mut late = nominal();
        late.nominal_round(&[both(2.0, cell([0.32, 1.28], [0.016, 0.064]))]).unwrap();
        late.round(missing(Rise, vec![first()])).unwrap();
        assert!(refused(&late).contains("a sigma round of the grid follows its nominal round 1"));
        // but a handed grid refines on top of the before state's nominal rounds
        let mut handed = grid.handed();
        handed.round(missing(Rise, vec![first()])).unwrap();
        handed.validate().unwrap();
    }

    #[test]
    fn a_split_leaves_filled_corners_in_its_neighbours_and_a_turn_moves_them() {
        let mut grid = nominal();
        grid.round(missing(Rise, vec![first()])).unwrap();
        // the simulated midpoints at 0.04 ns, 0.004 pF and at 0.08 ns, 0.002 pF cut the
        // neighbours above and beside, whose halves have a filled far corner
        assert_eq!(grid.filled_corners(Rise), [(0.04, 0.016), (0.32, 0.002)]);
        assert!(grid.filled_corners(Fall).is_empty());
        assert!(grid.pieces(Rise).contains(&cell([0.02, 0.04], [0.004, 0.016])));

        let before = grid.pieces(Rise);
        grid.turn(Rise, &[(0.04, 0.016)]).unwrap();
        assert_eq!(grid.source(Rise, 0.04, 0.016), Some(&Source::Simulated));
        assert_eq!(grid.source(Fall, 0.04, 0.016).map(|source| matches!(source, Source::Filled { .. })), Some(true));
        // the turned entry cuts the piece above it in turn
        assert_eq!(grid.filled_corners(Rise), [(0.04, 0.064), (0.32, 0.002)]);
        let looked = keys(&grid.to_look_at(Rise));
        for piece in grid.pieces(Rise) {
            let new = !before.contains(&piece);
            let cornered = piece.slews.contains(&0.04) && piece.loads.contains(&0.016);
            if new || cornered {
                assert!(looked.contains(&cell_key(&piece)), "{:?}", piece);
            }
        }
        assert!(looked.contains(&cell_key(&cell([0.02, 0.04], [0.016, 0.064]))));
        grid.validate().unwrap();

        // what is no filled entry is refused
        assert!(grid.turn(Rise, &[(0.04, 0.016)]).is_err());
        assert!(grid.turn(Rise, &[(0.05, 0.016)]).is_err());
        assert!(grid.turn(Fall, &[(0.02, 0.001)]).is_err());
    }
}
