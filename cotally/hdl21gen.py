import argparse
import io
import json
import math
import os
import shutil
import sys
import tempfile
from copy import deepcopy
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import sky130_hdl21
from hdl21.prefix import MICRO
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD

CELLS = (
    "counterclk", "membit", "dumbit", "graybit", "bitslice", "counter",
    "comparator", "oneshot", "reset", "selgate", "frontend", "photodiode", "biasref",
    "readport", "pixel",
)
GRID = Decimal("0.005")  # um
SKY130_MIN_W = Decimal("0.42")  # um


class GenError(Exception):
    pass


# KIT TABLE

# Hdl21's own defaults for ad, As, pd and ps are expressions of w and nf. The numbers are
# written instead, the same as the Jinja2 cells, so that a device that shares its row with
# parallel devices can carry its share of the row.
def sky130_params(width, length, fingers=1, parallel=1):
    fingers = legal_fingers(width, fingers)
    geometry = junctions(width, fingers, parallel)
    return sky130_hdl21.MosParams(
        w=width, l=length, nf=fingers,
        ad=h.Literal(geometry["ad"]), As=h.Literal(geometry["as"]),
        pd=h.Literal(geometry["pd"]), ps=h.Literal(geometry["ps"]),
        nrd=h.Literal("0.14 / w"), nrs=h.Literal("0.14 / w"),
    )


# A device narrower than its drawn fingers allow (a first sizing at the least width) is
# emitted with as many fingers as keep each at the kit's least width, as in Kit.device.
def legal_fingers(width, fingers):
    return max(1, min(fingers, int(Decimal(str(width)) / SKY130_MIN_W)))


# The formulas of the kit's xschem symbols, over the 0.29 um diffusion. A device that is one
# of parallel equal devices drawn as one row takes its share of that row.
def junctions(width, fingers, parallel):
    total = fingers * parallel
    finger = Decimal(width) / fingers
    diffusion = Decimal("0.29")
    drains, sources = (total + 1) // 2, (total + 2) // 2
    values = {
        "ad": drains * finger * diffusion,
        "as": sources * finger * diffusion,
        "pd": 2 * drains * (finger + diffusion),
        "ps": 2 * sources * (finger + diffusion),
    }
    return {
        name: f"{(value / parallel).quantize(Decimal('0.000001'), ROUND_HALF_UP).normalize():f}"
        for name, value in values.items()
    }


# ihp-hdl21 documents these parameters in um but writes them bare, and the SG13G2 models
# read a bare number as metres. Sizes therefore carry the micro prefix (0.3u). The model
# subcircuits derive their own junctions from w and ng when As is zero, so a device that the
# layout draws as fingers carries ng, as in Kit.device; a row shared with parallel devices
# cannot be told to them, so parallel does not reach the line.
SG13G2_MIN_W_NM = 150
SG13G2_NARROW_NM = 300
SG13G2_NARROW_GRID_NM = 10


def sg13g2_fingers(width, fingers):
    """The most fingers, up to fingers, whose width is on the 5 nm grid, at least the least
    width, and on the 10 nm grid under 0.3 um."""
    total = int((Decimal(str(width)) * 1000).to_integral_value(ROUND_HALF_UP))
    for count in range(max(1, int(fingers)), 1, -1):
        finger, rest = divmod(total, count)
        if rest or finger % 5 or finger < SG13G2_MIN_W_NM:
            continue
        if finger < SG13G2_NARROW_NM and finger % SG13G2_NARROW_GRID_NM:
            continue
        return count
    return 1


def sg13g2_params(width, length, fingers=1, parallel=1):
    return ihp_hdl21.IhpMosParams(
        w=h.Prefixed(number=width, prefix=MICRO),
        l=h.Prefixed(number=length, prefix=MICRO),
        ng=sg13g2_fingers(width, fingers),
    )


# PHOTODIODES

# sky130_hdl21 writes PWND_5p5V as a D element with area and pj, but the PDK defines
# sky130_fd_pr__diode_pw2nd_05v5 as a subcircuit with area and perim. ihp_hdl21 has no
# dantenna. Both diodes are therefore declared here as external subcircuits.
@h.paramclass
class JunctionParams:
    area = h.Param(dtype=h.Scalar, desc="Junction area in um2")
    perim = h.Param(dtype=h.Scalar, desc="Junction perimeter in um")


