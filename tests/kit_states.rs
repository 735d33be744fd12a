use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

use lavfwatch::cells::build_cell;
use lavfwatch::kit::fingerprint::{edit_reaches_simulator, fingerprint, reference};
use lavfwatch::kit::read_liberty_header;
use lavfwatch::kit::tree::prepare_kit;
use lavfwatch::simulate::job::{Job, Purpose, Run, BOTH};
use lavfwatch::simulate::ngspice;
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::{probe_edge, Thresholds};
use lavfwatch::state::{Edit, State};

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

const VFBO: &str = "+ vfbo          = '-0.94312*sg13g2_lv_nmos_vfbo'             vfbl          =  0.013965                    vfbw          = -0.027122";
const DATE: &str = "* Date:                                 10.03.2020";

/// Holds the tests of this file to one at a time, so that no more than one ngspice
/// process of theirs runs at once.
static NGSPICE: Mutex<()> = Mutex::new(());

fn one_at_a_time() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|error| error.into_inner())
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-kit-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn baseline() -> State {
    State::load(Path::new("states/baseline.toml")).unwrap()
}

/// The baseline state under another name with one edit of sg13g2_moslv_parm.lib,
/// prepared in `build`.
fn edited(name: &str, line: &str, replacement: &str, matches: usize, build: &Path) -> State {
    let mut state = baseline();
    state.name = name.to_string();
    state.edits = vec![Edit { file: "sg13g2_moslv_parm.lib".into(), line: line.into(), replacement: replacement.into(), matches }];
    prepare_kit(&state, build).unwrap_or_else(|error| panic!("{:#}", error))
}

/// One nominal run of sg13g2_inv_8 at its first kit slew and load, through the bench's pool.
fn inv_8_fall_delay(state: &State, dir: &Path) -> f64 {
    let cell = build_cell(state, "sg13g2_inv_8", &dir.join("cell")).unwrap();
    let thresholds = Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap();
    let (slew, load) = (cell.slews[0], cell.loads[0]);
    let largest = *cell.kit_loads.last().unwrap();
    let edge = |rising| probe_edge(thresholds.full_ramp(slew, rising), load, largest);
    let run = Run { id: 0, purpose: Purpose::Nominal { half_step: false }, slew, load, shifts: vec![0.0; cell.devices.len()], edges: [edge(true), edge(false)], transients: BOTH };
    let job = Job { id: "sg13g2_inv_8.arc0.one".into(), cell: cell.name.clone(), arc: 0, runs: vec![run] };
    let cells = BTreeMap::from([(cell.name.clone(), cell)]);
    let pool = Pool { state, cells: &cells, thresholds, run_dir: dir.join("runs"), workers: 1, cache: None, corner_step: None };
    let (results, _) = pool.run(std::slice::from_ref(&job), "").unwrap_or_else(|error| panic!("{:#}", error));
    let delay = results[&job.id].values(0).unwrap()["cell_fall"];
    eprintln!("sg13g2_inv_8 cell_fall at {} ns, {} pF under {}: {:.4} ps", slew, load, state.pdk_root.display(), delay / PS);
    delay
}

#[test]
fn nmos_vfbo_edit_moves_the_inv_8_fall_delay() {
    let _one = one_at_a_time();
    let dir = scratch("vfbo");
    let before = inv_8_fall_delay(&baseline(), &dir.join("baseline"));

    // the line is the same in the psp and psp_rf cards, and the bench uses psp
    let state = edited("vfbo", VFBO, &VFBO.replace("-0.94312", "-0.89312"), 2, &dir.join("build"));
    assert_eq!(state.pdk_root, dir.join("build/kits/vfbo"));
    let after = inv_8_fall_delay(&state, &dir.join("edited"));
    eprintln!("nmos vfbo -0.94312 to -0.89312 moved cell_fall by {:+.4} ps", (after - before) / PS);
    assert!((after - before).abs() > 1.0 * PS, "the edit moved cell_fall by {} s only", after - before);

    // the edit stays out of the installed kit
    let installed = std::fs::read_to_string(baseline().models_dir().join("sg13g2_moslv_parm.lib")).unwrap();
    assert_eq!(installed.lines().filter(|line| *line == VFBO).count(), 2);
    std::fs::remove_dir_all(&dir).ok();
}

