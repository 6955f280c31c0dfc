import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

from model import loop
from model import parameters as parameter_file
from model.parameters import ParameterError

from common import CASES, case, case_path


class LoadTest(unittest.TestCase):
    def test_every_corner_file_loads(self):
        for corner in ("typical", "slow", "fast"):
            p = parameter_file.load(case_path(corner))
            self.assertEqual(p["corner"], corner)
            self.assertEqual(len(p["ring"]["bands"]), 8)

    def test_missing_file_fails(self):
        with self.assertRaises(ParameterError):
            parameter_file.load(CASES / "model_parameters_absent.json")

    def test_garbled_file_fails(self):
        with self.assertRaises(ParameterError):
            parameter_file.load(CASES / "model_parameters_garbled.json")

    def test_nan_fails(self):
        text = case_path("typical").read_text(encoding="utf-8").replace('"r_ohm": 5400', '"r_ohm": NaN', 1)
        self.assertIn("NaN", text)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nan.json"
            path.write_text(text, encoding="utf-8")
            with self.assertRaises(ParameterError):
                parameter_file.load(path)


class ValidateTest(unittest.TestCase):
    def broken(self, change):
        p = case()
        change(p)
        with self.assertRaises(ParameterError):
            parameter_file.validate(p)

    def test_missing_key(self):
        self.broken(lambda p: p["filter"].pop("c2_f"))
        self.broken(lambda p: p.pop("noise"))

    def test_wrong_types_and_signs(self):
        self.broken(lambda p: p["filter"].update(r_ohm="5.4k"))
        self.broken(lambda p: p["filter"].update(c1_f=-36e-12))
        self.broken(lambda p: p["pfd"].update(reset_s=True))
        self.broken(lambda p: p["comparator"].update(offset_v=[]))

    def test_wrong_lengths(self):
        self.broken(lambda p: p["ring"]["bands"].pop())
        self.broken(lambda p: p["pump"]["icp_a"].pop())
        self.broken(lambda p: p["duty"]["duty_pct_by_trim"].append(60.0))

    def test_dac_points(self):
        self.broken(lambda p: p["dac"].pop("vdac_code512_v"))
        self.broken(lambda p: p["dac"].pop("idac_code1023_a"))
        self.broken(lambda p: p["dac"].update(vdac_code512_v=p["dac"]["vdac_code1023_v"] + 1e-3))
        self.broken(lambda p: p["dac"].update(vdac_code512_v=p["dac"]["vdac_code0_v"]))
        self.broken(lambda p: p["dac"].update(idac_code0_a=0.0))
        self.broken(lambda p: p["dac"].update(idac_code512_a=p["dac"]["idac_code0_a"] / 2))
        # 300 LSB of bow leaves code 512 below code 1023, but the parabola turns down before 1023
        self.broken(lambda p: p["dac"].update(vdac_code0_v=0.2, vdac_code512_v=0.2 + 812e-4,
                                              vdac_code1023_v=0.2 + 1023e-4))

    def test_band_order_and_direction(self):
        self.broken(lambda p: p["ring"]["bands"][2].update(band=3))
        self.broken(lambda p: p["ring"]["bands"][2].update(f_code1023_hz=1e9))

    def test_optional_keys_are_filled(self):
        p = case()
        for key in ("ring_start_s", "first_fb_cycles", "divider_release_s"):
            p["delays"].pop(key, None)
        checked = parameter_file.validate(p)
        self.assertEqual(checked["delays"]["ring_start_s"], 4e-9)
        self.assertEqual(checked["delays"]["first_fb_cycles"], 3)
        self.assertEqual(checked["delays"]["divider_release_s"], 0.0)

    def test_divider_release_keys(self):
        self.broken(lambda p: p["delays"].update(divider_release_s=-1e-12))
        self.broken(lambda p: p["delays"].update(divider_release_s="12p"))
        self.broken(lambda p: p["delays"].update(first_fb_cycles=0))
        self.broken(lambda p: p["delays"].update(first_fb_cycles=2.5))


