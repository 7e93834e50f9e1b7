"""Write the measurement cases in this folder: python3 tests/cases/make_cases.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def bow_case():
    # Endpoint INL of exactly 0.25 LSB at mid span, codes 0 to 255, LSB 3.5 mV.
    codes = np.arange(0, 256)
    x = (codes - 8) / 239
    volts = 0.0005 + codes * 3.5e-3 + 0.25 * 3.5e-3 * 4 * x * (1 - x)
    lines = ["# written by tests/cases/make_cases.py"] + [f" {code:.8e}  {volt:.8e}" for code, volt in zip(codes, volts)]
    (HERE / "inl_bow_0p25.txt").write_text("\n".join(lines) + "\n")


def garbled_case():
    (HERE / "garbled.txt").write_text("# written by tests/cases/make_cases.py\n 0.0 1.0\n 1.0 1.0e-3 junk\n 2.0\n")


if __name__ == "__main__":
    bow_case()
    garbled_case()
