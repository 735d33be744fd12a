pub mod check;
pub mod design;
pub mod estimators;
pub mod gates;
pub mod grid;
pub mod refine;
pub mod sample;
pub mod sigma_grid;
pub mod study;

use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::{Arc, Cell, DefaultArc, Sense};
use crate::estimate::estimators::{edge_sigma, Estimating};
use crate::estimate::sigma_grid::SigmaGrid;
use crate::estimate::grid::Grid;
use crate::simulate::job::{Global, OutputEdge, Purpose};
use crate::simulate::plan::{ns, Point, Store, SAMPLES};
use crate::table::Table;
use crate::units::{PF, PS_IN_NS};

/// Table kinds in the order used by every per-kind array.
pub const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Nominal and sigma tables of one arc, each in KINDS order, ns, all on one grid.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct ArcTables {
    pub nominal: Vec<Table>,
    pub sigma: Vec<Table>,
}

/// Input pin capacitance, pF.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct CellEstimates {
    pub cell: String,
    /// one per Cell::arcs
    pub arcs: Vec<ArcTables>,
    /// one per Cell::default_arcs, the entrywise largest of its arcs
    pub defaults: Vec<ArcTables>,
    /// one per input, in Cell::inputs order
    pub capacitance: Vec<PinCapacitance>,
    /// global sensitivities, one per Cell::arcs and one per Cell::default_arcs
    #[serde(default)]
    pub global: Vec<GlobalTables>,
    #[serde(default)]
    pub global_defaults: Vec<GlobalTables>,
}

/// The supply (ps per 10 mV), temperature (ps per K) and corner (ps per unit c)
/// sensitivities of one arc, each on the axes of its nominal tables, in KINDS order.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct GlobalTables {
    pub supply: Vec<Table>,
    pub temperature: Vec<Table>,
    pub corner: Vec<Table>,
}

impl GlobalTables {
    pub fn of(&self, global: Global) -> &Vec<Table> {
        match global {
            Global::Supply => &self.supply,
            Global::Temperature => &self.temperature,
            Global::Corner => &self.corner,
        }
    }
}

/// A simulated arc as written in messages and reports, e.g. `A->Y (B=1 C=0)`.
pub fn arc_label(arc: &Arc) -> String {
    if arc.side.is_empty() {
        format!("{}->{}", arc.input, arc.output)
    } else {
        let side: Vec<String> = arc.side.iter().map(|(pin, level)| format!("{}={}", pin, u8::from(*level))).collect();
        format!("{}->{} ({})", arc.input, arc.output, side.join(" "))
    }
}

pub fn default_label(arc: &DefaultArc) -> String {
    format!("{}->{}", arc.input, arc.output)
}

/// Entry by entry the largest of tables on the same axes. Used for both the nominal
/// and the sigma tables of a default arc.
pub fn largest(tables: &[&Table]) -> Result<Table> {
    let (first, rest) = tables.split_first().context("no tables to take the largest of")?;
    first.validate()?;
    let mut result = (*first).clone();
    for (position, table) in rest.iter().enumerate() {
        table.validate()?;
        if !table.same_axes(first) {
            bail!("table {} of {} has other axes than the first", position + 2, tables.len());
        }
        for (row, other) in result.values.iter_mut().zip(&table.values) {
            for (value, candidate) in row.iter_mut().zip(other) {
                *value = value.max(*candidate);
            }
        }
    }
    Ok(result)
}

/// Tables of a default arc from those of its side states: each nominal and each sigma
/// entry is the largest of the states' entries, taken on its own, so one entry's
/// delay and sigma may come from different side states.
pub fn default_tables(members: &[&ArcTables]) -> Result<ArcTables> {
    let mut tables = ArcTables { nominal: Vec::new(), sigma: Vec::new() };
    for (k, kind) in KINDS.iter().enumerate() {
        let nominal = members.iter().map(|member| member.nominal.get(k)).collect::<Option<Vec<&Table>>>();
        let sigma = members.iter().map(|member| member.sigma.get(k)).collect::<Option<Vec<&Table>>>();
        let (nominal, sigma) = (nominal.with_context(|| format!("no {} table", kind))?, sigma.with_context(|| format!("no {} sigma table", kind))?);
        tables.nominal.push(largest(&nominal).with_context(|| kind.to_string())?);
        tables.sigma.push(largest(&sigma).with_context(|| format!("sigma {}", kind))?);
    }
    Ok(tables)
}

/// One-sided difference of a run with a global condition stepped from the nominal run
/// of the same point, in ps per step unit (10 mV, K or unit c), in KINDS order.
pub fn global_sensitivity(store: &Store, cell: &Cell, point: &Point, global: Global, vdd: f64) -> Result<[f64; 4]> {
    let nominal = kinds(store, cell, point, Purpose::Nominal { half_step: false })?;
    let stepped = kinds(store, cell, point, Purpose::Global { global })?;
    let step = global.step(vdd);
    if !(step.is_finite() && step > 0.0) {
        bail!("{}: the {} step {} is not positive", place(cell, point, Purpose::Global { global }), global.name(), step);
    }
    let mut out = [0.0; 4];
    for k in 0..4 {
        out[k] = (stepped[k] - nominal[k]) / PS_IN_NS / step;
    }
    Ok(out)
}

/// The global sensitivities of one simulated arc at every entry of its nominal tables.
pub fn global_tables(store: &Store, cell: &Cell, arc: usize, grid: &Grid, vdd: f64) -> Result<GlobalTables> {
    let mut values = vec![vec![vec![vec![0.0; grid.loads.len()]; grid.slews.len()]; 4]; 3];
    for (i, slew) in grid.slews.iter().enumerate() {
        for (j, load) in grid.loads.iter().enumerate() {
            for (g, global) in Global::ALL.into_iter().enumerate() {
                let at = global_sensitivity(store, cell, &Point::new(&cell.name, arc, *slew, *load), global, vdd)?;
                for k in 0..4 {
                    values[g][k][i][j] = at[k];
                }
            }
        }
    }
    let tables = |kinds: Vec<Vec<Vec<f64>>>| kinds.into_iter().map(|rows| Table::new(grid.slews.clone(), grid.loads.clone(), rows)).collect::<Result<Vec<_>>>();
    let mut values = values.into_iter();
    Ok(GlobalTables {
        supply: tables(values.next().expect("three globals"))?,
        temperature: tables(values.next().expect("three globals"))?,
        corner: tables(values.next().expect("three globals"))?,
    })
}

