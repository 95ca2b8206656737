# ----------------------------------------------------------------------------
# test_stability_run.py  ngspice runner of the stability bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import stability  # noqa: E402
import stability_post as post  # noqa: E402

DIVIDER = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
{extra}
.endc
.end
"""


def test_printed_values_stay_whole_beside_messages(tmp_path):
    # the missing vector makes ngspice write a warning to stderr
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(extra="print v(nothere)"))
    log = stability.run(deck)
    values = post.read_printed(log)
    assert values["v(out)"] == pytest.approx(0.75, rel=1e-6)
    assert "nothere" in deck.with_suffix(".err").read_text()
    assert "nothere" not in log.read_text()


def test_an_error_on_stderr_fails_the_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.format(extra="let bad = v(nothere) * 2"))
    with pytest.raises(stability.SimulationError, match="error"):
        stability.run(deck)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(stability.SimulationError):
        stability.run(tmp_path / "absent.sp")
