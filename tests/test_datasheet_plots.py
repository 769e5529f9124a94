import contextlib
import io
import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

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


def write_table(path, names, scale, *vectors):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for index, point in enumerate(scale):
            handle.write(" " + " ".join(f"{value:.10e}" for value in (point,) + tuple(v[index] for v in vectors))
                         + "\n")


# SETTLING RECORDS
# A 1.2 V step at the amplify edge (300 ns). The normal run ends at 400 ns and falls back to zero
# after the read instant (396 ns), while the held run goes on settling to 700 ns. With an 8 ns time
# constant the output leaves the 0.1% band at 8 ln(1000) = 55.26 ns, and with 20 ns at 138.16 ns.
SETTLE_STEP = 1.2


def settle_step(time, tau):
    return SETTLE_STEP * (1 - math.exp(-(time - 300e-9) / tau)) if time > 300e-9 else 0.0


def settle_record(tau=8e-9):
    times = [index * 0.05e-9 for index in range(8001)]
    phase, diff = [], []
    for time in times:
        phase.append(1.8 * min(max((time - 300e-9) / 0.3e-9, 0), 1))
        diff.append(settle_step(time, tau) if time <= 397e-9 else 0.0)
    return times, diff, phase


def held_record(tau=8e-9):
    times = [index * 0.05e-9 for index in range(14001)]
    return times, [settle_step(time, tau) for time in times]


def settle_crossing_ns(tau):
    settled = held_record(tau)[1][-1]
    return tau * 1e9 * math.log(SETTLE_STEP / (1e-3 * settled))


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


