use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::{Cell, DefaultArc};
use crate::estimate::{arc_label, default_label, ArcTables, KINDS};
use crate::units::PS_IN_NS;

/// Share of the reference sigma allowed as error.
pub const RELATIVE_LIMIT: f64 = 0.15;
/// Smallest allowed error, ps.
pub const FLOOR_PS: f64 = 0.3;
/// The half-step sensitivity must agree with the table runs within this share of the bound.
pub const HALF_STEP_SHARE: f64 = 0.25;

pub fn limit_ps(sigma_ps: f64) -> f64 {
    (RELATIVE_LIMIT * sigma_ps).max(FLOOR_PS)
}

/// The sigma bound in ns of a sigma in ns.
pub fn bound_ns(sigma_ns: f64) -> f64 {
    limit_ps(sigma_ns / PS_IN_NS) * PS_IN_NS
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Check {
    /// the written sigma table at a tested point against Monte Carlo
    MonteCarlo,
    /// the written sigma table at an unseen point against a direct sensitivity run
    Unseen,
    /// the sensitivity sigma of the table runs' step against half that step
    HalfStep,
}

impl Check {
    fn reference(self) -> &'static str {
        match self {
            Check::MonteCarlo => "Monte Carlo",
            Check::Unseen => "direct sensitivity",
            Check::HalfStep => "half step",
        }
    }
}

/// One judged sigma: a written table or the table runs' sensitivity, against its reference.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SigmaItem {
    pub check: Check,
    pub cell: String,
    /// default arc, input->output
    pub arc: String,
    /// the simulated arc that gave the reference, with its side state
    pub state: String,
    pub kind: String,
    /// slew ns, load pF
    pub point: (f64, f64),
    pub sigma_ps: f64,
    pub reference_ps: f64,
    pub limit_ps: f64,
    pub error_ps: f64,
    pub pass: bool,
}

impl SigmaItem {
    /// One line for the console.
    pub fn describe(&self) -> String {
        format!(
            "{} {} at {}, {} at {} ns, {} pF: {:.3} ps against {} {:.3} ps, error {:.3} ps, limit {:.3} ps{}",
            self.cell,
            self.arc,
            self.state,
            self.kind,
            self.point.0,
            self.point.1,
            self.sigma_ps,
            self.check.reference(),
            self.reference_ps,
            self.error_ps,
            self.limit_ps,
            if self.pass { "" } else { ", fails" }
        )
    }

    /// Error as a share of the limit.
    pub fn ratio(&self) -> f64 {
        self.error_ps / self.limit_ps
    }
}

/// Judges one sigma against its reference, both in ns. A zero on either side fails,
/// because it means the shift sources did not act.
#[allow(clippy::too_many_arguments)]
pub fn judge(check: Check, cell: &str, arc: &str, state: &str, kind: &str, point: (f64, f64), sigma_ns: f64, reference_ns: f64) -> Result<SigmaItem> {
    if !sigma_ns.is_finite() || !reference_ns.is_finite() {
        bail!("{} {} at {}, {} at {:?}: sigma {} ns against {} {} ns is not a number", cell, arc, state, kind, point, sigma_ns, check.reference(), reference_ns);
    }
    let sigma_ps = sigma_ns / PS_IN_NS;
    let reference_ps = reference_ns / PS_IN_NS;
    let share = if check == Check::HalfStep { HALF_STEP_SHARE } else { 1.0 };
    let limit = share * limit_ps(reference_ps);
    let error_ps = (sigma_ps - reference_ps).abs();
    Ok(SigmaItem {
        check,
        cell: cell.to_string(),
        arc: arc.to_string(),
        state: state.to_string(),
        kind: kind.to_string(),
        point,
        sigma_ps,
        reference_ps,
        limit_ps: limit,
        error_ps,
        pass: sigma_ps != 0.0 && reference_ps != 0.0 && error_ps <= limit,
    })
}

/// Reference sigma of the side states that were simulated at one point, ns, in KINDS order.
pub type References = Vec<(usize, [f64; 4])>;

