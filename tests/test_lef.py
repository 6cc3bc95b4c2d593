# Tests of the LEF abstract writer

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "kreslo_lef.py")
TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

sys.path.insert(0, CASES)
import lef_cases  # noqa: E402


def parse(path):
    """Read back the writer's own LEF: size, origin, pins and obstructions, in um."""
    macro = {"pins": {}, "obs": []}
    section = layer = None
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "SIZE":
                macro["size"] = (float(words[1]), float(words[3]))
            elif words[0] == "ORIGIN":
                macro["origin"] = (float(words[1]), float(words[2]))
            elif words[0] == "PIN":
                section = macro["pins"].setdefault(words[1], {"layers": {}})
            elif words[0] in ("USE", "DIRECTION") and section is not None:
                section[words[0]] = words[1]
            elif words[0] == "OBS":
                section = "obs"
            elif words[0] == "LAYER":
                layer = words[1]
                if section == "obs":
                    macro["obs"].append((layer, []))
                else:
                    section["layers"].setdefault(layer, [])
            elif words[0] == "RECT":
                rect = tuple(float(word) for word in words[1:5])
                if section == "obs":
                    macro["obs"][-1][1].append(rect)
                else:
                    section["layers"][layer].append(rect)
    return macro


def area(rects):
    shapes = db.Region()
    for x1, y1, x2, y2 in rects:
        shapes.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return shapes.merged().area() / 1e6, shapes


class LefTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lef_")
        self.output = os.path.join(self.folder, "out", "case.lef")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_writer(self, gds, cell, ports, tech=TECH):
        command = [sys.executable, SCRIPT, "--tech", tech, gds, cell, os.path.join(CASES, ports), self.output]
        result = subprocess.run(command, capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def write_good(self, builder, cell, ports, **options):
        gds = builder(os.path.join(self.folder, f"{cell}.gds"), **options)
        code, output = self.run_writer(gds, cell, ports)
        self.assertEqual(code, 0, output)
        return parse(self.output)

    def assert_fails(self, gds, cell, ports, message, tech=TECH):
        # Plant an abstract from an earlier run, which a failed run must not leave behind
        os.makedirs(os.path.dirname(self.output), exist_ok=True)
        with open(self.output, "w") as handle:
            handle.write("MACRO stale\nEND stale\n")
        code, output = self.run_writer(gds, cell, ports, tech)
        print(f"  writer said: {output.strip().splitlines()[-1]}", flush=True)
        self.assertEqual(code, 1, output)
        self.assertIn(message, output)
        self.assertFalse(os.path.exists(self.output), "a LEF was left behind by a failed run")
        self.assertEqual([name for name in os.listdir(os.path.dirname(self.output))], [])

    def assert_block(self, macro, size, origin, rect):
        self.assertEqual(macro["size"], size)
        self.assertEqual(macro["origin"], origin)
        self.assertEqual(macro["pins"]["A"]["layers"], {"Metal2": [rect]})
        self.assertEqual(macro["pins"]["A"]["USE"], "SIGNAL")
        self.assertEqual(macro["pins"]["A"]["DIRECTION"], "INPUT")
        self.assertEqual(macro["pins"]["VSS"]["USE"], "GROUND")

        # one OBS layer for each routing layer, drawn or not
        self.assertEqual([layer for layer, _ in macro["obs"]], ROUTING)
        obs = dict(macro["obs"])
        x1, y1 = -origin[0], -origin[1]
        outline = (x1, y1, x1 + size[0], y1 + size[1])
        for layer in ROUTING[2:]:
            self.assertEqual(obs[layer], [outline], layer)

        # Metal2 is covered but for A's window: A grown by 0.24 um (M2 beside a wide line) with its
        # 1 um strip to the edge, 3.77 by 1.08 um, less the 0.24 by 0.2 um stub of A's own wire
        metal2, region = area(obs["Metal2"])
        self.assertAlmostEqual(metal2, 60.0 - 3.77 * 1.08 + 0.24 * 0.2, places=6)
        self.assertTrue((region & area([rect])[1]).is_empty(), "OBS overlaps pin A")

        # Metal1 is covered above the VSS rail grown by 0.22 um
        self.assertAlmostEqual(area(obs["Metal1"])[0], 60.0 - 10.0 * 0.62, places=6)

    # the 2.53 by 0.6 um pin, whole in both orientations
    def test_pin_horizontal(self):
        print("case pin_horizontal: A is 2.53 um along x", flush=True)
        macro = self.write_good(lef_cases.pin_block, "pinblock", "pinblock.ports")
        self.assert_block(macro, (10.0, 6.0), (1.0, 0.5), (0.0, 2.0, 2.53, 2.6))

    def test_pin_vertical(self):
        print("case pin_vertical: A is 2.53 um along y", flush=True)
        macro = self.write_good(lef_cases.pin_block, "pinblock", "pinblock.ports", transposed=True)
        self.assert_block(macro, (6.0, 10.0), (0.5, 1.0), (2.0, 0.0, 2.6, 2.53))

    def test_own_track_to_edge(self):
        print("case own_track_to_edge: IB's own track reaches the edge and joins the pin", flush=True)
        macro = self.write_good(lef_cases.reach_block, "reach", "reach.ports")
        self.assertEqual(sorted(macro["pins"]["IB"]["layers"]["Metal2"]),
                         [(0.0, 1.0, 0.5, 1.3), (0.5, 1.0, 1.1, 1.3)])

    # inputs that must fail
    def test_missing_label(self):
        print("case missing_label: A is drawn without its label", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"), label=False)
        self.assert_fails(gds, "pinblock", "pinblock.ports", "no label on any metal for A")

    def test_garbled_gds(self):
        print("case garbled_gds: the GDS is cut short", flush=True)
        good = lef_cases.pin_block(os.path.join(self.folder, "good.gds"))
        gds = lef_cases.garbled(os.path.join(self.folder, "pinblock.gds"), good)
        self.assert_fails(gds, "pinblock", "pinblock.ports", "cannot read the GDS")

    def test_pin_not_in_layout(self):
        print("case pin_not_in_layout: the port table names EXTRA", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"))
        self.assert_fails(gds, "pinblock", "pinblock_extra.ports", "no label on any metal for EXTRA")

    def test_label_not_in_table(self):
        print("case label_not_in_table: A is labelled but not listed", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"))
        self.assert_fails(gds, "pinblock", "pinblock_short.ports", "label A on Metal2")

    def test_bad_direction(self):
        print("case bad_direction: the port table gives A a direction LEF lacks", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"))
        self.assert_fails(gds, "pinblock", "pinblock_bad.ports", "DIRECTION SIDEWAYS of A")

    def test_wrong_cell(self):
        print("case wrong_cell: the GDS has no cell of the name given", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"))
        self.assert_fails(gds, "ldo_ea", "pinblock.ports", "has no cell ldo_ea")

    def test_missing_tech(self):
        print("case missing_tech: the technology LEF of a kit nokit that is not here", flush=True)
        gds = lef_cases.pin_block(os.path.join(self.folder, "pinblock.gds"))
        tech = os.path.join(self.folder, "nokit", "nokit_tech.lef")
        self.assert_fails(gds, "pinblock", "pinblock.ports", "technology LEF", tech)

    def test_boxed_pin(self):
        print("case boxed_pin: IB is ringed by another net on its own layer", flush=True)
        gds = lef_cases.boxed_block(os.path.join(self.folder, "boxed.gds"))
        self.assert_fails(gds, "boxed", "boxed.ports", "pin IB has no clear way on Metal2")


if __name__ == "__main__":
    unittest.main(verbosity=2)