class DerivedTest(unittest.TestCase):
    def setUp(self):
        self.p = case()
        self.p["ring"]["bands"][0].update(f_code0_hz=1.0e9, f_code512_hz=1.512e9, f_code1023_hz=3.556e9)
        self.p["dac"].update(vdac_code0_v=0.2, vdac_code512_v=0.2 + 512e-4, vdac_code1023_v=0.2 + 1023e-4)

    def test_ring_frequency_is_linear_between_the_points(self):
        self.assertAlmostEqual(parameter_file.ring_frequency(self.p, 0, 256), 1.256e9, delta=1)
        self.assertAlmostEqual(parameter_file.ring_frequency(self.p, 0, 1023), 3.556e9, delta=1)
        self.assertAlmostEqual(parameter_file.ring_frequency(self.p, 0, 767.5), 2.534e9, delta=1)
        self.assertAlmostEqual(parameter_file.ring_gain(self.p, 0, 100), 1e6, delta=1e-3)
        self.assertAlmostEqual(parameter_file.ring_gain(self.p, 0, 900), 4e6, delta=1e-3)

    def test_code_for_frequency_inverts_it(self):
        for code in (0.0, 100.5, 512.0, 800.25, 1023.0):
            f = parameter_file.ring_frequency(self.p, 0, code)
            self.assertAlmostEqual(parameter_file.code_for_frequency(self.p, 0, f), code, delta=1e-6)
        self.assertIsNone(parameter_file.code_for_frequency(self.p, 0, 0.9e9))

    def test_vdac(self):
        self.assertAlmostEqual(parameter_file.lsb_v(self.p), 1e-4, delta=1e-12)
        self.assertAlmostEqual(parameter_file.vdac(self.p, 300), 0.23, delta=1e-12)

    def test_bowed_vdac_follows_the_parabola(self):
        # 20 LSB of bow at code 512 on a 0.1 mV LSB: vdac = 0.2 V + 0.1 mV (c + 20 c (1023 - c) / (512 * 511))
        self.p["dac"].update(vdac_code512_v=0.2 + 532e-4)
        self.assertAlmostEqual(parameter_file.vdac(self.p, 256), 0.2 + (256 + 15.009785) * 1e-4, delta=1e-10)
        self.assertAlmostEqual(parameter_file.vdac(self.p, 767), 0.2 + (767 + 15.009785) * 1e-4, delta=1e-10)
        self.assertAlmostEqual(parameter_file.vdac(self.p, 512), 0.2 + 532e-4, delta=1e-12)
        self.assertAlmostEqual(parameter_file.vdac(self.p, 1023), 0.2 + 1023e-4, delta=1e-12)
        # slope 0.1 mV (1 + 20 (1023 - 2c) / 261632): 1.0782014 at code 0, 1 at 511.5, 0.9217986 at 1023
        self.assertAlmostEqual(parameter_file.lsb_v(self.p, 0), 1.0782014e-4, delta=1e-11)
        self.assertAlmostEqual(parameter_file.lsb_v(self.p, 511.5), 1e-4, delta=1e-15)
        self.assertAlmostEqual(parameter_file.lsb_v(self.p, 1023), 0.9217986e-4, delta=1e-11)
        self.assertAlmostEqual(parameter_file.lsb_v(self.p), 1e-4, delta=1e-15)
        self.assertAlmostEqual(parameter_file.dac_bow_lsb(self.p), 20.0, delta=1e-9)

    def test_idac_and_its_bow(self):
        # the line through the ends gives 50.48 uA at 512, half an LSB of 0.04 uA above the point
        self.p["dac"].update(idac_code0_a=30e-6, idac_code512_a=50.46e-6, idac_code1023_a=70.92e-6)
        self.assertAlmostEqual(parameter_file.dac_bow_lsb(self.p, "idac"), -0.5, delta=1e-9)
        # 0.04 uA (256 - 0.5 * 256 * 767 / 261632) above 30 uA
        self.assertAlmostEqual(parameter_file.idac(self.p, 256), 40.2249902e-6, delta=1e-13)
        self.assertAlmostEqual(parameter_file.idac(self.p, 1023), 70.92e-6, delta=1e-15)

    def test_loop_gain_takes_the_local_lsb(self):
        self.p["dac"].update(vdac_code512_v=0.2 + 532e-4)
        p = parameter_file.validate(self.p)
        for code in (100, 900):
            lc = loop.constants(p, 14, 0, code, 1)
            expected = parameter_file.ring_gain(p, 0, code) / parameter_file.lsb_v(p, code)
            self.assertAlmostEqual(lc.K, expected, delta=expected * 1e-12)
        self.assertNotAlmostEqual(loop.constants(p, 14, 0, 100, 1).K,
                                  parameter_file.ring_gain(p, 0, 100) / parameter_file.lsb_v(p), delta=1e6)

    def test_band_choice_prefers_the_code_nearer_mid(self):
        bands = self.p["ring"]["bands"]
        for low, high in ((3, 4), (4, 3)):
            for band in range(8):
                bands[band].update(f_code0_hz=0.5e9 + band * 1e8, f_code512_hz=0.6e9 + band * 1e8,
                                   f_code1023_hz=0.7e9 + band * 1e8)
            # the target sits at code 900 of one band and code 300 of the other
            bands[low].update(f_code0_hz=2.0e9, f_code512_hz=2.1e9, f_code1023_hz=2.2e9)
            bands[high].update(f_code0_hz=1.9e9, f_code512_hz=2.0e9, f_code1023_hz=2.1e9)
            target = parameter_file.ring_frequency(self.p, low, 300)
            band, code = parameter_file.band_for_target(self.p, target)
            self.assertEqual(band, low)
            self.assertAlmostEqual(code, 300, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
