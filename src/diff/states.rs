use serde::Serialize;
use std::collections::BTreeSet;

use crate::diff::run::StateRecord;
use crate::kit::SourceLine;
use crate::state::format_number;

/// The message of the stop rule.
pub const STOP: &str = "edit did not reach the simulator";

/// A setting of the state that differs, as text.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct Change {
    pub item: String,
    pub before: String,
    pub after: String,
}

/// A mismatch coefficient of both states with the line it was read from.
#[derive(Serialize, Clone, Debug)]
pub struct MismatchLine {
    pub device: String,
    pub before: SourceLine,
    pub after: SourceLine,
    /// the value, the line number or the line's text differs
    pub changed: bool,
    pub relative_change: f64,
}

/// A fingerprint file whose hash, presence or loading differs.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct FileChange {
    /// path below the kit root
    pub path: String,
    pub sha256_before: Option<String>,
    pub sha256_after: Option<String>,
    pub loaded_before: Option<bool>,
    pub loaded_after: Option<bool>,
    /// the hash differs, or only one state holds the file
    pub content_changed: bool,
    /// the corner section of either state loads the file
    pub loaded: bool,
}

/// A reference figure of the fingerprint in both states.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct Figure {
    pub name: String,
    pub before: Option<f64>,
    pub after: Option<f64>,
    pub relative_change: Option<f64>,
    pub changed: bool,
}

/// The outcome of asking whether the edit of a loaded file reached the simulator.
#[derive(Serialize, Clone, Debug, PartialEq)]
pub struct ReachTest {
    pub file: String,
    pub reached: bool,
}

#[derive(Serialize, Clone, Debug)]
pub struct StateDiff {
    pub changes: Vec<Change>,
    pub mismatch: Vec<MismatchLine>,
    pub files: Vec<FileChange>,
    /// every reference figure, changed or not
    pub figures: Vec<Figure>,
    pub reach: Vec<ReachTest>,
}

impl StateDiff {
    /// A reference figure or a mismatch coefficient differs. Any difference counts,
    /// because ngspice gives the same figure for the same input to the last digit.
    pub fn figures_moved(&self) -> bool {
        self.figures.iter().any(|figure| figure.changed) || self.mismatch.iter().any(|line| line.before.value != line.after.value)
    }
}

fn relative(before: f64, after: f64) -> Option<f64> {
    (before != 0.0).then(|| (after - before) / before)
}

pub fn compare_states(before: &StateRecord, after: &StateRecord) -> StateDiff {
    let (ours, theirs) = (&before.state, &after.state);
    let mut changes = Vec::new();
    let mut add = |item: &str, before: String, after: String| {
        if before != after {
            changes.push(Change { item: item.to_string(), before, after });
        }
    };
    add("corner", ours.corner.clone(), theirs.corner.clone());
    add("vdd", format!("{} V", format_number(ours.vdd)), format!("{} V", format_number(theirs.vdd)));
    add("temperature", format!("{} C", format_number(ours.temperature)), format!("{} C", format_number(theirs.temperature)));
    add("header", ours.header.clone(), theirs.header.clone());
    add("liberty corner", ours.liberty_corner.clone(), theirs.liberty_corner.clone());
    add("kit root", ours.pdk_root.display().to_string(), theirs.pdk_root.display().to_string());
    add("cell sample", ours.cells.join(" "), theirs.cells.join(" "));
    let option = |options: &[(String, String)], key: &str| {
        options.iter().find(|(name, _)| name == key).map_or("not set".to_string(), |(_, value)| value.clone())
    };
    let keys: BTreeSet<&String> = ours.options.iter().chain(&theirs.options).map(|(key, _)| key).collect();
    for key in keys {
        add(&format!("option {}", key), option(&ours.options, key), option(&theirs.options, key));
    }
    add("ngspice", before.ngspice.clone(), after.ngspice.clone());
    add("fingerprint ngspice", before.fingerprint.ngspice.clone(), after.fingerprint.ngspice.clone());

    let line = |device: &str, ours: &SourceLine, theirs: &SourceLine| MismatchLine {
        device: device.to_string(),
        before: ours.clone(),
        after: theirs.clone(),
        changed: ours.value != theirs.value || ours.line != theirs.line || ours.text != theirs.text,
        relative_change: (theirs.value - ours.value) / ours.value,
    };
    let mismatch = vec![line("nmos", &before.mismatch.nmos, &after.mismatch.nmos), line("pmos", &before.mismatch.pmos, &after.mismatch.pmos)];

    let (files_before, files_after) = (&before.fingerprint.files, &after.fingerprint.files);
    let mut files = Vec::new();
    let paths: BTreeSet<&String> = files_before.keys().chain(files_after.keys()).collect();
    for path in paths {
        let (ours, theirs) = (files_before.get(path), files_after.get(path));
        let content_changed = ours.map(|file| &file.sha256) != theirs.map(|file| &file.sha256);
        let loaded_before = ours.map(|file| file.loaded);
        let loaded_after = theirs.map(|file| file.loaded);
        if content_changed || loaded_before != loaded_after {
            files.push(FileChange {
                path: path.clone(),
                sha256_before: ours.map(|file| file.sha256.clone()),
                sha256_after: theirs.map(|file| file.sha256.clone()),
                loaded_before,
                loaded_after,
                content_changed,
                loaded: loaded_before == Some(true) || loaded_after == Some(true),
            });
        }
    }

    let (reference_before, reference_after) = (&before.fingerprint.reference, &after.fingerprint.reference);
    let names: BTreeSet<&String> = reference_before.keys().chain(reference_after.keys()).collect();
    let figures = names
        .into_iter()
        .map(|name| {
            let (ours, theirs) = (reference_before.get(name).copied(), reference_after.get(name).copied());
            Figure {
                name: name.clone(),
                before: ours,
                after: theirs,
                relative_change: ours.zip(theirs).and_then(|(ours, theirs)| relative(ours, theirs)),
                changed: ours != theirs,
            }
        })
        .collect();
    StateDiff { changes, mismatch, files, figures, reach: Vec::new() }
}
