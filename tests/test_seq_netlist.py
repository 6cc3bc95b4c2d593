# Tests of the sequencer netlist writer

import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "seq_netlist.py")
CELLS = os.path.join(HERE, "cases", "seq_netlist", "cells.spice")


def blackbox(*ports):
    return {"attributes": {"blackbox": "1"}, "cells": {}, "netnames": {},
            "ports": {name: {"direction": direction, "bits": [index + 2]}
                      for index, (name, direction) in enumerate(ports)}}


def routed():
    """A routed design in Yosys JSON: ports in alphabetical order, a dummy load with its output
    open, and a fill cell with no pins."""
    top = {
        "ports": {"a": {"direction": "input", "bits": [4]},
                  "clk": {"direction": "input", "bits": [2]},
                  "q": {"direction": "output", "bits": [3]}},
        "cells": {
            "_1_": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}},
            "_2_": {"type": "sg13g2_buf_1", "connections": {"A": [5], "X": [3]}},
            "clkload0": {"type": "sg13g2_inv_1", "connections": {"A": [2]}},
            "FILLER_0": {"type": "sg13g2_fill_1", "connections": {}},
        },
        "netnames": {"a": {"bits": [4]}, "clk": {"bits": [2]}, "q": {"bits": [3]}, "mid": {"bits": [5]}},
    }
    return {"modules": {"kreslo_seq": top,
                        "sg13g2_inv_1": blackbox(("A", "input"), ("Y", "output")),
                        "sg13g2_buf_1": blackbox(("A", "input"), ("X", "output")),
                        "sg13g2_fill_1": blackbox()}}


class NetlistWriter(unittest.TestCase):

    def write(self, design, *options):
        """Run the writer on a design and return its exit code and the netlist, or None."""
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "design.json")
            output = os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                json.dump(design, handle)
            result = subprocess.run([sys.executable, SCRIPT, source, CELLS, "--name", "seq", "-o", output, *options],
                                    capture_output=True, text=True)
            if not os.path.exists(output):
                return result.returncode, None
            with open(output) as handle:
                return result.returncode, handle.read()

    def test_ports_in_given_order(self):
        for order in ("clk,q,a", "q,a,clk"):
            print(f"seq netlist: ports in the order {order}", flush=True)
            code, netlist = self.write(routed(), "--ports", order)
            self.assertEqual(code, 0)
            self.assertIn(f".subckt seq {order.replace(',', ' ')} VDD VSS\n", netlist)

    def test_cells_in_kit_order(self):
        print("seq netlist: cells wired in the kit's pin order", flush=True)
        code, netlist = self.write(routed(), "--ports", "clk,a,q")
        lines = netlist.splitlines()
        self.assertIn("X2 mid a VDD VSS sg13g2_inv_1", lines)
        self.assertIn("X3 q mid VDD VSS sg13g2_buf_1", lines)
        self.assertIn("X1 VDD VSS sg13g2_fill_1", lines)

    def test_open_output_gets_its_own_node(self):
        print("seq netlist: a dummy load's open output", flush=True)
        code, netlist = self.write(routed(), "--ports", "clk,a,q")
        self.assertIn("X4 open4_Y clk VDD VSS sg13g2_inv_1", netlist.splitlines())

    def test_open_input_fails(self):
        print("seq netlist: an open input must fail", flush=True)
        design = routed()
        design["modules"]["kreslo_seq"]["cells"]["_2_"]["connections"] = {"X": [3]}
        code, netlist = self.write(design, "--ports", "clk,a,q")
        self.assertNotEqual(code, 0)
        self.assertIsNone(netlist)

    def test_wrong_port_lists_fail(self):
        for order in ("clk,a", "clk,a,q,rst_n", "clk,a,a", "clk,a,x"):
            print(f"seq netlist: --ports {order} must fail", flush=True)
            code, netlist = self.write(routed(), "--ports", order)
            self.assertNotEqual(code, 0)
            self.assertIsNone(netlist)

    def test_garbled_json_fails(self):
        print("seq netlist: a design with no top module must fail", flush=True)
        code, netlist = self.write({"modules": {}}, "--ports", "clk,a,q")
        self.assertNotEqual(code, 0)
        self.assertIsNone(netlist)


if __name__ == "__main__":
    unittest.main()
