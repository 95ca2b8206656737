# ----------------------------------------------------------------------------
# test_chunk_state_nodes.py  every state node carried across a chunk restart
# ----------------------------------------------------------------------------

import io
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mash_chunks as chunks  # noqa: E402
import mash_dc  # noqa: E402

TPER = 1e-6
CORE = ROOT / "build" / "nyala_int1_core_merged.spice"


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

LIBRARY = """
.subckt nyala_inner a b vss
c1 a mid 1p
r1 mid b 1k
xm1 b mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends nyala_inner
.subckt nyala_outer p q vss
xi1 p n1 vss nyala_inner
xi2 n1 q vss nyala_inner
xw n1 vss cparasitic c=5f
.ends nyala_outer
"""


def test_nodes_are_named_through_the_hierarchy():
    library = chunks.subcircuits(LIBRARY)
    assert library["nyala_inner"][0] == ["a", "b", "vss"]
    top = ["vs in 0 1", "xtop in out 0 nyala_outer", "rl out 0 1meg"]
    nodes = chunks.netlist_nodes(top, library)
    assert nodes == {"in", "out", "xtop.n1", "xtop.xi1.mid", "xtop.xi2.mid"}


def test_continuation_lines_and_case_are_followed():
    library = chunks.subcircuits(".SUBCKT Nyala_Pair A\n+ B\nC1 A X 1p\nC2 X B 1p\n.ENDS\n")
    top = chunks.top_lines("XP N1\n+ N2 NYALA_PAIR\n* comment\n.param w=1\n")
    assert chunks.netlist_nodes(top, library) == {"n1", "n2", "xp.x"}


def test_a_missing_cell_of_the_project_fails():
    with pytest.raises(chunks.ChunkError, match="nyala_latch"):
        chunks.netlist_nodes(["x1 a b nyala_latch"], {})


def test_a_wrong_port_count_fails():
    with pytest.raises(chunks.ChunkError, match="2 nodes to nyala_inner's 3 ports"):
        chunks.netlist_nodes(["x1 a b nyala_inner"], chunks.subcircuits(LIBRARY))


def test_an_unknown_element_fails():
    with pytest.raises(chunks.ChunkError, match="not known"):
        chunks.netlist_nodes(["zq a b 1"], {})


def test_unclosed_subcircuit_fails():
    with pytest.raises(chunks.ChunkError, match="no .ends"):
        chunks.subcircuits(".subckt nyala_x a\nc1 a 0 1p\n")


def test_unsaved_nodes_reads_the_ic_lines():
    ic = chunks.ic_lines({"a": 0.1, "xt.b": 0.2, "xt.c#1": 0.3, "vdd": 1.2}, {"vdd"})
    assert chunks.unsaved_nodes({"a", "xt.b", "xt.c#1"}, ic) == ["xt.c#1"]
    assert chunks.unsaved_nodes({"a", "xt.b"}, ic) == []
    assert chunks.unsaved_nodes({"a"}, []) == ["a"]


# ----------------------------------------------------------------------------
# The check inside simulate, with ngspice replaced by a stand-in
# ----------------------------------------------------------------------------

SOURCES = """.param tper=1u
vsup vdd 0 1.2
xcore in out vdd 0 nyala_demo
"""


def demo_top(folder, inner):
    """A one-cell top whose inner net is named inner."""
    netlist = folder / "cells.spice"
    netlist.write_text(f".subckt nyala_demo a b vdd vss\nr1 a {inner} 1k\nc1 {inner} vss 1p\n"
                       f"r2 {inner} b 1k\nc2 b vss 1p\n.ends\n")
    sources = folder / "sources.inc"
    sources.write_text(SOURCES)
    header = folder / "header.inc"
    header.write_text(".option method=gear\n")
    env = {"header": str(header), "netlist": str(netlist), "dir": folder / "run"}
    return env, sources


def stand_in(vectors):
    def run(deck_path):
        deck = deck_path.read_text()
        stop = float(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1))
        raw = deck_path.parent / re.search(r"^write (\S+)$", deck, re.M).group(1)
        t = np.linspace(0.0, stop, 20)
        table = np.column_stack([t] + [np.full_like(t, 0.5)] * len(vectors))
        names = ["time"] + [f"v({name})" for name in vectors]
        lines = ["Title: stand-in", "Plotname: Transient Analysis", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
        lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}"
                  for k, name in enumerate(names)]
        raw.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
        return None
    return run


