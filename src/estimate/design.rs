use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector, SymmetricEigen};

/// Sweeps of the eigen solver per variable before it gives up. Convergence takes a
/// few sweeps per eigenvalue, so the cap only turns a hang into an error.
const SWEEPS: usize = 1000;

/// The statistical design of experiments over correlated variables: the principal
/// axes and variances of their covariance, and the 2n + 1 points along the axes.
///
/// Axes are ordered by descending variance, and equal variances by the index of the
/// axis's largest-magnitude component (the first of equal components), ascending.
/// Every axis is signed so that this component is positive. A covariance whose
/// off-diagonal entries are all exactly zero is not decomposed: its axes are the unit
/// vectors and its variances the diagonal entries. The rule then orders the variables
/// by descending variance and keeps equal variances in variable order, so a strictly
/// descending diagonal gives axis k = e_k, an equal one gives e_0, e_1, ..., and an
/// ascending one gives e_(n-1), ..., e_0.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    variances: Vec<f64>,
    axes: Vec<Vec<f64>>,
}

/// The quadratic response surface D = c + sum_k b_k t_k + q_k t_k^2 in the principal
/// coordinates t_k = u_k . x of a design.
#[derive(Clone, Debug, PartialEq)]
pub struct Surface {
    centre: f64,
    axes: Vec<Vec<f64>>,
    slopes: Vec<f64>,
    curvatures: Vec<f64>,
}

/// Mean, standard deviation (n - 1 denominator) and skewness (central moments over n)
/// of a set of values.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Moments {
    pub mean: f64,
    pub sigma: f64,
    pub skewness: f64,
}

fn leading(axis: &[f64]) -> usize {
    let mut lead = 0;
    for (index, value) in axis.iter().enumerate() {
        if value.abs() > axis[lead].abs() {
            lead = index;
        }
    }
    lead
}

fn dot(axis: &[f64], x: &[f64]) -> f64 {
    axis.iter().zip(x).map(|(u, value)| u * value).sum()
}

fn check_point(x: &[f64], n: usize) -> Result<()> {
    if x.len() != n {
        bail!("a point has {} components, the design has {} variables", x.len(), n);
    }
    if let Some(index) = x.iter().position(|value| !value.is_finite()) {
        bail!("component {} of a point is {}", index, x[index]);
    }
    Ok(())
}

impl Design {
    pub fn new(covariance: &DMatrix<f64>) -> Result<Design> {
        let (n, columns) = covariance.shape();
        if n == 0 || columns != n {
            bail!("the covariance is {} by {}, it must be square and not empty", n, columns);
        }
        for i in 0..n {
            for j in 0..n {
                if !covariance[(i, j)].is_finite() {
                    bail!("covariance entry ({}, {}) is {}", i, j, covariance[(i, j)]);
                }
            }
        }
        for i in 0..n {
            for j in i + 1..n {
                if covariance[(i, j)] != covariance[(j, i)] {
                    bail!("the covariance is not symmetric: entry ({}, {}) is {:e} and entry ({}, {}) is {:e}", i, j, covariance[(i, j)], j, i, covariance[(j, i)]);
                }
            }
        }

        // principal axes
        let diagonal = (0..n).all(|i| (0..n).all(|j| i == j || covariance[(i, j)] == 0.0));
        let mut pairs: Vec<(f64, Vec<f64>)> = if diagonal {
            (0..n).map(|k| (covariance[(k, k)], (0..n).map(|j| if j == k { 1.0 } else { 0.0 }).collect())).collect()
        } else {
            let eigen = SymmetricEigen::try_new(covariance.clone(), f64::EPSILON, SWEEPS * n).context("the eigen solver did not converge on the covariance")?;
            (0..n).map(|k| (eigen.eigenvalues[k], eigen.eigenvectors.column(k).iter().copied().collect())).collect()
        };

        // sign and order
        for (_, axis) in pairs.iter_mut() {
            if axis[leading(axis)] < 0.0 {
                for value in axis.iter_mut() {
                    *value = 0.0 - *value;
                }
            }
        }
        pairs.sort_by(|a, b| b.0.total_cmp(&a.0).then(leading(&a.1).cmp(&leading(&b.1))));

        // The solver gives a zero eigenvalue as a rounding error of about the machine
        // epsilon times the largest, so every variance must exceed n times that, the
        // usual rank tolerance.
        let largest = pairs[0].0;
        let limit = n as f64 * f64::EPSILON * largest;
        let smallest = pairs[n - 1].0;
        if smallest <= limit {
            bail!("the covariance is not positive definite: its smallest variance {:e} is not above {:e}, n times the machine epsilon times its largest variance {:e}", smallest, limit, largest);
        }

        let (variances, axes) = pairs.into_iter().unzip();
        Ok(Design { variances, axes })
    }

