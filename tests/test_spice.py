import re
from pathlib import Path

import pytest

from cotally import spice
from cotally.kits import get_kit
from cotally.spice import SpiceError, check_log, parse_figures

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_bytes().decode("utf-8", errors="replace")


# LOG PARSING
def test_good_log():
    result = check_log(case("spice_good.log"), "bench", expect=("t_fall", "IDD_MEAN"), max_points=1033)
    assert result["t_fall"] == pytest.approx(6.354634e-11)
    assert result["idd_mean"] == pytest.approx(1.32546e-06)
    assert result.points == 1033
    assert "t_never" not in result.figures
    assert "stack" not in result.figures


def test_last_value_wins_and_names_are_lower_case():
    figures = parse_figures("Vtrip = 0.61\nvtrip = 0.62 at= 1e-09\n")
    assert figures == {"vtrip": 0.62}


def test_failed_meas_is_kept_as_failed():
    figures = parse_figures(case("spice_meas_failed.log"))
    assert figures["t_b0"] == spice.FAILED
    assert figures["ratio"] == spice.FAILED
    assert figures["t_dum"] == pytest.approx(2.104771e-09)


def test_failed_meas_not_expected_passes():
    result = check_log(case("spice_meas_failed.log"), "bench", expect=("t_dum",))
    assert result["t_dum"] == pytest.approx(2.104771e-09)


@pytest.mark.parametrize("name", ["t_b0", "ratio"])
def test_expected_failed_meas_raises(name):
    with pytest.raises(SpiceError, match=rf"bench: figure '{name}' failed"):
        check_log(case("spice_meas_failed.log"), "bench", expect=(name,))


def test_garbled_log_raises():
    with pytest.raises(SpiceError, match="bench: figure 't_fall' is missing"):
        check_log(case("spice_garbled.log"), "bench", expect=("t_fall",))
    with pytest.raises(SpiceError, match="bench: figure 'idd_mean' is not a number"):
        check_log(case("spice_garbled.log"), "bench", expect=("idd_mean",))


def test_truncated_log_raises():
    with pytest.raises(SpiceError, match="bench: figure 't_fall' is missing"):
        check_log(case("spice_truncated.log"), "bench", expect=("t_fall",))


def test_empty_log_raises():
    with pytest.raises(SpiceError, match="missing"):
        check_log("", "bench", expect=("t_fall",))


def test_singular_matrix_raises_even_with_figures():
    with pytest.raises(SpiceError, match="bench: singular matrix"):
        check_log(case("spice_singular.log"), "bench", expect=("va",))


def test_timestep_too_small_raises():
    with pytest.raises(SpiceError, match="bench: timestep too small"):
        check_log(case("spice_timestep.log"), "bench")


@pytest.mark.parametrize(
    "line, reason",
    [
        ("tran simulation(s) aborted", "simulation aborted"),
        ("Undefined parameter [vnope]", "undefined parameter"),
        ("Unable to open deck.inc", "unable to open"),
        ("Error: Could not find library file /nowhere/lib.spice", "error"),
        ("ERROR: fatal error in ngspice, exit(1)", "error"),
        ("Error on line 12 : xm1 out in 0 0 nomodel", "error"),
    ],
)
def test_fault_lines_raise(line, reason):
    with pytest.raises(SpiceError, match=rf"bench: {reason}"):
        check_log(f"Circuit: * bench\n{line}\nvtrip = 0.6\n", "bench", expect=("vtrip",))


def test_error_words_in_figure_names_are_not_faults():
    result = check_log("errors = 0\ncount_error = 0\n", "bench", expect=("errors",))
    assert result["errors"] == 0


def test_points_limit():
    text = case("spice_good.log")
    assert check_log(text, "bench", max_points=1033).points == 1033
    with pytest.raises(SpiceError, match="bench: 1033 data rows exceed the limit of 1032"):
        check_log(text, "bench", max_points=1032)


def test_non_zero_exit_raises():
    with pytest.raises(SpiceError, match="bench: ngspice exited with code 1"):
        check_log(case("spice_good.log"), "bench", returncode=1, expect=("t_fall",))


