import math
import os
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from cotally import netlist, record
from cotally.kits import get_kit

ROOT = netlist.ROOT
LAYOUT_KIT = "sky130"
METHOD = ("C elements of the cell's flat Magic extraction on each net of its own level, a coupling capacitor counted "
          "in full on both nets, less what the extraction of each child holds on its port joined to that net")
SCALED = "the same net of the same cell on {kit}, times the square root of the cells' area ratio"
FOOTPRINT = ("summed device footprints of the cell's schematic: W times (nf L + (nf + 1) times the kit's diffusion "
             "length) for every MOSFET, the junction area for a diode")
DIFFUSION_UM = {"sky130": 0.29, "sg13g2": 0.34}  # source and drain length the kits' schematic symbols and models assume
# A net with no counterpart on the layout kit takes this per gate that it drives at its cell's own level
# (at least one), about the median of the SKY130 leaf-cell nets at layout commit 18441ed.
DEFAULT_FF_PER_GATE = 0.6
DECIMALS = 2
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
ACTIVE = {}  # kit name -> [wiring] table used by the decks of this process


class WiringError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)  # (name, nodes, model or value, parameters)

    def nets(self):
        """Ports, then every other node of the subcircuit in order of appearance."""
        seen = {net.casefold(): net for net in self.ports}
        for _, nodes, _, _ in self.elements:
            for node in nodes:
                seen.setdefault(node.casefold(), node)
        return list(seen.values())


