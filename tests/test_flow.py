# Tests of the flow script's report parsing

import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")

spec = importlib.util.spec_from_file_location("flow", os.path.join(HERE, "..", "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class TimingTest(unittest.TestCase):

    def test_known_answer(self):
        print("case timing_known: expecting 14.7703 and 0.0710 ns", flush=True)
        setup, hold = flow.parse_timing(case("timing_known.log"))
        self.assertEqual(setup, 14.7703)
        self.assertEqual(hold, 0.0710)

    def test_worst_in_both_orders(self):
        for name in ("timing_slow_worse.log", "timing_fast_worse.log"):
            print(f"case {name}: expecting -0.25 and -0.03 ns", flush=True)
            setup, hold = flow.parse_timing(case(name))
            self.assertEqual(setup, -0.25)
            self.assertEqual(hold, -0.03)

    def test_failing_reports(self):
        for name in ("timing_missing_corner.log", "timing_garbled.log", "timing_unconstrained.log"):
            print(f"case {name}: expecting an error", flush=True)
            with self.assertRaises(flow.FlowError):
                flow.parse_timing(case(name))

    def test_empty_report(self):
        print("case empty timing report: expecting an error", flush=True)
        with self.assertRaises(flow.FlowError):
            flow.parse_timing("")

    def test_repeated_line(self):
        print("case repeated timing line: expecting an error", flush=True)
        with self.assertRaises(flow.FlowError):
            flow.parse_timing(case("timing_known.log") + "timing fast hold 0.0710\n")


class RouteTest(unittest.TestCase):

    def test_known_answer(self):
        print("case route_clean: expecting 0 violations", flush=True)
        self.assertEqual(flow.parse_route(case("route_clean.log"), ""), 0)
        print("case route_left: expecting 3 violations", flush=True)
        self.assertEqual(flow.parse_route(case("route_left.log"), case("route_left.rpt")), 3)

    def test_failing_reports(self):
        failing = [("route_unfinished.log", ""), ("route_garbled.log", ""), ("route_clean.log", None),
                   ("route_clean.log", case("route_left.rpt")), ("route_left.log", ""), ("", "")]
        for log, drc in failing:
            print(f"case {log or 'empty log'} with {'no' if drc is None else 'an empty' if drc == '' else 'a filled'}"
                  " DRC report: expecting an error", flush=True)
            with self.assertRaises(flow.FlowError):
                flow.parse_route(case(log) if log else "", drc)


if __name__ == "__main__":
    unittest.main()