/// Checks the written sigma tables of an arc at each point against the largest
/// reference sigma, kind by kind, among its side states `members` simulated there:
/// all side states of a default arc, the one side state of a conditional arc. Only the
/// kinds given, as positions in KINDS, are judged. A point with no reference fails, as
/// does a reference from another side state.
pub fn table_items(check: Check, cell: &Cell, label: &str, members: &[usize], written: &ArcTables, points: &[((f64, f64), References)], kinds: &[usize]) -> Result<Vec<SigmaItem>> {
    if written.sigma.len() != KINDS.len() {
        bail!("{} default arc {} has {} sigma tables", cell.name, label, written.sigma.len());
    }
    let mut items = Vec::new();
    for (point, found) in points {
        if found.is_empty() {
            bail!("{} default arc {}: no {} sigma at {} ns, {} pF", cell.name, label, check.reference(), point.0, point.1);
        }
        if let Some((arc, _)) = found.iter().find(|(arc, _)| !members.contains(arc)) {
            bail!("{} default arc {}: arc {} is not one of its side states", cell.name, label, arc);
        }
        for &k in kinds {
            let kind = KINDS.get(k).with_context(|| format!("no table kind {}", k))?;
            let (arc, sigma) = found
                .iter()
                .map(|(arc, sigma)| (*arc, sigma[k]))
                .reduce(|best, next| if next.1 > best.1 { next } else { best })
                .context("no side state")?;
            let table = &written.sigma[k];
            table.validate().with_context(|| format!("{} default arc {} sigma {}", cell.name, label, kind))?;
            let state = cell.arcs.get(arc).map(arc_label).with_context(|| format!("{} has no arc {}", cell.name, arc))?;
            items.push(judge(check, &cell.name, label, &state, kind, *point, table.lookup(point.0, point.1), sigma)?);
        }
    }
    Ok(items)
}

/// The unseen-point item with the largest error against its limit over the given
/// written arcs of one input and every kind, at a point other than those given (the
/// last-interval point is the unseen point of the last cell). Its point is a tested
/// point, and its state, the side state that gave the reference, gets Monte Carlo
/// there. Ties keep the first.
pub fn worst_unseen<'a>(items: &'a [SigmaItem], arcs: &[String], tested: &[(f64, f64)]) -> Result<&'a SigmaItem> {
    items
        .iter()
        .filter(|item| item.check == Check::Unseen && arcs.contains(&item.arc) && !tested.contains(&item.point))
        .reduce(|worst, next| if next.ratio() > worst.ratio() { next } else { worst })
        .with_context(|| format!("no unseen-point item of arc {}", arcs.join(", ")))
}

/// The side states whose sigma at a point is the largest of the input's states for at
/// least one kind, in the order of `references`. A default table takes its value from
/// these states, so they get Monte Carlo wherever the default arc is tested. Ties keep
/// the first.
pub fn largest_sigma_states(references: &References) -> Result<Vec<usize>> {
    let mut states = Vec::new();
    for k in 0..KINDS.len() {
        let (arc, sigma) = references
            .iter()
            .map(|(arc, sigma)| (*arc, sigma[k]))
            .reduce(|best, next| if next.1 > best.1 { next } else { best })
            .context("no side state to take the largest sigma of")?;
        if !sigma.is_finite() {
            bail!("arc {} has a {} sigma of {}", arc, KINDS[k], sigma);
        }
        if !states.contains(&arc) {
            states.push(arc);
        }
    }
    states.sort_by_key(|arc| references.iter().position(|(other, _)| other == arc));
    Ok(states)
}

