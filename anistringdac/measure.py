import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class BadInput(ValueError):
    pass


def read_table(path, columns):
    """Every row of a whitespace table of finite numbers with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BadInput(f"{path}: expected at least 2 rows of {columns} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: holds a value that is not a finite number")
    return data


def read_columns(path, pairs=1):
    """The x column and the y of each pair from a wrdata file, which repeats x before every y."""
    data = read_table(path, 2 * pairs)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(pairs)]


def _checked(x, y, what):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise BadInput(f"{what}: needs two equal columns of at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BadInput(f"{what}: holds a value that is not a finite number")
    if np.any(np.diff(np.sort(x)) == 0):
        raise BadInput(f"{what}: a point is repeated")
    order = np.argsort(x)
    return x[order], y[order]


# ENDPOINT INL
def endpoint_errors(codes, volts, what="endpoint"):
    """Error in LSB of each code against the line through the lowest and highest code; LSB is that line's step."""
    codes, volts = _checked(codes, volts, what)
    if not np.allclose(codes, np.round(codes)):
        raise BadInput(f"{what}: codes must be whole numbers")
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise BadInput(f"{what}: the output does not rise from the first code to the last")
    return codes, (volts - volts[0] - (codes - codes[0]) * lsb) / lsb, lsb


def endpoint_inl(codes, volts, first=8, last=247):
    """Endpoint INL over every code from first to last."""
    codes, volts = _checked(codes, volts, "inl")
    span = (codes >= first) & (codes <= last)
    codes, volts = codes[span], volts[span]
    if codes.size == 0 or codes[0] != first or codes[-1] != last:
        raise BadInput(f"inl: codes {first} and {last} must both be present")
    if codes.size != last - first + 1:
        raise BadInput(f"inl: {last - first + 1 - codes.size} codes between {first} and {last} are missing")
    return endpoint_errors(codes, volts, "inl")


# SETTLING
def entry_time(times, volts, final, band, until=None):
    """When the signal last entered the band final +- band, up to the time until.

    Returns None when it is outside the band at until, so it never settled there."""
    times, volts = _checked(times, volts, "settling")
    if band <= 0 or not math.isfinite(final):
        raise BadInput("settling: the band must be positive and the final value finite")
    keep = times <= (times[-1] if until is None else until)
    if keep.sum() < 2:
        raise BadInput("settling: fewer than two points before the end of the window")
    times, error = times[keep], np.abs(volts[keep] - final) - band
    if error[-1] > 0:
        return None
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(times[0])
    index = outside[-1]
    share = error[index] / (error[index] - error[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


# HEADROOM IN THERMAL VOLTAGES
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def read_figure(path, name):
    """The value of one 'name = number' line of a file that ngspice's print wrote."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    found = [line.split("=", 1)[1] for line in path.read_text().splitlines()
             if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise BadInput(f"{path}: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BadInput(f"{path}: '{found[0].strip()}' is not a number") from None
    if not math.isfinite(value):
        raise BadInput(f"{path}: {name} is not a finite number")
    return value


def in_thermal_voltages(volts, temp_c):
    """A voltage over kT/q at temp_c degrees Celsius."""
    if not (math.isfinite(volts) and math.isfinite(temp_c)) or temp_c <= -273.15:
        raise BadInput(f"thermal voltage: {volts!r} V at {temp_c!r} C cannot be scaled")
    return volts / (BOLTZMANN * (temp_c + 273.15) / CHARGE)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


# BOX-METHOD TEMPERATURE COEFFICIENT
def box_tc_ppm(temps, volts, nominal_temp=27.0):
    """(max - min) / (value at the nominal temperature * temperature span), in ppm/C."""
    temps, volts = _checked(temps, volts, "tc")
    if not temps[0] <= nominal_temp <= temps[-1]:
        raise BadInput(f"tc: the sweep {temps[0]:g} to {temps[-1]:g} C does not hold {nominal_temp:g} C")
    nominal = float(np.interp(nominal_temp, temps, volts))
    if nominal <= 0:
        raise BadInput("tc: the value at the nominal temperature is not positive")
    return (volts.max() - volts.min()) / (nominal * (temps[-1] - temps[0])) * 1e6


# LINE REGULATION
def line_regulation(vdd, volts, low, high):
    """Box-method line regulation over [low, high] in %/V: (max - min) / span / mean of max and min."""
    vdd, volts = _checked(vdd, volts, "linereg")
    window = (vdd >= low - 1e-9) & (vdd <= high + 1e-9)
    if window.sum() < 2 or abs(vdd[window][0] - low) > 1e-6 or abs(vdd[window][-1] - high) > 1e-6:
        raise BadInput(f"linereg: the sweep must hold both {low:g} V and {high:g} V")
    part = volts[window]
    return (part.max() - part.min()) / (high - low) / ((part.max() + part.min()) / 2) * 100


def minimum_supply(vdd, volts, high, limit):
    """Scanning the supply downward from high, the lowest supply whose box from there to high keeps within limit."""
    vdd, volts = _checked(vdd, volts, "linereg")
    if abs(vdd[-1] - high) > 1e-6:
        raise BadInput(f"linereg: the sweep must end at {high:g} V")
    found = high
    for index in range(len(vdd) - 2, -1, -1):
        if line_regulation(vdd[index:], volts[index:], vdd[index], high) > limit:
            break
        found = vdd[index]
    return float(found)


def main(argv=None):
    """Print the figures of one bench's output file as 'name = number' lines; exit 2 on input it cannot read."""
    parser = argparse.ArgumentParser(prog="anistringdac.measure")
    parser.add_argument("figure", choices=["inl", "tc", "linereg"])
    parser.add_argument("file")
    parser.add_argument("--first", type=int, default=8)
    parser.add_argument("--last", type=int, default=247)
    parser.add_argument("--low", type=float, default=1.62)
    parser.add_argument("--high", type=float, default=1.98)
    parser.add_argument("--limit", type=float, default=0.5)
    parser.add_argument("--pair", help="inl: the file holding pair_vsd_v, read at the temperature in SIGNOFF_TEMP")
    args = parser.parse_args(argv)
    try:
        x, (y,) = read_columns(args.file)
        if args.figure == "inl":
            codes, inl, lsb = endpoint_inl(x, y, args.first, args.last)
            pair_ut = None
            if args.pair:
                temp = os.environ.get("SIGNOFF_TEMP", "")
                try:
                    temp_c = float(temp)
                except ValueError:
                    raise BadInput(f"inl: SIGNOFF_TEMP is '{temp}', not a temperature") from None
                pair_ut = in_thermal_voltages(read_figure(args.pair, "pair_vsd_v"), temp_c)
            print(f"inl_lsb = {abs(worst(inl)):.6g}")
            print(f"inl_signed_lsb = {worst(inl):.6g}")
            print(f"inl_code = {int(codes[np.argmax(np.abs(inl))])}")
            print(f"lsb_mv = {lsb * 1e3:.6g}")
            if pair_ut is not None:
                print(f"pair_vsd_ut = {pair_ut:.6g}")
        elif args.figure == "tc":
            print(f"tc_ppm = {box_tc_ppm(x, y):.6g}")
        else:
            print(f"lr_pct_per_v = {line_regulation(x, y, args.low, args.high):.6g}")
            print(f"vdd_min_v = {minimum_supply(x, y, args.high, args.limit):.6g}")
    except BadInput as error:
        print(f"anistringdac.measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
