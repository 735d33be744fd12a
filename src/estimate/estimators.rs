use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use nalgebra::DMatrix;

use crate::cells::{Cell, DeviceKind};
use crate::estimate::design::{Design, Surface};
use crate::estimate::{place, steps, transient_of, KINDS};
use crate::simulate::job::{OutputEdge, Purpose};
use crate::simulate::plan::{clusters_of, ns, Estimator, Planner, Point, Store};

/// The estimator of a sigma and the populations, by cell, over which the design of
/// experiments takes the spread of its surface.
#[derive(Clone, Copy)]
pub struct Estimating<'a> {
    pub estimator: Estimator,
    pub populations: &'a BTreeMap<String, Vec<Vec<f64>>>,
}

impl<'a> Estimating<'a> {
    /// The estimator and populations of a planner.
    pub fn of(planner: &'a Planner) -> Estimating<'a> {
        Estimating { estimator: planner.estimator, populations: planner.populations }
    }
}

/// One step of a linear response: the change `g` of its run from the nominal run, ns,
/// and the weights that give its standard normal variable from the gate shifts, per volt.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub g: f64,
    pub weights: Vec<f64>,
}

/// The response of one table kind at one point, as an estimator models it.
#[derive(Clone, Debug)]
pub enum Response {
    /// D = D0 + sum of g z over the steps, with independent standard normal z
    Linear { nominal: f64, steps: Vec<Step> },
    /// the design's quadratic surface in the gate shifts
    Surface { nominal: f64, surface: Surface },
}

impl Response {
    /// Predicted value for the gate shifts of one sample, volts.
    pub fn at(&self, shifts: &[f64]) -> Result<f64> {
        match self {
            Response::Linear { nominal, steps } => {
                let mut value = *nominal;
                for step in steps {
                    if step.weights.len() != shifts.len() {
                        bail!("a step weighs {} devices, the sample shifts {}", step.weights.len(), shifts.len());
                    }
                    value += step.g * step.weights.iter().zip(shifts).map(|(weight, shift)| weight * shift).sum::<f64>();
                }
                Ok(value)
            }
            Response::Surface { surface, .. } => surface.at(shifts),
        }
    }

    pub fn nominal(&self) -> f64 {
        match self {
            Response::Linear { nominal, .. } | Response::Surface { nominal, .. } => *nominal,
        }
    }

    /// Sigma of the response: the root sum of squares of a linear one's steps, or the
    /// spread of the surface over the population's gate shifts.
    pub fn sigma(&self, population: &[Vec<f64>]) -> Result<f64> {
        match self {
            Response::Linear { steps, .. } => Ok(steps.iter().map(|step| step.g * step.g).sum::<f64>().sqrt()),
            Response::Surface { surface, .. } => Ok(surface.moments(population)?.sigma),
        }
    }
}

/// Gate shifts of every sample of a population, volts.
pub fn sample_shifts(cell: &Cell, population: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    population
        .iter()
        .enumerate()
        .map(|(sample, row)| {
            if row.len() != cell.devices.len() {
                bail!("{}: population row {} has {} values for {} devices", cell.name, sample, row.len(), cell.devices.len());
            }
            Ok(row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect())
        })
        .collect()
}

/// The design of experiments of a cell: its gate shifts are independent, so the
/// covariance is diagonal and the principal axes are the device axes.
pub fn design_of(cell: &Cell) -> Result<Design> {
    let variances: Vec<f64> = cell.devices.iter().map(|device| device.sigma * device.sigma).collect();
    Design::new(&DMatrix::from_diagonal(&nalgebra::DVector::from_vec(variances))).with_context(|| format!("design of experiments of {}", cell.name))
}

/// Gate shifts of one point of a cell's design of experiments, volts.
pub fn design_point(cell: &Cell, axis: usize, plus: bool) -> Result<Vec<f64>> {
    design_of(cell)?.point(axis, plus)
}

