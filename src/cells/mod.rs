use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

use crate::kit;
use crate::state::State;

pub mod clusters;
pub mod devices;
pub mod grids;
pub mod logic;
#[cfg(test)]
pub(crate) mod testing;
pub mod truth;

pub use logic::truth_table;

use clusters::{arc_clusters, literal_clusters, row_levels, Levels};
use devices::{bench_netlist, internal_nets, parse_devices};
use grids::written_grid;
use logic::{cell_arcs, minimal_sop};
use truth::simulate_truth;

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
}

/// One transistor of the kit subcircuit with its threshold mismatch.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// metres
    pub w: f64,
    pub l: f64,
    pub m: f64,
    /// standard deviation of the threshold shift, volts
    pub sigma: f64,
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// A simulated arc: one input toggling with the other inputs held at one side state.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// levels of the other inputs, in port order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
}

impl Arc {
    /// The side state as a Liberty `when` expression, such as `A1&!A2`.
    pub fn when(&self) -> String {
        let literals: Vec<String> = self.side.iter().map(|(pin, level)| if *level { pin.clone() } else { format!("!{}", pin) }).collect();
        literals.join("&")
    }

    /// The side state as an SDF condition in the kit's form, such as `(A1 == 1'b1 && A2 == 1'b0)`.
    pub fn sdf_cond(&self) -> String {
        let terms: Vec<String> = self.side.iter().map(|(pin, level)| format!("{} == 1'b{}", pin, u8::from(*level))).collect();
        format!("({})", terms.join(" && "))
    }
}

/// The arc written without `when`: the largest of its side states, entry by entry.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct DefaultArc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// indices into Cell::arcs
    pub arcs: Vec<usize>,
}

/// A timing group of the written library: a default arc over its side states, or the
/// conditional arc of one side state of an input that has two or more.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenArc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// index into Cell::arcs of a conditional arc; None for a default arc
    pub condition: Option<usize>,
    /// the simulated arcs it stands for, indices into Cell::arcs
    pub arcs: Vec<usize>,
    /// index into Cell::default_arcs of the default arc it belongs to
    pub default: usize,
}

/// Two device clusters of an arc and the sigma of each, volts.
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq)]
pub struct Clusters {
    /// indices into Cell::devices, ascending
    pub nmos: Vec<usize>,
    pub pmos: Vec<usize>,
    pub nmos_sigma: f64,
    pub pmos_sigma: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// ports of the kit subcircuit, in its order
    pub ports: Vec<String>,
    /// square micrometres, from the kit LEF
    pub area: f64,
    /// output name and its Liberty function
    pub functions: Vec<(String, String)>,
    /// output name and its truth table, bit k of the row index is inputs[k]
    pub truth: Vec<(String, Vec<bool>)>,
    pub devices: Vec<Device>,
    pub arcs: Vec<Arc>,
    pub default_arcs: Vec<DefaultArc>,
    /// kit index values of the cell's own delay tables, ns and pF
    pub kit_slews: Vec<f64>,
    pub kit_loads: Vec<f64>,
    /// grid of the nominal tables, ns and pF
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// kit subcircuit text, as read
    pub netlist: String,
    /// the bench's copy with one gate shift source per device
    pub bench_netlist: String,
    /// the clusters of each arc, in the order of Cell::arcs, for the input rising and
    /// falling
    #[serde(default)]
    pub clusters: Vec<[Clusters; 2]>,
    /// every nmos and every pmos
    #[serde(default)]
    pub literal: Clusters,
}

impl Cell {
    /// Every timing group to write, in file order: for each default arc, the
    /// conditional arcs of its side states when it has two or more, then the default.
    pub fn written_arcs(&self) -> Vec<WrittenArc> {
        let mut written = Vec::new();
        for (index, default) in self.default_arcs.iter().enumerate() {
            if default.arcs.len() > 1 {
                for arc in &default.arcs {
                    written.push(WrittenArc {
                        input: default.input.clone(),
                        output: default.output.clone(),
                        sense: self.arcs[*arc].sense,
                        condition: Some(*arc),
                        arcs: vec![*arc],
                        default: index,
                    });
                }
            }
            written.push(WrittenArc {
                input: default.input.clone(),
                output: default.output.clone(),
                sense: default.sense,
                condition: None,
                arcs: default.arcs.clone(),
                default: index,
            });
        }
        written
    }

    /// An arc as reports name it: `B1->Y` for a default arc, `B1->Y when A1&!A2` for a conditional one.
    pub fn written_label(&self, arc: &WrittenArc) -> String {
        match arc.condition {
            Some(index) => format!("{}->{} when {}", arc.input, arc.output, self.arcs[index].when()),
            None => format!("{}->{}", arc.input, arc.output),
        }
    }
}

pub const SUPPLY_PORTS: [&str; 2] = ["VDD", "VSS"];

/// The most inputs a cell may have for the truth table and the minimal cover.
pub const MAX_INPUTS: usize = 5;

/// The subcircuit ports must be exactly the Verilog ports and the supplies.
pub fn check_ports(cell: &str, ports: &[String], inputs: &[String], outputs: &[String]) -> Result<()> {
    let mut expected: Vec<&str> = inputs.iter().chain(outputs).map(String::as_str).chain(SUPPLY_PORTS).collect();
    let mut actual: Vec<&str> = ports.iter().map(String::as_str).collect();
    expected.sort_unstable();
    actual.sort_unstable();
    if expected != actual {
        bail!(
            "cell {}: subcircuit ports ({}) are not the Verilog ports ({}) and {}",
            cell,
            ports.join(" "),
            inputs.iter().chain(outputs).cloned().collect::<Vec<_>>().join(" "),
            SUPPLY_PORTS.join(" and ")
        );
    }
    Ok(())
}

