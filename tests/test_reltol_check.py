# ----------------------------------------------------------------------------
# test_reltol_check.py  comparison of the bench and reference records
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mash_chunks  # noqa: E402
import reltol_check as check  # noqa: E402
from model import mash  # noqa: E402

TPER   = 976.5625e-9
START  = 16
COUNT  = 256
CYCLES = START + COUNT + 3


def record(seed=1):
    generator = np.random.default_rng(seed)
    return {
        "v1":    generator.uniform(-0.3, 0.3, CYCLES),
        "v2":    generator.uniform(-0.4, 0.4, CYCLES),
        "y1":    generator.choice([-1, 1], CYCLES),
        "y2":    generator.choice([-1, 1], CYCLES),
        "t_end": (np.arange(CYCLES) + 1) * TPER,
    }


def copy(samples):
    return {key: np.array(values) for key, values in samples.items()}


# ----------------------------------------------------------------------------
# Per-cycle comparison
# ----------------------------------------------------------------------------

def test_identical_records_differ_nowhere():
    bench = record()
    result = check.compare(bench, copy(bench), START, COUNT)
    assert result["first_differing_cycle"] is None
    assert result["compared_cycles"] == COUNT
    for key in ("v1_rms_pct", "v1_max_pct", "v2_rms_pct", "v2_max_pct"):
        assert result[key] == 0.0
    assert result["y1_differences"] == result["y2_differences"] == 0
    assert result["code_differences"] == 0


