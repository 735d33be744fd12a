pub mod chain;
pub mod mapping;
#[cfg(test)]
mod testing;
pub mod tools;

pub use chain::{timed_path, EdgeComparison, PathReport};
pub use mapping::{mapping, MapReport};
