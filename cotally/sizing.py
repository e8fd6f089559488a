import math
import shutil
import sys
import tempfile
from pathlib import Path

from cotally import equations, frontend, netlist, readport, record, spice, study, wiring
from cotally.kits import get_kit
from cotally.measure import MeasureError
from cotally.measure import hold as hold_measure

ROOT = Path(__file__).resolve().parent.parent
CLOSING_STEPS = 4
REFERENCE_CAP_UM = 2.0
STEP_VOLTS = 0.02
INJECTED_CHARGE = 1e-15
DISTURB_LEVEL = 0.75  # least share of VDD on the high SRAM side while A changes
CLOCK_MARGIN_PS = 50  # least time by which WRITE lies inside HOLD at either edge

SWITCH_LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
START_CAP_UM = {"sky130": 1.0, "sg13g2": 1.0}
# The SKY130 membit frame routes its channel in seven rows only above this side (make layout
# fails at 0.83 um), so a smaller capacitor cannot be drawn.
LEAST_CAP_UM = {"sky130": 0.84}
SRAM_PULLDOWN_WIDTH = 2  # multiples of the minimum width
SRAM_PULLUP_LENGTH = 3  # multiples of the minimum length
# The pull-up charges the SRAM node that the write stack lets rise, which carries about 2 to
# 3 fF of wiring on either kit (Q and QB of membit in the [wiring] table). At SG13G2's
# 0.15 um least width it took the counter's toggle width to 757 ps at ss/85 C on the
# parasitic-aware counter, against 609 ps at this width, on the same allowance (doc/pixel.md).
SRAM_PULLUP_WIDTH_UM = 0.42

# Counter clock drivers, width in um, the same on both kits. Most of what they drive is the
# wiring of the clock nets (HOLD, HOLDB and WRITE carry 22 to 31 fF each across the nine bits
# of the extracted SKY130 counter), which is about equal on both kits, so their widths are equal too.
# In multiples of each kit's minimum width, SG13G2's 0.15 um minimum gave drivers a third as
# wide as SKY130's against the same wiring: a toggle width of 1083 ps at ss/85 C on the
# parasitic-aware counter against 757 ps at these widths, on the same allowance (doc/pixel.md).
DRIVERS_UM = {
    "nor_n": 0.84, "nor_p": 1.68, "hold_n": 0.84, "hold_p": 1.68, "nand_n": 0.84, "nand_p": 0.84,
    "write_n": 0.84, "write_p": 1.68, "chain_n": 0.42, "chain_p": 0.84,
}


class SizingError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def conditions(kit):
    """The three corners, and each process at 85 C and 0.9 VDD."""
    return list(kit.corners) + [kit.crossing(corner.process) for corner in kit.corners]


# CHARACTERISATION DECKS
def currents_body(kit):
    width, length = kit.min_w_um, kit.min_l_um
    return "\n".join([
        "VDN DN 0 {vdd}",
        kit.device("N1", "nmos", "DN", "DN", "0", "0", width, length),
        "VSP SP 0 {vdd}",
        kit.device("P1", "pmos", "0", "0", "SP", "SP", width, length),
        ".control",
        "op",
        "let ion_n = -i(VDN)",
        "let ion_p = -i(VSP)",
        'echo "ion_n = $&ion_n"',
        'echo "ion_p = $&ion_p"',
        ".endc",
    ])


def switch_body(kit, lengths):
    """Off current of each switch device at every candidate length, with VDD across it."""
    lines = ["VHI HI 0 {vdd}"]
    for index, length in enumerate(lengths):
        lines += [f"VN{index} SN{index} 0 0", kit.device(f"N{index}", "nmos", "HI", "0", f"SN{index}", "0", kit.min_w_um, length),
                  f"VP{index} SP{index} 0 {{vdd}}", kit.device(f"P{index}", "pmos", "0", "HI", f"SP{index}", "HI", kit.min_w_um, length)]
    lines += [".control", "op"]
    for index in range(len(lengths)):
        lines += [f"let off_n{index} = i(VN{index})", f"let off_p{index} = -i(VP{index})",
                  f'echo "off_n{index} = $&off_n{index}"', f'echo "off_p{index} = $&off_p{index}"']
    return "\n".join(lines + [".endc"])


