use anyhow::{bail, Context, Result};
use nalgebra::DMatrix;
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha20Rng;
use rand_distr::StandardNormal;
use sha2::{Digest, Sha256};

/// Seed of every Monte Carlo population. Changing it changes every reference sigma.
pub const SEED: u64 = 0x1a5f_0c2d_93e7_4b61;

/// One standard normal draw for sample `sample` of device `device` of cell `cell`.
/// The stream is keyed by a hash of all four, so a draw never depends on which
/// other draws were made before it.
pub fn draw(seed: u64, cell: &str, device: &str, sample: usize) -> f64 {
    let mut hasher = Sha256::new();
    hasher.update(b"lavfwatch draw");
    hasher.update(seed.to_le_bytes());
    hasher.update((cell.len() as u64).to_le_bytes());
    hasher.update(cell.as_bytes());
    hasher.update((device.len() as u64).to_le_bytes());
    hasher.update(device.as_bytes());
    hasher.update((sample as u64).to_le_bytes());
    let key: [u8; 32] = hasher.finalize().into();
    let mut rng = ChaCha20Rng::from_seed(key);
    rng.sample(StandardNormal)
}

/// The cell's population: `samples` rows of one standard normal per device, centred
/// and whitened so that the sample mean is zero and the sample covariance (divided by
/// samples - 1) is the identity.
pub fn population(cell: &str, devices: &[String], samples: usize) -> Result<Vec<Vec<f64>>> {
    let n = devices.len();
    if n == 0 {
        bail!("{}: no devices to draw a population for", cell);
    }
    if samples <= n {
        bail!("{}: {} samples cannot be whitened for {} devices, more samples than devices are needed", cell, samples, n);
    }
    for (index, name) in devices.iter().enumerate() {
        if devices[..index].contains(name) {
            bail!("{}: device {} is named twice", cell, name);
        }
    }
    let raw = DMatrix::from_fn(samples, n, |sample, device| draw(SEED, cell, &devices[device], sample));
    whiten(cell, raw)
}

fn whiten(cell: &str, mut raw: DMatrix<f64>) -> Result<Vec<Vec<f64>>> {
    let (samples, n) = raw.shape();

    // centre
    for mut column in raw.column_iter_mut() {
        let mean = column.sum() / samples as f64;
        column.add_scalar_mut(-mean);
    }

    // whiten
    let covariance = raw.transpose() * &raw / (samples as f64 - 1.0);
    let cholesky = covariance
        .cholesky()
        .with_context(|| format!("{}: the sample covariance of the population is not positive definite", cell))?;
    let whitened_t = cholesky
        .l()
        .solve_lower_triangular(&raw.transpose())
        .with_context(|| format!("{}: the population cannot be whitened", cell))?;

    Ok((0..samples).map(|sample| (0..n).map(|device| whitened_t[(device, sample)]).collect()).collect())
}

