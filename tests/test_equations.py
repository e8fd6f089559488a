import pytest

from cotally import equations


# DROOP
def test_droop_hand_calculation():
    # 0.8 fC of leakage over 1 us against a 0.2 fC step the other way, on 10 fF
    assert equations.droop(-0.2e-15, 1e-9, 10e-15) == pytest.approx(0.08)
    assert equations.droop_pct(-0.2e-15, 1e-9, 10e-15, 1.6) == pytest.approx(5.0)


def test_droop_needs_positive_capacitance():
    with pytest.raises(ValueError, match="capacitance"):
        equations.droop(0, 1e-9, 0)


def test_capacitance_needed_meets_target_exactly():
    needed = equations.capacitance_needed(0.1e-15, 1e-9, 1.8)
    assert equations.droop_pct(0.1e-15, 1e-9, needed, 1.8) == pytest.approx(equations.DROOP_TARGET_PCT)


def point(charge_step, leakage=0.0, side=1.0, capacitance=10e-15, per_area=8e-15, vdd=1.8):
    return {"where": "case", "charge_step": charge_step, "leakage": leakage, "capacitance": capacitance,
            "cap_per_um2": per_area, "side_um": side, "vdd": vdd}


# CAPACITOR SIDE
def test_smallest_capacitor_is_a_bound_when_it_meets_the_target():
    # 10 fF with 0.5 fC gives 2.8 % of 1.8 V, under 3 %
    side, bound = equations.capacitor_side([point(0.5e-15)], min_side_um=1.0)
    assert (side, bound) == (1.0, True)


def test_just_past_the_target_grows_the_capacitor():
    # 0.55 fC on 10 fF is 3.06 % of 1.8 V
    side, bound = equations.capacitor_side([point(0.55e-15)], min_side_um=1.0)
    assert not bound
    assert side > 1.0
    grown = 10e-15 + 8e-15 * (side**2 - 1.0)
    assert equations.droop_pct(0.55e-15, 0.0, grown, 1.8) <= equations.DROOP_TARGET_PCT + 0.01


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_sets_the_side_in_either_order(order):
    points = [point(0.3e-15), point(1.2e-15)]
    side, _ = equations.capacitor_side([points[index] for index in order], min_side_um=0.42)
    alone, _ = equations.capacitor_side([point(1.2e-15)], min_side_um=0.42)
    assert side == alone


def test_no_points_fails():
    with pytest.raises(ValueError, match="no characterisation points"):
        equations.capacitor_side([], 1.0)


def test_garbled_point_fails():
    with pytest.raises(ValueError, match="per area"):
        equations.capacitor_side([point(1e-15, per_area=0.0)], 1.0)


# WRITE STACK
def test_stack_width_hand_calculation():
    # pull-up 0.42/0.45 at 100 uA per square is 93.3 uA; twice that through three 0.15 um devices
    # at 300 uA per square needs 3 * 2 * 93.3 * 0.15 / 300 = 0.28 um
    assert equations.stack_width(0.42, 0.45, 0.15, 300e-6, 100e-6) == pytest.approx(0.28)


def test_stack_width_grows_with_a_stronger_pull_up():
    weak = equations.stack_width(0.42, 0.45, 0.15, 300e-6, 100e-6)
    strong = equations.stack_width(0.42, 0.15, 0.15, 300e-6, 100e-6)
    assert strong == pytest.approx(3 * weak, abs=0.01)


def test_stack_width_rejects_bad_input():
    with pytest.raises(ValueError):
        equations.stack_width(0.42, 0.45, 0.15, 0.0, 100e-6)