def value(text, where):
    text = text.strip("'\"")
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# SPICE READER
def logical_lines(text):
    """(line number, text) of each statement, continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def element(words, parameters, where, strict):
    kind = words[0][0].lower()
    if kind in "cr" and len(words) == 4 and not parameters:
        return (words[0], words[1:3], value(words[3], where), {})
    if kind == "x" and len(words) >= 3:
        return (words[0], words[1:-1], words[-1], parameters)
    if not strict and kind in "dm" and len(words) >= 3:
        return (words[0], words[1:-1], words[-1], parameters)
    raise WiringError(f"{where}: unparsed line")


def read_subcircuits(text, where, strict=False):
    """{name casefolded: Subcircuit}; strict refuses any line that an extracted cell should not hold."""
    circuits, current = {}, None
    for number, line in logical_lines(text):
        at = f"{where}:{number}"
        parameters = {key.lower(): text.strip("'") for key, text in PARAMETER.findall(line)}
        words = PARAMETER.sub(" ", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise WiringError(f"{at}: unparsed line")
            current = Subcircuit(words[1], words[2:])
            circuits[words[1].casefold()] = current
        elif keyword == ".ends":
            if current is None:
                raise WiringError(f"{at}: .ends with no .subckt")
            current = None
        elif current is None or keyword.startswith("."):
            if strict or current is not None:
                raise WiringError(f"{at}: unparsed line")
        else:
            current.elements.append(element(words, parameters, at, strict))
    if current is not None:
        raise WiringError(f"{where}: .subckt {current.name} has no .ends")
    return circuits


def read_extracted(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no extracted netlist of {cell}; run `make layout` and `signoff extract`") from None
    circuits = read_subcircuits(text, str(path), strict=True)
    if list(circuits) != [cell.casefold()]:
        raise WiringError(f"{path}: holds {', '.join(circuits) or 'no subcircuit'}, not exactly .subckt {cell}")
    return circuits[cell.casefold()]


def read_schematics(folder, cells):
    circuits = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        try:
            found = read_subcircuits(path.read_text(), str(path))
        except FileNotFoundError:
            raise WiringError(f"{path}: no schematic of {cell}") from None
        if cell.casefold() not in found:
            raise WiringError(f"{path}: no .subckt {cell}")
        circuits[cell] = found[cell.casefold()]
    return circuits


def instances(circuit, library):
    """(instance, child cell, nodes) of each child of a library cell."""
    names = {cell.casefold(): cell for cell in library}
    return [(name, names[model.casefold()], nodes) for name, nodes, model, _ in circuit.elements
            if name[0].lower() == "x" and isinstance(model, str) and model.casefold() in names]


# ALLOWANCE FROM EXTRACTION
def capacitors(circuit):
    return [(nodes[0], nodes[1], farads) for name, nodes, farads, _ in circuit.elements if name[0].lower() == "c"]


def net_totals(caps, rename):
    """Farads on each net, a coupling capacitor in full on both of its nets; one with both ends on
    the same net after renaming is shorted and counts on neither."""
    totals = defaultdict(float)
    for first, second, farads in caps:
        first, second = rename(first), rename(second)
        if first != second:
            totals[first] += farads
            totals[second] += farads
    return totals


def child_rename(instance, child, nodes):
    ports = {port.casefold(): node.casefold() for port, node in zip(child.ports, nodes)}

    def rename(net):
        net = net.casefold()
        if net == "0":
            return net
        return ports.get(net, f"{instance}_{net}".casefold())

    return rename


def own_allowance(cell, schematics, extracted):
    """{net: fF} that the cell's own layout adds on every net of its own level."""
    schematic, flat = schematics[cell], extracted[cell]
    where = f"extraction of {cell}"
    if [port.casefold() for port in flat.ports] != [port.casefold() for port in schematic.ports]:
        raise WiringError(f"{where}: ports {' '.join(flat.ports)} differ from the schematic's {' '.join(schematic.ports)}")
    named = {net.casefold() for net in flat.nets()}
    missing = [net for net in schematic.nets() if net.casefold() not in named]
    if missing:
        raise WiringError(f"{where} lacks the schematic's net{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

    totals = net_totals(capacitors(flat), str.casefold)
    for instance, child, nodes in instances(schematic, schematics):
        if child not in extracted:
            raise WiringError(f"{where}: child {instance} is a {child}, which has no extraction")
        if len(nodes) != len(schematics[child].ports):
            raise WiringError(f"schematic of {cell}: {instance} joins {len(nodes)} nets to the {len(schematics[child].ports)} ports of {child}")
        held = net_totals(capacitors(extracted[child]), child_rename(instance, schematics[child], nodes))
        for net, farads in held.items():
            totals[net] -= farads
    return {net: totals[net.casefold()] * 1e15 for net in schematic.nets()}


def rounded(table):
    return {net: round(max(femtofarads, 0.0), DECIMALS) + 0.0 for net, femtofarads in table.items()}


def extracted_tables(cells, schematics, extracted):
    """{cell: {net: fF}} and {cell: nets whose subtraction came out below zero, with the figure}."""
    tables, negative = {}, {}
    for cell in cells:
        raw = own_allowance(cell, schematics, extracted)
        tables[cell] = rounded(raw)
        below = {net: round(femtofarads, 3) for net, femtofarads in raw.items() if femtofarads < -10 ** -DECIMALS / 2}
        if below:
            negative[cell] = below
    return tables, negative


# ALLOWANCE BORROWED FROM THE OTHER KIT
def micrometres(kit, text, where):
    number = value(text, where)
    return number * 1e6 if kit.size_suffix else number


def footprint(kit, cell, schematics, memo=None):
    """Estimated area in um2 of a cell from its flattened devices."""
    memo = {} if memo is None else memo
    if cell in memo:
        return memo[cell]
    area, where = 0.0, f"schematic of {cell} on {kit.name}"
    children = {instance: child for instance, child, _ in instances(schematics[cell], schematics)}
    for name, nodes, model, parameters in schematics[cell].elements:
        copies = value(parameters.get("m", "1"), where) * value(parameters.get("mult", "1"), where)
        if name in children:
            area += copies * footprint(kit, children[name], schematics, memo)
        elif model in (kit.nmos, kit.pmos):
            fingers = value(parameters.get("nf", parameters.get("ng", "1")), where)
            width = micrometres(kit, parameters["w"], where)
            length = micrometres(kit, parameters["l"], where)
            area += copies * width / fingers * (fingers * length + (fingers + 1) * DIFFUSION_UM[kit.name])
        elif "area" in parameters:
            area += copies * value(parameters["area"], where)
        elif "w" in parameters and "l" in parameters:
            area += copies * micrometres(kit, parameters["w"], where) * micrometres(kit, parameters["l"], where)
        else:
            raise WiringError(f"{where}: {name} ({model}) has no size to estimate its area from")
    memo[cell] = area
    return area


def gates(kit, circuit, net):
    """MOSFET gates on a net at the cell's own level."""
    return sum(1 for _, nodes, model, _ in circuit.elements
               if model in (kit.nmos, kit.pmos) and len(nodes) == 4 and nodes[1].casefold() == net.casefold())


def borrowed_tables(kit, other, cells, schematics, other_schematics, other_tables):
    """{cell: {net: fF}} and {cell: where its values came from} for a kit with no layout."""
    tables, sources = {}, {}
    for cell in cells:
        nets = schematics[cell].nets()
        source = {"from": "scaled", "kit": other.name}
        if cell in other_tables and cell in other_schematics:
            area = footprint(kit, cell, schematics)
            other_area = footprint(other, cell, other_schematics)
            if area <= 0 or other_area <= 0:
                raise WiringError(f"{cell}: estimated areas {area} and {other_area} um2 must both be positive")
            ratio = area / other_area
            source.update(area_um2=round(area, 3), other_area_um2=round(other_area, 3), area_ratio=round(ratio, 4),
                          scale=round(math.sqrt(ratio), 4))
            theirs = {net.casefold(): femtofarads for net, femtofarads in other_tables[cell].items()}
        else:
            source = {"from": "default"}
            theirs = {}
        table, defaulted = {}, []
        for net in nets:
            if net.casefold() in theirs:
                table[net] = round(theirs[net.casefold()] * source["scale"], DECIMALS) + 0.0
            else:
                table[net] = round(DEFAULT_FF_PER_GATE * max(1, gates(kit, schematics[cell], net)), DECIMALS)
                defaulted.append(net)
        if defaulted and source["from"] == "scaled":
            source["defaulted"] = defaulted
        tables[cell], sources[cell] = table, source
    return tables, sources


# RUN
def library(kit):
    path = ROOT / "signoff" / f"pixel_{kit.name}.toml"
    try:
        config = tomllib.loads(path.read_text())["library"]
        return path, list(config["cells"]), config.get("layout", "")
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise WiringError(f"{path}: cannot read the [library] cells ({error})") from None


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise WiringError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def layout_commit():
    """Commit of the layout sources; a layout with uncommitted changes cannot name the one it came from."""
    if git("status", "--porcelain", "--", "layout/"):
        raise WiringError("layout/ has uncommitted changes; commit them so that the allowance can name its layout commit")
    commit = git("log", "-1", "--format=%H", "--", "layout/")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise WiringError(f"no commit of layout/ found (git gave '{commit}')")
    return commit


def extract(kit, config, cells, layout, folder):
    """Run signoff's extraction of every cell, and refuse a layout older than its Tcl sources."""
    newest = max((path.stat().st_mtime for path in (ROOT / "layout" / kit.name).glob("*.tcl")), default=0.0)
    for cell in cells:
        gds = ROOT / layout.format(cell=cell)
        if not gds.exists() or gds.stat().st_mtime < newest:
            raise WiringError(f"{gds} is missing or older than layout/{kit.name}; run `make layout`")
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *cells], cwd=ROOT,
                              capture_output=True, text=True, check=False, env=environment)
    except FileNotFoundError:
        raise WiringError("signoff is not installed, so the cells cannot be extracted") from None
    if done.returncode != 0:
        raise WiringError(f"signoff extract failed for {kit.name}: {(done.stderr or done.stdout).strip()[-800:]}")


