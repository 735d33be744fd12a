use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::tools::{parse_sta_path, run_tool};
use crate::kit;
use crate::simulate::ngspice;
use crate::simulate::thresholds::{largest_step, Thresholds};
use crate::state::State;

/// One cell of a timed path, entered at `input`, with each pin of `tied` held at its
/// level. `inverts` is the sense of the input to the output at that side state.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub cell: &'static str,
    pub input: &'static str,
    pub tied: &'static [(&'static str, bool)],
    pub output: &'static str,
    pub inverts: bool,
}

/// A chain of sample cells from in to out.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Chain {
    pub name: &'static str,
    pub stages: &'static [Stage],
}

const fn stage(cell: &'static str, input: &'static str, tied: &'static [(&'static str, bool)], output: &'static str, inverts: bool) -> Stage {
    Stage { cell, input, tied, output, inverts }
}

/// The timed paths. A characterisation times each chain whose cells it characterises.
/// The first runs through both inputs of sg13g2_nor2_2 with its other input low. The
/// second enters sg13g2_o21ai_1 at B1 and at A1, and the third runs through
/// sg13g2_a22oi_1, both inputs of sg13g2_mux2_1 and both inputs of sg13g2_xor2_1,
/// whose side inputs are tied so that every stage switches. The fourth runs through
/// sg13g2_a22oi_1 and sg13g2_xor2_1 alone, so that they are timed when sg13g2_mux2_1
/// is left out: a22oi_1 at B1 and at A2 in side states other than the third chain's,
/// and xor2_1 at A with B high, where it inverts, and at B with A low.
pub const CHAINS: [Chain; 4] = [
    Chain {
        name: "inv_nor",
        stages: &[
            stage("sg13g2_inv_8", "A", &[], "Y", true),
            stage("sg13g2_nor2_2", "A", &[("B", false)], "Y", true),
            stage("sg13g2_inv_8", "A", &[], "Y", true),
            stage("sg13g2_nor2_2", "B", &[("A", false)], "Y", true),
        ],
    },
    Chain {
        name: "o21ai",
        stages: &[
            stage("sg13g2_inv_8", "A", &[], "Y", true),
            stage("sg13g2_o21ai_1", "B1", &[("A1", true), ("A2", false)], "Y", true),
            stage("sg13g2_nor2_2", "A", &[("B", false)], "Y", true),
            stage("sg13g2_o21ai_1", "A1", &[("A2", false), ("B1", true)], "Y", true),
        ],
    },
    Chain {
        name: "complex",
        stages: &[
            stage("sg13g2_a22oi_1", "A1", &[("A2", true), ("B1", false), ("B2", false)], "Y", true),
            stage("sg13g2_mux2_1", "A0", &[("A1", false), ("S", false)], "X", false),
            stage("sg13g2_xor2_1", "A", &[("B", false)], "X", false),
            stage("sg13g2_mux2_1", "S", &[("A0", false), ("A1", true)], "X", false),
            stage("sg13g2_xor2_1", "B", &[("A", true)], "X", true),
        ],
    },
    Chain {
        name: "a22oi_xor2",
        stages: &[
            stage("sg13g2_a22oi_1", "B1", &[("A1", false), ("A2", true), ("B2", true)], "Y", true),
            stage("sg13g2_xor2_1", "A", &[("B", true)], "X", true),
            stage("sg13g2_a22oi_1", "A2", &[("A1", true), ("B1", true), ("B2", false)], "Y", true),
            stage("sg13g2_xor2_1", "B", &[("A", false)], "X", false),
        ],
    },
];

impl Chain {
    /// The cells of the chain, each once, in order of first use.
    pub fn cells(&self) -> Vec<&'static str> {
        let mut cells: Vec<&'static str> = Vec::new();
        for stage in self.stages {
            if !cells.contains(&stage.cell) {
                cells.push(stage.cell);
            }
        }
        cells
    }

    /// True when the output of the chain moves against its input.
    pub fn inverts(&self) -> bool {
        self.stages.iter().filter(|stage| stage.inverts).count() % 2 == 1
    }
}

/// The chains whose cells are all among `cells`.
pub fn chains_of(cells: &[String]) -> Vec<&'static Chain> {
    CHAINS.iter().filter(|chain| chain.cells().iter().all(|cell| cells.iter().any(|name| name == cell))).collect()
}

