use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";
pub const CORNERS: [&str; 5] = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"];

/// A kit state as written in states/NAME.toml.
#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct StateFile {
    pub name: String,
    pub pdk_root: String,
    pub corner: String,
    pub vdd: f64,
    pub temperature: f64,
    #[serde(default)]
    pub options: BTreeMap<String, toml::Value>,
    pub header: String,
    pub liberty_corner: String,
    pub cells: Vec<String>,
    #[serde(default, rename = "edit")]
    pub edits: Vec<Edit>,
}

/// A replacement of whole lines of one file of the kit's models folder, applied in
/// the state's own kit tree.
#[derive(Serialize, Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Edit {
    /// file name in libs.tech/ngspice/models
    pub file: String,
    /// exact text of the line; trailing whitespace is ignored
    pub line: String,
    pub replacement: String,
    /// number of lines of the file equal to `line`, every one of them replaced
    pub matches: usize,
}

/// A state with its kit tree resolved.
#[derive(Serialize, Deserialize, Debug, Clone)]
pub struct State {
    pub name: String,
    pub source: PathBuf,
    /// folder that holds ihp-sg13g2, the state's own kit tree once the edits are applied
    pub pdk_root: PathBuf,
    /// kit tree named by the state file
    pub named_root: PathBuf,
    pub corner: String,
    pub vdd: f64,
    pub temperature: f64,
    /// ngspice option and value, in the form written to `.options`
    pub options: Vec<(String, String)>,
    pub header: String,
    pub liberty_corner: String,
    pub cells: Vec<String>,
    pub edits: Vec<Edit>,
}

