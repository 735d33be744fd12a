//! The nominal tables of the README's watch between their entries: each point of
//! tests/cases/nominal_between/inv_8.csv looked up in the written library of its state
//! as OpenSTA looks it up, against the bench's deck run at that point. The bound is
//! the specification's, max(5%, 2 ps) of the direct run. A point that the nominal
//! refinement made a grid value on one axis or both is still looked up and compared.
//!
//! The tests read the libraries that `lavfwatch watch states/baseline.toml
//! states/mos_ss.toml --cells sg13g2_inv_8 --no-paths` wrote under the build folder
//! (build, or LAVFWATCH_BUILD), so they are ignored by a plain cargo test. CI runs the
//! case file's rows after that watch. The second test runs the middle and the
//! geometric centre of every cell of both libraries' tables, about 3,500 points; it
//! is run by hand, with LAVFWATCH_WORKERS ngspice processes (2 unless set).

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use common::{read_rows, state, written_group, Row, Setup};
use lavfwatch::simulate::job::Purpose;
use lavfwatch::simulate::plan::{Point, What};
use lavfwatch::state::State;

const PS: f64 = 1e-12;
const KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// The specification's bound between entries: 5% of the direct value or 2 ps, whichever is larger.
fn between_bound(direct: f64) -> f64 {
    (0.05 * direct.abs()).max(2.0 * PS)
}

/// The nominal values of every kind at each point, from the bench's deck at that
/// point: its own probe and one nominal run at the table step.
fn direct_runs(state: &State, points: &[(f64, f64)], dir: &Path) -> BTreeMap<(u64, u64), BTreeMap<String, f64>> {
    let setup = Setup::new(state.clone(), dir);
    let mut bench = setup.bench(dir);
    let needs: Vec<(Point, What)> = points.iter().map(|(slew, load)| (Point::new(common::INV, 0, *slew, *load), What::Nominal)).collect();
    bench.ensure("points between entries", &needs).unwrap();
    let mut values = BTreeMap::new();
    for (slew, load) in points {
        let point = Point::new(common::INV, 0, *slew, *load);
        let got = bench.store.values(&point, Purpose::Nominal { half_step: false }).unwrap();
        let kinds: BTreeMap<String, f64> = KINDS.iter().map(|kind| (kind.to_string(), got[*kind])).collect();
        values.insert((slew.to_bits(), load.to_bits()), kinds);
    }
    values
}

#[test]
fn the_case_file_reader_fails_on_a_garbled_line() {
    let good = "# a comment\nstate,table,slew_ns,load_pf\nbaseline,cell_rise,0.0576,0.026314\n";
    assert_eq!(read_rows(good, &KINDS).unwrap(), vec![Row { state: "baseline".into(), table: "cell_rise".into(), slew: 0.0576, load: 0.026314 }]);
    for bad in [
        "baseline,cell_rise,0.0576,0.026314\n",
        "state,table,slew_ns,load_pf\n",
        "state,table,slew_ns,load_pf\nbaseline,cell_rise,0.0576\n",
        "state,table,slew_ns,load_pf\nbaseline,ocv_sigma_cell_rise,0.0576,0.026314\n",
        "state,table,slew_ns,load_pf\nbaseline,cell_rise,fast,0.026314\n",
        "state,table,slew_ns,load_pf\nbaseline,cell_rise,0.0576,-0.026314\n",
    ] {
        assert!(read_rows(bad, &KINDS).is_err(), "{:?} was read", bad);
    }
    let rows = read_rows(&std::fs::read_to_string("tests/cases/nominal_between/inv_8.csv").unwrap(), &KINDS).unwrap();
    assert!(rows.iter().any(|row| row.state == "baseline") && rows.iter().any(|row| row.state == "mos_ss"));
}

#[test]
fn the_bound_is_five_percent_or_two_picoseconds() {
    // 40 ps: the 2 ps floor and 5% meet
    assert_eq!(between_bound(40.0 * PS), 2.0 * PS);
    assert!((between_bound(100.0 * PS) - 5.0 * PS).abs() < 1e-18);
    assert_eq!(between_bound(10.0 * PS), 2.0 * PS);
}

