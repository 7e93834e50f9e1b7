import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from anistringdac.measure import BadInput, endpoint_errors

UNITS = 256
FIRST_CODE = 8
LAST_CODE = 247
TRIM_RESET = 16
TRIM_TOP = 31


@dataclass
class Parameters:
    corner: str
    vtop_v: float                 # string top
    sigma_unit: float             # relative sigma of one unit
    gradient: float               # relative change of a unit from the bottom of the string to the top
    follower_in_v: list           # output buffer DC transfer, rising inputs
    follower_out_v: list
    tree_codes: list              # codes where the tree's own error was read
    tree_error_v: list            # TAP less the string tap at those codes
    trim_step_mv: float
    raw_offset_mv: float          # this run's untrimmed offset at mid scale
    raw_sigma_mv: float           # untrimmed offset sigma, for the offset distribution
    noise_hz: list                # output noise spectrum at full scale
    noise_v_rthz: list


# PARAMETER FILE
def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such parameter file")
    try:
        fields = json.loads(path.read_text())
        parameters = Parameters(**fields)
    except (ValueError, TypeError) as error:
        raise BadInput(f"{path}: {error}") from None
    check(parameters, str(path))
    return parameters


def check(parameters, what="parameters"):
    scalars = [parameters.vtop_v, parameters.sigma_unit, parameters.gradient, parameters.trim_step_mv,
               parameters.raw_offset_mv, parameters.raw_sigma_mv]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in scalars):
        raise BadInput(f"{what}: a scalar parameter is missing or not a finite number")
    if parameters.vtop_v <= 0 or parameters.sigma_unit < 0 or parameters.trim_step_mv <= 0 or parameters.raw_sigma_mv < 0:
        raise BadInput(f"{what}: VTOP and the trim step must be positive, the sigmas not negative")
    # The noise table is empty when the run made no noise analysis (block runs for the records).
    pairs = [("follower", parameters.follower_in_v, parameters.follower_out_v, 2),
             ("tree", parameters.tree_codes, parameters.tree_error_v, 1),
             ("noise", parameters.noise_hz, parameters.noise_v_rthz, 2 if len(parameters.noise_hz) else 0)]
    for name, x, y, least in pairs:
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < least or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise BadInput(f"{what}: the {name} table needs two equal columns of finite numbers")
        if np.any(np.diff(x) <= 0):
            raise BadInput(f"{what}: the {name} table must rise in its first column")


# STRING
def units(count, sigma, gradient, rng=None):
    """Relative unit resistances, bottom first: a linear gradient plus independent mismatch."""
    position = (np.arange(count) + 0.5) / count - 0.5
    values = 1.0 + gradient * position
    if rng is not None and sigma > 0:
        values = values * (1.0 + sigma * rng.standard_normal(count))
    return values


def tap_fractions(resistances):
    """Tap k sits k units above VSS, as a fraction of VTOP; tap 0 is VSS."""
    return np.concatenate(([0.0], np.cumsum(resistances)[:-1])) / np.sum(resistances)


def fit_string(tap_volts, vtop):
    """Unit sigma and gradient from the tap voltages of one string, VSS and VTOP at its ends."""
    steps = np.diff(np.concatenate(([0.0], np.asarray(tap_volts, float), [vtop])))
    relative = steps / steps.mean()
    position = (np.arange(len(relative)) + 0.5) / len(relative) - 0.5
    slope, intercept = np.polyfit(position, relative, 1)
    residual = relative - (slope * position + intercept)
    return float(np.std(residual, ddof=2)), float(slope / intercept)


# WHOLE DAC
def follower(parameters, volts):
    return np.interp(volts, parameters.follower_in_v, parameters.follower_out_v)


def tree_error(parameters, codes):
    """The tree's error at every code, as a parabola through the codes read (or a line through two)."""
    codes_read = np.asarray(parameters.tree_codes, float)
    order = min(len(codes_read) - 1, 2)
    fit = np.polyfit(codes_read, parameters.tree_error_v, order)
    return np.polyval(fit, codes)


def outputs(parameters, resistances):
    """OUT at every code from 0 to 255 for one string."""
    codes = np.arange(UNITS)
    taps = parameters.vtop_v * tap_fractions(resistances) + tree_error(parameters, codes)
    return codes, follower(parameters, taps)


def inl_lsb(codes, volts):
    span = (codes >= FIRST_CODE) & (codes <= LAST_CODE)
    return endpoint_errors(codes[span], volts[span], "model")[1]


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def inl_draws(parameters, draws, seed):
    """RMS and worst endpoint INL of each of a number of strings drawn with the unit's sigma."""
    rng = np.random.default_rng(seed)
    rms_lsb, worst_lsb = np.empty(draws), np.empty(draws)
    for index in range(draws):
        errors = inl_lsb(*outputs(parameters, units(UNITS, parameters.sigma_unit, parameters.gradient, rng)))
        rms_lsb[index], worst_lsb[index] = rms(errors), np.max(np.abs(errors))
    return rms_lsb, worst_lsb


def expected_rms_inl(parameters, draws=400, seed=1):
    """Mean of the RMS INL over the model's own draws."""
    return float(np.mean(inl_draws(parameters, draws, seed)[0]))


def gain_error_lsb(parameters):
    """Full scale against the ideal VTOP * 255/256, in LSB, with a mismatch-free string."""
    codes, volts = outputs(parameters, units(UNITS, 0.0, parameters.gradient))
    return float((volts[-1] - parameters.vtop_v * 255 / 256) / (parameters.vtop_v / 256))


