use anyhow::{ensure, Context, Result};

use crate::spice::job::WindowResult;

// Every limit carries an allowance of one part in 1e9 of its scale. A figure exactly on a
// limit then passes whichever way the product of limit and fraction rounds.
const ROUNDING: f64 = 1e-9;

// PUSHOUT

/// Delay no later than the reference pushed out by `fraction` of its magnitude. For a
/// positive reference that is reference * (1 + fraction). A negative reference gets the
/// same absolute allowance, so -100 ps at 10% allows up to -90 ps, and a zero reference
/// allows no pushout at all.
pub fn within_pushout(delay: f64, reference: f64, fraction: f64) -> bool {
    let limit = reference + fraction * reference.abs();
    delay <= limit + ROUNDING * reference.abs()
}

/// Pushout of a delay against its reference, as a share of the reference's magnitude.
pub fn pushout(delay: f64, reference: f64) -> f64 {
    (delay - reference) / reference.abs()
}

// LEVELS

/// Output held within `fraction` of the swing of its starting rail over the window.
pub fn stands(window: &WindowResult, start_high: bool, vdd: f64, fraction: f64) -> bool {
    if start_high {
        near_high(window.min, vdd, fraction)
    } else {
        near_low(window.max, vdd, fraction)
    }
}

/// Largest move away from the starting rail over the window, as a share of the swing.
pub fn excursion(window: &WindowResult, start_high: bool, vdd: f64) -> f64 {
    if start_high {
        (vdd - window.min) / vdd
    } else {
        window.max / vdd
    }
}

/// Final value within `fraction` of the swing of the wanted rail.
pub fn reaches(last: f64, high: bool, vdd: f64, fraction: f64) -> bool {
    if high {
        near_high(last, vdd, fraction)
    } else {
        near_low(last, vdd, fraction)
    }
}

/// A pulse from low that rises to within `fraction` of the high rail inside the window
/// and ends within `fraction` of the low rail.
pub fn full_pulse(window: &WindowResult, last: f64, vdd: f64, fraction: f64) -> bool {
    near_high(window.max, vdd, fraction) && near_low(last, vdd, fraction)
}

fn near_high(value: f64, vdd: f64, fraction: f64) -> bool {
    value >= (1.0 - fraction) * vdd - ROUNDING * vdd
}

fn near_low(value: f64, vdd: f64, fraction: f64) -> bool {
    value <= fraction * vdd + ROUNDING * vdd
}

// SIDE STATES

/// Index, delay and slew of the side state with the largest delay, the first on a tie.
pub fn slowest(states: &[(f64, f64)]) -> Result<(usize, f64, f64)> {
    let mut chosen: Option<(usize, f64, f64)> = None;
    for (i, &(delay, slew)) in states.iter().enumerate() {
        ensure!(
            delay.is_finite() && slew.is_finite(),
            "side state {i} has a non-finite figure: delay {delay:e}, slew {slew:e}"
        );
        let slower = match chosen {
            Some((_, worst, _)) => delay > worst,
            None => true,
        };
        if slower {
            chosen = Some((i, delay, slew));
        }
    }
    chosen.context("no side states to compare")
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const TENTH: f64 = 0.10;

    fn flat(min: f64, max: f64) -> WindowResult {
        WindowResult {
            min,
            max,
            integral: 0.0,
        }
    }

    #[test]
    fn pushout_at_ten_percent() {
        assert!(within_pushout(110e-12, 100e-12, TENTH));
        assert!(!within_pushout(110.01e-12, 100e-12, TENTH));
        assert!(within_pushout(90e-12, 100e-12, TENTH));
        assert!(!within_pushout(f64::NAN, 100e-12, TENTH));
    }

    #[test]
    fn pushout_of_negative_and_zero_references() {
        // additive allowance of 10% of the magnitude
        assert!(within_pushout(-90e-12, -100e-12, TENTH));
        assert!(!within_pushout(-89.99e-12, -100e-12, TENTH));
        assert!(within_pushout(0.0, 0.0, TENTH));
        assert!(!within_pushout(1e-15, 0.0, TENTH));
    }

    #[test]
    fn stands_low_and_high_at_ten_percent() {
        assert!(stands(&flat(0.0, 0.18), false, VDD, TENTH));
        assert!(!stands(&flat(0.0, 0.1801), false, VDD, TENTH));

        assert!(stands(&flat(1.62, VDD), true, VDD, TENTH));
        assert!(!stands(&flat(1.6199, VDD), true, VDD, TENTH));
    }

    #[test]
    fn pushout_and_excursion_as_shares() {
        assert!((pushout(110e-12, 100e-12) - 0.10).abs() < 1e-12);
        assert!((pushout(-90e-12, -100e-12) - 0.10).abs() < 1e-12);
        assert!(pushout(95e-12, 100e-12) < 0.0);
        assert!((excursion(&flat(0.0, 0.36), false, VDD) - 0.2).abs() < 1e-12);
        assert!((excursion(&flat(1.44, VDD), true, VDD) - 0.2).abs() < 1e-12);
    }

    #[test]
    fn reaches_the_wanted_rail() {
        assert!(reaches(1.62, true, VDD, TENTH));
        assert!(!reaches(1.6199, true, VDD, TENTH));
        assert!(reaches(0.18, false, VDD, TENTH));
        assert!(!reaches(0.1801, false, VDD, TENTH));
        assert!(!reaches(f64::NAN, true, VDD, TENTH));
    }

    #[test]
    fn full_pulse_needs_both_the_peak_and_the_return() {
        assert!(full_pulse(&flat(0.0, 1.7), 0.01, VDD, TENTH));
        assert!(!full_pulse(&flat(0.0, 1.5), 0.01, VDD, TENTH));
        assert!(!full_pulse(&flat(0.0, 1.7), 0.5, VDD, TENTH));
    }

    #[test]
    fn slowest_state_regardless_of_order() {
        let forward = [(120e-12, 40e-12), (150e-12, 55e-12), (130e-12, 60e-12)];
        let mut backward = forward;
        backward.reverse();

        let (i, delay, slew) = slowest(&forward).unwrap();
        let (j, delay_back, slew_back) = slowest(&backward).unwrap();
        assert_eq!((forward[i].0, backward[j].0), (150e-12, 150e-12));
        assert_eq!((delay, slew), (delay_back, slew_back));
        assert_eq!((delay, slew), (150e-12, 55e-12));
    }

    #[test]
    fn slowest_tie_takes_the_first() {
        let states = [(100e-12, 30e-12), (100e-12, 50e-12)];
        assert_eq!(slowest(&states).unwrap(), (0, 100e-12, 30e-12));
    }

    #[test]
    fn slowest_rejects_empty_and_non_finite() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[(100e-12, 30e-12), (f64::NAN, 30e-12)]).is_err());
        assert!(slowest(&[(100e-12, f64::INFINITY)]).is_err());
    }
}