/// Input transition of the timed path (ns) and its load at out (pF).
pub const CHAIN_SLEW: f64 = 0.1;
pub const CHAIN_LOAD: f64 = 0.05;

/// Largest |sta - spice| as a fraction of the ngspice delay.
pub const PATH_TOLERANCE: f64 = 0.10;

/// Largest distance of the output from its rail before the next input edge, as a fraction of vdd.
pub const SETTLE_TOLERANCE: f64 = 0.02;

/// Rest after each input ramp, seconds. The chain settles in well under 1 ns, and the
/// settle measurements fail the run if it did not.
const REST: f64 = 5e-9;
const RAMP_START: f64 = 0.1e-9;

const TIMED_PATH_TCL: &str = include_str!("../../tcl/timed_path.tcl");
const CHAIN_TEMPLATE: &str = include_str!("../../templates/chain.sp");

/// One input edge of the timed path, delays in ns.
#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
pub struct EdgeComparison {
    pub sta: f64,
    pub spice: f64,
    /// (sta - spice) / spice, percent
    pub error_percent: f64,
    pub pass: bool,
}

#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
pub struct PathReport {
    pub chain: String,
    pub state: String,
    pub library: PathBuf,
    /// cell and entered pin of each stage, from in to out
    pub stages: Vec<String>,
    /// ns
    pub slew: f64,
    /// pF
    pub load: f64,
    /// rising input edge
    pub rise: EdgeComparison,
    /// falling input edge
    pub fall: EdgeComparison,
    pub pass: bool,
}

/// OpenSTA against one ngspice run of the same chain of kit netlists, for both input edges.
pub fn timed_path(state: &State, chain: &Chain, merged_lib: &Path, dir: &Path) -> Result<PathReport> {
    let library = std::fs::canonicalize(merged_lib)
        .with_context(|| format!("merged library {} cannot be read", merged_lib.display()))?;
    let text = std::fs::read_to_string(&library)
        .with_context(|| format!("cannot read merged library {}", library.display()))?;
    let thresholds = read_thresholds(&library, &text)?;

    // opensta
    let sta_dir = dir.join("sta");
    std::fs::create_dir_all(&sta_dir).with_context(|| format!("cannot create {}", sta_dir.display()))?;
    std::fs::write(sta_dir.join("chain.v"), chain_verilog(chain))?;
    std::fs::write(sta_dir.join("timed_path.tcl"), TIMED_PATH_TCL)?;
    let env = vec![
        ("LAVF_LIBERTY", library.display().to_string()),
        ("LAVF_NETLIST", "chain.v".to_string()),
        ("LAVF_SLEW", CHAIN_SLEW.to_string()),
        ("LAVF_LOAD", CHAIN_LOAD.to_string()),
        ("LAVF_REPORT", "timed_path.rpt".to_string()),
    ];
    let (stdout, stderr, status) = run_tool("sta", &["-no_init", "-no_splash", "-exit", "timed_path.tcl"], &sta_dir, &env)?;
    let (sta_rise, sta_fall) = parse_sta_path(&stdout, &stderr, status)
        .with_context(|| format!("OpenSTA on the timed path in {}", sta_dir.display()))?;

    // ngspice
    let spice_dir = dir.join("spice");
    let mut ports = BTreeMap::new();
    for cell in chain.cells() {
        ports.insert(cell.to_string(), kit::read_subckt(&state.netlist(), cell)?.ports);
    }
    let deck = chain_deck(state, chain, &ports, &thresholds)?;
    ngspice::prepare_dir(&spice_dir, state)?;
    std::fs::write(spice_dir.join("chain.sp"), &deck)?;
    let (stdout, stderr, status) = ngspice::run_deck(&spice_dir, "chain.sp", state, || {})?;
    let parsed = ngspice::parse(&stdout, &stderr, status)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    ngspice::check_options(&parsed.options, &state.options)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    ngspice::check_temperature(&parsed, state.temperature)
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;
    let (spice_rise, spice_fall) = spice_delays(&parsed, state.vdd, chain.inverts())
        .with_context(|| format!("ngspice on the timed path in {}", spice_dir.display()))?;

    let rise = compare(sta_rise, spice_rise)?;
    let fall = compare(sta_fall, spice_fall)?;
    Ok(PathReport {
        chain: chain.name.to_string(),
        state: state.name.clone(),
        library,
        stages: chain.stages.iter().map(|stage| format!("{} {}", stage.cell, stage.input)).collect(),
        slew: CHAIN_SLEW,
        load: CHAIN_LOAD,
        pass: rise.pass && fall.pass,
        rise,
        fall,
    })
}

