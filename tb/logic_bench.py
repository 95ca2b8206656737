#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py  combiner benches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from make_cases import read_case  # noqa: E402

RTL = ROOT / "rtl" / "nyala_combiner.sv"
BENCH = ROOT / "tb" / "nyala_combiner_tb.sv"
CASES = {
    "model":   ROOT / "tests" / "cases" / "combiner_model.txt",
    "mash_dc": ROOT / "tests" / "cases" / "combiner_mash_dc.txt",
}
FIGURES = ("checked", "failures", "unknown_outputs")

_FIGURE = re.compile(r"(rows|checked|failures|unknown_outputs) = (\d+)")


class BenchError(Exception):
    """A bench that did not compile, run or report in full."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_bench(directory, rtl=RTL, bench=BENCH):
    for path in (rtl, bench):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    program = Path(directory) / "nyala_combiner_tb.vvp"
    log = Path(directory) / "compile.log"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(bench)],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is not installed: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed with status {result.returncode}:\n"
                         f"{(result.stdout + result.stderr).strip()}")
    return program


def run_vvp(program, directory, label, plusargs):
    try:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs],
                                capture_output=True, text=True, cwd=directory)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is not installed: {error}") from error
    text = result.stdout + result.stderr
    (Path(directory) / f"{label}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp ended with status {result.returncode}:\n{text.strip()}")
    return text


# ----------------------------------------------------------------------------
# Report of one run
# ----------------------------------------------------------------------------

def parse_run(text, label, rows=None):
    """checked, failures and unknown_outputs of one vvp run.

    rows None is the reset run. Otherwise the bench must have read exactly
    that many rows and checked one code fewer. Raises BenchError.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise BenchError(f"{label}: the bench did not finish")
    values = {}
    for line in lines[:-1]:
        if line.startswith("mismatch: ") or line.startswith("case = "):
            continue
        match = _FIGURE.fullmatch(line)
        if not match:
            raise BenchError(f"{label}: unexpected line '{line}'")
        name = match.group(1)
        if name in values:
            raise BenchError(f"{label}: {name} is reported twice")
        values[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the report")
    if rows is None:
        if "rows" in values:
            raise BenchError(f"{label}: the reset run reported rows")
    else:
        if values.get("rows") != rows:
            raise BenchError(f"{label}: the bench read {values.get('rows')} rows of {rows}")
        if values["checked"] != rows - 1:
            raise BenchError(f"{label}: {values['checked']} codes checked, "
                             f"the case has {rows - 1}")
    if values["checked"] == 0:
        raise BenchError(f"{label}: no code was checked")
    return {name: values[name] for name in FIGURES}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_all(directory, cases=None, rtl=RTL, bench=BENCH):
    """Each case file and the reset run; returns {label: figures}."""
    cases = CASES if cases is None else cases
    program = compile_bench(directory, rtl, bench)
    results = {}
    for label, path in cases.items():
        if not Path(path).is_file():
            raise BenchError(f"{label}: case file {path} is missing")
        try:
            rows = len(read_case(path))
        except ValueError as error:
            raise BenchError(f"{label}: {error}") from error
        text = run_vvp(program, directory, label, [f"+cases={Path(path).resolve()}"])
        results[label] = parse_run(text, label, rows)
    text = run_vvp(program, directory, "reset", ["+reset"])
    results["reset"] = parse_run(text, "reset")
    return results


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            directory = Path(os.environ["SIGNOFF_DIR"])
            directory.mkdir(parents=True, exist_ok=True)
            results = run_all(directory)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as directory:
                results = run_all(Path(directory))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label, figures in results.items():
        print(f"{label}: checked {figures['checked']}, failures {figures['failures']}, "
              f"unknown outputs {figures['unknown_outputs']}", file=sys.stderr)
    print(f"failures = {sum(figures['failures'] for figures in results.values())}")
    print(f"unknown_outputs = {sum(figures['unknown_outputs'] for figures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
