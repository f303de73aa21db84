use anyhow::{bail, ensure, Context, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SearchSpec {
    pub guess: f64,
    pub half_width: f64,
    pub resolution: f64,  // final bracket width, 0.25e-12 for constraints
    pub widenings: usize, // times an end may move out, each doubling its distance from the guess
    pub pass_above: bool, // larger values pass, as for setup, hold after the edge and pulse width
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SearchResult {
    pub value: f64,   // passing end of the final bracket
    pub failing: f64, // failing end of the final bracket
    pub runs: usize,
    pub widened: usize,
}

// BISECTION

/// Bracket the pass/fail boundary around the guess, widening where both ends agree, then
/// halve until the bracket is no wider than the resolution. A test error ends the search.
pub fn bisect(
    spec: &SearchSpec,
    mut test: impl FnMut(f64) -> Result<bool>,
) -> Result<SearchResult> {
    ensure!(
        spec.guess.is_finite(),
        "search guess {} is not finite",
        spec.guess
    );
    ensure!(
        spec.half_width.is_finite() && spec.half_width > 0.0,
        "search half width must be positive, got {:e}",
        spec.half_width
    );
    ensure!(
        spec.resolution.is_finite() && spec.resolution > 0.0,
        "search resolution must be positive, got {:e}",
        spec.resolution
    );

    // both ends first
    let outward = if spec.pass_above { 1.0 } else { -1.0 };
    let mut pass_end = spec.guess + outward * spec.half_width;
    let mut fail_end = spec.guess - outward * spec.half_width;
    let mut runs = 0;
    let mut pass_ok = run(&mut test, &mut runs, pass_end)?;
    let mut fail_ok = run(&mut test, &mut runs, fail_end)?;
    let first_pass_end = pass_end;
    let first_fail_end = fail_end;

    // widen until the ends disagree
    let mut widened = 0;
    loop {
        match (pass_ok, fail_ok) {
            (true, false) => break,
            (false, true) => bail!(
                "test is not monotonic over {}: {pass_end:e} should pass but fails and {fail_end:e} should fail but passes",
                span(pass_end, fail_end)
            ),
            _ => {}
        }
        if widened == spec.widenings {
            let (far_end, verdict) = if pass_ok {
                (first_pass_end, "pass")
            } else {
                (first_fail_end, "fail")
            };
            let near_end = if pass_ok { fail_end } else { pass_end };
            bail!(
                "bracket {} does not straddle the limit after {widened} widenings: both ends {verdict} ({far_end:e} and {near_end:e})",
                span(far_end, near_end)
            );
        }
        widened += 1;

        // The end that agreed with the other moves out, and its old place tightens the other side.
        if pass_ok {
            let reach = 2.0 * (spec.guess - fail_end).abs();
            pass_end = fail_end;
            fail_end = spec.guess - outward * reach;
            fail_ok = run(&mut test, &mut runs, fail_end)?;
        } else {
            let reach = 2.0 * (pass_end - spec.guess).abs();
            fail_end = pass_end;
            pass_end = spec.guess + outward * reach;
            pass_ok = run(&mut test, &mut runs, pass_end)?;
        }
    }

    // halve
    while (pass_end - fail_end).abs() > spec.resolution {
        let middle = 0.5 * (pass_end + fail_end);
        ensure!(
            middle != pass_end && middle != fail_end,
            "resolution {:e} is finer than the floating-point spacing near {middle:e}",
            spec.resolution
        );
        if run(&mut test, &mut runs, middle)? {
            pass_end = middle;
        } else {
            fail_end = middle;
        }
    }

    Ok(SearchResult {
        value: pass_end,
        failing: fail_end,
        runs,
        widened,
    })
}

fn run(test: &mut impl FnMut(f64) -> Result<bool>, runs: &mut usize, x: f64) -> Result<bool> {
    *runs += 1;
    test(x).with_context(|| format!("search test at {x:e} did not give a verdict"))
}

fn span(a: f64, b: f64) -> String {
    format!("[{:e}, {:e}]", a.min(b), a.max(b))
}

// WARM START

/// Value at `x` predicted from the neighbours already found along the row, linear through
/// the last two, or the last one alone.
pub fn row_guess(previous: &[(f64, f64)], x: f64) -> Option<f64> {
    let guess = match previous {
        [] => return None,
        [(_, only)] => *only,
        [.., (x1, _), (x2, v2)] if x2 == x1 => *v2,
        [.., (x1, v1), (x2, v2)] => v2 + (v2 - v1) / (x2 - x1) * (x - x2),
    };
    guess.is_finite().then_some(guess)
}

#[cfg(test)]
mod tests {
    use super::*;

    const RESOLUTION: f64 = 0.25e-12;

    fn spec(guess: f64, half_width: f64, pass_above: bool) -> SearchSpec {
        SearchSpec {
            guess,
            half_width,
            resolution: RESOLUTION,
            widenings: 6,
            pass_above,
        }
    }

    fn check_final_bracket(result: &SearchResult) {
        let width = (result.value - result.failing).abs();
        assert!(width <= RESOLUTION, "final width {width:e}");
        assert!(
            2.0 * width > RESOLUTION,
            "final width {width:e} was already narrow one halving before"
        );
    }

    #[test]
    fn step_above_threshold() {
        let threshold = 123.456e-12;
        let result = bisect(&spec(100e-12, 50e-12, true), |x| Ok(x >= threshold)).unwrap();
        assert!(result.value >= threshold);
        assert!(result.value - threshold <= RESOLUTION);
        assert!(result.failing < threshold);
        assert_eq!(result.widened, 0);
        check_final_bracket(&result);
    }

    #[test]
    fn step_below_threshold() {
        let threshold = -37.3e-12;
        let result = bisect(&spec(0.0, 50e-12, false), |x| Ok(x <= threshold)).unwrap();
        assert!(result.value <= threshold);
        assert!(threshold - result.value <= RESOLUTION);
        assert!(result.failing > threshold);
        check_final_bracket(&result);
    }

    #[test]
    fn resolution_limit_is_honoured_exactly() {
        // Powers of two times the resolution keep every midpoint exact.
        // Bracket [0, 8R] ends exactly R wide after three halvings.
        let exact = spec(4.0 * RESOLUTION, 4.0 * RESOLUTION, true);
        let threshold = RESOLUTION * (1.0 + 1e-6);
        let result = bisect(&exact, |x| Ok(x >= threshold)).unwrap();
        assert_eq!(result.value, 2.0 * RESOLUTION);
        assert_eq!(result.failing, RESOLUTION);
        assert_eq!(result.runs, 2 + 3);
        check_final_bracket(&result);

        // threshold on a midpoint passes there
        let result = bisect(&exact, |x| Ok(x >= RESOLUTION)).unwrap();
        assert_eq!(result.value, RESOLUTION);
        assert_eq!(result.failing, 0.0);

        // a hair wider needs a fourth halving
        let wider = spec(0.0, 4.0 * RESOLUTION * (1.0 + 1e-9), true);
        let result = bisect(&wider, |x| Ok(x >= 0.1 * RESOLUTION)).unwrap();
        assert_eq!(result.runs, 2 + 4);
        check_final_bracket(&result);
    }

    #[test]
    fn widening_limit() {
        // Ends at +-1 ps move out to 2 ps, 4 ps, 8 ps.
        let mut narrow = spec(0.0, 1e-12, true);
        narrow.widenings = 2;

        let result = bisect(&narrow, |x| Ok(x >= 3.5e-12)).unwrap();
        assert_eq!(result.widened, 2);
        assert!(result.value >= 3.5e-12 && result.value - 3.5e-12 <= RESOLUTION);

        let error = bisect(&narrow, |x| Ok(x >= 5e-12)).unwrap_err();
        let message = error.to_string();
        assert!(
            message.contains("both ends fail") && message.contains("2 widenings"),
            "{message}"
        );

        let mut low = spec(0.0, 1e-12, false);
        low.widenings = 2;
        let result = bisect(&low, |x| Ok(x <= 3.5e-12)).unwrap();
        assert_eq!(result.widened, 2);
        assert!(result.value <= 3.5e-12 && 3.5e-12 - result.value <= RESOLUTION);
        let error = bisect(&low, |x| Ok(x <= 5e-12)).unwrap_err();
        assert!(error.to_string().contains("both ends pass"), "{error}");
    }

    #[test]
    fn bracket_that_never_straddles_fails() {
        let error = bisect(&spec(0.0, 10e-12, true), |_| Ok(true)).unwrap_err();
        assert!(error.to_string().contains("both ends pass"), "{error}");
        assert!(bisect(&spec(0.0, 10e-12, true), |_| Ok(false)).is_err());
    }

    #[test]
    fn reversed_bracket_fails() {
        let error = bisect(&spec(0.0, 10e-12, true), |x| Ok(x < 1e-12)).unwrap_err();
        assert!(error.to_string().contains("not monotonic"), "{error}");
    }

    #[test]
    fn test_error_propagates() {
        let mut calls = 0;
        let result = bisect(&spec(0.0, 10e-12, true), |x| {
            calls += 1;
            if calls == 3 {
                anyhow::bail!("transient did not converge");
            }
            Ok(x >= 1e-12)
        });
        let error = result.unwrap_err();
        assert!(
            format!("{error:#}").contains("transient did not converge"),
            "{error:#}"
        );
        assert_eq!(calls, 3);
    }

    #[test]
    fn runs_count_every_evaluation() {
        let mut calls = 0;
        let result = bisect(&spec(0.0, 1e-12, true), |x| {
            calls += 1;
            Ok(x >= 3e-12)
        })
        .unwrap();
        assert_eq!(result.runs, calls);
    }

    #[test]
    fn row_guesses() {
        assert_eq!(row_guess(&[], 1.0), None);
        assert_eq!(row_guess(&[(1.0, 5.0)], 3.0), Some(5.0));
        assert_eq!(row_guess(&[(1.0, 5.0), (2.0, 7.0)], 4.0), Some(11.0));
        assert_eq!(
            row_guess(&[(0.0, 100.0), (1.0, 5.0), (2.0, 7.0)], 4.0),
            Some(11.0)
        );
        assert_eq!(row_guess(&[(2.0, 5.0), (2.0, 7.0)], 4.0), Some(7.0));
    }
}
