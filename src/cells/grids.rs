use crate::kit::CellIndex;
use crate::units::significant;

/// The grid of the nominal tables: the kit slews, and the kit loads with one value
/// added at the geometric mean of the first two, because the first load interval
/// misses the between-point bound of the delay. The added value has five significant
/// digits, so that a Liberty file holds it exactly.
pub fn written_grid(index: &CellIndex) -> (Vec<f64>, Vec<f64>) {
    assert!(index.loads.len() >= 2 && index.slews.len() >= 2, "an index needs two values");
    let mut loads = index.loads.clone();
    loads.insert(1, significant((index.loads[0] * index.loads[1]).sqrt(), 5));
    (index.slews.clone(), loads)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::read_cell_index;
    use crate::kit::testing::stdcell;

    #[test]
    fn written_grid_of_inv_8() {
        let liberty = stdcell("lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let index = read_cell_index(&liberty, "sg13g2_inv_8").unwrap();
        let (slews, loads) = written_grid(&index);
        assert_eq!(slews, index.slews);
        assert_eq!(loads.len(), 8);
        assert_eq!(loads[0], 0.001);
        assert_eq!(loads[1], 0.013682);
        assert_eq!(&loads[2..], &index.loads[1..]);
    }
}
