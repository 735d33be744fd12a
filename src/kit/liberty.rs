use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

use crate::table::Table;
use crate::units::{prefix_factor, NS, PF};

/// One group of the Liberty header, kept as text.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct HeaderGroup {
    /// group kind, such as operating_conditions or lu_table_template
    pub kind: String,
    pub name: String,
    /// the group's own attributes, in the form of LibertyHeader::attributes
    pub attributes: Vec<(String, String)>,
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

/// The tables of one timing group of a Liberty cell, in the library's time unit.
#[derive(Clone, Debug)]
pub struct TimingGroup {
    pub pin: String,
    pub related_pin: String,
    /// the `when` condition, unquoted, of a conditional arc
    pub when: Option<String>,
    /// table kind (cell_rise, ocv_sigma_cell_rise, ...) and its table
    pub tables: BTreeMap<String, Table>,
}

/// A cell of a Liberty file as a logic mapper reads it.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyCell {
    pub name: String,
    /// simple attributes, unquoted
    pub area: Option<String>,
    pub dont_use: Option<String>,
    /// kinds of the cell's groups, pin groups among them
    pub groups: Vec<String>,
    pub pins: Vec<LibertyPin>,
}

/// One pin of a Liberty cell; a pin group that names several pins gives one each.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyPin {
    pub name: String,
    /// simple attributes, unquoted
    pub direction: Option<String>,
    pub function: Option<String>,
    pub three_state: bool,
}

pub const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// One statement of a Liberty group body, holding byte ranges of the file.
#[derive(Debug)]
enum Item<'a> {
    Simple { name: &'a str, value: &'a str },
    Complex { name: &'a str, args: &'a str },
    Group { kind: &'a str, args: &'a str, start: usize, end: usize, body: Vec<Item<'a>> },
}

fn line_of(text: &str, pos: usize) -> usize {
    text[..pos.min(text.len())].bytes().filter(|b| *b == b'\n').count() + 1
}

/// Blanks `/* */` comments and backslash line continuations byte for byte, so that
/// offsets in the cleaned text are those of the file. A string must close on its
/// own line, continuations aside.
fn clean_liberty(path: &Path, text: &str) -> Result<String> {
    let bytes = text.as_bytes();
    let mut out = bytes.to_vec();
    let mut line = 1;
    let mut string_line: Option<usize> = None;
    let mut i = 0;
    while i < bytes.len() {
        let b = bytes[i];
        if string_line.is_none() && b == b'/' && bytes.get(i + 1) == Some(&b'*') {
            let end = text[i + 2..]
                .find("*/")
                .map(|e| i + 2 + e + 2)
                .with_context(|| format!("{} line {}: the comment is not closed", path.display(), line))?;
            for byte in &mut out[i..end] {
                if *byte == b'\n' {
                    line += 1;
                } else {
                    *byte = b' ';
                }
            }
            i = end;
            continue;
        }
        match b {
            b'"' => string_line = if string_line.is_some() { None } else { Some(line) },
            b'\n' => {
                if let Some(start) = string_line {
                    bail!("{} line {}: the string is not closed", path.display(), start);
                }
                line += 1;
            }
            b'\\' => {
                let mut j = i + 1;
                while j < bytes.len() && (bytes[j] == b' ' || bytes[j] == b'\t' || bytes[j] == b'\r') {
                    j += 1;
                }
                if j < bytes.len() && bytes[j] == b'\n' {
                    for byte in &mut out[i..=j] {
                        *byte = b' ';
                    }
                    line += 1;
                    i = j + 1;
                    continue;
                }
            }
            _ => {}
        }
        i += 1;
    }
    if let Some(start) = string_line {
        bail!("{} line {}: the string is not closed", path.display(), start);
    }
    Ok(String::from_utf8(out).expect("only whole ASCII bytes and comments are blanked"))
}

/// Reads the cleaned text; line numbers are counted in the raw text, where the
/// continuations still end their lines.
struct Parser<'a> {
    path: &'a Path,
    raw: &'a str,
    text: &'a str,
    pos: usize,
}

