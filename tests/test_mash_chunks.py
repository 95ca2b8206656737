# ----------------------------------------------------------------------------
# test_mash_chunks.py  chunked modulator transients: raw files, restart, sources
# ----------------------------------------------------------------------------

import io
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import mash_chunks as chunks  # noqa: E402
import mash_dc  # noqa: E402
import mash_sine  # noqa: E402
from model.spice_data import SpiceDataError  # noqa: E402

TPER = 976.5625e-9
VDD = 1.2


def run_deck(folder, text, name="deck.sp"):
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def check_rc(raw):
    """1 V into 1 kohm and 1 nF from 0 V: v(out) = 1 - exp(-t / 1 us)."""
    assert raw.names[:3] == ["time", "v(in)", "v(out)"]
    assert raw.kinds[:3] == ["time", "voltage", "voltage"]
    t = raw.column("time")
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-6, rel=1e-9)
    assert np.all(np.diff(t) > 0)
    assert np.allclose(raw.column("V(OUT)"), 1 - np.exp(-t / 1e-6), atol=2e-3)
    final = raw.voltages()
    assert set(final) == {"in", "out"}
    assert final["in"] == 1.0
    assert final["out"] == pytest.approx(1 - np.exp(-5), abs=2e-3)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The raw file that ngspice writes from tests/cases/rc_tran.sp."""
    folder = tmp_path_factory.mktemp("rc")
    run_deck(folder, (CASES / "rc_tran.sp").read_text(), "rc.sp")
    return folder / "rc_tran.raw"


def test_raw_file_of_a_real_run(rc_raw):
    check_rc(chunks.read_raw(rc_raw))


def test_raw_reader_takes_the_last_row_of_a_hand_built_file(tmp_path):
    table = np.array([[0.0, 0.1, -1e-3], [1e-9, 0.2, -2e-3], [2e-9, 0.3, -3e-3]])
    header = ("Title: hand built\nDate: today\nPlotname: Transient Analysis\n"
              "Flags: real\nNo. Variables: 3\nNo. Points: 3\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(x1.a#int)\tvoltage\n\t2\ti(vs)\tcurrent\nBinary:\n")
    path = tmp_path / "hand.raw"
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    raw = chunks.read_raw(path)
    assert raw.voltages() == {"x1.a#int": 0.3}
    assert np.array_equal(raw.column("i(vs)"), table[:, 2])


@pytest.mark.parametrize("damage", ["truncated", "longer", "count", "no_binary", "ascii",
                                    "complex", "variables", "nan"])
def test_raw_reader_rejects_a_damaged_file(tmp_path, rc_raw, damage):
    blob = rc_raw.read_bytes()
    marker = blob.index(b"Binary:\n") + len(b"Binary:\n")
    header, data = blob[:marker], blob[marker:]
    if damage == "truncated":
        blob = header + data[:-12]
    elif damage == "longer":
        blob = header + data + data[:32]
    elif damage == "count":
        points = int(re.search(rb"No. Points: (\d+)", header).group(1))
        blob = header.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 1)) + data
    elif damage == "no_binary":
        blob = header.replace(b"Binary:", b"Binar:") + data
    elif damage == "ascii":
        blob = header.replace(b"Binary:", b"Values:") + data
    elif damage == "complex":
        blob = header.replace(b"Flags: real", b"Flags: complex") + data
    elif damage == "variables":
        blob = header.replace(b"\t2\tv(out)", b"\t7\tv(out)") + data
    elif damage == "nan":
        values = np.frombuffer(data, dtype="<f8").copy()
        values[-2] = np.nan
        blob = header + values.tobytes()
    path = tmp_path / "bad.raw"
    path.write_bytes(blob)
    with pytest.raises(SpiceDataError):
        chunks.read_raw(path)


def test_raw_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(SpiceDataError):
        chunks.read_raw(tmp_path / "none.raw")


# ----------------------------------------------------------------------------
# Restart through .ic
# ----------------------------------------------------------------------------

def bench_sources():
    return chunks.SOURCES.read_text() + "\n".join(mash_dc.input_lines(0.0))


def test_source_fixed_nodes_of_the_bench():
    fixed = chunks.source_fixed_nodes(bench_sources())
    assert {"vdd", "vrefp0", "vrefn0", "vcm0", "vcmx0", "clk0",
            "vid", "vinp0", "vinn0"} <= fixed
    # nodes behind the series resistors are free
    assert not fixed & {"vrefp", "vrefn", "vcm", "vcmx", "clk", "vinp", "vinn", "y1", "y2"}


def test_source_fixed_nodes_chains_and_subcircuits():
    text = """* t
