# ----------------------------------------------------------------------------
# test_pole_fit.py  pole error of each swing end against a zero hold
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import pole_error, pole_error_fit
from test_pole_post import figure, integrator_record, run_post


def hold(level, cycles, eps, offset, noise=0.0, seed=0):
    """Output of an integrator held at a level, once per cycle."""
    rng = np.random.default_rng(seed)
    values = [level]
    for _ in range(cycles - 1):
        values.append(values[-1] + offset - eps * values[-1] + noise * rng.standard_normal())
    return np.array(values)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("leaky, quiet", [(0, 1), (1, 0)])
def test_one_sided_leak_is_read_at_its_end(leaky, quiet):
    eps = [0.0, 0.0]
    eps[leaky] = 3.9e-4
    levels = (0.3, -0.3)
    ends = [hold(levels[k], 8, eps[k], 20e-6) for k in range(2)]
    fit = pole_error_fit(ends, zero=hold(0.0, 8, 0.0, 20e-6))
    assert fit["eps_each"][leaky] == pytest.approx(3.9e-4, rel=1e-3)
    assert abs(fit["eps_each"][quiet]) < 1e-7
    assert fit["eps"] == pytest.approx(3.9e-4, rel=1e-3)
    assert fit["offsets"][0] == pytest.approx(20e-6, rel=1e-3)


def test_shared_offset_halves_a_one_sided_leak():
    ends = [hold(0.3, 12, 3.9e-4, 20e-6), hold(-0.3, 12, 0.0, 20e-6)]
    assert pole_error(ends, shared_offset=True) == pytest.approx(1.95e-4, rel=2e-2)
    assert pole_error(ends, zero=hold(0.0, 8, 0.0, 20e-6)) == pytest.approx(3.9e-4, rel=1e-3)


@pytest.mark.parametrize("shifted", [0, 1])
def test_offset_of_one_end_stays_out_of_the_other(shifted):
    # A true 2.5e-4 at both ends, and 15 uV more offset per cycle in one
    # hold, which the shared-offset fit read as 2.25e-4 at both ends.
    offsets = [20e-6, 20e-6]
    offsets[shifted] += 15e-6
    levels = (0.3, -0.3)
    ends = [hold(levels[k], 8, 2.5e-4, offsets[k]) for k in range(2)]
    fit = pole_error_fit(ends, zero=hold(0.0, 8, 0.0, 20e-6))
    other = 1 - shifted
    assert fit["eps_each"][other] == pytest.approx(2.5e-4, rel=1e-3)
    # at the shifted end the extra step is a level-dependent error, which the
    # fit charges to that end: -15 uV at +0.3 V or +15 uV at -0.3 V
    expected = 2.5e-4 - 15e-6 / levels[shifted]
    assert fit["eps_each"][shifted] == pytest.approx(expected, rel=1e-3)
    assert pole_error(ends, shared_offset=True) != pytest.approx(2.5e-4, rel=0.05)


@pytest.mark.parametrize("eps", [2e-4, -2e-4])
def test_sign_of_the_pole_error(eps):
    ends = [hold(0.3, 8, eps, 5e-6), hold(-0.3, 8, eps / 2, 5e-6)]
    fit = pole_error_fit(ends, zero=hold(0.0, 8, 0.0, 5e-6))
    assert fit["eps_each"] == pytest.approx([eps, eps / 2], rel=1e-3)
    assert fit["eps"] == pytest.approx(eps, rel=1e-3)


@pytest.mark.parametrize("high, low", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_factor_of_two_between_the_ends(high, low):
    ends = [hold(0.3, 8, high, -10e-6), hold(-0.3, 8, low, -10e-6)]
    fit = pole_error_fit(ends, zero=hold(0.0, 8, 0.0, -10e-6))
    assert fit["eps_each"] == pytest.approx([high, low], rel=1e-3)
    assert fit["eps"] == pytest.approx(2e-4, rel=1e-3)


def test_standard_error_follows_the_noise():
    noise = 2e-6
    ends = [hold(0.3, 40, 1e-4, 0.0, noise, 1), hold(-0.3, 40, 1e-4, 0.0, noise, 2)]
    fit = pole_error_fit(ends, zero=hold(0.0, 40, 0.0, 0.0, noise, 3))
    # sqrt(1/39 + 1/39) steps of 2 uV at 0.3 V
    expected = noise * np.sqrt(2 / 39) / 0.3
    for stderr in fit["eps_stderr_each"]:
        assert stderr == pytest.approx(expected, rel=0.3)
    assert fit["eps_each"] == pytest.approx([1e-4, 1e-4], abs=4 * expected)


def test_fit_rejects_a_bad_record():
    end = hold(0.3, 8, 1e-4, 0.0)
    with pytest.raises(ValueError, match="at least 3"):
        pole_error_fit([end, hold(-0.3, 2, 1e-4, 0.0)], zero=hold(0.0, 8, 0.0, 0.0))
    with pytest.raises(ValueError, match="standard error"):
        pole_error_fit([hold(0.3, 3, 1e-4, 0.0)], zero=hold(0.0, 3, 0.0, 0.0))
    with pytest.raises(ValueError, match="from zero"):
        pole_error_fit([end, hold(0.01, 8, 1e-4, 0.0)], zero=hold(0.0, 8, 0.0, 0.0))
    with pytest.raises(ValueError, match="zero hold"):
        pole_error_fit([end], zero=hold(0.1, 8, 0.0, 0.0))
    broken = end.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pole_error_fit([broken], zero=hold(0.0, 8, 0.0, 0.0))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["pole1", "pole2"])
@pytest.mark.parametrize("leaks", [(3.9e-4, 0.0), (0.0, 3.9e-4)])
def test_post_reads_a_one_sided_leak_at_its_end(tmp_path, bench, leaks):
    integrator_record(tmp_path, leaks, bench)
    result = run_post(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pole_error") == pytest.approx(3.9e-4, rel=0.01)
    assert figure(result.stdout, "pole_error_high") == pytest.approx(leaks[0], abs=4e-6)
    assert figure(result.stdout, "pole_error_low") == pytest.approx(leaks[1], abs=4e-6)


def test_post_passes_both_ends_inside_the_limit(tmp_path):
    integrator_record(tmp_path, (1e-4, 5e-5))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pole_error") == pytest.approx(1e-4, rel=0.01)
    assert figure(result.stdout, "pole_error_signed") == pytest.approx(1e-4, rel=0.01)
    assert figure(result.stdout, "pole_error_low") == pytest.approx(5e-5, rel=0.02)


@pytest.mark.parametrize("bench", ["pole1", "pole2"])
def test_post_fails_on_a_noisy_short_record(tmp_path, bench):
    # 30 uV per cycle over these holds gives a standard error near 7e-5
    integrator_record(tmp_path, 1e-4, bench, noise=30e-6)
    result = run_post(tmp_path, bench)
    assert result.returncode != 0
    assert figure(result.stdout, "pole_fit_stderr") > 2e-5
    assert "standard error" in result.stderr


def test_post_fails_on_a_garbled_record(tmp_path):
    integrator_record(tmp_path, 1e-5)
    lines = (tmp_path / "pole.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "pole.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pole.txt" in result.stderr


def test_post_fails_without_a_record(tmp_path):
    result = run_post(tmp_path, "pole2")
    assert result.returncode != 0
    assert "pole.txt" in result.stderr
