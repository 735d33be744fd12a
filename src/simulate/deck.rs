use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};

use crate::cells::{Cell, Sense};

use crate::simulate::job::Job;
use crate::simulate::thresholds::{rest_time, Thresholds, START};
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

/// Renders the deck and control program of one job.
pub fn render_arc_deck(state: &State, cell: &Cell, job: &Job, thresholds: &Thresholds) -> Result<String> {
    let arc = cell.arcs.get(job.arc).with_context(|| format!("{} has no arc {}", cell.name, job.arc))?;
    let vdd = state.vdd;
    // the kit index is increasing, as the kit reader checks
    let largest_kit_load = *cell.kit_loads.last().with_context(|| format!("{} has no kit load index", cell.name))?;
    if !(largest_kit_load > 0.0) {
        bail!("{} has no positive kit load index", cell.name);
    }

    // sources
    let mut sources = Vec::new();
    for pin in &cell.inputs {
        if *pin == arc.input {
            sources.push(format!("v_{0} {0} 0 pulse(0 {1} {2:e} 1e-11 1e-11 1e-9 1e-8)", node(pin), vdd, START));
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

    // edges
    let rising_output_first = match arc.sense {
        Sense::PositiveUnate => true,
        Sense::NegativeUnate => false,
        Sense::NonUnate => bail!("{} arc {} has no single sense", cell.name, job.arc),
    };
    let (first_delay, first_edge, v_out_first, second_delay, second_edge, v_out_second) = if rising_output_first {
        ("cell_rise", "rise", thresholds.output_rise, "cell_fall", "fall", thresholds.output_fall)
    } else {
        ("cell_fall", "fall", thresholds.output_fall, "cell_rise", "rise", thresholds.output_rise)
    };

    // run vectors
    let runs = &job.runs;
    if runs.is_empty() {
        bail!("job {} has no runs", job.id);
    }
    let rises: Vec<f64> = runs.iter().map(|run| thresholds.full_ramp(run.slew, true)).collect();
    let falls: Vec<f64> = runs.iter().map(|run| thresholds.full_ramp(run.slew, false)).collect();
    let rests: Vec<f64> = runs
        .iter()
        .zip(rises.iter().zip(&falls))
        .map(|(run, (rise, fall))| rest_time(rise.max(*fall), run.load, largest_kit_load))
        .collect();
    if runs.iter().any(|run| run.shifts.len() != cell.devices.len()) {
        bail!("job {}: a run does not give one shift per device", job.id);
    }
    let mut vectors = String::new();
    vector(&mut vectors, "run_id", runs.iter().map(|run| run.id as f64));
    vector(&mut vectors, "run_rise", rises.iter().cloned());
    vector(&mut vectors, "run_fall", falls.iter().cloned());
    vector(&mut vectors, "run_rest", rests.iter().cloned());
    vector(&mut vectors, "run_load", runs.iter().map(|run| run.load * PF));
    if let Some(run) = runs.iter().find(|run| !(run.step >= 1e-12 && run.step <= 10e-12)) {
        bail!("job {} run {}: step {} s is outside 1 ps to 10 ps", job.id, run.id, run.step);
    }
    vector(&mut vectors, "run_tmax", runs.iter().map(|run| run.step));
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
        input => arc.input,
        output => arc.output,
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
        first_delay => first_delay,
        first_edge => first_edge,
        second_delay => second_delay,
        second_edge => second_edge,
        v_in_rise => thresholds.input_rise * vdd,
        v_in_fall => thresholds.input_fall * vdd,
        v_out_first => v_out_first * vdd,
        v_out_second => v_out_second * vdd,
        v_slew_low_rise => thresholds.slew_lower_rise * vdd,
        v_slew_high_rise => thresholds.slew_upper_rise * vdd,
        v_slew_low_fall => thresholds.slew_lower_fall * vdd,
        v_slew_high_fall => thresholds.slew_upper_fall * vdd,
    })?;
    Ok(text)
}
