pub mod bench;
pub mod cache;
pub mod deck;
pub mod job;
pub mod ngspice;
pub mod plan;
pub mod pool;
pub mod thresholds;
