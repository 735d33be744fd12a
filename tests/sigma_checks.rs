use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use lavfwatch::cells::build_cell;
use lavfwatch::characterize::read_back;
use lavfwatch::estimate::check::{table_items, Check, References};
use lavfwatch::estimate::grid::{inside_point, Grid};
use lavfwatch::estimate::sample::population;
use lavfwatch::estimate::sigma_grid::SigmaGrid;
use lavfwatch::estimate::estimators::Estimating;
use lavfwatch::estimate::study::additivity_items;
use lavfwatch::estimate::{estimate_cell, monte_carlo, sensitivity};
use lavfwatch::kit::read_liberty_header;
use lavfwatch::liberty::write_library;
use lavfwatch::simulate::bench::Bench;
use lavfwatch::simulate::plan::{Estimator, Planner, Point, What, SAMPLES};
use lavfwatch::simulate::pool::Pool;
use lavfwatch::simulate::thresholds::Thresholds;
use lavfwatch::state::State;

/// Positions of the four table kinds, every one judged.
const ALL_KINDS: [usize; 4] = [0, 1, 2, 3];

/// A bench of one cell with its population, as characterize sets it up.
fn bench<'a>(state: &'a State, cells: &'a BTreeMap<String, lavfwatch::cells::Cell>, populations: &'a BTreeMap<String, Vec<Vec<f64>>>, thresholds: Thresholds, dir: &Path) -> Bench<'a> {
    Bench::new(
        Pool { state, cells, thresholds, run_dir: dir.join("run"), workers: 2, cache: None, corner_step: None },
        Planner::new(cells, populations, thresholds, 400, 2),
    )
}

