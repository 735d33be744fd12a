use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

use super::{Device, DeviceKind};
use crate::kit::netlist::keyword;
use crate::kit::{device_sigma, Mismatch, Subckt};
use crate::units::prefix_factor;

pub const NMOS_MODEL: &str = "sg13_lv_nmos";
pub const PMOS_MODEL: &str = "sg13_lv_pmos";

/// Instance parameters a kit device line may carry.
const DEVICE_PARAMETERS: [&str; 8] = ["w", "l", "ng", "m", "ad", "as", "pd", "ps"];

/// The most inputs a cell may have for the truth table and the minimal cover.
pub const MAX_INPUTS: usize = 5;

fn is_comment(line: &str) -> bool {
    let line = line.trim();
    line.is_empty() || line.starts_with('*')
}

/// A SPICE number with an optional scale suffix, such as 130.00n or 1.12u.
pub fn parse_spice_number(text: &str) -> Result<f64> {
    let bytes = text.as_bytes();
    let digits = |from: usize| (from..bytes.len()).find(|&i| !bytes[i].is_ascii_digit()).unwrap_or(bytes.len());

    // mantissa, then an exponent only where digits follow it
    let mut end = if matches!(bytes.first(), Some(b'+' | b'-')) { 1 } else { 0 };
    end = digits(end);
    if bytes.get(end) == Some(&b'.') {
        end = digits(end + 1);
    }
    if matches!(bytes.get(end), Some(b'e' | b'E')) {
        let sign = if matches!(bytes.get(end + 1), Some(b'+' | b'-')) { end + 2 } else { end + 1 };
        let after = digits(sign);
        if after > sign {
            end = after;
        }
    }
    let (number, suffix) = text.split_at(end);
    let scale = prefix_factor(&suffix.to_ascii_lowercase())
        .with_context(|| format!("'{}' has an unknown scale suffix '{}'", text, suffix))?;
    let value: f64 = number.parse().with_context(|| format!("'{}' is not a number", text))?;
    Ok(value * scale)
}

/// The transistors of the kit subcircuit, in netlist order.
pub fn parse_devices(subckt: &Subckt, mismatch: &Mismatch) -> Result<Vec<Device>> {
    let mut devices: Vec<Device> = Vec::new();
    let body = subckt.lines.iter().skip(1).filter(|line| keyword(line) != ".ends");
    for line in body {
        if is_comment(line) {
            continue;
        }
        let context = || format!("subcircuit {}: device line '{}'", subckt.name, line);
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words[0].starts_with(['X', 'x']) {
            bail!("{}: only sg13_lv_nmos and sg13_lv_pmos subcircuit instances are handled", context());
        }
        let model_at = words
            .iter()
            .position(|w| w.contains('='))
            .unwrap_or(words.len())
            .checked_sub(1)
            .filter(|&at| at >= 1)
            .with_context(|| format!("{}: no model name", context()))?;
        let nodes = &words[1..model_at];
        let model = words[model_at].to_ascii_lowercase();
        let kind = match model.as_str() {
            NMOS_MODEL => DeviceKind::Nmos,
            PMOS_MODEL => DeviceKind::Pmos,
            _ => bail!("{}: model {} is neither {} nor {}", context(), words[model_at], NMOS_MODEL, PMOS_MODEL),
        };
        if nodes.len() != 4 {
            bail!("{}: {} nodes where drain, gate, source and bulk are expected", context(), nodes.len());
        }

        let mut values: BTreeMap<String, f64> = BTreeMap::new();
        for word in &words[model_at + 1..] {
            let (key, value) =
                word.split_once('=').with_context(|| format!("{}: '{}' is not key=value", context(), word))?;
            let key = key.to_ascii_lowercase();
            if !DEVICE_PARAMETERS.contains(&key.as_str()) {
                bail!("{}: unknown device parameter '{}'", context(), key);
            }
            let value = parse_spice_number(value).with_context(context)?;
            if values.insert(key.clone(), value).is_some() {
                bail!("{}: parameter {} is given twice", context(), key);
            }
        }
        let get = |key: &str| values.get(key).copied();
        let (Some(w), Some(l)) = (get("w"), get("l")) else {
            bail!("{}: w and l are both required", context());
        };
        let m = get("m").unwrap_or(1.0);
        if !(w > 0.0 && l > 0.0 && m > 0.0) {
            bail!("{}: w, l and m must be positive", context());
        }

        let name = words[0].to_string();
        if devices.iter().any(|d| d.name.eq_ignore_ascii_case(&name)) {
            bail!("subcircuit {}: device {} appears twice", subckt.name, name);
        }
        let a = match kind {
            DeviceKind::Nmos => mismatch.nmos.value,
            DeviceKind::Pmos => mismatch.pmos.value,
        };
        devices.push(Device {
            name,
            kind,
            drain: nodes[0].to_string(),
            gate: nodes[1].to_string(),
            source: nodes[2].to_string(),
            bulk: nodes[3].to_string(),
            w,
            l,
            m,
            sigma: device_sigma(a, w, l, m),
        });
    }
    if devices.is_empty() {
        bail!("subcircuit {} holds no transistor", subckt.name);
    }
    Ok(devices)
}

