# Tests of the regulator model's arithmetic and parsing

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ldo, ngspice, records, sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def parameters(**changes):
    """A set worked by hand: A_eff = 21/(1 - 0.3) = 30, R_out = 500 ohm, T = 0.8 x 30 x 20m x 500 = 240."""
    values = dict(beta=0.8, r_div=100e3, vos=-4e-3, vout_held=0.9, a_ea=21.0, gm_ea=50e-6,
                  r_sense=5e3, a_supply=0.9, gm_pass=20e-3, gds_pass=1.99e-3, gm_sense=60e-6,
                  c_gate=0.3e-12, r_snubber=16e3, c_snubber=2.6e-12, c_comp=1e-12, c_out=22e-12,
                  frequency=np.logspace(1, 6, 101), noise_ea=np.full(101, 40e-9),
                  noise_div=np.full(101, 30e-9))
    values.update(changes)
    return ldo.Parameters(**values)


class Equations(unittest.TestCase):

    def test_loop_gain(self):
        print("model: loop gain of the hand-worked set", flush=True)
        p = parameters()
        self.assertAlmostEqual(ldo.adaptive_loop_gain(p), 0.3, places=12)
        self.assertAlmostEqual(ldo.amplifier_gain(p), 30.0, places=9)
        self.assertAlmostEqual(ldo.output_resistance(p), 500.0, places=9)
        self.assertAlmostEqual(ldo.loop_gain(p), 240.0, places=9)

    def test_output_voltage(self):
        # 0.746/0.8 x 240/241 + 0.9/241
        print("model: output voltage by hand, 0.932365145 V", flush=True)
        self.assertAlmostEqual(ldo.output_voltage(parameters()), 0.9323651452, places=9)

    def test_offset_sign(self):
        print("model: a positive offset raises the output", flush=True)
        up = ldo.output_voltage(parameters(vos=+4e-3))
        self.assertAlmostEqual(up, 0.754 / 0.8 * 240 / 241 + 0.9 / 241, places=12)
        self.assertGreater(up, ldo.output_voltage(parameters()))

    def test_loop_gain_of_ten(self):
        # A_eff = 0.875/0.7 = 1.25, T = 0.8 x 1.25 x 20m x 500 = 10; VOUT sits 1/11 of the way from
        # (VREF + Vos)/beta = 0.9375 V to V0 = 0.5 V
        print("model: a loop gain of 10 leaves 1/11 of V0's distance, 39.773 mV", flush=True)
        p = parameters(a_ea=0.875, vos=0.0, vout_held=0.5)
        self.assertAlmostEqual(ldo.loop_gain(p), 10.0, places=12)
        self.assertAlmostEqual(ldo.output_voltage(p), 0.9375 - 0.4375 / 11, places=12)

        # against a loop gain of 1000
        stiff = ldo.output_voltage(parameters(a_ea=87.5, vos=0.0, vout_held=0.5))
        self.assertAlmostEqual(stiff - ldo.output_voltage(p), 0.4375 / 11 - 0.4375 / 1001, places=12)

    def test_held_gate_drops_out(self):
        # holding GATE 50 mV higher asks 50m/30 more of FB and gives 50m x 20m x 500 less of V0
        print("model: the held gate drops out of a linear loop", flush=True)
        moved = parameters(vos=-4e-3 + 0.05 / 30, vout_held=0.9 - 0.05 * 20e-3 * 500)
        self.assertAlmostEqual(ldo.output_voltage(moved), ldo.output_voltage(parameters()), places=12)

    def test_load_regulation(self):
        # -500/241 ohm
        print("model: load regulation by hand, -2.0746888 ohm", flush=True)
        self.assertAlmostEqual(ldo.load_regulation(parameters()), -2.0746887967, places=9)

    def test_line_regulation(self):
        # GATE follows (0.9 - 0.3)/(1 - 0.3) of VDD; 500 x (1.99m + 20m x 0.1428571)/241
        print("model: line regulation by hand, 0.0100563 V/V", flush=True)
        p = parameters()
        self.assertAlmostEqual(ldo.supply_tracking(p), 0.6 / 0.7, places=12)
        self.assertAlmostEqual(ldo.line_regulation(p), 500 * (1.99e-3 + 20e-3 / 7) / 241, places=12)

    def test_tracking_gate_leaves_gds(self):
        print("model: a gate that follows VDD exactly leaves only gds", flush=True)
        p = parameters(a_supply=1.0)
        self.assertAlmostEqual(ldo.line_regulation(p), 500 * 1.99e-3 / 241, places=12)

    def test_noise_in_band(self):
        # 50 nV/rtHz at FB, 1/0.8 x 240/241 at low frequency
        print("model: noise at 10 Hz through the closed loop", flush=True)
        p = parameters()
        expected = 50e-9 / 0.8 * 240 / 241
        self.assertAlmostEqual(ldo.output_noise(p)[0] / expected, 1.0, places=6)

    def test_unity_gain_frequency(self):
        # without the snubber T0/(2 pi b1), b1 = 600k x 0.3p + 500 x 22p + 20m x 600k x 500 x 1p
        # = 6.191 us; the second pole sits near 500 MHz
        print("model: unity-gain frequency by hand, 6.170 MHz", flush=True)
        ugf = ldo.unity_gain_frequency(parameters(c_snubber=0.0))
        self.assertAlmostEqual(ugf / (240 / (2 * np.pi * 6.191e-6)), 1.0, delta=0.01)

    def test_unity_gain_frequency_of_cc(self):
        # R_out = 5 kOhm, so C1/(gm R_out) = 3 fF is small beside Cc: beta gm_EA/(2 pi Cc) = 6.366 MHz
        print("model: unity-gain frequency near beta gm_EA/(2 pi Cc)", flush=True)
        ugf = ldo.unity_gain_frequency(parameters(gds_pass=0.19e-3, c_snubber=0.0))
        self.assertAlmostEqual(ugf / (0.8 * 50e-6 / (2 * np.pi * 1e-12)), 1.0, delta=0.01)

    def test_buffer_has_no_right_half_plane_zero(self):
        # with Cc into CC the numerator is flat, so the phase falls monotonically from 0 to -180
        print("model: the loop's phase never rises, as it would through a feedforward zero", flush=True)
        phase = np.unwrap(np.angle(ldo.loop_gain_at(parameters(c_snubber=0.0), np.logspace(2, 10, 801))))
        self.assertTrue(np.all(np.diff(phase) <= 1e-12))
        self.assertGreater(phase[-1], -np.pi - 1e-6)