impl State {
    pub fn load(path: &Path) -> Result<State> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read state file {}", path.display()))?;
        let file: StateFile = toml::from_str(&text)
            .with_context(|| format!("cannot parse state file {}", path.display()))?;
        State::resolve(file, path)
    }

    pub fn resolve(file: StateFile, source: &Path) -> Result<State> {
        if file.name.is_empty() || !file.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            bail!("state name '{}' must be letters, digits, '_' or '-'", file.name);
        }
        check_corner(&file.corner)?;
        if !(file.vdd > 0.0 && file.vdd < 2.0) {
            bail!("state {}: vdd {} V is outside (0, 2) V", file.name, file.vdd);
        }
        if !(-60.0..=200.0).contains(&file.temperature) {
            bail!("state {}: temperature {} C is outside -60 C to 200 C", file.name, file.temperature);
        }
        if file.cells.is_empty() {
            bail!("state {}: the cell sample is empty", file.name);
        }
        let pdk_root = expand_env(&file.pdk_root)?;
        let kit = pdk_root.join(KIT);
        if !kit.is_dir() {
            bail!("state {}: kit root {} holds no {} folder", file.name, pdk_root.display(), KIT);
        }
        let mut options = Vec::new();
        for (key, value) in &file.options {
            let text = match value {
                toml::Value::Float(v) => format_number(*v),
                toml::Value::Integer(v) => v.to_string(),
                toml::Value::String(v) => v.clone(),
                other => bail!("state {}: option {} has a value of type {}", file.name, key, other.type_str()),
            };
            options.push((key.to_ascii_lowercase(), text));
        }
        Ok(State {
            name: file.name,
            source: source.to_path_buf(),
            named_root: pdk_root.clone(),
            pdk_root,
            corner: file.corner,
            vdd: file.vdd,
            temperature: file.temperature,
            options,
            header: file.header,
            liberty_corner: file.liberty_corner,
            cells: file.cells,
            edits: file.edits,
        })
    }

    pub fn kit_root(&self) -> PathBuf {
        self.pdk_root.join(KIT)
    }

    pub fn models_dir(&self) -> PathBuf {
        self.kit_root().join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.kit_root().join("libs.tech/ngspice/.spiceinit")
    }

    pub fn osdi_dir(&self) -> PathBuf {
        self.kit_root().join("libs.tech/ngspice/osdi")
    }

    pub fn netlist(&self) -> PathBuf {
        self.kit_root().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn verilog(&self) -> PathBuf {
        self.kit_root().join("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
    }

    pub fn lef(&self) -> PathBuf {
        self.kit_root().join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn header_liberty(&self) -> PathBuf {
        self.kit_root().join(format!("libs.ref/sg13g2_stdcell/lib/{}.lib", self.header))
    }

    /// The `.lib` line that loads the corner section.
    pub fn corner_line(&self) -> String {
        format!(".lib cornerMOSlv.lib {}", self.corner)
    }

    /// Environment of every ngspice process of this state.
    pub fn ngspice_env(&self) -> Vec<(String, String)> {
        vec![
            ("PDK_ROOT".to_string(), self.pdk_root.display().to_string()),
            ("PDK".to_string(), KIT.to_string()),
        ]
    }

    pub fn run_dir(&self, build: &Path) -> PathBuf {
        build.join("runs").join(&self.name)
    }
}

/// Only the five plain sections are corners, because the `_mismatch` and `_stat`
/// sections draw the kit's own random values into every deck.
pub fn check_corner(corner: &str) -> Result<()> {
    if CORNERS.contains(&corner) {
        return Ok(());
    }
    if corner.contains("_mismatch") || corner.contains("_stat") {
        bail!(
            "corner '{}' is refused: its section draws the kit's own random mismatch into every deck; use one of {}",
            corner,
            CORNERS.join(", ")
        );
    }
    bail!("corner '{}' is not one of {}", corner, CORNERS.join(", "))
}

/// Expands `$NAME` and `${NAME}` from the environment; an unset name is an error.
pub fn expand_env(text: &str) -> Result<PathBuf> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(pos) = rest.find('$') {
        out.push_str(&rest[..pos]);
        let tail = &rest[pos + 1..];
        let (name, after) = if let Some(inner) = tail.strip_prefix('{') {
            let end = inner.find('}').with_context(|| format!("unclosed ${{ in '{}'", text))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = tail
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(tail.len());
            (&tail[..end], &tail[end..])
        };
        if name.is_empty() {
            bail!("empty variable name in '{}'", text);
        }
        let value = std::env::var(name).with_context(|| format!("environment variable {} is not set (in '{}')", name, text))?;
        out.push_str(&value);
        rest = after;
    }
    out.push_str(rest);
    Ok(PathBuf::from(out))
}

/// Shortest text that reads back as the same number.
pub fn format_number(value: f64) -> String {
    let text = format!("{}", value);
    if text.len() <= 12 {
        text
    } else {
        format!("{:e}", value)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn file(corner: &str, pdk_root: &str) -> StateFile {
        StateFile {
            name: "unit".into(),
            pdk_root: pdk_root.into(),
            corner: corner.into(),
            vdd: 1.2,
            temperature: 25.0,
            options: BTreeMap::new(),
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["sg13g2_inv_8".into()],
            edits: Vec::new(),
        }
    }

    #[test]
    fn plain_corners_are_accepted() {
        for corner in CORNERS {
            check_corner(corner).unwrap();
        }
    }

    #[test]
    fn mismatch_section_is_refused() {
        let error = check_corner("mos_tt_mismatch").unwrap_err().to_string();
        assert!(error.contains("refused"), "{}", error);
        assert!(check_corner("mos_ss_stat").is_err());
        assert!(check_corner("mos_typ").is_err());
    }

    #[test]
    fn kit_root_nokit_is_refused() {
        let error = State::resolve(file("mos_tt", "/nonexistent/nokit"), Path::new("x.toml"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("nokit"), "{}", error);
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/states").join(name)
    }

    #[test]
    fn kit_root_named_nokit_is_refused() {
        let error = format!("{:#}", State::load(&case("nokit.toml")).unwrap_err());
        assert!(error.contains("kit root nokit holds no ihp-sg13g2"), "{}", error);
    }

    #[test]
    fn edits_are_read_in_order() {
        let state = State::load(&case("two_edits.toml")).unwrap();
        assert_eq!(state.edits.len(), 2);
        assert_eq!(state.edits[0].file, "sg13g2_moslv_parm.lib");
        assert_eq!(state.edits[1].line, "  .param sg13g2_lv_nmos_vfbo   = 1.0");
        assert_eq!(state.edits[1].matches, 11);
        assert_eq!(state.named_root, state.pdk_root);
    }

    #[test]
    fn unknown_or_missing_keys_of_a_state_file_fail() {
        let error = format!("{:#}", State::load(&case("unknown_key.toml")).unwrap_err());
        assert!(error.contains("unknown field `reltol`"), "{}", error);
        let error = format!("{:#}", State::load(&case("edit_unknown_key.toml")).unwrap_err());
        assert!(error.contains("unknown field `comment`"), "{}", error);
        let error = format!("{:#}", State::load(&case("edit_without_replacement.toml")).unwrap_err());
        assert!(error.contains("missing field `replacement`"), "{}", error);
        let error = format!("{:#}", State::load(&case("edit_without_matches.toml")).unwrap_err());
        assert!(error.contains("missing field `matches`"), "{}", error);
    }

    #[test]
    fn unset_variable_fails() {
        assert!(expand_env("$LAVFWATCH_SURELY_UNSET_NAME/x").is_err());
        std::env::set_var("LAVFWATCH_UNIT_ROOT", "/tmp/a");
        assert_eq!(expand_env("${LAVFWATCH_UNIT_ROOT}/b").unwrap(), PathBuf::from("/tmp/a/b"));
        assert_eq!(expand_env("$LAVFWATCH_UNIT_ROOT/b").unwrap(), PathBuf::from("/tmp/a/b"));
    }

    #[test]
    fn unknown_state_key_fails() {
        let text = "name='x'\npdk_root='/'\ncorner='mos_tt'\nvdd=1.2\ntemperature=25\nheader='h'\nliberty_corner='tt'\ncells=['a']\nreltol=1e-3\n";
        assert!(toml::from_str::<StateFile>(text).is_err());
    }
}
