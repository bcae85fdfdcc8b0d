"""Tests of bench/benchmark.py's runs-per-entry figures: the percentile, a worker's
entries.json and its counts per bench kind. Run by ctest (BenchmarkCounts)."""
import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchmark  # noqa: E402


class Percentiles(unittest.TestCase):
    def test_nearest_rank_in_both_orders(self):
        # 10 values: the 90th percentile is the 9th smallest, whatever the order
        xs = [4, 9, 3, 12, 5, 6, 7, 8, 10, 40]
        self.assertEqual(benchmark.nearest_rank(xs, 90), 12)
        self.assertEqual(benchmark.nearest_rank(list(reversed(xs)), 90), 12)
        # just past a rank: 11 values, ceil(9.9) = 10th smallest
        self.assertEqual(benchmark.nearest_rank(xs + [1], 90), 12)
        self.assertEqual(benchmark.nearest_rank([5], 90), 5)
        self.assertEqual(benchmark.nearest_rank([5, 7], 100), 7)

    def test_no_values_or_a_wrong_percentile_fails(self):
        with self.assertRaises(ValueError):
            benchmark.nearest_rank([], 90)
        with self.assertRaises(ValueError):
            benchmark.nearest_rank([1, 2], 0)
        with self.assertRaises(ValueError):
            benchmark.nearest_rank([1, 2], 100.5)


class Entries(unittest.TestCase):
    def write(self, root, run_id, entries):
        d = os.path.join(root, "tt_025C_1v80", "cellx")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "entries.json"), "w") as f:
            json.dump({"run_id": run_id, "entries": entries}, f)

    def test_counts_by_kind_and_role(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "r1", [
                {"bench": "flop_setup", "role": "grid", "points": 9, "repeats": 1},
                {"bench": "flop_setup", "role": "refined", "points": 4, "repeats": 0},
                {"bench": "flop_setup", "role": "check", "points": 2, "repeats": 0, "checked": True},
                {"bench": "flop_setup", "role": "check", "points": 7, "repeats": 0, "checked": False},
                {"bench": "flop_delay", "role": "grid", "points": 6, "repeats": 0},
            ])
            ents, why = benchmark.load_entries(root, "cellx", "tt_025C_1v80", "r1")
            self.assertEqual(why, "")
            c = benchmark.entry_counts(ents)
            self.assertEqual(sorted(c), ["flop_setup"])
            self.assertEqual(c["flop_setup"]["entry"], [9, 4])
            self.assertEqual(c["flop_setup"]["refined"], [4])
            self.assertEqual(c["flop_setup"]["check"], [2, 7])
            self.assertEqual(c["flop_setup"]["bracket"], 1)

    def test_missing_other_run_or_garbled_entries(self):
        with tempfile.TemporaryDirectory() as root:
            ents, why = benchmark.load_entries(root, "cellx", "tt_025C_1v80", "r1")
            self.assertIsNone(ents)
            self.assertEqual(why, "no entries.json")
            self.write(root, "r0", [])
            ents, why = benchmark.load_entries(root, "cellx", "tt_025C_1v80", "r1")
            self.assertIsNone(ents)
            self.assertEqual(why, "entries.json of run r0")
            self.write(root, "r1", [{"bench": "setup", "role": "grid"}])
            with self.assertRaises(SystemExit):
                benchmark.load_entries(root, "cellx", "tt_025C_1v80", "r1")
            with self.assertRaises(SystemExit):
                benchmark.entry_counts([{"bench": "setup", "role": "other", "points": 1, "repeats": 0}])


if __name__ == "__main__":
    unittest.main()
