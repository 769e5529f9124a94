import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_parallel.py"
CASES = ROOT / "tests" / "cases"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


class MergeFingers(unittest.TestCase):
    def test_swapped_fingers_join(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "merged.spice"
            self.assertEqual(run(CASES / "merge_fingers.spice", target).returncode, 0)
            devices = [line.split() for line in target.read_text().splitlines() if line.startswith("X")]
            self.assertEqual(len(devices), 2)
            nmos = dict(word.split("=") for word in devices[0][6:])
            self.assertEqual(devices[0][1:5], ["out", "in", "vss", "vss"])
            self.assertEqual((nmos["w"], nmos["nf"], nmos["l"]), ("8", "2", "0.5"))
            self.assertAlmostEqual(float(nmos["ad"]), 1.16)
            self.assertAlmostEqual(float(nmos["as"]), 2.32)
            self.assertAlmostEqual(float(nmos["ps"]), 17.16)
            self.assertIn("Cw0 out vss 2.5e-15", target.read_text())

    def test_bad_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "merged.spice"
            self.assertNotEqual(run(CASES / "merge_no_subckt.spice", target).returncode, 0)
            self.assertNotEqual(run(CASES / "no_such_file.spice", target).returncode, 0)


if __name__ == "__main__":
    unittest.main()