/// Signed error and verdict of one edge; both delays in ns.
pub fn compare(sta: f64, spice: f64) -> Result<EdgeComparison> {
    if !(spice.is_finite() && spice > 0.0) {
        bail!("ngspice path delay {} ns is not a positive number", spice);
    }
    if !(sta.is_finite() && sta > 0.0) {
        bail!("OpenSTA path delay {} ns is not a positive number", sta);
    }
    Ok(EdgeComparison {
        sta,
        spice,
        error_percent: (sta - spice) / spice * 100.0,
        pass: (sta - spice).abs() <= PATH_TOLERANCE * spice,
    })
}

/// Net names of the chain: in, n1 .. n(k-1), out.
fn chain_nets(chain: &Chain) -> Vec<String> {
    let mut nets = vec!["in".to_string()];
    for index in 1..chain.stages.len() {
        nets.push(format!("n{}", index));
    }
    nets.push("out".to_string());
    nets
}

/// Verilog netlist of a timed path, module `chain` with ports in and out.
pub fn chain_verilog(chain: &Chain) -> String {
    let nets = chain_nets(chain);
    let mut text = format!("// timed path {}, written by lavfwatch from the stages of its chain\n", chain.name);
    text.push_str("module chain (in, out);\n  input in;\n  output out;\n");
    text.push_str(&format!("  wire {};\n\n", nets[1..nets.len() - 1].join(", ")));
    for (index, stage) in chain.stages.iter().enumerate() {
        let mut pins = vec![format!(".{}({})", stage.input, nets[index])];
        for (pin, level) in stage.tied {
            pins.push(format!(".{}(1'b{})", pin, u8::from(*level)));
        }
        pins.push(format!(".{}({})", stage.output, nets[index + 1]));
        text.push_str(&format!("  {} stage{} ({});\n", stage.cell, index + 1, pins.join(", ")));
    }
    text.push_str("endmodule\n");
    text
}

#[derive(Serialize)]
struct DeckStage {
    name: String,
    cell: String,
    nodes: Vec<String>,
}

#[derive(Serialize)]
struct DeckEdge {
    trig: String,
    targ: String,
    edge: &'static str,
}

/// The ngspice deck of a timed path: the kit netlists of its stages, the same ramp and load
/// as the OpenSTA script, and one tagged line with both delays and the two settle values.
pub fn chain_deck(state: &State, chain: &Chain, ports: &BTreeMap<String, Vec<String>>, thresholds: &Thresholds) -> Result<String> {
    let nets = chain_nets(chain);
    let mut stages = Vec::new();
    for (index, stage) in chain.stages.iter().enumerate() {
        let order = ports
            .get(stage.cell)
            .with_context(|| format!("no port list for {}", stage.cell))?;
        for pin in std::iter::once(&stage.input).chain(stage.tied.iter().map(|(pin, _)| pin)).chain(std::iter::once(&stage.output)) {
            if !order.iter().any(|port| port == pin) {
                bail!("{} has no port {}", stage.cell, pin);
            }
        }
        let mut nodes = Vec::new();
        for port in order {
            let node = if port == stage.input {
                nets[index].clone()
            } else if port == stage.output {
                nets[index + 1].clone()
            } else if let Some((_, level)) = stage.tied.iter().find(|(pin, _)| pin == port) {
                if *level { "vdd" } else { "vss" }.to_string()
            } else if port.eq_ignore_ascii_case("VSS") {
                "vss".to_string()
            } else if port.eq_ignore_ascii_case("VDD") {
                "vdd".to_string()
            } else {
                bail!("port {} of {} is not wired by the timed path", port, stage.cell);
            };
            nodes.push(node);
        }
        stages.push(DeckStage { name: format!("stage{}", index + 1), cell: stage.cell.to_string(), nodes });
    }

    // input ramp up, rest, ramp down, rest
    let ramp_rise = thresholds.full_ramp(CHAIN_SLEW, true);
    let ramp_fall = thresholds.full_ramp(CHAIN_SLEW, false);
    let rise_end = RAMP_START + ramp_rise;
    let fall_start = rise_end + REST;
    let fall_end = fall_start + ramp_fall;
    let stop = fall_end + REST;
    let vdd = state.vdd;
    let ramp = [(0.0, 0.0), (RAMP_START, 0.0), (rise_end, vdd), (fall_start, vdd), (fall_end, 0.0)]
        .iter()
        .map(|(time, volts)| format!("{} {}", scientific(*time), number(*volts)))
        .collect::<Vec<_>>()
        .join(" ");
    let step = largest_step(ramp_rise.min(ramp_fall));

    let inverts = chain.inverts();
    let rise = DeckEdge {
        trig: number(vdd * thresholds.input_rise),
        targ: number(vdd * if inverts { thresholds.output_fall } else { thresholds.output_rise }),
        edge: if inverts { "fall" } else { "rise" },
    };
    let fall = DeckEdge {
        trig: number(vdd * thresholds.input_fall),
        targ: number(vdd * if inverts { thresholds.output_rise } else { thresholds.output_fall }),
        edge: if inverts { "rise" } else { "fall" },
    };

    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("chain.sp", CHAIN_TEMPLATE)?;
    let deck = environment.get_template("chain.sp")?.render(minijinja::context! {
        stages => stages,
        corner_line => state.corner_line(),
        temperature => number(state.temperature),
        options => state.options,
        vdd => number(vdd),
        ramp => ramp,
        load => scientific(CHAIN_LOAD * 1e-12),
        step => scientific(step),
        stop => scientific(stop),
        fall_start => scientific(fall_start),
        rise => rise,
        fall => fall,
    })?;
    Ok(deck)
}