/// Gate area of a device, square micrometres.
fn area(cell: &Cell, device: usize) -> f64 {
    let device = &cell.devices[device];
    device.m * device.w * device.l * 1e12
}

/// Weights that give a cluster's standard normal variable from the gate shifts: the
/// area-weighted mean shift of its devices over the cluster's sigma. Its variance is
/// exactly one, because each device's variance is A squared over its area.
pub fn cluster_weights(cell: &Cell, members: &[usize], sigma: f64) -> Result<Vec<f64>> {
    if members.is_empty() || !(sigma > 0.0) {
        bail!("{}: a cluster of {} devices with sigma {} V", cell.name, members.len(), sigma);
    }
    if let Some(member) = members.iter().find(|member| **member >= cell.devices.len()) {
        bail!("{}: a cluster names device {} of {}", cell.name, member, cell.devices.len());
    }
    let total: f64 = members.iter().map(|member| area(cell, *member)).sum();
    let mut weights = vec![0.0; cell.devices.len()];
    for member in members {
        weights[*member] = area(cell, *member) / total / sigma;
    }
    Ok(weights)
}

/// The literal clusters of a cell: every nmos and every pmos device.
pub fn literal_members(cell: &Cell, kind: DeviceKind) -> Vec<usize> {
    (0..cell.devices.len()).filter(|device| cell.devices[*device].kind == kind).collect()
}

/// Delay and transition of one output edge from one run, ns, in the order of `edge.kinds()`.
pub fn edge_values(store: &Store, cell: &Cell, point: &Point, purpose: Purpose, edge: OutputEdge) -> Result<[f64; 2]> {
    let arc = cell.arcs.get(point.arc).with_context(|| format!("{} has no arc {}", cell.name, point.arc))?;
    let transient = transient_of(arc, edge)?;
    let values = store
        .transient_values(point, purpose, transient)
        .with_context(|| format!("{}: no run of the output {} edge", place(cell, point, purpose), edge.name()))?;
    let mut out = [0.0; 2];
    for (slot, k) in edge.kinds().iter().enumerate() {
        out[slot] = ns(values, KINDS[*k]).with_context(|| place(cell, point, purpose))?;
    }
    Ok(out)
}