def shortest_quiet(lengths, currents):
    """Shortest length whose off current is within 1.5 times the least, or under 1 pA."""
    if len(lengths) != len(currents) or not lengths:
        raise SizingError("switch lengths and off currents do not pair up")
    least = min(abs(current) for current in currents)
    allowed = max(1.5 * least, 1e-12)
    return min(length for length, current in zip(lengths, currents) if abs(current) <= allowed)


def dram_body(kit, cells):
    """Isolated-node figures of one memory bit, with A stored at 0 and at VDD.

    The bit toggles on both 1.2 us pulses, as in the hold bench, and A floats
    as it does there. A known charge injected late in each hold gives the node
    capacitance, and a reference capacitor held by a source gives the share
    per um2 of the MOS capacitor.
    """
    side = REFERENCE_CAP_UM
    charge = INJECTED_CHARGE
    current = charge / 10e-9
    level = f"pwl(0 0 1.1u 0 1.101u {STEP_VOLTS} 1.25u {STEP_VOLTS} 1.26u {{vdd}} 2.6u {{vdd}} 2.601u {{vdd-{STEP_VOLTS}}})"
    lines = [
        netlist.include_lines(cells, netlist.COUNTER_CELLS),
        "VDD VDD 0 {vdd}",
        "VCLR CLR 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)",
        "VCLK CLK 0 pulse(0 {vdd} 20n 100p 100p 1.2u 1.5u 2)",
        "XCK CLK HOLD HOLDB WRITE VDD 0 counterclk",
        "XB HOLD HOLDB WRITE CLR VDD Q QA A AB VDD 0 membit",
        f"IINJ 0 A pwl(0 0 1.1u 0 1.1001u {current:.6g} 1.11u {current:.6g} 1.1101u 0 "
        f"2.6u 0 2.6001u {-current:.6g} 2.61u {-current:.6g} 2.6101u 0)",
        kit.device("CREF", "pmos", "VDD", "AR", "VDD", "VDD", side, side),
        f"VAR AR 0 {level}",
        "* Gear integration, because trapezoidal ringing on VAR's current spoils the charge integral.",
        ".option method=gear",
        ".control",
        "tran 1n 2.8u 0 5n",
        "* the high SRAM side dips when A changes after the pulse and opens its stack device",
        "meas tran held0 min v(Q) from=1.2201u to=1.35u",
        "meas tran held1 min v(XB.QB) from=2.7201u to=2.8u",
    ]
    for level_index, edge in ((0, 20e-9), (1, 1.52e-6)):
        lines += [
            f"meas tran before{level_index} find v(A) at={edge - 0.5e-9:.6g}",
            f"meas tran stepped{level_index} find v(A) at={edge + 10e-9:.6g}",
            f"meas tran early{level_index} find v(A) at={edge + 0.5e-6:.6g}",
            f"meas tran late{level_index} find v(A) at={edge + 1.0e-6:.6g}",
            f"meas tran injected{level_index} find v(A) at={edge + 1.095e-6:.6g}",
            f"meas tran cref{level_index} integ i(VAR) from={edge + 1.079e-6:.6g} to={edge + 1.086e-6:.6g}",
        ]
    return "\n".join(lines + [".endc"])


def dram_points(kit, result, vdd, cap_side, where):
    """Charge step into A, leakage into A and node capacitance, for A stored at 0 and at VDD."""
    points = []
    area = REFERENCE_CAP_UM**2
    for level, sign in ((0, 1), (1, -1)):
        slope = (result[f"late{level}"] - result[f"early{level}"]) / 0.5e-6
        moved = sign * (result[f"injected{level}"] - result[f"late{level}"] - slope * 95e-9)
        capacitance = INJECTED_CHARGE / moved if moved > 0 else -1.0
        reference = -sign * result[f"cref{level}"] / STEP_VOLTS
        if capacitance <= 0 or reference <= 0:
            raise SizingError(f"{where}: stored {level}: capacitance did not come out positive ({capacitance}, {reference})")
        points.append({
            "where": f"{where} stored {level}",
            "charge_step": capacitance * (result[f"stepped{level}"] - result[f"before{level}"]),
            "leakage": capacitance * slope,
            "capacitance": capacitance,
            "cap_per_um2": reference / area,
            "side_um": cap_side,
            "vdd": vdd,
            "disturb_level": result[f"held{level}"] / vdd,
        })
    return points


