use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A subcircuit as read from the kit SPICE netlist.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// the `.subckt` line to the `.ends` line, continuation lines joined, as in the file
    pub lines: Vec<String>,
}

/// A line of a kit file that a figure was read from.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct SourceLine {
    pub file: PathBuf,
    /// counted from 1
    pub line: usize,
    pub text: String,
    pub value: f64,
}

/// The kit's threshold mismatch coefficients, volts times micrometres.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Mismatch {
    pub nmos: SourceLine,
    pub pmos: SourceLine,
}

/// One group of the Liberty header, kept as text.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct HeaderGroup {
    /// group kind, such as operating_conditions or lu_table_template
    pub kind: String,
    pub name: String,
    /// the whole group, from its first line to its closing brace
    pub text: String,
}

/// The library-level part of a kit Liberty file, before its first cell.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct LibertyHeader {
    pub library: String,
    /// simple and complex attributes in file order, such as ("time_unit", "\"1ns\"")
    pub attributes: Vec<(String, String)>,
    pub groups: Vec<HeaderGroup>,
}

/// Index values of a cell's delay tables in the kit Liberty, ns and pF.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CellIndex {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn read_subckt(netlist: &Path, cell: &str) -> Result<Subckt> {
    let text =
        std::fs::read_to_string(netlist).with_context(|| format!("cannot read kit netlist {}", netlist.display()))?;

    // join continuation lines
    let mut logical: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            let Some(last) = logical.last_mut() else {
                bail!("{}: continuation line before any line", netlist.display());
            };
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            logical.push(line.to_string());
        }
    }

    let keyword = |line: &str| line.split_whitespace().next().map(|w| w.to_ascii_lowercase());
    let mut found: Option<Subckt> = None;
    let mut index = 0;
    while index < logical.len() {
        let line = &logical[index];
        let words: Vec<&str> = line.split_whitespace().collect();
        if keyword(line).as_deref() != Some(".subckt") || words.len() < 2 || words[1] != cell {
            index += 1;
            continue;
        }
        if found.is_some() {
            bail!("{}: cell {} is defined twice", netlist.display(), cell);
        }
        let mut ports = Vec::new();
        for word in &words[2..] {
            if word.contains('=') || word.eq_ignore_ascii_case("params:") {
                bail!(
                    "{}: subcircuit {} has parameters, which the bench does not handle: '{}'",
                    netlist.display(),
                    cell,
                    line
                );
            }
            ports.push(word.to_string());
        }
        let mut lines = vec![line.clone()];
        let mut closed = false;
        index += 1;
        while index < logical.len() {
            let line = &logical[index];
            lines.push(line.clone());
            index += 1;
            match keyword(line).as_deref() {
                Some(".ends") => {
                    closed = true;
                    break;
                }
                Some(".subckt") => {
                    bail!("{}: subcircuit {} has no .ends before the next .subckt", netlist.display(), cell)
                }
                _ => {}
            }
        }
        if !closed {
            bail!("{}: subcircuit {} has no .ends", netlist.display(), cell);
        }
        found = Some(Subckt { name: cell.to_string(), ports, lines });
    }
    found.with_context(|| format!("cell {} is not in the kit netlist {}", cell, netlist.display()))
}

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

/// Cell area in square micrometres, the SIZE of its LEF macro.
pub fn read_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read kit LEF {}", lef.display()))?;
    let mut in_macro = false;
    let mut size = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell => {
                if in_macro || size.is_some() {
                    bail!("{}: macro {} is defined twice", lef.display(), cell);
                }
                in_macro = true;
            }
            ["END", name] if in_macro && *name == cell => in_macro = false,
            ["SIZE", ..] if in_macro => {
                let (w, h) = match words.as_slice() {
                    ["SIZE", w, "BY", h, ";"] | ["SIZE", w, "BY", h] => (w.parse::<f64>(), h.parse::<f64>()),
                    _ => bail!("{} line {}: unreadable SIZE of macro {}: '{}'", lef.display(), number + 1, cell, line),
                };
                match (w, h) {
                    // LEF sizes are whole database units, so the product is rounded to 1e-6 um^2
                    (Ok(w), Ok(h)) if w > 0.0 && h > 0.0 => size = Some((w * h * 1e6).round() / 1e6),
                    _ => bail!("{} line {}: unreadable SIZE of macro {}: '{}'", lef.display(), number + 1, cell, line),
                }
            }
            _ => {}
        }
    }
    if in_macro {
        bail!("{}: macro {} has no END", lef.display(), cell);
    }
    size.with_context(|| format!("macro {} with a SIZE is not in the kit LEF {}", cell, lef.display()))
}