@h.paramclass
class AntennaParams:
    w = h.Param(dtype=h.Scalar, desc="Width in metres")
    l = h.Param(dtype=h.Scalar, desc="Length in metres")


DIODE_PORTS = [h.Port(name="anode"), h.Port(name="cathode")]

PW2ND = h.ExternalModule(
    name="sky130_fd_pr__diode_pw2nd_05v5", domain="sky130",
    port_list=deepcopy(DIODE_PORTS), paramtype=JunctionParams,
)
DANTENNA = h.ExternalModule(
    name="dantenna", domain="sg13g2",
    port_list=deepcopy(DIODE_PORTS), paramtype=AntennaParams,
)


# Area and perimeter are written to six significant digits, as the Jinja2 cells do.
def sky130_diode(width, length):
    return PW2ND(JunctionParams(
        area=h.Literal(f"{float(width * length):.6g}"),
        perim=h.Literal(f"{float(2 * (width + length)):.6g}"),
    ))


def sg13g2_diode(width, length):
    return DANTENNA(AntennaParams(
        w=h.Prefixed(number=width, prefix=MICRO),
        l=h.Prefixed(number=length, prefix=MICRO),
    ))


KITS = {
    "sky130": (NMOS_1p8V_STD, PMOS_1p8V_STD, sky130_params, sky130_diode),
    "sg13g2": (LV_NMOS, LV_PMOS, sg13g2_params, sg13g2_diode),
}


# SIZING RECORD

def read_sizes(path, kit):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise GenError(f"cannot read sizes file {path}: {error.strerror}")
    except (ValueError, UnicodeDecodeError) as error:
        raise GenError(f"sizes file {path} is not valid JSON: {error}")

    if not isinstance(record, dict) or not isinstance(record.get("roles"), dict):
        raise GenError(f"sizes file {path} has no 'roles' table")
    if record.get("kit", kit) != kit:
        raise GenError(f"sizes file {path} is for kit {record['kit']!r}, not {kit!r}")

    return {role: snap(path, role, value) for role, value in record["roles"].items()}


def snap(path, role, value):
    if not isinstance(value, list) or len(value) != 2:
        raise GenError(f"sizes file {path}: role {role!r} must be [width, length] in um")

    sizes = []
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise GenError(f"sizes file {path}: role {role!r} has an invalid size {number!r}")
        snapped = (Decimal(repr(number)) / GRID).quantize(Decimal(1), ROUND_HALF_UP) * GRID
        if snapped <= 0:
            raise GenError(
                f"sizes file {path}: role {role!r} has a size {number!r} that is not positive on the 5 nm grid"
            )
        sizes.append(snapped.quantize(Decimal("0.001")))
    return tuple(sizes)


def kit_devices(kit, sizes):
    nmos, pmos, params, diode = KITS[kit]

    def size(role):
        if role not in sizes:
            raise GenError(f"sizes file has no role {role!r}")
        return sizes[role]

    return (
        lambda role, fingers=1, parallel=1: nmos(params(*size(role), fingers, parallel)),
        lambda role, fingers=1, parallel=1: pmos(params(*size(role), fingers, parallel)),
        lambda role: diode(*size(role)),
    )


# COUNTER CELLS

