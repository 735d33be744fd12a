use anyhow::{bail, Context, Result};
use std::path::Path;

/// Cell area in square micrometres, the SIZE of its LEF macro.
pub fn read_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read kit LEF {}", lef.display()))?;
    let mut in_macro = false;
    let mut size = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell => {
                if in_macro || size.is_some() {
                    bail!("{}: macro {} is defined twice", lef.display(), cell);
                }
                in_macro = true;
            }
            ["END", name] if in_macro && *name == cell => in_macro = false,
            ["SIZE", ..] if in_macro => {
                let (w, h) = match words.as_slice() {
                    ["SIZE", w, "BY", h, ";"] | ["SIZE", w, "BY", h] => (w.parse::<f64>(), h.parse::<f64>()),
                    _ => bail!("{} line {}: unreadable SIZE of macro {}: '{}'", lef.display(), number + 1, cell, line),
                };
                match (w, h) {
                    // LEF sizes are whole database units, so the product is rounded to 1e-6 um^2
                    (Ok(w), Ok(h)) if w > 0.0 && h > 0.0 => size = Some((w * h * 1e6).round() / 1e6),
                    _ => bail!("{} line {}: unreadable SIZE of macro {}: '{}'", lef.display(), number + 1, cell, line),
                }
            }
            _ => {}
        }
    }
    if in_macro {
        bail!("{}: macro {} has no END", lef.display(), cell);
    }
    size.with_context(|| format!("macro {} with a SIZE is not in the kit LEF {}", cell, lef.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::{case, stdcell};

    #[test]
    fn area_of_inv_8() {
        let area = read_area(&stdcell("lef/sg13g2_stdcell.lef"), "sg13g2_inv_8").unwrap();
        assert_eq!(area, 18.144);
        assert!(read_area(&stdcell("lef/sg13g2_stdcell.lef"), "sg13g2_inv_99").is_err());
    }

    #[test]
    fn lef_size_is_checked() {
        let lef = case("area.lef");
        assert!((read_area(&lef, "unit_good_1").unwrap() - 1.92 * 3.78).abs() < 1e-12);
        assert!(read_area(&lef, "unit_garbled_1").unwrap_err().to_string().contains("line 8"));
        assert!(read_area(&lef, "unit_nosize_1").is_err());
    }
}
