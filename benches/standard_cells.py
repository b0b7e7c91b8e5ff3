#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# standard_cells.py    kit standard cells with junction areas
# ------------------------------------------------------------------------------
# The kit's transistor-level standard cells give W and L alone, and ngspice
# takes a missing junction area as zero. Each device gets the diffusion of
# the kit's xschem symbols on both sides (0.29 um beside the gate), which
# over-counts a diffusion that two devices share in the drawn cell.

import argparse
import os
import re
from pathlib import Path

KIT_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS    = ["sky130_fd_sc_hd__inv_1"]
BESIDE   = 0.29
SCALE    = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def microns(text):
    """A kit length such as 520000u or 1e+06u, in um."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([unm]?)", text)
    if not match:
        raise ValueError(f"can't read the length '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """One MOS line of a cell with its W and L in um and its junction areas."""
    words = line.split()
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if len(words) < 6 or "w" not in sizes or "l" not in sizes:
        raise ValueError(f"not a MOS line with w and l: '{line}'")
    width, length = microns(sizes.pop("w")), microns(sizes.pop("l"))
    if sizes or any("=" not in word for word in words[6:]):
        raise ValueError(f"unexpected parameters on '{line}'")
    area = width * BESIDE
    perimeter = 2 * (width + BESIDE)
    return (" ".join(words[:6]) + f" w={width:g} l={length:g} as={area:.4g} ad={area:.4g}"
            f" ps={perimeter:.4g} pd={perimeter:.4g}")


def subcircuit(text, name):
    """The kit's subcircuit NAME with every device given its junction areas."""
    body = re.search(rf"(?ms)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not body:
        raise ValueError(f"the kit has no cell {name}")
    lines = body.group(0).splitlines()
    devices = [device(line) for line in lines[1:-1] if line.strip() and not line.startswith("*")]
    if not devices:
        raise ValueError(f"the kit's cell {name} holds no device")
    return "\n".join([lines[0], *devices, lines[-1]])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Type out the kit's standard cells that the benches use.")
    parser.add_argument("--out", default="build/models/standard_cells.spice")
    parser.add_argument("--kit", default=None, help="the kit's spice file, by default under $PDK_ROOT")
    options = parser.parse_args(arguments)
    if not options.kit and not os.environ.get("PDK_ROOT"):
        raise SystemExit("standard_cells: PDK_ROOT is not set and no --kit is given")
    kit = Path(options.kit) if options.kit else Path(os.environ["PDK_ROOT"], KIT_FILE)
    text = kit.read_text()
    cells = [subcircuit(text, name) for name in CELLS]
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* standard_cells.spice, typed out by benches/{Path(__file__).name} from the kit's {KIT_FILE}\n\n"
                   + "\n\n".join(cells) + "\n")


if __name__ == "__main__":
    main()