impl<'a> Parser<'a> {
    fn fail<T>(&self, pos: usize, what: &str) -> Result<T> {
        bail!("{} line {}: {}", self.path.display(), line_of(self.raw, pos), what)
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

    /// Value of simple attribute `name`, up to its ';' on the same line.
    fn value(&mut self, name: &str) -> Result<&'a str> {
        let start = self.pos;
        let mut in_string = false;
        while let Some(c) = self.peek() {
            match c {
                b'"' => in_string = !in_string,
                b';' if !in_string => {
                    let value = self.text[start..self.pos].trim();
                    if value.is_empty() {
                        return self.fail(start, "attribute without a value");
                    }
                    self.pos += 1;
                    return Ok(value);
                }
                b'\n' if !in_string => break,
                b'{' | b'}' if !in_string => return self.fail(self.pos, "unterminated attribute"),
                _ => {}
            }
            self.pos += 1;
        }
        self.fail(start, &format!("attribute {} does not end with ';'", name))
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
                    let value = self.value(name)?;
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

/// A parsed Liberty file: its one library group, with byte ranges of the raw text.
struct Liberty<'a> {
    path: &'a Path,
    raw: &'a str,
    library: &'a str,
    body: Vec<Item<'a>>,
}

/// A cell group with its one name.
struct CellGroup<'a, 'b> {
    name: &'a str,
    start: usize,
    body: &'b [Item<'a>],
}

fn parse_liberty<'a>(path: &'a Path, raw: &'a str, text: &'a str) -> Result<Liberty<'a>> {
    let mut parser = Parser { path, raw, text, pos: 0 };
    let mut library = None;
    for item in parser.body(true)? {
        match item {
            Item::Group { kind: "library", args, body, .. } => {
                if library.is_some() {
                    bail!("{} holds more than one library group", path.display());
                }
                library = Some((args, body));
            }
            Item::Group { kind: name, .. } | Item::Simple { name, .. } | Item::Complex { name, .. } => {
                bail!("{}: {} stands outside the library group", path.display(), name)
            }
        }
    }
    let Some((args, body)) = library else {
        bail!("{} holds no library group", path.display());
    };
    let library = unquote(args);
    if library.is_empty() {
        bail!("{}: the library has no name", path.display());
    }
    Ok(Liberty { path, raw, library, body })
}

impl<'a> Liberty<'a> {
    fn line(&self, pos: usize) -> usize {
        line_of(self.raw, pos)
    }

    fn cells(&self) -> Result<Vec<CellGroup<'a, '_>>> {
        let mut cells = Vec::new();
        for item in &self.body {
            let Item::Group { kind: "cell", args, start, body, .. } = item else { continue };
            let [name] = names(args)[..] else {
                bail!("{} line {}: a cell group takes one name", self.path.display(), self.line(*start));
            };
            cells.push(CellGroup { name, start: *start, body });
        }
        Ok(cells)
    }

    fn cell(&self, name: &str) -> Result<CellGroup<'a, '_>> {
        let mut found = self.cells()?.into_iter().filter(|cell| cell.name == name);
        let cell = found.next().with_context(|| format!("cell {} is not in the Liberty file {}", name, self.path.display()))?;
        if found.next().is_some() {
            bail!("{}: cell {} is defined twice", self.path.display(), name);
        }
        Ok(cell)
    }

    /// The one simple attribute `name` of a group body, unquoted; `group` and
    /// `start` place the group in messages.
    fn attribute(&self, items: &[Item<'a>], name: &str, group: &str, start: usize) -> Result<Option<&'a str>> {
        let mut found = None;
        for item in items {
            if let Item::Simple { name: key, value } = item {
                if *key == name {
                    if found.is_some() {
                        bail!("{} line {}: {} gives {} twice", self.path.display(), self.line(start), group, name);
                    }
                    found = Some(unquote(value));
                }
            }
        }
        Ok(found)
    }
}

fn simple<'a>(items: &[Item<'a>], name: &str) -> Option<&'a str> {
    items.iter().find_map(|item| match item {
        Item::Simple { name: key, value } if *key == name => Some(*value),
        _ => None,
    })
}

fn complex<'a>(items: &[Item<'a>], name: &str) -> Option<&'a str> {
    items.iter().find_map(|item| match item {
        Item::Complex { name: key, args } if *key == name => Some(*args),
        _ => None,
    })
}