/// Global sensitivities of a default arc, as the change of its own table: at each
/// entry and kind, the largest stepped value of its side states less the largest
/// nominal value, over the step. Away from a crossing of two side states this is the
/// sensitivity of the side state that the nominal table takes; near one, the stepped
/// table may take the other state.
pub fn default_global(members: &[(&ArcTables, &GlobalTables)], vdd: f64) -> Result<GlobalTables> {
    let (first, _) = members.first().context("no side states to take the global sensitivities of")?;
    let mut out = GlobalTables { supply: Vec::new(), temperature: Vec::new(), corner: Vec::new() };
    for global in Global::ALL {
        // the step in ns of a sensitivity of one ps a step unit
        let step = global.step(vdd);
        if !(step.is_finite() && step > 0.0) {
            bail!("the {} step {} is not positive", global.name(), step);
        }
        let mut kinds = Vec::new();
        for k in 0..4 {
            let axes = first.nominal.get(k).with_context(|| format!("no {} table", KINDS[k]))?;
            let mut table = axes.clone();
            for (i, row) in table.values.iter_mut().enumerate() {
                for (j, value) in row.iter_mut().enumerate() {
                    let mut nominal_largest = f64::NEG_INFINITY;
                    let mut stepped_largest = f64::NEG_INFINITY;
                    for (nominal, sensitivity) in members {
                        let nominal = nominal.nominal.get(k).with_context(|| format!("no {} table", KINDS[k]))?;
                        let sensitivity = sensitivity.of(global).get(k).with_context(|| format!("no {} {} table", global.name(), KINDS[k]))?;
                        if !nominal.same_axes(axes) || !sensitivity.same_axes(axes) {
                            bail!("the {} tables of a default arc's side states lie on other axes", KINDS[k]);
                        }
                        let (at, moved) = (nominal.values[i][j], sensitivity.values[i][j]);
                        nominal_largest = nominal_largest.max(at);
                        stepped_largest = stepped_largest.max(at + moved * step * PS_IN_NS);
                    }
                    *value = (stepped_largest - nominal_largest) / PS_IN_NS / step;
                }
            }
            kinds.push(table);
        }
        match global {
            Global::Supply => out.supply = kinds,
            Global::Temperature => out.temperature = kinds,
            Global::Corner => out.corner = kinds,
        }
    }
    Ok(out)
}

/// Nominal values, signed one-sigma sensitivities and sensitivity sigma of one
/// simulated arc at one point, ns, in KINDS order.
#[derive(Clone, Debug, PartialEq)]
pub struct PointSensitivity {
    pub nominal: [f64; 4],
    /// one per device: D(e_i) - D(0)
    pub g: Vec<[f64; 4]>,
    pub sigma: [f64; 4],
}

pub(crate) fn place(cell: &Cell, point: &Point, purpose: Purpose) -> String {
    let arc = cell.arcs.get(point.arc).map(arc_label).unwrap_or_else(|| format!("arc {}", point.arc));
    format!("{} arc {}, {}", cell.name, arc, purpose.describe(point.slew, point.load))
}

pub(crate) fn kinds(store: &Store, cell: &Cell, point: &Point, purpose: Purpose) -> Result<[f64; 4]> {
    let values = store.values(point, purpose).with_context(|| format!("{}: no run", place(cell, point, purpose)))?;
    let mut out = [0.0; 4];
    for (k, kind) in KINDS.iter().enumerate() {
        out[k] = ns(values, kind).with_context(|| place(cell, point, purpose))?;
    }
    Ok(out)
}

/// Nominal values of a point at the table step, ns, in KINDS order.
pub fn nominal(store: &Store, cell: &Cell, point: &Point) -> Result<[f64; 4]> {
    kinds(store, cell, point, Purpose::Nominal { half_step: false })
}

/// One-sigma sensitivities of each device, the difference of its stepped run from the
/// nominal run kind by kind, and their root sum of squares.
pub(crate) fn steps<const K: usize>(nominal: [f64; K], stepped: &[[f64; K]]) -> (Vec<[f64; K]>, [f64; K]) {
    let mut g = Vec::new();
    let mut squares = [0.0; K];
    for values in stepped {
        let mut row = [0.0; K];
        for k in 0..K {
            row[k] = values[k] - nominal[k];
            squares[k] += row[k] * row[k];
        }
        g.push(row);
    }
    (g, squares.map(f64::sqrt))
}

/// The sensitivity estimate at a point, from its nominal run and one run a device
/// stepped by its sigma. A sigma of exactly zero fails: no shift source acted.
pub fn sensitivity(store: &Store, cell: &Cell, point: &Point, half_step: bool) -> Result<PointSensitivity> {
    if cell.devices.is_empty() {
        bail!("{}: the cell has no devices", cell.name);
    }
    let nominal = kinds(store, cell, point, Purpose::Nominal { half_step })?;
    let stepped = (0..cell.devices.len()).map(|device| kinds(store, cell, point, Purpose::Sensitivity { device, half_step })).collect::<Result<Vec<_>>>()?;
    let (g, sigma) = steps(nominal, &stepped);
    if let Some(k) = sigma.iter().position(|value| *value == 0.0) {
        bail!("{}: {} sensitivity sigma is exactly zero", place(cell, point, Purpose::Nominal { half_step }), KINDS[k]);
    }
    Ok(PointSensitivity { nominal, g, sigma })
}

