use anyhow::{ensure, Result};

// EDGES AND PULSES

/// One full-swing linear edge from `from` to `to`, starting at `t0`.
pub fn ramp(t0: f64, from: f64, to: f64, full_ramp: f64) -> Vec<(f64, f64)> {
    vec![(t0, from), (t0 + full_ramp, to)]
}

/// A pulse from `base` toward `peak` whose width at 50% of the swing is `width`, with
/// edges of full-swing time `full_ramp`. A pulse narrower than the ramp keeps the ramp's
/// slope and is clipped to a triangle short of `peak`, which keeps its 50% width exact.
pub fn pulse(t0: f64, base: f64, peak: f64, full_ramp: f64, width: f64) -> Result<Vec<(f64, f64)>> {
    ensure!(
        [t0, base, peak, full_ramp, width].iter().all(|x| x.is_finite()),
        "pulse figures must be finite: t0 {t0:e}, base {base}, peak {peak}, ramp {full_ramp:e}, width {width:e}"
    );
    ensure!(
        full_ramp > 0.0,
        "pulse ramp must be positive, got {full_ramp:e} s"
    );
    ensure!(width > 0.0, "pulse width must be positive, got {width:e} s");
    ensure!(
        peak != base,
        "pulse has no swing, base and peak are both {base}"
    );

    let swing = peak - base;
    let top = t0 + full_ramp;
    let fall = t0 + width;
    let end = t0 + width + full_ramp;

    let points = if width < full_ramp {
        let apex_time = t0 + 0.5 * (full_ramp + width);
        let apex = base + swing * (0.5 + width / (2.0 * full_ramp));
        vec![(t0, base), (apex_time, apex), (end, base)]
    } else if fall > top {
        vec![(t0, base), (top, peak), (fall, peak), (end, base)]
    } else {
        vec![(t0, base), (top, peak), (end, base)]
    };
    check_increasing(&points)?;
    Ok(points)
}

// PWL TEXT

