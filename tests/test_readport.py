import math

import pytest

from cotally import equations, readport
from cotally.kits import get_kit

SKY130 = get_kit("sky130")


def test_bus_load_adds_drains_wire_and_reader():
    assert equations.bus_load(4, 1.5, 106.0, 0.2, 5.0) == pytest.approx(4 * 1.5 + 21.2 + 5.0)
    assert readport.bus_load_ff() == pytest.approx(4 * 1.5 + 4 * 26.5 * 0.2 + 5.0)


def test_settle_time_by_hand():
    # 32.2 fF swung by 0.9 V through two devices of 100 uA each: 50 uA, so 0.58 ns
    assert equations.bus_settle_time(32.2e-15, 1.8, 100e-6) == pytest.approx(32.2e-15 * 0.9 / 50e-6)


def test_minimum_width_is_a_bound_when_the_target_is_met():
    roles, figures = readport.size(SKY130, {"tt": [185e-6, 76e-6], "ss_85": [134e-6, 64e-6]})
    assert roles == {"read_n": [0.42, 0.15], "read_p": [0.42, 0.15]}
    assert figures["bound_n"] and figures["bound_p"]
    assert figures["access_n_ns"] < readport.ACCESS_TARGET_NS


def test_weakest_condition_sizes_each_device_in_either_order():
    for currents in ({"tt": [185e-6, 76e-6], "ss_85": [134e-6, 64e-6]}, {"ss_85": [134e-6, 64e-6], "tt": [185e-6, 76e-6]}):
        _, figures = readport.size(SKY130, currents)
        assert figures["worst_n_at"] == "ss_85" and figures["worst_p_at"] == "ss_85"
    _, figures = readport.size(SKY130, {"a": [134e-6, 80e-6], "b": [185e-6, 64e-6]})
    assert (figures["worst_n_at"], figures["worst_p_at"]) == ("a", "b")


def test_a_current_just_too_weak_for_the_target_widens_the_device():
    load = readport.bus_load_ff() * 1e-15
    # the current at which a minimum stack meets the target exactly
    exact = load * SKY130.vdd / 2 * 2 / (readport.ACCESS_TARGET_NS * 1e-9)
    roles, figures = readport.size(SKY130, {"tt": [exact * 1.001, exact * 1.001]})
    assert roles["read_n"][0] == 0.42 and figures["bound_n"]
    roles, figures = readport.size(SKY130, {"tt": [exact * 0.9, exact * 0.9]})
    assert roles["read_n"][0] > 0.42 and not figures["bound_n"]
    assert figures["access_n_ns"] <= readport.ACCESS_TARGET_NS * (1 + 1e-6)


@pytest.mark.parametrize("currents", [{}, {"tt": [0.0, 76e-6]}, {"tt": [math.nan, 76e-6]}, {"tt": [185e-6, -1e-6]}])
def test_missing_or_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        readport.size(SKY130, currents)
