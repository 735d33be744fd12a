use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cells::Cell;
use crate::estimate::check::bound_ns;
use crate::estimate::design::Moments;
use crate::estimate::estimators::{edge_responses, edge_values, sample_shifts, Response};
use crate::estimate::{arc_label, kinds, transient_of, KINDS};
use crate::simulate::job::{OutputEdge, Purpose};
use crate::simulate::plan::{clusters_of, Estimator, Point, Store, SAMPLES, TAIL_SAMPLES};
use crate::units::{significant, PS_IN_NS};

/// A cluster's sensitivity may differ from the sum of its devices' by this share of
/// the sum, or by the floor below, whichever is larger.
pub const ADDITIVITY_SHARE: f64 = 0.05;
/// 0.05 ps per 10 mV, in ps per volt.
pub const ADDITIVITY_FLOOR_PS_PER_V: f64 = 5.0;
/// Samples further than this many Monte Carlo sigma from the Monte Carlo mean make the
/// tail error.
pub const TAIL_SIGMAS: f64 = 2.0;
/// The quantiles of the tail point, three sigma either side of a normal distribution.
pub const QUANTILES: [f64; 2] = [0.00135, 0.99865];
/// The survey's bound on the cluster method against Monte Carlo.
pub const CLUSTER_CLAIM: f64 = 0.12;
/// "About two orders of magnitude" is taken as held from 10^1.5 on, the ratio nearer
/// 100 than 10 on a log scale.
pub const TAIL_CLAIM_RATIO: f64 = 31.622776601683793;
/// The survey's simple cells are its four-transistor gates, such as NAND and NOR.
pub const SIMPLE_DEVICES: usize = 4;
/// The estimators whose tail errors the survey's tail claim compares, which the study
/// also runs at half the step for the numerical floor.
pub const TAIL_JUDGED: [Estimator; 2] = [Estimator::Sensitivity, Estimator::Design];

/// The tail claim from the two errors and the numerical floor: held only when the
/// sensitivity error is the ratio above the larger of the design's error and the floor,
/// not held only when the design's error lies above the floor and the ratio is not
/// reached, and otherwise not resolved.
pub fn tail_verdict(sensitivity_ps: f64, design_ps: f64, floor_ps: f64) -> Result<Held> {
    if ![sensitivity_ps, design_ps, floor_ps].iter().all(|value| value.is_finite() && *value >= 0.0) {
        bail!("tail errors {} and {} ps with a floor of {} ps are not all numbers of zero or more", sensitivity_ps, design_ps, floor_ps);
    }
    Ok(if sensitivity_ps >= TAIL_CLAIM_RATIO * design_ps.max(floor_ps) {
        Held::Held
    } else if design_ps > floor_ps {
        Held::NotHeld
    } else {
        Held::NotResolved
    })
}

/// The allowed difference between a cluster's sensitivity and the sum of its devices',
/// ps per volt.
pub fn additivity_limit(devices_ps_per_v: f64) -> f64 {
    (ADDITIVITY_SHARE * devices_ps_per_v.abs()).max(ADDITIVITY_FLOOR_PS_PER_V)
}

/// One cluster's sensitivity at one point and kind against the sum of the per-device
/// sensitivities of its devices, both in ps per volt of gate shift.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct AdditivityItem {
    pub cell: String,
    pub arc: String,
    pub point: (f64, f64),
    pub kind: String,
    /// nmos or pmos, traced or every device of that type
    pub cluster: String,
    pub devices: Vec<String>,
    pub cluster_ps_per_v: f64,
    pub devices_ps_per_v: f64,
    pub limit_ps_per_v: f64,
    pub pass: bool,
}

impl AdditivityItem {
    pub fn describe(&self) -> String {
        format!(
            "{} {} {} at {} ns, {} pF, {} cluster ({}): {:.2} ps/V against {:.2} ps/V summed over its devices, limit {:.2} ps/V{}",
            self.cell,
            self.arc,
            self.kind,
            self.point.0,
            self.point.1,
            self.cluster,
            self.devices.join(" "),
            self.cluster_ps_per_v,
            self.devices_ps_per_v,
            self.limit_ps_per_v,
            if self.pass { "" } else { ", fails" }
        )
    }
}

/// Judges a cluster sensitivity against the summed device sensitivities. A value that
/// is not a number fails.
pub fn judge_additivity(cluster_ps_per_v: f64, devices_ps_per_v: f64) -> Result<(f64, bool)> {
    if !cluster_ps_per_v.is_finite() || !devices_ps_per_v.is_finite() {
        bail!("cluster sensitivity {} ps/V against {} ps/V summed over its devices is not a number", cluster_ps_per_v, devices_ps_per_v);
    }
    let limit = additivity_limit(devices_ps_per_v);
    Ok((limit, (cluster_ps_per_v - devices_ps_per_v).abs() <= limit))
}