/// Monte Carlo sigma at a point, ns, over the whole population.
pub fn monte_carlo(store: &Store, cell: &Cell, point: &Point) -> Result<[f64; 4]> {
    let mut samples = Vec::with_capacity(SAMPLES);
    for sample in 0..SAMPLES {
        samples.push(kinds(store, cell, point, Purpose::MonteCarlo { sample })?);
    }
    let mut spread = [0.0; 4];
    for k in 0..4 {
        // deviations from the first sample, so equal samples give exactly zero
        let deviations: Vec<f64> = samples.iter().map(|values| values[k] - samples[0][k]).collect();
        let mean = deviations.iter().sum::<f64>() / SAMPLES as f64;
        let squares: f64 = deviations.iter().map(|deviation| (deviation - mean) * (deviation - mean)).sum();
        spread[k] = (squares / (SAMPLES as f64 - 1.0)).sqrt();
        if spread[k] == 0.0 {
            bail!("{}: {} Monte Carlo sigma is exactly zero", place(cell, point, Purpose::MonteCarlo { sample: 0 }), KINDS[k]);
        }
    }
    Ok(spread)
}

/// The transient of a run that gives an arc's output edge: 0 while the input rises,
/// 1 while it falls.
pub fn transient_of(arc: &Arc, edge: OutputEdge) -> Result<usize> {
    match arc.sense {
        Sense::PositiveUnate => Ok(edge.index()),
        Sense::NegativeUnate => Ok(1 - edge.index()),
        Sense::NonUnate => bail!("{}: a simulated arc must have one sense", arc_label(arc)),
    }
}

/// Nominal and sigma tables of one simulated arc on its input's sigma grid. Every
/// nominal entry is simulated; a sigma entry is simulated or filled as the grid says.
pub fn arc_tables(store: &Store, how: Estimating, cell: &Cell, arc: usize, sigma_grid: &SigmaGrid) -> Result<ArcTables> {
    let grid = &sigma_grid.grid;
    grid.validate().with_context(|| format!("{} arc {}", cell.name, arc))?;
    let mut nominal = vec![vec![vec![0.0; grid.loads.len()]; grid.slews.len()]; 4];
    for (i, slew) in grid.slews.iter().enumerate() {
        for (j, load) in grid.loads.iter().enumerate() {
            let at = kinds(store, cell, &Point::new(&cell.name, arc, *slew, *load), Purpose::Nominal { half_step: false })?;
            for k in 0..4 {
                nominal[k][i][j] = at[k];
            }
        }
    }
    let mut sigma = vec![Vec::new(); 4];
    for edge in OutputEdge::BOTH {
        for (slot, k) in edge.kinds().iter().enumerate() {
            sigma[*k] = sigma_grid.table(edge, |slew, load| Ok(edge_sigma(store, how, cell, &Point::new(&cell.name, arc, slew, load), edge, false)?[slot]))?;
        }
    }
    let table = |values| Table::new(grid.slews.clone(), grid.loads.clone(), values);
    Ok(ArcTables {
        nominal: nominal.into_iter().map(table).collect::<Result<_>>()?,
        sigma: sigma.into_iter().map(table).collect::<Result<_>>()?,
    })
}

/// Tables of every simulated and default arc and the pin capacitances of one cell.
/// `grids` gives each input's grid; `vdd` is the state's supply in volts.
pub fn estimate_cell(store: &Store, how: Estimating, cell: &Cell, grids: &BTreeMap<String, SigmaGrid>, vdd: f64) -> Result<CellEstimates> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("{}: supply {} V is not positive", cell.name, vdd);
    }
    if cell.arcs.is_empty() {
        bail!("{}: the cell has no arcs", cell.name);
    }
    let grid = |input: &str| grids.get(input).with_context(|| format!("{}: input {} has no sigma grid", cell.name, input));
    let mut arcs = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        arcs.push(arc_tables(store, how, cell, index, grid(&arc.input)?)?);
    }

    // default arcs
    let mut defaults = Vec::new();
    for default in &cell.default_arcs {
        let label = default_label(default);
        if default.arcs.is_empty() {
            bail!("{} default arc {} has no simulated arcs", cell.name, label);
        }
        let members = default
            .arcs
            .iter()
            .map(|index| arcs.get(*index).with_context(|| format!("{} default arc {} names arc {}", cell.name, label, index)))
            .collect::<Result<Vec<_>>>()?;
        defaults.push(default_tables(&members).with_context(|| format!("{} default arc {}", cell.name, label))?);
    }

    // pin capacitance, at the middle kit slew and the smallest load
    let middle = *cell.kit_slews.get(cell.kit_slews.len().saturating_sub(1) / 2).with_context(|| format!("{} has no kit slews", cell.name))?;
    let mut capacitance = Vec::new();
    for pin in &cell.inputs {
        let index = cell
            .arcs
            .iter()
            .position(|arc| arc.input == *pin)
            .with_context(|| format!("{}: input {} has no arc to take its capacitance from", cell.name, pin))?;
        let grid = &grid(pin)?.grid;
        if !grid.slews.contains(&middle) {
            bail!("{}: kit slew {} ns is not on the grid of input {}", cell.name, middle, pin);
        }
        let point = Point::new(&cell.name, index, middle, grid.loads[0]);
        let purpose = Purpose::Nominal { half_step: false };
        let values = store.values(&point, purpose).with_context(|| format!("{}: no run", place(cell, &point, purpose)))?;
        let charge = |name: &str| -> Result<f64> {
            let value = *values.get(name).with_context(|| format!("{}: no value {}", place(cell, &point, purpose), name))?;
            if !value.is_finite() {
                bail!("{}: {} = {} is not finite", place(cell, &point, purpose), name, value);
            }
            Ok(value)
        };

        // charge into the pin is negative while the pin falls
        let rise = charge("rise_charge")? / vdd / PF;
        let fall = -charge("fall_charge")? / vdd / PF;
        if !(rise > 0.0 && fall > 0.0) {
            bail!(
                "{}: pin {} takes {} pF rising and {} pF falling, both must be positive (rise_charge positive, fall_charge negative)",
                place(cell, &point, purpose),
                pin,
                rise,
                fall
            );
        }
        capacitance.push(PinCapacitance { pin: pin.clone(), rise, fall });
    }

    Ok(CellEstimates { cell: cell.name.clone(), arcs, defaults, capacitance, global: Vec::new(), global_defaults: Vec::new() })
}

