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


# SPIKE PERIOD AND SLOPE
def test_spike_period_hand_calculation():
    # 20 fF over 0.9 V at 10 pA is 18 fC / 10 pA = 1.8 ms, plus 50 ns of dead time
    assert equations.spike_period(20e-15, 1.8, 0.9, 10e-12, 50e-9) == pytest.approx(1.80005e-3)


def test_ramp_slope_hand_calculation():
    # 0.9 V over 1.8 ms is 500 V/s
    assert equations.ramp_slope(1.8, 0.9, 1.8e-3) == pytest.approx(500.0)


@pytest.mark.parametrize("vref", [1.8, 1.9])
def test_vref_at_or_above_vdd_fails(vref):
    with pytest.raises(ValueError, match="VREF"):
        equations.spike_period(20e-15, 1.8, vref, 10e-12, 0.0)


def test_vref_just_under_vdd_gives_a_short_period():
    # 20 fF over 1 mV at 10 pA is 2 us
    assert equations.spike_period(20e-15, 1.8, 1.799, 10e-12, 0.0) == pytest.approx(2e-6)


@pytest.mark.parametrize("arguments", [
    (0.0, 1.8, 0.9, 10e-12, 0.0),
    (20e-15, 1.8, 0.9, 0.0, 0.0),
    (20e-15, 1.8, 0.9, -10e-12, 0.0),
    (20e-15, 1.8, 0.9, 10e-12, -1e-9),
    (20e-15, float("nan"), 0.9, 10e-12, 0.0),
    (float("inf"), 1.8, 0.9, 10e-12, 0.0),
    (20e-15, 1.8, 0.0, 10e-12, 0.0),
    ("20f", 1.8, 0.9, 10e-12, 0.0),
])
def test_spike_period_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.spike_period(*arguments)


@pytest.mark.parametrize("period", [0.0, -1e-3, float("inf")])
def test_ramp_slope_rejects_bad_period(period):
    with pytest.raises(ValueError, match="period"):
        equations.ramp_slope(1.8, 0.9, period)


# COMPARATOR DELAY
def test_comparator_delay_on_a_slow_ramp():
    # sqrt(2 * 0.3 V * 10 fF / (20 uS * 500 V/s)) = sqrt(6e-13) = 774.6 ns, far above the 3 ns slew
    assert equations.comparator_delay(0.3, 10e-15, 20e-6, 500.0, 1e-6) == pytest.approx(774.597e-9, rel=1e-5)


def test_comparator_delay_on_a_fast_ramp_is_the_slew():
    # the ramp term is sqrt(6e-15 / 2e4) = 0.55 ns, so 0.3 V * 10 fF / 1 uA = 3 ns sets it
    assert equations.comparator_delay(0.3, 10e-15, 20e-6, 1e9, 1e-6) == pytest.approx(3e-9)


def test_comparator_delay_either_side_of_the_crossover():
    # the terms are equal at S = 2 * I_tail^2 / (gm * V_sw * C_out) = 2e-12 / 6e-20 = 3.33e7 V/s
    slower = equations.comparator_delay(0.3, 10e-15, 20e-6, 3.2e7, 1e-6)
    faster = equations.comparator_delay(0.3, 10e-15, 20e-6, 3.5e7, 1e-6)
    assert slower == pytest.approx(3.0619e-9, rel=1e-4)  # sqrt(6e-15 / 640)
    assert faster == pytest.approx(3e-9)


@pytest.mark.parametrize("index", range(5))
@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_comparator_delay_rejects_bad_input(index, bad):
    arguments = [0.3, 10e-15, 20e-6, 500.0, 1e-6]
    arguments[index] = bad
    with pytest.raises(ValueError):
        equations.comparator_delay(*arguments)


# DEAD TIME AND NONLINEARITY
def test_dead_time_hand_calculation():
    # 3 ns + 0.1 ns + 1 ns
    assert equations.dead_time(3e-9, 0.1e-9, 1e-9) == pytest.approx(4.1e-9)


@pytest.mark.parametrize("arguments", [(-1e-9, 0.1e-9, 1e-9), (3e-9, -0.1e-9, 1e-9), (3e-9, 0.1e-9, 0.0),
                                       (float("nan"), 0.1e-9, 1e-9)])
def test_dead_time_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.dead_time(*arguments)


def test_nonlinearity_hand_calculation():
    # 10 ns of dead time in a 1 us shortest period: 10 / 2000 = 0.5 %
    assert equations.nonlinearity_pct(10e-9, 1e-6) == pytest.approx(0.5)


def test_nonlinearity_just_inside_and_at_the_period():
    assert equations.nonlinearity_pct(0.999e-6, 1e-6) == pytest.approx(49.95)
    with pytest.raises(ValueError, match="shorter than the shortest period"):
        equations.nonlinearity_pct(1e-6, 1e-6)


@pytest.mark.parametrize("arguments", [(10e-9, 0.0), (-10e-9, 1e-6), (10e-9, float("inf"))])
def test_nonlinearity_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.nonlinearity_pct(*arguments)


