# ----------------------------------------------------------------------------
# mash.py  1-1 MASH model of errors and noise
# ----------------------------------------------------------------------------
#
# Sources of the equations:
#   [ST] R. Schreier and G. C. Temes, "Understanding Delta-Sigma Data
#        Converters", chapter on multistage (MASH) modulators and chapter on
#        switched-capacitor circuit imperfections (leaky integrator).
#   [ET] C. C. Enz and G. C. Temes, "Circuit techniques for reducing the
#        effects of op-amp imperfections: autozeroing, correlated double
#        sampling, and chopper stabilization", section on gain compensation.
#
# Sampling convention (the benches' own): v1[n] is stage 1 at the end of its
# integration phase and y1[n] its decision. Stage 2 then takes in
# E1[n] = vref*y1[n] - v1[n]/g1 and decides y2[n]. Voltages are differential.

from dataclasses import dataclass

import numpy as np

from model.measure import combine, sndr_db

FS = 1.024e6
OSR = 128
BAND = FS / (2 * OSR)
VREF = 0.5
FULL_SCALE = 0.5
G1 = 1.0 / 3.0
G2 = 1.0 / 6.0


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    """One switched-capacitor integrator, [ST] leaky-integrator section.

    v[n+1] = v[n] + (1 - settling) * (-pole_error * v[n]
                                      + g * (1 + gain_error) * step[n])

    pole_error is epsilon of z^-1 / (1 - (1 - epsilon) z^-1). A table over
    the output level (levels, pole_errors), from the OTA's gain over its
    swing, takes its place where given, interpolated at |v|. settling is
    the linear settling error, the share of each change still missing at the
    end of the phase.
    """

    g: float
    pole_error: float = 0.0
    gain_error: float = 0.0
    settling: float = 0.0
    levels: tuple = ()
    pole_errors: tuple = ()

    def __post_init__(self):
        numbers = [self.g, self.pole_error, self.gain_error, self.settling,
                   *self.levels, *self.pole_errors]
        if not all(isinstance(x, (int, float)) and np.isfinite(x) for x in numbers):
            raise ValueError(f"integrator values must be finite numbers: {self}")
        if not self.g > 0:
            raise ValueError(f"integrator gain g = {self.g} is not positive")
        if len(self.levels) != len(self.pole_errors):
            raise ValueError("levels and pole_errors differ in length")
        if self.levels and (self.levels[0] < 0 or np.any(np.diff(self.levels) <= 0)):
            raise ValueError("levels must rise from zero or above")

    def epsilon(self, v):
        if not self.levels:
            return self.pole_error
        return float(np.interp(abs(v), self.levels, self.pole_errors))

    def update(self, v, step):
        change = -self.epsilon(v) * v + self.g * (1 + self.gain_error) * step
        return v + (1 - self.settling) * change


IDEAL_STAGE1 = Integrator(G1)
IDEAL_STAGE2 = Integrator(G2)


def _decide(value):
    return 1 if value >= 0 else -1


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