class Integration(unittest.TestCase):

    def test_white(self):
        print("model: white noise integrates to S sqrt(band)", flush=True)
        frequency = np.logspace(1, 6, 101)
        rms = ldo.integrate_noise(frequency, np.full(101, 10e-9), 10, 1e6)
        self.assertAlmostEqual(rms, 10e-9 * np.sqrt(1e6 - 10), places=15)

    def test_flicker(self):
        print("model: flicker noise integrates to K sqrt(ln(high/low))", flush=True)
        frequency = np.logspace(1, 6, 101)
        rms = ldo.integrate_noise(frequency, 1e-6 / np.sqrt(frequency), 10, 1e6)
        self.assertAlmostEqual(rms, 1e-6 * np.sqrt(np.log(1e5)), places=15)

    def test_band_outside_spectrum(self):
        print("model: a band beyond the spectrum fails", flush=True)
        with self.assertRaises(ValueError):
            ldo.integrate_noise(np.logspace(2, 6, 5), np.ones(5), 10, 1e6)


class Sweeps(unittest.TestCase):

    def test_crossing_rising_and_falling(self):
        print("model: crossings of a rising and a falling curve", flush=True)
        x = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(sweep.crossing(x, [0, 10, 20, 30], 25, "rising"), 2.5)
        self.assertAlmostEqual(sweep.crossing(x, [30, 20, 10, 0], 25, "falling"), 0.5)

    def test_crossing_missing(self):
        print("model: a target outside the sweep fails", flush=True)
        with self.assertRaises(sweep.SweepError):
            sweep.crossing([0, 1, 2], [0, 1, 2], 5, "short sweep")

    def test_slope_sign(self):
        print("model: slope keeps its sign", flush=True)
        x = np.linspace(0, 1, 11)
        self.assertAlmostEqual(sweep.slope_at(x, 3 - 2 * x, 0.5, 0.1, "line"), -2.0)

    def test_worst_in_both_orders(self):
        print("model: the lowest and highest point in both orders", flush=True)
        low = {"vout": 0.8946, "line_reg": 0.012}
        high = {"vout": 0.9007, "line_reg": 0.015}
        for order in ([low, high], [high, low]):
            self.assertIs(records.worst(order, "vout", -1), low)
            self.assertIs(records.worst(order, "line_reg", +1), high)