fn linear_steps(response: &Response) -> Result<Vec<f64>> {
    match response {
        Response::Linear { steps, .. } => Ok(steps.iter().map(|step| step.g).collect()),
        Response::Surface { .. } => bail!("a surface has no steps"),
    }
}

/// The additivity check of both clusters, for every kind at one point: the traced
/// clusters, the literal ones or both, as `literal` lists them. Each member is stepped
/// alone by its cluster's sigma, so that the two sides differ only by the
/// interaction of the members, not by the bend of each device's response with its step.
pub fn additivity_items(store: &Store, cell: &Cell, point: &Point, literal: &[bool]) -> Result<Vec<AdditivityItem>> {
    let arc = cell.arcs.get(point.arc).with_context(|| format!("{} has no arc {}", cell.name, point.arc))?;
    let mut items = Vec::new();
    for edge in OutputEdge::BOTH {
        let transient = transient_of(arc, edge)?;
        let nominal = edge_values(store, cell, point, Purpose::Nominal { half_step: false }, edge)?;
        for literal in literal.iter().copied() {
            let estimator = if literal { Estimator::ClusterLiteral } else { Estimator::Cluster };
            let clusters = clusters_of(cell, point.arc, transient, literal)?;
            let stepped = edge_responses(store, estimator, cell, point, edge, false)?;
            for (slot, k) in edge.kinds().iter().enumerate() {
                let cluster_g = linear_steps(&stepped[slot])?;
                for (index, (name, members, sigma)) in [("nmos", &clusters.nmos, clusters.nmos_sigma), ("pmos", &clusters.pmos, clusters.pmos_sigma)].into_iter().enumerate() {
                    let mut devices_ps_per_v = 0.0;
                    for member in members {
                        let alone = edge_values(store, cell, point, Purpose::Member { device: *member, transient, literal }, edge)?;
                        devices_ps_per_v += (alone[slot] - nominal[slot]) / PS_IN_NS / sigma;
                    }
                    let cluster_ps_per_v = cluster_g[index] / PS_IN_NS / sigma;
                    let (limit, pass) = judge_additivity(cluster_ps_per_v, devices_ps_per_v).with_context(|| format!("{} {} {}", cell.name, arc_label(arc), KINDS[*k]))?;
                    items.push(AdditivityItem {
                        cell: cell.name.clone(),
                        arc: arc_label(arc),
                        point: (point.slew, point.load),
                        kind: KINDS[*k].to_string(),
                        cluster: if literal { format!("every {}", name) } else { name.to_string() },
                        devices: members.iter().map(|member| cell.devices[*member].name.clone()).collect(),
                        cluster_ps_per_v,
                        devices_ps_per_v,
                        limit_ps_per_v: limit,
                        pass,
                    });
                }
            }
        }
    }
    Ok(items)
}

/// The p quantile of a set of values, interpolated linearly between order statistics
/// at (n - 1) p.
pub fn quantile(values: &[f64], p: f64) -> Result<f64> {
    if values.is_empty() || !(0.0..=1.0).contains(&p) || values.iter().any(|value| !value.is_finite()) {
        bail!("the {} quantile of {} values, of which some are not numbers", p, values.len());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let at = (sorted.len() - 1) as f64 * p;
    let low = at.floor() as usize;
    let high = at.ceil() as usize;
    Ok(sorted[low] + (at - low as f64) * (sorted[high] - sorted[low]))
}

/// The median of a set of values.
pub fn median(values: &[f64]) -> Result<f64> {
    quantile(values, 0.5)
}

/// The item with the largest key; the first of equal ones. No items, or a key that is
/// not a number, fails.
pub fn largest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Result<&T> {
    let mut best: Option<(&T, f64)> = None;
    for item in items {
        let value = key(item);
        if value.is_nan() {
            bail!("an item's value is not a number");
        }
        if best.is_none_or(|(_, found)| value > found) {
            best = Some((item, value));
        }
    }
    best.map(|(item, _)| item).context("no items to take the largest of")
}

/// One estimator's sigma at one tested point and kind, against Monte Carlo.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct EstimateItem {
    pub estimator: String,
    pub arc: String,
    pub point: (f64, f64),
    pub kind: String,
    pub sigma_ps: f64,
    pub monte_carlo_ps: f64,
    pub error_ps: f64,
    /// error over the Monte Carlo sigma
    pub relative: f64,
    /// within max(15%, 0.3 ps) of Monte Carlo, the bound of the sigma gate
    pub within_gate: bool,
    /// the largest difference of predicted and simulated value over the samples beyond
    /// two sigma, each taken from its own nominal run
    pub tail_error_ps: f64,
    pub tail_samples: usize,
    /// the change of the tail error when the estimator's runs are repeated at half the
    /// step, for the estimators whose tail claim is judged; None for the others
    pub tail_floor_ps: Option<f64>,
    /// mean of the prediction over the samples less its nominal value
    pub mean_shift_ps: f64,
    pub skewness: f64,
}

