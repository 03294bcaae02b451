"""The field solve of the met2 cross-section."""

import math
from dataclasses import replace

import numpy as np
import pytest

from mextalk.wires import SPACING_UM, WIDTH_UM, WiresError
from mextalk.wires.field import (EPS0_F_PER_UM, Conductor, FieldError, Grid, Slab, Stack, check_maxwell, couplings,
                                 cross_section, ground_c, maxwell, read_stack)
from mextalk.wires.magic_tech import read_heights
from tests.conftest import CASES

STACK = CASES / "wires" / "met2_stack.toml"
TECH = "libs.tech/magic/sky130A.tech"
NAMES = ("w0", "w1", "w2")


@pytest.fixture(scope="module")
def heights(kit):
    return read_heights(kit.root / TECH)


@pytest.fixture(scope="module")
def stack(heights):
    return read_stack(STACK, heights)


def plate(height_um: float, width_um: float = 100.0) -> list[Conductor]:
    return [Conductor("plate", -width_um / 2, width_um / 2, height_um, height_um + 0.1)]


# hand cases

def test_a_wide_plate_over_ground_against_eps_w_over_h():
    # W/h = 1000: the thin-plate fringe (2h/piW)(1 + ln(piW/h)) adds 0.58 %
    one = Stack("hand", (Slab("oxide", 3.9, 0.0, math.inf),))
    solved = maxwell(plate(0.1), one).matrix[0, 0]
    hand = 3.9 * EPS0_F_PER_UM * 100.0 / 0.1
    assert 0 < solved / hand - 1 < 0.02, f"plate {solved:.5g} F/um against eps W/h {hand:.5g}"


def test_two_slabs_in_series_under_a_wide_plate():
    # 0.03 um at 7.5 under 0.07 um at 3.9; swapping the heights would read 29 % high
    two = Stack("hand", (Slab("lower", 7.5, 0.0, 0.03), Slab("upper", 3.9, 0.03, math.inf)))
    solved = maxwell(plate(0.1), two).matrix[0, 0]
    series = EPS0_F_PER_UM * 100.0 / (0.03 / 7.5 + 0.07 / 3.9)
    assert 0 < solved / series - 1 < 0.02, f"plate {solved:.5g} F/um against the series formula {series:.5g}"


# the matrix checks

MATRIX = np.array([[10.0, -4.0, -1.0], [-4.0, 12.0, -4.0], [-1.0, -4.0, 10.0]])


def test_ground_c_is_the_row_sum_and_coupling_minus_the_off_diagonal():
    assert ground_c(MATRIX, NAMES) == pytest.approx([5.0, 4.0, 5.0])
    assert couplings(MATRIX, NAMES) == pytest.approx(np.array([[0, 4, 1], [4, 0, 4], [1, 4, 0]]))