def measured(kit, extract_first=True):
    """The [wiring] table of a kit whose cells are laid out, from signoff's extracted netlists."""
    config, cells, layout = library(kit)
    folder = ROOT / "build" / "extracted"
    commit = layout_commit()
    if extract_first:
        extract(kit, config, cells, layout, folder)
    schematics = read_schematics(ROOT / "cells" / kit.name, cells)
    extracted = {cell: read_extracted(folder / f"{cell}.spice", cell) for cell in cells}
    tables, negative = extracted_tables(cells, schematics, extracted)
    table = {"layout_commit": commit, "layout_kit": kit.name, "method": METHOD, "unit": "fF"}
    table.update(tables)
    table["source"] = {cell: {"from": "extracted"} for cell in cells}
    for cell, below in negative.items():
        table["source"][cell]["below_zero"] = [f"{net} {femtofarads:g}" for net, femtofarads in below.items()]
    return table


def borrowed(kit, other_record_path):
    """The [wiring] table of a kit with no layout, from the layout kit's record."""
    other = get_kit(LAYOUT_KIT)
    theirs = record.load(other_record_path, other.name).get("wiring")
    if theirs is None:
        raise WiringError(f"{other_record_path}: no [wiring] table to scale from; run `cotally wiring --kit {other.name}` first")
    _, cells, _ = library(kit)
    _, other_cells, _ = library(other)
    schematics = read_schematics(ROOT / "cells" / kit.name, cells)
    other_schematics = read_schematics(ROOT / "cells" / other.name, other_cells)
    other_tables = {cell: theirs[cell] for cell in other_cells if isinstance(theirs.get(cell), dict)}
    tables, sources = borrowed_tables(kit, other, cells, schematics, other_schematics, other_tables)
    table = {"layout_commit": theirs["layout_commit"], "layout_kit": other.name,
             "method": SCALED.format(kit=other.name) + "; area from the " + FOOTPRINT,
             "unit": "fF", "default_ff_per_gate": DEFAULT_FF_PER_GATE}
    table.update(tables)
    table["source"] = sources
    return table