#[test]
#[ignore = "reads the libraries of the README's watch; CI runs it after that watch"]
fn inv_8_nominal_tables_between_entries_against_direct_runs() {
    let rows = read_rows(&std::fs::read_to_string("tests/cases/nominal_between/inv_8.csv").unwrap(), &KINDS).unwrap();
    let scratch = std::env::temp_dir().join(format!("lavfwatch-nominal-between-{}", std::process::id()));
    let mut misses = Vec::new();
    let mut states: Vec<&str> = rows.iter().map(|row| row.state.as_str()).collect();
    states.sort();
    states.dedup();
    for name in states {
        let state = state(name);
        let group = written_group(&state);
        let ours: Vec<&Row> = rows.iter().filter(|row| row.state == name).collect();
        let points: Vec<(f64, f64)> = ours.iter().map(|row| (row.slew, row.load)).collect();
        let direct = direct_runs(&state, &points, &scratch.join(name));
        for row in ours {
            let table = &group.tables[&row.table];
            let inside = !table.index_1.contains(&row.slew) && !table.index_2.contains(&row.load);
            // Liberty tables read in ns; the bench's values are in seconds
            let library_value = table.lookup(row.slew, row.load) * 1e-9;
            let direct_value = direct[&(row.slew.to_bits(), row.load.to_bits())][&row.table];
            let share = (library_value - direct_value).abs() / between_bound(direct_value);
            eprintln!(
                "{} {} at {} ns, {} pF{}: library {:.3} ps, direct {:.3} ps, error {:+.2}%, {:.2} of the bound",
                name,
                row.table,
                row.slew,
                row.load,
                if inside { ", inside a cell" } else { "" },
                library_value / PS,
                direct_value / PS,
                100.0 * (library_value / direct_value - 1.0),
                share
            );
            if share > 1.0 {
                misses.push(format!("{} {} at {} ns, {} pF: {:.2} of the bound", name, row.table, row.slew, row.load, share));
            }
        }
    }
    std::fs::remove_dir_all(&scratch).ok();
    assert!(misses.is_empty(), "points between entries past the bound:\n{}", misses.join("\n"));
}

/// Two points in every cell of the four nominal tables: the middle, halfway between
/// the two entries on both axes in linear coordinates, where bilinear interpolation of
/// a concave or convex surface is furthest from it and which no run of the
/// characterisation simulated, and the geometric centre, five significant digits of
/// the geometric mean on both axes, where the nominal refinement ran.
#[test]
#[ignore = "about 3,500 points; run by hand after the README's watch"]
fn inv_8_nominal_tables_at_two_points_of_every_cell() {
    let scratch = std::env::temp_dir().join(format!("lavfwatch-nominal-middles-{}", std::process::id()));
    let mut misses = Vec::new();
    for name in ["baseline", "mos_ss"] {
        let state = state(name);
        let group = written_group(&state);
        let first = &group.tables["cell_rise"];
        for kind in KINDS {
            assert!(group.tables[kind].same_axes(first), "{} {} is on another index than cell_rise", name, kind);
        }
        let middle = |axis: &[f64]| -> Vec<f64> { axis.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect() };
        let centre = |axis: &[f64]| -> Vec<f64> { axis.windows(2).map(|pair| lavfwatch::units::significant((pair[0] * pair[1]).sqrt(), 5)).collect() };
        let cross = |slews: Vec<f64>, loads: Vec<f64>| -> Vec<(f64, f64)> { slews.iter().flat_map(|slew| loads.iter().map(move |load| (*slew, *load))).collect() };
        let mut points = cross(middle(&first.index_1), middle(&first.index_2));
        points.extend(cross(centre(&first.index_1), centre(&first.index_2)));
        let direct = direct_runs(&state, &points, &scratch.join(name));
        let mut worst = BTreeMap::new();
        for (slew, load) in &points {
            for kind in KINDS {
                let library_value = group.tables[kind].lookup(*slew, *load) * 1e-9;
                let direct_value = direct[&(slew.to_bits(), load.to_bits())][kind];
                let share = (library_value - direct_value).abs() / between_bound(direct_value);
                let entry = worst.entry(kind).or_insert((0.0, 0.0, 0.0, 0usize));
                if share > entry.0 {
                    *entry = (share, *slew, *load, entry.3);
                }
                if share > 1.0 {
                    entry.3 += 1;
                    misses.push(format!(
                        "{} {} at {} ns, {} pF: library {:.3} ps, direct {:.3} ps, {:.2} of the bound",
                        name,
                        kind,
                        slew,
                        load,
                        library_value / PS,
                        direct_value / PS,
                        share
                    ));
                }
            }
        }
        for (kind, (share, slew, load, count)) in worst {
            eprintln!("{} {}: {} points, {} past the bound, worst {:.2} of the bound at {} ns, {} pF", name, kind, points.len(), count, share, slew, load);
        }
    }
    std::fs::remove_dir_all(&scratch).ok();
    assert!(misses.is_empty(), "{} points between entries past the bound:\n{}", misses.len(), misses.join("\n"));
}
