#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py  Integrator OTA loop margins in frozen phases
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import stability_post as post
import stability_probe as probe

ROOT = Path(__file__).resolve().parent.parent

# The held transient's output common mode still moved 154 uV per cycle
# after 14 cycles at ss_cold (21 uV at tt), against the 200 uV that the
# operating point allows, and falls by about a third each cycle. The margins
# of a 14-cycle run equal those of a 30-cycle run to 0.1 degree.
CYCLES     = 18
SWEEP      = "dec 100 1 10G"
STEP_VOLTS = 0.01

# Maximum steps of the held transient, tried in turn. ngspice stopped on
# "timestep too small" at a clock edge (trouble at vrefp) with 20 ns at tt,
# with 10 ns at ss_cold and with 13 ns, and every step gives the same state.
MAX_STEPS = ("10n", "7n", "5n")

# The step run holds its charged-capacitor sources through 100 Mohm instead,
# because the companion model of a huge inductor loses the node voltages to
# round-off and stops the first time step. Leakage of tens of pA then moves
# the held voltages by a few mV, which the step cross-check tolerates.
STEP_SERIES = "r 1e8"

PHASES = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")


# ----------------------------------------------------------------------------
# Shared deck parts
# ----------------------------------------------------------------------------

def head(title, extra=()):
    lines = [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *[f".include {path}" for path in extra],
        ".options reltol=1e-4 num_threads=1",
    ]
    return "\n".join(lines) + "\n"


SOURCES = """
* supply, references and bias
vsup   vdd 0 {vdd}
vrefp0 vrefp0 0 0.80
rrefp  vrefp0 vrefp 100
crefp  vrefp 0 100p
vrefn0 vrefn0 0 0.30
rrefn  vrefn0 vrefn 100
crefn  vrefn 0 100p
vcm0   vcm0 0 0.55
rcm    vcm0 vcm 100
ccm    vcm 0 100p
vcmx0  vcmx0 0 0.30
rcmx   vcmx0 vcmx 100
ccmx   vcmx 0 100p
xbias  vbp vbpc vbnc vbn vdd 0 nyala_bias
"""

# Int1 holds y1 = 1 at a differential input of 0.5 V, so it integrates
# nothing. Int2 sees V1 = 0 and y1 = y2 = 1, whose DAC terms cancel.
HELD_INPUTS = """
* held inputs and bits
vinp0 inp0 0 0.80
vinn0 inn0 0 0.30
rinp  inp0 inp 1k
rinn  inn0 inn 1k
vv1p0 v1p0 0 0.55
vv1n0 v1n0 0 0.55
rv1p  v1p0 v1p 1k
rv1n  v1n0 v1n 1k
rhi   yhi vdd 1k
rlo   ylo 0 1k
"""

SELECTS = """
* DAC selects
xsel1p yhi ylo {p1d} {p1db} d1pp d1pn vdd 0 nyala_dacsel
xsel1n ylo yhi {p1d} {p1db} d1np d1nn vdd 0 nyala_dacsel
xsel2p yhi ylo {p2d} {p2db} d2pp d2pn vdd 0 nyala_dacsel
xsel2n ylo yhi {p2d} {p2db} d2np d2nn vdd 0 nyala_dacsel
xsel3p ylo yhi {p1d} {p1db} e1pp e1pn vdd 0 nyala_dacsel
xsel3n yhi ylo {p1d} {p1db} e1np e1nn vdd 0 nyala_dacsel
xsel4p yhi ylo {p1d} {p1db} e2pp e2pn vdd 0 nyala_dacsel
xsel4n ylo yhi {p1d} {p1db} e2np e2nn vdd 0 nyala_dacsel
"""

# int2's switched V1 input with its summing and OTA input nodes held at vcmx
INT1_LOAD = """
xlatch1 {outp} {outn} {strobe} y1q y1qb vdd 0 nyala_latch
xload1 {outp} {outn} vcmx vcmx vcmx vcmx vcm vcmx {p1} {p1d} {p1db} {p2} {p2d} {p2db} vdd 0
+ nyala_int2_input
xwire1p {outp} 0 cparasitic c=60f
xwire1n {outn} 0 cparasitic c=60f
"""

INT2_LOAD = """
xlatch2 {outp} {outn} {strobe} y2q y2qb vdd 0 nyala_latch
"""


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

class SimulationError(Exception):
    pass


FATAL = ("error", "aborted", "singular matrix", "timestep too small",
         "simulation interrupted", "no such vector")


