use anyhow::{bail, Context, Result};

use crate::kit::LibertyHeader;
use crate::units::NS;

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