# FIRST SIZING
def first_roles(kit, current_n, current_p, switch_lengths):
    minimum = [kit.min_w_um, kit.min_l_um]
    roles = {role: [equations.snap(max(width, kit.min_w_um)), kit.min_l_um] for role, width in DRIVERS_UM.items()}
    for role in ("buffer_n", "buffer_p", "ainv_n", "ainv_p", "ladder_n", "ladder_p"):
        roles[role] = list(minimum)

    # A long, weak pull-up lets the write stack stay narrow.
    roles["sram_n"] = [equations.snap(SRAM_PULLDOWN_WIDTH * kit.min_w_um), kit.min_l_um]
    roles["sram_p"] = [equations.snap(max(kit.min_w_um, SRAM_PULLUP_WIDTH_UM)), equations.snap(SRAM_PULLUP_LENGTH * kit.min_l_um)]
    roles["switch_n"] = [kit.min_w_um, switch_lengths[0]]
    roles["switch_p"] = [kit.min_w_um, switch_lengths[1]]
    width_p, length_p = roles["sram_p"]
    roles["stack_n"] = [kit.finger(max(kit.min_w_um, equations.stack_width(width_p, length_p, kit.min_l_um, current_n, current_p))), kit.min_l_um]
    roles["clear_n"] = [kit.finger(max(kit.min_w_um, equations.stack_width(width_p, length_p, kit.min_l_um, current_n, current_p, depth=1))), kit.min_l_um]
    side = START_CAP_UM[kit.name]
    roles["cap_p"] = [side, side]
    return {role: roles[role] for role in record.COUNTER_ROLES}


def strongest_pull_up(currents):
    """The (nmos, pmos) current pair with the greatest pmos to nmos ratio, which sizes the write stack."""
    if not currents:
        raise SizingError("no device currents to size the write stack from")
    for current_n, current_p in currents:
        if current_n <= 0 or current_p <= 0:
            raise SizingError(f"device currents must be positive, not {current_n} and {current_p}")
    return max(currents, key=lambda pair: pair[1] / pair[0])


def worst_droop(figures):
    """(droop, condition) of the greatest droop among {condition: droop}."""
    if not figures:
        raise SizingError("no hold bench figures")
    where = max(figures, key=figures.get)
    return figures[where], where


def candidate_lengths(kit):
    return (kit.min_l_um,) + tuple(length for length in SWITCH_LENGTHS_UM if length > kit.min_l_um)


def characterise(kit, work, workers, places=None):
    """Device currents and DRAM node figures at every condition, with the first sizing."""
    places = places or conditions(kit)
    jobs = [dict(body=currents_body(kit), kit=kit, corner=place, folder=work / f"currents_{place.name}", expect=("ion_n", "ion_p"))
            for place in places]
    lengths = candidate_lengths(kit)
    jobs.append(dict(body=switch_body(kit, lengths), kit=kit, corner=kit.crossing("ff"), folder=work / "switch_off",
                     expect=[f"off_{kind}{index}" for kind in "np" for index in range(len(lengths))]))
    *currents, off = spice.run_many(jobs, workers)
    switch_lengths = [shortest_quiet(lengths, [off[f"off_{kind}{index}"] for index in range(len(lengths))]) for kind in "np"]
    worst = strongest_pull_up([(result["ion_n"], result["ion_p"]) for result in currents])
    ratio = worst[1] / worst[0]
    current_n, current_p = worst[0] * kit.min_l_um / kit.min_w_um, worst[1] * kit.min_l_um / kit.min_w_um
    roles = first_roles(kit, current_n, current_p, switch_lengths)
    say(f"  {kit.name}: pull-up to pull-down current ratio {ratio:.3f} at worst; stack {roles['stack_n'][0]} um; "
        f"switch lengths {switch_lengths[0]} and {switch_lengths[1]} um")

    cells = work / "cells_first"
    wiring.emit(kit, roles, cells, netlist.COUNTER_CELLS)
    expect = [f"{name}{level}" for name in ("before", "stepped", "early", "late", "injected", "cref", "held") for level in (0, 1)]
    jobs = [dict(body=dram_body(kit, cells), kit=kit, corner=place, folder=work / f"dram_{place.name}", expect=expect, max_points=20000)
            for place in places]
    results = spice.run_many(jobs, workers)
    points = []
    for place, result in zip(places, results):
        points += dram_points(kit, result, place.vdd, roles["cap_p"][0], place.name)
    return roles, points, {place.name: [result["ion_n"], result["ion_p"]] for place, result in zip(places, currents)}


