import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class DemoKitTest(unittest.TestCase):
    def test_wrong_pdk_root_stops_demo(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = os.path.join(folder, "nokit")
            os.mkdir(kit)
            run = subprocess.run(["make", "-s", "demo", f"PDK_ROOT={kit}"], cwd=ROOT,
                                 capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("PDK_ROOT", run.stderr)
        self.assertIn(kit, run.stderr)


if __name__ == "__main__":
    unittest.main()