/// Monte Carlo at one tested point and kind.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct MonteCarloItem {
    pub arc: String,
    pub point: (f64, f64),
    pub kind: String,
    pub sigma_ps: f64,
    /// mean over the samples less the nominal run at their step
    pub mean_shift_ps: f64,
    pub skewness: f64,
}

/// Each estimator's responses at a point, by estimator and KINDS position.
fn responses(store: &Store, cell: &Cell, point: &Point, estimators: &[Estimator], half_step: bool) -> Result<Vec<[Response; 4]>> {
    let mut all = Vec::new();
    for estimator in estimators {
        let mut by_kind: [Option<Response>; 4] = Default::default();
        for edge in OutputEdge::BOTH {
            let [first, second] = edge_responses(store, *estimator, cell, point, edge, half_step)?;
            by_kind[edge.kinds()[0]] = Some(first);
            by_kind[edge.kinds()[1]] = Some(second);
        }
        all.push(by_kind.map(|response| response.expect("both edges give every kind")));
    }
    Ok(all)
}

/// Every estimator against Monte Carlo at one tested point of one arc.
pub fn point_items(store: &Store, cell: &Cell, point: &Point, population: &[Vec<f64>]) -> Result<(Vec<EstimateItem>, Vec<MonteCarloItem>)> {
    if population.len() != SAMPLES {
        bail!("{}: the population holds {} samples, not {}", cell.name, population.len(), SAMPLES);
    }
    let arc = arc_label(cell.arcs.get(point.arc).with_context(|| format!("{} has no arc {}", cell.name, point.arc))?);
    let shifts = sample_shifts(cell, population)?;
    let samples = (0..SAMPLES).map(|sample| kinds(store, cell, point, Purpose::MonteCarlo { sample })).collect::<Result<Vec<_>>>()?;
    let nominal_half = kinds(store, cell, point, Purpose::Nominal { half_step: true })?;
    let halved = responses(store, cell, point, &TAIL_JUDGED, true)?;
    let responses = responses(store, cell, point, &Estimator::ALL, false)?;

    let mut items = Vec::new();
    let mut carlo = Vec::new();
    for (k, kind) in KINDS.iter().enumerate() {
        let simulated: Vec<f64> = samples.iter().map(|values| values[k]).collect();
        let Moments { mean, sigma, skewness } = Moments::of(&simulated).with_context(|| format!("{} {} {}: Monte Carlo", cell.name, arc, kind))?;
        carlo.push(MonteCarloItem { arc: arc.clone(), point: (point.slew, point.load), kind: kind.to_string(), sigma_ps: sigma / PS_IN_NS, mean_shift_ps: (mean - nominal_half[k]) / PS_IN_NS, skewness });
        let tail: Vec<usize> = (0..SAMPLES).filter(|sample| (simulated[*sample] - mean).abs() > TAIL_SIGMAS * sigma).collect();
        if tail.is_empty() {
            bail!("{} {} {}: no Monte Carlo sample lies beyond {} sigma", cell.name, arc, kind, TAIL_SIGMAS);
        }
        for (estimator, by_kind) in Estimator::ALL.iter().zip(&responses) {
            let response = &by_kind[k];
            let predicted = shifts.iter().map(|shift| response.at(shift)).collect::<Result<Vec<f64>>>()?;
            let estimate = response.sigma(&shifts)?;
            let spread = Moments::of(&predicted).with_context(|| format!("{} {} {}: the {} prediction", cell.name, arc, kind, estimator.name()))?;
            let tail_error_of = |response: &Response| -> Result<f64> {
                let mut largest = 0.0f64;
                for sample in &tail {
                    let predicted = response.at(&shifts[*sample])? - response.nominal();
                    largest = largest.max((predicted - (simulated[*sample] - nominal_half[k])).abs());
                }
                Ok(largest)
            };
            let tail_error = tail_error_of(response)?;
            let tail_floor = match TAIL_JUDGED.iter().position(|judged| judged == estimator) {
                Some(index) => Some((tail_error_of(&halved[index][k])? - tail_error).abs() / PS_IN_NS),
                None => None,
            };
            if !estimate.is_finite() || estimate == 0.0 {
                bail!("{} {} {}: the {} sigma is {}", cell.name, arc, kind, estimator.name(), estimate);
            }
            let error = (estimate - sigma).abs();
            items.push(EstimateItem {
                estimator: estimator.name().to_string(),
                arc: arc.clone(),
                point: (point.slew, point.load),
                kind: kind.to_string(),
                sigma_ps: estimate / PS_IN_NS,
                monte_carlo_ps: sigma / PS_IN_NS,
                error_ps: error / PS_IN_NS,
                relative: error / sigma,
                within_gate: error <= bound_ns(sigma),
                tail_error_ps: tail_error / PS_IN_NS,
                tail_samples: tail.len(),
                tail_floor_ps: tail_floor,
                mean_shift_ps: (spread.mean - response.nominal()) / PS_IN_NS,
                skewness: spread.skewness,
            });
        }
    }
    Ok((items, carlo))
}

