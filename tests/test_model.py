import json
import math
import tempfile
import unittest
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from anistringdac import model
from anistringdac.measure import BadInput

SPAN = model.LAST_CODE - model.FIRST_CODE


def ideal(**changes):
    """A DAC of 1 V span with a perfect follower, no tree error and no mismatch."""
    fields = dict(corner="tt", vtop_v=1.0, sigma_unit=0.0, gradient=0.0, follower_in_v=[0.0, 2.0],
                  follower_out_v=[0.0, 2.0], tree_codes=[8, 247], tree_error_v=[0.0, 0.0], trim_step_mv=0.8,
                  raw_offset_mv=0.0, raw_sigma_mv=1.0, noise_hz=[1.0, 100e3], noise_v_rthz=[1e-6, 1e-6])
    fields.update(changes)
    return model.Parameters(**fields)


def inl(parameters, resistances):
    codes, volts = model.outputs(parameters, resistances)
    return dict(zip(range(model.FIRST_CODE, model.LAST_CODE + 1), model.inl_lsb(codes, volts)))


class StringTest(unittest.TestCase):
    def test_one_unit_high(self):
        # unit 100 lies between taps 100 and 101
        resistances = np.ones(model.UNITS)
        resistances[100] = 1.01
        codes, volts = model.outputs(ideal(), resistances)
        self.assertAlmostEqual(volts[101] - volts[100], 1.01 / 256.01, places=12)
        self.assertAlmostEqual(volts[100] - volts[99], 1.0 / 256.01, places=12)
        errors = inl(ideal(), resistances)
        lsb_units = (SPAN + 0.01) / SPAN
        self.assertAlmostEqual(errors[100], (100 - 8) / lsb_units - (100 - 8), places=9)
        self.assertAlmostEqual(errors[101], (101 - 8 + 0.01) / lsb_units - (101 - 8), places=9)
        self.assertAlmostEqual(errors[101] - errors[100], 1.01 / lsb_units - 1, places=9)

    def test_linear_gradient_parabola(self):
        gradient = 0.02
        errors = inl(ideal(gradient=gradient), model.units(model.UNITS, 0.0, gradient))
        lsb = (1 - gradient / 2) + gradient * (8 + 247) / 512
        for code in (8, 50, 127, 128, 200, 247):
            self.assertAlmostEqual(errors[code], gradient * (code - 8) * (code - 247) / 512 / lsb, places=9)

    def test_fit_recovers_gradient(self):
        resistances = model.units(model.UNITS, 0.0, 0.03)
        taps = model.tap_fractions(resistances)[1:] * 0.9
        sigma, gradient = model.fit_string(taps, 0.9)
        self.assertAlmostEqual(gradient, 0.03, places=9)
        self.assertLess(sigma, 1e-9)

    def test_known_sigma_rms(self):
        # Endpoint INL of independent units is a Brownian bridge: mean square sigma^2 (N - 1) / 6 over N steps.
        sigma, draws = 0.005, 2000
        rms_lsb, _ = model.inl_draws(ideal(sigma_unit=sigma), draws, seed=3)
        expected = sigma ** 2 * (SPAN - 1) / 6
        spread = np.std(rms_lsb ** 2) / math.sqrt(draws)
        self.assertLess(abs(np.mean(rms_lsb ** 2) - expected), 3 * spread)
        self.assertLess(3 * spread, 0.1 * expected)

    def test_sigma_estimate(self):
        resistances = model.units(model.UNITS, 0.004, 0.0, np.random.default_rng(5))
        taps = model.tap_fractions(resistances)[1:]
        sigma, _ = model.fit_string(taps, 1.0)
        self.assertLess(abs(sigma / 0.004 - 1), 4 / math.sqrt(2 * model.UNITS))


class FollowerTest(unittest.TestCase):
    def test_gain_error(self):
        parameters = ideal(follower_out_v=[0.0, 2 * 0.999])
        self.assertAlmostEqual(model.gain_error_lsb(parameters), -0.001 * 255, places=9)
        errors = inl(parameters, np.ones(model.UNITS))
        self.assertLess(max(abs(value) for value in errors.values()), 1e-9)

    def test_tree_error_bow(self):
        # a tree error of 1 mV at mid scale and none at the ends bows the middle by that much
        parameters = ideal(tree_codes=[8, 128, 247], tree_error_v=[0.0, 1e-3, 0.0])
        errors = inl(parameters, np.ones(model.UNITS))
        self.assertAlmostEqual(errors[128], 1e-3 / (1 / 256), places=6)


class CalibrationTest(unittest.TestCase):
    def test_search_ends_within_half_step(self):
        for raw in np.linspace(-12, 12, 97):
            trim = model.best_trim(raw, 0.8)
            self.assertLessEqual(abs(model.trimmed_offset_mv(raw, trim, 0.8)), 0.4 + 1e-12)

    def test_range_ends(self):
        self.assertEqual(model.best_trim(-30.0, 0.8), 0)
        self.assertEqual(model.best_trim(30.0, 0.8), 31)

    def test_calibrated_spread(self):
        offsets = model.calibrated_offsets_mv(ideal(raw_sigma_mv=2.0), 2000, seed=2)
        self.assertLessEqual(np.max(np.abs(offsets)), 0.4 + 1e-12)
        self.assertAlmostEqual(np.std(offsets), 0.8 / math.sqrt(12), delta=0.02)


class NoiseTest(unittest.TestCase):
    def test_white_density(self):
        parameters = ideal(noise_hz=[1.0, 10.0, 100.0, 10001.0], noise_v_rthz=[1e-6] * 4)
        self.assertAlmostEqual(model.noise_rms_v(parameters), 1e-6 * math.sqrt(10000.0), places=12)

    def test_no_spectrum(self):
        with self.assertRaises(BadInput):
            model.noise_rms_v(ideal(noise_hz=[], noise_v_rthz=[]))


class ParameterFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_round_trip(self):
        path = self.folder / "model.json"
        model.save(ideal(sigma_unit=0.004), path)
        self.assertEqual(model.load(path), ideal(sigma_unit=0.004))

    def test_missing(self):
        with self.assertRaises(BadInput):
            model.load(self.folder / "absent.json")

    def test_garbled(self):
        path = self.folder / "model.json"
        path.write_text('{"corner": "tt", "vtop_v": 0.9,')
        with self.assertRaises(BadInput):
            model.load(path)

    def test_missing_field(self):
        fields = asdict(ideal())
        del fields["trim_step_mv"]
        path = self.folder / "model.json"
        path.write_text(json.dumps(fields))
        with self.assertRaises(BadInput):
            model.load(path)

    def test_not_a_number(self):
        path = self.folder / "model.json"
        path.write_text(json.dumps(asdict(replace(ideal(), sigma_unit=float("nan")))))
        with self.assertRaises(BadInput):
            model.load(path)

    def test_falling_transfer(self):
        path = self.folder / "model.json"
        model.save(ideal(follower_in_v=[1.0, 0.5]), path)
        with self.assertRaises(BadInput):
            model.load(path)


if __name__ == "__main__":
    unittest.main()