# PULSE WIDTH
def test_pulse_width_hand_calculation():
    # 3 * 0.3 ns + 0.1 ns = 1.0 ns, and 5 * 0.3 ns + 0.1 ns = 1.6 ns
    assert equations.pulse_width(0.3e-9, 0.1e-9) == pytest.approx(1.0e-9)
    assert equations.pulse_width(0.3e-9, 0.1e-9, stages=5) == pytest.approx(1.6e-9)


@pytest.mark.parametrize("arguments", [(0.0, 0.1e-9, 3), (0.3e-9, -0.1e-9, 3), (0.3e-9, 0.1e-9, 0),
                                       (0.3e-9, 0.1e-9, 2.5), (0.3e-9, 0.1e-9, True)])
def test_pulse_width_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.pulse_width(*arguments)


# RESET
def test_reset_on_resistance_hand_calculation():
    # 1 ns / (5 * 20 fF) = 1e-9 / 1e-13 = 10 kohm
    assert equations.reset_on_resistance_max(1e-9, 20e-15) == pytest.approx(10e3)


def test_reset_at_exactly_w_over_5_and_just_past():
    assert equations.reset_settles(10e3, 1e-9, 20e-15)
    assert not equations.reset_settles(10.01e3, 1e-9, 20e-15)


def test_reset_shortfall_at_the_limit_and_just_past():
    # at 10 kohm the pulse is 5 time constants: 0.9 V * exp(-5) = 0.9 * 0.0067379 = 6.064 mV
    assert equations.reset_shortfall(1.8, 0.9, 1e-9, 10e3, 20e-15) == pytest.approx(6.0641e-3, rel=1e-4)
    # at 10.1 kohm it is 1 / 0.202 = 4.9505: 0.9 * 0.0070799 = 6.372 mV
    assert equations.reset_shortfall(1.8, 0.9, 1e-9, 10.1e3, 20e-15) == pytest.approx(6.3719e-3, rel=1e-4)


@pytest.mark.parametrize("arguments", [(0.0, 20e-15), (1e-9, 0.0), (1e-9, -20e-15), (float("nan"), 20e-15)])
def test_reset_on_resistance_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.reset_on_resistance_max(*arguments)


@pytest.mark.parametrize("arguments", [(1.8, 0.9, 1e-9, 0.0, 20e-15), (1.8, 0.9, 0.0, 10e3, 20e-15),
                                       (1.8, 2.0, 1e-9, 10e3, 20e-15), (1.8, 0.9, 1e-9, 10e3, float("inf"))])
def test_reset_shortfall_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.reset_shortfall(*arguments)


def test_reset_settles_rejects_bad_resistance():
    with pytest.raises(ValueError, match="r_on"):
        equations.reset_settles(-10e3, 1e-9, 20e-15)


# SUPPLY CURRENT
def test_supply_current_hand_calculation():
    # 20 fF * 0.9 V + 50 fF * 1.8 V + 10 fC = 18 + 90 + 10 = 118 fC per spike,
    # at 100 kHz 11.8 nA on top of 1 uA + 2 uA of bias
    current = equations.supply_current(1e-6, 2e-6, 100e3, 20e-15, 1.8, 0.9, 50e-15, 10e-15)
    assert current == pytest.approx(3.0118e-6)


def test_supply_current_in_the_dark_is_the_bias():
    assert equations.supply_current(1e-6, 2e-6, 0.0, 20e-15, 1.8, 0.9, 50e-15, 10e-15) == pytest.approx(3e-6)


@pytest.mark.parametrize("index, bad", [(0, 0.0), (1, -1e-6), (2, -1.0), (3, 0.0), (4, 0.0), (5, 1.8),
                                        (6, -50e-15), (7, float("nan")), (2, float("inf"))])
def test_supply_current_rejects_bad_input(index, bad):
    arguments = [1e-6, 2e-6, 100e3, 20e-15, 1.8, 0.9, 50e-15, 10e-15]
    arguments[index] = bad
    with pytest.raises(ValueError):
        equations.supply_current(*arguments)


# HEADROOM
def test_headroom_margin_hand_calculation():
    # 0.5 V - 0.25 V - 0.1 V
    assert equations.headroom_margin(0.5, 0.25) == pytest.approx(0.15)


def test_headroom_at_exactly_zero_and_just_under():
    assert equations.headroom_margin(0.5, 0.4) == pytest.approx(0.0, abs=1e-12)
    assert equations.headroom_met(0.5, 0.4)
    assert equations.headroom_margin(0.499, 0.4) == pytest.approx(-1e-3)
    assert not equations.headroom_met(0.499, 0.4)


@pytest.mark.parametrize("arguments", [(-0.5, 0.25), (0.5, 0.0), (0.5, -0.25), (float("nan"), 0.25), (None, 0.25)])
def test_headroom_margin_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.headroom_margin(*arguments)


