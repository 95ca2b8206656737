# ----------------------------------------------------------------------------
# test_model_capacitors.py  capacitors from netlists and the E1 path error
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import cds, mash

ROOT = Path(__file__).resolve().parents[1]
INT1 = ROOT / "netlist" / "nyala_int1_core.sp"
INT2 = ROOT / "netlist" / "nyala_int2.sp"

# the kit's cap_cmim at cap_typ
AREA      = 1.5e-15
PERIMETER = 40e-18

# figures of the model bench at tt (run of commit 3e17c85): int1's gain
# error, int2's V1 and y2 gain errors, pole errors and in-band noise
TT_STAGE1 = mash.Integrator(mash.G1, pole_error=3.87e-6, gain_error=2.629e-3,
                            settling=2.4e-6)
TT_STAGE2 = mash.Integrator(mash.G2, pole_error=1.16e-5, gain_error=-3.994e-3,
                            settling=2.4e-6)
TT_V1_ERROR, TT_Y2_ERROR = -4.44e-4, -3.994e-3
TT_NOISE = 11.07e-6
SEED = 7


def scaled(text, instance_pattern, factor):
    """The netlist with the named capacitors' area scaled by factor."""
    side = factor ** 0.5

    def scale(match):
        return f"{match.group(1)}={float(match.group(2)) * side:.4f}u"

    lines = []
    for line in text.splitlines():
        if re.match(instance_pattern, line):
            line = re.sub(r"\b([wl])=([\d.]+)u", scale, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def int2_capacitors(text):
    return cds.netlist_capacitors(text, cds.INT2_CELLS, cds.INT2_PLATES, AREA, PERIMETER)


def tt_sndr(e1_gain_error):
    return mash.sndr(mash.dbfs(-6), TT_STAGE1, TT_STAGE2, TT_NOISE, seed=SEED,
                     e1_gain_error=e1_gain_error)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_spice_numbers():
    assert cds.spice_number("22.36u") == pytest.approx(22.36e-6)
    assert cds.spice_number("16.33e-6") == pytest.approx(16.33e-6)
    assert cds.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        cds.spice_number("u22")


def test_int1_schematic_and_extraction_agree():
    unit = AREA * 22.36 ** 2 + PERIMETER * 4 * 22.36
    values = cds.netlist_capacitors(INT1.read_text(), cds.INT1_CELLS, cds.INT1_PLATES,
                                    AREA, PERIMETER)
    assert values["cs"] == pytest.approx(4 * unit)
    assert values["cf"] == pytest.approx(12 * unit)
    assert values["cs2"] == pytest.approx(unit)
    assert values["cf2"] == pytest.approx(3 * unit)
    assert cds.int1_network(values).g == pytest.approx(1 / 3)
    extracted = ("* extracted\n.subckt nyala_int1_core a b\n"
                 + "".join(f"X{k} {plus} {minus} cap_cmim l=22.36u w=22.36u\n"
                           for k, (plus, minus, count) in enumerate([
                               ("csp2", "csp1", 4), ("csn2", "csn1", 4), ("bp", "outp", 12),
                               ("bn", "outn", 12), ("ap", "ccp", 4), ("an", "ccn", 4),
                               ("cs2p2", "cs2p1", 1), ("cs2n2", "cs2n1", 1),
                               ("cf2p", "outp", 3), ("cf2n", "outn", 3)]) for _ in range(count))
                 + "C1 bp vss 69f\n.ends\n")
    assert cds.netlist_capacitors(extracted, cds.INT1_CELLS, cds.INT1_PLATES, AREA,
                                  PERIMETER) == pytest.approx(values)


def test_int2_perimeter_sets_its_ratio():
    values = int2_capacitors(INT2.read_text())
    assert values["cv"] / values["cf"] == pytest.approx(0.5008, abs=2e-4)
    assert values["cv"] / values["cy2"] == pytest.approx(2.9894, abs=2e-4)
    # without the perimeter term the ratios are the drawn ones
    plain = cds.netlist_capacitors(INT2.read_text(), cds.INT2_CELLS, cds.INT2_PLATES,
                                   AREA, 0.0)
    assert plain["cv"] / plain["cy2"] == pytest.approx(3.0, abs=2e-3)


def test_one_side_low_reads_as_the_mean():
    values = int2_capacitors(scaled(INT2.read_text(), r"^xcvp\s", 0.9))
    nominal = int2_capacitors(INT2.read_text())
    assert values["cv"] == pytest.approx(0.95 * nominal["cv"], rel=1e-3)


@pytest.mark.parametrize("instance, name", [("xcvn", "cv"), ("xcy2p", "cy2"), ("xcfn", "cf")])
def test_a_missing_capacitor_fails_by_name(instance, name):
    text = "\n".join(line for line in INT2.read_text().splitlines()
                     if not re.match(rf"^{instance}\s", line))
    with pytest.raises(ValueError, match=rf"no cap_cmim between .*\({name}\)"):
        int2_capacitors(text)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(ValueError, match="no cap_cmim in nyala_int1_core"):
        cds.netlist_capacitors(INT2.read_text(), cds.INT1_CELLS, cds.INT1_PLATES, AREA,
                               PERIMETER)
    with pytest.raises(ValueError, match="has no w"):
        cds.netlist_capacitors(".subckt nyala_int1_core a b\nx1 a b cap_cmim l=2u\n.ends\n",
                               cds.INT1_CELLS, cds.INT1_PLATES, AREA, PERIMETER)


def test_cmim_constants_follow_the_corner(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(
        ".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl\n"
        ".lib cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.endl\n")
    (tmp_path / "capacitors_mod.lib").write_text(
        ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    header = f".lib {tmp_path / 'cornerCAP.lib'} cap_bcs\n"
    area, perimeter = cds.cmim_constants(header)
    assert area == pytest.approx(1.35e-15)
    assert perimeter == pytest.approx(40e-18)
    with pytest.raises(ValueError, match="no section cap_wcs"):
        cds.cmim_constants(f".lib {tmp_path / 'cornerCAP.lib'} cap_wcs\n")
    with pytest.raises(ValueError, match="names no section"):
        cds.cmim_constants(".lib models.lib mos_tt\n")


# ----------------------------------------------------------------------------
# E1 path
# ----------------------------------------------------------------------------

def test_e1_gain_error_of_the_ratio_and_the_paths():
    values = int2_capacitors(INT2.read_text())
    assert cds.e1_gain_error(values) == pytest.approx(2.9894 / 3 - 1, abs=1e-4)
    # a V1 path 1 % high and a y2 path 1 % high cancel
    assert cds.e1_gain_error(values, 0.01, 0.01) == pytest.approx(cds.e1_gain_error(values))
    assert cds.e1_gain_error(values, 0.01) == pytest.approx(
        (1 + cds.e1_gain_error(values)) * 1.01 - 1)


def test_model_leak_is_both_stages_errors():
    # stage 2 reading E1 1 % high against stage 1's gain 1 % low cancels
    u = 0.2113 * mash.np.ones(400)
    low = mash.Integrator(mash.G1, gain_error=-0.01)
    record = mash.simulate(u, stage1=low, e1_gain_error=1 / 0.99 - 1)
    residual = mash.VREF * record["y"][20:] - u[20:-1]
    assert abs(residual.mean()) < 5e-3
    leak = mash.simulate(u, stage1=low)
    assert abs((mash.VREF * leak["y"][20:] - u[20:-1]).std()) > abs(residual.std())


def test_cv_low_moves_the_model_sndr():
    nominal = cds.e1_gain_error(int2_capacitors(INT2.read_text()), TT_V1_ERROR, TT_Y2_ERROR)
    low = cds.e1_gain_error(int2_capacitors(scaled(INT2.read_text(), r"^xcv[pn]\s", 0.92)),
                            TT_V1_ERROR, TT_Y2_ERROR)
    # the perimeter term does not scale, so 8 % of the area is 7.98 % of Cv
    assert low == pytest.approx(0.9202 * (1 + nominal) - 1, abs=1e-4)
    assert tt_sndr(nominal) > 82
    assert tt_sndr(low) < tt_sndr(nominal) - 3


@pytest.mark.xfail(strict=True, reason="listed miss: with the tt block runs' gains "
                   "(int1 +2.6e-3, int2's y2 path -4.0e-3) Cv 8 % low gives an E1 path "
                   "error of -0.077 and 78.7 dB, and 78.7 to 78.9 dB at every corner")
def test_cv_8_percent_low_fails_the_sndr_row():
    low = cds.e1_gain_error(int2_capacitors(scaled(INT2.read_text(), r"^xcv[pn]\s", 0.92)),
                            TT_V1_ERROR, TT_Y2_ERROR)
    assert tt_sndr(low) < 78