/// One estimator's figures on one cell, over every tested point and kind.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Summary {
    pub cell: String,
    pub estimator: String,
    pub devices: usize,
    pub runs_a_point: usize,
    /// tested points over all arcs
    pub points: usize,
    pub runs: usize,
    pub items: usize,
    pub within_gate: usize,
    pub median_error_ps: f64,
    pub largest_error: EstimateItem,
    pub largest_relative: EstimateItem,
    pub largest_tail: EstimateItem,
}

/// Runs a point of an estimator on a cell of `devices` devices; Monte Carlo is named
/// `monte_carlo`.
pub fn runs_a_point(estimator: &str, devices: usize) -> Result<usize> {
    if estimator == "monte_carlo" {
        return Ok(SAMPLES);
    }
    Ok(Estimator::from_name(estimator)?.runs_a_point(devices))
}

/// Summaries of every estimator on one cell from its items.
pub fn summaries(cell: &Cell, points: usize, items: &[EstimateItem]) -> Result<Vec<Summary>> {
    let mut out = Vec::new();
    for estimator in Estimator::ALL {
        let own: Vec<EstimateItem> = items.iter().filter(|item| item.estimator == estimator.name()).cloned().collect();
        if own.is_empty() {
            bail!("{}: no {} items", cell.name, estimator.name());
        }
        let errors: Vec<f64> = own.iter().map(|item| item.error_ps).collect();
        let per_point = estimator.runs_a_point(cell.devices.len());
        out.push(Summary {
            cell: cell.name.clone(),
            estimator: estimator.name().to_string(),
            devices: cell.devices.len(),
            runs_a_point: per_point,
            points,
            runs: per_point * points,
            items: own.len(),
            within_gate: own.iter().filter(|item| item.within_gate).count(),
            median_error_ps: median(&errors)?,
            largest_error: largest(&own, |item| item.error_ps)?.clone(),
            largest_relative: largest(&own, |item| item.relative)?.clone(),
            largest_tail: largest(&own, |item| item.tail_error_ps)?.clone(),
        });
    }
    Ok(out)
}

/// One quantile of the tail point for one estimator or Monte Carlo, as a deviation
/// from its own nominal run.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct TailItem {
    pub estimator: String,
    pub kind: String,
    pub quantile: f64,
    pub value_ps: f64,
    /// the same at half the step
    pub finer_ps: f64,
    /// against Monte Carlo at the step; zero for Monte Carlo itself
    pub error_ps: f64,
    /// the largest change of the Monte Carlo, sensitivity or design value of this kind and
    /// quantile when the step is halved
    pub floor_ps: f64,
}

/// The quantiles of every estimator and of Monte Carlo over the tail population at one
/// point, at the step and at half of it.
pub fn tail_items(store: &Store, cell: &Cell, point: &Point, population: &[Vec<f64>]) -> Result<Vec<TailItem>> {
    if population.len() != TAIL_SAMPLES {
        bail!("{}: the tail population holds {} samples, not {}", cell.name, population.len(), TAIL_SAMPLES);
    }
    let shifts = sample_shifts(cell, population)?;
    let mut items = Vec::new();
    let coarse = responses(store, cell, point, &Estimator::ALL, false)?;
    let fine = responses(store, cell, point, &Estimator::ALL, true)?;
    let carlo = |finer: bool| -> Result<(Vec<[f64; 4]>, [f64; 4])> {
        let samples = (0..TAIL_SAMPLES).map(|sample| kinds(store, cell, point, Purpose::Tail { sample, finer })).collect::<Result<Vec<_>>>()?;
        Ok((samples, kinds(store, cell, point, Purpose::TailNominal { finer })?))
    };
    let (samples, nominal) = carlo(false)?;
    let (finer_samples, finer_nominal) = carlo(true)?;
    for (k, kind) in KINDS.iter().enumerate() {
        for p in QUANTILES {
            let simulated: Vec<f64> = samples.iter().map(|values| values[k] - nominal[k]).collect();
            let finer: Vec<f64> = finer_samples.iter().map(|values| values[k] - finer_nominal[k]).collect();
            let reference = quantile(&simulated, p)?;
            let mut rows = vec![("monte_carlo".to_string(), reference, quantile(&finer, p)?)];
            for (index, estimator) in Estimator::ALL.iter().enumerate() {
                let at = |response: &Response| -> Result<f64> {
                    let predicted = shifts.iter().map(|shift| Ok(response.at(shift)? - response.nominal())).collect::<Result<Vec<f64>>>()?;
                    quantile(&predicted, p)
                };
                rows.push((estimator.name().to_string(), at(&coarse[index][k])?, at(&fine[index][k])?));
            }
            let judged: Vec<&str> = std::iter::once("monte_carlo").chain(TAIL_JUDGED.iter().map(|estimator| estimator.name())).collect();
            let floor = rows.iter().filter(|(name, _, _)| judged.contains(&name.as_str())).map(|(_, value, finer)| (value - finer).abs()).fold(0.0, f64::max);
            for (estimator, value, finer) in rows {
                items.push(TailItem {
                    estimator,
                    kind: kind.to_string(),
                    quantile: p,
                    value_ps: value / PS_IN_NS,
                    finer_ps: finer / PS_IN_NS,
                    error_ps: (value - reference).abs() / PS_IN_NS,
                    floor_ps: floor / PS_IN_NS,
                });
            }
        }
    }
    Ok(items)
}