/// Adds the global sensitivities of every simulated and default arc to the estimates
/// of a cell, on the axes of its nominal tables.
pub fn add_global(store: &Store, cell: &Cell, grids: &BTreeMap<String, SigmaGrid>, vdd: f64, estimates: &mut CellEstimates) -> Result<()> {
    if estimates.arcs.len() != cell.arcs.len() || estimates.defaults.len() != cell.default_arcs.len() {
        bail!("{}: the estimates hold {} arcs and {} default arcs, the cell {} and {}", cell.name, estimates.arcs.len(), estimates.defaults.len(), cell.arcs.len(), cell.default_arcs.len());
    }
    let mut global = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        let grid = grids.get(&arc.input).with_context(|| format!("{}: input {} has no sigma grid", cell.name, arc.input))?;
        global.push(global_tables(store, cell, index, &grid.grid, vdd)?);
    }
    let mut global_defaults = Vec::new();
    for default in &cell.default_arcs {
        let sides = default
            .arcs
            .iter()
            .map(|index| Ok((estimates.arcs.get(*index).context("no such arc")?, global.get(*index).context("no such arc")?)))
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("{} default arc {}", cell.name, default_label(default)))?;
        global_defaults.push(default_global(&sides, vdd).with_context(|| format!("{} default arc {}", cell.name, default_label(default)))?);
    }
    estimates.global = global;
    estimates.global_defaults = global_defaults;
    Ok(())
}

#[cfg(test)]
pub(crate) mod testing {
    use crate::cells::{Arc, Cell, Clusters, DefaultArc, Device, DeviceKind, Sense};

    fn clusters() -> Clusters {
        Clusters { nmos: vec![0], pmos: vec![1], nmos_sigma: 0.012, pmos_sigma: 0.007 }
    }

    fn device(name: &str, kind: DeviceKind, sigma: f64) -> Device {
        Device {
            name: name.to_string(),
            kind,
            drain: "Y".to_string(),
            gate: "A".to_string(),
            source: "VSS".to_string(),
            bulk: "VSS".to_string(),
            w: 1e-6,
            l: 0.13e-6,
            m: 1.0,
            sigma,
        }
    }

    fn arc(input: &str, side: &[(&str, bool)], sense: Sense) -> Arc {
        Arc {
            input: input.to_string(),
            output: "Y".to_string(),
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            sense,
        }
    }

    /// A made-up two-input, two-device cell on a 2 by 2 grid. Input A has two side
    /// states and B one.
    pub fn cell() -> Cell {
        Cell {
            name: "test_cell".to_string(),
            inputs: vec!["A".to_string(), "B".to_string()],
            outputs: vec!["Y".to_string()],
            ports: ["Y", "A", "B", "VDD", "VSS"].iter().map(|p| p.to_string()).collect(),
            area: 1.0,
            functions: vec![("Y".to_string(), "(A^B)".to_string())],
            truth: vec![("Y".to_string(), vec![false, true, true, false])],
            devices: vec![device("XN0", DeviceKind::Nmos, 0.012), device("XP0", DeviceKind::Pmos, 0.007)],
            arcs: vec![
                arc("A", &[("B", false)], Sense::PositiveUnate),
                arc("A", &[("B", true)], Sense::NegativeUnate),
                arc("B", &[("A", false)], Sense::PositiveUnate),
            ],
            default_arcs: vec![
                DefaultArc { input: "A".to_string(), output: "Y".to_string(), sense: Sense::NonUnate, arcs: vec![0, 1] },
                DefaultArc { input: "B".to_string(), output: "Y".to_string(), sense: Sense::PositiveUnate, arcs: vec![2] },
            ],
            kit_slews: vec![0.1, 0.4],
            kit_loads: vec![0.01, 0.09],
            slews: vec![0.1, 0.4],
            loads: vec![0.01, 0.09],
            netlist: String::new(),
            bench_netlist: String::new(),
            clusters: vec![[clusters(), clusters()]; 3],
            literal: clusters(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Sense;
    use crate::estimate::grid::Grid;
    use crate::estimate::sample;
    use crate::simulate::plan::Values;
    use crate::simulate::plan::Estimator;
    use crate::units::NS;

    static NO_POPULATIONS: BTreeMap<String, Vec<Vec<f64>>> = BTreeMap::new();
    const SENSITIVITY: Estimating = Estimating { estimator: Estimator::Sensitivity, populations: &NO_POPULATIONS };

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-30)
    }

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table::new(vec![0.1, 0.4], vec![0.01, 0.09], values).unwrap()
    }

    fn kinds_in_seconds(values: [f64; 4]) -> Values {
        KINDS.iter().zip(values).map(|(kind, ns)| (kind.to_string(), ns * NS)).collect()
    }

