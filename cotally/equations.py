import math

from cotally.kits import snap_nm

DROOP_TARGET_PCT = 3.0  # margin under the 10 % row, so that the extracted layout still meets it
WRITE_MARGIN = 2.0  # stack current over pull-up current at the same bias
STACK_DEPTH = 3  # A or AB, the condition and WRITE in series on each side
HOLD_TIME = 1e-6


# DRAM DROOP
def droop(charge_step, leakage, capacitance, hold_time=HOLD_TIME):
    """Change of the isolated node in volts: the step at the isolating edge and the leakage over the hold time."""
    if capacitance <= 0:
        raise ValueError(f"DRAM capacitance must be positive, not {capacitance}")
    return abs(charge_step + leakage * hold_time) / capacitance


def droop_pct(charge_step, leakage, capacitance, vdd, hold_time=HOLD_TIME):
    if vdd <= 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    return 100 * droop(charge_step, leakage, capacitance, hold_time) / vdd


def capacitance_needed(charge_step, leakage, vdd, target_pct=DROOP_TARGET_PCT, hold_time=HOLD_TIME):
    """Node capacitance that keeps the change within target_pct of VDD."""
    return abs(charge_step + leakage * hold_time) / (target_pct / 100 * vdd)


def capacitor_side(points, min_side_um, target_pct=DROOP_TARGET_PCT):
    """Side of the square MOS capacitor that meets the target at every point.

    Each point holds the measured charge step, leakage, node capacitance with the
    capacitor in place, the capacitor's own share per um2, the side it was drawn
    with, and the supply. Returns (side_um, bound), bound being true where the
    smallest capacitor already meets the target.
    """
    if not points:
        raise ValueError("no characterisation points for the DRAM capacitor")
    area = 0.0
    for point in points:
        if point["cap_per_um2"] <= 0:
            raise ValueError(f"capacitor per area must be positive at {point.get('where', '?')}")
        fixed = point["capacitance"] - point["cap_per_um2"] * point["side_um"] ** 2
        needed = capacitance_needed(point["charge_step"], point["leakage"], point["vdd"], target_pct)
        area = max(area, (needed - fixed) / point["cap_per_um2"])
    if area <= min_side_um**2:
        return snap(min_side_um), True
    return snap(math.sqrt(area)), False


# WRITE STACK AND SRAM
def stack_width(pullup_width_um, pullup_length_um, stack_length_um, current_n, current_p, depth=STACK_DEPTH, margin=WRITE_MARGIN):
    """Width of each stack device so that the stack sinks margin times the SRAM pull-up's current.

    current_n and current_p are the saturation currents per square (W/L = 1) at
    VGS = VDS = VDD, read from an operating-point run; the worst corner is the
    one with the greatest current_p / current_n.
    """
    if min(pullup_width_um, pullup_length_um, stack_length_um, current_n, current_p) <= 0:
        raise ValueError("stack sizing needs positive sizes and currents")
    pullup = current_p * pullup_width_um / pullup_length_um
    return snap(margin * pullup * depth * stack_length_um / current_n)


def snap(size_um):
    return snap_nm(size_um) / 1000