/// The side state of a default arc whose nominal delay at the inside point is the
/// largest, over both output edges. `delays` gives a simulated arc's cell_rise and
/// cell_fall in ns. Ties keep the first.
pub fn worst_side_state(default: &DefaultArc, delays: impl Fn(usize) -> Result<[f64; 2]>) -> Result<usize> {
    let mut worst: Option<(usize, f64)> = None;
    for arc in &default.arcs {
        let [rise, fall] = delays(*arc)?;
        if !(rise.is_finite() && fall.is_finite()) {
            bail!("arc {} has delays of {} and {} ns at the inside point", arc, rise, fall);
        }
        let delay = rise.max(fall);
        if worst.map_or(true, |(_, largest)| delay > largest) {
            worst = Some((*arc, delay));
        }
    }
    worst.map(|(arc, _)| arc).with_context(|| format!("default arc {} has no side states", default_label(default)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::estimate::testing;
    use crate::table::Table;

    /// A plane in slew and load, ns, so a bilinear lookup is exact anywhere.
    fn plane(at_origin: f64, per_slew: f64, per_load: f64) -> Table {
        let slews = vec![0.1, 0.4];
        let loads = vec![0.01, 0.09];
        let values = slews.iter().map(|s| loads.iter().map(|l| at_origin + per_slew * s + per_load * l).collect()).collect();
        Table::new(slews, loads, values).unwrap()
    }

    fn flat(value_ps: f64) -> ArcTables {
        ArcTables { nominal: vec![plane(0.02, 0.0, 0.0); 4], sigma: vec![plane(value_ps * PS_IN_NS, 0.0, 0.0); 4] }
    }

    const POINTS: [(f64, f64); 2] = [(0.2, 0.03), (0.35, 0.08)];

    /// Items of default arc A->Y (side states 0 and 1) with written sigma `lib_ps`
    /// and reference sigma `reference_ps` for each side state.
    fn items(check: Check, lib_ps: f64, reference_ps: [f64; 2]) -> Vec<SigmaItem> {
        let cell = testing::cell();
        let points: Vec<_> = POINTS.iter().map(|point| (*point, (0..2).map(|arc| (arc, [reference_ps[arc] * PS_IN_NS; 4])).collect())).collect();
        table_items(check, &cell, "A->Y", &cell.default_arcs[0].arcs, &flat(lib_ps), &points, &[0, 1, 2, 3]).unwrap()
    }

    fn passes(check: Check, lib_ps: f64, reference_ps: f64) -> bool {
        let items = items(check, lib_ps, [reference_ps, reference_ps]);
        assert_eq!(items.len(), POINTS.len() * 4);
        let verdict = items[0].pass;
        assert!(items.iter().all(|item| item.pass == verdict));
        verdict
    }

    #[test]
    fn relative_limit_on_a_large_sigma() {
        // 15% of 10 ps is 1.5 ps
        for check in [Check::MonteCarlo, Check::Unseen] {
            assert!(passes(check, 11.49, 10.0));
            assert!(!passes(check, 11.51, 10.0));
            assert!(passes(check, 8.51, 10.0));
            assert!(!passes(check, 8.49, 10.0));
        }
    }

    #[test]
    fn floor_on_a_small_sigma() {
        // 15% of 1 ps is below the 0.3 ps floor
        for check in [Check::MonteCarlo, Check::Unseen] {
            assert!(passes(check, 1.29, 1.0));
            assert!(!passes(check, 1.31, 1.0));
            assert!(passes(check, 0.71, 1.0));
            assert!(!passes(check, 0.69, 1.0));
        }
    }

    #[test]
    fn unseen_gate_just_past_its_bound_fails() {
        // the D2 figures: a table reading 1.062 ps against a direct 0.625 ps
        assert!(!passes(Check::Unseen, 1.062, 0.625));
        assert!(passes(Check::Unseen, 0.924, 0.625));
        assert!(!passes(Check::Unseen, 0.926, 0.625));
    }

    #[test]
    fn zero_sigma_fails_the_item() {
        for check in [Check::MonteCarlo, Check::Unseen, Check::HalfStep] {
            assert!(!passes(check, 0.0, 0.1));
            assert!(!passes(check, 0.1, 0.0));
            assert!(!passes(check, 0.0, 0.0));
        }
    }

    #[test]
    fn missing_reference_fails() {
        let cell = testing::cell();
        let points: Vec<_> = POINTS.iter().map(|point| (*point, Vec::new())).collect();
        let error = table_items(Check::Unseen, &cell, "A->Y", &cell.default_arcs[0].arcs, &flat(1.0), &points, &[0, 1, 2, 3]).unwrap_err().to_string();
        assert!(error.contains("A->Y") && error.contains("direct sensitivity"), "{}", error);
        // a point where one side state has Monte Carlo takes that one
        let points: Vec<_> = POINTS.iter().map(|point| (*point, vec![(1, [1e-3; 4])])).collect();
        let items = table_items(Check::MonteCarlo, &cell, "A->Y", &cell.default_arcs[0].arcs, &flat(1.0), &points, &[0, 1, 2, 3]).unwrap();
        assert!(items.iter().all(|item| item.state == "A->Y (B=1)"));
        // a reference from another input's arc is refused
        let points: Vec<_> = POINTS.iter().map(|point| (*point, vec![(2, [1e-3; 4])])).collect();
        assert!(table_items(Check::MonteCarlo, &cell, "A->Y", &cell.default_arcs[0].arcs, &flat(1.0), &points, &[0, 1, 2, 3]).is_err());
        assert!(judge(Check::Unseen, "c", "A->Y", "A->Y", "cell_rise", (0.1, 0.01), 1e-3, f64::NAN).is_err());
    }

    #[test]
    fn half_step_just_past_a_quarter_of_the_bound_fails() {
        // a quarter of the 0.3 ps floor is 0.075 ps; a quarter of 15% of 4 ps is 0.15 ps
        let at = |full: f64, half: f64| judge(Check::HalfStep, "c", "A->Y", "A->Y", "fall_transition", (0.3294, 0.008), full * PS_IN_NS, half * PS_IN_NS).unwrap().pass;
        assert!(at(0.2985, 0.2236));
        assert!(!at(0.2987, 0.2236));
        assert!(at(0.1487, 0.2236));
        assert!(!at(0.1485, 0.2236));
        assert!(at(4.149, 4.0));
        assert!(!at(4.151, 4.0));
    }

    #[test]
    fn largest_reference_state_is_checked_in_either_order() {
        for (reference, state) in [([10.0, 12.0], "A->Y (B=1)"), ([12.0, 10.0], "A->Y (B=0)")] {
            let items = items(Check::MonteCarlo, 12.0, reference);
            assert_eq!(items[0].arc, "A->Y");
            assert_eq!(items[0].state, state);
            assert!((items[0].reference_ps - 12.0).abs() < 1e-9);
            assert!(items.iter().all(|item| item.pass));
        }
        // against the smaller state 11.6 ps would fail
        assert!(items(Check::MonteCarlo, 11.6, [10.0, 11.6]).iter().all(|item| item.pass));
    }

    #[test]
    fn lookup_is_at_the_point() {
        let cell = testing::cell();
        let mut tables = flat(1.0);
        tables.sigma = vec![plane(2e-3, 4e-3, 50e-3); 4];
        let expected = |point: (f64, f64)| 2e-3 + 4e-3 * point.0 + 50e-3 * point.1;
        let points: Vec<_> = POINTS.iter().map(|point| (*point, vec![(2, [expected(*point); 4])])).collect();
        let items = table_items(Check::MonteCarlo, &cell, "B->Y", &cell.default_arcs[1].arcs, &tables, &points, &[0, 1, 2, 3]).unwrap();
        assert_eq!(items.len(), POINTS.len() * 4);
        for item in items {
            assert!((item.sigma_ps - expected(item.point) / PS_IN_NS).abs() < 1e-9, "{:?}", item);
            assert!(item.error_ps < 1e-9 && item.pass);
            assert_eq!(item.limit_ps, FLOOR_PS.max(RELATIVE_LIMIT * item.reference_ps));
        }
    }

    #[test]
    fn description_names_the_item() {
        let text = items(Check::Unseen, 0.0, [1.0, 2.0])[0].describe();
        assert!(text.contains("test_cell A->Y at A->Y (B=1), cell_rise") && text.contains("direct sensitivity") && text.contains("fails"), "{}", text);
    }

    #[test]
    fn worst_unseen_point_in_either_order() {
        let unseen = |point: (f64, f64), error: f64, limit: f64| SigmaItem {
            check: Check::Unseen,
            cell: "c".into(),
            arc: "A->Y".into(),
            state: "A->Y".into(),
            kind: "cell_rise".into(),
            point,
            sigma_ps: 1.0,
            reference_ps: 1.0,
            limit_ps: limit,
            error_ps: error,
            pass: true,
        };
        // the larger error is not the larger share of its limit
        let first = unseen((0.1, 0.01), 0.2, 0.3);
        let second = unseen((0.2, 0.02), 0.25, 0.6);
        assert_eq!(worst_unseen(&[first.clone(), second.clone()], &["A->Y".to_string()], &[]).unwrap().point, (0.1, 0.01));
        assert_eq!(worst_unseen(&[second.clone(), first.clone()], &["A->Y".to_string()], &[]).unwrap().point, (0.1, 0.01));
        let third = unseen((0.3, 0.03), 0.29, 0.3);
        assert_eq!(worst_unseen(&[first.clone(), third.clone()], &["A->Y".to_string()], &[]).unwrap().point, (0.3, 0.03));
        assert_eq!(worst_unseen(&[third.clone(), first.clone()], &["A->Y".to_string()], &[]).unwrap().point, (0.3, 0.03));
        // Monte Carlo items and other arcs do not count
        let mut other = second.clone();
        other.check = Check::MonteCarlo;
        other.error_ps = 10.0;
        assert_eq!(worst_unseen(&[first.clone(), other], &["A->Y".to_string()], &[]).unwrap().point, (0.1, 0.01));
        // a point already tested gives way to the next worst
        assert_eq!(worst_unseen(&[first.clone(), third.clone()], &["A->Y".to_string()], &[(0.3, 0.03)]).unwrap().point, (0.1, 0.01));
        assert!(worst_unseen(&[third], &["A->Y".to_string()], &[(0.3, 0.03)]).is_err());
        assert!(worst_unseen(&[first], &["B->Y".to_string()], &[]).is_err());
    }

    #[test]
    fn largest_sigma_states_in_either_order() {
        // state 0 sets cell_rise and rise_transition, state 2 cell_fall and fall_transition
        let references: References = vec![(0, [3.0, 1.0, 2.0, 0.5]), (1, [2.0, 1.5, 1.0, 0.7]), (2, [2.5, 2.0, 1.5, 0.9])];
        assert_eq!(largest_sigma_states(&references).unwrap(), [0, 2]);
        let mut reversed = references.clone();
        reversed.reverse();
        assert_eq!(largest_sigma_states(&reversed).unwrap(), [2, 0]);
        // one state largest everywhere
        assert_eq!(largest_sigma_states(&vec![(4, [1.0; 4]), (3, [2.0; 4])]).unwrap(), [3]);
        assert!(largest_sigma_states(&vec![]).is_err());
        assert!(largest_sigma_states(&vec![(0, [f64::NAN; 4])]).is_err());
    }

    #[test]
    fn worst_side_state_in_either_order() {
        let cell = testing::cell();
        let default = &cell.default_arcs[0];
        // arc 0 has the larger fall delay, arc 1 the larger rise delay
        let delays = |a: [f64; 2], b: [f64; 2]| move |arc: usize| Ok(if arc == 0 { a } else { b });
        assert_eq!(worst_side_state(default, delays([0.030, 0.041], [0.040, 0.020])).unwrap(), 0);
        assert_eq!(worst_side_state(default, delays([0.040, 0.020], [0.030, 0.041])).unwrap(), 1);
        let mut reversed = default.clone();
        reversed.arcs.reverse();
        assert_eq!(worst_side_state(&reversed, delays([0.030, 0.041], [0.040, 0.020])).unwrap(), 0);
        assert_eq!(worst_side_state(&reversed, delays([0.040, 0.020], [0.030, 0.041])).unwrap(), 1);
        assert!(worst_side_state(default, delays([f64::NAN, 0.02], [0.03, 0.04])).is_err());
        assert!(worst_side_state(default, |_| anyhow::bail!("no run")).is_err());
    }
}