def pass_tables(order=1, gm=25e-3, gds=3e-3, gm_sense=80e-6):
    """Gate sweeps of a square-law pass with the given gm, gds and sense gm where it carries 2 mA at
    a gate of 0.55 V and VOUT of 0.9 V, taken in the given order (1 rising, -1 falling)."""
    gate = np.arange(0, 1.4 + 1e-9, 0.5e-3)[::order]
    overdrive = 2 * 2e-3 / gm
    lam = gds / 2e-3

    def current(vout, scale=1.0):
        drive = np.maximum(overdrive + 0.55 - gate, 0)
        return scale * 2e-3 * (drive / overdrive) ** 2 * (1 + lam * (0.9 - vout))

    def table(vout):
        return {"v-sweep": list(gate), "i(vo)": list(current(vout)),
                "i(vsn)": list(current(vout, gm_sense / gm)), "v(vdd)": list(1.08 - current(vout)),
                "i(vg)": list(np.full(len(gate), 0.4e-9))}
    return table(0.9), table(0.895), table(0.905)


def amplifier_tables(order=1, a_ea=20.0, gm_ea=100e-6, r_sense=15e3, a_supply=0.9, isense=5e-6):
    """Feedback sweeps of a linear amplifier that holds GATE at 0.55 V with FB at 0.749 V, in the
    given order."""
    feedback = np.arange(0.72, 0.78 + 1e-9, 0.1e-3)[::order]

    def gate(sense=0.0, supply=0.0):
        return 0.55 + a_ea * (feedback - 0.749) - r_sense * sense + a_supply * supply

    def table(values):
        return {"v-sweep": list(feedback), "v(gate)": list(values)}
    middle = {**table(gate()), "i(vgh)": list(gm_ea * (feedback - 0.749))}
    step = 0.05 * isense
    sides = {"sense_low": table(gate(-step)), "sense_high": table(gate(step)),
             "supply_low": table(gate(supply=-10e-3)), "supply_high": table(gate(supply=10e-3))}
    return middle, sides


class Extraction(unittest.TestCase):

    def test_pass_known_answer(self):
        print("model: gm, gds and sense gm of a known pass, rising and falling sweeps", flush=True)
        for order in (1, -1):
            found = sweep.pass_at_current(*pass_tables(order), 2e-3, 5e-3, 2e-3, "known pass")
            self.assertAlmostEqual(found["gate"], 0.55, places=9)
            self.assertAlmostEqual(found["gm_pass"] / 25e-3, 1.0, places=4)
            self.assertAlmostEqual(found["gds_pass"] / 3e-3, 1.0, places=9)
            self.assertAlmostEqual(found["gm_sense"] / 80e-6, 1.0, places=4)
            self.assertAlmostEqual(found["isense"], 2e-3 * 80e-6 / 25e-3, places=12)
            self.assertAlmostEqual(found["vdd_pin"], 1.078, places=9)

    def test_pass_at_held_gate(self):
        print("model: the pass's currents at a held gate", flush=True)
        for order in (1, -1):
            found = sweep.pass_at_gate(pass_tables(order)[0], 0.55, "held pass")
            self.assertAlmostEqual(found["current"], 2e-3, places=9)
            self.assertAlmostEqual(found["gate_leakage"], 0.4e-9, places=15)

    def test_amplifier_known_answer(self):
        print("model: A_EA, gm_EA, r_sense and a_dd of a known amplifier, both orders", flush=True)
        for order in (1, -1):
            middle, sides = amplifier_tables(order)
            found = sweep.amplifier_at_gate(middle, sides, 0.55, 5e-6, 0.05, 10e-3, 0.25e-3,
                                            "known amplifier")
            self.assertAlmostEqual(found["feedback"], 0.749, places=9)
            self.assertAlmostEqual(found["a_ea"], 20.0, places=6)
            self.assertAlmostEqual(found["gm_ea"], 100e-6, places=12)
            self.assertAlmostEqual(found["r_sense"], 15e3, places=3)
            self.assertAlmostEqual(found["a_supply"], 0.9, places=6)
            self.assertAlmostEqual(sweep.feedback_for_gate(middle, 0.6, "known amplifier"),
                                   0.749 + 0.05 / 20, places=9)

    def test_sign_convention(self):
        print("model: a pass current read into the pass, not out of it, fails", flush=True)
        middle, low, high = pass_tables()
        for table in (middle, low, high):
            table["i(vo)"] = [-value for value in table["i(vo)"]]
        with self.assertRaisesRegex(sweep.SweepError, "positive"):
            sweep.pass_at_current(middle, low, high, -2e-3, 5e-3, 2e-3, "reversed pass")

    def test_amplifier_sign_convention(self):
        print("model: an amplifier whose GATE falls with FB fails", flush=True)
        with self.assertRaisesRegex(sweep.SweepError, "A_EA"):
            sweep.amplifier_at_gate(*amplifier_tables(a_ea=-20.0), 0.55, 5e-6, 0.05, 10e-3,
                                    0.25e-3, "inverted amplifier")

    def test_missing_column(self):
        print("model: a sweep without its sense column fails by name", flush=True)
        middle, low, high = pass_tables()
        del middle["i(vsn)"]
        with self.assertRaisesRegex(sweep.SweepError, r"no column i\(vsn\)"):
            sweep.pass_at_current(middle, low, high, 2e-3, 5e-3, 2e-3, "pass")

    def test_missing_side_sweep(self):
        print("model: an amplifier without its supply sweep fails by name", flush=True)
        middle, sides = amplifier_tables()
        del sides["supply_high"]
        with self.assertRaisesRegex(sweep.SweepError, "no supply_high sweep"):
            sweep.amplifier_at_gate(middle, sides, 0.55, 5e-6, 0.05, 10e-3, 0.25e-3, "amplifier")

    def test_garbled_column(self):
        print("model: a garbled or non-finite value fails, never reads as zero", flush=True)
        for bad, message in (("0.5e-3x", "not a number"), (float("nan"), "not finite")):
            middle, sides = amplifier_tables()
            middle["i(vgh)"][300] = bad
            with self.assertRaisesRegex(sweep.SweepError, message):
                sweep.amplifier_at_gate(middle, sides, 0.55, 5e-6, 0.05, 10e-3, 0.25e-3,
                                        "amplifier")

    def test_short_column(self):
        print("model: columns of different lengths fail", flush=True)
        middle, low, high = pass_tables()
        low["i(vo)"] = low["i(vo)"][:-1]
        with self.assertRaisesRegex(sweep.SweepError, "differ in length"):
            sweep.pass_at_current(middle, low, high, 2e-3, 5e-3, 2e-3, "pass")


