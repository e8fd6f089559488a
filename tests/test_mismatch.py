import math
import os
from pathlib import Path

import pytest

from cotally import mismatch
from cotally.kits import UnknownKit

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
SKY130_FOLDER = "sky130A/libs.tech/combined/continuous"
SG13G2_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"

# read by hand from models_global.spice and sg13g2_moslv_mismatch.lib
SKY130_NFET = 3.356e-3  # V um
SKY130_PFET = 5.856e-3
SG13G2 = {
    "nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
    "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9},
}


def geometry_factor(kind, w_um, l_um):
    coefficient = SKY130_NFET if kind == "nmos" else SKY130_PFET
    return mismatch.threshold_sigma("sky130", kind, w_um, l_um) * math.sqrt(w_um * l_um) / coefficient


# SKY130
@pytest.mark.parametrize("w_um, l_um, factor", [(0.42, 0.15, 4.15), (2.0, 1.0, 1.18)])
def test_sky130_nfet_geometry_factor(w_um, l_um, factor):
    assert geometry_factor("nmos", w_um, l_um) == pytest.approx(factor, rel=0.01)


def test_sky130_nfet_hand_calculation():
    # (0.008 * 8 / 0.15 + 0.992) (0.035 * 7 / 0.42 + 0.965) (0.001 * 56 / 0.063 + 0.999)
    # = 1.41867 * 1.54833 * 1.88789 = 4.1469, and 3.356 mV * 4.1469 / sqrt(0.063) = 55.446 mV
    assert mismatch.threshold_sigma("sky130", "nmos", 0.42, 0.15) == pytest.approx(55.446e-3, rel=1e-4)


@pytest.mark.parametrize("w_um, l_um", [(0.42, 0.15), (2.0, 1.0), (10.0, 0.5)])
def test_sky130_pfet_has_no_geometry_factor(w_um, l_um):
    assert geometry_factor("pmos", w_um, l_um) == pytest.approx(1.0, rel=1e-9)


def test_sky130_mult_divides_by_its_root():
    single = mismatch.threshold_sigma("sky130", "nmos", 2.0, 1.0)
    assert mismatch.threshold_sigma("sky130", "nmos", 2.0, 1.0, mult=4) == pytest.approx(single / 2)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sky130_has_no_current_factor_term(kind):
    assert mismatch.current_factor_sigma("sky130", kind, 1.0, 0.5) == 0.0


# SG13G2
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w_um, l_um", [(1.0, 1.0), (0.5, 0.5), (0.15, 0.13), (4.0, 2.0)])
def test_sg13g2_threshold_follows_the_coefficient(kind, w_um, l_um):
    expected = SG13G2[kind]["delvto"] / math.sqrt(w_um * l_um)
    assert mismatch.threshold_sigma("sg13g2", kind, w_um, l_um) == pytest.approx(expected, rel=1e-9)


def test_sg13g2_threshold_hand_calculation():
    # 3.9 mV um on 0.5 x 0.5 um is 3.9 / 0.5 = 7.8 mV, and 2.2 mV um on 1 um2 is 2.2 mV
    assert mismatch.threshold_sigma("sg13g2", "nmos", 0.5, 0.5) == pytest.approx(7.8e-3)
    assert mismatch.threshold_sigma("sg13g2", "pmos", 1.0, 1.0) == pytest.approx(2.2e-3)


def test_sg13g2_current_factor_hand_calculation():
    # nmos 2/0.5: factuo 0.5 % on 1 um2, dw 4 nm / 2 um = 0.2 %, dl 2 nm / 0.5 um = 0.4 %
    # sqrt(0.25 + 0.04 + 0.16) = 0.6708 %
    assert mismatch.current_factor_sigma("sg13g2", "nmos", 2.0, 0.5) == pytest.approx(0.6708e-2, rel=1e-4)
    # pmos 1/1: sqrt(0.33^2 + 0.4^2 + 0.2^2) = sqrt(0.3089) = 0.5558 %
    assert mismatch.current_factor_sigma("sg13g2", "pmos", 1.0, 1.0) == pytest.approx(0.5558e-2, rel=1e-4)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w_um, l_um", [(0.15, 0.13), (3.0, 0.8)])
def test_sg13g2_current_factor_follows_the_coefficients(kind, w_um, l_um):
    figures = SG13G2[kind]
    mobility = figures["factuo"] / math.sqrt(w_um * l_um)
    width = figures["dw"] / (w_um * 1e-6)
    length = figures["dl"] / (l_um * 1e-6)
    expected = math.sqrt(mobility**2 + width**2 + length**2)
    assert mismatch.current_factor_sigma("sg13g2", kind, w_um, l_um) == pytest.approx(expected, rel=1e-9)


def test_sg13g2_multiplier_scales_only_the_area_terms():
    # m = 4 halves factuo to 0.25 %, dw and dl stay 0.2 % and 0.4 %: sqrt(0.0625 + 0.04 + 0.16) = 0.5123 %
    assert mismatch.current_factor_sigma("sg13g2", "nmos", 2.0, 0.5, mult=4) == pytest.approx(0.51235e-2, rel=1e-4)
    assert mismatch.threshold_sigma("sg13g2", "nmos", 2.0, 0.5, mult=4) == pytest.approx(1.95e-3)


# BAD INPUT
def test_unknown_kit_names_itself():
    with pytest.raises(UnknownKit, match="nokit"):
        mismatch.threshold_sigma("nokit", "nmos", 1.0, 1.0)
    with pytest.raises(UnknownKit, match="nokit"):
        mismatch.current_factor_sigma("nokit", "nmos", 1.0, 1.0)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="cmos"):
        mismatch.threshold_sigma("sky130", "cmos", 1.0, 1.0)


