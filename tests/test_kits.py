import re
import tomllib
from pathlib import Path

import pytest

from cotally import kits
from cotally.kits import UnknownKit, get_kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {"sky130": "pixel_sky130.limits.toml", "sg13g2": "pixel_sg13g2.limits.toml"}
TYPICAL = {"sky130": "typical", "sg13g2": "typ"}


def limits(kit_name):
    return tomllib.loads((ROOT / "signoff" / LIMITS[kit_name]).read_text())


# LOOKUP
def test_known_kits():
    assert get_kit("sky130").vdd == 1.8
    assert get_kit("sg13g2").vdd == 1.2
    assert get_kit("sky130").signoff_name == "sky130"
    assert get_kit("sg13g2").signoff_name == "ihp-sg13g2"


def test_unknown_kit_names_itself_and_the_known_ones():
    with pytest.raises(UnknownKit) as caught:
        get_kit("nokit")
    assert isinstance(caught.value, ValueError)
    message = str(caught.value)
    assert "nokit" in message and "sky130" in message and "sg13g2" in message


def test_unknown_corner():
    with pytest.raises(ValueError, match="nocorner"):
        get_kit("sky130").corner("nocorner")


# CORNERS
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_corners_match_limits(kit_name):
    kit = get_kit(kit_name)
    table = limits(kit_name)
    assert table["kit"] == kit.signoff_name
    assert [corner.name for corner in kit.corners] == [row["name"] for row in table["corner"]]
    for row in table["corner"]:
        corner = kit.corner(row["name"])
        assert corner.process == row["process"]
        assert corner.temp == row["temp"]
        assert corner.vdd == row["vdd"] == kit.vdd
        assert corner.res == row.get("res", TYPICAL[kit_name])
        assert corner.cap == row.get("cap", TYPICAL[kit_name])


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_crossing_matches_limits(kit_name):
    kit = get_kit(kit_name)
    spec = next(row for row in limits(kit_name)["spec"] if row["name"] == "dram_droop_crossing")
    crossing = kit.crossing("ff")
    assert crossing.temp == spec["at"]["temp"] == 85
    assert crossing.vdd == spec["at"]["vdd"]
    assert crossing.process == "ff"
    assert crossing.res == kit.corner("ff_m40").res
    with pytest.raises(ValueError):
        kit.crossing("xx")


# MODELS
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("mismatch", [False, True])
def test_model_files_and_sections_exist_in_the_pdk(kit_name, mismatch):
    kit = get_kit(kit_name)
    for corner in kit.corners:
        for line in kit.model_lines(corner, mismatch):
            keyword, *rest = line.split()
            if keyword == ".param":
                continue
            assert Path(rest[0]).is_file(), line
            if keyword == ".lib":
                text = Path(rest[0]).read_text()
                assert re.search(rf"^\.lib\s+{rest[1]}\s*$", text, re.IGNORECASE | re.MULTILINE), line