class Parsing(unittest.TestCase):

    def test_table(self):
        print("model: a wrdata table", flush=True)
        data = ngspice.table(CASES / "sweep.txt", ["v-sweep", "v(gate)"])
        self.assertEqual(data["v(gate)"], [0.4594, 0.5209, 0.6491])

    def test_table_missing(self):
        print("model: a table that the run never wrote", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "wrote no such table"):
            ngspice.table(CASES / "absent.txt", ["v-sweep"])

    def test_table_garbled(self):
        print("model: a garbled number in a table", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "line 3"):
            ngspice.table(CASES / "sweep_garbled.txt", ["v-sweep", "v(gate)"])

    def test_table_short_row(self):
        print("model: a table row with a field missing", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "2 fields"):
            ngspice.table(CASES / "sweep_short_row.txt", ["v-sweep"])

    def test_table_missing_column(self):
        print("model: a column that the table lacks", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "no column"):
            ngspice.table(CASES / "sweep.txt", ["v(diode)"])

    def test_log_figures(self):
        print("model: figures of a good log", flush=True)
        text = (CASES / "run_good.log").read_text()
        ngspice.check_log("case", 0, text)
        found = ngspice.figures(text)
        self.assertAlmostEqual(ngspice.need(found, "beta", "case"), 0.83333198647)
        self.assertAlmostEqual(ngspice.need(found, "vout", "case"), 0.8952701)

    def test_log_aborted(self):
        print("model: an aborted analysis fails", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "aborted"):
            ngspice.check_log("case", 0, (CASES / "run_aborted.log").read_text())

    def test_log_exit_code(self):
        print("model: a non-zero exit fails", flush=True)
        with self.assertRaisesRegex(ngspice.SimulationError, "code 1"):
            ngspice.check_log("case", 1, (CASES / "run_good.log").read_text())

    def test_log_garbled(self):
        print("model: garbled and missing figures fail", flush=True)
        found = ngspice.figures((CASES / "run_garbled.log").read_text())
        with self.assertRaisesRegex(ngspice.SimulationError, "not a number"):
            ngspice.need(found, "beta", "case")
        with self.assertRaisesRegex(ngspice.SimulationError, "not a finite number"):
            ngspice.need(found, "tap", "case")
        with self.assertRaisesRegex(ngspice.SimulationError, "printed no r_div"):
            ngspice.need(found, "r_div", "case")


class Command(unittest.TestCase):

    def test_outside_signoff(self):
        print("model: the bench refuses to run without the corner's files", flush=True)
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, text=True,
                                    capture_output=True, env={**environment, "TMPDIR": folder})
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not set", result.stderr)
        self.assertNotIn("err_mv", result.stdout)


if __name__ == "__main__":
    unittest.main()
