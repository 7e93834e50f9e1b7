import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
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
    pd_rise, pd_fall, wake_step = (deck_param("system_tran.sp", name) for name in ("tpd", "twake", "t6"))

    # TRANSIENT
    # The co-simulated logic cannot run a second analysis, so every figure comes from this one run.
    log = simulate("system_tran.sp", deck("system_tran.sp"))
    trim = int(round(value(log, "trim")))
    outs = [value(log, f"out{code}") for code in CODES]
    iq_ua = value(log, "iq_ua")
    vref_final, out_final, vtop_final = (value(log, name) for name in ("vref_final_v", "out_final_v", "vtop_final_v"))
    vref_drift, out_drift = (value(log, name) * 1e-6 for name in ("vref_drift_uv", "out_drift_uv"))
    trim_pre = int(round(value(log, "trim_pre")))
    wake_final, wake_early = value(log, "wake247_final"), value(log, "wake247_early")
    wake_outs = {8: value(log, "wake8"), 128: value(log, "wake128"), 247: wake_final}
    lsb = vtop_final / 256

    # START-UP
    # The final values are the end of the code-240 hold. Each band is narrowed by how far its signal
    # still moved over the 300 us before, so that a waveform still creeping cannot pass.
    data = np.loadtxt(folder / "startup.txt", ndmin=2)
    times, vref, out, ready = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    vref_band, out_band = vref_final / 256 - vref_drift, lsb - out_drift
    t_vref = measure.entry_time(times, vref, vref_final, vref_band, until=code_step) if vref_band > 0 else None
    t_out = measure.entry_time(times, out, out_final, out_band, until=code_step) if out_band > 0 else None
    high = ready > float(os.environ["SIGNOFF_VDD"]) / 2
    risen = np.nonzero(high)[0]
    t_ready = float(times[risen[0]]) if risen.size and risen[0] > 0 else None

    # POWER-DOWN AND WAKE
    # READY must fall with PD and rise again after the wake, once OUT is back within 1 LSB of the
    # code-247 value that it holds until t6, with the band narrowed by its drift as above.
    dropped = np.nonzero((times > pd_rise) & ~high)[0]
    t_drop = float(times[dropped[0]]) - pd_rise if dropped.size else None
    after = times >= pd_fall
    rewoken = np.nonzero(after & high)[0]
    t_ready_wake = float(times[rewoken[0]]) if rewoken.size else None
    wake_band = lsb - abs(wake_final - wake_early)
    t_out_wake = None
    if wake_band > 0:
        t_out_wake = measure.entry_time(times[after], out[after], wake_final, wake_band, until=wake_step)
    t_wake = wake_step if None in (t_out_wake, t_ready_wake) else max(t_out_wake, t_ready_wake)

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
    print(f"vref_drift_uv = {vref_drift * 1e6:.6g}")
    print(f"out_drift_uv = {out_drift * 1e6:.6g}")
    print(f"t_vref_ms = {t_vref_ms:.6g}")
    print(f"t_out_ms = {(code_step if t_out is None else t_out) * 1e3:.6g}")
    print(f"t_ready_ms = {t_ready_ms:.6g}")
    print(f"func_err_lsb = {abs(measure.worst(errors)):.6g}")
    print(f"gain_err_lsb = {(outs[-1] - outs[0]) / lsb - (CODES[-1] - CODES[0]):.6g}")
    print(f"mid_err_lsb = {(outs[2] - vtop_final * 128 / 256) / lsb:.6g}")
    print(f"ipd_na = {value(log, 'ipd_na'):.6g}")
    print(f"ipd_ip_na = {value(log, 'ipd_ip_na'):.6g}")
    print(f"out_pd_uv = {value(log, 'out_pd_uv'):.6g}")
    # A READY that never fell is printed as the whole power-down, which fails the row.
    print(f"t_ready_drop_us = {((pd_fall - pd_rise) if t_drop is None else t_drop) * 1e6:.6g}")
    print(f"t_wake_ms = {(t_wake - pd_fall) * 1e3:.6g}")
    print(f"trim_pre = {trim_pre}")
    print(f"trim_change = {abs(trim - trim_pre)}")
    print(f"wake_shift_lsb = {max(abs(wake_outs[code] - outs[CODES.index(code)]) for code in wake_outs) / lsb:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
