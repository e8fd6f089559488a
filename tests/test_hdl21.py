import json
import re
import subprocess
import sys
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
CELLS = ("counterclk", "membit", "dumbit", "graybit", "bitslice")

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

def test_netgen_matches_flattened_bitslice(generated):
    kit, folder, reference = generated
    report = hdl21_lvs.compare(reference, folder / "out" / "bitslice.spice", "bitslice", kit, folder)
    status, classes = hdl21_lvs.verdict(report, "bitslice")

    models = {get_kit(kit).nmos, get_kit(kit).pmos}
    assert status == "match", report.read_text()[-3000:]
    assert classes[0] == classes[1]
    assert {name for name, _ in classes[0]} == models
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
    text = (folder / "out" / "bitslice.spice").read_text()
    nmos, pmos, unit = get_kit(kit).nmos, get_kit(kit).pmos, get_kit(kit).size_suffix

    models = set(re.findall(r"^\+ (\S+)\s*$", text, re.M)) - set(CELLS)
    assert models == {nmos, pmos}
    for width, length in re.findall(r"\bw='([^']*)' l='([^']*)'", text):
        assert re.fullmatch(rf"\d+(\.\d{{1,3}})?{unit}", width), width
        assert re.fullmatch(rf"\d+(\.\d{{1,3}})?{unit}", length), length


def test_simulation_agrees(generated, tmp_path):
    kit, folder, reference = generated
    expected = transient_times(kit, reference, tmp_path / "jinja2")
    found = transient_times(kit, folder / "out" / "bitslice.spice", tmp_path / "hdl21")

    for name, value in expected.items():
        tolerance = 1e-3 if name == "q_dum_end" else 1e-12
        assert abs(found[name] - value) <= tolerance, f"{kit} {name}: {found[name]} against {value}"


# COMPARISON CAN FAIL

MUTATIONS = {
    "width": (r"^(XN3 Q CLR VSS VSS \S+ w=)[0-9.]+", r"\g<1>2.000", "property errors"),
    "connection": (r"^XN7 Q A X VSS", "XN7 Q AB X VSS", "mismatch"),
}


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_netgen_reports_a_changed_device(generated, mutation, tmp_path):
    kit, folder, reference = generated
    pattern, replacement, status = MUTATIONS[mutation]
    if kit == "sg13g2":
        replacement = replacement.replace("2.000", "2.000u")
        pattern = pattern.replace("[0-9.]+", "[0-9.]+u")

    text, count = re.subn(pattern, replacement, reference.read_text(), count=1, flags=re.M)
    assert count == 1
    changed = tmp_path / "changed.spice"
    changed.write_text(text)

    report = hdl21_lvs.compare(changed, folder / "out" / "bitslice.spice", "bitslice", kit, tmp_path)
    assert hdl21_lvs.verdict(report, "bitslice")[0] == status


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


def test_missing_role(venv_python, tmp_path):
    roles = prototype_roles("sky130")
    del roles["ladder_p"]
    out = tmp_path / "out"
    run = generate(venv_python, "sky130", write_sizes(tmp_path / "sizes.json", "sky130", roles), out)
    assert_fails_cleanly(run, out, "ladder_p")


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
