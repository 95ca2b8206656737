# ----------------------------------------------------------------------------
# test_mash_model.py  1-1 MASH model against known answers
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest
from scipy.integrate import quad

from model.mash import (G1, G2, IDEAL_STAGE1, IDEAL_STAGE2, OSR, VREF, Integrator, combine,
                        combiner, dbfs, input_noise, integrator_from_dict, integrator_to_dict,
                        registered_pairs, simulate, sndr, stage1_replay, tone_bin)
from model.measure import sndr_db

SIZE = 2 ** 16
BAND_BINS = SIZE // (2 * OSR)


def tone(level_dbfs, size=SIZE, phase=0.0):
    """size + 1 input samples, as model.mash.sndr feeds the modulator."""
    cycles = tone_bin(size)
    return dbfs(level_dbfs) * np.sin(2 * np.pi * cycles * np.arange(size + 1) / size + phase)


def band_power(samples, band_bins):
    """Power (V^2) in bins 1..band_bins, periodic Hann, one-sided."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(samples.size + 1)[:-1]
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    return 2 * power[1:band_bins + 1].sum() / (samples.size * np.sum(window ** 2))


def shaped_share(osr):
    """(1/pi) * integral over 0..pi/osr of |1 - exp(-jw)|^4."""
    return quad(lambda w: (2 * np.sin(w / 2)) ** 4, 0, np.pi / osr)[0] / np.pi


def db(ratio):
    return 10 * np.log10(ratio)


# ----------------------------------------------------------------------------
# Band power
# ----------------------------------------------------------------------------

def test_band_power_reads_shaped_white_noise():
    generator = np.random.default_rng(7)
    size = 2 ** 20
    white = generator.uniform(-VREF, VREF, size + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    expected = white.var() * shaped_share(OSR)
    assert abs(db(band_power(shaped, size // (2 * OSR)) / expected)) < 0.5
    assert expected == pytest.approx(white.var() * np.pi ** 4 / (5 * OSR ** 5), rel=1e-3)


def test_band_power_reads_a_sine():
    size = 2 ** 12
    sine = 0.2 * np.sin(2 * np.pi * 5 * np.arange(size) / size)
    assert band_power(sine, 16) == pytest.approx(0.02, rel=1e-9)


# ----------------------------------------------------------------------------
# Second-stage error
# ----------------------------------------------------------------------------

def test_output_is_input_minus_shaped_second_stage_error():
    u = tone(-6, 2 ** 12)
    record = simulate(u)
    e2 = record["e2"]
    residual = VREF * record["y"] - u[:-1]
    shaped = e2[2:] - 2 * e2[1:-1] + e2[:-2]
    assert np.max(np.abs(residual[1:] + shaped)) < 1e-12
    assert np.max(np.abs(residual[1:] - shaped)) > 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: without dither the 1-bit second "
                   "stage is tonal and its shaped error reads about 0.9 dB above the "
                   "closed form over four records at -6 dBFS")
def test_undithered_second_stage_error_within_half_a_db_of_closed_form():
    # epsilon = 0 and no noise, four phases of the -6 dBFS tone pooled
    measured, expected = 0.0, 0.0
    for k in range(4):
        u = tone(-6, phase=np.pi * k / 2)
        record = simulate(u)
        measured += band_power(VREF * record["y"] - u[:-1], BAND_BINS)
        expected += record["e2"].var() * shaped_share(OSR)
    assert abs(db(measured / expected)) < 0.5


def test_second_stage_error_in_band_power_matches_closed_form():
    # One 2^16 record scatters by about 0.8 dB rms, because the band edge
    # carries most of the shaped power and the 1-bit second stage is tonal,
    # so four records are pooled. The input noise only dithers: the residual
    # is taken against the input with that noise.
    measured, expected = 0.0, 0.0
    for seed in range(1, 5):
        u = tone(-6)
        noise = input_noise(1.2e-5, SIZE + 1, seed)
        record = simulate(u, noise=noise)
        residual = VREF * record["y"] - (u + noise)[:-1]
        measured += band_power(residual, BAND_BINS)
        expected += record["e2"].var() * shaped_share(OSR)
    assert abs(db(measured / expected)) < 1.0
    assert record["e2"].var() == pytest.approx(VREF ** 2 / 3, rel=0.02)


# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------

def test_input_noise_has_the_given_in_band_rms():
    rms = 5e-5
    noise = input_noise(rms, 2 ** 20, seed=3)
    assert noise.var() == pytest.approx(rms ** 2 * OSR, rel=0.01)
    assert abs(db(band_power(noise, 2 ** 20 // (2 * OSR)) / rms ** 2)) < 0.5


def test_input_noise_reaches_the_output_unshaped():
    rms = 5e-5
    noise = input_noise(rms, SIZE + 1, seed=1)
    quiet = simulate(np.zeros(SIZE + 1))
    noisy = simulate(np.zeros(SIZE + 1), noise=noise)
    added = band_power(VREF * noisy["y"], BAND_BINS) - band_power(VREF * quiet["y"], BAND_BINS)
    assert abs(db(added / band_power(noise[:-1], BAND_BINS))) < 0.5


def test_input_noise_rejects_a_negative_rms():
    with pytest.raises(ValueError):
        input_noise(-1e-6, 16, seed=1)
    with pytest.raises(ValueError):
        input_noise(float("nan"), 16, seed=1)


def test_noise_of_another_shape_is_refused():
    with pytest.raises(ValueError):
        simulate(np.zeros(64), noise=np.zeros(63))


# ----------------------------------------------------------------------------
# Pole error of the first stage
# ----------------------------------------------------------------------------

def test_first_stage_pole_error_leaks_e1_by_the_predicted_amount():
    # v1[n+1]/g1 = (1 - eps) v1[n]/g1 + u[n] - vref y1[n] gives
    # vref y[n] = u[n-1] - eps v1[n-1]/g1 - (1 - z^-1)^2 E2[n], and with
    # v1[n-1]/g1 = u[n-2] - E1[n-2] the leak is eps E1[n-2], unshaped.
    eps = 1e-2
    cycles = tone_bin(SIZE)
    u = tone(-6)
    ideal = sndr_db(VREF * simulate(u)["y"], cycles, BAND_BINS)
    record = simulate(u, Integrator(G1, pole_error=eps))
    leaky = sndr_db(VREF * record["y"], cycles, BAND_BINS)

    leak_only = u[:-1] + eps * np.concatenate(([0.0], record["e1"][:-2]))
    leak = sndr_db(leak_only, cycles, BAND_BINS)
    predicted = -10 * np.log10(10 ** (-ideal / 10) + 10 ** (-leak / 10))

    assert abs((ideal - leaky) - (ideal - predicted)) < 1.0
    assert leaky < 78
    assert ideal - leaky > 20


def test_sndr_follows_the_square_of_the_pole_error():
    low = sndr(dbfs(-6), Integrator(G1, pole_error=5e-3), size=2 ** 14)
    high = sndr(dbfs(-6), Integrator(G1, pole_error=1e-2), size=2 ** 14)
    assert low - high == pytest.approx(6.0, abs=1.0)


# ----------------------------------------------------------------------------
# Combiner
# ----------------------------------------------------------------------------

def test_combine_known_codes():
    y1 = [1, -1, 1, 1]
    y2 = [1, 1, -1, 1]
    assert list(combine(y1, y2)) == [-1, 3, -1]


def test_combiner_on_registered_pairs_equals_combine():
    record = simulate(tone(-2, 2 ** 12))
    y1, y2 = record["y1"], record["y2"]
    codes = combiner(*registered_pairs(y1, y2))
    assert np.array_equal(codes, combine(y1, y2)[:-1])
    assert set(np.unique(codes)) == {-3, -1, 1, 3}


def test_registered_pairs_hold_y1_with_the_previous_y2():
    y1r, y2r = registered_pairs([1, -1, 1, -1], [1, 1, -1, -1])
    assert list(y1r) == [-1, 1, -1]
    assert list(y2r) == [1, 1, -1]


@pytest.mark.parametrize("function", [combine, combiner, registered_pairs])
def test_combiner_rejects_garbled_bits(function):
    with pytest.raises(ValueError):
        function([1, 0, -1, 1], [1, 1, -1, 1])
    with pytest.raises(ValueError):
        function([1, -1, 1, 1], [1, 1, -1])
    with pytest.raises(ValueError):
        function([1, -1, 2, 1], [1, 1, -1, 1])


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

def test_gain_error_scales_the_first_step():
    for error in (1e-2, -1e-2):
        step = Integrator(G1, gain_error=error).update(0.0, 0.3)
        assert step / IDEAL_STAGE1.update(0.0, 0.3) == pytest.approx(1 + error, rel=1e-12)


def test_settling_error_scales_a_step():
    start = 0.1
    stage = Integrator(G1, settling=1e-3)
    change = stage.update(start, -0.2) - start
    assert change / (IDEAL_STAGE1.update(start, -0.2) - start) == pytest.approx(0.999, rel=1e-12)


def test_pole_error_pulls_the_state_toward_zero():
    assert Integrator(G2, pole_error=1e-2).update(0.2, 0.0) == pytest.approx(0.198, rel=1e-12)
    assert Integrator(G2, pole_error=1e-2).update(-0.2, 0.0) == pytest.approx(-0.198, rel=1e-12)


@pytest.mark.parametrize("errors", [(1e-5, 5e-5), (5e-5, 1e-5)])
def test_level_table_interpolates_over_the_magnitude(errors):
    stage = Integrator(G1, pole_error=1.0, levels=(0.0, 0.2), pole_errors=errors)
    middle = 0.75 * errors[0] + 0.25 * errors[1]
    assert stage.epsilon(0.05) == pytest.approx(middle, rel=1e-12)
    assert stage.epsilon(-0.05) == pytest.approx(middle, rel=1e-12)
    assert stage.epsilon(0.5) == pytest.approx(errors[1], rel=1e-12)
    assert stage.update(0.05, 0.0) == pytest.approx(0.05 * (1 - middle), rel=1e-12)


def test_integrator_round_trips_through_json():
    stage = Integrator(G1, pole_error=3e-5, gain_error=-1e-3, settling=1e-5,
                       levels=(0.0, 0.1, 0.3), pole_errors=(2e-5, 3e-5, 8e-5))
    assert integrator_from_dict(json.loads(json.dumps(integrator_to_dict(stage)))) == stage
    assert integrator_from_dict(integrator_to_dict(IDEAL_STAGE2)) == IDEAL_STAGE2


@pytest.mark.parametrize("values", [
    {"g": G1, "pole_eror": 1e-5},
    {"pole_error": 1e-5},
    {"g": G1, "levels": [0.0, 0.2], "pole_errors": [1e-5]},
])
def test_integrator_from_dict_rejects_garbled_parameters(values):
    with pytest.raises(ValueError):
        integrator_from_dict(values)


# ----------------------------------------------------------------------------
# Replay of the first stage
# ----------------------------------------------------------------------------

def test_replay_on_the_own_decisions_reproduces_v1():
    stage1 = Integrator(G1, pole_error=3e-5, gain_error=-1e-3, settling=1e-5,
                        levels=(0.0, 0.3), pole_errors=(2e-5, 6e-5))
    stage2 = Integrator(G2, pole_error=3e-5)
    u = tone(-6, 2 ** 12)
    noise = input_noise(1.2e-5, u.size, seed=5)
    record = simulate(u, stage1, stage2, noise=noise, v1_start=0.01)

    replay = stage1_replay(u + noise, record["y1"], 0.01, stage1)
    assert np.array_equal(replay, record["v1"])

    shifted = stage1_replay(u + noise, np.roll(record["y1"], 1), 0.01, stage1)
    assert np.max(np.abs(shifted - record["v1"])) > 0.05


def test_replay_rejects_garbled_input():
    with pytest.raises(ValueError):
        stage1_replay(np.zeros(8), [1, -1] * 3, 0.0)
    with pytest.raises(ValueError):
        stage1_replay(np.zeros(6), [1, -1, 0, 1, -1, 1], 0.0)