def equation_step(kit, work, workers):
    roles, points, currents = characterise(kit, work, workers)
    disturb = disturb_check(points)
    minimum = max(kit.min_w_um, kit.min_l_um, LEAST_CAP_UM.get(kit.name, 0.0))
    side, bound = equations.capacitor_side(points, minimum)
    roles["cap_p"] = [side, side]
    return roles, points, currents, bound, disturb


def droop_against_simulation(kit, roles, work, corner="tt", workers=2):
    """Equation droop and simulated droop at one corner, both in percent of VDD, for the given sizes."""
    place = kit.corner(corner)
    _, points, _ = characterise(kit, work / "equation", workers, [place])
    simulated, _, _ = simulate_hold(kit, roles, work / "simulation", workers, [place])
    return predicted_droop(points, roles["cap_p"][0]), simulated


def disturb_check(points, floor=DISTURB_LEVEL):
    """Lowest high-side SRAM level seen while A changes; below the floor the cell is too weak for its stack."""
    if not points:
        raise SizingError("no characterisation points for the SRAM disturb margin")
    worst = min(points, key=lambda point: point["disturb_level"])
    if worst["disturb_level"] < floor:
        raise SizingError(f"SRAM disturb: the high side falls to {worst['disturb_level']:.3f} of VDD at {worst['where']} "
                          f"when A changes (at least {floor})")
    return worst["disturb_level"], worst["where"]


def predicted_droop(points, side):
    """Worst equation droop in percent of VDD with the capacitor at this side."""
    worst = 0.0
    for point in points:
        capacitance = point["capacitance"] + point["cap_per_um2"] * (side**2 - point["side_um"] ** 2)
        worst = max(worst, equations.droop_pct(point["charge_step"], point["leakage"], capacitance, point["vdd"]))
    return worst


# HOLD BENCH
def bench_body(name, cells):
    """A counter deck of benches/ with the counter cells included."""
    return netlist.include_lines(cells, netlist.COUNTER_CELLS) + "\n" + netlist.bench_text(name)


def simulate_hold(kit, roles, work, workers, places=None):
    cells = work / "cells"
    wiring.emit(kit, roles, cells, netlist.COUNTER_CELLS)
    places = places or conditions(kit)
    jobs = [dict(body=bench_body("hold", cells), kit=kit, corner=place, folder=work / f"hold_{place.name}", max_points=20000) for place in places]
    spice.run_many(jobs, workers)
    figures = {}
    for place in places:
        try:
            vdd, records = hold_measure.parse(work / f"hold_{place.name}" / hold_measure.FILE_NAME)
        except MeasureError as error:
            raise SizingError(f"hold bench at {place.name}: {error}") from None
        figures[place.name], _ = hold_measure.droop(vdd, records)
    worst, where = worst_droop(figures)
    return worst, where, figures


# COUNTER CLOCK
def clock_margins(kit, roles, work, workers):
    """Least time in ps by which WRITE lies inside HOLD on the nine-bit counter, at every condition."""
    cells = work / "cells"
    wiring.emit(kit, roles, cells, netlist.COUNTER_CELLS)
    places = conditions(kit)
    jobs = [dict(body=bench_body("clocking", cells), kit=kit, corner=place, folder=work / f"clocking_{place.name}", expect=("margin_ps",))
            for place in places]
    return {place.name: result["margin_ps"] for place, result in zip(places, spice.run_many(jobs, workers))}


def check_clock(margins, floor=CLOCK_MARGIN_PS):
    if not margins:
        raise SizingError("no clocking bench figures")
    where = min(margins, key=margins.get)
    if margins[where] < floor:
        raise SizingError(f"WRITE lies only {margins[where]:.1f} ps inside HOLD at {where} on the nine-bit counter "
                          f"(at least {floor} ps); the counter clock drivers are too weak for its load")
    return margins[where], where