def input_lines(start):
    return ["vin in 0 0.1"]


def simulate_demo(folder, inner, vectors, monkeypatch):
    env, sources = demo_top(folder, inner)
    monkeypatch.setattr(chunks, "run_ngspice", stand_in(vectors))
    return chunks.simulate("demo", 6, input_lines, env, chunk_cycles=2, log=io.StringIO(),
                           netlists=(), sources=sources, measured={"out": ("v(out)", None, 1.0)})


def test_every_node_saved_passes(tmp_path, monkeypatch):
    data, reruns = simulate_demo(tmp_path, "mid", ["in", "out", "vdd", "xcore.mid"], monkeypatch)
    assert reruns == 0 and np.allclose(data["out"], 0.5)
    assert "v(xcore.mid)=0.5" in (tmp_path / "run" / "chunk001.sp").read_text()


def test_an_extractor_name_that_ic_lines_skip_fails(tmp_path, monkeypatch):
    # Magic names an unlabelled net a_..#, and the .ic lines leave '#' names out
    with pytest.raises(chunks.ChunkError, match=r"1 state nodes .* xcore\.a_12_n40#"):
        simulate_demo(tmp_path, "a_12_n40#", ["in", "out", "vdd", "xcore.a_12_n40#"],
                      monkeypatch)


def test_a_node_missing_from_the_raw_file_fails(tmp_path, monkeypatch):
    with pytest.raises(chunks.ChunkError, match=r"xcore\.mid"):
        simulate_demo(tmp_path, "mid", ["in", "out", "vdd"], monkeypatch)


def test_a_node_that_only_a_source_fixes_is_not_required(tmp_path, monkeypatch):
    # vdd is set by vsup, so a raw file without it still passes
    data, _ = simulate_demo(tmp_path, "mid", ["in", "out", "xcore.mid"], monkeypatch)
    assert data["out"].size


# ----------------------------------------------------------------------------
# The whole modulator with the extracted core, as sign-off simulates it
# ----------------------------------------------------------------------------

needs_kit = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT") or not CORE.is_file(),
    reason="needs ngspice, PDK_ROOT and make netlists layout")


def signoff_environment(folder, rename=None):
    """Standalone tt set-up whose cell netlist holds the extracted core, as
    $SIGNOFF_NETLIST does; rename=(net, new) renames one net of the core."""
    env = chunks.standalone_environment(folder)
    core = CORE.read_text()
    if rename:
        core, count = re.subn(rf"(?<=\s){re.escape(rename[0])}(?=\s)", rename[1], core)
        assert count > 2
    netlist = Path(env["netlist"])
    netlist.write_text(netlist.read_text() + "\n" + core)
    return dict(env, dir=folder / "unsplit")


def test_state_nodes_of_the_extracted_modulator():
    if not CORE.is_file():
        pytest.skip("make layout has not been run")
    top = chunks.bench_top()
    folder = ROOT / "build"
    cells = [folder / f"{cell}.spice" for cell in
             ("nyala_ota", "nyala_bias", "nyala_latch", "nyala_clkgen", "nyala_dacsel",
              "nyala_tgate")]
    text = "\n".join(path.read_text() for path in cells) + "\n" + CORE.read_text()
    library = chunks.subcircuits(text, *(Path(path).read_text() for path in top.netlists[1:]))
    assert "nyala_int1_core" in library
    nodes = chunks.netlist_nodes(chunks.top_lines(top.sources.read_text(),
                                                  *mash_dc.input_lines(0)), library)
    assert {"xmash.xint1.xota_cmfb", "xmash.xint1.ap", "xmash.v1p", "xmash.xint2.xota.cmfb"} <= nodes


@needs_kit
def test_the_extracted_modulator_restarts_every_node(tmp_path):
    env = signoff_environment(tmp_path)
    data, reruns = chunks.simulate("state", 0.06, mash_dc.input_lines, env, chunk_cycles=None,
                                   log=io.StringIO())
    assert data["scale"][-1] == pytest.approx(0.06 * chunks.source_period(), rel=1e-6)


@needs_kit
def test_the_extracted_modulator_with_a_hash_net_fails(tmp_path):
    env = signoff_environment(tmp_path, rename=("xota_tail", "a_1200_n340#"))
    with pytest.raises(chunks.ChunkError, match=r"xmash\.xint1\.a_1200_n340#"):
        chunks.simulate("state", 0.06, mash_dc.input_lines, env, chunk_cycles=None,
                        log=io.StringIO())