@pytest.mark.parametrize("share, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_asymmetry_just_past_the_tolerance_fails(share, fails):
    matrix = MATRIX.copy()
    matrix[1, 0] = -4.0 / (1 - share)
    if fails:
        with pytest.raises(FieldError, match=r"C\[w0, w1\] = -4 and C\[w1, w0\] = -4.0000044 differ by 1.1e-06"):
            couplings(matrix, NAMES)
    else:
        assert couplings(matrix, NAMES)[0, 1] == pytest.approx(4.0 * (1 + share / 2), rel=1e-9)


def _offend(changes: dict) -> np.ndarray:
    matrix = MATRIX.copy()
    for (i, j), value in changes.items():
        matrix[i, j] = matrix[j, i] = value
    return matrix


@pytest.mark.parametrize("changes, message", [
    ({(1, 2): 0.5, (0, 1): 0.25}, r"C\[w1, w2\] = 0.5 is positive"),
    ({(1, 2): 0.25, (0, 1): 0.5}, r"C\[w0, w1\] = 0.5 is positive"),
    ({(0, 0): 4.5, (2, 2): 4.8}, r"ground c of w0 \(row sum -0.5\) is negative"),
    ({(0, 0): 4.8, (2, 2): 4.5}, r"ground c of w2 \(row sum -0.5\) is negative"),
    ({(0, 0): 3.0, (2, 2): 3.5}, r"diagonal C\[w0, w0\] = 3 is not the largest"),
    ({(0, 0): 3.5, (2, 2): 3.0}, r"diagonal C\[w2, w2\] = 3 is not the largest"),
])
def test_a_non_physical_matrix_names_its_worst_entry(changes, message):
    with pytest.raises(FieldError, match=message):
        check_maxwell(_offend(changes), NAMES)


@pytest.mark.parametrize("matrix, message", [
    (np.array([[4.0, -4.0], [-4.0, 10.0]]), r"diagonal C\[w0, w0\] = 4 is not the largest"),
    (np.array([[4.001, -4.0], [-4.0, 10.0]]), None),
    (_offend({(0, 2): 1e-9}), r"C\[w0, w2\] = 1e-09 is positive"),
    (_offend({(0, 2): 0.0}), None),
    (_offend({(0, 0): 4.999}), r"ground c of w0 \(row sum -0.001\) is negative"),
    (_offend({(0, 0): 5.0}), None),
])
def test_each_physical_limit_just_past_fails_and_at_it_passes(matrix, message):
    names = NAMES[:len(matrix)]
    if message is None:
        check_maxwell(matrix, names)
    else:
        with pytest.raises(FieldError, match=message):
            check_maxwell(matrix, names)


@pytest.mark.parametrize("worse", [(0, 1), (1, 2)])
def test_the_worst_asymmetry_is_named_in_either_place(worse):
    matrix = MATRIX.copy()
    milder = (1, 2) if worse == (0, 1) else (0, 1)
    matrix[worse[1], worse[0]] *= 1 + 5e-6
    matrix[milder[1], milder[0]] *= 1 + 2e-6
    first, second = NAMES[worse[0]], NAMES[worse[1]]
    with pytest.raises(FieldError, match=rf"C\[{first}, {second}\] .* differ by 5e-06"):
        check_maxwell(matrix, NAMES)


@pytest.mark.parametrize("matrix, message", [
    (MATRIX[:2], r"shape \(2, 3\) for 3 conductors"),
    (np.where(MATRIX == 12.0, np.nan, MATRIX), "not finite"),
])
def test_a_garbled_matrix_fails(matrix, message):
    with pytest.raises(FieldError, match=message):
        check_maxwell(matrix, NAMES)


# the readers

def test_the_kit_heights_of_the_met2_neighbourhood(heights):
    assert heights.level("allm2") == pytest.approx((2.0061, 2.3661))
    assert heights.level("allm1") == pytest.approx((1.3761, 1.7361))
    assert heights.bottom("allli") == pytest.approx(0.9361)
    assert heights.level("nwell") == heights.level("pwell") == pytest.approx((0.0, 0.2062))


def test_the_stack_runs_from_the_substrate_through_met2(stack):
    bounds = [(slab.name, slab.bottom_um, slab.top_um) for slab in stack.slabs]
    assert bounds[:4] == [("FOX", 0.0, 0.3262), ("PSG", 0.3262, 0.9361), ("LINT", 0.9361, pytest.approx(1.0111)),
                          ("NILD2", pytest.approx(1.0111), 1.3761)]
    assert [slab.name for slab in stack.slabs if slab.bottom_um <= 2.0061 < slab.top_um] == ["NILD4"]
    assert stack.slabs[-1].top_um == math.inf
    assert [(liner.name, liner.layer, liner.width_um) for liner in stack.liners] == [("NILD4_C", "allm2", 0.030)]


@pytest.mark.parametrize("old, new, message", [
    ("height allm2\t     2.0061 0.36", "height allm2\t     2.0061", "a height line of 3 words"),
    ("height allm2\t     2.0061 0.36", "height allm2\t     2.0O61 0.36", "cannot read the height line"),
    ("height allm2\t     2.0061 0.36", "height allm2\t     2.0061 -0.36", "not positive"),
    ("height allm2\t     2.0061 0.36", "height allm2,allm1 2.0061 0.36", "allm1 is given two heights"),
    ("height allm2\t     2.0061 0.36", "", "no height for allm2"),
    ("\nextract\n", "\nextracted\n", "has no extract section"),
])
def test_a_garbled_or_short_tech_file_fails(tmp_path, kit, old, new, message):
    text = (kit.root / TECH).read_text()
    assert old in text
    path = tmp_path / "sky130A.tech"
    path.write_text(text.replace(old, new))
    with pytest.raises(WiresError, match=message):
        heights = read_heights(path)
        cross_section(2, WIDTH_UM, SPACING_UM, read_stack(STACK, heights), heights)


def test_a_missing_tech_file_fails(tmp_path):
    with pytest.raises(WiresError, match="no Magic technology file"):
        read_heights(tmp_path / "sky130A.tech")


@pytest.mark.parametrize("text, message", [
    ("extract\n style nokit\n height allm2 2.0 0.36\n", "the extract section has no end"),
    ("extract\n style nokit\nend\n", "the extract section has no height lines"),
])
def test_a_short_extract_section_fails(tmp_path, text, message):
    path = tmp_path / "nokit.tech"
    path.write_text(text)
    with pytest.raises(WiresError, match=message):
        read_heights(path)


@pytest.mark.parametrize("old, new, message", [
    ('top = "allm4 bottom"', 'top = "allm9 bottom"', "no height for allm9"),
    ('top = "allm4 bottom"', 'top = "allm4 middle"', "cannot read the level 'allm4 middle'"),
    ('top = "allm4 bottom"', 'top = "allm1 bottom"', "NILD5 would end at 1.3761 um, not above its bottom at 2.7861"),
    ('top = "allm4 bottom"', 'top = "open"', "NILD5: only the last slab may be open"),
    ('top = "open"', "thickness = 9.0", "air: only the last slab is open"),
    ("thickness = 0.075", 'thickness = 0.075\ntop = "allli top"', "LINT needs exactly one of top and thickness"),
    ("permittivity = 4.05", 'permittivity = "4.05"', "NILD2.*'4.05' is not a number"),
    ("permittivity = 4.05", "permitivity = 4.05", r"unknown keys \['permitivity'\]"),
    ("permittivity = 4.05", "permittivity = = 4.05", "met2_stack.toml: "),
    ('beside = "allm2"', 'beside = "allm9"', "no height for allm9"),
    ("width = 0.030", "width = 0", "width 0 is not a positive number"),
    ("source = ", "origin = ", "no source"),
])
def test_a_garbled_stack_file_fails(tmp_path, heights, old, new, message):
    text = STACK.read_text()
    assert old in text
    path = tmp_path / STACK.name
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(WiresError, match=message):
        read_stack(path, heights)


def test_a_missing_stack_file_fails(tmp_path, heights):
    with pytest.raises(FieldError, match="no stack file"):
        read_stack(tmp_path / STACK.name, heights)


# the kit's stack

@pytest.fixture(scope="module")
def solved(stack, heights):
    return {count: cross_section(count, WIDTH_UM, SPACING_UM, stack, heights) for count in (2, 5)}


def _table(solve) -> str:
    ground = ", ".join(f"{name} {value * 1e18:.3f}" for name, value in solve.ground().items())
    coupled = ", ".join(f"{pair} {value * 1e18:.3f}" for pair, value in solve.coupling().items())
    return f"ground c (aF/um) {ground}; couplings (aF/um) {coupled}"


def test_the_pair_is_symmetric(solved):
    ground = solved[2].ground()
    assert ground["w0"] == pytest.approx(ground["w1"], rel=1e-3), _table(solved[2])


def test_the_bus_against_the_pair(solved):
    pair, bus = solved[2], solved[5]
    ground, coupling = bus.ground(), bus.coupling()
    note = f"pair: {_table(pair)}\nbus: {_table(bus)}"
    assert max(ground[wire] for wire in ("w1", "w2", "w3")) < min(pair.ground().values()), note
    adjacent = [coupling[f"w{k}:w{k + 1}"] for k in range(4)]
    second = [coupling[f"w{k}:w{k + 2}"] for k in range(3)]
    assert min(adjacent) > max(second), note
    for one, other in (("w0", "w4"), ("w1", "w3")):
        assert ground[one] == pytest.approx(ground[other], rel=1e-3), note
    for one, other in (("w0:w1", "w3:w4"), ("w1:w2", "w2:w3"), ("w0:w2", "w2:w4")):
        assert coupling[one] == pytest.approx(coupling[other], rel=1e-3), note


def test_doubling_the_domain_moves_the_inner_wire_little(solved, stack, heights):
    grid = Grid()
    wider = cross_section(5, WIDTH_UM, SPACING_UM, stack, heights, grid=replace(grid, side_um=2 * grid.side_um, top_um=2 * grid.top_um))
    moves = {"c w2": wider.ground()["w2"] - solved[5].ground()["w2"],
             "cm w0:w2": wider.coupling()["w0:w2"] - solved[5].coupling()["w0:w2"]}
    assert all(abs(move) < 0.02e-18 for move in moves.values()), {key: f"{move * 1e18:+.4f} aF/um" for key, move in moves.items()}