def counterclk(nfet, pfet):
    @h.module
    class counterclk:
        CLK, HOLD, HOLDB, WRITE, VDD, VSS = h.Ports(6)
        N1, N2, WRITEB, HDB, HD, WDB, WD = h.Signals(7)

        # HOLD NOR
        # The edges that start a pulse drive nine bits and their wiring, so their devices have two fingers.
        n1 = nfet("nor_n")(d=HOLDB, g=CLK, s=VSS, b=VSS)
        n1b = nfet("nor_n")(d=HOLDB, g=CLK, s=VSS, b=VSS)
        n2 = nfet("nor_n")(d=HOLDB, g=WD, s=VSS, b=VSS)
        p1 = pfet("nor_p", fingers=2)(d=N1, g=CLK, s=VDD, b=VDD)
        p2 = pfet("nor_p", fingers=2)(d=HOLDB, g=WD, s=N1, b=VDD)
        n3 = nfet("hold_n", parallel=2)(d=HOLD, g=HOLDB, s=VSS, b=VSS)
        n3b = nfet("hold_n", parallel=2)(d=HOLD, g=HOLDB, s=VSS, b=VSS)
        p3 = pfet("hold_p", fingers=2, parallel=2)(d=HOLD, g=HOLDB, s=VDD, b=VDD)
        p3b = pfet("hold_p", fingers=2, parallel=2)(d=HOLD, g=HOLDB, s=VDD, b=VDD)

        # WRITE NAND
        n4 = nfet("nand_n")(d=N2, g=CLK, s=VSS, b=VSS)
        n5 = nfet("nand_n")(d=WRITEB, g=HD, s=N2, b=VSS)
        p4 = pfet("nand_p")(d=WRITEB, g=CLK, s=VDD, b=VDD)
        p5 = pfet("nand_p")(d=WRITEB, g=HD, s=VDD, b=VDD)
        n6 = nfet("write_n", parallel=2)(d=WRITE, g=WRITEB, s=VSS, b=VSS)
        n6b = nfet("write_n", parallel=2)(d=WRITE, g=WRITEB, s=VSS, b=VSS)
        p6 = pfet("write_p", fingers=2, parallel=2)(d=WRITE, g=WRITEB, s=VDD, b=VDD)
        p6b = pfet("write_p", fingers=2, parallel=2)(d=WRITE, g=WRITEB, s=VDD, b=VDD)

        # HOLD AND WRITE DELAYS
        n7 = nfet("chain_n")(d=HDB, g=HOLD, s=VSS, b=VSS)
        p7 = pfet("chain_p")(d=HDB, g=HOLD, s=VDD, b=VDD)
        n8 = nfet("chain_n")(d=HD, g=HDB, s=VSS, b=VSS)
        p8 = pfet("chain_p")(d=HD, g=HDB, s=VDD, b=VDD)
        n9 = nfet("chain_n")(d=WDB, g=WRITE, s=VSS, b=VSS)
        p9 = pfet("chain_p")(d=WDB, g=WRITE, s=VDD, b=VDD)
        n10 = nfet("chain_n")(d=WD, g=WDB, s=VSS, b=VSS)
        p10 = pfet("chain_p")(d=WD, g=WDB, s=VDD, b=VDD)
    return counterclk


def membit(nfet, pfet):
    @h.module
    class membit:
        HOLD, HOLDB, WRITE, CLR, COND, Q, QA, A, AB, VDD, VSS = h.Ports(11)
        QB, X, Y = h.Signals(3)

        # SRAM AND CLEAR
        n1 = nfet("sram_n")(d=Q, g=QB, s=VSS, b=VSS)
        p1 = pfet("sram_p")(d=Q, g=QB, s=VDD, b=VDD)
        n2 = nfet("sram_n")(d=QB, g=Q, s=VSS, b=VSS)
        p2 = pfet("sram_p")(d=QB, g=Q, s=VDD, b=VDD)
        n3 = nfet("clear_n")(d=Q, g=CLR, s=VSS, b=VSS)

        # BUFFER, SWITCH AND CAPACITOR
        # QA also feeds the read port, so that its load stays off the SRAM node.
        n4 = nfet("buffer_n")(d=QA, g=QB, s=VSS, b=VSS)
        p4 = pfet("buffer_p")(d=QA, g=QB, s=VDD, b=VDD)
        n5 = nfet("switch_n")(d=QA, g=HOLDB, s=A, b=VSS)
        p5 = pfet("switch_p")(d=QA, g=HOLD, s=A, b=VDD)
        c1 = pfet("cap_p")(d=VDD, g=A, s=VDD, b=VDD)
        n6 = nfet("ainv_n")(d=AB, g=A, s=VSS, b=VSS)
        p6 = pfet("ainv_p")(d=AB, g=A, s=VDD, b=VDD)

        # WRITE STACK
        n7 = nfet("stack_n")(d=Q, g=A, s=X, b=VSS)
        n8 = nfet("stack_n")(d=QB, g=AB, s=X, b=VSS)
        n9 = nfet("stack_n")(d=X, g=COND, s=Y, b=VSS)
        n10 = nfet("stack_n")(d=Y, g=WRITE, s=VSS, b=VSS)
    return membit


