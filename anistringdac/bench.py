import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SYSTEM = BENCHES / "system"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FAILED = re.compile(r"^\s*((Error|Fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|Message: .*(failed|mismatched)|"
                    r"This VVP simulation|no such vector|Transient op", re.M)


def deck(name):
    """The deck with the benches' own includes read in, and the models and cells of this run ahead of it."""
    title, body = (SYSTEM / name).read_text().split("\n", 1)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    return f"{title}\n{header}{_included(body)}"


def _included(text, folder=SYSTEM):
    def one(match):
        path = (folder / match[1]).resolve()
        return _included(path.read_text(), path.parent) if path.is_relative_to(BENCHES) else f".include {path}"

    # ngspice lowers the case of a path in sim_args, so the logic is named by a link in the run's folder.
    text = text.replace("$ROOT/build/cal_ctrl.vvp", "./cal_ctrl.vvp")
    return re.sub(r"(?m)^\.include (\S+)", one, text)


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if done.returncode or bad:
        sys.exit(f"{_bench()}: ngspice failed in {path.name}: {bad[:3] or done.returncode}")
    return log


def deck_param(name, param):
    """A number from a .param line of a bench deck, with its SPICE scale suffix."""
    found = re.findall(rf"(?mi)^\.param\b.*?\b{param}=([0-9.eE+-]+)(meg|[tgkmunpf])?\b", (SYSTEM / name).read_text())
    if len(found) != 1:
        sys.exit(f"{_bench()}: {name} sets {param} {len(found)} times, not once")
    number, suffix = found[0]
    return float(number) * SUFFIXES.get(suffix.lower(), 1.0)


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        sys.exit(f"{_bench()}: the run printed no {name}")
    return float(found[-1])


def _bench():
    return Path(sys.argv[0]).stem

