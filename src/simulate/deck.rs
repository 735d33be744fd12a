use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};
use serde::Serialize;

use crate::cells::{Cell, Sense};

use crate::simulate::job::Job;
use crate::simulate::thresholds::{Thresholds, SETTLE, START, STEP_CAP};
use crate::state::State;
use crate::units::PF;

pub const ARC_TEMPLATE: &str = include_str!("../../templates/arc.sp");

/// One vector of run values, an element a line: ngspice cuts a long `compose` line
/// short. A vector of one element is taken for a scalar and cannot be indexed, so
/// every vector holds at least two; the spare one is never read.
fn vector(out: &mut String, name: &str, values: impl Iterator<Item = f64>) {
    let values: Vec<f64> = values.collect();
    out.push_str(&format!("let {} = vector({})\n", name, values.len().max(2)));
    for (index, value) in values.iter().enumerate() {
        out.push_str(&format!("let {}[{}] = {:e}\n", name, index, value));
    }
}

pub fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

#[derive(Serialize)]
struct EdgeNames {
    delay: &'static str,
    edge: &'static str,
    v_out: f64,
    v_from: f64,
    v_to: f64,
    v_settle: f64,
}

fn edge_names(rising: bool, thresholds: &Thresholds, vdd: f64) -> EdgeNames {
    if rising {
        EdgeNames {
            delay: "cell_rise",
            edge: "rise",
            v_out: thresholds.output_rise * vdd,
            v_from: thresholds.slew_lower_rise * vdd,
            v_to: thresholds.slew_upper_rise * vdd,
            v_settle: (1.0 - SETTLE) * vdd,
        }
    } else {
        EdgeNames {
            delay: "cell_fall",
            edge: "fall",
            v_out: thresholds.output_fall * vdd,
            v_from: thresholds.slew_upper_fall * vdd,
            v_to: thresholds.slew_lower_fall * vdd,
            v_settle: SETTLE * vdd,
        }
    }
}

/// Smallest step a deck takes, seconds; a smaller one means a broken probe.
pub const SMALLEST_STEP: f64 = 0.1e-12;

/// Renders the deck and control program of one job.
pub fn render_arc_deck(state: &State, cell: &Cell, job: &Job, thresholds: &Thresholds) -> Result<String> {
    let arc = cell.arcs.get(job.arc).with_context(|| format!("{} has no arc {}", cell.name, job.arc))?;
    let vdd = state.vdd;

    // sources
    let mut sources = Vec::new();
    for pin in &cell.inputs {
        if *pin == arc.input {
            sources.push(format!("v_{0} {0} 0 pulse(0 {1} {2:e} 1e-11 1e-11 1 2)", node(pin), vdd, START));
        } else {
            let level = arc
                .side
                .iter()
                .find(|(name, _)| name == pin)
                .with_context(|| format!("{} arc {} gives no side level for {}", cell.name, job.arc, pin))?
                .1;
            sources.push(format!("v_{0} {0} 0 dc {1}", node(pin), if level { vdd } else { 0.0 }));
        }
    }
    let ports: Vec<String> = cell.ports.iter().map(|port| node(port)).collect();

    // output edge of each transient
    let output_rises_first = match arc.sense {
        Sense::PositiveUnate => true,
        Sense::NegativeUnate => false,
        Sense::NonUnate => bail!("{} arc {} has no single sense", cell.name, job.arc),
    };

    // run vectors
    let runs = &job.runs;
    if runs.is_empty() {
        bail!("job {} has no runs", job.id);
    }
    if runs.iter().any(|run| run.shifts.len() != cell.devices.len()) {
        bail!("job {}: a run does not give one shift per device", job.id);
    }
    for run in runs {
        for edge in &run.edges {
            if !(edge.step >= SMALLEST_STEP && edge.step <= STEP_CAP) || !(edge.stop > START + edge.step) {
                bail!("job {} run {}: step {:e} s or stop {:e} s is out of range", job.id, run.id, edge.step, edge.stop);
            }
        }
    }
    let mut vectors = String::new();
    vector(&mut vectors, "run_id", runs.iter().map(|run| run.id as f64));
    vector(&mut vectors, "run_load", runs.iter().map(|run| run.load * PF));
    vector(&mut vectors, "run_rise", runs.iter().map(|run| thresholds.full_ramp(run.slew, true)));
    vector(&mut vectors, "run_fall", runs.iter().map(|run| thresholds.full_ramp(run.slew, false)));
    vector(&mut vectors, "run_step_rise", runs.iter().map(|run| run.edges[0].step));
    vector(&mut vectors, "run_stop_rise", runs.iter().map(|run| run.edges[0].stop));
    vector(&mut vectors, "run_step_fall", runs.iter().map(|run| run.edges[1].step));
    vector(&mut vectors, "run_stop_fall", runs.iter().map(|run| run.edges[1].stop));
    let devices: Vec<String> = cell.devices.iter().map(|d| d.name.to_ascii_lowercase()).collect();
    for (index, device) in devices.iter().enumerate() {
        vector(&mut vectors, &format!("shift_{}", device), runs.iter().map(|run| run.shifts[index]));
    }
    let side = arc
        .side
        .iter()
        .map(|(pin, level)| format!("{}={}", pin, if *level { 1 } else { 0 }))
        .collect::<Vec<_>>()
        .join(" ");
    let options = state
        .options
        .iter()
        .map(|(key, value)| format!("{}={}", key, value))
        .collect::<Vec<_>>()
        .join(" ");

    let mut environment = Environment::new();
    environment.set_trim_blocks(false);
    environment.add_template("arc", ARC_TEMPLATE)?;
    let text = environment.get_template("arc")?.render(context! {
        cell => cell.name,
        input => node(&arc.input),
        output => node(&arc.output),
        side => side,
        runs => runs.len(),
        corner => state.corner,
        netlist => cell.bench_netlist.trim_end(),
        temperature => state.temperature,
        options => options,
        vdd => vdd,
        sources => sources,
        ports => ports.join(" "),
        vectors => vectors.trim_end(),
        devices => devices,
        start => format!("{:e}", START),
        v_in_rise => thresholds.input_rise * vdd,
        v_in_fall => thresholds.input_fall * vdd,
        first => edge_names(output_rises_first, thresholds, vdd),
        second => edge_names(!output_rises_first, thresholds, vdd),
    })?;
    Ok(text)
}
