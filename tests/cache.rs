use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lavfwatch::cells::{build_cell, Cell};
use lavfwatch::kit::fingerprint::{fingerprint, Fingerprint};
use lavfwatch::estimate::sample::population;
use lavfwatch::kit::read_liberty_header;
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::cache::Cache;
use lavfwatch::simulate::job::Purpose;
use lavfwatch::simulate::plan::{Planner, Point, What, SAMPLES};
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::Thresholds;
use lavfwatch::state::{State, StateFile};

const INV: &str = "sg13g2_inv_8";

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-cache-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

struct Setup {
    state: State,
    thresholds: Thresholds,
    cells: BTreeMap<String, Cell>,
    populations: BTreeMap<String, Vec<Vec<f64>>>,
}

impl Setup {
    fn new(state: State, dir: &Path) -> Setup {
        let cell = build_cell(&state, INV, &dir.join("cell")).unwrap();
        let names: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
        let populations = BTreeMap::from([(cell.name.clone(), population(&cell.name, &names, SAMPLES).unwrap())]);
        let thresholds = Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap();
        Setup { state, thresholds, cells: BTreeMap::from([(cell.name.clone(), cell)]), populations }
    }

    fn bench<'a>(&'a self, dir: &Path, cache: &'a Cache, workers: usize, max_runs: usize) -> Bench<'a> {
        Bench::new(
            Pool { state: &self.state, cells: &self.cells, thresholds: self.thresholds, run_dir: dir.to_path_buf(), workers, cache: Some(cache) },
            Planner { cells: &self.cells, populations: &self.populations, thresholds: self.thresholds, max_runs, workers },
        )
    }

    fn points(&self, count: usize) -> Vec<Point> {
        let cell = &self.cells[INV];
        (1..=count).map(|k| Point::new(INV, 0, cell.kit_slews[k], cell.kit_loads[k])).collect()
    }
}

fn fingerprint_of(state: &State, dir: &Path) -> Fingerprint {
    fingerprint(state, &dir.join("fingerprint")).unwrap()
}

fn sensitivity(points: &[Point]) -> Vec<(Point, What)> {
    points.iter().map(|point| (point.clone(), What::Sensitivity)).collect()
}

fn simulated(bench: &Bench) -> usize {
    bench.store.transients.values().sum::<usize>() / 2
}

fn purposes(devices: usize) -> Vec<Purpose> {
    std::iter::once(Purpose::Nominal { half_step: false }).chain((0..devices).map(|device| Purpose::Sensitivity { device, half_step: false })).collect()
}

/// Every value of every run of `points`, for a bit-for-bit comparison.
fn values(bench: &Bench, points: &[Point], devices: usize) -> Vec<(usize, Vec<(String, u64)>)> {
    let mut all = Vec::new();
    for (index, point) in points.iter().enumerate() {
        for purpose in purposes(devices) {
            let values = bench.store.values(point, purpose).unwrap();
            all.push((index, values.iter().map(|(name, value)| (name.clone(), value.to_bits())).collect()));
        }
    }
    all
}

/// A run answered by the cache is not simulated again, a rerun with more points
/// simulates only the new ones, and a run split into other jobs on one worker with
/// the cache ignored gives the same values bit for bit.
#[test]
fn a_rerun_simulates_only_the_runs_without_a_result() {
    let dir = scratch("rerun");
    let setup = Setup::new(State::load(Path::new("states/baseline.toml")).unwrap(), &dir);
    let devices = setup.cells[INV].devices.len();
    let per_point = 1 + devices + 1;
    let cache = Cache::open(&dir.join("build"), &setup.state, &fingerprint_of(&setup.state, &dir), true).unwrap();
    let two = setup.points(2);
    let three = setup.points(3);

    let mut first = setup.bench(&dir.join("first"), &cache, 2, 400);
    first.ensure("first", &sensitivity(&two)).unwrap();
    assert_eq!(simulated(&first), 2 * per_point);
    assert_eq!(first.cached, 0);

    let mut again = setup.bench(&dir.join("again"), &cache, 2, 400);
    again.ensure("again", &sensitivity(&two)).unwrap();
    assert_eq!(simulated(&again), 0);
    assert_eq!(again.cached, 2 * per_point);
    assert_eq!(values(&again, &two, devices), values(&first, &two, devices));

    let mut more = setup.bench(&dir.join("more"), &cache, 2, 400);
    more.ensure("more", &sensitivity(&three)).unwrap();
    assert_eq!(simulated(&more), per_point);
    assert_eq!(more.cached, 2 * per_point);

    let fresh = Cache::open(&dir.join("build"), &setup.state, &fingerprint_of(&setup.state, &dir), false).unwrap();
    let mut split = setup.bench(&dir.join("split"), &fresh, 1, 3);
    split.ensure("split", &sensitivity(&three)).unwrap();
    assert_eq!(simulated(&split), 3 * per_point);
    assert_eq!(values(&split, &three, devices), values(&more, &three, devices));
    std::fs::remove_dir_all(&dir).ok();
}

