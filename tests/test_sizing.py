import subprocess
import sys
from pathlib import Path

import pytest

from cotally import netlist, record, sizing, spice
from cotally.kits import get_kit

ROOT = Path(__file__).parent.parent


# SWITCH LENGTH
def test_shortest_quiet_takes_the_shortest_within_the_band():
    lengths = (0.15, 0.25, 0.5, 1.0)
    assert sizing.shortest_quiet(lengths, [4e-9, 2e-9, 1.2e-9, 1.0e-9]) == 0.5
    assert sizing.shortest_quiet(lengths, [1.0e-9, 2e-9, 1.2e-9, 4e-9]) == 0.15


def test_shortest_quiet_below_a_picoamp_is_quiet_enough():
    assert sizing.shortest_quiet((0.15, 0.5, 1.0), [0.9e-12, 0.1e-12, 0.01e-12]) == 0.15
    assert sizing.shortest_quiet((0.15, 0.5, 1.0), [1.1e-12, 0.1e-12, 0.01e-12]) == 0.5


def test_shortest_quiet_needs_pairs():
    with pytest.raises(sizing.SizingError):
        sizing.shortest_quiet((0.15, 0.5), [1e-9])


# RECORD CHECK
def test_compare_roles_allows_one_grid_step_only():
    roles = {role: [1.0, 0.15] for role in record.ROLES}
    near = dict(roles, cap_p=[1.005, 0.15])
    far = dict(roles, cap_p=[1.01, 0.15])
    assert sizing.compare_roles(near, roles) == []
    assert sizing.compare_roles(far, roles) == ["cap_p: [1.01, 0.15] against [1.0, 0.15]"]
    assert sizing.compare_roles(roles, far) == ["cap_p: [1.0, 0.15] against [1.01, 0.15]"]


# CHARACTERISATION
def dram_result(**changes):
    # 1 fC moves A by 0.1 V, so 10 fF; 0.4 fC into the 4 um2 reference on a 20 mV step is 5 fF per um2
    result = {"before0": 0.0, "stepped0": -0.05, "early0": -0.05, "late0": -0.05, "injected0": 0.05, "cref0": -4e-16,
              "before1": 1.8, "stepped1": 1.82, "early1": 1.82, "late1": 1.82, "injected1": 1.72, "cref1": 4e-16,
              "held0": 1.71, "held1": 1.62}
    result.update(changes)
    return result


def test_dram_points_hand_calculation():
    zero, one = sizing.dram_points(get_kit("sky130"), dram_result(), 1.8, 1.0, "tt")
    assert zero["capacitance"] == pytest.approx(10e-15)
    assert one["capacitance"] == pytest.approx(10e-15)
    assert one["cap_per_um2"] == pytest.approx(5e-15)
    assert (zero["charge_step"], one["charge_step"]) == pytest.approx((-0.5e-15, 0.2e-15))
    assert (zero["leakage"], one["leakage"]) == pytest.approx((0.0, 0.0))
    assert (zero["disturb_level"], one["disturb_level"]) == pytest.approx((0.95, 0.9))


def test_dram_points_leakage_from_the_slope():
    zero, _ = sizing.dram_points(get_kit("sky130"), dram_result(late0=-0.04, injected0=0.06), 1.8, 1.0, "tt")
    # 10 mV in 0.5 us on 10 fF is 0.2 nA
    assert zero["leakage"] == pytest.approx(0.2e-9, rel=0.05)


def test_dram_points_refuse_a_negative_capacitance():
    with pytest.raises(sizing.SizingError, match="stored 0"):
        sizing.dram_points(get_kit("sky130"), dram_result(injected0=-0.1), 1.8, 1.0, "tt")
    with pytest.raises(sizing.SizingError, match="stored 1"):
        sizing.dram_points(get_kit("sky130"), dram_result(cref1=-4e-16), 1.8, 1.0, "tt")