.subckt inner a b
vin a b 0.1
.ends
vs top 0 1
e1 mid top a 0 2
bsrc out mid v=1
bcur x 0 i=1
vfloat p q 0
+ dc 0
r1 q 0 1k
"""
    fixed = chunks.source_fixed_nodes(text)
    assert {"top", "mid", "out"} <= fixed
    assert "x" not in fixed and "a" not in fixed and "b" not in fixed
    # a source between two free nodes pins one of them only
    assert len(fixed & {"p", "q"}) == 1


def test_ic_lines_skip_hash_names_and_source_fixed_nodes():
    voltages = {"vdd": 1.2, "clk0": 1.2, "clk": 1.19999, "xmash.v1p": 0.535088694961,
                "xmash.xint1.xota.xm1.m1#dbody": 0.3, "0": 0.0, "VINP0": 0.65,
                "vinp": 0.655}
    fixed = chunks.source_fixed_nodes(bench_sources())
    lines = chunks.ic_lines(voltages, fixed, per_line=2)
    assert lines[0].startswith(".ic ")
    assert all(line.startswith("+ ") for line in lines[1:])
    entries = dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines)))
    assert set(entries) == {"clk", "xmash.v1p", "vinp"}
    assert float(entries["xmash.v1p"]) == pytest.approx(0.535088694961, abs=1e-12)


def test_no_ic_lines_for_nothing():
    assert chunks.ic_lines({"vdd": 1.2, "a#b": 0.1}, {"vdd"}) == []


# ----------------------------------------------------------------------------
# Chunk plan and joining
# ----------------------------------------------------------------------------

def test_plan_cuts_in_the_middle_of_phase_1():
    plan = chunks.plan_chunks(422, 32)
    assert plan[0].start == 0.0 and plan[-1].stop == 422.0
    for before, after in zip(plan, plan[1:]):
        assert before.stop == after.start
        assert after.start % 1 == 0.25
        assert after.start - before.start <= 32 + 0.25
    assert [chunk.start for chunk in plan[1:3]] == [32.25, 64.25]
    assert len(chunks.plan_chunks(422, None)) == 1


def test_plan_joins_a_short_last_chunk():
    plan = chunks.plan_chunks(65, 32)
    assert [(c.start, c.stop) for c in plan] == [(0.0, 32.25), (32.25, 65.0)]


def test_join_drops_the_repeated_boundary_point():
    first = {"scale": np.array([0.0, 1.0, 2.0]), "vod1": np.array([1.0, 2.0, 3.0])}
    second = {"scale": np.array([2.0, 2.5, 3.0]), "vod1": np.array([3.1, 4.0, 5.0])}
    data = chunks.join_records([first, second])
    assert list(data["scale"]) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert list(data["vod1"]) == [1.0, 2.0, 3.0, 4.0, 5.0]
    with pytest.raises(chunks.ChunkError):
        chunks.join_records([first, {"scale": second["scale"] + 1, "vod1": second["vod1"]}])


def test_period_is_read_from_the_sources():
    assert chunks.source_period() == pytest.approx(TPER, rel=1e-12)


# ----------------------------------------------------------------------------
# Sources continue across chunks
# ----------------------------------------------------------------------------

def unsplit_clock(t):
    return chunks.clock_value(t, VDD, TPER)


def chunk_clock(chunk, local, delay=None):
    delay = chunks.clock_delay(chunk.start, TPER) if delay is None else delay
    return chunks.clock_value(local, VDD, TPER, delay)


def tone_parameters(start):
    """Amplitude, frequency, delay and phase of a chunk's vid line."""
    line = mash_sine.tone_source(start)
    match = re.fullmatch(r"vid vid 0 sin\(0 (\S+) \{1/\((\d+)\*tper\)\} \{(\S+)\*tper\} 0 (\S+)\)",
                         line)
    assert match, line
    return (float(match.group(1)), 1 / (int(match.group(2)) * TPER),
            float(match.group(3)) * TPER, float(match.group(4)))


