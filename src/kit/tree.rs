use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

use crate::state::{Edit, State, KIT};

/// Models folder inside the ihp-sg13g2 folder.
pub const MODELS_DIR: &str = "libs.tech/ngspice/models";

/// The state with its edits applied in a kit tree of its own, BUILD/kits/STATE. With
/// no edits the state is returned as it is and runs on the named tree.
///
/// The tree is removed and built again on every call, so a changed edit always lands.
/// Every ngspice process of the returned state takes PDK_ROOT from the tree, because
/// cornerMOSlv.lib loads its model files by bare name through the sourcepath that
/// .spiceinit builds from PDK_ROOT.
pub fn prepare_kit(state: &State, build: &Path) -> Result<State> {
    if state.edits.is_empty() {
        return Ok(state.clone());
    }
    let tree = std::path::absolute(build.join("kits").join(&state.name))
        .with_context(|| format!("state {}: no absolute path for the kit tree under {}", state.name, build.display()))?;
    let named = state.named_root.join(KIT);
    let named = named
        .canonicalize()
        .with_context(|| format!("state {}: cannot read the named kit tree {}", state.name, named.display()))?;
    if named.starts_with(&tree) {
        bail!("state {}: the named kit tree {} lies inside its own edited tree {}", state.name, named.display(), tree.display());
    }
    build_tree(&named, &tree).with_context(|| format!("state {}: cannot build kit tree {}", state.name, tree.display()))?;

    let models = tree.join(KIT).join(MODELS_DIR);
    for edit in &state.edits {
        apply_edit(&models, edit).with_context(|| format!("state {}: edit of {}", state.name, edit.file))?;
    }
    let mut prepared = state.clone();
    prepared.pdk_root = tree;
    Ok(prepared)
}

/// Builds ROOT/ihp-sg13g2 from the kit folder `source`: the models folder is a real
/// copy, every other entry a link into `source`, and the folders on the way to the
/// models folder are real folders. An old ROOT is removed first.
pub fn build_tree(source: &Path, root: &Path) -> Result<()> {
    if !source.join(MODELS_DIR).is_dir() {
        bail!("{} holds no {} folder", source.display(), MODELS_DIR);
    }
    if std::fs::symlink_metadata(root).is_ok() {
        std::fs::remove_dir_all(root).with_context(|| format!("cannot remove the old tree {}", root.display()))?;
    }

    // folders on the way to the models, everything beside them linked
    let mut from = source.to_path_buf();
    let mut to = root.join(KIT);
    for step in MODELS_DIR.split('/') {
        std::fs::create_dir_all(&to).with_context(|| format!("cannot create {}", to.display()))?;
        for entry in sorted_entries(&from)? {
            let name = entry.file_name().context("entry without a name")?;
            if name == step {
                continue;
            }
            let target = entry.canonicalize().with_context(|| format!("cannot resolve {}", entry.display()))?;
            std::os::unix::fs::symlink(&target, to.join(name))
                .with_context(|| format!("cannot link {} to {}", to.join(name).display(), target.display()))?;
        }
        from = from.join(step);
        to = to.join(step);
    }

    // the models folder itself
    copy_folder(&from, &to)
}

fn sorted_entries(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut entries = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot read {}", folder.display()))? {
        entries.push(entry.with_context(|| format!("cannot read {}", folder.display()))?.path());
    }
    entries.sort();
    Ok(entries)
}

/// Copies a folder's files, following links, so the copy shares no file with the source.
fn copy_folder(from: &Path, to: &Path) -> Result<()> {
    std::fs::create_dir_all(to).with_context(|| format!("cannot create {}", to.display()))?;
    for entry in sorted_entries(from)? {
        let name = entry.file_name().context("entry without a name")?;
        if entry.is_dir() {
            copy_folder(&entry, &to.join(name))?;
        } else {
            std::fs::copy(&entry, to.join(name))
                .with_context(|| format!("cannot copy {} into {}", entry.display(), to.display()))?;
        }
    }
    Ok(())
}

/// A bare file name of the models folder; a path that leads elsewhere fails.
pub fn check_models_file(file: &str) -> Result<()> {
    if file.is_empty() || file.contains('/') || file.contains('\\') || file == "." || file == ".." {
        bail!("'{}' is not a file name of the models folder {}", file, MODELS_DIR);
    }
    Ok(())
}

