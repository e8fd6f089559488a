import json
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import hdl21_lvs  # noqa: E402

from cotally import netlist, record  # noqa: E402
from cotally.kits import get_kit  # noqa: E402

VENV_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
GENERATOR = ROOT / "cotally" / "hdl21gen.py"
KITS = ("sky130", "sg13g2")
CELLS = netlist.CELLS
COMPARED = ("bitslice", "counter", "frontend", "photodiode", "readport", "pixel")  # top cells given to netgen

SIMULATION = {
    "sky130": {
        "vdd": 1.8,
        "models": ".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "init": ["set ngbehavior=hsa", "set ng_nomodcheck"],
    },
    "sg13g2": {
        "vdd": 1.2,
        "models": ".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        "init": [
            "osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
            "osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi",
        ],
    },
}


# HELPERS

@pytest.fixture(scope="session")
def venv_python():
    if not VENV_PYTHON.is_file():
        pytest.fail(
            f"{VENV_PYTHON} is missing, build it with "
            "'python3 -m venv .venv-hdl21 && .venv-hdl21/bin/pip install -r requirements-hdl21.txt'"
        )
    return VENV_PYTHON


def generate(python, kit, sizes, out):
    return subprocess.run(
        [str(python), str(GENERATOR), "--kit", kit, "--sizes", str(sizes), "--out", str(out)],
        capture_output=True, text=True, timeout=300,
    )


def prototype_roles(kit):
    return record.load(ROOT / "sizing" / f"{kit}.toml", kit)["roles"]


def write_sizes(path, kit, roles):
    path.write_text(json.dumps({"kit": kit, "roles": roles}))
    return path


@pytest.fixture(scope="module", params=KITS)
def generated(request, venv_python, tmp_path_factory):
    kit = request.param
    folder = tmp_path_factory.mktemp(f"hdl21_{kit}")
    roles = prototype_roles(kit)
    sizes = write_sizes(folder / "sizes.json", kit, roles)
    run = generate(venv_python, kit, sizes, folder / "out")
    assert run.returncode == 0, run.stderr
    reference = folder / "jinja2.spice"
    reference.write_text("".join(netlist.render(kit, roles)[cell] for cell in CELLS))
    return kit, folder, reference


def diode_model(kit):
    return get_kit(kit).diode("D1", "VSS", "PD", 1, 1).split()[3]


def device_models(kit, cell):
    if cell == "photodiode":
        return {diode_model(kit)}
    if cell == "pixel":
        return {get_kit(kit).nmos, get_kit(kit).pmos, diode_model(kit)}
    return {get_kit(kit).nmos, get_kit(kit).pmos}


def number(text):
    text = text.strip("'")
    if text.endswith("u"):
        return Decimal(text[:-1]) * Decimal("1e-6")
    return Decimal(text)


def instances(text):
    """Return (name, nodes, model, {parameter: text}) for every instance line."""
    parameter = re.compile(r"(\w+)=('[^']*'|\S+)")
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if not line.strip() or line.lstrip().startswith(("*", ".")):
            continue
        params = {name.lower(): value.strip("'") for name, value in parameter.findall(line)}
        words = parameter.sub("", line).split()
        found.append((words[0], words[1:-1], words[-1], params))
    return found