def simulate(u, stage1=IDEAL_STAGE1, stage2=IDEAL_STAGE2, vref=VREF, noise=None,
             v1_start=0.0, v2_start=0.0, e1_gain_error=0.0):
    """1-1 MASH difference equations, [ST] MASH chapter.

    Stage 1: v1[n+1] = I1(v1[n], u[n] + noise[n] - vref*y1[n])
    Stage 2: v2[n]   = I2(v2[n-1], (1 + e1_gain_error) E1[n] - vref*y2[n-1])
    noise is the input-referred noise sequence, added to u. e1_gain_error
    scales E1 against stage 2's own DAC (a ratio error of its input
    capacitors), which leaks E1 into the output. Returns the states, both
    bit streams, both stage errors and the combined code. v2_start is stage
    2 before it takes in E1[0], and y2[-1] is its sign.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size < 3:
        raise ValueError("u must be a vector of at least 3 samples")
    if noise is not None:
        noise = np.asarray(noise, dtype=float)
        if noise.shape != u.shape:
            raise ValueError(f"noise has shape {noise.shape}, u {u.shape}")
        u = u + noise
    size = u.size
    v1, v2, e1, e2 = (np.empty(size) for _ in range(4))
    y1 = np.empty(size, dtype=int)
    y2 = np.empty(size, dtype=int)

    state1, state2 = float(v1_start), float(v2_start)
    previous_y2 = _decide(state2)
    for n in range(size):
        v1[n] = state1
        y1[n] = _decide(state1)
        e1[n] = vref * y1[n] - state1 / stage1.g

        state2 = stage2.update(state2, (1 + e1_gain_error) * e1[n] - vref * previous_y2)
        v2[n] = state2
        y2[n] = previous_y2 = _decide(state2)
        e2[n] = vref * y2[n] - state2 / stage2.g

        state1 = stage1.update(state1, u[n] - vref * y1[n])
    return {"v1": v1, "y1": y1, "e1": e1, "v2": v2, "y2": y2, "e2": e2,
            "y": combine(y1, y2)}


def stage1_replay(u, y1, v1_start, stage1=IDEAL_STAGE1, vref=VREF):
    """Stage 1 driven by given decisions instead of its own.

    A 1-bit loop is chaotic, so a model compared with the transistors takes
    their decisions: v1[n+1] = I1(v1[n], u[n] - vref*y1[n]). Returns v1 for
    the same cycles as y1, starting from v1_start.
    """
    u = np.asarray(u, dtype=float)
    y1 = _bits("y1", y1)
    if u.shape != y1.shape:
        raise ValueError(f"u has shape {u.shape}, y1 {y1.shape}")
    v1 = np.empty(u.size)
    state = float(v1_start)
    for n in range(u.size):
        v1[n] = state
        state = stage1.update(state, u[n] - vref * y1[n])
    return v1


# ----------------------------------------------------------------------------
# Combiner
# ----------------------------------------------------------------------------

def _bits(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError(f"{name} must be a vector of at least 2 bits")
    if not np.all(np.isin(bits, (-1, 1))):
        raise ValueError(f"{name} must hold only +1 and -1")
    return bits.astype(int)


def combiner(y1_registered, y2_registered):
    """Codes of the combiner on the bits that it registers.

    At the clk edge that ends phase 1, latch1 already holds y1[m] and latch2
    still holds y2[m-1], so the registered pair is (y1[m], y2[m-1]) and
    code[m] = y1r[m-1] - (y2r[m] - y2r[m-1]) = y[m-1] of combine(). The
    first registered pair gives no code. Codes are -3, -1, +1 or +3.
    """
    y1_registered = _bits("y1_registered", y1_registered)
    y2_registered = _bits("y2_registered", y2_registered)
    if y1_registered.size != y2_registered.size:
        raise ValueError(f"y1 has {y1_registered.size} samples, y2 has {y2_registered.size}")
    return y1_registered[:-1] - np.diff(y2_registered)


def registered_pairs(y1, y2):
    """(y1[m], y2[m-1]) for m = 1..N-1: what the combiner's edge sees."""
    y1 = _bits("y1", y1)
    y2 = _bits("y2", y2)
    if y1.size != y2.size:
        raise ValueError(f"y1 has {y1.size} samples, y2 has {y2.size}")
    return y1[1:], y2[:-1]


# ----------------------------------------------------------------------------
# Noise and spectrum
# ----------------------------------------------------------------------------

def input_noise(in_band_rms, size, seed):
    """White input-referred noise with the given rms inside the band.

    A white sequence of variance s^2 puts s^2 / OSR into the band, so
    s = in_band_rms * sqrt(OSR). The generator is seeded, because ngspice's
    transient devices are silent and the noise enters only here.
    """
    if not in_band_rms >= 0:
        raise ValueError(f"in-band noise {in_band_rms} is not a non-negative number")
    generator = np.random.default_rng(seed)
    return in_band_rms * np.sqrt(OSR) * generator.standard_normal(size)


def tone_bin(size, frequency=1e3):
    """Whole tone periods in size samples nearest to frequency."""
    cycles = round(frequency * size / FS)
    if cycles < 1:
        raise ValueError(f"{frequency} Hz has no whole period in {size} samples")
    return cycles


def sndr(amplitude, stage1=IDEAL_STAGE1, stage2=IDEAL_STAGE2, in_band_noise=0.0,
         size=2 ** 16, frequency=1e3, seed=1, e1_gain_error=0.0, offset=0.0):
    """SNDR (dB) of the combined output for a sine of the given peak.

    One extra input sample is simulated because the combiner's first code
    needs a previous y2. Code k carries u[k], so the size codes hold a whole
    number of tone periods. offset is a DC input added to the sine.
    """
    cycles = tone_bin(size, frequency)
    u = offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(size + 1) / size)
    noise = input_noise(in_band_noise, size + 1, seed)
    record = simulate(u, stage1, stage2, noise=noise, e1_gain_error=e1_gain_error)
    return sndr_db(VREF * record["y"], cycles, size // (2 * OSR))


def dbfs(level_db):
    return FULL_SCALE * 10 ** (level_db / 20)


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def integrator_from_dict(values):
    known = {"g", "pole_error", "gain_error", "settling", "levels", "pole_errors"}
    unknown = set(values) - known
    if unknown:
        raise ValueError(f"unknown integrator keys {sorted(unknown)}")
    if "g" not in values:
        raise ValueError("integrator without g")
    values = dict(values)
    try:
        for key in ("levels", "pole_errors"):
            values[key] = tuple(float(x) for x in values.get(key, ()))
        for key in ("g", "pole_error", "gain_error", "settling"):
            if key in values:
                values[key] = float(values[key])
    except (TypeError, ValueError) as error:
        raise ValueError(f"integrator values are not numbers: {error}") from error
    return Integrator(**values)


def integrator_to_dict(stage):
    return {"g": stage.g, "pole_error": stage.pole_error, "gain_error": stage.gain_error,
            "settling": stage.settling, "levels": list(stage.levels),
            "pole_errors": list(stage.pole_errors)}
