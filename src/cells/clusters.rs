use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

use super::truth::{logic_level, vector_text};
use super::{Arc, Clusters, Device, DeviceKind};
use crate::kit::Mismatch;
use crate::simulate::ngspice::RunValues;

const VDD: &str = "VDD";
const VSS: &str = "VSS";

/// Logic level of every net at one DC operating point, None between 10% and 90% of vdd.
pub type Levels = BTreeMap<String, Option<bool>>;

/// Levels of one input vector: the inputs from the row bits, the supplies, and every
/// net that the truth-table session reported.
pub fn row_levels(inputs: &[String], row: usize, volts: &RunValues, vdd: f64) -> Levels {
    let mut levels: Levels = volts.iter().map(|(net, v)| (net.clone(), logic_level(*v, vdd))).collect();
    for (k, input) in inputs.iter().enumerate() {
        levels.insert(input.clone(), Some((row >> k) & 1 == 1));
    }
    levels.insert(VDD.to_string(), Some(true));
    levels.insert(VSS.to_string(), Some(false));
    levels
}

/// Nets on a drain or source of at least one nmos and one pmos, supplies left out.
pub fn stage_outputs(devices: &[Device]) -> BTreeSet<&str> {
    let ends = |kind: DeviceKind| -> BTreeSet<&str> {
        devices
            .iter()
            .filter(|d| d.kind == kind)
            .flat_map(|d| [d.drain.as_str(), d.source.as_str()])
            .filter(|net| *net != VDD && *net != VSS)
            .collect()
    };
    ends(DeviceKind::Nmos).intersection(&ends(DeviceKind::Pmos)).copied().collect()
}

/// The rows of an arc's two operating points, its input at 0 and at 1.
pub fn arc_rows(inputs: &[String], arc: &Arc) -> Result<(usize, usize)> {
    let position = |pin: &str| inputs.iter().position(|name| name == pin);
    let k = position(&arc.input).with_context(|| format!("arc input {} is not an input", arc.input))?;
    let mut row = 0;
    for (pin, level) in &arc.side {
        let j = position(pin).with_context(|| format!("side state names {}, which is not an input", pin))?;
        if j == k {
            bail!("the side state of arc {}->{} holds its own input", arc.input, arc.output);
        }
        if *level {
            row |= 1 << j;
        }
    }
    if arc.side.len() + 1 != inputs.len() {
        bail!(
            "arc {}->{}: the side state names {} of the {} other inputs",
            arc.input,
            arc.output,
            arc.side.len(),
            inputs.len() - 1
        );
    }
    Ok((row, row | 1 << k))
}

fn level_of(cell: &str, levels: &Levels, net: &str, vector: &str) -> Result<bool> {
    let level = levels
        .get(net)
        .with_context(|| format!("cell {}: no level of net {} at input vector {}", cell, net, vector))?;
    (*level)
        .with_context(|| format!("cell {}: net {} is between 10% and 90% of vdd at input vector {}", cell, net, vector))
}

/// A search for conducting paths from a stage output to a rail.
struct Search<'a> {
    devices: &'a [Device],
    conducting: Vec<bool>,
    rail: &'a str,
    stages: &'a BTreeSet<&'a str>,
    visited: Vec<&'a str>,
    path: Vec<usize>,
    found: BTreeSet<usize>,
}

impl<'a> Search<'a> {
    /// Adds every device on a simple path of conducting devices from `net` to the
    /// rail that passes through no supply and no other stage output.
    fn walk(&mut self, net: &'a str) {
        let devices = self.devices;
        for (index, device) in devices.iter().enumerate() {
            if !self.conducting[index] || self.path.contains(&index) {
                continue;
            }
            let next = if device.drain == net {
                device.source.as_str()
            } else if device.source == net {
                device.drain.as_str()
            } else {
                continue;
            };
            if next == self.rail {
                self.found.extend(self.path.iter().copied());
                self.found.insert(index);
                continue;
            }
            if next == VDD || next == VSS || self.stages.contains(next) || self.visited.contains(&next) {
                continue;
            }
            self.visited.push(next);
            self.path.push(index);
            self.walk(next);
            self.path.pop();
            self.visited.pop();
        }
    }
}

