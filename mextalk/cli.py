"""The mextalk command."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from mextalk.drivers.model import DriverError
from mextalk.handoff import HandoffError
from mextalk.kit import KitError
from mextalk.liberty.reader import LibertyError
from mextalk.paths.mapping import MappingError
from mextalk.bench import BenchError
from mextalk.receiver import MACRO, ReceiverError
from mextalk.report import ReportError
from mextalk.spice.deck import DeckError
from mextalk.spice.session import SimulationError
from mextalk.wires import LAYOUTS, WiresError


def _cells(arguments) -> int:
    from mextalk.cells.stage import characterise

    started = time.monotonic()
    written = characterise(arguments.corner)
    failed = 0
    for name, record in written.items():
        arcs = ", ".join(f"{arc['related_pin']}->{arc['pin']} {len(arc['index_1'])}x{len(arc['index_2'])}" for arc in record["arcs"])
        print(f"{name}: {arcs or 'no arcs'}")
        for failure in record["failures"]:
            failed += 1
            print(f"  left out: {failure}")
    print(f"cells at {arguments.corner}: {len(written)} cells, {failed} failures, {time.monotonic() - started:.0f} s")
    return 0


def _liberty(arguments) -> int:
    from mextalk.liberty.writer import write_library

    path, left_out = write_library(arguments.corner)
    print(f"wrote {path}")
    for name, reason in left_out.items():
        print(f"  left out {name}: {reason}")
    return 0


def _map(arguments) -> int:
    from mextalk.paths.mapping import MAPPED, map_all

    liberty = Path("build/lib") / arguments.corner / f"mextalk_{arguments.corner}.lib"
    for name, netlist in map_all(liberty, MAPPED).items():
        kinds = ", ".join(sorted(cell.split("__")[-1] for cell in netlist.cells))
        print(f"{name}: {len(netlist.instances)} cells of {len(netlist.cells)} kinds ({kinds}); wrote {MAPPED / name}.v")
    return 0


def _drivers(arguments) -> int:
    from mextalk.drivers.stage import fit

    started = time.monotonic()
    result = fit(arguments.corner)
    for entry in result["drivers"]:
        if "rs" in entry:
            figures = f"Rs {entry['rs']:8.1f} ohm  Cs {entry['cs'] * 1e15:6.2f} fF"
            if entry["kit_median_err_pct"] is not None and entry["unseen_err_over_bound"] is not None:
                figures += f"  kit median {entry['kit_median_err_pct']:5.1f} %  unseen {entry['unseen_err_over_bound']:4.2f} of the bound"
            if entry["shape_err_pct"] is not None:
                figures += f"  shape {entry['shape_err_pct']:4.1f} %"
        else:
            figures = "no fit"
        print(f"{entry['key']:<48} {figures}  {'admitted' if entry['admitted'] else 'left out: ' + entry['reason']}")
    print(f"drivers at {arguments.corner}: {len(result['drivers'])} drivers, {time.monotonic() - started:.0f} s")
    return 0


def _receiver(arguments) -> int:
    from mextalk.receiver.stage import characterise, groups

    started = time.monotonic()
    record, record_path, library_path = characterise(arguments.corner, arguments.macro)
    for group in groups(record):
        spread = group["spread"]
        figures = "  ".join(f"{name} {low:.4g}" + ("" if f"{high:.4g}" == f"{low:.4g}" else f" to {high:.4g}") for name, (low, high) in spread.items())
        print(f"{len(group['pins'])} pins to {group['leaf']} ({group['stage']}): {figures}")
    print(f"receiver of {record['macro']} at {arguments.corner}: {len(record['pins'])} pins; wrote {record_path} and {library_path}, {time.monotonic() - started:.0f} s")
    return 0


def _handoff(arguments) -> int:
    from mextalk.handoff.stage import build, write_views

    started = time.monotonic()
    record, path = build(Path(arguments.case), arguments.corner)
    written = write_views(record, path.parent)
    for row in record["pins"]:
        values = row["values"]
        figures = "  ".join(f"{name} {'-' if values[name] is None else f'{values[name]:.1f}'}" for name in ("glitch_low_mv", "glitch_high_mv", "pushout_rise_ps", "pushout_fall_ps", "margin_mv"))
        print(f"{row['pin']:<10} {figures}")
    if not record["bus_admitted"]:
        print(f"the five-wire matrix is left out by the wires stage; these views are not for release: {record['bus_reason']}")
    print(f"handoff of {record['macro']} at {arguments.corner}: {len(record['pins'])} pins; wrote {path} and {', '.join(str(item) for item in written)}, {time.monotonic() - started:.0f} s")
    return 0


def _full_name(cell: str) -> str:
    from mextalk.kit import LIBRARY

    return cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"


def _glitch(arguments) -> int:
    from mextalk.bench import glitch
    from mextalk.bench.parts import Parts
    from mextalk.xtalk import UnstableModel

    parts = Parts(arguments.corner, _full_name(arguments.receiver))
    folder = Path("build/glitch") / arguments.corner
    for holds in [arguments.holds] if arguments.holds else list(glitch.HOLDS):
        point = glitch.Point(_full_name(arguments.aggressor), _full_name(arguments.victim), arguments.edge, holds, arguments.length, arguments.slew * 1e-9)
        print(point.label)
        try:
            (case,) = glitch.resolve(parts, point)
            stepped = glitch.step_one(parts, case, folder / f"{point.aggressor_edge}_{holds}")
        except UnstableModel as error:
            print(f"  rejected: {error}")
            continue
        driver, effective, held = case.switching.fitted.driver, case.effective, case.held
        print(f"  aggressor arc   {case.switching.fitted.key}")
        print(f"  holding state   {case.state.key}")
        print(f"  peak            {stepped.peak * 1e3:.1f} mV at {stepped.t_peak * 1e12:.1f} ps at the receiver; {stepped.driver_end * 1e3:.1f} mV at the victim's driver end (current tables)")
        print(f"  linear peak     {case.peak * 1e3:.1f} mV at {case.t_peak * 1e12:.1f} ps; {held.driver_end_peak * 1e3:.1f} mV at the driver end")
        print(f"  linear drivers  Rs {driver.rs:.0f} ohm, Cs {driver.cs * 1e15:.2f} fF, Ceff {effective.capacitance * 1e15:.1f} fF, td {effective.td * 1e12:.1f} ps, tc {effective.tc * 1e12:.1f} ps; chord {held.resistance:.0f} ohm from the rail's {case.state.rail_resistance:.0f} ohm in {held.iterations} solves")
        if arguments.plot:
            simulated = glitch.simulate_waves(parts, case, folder / f"{point.aggressor_edge}_{holds}")
            path = glitch.plot(parts, case, simulated, folder, stepped)
            print(f"  ngspice         {glitch.simulated_peak(simulated) * 1e3:.1f} mV at the receiver; wrote {path}")
    return 0


def _report(arguments) -> int:
    from mextalk.report import write_coverage, write_drivers, write_glitch, write_handoff, write_ladder, write_paths, write_pushout, write_receiver, write_study, write_underetch

    if arguments.study:
        print(f"wrote {write_study(arguments.corner, run=arguments.run)}")
        return 0

    print(f"wrote {write_coverage(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_drivers(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_ladder(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_glitch(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_paths(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_pushout(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_receiver(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_handoff(arguments.corner, run=arguments.run)}")
    print(f"wrote {write_underetch(arguments.corner, run=arguments.run)}")
    return 0


def _study(arguments) -> int:
    from mextalk.study import run

    started = time.monotonic()
    record = run(arguments.corner)
    print(f"chosen: the {record['chosen']['shape']} source and the {record['chosen']['chord']} chord; wrote build/study/{arguments.corner}/study.json, {time.monotonic() - started:.0f} s")
    return 0


def _speed(arguments) -> int:
    from mextalk.bench.speed import measure_speed

    out = Path("build/bench/speed")
    record = measure_speed(arguments.corner, out, arguments.repeats)
    print(f"{'case':56} {'run':6} {'closed form (ms)':>17} {'ngspice (ms)':>13} {'ratio':>7}")
    for row in record["runs"]:
        print(f"{row['case']:56} {row['kind']:6} {1e3 * row['closed_form_s']:17.2f} {1e3 * row['ngspice_s']:13.2f} {row['ratio']:7.1f}")
    print(f"median ratio {record['median_ratio']:.1f} over {len(record['runs'])} runs, each the median of {record['repeats']}; wrote {out / arguments.corner}.json")
    return 0


def _wires(arguments) -> int:
    from mextalk.wires.stage import extract

    started = time.monotonic()
    record = extract()
    rows = [
        ("r", "ohm/um", 1.0, "r_per_um"),
        ("c", "aF/um", 1e18, "c_per_um"),
        ("cm", "aF/um", 1e18, "cm_per_um"),
    ]
    print(f"{'':12}" + "".join(f"{kind:>10}{'second':>10}{'ratio':>8}{'field':>10}" for kind in LAYOUTS))
    for name, unit, scale, key in rows:
        line = f"{name:4}{unit:8}"
        for kind in LAYOUTS:
            second = record[kind]["second_source"]
            reference = second["hand_r_per_um"] if name == "r" else second["openrcx"][key]
            field = "" if name == "r" else f"{record[kind]['field'][key] * scale:.4g}"
            line += f"{record[kind][key] * scale:10.4g}{reference * scale:10.4g}{second[f'ratio_{name}']:8.3f}{field:>10}"
        print(line)
    print("second source: OpenRCX for c and cm, the tech LEF's sheet resistance over the width for r; field: the 2-D field solve")
    field = record["field"]
    print("field solve over Magic and OpenRCX on the pair: " + ", ".join(f"{quantity} {field[f'ratio_{quantity}_magic']:.3f} and {field[f'ratio_{quantity}_openrcx']:.3f}" for quantity in ("c", "cm")))
    checks = record["bus"]["field_checks"]
    print(f"bus against the field solve: inner ground c {checks['c_err_af']:.2f} aF/um off ({checks['worst_c']}), "
          f"second-neighbour coupling {checks['next_err_af']:.2f} aF/um off ({checks['worst_next']})")
    print(f"worst linearity {record['linearity_err_pct']:.2f} %")
    for kind in LAYOUTS:
        print(f"{kind}: {'admitted' if record[kind]['admitted'] else 'left out: ' + record[kind]['reason']}")
    print(f"wires: wrote build/wires/met2.json, {time.monotonic() - started:.0f} s")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mextalk", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="characterise the configured cells in ngspice")
    cells.add_argument("--corner", required=True)
    cells.set_defaults(handler=_cells)
    liberty = commands.add_parser("liberty", help="write the Liberty of one corner from the cells stage")
    liberty.add_argument("--corner", required=True)
    liberty.set_defaults(handler=_liberty)
    drivers = commands.add_parser("drivers", help="fit the linear drivers of one corner to the cells stage")
    drivers.add_argument("--corner", required=True)
    drivers.set_defaults(handler=_drivers)
    receiver = commands.add_parser("receiver", help="trace each input pin of the macro to its first stage and measure it in ngspice")
    receiver.add_argument("--corner", required=True)
    receiver.add_argument("--macro", default=MACRO, help="the macro, as the kit's netlist and Liberty name it")
    receiver.set_defaults(handler=_receiver)
    handoff = commands.add_parser("handoff", help="the bus's SPEF, Verilog and each macro pin's glitch and push-out table")
    handoff.add_argument("case", help="the bus case, such as tests/cases/buses/sram_din.toml")
    handoff.add_argument("--corner", default="tt")
    handoff.set_defaults(handler=_handoff)
    mapper = commands.add_parser("map", help="map the small designs onto the Liberty of one corner with Yosys")
    mapper.add_argument("--corner", required=True)
    mapper.set_defaults(handler=_map)
    glitch = commands.add_parser("glitch", help="the glitch on a quiet victim from current tables, with the thesis's linear answer beside it")
    glitch.add_argument("--aggressor", required=True, help="the aggressor's cell, such as buf_8")
    glitch.add_argument("--victim", required=True, help="the victim's cell, such as inv_2")
    glitch.add_argument("--length", type=float, required=True, help="the pair's length in um")
    glitch.add_argument("--edge", choices=("rise", "fall"), required=True, help="the aggressor's output edge")
    glitch.add_argument("--slew", type=float, required=True, help="the aggressor's input slew in ns")
    glitch.add_argument("--holds", choices=("low", "high"), help="the victim's level; both when left out")
    glitch.add_argument("--receiver", default="inv_2", help="the receiver cell at both far ends")
    glitch.add_argument("--corner", default="tt")
    glitch.add_argument("--plot", action="store_true", help="also run ngspice on the kit's cells and plot both beside the closed form")
    glitch.set_defaults(handler=_glitch)
    report = commands.add_parser("report", help="write the reports under reports/ from the last sign-off run")
    report.add_argument("--corner", required=True)
    report.add_argument("--run", default="a local `make check`", help="the run that made the sign-off report, as the reports should name it")
    report.add_argument("--study", action="store_true", help="write reports/glitch_study.md from the last study run instead")
    report.set_defaults(handler=_report)
    study = commands.add_parser("study", help="each source shape by each holding chord on the drivers' figures, the holder ladder and the glitch list")
    study.add_argument("--corner", default="tt")
    study.set_defaults(handler=_study)
    speed = commands.add_parser("bench-speed", help="time the closed form and ngspice on the ladder bench's 20-block cases")
    speed.add_argument("--corner", default="tt")
    speed.add_argument("--repeats", type=int, default=5, help="runs per case, of which the median is taken")
    speed.set_defaults(handler=_speed)
    wires = commands.add_parser("wires", help="extract the met2 wires with Magic and OpenRCX")
    wires.set_defaults(handler=_wires)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (BenchError, HandoffError, KitError, ReceiverError, DriverError, LibertyError, DeckError, SimulationError, ReportError, WiresError, MappingError, FileNotFoundError) as error:
        print(f"mextalk {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