/// Simple and complex attributes in file order; complex values keep their parentheses.
fn attributes(items: &[Item]) -> Vec<(String, String)> {
    items
        .iter()
        .filter_map(|item| match item {
            Item::Simple { name, value } => Some((name.to_string(), value.to_string())),
            Item::Complex { name, args } => Some((name.to_string(), format!("({})", args.trim()))),
            Item::Group { .. } => None,
        })
        .collect()
}

/// Names of a group, such as `A, B` of a pin group, each unquoted.
fn names(args: &str) -> Vec<&str> {
    let mut names = Vec::new();
    let mut start = 0;
    let mut in_string = false;
    for (at, c) in args.char_indices() {
        match c {
            '"' => in_string = !in_string,
            ',' if !in_string => {
                names.push(unquote(&args[start..at]));
                start = at + 1;
            }
            _ => {}
        }
    }
    names.push(unquote(&args[start..]));
    names.retain(|name| !name.is_empty());
    names
}

pub fn unquote(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('"').and_then(|t| t.strip_suffix('"')).unwrap_or(text).trim()
}

pub fn strip_parentheses(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('(').and_then(|t| t.strip_suffix(')')).unwrap_or(text).trim()
}

/// A finite number, quoted or not.
pub fn parse_number(text: &str) -> Result<f64> {
    let value: f64 = unquote(text).parse().with_context(|| format!("'{}' is not a number", text))?;
    if !value.is_finite() {
        bail!("'{}' is not a finite number", text);
    }
    Ok(value)
}

/// A unit such as "1ns" or "1V" in the base unit.
pub fn parse_unit(text: &str, base: &str) -> Result<f64> {
    let body = unquote(text);
    let split = body
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .with_context(|| format!("'{}' names no unit", text))?;
    let (number, unit) = body.split_at(split);
    let prefix = unit.strip_suffix(base).with_context(|| format!("'{}' is not a unit of {}", text, base))?;
    let factor = prefix_factor(prefix).with_context(|| format!("'{}' has an unknown prefix", text))?;
    let count: f64 = number.parse().with_context(|| format!("'{}' has no number", text))?;
    if !(count > 0.0) {
        bail!("'{}' is not a positive unit", text);
    }
    Ok(count * factor)
}

/// capacitive_load_unit such as "(1,pf)", in farads.
pub fn parse_load_unit(text: &str) -> Result<f64> {
    let inner = strip_parentheses(text);
    let (number, unit) = inner.split_once(',').with_context(|| format!("'{}' is not of the form (1,pf)", text))?;
    let count: f64 = number.trim().parse().with_context(|| format!("'{}' has no number", text))?;
    let unit = unit.trim().to_ascii_lowercase();
    let prefix = unit.strip_suffix('f').with_context(|| format!("'{}' is not a unit of capacitance", text))?;
    let factor = prefix_factor(prefix).with_context(|| format!("'{}' has an unknown prefix", text))?;
    if !(count > 0.0) {
        bail!("'{}' is not a positive unit", text);
    }
    Ok(count * factor)
}

/// Index values such as `"0.001, 0.0234, 0.039"`: at least two, positive and increasing.
pub fn parse_index(args: &str) -> Result<Vec<f64>> {
    let mut values = Vec::new();
    for word in args.split(|c: char| c == ',' || c == '"' || c.is_whitespace()).filter(|w| !w.is_empty()) {
        values.push(parse_number(word)?);
    }
    if values.len() < 2 {
        bail!("fewer than two index values in ({})", args.trim());
    }
    if values[0] <= 0.0 || values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("index values ({}) are not positive and increasing", args.trim());
    }
    Ok(values)
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))
}

/// Library name, attributes and groups before the first cell. Complex attribute
/// values keep their parentheses, such as ("capacitive_load_unit", "(1,pf)"), and
/// group text is copied from the file, comments included.
pub fn read_liberty_header(path: &Path) -> Result<LibertyHeader> {
    parse_liberty_header(path, &read_text(path)?)
}

