use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

use crate::kit::fingerprint::CORNER_FILE;
use crate::state::{check_corner, State};

/// File the stepped section is written to, in the deck's folder.
pub const STEP_FILE: &str = "corner_step.lib";
/// Name of the one section of the stepped file.
pub const STEP_SECTION: &str = "corner_step";
/// The ends of the corner line: c = 0 and c = 1.
pub const TYPICAL: &str = "mos_tt";
pub const SLOW: &str = "mos_ss";

/// A `.param NAME = VALUE` line of a section, its value as written.
#[derive(Clone, Debug, PartialEq)]
pub struct ParamLine {
    pub name: String,
    pub value: String,
    /// counted from 1
    pub line: usize,
}

/// A `.LIB name` ... `.ENDL name` section of cornerMOSlv.lib.
#[derive(Clone, Debug, PartialEq)]
pub struct Section {
    pub name: String,
    /// line of `.LIB name`, counted from 1
    pub line: usize,
    /// in the order of the file
    pub params: Vec<ParamLine>,
    /// the `.include FILE` and `.lib FILE SECTION` lines, trimmed, in the order of the file
    pub loads: Vec<String>,
}

/// One parameter of the stepped section.
#[derive(Clone, Debug, PartialEq)]
pub struct SteppedParam {
    pub name: String,
    /// value in the state's own section
    pub own: f64,
    /// value in mos_tt
    pub typical: f64,
    /// value in mos_ss
    pub slow: f64,
    /// own + step * (slow - typical)
    pub stepped: f64,
}

/// The stepped section: its name, the library text and every parameter, in the order
/// of the own section.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerStep {
    pub section: String,
    pub text: String,
    pub params: Vec<SteppedParam>,
}

fn keyword(line: &str) -> Option<String> {
    line.split_whitespace().next().map(|word| word.to_ascii_lowercase())
}

fn is_name(word: &str) -> bool {
    !word.is_empty() && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// The sections of a cornerMOSlv.lib text. Inside a section only `.param NAME = VALUE`,
/// `.include FILE` and `.lib FILE SECTION` lines, comments (`*`) and blank lines are
/// taken; outside, only comments and blank lines. Any other line fails with its line
/// number, and so do a section name given twice, a parameter given twice in one
/// section (names are compared without case, as ngspice does), an `.endl` naming
/// another section and a section left open. Keywords are read in any case.
pub fn parse_sections(text: &str) -> Result<Vec<Section>> {
    let mut sections: Vec<Section> = Vec::new();
    let mut open: Option<Section> = None;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = keyword(line).expect("a line that is not blank has a first word");
        let Some(section) = open.as_mut() else {
            // outside a section: only the start of one
            if first == ".lib" && words.len() == 2 && is_name(words[1]) {
                if let Some(earlier) = sections.iter().find(|s| s.name.eq_ignore_ascii_case(words[1])) {
                    bail!("line {}: section {} is given twice (first on line {})", number, words[1], earlier.line);
                }
                open = Some(Section { name: words[1].to_string(), line: number, params: Vec::new(), loads: Vec::new() });
                continue;
            }
            bail!("line {}: '{}' outside a section is not a comment or the start of a section", number, raw);
        };
        match first.as_str() {
            ".endl" => {
                if words.len() > 2 || (words.len() == 2 && !words[1].eq_ignore_ascii_case(&section.name)) {
                    bail!("line {}: '{}' does not close section {} (opened on line {})", number, raw, section.name, section.line);
                }
                sections.push(open.take().expect("a section is open"));
            }
            ".param" => {
                let rest = line[words[0].len()..].trim();
                let Some((name, value)) = rest.split_once('=') else {
                    bail!("line {}: '{}' in section {} is not .param NAME = VALUE", number, raw, section.name);
                };
                let (name, value) = (name.trim(), value.trim());
                if !is_name(name) || value.is_empty() || value.split_whitespace().count() != 1 {
                    bail!("line {}: '{}' in section {} is not .param NAME = VALUE", number, raw, section.name);
                }
                if let Some(earlier) = section.params.iter().find(|p| p.name.eq_ignore_ascii_case(name)) {
                    bail!("line {}: {} is given twice in section {} (first on line {})", number, name, section.name, earlier.line);
                }
                section.params.push(ParamLine { name: name.to_string(), value: value.to_string(), line: number });
            }
            ".include" | ".inc" if words.len() == 2 => section.loads.push(line.to_string()),
            ".lib" if words.len() == 3 => section.loads.push(line.to_string()),
            _ => bail!("line {}: '{}' in section {} is not a .param, .include or .lib FILE SECTION line", number, raw, section.name),
        }
    }
    if let Some(section) = open {
        bail!("section {} (line {}) is not closed by .endl", section.name, section.line);
    }
    Ok(sections)
}

