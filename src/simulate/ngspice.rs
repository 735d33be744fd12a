use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Read};
use std::path::Path;
use std::process::{Command, Stdio};

use crate::state::State;

/// Values of one tagged result line, by name, as ngspice printed them (SI units).
pub type RunValues = BTreeMap<String, f64>;

/// What a finished ngspice session printed, after the strict parse.
#[derive(Debug, Default, Clone)]
pub struct Parsed {
    /// tagged result lines by run id
    pub runs: BTreeMap<usize, RunValues>,
    /// tagged result lines of single transients (`lavf ID T name=value ...`), by run
    /// id and transient
    pub transients: BTreeMap<(usize, usize), RunValues>,
    /// waveform files that ngspice reported writing, in order
    pub written: Vec<String>,
    /// ngspice's option block, option name to printed value
    pub options: BTreeMap<String, String>,
    /// temperature of every analysis, from "Doing analysis at TEMP"
    pub temperatures: Vec<f64>,
}

/// Copies the state's .spiceinit beside the deck, so that ngspice finds the
/// kit's models and OSDI binaries through the state's own PDK_ROOT.
pub fn prepare_dir(dir: &Path, state: &State) -> Result<()> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create run folder {}", dir.display()))?;
    let source = state.spiceinit();
    std::fs::copy(&source, dir.join(".spiceinit"))
        .with_context(|| format!("cannot copy {} into {}", source.display(), dir.display()))?;
    Ok(())
}

/// Runs `ngspice -b DECK` in `dir` with the state's environment. `on_tag` is called
/// for every tagged line as it arrives. Returns standard output and standard error.
pub fn run_deck(dir: &Path, deck: &str, state: &State, mut on_tag: impl FnMut()) -> Result<(String, String, i32)> {
    run_deck_with(dir, deck, state, |_| {
        on_tag();
        Ok(())
    })
}

/// As `run_deck`, with every tagged line handed to `on_tag` as it arrives. An error of
/// `on_tag` ends the ngspice process and is returned.
pub fn run_deck_with(dir: &Path, deck: &str, state: &State, mut on_tag: impl FnMut(&str) -> Result<()>) -> Result<(String, String, i32)> {
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .envs(state.ngspice_env())
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .with_context(|| format!("cannot start ngspice in {} (is ngspice on PATH?)", dir.display()))?;
    let mut stderr_pipe = child.stderr.take().expect("stderr is piped");
    let stderr_thread = std::thread::spawn(move || {
        let mut text = String::new();
        let _ = stderr_pipe.read_to_string(&mut text);
        text
    });
    let mut stdout = String::new();
    let reader = BufReader::new(child.stdout.take().expect("stdout is piped"));
    for line in reader.lines() {
        let line = line.with_context(|| format!("unreadable ngspice output in {}", dir.display()))?;
        if line.starts_with("lavf ") {
            if let Err(error) = on_tag(&line) {
                let _ = child.kill();
                let _ = child.wait();
                let _ = stderr_thread.join();
                std::fs::write(dir.join("ngspice.out"), &stdout).ok();
                return Err(error);
            }
        }
        stdout.push_str(&line);
        stdout.push('\n');
    }
    let status = child.wait().context("ngspice did not finish")?;
    let stderr = stderr_thread.join().unwrap_or_default();
    std::fs::write(dir.join("ngspice.out"), &stdout).ok();
    std::fs::write(dir.join("ngspice.err"), &stderr).ok();
    Ok((stdout, stderr, status.code().unwrap_or(-1)))
}

/// Notes ngspice 45 writes to standard error when an operating point converges
/// only through gmin stepping; a failed stepping prints other lines and fails.
const KNOWN_STDERR: [&str; 2] = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"];

/// Lines ngspice 45 prints in normal operation that carry no result.
fn is_known_message(line: &str) -> bool {
    const EXACT: [&str; 6] = [
        "Note: No compatibility mode selected!",
        "Note: Simulation executed from .control section",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Using KLU as Direct Linear Solver",
        "Initial Transient Solution",
        "--------------------------",
    ];
    let line = line.trim();
    if line.is_empty() || EXACT.contains(&line) {
        return true;
    }
    if line.starts_with("Circuit: ") {
        return true;
    }
    if let Some(rest) = line.strip_prefix("Reference value :") {
        return rest.trim().parse::<f64>().is_ok();
    }
    if let Some(rest) = line.strip_prefix("No. of Data Rows :") {
        return rest.trim().parse::<u64>().is_ok();
    }
    is_measure_line(line)
}

