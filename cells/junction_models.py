#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# junction_models.py    well junction cards without series resistance
# ------------------------------------------------------------------------------
# The kit's well diodes carry rs = 900e-12 ohm, scaled down again by the
# instance area. ngspice then resolves their current only to about 1 uA
# (a few 1e-17 V across 1e-10 ohm), which swamps the macro's hold current.
# These cards are the kit's own, read from the kit at build time, with rs
# removed and renamed so that they cannot shadow the kit's.
#
# The _tile cards serve the wells view of the drawn tile, whose wells Magic
# already loads with an area capacitance of its own (the kit's Magic tech
# file: p-well to deep n-well, deep n-well to substrate and n-well to
# substrate, each 120 aF/um2, linear). Their area capacitance is the kit's
# less Magic's, so that the drawn tile and a schematic cell carry the kit's
# zero-bias figure. At tt the kit gives 382 aF/um2 for the p-well to deep
# n-well, which leaves 262 aF/um2 here. The kit's 77 aF/um2 (substrate to deep
# n-well) and 90 aF/um2 (n-well to substrate) are below Magic's, so those
# cards have none: the deep n-well only loads VDD, and the WWLB n-well of the
# drawn tile carries 0.08 fF a cell more than a schematic cell.

import argparse
import os
import re
from pathlib import Path

KIT_FILE = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
JUNCTIONS = {
    "pw2dn": "p-well to deep n-well",
    "ps2dn": "substrate to deep n-well",
    "pd2nw": "p+ or p-well to n-well",
}
MAGIC_AREA_F_PER_UM2 = 120e-18


def card(text, junction, tile=False):
    """The .model card inside the kit's parasitic diode subcircuit, renamed, without rs (and, for the tile, less Magic's cj)."""
    body = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__model__parasitic__diode_{junction}\s.*?^\.ends", text)
    if not body:
        raise ValueError(f"the kit has no parasitic diode {junction}")
    model = re.search(r"(?ms)^\.model\s+\S+\s+d\s*\n(.*?)(?=^\.ends)", body.group(0))
    if not model:
        raise ValueError(f"the kit's diode {junction} has no .model card")
    lines = [line for line in model.group(1).splitlines() if line.startswith("+")]
    kept = [line for line in lines if not re.match(r"\+\s*rs\s*=", line)]
    if len(kept) != len(lines) - 1:
        raise ValueError(f"the kit's diode {junction} has no single rs line to remove")
    name, about = f"patchwell_{junction}", JUNCTIONS[junction]
    if tile:
        area = [index for index, line in enumerate(kept) if re.match(r"\+\s*cj\s*=", line)]
        if len(area) != 1:
            raise ValueError(f"the kit's diode {junction} has no single cj line")
        value = kept[area[0]].split("=", 1)[1].strip()
        if value.startswith("{") and value.endswith("}"):
            value = value[1:-1]
        kept[area[0]] = f"+ cj = {{max({value} - {MAGIC_AREA_F_PER_UM2:g}, 0)}}"
        name, about = f"{name}_tile", f"{about}, less Magic's area capacitance"
    return "\n".join([f"* {about}", f".model {name} d", *kept])


def main():
    parser = argparse.ArgumentParser(description="Type out the project's well junction cards from the kit's.")
    parser.add_argument("--out", default="build/models/junctions.spice")
    options = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("junction_models: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"], KIT_FILE)
    text = kit.read_text()
    cards = [card(text, junction, tile) for tile in (False, True) for junction in JUNCTIONS]
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* junctions.spice, typed out by cells/{Path(__file__).name} from the kit's {KIT_FILE}\n"
                   + "\n\n".join(cards) + "\n")


if __name__ == "__main__":
    main()
