use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use lavfwatch::cells::{build_cell, Cell, DeviceKind};
use lavfwatch::estimate::grid::inside_point;
use lavfwatch::estimate::sample::population;
use lavfwatch::estimate::{monte_carlo, sensitivity};
use lavfwatch::kit::read_liberty_header;
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::crossing;
use lavfwatch::simulate::deck::{render_arc_deck, Conditions};
use lavfwatch::simulate::job::{Edge, Job, JobResult, Purpose, Run, BOTH};
use lavfwatch::simulate::ngspice;
use lavfwatch::simulate::plan::{Estimator, Planner, Point, What, SAMPLES};
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::{probe_edge, Thresholds, START};
use lavfwatch::state::{State, StateFile};
use lavfwatch::units::PF;

const INV: &str = "sg13g2_inv_8";
const NOR: &str = "sg13g2_nor2_2";
const O21AI: &str = "sg13g2_o21ai_1";
const PS: f64 = 1e-12;

/// Holds the tests of this file to one at a time, so that no more than two ngspice
/// processes run at once.
static NGSPICE: Mutex<()> = Mutex::new(());

fn one_at_a_time() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|error| error.into_inner())
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-second-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn baseline() -> State {
    State::load(Path::new("states/baseline.toml")).unwrap()
}

/// The baseline state file with one edit, resolved as if it were read from `dir`.
fn edited_state(dir: &Path, edit: impl FnOnce(&mut StateFile)) -> State {
    let text = std::fs::read_to_string("states/baseline.toml").unwrap();
    let mut file: StateFile = toml::from_str(&text).unwrap();
    edit(&mut file);
    State::resolve(file, &dir.join("state.toml")).unwrap()
}

fn thresholds(state: &State) -> Thresholds {
    Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap()
}

fn cell(state: &State, name: &str, dir: &Path) -> Cell {
    build_cell(state, name, &dir.join(name)).unwrap()
}

fn device(cell: &Cell, kind: DeviceKind) -> usize {
    let found: Vec<usize> = (0..cell.devices.len()).filter(|&d| cell.devices[d].kind == kind).collect();
    assert_eq!(found.len(), 1, "{} should hold one {:?} device", cell.name, kind);
    found[0]
}

/// The cell, its population and the kit thresholds, as characterize sets them up.
struct Setup {
    state: State,
    thresholds: Thresholds,
    cells: BTreeMap<String, Cell>,
    populations: BTreeMap<String, Vec<Vec<f64>>>,
}

impl Setup {
    fn new(state: State, cell: Cell) -> Setup {
        let names: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        let populations = BTreeMap::from([(cell.name.clone(), population(&cell.name, &names, SAMPLES).unwrap())]);
        Setup { thresholds: thresholds(&state), state, cells: BTreeMap::from([(cell.name.clone(), cell)]), populations }
    }

    fn bench(&self, dir: &Path, workers: usize) -> Bench<'_> {
        Bench::new(
            Pool { state: &self.state, cells: &self.cells, thresholds: self.thresholds, run_dir: dir.to_path_buf(), workers, cache: None, corner_step: None },
            Planner::new(&self.cells, &self.populations, self.thresholds, 400, workers),
        )
    }
}

/// A probe run, on the probe's generous step and stop.
fn probe_run(id: usize, cell: &Cell, thresholds: &Thresholds, slew: f64, load: f64) -> Run {
    let largest = *cell.kit_loads.last().unwrap();
    let edge = |rising| probe_edge(thresholds.full_ramp(slew, rising), load, largest);
    Run { id, purpose: Purpose::Probe, slew, load, shifts: vec![0.0; cell.devices.len()], edges: [edge(true), edge(false)], transients: BOTH }
}

fn job(cell: &Cell, tag: &str, runs: Vec<Run>) -> Job {
    Job { id: format!("{}.arc0.{}", cell.name, tag), cell: cell.name.clone(), arc: 0, runs }
}

fn run_pool(state: &State, cell: &Cell, jobs: &[Job], dir: &Path, workers: usize) -> anyhow::Result<BTreeMap<String, JobResult>> {
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let pool = Pool { state, cells: &cells, thresholds: thresholds(state), run_dir: dir.to_path_buf(), workers, cache: None, corner_step: None };
    Ok(pool.run(jobs, "")?.0)
}

/// Runs one deck text in `folder` and returns the strict parse.
fn run_text(state: &State, folder: &Path, deck: &str) -> ngspice::Parsed {
    ngspice::prepare_dir(folder, state).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let (stdout, stderr, status) = ngspice::run_deck(folder, "deck.sp", state, || {}).unwrap();
    ngspice::parse(&stdout, &stderr, status).unwrap_or_else(|error| panic!("{:#} in {}", error, folder.display()))
}