    /// Supply at 1.2 V is stepped by 24 mV, 2.4 steps of 10 mV: a delay 0.6 ps shorter
    /// is -0.25 ps per 10 mV. A temperature 0.6 ps slower over 5 K is 0.12 ps per K, and
    /// a corner 0.6 ps slower over 0.1 is 6 ps per unit c.
    #[test]
    fn global_sensitivities_by_hand() {
        let cell = testing::cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let mut store = Store::default();
        store.insert(&point, Purpose::Nominal { half_step: false }, kinds_in_seconds([0.0500, 0.0400, 0.0300, 0.0200]));
        store.insert(&point, Purpose::Global { global: Global::Supply }, kinds_in_seconds([0.0494, 0.0406, 0.0300, 0.0200]));
        store.insert(&point, Purpose::Global { global: Global::Temperature }, kinds_in_seconds([0.0506, 0.0394, 0.0300, 0.0200]));
        store.insert(&point, Purpose::Global { global: Global::Corner }, kinds_in_seconds([0.0506, 0.0400, 0.0294, 0.0200]));
        let supply = global_sensitivity(&store, &cell, &point, Global::Supply, 1.2).unwrap();
        assert!(close(supply[0], -0.25, 1e-9) && close(supply[1], 0.25, 1e-9) && supply[2] == 0.0, "{:?}", supply);
        let temperature = global_sensitivity(&store, &cell, &point, Global::Temperature, 1.2).unwrap();
        assert!(close(temperature[0], 0.12, 1e-9) && close(temperature[1], -0.12, 1e-9), "{:?}", temperature);
        let corner = global_sensitivity(&store, &cell, &point, Global::Corner, 1.2).unwrap();
        assert!(close(corner[0], 6.0, 1e-9) && close(corner[2], -6.0, 1e-9), "{:?}", corner);
        // at 1.08 V the supply step is 2.16 steps of 10 mV
        assert!(close(global_sensitivity(&store, &cell, &point, Global::Supply, 1.08).unwrap()[0], -0.6 / 2.16, 1e-9));

        // a missing stepped run, a missing nominal run or a garbled value fails
        let other = Point::new(&cell.name, 0, 0.4, 0.01);
        store.insert(&other, Purpose::Nominal { half_step: false }, kinds_in_seconds([0.05, 0.04, 0.03, 0.02]));
        assert!(global_sensitivity(&store, &cell, &other, Global::Corner, 1.2).is_err());
        let lone = Point::new(&cell.name, 0, 0.4, 0.09);
        store.insert(&lone, Purpose::Global { global: Global::Supply }, kinds_in_seconds([0.05, 0.04, 0.03, 0.02]));
        assert!(global_sensitivity(&store, &cell, &lone, Global::Supply, 1.2).is_err());
        let mut garbled = kinds_in_seconds([0.05, 0.04, 0.03, 0.02]);
        garbled.insert("cell_fall".into(), f64::NAN);
        store.insert(&other, Purpose::Global { global: Global::Corner }, garbled);
        assert!(global_sensitivity(&store, &cell, &other, Global::Corner, 1.2).is_err());
    }

    /// A default arc's sensitivity is the change of its own table over the step, in
    /// either order of the side states. Away from a crossing it is the sensitivity of
    /// the slower state; at 100.0 ps against 99.9 ps with 50 and 80 ps per unit c, the
    /// table moves from 100.0 to 107.9 ps over c + 0.1, which is 79 ps per unit c.
    #[test]
    fn default_global_follows_its_own_table() {
        let tables = |nominal_ps: Vec<Vec<f64>>| ArcTables {
            nominal: vec![table(nominal_ps.iter().map(|row| row.iter().map(|ps| ps * PS_IN_NS).collect()).collect()); 4],
            sigma: vec![table(vec![vec![0.001; 2]; 2]); 4],
        };
        let global = |corner: Vec<Vec<f64>>| GlobalTables {
            supply: vec![table(vec![vec![-2.4, -4.8], vec![-1.2, 2.4]]); 4],
            temperature: vec![table(vec![vec![0.1, 0.2], vec![0.3, 0.4]]); 4],
            corner: vec![table(corner); 4],
        };
        let slow = (tables(vec![vec![100.0, 50.0], vec![120.0, 163.0]]), global(vec![vec![50.0, 10.0], vec![20.0, 30.0]]));
        let fast = (tables(vec![vec![99.9, 40.0], vec![100.0, 170.0]]), global(vec![vec![80.0, 10.0], vec![-20.0, 40.0]]));
        for members in [[(&slow.0, &slow.1), (&fast.0, &fast.1)], [(&fast.0, &fast.1), (&slow.0, &slow.1)]] {
            let default = default_global(&members, 1.2).unwrap();
            let corner = &default.corner[2].values;
            assert!(close(corner[0][0], 79.0, 1e-9), "{:?}", corner);
            assert!(close(corner[0][1], 10.0, 1e-9) && close(corner[1][0], 20.0, 1e-9) && close(corner[1][1], 40.0, 1e-9), "{:?}", corner);
            // supply: 2.4 steps of 10 mV; at the first entry the slower state rises
            // from 100.0 to 94.24 ps and the other to 94.14 ps
            assert!(close(default.supply[0].values[0][0], -2.4, 1e-9), "{:?}", default.supply[0].values);
            assert!(close(default.temperature[3].values[1][1], 0.4, 1e-9));
        }
        let mut skewed = fast.1.clone();
        skewed.corner[0].index_2[1] = 0.2;
        assert!(default_global(&[(&slow.0, &slow.1), (&fast.0, &skewed)], 1.2).is_err());
        assert!(default_global(&[], 1.2).is_err());
        assert!(default_global(&[(&slow.0, &slow.1)], 0.0).is_err());
    }

    #[test]
    fn largest_takes_each_entry_from_either_table() {
        let first = table(vec![vec![1.0, 5.0], vec![3.0, 2.0]]);
        let second = table(vec![vec![2.0, 4.0], vec![3.0, 7.0]]);
        let expected = table(vec![vec![2.0, 5.0], vec![3.0, 7.0]]);
        assert_eq!(largest(&[&first, &second]).unwrap(), expected);
        assert_eq!(largest(&[&second, &first]).unwrap(), expected);
        assert_eq!(largest(&[&first]).unwrap(), first);
    }

