import cmath
import contextlib
import io
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import datasheet_plots as plots  # noqa: E402

PlotError = plots.PlotError
CELLS = ("wrac_cmff", "wrac_out", "wrac_sample", "wrac_bias")


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as handle:
        for index, point in enumerate(scale):
            handle.write(" ".join(f"{point:.10e} {vector[index]:.10e}" for vector in vectors) + "\n")


def schematic_cells(path):
    text = "".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)
    path.write_text(text)


# SETTLING RECORD
def settle_record(step=1.0, tau=8e-9, edge=300e-9, rising=True, bump=None, end=400e-9):
    times = [index * 0.05e-9 for index in range(int(round(end / 0.05e-9)) + 1)]
    phase, diff = [], []
    for time in times:
        level = min(max((time - edge) / 0.3e-9, 0), 1)
        phase.append(1.8 * (level if rising else 1 - level))
        value = step * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0.0
        if bump and bump[0] <= time <= bump[1]:
            value += 5e-3 * step
        diff.append(value)
    return times, diff, phase


def expected_settling(step, tau):
    read = plots.SETTLE_READ_NS * 1e-9
    final = step * (1 - math.exp(-read / tau))
    return -tau * math.log(1e-3 * abs(final) / abs(step) + math.exp(-read / tau))


class ReadWrdata(unittest.TestCase):
    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "two.txt"
            path.write_text(" 0 1.5 0 -2\n\n 1e-9 1.25 1e-9 3\n")
            self.assertEqual(plots.read_wrdata(path, 2), [[0.0, 1.5, -2.0], [1e-9, 1.25, 3.0]])

    def test_bad_inputs_fail(self):
        cases = {
            "short_row": " 0 1 0 2\n 1 1 1\n",
            "garbled": " 0 1 0 2\n 1 x 1 2\n",
            "not_finite": " 0 1 0 2\n 1 nan 1 2\n",
            "scales_disagree": " 0 1 0 2\n 1 1 2 2\n",
            "scale_falls": " 1 1 1 2\n 0 1 0 2\n",
            "one_row": " 0 1 0 2\n",
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                path = pathlib.Path(folder) / f"{name}.txt"
                path.write_text(text)
                with self.subTest(name=name), self.assertRaises(PlotError):
                    plots.read_wrdata(path, 2)
            with self.assertRaises(PlotError):
                plots.read_wrdata(pathlib.Path(folder) / "missing.txt", 2)


class Settling(unittest.TestCase):
    def test_known_exponential(self):
        for tau in (4e-9, 8e-9):
            with self.subTest(tau=tau):
                times, diff, phase = settle_record(tau=tau)
                edge, final, settle = plots.settling(times, diff, phase, 1.8)
                self.assertAlmostEqual(edge, 300e-9, delta=1e-15)
                self.assertAlmostEqual(final, 1 - math.exp(-96 / (tau * 1e9)), delta=1e-6)
                self.assertAlmostEqual(settle, expected_settling(1.0, tau), delta=0.05e-9)

    def test_negative_step(self):
        times, diff, phase = settle_record(step=-1.0)
        self.assertAlmostEqual(plots.settling(times, diff, phase, 1.8)[2],
                               expected_settling(-1.0, 8e-9), delta=0.05e-9)

    def test_last_exit_from_the_band_counts(self):
        settled = expected_settling(1.0, 8e-9)
        times, diff, phase = settle_record(bump=(370e-9, 372e-9))
        self.assertAlmostEqual(plots.settling(times, diff, phase, 1.8)[2], 72e-9, delta=0.1e-9)
        times, diff, phase = settle_record(bump=(320e-9, 322e-9))
        self.assertAlmostEqual(plots.settling(times, diff, phase, 1.8)[2], settled, delta=0.05e-9)

    def test_bad_records_fail(self):
        cases = {
            "falling_edge": settle_record(rising=False),
            "late_edge": settle_record(edge=310e-9),
            "short_record": settle_record(end=390e-9),
        }
        for name, (times, diff, phase) in cases.items():
            with self.subTest(name=name), self.assertRaises(PlotError):
                plots.settling(times, diff, phase, 1.8)
        times, diff, phase = settle_record()
        with self.assertRaises(PlotError):
            plots.settling(times, [0.0] * len(times), phase, 1.8)
        with self.assertRaises(PlotError):
            plots.settling(times, [1.0] * len(times), phase, 1.8)


# LOOP GAIN
def two_pole_loop(gain=1000.0, pole1=1e4, pole2=20e6, sign=1):
    freqs = [10 ** (3 + index / 20) for index in range(141)]
    mags, degrees = [], []
    previous = 0.0
    for freq in freqs:
        value = sign * gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
        phase = math.degrees(cmath.phase(value))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        previous = phase
        mags.append(abs(value))
        degrees.append(phase)
    return freqs, mags, degrees


def exact_crossover(gain=1000.0, pole1=1e4, pole2=20e6):
    low, high = pole1, 10 * gain * pole1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)) > 1:
            low = middle
        else:
            high = middle
    return low


