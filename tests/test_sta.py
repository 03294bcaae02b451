"""OpenSTA's arrival over a netlist of our cells, against the Liberty's tables looked up by hand."""

import re
import shutil

import pytest

from mextalk.liberty.reader import KitLiberty
from mextalk.paths.sta import Case, NoPath, StaError, arrival, object_name, read_output, write_sdc
from tests.conftest import CASES, ROOT

LIBRARY = ROOT / "lib" / "mextalk_tt.lib"
CHAIN = CASES / "paths" / "chain2.v"
INVERTER = "sky130_fd_sc_hd__inv_2"
BUFFER = "sky130_fd_sc_hd__buf_8"

# The cell, the net it drives and the pin that net drives, input to output
STAGES = [(INVERTER, "n1", (BUFFER, "A")), (BUFFER, "y", None)]

# Chosen to fall between index points on both axes of every lookup below
SLEW_S = 0.1e-9
LOADS_F = {"n1": 5e-15, "y": 8e-15}

TOLERANCE = 0.01
OTHER = {"rise": "fall", "fall": "rise"}


@pytest.fixture
def sta():
    path = shutil.which("sta")
    if path is None:
        pytest.fail("sta is not on PATH; this test needs it")
    return path


def chain_case(input_edge: str, output_edge: str, **settings) -> Case:
    return Case("a", input_edge, "y", output_edge, SLEW_S, **{"loads_f": LOADS_F, **settings})


def lookup(arc, table: str, slew: float, load: float) -> float:
    """Bilinear interpolation in one table, slew along index_1 and load along index_2."""
    rows = [k for k in range(len(arc.index_1) - 1) if arc.index_1[k] < slew < arc.index_1[k + 1]]
    columns = [k for k in range(len(arc.index_2) - 1) if arc.index_2[k] < load < arc.index_2[k + 1]]
    assert rows and columns, f"{table} at slew {slew}, load {load} is not strictly inside the grid"
    i, j = rows[0], columns[0]
    x = (slew - arc.index_1[i]) / (arc.index_1[i + 1] - arc.index_1[i])
    y = (load - arc.index_2[j]) / (arc.index_2[j + 1] - arc.index_2[j])
    values = arc.tables[table]
    return ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
            + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])


def hand_arrival(input_edge: str) -> tuple[float, str]:
    """The chain's arrival in seconds and the output edge, stage by stage from our Liberty."""
    liberty = KitLiberty(LIBRARY)
    time_scale = liberty.header.time_scale
    capacitance_scale = liberty.header.capacitance_scale
    slew = SLEW_S / time_scale
    edge = input_edge
    total = 0.0
    for name, net, receiver in STAGES:
        (arc,) = liberty.cell(name).arcs
        assert arc.timing_sense in ("positive_unate", "negative_unate")
        if arc.timing_sense == "negative_unate":
            edge = OTHER[edge]

        # The receiving pin moves with this stage's output, so it loads with that edge's capacitance
        load = LOADS_F[net] / capacitance_scale
        if receiver is not None:
            cell, pin = receiver
            load += liberty.cell(cell).inputs[pin][f"{edge}_capacitance"]

        total += lookup(arc, f"cell_{edge}", slew, load)
        slew = lookup(arc, f"{edge}_transition", slew, load)
    return total * time_scale, edge


def first_table(text: str, cell: str, table: str) -> tuple[str, list[float], list[float]]:
    """The template, index_1 and first row of values of a cell's table, read from the Liberty's text."""
    start = text.index(f'cell ("{cell}")')
    group = re.compile(table + r" \((\w+)\) \{\s*index_1 \(\"([^\"]*)\"\);.*?values \(\"([^\"]*)\"", re.DOTALL)
    match = group.search(text, start)
    numbers = [[float(word) for word in part.split(",")] for part in (match.group(2), match.group(3))]
    return match.group(1), *numbers


def test_the_reader_takes_index_1_as_the_input_slew():
    text = LIBRARY.read_text()
    liberty = KitLiberty(LIBRARY)
    for name, _, _ in STAGES:
        (arc,) = liberty.cell(name).arcs
        for table in ("cell_fall", "rise_transition"):
            template, index_1, first_row = first_table(text, name, table)
            assert re.search(r"lu_table_template \(" + template + r"\) \{\s*variable_1 : input_net_transition;", text)
            assert arc.index_1 == pytest.approx(index_1, rel=1e-9)
            assert arc.tables[table][0] == pytest.approx(first_row, rel=1e-9)
    pin = liberty.cell(BUFFER).inputs["A"]
    group = text[text.index(f'cell ("{BUFFER}")'):]
    group = group[group.index('pin ("A")'):]
    for edge in ("rise", "fall"):
        written = float(re.search(edge + r"_capacitance : ([0-9.eE+-]+);", group).group(1))
        assert pin[f"{edge}_capacitance"] == pytest.approx(written, rel=1e-9)


def test_opensta_sums_the_tables_as_we_do(sta, tmp_path):
    figures = {}
    for input_edge in ("rise", "fall"):
        hand, output_edge = hand_arrival(input_edge)
        found = arrival(LIBRARY, CHAIN, "chain2", chain_case(input_edge, output_edge), tmp_path / input_edge)
        assert found.seconds == pytest.approx(hand, rel=TOLERANCE), f"a {input_edge}: OpenSTA {found.seconds} s, by hand {hand} s"
        assert found.pins == ("a", "stage1/A", "stage1/Y", "stage2/A", "stage2/X", "y")
        figures[input_edge] = hand

    # The two edges must be told apart, or a swapped rise and fall would pass
    assert abs(figures["rise"] - figures["fall"]) > TOLERANCE * max(figures.values())