/// Runs a hand deck of tests/cases/fingerprint/ in `dir` with the state's corner,
/// temperature, options and supply.
fn hand_run(state: &State, file: &str, dir: &Path) -> ngspice::RunValues {
    let options: Vec<String> = state.options.iter().map(|(key, value)| format!("{}={}", key, value)).collect();
    let deck = std::fs::read_to_string(format!("tests/cases/fingerprint/{}", file))
        .unwrap()
        .replace("{corner}", &state.corner)
        .replace("{temperature}", &state.temperature.to_string())
        .replace("{options}", &options.join(" "))
        .replace("{half}", &(state.vdd / 2.0).to_string())
        .replace("{vdd}", &state.vdd.to_string());
    assert!(!deck.contains('{'), "a value is left unfilled in\n{}", deck);
    ngspice::prepare_dir(dir, state).unwrap();
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let (stdout, stderr, status) = ngspice::run_deck(dir, "deck.sp", state, || {}).unwrap();
    let parsed = ngspice::parse(&stdout, &stderr, status).unwrap_or_else(|error| panic!("{:#} in {}", error, dir.display()));
    parsed.runs[&0].clone()
}

fn within(name: &str, value: f64, low: f64, high: f64) {
    assert!(value > low && value < high, "{} = {:e} lies outside ({:e}, {:e})", name, value, low, high);
}

