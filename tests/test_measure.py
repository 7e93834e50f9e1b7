import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from anistringdac import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ramp(codes, lsb=3.5e-3, offset=0.01):
    return offset + np.asarray(codes, float) * lsb


class EndpointInl(unittest.TestCase):
    codes = np.arange(0, 256)

    def test_straight_line_has_none(self):
        _, inl, lsb = measure.endpoint_inl(self.codes, ramp(self.codes))
        self.assertAlmostEqual(lsb, 3.5e-3, places=12)
        self.assertLess(np.abs(inl).max(), 1e-9)

    def test_bow_of_known_height(self):
        # A parabola through both endpoints peaking 0.4 LSB at mid span.
        x = (self.codes - 8) / 239
        volts = ramp(self.codes) + 0.4 * 3.5e-3 * 4 * x * (1 - x)
        _, inl, _ = measure.endpoint_inl(self.codes, volts)
        self.assertAlmostEqual(measure.worst(inl), 0.4, delta=0.002)

    def test_one_code_off_by_minus_three_quarters(self):
        volts = ramp(self.codes)
        volts[100] -= 0.75 * 3.5e-3
        codes, inl, _ = measure.endpoint_inl(self.codes, volts)
        self.assertAlmostEqual(measure.worst(inl), -0.75, places=9)
        self.assertEqual(codes[np.argmax(np.abs(inl))], 100)

    def test_error_outside_the_span_is_ignored(self):
        volts = ramp(self.codes)
        volts[3] += 10 * 3.5e-3
        volts[250] -= 10 * 3.5e-3
        _, inl, _ = measure.endpoint_inl(self.codes, volts)
        self.assertLess(np.abs(inl).max(), 1e-9)

    def test_order_of_points_does_not_matter(self):
        volts = ramp(self.codes)
        volts[50] += 0.3 * 3.5e-3
        volts[200] -= 0.2 * 3.5e-3
        forward = measure.worst(measure.endpoint_inl(self.codes, volts)[1])
        backward = measure.worst(measure.endpoint_inl(self.codes[::-1], volts[::-1])[1])
        self.assertAlmostEqual(forward, 0.3, places=9)
        self.assertAlmostEqual(backward, 0.3, places=9)

    def test_falling_output_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.endpoint_inl(self.codes, ramp(self.codes)[::-1])

    def test_missing_code_fails(self):
        keep = self.codes != 120
        with self.assertRaises(measure.BadInput):
            measure.endpoint_inl(self.codes[keep], ramp(self.codes)[keep])

    def test_missing_endpoint_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.endpoint_inl(self.codes[:200], ramp(self.codes)[:200])

    def test_not_a_number_fails(self):
        volts = ramp(self.codes)
        volts[30] = np.nan
        with self.assertRaises(measure.BadInput):
            measure.endpoint_inl(self.codes, volts)


class Worst(unittest.TestCase):
    def test_keeps_the_sign_in_both_orders(self):
        self.assertEqual(measure.worst([0.2, -0.45, 0.3]), -0.45)
        self.assertEqual(measure.worst([0.3, -0.45, 0.2][::-1]), -0.45)
        self.assertEqual(measure.worst([-0.1, 0.5]), 0.5)
        self.assertEqual(measure.worst([0.5, -0.1]), 0.5)


class BoxTc(unittest.TestCase):
    temps = np.linspace(0, 70, 15)

    def test_linear_drift(self):
        # 100 ppm/C about 0.9 V at 27 C
        volts = 0.9 * (1 + 100e-6 * (self.temps - 27))
        self.assertAlmostEqual(measure.box_tc_ppm(self.temps, volts), 100, places=6)

    def test_parabola_uses_the_box_not_the_slope(self):
        # Equal at both ends, 6.3 mV low in the middle; the end-point slope would say zero.
        volts = 0.9 - 6.3e-3 * (1 - ((self.temps - 35) / 35) ** 2)
        expected = 6.3e-3 / (float(np.interp(27, self.temps, volts)) * 70) * 1e6
        self.assertAlmostEqual(measure.box_tc_ppm(self.temps, volts), expected, places=6)
        self.assertGreater(expected, 99)

    def test_falling_and_rising_give_the_same(self):
        rising = 0.9 * (1 + 80e-6 * (self.temps - 27))
        falling = 0.9 * (1 - 80e-6 * (self.temps - 27))
        self.assertAlmostEqual(measure.box_tc_ppm(self.temps, rising), measure.box_tc_ppm(self.temps, falling), places=6)

    def test_sweep_without_27_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.box_tc_ppm(self.temps + 30, 0.9 + 0 * self.temps)

    def test_repeated_point_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.box_tc_ppm([0, 27, 27, 70], [0.9, 0.9, 0.9, 0.9])