/// A `meas` result such as `dfall = 2.47e-11 targ= 1.4e-10 trig= 1.2e-10`.
fn is_measure_line(line: &str) -> bool {
    let Some((name, rest)) = line.split_once('=') else { return false };
    let name = name.trim();
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return false;
    }
    let mut words = rest.split_whitespace();
    let Some(value) = words.next() else { return false };
    if value.parse::<f64>().is_err() {
        return false;
    }
    let rest: Vec<&str> = words.collect();
    let mut i = 0;
    while i < rest.len() {
        let word = rest[i];
        let Some(key) = word.strip_suffix('=') else { return false };
        if !matches!(key, "targ" | "trig" | "from" | "to" | "at") {
            return false;
        }
        match rest.get(i + 1) {
            Some(v) if v.parse::<f64>().is_ok() => i += 2,
            _ => return false,
        }
    }
    true
}

/// The option block printed by the `option` command, from its banner to "Default AS:".
fn parse_option_line(line: &str, options: &mut BTreeMap<String, String>) -> bool {
    let line = line.trim();
    if line.starts_with("Default ") || line.ends_with(':') || line.starts_with("Sparse ") || line.starts_with("KLU") {
        return true;
    }
    let Some((key, value)) = line.split_once('=') else { return false };
    let key = key.trim();
    let name = match key {
        "Integration Method" => "method".to_string(),
        "MaxOrder" => "maxord".to_string(),
        _ => key.split_whitespace().next().unwrap_or("").to_ascii_lowercase(),
    };
    if name.is_empty() {
        return false;
    }
    options.insert(name, value.trim().to_string());
    true
}

/// Strict parse of a session's output. Every line is a tagged result line, a line of
/// the option block or a known message; anything else fails, and so does a tagged
/// line with a missing or non-numeric value.
pub fn parse(stdout: &str, stderr: &str, status: i32) -> Result<Parsed> {
    let mut parsed = Parsed::default();
    let mut in_options = false;
    // progress lines are sometimes separated by a bare carriage return
    for (number, raw) in stdout.split(['\n', '\r']).enumerate() {
        let line = raw.trim();
        if line == "* Current simulation options *" {
            in_options = true;
            continue;
        }
        if line.chars().all(|c| c == '*') && !line.is_empty() {
            continue;
        }
        if in_options {
            if parse_option_line(line, &mut parsed.options) {
                if line.starts_with("Default AS:") {
                    in_options = false;
                }
                continue;
            }
            if line.is_empty() {
                continue;
            }
            bail!("unparsed line {} in the option block: '{}'", number + 1, raw);
        }
        if line.starts_with("lavf ") {
            let (id, transient, values) = parse_tag(line).with_context(|| format!("garbled result line {}: '{}'", number + 1, raw))?;
            let twice = match transient {
                None => parsed.runs.insert(id, values).is_some(),
                Some(transient) => parsed.transients.insert((id, transient), values).is_some(),
            };
            if twice {
                bail!("run {} is reported twice (line {})", id, number + 1);
            }
            continue;
        }
        if let Some(name) = line.strip_prefix("binary raw file \"").and_then(|rest| rest.strip_suffix('"')) {
            if wave_name(name).is_none() {
                bail!("ngspice wrote waveform file '{}' (line {}), which is not named wave.RUN.TRANSIENT", name, number + 1);
            }
            parsed.written.push(name.to_string());
            continue;
        }
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP =") {
            let temp = rest
                .split_whitespace()
                .next()
                .and_then(|w| w.parse::<f64>().ok())
                .with_context(|| format!("unparsed temperature line {}: '{}'", number + 1, raw))?;
            parsed.temperatures.push(temp);
            continue;
        }
        if is_known_message(line) {
            continue;
        }
        bail!("unparsed ngspice line {}: '{}'", number + 1, raw);
    }
    for (number, raw) in stderr.split(['\n', '\r']).enumerate() {
        if raw.trim().is_empty() || KNOWN_STDERR.contains(&raw.trim()) {
            continue;
        }
        bail!("ngspice error output line {}: '{}'", number + 1, raw);
    }
    if status != 0 {
        bail!("ngspice exited with status {}", status);
    }
    Ok(parsed)
}

/// Name of the waveform file of one transient of a run.
pub fn wave_file(id: usize, transient: usize) -> String {
    format!("wave.{}.{}", id, transient)
}

/// Run id and transient of a waveform file name, when it is one.
pub fn wave_name(name: &str) -> Option<(usize, usize)> {
    let rest = name.strip_prefix("wave.")?;
    let (id, transient) = rest.split_once('.')?;
    let digits = |text: &str| !text.is_empty() && text.bytes().all(|b| b.is_ascii_digit());
    if !digits(id) || !matches!(transient, "0" | "1") || (id.len() > 1 && id.starts_with('0')) {
        return None;
    }
    Some((id.parse().ok()?, transient.parse().ok()?))
}

