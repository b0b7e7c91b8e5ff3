# ------------------------------------------------------------------------------
# test_junction_models.py    well junction cards from the kit
# ------------------------------------------------------------------------------

import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("junction_models", "cells/junction_models.py")
junction_models = importlib.util.module_from_spec(spec)
spec.loader.exec_module(junction_models)

KIT = """
.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Dx a c diodeint area = {area} pj = {perim}
.model diodeint d
+ level = 3
* comment inside the card
+ cj = {sw_pw_dnw_cj*1e-12}
+ js = 1.4693e-017
+ rs = {900*1e-12}
+ n = 1.0791
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
"""


def test_the_card_keeps_all_but_rs():
    text = junction_models.card(KIT, "pw2dn")
    assert ".model patchwell_pw2dn d" in text
    assert "js = 1.4693e-017" in text and "n = 1.0791" in text and "level = 3" in text
    assert "rs" not in text.replace("p-well", "")


def test_a_missing_junction_or_rs_fails():
    with pytest.raises(ValueError):
        junction_models.card(KIT, "ps2dn")
    with pytest.raises(ValueError):
        junction_models.card(KIT.replace("+ rs = {900*1e-12}\n", ""), "pw2dn")


def test_the_tile_card_takes_magics_area_capacitance_off():
    text = junction_models.card(KIT, "pw2dn", tile=True)
    assert ".model patchwell_pw2dn_tile d" in text
    assert "+ cj = {max(sw_pw_dnw_cj*1e-12 - 1.2e-16, 0)}" in text
    assert "js = 1.4693e-017" in text and "rs" not in text.replace("p-well", "")
    plain = KIT.replace("{sw_pw_dnw_cj*1e-12}", "3.824e-16")
    assert "+ cj = {max(3.824e-16 - 1.2e-16, 0)}" in junction_models.card(plain, "pw2dn", tile=True)
    with pytest.raises(ValueError):
        junction_models.card(KIT.replace("+ cj = {sw_pw_dnw_cj*1e-12}\n", ""), "pw2dn", tile=True)
