"""The Liberty of one corner, written from the cells stage."""

from __future__ import annotations

from pathlib import Path

from mextalk import kit as kit_module
from mextalk.cells.stage import read_records
from mextalk.liberty.reader import THRESHOLDS, UNITS, KitLiberty, unit_value

PG_PINS = {
    "VGND": ("primary_ground", "VNB"),
    "VNB": ("pwell", None),
    "VPB": ("nwell", None),
    "VPWR": ("primary_power", "VPB"),
}
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _number(value: float) -> str:
    return f"{value:.7g}"


def _list(values) -> str:
    return ", ".join(_number(value) for value in values)


class _Text:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str):
        self.lines.append("  " * self.depth + text)

    def open(self, text: str):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind: str, template: str, index_1, index_2, values):
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{_list(index_1)}");')
        if index_2 is not None:
            self.line(f'index_2 ("{_list(index_2)}");')
            rows = [f'"{_list(row)}"' for row in values]
            self.line("values (" + (", \\\n" + "  " * (self.depth + 4)).join(rows) + ");")
        else:
            self.line(f'values ("{_list(values)}");')
        self.close()


def _template_name(index_1, index_2) -> str:
    return f"delay_{len(index_1)}x{len(index_2)}"


def render(corner: kit_module.Corner, header, records: list[dict], command: str) -> str:
    """The library text for the admitted cells."""
    ohms = unit_value(header.units["pulling_resistance_unit"], "ohm")
    amperes = unit_value(header.units["current_unit"], "a")
    text = _Text()
    text.line(f"/* Written by `{command}` from the cells stage's ngspice runs; regenerate it, never edit it. */")
    text.line("/* steady_state_current tables give the current out of the output pin against its voltage to ground. */")
    text.open(f'library ("mextalk_{corner.name}")')
    text.line('technology ("cmos");')
    text.line("delay_model : table_lookup;")
    for name in UNITS:
        text.line(f'{name} : "{header.units[name]}";')
    number, unit = header.capacitive_load_unit
    text.line(f'capacitive_load_unit ({_number(number)}, "{unit}");')
    for name in THRESHOLDS:
        text.line(f"{name} : {_number(header.thresholds[name])};")
    text.line(f"slew_derate_from_library : {_number(header.slew_derate)};")
    text.line(f"nom_process : 1;")
    text.line(f"nom_temperature : {_number(corner.temp)};")
    text.line(f"nom_voltage : {_number(corner.vdd)};")
    conditions = corner.kit_tag
    text.open(f'operating_conditions ("{conditions}")')
    text.line("process : 1;")
    text.line(f"temperature : {_number(corner.temp)};")
    text.line(f"voltage : {_number(corner.vdd)};")
    text.close()
    text.line(f'default_operating_conditions : "{conditions}";')
    for name, (kind, _) in PG_PINS.items():
        level = corner.vdd if kind in ("primary_power", "nwell") else 0.0
        text.line(f'voltage_map ("{name}", {_number(level)});')

    templates = {}
    iv_axes = {}
    for record in records:
        for arc in record["arcs"]:
            templates[_template_name(arc["index_1"], arc["index_2"])] = (arc["index_1"], arc["index_2"])
        for levels in record["holding"].values():
            for entry in levels.values():
                voltage = entry["liberty"]["voltage"]
                iv_axes[f"iv_{len(voltage)}"] = voltage
    for name, (index_1, index_2) in sorted(templates.items()):
        text.open(f"lu_table_template ({name})")
        text.line("variable_1 : input_net_transition;")
        text.line("variable_2 : total_output_net_capacitance;")
        text.line(f'index_1 ("{_list(range(1, len(index_1) + 1))}");')
        text.line(f'index_2 ("{_list(range(1, len(index_2) + 1))}");')
        text.close()
    for name, voltage in sorted(iv_axes.items()):
        text.open(f"iv_lut_template ({name})")
        text.line("variable_1 : iv_output_voltage;")
        text.line(f'index_1 ("{_list(voltage)}");')
        text.close()

    for record in records:
        _cell(text, record, ohms, amperes)
    text.close()
    return "\n".join(text.lines) + "\n"


def _cell(text: _Text, record: dict, ohms: float, amperes: float):
    text.open(f'cell ("{record["cell"]}")')
    text.line(f"area : {_number(record['area'])};")
    for name, (kind, bias) in PG_PINS.items():
        text.open(f'pg_pin ("{name}")')
        text.line(f"pg_type : {kind};")
        text.line(f'voltage_name : "{name}";')
        if bias:
            text.line(f'related_bias_pin : "{bias}";')
        else:
            text.line("physical_connection : device_layer;")
        text.close()
    largest_slew = max(max(arc["index_1"]) for arc in record["arcs"])
    for pin, caps in record["inputs"].items():
        text.open(f'pin ("{pin}")')
        text.line("direction : input;")
        text.line(f"capacitance : {_number(0.5 * (caps['rise_capacitance'] + caps['fall_capacitance']))};")
        text.line(f"rise_capacitance : {_number(caps['rise_capacitance'])};")
        text.line(f"fall_capacitance : {_number(caps['fall_capacitance'])};")
        text.line(f"max_transition : {_number(largest_slew)};")
        text.line('related_power_pin : "VPWR";')
        text.line('related_ground_pin : "VGND";')
        text.close()
    for output, function in record["outputs"].items():
        arcs = [arc for arc in record["arcs"] if arc["pin"] == output]
        text.open(f'pin ("{output}")')
        text.line("direction : output;")
        text.line(f'function : "{function}";')
        text.line(f"max_capacitance : {_number(max(max(arc['index_2']) for arc in arcs))};")
        text.line('related_power_pin : "VPWR";')
        text.line('related_ground_pin : "VGND";')
        holding = record["holding"].get(output, {})
        for arc in arcs:
            text.open("timing ()")
            text.line(f'related_pin : "{arc["related_pin"]}";')
            text.line(f"timing_sense : {arc['timing_sense']};")
            text.line(f"timing_type : {arc['timing_type']};")
            template = _template_name(arc["index_1"], arc["index_2"])
            for kind in TABLE_ORDER:
                text.table(kind, template, arc["index_1"], arc["index_2"], arc["tables"][kind])
            for level in ("high", "low"):
                if level not in holding:
                    continue
                chosen = holding[level]["liberty"]
                for name, value in sorted(chosen["resistances"].items()):
                    text.line(f"{name} : {_number(value / ohms)};")
                currents = [value / amperes for value in chosen["current"]]
                text.table(f"steady_state_current_{level}", f"iv_{len(chosen['voltage'])}", chosen["voltage"], None, currents)
            text.close()
        text.close()
    text.close()


def admitted(records: dict[str, dict]) -> tuple[list[dict], dict[str, str]]:
    """Cells whose every measurement stands; the rest with the first reason they do not."""
    kept, left_out = [], {}
    for name, record in records.items():
        if record["failures"]:
            left_out[name] = record["failures"][0]
        elif not record["arcs"]:
            left_out[name] = "no timing arc was measured"
        else:
            kept.append(record)
    return kept, left_out


def write_library(corner_name: str, root: Path = Path(".")) -> tuple[Path, dict[str, str]]:
    corner = kit_module.corner(corner_name, root)
    kit = kit_module.Kit.from_environment()
    header = KitLiberty(kit.liberty(corner)).header
    kept, left_out = admitted(read_records(corner.name, root))
    out = root / "build/lib" / corner.name / f"mextalk_{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(corner, header, kept, f"mextalk liberty --corner {corner.name}"))
    return out, left_out
