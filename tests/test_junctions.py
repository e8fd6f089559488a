import math
import re
from decimal import Decimal
from pathlib import Path

import pytest

from cotally import netlist, record, spice
from cotally.kits import Corner, get_kit, junctions

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "sky130"
TEMPLATES = ROOT / "cotally" / "templates"
BIAS = 0.1  # V on the drain
FREQUENCY = 1e6


def pdk(kit):
    return get_kit(kit).pdk_root


# GEOMETRY BY HAND
# W = 1 um over the 0.29 um strip. One finger has a strip on either side. Two fingers share
# their drain strip, so the drain has one strip and the source two.
def test_one_finger_by_hand():
    assert junctions(1000) == {"ad": Decimal("0.29"), "as": Decimal("0.29"), "pd": Decimal("2.58"), "ps": Decimal("2.58")}


def test_two_fingers_by_hand():
    assert junctions(1000, 2) == {"ad": Decimal("0.145"), "as": Decimal("0.29"), "pd": Decimal("1.58"), "ps": Decimal("3.16")}


# Two parallel 1.68 um devices of two fingers each make one row of four 0.84 um fingers,
# with two drain and three source strips, half of them on each device.
def test_parallel_pair_shares_its_row():
    row = {"ad": Decimal("0.2436"), "as": Decimal("0.3654"), "pd": Decimal("2.26"), "ps": Decimal("3.39")}
    assert junctions(1680, 2, 2) == row
    assert sum(junctions(1680, 2, 2)["as"] for _ in range(2)) == 3 * Decimal("0.84") * Decimal("0.29")


def test_odd_fingers_split_strips_evenly():
    assert junctions(2595, 3) == {"ad": Decimal("0.5017"), "as": Decimal("0.5017"), "pd": Decimal("4.62"), "ps": Decimal("4.62")}


@pytest.mark.parametrize("fingers, parallel", [(0, 1), (1, 0), (1.5, 1), (2, -1)])
def test_bad_finger_counts_fail(fingers, parallel):
    with pytest.raises(ValueError, match="whole numbers"):
        junctions(1000, fingers, parallel)


def test_sky130_line_carries_its_geometry():
    line = get_kit("sky130").device("N1", "nmos", "d", "g", "s", "b", 1.0, 0.15, 2)
    assert line == "XN1 d g s b sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16"


@pytest.mark.parametrize("width,fingers", [(0.42, 1), (0.84, 2), (1.255, 2), (1.26, 3), (2.05, 3)])
def test_a_narrow_device_takes_no_finger_under_the_least_width(width, fingers):
    line = get_kit("sky130").device("P1", "pmos", "D", "G", "S", "B", width, 0.15, fingers=3)
    assert f" nf={fingers} " in line


def test_sg13g2_line_carries_its_fingers_and_not_its_row():
    line = get_kit("sg13g2").device("N1", "nmos", "d", "g", "s", "b", 1.0, 0.13, 2, 2)
    assert line == "XN1 d g s b sg13_lv_nmos w=1.00u l=0.13u ng=2"


# The kit's subcircuit shares the drain strips of an even finger count, so two fingers give
# about half the drain junction of one finger of the same total width.
def test_sg13g2_fingers_shrink_the_drain_junction(tmp_path):
    kit = get_kit("sg13g2")
    one = kit.device("M1", "nmos", "d1", "0", "0", "0", 2.0, 0.13, 1)
    two = kit.device("M2", "nmos", "d2", "0", "0", "0", 2.0, 0.13, 2)
    area, perimeter = sg13g2_subcircuit_geometry(0.3)
    bare = kit.device("R1", "nmos", "r1", "0", "0", "0", 0.3, 0.13) + f" as={area:.6g}p ad=0 pd=0 ps={perimeter:.6g}u"
    body = capacitance_deck([(one, bare), (two, bare.replace("R1 r1", "R2 r2"))])
    result = spice.run(body, kit, "tt", tmp_path / "sg13g2", expect=("t1", "t2"))
    # Both totals hold the same gate overlap, so the ratio stays above the junctions' own.
    assert 0.45 < result["t2"] / result["t1"] < 0.85, f"{result['t2']:.4g} F against {result['t1']:.4g} F"


# FINGERS AGAINST THE LAYOUT
def drawn_rows(folder=LAYOUT):
    """Chains of each drawn cell, each a list of device names as written in the rows."""
    rows = {}
    for script in sorted(Path(folder).glob("*.tcl")):
        for cell, body in re.findall(r"^row (\w+) [np] \{(.*)\}\s*$", script.read_text(), re.M):
            for chain in body.split("|"):
                rows.setdefault(cell, []).append([word for word in chain.split() if re.fullmatch(r"x[a-z0-9]+", word)])
    if not rows:
        raise FileNotFoundError(f"no device rows in {folder}/*.tcl")
    return rows


