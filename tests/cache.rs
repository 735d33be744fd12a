use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lavfwatch::cells::{build_cell, Cell};
use lavfwatch::kit::fingerprint::{fingerprint, Fingerprint};
use lavfwatch::estimate::sample::population;
use lavfwatch::kit::read_liberty_header;
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::cache::Cache;
use lavfwatch::simulate::crossing::Interpolation;
use lavfwatch::simulate::deck::{render_arc_deck, Conditions};
use lavfwatch::simulate::job::{Edge, Job, OutputEdge, Purpose, Run, BOTH};
use lavfwatch::simulate::plan::{Estimator, Planner, Point, What, SAMPLES};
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
            Pool { state: &self.state, cells: &self.cells, thresholds: self.thresholds, run_dir: dir.to_path_buf(), workers, cache: Some(cache), corner_step: None },
            Planner::new(&self.cells, &self.populations, self.thresholds, max_runs, workers),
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
    points.iter().map(|point| (point.clone(), What::Sigma(Estimator::Sensitivity))).collect()
}

fn simulated(bench: &Bench) -> usize {
    bench.store.transients.values().sum::<usize>()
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

/// A transient answered by the cache is not simulated again, a rerun with more points
/// simulates only the new ones, and a run split into other jobs on one worker with
/// the cache ignored gives the same values bit for bit.
#[test]
fn a_rerun_simulates_only_the_runs_without_a_result() {
    let dir = scratch("rerun");
    let setup = Setup::new(State::load(Path::new("states/baseline.toml")).unwrap(), &dir);
    let devices = setup.cells[INV].devices.len();
    // probe, nominal and one run a device, each of two transients
    let per_point = 2 * (1 + devices + 1);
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

/// A transient has one key whether its run holds the other transient or not, a run
/// of one transient gives that transient's values bit for bit, and the cache answers
/// one-transient runs from two-transient runs.
#[test]
fn a_transient_alone_matches_it_beside_the_other() {
    let dir = scratch("alone");
    let setup = Setup::new(State::load(Path::new("states/baseline.toml")).unwrap(), &dir);
    let cell = &setup.cells[INV];
    let point = setup.points(2)[1].clone();
    let fingerprint = fingerprint_of(&setup.state, &dir);

    // the keys of both transients, from a run of both and from runs of each alone
    let cache = Cache::open(&dir.join("build"), &setup.state, &fingerprint, true).unwrap();
    let run = Run {
        id: 0,
        purpose: Purpose::Sensitivity { device: 0, half_step: false },
        slew: point.slew,
        load: point.load,
        shifts: vec![cell.devices[0].sigma, 0.0],
        edges: [Edge { step: 2e-12, stop: 1e-9 }, Edge { step: 3e-12, stop: 1.2e-9 }],
        transients: BOTH,
    };
    let key = |transients: [bool; 2], edges: [Edge; 2]| {
        let job = Job { id: "one".into(), cell: INV.into(), arc: 0, runs: vec![Run { transients, edges, ..run.clone() }] };
        cache.key(&render_arc_deck(&setup.state, &Conditions::of(&setup.state, None, None).unwrap(), cell, &job, &setup.thresholds).unwrap(), &setup.thresholds, Interpolation::Cubic)
    };
    // the other transient's edge plays no part in the key
    let other = [Edge { step: 2e-12, stop: 1e-9 }, Edge { step: 4e-12, stop: 2e-9 }];
    assert_eq!(key([true, false], run.edges), key([true, false], other));
    assert_ne!(key([false, true], run.edges), key([false, true], other));
    assert_ne!(key([true, false], run.edges), key([false, true], run.edges));
    assert_ne!(key([true, false], run.edges), key(BOTH, run.edges));

    // runs of each output edge alone, then both edges, with the cache unread
    let unread = Cache::open(&dir.join("build"), &setup.state, &fingerprint, false).unwrap();
    let mut alone = setup.bench(&dir.join("alone"), &unread, 2, 400);
    alone.ensure("alone", &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Rise)), (point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall))]).unwrap();
    let mut each = setup.bench(&dir.join("each"), &unread, 2, 400);
    each.ensure("rise", &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Rise))]).unwrap();
    each.ensure("fall", &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall))]).unwrap();
    let devices = cell.devices.len();
    // probe and nominal of two transients, then one transient a device and edge
    assert_eq!(simulated(&each), 2 + 2 + 2 * devices);
    assert_eq!(simulated(&alone), 2 + 2 + 2 * devices);
    let bits = |bench: &Bench, purpose: Purpose, transient: usize| -> Vec<(String, u64)> {
        bench.store.transient_values(&point, purpose, transient).unwrap().iter().map(|(name, value)| (name.clone(), value.to_bits())).collect()
    };
    for purpose in purposes(devices) {
        for transient in [0, 1] {
            assert_eq!(bits(&alone, purpose, transient), bits(&each, purpose, transient), "{:?} transient {}", purpose, transient);
        }
    }
    eprintln!("{} at {} ns, {} pF, device 0 stepped: {:?} in a run of both transients, {:?} and {:?} alone", INV, point.slew, point.load,
        alone.store.values(&point, purposes(devices)[1]).unwrap(), each.store.transient_values(&point, purposes(devices)[1], 0).unwrap(), each.store.transient_values(&point, purposes(devices)[1], 1).unwrap());

    // a later run of one edge is answered from the cache that the run of both filled
    let mut again = setup.bench(&dir.join("again"), &cache, 2, 400);
    again.ensure("again", &[(point.clone(), What::EdgeSigma(Estimator::Sensitivity, OutputEdge::Fall))]).unwrap();
    assert_eq!(simulated(&again), 0);
    assert_eq!(again.cached, 2 + 2 + devices);
    std::fs::remove_dir_all(&dir).ok();
}