# EQUATION AGAINST SIMULATION
@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
def test_droop_equation_against_simulation_at_tt(kit_name, tmp_path):
    kit = get_kit(kit_name)
    roles = record.load(ROOT / "sizing" / f"{kit_name}.toml", kit_name)["roles"]
    equation, simulated = sizing.droop_against_simulation(kit, roles, tmp_path, "tt", workers=4)
    assert 0.5 < equation / simulated < 2.0, (equation, simulated)


# COMMAND LINE
def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "cotally", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_unknown_kit_is_named_and_nothing_is_written(tmp_path):
    done = run_cli("emit", "--kit", "nokit", "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr
    assert not (tmp_path / "out").exists()
    done = run_cli("size", "--kit", "nokit")
    assert done.returncode == 2 and "nokit" in done.stderr


def test_emit_refuses_a_path_other_than_the_record_s(tmp_path):
    done = run_cli("emit", "--kit", "sg13g2", "--out", str(tmp_path / "out"), "--netlist", "jinja2")
    assert done.returncode == 1
    assert "Hdl21" in done.stderr
    assert not (tmp_path / "out").exists()


def test_emit_writes_every_cell(tmp_path):
    done = run_cli("emit", "--kit", "sg13g2", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.glob("*.spice")) == sorted([f"{cell}.spice" for cell in netlist.CELLS] + ["operating.spice"])
    assert (tmp_path / "operating.spice").read_text() == (ROOT / "cells" / "sg13g2" / "operating.spice").read_text()


# SRAM DISTURB
def disturb_point(level, where):
    return {"where": where, "disturb_level": level}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_disturb_check_reports_the_lowest_level_in_either_order(order):
    points = [disturb_point(0.92, "tt stored 0"), disturb_point(0.81, "ss_85 stored 1")]
    assert sizing.disturb_check([points[index] for index in order]) == (0.81, "ss_85 stored 1")


def test_disturb_check_fails_just_under_the_floor():
    with pytest.raises(sizing.SizingError, match="0.749 of VDD at ss_85 stored 0"):
        sizing.disturb_check([disturb_point(0.9, "tt stored 0"), disturb_point(0.749, "ss_85 stored 0")])
    assert sizing.disturb_check([disturb_point(0.75, "tt stored 0")])[0] == 0.75


def test_disturb_check_needs_points():
    with pytest.raises(sizing.SizingError, match="no characterisation points"):
        sizing.disturb_check([])


def minimum_sram(monkeypatch, stack_um=None):
    monkeypatch.setattr(sizing, "SRAM_PULLDOWN_WIDTH", 1)
    monkeypatch.setattr(sizing, "SRAM_PULLUP_LENGTH", 1)
    monkeypatch.setattr(sizing, "SRAM_PULLUP_WIDTH_UM", 0.0)
    if stack_um is not None:
        first_roles = sizing.first_roles

        def wide_stack(*arguments):
            roles = first_roles(*arguments)
            roles["stack_n"] = [stack_um, roles["stack_n"][1]]
            return roles

        monkeypatch.setattr(sizing, "first_roles", wide_stack)


@pytest.mark.xfail(reason="with A refreshed through its own switch the minimum SG13G2 SRAM keeps 0.930 VDD at ss/85 C; "
                          "the flip came from a deck that drove A from an ideal source", strict=False)
def test_disturb_run_catches_a_minimum_sram_on_sg13g2(tmp_path, monkeypatch):
    minimum_sram(monkeypatch)
    kit = get_kit("sg13g2")
    _, points, _ = sizing.characterise(kit, tmp_path, 4, [kit.corner("ss_85")])
    with pytest.raises(sizing.SizingError, match="SRAM disturb"):
        sizing.disturb_check(points)


@pytest.mark.xfail(reason="since SG13G2 lines carry their finger counts, the 2 um stack on the minimum SRAM leaves "
                          "0.798 VDD at ss/85 C, over the 0.75 floor, so the disturb check has no case to catch "
                          "there; the 3 um case below is still caught", strict=False)
def test_disturb_run_catches_a_wide_stack_on_a_minimum_sram(tmp_path, monkeypatch):
    minimum_sram(monkeypatch, stack_um=2.0)
    kit = get_kit("sg13g2")
    _, points, _ = sizing.characterise(kit, tmp_path, 4, [kit.corner("ss_85")])
    with pytest.raises(sizing.SizingError, match="SRAM disturb"):
        sizing.disturb_check(points)


def test_disturb_run_catches_a_3um_stack_on_a_minimum_sram(tmp_path, monkeypatch):
    # A 3 um stack gives 0.690 VDD at ss/85 C.
    minimum_sram(monkeypatch, stack_um=3.0)
    kit = get_kit("sg13g2")
    _, points, _ = sizing.characterise(kit, tmp_path, 4, [kit.corner("ss_85")])
    with pytest.raises(sizing.SizingError, match="SRAM disturb"):
        sizing.disturb_check(points)


# WORST PICKS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_strongest_pull_up_in_either_order(order):
    pairs = [(300e-6, 100e-6), (200e-6, 90e-6)]
    assert sizing.strongest_pull_up([pairs[index] for index in order]) == (200e-6, 90e-6)


def test_strongest_pull_up_refuses_bad_currents():
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.strongest_pull_up([(300e-6, 100e-6), (0.0, 90e-6)])
    with pytest.raises(sizing.SizingError, match="no device currents"):
        sizing.strongest_pull_up([])


def test_worst_droop_in_either_order():
    assert sizing.worst_droop({"tt": 2.1, "ff_crossing": 2.9}) == (2.9, "ff_crossing")
    assert sizing.worst_droop({"ff_crossing": 2.9, "tt": 2.1}) == (2.9, "ff_crossing")
    with pytest.raises(sizing.SizingError):
        sizing.worst_droop({})


@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
def test_disturb_figure_against_the_hold_bench_at_tt(kit_name, tmp_path):
    # The characterised dip of one bit against Q_DUM in the counter, after the first hold pulse.
    kit = get_kit(kit_name)
    place = kit.corner("tt")
    _, points, _ = sizing.characterise(kit, tmp_path / "equation", 4, [place])
    characterised = 1 - next(point for point in points if point["where"] == "tt stored 0")["disturb_level"]
    body = sizing.bench_body("hold", ROOT / "cells" / kit_name).replace(".endc", "meas tran dum_held min v(Q_DUM) from=1.2201u to=1.35u\n.endc")
    bench = spice.run(body, kit, place, tmp_path / "bench", expect=("dum_held", "vdd_level"))
    simulated = 1 - bench["dum_held"] / bench["vdd_level"]
    assert 0.5 < characterised / simulated < 2.0, (characterised, simulated)


class Stopped(Exception):
    pass


def test_closing_that_misses_the_target_keeps_the_best_capacitor(tmp_path, monkeypatch):
    figures = iter([(4.0, "ff_crossing"), (3.4, "ff_crossing"), (3.6, "tt"), (3.5, "tt"), (3.4, "ff_crossing")])
    sides = []

    def hold(kit, roles, *arguments, **keywords):
        sides.append(roles["cap_p"][0])
        return (*next(figures), {"ff_crossing": 3.4})

    def stop(kit, roles, *arguments, **keywords):
        raise Stopped(roles["cap_p"])

    monkeypatch.setattr(sizing, "simulate_hold", hold)
    monkeypatch.setattr(sizing, "clock_margins", stop)
    with pytest.raises(Stopped) as caught:
        sizing.size("sg13g2", workers=4, out_root=tmp_path)
    assert len(sides) == 5
    assert caught.value.args[0] == [sides[1], sides[1]]
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_droop_limit_misses_just_past_the_limit_in_either_order(order):
    kit = get_kit("sky130")
    figures = [("tt", 10.0), ("ff_crossing", 10.001)]
    misses = sizing.droop_limit_misses(kit, dict(figures[index] for index in order))
    assert misses == ["dram_droop 10.001 % at ff_crossing (limit 10)"]
    assert sizing.droop_limit_misses(kit, {"tt": 10.0, "ss_85": 2.0}) == []


def test_size_outside_a_limit_writes_the_record_and_exits_non_zero(monkeypatch, capsys):
    written = {"kit": "sky130", "outside_limit": ["nonlinearity 3.2 at ss_85 (limit 3)"]}
    monkeypatch.setattr(sizing, "size", lambda *arguments, **keywords: written)
    monkeypatch.setattr(sizing, "summary", lambda record: "table")
    assert sizing.main("sky130", 1) == 1
    assert "is written, but outside the specification's limits: nonlinearity 3.2" in capsys.readouterr().err
    written["outside_limit"] = []
    assert sizing.main("sky130", 1) == 0


def test_failed_ngspice_run_is_named_and_nothing_is_written(tmp_path, monkeypatch):
    def broken(kit):
        return "VDN DN 0 {vdd}\nXN1 DN DN 0 0 no_such_model w=1 l=1\n.control\nop\n.endc"

    monkeypatch.setattr(sizing, "currents_body", broken)
    with pytest.raises(spice.SpiceError, match="currents_tt"):
        sizing.size("sg13g2", workers=2, out_root=tmp_path / "out")
    assert not (tmp_path / "out").exists()


# NARROW FINGERS
def test_a_narrow_finger_off_the_grid_is_refused_with_its_role():
    kit = get_kit("sg13g2")
    with pytest.raises(sizing.SizingError, match="role stack_n: a finger of 0.245 um"):
        sizing.check_fingers(kit, {"sram_n": [0.3, 0.13], "stack_n": [0.245, 0.13]})
    sizing.check_fingers(kit, {"sram_n": [0.3, 0.13], "stack_n": [0.25, 0.13]})


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_finger_of_the_record_can_be_drawn(kit_name):
    kit = get_kit(kit_name)
    sizing.check_fingers(kit, record.load(ROOT / "sizing" / f"{kit_name}.toml", kit_name)["roles"])


# COUNTER CLOCK
@pytest.mark.parametrize("order", [0, 1])
def test_check_clock_takes_the_least_margin_in_either_order(order):
    pairs = [("tt", 120.0), ("ff_m40", 97.0)]
    margins = dict(pairs if order == 0 else reversed(pairs))
    assert sizing.check_clock(margins) == (97.0, "ff_m40")


def test_check_clock_fails_just_under_the_floor():
    sizing.check_clock({"tt": sizing.CLOCK_MARGIN_PS + 0.1})
    with pytest.raises(sizing.SizingError, match="WRITE lies only"):
        sizing.check_clock({"tt": 120.0, "ss_85": sizing.CLOCK_MARGIN_PS - 0.1})
    with pytest.raises(sizing.SizingError):
        sizing.check_clock({})


def test_counter_drivers_and_sram_pull_up_take_the_same_width_on_both_kits():
    # The clock nets and SRAM nodes carry about the same wiring on both kits, so these devices
    # are sized in um and not in multiples of each kit's least width (0.42 and 0.15 um).
    widths = {}
    for name in ("sky130", "sg13g2"):
        kit = get_kit(name)
        roles = sizing.first_roles(kit, 1e-4, 4e-5, (kit.min_l_um, 0.5))
        widths[name] = {role: roles[role][0] for role in list(sizing.DRIVERS_UM) + ["sram_p"]}
        assert all(roles[role][1] == kit.min_l_um for role in sizing.DRIVERS_UM)
    assert widths["sky130"] == widths["sg13g2"]
    assert widths["sg13g2"]["hold_n"] == 0.84 and widths["sg13g2"]["hold_p"] == 1.68
    assert widths["sg13g2"]["sram_p"] == 0.42