    #[test]
    fn default_tables_take_delay_and_sigma_from_either_state_in_either_order() {
        // every entry differs between the states; where one state has the larger
        // delay, the other has the larger sigma
        let state = |nominal: Vec<Vec<f64>>, sigma: Vec<Vec<f64>>| ArcTables { nominal: vec![table(nominal); 4], sigma: vec![table(sigma); 4] };
        let slow = state(vec![vec![0.050, 0.081], vec![0.120, 0.163]], vec![vec![0.0021, 0.0030], vec![0.0052, 0.0061]]);
        let wide = state(vec![vec![0.048, 0.085], vec![0.117, 0.170]], vec![vec![0.0024, 0.0027], vec![0.0055, 0.0058]]);
        let expected_nominal = table(vec![vec![0.050, 0.085], vec![0.120, 0.170]]);
        let expected_sigma = table(vec![vec![0.0024, 0.0030], vec![0.0055, 0.0061]]);
        for members in [[&slow, &wide], [&wide, &slow]] {
            let default = default_tables(&members).unwrap();
            assert!(default.nominal.iter().all(|t| *t == expected_nominal));
            assert!(default.sigma.iter().all(|t| *t == expected_sigma));
        }
        // at entry (0, 0) the delay comes from one state and the sigma from the other
        assert!(slow.nominal[0].values[0][0] > wide.nominal[0].values[0][0]);
        assert!(slow.sigma[0].values[0][0] < wide.sigma[0].values[0][0]);
        let short = ArcTables { nominal: slow.nominal.clone(), sigma: vec![] };
        assert!(default_tables(&[&slow, &short]).is_err());
        assert!(default_tables(&[]).is_err());
    }

    #[test]
    fn largest_refuses_other_axes_or_nothing() {
        let first = table(vec![vec![1.0, 5.0], vec![3.0, 2.0]]);
        let other_loads = Table::new(vec![0.1, 0.4], vec![0.01, 0.1], vec![vec![1.0, 5.0], vec![3.0, 2.0]]).unwrap();
        let other_slews = Table::new(vec![0.1, 0.5], vec![0.01, 0.09], vec![vec![1.0, 5.0], vec![3.0, 2.0]]).unwrap();
        assert!(largest(&[&first, &other_loads]).is_err());
        assert!(largest(&[&other_slews, &first]).is_err());
        assert!(largest(&[]).is_err());
        let mut broken = first.clone();
        broken.values[1][1] = f64::NAN;
        assert!(largest(&[&first, &broken]).is_err());
    }

    #[test]
    fn labels() {
        let cell = testing::cell();
        assert_eq!(arc_label(&cell.arcs[1]), "A->Y (B=1)");
        assert_eq!(default_label(&cell.default_arcs[0]), "A->Y");
        let mut lone = cell.arcs[0].clone();
        lone.side.clear();
        lone.sense = Sense::NegativeUnate;
        assert_eq!(arc_label(&lone), "A->Y");
    }

    // Measured values of the made-up cell: a linear model in the shifts, so the
    // sensitivity and the Monte Carlo sigma agree exactly. Seconds and coulombs.
    const VDD: f64 = 1.2;
    const RISE_CHARGE: f64 = 2.4e-15;
    const FALL_CHARGE: f64 = -3.0e-15;

    fn base(arc: usize, kind: usize, slew: f64, load: f64) -> f64 {
        (10.0 + 3.0 * arc as f64 + kind as f64 + 40.0 * slew + 200.0 * load + 30.0 * slew * load) * 1e-12
    }

    /// Seconds per volt of shift for each device; device 1 changes sign across the slew axis.
    fn gain(arc: usize, kind: usize, device: usize, slew: f64, load: f64) -> f64 {
        let scale = 1.0 + slew + 2.0 * load;
        let table = [[40e-12, 5e-12 * (0.2 - slew)], [8e-12, 30e-12]];
        let edge = kind % 2;
        table[edge][device] * scale * (1.0 + 0.5 * arc as f64)
    }

    fn measure(cell: &Cell, arc: usize, slew: f64, load: f64, shifts: &[f64]) -> Values {
        let mut values = Values::new();
        for (k, kind) in KINDS.iter().enumerate() {
            let shifted: f64 = shifts.iter().enumerate().map(|(d, shift)| gain(arc, k, d, slew, load) * shift).sum();
            values.insert(kind.to_string(), base(arc, k, slew, load) + shifted);
        }
        values.insert("rise_charge".to_string(), RISE_CHARGE * (1.0 + arc as f64));
        values.insert("fall_charge".to_string(), FALL_CHARGE * (1.0 + arc as f64));
        assert_eq!(shifts.len(), cell.devices.len());
        values
    }

    fn expected_sigma(cell: &Cell, arc: usize, kind: usize, slew: f64, load: f64) -> f64 {
        let sum: f64 = cell.devices.iter().enumerate().map(|(d, device)| (gain(arc, kind, d, slew, load) * device.sigma).powi(2)).sum();
        sum.sqrt() / NS
    }

    fn grids(cell: &Cell) -> BTreeMap<String, SigmaGrid> {
        let a = Grid { slews: vec![0.1, 0.2, 0.4], loads: vec![0.01, 0.09] };
        let b = Grid { slews: vec![0.1, 0.4], loads: vec![0.01, 0.03, 0.09] };
        assert_eq!(cell.inputs, ["A", "B"]);
        BTreeMap::from([("A".to_string(), SigmaGrid::new(a).unwrap()), ("B".to_string(), SigmaGrid::new(b).unwrap())])
    }

    fn fill(store: &mut Store, cell: &Cell, arc: usize, slew: f64, load: f64, half_step: bool) {
        let point = Point::new(&cell.name, arc, slew, load);
        let n = cell.devices.len();
        store.insert(&point, Purpose::Nominal { half_step }, measure(cell, arc, slew, load, &vec![0.0; n]));
        for (d, device) in cell.devices.iter().enumerate() {
            let mut shifts = vec![0.0; n];
            shifts[d] = device.sigma;
            store.insert(&point, Purpose::Sensitivity { device: d, half_step }, measure(cell, arc, slew, load, &shifts));
        }
        if !half_step {
            for global in Global::ALL {
                let mut values = measure(cell, arc, slew, load, &vec![0.0; n]);
                for kind in KINDS {
                    *values.get_mut(kind).unwrap() += global_move(global, arc);
                }
                store.insert(&point, Purpose::Global { global }, values);
            }
        }
    }

