use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use lavfwatch::cells::{build_cell, Cell, DeviceKind};
use lavfwatch::simulate::deck::render_arc_deck;
use lavfwatch::simulate::thresholds::{largest_step, rest_time, Thresholds, START};
use lavfwatch::estimate::{estimate_cell, tested_points};
use lavfwatch::kit::read_liberty_header;
use lavfwatch::simulate::ngspice;
use lavfwatch::simulate::job::{Job, JobResult, Purpose, Run};
use lavfwatch::simulate::plan::{grid_jobs, monte_carlo_jobs, probe_jobs, steps_from_probes, Steps, SAMPLES};
use lavfwatch::simulate::pool::{collect, Pool};
use lavfwatch::estimate::sample::population;
use lavfwatch::state::{State, StateFile};
use lavfwatch::units::PF;

const CELL: &str = "sg13g2_inv_8";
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

fn inverter(state: &State, dir: &Path) -> Cell {
    build_cell(state, CELL, &dir.join("cell")).unwrap()
}

fn device(cell: &Cell, kind: DeviceKind) -> usize {
    let found: Vec<usize> = (0..cell.devices.len()).filter(|&d| cell.devices[d].kind == kind).collect();
    assert_eq!(found.len(), 1, "{} should hold one {:?} device", cell.name, kind);
    found[0]
}

/// The step of the input ramp alone, as a probe run takes it.
fn input_step(slew: f64) -> f64 {
    let thresholds = thresholds(&baseline());
    largest_step(thresholds.full_ramp(slew, true).min(thresholds.full_ramp(slew, false)))
}

fn nominal(id: usize, slew: f64, load: f64, n: usize) -> Run {
    Run { id, purpose: Purpose::Nominal { slew: 0, load: 0 }, slew, load, shifts: vec![0.0; n], step: input_step(slew) }
}

fn stepped(id: usize, cell: &Cell, device: usize, slew: f64, load: f64) -> Run {
    let mut shifts = vec![0.0; cell.devices.len()];
    shifts[device] = cell.devices[device].sigma;
    Run { id, purpose: Purpose::Sensitivity { slew: 0, load: 0, device }, slew, load, shifts, step: input_step(slew) }
}

fn job(cell: &Cell, tag: &str, runs: Vec<Run>) -> Job {
    Job { id: format!("{}.arc0.{}", cell.name, tag), cell: cell.name.clone(), arc: 0, runs }
}

fn run_pool(state: &State, cell: &Cell, jobs: &[Job], dir: &Path, workers: usize) -> anyhow::Result<BTreeMap<String, JobResult>> {
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let pool = Pool { state, cells: &cells, thresholds: thresholds(state), run_dir: dir.to_path_buf(), workers };
    Ok(pool.run(jobs)?.0)
}