def dumbit(membit):
    @h.module
    class dumbit:
        HOLD, HOLDB, WRITE, CLR, Q, A, AB, VDD, VSS = h.Ports(9)
        QA = h.Signal()

        bit = membit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, COND=VDD,
            Q=Q, QA=QA, A=A, AB=AB, VDD=VDD, VSS=VSS,
        )
    return dumbit


def graybit(nfet, pfet, membit):
    @h.module
    class graybit:
        HOLD, HOLDB, WRITE, CLR, PIN, APREV, APREVB, POUT, Q, QA, A, AB, VDD, VSS = h.Ports(14)
        COND = h.Signal()

        bit = membit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, COND=COND,
            Q=Q, QA=QA, A=A, AB=AB, VDD=VDD, VSS=VSS,
        )

        # LADDER STAGE
        n1 = nfet("ladder_n")(d=PIN, g=APREV, s=COND, b=VSS)
        p1 = pfet("ladder_p")(d=PIN, g=APREVB, s=COND, b=VDD)
        n2 = nfet("ladder_n")(d=COND, g=APREVB, s=VSS, b=VSS)
        n3 = nfet("ladder_n")(d=PIN, g=APREVB, s=POUT, b=VSS)
        p3 = pfet("ladder_p")(d=PIN, g=APREV, s=POUT, b=VDD)
        n4 = nfet("ladder_n")(d=POUT, g=APREV, s=VSS, b=VSS)
    return graybit


def bitslice(counterclk, dumbit, graybit):
    @h.module
    class bitslice:
        CLK, CLR, Q_DUM, A_DUM, Q_B0, A_B0, VDD, VSS = h.Ports(8)
        HOLD, HOLDB, WRITE, AB_DUM, P1, AB_B0, QA_B0 = h.Signals(7)

        ck = counterclk(CLK=CLK, HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, VDD=VDD, VSS=VSS)
        dum = dumbit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR,
            Q=Q_DUM, A=A_DUM, AB=AB_DUM, VDD=VDD, VSS=VSS,
        )

        # B0 ladder input tied high
        b0 = graybit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, PIN=VDD,
            APREV=AB_DUM, APREVB=A_DUM, POUT=P1,
            Q=Q_B0, QA=QA_B0, A=A_B0, AB=AB_B0, VDD=VDD, VSS=VSS,
        )
    return bitslice


def counter(counterclk, dumbit, graybit):
    # The counter is built bit by bit in a loop rather than declared as a class
    counter = h.Module(name="counter")
    # QA_B0 to QA_B7 are the buffered copies of Q that the read port takes.
    ports = ["CLK", "CLR", "Q_DUM", "A_DUM", "Q_B0", "A_B0"] + [f"Q_B{bit}" for bit in range(1, 8)] \
        + [f"QA_B{bit}" for bit in range(8)] + ["VDD", "VSS"]
    for name in ports:
        counter.add(h.Port(name=name))
    for name in ["HOLD", "HOLDB", "WRITE", "AB_DUM"] + [f"A_B{bit}" for bit in range(1, 8)] \
            + [f"AB_B{bit}" for bit in range(8)] + [f"P{stage}" for stage in range(1, 9)]:
        counter.add(h.Signal(name=name))
    net = counter.get
    clock = dict(HOLD=net("HOLD"), HOLDB=net("HOLDB"), WRITE=net("WRITE"))
    supplies = dict(VDD=net("VDD"), VSS=net("VSS"))
    counter.add(counterclk(CLK=net("CLK"), **clock, **supplies), name="ck")
    counter.add(dumbit(CLR=net("CLR"), Q=net("Q_DUM"), A=net("A_DUM"), AB=net("AB_DUM"), **clock, **supplies), name="dum")

    # PREFIX LADDER
    # B0 takes NOT Dum from a ladder input tied high, and B7 leaves A6 out of its condition.
    previous = (net("AB_DUM"), net("A_DUM"))
    for bit in range(8):
        select = (net("VDD"), net("VSS")) if bit == 7 else previous
        counter.add(graybit(
            CLR=net("CLR"), PIN=net("VDD") if bit == 0 else net(f"P{bit}"),
            APREV=select[0], APREVB=select[1], POUT=net(f"P{bit + 1}"),
            Q=net(f"Q_B{bit}"), QA=net(f"QA_B{bit}"), A=net(f"A_B{bit}"), AB=net(f"AB_B{bit}"), **clock, **supplies,
        ), name=f"b{bit}")
        previous = (net(f"A_B{bit}"), net(f"AB_B{bit}"))
    return counter


