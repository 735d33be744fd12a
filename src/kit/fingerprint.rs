use anyhow::{bail, Context, Result};
use minijinja::{context, Environment};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cells::devices::{bench_netlist, parse_devices};
use crate::characterize::ngspice_version;
use crate::kit::tree::{build_tree, check_models_file, MODELS_DIR};
use crate::kit::{read_mismatch, read_subckt};
use crate::simulate::ngspice;
use crate::state::{State, KIT};

pub const FINGERPRINT_TEMPLATE: &str = include_str!("../../templates/fingerprint.sp");
pub const LOAD_TEMPLATE: &str = include_str!("../../templates/kit_load.sp");

/// File of the models folder whose sections are the corners.
pub const CORNER_FILE: &str = "cornerMOSlv.lib";

/// Reference inverter, its load and input ramp (0 to 100%).
pub const REFERENCE_CELL: &str = "sg13g2_inv_1";
pub const REFERENCE_LOAD: f64 = 10e-15;
pub const REFERENCE_RAMP: f64 = 50e-12;
const RAMP_START: f64 = 100e-12;
const TRAN_STEP: f64 = 0.2e-12;
const TRAN_STOP: f64 = 600e-12;
const AC_FREQUENCY: f64 = 1e6;

/// Parameter line put into a file to learn whether ngspice takes that part of it into
/// the circuit. ngspice reads the include lines of every section of a library file, so
/// a missing include would be refused in sections the corner never calls; an undefined
/// parameter is refused only where the text is used.
const PROBE_LINE: &str = ".param lavfwatch_probe = lavfwatch_probe_undefined";
const PROBE_REFUSAL: &str = "Undefined parameter [lavfwatch_probe_undefined]";

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FileRecord {
    pub sha256: String,
    /// read by ngspice under the state's corner
    pub loaded: bool,
}

/// Figures of one ngspice deck of the state: devices w = 1 um, l = 0.13 um, currents
/// at |Vgs| = |Vds| = vdd, gate capacitance with drain, source and bulk at the source
/// rail, and sg13g2_inv_1 50% delays into 10 fF from a 50 ps ramp.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub nmos_drain_current_a: f64,
    pub pmos_drain_current_a: f64,
    pub nmos_gate_capacitance_off_f: f64,
    pub pmos_gate_capacitance_off_f: f64,
    pub nmos_gate_capacitance_on_f: f64,
    pub pmos_gate_capacitance_on_f: f64,
    pub inv_1_rise_delay_s: f64,
    pub inv_1_fall_delay_s: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Fingerprint {
    /// every file of the models folder, the .spiceinit and the OSDI binaries, by path
    /// below the ihp-sg13g2 folder
    pub files: BTreeMap<String, FileRecord>,
    pub reference: Reference,
    pub ngspice: String,
}

/// What a corner reads of one file: all of it, or some of its sections.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Part {
    pub whole: bool,
    pub sections: BTreeSet<String>,
}

/// A dot command of a model file that loads or delimits text.
enum Command<'a> {
    Include(&'a str),
    /// `.lib FILE SECTION`
    Call(&'a str, &'a str),
    /// `.lib SECTION`, the start of a section's text
    Section(&'a str),
    End,
    Other,
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

fn command(line: &str) -> Command<'_> {
    let mut words = line.split_whitespace();
    let Some(first) = words.next() else { return Command::Other };
    let rest: Vec<&str> = words.collect();
    match first.to_ascii_lowercase().as_str() {
        ".include" | ".inc" if !rest.is_empty() => Command::Include(unquote(rest[0])),
        ".lib" if rest.len() >= 2 => Command::Call(unquote(rest[0]), rest[1]),
        ".lib" if rest.len() == 1 => Command::Section(rest[0]),
        ".endl" => Command::End,
        _ => Command::Other,
    }
}

struct Walk<'a> {
    models: &'a Path,
    parts: BTreeMap<String, Part>,
    order: Vec<String>,
}