class LineRegulation(unittest.TestCase):
    vdd = np.round(np.arange(1.0, 1.9801, 0.02), 4)

    def regulated(self, slope=0.002, knee=1.3):
        # 0.2 %/V above the knee, collapsing below it
        volts = 0.9 * (1 + slope * (self.vdd - 1.8))
        return np.where(self.vdd >= knee, volts, volts - 0.5 * (knee - self.vdd))

    def test_known_slope(self):
        self.assertAlmostEqual(measure.line_regulation(self.vdd, self.regulated(), 1.62, 1.98), 0.2, delta=1e-3)

    def test_minimum_supply_finds_the_knee(self):
        self.assertAlmostEqual(measure.minimum_supply(self.vdd, self.regulated(knee=1.3), 1.98, 0.5), 1.30, places=6)
        self.assertAlmostEqual(measure.minimum_supply(self.vdd, self.regulated(knee=1.5), 1.98, 0.5), 1.50, places=6)

    def test_descending_sweep_reads_the_same(self):
        volts = self.regulated()
        self.assertAlmostEqual(measure.minimum_supply(self.vdd[::-1], volts[::-1], 1.98, 0.5), 1.30, places=6)

    def test_sweep_short_of_the_window_fails(self):
        keep = self.vdd <= 1.9
        with self.assertRaises(measure.BadInput):
            measure.line_regulation(self.vdd[keep], self.regulated()[keep], 1.62, 1.98)