/// Hex SHA-256 of the population's values as little-endian f64 bytes, row by row.
pub fn population_hash(population: &[Vec<f64>]) -> String {
    let mut hasher = Sha256::new();
    for row in population {
        for value in row {
            hasher.update(value.to_le_bytes());
        }
    }
    hasher.finalize().iter().map(|byte| format!("{:02x}", byte)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulate::plan::SAMPLES;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn moments(population: &[Vec<f64>]) -> (Vec<f64>, Vec<Vec<f64>>) {
        let samples = population.len();
        let n = population[0].len();
        let mean: Vec<f64> = (0..n).map(|d| population.iter().map(|row| row[d]).sum::<f64>() / samples as f64).collect();
        let covariance = (0..n)
            .map(|a| {
                (0..n)
                    .map(|b| {
                        population.iter().map(|row| (row[a] - mean[a]) * (row[b] - mean[b])).sum::<f64>() / (samples as f64 - 1.0)
                    })
                    .collect()
            })
            .collect();
        (mean, covariance)
    }

    #[test]
    fn mean_zero_and_covariance_identity() {
        let devices = names(&["XN0", "XN1", "XN2", "XP0", "XP1", "XP2", "XP3", "XN3"]);
        let population = population("sg13g2_a22oi_1", &devices, SAMPLES).unwrap();
        assert_eq!(population.len(), SAMPLES);
        assert!(population.iter().all(|row| row.len() == devices.len()));
        let (mean, covariance) = moments(&population);
        for a in 0..devices.len() {
            assert!(mean[a].abs() < 1e-12, "mean {} of column {}", mean[a], a);
            for b in 0..devices.len() {
                let expected = if a == b { 1.0 } else { 0.0 };
                assert!((covariance[a][b] - expected).abs() < 1e-12, "covariance {} {} is {}", a, b, covariance[a][b]);
            }
        }
    }

    #[test]
    fn draws_look_standard_normal() {
        let values: Vec<f64> = (0..20000).map(|s| draw(SEED, "sg13g2_inv_8", "XN0", s)).collect();
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        let variance = values.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (values.len() as f64 - 1.0);
        assert!(mean.abs() < 0.03, "mean {}", mean);
        assert!((variance - 1.0).abs() < 0.04, "variance {}", variance);
    }

    #[test]
    fn draw_order_and_job_split_do_not_matter() {
        let cell = "sg13g2_nor2_2";
        let devices = names(&["XN0", "XN1", "XP0", "XP1"]);
        let samples = SAMPLES;

        // reverse order
        let mut reversed = DMatrix::zeros(samples, devices.len());
        for sample in (0..samples).rev() {
            for device in (0..devices.len()).rev() {
                reversed[(sample, device)] = draw(SEED, cell, &devices[device], sample);
            }
        }

        // chunks of 97 rows, device by device
        let mut chunked = DMatrix::zeros(samples, devices.len());
        let mut start = 0;
        while start < samples {
            let end = (start + 97).min(samples);
            for device in 0..devices.len() {
                for sample in start..end {
                    chunked[(sample, device)] = draw(SEED, cell, &devices[device], sample);
                }
            }
            start = end;
        }

        let whole = population(cell, &devices, samples).unwrap();
        assert_eq!(whiten(cell, reversed).unwrap(), whole);
        assert_eq!(whiten(cell, chunked).unwrap(), whole);
        assert_eq!(population(cell, &devices, samples).unwrap(), whole);
    }

    #[test]
    fn inputs_of_the_population_change_it() {
        let devices = names(&["XN0", "XN1", "XP0", "XP1"]);
        let base = population("sg13g2_nor2_2", &devices, SAMPLES).unwrap();
        let other_cell = population("sg13g2_nor2_1", &devices, SAMPLES).unwrap();
        assert_ne!(base, other_cell);
        assert!(base[0].iter().zip(&other_cell[0]).all(|(a, b)| a != b));
        let renamed = population("sg13g2_nor2_2", &names(&["XN0", "XN1", "XP0", "XP9"]), SAMPLES).unwrap();
        assert_ne!(base, renamed);
        let fewer = population("sg13g2_nor2_2", &devices, SAMPLES - 1).unwrap();
        assert_ne!(base[..SAMPLES - 1], fewer[..]);
        assert_ne!(draw(SEED, "sg13g2_nor2_2", "XN0", 0), draw(SEED ^ 1, "sg13g2_nor2_2", "XN0", 0));
        assert_ne!(draw(SEED, "sg13g2_nor2_2", "XN0", 0), draw(SEED, "sg13g2_nor2_2", "XN0", 1));
    }

    #[test]
    fn name_boundaries_are_kept_apart() {
        assert_ne!(draw(SEED, "ab", "c", 0), draw(SEED, "a", "bc", 0));
    }

    #[test]
    fn too_few_samples_or_bad_devices_fail() {
        let devices = names(&["XN0", "XN1", "XP0", "XP1"]);
        assert!(population("sg13g2_nor2_2", &devices, 4).is_err());
        assert!(population("sg13g2_nor2_2", &devices, 3).is_err());
        assert!(population("sg13g2_nor2_2", &devices, 5).is_ok());
        assert!(population("sg13g2_nor2_2", &[], 10).is_err());
        assert!(population("sg13g2_nor2_2", &names(&["XN0", "XN0"]), 10).is_err());
    }

    #[test]
    fn hash_follows_every_value() {
        let devices = names(&["XN0", "XP0"]);
        let population = population("sg13g2_inv_8", &devices, SAMPLES).unwrap();
        let hash = population_hash(&population);
        assert_eq!(hash.len(), 64);
        assert_eq!(hash, population_hash(&population));

        let mut changed = population.clone();
        changed[137][1] = f64::from_bits(changed[137][1].to_bits() ^ 1);
        assert_ne!(population_hash(&changed), hash);

        let mut swapped = population.clone();
        swapped.swap(0, 1);
        assert_ne!(population_hash(&swapped), hash);
    }
}
