# ----------------------------------------------------------------------------
# test_cds.py  charge equations of the predictive CDS integrator
# ----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from model import cds

INT1 = replace(cds.INT1, c_a=0.3e-12, c_b=0.2e-12)


def iterate_pole(network, gain, cycles=400):
    state = np.array([0.1, 0.0, 0.0])
    for _ in range(cycles):
        state = cds.cycle(network, gain, state, 0.0)
    before = state
    after = cds.cycle(network, gain, state, 0.0)
    return 1 - after[0] / before[0]


def test_infinite_gain_is_an_ideal_integrator():
    epsilon, gain_error = cds.pole_and_gain(INT1, 1e9)
    assert abs(epsilon) < 1e-12
    assert abs(gain_error) < 1e-9
    state = cds.cycle(INT1, 1e9, np.zeros(3), 0.25)
    assert state[0] == pytest.approx(0.25 / 3, rel=1e-6)


def test_step_sign_and_size():
    # a positive step raises the output by g per volt, not by -g or 2g
    state = cds.cycle(INT1, 1e4, np.array([0.05, 0.0, 0.0]), 0.1)
    assert state[0] - 0.05 == pytest.approx(0.1 / 3, rel=1e-3)


def test_pole_error_falls_as_gain_squared():
    low = cds.pole_and_gain(INT1, 10 ** (45 / 20))[0]
    high = cds.pole_and_gain(INT1, 10 ** (55 / 20))[0]
    assert low / high == pytest.approx(10.0, rel=0.05)
    assert 1e-6 < low < 1e-4


def test_eigenvalue_matches_iteration():
    gain = 10 ** (40 / 20)
    assert cds.pole_and_gain(INT1, gain)[0] == pytest.approx(iterate_pole(INT1, gain),
                                                              rel=1e-6)


def test_node_a_capacitance_raises_the_error():
    gain = 10 ** (50 / 20)
    bare = cds.pole_and_gain(replace(INT1, c_a=0.0), gain)[0]
    loaded = cds.pole_and_gain(replace(INT1, c_a=1e-12), gain)[0]
    assert loaded > bare


def test_smaller_feedback_factor_of_int2_leaks_more():
    gain = 10 ** (50 / 20)
    assert cds.pole_and_gain(cds.INT2, gain)[0] > cds.pole_and_gain(cds.INT1, gain)[0]


def test_plain_integrator_limit_without_cds():
    # A huge Cc ties node a to vcmx while predicting, so nothing is stored and
    # the network is a plain integrator, whose pole error is Cs / (Cf A)
    plain = cds.CdsNetwork(g=1 / 3, cs=3e-12, cf=9e-12, cc=1e-6, cs2=0.0, cf2=1e-18,
                           predicted=0.0)
    gain = 1e3
    expected = (3e-12) / (9e-12 * gain)
    epsilon = cds.pole_and_gain(plain, gain)[0]
    assert epsilon == pytest.approx(expected, rel=0.05)


def test_gain_must_be_positive():
    with pytest.raises(ValueError):
        cds.pole_and_gain(INT1, 0.0)
    with pytest.raises(ValueError):
        cds.pole_and_gain(INT1, float("nan"))


@pytest.mark.parametrize("network, node_a, gain_db, planned", [
    (cds.INT1, 0.3e-12, 45, 2.2e-5),
    (cds.INT1, 0.3e-12, 50, 8.6e-6),
    (cds.INT2, 0.3e-12, 45, 8e-5),
    (cds.INT2, 0.3e-12, 50, 2.7e-5),
    (cds.INT2, 0.6e-12, 50, 3.6e-5),
])
def test_full_networks_near_the_planned_equation_check(network, node_a, gain_db, planned):
    # The architecture's equation-level check of the same phase table gave
    # these figures; its model is not given, so agreement within a factor
    # of two is asked, and every case stays far below the 2e-4 limit.
    epsilon = cds.pole_and_gain(replace(network, c_a=node_a), 10 ** (gain_db / 20))[0]
    assert planned / 2 < epsilon < planned * 2
    assert epsilon < 2e-4