# CALIBRATION
def trimmed_offset_mv(raw_mv, trim, step_mv):
    """Offset (OUT - MID) with TRIM applied; each code above 10000 lowers it by one step."""
    return raw_mv - (trim - TRIM_RESET) * step_mv


def comparator_high(raw_mv, trim, step_mv):
    """DIG during calibration: the extra half step shifts the comparator's view up."""
    return trimmed_offset_mv(raw_mv, trim, step_mv) + step_mv / 2 > 0


def best_trim(raw_mv, step_mv):
    """The code that the search must end on: the highest one that the comparator still sees high."""
    high = [code for code in range(TRIM_TOP + 1) if comparator_high(raw_mv, code, step_mv)]
    return max(high, default=0)


def raw_offsets_mv(sigma_mv, count, seed):
    return np.random.default_rng(seed).normal(0.0, sigma_mv, count)


def calibrated_offsets_mv(parameters, count, seed):
    """Offsets after the search, for untrimmed offsets about this run's own; decisions are taken as exact."""
    raw = parameters.raw_offset_mv + raw_offsets_mv(parameters.raw_sigma_mv, count, seed)
    step = parameters.trim_step_mv
    return np.array([trimmed_offset_mv(value, best_trim(value, step), step) for value in raw])


# NOISE
def noise_rms_v(parameters):
    """Integral of the output noise density over its own band, by the trapezoidal rule."""
    if len(parameters.noise_hz) < 2:
        raise BadInput(f"{parameters.corner}: the parameters hold no noise spectrum")
    hertz = np.asarray(parameters.noise_hz, float)
    power = np.square(np.asarray(parameters.noise_v_rthz, float))
    return float(np.sqrt(np.sum(np.diff(hertz) * (power[1:] + power[:-1]) / 2)))


# RECORDS
def pooled(files):
    """One corner's parameters from its mismatch runs: the spread of the untrimmed offsets, the RMS unit sigma,
    the mean gradient and trim step, and the first run's transfer, tree error and VTOP."""
    runs = [load(path) for path in sorted(files)]
    raw = np.array([run.raw_offset_mv for run in runs])
    if len(runs) < 2:
        raise BadInput(f"{runs[0].corner}: the spread of the untrimmed offset needs two runs or more")
    return replace(runs[0], sigma_unit=rms([run.sigma_unit for run in runs]),
                   gradient=float(np.mean([run.gradient for run in runs])),
                   trim_step_mv=float(np.mean([run.trim_step_mv for run in runs])),
                   raw_offset_mv=float(raw.mean()), raw_sigma_mv=float(raw.std(ddof=1))), len(runs)


def records(folder, draws, seed):
    """INL and calibrated-offset distributions of the model at each corner, as a Markdown table."""
    corners = {}
    for path in sorted(Path(folder).glob("*/model.json")):
        corners.setdefault(load(path).corner, []).append(path)
    if not corners:
        raise BadInput(f"{folder}: no model.json under it")
    lines = ["# Model records", "",
             f"Written by `make model-records` from the block runs in {folder}. Every figure is the Python model's,",
             f"from {draws} model runs at each corner, with its parameters pooled over that corner's block runs.",
             "The calibrated offset counts quantization alone, with every comparator decision taken as exact.", "",
             "| Corner | Block runs | Unit sigma | Untrimmed offset | Trim step | Model runs | RMS INL, mean | Worst INL, median "
             "| Worst INL, 99.9th percentile | Calibrated offset, sigma | Calibrated offset, largest |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, files in sorted(corners.items(), key=lambda item: (item[0] != "tt", item[0])):
        parameters, runs = pooled(files)
        rms_lsb, worst_lsb = inl_draws(parameters, draws, seed)
        offsets = calibrated_offsets_mv(parameters, draws, seed)
        lines.append(f"| {corner} | {runs} | {100 * parameters.sigma_unit:.3f} % "
                     f"| {parameters.raw_offset_mv:.2f} +- {parameters.raw_sigma_mv:.2f} mV | {parameters.trim_step_mv:.3f} mV "
                     f"| {draws} | {rms_lsb.mean():.4f} LSB | {np.median(worst_lsb):.4f} LSB | {np.percentile(worst_lsb, 99.9):.4f} LSB "
                     f"| {offsets.std():.3f} mV | {np.max(np.abs(offsets)):.3f} mV |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anistringdac.model")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figures", help="the model's figures from one parameter file")
    one.add_argument("parameters")
    one.add_argument("--draws", type=int, default=400)
    many = commands.add_parser("records", help="distributions over many model runs at each corner")
    many.add_argument("folder", help="a folder of mismatch runs that each hold a model.json")
    many.add_argument("--draws", type=int, default=1000)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "figures":
            parameters = load(arguments.parameters)
            rms_lsb, worst_lsb = inl_draws(parameters, arguments.draws, 1)
            print(f"model_rms_inl_lsb = {rms_lsb.mean():.6g}")
            print(f"model_worst_inl_lsb = {np.median(worst_lsb):.6g}")
            print(f"model_gain_error_lsb = {gain_error_lsb(parameters):.6g}")
            print(f"model_noise_uvrms = {1e6 * noise_rms_v(parameters):.6g}")
        else:
            sys.stdout.write(records(arguments.folder, arguments.draws, 1))
    except BadInput as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
