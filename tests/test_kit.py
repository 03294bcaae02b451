"""The kit, its corners and the configuration's cell list."""

import pytest

from mextalk import kit as kit_module
from mextalk.kit import Corner, Kit, KitError
from mextalk.liberty.lef import LefError, cell_area, cell_size


def test_corner_names_as_the_kit_spells_them():
    assert Corner("tt", "tt", 1.8, 25).kit_tag == "tt_025C_1v80"
    assert Corner("ss", "ss", 1.6, -40).kit_tag == "ss_n40C_1v60"
    assert Corner("ff", "ff", 1.95, -40).kit_tag == "ff_n40C_1v95"


def test_configured_corner_and_cells(project_root):
    tt = kit_module.corner("tt", project_root)
    assert (tt.process, tt.vdd, tt.temp) == ("tt", 1.8, 25.0)
    assert kit_module.cells(project_root) == [f"sky130_fd_sc_hd__{name}" for name in ("inv_2", "buf_8", "nand3_1", "a21oi_1", "mux2_1", "xor2_1", "nand2_1")]
    with pytest.raises(KitError, match="no corner hot"):
        kit_module.corner("hot", project_root)


def test_kit_without_its_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no sky130A kit"):
        Kit.from_environment()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.from_environment()


def test_area_from_the_lef(kit):
    assert cell_size(kit.lef, "sky130_fd_sc_hd__inv_2") == (1.38, 2.72)
    assert cell_area(kit.lef, "sky130_fd_sc_hd__buf_8") == pytest.approx(5.52 * 2.72)
    with pytest.raises(LefError, match="no MACRO sky130_fd_sc_hd__absent_1"):
        cell_area(kit.lef, "sky130_fd_sc_hd__absent_1")


def test_subcircuits_are_the_kit_text(kit):
    text = kit.subcircuits(["sky130_fd_sc_hd__inv_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y")
    assert text.rstrip().endswith(".ends")
    assert text in kit.netlist.read_text()
    with pytest.raises(KitError, match="no subcircuit sky130_fd_sc_hd__absent_1"):
        kit.subcircuits(["sky130_fd_sc_hd__absent_1"])


def test_cell_setup_takes_signoffs_files_when_it_gives_them(tmp_path, monkeypatch, kit, tt):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    setup, ports_from = kit.cell_setup(tt, ["sky130_fd_sc_hd__inv_2"])
    assert ports_from == kit.netlist and f'.lib "{kit.models}" tt' in setup and ".subckt sky130_fd_sc_hd__inv_2" in setup

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    setup, ports_from = kit.cell_setup(tt, ["sky130_fd_sc_hd__inv_2"])
    assert ports_from == tmp_path / "cells.sp"
    assert setup == f'.include "{tmp_path / "header.sp"}"\n.include "{tmp_path / "cells.sp"}"'