def unsplit_tone(t):
    t = np.asarray(t)
    start = mash_sine.WARMUP * TPER
    return np.where(t <= start, 0.0, mash_sine.AMPLITUDE
                    * np.sin(2 * np.pi * (t - start) / (mash_sine.TONE_PERIODS * TPER)))


def chunk_tone(start, local):
    amplitude, freq, delay, phase = tone_parameters(start)
    return chunks.sine_value(local, 0.0, amplitude, freq, delay, phase)


LOCAL = np.concatenate(([0.0], np.linspace(0.0, 3 * TPER, 3001)[1:], [0.37e-6]))


@pytest.mark.parametrize("start", [0.0, 2.25, 32.25, 64.25, 2080.25])
def test_chunk_clock_continues_the_unsplit_clock(start):
    chunk = chunks.Chunk(1, start, start + 32)
    assert chunk_clock(chunk, 0.0) == pytest.approx(unsplit_clock(start * TPER), abs=1e-9)
    assert np.allclose(chunk_clock(chunk, LOCAL), unsplit_clock(start * TPER + LOCAL),
                       atol=1e-6)


def test_a_half_period_clock_error_is_caught():
    chunk = chunks.Chunk(1, 32.25, 64.25)
    wrong = chunks.clock_delay(chunk.start, TPER) + TPER / 2
    assert chunk_clock(chunk, 0.0, wrong) != pytest.approx(unsplit_clock(chunk.start * TPER),
                                                           abs=0.1)
    assert not np.allclose(chunk_clock(chunk, LOCAL, wrong),
                           unsplit_clock(chunk.start * TPER + LOCAL), atol=1e-3)
    # and a clock restarted at phase 0 would be a quarter period off
    assert not np.allclose(chunk_clock(chunk, LOCAL, 0.0),
                           unsplit_clock(chunk.start * TPER + LOCAL), atol=1e-3)


@pytest.mark.parametrize("start", [0.0, 2.25, 32.25, 64.25, 544.25, 2080.25])
def test_chunk_tone_continues_the_unsplit_tone(start):
    assert chunk_tone(start, 0.0) == pytest.approx(unsplit_tone(start * TPER), abs=1e-9)
    local = np.linspace(0.0, 40 * TPER, 4001)
    assert np.allclose(chunk_tone(start, local), unsplit_tone(start * TPER + local), atol=1e-9)


def test_a_half_period_tone_error_is_caught():
    start = 544.25
    amplitude, freq, delay, phase = tone_parameters(start)
    local = np.linspace(0.0, 40 * TPER, 401)
    for wrong in (phase + 180.0, 0.0):
        shifted = chunks.sine_value(local, 0.0, amplitude, freq, delay, wrong)
        assert not np.allclose(shifted, unsplit_tone(start * TPER + local), atol=1e-3)


@pytest.mark.parametrize("start", [2.25, 64.25, 544.25])
def test_ngspice_sources_of_a_chunk_continue_the_unsplit_ones(tmp_path, start):
    """The clock line of mash_sources.inc and the tone line, run by ngspice."""
    text = chunks.SOURCES.read_text()
    clock = next(line for line in text.splitlines() if line.startswith("vclk0"))
    period = next(line for line in text.splitlines() if "tper=" in line)
    stop = 3 * TPER
    run_deck(tmp_path, "\n".join([
        "* sources of one chunk",
        f".param vdd={VDD}",
        f".param tclk={chunks.number(chunks.clock_delay(start, TPER))}",
        period, clock, "rclk0 clk0 0 1meg",
        mash_sine.tone_source(start), "rvid vid 0 1meg",
        ".control", "set filetype=binary",
        f"tran 1n {chunks.number(stop)} 0 5n", "write src.raw", ".endc", ".end", ""]))
    raw = chunks.read_raw(tmp_path / "src.raw")
    local = raw.column("time")
    assert local[-1] == pytest.approx(stop, rel=1e-9)
    assert np.allclose(raw.column("v(clk0)"), unsplit_clock(start * TPER + local), atol=1e-6)
    assert np.allclose(raw.column("v(vid)"), unsplit_tone(start * TPER + local), atol=1e-9)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def cells_file(folder):
    path = folder / "cells.spice"
    path.write_text("* cells\n")
    return str(path)


