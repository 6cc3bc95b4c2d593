# Tests of the noise split

import math
import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import noise_split  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "noise_split")
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "noise_split.py")


def case(name):
    with open(os.path.join(CASES, f"{name}.txt")) as handle:
        return handle.read()


class KnownSplit(unittest.TestCase):
    """known.txt holds sources whose powers add up to its total of 18 uV exactly."""

    def setUp(self):
        self.total, self.groups = noise_split.noise_split(case("known"))

    def group(self, label):
        white, flicker = self.groups[label]
        return math.sqrt(white) * 1e6, math.sqrt(flicker) * 1e6

    def test_total(self):
        print("noise split: known total")
        self.assertAlmostEqual(self.total * 1e6, 18.0, places=9)

    def test_pair_adds_its_fingers(self):
        print("noise split: pair fingers in power")
        white, flicker = self.group("ldo_ea pair XM1, XM2")
        self.assertAlmostEqual(white, 12.0, places=6)
        self.assertAlmostEqual(flicker, 5.0, places=6)

    def test_mirror_white_and_flicker(self):
        print("noise split: mirror white and flicker")
        white, flicker = self.group("ldo_ea mirror XM3, XM4")
        self.assertAlmostEqual(white, 6.0, places=6)
        self.assertAlmostEqual(flicker, 8.0, places=6)

    def test_resistor_sources_with_spaces(self):
        print("noise split: divider resistors")
        white, flicker = self.group("ldo_div resistors")
        self.assertAlmostEqual(white, 5.0, places=6)
        self.assertAlmostEqual(flicker, 0.0, places=6)

    def test_other_blocks_and_bench(self):
        print("noise split: bias, snap and bench")
        self.assertAlmostEqual(self.group("ldo_bias")[0], 4.0, places=6)
        self.assertAlmostEqual(self.group("ldo_ea soft-start snap XSNAP")[0], 2.0, places=6)
        self.assertAlmostEqual(self.group("bench")[0], 1.0, places=6)

    def test_device_totals_not_counted(self):
        print("noise split: device totals left out")
        summed = sum(white + flicker for white, flicker in self.groups.values())
        self.assertAlmostEqual(summed, self.total ** 2, delta=1e-6 * self.total ** 2)


class Grouping(unittest.TestCase):
    def test_instances(self):
        print("noise split: instance names to groups")
        expected = {
            "n.xdut.xcore.xea.xm2d.nsg13_lv_nmos": "ldo_ea pair XM1, XM2",
            "n.xdut.xcore.xea.xcg1.nsg13_lv_nmos": "ldo_ea current buffer XCG, XCG1",
            "n.xdut.xcore.xea.xcg.nsg13_lv_nmos": "ldo_ea current buffer XCG, XCG1",
            "n.xdut.xcore.xea.xma8.nsg13_lv_nmos": "ldo_ea tail XMT, XMB, XMA, XMS, XMSD, XMCAP",
            "n.xdut.xcore.xea.xmsd.nsg13_lv_nmos": "ldo_ea tail XMT, XMB, XMA, XMS, XMSD, XMCAP",
            "n.xdut.xcore.xpass.xrsn.nr1": "ldo_pass gate snubber XRSN, XCSN",
            "n.xdut.xcore.xpass.xmpa.nsg13_lv_pmos": "ldo_pass pass and sense",
            "n.xdut.xcore.xea.xinp.nsg13_lv_pmos": "ldo_ea, other",
            "n.xdut.xcore.xpg.xm1.nsg13_lv_nmos": "ldo_pg",
            "rs": "bench",
        }
        for device, label in expected.items():
            self.assertEqual(noise_split.group(noise_split.instance(device)), label, device)


class BadInput(unittest.TestCase):
    def check(self, name, message):
        print(f"noise split: {name} must fail")
        with self.assertRaises(noise_split.NoiseSplitError) as caught:
            noise_split.noise_split(case(name))
        self.assertIn(message, str(caught.exception))

    def test_garbled_number(self):
        self.check("garbled", "not a number")

    def test_truncated_line(self):
        self.check("truncated", "not a number")

    def test_lost_source(self):
        self.check("lost_source", "add up to")

    def test_orphan_source(self):
        self.check("orphan", "belongs to no device")

    def test_no_total(self):
        self.check("no_total", "no onoise_total")

    def test_other_plot(self):
        self.check("other_plot", "no onoise_total")


class CommandLine(unittest.TestCase):
    def run_script(self, *names):
        paths = [os.path.join(CASES, f"{name}.txt") for name in names]
        return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)

    def test_known_passes(self):
        print("noise split: command on the known case")
        result = self.run_script("known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| all | 15.03 | 9.90 | 18.00 | 100.0 |", result.stdout)

    def test_one_bad_file_fails_the_run(self):
        print("noise split: a bad file fails the command")
        result = self.run_script("known", "garbled")
        self.assertEqual(result.returncode, 1)
        self.assertIn("garbled.txt", result.stderr)

    def test_missing_file_fails(self):
        print("noise split: a missing file fails the command")
        result = self.run_script("absent")
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