/// The delay of a hand deck's one edge from the output waveform it wrote, by the
/// bench's own cubic crossing: the input crossing is exact on the straight ramp.
fn cubic_delay(folder: &Path, thresholds: &Thresholds, vdd: f64, input_rises: bool, ramp: f64) -> f64 {
    let wave = crossing::read_wave(&folder.join("wave.0.0"), "y").unwrap();
    let (input, output, direction) = if input_rises {
        (START + thresholds.input_rise * ramp, thresholds.output_fall, crossing::Direction::Falling)
    } else {
        (START + (1.0 - thresholds.input_fall) * ramp, thresholds.output_rise, crossing::Direction::Rising)
    };
    crossing::first_crossing(&wave, output * vdd, direction, crossing::Interpolation::Cubic).unwrap() - input
}

fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (name, value) in values {
        let key = format!("{{{}}}", name);
        assert!(text.contains(&key), "the deck has no {}", key);
        text = text.replace(&key, value);
    }
    assert!(!text.contains('{'), "a value is left unfilled in\n{}", text);
    text
}

/// A hand deck of tests/cases/second_simulation/ with the state's corner, temperature,
/// options and supply, and one edge of the bench: its ramp, load, step and stop.
fn hand_deck(file: &str, state: &State, ramp: f64, load: f64, edge: Edge, more: &[(&str, String)]) -> String {
    let options: Vec<String> = state.options.iter().map(|(key, value)| format!("{}={}", key, value)).collect();
    let mut values = vec![
        ("corner", state.corner.clone()),
        ("temperature", state.temperature.to_string()),
        ("options", options.join(" ")),
        ("vdd", state.vdd.to_string()),
        ("start", format!("{:e}", START)),
        ("ramp", format!("{:e}", ramp)),
        ("load", format!("{:e}", load * PF)),
        ("step", format!("{:e}", edge.step)),
        ("stop", format!("{:e}", edge.stop)),
    ];
    values.extend(more.iter().cloned());
    fill(&std::fs::read_to_string(format!("tests/cases/second_simulation/{}", file)).unwrap(), &values)
}

