use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

use super::MAX_INPUTS;
use crate::kit::Subckt;
use crate::simulate::ngspice;
use crate::state::{format_number, State};

const TRUTH_TEMPLATE: &str = include_str!("../../templates/truth.sp");

/// Output level read from a DC operating point: above 90% of vdd is 1, below 10% is 0.
pub fn logic_level(volts: f64, vdd: f64) -> Option<bool> {
    if volts > 0.9 * vdd {
        Some(true)
    } else if volts < 0.1 * vdd {
        Some(false)
    } else {
        None
    }
}

/// An input vector as messages name it, such as `A=0 B=1`.
pub fn vector_text(inputs: &[String], row: usize) -> String {
    if inputs.is_empty() {
        return "no inputs".to_string();
    }
    inputs.iter().enumerate().map(|(k, name)| format!("{}={}", name, (row >> k) & 1)).collect::<Vec<_>>().join(" ")
}

/// Results of the truth-table session.
#[derive(Clone, Debug, PartialEq)]
pub struct Truth {
    /// output name and its truth table, bit k of the row index is inputs[k]
    pub tables: Vec<(String, Vec<bool>)>,
    /// volts of every output and internal net, one map per input vector
    pub volts: Vec<ngspice::RunValues>,
}

/// Truth tables and net voltages from the tagged lines of a truth-table session.
/// Every input vector must report exactly the outputs and the internal nets.
pub fn truth_from_runs(
    cell: &str,
    inputs: &[String],
    outputs: &[String],
    nets: &[String],
    runs: &BTreeMap<usize, ngspice::RunValues>,
    vdd: f64,
) -> Result<Truth> {
    let rows = 1usize << inputs.len();
    if let Some(extra) = runs.keys().find(|&&id| id >= rows) {
        bail!("cell {}: truth-table run {} is beyond the {} input vectors", cell, extra, rows);
    }
    let mut tables: Vec<(String, Vec<bool>)> = outputs.iter().map(|o| (o.clone(), Vec::with_capacity(rows))).collect();
    let mut volts = Vec::with_capacity(rows);
    for row in 0..rows {
        let values = runs
            .get(&row)
            .with_context(|| format!("cell {}: no result for input vector {}", cell, vector_text(inputs, row)))?;
        if let Some(extra) = values.keys().find(|name| !outputs.contains(name) && !nets.contains(name)) {
            bail!(
                "cell {}: input vector {} reports {}, which is neither an output nor an internal net",
                cell,
                vector_text(inputs, row),
                extra
            );
        }
        if let Some(net) = nets.iter().find(|net| !values.contains_key(net.as_str())) {
            bail!("cell {}: no voltage of net {} for input vector {}", cell, net, vector_text(inputs, row));
        }
        for (output, table) in &mut tables {
            let volts = *values.get(output.as_str()).with_context(|| {
                format!("cell {}: no level of output {} for input vector {}", cell, output, vector_text(inputs, row))
            })?;
            let level = logic_level(volts, vdd).with_context(|| {
                format!(
                    "cell {}: output {} is at {} V for input vector {}, between 10% and 90% of vdd {} V",
                    cell,
                    output,
                    volts,
                    vector_text(inputs, row),
                    vdd
                )
            })?;
            table.push(level);
        }
        volts.push(values.clone());
    }
    Ok(Truth { tables, volts })
}

/// Renders the truth-table deck: one DC operating point per input vector, reporting
/// the outputs and the internal nets `nets`.
pub fn truth_deck(
    state: &State,
    subckt: &Subckt,
    inputs: &[String],
    outputs: &[String],
    nets: &[String],
) -> Result<String> {
    let rows: Vec<minijinja::Value> = (0..1usize << inputs.len())
        .map(|row| {
            let levels: Vec<(String, String)> = inputs
                .iter()
                .enumerate()
                .map(|(k, name)| {
                    (name.clone(), if (row >> k) & 1 == 1 { format_number(state.vdd) } else { "0".to_string() })
                })
                .collect();
            minijinja::context! { id => row, levels => levels }
        })
        .collect();
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("truth.sp", TRUTH_TEMPLATE)?;
    let deck = environment.get_template("truth.sp")?.render(minijinja::context! {
        cell => subckt.name,
        corner_line => state.corner_line(),
        subckt => subckt.lines,
        temperature => format_number(state.temperature),
        vdd => format_number(state.vdd),
        inputs => inputs,
        outputs => outputs,
        nets => nets,
        ports => subckt.ports,
        options => state.options,
        rows => rows,
    })?;
    Ok(deck)
}

