# ----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEAD = [".subckt core a b g vss", "X0 a b cap_cmim l=22.36u w=22.36u"]


def device(name, drain, gate, source, width, ad, as_, l="2u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad}p pd=1u "
            f"as={as_}p ps=2u w={width}u l={l} pre_layout=0")


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    lines = merge_fingers.merge(HEAD + [device("X1", "a", "g", "b", 4, 0.5, 0.8),
                                        device("X2", "a", "g", "b", 4, 0.5, 0.8), ".ends"])
    assert lines[:2] == HEAD and lines[-1] == ".ends"
    assert len(lines) == 4
    merged = params(lines[2])
    assert merged["w"] == "8u" and merged["ng"] == "2" and merged["l"] == "2u"
    assert merged["ad"] == "1p" and merged["as"] == "1.6p"


def test_swapped_fingers_add_their_areas_to_the_right_side():
    lines = merge_fingers.merge([device("X1", "a", "g", "b", 4, 0.5, 0.8),
                                 device("X2", "b", "g", "a", 6, 0.3, 0.9)])
    assert len(lines) == 1
    merged = params(lines[0])
    assert lines[0].split()[1:4] == ["a", "g", "b"]
    assert merged["w"] == "10u" and merged["ng"] == "2"
    assert merged["ad"] == "1.4p" and merged["as"] == "1.1p"


@pytest.mark.parametrize("other", [device("X2", "a", "h", "b", 4, 0.5, 0.8),
                                   device("X2", "a", "g", "c", 4, 0.5, 0.8),
                                   device("X2", "a", "g", "b", 4, 0.5, 0.8, l="1u")])
def test_devices_that_differ_stay_apart(other):
    lines = merge_fingers.merge([device("X1", "a", "g", "b", 4, 0.5, 0.8), other])
    assert len(lines) == 2


def test_garbled_device_line_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X1 a g b vss sg13_lv_nmos w=4u l=2u junk"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X1 a g vss sg13_lv_nmos w=4u l=2u"])


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                           str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_command_line_writes_the_merged_netlist(tmp_path):
    result = run(tmp_path, "\n".join(HEAD + [device("X1", "a", "g", "b", 4, 0.5, 0.8),
                                             device("X2", "a", "g", "b", 4, 0.5, 0.8),
                                             ".ends"]) + "\n")
    assert result.returncode == 0, result.stderr
    assert "2 MOS devices as 1" in result.stdout
    assert (tmp_path / "out.spice").read_text().count("sg13_lv_nmos") == 1


@pytest.mark.parametrize("text", [None, "not a netlist\n", ".subckt c a\nX1 a g b vss\n+ sg13_lv_nmos w=1u l=1u\n.ends\n"])
def test_command_line_fails_on_bad_input(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