pub const MISMATCH_FILE: &str = "sg13g2_moslv_mismatch.lib";
pub const NMOS_DELVTO: &str = "sg13g2_lv_nmos_delvto_mm";
pub const PMOS_DELVTO: &str = "sg13g2_lv_pmos_delvto_mm";

pub fn read_mismatch(models_dir: &Path) -> Result<Mismatch> {
    let file = models_dir.join(MISMATCH_FILE);
    let text =
        std::fs::read_to_string(&file).with_context(|| format!("cannot read mismatch file {}", file.display()))?;
    Ok(Mismatch { nmos: read_param(&file, &text, NMOS_DELVTO)?, pmos: read_param(&file, &text, PMOS_DELVTO)? })
}

/// The one `.param NAME = VALUE` line of `name`, with a plain positive number.
fn read_param(file: &Path, text: &str, name: &str) -> Result<SourceLine> {
    let mut found: Option<SourceLine> = None;
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        let Some(rest) = trimmed.strip_prefix(".param").or_else(|| trimmed.strip_prefix(".PARAM")) else { continue };
        let Some((key, value)) = rest.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        if found.is_some() {
            bail!("{}: {} is set twice (again on line {})", file.display(), name, number + 1);
        }
        let value: f64 = value.trim().parse().ok().filter(|v: &f64| v.is_finite() && *v > 0.0).with_context(|| {
            format!("{} line {}: {} is not a positive number: '{}'", file.display(), number + 1, name, line)
        })?;
        found = Some(SourceLine { file: file.to_path_buf(), line: number + 1, text: line.to_string(), value });
    }
    found.with_context(|| format!("{} has no .param line for {}", file.display(), name))
}

/// Threshold sigma in volts of a device, `a` in volts times micrometres, w and l in metres.
/// This is the kit's own delvto expression in sg13g2_moslv_mod_mismatch.lib.
pub fn device_sigma(a: f64, w: f64, l: f64, m: f64) -> f64 {
    a / (m * w * l * 1e12).sqrt()
}

// Liberty reading

/// One statement of a Liberty group body, holding byte ranges of the file.
#[derive(Debug)]
enum Item<'a> {
    Simple { name: &'a str, value: &'a str },
    Complex { name: &'a str, args: &'a str },
    Group { kind: &'a str, args: &'a str, start: usize, end: usize, body: Vec<Item<'a>> },
}

/// Blanks `/* */` comments and backslash line continuations byte for byte, so that
/// offsets and line numbers of the cleaned text are those of the file.
fn clean_liberty(text: &str) -> String {
    let bytes = text.as_bytes();
    let mut out = bytes.to_vec();
    let mut i = 0;
    let mut in_string = false;
    while i < bytes.len() {
        let b = bytes[i];
        if !in_string && b == b'/' && bytes.get(i + 1) == Some(&b'*') {
            let end = text[i + 2..].find("*/").map_or(bytes.len(), |e| i + 2 + e + 2);
            for byte in &mut out[i..end] {
                if *byte != b'\n' {
                    *byte = b' ';
                }
            }
            i = end;
            continue;
        }
        if b == b'"' {
            in_string = !in_string;
        }
        if b == b'\\' {
            let mut j = i + 1;
            while j < bytes.len() && (bytes[j] == b' ' || bytes[j] == b'\t' || bytes[j] == b'\r') {
                j += 1;
            }
            if j < bytes.len() && bytes[j] == b'\n' {
                for byte in &mut out[i..=j] {
                    *byte = b' ';
                }
                i = j + 1;
                continue;
            }
        }
        i += 1;
    }
    String::from_utf8(out).expect("only whole ASCII bytes and comments are blanked")
}

struct LibertyParser<'a> {
    path: &'a Path,
    text: &'a str,
    pos: usize,
}