/// A change of a measurement threshold leaves every deck as it is, so it must change
/// the key: a rerun with the changed thresholds simulates again.
#[test]
fn a_changed_threshold_is_simulated_again() {
    let dir = scratch("threshold");
    let setup = Setup::new(State::load(Path::new("states/baseline.toml")).unwrap(), &dir);
    let point = setup.points(1);
    let cache = Cache::open(&dir.join("build"), &setup.state, &fingerprint_of(&setup.state, &dir), true).unwrap();
    let mut before = setup.bench(&dir.join("before"), &cache, 2, 400);
    before.ensure("before", &sensitivity(&point)).unwrap();
    assert_eq!(before.cached, 0);

    let mut moved = Setup::new(State::load(Path::new("states/baseline.toml")).unwrap(), &dir.join("moved"));
    moved.thresholds.output_fall = 0.45;
    let cell = &setup.cells[INV];
    let edges = *before.store.edges(&point[0]).unwrap();
    let job = Job {
        id: "one".into(),
        cell: INV.into(),
        arc: 0,
        runs: vec![Run { id: 0, purpose: Purpose::Nominal { half_step: false }, slew: point[0].slew, load: point[0].load, shifts: vec![0.0; 2], edges, transients: [true, false] }],
    };
    let deck = render_arc_deck(&setup.state, &Conditions::of(&setup.state, None, None).unwrap(), cell, &job, &setup.thresholds).unwrap();
    assert_eq!(deck, render_arc_deck(&moved.state, &Conditions::of(&moved.state, None, None).unwrap(), &moved.cells[INV], &job, &moved.thresholds).unwrap());
    assert_ne!(cache.key(&deck, &setup.thresholds, Interpolation::Cubic), cache.key(&deck, &moved.thresholds, Interpolation::Cubic));

    let mut after = moved.bench(&dir.join("after"), &cache, 2, 400);
    after.ensure("after", &sensitivity(&point)).unwrap();
    assert_eq!(after.cached, 0, "a transient measured at other thresholds was answered from the cache");
    let nominal = Purpose::Nominal { half_step: false };
    let fall = |bench: &Bench| bench.store.values(&point[0], nominal).unwrap()["cell_fall"];
    let rise = |bench: &Bench| bench.store.values(&point[0], nominal).unwrap()["cell_rise"];
    eprintln!("cell_fall at a 50% output threshold {:e} s, at 45% {:e} s", fall(&before), fall(&after));
    assert!(fall(&after) > fall(&before));
    assert_eq!(rise(&after), rise(&before));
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
