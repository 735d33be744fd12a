use anyhow::{bail, Context, Result};
use std::fmt::Write as _;

use crate::cells::Cell;
use crate::estimate::{ArcTables, CellEstimates, KINDS};
use crate::kit::liberty::{parse_index, parse_load_unit, parse_number, parse_unit, strip_parentheses, unquote};
use crate::kit::{HeaderGroup, LibertyHeader};
use crate::state::State;
use crate::table::Table;
use crate::units::{NS, PF};

/// Header attributes copied from the kit, written in the kit header's order.
const KEPT_ATTRIBUTES: [&str; 20] = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
];

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Relative tolerance when header figures are compared with the state.
const MATCH_TOLERANCE: f64 = 1e-9;

pub fn library_name_for_cell(cell: &str, corner: &str) -> String {
    format!("{}_{}", cell, corner)
}

/// One whole Liberty library holding the given cells, with the kit header.
pub fn write_library(
    header: &LibertyHeader,
    state: &State,
    library: &str,
    cells: &[(&Cell, &CellEstimates)],
) -> Result<String> {
    if library.is_empty() || !library.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        bail!("library name '{}' must be letters, digits, '_' or '-'", library);
    }
    if cells.is_empty() {
        bail!("library {} holds no cell", library);
    }
    for (k, (cell, _)) in cells.iter().enumerate() {
        if cells[..k].iter().any(|(other, _)| other.name == cell.name) {
            bail!("library {}: cell {} is given twice", library, cell.name);
        }
    }
    for (cell, estimates) in cells {
        check_cell(cell, estimates).with_context(|| format!("library {}: cell {}", library, cell.name))?;
    }
    let mut plan = HeaderPlan::new(header, state)?;
    for (_, estimates) in cells {
        for tables in &estimates.defaults {
            for table in tables.nominal.iter().chain(&tables.sigma) {
                plan.add_grid(&table.index_1, &table.index_2)?;
            }
        }
    }

    let mut out = String::new();
    writeln!(out, "library ({}) {{", library)?;
    plan.write(&mut out)?;
    for (cell, estimates) in cells {
        write_cell(&mut out, &plan, cell, estimates)?;
    }
    writeln!(out, "}}")?;
    Ok(out)
}

/// A number with 6 significant digits, in the form of C's `%g`.
pub fn format_value(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.5e}", value);
    let (mantissa, exponent) = scientific.split_once('e').expect("Rust exponent format");
    let exponent: i32 = exponent.parse().expect("Rust exponent format");
    if !(-4..6).contains(&exponent) {
        let mantissa = strip_zeros(mantissa);
        let sign = if exponent < 0 { '-' } else { '+' };
        return format!("{}e{}{:02}", mantissa, sign, exponent.abs());
    }
    let decimals = (5 - exponent) as usize;
    strip_zeros(&format!("{:.*}", decimals, value)).to_string()
}

fn join_values(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format_value(v * scale)).collect::<Vec<_>>().join(", ")
}

fn strip_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

/// A delay table template over slew and load, in header units.
struct TimingTemplate {
    name: String,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

/// The parts of the kit header that are written, checked against the state.
struct HeaderPlan<'a> {
    attributes: Vec<(&'a str, &'a str)>,
    operating_conditions: &'a HeaderGroup,
    templates: Vec<&'a HeaderGroup>,
    /// the kit's delay template, its name and index lengths
    kit_timing: (String, usize, usize),
    /// templates written for grids whose size the kit template does not have
    sized: Vec<TimingTemplate>,
    vdd: f64,
    /// header time units per ns
    time_scale: f64,
    /// header capacitance units per pF
    load_scale: f64,
}

impl<'a> HeaderPlan<'a> {
    fn new(header: &'a LibertyHeader, state: &State) -> Result<HeaderPlan<'a>> {
        let source = &header.library;
        let mut attributes = Vec::new();
        for name in KEPT_ATTRIBUTES {
            attribute(header, name)?;
        }
        for (name, value) in &header.attributes {
            if KEPT_ATTRIBUTES.contains(&name.as_str()) {
                attributes.push((name.as_str(), value.as_str()));
            }
        }

        // units
        let time_unit = parse_unit(attribute(header, "time_unit")?, "s")
            .with_context(|| format!("kit header {}: time_unit", source))?;
        let voltage_unit = parse_unit(attribute(header, "voltage_unit")?, "V")
            .with_context(|| format!("kit header {}: voltage_unit", source))?;
        let load_unit = parse_load_unit(attribute(header, "capacitive_load_unit")?)
            .with_context(|| format!("kit header {}: capacitive_load_unit", source))?;

        // nominal conditions
        let nom_voltage = parse_number(attribute(header, "nom_voltage")?)
            .with_context(|| format!("kit header {}: nom_voltage", source))?
            * voltage_unit;
        if !same(nom_voltage, state.vdd) {
            bail!(
                "kit header {} has nom_voltage {} V but state {} runs at vdd {} V",
                source,
                format_value(nom_voltage),
                state.name,
                format_value(state.vdd)
            );
        }
        let nom_temperature = parse_number(attribute(header, "nom_temperature")?)
            .with_context(|| format!("kit header {}: nom_temperature", source))?;
        if !same(nom_temperature, state.temperature) {
            bail!(
                "kit header {} has nom_temperature {} C but state {} runs at {} C",
                source,
                format_value(nom_temperature),
                state.name,
                format_value(state.temperature)
            );
        }

        // operating conditions
        let condition = unquote(attribute(header, "default_operating_conditions")?);
        let operating_conditions = header
            .groups
            .iter()
            .find(|group| group.kind == "operating_conditions" && unquote(&group.name) == condition)
            .with_context(|| {
                format!("kit header {} has no operating_conditions group named {}", source, condition)
            })?;
        let voltage = group_number(operating_conditions, "voltage")? * voltage_unit;
        let temperature = group_number(operating_conditions, "temperature")?;
        if !same(voltage, state.vdd) || !same(temperature, state.temperature) {
            bail!(
                "kit header {}: operating_conditions {} is {} V and {} C but state {} runs at {} V and {} C",
                source,
                condition,
                format_value(voltage),
                format_value(temperature),
                state.name,
                format_value(state.vdd),
                format_value(state.temperature)
            );
        }

        // templates
        let templates: Vec<&HeaderGroup> =
            header.groups.iter().filter(|group| group.kind == "lu_table_template").collect();
        let timing = templates
            .iter()
            .find(|group| {
                group_value(group, "variable_1") == Some(SLEW_VARIABLE)
                    && group_value(group, "variable_2") == Some(LOAD_VARIABLE)
            })
            .with_context(|| {
                format!(
                    "kit header {} has no lu_table_template over {} and {}",
                    source, SLEW_VARIABLE, LOAD_VARIABLE
                )
            })?;

        let kit_timing = (
            unquote(&timing.name).to_string(),
            index_length(timing, "index_1")?,
            index_length(timing, "index_2")?,
        );

        Ok(HeaderPlan {
            attributes,
            operating_conditions,
            kit_timing,
            sized: Vec::new(),
            templates,
            vdd: state.vdd / voltage_unit,
            time_scale: NS / time_unit,
            load_scale: PF / load_unit,
        })
    }

    /// Adds a template for a grid whose size differs from the kit template's.
    /// ABC stops on an assertion when a table's own index differs in length
    /// from its template's, although OpenSTA and Yosys read_liberty accept it.
    fn add_grid(&mut self, slews: &[f64], loads: &[f64]) -> Result<()> {
        let (kit_name, kit_rows, kit_columns) = &self.kit_timing;
        let shape = (slews.len(), loads.len());
        if shape == (*kit_rows, *kit_columns) || self.sized.iter().any(|t| (t.slews.len(), t.loads.len()) == shape) {
            return Ok(());
        }
        let kit_size = format!("{}x{}", kit_rows, kit_columns);
        let size = format!("{}x{}", shape.0, shape.1);
        let name = match kit_name.matches(&kit_size).count() {
            1 => kit_name.replace(&kit_size, &size),
            _ => format!("{}_{}", kit_name, size),
        };
        if self.templates.iter().any(|group| unquote(&group.name) == name) {
            bail!("the template {} for the {} grid is already a kit template", name, size);
        }
        self.sized.push(TimingTemplate {
            name,
            slews: slews.iter().map(|v| v * self.time_scale).collect(),
            loads: loads.iter().map(|v| v * self.load_scale).collect(),
        });
        Ok(())
    }

    fn template_for(&self, table: &Table) -> &str {
        let shape = (table.index_1.len(), table.index_2.len());
        self.sized
            .iter()
            .find(|t| (t.slews.len(), t.loads.len()) == shape)
            .map(|t| t.name.as_str())
            .unwrap_or(&self.kit_timing.0)
    }

    fn write(&self, out: &mut String) -> Result<()> {
        for (name, value) in &self.attributes {
            if *name == "capacitive_load_unit" {
                writeln!(out, "  {} ({});", name, strip_parentheses(value))?;
            } else if *name != "default_operating_conditions" {
                writeln!(out, "  {} : {};", name, value)?;
            }
        }
        writeln!(out, "  voltage_map (VDD, {});", format_value(self.vdd))?;
        writeln!(out, "  voltage_map (VSS, 0);")?;
        write_group(out, self.operating_conditions)?;
        writeln!(out, "  default_operating_conditions : {};", unquote(&self.operating_conditions.name))?;
        for template in &self.templates {
            write_group(out, template)?;
        }
        for template in &self.sized {
            writeln!(out, "  lu_table_template ({}) {{", template.name)?;
            writeln!(out, "    variable_1 : {};", SLEW_VARIABLE)?;
            writeln!(out, "    variable_2 : {};", LOAD_VARIABLE)?;
            writeln!(out, "    index_1 (\"{}\");", join_values(&template.slews, 1.0))?;
            writeln!(out, "    index_2 (\"{}\");", join_values(&template.loads, 1.0))?;
            writeln!(out, "  }}")?;
        }
        Ok(())
    }
}

fn attribute<'a>(header: &'a LibertyHeader, name: &str) -> Result<&'a str> {
    let mut found = header.attributes.iter().filter(|(key, _)| key == name);
    let (_, value) = found
        .next()
        .with_context(|| format!("kit header {} has no {} attribute", header.library, name))?;
    if found.next().is_some() {
        bail!("kit header {} gives {} more than once", header.library, name);
    }
    Ok(value.as_str())
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= MATCH_TOLERANCE * a.abs().max(b.abs()).max(1.0)
}