#[test]
fn threshold_shift_through_source_matches_psp_delvto() {
    let _one = one_at_a_time();
    let dir = scratch("delvto");
    let state = baseline();
    let inverter = cell(&state, INV, &dir);
    let xn0 = inverter.devices.iter().position(|d| d.name == "XN0").unwrap();
    assert_eq!(inverter.devices[xn0].kind, DeviceKind::Nmos);
    let sigma = inverter.devices[xn0].sigma;
    let setup = Setup::new(state, inverter);
    let thresholds = setup.thresholds;

    // through the bench's gate source, 100 ps full ramp, 0.1 pF
    let (slew, load) = (0.06, 0.1);
    let ramp = thresholds.full_ramp(slew, true);
    assert!((ramp - 100.0 * PS).abs() < 1e-6 * PS, "full ramp {} s", ramp);
    let point = Point::new(INV, 0, slew, load);
    let mut bench = setup.bench(&dir.join("product"), 1);
    bench.ensure("delvto", &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
    let source_nominal = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap()["cell_fall"];
    let through_source = bench.store.values(&point, Purpose::Sensitivity { device: xn0, half_step: false }).unwrap()["cell_fall"] - source_nominal;
    let edge = bench.store.edges(&point).unwrap()[0];

    // through delvto in the kit netlist, on the step and stop of the bench's first edge
    let state = &setup.state;
    let deck = hand_deck(
        "inv_8_delvto.sp",
        state,
        ramp,
        load,
        edge,
        &[
            ("v_in_rise", (thresholds.input_rise * state.vdd).to_string()),
            ("v_out_fall", (thresholds.output_fall * state.vdd).to_string()),
            ("sigma", format!("{:e}", sigma)),
        ],
    );
    let parsed = run_text(state, &dir.join("delvto"), &deck);
    let delvto_nominal = parsed.runs[&0]["cell_fall"];
    let through_delvto = parsed.runs[&1]["cell_fall"] - delvto_nominal;

    eprintln!(
        "{} XN0 +1 sigma ({:.3} mV) at {} ns, {} pF: cell_fall {:+.4} ps through the source, {:+.4} ps through delvto; nominal {:.4} ps and {:.4} ps",
        INV,
        sigma * 1e3,
        slew,
        load,
        through_source / PS,
        through_delvto / PS,
        source_nominal / PS,
        delvto_nominal / PS
    );

    // a no-op alter leaves the second run equal to the first
    assert!(through_delvto.abs() > 0.1 * PS, "the delvto alter did not act: {} s", through_delvto);
    assert!(through_source > 0.0 && through_delvto > 0.0, "a positive shift must slow the fall: {} s and {} s", through_source, through_delvto);
    let mismatch = (through_source - through_delvto).abs() / through_delvto.abs();
    assert!(mismatch < 0.03, "source and delvto sensitivities differ by {:.2}%", 100.0 * mismatch);
    assert!((source_nominal - delvto_nominal).abs() < 0.05 * PS, "nominal cell_fall {} s against {} s", source_nominal, delvto_nominal);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn nor2_2_rise_delay_from_the_operating_point() {
    let _one = one_at_a_time();
    let dir = scratch("operating-point");
    let state = baseline();
    let nor = cell(&state, NOR, &dir);
    let arc = nor.arcs.iter().position(|arc| arc.input == "A").unwrap();
    assert_eq!(nor.arcs[arc].side, [("B".to_string(), false)]);
    let setup = Setup::new(state, nor);
    let thresholds = setup.thresholds;

    // the bench's rise delay: the second transient, where the input falls
    let (slew, load) = (0.0186, 0.001);
    let point = Point::new(NOR, arc, slew, load);
    let mut bench = setup.bench(&dir.join("product"), 1);
    bench.ensure("rise delay", &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
    let product = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap()["cell_rise"];
    let edge = bench.store.edges(&point).unwrap()[1];

    // one falling edge of the kit netlist from its operating point
    let state = &setup.state;
    let deck = hand_deck(
        "nor2_2_rise_from_op.sp",
        state,
        thresholds.full_ramp(slew, false),
        load,
        edge,
        &[("v_in_fall", (thresholds.input_fall * state.vdd).to_string()), ("v_out_rise", (thresholds.output_rise * state.vdd).to_string())],
    );
    let direct = run_text(state, &dir.join("direct"), &deck).runs[&0]["cell_rise"];
    eprintln!("{} A->Y (B=0) cell_rise at {} ns, {} pF: bench {:.4} ps, direct run from the operating point {:.4} ps", NOR, slew, load, product / PS, direct / PS);

    // a rest of 5 ns before the edge read 34.19 ps, a rest of 0.3 ns 33.57 ps
    assert!((product - direct).abs() < 0.02 * PS, "bench {} s against direct {} s", product, direct);
    assert!((direct - 35.16 * PS).abs() < 0.3 * PS, "direct {} s", direct);
    std::fs::remove_dir_all(&dir).ok();
}

/// The bench's cubic crossings at its rule step against `meas` on a 0.1 ps step, on
/// both edges of sg13g2_nor2_2 A->Y with B low at the fastest kit slew and 1 fF. The
/// same deck at the rule step, measured by `meas`, shows what linear crossings read.
#[test]
fn nor2_2_cubic_crossings_at_the_rule_step_match_a_fine_step() {
    let _one = one_at_a_time();
    let dir = scratch("crossings");
    let state = baseline();
    let nor = cell(&state, NOR, &dir);
    let arc = nor.arcs.iter().position(|arc| arc.input == "A").unwrap();
    assert_eq!(nor.arcs[arc].side, [("B".to_string(), false)]);
    let setup = Setup::new(state, nor);
    let thresholds = setup.thresholds;
    assert_eq!(thresholds.slew_derate, 1.0);

    let (slew, load) = (0.0186, 0.001);
    let point = Point::new(NOR, arc, slew, load);
    let mut bench = setup.bench(&dir.join("product"), 1);
    bench.ensure("crossings", &[(point.clone(), What::Nominal)]).unwrap();
    let product = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap().clone();
    let edges = *bench.store.edges(&point).unwrap();

    let state = &setup.state;
    let vdd = state.vdd;
    let level = |high: bool| (if high { vdd } else { 0.0 }).to_string();
    let mut misses = Vec::new();
    for (rising, edge) in [(true, edges[0]), (false, edges[1])] {
        // the output falls as the input rises
        let (input_edge, output_edge) = if rising { ("rise", "fall") } else { ("fall", "rise") };
        let (v_in, v_out) = if rising { (thresholds.input_rise, thresholds.output_fall) } else { (thresholds.input_fall, thresholds.output_rise) };
        let (v_from, v_to) = if rising { (thresholds.slew_upper_fall, thresholds.slew_lower_fall) } else { (thresholds.slew_lower_rise, thresholds.slew_upper_rise) };
        let mut direct = Vec::new();
        for step in [0.1 * PS, edge.step] {
            let deck = hand_deck(
                "nor2_2_edge.sp",
                state,
                thresholds.full_ramp(slew, rising),
                load,
                Edge { step, stop: edge.stop },
                &[
                    ("a_from", level(!rising)),
                    ("a_to", level(rising)),
                    ("input_edge", input_edge.to_string()),
                    ("output_edge", output_edge.to_string()),
                    ("v_in", (v_in * vdd).to_string()),
                    ("v_out", (v_out * vdd).to_string()),
                    ("v_from", (v_from * vdd).to_string()),
                    ("v_to", (v_to * vdd).to_string()),
                ],
            );
            let folder = dir.join(format!("{}-{}", input_edge, direct.len()));
            direct.push(run_text(state, &folder, &deck).runs[&0].clone());
        }
        for (kind, name) in [(format!("cell_{}", output_edge), "delay"), (format!("{}_transition", output_edge), "transition")] {
            let (bench_value, fine, linear) = (product[&kind], direct[0][name], direct[1][name]);
            eprintln!(
                "{} A->Y (B=0) {} at {} ns, {} pF: bench {:.4} ps at its {:.3} ps step, meas {:.4} ps at 0.1 ps and {:.4} ps at {:.3} ps; bench less fine {:+.4} ps, linear less fine {:+.4} ps",
                NOR,
                kind,
                slew,
                load,
                bench_value / PS,
                edge.step / PS,
                fine / PS,
                linear / PS,
                edge.step / PS,
                (bench_value - fine) / PS,
                (linear - fine) / PS
            );
            if (bench_value - fine).abs() >= 0.05 * PS {
                misses.push(format!("{}: bench {} s against {} s at 0.1 ps", kind, bench_value, fine));
            }
        }
    }
    assert!(misses.is_empty(), "{:?}", misses);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn o21ai_1_b1_arc_when_a1_and_not_a2_matches_that_side_state_alone() {
    let _one = one_at_a_time();
    let dir = scratch("side-state");
    let state = baseline();
    let o21ai = cell(&state, O21AI, &dir);
    let arc = 2;
    assert_eq!(o21ai.arcs[arc].input, "B1");
    assert_eq!(o21ai.arcs[arc].when(), "A1&!A2");
    let setup = Setup::new(state, o21ai);
    let thresholds = setup.thresholds;

    // the bench's nominal delays
    let (slew, load) = (0.0966, 0.0234);
    let point = Point::new(O21AI, arc, slew, load);
    let mut bench = setup.bench(&dir.join("product"), 1);
    bench.ensure("side state", &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
    let product = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap().clone();
    let edges = *bench.store.edges(&point).unwrap();

    // one B1 edge of the kit netlist for each side state
    let state = &setup.state;
    let vdd = state.vdd;
    let level = |high: bool| (if high { vdd } else { 0.0 }).to_string();
    let sides = [("A1&!A2", true, false), ("!A1&A2", false, true), ("A1&A2", true, true)];
    let mut direct = BTreeMap::new();
    for (delay, rising, edge) in [("cell_fall", true, edges[0]), ("cell_rise", false, edges[1])] {
        let (input_edge, output_edge) = if rising { ("rise", "fall") } else { ("fall", "rise") };
        let (v_in, v_out) = if rising { (thresholds.input_rise, thresholds.output_fall) } else { (thresholds.input_fall, thresholds.output_rise) };
        for (when, a1, a2) in sides {
            let deck = hand_deck(
                "o21ai_1_b1.sp",
                state,
                thresholds.full_ramp(slew, rising),
                load,
                edge,
                &[
                    ("a1", level(a1)),
                    ("a2", level(a2)),
                    ("b1_from", level(!rising)),
                    ("b1_to", level(rising)),
                    ("delay", delay.to_string()),
                    ("input_edge", input_edge.to_string()),
                    ("output_edge", output_edge.to_string()),
                    ("v_in", (v_in * vdd).to_string()),
                    ("v_out", (v_out * vdd).to_string()),
                ],
            );
            let folder = dir.join(format!("{}-{}{}", delay, u8::from(a1), u8::from(a2)));
            let measured = run_text(state, &folder, &deck).runs[&0][delay];
            let cubic = cubic_delay(&folder, &thresholds, vdd, rising, thresholds.full_ramp(slew, rising));
            eprintln!("{} {} {}: meas {:.4} ps, cubic crossing {:.4} ps", O21AI, when, delay, measured / PS, cubic / PS);
            direct.insert((delay, when), cubic);
        }
        eprintln!(
            "{} B1->Y {} at {} ns, {} pF: bench A1&!A2 {:.4} ps; direct A1&!A2 {:.4} ps, !A1&A2 {:.4} ps, A1&A2 {:.4} ps, bench less direct {:+.6} ps",
            O21AI,
            delay,
            slew,
            load,
            product[delay] / PS,
            direct[&(delay, "A1&!A2")] / PS,
            direct[&(delay, "!A1&A2")] / PS,
            direct[&(delay, "A1&A2")] / PS,
            (product[delay] - direct[&(delay, "A1&!A2")]) / PS
        );
    }

    // bench and direct runs printed the same six digits on both edges; the nearest
    // other side state lay 0.76 ps off on the rise and 10.8 ps off on the fall
    let tolerance = 0.02 * PS;
    for delay in ["cell_fall", "cell_rise"] {
        let own = direct[&(delay, "A1&!A2")];
        assert!((product[delay] - own).abs() < tolerance, "{}: bench {} s against direct {} s", delay, product[delay], own);
        for other in ["!A1&A2", "A1&A2"] {
            let swapped = direct[&(delay, other)];
            assert!((product[delay] - swapped).abs() > tolerance, "{}: bench {} s cannot be told from {} at {} s", delay, product[delay], other, swapped);
        }
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn monte_carlo_sigma_matches_sensitivity_on_inv_8() {
    let _one = one_at_a_time();
    let dir = scratch("monte-carlo");
    let state = baseline();
    let inverter = cell(&state, INV, &dir);
    let (nmos, pmos) = (device(&inverter, DeviceKind::Nmos), device(&inverter, DeviceKind::Pmos));
    let (slew, load) = inside_point(&inverter.kit_slews, &inverter.kit_loads).unwrap();
    let setup = Setup::new(state, inverter);
    let inverter = &setup.cells[INV];

    let point = Point::new(INV, 0, slew, load);
    let mut bench = setup.bench(&dir.join("runs"), 2);
    bench.ensure("monte carlo", &[(point.clone(), What::Sigma(Estimator::Sensitivity)), (point.clone(), What::MonteCarlo)]).unwrap();
    let by_sensitivity = sensitivity(&bench.store, inverter, &point, false).unwrap();
    let by_monte_carlo = monte_carlo(&bench.store, inverter, &point).unwrap();

    for (k, kind) in ["cell_rise", "cell_fall"].iter().enumerate() {
        let g = |d: usize| by_sensitivity.g[d][k];
        eprintln!(
            "{} {} at {:.4} ns, {:.4} pF: sensitivity sigma {:.4} ps (nmos {:+.4} ps, pmos {:+.4} ps), Monte Carlo sigma {:.4} ps over {} samples",
            INV,
            kind,
            slew,
            load,
            by_sensitivity.sigma[k] * 1e3,
            g(nmos) * 1e3,
            g(pmos) * 1e3,
            by_monte_carlo[k] * 1e3,
            SAMPLES
        );
        let bound = (0.15 * by_monte_carlo[k]).max(0.3e-3);
        assert!((by_sensitivity.sigma[k] - by_monte_carlo[k]).abs() <= bound, "{}: sensitivity {} ns against Monte Carlo {} ns", kind, by_sensitivity.sigma[k], by_monte_carlo[k]);

        // the falling output is pulled down by the nmos, the rising one up by the pmos
        let (leading, other) = if *kind == "cell_fall" { (nmos, pmos) } else { (pmos, nmos) };
        assert!(g(leading).abs() > g(other).abs(), "{}: {} moves it by {} ns and {} by {} ns", kind, inverter.devices[leading].name, g(leading), inverter.devices[other].name, g(other));
        assert!(g(leading) > 0.0, "{}: weakening {} must slow it", kind, inverter.devices[leading].name);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn step_rule_against_a_fine_step() {
    let _one = one_at_a_time();
    let dir = scratch("step");
    let state = baseline();
    let inverter = cell(&state, INV, &dir);
    let setup = Setup::new(state, inverter);
    let inverter = &setup.cells[INV];

    // the fastest tested point: the step follows the 1 fF output edge
    let (slew, load) = (inverter.kit_slews[0], inverter.kit_loads[0]);
    let point = Point::new(INV, 0, slew, load);
    let mut bench = setup.bench(&dir.join("product"), 1);
    bench.ensure("rule", &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
    let edges = *bench.store.edges(&point).unwrap();
    let at_rule = sensitivity(&bench.store, inverter, &point, false).unwrap();

    // the same runs at 0.1 ps
    let n = inverter.devices.len();
    let runs: Vec<Run> = (0..=n)
        .map(|id| {
            let mut shifts = vec![0.0; n];
            let purpose = if id == 0 {
                Purpose::Nominal { half_step: false }
            } else {
                shifts[id - 1] = inverter.devices[id - 1].sigma;
                Purpose::Sensitivity { device: id - 1, half_step: false }
            };
            Run { id, purpose, slew, load, shifts, edges: edges.map(|edge| Edge { step: 0.1 * PS, stop: edge.stop }), transients: BOTH }
        })
        .collect();
    let fine = job(inverter, "fine", runs);
    let results = run_pool(&setup.state, inverter, std::slice::from_ref(&fine), &dir.join("fine"), 1).unwrap();
    let values: Vec<BTreeMap<String, f64>> = (0..=n).map(|id| results[&fine.id].values(id).unwrap()).collect();
    for (k, kind) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().enumerate() {
        let sigma_fine = ((1..=n).map(|id| (values[id][*kind] - values[0][*kind]).powi(2)).sum::<f64>()).sqrt() / 1e-9;
        let nominal_fine = values[0][*kind] / 1e-9;
        eprintln!(
            "{} {} at {} ns, {} pF: steps {:.3} and {:.3} ps; nominal {:.4} ps against {:.4} ps at 0.1 ps, sigma {:.4} ps against {:.4} ps",
            INV,
            kind,
            slew,
            load,
            edges[0].step / PS,
            edges[1].step / PS,
            at_rule.nominal[k] * 1e3,
            nominal_fine * 1e3,
            at_rule.sigma[k] * 1e3,
            sigma_fine * 1e3
        );
        assert!((at_rule.nominal[k] - nominal_fine).abs() < 0.3e-3, "{} moves by more than 0.3 ps", kind);
        // a quarter of the 0.3 ps floor
        assert!((at_rule.sigma[k] - sigma_fine).abs() < 0.075e-3, "{} sigma moves by more than 0.075 ps", kind);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn dead_shift_sources_fail_the_zero_sigma_rule() {
    let _one = one_at_a_time();
    let dir = scratch("dead");
    let state = baseline();
    let live = cell(&state, INV, &dir);
    let point = Point::new(INV, 0, live.kit_slews[1], live.kit_loads[1]);

    // kit subcircuit, each shift source driving a node of its own
    let mut dead = live.clone();
    let mut netlist = String::new();
    for line in dead.netlist.lines() {
        if line.trim().eq_ignore_ascii_case(".ends") {
            for device in &dead.devices {
                netlist.push_str(&format!("VSH_{0} dead_{0} VSS dc 0\n", device.name));
            }
        }
        netlist.push_str(line);
        netlist.push('\n');
    }
    assert_eq!(netlist.matches("VSH_").count(), dead.devices.len());
    assert!(!netlist.contains("g_X"), "{}", netlist);
    dead.bench_netlist = netlist;

    for (name, cell, works) in [("live", live, true), ("dead", dead, false)] {
        let setup = Setup::new(state.clone(), cell);
        let mut bench = setup.bench(&dir.join(name), 2);
        bench.ensure(name, &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
        let result = sensitivity(&bench.store, &setup.cells[INV], &point, false);
        match (works, result) {
            (true, result) => assert!(result.is_ok(), "{:#}", result.unwrap_err()),
            (false, Ok(found)) => panic!("dead sources gave sigma {:?}", found.sigma),
            (false, Err(error)) => {
                let error = format!("{:#}", error);
                eprintln!("{} with dead shift sources: {}", INV, error);
                assert!(error.contains("exactly zero"), "{}", error);
            }
        }
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn one_copy_of_the_cell_a_deck_and_a_run_alone_matches_it_in_a_job() {
    let _one = one_at_a_time();
    let dir = scratch("one-copy");
    let state = baseline();
    let nor = cell(&state, NOR, &dir);
    let thresholds = thresholds(&state);
    let runs: Vec<Run> = [(0.0186, 0.001), (0.3294, 0.0234), (2.5074, 0.3)]
        .iter()
        .enumerate()
        .map(|(id, (slew, load))| probe_run(id, &nor, &thresholds, *slew, *load))
        .collect();
    let together = job(&nor, "together", runs.clone());
    let deck = render_arc_deck(&state, &Conditions::of(&state, None, None).unwrap(), &nor, &together, &thresholds).unwrap();
    assert_eq!(deck.lines().filter(|line| line.starts_with("xdut ")).count(), 1, "{}", deck);
    assert_eq!(deck.lines().filter(|line| line.to_ascii_lowercase().starts_with(".subckt ")).count(), 1, "{}", deck);

    let alone = job(&nor, "alone", vec![Run { id: 0, ..runs[1].clone() }]);
    let results = run_pool(&state, &nor, &[together.clone(), alone.clone()], &dir.join("runs"), 2).unwrap();
    let (in_job, by_itself) = (&results[&together.id].runs[&1], &results[&alone.id].runs[&0]);
    eprintln!("{} run at 0.3294 ns, 0.0234 pF: {:?} in a job of three, {:?} alone", NOR, in_job, by_itself);
    assert_eq!(in_job, by_itself);
    std::fs::remove_dir_all(&dir).ok();
}

/// Probe runs at the first two kit slews. ngspice takes `vector(1)` for a scalar
/// and cannot index it, so the deck pads every vector to two values.
fn short_job(cell: &Cell, thresholds: &Thresholds, tag: &str) -> Job {
    job(cell, tag, vec![probe_run(0, cell, thresholds, cell.slews[0], cell.loads[0]), probe_run(1, cell, thresholds, cell.slews[1], cell.loads[0])])
}

#[test]
fn deck_runs_at_the_state_temperature() {
    let _one = one_at_a_time();
    let dir = scratch("temperature");
    let state = edited_state(&dir, |file| file.temperature = 40.0);
    let thresholds = thresholds(&state);
    let cell = cell(&state, INV, &dir);
    let short = short_job(&cell, &thresholds, "temperature");

    let deck = render_arc_deck(&state, &Conditions::of(&state, None, None).unwrap(), &cell, &short, &thresholds).unwrap();
    let temp: Vec<&str> = deck.lines().filter(|line| line.starts_with(".temp ")).collect();
    assert_eq!(temp.len(), 1, "{}", deck);
    assert_eq!(temp[0][".temp ".len()..].trim().parse::<f64>().unwrap(), 40.0, "{}", temp[0]);
    let parsed = run_text(&state, &dir.join("run"), &deck);
    eprintln!("{} at 40 C: deck line '{}', ngspice analysis temperatures {:?}", INV, temp[0], parsed.temperatures);
    assert!(!parsed.temperatures.is_empty());
    assert!(parsed.temperatures.iter().all(|t| *t == 40.0), "{:?}", parsed.temperatures);
    ngspice::check_temperature(&parsed, 40.0).unwrap();
    assert!(ngspice::check_temperature(&parsed, 25.0).is_err());
    assert_eq!(parsed.transients.len(), 4);
    assert_eq!(parsed.written.len(), 4);
    run_pool(&state, &cell, std::slice::from_ref(&short), &dir.join("pool"), 1).unwrap();
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn option_in_force_after_the_first_analysis() {
    let _one = one_at_a_time();
    let dir = scratch("options");
    let tight = edited_state(&dir, |file| {
        file.options.insert("reltol".to_string(), toml::Value::Float(1e-4));
    });
    let thresholds = thresholds(&tight);
    let cell = cell(&tight, INV, &dir);
    let short = short_job(&cell, &thresholds, "options");

    // the option block is printed after an op, when the deck's options are in force
    let deck = render_arc_deck(&tight, &Conditions::of(&tight, None, None).unwrap(), &cell, &short, &thresholds).unwrap();
    let control: Vec<&str> = deck.lines().skip_while(|line| *line != ".control").collect();
    let at = control.iter().position(|line| *line == "option").expect("the control block prints the options");
    assert!(control[..at].contains(&"op"), "no op before the option block in\n{}", deck);

    let parsed = run_text(&tight, &dir.join("tight"), &deck);
    eprintln!("reltol = 1e-4 in the state, ngspice prints reltol = {}", parsed.options["reltol"]);
    assert_eq!(parsed.options["reltol"].parse::<f64>().unwrap(), 1e-4);
    ngspice::check_options(&parsed.options, &tight.options).unwrap();
    run_pool(&tight, &cell, std::slice::from_ref(&short), &dir.join("pool"), 1).unwrap();

    // a misspelt option
    let misspelt = edited_state(&dir, |file| {
        file.options.insert("reltl".to_string(), toml::Value::Float(1e-4));
    });
    let error = format!("{:#}", run_pool(&misspelt, &cell, &[short], &dir.join("misspelt"), 1).unwrap_err());
    eprintln!("misspelt option: {}", error);
    assert!(error.contains("reltl"), "{}", error);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn one_run_job_runs() {
    let _one = one_at_a_time();
    let dir = scratch("one-run");
    let state = baseline();
    let inverter = cell(&state, INV, &dir);
    let one = job(&inverter, "one", vec![probe_run(0, &inverter, &thresholds(&state), inverter.slews[0], inverter.loads[0])]);
    let results = run_pool(&state, &inverter, std::slice::from_ref(&one), &dir.join("runs"), 1).unwrap_or_else(|error| panic!("{:#}", error));
    assert!(results[&one.id].values(0).unwrap()["cell_fall"] > 0.0);
    std::fs::remove_dir_all(&dir).ok();
}

/// The change that a watch from the baseline to mos_ss reports for an inv_8 delay entry,
/// against one direct run of the kit netlist in each state. Both edges are compared, so
/// a swapped edge or a change read in the wrong sense shows.
#[test]
fn mos_ss_change_of_inv_8_delays_matches_direct_runs_of_both_states() {
    let _one = one_at_a_time();
    let dir = scratch("mos-ss");
    let slow = edited_state(&dir, |file| {
        file.name = "mos_ss".to_string();
        file.corner = "mos_ss".to_string();
    });
    let mut bench_delays = BTreeMap::new();
    let mut direct = BTreeMap::new();
    for state in [baseline(), slow] {
        let inverter = cell(&state, INV, &dir.join(&state.name));
        let (slew, load) = (inverter.kit_slews[2], inverter.kit_loads[2]);
        let setup = Setup::new(state, inverter);
        let thresholds = setup.thresholds;
        let state = &setup.state;
        let point = Point::new(INV, 0, slew, load);
        let mut bench = setup.bench(&dir.join(format!("{}-bench", state.name)), 1);
        bench.ensure("watch entry", &[(point.clone(), What::Sigma(Estimator::Sensitivity))]).unwrap();
        let nominal = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap().clone();
        let edges = *bench.store.edges(&point).unwrap();
        let vdd = state.vdd;
        for (delay, rising, edge) in [("cell_fall", true, edges[0]), ("cell_rise", false, edges[1])] {
            let (input_edge, output_edge) = if rising { ("rise", "fall") } else { ("fall", "rise") };
            let (v_in, v_out) = if rising { (thresholds.input_rise, thresholds.output_fall) } else { (thresholds.input_fall, thresholds.output_rise) };
            let level = |high: bool| (if high { vdd } else { 0.0 }).to_string();
            let deck = hand_deck(
                "inv_8.sp",
                state,
                thresholds.full_ramp(slew, rising),
                load,
                edge,
                &[
                    ("a_from", level(!rising)),
                    ("a_to", level(rising)),
                    ("delay", delay.to_string()),
                    ("input_edge", input_edge.to_string()),
                    ("output_edge", output_edge.to_string()),
                    ("v_in", (v_in * vdd).to_string()),
                    ("v_out", (v_out * vdd).to_string()),
                ],
            );
            let folder = dir.join(format!("{}-{}", state.name, delay));
            let measured = run_text(state, &folder, &deck).runs[&0][delay];
            let cubic = cubic_delay(&folder, &thresholds, vdd, rising, thresholds.full_ramp(slew, rising));
            eprintln!("{} {} {}: meas {:.4} ps, cubic crossing {:.4} ps", INV, state.name, delay, measured / PS, cubic / PS);
            direct.insert((state.name.clone(), delay), cubic);
            bench_delays.insert((state.name.clone(), delay), nominal[delay]);
        }
        eprintln!("{} at {} ns, {} pF in {}", INV, slew, load, state.name);
    }

    // the diff's moved limit for delays is max(1%, 0.5 ps); mos_ss must pass it on both edges
    let tolerance = 0.02 * PS;
    for delay in ["cell_fall", "cell_rise"] {
        let bench_change = bench_delays[&("mos_ss".to_string(), delay)] - bench_delays[&("baseline".to_string(), delay)];
        let direct_change = direct[&("mos_ss".to_string(), delay)] - direct[&("baseline".to_string(), delay)];
        let before = bench_delays[&("baseline".to_string(), delay)];
        eprintln!(
            "{}: baseline {:.4} ps, mos_ss {:.4} ps, bench change {:+.4} ps, direct change {:+.4} ps",
            delay,
            before / PS,
            bench_delays[&("mos_ss".to_string(), delay)] / PS,
            bench_change / PS,
            direct_change / PS
        );
        for name in ["baseline", "mos_ss"] {
            let key = (name.to_string(), delay);
            assert!((bench_delays[&key] - direct[&key]).abs() < tolerance, "{} {}: bench {} s against direct {} s", name, delay, bench_delays[&key], direct[&key]);
        }
        assert!((bench_change - direct_change).abs() < 2.0 * tolerance);
        assert!(bench_change > (0.01 * before).max(0.5 * PS), "{} moved by only {} s", delay, bench_change);
    }
    std::fs::remove_dir_all(&dir).ok();
}