@pytest.mark.parametrize("swapped", [False, True])
def test_known_offsets_read_in_percent_of_full_scale(swapped):
    bench = record()
    reference = copy(bench)
    reference["v1"] += 0.25e-3
    reference["v2"] -= 1e-3
    reference["v1"][START + 40] += 1e-3
    reference["v1"][START - 3] += 0.1
    pair = (reference, bench) if swapped else (bench, reference)
    result = check.compare(*pair, START, COUNT)
    assert result["v1_max_pct"] == pytest.approx(0.25, rel=1e-6)
    spike = np.full(COUNT, 0.25e-3)
    spike[40] = 1.25e-3
    assert result["v1_rms_pct"] == pytest.approx(100 * np.sqrt(np.mean(spike ** 2)) / 0.5,
                                                 rel=1e-6)
    assert result["v2_rms_pct"] == pytest.approx(0.2, rel=1e-6)
    assert result["v2_max_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("swapped", [False, True])
def test_a_flipped_bit_is_found_at_its_cycle(swapped):
    bench = record()
    reference = copy(bench)
    reference["y1"][100] *= -1
    reference["y2"][150] *= -1
    reference["v1"][101:] += 0.2
    reference["v1"][:100] += 0.5e-3
    pair = (reference, bench) if swapped else (bench, reference)
    result = check.compare(*pair, START, COUNT)
    assert result["first_differing_cycle"] == 100
    assert result["compared_cycles"] == 100 - START
    assert result["v1_max_pct"] == pytest.approx(0.1, rel=1e-6)
    assert result["y1_differences"] == 1 and result["y2_differences"] == 1
    # a y2 bit enters two codes
    assert result["code_differences"] == 3


def test_bits_flipped_in_the_warm_up_are_counted_apart():
    bench = record()
    reference = copy(bench)
    reference["y1"][5] *= -1
    reference["y2"][START - 1] *= -1
    reference["v1"][START:] += 1e-3
    result = check.compare(bench, reference, START, COUNT)
    assert result["first_differing_cycle"] is None
    assert result["warmup_differences"] == 2
    assert result["compared_cycles"] == COUNT
    assert result["v1_max_pct"] == pytest.approx(0.2, rel=1e-6)
    # the code of the record's first cycle takes y2 of the cycle before
    assert result["code_differences"] == 1


def test_a_bit_flipped_in_the_first_record_cycle_leaves_nothing_to_compare():
    bench = record()
    reference = copy(bench)
    reference["y1"][START] *= -1
    result = check.compare(bench, reference, START, COUNT)
    assert result["first_differing_cycle"] == START
    assert result["compared_cycles"] == 0
    assert result["v1_max_pct"] is None and result["v2_rms_pct"] is None


def garble(kind, samples):
    if kind == "missing":
        del samples["v2"]
    elif kind == "nan":
        samples["v1"][30] = np.nan
    elif kind == "bit":
        samples["y1"][30] = 0
    elif kind == "short":
        samples = {key: values[:START + COUNT - 1] for key, values in samples.items()}
    elif kind == "lost_cycle":
        samples = {key: np.delete(values, 20) for key, values in samples.items()}
    elif kind == "shape":
        samples["v2"] = samples["v2"][:-1]
    return samples


@pytest.mark.parametrize("kind", ["missing", "nan", "bit", "short", "lost_cycle", "shape"])
def test_garbled_records_fail(kind):
    bench = record()
    with pytest.raises(ValueError):
        check.compare(bench, garble(kind, copy(bench)), START, COUNT)
    with pytest.raises(ValueError):
        check.compare(garble(kind, copy(bench)), bench, START, COUNT)


# ----------------------------------------------------------------------------
# In-band error
# ----------------------------------------------------------------------------

def codes_and_input(residual, seed=2):
    """Bits and an input whose vref*y[k] - u[k] is the given residual."""
    generator = np.random.default_rng(seed)
    y1 = generator.choice([-1, 1], residual.size + 1)
    y2 = generator.choice([-1, 1], residual.size + 1)
    y = y1[1:] - np.diff(y2)
    return y1, y2, np.append(0.5 * y - residual, 0.3)


BIN_1 = 0.01 * np.sin(2 * np.pi * np.arange(COUNT) / COUNT)
# Hann puts a third of a bin-1 tone's power (A^2/2) into the bin itself
BIN_1_DBFS = 10 * np.log10(0.01 ** 2 / 3 / 0.125)


def test_a_bin_1_tone_reads_its_power():
    assert check.inband_error_dbfs(*codes_and_input(BIN_1)) == pytest.approx(BIN_1_DBFS,
                                                                             abs=0.01)


def test_offset_and_out_of_band_tone_are_left_out():
    outside = 0.2 * np.sin(2 * np.pi * 20 * np.arange(COUNT) / COUNT)
    residual = BIN_1 + 0.05 + outside
    assert check.inband_error_dbfs(*codes_and_input(residual)) == pytest.approx(BIN_1_DBFS,
                                                                                abs=0.01)


def test_ideal_modulator_against_its_input_one_cycle_late():
    tone = 0.25 * np.sin(2 * np.pi * np.arange(400) / COUNT)
    states = mash.simulate(tone)
    cycles = slice(100, 100 + COUNT + 1)
    aligned = check.inband_error_dbfs(states["y1"][cycles], states["y2"][cycles], tone[cycles])
    late = check.inband_error_dbfs(states["y1"][cycles], states["y2"][cycles],
                                   np.roll(tone, 1)[cycles])
    assert aligned < -75 and late > -50


@pytest.mark.parametrize("kind", ["length", "nan", "bit", "short"])
def test_garbled_codes_fail(kind):
    y1, y2, u = codes_and_input(BIN_1)
    if kind == "length":
        u = u[:-1]
    elif kind == "nan":
        u[7] = np.nan
    elif kind == "bit":
        y2[7] = 0
    elif kind == "short":
        y1, y2, u = y1[2:], y2[2:], u[2:]
    with pytest.raises(ValueError):
        check.inband_error_dbfs(y1, y2, u)


# ----------------------------------------------------------------------------
# Input and its sampling
# ----------------------------------------------------------------------------

def chunk_tone(start, local):
    line = check.input_lines(start)[0]
    match = re.fullmatch(r"vid vid 0 sin\(0 (\S+) \{1/\((\d+)\*tper\)\} \{(\S+)\*tper\} 0 (\S+)\)",
                         line)
    assert match, line
    return mash_chunks.sine_value(local, 0.0, float(match.group(1)),
                                  1 / (int(match.group(2)) * TPER),
                                  float(match.group(3)) * TPER, float(match.group(4)))


@pytest.mark.parametrize("start", [0.0, 2.25, 16.25, 32.25, 272.25])
def test_chunk_tone_is_the_tone_that_starts_with_the_run(start):
    local = np.linspace(0.0, 20 * TPER, 2001)
    assert np.allclose(chunk_tone(start, local), check.tone(start * TPER + local, TPER),
                       atol=1e-9)
    assert check.tone(0.0, TPER) == 0.0
    assert check.tone(256 * TPER, TPER) == pytest.approx(0.25, abs=1e-9)


def test_input_is_taken_at_the_end_of_the_next_phase_1():
    t = np.linspace(0.0, 6 * TPER, 60001)
    phase = (t % TPER) / TPER
    data = {"scale": t, "ph1": np.where((phase > 0.01) & (phase < 0.49), 1.2, 0.0)}
    ends = np.array([1.99, 2.99, 3.99]) * TPER
    assert np.allclose(check.sample_instants(data, ends), np.array([2.49, 3.49, 4.49]) * TPER,
                       atol=1e-3 * TPER)
    with pytest.raises(ValueError):
        check.sample_instants(data, np.array([5.99]) * TPER)


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def passing():
    return {"compared_cycles": COUNT, "y1_differences": 0, "y2_differences": 0,
            "code_differences": 0, "v1_max_pct": 0.02, "bench_e1_leak": 0.0050,
            "reference_e1_leak": 0.0040}


def test_equal_runs_pass():
    assert check.verdict(passing()) == []


@pytest.mark.parametrize("key", ["y1_differences", "y2_differences", "code_differences"])
def test_one_differing_bit_or_code_fails(key):
    values = dict(passing(), **{key: 1})
    assert any(key.split("_")[0] in failure for failure in check.verdict(values))


def test_v1_beyond_a_tenth_of_the_agreement_margin_fails():
    assert check.verdict(dict(passing(), v1_max_pct=0.0999)) == []
    assert "V1" in check.verdict(dict(passing(), v1_max_pct=0.1001))[0]


@pytest.mark.parametrize("bench, reference", [(0.0040, 0.0140), (0.0140, 0.0040)])
def test_e1_leak_beyond_a_tenth_of_its_margin_fails_either_way(bench, reference):
    # margin 0.1 - reference; a shift of 0.01 exceeds a tenth of 0.086 or 0.096
    failures = check.verdict(dict(passing(), bench_e1_leak=bench, reference_e1_leak=reference))
    assert len(failures) == 1 and "e1_leak" in failures[0]


def test_e1_leak_within_a_tenth_of_its_margin_passes():
    values = dict(passing(), bench_e1_leak=0.0130, reference_e1_leak=0.0040)
    assert check.verdict(values) == []


def test_a_short_comparison_is_undecided():
    failures = check.verdict(dict(passing(), compared_cycles=check.SHORTEST_COMPARISON - 1))
    assert "undecided" in failures[0]
