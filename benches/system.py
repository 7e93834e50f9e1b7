import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from anistringdac import measure  # noqa: E402

CODES = [8, 64, 128, 192, 247]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FAILED = re.compile(r"^\s*((Error|Fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|Message: .*(failed|mismatched)|"
                    r"This VVP simulation|no such vector|Transient op", re.M)


def deck(name):
    """The deck with the benches' own includes read in, and the models and cells of this run ahead of it."""
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    return f"{title}\n{header}{_included(body)}"


def _included(text):
    def one(match):
        path = (ROOT / "benches" / match[1]).resolve()
        return _included(path.read_text()) if path.parent == ROOT / "benches" else f".include {path}"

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
        sys.exit(f"system: ngspice failed in {path.name}: {bad[:3] or done.returncode}")
    return log


def deck_param(name, param):
    """A number from a .param line of a bench deck, with its SPICE scale suffix."""
    found = re.findall(rf"(?mi)^\.param\b.*?\b{param}=([0-9.eE+-]+)(meg|[tgkmunpf])?\b", (ROOT / "benches" / name).read_text())
    if len(found) != 1:
        sys.exit(f"system: {name} sets {param} {len(found)} times, not once")
    number, suffix = found[0]
    return float(number) * SUFFIXES.get(suffix.lower(), 1.0)


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        sys.exit(f"system: the run printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cal_ctrl.vvp")

    # The supply ramp starts at time 0, so a time of the run is a time from the ramp's start.
    # Code 240 is held from there to t1, when the code sequence begins.
    code_step = deck_param("system_tran.sp", "t1")

    # TRANSIENT
    # The co-simulated logic cannot run a second analysis, so every figure comes from this one run.
    log = simulate("system_tran.sp", deck("system_tran.sp"))
    trim = int(round(value(log, "trim")))
    outs = [value(log, f"out{code}") for code in CODES]
    iq_ua = value(log, "iq_ua")
    vref_final, out_final, vtop_final = (value(log, name) for name in ("vref_final_v", "out_final_v", "vtop_final_v"))
    vref_drift, out_drift = (value(log, name) * 1e-6 for name in ("vref_drift_uv", "out_drift_uv"))
    iref_na = value(log, "iref_na")
    lsb = vtop_final / 256

    # START-UP
    # The final values are the end of the code-240 hold. Each band is narrowed by how far its signal
    # still moved over the 300 us before, so that a waveform still creeping cannot pass.
    data = np.loadtxt(folder / "startup.txt", ndmin=2)
    times, vref, out, ready = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    vref_band, out_band = vref_final / 256 - vref_drift, lsb - out_drift
    t_vref = measure.entry_time(times, vref, vref_final, vref_band, until=code_step) if vref_band > 0 else None
    t_out = measure.entry_time(times, out, out_final, out_band, until=code_step) if out_band > 0 else None
    risen = np.nonzero(ready > float(os.environ["SIGNOFF_VDD"]) / 2)[0]
    t_ready = float(times[risen[0]]) if risen.size and risen[0] > 0 else None

    # Not settled inside the hold is printed as the end of the hold, which fails the row.
    t_vref_ms = (code_step if t_vref is None else t_vref) * 1e3
    t_ready_ms = (code_step if None in (t_out, t_ready) else max(t_out, t_ready)) * 1e3

    # FUNCTION
    _, errors, _ = measure.endpoint_errors(CODES, outs, "function")
    print(f"trim = {trim}")
    print(f"iq_ua = {iq_ua:.6g}")
    print(f"vref_final_v = {vref_final:.6g}")
    print(f"out_final_v = {out_final:.6g}")
    print(f"vtop_final_v = {vtop_final:.6g}")
    print(f"iref_na = {iref_na:.6g}")
    print(f"vref_drift_uv = {vref_drift * 1e6:.6g}")
    print(f"out_drift_uv = {out_drift * 1e6:.6g}")
    print(f"t_vref_ms = {t_vref_ms:.6g}")
    print(f"t_out_ms = {(code_step if t_out is None else t_out) * 1e3:.6g}")
    print(f"t_ready_ms = {t_ready_ms:.6g}")
    print(f"func_err_lsb = {abs(measure.worst(errors)):.6g}")
    print(f"gain_err_lsb = {(outs[-1] - outs[0]) / lsb - (CODES[-1] - CODES[0]):.6g}")
    print(f"mid_err_lsb = {(outs[2] - vtop_final * 128 / 256) / lsb:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
