use anyhow::{bail, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::files::write_atomic;
use crate::kit::fingerprint::Fingerprint;
use crate::simulate::crossing::{self, Interpolation};
use crate::simulate::ngspice::RunValues;
use crate::simulate::thresholds::{Thresholds, SETTLE, START};
use crate::state::{State, KIT};

/// Raw results of single transients, by key, under BUILD/cache. A transient's key is
/// the SHA-256 of the one-run deck that simulates that transient alone and of
/// everything outside the deck that can change its numbers, the bench's own crossing
/// and measurement code included, so a transient is answered from here only when a
/// fresh simulation would read the same files and measure the same way. The values are
/// what the bench measured and ngspice printed for the transient, so the checks and
/// unit conversions of `collect` run on them as on a fresh result.
pub struct Cache {
    dir: PathBuf,
    salt: String,
    /// false with --no-cache: old results are not read, new ones are still written
    pub read: bool,
}

/// Version of the key; raise it when a cached value's meaning changes outside the deck.
const KEY_VERSION: &str = "lavfwatch transient key 2";

impl Cache {
    pub fn open(build: &Path, state: &State, fingerprint: &Fingerprint, read: bool) -> Result<Cache> {
        let dir = build.join("cache");
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot create cache folder {}", dir.display()))?;
        Ok(Cache { dir, salt: salt(state, fingerprint)?, read })
    }

    /// Key of one transient, from the deck that runs it alone and the thresholds and
    /// interpolation that its waveform is measured with.
    pub fn key(&self, deck: &str, thresholds: &Thresholds, timing: Interpolation) -> String {
        let mut hasher = Sha256::new();
        for part in [KEY_VERSION, &self.salt, &measurement(thresholds, timing), deck] {
            hasher.update(part.as_bytes());
            hasher.update(b"\n");
        }
        hex(&hasher.finalize())
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{}.json", key))
    }

    /// The transient's values, when they are held and reading is allowed. A file that is
    /// there but cannot be read back fails rather than being simulated over.
    pub fn get(&self, key: &str) -> Result<Option<RunValues>> {
        if !self.read {
            return Ok(None);
        }
        let path = self.path(key);
        if !path.exists() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read cached transient {}", path.display()))?;
        let held: BTreeMap<String, String> = serde_json::from_str(&text).with_context(|| format!("cached transient {} is garbled", path.display()))?;
        let mut values = RunValues::new();
        for (name, text) in held {
            let value: f64 = text.parse().with_context(|| format!("cached transient {} is garbled: {} = '{}'", path.display(), name, text))?;
            values.insert(name, value);
        }
        if values.is_empty() || values.values().any(|value| !value.is_finite()) {
            bail!("cached transient {} holds no values or a value that is not finite", path.display());
        }
        Ok(Some(values))
    }

    /// Values are kept as text in Rust's shortest exact form, because serde_json reads
    /// a number back to within one unit of its last place, and a table step taken
    /// from a cached probe then differed from a fresh one in its last digit.
    pub fn put(&self, key: &str, values: &RunValues) -> Result<()> {
        let path = self.path(key);
        std::fs::create_dir_all(path.parent().expect("cache path has a folder"))?;
        let held: BTreeMap<&String, String> = values.iter().map(|(name, value)| (name, format!("{:e}", value))).collect();
        write_atomic(&path, &serde_json::to_string(&held)?)
    }
}

/// What the bench measures a waveform with, outside the deck: every threshold, the
/// settle band, the input's start, the interpolation and the text of the crossing code.
fn measurement(thresholds: &Thresholds, timing: Interpolation) -> String {
    let t = thresholds;
    let values = [
        t.input_rise,
        t.input_fall,
        t.output_rise,
        t.output_fall,
        t.slew_lower_rise,
        t.slew_upper_rise,
        t.slew_lower_fall,
        t.slew_upper_fall,
        t.slew_derate,
        SETTLE,
        START,
    ];
    let values: Vec<String> = values.iter().map(|value| format!("{:e}", value)).collect();
    format!("thresholds {}\ntiming {:?}\ncrossing code {}", values.join(" "), timing, hex(&Sha256::digest(crossing::SOURCE.as_bytes())))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

/// Everything outside a deck that can change a run's numbers: the ngspice version,
/// PDK_ROOT and PDK, and the fingerprint's hash of every file of the models folder (a
/// superset of the files that the corner section loads, cornerMOSlv.lib included), the
/// .spiceinit and every OSDI binary.
pub fn salt(state: &State, fingerprint: &Fingerprint) -> Result<String> {
    let mut text = format!("ngspice {}\nPDK_ROOT {}\nPDK {}\n", fingerprint.ngspice, state.pdk_root.display(), KIT);
    if !fingerprint.files.keys().any(|name| name.ends_with("/cornerMOSlv.lib")) {
        bail!("the fingerprint of state {} holds no cornerMOSlv.lib", state.name);
    }
    if !fingerprint.files.keys().any(|name| name.ends_with(".spiceinit")) || !fingerprint.files.keys().any(|name| name.ends_with(".osdi")) {
        bail!("the fingerprint of state {} lacks the .spiceinit or the OSDI binaries", state.name);
    }
    for (name, record) in &fingerprint.files {
        text.push_str(&format!("{} {}\n", name, record.sha256));
    }
    Ok(hex(&Sha256::digest(text.as_bytes())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cache(name: &str, read: bool) -> Cache {
        let dir = std::env::temp_dir().join(format!("lavfwatch-cache-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        Cache { dir, salt: "salt".to_string(), read }
    }

    fn values() -> RunValues {
        RunValues::from([("cell_fall".to_string(), 3.6e-11), ("fall_transition".to_string(), 4.1e-11)])
    }

    fn kit() -> Thresholds {
        Thresholds::kit()
    }

    #[test]
    fn a_run_is_read_back_by_its_key() {
        let cache = cache("read", true);
        let key = cache.key("deck one", &kit(), Interpolation::Cubic);
        assert_eq!(cache.get(&key).unwrap(), None);
        cache.put(&key, &values()).unwrap();
        assert_eq!(cache.get(&key).unwrap(), Some(values()));
    }

    #[test]
    fn values_are_read_back_bit_for_bit() {
        let cache = cache("bits", true);
        let mut state: u64 = 0x2545_f491_4f6c_dd1d;
        let mut values = RunValues::new();
        for index in 0..2000 {
            state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            let value = (state >> 11) as f64 / (1u64 << 53) as f64 * 1e-9;
            values.insert(format!("value{}", index), if index % 2 == 0 { value } else { -value });
        }
        values.insert("step".to_string(), 4.98850050499907e-12);
        let key = cache.key("deck", &kit(), Interpolation::Cubic);
        cache.put(&key, &values).unwrap();
        let back = cache.get(&key).unwrap().unwrap();
        for (name, value) in &values {
            assert_eq!(back[name].to_bits(), value.to_bits(), "{}", name);
        }
    }

    #[test]
    fn key_changes_with_the_deck_and_the_salt() {
        let first = cache("keys", true);
        let key = first.key("deck one", &kit(), Interpolation::Cubic);
        assert_eq!(key.len(), 64);
        assert_eq!(key, first.key("deck one", &kit(), Interpolation::Cubic));
        assert_ne!(key, first.key("deck one ", &kit(), Interpolation::Cubic));
        let other = Cache { salt: "salt2".to_string(), ..cache("keys2", true) };
        assert_ne!(key, other.key("deck one", &kit(), Interpolation::Cubic));
    }

    #[test]
    fn key_changes_with_every_threshold() {
        let cache = cache("thresholds", true);
        let key = cache.key("deck", &kit(), Interpolation::Cubic);
        let edits: [fn(&mut Thresholds); 9] = [
            |t| t.input_rise = 0.4,
            |t| t.input_fall = 0.4,
            |t| t.output_rise = 0.4,
            |t| t.output_fall = 0.4,
            |t| t.slew_lower_rise = 0.1,
            |t| t.slew_upper_rise = 0.9,
            |t| t.slew_lower_fall = 0.1,
            |t| t.slew_upper_fall = 0.9,
            |t| t.slew_derate = 0.8,
        ];
        let mut keys = std::collections::BTreeSet::from([key]);
        for edit in edits {
            let mut thresholds = kit();
            edit(&mut thresholds);
            assert!(keys.insert(cache.key("deck", &thresholds, Interpolation::Cubic)), "{:?} gives a key already seen", thresholds);
        }
    }

    #[test]
    fn key_changes_with_the_interpolation() {
        let cache = cache("timing", true);
        assert_ne!(cache.key("deck", &kit(), Interpolation::Cubic), cache.key("deck", &kit(), Interpolation::Linear));
    }

    #[test]
    fn key_holds_the_crossing_code() {
        assert!(measurement(&kit(), Interpolation::Cubic).contains(&hex(&Sha256::digest(crossing::SOURCE.as_bytes()))));
        assert!(crossing::SOURCE.contains("pub fn cubic_crossing("));
    }

    #[test]
    fn no_cache_reads_nothing_but_still_writes() {
        let cache = cache("write", false);
        let key = cache.key("deck", &kit(), Interpolation::Cubic);
        cache.put(&key, &values()).unwrap();
        assert_eq!(cache.get(&key).unwrap(), None);
        assert!(cache.path(&key).exists());
    }

    #[test]
    fn garbled_or_empty_cached_run_fails() {
        let cache = cache("garbled", true);
        let key = cache.key("deck", &kit(), Interpolation::Cubic);
        std::fs::create_dir_all(cache.path(&key).parent().unwrap()).unwrap();
        std::fs::write(cache.path(&key), "{\"cell_fall\": ").unwrap();
        assert!(cache.get(&key).unwrap_err().to_string().contains("garbled"));
        std::fs::write(cache.path(&key), "{\"cell_fall\": \"3.6e-1x1\"}").unwrap();
        assert!(cache.get(&key).unwrap_err().to_string().contains("garbled"));
        std::fs::write(cache.path(&key), "{\"cell_fall\": 3.6e-11}").unwrap();
        assert!(cache.get(&key).unwrap_err().to_string().contains("garbled"));
        std::fs::write(cache.path(&key), "{\"cell_fall\": \"inf\"}").unwrap();
        assert!(cache.get(&key).is_err());
        std::fs::write(cache.path(&key), "{}").unwrap();
        assert!(cache.get(&key).is_err());
    }
}
