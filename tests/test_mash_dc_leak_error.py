# ----------------------------------------------------------------------------
# test_mash_dc_leak_error.py  standard error of the E1 leak regression
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mash_dc  # noqa: E402
from model import mash  # noqa: E402
from model.measure import combine, e1_leak  # noqa: E402

INPUT = 0.2113


def test_a_known_line_with_known_noise():
    generator = np.random.default_rng(3)
    x = np.column_stack([np.linspace(-1, 1, 401), generator.normal(size=401)])
    response = x @ [0.5, -2.0] + generator.normal(scale=0.1, size=401)
    coefficients, errors = mash_dc.coefficient_standard_error(response, x)
    assert coefficients == pytest.approx([0.5, -2.0], abs=0.03)
    # sigma / sqrt(sum x^2) for nearly orthogonal terms
    assert errors[0] == pytest.approx(0.1 / np.sqrt(x[:, 0] @ x[:, 0]), rel=0.15)
    assert errors[1] == pytest.approx(0.1 / np.sqrt(x[:, 1] @ x[:, 1]), rel=0.15)


def test_an_exact_fit_has_no_error():
    x = np.column_stack([np.arange(10.0), np.arange(10.0) ** 2])
    _, errors = mash_dc.coefficient_standard_error(x @ [1.0, 2.0], x)
    assert np.all(errors < 1e-9)


@pytest.mark.parametrize("case", ["dependent", "short", "nan", "shape"])
def test_a_regression_that_cannot_be_made_fails(case):
    x = np.column_stack([np.arange(5.0), np.arange(5.0) ** 2])
    response = np.arange(5.0)
    if case == "dependent":
        x = np.column_stack([np.arange(5.0), 2 * np.arange(5.0)])
    elif case == "short":
        x, response = x[:2], response[:2]
    elif case == "nan":
        response = np.array([0.0, 1.0, np.nan, 3.0, 4.0])
    else:
        response = response[:4]
    with pytest.raises(ValueError):
        mash_dc.coefficient_standard_error(response, x)


def leak_run(seed, cycles, gain_error=0.03, sigma=2e-3):
    """Equation model with an E1 gain error and input noise that the fit
    does not know of."""
    noise = np.random.default_rng(seed).normal(scale=sigma, size=cycles)
    run = mash.simulate(INPUT * np.ones(cycles), noise=noise, e1_gain_error=gain_error)
    y = combine(run["y1"], run["y2"])
    leak = e1_leak(run["v1"], run["y1"], run["y2"], u=INPUT, v2=run["v2"], y=y)
    error = mash_dc.e1_leak_standard_error(run["v1"], run["y1"], run["y2"], INPUT,
                                           run["v2"], y)
    return leak, error


def test_the_leak_error_matches_the_spread_over_seeds():
    leaks, errors = zip(*(leak_run(seed, 400) for seed in range(40)))
    spread = np.std(leaks, ddof=1)
    assert np.mean(leaks) == pytest.approx(0.03, abs=3 * spread)
    # a factor of 2 either way would be a wrong formula
    assert 0.7 < np.mean(errors) / spread < 1.4


def test_the_leak_error_falls_with_the_square_root_of_the_record():
    long = np.mean([leak_run(seed, 400)[1] for seed in range(10)])
    short = np.mean([leak_run(seed, 100)[1] for seed in range(10)])
    assert short / long == pytest.approx(2.0, rel=0.25)


def test_the_leak_error_needs_matching_lengths():
    run = mash.simulate(INPUT * np.ones(50))
    y = combine(run["y1"], run["y2"])
    with pytest.raises(ValueError):
        mash_dc.e1_leak_standard_error(run["v1"], run["y1"], run["y2"], INPUT,
                                       run["v2"][:-1], y)