#[test]
fn reference_figures_of_the_installed_kit_at_mos_tt() {
    let _one = one_at_a_time();
    let dir = scratch("reference");
    let state = baseline();
    let print = fingerprint(&state, &dir.join("fingerprint")).unwrap_or_else(|error| panic!("{:#}", error));
    let figures = &print.reference;
    eprintln!("{:#?}", figures);

    // gate capacitance by hand from the model cards: C_ox = 3.9 * 8.854e-12 F/m / toxo,
    // 15.41 fF/um2 for the nmos (toxo 2.2404 nm) and 17.52 fF/um2 for the pmos (toxo
    // 1.9704 nm). Each overlap is lov long (29.42 nm nmos, 25.25 nm pmos, equal to lap),
    // so channel and overlaps together span the drawn 0.13 um.
    let oxide = |toxo: f64| 3.9 * 8.854e-12 / toxo;
    let (nmos_oxide, pmos_oxide) = (oxide(2.2404e-9), oxide(1.9704e-9));
    let (width, length) = (1e-6, 0.13e-6);
    let (nmos_lov, pmos_lov) = (29.423e-9, 25.254e-9);
    let nmos_drawn = nmos_oxide * width * length;
    let pmos_drawn = pmos_oxide * width * length;
    let nmos_overlaps = 2.0 * nmos_oxide * width * nmos_lov;
    let pmos_overlaps = 2.0 * pmos_oxide * width * pmos_lov;
    assert!((nmos_drawn - 2.004 * FF).abs() < 0.002 * FF && (pmos_drawn - 2.278 * FF).abs() < 0.002 * FF);

    // in inversion every part of the drawn gate couples, through an oxide that reads
    // thicker by poly depletion and the charge centroid, so the value lies a little
    // below C_ox * W * L
    within("nmos_gate_capacitance_on_f", figures.nmos_gate_capacitance_on_f, 0.6 * nmos_drawn, 1.2 * nmos_drawn);
    within("pmos_gate_capacitance_on_f", figures.pmos_gate_capacitance_on_f, 0.6 * pmos_drawn, 1.2 * pmos_drawn);

    // at Vgs = 0 the overlaps couple fully and the depleted channel adds less than half
    // its oxide capacitance
    within("nmos_gate_capacitance_off_f", figures.nmos_gate_capacitance_off_f, nmos_overlaps, nmos_overlaps + 0.5 * (nmos_drawn - nmos_overlaps));
    within("pmos_gate_capacitance_off_f", figures.pmos_gate_capacitance_off_f, pmos_overlaps, pmos_overlaps + 0.5 * (pmos_drawn - pmos_overlaps));

    // drain currents against a second simulation: the kit's psp model cards placed
    // directly, without the sg13_lv_nmos and sg13_lv_pmos subcircuits
    let direct = hand_run(&state, "drain_current.sp", &dir.join("drain_current"));
    eprintln!("direct model cards: {:?}", direct);
    for (name, value) in [("nmos_drain_current_a", figures.nmos_drain_current_a), ("pmos_drain_current_a", figures.pmos_drain_current_a)] {
        within(name, value, 0.99 * direct[name], 1.01 * direct[name]);
    }

    // inverter delays against a second simulation: the kit's sg13g2_inv_1 without the
    // bench's shift sources, both edges in one transient
    let direct = hand_run(&state, "inv_1.sp", &dir.join("inv_1"));
    eprintln!("kit inverter, one transient: {:?}", direct);
    for (name, value) in [("inv_1_rise_delay_s", figures.inv_1_rise_delay_s), ("inv_1_fall_delay_s", figures.inv_1_fall_delay_s)] {
        within(name, value, direct[name] - 0.2 * PS, direct[name] + 0.2 * PS);
    }

    // files
    let loaded: Vec<&str> = print.files.iter().filter(|(_, record)| record.loaded).map(|(name, _)| name.as_str()).collect();
    assert_eq!(
        loaded,
        [
            "libs.tech/ngspice/.spiceinit",
            "libs.tech/ngspice/models/cornerMOSlv.lib",
            "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
            "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
            "libs.tech/ngspice/osdi/mosvar.osdi",
            "libs.tech/ngspice/osdi/psp103.osdi",
            "libs.tech/ngspice/osdi/psp103_nqs.osdi",
            "libs.tech/ngspice/osdi/r3_cmc.osdi",
        ]
    );
    assert!(!print.files["libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"].loaded);
    let models = print.files.keys().filter(|name| name.starts_with("libs.tech/ngspice/models/")).count();
    assert_eq!(models, std::fs::read_dir(state.models_dir()).unwrap().count());
    assert!(print.files.values().all(|record| record.sha256.len() == 64 && record.sha256.chars().all(|c| c.is_ascii_hexdigit())));
    assert!(print.ngspice.starts_with("ngspice-"), "{}", print.ngspice);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn edit_reaches_simulator_through_loaded_files_only() {
    let _one = one_at_a_time();
    let dir = scratch("reaches");
    let state = baseline();
    for (file, reaches) in [
        ("sg13g2_moslv_parm.lib", true),
        ("libs.tech/ngspice/models/cornerMOSlv.lib", true),
        ("sg13g2_moslv_mismatch.lib", false),
        ("sg13g2_moslv_stat.lib", false),
    ] {
        let answer = edit_reaches_simulator(&state, file, &dir.join(file.replace('/', "_"))).unwrap_or_else(|error| panic!("{}: {:#}", file, error));
        eprintln!("{} at {}: reaches ngspice {}", file, state.corner, answer);
        assert_eq!(answer, reaches, "{}", file);
    }
    assert!(edit_reaches_simulator(&state, "libs.tech/ngspice/.spiceinit", &dir.join("spiceinit")).is_err());
    assert!(edit_reaches_simulator(&state, "no_such_file.lib", &dir.join("missing")).is_err());
    let untouched = std::fs::read_to_string(state.models_dir().join("sg13g2_moslv_parm.lib")).unwrap();
    assert!(!untouched.contains("lavfwatch"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn comment_only_change_leaves_the_reference_bit_identical() {
    let _one = one_at_a_time();
    let dir = scratch("comment");
    let state = baseline();
    let commented = edited("comment", DATE, "* Date:                                 10.03.2020, comment changed", 2, &dir.join("build"));
    let before = reference(&state, &dir.join("installed")).unwrap_or_else(|error| panic!("{:#}", error));
    let after = reference(&commented, &dir.join("commented")).unwrap_or_else(|error| panic!("{:#}", error));
    assert_eq!(before, after);

    // the hash of the loaded file moved
    let parm = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib";
    let (old, new) = (lavfwatch::kit::fingerprint::file_records(&state).unwrap(), lavfwatch::kit::fingerprint::file_records(&commented).unwrap());
    assert!(old[parm].loaded && new[parm].loaded);
    assert_ne!(old[parm].sha256, new[parm].sha256);
    let moved: Vec<&String> = old.keys().filter(|name| old[*name] != new[*name]).collect();
    assert_eq!(moved, [parm]);
    std::fs::remove_dir_all(&dir).ok();
}

/// A run folder's record of `state` with no cells, so that the diff judges the states'
/// differences and its stop rule alone.
fn bare_run(state: &State, dir: &Path) -> lavfwatch::diff::Run {
    let mismatch = lavfwatch::kit::read_mismatch(&state.models_dir()).unwrap();
    let print = fingerprint(state, &dir.join(&state.name)).unwrap_or_else(|error| panic!("{:#}", error));
    let print: lavfwatch::diff::Fingerprint = serde_json::from_value(serde_json::to_value(&print).unwrap()).unwrap();
    let check = lavfwatch::characterize::CheckReport {
        state: state.name.clone(),
        corner: state.liberty_corner.clone(),
        estimator: "sensitivity".into(),
        cells: Vec::new(),
        written: Vec::new(),
        left_out: Vec::new(),
        paths: Vec::new(),
        mapping: None,
    };
    let record = lavfwatch::diff::StateRecord { state: state.clone(), mismatch, ngspice: print.ngspice.clone(), fingerprint: print };
    lavfwatch::diff::Run { folder: dir.join(&state.name), record, cells: BTreeMap::new(), check, grids: BTreeMap::new(), written: BTreeMap::new() }
}

/// The review's case of an edit that moves nothing: a comment changed in a loaded
/// model file gives a normal diff, because the probe finds that ngspice reads the file
/// in the after state's tree, and a comment changed in the mismatch file, which mos_tt
/// does not load, is listed as not loaded and asks no probe.
#[test]
fn comment_only_edit_gives_a_normal_diff_through_the_probe() {
    let _one = one_at_a_time();
    let dir = scratch("comment-diff");
    let before = bare_run(&baseline(), &dir);
    let loaded = edited("comment", DATE, "* Date:                                 10.03.2020, comment changed", 2, &dir.join("build"));
    let after = bare_run(&loaded, &dir);
    let probe = dir.join("probe");
    let reaches = |file: &str| {
        let _ = std::fs::remove_dir_all(&probe);
        edit_reaches_simulator(&after.record.state, file, &probe)
    };
    let diff = lavfwatch::diff::compare(&before, &after, reaches).unwrap_or_else(|error| panic!("{:#}", error));
    assert!(!diff.anything_moved());
    let asked: Vec<(&str, bool)> = diff.states.reach.iter().map(|test| (test.file.as_str(), test.reached)).collect();
    assert_eq!(asked, [("libs.tech/ngspice/models/sg13g2_moslv_parm.lib", true)]);

    let mut unloaded = baseline();
    unloaded.name = "mismatch_comment".to_string();
    let text = std::fs::read_to_string(unloaded.models_dir().join("sg13g2_moslv_mismatch.lib")).unwrap();
    let first_comment = text.lines().find(|l| l.starts_with('*') && !l.trim_end().is_empty()).unwrap().trim_end().to_string();
    let matches = text.lines().filter(|l| l.trim_end() == first_comment).count();
    unloaded.edits = vec![Edit { file: "sg13g2_moslv_mismatch.lib".into(), line: first_comment.clone(), replacement: format!("{} changed", first_comment), matches }];
    let unloaded = prepare_kit(&unloaded, &dir.join("build")).unwrap_or_else(|error| panic!("{:#}", error));
    let after = bare_run(&unloaded, &dir);
    let diff = lavfwatch::diff::compare(&before, &after, |file: &str| -> anyhow::Result<bool> { panic!("{} should not be probed", file) }).unwrap();
    assert!(!diff.anything_moved());
    assert!(diff.states.reach.is_empty());
    let changed: Vec<(&str, bool)> = diff.states.files.iter().filter(|file| file.content_changed).map(|file| (file.path.as_str(), file.loaded)).collect();
    assert_eq!(changed, [("libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", false)]);
    std::fs::remove_dir_all(&dir).ok();
}