# FRONT-END CELLS

def comparator(nfet, pfet):
    @h.module
    class comparator:
        PD, VREF, VBN, GR, CMP, VDD, VSS = h.Ports(7)
        T, S, D, X = h.Signals(4)

        # FIRST STAGE
        n1 = nfet("cmp_tail_n", fingers=5)(d=T, g=VBN, s=VSS, b=VSS)
        n2 = nfet("cmp_enable_n", fingers=5)(d=S, g=GR, s=T, b=VSS)
        n3 = nfet("cmp_pair_n", fingers=4)(d=D, g=PD, s=S, b=VSS)
        n4 = nfet("cmp_pair_n", fingers=4)(d=X, g=VREF, s=S, b=VSS)
        p1 = pfet("cmp_mirror_p", fingers=2)(d=D, g=D, s=VDD, b=VDD)
        p2 = pfet("cmp_mirror_p", fingers=2)(d=X, g=D, s=VDD, b=VDD)
        p3 = pfet("cmp_pullup_p")(d=X, g=GR, s=VDD, b=VDD)

        # SECOND STAGE
        p4 = pfet("cmp_out_p")(d=CMP, g=X, s=VDD, b=VDD)
        n5 = nfet("cmp_out_n")(d=CMP, g=VBN, s=VSS, b=VSS)
    return comparator


def oneshot(nfet, pfet):
    @h.module
    class oneshot:
        CMP, CLK, CLKB, VDD, VSS = h.Ports(5)
        CMPB, ARM, ARMB, A1, A2, SB, N1, N2, N3, QB, RB, C1, C2 = h.Signals(13)

        n1 = nfet("logic_n")(d=CMPB, g=CMP, s=VSS, b=VSS)
        p1 = pfet("logic_p")(d=CMPB, g=CMP, s=VDD, b=VDD)

        # ARM LATCH, cleared from the chain's restored copy of CLK
        n2 = nfet("logic_n")(d=ARM, g=C2, s=VSS, b=VSS)
        n3 = nfet("logic_n")(d=ARM, g=ARMB, s=VSS, b=VSS)
        p2 = pfet("logic_p")(d=A1, g=C2, s=VDD, b=VDD)
        p3 = pfet("logic_p")(d=ARM, g=ARMB, s=A1, b=VDD)
        n4 = nfet("logic_n")(d=ARMB, g=CMPB, s=VSS, b=VSS)
        n5 = nfet("logic_n")(d=ARMB, g=ARM, s=VSS, b=VSS)
        p4 = pfet("logic_p")(d=A2, g=CMPB, s=VDD, b=VDD)
        p5 = pfet("logic_p")(d=ARMB, g=ARM, s=A2, b=VDD)

        # SET
        n6 = nfet("logic_n")(d=SB, g=CMP, s=N1, b=VSS)
        n7 = nfet("logic_n")(d=N1, g=ARM, s=VSS, b=VSS)
        p6 = pfet("logic_p")(d=SB, g=CMP, s=VDD, b=VDD)
        p7 = pfet("logic_p")(d=SB, g=ARM, s=VDD, b=VDD)

        # PULSE LATCH
        n8 = nfet("logic_n")(d=CLK, g=SB, s=N2, b=VSS)
        n9 = nfet("logic_n")(d=N2, g=QB, s=VSS, b=VSS)
        p8 = pfet("logic_p")(d=CLK, g=SB, s=VDD, b=VDD)
        p9 = pfet("logic_p")(d=CLK, g=QB, s=VDD, b=VDD)
        n10 = nfet("logic_n")(d=QB, g=RB, s=N3, b=VSS)
        n11 = nfet("logic_n")(d=N3, g=CLK, s=VSS, b=VSS)
        p10 = pfet("logic_p")(d=QB, g=RB, s=VDD, b=VDD)
        p11 = pfet("logic_p")(d=QB, g=CLK, s=VDD, b=VDD)

        # DELAY CHAIN
        # Fixed at three stages, the default of the templates
        n12 = nfet("oneshot_n")(d=C1, g=CLK, s=VSS, b=VSS)
        p12 = pfet("oneshot_p")(d=C1, g=CLK, s=VDD, b=VDD)
        n13 = nfet("oneshot_n")(d=C2, g=C1, s=VSS, b=VSS)
        p13 = pfet("oneshot_p")(d=C2, g=C1, s=VDD, b=VDD)
        n14 = nfet("oneshot_n")(d=RB, g=C2, s=VSS, b=VSS)
        p14 = pfet("oneshot_p")(d=RB, g=C2, s=VDD, b=VDD)

        # RESET SWITCH DRIVER
        n20 = nfet("clkb_n")(d=CLKB, g=CLK, s=VSS, b=VSS)
        p20 = pfet("clkb_p", fingers=2)(d=CLKB, g=CLK, s=VDD, b=VDD)
    return oneshot


