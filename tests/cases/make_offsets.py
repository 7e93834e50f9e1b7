"""Write the trim search cases of the logic bench: python3 tests/cases/make_offsets.py"""
import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parents[1]))

from anistringdac import model  # noqa: E402

# Untrimmed offset sigma typed in from the offset bench, whose raw offsets spanned -2.65 to 1.49 mV
# in 80 runs, so 1.0 mV is about their scale.
SIGMA_MV = 1.0
COUNT = 200
SEED = 7

LANDED_STEPS_UV = [796, 800, 814]  # landed at the three corners
OTHER_STEPS_UV = [600, 750, 900, 1000]  # rest of the 0.6 to 1.0 mV budget
STEPS_UV = LANDED_STEPS_UV + OTHER_STEPS_UV

# Offsets exactly on a decision boundary go only with steps that binary floating point holds exactly.
# Elsewhere the model's division rounds either way at a tie, and its code then differs from the search's.
TIE_STEPS_UV = [750, 1000]


def exact_search(raw_uv, step_uv):
    """The SAR on integers, DIG as in model.comparator_high scaled by two to keep the half step whole."""
    result = 0
    for bit in range(4, -1, -1):
        trial = result | (1 << bit)
        if 2 * raw_uv - 2 * (trial - model.TRIM_RESET) * step_uv + step_uv > 0:
            result = trial
    return result


def random_cases():
    offsets = model.raw_offsets_mv(SIGMA_MV, COUNT, SEED)
    return [(round(1000 * raw), STEPS_UV[index % len(STEPS_UV)]) for index, raw in enumerate(offsets)]


def edge_cases():
    cases = []
    for step in STEPS_UV:
        # Past both ends of the trim range
        cases += [(-20000, step), (20000, step), (-17 * step, step), (16 * step, step)]

        # Zero and the decision boundaries around it and at the ends
        cases.append((0, step))
        for code in [0, 1, 8, 15, 16, 17, 24, 30, 31, 32]:
            boundary = (2 * code - 2 * model.TRIM_RESET - 1) * step // 2
            cases += [(boundary - 1, step), (boundary + 1, step)]
            if step in TIE_STEPS_UV:
                cases.append((boundary, step))
    return cases


def main():
    rows = []
    for raw_uv, step_uv in random_cases() + edge_cases():
        best = model.best_trim(raw_uv / 1000, step_uv / 1000)
        if best != exact_search(raw_uv, step_uv):
            sys.exit(f"model.best_trim gives {best} for {raw_uv} uV at a step of {step_uv} uV, the search {exact_search(raw_uv, step_uv)}")
        rows.append(f"{raw_uv:7d} {step_uv:5d} {best:3d}")

    header = ["# written by tests/cases/make_offsets.py", "# raw offset (uV), trim step (uV), final trim"]
    (HERE / "offsets.txt").write_text("\n".join(header + rows) + "\n")


if __name__ == "__main__":
    main()