/// Whether a claim of the survey held in this study.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Held {
    Held,
    NotHeld,
    /// the errors compared lie too near the numerical floor to decide
    NotResolved,
    /// a figure that the study reports without a verdict
    Figure,
}

impl Held {
    pub fn text(self) -> &'static str {
        match self {
            Held::Held => "held",
            Held::NotHeld => "did not hold",
            Held::NotResolved => "not resolved",
            Held::Figure => "a figure, not judged",
        }
    }

    fn of(held: bool) -> Held {
        if held {
            Held::Held
        } else {
            Held::NotHeld
        }
    }
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Claim {
    pub claim: String,
    pub cell: String,
    pub measured: String,
    pub held: Held,
}

fn summary<'a>(summaries: &'a [Summary], cell: &str, estimator: Estimator) -> Result<&'a Summary> {
    summaries.iter().find(|summary| summary.cell == cell && summary.estimator == estimator.name()).with_context(|| format!("no {} summary of {}", estimator.name(), cell))
}

/// An estimator item with its cell, as the claims read them.
pub struct CellItem<'a> {
    pub cell: String,
    pub item: &'a EstimateItem,
}

/// The survey's claims against the figures of each cell.
pub fn claims(summaries: &[Summary], items: &[CellItem], cells: &[String]) -> Result<Vec<Claim>> {
    let mut out = Vec::new();
    for cell in cells {
        for estimator in [Estimator::Cluster, Estimator::ClusterLiteral] {
            let own = summary(summaries, cell, estimator)?;
            let worst = &own.largest_relative;
            out.push(Claim {
                claim: format!("the {} method within {:.0}% of Monte Carlo", if estimator == Estimator::Cluster { "cluster" } else { "literal cluster" }, CLUSTER_CLAIM * 100.0),
                cell: cell.clone(),
                measured: format!("largest error {:.1}% ({} {} at {} ns, {} pF)", worst.relative * 100.0, worst.arc, worst.kind, significant(worst.point.0, 5), significant(worst.point.1, 5)),
                held: Held::of(worst.relative <= CLUSTER_CLAIM),
            });
        }
        let sensitivity = summary(summaries, cell, Estimator::Sensitivity)?;
        let design = summary(summaries, cell, Estimator::Design)?;
        let floor = items
            .iter()
            .filter(|item| item.cell == *cell)
            .flat_map(|item| item.item.tail_floor_ps)
            .fold(0.0, f64::max);
        let (sensitivity_tail, design_tail) = (sensitivity.largest_tail.tail_error_ps, design.largest_tail.tail_error_ps);
        out.push(Claim {
            claim: "the statistical DoE about two orders of magnitude better than sensitivity analysis in the tail".to_string(),
            cell: cell.clone(),
            measured: format!("largest tail error {:.3} ps against {:.3} ps, a ratio of {:.1}, floor {:.3} ps", design_tail, sensitivity_tail, sensitivity_tail / design_tail, floor),
            held: tail_verdict(sensitivity_tail, design_tail, floor)?,
        });

        // (2n + 1) / (n + 1) lies below two for every n, so this is a figure
        let overhead = design.runs_a_point as f64 / sensitivity.runs_a_point as f64;
        out.push(Claim {
            claim: "the statistical DoE takes twice the runs of sensitivity analysis".to_string(),
            cell: cell.clone(),
            measured: format!("{} runs a point against {}, {:.2} times", design.runs_a_point, sensitivity.runs_a_point, overhead),
            held: Held::Figure,
        });

        // judged against the survey's Monte Carlo of 4000 samples, since the bench's 200
        // are set by its own sigma check
        let simple = design.devices <= SIMPLE_DEVICES;
        let wanted = if simple { 100.0 } else { 10.0 };
        let fewer = SAMPLES as f64 / design.runs_a_point as f64;
        let survey = TAIL_SAMPLES as f64 / design.runs_a_point as f64;
        out.push(Claim {
            claim: format!("the statistical DoE takes {} times fewer runs than a Monte Carlo of {} samples for a {} cell", wanted, TAIL_SAMPLES, if simple { "simple" } else { "complex" }),
            cell: cell.clone(),
            measured: format!("{} devices, {} runs a point: {:.0} times fewer than {} samples, {:.0} times fewer than the {} of this study", design.devices, design.runs_a_point, survey, TAIL_SAMPLES, fewer, SAMPLES),
            held: Held::of(survey >= wanted),
        });
    }
    Ok(out)
}

