# ----------------------------------------------------------------------------
# measure.py  NYALA bench figures from simulation records
# ----------------------------------------------------------------------------

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal.windows import tukey

G1   = 1 / 3
G2   = 1 / 6
VREF = 0.5


def _vector(name, values, minimum=1, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _increasing(name, values, minimum=2):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def sample_at(t, v, times):
    """Linear interpolation of v(t) at the given instants."""
    t = _increasing("t", t)
    v = _vector("v", v)
    if v.size != t.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    instants = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise ValueError("times contain NaN or inf")
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        first = np.atleast_1d(instants)[np.atleast_1d(outside)][0]
        raise ValueError(
            f"instant {first:.6g} s lies outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    result = np.interp(instants, t, v)
    return float(result) if result.ndim == 0 else result


def settling_error_pct(v_end, v_reference, v_start):
    step = abs(v_reference - v_start)
    if not np.isfinite(step) or not np.isfinite(v_end):
        raise ValueError("settling inputs must be finite")
    if step < 1e-3:
        raise ValueError(f"step of {step * 1e3:.3g} mV is below 1 mV")
    return 100.0 * abs(v_end - v_reference) / step


def supply_power_mw(t, i_supply, vdd, t_start, t_stop):
    """Average supply power over [t_start, t_stop] in mW.

    i_supply is the current delivered by the supply. ngspice reports i(vdd)
    negative for a source that delivers power, so pass -i(vdd).
    """
    t = _increasing("t", t)
    current = _vector("i_supply", i_supply)
    if current.size != t.size:
        raise ValueError(f"t has {t.size} samples, i_supply has {current.size}")
    if not t_start < t_stop:
        raise ValueError("t_start must precede t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g}..{t_stop:.6g} s is outside the record "
            f"{t[0]:.6g}..{t[-1]:.6g} s")

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    charge = trapezoid(np.interp(grid, t, current), grid)
    power = vdd * charge / (t_stop - t_start)
    if power <= 0:
        raise ValueError(
            f"average supply power is {power:.3g} W; pass the delivered current "
            "(-i(vdd) in ngspice)")
    return 1e3 * power


# ----------------------------------------------------------------------------
# Integrator pole error
# ----------------------------------------------------------------------------

def pole_error_fit(segments, shared_offset=False, zero=None):
    """Fit V[n+1] - V[n] = c_k - eps V[n] over all segments at once.

    Each segment holds the integrator output once per cycle at the end of its
    integration phase, recorded with a held input. eps is shared. By default
    every segment has its own offset c_k, which leaves eps to the spread of V
    inside the segments, so at least one segment must span 50 mV. Segments
    that sit at flat levels carry eps only in the difference between levels,
    which a per-segment offset absorbs. Such records need shared_offset=True,
    which is valid only when every segment had the same held input, and then
    two segment means 20 mV apart are enough.

    With zero, a hold of the output near zero, every segment gets its own
    eps instead, against the one offset c that the zero hold and the
    segments share: V[n+1] - V[n] = c - eps_k V[n]. The zero hold sets c, so
    an end's eps does not depend on the other ends. "eps" is then the eps of
    largest magnitude, and "eps_each" and "eps_stderr_each" hold every
    segment's eps in order.
    """
    if isinstance(segments, np.ndarray) and segments.ndim == 1:
        raise ValueError("segments must be a list of arrays, not one array")
    arrays = [_vector(f"segment {k}", segment, minimum=3)
              for k, segment in enumerate(segments)]
    if not arrays:
        raise ValueError("no segments")
    if zero is not None:
        return _pole_error_per_end(arrays, _vector("zero hold", zero, minimum=3))

    levels = np.array([segment.mean() for segment in arrays])
    spans = np.array([np.ptp(segment) for segment in arrays])
    spread_ok = spans.max() >= 0.05
    if shared_offset:
        if not (spread_ok or np.ptp(levels) >= 0.02):
            raise ValueError(
                "segment levels differ by less than 20 mV and no segment spans "
                "50 mV, so eps is not defined by the record")
    elif not spread_ok:
        raise ValueError(
            "with a separate offset per segment eps comes only from the spread "
            f"inside segments, and the widest spans {spans.max() * 1e3:.3g} mV "
            "(50 mV needed); use shared_offset=True if every segment had the "
            "same held input")

    # design matrix
    offsets = 1 if shared_offset else len(arrays)
    rows = sum(segment.size - 1 for segment in arrays)
    matrix = np.zeros((rows, 1 + offsets))
    target = np.empty(rows)
    row = 0
    for k, segment in enumerate(arrays):
        count = segment.size - 1
        matrix[row:row + count, 0] = -segment[:-1]
        matrix[row:row + count, 1 + (0 if shared_offset else k)] = 1.0
        target[row:row + count] = np.diff(segment)
        row += count
    if rows <= matrix.shape[1]:
        raise ValueError("too few samples for the fit")

    # least squares and standard error
    solution, covariance, residual = _least_squares(matrix, target)

    return {
        "eps":          float(solution[0]),
        "eps_stderr":   float(np.sqrt(covariance[0, 0])),
        "offsets":      [float(value) for value in solution[1:]],
        "levels":       [float(value) for value in levels],
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


# An end closer to zero than this carries too little of eps V to be read.
SWING_END_MIN = 0.02


def _least_squares(matrix, target):
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("pole-error fit is rank deficient")
    residual = target - matrix @ solution
    variance = residual @ residual / (target.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return solution, covariance, residual


def _pole_error_per_end(ends, zero):
    levels = np.array([segment.mean() for segment in ends])
    if np.min(np.abs(levels)) < SWING_END_MIN:
        raise ValueError(
            f"a held end sits {1e3 * np.min(np.abs(levels)):.3g} mV from zero, "
            f"closer than {1e3 * SWING_END_MIN:.0f} mV, so its eps is not defined")
    if abs(zero.mean()) > 0.1 * np.min(np.abs(levels)):
        raise ValueError(
            f"the zero hold sits at {1e3 * zero.mean():.3g} mV, not near zero "
            "against the held ends")

    # design matrix: offset, then one eps per end
    pieces = [zero, *ends]
    rows = sum(segment.size - 1 for segment in pieces)
    matrix = np.zeros((rows, 1 + len(ends)))
    target = np.empty(rows)
    matrix[:, 0] = 1.0
    row = 0
    for k, segment in enumerate(pieces):
        count = segment.size - 1
        if k:
            matrix[row:row + count, k] = -segment[:-1]
        target[row:row + count] = np.diff(segment)
        row += count
    # three residual degrees of freedom at least, or the standard error means little
    if rows < matrix.shape[1] + 3:
        raise ValueError("too few samples for the fit and its standard error")

    solution, covariance, residual = _least_squares(matrix, target)
    eps = solution[1:]
    stderr = np.sqrt(np.diag(covariance)[1:])
    worst = int(np.argmax(np.abs(eps)))
    return {
        "eps":             float(eps[worst]),
        "eps_stderr":      float(stderr[worst]),
        "eps_each":        [float(value) for value in eps],
        "eps_stderr_each": [float(value) for value in stderr],
        "offsets":         [float(solution[0])],
        "offset_stderr":   float(np.sqrt(covariance[0, 0])),
        "levels":          [float(value) for value in levels],
        "zero_level":      float(zero.mean()),
        "residual_rms":    float(np.sqrt(np.mean(residual ** 2))),
    }


def pole_error(segments, shared_offset=False, zero=None):
    return pole_error_fit(segments, shared_offset, zero)["eps"]


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def loop_gain_from_middlebrook(v_forward, v_return):
    """Loop gain T = -v_return / v_forward of a series voltage injection.

    v_forward is the probe side that drives the amplifier input and v_return
    the side driven by the loop's output.
    """
    forward = np.asarray(v_forward, dtype=complex)
    back = np.asarray(v_return, dtype=complex)
    if forward.shape != back.shape or forward.ndim != 1 or forward.size == 0:
        raise ValueError("v_forward and v_return must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(back))):
        raise ValueError("probe voltages contain NaN or inf")
    if np.any(forward == 0):
        raise ValueError("v_forward is zero at some frequency")
    return -back / forward


def phase_margin(freq, loop_gain):
    """Phase margin (deg) and unity-gain frequency at the first crossing of |T| = 1."""
    freq = _increasing("freq", freq)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != freq.shape:
        raise ValueError(f"freq has {freq.size} points, loop_gain has {gain.size}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("loop_gain contains zero, NaN or inf")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")

    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    if magnitude[0] <= 0:
        raise ValueError(
            f"|T| = {np.abs(gain[0]):.3g} at the lowest frequency, below 1")

    # A sign slip in T shows as 180 degrees at low frequency.
    if abs(np.degrees(phase[0])) > 90:
        raise ValueError(
            f"angle of T is {np.degrees(phase[0]):.1f} deg at the lowest frequency; "
            "T must be positive at low frequency")

    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise ValueError(f"|T| stays above 1 up to {freq[-1]:.6g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    log_f = np.log(freq)
    f_unity = float(np.exp(log_f[lower] + fraction * (log_f[upper] - log_f[lower])))
    crossing = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + float(np.degrees(crossing)), f_unity


# ----------------------------------------------------------------------------
# Sampled noise
# ----------------------------------------------------------------------------

def _spectrum(freq, psd):
    freq = _increasing("freq", freq)
    psd = _vector("psd", psd)
    if psd.size != freq.size:
        raise ValueError(f"freq has {freq.size} points, psd has {psd.size}")
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if np.any(psd < 0):
        raise ValueError("psd must be a non-negative density in V/sqrt(Hz)")
    if freq[-1] < 10 * freq[0]:
        raise ValueError("sweep spans less than one decade")
    return freq, psd


def _last_decade_share(freq, psd):
    density = psd ** 2
    total = trapezoid(density, freq)
    if total <= 0:
        raise ValueError("spectrum carries no power")
    tail = freq >= freq[-1] / 10 * (1 - 1e-9)
    return trapezoid(density[tail], freq[tail]) / total, total


def converged(freq, psd, tol=0.01):
    """True when the last decade of the sweep adds less than tol of the power."""
    share, _ = _last_decade_share(*_spectrum(freq, psd))
    return share < tol


def integrated_power(freq, psd_v_per_rthz, tol=0.01):
    """Integral of psd^2 over the sweep in V^2, for a converged spectrum only."""
    freq, psd = _spectrum(freq, psd_v_per_rthz)
    share, total = _last_decade_share(freq, psd)
    if share >= tol:
        raise ValueError(
            f"last decade holds {100 * share:.2g}% of the noise power; extend the "
            f"sweep beyond {freq[-1]:.3g} Hz")
    return float(total)


def in_band_noise(states, osr, gain_to_input, flicker_in_band=0.0):
    """Input-referred in-band noise (V rms) of a sampled integrator.

    Each state's whole output noise power is sampled once per clock and folds
    evenly into 0..fs/2, so its in-band share is power/osr. Integrating only to
    the closed-loop bandwidth would miss a switch pole far above it. The
    states' samples are taken as uncorrelated.
    """
    states = list(states)
    if not states:
        raise ValueError("no noise states")
    if not osr > 0:
        raise ValueError("osr must be positive")
    if not np.isfinite(gain_to_input) or gain_to_input == 0:
        raise ValueError("gain_to_input must be finite and nonzero")
    if not (np.isfinite(flicker_in_band) and flicker_in_band >= 0):
        raise ValueError("flicker_in_band is a power in V^2 and cannot be negative")

    power = sum(integrated_power(freq, psd) / osr for freq, psd in states)
    power += flicker_in_band
    return float(np.sqrt(power) / abs(gain_to_input))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def coherent_tone(n_samples, tone_bin, amplitude, phase=0.0):
    n = np.arange(n_samples)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / n_samples + phase)


def _taper(size, window):
    if window == "hann_periodic":
        return np.hanning(size + 1)[:-1]
    if window == "hann_symmetric":
        return np.hanning(size)
    raise ValueError(f"unknown window '{window}'")


# share of the record over which the fit's weights taper at each end
FIT_TAPER = 0.5


def tone_fit(samples, tone_bin, harmonics=3):
    """Amplitudes of the tone and its harmonics, and the record without the tone.

    DC, and a sine and a cosine at each harmonic of tone_bin up to harmonics,
    are fitted together, and only DC and the tone are subtracted. The fit is
    weighted by a Tukey window. An unweighted fit also takes in the
    record-boundary step of the shaped noise, which costs about 20 dB on a
    1024-cycle record of the ideal modulator with a 5 mV offset. Under a Hann
    weight a tone in bin 1 overlaps its second harmonic, and the fit then
    reads the noise several dB high; the Tukey window's flat middle keeps
    them apart.
    """
    samples = _vector("samples", samples, minimum=64)
    size = samples.size
    weight = tukey(size + 1, FIT_TAPER)[:-1]
    columns = [np.ones(size)]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * tone_bin * np.arange(size) / size
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis * weight[:, None], samples * weight,
                                           rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("tone fit is rank deficient")
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return amplitudes, samples - basis[:, :3] @ solution[:3]


def sndr_figures(samples, tone_bin, band_bins, window="hann_periodic"):
    """SNDR (dB), hd2_dbc and hd3_dbc of a coherent tone inside bins 1..band_bins.

    The tone and DC are fitted at the known frequency and subtracted, and
    every windowed residual bin from 1 to band_bins counts as noise and
    distortion, harmonics included. The harmonics' levels come from the fit.
    """
    samples = _vector("samples", samples, minimum=64)
    size = samples.size
    if not (int(tone_bin) == tone_bin and int(band_bins) == band_bins):
        raise ValueError("tone_bin and band_bins must be integers")
    tone_bin, band_bins = int(tone_bin), int(band_bins)
    if band_bins >= size // 2:
        raise ValueError(f"band_bins {band_bins} must lie below N/2 = {size // 2}")
    if not 1 <= tone_bin <= band_bins:
        raise ValueError(f"tone bin {tone_bin} is not inside the band 1..{band_bins}")
    if 3 * tone_bin >= size // 2:
        raise ValueError(f"third harmonic of bin {tone_bin} lies beyond N/2 = {size // 2}")

    taper = _taper(size, window)
    amplitudes, residual = tone_fit(samples, tone_bin)
    spectrum = np.abs(np.fft.rfft(residual * taper))
    tone_peak = amplitudes[0] * taper.sum() / 2
    if not tone_peak > 0:
        raise ValueError("the record holds no tone")
    largest = int(np.argmax(spectrum[1:band_bins + 1])) + 1
    if spectrum[largest] >= tone_peak:
        raise ValueError(f"bin {largest} of the residual exceeds the tone in bin {tone_bin}")

    noise = 2 * np.sum(spectrum[1:band_bins + 1] ** 2) / (size * np.sum(taper ** 2))
    if noise <= 0:
        raise ValueError("in-band noise is exactly zero")
    return {
        "sndr_db": float(10 * np.log10(amplitudes[0] ** 2 / 2 / noise)),
        "hd2_dbc": float(20 * np.log10(amplitudes[1] / amplitudes[0])),
        "hd3_dbc": float(20 * np.log10(amplitudes[2] / amplitudes[0])),
    }


def sndr_db(samples, tone_bin, band_bins, window="hann_periodic"):
    return sndr_figures(samples, tone_bin, band_bins, window)["sndr_db"]


# ----------------------------------------------------------------------------
# MASH algebra
# ----------------------------------------------------------------------------

def _bits(name, values):
    bits = _vector(name, values, minimum=3)
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError(f"{name} must hold only +1 and -1")
    return bits


def combine(y1, y2):
    """y[n] = y1[n] - (y2[n] - y2[n-1]) for n = 1..N-1.

    The first cycle has no y2[n-1] and is dropped, so y[k] belongs to cycle
    k + 1 of the inputs.
    """
    y1 = _bits("y1", y1)
    y2 = _bits("y2", y2)
    if y1.size != y2.size:
        raise ValueError(f"y1 has {y1.size} samples, y2 has {y2.size}")
    return y1[1:] - np.diff(y2)


def e1_leak(v1, y1, y2, vref=VREF, g1=G1, u=None, v2=None, g2=G2, y=None):
    """Regression of the combined output's residual on (1 - z^-1) E1.

    E1[n] = vref*y1[n] - v1[n]/g1 is formed from stage 1 alone. The residual
    r[n] = vref*y[n] - u[n-1], where u[n] is the input integrated between
    v1[n] and v1[n+1]. With u None the input is taken as held and its level
    is the mean of vref*y. Returns the magnitude of the coefficient on
    (1 - z^-1) E1, about 0 when the second stage cancels E1 and about 1 when
    it does nothing.

    Without v2 the shaped second-stage error stays in the residual, and over
    400 cycles its chance correlation with (1 - z^-1) E1 alone reads 0.002
    to 0.12 for an ideal modulator. With v2, stage 2's state after it has
    taken in E1[n], the error E2[n] = vref*y2[n] - v2[n]/g2 is formed as
    well and (1 - z^-1)^2 E2, one cycle earlier, is a second regressor.

    y, when given, is the combined code from elsewhere (the combiner RTL),
    aligned with combine(y1, y2); otherwise combine forms it.
    """
    v1 = _vector("v1", v1, minimum=3)
    if y is None:
        y = combine(y1, y2)
    else:
        y = _vector("y", y, minimum=2)
        if y.size != v1.size - 1:
            raise ValueError(f"y has {y.size} codes, need {v1.size - 1} for {v1.size} cycles")
        if not np.all(np.isin(y, (-3.0, -1.0, 1.0, 3.0))):
            raise ValueError("y must hold only -3, -1, 1 and 3")
    y1 = np.asarray(y1, dtype=float)
    if v1.size != y1.size:
        raise ValueError(f"v1 has {v1.size} samples, y1 has {y1.size}")

    output = vref * y
    if u is None:
        residual = output - output.mean()
    else:
        u = np.asarray(u, dtype=float)
        if u.ndim == 0:
            u = np.full(v1.size, float(u))
        u = _vector("u", u)
        if u.size != v1.size:
            raise ValueError(f"u has {u.size} samples, v1 has {v1.size}")
        residual = output - u[:-1]

    x = np.diff(vref * y1 - v1 / g1)
    if x @ x <= 0:
        raise ValueError("E1 does not change over the record")
    if v2 is None:
        return float(abs(residual @ x / (x @ x)))

    v2 = _vector("v2", v2, minimum=4)
    if v2.size != v1.size:
        raise ValueError(f"v2 has {v2.size} samples, v1 has {v1.size}")
    x2 = np.diff(vref * np.asarray(y2, dtype=float) - v2 / g2, n=2)
    if x2 @ x2 <= 0:
        return float(abs(residual @ x / (x @ x)))
    regressors = np.column_stack([x[1:], x2])
    coefficients, _, rank, _ = np.linalg.lstsq(regressors, residual[1:], rcond=None)
    if rank < 2:
        raise ValueError("E1 and E2 terms are not independent over the record")
    return float(abs(coefficients[0]))


# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------

def edges(t, v, threshold, falling=True, after=None):
    t = _increasing("t", t)
    v = _vector("v", v, minimum=len(t))
    if len(v) != len(t):
        raise ValueError(f"t has {len(t)} points but v has {len(v)}")
    above = v > threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise ValueError("no edge crosses the threshold")
    v0, v1 = v[index], v[index + 1]
    instants = t[index] + (threshold - v0) * (t[index + 1] - t[index]) / (v1 - v0)
    if after is not None:
        instants = instants[instants > after]
        if len(instants) == 0:
            raise ValueError(f"no edge after {after:.6g} s")
    return instants


# A phase is read this long before its falling edge, after the clock
# generator's start-up, in which it may pulse while the supply settles.
SAMPLE_BEFORE_EDGE = 2e-9
START_UP = 100e-9


def phase_ends(t, phase, threshold=None):
    """Instants just before each falling edge of a phase after start-up."""
    threshold = 0.5 * np.max(phase) if threshold is None else threshold
    return edges(t, phase, threshold, falling=True, after=START_UP) - SAMPLE_BEFORE_EDGE
