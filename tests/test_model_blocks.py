# ----------------------------------------------------------------------------
# test_model_blocks.py  gain table, deck composition and parameter files
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from model import mash  # noqa: E402


def sweep(gain, stop, points=81, offset=0.0):
    """A DC sweep of an OTA with v_od = -gain(v_od) * v_id from 0 to stop."""
    vod = np.linspace(0.0, stop, points)
    vid = offset - np.cumsum(np.r_[0.0, np.diff(vod) / gain(vod[1:])])
    return {"vod": vod, "vid": vid}


def test_gain_table_reads_a_flat_gain():
    flat = lambda v: np.full_like(v, 400.0)
    levels, gains = model_blocks.gain_table(sweep(flat, 0.4), sweep(flat, -0.4))
    assert levels[0] == 0 and levels[-1] == pytest.approx(model_blocks.LEVEL_REACH)
    assert np.allclose(gains, 400.0, rtol=1e-3)


@pytest.mark.parametrize("weak_side", ["up", "down"])
def test_gain_table_keeps_the_weaker_side(weak_side):
    strong = lambda v: np.full_like(v, 1000.0)
    weak = lambda v: 1000.0 / (1 + 2 * np.abs(v))
    up = sweep(weak if weak_side == "up" else strong, 0.4)
    down = sweep(weak if weak_side == "down" else strong, -0.4)
    levels, gains = model_blocks.gain_table(up, down)
    assert gains[-1] == pytest.approx(1000.0 / (1 + 2 * levels[-1]), rel=0.02)
    assert gains[0] == pytest.approx(1000.0, rel=0.02)


def test_gain_table_fails_on_a_short_sweep():
    flat = lambda v: np.full_like(v, 400.0)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.gain_table(sweep(flat, 0.2), sweep(flat, -0.4))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.gain_table({"vod": np.zeros(3), "vid": np.zeros(3)}, sweep(flat, -0.4))


def test_wire_load(tmp_path):
    path = tmp_path / "wires.inc"
    path.write_text("xwap   ap  vss cparasitic c=110f\nxwbp bp vss cparasitic c=225f\n")
    assert model_blocks.wire_load(path, "bp") == pytest.approx(225e-15)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.wire_load(path, "cmfb")


def test_compose_leaves_out_cells_that_the_netlist_holds(tmp_path):
    (tmp_path / "ota.spice").write_text(".subckt nyala_ota a b\n.ends\n")
    (tmp_path / "extra.spice").write_text(".subckt other a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nyala_ota a b\nr1 a b 1\n.ends\n")
    body = "* title\n.include $ROOT/ota.spice\n.include $ROOT/extra.spice\nr1 a 0 1\n"
    deck = model_blocks.compose(body, "header.spice", netlist, root=tmp_path)
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include header.spice", f".include {netlist}"]
    assert f".include {tmp_path / 'extra.spice'}" in lines
    assert f".include {tmp_path / 'ota.spice'}" not in lines
    with pytest.raises(model_blocks.BlockError):
        model_blocks.compose("* t\n.include $ROOT/missing.spice\n", "h", netlist,
                             root=tmp_path)


def test_parameter_file_round_trip_and_garbage(tmp_path):
    stage1 = mash.Integrator(mash.G1, pole_error=2e-5, gain_error=-1e-3, settling=1e-5,
                             levels=(0.0, 0.3), pole_errors=(2e-5, 4e-5))
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"stage1": mash.integrator_to_dict(stage1),
                                "stage2": mash.integrator_to_dict(mash.IDEAL_STAGE2),
                                "in_band_noise_v": 1.2e-5}))
    loaded = model_blocks.load_parameters(path)
    assert loaded["stage1"] == stage1
    assert loaded["in_band_noise_v"] == 1.2e-5
    path.write_text('{"stage1": {"g": 0.33, "gain": 1}}')
    with pytest.raises(model_blocks.BlockError):
        model_blocks.load_parameters(path)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.load_parameters(tmp_path / "none.json")


def test_compose_names_initial_conditions_as_the_extraction_does(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nyala_int1_core a b\nX12 vss xota_cmfb xota_foldn vss nm\n.ends\n")
    body = ("* title\n.ic v(xint1.xota.cmfb)=0.24 v(outp)=0.55\n"
            "+ v(xint1.xota.tail)=0.8 v(xint1.bp)=0.3\nr1 a 0 1\n")
    deck = model_blocks.compose(body, "header.spice", netlist, root=tmp_path).splitlines()
    assert deck[3] == ".ic v(xint1.xota_cmfb)=0.24 v(outp)=0.55"
    # a net that the extraction does not hold keeps its name
    assert deck[4] == "+ v(xint1.xota.tail)=0.8 v(xint1.bp)=0.3"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt nyala_ota a b\nXM4 foldp cmfb vss vss nm\n.ends\n")
    deck = model_blocks.compose(body, "header.spice", schematic, root=tmp_path).splitlines()
    assert deck[3] == ".ic v(xint1.xota.cmfb)=0.24 v(outp)=0.55"
