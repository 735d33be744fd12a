use anyhow::{bail, Context, Result};
use std::path::Path;

use crate::simulate::job::Purpose;
use crate::simulate::ngspice::RunValues;
use crate::simulate::thresholds::{Thresholds, SETTLE, START};

/// Text of this module, hashed into every cache key, so that a change of the reader,
/// the crossing rule or a measurement is never answered with values of the old code.
pub const SOURCE: &str = include_str!("crossing.rs");

/// Output voltage against time of one transient, as ngspice wrote it.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub time: Vec<f64>,
    pub value: Vec<f64>,
}

/// Reads the binary raw file that `write FILE v(node)` leaves after a transient. The
/// doubles are read little-endian, as ngspice writes them on this machine.
pub fn read_wave(path: &Path, node: &str) -> Result<Wave> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read waveform file {}", path.display()))?;
    parse_wave(&bytes, node).with_context(|| format!("waveform file {}", path.display()))
}

pub fn parse_wave(bytes: &[u8], node: &str) -> Result<Wave> {
    const MARK: &[u8] = b"\nBinary:\n";
    let at = bytes.windows(MARK.len()).position(|window| window == MARK).context("no 'Binary:' line")?;
    let header = std::str::from_utf8(&bytes[..at]).context("header is not text")?;
    let data = &bytes[at + MARK.len()..];

    // header
    let mut plot = None;
    let mut flags = None;
    let mut count = None;
    let mut points = None;
    let mut variables: Vec<(String, String, String)> = Vec::new();
    let mut in_variables = false;
    for line in header.lines() {
        if in_variables && line.starts_with('\t') {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != 3 {
                bail!("variable line '{}' does not hold an index, a name and a type", line);
            }
            variables.push((words[0].to_string(), words[1].to_string(), words[2].to_string()));
            continue;
        }
        in_variables = false;
        let (key, value) = line.split_once(':').with_context(|| format!("header line '{}' is not KEY: VALUE", line))?;
        let value = value.trim();
        let field = match key {
            "Title" | "Date" | "Command" => continue,
            "Plotname" => &mut plot,
            "Flags" => &mut flags,
            "No. Variables" => &mut count,
            "No. Points" => &mut points,
            "Variables" if value.is_empty() && variables.is_empty() => {
                in_variables = true;
                continue;
            }
            _ => bail!("unknown header line '{}'", line),
        };
        if field.replace(value.to_string()).is_some() {
            bail!("header gives '{}' twice", key);
        }
    }
    if plot.as_deref() != Some("Transient Analysis") {
        bail!("plot is {:?}, not a transient analysis", plot);
    }
    if flags.as_deref() != Some("real") {
        bail!("flags are {:?}, not real", flags);
    }
    if count.as_deref() != Some("2") {
        bail!("the file holds {:?} variables, not 2", count);
    }
    let points: usize = points.context("no point count")?.parse().context("point count is not a whole number")?;
    let wanted = [("0", "time", "time"), ("1", &*format!("v({})", node), "voltage")];
    let found: Vec<(&str, &str, &str)> = variables.iter().map(|(a, b, c)| (a.as_str(), b.as_str(), c.as_str())).collect();
    if found != wanted {
        bail!("variables are {:?}, not {:?}", found, wanted);
    }

    // data
    if data.len() != points * 16 {
        let state = if data.len() < points * 16 { "short" } else { "too long" };
        bail!("{} points take {} bytes, the file holds {}: {}", points, points * 16, data.len(), state);
    }
    if points < 2 {
        bail!("{} points are no waveform", points);
    }
    let doubles: Vec<f64> = data.chunks_exact(8).map(|chunk| f64::from_le_bytes(chunk.try_into().expect("eight bytes"))).collect();
    let time: Vec<f64> = doubles.iter().step_by(2).copied().collect();
    let value: Vec<f64> = doubles.iter().skip(1).step_by(2).copied().collect();
    if let Some(index) = time.iter().position(|t| !t.is_finite()) {
        bail!("time of point {} is {}", index, time[index]);
    }
    if let Some(index) = value.iter().position(|v| !v.is_finite()) {
        bail!("value of point {} is {}", index, value[index]);
    }
    if let Some(index) = (1..points).find(|&index| time[index] <= time[index - 1]) {
        bail!("time does not increase at point {}: {:e} s after {:e} s", index, time[index], time[index - 1]);
    }
    Ok(Wave { time, value })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Rising,
    Falling,
    Either,
}

