use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};

use crate::cells::{Cell, Sense};
use crate::kit::LibertyHeader;
use crate::plan::Job;
use crate::state::State;
use crate::units::{NS, PF};

pub const ARC_TEMPLATE: &str = include_str!("../templates/arc.sp");

/// Start of the first input edge, seconds.
pub const START: f64 = 20e-12;

/// Measurement thresholds of the kit header, as fractions of the swing.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &LibertyHeader) -> Result<Thresholds> {
        let get = |name: &str| -> Result<f64> {
            let mut found = header.attributes.iter().filter(|(key, _)| key == name);
            let (_, value) = found.next().with_context(|| format!("library {} has no {}", header.library, name))?;
            if found.next().is_some() {
                bail!("library {} gives {} twice", header.library, name);
            }
            value
                .trim()
                .trim_matches('"')
                .parse::<f64>()
                .with_context(|| format!("library {}: {} = '{}' is not a number", header.library, name, value))
        };
        let pct = |name: &str| -> Result<f64> {
            let value = get(name)?;
            if !(value > 0.0 && value < 100.0) {
                bail!("library {}: {} = {} is not a percentage between 0 and 100", header.library, name, value);
            }
            Ok(value / 100.0)
        };
        let thresholds = Thresholds {
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            slew_derate: get("slew_derate_from_library")?,
        };
        if thresholds.slew_upper_rise <= thresholds.slew_lower_rise || thresholds.slew_upper_fall <= thresholds.slew_lower_fall {
            bail!("library {}: a lower slew threshold is not below its upper one", header.library);
        }
        if !(thresholds.slew_derate > 0.0 && thresholds.slew_derate.is_finite()) {
            bail!("library {}: slew_derate_from_library must be positive", header.library);
        }
        Ok(thresholds)
    }

    /// Full 0% to 100% time of a straight input ramp, seconds, for a table slew in ns.
    /// The time between the slew thresholds is the table slew times slew_derate_from_library.
    pub fn full_ramp(&self, slew_ns: f64, rising: bool) -> f64 {
        let (lower, upper) =
            if rising { (self.slew_lower_rise, self.slew_upper_rise) } else { (self.slew_lower_fall, self.slew_upper_fall) };
        slew_ns * self.slew_derate / (upper - lower) * NS
    }
}

/// The largest transient step: a tenth of the input's full ramp, between 3 ps and 10 ps.
/// Coarser steps move a fast delay by more than the 0.3 ps sigma floor, and above
/// 10 ps a one-sigma sensitivity of a slow output transition carries about 0.5 ps
/// of step noise (inv_8 at 2.11 ns and 2.11 pF).
pub fn largest_step(full_ramp: f64) -> f64 {
    (full_ramp / 10.0).clamp(3e-12, 10e-12)
}

/// The largest step of a run whose output edges are known: a tenth of the shortest of
/// the full input ramps and the full output edges, between 3 ps and 10 ps.
pub fn step_for_edges(input_rise: f64, input_fall: f64, output_rise: f64, output_fall: f64) -> f64 {
    let shortest = input_rise.min(input_fall).min(output_rise).min(output_fall);
    (shortest / 10.0).clamp(3e-12, 10e-12)
}

/// Rest after each input edge, seconds: long enough for the output to settle within
/// 2% of its rail, which every run checks.
pub fn rest_time(full_ramp: f64, load_pf: f64, largest_kit_load_pf: f64) -> f64 {
    0.5 * full_ramp + 0.3 * NS + 6.0 * NS * load_pf / largest_kit_load_pf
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

#[cfg(test)]
mod tests {
    use super::*;

    fn header(lower_fall: &str, upper_fall: &str, derate: &str) -> LibertyHeader {
        let mut attributes: Vec<(String, String)> = [
            ("input_threshold_pct_rise", "50"),
            ("input_threshold_pct_fall", "50"),
            ("output_threshold_pct_rise", "50"),
            ("output_threshold_pct_fall", "50"),
            ("slew_lower_threshold_pct_rise", "20"),
            ("slew_upper_threshold_pct_rise", "80"),
            ("slew_lower_threshold_pct_fall", lower_fall),
            ("slew_upper_threshold_pct_fall", upper_fall),
        ]
        .iter()
        .map(|(k, v)| (k.to_string(), v.to_string()))
        .collect();
        attributes.push(("slew_derate_from_library".into(), derate.into()));
        LibertyHeader { library: "unit".into(), attributes, groups: vec![] }
    }

    #[test]
    fn full_ramp_of_the_kit_thresholds() {
        // 20% to 80% is 0.6 of the swing: a 0.1 ns slew is a 1/6 ns ramp
        let thresholds = Thresholds::from_header(&header("20", "80", "1")).unwrap();
        assert!((thresholds.full_ramp(0.1, true) - 0.1e-9 / 0.6).abs() < 1e-21);
        assert!((thresholds.full_ramp(0.1, false) - 0.1e-9 / 0.6).abs() < 1e-21);
    }

    #[test]
    fn full_ramp_with_derate_and_other_fall_thresholds() {
        // tables holding 0% to 100% times for 10% to 90% thresholds carry a derate of 0.8
        let thresholds = Thresholds::from_header(&header("10", "90", "0.8")).unwrap();
        assert!((thresholds.full_ramp(1.0, false) - 1e-9).abs() < 1e-21);
        assert!((thresholds.full_ramp(1.0, true) - 0.8e-9 / 0.6).abs() < 1e-21);
    }

    #[test]
    fn bad_thresholds_fail() {
        assert!(Thresholds::from_header(&header("80", "20", "1")).is_err());
        assert!(Thresholds::from_header(&header("20", "80", "0")).is_err());
        assert!(Thresholds::from_header(&header("20", "8O", "1")).is_err());
        assert!(Thresholds::from_header(&header("20", "100", "1")).is_err());
        let mut twice = header("20", "80", "1");
        twice.attributes.push(("input_threshold_pct_rise".into(), "50".into()));
        assert!(Thresholds::from_header(&twice).is_err());
        let mut missing = header("20", "80", "1");
        missing.attributes.remove(2);
        let error = Thresholds::from_header(&missing).unwrap_err().to_string();
        assert!(error.contains("output_threshold_pct_rise"), "{}", error);
    }

    #[test]
    fn step_follows_the_shortest_edge() {
        // a slow input ramp with a 25 ps output edge (42 ps from rail to rail)
        assert!((step_for_edges(1e-9, 1e-9, 42e-12, 80e-12) - 4.2e-12).abs() < 1e-24);
        assert!((step_for_edges(80e-12, 1e-9, 1e-9, 42e-12) - 4.2e-12).abs() < 1e-24);
        assert_eq!(step_for_edges(1e-9, 1e-9, 1e-9, 1e-9), 10e-12);
        assert_eq!(step_for_edges(1e-9, 1e-9, 5e-12, 1e-9), 3e-12);
        assert!(step_for_edges(1e-9, 1e-9, 99e-12, 1e-9) < 10e-12);
        assert_eq!(step_for_edges(1e-9, 1e-9, 101e-12, 1e-9), 10e-12);
    }

    #[test]
    fn largest_step_limits() {
        assert_eq!(largest_step(31e-12), 3.1e-12f64.max(3e-12));
        assert_eq!(largest_step(20e-12), 3e-12);
        assert!((largest_step(100e-12) - 10e-12).abs() < 1e-20);
        assert_eq!(largest_step(4.179e-9), 10e-12);
        assert_eq!(largest_step(101e-12), 10e-12);
        assert!(largest_step(99e-12) < 10e-12);
    }
}
