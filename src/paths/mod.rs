pub mod chain;
pub mod mapping;
#[cfg(test)]
mod testing;
pub mod tools;

pub use chain::{chains_of, timed_path, Chain, EdgeComparison, PathReport, CHAINS};
pub use mapping::{choose_route, mapping, LogicCell, MapReport, MapRoute};
