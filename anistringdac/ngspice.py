import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


def run(deck, folder=None, timeout=600):
    """Run one batch deck in its own folder and return the log. Any ngspice error raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="anistringdac-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed in {folder}: {bad[:2] or done.returncode}")
    return log, folder