def test_bus_bits_and_escaped_nets_time_as_plain_names(sta, tmp_path):
    netlist = tmp_path / "chain2_bus.v"
    netlist.write_text(
        "module chain2_bus (a, y);\n"
        "  input [1:0] a;\n"
        "  output [1:0] y;\n"
        "  wire \\n[0] ;\n"
        "  sky130_fd_sc_hd__inv_2 stage1 (.A(a[0]), .Y(\\n[0] ));\n"
        "  sky130_fd_sc_hd__buf_8 stage2 (.A(\\n[0] ), .X(y[0]));\n"
        "  sky130_fd_sc_hd__inv_2 spare (.A(a[1]), .Y(y[1]));\n"
        "endmodule\n"
    )
    case = Case("a[0]", "rise", "y[0]", "fall", SLEW_S, held={"a[1]": 0},
                loads_f={"\\n[0]": LOADS_F["n1"], "y[0]": LOADS_F["y"]})
    sdc = write_sdc(case)
    assert "set_case_analysis 0 [get_ports {a[1]}]" in sdc
    assert "[get_nets {n[0]}]" in sdc

    plain = arrival(LIBRARY, CHAIN, "chain2", chain_case("rise", "fall"), tmp_path / "plain")
    assert arrival(LIBRARY, netlist, "chain2_bus", case, tmp_path / "bus").seconds == pytest.approx(plain.seconds, rel=1e-6)


def test_an_edge_the_chain_cannot_make_is_no_path(sta, tmp_path):
    with pytest.raises(NoPath):
        arrival(LIBRARY, CHAIN, "chain2", chain_case("rise", "rise"), tmp_path)


def test_a_held_input_has_no_path(sta, tmp_path):
    with pytest.raises(NoPath):
        arrival(LIBRARY, CHAIN, "chain2", chain_case("rise", "fall", held={"a": 1}), tmp_path)


def test_a_net_not_in_the_netlist_fails(sta, tmp_path):
    case = chain_case("rise", "fall", loads_f={"absent": 1e-15})
    with pytest.raises(StaError, match="(?i)warning|error") as raised:
        arrival(LIBRARY, CHAIN, "chain2", case, tmp_path)
    assert not isinstance(raised.value, NoPath)


def test_a_liberty_in_other_units_fails(sta, tmp_path):
    liberty = tmp_path / "picoseconds.lib"
    liberty.write_text(LIBRARY.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    with pytest.raises(StaError, match="does not match library scale"):
        arrival(liberty, CHAIN, "chain2", chain_case("rise", "fall"), tmp_path / "run")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="missing Liberty"):
        arrival(tmp_path / "absent.lib", CHAIN, "chain2", chain_case("rise", "fall"), tmp_path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StaError, match="missing netlist"):
        arrival(LIBRARY, tmp_path / "absent.v", "chain2", chain_case("rise", "fall"), tmp_path)


def test_a_missing_top_fails(sta, tmp_path):
    with pytest.raises(StaError, match="exited with status"):
        arrival(LIBRARY, CHAIN, "absent", chain_case("rise", "fall"), tmp_path)


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        arrival(LIBRARY, CHAIN, "chain2", chain_case("rise", "fall"), tmp_path / "run")


def test_a_hung_sta_fails(sta, tmp_path):
    with pytest.raises(StaError, match="did not finish"):
        arrival(LIBRARY, CHAIN, "chain2", chain_case("rise", "fall"), tmp_path, timeout_s=0.001)


def test_the_output_is_read_strictly():
    found = read_output("arrival 0.146925892 ns\nthrough a\nthrough stage1/A\nthrough stage1/Y\nthrough y\n")
    assert found.seconds == pytest.approx(0.146925892e-9, rel=1e-12)
    assert found.pins == ("a", "stage1/A", "stage1/Y", "y")
    with pytest.raises(NoPath):
        read_output("no path\n")
    assert issubclass(NoPath, StaError)
    for text in ("", "\n", "arrival abc", "arrival abc ns", "arrival 0.1", "arrival 0.1 furlongs",
                 "arrival nan ns", "arrival 0.1 ns\narrival 0.2 ns", "arrival 0.1 ns\nno path",
                 "Warning 366: port 'b' not found.\narrival 0.1 ns", "arrival 0.1 ns\nError: cannot read file",
                 "linked\narrival 0.1 ns", "arrival 0.1 ns\nthrough y", "arrival 0.1 ns\nthrough a b\nthrough y"):
        with pytest.raises(StaError) as raised:
            read_output(text)
        assert not isinstance(raised.value, NoPath), text


def test_names_that_sdc_cannot_hold_fail():
    assert object_name("\\a[0] ") == "a[0]"
    assert object_name("a[0]") == "a[0]"
    for name in ("", "a{0}", "a*", "a b", "a\\[0\\]"):
        with pytest.raises(StaError):
            object_name(name)
    with pytest.raises(StaError):
        Case("a", "rising", "y", "fall", SLEW_S)
    with pytest.raises(StaError):
        Case("a", "rise", "y", "fall", 0.0)
    with pytest.raises(StaError):
        Case("a", "rise", "y", "fall", SLEW_S, held={"b": 2})