impl<'a> LibertyParser<'a> {
    fn line(&self, pos: usize) -> usize {
        self.text[..pos.min(self.text.len())].bytes().filter(|b| *b == b'\n').count() + 1
    }

    fn fail<T>(&self, pos: usize, what: &str) -> Result<T> {
        bail!("{} line {}: {}", self.path.display(), self.line(pos), what)
    }

    fn peek(&self) -> Option<u8> {
        self.text.as_bytes().get(self.pos).copied()
    }

    fn skip_space(&mut self) {
        while matches!(self.peek(), Some(b' ' | b'\t' | b'\r' | b'\n')) {
            self.pos += 1;
        }
    }

    fn skip_blank(&mut self) {
        while matches!(self.peek(), Some(b' ' | b'\t' | b'\r')) {
            self.pos += 1;
        }
    }

    fn identifier(&mut self) -> Result<&'a str> {
        let start = self.pos;
        while matches!(self.peek(), Some(c) if c.is_ascii_alphanumeric() || c == b'_' || c == b'.') {
            self.pos += 1;
        }
        if start == self.pos {
            let found = self.text[start..].chars().next().map_or("end of file".to_string(), |c| format!("'{}'", c));
            return self.fail(start, &format!("expected a name, found {}", found));
        }
        Ok(&self.text[start..self.pos])
    }

    /// Text inside parentheses; the opening one is at self.pos.
    fn arguments(&mut self) -> Result<&'a str> {
        let open = self.pos;
        self.pos += 1;
        let mut in_string = false;
        while let Some(c) = self.peek() {
            match c {
                b'"' => in_string = !in_string,
                b')' if !in_string => {
                    let args = &self.text[open + 1..self.pos];
                    self.pos += 1;
                    return Ok(args);
                }
                b'(' | b'{' | b'}' | b';' if !in_string => return self.fail(self.pos, "unclosed '('"),
                _ => {}
            }
            self.pos += 1;
        }
        self.fail(open, "unclosed '('")
    }

    /// Value of a simple attribute, up to ';' or the end of the line.
    fn value(&mut self) -> Result<&'a str> {
        let start = self.pos;
        let mut in_string = false;
        while let Some(c) = self.peek() {
            match c {
                b'"' => in_string = !in_string,
                b';' | b'\n' if !in_string => break,
                b'{' | b'}' if !in_string => return self.fail(self.pos, "unterminated attribute"),
                _ => {}
            }
            self.pos += 1;
        }
        if in_string {
            return self.fail(start, "unclosed string");
        }
        let value = self.text[start..self.pos].trim();
        if self.peek() == Some(b';') {
            self.pos += 1;
        }
        if value.is_empty() {
            return self.fail(start, "attribute without a value");
        }
        Ok(value)
    }

    /// Statements up to the closing brace of the group (consumed), or to the end of
    /// the file when `top` is set.
    fn body(&mut self, top: bool) -> Result<Vec<Item<'a>>> {
        let mut items = Vec::new();
        loop {
            self.skip_space();
            match self.peek() {
                None if top => return Ok(items),
                None => return self.fail(self.pos, "group without its closing '}'"),
                Some(b'}') if !top => {
                    self.pos += 1;
                    return Ok(items);
                }
                Some(b';') => {
                    self.pos += 1;
                    continue;
                }
                _ => {}
            }
            let start = self.pos;
            let name = self.identifier()?;
            self.skip_blank();
            match self.peek() {
                Some(b':') => {
                    self.pos += 1;
                    let value = self.value()?;
                    items.push(Item::Simple { name, value });
                }
                Some(b'(') => {
                    let args = self.arguments()?;
                    let after = self.pos;
                    self.skip_space();
                    match self.peek() {
                        Some(b'{') => {
                            self.pos += 1;
                            let body = self.body(false)?;
                            items.push(Item::Group { kind: name, args, start, end: self.pos, body });
                        }
                        Some(b';') => {
                            self.pos += 1;
                            items.push(Item::Complex { name, args });
                        }
                        _ => {
                            self.pos = after;
                            items.push(Item::Complex { name, args });
                        }
                    }
                }
                _ => return self.fail(self.pos, &format!("'{}' is neither an attribute nor a group", name)),
            }
        }
    }
}