fn populations(cell: &lavfwatch::cells::Cell) -> BTreeMap<String, Vec<Vec<f64>>> {
    let names: Vec<String> = cell.devices.iter().map(|d| d.name.clone()).collect();
    BTreeMap::from([(cell.name.clone(), population(&cell.name, &names, SAMPLES).unwrap())])
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("lavfwatch-sigma-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A cell whose inputs all take one small grid of kit values around the inside point,
/// with the point added on both axes. The grid is 4 slews by 3 loads with the point at
/// entry (2, 1), so a table written transposed or in reverse order reads another entry
/// there.
struct Small {
    dir: PathBuf,
    state: State,
    header: lavfwatch::kit::LibertyHeader,
    thresholds: Thresholds,
    cell: lavfwatch::cells::Cell,
    grid: Grid,
    inside: (f64, f64),
}

/// `check` names the check in the scratch folder, because the tests of one cell run at once.
fn small(name: &str, check: &str) -> Small {
    let dir = scratch(&format!("{}-{}", name, check));
    let state = State::load(Path::new("states/baseline.toml")).unwrap();
    let header = read_liberty_header(&state.header_liberty()).unwrap();
    let thresholds = Thresholds::from_header(&header).unwrap();
    let mut cell = build_cell(&state, name, &dir.join("cell")).unwrap();
    let inside = inside_point(&cell.kit_slews, &cell.kit_loads).unwrap();

    // kit values around the inside point, which hold the middle kit slew of the pin capacitance
    let m = cell.kit_slews.len() / 2;
    let k = cell.kit_loads.len() / 2;
    let grid = Grid {
        slews: vec![cell.kit_slews[m - 1], cell.kit_slews[m], inside.0, cell.kit_slews[m + 1]],
        loads: vec![cell.kit_loads[k], inside.1, cell.kit_loads[k + 1]],
    };
    grid.validate().unwrap();
    assert!(grid.slews.contains(&cell.kit_slews[(cell.kit_slews.len() - 1) / 2]));
    cell.slews = grid.slews.clone();
    cell.loads = grid.loads.clone();
    Small { dir, state, header, thresholds, cell, grid, inside }
}

impl Small {
    /// Sensitivity runs at every grid entry of every arc, and `more` besides, then the
    /// library written and read back.
    fn written(&self, bench: &mut Bench, more: Vec<(Point, What)>) -> Vec<lavfwatch::estimate::ArcTables> {
        let name = &self.cell.name;
        let mut needs = Vec::new();
        for arc in 0..self.cell.arcs.len() {
            for (slew, load) in self.grid.entries() {
                needs.push((Point::new(name, arc, slew, load), What::Sigma(Estimator::Sensitivity)));
            }
        }
        needs.extend(more);
        bench.ensure("small grid", &needs).unwrap();
        let grids = self.cell.inputs.iter().map(|input| (input.clone(), SigmaGrid::new(self.grid.clone()).unwrap())).collect::<BTreeMap<_, _>>();
        let estimates = estimate_cell(&bench.store, Estimating::of(&bench.planner), &self.cell, &grids, self.state.vdd).unwrap();
        let path = self.dir.join(format!("{}.lib", name));
        std::fs::write(&path, write_library(&self.header, &self.state, &format!("{}_check", name), &[(&self.cell, &estimates)]).unwrap()).unwrap();
        read_back(&self.cell, &path).unwrap()
    }

    fn judge(&self, items: Vec<lavfwatch::estimate::check::SigmaItem>, judged: usize) {
        for item in &items {
            eprintln!("{}", item.describe());
        }
        assert_eq!(items.len(), judged * 4, "{} judged points give four items each", judged);
        let misses = items.iter().filter(|item| !item.pass).count();
        if misses > 0 {
            panic!("sigma check failed on {} ({} of {} items missed)", self.cell.name, misses, items.len());
        }
        std::fs::remove_dir_all(&self.dir).ok();
    }
}

/// The product's sigma check against Monte Carlo at the inside point, on tables
/// written and read back from the small grid. The planted faults of the estimator and
/// the writer run this test instead of a whole characterisation. Monte Carlo runs on
/// the arcs of `inputs` alone, and every written arc of those inputs is judged,
/// conditional arcs against their own side state.
fn sigma_against_monte_carlo_at_the_inside_point(name: &str, inputs: &[&str]) {
    let small = small(name, "monte-carlo");
    let (cell, inside) = (&small.cell, small.inside);
    let populations = populations(cell);
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let mut bench = bench(&small.state, &cells, &populations, small.thresholds, &small.dir);
    let more = (0..cell.arcs.len())
        .filter(|arc| inputs.contains(&cell.arcs[*arc].input.as_str()))
        .map(|arc| (Point::new(name, arc, inside.0, inside.1), What::MonteCarlo))
        .collect();
    let written = small.written(&mut bench, more);

    let mut items = Vec::new();
    let mut judged = 0;
    for (arc, tables) in cell.written_arcs().iter().zip(&written).filter(|(arc, _)| inputs.contains(&arc.input.as_str())) {
        let references: References = arc.arcs.iter().map(|member| (*member, monte_carlo(&bench.store, cell, &Point::new(name, *member, inside.0, inside.1)).unwrap())).collect();
        items.extend(table_items(Check::MonteCarlo, cell, &cell.written_label(arc), &arc.arcs, tables, &[(inside, references)], &ALL_KINDS).unwrap());
        judged += 1;
    }
    small.judge(items, judged);
}

/// The unseen-point gate on the small grid: every written arc of `inputs` against a
/// direct sensitivity run of each of its side states at the unseen point of every grid
/// cell, conditional arcs against their own state and default arcs against the largest.
/// It needs no Monte Carlo, so the planted faults of the conditional arcs run it.
fn sigma_against_sensitivity_at_unseen_points(name: &str, inputs: &[&str]) {
    let small = small(name, "unseen");
    let cell = &small.cell;
    let populations = populations(cell);
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let mut bench = bench(&small.state, &cells, &populations, small.thresholds, &small.dir);
    let unseen = small.grid.unseen_points();
    assert_eq!(unseen.len(), 6);
    let arcs: Vec<usize> = (0..cell.arcs.len()).filter(|arc| inputs.contains(&cell.arcs[*arc].input.as_str())).collect();

    // grid entries first, so that every unseen point takes the edges of its cell's corners
    small.written(&mut bench, Vec::new());
    let mut more = Vec::new();
    for arc in &arcs {
        for point in &unseen {
            let place = Point::new(name, *arc, point.0, point.1);
            let grid_cell = small.grid.cell_of(point.0, point.1).unwrap();
            let corners = [
                (grid_cell.slews[0], grid_cell.loads[0]),
                (grid_cell.slews[0], grid_cell.loads[1]),
                (grid_cell.slews[1], grid_cell.loads[0]),
                (grid_cell.slews[1], grid_cell.loads[1]),
            ];
            assert!(bench.planner.edges_from_corners(&mut bench.store, &place, &corners).unwrap());
            more.push((place, What::Sigma(Estimator::Sensitivity)));
        }
    }
    let written = small.written(&mut bench, more);

    let mut items = Vec::new();
    let mut judged = 0;
    for (arc, tables) in cell.written_arcs().iter().zip(&written).filter(|(arc, _)| inputs.contains(&arc.input.as_str())) {
        let mut points = Vec::new();
        for point in &unseen {
            let references: References = arc
                .arcs
                .iter()
                .map(|member| (*member, sensitivity(&bench.store, cell, &Point::new(name, *member, point.0, point.1), false).unwrap().sigma))
                .collect();
            points.push((*point, references));
        }
        items.extend(table_items(Check::Unseen, cell, &cell.written_label(arc), &arc.arcs, tables, &points, &ALL_KINDS).unwrap());
        judged += unseen.len();
    }
    small.judge(items, judged);
}

/// The cluster additivity check at the inside point of every arc of a cell: the step
/// of each cluster, traced and literal, against each of its devices stepped alone by
/// the cluster's sigma. The planted cluster fault runs this test instead of a whole
/// study.
fn cluster_additivity_at_the_inside_point(name: &str) {
    let small = small(name, "additivity");
    let (cell, inside) = (&small.cell, small.inside);
    let populations = populations(cell);
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let mut bench = bench(&small.state, &cells, &populations, small.thresholds, &small.dir);
    let mut needs = Vec::new();
    for arc in 0..cell.arcs.len() {
        for estimator in [Estimator::Cluster, Estimator::ClusterLiteral] {
            needs.push((Point::new(name, arc, inside.0, inside.1), What::Sigma(estimator)));
        }
        for literal in [false, true] {
            needs.push((Point::new(name, arc, inside.0, inside.1), What::Members { literal }));
        }
    }
    bench.ensure("additivity", &needs).unwrap();
    let mut items = Vec::new();
    for arc in 0..cell.arcs.len() {
        items.extend(additivity_items(&bench.store, cell, &Point::new(name, arc, inside.0, inside.1), &[false, true]).unwrap());
    }
    for item in &items {
        eprintln!("{}", item.describe());
    }
    // two edges, two kinds, two clusters, traced and literal
    assert_eq!(items.len(), cell.arcs.len() * 16);
    let misses = items.iter().filter(|item| !item.pass).count();
    if misses > 0 {
        panic!("cluster additivity failed on {} ({} of {} items missed)", name, misses, items.len());
    }
    std::fs::remove_dir_all(&small.dir).ok();
}

#[test]
#[ignore = "run by signoff's planted faults, once as it is and once with each fault"]
fn nor2_2_cluster_additivity() {
    cluster_additivity_at_the_inside_point("sg13g2_nor2_2");
}

#[test]
#[ignore = "run by signoff's planted faults, once as it is and once with each fault"]
fn inv_8_sigma_against_monte_carlo() {
    sigma_against_monte_carlo_at_the_inside_point("sg13g2_inv_8", &["A"]);
}

#[test]
#[ignore = "run by signoff's planted faults, once as it is and once with each fault"]
fn nor2_2_sigma_against_monte_carlo() {
    sigma_against_monte_carlo_at_the_inside_point("sg13g2_nor2_2", &["A", "B"]);
}

/// Input B1 of sg13g2_o21ai_1 has three side states, so its three conditional arcs
/// and its default arc are written and each is judged here.
#[test]
fn o21ai_1_b1_conditional_arcs_against_monte_carlo() {
    sigma_against_monte_carlo_at_the_inside_point("sg13g2_o21ai_1", &["B1"]);
}

#[test]
#[ignore = "run by signoff's planted faults, once as it is and once with each fault"]
fn o21ai_1_b1_conditional_arcs_at_unseen_points() {
    sigma_against_sensitivity_at_unseen_points("sg13g2_o21ai_1", &["B1"]);
}

/// The point between entries where the first release's table read 1.062 ps against a
/// Monte Carlo 0.625 ps (sg13g2_nor2_2 A to Y fall transition at 1.4159 ns and
/// 0.2755 pF). The direct sensitivity sigma there must meet Monte Carlo, as the
/// unseen-point gate assumes of every point it checks.
#[test]
fn d2_point_of_nor2_2_against_monte_carlo() {
    let name = "sg13g2_nor2_2";
    let dir = scratch("d2");
    let state = State::load(Path::new("states/baseline.toml")).unwrap();
    let thresholds = Thresholds::from_header(&read_liberty_header(&state.header_liberty()).unwrap()).unwrap();
    let cell = build_cell(&state, name, &dir.join("cell")).unwrap();
    let arc = cell.arcs.iter().position(|arc| arc.input == "A").unwrap();
    let populations = populations(&cell);
    let cells = BTreeMap::from([(cell.name.clone(), cell.clone())]);
    let mut bench = bench(&state, &cells, &populations, thresholds, &dir);
    let point = Point::new(name, arc, 1.4159, 0.2755);
    bench.ensure("D2", &[(point.clone(), What::Sigma(Estimator::Sensitivity)), (point.clone(), What::MonteCarlo)]).unwrap();
    let direct = lavfwatch::estimate::sensitivity(&bench.store, &cell, &point, false).unwrap().sigma[3];
    let reference = monte_carlo(&bench.store, &cell, &point).unwrap()[3];
    let item = lavfwatch::estimate::check::judge(Check::MonteCarlo, name, "A->Y", "A->Y (B=0)", "fall_transition", (point.slew, point.load), direct, reference).unwrap();
    eprintln!("{}", item.describe());
    assert!(item.pass, "{}", item.describe());
    std::fs::remove_dir_all(&dir).ok();
}