def test_model_lines_follow_the_corner_and_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/elsewhere")
    sky130 = get_kit("sky130")
    sg13g2 = get_kit("sg13g2")
    slow = sky130.model_lines(sky130.corner("ss_85"))
    assert ".param MC_MM_SWITCH=0" in slow
    assert ".include /elsewhere/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in slow
    assert ".include /elsewhere/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice" in slow
    fast = sky130.model_lines(sky130.corner("ff_m40"), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in fast
    assert ".include /elsewhere/sky130A/libs.tech/combined/continuous/parameters_res_low.spice" in fast
    assert sg13g2.model_lines(sg13g2.corner("tt")) == [
        ".lib /elsewhere/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".lib /elsewhere/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt",
    ]
    assert sg13g2.model_lines(sg13g2.corner("ss_85"), mismatch=True)[0].endswith(" mos_ss_mismatch")

    monkeypatch.delenv("PDK_ROOT")
    assert all("/opt/pdk/sky130A/" in line for line in sky130.model_lines(sky130.corner("tt")) if line.startswith(".include"))


# SPICEINIT
def test_spiceinit_sky130():
    assert get_kit("sky130").spiceinit_lines() == ["set ngbehavior=hsa", "set num_threads=1"]


def test_spiceinit_sg13g2_loads_every_osdi_model():
    kit = get_kit("sg13g2")
    lines = kit.spiceinit_lines()
    assert lines[0] == "set num_threads=1"
    paths = [re.fullmatch(r"osdi '(.+)'", line).group(1) for line in lines[1:]]
    assert paths and paths == sorted(paths)
    assert {Path(path).name for path in paths} == {
        path.name for path in (kit.pdk_root / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")
    }


def test_spiceinit_sg13g2_without_osdi_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="osdi"):
        get_kit("sg13g2").spiceinit_lines()


# DEVICES
def test_device_lines():
    assert get_kit("sky130").device("MN1", "nmos", "d", "g", "s", "b", 0.42, 0.15) == (
        "XMN1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    )
    assert get_kit("sg13g2").device("MP2", "pmos", "out", "in", "vdd", "vdd", 0.3, 0.13) == (
        "XMP2 out in vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1"
    )


@pytest.mark.parametrize(
    "size_um, expected_nm",
    [(0.4224, 420), (0.4226, 425), (1.0025, 1005), (1.0024999, 1000), (0.13, 130), (2.0, 2000)],
)
def test_snap_to_5nm_grid(size_um, expected_nm):
    assert kits.snap_nm(size_um) == expected_nm


def test_snapped_sizes_reach_the_netlist():
    line = get_kit("sg13g2").device("MN3", "nmos", "d", "g", "s", "b", 0.3026, 0.1312)
    assert line.endswith("w=0.305u l=0.13u ng=1")
    line = get_kit("sky130").device("MN4", "nmos", "d", "g", "s", "b", 1.0, 0.418)
    assert " w=1.00 l=0.42 " in line


@pytest.mark.parametrize(
    "kit_name, w_um, l_um",
    [("sky130", 0.41, 0.15), ("sky130", 0.4174, 0.15), ("sky130", 0.42, 0.145), ("sg13g2", 0.145, 0.13), ("sg13g2", 0.15, 0.12)],
)
def test_below_minimum_names_the_device(kit_name, w_um, l_um):
    with pytest.raises(ValueError, match="MSMALL"):
        get_kit(kit_name).device("MSMALL", "nmos", "d", "g", "s", "b", w_um, l_um)


def test_at_minimum_is_accepted():
    assert get_kit("sg13g2").device("MN5", "nmos", "d", "g", "s", "b", 0.15, 0.13).endswith("w=0.15u l=0.13u ng=1")


def test_unknown_device_kind():
    with pytest.raises(ValueError, match="MX"):
        get_kit("sky130").device("MX", "bjt", "d", "g", "s", "b", 1, 1)


# NARROW FINGERS
def test_narrow_sg13g2_finger_rounds_up_to_10nm():
    kit = get_kit("sg13g2")
    assert kit.finger(0.245) == 0.25
    assert kit.finger(0.175) == 0.18
    assert kit.finger(0.25) == 0.25
    assert kit.finger(0.3) == 0.3
    assert kit.finger(0.305) == 0.305


# SG13G2 FINGERS
# Each case asks for more fingers than fit, or exactly as many: a finger must be on the 5 nm
# grid, at least 0.15 um, and on the 10 nm grid under 0.3 um.
@pytest.mark.parametrize(
    "width_um, asked, fingers",
    [(1.0, 2, 2), (4.0, 5, 5), (1.5, 4, 4), (0.3, 2, 2), (0.29, 2, 1), (0.36, 3, 2), (0.5, 2, 2),
     (0.45, 2, 1), (0.305, 2, 1), (0.15, 3, 1), (0.84, 4, 4), (0.84, 6, 4), (0.6, 1, 1)],
)
def test_sg13g2_fingers_are_the_most_that_stay_legal(width_um, asked, fingers):
    kit = get_kit("sg13g2")
    assert kit.fingers(kits.snap_nm(width_um), asked) == fingers
    line = kit.device("N1", "nmos", "d", "g", "s", "b", width_um, 0.13, asked)
    assert line.endswith(f" ng={fingers}")


def test_sky130_keeps_its_5nm_grid():
    assert get_kit("sky130").finger(0.245) == 0.245
    assert get_kit("sky130").finger_fault(0.245) is None


def test_finger_fault_just_under_and_at_the_narrow_limit():
    kit = get_kit("sg13g2")
    assert "no multiple of 10 nm" in kit.finger_fault(0.245)
    assert kit.finger_fault(0.295) is not None
    assert kit.finger_fault(0.25) is None
    assert kit.finger_fault(0.305) is None