/// A parsed Liberty file: the cleaned text and its one library group.
struct Liberty<'a> {
    library: &'a str,
    body: Vec<Item<'a>>,
}

fn parse_liberty<'a>(path: &'a Path, text: &'a str) -> Result<Liberty<'a>> {
    let mut parser = LibertyParser { path, text, pos: 0 };
    let items = parser.body(true)?;
    let mut libraries = items.into_iter().filter_map(|item| match item {
        Item::Group { kind: "library", args, body, .. } => Some((args, body)),
        _ => None,
    });
    let Some((args, body)) = libraries.next() else {
        bail!("{} holds no library group", path.display());
    };
    if libraries.next().is_some() {
        bail!("{} holds more than one library group", path.display());
    }
    let library = unquote(args);
    if library.is_empty() {
        bail!("{}: the library has no name", path.display());
    }
    Ok(Liberty { library, body })
}

fn unquote(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('"').and_then(|t| t.strip_suffix('"')).unwrap_or(text).trim()
}

fn read_liberty_text(path: &Path) -> Result<String> {
    let raw = std::fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    Ok(clean_liberty(&raw))
}

/// Library name, attributes and groups before the first cell. Complex attribute
/// values keep their parentheses, such as ("capacitive_load_unit", "(1,pf)"), and
/// group text is copied from the file, comments included.
pub fn read_liberty_header(path: &Path) -> Result<LibertyHeader> {
    let raw = std::fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    parse_liberty_header(path, &raw)
}

/// The header of Liberty text already read; `path` names it in messages.
pub fn parse_liberty_header(path: &Path, raw: &str) -> Result<LibertyHeader> {
    let text = clean_liberty(raw);
    let liberty = parse_liberty(path, &text)?;
    let mut header = LibertyHeader { library: liberty.library.to_string(), attributes: Vec::new(), groups: Vec::new() };
    let mut saw_cell = false;
    for item in &liberty.body {
        match item {
            Item::Simple { name, value } => header.attributes.push((name.to_string(), value.to_string())),
            Item::Complex { name, args } => header.attributes.push((name.to_string(), format!("({})", args.trim()))),
            Item::Group { kind: "cell", .. } => {
                saw_cell = true;
                break;
            }
            Item::Group { kind, args, start, end, .. } => header.groups.push(HeaderGroup {
                kind: kind.to_string(),
                name: unquote(args).to_string(),
                text: raw[*start..*end].to_string(),
            }),
        }
    }
    if !saw_cell {
        bail!("{}: library {} holds no cell group", path.display(), header.library);
    }
    Ok(header)
}

pub const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// index_1 and index_2 of the cell's delay tables, which must all agree.
pub fn read_cell_index(path: &Path, cell: &str) -> Result<CellIndex> {
    let text = read_liberty_text(path)?;
    let liberty = parse_liberty(path, &text)?;

    let mut templates = BTreeMap::new();
    let mut cells = Vec::new();
    for item in &liberty.body {
        if let Item::Group { kind, args, body, .. } = item {
            match *kind {
                "lu_table_template" => {
                    templates.insert(unquote(args), body);
                }
                "cell" if unquote(args) == cell => cells.push(body),
                _ => {}
            }
        }
    }
    let body = match cells.as_slice() {
        [body] => *body,
        [] => bail!("cell {} is not in the Liberty file {}", cell, path.display()),
        _ => bail!("{}: cell {} is defined twice", path.display(), cell),
    };

    let mut tables = Vec::new();
    collect_tables(body, &mut tables);
    if tables.is_empty() {
        bail!("{}: cell {} has no delay table", path.display(), cell);
    }

    let mut index: Option<(CellIndex, String)> = None;
    for (kind, template, items) in tables {
        let axis = |name: &str| -> Result<Vec<f64>> {
            let own = complex(items, name);
            let from_template = templates.get(unquote(template)).and_then(|t| complex(t, name));
            let args = own.or(from_template).with_context(|| {
                format!(
                    "{}: {} table of cell {} has no {} and no template that gives one",
                    path.display(),
                    kind,
                    cell,
                    name
                )
            })?;
            parse_index(args)
                .with_context(|| format!("{}: {} of a {} table of cell {}", path.display(), name, kind, cell))
        };
        let table = CellIndex { slews: axis("index_1")?, loads: axis("index_2")? };
        match &index {
            None => index = Some((table, kind.to_string())),
            Some((first, first_kind)) if *first != table => bail!(
                "{}: delay tables of cell {} disagree on their indices: {} has {:?} by {:?}, {} has {:?} by {:?}",
                path.display(),
                cell,
                first_kind,
                first.slews,
                first.loads,
                kind,
                table.slews,
                table.loads
            ),
            _ => {}
        }
    }
    Ok(index.expect("at least one table").0)
}