# DECK
def test_deck_text():
    kit = get_kit("sg13g2")
    text = spice.deck_text("R1 a 0 1k\n", kit, kit.corner("ss_85"), mismatch_seed=11, title="bench")
    assert text.splitlines() == [
        "* bench sg13g2 ss_85",
        *kit.model_lines(kit.corner("ss_85"), mismatch=True),
        ".temp 85",
        ".param vdd=1.2",
        ".option seed=11",
        "R1 a 0 1k",
        ".end",
    ]
    assert ".option seed" not in spice.deck_text("R1 a 0 1k", kit, kit.corner("tt"))


# REAL RUNS
# Every real run is on SG13G2, whose models load in about 0.3 s.
NMOS_OP = """VD d 0 {vdd}
VG g 0 {vdd}
XM1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u
.control
op
let id = -i(VD)
echo "id = $&id"
.endc
"""


def test_real_run_reads_its_own_spiceinit(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    (other / ".spiceinit").write_text('echo "foreign = 1"\n')
    monkeypatch.setenv("HOME", "")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(other))

    folder = tmp_path / "op"
    result = spice.run(NMOS_OP, "sg13g2", "tt", folder, expect=("id",))
    assert 1e-5 < result["id"] < 1e-3
    assert "foreign" not in result.figures
    assert (folder / "deck.sp").read_text().startswith("* op sg13g2 tt\n.lib ")
    assert (folder / ".spiceinit").read_text().splitlines() == get_kit("sg13g2").spiceinit_lines()
    assert "id = " in (folder / "run.log").read_text()


def test_real_run_over_the_point_limit(tmp_path):
    body = "V1 a 0 PULSE(0 {vdd} 1n 100p 100p 2n 5n)\nR1 a b 10k\nC1 b 0 10f\n.control\ntran 10p 10n 0 20p\n.endc\n"
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "tran")) + r": \d+ data rows exceed the limit of 100"):
        spice.run(body, "sg13g2", "tt", tmp_path / "tran", max_points=100)


def test_real_run_non_zero_exit(tmp_path):
    body = "V1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\nquit 3\n.endc\n"
    with pytest.raises(SpiceError, match=re.escape(f"{tmp_path / 'quit'}: ngspice exited with code 3")):
        spice.run(body, "sg13g2", "tt", tmp_path / "quit")


def test_run_many_keeps_order_and_names_every_failure(tmp_path):
    jobs = [
        {"body": NMOS_OP, "kit": "sg13g2", "corner": "ff_m40", "folder": tmp_path / "fast", "expect": ("id",)},
        ("V1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\nquit 3\n.endc\n", "sg13g2", "tt", tmp_path / "quit"),
        {"body": NMOS_OP, "kit": "sg13g2", "corner": "ss_85", "folder": tmp_path / "slow", "expect": ("id",)},
        {"body": NMOS_OP, "kit": "sg13g2", "corner": "tt", "folder": tmp_path / "nofigure", "expect": ("vth",)},
    ]
    with pytest.raises(SpiceError) as caught:
        spice.run_many(jobs, workers=2)
    message = str(caught.value)
    assert "2 of 4 runs failed" in message
    assert str(tmp_path / "quit") in message and str(tmp_path / "nofigure") in message
    assert str(tmp_path / "fast") not in message

    seeded = [
        {"body": NMOS_OP, "kit": "sg13g2", "corner": "tt", "folder": tmp_path / f"seed{index}", "expect": ("id",), "mismatch_seed": seed}
        for index, seed in enumerate([5, 5, 6])
    ]
    fast, slow, first, again, other = spice.run_many([jobs[0], jobs[2]] + seeded, workers=2)
    assert fast["id"] > slow["id"]
    assert first["id"] == again["id"] != other["id"]


def test_run_many_needs_separate_folders(tmp_path):
    job = {"body": NMOS_OP, "kit": "sg13g2", "corner": "tt", "folder": tmp_path / "same"}
    with pytest.raises(ValueError, match="own folder"):
        spice.run_many([job, dict(job)])
