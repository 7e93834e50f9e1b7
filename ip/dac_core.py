from pathlib import Path

BITS = 8
UNIT = "sky130_fd_pr__res_high_po w=2.85 l=14.2"


def mosfet(name, drain, gate, source, bulk, kind, width, length, fingers=1):
    area, perimeter = 0.29 * width, 2 * width + 0.58 * fingers
    shape = f" nf={fingers}" if fingers > 1 else ""
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} w={width} l={length}{shape} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def tap(k):
    return {0: "VSS", 128: "MID", 256: "VTOP"}.get(k, f"tap{k}")


def node(level, index):
    return "TAP" if level == BITS else f"node{level}_{index}"


def gate(name, left, right, on_high, on_low):
    """One transmission gate, conducting while on_high is high and on_low is low."""
    return [mosfet(f"{name}n", left, on_high, right, "VSS", "nfet_01v8_lvt", 0.42, 0.35),
            mosfet(f"{name}p", left, on_low, right, "VDD", "pfet_01v8_lvt", 0.42, 0.35)]


def netlist():
    codes = " ".join(f"CODE{bit}" for bit in reversed(range(BITS)))
    lines = ["* Written by ip/dac_core.py, which is the source to edit", "",
             f".subckt dac_core VDD VSS VTOP {codes} TAP MID", ""]

    lines.append("* STRING")
    lines.append("* Dummies at both ends are shorted on themselves, so they carry no current.")
    lines.append(f"xrd0 VSS VSS VSS {UNIT}")
    lines += [f"xr{k} {tap(k)} {tap(k + 1)} VSS {UNIT}" for k in range(256)]
    lines.append(f"xrd1 VTOP VTOP VSS {UNIT}")
    lines.append("")

    lines.append("* COMPLEMENTS")
    lines.append("* One inverter a bit, each line drives up to 256 gates. L 0.5 keeps the off device's leakage")
    lines.append("* small with PD high at the hot corners, and two fingers a side keep about the drive of L 0.15.")
    for bit in range(BITS):
        lines.append(mosfet(f"xinv{bit}n", f"code{bit}_n", f"CODE{bit}", "VSS", "VSS", "nfet_01v8", 3, 0.5, 2))
        lines.append(mosfet(f"xinv{bit}p", f"code{bit}_n", f"CODE{bit}", "VDD", "VDD", "pfet_01v8", 6, 0.5, 2))
    lines.append("")

    lines.append("* TREE")
    lines.append("* L 0.35 and minimum width keep the off leakage and the node capacitance low.")
    for level in range(1, BITS + 1):
        bit = level - 1
        lines.append(f"* level {level}, CODE{bit}")
        below = tap if level == 1 else (lambda index: node(level - 1, index))
        for index in range(2 ** (BITS - level)):
            out = node(level, index)
            lines += gate(f"xg{level}_{index}a", below(2 * index), out, f"code{bit}_n", f"CODE{bit}")
            lines += gate(f"xg{level}_{index}b", below(2 * index + 1), out, f"CODE{bit}", f"code{bit}_n")
    lines.append("")

    lines.append(".ends dac_core")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