/// Replaces every line of the file equal to the edit's line, after checking that
/// there are exactly as many as the edit says.
pub fn apply_edit(models: &Path, edit: &Edit) -> Result<()> {
    check_models_file(&edit.file)?;
    if edit.matches == 0 {
        bail!("{}: matches must be 1 or more", edit.file);
    }
    for (key, text) in [("line", &edit.line), ("replacement", &edit.replacement)] {
        if text.contains(['\n', '\r']) {
            bail!("{}: the {} holds more than one line", edit.file, key);
        }
    }
    if edit.line.trim_end() == edit.replacement.trim_end() {
        bail!("{}: the replacement equals the line '{}'", edit.file, edit.line);
    }
    let path = models.join(&edit.file);
    if !path.is_file() {
        bail!("{} is not a file of the models folder {}", edit.file, models.display());
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;

    let wanted = edit.line.trim_end();
    let mut out = String::with_capacity(text.len() + edit.replacement.len());
    let mut found = Vec::new();
    for (index, piece) in text.split_inclusive('\n').enumerate() {
        let body = piece.trim_end_matches(['\n', '\r']);
        if body.trim_end() == wanted {
            found.push(index + 1);
            out.push_str(&edit.replacement);
            out.push_str(&piece[body.len()..]);
        } else {
            out.push_str(piece);
        }
    }
    if found.len() != edit.matches {
        let lines = if found.is_empty() {
            String::new()
        } else {
            format!(" (lines {})", found.iter().map(|n| n.to_string()).collect::<Vec<_>>().join(", "))
        };
        bail!(
            "the line '{}' matches {} lines of {}{}, the edit expects {}",
            edit.line,
            found.len(),
            edit.file,
            lines,
            edit.matches
        );
    }
    std::fs::write(&path, out).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::state::StateFile;

    const VFBO: &str = "+ vfbo          = '-0.94312*sg13g2_lv_nmos_vfbo'             vfbl          =  0.013965                    vfbw          = -0.027122";

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("lavfwatch-tree-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn state_with(edits: Vec<Edit>) -> State {
        let file = StateFile {
            name: "edited".into(),
            pdk_root: "$PDK_ROOT".into(),
            corner: "mos_tt".into(),
            vdd: 1.2,
            temperature: 25.0,
            options: Default::default(),
            header: "sg13g2_stdcell_typ_1p20V_25C".into(),
            liberty_corner: "tt".into(),
            cells: vec!["sg13g2_inv_8".into()],
            edits,
        };
        State::resolve(file, Path::new("edited.toml")).unwrap()
    }

    fn edit(file: &str, line: &str, replacement: &str, matches: usize) -> Edit {
        Edit { file: file.into(), line: line.into(), replacement: replacement.into(), matches }
    }

    fn parm_lines(models: &Path) -> Vec<String> {
        std::fs::read_to_string(models.join("sg13g2_moslv_parm.lib")).unwrap().lines().map(String::from).collect()
    }

    #[test]
    fn no_edits_run_on_the_named_tree() {
        let state = state_with(Vec::new());
        let dir = scratch("plain");
        let prepared = prepare_kit(&state, &dir).unwrap();
        assert_eq!(prepared.pdk_root, state.pdk_root);
        assert!(!dir.join("kits").exists());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn edit_lands_in_a_tree_of_its_own() {
        let replaced = VFBO.replace("-0.94312", "-0.89312");
        let state = state_with(vec![edit("sg13g2_moslv_parm.lib", &format!("{}   ", VFBO), &replaced, 2)]);
        let installed = state.models_dir();
        let before = std::fs::read(installed.join("sg13g2_moslv_parm.lib")).unwrap();
        let dir = scratch("edit");
        let prepared = prepare_kit(&state, &dir.join("build")).unwrap();

        // the tree and its environment
        let tree = dir.join("build/kits/edited");
        assert_eq!(prepared.pdk_root, tree);
        assert!(prepared.pdk_root.is_absolute());
        assert_eq!(prepared.named_root, state.pdk_root);
        assert_eq!(prepared.edits, state.edits);
        let env = prepared.ngspice_env();
        assert!(env.contains(&("PDK_ROOT".to_string(), tree.display().to_string())), "{:?}", env);
        assert_eq!(prepared.models_dir(), tree.join("ihp-sg13g2/libs.tech/ngspice/models"));

        // the edited lines, psp and psp_rf, and the installed kit untouched
        let lines = parm_lines(&prepared.models_dir());
        assert_eq!(lines[69], replaced);
        assert_eq!(lines[197], replaced);
        assert_eq!(lines.iter().filter(|line| line.contains("-0.94312*sg13g2_lv_nmos_vfbo")).count(), 2, "the nmoscl lines keep their spacing and value");
        assert_eq!(std::fs::read(installed.join("sg13g2_moslv_parm.lib")).unwrap(), before);
        assert_eq!(parm_lines(&installed)[69], VFBO);

        // links beside the folders on the way to the models folder
        let kit = tree.join("ihp-sg13g2");
        let is_link = |path: &Path| std::fs::symlink_metadata(path).unwrap().file_type().is_symlink();
        for linked in ["libs.ref", "libs.doc", "README.md", "libs.tech/klayout", "libs.tech/xschem", "libs.tech/ngspice/osdi", "libs.tech/ngspice/.spiceinit"] {
            assert!(is_link(&kit.join(linked)), "{} should be a link", linked);
        }
        for real in ["libs.tech", "libs.tech/ngspice", "libs.tech/ngspice/models", "libs.tech/ngspice/models/cornerMOSlv.lib"] {
            assert!(!is_link(&kit.join(real)), "{} should be real", real);
        }
        assert_eq!(std::fs::read_link(kit.join("libs.ref")).unwrap(), state.kit_root().canonicalize().unwrap().join("libs.ref"));
        assert!(prepared.netlist().is_file() && prepared.spiceinit().is_file());
        assert_eq!(std::fs::read_dir(prepared.models_dir()).unwrap().count(), std::fs::read_dir(&installed).unwrap().count());

        // a changed edit lands on the next call
        let again = state_with(vec![edit("sg13g2_moslv_parm.lib", VFBO, &VFBO.replace("-0.94312", "-0.84312"), 2)]);
        prepare_kit(&again, &dir.join("build")).unwrap();
        assert!(parm_lines(&prepared.models_dir())[69].contains("-0.84312"));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn line_matching_twice_fails_naming_the_file() {
        let state = state_with(vec![edit("sg13g2_moslv_parm.lib", VFBO, &VFBO.replace("-0.94312", "-0.89312"), 1)]);
        let dir = scratch("twice");
        let error = format!("{:#}", prepare_kit(&state, &dir).unwrap_err());
        assert!(error.contains("edited") && error.contains("sg13g2_moslv_parm.lib") && error.contains("matches 2 lines"), "{}", error);
        assert!(error.contains("lines 70, 198"), "{}", error);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn line_matching_nothing_fails() {
        let state = state_with(vec![edit("sg13g2_moslv_parm.lib", "+ vfbo = -0.5", "+ vfbo = -0.6", 1)]);
        let dir = scratch("nothing");
        let error = format!("{:#}", prepare_kit(&state, &dir).unwrap_err());
        assert!(error.contains("edited") && error.contains("sg13g2_moslv_parm.lib") && error.contains("matches 0 lines"), "{}", error);

        // leading whitespace is part of the line
        let state = state_with(vec![edit("cornerMOSlv.lib", ".param sg13g2_lv_nmos_vfbo   = 1.0", ".param sg13g2_lv_nmos_vfbo   = 1.1", 1)]);
        let error = format!("{:#}", prepare_kit(&state, &dir).unwrap_err());
        assert!(error.contains("matches 0 lines"), "{}", error);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn file_outside_the_models_folder_fails() {
        let dir = scratch("outside");
        for file in ["../x", "../models/cornerMOSlv.lib", "osdi/psp103.osdi", "..", ""] {
            let state = state_with(vec![edit(file, "a", "b", 1)]);
            let error = format!("{:#}", prepare_kit(&state, &dir).unwrap_err());
            assert!(error.contains("edited") && error.contains(&format!("'{}'", file)), "{}", error);
        }
        let state = state_with(vec![edit("no_such_file.lib", "a", "b", 1)]);
        let error = format!("{:#}", prepare_kit(&state, &dir).unwrap_err());
        assert!(error.contains("no_such_file.lib"), "{}", error);
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn edit_keeps_the_line_endings_and_counts_exactly() {
        let dir = scratch("endings");
        std::fs::write(dir.join("a.lib"), "x = 1\r\ny = 2 \r\nx = 1\n").unwrap();
        apply_edit(&dir, &edit("a.lib", "x = 1", "x = 3", 2)).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("a.lib")).unwrap(), "x = 3\r\ny = 2 \r\nx = 3\n");
        apply_edit(&dir, &edit("a.lib", "y = 2", "y = 4", 1)).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("a.lib")).unwrap(), "x = 3\r\ny = 4\r\nx = 3\n");
        let error = apply_edit(&dir, &edit("a.lib", "x = 3", "x = 5", 3)).unwrap_err().to_string();
        assert!(error.contains("matches 2 lines") && error.contains("expects 3"), "{}", error);
        let error = apply_edit(&dir, &edit("a.lib", "x = 3", "x = 5", 1)).unwrap_err().to_string();
        assert!(error.contains("matches 2 lines") && error.contains("expects 1"), "{}", error);
        assert!(apply_edit(&dir, &edit("a.lib", "x = 3", "x = 3  ", 2)).is_err());
        assert!(apply_edit(&dir, &edit("a.lib", "x = 3", "x = 5\ny = 1", 2)).is_err());
        assert!(apply_edit(&dir, &edit("a.lib", "x = 3", "x = 5", 0)).is_err());
        assert_eq!(std::fs::read_to_string(dir.join("a.lib")).unwrap(), "x = 3\r\ny = 4\r\nx = 3\n");
        std::fs::remove_dir_all(&dir).ok();
    }
}