/// The value of a simple attribute of a header group, unquoted.
fn group_value<'a>(group: &'a HeaderGroup, name: &str) -> Option<&'a str> {
    group.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| unquote(value))
}

fn index_length(group: &HeaderGroup, name: &str) -> Result<usize> {
    let value = group_value(group, name).with_context(|| format!("{} {} has no {}", group.kind, group.name, name))?;
    let values = parse_index(strip_parentheses(value)).with_context(|| format!("{} {}: {}", group.kind, group.name, name))?;
    Ok(values.len())
}

fn group_number(group: &HeaderGroup, name: &str) -> Result<f64> {
    let value = group_value(group, name)
        .with_context(|| format!("{} {} has no {}", group.kind, group.name, name))?;
    parse_number(value).with_context(|| format!("{} {}: {}", group.kind, group.name, name))
}

/// Writes a header group at library depth, indented by its braces.
fn write_group(out: &mut String, group: &HeaderGroup) -> Result<()> {
    let mut depth: i32 = 1;
    let mut opened = false;
    for line in group.text.lines() {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }
        if line.starts_with('}') {
            depth -= 1;
        }
        if depth < 1 {
            bail!("{} {}: a brace closes more than was opened", group.kind, group.name);
        }
        writeln!(out, "{}{}", "  ".repeat(depth as usize), line)?;
        if line.ends_with('{') {
            depth += 1;
            opened = true;
        }
    }
    if !opened || depth != 1 {
        bail!("{} {}: the group text is not one closed group", group.kind, group.name);
    }
    Ok(())
}

fn write_cell(out: &mut String, plan: &HeaderPlan, cell: &Cell, estimates: &CellEstimates) -> Result<()> {
    writeln!(out, "  cell ({}) {{", cell.name)?;
    writeln!(out, "    area : {};", format_value(cell.area))?;
    writeln!(out, "    pg_pin (VDD) {{")?;
    writeln!(out, "      pg_type : primary_power;")?;
    writeln!(out, "      voltage_name : VDD;")?;
    writeln!(out, "    }}")?;
    writeln!(out, "    pg_pin (VSS) {{")?;
    writeln!(out, "      pg_type : primary_ground;")?;
    writeln!(out, "      voltage_name : VSS;")?;
    writeln!(out, "    }}")?;

    // inputs
    let max_slew = cell.slews.last().copied().unwrap_or_default() * plan.time_scale;
    for (input, capacitance) in cell.inputs.iter().zip(&estimates.capacitance) {
        let rise = capacitance.rise * plan.load_scale;
        let fall = capacitance.fall * plan.load_scale;
        writeln!(out, "    pin ({}) {{", input)?;
        writeln!(out, "      direction : \"input\";")?;
        writeln!(out, "      related_power_pin : \"VDD\";")?;
        writeln!(out, "      related_ground_pin : \"VSS\";")?;
        writeln!(out, "      max_transition : {};", format_value(max_slew))?;
        writeln!(out, "      capacitance : {};", format_value((rise + fall) / 2.0))?;
        writeln!(out, "      rise_capacitance : {};", format_value(rise))?;
        writeln!(out, "      fall_capacitance : {};", format_value(fall))?;
        writeln!(out, "    }}")?;
    }

    // outputs and their arcs
    let max_load = cell.loads.last().copied().unwrap_or_default() * plan.load_scale;
    for output in &cell.outputs {
        let function = cell
            .functions
            .iter()
            .find(|(pin, _)| pin == output)
            .map(|(_, function)| function)
            .with_context(|| format!("output {} has no function", output))?;
        writeln!(out, "    pin ({}) {{", output)?;
        writeln!(out, "      direction : \"output\";")?;
        writeln!(out, "      related_power_pin : \"VDD\";")?;
        writeln!(out, "      related_ground_pin : \"VSS\";")?;
        writeln!(out, "      max_capacitance : {};", format_value(max_load))?;
        writeln!(out, "      function : \"{}\";", function)?;
        for arc in cell.written_arcs() {
            if &arc.output != output {
                continue;
            }
            let tables = match arc.condition {
                Some(index) => &estimates.arcs[index],
                None => &estimates.defaults[arc.default],
            };
            writeln!(out, "      timing () {{")?;
            writeln!(out, "        related_pin : \"{}\";", arc.input)?;
            if let Some(index) = arc.condition {
                writeln!(out, "        when : \"{}\";", cell.arcs[index].when())?;
                writeln!(out, "        sdf_cond : \"{}\";", cell.arcs[index].sdf_cond())?;
            }
            writeln!(out, "        timing_sense : {};", arc.sense.liberty())?;
            writeln!(out, "        timing_type : combinational;")?;
            for (kind, table) in KINDS.iter().zip(&tables.nominal) {
                write_table(out, plan, kind, None, table)?;
            }
            for (kind, table) in KINDS.iter().zip(&tables.sigma) {
                write_table(out, plan, &format!("ocv_sigma_{}", kind), Some("early_and_late"), table)?;
            }
            writeln!(out, "      }}")?;
        }
        writeln!(out, "    }}")?;
    }
    writeln!(out, "  }}")?;
    Ok(())
}

