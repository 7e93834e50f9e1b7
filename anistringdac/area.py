import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["vref_5t", "bias_gen", "refbuf", "outbuf", "digitizer"]
DRAWN_CORE_UM2 = 69241.0  # dac_core.area_um2 from lvs of the drawn core
MIM_FACTOR = 1.2  # a MIM plate sits on its own layers with little around it
MIM_EDGE_UM = 0.2


def numbers(line):
    return {key: float(value) for key, value in re.findall(r"\b(w|l|nf|ad|as)=([0-9.eE+-]+)", line)}


def summed(path):
    """Device area of one schematic netlist, and the MIM part of it, in um2."""
    devices = mims = 0.0
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        size = numbers(line)
        if "cap_mim" in line:
            area = (size["w"] + 2 * MIM_EDGE_UM) * (size["l"] + 2 * MIM_EDGE_UM)
            mims += area
        elif "fet_" in line:
            area = size["w"] * size["l"] + size.get("ad", 0.0) + size.get("as", 0.0)
        elif "res_" in line:
            area = size["w"] * size["l"]
        else:
            continue
        devices += area
    return devices, mims


def main():
    core, _ = summed(ROOT / "ip" / "dac_core.sp")
    factor = DRAWN_CORE_UM2 / core
    print(f"Drawn dac_core {DRAWN_CORE_UM2:,.0f} um2 over its summed devices {core:,.0f} um2, a factor of {factor:.1f}.\n")
    print("| Block | Summed devices | MIM of that | Estimated area |")
    print("|---|---|---|---|")
    total = DRAWN_CORE_UM2
    for block in BLOCKS:
        devices, mims = summed(ROOT / "ip" / f"{block}.sp")
        if devices == 0:
            sys.exit(f"area: ip/{block}.sp holds no devices")
        estimate = factor * (devices - mims) + MIM_FACTOR * mims
        total += estimate
        print(f"| {block} | {devices:,.0f} um2 | {mims:,.0f} um2 | {estimate:,.0f} um2 |")
    print(f"| dac_core | drawn | | {DRAWN_CORE_UM2:,.0f} um2 |")
    print(f"| analog total | | | {total:,.0f} um2 |")


if __name__ == "__main__":
    main()
