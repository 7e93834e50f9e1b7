import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/cal_ctrl.sv"
TABLE = "tests/cases/offsets.txt"
MODES = {
    "logic": ("benches/logic/cal_ctrl_tb.sv", "failures"),
    "reset": ("benches/logic/cal_ctrl_reset_tb.sv", "unknown_outputs"),
}

# Icarus warns that a forced register takes its value once, which is what the reset test wants.
FORCE_NOTE = "procedural continuous assignments are not yet fully supported"


def fail(message):
    print(f"logic.py: {message}", file=sys.stderr)
    sys.exit(1)


def table_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as reason:
        fail(f"cannot read {path}: {reason}")
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        fail(f"{path} holds no cases")
    return len(rows)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        fail("usage: python3 benches/logic/logic.py logic|reset")
    mode = sys.argv[1]
    bench, figure = MODES[mode]

    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/logic/{mode}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{mode}.vvp"
    plusargs = []
    if mode == "logic":
        cases = table_rows(TABLE)
        plusargs = [f"+table={Path(TABLE).resolve()}"]

    with open(folder / f"{mode}.log", "w") as log:
        # COMPILE
        image.unlink(missing_ok=True)
        result = run(["iverilog", "-g2012", "-Wall", "-o", str(image), RTL, bench], log)
        odd = [line for line in result.stderr.splitlines() if line.strip() and FORCE_NOTE not in line]
        if result.returncode != 0 or not image.exists():
            fail(f"iverilog failed, see {log.name}:\n" + "\n".join(odd[:20]))
        if odd:
            fail("iverilog warned:\n" + "\n".join(odd[:20]))

        # SIMULATE
        result = run(["vvp", "-n", str(image)] + plusargs, log)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode}:\n{text[-2000:]}")
    if re.search(r"\b(fatal|error)\b", text, re.IGNORECASE):
        fail(f"vvp reported a problem:\n{text[-2000:]}")

    # FIGURES
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if len(values) != 1:
        fail(f"expected one '{figure} = N' line, found {len(values)}")
    if mode == "logic":
        ran = re.findall(r"^cases: (\d+)$", result.stdout, re.MULTILINE)
        if ran != [str(cases)]:
            fail(f"the bench ran {ran} cases of the {cases} in {TABLE}")
    if values[0] != "0":
        notes = [line for line in result.stdout.splitlines() if not line.startswith(f"{figure} =") and "$finish" not in line]
        print("\n".join(notes), file=sys.stderr)
    print(f"{figure} = {values[0]}")


if __name__ == "__main__":
    main()