impl Walk<'_> {
    fn read(&self, name: &str, from: &str) -> Result<String> {
        check_models_file(name).with_context(|| format!("{} loads '{}'", from, name))?;
        let path = self.models.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("{} loads {}, which cannot be read", from, path.display()))
    }

    fn note(&mut self, name: &str) -> &mut Part {
        if !self.parts.contains_key(name) {
            self.order.push(name.to_string());
        }
        self.parts.entry(name.to_string()).or_default()
    }

    fn load(&mut self, name: &str, section: Option<&str>, from: &str) -> Result<()> {
        match section {
            None if self.parts.get(name).is_some_and(|part| part.whole) => return Ok(()),
            Some(section) if self.parts.get(name).is_some_and(|part| part.whole || part.sections.contains(section)) => {
                return Ok(())
            }
            _ => {}
        }
        let text = self.read(name, from)?;
        let lines: Vec<&str> = text.lines().collect();
        let (first, last) = match section {
            None => {
                self.note(name).whole = true;
                (0, lines.len())
            }
            Some(section) => {
                let (start, end) = section_lines(&lines, section).with_context(|| format!("{} loads {} section {}", from, name, section))?;
                self.note(name).sections.insert(section.to_string());
                (start + 1, end)
            }
        };

        // follow the loads of the read lines, skipping section texts nobody calls
        let mut depth = 0usize;
        for (index, line) in lines.iter().enumerate().take(last).skip(first) {
            let place = format!("{} line {}", name, index + 1);
            match command(line) {
                Command::Section(_) => depth += 1,
                Command::End if depth > 0 => depth -= 1,
                Command::End => bail!("{}: .endl without its section", place),
                Command::Include(file) if depth == 0 => self.load(file, None, &place)?,
                Command::Call(file, called) if depth == 0 => self.load(file, Some(called), &place)?,
                _ => {}
            }
        }
        if depth > 0 {
            bail!("{}: a section is not closed by .endl", name);
        }
        Ok(())
    }
}

/// Index of the `.lib SECTION` line and of its `.endl` line.
fn section_lines(lines: &[&str], section: &str) -> Result<(usize, usize)> {
    let start = lines
        .iter()
        .position(|line| matches!(command(line), Command::Section(name) if name.eq_ignore_ascii_case(section)))
        .with_context(|| format!("no section {}", section))?;
    let mut depth = 0usize;
    for (index, line) in lines.iter().enumerate().skip(start + 1) {
        match command(line) {
            Command::Section(_) => depth += 1,
            Command::End if depth == 0 => return Ok((start, index)),
            Command::End => depth -= 1,
            _ => {}
        }
    }
    bail!("section {} has no .endl", section)
}

/// What the corner section of cornerMOSlv.lib reads, by file name, in the order of
/// first load. `.include FILE` reads a file whole and `.lib FILE SECTION` one section.
pub fn loaded_parts(models_dir: &Path, corner: &str) -> Result<Vec<(String, Part)>> {
    let mut walk = Walk { models: models_dir, parts: BTreeMap::new(), order: Vec::new() };
    walk.load(CORNER_FILE, Some(corner), &format!("corner {}", corner))?;
    let mut parts = walk.parts;
    Ok(walk.order.into_iter().map(|name| {
        let part = parts.remove(&name).expect("every noted file has a part");
        (name, part)
    }).collect())
}

/// cornerMOSlv.lib and every file its corner section loads, in the order of first load.
pub fn loaded_files(models_dir: &Path, corner: &str) -> Result<Vec<PathBuf>> {
    Ok(loaded_parts(models_dir, corner)?.into_iter().map(|(name, _)| models_dir.join(name)).collect())
}

fn sha256(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(format!("{:x}", Sha256::digest(&bytes)))
}

fn files_below(folder: &Path, prefix: &str, out: &mut Vec<(String, PathBuf)>) -> Result<()> {
    let mut entries = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot read {}", folder.display()))? {
        entries.push(entry.with_context(|| format!("cannot read {}", folder.display()))?.path());
    }
    entries.sort();
    for path in entries {
        let name = path.file_name().context("entry without a name")?.to_string_lossy().to_string();
        let key = format!("{}/{}", prefix, name);
        if path.is_dir() {
            files_below(&path, &key, out)?;
        } else {
            out.push((key, path));
        }
    }
    Ok(())
}

