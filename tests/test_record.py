from pathlib import Path

import pytest

from cotally import record

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_records_read(kit):
    sizing = record.load(ROOT / "sizing" / f"{kit}.toml", kit)
    assert sizing["kit"] == kit
    assert sizing["dram_droop"]["simulated_pct"] <= sizing["dram_droop"]["target_pct"]


def test_round_trip(tmp_path):
    sizing = record.load(ROOT / "sizing" / "sky130.toml", "sky130")
    record.write(tmp_path / "again.toml", sizing)
    assert record.load(tmp_path / "again.toml", "sky130") == sizing


def test_garbled_record_names_the_file():
    path = CASES / "sizing_garbled.toml"
    with pytest.raises(record.RecordError, match="sizing_garbled.toml"):
        record.load(path, "sky130")


def test_record_missing_a_role_fails():
    with pytest.raises(record.RecordError, match="no size for stack_n"):
        record.load(CASES / "sizing_no_stack.toml", "sky130")


def test_record_with_a_bad_size_fails():
    with pytest.raises(record.RecordError, match="cap_p"):
        record.load(CASES / "sizing_bad_size.toml", "sky130")


def test_record_for_the_other_kit_fails():
    with pytest.raises(record.RecordError, match="not 'sg13g2'"):
        record.load(ROOT / "sizing" / "sky130.toml", "sg13g2")


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no sizing record"):
        record.load(tmp_path / "none.toml", "sky130")


def test_failed_write_leaves_the_old_record(tmp_path):
    target = tmp_path / "kit.toml"
    target.write_text("old\n")
    with pytest.raises(record.RecordError):
        record.write(target, {"kit": "sky130", "roles": {"stack_n": [float("nan"), 0.15]}})
    assert target.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [target]