fn number(value: f64) -> String {
    crate::state::format_number(value)
}

fn scientific(value: f64) -> String {
    format!("{:e}", value)
}

/// Delays of the ngspice run in ns, rising input edge first, after the settle check.
pub fn spice_delays(parsed: &ngspice::Parsed, vdd: f64, inverts: bool) -> Result<(f64, f64)> {
    if parsed.runs.len() != 1 {
        bail!("expected one tagged result line, found {}", parsed.runs.len());
    }
    let values = parsed.runs.get(&0).context("no result line for run 0")?;
    let value = |name: &str| values.get(name).copied().with_context(|| format!("run 0 reports no {}", name));

    // out must reach its rail after each input edge
    let (high_first, low_last) = if inverts { (0.0, vdd) } else { (vdd, 0.0) };
    for (name, rail) in [("before_fall", high_first), ("at_stop", low_last)] {
        let volts = value(name)?;
        if (volts - rail).abs() > SETTLE_TOLERANCE * vdd {
            bail!("out is at {} V ({}), not within {}% of its {} V rail", volts, name, SETTLE_TOLERANCE * 100.0, rail);
        }
    }

    let rise = value("rise")?;
    let fall = value("fall")?;
    for (name, delay) in [("rise", rise), ("fall", fall)] {
        if delay <= 0.0 {
            bail!("ngspice {} delay {} s is not positive", name, delay);
        }
    }
    if values.len() != 4 {
        bail!("run 0 reports {} values, expected rise, fall, before_fall and at_stop", values.len());
    }
    Ok((rise * 1e9, fall * 1e9))
}

