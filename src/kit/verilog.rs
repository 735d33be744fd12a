use anyhow::{bail, Context, Result};
use std::path::Path;

/// Inputs and outputs of the cell's Verilog module, in declaration order.
pub fn read_ports(verilog: &Path, cell: &str) -> Result<(Vec<String>, Vec<String>)> {
    let raw =
        std::fs::read_to_string(verilog).with_context(|| format!("cannot read kit Verilog {}", verilog.display()))?;
    let text = strip_verilog_comments(&raw);

    let is_word = |c: u8| c.is_ascii_alphanumeric() || c == b'_' || c == b'$';
    let bytes = text.as_bytes();
    let mut module: Option<(usize, usize)> = None;
    for (pos, _) in text.match_indices("module") {
        let end = pos + "module".len();
        if (pos > 0 && is_word(bytes[pos - 1])) || bytes.get(end).is_none_or(|&c| is_word(c)) {
            continue;
        }
        let rest = &text[end..];
        let name = rest.trim_start().split(|c: char| !is_word(c as u8) || !c.is_ascii()).next().unwrap_or("");
        if name != cell {
            continue;
        }
        if module.is_some() {
            bail!("{}: module {} is defined twice", verilog.display(), cell);
        }
        let close = rest
            .find(';')
            .map(|at| end + at)
            .with_context(|| format!("{}: module {} has an unterminated header", verilog.display(), cell))?;
        module = Some((end, close));
    }
    let Some((header_start, header_end)) = module else {
        bail!("module {} is not in the kit Verilog {}", cell, verilog.display());
    };
    let header = &text[header_start..header_end];
    let start = header_end + 1;
    let end = text[start..]
        .find("endmodule")
        .map(|pos| start + pos)
        .with_context(|| format!("{}: module {} has no endmodule", verilog.display(), cell))?;

    // header port list
    let listed: Vec<String> = match (header.find('('), header.rfind(')')) {
        (Some(open), Some(close)) if open < close => {
            header[open + 1..close].split(',').map(|p| p.trim().to_string()).collect()
        }
        _ => bail!("{}: module {} has no port list", verilog.display(), cell),
    };

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for statement in text[start..end].split(';') {
        let statement = statement.trim();
        let Some(first) = statement.split_whitespace().next() else { continue };
        let list = match first {
            "input" => &mut inputs,
            "output" => &mut outputs,
            "inout" => {
                bail!("{}: module {} has an inout port, which the bench does not handle", verilog.display(), cell)
            }
            _ => continue,
        };
        let names = statement[first.len()..].trim();
        if names.contains('[') {
            bail!(
                "{}: module {} has a bus port '{}', which the bench does not handle",
                verilog.display(),
                cell,
                statement
            );
        }
        for name in names.split(',') {
            let name = name.trim();
            let name = name.strip_prefix("wire ").map(str::trim).unwrap_or(name);
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("{}: module {}: unreadable port declaration '{}'", verilog.display(), cell, statement);
            }
            list.push(name.to_string());
        }
    }

    if outputs.is_empty() {
        bail!("{}: module {} declares no output", verilog.display(), cell);
    }
    let mut declared: Vec<&String> = inputs.iter().chain(outputs.iter()).collect();
    let mut header_ports: Vec<&String> = listed.iter().collect();
    declared.sort();
    header_ports.sort();
    if declared != header_ports {
        bail!(
            "{}: module {} lists ports ({}) but declares inputs ({}) and outputs ({})",
            verilog.display(),
            cell,
            listed.join(", "),
            inputs.join(", "),
            outputs.join(", ")
        );
    }
    Ok((inputs, outputs))
}

fn strip_verilog_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    loop {
        let line = rest.find("//");
        let block = rest.find("/*");
        match (line, block) {
            (Some(l), b) if b.is_none_or(|b| l < b) => {
                out.push_str(&rest[..l]);
                rest = &rest[l..];
                rest = rest.find('\n').map_or("", |n| &rest[n..]);
            }
            (_, Some(b)) => {
                out.push_str(&rest[..b]);
                out.push(' ');
                rest = rest[b + 2..].find("*/").map_or("", |e| &rest[b + 2 + e + 2..]);
            }
            _ => {
                out.push_str(rest);
                return out;
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::{case, stdcell};

    #[test]
    fn ports_of_nor2_2_and_mux2_1() {
        let verilog = stdcell("verilog/sg13g2_stdcell.v");
        assert_eq!(
            read_ports(&verilog, "sg13g2_nor2_2").unwrap(),
            (vec!["A".to_string(), "B".to_string()], vec!["Y".to_string()])
        );
        let (inputs, outputs) = read_ports(&verilog, "sg13g2_mux2_1").unwrap();
        assert_eq!(inputs, ["A0", "A1", "S"]);
        assert_eq!(outputs, ["X"]);
        let error = read_ports(&verilog, "sg13g2_inv_99").unwrap_err().to_string();
        assert!(error.contains("sg13g2_inv_99") && error.contains("sg13g2_stdcell.v"), "{}", error);
    }

    #[test]
    fn port_declarations_are_checked() {
        let verilog = case("ports.v");
        let (inputs, outputs) = read_ports(&verilog, "unit_nand2_1").unwrap();
        assert_eq!(inputs, ["A", "B"]);
        assert_eq!(outputs, ["Y"]);
        for (cell, word) in [
            ("unit_unlisted_1", "lists ports"),
            ("unit_inout_1", "inout"),
            ("unit_bus_1", "bus"),
            ("unit_noout_1", "no output"),
        ] {
            let error = read_ports(&verilog, cell).unwrap_err().to_string();
            assert!(error.contains(word), "{}: {}", cell, error);
        }
    }
}