# SIZING RUN
def size(kit_name, workers=2, out_root=ROOT, netlist_path="hdl21"):
    kit = get_kit(kit_name)
    allowance = wiring.committed(kit)
    wiring.use(kit, allowance)
    work = Path(tempfile.mkdtemp(prefix=f"cotally-size-{kit.name}-"))
    try:
        say(f"[{kit.name}] equations: device currents and DRAM node figures at {len(conditions(kit))} conditions")
        equation_roles, points, currents, bound, (disturb_level, disturb_where) = equation_step(kit, work, workers)
        side = equation_roles["cap_p"][0]
        predicted = predicted_droop(points, side)
        say(f"  {kit.name}: capacitor {side} um square, equation droop {predicted:.2f} % of VDD" + (" (bound)" if bound else ""))

        roles = {role: list(value) for role, value in equation_roles.items()}
        attempts = []
        for step in range(1, CLOSING_STEPS + 1):
            say(f"[{kit.name}] closing {step}/{CLOSING_STEPS}: hold bench at {len(conditions(kit))} conditions, capacitor {roles['cap_p'][0]} um")
            simulated, where, figures = simulate_hold(kit, roles, work / f"closing{step}", workers)
            attempts.append({"step": step, "cap_side_um": roles["cap_p"][0], "simulated_pct": round(simulated, 4), "worst_at": where})
            say(f"  {kit.name}: simulated droop {simulated:.2f} % at {where}")
            if simulated <= equations.DROOP_TARGET_PCT:
                break
            # The isolation step does not shrink in proportion to the capacitor, so overshoot by 10 %.
            area = roles["cap_p"][0] ** 2 * 1.1 * simulated / equations.DROOP_TARGET_PCT
            side = equations.snap(math.sqrt(area))
            roles["cap_p"] = [side, side]
        else:
            # The count is spent: keep the best capacitor, recorded as missed.
            best = min(attempts, key=lambda attempt: attempt["simulated_pct"])
            roles["cap_p"] = [best["cap_side_um"], best["cap_side_um"]]
            simulated, where, figures = simulate_hold(kit, roles, work / "closing_best", workers)
            say(f"  {kit.name}: DRAM droop MISSED the {equations.DROOP_TARGET_PCT} % target after {CLOSING_STEPS} steps; "
                f"best {simulated:.2f} % at {where} with a {best['cap_side_um']} um capacitor")
        bound = bound and roles["cap_p"] == equation_roles["cap_p"]
        droop_misses = droop_limit_misses(kit, figures)

        say(f"[{kit.name}] counter clock: WRITE inside HOLD on nine bits at {len(conditions(kit))} conditions, 100 ps and 1 ns edges")
        margins = clock_margins(kit, roles, work / "clocking", workers)
        margin, margin_at = check_clock(margins)
        say(f"  {kit.name}: least margin {margin:.1f} ps at {margin_at}")

        # The read port is sized first, because the toggle width is taken with it on the counter.
        read_roles, read_figures = readport.size(kit, currents)
        say(f"  {kit.name}: read port {read_roles['read_n'][0]} and {read_roles['read_p'][0]} um, "
            f"{read_figures['access_n_ns']:.3g} and {read_figures['access_p_ns']:.3g} ns on {read_figures['bus_load_ff']:.3g} fF")

        front = size_frontend(kit, dict(roles, **read_roles), work / "frontend", workers)

        misses = droop_misses + front["misses"]
        sizing = {
            "kit": kit.name,
            "vdd": kit.vdd,
            "outside_limit": misses,
            "roles": dict(roles, **front["roles"], **read_roles),
            "equation": dict(equation_roles, **front["equation"], **read_roles),
            "operating": front["operating"],
            "operating_equation": front["operating_equation"],
            "dram_droop": {
                "target_pct": equations.DROOP_TARGET_PCT,
                "equation_pct": round(predicted_droop(points, roles["cap_p"][0]), 4),
                "simulated_pct": round(simulated, 4),
                "worst_at": where,
                "bound": bound,
                **{f"simulated_{name}_pct": round(value, 4) for name, value in figures.items()},
            },
            "sram_disturb": {"floor": DISTURB_LEVEL, "level": round(disturb_level, 4), "worst_at": disturb_where},
            "counter": {
                "clock_margin_floor_ps": CLOCK_MARGIN_PS,
                "clock_margin_ps": round(margin, 2),
                "clock_margin_at": margin_at,
                **{f"clock_margin_{name}_ps": round(value, 2) for name, value in margins.items()},
                **{f"toggle_{name}_ps": round(value * 1e12, 2) for name, value in front["toggles"].items()},
            },
            "currents": {name: [float(f"{value:.6g}") for value in pair] for name, pair in currents.items()},
            "dram_point": [{key: (float(f"{value:.6g}") if isinstance(value, float) else value) for key, value in point.items()}
                           for point in points],
            "closing": attempts,
            "frontend": front["results"],
            "aware": front["aware"],
            "readport": read_figures,
            "frontend_closing": front["attempts"],
            "study": front["study"],
            "wiring": allowance,
        }
        write_outputs(kit, sizing, Path(out_root), netlist_path)
    except Exception:
        say(f"  {kit.name}: run folders kept in {work}")
        raise
    shutil.rmtree(work, ignore_errors=True)
    return sizing


