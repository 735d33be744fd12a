pub mod check;
pub mod sample;

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::{Arc, Cell, DefaultArc};
use crate::simulate::job::{Job, JobResult, Purpose, Run};
use crate::simulate::plan::SAMPLES;

use crate::table::Table;
use crate::units::{NS, PF};

/// Table kinds in the order used by every per-kind array.
pub const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Nominal and sigma tables of one arc, each in KINDS order, ns.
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
    /// tested points (slew ns, load pF), inside first
    pub points: Vec<(f64, f64)>,
    /// Monte Carlo sigma, ns, per Cell::arcs, per tested point, in KINDS order
    pub monte_carlo: Vec<Vec<[f64; 4]>>,
    /// one per input, in Cell::inputs order
    pub capacitance: Vec<PinCapacitance>,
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

/// The tested points (slew ns, load pF): inside, the last interval of the sigma grid, and the grid
/// entries of the fastest and the slowest slew at the smallest load, where a fast
/// output edge meets the step rule.
pub const TESTED_POINTS: usize = 4;

pub fn tested_points(cell: &Cell) -> Result<Vec<(f64, f64)>> {
    let (slew_inside, slew_last) = axis_points(cell, "slew", "ns", &cell.kit_slews, &cell.sigma_slews)?;
    let (load_inside, load_last) = axis_points(cell, "load", "pF", &cell.kit_loads, &cell.sigma_loads)?;
    let fastest = cell.sigma_slews[0];
    let slowest = cell.sigma_slews[cell.sigma_slews.len() - 1];
    let smallest = cell.sigma_loads[0];
    Ok(vec![(slew_inside, load_inside), (slew_last, load_last), (fastest, smallest), (slowest, smallest)])
}

fn check_index(cell: &Cell, what: &str, values: &[f64]) -> Result<()> {
    if values.len() < 2 {
        bail!("{}: the {} index holds {} values, at least 2 are needed", cell.name, what, values.len());
    }
    if let Some(value) = values.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("{}: the {} index holds {}, every value must be positive", cell.name, what, value);
    }
    if let Some(pair) = values.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("{}: the {} index is not strictly increasing ({} then {})", cell.name, what, pair[0], pair[1]);
    }
    Ok(())
}

fn axis_points(cell: &Cell, axis: &str, unit: &str, kit: &[f64], written: &[f64]) -> Result<(f64, f64)> {
    check_index(cell, &format!("kit {}", axis), kit)?;
    check_index(cell, &format!("written {}", axis), written)?;
    let m = (kit.len() - 1) / 2;
    let inside = (kit[m] * kit[m + 1]).sqrt();
    let (low, high) = (written[written.len() - 2], written[written.len() - 1]);
    let last = (low * high).sqrt();
    if !(low < last && last < high) {
        bail!(
            "{}: the last tested {} {} {} does not lie inside the last interval {} to {} {} of the written grid",
            cell.name, axis, last, unit, low, high, unit
        );
    }
    Ok((inside, last))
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

/// A run found in the jobs, with its job and measured values.
struct Found<'a> {
    job: &'a Job,
    run: &'a Run,
    values: &'a BTreeMap<String, f64>,
}

#[derive(Default)]
struct ArcRuns<'a> {
    jobs: Vec<&'a str>,
    nominal: BTreeMap<(usize, usize), Found<'a>>,
    sensitivity: BTreeMap<(usize, usize, usize), Found<'a>>,
    monte_carlo: BTreeMap<(usize, usize), Found<'a>>,
}

/// Relative agreement for figures that went through a JSON record.
fn agrees(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

struct Scope<'a> {
    cell: &'a Cell,
    label: String,
}

impl<'a> Scope<'a> {
    fn at(&self, found: &Found) -> String {
        format!(
            "{} arc {}, {}, job {} run {}",
            self.cell.name,
            self.label,
            found.run.purpose.describe(found.run.slew, found.run.load),
            found.job.id,
            found.run.id
        )
    }

    /// A measured value in SI units, present and finite.
    fn value(&self, found: &Found, name: &str) -> Result<f64> {
        let value = *found.values.get(name).with_context(|| format!("{}: no value {}", self.at(found), name))?;
        if !value.is_finite() {
            bail!("{}: {} = {} is not finite", self.at(found), name, value);
        }
        Ok(value)
    }