def subckt_lines(text):
    """Return {name: ports} for every subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def transient_times(kit, netlist, workdir):
    setting = SIMULATION[kit]
    pdk = hdl21_lvs.PDK_ROOT
    vdd = setting["vdd"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "\n".join([line.format(pdk=pdk) for line in setting["init"]] + ["set num_threads=1"]) + "\n"
    )

    # One Clk pulse after a clear, 100 ps edges, so a 20 ps step resolves every edge.
    deck = f"""* hdl21 equivalence transient
{setting["models"].format(pdk=pdk)}
.include {netlist}
XDUT CLK CLR Q_DUM A_DUM Q_B0 A_B0 VDD VSS bitslice
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLR CLR 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
VCLK CLK 0 pulse(0 {vdd} 20n 100p 100p 2n 20n 1)
.control
set num_threads=1
tran 10p 40n 0 20p
meas tran hold_rise when v(xdut.hold)={vdd / 2} rise=1
meas tran write_rise when v(xdut.write)={vdd / 2} rise=1
meas tran write_fall when v(xdut.write)={vdd / 2} fall=1
meas tran hold_fall when v(xdut.hold)={vdd / 2} fall=1
meas tran q_dum_end find v(q_dum) at=39n
.endc
.end
"""
    (workdir / "tran.sp").write_text(deck)
    run = subprocess.run(
        ["ngspice", "-b", "tran.sp"], cwd=workdir, capture_output=True, text=True, timeout=600,
    )
    log = run.stdout + run.stderr
    (workdir / "tran.txt").write_text(log)
    assert run.returncode == 0, f"ngspice failed on {netlist}: {log[-1000:]}"

    values = {}
    for name in ("hold_rise", "write_rise", "write_fall", "hold_fall", "q_dum_end"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert found, f"ngspice gave no {name} for {netlist}"
        values[name] = float(found.group(1))
    return values


# EQUIVALENCE

@pytest.mark.parametrize("cell", COMPARED)
def test_netgen_matches_flattened_cell(generated, cell, tmp_path):
    kit, folder, reference = generated
    report = hdl21_lvs.compare(reference, folder / "out" / f"{cell}.spice", cell, kit, tmp_path)
    status, classes = hdl21_lvs.verdict(report, cell)

    assert status == "match", report.read_text()[-3000:]
    assert classes[0] == classes[1]
    assert {name for name, _ in classes[0]} == device_models(kit, cell)
    assert sum(count for _, count in classes[0]) > 0


def test_subcircuits_follow_templates(generated):
    kit, folder, reference = generated
    expected = subckt_lines(reference.read_text())

    for cell in CELLS:
        text = (folder / "out" / f"{cell}.spice").read_text()
        assert text.splitlines()[0].startswith(f"* {cell}: generated by cotally's Hdl21 path")
        found = subckt_lines(text)
        assert found[cell] == expected[cell]
        for name, ports in found.items():
            assert ports == expected[name], f"{cell}.spice: {name}"

    assert sorted(path.name for path in (folder / "out").iterdir()) == sorted(f"{cell}.spice" for cell in CELLS)


def test_models_and_units(generated):
    kit, folder, _ = generated
    unit = get_kit(kit).size_suffix

    models = set()
    for cell in CELLS:
        text = (folder / "out" / f"{cell}.spice").read_text()
        models |= set(re.findall(r"^\+ (\S+)\s*$", text, re.M)) - set(CELLS)
        for width, length in re.findall(r"\bw='([^']*)' l='([^']*)'", text):
            assert re.fullmatch(rf"\d+(\.\d{{1,3}})?{unit}", width), f"{cell}: {width}"
            assert re.fullmatch(rf"\d+(\.\d{{1,3}})?{unit}", length), f"{cell}: {length}"
    assert models == {get_kit(kit).nmos, get_kit(kit).pmos, diode_model(kit)}


# Netgen sees neither internal node names nor parameters that it has been told to ignore,
# so every instance is also compared with its template line here.
def test_instances_follow_templates(generated):
    kit, folder, _ = generated
    texts = netlist.render(kit, prototype_roles(kit))

    for cell in CELLS:
        expected = instances(texts[cell])
        found = instances(netlist.own_subcircuit((folder / "out" / f"{cell}.spice").read_text(), cell))

        # Sizes only, as Hdl21 adds parameters of its own
        names = {model: sorted(params) for _, _, model, params in expected}

        def key(instance):
            _, nodes, model, params = instance
            return model, tuple(nodes), tuple((name, number(params.get(name, "0"))) for name in names.get(model, params))

        assert sorted(map(key, found)) == sorted(map(key, expected)), cell


def test_photodiode_line_reads_like_template(generated):
    kit, folder, _ = generated
    [expected] = instances(netlist.render(kit, prototype_roles(kit))["photodiode"])
    [found] = instances(netlist.own_subcircuit((folder / "out" / "photodiode.spice").read_text(), "photodiode"))

    assert found[0][0].lower() == expected[0][0].lower() == "x"
    assert found[1:3] == expected[1:3] == (["VSS", "PD"], diode_model(kit))
    assert list(found[3]) == list(expected[3])
    for name, value in expected[3].items():
        assert number(found[3][name]) == number(value), name


# emit falls back to the templates when the generators fail, so the path taken is checked.
def test_emit_takes_the_hdl21_path(generated, tmp_path):
    kit, _, reference = generated
    assert netlist.emit(kit, prototype_roles(kit), tmp_path / "cells") == "Hdl21"

    texts = [(tmp_path / "cells" / f"{cell}.spice").read_text() for cell in CELLS]
    for cell, text in zip(CELLS, texts):
        assert text.startswith(f"* {cell}: generated by cotally (Hdl21 path)"), cell
    emitted = tmp_path / "emitted.spice"
    emitted.write_text("".join(texts))

    for cell in COMPARED:
        (tmp_path / cell).mkdir()
        report = hdl21_lvs.compare(reference, emitted, cell, kit, tmp_path / cell)
        assert hdl21_lvs.verdict(report, cell)[0] == "match", report.read_text()[-3000:]


def test_simulation_agrees(generated, tmp_path):
    kit, folder, reference = generated
    expected = transient_times(kit, reference, tmp_path / "jinja2")
    found = transient_times(kit, folder / "out" / "bitslice.spice", tmp_path / "hdl21")

    for name, value in expected.items():
        tolerance = 1e-3 if name == "q_dum_end" else 1e-12
        assert abs(found[name] - value) <= tolerance, f"{kit} {name}: {found[name]} against {value}"


# COMPARISON CAN FAIL

# UNIT stands for the kit's size suffix
MUTATIONS = {
    "membit width": ("bitslice", r"^(XN3 Q CLR VSS VSS \S+ w=)[0-9.]+UNIT", r"\g<1>2.000UNIT", "property errors"),
    "membit connection": ("bitslice", r"^XN7 Q A X VSS", "XN7 Q AB X VSS", "mismatch"),
    "comparator pair width": ("frontend", r"^(XN3 D PD S VSS \S+ w=)[0-9.]+UNIT", r"\g<1>7.000UNIT", "property errors"),
    "comparator pair connection": ("frontend", r"^XN4 X VREF S VSS", "XN4 X PD S VSS", "mismatch"),
    "photodiode size": ("photodiode", r"^(XD1 VSS PD \S+ (?:area|w)=)[0-9.]+UNIT", r"\g<1>9.000UNIT", "property errors"),
}


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_netgen_reports_a_changed_device(generated, mutation, tmp_path):
    kit, folder, reference = generated
    cell, pattern, replacement, status = MUTATIONS[mutation]
    unit = get_kit(kit).size_suffix
    pattern, replacement = pattern.replace("UNIT", unit), replacement.replace("UNIT", unit)

    text, count = re.subn(pattern, replacement, reference.read_text(), count=1, flags=re.M)
    assert count == 1
    changed = tmp_path / "changed.spice"
    changed.write_text(text)

    report = hdl21_lvs.compare(changed, folder / "out" / f"{cell}.spice", cell, kit, tmp_path)
    assert hdl21_lvs.verdict(report, cell)[0] == status


def test_verdict_rejects_missing_and_truncated_reports(tmp_path):
    with pytest.raises(hdl21_lvs.LvsError, match="no report"):
        hdl21_lvs.verdict(tmp_path / "absent.out", "bitslice")
    with pytest.raises(hdl21_lvs.LvsError, match="Final result"):
        hdl21_lvs.verdict(CASES / "hdl21_netgen_truncated.out", "bitslice")


# FAILURES OF THE GENERATOR

def assert_fails_cleanly(run, out, *words):
    assert run.returncode != 0
    for word in words:
        assert word in run.stderr, run.stderr
    assert "Traceback" not in run.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unknown_kit(venv_python, tmp_path):
    sizes = write_sizes(tmp_path / "sizes.json", "nokit", prototype_roles("sky130"))
    out = tmp_path / "out"
    run = generate(venv_python, "nokit", sizes, out)
    assert_fails_cleanly(run, out, "unknown kit 'nokit'")
    assert not out.exists()


@pytest.mark.parametrize("role", ["ladder_p", "cmp_pair_n", "photodiode"])
def test_missing_role(venv_python, tmp_path, role):
    roles = prototype_roles("sky130")
    del roles[role]
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", write_sizes(tmp_path / "sizes.json", "sky130", roles), out)
    assert_fails_cleanly(run, out, role)


def test_missing_sizes_file(venv_python, tmp_path):
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", tmp_path / "absent.json", out)
    assert_fails_cleanly(run, out, "absent.json")


def test_garbled_sizes_file(venv_python, tmp_path):
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", CASES / "hdl21_sizes_garbled.json", out)
    assert_fails_cleanly(run, out, "hdl21_sizes_garbled.json", "not valid JSON")


def test_sizes_for_the_other_kit(venv_python, tmp_path):
    out = tmp_path / "out"
    sizes = write_sizes(tmp_path / "sizes.json", "sky130", prototype_roles("sky130"))
    run = generate(venv_python, "sg13g2", sizes, out)
    assert_fails_cleanly(run, out, "'sky130'", "'sg13g2'")


@pytest.mark.parametrize("value", [[-0.42, 0.15], [0.42, "0.15"], [0.42], [0.002, 0.15]])
def test_bad_size(venv_python, tmp_path, value):
    roles = prototype_roles("sky130")
    roles["sram_n"] = value
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", write_sizes(tmp_path / "sizes.json", "sky130", roles), out)
    assert_fails_cleanly(run, out, "sram_n")


def test_sizes_snap_to_grid(venv_python, tmp_path):
    roles = prototype_roles("sky130")
    roles["sram_n"] = [0.4224, 0.1526]
    roles["sram_p"] = [0.0025, 0.15]
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", write_sizes(tmp_path / "sizes.json", "sky130", roles), out)
    assert run.returncode == 0, run.stderr

    text = re.sub(r"\n\+", " ", (out / "membit.spice").read_text())
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
    assert "w='0.420' l='0.155'" in devices["xn1"]
    assert "w='0.005' l='0.150'" in devices["xp1"]


def test_failure_keeps_earlier_output(venv_python, tmp_path):
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", write_sizes(tmp_path / "good.json", "sky130", prototype_roles("sky130")), out)
    assert run.returncode == 0, run.stderr
    before = {path.name: path.read_text() for path in out.iterdir()}

    run = generate(venv_python, "sky130", tmp_path / "absent.json", out)
    assert run.returncode != 0
    assert {path.name: path.read_text() for path in out.iterdir()} == before


def test_generator_uses_no_other_cotally_module():
    imports = re.findall(r"^\s*(?:from|import)\s+(\S+)", GENERATOR.read_text(), re.M)
    assert not [name for name in imports if name.startswith("cotally")]


def test_summary_rows_with_merged_parallel_devices():
    merged = hdl21_lvs.ROW.match("sky130_fd_pr__nfet_01v8 (37->34)           |sky130_fd_pr__nfet_01v8 (37->34)")
    plain = hdl21_lvs.ROW.match("sky130_fd_pr__pfet_01v8 (26)           |sky130_fd_pr__pfet_01v8 (26)")
    assert merged.groups() == ("sky130_fd_pr__nfet_01v8", "34", "sky130_fd_pr__nfet_01v8", "34")
    assert plain.groups() == ("sky130_fd_pr__pfet_01v8", "26", "sky130_fd_pr__pfet_01v8", "26")
    assert hdl21_lvs.ROW.match("sky130_fd_pr__nfet_01v8 (37->)  |sky130_fd_pr__nfet_01v8 (37)") is None


# The generator cannot import cotally, so its finger rule for SG13G2 is its own; both must give
# the same count, at the widths where a finger falls under 0.15 um, under 0.3 um off the 10 nm
# grid, or off the 5 nm grid.
def test_sg13g2_finger_rule_matches_the_kit(venv_python):
    from cotally.kits import get_kit, snap_nm

    cases = [(width, asked) for width in (0.15, 0.29, 0.3, 0.36, 0.45, 0.5, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0) for asked in (1, 2, 3, 4, 5)]
    script = ("import json, sys; sys.path.insert(0, sys.argv[1]); import hdl21gen; "
              "print(json.dumps([hdl21gen.sg13g2_fingers(w, f) for w, f in json.loads(sys.argv[2])]))")
    run = subprocess.run([str(venv_python), "-c", script, str(GENERATOR.parent), json.dumps(cases)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    kit = get_kit("sg13g2")
    assert json.loads(run.stdout) == [kit.fingers(snap_nm(width), asked) for width, asked in cases]
