use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Stdio};

/// Yosys runs with -q, so anything it prints is a warning or an error.
pub fn check_yosys(stdout: &str, stderr: &str, status: i32) -> Result<()> {
    let lines: Vec<&str> = stdout.lines().chain(stderr.lines()).filter(|line| !line.trim().is_empty()).collect();
    let mut message = String::new();
    if status != 0 {
        message.push_str(&format!("Yosys exited with status {}", status));
    } else if !lines.is_empty() {
        message.push_str("Yosys printed warnings or errors");
    } else {
        return Ok(());
    }
    if lines.iter().any(|line| line.contains("cell classes cannot be used")) {
        message.push_str(" (ABC refuses a Liberty library with fewer than three cell functions)");
    }
    for line in lines.iter().take(20) {
        message.push_str("\n  ");
        message.push_str(line);
    }
    bail!(message)
}

/// Runs an OpenSTA or Yosys command in `dir` and keeps its output there.
pub fn run_tool(program: &str, args: &[&str], dir: &Path, env: &[(&str, String)]) -> Result<(String, String, i32)> {
    let output = Command::new(program)
        .args(args)
        .current_dir(dir)
        .envs(env.iter().map(|(name, value)| (*name, value.as_str())))
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot start {} in {} (is it on PATH?)", program, dir.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(dir.join(format!("{}.out", program)), &stdout).ok();
    std::fs::write(dir.join(format!("{}.err", program)), &stderr).ok();
    Ok((stdout, stderr, output.status.code().unwrap_or(-1)))
}

/// Path delays in ns from the OpenSTA output of tcl/timed_path.tcl, rising input edge first.
pub fn parse_sta_path(stdout: &str, stderr: &str, status: i32) -> Result<(f64, f64)> {
    let values = parse_sta(stdout, stderr, status, "lavf path", &["rise", "fall"])?;
    for name in ["rise", "fall"] {
        if values[name] <= 0.0 {
            bail!("OpenSTA {} path delay {} ns is not positive", name, values[name]);
        }
    }
    Ok((values["rise"], values["fall"]))
}

/// Strict parse of an OpenSTA run: exactly one line `TAG name=value ...` with exactly the
/// names `keys`, blank lines, and nothing else.
pub fn parse_sta(stdout: &str, stderr: &str, status: i32, tag: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut values: Option<BTreeMap<String, f64>> = None;
    let mut refused = Vec::new();
    for line in stdout.lines().chain(stderr.lines()) {
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        let Some(rest) = trimmed.strip_prefix(tag).and_then(|rest| rest.strip_prefix(' ')) else {
            refused.push(line);
            continue;
        };
        if values.is_some() {
            bail!("OpenSTA printed '{}' twice", tag);
        }
        values = Some(parse_values(rest, keys).with_context(|| format!("garbled OpenSTA line '{}'", line))?);
    }
    if status != 0 || !refused.is_empty() {
        let mut message = if status != 0 {
            format!("OpenSTA exited with status {}", status)
        } else if refused.iter().any(|line| line.contains("Warning") || line.contains("Error")) {
            "OpenSTA printed warnings or errors".to_string()
        } else {
            "OpenSTA printed unparsed lines".to_string()
        };
        for line in refused.iter().take(20) {
            message.push_str("\n  ");
            message.push_str(line);
        }
        bail!(message);
    }
    values.with_context(|| format!("OpenSTA printed no '{}' line", tag))
}