    fn check_run(&self, found: &Found, slew: f64, load: f64, shifts: &[f64]) -> Result<()> {
        let run = found.run;
        if !agrees(run.slew, slew) || !agrees(run.load, load) {
            bail!("{}: the run is at {} ns, {} pF, expected {} ns, {} pF", self.at(found), run.slew, run.load, slew, load);
        }
        if run.shifts.len() != shifts.len() {
            bail!("{}: the run gives {} shifts for {} devices", self.at(found), run.shifts.len(), shifts.len());
        }
        for (device, (given, expected)) in run.shifts.iter().zip(shifts).enumerate() {
            if !agrees(*given, *expected) {
                bail!(
                    "{}: device {} is shifted by {} V, expected {} V",
                    self.at(found),
                    self.cell.devices[device].name,
                    given,
                    expected
                );
            }
        }
        Ok(())
    }
}

/// Where each value of the nominal grid stands in the sigma grid.
fn positions(cell: &Cell, axis: &str, nominal: &[f64], sigma: &[f64]) -> Result<Vec<usize>> {
    nominal
        .iter()
        .map(|value| {
            sigma.iter().position(|v| v == value).with_context(|| {
                format!("{}: nominal {} {} is not on the sigma grid", cell.name, axis, value)
            })
        })
        .collect()
}

fn index_runs<'a>(cell: &Cell, jobs: &'a [Job], results: &'a BTreeMap<String, JobResult>) -> Result<Vec<ArcRuns<'a>>> {
    let mut arcs: Vec<ArcRuns> = (0..cell.arcs.len()).map(|_| ArcRuns::default()).collect();
    let (grid_slews, grid_loads, n) = (cell.sigma_slews.len(), cell.sigma_loads.len(), cell.devices.len());
    for job in jobs.iter().filter(|job| job.cell == cell.name) {
        let arc = arcs
            .get_mut(job.arc)
            .with_context(|| format!("{}: job {} names arc {}, the cell has {}", cell.name, job.id, job.arc, cell.arcs.len()))?;
        let label = arc_label(&cell.arcs[job.arc]);
        let result = results
            .get(&job.id)
            .with_context(|| format!("{} arc {}: job {} has no result", cell.name, label, job.id))?;
        if result.job != job.id {
            bail!("{} arc {}: the result filed for job {} belongs to job {}", cell.name, label, job.id, result.job);
        }
        for id in result.runs.keys() {
            if !job.runs.iter().any(|run| run.id == *id) {
                bail!("{} arc {}: the result of job {} holds run {}, which the job does not hold", cell.name, label, job.id, id);
            }
        }
        arc.jobs.push(&job.id);

        let mut ids = BTreeSet::new();
        for run in &job.runs {
            let place = || format!("{} arc {}, {}, job {} run {}", cell.name, label, run.purpose.describe(run.slew, run.load), job.id, run.id);
            if !ids.insert(run.id) {
                bail!("{}: the run id is used twice in the job", place());
            }
            let values = result.runs.get(&run.id).with_context(|| format!("{}: the run has no result", place()))?;
            let found = Found { job, run, values };
            let duplicate = match run.purpose {
                Purpose::Probe { .. } => bail!("{}: a probe run sets a step and is no estimate", place()),
                Purpose::Nominal { slew, load } => {
                    if slew >= grid_slews || load >= grid_loads {
                        bail!("{}: grid entry ({}, {}) lies outside the {} by {} grid", place(), slew, load, grid_slews, grid_loads);
                    }
                    arc.nominal.insert((slew, load), found).is_some()
                }
                Purpose::Sensitivity { slew, load, device } => {
                    if slew >= grid_slews || load >= grid_loads || device >= n {
                        bail!("{}: grid entry ({}, {}) or device {} lies outside the cell", place(), slew, load, device);
                    }
                    arc.sensitivity.insert((slew, load, device), found).is_some()
                }
                Purpose::MonteCarlo { point, sample } => {
                    if point >= TESTED_POINTS || sample >= SAMPLES {
                        bail!("{}: there are {} tested points and {} samples", place(), TESTED_POINTS, SAMPLES);
                    }
                    arc.monte_carlo.insert((point, sample), found).is_some()
                }
            };
            if duplicate {
                bail!("{}: another run of the cell's jobs has the same purpose", place());
            }
        }
    }
    Ok(arcs)
}