/// The tables of one timing group of a Liberty cell, in the library's time unit.
#[derive(Clone, Debug)]
pub struct TimingGroup {
    pub pin: String,
    pub related_pin: String,
    /// table kind (cell_rise, ocv_sigma_cell_rise, ...) and its table
    pub tables: BTreeMap<String, crate::table::Table>,
}

/// Every timing group of a cell, with each table's own index and values, scaled
/// from the library's time_unit to ns.
pub fn read_timing_groups(path: &Path, cell: &str) -> Result<Vec<TimingGroup>> {
    let text = read_liberty_text(path)?;
    let liberty = parse_liberty(path, &text)?;
    let time_unit = liberty
        .body
        .iter()
        .find_map(|item| match item {
            Item::Simple { name: "time_unit", value } => Some(unquote(value)),
            _ => None,
        })
        .with_context(|| format!("{} has no time_unit", path.display()))?;
    let scale = match time_unit {
        "1ns" => 1.0,
        "1ps" => 1e-3,
        other => bail!("{}: time_unit {} is not 1ns or 1ps", path.display(), other),
    };
    let mut cells = liberty.body.iter().filter_map(|item| match item {
        Item::Group { kind: "cell", args, body, .. } if unquote(args) == cell => Some(body),
        _ => None,
    });
    let body = cells.next().with_context(|| format!("cell {} is not in the Liberty file {}", cell, path.display()))?;
    if cells.next().is_some() {
        bail!("{}: cell {} is defined twice", path.display(), cell);
    }
    let mut groups = Vec::new();
    for item in body {
        let Item::Group { kind: "pin", args: pin, body: pin_body, .. } = item else { continue };
        for timing in pin_body {
            let Item::Group { kind: "timing", body: timing_body, .. } = timing else { continue };
            let related_pin = timing_body
                .iter()
                .find_map(|item| match item {
                    Item::Simple { name: "related_pin", value } => Some(unquote(value).to_string()),
                    _ => None,
                })
                .with_context(|| format!("{}: a timing group of {} pin {} has no related_pin", path.display(), cell, unquote(pin)))?;
            let mut tables = BTreeMap::new();
            for table in timing_body {
                let Item::Group { kind, body: table_body, .. } = table else { continue };
                let where_ = || format!("{}: {} of {} {} to {}", path.display(), kind, cell, related_pin, unquote(pin));
                let index_1 = parse_index(complex(table_body, "index_1").with_context(|| format!("{} has no index_1", where_()))?)
                    .with_context(where_)?;
                let index_2 = parse_index(complex(table_body, "index_2").with_context(|| format!("{} has no index_2", where_()))?)
                    .with_context(where_)?;
                let values_text = complex(table_body, "values").with_context(|| format!("{} has no values", where_()))?;
                let mut rows = Vec::new();
                for row in values_text.split('"').skip(1).step_by(2) {
                    let values = row
                        .split(',')
                        .map(|word| word.trim().parse::<f64>().map(|v| v * scale))
                        .collect::<std::result::Result<Vec<f64>, _>>()
                        .with_context(|| format!("{}: unreadable row \"{}\"", where_(), row))?;
                    rows.push(values);
                }
                let table = crate::table::Table::new(index_1, index_2, rows).with_context(where_)?;
                if tables.insert(kind.to_string(), table).is_some() {
                    bail!("{} is given twice", where_());
                }
            }
            groups.push(TimingGroup { pin: unquote(pin).to_string(), related_pin, tables });
        }
    }
    Ok(groups)
}