/// A kit tree whose models folder is a real copy and whose other entries link to the
/// installed kit, as a regression state's tree is built.
fn scratch_kit(installed: &Path, root: &Path) {
    let copy = |from: &Path, to: &Path, keep: &str| {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            if entry.file_name() != keep {
                std::os::unix::fs::symlink(entry.path(), to.join(entry.file_name())).unwrap();
            }
        }
    };
    let kit = installed.join("ihp-sg13g2");
    let tree = root.join("ihp-sg13g2");
    copy(&kit, &tree, "libs.tech");
    copy(&kit.join("libs.tech"), &tree.join("libs.tech"), "ngspice");
    copy(&kit.join("libs.tech/ngspice"), &tree.join("libs.tech/ngspice"), "models");
    let models = tree.join("libs.tech/ngspice/models");
    std::fs::create_dir_all(&models).unwrap();
    for entry in std::fs::read_dir(kit.join("libs.tech/ngspice/models")).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), models.join(entry.file_name())).unwrap();
    }
}

/// The review's case: a `.param` of the corner section in cornerMOSlv.lib edited in
/// place, with PDK_ROOT and every deck unchanged, must be simulated again and not be
/// answered from the cache.
#[test]
fn edited_corner_parameter_is_simulated_again() {
    let dir = scratch("corner");
    let installed = State::load(Path::new("states/baseline.toml")).unwrap().pdk_root;
    let root = dir.join("kit");
    scratch_kit(&installed, &root);
    let text = std::fs::read_to_string("states/baseline.toml").unwrap();
    let mut file: StateFile = toml::from_str(&text).unwrap();
    file.pdk_root = root.display().to_string();
    let state = State::resolve(file, &dir.join("state.toml")).unwrap();
    let setup = Setup::new(state, &dir);
    let point = setup.points(1);

    let cache = Cache::open(&dir.join("build"), &setup.state, &fingerprint_of(&setup.state, &dir), true).unwrap();
    let mut before = setup.bench(&dir.join("before"), &cache, 2, 400);
    before.ensure("before", &sensitivity(&point)).unwrap();
    assert!(simulated(&before) > 0);

    // the nmos flat-band factor of mos_tt, the first of its kind in the file
    let corner = root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let text = std::fs::read_to_string(&corner).unwrap();
    let section = text.find(".LIB mos_tt\n").expect("mos_tt section");
    let line = ".param sg13g2_lv_nmos_vfbo   = 1.0\n";
    let at = section + text[section..].find(line).expect("nmos vfbo line in mos_tt");
    let edited = format!("{}{}{}", &text[..at], ".param sg13g2_lv_nmos_vfbo   = 1.02\n", &text[at + line.len()..]);
    std::fs::write(&corner, edited).unwrap();

    let cache = Cache::open(&dir.join("build"), &setup.state, &fingerprint_of(&setup.state, &dir), true).unwrap();
    let mut after = setup.bench(&dir.join("after"), &cache, 2, 400);
    after.ensure("after", &sensitivity(&point)).unwrap();
    assert_eq!(after.cached, 0, "a run of the edited kit was answered from the cache");
    let nominal = Purpose::Nominal { half_step: false };
    let fall = |bench: &Bench| bench.store.values(&point[0], nominal).unwrap()["cell_fall"];
    eprintln!("cell_fall before {:e} s, after the edit {:e} s", fall(&before), fall(&after));
    assert_ne!(fall(&before), fall(&after));
    std::fs::remove_dir_all(&dir).ok();
}

/// A characterisation that stops early, here on a cell the kit does not hold, leaves
/// no check.json, library or grid of an earlier run beside its own state.json, so a
/// diff cannot pair the earlier tables with the new state.
#[test]
fn a_stopped_run_leaves_no_outputs_of_an_earlier_run() {
    let dir = scratch("stale");
    let state = State::load(Path::new("states/baseline.toml")).unwrap();
    let run_dir = state.run_dir(&dir);
    for name in ["check.json", "grid.json", "lib/tt/sg13g2_inv_8.lib", "report/benchmark.json", "results/old.json"] {
        let path = run_dir.join(name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "from an earlier run").unwrap();
    }
    let mut options = lavfwatch::characterize::Options::new(dir.clone());
    options.cells = vec!["sg13g2_nocell_1".to_string()];
    options.skip_paths = true;
    let error = match lavfwatch::characterize::characterize(&state, &options) {
        Ok(_) => panic!("a cell that the kit does not hold was characterised"),
        Err(error) => format!("{:#}", error),
    };
    assert!(error.contains("sg13g2_nocell_1"), "{}", error);
    for name in ["check.json", "grid.json", "lib", "report", "results"] {
        assert!(!run_dir.join(name).exists(), "{} of the earlier run is still there", name);
    }
    assert!(run_dir.join("state.json").exists());
    assert!(!run_dir.join("lock").exists());
    std::fs::remove_dir_all(&dir).ok();
}