/// The responses of the delay and transition of one output edge at a point, in the
/// order of `edge.kinds()`, as the estimator models them from its runs.
pub fn edge_responses(store: &Store, estimator: Estimator, cell: &Cell, point: &Point, edge: OutputEdge, half_step: bool) -> Result<[Response; 2]> {
    if cell.devices.is_empty() {
        bail!("{}: the cell has no devices", cell.name);
    }
    let nominal = edge_values(store, cell, point, Purpose::Nominal { half_step }, edge)?;
    let linear = |runs: Vec<(Purpose, Vec<f64>)>| -> Result<[Response; 2]> {
        let mut steps = [Vec::new(), Vec::new()];
        for (purpose, weights) in runs {
            let values = edge_values(store, cell, point, purpose, edge)?;
            for slot in 0..2 {
                steps[slot].push(Step { g: values[slot] - nominal[slot], weights: weights.clone() });
            }
        }
        let [first, second] = steps;
        Ok([Response::Linear { nominal: nominal[0], steps: first }, Response::Linear { nominal: nominal[1], steps: second }])
    };
    match estimator {
        Estimator::Sensitivity => {
            let mut stepped = Vec::new();
            for (device, shifted) in cell.devices.iter().enumerate() {
                if !(shifted.sigma > 0.0) {
                    bail!("{} device {} has no positive sigma", cell.name, shifted.name);
                }
                stepped.push(edge_values(store, cell, point, Purpose::Sensitivity { device, half_step }, edge)?);
            }
            let (g, _) = steps(nominal, &stepped);
            let response = |slot: usize| {
                let steps = g
                    .iter()
                    .enumerate()
                    .map(|(device, row)| {
                        let mut weights = vec![0.0; cell.devices.len()];
                        weights[device] = 1.0 / cell.devices[device].sigma;
                        Step { g: row[slot], weights }
                    })
                    .collect();
                Response::Linear { nominal: nominal[slot], steps }
            };
            Ok([response(0), response(1)])
        }
        Estimator::Cluster | Estimator::ClusterLiteral => {
            let literal = estimator == Estimator::ClusterLiteral;
            let arc = cell.arcs.get(point.arc).with_context(|| format!("{} has no arc {}", cell.name, point.arc))?;
            let transient = transient_of(arc, edge)?;
            let clusters = clusters_of(cell, point.arc, transient, literal)?;
            let mut runs = Vec::new();
            for (pmos, members, sigma) in [(false, &clusters.nmos, clusters.nmos_sigma), (true, &clusters.pmos, clusters.pmos_sigma)] {
                runs.push((Purpose::Cluster { transient, pmos, literal, half_step }, cluster_weights(cell, members, sigma)?));
            }
            linear(runs)
        }
        Estimator::Design => {
            let design = design_of(cell)?;
            let mut values = [Vec::new(), Vec::new()];
            for axis in 0..design.dimension() {
                let plus = edge_values(store, cell, point, Purpose::Design { axis, plus: true, half_step }, edge)?;
                let minus = edge_values(store, cell, point, Purpose::Design { axis, plus: false, half_step }, edge)?;
                for slot in 0..2 {
                    values[slot].push((plus[slot], minus[slot]));
                }
            }
            let fit = |slot: usize| -> Result<Response> {
                let surface = design.fit(nominal[slot], &values[slot]).with_context(|| place(cell, point, Purpose::Nominal { half_step }))?;
                Ok(Response::Surface { nominal: nominal[slot], surface })
            };
            Ok([fit(0)?, fit(1)?])
        }
    }
}

/// The sigma of one output edge at a point, ns, in the order of `edge.kinds()`. A
/// sigma of exactly zero fails: no shift source acted.
pub fn edge_sigma(store: &Store, how: Estimating, cell: &Cell, point: &Point, edge: OutputEdge, half_step: bool) -> Result<[f64; 2]> {
    let responses = edge_responses(store, how.estimator, cell, point, edge, half_step)?;
    let population = match how.estimator {
        Estimator::Design => how.populations.get(&cell.name).with_context(|| format!("{} has no population", cell.name))?.as_slice(),
        _ => &[],
    };
    let shifts = if population.is_empty() { Vec::new() } else { sample_shifts(cell, population)? };
    let mut sigma = [0.0; 2];
    for slot in 0..2 {
        sigma[slot] = responses[slot].sigma(&shifts)?;
        let kind = KINDS[edge.kinds()[slot]];
        if sigma[slot] == 0.0 {
            bail!("{}: {} {} sigma is exactly zero", place(cell, point, Purpose::Nominal { half_step }), kind, how.estimator.name());
        }
        if !sigma[slot].is_finite() {
            bail!("{}: {} {} sigma is {}", place(cell, point, Purpose::Nominal { half_step }), kind, how.estimator.name(), sigma[slot]);
        }
    }
    Ok(sigma)
}

