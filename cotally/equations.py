import math

from cotally import mismatch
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


# SPIKING PIXEL
ONESHOT_STAGES = 3
RESET_TIME_CONSTANTS = 5  # R_on(MR) * C_sense within W_clk / 5
HEADROOM = 0.1  # V above VDSAT in every device
ROUNDING = 1e-9  # relative slack on limit checks, so that a figure exactly at a limit is not lost to float rounding


def require_positive(**values):
    for name, value in values.items():
        if not finite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


def require_not_negative(**values):
    for name, value in values.items():
        if not finite(value) or value < 0:
            raise ValueError(f"{name} must be zero or positive and finite, not {value!r}")


def finite(value):
    if isinstance(value, bool):
        return False
    try:
        return math.isfinite(value)
    except TypeError:
        return False


def swing(vdd, vref):
    require_positive(vdd=vdd, vref=vref)
    if vref >= vdd:
        raise ValueError(f"VREF {vref} V must be below VDD {vdd} V")
    return vdd - vref


# SPIKE TIMING
def spike_period(c_sense, vdd, vref, iph, t_dead):
    require_positive(c_sense=c_sense, iph=iph)
    require_not_negative(t_dead=t_dead)
    return c_sense * swing(vdd, vref) / iph + t_dead


def ramp_slope(vdd, vref, period):
    """Mean slope of PD in V/s over one period.

    The period includes the dead time, so this is slower than Iph / C_sense and
    gives the longer comparator delay.
    """
    require_positive(period=period)
    return swing(vdd, vref) / period


def comparator_delay(v_sw, c_out, gm, slope, i_tail):
    """Time from PD crossing VREF to the first stage output moving v_sw.

    On a slow ramp the output follows gm * S * t^2 / (2 * C_out); on a fast one
    the tail current slews it. The longer of the two is returned.
    """
    require_positive(v_sw=v_sw, c_out=c_out, gm=gm, slope=slope, i_tail=i_tail)
    ramp = math.sqrt(2 * v_sw * c_out / (gm * slope))
    slew = v_sw * c_out / i_tail
    return max(ramp, slew)


def dead_time(t_cmp, t_gate, w_clk):
    require_not_negative(t_cmp=t_cmp, t_gate=t_gate)
    require_positive(w_clk=w_clk)
    return t_cmp + t_gate + w_clk


def nonlinearity_pct(t_dead, t_min):
    """Count error at the brightest light, in percent, from the dead time of the shortest period."""
    require_not_negative(t_dead=t_dead)
    require_positive(t_min=t_min)
    if t_dead >= t_min:
        raise ValueError(f"dead time {t_dead} s must be shorter than the shortest period {t_min} s")
    return 100 * t_dead / (2 * t_min)


def pulse_width(t_stage, t_gate, stages=ONESHOT_STAGES):
    require_positive(t_stage=t_stage)
    require_not_negative(t_gate=t_gate)
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ValueError(f"one-shot stages must be a whole number of at least 1, not {stages!r}")
    return stages * t_stage + t_gate


# RESET
def reset_on_resistance_max(w_clk, c_sense):
    require_positive(w_clk=w_clk, c_sense=c_sense)
    return w_clk / (RESET_TIME_CONSTANTS * c_sense)


def reset_settles(r_on, w_clk, c_sense):
    require_positive(r_on=r_on)
    return r_on <= reset_on_resistance_max(w_clk, c_sense) * (1 + ROUNDING)


def reset_shortfall(vdd, vref, w_clk, r_on, c_sense):
    """Volts that PD still lacks from VDD when the Clk pulse ends."""
    require_positive(w_clk=w_clk, r_on=r_on, c_sense=c_sense)
    return swing(vdd, vref) * math.exp(-w_clk / (r_on * c_sense))