/// Nominal and sigma tables, Monte Carlo sigma at the tested points and pin capacitance
/// of one cell, in ns and pF. `jobs` are the jobs of one state's arc decks (others are
/// refused as duplicates), `results` their results by job id, and `vdd` the state's supply
/// in volts.
pub fn estimate_cell(cell: &Cell, jobs: &[Job], results: &BTreeMap<String, JobResult>, vdd: f64) -> Result<CellEstimates> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("{}: supply {} V is not positive", cell.name, vdd);
    }
    if cell.devices.is_empty() {
        bail!("{}: the cell has no devices", cell.name);
    }
    if cell.arcs.is_empty() {
        bail!("{}: the cell has no arcs", cell.name);
    }
    let points = tested_points(cell)?;
    let device_names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
    let population = sample::population(&cell.name, &device_names, SAMPLES)?;
    let runs = index_runs(cell, jobs, results)?;
    let n = cell.devices.len();
    let zero = vec![0.0; n];

    let slew_rows = positions(cell, "slew", &cell.slews, &cell.sigma_slews)?;
    let load_columns = positions(cell, "load", &cell.loads, &cell.sigma_loads)?;
    let mut arcs = Vec::new();
    let mut monte_carlo = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        let scope = Scope { cell, label: arc_label(arc) };
        let found = &runs[index];
        let searched = if found.jobs.is_empty() { "none".to_string() } else { found.jobs.join(", ") };

        // nominal and sensitivity on the sigma grid
        let mut nominal = vec![vec![vec![0.0; cell.sigma_loads.len()]; cell.sigma_slews.len()]; 4];
        let mut sigma = nominal.clone();
        for (i, slew) in cell.sigma_slews.iter().enumerate() {
            for (j, load) in cell.sigma_loads.iter().enumerate() {
                let centre = found.nominal.get(&(i, j)).with_context(|| {
                    format!("{} arc {}: no nominal run at {} ns, {} pF in jobs {}", cell.name, scope.label, slew, load, searched)
                })?;
                scope.check_run(centre, *slew, *load, &zero)?;
                let mut centre_values = [0.0; 4];
                for (k, kind) in KINDS.iter().enumerate() {
                    centre_values[k] = scope.value(centre, kind)?;
                    nominal[k][i][j] = centre_values[k] / NS;
                }

                let mut squares = [0.0; 4];
                for (d, device) in cell.devices.iter().enumerate() {
                    let stepped = found.sensitivity.get(&(i, j, d)).with_context(|| {
                        format!(
                            "{} arc {}: no run with device {} stepped at {} ns, {} pF in jobs {}",
                            cell.name, scope.label, device.name, slew, load, searched
                        )
                    })?;
                    let mut shifts = zero.clone();
                    shifts[d] = device.sigma;
                    scope.check_run(stepped, *slew, *load, &shifts)?;
                    let step = device.sigma;
                    for (k, kind) in KINDS.iter().enumerate() {
                        let sensitivity = (scope.value(stepped, kind)? - centre_values[k]) / NS / step;
                        let contribution = sensitivity * device.sigma;
                        squares[k] += contribution * contribution;
                    }
                }
                for (k, kind) in KINDS.iter().enumerate() {
                    // a zero means no shift source acted on this edge
                    if squares[k] == 0.0 {
                        bail!(
                            "{} arc {}: {} sensitivity sigma is exactly zero at {} ns, {} pF (job {})",
                            cell.name, scope.label, kind, slew, load, centre.job.id
                        );
                    }
                    sigma[k][i][j] = squares[k].sqrt();
                }
            }
        }
        // the nominal tables take the entries of the nominal grid
        let nominal = nominal
            .into_iter()
            .map(|values| {
                let rows = slew_rows.iter().map(|&i| load_columns.iter().map(|&j| values[i][j]).collect()).collect();
                Table::new(cell.slews.clone(), cell.loads.clone(), rows)
            })
            .collect::<Result<Vec<_>>>()?;
        let sigma = sigma
            .into_iter()
            .map(|values| Table::new(cell.sigma_slews.clone(), cell.sigma_loads.clone(), values))
            .collect::<Result<Vec<_>>>()?;
        arcs.push(ArcTables { nominal, sigma });

        // Monte Carlo at the tested points
        let mut at_points = Vec::new();
        for (p, (slew, load)) in points.iter().enumerate() {
            let mut samples = vec![[0.0; 4]; SAMPLES];
            for (s, row) in population.iter().enumerate() {
                let draw = found.monte_carlo.get(&(p, s)).with_context(|| {
                    format!(
                        "{} arc {}: no Monte Carlo sample {} at tested point {} ({} ns, {} pF) in jobs {}",
                        cell.name, scope.label, s, p, slew, load, searched
                    )
                })?;
                let shifts: Vec<f64> = row.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect();
                scope.check_run(draw, *slew, *load, &shifts)?;
                for (k, kind) in KINDS.iter().enumerate() {
                    samples[s][k] = scope.value(draw, kind)? / NS;
                }
            }
            let mut spread = [0.0; 4];
            for (k, kind) in KINDS.iter().enumerate() {
                // Deviations are taken from the first sample, so equal samples give a sigma of
                // exactly zero instead of rounding noise from the mean.
                let deviations: Vec<f64> = samples.iter().map(|values| values[k] - samples[0][k]).collect();
                let mean = deviations.iter().sum::<f64>() / SAMPLES as f64;
                let squares: f64 = deviations.iter().map(|deviation| (deviation - mean) * (deviation - mean)).sum();
                spread[k] = (squares / (SAMPLES as f64 - 1.0)).sqrt();
                if spread[k] == 0.0 {
                    bail!(
                        "{} arc {}: {} Monte Carlo sigma is exactly zero at tested point {} ({} ns, {} pF) in jobs {}",
                        cell.name, scope.label, kind, p, slew, load, searched
                    );
                }
            }
            at_points.push(spread);
        }
        monte_carlo.push(at_points);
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
        let mut tables = ArcTables { nominal: Vec::new(), sigma: Vec::new() };
        for (k, kind) in KINDS.iter().enumerate() {
            let nominal: Vec<&Table> = members.iter().map(|member| &member.nominal[k]).collect();
            let sigma: Vec<&Table> = members.iter().map(|member| &member.sigma[k]).collect();
            tables.nominal.push(largest(&nominal).with_context(|| format!("{} default arc {} {}", cell.name, label, kind))?);
            tables.sigma.push(largest(&sigma).with_context(|| format!("{} default arc {} sigma {}", cell.name, label, kind))?);
        }
        defaults.push(tables);
    }

    // pin capacitance
    let middle = cell.kit_slews[(cell.kit_slews.len() - 1) / 2];
    let slew_index = cell
        .sigma_slews
        .iter()
        .position(|slew| agrees(*slew, middle))
        .with_context(|| format!("{}: kit slew {} ns is not on the written grid", cell.name, middle))?;
    let mut capacitance = Vec::new();
    for pin in &cell.inputs {
        let index = cell
            .arcs
            .iter()
            .position(|arc| arc.input == *pin)
            .with_context(|| format!("{}: input {} has no arc to take its capacitance from", cell.name, pin))?;
        let scope = Scope { cell, label: arc_label(&cell.arcs[index]) };
        let found = runs[index].nominal.get(&(slew_index, 0)).with_context(|| {
            format!("{} arc {}: no nominal run at {} ns, {} pF", cell.name, scope.label, middle, cell.loads[0])
        })?;

        // charge into the pin is negative while the pin falls
        let rise = scope.value(found, "rise_charge")? / vdd / PF;
        let fall = -scope.value(found, "fall_charge")? / vdd / PF;
        if !(rise > 0.0 && fall > 0.0) {
            bail!(
                "{}: pin {} takes {} pF rising and {} pF falling, both must be positive (rise_charge positive, fall_charge negative)",
                scope.at(found),
                pin,
                rise,
                fall
            );
        }
        capacitance.push(PinCapacitance { pin: pin.clone(), rise, fall });
    }

    Ok(CellEstimates { cell: cell.name.clone(), arcs, defaults, points, monte_carlo, capacitance })
}