/// Delay and slew thresholds from the library level of Liberty text.
pub fn read_thresholds(path: &Path, liberty: &str) -> Result<Thresholds> {
    Thresholds::from_header(&kit::parse_liberty_header(path, liberty)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::testing::{product_library, repository_state};

    const HEADER: &str = include_str!("../../tests/cases/chain/header.lib");

    fn unit_state() -> State {
        State {
            name: "unit".into(),
            source: PathBuf::from("states/unit.toml"),
            pdk_root: PathBuf::from("nokit"),
            named_root: PathBuf::from("nokit"),
            corner: "mos_tt".into(),
            vdd: 1.2,
            temperature: 25.0,
            options: vec![("reltol".into(), "0.001".into())],
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["sg13g2_inv_8".into(), "sg13g2_nor2_2".into()],
            edits: Vec::new(),
        }
    }

    fn unit_ports() -> BTreeMap<String, Vec<String>> {
        let netlist = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/chain/ports.spice"));
        let mut ports = BTreeMap::new();
        for cell in ["sg13g2_inv_8", "sg13g2_nor2_2", "sg13g2_xor2_1", "sg13g2_a22oi_1"] {
            ports.insert(cell.to_string(), kit::read_subckt(netlist, cell).unwrap().ports);
        }
        ports
    }

    fn words_after<'a>(deck: &'a str, prefix: &str) -> Vec<&'a str> {
        let line = deck.lines().find(|line| line.starts_with(prefix)).unwrap_or_else(|| panic!("no line {}", prefix));
        line.split_whitespace().collect()
    }

    #[test]
    fn ten_percent_limit_both_signs() {
        let inside_slow = compare(109.99, 100.0).unwrap();
        assert!(inside_slow.pass);
        assert!((inside_slow.error_percent - 9.99).abs() < 1e-9);
        let past_slow = compare(110.01, 100.0).unwrap();
        assert!(!past_slow.pass);
        assert!((past_slow.error_percent - 10.01).abs() < 1e-9);
        let inside_fast = compare(90.01, 100.0).unwrap();
        assert!(inside_fast.pass);
        assert!((inside_fast.error_percent + 9.99).abs() < 1e-9);
        let past_fast = compare(89.99, 100.0).unwrap();
        assert!(!past_fast.pass);
        assert!((past_fast.error_percent + 10.01).abs() < 1e-9);
    }

    #[test]
    fn limit_is_taken_on_spice() {
        // 0.2 against 0.181 is 10.5% of ngspice, 9.5% of OpenSTA
        assert!(!compare(0.2, 0.181).unwrap().pass);
        assert!(compare(0.181, 0.2).unwrap().pass);
    }

    #[test]
    fn undecided_comparison_fails() {
        assert!(compare(0.3, 0.0).is_err());
        assert!(compare(0.3, -0.2).is_err());
        assert!(compare(f64::NAN, 0.2).is_err());
        assert!(compare(0.0, 0.2).is_err());
    }

    #[test]
    fn thresholds_read_from_header() {
        let thresholds = read_thresholds(Path::new("header.lib"), HEADER).unwrap();
        assert_eq!(thresholds.input_rise, 0.5);
        assert_eq!(thresholds.output_fall, 0.5);
        assert_eq!(thresholds.slew_lower_rise, 0.2);
        assert_eq!(thresholds.slew_upper_fall, 0.8);
        assert_eq!(thresholds.slew_derate, 1.0);
        assert!((thresholds.full_ramp(0.1, true) - 0.1e-9 / 0.6).abs() < 1e-18);
    }

    #[test]
    fn thresholds_of_other_headers() {
        let text = HEADER
            .replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")
            .replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;")
            .replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.8;");
        let thresholds = read_thresholds(Path::new("header.lib"), &text).unwrap();
        assert!((thresholds.full_ramp(1.0, false) - 1e-9).abs() < 1e-18);
        assert!((thresholds.full_ramp(1.0, true) - 0.8e-9 / 0.6).abs() < 1e-18);
    }

    #[test]
    fn missing_or_garbled_threshold_fails() {
        let missing = HEADER.replace("output_threshold_pct_rise : 50;", "");
        let error = read_thresholds(Path::new("header.lib"), &missing).unwrap_err().to_string();
        assert!(error.contains("output_threshold_pct_rise"), "{}", error);
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 5O;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0;")).is_err());
        assert!(read_thresholds(Path::new("header.lib"), &HEADER.replace("  time_unit", "  input_threshold_pct_rise : 50;\n  time_unit")).is_err());
    }

    #[test]
    fn thresholds_inside_cells_are_not_header() {
        let (head, cells) = HEADER.split_at(HEADER.find("  cell (").unwrap());
        let moved = format!("{}{}", head.replace("  input_threshold_pct_rise : 50;\n", ""), cells.replacen("    area", "    input_threshold_pct_rise : 50;\n    area", 1));
        assert!(read_thresholds(Path::new("header.lib"), &moved).is_err());
    }

    #[test]
    fn chain_netlist_files_match_stages() {
        for chain in &CHAINS {
            let path = format!("{}/tests/cases/chain/{}.v", env!("CARGO_MANIFEST_DIR"), chain.name);
            let file = std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("no {}", path));
            assert_eq!(file, chain_verilog(chain), "{}", path);
        }
    }

    #[test]
    fn chain_senses() {
        assert!(!CHAINS[0].inverts());
        assert!(chain_verilog(&CHAINS[0]).contains("sg13g2_nor2_2 stage4 (.B(n3), .A(1'b0), .Y(out));"));
        assert!(!CHAINS[1].inverts());
        assert!(chain_verilog(&CHAINS[1]).contains("sg13g2_o21ai_1 stage2 (.B1(n1), .A1(1'b1), .A2(1'b0), .Y(n2));"));
        // a22oi_1 and the second xor2_1 stage invert
        assert!(!CHAINS[2].inverts());
        // both a22oi_1 stages and the first xor2_1 stage invert
        assert!(CHAINS[3].inverts());
    }

    /// The side inputs of the chain through sg13g2_a22oi_1 and sg13g2_xor2_1, worked out
    /// from Y = !(A1&A2 | B1&B2) and X = A^B.
    /// - a22oi_1 at B1: Y = !B1 needs B2 = 1 and A1&A2 = 0; A1 = 0, A2 = 1.
    /// - xor2_1 at A with B = 1: X = !A.
    /// - a22oi_1 at A2: Y = !A2 needs A1 = 1 and B1&B2 = 0; B1 = 1, B2 = 0.
    /// - xor2_1 at B with A = 0: X = B.
    #[test]
    fn side_inputs_of_the_a22oi_xor2_chain_by_hand() {
        let chain = CHAINS.iter().find(|chain| chain.name == "a22oi_xor2").unwrap();
        let by_hand: [(&str, &str, &[(&str, bool)], bool); 4] = [
            ("sg13g2_a22oi_1", "B1", &[("A1", false), ("A2", true), ("B2", true)], true),
            ("sg13g2_xor2_1", "A", &[("B", true)], true),
            ("sg13g2_a22oi_1", "A2", &[("A1", true), ("B1", true), ("B2", false)], true),
            ("sg13g2_xor2_1", "B", &[("A", false)], false),
        ];
        assert_eq!(chain.stages.len(), by_hand.len());
        for (stage, (cell, input, tied, inverts)) in chain.stages.iter().zip(by_hand) {
            assert_eq!((stage.cell, stage.input, stage.inverts), (cell, input, inverts));
            assert_eq!(stage.tied, tied, "{} {}", cell, input);
        }
        assert_eq!(chain.cells(), ["sg13g2_a22oi_1", "sg13g2_xor2_1"]);
    }

    /// The ngspice deck of the inverting chain wires the kit's port order and measures
    /// out falling on the rising input and rising on the falling one.
    #[test]
    fn deck_of_the_inverting_chain() {
        let chain = CHAINS.iter().find(|chain| chain.name == "a22oi_xor2").unwrap();
        let deck = chain_deck(&unit_state(), chain, &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert_eq!(words_after(&deck, "xstage1 "), ["xstage1", "n1", "vss", "vdd", "in", "vdd", "vdd", "vss", "sg13g2_a22oi_1"]);
        assert_eq!(words_after(&deck, "xstage2 "), ["xstage2", "n2", "n1", "vdd", "vdd", "vss", "sg13g2_xor2_1"]);
        assert_eq!(words_after(&deck, "xstage3 "), ["xstage3", "n3", "vdd", "n2", "vdd", "vss", "vdd", "vss", "sg13g2_a22oi_1"]);
        assert_eq!(words_after(&deck, "xstage4 "), ["xstage4", "out", "vss", "n3", "vdd", "vss", "sg13g2_xor2_1"]);
        assert!(deck.contains("meas tran delay_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1\n"), "{}", deck);
        assert!(deck.contains("meas tran delay_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1\n"), "{}", deck);
    }

    /// Each stage's side inputs sensitise it, and its sense is the truth table's, on
    /// the sample cells' functions.
    #[test]
    fn every_stage_switches_in_its_own_sense() {
        use crate::cells::testing::{a22oi, inv, mux2, nor2, o21ai, xor2};
        let tables: BTreeMap<&str, (Vec<&str>, Vec<bool>)> = BTreeMap::from([
            ("sg13g2_inv_8", (vec!["A"], inv())),
            ("sg13g2_nor2_2", (vec!["A", "B"], nor2())),
            ("sg13g2_o21ai_1", (vec!["A1", "A2", "B1"], o21ai())),
            ("sg13g2_a22oi_1", (vec!["A1", "A2", "B1", "B2"], a22oi())),
            ("sg13g2_mux2_1", (vec!["A0", "A1", "S"], mux2())),
            ("sg13g2_xor2_1", (vec!["A", "B"], xor2())),
        ]);
        for chain in &CHAINS {
            for stage in chain.stages {
                let (inputs, table) = &tables[stage.cell];
                assert_eq!(stage.tied.len() + 1, inputs.len(), "{} {}", chain.name, stage.cell);
                let mut row = 0;
                for (pin, level) in stage.tied {
                    let k = inputs.iter().position(|name| name == pin).unwrap();
                    row |= usize::from(*level) << k;
                }
                let bit = 1 << inputs.iter().position(|name| *name == stage.input).unwrap();
                let (low, high) = (table[row], table[row | bit]);
                assert_ne!(low, high, "{} {} {} does not switch", chain.name, stage.cell, stage.input);
                assert_eq!(stage.inverts, low, "{} {} {}", chain.name, stage.cell, stage.input);
            }
        }
    }

    #[test]
    fn chains_of_a_run_need_all_their_cells() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let found = |list: &[&str]| chains_of(&names(list)).iter().map(|chain| chain.name).collect::<Vec<_>>();
        assert_eq!(found(&["sg13g2_nor2_2", "sg13g2_inv_8"]), ["inv_nor"]);
        assert_eq!(found(&["sg13g2_inv_8", "sg13g2_nor2_2", "sg13g2_o21ai_1"]), ["inv_nor", "o21ai"]);
        assert_eq!(found(&["sg13g2_a22oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1"]), ["complex", "a22oi_xor2"]);
        assert_eq!(found(&["sg13g2_xor2_1", "sg13g2_a22oi_1"]), ["a22oi_xor2"]);
        assert!(found(&["sg13g2_a22oi_1", "sg13g2_mux2_1"]).is_empty());
        assert!(found(&["sg13g2_inv_8", "sg13g2_o21ai_1"]).is_empty());
        assert!(found(&[]).is_empty());
    }

    #[test]
    fn deck_wires_kit_port_order() {
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert_eq!(words_after(&deck, "xstage1 "), ["xstage1", "n1", "in", "vdd", "vss", "sg13g2_inv_8"]);
        assert_eq!(words_after(&deck, "xstage2 "), ["xstage2", "n2", "n1", "vss", "vdd", "vss", "sg13g2_nor2_2"]);
        assert_eq!(words_after(&deck, "xstage4 "), ["xstage4", "out", "vss", "n3", "vdd", "vss", "sg13g2_nor2_2"]);
        assert_eq!(words_after(&deck, "cload "), ["cload", "out", "0", "5e-14"]);
    }

    #[test]
    fn deck_carries_state() {
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(deck.starts_with("* lavfwatch timed path, 4 stages"), "{}", deck);
        assert!(deck.contains("\n.lib cornerMOSlv.lib mos_tt\n"), "{}", deck);
        assert!(deck.contains("\n.include sg13g2_stdcell.spice\n"), "{}", deck);
        assert!(deck.contains("\n.temp 25\n"), "{}", deck);
        assert!(deck.contains("\n.options reltol=0.001\n"), "{}", deck);
        assert!(deck.contains("\nset num_threads=1\n"), "{}", deck);
        assert!(deck.contains("\noption\n"), "{}", deck);
        assert!(deck.ends_with(".end\n"), "{}", deck);
        let mut state = unit_state();
        state.options.clear();
        let deck = chain_deck(&state, &CHAINS[0], &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(!deck.contains(".options"), "{}", deck);
    }

    #[test]
    fn deck_ramp_slew_and_step() {
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        let line = deck.lines().find(|line| line.starts_with("vin ")).unwrap();
        let inner = line.split_once("pwl(").unwrap().1.trim_end_matches(')');
        let numbers: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
        assert_eq!(numbers.len(), 10);
        let (start, end) = (numbers[2], numbers[4]);
        assert_eq!((numbers[3], numbers[5]), (0.0, 1.2));
        // 20% to 80% of a straight ramp is 0.6 of its full time
        assert!(((end - start) * 0.6 - 0.1e-9).abs() < 1e-18, "{}", line);
        let (fall_start, fall_end) = (numbers[6], numbers[8]);
        assert!(((fall_end - fall_start) * 0.6 - 0.1e-9).abs() < 1e-18, "{}", line);
        let tran = words_after(&deck, "tran ");
        let step: f64 = tran[1].parse().unwrap();
        // a tenth of the 167 ps ramp is above the 10 ps cap of the arc decks' rule
        assert!((step - 10e-12).abs() < 1e-18, "{:?}", tran);
        assert_eq!(tran[4], tran[1]);
        let stop: f64 = tran[2].parse().unwrap();
        assert!(stop > fall_end + 1e-9, "{:?}", tran);
        assert!(deck.contains(&format!("find v(out) at={}", tran[2])), "{}", deck);
        assert!(deck.contains(&format!("find v(out) at={}", scientific(fall_start))), "{}", deck);
    }

    #[test]
    fn step_is_clamped() {
        let thresholds = read_thresholds(Path::new("header.lib"), HEADER).unwrap();
        let short = Thresholds { slew_derate: 0.001, ..thresholds.clone() };
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &short).unwrap();
        assert_eq!(words_after(&deck, "tran ")[1], "3e-12");
        let long = Thresholds { slew_derate: 100.0, ..thresholds };
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &long).unwrap();
        assert_eq!(words_after(&deck, "tran ")[1], "1e-11");
    }

    #[test]
    fn deck_measures_both_edges() {
        let deck = chain_deck(&unit_state(), &CHAINS[0], &unit_ports(), &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap();
        assert!(deck.contains("meas tran delay_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1\n"), "{}", deck);
        assert!(deck.contains("meas tran delay_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1\n"), "{}", deck);
        assert!(deck.contains("echo \"lavf 0 rise=$&delay_rise fall=$&delay_fall "), "{}", deck);
    }

    #[test]
    fn unwired_port_fails() {
        let mut ports = unit_ports();
        ports.insert("sg13g2_nor2_2".into(), vec!["Y".into(), "A".into(), "B".into(), "VDD".into(), "VSS".into(), "VNW".into()]);
        let error = chain_deck(&unit_state(), &CHAINS[0], &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).unwrap_err().to_string();
        assert!(error.contains("VNW"), "{}", error);
        ports.insert("sg13g2_nor2_2".into(), vec!["Y".into(), "A".into(), "VDD".into(), "VSS".into()]);
        assert!(chain_deck(&unit_state(), &CHAINS[0], &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).is_err());
        ports.remove("sg13g2_inv_8");
        assert!(chain_deck(&unit_state(), &CHAINS[0], &ports, &read_thresholds(Path::new("header.lib"), HEADER).unwrap()).is_err());
    }

    fn parsed(line: &str) -> ngspice::Parsed {
        ngspice::parse(&format!("{}\n", line), "", 0).unwrap()
    }

    #[test]
    fn spice_delays_read() {
        let run = parsed("lavf 0 rise=3.4e-10 fall=1.7e-10 before_fall=1.2 at_stop=4e-7");
        let (rise, fall) = spice_delays(&run, 1.2, false).unwrap();
        assert!((rise - 0.34).abs() < 1e-12 && (fall - 0.17).abs() < 1e-12);
        assert!(spice_delays(&run, 1.2, true).is_err());
    }

    #[test]
    fn unsettled_output_fails() {
        // 2% of 1.2 V is 24 mV
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.177 at_stop=0"), 1.2, false).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.175 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0.023"), 1.2, false).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0.025"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=0.023 at_stop=1.2"), 1.2, true).is_ok());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 before_fall=0.025 at_stop=1.2"), 1.2, true).is_err());
    }

    #[test]
    fn missing_spice_value_fails() {
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=2e-10 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 0 rise=3e-10 fall=0 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&parsed("lavf 1 rise=3e-10 fall=2e-10 before_fall=1.2 at_stop=0"), 1.2, false).is_err());
        assert!(spice_delays(&ngspice::Parsed::default(), 1.2, false).is_err());
    }

    #[test]
    #[ignore = "needs the characterised library; run by .ci/run through lavfwatch paths"]
    fn timed_path_on_product_library() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-timed-path-{}", std::process::id()));
        for chain in &CHAINS {
            let report = timed_path(&state, chain, &product_library(&state), &dir.join(chain.name)).unwrap();
            eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
            assert!(report.pass, "{:?}", report);
        }
    }

    #[test]
    #[ignore = "runs OpenSTA and ngspice on the kit's own Liberty, which is not the product; prints the delays"]
    fn timed_path_on_kit_liberty() {
        let state = repository_state();
        let dir = std::env::temp_dir().join(format!("lavfwatch-kit-path-{}", std::process::id()));
        for chain in &CHAINS {
            let report = timed_path(&state, chain, &state.header_liberty(), &dir.join(chain.name)).unwrap();
            eprintln!("{}", serde_json::to_string_pretty(&report).unwrap());
        }
    }
}