    pub fn dimension(&self) -> usize {
        self.variances.len()
    }

    /// The distance of the points from the centre in standard deviations along their
    /// axis, sqrt(n + 1/2), which gives the centre and the 2n points equal weights.
    pub fn alpha(&self) -> f64 {
        (self.dimension() as f64 + 0.5).sqrt()
    }

    /// Variance and unit axis k, in the original variables.
    pub fn axis(&self, k: usize) -> Result<(f64, &[f64])> {
        if k >= self.dimension() {
            bail!("axis {} does not exist, the design has {} axes", k, self.dimension());
        }
        Ok((self.variances[k], &self.axes[k]))
    }

    fn step(&self, k: usize) -> f64 {
        self.alpha() * self.variances[k].sqrt()
    }

    /// The point on axis k, plus or minus alpha standard deviations from the centre,
    /// in the original variables.
    pub fn point(&self, k: usize, plus: bool) -> Result<Vec<f64>> {
        let (_, axis) = self.axis(k)?;
        let step = self.step(k);

        // Subtracting from zero rather than negating keeps the zero components
        // positive, so a deck never prints -0.
        Ok(axis.iter().map(|u| if plus { step * u } else { 0.0 - step * u }).collect())
    }

    /// The surface through the centre value and the (plus, minus) values of each axis.
    pub fn fit(&self, centre: f64, values: &[(f64, f64)]) -> Result<Surface> {
        let n = self.dimension();
        if values.len() != n {
            bail!("{} pairs of values for a design of {} axes", values.len(), n);
        }
        if !centre.is_finite() {
            bail!("the centre value is {}", centre);
        }
        let mut slopes = Vec::with_capacity(n);
        let mut curvatures = Vec::with_capacity(n);
        for (k, (plus, minus)) in values.iter().enumerate() {
            if !(plus.is_finite() && minus.is_finite()) {
                bail!("axis {} has the values {} and {}", k, plus, minus);
            }
            let step = self.step(k);
            let slope = (plus - minus) / (2.0 * step);
            let curvature = (plus + minus - 2.0 * centre) / (2.0 * step * step);
            if !(slope.is_finite() && curvature.is_finite()) {
                bail!("axis {} gives the slope {} and the curvature {}", k, slope, curvature);
            }
            slopes.push(slope);
            curvatures.push(curvature);
        }
        Ok(Surface { centre, axes: self.axes.clone(), slopes, curvatures })
    }
}

impl Surface {
    pub fn dimension(&self) -> usize {
        self.axes.len()
    }

    pub fn at(&self, x: &[f64]) -> Result<f64> {
        check_point(x, self.dimension())?;
        let mut value = self.centre;
        for ((axis, slope), curvature) in self.axes.iter().zip(&self.slopes).zip(&self.curvatures) {
            let t = dot(axis, x);
            value += slope * t + curvature * t * t;
        }
        Ok(value)
    }

    /// The linear term g of the surface written in the original variables,
    /// D = c + g . x + x' A x.
    pub fn linear(&self) -> DVector<f64> {
        let n = self.dimension();
        DVector::from_fn(n, |i, _| self.axes.iter().zip(&self.slopes).map(|(axis, slope)| slope * axis[i]).sum())
    }

