# ----------------------------------------------------------------------------
# test_logic_bench.py  combiner bench wrapper and its report parser
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, compile_bench, parse_run, run_all, run_vvp  # noqa: E402
from make_cases import read_case, write_case  # noqa: E402
from model.mash import registered_pairs, simulate  # noqa: E402

REPORT = """case = cases.txt
mismatch: valid = 1, y = 3, expected 1 from edges 4 and 5 at 5371000 ps
rows = 30
checked = 29
failures = 2
unknown_outputs = 1
done
"""

def short_case(path, cycles=30):
    record = simulate(0.3 * np.sin(2 * np.pi * np.arange(cycles) / 23))
    write_case(path, *registered_pairs(record["y1"], record["y2"]), ("short test case",))
    return path


def replace_row(path, index, text):
    lines = path.read_text().splitlines()
    rows = [number for number, line in enumerate(lines) if not line.startswith("#")]
    lines[rows[index]] = text
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Report parser
# ----------------------------------------------------------------------------

def test_report_known_answer():
    assert parse_run(REPORT, "case", rows=30) == {
        "checked": 29, "failures": 2, "unknown_outputs": 1}


def test_reset_report_needs_no_rows():
    text = REPORT.replace("rows = 30\n", "")
    assert parse_run(text, "reset")["unknown_outputs"] == 1


@pytest.mark.parametrize("edit", [
    ("failures = 2\n", ""),                       # missing figure
    ("failures = 2", "failures = two"),           # garbled figure
    ("done\n", ""),                               # bench stopped early
    ("unknown_outputs = 1", "unknown_outputs = 1\nunknown_outputs = 0"),
    ("checked = 29", "checked = 28"),             # one code not compared
    ("rows = 30", "rows = 29"),                   # case file read short
    ("done", "FATAL: error\ndone"),               # anything unexpected
])
def test_report_faults_fail(edit):
    with pytest.raises(BenchError):
        parse_run(REPORT.replace(*edit), "case", rows=30)


def test_reset_report_with_nothing_checked_fails():
    text = REPORT.replace("rows = 30\n", "").replace("checked = 29", "checked = 0")
    with pytest.raises(BenchError):
        parse_run(text, "reset")


# ----------------------------------------------------------------------------
# Benches in Icarus
# ----------------------------------------------------------------------------

def test_clean_case_and_reset_pass(tmp_path):
    cases = {"short": short_case(tmp_path / "short.txt")}
    results = run_all(tmp_path, cases)
    assert results["short"] == {"checked": 28, "failures": 0, "unknown_outputs": 0}
    assert results["reset"]["checked"] > 0
    assert results["reset"]["failures"] == 0
    assert results["reset"]["unknown_outputs"] == 0


def test_one_wrong_expected_code_is_one_failure(tmp_path):
    path = short_case(tmp_path / "short.txt")
    rows = read_case(path)
    wrong = 3 if rows[10, 2] != 3 else -3
    replace_row(path, 10, f"{rows[10, 0]} {rows[10, 1]} {wrong:+d}")
    assert run_all(tmp_path, {"short": path})["short"]["failures"] == 1


def test_garbled_row_stops_the_bench(tmp_path):
    path = short_case(tmp_path / "short.txt")
    replace_row(path, 5, "1 x -1")
    program = compile_bench(tmp_path)
    with pytest.raises(BenchError):
        run_vvp(program, tmp_path, "short", [f"+cases={path}"])
    with pytest.raises(BenchError):
        run_all(tmp_path, {"short": path})


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(BenchError):
        run_all(tmp_path, {"gone": tmp_path / "gone.txt"})


def test_broken_rtl_fails_to_compile(tmp_path):
    rtl = tmp_path / "nyala_combiner.sv"
    rtl.write_text("module nyala_combiner (input logic clk;\nendmodule\n")
    with pytest.raises(BenchError):
        compile_bench(tmp_path, rtl=rtl)


def test_planted_fault_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "combiner_y2_delayed.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    cases = {"short": short_case(tmp_path / "short.txt")}
    results = run_all(tmp_path, cases, rtl=tmp_path / "rtl" / "nyala_combiner.sv")
    assert results["short"]["failures"] > 0


def test_main_prints_two_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "CASES", {"short": short_case(tmp_path / "short.txt")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