/// Hash of every file of the models folder, marked loaded when the corner reads it,
/// and of the .spiceinit and the OSDI binaries, which every deck loads.
pub fn file_records(state: &State) -> Result<BTreeMap<String, FileRecord>> {
    let kit = state.kit_root();
    let loaded: BTreeSet<String> = loaded_parts(&state.models_dir(), &state.corner)?
        .into_iter()
        .map(|(name, _)| format!("{}/{}", MODELS_DIR, name))
        .collect();
    let mut files = Vec::new();
    files_below(&state.models_dir(), MODELS_DIR, &mut files)?;
    let mut records = BTreeMap::new();
    for (key, path) in files {
        let loaded = loaded.contains(&key);
        records.insert(key, FileRecord { sha256: sha256(&path)?, loaded });
    }

    // every deck loads these
    let spiceinit = "libs.tech/ngspice/.spiceinit";
    records.insert(spiceinit.to_string(), FileRecord { sha256: sha256(&kit.join(spiceinit))?, loaded: true });
    let mut osdi = Vec::new();
    files_below(&state.osdi_dir(), "libs.tech/ngspice/osdi", &mut osdi)?;
    osdi.retain(|(key, _)| key.ends_with(".osdi"));
    if osdi.is_empty() {
        bail!("{} holds no .osdi file", state.osdi_dir().display());
    }
    for (key, path) in osdi {
        records.insert(key, FileRecord { sha256: sha256(&path)?, loaded: true });
    }
    Ok(records)
}

fn options_text(state: &State) -> String {
    state.options.iter().map(|(key, value)| format!("{}={}", key, value)).collect::<Vec<_>>().join(" ")
}

/// The fingerprint deck of the state, with sg13g2_inv_1 as the bench builds it.
pub fn render_fingerprint_deck(state: &State) -> Result<String> {
    let subckt = read_subckt(&state.netlist(), REFERENCE_CELL)?;
    if subckt.ports != ["Y", "A", "VDD", "VSS"] {
        bail!("{} has ports {:?}, the fingerprint deck drives Y A VDD VSS", REFERENCE_CELL, subckt.ports);
    }
    let devices = parse_devices(&subckt, &read_mismatch(&state.models_dir())?)?;
    let mut environment = Environment::new();
    environment.add_template("fingerprint", FINGERPRINT_TEMPLATE)?;
    let text = environment.get_template("fingerprint")?.render(context! {
        corner => state.corner,
        netlist => bench_netlist(&subckt, &devices).trim_end(),
        temperature => state.temperature,
        options => options_text(state),
        vdd => state.vdd,
        half => state.vdd / 2.0,
        ports => "y a vdd vss",
        start => format!("{:e}", RAMP_START),
        ramp => format!("{:e}", REFERENCE_RAMP),
        load => format!("{:e}", REFERENCE_LOAD),
        step => format!("{:e}", TRAN_STEP),
        stop => format!("{:e}", TRAN_STOP),
        frequency => format!("{:e}", AC_FREQUENCY),
    })?;
    Ok(text)
}

/// Runs a deck text in `dir` under the state and returns the strict parse, with the
/// state's options and temperature checked.
fn run_checked(state: &State, dir: &Path, deck: &str) -> Result<ngspice::Parsed> {
    ngspice::prepare_dir(dir, state)?;
    std::fs::write(dir.join("deck.sp"), deck).with_context(|| format!("cannot write the deck in {}", dir.display()))?;
    let (stdout, stderr, status) = ngspice::run_deck(dir, "deck.sp", state, || {})?;
    let parsed = ngspice::parse(&stdout, &stderr, status)?;
    ngspice::check_options(&parsed.options, &state.options)?;
    ngspice::check_temperature(&parsed, state.temperature)?;
    Ok(parsed)
}

/// The reference figures of the state from one ngspice run in `work_dir`. Every figure
/// must be finite and positive.
pub fn reference(state: &State, work_dir: &Path) -> Result<Reference> {
    let deck = render_fingerprint_deck(state)?;
    let context = || format!("fingerprint deck of state {} in {}", state.name, work_dir.display());
    let parsed = run_checked(state, work_dir, &deck).with_context(context)?;
    if parsed.runs.len() != 1 {
        bail!("{}: {} result lines, one expected", context(), parsed.runs.len());
    }
    let values = parsed.runs.get(&0).with_context(|| format!("{}: no result line 0", context()))?;
    for (name, value) in values {
        if !(value.is_finite() && *value > 0.0) {
            bail!("{}: {} = {} is not a positive number", context(), name, value);
        }
    }
    serde_json::from_value(serde_json::to_value(values)?).with_context(|| format!("{}: the result line does not hold the reference figures", context()))
}

/// The fingerprint of a prepared state; the deck runs in `work_dir`.
pub fn fingerprint(state: &State, work_dir: &Path) -> Result<Fingerprint> {
    let files = file_records(state)?;
    let reference = reference(state, work_dir)?;
    Ok(Fingerprint { files, reference, ngspice: ngspice_version()? })
}

