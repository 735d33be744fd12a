use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};
use sha2::{Digest, Sha256};

use crate::cells::{Cell, Sense};
use crate::kit::corner_step::{STEP_FILE, STEP_SECTION};

use crate::simulate::job::{Global, Job, Run, SUPPLY_STEP, TEMPERATURE_STEP};
use crate::simulate::thresholds::{Thresholds, START, STEP_CAP};
use crate::state::State;
use crate::units::PF;

pub const ARC_TEMPLATE: &str = include_str!("../../templates/arc.sp");

/// The supply, temperature and corner line of a deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub temperature: f64,
    pub corner_line: String,
}

impl Conditions {
    /// The state's own conditions, or those of a run that steps one of them. The
    /// corner step loads the section that the bench wrote from the kit's corner file,
    /// and names the hash of its text in the deck, so that a changed step is a new deck.
    pub fn of(state: &State, global: Option<Global>, corner_step: Option<&str>) -> Result<Conditions> {
        let mut conditions = Conditions { vdd: state.vdd, temperature: state.temperature, corner_line: state.corner_line() };
        match global {
            None => {}
            Some(Global::Supply) => conditions.vdd = round_volts(state.vdd * (1.0 + SUPPLY_STEP)),
            Some(Global::Temperature) => conditions.temperature = state.temperature + TEMPERATURE_STEP,
            Some(Global::Corner) => {
                let text = corner_step.context("a corner step run needs the stepped corner section, and none was written")?;
                let hash = format!("{:x}", Sha256::digest(text.as_bytes()));
                conditions.corner_line = format!("* {} sha256 {}\n.lib {} {}", STEP_FILE, hash, STEP_FILE, STEP_SECTION);
            }
        }
        Ok(conditions)
    }
}

/// Volts to the nanovolt, so that a stepped supply prints as 1.224 and not as a sum's
/// last bit.
fn round_volts(volts: f64) -> f64 {
    (volts * 1e9).round() / 1e9
}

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

/// Smallest step a deck takes, seconds; a smaller one means a broken probe.
pub const SMALLEST_STEP: f64 = 0.1e-12;

/// Whether the output of a simulated arc follows its input (positive_unate) or
/// opposes it (negative_unate).
pub fn follows_input(cell: &Cell, arc: usize) -> Result<bool> {
    let found = cell.arcs.get(arc).with_context(|| format!("{} has no arc {}", cell.name, arc))?;
    match found.sense {
        Sense::PositiveUnate => Ok(true),
        Sense::NegativeUnate => Ok(false),
        Sense::NonUnate => bail!("{} arc {} has no single sense", cell.name, arc),
    }
}