@pytest.mark.parametrize("names", [("MN", "MP"), ("MP", "MN")])
def test_least_headroom_in_either_order(names):
    # MN: 0.3 - 0.1 - 0.1 = 0.1 V, MP: 0.6 - 0.45 - 0.1 = 0.05 V, so MP is least despite its larger V_DS
    figures = {"MN": (0.3, 0.1), "MP": (0.6, 0.45)}
    margin, name = equations.least_headroom({name: figures[name] for name in names})
    assert name == "MP"
    assert margin == pytest.approx(0.05)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_headroom_finds_a_negative_margin_anywhere(order):
    # M1 0.2 V, M2 -0.02 V, M3 0.03 V
    rows = [("M1", (0.5, 0.2)), ("M2", (0.28, 0.2)), ("M3", (0.33, 0.2))]
    margin, name = equations.least_headroom(dict(rows[index] for index in order))
    assert (name, round(margin, 9)) == ("M2", -0.02)


def test_least_headroom_of_nothing_fails():
    with pytest.raises(ValueError, match="no devices"):
        equations.least_headroom({})


def test_least_headroom_garbled_row_fails():
    with pytest.raises(ValueError, match="MR"):
        equations.least_headroom({"M1": (0.5, 0.2), "MR": (0.5,)})


# TRIP SIGMA
def test_device_sigma_hand_calculation():
    # 0.6 % at gm/Id = 20 /V is 0.3 mV, and hypot(3 mV, 0.3 mV) = 3.01496 mV
    assert equations.device_sigma(3e-3, 0.006, 20.0) == pytest.approx(3.01496e-3, rel=1e-5)


def test_combine_trip_sigma_hand_calculation():
    # the 4 mV mirror at gm_p / gm_n = 0.5 is 2 mV at the input: sqrt(2 * 9 + 2 * 4) = sqrt(26) = 5.099 mV
    assert equations.combine_trip_sigma(3e-3, 4e-3, 20e-6, 10e-6) == pytest.approx(5.0990e-3, rel=1e-4)


def test_trip_sigma_sky130_hand_calculation():
    # pair 2/1: 3.356 mV um * 1.056 * 1.0875 * 1.027 / sqrt(2) = 3.9581 / 1.41421 = 2.7988 mV
    # mirror 2/1: 5.856 / sqrt(2) = 4.1408 mV, times 10 uS / 20 uS = 2.0704 mV
    # no current-factor terms: sqrt(2 * 7.8334 + 2 * 4.2866) = sqrt(24.240) = 4.9234 mV
    sigma = equations.trip_sigma("sky130", 2.0, 1.0, 2.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=1e-6)
    assert sigma == pytest.approx(4.9234e-3, rel=1e-4)


def test_trip_sigma_sg13g2_hand_calculation():
    # pair 2/0.5 is 1 um2: 3.9 mV, and factuo 0.5 %, dw 4 nm / 2 um = 0.2 %, dl 2 nm / 0.5 um = 0.4 %
    # give sqrt(0.25 + 0.04 + 0.16) = 0.6708 %, which at gm/Id = 20 uS / 0.5 uA = 40 /V is 0.1677 mV,
    # so the pair is sqrt(15.21 + 0.0281) = 3.9036 mV
    # mirror 1/1: 2.2 mV, and sqrt(0.33^2 + 0.4^2 + 0.2^2) = 0.5558 % at 20 /V is 0.2779 mV, so 2.2175 mV,
    # which is 1.1087 mV at the input; sqrt(2 * 15.2381 + 2 * 1.2293) = sqrt(32.935) = 5.7389 mV
    sigma = equations.trip_sigma("sg13g2", 2.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=1e-6)
    assert sigma == pytest.approx(5.7389e-3, rel=1e-4)


def test_trip_sigma_grows_as_the_mirror_gains_on_the_pair():
    weak = equations.trip_sigma("sg13g2", 2.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=1e-6)
    strong = equations.trip_sigma("sg13g2", 2.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=20e-6, i_tail=1e-6)
    assert strong > weak


@pytest.mark.parametrize("arguments", [(-1e-3, 4e-3, 20e-6, 10e-6), (3e-3, 4e-3, 0.0, 10e-6),
                                       (3e-3, 4e-3, 20e-6, -10e-6), (3e-3, float("nan"), 20e-6, 10e-6)])
def test_combine_trip_sigma_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.combine_trip_sigma(*arguments)


@pytest.mark.parametrize("arguments", [(3e-3, 0.006, 0.0), (-3e-3, 0.006, 20.0), (3e-3, -0.006, 20.0)])
def test_device_sigma_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        equations.device_sigma(*arguments)


def test_trip_sigma_rejects_bad_input():
    with pytest.raises(ValueError, match="i_tail"):
        equations.trip_sigma("sg13g2", 2.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=0.0)
    with pytest.raises(ValueError, match="W"):
        equations.trip_sigma("sg13g2", 0.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=1e-6)


def test_trip_sigma_unknown_kit_names_itself():
    with pytest.raises(ValueError, match="nokit"):
        equations.trip_sigma("nokit", 2.0, 0.5, 1.0, 1.0, gm_n=20e-6, gm_p=10e-6, i_tail=1e-6)
