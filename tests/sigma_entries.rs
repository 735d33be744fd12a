//! Sigma entries of the libraries of the README's watch against a direct run of the
//! sensitivity estimator at the entry, with the same sigma bound as the unseen-point
//! gate, max(15%, 0.3 ps) of the direct sigma. The rows of
//! tests/cases/sigma_entries/inv_8.csv are run by CI after the watch. The second test
//! runs every filled entry of both libraries, as grid.json lists them, and is run by
//! hand with LAVFWATCH_WORKERS ngspice processes (2 unless set). Both read the watch's
//! folders under the build folder (build, or LAVFWATCH_BUILD), so a plain cargo test
//! ignores them.

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use common::{read_rows, run_folder, state, written_group, Row, Setup, INV};
use lavfwatch::estimate::check::limit_ps;
use lavfwatch::estimate::estimators::{edge_sigma, Estimating};
use lavfwatch::estimate::refine::read_grid_file;
use lavfwatch::estimate::sigma_grid::Source;
use lavfwatch::simulate::job::OutputEdge;
use lavfwatch::simulate::plan::{Estimator, Point, What};

const SIGMA_KINDS: [&str; 4] = ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"];

/// The output edge and its slot of a sigma table.
fn edge_of(table: &str) -> (OutputEdge, usize) {
    let k = SIGMA_KINDS.iter().position(|kind| *kind == table).expect("a sigma table");
    let edge = if k % 2 == 0 { OutputEdge::Rise } else { OutputEdge::Fall };
    (edge, edge.kinds().iter().position(|slot| *slot == k).unwrap())
}

/// The sensitivity sigma of both kinds of an edge at each point, ns, from runs of
/// the bench at that point: its probe, the nominal run and one run a device.
fn direct_sigma(setup: &Setup, points: &[(f64, f64, OutputEdge)], dir: &Path) -> BTreeMap<(u64, u64, OutputEdge), [f64; 2]> {
    let mut bench = setup.bench(dir);
    let needs: Vec<(Point, What)> = points.iter().map(|(slew, load, edge)| (Point::new(INV, 0, *slew, *load), What::EdgeSigma(Estimator::Sensitivity, *edge))).collect();
    bench.ensure("sigma entries", &needs).unwrap();
    let how = Estimating { estimator: Estimator::Sensitivity, populations: &setup.populations };
    points
        .iter()
        .map(|(slew, load, edge)| {
            let sigma = edge_sigma(&bench.store, how, setup.cell(), &Point::new(INV, 0, *slew, *load), *edge, false).unwrap();
            ((slew.to_bits(), load.to_bits(), *edge), sigma)
        })
        .collect()
}

/// Share of the bound of a library sigma against the direct sigma, both in ns.
fn share(library: f64, direct: f64) -> f64 {
    (library - direct).abs() / (limit_ps(direct / 1e-3) * 1e-3)
}

#[test]
fn the_case_file_reader_fails_on_a_garbled_line() {
    let good = "# a comment\nstate,table,slew_ns,load_pf\nmos_ss,ocv_sigma_fall_transition,2.1124,1.2673\n";
    assert_eq!(read_rows(good, &SIGMA_KINDS).unwrap(), vec![Row { state: "mos_ss".into(), table: "ocv_sigma_fall_transition".into(), slew: 2.1124, load: 1.2673 }]);
    for bad in [
        "mos_ss,ocv_sigma_fall_transition,2.1124,1.2673\n",
        "state,table,slew_ns,load_pf\n",
        "state,table,slew_ns,load_pf\nmos_ss,ocv_sigma_fall_transition,2.1124\n",
        "state,table,slew_ns,load_pf\nmos_ss,fall_transition,2.1124,1.2673\n",
        "state,table,slew_ns,load_pf\nmos_ss,ocv_sigma_fall_transition,slow,1.2673\n",
        "state,table,slew_ns,load_pf\nmos_ss,ocv_sigma_fall_transition,2.1124,0\n",
    ] {
        assert!(read_rows(bad, &SIGMA_KINDS).is_err(), "{:?} was read", bad);
    }
    read_rows(&std::fs::read_to_string("tests/cases/sigma_entries/inv_8.csv").unwrap(), &SIGMA_KINDS).unwrap();
}

#[test]
fn each_sigma_table_has_its_edge_and_slot() {
    assert_eq!(edge_of("ocv_sigma_cell_rise"), (OutputEdge::Rise, 0));
    assert_eq!(edge_of("ocv_sigma_rise_transition"), (OutputEdge::Rise, 1));
    assert_eq!(edge_of("ocv_sigma_cell_fall"), (OutputEdge::Fall, 0));
    assert_eq!(edge_of("ocv_sigma_fall_transition"), (OutputEdge::Fall, 1));
    // the bound: 15% of 4 ps is 0.6 ps; below 2 ps the 0.3 ps floor
    assert!((share(4.6e-3, 4.0e-3) - 1.0).abs() < 1e-9);
    assert!((share(1.3e-3, 1.0e-3) - 1.0).abs() < 1e-9);
    assert!(share(1.2999e-3, 1.0e-3) < 1.0 && share(0.6999e-3, 1.0e-3) > 1.0);
}

