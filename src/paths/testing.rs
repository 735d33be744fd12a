use std::path::{Path, PathBuf};

use crate::state::State;

pub fn repository_state() -> State {
    State::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/states/baseline.toml"))).unwrap()
}

pub fn product_library(state: &State) -> PathBuf {
    state
        .run_dir(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/build")))
        .join("lib")
        .join(format!("{}.lib", state.liberty_corner))
}
