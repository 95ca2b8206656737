# ----------------------------------------------------------------------------
# test_offset_spread.py  SNDR spread of the ideal modulator over offsets
# ----------------------------------------------------------------------------

import pytest

from model import sweep


def test_offset_spread_rows():
    rows = sweep.offset_spread(offsets=(0.0, 5e-3))
    assert [row["offset_v"] for row in rows] == [0.0, 5e-3]
    assert rows[0]["model_sndr_db"] == pytest.approx(89.24, abs=0.05)
    # the offset changes both records, so its effect is not lost on the way
    assert rows[0]["sndr_db"] != pytest.approx(rows[1]["sndr_db"], abs=0.1)
    assert all(row["hd2_dbc"] < -75 and row["hd3_dbc"] < -75 for row in rows)