/// The header of Liberty text already read; `path` names it in messages.
pub fn parse_liberty_header(path: &Path, raw: &str) -> Result<LibertyHeader> {
    let text = clean_liberty(path, raw)?;
    let liberty = parse_liberty(path, raw, &text)?;
    let first_cell = liberty
        .body
        .iter()
        .position(|item| matches!(item, Item::Group { kind: "cell", .. }))
        .with_context(|| format!("{}: library {} holds no cell group", path.display(), liberty.library))?;
    let before = &liberty.body[..first_cell];
    let groups = before
        .iter()
        .filter_map(|item| match item {
            Item::Group { kind, args, start, end, body } => Some(HeaderGroup {
                kind: kind.to_string(),
                name: unquote(args).to_string(),
                attributes: attributes(body),
                text: raw[*start..*end].to_string(),
            }),
            _ => None,
        })
        .collect();
    Ok(LibertyHeader { library: liberty.library.to_string(), attributes: attributes(before), groups })
}

/// Every cell of Liberty text already read, with its pins; `path` names it in messages.
pub fn parse_liberty_cells(path: &Path, raw: &str) -> Result<Vec<LibertyCell>> {
    let text = clean_liberty(path, raw)?;
    let liberty = parse_liberty(path, raw, &text)?;
    let mut cells = Vec::new();
    for cell in liberty.cells()? {
        let mut groups = Vec::new();
        let mut pins = Vec::new();
        for item in cell.body {
            let Item::Group { kind, args, start, body, .. } = item else { continue };
            groups.push(kind.to_string());
            if *kind != "pin" {
                continue;
            }
            let names = names(args);
            let group = format!("pin ({})", names.join(", "));
            let direction = liberty.attribute(body, "direction", &group, *start)?;
            let function = liberty.attribute(body, "function", &group, *start)?;
            let three_state = liberty.attribute(body, "three_state", &group, *start)?.is_some();
            for name in names {
                pins.push(LibertyPin {
                    name: name.to_string(),
                    direction: direction.map(str::to_string),
                    function: function.map(str::to_string),
                    three_state,
                });
            }
        }
        let group = format!("cell ({})", cell.name);
        let attribute = |name| liberty.attribute(cell.body, name, &group, cell.start);
        cells.push(LibertyCell {
            name: cell.name.to_string(),
            area: attribute("area")?.map(str::to_string),
            dont_use: attribute("dont_use")?.map(str::to_string),
            groups,
            pins,
        });
    }
    Ok(cells)
}

/// index_1 and index_2 of the cell's delay tables, which must all agree.
pub fn read_cell_index(path: &Path, cell: &str) -> Result<CellIndex> {
    let raw = read_text(path)?;
    let text = clean_liberty(path, &raw)?;
    let liberty = parse_liberty(path, &raw, &text)?;

    let mut templates = BTreeMap::new();
    for item in &liberty.body {
        if let Item::Group { kind: "lu_table_template", args, body, .. } = item {
            templates.insert(unquote(args), body);
        }
    }
    let body = liberty.cell(cell)?.body;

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

/// Every timing group of a cell, with each table's own index and values, scaled
/// from the library's time_unit to ns.
pub fn read_timing_groups(path: &Path, cell: &str) -> Result<Vec<TimingGroup>> {
    let raw = read_text(path)?;
    let text = clean_liberty(path, &raw)?;
    let liberty = parse_liberty(path, &raw, &text)?;
    let time_unit = simple(&liberty.body, "time_unit").with_context(|| format!("{} has no time_unit", path.display()))?;
    let scale = parse_unit(time_unit, "s").with_context(|| format!("{}: time_unit", path.display()))? / NS;
    let body = liberty.cell(cell)?.body;
    let mut groups = Vec::new();
    for item in body {
        let Item::Group { kind: "pin", args: pin, body: pin_body, .. } = item else { continue };
        for timing in pin_body {
            let Item::Group { kind: "timing", body: timing_body, .. } = timing else { continue };
            let related_pin = simple(timing_body, "related_pin")
                .map(|value| unquote(value).to_string())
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
                let table = Table::new(index_1, index_2, rows).with_context(where_)?;
                if tables.insert(kind.to_string(), table).is_some() {
                    bail!("{} is given twice", where_());
                }
            }
            let when = simple(timing_body, "when").map(|value| unquote(value).to_string());
            groups.push(TimingGroup { pin: unquote(pin).to_string(), related_pin, when, tables });
        }
    }
    Ok(groups)
}