/// The cells stage for one cell: ports, devices, simulated truth table, function,
/// arcs, device clusters and grids. `dir` is the folder of its truth-table session.
pub fn build_cell(state: &State, name: &str, dir: &Path) -> Result<Cell> {
    let subckt = kit::read_subckt(&state.netlist(), name)?;
    let (inputs, outputs) = kit::read_ports(&state.verilog(), name)?;

    check_ports(name, &subckt.ports, &inputs, &outputs)?;

    let area = kit::read_area(&state.lef(), name)?;
    let mismatch = kit::read_mismatch(&state.models_dir())?;
    let devices = parse_devices(&subckt, &mismatch)?;
    let bench = bench_netlist(&subckt, &devices);

    let nets = internal_nets(&subckt.ports, &devices);
    let session = simulate_truth(state, &subckt, &inputs, &outputs, &nets, dir)?;
    let truth = session.tables;
    let mut functions = Vec::new();
    for (output, table) in &truth {
        functions.push((
            output.clone(),
            minimal_sop(&inputs, table).with_context(|| format!("cell {} output {}", name, output))?,
        ));
    }
    let (arcs, default_arcs) = cell_arcs(&inputs, &truth).with_context(|| format!("cell {}", name))?;

    let levels: Vec<Levels> =
        session.volts.iter().enumerate().map(|(row, volts)| row_levels(&inputs, row, volts, state.vdd)).collect();
    let clusters = arcs
        .iter()
        .map(|arc| arc_clusters(name, &devices, &inputs, arc, &levels, &mismatch))
        .collect::<Result<Vec<_>>>()?;
    let literal = literal_clusters(name, &devices, &mismatch)?;

    let index = kit::read_cell_index(&state.header_liberty(), name)?;
    let (slews, loads) = written_grid(&index);
    Ok(Cell {
        name: name.to_string(),
        inputs,
        outputs,
        ports: subckt.ports.clone(),
        area,
        functions,
        truth,
        devices,
        arcs,
        default_arcs,
        kit_slews: index.slews,
        kit_loads: index.loads,
        slews,
        loads,
        netlist: subckt.lines.join("\n") + "\n",
        bench_netlist: bench,
        clusters,
        literal,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::testing::{inv, names, scratch, state, NGSPICE};

    #[test]
    fn cells_inv_8_and_nor2_2() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = state();
        let dir = scratch("build");
        let inverter = build_cell(&state, "sg13g2_inv_8", &dir.join("inv")).unwrap();
        assert_eq!(inverter.inputs, ["A"]);
        assert_eq!(inverter.outputs, ["Y"]);
        assert_eq!(inverter.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(inverter.functions, [("Y".to_string(), "!A".to_string())]);
        assert_eq!(inverter.truth, [("Y".to_string(), inv())]);
        assert!((inverter.area - 18.144).abs() < 1e-9);
        assert_eq!((inverter.devices.len(), inverter.arcs.len(), inverter.default_arcs.len()), (2, 1, 1));
        assert_eq!(inverter.kit_loads.last(), Some(&2.4));
        assert_eq!((inverter.slews.len(), inverter.loads.len()), (7, 8));
        assert!(inverter.bench_netlist.contains("VSH_XP0 g_XP0 A dc 0\n"));
        assert!(inverter.netlist.starts_with(".subckt sg13g2_inv_8 Y A VDD VSS\n"));
        assert_eq!((inverter.clusters.len(), &inverter.clusters[0][0].nmos, &inverter.clusters[0][0].pmos), (1, &vec![0], &vec![1]));
        assert_eq!(inverter.literal, inverter.clusters[0][0]);
        assert_eq!(inverter.clusters[0][0], inverter.clusters[0][1]);

        let nor = build_cell(&state, "sg13g2_nor2_2", &dir.join("nor")).unwrap();
        assert_eq!(nor.functions, [("Y".to_string(), "!A&!B".to_string())]);
        assert_eq!((nor.devices.len(), nor.arcs.len(), nor.default_arcs.len()), (4, 2, 2));
        assert_eq!(nor.default_arcs[1].arcs, [1]);
        assert_eq!(nor.clusters.len(), 2);
        assert_eq!(nor.kit_loads.last(), Some(&0.3));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn ports_must_match_verilog() {
        let ports = names(&["Y", "A", "B", "VDD", "VSS"]);
        check_ports("unit", &ports, &names(&["A", "B"]), &names(&["Y"])).unwrap();
        check_ports("unit", &ports, &names(&["B", "A"]), &names(&["Y"])).unwrap();
        assert!(check_ports("unit", &ports, &names(&["A"]), &names(&["Y"])).is_err());
        assert!(check_ports("unit", &ports, &names(&["A", "B", "C"]), &names(&["Y"])).is_err());
        assert!(
            check_ports("unit", &names(&["Y", "A", "B", "VDD", "VPW"]), &names(&["A", "B"]), &names(&["Y"])).is_err()
        );
        assert!(
            check_ports("unit", &names(&["Y", "A", "A", "VDD", "VSS"]), &names(&["A", "B"]), &names(&["Y"])).is_err()
        );
    }

    #[test]
    fn wrong_cell_name_fails() {
        let error = build_cell(&state(), "sg13g2_inv_99", &scratch("wrong")).unwrap_err().to_string();
        assert!(error.contains("sg13g2_inv_99") && error.contains("sg13g2_stdcell.spice"), "{}", error);
    }
}