MAIN_NETS = (("comparator", "X"), ("comparator", "CMP"), ("counter", "HOLD"), ("counter", "HOLDB"), ("counter", "WRITE"),
             ("counter", "CLR"), ("frontend", "CLK"), ("pixel", "CLK_INT"))


def main(kit_name, extract_first=True):
    kit = get_kit(kit_name)
    path = ROOT / "sizing" / f"{kit.name}.toml"
    try:
        _, _, layout = library(kit)
        if layout:
            table = measured(kit, extract_first)
        else:
            table = borrowed(kit, ROOT / "sizing" / f"{LAYOUT_KIT}.toml")
        record.replace_table(path, "wiring", table, kit.name)
    except (WiringError, record.RecordError) as error:
        print(f"cotally wiring: {error}", flush=True, file=sys.stderr)
        return 1
    print(f"[{kit.name}] wiring allowance of {sum(isinstance(value, dict) for value in table.values()) - 1} cells "
          f"into {path.relative_to(ROOT)} (layout {table['layout_commit'][:7]})")
    for cell, net in MAIN_NETS:
        print(f"  {cell:<11} {net:<8} {table.get(cell, {}).get(net, float('nan')):6.2f} fF")
    return 0


# DECKS
def committed(kit, root=None):
    """The [wiring] table of the committed record, which every characterisation and closing deck needs."""
    kit = get_kit(kit)
    path = (root or ROOT) / "sizing" / f"{kit.name}.toml"
    table = record.load(path, kit.name).get("wiring")
    if table is None:
        raise record.RecordError(f"{path}: no [wiring] table; run `cotally wiring --kit {kit.name}` first")
    return table


def use(kit, table):
    ACTIVE[get_kit(kit).name] = table


def ground(circuit):
    return next((port for port in circuit.ports if port.casefold() == "vss"), "0")


def insert(texts, table):
    """Cell texts with one capacitor to ground on every net of the table, inside each cell's own subcircuit."""
    placed = {}
    for cell, text in texts.items():
        if not isinstance(table.get(cell), dict):
            raise WiringError(f"the [wiring] table has no allowance for {cell}; run `cotally wiring`")
        circuits = read_subcircuits(text, f"netlist of {cell}")
        if cell.casefold() not in circuits:
            raise WiringError(f"netlist of {cell} holds no .subckt {cell}")
        circuit = circuits[cell.casefold()]
        present = {net.casefold(): net for net in circuit.nets()}
        earth = ground(circuit)
        lines = [f"Cwire_{present[net.casefold()]} {present[net.casefold()]} {earth} {femtofarads:g}f"
                 for net, femtofarads in table[cell].items()
                 if net.casefold() in present and net.casefold() != earth.casefold() and femtofarads > 0]
        rows = text.splitlines(keepends=True)
        ends = max(index for index, row in enumerate(rows) if row.strip().lower().startswith(".ends"))
        added = ["* WIRING ALLOWANCE\n"] + [line + "\n" for line in lines] if lines else []
        placed[cell] = "".join(rows[:ends] + added + rows[ends:])
    return placed


def apply(kit, texts):
    kit = get_kit(kit)
    if kit.name not in ACTIVE:
        raise WiringError(f"no wiring allowance is loaded for {kit.name}; the decks read it from sizing/{kit.name}.toml")
    return insert(texts, ACTIVE[kit.name])


def flat_lines(kit, cell, nets, earth="VSS", nodes=None):
    """Allowance capacitors of some nets of a cell, for a deck that draws the cell out flat; nodes
    renames a net to the deck's node where they differ."""
    kit = get_kit(kit)
    if kit.name not in ACTIVE or not isinstance(ACTIVE[kit.name].get(cell), dict):
        raise WiringError(f"no wiring allowance is loaded for {cell} on {kit.name}")
    table = {net.casefold(): femtofarads for net, femtofarads in ACTIVE[kit.name][cell].items()}
    missing = [net for net in nets if net.casefold() not in table]
    if missing:
        raise WiringError(f"the [wiring] table of {cell} on {kit.name} has no {', '.join(missing)}")
    nodes = nodes or {}
    return [f"Cwire_{nodes.get(net, net)} {nodes.get(net, net)} {earth} {table[net.casefold()]:g}f"
            for net in nets if table[net.casefold()] > 0]


def emit(kit, roles, folder, cells):
    """Deck cells from the templates with the wiring allowance, written whole or not at all."""
    texts = apply(kit, netlist.render(kit, roles, cells=cells))
    netlist.write_all(folder, {f"{cell}.spice": text for cell, text in texts.items()})
    return Path(folder)
