use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::Path;

use crate::diff::{plot, table_names, Compared, Diff, Kind, Largest, ALL_KINDS};
use crate::files::write_atomic;
use crate::kit::SourceLine;
use crate::liberty::format_value;

/// File name of the histogram of a kind.
pub fn histogram_name(kind: Kind) -> String {
    format!("histogram_{}.png", kind.name())
}

/// Writes report.json, report.md and one histogram a kind into `out`.
pub fn write_report(diff: &Diff, out: &Path, font: &Path) -> Result<()> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    for kind in ALL_KINDS {
        let (percent, left_off) = relative_changes(diff, kind);
        let title = format!("{}: {} to {}", kind.name(), diff.before.state, diff.after.state);
        plot::histogram(&out.join(histogram_name(kind)), &title, &percent, 100.0 * kind.share(), left_off, font)?;
    }
    write_atomic(&out.join("report.json"), &(serde_json::to_string_pretty(diff)? + "\n"))?;
    write_atomic(&out.join("report.md"), &markdown(diff)?)?;
    Ok(())
}

/// Relative changes of every compared value of a kind, percent, and the count of
/// values that have none.
pub fn relative_changes(diff: &Diff, kind: Kind) -> (Vec<f64>, usize) {
    let mut values: Vec<&Compared> = Vec::new();
    for cell in &diff.cells {
        for arc in &cell.arcs {
            for table in arc.tables.iter().filter(|table| table.kind == kind) {
                values.extend(table.entries.iter().map(|entry| &entry.value));
            }
        }
        if kind == Kind::Capacitance {
            for pin in &cell.pins {
                values.extend([&pin.rise_capacitance, &pin.fall_capacitance, &pin.capacitance]);
            }
        }
    }
    let percent: Vec<f64> = values.iter().filter_map(|value| value.relative_change).map(|share| 100.0 * share).collect();
    let left_off = values.len() - percent.len();
    (percent, left_off)
}

fn percent(share: Option<f64>) -> String {
    share.map_or("-".to_string(), |share| format!("{:+.3}%", 100.0 * share))
}

/// A value to 6 significant digits.
fn number(value: f64) -> String {
    format_value(value)
}

fn signed(value: f64) -> String {
    if value > 0.0 {
        format!("+{}", format_value(value))
    } else {
        format_value(value)
    }
}

fn figure(value: Option<f64>) -> String {
    value.map_or("absent".to_string(), |value| format!("{:e}", value))
}

fn largest(kind: Kind, value: Option<&Largest>) -> String {
    let Some(value) = value else { return "-".to_string() };
    if value.value.change == 0.0 {
        return format!("0 {}", kind.unit());
    }
    let point = value.point.map_or(String::new(), |(slew, load)| format!(" at {} ns, {} pF", number(slew), number(load)));
    format!("{} {}, {} {}{}", signed(value.value.change), kind.unit(), value.cell, value.place, point)
}

fn source(line: &SourceLine) -> String {
    let name = line.file.file_name().map_or(line.file.display().to_string(), |name| name.to_string_lossy().to_string());
    format!("{}:{} `{}`", name, line.line, line.text.trim())
}

fn loaded(flag: Option<bool>) -> &'static str {
    match flag {
        Some(true) => "loaded",
        Some(false) => "not loaded",
        None => "absent",
    }
}

fn short(hash: &Option<String>) -> String {
    hash.as_ref().map_or("absent".to_string(), |hash| hash.chars().take(12).collect())
}