/// Start of every interval (i, i + 1) over which the wave crosses `level` in `direction`.
/// A sample on the level ends the interval that reaches it.
fn intervals(value: &[f64], level: f64, direction: Direction) -> impl Iterator<Item = usize> + '_ {
    (0..value.len().saturating_sub(1)).filter(move |&i| {
        let rising = value[i] < level && value[i + 1] >= level;
        let falling = value[i] > level && value[i + 1] <= level;
        match direction {
            Direction::Rising => rising,
            Direction::Falling => falling,
            Direction::Either => rising || falling,
        }
    })
}

/// How a crossing is placed between the two samples that bracket it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Interpolation {
    /// time as a cubic of voltage through the two samples on each side
    Cubic,
    /// a straight line between the two samples, as ngspice's `meas` takes it
    Linear,
}

/// How the delay and transition crossings of a run are taken. A probe's step follows
/// the input ramp alone, so a fast output edge gets one or two samples and a cubic
/// can swing out of its interval (sg13g2_inv_8 at 0.0966 ns and 1 fF put its 20%
/// crossing 10 ps early). Its values only set the step and stop of the table runs, so
/// it is measured on straight lines, as ngspice's `meas` measured it.
pub fn timing(purpose: Purpose) -> Interpolation {
    match purpose {
        Purpose::Probe => Interpolation::Linear,
        _ => Interpolation::Cubic,
    }
}

/// Time at which the wave crosses `level` inside the interval (i, i + 1) on a straight
/// line between samples i and i + 1.
pub fn linear_crossing(wave: &Wave, i: usize, level: f64) -> f64 {
    let (time, value) = (&wave.time, &wave.value);
    time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
}

/// Time at which the wave crosses `level` inside the interval (i, i + 1): Lagrange
/// interpolation of time as a cubic of voltage through samples i - 1 to i + 2.
pub fn cubic_crossing(wave: &Wave, i: usize, level: f64) -> Result<f64> {
    let (time, value) = (&wave.time, &wave.value);
    if i == 0 || i + 2 >= value.len() {
        bail!(
            "the crossing of {} V between {:e} s and {:e} s lacks two samples on each side",
            level,
            time[i],
            time[(i + 1).min(time.len() - 1)]
        );
    }
    let v = &value[i - 1..=i + 2];
    let increasing = v.windows(2).all(|pair| pair[1] > pair[0]);
    let decreasing = v.windows(2).all(|pair| pair[1] < pair[0]);
    if !(increasing || decreasing) {
        bail!("the four samples around the crossing of {} V at {:e} s are not strictly monotone: {:?} V", level, time[i], v);
    }

    // times relative to sample i, to keep the rounding of large times out of the sum
    let mut offset = 0.0;
    for k in 0..4 {
        let mut weight = 1.0;
        for j in 0..4 {
            if j != k {
                weight *= (level - v[j]) / (v[k] - v[j]);
            }
        }
        offset += weight * (time[i - 1 + k] - time[i]);
    }
    let crossing = time[i] + offset;
    if !(crossing >= time[i] && crossing <= time[i + 1]) {
        bail!("the cubic puts the crossing of {} V at {:e} s, outside its interval {:e} s to {:e} s", level, crossing, time[i], time[i + 1]);
    }
    Ok(crossing)
}

fn crossing(wave: &Wave, i: usize, level: f64, interpolation: Interpolation) -> Result<f64> {
    match interpolation {
        Interpolation::Cubic => cubic_crossing(wave, i, level),
        Interpolation::Linear => Ok(linear_crossing(wave, i, level)),
    }
}

pub fn first_crossing(wave: &Wave, level: f64, direction: Direction, interpolation: Interpolation) -> Result<f64> {
    let i = intervals(&wave.value, level, direction).next().with_context(|| format!("the output never crosses {} V {}", level, name(direction)))?;
    crossing(wave, i, level, interpolation)
}

pub fn last_crossing(wave: &Wave, level: f64, direction: Direction, interpolation: Interpolation) -> Result<f64> {
    let i = intervals(&wave.value, level, direction).last().with_context(|| format!("the output never crosses {} V {}", level, name(direction)))?;
    crossing(wave, i, level, interpolation)
}

fn name(direction: Direction) -> &'static str {
    match direction {
        Direction::Rising => "rising",
        Direction::Falling => "falling",
        Direction::Either => "in either direction",
    }
}

/// One transient of a run: its input edge, the output edge that the arc's sense makes
/// of it, and the input's full 0% to 100% ramp in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transient {
    pub input_rises: bool,
    pub output_rises: bool,
    pub full_ramp: f64,
}

