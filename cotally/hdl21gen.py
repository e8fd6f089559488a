import argparse
import io
import json
import math
import os
import shutil
import sys
import tempfile
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import sky130_hdl21
from hdl21.prefix import MICRO
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD

CELLS = ("counterclk", "membit", "dumbit", "graybit", "bitslice")
GRID = Decimal("0.005")  # um


class GenError(Exception):
    pass


# KIT TABLE

# Hdl21 derives sky130 drain and source areas from a 0.29 um diffusion, while the Jinja2
# cells leave them at the model library defaults given here. Passing the defaults keeps
# both netlists alike in simulation, which netgen cannot show because it ignores them.
def sky130_params(width, length):
    return sky130_hdl21.MosParams(
        w=width, l=length, ad=0, As=0, pd=0, ps=0,
        nrd=h.Literal("0.14 / w"), nrs=h.Literal("0.14 / w"),
    )


# ihp-hdl21 documents these parameters in um but writes them bare, and the SG13G2 models
# read a bare number as metres. Sizes therefore carry the micro prefix (0.3u).
def sg13g2_params(width, length):
    return ihp_hdl21.IhpMosParams(
        w=h.Prefixed(number=width, prefix=MICRO),
        l=h.Prefixed(number=length, prefix=MICRO),
    )


KITS = {
    "sky130": (NMOS_1p8V_STD, PMOS_1p8V_STD, sky130_params),
    "sg13g2": (LV_NMOS, LV_PMOS, sg13g2_params),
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
    nmos, pmos, params = KITS[kit]

    def device(module, role):
        if role not in sizes:
            raise GenError(f"sizes file has no role {role!r}")
        return module(params(*sizes[role]))

    return (lambda role: device(nmos, role)), (lambda role: device(pmos, role))


# CELLS

def build(nfet, pfet):
    @h.module
    class counterclk:
        CLK, HOLD, HOLDB, WRITE, VDD, VSS = h.Ports(6)
        N1, N2, WRITEB, HDB, HD, WDB, WD = h.Signals(7)

        # HOLD NOR
        n1 = nfet("nor_n")(d=HOLDB, g=CLK, s=VSS, b=VSS)
        n2 = nfet("nor_n")(d=HOLDB, g=WD, s=VSS, b=VSS)
        p1 = pfet("nor_p")(d=N1, g=CLK, s=VDD, b=VDD)
        p2 = pfet("nor_p")(d=HOLDB, g=WD, s=N1, b=VDD)
        n3 = nfet("hold_n")(d=HOLD, g=HOLDB, s=VSS, b=VSS)
        p3 = pfet("hold_p")(d=HOLD, g=HOLDB, s=VDD, b=VDD)

        # WRITE NAND
        n4 = nfet("nand_n")(d=N2, g=CLK, s=VSS, b=VSS)
        n5 = nfet("nand_n")(d=WRITEB, g=HD, s=N2, b=VSS)
        p4 = pfet("nand_p")(d=WRITEB, g=CLK, s=VDD, b=VDD)
        p5 = pfet("nand_p")(d=WRITEB, g=HD, s=VDD, b=VDD)
        n6 = nfet("write_n")(d=WRITE, g=WRITEB, s=VSS, b=VSS)
        p6 = pfet("write_p")(d=WRITE, g=WRITEB, s=VDD, b=VDD)

        # HOLD AND WRITE DELAYS
        n7 = nfet("chain_n")(d=HDB, g=HOLD, s=VSS, b=VSS)
        p7 = pfet("chain_p")(d=HDB, g=HOLD, s=VDD, b=VDD)
        n8 = nfet("chain_n")(d=HD, g=HDB, s=VSS, b=VSS)
        p8 = pfet("chain_p")(d=HD, g=HDB, s=VDD, b=VDD)
        n9 = nfet("chain_n")(d=WDB, g=WRITE, s=VSS, b=VSS)
        p9 = pfet("chain_p")(d=WDB, g=WRITE, s=VDD, b=VDD)
        n10 = nfet("chain_n")(d=WD, g=WDB, s=VSS, b=VSS)
        p10 = pfet("chain_p")(d=WD, g=WDB, s=VDD, b=VDD)

    @h.module
    class membit:
        HOLD, HOLDB, WRITE, CLR, COND, Q, A, AB, VDD, VSS = h.Ports(10)
        QB, QA, X, Y = h.Signals(4)

        # SRAM AND CLEAR
        n1 = nfet("sram_n")(d=Q, g=QB, s=VSS, b=VSS)
        p1 = pfet("sram_p")(d=Q, g=QB, s=VDD, b=VDD)
        n2 = nfet("sram_n")(d=QB, g=Q, s=VSS, b=VSS)
        p2 = pfet("sram_p")(d=QB, g=Q, s=VDD, b=VDD)
        n3 = nfet("clear_n")(d=Q, g=CLR, s=VSS, b=VSS)

        # BUFFER, SWITCH AND CAPACITOR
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

    @h.module
    class dumbit:
        HOLD, HOLDB, WRITE, CLR, Q, A, AB, VDD, VSS = h.Ports(9)

        bit = membit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, COND=VDD,
            Q=Q, A=A, AB=AB, VDD=VDD, VSS=VSS,
        )

    @h.module
    class graybit:
        HOLD, HOLDB, WRITE, CLR, PIN, APREV, APREVB, POUT, Q, A, AB, VDD, VSS = h.Ports(13)
        COND = h.Signal()

        bit = membit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, COND=COND,
            Q=Q, A=A, AB=AB, VDD=VDD, VSS=VSS,
        )

        # LADDER STAGE
        n1 = nfet("ladder_n")(d=PIN, g=APREV, s=COND, b=VSS)
        p1 = pfet("ladder_p")(d=PIN, g=APREVB, s=COND, b=VDD)
        n2 = nfet("ladder_n")(d=COND, g=APREVB, s=VSS, b=VSS)
        n3 = nfet("ladder_n")(d=PIN, g=APREVB, s=POUT, b=VSS)
        p3 = pfet("ladder_p")(d=PIN, g=APREV, s=POUT, b=VDD)
        n4 = nfet("ladder_n")(d=POUT, g=APREV, s=VSS, b=VSS)

    @h.module
    class bitslice:
        CLK, CLR, Q_DUM, A_DUM, Q_B0, A_B0, VDD, VSS = h.Ports(8)
        HOLD, HOLDB, WRITE, AB_DUM, P1, AB_B0 = h.Signals(6)

        ck = counterclk(CLK=CLK, HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, VDD=VDD, VSS=VSS)
        dum = dumbit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR,
            Q=Q_DUM, A=A_DUM, AB=AB_DUM, VDD=VDD, VSS=VSS,
        )

        # B0 ladder input tied high
        b0 = graybit(
            HOLD=HOLD, HOLDB=HOLDB, WRITE=WRITE, CLR=CLR, PIN=VDD,
            APREV=AB_DUM, APREVB=A_DUM, POUT=P1,
            Q=Q_B0, A=A_B0, AB=AB_B0, VDD=VDD, VSS=VSS,
        )

    return {
        "counterclk": counterclk,
        "membit": membit,
        "dumbit": dumbit,
        "graybit": graybit,
        "bitslice": bitslice,
    }


# NETLISTS

def netlists(kit, sizes):
    nfet, pfet = kit_devices(kit, sizes)
    modules = build(nfet, pfet)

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
    parser = argparse.ArgumentParser(description="Write the counter cells through Hdl21.")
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