#[test]
#[ignore = "reads the libraries of the README's watch; CI runs it after that watch"]
fn inv_8_sigma_entries_against_direct_runs() {
    let rows = read_rows(&std::fs::read_to_string("tests/cases/sigma_entries/inv_8.csv").unwrap(), &SIGMA_KINDS).unwrap();
    let scratch = std::env::temp_dir().join(format!("lavfwatch-sigma-entries-{}", std::process::id()));
    let mut misses = Vec::new();
    let mut names: Vec<&str> = rows.iter().map(|row| row.state.as_str()).collect();
    names.sort();
    names.dedup();
    for name in names {
        let setup = Setup::new(state(name), &scratch.join(name));
        let group = written_group(&setup.state);
        let ours: Vec<&Row> = rows.iter().filter(|row| row.state == name).collect();
        let points: Vec<(f64, f64, OutputEdge)> = ours.iter().map(|row| (row.slew, row.load, edge_of(&row.table).0)).collect();
        let direct = direct_sigma(&setup, &points, &scratch.join(name));
        for row in ours {
            let table = &group.tables[&row.table];
            assert!(table.index_1.contains(&row.slew) && table.index_2.contains(&row.load), "{:?} is no entry of the table", row);
            let (edge, slot) = edge_of(&row.table);
            let library = table.lookup(row.slew, row.load);
            let reference = direct[&(row.slew.to_bits(), row.load.to_bits(), edge)][slot];
            let part = share(library, reference);
            eprintln!("{} {} at {} ns, {} pF: library {:.3} ps, direct {:.3} ps, {:.2} of the bound", name, row.table, row.slew, row.load, library / 1e-3, reference / 1e-3, part);
            if part > 1.0 {
                misses.push(format!("{} {} at {} ns, {} pF: {:.2} of the bound", name, row.table, row.slew, row.load, part));
            }
        }
    }
    std::fs::remove_dir_all(&scratch).ok();
    assert!(misses.is_empty(), "sigma entries past the bound:\n{}", misses.join("\n"));
}

/// Every entry that grid.json lists as filled for an edge, in both libraries: its two
/// sigma tables against the direct sensitivity sigma there.
#[test]
#[ignore = "a direct run at every filled entry of both libraries; run by hand after the README's watch"]
fn inv_8_every_filled_sigma_entry_against_direct_runs() {
    let scratch = std::env::temp_dir().join(format!("lavfwatch-filled-entries-{}", std::process::id()));
    let mut misses = Vec::new();
    for name in ["baseline", "mos_ss"] {
        let setup = Setup::new(state(name), &scratch.join(name));
        let group = written_group(&setup.state);
        let grids = read_grid_file(&run_folder(&setup.state).join("grid.json")).unwrap();
        let sigma = &grids[INV].inputs["A"].sigma;
        let mut points = Vec::new();
        for edge in OutputEdge::BOTH {
            for (slew, load) in sigma.grid.entries() {
                if matches!(sigma.source(edge, slew, load), Some(Source::Filled { .. })) {
                    points.push((slew, load, edge));
                }
            }
        }
        let direct = direct_sigma(&setup, &points, &scratch.join(name));
        let mut worst: BTreeMap<&str, (f64, f64, f64, usize)> = BTreeMap::new();
        for (slew, load, edge) in &points {
            for (slot, k) in edge.kinds().iter().enumerate() {
                let table = SIGMA_KINDS[*k];
                let library = group.tables[table].lookup(*slew, *load);
                let reference = direct[&(slew.to_bits(), load.to_bits(), *edge)][slot];
                let part = share(library, reference);
                let entry = worst.entry(table).or_insert((0.0, 0.0, 0.0, 0));
                if part > entry.0 {
                    *entry = (part, *slew, *load, entry.3);
                }
                if part > 1.0 {
                    entry.3 += 1;
                    misses.push(format!("{} {} at {} ns, {} pF: library {:.3} ps, direct {:.3} ps, {:.2} of the bound", name, table, slew, load, library / 1e-3, reference / 1e-3, part));
                }
            }
        }
        for (table, (part, slew, load, count)) in worst {
            eprintln!("{} {}: {} filled entries, {} past the bound, worst {:.2} of the bound at {} ns, {} pF", name, table, points.iter().filter(|p| edge_of(table).0 == p.2).count(), count, part, slew, load);
        }
    }
    std::fs::remove_dir_all(&scratch).ok();
    assert!(misses.is_empty(), "{} filled sigma entries past the bound:\n{}", misses.len(), misses.join("\n"));
}
