# ----------------------------------------------------------------------------
# test_measure.py  tests of the bench measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import measure
from model.mash import simulate
from model.measure import (coherent_tone, combine, converged, e1_leak,
                           in_band_noise, integrated_power, loop_gain_from_middlebrook,
                           phase_margin, pole_error, pole_error_fit,
                           sample_at, settling_error_pct, sndr_db, sndr_figures,
                           supply_power_mw)

BOLTZMANN = 1.380649e-23
HOT       = 358.15
VREF      = 0.5
U_HELD    = 0.2113


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_sample_at_edge():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.0, 1.0, 1.0]
    assert np.allclose(sample_at(t, v, [0.5, 1.5, 1.9, 3.0]), [0.0, 0.5, 0.9, 1.0])
    assert sample_at(t, v, 2.5) == 1.0


def test_sample_at_rejects_bad_input():
    with pytest.raises(ValueError, match="outside"):
        sample_at([0, 1, 2], [0, 1, 2], [1.0, 2.1])
    with pytest.raises(ValueError, match="outside"):
        sample_at([0, 1, 2], [0, 1, 2], -0.1)
    with pytest.raises(ValueError):
        sample_at([0, 1, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        sample_at([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        sample_at([0, 1, 2], [0, np.nan, 2], 0.5)


def test_settling_error():
    assert settling_error_pct(0.2001, 0.2, -0.1) == pytest.approx(0.1 / 3)
    assert settling_error_pct(0.1999, 0.2, 0.4) == pytest.approx(0.05)
    assert settling_error_pct(0.2, 0.2001, -0.1) != pytest.approx(0.1 / 3, rel=1e-6)
    with pytest.raises(ValueError, match="1 mV"):
        settling_error_pct(0.2, 0.2, 0.1995)


def test_supply_power_square_current():
    period = 1e-6
    t = np.linspace(0, 10 * period, 10001)
    current = np.where((t % period) < period / 4, 400e-6, 0.0)
    assert supply_power_mw(t, current, 1.2, 2 * period, 8 * period) == pytest.approx(
        0.12, rel=2e-3)
    assert supply_power_mw(t, current, 1.2, 2 * period, 2.25 * period) == pytest.approx(
        0.48, rel=2e-3)
    with pytest.raises(ValueError, match="outside"):
        supply_power_mw(t, current, 1.2, 2 * period, 11 * period)
    with pytest.raises(ValueError, match="-i"):
        supply_power_mw(t, -current, 1.2, 2 * period, 8 * period)


# ----------------------------------------------------------------------------
# Pole error
# ----------------------------------------------------------------------------

def integrator(start, offset, eps, count, noise, rng):
    values = np.empty(count)
    values[0] = start
    for n in range(count - 1):
        values[n + 1] = (1 - eps) * values[n] + offset
    return values + noise * rng.standard_normal(count)


def ramps(eps, seed=1):
    rng = np.random.default_rng(seed)
    return [integrator(0.15, -5e-4, eps, 200, 2e-8, rng),
            integrator(-0.15, 4e-4, eps, 200, 2e-8, rng)]


@pytest.mark.parametrize("eps", [2e-5, 2e-4, -5e-5])
def test_pole_error_ramps_separate_offsets(eps):
    segments = ramps(eps)
    fit = pole_error_fit(segments)
    assert fit["eps"] == pytest.approx(eps, rel=0.05)
    assert abs(fit["eps"] - eps) < 5 * fit["eps_stderr"]
    assert fit["offsets"] == pytest.approx([-5e-4, 4e-4], rel=0.01)
    assert pole_error(segments[::-1]) == pytest.approx(fit["eps"], rel=1e-9)


@pytest.mark.parametrize("eps", [2e-5, 2e-4])
def test_pole_error_flat_levels_shared_offset(eps):
    rng = np.random.default_rng(2)
    segments = [integrator(0.15, 1e-6, eps, 150, 1e-7, rng),
                integrator(-0.15, 1e-6, eps, 150, 1e-7, rng)]
    fit = pole_error_fit(segments, shared_offset=True)
    assert fit["eps"] == pytest.approx(eps, rel=0.05)
    assert fit["levels"][0] > 0.14 and fit["levels"][1] < -0.14
    with pytest.raises(ValueError, match="shared_offset"):
        pole_error(segments)


def test_pole_error_rejects_bad_records():
    rng = np.random.default_rng(3)
    close = [integrator(0.15, 0.0, 2e-5, 150, 1e-7, rng),
             integrator(0.14, 0.0, 2e-5, 150, 1e-7, rng)]
    with pytest.raises(ValueError, match="20 mV"):
        pole_error(close, shared_offset=True)
    with pytest.raises(ValueError):
        pole_error([])
    with pytest.raises(ValueError):
        pole_error([np.array([0.1, 0.2])])
    broken = ramps(2e-5)
    broken[1][7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pole_error(broken)


def test_pole_error_single_wide_segment():
    rng = np.random.default_rng(4)
    segment = integrator(0.2, -1e-3, 2e-4, 300, 2e-8, rng)
    assert pole_error([segment]) == pytest.approx(2e-4, rel=0.05)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

FREQ = np.logspace(0, 10, 2001)


def poles(gain, *corners):
    s = 1j * FREQ
    response = gain * np.ones_like(s)
    for corner in corners:
        response = response / (1 + s / corner)
    return response


def test_phase_margin_one_pole():
    margin, unity = phase_margin(FREQ, poles(1000, 1e3))
    assert margin == pytest.approx(90.06, abs=0.1)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles():
    first, second = 1e3, 3e6
    gain = np.sqrt(2) * abs(1 + 1j * second / first)
    expected = 45 + np.degrees(np.arctan(first / second))
    margin, unity = phase_margin(FREQ, poles(gain, first, second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(second, rel=0.01)

    coarse = slice(None, None, 20)
    margin, unity = phase_margin(FREQ[coarse], poles(gain, first, second)[coarse])
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(second, rel=0.02)


def test_phase_margin_three_poles_negative():
    corner = 1e5
    ratio = np.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(ratio))
    margin, unity = phase_margin(FREQ, poles(100, corner, corner, corner))
    assert expected < -50
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(ratio * corner, rel=0.01)


def test_phase_margin_rejects_bad_loops():
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(FREQ, poles(0.5, 1e3))
    with pytest.raises(ValueError, match="stays above"):
        phase_margin(FREQ, poles(1e12, 1e3))
    with pytest.raises(ValueError, match="positive"):
        phase_margin(FREQ, -poles(1000, 1e3))
    with pytest.raises(ValueError):
        phase_margin(FREQ[:-1], poles(1000, 1e3))


def test_middlebrook_sign():
    loop = poles(1000, 1e3, 1e7)
    injected = 1.0
    forward = injected / (1 + loop)
    back = -loop * injected / (1 + loop)
    recovered = loop_gain_from_middlebrook(forward, back)
    assert np.allclose(recovered, loop)
    assert recovered[0].real > 999
    with pytest.raises(ValueError):
        loop_gain_from_middlebrook(forward, back[:-1])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def rc_noise(resistance, capacitance, top=1e4, per_decade=50):
    corner = 1 / (2 * np.pi * resistance * capacitance)
    decades = np.log10(top * corner)
    freq = np.logspace(0, decades, int(decades * per_decade) + 1)
    psd = np.sqrt(4 * BOLTZMANN * HOT * resistance / (1 + (freq / corner) ** 2))
    return freq, psd


def test_rc_sampler_gives_kt_over_c():
    freq, psd = rc_noise(1e3, 3e-12)
    assert converged(freq, psd)
    assert integrated_power(freq, psd) == pytest.approx(BOLTZMANN * HOT / 3e-12, rel=0.01)


def test_unconverged_spectrum_raises():
    freq, psd = rc_noise(1e3, 3e-12, top=200)
    assert not converged(freq, psd)
    assert converged(freq, psd, tol=0.05)
    freq, psd = rc_noise(1e3, 3e-12, top=10)
    assert not converged(freq, psd)
    with pytest.raises(ValueError, match="extend"):
        integrated_power(freq, psd)
    with pytest.raises(ValueError, match="extend"):
        in_band_noise([(freq, psd)], 128, 1.0)


def test_in_band_noise_sums_states():
    small = rc_noise(1e3, 3e-12)
    large = rc_noise(2e3, 1e-12)
    one = in_band_noise([small], 128, 1.0)
    assert one == pytest.approx(np.sqrt(BOLTZMANN * HOT / 3e-12 / 128), rel=0.01)
    assert in_band_noise([small, small], 128, 1.0) == pytest.approx(np.sqrt(2) * one)

    forward = in_band_noise([small, large], 128, 1.0)
    backward = in_band_noise([large, small], 128, 1.0)
    expected = np.sqrt(BOLTZMANN * HOT * (1 / 3e-12 + 1 / 1e-12) / 128)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(expected, rel=0.01)

    assert in_band_noise([small], 128, 0.5) == pytest.approx(2 * one)
    assert in_band_noise([small], 128, 1.0, flicker_in_band=one ** 2) == pytest.approx(
        np.sqrt(2) * one)


def test_in_band_noise_rejects_bad_input():
    state = rc_noise(1e3, 3e-12)
    with pytest.raises(ValueError):
        in_band_noise([], 128, 1.0)
    with pytest.raises(ValueError):
        in_band_noise([state], 0, 1.0)
    with pytest.raises(ValueError):
        in_band_noise([state], 128, 0.0)
    with pytest.raises(ValueError):
        in_band_noise([(state[0], -state[1])], 128, 1.0)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

SIZE = 2048


def known_residual_sndr(output, u, amplitude, band_bins):
    """SNDR against the known input, read under the same window and bins."""
    residual = np.asarray(output, dtype=float) - u
    window = np.hanning(residual.size + 1)[:-1]
    residual = residual - np.sum(residual * window) / np.sum(window)
    power = np.abs(np.fft.rfft(residual * window)) ** 2
    noise = 2 * power[1:band_bins + 1].sum() / (residual.size * np.sum(window ** 2))
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def ideal_record(size, tone_bin, amplitude, offset=0.0, hd2_dbc=None):
    """Combined output of the ideal modulator, size codes, and its input."""
    n = np.arange(size + 1)
    u = offset + amplitude * np.sin(2 * np.pi * tone_bin * n / size)
    if hd2_dbc is not None:
        u = u + amplitude * 10 ** (hd2_dbc / 20) * np.cos(4 * np.pi * tone_bin * n / size)
    return VREF * simulate(u)["y"], u[:-1]


def test_a_clean_tone_leaves_no_residual():
    rng = np.random.default_rng(5)
    tone = coherent_tone(SIZE, 2, 1.0, phase=0.3) + 0.2 + 1e-9 * rng.standard_normal(SIZE)
    assert sndr_db(tone, 2, 8) > 160


def test_sndr_known_white_noise():
    rng = np.random.default_rng(6)
    amplitude, sigma, band = 0.5, 1e-3, 512
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (SIZE / 2)))
    record = coherent_tone(SIZE, 20, amplitude) + sigma * rng.standard_normal(SIZE) + 0.1
    assert sndr_db(record, 20, band) == pytest.approx(expected, abs=0.5)
    assert sndr_db(2 * record, 20, band) == pytest.approx(expected, abs=0.5)
    # noise of twice the rms reads 6 dB lower
    louder = coherent_tone(SIZE, 20, amplitude) + 2 * sigma * rng.standard_normal(SIZE)
    assert sndr_db(louder, 20, band) == pytest.approx(expected - 6.02, abs=0.5)


@pytest.mark.parametrize("order, bin_", [(2, 6), (3, 9)])
def test_harmonics_read_in_their_own_figure(order, bin_):
    rng = np.random.default_rng(8)
    record = (coherent_tone(SIZE, 3, 0.25) + coherent_tone(SIZE, bin_, 0.25 * 10 ** (-70 / 20))
              + 1e-7 * rng.standard_normal(SIZE))
    values = sndr_figures(record, 3, 16)
    other = 5 - order
    assert values[f"hd{order}_dbc"] == pytest.approx(-70, abs=0.1)
    assert values[f"hd{other}_dbc"] < -110
    assert values["sndr_db"] == pytest.approx(70, abs=0.1)


def test_second_harmonic_in_bin_2_counts_as_distortion():
    # the 1024-cycle record of mash_sine, where a second harmonic of the tone
    # in bin 1 falls inside the tone's window lobe
    rng = np.random.default_rng(9)
    size = 1024
    record = (coherent_tone(size, 1, 0.25) + coherent_tone(size, 2, 0.25 * 10 ** (-75 / 20), 1.0)
              + 1e-7 * rng.standard_normal(size))
    values = sndr_figures(record, 1, 4)
    assert values["hd2_dbc"] == pytest.approx(-75, abs=0.3)
    assert values["sndr_db"] == pytest.approx(75, abs=0.3)


@pytest.mark.parametrize("offset", [0.0, 1e-3, -1e-3, 5e-3, -5e-3])
def test_ideal_modulator_with_a_second_harmonic_reads_at_most_77_db(offset):
    output, _ = ideal_record(1024, 1, 0.25, offset, hd2_dbc=-75)
    assert sndr_db(output, 1, 4) <= 77


@pytest.mark.parametrize("offset", [0.0, 1e-3, -1e-3, 5e-3, -5e-3])
def test_ideal_modulator_short_record_reads_its_known_noise(offset):
    # one record of the 1024-cycle bench; an unweighted fit read 65 dB at 5 mV
    output, u = ideal_record(1024, 1, 0.25, offset)
    expected = known_residual_sndr(output, u, 0.25, 4)
    assert sndr_db(output, 1, 4) == pytest.approx(expected, abs=2.0)


def test_ideal_modulator_reads_its_figure():
    # the model bench's record: 2^16 codes of the -6 dBFS tone in bin 64
    size, amplitude = 2 ** 16, 0.5 * 10 ** (-6 / 20)
    output, u = ideal_record(size, 64, amplitude)
    expected = known_residual_sndr(output, u, amplitude, size // 256)
    assert sndr_db(output, 64, size // 256) == pytest.approx(expected, abs=0.3)
    assert sndr_db(output, 64, size // 256) == pytest.approx(89.24, abs=0.3)


def test_sndr_rejects_bad_input():
    tone = coherent_tone(SIZE, 2, 1.0)
    with pytest.raises(ValueError, match="inside the band"):
        sndr_db(tone, 9, 8)
    with pytest.raises(ValueError, match="inside the band"):
        sndr_db(tone, 0, 8)
    with pytest.raises(ValueError, match="N/2"):
        sndr_db(tone, 2, SIZE // 2)
    with pytest.raises(ValueError, match="at least 64"):
        sndr_db(tone[:32], 1, 4)
    with pytest.raises(ValueError, match="holds no tone"):
        sndr_db(np.zeros(SIZE), 2, 8)
    # the tone is not where the record is said to hold it
    with pytest.raises(ValueError, match="exceeds the tone"):
        sndr_db(coherent_tone(SIZE, 5, 1.0) + coherent_tone(SIZE, 2, 1e-3), 2, 8)
    tone[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sndr_db(tone, 2, 8)


# ----------------------------------------------------------------------------
# MASH cancellation
# ----------------------------------------------------------------------------

def mash_model(u, v1_0=0.0, w_0=0.0, stage2_gain_error=0.0):
    """The model's MASH with stage 2 taking E1 scaled by 1 + stage2_gain_error."""
    run = simulate(np.asarray(u, dtype=float), v1_start=v1_0, v2_start=w_0,
                   e1_gain_error=stage2_gain_error)
    return dict(run, w=run["v2"])


def held_run(**options):
    stream = mash_model(np.full(420, U_HELD), **options)
    return {name: values[20:] for name, values in stream.items()}


def test_mash_algebra():
    stream = held_run()
    e2 = stream["e2"]
    output = VREF * combine(stream["y1"], stream["y2"])
    shaped = e2[1:] - 2 * e2[:-1] + np.concatenate(([e2[0]], e2[:-2]))
    assert np.allclose(output[1:], U_HELD - shaped[1:], atol=1e-12)


def test_combine_pairing():
    y1 = np.array([1, -1, 1, 1])
    y2 = np.array([1, 1, -1, 1])
    assert np.array_equal(combine(y1, y2), [-1, 3, -1])


def test_e1_leak_cases():
    working = held_run()
    assert e1_leak(working["v1"], working["y1"], working["y2"]) < 0.1
    assert e1_leak(working["v1"], working["y1"], working["y2"], u=U_HELD) < 0.1

    dead = np.ones_like(working["y2"])
    assert 0.8 < e1_leak(working["v1"], working["y1"], dead) < 1.2

    flipped = held_run(stage2_gain_error=-2.0)
    assert e1_leak(flipped["v1"], flipped["y1"], flipped["y2"]) > 1.5

    late = e1_leak(working["v1"][1:], working["y1"][1:], working["y2"][:-1])
    early = e1_leak(working["v1"][:-1], working["y1"][:-1], working["y2"][1:])
    assert late > 1.2 and early > 1.2


def test_e1_leak_with_stage_2_error_reads_the_gain_error():
    for start in (-0.1, 0.0, 0.07):
        run = held_run(v1_0=start, w_0=start / 3)
        assert e1_leak(run["v1"], run["y1"], run["y2"], u=U_HELD, v2=run["w"]) < 1e-6
    for error in (0.05, -0.1, 0.3):
        run = held_run(stage2_gain_error=error)
        leak = e1_leak(run["v1"], run["y1"], run["y2"], u=U_HELD, v2=run["w"])
        assert leak == pytest.approx(abs(error), rel=0.02)
    flipped = held_run(stage2_gain_error=-2.0)
    assert e1_leak(flipped["v1"], flipped["y1"], flipped["y2"], v2=flipped["w"]) == \
        pytest.approx(2.0, rel=0.02)

    working = held_run()
    v1, y1, y2, w = working["v1"], working["y1"], working["y2"], working["w"]
    late = e1_leak(v1[1:], y1[1:], y2[:-1], u=U_HELD, v2=w[:-1])
    early = e1_leak(v1[:-1], y1[:-1], y2[1:], u=U_HELD, v2=w[1:])
    assert late > 1.2 and early > 1.2
    dead = e1_leak(v1, y1, np.ones_like(y2), u=U_HELD, v2=np.zeros_like(w))
    assert 0.8 < dead < 1.2
    with pytest.raises(ValueError):
        e1_leak(v1, y1, y2, v2=w[:-1])


def test_e1_leak_rejects_garbled_input():
    run = held_run()
    v1, y1, y2 = run["v1"], run["y1"], run["y2"]
    with pytest.raises(ValueError):
        e1_leak(v1[:-1], y1, y2)
    with pytest.raises(ValueError):
        e1_leak(v1, y1, y2[:-1])
    with pytest.raises(ValueError, match="-1"):
        e1_leak(v1, (y1 + 1) // 2, y2)
    with pytest.raises(ValueError, match="-1"):
        e1_leak(v1, y1, np.where(y2 > 0, 1.0, 0.0))
    with pytest.raises(ValueError):
        e1_leak(v1, y1, y2, u=np.full(v1.size - 1, U_HELD))
    broken = v1.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        e1_leak(broken, y1, y2)


# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------

def test_edges_find_falling_and_rising_instants():
    t = np.linspace(0.0, 3.9, 3901)
    v = np.where((t % 2.0) < 1.0, 1.2, 0.0)
    falls = measure.edges(t, v, 0.6, falling=True)
    rises = measure.edges(t, v, 0.6, falling=False)
    assert np.allclose(falls, [1.0, 3.0], atol=2e-3)
    assert np.allclose(rises, [2.0], atol=2e-3)


def test_edges_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([1.0, 1.0, 0.0, 0.0])
    assert measure.edges(t, v, 0.25)[0] == pytest.approx(1.75)


def test_edges_reject_flat_or_garbled_input():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        measure.edges(t, np.ones(11), 0.5)
    with pytest.raises(ValueError):
        measure.edges(t, np.ones(5), 0.5)


def test_edges_drop_start_up_edges():
    t = np.linspace(0.0, 3.9, 3901)
    v = np.where((t % 2.0) < 1.0, 1.2, 0.0)
    assert np.allclose(measure.edges(t, v, 0.6, after=1.5), [3.0], atol=2e-3)
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.6, after=3.5)


def test_e1_leak_takes_the_combiner_codes_when_given():
    run = held_run()
    v1, y1, y2, w = run["v1"], run["y1"], run["y2"], run["w"]
    own = e1_leak(v1, y1, y2, u=U_HELD, v2=w)
    assert e1_leak(v1, y1, y2, u=U_HELD, v2=w, y=combine(y1, y2)) == own
    paired_off = np.r_[combine(y1[1:], y2[:-1]), 1]
    assert e1_leak(v1, y1, y2, u=U_HELD, v2=w, y=paired_off) > 1.2
    with pytest.raises(ValueError):
        e1_leak(v1, y1, y2, y=combine(y1, y2)[:-1])
    garbled = combine(y1, y2).astype(float)
    garbled[5] = 0
    with pytest.raises(ValueError):
        e1_leak(v1, y1, y2, y=garbled)