def reset(pfet):
    @h.module
    class reset:
        PD, CLKB, GR, VDD = h.Ports(4)

        p1 = pfet("reset_p", fingers=3)(d=PD, g=CLKB, s=VDD, b=VDD)
        p2 = pfet("global_p")(d=PD, g=GR, s=VDD, b=VDD)
    return reset


def selgate(nfet, pfet):
    @h.module
    class selgate:
        CLK, RS, CS, CLK_INT, VDD, VSS = h.Ports(6)
        SELB, N1, CD, CLKD, CLKDB, EN, E1, ENB, M, SELL, F1, F2, G1 = h.Signals(13)

        # SELECT
        n1 = nfet("logic_n")(d=SELB, g=RS, s=N1, b=VSS)
        n2 = nfet("logic_n")(d=N1, g=CS, s=VSS, b=VSS)
        p1 = pfet("logic_p")(d=SELB, g=RS, s=VDD, b=VDD)
        p2 = pfet("logic_p")(d=SELB, g=CS, s=VDD, b=VDD)

        # DELAYED CLK
        n3 = nfet("seldelay_n")(d=CD, g=CLK, s=VSS, b=VSS)
        p3 = pfet("seldelay_p")(d=CD, g=CLK, s=VDD, b=VDD)
        n4 = nfet("seldelay_n")(d=CLKD, g=CD, s=VSS, b=VSS)
        p4 = pfet("seldelay_p")(d=CLKD, g=CD, s=VDD, b=VDD)
        n5 = nfet("logic_n")(d=CLKDB, g=CLKD, s=VSS, b=VSS)
        p5 = pfet("logic_p")(d=CLKDB, g=CLKD, s=VDD, b=VDD)

        # LATCH
        n6 = nfet("logic_n")(d=EN, g=CLK, s=VSS, b=VSS)
        n7 = nfet("logic_n")(d=EN, g=CLKD, s=VSS, b=VSS)
        p6 = pfet("logic_p")(d=E1, g=CLK, s=VDD, b=VDD)
        p7 = pfet("logic_p")(d=EN, g=CLKD, s=E1, b=VDD)
        n8 = nfet("logic_n")(d=ENB, g=EN, s=VSS, b=VSS)
        p8 = pfet("logic_p")(d=ENB, g=EN, s=VDD, b=VDD)
        n9 = nfet("logic_n")(d=SELB, g=EN, s=M, b=VSS)
        p9 = pfet("logic_p")(d=SELB, g=ENB, s=M, b=VDD)
        n10 = nfet("logic_n")(d=SELL, g=M, s=VSS, b=VSS)
        p10 = pfet("logic_p")(d=SELL, g=M, s=VDD, b=VDD)
        p11 = pfet("logic_p")(d=F1, g=SELL, s=VDD, b=VDD)
        p12 = pfet("logic_p")(d=M, g=EN, s=F1, b=VDD)
        n11 = nfet("logic_n")(d=M, g=ENB, s=F2, b=VSS)
        n12 = nfet("logic_n")(d=F2, g=SELL, s=VSS, b=VSS)

        # COUNTER GATE
        n13 = nfet("logic_n")(d=CLK_INT, g=CLKDB, s=VSS, b=VSS)
        n14 = nfet("logic_n")(d=CLK_INT, g=SELL, s=VSS, b=VSS)
        p13 = pfet("logic_p")(d=G1, g=CLKDB, s=VDD, b=VDD)
        p14 = pfet("logic_p")(d=CLK_INT, g=SELL, s=G1, b=VDD)
    return selgate


