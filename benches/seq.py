#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq.py    sequencer bench and reset test in Icarus
# ------------------------------------------------------------------------------
# Run from the project's root. It compiles and runs in $SIGNOFF_DIR, or in
# the folder given with --work.

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import seq as counts  # noqa: E402

BENCHES = {
    "seq_tb":       ["benches/seq_tb.sv", "rtl/seq.sv", "model/sram16x16.sv"],
    "seq_reset_tb": ["benches/seq_reset_tb.sv", "rtl/seq.sv"],
}


def run(command, log):
    """Runs one tool into its log, and names the failure if it fails."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise RuntimeError(f"{command[0]} failed: {error}") from None
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}\n" + "\n".join(tail))


def simulate(name, sources, work):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise RuntimeError(f"{name}: missing {', '.join(missing)}")
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + sources, work / f"{name}.compile.log")
    log = work / f"{name}.log"
    run(["vvp", "-n", str(image)], log)
    return log


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sequencer bench and reset test in Icarus.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="folder for images and logs")
    options = parser.parse_args(arguments)
    if not options.work:
        print("no work folder: set SIGNOFF_DIR or give --work", file=sys.stderr)
        return 2
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        logs = {name: simulate(name, sources, work) for name, sources in BENCHES.items()}
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    return counts.main(["--bench", str(logs["seq_tb"]), "--reset", str(logs["seq_reset_tb"])])


if __name__ == "__main__":
    sys.exit(main())