class CommandLine(unittest.TestCase):
    def run_measure(self, *args):
        return subprocess.run([sys.executable, "-m", "anistringdac.measure", *map(str, args)], cwd=ROOT, capture_output=True, text=True)

    def test_inl_case_file(self):
        done = self.run_measure("inl", CASES / "inl_bow_0p25.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertAlmostEqual(float(figures["inl_lsb"]), 0.25, delta=0.002)

    def test_garbled_file_fails(self):
        done = self.run_measure("inl", CASES / "garbled.txt")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_measure("tc", Path(folder) / "absent.txt")
        self.assertNotEqual(done.returncode, 0)



class ThermalVoltages(unittest.TestCase):
    def test_one_thermal_voltage_at_27_c(self):
        # kT/q is 25.865 mV at 300.15 K
        self.assertAlmostEqual(measure.in_thermal_voltages(25.865e-3, 27), 1.0, delta=1e-4)

    def test_hot_corner_reads_fewer(self):
        # 0.102 V at 70 C is 3.45 thermal voltages, the case of the fs, hot crossing
        self.assertAlmostEqual(measure.in_thermal_voltages(0.102, 70), 3.449, delta=0.002)
        self.assertAlmostEqual(measure.in_thermal_voltages(-0.102, 70), -3.449, delta=0.002)

    def test_bad_temperature_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.in_thermal_voltages(0.1, float("nan"))
        with self.assertRaises(measure.BadInput):
            measure.in_thermal_voltages(0.1, -300)


class PairCommandLine(unittest.TestCase):
    def run_inl(self, pair_text, temp="70"):
        with tempfile.TemporaryDirectory() as folder:
            pair = Path(folder) / "pair.txt"
            if pair_text is not None:
                pair.write_text(pair_text)
            env = {"PATH": "/usr/bin:/bin", "SIGNOFF_TEMP": temp} if temp is not None else {"PATH": "/usr/bin:/bin"}
            return subprocess.run([sys.executable, "-m", "anistringdac.measure", "inl", str(CASES / "inl_bow_0p25.txt"),
                                   "--pair", str(pair)], cwd=ROOT, capture_output=True, text=True, env=env)

    def test_pair_in_thermal_voltages(self):
        done = self.run_inl("pair_vsd_v = 1.0200000000e-01\n")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertAlmostEqual(float(figures["pair_vsd_ut"]), 3.449, delta=0.002)
        self.assertAlmostEqual(float(figures["inl_lsb"]), 0.25, delta=0.002)

    def test_missing_pair_file_fails(self):
        done = self.run_inl(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_pair_file_fails(self):
        for text in ("pair_vsd_v = fast\n", "tail_vsd_v = 0.4\n", "pair_vsd_v = 0.1\npair_vsd_v = 0.2\n"):
            done = self.run_inl(text)
            self.assertNotEqual(done.returncode, 0, text)
            self.assertEqual(done.stdout, "")

    def test_missing_temperature_fails(self):
        done = self.run_inl("pair_vsd_v = 0.102\n", temp=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


class EndpointErrors(unittest.TestCase):
    def test_sparse_codes(self):
        codes = np.array([8, 64, 128, 192, 247])
        volts = ramp(codes)
        volts[2] += 0.3 * 3.5e-3
        volts[1] -= 0.1 * 3.5e-3
        _, errors, lsb = measure.endpoint_errors(codes, volts)
        self.assertAlmostEqual(lsb, 3.5e-3, places=12)
        self.assertAlmostEqual(measure.worst(errors), 0.3, places=9)
        _, errors, _ = measure.endpoint_errors(codes[::-1], volts[::-1])
        self.assertAlmostEqual(measure.worst(errors), 0.3, places=9)

    def test_doubled_gain_is_no_error(self):
        codes = np.array([8, 64, 128, 192, 247])
        _, errors, lsb = measure.endpoint_errors(codes, ramp(codes, lsb=7e-3))
        self.assertAlmostEqual(lsb, 7e-3, places=12)
        self.assertLess(np.abs(errors).max(), 1e-9)


class EntryTime(unittest.TestCase):
    times = np.linspace(0, 2e-3, 2001)

    def test_exponential_settling(self):
        # 0.9 V with a 0.2 ms time constant from 0: within 3.5 mV after tau * ln(0.9 / 3.5e-3)
        volts = 0.9 * (1 - np.exp(-self.times / 0.2e-3))
        expected = 0.2e-3 * math.log(0.9 / 3.5e-3)
        self.assertAlmostEqual(measure.entry_time(self.times, volts, 0.9, 3.5e-3), expected, delta=2e-6)

    def test_settling_from_above(self):
        volts = 0.9 * (1 + np.exp(-self.times / 0.2e-3))
        expected = 0.2e-3 * math.log(0.9 / 3.5e-3)
        self.assertAlmostEqual(measure.entry_time(self.times, volts, 0.9, 3.5e-3), expected, delta=2e-6)

    def test_last_excursion_counts(self):
        volts = np.full_like(self.times, 0.9)
        volts[(self.times > 1.0e-3) & (self.times < 1.2e-3)] = 0.95
        self.assertAlmostEqual(measure.entry_time(self.times, volts, 0.9, 3.5e-3), 1.2e-3, delta=2e-6)

    def test_not_settled_in_the_window(self):
        volts = 0.9 * (1 - np.exp(-self.times / 2e-3))
        self.assertIsNone(measure.entry_time(self.times, volts, 0.9, 3.5e-3, until=1.5e-3))

    def test_window_end_is_respected(self):
        volts = np.full_like(self.times, 0.9)
        volts[self.times > 1.5e-3] = 0.5
        self.assertAlmostEqual(measure.entry_time(self.times, volts, 0.9, 3.5e-3, until=1.4e-3), 0.0)

    def test_bad_band_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.entry_time(self.times, self.times, 0.9, 0)


if __name__ == "__main__":
    unittest.main()