fn parse_values(text: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for word in text.split_whitespace() {
        let (name, value) = word.split_once('=').with_context(|| format!("'{}' is not name=value", word))?;
        if !keys.contains(&name) {
            bail!("unknown value {}", name);
        }
        let number: f64 = value.parse().with_context(|| format!("{}={} is not a number", name, value))?;
        if !number.is_finite() {
            bail!("{}={} is not finite", name, value);
        }
        if values.insert(name.to_string(), number).is_some() {
            bail!("{} is given twice", name);
        }
    }
    for key in keys {
        if !values.contains_key(*key) {
            bail!("no value for {}", key);
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sta_path_line_parses() {
        let (rise, fall) = parse_sta_path("lavf path rise=0.312500 fall=0.187250\n", "", 0).unwrap();
        assert_eq!((rise, fall), (0.3125, 0.18725));
        let (rise, fall) = parse_sta_path("\nlavf path fall=0.2 rise=0.4\n\n", "\n", 0).unwrap();
        assert_eq!((rise, fall), (0.4, 0.2));
    }

    #[test]
    fn sta_warning_fails() {
        let out = "Warning 198: chain.v line 7, module sg13g2_inv_1 not found. Creating black box for stage3.\nlavf path rise=0.3 fall=0.2\n";
        let error = format!("{:#}", parse_sta_path(out, "", 0).unwrap_err());
        assert!(error.contains("warnings") && error.contains("black box"), "{}", error);
        assert!(parse_sta_path("lavf path rise=0.3 fall=0.2\n", "Warning: chain.v line 2, unknown\n", 0).is_err());
    }

    #[test]
    fn sta_error_fails() {
        let error = format!("{:#}", parse_sta_path("Error: timed_path.tcl, 9 LAVF_LIBERTY is not set\n", "", 1).unwrap_err());
        assert!(error.contains("status 1") && error.contains("LAVF_LIBERTY"), "{}", error);
        assert!(parse_sta_path("lavf path rise=0.3 fall=0.2\n", "", 1).is_err());
    }

    #[test]
    fn sta_garbled_line_fails() {
        for out in [
            "lavf path rise=0.3x fall=0.2\n",
            "lavf path rise=0.3 fall=\n",
            "lavf path rise=0.3\n",
            "lavf path rise=0.3 fall=0.2 fall=0.2\n",
            "lavf path rise=0.3 fall=0.2 slack=1\n",
            "lavf path rise=0.3 fall=nan\n",
            "lavf path rise=0.3 fall 0.2\n",
            "lavf path rise=0.3 fall=0.2\nlavf path rise=0.3 fall=0.2\n",
            "lavf pathrise=0.3 fall=0.2\n",
            "lavf path rise=0.3 fall=0.2\nStartpoint: in (input port)\n",
        ] {
            assert!(parse_sta_path(out, "", 0).is_err(), "{}", out);
        }
    }

    #[test]
    fn sta_missing_line_fails() {
        assert!(parse_sta_path("", "", 0).is_err());
        assert!(parse_sta_path("lavf map worst=0.5 slack=9.5\n", "", 0).is_err());
    }

    #[test]
    fn sta_zero_delay_fails() {
        assert!(parse_sta_path("lavf path rise=0 fall=0.2\n", "", 0).is_err());
        assert!(parse_sta_path("lavf path rise=0.3 fall=-0.01\n", "", 0).is_err());
    }

    #[test]
    fn yosys_output_fails() {
        check_yosys("", "\n", 0).unwrap();
        assert!(check_yosys("", "", 1).is_err());
        assert!(check_yosys("Warning: Replacing memory \\m with list of registers.\n", "", 0).is_err());
        let error = check_yosys("", "Library with only 2 cell classes cannot be used.\nERROR: ABC script did not complete successfully\n", 1)
            .unwrap_err()
            .to_string();
        assert!(error.contains("fewer than three cell functions"), "{}", error);
    }

    #[test]
    fn map_line_parses() {
        let values = parse_sta("lavf map worst=0.516124 slack=9.483876\n", "", 0, "lavf map", &["worst", "slack"]).unwrap();
        assert_eq!(values["worst"], 0.516124);
        assert!(parse_sta("Warning: There are 2 unconstrained endpoints.\nlavf map worst=0.5 slack=9.5\n", "", 0, "lavf map", &["worst", "slack"]).is_err());
        assert!(parse_sta("lavf map worst=0.5\n", "", 0, "lavf map", &["worst", "slack"]).is_err());
    }

}