fn find<'a>(sections: &'a [Section], name: &str) -> Result<&'a Section> {
    sections
        .iter()
        .find(|section| section.name.eq_ignore_ascii_case(name))
        .with_context(|| format!("{} has no section {}", CORNER_FILE, name))
}

/// A plain finite number, as Rust reads it: no unit suffix, no expression.
fn number(section: &Section, param: &ParamLine) -> Result<f64> {
    param.value.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| {
        format!("line {}: {} = '{}' in section {} is not a plain number", param.line, param.name, param.value, section.name)
    })
}

/// Values of a section by lowercase parameter name.
fn values(section: &Section) -> Result<BTreeMap<String, (f64, &ParamLine)>> {
    let mut values = BTreeMap::new();
    for param in &section.params {
        values.insert(param.name.to_ascii_lowercase(), (number(section, param)?, param));
    }
    Ok(values)
}

/// The corner section `corner` of a cornerMOSlv.lib text stepped by `step` along the
/// line from mos_tt to mos_ss: every `.param` of the section becomes
/// own + step * (mos_ss - mos_tt). Fails when the section, mos_tt or mos_ss is missing,
/// when mos_tt or mos_ss lacks a parameter of the section, when a value of the three
/// is not a plain number, and on any line `parse_sections` refuses.
pub fn stepped_section(text: &str, corner: &str, step: f64) -> Result<CornerStep> {
    check_corner(corner)?;
    if !step.is_finite() {
        bail!("corner step {} is not a finite number", step);
    }
    let sections = parse_sections(text).with_context(|| format!("cannot read the sections of {}", CORNER_FILE))?;
    let own = find(&sections, corner)?;
    let typical = values(find(&sections, TYPICAL)?)?;
    let slow = values(find(&sections, SLOW)?)?;

    let mut params = Vec::new();
    for param in &own.params {
        let key = param.name.to_ascii_lowercase();
        let value = number(own, param)?;
        let end = |values: &BTreeMap<String, (f64, &ParamLine)>, end: &str| {
            values.get(&key).map(|(value, _)| *value).with_context(|| {
                format!("{} of section {} (line {}) is not set in section {}", param.name, own.name, param.line, end)
            })
        };
        let (tt, ss) = (end(&typical, TYPICAL)?, end(&slow, SLOW)?);
        params.push(SteppedParam { name: param.name.clone(), own: value, typical: tt, slow: ss, stepped: value + step * (ss - tt) });
    }

    // a parameter that moves from mos_tt to mos_ss must be one the section sets
    for (end, values) in [(TYPICAL, &typical), (SLOW, &slow)] {
        for (key, (_, line)) in values.iter() {
            if !own.params.iter().any(|param| param.name.to_ascii_lowercase() == *key) {
                bail!("{} of section {} (line {}) is not set in section {}", line.name, end, line.line, own.name);
            }
        }
    }

    let mut lines = vec![
        format!("* {} written by lavfwatch from section {} of {} at c step {}", STEP_FILE, own.name, CORNER_FILE, step),
        format!("* every value is {} + {} * ({} - {})", own.name, step, SLOW, TYPICAL),
        format!(".lib {}", STEP_SECTION),
    ];
    lines.extend(params.iter().map(|param| format!("  .param {} = {}", param.name, param.stepped)));
    lines.extend(own.loads.iter().map(|load| format!("  {}", load)));
    lines.push(format!(".endl {}", STEP_SECTION));
    Ok(CornerStep { section: STEP_SECTION.to_string(), text: lines.join("\n") + "\n", params })
}