/// The sigma of every table kind at a point, ns, in KINDS order.
pub fn point_sigma(store: &Store, how: Estimating, cell: &Cell, point: &Point, half_step: bool) -> Result<[f64; 4]> {
    let mut sigma = [0.0; 4];
    for edge in OutputEdge::BOTH {
        let values = edge_sigma(store, how, cell, point, edge, half_step)?;
        for (slot, k) in edge.kinds().iter().enumerate() {
            sigma[*k] = values[slot];
        }
    }
    Ok(sigma)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Clusters;
    use crate::estimate::sample;
    use crate::estimate::testing;
    use crate::simulate::plan::{Values, SAMPLES};

    // A made-up response in the gate shifts, seconds: linear in both devices, with a
    // square term on the nmos that only the design of experiments sees.
    const GAIN: [[f64; 2]; 4] = [[30e-12, -4e-12], [6e-12, 25e-12], [50e-12, 2e-12], [-3e-12, 40e-12]];
    const SQUARE: f64 = 2e-9;

    fn response(kind: usize, shifts: &[f64]) -> f64 {
        (20.0 + kind as f64) * 1e-12 + GAIN[kind][0] * shifts[0] + GAIN[kind][1] * shifts[1] + SQUARE * shifts[0] * shifts[0]
    }

    fn values(shifts: &[f64]) -> Values {
        KINDS.iter().enumerate().map(|(k, kind)| (kind.to_string(), response(k, shifts))).collect()
    }

    fn cell() -> Cell {
        let mut cell = testing::cell();
        let clusters = Clusters { nmos: vec![0], pmos: vec![1], nmos_sigma: cell.devices[0].sigma, pmos_sigma: cell.devices[1].sigma };
        cell.clusters = vec![[clusters.clone(), clusters.clone()]; cell.arcs.len()];
        cell.literal = clusters;
        cell
    }

    fn store(cell: &Cell, point: &Point) -> Store {
        let mut store = Store::default();
        let n = cell.devices.len();
        store.insert(point, Purpose::Nominal { half_step: false }, values(&vec![0.0; n]));
        for device in 0..n {
            let mut shifts = vec![0.0; n];
            shifts[device] = cell.devices[device].sigma;
            store.insert(point, Purpose::Sensitivity { device, half_step: false }, values(&shifts));
        }
        for transient in [0, 1] {
            for pmos in [false, true] {
                for literal in [false, true] {
                    let shifts = crate::simulate::plan::cluster_shifts(cell, point.arc, transient, pmos, literal).unwrap();
                    store.insert(point, Purpose::Cluster { transient, pmos, literal, half_step: false }, values(&shifts));
                }
            }
        }
        for axis in 0..n {
            for plus in [true, false] {
                store.insert(point, Purpose::Design { axis, plus, half_step: false }, values(&design_point(cell, axis, plus).unwrap()));
            }
        }
        store
    }

    fn populations(cell: &Cell) -> BTreeMap<String, Vec<Vec<f64>>> {
        let names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
        BTreeMap::from([(cell.name.clone(), sample::population(&cell.name, &names, SAMPLES).unwrap())])
    }

    #[test]
    fn each_estimator_of_a_made_up_response() {
        let cell = cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let store = store(&cell, &point);
        let populations = populations(&cell);
        let sigma = |estimator| point_sigma(&store, Estimating { estimator, populations: &populations }, &cell, &point, false).unwrap();
        let (n, p) = (cell.devices[0].sigma, cell.devices[1].sigma);
        for k in 0..4 {
            // a one-sigma step of the nmos adds the square term once
            let g_n = GAIN[k][0] * n + SQUARE * n * n;
            let g_p = GAIN[k][1] * p;
            let linear = (g_n * g_n + g_p * g_p).sqrt() / 1e-9;
            assert!((sigma(Estimator::Sensitivity)[k] - linear).abs() < 1e-12 * linear, "{}", KINDS[k]);
            // each cluster holds one device with that device's sigma, so it steps the same
            assert!((sigma(Estimator::Cluster)[k] - linear).abs() < 1e-12 * linear, "{}", KINDS[k]);
            assert!((sigma(Estimator::ClusterLiteral)[k] - linear).abs() < 1e-12 * linear, "{}", KINDS[k]);

            // the surface is the response itself, so its spread over the samples is the
            // spread of the response over them
            let shifts = sample_shifts(&cell, &populations[&cell.name]).unwrap();
            let exact: Vec<f64> = shifts.iter().map(|shift| response(k, shift) / 1e-9).collect();
            let spread = crate::estimate::design::Moments::of(&exact).unwrap().sigma;
            assert!((sigma(Estimator::Design)[k] - spread).abs() < 1e-9 * spread, "{}: {} against {}", KINDS[k], sigma(Estimator::Design)[k], spread);
        }
    }

    #[test]
    fn a_cluster_weighs_its_devices_by_area() {
        let mut cell = cell();
        cell.devices[1].kind = DeviceKind::Nmos;
        cell.devices[1].w = 3e-6;
        // areas 0.13 and 0.39 square micrometres, so the weights are a quarter and three
        // quarters of the mean, over the cluster's sigma
        let weights = cluster_weights(&cell, &[0, 1], 0.002).unwrap();
        assert!((weights[0] - 0.25 / 0.002).abs() < 1e-9 && (weights[1] - 0.75 / 0.002).abs() < 1e-9, "{:?}", weights);
        assert!(cluster_weights(&cell, &[], 0.002).is_err());
        assert!(cluster_weights(&cell, &[0], 0.0).is_err());
        assert!(cluster_weights(&cell, &[2], 0.002).is_err());
        assert_eq!(literal_members(&cell, DeviceKind::Nmos), [0, 1]);
        assert!(literal_members(&cell, DeviceKind::Pmos).is_empty());
    }

    #[test]
    fn a_missing_or_garbled_run_fails_every_estimator() {
        let cell = cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let populations = populations(&cell);
        for (estimator, purpose) in [
            (Estimator::Sensitivity, Purpose::Sensitivity { device: 1, half_step: false }),
            (Estimator::Cluster, Purpose::Cluster { transient: 0, pmos: true, literal: false, half_step: false }),
            (Estimator::ClusterLiteral, Purpose::Cluster { transient: 1, pmos: false, literal: true, half_step: false }),
            (Estimator::Design, Purpose::Design { axis: 1, plus: false, half_step: false }),
        ] {
            let how = Estimating { estimator, populations: &populations };
            let mut garbled = store(&cell, &point);
            let mut broken = garbled.values(&point, purpose).unwrap().clone();
            broken.insert("cell_fall".to_string(), f64::NAN);
            broken.insert("cell_rise".to_string(), f64::NAN);
            garbled.insert(&point, purpose, broken);
            let error = format!("{:#}", point_sigma(&garbled, how, &cell, &point, false).unwrap_err());
            assert!(error.contains("NaN is not finite"), "{}: {}", estimator.name(), error);

            let mut missing = store(&cell, &point);
            let mut short = missing.values(&point, purpose).unwrap().clone();
            short.remove("rise_transition");
            short.remove("fall_transition");
            missing.insert(&point, purpose, short);
            assert!(point_sigma(&missing, how, &cell, &point, false).is_err(), "{}", estimator.name());
            assert!(point_sigma(&Store::default(), how, &cell, &point, false).is_err(), "{}", estimator.name());
        }

        // the design needs its population, the others do not
        let none = BTreeMap::new();
        let full = store(&cell, &point);
        assert!(point_sigma(&full, Estimating { estimator: Estimator::Design, populations: &none }, &cell, &point, false).is_err());
        assert!(point_sigma(&full, Estimating { estimator: Estimator::Cluster, populations: &none }, &cell, &point, false).is_ok());
    }

    #[test]
    fn a_run_equal_to_the_nominal_fails() {
        let cell = cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let populations = populations(&cell);
        let mut store = store(&cell, &point);
        let nominal = store.values(&point, Purpose::Nominal { half_step: false }).unwrap().clone();
        for transient in [0, 1] {
            for pmos in [false, true] {
                store.insert(&point, Purpose::Cluster { transient, pmos, literal: false, half_step: false }, nominal.clone());
            }
        }
        let error = format!("{:#}", point_sigma(&store, Estimating { estimator: Estimator::Cluster, populations: &populations }, &cell, &point, false).unwrap_err());
        assert!(error.contains("cluster sigma is exactly zero"), "{}", error);
    }
}
