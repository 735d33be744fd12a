use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lavfwatch::cells::{build_cell, Cell};
use lavfwatch::estimate::sample::population;
use lavfwatch::estimate::{global_sensitivity, nominal, KINDS};
use lavfwatch::kit::corner_step::stepped_section;
use lavfwatch::kit::read_liberty_header;
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::job::{Global, CORNER_STEP};
use lavfwatch::simulate::plan::{Planner, Point, What, SAMPLES};
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::Thresholds;
use lavfwatch::state::{State, StateFile};

const NOR: &str = "sg13g2_nor2_2";

/// A full run moves each condition this far, in the sensitivity's unit: 0.1 V is ten
/// steps of 10 mV, 75 C is 50 K above 25 C, and mos_ss is c = 1.
const FULL_MOVES: [(Global, f64); 3] = [(Global::Supply, 10.0), (Global::Temperature, 50.0), (Global::Corner, 1.0)];

/// The linear prediction may miss the full run by a third of the full run's change.
/// A sensitivity twice too large misses by the whole change, one half too small by
/// half of it, and one of the wrong sign by twice it.
const SHARE: f64 = 1.0 / 3.0;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-global-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The baseline state file with one change, resolved as if it were read from `dir`.
fn state_with(dir: &Path, change: impl FnOnce(&mut StateFile)) -> State {
    let text = std::fs::read_to_string("states/baseline.toml").unwrap();
    let mut file: StateFile = toml::from_str(&text).unwrap();
    change(&mut file);
    State::resolve(file, &dir.join("state.toml")).unwrap()
}

/// Nominal values of one point in ns, in KINDS order, and with `globals` the
/// sensitivities there, simulated by the bench under `state`.
fn simulate(state: &State, cell: &Cell, point: &Point, dir: &Path, globals: bool) -> ([f64; 4], Vec<[f64; 4]>) {
    let thresholds = Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap();
    let names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
    let populations = BTreeMap::from([(cell.name.clone(), population(&cell.name, &names, SAMPLES).unwrap())]);
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let corner_text = std::fs::read_to_string(state.models_dir().join("cornerMOSlv.lib")).unwrap();
    let corner_step = stepped_section(&corner_text, &state.corner, CORNER_STEP).unwrap().text;
    let mut bench = Bench::new(
        Pool { state, cells: &cells, thresholds, run_dir: dir.to_path_buf(), workers: 2, cache: None, corner_step: Some(&corner_step) },
        Planner::new(&cells, &populations, thresholds, 400, 2),
    );
    let needs: Vec<(Point, What)> = if globals {
        Global::ALL.into_iter().map(|global| (point.clone(), What::Global(global))).collect()
    } else {
        vec![(point.clone(), What::Nominal)]
    };
    bench.ensure("second source", &needs).unwrap();
    let sensitivities = if globals {
        Global::ALL.into_iter().map(|global| global_sensitivity(&bench.store, cell, point, global, state.vdd).unwrap()).collect()
    } else {
        Vec::new()
    };
    (nominal(&bench.store, cell, point).unwrap(), sensitivities)
}

/// Each global sensitivity of sg13g2_nor2_2 A->Y at one entry, 0.4112 ns and 0.076829
/// pF (both kit index values), against a full nominal run at vdd + 0.1 V, at 75 C and
/// at mos_ss: the full run's change and the sensitivity times the move agree within a
/// third of the change, for every delay and transition.
#[test]
fn global_sensitivities_of_nor2_2_against_full_runs() {
    let dir = scratch("nor2_2");
    let base = State::load(Path::new("states/baseline.toml")).unwrap();
    let cell = build_cell(&base, NOR, &dir.join("cell")).unwrap();
    assert_eq!((cell.arcs[0].input.as_str(), cell.arcs[0].side.as_slice()), ("A", [("B".to_string(), false)].as_slice()));
    let point = Point::new(NOR, 0, 0.4112, 0.076829);
    let (nominal_ns, sensitivities) = simulate(&base, &cell, &point, &dir.join("base"), true);

    let mut misses = Vec::new();
    for ((global, moved), sensitivity) in FULL_MOVES.into_iter().zip(&sensitivities) {
        let full = match global {
            Global::Supply => state_with(&dir, |file| file.vdd = 1.3),
            Global::Temperature => state_with(&dir, |file| file.temperature = 75.0),
            Global::Corner => state_with(&dir, |file| file.corner = "mos_ss".into()),
        };
        let (full_ns, _) = simulate(&full, &cell, &point, &dir.join(global.name()), false);
        for (k, kind) in KINDS.iter().enumerate() {
            let change = (full_ns[k] - nominal_ns[k]) * 1e3;
            let predicted = sensitivity[k] * moved;
            let error = predicted - change;
            eprintln!("{} {}: full run {:+.3} ps, predicted {:+.3} ps, error {:+.3} ps ({:+.1}%)", global.name(), kind, change, predicted, error, error / change * 100.0);
            if !(error.abs() <= SHARE * change.abs()) {
                misses.push(format!("{} {}: predicted {:+.3} ps against {:+.3} ps", global.name(), kind, predicted, change));
            }
        }
    }
    std::fs::remove_dir_all(&dir).ok();
    assert!(misses.is_empty(), "{}", misses.join("; "));
}

/// The supply and temperature steps of the same entry against full runs of a state at
/// the stepped conditions themselves, 1.224 V and 30 C: the same deck reached two ways.
/// The nominal value plus the sensitivity times its step must give the full run's value
/// within 0.01 ps; only the full run's own probe differs.
#[test]
fn stepped_runs_match_full_runs_at_the_stepped_conditions() {
    let dir = scratch("stepped");
    let base = State::load(Path::new("states/baseline.toml")).unwrap();
    let cell = build_cell(&base, NOR, &dir.join("cell")).unwrap();
    let point = Point::new(NOR, 0, 0.4112, 0.076829);
    let (nominal_ns, sensitivities) = simulate(&base, &cell, &point, &dir.join("base"), true);

    let mut misses = Vec::new();
    for (index, global) in [(0, Global::Supply), (1, Global::Temperature)] {
        assert_eq!(Global::ALL[index], global);
        let full = match global {
            Global::Supply => state_with(&dir, |file| file.vdd = 1.224),
            _ => state_with(&dir, |file| file.temperature = 30.0),
        };
        let (full_ns, _) = simulate(&full, &cell, &point, &dir.join(global.name()), false);
        for (k, kind) in KINDS.iter().enumerate() {
            let stepped = nominal_ns[k] * 1e3 + sensitivities[index][k] * global.step(base.vdd);
            let error = stepped - full_ns[k] * 1e3;
            eprintln!("{} {}: stepped {:.4} ps, full run {:.4} ps, error {:+.4} ps", global.name(), kind, stepped, full_ns[k] * 1e3, error);
            if !(error.abs() <= 0.01) {
                misses.push(format!("{} {}: {:+.4} ps", global.name(), kind, error));
            }
        }
    }
    std::fs::remove_dir_all(&dir).ok();
    assert!(misses.is_empty(), "{}", misses.join("; "));
}
