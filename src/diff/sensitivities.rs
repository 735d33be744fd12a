use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::Cell;
use crate::diff::SENSITIVITY_KINDS;
use crate::estimate::{ArcTables, KINDS};
use crate::liberty::format_value;
use crate::table::Table;

/// Header of CELL.sens.csv, as the bench writes it.
pub const HEADER: &str = crate::characterize::SENS_HEADER;

/// Header of a CELL.sens.csv written before the global sensitivities.
pub const OLD_HEADER: &str = "related_pin,pin,when,table,slew_ns,load_pf,nominal_ns,local_sigma_ns";

/// Columns of the first global sensitivity and the first number.
const FIRST_SENSITIVITY: usize = 8;
const FIRST_NUMBER: usize = 4;

/// Where a row belongs: written arc, table in KINDS order, row and column.
type Place = (usize, usize, usize, usize);

/// The global sensitivity tables of every written arc of a cell, read from its
/// CELL.sens.csv. `arcs` are the written arcs with their tables as the Liberty file
/// holds them, in the order of `Cell::written_arcs`. Each arc gets twelve tables:
/// for each of SENSITIVITY_KINDS the four tables of KINDS order, on the axes of the
/// arc's nominal tables and in the unit of the sensitivity. Every row must be an entry
/// of a written table, and every entry must have exactly one row.
pub fn read_sensitivities(path: &Path, folder: &Path, cell: &Cell, arcs: &[(String, ArcTables)]) -> Result<Vec<Vec<Table>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines = text.lines();
    match lines.next() {
        Some(HEADER) => {}
        Some(OLD_HEADER) => bail!(
            "{}: the header has no supply, temperature or corner column, so run folder {} has no global sensitivities; characterise it again",
            path.display(),
            folder.display()
        ),
        Some(other) => bail!("{}:1: the header is `{}` where `{}` is expected", path.display(), other, HEADER),
        None => bail!("{}: the file is empty where the header `{}` is expected", path.display(), HEADER),
    }

    // entries by arc, table, slew and load
    // the Liberty file holds the index to six significant digits and the csv to full
    // precision, so both are keyed as the Liberty file prints them
    let written = cell.written_arcs();
    if written.len() != arcs.len() {
        bail!("{}: cell {} has {} written arcs, but {} were read from its Liberty file", path.display(), cell.name, written.len(), arcs.len());
    }
    let mut places: BTreeMap<[String; 6], Place> = BTreeMap::new();
    for (a, (arc, (_, tables))) in written.iter().zip(arcs).enumerate() {
        let when = arc.condition.map_or(String::new(), |index| cell.arcs[index].when());
        for (t, kind) in KINDS.iter().enumerate() {
            let nominal = &tables.nominal[t];
            for (i, slew) in nominal.index_1.iter().enumerate() {
                for (j, load) in nominal.index_2.iter().enumerate() {
                    let key = [arc.input.clone(), arc.output.clone(), when.clone(), kind.to_string(), format_value(*slew), format_value(*load)];
                    places.insert(key, (a, t, i, j));
                }
            }
        }
    }

    // rows
    let columns: Vec<&str> = HEADER.split(',').collect();
    let mut found: BTreeMap<Place, [f64; 3]> = BTreeMap::new();
    for (k, line) in lines.enumerate() {
        let number = k + 2;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns.len() {
            bail!("{}:{}: {} fields where {} are expected", path.display(), number, fields.len(), columns.len());
        }
        let mut values = vec![0.0; columns.len()];
        for column in FIRST_NUMBER..columns.len() {
            let value = fields[column].parse::<f64>().ok().filter(|value| value.is_finite());
            values[column] = value.with_context(|| format!("{}:{}: {} `{}` is not a finite number", path.display(), number, columns[column], fields[column]))?;
        }
        let (slew, load) = (values[4], values[5]);
        let key = [fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), fields[3].to_string(), format_value(slew), format_value(load)];
        let describe = || {
            let when = if fields[2].is_empty() { String::new() } else { format!(" when {}", fields[2]) };
            format!("{}->{}{} {} at {} ns, {} pF", fields[0], fields[1], when, fields[3], format_value(slew), format_value(load))
        };
        let place = places.get(&key).with_context(|| format!("{}:{}: {} is not an entry of a written table of {}", path.display(), number, describe(), cell.name))?;
        let sensitivities = [values[FIRST_SENSITIVITY], values[FIRST_SENSITIVITY + 1], values[FIRST_SENSITIVITY + 2]];
        if found.insert(*place, sensitivities).is_some() {
            bail!("{}:{}: {} is given twice", path.display(), number, describe());
        }
    }

    // tables
    let mut result = Vec::new();
    for (a, (label, tables)) in arcs.iter().enumerate() {
        let mut sensitivities = Vec::new();
        for s in 0..SENSITIVITY_KINDS.len() {
            for (t, kind) in KINDS.iter().enumerate() {
                let nominal = &tables.nominal[t];
                let mut values = vec![vec![0.0; nominal.index_2.len()]; nominal.index_1.len()];
                for (i, slew) in nominal.index_1.iter().enumerate() {
                    for (j, load) in nominal.index_2.iter().enumerate() {
                        let row = found.get(&(a, t, i, j)).with_context(|| format!("{}: no row for {} {} at {} ns, {} pF", path.display(), label, kind, format_value(*slew), format_value(*load)))?;
                        values[i][j] = row[s];
                    }
                }
                sensitivities.push(Table::new(nominal.index_1.clone(), nominal.index_2.clone(), values)?);
            }
        }
        result.push(sensitivities);
    }
    Ok(result)
}
