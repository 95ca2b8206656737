# ----------------------------------------------------------------------------
# test_stability_post.py  Tests of the loop-margin measurement
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("stability_post")
probe = load("stability_probe")

FREQ = np.logspace(0, 10, 1001)
A0   = 1000.0
F1   = 1e4
F2   = 1e7


def two_pole(freq, a0=A0, f1=F1, f2=F2):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(a0=A0, f1=F1, f2=F2):
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))
    return margin, unity


def write_injection(path, freq, forward, back):
    rows = ["frequency fwd_re fwd_im ret_re ret_im"]
    rows += [f"{f:.10e} {x.real:.10e} {x.imag:.10e} {y.real:.10e} {y.imag:.10e}"
             for f, x, y in zip(freq, forward, back)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Loop gain and margin
# ----------------------------------------------------------------------------

def test_two_pole_loop_margin_and_unity_frequency():
    margin, unity = two_pole_margin()
    measured, f_unity, low_end = post.loop_figures(FREQ, two_pole(FREQ))
    assert measured == pytest.approx(margin, abs=0.2)
    assert f_unity == pytest.approx(unity, rel=5e-3)
    assert low_end == pytest.approx(60.0, abs=0.01)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_leakage_below_the_plateau_is_ignored():
    # a 3 kHz high-pass from leakage leaves |T| below 1 at 1 Hz
    leaky = two_pole(FREQ) * (1j * FREQ / (1j * FREQ + 3e3))
    with pytest.raises(ValueError, match="below 1"):
        post.phase_margin(FREQ, leaky)
    margin, unity = two_pole_margin()
    measured, f_unity, low_end = post.loop_figures(FREQ, leaky)
    assert measured == pytest.approx(margin, abs=0.3)
    assert f_unity == pytest.approx(unity, rel=5e-3)
    assert low_end == pytest.approx(57.73, abs=0.05)
    with pytest.raises(post.BenchDataError, match="starts above"):
        post.loop_figures(FREQ[FREQ > 2e5], two_pole(FREQ[FREQ > 2e5]))


def test_second_pole_twice_as_far_raises_margin():
    near, _, _ = post.loop_figures(FREQ, two_pole(FREQ))
    far, _, _ = post.loop_figures(FREQ, two_pole(FREQ, f2=2 * F2))
    assert far - near > 10


@pytest.mark.parametrize("ratio", [0.05, 1.6])
def test_combined_injection_recovers_loop_gain(ratio):
    # Zs/ZL = ratio: voltage injection reads T(1 + r) + r, current T(1 + 1/r) + 1/r
    loop = two_pole(FREQ)
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    combined = post.combined_loop_gain(voltage, current)
    assert np.allclose(combined, loop, rtol=1e-9)
    assert abs(voltage[0]) > abs(loop[0]) * (1 + ratio / 2)


def test_middlebrook_sign_from_files(tmp_path):
    loop = two_pole(FREQ)
    forward = np.full(FREQ.size, 1.0 + 0j) / (1 + loop)
    write_injection(tmp_path / "v.txt", FREQ, forward, -loop * forward)
    freq, ratio = post.read_injection(tmp_path / "v.txt")
    assert np.allclose(freq, FREQ)
    assert np.allclose(ratio, loop)

    write_injection(tmp_path / "w.txt", FREQ, forward, loop * forward)
    _, wrong = post.read_injection(tmp_path / "w.txt")
    with pytest.raises(post.BenchDataError, match="positive at low frequency"):
        post.loop_figures(FREQ, wrong)


def test_loop_gain_needs_both_runs_and_dense_sweep(tmp_path):
    state = post.STATES[0]
    loop = two_pole(FREQ)
    forward = np.ones(FREQ.size, dtype=complex)
    for kind in ("v", "i"):
        write_injection(tmp_path / f"{state.name}_dm_{kind}.txt", FREQ, forward, -loop)
    freq, gain = post.loop_gain(tmp_path, state, "dm")
    # equal ratios from both runs combine to (T^2 - 1)/(2T + 2) = (T - 1)/2
    assert np.allclose(gain, (loop - 1) / 2)

    sparse = np.logspace(0, 10, 401)
    for kind in ("v", "i"):
        write_injection(tmp_path / f"{state.name}_cm_{kind}.txt", sparse,
                        np.ones(sparse.size), -two_pole(sparse))
    with pytest.raises(post.BenchDataError, match="50 points per decade"):
        post.loop_gain(tmp_path, state, "cm")

    (tmp_path / f"{state.name}_dm_i.txt").unlink()
    with pytest.raises(post.BenchDataError, match="not found"):
        post.loop_gain(tmp_path, state, "dm")


def test_garbled_injection_file_fails(tmp_path):
    path = tmp_path / "g.txt"
    path.write_text("frequency fwd_re fwd_im ret_re ret_im\n1 1 0 -100 0\n10 1 0 oops 0\n")
    with pytest.raises(post.BenchDataError, match="non-numeric"):
        post.read_injection(path)
    path.write_text("frequency fwd_re fwd_im ret_re\n1 1 0 -100\n10 1 0 -90\n")
    with pytest.raises(post.BenchDataError, match="missing column"):
        post.read_injection(path)
    path.write_text("")
    with pytest.raises(post.BenchDataError, match="empty"):
        post.read_injection(path)


def test_loop_that_never_crosses_fails():
    with pytest.raises(post.BenchDataError, match="stays above 1"):
        post.loop_figures(FREQ, two_pole(FREQ, a0=1e12, f1=1e3, f2=1e12))


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

def test_smallest_and_largest_in_both_orders():
    assert post.smallest({"m1": 0.20, "m8": 0.05}) == ("m8", 0.05)
    assert post.smallest({"m8": 0.05, "m1": 0.20}) == ("m8", 0.05)
    assert post.smallest({"m1": -0.01, "m8": 0.05}) == ("m1", -0.01)
    assert post.largest({"a": 1e-3, "b": 7e-3}) == ("b", 7e-3)
    assert post.largest({"b": 7e-3, "a": 1e-3}) == ("b", 7e-3)
    with pytest.raises(post.BenchDataError):
        post.smallest({})


def test_saturation_margins_pair_vds_with_vdss():
    figures = {"@n.x.xm1.n[vds]": 0.30, "@n.x.xm1.n[vdss]": 0.10,
               "@n.x.xm8.n[vds]": 0.12, "@n.x.xm8.n[vdss]": 0.15,
               "v(outp)": 0.5}
    margins = post.saturation_margins(figures)
    assert margins == pytest.approx({"@n.x.xm1.n": 0.20, "@n.x.xm8.n": -0.03})
    assert post.smallest(margins)[0] == "@n.x.xm8.n"
    del figures["@n.x.xm8.n[vdss]"]
    with pytest.raises(post.BenchDataError, match="without vdss"):
        post.saturation_margins(figures)
    with pytest.raises(post.BenchDataError, match="no device"):
        post.saturation_margins({"v(outp)": 0.5})


def test_read_printed_takes_device_parameters(tmp_path):
    log = tmp_path / "int1.log"
    log.write_text("Circuit: * stability\nv(outp) = 5.2e-01\n"
                   "@n.xint.xota.xm1.nsg13_lv_pmos[vds] = 4.8e-01\n"
                   "l.xint.lbat_xcfp#branch = -3.3e-11\nNo. of Data Rows : 1\n")
    values = post.read_printed(log)
    assert values == {"v(outp)": 0.52, "@n.xint.xota.xm1.nsg13_lv_pmos[vds]": 0.48,
                      "l.xint.lbat_xcfp#branch": -3.3e-11}
    log.write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(post.BenchDataError, match="no printed values"):
        post.read_printed(log)
    with pytest.raises(post.BenchDataError, match="not found"):
        post.read_printed(tmp_path / "int2.log")


def test_op_check_reads_common_mode_error_and_currents():
    figures = {"v(outp)": 0.530, "v(outn)": 0.520,
               "@n.x.xm1.n[vds]": 0.30, "@n.x.xm1.n[vdss]": 0.10,
               "l.xint.lbat_xcfp#branch": 2e-12, "l.xint.xota.lbat_xc1#branch": -5e-11}
    point = {"outp": 0.524, "outn": 0.518}
    error, device, margin, current = post.op_check(figures, point, 2)
    assert error == pytest.approx(0.004)
    assert device == "@n.x.xm1.n"
    assert margin == pytest.approx(0.20)
    assert current == pytest.approx(5e-11)
    with pytest.raises(post.BenchDataError, match="expected 3"):
        post.op_check(figures, point, 3)
    del figures["v(outn)"]
    with pytest.raises(post.BenchDataError, match="lacks"):
        post.op_check(figures, point, 2)


# ----------------------------------------------------------------------------
# Transient sampling
# ----------------------------------------------------------------------------

def write_transient(path, period=1e-6, cycles=4):
    time = np.linspace(0, cycles * period, cycles * 2000 + 1)
    high_two = (time % period) < period / 2
    columns = {"p1": np.where(high_two, 0.0, 1.2), "p2": np.where(high_two, 1.2, 0.0)}
    for integrator, base in (("int1", 0.1), ("int2", 0.2)):
        for index, (key, node) in enumerate(post.NODES[integrator].items()):
            # each net holds one level in phase 2 and 10 mV less in phase 1
            columns[node] = base + 0.01 * index + np.where(high_two, 0.01, 0.0)
    header = "time " + " ".join(f"v({node})" for node in columns)
    rows = [" ".join(f"{value:.10e}" for value in row)
            for row in np.column_stack([time, *columns.values()])]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_operating_points_sample_the_end_of_each_phase(tmp_path):
    write_transient(tmp_path / "tran.txt")
    points = post.operating_points(tmp_path / "tran.txt", 1.2, 1e-6)
    outp = list(post.NODES["int1"]).index("outp")
    assert points["int1"]["outp"] == pytest.approx(0.1 + 0.01 * outp + 0.01)
    assert points["int1_predict"]["outp"] == pytest.approx(0.1 + 0.01 * outp)
    assert points["int2"]["outp"] == pytest.approx(0.2 + 0.01 * outp)
    assert points["int2_predict"]["outp"] == pytest.approx(0.2 + 0.01 * outp + 0.01)
    assert points["int1"]["drift"] == pytest.approx(0.0, abs=1e-12)
    assert points["int1"]["time"] == pytest.approx(3.5e-6 - post.SAMPLE_LEAD, abs=1e-9)


def test_operating_points_missing_file_fails(tmp_path):
    with pytest.raises(post.BenchDataError, match="not found"):
        post.operating_points(tmp_path / "tran.txt", 1.2, 1e-6)


# ----------------------------------------------------------------------------
# Step cross-check
# ----------------------------------------------------------------------------

def test_overshoot_from_margin_known_points():
    assert post.overshoot_from_margin(65.53) == pytest.approx(4.32, abs=0.05)
    assert post.overshoot_from_margin(51.83) == pytest.approx(16.3, abs=0.3)
    assert post.overshoot_from_margin(77.0) == 0.0
    assert post.overshoot_from_margin(45.0) > post.overshoot_from_margin(60.0)


def second_order_step(zeta, start=1e-7, stop=2e-6, omega=2e7, step=-0.01, spike=0.0):
    time = np.linspace(0, stop, 20001)
    after = np.maximum(time - start, 0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * after) * (
        np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    response -= spike * np.exp(-after / 2e-9) * (after > 0)
    return time, 0.52 + step * response


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_step_overshoot_of_known_second_order(step):
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    time, value = second_order_step(zeta, step=step, spike=0.3)
    assert post.step_overshoot(time, value, 1e-7) == pytest.approx(expected, abs=0.1)


def test_step_overshoot_rejects_unsettled_and_flat_records():
    time, value = second_order_step(0.05, stop=4e-7)
    with pytest.raises(post.BenchDataError, match="not settled"):
        post.step_overshoot(time, value, 1e-7)
    with pytest.raises(post.BenchDataError, match="no step"):
        post.step_overshoot(time, np.full(time.size, 0.5), 1e-7)


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

OTA = """\
.subckt nyala_ota inp inn outp outn vcm p1 p1b p2 p2b vbp vbpc vbnc vbn vdd vss
XM1 tail vbp vdd vdd sg13_lv_pmos w=96u l=2u ng=8 m=1
XM2 foldp inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM3 foldn inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM4 foldp cmfb vss vss sg13_lv_nmos w=28u l=2u ng=7 m=1
XM5 foldn cmfb vss vss
+ sg13_lv_nmos w=28u l=2u ng=7 m=1
XC1 outp cmfb cap_cmim w=10.0e-6 l=10.0e-6 m=1
XM22 bp p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def test_probe_ota_splits_the_probed_gates(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text("* cells\n.include \"inner.spice\"\n")
    (tmp_path / "inner.spice").write_text(OTA)
    lines, core = probe.probe_ota(probe.find_subckt(path, "nyala_ota"))
    text = "\n".join(lines)
    assert lines[0].split()[1] == "nyala_ota_probe"
    assert "XM2 foldp probe_gp tail tail" in text
    assert "XM3 foldn probe_gn tail tail" in text
    assert "XM4 foldp probe_gc vss vss" in text and "XM5 foldn probe_gc vss vss" in text
    assert "XM22 bp p2 cmfb vss" in text
    assert "vinj_p probe_fp inp dc 0 ac 0" in text
    assert "vsen_c probe_fc probe_gc dc 0" in text
    assert "iinj_n vss probe_fn dc 0 ac 0" in text
    assert [device for device, _ in core] == ["xm1", "xm2", "xm3", "xm4", "xm5"]


def test_probe_ota_refuses_an_unexpected_netlist(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA.replace("XM5 foldn cmfb", "XM5 foldn vbn"))
    with pytest.raises(probe.NetlistError, match="CMFB sinks"):
        probe.probe_ota(probe.find_subckt(path, "nyala_ota"))
    with pytest.raises(probe.NetlistError, match="no subckt"):
        probe.find_subckt(path, "nyala_bias")
    with pytest.raises(probe.NetlistError, match="not found"):
        probe.find_subckt(tmp_path / "none.spice", "nyala_ota")


def test_batteries_hold_the_transient_voltage_across_each_capacitor(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(OTA)
    lines = probe.find_subckt(path, "nyala_ota")
    text = "\n".join(probe.with_batteries(lines, ["xc1"], {"outp": 0.52, "cmfb": 0.336}))
    assert "lbat_xc1 outp bat_xc1 1e+15" in text
    assert "vbat_xc1 bat_xc1 cmfb dc 0.184000000" in text
    with pytest.raises(probe.NetlistError, match="net 'cmfb'"):
        probe.with_batteries(lines, ["xc1"], {"outp": 0.52})
    with pytest.raises(probe.NetlistError, match="no instance"):
        probe.with_batteries(lines, ["xc9"], {"outp": 0.52, "cmfb": 0.336})


def test_renamed_swaps_exactly_one_instance():
    lines = [".subckt nyala_int2 a b vss", "xota a b vss nyala_ota", "xcf a b cap_cmim",
             ".ends nyala_int2"]
    copy = probe.renamed(lines, "nyala_int2_probe", ("nyala_ota", "nyala_ota_probe"))
    assert copy[0] == ".subckt nyala_int2_probe a b vss"
    assert copy[1] == "xota a b vss nyala_ota_probe"
    assert copy[-1] == ".ends"
    with pytest.raises(probe.NetlistError, match="0 instances"):
        probe.renamed(lines[:1] + lines[2:], "copy", ("nyala_ota", "nyala_ota_probe"))
