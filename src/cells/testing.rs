use std::path::{Path, PathBuf};
use std::sync::Mutex;

use super::*;
use crate::kit::testing::stdcell;
use crate::kit::{read_subckt, Subckt};
use crate::state::StateFile;

/// Holds the ngspice tests of the cells stage to one process at a time.
pub static NGSPICE: Mutex<()> = Mutex::new(());

/// A made-up inverter for unit tests, with every grid on the given axes.
pub fn inverter(slews: Vec<f64>, loads: Vec<f64>) -> Cell {
    let device = |name: &str, kind, sigma| Device {
        name: name.into(),
        kind,
        drain: "Y".into(),
        gate: "A".into(),
        source: "VSS".into(),
        bulk: "VSS".into(),
        w: 1e-6,
        l: 1.3e-7,
        m: 1.0,
        sigma,
    };
    Cell {
        name: "unit_inv".into(),
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
        ports: vec!["Y".into(), "A".into(), "VDD".into(), "VSS".into()],
        area: 1.0,
        functions: vec![("Y".into(), "!A".into())],
        truth: vec![("Y".into(), vec![true, false])],
        devices: vec![device("XN0", DeviceKind::Nmos, 0.004), device("XP0", DeviceKind::Pmos, 0.002)],
        arcs: vec![Arc { input: "A".into(), output: "Y".into(), side: vec![], sense: Sense::NegativeUnate }],
        default_arcs: vec![DefaultArc { input: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, arcs: vec![0] }],
        kit_slews: slews.clone(),
        kit_loads: loads.clone(),
        slews,
        loads,
        netlist: String::new(),
        bench_netlist: String::new(),
        clusters: vec![[0, 1].map(|_| Clusters { nmos: vec![0], pmos: vec![1], nmos_sigma: 0.004, pmos_sigma: 0.002 })],
        literal: Clusters { nmos: vec![0], pmos: vec![1], nmos_sigma: 0.004, pmos_sigma: 0.002 },
    }
}

pub fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

pub fn kit_subckt(cell: &str) -> Subckt {
    read_subckt(&stdcell("spice/sg13g2_stdcell.spice"), cell).unwrap()
}

pub fn state() -> State {
    let mut options = std::collections::BTreeMap::new();
    options.insert("reltol".to_string(), toml::Value::Float(1e-3));
    let file = StateFile {
        name: "unit".into(),
        pdk_root: "$PDK_ROOT".into(),
        corner: "mos_tt".into(),
        vdd: 1.2,
        temperature: 25.0,
        options,
        header: "sg13g2_stdcell_typ_1p20V_25C".into(),
        liberty_corner: "tt".into(),
        cells: vec!["sg13g2_inv_8".into()],
        edits: Vec::new(),
    };
    State::resolve(file, Path::new("unit.toml")).unwrap()
}

pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-cells-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Table from a function of the row bits, bit k being inputs[k].
pub fn table(inputs: usize, f: impl Fn(&[bool]) -> bool) -> Vec<bool> {
    (0..1usize << inputs).map(|row| f(&(0..inputs).map(|k| row >> k & 1 == 1).collect::<Vec<_>>())).collect()
}

pub fn inv() -> Vec<bool> {
    table(1, |x| !x[0])
}
pub fn nor2() -> Vec<bool> {
    table(2, |x| !(x[0] || x[1]))
}
pub fn xor2() -> Vec<bool> {
    table(2, |x| x[0] != x[1])
}
pub fn a22oi() -> Vec<bool> {
    table(4, |x| !(x[0] && x[1] || x[2] && x[3]))
}
pub fn mux2() -> Vec<bool> {
    table(3, |x| if x[2] { x[1] } else { x[0] })
}
pub fn o21ai() -> Vec<bool> {
    table(3, |x| !((x[0] || x[1]) && x[2]))
}
