import dataclasses
import shutil
from pathlib import Path

import pytest

from cotally import cli, frontend, netlist, record, sizing, wiring
from cotally.kits import get_kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "wiring"
CELLS = ("leaf", "top")
TEST_KIT = dataclasses.replace(get_kit("sky130"), nmos="nmos_model", pmos="pmos_model")


def schematics():
    return wiring.read_schematics(CASES, CELLS)


def extracted(folder="extracted"):
    return {cell: wiring.read_extracted(CASES / folder / f"{cell}.spice", cell) for cell in CELLS}


def committed_text(kit):
    text = (ROOT / "sizing" / f"{kit}.toml").read_text()
    return text.split("\n[wiring]\n", 1)[0] + "\n"


# ALLOWANCE FROM EXTRACTION
def test_a_coupling_capacitor_counts_in_full_on_both_nets():
    tables, negative = wiring.extracted_tables(CELLS, schematics(), extracted())
    assert tables["leaf"] == {"A": 1.5, "Y": 2.5, "VDD": 0.0, "VSS": 3.3, "N": 0.3}
    assert negative == {}


def test_each_child_extraction_is_taken_off_its_parent_net():
    tables, _ = wiring.extracted_tables(CELLS, schematics(), extracted())
    assert tables["top"] == {"IN": 0.25, "OUT": 0.25, "VDD": 0.0, "VSS": 4.0, "MID": 4.0}


def test_the_levels_add_up_to_the_flat_extraction():
    tables, _ = wiring.extracted_tables(CELLS, schematics(), extracted())
    flat = wiring.net_totals(wiring.capacitors(extracted()["top"]), str.casefold)
    leaf = tables["leaf"]
    assert flat["mid"] * 1e15 == pytest.approx(tables["top"]["MID"] + leaf["Y"] + leaf["A"])
    assert flat["in"] * 1e15 == pytest.approx(tables["top"]["IN"] + leaf["A"])


def test_a_coupling_shorted_by_the_parent_counts_on_neither_net():
    caps = [("A", "Y", 1e-15), ("A", "VSS", 2e-15)]
    assert dict(wiring.net_totals(caps, lambda net: "z" if net in ("A", "Y") else net)) == {"z": 2e-15, "VSS": 2e-15}


@pytest.mark.parametrize("pairs", [(("A", -0.2), ("B", 0.2)), (("B", 0.2), ("A", -0.2))])
def test_a_figure_below_zero_is_held_at_zero_in_either_order(pairs):
    assert wiring.rounded(dict(pairs)) == {"A": 0.0, "B": 0.2}


def test_a_missing_extracted_netlist_fails():
    with pytest.raises(wiring.WiringError, match="no extracted netlist of leaf"):
        wiring.read_extracted(CASES / "none" / "leaf.spice", "leaf")


def test_an_unparsed_line_fails_with_its_place():
    with pytest.raises(wiring.WiringError, match=r"garbled/leaf.spice:\d+: unparsed line"):
        extracted("garbled")


def test_a_garbled_capacitance_fails():
    with pytest.raises(wiring.WiringError, match="'2e-15x' is not a number"):
        extracted("garbled_value")


def test_an_extraction_that_lacks_a_schematic_net_fails():
    with pytest.raises(wiring.WiringError, match="extraction of leaf lacks the schematic's net N"):
        wiring.extracted_tables(CELLS, schematics(), extracted("lacking"))


def test_ports_in_another_order_fail():
    with pytest.raises(wiring.WiringError, match="ports A VDD Y VSS differ"):
        wiring.extracted_tables(["leaf"], schematics(), {"leaf": wiring.read_extracted(CASES / "ports_swapped" / "leaf.spice", "leaf")})


def test_a_child_with_no_extraction_fails():
    found = extracted()
    del found["leaf"]
    with pytest.raises(wiring.WiringError, match="X1 is a leaf, which has no extraction"):
        wiring.extracted_tables(["top"], schematics(), found)