def parallel_groups(cell):
    """Devices of a template that take a share of a row, grouped by nets and role."""
    groups = {}
    pattern = r'[np]fet\("(X\w+)", ("[^)]*"), "(\w+)"((?:,\s*\w+=\d+)*)\)'
    for name, nets, role, keywords in re.findall(pattern, (TEMPLATES / f"{cell}.spice.j2").read_text()):
        keys = dict(re.findall(r"(\w+)=(\d+)", keywords))
        if "parallel" in keys:
            groups.setdefault((nets, role, int(keys["parallel"])), []).append(name.lower())
    return groups


def test_every_drawn_cell_has_rows():
    assert set(drawn_rows()) == {"counterclk", "membit", "graybit", "comparator", "reset", "oneshot", "selgate", "readport", "biasref"}


def test_rows_of_a_missing_layout_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no device rows"):
        drawn_rows(tmp_path)


@pytest.mark.parametrize("cell", sorted(drawn_rows()))
def test_emitted_fingers_match_the_drawn_fingers(cell):
    text = netlist.render("sky130", record.load(ROOT / "sizing" / "sky130.toml", "sky130")["roles"], cells=(cell,))[cell]
    emitted = {line.split()[0].lower(): int(re.search(r" nf=(\d+)", line).group(1)) for line in text.splitlines() if "_01v8 " in line}
    drawn = {}
    for chain in drawn_rows()[cell]:
        for device in chain:
            drawn[device] = drawn.get(device, 0) + 1
    assert emitted == drawn


# Devices that take a share of a row must be drawn as one run of fingers in one chain.
def test_parallel_devices_are_drawn_as_one_run():
    groups = parallel_groups("counterclk")
    assert sorted(len(names) for names in groups.values()) == [2, 2, 2, 2]
    for (_, _, parallel), names in groups.items():
        assert len(names) == parallel
        runs = [[device in names for device in chain] for chain in drawn_rows()["counterclk"] if set(names) & set(chain)]
        assert len(runs) == 1, names
        marks = "".join("1" if mark else "0" for mark in runs[0])
        assert re.fullmatch(r"0*1+0*", marks), (names, marks)


