# ------------------------------------------------------------------------------
# ngspice.py    batch ngspice runs for the sizing sweeps
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname", re.M)


def model_line(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's model library can't be found")
    library = Path(root, KIT_LIBRARY)
    if not library.exists():
        raise FileNotFoundError(f"no model library at {library}")
    return f".lib {library} {corner}"


def run(deck, folder, name):
    """Run one deck in its folder and return the log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {path}: {where}")
    return log