# SUPPLY
def supply_current(i_tail, i_stage2, frequency, c_sense, vdd, vref, c_switched, q_crowbar):
    """Mean I_dd: the comparator bias plus the charge drawn on every spike."""
    require_positive(i_tail=i_tail, c_sense=c_sense)
    require_not_negative(i_stage2=i_stage2, frequency=frequency, c_switched=c_switched, q_crowbar=q_crowbar)
    charge = c_sense * swing(vdd, vref) + c_switched * vdd + q_crowbar
    return i_tail + i_stage2 + frequency * charge


# HEADROOM
def headroom_margin(vds, vdsat):
    """Margin in volts of |V_DS| over |V_DSAT| + 0.1 V; PMOS figures are given as magnitudes."""
    require_not_negative(vds=vds)
    require_positive(vdsat=vdsat)
    return vds - vdsat - HEADROOM


def headroom_met(vds, vdsat):
    return headroom_margin(vds, vdsat) >= -ROUNDING


def least_headroom(devices):
    """(margin, name) of the device with the least headroom margin, from name: (vds, vdsat)."""
    if not devices:
        raise ValueError("no devices to check for headroom")
    margins = []
    for name, figures in devices.items():
        try:
            vds, vdsat = figures
        except (TypeError, ValueError):
            raise ValueError(f"device {name}: expected (vds, vdsat), not {figures!r}") from None
        margins.append((headroom_margin(vds, vdsat), name))
    return min(margins)


# TRIP SIGMA
def device_sigma(threshold, current_factor, gm_id):
    """Threshold-equivalent sigma of one device: the current-factor sigma is divided by gm/Id."""
    require_not_negative(threshold=threshold, current_factor=current_factor)
    require_positive(gm_id=gm_id)
    return math.hypot(threshold, current_factor / gm_id)


def combine_trip_sigma(sigma_pair, sigma_mirror, gm_n, gm_p):
    """Comparator trip sigma from one pair device and one mirror device, the mirror referred by gm_p / gm_n."""
    require_not_negative(sigma_pair=sigma_pair, sigma_mirror=sigma_mirror)
    require_positive(gm_n=gm_n, gm_p=gm_p)
    return math.sqrt(2 * sigma_pair**2 + 2 * (sigma_mirror * gm_p / gm_n) ** 2)


def trip_sigma(kit_name, pair_w_um, pair_l_um, mirror_w_um, mirror_l_um, gm_n, gm_p, i_tail):
    """Trip sigma in volts at the drawn sizes, each pair and mirror device carrying I_tail / 2."""
    require_positive(gm_n=gm_n, gm_p=gm_p, i_tail=i_tail)
    drain = i_tail / 2
    pair = device_sigma(mismatch.threshold_sigma(kit_name, "nmos", pair_w_um, pair_l_um),
                        mismatch.current_factor_sigma(kit_name, "nmos", pair_w_um, pair_l_um), gm_n / drain)
    mirror = device_sigma(mismatch.threshold_sigma(kit_name, "pmos", mirror_w_um, mirror_l_um),
                          mismatch.current_factor_sigma(kit_name, "pmos", mirror_w_um, mirror_l_um), gm_p / drain)
    return combine_trip_sigma(pair, mirror, gm_n, gm_p)


# READ PORT
def bus_load(drivers, drain_each, wire_length, wire_per_length, edge):
    """Capacitance of one column line: every driver's drains, the wire and the reader at the edge."""
    require_positive(drivers=drivers, wire_length=wire_length, wire_per_length=wire_per_length)
    require_not_negative(drain_each=drain_each, edge=edge)
    return drivers * drain_each + wire_length * wire_per_length + edge


def bus_settle_time(load, vdd, current, depth=2):
    """Time for a stack of depth equal devices, each carrying current when on alone, to swing the line by VDD/2."""
    require_positive(load=load, vdd=vdd, current=current, depth=depth)
    return load * vdd / 2 / (current / depth)


def driver_width(load, vdd, current_per_um, time, min_width_um, depth=2):
    """Least width of a stack of depth devices that swings the line by VDD/2 within time."""
    require_positive(load=load, vdd=vdd, current_per_um=current_per_um, time=time, min_width_um=min_width_um)
    return max(min_width_um, load * vdd / 2 * depth / (current_per_um * time))