def test_chunk_deck_restarts_without_uic(tmp_path):
    header = tmp_path / "hdr.inc"
    header.write_text(".option seed=1 method=gear\n")
    chunk = chunks.Chunk(1, 32.25, 64.25)
    ic = chunks.ic_lines({"xmash.v1p": 0.5}, set())
    deck = chunks.chunk_deck("t", chunk, TPER, mash_dc.input_lines, header, cells_file(tmp_path),
                             "40n", ic, chunks.header_has_gear(header))
    assert "uic" not in deck.lower()
    assert ".ic v(xmash.v1p)=0.5" in deck
    assert "method=gear" not in deck
    assert re.search(r"^tran 10n 3\.125e-05 0 40n$", deck, re.M)
    assert f".options {chunks.OPTIONS}" in deck
    assert "set num_threads=1" in deck
    assert f".param tclk={-0.25 * TPER!r}" in deck
    # the deck's own .ic comes after the sources, so it overrides theirs
    assert deck.index(".ic v(xmash.v1p)") > deck.index("mash_sources.inc")


def test_chunk_deck_adds_gear_when_the_header_lacks_it(tmp_path):
    header = tmp_path / "hdr.inc"
    header.write_text(".option seed=1\n.temp 27\n")
    assert not chunks.header_has_gear(header)
    deck = chunks.chunk_deck("t", chunks.Chunk(0, 0.0, 32.25), TPER, mash_dc.input_lines,
                             header, cells_file(tmp_path), "40n", (), False)
    assert chunks.OPTIONS + " method=gear" in deck
    assert ".ic" not in deck.split("mash_sources.inc")[1]


# ----------------------------------------------------------------------------
# Reruns, with ngspice replaced by a stand-in
# ----------------------------------------------------------------------------

VECTORS = ["time", "v(xmash.v1p)", "v(xmash.v1n)", "v(xmash.v2p)", "v(xmash.v2n)",
           "v(xmash.p1)", "v(xmash.p2)", "v(clk)", "v(y1)", "v(y2)", "v(vdd)", "v(xmash.m1#int)",
           "i(vsup)"]


def write_raw(path, stop):
    t = np.linspace(0.0, stop, 50)
    table = np.column_stack([t] + [np.full_like(t, 0.1 * k) for k in range(1, len(VECTORS))])
    lines = ["Title: stand-in", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(VECTORS)}", f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage' if name[0] == 'v' else 'current'}"
              for k, name in enumerate(VECTORS)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def few_state_nodes(monkeypatch):
    """The stand-in's cell netlist is empty, so only V1's nodes are checked."""
    monkeypatch.setattr(chunks, "state_nodes",
                        lambda *arguments: {"xmash.v1p", "xmash.v1n"})


def stand_in(failures):
    """run_ngspice that fails the first `failures` runs of every chunk."""
    runs = []

    def run(deck_path):
        deck = deck_path.read_text()
        runs.append((deck_path.name, re.search(r"^tran \S+ (\S+) 0 (\S+)$", deck, re.M).groups()))
        if sum(name == deck_path.name for name, _ in runs) <= failures:
            return "doAnalyses: TRAN: Timestep too small; time=4.9e-07"
        raw = re.search(r"^write (\S+)$", deck, re.M).group(1)
        write_raw(deck_path.parent / raw, float(runs[-1][1][0]))
        return None
    return run, runs


