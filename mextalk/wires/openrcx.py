"""OpenRCX's extraction of the wires, from a DEF we write, as the second source."""

from __future__ import annotations

from pathlib import Path

from mextalk.wires import LAYER, Layout, Parasitics, WiresError, fresh_folder, run_tool, tool

SCRIPT = Path("openroad/extract_parasitics.tcl")
DATABASE_UNITS = 1000

SPEF_UNITS = {
    "C": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6},
    "R": {"OHM": 1.0, "KOHM": 1e3},
}


def _database(um: float) -> int:
    value = um * DATABASE_UNITS
    if abs(value - round(value)) > 1e-6:
        raise WiresError(f"{um} um is off the DEF grid of {1 / DATABASE_UNITS} um")
    return round(value)


def write_def(layout: Layout, path: Path) -> None:
    # A routed segment runs on half the wire's width past each end point, so the route
    # stops half a width short of each end and the drawn wire spans 0 to L, as in Magic.
    half = _database(layout.width_um / 2)
    top = _database(layout.length_um) - half
    pins = []
    nets = []
    for k, wire in enumerate(layout.wires):
        x = _database(k * layout.pitch_um) + half
        for end, y in (("bottom", half), ("top", top)):
            pins.append(f"- {wire}_{end} + NET {wire} + DIRECTION INOUT + USE SIGNAL\n"
                        f"  + LAYER {LAYER} ( {-half} {-half} ) ( {half} {half} ) + PLACED ( {x} {y} ) N ;")
        nets.append(f"- {wire} ( PIN {wire}_bottom ) ( PIN {wire}_top ) + USE SIGNAL\n"
                    f"  + ROUTED {LAYER} ( {x} {half} ) ( {x} {top} ) ;")
    margin = _database(1)
    width = _database(layout.count * layout.pitch_um)
    text = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {layout.cell} ;",
        f"UNITS DISTANCE MICRONS {DATABASE_UNITS} ;",
        f"DIEAREA ( {-margin} {-margin} ) ( {width + margin} {top + half + margin} ) ;",
        f"PINS {len(pins)} ;", *pins, "END PINS",
        f"NETS {len(nets)} ;", *nets, "END NETS",
        "END DESIGN",
    ]
    path.write_text("\n".join(text) + "\n")


def extract(layout: Layout, folder: Path, tech_lef: Path, rules: Path, script: Path) -> Parasitics:
    folder = fresh_folder(folder)
    design = folder / f"{layout.cell}.def"
    spef = folder / f"{layout.cell}.spef"
    write_def(layout, design)
    settings = {
        "WIRES_TECH_LEF": str(tech_lef),
        "WIRES_DEF": design.name,
        "WIRES_RCX_RULES": str(rules),
        "WIRES_SPEF": spef.name,
    }
    output = run_tool([tool("openroad"), "-no_init", "-exit", str(script.resolve())], folder, "openroad.log", settings)
    errors = [line for line in output.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise WiresError(f"OpenRCX on {layout.cell}: {errors[0].strip()}; see {folder / 'openroad.log'}")
    if not spef.is_file():
        raise WiresError(f"OpenRCX wrote no SPEF {spef}; see {folder / 'openroad.log'}")
    return read_spef(spef, layout.wires)


def read_spef(path: Path, wires: list[str]) -> Parasitics:
    """Per net the resistance between its two pins, its ground C and its couplings."""
    if not path.is_file():
        raise WiresError(f"no SPEF {path}")
    units: dict[str, float] = {}
    names: dict[str, str] = {}
    nets: dict[str, dict] = {}
    net = None
    section = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words:
            continue
        keyword = words[0]
        if keyword in ("*C_UNIT", "*R_UNIT"):
            kind = keyword[1]
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS[kind]:
                raise WiresError(f"{where}: cannot read the unit {line.strip()!r}")
            units[kind] = _number(words[1], where) * SPEF_UNITS[kind][words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*D_NET":
            if len(words) != 3:
                raise WiresError(f"{where}: cannot read {line.strip()!r}")
            net = names.get(words[1], words[1])
            nets[net] = {"pins": [], "caps": [], "resistors": []}
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise WiresError(f"{where}: {keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*END":
            net = None
            section = None
        elif section == "names":
            if keyword.startswith("*") and len(words) == 2 and keyword[1:].isdigit():
                names[keyword] = words[1]
            else:
                section = None
        elif section == "*CONN":
            if keyword == "*P":
                nets[net]["pins"].append(words[1])
            elif keyword != "*I":
                raise WiresError(f"{where}: cannot read the connection {line.strip()!r}")
        elif section == "*CAP":
            if len(words) not in (3, 4):
                raise WiresError(f"{where}: cannot read the capacitor {line.strip()!r}")
            nets[net]["caps"].append((words[1:-1], _number(words[-1], where), where))
        elif section == "*RES":
            if len(words) != 4:
                raise WiresError(f"{where}: cannot read the resistor {line.strip()!r}")
            nets[net]["resistors"].append((words[1], words[2], _number(words[3], where)))
    for kind in ("C", "R"):
        if kind not in units:
            raise WiresError(f"{path} has no *{kind}_UNIT line")

    missing = [wire for wire in wires if wire not in nets]
    if missing:
        raise WiresError(f"{path} has no net {', '.join(missing)}")
    pin_nets = {pin: name for name, entry in nets.items() for pin in entry["pins"]}

    def net_of(node: str, where: str) -> str:
        if node in pin_nets:
            return pin_nets[node]
        prefix = node.split(":")[0]
        if ":" in node and names.get(prefix, prefix) in nets:
            return names.get(prefix, prefix)
        raise WiresError(f"{where}: node {node!r} belongs to no net of the SPEF")

    parasitics = Parasitics()
    for wire in wires:
        entry = nets[wire]
        parasitics.ground[wire] = 0.0
        for nodes, value, where in entry["caps"]:
            value *= units["C"]
            if len(nodes) == 1:
                parasitics.ground[wire] += value
                continue
            owners = [net_of(node, where) for node in nodes]
            if owners.count(wire) != 1:
                raise WiresError(f"{where}: a coupling of {wire} that does not join it to another net")
            other = owners[1] if owners[0] == wire else owners[0]
            row = parasitics.coupling.setdefault(wire, {})
            row[other] = row.get(other, 0.0) + value
        parasitics.resistance[wire] = _pin_to_pin(wire, entry, path) * units["R"]
    return parasitics


def _pin_to_pin(wire: str, entry: dict, path: Path) -> float:
    """The resistance between the net's two pins, over a tree of resistors."""
    if len(entry["pins"]) != 2:
        raise WiresError(f"{path}: net {wire} has {len(entry['pins'])} pins, not 2")
    if not entry["resistors"]:
        raise WiresError(f"{path}: net {wire} has no resistor")
    links: dict[str, list[tuple[str, float]]] = {}
    for first, second, value in entry["resistors"]:
        links.setdefault(first, []).append((second, value))
        links.setdefault(second, []).append((first, value))
    if len(entry["resistors"]) != len(links) - 1:
        raise WiresError(f"{path}: the resistors of net {wire} do not form a tree")
    start, end = entry["pins"]
    reached = {start: 0.0}
    waiting = [start]
    while waiting:
        node = waiting.pop()
        for other, value in links.get(node, []):
            if other not in reached:
                reached[other] = reached[node] + value
                waiting.append(other)
    if end not in reached:
        raise WiresError(f"{path}: no resistor path joins {start} and {end} of net {wire}")
    return reached[end]


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise WiresError(f"{where}: {text!r} is not a number") from None
