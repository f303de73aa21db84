use anyhow::{bail, ensure, Result};

use crate::spice::job::{Crossing, WindowResult};

// CROSSINGS

/// Every crossing of every level, interpolated between samples and in time order.
/// A sample exactly on a level counts as above it. Rising goes from strictly below to
/// at-or-above and falling the reverse, which counts a pass through a level on a sample once.
pub fn crossings(times: &[f64], values: &[f64], levels: &[f64]) -> Vec<Crossing> {
    assert_eq!(
        times.len(),
        values.len(),
        "sample times and values differ in length"
    );

    let mut found = Vec::new();
    let mut segment = Vec::new();
    for i in 1..times.len() {
        let (t0, t1) = (times[i - 1], times[i]);
        let (v0, v1) = (values[i - 1], values[i]);

        segment.clear();
        for (level, &threshold) in levels.iter().enumerate() {
            let rising = v0 < threshold && v1 >= threshold;
            let falling = v0 >= threshold && v1 < threshold;
            if !(rising || falling) {
                continue;
            }
            // Use the sample time itself for a sample on the level. Here t0 + (t1 - t0) can miss t1 by an ulp.
            let time = if v1 == threshold {
                t1
            } else {
                t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
            };
            segment.push((
                threshold,
                Crossing {
                    time,
                    level,
                    rising,
                },
            ));
        }

        // order within one segment
        segment.sort_by(|(a_threshold, a), (b_threshold, b)| {
            let by_threshold = if a.rising {
                a_threshold.total_cmp(b_threshold)
            } else {
                b_threshold.total_cmp(a_threshold)
            };
            a.time.total_cmp(&b.time).then(by_threshold)
        });
        found.extend(segment.iter().map(|&(_, crossing)| crossing));
    }
    found
}

// WINDOWS

/// Minimum, maximum and trapezoidal integral over [from, to], interpolating at both ends.
pub fn window(times: &[f64], values: &[f64], from: f64, to: f64) -> Result<WindowResult> {
    ensure!(
        times.len() == values.len(),
        "sample times ({}) and values ({}) differ in length",
        times.len(),
        values.len()
    );
    let (Some(&first), Some(&last)) = (times.first(), times.last()) else {
        bail!("window {from:e}..{to:e} s has no samples to measure");
    };
    ensure!(
        from.is_finite() && to.is_finite() && from <= to,
        "window {from:e}..{to:e} s is not a finite interval"
    );
    ensure!(
        from >= first && to <= last,
        "window {from:e}..{to:e} s lies outside the samples {first:e}..{last:e} s"
    );

    let start = value_at(times, values, from);
    let end = value_at(times, values, to);
    ensure!(
        start.is_finite() && end.is_finite(),
        "window {from:e}..{to:e} s ends on a non-finite sample"
    );
    let inner_start = times.partition_point(|&t| t <= from);
    let inner_end = times.partition_point(|&t| t < to);

    // walk the inner samples
    let mut min = start.min(end);
    let mut max = start.max(end);
    let mut integral = 0.0;
    let mut previous = (from, start);
    for i in inner_start..inner_end {
        let (t, v) = (times[i], values[i]);
        ensure!(v.is_finite(), "sample {i} at {t:e} s is not finite ({v})");
        min = min.min(v);
        max = max.max(v);
        integral += 0.5 * (previous.1 + v) * (t - previous.0);
        previous = (t, v);
    }
    integral += 0.5 * (previous.1 + end) * (to - previous.0);
    Ok(WindowResult { min, max, integral })
}

fn value_at(times: &[f64], values: &[f64], t: f64) -> f64 {
    let after = times.partition_point(|&x| x <= t);
    if after == times.len() {
        return values[after - 1];
    }
    let before = after - 1;
    if times[before] == t {
        return values[before];
    }
    let share = (t - times[before]) / (times[after] - times[before]);
    values[before] + share * (values[after] - values[before])
}

// LOOKUPS

/// Time of the first crossing of `level` in the given direction at or after `after`.
pub fn first_after(crossings: &[Crossing], level: usize, rising: bool, after: f64) -> Option<f64> {
    crossings
        .iter()
        .find(|c| c.level == level && c.rising == rising && c.time >= after)
        .map(|c| c.time)
}

/// Time of the last crossing of `level` in the given direction at or before `before`.
pub fn last_before(crossings: &[Crossing], level: usize, rising: bool, before: f64) -> Option<f64> {
    crossings
        .iter()
        .rev()
        .find(|c| c.level == level && c.rising == rising && c.time <= before)
        .map(|c| c.time)
}

// DELAY AND SLEW

