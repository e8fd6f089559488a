import os
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

GRID_NM = 5
DIFFUSION_NM = 290  # source and drain strip of the SKY130 xschem symbols
CROSSING_TEMP = 85
CROSSING_SUPPLY = 0.9


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


def snap_nm(size_um):
    """Size in um rounded half up to the 5 nm grid, as whole nanometres."""
    steps = (Decimal(str(size_um)) * 1000 / GRID_NM).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return int(steps) * GRID_NM


def junctions(width_nm, fingers=1, parallel=1):
    """AD, AS (um2), PD and PS (um) of a SKY130 device of fingers fingers, by the formulas of the kit's
    xschem symbols. A device that is one of parallel equal devices drawn as one row takes its share
    of that row, so that the strips it shares with them count once."""
    if fingers < 1 or parallel < 1 or int(fingers) != fingers or int(parallel) != parallel:
        raise ValueError(f"fingers and parallel must be whole numbers of at least 1, not {fingers} and {parallel}")
    total = fingers * parallel
    finger = Decimal(width_nm) / fingers / 1000
    diffusion = Decimal(DIFFUSION_NM) / 1000
    drains, sources = (total + 1) // 2, (total + 2) // 2
    values = {
        "ad": drains * finger * diffusion,
        "as": sources * finger * diffusion,
        "pd": 2 * drains * (finger + diffusion),
        "ps": 2 * sources * (finger + diffusion),
    }
    return {name: (value / parallel).quantize(Decimal("0.000001"), rounding=ROUND_HALF_UP) for name, value in values.items()}


