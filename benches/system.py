import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from anistringdac import measure  # noqa: E402
from anistringdac.bench import ROOT, deck, deck_param, simulate, value  # noqa: E402

CODES = [8, 64, 128, 192, 247]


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
