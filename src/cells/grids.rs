use crate::kit::CellIndex;

/// The grid of the nominal tables: the kit slews, and the kit loads with one value
/// added at the geometric mean of the first two, because the first load interval
/// misses the between-point bound of the delay.
pub fn written_grid(index: &CellIndex) -> (Vec<f64>, Vec<f64>) {
    assert!(index.loads.len() >= 2 && index.slews.len() >= 2, "an index needs two values");
    let mut loads = index.loads.clone();
    loads.insert(1, (index.loads[0] * index.loads[1]).sqrt());
    (index.slews.clone(), loads)
}

/// The grid of the sigma tables: every interval of the nominal grid split in three,
/// evenly on a log scale. The transition sigma has narrow valleys where one device's
/// sensitivity passes through zero (nor2_2 fall transition near 0.52 ns and 0.084 pF),
/// which bilinear interpolation on the nominal grid misses.
pub fn sigma_grid(slews: &[f64], loads: &[f64]) -> (Vec<f64>, Vec<f64>) {
    (thirds(slews), thirds(loads))
}

fn thirds(values: &[f64]) -> Vec<f64> {
    let mut out = Vec::new();
    for pair in values.windows(2) {
        out.push(pair[0]);
        out.push(pair[0] * (pair[1] / pair[0]).powf(1.0 / 3.0));
        out.push(pair[0] * (pair[1] / pair[0]).powf(2.0 / 3.0));
    }
    out.extend(values.last());
    out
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
        assert_eq!(loads[1], (0.001f64 * 0.1872).sqrt());
        assert_eq!(&loads[2..], &index.loads[1..]);

        let (sigma_slews, sigma_loads) = sigma_grid(&slews, &loads);
        assert_eq!((sigma_slews.len(), sigma_loads.len()), (19, 22));
        for (k, slew) in slews.iter().enumerate() {
            assert_eq!(sigma_slews[3 * k], *slew);
        }
        for (k, load) in loads.iter().enumerate() {
            assert_eq!(sigma_loads[3 * k], *load);
        }
        assert!((sigma_slews[10] - 0.3294 * (0.6408f64 / 0.3294).powf(1.0 / 3.0)).abs() < 1e-12);
        assert!((sigma_slews[11] - 0.3294 * (0.6408f64 / 0.3294).powf(2.0 / 3.0)).abs() < 1e-12);
    }
}