class PhaseMargin(unittest.TestCase):
    def test_known_two_pole_loop(self):
        for pole2 in (20e6, 5e6):
            with self.subTest(pole2=pole2):
                unity, margin = plots.phase_margin(*two_pole_loop(pole2=pole2))
                crossover = exact_crossover(pole2=pole2)
                expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / pole2))
                self.assertAlmostEqual(unity / crossover, 1, delta=0.01)
                self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_first_crossing_counts(self):
        freqs = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
        for mags, crossover in (([10, 3, 0.5, 2, 0.1, 0.01], 10 ** 4.6131), ([10, 5, 3, 2, 0.1, 0.01], 10 ** 6.2314)):
            with self.subTest(mags=mags):
                self.assertAlmostEqual(plots.phase_margin(freqs, mags, [0, -30, -60, -90, -120, -150])[0] / crossover,
                                       1, delta=1e-3)

    def test_bad_loops_fail(self):
        cases = {
            "positive_feedback": two_pole_loop(sign=-1),
            "never_crosses": two_pole_loop(gain=0.5),
            "starts_below_one": ([1e3, 1e4], [0.9, 0.5], [0, -10]),
            "never_falls": ([1e3, 1e4], [10, 5], [0, -10]),
        }
        for name, loop in cases.items():
            with self.subTest(name=name), self.assertRaises(PlotError):
                plots.phase_margin(*loop)


