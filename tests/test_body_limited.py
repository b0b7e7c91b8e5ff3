# ------------------------------------------------------------------------------
# test_body_limited.py    cells typed out with limited body bias
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("body_limited", "benches/body_limited.py")
body_limited = importlib.util.module_from_spec(spec)
spec.loader.exec_module(body_limited)

CASE = """* test cell
.subckt pair A B WELL NWELL VDD VSS
XN1 A B VSS WELL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ comment
XN2 B A VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1 A B VDD NWELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends pair
"""


def typed(text=CASE, name="pair"):
    return body_limited.type_out([("case.sp", text, name)]).splitlines()


def test_off_rail_bodies_move_to_limited_nodes():
    lines = typed()
    assert "XN1 A B VSS WELL_limited_n sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58" in lines
    assert "XP1 A B VDD NWELL_limited_p sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58" in lines
    assert "XN2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" in lines
    assert "XR1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=10" in lines
    assert ".subckt pair_body_limited A B WELL NWELL VDD VSS" in lines


def test_limits_have_the_right_sign_and_rail():
    lines = typed()
    assert "Blimit_WELL_n WELL_limited_n VSS V = min(V(WELL) - V(VSS), 0.3)" in lines
    assert "Blimit_NWELL_p NWELL_limited_p VDD V = max(V(NWELL) - V(VDD), -0.1)" in lines


def test_each_well_gets_one_source():
    text = CASE.replace("XN2 B A VSS VSS ", "XN2 B A VSS WELL ")
    lines = typed(text)
    assert sum(line.startswith("Blimit_WELL_n ") for line in lines) == 1
    assert sum("WELL_limited_n sky130" in line for line in lines) == 2


def test_the_committed_copy_limits_every_cell_body():
    text = Path("benches/body_limited.sp").read_text()
    for name in ("cell10t", "write_driver", "sense_amp"):
        assert f".subckt {name}_body_limited " in text
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "fet_" in words[5]:
            rail = "VSS" if "nfet" in words[5] else "VDD"
            assert words[4] == rail or words[4].endswith("_limited_" + words[5].split("__")[1][0]), line


def test_missing_subcircuit_fails():
    with pytest.raises(body_limited.NetlistError):
        typed(name="other")


def test_unclosed_subcircuit_fails():
    with pytest.raises(body_limited.NetlistError):
        typed(CASE.replace(".ends pair\n", ""))


def test_cell_without_forward_body_fails():
    text = CASE.replace(" WELL sky130", " VSS sky130").replace(" NWELL sky130", " VDD sky130")
    with pytest.raises(body_limited.NetlistError):
        typed(text)


def test_cell_without_rails_fails():
    with pytest.raises(body_limited.NetlistError):
        typed(CASE.replace("NWELL VDD VSS", "NWELL VCC GND"))
