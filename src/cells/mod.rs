use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::{self, device_sigma, CellIndex, Mismatch, Subckt};
use crate::simulate::ngspice;
use crate::state::{format_number, State};

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nmos,
    Pmos,
}

/// One transistor of the kit subcircuit with its threshold mismatch.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// metres
    pub w: f64,
    pub l: f64,
    pub m: f64,
    /// standard deviation of the threshold shift, volts
    pub sigma: f64,
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// A simulated arc: one input toggling with the other inputs held at one side state.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// levels of the other inputs, in port order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
}

/// The arc written without `when`: the largest of its side states, entry by entry.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct DefaultArc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// indices into Cell::arcs
    pub arcs: Vec<usize>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// ports of the kit subcircuit, in its order
    pub ports: Vec<String>,
    /// square micrometres, from the kit LEF
    pub area: f64,
    /// output name and its Liberty function
    pub functions: Vec<(String, String)>,
    /// output name and its truth table, bit k of the row index is inputs[k]
    pub truth: Vec<(String, Vec<bool>)>,
    pub devices: Vec<Device>,
    pub arcs: Vec<Arc>,
    pub default_arcs: Vec<DefaultArc>,
    /// kit index values of the cell's own delay tables, ns and pF
    pub kit_slews: Vec<f64>,
    pub kit_loads: Vec<f64>,
    /// grid of the nominal tables, ns and pF
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// grid of the sigma tables and of the simulation, a superset of the nominal grid
    pub sigma_slews: Vec<f64>,
    pub sigma_loads: Vec<f64>,
    /// kit subcircuit text, as read
    pub netlist: String,
    /// the bench's copy with one gate shift source per device
    pub bench_netlist: String,
}

pub const NMOS_MODEL: &str = "sg13_lv_nmos";
pub const PMOS_MODEL: &str = "sg13_lv_pmos";
pub const SUPPLY_PORTS: [&str; 2] = ["VDD", "VSS"];

/// Instance parameters a kit device line may carry.
const DEVICE_PARAMETERS: [&str; 8] = ["w", "l", "ng", "m", "ad", "as", "pd", "ps"];

/// The most inputs a cell may have for the truth table and the minimal cover.
pub const MAX_INPUTS: usize = 5;

fn is_comment(line: &str) -> bool {
    let line = line.trim();
    line.is_empty() || line.starts_with('*')
}

fn keyword(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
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
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("'{}' has an unknown scale suffix '{}'", text, suffix),
    };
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

/// A product term: `value` on the bits not in `free`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Implicant {
    value: u32,
    free: u32,
}

impl Implicant {
    fn covers(self, row: u32) -> bool {
        row & !self.free == self.value
    }

    fn literals(self, inputs: usize) -> u32 {
        inputs as u32 - self.free.count_ones()
    }

    /// literals as (input index, negated), in input order
    fn key(self, inputs: usize) -> Vec<(usize, bool)> {
        (0..inputs).filter(|k| self.free & (1 << k) == 0).map(|k| (k, self.value & (1 << k) == 0)).collect()
    }
}

fn prime_implicants(inputs: usize, ones: &[u32]) -> Vec<Implicant> {
    let mut current: Vec<Implicant> = ones.iter().map(|&value| Implicant { value, free: 0 }).collect();
    let mut primes = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next = Vec::new();
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let (a, b) = (current[i], current[j]);
                let differ = a.value ^ b.value;
                if a.free == b.free && differ.count_ones() == 1 {
                    merged[i] = true;
                    merged[j] = true;
                    next.push(Implicant { value: a.value & !differ, free: a.free | differ });
                }
            }
        }
        for (implicant, used) in current.iter().zip(&merged) {
            if !used {
                primes.push(*implicant);
            }
        }
        next.sort();
        next.dedup();
        current = next;
    }
    debug_assert!(primes.iter().all(|p| p.value >> inputs == 0));
    primes.sort_by_key(|p| p.key(inputs));
    primes
}