# ALLOWANCE BORROWED FROM THE OTHER KIT
def test_a_net_is_scaled_by_the_square_root_of_the_area_ratio():
    small = wiring.read_schematics(CASES / "small", CELLS)
    other, _ = wiring.extracted_tables(CELLS, schematics(), extracted())
    tables, sources = wiring.borrowed_tables(TEST_KIT, TEST_KIT, ["leaf"], small, schematics(), other)
    assert sources["leaf"]["area_ratio"] == 0.5
    assert sources["leaf"]["scale"] == 0.7071
    assert tables["leaf"] == {"A": 1.06, "Y": 1.77, "VDD": 0.0, "VSS": 2.33, "N": 0.21}


@pytest.mark.parametrize("cell,units", [
    ("leaf", {"A": 2, "Y": 1, "VDD": 1, "VSS": 1, "N": 1}),
    ("top", {"IN": 1, "OUT": 1, "VDD": 1, "VSS": 1, "MID": 1}),
])
def test_a_cell_with_no_counterpart_takes_the_default_per_gate(cell, units):
    # A net that drives no gate, or only a child's pin, still takes one unit.
    tables, sources = wiring.borrowed_tables(TEST_KIT, TEST_KIT, [cell], schematics(), schematics(), {})
    assert tables[cell] == {net: round(wiring.DEFAULT_FF_PER_GATE * count, 2) for net, count in units.items()}
    assert sources[cell] == {"from": "default"}


def test_a_net_with_no_counterpart_takes_the_default_and_is_listed():
    other, _ = wiring.extracted_tables(CELLS, schematics(), extracted())
    del other["leaf"]["N"]
    tables, sources = wiring.borrowed_tables(TEST_KIT, TEST_KIT, ["leaf"], schematics(), schematics(), other)
    assert tables["leaf"]["N"] == wiring.DEFAULT_FF_PER_GATE
    assert tables["leaf"]["A"] == 1.5
    assert sources["leaf"]["defaulted"] == ["N"]


# DECKS
def test_capacitors_go_inside_their_own_subcircuit():
    table, _ = wiring.extracted_tables(CELLS, schematics(), extracted())
    texts = {cell: (CASES / f"{cell}.spice").read_text() for cell in CELLS}
    placed = wiring.insert(texts, table)
    leaf = placed["leaf"].split(".subckt leaf", 1)[1].split(".ends", 1)[0]
    assert "Cwire_A A VSS 1.5f" in leaf and "Cwire_N N VSS 0.3f" in leaf
    assert "Cwire_VSS" not in leaf and "Cwire_VDD" not in leaf
    top = placed["top"].split(".subckt top", 1)[1].split(".ends", 1)[0]
    assert "Cwire_MID MID VSS 4f" in top and "Cwire_N" not in top
    assert placed["top"].rstrip().endswith(".ends")


def test_a_cell_with_no_ground_port_takes_node_zero():
    texts = netlist.render("sky130", record.load(ROOT / "sizing" / "sky130.toml", "sky130")["roles"], cells=("reset",))
    placed = wiring.insert(texts, {"reset": {"CLKB": 1.5, "VDD": 1.2}})
    assert "Cwire_CLKB CLKB 0 1.5f" in placed["reset"]


def test_a_cell_that_the_table_lacks_fails():
    with pytest.raises(wiring.WiringError, match="no allowance for top"):
        wiring.insert({"top": (CASES / "top.spice").read_text()}, {"leaf": {"A": 1.0}})


def test_decks_without_a_loaded_allowance_fail(monkeypatch):
    monkeypatch.setattr(wiring, "ACTIVE", {})
    with pytest.raises(wiring.WiringError, match="no wiring allowance is loaded for sky130"):
        wiring.apply("sky130", {})


def test_a_flat_deck_takes_the_allowance_of_the_nets_it_draws(monkeypatch):
    monkeypatch.setattr(wiring, "ACTIVE", {"sky130": {"comparator": {"X": 1.92, "CMP": 0.0}}})
    assert wiring.flat_lines("sky130", "comparator", ("X", "CMP")) == ["Cwire_X X VSS 1.92f"]
    with pytest.raises(wiring.WiringError, match="comparator on sky130 has no D"):
        wiring.flat_lines("sky130", "comparator", ("X", "D"))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_deck_cells_carry_the_allowance_and_committed_cells_do_not(kit, tmp_path):
    sizes = record.load(ROOT / "sizing" / f"{kit}.toml", kit)
    folder = frontend.write_cells(kit, sizes["roles"], None, tmp_path / "deck")
    comparator = (folder / "comparator.spice").read_text()
    assert f"Cwire_X X VSS {sizes['wiring']['comparator']['X']:g}f" in comparator.split(".subckt comparator", 1)[1].split(".ends", 1)[0]
    netlist.emit(kit, sizes["roles"], tmp_path / "emitted", path="jinja2")
    for path in list((tmp_path / "emitted").glob("*.spice")) + list((ROOT / "cells" / kit).glob("*.spice")):
        assert "Cwire" not in path.read_text(), path


