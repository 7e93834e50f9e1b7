import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from anistringdac import measure  # noqa: E402
from anistringdac.bench import deck_param  # noqa: E402

# CI runs with an empty HOME, where matplotlib cannot keep its cache.
os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="matplotlib-"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "fs_hot": "tab:orange", "sf_cold": "tab:purple"}
SUPPLIES = {"1.62": ":", "1.8": "-", "1.98": "--"}
LOOP_CODES = [8, 128, 247]


class Missing(measure.BadInput):
    pass


def shown(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def netlist(build):
    """How the run simulated the analog blocks: which from their extraction, which from their schematic."""
    folder = Path(build) / "netlists"
    blocks = ("vref_5t", "bias_gen", "refbuf", "dac_core", "outbuf", "digitizer")
    extracted = [block for block in blocks if (folder / f"{block}.spice").is_file()]
    schematic = [block for block in blocks if (folder / f"{block}.schematic.spice").is_file()]
    if len(extracted) + len(schematic) != len(blocks):
        raise Missing(f"{folder}: holds no netlist of {', '.join(sorted(set(blocks) - set(extracted) - set(schematic)))}")
    if not schematic:
        return "every block extracted"
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, {', '.join(schematic)} schematic"


def run_folder(build, bench, name):
    folder = Path(build) / "spec" / bench / name
    if not folder.is_dir():
        raise Missing(f"{folder}: no such run folder")
    return folder


def finish(figure, name, build, footer):
    figure.text(0.99, 0.01, footer or f"run folder {shown(build)}", ha="right", va="bottom", fontsize=7, color="grey")
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}")