pub fn markdown(diff: &Diff) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Diff of {} and {}\n", diff.before.state, diff.after.state)?;
    writeln!(out, "Before: {} (state {}). After: {} (state {}). The before value is the reference of every change.\n", diff.before.folder.display(), diff.before.state, diff.after.folder.display(), diff.after.state)?;

    // summary
    writeln!(out, "## Summary\n")?;
    let summary = &diff.summary;
    writeln!(out, "{} of {} arcs and {} of {} input pins moved.\n", summary.arcs.moved, summary.arcs.compared, summary.pins.moved, summary.pins.compared)?;
    let tables = table_names();
    if !summary.cells.is_empty() {
        let (timing, sensitivities): (Vec<&str>, Vec<&str>) = tables.iter().map(|(name, _)| name.as_str()).partition(|name| !tables.iter().any(|(other, kind)| other == name && kind.is_sensitivity()));
        let counts = |arcs: &std::collections::BTreeMap<String, crate::diff::Count>, names: &[&str]| -> String {
            names.iter().map(|name| format!("{} of {}", arcs[*name].moved, arcs[*name].compared)).collect::<Vec<String>>().join(" | ")
        };
        writeln!(out, "Arcs moved of arcs compared, by cell and table, and input pins moved of pins compared:\n")?;
        writeln!(out, "| cell | {} | pins |", timing.join(" | "))?;
        writeln!(out, "|---|{}---|", "---|".repeat(timing.len()))?;
        for cell in &summary.cells {
            writeln!(out, "| {} | {} | {} of {} |", cell.cell, counts(&cell.arcs, &timing), cell.pins.moved, cell.pins.compared)?;
        }
        writeln!(out)?;
        writeln!(out, "Arcs moved of arcs compared, by cell and global sensitivity table:\n")?;
        writeln!(out, "| cell | {} |", sensitivities.join(" | "))?;
        writeln!(out, "|---|{}", "---|".repeat(sensitivities.len()))?;
        for cell in &summary.cells {
            writeln!(out, "| {} | {} |", cell.cell, counts(&cell.arcs, &sensitivities))?;
        }
        writeln!(out)?;
    }
    writeln!(out, "| kind | entries compared | entries moved | sign changes | largest change | moved when |")?;
    writeln!(out, "|---|---|---|---|---|---|")?;
    let limits = &diff.limits;
    for kind in ALL_KINDS {
        let count = summary.entries[kind.name()];
        let sensitivity = |share: f64, step: f64, floor: f64| format!("abs(after - before) > max({}% of before, {} ps / {} = {} {})", 100.0 * share, limits.nominal_floor_ps, number(step), number(floor), kind.unit());
        let rule = match kind {
            Kind::Delay | Kind::Transition => format!("abs(after - before) > max({}% of before, {} ps)", 100.0 * limits.nominal_share, limits.nominal_floor_ps),
            Kind::Sigma => format!("abs(after - before) > max({}% of before, {} ps)", 100.0 * limits.sigma_share, limits.sigma_floor_ps),
            Kind::Capacitance => format!("abs(after - before) > {}% of before", 100.0 * limits.capacitance_share),
            Kind::Supply => sensitivity(limits.sensitivity_share, limits.supply_step_10mv, limits.supply_floor_ps_per_10mv),
            Kind::Temperature => sensitivity(limits.sensitivity_share, limits.temperature_step_k, limits.temperature_floor_ps_per_k),
            Kind::Corner => sensitivity(limits.sensitivity_share, limits.corner_step, limits.corner_floor_ps_per_c),
        };
        let signs = summary.sign_changes.get(kind.name()).map_or("-".to_string(), |count| count.to_string());
        writeln!(out, "| {} | {} | {} | {} | {} | {} |", kind.name(), count.compared, count.moved, signs, largest(kind, summary.largest.get(kind.name())), rule)?;
    }
    writeln!(out)?;
    writeln!(out, "The global sensitivities are given per 10 mV of supply, per K and per unit of the corner parameter c, which is 0 at mos_tt and 1 at mos_ss. The floor of each is 0.5 ps over its step, and the supply step is 2% of the before state's vdd.\n")?;
    if summary.entries_filled > 0 {
        writeln!(out, "{} sigma entries that both folders hold were filled from a cell of the grid in at least one of them and are not compared. report.json lists them.\n", summary.entries_filled)?;
    }
    if summary.entries_only_before + summary.entries_only_after > 0 {
        writeln!(out, "{} table entries are held by {} alone and {} by {} alone, because the sigma grids differ. report.json lists them.\n", summary.entries_only_before, diff.before.state, summary.entries_only_after, diff.after.state)?;
    }
    let mut alone = Vec::new();
    for (side, cells) in [(&diff.before.state, &diff.cells_only_before), (&diff.after.state, &diff.cells_only_after)] {
        for cell in cells {
            alone.push(format!("- {} is written in {} only: {}.", cell.cell, side, cell.other));
        }
    }
    for cell in &diff.cells {
        for (side, arcs, pins) in [(&diff.before.state, &cell.arcs_only_before, &cell.pins_only_before), (&diff.after.state, &cell.arcs_only_after, &cell.pins_only_after)] {
            alone.extend(arcs.iter().map(|arc| format!("- {} arc {} is written in {} only.", cell.cell, arc, side)));
            alone.extend(pins.iter().map(|pin| format!("- {} pin {} is written in {} only.", cell.cell, pin, side)));
        }
    }
    if !alone.is_empty() {
        writeln!(out, "{}\n", alone.join("\n"))?;
    }

    // state differences
    let states = &diff.states;
    writeln!(out, "## State differences\n")?;
    if states.changes.is_empty() {
        writeln!(out, "The states have the same corner, supply, temperature, options, header and ngspice version.\n")?;
    } else {
        writeln!(out, "| setting | before | after |")?;
        writeln!(out, "|---|---|---|")?;
        for change in &states.changes {
            writeln!(out, "| {} | {} | {} |", change.item, change.before, change.after)?;
        }
        writeln!(out)?;
    }
    writeln!(out, "Mismatch coefficients:\n")?;
    writeln!(out, "| device | before | after | relative change |")?;
    writeln!(out, "|---|---|---|---|")?;
    for line in &states.mismatch {
        writeln!(out, "| {} | {} | {} | {} |", line.device, source(&line.before), source(&line.after), percent(Some(line.relative_change)))?;
    }
    writeln!(out)?;
    if states.files.is_empty() {
        writeln!(out, "No fingerprint file changed.\n")?;
    } else {
        writeln!(out, "Fingerprint files that changed:\n")?;
        writeln!(out, "| file | before | after | content |")?;
        writeln!(out, "|---|---|---|---|")?;
        for file in &states.files {
            let before = format!("{} {}", short(&file.sha256_before), loaded(file.loaded_before));
            let after = format!("{} {}", short(&file.sha256_after), loaded(file.loaded_after));
            writeln!(out, "| {} | {} | {} | {} |", file.path, before, after, if file.content_changed { "changed" } else { "same" })?;
        }
        writeln!(out)?;
    }
    writeln!(out, "Reference figures:\n")?;
    writeln!(out, "| figure | before | after | relative change |")?;
    writeln!(out, "|---|---|---|---|")?;
    for item in &states.figures {
        writeln!(out, "| {} | {} | {} | {} |", item.name, figure(item.before), figure(item.after), percent(item.relative_change))?;
    }
    writeln!(out)?;
    for test in &states.reach {
        writeln!(out, "- The loaded file {} changed and nothing moved; the test of the after state's kit tree found that its edit {}.", test.file, if test.reached { "reached the simulator" } else { "did not reach the simulator" })?;
    }
    if !states.reach.is_empty() {
        writeln!(out)?;
    }

    // moved entries
    writeln!(out, "## Moved entries\n")?;
    let mut any = false;
    for cell in &diff.cells {
        for arc in &cell.arcs {
            for table in arc.tables.iter().filter(|table| table.moved) {
                any = true;
                writeln!(out, "### {} {} {}\n", cell.cell, arc.arc, table.table)?;
                writeln!(out, "| slew (ns) | load (pF) | before ({unit}) | after ({unit}) | change ({unit}) | relative change |", unit = table.unit)?;
                writeln!(out, "|---|---|---|---|---|---|")?;
                for entry in table.entries.iter().filter(|entry| entry.value.moved) {
                    let value = &entry.value;
                    writeln!(out, "| {} | {} | {} | {} | {} | {} |", number(entry.slew), number(entry.load), number(value.before), number(value.after), signed(value.change), percent(value.relative_change))?;
                }
                writeln!(out)?;
            }
        }
    }
    let pins: Vec<(&str, &str, &str, &Compared)> = diff
        .cells
        .iter()
        .flat_map(|cell| {
            cell.pins.iter().flat_map(move |pin| {
                [("rise_capacitance", &pin.rise_capacitance), ("fall_capacitance", &pin.fall_capacitance), ("capacitance", &pin.capacitance)]
                    .into_iter()
                    .filter(|(_, value)| value.moved)
                    .map(move |(name, value)| (cell.cell.as_str(), pin.pin.as_str(), name, value))
            })
        })
        .collect();
    if !pins.is_empty() {
        any = true;
        writeln!(out, "### Input pin capacitance\n")?;
        writeln!(out, "| cell | pin | attribute | before (fF) | after (fF) | change (fF) | relative change |")?;
        writeln!(out, "|---|---|---|---|---|---|---|")?;
        for (cell, pin, name, value) in pins {
            writeln!(out, "| {} | {} | {} | {} | {} | {} | {} |", cell, pin, name, number(value.before), number(value.after), signed(value.change), percent(value.relative_change))?;
        }
        writeln!(out)?;
    }
    if !any {
        writeln!(out, "No entry moved.\n")?;
    }

    // sign changes
    writeln!(out, "## Sign changes\n")?;
    let mut changed = Vec::new();
    for cell in &diff.cells {
        for arc in &cell.arcs {
            for table in &arc.tables {
                for entry in table.entries.iter().filter(|entry| entry.sign_changed == Some(true)) {
                    let value = &entry.value;
                    changed.push(format!(
                        "| {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                        cell.cell,
                        arc.arc,
                        table.table,
                        number(entry.slew),
                        number(entry.load),
                        table.unit,
                        number(value.before),
                        number(value.after),
                        if value.moved { "yes" } else { "no" }
                    ));
                }
            }
        }
    }
    if changed.is_empty() {
        writeln!(out, "No global sensitivity changed sign.\n")?;
    } else {
        writeln!(out, "Global sensitivity entries that are positive in one state and negative in the other, moved or not:\n")?;
        writeln!(out, "| cell | arc | table | slew (ns) | load (pF) | unit | before | after | moved |")?;
        writeln!(out, "|---|---|---|---|---|---|---|---|---|")?;
        writeln!(out, "{}\n", changed.join("\n"))?;
    }

    // Monte Carlo
    writeln!(out, "## Monte Carlo points\n")?;
    let monte_carlo = &diff.monte_carlo;
    if monte_carlo.points.is_empty() {
        writeln!(out, "The folders have no tested point in common.\n")?;
    } else {
        writeln!(out, "Monte Carlo sigma at each tested point both folders hold, with the Liberty sigma there. A change is marked moved by the sigma limit.\n")?;
        writeln!(out, "| cell | arc | kind | slew (ns) | load (pF) | before (ps) | after (ps) | change (ps) | relative change | moved | Liberty before (ps) | Liberty after (ps) |")?;
        writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|")?;
        for point in &monte_carlo.points {
            let sigma = &point.sigma;
            writeln!(
                out,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                point.cell,
                point.arc,
                point.kind,
                number(point.slew),
                number(point.load),
                number(sigma.before),
                number(sigma.after),
                signed(sigma.change),
                percent(sigma.relative_change),
                if sigma.moved { "yes" } else { "no" },
                number(point.liberty_before),
                number(point.liberty_after)
            )?;
        }
        writeln!(out)?;
    }
    for (side, points) in [(&diff.before.state, &monte_carlo.only_before), (&diff.after.state, &monte_carlo.only_after)] {
        for key in points {
            writeln!(out, "- {} {} {} at {} ns, {} pF is tested in {} only.", key.cell, key.arc, key.kind, number(key.slew), number(key.load), side)?;
        }
    }
    if !(monte_carlo.only_before.is_empty() && monte_carlo.only_after.is_empty()) {
        writeln!(out)?;
    }

    let names: Vec<String> = ALL_KINDS.iter().map(|kind| histogram_name(*kind)).collect();
    writeln!(out, "Histograms of the relative change: {}. report.json holds every entry.", names.join(", "))?;
    Ok(out)
}