@pytest.mark.parametrize("w_um, l_um, mult", [(0.0, 1.0, 1), (1.0, -0.5, 1), (float("nan"), 1.0, 1),
                                              (1.0, float("inf"), 1), (1.0, 1.0, 0), ("1", 1.0, 1)])
@pytest.mark.parametrize("function", [mismatch.threshold_sigma, mismatch.current_factor_sigma])
def test_bad_size_fails(function, w_um, l_um, mult):
    with pytest.raises(ValueError):
        function("sg13g2", "nmos", w_um, l_um, mult)


# KIT FILES
def kit_copy(tmp_path, folder, edits):
    """A PDK_ROOT holding the named kit folder, with the files in edits rewritten and the rest linked."""
    source = PDK_ROOT / folder
    target = tmp_path / folder
    target.mkdir(parents=True)
    for path in source.iterdir():
        if path.name in edits:
            text = path.read_text()
            if edits[path.name] is not None:
                (target / path.name).write_text(edits[path.name](text))
        else:
            (target / path.name).symlink_to(path)
    return tmp_path


def first_lines(count):
    return lambda text: "\n".join(text.splitlines()[:count]) + "\n"


def test_missing_kit_fails_with_the_file_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="models_fet.spice"):
        mismatch.threshold_sigma("sky130", "nmos", 1.0, 1.0)
    with pytest.raises(mismatch.MismatchError, match="sg13g2_moslv_mod_mismatch.lib"):
        mismatch.current_factor_sigma("sg13g2", "nmos", 1.0, 1.0)


def test_sky130_current_factor_still_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="models_fet.spice"):
        mismatch.current_factor_sigma("sky130", "nmos", 1.0, 1.0)


def test_sky130_truncated_globals_fail_with_the_file_named(tmp_path, monkeypatch):
    root = kit_copy(tmp_path, SKY130_FOLDER, {"models_global.spice": first_lines(60)})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match=r"models_global\.spice.*sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        mismatch.threshold_sigma("sky130", "nmos", 1.0, 1.0)


def test_sky130_missing_globals_fail_with_the_file_named(tmp_path, monkeypatch):
    root = kit_copy(tmp_path, SKY130_FOLDER, {"models_global.spice": None})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match="models_global.spice"):
        mismatch.threshold_sigma("sky130", "pmos", 1.0, 1.0)


def test_sky130_garbled_coefficient_fails_with_the_file_named(tmp_path, monkeypatch):
    def garble(text):
        return text.replace("= 5.856e-03", "= 5.8x56e-03")

    root = kit_copy(tmp_path, SKY130_FOLDER, {"models_global.spice": garble})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match=r"models_global\.spice.*5\.8x56e-03"):
        mismatch.threshold_sigma("sky130", "pmos", 1.0, 1.0)
    assert mismatch.threshold_sigma("sky130", "nmos", 1.0, 1.0) > 0


def test_sky130_truncated_models_fail_with_the_file_named(tmp_path, monkeypatch):
    # the nfet_01v8 subcircuit starts near line 10000 and ends near 15400, so it is cut in the middle
    root = kit_copy(tmp_path, SKY130_FOLDER, {"models_fet.spice": first_lines(12000)})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match=r"models_fet\.spice.*sky130_fd_pr__nfet_01v8 has no \.ends"):
        mismatch.threshold_sigma("sky130", "nmos", 1.0, 1.0)
    with pytest.raises(mismatch.MismatchError, match=r"models_fet\.spice: no subcircuit sky130_fd_pr__pfet_01v8"):
        mismatch.threshold_sigma("sky130", "pmos", 1.0, 1.0)


def test_sg13g2_truncated_coefficients_fail_with_the_file_named(tmp_path, monkeypatch):
    # the copy keeps the nmos block and loses the pmos one
    lines = (PDK_ROOT / SG13G2_FOLDER / "sg13g2_moslv_mismatch.lib").read_text().splitlines()
    keep = next(index for index, line in enumerate(lines) if "lv_pmos" in line)
    root = kit_copy(tmp_path, SG13G2_FOLDER, {"sg13g2_moslv_mismatch.lib": first_lines(keep)})
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert mismatch.threshold_sigma("sg13g2", "nmos", 1.0, 1.0) == pytest.approx(SG13G2["nmos"]["delvto"])
    with pytest.raises(mismatch.MismatchError, match=r"sg13g2_moslv_mismatch\.lib.*sg13g2_lv_pmos_delvto_mm"):
        mismatch.threshold_sigma("sg13g2", "pmos", 1.0, 1.0)


def test_sg13g2_garbled_factuo_fails_with_the_file_named(tmp_path, monkeypatch):
    def garble(text):
        return text.replace("sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = ")

    root = kit_copy(tmp_path, SG13G2_FOLDER, {"sg13g2_moslv_mismatch.lib": garble})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match=r"sg13g2_moslv_mismatch\.lib.*sg13g2_lv_nmos_factuo_mm"):
        mismatch.current_factor_sigma("sg13g2", "nmos", 1.0, 1.0)


def test_sg13g2_cards_that_disagree_fail(tmp_path, monkeypatch):
    # only the first of the nmos cards loses its factuo draw
    def garble(text):
        return text.replace("factuo='agauss(1, sg13g2_lv_nmos_factuo_mm", "factuo='agauss(1, 0", 1)

    root = kit_copy(tmp_path, SG13G2_FOLDER, {"sg13g2_moslv_mod_mismatch.lib": garble})
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(mismatch.MismatchError, match=r"sg13g2_moslv_mod_mismatch\.lib.*disagree on factuo"):
        mismatch.current_factor_sigma("sg13g2", "nmos", 1.0, 1.0)