/// The devices on conducting paths from every switching stage output to its rail at
/// each of an arc's two operating points, nmos and pmos, as ascending indices into
/// `devices`. `points` holds each point's input vector and levels.
pub fn trace_points(
    cell: &str,
    devices: &[Device],
    output: &str,
    points: [(&str, &Levels); 2],
) -> Result<[[Vec<usize>; 2]; 2]> {
    // a stage output without a level at either point fails, because whether it switches is then undecided
    let stages = stage_outputs(devices);
    let mut switching = Vec::new();
    for stage in &stages {
        let low = level_of(cell, points[0].1, stage, points[0].0)?;
        let high = level_of(cell, points[1].1, stage, points[1].0)?;
        if low != high {
            switching.push(*stage);
        }
    }
    if !switching.contains(&output) {
        bail!(
            "cell {}: output {} is not a stage output that switches between input vectors {} and {}",
            cell,
            output,
            points[0].0,
            points[1].0
        );
    }

    let mut found_at: [[Vec<usize>; 2]; 2] = Default::default();
    for (index, (vector, levels)) in points.into_iter().enumerate() {
        let mut nmos = BTreeSet::new();
        let mut pmos = BTreeSet::new();
        let mut on = Vec::with_capacity(devices.len());
        for device in devices {
            let gate = level_of(cell, levels, &device.gate, vector)?;
            on.push(gate == (device.kind == DeviceKind::Nmos));
        }
        for (kind, rail, found) in [(DeviceKind::Nmos, VSS, &mut nmos), (DeviceKind::Pmos, VDD, &mut pmos)] {
            for stage in &switching {
                let mut search = Search {
                    devices,
                    conducting: devices.iter().zip(&on).map(|(d, on)| *on && d.kind == kind).collect(),
                    rail,
                    stages: &stages,
                    visited: vec![*stage],
                    path: Vec::new(),
                    found: BTreeSet::new(),
                };
                search.walk(stage);
                found.extend(search.found);
            }
        }
        found_at[index] = [nmos.into_iter().collect(), pmos.into_iter().collect()];
    }
    Ok(found_at)
}

/// The devices on conducting paths from the switching stage outputs to their rails at
/// either of the two points, nmos and pmos.
pub fn trace(
    cell: &str,
    devices: &[Device],
    output: &str,
    points: [(&str, &Levels); 2],
) -> Result<(Vec<usize>, Vec<usize>)> {
    let found = trace_points(cell, devices, output, points)?;
    union_of(cell, &found, points)
}

/// The union of both points of a trace, which must hold both device types.
fn union_of(cell: &str, found: &[[Vec<usize>; 2]; 2], points: [(&str, &Levels); 2]) -> Result<(Vec<usize>, Vec<usize>)> {
    let union = |kind: usize| found[0][kind].iter().chain(&found[1][kind]).copied().collect::<BTreeSet<usize>>();
    let (nmos, pmos) = (union(0), union(1));
    for (name, found) in [("nmos", &nmos), ("pmos", &pmos)] {
        if found.is_empty() {
            bail!(
                "cell {}: no {} conducts from a switching stage output to its rail at input vectors {} and {}",
                cell,
                name,
                points[0].0,
                points[1].0
            );
        }
    }
    Ok((nmos.into_iter().collect(), pmos.into_iter().collect()))
}

/// The clusters of the edge that ends at point `after` of a trace: for each device type
/// the devices that conduct there, which drive the new levels, or, where none of that
/// type conducts there, those of the point before. In a cell of one stage this is the
/// union of both points; in a cell of two stages it keeps each stage's devices of the
/// transition and leaves out those that held the old levels.
pub fn edge_members(found: &[[Vec<usize>; 2]; 2], after: usize) -> Result<(Vec<usize>, Vec<usize>)> {
    if after > 1 {
        bail!("a trace has points 0 and 1, not {}", after);
    }
    let pick = |kind: usize| if found[after][kind].is_empty() { found[1 - after][kind].clone() } else { found[after][kind].clone() };
    Ok((pick(0), pick(1)))
}

