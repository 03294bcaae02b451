"""One input bit of a mapped design flipping while the others are held: its edges and the cells it switches."""

from __future__ import annotations

from dataclasses import dataclass

from mextalk.logic import Node
from mextalk.paths.mapping import CONSTANTS, Instance, MappingError, Netlist, settle


class FlipError(ValueError):
    """A flip that does not reach its output along one chain of cells."""


@dataclass(frozen=True)
class Flip:
    input_edge: str
    output_edge: str
    chain: tuple[Instance, ...]

    @property
    def cells(self) -> list[str]:
        return [instance.cell for instance in self.chain]


def resolve(netlist: Netlist, functions: dict[str, dict[str, Node]], levels: dict[str, int], flip: str, output: str) -> Flip:
    """The edges of a flip and the one chain of switching cells from the flipped input to the output.

    Two switching inputs on one cell of the way are refused: the output then moves with
    whichever path is sensitised, while a timer takes the longest of them.
    """
    if flip not in netlist.inputs:
        raise FlipError(f"{netlist.top} has no input {flip}")
    if output not in netlist.outputs:
        raise FlipError(f"{netlist.top} has no output {output}")
    try:
        before = settle(netlist, functions, levels)
        after = settle(netlist, functions, {**levels, flip: 1 - levels[flip]})
    except MappingError as error:
        raise FlipError(str(error)) from error
    if before[output] == after[output]:
        raise FlipError(f"{output} stays at {before[output]} when {flip} flips")
    switching = {net for net, level in before.items() if after[net] != level}

    drivers = {}
    for instance in netlist.instances:
        for pin in functions[instance.cell]:
            if pin in instance.pins:
                drivers[instance.pins[pin]] = instance
    chain = []
    net = output
    while net != flip:
        instance = drivers[net]
        moving = [pin_net for pin, pin_net in instance.pins.items() if pin not in functions[instance.cell] and pin_net not in CONSTANTS and pin_net in switching]
        if len(moving) != 1:
            raise FlipError(f"{instance.name} ({instance.cell}) has {len(moving)} switching inputs when {flip} flips; the flip must reach {output} along one chain")
        chain.append(instance)
        net = moving[0]
    edge = lambda level: "rise" if level else "fall"
    return Flip(edge(after[flip]), edge(after[output]), tuple(reversed(chain)))