/// Time-value pairs for a PWL source, 13 significant digits each. At 10 ns that resolves
/// 1e-20 s, far below the 0.25 ps search step.
pub fn pwl_string(points: &[(f64, f64)]) -> String {
    points
        .iter()
        .map(|(t, v)| format!("{t:.12e} {v:.12e}"))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn check_increasing(points: &[(f64, f64)]) -> Result<()> {
    for (i, &(t, v)) in points.iter().enumerate() {
        ensure!(
            t.is_finite() && v.is_finite(),
            "PWL point {i} is not finite: ({t:e}, {v:e})"
        );
        if i > 0 {
            let before = points[i - 1].0;
            ensure!(
                t > before,
                "PWL time at index {i} ({t:e} s) does not increase past index {} ({before:e} s)",
                i - 1
            );
        }
    }
    Ok(())
}

pub fn concat(segments: Vec<Vec<(f64, f64)>>) -> Result<Vec<(f64, f64)>> {
    let points: Vec<(f64, f64)> = segments.into_iter().flatten().collect();
    ensure!(!points.is_empty(), "PWL has no points");
    check_increasing(&points)?;
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::crossing::crossings;

    const VDD: f64 = 1.8;
    const RAMP: f64 = 80e-12;

    fn width_at_half(points: &[(f64, f64)], base: f64, peak: f64) -> f64 {
        let times: Vec<f64> = points.iter().map(|p| p.0).collect();
        let values: Vec<f64> = points.iter().map(|p| p.1).collect();
        let found = crossings(&times, &values, &[0.5 * (base + peak)]);
        assert_eq!(found.len(), 2, "{found:?}");
        assert_ne!(found[0].rising, found[1].rising);
        found[1].time - found[0].time
    }

    #[test]
    fn pulse_widths_at_half_swing_are_exact() {
        for (base, peak) in [(0.0, VDD), (VDD, 0.0)] {
            for width in [0.5 * RAMP, RAMP, 2.0 * RAMP] {
                let points = pulse(0.0, base, peak, RAMP, width).unwrap();
                check_increasing(&points).unwrap();
                let measured = width_at_half(&points, base, peak);
                assert!(
                    ((measured - width) / width).abs() <= 1e-15,
                    "base {base}, width {width:e}: measured {measured:e}"
                );
            }
        }
    }

    #[test]
    fn pulse_widths_away_from_zero_are_exact_to_rounding() {
        // A time near 1 ns carries an ulp of 2e-25 s, 5e-15 of a 40 ps width, so the bound is a few ulps of the end time.
        for t0 in [1e-9, 3.7e-9, 10e-9] {
            for (base, peak) in [(0.0, VDD), (VDD, 0.0)] {
                for width in [0.5 * RAMP, RAMP, 2.0 * RAMP] {
                    let points = pulse(t0, base, peak, RAMP, width).unwrap();
                    check_increasing(&points).unwrap();
                    let measured = width_at_half(&points, base, peak);
                    let end = points[points.len() - 1].0;
                    assert!(
                        (measured - width).abs() <= 4.0 * f64::EPSILON * end,
                        "t0 {t0:e}, base {base}, width {width:e}: measured {measured:e}"
                    );
                }
            }
        }
    }

    #[test]
    fn pulse_shapes() {
        // trapezoid, single top point, clipped triangle
        assert_eq!(pulse(0.0, 0.0, VDD, RAMP, 2.0 * RAMP).unwrap().len(), 4);
        assert_eq!(
            pulse(0.0, 0.0, VDD, RAMP, RAMP).unwrap(),
            [(0.0, 0.0), (RAMP, VDD), (2.0 * RAMP, 0.0)]
        );

        let high = pulse(1e-9, 0.0, VDD, RAMP, 0.5 * RAMP).unwrap();
        assert_eq!(high.len(), 3);
        assert!((high[1].0 - (1e-9 + 0.75 * RAMP)).abs() < 1e-24);
        assert!((high[1].1 - 0.75 * VDD).abs() < 1e-15);
        assert_eq!(high[2].1, 0.0);

        let low = pulse(1e-9, VDD, 0.0, RAMP, 0.5 * RAMP).unwrap();
        assert!((low[1].1 - 0.25 * VDD).abs() < 1e-15);
        assert_eq!(low[2].1, VDD);
    }

    #[test]
    fn pulse_rejects_bad_figures() {
        assert!(pulse(0.0, 0.0, VDD, RAMP, 0.0).is_err());
        assert!(pulse(0.0, 0.0, VDD, RAMP, -1e-12).is_err());
        assert!(pulse(0.0, 0.0, VDD, 0.0, 1e-12).is_err());
        assert!(pulse(0.0, 0.0, VDD, RAMP, f64::NAN).is_err());
        assert!(pulse(f64::INFINITY, 0.0, VDD, RAMP, RAMP).is_err());
        assert!(pulse(0.0, VDD, VDD, RAMP, RAMP).is_err());
    }

    #[test]
    fn pwl_text_keeps_quarter_picosecond_steps() {
        let step = 0.25e-12;
        let points: Vec<(f64, f64)> = (0..400).map(|k| (10e-9 + k as f64 * step, 0.0)).collect();
        let text = pwl_string(&points);

        let fields: Vec<f64> = text
            .split(' ')
            .map(|field| field.parse().unwrap())
            .collect();
        assert_eq!(fields.len(), 2 * points.len());
        for (k, pair) in fields.chunks(2).enumerate() {
            let grid = ((pair[0] - 10e-9) / step).round();
            assert_eq!(grid, k as f64, "{}", pair[0]);
            assert!((pair[0] - points[k].0).abs() < 1e-21);
        }
    }

    #[test]
    fn pwl_string_format() {
        assert_eq!(
            pwl_string(&[(0.0, 0.0), (1e-9, 1.8)]),
            "0.000000000000e0 0.000000000000e0 1.000000000000e-9 1.800000000000e0"
        );
    }

    #[test]
    fn times_must_increase() {
        let error = check_increasing(&[(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.8)]).unwrap_err();
        let message = error.to_string();
        assert!(
            message.contains("index 2") && message.contains("index 1"),
            "{message}"
        );
        assert!(check_increasing(&[(0.0, 0.0), (1e-9, f64::NAN)]).is_err());

        let joined = concat(vec![vec![(0.0, 0.0)], ramp(1e-9, 0.0, VDD, RAMP)]).unwrap();
        assert_eq!(joined, [(0.0, 0.0), (1e-9, 0.0), (1e-9 + RAMP, VDD)]);
        assert!(concat(vec![ramp(1e-9, 0.0, VDD, RAMP), ramp(1e-9, VDD, 0.0, RAMP)]).is_err());
        assert!(concat(vec![]).is_err());
    }
}