def droop_limit_misses(kit, figures):
    """Hold conditions whose droop is over the specification's dram_droop limit."""
    _, most = frontend.limits(kit)["dram_droop"]
    return [f"dram_droop {value:g} % at {name} (limit {most:g})" for name, value in figures.items() if value > most]


def size_frontend(kit, counter_roles, work, workers):
    """Equations, comparator study, closing and final figures of the front end."""
    say(f"[{kit.name}] front end, equations: toggle width, chain, pair and mirror, VREF, reset switch, bias")
    equation_roles, operating, figures = frontend.equation_step(kit, counter_roles, work / "equation", workers)
    say(f"  {kit.name}: VREF {operating['vref']} V, bias {operating['ibias'] * 1e6:.3g} uA, pair {equation_roles['cmp_pair_n']} um, "
        f"mirror {equation_roles['cmp_mirror_p']} um, chain {equation_roles['oneshot_n'][1]} um, reset switch {equation_roles['reset_p'][0]} um")

    roles = dict(counter_roles, **equation_roles)
    top = frontend.budget(frontend.SUPPLY_UA)
    say(f"[{kit.name}] front end, comparator study: {len(study.CANDIDATES)} candidates at {len(kit.corners)} corners, "
        f"{top * 1e6:.3g} uA each")
    rows = study.run(kit, roles, dict(operating, ibias=top), work / "study", workers)
    for name in study.CANDIDATES:
        mine = [row for row in rows if row["candidate"] == name]
        failed = [row["corner"] for row in mine if "failed" in row]
        if failed:
            say(f"  {kit.name}: {name}: the loop failed at {', '.join(failed)}")
            continue
        worst = max(mine, key=lambda row: row["nonlinearity_pct"])
        say(f"  {kit.name}: {name}: nonlinearity {worst['nonlinearity_pct']:.2f} % at {worst['corner']}, "
            f"dead time {worst['dead_ns']:.2f} ns, {worst['idd_ua']:.2f} uA")

    say(f"[{kit.name}] front end, closing: whole loop at {len(frontend.PERIODS)} slopes and {len(kit.corners)} corners, "
        "chain, reset switch, VREF, bias")
    closed, closed_operating, attempts, states = frontend.closing(kit, roles, operating, figures["toggle_s"], work / "closing", workers)
    say(f"[{kit.name}] front end, final figures: loop, {frontend.TRIP_SAMPLES} trip samples and reset at every corner, headroom at {len(conditions(kit))} conditions")
    aware, results = frontend.final_figures(kit, closed, closed_operating, figures["toggle_s"], work / "final", workers)
    results["clk_ratio"]["chain_bound"] = states["chain_bound"]
    results["nonlinearity_pct"]["bias_search"] = states["bias_search"]
    return {
        "aware": aware,
        "misses": frontend.limit_misses(kit, results),
        "roles": {role: closed[role] for role in record.FRONTEND_ROLES},
        "equation": equation_roles,
        "operating": closed_operating,
        "operating_equation": operating,
        "results": results,
        "attempts": attempts,
        "study": rows,
        "toggles": figures["toggle_s"],
    }


def check_fingers(kit, roles):
    for role, (width, _) in roles.items():
        fault = kit.finger_fault(width)
        if fault:
            raise SizingError(f"{kit.name}: role {role}: a finger of {fault}")


