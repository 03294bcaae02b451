"""The Liberty's figures that sign-off does not simulate, against a second simulation.

The holding resistances and current tables are not simulated by sign-off at all, and it
holds pin capacitance only to a factor of 1.35, so each gets a second method here at one
point, tight enough to catch a factor of two or a swapped high and low.
"""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mextalk.cells import measure
from mextalk.cells.board import subcircuit_ports
from mextalk.kit import Kit, corner
from mextalk.liberty.reader import unit_value
from mextalk.spice.deck import expand
from mextalk.spice.session import Session
from tests.conftest import CASES, ROOT, in_worker

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
CELLS = {"sky130_fd_sc_hd__inv_2": ("A", "Y", False), "sky130_fd_sc_hd__buf_8": ("A", "X", True)}
PROBE_VOLTS = 0.01
PROBE_GAIN = 1e-3
LOAD_RESISTANCE = 2000.0
CHARGE_CURRENT = 2e-6
CHARGE_START = 1e-9
STOP = 9e-9


def tag(cell: str, level: int) -> str:
    return f"{cell.split('__')[1]}_{level}"


def connect(ports, cell, input_node, output_node):
    pin, output, _ = CELLS[cell]
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", pin: input_node, output: output_node}
    return " ".join(nodes[port] for port in ports)


def input_level(cell: str, level: int) -> str:
    """The input node that holds the output at level."""
    positive = CELLS[cell][2]
    return "vpwr" if (level == 1) == positive else "0"


def simulate(run_dir: str) -> dict:
    kit = Kit.from_environment()
    tt = corner("tt", ROOT)
    probes, loads, charges = [], [], []
    for cell in CELLS:
        ports = subcircuit_ports(kit.netlist, cell)
        for level in (0, 1):
            name = tag(cell, level)
            probes.append(f"x_p_{name} {connect(ports, cell, input_level(cell, level), f'out_p_{name}')} {cell}")
            probes.append(f"g_p_{name} 0 out_p_{name} probe 0 {{probe_gain}}")
            loads.append(f"x_l_{name} {connect(ports, cell, input_level(cell, level), f'out_l_{name}')} {cell}")
            loads.append(f"r_l_{name} out_l_{name} {'0' if level else 'vpwr'} {{load_resistance}}")
        name = tag(cell, 2)
        charges.append(f"x_c_{name} {connect(ports, cell, f'in_c_{name}', f'out_c_{name}')} {cell}")
        charges.append(f"i_c_{name} 0 in_c_{name} pwl(0 0 {CHARGE_START:g} 0 {CHARGE_START + 1e-12:g} {{charge_current}})")
        # a gate alone leaves the node without a DC path; 1 Tohm gives one and takes 2 pA of 2 uA
        charges.append(f"r_c_{name} in_c_{name} 0 1e12")
    text = expand(
        CASES / "spice" / "second_methods.sp",
        models=kit.models, process=tt.process, netlist=kit.subcircuits(list(CELLS)), temp=f"{tt.temp:g}", vdd=f"{tt.vdd:g}",
        load_resistance=f"{LOAD_RESISTANCE:g}", charge_current=f"{CHARGE_CURRENT:g}", probes="\n".join(probes),
        loads="\n".join(loads), charges="\n".join(charges), stop=f"{STOP:g}",
    )
    deck = f"{run_dir}/second_methods.sp"
    with open(deck, "w") as handle:
        handle.write(text)

    found = {}
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        time = session.vector("time")
        for cell in CELLS:
            for level in (0, 1):
                found[f"settled_{tag(cell, level)}"] = float(session.vector(f"out_l_{tag(cell, level)}")[-1])
            charged = session.vector(f"in_c_{tag(cell, 2)}")
            found[f"charge_time_{tag(cell, 2)}"] = measure.crossing(time, charged, tt.vdd, CHARGE_START, STOP, True) - CHARGE_START
        session.run(f"dc vprobe {-PROBE_VOLTS:g} {PROBE_VOLTS:g} {PROBE_VOLTS:g}")
        for cell in CELLS:
            for level in (0, 1):
                found[f"probe_{tag(cell, level)}"] = [float(v) for v in session.vector(f"out_p_{tag(cell, level)}")]
    return found


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return in_worker(simulate, str(tmp_path_factory.mktemp("second_methods")))


@pytest.fixture(scope="module")
def library():
    text = LIBRARY.read_text()
    parsed = parse_liberty(text)
    ohms = unit_value(str(parsed["pulling_resistance_unit"]).strip('"'), "ohm")
    amperes = unit_value(str(parsed["current_unit"]).strip('"'), "a")
    farads = unit_value("1" + str(parsed["capacitive_load_unit"][1]).strip('"'), "f") * float(parsed["capacitive_load_unit"][0])
    cells = {}
    for cell in parsed.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in CELLS:
            continue
        pin, output, _ = CELLS[name]
        pins = {str(group.args[0]).strip('"'): group for group in cell.get_groups("pin")}
        timing = pins[output].get_groups("timing")[0]
        tables = {}
        for level in ("high", "low"):
            table = timing.get_group(f"steady_state_current_{level}")
            tables[level] = (table.get_array("index_1").ravel(), table.get_array("values").ravel() * amperes)
        cells[name] = {
            "resistance": {key: float(timing[key]) * ohms for key in (
                "steady_state_resistance_high", "steady_state_resistance_above_high",
                "steady_state_resistance_low", "steady_state_resistance_below_low")},
            "current": tables,
            "rise_capacitance": float(pins[pin]["rise_capacitance"]) * farads,
        }
    return cells


@pytest.mark.parametrize("cell", list(CELLS))
def test_steady_state_resistance_against_a_small_current(second, library, cell):
    current = PROBE_VOLTS * PROBE_GAIN
    low = second[f"probe_{tag(cell, 0)}"]
    high = second[f"probe_{tag(cell, 1)}"]
    measured = {
        "steady_state_resistance_low": (low[2] - low[1]) / current,
        "steady_state_resistance_below_low": (low[1] - low[0]) / current,
        "steady_state_resistance_high": (high[1] - high[0]) / current,
        "steady_state_resistance_above_high": (high[2] - high[1]) / current,
    }
    for key, value in measured.items():
        assert library[cell]["resistance"][key] == pytest.approx(value, rel=0.05), key


@pytest.mark.parametrize("cell", list(CELLS))
def test_holding_current_against_a_settled_load(second, library, cell):
    for level, name in ((1, "high"), (0, "low")):
        voltage = second[f"settled_{tag(cell, level)}"]
        # current out of the pin, into the resistor to the other rail
        drawn = voltage / LOAD_RESISTANCE if level else (voltage - 1.8) / LOAD_RESISTANCE
        index, values = library[cell]["current"][name]
        assert float(np.interp(voltage, index, values)) == pytest.approx(drawn, rel=0.03), name


@pytest.mark.parametrize("cell", list(CELLS))
def test_pin_capacitance_against_a_constant_charging_current(second, library, cell):
    charged = CHARGE_CURRENT * second[f"charge_time_{tag(cell, 2)}"] / 1.8
    assert library[cell]["rise_capacitance"] == pytest.approx(charged, rel=0.03)
