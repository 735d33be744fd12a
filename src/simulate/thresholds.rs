use anyhow::{bail, Context, Result};

use crate::kit::LibertyHeader;
use crate::simulate::job::Edge;
use crate::units::NS;

/// Share of the supply within which the output must have reached its rail at the
/// stop time.
pub const SETTLE: f64 = 0.02;

/// Start of the input edge, seconds.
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

    /// The kit's thresholds, 50% for delays and 20% to 80% for slews, for unit tests.
    #[cfg(test)]
    pub fn kit() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    /// Full 0% to 100% time of a straight input ramp, seconds, for a table slew in ns.
    /// The time between the slew thresholds is the table slew times slew_derate_from_library.
    pub fn full_ramp(&self, slew_ns: f64, rising: bool) -> f64 {
        let (lower, upper) =
            if rising { (self.slew_lower_rise, self.slew_upper_rise) } else { (self.slew_lower_fall, self.slew_upper_fall) };
        slew_ns * self.slew_derate / (upper - lower) * NS
    }
}

/// The largest step of the timed path's ramp: a tenth of the input's full ramp,
/// between 3 ps and 10 ps.
pub fn largest_step(full_ramp: f64) -> f64 {
    (full_ramp / 10.0).clamp(3e-12, 10e-12)
}

/// Largest step of any arc transient, seconds. The bench's cubic crossings hold the
/// step error of a sensitivity at 10 ps: the inv_8 fall-transition sigma at 2.5074 ns
/// and 1 fF read 0.0948 ps at its 9.31 ps step against 0.0943 ps at 0.5 ps and finer.
pub const STEP_CAP: f64 = 10e-12;
/// The step is at most this share of the full input ramp.
pub const RAMP_PARTS: f64 = 10.0;
/// The step is at most this share of the output's time between its slew thresholds.
/// A twelfth left 0.08 ps of step error in the sensitivity sigma of the nor2_2 fall
/// transition at 0.3294 ns and 8 fF, more than a quarter of the 0.3 ps floor; a
/// twentieth left none that the half-step runs resolved.
pub const OUTPUT_PARTS: f64 = 20.0;
/// A table transient runs this many times as long as its probe took to settle. The
/// level check of every run holds a run that settles later than its probe.
pub const SETTLE_MARGIN: f64 = 1.25;

/// The stop time at or after `stop`, 0.37 of a step past a whole number of steps
/// after the input ramp ends. Once the output has settled ngspice takes equal steps
/// from the ramp's end, and a stop time on that grid left a last step of 6e-24 s that
/// failed with "Timestep too small" (inv_8 at 1.263 ns and 0.864 pF, 5 ps step). The
/// fraction stays clear of the grid at half and a quarter of the step too.
pub fn clear_stop(full_ramp: f64, stop: f64, step: f64) -> f64 {
    let ramp_end = START + full_ramp;
    ramp_end + (((stop - ramp_end) / step).ceil() + 0.37) * step
}

/// Settling time a probe allows at the largest kit load, seconds.
pub const PROBE_SETTLE: f64 = 15.0 * NS;

/// Step and stop time of a probe run: the step follows the input ramp alone, at most
/// STEP_CAP, and the stop leaves the output time to settle at any load of the kit
/// index. With 6 ns at the largest load, the rising output of sg13g2_o21ai_1 through
/// its two series pmos was still 2.05% short of its rail at 0.18 pF.
pub fn probe_edge(full_ramp: f64, load_pf: f64, largest_kit_load_pf: f64) -> Edge {
    let step = (full_ramp / RAMP_PARTS).min(STEP_CAP);
    let stop = START + 1.5 * full_ramp + 0.3 * NS + PROBE_SETTLE * load_pf / largest_kit_load_pf;
    Edge { step, stop: clear_stop(full_ramp, stop, step) }
}

/// A probe off the nominal grid runs this many times as long as the latest table stop
/// of the corners of the nominal grid cell that holds it, counted from the input's start.
pub const PROBE_CORNER_MARGIN: f64 = 2.0;

