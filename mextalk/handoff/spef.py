"""The bus's SPEF: each bit's distributed R and ground C, and its couplings to the other bits."""

from __future__ import annotations

import math

import numpy as np

from mextalk.handoff import HandoffError
from mextalk.handoff.case import BusCase, BusWires

SEGMENTS = 20

# The units the header states; every value below is written in them
TIME_UNIT = (1, "NS")
CAPACITANCE_UNIT = (1, "FF")
RESISTANCE_UNIT = (1, "OHM")
INDUCTANCE_UNIT = (1, "HENRY")
CAPACITANCE_UNIT_F = 1e-15


def capacitance(farads: float) -> float:
    """A capacitance in the file's unit."""
    return farads / CAPACITANCE_UNIT_F


def _number(value: float) -> str:
    return f"{value:.9g}"


def node_names(net: str, driver: tuple[str, str], receiver: tuple[str, str]) -> list[str]:
    """The net's nodes from the driver pin to the receiver pin, SEGMENTS + 1 of them."""
    return [f"{driver[0]}:{driver[1]}"] + [f"{net}:{k}" for k in range(1, SEGMENTS)] + [f"{receiver[0]}:{receiver[1]}"]


def _check(case: BusCase, wires: BusWires, outputs: dict[str, tuple[str, str]]) -> None:
    count = len(case.bits)
    shapes = (wires.r.shape, wires.ground.shape, wires.coupling.shape)
    if shapes != ((count,), (count,), (count, count)):
        raise HandoffError(f"{case.name}: the wires give r {shapes[0]}, ground c {shapes[1]} and coupling {shapes[2]}, not those of {count} bits")
    values = np.concatenate([wires.r, wires.ground, wires.coupling.ravel()])
    if not np.all(np.isfinite(values)) or not np.all(wires.r > 0) or np.any(wires.ground < 0) or np.any(wires.coupling < 0):
        raise HandoffError(f"{case.name}: a per-um value of the wires is not finite, a resistance is not above zero, or a capacitance is below zero")
    if not np.array_equal(wires.coupling, wires.coupling.T) or np.any(np.diag(wires.coupling) != 0):
        raise HandoffError(f"{case.name}: the coupling matrix is not symmetric with a zero diagonal")
    missing = [pin for pin in case.pins if pin not in outputs]
    if missing:
        raise HandoffError(f"{case.name}: no driver output pin is given for {', '.join(missing)}")
    if not (math.isfinite(case.length) and case.length > 0):
        raise HandoffError(f"{case.name}: the length {case.length!r} um is not above zero")


def write_spef(case: BusCase, wires: BusWires, outputs: dict[str, tuple[str, str]], macro_instance: str, command: str) -> str:
    """The SPEF of the bus, each bit a *D_NET from its driver's output pin to its macro pin.

    `outputs` gives each bit's driver as (instance, output pin) by macro pin. Each segment's
    ground c and coupling are split half to each of its two nodes, so a net is SEGMENTS pi
    sections; each coupling is listed in both nets' *CAP sections, as OpenSTA adds to a net
    only the side of a coupling that lies on it.
    """
    _check(case, wires, outputs)
    segment = case.length / SEGMENTS
    share = [0.5] + [1.0] * (SEGMENTS - 1) + [0.5]
    nodes = {pin: node_names(pin, outputs[pin], (macro_instance, pin)) for pin in case.pins}

    lines = [
        f"// Written by `{command}` from the wires record's bus matrix; regenerate it, never edit it.",
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{case.name}"',
        # the file depends on its inputs alone, so it carries no date
        '*DATE ""',
        '*VENDOR "mextalk"',
        '*PROGRAM "mextalk handoff"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT {} {}".format(*TIME_UNIT),
        "*C_UNIT {} {}".format(*CAPACITANCE_UNIT),
        "*R_UNIT {} {}".format(*RESISTANCE_UNIT),
        "*L_UNIT {} {}".format(*INDUCTANCE_UNIT),
    ]
    for index, bit in enumerate(case.bits):
        pin = bit.pin
        ground = [capacitance(wires.ground[index] * segment * part) for part in share]
        couplings = []
        for other in np.flatnonzero(wires.coupling[index]):
            for k, part in enumerate(share):
                couplings.append((nodes[pin][k], nodes[case.pins[other]][k], capacitance(wires.coupling[index, other] * segment * part)))
        total = sum(ground) + sum(value for _, _, value in couplings)
        instance, output = outputs[pin]

        lines += ["", f"*D_NET {pin} {_number(total)}", "", "*CONN", f"*I {instance}:{output} O *D {bit.cell}", f"*I {macro_instance}:{pin} I *D {case.macro}", "", "*CAP"]
        number = 0
        for node, value in zip(nodes[pin], ground):
            number += 1
            lines.append(f"{number} {node} {_number(value)}")
        for near, far, value in couplings:
            number += 1
            lines.append(f"{number} {near} {far} {_number(value)}")
        lines += ["", "*RES"]
        for k in range(SEGMENTS):
            lines.append(f"{k + 1} {nodes[pin][k]} {nodes[pin][k + 1]} {_number(wires.r[index] * segment)}")
        lines.append("*END")
    return "\n".join(lines) + "\n"