# RECORD
@pytest.mark.parametrize("fragment,message", [
    ("record_garbled.toml", "comparator.X must be a capacitance"),
    ("record_negative.toml", "comparator.X must be a capacitance"),
    ("record_no_commit.toml", "no layout_commit"),
    ("record_no_source.toml", r"no \[wiring.source\] table"),
])
def test_a_garbled_wiring_table_fails_naming_the_file(fragment, message, tmp_path):
    path = tmp_path / "garbled_wiring.toml"
    path.write_text(committed_text("sky130") + (CASES / fragment).read_text())
    with pytest.raises(record.RecordError, match=rf"garbled_wiring.toml \[wiring\]: {message}"):
        record.load(path, "sky130")


def test_a_table_goes_in_with_every_other_line_kept(tmp_path):
    path = tmp_path / "sky130.toml"
    before = committed_text("sky130")
    path.write_text(before)
    table = dict(record.load(ROOT / "sizing" / "sky130.toml", "sky130")["wiring"], odd={"x1/n": 1.0, "A.B": 2.0})
    table["source"] = dict(table["source"], odd={"from": "extracted"})
    record.replace_table(path, "wiring", table, "sky130")
    after = path.read_text()
    assert after.startswith(before.rstrip("\n") + "\n\n[wiring]\n")
    assert '"x1/n" = 1.0' in after and "[wiring.odd]" in after
    assert record.load(path, "sky130")["wiring"]["odd"] == {"x1/n": 1.0, "A.B": 2.0}


def test_a_table_in_the_middle_is_replaced_where_it_stands(tmp_path):
    sizes = record.load(ROOT / "sizing" / "sky130.toml", "sky130")
    path = tmp_path / "sky130.toml"
    record.write(path, sizes)
    before = path.read_text()
    table = dict(sizes["wiring"], comparator=dict(sizes["wiring"]["comparator"], X=9.99))
    record.replace_table(path, "wiring", table, "sky130")
    after = path.read_text()
    assert after.replace("X = 9.99", "X = 1.92") == before


def test_a_garbled_table_leaves_the_record_untouched(tmp_path):
    path = tmp_path / "sky130.toml"
    shutil.copy(ROOT / "sizing" / "sky130.toml", path)
    before = path.read_bytes()
    with pytest.raises(record.RecordError, match=r"sky130.toml \[wiring\]: comparator.X"):
        record.replace_table(path, "wiring", dict(record.load(path)["wiring"], comparator={"X": -1.0}), "sky130")
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["sky130.toml"]


# COMMANDS
def without_wiring(tmp_path, kit="sky130"):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / f"{kit}.toml").write_text(committed_text(kit))
    return tmp_path


def test_size_and_check_stop_on_a_record_with_no_wiring_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(wiring, "ROOT", without_wiring(tmp_path))
    assert sizing.main("sky130", 1) == 1
    assert sizing.check_main("sky130", 1) == 1
    message = capsys.readouterr().err
    assert message.count("sky130.toml: no [wiring] table; run `cotally wiring --kit sky130` first") == 2


def test_the_command_fails_on_a_missing_extraction_and_leaves_the_record(tmp_path, monkeypatch, capsys):
    for folder in ("signoff", "cells/sky130", "sizing"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    before = (tmp_path / "sizing" / "sky130.toml").read_bytes()
    monkeypatch.setattr(wiring, "ROOT", tmp_path)
    monkeypatch.setattr(wiring, "layout_commit", lambda: "0" * 40)
    assert wiring.main("sky130", extract_first=False) == 1
    assert "no extracted netlist of counterclk" in capsys.readouterr().err
    assert (tmp_path / "sizing" / "sky130.toml").read_bytes() == before


def test_an_unknown_kit_fails(capsys):
    assert cli.main(["wiring", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