def junction_text(value):
    return f"{value.normalize():f}"


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    vdd: float
    nmos: str
    pmos: str
    min_w_um: float
    min_l_um: float
    size_suffix: str
    corners: tuple
    narrow_um: float = 0.0  # fingers under this width must lie on narrow_grid_nm
    narrow_grid_nm: int = GRID_NM
    loop_reltol: float = 1e-4  # reltol of the pixel loop benches

    @property
    def pdk_root(self):
        return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise ValueError(f"kit {self.name} has no corner '{name}' (corners: {known})")

    def crossing(self, process):
        """Corner for the DRAM hold crossing: hot and at 0.9 VDD."""
        base = next((corner for corner in self.corners if corner.process == process), None)
        if base is None:
            raise ValueError(f"kit {self.name} has no corner with process '{process}'")
        return Corner(
            name=f"{process}_crossing",
            process=process,
            temp=CROSSING_TEMP,
            vdd=round(CROSSING_SUPPLY * self.vdd, 6),
            res=base.res,
            cap=base.cap,
        )

    # MODELS
    def model_lines(self, corner, mismatch=False):
        if self.name == "sky130":
            return self.sky130_model_lines(corner, mismatch)
        folder = self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/models"
        section = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
        return [f".lib {folder / 'cornerMOSlv.lib'} {section}", f".lib {folder / 'cornerDIO.lib'} dio_{corner.process}"]

    # The combined library's .lib sections take about 6.5 s to load; the continuous files
    # that they include, read directly, take about 0.5 s.
    def sky130_model_lines(self, corner, mismatch):
        folder = self.pdk_root / "sky130A/libs.tech/combined"
        rescap = {"typical": "nom", "high": "high", "low": "low"}
        lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1",
                 f".include {folder}/continuous/parameters_fet_{corner.process}.spice",
                 f".include {folder}/continuous/parameters_res_{rescap[corner.res]}.spice",
                 f".include {folder}/continuous/parameters_cap_{rescap[corner.cap]}.spice"]
        lines += [f".include {folder}/continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        lines += [f".include {folder}/corners/{corner.process}.spice",
                  f".include {folder}/corners/{corner.process}/specialized_cells.spice",
                  f".include {folder}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
                  f".include {folder}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
        return lines

    def spiceinit_lines(self):
        if self.name == "sky130":
            return ["set ngbehavior=hsa", "set num_threads=1"]
        osdi_folder = self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/osdi"
        models = sorted(osdi_folder.glob("*.osdi"))
        if not models:
            raise FileNotFoundError(f"no OSDI models in {osdi_folder}")
        return ["set num_threads=1"] + [f"osdi '{model}'" for model in models]

    # DEVICES
    def finger(self, w_um):
        """Width in um on the kit's grid, rounded up to the coarser grid of narrow fingers."""
        width = snap_nm(w_um)
        if width < snap_nm(self.narrow_um):
            width = -(-width // self.narrow_grid_nm) * self.narrow_grid_nm
        return width / 1000

    def finger_fault(self, w_um):
        """Why a width cannot be drawn as one finger, or None."""
        width = snap_nm(w_um)
        if width < snap_nm(self.narrow_um) and width % self.narrow_grid_nm:
            return f"{w_um} um is under {self.narrow_um} um and no multiple of {self.narrow_grid_nm} nm"
        return None

    def fingers(self, width_nm, fingers):
        """The most fingers, up to fingers, into which a device of width_nm divides with every finger
        on the 5 nm grid, at least the least width, and on the narrow grid under the narrow width."""
        least = snap_nm(self.min_w_um)
        for count in range(max(1, int(fingers)), 1, -1):
            finger, rest = divmod(width_nm, count)
            if rest or finger % GRID_NM or finger < least:
                continue
            if finger < snap_nm(self.narrow_um) and finger % self.narrow_grid_nm:
                continue
            return count
        return 1

    def size_text(self, size_nm):
        digits = 2 if size_nm % 10 == 0 else 3
        return f"{size_nm / 1000:.{digits}f}{self.size_suffix}"

    def device(self, name, kind, drain, gate, source, bulk, w_um, l_um, fingers=1, parallel=1):
        """Instance line. On SKY130 it carries nf and the junction geometry. SG13G2's model subcircuits
        derive their own from w and ng, so its lines carry ng; parallel does not reach them, as a
        row shared with parallel devices cannot be told to those models."""
        models = {"nmos": self.nmos, "pmos": self.pmos}
        if kind not in models:
            raise ValueError(f"device {name}: kind must be nmos or pmos, not '{kind}'")
        width = snap_nm(w_um)
        length = snap_nm(l_um)
        if width < snap_nm(self.min_w_um):
            raise ValueError(f"device {name}: W {w_um} um is below the {self.name} minimum of {self.min_w_um} um")
        if length < snap_nm(self.min_l_um):
            raise ValueError(f"device {name}: L {l_um} um is below the {self.name} minimum of {self.min_l_um} um")
        line = f"X{name} {drain} {gate} {source} {bulk} {models[kind]} w={self.size_text(width)} l={self.size_text(length)}"
        if self.name != "sky130":
            return line + f" ng={self.fingers(width, fingers)}"
        # A device narrower than its drawn fingers allow (a first sizing at the least width) takes
        # as many fingers as keep each at the least width.
        fingers = max(1, min(fingers, width // snap_nm(self.min_w_um)))
        geometry = junctions(width, fingers, parallel)
        return line + f" nf={fingers}" + "".join(f" {key}={junction_text(value)}" for key, value in geometry.items())


    def probe(self, instance, kind, parameter):
        """ngspice vector of a device's operating-point value, instance being the X path (xdut.xn1)."""
        names = {"sky130": {"id": "id", "vdsat": "vdsat"}, "sg13g2": {"id": "ids", "vdsat": "vdss"}}[self.name]
        model = {"nmos": self.nmos, "pmos": self.pmos}[kind]
        device = f"m.{instance}.m{model}" if self.name == "sky130" else f"n.{instance}.n{model}"
        return f"@{device}[{names.get(parameter, parameter)}]"

    def diode(self, name, anode, cathode, w_um, l_um):
        """The photodiode: an n+ to substrate junction of the kit, W by L um."""
        width, length = snap_nm(w_um), snap_nm(l_um)
        if min(width, length) <= 0:
            raise ValueError(f"diode {name}: W and L must be positive, not {w_um} and {l_um}")
        if self.name == "sky130":
            area = width * length / 1e6
            perimeter = 2 * (width + length) / 1e3
            return f"X{name} {anode} {cathode} sky130_fd_pr__diode_pw2nd_05v5 area={area:.6g} perim={perimeter:.6g}"
        return f"X{name} {anode} {cathode} dantenna w={self.size_text(width)} l={self.size_text(length)}"


# KITS
SKY130 = Kit(
    name="sky130",
    signoff_name="sky130",
    vdd=1.8,
    nmos="sky130_fd_pr__nfet_01v8",
    pmos="sky130_fd_pr__pfet_01v8",
    min_w_um=0.42,
    min_l_um=0.15,
    size_suffix="",
    corners=(
        Corner("tt", "tt", 27, 1.8, "typical", "typical"),
        Corner("ss_85", "ss", 85, 1.8, "high", "high"),
        Corner("ff_m40", "ff", -40, 1.8, "low", "low"),
    ),
)

SG13G2 = Kit(
    name="sg13g2",
    signoff_name="ihp-sg13g2",
    vdd=1.2,
    nmos="sg13_lv_nmos",
    pmos="sg13_lv_pmos",
    min_w_um=0.15,
    min_l_um=0.13,
    size_suffix="u",
    corners=(
        Corner("tt", "tt", 27, 1.2, "typ", "typ"),
        Corner("ss_85", "ss", 85, 1.2, "wcs", "wcs"),
        Corner("ff_m40", "ff", -40, 1.2, "bcs", "bcs"),
    ),
    # The SG13_dev PCell draws such a finger without contacts (design review T4).
    narrow_um=0.3,
    narrow_grid_nm=10,
    # At 1e-4 the pixel schematic stops with Newton failures during a spike.
    loop_reltol=1e-5,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def get_kit(name):
    if isinstance(name, Kit):
        return name
    try:
        return KITS[name]
    except (KeyError, TypeError):
        raise UnknownKit(f"unknown kit '{name}' (known kits: {', '.join(KITS)})") from None
