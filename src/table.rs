use serde::{Deserialize, Serialize};

/// A Liberty table: values[i][j] at index_1[i] (input slew) and index_2[j] (load).
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