/// The tail claim at the tail point, kind by kind and quantile by quantile: not
/// resolved where both errors lie below the numerical floor.
pub fn tail_claims(cell: &str, items: &[TailItem]) -> Result<Vec<Claim>> {
    let mut out = Vec::new();
    for kind in KINDS {
        for p in QUANTILES {
            let find = |estimator: Estimator| {
                items
                    .iter()
                    .find(|item| item.kind == kind && item.quantile == p && item.estimator == estimator.name())
                    .with_context(|| format!("no {} {} quantile {} at the tail point", estimator.name(), kind, p))
            };
            let (sensitivity, design) = (find(Estimator::Sensitivity)?, find(Estimator::Design)?);
            let floor = design.floor_ps;
            let held = tail_verdict(sensitivity.error_ps, design.error_ps, floor)?;
            out.push(Claim {
                claim: format!("the statistical DoE about two orders of magnitude better than sensitivity analysis at the {:.3}% quantile", p * 100.0),
                cell: cell.to_string(),
                measured: format!("{}: error {:.4} ps against {:.4} ps, floor {:.4} ps", kind, design.error_ps, sensitivity.error_ps, floor),
                held,
            });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn additivity_just_inside_and_just_past_its_limits() {
        // 5% of 200 ps/V is 10 ps/V, above the 5 ps/V floor
        assert_eq!(judge_additivity(209.99, 200.0).unwrap(), (10.0, true));
        assert!(!judge_additivity(210.01, 200.0).unwrap().1);
        assert!(!judge_additivity(189.99, 200.0).unwrap().1);
        assert!(judge_additivity(-209.99, -200.0).unwrap().1);
        // 5% of 40 ps/V is 2 ps/V, so the floor of 0.05 ps per 10 mV holds
        assert_eq!(judge_additivity(44.99, 40.0).unwrap(), (5.0, true));
        assert!(!judge_additivity(45.01, 40.0).unwrap().1);
        assert!(!judge_additivity(34.99, 40.0).unwrap().1);
        assert!(judge_additivity(f64::NAN, 40.0).is_err());
        assert!(judge_additivity(40.0, f64::INFINITY).is_err());
    }

    #[test]
    fn largest_takes_the_larger_in_either_order() {
        let items = [("a", 1.0), ("b", 3.0)];
        assert_eq!(largest(&items, |item| item.1).unwrap().0, "b");
        let items = [("b", 3.0), ("a", 1.0)];
        assert_eq!(largest(&items, |item| item.1).unwrap().0, "b");
        let equal = [("first", 2.0), ("second", 2.0)];
        assert_eq!(largest(&equal, |item| item.1).unwrap().0, "first");
        assert!(largest(&[("a", 1.0), ("nan", f64::NAN)], |item| item.1).is_err());
        assert!(largest(&[] as &[(&str, f64)], |item| item.1).is_err());
    }

    #[test]
    fn quantiles_and_median_by_hand() {
        // sorted 1 2 4 8 16: (n - 1) p = 4 * 0.3 = 1.2 lies a fifth of the way from 2 to 4
        let values = [8.0, 1.0, 16.0, 2.0, 4.0];
        assert!((quantile(&values, 0.3).unwrap() - 2.4).abs() < 1e-12);
        assert_eq!(median(&values).unwrap(), 4.0);
        assert_eq!(median(&[3.0, 1.0]).unwrap(), 2.0);
        assert_eq!(quantile(&values, 0.0).unwrap(), 1.0);
        assert_eq!(quantile(&values, 1.0).unwrap(), 16.0);
        assert!(quantile(&values, 1.5).is_err());
        assert!(quantile(&[], 0.5).is_err());
        assert!(quantile(&[1.0, f64::NAN], 0.5).is_err());
    }

    // A made-up cell of two nmos in one cluster and one pmos, whose response is linear
    // in the shifts with a square term on the pmos. Seconds and volts.
    mod made_up {
        use super::super::*;
        use crate::cells::{Clusters, DeviceKind};
        use crate::estimate::estimators::{cluster_weights, design_point};
        use crate::estimate::sample;
        use crate::simulate::plan::{cluster_shifts, member_shifts, Values};

        const GAIN: [[f64; 3]; 4] = [[30e-12, 10e-12, -4e-12], [6e-12, 2e-12, 25e-12], [50e-12, 20e-12, 2e-12], [-3e-12, -1e-12, 40e-12]];
        const SQUARE: f64 = 2e-9;

        pub fn response(kind: usize, shifts: &[f64]) -> f64 {
            (20.0 + kind as f64) * 1e-12 + (0..3).map(|d| GAIN[kind][d] * shifts[d]).sum::<f64>() + SQUARE * shifts[1] * shifts[1]
        }

        fn values(shifts: &[f64]) -> Values {
            KINDS.iter().enumerate().map(|(k, kind)| (kind.to_string(), response(k, shifts))).collect()
        }

        pub fn cell() -> Cell {
            let mut cell = crate::estimate::testing::cell();
            let mut third = cell.devices[0].clone();
            third.name = "XN1".to_string();
            third.sigma = 0.006;
            cell.devices.push(third);
            assert_eq!(cell.devices[1].kind, DeviceKind::Pmos);
            // both nmos of 0.13 square micrometres at A = 0.0039 V um: 0.0039 / sqrt(0.26)
            let clusters = Clusters { nmos: vec![0, 2], pmos: vec![1], nmos_sigma: 0.0039 / 0.26f64.sqrt(), pmos_sigma: cell.devices[1].sigma };
            cell.clusters = vec![[clusters.clone(), clusters.clone()]; cell.arcs.len()];
            cell.literal = clusters;
            cell
        }

        pub fn population(cell: &Cell) -> Vec<Vec<f64>> {
            let names: Vec<String> = cell.devices.iter().map(|device| device.name.clone()).collect();
            sample::population(&cell.name, &names, SAMPLES).unwrap()
        }

        pub fn store(cell: &Cell, point: &Point) -> Store {
            let mut store = Store::default();
            let n = cell.devices.len();
            // the made-up response has no step, so a half-step run reads the same
            for half_step in [false, true] {
                store.insert(point, Purpose::Nominal { half_step }, values(&vec![0.0; n]));
                for device in 0..n {
                    let mut shifts = vec![0.0; n];
                    shifts[device] = cell.devices[device].sigma;
                    store.insert(point, Purpose::Sensitivity { device, half_step }, values(&shifts));
                }
                for axis in 0..n {
                    for plus in [true, false] {
                        store.insert(point, Purpose::Design { axis, plus, half_step }, values(&design_point(cell, axis, plus).unwrap()));
                    }
                }
            }
            for transient in [0, 1] {
                for pmos in [false, true] {
                    for literal in [false, true] {
                        store.insert(point, Purpose::Cluster { transient, pmos, literal, half_step: false }, values(&cluster_shifts(cell, point.arc, transient, pmos, literal).unwrap()));
                    }
                }
            }
            for transient in [0, 1] {
                for literal in [false, true] {
                    let clusters = clusters_of(cell, point.arc, transient, literal).unwrap();
                    for device in clusters.nmos.iter().chain(&clusters.pmos) {
                        store.insert(point, Purpose::Member { device: *device, transient, literal }, values(&member_shifts(cell, point.arc, *device, transient, literal).unwrap()));
                    }
                }
            }
            for (sample, z) in population(cell).iter().enumerate() {
                let shifts: Vec<f64> = z.iter().zip(&cell.devices).map(|(z, device)| z * device.sigma).collect();
                store.insert(point, Purpose::MonteCarlo { sample }, values(&shifts));
            }
            // the cluster variable weighs both nmos by area, which are equal here
            assert_eq!(cluster_weights(cell, &[0, 2], cell.literal.nmos_sigma).unwrap()[0], 0.5 / cell.literal.nmos_sigma);
            store
        }
    }

    #[test]
    fn the_design_meets_monte_carlo_on_a_quadratic_response() {
        let cell = made_up::cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let (items, carlo) = point_items(&made_up::store(&cell, &point), &cell, &point, &made_up::population(&cell)).unwrap();
        assert_eq!((items.len(), carlo.len()), (16, 4));
        for item in items.iter().filter(|item| item.estimator == "doe") {
            // the surface is the response itself, so only rounding is left
            assert!(item.error_ps < 1e-9 && item.tail_error_ps < 1e-9, "{:?}", item);
            let reference = carlo.iter().find(|carlo| carlo.kind == item.kind).unwrap();
            assert!((item.mean_shift_ps - reference.mean_shift_ps).abs() < 1e-9 && (item.skewness - reference.skewness).abs() < 1e-6, "{:?} {:?}", item, reference);
        }
        // the square term has a mean of SQUARE sigma^2 = 2e-9 * 0.007^2 s, 0.098 ps, times
        // 199 / 200, because the population's variance is one with the n - 1 denominator
        assert!(carlo.iter().all(|item| (item.mean_shift_ps - 0.098 * 0.995).abs() < 1e-9), "{:?}", carlo);
        let tail = |estimator: &str| items.iter().filter(|item| item.estimator == estimator).map(|item| item.tail_error_ps).fold(0.0, f64::max);
        assert!(tail("sensitivity") > 0.1 && tail("cluster") > tail("sensitivity"), "{} {}", tail("sensitivity"), tail("cluster"));

        let summaries = summaries(&cell, 1, &items).unwrap();
        assert_eq!(summaries.iter().map(|summary| summary.runs_a_point).collect::<Vec<_>>(), [4, 3, 3, 7]);
        let cell_items: Vec<CellItem> = items.iter().map(|item| CellItem { cell: cell.name.clone(), item }).collect();
        let claims = claims(&summaries, &cell_items, &[cell.name.clone()]).unwrap();
        assert_eq!(claims.len(), 5);
        // the design's tail error and the floor are rounding alone, so the ratio is far above 10^1.5
        assert_eq!(claims[2].held, Held::Held, "{:?}", claims[2]);
        assert_eq!(claims[3].held, Held::Figure, "{:?}", claims[3]);
        // three devices, seven runs a point: 4000 / 7 is above the hundred of a simple cell
        assert_eq!(claims[4].held, Held::Held, "{:?}", claims[4]);
    }

    #[test]
    fn a_point_without_monte_carlo_or_with_a_broken_run_fails() {
        let cell = made_up::cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let population = made_up::population(&cell);

        let mut store = made_up::store(&cell, &point);
        let mut short = store.values(&point, Purpose::MonteCarlo { sample: 7 }).unwrap().clone();
        short.remove("cell_rise");
        store.insert(&point, Purpose::MonteCarlo { sample: 7 }, short);
        let error = format!("{:#}", point_items(&store, &cell, &point, &population).unwrap_err());
        assert!(error.contains("Monte Carlo sample 7") && error.contains("cell_rise"), "{}", error);
        assert!(point_items(&Store::default(), &cell, &point, &population).is_err());

        for purpose in [Purpose::Design { axis: 2, plus: true, half_step: false }, Purpose::Cluster { transient: 1, pmos: false, literal: false, half_step: false }, Purpose::Nominal { half_step: true }] {
            let mut store = made_up::store(&cell, &point);
            let mut garbled = store.values(&point, purpose).unwrap().clone();
            garbled.insert("fall_transition".to_string(), f64::INFINITY);
            store.insert(&point, purpose, garbled);
            let error = format!("{:#}", point_items(&store, &cell, &point, &population).unwrap_err());
            assert!(error.contains("fall_transition"), "{:?}: {}", purpose, error);
        }
        assert!(point_items(&made_up::store(&cell, &point), &cell, &point, &population[..SAMPLES - 1]).is_err());
    }

    #[test]
    fn additivity_of_a_whole_cluster_passes_and_of_half_of_it_fails() {
        let cell = made_up::cell();
        let point = Point::new(&cell.name, 0, 0.1, 0.01);
        let mut store = made_up::store(&cell, &point);
        let items = additivity_items(&store, &cell, &point, &[false, true]).unwrap();
        assert_eq!(items.len(), 16);
        assert!(items.iter().all(|item| item.pass), "{:#?}", items);

        // the nmos cluster stepped on its first device alone
        let n = cell.devices.len();
        let mut alone = vec![0.0; n];
        alone[0] = cell.clusters[0][0].nmos_sigma;
        let values: crate::simulate::plan::Values = KINDS.iter().enumerate().map(|(k, kind)| (kind.to_string(), made_up::response(k, &alone))).collect();
        for transient in [0, 1] {
            store.insert(&point, Purpose::Cluster { transient, pmos: false, literal: false, half_step: false }, values.clone());
        }
        let items = additivity_items(&store, &cell, &point, &[false, true]).unwrap();
        let missed: Vec<&AdditivityItem> = items.iter().filter(|item| !item.pass).collect();
        assert!(!missed.is_empty() && missed.iter().all(|item| item.cluster == "nmos"), "{:#?}", missed);
    }

    #[test]
    fn tail_verdicts_at_their_limits() {
        let ratio = TAIL_CLAIM_RATIO;
        // resolved either way when the design's error is above the floor
        assert_eq!(tail_verdict(ratio * 0.1 + 1e-9, 0.1, 0.01).unwrap(), Held::Held);
        assert_eq!(tail_verdict(ratio * 0.1 - 1e-9, 0.1, 0.01).unwrap(), Held::NotHeld);
        // the design better than the floor: held only against the floor
        assert_eq!(tail_verdict(ratio * 0.02 + 1e-9, 0.001, 0.02).unwrap(), Held::Held);
        assert_eq!(tail_verdict(0.05, 0.001, 0.02).unwrap(), Held::NotResolved);
        // the design at the floor itself is not above it
        assert_eq!(tail_verdict(0.05, 0.02, 0.02).unwrap(), Held::NotResolved);
        assert_eq!(tail_verdict(0.05, 0.020001, 0.02).unwrap(), Held::NotHeld);
        // sensitivity better than the design
        assert_eq!(tail_verdict(0.01, 0.1, 0.001).unwrap(), Held::NotHeld);
        assert!(tail_verdict(f64::NAN, 0.1, 0.01).is_err());
        assert!(tail_verdict(0.1, -0.1, 0.01).is_err());
    }
}