/// Threshold sigma of one device with the gate area of the whole cluster, volts.
pub fn cluster_sigma(devices: &[Device], cluster: &[usize], a: f64) -> f64 {
    let area: f64 = cluster.iter().map(|&i| devices[i].m * devices[i].w * devices[i].l * 1e12).sum();
    a / area.sqrt()
}

fn clusters(devices: &[Device], nmos: Vec<usize>, pmos: Vec<usize>, mismatch: &Mismatch) -> Clusters {
    Clusters {
        nmos_sigma: cluster_sigma(devices, &nmos, mismatch.nmos.value),
        pmos_sigma: cluster_sigma(devices, &pmos, mismatch.pmos.value),
        nmos,
        pmos,
    }
}

/// The clusters of an arc for its input rising and falling, traced at its two
/// operating points. `levels` holds one entry per input vector.
pub fn arc_clusters(
    cell: &str,
    devices: &[Device],
    inputs: &[String],
    arc: &Arc,
    levels: &[Levels],
    mismatch: &Mismatch,
) -> Result<[Clusters; 2]> {
    let context = || format!("cell {}: arc {}->{} when {}", cell, arc.input, arc.output, arc.when());
    let (low, high) = arc_rows(inputs, arc).with_context(context)?;
    let point = |row: usize| -> Result<(String, &Levels)> {
        let at = levels
            .get(row)
            .with_context(|| format!("{}: no levels for input vector {}", context(), vector_text(inputs, row)))?;
        Ok((vector_text(inputs, row), at))
    };
    let (low, high) = (point(low)?, point(high)?);
    let points = [(low.0.as_str(), low.1), (high.0.as_str(), high.1)];
    let found = trace_points(cell, devices, &arc.output, points).with_context(context)?;
    union_of(cell, &found, points).with_context(context)?;

    // the rising input ends at the high point, the falling one at the low point
    let mut by_transient = Vec::new();
    for after in [1, 0] {
        let (nmos, pmos) = edge_members(&found, after)?;
        by_transient.push(clusters(devices, nmos, pmos, mismatch));
    }
    Ok([by_transient[0].clone(), by_transient[1].clone()])
}

