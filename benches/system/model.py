import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from anistringdac import measure, model  # noqa: E402
from anistringdac.bench import deck, simulate, value  # noqa: E402

DRAWS = 400


def columns(path, what):
    try:
        x, (y,) = measure.read_columns(path)
    except measure.BadInput as error:
        sys.exit(f"model: {what}: {error}")
    return x, y


def block_parameters(folder):
    # STRING AND TREE
    log = simulate("model_core.sp", deck("model_core.sp"))
    vtop = value(log, "vtop_v")
    tap_index, taps = columns(folder / "taps.txt", "string taps")
    if not np.array_equal(tap_index, np.arange(1, model.UNITS)):
        sys.exit(f"model: expected string taps 1 to {model.UNITS - 1}, read {tap_index.size}")
    sigma_unit, gradient = model.fit_string(taps, vtop)
    tree_codes = [8, 128, 247]
    tree_error = [value(log, f"tree_err_{code}") for code in tree_codes]

    # OUTPUT BUFFER
    log = simulate("model_outbuf.sp", deck("model_outbuf.sp"))
    follower_in, follower_out = columns(folder / "follower.txt", "follower transfer")

    return dict(corner=os.environ["SIGNOFF_CORNER"], vtop_v=vtop, sigma_unit=sigma_unit, gradient=gradient,
                follower_in_v=follower_in.tolist(), follower_out_v=follower_out.tolist(),
                tree_codes=tree_codes, tree_error_v=tree_error,
                trim_step_mv=value(log, "trim_step_mv"), raw_offset_mv=value(log, "raw_offset_mv"), raw_sigma_mv=0.0)


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/system/model.py")
    parser.add_argument("--blocks", action="store_true", help="block runs and parameters only, for the model's records")
    blocks_only = parser.parse_args().blocks
    folder = Path(os.environ["SIGNOFF_DIR"])

    fields = block_parameters(folder)
    noise_hz, noise_density = [], []
    if not blocks_only:
        # NOISE
        log = simulate("noise.sp", deck("noise.sp"))
        hertz, density = columns(folder / "noise.txt", "noise spectrum")
        noise_hz, noise_density = hertz.tolist(), density.tolist()
        bench_noise_uv = value(log, "noise_uvrms")
    parameters = model.Parameters(**fields, noise_hz=noise_hz, noise_v_rthz=noise_density)
    model.check(parameters)
    model.save(parameters, folder / "model.json")

    print(f"sigma_unit_pct = {100 * parameters.sigma_unit:.6g}")
    print(f"gradient_pct = {100 * parameters.gradient:.6g}")
    print(f"trim_step_mv = {parameters.trim_step_mv:.6g}")
    print(f"raw_offset_mv = {parameters.raw_offset_mv:.6g}")
    if blocks_only:
        return 0

    # TRANSISTOR INL OF THE WHOLE DAC
    simulate("inl.sp", deck("inl.sp"))
    codes, volts = columns(folder / "inl.txt", "transistor INL")
    transistor_rms = model.rms(measure.endpoint_inl(codes, volts)[1])

    # MODEL AGAINST IT
    model_rms = model.expected_rms_inl(parameters, DRAWS, seed=int(os.environ.get("SIGNOFF_SEED", "1")))
    print(f"model_rms_inl_lsb = {model_rms:.6g}")
    print(f"inl_rms_lsb = {transistor_rms:.6g}")
    print(f"inl_rms_diff_lsb = {model_rms - transistor_rms:.6g}")
    print(f"inl_rms_ratio = {transistor_rms / model_rms:.6g}")
    print(f"model_gain_error_lsb = {model.gain_error_lsb(parameters):.6g}")
    print(f"model_noise_uvrms = {1e6 * model.noise_rms_v(parameters):.6g}")
    print(f"noise_uvrms = {bench_noise_uv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
