import math

from cotally import equations
from cotally.kits import GRID_NM

# COLUMN OF THE 4X4 TILE
BUS_DRIVERS = 4  # pixels on one column line
PIXEL_PITCH_UM = math.sqrt(702.25)  # side of the pixel area row
WIRE_FF_PER_UM = 0.2  # met2 line between neighbours
DRAIN_FF = 1.5  # nfet and pfet drains of one driver
EDGE_FF = 5.0  # reader at the tile edge
ACCESS_TARGET_NS = 10.0  # a fifth of the 50 ns access row, the rest left to select and the edge reader


def bus_load_ff():
    return equations.bus_load(BUS_DRIVERS, DRAIN_FF, BUS_DRIVERS * PIXEL_PITCH_UM, WIRE_FF_PER_UM, EDGE_FF)


def size(kit, currents):
    """Read port roles and figures from the device currents {condition: [ion_n, ion_p]} of minimum devices.
    The weakest condition sizes each device, and a width at the kit minimum is recorded as a bound."""
    if not currents:
        raise ValueError("no device currents to size the read port from")
    load = bus_load_ff() * 1e-15
    time = ACCESS_TARGET_NS * 1e-9
    roles, figures = {}, {"bus_load_ff": round(bus_load_ff(), 3), "target_ns": ACCESS_TARGET_NS}
    for index, (role, kind) in enumerate((("read_n", "n"), ("read_p", "p"))):
        weakest = min(currents, key=lambda name: currents[name][index])
        current = currents[weakest][index]
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"read port: {kind}fet current at {weakest} is not a positive number: {current}")
        per_um = current / kit.min_w_um
        # up to the grid, so that the drawn width still meets the target
        needed = equations.driver_width(load, kit.vdd, per_um, time, kit.min_w_um)
        width = kit.finger(math.ceil(round(needed * 1000 / GRID_NM, 6)) * GRID_NM / 1000)
        roles[role] = [width, kit.min_l_um]
        settle = equations.bus_settle_time(load, kit.vdd, per_um * width) * 1e9
        figures[f"access_{kind}_ns"] = round(settle, 4)
        figures[f"worst_{kind}_at"] = weakest
        figures[f"bound_{kind}"] = width <= kit.min_w_um
    return roles, figures