# INL OVER THE MISMATCH RUNS
def inl(build, footer):
    runs = sorted((Path(build) / "spec" / "inl").glob("*_sample_*"))
    if not runs:
        raise Missing(f"{Path(build) / 'spec' / 'inl'}: no mismatch runs")
    figure, axes = plt.subplots(figsize=(8, 5))
    counts = dict.fromkeys(CORNERS, 0)
    worst = (0.0, "")
    for folder in runs:
        corner = re.sub(r"_sample_\d+$", "", folder.name)
        if corner not in COLOURS:
            raise measure.BadInput(f"{folder}: corner {corner} has no colour")
        codes, (volts,) = measure.read_columns(folder / "inl.txt")
        codes, errors, _ = measure.endpoint_inl(codes, volts)
        label = corner if counts[corner] == 0 else None
        axes.plot(codes, errors, color=COLOURS[corner], linewidth=0.6, alpha=0.7, label=label)
        counts[corner] += 1
        peak = float(np.max(np.abs(errors)))
        if peak > worst[0]:
            worst = (peak, folder.name.replace("_sample_", " sample "))

    axes.axhline(0.5, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(8, 247)
    axes.set_ylim(-0.6, 0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("endpoint INL (LSB)")
    axes.grid(alpha=0.3)
    axes.legend(title="corner", loc="lower right", fontsize=8)
    runs_text = ", ".join(f"{count} at {corner}" for corner, count in counts.items() if count)
    axes.set_title(f"Endpoint INL, codes 8 to 247, inl bench, {netlist(build)}\n"
                   f"{runs_text}; worst {worst[0]:.3f} LSB at {worst[1]}; limit 0.5 LSB", fontsize=10)
    figure.tight_layout()
    finish(figure, "inl.png", build, footer)


# START-UP, POWER-DOWN AND WAKE AT TT
def startup(build, footer):
    folder = run_folder(build, "system", "tt")
    data = measure.read_table(folder / "startup.txt", 5)
    ms = data[:, 0] * 1e3
    t_ready = measure.read_figure(folder / "command.log", "t_ready_ms")
    t_vref = measure.read_figure(folder / "command.log", "t_vref_ms")
    t_wake = measure.read_figure(folder / "command.log", "t_wake_ms")
    pd_rise, pd_fall = (deck_param("system_tran.sp", name) * 1e3 for name in ("tpd", "twake"))

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(ms, data[:, 4], color="black", linewidth=1, label="VDD")
    axes.plot(ms, data[:, 3], color="tab:purple", linewidth=1, label="READY")
    axes.plot(ms, data[:, 2], color="tab:blue", linewidth=1, label="OUT")
    axes.plot(ms, data[:, 1], color="tab:red", linewidth=1, label="VREF")
    axes.axvline(t_ready, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"ready, OUT within 1 LSB: {t_ready:.3f} ms", (t_ready, 1.3), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.axvline(t_vref, color="grey", linestyle=":", linewidth=0.8)
    axes.annotate(f"VREF within 1/256: {t_vref:.3f} ms", (t_vref, 1.1), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.axvspan(pd_rise, pd_fall, color="grey", alpha=0.15, linewidth=0)
    axes.annotate("PD", (pd_rise, 1.5), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.axvline(pd_fall + t_wake, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"wake: {t_wake:.3f} ms", (pd_fall + t_wake, 1.3), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.set_xlim(0, ms[-1])
    axes.set_ylim(-0.05, 2.1)
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8, ncol=4)
    axes.set_title(f"Whole circuit at tt: start-up at code 240, codes 8 to 247 from 2.2 ms, PD from 2.4 to 2.7 ms,\n"
                   f"wake at code 247, then 8 and 128 from 4.0 ms; "
                   f"system bench, {netlist(build)}", fontsize=10)
    figure.tight_layout()
    finish(figure, "startup.png", build, footer)


# FULL SCALE AGAINST TEMPERATURE
def full_scale(build, footer):
    figure, grid = plt.subplots(2, 3, figsize=(10, 5), sharex=True)
    grid.flat[-1].set_visible(False)
    for corner, axes in zip(CORNERS, grid.flat):
        folders = {supply: Path(build) / "spec" / "tc" / f"{corner}_vdd_{supply}" for supply in SUPPLIES}
        if corner != "tt" and not any(folder.is_dir() for folder in folders.values()):
            axes.set_visible(False)
            continue
        for supply, folder in folders.items():
            temps, (volts,) = measure.read_columns(run_folder(build, "tc", folder.name) / "tc.txt")
            tc = measure.box_tc_ppm(temps, volts)
            axes.plot(temps, volts * 1e3, color=COLOURS[corner], linestyle=SUPPLIES[supply],
                      label=f"{supply} V, {tc:.0f} ppm/C")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        axes.tick_params(labelsize=8)
    for axes in grid[1]:
        axes.set_xlabel("temperature (C)", fontsize=9)
    for axes in grid[:, 0]:
        axes.set_ylabel("OUT at code 255 (mV)", fontsize=9)
    figure.suptitle(f"Full scale against temperature, untrimmed, tc bench, {netlist(build)}\n"
                    "box-method coefficient in each legend; limit 250 ppm/C, project row 200 ppm/C", fontsize=10)
    figure.tight_layout()
    finish(figure, "full_scale_tc.png", build, footer)


# OUTPUT BUFFER LOOP GAIN
def loop_gain(build, footer):
    folder = run_folder(build, "loop_out", "tt")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for code, colour in zip(LOOP_CODES, ["tab:green", "tab:blue", "tab:red"]):
        freq, (db, degrees) = measure.read_columns(folder / f"loop_out_{code}.txt", pairs=2)
        margin = measure.read_figure(folder / "run.log", f"pm{code}_deg")
        label = f"code {code}, {margin:.1f} deg"
        gain.semilogx(freq, db, color=colour, linewidth=1, label=label)
        phase.semilogx(freq, degrees, color=colour, linewidth=1)

    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.grid(alpha=0.3, which="both")
    gain.legend(title="phase margin", fontsize=8)
    phase.axhline(-125, color="black", linestyle="--", linewidth=0.6)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    gain.set_title(f"Output buffer loop gain into 10 pF at tt, loop_out bench, {netlist(build)}\n"
                   "dashed phase line: the 55 deg margin limit", fontsize=10)
    figure.tight_layout()
    finish(figure, "loop_out.png", build, footer)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots into doc/plots from a signoff build folder.")
    parser.add_argument("build", nargs="?", default="build/signoff/anistringdac")
    parser.add_argument("--startup", help="build folder of the system run, if not the first")
    parser.add_argument("--loop", help="build folder of the loop_out run, if not the first")
    parser.add_argument("--label", help="names the run in each plot's footer in place of its folder")
    args = parser.parse_args(argv)

    try:
        inl(args.build, args.label)
        startup(args.startup or args.build, args.label)
        full_scale(args.build, args.label)
        loop_gain(args.loop or args.build, args.label)
    except measure.BadInput as error:
        sys.exit(f"plots: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
