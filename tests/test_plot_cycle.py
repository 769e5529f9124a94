import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "demo"))

import plot_cycle  # noqa: E402

CASES = ROOT / "tests" / "cases"


class ReadColumns(unittest.TestCase):
    def test_known_rows(self):
        time, col, outp, outn = plot_cycle.read_columns(CASES / "cycle_two_rows.txt")
        self.assertEqual(time, [0.0, 2.0])
        self.assertEqual(col, [1.1, 1.0])
        self.assertEqual(outp, [0.86, 1.2])
        self.assertEqual(outn, [0.85, 0.6])

    def test_bad_inputs_fail(self):
        cases = {
            "cycle_short_row.txt": ValueError,
            "cycle_garbled.txt": ValueError,
            "cycle_empty.txt": ValueError,
            "no_such_file.txt": OSError,
        }
        for name, error in cases.items():
            with self.subTest(name=name), self.assertRaises(error):
                plot_cycle.read_columns(CASES / name)

    def test_plot_written(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "cycle.png"
            plot_cycle.main(CASES / "cycle_two_rows.txt", target)
            self.assertEqual(target.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main()