def run(deck_path, require_op=False):
    """Run one deck; its printed values stay in the .log, its messages in the .err.

    ngspice writes messages such as gmin stepping notes to stderr while its
    stdout is buffered, so one shared file can split a printed line in two.
    """
    log_path = deck_path.with_suffix(".log")
    error_path = deck_path.with_suffix(".err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=errors)
    text = (log_path.read_text(errors="replace") + "\n"
            + error_path.read_text(errors="replace")).lower()
    for line in text.splitlines():
        if any(word in line for word in FATAL):
            raise SimulationError(f"{deck_path.name}: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit {result.returncode}")
    # A failed operating point falls back to a transient one without an error.
    if require_op and "transient op" in text:
        raise SimulationError(f"{deck_path.name}: .op needed the transient fallback")
    return log_path


# ----------------------------------------------------------------------------
# Settled transient
# ----------------------------------------------------------------------------

def transient_deck(max_step):
    nodes = " ".join(f"v({node})" for node in post.TRANSIENT_NODES)
    stop = (CYCLES + 0.75) * post.PERIOD
    # the schematic core, whose nets the frozen-phase probes take by name
    return (head("stability: settled transient, held inputs",
                 [ROOT / "build/nyala_int1_core_schematic.sp", ROOT / "netlist/nyala_int2.sp",
                  ROOT / "benches/common_sources.inc"])
            # KLU in the transient alone, because it breaks .noise
            + ".options rshunt=1e12 klu\n"
            + HELD_INPUTS
            + SELECTS.format(p1d="p1d", p1db="p1db", p2d="p2d", p2db="p2db")
            + """
* integrators and their loads
xint1 inp inn o1p o1n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd 0 nyala_int1_core_schematic
xint2 v1p v1n o2p o2n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd 0 nyala_int2
"""
            + INT1_LOAD.format(outp="o1p", outn="o1n", strobe="s1", **{net: net for net in PHASES})
            + INT2_LOAD.format(outp="o2p", outn="o2n", strobe="s2")
            + """
.ic v(xint1.xota.cmfb)=0.24 v(o1p)=0.55 v(o1n)=0.55 v(xint1.ap)=0.3 v(xint1.an)=0.3
+ v(xint1.bp)=0.3 v(xint1.bn)=0.3
+ v(xint2.xota.cmfb)=0.24 v(o2p)=0.55 v(o2n)=0.55 v(xint2.ap)=0.3 v(xint2.an)=0.3
+ v(xint2.bp)=0.3 v(xint2.bn)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
            + f"tran 20n {stop:.6g} 0 {max_step}\n"
            + f"wrdata {post.TRANSIENT_FILE} {nodes}\n"
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------
# Frozen phase: operating point and loop gains
# ----------------------------------------------------------------------------

def phase_levels(active):
    """Rail of every phase net while phase `active` (p1 or p2) is on."""
    levels = {}
    for net in PHASES:
        inverted = net.endswith("b")
        on = net.startswith(active) != inverted
        levels[net] = "vdd" if on else "0"
    return levels


def frozen_circuit(state, point, probe_file, references=("vrefp", "vrefn"), title=None):
    levels = phase_levels(state.phase)
    strobe = "vdd" if point["strobe"] > 0.5 * point["vdd"] else "0"
    if state.integrator == "int1":
        inputs, selects, cell, load = ("inp inn", "d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn",
                                       "nyala_int1_core_probe", INT1_LOAD)
    else:
        inputs, selects, cell, load = ("v1p v1n", "e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn",
                                       "nyala_int2_probe", INT2_LOAD)
    phases = " ".join(levels[net] for net in PHASES)
    title = title or f"stability: {state.name}, {state.phase} frozen"
    return (head(title, [probe_file])
            + SOURCES
            + HELD_INPUTS
            + SELECTS.format(**levels)
            + "\n* integrator with static phases\n"
            + f"xint {inputs} outp outn {' '.join(references)} vcm vcmx {phases}\n"
            + f"+ {selects} vbp vbpc vbnc vbn vdd 0 {cell}\n"
            + load.format(outp="outp", outn="outn", strobe=strobe, **levels))


def write_probe(state, point, path, series=f"l {probe.BATTERY_HENRIES:g}"):
    ota_lines, core = probe.probe_ota(
        probe.find_subckt(os.environ["SIGNOFF_NETLIST"], "nyala_ota"))
    ota_lines = probe.with_batteries(ota_lines, post.OTA_BATTERIES, point, series)

    name = "nyala_int1_core" if state.integrator == "int1" else "nyala_int2"
    source = ROOT / ("build/nyala_int1_core.sp" if state.integrator == "int1"
                     else "netlist/nyala_int2.sp")
    integrator = probe.renamed(probe.find_subckt(source, name), name + "_probe",
                               ("nyala_ota", "nyala_ota_probe"))
    integrator = probe.with_batteries(
        integrator, post.INTEGRATOR_BATTERIES[state.role], point, series)
    # int2's V1 input: part of int2, and int1's load
    integrator += probe.find_subckt(ROOT / "netlist/nyala_int2.sp", "nyala_int2_input")

    path.write_text("\n".join(ota_lines + integrator) + "\n")
    return path, core


def frozen_deck(state, point, directory):
    probe_file, core = write_probe(state, point, directory / f"{state.name}_probe.sp")
    ota = "xint.xota"
    checks = ["v(outp)", "v(outn)", f"v({ota}.cmfb)"]
    checks += [f"l.{ota}.lbat_{instance}#branch" for instance in post.OTA_BATTERIES]
    checks += [f"l.xint.lbat_{instance}#branch"
               for instance in post.INTEGRATOR_BATTERIES[state.role]]
    for device, model in core:
        internal = f"@n.{ota}.{device}.n{model}"
        checks += [f"{internal}[vds]", f"{internal}[vdss]"]

    control = ["", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", "op"]
    control += [f"print {check}" for check in checks]
    for loop, sides in (("dm", ("p", "n")), ("cm", ("c",))):
        for kind, source in (("v", "vinj"), ("i", "iinj")):
            prefix = "@v" if kind == "v" else "@i"
            for side in sides:
                control.append(f"alter {prefix}.{ota}.{source}_{side}[acmag] = 1")
                if side == "n":
                    control.append(f"alter {prefix}.{ota}.{source}_{side}[acphase] = 180")
            control.append(f"ac {SWEEP}")
            control += loop_vectors(ota, loop, kind)
            control.append(f"wrdata {state.name}_{loop}_{kind}.txt "
                           "fwd_re fwd_im ret_re ret_im")
            for side in sides:
                control.append(f"alter {prefix}.{ota}.{source}_{side}[acmag] = 0")
    control += [".endc", ".end", ""]
    return frozen_circuit(state, point, probe_file.name) + "\n".join(control)


def loop_vectors(ota, loop, kind):
    """Forward and return quantities of one injection, as real and imaginary parts.

    Voltages: the forward node drives the gates, the return node is the net
    that the loop drives. Currents: the sense source carries the forward
    current into the gates, and the injection source carries the return
    current with the opposite sign.
    """
    sides = ("p", "n") if loop == "dm" else ("c",)

    def term(pattern):
        values = [pattern.format(side=side) for side in sides]
        return values[0] if len(values) == 1 else f"({values[0]} - {values[1]})"

    if kind == "v":
        returns = {"p": "v(xint.ap)", "n": "v(xint.an)", "c": f"v({ota}.cmfb)"}
        forward = term(f"v({ota}.probe_f{{side}})")
        back = (returns["c"] if loop == "cm"
                else f"({returns['p']} - {returns['n']})")
    else:
        forward = term(f"v.{ota}.vsen_{{side}}#branch")
        back = "-" + term(f"v.{ota}.vinj_{{side}}#branch")
    return [f"let fwd = {forward}", f"let ret = {back}",
            "let fwd_re = real(fwd)", "let fwd_im = imag(fwd)",
            "let ret_re = real(ret)", "let ret_im = imag(ret)"]


# ----------------------------------------------------------------------------
# Phase-2 settling step on int1
# ----------------------------------------------------------------------------

def step_deck(point, directory):
    state = post.STATES[0]
    probe_file, _ = write_probe(state, point, directory / "step_probe.sp", STEP_SERIES)
    start, edge = post.STEP_START, post.STEP_START + 1e-9
    high, low = 0.80 + STEP_VOLTS / 2, 0.30 - STEP_VOLTS / 2
    return (frozen_circuit(state, point, probe_file.name, ("refstepp", "refstepn"),
                           "stability: int1 phase-2 step")
            + f"""
* differential reference step into Cs
vstepp refstepp 0 pwl(0 0.80 {start:.4g} 0.80 {edge:.4g} {high})
vstepn refstepn 0 pwl(0 0.30 {start:.4g} 0.30 {edge:.4g} {low})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {post.STEP_STOP:.4g} 0 0.2n
let vod = v(outp) - v(outn)
wrdata {post.STEP_FILE} vod
.endc
.end
""")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        deck = directory / "tran.sp"
        for attempt, max_step in enumerate(MAX_STEPS, start=1):
            deck.write_text(transient_deck(max_step))
            try:
                run(deck)
                break
            except SimulationError as error:
                if "timestep too small" not in str(error) or attempt == len(MAX_STEPS):
                    raise
                # signoff voids a run whose output quotes an ngspice error,
                # so the reason stays in the failed attempt's own log
                kept = deck.with_name(f"tran_failed_{max_step}.log")
                deck.with_suffix(".log").rename(kept)
                deck.with_suffix(".err").rename(kept.with_suffix(".err"))
                print(f"note: held transient retried after maximum step {max_step}, "
                      f"reason in {kept.name}", file=sys.stderr)
        points = post.operating_points(directory / post.TRANSIENT_FILE, vdd, post.PERIOD)

        for state in post.STATES:
            deck = directory / f"{state.name}.sp"
            deck.write_text(frozen_deck(state, points[state.name], directory))
            run(deck, require_op=True)

        deck = directory / "step.sp"
        deck.write_text(step_deck(points[post.STATES[0].name], directory))
        run(deck, require_op=True)
    except (SimulationError, probe.NetlistError, post.BenchDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return post.report(directory, vdd, post.PERIOD)


if __name__ == "__main__":
    sys.exit(main())