/// A tagged result line: `lavf ID name=value ...`, or `lavf ID T name=value ...` for
/// transient T (0 or 1) of run ID.
pub fn parse_tag(line: &str) -> Result<(usize, Option<usize>, RunValues)> {
    let rest = line.trim().strip_prefix("lavf ").context("not a tagged line")?;
    let mut words = rest.split_whitespace().peekable();
    let id: usize = words.next().context("no run id")?.parse().context("run id is not a number")?;
    let transient = match words.peek() {
        Some(word) if !word.contains('=') => {
            let transient = match *word {
                "0" => 0,
                "1" => 1,
                other => bail!("transient '{}' is neither 0 nor 1", other),
            };
            words.next();
            Some(transient)
        }
        _ => None,
    };
    let mut values = RunValues::new();
    for word in words {
        let (name, value) = word.split_once('=').with_context(|| format!("'{}' is not name=value", word))?;
        if value.is_empty() {
            bail!("{} has no value", name);
        }
        let number: f64 = value.parse().with_context(|| format!("{}={} is not a number", name, value))?;
        if !number.is_finite() {
            bail!("{}={} is not finite", name, value);
        }
        if values.insert(name.to_string(), number).is_some() {
            bail!("{} is given twice", name);
        }
    }
    if values.is_empty() {
        bail!("no values");
    }
    Ok((id, transient, values))
}

/// Every option of the state must be one that ngspice prints in its option block
/// and must be in force at the requested value. ngspice ignores a misspelt option
/// without a word, so an option missing from the block fails here.
pub fn check_options(block: &BTreeMap<String, String>, wanted: &[(String, String)]) -> Result<()> {
    if block.is_empty() {
        bail!("ngspice printed no option block");
    }
    for (name, value) in wanted {
        let Some(actual) = block.get(name) else {
            bail!("option '{}' is not a known ngspice option (not in the printed option block)", name);
        };
        let agrees = match (value.parse::<f64>(), actual.parse::<f64>()) {
            (Ok(a), Ok(b)) => (a - b).abs() <= 1e-9 * a.abs().max(b.abs()),
            (Ok(_), Err(_)) | (Err(_), Ok(_)) => false,
            (Err(_), Err(_)) => option_word(value) == option_word(actual),
        };
        if !agrees {
            bail!("option {}={} is not in force: ngspice prints {} = {}", name, value, name, actual);
        }
    }
    Ok(())
}

fn option_word(text: &str) -> String {
    match text.to_ascii_lowercase().as_str() {
        "trap" | "trapezoidal" => "trapezoidal".into(),
        other => other.to_string(),
    }
}