/// Step and stop time of a probe off the nominal grid. The output settles later as the
/// slew and the load grow, so the corners of the nominal grid cell that holds the point
/// bound its settling time, and their table stops already hold 1.25 times it. The stop
/// is the shorter of that bound with its margin and the rule of `probe_edge`, because
/// the allowance of `probe_edge` at the largest load ran two to three times as long as
/// the output took to settle, and a probe transient cost about 2.7 times a table
/// transient.
pub fn probe_edge_inside(full_ramp: f64, load_pf: f64, largest_kit_load_pf: f64, corner_stops: &[f64]) -> Result<Edge> {
    let latest = corner_stops.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if corner_stops.is_empty() || !(latest > START && latest.is_finite()) {
        bail!("the corners of a probe give no stop time after the input starts ({:?} s)", corner_stops);
    }
    let wide = probe_edge(full_ramp, load_pf, largest_kit_load_pf);
    let bounded = START + (1.5 * full_ramp).max(PROBE_CORNER_MARGIN * (latest - START));
    let stop = if bounded < wide.stop { clear_stop(full_ramp, bounded, wide.step) } else { wide.stop };
    Ok(Edge { step: wide.step, stop })
}

/// Step and stop time of the table runs at a point, from its probe: the output's time
/// between its slew thresholds (`output_transition`, before any derate) and the time
/// at which the output last crossed 98% of its swing. The step is the least of a
/// tenth of the full ramp, a twentieth of the output transition and STEP_CAP.
pub fn table_edge(full_ramp: f64, output_transition: f64, settled: f64) -> Result<Edge> {
    if !(full_ramp > 0.0 && output_transition > 0.0 && settled > START) || !settled.is_finite() {
        bail!(
            "probe gives ramp {:e} s, output transition {:e} s and settle time {:e} s: none may be zero and the output must settle after the input starts",
            full_ramp,
            output_transition,
            settled
        );
    }
    let step = (full_ramp / RAMP_PARTS).min(output_transition / OUTPUT_PARTS).min(STEP_CAP);
    let stop = START + full_ramp.max(SETTLE_MARGIN * (settled - START));
    Ok(Edge { step, stop: clear_stop(full_ramp, stop, step) })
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

    /// Steps from the ramp's end to the stop time, as a whole and a fraction.
    fn steps_after_ramp(full_ramp: f64, edge: &Edge) -> f64 {
        (edge.stop - START - full_ramp) / edge.step
    }

    #[test]
    fn table_step_follows_the_shortest_of_ramp_output_and_cap() {
        // a slow input ramp with a 25 ps output transition
        assert!((table_edge(0.2e-9, 25e-12, 400e-12).unwrap().step - 1.25e-12).abs() < 1e-24);
        // a fast ramp with a slow output
        assert!((table_edge(31e-12, 300e-12, 900e-12).unwrap().step - 3.1e-12).abs() < 1e-24);
        // both slow: the cap
        assert_eq!(STEP_CAP, 10e-12);
        assert_eq!(table_edge(2e-9, 1e-9, 3e-9).unwrap().step, STEP_CAP);
        // the output share just inside and just past the cap: 199 ps and 201 ps transitions
        assert!((table_edge(2e-9, 199e-12, 3e-9).unwrap().step - 9.95e-12).abs() < 1e-24);
        assert_eq!(table_edge(2e-9, 201e-12, 3e-9).unwrap().step, STEP_CAP);
        // the ramp share just inside and just past the cap: 99 ps and 101 ps ramps
        assert!((table_edge(99e-12, 1e-9, 3e-9).unwrap().step - 9.9e-12).abs() < 1e-24);
        assert_eq!(table_edge(101e-12, 1e-9, 3e-9).unwrap().step, STEP_CAP);
        // ramp against output share, each just below the other
        assert!((table_edge(60e-12, 121e-12, 3e-9).unwrap().step - 6e-12).abs() < 1e-24);
        assert!((table_edge(61e-12, 119e-12, 3e-9).unwrap().step - 5.95e-12).abs() < 1e-24);
    }

    #[test]
    fn probe_step_follows_the_ramp_up_to_the_cap() {
        assert!((probe_edge(99e-12, 0.001, 0.3).step - 9.9e-12).abs() < 1e-24);
        assert_eq!(probe_edge(101e-12, 0.001, 0.3).step, STEP_CAP);
        // the output plays no part: the largest kit load takes the same step
        assert_eq!(probe_edge(99e-12, 0.3, 0.3).step, probe_edge(99e-12, 0.001, 0.3).step);
    }

    #[test]
    fn table_stop_covers_the_ramp_and_the_settling() {
        // settled at 400 ps: 1.25 times 380 ps after the start, then to the next 0.37 of a step
        let edge = table_edge(0.2e-9, 25e-12, 400e-12).unwrap();
        assert!(edge.stop >= START + 475e-12 && edge.stop <= START + 475e-12 + 1.37 * edge.step);
        // an output that settles before the slow ramp ends still runs to the ramp's end
        let edge = table_edge(4e-9, 50e-12, START + 1e-9).unwrap();
        assert!(edge.stop > START + 4e-9 && edge.stop <= START + 4e-9 + 1.37 * edge.step);
        let edge = table_edge(4e-9, 50e-12, START + 3.6e-9).unwrap();
        assert!(edge.stop >= START + 4.5e-9 && edge.stop <= START + 4.5e-9 + 1.37 * edge.step);
    }

    #[test]
    fn stop_lies_off_the_step_grid_after_the_ramp() {
        // the failing probe: 1.263 ns slew, 0.864 pF, 5 ps step, stop 5.6375 ns
        let ramp = 2.105e-9;
        let cases = [(ramp, probe_edge(ramp, 0.864, 2.4)), (ramp, table_edge(ramp, 0.5e-9, 2.3e-9).unwrap()), (31e-12, table_edge(31e-12, 8e-12, 90e-12).unwrap())];
        for (ramp, edge) in cases {
            let steps = steps_after_ramp(ramp, &edge);
            for scale in [1.0, 2.0, 4.0] {
                let fraction = (steps * scale).fract();
                assert!(fraction > 0.3 && fraction < 0.97, "{:?} at 1/{} step: {}", edge, scale, fraction);
            }
        }
    }

    #[test]
    fn table_edge_refuses_a_probe_that_did_not_settle_or_switch() {
        assert!(table_edge(1e-10, 2e-11, START).is_err());
        assert!(table_edge(1e-10, 0.0, 1e-9).is_err());
        assert!(table_edge(0.0, 2e-11, 1e-9).is_err());
        assert!(table_edge(1e-10, 2e-11, f64::NAN).is_err());
        assert!(table_edge(1e-10, 2e-11, f64::INFINITY).is_err());
    }

    #[test]
    fn probe_edge_of_the_largest_kit_load() {
        let edge = probe_edge(1e-9, 0.3, 0.3);
        assert!((edge.step - STEP_CAP).abs() < 1e-24);
        let least = START + 1.5e-9 + 0.3e-9 + 15e-9;
        assert!(edge.stop >= least && edge.stop <= least + 1.37 * edge.step);
        let edge = probe_edge(31e-12, 0.001, 0.3);
        assert!((edge.step - 3.1e-12).abs() < 1e-24);
    }

    #[test]
    fn probe_inside_a_nominal_cell_runs_twice_its_latest_corner() {
        // corners stopping 0.5 to 2.02 ns after the start, unequal, in both orders
        let stops = [START + 0.5e-9, START + 2.02e-9, START + 1.1e-9, START + 0.9e-9];
        let mut reversed = stops;
        reversed.reverse();
        for corners in [stops, reversed] {
            let edge = probe_edge_inside(0.3e-9, 0.3, 0.3, &corners).unwrap();
            assert!(edge.stop >= START + 4.04e-9 && edge.stop <= START + 4.04e-9 + 1.37 * edge.step, "{:?}", edge);
            assert_eq!(edge.step, probe_edge(0.3e-9, 0.3, 0.3).step);
        }
        // a slow ramp runs at least one and a half ramps
        let edge = probe_edge_inside(4e-9, 0.3, 0.3, &[START + 1e-9]).unwrap();
        assert!(edge.stop >= START + 6e-9 && edge.stop <= START + 6e-9 + 1.37 * edge.step, "{:?}", edge);
        // never longer than the rule of the nominal grid's probes: 1 fF of 0.3 pF allows 0.35 ns
        let wide = probe_edge(31e-12, 0.001, 0.3);
        let edge = probe_edge_inside(31e-12, 0.001, 0.3, &[START + 2e-9]).unwrap();
        assert_eq!(edge, wide);
        // corners without a stop after the start fail
        assert!(probe_edge_inside(0.3e-9, 0.1, 0.3, &[]).is_err());
        assert!(probe_edge_inside(0.3e-9, 0.1, 0.3, &[START]).is_err());
        assert!(probe_edge_inside(0.3e-9, 0.1, 0.3, &[f64::NAN]).is_err());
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