/// Reads the state's cornerMOSlv.lib, steps the state's corner section by `step` and
/// writes it as corner_step.lib in `dir`, the folder of the deck that loads it.
pub fn write_corner_step(state: &State, step: f64, dir: &Path) -> Result<CornerStep> {
    let source = state.models_dir().join(CORNER_FILE);
    let text = std::fs::read_to_string(&source).with_context(|| format!("cannot read {}", source.display()))?;
    let stepped = stepped_section(&text, &state.corner, step)
        .with_context(|| format!("state {}: {} stepped by {}", state.name, source.display(), step))?;
    let target = dir.join(STEP_FILE);
    std::fs::write(&target, &stepped.text).with_context(|| format!("cannot write {}", target.display()))?;
    Ok(stepped)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::kit;
    use crate::simulate::ngspice;
    use crate::state::CORNERS;
    use std::path::PathBuf;

    /// The kit's cornerMOSlv.lib; a machine without it fails the test.
    fn kit_text() -> String {
        let path = kit().join("libs.tech/ngspice/models").join(CORNER_FILE);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read the kit's {}: {}", path.display(), error))
    }

    /// A made-up library with mos_tt, mos_ss and mos_ff, `extra` put into mos_ff.
    fn made_up(extra: &str) -> String {
        format!(
            "* made up\n.LIB mos_tt\n  .param a = 1.0\n  .param b= -2\n  .include models.lib\n.ENDL mos_tt\n\n\
             .lib mos_ss\n  .PARAM a = 1.5\n  .param b = -1\n  .include models.lib\n.endl mos_ss\n\n\
             .Lib mos_ff\n  .param a = 0.5\n  .param b = -3\n{}  .INCLUDE  Odd_Models.lib\n  .lib other.lib  sect_x\n.EndL\n",
            extra
        )
    }

    fn step_error(text: &str, corner: &str) -> String {
        format!("{:#}", stepped_section(text, corner, 0.1).unwrap_err())
    }

    #[test]
    fn kit_step_0_from_mos_tt_is_mos_tt_and_step_1_is_mos_ss() {
        let text = kit_text();
        let sections = parse_sections(&text).unwrap();
        let tt = &sections.iter().find(|s| s.name == "mos_tt").unwrap().params;
        let ss = &sections.iter().find(|s| s.name == "mos_ss").unwrap().params;
        assert_eq!(tt.len(), 36);
        let zero = stepped_section(&text, "mos_tt", 0.0).unwrap();
        let one = stepped_section(&text, "mos_tt", 1.0).unwrap();
        assert_eq!(zero.params.len(), tt.len());
        for (index, param) in tt.iter().enumerate() {
            let tt_value: f64 = param.value.parse().unwrap();
            let ss_value: f64 = ss.iter().find(|p| p.name == param.name).unwrap().value.parse().unwrap();
            assert_eq!((zero.params[index].name.as_str(), zero.params[index].stepped), (param.name.as_str(), tt_value));
            assert_eq!((one.params[index].name.as_str(), one.params[index].stepped), (param.name.as_str(), ss_value));
        }
        // the dphiblw line of the kit has no space before '='
        assert!(zero.params.iter().any(|p| p.name == "sg13g2_lv_nmos_dphiblw" && p.stepped == 0.9754));
        assert!(zero.text.starts_with("* corner_step.lib written by lavfwatch from section mos_tt of cornerMOSlv.lib at c step 0\n"));
        assert!(one.text.contains("\n  .param sg13g2_lv_nmos_ctl = 0.4939\n"), "{}", one.text);
    }

    #[test]
    fn step_adds_a_tenth_of_ss_minus_tt_at_every_corner() {
        let text = kit_text();
        let typical = stepped_section(&text, "mos_tt", 0.1).unwrap();
        for corner in CORNERS {
            let stepped = stepped_section(&text, corner, 0.1).unwrap();
            assert_eq!(stepped.section, STEP_SECTION);
            assert_eq!(stepped.params.len(), typical.params.len(), "{}", corner);
            for (param, tt) in stepped.params.iter().zip(&typical.params) {
                assert_eq!(param.name, tt.name, "{}", corner);
                assert!((param.stepped - param.own - 0.1 * (param.slow - param.typical)).abs() < 1e-12, "{} {:?}", corner, param);
                assert!(((param.stepped - param.own) - (tt.stepped - tt.own)).abs() < 1e-12, "{} {:?}", corner, param);
                assert!(stepped.text.contains(&format!("\n  .param {} = {}\n", param.name, param.stepped)));
            }
        }
        // mos_ff has values of its own, and ss differs from tt somewhere
        let ff = stepped_section(&text, "mos_ff", 0.1).unwrap();
        assert!(ff.params.iter().zip(&typical.params).any(|(f, t)| f.own != t.own));
        assert!(typical.params.iter().any(|p| (p.stepped - p.own).abs() > 1e-3));

        // a made-up mos_ff: a = 0.5 + 0.1 * 0.5, b = -3 + 0.1 * 1
        let stepped = stepped_section(&made_up(""), "mos_ff", 0.1).unwrap();
        let values: Vec<f64> = stepped.params.iter().map(|p| p.stepped).collect();
        assert!((values[0] - 0.55).abs() < 1e-12 && (values[1] + 2.9).abs() < 1e-12, "{:?}", values);
    }

    #[test]
    fn include_lines_are_copied_word_for_word() {
        let stepped = stepped_section(&made_up(""), "mos_ff", 0.1).unwrap();
        let lines: Vec<&str> = stepped.text.lines().map(str::trim).collect();
        assert_eq!(lines[2..], [".lib corner_step", ".param a = 0.55", ".param b = -2.9", ".INCLUDE  Odd_Models.lib", ".lib other.lib  sect_x", ".endl corner_step"]);
        let kit = stepped_section(&kit_text(), "mos_ss", 0.1).unwrap();
        assert_eq!(kit.text.lines().filter(|line| line.contains(".include")).collect::<Vec<_>>(), ["  .include sg13g2_moslv_mod.lib"]);
    }

    #[test]
    fn parameter_missing_from_mos_ss_fails_and_names_it() {
        let error = step_error(&made_up("  .param c_only_ff = 1\n"), "mos_ff");
        assert!(error.contains("c_only_ff") && error.contains("mos_tt"), "{}", error);
        let text = made_up("").replace("  .PARAM a = 1.5\n", "");
        let error = step_error(&text, "mos_tt");
        assert!(error.contains("a of section mos_tt") && error.contains("not set in section mos_ss"), "{}", error);
    }

    #[test]
    fn parameter_of_mos_tt_and_mos_ss_missing_from_the_own_section_fails() {
        let text = made_up("");
        assert_eq!(text.matches("  .param b = -3\n").count(), 1);
        let error = step_error(&text.replace("  .param b = -3\n", ""), "mos_ff");
        assert!(error.contains("b of section mos_tt") && error.contains("not set in section mos_ff"), "{}", error);
    }

    #[test]
    fn garbled_value_fails() {
        let error = step_error(&made_up("").replace("b = -1", "b = -1x"), "mos_ff");
        assert!(error.contains("line 10") && error.contains("'-1x'") && error.contains("plain number"), "{}", error);
        let error = step_error(&made_up("").replace("a = 0.5", "a = 5meg"), "mos_ff");
        assert!(error.contains("line 15") && error.contains("5meg"), "{}", error);
        assert!(stepped_section(&made_up(""), "mos_ff", f64::NAN).is_err());
    }

    #[test]
    fn missing_section_fails() {
        let error = step_error(&made_up(""), "mos_sf");
        assert!(error.contains("no section mos_sf"), "{}", error);
        let error = step_error(&made_up("").replace(".lib mos_ss", ".lib mos_ss_x").replace(".endl mos_ss", ".endl"), "mos_ff");
        assert!(error.contains("no section mos_ss"), "{}", error);
    }

    #[test]
    fn unknown_line_inside_a_section_fails() {
        let error = step_error(&made_up("  .option scale=1\n"), "mos_ff");
        assert!(error.contains("line 17") && error.contains(".option scale=1"), "{}", error);
        let error = step_error(&made_up("+ a = 2\n"), "mos_ff");
        assert!(error.contains("line 17"), "{}", error);
        // a nested section, a top-level parameter, an unclosed section, an .endl of another
        assert!(parse_error(&made_up(".lib nested\n")).contains("line 17"));
        assert!(parse_error(&format!(".param z = 1\n{}", made_up(""))).contains("line 1"));
        assert!(parse_error(&made_up("").replace(".EndL\n", "")).contains("not closed"));
        assert!(parse_error(&made_up("").replace(".endl mos_ss", ".endl mos_tt")).contains("line 12"));
    }

    fn parse_error(text: &str) -> String {
        format!("{:#}", parse_sections(text).unwrap_err())
    }

    #[test]
    fn parameter_or_section_given_twice_fails() {
        let error = step_error(&made_up("  .param A = 1\n"), "mos_ff");
        assert!(error.contains("line 17") && error.contains("twice") && error.contains("line 15"), "{}", error);
        let error = parse_error(&format!("{}.lib mos_tt\n.endl mos_tt\n", made_up("")));
        assert!(error.contains("mos_tt is given twice"), "{}", error);
    }

    /// Drain currents of one lv nmos and one lv pmos at |Vgs| = |Vds| = vdd, with the
    /// corner loaded by `lib_line`, run in `dir`.
    fn drain_currents(dir: &Path, name: &str, lib_line: &str, state: &State) -> (f64, f64) {
        let deck = format!(
            "* lavfwatch corner step check\n{}\n.temp {}\n\
             vdn dn 0 {vdd}\nvgn gn 0 {vdd}\nxmn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n\
             vsp sp 0 {vdd}\nvdp dp 0 0\nvgp gp 0 0\nxmp dp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n\
             .control\nset num_threads=1\nset numdgt=16\nop\n\
             let nmos_drain_current_a = -i(vdn)\nlet pmos_drain_current_a = i(vdp)\n\
             print nmos_drain_current_a pmos_drain_current_a\n.endc\n.end\n",
            lib_line,
            state.temperature,
            vdd = state.vdd
        );
        let file = format!("{}.sp", name);
        std::fs::write(dir.join(&file), deck).unwrap();
        let (stdout, stderr, status) = ngspice::run_deck(dir, &file, state, || {}).unwrap();
        let parsed = ngspice::parse(&stdout, &stderr, status)
            .unwrap_or_else(|error| panic!("{} in {}: {:#}\nstdout:\n{}\nstderr:\n{}", name, dir.display(), error, stdout, stderr));
        ngspice::check_temperature(&parsed, state.temperature).unwrap();
        // print writes `name = value` with 16 digits, which the strict parse passes over
        let value = |key: &str| -> f64 {
            let line = stdout.lines().find(|line| line.trim_start().starts_with(&format!("{} = ", key)));
            let line = line.unwrap_or_else(|| panic!("{}: no {} in\n{}", name, key, stdout));
            line.split_once('=').unwrap().1.trim().parse().unwrap()
        };
        (value("nmos_drain_current_a"), value("pmos_drain_current_a"))
    }

    #[test]
    fn ngspice_reads_the_stepped_file_as_the_kit_sections() {
        let _one = crate::cells::testing::NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        let state = crate::cells::testing::state();
        assert_eq!(state.corner, "mos_tt");
        let root = PathBuf::from("/tmp").join(format!("lavfwatch-corner-step-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        let mut currents = Vec::new();
        for (step, kit_section) in [(0.0, TYPICAL), (1.0, SLOW)] {
            let dir = root.join(kit_section);
            ngspice::prepare_dir(&dir, &state).unwrap();
            write_corner_step(&state, step, &dir).unwrap();
            let kit = drain_currents(&dir, "kit", &format!(".lib {} {}", CORNER_FILE, kit_section), &state);
            let stepped = drain_currents(&dir, "stepped", &format!(".lib {} {}", STEP_FILE, STEP_SECTION), &state);
            eprintln!("{} kit {:?}, step {} from mos_tt {:?}", kit_section, kit, step, stepped);
            for (a, b) in [(kit.0, stepped.0), (kit.1, stepped.1)] {
                assert!(a > 1e-6 && (a - b).abs() <= 1e-9 * a, "{}: kit {:e}, stepped {:e}", kit_section, a, b);
            }
            currents.push(kit);
        }
        // the two ends differ, so the stepped file is not read as mos_tt alone
        assert!((currents[0].0 - currents[1].0).abs() > 0.05 * currents[0].0, "{:?}", currents);
        let _ = std::fs::remove_dir_all(&root);
    }
}