/// Nets of the devices that are not ports of the subcircuit, sorted.
pub fn internal_nets(ports: &[String], devices: &[Device]) -> Vec<String> {
    let nets: BTreeSet<&str> = devices
        .iter()
        .flat_map(|d| [&d.drain, &d.gate, &d.source, &d.bulk])
        .filter(|net| !ports.contains(net))
        .map(String::as_str)
        .collect();
    nets.into_iter().map(str::to_string).collect()
}

/// Name of the internal gate node of a device in the bench netlist.
pub fn shifted_gate(device: &str) -> String {
    format!("g_{}", device)
}

/// Name of the gate shift source of a device in the bench netlist.
pub fn shift_source(device: &str) -> String {
    format!("VSH_{}", device)
}

/// The kit subcircuit with one gate shift source per device. A positive source
/// value weakens its device, so the nmos gate lies below its net and the pmos
/// gate above it.
pub fn bench_netlist(subckt: &Subckt, devices: &[Device]) -> String {
    let mut out = String::new();
    let mut placed = 0;
    for line in &subckt.lines {
        let first = line.split_whitespace().next().unwrap_or("");
        let device = devices.iter().find(|d| d.name == first && !is_comment(line));
        let Some(device) = device else {
            out.push_str(line);
            out.push('\n');
            continue;
        };

        // the gate is the third word; keep the spacing of the rest
        let mut cursor = 0;
        let mut gate_range = None;
        for (index, word) in line.split_whitespace().enumerate() {
            let start = cursor + line[cursor..].find(word).expect("word of this line");
            cursor = start + word.len();
            if index == 2 {
                gate_range = Some(start..cursor);
                break;
            }
        }
        let range = gate_range.expect("device lines have a gate");
        assert_eq!(&line[range.clone()], device.gate, "device {} does not match its netlist line", device.name);
        let internal = shifted_gate(&device.name);
        out.push_str(&line[..range.start]);
        out.push_str(&internal);
        out.push_str(&line[range.end..]);
        out.push('\n');
        let source = shift_source(&device.name);
        match device.kind {
            DeviceKind::Nmos => out.push_str(&format!("{} {} {} dc 0\n", source, device.gate, internal)),
            DeviceKind::Pmos => out.push_str(&format!("{} {} {} dc 0\n", source, internal, device.gate)),
        }
        placed += 1;
    }
    assert_eq!(placed, devices.len(), "subcircuit {} does not hold every device given", subckt.name);
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::testing::{kit_subckt, names, scratch, state, NGSPICE};
    use crate::kit::testing::kit;
    use crate::kit::{read_mismatch, SourceLine};
    use crate::simulate::ngspice;
    use std::path::PathBuf;

    fn kit_mismatch() -> Mismatch {
        read_mismatch(&kit().join("libs.tech/ngspice/models")).unwrap()
    }

    fn unit_mismatch() -> Mismatch {
        let line = |value: f64| SourceLine { file: PathBuf::from("unit.lib"), line: 1, text: String::new(), value };
        Mismatch { nmos: line(0.0039), pmos: line(0.0022) }
    }

    fn unit_subckt(lines: &[&str]) -> Subckt {
        Subckt { name: "unit_1".into(), ports: names(&["Y", "A", "VDD", "VSS"]), lines: names(lines) }
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(parse_spice_number("130.00n").unwrap(), 130.00e-9);
        assert_eq!(parse_spice_number("1.12u").unwrap(), 1.12e-6);
        assert_eq!(parse_spice_number("5.92U").unwrap(), 5.92e-6);
        assert_eq!(parse_spice_number("2.812e-13").unwrap(), 2.812e-13);
        assert_eq!(parse_spice_number("1e6").unwrap(), 1e6);
        assert_eq!(parse_spice_number("2meg").unwrap(), 2e6);
        assert_eq!(parse_spice_number("8").unwrap(), 8.0);
        assert_eq!(parse_spice_number("3m").unwrap(), 3e-3);
        for bad in ["1.2x", "", "u", "abc", "1.2.3", "1e", "wn", "1un"] {
            assert!(parse_spice_number(bad).is_err(), "{}", bad);
        }
    }

    #[test]
    fn devices_of_inv_8() {
        let devices = parse_devices(&kit_subckt("sg13g2_inv_8"), &kit_mismatch()).unwrap();
        assert_eq!(devices.len(), 2);
        let (n, p) = (&devices[0], &devices[1]);
        assert_eq!(
            (n.name.as_str(), n.kind, n.drain.as_str(), n.gate.as_str(), n.source.as_str(), n.bulk.as_str()),
            ("XN0", DeviceKind::Nmos, "Y", "A", "VSS", "VSS")
        );
        assert_eq!((p.name.as_str(), p.kind, p.gate.as_str(), p.bulk.as_str()), ("XP0", DeviceKind::Pmos, "A", "VDD"));
        assert!((n.w - 5.92e-6).abs() < 1e-15 && (n.l - 0.13e-6).abs() < 1e-15 && n.m == 1.0);
        assert!((p.w - 8.96e-6).abs() < 1e-15);
        // 0.0039 / sqrt(5.92 * 0.13) = 4.4456 mV, 0.0022 / sqrt(8.96 * 0.13) = 2.0384 mV
        assert!((n.sigma - 4.4456e-3).abs() < 0.01e-3, "{}", n.sigma);
        assert!((p.sigma - 2.0384e-3).abs() < 0.01e-3, "{}", p.sigma);
    }

    #[test]
    fn devices_of_nor2_2() {
        let devices = parse_devices(&kit_subckt("sg13g2_nor2_2"), &kit_mismatch()).unwrap();
        let summary: Vec<(&str, DeviceKind, &str)> =
            devices.iter().map(|d| (d.name.as_str(), d.kind, d.gate.as_str())).collect();
        assert_eq!(
            summary,
            [
                ("XN0", DeviceKind::Nmos, "A"),
                ("XN1", DeviceKind::Nmos, "B"),
                ("XP0", DeviceKind::Pmos, "A"),
                ("XP1", DeviceKind::Pmos, "B")
            ]
        );
        assert_eq!((devices[3].drain.as_str(), devices[3].source.as_str()), ("Y", "net1"));
        // 0.0039 / sqrt(1.48 * 0.13) = 8.8912 mV, 0.0022 / sqrt(2.24 * 0.13) = 4.0769 mV
        for device in &devices[..2] {
            assert!((device.sigma - 8.8912e-3).abs() < 0.01e-3, "{}", device.sigma);
        }
        for device in &devices[2..] {
            assert!((device.sigma - 4.0769e-3).abs() < 0.01e-3, "{}", device.sigma);
        }
    }

    #[test]
    fn devices_of_a22oi_1() {
        let devices = parse_devices(&kit_subckt("sg13g2_a22oi_1"), &kit_mismatch()).unwrap();
        assert_eq!(devices.len(), 8);
        assert_eq!(devices.iter().filter(|d| d.kind == DeviceKind::Nmos).count(), 4);
        let xn1 = &devices[0];
        assert_eq!((xn1.name.as_str(), xn1.gate.as_str(), xn1.drain.as_str()), ("XN1", "B1", "net1"));
        // 0.0039 V um / sqrt(0.74 um * 0.13 um) = 12.57 mV
        assert!((xn1.sigma - 12.57e-3).abs() < 0.01e-3, "{}", xn1.sigma);
    }

    #[test]
    fn unknown_device_lines_fail() {
        let good = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n";
        let devices =
            parse_devices(&unit_subckt(&[".subckt unit_1 Y A VDD VSS", "* comment", good, ".ends"]), &unit_mismatch())
                .unwrap();
        assert_eq!(devices.len(), 1);
        assert_eq!(devices[0].m, 1.0);
        let bad = [
            ("XN0 Y A VSS VSS sg13_lv_nmos w=7x40n l=130.00n", "7x40n"),
            ("XN0 Y A VSS VSS sg13_hv_nmos w=740.00n l=130.00n", "sg13_hv_nmos"),
            ("XN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n", "3 nodes"),
            ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n", "w and l"),
            ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n mm_ok=0", "mm_ok"),
            ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n l=150n", "twice"),
            ("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=0", "positive"),
            ("XN0 Y A VSS VSS sg13_lv_nmos w 740.00n l=130.00n", "740.00n"),
            ("MN0 Y A VSS VSS nmos w=740.00n l=130.00n", "MN0"),
            ("R0 Y A 1k", "R0"),
            (".param wn=1u", ".param"),
        ];
        for (line, word) in bad {
            let subckt = unit_subckt(&[".subckt unit_1 Y A VDD VSS", line, ".ends"]);
            let error = format!("{:#}", parse_devices(&subckt, &unit_mismatch()).unwrap_err());
            assert!(error.contains(word), "{}: {}", line, error);
        }
        let twice = unit_subckt(&[".subckt unit_1 Y A VDD VSS", good, good, ".ends"]);
        assert!(parse_devices(&twice, &unit_mismatch()).is_err());
        let empty = unit_subckt(&[".subckt unit_1 Y A VDD VSS", ".ends"]);
        assert!(parse_devices(&empty, &unit_mismatch()).is_err());
    }

    #[test]
    fn internal_nets_of_mux2_1_and_inv_8() {
        let subckt = kit_subckt("sg13g2_mux2_1");
        let devices = parse_devices(&subckt, &kit_mismatch()).unwrap();
        assert_eq!(internal_nets(&subckt.ports, &devices), ["Sb", "net1", "net3", "net4", "net5", "net6"]);
        let subckt = kit_subckt("sg13g2_inv_8");
        let devices = parse_devices(&subckt, &kit_mismatch()).unwrap();
        assert!(internal_nets(&subckt.ports, &devices).is_empty());
    }

    #[test]
    fn bench_netlist_of_nor2_2() {
        let subckt = kit_subckt("sg13g2_nor2_2");
        let devices = parse_devices(&subckt, &kit_mismatch()).unwrap();
        let bench = bench_netlist(&subckt, &devices);
        let lines: Vec<&str> = bench.lines().collect();
        assert_eq!(lines.len(), subckt.lines.len() + 4);
        assert_eq!(lines[0], subckt.lines[0]);
        assert_eq!(lines[1], subckt.lines[1].replacen(" A ", " g_XN0 ", 1));
        assert_eq!(lines[2], "VSH_XN0 A g_XN0 dc 0");
        assert_eq!(lines[4], "VSH_XN1 B g_XN1 dc 0");
        assert!(lines[5].starts_with("XP0 net1 g_XP0 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 "));
        assert_eq!(lines[5], subckt.lines[3].replacen(" A ", " g_XP0 ", 1));
        assert_eq!(lines[6], "VSH_XP0 g_XP0 A dc 0");
        assert_eq!(lines[8], "VSH_XP1 g_XP1 B dc 0");
        assert_eq!(lines[9], ".ends");
    }

    #[test]
    fn bench_netlist_keeps_other_lines() {
        let subckt = unit_subckt(&[
            ".subckt unit_1 Y A VDD VSS",
            "* XN0 in a comment",
            "XN0  Y   A VSS VSS sg13_lv_nmos w=1u l=130n",
            ".ends",
        ]);
        let devices = parse_devices(&subckt, &unit_mismatch()).unwrap();
        assert_eq!(
            bench_netlist(&subckt, &devices),
            ".subckt unit_1 Y A VDD VSS\n* XN0 in a comment\nXN0  Y   g_XN0 VSS VSS sg13_lv_nmos w=1u l=130n\nVSH_XN0 A g_XN0 dc 0\n.ends\n"
        );
    }

    #[test]
    fn positive_shift_weakens_the_device() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = state();
        let subckt = kit_subckt("sg13g2_inv_1");
        let devices = parse_devices(&subckt, &kit_mismatch()).unwrap();

        // inverter at mid-supply input: a weaker nmos lifts the output, a weaker pmos lowers it
        let mut deck = format!("* shift sign\n{}\n{}", state.corner_line(), bench_netlist(&subckt, &devices));
        deck.push_str(".temp 25\nVDD VDD 0 dc 1.2\nVSS VSS 0 dc 0\nVIN A 0 dc 0.6\nXDUT Y A VDD VSS sg13g2_inv_1\n");
        deck.push_str(".control\nset num_threads=1\nop\necho lavf 0 y=$&v(Y)\n");
        deck.push_str("alter v.xdut.vsh_xn0 dc=0.05\nop\necho lavf 1 y=$&v(Y)\n");
        deck.push_str(
            "alter v.xdut.vsh_xn0 dc=0\nalter v.xdut.vsh_xp0 dc=0.05\nop\necho lavf 2 y=$&v(Y)\n.endc\n.end\n",
        );
        let dir = scratch("shift");
        ngspice::prepare_dir(&dir, &state).unwrap();
        std::fs::write(dir.join("shift.sp"), deck).unwrap();
        let (stdout, stderr, status) = ngspice::run_deck(&dir, "shift.sp", &state, || {}).unwrap();
        let parsed = ngspice::parse(&stdout, &stderr, status).unwrap();
        let y = |run: usize| parsed.runs[&run]["y"];
        assert!(y(1) > y(0) + 0.1, "nmos shift: {} -> {}", y(0), y(1));
        assert!(y(2) < y(0) - 0.1, "pmos shift: {} -> {}", y(0), y(2));
        std::fs::remove_dir_all(&dir).ok();
    }
}
