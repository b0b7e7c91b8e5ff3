#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# body_limited.py    types out cells with limited forward body bias
# ------------------------------------------------------------------------------
# python3 benches/body_limited.py [--out DIR], by default into benches/

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

sys.path.insert(0, os.path.join(ROOT, "cells"))
from gen_array import NetlistError, logical_lines  # noqa: E402

# The kit's device documentation gives the 1.8 V FETs a valid forward body
# bias of 0.3 V (NMOS) and 0.1 V (PMOS). Every body that is not on its rail
# is taken from a behavioural source that follows the well up to that limit.
NMOS_LIMIT = 0.3
PMOS_LIMIT = 0.1

CELLS = [("cells/cell10t.sp", "cell10t"),
         ("cells/write_driver.sp", "write_driver"),
         ("cells/sense_amp.sp", "sense_amp")]

SUFFIX = "_body_limited"
RULE   = "* " + "-" * 78


# ------------------------------------------------------------------------------
# Reading a cell
# ------------------------------------------------------------------------------

def read_subckt(text, name):
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise NetlistError(f"no complete .subckt {name}")


# ------------------------------------------------------------------------------
# Limiting the bodies
# ------------------------------------------------------------------------------

def flavour(words):
    """'n' or 'p' for a kit MOS instance, None for anything else."""
    if not words[0].upper().startswith("X") or len(words) < 6:
        return None
    model = words[5].lower()
    if re.match(r"sky130_fd_pr__nfet_", model):
        return "n"
    if re.match(r"sky130_fd_pr__pfet_", model):
        return "p"
    return None


def limit_bodies(name, ports, body):
    """The subcircuit renamed, each off-rail body on a limited node, and the sources that make those nodes."""
    if "VDD" not in ports or "VSS" not in ports:
        raise NetlistError(f"{name} has no VDD and VSS ports")
    sources, devices, limited = [], [], 0
    for line in body:
        words = line.split()
        kind = flavour(words)
        rail = {"n": "VSS", "p": "VDD"}.get(kind)
        if kind is None or words[4] == rail:
            devices.append(" ".join(words))
            continue
        well = words[4]
        node = f"{well}_limited_{kind}"
        if not any(source.split()[1] == node for source in sources):
            if kind == "n":
                sources.append(f"Blimit_{well}_n {node} VSS V = min(V({well}) - V(VSS), {NMOS_LIMIT})")
            else:
                sources.append(f"Blimit_{well}_p {node} VDD V = max(V({well}) - V(VDD), -{PMOS_LIMIT})")
        words[4] = node
        devices.append(" ".join(words))
        limited += 1
    if not limited:
        raise NetlistError(f"{name} has no body off its rail")
    return ([f".subckt {name}{SUFFIX} " + " ".join(ports), "", "* limited bodies"] + sources
            + ["", "* devices"] + devices + [f".ends {name}{SUFFIX}"])


def type_out(sources):
    """The whole file from (path, text, subcircuit) triples."""
    lines = [RULE,
             "* body_limited.sp    cells with limited forward body bias",
             RULE,
             "* Typed out by benches/body_limited.py from "
             + ", ".join(path for path, _, _ in sources) + "; regenerate it, never edit it.",
             f"* NMOS bodies at most {NMOS_LIMIT} V above VSS, PMOS bodies at most {PMOS_LIMIT} V below VDD.",
             ""]
    for path, text, name in sources:
        ports, body = read_subckt(text, name)
        lines += limit_bodies(name, ports, body) + [""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Types out cells with limited forward body bias.")
    parser.add_argument("--out", default=HERE, help="folder for body_limited.sp")
    options = parser.parse_args(arguments)

    sources = []
    for path, name in CELLS:
        with open(os.path.join(ROOT, path)) as handle:
            sources.append((path, handle.read(), name))
    try:
        text = type_out(sources)
    except NetlistError as error:
        print(f"body_limited.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(options.out, exist_ok=True)
    with open(os.path.join(options.out, "body_limited.sp"), "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
