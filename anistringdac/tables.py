import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice

OUT = Path(__file__).parent / "tables"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 70)}
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 4.0
VDS = 0.6
HEADER = "# written by anistringdac/tables.py from ngspice sweeps; edit the script, not this file\n"
COLUMNS = ["device", "l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth"]


def junctions(w):
    """Drain and source areas for a single finger with 0.29 um diffusion ends."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def gmid_deck(process, temp, device, polarity, lengths):
    sign = 1 if polarity == "n" else -1
    lines = [f"* gm/ID sweep {device} {process} {temp}", f".lib {ngspice.KIT_LIB} {process}", f".temp {temp}",
             f"vg g 0 0", f"vd d 0 {sign * VDS}"]
    saves = []
    for index, length in enumerate(lengths):
        name = f"xm{index}"
        lines.append(f"{name} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
        inner = f"@m.{name}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{part}]" for part in ("id", "gm", "gds", "cgg", "vth")]
    step = 0.02
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * step}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, device):
    process, temp = CORNERS[corner]
    polarity, lengths = DEVICES[device]
    _, folder = ngspice.run(gmid_deck(process, temp, device, polarity, lengths))
    data = np.loadtxt(folder / "sweep.txt")
    rows = []
    for index, length in enumerate(lengths):
        block = data[:, 10 * index: 10 * index + 10]
        vgs = np.abs(block[:, 0])
        current, gm, gds, cgg, vth = (np.abs(block[:, column]) for column in (1, 3, 5, 7, 9))
        keep = (current > 1e-15) & (vgs > 0)
        for v, i, g, o, c, t in zip(vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep], vth[keep]):
            rows.append([device, length, round(v, 4), i / WIDTH, g / i, g / o, g / (2 * np.pi * c), t])
    return rows


# DELAY
def delay_deck(process, temp, vdd):
    """Inverter of nfet 0.42/0.15 and pfet 1.0/0.15 driving four copies, for the digitizer's chain."""
    lines = [f"* inverter delay {process} {temp} {vdd}", f".lib {ngspice.KIT_LIB} {process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vin a 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    stages = ["a", "b", "c"]
    for index, (into, out) in enumerate(zip(stages, stages[1:])):
        lines += [f"xn{index} {out} {into} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                  f"xp{index} {out} {into} vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 {junctions(1.0)}"]
    for copy in range(4):
        lines += [f"xln{copy} n{copy} c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                  f"xlp{copy} n{copy} c vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 {junctions(1.0)}"]
    half = vdd / 2
    lines += [".tran 2p 10n",
              f".meas tran tphl trig v(b) val={half} rise=1 targ v(c) val={half} fall=1",
              f".meas tran tplh trig v(b) val={half} fall=1 targ v(c) val={half} rise=1", ".end"]
    return "\n".join(lines) + "\n"


def delays():
    rows = []
    for corner, (process, temp) in CORNERS.items():
        for vdd in (1.62, 1.8, 1.98):
            log, _ = ngspice.run(delay_deck(process, temp, vdd))
            found = dict(re.findall(r"(?m)^(tphl|tplh)\s*=\s*(\S+)", log))
            rows.append([corner, vdd, float(found["tphl"]) * 1e12, float(found["tplh"]) * 1e12])
    return rows


def main():
    OUT.mkdir(exist_ok=True)
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(*job), jobs)))
    for corner in CORNERS:
        with open(OUT / f"gmid_{corner}.csv", "w", newline="") as handle:
            handle.write(HEADER)
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for device in DEVICES:
                writer.writerows([row[0], row[1], row[2], f"{row[3]:.4e}", f"{row[4]:.3f}", f"{row[5]:.1f}", f"{row[6]:.3e}", f"{row[7]:.4f}"]
                                 for row in results[corner, device])
    with open(OUT / "inverter_delay.csv", "w", newline="") as handle:
        handle.write(HEADER)
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "tphl_ps", "tplh_ps"])
        writer.writerows([row[0], row[1], f"{row[2]:.1f}", f"{row[3]:.1f}"] for row in delays())
    return 0


# LOOKUP
def load(corner):
    table = {}
    with open(OUT / f"gmid_{corner}.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            key = (row["device"], float(row["l_um"]))
            table.setdefault(key, []).append([float(row[name]) for name in COLUMNS[2:]])
    return {key: np.array(value) for key, value in table.items()}


def at_gmid(corner, device, length, gm_id):
    """Current density, intrinsic gain, fT and VGS of a device at a chosen gm/ID (from the strong-inversion side)."""
    data = load(corner)[device, length]
    data = data[np.argsort(data[:, 0])]
    data = data[np.argmax(data[:, 2]):][::-1]  # strong side only, where gm/ID falls as VGS rises
    vgs, density, ratio, gain, ft, _ = data.T
    return {"id_per_um": float(np.interp(gm_id, ratio, density)), "gm_gds": float(np.interp(gm_id, ratio, gain)),
            "ft_hz": float(np.interp(gm_id, ratio, ft)), "vgs": float(np.interp(gm_id, ratio, vgs))}


if __name__ == "__main__":
    sys.exit(main())