/// Simulated truth table of every output and the voltage of every output and internal
/// net at each input vector, from one ngspice session in `dir`.
pub fn simulate_truth(
    state: &State,
    subckt: &Subckt,
    inputs: &[String],
    outputs: &[String],
    nets: &[String],
    dir: &Path,
) -> Result<Truth> {
    if inputs.len() > MAX_INPUTS {
        bail!("cell {} has {} inputs; the truth table handles at most {}", subckt.name, inputs.len(), MAX_INPUTS);
    }
    let deck = truth_deck(state, subckt, inputs, outputs, nets)?;
    ngspice::prepare_dir(dir, state)?;
    let deck_file = "truth.sp";
    std::fs::write(dir.join(deck_file), &deck)
        .with_context(|| format!("cannot write the truth-table deck in {}", dir.display()))?;

    let context = || format!("truth table of cell {} in {}", subckt.name, dir.display());
    let (stdout, stderr, status) = ngspice::run_deck(dir, deck_file, state, || {}).with_context(context)?;
    let parsed = ngspice::parse(&stdout, &stderr, status).with_context(context)?;
    ngspice::check_options(&parsed.options, &state.options).with_context(context)?;
    ngspice::check_temperature(&parsed, state.temperature).with_context(context)?;
    // one operating point puts the deck's options in force before the option block is printed
    if parsed.temperatures.len() != (1 << inputs.len()) + 1 {
        bail!(
            "{}: {} operating points ran for {} input vectors and the options",
            context(),
            parsed.temperatures.len(),
            1 << inputs.len()
        );
    }
    truth_from_runs(&subckt.name, inputs, outputs, nets, &parsed.runs, state.vdd)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::testing::{kit_subckt, mux2, names, nor2, scratch, state, NGSPICE};

    #[test]
    fn logic_levels_at_the_limits() {
        let vdd = 1.2;
        assert_eq!(logic_level(0.9 * vdd + 1e-6, vdd), Some(true));
        assert_eq!(logic_level(0.9 * vdd - 1e-6, vdd), None);
        assert_eq!(logic_level(0.1 * vdd - 1e-6, vdd), Some(false));
        assert_eq!(logic_level(0.1 * vdd + 1e-6, vdd), None);
        assert_eq!(logic_level(0.6, vdd), None);
    }

    #[test]
    fn truth_from_tagged_lines() {
        let inputs = names(&["A", "B"]);
        let outputs = names(&["Y"]);
        let nets = names(&["net1"]);
        let run = |y: f64, net1: f64| ngspice::RunValues::from([("Y".to_string(), y), ("net1".to_string(), net1)]);
        let mut runs: BTreeMap<usize, ngspice::RunValues> =
            [(0, run(1.2, 1.2)), (1, run(4e-8, 2e-8)), (2, run(3e-8, 1.2)), (3, run(1e-9, 0.5))].into();
        let truth = truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).unwrap();
        assert_eq!(truth.tables, [("Y".to_string(), nor2())]);
        assert_eq!(truth.volts.len(), 4);
        assert_eq!(truth.volts[3], run(1e-9, 0.5));

        runs.insert(2, run(0.7, 1.2));
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("unit_nor2") && error.contains("output Y") && error.contains("A=0 B=1"), "{}", error);

        runs.remove(&2);
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("no result") && error.contains("A=0 B=1"), "{}", error);

        runs.insert(2, ngspice::RunValues::from([("Y".to_string(), 0.0)]));
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("net net1") && error.contains("A=0 B=1"), "{}", error);

        let mut extra = run(0.0, 0.0);
        extra.insert("net2".to_string(), 0.0);
        runs.insert(2, extra);
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("net2") && error.contains("A=0 B=1"), "{}", error);

        runs.insert(2, ngspice::RunValues::from([("Z".to_string(), 0.0), ("net1".to_string(), 0.0)]));
        assert!(truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).is_err());
        runs.insert(2, run(0.0, 0.0));
        runs.insert(4, run(0.0, 0.0));
        assert!(truth_from_runs("unit_nor2", &inputs, &outputs, &nets, &runs, 1.2).is_err());
    }

    #[test]
    fn truth_deck_holds_the_state() {
        let state = state();
        let subckt = kit_subckt("sg13g2_nor2_2");
        let deck = truth_deck(&state, &subckt, &names(&["A", "B"]), &names(&["Y"]), &names(&["net1"])).unwrap();
        assert!(deck.starts_with("* lavfwatch truth table sg13g2_nor2_2\n.lib cornerMOSlv.lib mos_tt\n"), "{}", deck);
        for line in [
            ".temp 25",
            "VDD VDD 0 dc 1.2",
            "VIN_B B 0 dc 0",
            "XDUT Y A B VDD VSS sg13g2_nor2_2",
            ".options reltol=0.001",
            "set num_threads=1",
            "option",
            "alter VIN_A dc=1.2",
            "echo lavf 3 Y=$&v(Y) net1=$&v(xdut.net1)",
            ".endc",
            ".end",
        ] {
            assert!(deck.lines().any(|l| l == line), "missing '{}' in\n{}", line, deck);
        }
        for line in &subckt.lines {
            assert!(deck.lines().any(|l| l == line), "missing '{}' in\n{}", line, deck);
        }
        assert_eq!(deck.matches("\nop\n").count(), 5);
    }

    #[test]
    fn simulated_truth_of_nor2_2() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = state();
        let dir = scratch("truth-nor2");
        let subckt = kit_subckt("sg13g2_nor2_2");
        let truth =
            simulate_truth(&state, &subckt, &names(&["A", "B"]), &names(&["Y"]), &names(&["net1"]), &dir).unwrap();
        assert_eq!(truth.tables, [("Y".to_string(), nor2())]);

        // net1 lies between the series pmos and is held at vdd by XP0 while A=0
        for row in [0, 2] {
            assert_eq!(logic_level(truth.volts[row]["net1"], state.vdd), Some(true), "row {}", row);
        }
        assert!(truth.volts.iter().all(|v| v.len() == 2));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn simulated_truth_of_mux2_1() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let dir = scratch("truth-mux2");
        let nets = names(&["Sb", "net1", "net3", "net4", "net5", "net6"]);
        let truth = simulate_truth(
            &state(),
            &kit_subckt("sg13g2_mux2_1"),
            &names(&["A0", "A1", "S"]),
            &names(&["X"]),
            &nets,
            &dir,
        )
        .unwrap();
        assert_eq!(truth.tables, [("X".to_string(), mux2())]);

        // Sb is the inverted select and net6 the inverted output in every row
        for (row, volts) in truth.volts.iter().enumerate() {
            assert_eq!(logic_level(volts["Sb"], 1.2), Some(row >> 2 & 1 == 0), "row {}", row);
            assert_eq!(logic_level(volts["net6"], 1.2), Some(!mux2()[row]), "row {}", row);
        }
        std::fs::remove_dir_all(&dir).ok();
    }
}
