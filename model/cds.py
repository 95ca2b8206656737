# ----------------------------------------------------------------------------
# cds.py  charge equations of the predictive CDS integrator
# ----------------------------------------------------------------------------
#
# The integrator is the predictive correlated-double-sampling type of
# C. C. Enz and G. C. Temes, "Circuit techniques for reducing the effects of
# op-amp imperfections: autozeroing, correlated double sampling, and chopper
# stabilization", section on gain compensation. The equations below are its
# charge balance, one side of the differential circuit, with the OTA as an
# ideal finite gain A (v_o = -A v_a) and the parasitic capacitance of nodes a
# and b. Node voltages are taken against the OTA's input common mode.
#
#   predict   node a joins Cc (far plate at vcmx), Cs2 (far plate at the
#             reference) and Cf2 (far plate at o); node b floats with Cf
#   integrate node a holds Cc and its own parasitic; node b joins Cs, Cf,
#             the far plate of Cc and the plates reset in the predict phase
#
# One clock cycle is then an affine map of the integrate phase's end state
# (v_o, v_a, v_b). Its eigenvalue next to 1 is the pole 1 - epsilon, and the
# input's share of that mode is the integrator's gain.

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class CdsNetwork:
    """Capacitors of one side (F) and the nominal gain g.

    cs is all the input capacitance that node b takes in while integrating,
    and the step's charge there is g * cf * step. The predictor puts
    predicted * g * cf2 * step on node a. c_b floats with Cf while
    predicting, and c_reset is the parasitic of plates that sit at vcmx
    while predicting and join node b while integrating.
    """

    g: float
    cs: float
    cf: float
    cc: float
    cs2: float
    cf2: float
    c_a: float = 0.0
    c_b: float = 0.0
    c_reset: float = 0.0
    predicted: float = 1.0


# nyala_int1_core: Cs 3 pF, Cf 9 pF, Cc 3 pF, Cs2 0.75 pF, Cf2 2.25 pF
INT1 = CdsNetwork(g=1 / 3, cs=3e-12, cf=9e-12, cc=3e-12, cs2=0.75e-12, cf2=2.25e-12)
# nyala_int2: Cv 0.75 + Cy1 0.25 + Cy2 0.25 pF on node b, Cf 1.5 pF, Cc 1 pF,
# Cv2 0.1875 pF, Cf2 0.375 pF. Only the V1 term is predicted, about two
# thirds of a typical step, which costs gain accuracy only.
INT2 = CdsNetwork(g=1 / 6, cs=1.25e-12, cf=1.5e-12, cc=1e-12, cs2=0.1875e-12,
                  cf2=0.375e-12, predicted=2 / 3)


def cycle(network, gain, state, step):
    """State (v_o, v_a, v_b) at the end of the next integrate phase."""
    n = network
    v_o, v_a, v_b = state

    # predict
    q_predict = n.predicted * n.g * n.cf2 * step
    v_a1 = ((n.cc * (v_a - v_b) + n.c_a * v_a - n.cf2 * v_o - q_predict)
            / (n.cc + n.c_a + n.cs2 + n.cf2 * (1 + gain)))
    v_o1 = -gain * v_a1
    v_b1 = v_b + n.cf * (v_o1 - v_o) / (n.cf + n.c_b)

    # integrate
    q_in = n.g * n.cf * step
    matrix = np.array([
        [n.cc + n.c_a, -n.cc],
        [gain * n.cf - n.cc, n.cf + n.c_b + n.cc + n.cs + n.c_reset],
    ])
    right = np.array([
        (n.cc + n.c_a) * v_a1,
        (n.cf + n.c_b) * v_b1 - n.cf * v_o1 - n.cc * v_a1 - q_in,
    ])
    v_a2, v_b2 = np.linalg.solve(matrix, right)
    return np.array([-gain * v_a2, v_a2, v_b2])


def cycle_map(network, gain):
    """M and c of state[n+1] = M state[n] + c step[n]."""
    if not gain > 0:
        raise ValueError(f"OTA gain {gain} is not positive")
    zero = np.zeros(3)
    c = cycle(network, gain, zero, 1.0)
    columns = [cycle(network, gain, unit, 0.0) for unit in np.eye(3)]
    return np.column_stack(columns), c


def pole_and_gain(network, gain):
    """(epsilon, gain error) of the integrator for an OTA gain in V/V.

    Each mode k of M passes r_k[0] (l_k . c) of a step to v_o, with
    l_k . r_k = 1. The integrator is the mode that passes the most, and its
    eigenvalue is the pole 1 - epsilon.
    """
    matrix, c = cycle_map(network, gain)
    values, right = np.linalg.eig(matrix)
    left = np.linalg.inv(right)
    passed = right[0, :] * (left @ c)
    index = int(np.argmax(np.abs(passed)))
    pole = values[index]
    if abs(pole.imag) > 1e-12 or not 0 < pole.real <= 1 + 1e-12:
        raise ValueError(f"integrator pole {pole} is not real and inside the unit circle")
    return float(1 - pole.real), float(passed[index].real / network.g - 1)


# ----------------------------------------------------------------------------
# Capacitors from a netlist
# ----------------------------------------------------------------------------

