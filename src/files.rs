use anyhow::{Context, Result};
use std::path::Path;

/// Writes under a temporary name in the same folder, then renames.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().context("no file name")?.to_string_lossy().to_string();
    let temporary = path.with_file_name(format!(".{}.partial", name));
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))?;
    Ok(())
}

pub fn remove_if_present(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
            Err(error).with_context(|| format!("cannot remove {}", path.display()))
        }
        _ => Ok(()),
    }
}

/// A run folder held by one process. The file RUN_DIR/lock names the holder's process
/// id; a lock whose process is gone is taken over, so a killed run leaves nothing to
/// clean up. The lock is removed when the holder is dropped.
pub struct RunLock {
    path: std::path::PathBuf,
}

impl RunLock {
    pub fn take(run_dir: &Path) -> Result<RunLock> {
        std::fs::create_dir_all(run_dir).with_context(|| format!("cannot create {}", run_dir.display()))?;
        let path = run_dir.join("lock");
        let me = std::process::id().to_string();
        loop {
            match std::fs::OpenOptions::new().write(true).create_new(true).open(&path) {
                Ok(mut file) => {
                    use std::io::Write;
                    file.write_all(me.as_bytes()).with_context(|| format!("cannot write {}", path.display()))?;
                    return Ok(RunLock { path });
                }
                Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => {
                    let holder = std::fs::read_to_string(&path).unwrap_or_default();
                    let holder = holder.trim();
                    if !holder.is_empty() && Path::new("/proc").join(holder).exists() {
                        anyhow::bail!(
                            "{} is in use by process {}; two processes on one state would share its workers' folders and its kit tree",
                            run_dir.display(),
                            holder
                        );
                    }
                    remove_if_present(&path)?;
                }
                Err(error) => return Err(error).with_context(|| format!("cannot create {}", path.display())),
            }
        }
    }
}

impl Drop for RunLock {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.path);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_live_holder_refuses_and_a_dead_one_is_taken_over() {
        let dir = std::env::temp_dir().join(format!("lavfwatch-lock-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let held = RunLock::take(&dir).unwrap();
        let error = RunLock::take(&dir).err().expect("a second lock while the first is held").to_string();
        assert!(error.contains("in use by process"), "{}", error);
        drop(held);
        assert!(!dir.join("lock").exists());

        // a process id that no running process has
        std::fs::write(dir.join("lock"), "4194304999").unwrap();
        let taken = RunLock::take(&dir).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("lock")).unwrap(), std::process::id().to_string());
        drop(taken);
        std::fs::remove_dir_all(&dir).ok();
    }
}