class Netlists(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        for sub in ("circuits", "build/merged"):
            (self.root / sub).mkdir(parents=True)
        (self.root / "circuits" / "block.spice").write_text(
            ".subckt block a b\n* LOADS\nr1 a b 1k $ wire\nx1 a b\n+ cell\n.ends block\n")
        (self.root / "build" / "merged" / "block.spice").write_text(
            ".subckt block a b\nr1 a b 1k\nc0 a b 1f\n.ends block\n")

    def tearDown(self):
        self.folder.cleanup()

    def kind(self, text):
        cells = self.root / "cells.spice"
        cells.write_text(text)
        return plots.netlist_kind(cells, "block", self.root)

    def test_kinds(self):
        self.assertEqual(self.kind("* run\n.subckt block a b\nx1 a b cell\nr1 a b 1k\n.ends block\n"), "schematic")
        self.assertEqual(self.kind(".subckt block a b\nc0 a b 1f\nr1  a b 1k\n.ends\n"), "extracted")

    def test_unknown_or_missing_fails(self):
        for text in (".subckt block a b\nr1 a b 2k\n.ends\n", ".subckt other a b\n.ends\n",
                     ".subckt block a b\nr1 a b 1k\n"):
            with self.subTest(text=text), self.assertRaises(PlotError):
                self.kind(text)
        with self.assertRaises(PlotError):
            plots.netlist_kind(self.root / "missing.spice", "block", self.root)


# The deck prints out_cm into run.log, and the measurement script prints vocm_err_mv into post.log.
def write_cmsweep_logs(folder, offsets_mv, error_scale=1):
    folder = pathlib.Path(folder)
    (folder / "run.log").write_text("".join(f"out_cm              =  {0.9 + offset / 1e3:.6e}\n"
                                            for offset in offsets_mv))
    (folder / "post.log").write_text("".join(f"vocm_err_mv = {abs(offset) * error_scale:.10e}\n"
                                             for offset in offsets_mv))


class CmsweepOffsets(unittest.TestCase):
    def test_signed_offsets(self):
        with tempfile.TemporaryDirectory() as folder:
            write_cmsweep_logs(folder, [-12.5, 3, 0, 7, -1, 2, 30, -30, 4])
            offsets = plots.cmsweep_offsets(pathlib.Path(folder))
            self.assertEqual(len(offsets), 9)
            self.assertAlmostEqual(offsets[0], -12.5, delta=1e-6)
            self.assertAlmostEqual(offsets[6], 30, delta=1e-6)


class PrintedValues(unittest.TestCase):
    def test_values_and_bad_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("vocm_err_mv = 1.5\nfs_err_pct = 9\nvocm_err_mv = 2.5e+01\nx vocm_err_mv = 7\n")
            self.assertEqual(plots.printed_values(log, "vocm_err_mv"), [1.5, 25.0])
            for text in ("vocm_err_mv = abc\n", "vocm_err_mv = nan\n"):
                log.write_text(text)
                with self.subTest(text=text), self.assertRaises(PlotError):
                    plots.printed_values(log, "vocm_err_mv")
            with self.assertRaises(PlotError):
                plots.printed_values(pathlib.Path(folder) / "missing.log", "vocm_err_mv")


# WHOLE PLOTS
class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = pathlib.Path(self.folder.name) / "run"

    def tearDown(self):
        self.folder.cleanup()

    def corner(self, bench, corner, deck="run.sp"):
        folder = self.run / "spec" / bench / corner
        folder.mkdir(parents=True)
        schematic_cells(folder / "cells.spice")
        (folder / deck).write_text("* run\n.temp 85\n.param vdd=1.62\n")
        return folder

    def check_png(self, arguments, target):
        self.assertEqual(plots.main(arguments), 0)
        self.assertEqual(target.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def check_fails(self, arguments):
        message = io.StringIO()
        with contextlib.redirect_stderr(message):
            self.assertEqual(plots.main(arguments), 1)
        self.assertIn(f"datasheet_plots {arguments[0]}:", message.getvalue())

    def test_settle(self):
        folder = self.corner("settle", "ss_hot")
        times, diff, phase = settle_record()
        high = [1.62] * len(times)
        vectors = [high] * 12 + [phase, [0.9 + value / 2 for value in diff], [0.9 - value / 2 for value in diff]]
        write_wrdata(folder / "settle_pins.txt", times, *vectors)
        target = pathlib.Path(self.folder.name) / "settle.png"
        self.check_png(["settle", str(self.run), "ss_hot", str(target)], target)

        vectors[4] = [0.0] * len(times)
        write_wrdata(folder / "settle_pins.txt", times, *vectors)
        self.check_fails(["settle", str(self.run), "ss_hot", str(target)])

    def test_loop(self):
        folder = self.corner("model", "tt", "header.spice")
        freqs, mags, degrees = two_pole_loop()
        write_wrdata(folder / "model_loop.txt", freqs, mags, degrees)
        target = pathlib.Path(self.folder.name) / "loop.png"
        self.check_png(["loop", str(self.run), "tt", str(target)], target)

    def test_noise(self):
        folder = self.corner("noise_density", "tt")
        freqs = [10 ** (3 + index / 20) for index in range(141)]
        write_wrdata(folder / "noise_density.txt", freqs, [1e-7 / math.sqrt(1 + (f / 1e7) ** 2) for f in freqs])
        (folder / "run.log").write_text("amplify_uv = 3.96e+02\n")
        target = pathlib.Path(self.folder.name) / "noise.png"
        self.check_png(["noise", str(self.run), "tt", str(target)], target)

        (folder / "run.log").write_text("")
        self.check_fails(["noise", str(self.run), "tt", str(target)])

        (folder / "run.log").write_text("amplify_uv = 3.96e+02\n")
        write_wrdata(folder / "noise_density.txt", freqs, [0.0 for f in freqs])
        self.check_fails(["noise", str(self.run), "tt", str(target)])

    def test_cmsweep(self):
        for corner in plots.CORNERS:
            folder = self.corner("cmsweep", corner)
            write_cmsweep_logs(folder, range(-4, 5))
        target = pathlib.Path(self.folder.name) / "cmsweep.png"
        self.check_png(["cmsweep", str(self.run), str(target)], target)

        for offsets, scale in ((range(8), 1), (range(9), 2)):
            write_cmsweep_logs(folder, offsets, scale)
            self.check_fails(["cmsweep", str(self.run), str(target)])
        write_cmsweep_logs(folder, range(-4, 5))
        (folder / "post.log").unlink()
        self.check_fails(["cmsweep", str(self.run), str(target)])

    def test_missing_run_fails(self):
        target = pathlib.Path(self.folder.name) / "none.png"
        for arguments in (["settle", str(self.run), "ss_hot"], ["loop", str(self.run), "tt"],
                          ["noise", str(self.run), "tt"], ["cmsweep", str(self.run)]):
            with self.subTest(plot=arguments[0]):
                self.check_fails(arguments + [str(target)])
        self.assertFalse(target.exists())


if __name__ == "__main__":
    unittest.main()