    /// Seconds that a stepped condition moves every kind of an arc: 0.1, 0.2 and 0.3
    /// ps for the supply, temperature and corner, times one plus the arc's index.
    fn global_move(global: Global, arc: usize) -> f64 {
        let index = Global::ALL.iter().position(|g| *g == global).unwrap();
        (index + 1) as f64 * 0.1e-12 * (1.0 + arc as f64)
    }

    fn bench(cell: &Cell) -> Store {
        let mut store = Store::default();
        let grids = grids(cell);
        for (arc, simulated) in cell.arcs.iter().enumerate() {
            for (slew, load) in grids[&simulated.input].grid.entries() {
                fill(&mut store, cell, arc, slew, load, false);
            }
        }
        store
    }

    #[test]
    fn estimates_of_a_linear_cell() {
        let cell = testing::cell();
        let grids = grids(&cell);
        let store = bench(&cell);
        let mut estimates = estimate_cell(&store, SENSITIVITY, &cell, &grids, VDD).unwrap();
        assert!(estimates.global.is_empty() && estimates.global_defaults.is_empty());
        assert!(add_global(&Store::default(), &cell, &grids, VDD, &mut estimates.clone()).is_err());
        add_global(&store, &cell, &grids, VDD, &mut estimates).unwrap();
        assert_eq!(estimates.cell, cell.name);
        assert_eq!(estimates.arcs.len(), 3);
        assert_eq!(estimates.defaults.len(), 2);

        // nominal and sigma tables share the grid of their input
        for (a, tables) in estimates.arcs.iter().enumerate() {
            let grid = &grids[&cell.arcs[a].input].grid;
            for k in 0..4 {
                assert!(tables.nominal[k].index_1 == grid.slews && tables.sigma[k].index_2 == grid.loads);
                assert!(tables.nominal[k].same_axes(&tables.sigma[k]));
                for (i, slew) in grid.slews.iter().enumerate() {
                    for (j, load) in grid.loads.iter().enumerate() {
                        assert!(close(tables.nominal[k].values[i][j], base(a, k, *slew, *load) / NS, 1e-12));
                        assert!(close(tables.sigma[k].values[i][j], expected_sigma(&cell, a, k, *slew, *load), 1e-9));
                    }
                }
            }
        }

        // global sensitivities in ps per step unit, 2.4 steps of 10 mV at 1.2 V
        assert_eq!(estimates.global.len(), 3);
        for (a, global) in estimates.global.iter().enumerate() {
            for (g, step) in [(Global::Supply, 2.4), (Global::Temperature, 5.0), (Global::Corner, 0.1)] {
                for table in global.of(g) {
                    assert!(table.same_axes(&estimates.arcs[a].nominal[0]));
                    for value in table.values.iter().flatten() {
                        assert!(close(*value, global_move(g, a) * 1e12 / step, 1e-6), "{} arc {}: {}", g.name(), a, value);
                    }
                }
            }
        }
        assert_eq!(estimates.global_defaults, [estimates.global[1].clone(), estimates.global[2].clone()]);

        // default A->Y takes arc 1, whose values are larger everywhere, and B->Y is arc 2
        assert_eq!(estimates.defaults[0].nominal, estimates.arcs[1].nominal);
        assert_eq!(estimates.defaults[0].sigma, estimates.arcs[1].sigma);
        assert_eq!(estimates.defaults[1].nominal, estimates.arcs[2].nominal);

        // capacitance from the first arc of each pin, pF
        assert_eq!(estimates.capacitance.len(), 2);
        assert_eq!(estimates.capacitance[0].pin, "A");
        assert!(close(estimates.capacitance[0].rise, 2.0e-3, 1e-12));
        assert!(close(estimates.capacitance[0].fall, 2.5e-3, 1e-12));
        assert_eq!(estimates.capacitance[1].pin, "B");
        assert!(close(estimates.capacitance[1].rise, 6.0e-3, 1e-12));
        assert!(close(estimates.capacitance[1].fall, 7.5e-3, 1e-12));
    }

    #[test]
    fn signed_sensitivities_keep_their_sign() {
        let cell = testing::cell();
        let store = bench(&cell);
        // device 1 of the rise kinds changes sign at 0.2 ns
        let below = sensitivity(&store, &cell, &Point::new(&cell.name, 0, 0.1, 0.01), false).unwrap();
        let above = sensitivity(&store, &cell, &Point::new(&cell.name, 0, 0.4, 0.01), false).unwrap();
        assert!(below.g[1][0] > 0.0 && above.g[1][0] < 0.0);
        assert!(below.g[0][0] > 0.0 && above.g[0][0] > 0.0);
    }

    #[test]
    fn default_arc_takes_the_larger_state_in_either_order() {
        let mut cell = testing::cell();
        cell.default_arcs[0].arcs = vec![1, 0];
        let estimates = estimate_cell(&bench(&cell), SENSITIVITY, &cell, &grids(&cell), VDD).unwrap();
        assert_eq!(estimates.defaults[0].nominal, estimates.arcs[1].nominal);
        assert_eq!(estimates.defaults[0].sigma, estimates.arcs[1].sigma);
    }