# each capacitor by the nets of its plates, positive side then negative side
INT1_PLATES = {
    "cs":  (("csp1", "csp2"), ("csn1", "csn2")),
    "cf":  (("bp", "outp"), ("bn", "outn")),
    "cc":  (("ap", "ccp"), ("an", "ccn")),
    "cs2": (("cs2p1", "cs2p2"), ("cs2n1", "cs2n2")),
    "cf2": (("cf2p", "outp"), ("cf2n", "outn")),
}
INT2_PLATES = {
    "cv":  (("cvp1", "cvp2"), ("cvn1", "cvn2")),
    "cv2": (("cv2p1", "cv2p2"), ("cv2n1", "cv2n2")),
    "cy1": (("cy1p1", "cy1p2"), ("cy1n1", "cy1n2")),
    "cy2": (("cy2p1", "cy2p2"), ("cy2n1", "cy2n2")),
    "cf":  (("bp", "outp"), ("bn", "outn")),
    "cc":  (("ap", "ccp"), ("an", "ccn")),
    "cf2": (("cf2p", "outp"), ("cf2n", "outn")),
}
INT1_CELLS = ("nyala_int1_core",)
INT2_CELLS = ("nyala_int2", "nyala_int2_input")

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def cmim_constants(header_text):
    """(area F/um^2, perimeter F/um) of cap_cmim at the corner of a sign-off header.

    The area term comes from the corner section of cornerCAP.lib that the
    header names, the perimeter term from capacitors_mod.lib beside it.
    """
    found = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text,
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ValueError("the header names no section of cornerCAP.lib")
    corner_lib, section = Path(found.group(1)), found.group(2)
    if not corner_lib.is_file():
        raise ValueError(f"{corner_lib} does not exist")
    text = corner_lib.read_text(errors="replace")
    body = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl",
                     text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"{corner_lib} has no section {section}")
    area = re.search(r"cap_carea\s*=\s*([\d.eE+*-]+)", body.group(1))
    if not area:
        raise ValueError(f"{corner_lib} section {section} sets no cap_carea")
    factors = area.group(1).split("*")
    area_f = float(np.prod([spice_number(factor) for factor in factors]))

    model_lib = corner_lib.parent / "capacitors_mod.lib"
    if not model_lib.is_file():
        raise ValueError(f"{model_lib} does not exist")
    perimeter = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*(\S+?)[\s)]",
                          model_lib.read_text(errors="replace"), re.IGNORECASE)
    if not perimeter:
        raise ValueError(f"{model_lib} gives cmim_core no CJSW")
    return area_f, spice_number(perimeter.group(1))


def netlist_capacitors(text, cells, plates, area, perimeter, source="netlist"):
    """Each named capacitor (F, mean of both sides) of the cells in a netlist text.

    Every cap_cmim between the same two nets is summed, so a capacitor drawn
    as several units reads as one.
    """
    found = {}
    seen = set()
    cell = None
    for line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
            continue
        if head == ".ends":
            cell = None
            continue
        if cell not in cells or not head.startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        if positional[-1].lower() != "cap_cmim":
            continue
        if len(positional) != 4:
            raise ValueError(f"{source}: cap_cmim {words[0]} in {cell} has "
                             f"{len(positional) - 2} nets")
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = spice_number(values["w"]) * 1e6
            length = spice_number(values["l"]) * 1e6
            count = spice_number(values.get("m", "1"))
        except KeyError as error:
            raise ValueError(f"{source}: cap_cmim {words[0]} in {cell} has no "
                             f"{error.args[0]}") from None
        nets = frozenset(net.lower() for net in positional[1:3])
        found[nets] = found.get(nets, 0.0) + count * (
            area * width * length + perimeter * 2 * (width + length))
        seen.add(cell)
    missing_cells = [name for name in cells if name not in seen]
    if missing_cells:
        raise ValueError(f"{source}: no cap_cmim in {', '.join(missing_cells)}")

    capacitors = {}
    for name, sides in plates.items():
        values = []
        for side in sides:
            key = frozenset(side)
            if key not in found:
                raise ValueError(f"{source}: no cap_cmim between {side[0]} and {side[1]} "
                                 f"in {' or '.join(cells)} ({name})")
            values.append(found[key])
        capacitors[name] = float(np.mean(values))
    return capacitors


def int1_network(capacitors, c_a=0.0, c_b=0.0):
    c = capacitors
    return CdsNetwork(g=c["cs"] / c["cf"], cs=c["cs"], cf=c["cf"], cc=c["cc"],
                      cs2=c["cs2"], cf2=c["cf2"], c_a=c_a, c_b=c_b)


def int2_network(capacitors, c_a=0.0, c_b=0.0):
    """int2 with g of its own DAC (Cy2 / Cf), as the model's stage 2 takes it."""
    c = capacitors
    return CdsNetwork(g=c["cy2"] / c["cf"], cs=c["cv"] + c["cy1"] + c["cy2"], cf=c["cf"],
                      cc=c["cc"], cs2=c["cv2"], cf2=c["cf2"], c_a=c_a, c_b=c_b,
                      predicted=INT2.predicted)


def e1_gain_error(int2_capacitors, v1_error=0.0, y2_error=0.0, g1=1 / 3):
    """Gain error of E1 against stage 2's own DAC, as model.mash.simulate takes it.

    Stage 2 weighs V1 by Cv (1 + v1_error) against its y2 DAC's
    Cy2 (1 + y2_error), and the combiner assumes the ratio 1 / g1. y1's
    plates equal y2's, so only the V1 weight is taken.
    """
    c = int2_capacitors
    return float(c["cv"] * (1 + v1_error) / (c["cy2"] * (1 + y2_error)) * g1 - 1)