def write_outputs(kit, sizing, out_root, netlist_path):
    """Record, netlists and layout parameters, staged so that a failure leaves the old set in place."""
    check_fingers(kit, sizing["roles"])
    staging = Path(tempfile.mkdtemp(prefix=f"cotally-out-{kit.name}-"))
    try:
        taken = netlist.emit(kit, sizing["roles"], staging / "cells", path=netlist_path)
        (staging / "cells" / "operating.spice").write_text(frontend.operating_text(kit, sizing["operating"]))
        sizing["netlist_path"] = taken
        say(f"  {kit.name}: netlists from the {taken} path")
        record.write(staging / "record.toml", sizing)
        record.load(staging / "record.toml", kit.name)
        netlist.write_all(out_root / "cells" / kit.name, {path.name: path.read_text() for path in sorted((staging / "cells").glob("*.spice"))})
        record.write(out_root / "sizing" / f"{kit.name}.toml", sizing)
        if kit.name == "sky130":
            netlist.write_all(out_root / "layout" / "sky130", {"params.tcl": netlist.params_tcl(kit, sizing["roles"])})
    finally:
        shutil.rmtree(staging, ignore_errors=True)


FRONTEND_ROWS = (
    ("nonlinearity_pct", "Nonlinearity, weighted fit, whole loop", " %"),
    ("trip_sigma_mv", "Trip sigma, 40 samples", " mV"),
    ("supply_ua", "Front-end supply current at 1 MHz", " uA"),
    ("clk_ratio", "Clk width over the loaded counter's toggle width", ""),
    ("one_stage_ratio", "The same with one chain stage", ""),
    ("reset_mv", "Sense node short of VDD after reset", " mV"),
    ("headroom_v", "Comparator headroom over Vdsat + 0.1 V", " V"),
)


def summary(sizing):
    droop = sizing["dram_droop"]
    rows = [
        ("DRAM droop in 1 us, worst condition", f"<= {droop['target_pct']} %", f"{droop['equation_pct']} %", f"{droop['simulated_pct']} % ({droop['worst_at']})"),
        ("DRAM capacitor side", "", f"{sizing['equation']['cap_p'][0]} um", f"{sizing['roles']['cap_p'][0]} um" + (" (bound)" if droop["bound"] else "")),
        ("Write stack width", "", f"{sizing['equation']['stack_n'][0]} um", f"{sizing['roles']['stack_n'][0]} um"),
        ("SRAM high side while A changes", f">= {DISTURB_LEVEL} VDD", "", f"{sizing['sram_disturb']['level']} VDD ({sizing['sram_disturb']['worst_at']})"),
    ]
    if "counter" in sizing:
        counter = sizing["counter"]
        rows.append(("WRITE inside HOLD, nine bits", f">= {counter['clock_margin_floor_ps']:g} ps", "",
                     f"{counter['clock_margin_ps']:g} ps ({counter['clock_margin_at']})"))
        toggles = {key[len("toggle_"):-len("_ps")]: value for key, value in counter.items() if key.startswith("toggle_")}
        rows.append(("Counter toggle width, every bit", "", "", ", ".join(f"{value:g} ps ({name})" for name, value in toggles.items())))
    front = sizing["frontend"]
    for name, label, unit in FRONTEND_ROWS:
        row = front[name]
        if "target" in row:
            limit = f"<= {row['target']:g}{unit}"
        elif name == "one_stage_ratio":
            limit = f"< {row['target_max']:g}{unit}"
        elif "target_max" in row:
            limit = f"{row['target_min']:g} to {row['target_max']:g}{unit}"
        else:
            limit = f">= {row['target_min']:g}{unit}"
        equation = f"{row['equation']:g}{unit}" if "equation" in row else ""
        verdict = "" if frontend.met(name, row) else "  MISSED"
        rows.append((label, limit, equation, f"{row['simulated']:g}{unit} ({row['worst_at']}){verdict}"))
    width = max(len(row[0]) for row in rows)
    lines = [f"{'target':<{width}}  {'limit':<12}  {'equation':<10}  simulated", "-" * (width + 42)]
    lines += [f"{name:<{width}}  {limit:<12}  {equation:<10}  {simulated}" for name, limit, equation, simulated in rows]
    if "aware" in sizing:
        corners = list(sizing["aware"]["toggle_ps"])
        lines += ["", "parasitic-aware netlist  " + "  ".join(f"{corner:>10}" for corner in corners)]
        for name, figures in sizing["aware"].items():
            lines.append(f"{name:<23}  " + "  ".join(f"{figures[corner]:>10g}" for corner in corners))
    for miss in sizing.get("outside_limit", []):
        lines.append(f"OUTSIDE THE LIMIT: {miss}")
    return "\n".join(lines)


