use anyhow::{bail, Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

use crate::files::write_atomic;
use crate::kit::fingerprint::Fingerprint;
use crate::simulate::ngspice::RunValues;
use crate::state::{State, KIT};

/// Raw results of single runs, by key, under BUILD/cache. A run's key is the SHA-256
/// of the one-run deck that simulates it and of everything outside the deck that can
/// change its numbers, so a run is answered from here only when a fresh simulation
/// would read the same files. The values are what ngspice printed for the run, so the
/// checks and unit conversions of `collect` run on them as on a fresh result.
pub struct Cache {
    dir: PathBuf,
    salt: String,
    /// false with --no-cache: old results are not read, new ones are still written
    pub read: bool,
}

/// Version of the key; raise it when a cached value's meaning changes outside the deck.
const KEY_VERSION: &str = "lavfwatch run key 1";

impl Cache {
    pub fn open(build: &Path, state: &State, fingerprint: &Fingerprint, read: bool) -> Result<Cache> {
        let dir = build.join("cache");
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot create cache folder {}", dir.display()))?;
        Ok(Cache { dir, salt: salt(state, fingerprint)?, read })
    }

    pub fn key(&self, deck: &str) -> String {
        let mut hasher = Sha256::new();
        hasher.update(KEY_VERSION.as_bytes());
        hasher.update(b"\n");
        hasher.update(self.salt.as_bytes());
        hasher.update(b"\n");
        hasher.update(deck.as_bytes());
        hex(&hasher.finalize())
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{}.json", key))
    }

    /// The run's values, when they are held and reading is allowed. A file that is
    /// there but cannot be read back fails rather than being simulated over.
    pub fn get(&self, key: &str) -> Result<Option<RunValues>> {
        if !self.read {
            return Ok(None);
        }
        let path = self.path(key);
        if !path.exists() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read cached run {}", path.display()))?;
        let values: RunValues = serde_json::from_str(&text).with_context(|| format!("cached run {} is garbled", path.display()))?;
        if values.is_empty() || values.values().any(|value| !value.is_finite()) {
            bail!("cached run {} holds no values or a value that is not finite", path.display());
        }
        Ok(Some(values))
    }

    pub fn put(&self, key: &str, values: &RunValues) -> Result<()> {
        let path = self.path(key);
        std::fs::create_dir_all(path.parent().expect("cache path has a folder"))?;
        write_atomic(&path, &serde_json::to_string(values)?)
    }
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
        RunValues::from([("cell_fall".to_string(), 3.6e-11), ("cell_rise".to_string(), 4.1e-11)])
    }

    #[test]
    fn a_run_is_read_back_by_its_key() {
        let cache = cache("read", true);
        let key = cache.key("deck one");
        assert_eq!(cache.get(&key).unwrap(), None);
        cache.put(&key, &values()).unwrap();
        assert_eq!(cache.get(&key).unwrap(), Some(values()));
    }

    #[test]
    fn key_changes_with_the_deck_and_the_salt() {
        let first = cache("keys", true);
        let key = first.key("deck one");
        assert_eq!(key.len(), 64);
        assert_eq!(key, first.key("deck one"));
        assert_ne!(key, first.key("deck one "));
        let other = Cache { salt: "salt2".to_string(), ..cache("keys2", true) };
        assert_ne!(key, other.key("deck one"));
    }

    #[test]
    fn no_cache_reads_nothing_but_still_writes() {
        let cache = cache("write", false);
        let key = cache.key("deck");
        cache.put(&key, &values()).unwrap();
        assert_eq!(cache.get(&key).unwrap(), None);
        assert!(cache.path(&key).exists());
    }

    #[test]
    fn garbled_or_empty_cached_run_fails() {
        let cache = cache("garbled", true);
        let key = cache.key("deck");
        std::fs::create_dir_all(cache.path(&key).parent().unwrap()).unwrap();
        std::fs::write(cache.path(&key), "{\"cell_fall\": ").unwrap();
        assert!(cache.get(&key).unwrap_err().to_string().contains("garbled"));
        std::fs::write(cache.path(&key), "{}").unwrap();
        assert!(cache.get(&key).is_err());
    }
}
