import sys
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_bench import BenchError, parse  # noqa: E402

GOOD = """plan = 3
case first: pass (count 988, expected 987.6)
info: a note
case second: FAIL (error 0, expected 1)
case third: pass (32 of 32 codes reached)
done = 3
tb/notch_ctrl_tb.sv:750: $finish called at 2387578001 (1ps)
"""


class ParseTest(unittest.TestCase):

    def test_cases_in_order_with_their_verdicts(self):
        cases = parse(GOOD)
        self.assertEqual([name for name, _, _ in cases], ["first", "second", "third"])
        self.assertEqual([passed for _, passed, _ in cases], [True, False, True])
        self.assertEqual(cases[1][2], "error 0, expected 1")

    def test_every_case_failing_is_counted(self):
        text = GOOD.replace(": pass (", ": FAIL (")
        self.assertEqual(sum(not passed for _, passed, _ in parse(text)), 3)

    def test_missing_case_line(self):
        with self.assertRaises(BenchError):
            parse(GOOD.replace("case third: pass (32 of 32 codes reached)\n", ""))

    def test_missing_done_or_finish(self):
        with self.assertRaises(BenchError):
            parse(GOOD.replace("done = 3\n", ""))
        with self.assertRaises(BenchError):
            parse(GOOD.split("tb/notch_ctrl_tb.sv")[0])

    def test_plan_against_done(self):
        with self.assertRaises(BenchError):
            parse(GOOD.replace("plan = 3", "plan = 4"))
        with self.assertRaises(BenchError):
            parse(GOOD.replace("done = 3", "done = 2"))

    def test_garbled_lines(self):
        for bad in ("case second: fail (lower case)", "case second: pass", "case: pass (no name)",
                    "ERROR: something", "plan = three"):
            with self.assertRaises(BenchError, msg=bad):
                parse(GOOD.replace("info: a note", bad))

    def test_name_twice(self):
        with self.assertRaises(BenchError):
            parse(GOOD.replace("case third:", "case first:"))

    def test_time_limit(self):
        text = GOOD.replace("case third: pass (32 of 32 codes reached)",
                            "case time_limit: FAIL (bench still running)")
        with self.assertRaises(BenchError):
            parse(text)

    def test_empty(self):
        with self.assertRaises(BenchError):
            parse("")


if __name__ == "__main__":
    unittest.main()