/// Every nmos and every pmos of the cell as the two clusters.
pub fn literal_clusters(cell: &str, devices: &[Device], mismatch: &Mismatch) -> Result<Clusters> {
    let of = |kind| -> Vec<usize> { (0..devices.len()).filter(|&i| devices[i].kind == kind).collect() };
    let (nmos, pmos) = (of(DeviceKind::Nmos), of(DeviceKind::Pmos));
    if nmos.is_empty() || pmos.is_empty() {
        bail!("cell {} lacks an nmos or a pmos, so it has no literal clusters", cell);
    }
    Ok(clusters(devices, nmos, pmos, mismatch))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::build_cell;
    use crate::cells::testing::{names, scratch, state, NGSPICE};
    use crate::cells::{Cell, Sense};
    use crate::kit::{device_sigma, SourceLine};

    fn mos(name: &str, kind: DeviceKind, drain: &str, gate: &str, source: &str) -> Device {
        let bulk = if kind == DeviceKind::Nmos { VSS } else { VDD };
        Device {
            name: name.into(),
            kind,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            bulk: bulk.into(),
            w: 1e-6,
            l: 0.13e-6,
            m: 1.0,
            sigma: 0.0,
        }
    }

    fn levels(pairs: &[(&str, Option<bool>)]) -> Levels {
        pairs.iter().map(|(net, level)| (net.to_string(), *level)).collect()
    }

    /// The kit's o21ai_1 wiring: XP0 and XP1 in series, XN0 and XN2 in parallel under XN1.
    fn o21ai() -> Vec<Device> {
        use DeviceKind::{Nmos, Pmos};
        vec![
            mos("XP0", Pmos, "net14", "A1", VDD),
            mos("XP1", Pmos, "Y", "A2", "net14"),
            mos("XP2", Pmos, "Y", "B1", VDD),
            mos("XN0", Nmos, "net1", "A2", VSS),
            mos("XN2", Nmos, "net1", "A1", VSS),
            mos("XN1", Nmos, "Y", "B1", "net1"),
        ]
    }

    /// Levels of the o21ai at A1=1 A2=0 with B1 at 0 and at 1.
    fn o21ai_points(a2: Option<bool>) -> [Levels; 2] {
        let at = |b1: bool, y: bool| {
            levels(&[
                ("A1", Some(true)),
                ("A2", a2),
                ("B1", Some(b1)),
                ("Y", Some(y)),
                (VDD, Some(true)),
                (VSS, Some(false)),
            ])
        };
        [at(false, true), at(true, false)]
    }

    fn device_names(devices: &[Device], cluster: &[usize]) -> Vec<String> {
        let mut names: Vec<String> = cluster.iter().map(|&i| devices[i].name.clone()).collect();
        names.sort();
        names
    }

    fn relative(value: f64, expected: f64) -> f64 {
        (value - expected).abs() / expected
    }

    #[test]
    fn stage_outputs_of_o21ai_and_an_inverter_pair() {
        assert_eq!(stage_outputs(&o21ai()).into_iter().collect::<Vec<_>>(), ["Y"]);
        let pair = [
            mos("XN0", DeviceKind::Nmos, "mid", "A", VSS),
            mos("XP0", DeviceKind::Pmos, "mid", "A", VDD),
            mos("XN1", DeviceKind::Nmos, "Y", "mid", VSS),
            mos("XP1", DeviceKind::Pmos, "Y", "mid", VDD),
        ];
        assert_eq!(stage_outputs(&pair).into_iter().collect::<Vec<_>>(), ["Y", "mid"]);
    }

    #[test]
    fn rows_of_an_arc() {
        let inputs = names(&["A1", "A2", "B1"]);
        let arc = |side: &[(&str, bool)]| Arc {
            input: "B1".into(),
            output: "Y".into(),
            side: side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
            sense: Sense::NegativeUnate,
        };
        // A1 is bit 0 and B1 bit 2: 0b001 and 0b101
        assert_eq!(arc_rows(&inputs, &arc(&[("A1", true), ("A2", false)])).unwrap(), (1, 5));
        assert_eq!(arc_rows(&inputs, &arc(&[("A1", false), ("A2", true)])).unwrap(), (2, 6));
        assert!(arc_rows(&inputs, &arc(&[("A1", true)])).is_err());
        assert!(arc_rows(&inputs, &arc(&[("A1", true), ("C", false)])).is_err());
        assert!(arc_rows(&inputs, &arc(&[("A1", true), ("B1", false)])).is_err());
    }

    #[test]
    fn levels_of_a_row() {
        let volts = RunValues::from([("Y".to_string(), 1.2), ("net1".to_string(), 0.6), ("net2".to_string(), 0.01)]);
        let levels = row_levels(&names(&["A", "B"]), 2, &volts, 1.2);
        assert_eq!(
            levels,
            self::levels(&[
                ("A", Some(false)),
                ("B", Some(true)),
                ("Y", Some(true)),
                ("net1", None),
                ("net2", Some(false)),
                (VDD, Some(true)),
                (VSS, Some(false)),
            ])
        );
    }

    #[test]
    fn dangling_conducting_branch_is_left_out() {
        // XP1 conducts at both points (A2=0) but XP0 is off (A1=1), so net14 reaches no rail;
        // XN0 is off, so the nmos path at B1=1 runs through XN1 and XN2 only
        let devices = o21ai();
        let [low, high] = o21ai_points(Some(false));
        let (nmos, pmos) = trace("unit_o21ai", &devices, "Y", [("B1=0", &low), ("B1=1", &high)]).unwrap();
        assert_eq!((nmos.clone(), pmos.clone()), (vec![4, 5], vec![2]));
        assert_eq!(
            (device_names(&devices, &nmos), device_names(&devices, &pmos)),
            (names(&["XN1", "XN2"]), names(&["XP2"]))
        );
    }

    #[test]
    fn undefined_gate_level_fails() {
        let [low, high] = o21ai_points(None);
        let error =
            trace("unit_o21ai", &o21ai(), "Y", [("A1=1 B1=0", &low), ("A1=1 B1=1", &high)]).unwrap_err().to_string();
        assert!(error.contains("unit_o21ai") && error.contains("net A2") && error.contains("A1=1 B1=0"), "{}", error);
    }

    #[test]
    fn missing_gate_level_fails() {
        let [mut low, high] = o21ai_points(Some(false));
        low.remove("A1");
        let error = trace("unit_o21ai", &o21ai(), "Y", [("B1=0", &low), ("B1=1", &high)]).unwrap_err().to_string();
        assert!(error.contains("no level of net A1") && error.contains("B1=0"), "{}", error);
    }

    #[test]
    fn undefined_stage_output_fails() {
        let [low, mut high] = o21ai_points(Some(false));
        high.insert("Y".to_string(), None);
        let error = trace("unit_o21ai", &o21ai(), "Y", [("B1=0", &low), ("B1=1", &high)]).unwrap_err().to_string();
        assert!(error.contains("net Y") && error.contains("B1=1"), "{}", error);
    }

    #[test]
    fn output_that_does_not_switch_fails() {
        // A1=0 A2=0 keeps Y at 1 whatever B1 does
        let at = |b1: bool| levels(&[("A1", Some(false)), ("A2", Some(false)), ("B1", Some(b1)), ("Y", Some(true))]);
        let (low, high) = (at(false), at(true));
        let error = trace("unit_o21ai", &o21ai(), "Y", [("B1=0", &low), ("B1=1", &high)]).unwrap_err().to_string();
        assert!(error.contains("output Y") && error.contains("B1=0") && error.contains("B1=1"), "{}", error);
        let error = trace("unit_o21ai", &o21ai(), "Z", [("B1=0", &low), ("B1=1", &high)]).unwrap_err().to_string();
        assert!(error.contains("output Z"), "{}", error);
    }

    #[test]
    fn empty_cluster_fails() {
        // Y switches while A stays at 0, so no nmos ever conducts
        let devices = [mos("XN0", DeviceKind::Nmos, "Y", "A", VSS), mos("XP0", DeviceKind::Pmos, "Y", "A", VDD)];
        let low = levels(&[("A", Some(false)), ("Y", Some(true))]);
        let high = levels(&[("A", Some(false)), ("Y", Some(false))]);
        let error = trace("unit_inv", &devices, "Y", [("A=0", &low), ("A=0", &high)]).unwrap_err().to_string();
        assert!(error.contains("unit_inv") && error.contains("no nmos"), "{}", error);
    }

    #[test]
    fn path_through_another_stage_output_is_not_taken() {
        // XN0 joins Y to the stage output Z, whose XN1 conducts to VSS; Y reaches VSS
        // only through XN2, so XN0 and XN1 stay out
        use DeviceKind::{Nmos, Pmos};
        let devices = [
            mos("XN2", Nmos, "Y", "A", VSS),
            mos("XN0", Nmos, "Y", "B", "Z"),
            mos("XP0", Pmos, "Y", "A", VDD),
            mos("XN1", Nmos, "Z", "B", VSS),
            mos("XP1", Pmos, "Z", "B", VDD),
        ];
        let at = |a: bool| levels(&[("A", Some(a)), ("B", Some(true)), ("Y", Some(!a)), ("Z", Some(false))]);
        let (low, high) = (at(false), at(true));
        let (nmos, pmos) = trace("unit_two", &devices, "Y", [("A=0 B=1", &low), ("A=1 B=1", &high)]).unwrap();
        assert_eq!((nmos, pmos), (vec![0], vec![2]));
    }

    #[test]
    fn sigma_of_one_and_of_two_devices() {
        let devices = o21ai();
        // one device is its own sigma; two equal ones give 1/sqrt(2) of it
        let one = device_sigma(0.0039, 1e-6, 0.13e-6, 1.0);
        assert!(relative(cluster_sigma(&devices, &[3], 0.0039), one) < 1e-12);
        assert!(relative(cluster_sigma(&devices, &[3, 4], 0.0039), one / 2f64.sqrt()) < 1e-12);
    }

    #[test]
    fn literal_clusters_need_both_kinds() {
        let mismatch = Mismatch {
            nmos: SourceLine { file: "unit.lib".into(), line: 1, text: String::new(), value: 0.0039 },
            pmos: SourceLine { file: "unit.lib".into(), line: 2, text: String::new(), value: 0.0022 },
        };
        let literal = literal_clusters("unit_o21ai", &o21ai(), &mismatch).unwrap();
        assert_eq!((literal.nmos, literal.pmos), (vec![3, 4, 5], vec![0, 1, 2]));
        let nmos_only = [mos("XN0", DeviceKind::Nmos, "Y", "A", VSS)];
        let error = literal_clusters("unit_pulldown", &nmos_only, &mismatch).unwrap_err().to_string();
        assert!(error.contains("unit_pulldown"), "{}", error);
    }

    fn built(name: &str) -> Cell {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let dir = scratch(&format!("clusters-{}", name));
        let cell = build_cell(&state(), name, &dir).unwrap();
        std::fs::remove_dir_all(&dir).ok();
        for clusters in cell.clusters.iter().flatten().chain([&cell.literal]) {
            assert!(clusters.nmos.windows(2).all(|w| w[0] < w[1]) && clusters.pmos.windows(2).all(|w| w[0] < w[1]));
        }
        assert_eq!(cell.clusters.len(), cell.arcs.len());
        cell
    }

    /// The clusters of an arc while its input rises (transient 0) or falls (1).
    fn clusters_at<'a>(cell: &'a Cell, input: &str, side: &[(&str, bool)], transient: usize) -> &'a Clusters {
        let side: Vec<(String, bool)> = side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
        let index = cell.arcs.iter().position(|arc| arc.input == input && arc.side == side).unwrap();
        &cell.clusters[index][transient]
    }

    /// The clusters of an arc of one stage, which are the same for both edges.
    fn clusters_of<'a>(cell: &'a Cell, input: &str, side: &[(&str, bool)]) -> &'a Clusters {
        let rising = clusters_at(cell, input, side, 0);
        assert_eq!(rising, clusters_at(cell, input, side, 1), "{} {} {:?}", cell.name, input, side);
        rising
    }

    fn named(cell: &Cell, clusters: &Clusters) -> (Vec<String>, Vec<String>) {
        (device_names(&cell.devices, &clusters.nmos), device_names(&cell.devices, &clusters.pmos))
    }

    #[test]
    fn o21ai_1_b1_in_its_three_side_states() {
        // Y = !((A1|A2)&B1); XN1 (B1) sits over net1, where XN0 (A2) and XN2 (A1) go to VSS,
        // and XP2 (B1) joins Y to VDD beside the series XP1 (A2) and XP0 (A1).
        // B1=0: only XP2 pulls Y up, XP1-XP0 is broken by A1=1 or A2=1.
        // B1=1: XN1 with each of XN0, XN2 whose gate is at 1.
        let cell = built("sg13g2_o21ai_1");
        let cases: [(&[(&str, bool)], &[&str]); 3] = [
            (&[("A1", true), ("A2", false)], &["XN1", "XN2"]),
            (&[("A1", false), ("A2", true)], &["XN0", "XN1"]),
            (&[("A1", true), ("A2", true)], &["XN0", "XN1", "XN2"]),
        ];
        for (side, nmos) in cases {
            let clusters = clusters_of(&cell, "B1", side);
            assert_eq!(named(&cell, clusters), (names(nmos), names(&["XP2"])), "{:?}", side);
        }
    }

    #[test]
    fn nor2_2_a_arc_and_literal_with_sigmas() {
        // A=0 B=0: XP0 and XP1 in series to VDD; A=1 B=0: XN0 to VSS, XP1 is left dangling.
        // nmos {XN0}: 0.0039 / sqrt(1.48 * 0.13) = 0.0039 / sqrt(0.1924) = 0.0039 / 0.4386342 = 8.891235 mV
        // pmos {XP0, XP1}: 0.0022 / sqrt(2 * 2.24 * 0.13) = 0.0022 / sqrt(0.5824) = 0.0022 / 0.7631514 = 2.882783 mV
        // literal nmos {XN0, XN1}: 0.0039 / sqrt(2 * 1.48 * 0.13) = 0.0039 / sqrt(0.3848) = 0.0039 / 0.6203225 = 6.287052 mV
        let cell = built("sg13g2_nor2_2");
        let arc = clusters_of(&cell, "A", &[("B", false)]);
        assert_eq!(named(&cell, arc), (names(&["XN0"]), names(&["XP0", "XP1"])));
        assert_eq!(device_names(&cell.devices, &cell.literal.nmos), names(&["XN0", "XN1"]));
        assert_eq!(device_names(&cell.devices, &cell.literal.pmos), names(&["XP0", "XP1"]));
        assert!(relative(arc.nmos_sigma, 8.891235e-3) < 1e-6, "{}", arc.nmos_sigma);
        assert!(relative(arc.pmos_sigma, 2.882783e-3) < 1e-6, "{}", arc.pmos_sigma);
        assert!(relative(cell.literal.nmos_sigma, 6.287052e-3) < 1e-6, "{}", cell.literal.nmos_sigma);
        assert!(relative(cell.literal.pmos_sigma, 2.882783e-3) < 1e-6, "{}", cell.literal.pmos_sigma);
    }

    #[test]
    fn mux2_1_a0_to_x_at_a1_high_s_low() {
        // S=0 puts Sb at 1 in both points, so the Sb stage does not switch.
        // A0=0: net6 = 1 through XP2 (A0) and XP1 (S), X = 0 through XN5; XN3 (A1) conducts
        // but XN4 (S) is off.
        // A0=1: net6 = 0 through XN1 (A0) and XN2 (Sb), X = 1 through XP5.
        // A0 rising ends at A0=1, where both types conduct, so each stage keeps the
        // devices of its transition; A0 falling ends at A0=0.
        let cell = built("sg13g2_mux2_1");
        let side = [("A1", true), ("S", false)];
        assert_eq!(named(&cell, clusters_at(&cell, "A0", &side, 0)), (names(&["XN1", "XN2"]), names(&["XP5"])));
        assert_eq!(named(&cell, clusters_at(&cell, "A0", &side, 1)), (names(&["XN5"]), names(&["XP1", "XP2"])));
    }

    #[test]
    fn an_edge_takes_the_devices_that_conduct_after_it_or_else_before() {
        // points 0 and 1 as a two-stage cell gives them: both types conduct at each point
        let two_stages = [[vec![1, 2], vec![5]], [vec![0], vec![3, 4]]];
        assert_eq!(edge_members(&two_stages, 0).unwrap(), (vec![1, 2], vec![5]));
        assert_eq!(edge_members(&two_stages, 1).unwrap(), (vec![0], vec![3, 4]));
        // one stage: each type conducts at one point only, so both edges take the union
        let one_stage = [[vec![], vec![3, 4]], [vec![0, 1], vec![]]];
        assert_eq!(edge_members(&one_stage, 0).unwrap(), (vec![0, 1], vec![3, 4]));
        assert_eq!(edge_members(&one_stage, 1).unwrap(), (vec![0, 1], vec![3, 4]));
        assert!(edge_members(&one_stage, 2).is_err());
    }
}
