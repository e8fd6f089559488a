import math
import tomllib
from pathlib import Path

import pytest

from cotally import equations, readport, spice
from cotally.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]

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


# EQUATION AGAINST A SECOND SIMULATION
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_bus_time_within_a_factor_of_two_of_the_simulation_at_tt(kit_name, tmp_path):
    kit = get_kit(kit_name)
    sizing = tomllib.loads((ROOT / "sizing" / f"{kit_name}.toml").read_text())
    load = readport.bus_load_ff() * 1e-15
    for line, kind, index in (("0", "n", 0), ("1", "p", 1)):
        # D0 starts at the far rail and is driven while Select rises; Q_B0 decides the sense
        start, level = ("{vdd}", "{vdd}") if kind == "n" else ("0", "0")
        body = "\n".join([
            f".include {ROOT / 'cells' / kit_name / 'readport.spice'}",
            "XRD RS CS Q0 Q0 Q0 Q0 Q0 Q0 Q0 Q0 D0 D1 D2 D3 D4 D5 D6 D7 VDD 0 readport",
            "VDD VDD 0 {vdd}", f"VQ Q0 0 {level}", "VRS RS 0 {vdd}",
            "VCS CS 0 pwl(0 0 1n 0 1.01n {vdd})",
            f"CBUS D0 0 {load:.4g}", f".ic v(D0)={start}", ".csparam half={vdd/2}",
            ".control", "tran 2p 20n uic",
            "meas tran enabled when v(XRD.SEL)=$&half rise=1",
            f"meas tran crossed when v(D0)=$&half {'fall' if kind == 'n' else 'rise'}=1",
            "let taken = crossed - enabled", 'echo "taken = $&taken"', ".endc",
        ])
        result = spice.run(body, kit, "tt", tmp_path / kind, expect=("taken",))
        simulated = result["taken"]
        current = sizing["currents"]["tt"][index] / kit.min_w_um * sizing["roles"][f"read_{kind}"][0]
        equation = equations.bus_settle_time(load, kit.vdd, current)
        assert 0.5 <= equation / simulated <= 2, (kind, equation, simulated)