def test_failed_chunks_rerun_with_the_next_steps(tmp_path, monkeypatch, few_state_nodes):
    header = tmp_path / "hdr.inc"
    header.write_text(".option method=gear\n")
    run, runs = stand_in(failures=2)
    monkeypatch.setattr(chunks, "run_ngspice", run)
    env = {"header": str(header), "netlist": cells_file(tmp_path), "dir": tmp_path / "run"}
    data, reruns = chunks.simulate("t", 40, mash_dc.input_lines, env, chunk_cycles=32, log=io.StringIO())
    assert reruns == 4
    assert [step for _, (_, step) in runs] == list(chunks.MAX_STEPS[:3]) * 2
    assert data["scale"][0] == 0.0 and data["scale"][-1] == pytest.approx(40 * TPER)
    assert np.all(np.diff(data["scale"]) > 0)
    assert np.allclose(data["vod1"], -0.1) and np.allclose(data["isup"], -1.2)
    # the second chunk starts from the first one's last row, without fixed or '#' nodes
    second = (tmp_path / "run" / "chunk001.sp").read_text()
    assert ".ic v(xmash.v1p)=0.1 " in second
    assert "v(vdd)" not in second and "#" not in second.split("previous chunk")[1]
    assert not list((tmp_path / "run").glob("*.raw"))


def test_a_chunk_that_always_fails_names_itself_and_its_step(tmp_path, monkeypatch, few_state_nodes):
    header = tmp_path / "hdr.inc"
    header.write_text(".option method=gear\n")
    run, runs = stand_in(failures=99)
    monkeypatch.setattr(chunks, "run_ngspice", run)
    env = {"header": str(header), "netlist": cells_file(tmp_path), "dir": tmp_path / "run"}
    with pytest.raises(chunks.ChunkError) as error:
        chunks.simulate("t", 40, mash_dc.input_lines, env, chunk_cycles=32, log=io.StringIO())
    assert [step for _, (_, step) in runs] == [*chunks.MAX_STEPS, chunks.LAST_STEP]
    assert "reltol=1e-4" in (tmp_path / "run" / "chunk000.sp").read_text()
    assert "chunk 1 of 2" in str(error.value) and "10n" in str(error.value)


def test_a_chunk_that_stops_twice_is_split_before_the_stop(tmp_path, monkeypatch, few_state_nodes):
    header = tmp_path / "hdr.inc"
    header.write_text(".option method=gear\n")
    runs = []

    def run(deck_path):
        deck = deck_path.read_text()
        stop, step = re.search(r"^tran \S+ (\S+) 0 (\S+)$", deck, re.M).groups()
        runs.append((deck.splitlines()[0], step))
        if len(runs) <= 2:
            return f"doAnalyses: TRAN: Timestep too small; time={10.3 * TPER!r}"
        raw = re.search(r"^write (\S+)$", deck, re.M).group(1)
        write_raw(deck_path.parent / raw, float(stop))
        return None

    monkeypatch.setattr(chunks, "run_ngspice", run)
    env = {"header": str(header), "netlist": cells_file(tmp_path), "dir": tmp_path / "run"}
    data, reruns = chunks.simulate("t", 40, mash_dc.input_lines, env, chunk_cycles=32, log=io.StringIO())
    assert reruns == 2
    titles = [title for title, _ in runs]
    assert "periods 0 to 9," in titles[2] and "periods 9 to 32.25," in titles[3]
    first, second = chunks.MAX_STEPS[:2]
    assert [step for _, step in runs] == [first, second, first, first, first]
    assert data["scale"][-1] == pytest.approx(40 * TPER)
    assert np.all(np.diff(data["scale"]) > 0)


def test_split_point():
    assert chunks.split_point(32.25, 64.25, 10.3) == 41.25
    assert chunks.split_point(32.25, 64.25, 10.6) == 42.25
    assert chunks.split_point(32.25, 64.25, 1.2) is None
    assert chunks.split_point(32.25, 64.25, None) is None
    assert chunks.stop_time("Timestep too small; time = 2.31958e-05, timestep") == 2.31958e-05
    assert chunks.stop_time("ngspice exit status 1") is None


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def test_assemblies_leave_out_a_core_the_cells_hold(tmp_path):
    cells = tmp_path / cells_file(tmp_path)
    cells.write_text(".subckt nyala_ota a b\n.ends\n")
    assert [path.stem for path in chunks.assemblies(cells)] == [
        "nyala_int1_core", "nyala_int2", "nyala_mash"]
    cells.write_text(".subckt nyala_ota a b\n.ends\n.SUBCKT Nyala_Int1_Core a b\n.ends\n")
    assert [path.stem for path in chunks.assemblies(cells)] == ["nyala_int2", "nyala_mash"]


def test_assemblies_need_the_cell_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        chunks.assemblies(tmp_path / "none.spice")