class ReadTable(unittest.TestCase):
    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "held.txt"
            path.write_text(" time              vd               \n 0 -1.5\n\n 1e-9 2.5e-01\n")
            self.assertEqual(plots.read_table(path, ("time", "vd")), [[0.0, -1.5], [1e-9, 0.25]])

    def test_bad_inputs_fail(self):
        cases = {
            "no_header": " 0 1\n 1 2\n",
            "other_header": " time vd psup\n 0 1 3\n 1 2 3\n",
            "short_row": " time vd\n 0 1\n 1\n",
            "long_row": " time vd\n 0 1\n 1 2 3\n",
            "garbled": " time vd\n 0 1\n 1 2x\n",
            "not_finite": " time vd\n 0 1\n 1 inf\n",
            "scale_repeats": " time vd\n 0 1\n 0 2\n",
            "one_row": " time vd\n 0 1\n",
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                path = pathlib.Path(folder) / f"{name}.txt"
                path.write_text(text)
                with self.subTest(name=name), self.assertRaises(PlotError):
                    plots.read_table(path, ("time", "vd"))
            with self.assertRaises(PlotError):
                plots.read_table(pathlib.Path(folder) / "missing.txt", ("time", "vd"))


class LastCrossing(unittest.TestCase):
    def test_known_crossings(self):
        xs = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(plots.last_crossing(xs, [4, 2, 0.5, 1.5, 0], 1, 0), 3 + 0.5 / 1.5)
        self.assertAlmostEqual(plots.last_crossing(xs, [4, 2, 0.5, 0.2, 0], 1, 0), 1 + 1 / 1.5)
        self.assertIsNone(plots.last_crossing(xs, [4, 2, 0.5, 0.2, 0], 1, 2.5))
        self.assertIsNone(plots.last_crossing(xs, [0.5] * 5, 1, 0))


# LOOP GAIN
# A loop-bench file of 1000 over poles at 10 kHz and 20 MHz, with tv = ti = 2T + 1 so that the
# double-injection formula returns T exactly.
def write_loop_table(path, gain=1000.0, poles=(1e4, 20e6)):
    with open(path, "w") as handle:
        handle.write(" frequency tv tv ti ti\n")
        for index in range(141):
            freq = 10 ** (3 + index / 20)
            value = gain
            for pole in poles:
                value /= 1 + 1j * freq / pole
            injected = 2 * value + 1
            handle.write(f" {freq:.12e} {injected.real:.12e} {injected.imag:.12e} "
                         f"{injected.real:.12e} {injected.imag:.12e}\n")


# Gains 2, 1 and 0.5, reset then amplify phase, as the loop bench prints them.
LOOP_MARGINS = (75.3, 92.8, 73.5, 92.2, 74.1, 91.7)
LOOP_UNITIES = (78.2, 22.5, 74.3, 32.7, 76.4, 42.5)


def loop_log(margins=LOOP_MARGINS, unities=LOOP_UNITIES):
    lines = []
    for case, (margin, unity) in enumerate(zip(margins, unities)):
        lines += [f"pm_deg = {margin:.10e}", f"unity_mhz = {unity:.10e}"]
        if case % 2 == 0:
            lines.append("dc_gain_db = 7.5221193553e+01")
    return "\n".join(lines) + "\n"


def without(log, name):
    return "".join(line + "\n" for line in log.splitlines() if not line.startswith(name))


class LoopCurve(unittest.TestCase):
    def test_curve_of_a_known_loop(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "loop.txt"
            write_loop_table(path)
            freqs, mags, degrees = plots.loop_curve(path)
        self.assertEqual(len(freqs), 141)
        for index in (0, 60, 100):
            expected = 1000 / ((1 + 1j * freqs[index] / 1e4) * (1 + 1j * freqs[index] / 20e6))
            self.assertAlmostEqual(mags[index] / abs(expected), 1, delta=1e-6)
            self.assertAlmostEqual(degrees[index], math.degrees(math.atan2(expected.imag, expected.real)),
                                   delta=1e-4)

    def test_bad_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "loop.txt"
            with self.assertRaises(PlotError):
                plots.loop_curve(path)
            path.write_text(" frequency tv tv ti ti\n 1e3 1 x 1 0\n 1e4 1 0 1 0\n")
            with self.assertRaises(PlotError):
                plots.loop_curve(path)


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
    def test_one_value_by_position(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "post.log"
            log.write_text("pm_deg = 75\nunity_mhz = 80\npm_deg = 92\n")
            self.assertEqual(plots.printed_value(log, "pm_deg", 2, 1), 92.0)
            self.assertEqual(plots.printed_value(log, "pm_deg", 2, 0), 75.0)
            self.assertEqual(plots.printed_value(log, "unity_mhz"), 80.0)
            for count in (1, 3):
                with self.subTest(count=count), self.assertRaises(PlotError):
                    plots.printed_value(log, "pm_deg", count)
            with self.assertRaises(PlotError):
                plots.printed_value(log, "settle_ns")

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

    def titles(self, arguments):
        """Titles of the drawn figure, taken before it is saved."""
        drawn = []
        with mock.patch.object(plots, "finish", lambda figure, text, target: drawn.append(figure)):
            self.assertEqual(plots.main(arguments), 0)
        return [axes.get_title() for axes in drawn[0].axes]

    def drawn(self, arguments):
        """The figure as drawn, taken before it is saved."""
        drawn = []
        with mock.patch.object(plots, "finish", lambda figure, text, target: drawn.append(figure)):
            self.assertEqual(plots.main(arguments), 0)
        return drawn[0]

    def settle_run(self, tau=8e-9):
        folder = self.corner("settle", "ss_hot")
        times, diff, phase = settle_record(tau)
        high = [1.62] * len(times)
        vectors = [high] * 12 + [phase, [0.9 + value / 2 for value in diff], [0.9 - value / 2 for value in diff]]
        write_wrdata(folder / "settle_pins.txt", times, *vectors)
        write_table(folder / "settle_hold.txt", ("time", "vd"), *held_record(tau))
        (folder / "post.log").write_text(f"settle_ns = {settle_crossing_ns(tau):.10e}\npower_mw = 3.1000000000e+00\n")
        return folder, times, vectors

    def settle_arguments(self):
        target = pathlib.Path(self.folder.name) / "settle.png"
        return ["settle", str(self.run), "ss_hot", str(target)], target

    def test_settle(self):
        folder, times, vectors = self.settle_run()
        arguments, target = self.settle_arguments()
        self.check_png(arguments, target)
        self.assertIn("0.1% settling in 55.3 ns", self.titles(arguments)[0])

        vectors[4] = [0.0] * len(times)
        write_wrdata(folder / "settle_pins.txt", times, *vectors)
        self.check_fails(arguments)

    def test_settle_band_is_around_the_held_end(self):
        self.settle_run(20e-9)
        arguments, _ = self.settle_arguments()
        whole, zoom = self.drawn(arguments).axes
        band = zoom.patches[0].get_extents()
        corners = zoom.transData.inverted().transform([[band.x0, band.y0], [band.x1, band.y1]])
        self.assertAlmostEqual(corners[0][1], -1.2, delta=1e-6)
        self.assertAlmostEqual(corners[1][1], 1.2, delta=1e-6)
        self.assertAlmostEqual(whole.lines[-1].get_ydata()[0], settle_step(700e-9, 20e-9), delta=1e-9)

    def test_settle_past_the_read_instant(self):
        self.settle_run(20e-9)
        arguments, target = self.settle_arguments()
        self.check_png(arguments, target)
        figure = self.drawn(arguments)
        self.assertIn("0.1% settling in 138.2 ns", figure.axes[0].get_title())
        zoom = figure.axes[1]
        markers = [line.get_xdata()[0] for line in zoom.lines if line.get_color() == "tab:red"]
        self.assertEqual(len(markers), 1)
        self.assertAlmostEqual(markers[0], 138.16, delta=0.01)
        self.assertGreater(zoom.get_xlim()[1], 138.16)

    def test_settle_needs_one_printed_settling_time(self):
        folder, _, _ = self.settle_run()
        arguments, target = self.settle_arguments()
        cases = {
            "garbled": "settle_ns = 5.5x+01\npower_mw = 3.1\n",
            "repeated": "settle_ns = 55.262\nsettle_ns = 55.262\npower_mw = 3.1\n",
            "absent": "power_mw = 3.1\n",
            "not_finite": "settle_ns = nan\n",
            "zero": "settle_ns = 0\n",
            "negative": "settle_ns = -55.262\n",
            "other_than_the_held_run": "settle_ns = 41.2\n",
            "past_the_held_run": "settle_ns = 500\n",
        }
        for name, text in cases.items():
            with self.subTest(name=name):
                (folder / "post.log").write_text(text)
                self.check_fails(arguments)
        (folder / "post.log").unlink()
        self.check_fails(arguments)
        self.assertFalse(target.exists())

    def test_settle_needs_the_held_run(self):
        folder, _, _ = self.settle_run()
        arguments, target = self.settle_arguments()
        held = folder / "settle_hold.txt"
        good = held.read_text()
        lines = good.splitlines(keepends=True)
        cases = {
            "garbled": good.replace(lines[-1].split()[1], "1.2x", 1),
            "not_finite": "".join(lines[:-1]) + lines[-1].replace(lines[-1].split()[1], "nan"),
            "no_header": "".join(lines[1:]),
            "wave_header": good.replace("vd", "vd psup", 1),
            "short_row": "".join(lines[:-1]) + f" {lines[-1].split()[0]}\n",
            "time_falls": "".join(lines[:-1]) + lines[-2],
            "ends_at_the_read": "".join(lines[:7922]),
            "settles_to_zero": "".join(lines[:-1]) + f" 7.0001000000e-07 {0:.10e}\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assertNotEqual(text, good)
                held.write_text(text)
                self.check_fails(arguments)
        held.unlink()
        self.check_fails(arguments)
        self.assertFalse(target.exists())

    def loop_run(self):
        folder = self.corner("loop", "tt")
        write_loop_table(folder / plots.LOOP_FILE)
        (folder / "post.log").write_text(loop_log())
        return folder

    def test_loop(self):
        self.loop_run()
        target = pathlib.Path(self.folder.name) / "loop.png"
        arguments = ["loop", str(self.run), "tt", str(target)]
        self.check_png(arguments, target)
        self.assertIn("crossover 22.5 MHz, phase margin 92.8 deg", self.titles(arguments)[0])

    def test_loop_needs_every_printed_case(self):
        folder = self.loop_run()
        target = pathlib.Path(self.folder.name) / "loop.png"
        good = loop_log()
        cases = {
            "garbled_margin": good.replace("pm_deg = 9.2800000000e+01", "pm_deg = 9.28e+0x"),
            "garbled_unity": good.replace("unity_mhz = 2.2500000000e+01", "unity_mhz = --"),
            "repeated_margin": good + "pm_deg = 9.2800000000e+01\n",
            "repeated_unity": good + "unity_mhz = 2.2500000000e+01\n",
            "absent_margin": without(good, "pm_deg"),
            "absent_unity": without(good, "unity_mhz"),
            "one_case_short": loop_log(LOOP_MARGINS[:5], LOOP_UNITIES[:5]),
            "unity_off_the_curve": loop_log(unities=(78.2, 2e5, 74.3, 32.7, 76.4, 42.5)),
        }
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assertNotEqual(text, good)
                (folder / "post.log").write_text(text)
                self.check_fails(["loop", str(self.run), "tt", str(target)])
        (folder / "post.log").unlink()
        self.check_fails(["loop", str(self.run), "tt", str(target)])

        (folder / "post.log").write_text(good)
        (folder / plots.LOOP_FILE).write_text(" frequency tv tv ti ti\n 1e3 1 0 1\n")
        self.check_fails(["loop", str(self.run), "tt", str(target)])
        self.assertFalse(target.exists())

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