/// The file name in the models folder of `file`, given bare or by its path below the
/// ihp-sg13g2 folder as the fingerprint lists it.
fn models_file_name(file: &str) -> Result<&str> {
    let name = file.strip_prefix(MODELS_DIR).and_then(|rest| rest.strip_prefix('/')).unwrap_or(file);
    check_models_file(name).with_context(|| format!("{} cannot be probed: only files of the models folder can", file))?;
    Ok(name)
}

/// Whether a change to `file` reaches ngspice under the state. The state's kit tree is
/// copied to `scratch`, an undefined parameter is put into the part of `file` that the
/// corner reads (after the header of its first loaded section, or at the top of a file
/// read whole or not read at all), and a deck with one lv nmos and one lv pmos is
/// loaded there. True when ngspice refuses the deck for that parameter, false when the
/// deck loads and runs; anything else is an error. Text of subcircuits that the deck
/// does not place, as of the bench's cells, is not taken into the circuit and reads
/// as not reaching ngspice.
pub fn edit_reaches_simulator(state: &State, file: &str, scratch: &Path) -> Result<bool> {
    let name = models_file_name(file)?;
    let parts = loaded_parts(&state.models_dir(), &state.corner)?;
    let tree = scratch.join("kit");
    build_tree(&state.kit_root(), &tree).with_context(|| format!("cannot copy the kit tree of state {} to {}", state.name, tree.display()))?;
    let models = tree.join(KIT).join(MODELS_DIR);

    // the probe line
    let target = models.join(name);
    let text = std::fs::read_to_string(&target).with_context(|| format!("{} is not a readable file of state {}", name, state.name))?;
    let lines: Vec<&str> = text.lines().collect();
    let at = match parts.iter().find(|(loaded, _)| loaded == name) {
        Some((_, part)) if !part.whole => {
            let section = part.sections.iter().next().expect("a part read in sections names one");
            section_lines(&lines, section).with_context(|| format!("{} of state {}", name, state.name))?.0 + 1
        }
        _ => 0,
    };
    let mut probed: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    probed.insert(at, PROBE_LINE.to_string());
    std::fs::write(&target, probed.join("\n") + "\n").with_context(|| format!("cannot write {}", target.display()))?;

    // load a deck on the probed tree
    let mut probing = state.clone();
    probing.pdk_root = std::path::absolute(&tree)?;
    let mut environment = Environment::new();
    environment.add_template("load", LOAD_TEMPLATE)?;
    let deck = environment.get_template("load")?.render(context! {
        corner => state.corner,
        temperature => state.temperature,
        options => options_text(state),
        vdd => state.vdd,
    })?;
    let dir = scratch.join("deck");
    ngspice::prepare_dir(&dir, &probing)?;
    std::fs::write(dir.join("deck.sp"), &deck)?;
    let (stdout, stderr, status) = ngspice::run_deck(&dir, "deck.sp", &probing, || {})?;
    if status != 0 && (stdout.contains(PROBE_REFUSAL) || stderr.contains(PROBE_REFUSAL)) {
        return Ok(true);
    }
    let parsed = ngspice::parse(&stdout, &stderr, status)
        .with_context(|| format!("undecided whether {} reaches ngspice: the probed deck in {} failed otherwise", name, dir.display()))?;
    if !parsed.runs.contains_key(&0) {
        bail!("undecided whether {} reaches ngspice: the probed deck in {} printed no result", name, dir.display());
    }
    Ok(false)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fingerprint").join(name)
    }

    fn names(files: &[PathBuf]) -> Vec<String> {
        files.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect()
    }

    #[test]
    fn kit_files_loaded_at_mos_tt_and_mos_ss() {
        let models = crate::kit::testing::kit().join(MODELS_DIR);
        for corner in ["mos_tt", "mos_ss"] {
            let files = loaded_files(&models, corner).unwrap();
            assert_eq!(names(&files), ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"], "{}", corner);
            assert!(files.iter().all(|path| path.starts_with(&models)));
        }
        let parts = loaded_parts(&models, "mos_tt").unwrap();
        assert_eq!(parts[0].1, Part { whole: false, sections: BTreeSet::from(["mos_tt".to_string()]) });
        assert!(parts[1].1.whole && parts[2].1.whole);
        assert!(loaded_files(&models, "mos_typ").is_err());
    }

    #[test]
    fn made_up_models_follow_nested_sections_and_includes() {
        let files = loaded_files(&case("models"), "mos_tt").unwrap();
        assert_eq!(names(&files), ["cornerMOSlv.lib", "typical.lib", "devices.lib", "shared.lib", "nested.lib", "card.lib"]);
        let parts = loaded_parts(&case("models"), "mos_tt").unwrap();
        let nested = &parts.iter().find(|(name, _)| name == "nested.lib").unwrap().1;
        assert_eq!(*nested, Part { whole: false, sections: BTreeSet::from(["inner".to_string()]) });

        // another corner reads its own files
        let files = loaded_files(&case("models"), "mos_ss").unwrap();
        assert_eq!(names(&files), ["cornerMOSlv.lib", "slow.lib", "devices.lib", "shared.lib", "nested.lib", "card.lib"]);
    }

    #[test]
    fn missing_or_garbled_loads_fail() {
        let error = format!("{:#}", loaded_files(&case("models"), "mos_ff").unwrap_err());
        assert!(error.contains("missing.lib") && error.contains("cornerMOSlv.lib line"), "{}", error);
        let error = format!("{:#}", loaded_files(&case("models"), "mos_sf").unwrap_err());
        assert!(error.contains("no section absent"), "{}", error);
        let error = format!("{:#}", loaded_files(&case("models"), "mos_fs").unwrap_err());
        assert!(error.contains("'../outside.lib'"), "{}", error);
        let error = format!("{:#}", loaded_files(&case("unclosed"), "mos_tt").unwrap_err());
        assert!(error.contains("no .endl"), "{}", error);
        assert!(loaded_files(&case("nokit"), "mos_tt").is_err());
    }

    #[test]
    fn file_given_by_its_fingerprint_path_or_bare() {
        assert_eq!(models_file_name("libs.tech/ngspice/models/sg13g2_moslv_parm.lib").unwrap(), "sg13g2_moslv_parm.lib");
        assert_eq!(models_file_name("sg13g2_moslv_parm.lib").unwrap(), "sg13g2_moslv_parm.lib");
        assert!(models_file_name("libs.tech/ngspice/.spiceinit").is_err());
        assert!(models_file_name("libs.tech/ngspice/osdi/psp103.osdi").is_err());
    }

    #[test]
    fn fingerprint_deck_of_the_baseline() {
        let state = crate::cells::testing::state();
        let deck = render_fingerprint_deck(&state).unwrap();
        assert!(deck.starts_with("* lavfwatch fingerprint"), "{}", deck);
        for line in [".lib cornerMOSlv.lib mos_tt", ".temp 25.0", ".options reltol=0.001 noinit", "xinv y a vdd vss sg13g2_inv_1", "cload y 0 1e-14", "set num_threads=1"] {
            assert_eq!(deck.lines().filter(|text| *text == line).count(), 1, "{} in\n{}", line, deck);
        }
        assert!(deck.contains("VSH_XN0 A g_XN0 dc 0") && deck.contains("VSH_XP0 g_XP0 A dc 0"), "{}", deck);
        assert_eq!(deck.lines().filter(|text| text.starts_with("echo lavf 0 ")).count(), 1);
        assert!(!deck.contains("{{") && !deck.contains("{%"));
    }

    #[test]
    fn reference_figures_are_named_with_units() {
        let values = BTreeMap::from([
            ("nmos_drain_current_a", 4.0e-4),
            ("pmos_drain_current_a", 2.1e-4),
            ("nmos_gate_capacitance_off_f", 1.3e-15),
            ("pmos_gate_capacitance_off_f", 1.1e-15),
            ("nmos_gate_capacitance_on_f", 2.0e-15),
            ("pmos_gate_capacitance_on_f", 1.6e-15),
            ("inv_1_rise_delay_s", 5.0e-11),
            ("inv_1_fall_delay_s", 4.4e-11),
        ]);
        let reference: Reference = serde_json::from_value(serde_json::to_value(&values).unwrap()).unwrap();
        assert_eq!(serde_json::to_value(&reference).unwrap(), serde_json::to_value(&values).unwrap());
        let mut short = values.clone();
        short.remove("inv_1_fall_delay_s");
        assert!(serde_json::from_value::<Reference>(serde_json::to_value(&short).unwrap()).is_err());
        let mut long = values.clone();
        long.insert("supply_current_a", 1.0);
        assert!(serde_json::from_value::<Reference>(serde_json::to_value(&long).unwrap()).is_err());
    }
}