def main(kit_name, workers, netlist_path="hdl21"):
    try:
        sizing = size(kit_name, workers, netlist_path=netlist_path)
    except (SizingError, frontend.FrontendError, spice.SpiceError, record.RecordError, netlist.NetlistError, MeasureError, ValueError,
            wiring.WiringError) as error:
        print(f"cotally size: {error}", file=sys.stderr)
        return 1
    say(f"[{sizing['kit']}] targets, after {spice.STARTED[0]} ngspice runs")
    say(summary(sizing))
    if sizing["outside_limit"]:
        # The record is written with the best values, so that the rows can be carried as unmet.
        print(f"cotally size: sizing/{sizing['kit']}.toml is written, but outside the specification's limits: "
              + "; ".join(sizing["outside_limit"]), file=sys.stderr)
        return 1
    return 0


# CI ENTRY POINTS
def emit_main(kit_name, out, netlist_path="hdl21"):
    """Netlists (and for SKY130 the layout parameters) from the committed record."""
    kit = get_kit(kit_name)
    try:
        sizing = record.load(ROOT / "sizing" / f"{kit.name}.toml", kit.name)
        expected = sizing.get("netlist_path", "")
        if expected.lower() != netlist_path:
            raise netlist.NetlistError(f"sizing/{kit.name}.toml was emitted by the {expected or 'unknown'} path, "
                                       f"so the {netlist_path} path cannot rebuild its netlists")
        texts = netlist.render_hdl21(kit, sizing["roles"]) if netlist_path == "hdl21" else netlist.render(kit, sizing["roles"])
        files = {f"{cell}.spice": text for cell, text in texts.items()}
        files["operating.spice"] = frontend.operating_text(kit, sizing["operating"])
        if kit.name == "sky130":
            files["params.tcl"] = netlist.params_tcl(kit, sizing["roles"])
        netlist.write_all(out, files)
    except (record.RecordError, netlist.NetlistError, ValueError) as error:
        print(f"cotally emit: {error}", file=sys.stderr)
        return 1
    say(f"[{kit.name}] netlists from the {expected} path into {out}")
    return 0


def compare_roles(found, recorded, grid_um=0.005):
    """Roles whose width or length differ from the record by more than one grid step."""
    differ = []
    for role in record.ROLES:
        if any(abs(a - b) > grid_um + 1e-9 for a, b in zip(found[role], recorded[role])):
            differ.append(f"{role}: {found[role]} against {recorded[role]}")
    return differ


def compare_operating(found, recorded, relative=0.01):
    """Operating values that differ from the record by more than the relative tolerance."""
    differ = []
    for name, value in found.items():
        if name not in recorded:
            differ.append(f"{name}: {value} against nothing")
        elif abs(value - recorded[name]) > relative * abs(recorded[name]):
            differ.append(f"{name}: {value} against {recorded[name]}")
    return differ


def check_main(kit_name, workers):
    """The equation step, run again, gives the sizes the record holds."""
    kit = get_kit(kit_name)
    work = Path(tempfile.mkdtemp(prefix=f"cotally-check-{kit.name}-"))
    try:
        sizing = record.load(ROOT / "sizing" / f"{kit.name}.toml", kit.name)
        wiring.use(kit, wiring.committed(kit))
        roles, _, currents, *_ = equation_step(kit, work, workers)
        counter = {role: sizing["roles"][role] for role in record.COUNTER_ROLES + record.READPORT_ROLES}
        front, operating, _ = frontend.equation_step(kit, counter, work / "frontend", workers)
        read_roles, _ = readport.size(kit, currents)
    except (record.RecordError, SizingError, frontend.FrontendError, spice.SpiceError, ValueError, wiring.WiringError) as error:
        print(f"cotally check: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(work, ignore_errors=True)
    differ = compare_roles(dict(roles, **front, **read_roles), sizing["equation"])
    differ += compare_operating(operating, sizing.get("operating_equation", {}))
    if differ:
        print(f"cotally check: the equation step no longer gives sizing/{kit.name}.toml:\n  " + "\n  ".join(differ), file=sys.stderr)
        return 1
    say(f"[{kit.name}] equation step reproduces sizing/{kit.name}.toml")
    return 0