def frontend(reset, comparator, oneshot, selgate):
    @h.module
    class frontend:
        PD, VREF, VBN, GR, RS, CS, CLK, CLK_INT, VDD, VSS = h.Ports(10)
        CMP, CLKB = h.Signals(2)

        rst = reset(PD=PD, CLKB=CLKB, GR=GR, VDD=VDD)
        cmp = comparator(PD=PD, VREF=VREF, VBN=VBN, GR=GR, CMP=CMP, VDD=VDD, VSS=VSS)
        os = oneshot(CMP=CMP, CLK=CLK, CLKB=CLKB, VDD=VDD, VSS=VSS)
        sel = selgate(CLK=CLK, RS=RS, CS=CS, CLK_INT=CLK_INT, VDD=VDD, VSS=VSS)
    return frontend


def photodiode(diode):
    @h.module
    class photodiode:
        PD, VSS = h.Ports(2)

        d1 = diode("photodiode")(anode=VSS, cathode=PD)
    return photodiode


def biasref(nfet):
    @h.module
    class biasref:
        VBN, VSS = h.Ports(2)

        # Copy of the comparator tail
        n1 = nfet("cmp_tail_n", fingers=5)(d=VBN, g=VBN, s=VSS, b=VSS)
    return biasref


# READ PORT AND PIXEL

def readport(nfet, pfet):
    # Each bit drives NOT Q onto its line, with the enable devices next to the bus.
    readport = h.Module(name="readport")
    for name in ["RS", "CS"] + [f"Q_B{bit}" for bit in range(8)] + [f"D{bit}" for bit in range(8)] + ["VDD", "VSS"]:
        readport.add(h.Port(name=name))
    for name in ["SELB", "N1", "SEL"] + [f"R{bit}" for bit in range(8)] + [f"U{bit}" for bit in range(8)]:
        readport.add(h.Signal(name=name))
    net = readport.get
    vdd, vss = net("VDD"), net("VSS")
    readport.add(nfet("logic_n")(d=net("SELB"), g=net("RS"), s=net("N1"), b=vss), name="n1")
    readport.add(nfet("logic_n")(d=net("N1"), g=net("CS"), s=vss, b=vss), name="n2")
    readport.add(pfet("logic_p")(d=net("SELB"), g=net("RS"), s=vdd, b=vdd), name="p1")
    readport.add(pfet("logic_p")(d=net("SELB"), g=net("CS"), s=vdd, b=vdd), name="p2")
    readport.add(nfet("logic_n")(d=net("SEL"), g=net("SELB"), s=vss, b=vss), name="n3")
    readport.add(pfet("logic_p")(d=net("SEL"), g=net("SELB"), s=vdd, b=vdd), name="p3")
    for bit in range(8):
        line, q = net(f"D{bit}"), net(f"Q_B{bit}")
        readport.add(nfet("read_n")(d=line, g=net("SEL"), s=net(f"R{bit}"), b=vss), name=f"n{10 + 2 * bit}")
        readport.add(nfet("read_n")(d=net(f"R{bit}"), g=q, s=vss, b=vss), name=f"n{11 + 2 * bit}")
        readport.add(pfet("read_p")(d=line, g=net("SELB"), s=net(f"U{bit}"), b=vdd), name=f"p{10 + 2 * bit}")
        readport.add(pfet("read_p")(d=net(f"U{bit}"), g=q, s=vdd, b=vdd), name=f"p{11 + 2 * bit}")
    return readport