fn collect_tables<'a, 'b>(items: &'b [Item<'a>], out: &mut Vec<(&'a str, &'a str, &'b [Item<'a>])>) {
    for item in items {
        if let Item::Group { kind, args, body, .. } = item {
            if DELAY_TABLES.contains(kind) {
                out.push((kind, args, body));
            } else {
                collect_tables(body, out);
            }
        }
    }
}

fn complex<'a>(items: &[Item<'a>], name: &str) -> Option<&'a str> {
    items.iter().find_map(|item| match item {
        Item::Complex { name: n, args } if *n == name => Some(*args),
        _ => None,
    })
}

/// Index values such as `"0.001, 0.0234, 0.039"`: at least two, positive and increasing.
fn parse_index(args: &str) -> Result<Vec<f64>> {
    let mut values = Vec::new();
    for word in args.split(|c: char| c == ',' || c == '"' || c.is_whitespace()).filter(|w| !w.is_empty()) {
        let value: f64 = word.parse().with_context(|| format!("'{}' is not a number", word))?;
        values.push(value);
    }
    if values.len() < 2 {
        bail!("fewer than two index values in ({})", args.trim());
    }
    if values[0] <= 0.0 || values.windows(2).any(|pair| pair[1] <= pair[0]) || values.iter().any(|v| !v.is_finite()) {
        bail!("index values ({}) are not positive and increasing", args.trim());
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::state::expand_env;

    fn kit() -> PathBuf {
        expand_env("$PDK_ROOT").unwrap().join("ihp-sg13g2")
    }

    fn stdcell(path: &str) -> PathBuf {
        kit().join("libs.ref/sg13g2_stdcell").join(path)
    }

    fn netlist() -> PathBuf {
        stdcell("spice/sg13g2_stdcell.spice")
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells").join(name)
    }

    fn typ_liberty() -> PathBuf {
        stdcell("lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    }

    #[test]
    fn subckt_inv_8() {
        let subckt = read_subckt(&netlist(), "sg13g2_inv_8").unwrap();
        assert_eq!(subckt.name, "sg13g2_inv_8");
        assert_eq!(subckt.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(subckt.lines.len(), 4);
        assert_eq!(subckt.lines[0], ".subckt sg13g2_inv_8 Y A VDD VSS");
        assert!(subckt.lines[1].starts_with("XN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 "));
        assert_eq!(subckt.lines[3], ".ends");
    }

    #[test]
    fn subckt_nor2_2_and_a22oi_1() {
        let nor = read_subckt(&netlist(), "sg13g2_nor2_2").unwrap();
        assert_eq!(nor.ports, ["Y", "A", "B", "VDD", "VSS"]);
        assert_eq!(nor.lines.len(), 6);
        assert!(nor.lines[4].starts_with("XP1 Y B net1 VDD sg13_lv_pmos w=2.24u "));
        let aoi = read_subckt(&netlist(), "sg13g2_a22oi_1").unwrap();
        assert_eq!(aoi.ports, ["Y", "A1", "A2", "B1", "B2", "VDD", "VSS"]);
        assert_eq!(aoi.lines.len(), 10);
    }

    #[test]
    fn missing_cell_names_the_netlist() {
        let error = read_subckt(&netlist(), "sg13g2_inv_99").unwrap_err().to_string();
        assert!(error.contains("sg13g2_inv_99"), "{}", error);
        assert!(error.contains(&netlist().display().to_string()), "{}", error);
        let error = read_subckt(&case("no_such_netlist.spice"), "sg13g2_inv_8").unwrap_err().to_string();
        assert!(error.contains("no_such_netlist.spice"), "{}", error);
    }

    #[test]
    fn continuation_lines_are_joined() {
        let subckt = read_subckt(&case("netlist.spice"), "unit_inv_1").unwrap();
        assert_eq!(
            subckt.lines,
            [
                ".SUBCKT unit_inv_1 Y A VDD VSS",
                "* pull-down",
                "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1",
                "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n",
                ".ENDS unit_inv_1",
            ]
        );
    }

    #[test]
    fn broken_subckts_fail() {
        for (cell, word) in [("unit_open_1", ".ends"), ("unit_twice_1", "twice"), ("unit_param_1", "parameters")] {
            let error = read_subckt(&case("netlist.spice"), cell).unwrap_err().to_string();
            assert!(error.contains(word), "{}: {}", cell, error);
        }
    }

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

    #[test]
    fn area_of_inv_8() {
        let area = read_area(&stdcell("lef/sg13g2_stdcell.lef"), "sg13g2_inv_8").unwrap();
        assert_eq!(area, 18.144);
        assert!(read_area(&stdcell("lef/sg13g2_stdcell.lef"), "sg13g2_inv_99").is_err());
    }

    #[test]
    fn lef_size_is_checked() {
        let lef = case("area.lef");
        assert!((read_area(&lef, "unit_good_1").unwrap() - 1.92 * 3.78).abs() < 1e-12);
        assert!(read_area(&lef, "unit_garbled_1").unwrap_err().to_string().contains("line 8"));
        assert!(read_area(&lef, "unit_nosize_1").is_err());
    }

    #[test]
    fn mismatch_lines_of_the_kit() {
        let models = kit().join("libs.tech/ngspice/models");
        let mismatch = read_mismatch(&models).unwrap();
        assert_eq!(mismatch.nmos.value, 0.0039);
        assert_eq!(mismatch.nmos.line, 20);
        assert_eq!(mismatch.nmos.text, ".param sg13g2_lv_nmos_delvto_mm  = 0.0039");
        assert_eq!(mismatch.pmos.value, 0.0022);
        assert_eq!(mismatch.pmos.line, 25);
        assert_eq!(mismatch.pmos.text, ".param sg13g2_lv_pmos_delvto_mm  = 0.0022");
        assert_eq!(mismatch.nmos.file, models.join("sg13g2_moslv_mismatch.lib"));
    }

    #[test]
    fn bad_mismatch_files_fail() {
        let error = read_mismatch(&case("mismatch_garbled")).unwrap_err().to_string();
        assert!(error.contains("line 2") && error.contains(NMOS_DELVTO), "{}", error);
        let error = read_mismatch(&case("mismatch_missing")).unwrap_err().to_string();
        assert!(error.contains(PMOS_DELVTO), "{}", error);
        let error = read_mismatch(&case("mismatch_twice")).unwrap_err().to_string();
        assert!(error.contains("twice"), "{}", error);
        assert!(read_mismatch(&case("nokit")).is_err());
    }

    #[test]
    fn sigma_of_an_a22oi_1_nmos() {
        // 0.0039 V um / sqrt(0.74 um * 0.13 um) = 12.574 mV
        let sigma = device_sigma(0.0039, 0.74e-6, 0.13e-6, 1.0);
        assert!((sigma - 12.57e-3).abs() < 0.01e-3, "{}", sigma);
        assert!((device_sigma(0.0039, 0.74e-6, 0.13e-6, 4.0) - 12.574e-3 / 2.0).abs() < 1e-6);
    }

    #[test]
    fn header_of_the_typ_liberty() {
        let header = read_liberty_header(&typ_liberty()).unwrap();
        assert_eq!(header.library, "sg13g2_stdcell_typ_1p20V_25C");
        let get = |name: &str| {
            let found: Vec<&String> = header.attributes.iter().filter(|(n, _)| n == name).map(|(_, v)| v).collect();
            assert_eq!(found.len(), 1, "{}", name);
            found[0].clone()
        };
        assert_eq!(get("time_unit"), "\"1ns\"");
        assert_eq!(get("capacitive_load_unit"), "(1,pf)");
        assert_eq!(get("slew_derate_from_library"), "1");
        for edge in ["rise", "fall"] {
            assert_eq!(get(&format!("slew_lower_threshold_pct_{}", edge)), "20");
            assert_eq!(get(&format!("slew_upper_threshold_pct_{}", edge)), "80");
        }
        assert_eq!(get("date"), "\"$Date: Tue Nov  4 21:19:14 2025 $\"");
        assert_eq!(header.attributes.first().unwrap().0, "comment");
        assert_eq!(header.attributes.last().unwrap().0, "default_wire_load_selection");

        let template =
            header.groups.iter().find(|g| g.kind == "lu_table_template" && g.name == "TIMING_DELAY_7x7ds1").unwrap();
        assert!(template.text.starts_with("lu_table_template (TIMING_DELAY_7x7ds1) {"), "{}", template.text);
        assert!(template.text.contains("index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");"));
        assert!(template.text.ends_with('}'));
        let kinds: Vec<&str> = header.groups.iter().map(|g| g.kind.as_str()).collect();
        assert_eq!(kinds.iter().filter(|k| **k == "wire_load").count(), 12);
        assert_eq!(kinds.iter().filter(|k| **k == "lu_table_template").count(), 3);
        assert!(
            kinds.contains(&"operating_conditions")
                && kinds.contains(&"power_lut_template")
                && kinds.contains(&"wire_load_selection")
        );
        assert!(!kinds.contains(&"cell"));
    }

    #[test]
    fn header_with_comments_and_continuations() {
        let header = read_liberty_header(&case("header.lib")).unwrap();
        assert_eq!(header.library, "unit_typ");
        let names: Vec<(&str, &str)> = header.attributes.iter().map(|(n, v)| (n.as_str(), v.as_str())).collect();
        assert_eq!(
            names,
            [
                ("delay_model", "table_lookup"),
                ("capacitive_load_unit", "(1,pf)"),
                ("time_unit", "\"1ns\""),
                ("comment", "\"a: b; c\""),
                ("slew_lower_threshold_pct_rise", "20"),
                ("nom_voltage", "1.2"),
                ("default_operating_conditions", "unit_typ"),
            ]
        );
        assert_eq!(header.groups.len(), 2);
        assert_eq!(header.groups[0].kind, "operating_conditions");
        assert_eq!(header.groups[0].name, "unit_typ");
        assert_eq!(header.groups[1].name, "delay_3x2");
        assert_eq!(header.groups[1].text.lines().count(), 6);
    }

    #[test]
    fn bad_headers_fail() {
        let error = read_liberty_header(&case("header_garbled.lib")).unwrap_err().to_string();
        assert!(error.contains("line 3"), "{}", error);
        let error = read_liberty_header(&case("header_nocell.lib")).unwrap_err().to_string();
        assert!(error.contains("no cell"), "{}", error);
        let error = read_liberty_header(&case("header_unclosed.lib")).unwrap_err().to_string();
        assert!(error.contains("closing"), "{}", error);
        assert!(read_liberty_header(&case("nokit.lib")).is_err());
    }

    #[test]
    fn index_of_inv_8_scales_with_drive() {
        let index = read_cell_index(&typ_liberty(), "sg13g2_inv_8").unwrap();
        assert_eq!(index.slews, [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]);
        assert_eq!(index.loads, [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]);
        let index = read_cell_index(&typ_liberty(), "sg13g2_nor2_2").unwrap();
        assert_eq!(index.loads.len(), 7);
        assert!(read_cell_index(&typ_liberty(), "sg13g2_inv_99").is_err());
    }

    #[test]
    fn cell_index_cases() {
        let lib = case("header.lib");
        let own = read_cell_index(&lib, "unit_inv_1").unwrap();
        assert_eq!(own, CellIndex { slews: vec![0.02, 0.2, 2.0], loads: vec![0.002, 0.6] });
        let from_template = read_cell_index(&lib, "unit_template_1").unwrap();
        assert_eq!(from_template, CellIndex { slews: vec![0.01, 0.1, 1.0], loads: vec![0.001, 0.3] });
        let error = read_cell_index(&lib, "unit_disagree_1").unwrap_err().to_string();
        assert!(error.contains("disagree"), "{}", error);
        let error = read_cell_index(&lib, "unit_notable_1").unwrap_err().to_string();
        assert!(error.contains("no delay table"), "{}", error);
        let error = format!("{:#}", read_cell_index(&lib, "unit_garbled_1").unwrap_err());
        assert!(error.contains("0.2x"), "{}", error);
    }

    #[test]
    fn index_values_must_increase() {
        assert_eq!(parse_index("\"0.001, 0.3\"").unwrap(), [0.001, 0.3]);
        assert!(parse_index("\"0.3, 0.001\"").is_err());
        assert!(parse_index("\"0.3, 0.3\"").is_err());
        assert!(parse_index("\"0, 0.3\"").is_err());
        assert!(parse_index("\"0.3\"").is_err());
    }
}
