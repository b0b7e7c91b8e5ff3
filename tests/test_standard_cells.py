# ------------------------------------------------------------------------------
# test_standard_cells.py    kit standard cells with junction areas
# ------------------------------------------------------------------------------

import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("standard_cells", "benches/standard_cells.py")
standard_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standard_cells)

KIT = """
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_sizes_in_microns_with_their_junctions():
    text = standard_cells.subcircuit(KIT, "sky130_fd_sc_hd__buf_1")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt sky130_fd_sc_hd__buf_1 ") and lines[-1] == ".ends"
    assert lines[1] == ("X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15"
                        " as=0.1508 ad=0.1508 ps=1.62 pd=1.62")
    assert "w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" in lines[2]
    assert "buf_2" not in text


def test_lengths_and_their_units():
    assert standard_cells.microns("150000u") == pytest.approx(0.15)
    assert standard_cells.microns("1e+06u") == pytest.approx(1.0)
    assert standard_cells.microns("0.42") == pytest.approx(0.42)
    with pytest.raises(ValueError):
        standard_cells.microns("0.42x")


def test_a_missing_cell_or_a_garbled_device_fails():
    with pytest.raises(ValueError):
        standard_cells.subcircuit(KIT, "sky130_fd_sc_hd__buf_4")
    with pytest.raises(ValueError):
        standard_cells.subcircuit(KIT.replace("w=1e+06u l=150000u", "w=1e+06u"), "sky130_fd_sc_hd__buf_1")
    with pytest.raises(ValueError):
        standard_cells.subcircuit(KIT.replace("w=520000u", "w=520000u m=2"), "sky130_fd_sc_hd__buf_1")


def test_the_kit_file_itself(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    out = tmp_path / "cells.spice"
    standard_cells.main(["--kit", str(kit), "--out", str(out)])
    assert out.read_text().count(".subckt") == len(standard_cells.CELLS)
    assert "sky130_fd_sc_hd__inv_1" in out.read_text()
    kit.write_text(KIT.replace("inv_1", "inv_9"))
    with pytest.raises(ValueError):
        standard_cells.main(["--kit", str(kit), "--out", str(out)])