#[cfg(test)]
pub(crate) mod testing {
    use crate::cells::{Arc, Cell, DefaultArc, Device, DeviceKind, Sense};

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
            sigma_slews: vec![0.1, 0.4],
            sigma_loads: vec![0.01, 0.09],
            netlist: String::new(),
            bench_netlist: String::new(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Sense;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-30)
    }

    #[test]
    fn tested_points_of_the_x1_index() {
        let mut cell = testing::cell();
        cell.kit_slews = vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
        cell.kit_loads = vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];
        cell.slews = cell.kit_slews.clone();
        cell.loads = cell.kit_loads.clone();
        cell.loads.insert(1, (0.001f64 * 0.0234).sqrt());
        cell.sigma_slews = cell.slews.clone();
        cell.sigma_loads = cell.loads.clone();
        let points = tested_points(&cell).unwrap();
        assert_eq!(points.len(), TESTED_POINTS);
        let expected = [(0.4594, 0.0837), (1.7796, 0.2324), (0.0186, 0.001), (2.5074, 0.001)];
        for ((slew, load), (want_slew, want_load)) in points.iter().zip(expected) {
            assert!((slew - want_slew).abs() < 5e-5, "slew {} against {}", slew, want_slew);
            assert!((load - want_load).abs() < 5e-5, "load {} against {}", load, want_load);
        }
    }

    #[test]
    fn tested_points_follow_the_written_grid() {
        // an added last value of the sigma grid moves the last point, the inside point stays on the kit index
        let mut cell = testing::cell();
        cell.kit_slews = vec![0.1, 0.4, 1.6];
        cell.sigma_slews = vec![0.1, 0.4, 1.6, 3.2];
        let points = tested_points(&cell).unwrap();
        assert!(close(points[0].0, 0.8, 1e-12));
        assert!(close(points[1].0, (1.6f64 * 3.2).sqrt(), 1e-12));
    }

    #[test]
    fn bad_indices_fail() {
        let base = testing::cell();
        let mut cell = base.clone();
        cell.kit_slews = vec![0.1];
        assert!(tested_points(&cell).is_err());
        let mut cell = base.clone();
        cell.sigma_loads = vec![0.01];
        assert!(tested_points(&cell).is_err());
        let mut cell = base.clone();
        cell.sigma_loads = vec![0.01, 0.01];
        assert!(tested_points(&cell).is_err());
        let mut cell = base.clone();
        cell.sigma_slews = vec![0.4, 0.1];
        assert!(tested_points(&cell).is_err());
        let mut cell = base.clone();
        cell.kit_loads = vec![0.0, 0.09];
        assert!(tested_points(&cell).is_err());
        let mut cell = base;
        cell.sigma_slews = vec![0.1, f64::NAN];
        assert!(tested_points(&cell).is_err());
    }

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table::new(vec![0.1, 0.4], vec![0.01, 0.09], values).unwrap()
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

    /// Seconds per volt of shift for each device.
    fn gain(arc: usize, kind: usize, device: usize, slew: f64, load: f64) -> f64 {
        let scale = 1.0 + slew + 2.0 * load;
        let table = [[40e-12, 5e-12], [8e-12, 30e-12]];
        let edge = kind % 2;
        table[edge][device] * scale * (1.0 + 0.5 * arc as f64)
    }

    fn measure(arc: usize, run: &Run) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for (k, kind) in KINDS.iter().enumerate() {
            let shifted: f64 = run.shifts.iter().enumerate().map(|(d, shift)| gain(arc, k, d, run.slew, run.load) * shift).sum();
            values.insert(kind.to_string(), base(arc, k, run.slew, run.load) + shifted);
        }
        values.insert("rise_charge".to_string(), RISE_CHARGE * (1.0 + arc as f64));
        values.insert("fall_charge".to_string(), FALL_CHARGE * (1.0 + arc as f64));
        values
    }

    fn expected_sigma(cell: &Cell, arc: usize, kind: usize, slew: f64, load: f64) -> f64 {
        let sum: f64 = cell.devices.iter().enumerate().map(|(d, device)| (gain(arc, kind, d, slew, load) * device.sigma).powi(2)).sum();
        sum.sqrt() / NS
    }

    /// Jobs as the plan builds them, split at 97 runs, and their results.
    fn bench(cell: &Cell) -> (Vec<Job>, BTreeMap<String, JobResult>) {
        let names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
        let population = sample::population(&cell.name, &names, SAMPLES).unwrap();
        let points = tested_points(cell).unwrap();
        let steps = crate::simulate::plan::Steps::fixed(cell, &points, 8e-12);
        let mut jobs = crate::simulate::plan::grid_jobs(cell, &steps, 97).unwrap();
        jobs.extend(crate::simulate::plan::monte_carlo_jobs(cell, &points, &population, &steps, 97).unwrap());
        let results = jobs
            .iter()
            .map(|job| {
                let runs = job.runs.iter().map(|run| (run.id, measure(job.arc, run))).collect();
                (job.id.clone(), JobResult { job: job.id.clone(), runs })
            })
            .collect();
        (jobs, results)
    }

    #[test]
    fn estimates_of_a_linear_cell() {
        let cell = testing::cell();
        let (jobs, results) = bench(&cell);
        assert!(jobs.len() > cell.arcs.len() * 2, "the runs must be split over several jobs");
        let estimates = estimate_cell(&cell, &jobs, &results, VDD).unwrap();
        assert_eq!(estimates.cell, cell.name);
        assert_eq!(estimates.arcs.len(), 3);
        assert_eq!(estimates.defaults.len(), 2);
        assert_eq!(estimates.points, tested_points(&cell).unwrap());

        // nominal and sensitivity tables, ns
        for (a, tables) in estimates.arcs.iter().enumerate() {
            for k in 0..4 {
                for (i, slew) in cell.slews.iter().enumerate() {
                    for (j, load) in cell.loads.iter().enumerate() {
                        assert!(close(tables.nominal[k].values[i][j], base(a, k, *slew, *load) / NS, 1e-12));
                        assert!(close(tables.sigma[k].values[i][j], expected_sigma(&cell, a, k, *slew, *load), 1e-9));
                    }
                }
            }
        }

        // with a whitened population, Monte Carlo of a linear model gives the sensitivity sigma
        for (a, at_points) in estimates.monte_carlo.iter().enumerate() {
            for (p, (slew, load)) in estimates.points.iter().enumerate() {
                for k in 0..4 {
                    assert!(close(at_points[p][k], expected_sigma(&cell, a, k, *slew, *load), 1e-9), "arc {} point {} kind {}", a, p, k);
                }
            }
        }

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
    fn default_arc_takes_the_larger_state_in_either_order() {
        let mut cell = testing::cell();
        cell.default_arcs[0].arcs = vec![1, 0];
        let (jobs, results) = bench(&cell);
        let estimates = estimate_cell(&cell, &jobs, &results, VDD).unwrap();
        assert_eq!(estimates.defaults[0].nominal, estimates.arcs[1].nominal);
        assert_eq!(estimates.defaults[0].sigma, estimates.arcs[1].sigma);
    }

    fn error_of(cell: &Cell, jobs: &[Job], results: &BTreeMap<String, JobResult>) -> String {
        format!("{:#}", estimate_cell(cell, jobs, results, VDD).unwrap_err())
    }

    fn find_run(jobs: &[Job], arc: usize, purpose: Purpose) -> (String, usize) {
        jobs.iter()
            .filter(|job| job.arc == arc)
            .find_map(|job| job.runs.iter().find(|run| run.purpose == purpose).map(|run| (job.id.clone(), run.id)))
            .unwrap()
    }

    #[test]
    fn missing_job_result_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, _) = find_run(&jobs, 1, Purpose::MonteCarlo { point: 1, sample: 150 });
        results.remove(&job);
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("test_cell") && error.contains("A->Y (B=1)") && error.contains(&job), "{}", error);
    }

    #[test]
    fn missing_run_fails() {
        let cell = testing::cell();
        let (mut jobs, results) = bench(&cell);
        let purpose = Purpose::Sensitivity { slew: 1, load: 0, device: 1 };
        let (job, run) = find_run(&jobs, 2, purpose);
        let holder = jobs.iter_mut().find(|candidate| candidate.id == job).unwrap();
        holder.runs.retain(|candidate| candidate.id != run);
        let mut results = results;
        results.get_mut(&job).unwrap().runs.remove(&run);
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("B->Y (A=0)") && error.contains("XP0") && error.contains("0.4 ns") && error.contains(&job), "{}", error);
    }

    #[test]
    fn missing_run_result_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, run) = find_run(&jobs, 0, Purpose::MonteCarlo { point: 0, sample: 17 });
        results.get_mut(&job).unwrap().runs.remove(&run);
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("sample 17") && error.contains(&job) && error.contains("A->Y (B=0)"), "{}", error);
    }

    #[test]
    fn missing_value_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, run) = find_run(&jobs, 0, Purpose::Nominal { slew: 1, load: 1 });
        results.get_mut(&job).unwrap().runs.get_mut(&run).unwrap().remove("fall_transition");
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("fall_transition") && error.contains(&job) && error.contains("0.09 pF"), "{}", error);
    }

    #[test]
    fn missing_charge_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, run) = find_run(&jobs, 2, Purpose::Nominal { slew: 0, load: 0 });
        results.get_mut(&job).unwrap().runs.get_mut(&run).unwrap().remove("rise_charge");
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("rise_charge") && error.contains("B->Y"), "{}", error);
    }

    #[test]
    fn wrong_charge_sign_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, run) = find_run(&jobs, 0, Purpose::Nominal { slew: 0, load: 0 });
        results.get_mut(&job).unwrap().runs.get_mut(&run).unwrap().insert("fall_charge".to_string(), 3.0e-15);
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("pin A"), "{}", error);
    }

    #[test]
    fn non_finite_value_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        let (job, run) = find_run(&jobs, 1, Purpose::MonteCarlo { point: 1, sample: 199 });
        results.get_mut(&job).unwrap().runs.get_mut(&run).unwrap().insert("cell_rise".to_string(), f64::NAN);
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("cell_rise") && error.contains("sample 199") && error.contains(&job), "{}", error);
    }

    #[test]
    fn zero_sensitivity_sigma_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        for d in 0..2 {
            let (job, run) = find_run(&jobs, 2, Purpose::Sensitivity { slew: 0, load: 1, device: d });
            let (centre_job, centre_run) = find_run(&jobs, 2, Purpose::Nominal { slew: 0, load: 1 });
            let centre = results[&centre_job].runs[&centre_run]["rise_transition"];
            results.get_mut(&job).unwrap().runs.get_mut(&run).unwrap().insert("rise_transition".to_string(), centre);
        }
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("rise_transition sensitivity sigma is exactly zero") && error.contains("B->Y"), "{}", error);
    }

    #[test]
    fn zero_monte_carlo_sigma_fails() {
        let cell = testing::cell();
        let (jobs, mut results) = bench(&cell);
        for job in jobs.iter().filter(|job| job.arc == 0) {
            for run in &job.runs {
                if let Purpose::MonteCarlo { point: 1, .. } = run.purpose {
                    results.get_mut(&job.id).unwrap().runs.get_mut(&run.id).unwrap().insert("cell_fall".to_string(), 50e-12);
                }
            }
        }
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("cell_fall Monte Carlo sigma is exactly zero") && error.contains("tested point 1"), "{}", error);
    }

    #[test]
    fn shifts_that_do_not_match_the_population_fail() {
        let cell = testing::cell();
        let (mut jobs, results) = bench(&cell);
        let (job, run) = find_run(&jobs, 0, Purpose::MonteCarlo { point: 0, sample: 3 });
        let holder = jobs.iter_mut().find(|candidate| candidate.id == job).unwrap();
        let target = holder.runs.iter_mut().find(|candidate| candidate.id == run).unwrap();
        target.shifts[1] *= 1.001;
        let error = error_of(&cell, &jobs, &results);
        assert!(error.contains("XP0") && error.contains("sample 3"), "{}", error);
    }

    #[test]
    fn duplicate_and_stray_runs_fail() {
        let cell = testing::cell();
        let (mut jobs, mut results) = bench(&cell);
        let mut copy = jobs[0].clone();
        copy.id = format!("{}.copy", copy.id);
        results.insert(copy.id.clone(), JobResult { job: copy.id.clone(), runs: results[&jobs[0].id].runs.clone() });
        jobs.push(copy);
        assert!(error_of(&cell, &jobs, &results).contains("same purpose"));

        let (jobs, mut results) = bench(&cell);
        results.get_mut(&jobs[0].id).unwrap().runs.insert(9999, BTreeMap::new());
        assert!(error_of(&cell, &jobs, &results).contains("9999"));

        let (jobs, mut results) = bench(&cell);
        results.get_mut(&jobs[0].id).unwrap().job = "another".to_string();
        assert!(error_of(&cell, &jobs, &results).contains("another"));
    }

    #[test]
    fn bad_supply_fails() {
        let cell = testing::cell();
        let (jobs, results) = bench(&cell);
        assert!(estimate_cell(&cell, &jobs, &results, 0.0).is_err());
        assert!(estimate_cell(&cell, &jobs, &results, f64::NAN).is_err());
    }
}