/// Output mid crossing minus input mid crossing, each the first of its direction at or after
/// `ramp_start`. The output need not follow the input mid crossing, and an early output
/// gives a negative delay.
pub fn delay(
    input: &[Crossing],
    output: &[Crossing],
    input_mid: usize,
    output_mid: usize,
    input_rising: bool,
    output_rising: bool,
    ramp_start: f64,
) -> Result<f64> {
    let Some(start) = first_after(input, input_mid, input_rising, ramp_start) else {
        bail!(
            "input has no {} crossing of level {input_mid} at or after {ramp_start:e} s",
            edge(input_rising)
        );
    };
    let Some(end) = first_after(output, output_mid, output_rising, ramp_start) else {
        bail!(
            "output has no {} crossing of level {output_mid} at or after {ramp_start:e} s",
            edge(output_rising)
        );
    };
    Ok(end - start)
}

/// Raw time between the lower and upper crossings of one edge, the first edge whose start
/// is at or after `after`. The start is the last opening crossing before the closing one,
/// which keeps a runt glitch ahead of the edge out of the slew.
pub fn slew(
    output: &[Crossing],
    lower: usize,
    upper: usize,
    rising: bool,
    after: f64,
) -> Result<f64> {
    ensure!(
        lower != upper,
        "slew levels must differ, both are level {lower}"
    );
    let (opening, closing) = if rising {
        (lower, upper)
    } else {
        (upper, lower)
    };

    let mut start = None;
    for crossing in output
        .iter()
        .filter(|c| c.rising == rising && c.time >= after)
    {
        if crossing.level == opening {
            start = Some(crossing.time);
        } else if crossing.level == closing {
            if let Some(start) = start {
                return Ok(crossing.time - start);
            }
        }
    }
    bail!(
        "output has no complete {} edge from level {opening} to level {closing} at or after {after:e} s",
        edge(rising)
    )
}

