import re
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "cotally" / "templates"
CELLS = ("membit", "counterclk", "dumbit", "graybit", "bitslice")  # leaves first
GRID = Decimal("0.005")  # um

MODELS = {
    "sky130": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", ""),
    "sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos", "u"),
}

DEVICE = re.compile(r"^(X\S+)\s+(\S+\s+){4}(\S+)\s+w=([0-9.]+)(u?)\s+l=([0-9.]+)(u?)\s*$")


def snap(value):
    return ((Decimal(repr(value)) / GRID).quantize(Decimal(1), ROUND_HALF_UP) * GRID).quantize(Decimal("0.001"))


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(kit, cell, roles):
    nmos, pmos, unit = MODELS[kit]

    def device(model):
        def line(name, drain, gate, source, bulk, role):
            width, length = roles[role]
            return f"{name} {drain} {gate} {source} {bulk} {model} w={snap(width)}{unit} l={snap(length)}{unit}"
        return line

    return environment().get_template(f"{cell}.spice.j2").render(nfet=device(nmos), pfet=device(pmos))


def render_deck(kit, roles):
    """Every cell in one file, leaves first, as netgen and ngspice read it."""
    return "".join(render(kit, cell, roles) for cell in CELLS)


def template_roles():
    """Map (cell, device) to the role each template gives it."""
    found = {}
    for cell in CELLS:
        def record(name, drain, gate, source, bulk, role, cell=cell):
            found[(cell, name)] = role
            return ""
        environment().get_template(f"{cell}.spice.j2").render(nfet=record, pfet=record)
    return found


def roles_from_cells(kit, folder):
    """Read every role's [width, length] from the prototype cells of one kit."""
    nmos, pmos, unit = MODELS[kit]
    roles_of = template_roles()
    roles = {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"prototype cell {path} is missing")
        for text in path.read_text().splitlines():
            match = DEVICE.match(text.strip())
            if not match:
                continue
            name, model = match.group(1), match.group(3)
            if model not in (nmos, pmos) or {match.group(5), match.group(7)} != {unit}:
                raise ValueError(f"{path}: device {name} has model {model} or units foreign to {kit}")
            role = roles_of.get((cell, name))
            if role is None:
                raise ValueError(f"{path}: device {name} is not in the {cell} template")
            size = [float(match.group(4)), float(match.group(6))]
            if roles.setdefault(role, size) != size:
                raise ValueError(f"{path}: role {role} has two sizes, {roles[role]} and {size}")

    missing = sorted(set(roles_of.values()) - set(roles))
    if missing:
        raise ValueError(f"prototype cells in {folder} give no size for roles {', '.join(missing)}")
    return roles