/// Smallest cover of `ones` by `primes`: fewest terms, then fewest literals, then
/// the first in prime order. Covers are tried in order of size after the essential primes.
fn exact_cover(inputs: usize, ones: &[u32], primes: &[Implicant]) -> Vec<Implicant> {
    // essential primes first
    let mut chosen: Vec<Implicant> = Vec::new();
    for &row in ones {
        let covering: Vec<&Implicant> = primes.iter().filter(|p| p.covers(row)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    let left: Vec<u32> = ones.iter().copied().filter(|&row| !chosen.iter().any(|p| p.covers(row))).collect();
    let candidates: Vec<Implicant> =
        primes.iter().copied().filter(|p| !chosen.contains(p) && left.iter().any(|&row| p.covers(row))).collect();

    let mut best: Option<(u32, Vec<Implicant>)> = None;
    for size in 0..=candidates.len() {
        let mut picks: Vec<usize> = (0..size).collect();
        loop {
            let set: Vec<Implicant> = picks.iter().map(|&i| candidates[i]).collect();
            if left.iter().all(|&row| set.iter().any(|p| p.covers(row))) {
                let literals = set.iter().map(|p| p.literals(inputs)).sum();
                if best.as_ref().is_none_or(|(b, _)| literals < *b) {
                    best = Some((literals, set));
                }
            }
            if !next_combination(&mut picks, candidates.len()) {
                break;
            }
        }
        if best.is_some() {
            break;
        }
    }
    chosen.extend(best.expect("the primes cover every row").1);
    chosen.sort_by_key(|p| p.key(inputs));
    chosen
}

fn next_combination(picks: &mut [usize], n: usize) -> bool {
    let k = picks.len();
    for i in (0..k).rev() {
        if picks[i] < n - k + i {
            picks[i] += 1;
            for j in i + 1..k {
                picks[j] = picks[j - 1] + 1;
            }
            return true;
        }
    }
    false
}

/// Minimal sum of products of a truth table in Liberty syntax.
pub fn minimal_sop(inputs: &[String], table: &[bool]) -> Result<String> {
    if inputs.len() > MAX_INPUTS {
        bail!("{} inputs ({}); the cover handles at most {}", inputs.len(), inputs.join(", "), MAX_INPUTS);
    }
    if table.len() != 1 << inputs.len() {
        bail!("a truth table over {} inputs has {} rows, not {}", inputs.len(), 1 << inputs.len(), table.len());
    }
    let ones: Vec<u32> = (0..table.len() as u32).filter(|&row| table[row as usize]).collect();
    if ones.is_empty() {
        return Ok("0".to_string());
    }
    if ones.len() == table.len() {
        return Ok("1".to_string());
    }
    let primes = prime_implicants(inputs.len(), &ones);
    let cover = exact_cover(inputs.len(), &ones, &primes);
    let terms: Vec<String> = cover
        .iter()
        .map(|p| {
            p.key(inputs.len())
                .iter()
                .map(|&(k, negated)| format!("{}{}", if negated { "!" } else { "" }, inputs[k]))
                .collect::<Vec<_>>()
                .join("&")
        })
        .collect();
    Ok(terms.join("|"))
}

/// Simulated arcs of one output, one per input and sensitising side state, and the
/// default arc of each input that has one. DefaultArc::arcs index the returned arcs.
pub fn find_arcs(inputs: &[String], output: &str, table: &[bool]) -> (Vec<Arc>, Vec<DefaultArc>) {
    assert_eq!(table.len(), 1 << inputs.len(), "truth table of {} has the wrong size", output);
    let mut arcs = Vec::new();
    let mut defaults = Vec::new();
    for (k, input) in inputs.iter().enumerate() {
        let bit = 1usize << k;
        let mut indices = Vec::new();
        for row in (0..table.len()).filter(|row| row & bit == 0) {
            let (low, high) = (table[row], table[row | bit]);
            if low == high {
                continue;
            }
            let side = inputs
                .iter()
                .enumerate()
                .filter(|&(j, _)| j != k)
                .map(|(j, name)| (name.clone(), row & (1 << j) != 0))
                .collect();
            let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            indices.push(arcs.len());
            arcs.push(Arc { input: input.clone(), output: output.to_string(), side, sense });
        }
        let Some(&first) = indices.first() else { continue };
        let sense = arcs[first].sense;
        let sense = if indices.iter().all(|&i| arcs[i].sense == sense) { sense } else { Sense::NonUnate };
        defaults.push(DefaultArc { input: input.clone(), output: output.to_string(), sense, arcs: indices });
    }
    (arcs, defaults)
}

/// The grid of the nominal tables: the kit slews, and the kit loads with one value
/// added at the geometric mean of the first two, because the first load interval
/// misses the between-point bound of the delay.
pub fn written_grid(index: &CellIndex) -> (Vec<f64>, Vec<f64>) {
    assert!(index.loads.len() >= 2 && index.slews.len() >= 2, "an index needs two values");
    let mut loads = index.loads.clone();
    loads.insert(1, (index.loads[0] * index.loads[1]).sqrt());
    (index.slews.clone(), loads)
}

/// The grid of the sigma tables: every interval of the nominal grid split in three,
/// evenly on a log scale. The transition sigma has narrow valleys where one device's
/// sensitivity passes through zero (nor2_2 fall transition near 0.52 ns and 0.084 pF),
/// which bilinear interpolation on the nominal grid misses.
pub fn sigma_grid(slews: &[f64], loads: &[f64]) -> (Vec<f64>, Vec<f64>) {
    (thirds(slews), thirds(loads))
}

fn thirds(values: &[f64]) -> Vec<f64> {
    let mut out = Vec::new();
    for pair in values.windows(2) {
        out.push(pair[0]);
        out.push(pair[0] * (pair[1] / pair[0]).powf(1.0 / 3.0));
        out.push(pair[0] * (pair[1] / pair[0]).powf(2.0 / 3.0));
    }
    out.extend(values.last());
    out
}

const TRUTH_TEMPLATE: &str = include_str!("../../templates/truth.sp");

/// Output level read from a DC operating point: above 90% of vdd is 1, below 10% is 0.
pub fn logic_level(volts: f64, vdd: f64) -> Option<bool> {
    if volts > 0.9 * vdd {
        Some(true)
    } else if volts < 0.1 * vdd {
        Some(false)
    } else {
        None
    }
}

fn vector_text(inputs: &[String], row: usize) -> String {
    if inputs.is_empty() {
        return "no inputs".to_string();
    }
    inputs.iter().enumerate().map(|(k, name)| format!("{}={}", name, (row >> k) & 1)).collect::<Vec<_>>().join(" ")
}

/// Truth tables from the tagged lines of a truth-table session, one per output.
pub fn truth_from_runs(
    cell: &str,
    inputs: &[String],
    outputs: &[String],
    runs: &BTreeMap<usize, ngspice::RunValues>,
    vdd: f64,
) -> Result<Vec<(String, Vec<bool>)>> {
    let rows = 1usize << inputs.len();
    if let Some(extra) = runs.keys().find(|&&id| id >= rows) {
        bail!("cell {}: truth-table run {} is beyond the {} input vectors", cell, extra, rows);
    }
    let mut tables: Vec<(String, Vec<bool>)> = outputs.iter().map(|o| (o.clone(), Vec::with_capacity(rows))).collect();
    for row in 0..rows {
        let values = runs
            .get(&row)
            .with_context(|| format!("cell {}: no result for input vector {}", cell, vector_text(inputs, row)))?;
        if values.len() != outputs.len() {
            bail!(
                "cell {}: input vector {} reports {} values for {} outputs",
                cell,
                vector_text(inputs, row),
                values.len(),
                outputs.len()
            );
        }
        for (output, table) in &mut tables {
            let volts = *values.get(output.as_str()).with_context(|| {
                format!("cell {}: no level of output {} for input vector {}", cell, output, vector_text(inputs, row))
            })?;
            let level = logic_level(volts, vdd).with_context(|| {
                format!(
                    "cell {}: output {} is at {} V for input vector {}, between 10% and 90% of vdd {} V",
                    cell,
                    output,
                    volts,
                    vector_text(inputs, row),
                    vdd
                )
            })?;
            table.push(level);
        }
    }
    Ok(tables)
}

/// Renders the truth-table deck: one DC operating point per input vector.
pub fn truth_deck(state: &State, subckt: &Subckt, inputs: &[String], outputs: &[String]) -> Result<String> {
    let rows: Vec<minijinja::Value> = (0..1usize << inputs.len())
        .map(|row| {
            let levels: Vec<(String, String)> = inputs
                .iter()
                .enumerate()
                .map(|(k, name)| {
                    (name.clone(), if (row >> k) & 1 == 1 { format_number(state.vdd) } else { "0".to_string() })
                })
                .collect();
            minijinja::context! { id => row, levels => levels }
        })
        .collect();
    let mut environment = minijinja::Environment::new();
    environment.set_keep_trailing_newline(true);
    environment.add_template("truth.sp", TRUTH_TEMPLATE)?;
    let deck = environment.get_template("truth.sp")?.render(minijinja::context! {
        cell => subckt.name,
        corner_line => state.corner_line(),
        subckt => subckt.lines,
        temperature => format_number(state.temperature),
        vdd => format_number(state.vdd),
        inputs => inputs,
        outputs => outputs,
        ports => subckt.ports,
        options => state.options,
        rows => rows,
    })?;
    Ok(deck)
}

/// Simulated truth table of every output, from one ngspice session in `dir`.
pub fn simulate_truth(
    state: &State,
    subckt: &Subckt,
    inputs: &[String],
    outputs: &[String],
    dir: &Path,
) -> Result<Vec<(String, Vec<bool>)>> {
    if inputs.len() > MAX_INPUTS {
        bail!("cell {} has {} inputs; the truth table handles at most {}", subckt.name, inputs.len(), MAX_INPUTS);
    }
    let deck = truth_deck(state, subckt, inputs, outputs)?;
    ngspice::prepare_dir(dir, state)?;
    let deck_file = "truth.sp";
    std::fs::write(dir.join(deck_file), &deck)
        .with_context(|| format!("cannot write the truth-table deck in {}", dir.display()))?;

    let context = || format!("truth table of cell {} in {}", subckt.name, dir.display());
    let (stdout, stderr, status) = ngspice::run_deck(dir, deck_file, state, || {}).with_context(context)?;
    let parsed = ngspice::parse(&stdout, &stderr, status).with_context(context)?;
    ngspice::check_options(&parsed.options, &state.options).with_context(context)?;
    ngspice::check_temperature(&parsed, state.temperature).with_context(context)?;
    // one operating point puts the deck's options in force before the option block is printed
    if parsed.temperatures.len() != (1 << inputs.len()) + 1 {
        bail!(
            "{}: {} operating points ran for {} input vectors and the options",
            context(),
            parsed.temperatures.len(),
            1 << inputs.len()
        );
    }
    truth_from_runs(&subckt.name, inputs, outputs, &parsed.runs, state.vdd)
}

/// The subcircuit ports must be exactly the Verilog ports and the supplies.
pub fn check_ports(cell: &str, ports: &[String], inputs: &[String], outputs: &[String]) -> Result<()> {
    let mut expected: Vec<&str> = inputs.iter().chain(outputs).map(String::as_str).chain(SUPPLY_PORTS).collect();
    let mut actual: Vec<&str> = ports.iter().map(String::as_str).collect();
    expected.sort_unstable();
    actual.sort_unstable();
    if expected != actual {
        bail!(
            "cell {}: subcircuit ports ({}) are not the Verilog ports ({}) and {}",
            cell,
            ports.join(" "),
            inputs.iter().chain(outputs).cloned().collect::<Vec<_>>().join(" "),
            SUPPLY_PORTS.join(" and ")
        );
    }
    Ok(())
}

/// The cells stage for one cell: ports, devices, simulated truth table, function,
/// arcs and grids. `dir` is the folder of its truth-table session.
pub fn build_cell(state: &State, name: &str, dir: &Path) -> Result<Cell> {
    let subckt = kit::read_subckt(&state.netlist(), name)?;
    let (inputs, outputs) = kit::read_ports(&state.verilog(), name)?;

    check_ports(name, &subckt.ports, &inputs, &outputs)?;

    let area = kit::read_area(&state.lef(), name)?;
    let mismatch = kit::read_mismatch(&state.models_dir())?;
    let devices = parse_devices(&subckt, &mismatch)?;
    let bench = bench_netlist(&subckt, &devices);

    let truth = simulate_truth(state, &subckt, &inputs, &outputs, dir)?;
    let mut functions = Vec::new();
    let mut arcs = Vec::new();
    let mut default_arcs = Vec::new();
    for (output, table) in &truth {
        functions.push((
            output.clone(),
            minimal_sop(&inputs, table).with_context(|| format!("cell {} output {}", name, output))?,
        ));
        let (found, defaults) = find_arcs(&inputs, output, table);
        let offset = arcs.len();
        arcs.extend(found);
        default_arcs.extend(defaults.into_iter().map(|mut d| {
            d.arcs.iter_mut().for_each(|i| *i += offset);
            d
        }));
    }
    for input in &inputs {
        if !arcs.iter().any(|arc| &arc.input == input) {
            bail!("cell {}: input {} changes no output in the simulated truth table", name, input);
        }
    }

    let index = kit::read_cell_index(&state.header_liberty(), name)?;
    let (slews, loads) = written_grid(&index);
    let (sigma_slews, sigma_loads) = sigma_grid(&slews, &loads);
    Ok(Cell {
        name: name.to_string(),
        inputs,
        outputs,
        ports: subckt.ports.clone(),
        area,
        functions,
        truth,
        devices,
        arcs,
        default_arcs,
        kit_slews: index.slews,
        kit_loads: index.loads,
        slews,
        loads,
        sigma_slews,
        sigma_loads,
        netlist: subckt.lines.join("\n") + "\n",
        bench_netlist: bench,
    })
}

/// A made-up inverter for unit tests, with every grid on the given axes.
#[cfg(test)]
pub(crate) mod testing {
    use super::*;

    pub fn inverter(slews: Vec<f64>, loads: Vec<f64>) -> Cell {
        let device = |name: &str, kind, sigma| Device {
            name: name.into(),
            kind,
            drain: "Y".into(),
            gate: "A".into(),
            source: "VSS".into(),
            bulk: "VSS".into(),
            w: 1e-6,
            l: 1.3e-7,
            m: 1.0,
            sigma,
        };
        Cell {
            name: "unit_inv".into(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            ports: vec!["Y".into(), "A".into(), "VDD".into(), "VSS".into()],
            area: 1.0,
            functions: vec![("Y".into(), "!A".into())],
            truth: vec![("Y".into(), vec![true, false])],
            devices: vec![device("XN0", DeviceKind::Nmos, 0.004), device("XP0", DeviceKind::Pmos, 0.002)],
            arcs: vec![Arc { input: "A".into(), output: "Y".into(), side: vec![], sense: Sense::NegativeUnate }],
            default_arcs: vec![DefaultArc { input: "A".into(), output: "Y".into(), sense: Sense::NegativeUnate, arcs: vec![0] }],
            kit_slews: slews.clone(),
            kit_loads: loads.clone(),
            slews: slews.clone(),
            loads: loads.clone(),
            sigma_slews: slews,
            sigma_loads: loads,
            netlist: String::new(),
            bench_netlist: String::new(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{read_cell_index, read_mismatch, read_subckt, SourceLine};
    use crate::state::{expand_env, StateFile};
    use std::path::PathBuf;
    use std::sync::Mutex;

    /// Holds the ngspice tests of this module to one process at a time.
    static NGSPICE: Mutex<()> = Mutex::new(());

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn kit() -> PathBuf {
        expand_env("$PDK_ROOT").unwrap().join("ihp-sg13g2")
    }

    fn kit_subckt(cell: &str) -> Subckt {
        read_subckt(&kit().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), cell).unwrap()
    }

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

    fn state() -> State {
        let mut options = std::collections::BTreeMap::new();
        options.insert("reltol".to_string(), toml::Value::Float(1e-3));
        let file = StateFile {
            name: "unit".into(),
            pdk_root: "$PDK_ROOT".into(),
            corner: "mos_tt".into(),
            vdd: 1.2,
            temperature: 25.0,
            options,
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["sg13g2_inv_8".into()],
        };
        State::resolve(file, Path::new("unit.toml")).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("lavfwatch-cells-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    /// Table from a function of the row bits, bit k being inputs[k].
    fn table(inputs: usize, f: impl Fn(&[bool]) -> bool) -> Vec<bool> {
        (0..1usize << inputs).map(|row| f(&(0..inputs).map(|k| row >> k & 1 == 1).collect::<Vec<_>>())).collect()
    }

    fn inv() -> Vec<bool> {
        table(1, |x| !x[0])
    }
    fn nor2() -> Vec<bool> {
        table(2, |x| !(x[0] || x[1]))
    }
    fn xor2() -> Vec<bool> {
        table(2, |x| x[0] != x[1])
    }
    fn a22oi() -> Vec<bool> {
        table(4, |x| !(x[0] && x[1] || x[2] && x[3]))
    }
    fn mux2() -> Vec<bool> {
        table(3, |x| if x[2] { x[1] } else { x[0] })
    }
    fn o21ai() -> Vec<bool> {
        table(3, |x| !((x[0] || x[1]) && x[2]))
    }

    /// Evaluates a sum of products as minimal_sop writes it.
    fn evaluate(sop: &str, inputs: &[String], row: usize) -> bool {
        match sop {
            "0" => return false,
            "1" => return true,
            _ => {}
        }
        sop.split('|').any(|term| {
            term.split('&').all(|literal| {
                let (negated, name) = match literal.strip_prefix('!') {
                    Some(name) => (true, name),
                    None => (false, literal),
                };
                let k = inputs.iter().position(|n| n == name).unwrap();
                (row >> k & 1 == 1) != negated
            })
        })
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
    fn sums_of_products() {
        assert_eq!(minimal_sop(&names(&["A"]), &inv()).unwrap(), "!A");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &nor2()).unwrap(), "!A&!B");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &xor2()).unwrap(), "A&!B|!A&B");
        assert_eq!(
            minimal_sop(&names(&["A1", "A2", "B1", "B2"]), &a22oi()).unwrap(),
            "!A1&!B1|!A1&!B2|!A2&!B1|!A2&!B2"
        );
        assert_eq!(minimal_sop(&names(&["A0", "A1", "S"]), &mux2()).unwrap(), "A0&!S|A1&S");
        assert_eq!(minimal_sop(&names(&["A1", "A2", "B1"]), &o21ai()).unwrap(), "!A1&!A2|!B1");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &[false; 4]).unwrap(), "0");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &[true; 4]).unwrap(), "1");
        assert_eq!(minimal_sop(&[], &[true]).unwrap(), "1");
    }

    #[test]
    fn cyclic_cover_is_minimal() {
        // minterms 0, 1, 2, 5, 6, 7 of three inputs: six primes, no essential one, two terms too few
        let table: Vec<bool> = (0..8).map(|row| [0, 1, 2, 5, 6, 7].contains(&row)).collect();
        let inputs = names(&["A", "B", "C"]);
        let sop = minimal_sop(&inputs, &table).unwrap();
        assert_eq!(sop.split('|').count(), 3, "{}", sop);
        assert_eq!(sop.matches('&').count(), 3, "{}", sop);
        for (row, &level) in table.iter().enumerate() {
            assert_eq!(evaluate(&sop, &inputs, row), level, "{} row {}", sop, row);
        }
    }

    #[test]
    fn sums_of_products_reproduce_their_tables() {
        // fixed-seed tables over four and five inputs
        let mut seed: u64 = 0x5eed;
        for inputs in [4, 5] {
            let names = names(&["A", "B", "C", "D", "E"][..inputs]);
            for _ in 0..40 {
                let table: Vec<bool> = (0..1 << inputs)
                    .map(|_| {
                        seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                        seed >> 62 == 0
                    })
                    .collect();
                let sop = minimal_sop(&names, &table).unwrap();
                for (row, &level) in table.iter().enumerate() {
                    assert_eq!(evaluate(&sop, &names, row), level, "{} row {}", sop, row);
                }
            }
        }
    }

    #[test]
    fn bad_tables_fail() {
        assert!(minimal_sop(&names(&["A", "B"]), &[true, false, false]).is_err());
        let six = names(&["A", "B", "C", "D", "E", "F"]);
        assert!(minimal_sop(&six, &[false; 64]).is_err());
    }

    #[test]
    fn arc_counts_of_the_sample() {
        let cases: [(&[&str], Vec<bool>, usize, usize); 6] = [
            (&["A"], inv(), 1, 1),
            (&["A", "B"], nor2(), 2, 2),
            (&["A1", "A2", "B1"], o21ai(), 5, 3),
            (&["A", "B"], xor2(), 4, 2),
            (&["A1", "A2", "B1", "B2"], a22oi(), 12, 4),
            (&["A0", "A1", "S"], mux2(), 6, 3),
        ];
        for (inputs, table, arcs, defaults) in cases {
            let (found, default_arcs) = find_arcs(&names(inputs), "Y", &table);
            assert_eq!((found.len(), default_arcs.len()), (arcs, defaults), "{:?}", inputs);
            let listed: usize = default_arcs.iter().map(|d| d.arcs.len()).sum();
            assert_eq!(listed, arcs);
        }
    }

    #[test]
    fn arc_senses() {
        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "X", &xor2());
        assert!(defaults.iter().all(|d| d.sense == Sense::NonUnate));
        assert_eq!(arcs[0].side, [("B".to_string(), false)]);
        assert_eq!(arcs[0].sense, Sense::PositiveUnate);
        assert_eq!(arcs[1].side, [("B".to_string(), true)]);
        assert_eq!(arcs[1].sense, Sense::NegativeUnate);
        assert_eq!(defaults[1].arcs, [2, 3]);

        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "Y", &nor2());
        assert_eq!(arcs[1].input, "B");
        assert_eq!(arcs[1].side, [("A".to_string(), false)]);
        assert!(arcs.iter().all(|a| a.sense == Sense::NegativeUnate));
        assert!(defaults.iter().all(|d| d.sense == Sense::NegativeUnate));

        let (arcs, defaults) = find_arcs(&names(&["A0", "A1", "S"]), "X", &mux2());
        let senses: Vec<Sense> = defaults.iter().map(|d| d.sense).collect();
        assert_eq!(senses, [Sense::PositiveUnate, Sense::PositiveUnate, Sense::NonUnate]);
        let select: Vec<&Arc> = arcs.iter().filter(|a| a.input == "S").collect();
        assert_eq!(select[0].side, [("A0".to_string(), true), ("A1".to_string(), false)]);
        assert_eq!(select[0].sense, Sense::NegativeUnate);
        assert_eq!(select[1].sense, Sense::PositiveUnate);

        let (arcs, _) = find_arcs(&names(&["A1", "A2", "B1", "B2"]), "Y", &a22oi());
        assert!(arcs.iter().all(|a| a.sense == Sense::NegativeUnate));
        assert_eq!(arcs.iter().filter(|a| a.input == "B2").count(), 3);
    }

    #[test]
    fn input_without_effect_has_no_arc() {
        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "Y", &table(2, |x| !x[0]));
        assert_eq!(arcs.len(), 2);
        assert_eq!(defaults.len(), 1);
        assert_eq!(defaults[0].input, "A");
    }

    #[test]
    fn written_grid_of_inv_8() {
        let liberty = kit().join("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let index = read_cell_index(&liberty, "sg13g2_inv_8").unwrap();
        let (slews, loads) = written_grid(&index);
        assert_eq!(slews, index.slews);
        assert_eq!(loads.len(), 8);
        assert_eq!(loads[0], 0.001);
        assert_eq!(loads[1], (0.001f64 * 0.1872).sqrt());
        assert_eq!(&loads[2..], &index.loads[1..]);

        let (sigma_slews, sigma_loads) = sigma_grid(&slews, &loads);
        assert_eq!((sigma_slews.len(), sigma_loads.len()), (19, 22));
        for (k, slew) in slews.iter().enumerate() {
            assert_eq!(sigma_slews[3 * k], *slew);
        }
        for (k, load) in loads.iter().enumerate() {
            assert_eq!(sigma_loads[3 * k], *load);
        }
        assert!((sigma_slews[10] - 0.3294 * (0.6408f64 / 0.3294).powf(1.0 / 3.0)).abs() < 1e-12);
        assert!((sigma_slews[11] - 0.3294 * (0.6408f64 / 0.3294).powf(2.0 / 3.0)).abs() < 1e-12);
    }

    #[test]
    fn logic_levels_at_the_limits() {
        let vdd = 1.2;
        assert_eq!(logic_level(0.9 * vdd + 1e-6, vdd), Some(true));
        assert_eq!(logic_level(0.9 * vdd - 1e-6, vdd), None);
        assert_eq!(logic_level(0.1 * vdd - 1e-6, vdd), Some(false));
        assert_eq!(logic_level(0.1 * vdd + 1e-6, vdd), None);
        assert_eq!(logic_level(0.6, vdd), None);
    }

    #[test]
    fn truth_from_tagged_lines() {
        let inputs = names(&["A", "B"]);
        let outputs = names(&["Y"]);
        let run = |y: f64| ngspice::RunValues::from([("Y".to_string(), y)]);
        let mut runs: BTreeMap<usize, ngspice::RunValues> =
            [(0, run(1.2)), (1, run(4e-8)), (2, run(3e-8)), (3, run(1e-9))].into();
        assert_eq!(truth_from_runs("unit_nor2", &inputs, &outputs, &runs, 1.2).unwrap(), [("Y".to_string(), nor2())]);

        runs.insert(2, run(0.7));
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("unit_nor2") && error.contains("output Y") && error.contains("A=0 B=1"), "{}", error);

        runs.remove(&2);
        let error = truth_from_runs("unit_nor2", &inputs, &outputs, &runs, 1.2).unwrap_err().to_string();
        assert!(error.contains("no result") && error.contains("A=0 B=1"), "{}", error);

        runs.insert(2, ngspice::RunValues::from([("Z".to_string(), 0.0)]));
        assert!(truth_from_runs("unit_nor2", &inputs, &outputs, &runs, 1.2).is_err());
        runs.insert(2, run(0.0));
        runs.insert(4, run(0.0));
        assert!(truth_from_runs("unit_nor2", &inputs, &outputs, &runs, 1.2).is_err());
    }

    #[test]
    fn truth_deck_holds_the_state() {
        let state = state();
        let subckt = kit_subckt("sg13g2_nor2_2");
        let deck = truth_deck(&state, &subckt, &names(&["A", "B"]), &names(&["Y"])).unwrap();
        assert!(deck.starts_with("* lavfwatch truth table sg13g2_nor2_2\n.lib cornerMOSlv.lib mos_tt\n"), "{}", deck);
        for line in [
            ".temp 25",
            "VDD VDD 0 dc 1.2",
            "VIN_B B 0 dc 0",
            "XDUT Y A B VDD VSS sg13g2_nor2_2",
            ".options reltol=0.001",
            "set num_threads=1",
            "option",
            "alter VIN_A dc=1.2",
            "echo lavf 3 Y=$&v(Y)",
            ".endc",
            ".end",
        ] {
            assert!(deck.lines().any(|l| l == line), "missing '{}' in\n{}", line, deck);
        }
        for line in &subckt.lines {
            assert!(deck.lines().any(|l| l == line), "missing '{}' in\n{}", line, deck);
        }
        assert_eq!(deck.matches("\nop\n").count(), 5);
    }

    #[test]
    fn simulated_truth_of_nor2_2() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = state();
        let dir = scratch("truth-nor2");
        let truth =
            simulate_truth(&state, &kit_subckt("sg13g2_nor2_2"), &names(&["A", "B"]), &names(&["Y"]), &dir).unwrap();
        assert_eq!(truth, [("Y".to_string(), nor2())]);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn cells_inv_8_and_nor2_2() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = state();
        let dir = scratch("build");
        let inverter = build_cell(&state, "sg13g2_inv_8", &dir.join("inv")).unwrap();
        assert_eq!(inverter.inputs, ["A"]);
        assert_eq!(inverter.outputs, ["Y"]);
        assert_eq!(inverter.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(inverter.functions, [("Y".to_string(), "!A".to_string())]);
        assert_eq!(inverter.truth, [("Y".to_string(), inv())]);
        assert!((inverter.area - 18.144).abs() < 1e-9);
        assert_eq!((inverter.devices.len(), inverter.arcs.len(), inverter.default_arcs.len()), (2, 1, 1));
        assert_eq!(inverter.kit_loads.last(), Some(&2.4));
        assert_eq!((inverter.slews.len(), inverter.loads.len()), (7, 8));
        assert_eq!((inverter.sigma_slews.len(), inverter.sigma_loads.len()), (19, 22));
        assert!(inverter.bench_netlist.contains("VSH_XP0 g_XP0 A dc 0\n"));
        assert!(inverter.netlist.starts_with(".subckt sg13g2_inv_8 Y A VDD VSS\n"));

        let nor = build_cell(&state, "sg13g2_nor2_2", &dir.join("nor")).unwrap();
        assert_eq!(nor.functions, [("Y".to_string(), "!A&!B".to_string())]);
        assert_eq!((nor.devices.len(), nor.arcs.len(), nor.default_arcs.len()), (4, 2, 2));
        assert_eq!(nor.default_arcs[1].arcs, [1]);
        assert_eq!(nor.kit_loads.last(), Some(&0.3));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn ports_must_match_verilog() {
        let ports = names(&["Y", "A", "B", "VDD", "VSS"]);
        check_ports("unit", &ports, &names(&["A", "B"]), &names(&["Y"])).unwrap();
        check_ports("unit", &ports, &names(&["B", "A"]), &names(&["Y"])).unwrap();
        assert!(check_ports("unit", &ports, &names(&["A"]), &names(&["Y"])).is_err());
        assert!(check_ports("unit", &ports, &names(&["A", "B", "C"]), &names(&["Y"])).is_err());
        assert!(
            check_ports("unit", &names(&["Y", "A", "B", "VDD", "VPW"]), &names(&["A", "B"]), &names(&["Y"])).is_err()
        );
        assert!(
            check_ports("unit", &names(&["Y", "A", "A", "VDD", "VSS"]), &names(&["A", "B"]), &names(&["Y"])).is_err()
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

    #[test]
    
    fn simulated_truth_of_mux2_1() {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let dir = scratch("truth-mux2");
        let truth =
            simulate_truth(&state(), &kit_subckt("sg13g2_mux2_1"), &names(&["A0", "A1", "S"]), &names(&["X"]), &dir)
                .unwrap();
        assert_eq!(truth, [("X".to_string(), mux2())]);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn wrong_cell_name_fails() {
        let error = build_cell(&state(), "sg13g2_inv_99", &scratch("wrong")).unwrap_err().to_string();
        assert!(error.contains("sg13g2_inv_99") && error.contains("sg13g2_stdcell.spice"), "{}", error);
    }
}
