pub mod corner_step;
pub mod fingerprint;
pub mod lef;
pub mod liberty;
pub mod mismatch;
pub mod netlist;
#[cfg(test)]
pub(crate) mod testing;
pub mod tree;
pub mod verilog;

pub use lef::read_area;
pub use liberty::{
    parse_liberty_cells, parse_liberty_header, read_cell_index, read_liberty_header, read_pin_capacitances, read_timing_groups,
    CellIndex, HeaderGroup, LibertyCapacitance, LibertyCell, LibertyHeader, LibertyPin, TimingGroup, DELAY_TABLES,
};
pub use mismatch::{device_sigma, read_mismatch, Mismatch, SourceLine, MISMATCH_FILE, NMOS_DELVTO, PMOS_DELVTO};
pub use netlist::{read_subckt, Subckt};
pub use verilog::read_ports;
