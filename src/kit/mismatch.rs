use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// A line of a kit file that a figure was read from.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SourceLine {
    pub file: PathBuf,
    /// counted from 1
    pub line: usize,
    pub text: String,
    pub value: f64,
}

/// The kit's threshold mismatch coefficients, volts times micrometres.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Mismatch {
    pub nmos: SourceLine,
    pub pmos: SourceLine,
}

pub const MISMATCH_FILE: &str = "sg13g2_moslv_mismatch.lib";
pub const NMOS_DELVTO: &str = "sg13g2_lv_nmos_delvto_mm";
pub const PMOS_DELVTO: &str = "sg13g2_lv_pmos_delvto_mm";

pub fn read_mismatch(models_dir: &Path) -> Result<Mismatch> {
    let file = models_dir.join(MISMATCH_FILE);
    let text =
        std::fs::read_to_string(&file).with_context(|| format!("cannot read mismatch file {}", file.display()))?;
    Ok(Mismatch { nmos: read_param(&file, &text, NMOS_DELVTO)?, pmos: read_param(&file, &text, PMOS_DELVTO)? })
}

/// The one `.param NAME = VALUE` line of `name`, with a plain positive number.
fn read_param(file: &Path, text: &str, name: &str) -> Result<SourceLine> {
    let mut found: Option<SourceLine> = None;
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        let Some(rest) = trimmed.strip_prefix(".param").or_else(|| trimmed.strip_prefix(".PARAM")) else { continue };
        let Some((key, value)) = rest.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        if found.is_some() {
            bail!("{}: {} is set twice (again on line {})", file.display(), name, number + 1);
        }
        let value: f64 = value.trim().parse().ok().filter(|v: &f64| v.is_finite() && *v > 0.0).with_context(|| {
            format!("{} line {}: {} is not a positive number: '{}'", file.display(), number + 1, name, line)
        })?;
        found = Some(SourceLine { file: file.to_path_buf(), line: number + 1, text: line.to_string(), value });
    }
    found.with_context(|| format!("{} has no .param line for {}", file.display(), name))
}

/// Threshold sigma in volts of a device, `a` in volts times micrometres, w and l in metres.
/// This is the kit's own delvto expression in sg13g2_moslv_mod_mismatch.lib.
pub fn device_sigma(a: f64, w: f64, l: f64, m: f64) -> f64 {
    a / (m * w * l * 1e12).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::{case, kit};

    #[test]
    fn mismatch_lines_of_the_kit() {
        let models = kit().join("libs.tech/ngspice/models");
        let mismatch = read_mismatch(&models).unwrap();
        assert_eq!(mismatch.nmos.value, 0.0039);
        assert_eq!(mismatch.nmos.line, 20);
        assert_eq!(mismatch.nmos.text, ".param sg13g2_lv_nmos_delvto_mm  = 0.0039");
        assert_eq!(mismatch.pmos.value, 0.0022);
        assert_eq!(mismatch.pmos.line, 25);
        assert_eq!(mismatch.pmos.text, ".param sg13g2_lv_pmos_delvto_mm  = 0.0022");
        assert_eq!(mismatch.nmos.file, models.join("sg13g2_moslv_mismatch.lib"));
    }

    #[test]
    fn bad_mismatch_files_fail() {
        let error = read_mismatch(&case("mismatch_garbled")).unwrap_err().to_string();
        assert!(error.contains("line 2") && error.contains(NMOS_DELVTO), "{}", error);
        let error = read_mismatch(&case("mismatch_missing")).unwrap_err().to_string();
        assert!(error.contains(PMOS_DELVTO), "{}", error);
        let error = read_mismatch(&case("mismatch_twice")).unwrap_err().to_string();
        assert!(error.contains("twice"), "{}", error);
        assert!(read_mismatch(&case("nokit")).is_err());
    }

    #[test]
    fn sigma_of_an_a22oi_1_nmos() {
        // 0.0039 V um / sqrt(0.74 um * 0.13 um) = 12.574 mV
        let sigma = device_sigma(0.0039, 0.74e-6, 0.13e-6, 1.0);
        assert!((sigma - 12.57e-3).abs() < 0.01e-3, "{}", sigma);
        assert!((device_sigma(0.0039, 0.74e-6, 0.13e-6, 4.0) - 12.574e-3 / 2.0).abs() < 1e-6);
    }
}
