use std::path::{Path, PathBuf};

use crate::state::expand_env;

pub fn kit() -> PathBuf {
    expand_env("$PDK_ROOT").unwrap().join("ihp-sg13g2")
}

pub fn stdcell(path: &str) -> PathBuf {
    kit().join("libs.ref/sg13g2_stdcell").join(path)
}

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells").join(name)
}
