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

from dataclasses import dataclass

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
