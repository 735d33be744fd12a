use anyhow::{anyhow, Context, Result};
use plotters::prelude::*;
use plotters::style::register_font;
use std::path::Path;
use std::sync::OnceLock;

/// The font of the histogram text, from Debian's FONT_PACKAGE.
pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
pub const FONT_PACKAGE: &str = "fonts-dejavu-core";

const BINS: usize = 41;
const SIZE: (u32, u32) = (900, 520);

/// Registers the font for plotters once a process. The file is read on every call,
/// so that a missing font fails each time.
fn load_font(font: &Path) -> Result<()> {
    static REGISTERED: OnceLock<()> = OnceLock::new();
    let bytes = std::fs::read(font).with_context(|| format!("cannot read the font {} for the histogram text; install Debian's {} package", font.display(), FONT_PACKAGE))?;
    if REGISTERED.get().is_none() {
        // plotters keeps the font for the life of the process
        let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
        register_font("sans-serif", FontStyle::Normal, bytes).map_err(|_| anyhow!("{} is not a font that plotters can read", font.display()))?;
        let _ = REGISTERED.set(());
    }
    Ok(())
}

/// Counts of `values` in BINS equal bins over [-span, span]; a value on or beyond an
/// edge goes in the end bin on its side.
fn bins(values: &[f64], span: f64) -> Vec<(f64, f64, usize)> {
    let width = 2.0 * span / BINS as f64;
    let mut counts = vec![0; BINS];
    for value in values {
        let bin = (((value + span) / width).floor().max(0.0) as usize).min(BINS - 1);
        counts[bin] += 1;
    }
    counts.into_iter().enumerate().map(|(k, count)| (-span + k as f64 * width, -span + (k + 1) as f64 * width, count)).collect()
}

/// The magnitude that 98% of `values` do not exceed.
fn span_of(values: &[f64]) -> f64 {
    let mut sizes: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    if sizes.is_empty() {
        return 0.0;
    }
    sizes.sort_by(f64::total_cmp);
    sizes[((sizes.len() - 1) as f64 * 0.98).round() as usize]
}

/// A PNG histogram of relative changes in percent, with lines at plus and minus the
/// kind's share of the before value. `left_off` counts entries whose before value is
/// zero and so have no relative change.
pub fn histogram(path: &Path, title: &str, percent: &[f64], share_percent: f64, left_off: usize, font: &Path) -> Result<()> {
    load_font(font)?;
    // a few entries near a sigma valley change by thousands of percent; the axis
    // covers 98% of the entries and the rest are counted in the end bins
    let span = (span_of(percent).max(2.0 * share_percent)) * 1.05;
    let beyond = percent.iter().filter(|value| value.abs() > span).count();
    let bins = bins(percent, span);
    let largest = bins.iter().map(|(_, _, count)| *count as u32).max().unwrap_or(0);
    let top = largest + (largest / 10).max(1);
    let mut notes = vec![format!("{} entries", percent.len())];
    if beyond > 0 {
        notes.push(format!("{} beyond \u{b1}{:.0}% in the end bins", beyond, span));
    }
    if left_off > 0 {
        notes.push(format!("{} with a before value of 0 left off", left_off));
    }
    let caption = format!("{} ({})", title, notes.join(", "));

    let root = BitMapBackend::new(path, SIZE).into_drawing_area();
    root.fill(&WHITE).map_err(|error| anyhow!("{}: {}", path.display(), error))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(caption, ("sans-serif", 20))
        .margin(20)
        .x_label_area_size(50)
        .y_label_area_size(60)
        .build_cartesian_2d(-span..span, 0u32..top)
        .map_err(|error| anyhow!("{}: {}", path.display(), error))?;
    chart
        .configure_mesh()
        .disable_mesh()
        .x_desc(format!("relative change, % of before (red lines at \u{b1}{}%)", share_percent))
        .y_desc("entries")
        .label_style(("sans-serif", 15))
        .draw()
        .map_err(|error| anyhow!("{}: {}", path.display(), error))?;
    chart
        .draw_series(bins.iter().filter(|(_, _, count)| *count > 0).map(|(low, high, count)| Rectangle::new([(*low, 0), (*high, *count as u32)], BLUE.mix(0.6).filled())))
        .map_err(|error| anyhow!("{}: {}", path.display(), error))?;
    chart
        .draw_series([-share_percent, share_percent].map(|x| PathElement::new(vec![(x, 0), (x, top)], RED.stroke_width(2))))
        .map_err(|error| anyhow!("{}: {}", path.display(), error))?;
    root.present().map_err(|error| anyhow!("cannot write {}: {}", path.display(), error))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_beyond_the_span_go_in_the_end_bins() {
        let counts: Vec<usize> = bins(&[-500.0, -1.0, 0.0, 1.0, 2.05, 500.0], 2.05).into_iter().map(|(_, _, count)| count).collect();
        assert_eq!(counts.len(), BINS);
        assert_eq!(counts[0], 1);
        assert_eq!(counts[BINS - 1], 2);
        assert_eq!(counts.iter().sum::<usize>(), 6);
    }

    #[test]
    fn span_covers_ninety_eight_percent_in_either_order() {
        let mut values: Vec<f64> = (1..=100).map(f64::from).collect();
        values[99] = -3000.0;
        assert_eq!(span_of(&values), 98.0);
        values.reverse();
        assert_eq!(span_of(&values), 98.0);
        assert_eq!(span_of(&[]), 0.0);
    }
}