# JUNCTION CAPACITANCE
# Each drain sits at BIAS with an ac source, gate, source and bulk grounded. A second device
# with AD = PD = 0 keeps the gate overlap and the gate-edge sidewall, so the difference of
# the two drain currents is the junction share alone.
def capacitance_deck(pairs):
    lines = []
    for index, (device, bare) in enumerate(pairs, start=1):
        lines += [device, bare, f"VD{index} d{index} 0 dc {BIAS} ac 1", f"VR{index} r{index} 0 dc {BIAS} ac 1"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index in range(1, len(pairs) + 1):
        lines.append(f"let c{index} = (imag(i(vr{index})) - imag(i(vd{index})))/(2*pi*{FREQUENCY})")
        lines.append(f"let t{index} = -imag(i(vd{index}))/(2*pi*{FREQUENCY})")
    lines += ["print " + " ".join(f"c{index} t{index}" for index in range(1, len(pairs) + 1)), ".endc"]
    return "\n".join(lines) + "\n"


def unique(block, pattern, name):
    values = set(re.findall(pattern, block))
    assert len(values) == 1, f"{name}: {sorted(values) or 'not found'}"
    return float(values.pop())


def sky130_junction_parameters(corner):
    folder = pdk("sky130") / "sky130A/libs.tech/combined/continuous"
    models = (folder / "models_fet.spice").read_text()
    start = models.index(".subckt  sky130_fd_pr__nfet_01v8  ")
    block = models[start:models.index(".ends sky130_fd_pr__nfet_01v8\n", start)]
    number = r"([0-9.]+(?:[eE][-+]?\d+)?)"
    values = {name: unique(block, rf"\+?\s{name} = {number}\b", name)
              for name in ("mjs", "pbs", "mjsws", "pbsws", "tcj", "tpb", "tcjsw", "tpbsw", "tnom")}
    assert unique(block, r"tempmod = (\d+)", "tempmod") == 0
    assert re.search(r"\bcjs = \{sw_nsd_pw_cj\}", block) and not re.search(r"\bcjd = ", block)
    sidewall = unique(block, rf"cjsws = \{{{number}\*sw_func_nsd_pw_cj\}}", "cjsws")

    parameters = (folder / f"parameters_fet_{corner.process}.spice").read_text()
    base, step = re.search(rf"sw_nsd_pw_cj = \{{{number}\+corner_factor\*{number}\}}", parameters).groups()
    area = float(base) + float(step)
    norm = float(re.search(rf"sw_func_nsd_pw_cj = \{{sw_nsd_pw_cj/{number}\}}", (folder / "models_global.spice").read_text()).group(1))
    values.update(cjs=area, cjsws=sidewall * area / norm)
    return values


# BSIM4 with tempmod = 0 and permod = 1: the sidewall leaves out the gate edge, taken as the drawn width.
def sky130_hand_value(width_um, fingers, corner):
    model = sky130_junction_parameters(corner)
    geometry = junctions(round(width_um * 1000), fingers)
    delta = corner.temp - model["tnom"]
    area = model["cjs"] * (1 + model["tcj"] * delta) * (1 + BIAS / (model["pbs"] - model["tpb"] * delta)) ** -model["mjs"]
    side = model["cjsws"] * (1 + model["tcjsw"] * delta) * (1 + BIAS / (model["pbsws"] - model["tpbsw"] * delta)) ** -model["mjsws"]
    return float(geometry["ad"]) * 1e-12 * area + (float(geometry["pd"]) - width_um) * 1e-6 * side


def test_sky130_drain_junction_against_the_model(tmp_path):
    kit = get_kit("sky130")
    corner = kit.corner("tt")
    pairs = []
    for index, fingers in enumerate((1, 2), start=1):
        device = kit.device(f"M{index}", "nmos", f"d{index}", "0", "0", "0", 1.0, 0.15, fingers)
        bare = re.sub(r" (ad|pd)=\S+", r" \1=0", kit.device(f"R{index}", "nmos", f"r{index}", "0", "0", "0", 1.0, 0.15, fingers))
        pairs.append((device, bare))
    result = spice.run(capacitance_deck(pairs), kit, corner, tmp_path / "sky130", expect=("c1", "c2"))

    for index, fingers in enumerate((1, 2), start=1):
        hand = sky130_hand_value(1.0, fingers, corner)
        assert 0.1e-15 < hand < 1e-15
        assert abs(result[f"c{index}"] / hand - 1) < 0.10, f"nf={fingers}: {result[f'c{index}']:.4g} F against {hand:.4g} F"
    assert result["c1"] > 1.8 * result["c2"]


def test_sky130_parameters_of_a_missing_corner_fail():
    with pytest.raises(FileNotFoundError, match="parameters_fet_xx"):
        sky130_junction_parameters(Corner("xx", "xx", 27, 1.8, "typical", "typical"))


def sg13g2_subcircuit_geometry(width_um):
    text = (pdk("sg13g2") / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib").read_text()
    header = re.search(r"^\.subckt sg13_lv_nmos d g s b\n\+ (.*)$", text, re.M).group(1)
    z1 = float(re.search(r"\bz1=(\S+)", header).group(1)) * 1e6
    return width_um * z1, 2 * (width_um + z1)  # um2 and um, one gate


def sg13g2_junction_parameters():
    folder = pdk("sg13g2") / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    model = text[text.index(".model sg13g2_lv_nmos_psp "):]
    model = model[:model.index("\n.model", 1)]
    number = r"([0-9.]+(?:[eE][-+]?\d+)?)"
    values = {name: float(re.search(rf"\b{name}\s+=\s+{number}\b", model).group(1)) for name in ("vbirbot", "pbot", "vbirsti", "psti")}
    assert float(re.search(r"\bswjunexp\s+=\s+(\S+)", model).group(1)) == 0
    corner = (folder / "cornerMOSlv.lib").read_text()
    section = corner[corner.index(".LIB mos_tt"):corner.index(".ENDL mos_tt")]
    for name in ("cjorbot", "cjorsti"):
        base = float(re.search(rf"\b{name}\s+=\s+'{number}\*sg13g2_lv_nmos_{name}'", model).group(1))
        factor = float(re.search(rf"sg13g2_lv_nmos_{name}\s*=\s*{number}", section).group(1))
        values[name] = base * factor
    return values


# PSP juncap2 with swjunexp = 0 takes AD as the bottom and PD as the STI edge. The hand value
# leaves out the temperature dependence.
def test_sg13g2_derives_its_drain_junction(tmp_path):
    kit = get_kit("sg13g2")
    area, perimeter = sg13g2_subcircuit_geometry(0.3)
    derived = kit.device("M1", "nmos", "d1", "0", "0", "0", 0.3, 0.13)
    bare = kit.device("R1", "nmos", "r1", "0", "0", "0", 0.3, 0.13) + f" as={area:.6g}p ad=0 pd=0 ps={perimeter:.6g}u"
    explicit = kit.device("M2", "nmos", "d2", "0", "0", "0", 0.3, 0.13) + f" as={area:.6g}p ad={area:.6g}p pd={perimeter:.6g}u ps={perimeter:.6g}u"
    body = capacitance_deck([(derived, bare), (explicit, bare.replace("R1 r1", "R2 r2"))])
    result = spice.run(body, kit, "tt", tmp_path / "sg13g2", expect=("c1", "t1", "t2"))

    assert abs(result["t2"] / result["t1"] - 1) < 0.005
    model = sg13g2_junction_parameters()
    hand = (area * 1e-12 * model["cjorbot"] * (1 + BIAS / model["vbirbot"]) ** -model["pbot"]
            + perimeter * 1e-6 * model["cjorsti"] * (1 + BIAS / model["vbirsti"]) ** -model["psti"])
    assert abs(result["c1"] / hand - 1) < 0.10, f"{result['c1']:.4g} F against {hand:.4g} F"
    assert math.isfinite(result["t1"]) and result["t1"] > result["c1"]