/// Capacitance of one input pin as a Liberty file gives it, pF.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    /// the `capacitance` attribute
    pub mean: f64,
}

/// rise_capacitance, fall_capacitance and capacitance of every input pin of a cell,
/// scaled from the library's capacitive_load_unit to pF. A missing attribute fails.
pub fn read_pin_capacitances(path: &Path, cell: &str) -> Result<Vec<LibertyCapacitance>> {
    let raw = read_text(path)?;
    let text = clean_liberty(path, &raw)?;
    let liberty = parse_liberty(path, &raw, &text)?;
    let unit = complex(&liberty.body, "capacitive_load_unit").with_context(|| format!("{} has no capacitive_load_unit", path.display()))?;
    let scale = parse_load_unit(unit).with_context(|| format!("{}: capacitive_load_unit", path.display()))? / PF;
    let mut pins = Vec::new();
    for item in liberty.cell(cell)?.body {
        let Item::Group { kind: "pin", args, start, body, .. } = item else { continue };
        let names = names(args);
        let group = format!("pin ({}) of cell {}", names.join(", "), cell);
        if liberty.attribute(body, "direction", &group, *start)? != Some("input") {
            continue;
        }
        let number = |name: &str| -> Result<f64> {
            let value = liberty
                .attribute(body, name, &group, *start)?
                .with_context(|| format!("{} line {}: {} has no {}", path.display(), liberty.line(*start), group, name))?;
            Ok(parse_number(value).with_context(|| format!("{} line {}: {} of {}", path.display(), liberty.line(*start), name, group))? * scale)
        };
        let (rise, fall, mean) = (number("rise_capacitance")?, number("fall_capacitance")?, number("capacitance")?);
        for name in names {
            pins.push(LibertyCapacitance { pin: name.to_string(), rise, fall, mean });
        }
    }
    Ok(pins)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::testing::{case, stdcell};
    use std::path::PathBuf;

    fn typ_liberty() -> PathBuf {
        stdcell("lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    }

    fn chain_header() -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chain/header.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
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

    #[test]
    fn header_groups_keep_their_attributes() {
        let header = read_liberty_header(&case("header.lib")).unwrap();
        let template = &header.groups[1];
        assert_eq!(template.kind, "lu_table_template");
        let attributes: Vec<(&str, &str)> = template.attributes.iter().map(|(n, v)| (n.as_str(), v.as_str())).collect();
        assert_eq!(
            attributes,
            [
                ("variable_1", "input_net_transition"),
                ("variable_2", "total_output_net_capacitance"),
                ("index_1", "(\"0.01, 0.1, 1\")"),
                ("index_2", "(\"0.001, 0.3\")"),
            ]
        );
    }

    #[test]
    fn cells_and_pins_of_the_chain_header() {
        let (path, text) = chain_header();
        let cells = parse_liberty_cells(&path, &text).unwrap();
        let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["sg13g2_inv_8", "sg13g2_nor2_2"]);
        assert_eq!(cells[0].area.as_deref(), Some("1"));
        assert_eq!(cells[0].groups, ["pin"]);
        let pin = &cells[1].pins[0];
        assert_eq!((pin.name.as_str(), pin.direction.as_deref(), pin.function.as_deref()), ("Y", Some("output"), Some("!(A+B)")));
        assert!(!pin.three_state);
    }

    #[test]
    fn pin_group_of_two_pins() {
        let text = "library (unit) {\n  cell (unit_and2) {\n    pin (A, \"B\") { direction : input; }\n  }\n}\n";
        let cells = parse_liberty_cells(Path::new("unit.lib"), text).unwrap();
        let pins: Vec<(&str, Option<&str>)> = cells[0].pins.iter().map(|pin| (pin.name.as_str(), pin.direction.as_deref())).collect();
        assert_eq!(pins, [("A", Some("input")), ("B", Some("input"))]);
        let twice = text.replace("direction : input;", "direction : input; direction : output;");
        let error = parse_liberty_cells(Path::new("unit.lib"), &twice).unwrap_err().to_string();
        assert!(error.contains("line 3") && error.contains("gives direction twice"), "{}", error);
        let two_names = text.replace("cell (unit_and2)", "cell (unit_and2, other)");
        let error = parse_liberty_cells(Path::new("unit.lib"), &two_names).unwrap_err().to_string();
        assert!(error.contains("line 2") && error.contains("one name"), "{}", error);
    }

    #[test]
    fn garbled_text_fails_at_its_line() {
        let (path, text) = chain_header();
        for (from, to, line, word) in [
            ("    area : 1;\n    cell_footprint", "    area : 1\n    cell_footprint", 34, "does not end with ';'"),
            ("function : \"!(A)\";", "function : \"!(A);", 30, "string is not closed"),
            ("  wire_load (\"first\") {", "  /* wire_load (\"first\") {", 20, "comment is not closed"),
            ("      direction : \"output\";\n      function : \"!(A)\";", "      direction : \"output\" }", 29, "unterminated"),
            ("  time_unit : \"1ns\";", "  time_unit : \"1ns\"; \\ more", 4, "expected a name"),
        ] {
            let garbled = text.replacen(from, to, 1);
            assert_ne!(garbled, text, "{}", from);
            let error = parse_liberty_cells(&path, &garbled).unwrap_err().to_string();
            assert!(error.contains(&format!("line {}:", line)) && error.contains(word), "{}: {}", to, error);
        }
        let outside = format!("{}delay_model : table_lookup;\n", text);
        assert!(parse_liberty_cells(&path, &outside).unwrap_err().to_string().contains("outside the library"));
    }

    #[test]
    fn pin_capacitances_in_the_library_unit() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-pin-capacitance-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("unit.lib");
        let pin = "    pin (A, B) {\n      direction : \"input\";\n      capacitance : 2.5;\n      rise_capacitance : 3;\n      fall_capacitance : 2;\n    }\n";
        let text = format!("library (unit) {{\n  capacitive_load_unit (1,ff);\n  cell (unit_nand2) {{\n{}    pin (Y) {{ direction : output; }}\n  }}\n}}\n", pin);
        std::fs::write(&path, &text).unwrap();
        let pins = read_pin_capacitances(&path, "unit_nand2").unwrap();
        assert_eq!(pins.iter().map(|pin| pin.pin.as_str()).collect::<Vec<_>>(), ["A", "B"]);
        assert_eq!((pins[1].rise, pins[1].fall, pins[1].mean), (3e-3, 2e-3, 2.5e-3));

        std::fs::write(&path, text.replace("      fall_capacitance : 2;\n", "")).unwrap();
        let error = read_pin_capacitances(&path, "unit_nand2").unwrap_err().to_string();
        assert!(error.contains("line 4") && error.contains("pin (A, B) of cell unit_nand2 has no fall_capacitance"), "{}", error);
        std::fs::write(&path, text.replace("rise_capacitance : 3;", "rise_capacitance : high;")).unwrap();
        assert!(format!("{:#}", read_pin_capacitances(&path, "unit_nand2").unwrap_err()).contains("'high' is not a number"));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn lines_are_counted_past_continuations() {
        let text = "library (unit) {\n  comment : \\\n    \"two lines\";\n  cell (unit_inv) {\n    area 1;\n  }\n}\n";
        let error = parse_liberty_cells(Path::new("unit.lib"), text).unwrap_err().to_string();
        assert!(error.contains("line 5:"), "{}", error);
    }

    #[test]
    fn units_and_numbers() {
        assert_eq!(parse_unit("\"1ns\"", "s").unwrap(), 1e-9);
        assert_eq!(parse_unit("\"1ps\"", "s").unwrap() / NS, 1e-3);
        assert_eq!(parse_unit("1V", "V").unwrap(), 1.0);
        assert_eq!(parse_load_unit("(1,pf)").unwrap(), 1e-12);
        assert_eq!(parse_load_unit("1,ff").unwrap(), 1e-15);
        for (text, base) in [("\"1nx\"", "s"), ("\"ns\"", "s"), ("\"0ns\"", "s"), ("\"1xs\"", "s")] {
            assert!(parse_unit(text, base).is_err(), "{}", text);
        }
        assert!(parse_load_unit("(1,pv)").is_err());
        assert_eq!(parse_number("\"1.2\"").unwrap(), 1.2);
        assert!(parse_number("inf").is_err() && parse_number("high").is_err());
    }
}