fn edge(rising: bool) -> &'static str {
    if rising {
        "rising"
    } else {
        "falling"
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const LEVELS: [f64; 3] = [0.2 * VDD, 0.5 * VDD, 0.8 * VDD];

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-24
    }

    // input rising 0 -> VDD from 1 ns to 1.1 ns
    fn input_edge() -> Vec<Crossing> {
        crossings(&[0.0, 1e-9, 1.1e-9, 2e-9], &[0.0, 0.0, VDD, VDD], &LEVELS)
    }

    #[test]
    fn crossings_of_several_levels_both_ways() {
        let times = [0.0, 1.0, 2.0, 3.0, 4.0];
        let values = [0.0, 1.8, 1.8, 0.0, 0.0];
        let found = crossings(&times, &values, &LEVELS);

        let expected = [
            (0.2, 0, true),
            (0.5, 1, true),
            (0.8, 2, true),
            (2.2, 2, false),
            (2.5, 1, false),
            (2.8, 0, false),
        ];
        assert_eq!(found.len(), expected.len());
        for (crossing, &(time, level, rising)) in found.iter().zip(&expected) {
            assert!((crossing.time - time).abs() < 1e-12, "{crossing:?}");
            assert_eq!(crossing.level, level);
            assert_eq!(crossing.rising, rising);
        }
    }

    #[test]
    fn levels_given_out_of_order_still_come_out_in_time_order() {
        let found = crossings(&[0.0, 1.0], &[0.0, 1.8], &[1.44, 0.36, 0.9]);
        let levels: Vec<usize> = found.iter().map(|c| c.level).collect();
        assert_eq!(levels, [1, 2, 0]);
    }

    #[test]
    fn sample_on_a_level_counts_once() {
        // On the level counts as above: one rising crossing at the sample, none when leaving it upward.
        let found = crossings(&[0.0, 1.0, 2.0], &[0.0, 0.9, 1.8], &[0.9]);
        assert_eq!(
            found,
            [Crossing {
                time: 1.0,
                level: 0,
                rising: true
            }]
        );

        // falling through a sample on the level crosses as it leaves the sample
        let found = crossings(&[0.0, 1.0, 2.0], &[1.8, 0.9, 0.0], &[0.9]);
        assert_eq!(
            found,
            [Crossing {
                time: 1.0,
                level: 0,
                rising: false
            }]
        );

        // touching the level from below is a crossing up and one back down at the same sample
        let found = crossings(&[0.0, 1.0, 2.0], &[0.0, 0.9, 0.0], &[0.9]);
        assert_eq!(found.len(), 2);
        assert!(found[0].rising && !found[1].rising);
        assert_eq!((found[0].time, found[1].time), (1.0, 1.0));

        // resting on the level from below is a rising crossing only
        let found = crossings(&[0.0, 1.0, 2.0, 3.0], &[0.0, 0.9, 0.9, 0.9], &[0.9]);
        assert_eq!(found.len(), 1);
        assert!(found[0].rising);
    }

    #[test]
    fn window_interpolates_its_ends() {
        let times = [0.0, 1.0, 2.0, 3.0];
        let values = [0.0, 1.0, 1.0, 0.0];
        let result = window(&times, &values, 0.5, 2.5).unwrap();
        assert_eq!(result.min, 0.5);
        assert_eq!(result.max, 1.0);
        assert!((result.integral - 1.75).abs() < 1e-15);

        let inside = window(&times, &values, 1.25, 1.75).unwrap();
        assert_eq!((inside.min, inside.max), (1.0, 1.0));
        assert!((inside.integral - 0.5).abs() < 1e-15);
    }

    #[test]
    fn window_outside_the_samples_fails() {
        let times = [0.0, 1.0];
        let values = [0.0, 1.0];
        assert!(window(&times, &values, -0.1, 0.5).is_err());
        assert!(window(&times, &values, 0.5, 1.1).is_err());
        assert!(window(&times, &values, 0.8, 0.2).is_err());
        assert!(window(&[], &[], 0.0, 0.0).is_err());
    }

    #[test]
    fn first_after_and_last_before_include_the_bound() {
        let found = input_edge();
        let mid = first_after(&found, 1, true, 0.0).unwrap();
        assert!(close(mid, 1.05e-9));
        assert_eq!(first_after(&found, 1, true, mid), Some(mid));
        assert_eq!(first_after(&found, 1, true, mid + 1e-15), None);
        assert_eq!(last_before(&found, 1, true, mid), Some(mid));
        assert_eq!(last_before(&found, 1, true, mid - 1e-15), None);
        assert_eq!(first_after(&found, 1, false, 0.0), None);
    }

    #[test]
    fn output_ahead_of_the_input_gives_a_negative_delay() {
        // output falls 1.8 -> 0 between 1.02 ns and 1.04 ns, so its 50% point is 1.03 ns
        let input = input_edge();
        let output = crossings(
            &[0.0, 1.02e-9, 1.04e-9, 2e-9],
            &[VDD, VDD, 0.0, 0.0],
            &LEVELS,
        );

        let measured = delay(&input, &output, 1, 1, true, false, 1e-9).unwrap();
        assert!(close(measured, 1.03e-9 - 1.05e-9), "{measured:e}");
        assert!(measured < 0.0);
    }

    #[test]
    fn delay_ignores_output_edges_before_the_ramp() {
        // glitch at 0.5 ns, real edge at 1.2..1.3 ns
        let input = input_edge();
        let output = crossings(
            &[0.0, 0.4e-9, 0.5e-9, 0.6e-9, 1.2e-9, 1.3e-9, 2e-9],
            &[VDD, VDD, 0.0, VDD, VDD, 0.0, 0.0],
            &LEVELS,
        );
        let measured = delay(&input, &output, 1, 1, true, false, 1e-9).unwrap();
        assert!(close(measured, 1.25e-9 - 1.05e-9), "{measured:e}");
    }

    #[test]
    fn output_that_never_crosses_fails() {
        let input = input_edge();
        let output = crossings(&[0.0, 2e-9], &[VDD, VDD], &LEVELS);
        let error = delay(&input, &output, 1, 1, true, false, 1e-9).unwrap_err();
        let message = error.to_string();
        assert!(
            message.contains("output") && message.contains("falling"),
            "{message}"
        );

        let error = slew(&output, 0, 2, false, 1e-9).unwrap_err();
        assert!(error.to_string().contains("falling"));
    }

    #[test]
    fn slew_takes_the_edge_after_the_bound() {
        let rising = input_edge();
        let measured = slew(&rising, 0, 2, true, 1e-9).unwrap();
        assert!(close(measured, 0.6 * 0.1e-9), "{measured:e}");
        assert!(slew(&rising, 0, 2, true, 1.03e-9).is_err());

        let falling = crossings(&[0.0, 1e-9, 1.2e-9, 2e-9], &[VDD, VDD, 0.0, 0.0], &LEVELS);
        let measured = slew(&falling, 0, 2, false, 0.0).unwrap();
        assert!(close(measured, 0.6 * 0.2e-9), "{measured:e}");
    }

    #[test]
    fn slew_starts_after_a_runt_glitch() {
        // runt to 0.5 VDD at 0.5 ns, then a full rise from 1.0 ns to 1.1 ns
        let found = crossings(
            &[0.0, 0.4e-9, 0.5e-9, 0.6e-9, 1.0e-9, 1.1e-9, 2e-9],
            &[0.0, 0.0, 0.5 * VDD, 0.0, 0.0, VDD, VDD],
            &LEVELS,
        );
        let measured = slew(&found, 0, 2, true, 0.0).unwrap();
        assert!(close(measured, 0.6 * 0.1e-9), "{measured:e}");
    }
}