/// Renders the deck and control program of one job.
pub fn render_arc_deck(state: &State, conditions: &Conditions, cell: &Cell, job: &Job, thresholds: &Thresholds) -> Result<String> {
    let arc = cell.arcs.get(job.arc).with_context(|| format!("{} has no arc {}", cell.name, job.arc))?;
    follows_input(cell, job.arc)?;
    let vdd = conditions.vdd;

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

    // run vectors
    let runs = &job.runs;
    if runs.is_empty() {
        bail!("job {} has no runs", job.id);
    }
    if runs.iter().any(|run| run.shifts.len() != cell.devices.len()) {
        bail!("job {}: a run does not give one shift per device", job.id);
    }
    for run in runs {
        if run.transients == [false, false] {
            bail!("job {} run {} simulates no transient", job.id, run.id);
        }
        for (edge, _) in run.edges.iter().zip(run.transients).filter(|(_, on)| *on) {
            if !(edge.step >= SMALLEST_STEP && edge.step <= STEP_CAP) || !(edge.stop > START + edge.step) {
                bail!("job {} run {}: step {:e} s or stop {:e} s is out of range", job.id, run.id, edge.step, edge.stop);
            }
        }
    }

    // a transient that a run leaves out reads zeros, so its deck is the same whatever
    // the other transient's edge
    let mut vectors = String::new();
    let on = |run: &Run, transient: usize, value: f64| if run.transients[transient] { value } else { 0.0 };
    vector(&mut vectors, "run_id", runs.iter().map(|run| run.id as f64));
    vector(&mut vectors, "run_load", runs.iter().map(|run| run.load * PF));
    vector(&mut vectors, "run_with_rise", runs.iter().map(|run| on(run, 0, 1.0)));
    vector(&mut vectors, "run_with_fall", runs.iter().map(|run| on(run, 1, 1.0)));
    vector(&mut vectors, "run_rise", runs.iter().map(|run| on(run, 0, thresholds.full_ramp(run.slew, true))));
    vector(&mut vectors, "run_fall", runs.iter().map(|run| on(run, 1, thresholds.full_ramp(run.slew, false))));
    vector(&mut vectors, "run_step_rise", runs.iter().map(|run| on(run, 0, run.edges[0].step)));
    vector(&mut vectors, "run_stop_rise", runs.iter().map(|run| on(run, 0, run.edges[0].stop)));
    vector(&mut vectors, "run_step_fall", runs.iter().map(|run| on(run, 1, run.edges[1].step)));
    vector(&mut vectors, "run_stop_fall", runs.iter().map(|run| on(run, 1, run.edges[1].stop)));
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
        corner_line => conditions.corner_line,
        netlist => cell.bench_netlist.trim_end(),
        temperature => conditions.temperature,
        options => options,
        vdd => vdd,
        sources => sources,
        ports => ports.join(" "),
        vectors => vectors.trim_end(),
        devices => devices,
        start => format!("{:e}", START),
    })?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::testing::{inverter, state};
    use crate::simulate::job::{Edge, Purpose, BOTH};

    fn job(purpose: Purpose) -> Job {
        let edge = Edge { step: 1e-12, stop: 1e-9 };
        Job {
            id: "unit".into(),
            cell: "unit_inv".into(),
            arc: 0,
            runs: vec![Run { id: 0, purpose, slew: 0.1, load: 0.01, shifts: vec![0.0, 0.0], edges: [edge, edge], transients: BOTH }],
        }
    }

    fn line<'a>(deck: &'a str, start: &str) -> &'a str {
        deck.lines().find(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line {} in\n{}", start, deck))
    }

    #[test]
    fn stepped_conditions_of_a_state() {
        let state = state();
        let own = Conditions::of(&state, None, None).unwrap();
        assert_eq!(own, Conditions { vdd: 1.2, temperature: 25.0, corner_line: ".lib cornerMOSlv.lib mos_tt".into() });
        assert_eq!(Conditions::of(&state, Some(Global::Supply), None).unwrap().vdd, 1.224);
        assert_eq!(Conditions::of(&state, Some(Global::Temperature), None).unwrap().temperature, 30.0);
        let corner = Conditions::of(&state, Some(Global::Corner), Some(".lib corner_step\n.endl corner_step\n")).unwrap();
        assert!(corner.corner_line.ends_with("\n.lib corner_step.lib corner_step"), "{}", corner.corner_line);
        assert_ne!(corner.corner_line, Conditions::of(&state, Some(Global::Corner), Some(".lib corner_step\n\n.endl corner_step\n")).unwrap().corner_line);
        assert_eq!((corner.vdd, corner.temperature), (1.2, 25.0));
        assert!(Conditions::of(&state, Some(Global::Corner), None).is_err());
    }

    #[test]
    fn a_deck_carries_its_conditions() {
        let state = state();
        let cell = inverter(vec![0.1, 0.4], vec![0.01, 0.04]);
        let thresholds = Thresholds::kit();
        let nominal = job(Purpose::Nominal { half_step: false });
        let deck = render_arc_deck(&state, &Conditions::of(&state, None, None).unwrap(), &cell, &nominal, &thresholds).unwrap();
        assert_eq!(line(&deck, ".lib "), ".lib cornerMOSlv.lib mos_tt");
        assert_eq!(line(&deck, "vdd "), "vdd vdd 0 1.2");
        assert_eq!(line(&deck, ".temp "), ".temp 25.0");

        let supply = job(Purpose::Global { global: Global::Supply });
        let deck = render_arc_deck(&state, &Conditions::of(&state, Some(Global::Supply), None).unwrap(), &cell, &supply, &thresholds).unwrap();
        assert_eq!(line(&deck, "vdd "), "vdd vdd 0 1.224");
        assert!(line(&deck, "v_a ").contains(" 1.224 "), "{}", deck);
        assert!(deck.contains("alter @v_a[pulse] = [ 0 1.224 "), "{}", deck);
        let temperature = job(Purpose::Global { global: Global::Temperature });
        let deck = render_arc_deck(&state, &Conditions::of(&state, Some(Global::Temperature), None).unwrap(), &cell, &temperature, &thresholds).unwrap();
        assert_eq!(line(&deck, ".temp "), ".temp 30.0");
        let corner = job(Purpose::Global { global: Global::Corner });
        let deck = render_arc_deck(&state, &Conditions::of(&state, Some(Global::Corner), Some("text")).unwrap(), &cell, &corner, &thresholds).unwrap();
        assert_eq!(line(&deck, ".lib "), ".lib corner_step.lib corner_step");
        assert!(line(&deck, "* corner_step.lib sha256 ").len() > 70);
    }
}