    #[test]
    fn monte_carlo_of_a_linear_cell_is_its_sensitivity_sigma() {
        // with a whitened population the sample covariance is exactly the identity
        let cell = testing::cell();
        let names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
        let population = sample::population(&cell.name, &names, SAMPLES).unwrap();
        let mut store = Store::default();
        let point = Point::new(&cell.name, 1, 0.3, 0.05);
        for (s, row) in population.iter().enumerate() {
            let shifts: Vec<f64> = row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect();
            store.insert(&point, Purpose::MonteCarlo { sample: s }, measure(&cell, 1, 0.3, 0.05, &shifts));
        }
        let sigma = monte_carlo(&store, &cell, &point).unwrap();
        for k in 0..4 {
            assert!(close(sigma[k], expected_sigma(&cell, 1, k, 0.3, 0.05), 1e-9), "kind {}", k);
        }

        // a missing sample fails, and so does a spread of exactly zero
        let mut short = Store::default();
        for s in 0..SAMPLES - 1 {
            short.insert(&point, Purpose::MonteCarlo { sample: s }, measure(&cell, 1, 0.3, 0.05, &[0.01, 0.0]));
        }
        assert!(format!("{:#}", monte_carlo(&short, &cell, &point).unwrap_err()).contains("sample 199"));
        short.insert(&point, Purpose::MonteCarlo { sample: SAMPLES - 1 }, measure(&cell, 1, 0.3, 0.05, &[0.01, 0.0]));
        let error = format!("{:#}", monte_carlo(&short, &cell, &point).unwrap_err());
        assert!(error.contains("cell_rise Monte Carlo sigma is exactly zero") && error.contains("A->Y (B=1)"), "{}", error);
    }

    fn error_of(cell: &Cell, store: &Store) -> String {
        format!("{:#}", estimate_cell(store, SENSITIVITY, cell, &grids(cell), VDD).unwrap_err())
    }

    fn edit(store: &mut Store, cell: &Cell, arc: usize, slew: f64, load: f64, purpose: Purpose, change: impl FnOnce(&mut Values)) {
        let point = Point::new(&cell.name, arc, slew, load);
        let mut values = store.values(&point, purpose).unwrap().clone();
        change(&mut values);
        store.insert(&point, purpose, values);
    }

    #[test]
    fn missing_run_fails() {
        let cell = testing::cell();
        let mut store = Store::default();
        let full = bench(&cell);
        for (arc, simulated) in cell.arcs.iter().enumerate() {
            for (slew, load) in grids(&cell)[&simulated.input].grid.entries() {
                if !(arc == 2 && slew == 0.4 && load == 0.03) {
                    fill(&mut store, &cell, arc, slew, load, false);
                }
            }
        }
        let error = error_of(&cell, &store);
        assert!(error.contains("B->Y (A=0)") && error.contains("0.4 ns") && error.contains("0.03 pF"), "{}", error);
        assert!(estimate_cell(&full, SENSITIVITY, &cell, &grids(&cell), VDD).is_ok());
    }

    #[test]
    fn missing_or_broken_value_fails() {
        let cell = testing::cell();
        let mut store = bench(&cell);
        edit(&mut store, &cell, 0, 0.4, 0.09, Purpose::Nominal { half_step: false }, |values| {
            values.remove("fall_transition");
        });
        let error = error_of(&cell, &store);
        assert!(error.contains("fall_transition") && error.contains("0.09 pF"), "{}", error);

        let mut store = bench(&cell);
        edit(&mut store, &cell, 1, 0.2, 0.01, Purpose::Sensitivity { device: 1, half_step: false }, |values| {
            values.insert("cell_rise".into(), f64::NAN);
        });
        let error = error_of(&cell, &store);
        assert!(error.contains("cell_rise") && error.contains("device 1 stepped"), "{}", error);
    }

    #[test]
    fn missing_or_wrong_charge_fails() {
        let cell = testing::cell();
        let mut store = bench(&cell);
        edit(&mut store, &cell, 2, 0.1, 0.01, Purpose::Nominal { half_step: false }, |values| {
            values.remove("rise_charge");
        });
        let error = error_of(&cell, &store);
        assert!(error.contains("rise_charge") && error.contains("B->Y"), "{}", error);

        let mut store = bench(&cell);
        edit(&mut store, &cell, 0, 0.1, 0.01, Purpose::Nominal { half_step: false }, |values| {
            values.insert("fall_charge".into(), 3.0e-15);
        });
        assert!(error_of(&cell, &store).contains("pin A"));
    }

    #[test]
    fn zero_sensitivity_sigma_fails() {
        let cell = testing::cell();
        let mut store = bench(&cell);
        let centre = store.values(&Point::new(&cell.name, 2, 0.1, 0.09), Purpose::Nominal { half_step: false }).unwrap()["rise_transition"];
        for device in 0..2 {
            edit(&mut store, &cell, 2, 0.1, 0.09, Purpose::Sensitivity { device, half_step: false }, |values| {
                values.insert("rise_transition".into(), centre);
            });
        }
        let error = error_of(&cell, &store);
        assert!(error.contains("rise_transition sensitivity sigma is exactly zero") && error.contains("B->Y"), "{}", error);
    }

    #[test]
    fn half_step_runs_are_their_own_estimate() {
        let cell = testing::cell();
        let mut store = bench(&cell);
        let point = Point::new(&cell.name, 0, 0.2, 0.09);
        assert!(sensitivity(&store, &cell, &point, true).is_err());
        fill(&mut store, &cell, 0, 0.2, 0.09, true);
        assert_eq!(sensitivity(&store, &cell, &point, true).unwrap(), sensitivity(&store, &cell, &point, false).unwrap());
    }

    #[test]
    fn bad_supply_or_missing_grid_fails() {
        let cell = testing::cell();
        let store = bench(&cell);
        assert!(estimate_cell(&store, SENSITIVITY, &cell, &grids(&cell), 0.0).is_err());
        assert!(estimate_cell(&store, SENSITIVITY, &cell, &grids(&cell), f64::NAN).is_err());
        let mut grids = grids(&cell);
        grids.remove("B");
        assert!(format!("{:#}", estimate_cell(&store, SENSITIVITY, &cell, &grids, VDD).unwrap_err()).contains("input B has no sigma grid"));
    }
}