/// Runs one deck text in `folder` and returns the strict parse.
fn run_text(state: &State, folder: &Path, deck: &str) -> ngspice::Parsed {
    ngspice::prepare_dir(folder, state).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let (stdout, stderr, status) = ngspice::run_deck(folder, "deck.sp", state, || {}).unwrap();
    ngspice::parse(&stdout, &stderr, status).unwrap_or_else(|error| panic!("{:#} in {}", error, folder.display()))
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

fn standard_deviation(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let squares: f64 = values.iter().map(|v| (v - mean) * (v - mean)).sum();
    (squares / (values.len() as f64 - 1.0)).sqrt()
}

#[test]
fn threshold_shift_through_source_matches_psp_delvto() {
    let _one = one_at_a_time();
    let dir = scratch("delvto");
    let state = baseline();
    let thresholds = thresholds(&state);
    let cell = inverter(&state, &dir);
    let xn0 = cell.devices.iter().position(|d| d.name == "XN0").unwrap();
    assert_eq!(cell.devices[xn0].kind, DeviceKind::Nmos);
    let sigma = cell.devices[xn0].sigma;

    // 100 ps full ramp, 0.1 pF, 10 ps step
    let (slew, load) = (0.06, 0.1);
    let (rise, fall) = (thresholds.full_ramp(slew, true), thresholds.full_ramp(slew, false));
    for ramp in [rise, fall] {
        assert!((ramp - 100.0 * PS).abs() < 1e-6 * PS, "full ramp {} s", ramp);
    }
    let tmax = largest_step(rise.min(fall));
    assert!((tmax - 10.0 * PS).abs() < 1e-6 * PS, "largest step {} s", tmax);

    // through the bench's gate source
    let product = job(&cell, "source", vec![nominal(0, slew, load, cell.devices.len()), stepped(1, &cell, xn0, slew, load)]);
    let results = run_pool(&state, &cell, std::slice::from_ref(&product), &dir.join("product"), 1).unwrap();
    let runs = &results[&product.id].runs;
    let source_nominal = runs[&0]["cell_fall"];
    let through_source = runs[&1]["cell_fall"] - source_nominal;

    // through delvto in the kit netlist
    let largest_kit_load = cell.kit_loads.iter().cloned().fold(f64::MIN, f64::max);
    let rest = rest_time(rise.max(fall), load, largest_kit_load);
    let tstop = START + rise + fall + 2.0 * rest;
    let product_deck = std::fs::read_to_string(dir.join("product/jobs").join(&product.id).join("deck.sp")).unwrap();
    for (name, value) in [("run_rise", rise), ("run_fall", fall), ("run_rest", rest), ("run_load", load * PF), ("run_tmax", tmax)] {
        let line = format!("let {}[0] = {:e}", name, value);
        assert!(product_deck.lines().any(|l| l == line), "no '{}' in the product deck", line);
    }
    let options: Vec<String> = state.options.iter().map(|(key, value)| format!("{}={}", key, value)).collect();
    let template = std::fs::read_to_string("tests/cases/second_simulation/inv_8_delvto.sp").unwrap();
    let deck = fill(
        &template,
        &[
            ("corner", state.corner.clone()),
            ("temperature", state.temperature.to_string()),
            ("options", options.join(" ")),
            ("vdd", state.vdd.to_string()),
            ("start", format!("{:e}", START)),
            ("rise", format!("{:e}", rise)),
            ("fall", format!("{:e}", fall)),
            ("rest", format!("{:e}", rest)),
            ("period", format!("{:e}", 2.0 * tstop)),
            ("load", format!("{:e}", load * PF)),
            ("tmax", format!("{:e}", tmax)),
            ("tstop", format!("{:e}", tstop)),
            ("v_in_rise", (thresholds.input_rise * state.vdd).to_string()),
            ("v_out_fall", (thresholds.output_fall * state.vdd).to_string()),
            ("sigma", format!("{:e}", sigma)),
        ],
    );
    let parsed = run_text(&state, &dir.join("delvto"), &deck);
    let delvto_nominal = parsed.runs[&0]["cell_fall"];
    let through_delvto = parsed.runs[&1]["cell_fall"] - delvto_nominal;

    eprintln!(
        "{} XN0 +1 sigma ({:.3} mV) at {} ns, {} pF: cell_fall {:+.4} ps through the source, {:+.4} ps through delvto; nominal {:.4} ps and {:.4} ps",
        CELL,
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
fn monte_carlo_sigma_matches_sensitivity_on_inv_8() {
    let _one = one_at_a_time();
    let dir = scratch("monte-carlo");
    let state = baseline();
    let cell = inverter(&state, &dir);
    let n = cell.devices.len();
    let (nmos, pmos) = (device(&cell, DeviceKind::Nmos), device(&cell, DeviceKind::Pmos));
    let (slew, load) = tested_points(&cell).unwrap()[0];

    let mut runs = vec![nominal(0, slew, load, n)];
    runs.extend((0..n).map(|d| stepped(d + 1, &cell, d, slew, load)));
    let sensitivity = job(&cell, "sensitivity", runs);
    let names: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
    let population = population(&cell.name, &names, SAMPLES).unwrap();
    let steps = Steps::fixed(&cell, &[(slew, load)], input_step(slew));
    let mut jobs = monte_carlo_jobs(&cell, &[(slew, load)], &population, &steps, SAMPLES / 2).unwrap();
    assert_eq!(jobs.len(), 2);
    jobs.push(sensitivity.clone());
    let results = run_pool(&state, &cell, &jobs, &dir.join("runs"), 2).unwrap();

    for kind in ["cell_rise", "cell_fall"] {
        let runs = &results[&sensitivity.id].runs;
        let steps: Vec<f64> = (0..n).map(|d| runs[&(d + 1)][kind] - runs[&0][kind]).collect();
        let by_sensitivity = steps.iter().map(|g| g * g).sum::<f64>().sqrt();
        let samples: Vec<f64> = jobs
            .iter()
            .filter(|job| job.id != sensitivity.id)
            .flat_map(|job| results[&job.id].runs.values().map(|values| values[kind]))
            .collect();
        assert_eq!(samples.len(), SAMPLES);
        let by_monte_carlo = standard_deviation(&samples);
        eprintln!(
            "{} {} at {:.4} ns, {:.4} pF: sensitivity sigma {:.4} ps (nmos {:+.4} ps, pmos {:+.4} ps), Monte Carlo sigma {:.4} ps over {} samples",
            CELL,
            kind,
            slew,
            load,
            by_sensitivity / PS,
            steps[nmos] / PS,
            steps[pmos] / PS,
            by_monte_carlo / PS,
            SAMPLES
        );
        let bound = (0.15 * by_monte_carlo).max(0.3 * PS);
        assert!(
            (by_sensitivity - by_monte_carlo).abs() <= bound,
            "{}: sensitivity sigma {} s against Monte Carlo {} s",
            kind,
            by_sensitivity,
            by_monte_carlo
        );

        // the falling output is pulled down by the nmos, the rising one up by the pmos
        let (leading, other) = if kind == "cell_fall" { (nmos, pmos) } else { (pmos, nmos) };
        assert!(
            steps[leading].abs() > steps[other].abs(),
            "{}: {} moves it by {} s and {} by {} s",
            kind,
            cell.devices[leading].name,
            steps[leading],
            cell.devices[other].name,
            steps[other]
        );
        assert!(steps[leading] > 0.0, "{}: weakening {} must slow it", kind, cell.devices[leading].name);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn largest_step_rule_against_half_picosecond_step() {
    let _one = one_at_a_time();
    let dir = scratch("step");
    let state = baseline();
    let thresholds = thresholds(&state);
    let cell = inverter(&state, &dir);
    let (slew, load) = tested_points(&cell).unwrap()[2];
    assert_eq!((slew, load), (0.0186, 0.001));

    // the step as the product sets it, from a probe run of the point
    let probes = probe_jobs(&cell, &[(slew, load)], &thresholds, 400).unwrap();
    let probed = run_pool(&state, &cell, &probes, &dir.join("probe"), 1).unwrap();
    let step = steps_from_probes(&cell, &probes, &probed, &thresholds).unwrap().get(&cell, 0, slew, load).unwrap();

    // nominal and each device stepped, at the rule's step and at 0.5 ps
    let mut runs = vec![nominal(0, slew, load, cell.devices.len())];
    runs.extend((0..cell.devices.len()).map(|d| stepped(d + 1, &cell, d, slew, load)));
    for run in runs.iter_mut() {
        run.step = step;
    }
    let product = job(&cell, "step", runs);
    let results = run_pool(&state, &cell, std::slice::from_ref(&product), &dir.join("product"), 1).unwrap();
    let coarse = &results[&product.id];

    let rendered = render_arc_deck(&state, &cell, &product, &thresholds).unwrap();
    let written = std::fs::read_to_string(dir.join("product/jobs").join(&product.id).join("deck.sp")).unwrap();
    assert_eq!(rendered, written);
    let mut fine_deck = rendered.clone();
    for run in &product.runs {
        let rule_line = format!("let run_tmax[{}] = {:e}", run.id, step);
        assert_eq!(rendered.matches(&rule_line).count(), 1, "no '{}' in\n{}", rule_line, rendered);
        fine_deck = fine_deck.replace(&rule_line, &format!("let run_tmax[{}] = 0.5e-12", run.id));
    }
    let parsed = run_text(&state, &dir.join("fine"), &fine_deck);
    let fine = collect(&product, &parsed.runs, state.vdd, true, thresholds.slew_derate).unwrap();

    for run in &product.runs {
        let label = match run.purpose {
            Purpose::Sensitivity { device, .. } => format!("{} stepped", cell.devices[device].name),
            _ => "nominal".to_string(),
        };
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let (at_rule, at_fine) = (coarse.runs[&run.id][kind], fine.runs[&run.id][kind]);
            let difference = at_rule - at_fine;
            eprintln!(
                "{} {} {} at {} ns, {} pF: {:.4} ps at the {:.2} ps step, {:.4} ps at 0.5 ps, difference {:+.4} ps",
                CELL,
                label,
                kind,
                slew,
                load,
                at_rule / PS,
                step / PS,
                at_fine / PS,
                difference / PS
            );
            assert!(difference.abs() < 0.3 * PS, "{} {} moves by {} s between the steps", label, kind, difference);
        }
    }
    std::fs::remove_dir_all(&dir).ok();
}

/// Grid and Monte Carlo jobs of the cell as the product plans them, run and estimated.
fn estimate_small_grid(state: &State, cell: &Cell, dir: &Path) -> anyhow::Result<()> {
    let names: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
    let population = population(&cell.name, &names, SAMPLES)?;
    let points = tested_points(cell)?;
    let steps = Steps::fixed(cell, &points, 10e-12);
    let mut jobs = grid_jobs(cell, &steps, 400)?;
    jobs.extend(monte_carlo_jobs(cell, &points, &population, &steps, 400)?);
    let results = run_pool(state, cell, &jobs, dir, 2)?;
    estimate_cell(cell, &jobs, &results, state.vdd)?;
    Ok(())
}

#[test]
fn dead_shift_sources_fail_the_zero_sigma_rule() {
    let _one = one_at_a_time();
    let dir = scratch("dead");
    let state = baseline();
    let mut cell = inverter(&state, &dir);

    // 2 by 2 grid holding the middle kit slew, where the pin capacitance is taken
    let middle = (cell.kit_slews.len() - 1) / 2;
    cell.slews = vec![cell.kit_slews[0], cell.kit_slews[middle]];
    cell.loads = cell.kit_loads[..2].to_vec();
    cell.sigma_slews = cell.slews.clone();
    cell.sigma_loads = cell.loads.clone();

    // the same grid with live sources estimates
    estimate_small_grid(&state, &cell, &dir.join("live")).unwrap();

    // kit subcircuit, each shift source driving a node of its own
    let mut netlist = String::new();
    for line in cell.netlist.lines() {
        if line.trim().eq_ignore_ascii_case(".ends") {
            for device in &cell.devices {
                netlist.push_str(&format!("VSH_{0} dead_{0} VSS dc 0\n", device.name));
            }
        }
        netlist.push_str(line);
        netlist.push('\n');
    }
    assert_eq!(netlist.matches("VSH_").count(), cell.devices.len());
    assert!(!netlist.contains("g_X"), "{}", netlist);
    cell.bench_netlist = netlist;

    let error = format!("{:#}", estimate_small_grid(&state, &cell, &dir.join("dead")).unwrap_err());
    eprintln!("{} with dead shift sources: {}", CELL, error);
    assert!(error.contains("exactly zero"), "{}", error);
    std::fs::remove_dir_all(&dir).ok();
}

/// Nominal runs at the first two grid slews. ngspice takes `vector(1)` for a scalar
/// and cannot index it, so a one-run deck fails (see one_run_job_runs) and these
/// jobs hold two runs.
fn short_job(cell: &Cell, tag: &str) -> Job {
    let n = cell.devices.len();
    job(cell, tag, vec![nominal(0, cell.slews[0], cell.loads[0], n), nominal(1, cell.slews[1], cell.loads[0], n)])
}

#[test]
fn deck_runs_at_the_state_temperature() {
    let _one = one_at_a_time();
    let dir = scratch("temperature");
    let state = edited_state(&dir, |file| file.temperature = 40.0);
    let thresholds = thresholds(&state);
    let cell = inverter(&state, &dir);
    let short = short_job(&cell, "temperature");

    let deck = render_arc_deck(&state, &cell, &short, &thresholds).unwrap();
    let temp: Vec<&str> = deck.lines().filter(|line| line.starts_with(".temp ")).collect();
    assert_eq!(temp.len(), 1, "{}", deck);
    assert_eq!(temp[0][".temp ".len()..].trim().parse::<f64>().unwrap(), 40.0, "{}", temp[0]);
    let parsed = run_text(&state, &dir.join("run"), &deck);
    eprintln!("{} at 40 C: deck line '{}', ngspice analysis temperatures {:?}", CELL, temp[0], parsed.temperatures);
    assert!(!parsed.temperatures.is_empty());
    assert!(parsed.temperatures.iter().all(|t| *t == 40.0), "{:?}", parsed.temperatures);
    ngspice::check_temperature(&parsed, 40.0).unwrap();
    assert!(ngspice::check_temperature(&parsed, 25.0).is_err());
    collect(&short, &parsed.runs, state.vdd, true, thresholds.slew_derate).unwrap();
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
    let cell = inverter(&tight, &dir);
    let short = short_job(&cell, "options");

    // the option block is printed after an op, when the deck's options are in force
    let deck = render_arc_deck(&tight, &cell, &short, &thresholds).unwrap();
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
    let cell = inverter(&state, &dir);
    let one = job(&cell, "one", vec![nominal(0, cell.slews[0], cell.loads[0], cell.devices.len())]);
    let results = run_pool(&state, &cell, std::slice::from_ref(&one), &dir.join("runs"), 1).unwrap_or_else(|error| panic!("{:#}", error));
    assert!(results[&one.id].runs[&0]["cell_fall"] > 0.0);
    std::fs::remove_dir_all(&dir).ok();
}
