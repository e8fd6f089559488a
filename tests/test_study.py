from pathlib import Path

import pytest

from cotally import netlist, record, study, wiring
from cotally.kits import get_kit

ROOT = Path(__file__).parent.parent


def roles(kit_name):
    return record.load(ROOT / "sizing" / f"{kit_name}.toml", kit_name)["roles"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_two_stage_candidate_is_the_comparator_cell(kit_name):
    kit = get_kit(kit_name)
    plain = wiring.apply(kit, netlist.render(kit, roles(kit_name), cells=("comparator",)))["comparator"]
    assert study.comparator_text(kit, "two_stage", roles(kit_name)) == plain


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("name,devices,nets", [
    ("positive_feedback", 2, {"F"}),
    ("tail_boost", 6, {"B1", "B2"}),
])
def test_candidates_add_their_devices_inside_the_comparator(kit_name, name, devices, nets):
    kit = get_kit(kit_name)
    plain = netlist.render(kit, roles(kit_name))["comparator"]
    text = study.comparator_text(kit, name, roles(kit_name))
    body = text[text.index(".subckt comparator "):text.index(".ends")]
    added = [line for line in body.splitlines() if line.startswith("X") and line not in plain]
    assert len(added) == devices
    assert all(any(f" {net} " in line for line in added) for net in nets)
    assert text.splitlines()[1] == plain.splitlines()[1]  # same ports


def test_unknown_candidate_adds_nothing():
    kit = get_kit("sky130")
    assert study.extra_lines(kit, "none", roles("sky130")) == []
