# ----------------------------------------------------------------------------
# test_logic_flow.py  slack and routing figures of the stock flow
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_flow  # noqa: E402
from logic_flow import DESIGN, FlowError, corner_slacks, figures, route_violations  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_flow"


def work_tree(tmp_path):
    """A finished flow's four files, laid out as the flow writes them."""
    reports = tmp_path / "reports" / DESIGN
    logs = tmp_path / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_corner_slack.rpt", reports)
    for name in ("5_2_route.json", "5_2_route.log", "6_report.json"):
        shutil.copy(CASES / name, logs)
    return reports, logs


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(tmp_path):
    work_tree(tmp_path)
    assert figures(tmp_path) == {
        "route_violations": 0,
        "setup_slack_slow_ns": 387.0382,
        "setup_slack_fast_ns": 387.4723,
        "hold_slack_slow_ns": 0.9530,
        "hold_slack_fast_ns": 0.1083,
    }


def test_corners_are_read_by_name_in_any_order():
    text = ("corner check slack_ns\nfast hold 0.2\nslow setup 5.0\n"
            "fast setup 4.0\nslow hold 0.1\n")
    assert corner_slacks(text) == {("slow", "setup"): 5.0, ("fast", "setup"): 4.0,
                                   ("slow", "hold"): 0.1, ("fast", "hold"): 0.2}


@pytest.mark.parametrize("old, new", [
    ("fast hold 0.1083\n", ""),                   # missing corner
    ("corner check slack_ns\n", ""),              # missing header
    ("slow hold 0.9530", "slow hold n/a"),         # garbled number
    ("slow hold 0.9530", "slow hold 1e+30"),       # unconstrained
    ("fast setup", "typ setup"),                  # unknown corner
    ("slow setup 387.0382", "slow setup 387.0382\nslow setup 1.0"),
])
def test_bad_slack_report_fails(tmp_path, old, new):
    reports, _ = work_tree(tmp_path)
    edit(reports / "6_corner_slack.rpt", old, new)
    with pytest.raises(FlowError):
        figures(tmp_path)


@pytest.mark.parametrize("old, new", [
    # the corners' worst must be the flow's own, whichever corner holds it
    ('"finish__timing__hold__ws": 0.108344', '"finish__timing__hold__ws": 0.953'),
    ('"finish__timing__setup__ws": 387.038', '"finish__timing__setup__ws": 387.472'),
    ('"finish__timing__setup__ws": 387.038,\n', ""),
])
def test_slack_that_disagrees_with_the_flow_fails(tmp_path, old, new):
    _, logs = work_tree(tmp_path)
    edit(logs / "6_report.json", old, new)
    with pytest.raises(FlowError):
        figures(tmp_path)


def test_route_violations_known_answer():
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert route_violations('{"detailedroute__route__drc_errors": 3}', log) == 3


@pytest.mark.parametrize("metrics, log", [
    ('{"detailedroute__route__drc_errors": 3}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors__iter:0": 0}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": 0}', "[INFO DRT-0198] Complete detail routing.\n"),
    ('{"detailedroute__route__drc_errors": 0', "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_bad_route_report_fails(metrics, log):
    with pytest.raises(FlowError):
        route_violations(metrics, log)


def test_missing_report_fails(tmp_path, capsys):
    reports, _ = work_tree(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert logic_flow.main(["--reuse", "--work", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_main_prints_five_figures(tmp_path, capsys):
    work_tree(tmp_path)
    assert logic_flow.main(["--reuse", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 387.038",
        "setup_slack_fast_ns = 387.472",
        "hold_slack_slow_ns = 0.953",
        "hold_slack_fast_ns = 0.108",
    ]