/// Checks that every analysis ran at the state's temperature.
pub fn check_temperature(parsed: &Parsed, celsius: f64) -> Result<()> {
    if parsed.temperatures.is_empty() {
        bail!("ngspice reported no analysis temperature");
    }
    for temp in &parsed.temperatures {
        if (temp - celsius).abs() > 1e-6 {
            bail!("analysis ran at {} C, the state asks for {} C", temp, celsius);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\nNote: No compatibility mode selected!\n\nCircuit: * deck\n\n******************************\n* Current simulation options *\n******************************\n\nTemperatures:\ntemp = 300.150000\ntnom = 300.150000\n\nIntegration method summary:\nIntegration Method = TRAPEZOIDAL\nMaxOrder = 2\n\nTolerances (relative):\nreltol      (current) = 0.001\npivrel      (pivot)   = 0.001\n\nDefault M: 1.000000\nDefault AS: 0.000000\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 620\ndfall               =  2.471679e-11 targ=  1.497168e-10 trig=  1.250000e-10\nlavf 0 cell_fall=2.47168E-11 cell_rise=2.6438E-11\nNote: Simulation executed from .control section\n";

    #[test]
    fn good_output_parses() {
        let parsed = parse(GOOD, "", 0).unwrap();
        assert_eq!(parsed.runs[&0]["cell_fall"], 2.47168e-11);
        assert_eq!(parsed.options["reltol"], "0.001");
        assert_eq!(parsed.options["method"], "TRAPEZOIDAL");
        check_temperature(&parsed, 25.0).unwrap();
        assert!(check_temperature(&parsed, 27.0).is_err());
    }

    #[test]
    fn garbled_line_fails() {
        let text = GOOD.replace("No. of Data Rows : 620", "No. of Data Rows : 6x0");
        assert!(parse(&text, "", 0).is_err());
        let text = GOOD.replace("cell_rise=2.6438E-11", "cell_rise=2.64#8E-11");
        assert!(parse(&text, "", 0).is_err());
    }

    #[test]
    fn missing_meas_value_fails() {
        let text = GOOD.replace("cell_rise=2.6438E-11", "cell_rise=");
        let error = format!("{:#}", parse(&text, "Error: &cell_rise: no such variable.\n", 0).unwrap_err());
        assert!(error.contains("cell_rise"), "{}", error);
        assert!(parse(GOOD, "Error: &cell_rise: no such variable.\n", 0).is_err());
    }

    #[test]
    fn failed_measure_fails() {
        let text = GOOD.replace(
            "lavf 0",
            "Error: measure  bogus  trig(TRIG) : out of interval\n meas tran bogus trig v(a) val=5 rise=1 targ v(y) val=0.6 rise=1 failed!\nlavf 0",
        );
        assert!(parse(&text, "", 0).is_err());
    }

    #[test]
    fn gmin_stepping_notes_pass_and_other_notes_fail() {
        parse(GOOD, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0).unwrap();
        assert!(parse(GOOD, "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", 0).is_err());
    }

    #[test]
    fn progress_lines_split_by_carriage_return_pass() {
        let text = GOOD.replace("No. of Data Rows : 620", " Reference value :  0.00000e+00\r Reference value :  8.93795e-09\nNo. of Data Rows : 620");
        parse(&text, "", 0).unwrap();
        let text = GOOD.replace("No. of Data Rows : 620", " Reference value :  0.00000e+00\r Reference value :  8.9x795e-09\nNo. of Data Rows : 620");
        assert!(parse(&text, "", 0).is_err());
    }

    #[test]
    fn transient_tags_and_written_waveforms_parse() {
        let text = GOOD.replace(
            "lavf 0 cell_fall",
            "binary raw file \"wave.0.0\"\nlavf 0 0 rise_current=-2.66403E-14\nbinary raw file \"wave.12.1\"\nlavf 12 1 fall_current=2.1E-14\nlavf 0 cell_fall",
        );
        let parsed = parse(&text, "", 0).unwrap();
        assert_eq!(parsed.transients[&(0, 0)]["rise_current"], -2.66403e-14);
        assert_eq!(parsed.transients[&(12, 1)]["fall_current"], 2.1e-14);
        assert_eq!(parsed.written, ["wave.0.0", "wave.12.1"]);
        assert_eq!(parsed.runs[&0]["cell_fall"], 2.47168e-11);
    }

    #[test]
    fn other_forms_of_the_written_line_fail() {
        for line in [
            "binary raw file wave.0.0",
            "binary raw file \"wave.0.2\"",
            "binary raw file \"wave.x.0\"",
            "binary raw file \"wave.01.0\"",
            "binary raw file \"out.raw\"",
            "binary raw file \"wave.0.0\" written",
            "ascii raw file \"wave.0.0\"",
        ] {
            let text = GOOD.replace("lavf 0 cell_fall", &format!("{}\nlavf 0 cell_fall", line));
            assert!(parse(&text, "", 0).is_err(), "{}", line);
        }
    }

    #[test]
    fn garbled_transient_tags_fail() {
        for line in ["lavf 0 2 rise_current=1e-14", "lavf 0 0", "lavf 0 0 0 rise_current=1e-14", "lavf 0 x rise_current=1e-14", "lavf 0 0 rise_current=1e-1x4"] {
            let text = GOOD.replace("lavf 0 cell_fall", &format!("{}\nlavf 0 cell_fall", line));
            assert!(parse(&text, "", 0).is_err(), "{}", line);
        }
        let text = GOOD.replace("lavf 0 cell_fall", "lavf 3 1 fall_current=1e-14\nlavf 3 1 fall_current=1e-14\nlavf 0 cell_fall");
        assert!(parse(&text, "", 0).is_err());
    }

    #[test]
    fn wave_names() {
        assert_eq!(wave_name(&wave_file(399, 1)), Some((399, 1)));
        assert_eq!(wave_name("wave.0.0"), Some((0, 0)));
        assert_eq!(wave_name("wave.0.2"), None);
        assert_eq!(wave_name("wave..0"), None);
        assert_eq!(wave_name("wave.7"), None);
    }

    #[test]
    fn nonzero_exit_fails() {
        assert!(parse(GOOD, "", 1).is_err());
    }

    #[test]
    fn misspelt_option_fails() {
        let parsed = parse(GOOD, "", 0).unwrap();
        check_options(&parsed.options, &[("reltol".into(), "1e-3".into())]).unwrap();
        let error = check_options(&parsed.options, &[("reltl".into(), "1e-2".into())]).unwrap_err().to_string();
        assert!(error.contains("reltl"), "{}", error);
    }

    #[test]
    fn option_not_in_force_fails() {
        let parsed = parse(GOOD, "", 0).unwrap();
        assert!(check_options(&parsed.options, &[("reltol".into(), "1e-2".into())]).is_err());
        assert!(check_options(&parsed.options, &[("reltol".into(), "0.0010001".into())]).is_err());
        assert!(check_options(&parsed.options, &[("method".into(), "gear".into())]).is_err());
        check_options(&parsed.options, &[("method".into(), "trap".into())]).unwrap();
    }
}