    /// The symmetric quadratic term A of the surface written in the original
    /// variables. It has cross terms wherever the axes are not unit vectors.
    pub fn quadratic(&self) -> DMatrix<f64> {
        let n = self.dimension();
        DMatrix::from_fn(n, n, |i, j| self.axes.iter().zip(&self.curvatures).map(|(axis, curvature)| curvature * (axis[i] * axis[j])).sum())
    }

    /// Moments of the surface over samples of the variables, one sample a row.
    pub fn moments(&self, samples: &[Vec<f64>]) -> Result<Moments> {
        if samples.len() < 2 {
            bail!("{} samples, moments need at least two", samples.len());
        }
        let values = samples.iter().enumerate().map(|(index, x)| self.at(x).with_context(|| format!("sample {}", index))).collect::<Result<Vec<f64>>>()?;
        Moments::of(&values)
    }
}

impl Moments {
    pub fn of(values: &[f64]) -> Result<Moments> {
        if values.len() < 2 {
            bail!("{} values, moments need at least two", values.len());
        }
        if let Some(index) = values.iter().position(|value| !value.is_finite()) {
            bail!("value {} is {}", index, values[index]);
        }
        let count = values.len() as f64;

        // deviations from the first value, so equal values give exactly zero
        let deviations: Vec<f64> = values.iter().map(|value| value - values[0]).collect();
        let shift = deviations.iter().sum::<f64>() / count;
        let squares: f64 = deviations.iter().map(|deviation| (deviation - shift) * (deviation - shift)).sum();
        let cubes: f64 = deviations.iter().map(|deviation| (deviation - shift) * (deviation - shift) * (deviation - shift)).sum();
        if squares == 0.0 {
            bail!("the {} values are all equal, their skewness is undefined", values.len());
        }

        Ok(Moments {
            mean: values[0] + shift,
            sigma: (squares / (count - 1.0)).sqrt(),
            skewness: (cubes / count) / (squares / count).powf(1.5),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use rand::{Rng, SeedableRng};
    use rand_chacha::ChaCha20Rng;
    use rand_distr::StandardNormal;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-30)
    }

    fn diagonal(variances: &[f64]) -> DMatrix<f64> {
        DMatrix::from_diagonal(&DVector::from_column_slice(variances))
    }

    /// sum_k lambda_k u_k u_k', with u_k the columns of `rotation`, built entry by
    /// entry so that it is exactly symmetric
    fn covariance(rotation: &DMatrix<f64>, variances: &[f64]) -> DMatrix<f64> {
        let n = variances.len();
        DMatrix::from_fn(n, n, |i, j| (0..n).map(|k| variances[k] * (rotation[(i, k)] * rotation[(j, k)])).sum())
    }

    /// Rz(0.3) Rx(1.1) Ry(0.7), whose columns each have one clearly largest component
    fn rotation() -> DMatrix<f64> {
        let (c, s) = (0.3f64.cos(), 0.3f64.sin());
        let z = DMatrix::from_row_slice(3, 3, &[c, -s, 0.0, s, c, 0.0, 0.0, 0.0, 1.0]);
        let (c, s) = (1.1f64.cos(), 1.1f64.sin());
        let x = DMatrix::from_row_slice(3, 3, &[1.0, 0.0, 0.0, 0.0, c, -s, 0.0, s, c]);
        let (c, s) = (0.7f64.cos(), 0.7f64.sin());
        let y = DMatrix::from_row_slice(3, 3, &[c, 0.0, s, 0.0, 1.0, 0.0, -s, 0.0, c]);
        z * x * y
    }

    /// samples of N(0, C) as sum_k sqrt(lambda_k) z_k u_k
    fn samples(rotation: &DMatrix<f64>, variances: &[f64], count: usize, seed: u64) -> Vec<Vec<f64>> {
        let n = variances.len();
        let mut rng = ChaCha20Rng::seed_from_u64(seed);
        (0..count)
            .map(|_| {
                let z: Vec<f64> = (0..n).map(|_| rng.sample::<f64, _>(StandardNormal)).collect();
                (0..n).map(|i| (0..n).map(|k| variances[k].sqrt() * z[k] * rotation[(i, k)]).sum()).collect()
            })
            .collect()
    }

    fn fit_through(design: &Design, f: impl Fn(&[f64]) -> f64) -> Surface {
        let n = design.dimension();
        let values: Vec<(f64, f64)> = (0..n).map(|k| (f(&design.point(k, true).unwrap()), f(&design.point(k, false).unwrap()))).collect();
        design.fit(f(&vec![0.0; n]), &values).unwrap()
    }

    #[test]
    fn rotated_quadratic_is_fitted_exactly_and_gives_its_sigma() {
        // u_k are the columns of U, lambda = (9e-4, 4e-4, 1e-4) V^2
        // f(x) = 0.05 + (0.3, -0.2, 0.1) . x + 2 (u_0.x)^2 - (u_1.x)^2 + 0.5 (u_2.x)^2 ns
        // U = [ 0.56101418 -0.13404682  0.81688098
        //       0.77451514  0.43333693 -0.46080952
        //      -0.29221464  0.89120736  0.34692945 ]
        // (b.u_k)^2 lambda_k = 2.25252e-7, 5.70348e-7, 1.383239e-5
        // 2 q_k^2 lambda_k^2 = 6.48e-6, 3.2e-7, 5e-9
        // sigma = sqrt(2.1433e-5) = 4.6295772e-3 ns, mean = 0.05 + sum q_k lambda_k = 0.05145 ns
        // A = sum q_k u_k u_k' has A_01 = 0.73890211, A_12 = -0.91877658
        let rotation = rotation();
        let variances = [9e-4, 4e-4, 1e-4];
        let (centre, b, q) = (0.05, [0.3, -0.2, 0.1], [2.0, -1.0, 0.5]);
        let u = |k: usize| -> Vec<f64> { rotation.column(k).iter().copied().collect() };
        let f = |x: &[f64]| centre + dot(&b, x) + (0..3).map(|k| q[k] * dot(&u(k), x).powi(2)).sum::<f64>();
        let design = Design::new(&covariance(&rotation, &variances)).unwrap();

        // axes as built, each signed by its largest component
        for k in 0..3 {
            let (variance, axis) = design.axis(k).unwrap();
            assert!(close(variance, variances[k], 1e-12), "variance {} is {}", k, variance);
            let expected = u(k);
            let sign = expected[leading(&expected)].signum();
            for j in 0..3 {
                assert!((axis[j] - sign * expected[j]).abs() < 1e-12, "axis {} component {} is {}", k, j, axis[j]);
            }
        }

        // cross terms in x
        let surface = fit_through(&design, f);
        let quadratic = surface.quadratic();
        assert!((quadratic[(0, 1)] - 0.73890211).abs() < 1e-8 && (quadratic[(1, 2)] + 0.91877658).abs() < 1e-8, "{}", quadratic);
        for i in 0..3 {
            assert!((surface.linear()[i] - b[i]).abs() < 1e-12);
            for j in 0..3 {
                let expected: f64 = (0..3).map(|k| q[k] * u(k)[i] * u(k)[j]).sum();
                assert!((quadratic[(i, j)] - expected).abs() < 1e-12);
            }
        }

        // equal to f away from the points
        for x in samples(&rotation, &variances, 20, 11) {
            assert!(close(surface.at(&x).unwrap(), f(&x), 1e-12), "at {:?}", x);
        }
        let few = samples(&rotation, &variances, 300, 12);
        let values: Vec<f64> = few.iter().map(|x| f(x)).collect();
        assert!(close(surface.moments(&few).unwrap().sigma, Moments::of(&values).unwrap().sigma, 1e-12));

        // Over 100000 samples the sigma has a standard error of
        // sqrt(mu4 - sigma^4) / (2 sigma sqrt(N)) = 1.307e-5 ns, with mu4 from
        // 3 a^4 + 60 a^2 Q^2 + 60 Q^4 an axis (a = b.u_k sqrt(lambda_k), Q = q_k lambda_k)
        // and 6 var_j var_k a pair, a kurtosis of 4.19. The mean has sigma / sqrt(N) =
        // 1.464e-5 ns. Both must lie within four standard errors.
        let closed = (0..3).map(|k| dot(&b, &u(k)).powi(2) * variances[k] + 2.0 * q[k].powi(2) * variances[k].powi(2)).sum::<f64>().sqrt();
        assert!(close(closed, 4.6295772e-3, 1e-7), "closed form sigma {}", closed);
        let moments = surface.moments(&samples(&rotation, &variances, 100_000, 13)).unwrap();
        assert!((moments.sigma - closed).abs() < 4.0 * 1.307e-5, "sigma {} against {}", moments.sigma, closed);
        assert!((moments.mean - 0.05145).abs() < 4.0 * 1.464e-5, "mean {}", moments.mean);
    }

    #[test]
    fn cross_term_off_the_axes_is_fitted_only_at_the_points() {
        // Under C = diag(4, 1) the term x0 x1 of f = x0 + x0 x1 is zero on both axes, so
        // the surface is x0. It equals f at the five points and gives 1 against 2 at (1, 1).
        let design = Design::new(&diagonal(&[4.0, 1.0])).unwrap();
        let f = |x: &[f64]| x[0] + x[0] * x[1];
        let surface = fit_through(&design, f);
        let mut points = vec![vec![0.0, 0.0]];
        for k in 0..2 {
            points.push(design.point(k, true).unwrap());
            points.push(design.point(k, false).unwrap());
        }
        for x in &points {
            assert_eq!(surface.at(x).unwrap(), f(x), "at {:?}", x);
        }
        assert_eq!(surface.quadratic(), DMatrix::zeros(2, 2));
        assert_eq!(surface.at(&[1.0, 1.0]).unwrap(), 1.0);
        assert_eq!(f(&[1.0, 1.0]), 2.0);
    }

    #[test]
    fn diagonal_covariance_shifts_one_variable() {
        // alpha = sqrt(3.5) = 1.8708287, sigma = 0.02, 0.01, 0.005
        let design = Design::new(&diagonal(&[4e-4, 1e-4, 2.5e-5])).unwrap();
        let expected = [0.03741657386773942, 0.01870828693386971, 0.009354143466934854];
        for k in 0..3 {
            let (variance, axis) = design.axis(k).unwrap();
            assert_eq!(variance, [4e-4, 1e-4, 2.5e-5][k]);
            for (side, sign) in [(true, 1.0), (false, -1.0)] {
                let point = design.point(k, side).unwrap();
                assert_eq!(point[k], sign * design.alpha() * variance.sqrt());
                assert!(close(point[k], sign * expected[k], 1e-15), "point {} is {:?}", k, point);
                for j in (0..3).filter(|j| *j != k) {
                    assert_eq!(axis[j].to_bits(), 0);
                    assert_eq!(point[j].to_bits(), 0, "point {} component {} is {}", k, j, point[j]);
                }
            }
        }
    }

    fn order(variances: &[f64]) -> Vec<usize> {
        let design = Design::new(&diagonal(variances)).unwrap();
        (0..variances.len())
            .map(|k| {
                let (variance, axis) = design.axis(k).unwrap();
                let variable = leading(axis);
                assert_eq!(variance, variances[variable]);
                assert_eq!(axis[variable], 1.0);
                variable
            })
            .collect()
    }

    #[test]
    fn diagonal_order_is_descending_variance_then_variable() {
        assert_eq!(order(&[3.0, 2.0, 1.0]), [0, 1, 2]);
        assert_eq!(order(&[1.0, 1.0, 1.0]), [0, 1, 2]);
        assert_eq!(order(&[1.0, 2.0, 3.0]), [2, 1, 0]);
        assert_eq!(order(&[1.0, 4.0, 1.0, 4.0]), [1, 3, 0, 2]);
    }

    #[test]
    fn rotated_axes_are_ordered_and_signed_in_either_order() {
        // With u = (0.6, 0.8) and v = (-0.8, 0.6), 4 u u' + v v' is [2.08 1.44, 1.44 2.92]
        // and u u' + 4 v v' is [2.92 -1.44, -1.44 2.08]. The axis v turns to (0.8, -0.6)
        // because its largest component is the first.
        let cases = [([2.08, 1.44, 1.44, 2.92], [[0.6, 0.8], [0.8, -0.6]]), ([2.92, -1.44, -1.44, 2.08], [[0.8, -0.6], [0.6, 0.8]])];
        for (entries, axes) in cases {
            let design = Design::new(&DMatrix::from_row_slice(2, 2, &entries)).unwrap();
            for k in 0..2 {
                let (variance, axis) = design.axis(k).unwrap();
                assert!(close(variance, [4.0, 1.0][k], 1e-12), "variance {} is {}", k, variance);
                assert!((axis[0] - axes[k][0]).abs() < 1e-12 && (axis[1] - axes[k][1]).abs() < 1e-12, "axis {} is {:?}", k, axis);
            }
        }
    }

    #[test]
    fn alpha_for_two_and_twelve_variables() {
        // sqrt(2.5) = 1.5811388300841898, sqrt(12.5) = 3.5355339059327378
        assert_eq!(Design::new(&diagonal(&[1.0; 2])).unwrap().alpha(), 1.5811388300841898);
        assert_eq!(Design::new(&diagonal(&[1.0; 12])).unwrap().alpha(), 3.5355339059327378);
    }

    fn error(covariance: DMatrix<f64>) -> String {
        format!("{:#}", Design::new(&covariance).unwrap_err())
    }

    #[test]
    fn unsymmetric_or_broken_covariance_fails() {
        let mut skew = DMatrix::<f64>::from_row_slice(2, 2, &[2.08, 1.44, 1.44, 2.92]);
        skew[(0, 1)] = skew[(0, 1)].next_up();
        assert!(error(skew).contains("not symmetric"));

        let mut broken = DMatrix::from_row_slice(2, 2, &[2.08, 1.44, 1.44, 2.92]);
        broken[(1, 1)] = f64::NAN;
        assert!(error(broken).contains("entry (1, 1) is NaN"));
        let infinite = DMatrix::from_row_slice(2, 2, &[2.08, f64::INFINITY, f64::INFINITY, 2.92]);
        assert!(error(infinite).contains("entry (0, 1) is inf"));

        assert!(error(DMatrix::zeros(0, 0)).contains("0 by 0"));
        assert!(error(DMatrix::from_element(2, 3, 1.0)).contains("2 by 3"));
    }

    #[test]
    fn singular_or_indefinite_covariance_fails() {
        // [1 2; 2 4] has eigenvalues 5 and 0, [1 2; 2 1] has 3 and -1
        for singular in [DMatrix::from_row_slice(2, 2, &[1.0, 2.0, 2.0, 4.0]), DMatrix::from_row_slice(2, 2, &[1.0, 2.0, 2.0, 1.0])] {
            assert!(error(singular).contains("not positive definite"));
        }
        assert!(error(covariance(&rotation(), &[9e-4, 4e-4, 0.0])).contains("not positive definite"));
        assert!(error(covariance(&rotation(), &[9e-4, -1e-4, 1e-4])).contains("not positive definite"));
        assert!(error(diagonal(&[1.0, 0.0])).contains("not positive definite"));
        assert!(error(diagonal(&[1.0, -1.0])).contains("not positive definite"));
        assert!(error(diagonal(&[-1.0])).contains("not positive definite"));

        // the limit for n = 2 and a largest variance of 1 is 2 eps = 4.44e-16
        let limit = 2.0 * f64::EPSILON;
        assert!(error(diagonal(&[1.0, limit])).contains("not positive definite"));
        assert!(Design::new(&diagonal(&[1.0, limit.next_up()])).is_ok());
        assert!(Design::new(&covariance(&rotation(), &[9e-4, 4e-4, 1e-12])).is_ok());
    }

    #[test]
    fn bad_values_or_samples_fail() {
        let design = Design::new(&diagonal(&[4e-4, 1e-4, 2.5e-5])).unwrap();
        let values = [(0.06, 0.04), (0.052, 0.049), (0.051, 0.0495)];
        let surface = design.fit(0.05, &values).unwrap();
        assert!(design.fit(0.05, &values[..2]).is_err());
        assert!(design.fit(0.05, &[values[0], values[1], values[2], values[0]]).is_err());
        assert!(design.fit(f64::NAN, &values).is_err());
        assert!(design.fit(0.05, &[values[0], (0.052, f64::INFINITY), values[2]]).is_err());

        assert!(surface.at(&[0.0, 0.0]).is_err());
        assert!(surface.at(&[0.0, 0.0, 0.0, 0.0]).is_err());
        assert!(surface.at(&[0.0, f64::NAN, 0.0]).is_err());
        assert_eq!(surface.at(&[0.0, 0.0, 0.0]).unwrap(), 0.05);

        let two = vec![vec![0.01, 0.0, 0.0], vec![-0.01, 0.0, 0.0]];
        assert!(surface.moments(&two).is_ok());
        assert!(surface.moments(&two[..1]).is_err());
        assert!(surface.moments(&[]).is_err());
        let short = vec![two[0].clone(), vec![0.0, 0.0]];
        assert!(format!("{:#}", surface.moments(&short).unwrap_err()).contains("sample 1"));
        let infinite = vec![two[0].clone(), vec![0.0, 0.0, f64::INFINITY]];
        assert!(surface.moments(&infinite).is_err());

        assert!(design.axis(2).is_ok() && design.axis(3).is_err());
        assert!(design.point(2, false).is_ok() && design.point(3, true).is_err());
    }

    #[test]
    fn moments_of_five_values() {
        // 1, 2, 3, 4, 10: mean 4, squares 9 + 4 + 1 + 0 + 36 = 50, sigma = sqrt(50 / 4)
        // = 3.5355339, m2 = 10, m3 = (-27 - 8 - 1 + 0 + 216) / 5 = 36, skewness
        // 36 / 10^1.5 = 1.1384200
        let moments = Moments::of(&[1.0, 2.0, 3.0, 4.0, 10.0]).unwrap();
        assert_eq!(moments.mean, 4.0);
        assert!(close(moments.sigma, 3.5355339059327378, 1e-15));
        assert!(close(moments.skewness, 1.1384199576606167, 1e-14));
        let mirrored = Moments::of(&[-1.0, -2.0, -3.0, -4.0, -10.0]).unwrap();
        assert_eq!((mirrored.mean, mirrored.sigma, mirrored.skewness), (-4.0, moments.sigma, -moments.skewness));

        // the same through the surface t of a one-variable design
        let design = Design::new(&diagonal(&[1.0])).unwrap();
        let alpha = design.alpha();
        let linear = design.fit(0.0, &[(alpha, -alpha)]).unwrap();
        let rows: Vec<Vec<f64>> = [1.0, 2.0, 3.0, 4.0, 10.0].iter().map(|t| vec![*t]).collect();
        assert_eq!(linear.moments(&rows).unwrap(), moments);

        // t^2 over -2 .. 2 gives 4, 1, 0, 1, 4: mean 2, squares 14, sigma = sqrt(3.5)
        // = 1.8708287, m2 = 2.8, m3 = 6 / 5 = 1.2, skewness 1.2 / 2.8^1.5 = 0.2561204
        let square = design.fit(0.0, &[(alpha * alpha, alpha * alpha)]).unwrap();
        let rows: Vec<Vec<f64>> = [-2.0, -1.0, 0.0, 1.0, 2.0].iter().map(|t| vec![*t]).collect();
        let moments = square.moments(&rows).unwrap();
        assert_eq!(moments.mean, 2.0);
        assert!(close(moments.sigma, 1.8708286933869707, 1e-15));
        assert!(close(moments.skewness, 0.2561204162859415, 1e-14));

        // equal values have no skewness, one value no sigma
        assert!(Moments::of(&[0.05; 5]).unwrap_err().to_string().contains("all equal"));
        assert!(Moments::of(&[0.05]).is_err());
        assert!(Moments::of(&[0.05, f64::NAN]).is_err());
    }
}