fn write_table(
    out: &mut String,
    plan: &HeaderPlan,
    group: &str,
    sigma_type: Option<&str>,
    table: &Table,
) -> Result<()> {
    writeln!(out, "        {} ({}) {{", group, plan.template_for(table))?;
    if let Some(sigma_type) = sigma_type {
        writeln!(out, "          sigma_type : {};", sigma_type)?;
    }
    writeln!(out, "          index_1 (\"{}\");", join_values(&table.index_1, plan.time_scale))?;
    writeln!(out, "          index_2 (\"{}\");", join_values(&table.index_2, plan.load_scale))?;
    writeln!(out, "          values ( \\")?;
    for (i, row) in table.values.iter().enumerate() {
        let end = if i + 1 == table.values.len() { "" } else { "," };
        writeln!(out, "            \"{}\"{} \\", join_values(row, plan.time_scale), end)?;
    }
    writeln!(out, "          );")?;
    writeln!(out, "        }}")?;
    Ok(())
}

/// Refuses records that do not fit together, before any text is written.
fn check_cell(cell: &Cell, estimates: &CellEstimates) -> Result<()> {
    if estimates.cell != cell.name {
        bail!("the estimates are for cell {}", estimates.cell);
    }
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area {} is not a positive number", cell.area);
    }
    check_index("slew", &cell.slews)?;
    check_index("load", &cell.loads)?;

    // pins
    for (k, pin) in cell.inputs.iter().chain(&cell.outputs).enumerate() {
        if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("pin name '{}' must be letters, digits or '_'", pin);
        }
        if pin == "VDD" || pin == "VSS" || cell.inputs.iter().chain(&cell.outputs).take(k).any(|p| p == pin) {
            bail!("pin {} is a supply or is given twice", pin);
        }
    }
    if cell.outputs.is_empty() {
        bail!("the cell has no output");
    }
    if estimates.capacitance.len() != cell.inputs.len() {
        bail!(
            "{} input capacitances for {} inputs",
            estimates.capacitance.len(),
            cell.inputs.len()
        );
    }
    for (input, capacitance) in cell.inputs.iter().zip(&estimates.capacitance) {
        if &capacitance.pin != input {
            bail!("capacitance of pin {} is given where input {} is expected", capacitance.pin, input);
        }
        for (edge, value) in [("rise", capacitance.rise), ("fall", capacitance.fall)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{} capacitance of pin {} is {}, not a positive number", edge, input, value);
            }
        }
    }
    for (pin, _) in &cell.functions {
        if !cell.outputs.contains(pin) {
            bail!("function given for {}, which is not an output", pin);
        }
    }

    // arcs
    if estimates.defaults.len() != cell.default_arcs.len() {
        bail!(
            "{} default arc tables for {} default arcs",
            estimates.defaults.len(),
            cell.default_arcs.len()
        );
    }
    for (k, (arc, tables)) in cell.default_arcs.iter().zip(&estimates.defaults).enumerate() {
        let name = format!("arc {} -> {}", arc.input, arc.output);
        if !cell.inputs.contains(&arc.input) || !cell.outputs.contains(&arc.output) {
            bail!("{} does not join an input to an output", name);
        }
        if cell.default_arcs[..k].iter().any(|a| a.input == arc.input && a.output == arc.output) {
            bail!("{} is given twice", name);
        }
        check_tables(cell, tables).with_context(|| name.clone())?;
    }
    if estimates.arcs.len() != cell.arcs.len() {
        bail!("{} arc tables for {} simulated arcs", estimates.arcs.len(), cell.arcs.len());
    }
    for arc in cell.written_arcs().iter().filter(|arc| arc.condition.is_some()) {
        let index = arc.condition.unwrap_or_default();
        let name = format!("arc {} -> {} when {}", arc.input, arc.output, cell.arcs[index].when());
        let table = cell.truth.iter().find(|(pin, _)| *pin == arc.output).map(|(_, table)| table);
        let table = table.with_context(|| format!("{}: output {} has no truth table", name, arc.output))?;
        crate::cells::logic::check_arc(&cell.inputs, table, &cell.arcs[index]).with_context(|| name.clone())?;
        check_tables(cell, &estimates.arcs[index]).with_context(|| name.clone())?;
    }
    Ok(())
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.is_empty() {
        bail!("the {} index is empty", name);
    }
    if index.iter().any(|v| !v.is_finite() || *v < 0.0) {
        bail!("the {} index {:?} holds a value that is not a number >= 0", name, index);
    }
    if index.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the {} index {:?} does not rise", name, index);
    }
    Ok(())
}

fn same_index(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same(*x, *y))
}

