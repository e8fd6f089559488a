from pathlib import Path

import pytest

from cotally import record, wiring

ROOT = Path(__file__).parent.parent


@pytest.fixture(autouse=True)
def committed_wiring(monkeypatch):
    # The decks take the allowance of the committed records, as `cotally size` does.
    tables = {}
    for kit in ("sky130", "sg13g2"):
        table = record.load(ROOT / "sizing" / f"{kit}.toml", kit).get("wiring")
        if table is not None:
            tables[kit] = table
    monkeypatch.setattr(wiring, "ACTIVE", tables)
