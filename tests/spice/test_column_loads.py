# Column load script tests
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "spice"))
import column_loads  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "..", "cases", "column_loads_small.spice")


def femtofarads(loads):
    return {net: round(value * 1e15, 6) for net, value in loads.items()}


class Totals(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines = handle.readlines()

    def test_known_totals(self):
        print("column_loads: totals of the small case")
        loads = femtofarads(column_loads.column_loads(self.lines))
        # WL0 carries 1.5 fF and the other fifteen 2.0 fF, so the mean is 1.96875 fF
        self.assertEqual(loads, {"WL": 1.96875, "PRE_N": 0.25, "WE": 1.5, "SAE": 7.0, "LE": 3.0})

    def test_coupling_counts_on_both_nets(self):
        totals = column_loads.net_totals(["Cw0 SAE LE 3e-15\n"])
        self.assertEqual(femtofarads(totals), {"SAE": 3.0, "LE": 3.0})

    def test_missing_line_fails(self):
        lines = [line for line in self.lines if " WE " not in line]
        with self.assertRaises(ValueError):
            column_loads.column_loads(lines)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            column_loads.net_totals(["Cw0 SAE VSS 4.0ef\n"])

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            column_loads.net_totals(["Cw0 SAE 4e-15\n"])

    def test_no_capacitor_fails(self):
        with self.assertRaises(ValueError):
            column_loads.net_totals(["X0 bl WL0 q VSS sg13_lv_nmos\n"])


class TableFile(unittest.TestCase):
    def test_written_table_reads_back(self):
        loads = {"WL": 1.658e-15, "PRE_N": 0.983e-15, "WE": 1.491e-15, "SAE": 6.907e-15, "LE": 0.949e-15}
        with tempfile.NamedTemporaryFile("w+", suffix=".csv", delete=False) as handle:
            column_loads.write(loads, handle, "a test")
        self.addCleanup(os.unlink, handle.name)
        self.assertEqual(femtofarads(column_loads.read(handle.name)), femtofarads(loads))

    def test_table_without_header_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("WL,1.0\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(ValueError):
            column_loads.read(handle.name)

    def test_table_missing_a_line_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("net,femtofarads\nWL,1.0\nSAE,6.9\n")
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(ValueError):
            column_loads.read(handle.name)


if __name__ == "__main__":
    unittest.main()