/// Delay, transition, settle time and final level of one transient, named after its
/// output edge (`cell_rise`, `rise_transition`, `rise_settle`, `rise_level`). The delay
/// runs from the input's threshold crossing, which is exact on the straight ramp, to
/// the output's first crossing of its threshold in its own direction. The transition is
/// the time between the first crossings of the two slew thresholds, before any derate.
/// Both take their crossings by `timing`. The settle time is the last crossing of 98%
/// (rising) or 2% (falling) of the supply in either direction, and the level is the
/// last sample.
///
/// The settle crossing is always linear. It only places the stop time, and near the
/// rail the output flattens and bends where the ramp ends, so a cubic swings out of
/// its interval there (sg13g2_nor2_2 B at 0.174 ns and 1 fF, the rising output at its
/// table step of 2.4 ps).
pub fn measure(wave: &Wave, transient: &Transient, thresholds: &Thresholds, vdd: f64, timing: Interpolation) -> Result<RunValues> {
    let input_crossing = if transient.input_rises {
        START + thresholds.input_rise * transient.full_ramp
    } else {
        START + (1.0 - thresholds.input_fall) * transient.full_ramp
    };
    let (edge, direction, output, from, to, settle) = if transient.output_rises {
        ("rise", Direction::Rising, thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise, 1.0 - SETTLE)
    } else {
        ("fall", Direction::Falling, thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall, SETTLE)
    };
    let delay = first_crossing(wave, output * vdd, direction, timing).context("delay")? - input_crossing;
    let transition =
        first_crossing(wave, to * vdd, direction, timing).context("transition")? - first_crossing(wave, from * vdd, direction, timing).context("transition")?;
    let settled = last_crossing(wave, settle * vdd, Direction::Either, Interpolation::Linear).context("settle time")?;
    let level = *wave.value.last().expect("a wave holds two points at least");
    Ok(RunValues::from([
        (format!("cell_{}", edge), delay),
        (format!("{}_transition", edge), transition),
        (format!("{}_settle", edge), settled),
        (format!("{}_level", edge), level),
    ]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds::kit()
    }

    /// Header of a binary raw file as ngspice 45 writes it for `write FILE v(y)`.
    fn header(declared: usize) -> String {
        format!(
            "Title: * unit deck\nDate: Sun Dec 20 22:08:59  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: {}\nVariables:\n\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n",
            declared
        )
    }

    fn body(points: &[(f64, f64)]) -> Vec<u8> {
        points.iter().flat_map(|(t, v)| t.to_le_bytes().into_iter().chain(v.to_le_bytes())).collect()
    }

    fn raw(points: &[(f64, f64)], declared: usize) -> Vec<u8> {
        let mut bytes = header(declared).into_bytes();
        bytes.extend(body(points));
        bytes
    }

    fn ramp_points() -> Vec<(f64, f64)> {
        (0..8).map(|k| (k as f64 * 1e-12, 0.125 * k as f64)).collect()
    }

    fn wave(points: &[(f64, f64)]) -> Wave {
        Wave { time: points.iter().map(|p| p.0).collect(), value: points.iter().map(|p| p.1).collect() }
    }

    /// Output of a logistic edge, vdd / (1 + exp(-(t - centre) / width)), sampled from
    /// 0.37 of a step to 450 ps, with its crossing of a level in closed form:
    /// centre + width ln(level / (vdd - level)). A width of 30 ps gives 83 ps from 20%
    /// to 80%.
    fn logistic(rising: bool, step: f64) -> (Wave, impl Fn(f64) -> f64) {
        let (vdd, centre, width) = (1.2, 200e-12, 30e-12);
        let sign = if rising { 1.0 } else { -1.0 };
        let time: Vec<f64> = (0..).map(|k| (k as f64 + 0.37) * step).take_while(|t| *t < 450e-12).collect();
        let value = time.iter().map(|t| vdd / (1.0 + (-sign * (t - centre) / width).exp())).collect();
        let crossing = move |level: f64| centre + sign * width * (level / (vdd - level)).ln();
        (Wave { time, value }, crossing)
    }

    fn linear(wave: &Wave, level: f64, direction: Direction) -> f64 {
        first_crossing(wave, level, direction, Interpolation::Linear).unwrap()
    }

    #[test]
    fn a_written_file_is_read_back() {
        let wave = parse_wave(&raw(&ramp_points(), 8), "y").unwrap();
        assert_eq!(wave.time.len(), 8);
        assert_eq!(wave.value[3], 0.375);
        assert_eq!(wave.time[7], 7e-12);
    }

    #[test]
    fn a_short_or_long_file_fails() {
        let mut bytes = raw(&ramp_points(), 8);
        bytes.truncate(bytes.len() - 3);
        assert!(format!("{:#}", parse_wave(&bytes, "y").unwrap_err()).contains("short"));
        let bytes = raw(&ramp_points(), 9);
        assert!(format!("{:#}", parse_wave(&bytes, "y").unwrap_err()).contains("short"));
        let bytes = raw(&ramp_points(), 7);
        assert!(format!("{:#}", parse_wave(&bytes, "y").unwrap_err()).contains("too long"));
    }

    #[test]
    fn a_garbled_header_fails() {
        let edits = [
            ("Plotname: Transient Analysis", "Plotname: AC Analysis"),
            ("Flags: real", "Flags: complex"),
            ("No. Variables: 2", "No. Variables: 3"),
            ("No. Points: 8", "No. Points: 8x"),
            ("\t1\tv(y)\tvoltage", "\t1\tv(a)\tvoltage"),
            ("\t1\tv(y)\tvoltage", "\t1\tv(y)\tcurrent"),
            ("\t1\tv(y)\tvoltage", "\t1\tv(y)\tvoltage\t2"),
            ("\t0\ttime\ttime\n", ""),
            ("Flags: real\n", "Flags: real\nFlags: real\n"),
            ("Flags: real\n", "Flags: real\nOffset: 0\n"),
            ("Flags: real\n", "Flags real\n"),
            ("Flags: real\n", ""),
            ("Binary:\n", "Values:\n"),
            ("voltage\nBinary:\n", "voltage Binary:\n"),
        ];
        for (from, to) in edits {
            let good = header(8);
            assert!(good.contains(from), "{}", from);
            let mut bytes = good.replace(from, to).into_bytes();
            bytes.extend(body(&ramp_points()));
            assert!(parse_wave(&bytes, "y").is_err(), "'{}' as '{}' passed", from, to);
        }
        assert!(parse_wave(&raw(&ramp_points(), 8), "a").is_err());
        assert!(parse_wave(b"", "y").is_err());
    }

    #[test]
    fn bad_samples_fail() {
        let mut points = ramp_points();
        points[4].0 = points[3].0;
        assert!(format!("{:#}", parse_wave(&raw(&points, 8), "y").unwrap_err()).contains("does not increase"));
        let mut points = ramp_points();
        points[4].0 = 2e-12;
        assert!(parse_wave(&raw(&points, 8), "y").is_err());
        let mut points = ramp_points();
        points[5].0 = f64::NAN;
        assert!(parse_wave(&raw(&points, 8), "y").is_err());
        let mut points = ramp_points();
        points[5].1 = f64::INFINITY;
        assert!(parse_wave(&raw(&points, 8), "y").is_err());
    }

    #[test]
    fn a_missing_file_fails_and_names_it() {
        let path = std::env::temp_dir().join(format!("lavfwatch-no-wave-{}", std::process::id()));
        let error = format!("{:#}", read_wave(&path, "y").unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{}", error);
        std::fs::write(&path, &raw(&ramp_points(), 8)[..100]).unwrap();
        let error = format!("{:#}", read_wave(&path, "y").unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{}", error);
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn cubic_crossing_of_a_logistic_edge_beats_linear_interpolation() {
        // a 10 ps step, an eighth of the edge from 20% to 80%: linear interpolation is
        // off by 0.25 ps at 20% and 80%, the cubic by 0.021 ps
        for rising in [true, false] {
            let (wave, exact) = logistic(rising, 10e-12);
            let direction = if rising { Direction::Rising } else { Direction::Falling };
            for level in [0.024, 0.24, 0.6, 0.96, 1.176] {
                let cubic = first_crossing(&wave, level, direction, Interpolation::Cubic).unwrap() - exact(level);
                let straight = linear(&wave, level, direction) - exact(level);
                assert!(cubic.abs() < 0.2 * straight.abs(), "{} V: cubic off by {:e} s, linear by {:e} s", level, cubic, straight);
                assert!(cubic.abs() < 0.05e-12, "{} V: cubic off by {:e} s", level, cubic);
            }
        }
    }

    #[test]
    fn a_cubic_time_against_voltage_is_exact() {
        let t = |v: f64| 100e-12 + 40e-12 * v - 9e-12 * v * v + 5e-12 * v * v * v;
        let value = [0.0, 0.1, 0.35, 0.5, 0.8, 1.1, 1.2];
        let wave = Wave { time: value.iter().map(|v| t(*v)).collect(), value: value.to_vec() };
        for level in [0.2, 0.6, 0.95] {
            let found = first_crossing(&wave, level, Direction::Rising, Interpolation::Cubic).unwrap();
            assert!((found - t(level)).abs() < 1e-24, "{} V: {:e} s against {:e} s", level, found, t(level));
        }
        // a level on a sample gives that sample's time exactly
        assert_eq!(first_crossing(&wave, 0.5, Direction::Rising, Interpolation::Cubic).unwrap(), wave.time[3]);
    }

    #[test]
    fn a_crossing_needs_two_samples_on_each_side() {
        let wave = wave(&ramp_points());
        // samples at 0 to 0.875 V in steps of 0.125 V: between the first two, the second
        // and third, the third and second last, and the last two
        assert!(first_crossing(&wave, 0.1, Direction::Rising, Interpolation::Cubic).unwrap_err().to_string().contains("two samples"));
        first_crossing(&wave, 0.2, Direction::Rising, Interpolation::Cubic).unwrap();
        first_crossing(&wave, 0.7, Direction::Rising, Interpolation::Cubic).unwrap();
        assert!(first_crossing(&wave, 0.8, Direction::Rising, Interpolation::Cubic).unwrap_err().to_string().contains("two samples"));
        assert!(last_crossing(&wave, 0.8, Direction::Either, Interpolation::Cubic).unwrap_err().to_string().contains("two samples"));
        assert!(first_crossing(&wave, 1.0, Direction::Rising, Interpolation::Cubic).unwrap_err().to_string().contains("never crosses"));
    }

    #[test]
    fn four_samples_that_are_not_monotone_fail() {
        let mut points = ramp_points();
        points[5].1 = points[4].1;
        let error = first_crossing(&wave(&points), 0.5, Direction::Rising, Interpolation::Cubic).unwrap_err().to_string();
        assert!(error.contains("monotone"), "{}", error);
        let mut points = ramp_points();
        points[1].1 = -0.1;
        points[2].1 = -0.2;
        assert!(first_crossing(&wave(&points), 0.2, Direction::Rising, Interpolation::Cubic).is_err());
    }

    #[test]
    fn a_crossing_outside_its_interval_fails() {
        // monotone samples whose cubic swings far out: a steep step between flat runs
        let points = [(0.0, 0.0), (1e-12, 0.01), (2e-12, 1.0), (3e-12, 1.01)];
        let error = first_crossing(&wave(&points), 0.1, Direction::Rising, Interpolation::Cubic).unwrap_err().to_string();
        assert!(error.contains("outside"), "{}", error);
    }

    #[test]
    fn first_and_last_crossings_of_a_level_crossed_three_times() {
        // through 0.6 V up between 2 and 3 ps, down between 7 and 8 ps, up between 12 and 13 ps
        let value = [0.0, 0.2, 0.4, 0.8, 1.0, 1.1, 1.0, 0.9, 0.5, 0.3, 0.2, 0.25, 0.4, 0.7, 1.0, 1.1, 1.15, 1.18];
        let wave = Wave { time: (0..value.len()).map(|k| k as f64 * 1e-12).collect(), value: value.to_vec() };
        let within = |found: f64, from: f64| assert!(found > from * 1e-12 && found < (from + 1.0) * 1e-12, "{:e} s outside {} to {} ps", found, from, from + 1.0);
        within(first_crossing(&wave, 0.6, Direction::Rising, Interpolation::Cubic).unwrap(), 2.0);
        within(first_crossing(&wave, 0.6, Direction::Falling, Interpolation::Cubic).unwrap(), 7.0);
        within(first_crossing(&wave, 0.6, Direction::Either, Interpolation::Cubic).unwrap(), 2.0);
        within(last_crossing(&wave, 0.6, Direction::Rising, Interpolation::Cubic).unwrap(), 12.0);
        within(last_crossing(&wave, 0.6, Direction::Falling, Interpolation::Cubic).unwrap(), 7.0);
        within(last_crossing(&wave, 0.6, Direction::Either, Interpolation::Cubic).unwrap(), 12.0);
        assert!(last_crossing(&wave, 1.3, Direction::Either, Interpolation::Cubic).is_err());

        // a level crossed last on the way down
        let value = [0.0, 0.3, 0.6, 0.9, 1.1, 1.2, 1.1, 0.8, 0.5, 0.3, 0.2, 0.15];
        let wave = Wave { time: (0..value.len()).map(|k| k as f64 * 1e-12).collect(), value: value.to_vec() };
        within(first_crossing(&wave, 0.7, Direction::Either, Interpolation::Cubic).unwrap(), 2.0);
        within(last_crossing(&wave, 0.7, Direction::Either, Interpolation::Cubic).unwrap(), 7.0);
    }

    #[test]
    fn measure_a_falling_output_after_a_rising_input() {
        let (mut wave, exact) = logistic(false, 5e-12);
        // settled: the last sample at ground
        *wave.value.last_mut().unwrap() = 0.0;
        let ramp = 100e-12;
        let values = measure(&wave, &Transient { input_rises: true, output_rises: false, full_ramp: ramp }, &thresholds(), 1.2, Interpolation::Cubic).unwrap();
        let close = |name: &str, expected: f64| assert!((values[name] - expected).abs() < 0.01e-12, "{} = {:e} s, expected {:e} s", name, values[name], expected);
        close("cell_fall", exact(0.6) - (START + 0.5 * ramp));
        close("fall_transition", exact(0.24) - exact(0.96));
        assert_eq!(values["fall_settle"], last_crossing(&wave, 0.024, Direction::Either, Interpolation::Linear).unwrap());
        assert_eq!(values["fall_level"], 0.0);
        assert_eq!(values.len(), 4);
    }

    #[test]
    fn measure_a_rising_output_after_a_falling_input_with_other_thresholds() {
        let (wave, exact) = logistic(true, 5e-12);
        let mut other = thresholds();
        other.input_fall = 0.3;
        other.output_rise = 0.4;
        other.slew_lower_rise = 0.1;
        other.slew_upper_rise = 0.9;
        let ramp = 100e-12;
        let values = measure(&wave, &Transient { input_rises: false, output_rises: true, full_ramp: ramp }, &other, 1.2, Interpolation::Cubic).unwrap();
        // the falling input passes 30% of the supply at 70% of its ramp
        assert!((values["cell_rise"] - (exact(0.48) - (START + 0.7 * ramp))).abs() < 0.01e-12, "{:?}", values);
        assert!((values["rise_transition"] - (exact(1.08) - exact(0.12))).abs() < 0.01e-12, "{:?}", values);
        assert_eq!(values["rise_settle"], last_crossing(&wave, 1.176, Direction::Either, Interpolation::Linear).unwrap());
    }

    #[test]
    fn the_settle_crossing_is_linear_where_a_cubic_swings_out() {
        // the falling output of sg13g2_inv_8 at 0.0186 ns and 1 fF on its probe's 3.1 ps step
        let points = [(51.31, 0.279803), (51.93, 0.197545), (53.17, 0.086796), (55.65, 0.006952), (58.75, -0.0006), (61.85, 0.000129)];
        let wave = Wave { time: points.iter().map(|p| p.0 * 1e-12).collect(), value: points.iter().map(|p| p.1).collect() };
        let error = last_crossing(&wave, 0.024, Direction::Either, Interpolation::Cubic).unwrap_err().to_string();
        assert!(error.contains("outside"), "{}", error);
        let linear = last_crossing(&wave, 0.024, Direction::Either, Interpolation::Linear).unwrap();
        assert!((linear - 55.12048e-12).abs() < 1e-17, "{:e}", linear);
    }

    #[test]
    fn linear_timing_reads_the_straight_line_between_samples() {
        let (wave, _) = logistic(true, 10e-12);
        let values = measure(&wave, &Transient { input_rises: true, output_rises: true, full_ramp: 1e-10 }, &thresholds(), 1.2, Interpolation::Linear).unwrap();
        assert_eq!(values["cell_rise"], linear(&wave, 0.6, Direction::Rising) - (START + 0.5e-10));
        assert_eq!(values["rise_transition"], linear(&wave, 0.96, Direction::Rising) - linear(&wave, 0.24, Direction::Rising));
    }

    #[test]
    fn an_output_that_never_switches_fails() {
        let (wave, _) = logistic(false, 5e-12);
        let error = format!("{:#}", measure(&wave, &Transient { input_rises: false, output_rises: true, full_ramp: 1e-10 }, &thresholds(), 1.2, Interpolation::Cubic).unwrap_err());
        assert!(error.contains("never crosses"), "{}", error);
    }
}