def pixel(frontend, counter, readport, photodiode):
    # The probe nets keep their names here, so that benches reach them alike on the
    # schematic and on the extracted layout.
    pixel = h.Module(name="pixel")
    for name in ["VDD", "VSS", "PD", "VREF", "VBN", "GR", "CLR", "RS", "CS"] + [f"D{bit}" for bit in reversed(range(8))]:
        pixel.add(h.Port(name=name))
    for name in ["CLK", "CLK_INT", "Q_DUM", "A_DUM", "A_B0"] + [f"Q_B{bit}" for bit in range(8)] + [f"QA_B{bit}" for bit in range(8)]:
        pixel.add(h.Signal(name=name))
    net = pixel.get
    supplies = dict(VDD=net("VDD"), VSS=net("VSS"))
    pixel.add(frontend(PD=net("PD"), VREF=net("VREF"), VBN=net("VBN"), GR=net("GR"), RS=net("RS"), CS=net("CS"),
                       CLK=net("CLK"), CLK_INT=net("CLK_INT"), **supplies), name="fe")
    pixel.add(counter(CLK=net("CLK_INT"), CLR=net("CLR"), Q_DUM=net("Q_DUM"), A_DUM=net("A_DUM"), A_B0=net("A_B0"),
                      **{f"Q_B{bit}": net(f"Q_B{bit}") for bit in range(8)},
                      **{f"QA_B{bit}": net(f"QA_B{bit}") for bit in range(8)}, **supplies), name="cnt")
    # The read port takes the buffered copies QA_B0 to QA_B7, not the SRAM nodes.
    pixel.add(readport(RS=net("RS"), CS=net("CS"), **{f"Q_B{bit}": net(f"QA_B{bit}") for bit in range(8)},
                       **{f"D{bit}": net(f"D{bit}") for bit in range(8)}, **supplies), name="rd")
    pixel.add(photodiode(PD=net("PD"), VSS=net("VSS")), name="pd")
    return pixel


# HIERARCHY

def build(nfet, pfet, diode):
    cells = {"counterclk": counterclk(nfet, pfet), "membit": membit(nfet, pfet)}
    cells["dumbit"] = dumbit(cells["membit"])
    cells["graybit"] = graybit(nfet, pfet, cells["membit"])
    cells["bitslice"] = bitslice(cells["counterclk"], cells["dumbit"], cells["graybit"])
    cells["counter"] = counter(cells["counterclk"], cells["dumbit"], cells["graybit"])

    cells.update(comparator=comparator(nfet, pfet), oneshot=oneshot(nfet, pfet), reset=reset(pfet), selgate=selgate(nfet, pfet))
    cells["frontend"] = frontend(cells["reset"], cells["comparator"], cells["oneshot"], cells["selgate"])
    cells.update(photodiode=photodiode(diode), biasref=biasref(nfet), readport=readport(nfet, pfet))
    cells["pixel"] = pixel(cells["frontend"], cells["counter"], cells["readport"], cells["photodiode"])
    return cells


# NETLISTS

def netlists(kit, sizes):
    nfet, pfet, diode = kit_devices(kit, sizes)
    modules = build(nfet, pfet, diode)

    # Each file carries every subcircuit below its cell
    texts = {}
    for cell in CELLS:
        buffer = io.StringIO()
        buffer.write(f"* {cell}: generated by cotally's Hdl21 path from the sizing record, do not edit\n")
        h.netlist(modules[cell], buffer, fmt="spice")
        texts[cell] = buffer.getvalue()
    return texts


def write_all(texts, out):
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)

        # Stage beside the targets so that every move is a rename on one file system.
        staging = Path(tempfile.mkdtemp(prefix=".hdl21gen-", dir=out))
        try:
            for cell, text in texts.items():
                (staging / f"{cell}.spice").write_text(text)
            for cell in texts:
                os.replace(staging / f"{cell}.spice", out / f"{cell}.spice")
        finally:
            shutil.rmtree(staging, ignore_errors=True)
    except OSError as error:
        raise GenError(f"cannot write to {out}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pixel cells through Hdl21.")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--sizes", required=True, help="sizing record (JSON)")
    parser.add_argument("--out", required=True, help="folder for CELL.spice")
    args = parser.parse_args(argv)

    try:
        if args.kit not in KITS:
            raise GenError(f"unknown kit {args.kit!r}, expected one of: {', '.join(KITS)}")
        sizes = read_sizes(args.sizes, args.kit)
        texts = netlists(args.kit, sizes)
        write_all(texts, args.out)
    except GenError as error:
        print(f"hdl21gen: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