/// The eight tables of an arc share one index, because consumers pair each nominal
/// table with its sigma table, and that index holds every value of the nominal grid.
fn check_tables(cell: &Cell, tables: &ArcTables) -> Result<()> {
    let first = tables.nominal.first().context("no nominal tables")?;
    let (slews, loads) = (&first.index_1, &first.index_2);
    if !cell.slews.iter().all(|v| slews.iter().any(|w| same(*v, *w))) || !cell.loads.iter().all(|v| loads.iter().any(|w| same(*v, *w))) {
        bail!("the tables' index does not hold the cell's nominal grid of slews and loads");
    }
    for (set, list) in [("nominal", &tables.nominal), ("sigma", &tables.sigma)] {
        if list.len() != KINDS.len() {
            bail!("{} {} tables where {} are needed", list.len(), set, KINDS.len());
        }
        for (kind, table) in KINDS.iter().zip(list.iter()) {
            let name = format!("{} {}", set, kind);
            if !same_index(&table.index_1, slews) || !same_index(&table.index_2, loads) {
                bail!("{} table is not on the index of the arc's other tables", name);
            }
            check_index("slew", &table.index_1)?;
            check_index("load", &table.index_2)?;
            if table.values.len() != table.index_1.len()
                || table.values.iter().any(|row| row.len() != table.index_2.len())
            {
                bail!(
                    "{} table does not hold {} rows of {} values",
                    name,
                    table.index_1.len(),
                    table.index_2.len()
                );
            }
            for (i, row) in table.values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    if !value.is_finite() {
                        bail!("{} table holds {} at ({}, {})", name, value, i, j);
                    }
                    if set == "sigma" && *value < 0.0 {
                        bail!("{} table holds a negative sigma {} at ({}, {})", name, value, i, j);
                    }
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Arc, Clusters, DefaultArc, Sense};
    use crate::estimate::PinCapacitance;
    use crate::files::write_atomic;
    use crate::kit::parse_liberty_header;
    use crate::units::PS_IN_NS;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    const SLEWS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
    const LOADS: [f64; 8] = [0.001, 0.0136822, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4];
    const NOR2_SLEWS: [f64; 3] = [0.0186, 0.174, 2.5074];
    const NOR2_LOADS: [f64; 4] = [0.001, 0.0234, 0.108, 0.3];

    fn group(kind: &str, name: &str, body: &[&str]) -> HeaderGroup {
        let mut text = format!("  {} ({}) {{\n", kind, name);
        for line in body {
            text.push_str(&format!("    {}\n", line));
        }
        text.push_str("  }");
        let library = format!("library (unit) {{\n{}\n  cell (unit) {{\n  }}\n}}\n", text);
        parse_liberty_header(Path::new("unit.lib"), &library).unwrap().groups.remove(0)
    }

    fn header() -> LibertyHeader {
        let attributes = [
            ("comment", "\"unit test header\""),
            ("delay_model", "table_lookup"),
            ("capacitive_load_unit", "(1,pf)"),
            ("current_unit", "\"1uA\""),
            ("leakage_power_unit", "\"1pW\""),
            ("pulling_resistance_unit", "\"1kohm\""),
            ("time_unit", "\"1ns\""),
            ("voltage_unit", "\"1V\""),
            ("default_cell_leakage_power", "0"),
            ("default_max_transition", "2.5074"),
            ("default_wire_load_mode", "\"top\""),
            ("in_place_swap_mode", "match_footprint"),
            ("input_threshold_pct_fall", "50"),
            ("input_threshold_pct_rise", "50"),
            ("nom_process", "1"),
            ("nom_temperature", "25"),
            ("nom_voltage", "1.2"),
            ("output_threshold_pct_fall", "50"),
            ("output_threshold_pct_rise", "50"),
            ("slew_derate_from_library", "1"),
            ("slew_lower_threshold_pct_fall", "20"),
            ("slew_lower_threshold_pct_rise", "20"),
            ("slew_upper_threshold_pct_fall", "80"),
            ("slew_upper_threshold_pct_rise", "80"),
            ("default_wire_load", "\"1k\""),
            ("default_operating_conditions", "unit_typ"),
            ("default_wire_load_selection", "\"routing\""),
        ];
        let slews = "index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");";
        let groups = vec![
            group("operating_conditions", "unit_typ", &["process : 1;", "temperature : 25;", "voltage : 1.2;"]),
            group("wire_load", "\"1k\"", &["area : 0.36;", "capacitance : 0.0002;", "slope : 10.9;"]),
            group("wire_load_selection", "\"routing\"", &["wire_load_from_area (0, 635, 1k);"]),
            group(
                "lu_table_template",
                "CONSTRAINT_4x4",
                &[
                    "variable_1 : constrained_pin_transition;",
                    "variable_2 : related_pin_transition;",
                    "index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");",
                    "index_2 (\"0.0186, 0.51636, 1.263, 2.5074\");",
                ],
            ),
            group(
                "power_lut_template",
                "POWER_7x7ds1",
                &[
                    "variable_1 : input_transition_time;",
                    "variable_2 : total_output_net_capacitance;",
                    slews,
                    "index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
                ],
            ),
            group(
                "lu_table_template",
                "TIMING_DELAY_7x7ds1",
                &[
                    "variable_1 : input_net_transition;",
                    "variable_2 : total_output_net_capacitance;",
                    slews,
                    "index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
                ],
            ),
        ];
        LibertyHeader {
            library: "unit_header".into(),
            attributes: attributes.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
            groups,
        }
    }

    fn set_attribute(header: &mut LibertyHeader, name: &str, value: &str) {
        let entry = header.attributes.iter_mut().find(|(key, _)| key == name).unwrap();
        entry.1 = value.to_string();
    }

    fn state(vdd: f64, temperature: f64) -> State {
        State {
            name: "unit".into(),
            source: PathBuf::from("states/unit.toml"),
            pdk_root: PathBuf::from("nokit"),
            named_root: PathBuf::from("nokit"),
            corner: "mos_tt".into(),
            vdd,
            temperature,
            options: Vec::new(),
            header: "unit_header".into(),
            liberty_corner: "tt".into(),
            cells: Vec::new(),
            edits: Vec::new(),
        }
    }

    /// Entries all differ: base plus one step per entry in row order.
    fn fake_table(slews: &[f64], loads: &[f64], base: f64, step: f64) -> Table {
        let values = (0..slews.len())
            .map(|i| (0..loads.len()).map(|j| base + step * (i * loads.len() + j) as f64).collect())
            .collect();
        Table { index_1: slews.to_vec(), index_2: loads.to_vec(), values }
    }

    /// Kind k of arc a gets its own base, so no two tables share a value.
    fn fake_arc(slews: &[f64], loads: &[f64], a: usize) -> ArcTables {
        let nominal = (0..4)
            .map(|k| fake_table(slews, loads, 0.01 + 0.3 * (4 * a + k) as f64, 0.001))
            .collect();
        let sigma = (0..4)
            .map(|k| fake_table(slews, loads, 0.00052 + 0.01 * (4 * a + k) as f64, 0.00011))
            .collect();
        ArcTables { nominal, sigma }
    }

    fn cell(name: &str, inputs: &[&str], function: &str, sense: Sense, slews: &[f64], loads: &[f64]) -> Cell {
        let arcs: Vec<Arc> = inputs
            .iter()
            .map(|input| Arc {
                input: input.to_string(),
                output: "Y".into(),
                side: inputs.iter().filter(|p| *p != input).map(|p| (p.to_string(), false)).collect(),
                sense,
            })
            .collect();
        let default_arcs = inputs
            .iter()
            .enumerate()
            .map(|(k, input)| DefaultArc {
                input: input.to_string(),
                output: "Y".into(),
                sense,
                arcs: vec![k],
            })
            .collect();
        Cell {
            name: name.into(),
            inputs: inputs.iter().map(|p| p.to_string()).collect(),
            outputs: vec!["Y".into()],
            ports: ["Y"].iter().chain(inputs).chain(&["VDD", "VSS"]).map(|p| p.to_string()).collect(),
            area: 5.4432,
            functions: vec![("Y".into(), function.into())],
            truth: Vec::new(),
            devices: Vec::new(),
            arcs,
            default_arcs,
            kit_slews: slews.to_vec(),
            kit_loads: loads.to_vec(),
            slews: slews.to_vec(),
            loads: loads.to_vec(),
            netlist: String::new(),
            bench_netlist: String::new(),
            clusters: Vec::new(),
            literal: Clusters::default(),
        }
    }

    fn estimates(cell: &Cell, capacitance: &[(f64, f64)]) -> CellEstimates {
        let defaults: Vec<ArcTables> =
            (0..cell.default_arcs.len()).map(|a| fake_arc(&cell.slews, &cell.loads, a)).collect();
        CellEstimates {
            cell: cell.name.clone(),
            arcs: defaults.clone(),
            defaults,
            capacitance: cell
                .inputs
                .iter()
                .zip(capacitance)
                .map(|(pin, (rise, fall))| PinCapacitance { pin: pin.clone(), rise: *rise, fall: *fall })
                .collect(),
            global: Vec::new(),
            global_defaults: Vec::new(),
        }
    }

    fn inverter() -> (Cell, CellEstimates) {
        let cell = cell("unit_inv", &["A"], "!A", Sense::NegativeUnate, &SLEWS, &LOADS);
        let mut estimates = estimates(&cell, &[(0.0023, 0.0017)]);
        estimates.defaults[0].sigma[0].values[0][0] = 1.5 * PS_IN_NS;
        (cell, estimates)
    }

    fn nor2() -> (Cell, CellEstimates) {
        let cell = cell("unit_nor2", &["A", "B"], "!A&!B", Sense::NegativeUnate, &NOR2_SLEWS, &NOR2_LOADS);
        let estimates = estimates(&cell, &[(0.0041, 0.0045), (0.0039, 0.0036)]);
        (cell, estimates)
    }

    /// A buffer on the kit's own 7 by 7 grid.
    fn buffer() -> (Cell, CellEstimates) {
        let loads: Vec<f64> = LOADS.iter().cloned().filter(|load| *load != LOADS[1]).collect();
        let cell = cell("unit_buf", &["A"], "A", Sense::PositiveUnate, &SLEWS, &loads);
        let estimates = estimates(&cell, &[(0.0012, 0.0014)]);
        (cell, estimates)
    }

    fn nand2() -> (Cell, CellEstimates) {
        let cell = cell("unit_nand2", &["A", "B"], "!(A&B)", Sense::NegativeUnate, &NOR2_SLEWS, &NOR2_LOADS);
        let estimates = estimates(&cell, &[(0.0031, 0.0033), (0.0034, 0.0032)]);
        (cell, estimates)
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("lavfwatch-liberty-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Reads the library in OpenSTA and fails on any warning or error line.
    fn sta_reads(path: &Path, library: &str, cells: &[&str]) {
        let script = path.with_extension("tcl");
        let mut text = format!("read_liberty {{{}}}\n", path.display());
        for cell in cells {
            text.push_str(&format!("report_lib_cell {}/{}\n", library, cell));
        }
        std::fs::write(&script, text).unwrap();
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .expect("sta (OpenSTA) must be on PATH to check the written Liberty");
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        for line in stdout.lines().chain(stderr.lines()) {
            assert!(
                !line.starts_with("Warning") && !line.starts_with("Error"),
                "sta on {}: {}\n{}{}",
                path.display(),
                line,
                stdout,
                stderr
            );
        }
        assert!(output.status.success(), "sta on {} exited with {}", path.display(), output.status);
        for cell in cells {
            assert!(stdout.contains(&format!("Cell {}", cell)), "sta did not list {}:\n{}", cell, stdout);
        }
    }

    fn yosys_reads(path: &Path, count: usize) {
        let output = Command::new("yosys")
            .arg("-p")
            .arg(format!("read_liberty -lib {}", path.display()))
            .output()
            .expect("yosys must be on PATH to check the written Liberty");
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        for line in stdout.lines().chain(stderr.lines()) {
            let lower = line.to_ascii_lowercase();
            assert!(!lower.contains("warning") && !lower.contains("error"), "yosys on {}: {}", path.display(), line);
        }
        assert!(output.status.success(), "yosys on {} exited with {}", path.display(), output.status);
        assert!(
            stdout.contains(&format!("Imported {} cell types", count)),
            "yosys did not import {} cells:\n{}",
            count,
            stdout
        );
    }

    /// The text of the first group that starts with `opening`, to its closing brace.
    fn group_text<'a>(text: &'a str, opening: &str) -> &'a str {
        let start = text.find(opening).unwrap_or_else(|| panic!("no {} in the library", opening));
        let mut depth = 0;
        for (offset, c) in text[start..].char_indices() {
            match c {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        return &text[start..start + offset + 1];
                    }
                }
                _ => {}
            }
        }
        panic!("{} is not closed", opening);
    }

    fn table_values(group: &str) -> Vec<Vec<f64>> {
        let start = group.find("values (").expect("values");
        let end = group[start..].find(");").expect("end of values") + start;
        group[start + "values (".len()..end]
            .split('"')
            .skip(1)
            .step_by(2)
            .map(|row| row.split(',').map(|v| v.trim().parse().unwrap()).collect())
            .collect()
    }

    fn simple_value(group: &str, name: &str) -> f64 {
        let prefix = format!("{} : ", name);
        let line = group
            .lines()
            .map(str::trim)
            .find(|line| line.starts_with(&prefix))
            .unwrap_or_else(|| panic!("no {}", name));
        line[prefix.len()..].trim_end_matches(';').parse().unwrap()
    }

    fn rounded(table: &Table) -> Vec<Vec<f64>> {
        table
            .values
            .iter()
            .map(|row| row.iter().map(|v| format_value(*v).parse().unwrap()).collect())
            .collect()
    }

    /// Writes the library in a scratch folder and has OpenSTA and Yosys read it.
    fn tools_read(library: &str, cells: &[(&Cell, &CellEstimates)]) -> String {
        let folder = scratch(library);
        let text = write_library(&header(), &state(1.2, 25.0), library, cells).unwrap();
        let path = folder.join(format!("{}.lib", library));
        write_atomic(&path, &text).unwrap();
        let names: Vec<&str> = cells.iter().map(|(cell, _)| cell.name.as_str()).collect();
        sta_reads(&path, library, &names);
        yosys_reads(&path, cells.len());
        std::fs::remove_dir_all(&folder).unwrap();
        text
    }

    #[test]
    fn inverter_library_reads_in_sta_and_yosys() {
        let (cell, estimates) = inverter();
        let library = library_name_for_cell(&cell.name, "tt");
        assert_eq!(library, "unit_inv_tt");
        tools_read(&library, &[(&cell, &estimates)]);
    }

    #[test]
    fn nor2_library_reads_in_sta_and_yosys() {
        let (cell, estimates) = nor2();
        let text = tools_read(&library_name_for_cell(&cell.name, "tt"), &[(&cell, &estimates)]);
        assert_eq!(text.matches("timing () {").count(), 2);
        assert!(text.contains("related_pin : \"A\";") && text.contains("related_pin : \"B\";"));
    }

    /// sg13g2_o21ai_1's function with its arcs as the cells stage finds them: B1 has
    /// three side states, A1 and A2 one each.
    fn o21ai() -> (Cell, CellEstimates) {
        let mut cell = cell("unit_o21ai", &["A1", "A2", "B1"], "!(A1&B1)&!(A2&B1)", Sense::NegativeUnate, &NOR2_SLEWS, &NOR2_LOADS);
        let table = crate::cells::testing::o21ai();
        let (arcs, defaults) = crate::cells::logic::find_arcs(&cell.inputs, "Y", &table);
        cell.truth = vec![("Y".into(), table)];
        cell.arcs = arcs;
        cell.default_arcs = defaults;
        let mut estimates = estimates(&cell, &[(0.0023, 0.0017), (0.0024, 0.0018), (0.0021, 0.0019)]);
        estimates.arcs = (0..cell.arcs.len()).map(|a| fake_arc(&cell.slews, &cell.loads, a)).collect();
        estimates.defaults = cell
            .default_arcs
            .iter()
            .map(|default| crate::estimate::default_tables(&default.arcs.iter().map(|a| &estimates.arcs[*a]).collect::<Vec<_>>()).unwrap())
            .collect();
        (cell, estimates)
    }

    #[test]
    fn conditional_arcs_read_in_sta_and_yosys_and_back() {
        let (cell, estimates) = o21ai();
        let text = tools_read("unit_o21ai_tt", &[(&cell, &estimates)]);
        assert_eq!(text.matches("timing () {").count(), 6);
        assert_eq!(text.matches("when : ").count(), 3);
        for (when, sdf) in [("A1&!A2", "(A1 == 1'b1 && A2 == 1'b0)"), ("!A1&A2", "(A1 == 1'b0 && A2 == 1'b1)"), ("A1&A2", "(A1 == 1'b1 && A2 == 1'b1)")] {
            let group = group_text(&text[text.find(&format!("when : \"{}\";", when)).unwrap() - 80..], "timing () {");
            assert!(group.contains(&format!("sdf_cond : \"{}\";", sdf)), "{}", group);
            assert!(group.contains("related_pin : \"B1\";") && group.contains("timing_sense : negative_unate;"));
        }

        // read back, each group holds its own side state's tables or the largest of them
        let folder = scratch("o21ai-back");
        let path = folder.join("unit_o21ai_tt.lib");
        write_atomic(&path, &write_library(&header(), &state(1.2, 25.0), "unit_o21ai_tt", &[(&cell, &estimates)]).unwrap()).unwrap();
        let back = crate::characterize::read_back(&cell, &path).unwrap();
        let written = cell.written_arcs();
        assert_eq!(back.len(), 6);
        for (arc, tables) in written.iter().zip(&back) {
            let expected = match arc.condition {
                Some(index) => &estimates.arcs[index],
                None => &estimates.defaults[arc.default],
            };
            for k in 0..4 {
                assert_eq!(tables.nominal[k].values, rounded(&expected.nominal[k]), "{}", cell.written_label(arc));
                assert_eq!(tables.sigma[k].values, rounded(&expected.sigma[k]), "{}", cell.written_label(arc));
            }
        }
        // the B1 default is the largest of its three states, arc 4 in every entry here
        let b1 = written.iter().find(|arc| arc.input == "B1" && arc.condition.is_none()).unwrap();
        assert_eq!(b1.arcs, [2, 3, 4]);
        assert_eq!(estimates.defaults[b1.default].sigma, estimates.arcs[4].sigma);

        // a library without one of the conditional groups is refused
        let dropped = std::fs::read_to_string(&path).unwrap().replace("when : \"A1&A2\";", "");
        std::fs::write(&path, dropped).unwrap();
        assert!(crate::characterize::read_back(&cell, &path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_conditional_arc_whose_state_does_not_switch_the_output_is_refused() {
        let (mut cell, estimates) = o21ai();
        let index = cell.default_arcs[2].arcs[0];
        cell.arcs[index].side = vec![("A1".into(), false), ("A2".into(), false)];
        let error = format!("{:#}", write_library(&header(), &state(1.2, 25.0), "unit_o21ai_tt", &[(&cell, &estimates)]).unwrap_err());
        assert!(error.contains("leaves Y at 1"), "{}", error);
    }

    #[test]
    fn merged_library_reads_in_sta_and_yosys() {
        let (inv, inv_estimates) = inverter();
        let (nor, nor_estimates) = nor2();
        tools_read("tt", &[(&inv, &inv_estimates), (&nor, &nor_estimates)]);
    }

    #[test]
    fn every_table_holds_its_own_kind() {
        let (cell, estimates) = nor2();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_nor2_tt", &[(&cell, &estimates)]).unwrap();
        let timings: Vec<&str> =
            text.match_indices("timing () {").map(|(start, _)| group_text(&text[start..], "timing () {")).collect();
        assert_eq!(timings.len(), 2);
        for (arc, timing) in timings.into_iter().enumerate() {
            let pin = cell.default_arcs[arc].input.as_str();
            assert!(timing.contains(&format!("related_pin : \"{}\";", pin)), "{}", timing);
            for (k, kind) in KINDS.iter().enumerate() {
                let nominal = group_text(timing, &format!("\n        {} (", kind));
                assert_eq!(table_values(nominal), rounded(&estimates.defaults[arc].nominal[k]), "{}", kind);
                let sigma = group_text(timing, &format!("ocv_sigma_{} (", kind));
                assert!(sigma.contains("sigma_type : early_and_late;"), "{}", sigma);
                assert_eq!(table_values(sigma), rounded(&estimates.defaults[arc].sigma[k]), "sigma {}", kind);
                assert!(sigma.contains("index_1 (\"0.0186, 0.174, 2.5074\");"), "{}", sigma);
                assert!(sigma.contains("index_2 (\"0.001, 0.0234, 0.108, 0.3\");"), "{}", sigma);
            }
        }
    }

    #[test]
    fn rise_and_fall_sigma_go_to_their_own_groups() {
        let (cell, estimates) = inverter();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        let rise = table_values(group_text(&text, "ocv_sigma_cell_rise ("));
        let fall = table_values(group_text(&text, "ocv_sigma_cell_fall ("));
        assert_eq!(rise, rounded(&estimates.defaults[0].sigma[0]));
        assert_eq!(fall, rounded(&estimates.defaults[0].sigma[1]));
        assert_ne!(rise, fall);
        assert_eq!(rise.len(), 7);
        assert_eq!(rise[0].len(), 8);
    }

    #[test]
    fn sigma_of_one_and_a_half_ps_is_written_in_ns() {
        let (cell, estimates) = inverter();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        let sigma = group_text(&text, "ocv_sigma_cell_rise (");
        assert!(sigma.contains("\"0.0015, 0.00063, "), "{}", sigma);
    }

    #[test]
    fn header_in_ps_scales_times() {
        let mut header = header();
        set_attribute(&mut header, "time_unit", "\"1ps\"");
        let (cell, estimates) = inverter();
        let text = write_library(&header, &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        let sigma = group_text(&text, "ocv_sigma_cell_rise (");
        assert!(sigma.contains("\"1.5, 0.63, "), "{}", sigma);
        assert!(sigma.contains("index_1 (\"18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4\");"), "{}", sigma);
        assert!(sigma.contains("index_2 (\"0.001, 0.0136822, "), "{}", sigma);
    }

    #[test]
    fn capacitance_is_the_mean_of_rise_and_fall() {
        let (inv, inv_estimates) = inverter();
        let (nor, nor_estimates) = nor2();
        let text =
            write_library(&header(), &state(1.2, 25.0), "tt", &[(&inv, &inv_estimates), (&nor, &nor_estimates)])
                .unwrap();
        let inv_pin = group_text(&text, "pin (A)");
        let nor_cell = group_text(&text, "cell (unit_nor2)");
        let cases = [
            (inv_pin, 0.0023, 0.0017, 0.002),
            (group_text(nor_cell, "pin (A)"), 0.0041, 0.0045, 0.0043),
            (group_text(nor_cell, "pin (B)"), 0.0039, 0.0036, 0.00375),
        ];
        for (pin, rise, fall, mean) in cases {
            assert_eq!(simple_value(pin, "rise_capacitance"), rise, "{}", pin);
            assert_eq!(simple_value(pin, "fall_capacitance"), fall, "{}", pin);
            assert_eq!(simple_value(pin, "capacitance"), mean, "{}", pin);
        }
    }

    #[test]
    fn header_keeps_units_and_templates_and_drops_the_rest() {
        let (cell, estimates) = inverter();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        for kept in [
            "library (unit_inv_tt) {",
            "  delay_model : table_lookup;",
            "  capacitive_load_unit (1,pf);",
            "  time_unit : \"1ns\";",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            "  nom_voltage : 1.2;",
            "  voltage_map (VDD, 1.2);",
            "  voltage_map (VSS, 0);",
            "  operating_conditions (unit_typ) {\n    process : 1;",
            "  default_operating_conditions : unit_typ;",
            "  lu_table_template (TIMING_DELAY_7x7ds1) {\n    variable_1 : input_net_transition;",
            "  lu_table_template (CONSTRAINT_4x4) {",
            "  lu_table_template (TIMING_DELAY_7x8ds1) {\n    variable_1 : input_net_transition;\n    \
             variable_2 : total_output_net_capacitance;\n    \
             index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");\n    \
             index_2 (\"0.001, 0.0136822, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4\");\n  }",
            "cell_rise (TIMING_DELAY_7x8ds1) {",
            "ocv_sigma_fall_transition (TIMING_DELAY_7x8ds1) {",
            "      pg_type : primary_power;\n      voltage_name : VDD;",
            "      pg_type : primary_ground;\n      voltage_name : VSS;",
            "      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";",
            "      function : \"!A\";",
            "        timing_sense : negative_unate;\n        timing_type : combinational;",
        ] {
            assert!(text.contains(kept), "missing {:?}", kept);
        }
        let dropped = ["wire_load", "power_lut_template", "default_max_transition", "comment", "in_place_swap_mode"];
        for dropped in dropped.iter().chain(&["when"]) {
            assert!(!text.contains(dropped), "{} was written", dropped);
        }
        assert_eq!(text.matches("default_operating_conditions").count(), 1);
    }

    #[test]
    fn grid_of_the_kit_size_uses_the_kit_template() {
        let (cell, estimates) = buffer();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_buf_tt", &[(&cell, &estimates)]).unwrap();
        assert_eq!(text.matches("lu_table_template (").count(), 2, "{}", text);
        assert_eq!(text.matches("(TIMING_DELAY_7x7ds1) {").count(), 1 + 8);
        assert!(text.contains("timing_sense : positive_unate;"));
    }

    #[test]
    fn other_grids_get_templates_of_their_size() {
        let (inv, inv_estimates) = inverter();
        let (buf, buf_estimates) = buffer();
        let (nor, nor_estimates) = nor2();
        let (nand, nand_estimates) = nand2();
        let cells = [(&inv, &inv_estimates), (&buf, &buf_estimates), (&nor, &nor_estimates), (&nand, &nand_estimates)];
        let text = write_library(&header(), &state(1.2, 25.0), "tt", &cells).unwrap();
        assert_eq!(text.matches("lu_table_template (").count(), 4, "{}", text);
        let sized = group_text(&text, "lu_table_template (TIMING_DELAY_3x4ds1) {");
        assert!(sized.contains("index_1 (\"0.0186, 0.174, 2.5074\");"), "{}", sized);
        assert!(sized.contains("index_2 (\"0.001, 0.0234, 0.108, 0.3\");"), "{}", sized);
        for (name, template, count) in [
            ("unit_inv", "TIMING_DELAY_7x8ds1", 8),
            ("unit_buf", "TIMING_DELAY_7x7ds1", 8),
            ("unit_nor2", "TIMING_DELAY_3x4ds1", 16),
            ("unit_nand2", "TIMING_DELAY_3x4ds1", 16),
        ] {
            let cell = group_text(&text, &format!("cell ({})", name));
            assert_eq!(cell.matches(&format!("({}) {{", template)).count(), count, "{}", name);
        }
    }

    #[test]
    fn sized_template_name_follows_the_kit_template() {
        let mut plain = header();
        let template = plain.groups.iter_mut().find(|g| g.name == "TIMING_DELAY_7x7ds1").unwrap();
        template.text = template.text.replace("TIMING_DELAY_7x7ds1", "delay");
        template.name = "delay".into();
        let (cell, estimates) = inverter();
        let text = write_library(&plain, &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        assert!(text.contains("lu_table_template (delay_7x8) {"));
        assert!(text.contains("cell_fall (delay_7x8) {"));

        let mut clash = header();
        clash.groups.push(group(
            "lu_table_template",
            "TIMING_DELAY_7x8ds1",
            &["variable_1 : input_net_transition;", "index_1 (\"1, 2\");"],
        ));
        let error = header_error(&clash, 1.2, 25.0);
        assert!(error.contains("already a kit template"), "{}", error);
    }

    /// The library holds four cells because ABC refuses a library of fewer than
    /// three cell classes, and Yosys reported ABC failing with status B on the
    /// kit's own inv, nand2 and nor2 without a buffer.
    #[test]
    fn abc_maps_on_the_written_library() {
        let folder = scratch("abc");
        let (inv, inv_estimates) = inverter();
        let (buf, buf_estimates) = buffer();
        let (nor, nor_estimates) = nor2();
        let (nand, nand_estimates) = nand2();
        let cells = [(&inv, &inv_estimates), (&buf, &buf_estimates), (&nor, &nor_estimates), (&nand, &nand_estimates)];
        let text = write_library(&header(), &state(1.2, 25.0), "tt", &cells).unwrap();
        let path = folder.join("tt.lib");
        write_atomic(&path, &text).unwrap();
        let script = format!(
            "read_liberty -lib {lib}; read_verilog {design}; synth -top map; abc -liberty {lib}; stat",
            lib = path.display(),
            design = case("map.v").display()
        );
        let output = Command::new("yosys")
            .arg("-p")
            .arg(script)
            .output()
            .expect("yosys must be on PATH to check the written Liberty");
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        for line in stdout.lines().chain(stderr.lines()) {
            let benign = line.starts_with("ABC: Warning: The network is combinational");
            let lower = line.to_ascii_lowercase();
            assert!(benign || !(lower.contains("warning") || lower.contains("error")), "yosys abc: {}", line);
        }
        assert!(output.status.success(), "yosys abc exited with {}:\n{}", output.status, stdout);
        let statistics = &stdout[stdout.rfind("Printing statistics").expect("stat output")..];
        assert!(!statistics.contains("$_"), "unmapped cells remain:\n{}", statistics);
        assert!(statistics.contains("unit_nor2") || statistics.contains("unit_nand2"), "{}", statistics);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// The functions of the six sample cells as the cells stage writes them map the
    /// case of tests/cases/map/ through abc -liberty, and OpenSTA times the result.
    #[test]
    fn the_six_sample_functions_map_through_abc_liberty() {
        let sample: [(&str, &[&str], &str, &str, f64); 6] = [
            ("sg13g2_inv_8", &["A"], "Y", "!A", 18.144),
            ("sg13g2_nor2_2", &["A", "B"], "Y", "!A&!B", 10.8864),
            ("sg13g2_o21ai_1", &["A1", "A2", "B1"], "Y", "!A1&!A2|!B1", 9.072),
            ("sg13g2_xor2_1", &["A", "B"], "X", "A&!B|!A&B", 14.5152),
            ("sg13g2_a22oi_1", &["A1", "A2", "B1", "B2"], "Y", "!A1&!B1|!A1&!B2|!A2&!B1|!A2&!B2", 10.8864),
            ("sg13g2_mux2_1", &["A0", "A1", "S"], "X", "A0&!S|A1&S", 18.144),
        ];
        let cells: Vec<(Cell, CellEstimates)> = sample
            .iter()
            .map(|(name, inputs, output, function, area)| {
                let mut cell = cell(name, inputs, function, Sense::NonUnate, &NOR2_SLEWS, &NOR2_LOADS);
                cell.outputs = vec![output.to_string()];
                cell.functions = vec![(output.to_string(), function.to_string())];
                cell.ports = std::iter::once(output).chain(inputs.iter()).chain(&["VDD", "VSS"]).map(|p| p.to_string()).collect();
                cell.area = *area;
                for arc in cell.arcs.iter_mut() {
                    arc.output = output.to_string();
                }
                for arc in cell.default_arcs.iter_mut() {
                    arc.output = output.to_string();
                }
                let capacitance = vec![(0.002, 0.0021); inputs.len()];
                let estimates = estimates(&cell, &capacitance);
                (cell, estimates)
            })
            .collect();
        let folder = scratch("six");
        let path = folder.join("tt.lib");
        let pairs: Vec<(&Cell, &CellEstimates)> = cells.iter().map(|(cell, estimates)| (cell, estimates)).collect();
        write_atomic(&path, &write_library(&header(), &state(1.2, 25.0), "six_tt", &pairs).unwrap()).unwrap();
        let report = crate::paths::mapping(&path, &folder.join("map")).unwrap();
        assert_eq!(report.route, "abc -liberty");
        assert!(report.pass && report.foreign.is_empty(), "{:?}", report);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// The delay and slew of the u1/Y line of an OpenSTA path report.
    fn report_line(report: &str) -> (f64, f64) {
        let line = report
            .lines()
            .find(|line| line.contains("u1/Y (unit_inv)"))
            .unwrap_or_else(|| panic!("no u1/Y in\n{}", report));
        let numbers: Vec<f64> = line.split_whitespace().take(3).map(|v| v.parse().unwrap()).collect();
        (numbers[1], numbers[0])
    }

    #[test]
    fn sta_applies_the_sigma_of_each_edge() {
        let folder = scratch("pocv");
        let (cell, estimates) = inverter();
        let text = write_library(&header(), &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        let path = folder.join("unit_inv.lib");
        write_atomic(&path, &text).unwrap();
        let script = folder.join("pocv.tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {{{}}}\nread_verilog {{{}}}\nlink_design inverter\n\
                 sta::set_pocv_mode normal\nsta::set_pocv_quantile 3\n\
                 create_clock -name virtual -period 10\n\
                 set_input_delay 0 -clock virtual [get_ports a]\nset_output_delay 0 -clock virtual [get_ports y]\n\
                 set_input_transition 0.0186 [get_ports a]\nset_load 0.001 [get_ports y]\n\
                 puts \"== min\"\nreport_checks -path_delay min -fields {{slew}} -digits 6\n\
                 puts \"== max\"\nreport_checks -path_delay max -fields {{slew}} -digits 6\n",
                path.display(),
                case("inverter.v").display()
            ),
        )
        .unwrap();
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .expect("sta (OpenSTA) must be on PATH to check the written Liberty");
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        for line in stdout.lines().chain(String::from_utf8_lossy(&output.stderr).lines()) {
            assert!(!line.starts_with("Warning") && !line.starts_with("Error"), "sta: {}", line);
        }
        assert!(output.status.success());
        let (min, max) = stdout.split_once("== max").expect("both reports");

        // the shortest path rises at the output, the longest falls
        let nominal = &estimates.defaults[0].nominal;
        let sigma = &estimates.defaults[0].sigma;
        let (delay, slew) = report_line(min);
        assert!((delay - (nominal[0].values[0][0] - 3.0 * sigma[0].values[0][0])).abs() < 2e-6, "{}", min);
        assert!((slew - (nominal[2].values[0][0] - 3.0 * sigma[2].values[0][0])).abs() < 2e-6, "{}", min);
        let (delay, slew) = report_line(max);
        assert!((delay - (nominal[1].values[0][0] + 3.0 * sigma[1].values[0][0])).abs() < 2e-6, "{}", max);
        assert!((slew - (nominal[3].values[0][0] + 3.0 * sigma[3].values[0][0])).abs() < 2e-6, "{}", max);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn load_unit_without_parentheses_is_written_with_them() {
        let mut header = header();
        set_attribute(&mut header, "capacitive_load_unit", "1,pf");
        let (cell, estimates) = inverter();
        let text = write_library(&header, &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
        assert!(text.contains("  capacitive_load_unit (1,pf);"));
    }

    fn header_error(header: &LibertyHeader, vdd: f64, temperature: f64) -> String {
        let (cell, estimates) = inverter();
        write_library(header, &state(vdd, temperature), "unit_inv_tt", &[(&cell, &estimates)])
            .unwrap_err()
            .to_string()
    }

    #[test]
    fn nom_voltage_mismatch_fails() {
        let error = header_error(&header(), 1.08, 25.0);
        assert!(error.contains("nom_voltage") && error.contains("1.08"), "{}", error);
        let error = header_error(&header(), 1.32, 25.0);
        assert!(error.contains("nom_voltage"), "{}", error);
        let mut close = header();
        set_attribute(&mut close, "nom_voltage", "1.2000001");
        assert!(header_error(&close, 1.2, 25.0).contains("nom_voltage"));
        set_attribute(&mut close, "nom_voltage", "1.20");
        let (cell, estimates) = inverter();
        write_library(&close, &state(1.2, 25.0), "unit_inv_tt", &[(&cell, &estimates)]).unwrap();
    }

    #[test]
    fn nom_temperature_mismatch_fails() {
        let error = header_error(&header(), 1.2, 27.0);
        assert!(error.contains("nom_temperature") && error.contains("27"), "{}", error);
        let error = header_error(&header(), 1.2, 24.9);
        assert!(error.contains("nom_temperature"), "{}", error);
    }

    #[test]
    fn operating_conditions_must_match_the_state() {
        let mut header = header();
        let conditions = ["process : 1;", "temperature : 25;", "voltage : 1.08;"];
        header.groups[0] = group("operating_conditions", "unit_typ", &conditions);
        let error = header_error(&header, 1.2, 25.0);
        assert!(error.contains("operating_conditions"), "{}", error);
        header.groups[0] = group("operating_conditions", "unit_typ", &["process : 1;", "voltage : 1.2;"]);
        let error = header_error(&header, 1.2, 25.0);
        assert!(error.contains("no temperature"), "{}", error);
        header.groups.remove(0);
        let error = header_error(&header, 1.2, 25.0);
        assert!(error.contains("no operating_conditions group named unit_typ"), "{}", error);
    }

    #[test]
    fn missing_header_attribute_fails_by_name() {
        for name in KEPT_ATTRIBUTES {
            let mut header = header();
            header.attributes.retain(|(key, _)| key != name);
            let error = header_error(&header, 1.2, 25.0);
            assert!(error.contains(&format!("no {} attribute", name)), "{}: {}", name, error);
        }
    }

    #[test]
    fn garbled_header_fails() {
        let mut twice = header();
        twice.attributes.push(("time_unit".into(), "\"1ns\"".into()));
        assert!(header_error(&twice, 1.2, 25.0).contains("more than once"));

        let mut unit = header();
        set_attribute(&mut unit, "time_unit", "\"1nx\"");
        assert!(header_error(&unit, 1.2, 25.0).contains("time_unit"));

        let mut load = header();
        set_attribute(&mut load, "capacitive_load_unit", "(1,pv)");
        assert!(header_error(&load, 1.2, 25.0).contains("capacitive_load_unit"));

        let mut voltage = header();
        set_attribute(&mut voltage, "nom_voltage", "high");
        assert!(header_error(&voltage, 1.2, 25.0).contains("nom_voltage"));

        let mut templates = header();
        templates.groups.retain(|group| group.name != "TIMING_DELAY_7x7ds1");
        assert!(header_error(&templates, 1.2, 25.0).contains("no lu_table_template over input_net_transition"));

        let mut open = header();
        let last = open.groups.len() - 1;
        open.groups[last].text = open.groups[last].text.trim_end_matches('}').to_string();
        assert!(header_error(&open, 1.2, 25.0).contains("not one closed group"));
    }

    fn cell_error(cell: &Cell, estimates: &CellEstimates) -> String {
        format!(
            "{:#}",
            write_library(&header(), &state(1.2, 25.0), "unit_tt", &[(cell, estimates)]).unwrap_err()
        )
    }

    #[test]
    fn garbled_tables_fail() {
        let (cell, good) = nor2();

        let mut off_grid = good.clone();
        off_grid.defaults[1].sigma[2].index_2[3] = 0.31;
        assert!(cell_error(&cell, &off_grid).contains("not on the index of the arc's other tables"));

        let mut without_kit_value = good.clone();
        let tables = &mut without_kit_value.defaults[0];
        for table in tables.nominal.iter_mut().chain(tables.sigma.iter_mut()) {
            table.index_1[0] *= 1.5;
        }
        assert!(cell_error(&cell, &without_kit_value).contains("does not hold the cell's nominal grid"));

        let mut short = good.clone();
        short.defaults[0].nominal[1].values[2].pop();
        assert!(cell_error(&cell, &short).contains("does not hold 3 rows of 4 values"));

        let mut missing_row = good.clone();
        missing_row.defaults[0].nominal[3].values.pop();
        assert!(cell_error(&cell, &missing_row).contains("does not hold 3 rows"));

        let mut nan = good.clone();
        nan.defaults[1].nominal[0].values[1][2] = f64::NAN;
        assert!(cell_error(&cell, &nan).contains("NaN at (1, 2)"));

        let mut negative = good.clone();
        negative.defaults[0].sigma[1].values[0][0] = -1e-6;
        assert!(cell_error(&cell, &negative).contains("negative sigma"));

        let mut three = good.clone();
        three.defaults[0].sigma.pop();
        assert!(cell_error(&cell, &three).contains("3 sigma tables"));
    }

    #[test]
    fn records_that_do_not_fit_fail() {
        let (cell, good) = nor2();

        let mut other = good.clone();
        other.cell = "unit_inv".into();
        assert!(cell_error(&cell, &other).contains("for cell unit_inv"));

        let mut one_arc = good.clone();
        one_arc.defaults.pop();
        assert!(cell_error(&cell, &one_arc).contains("1 default arc tables for 2 default arcs"));

        let mut swapped = good.clone();
        swapped.capacitance.swap(0, 1);
        assert!(cell_error(&cell, &swapped).contains("capacitance of pin B"));

        let mut zero = good.clone();
        zero.capacitance[1].fall = 0.0;
        assert!(cell_error(&cell, &zero).contains("fall capacitance of pin B"));

        let mut no_function = cell.clone();
        no_function.functions.clear();
        assert!(cell_error(&no_function, &good).contains("output Y has no function"));

        let mut stray = cell.clone();
        stray.default_arcs[1].input = "C".into();
        assert!(cell_error(&stray, &good).contains("arc C -> Y"));

        let mut falling = cell.clone();
        falling.loads.swap(1, 2);
        assert!(cell_error(&falling, &good).contains("load index"));

        let (inv, inv_estimates) = inverter();
        let error = write_library(&header(), &state(1.2, 25.0), "tt", &[(&inv, &inv_estimates), (&inv, &inv_estimates)])
            .unwrap_err()
            .to_string();
        assert!(error.contains("given twice"), "{}", error);
    }

    #[test]
    fn values_keep_six_significant_digits() {
        let cases = [
            (0.0, "0"),
            (0.0163317, "0.0163317"),
            (1.23456789, "1.23457"),
            (-0.0015, "-0.0015"),
            (1.5e-12 / NS, "0.0015"),
            (2.5074, "2.5074"),
            (100000.0, "100000"),
            (999999.6, "1e+06"),
            (1234567.0, "1.23457e+06"),
            (0.000123456789, "0.000123457"),
            (0.0000123456789, "1.23457e-05"),
            (0.4, "0.4"),
        ];
        for (value, text) in cases {
            assert_eq!(format_value(value), text, "{}", value);
        }
    }
}
