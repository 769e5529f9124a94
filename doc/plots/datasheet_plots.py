#!/usr/bin/env python3
"""Datasheet plots of WRAC from signoff sim run folders, one subcommand a plot."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
MEASURE = ROOT / "benches" / "measure.tcl"
TCLSH = os.environ.get("TCLSH", "tclsh")
FIGURE_SIZE = (8, 5)
DPI = 100
OTA_CORE = ("wrac_cmff", "wrac_out")
OTHER_BLOCKS = ("wrac_sample", "wrac_bias")

# SETTLE BENCH RECORD
SETTLE_VECTORS = ("col", "vcm", "vdd", "en", "gsel0", "gsel1", "p_rst", "p_shr_e", "p_shr",
                  "p_shs_e", "p_shs", "p_top", "p_amp", "outp", "outn")
# The settle bench times its step from the second amplify phase of channel_tb's generator, which
# starts at 300 ns, and reads the output 96 ns later, at the ADC's sampling edge. Its settled value
# is the end of the held run, which repeats the step with every phase held from 1 ns before the read
# instant, so settle_ns can lie past the read instant.
SETTLE_EDGE_NS = 300.0
SETTLE_READ_NS = 96.0
SETTLE_BAND = 1e-3
SETTLE_HOLD_COLUMNS = ("time", "vd")
SETTLE_AGREEMENT_NS = 0.01

# LOOP BENCH CASES
# The loop bench runs gains 2, 1 and 0.5, each in the reset phase and then the amplify phase, and
# prints pm_deg and unity_mhz for every case. Gain 2's amplify phase is the second of each.
LOOP_FILE = "loop_0_1.txt"
LOOP_CASES = 6
LOOP_CASE = 1

# CMSWEEP CYCLES
# Cycles 1 to 9 of the cmsweep bench: reset level 1.2, 1.4 and 1.6 V at gains 2, 1 and 0.5.
CMSWEEP_LEVELS = (1.2, 1.4, 1.6) * 3
CMSWEEP_GAINS = (2, 2, 2, 1, 1, 1, 0.5, 0.5, 0.5)
CMSWEEP_VCM = 0.9
CMSWEEP_LIMIT_MV = 50
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class PlotError(Exception):
    pass


# INPUT FILES
def read_wrdata(path, count):
    """Rows of an ngspice wrdata file of count vectors, as the scale followed by the vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise PlotError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path}:{number}: value is not finite: {line.strip()}")
            scales = values[0::2]
            if any(scale != scales[0] for scale in scales):
                raise PlotError(f"{path}:{number}: scale columns disagree")
            rows.append([scales[0]] + values[1::2])
    if len(rows) < 2:
        raise PlotError(f"{path}: holds no waveform")
    for previous, row in zip(rows, rows[1:]):
        if row[0] <= previous[0]:
            raise PlotError(f"{path}: scale does not rise at {row[0]:g}")
    return rows


def read_table(path, names):
    """Rows of an ngspice wrdata file written with one scale and a header of vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise PlotError(f"{path}: columns are not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise PlotError(f"{path}:{number}: expected {len(names)} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: value is not finite: {line.strip()}")
        if rows and values[0] <= rows[-1][0]:
            raise PlotError(f"{path}:{number}: scale does not rise at {values[0]:g}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: holds no waveform")
    return rows


def column(rows, index):
    return [row[index] for row in rows]


def run_folder(run, bench, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def subcircuit(path, cell):
    """Sorted element lines of one subcircuit, without comments, blank lines or continuations."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = []
    for line in path.read_text().lower().splitlines():
        line = re.split(r";|\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif body is not None and words[0] == ".ends":
            return sorted(" ".join(entry.split()) for entry in body)
        elif body is not None:
            body.append(line)
    raise PlotError(f"{path}: no complete subcircuit {cell}")


def netlist_kind(cells_path, cell, root=ROOT):
    """Whether a run simulated a block's extracted netlist or its schematic."""
    used = subcircuit(cells_path, cell)
    extracted = root / "build" / "merged" / f"{cell}.spice"
    if extracted.is_file() and used == subcircuit(extracted, cell):
        return "extracted"
    if used == subcircuit(root / "circuits" / f"{cell}.spice", cell):
        return "schematic"
    raise PlotError(f"{cells_path}: {cell} matches neither {extracted} nor its schematic")


def run_conditions(deck_path):
    """Temperature and supply of a run, from the deck that signoff wrote."""
    deck_path = pathlib.Path(deck_path)
    if not deck_path.is_file():
        raise PlotError(f"{deck_path}: missing")
    text = deck_path.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not temp or not vdd:
        raise PlotError(f"{deck_path}: no .temp or vdd parameter")
    return float(temp.group(1)), float(vdd.group(1))


def netlist_text(folder):
    cells = folder / "cells.spice"
    core = {netlist_kind(cells, cell) for cell in OTA_CORE}
    rest = {netlist_kind(cells, cell) for cell in OTHER_BLOCKS}
    if len(core) != 1 or len(rest) != 1:
        raise PlotError(f"{cells}: the OTA core or the other blocks mix netlist kinds")
    core_text = "extracted layout (C only)" if core == {"extracted"} else "schematics"
    rest_text = "extracted layout" if rest == {"extracted"} else "schematics"
    return f"OTA core (wrac_cmff, wrac_out): {core_text}. Sampler and bias: {rest_text}."


def caption(bench, corner, folder, deck_name):
    temp, vdd = run_conditions(folder / deck_name)
    return f"signoff sim, bench {bench}, corner {corner} ({vdd:g} V, {temp:g} C). {netlist_text(folder)}"


# READINGS
def last_crossing(xs, ys, level, start):
    """Last time after start at which ys crosses level, interpolated as benches/measure.tcl does."""
    found = None
    for i in range(1, len(xs)):
        if xs[i] < start:
            continue
        below, above = ys[i - 1] - level, ys[i] - level
        if (below < 0 <= above) or (below > 0 >= above):
            x = xs[i - 1] + (xs[i] - xs[i - 1]) * below / (below - above)
            if x >= start:
                found = x
    return found


def printed_values(log_path, name):
    """Every value that an ngspice log prints as 'name = number'."""
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise PlotError(f"{log_path}: missing")
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    for line in log_path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise PlotError(f"{log_path}: {name} is not a number: {match.group(1)}") from None
            if not math.isfinite(value):
                raise PlotError(f"{log_path}: {name} is not finite")
            values.append(value)
    return values


def printed_value(log_path, name, count=1, index=0):
    """One of exactly count values that a bench printed under name."""
    values = printed_values(log_path, name)
    if len(values) != count:
        raise PlotError(f"{log_path}: expected {count} values of {name}, found {len(values)}")
    return values[index]


def loop_curve(path):
    """Frequency, magnitude and phase of a loop-bench file, as benches/measure.tcl forms the loop gain."""
    try:
        result = subprocess.run([TCLSH, str(MEASURE), "loop_curve", str(path)],
                                capture_output=True, text=True, check=False)
    except OSError as error:
        raise PlotError(f"{TCLSH}: {error}") from None
    if result.returncode != 0:
        raise PlotError(result.stderr.strip() or f"measure.tcl loop_curve exited with {result.returncode}")

    lines = result.stdout.strip().splitlines()
    if not lines or lines[0].split() != ["frequency", "magnitude", "phase_deg"]:
        raise PlotError(f"measure.tcl loop_curve {path}: no curve header")
    rows = []
    for line in lines[1:]:
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"measure.tcl loop_curve {path}: not a number: {line}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"measure.tcl loop_curve {path}: bad point: {line}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"measure.tcl loop_curve {path}: holds no curve")
    return column(rows, 0), column(rows, 1), column(rows, 2)


# PLOTS
def frequency_text(freq):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if freq >= scale:
            return f"{freq / scale:.3g} {unit}"
    return f"{freq:.3g} Hz"


def new_figure(rows=1, cols=1, **options):
    return plt.subplots(rows, cols, figsize=FIGURE_SIZE, dpi=DPI, **options)


def finish(figure, text, target):
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def plot_settle(run, corner, target):
    folder = run_folder(run, "settle", corner)
    rows = read_wrdata(folder / "settle_pins.txt", len(SETTLE_VECTORS))
    index = {name: position + 1 for position, name in enumerate(SETTLE_VECTORS)}
    times = column(rows, 0)
    diff = [row[index["outp"]] - row[index["outn"]] for row in rows]
    supply = rows[-1][index["vdd"]]
    if min(row[index[pin]] for row in rows for pin in ("gsel0", "gsel1")) < supply / 2:
        raise PlotError(f"{folder / 'settle_pins.txt'}: gain pins are not both high (gain 2)")
    held = read_table(folder / "settle_hold.txt", SETTLE_HOLD_COLUMNS)
    held_times, held_diff = column(held, 0), column(held, 1)

    # Settled value and band
    edge = SETTLE_EDGE_NS * 1e-9
    settled = held_diff[-1]
    if settled == 0:
        raise PlotError(f"{folder / 'settle_hold.txt'}: the settled value is zero")
    band = SETTLE_BAND * abs(settled)
    settle_ns = printed_value(folder / "post.log", "settle_ns")
    if settle_ns <= 0:
        raise PlotError(f"{folder / 'post.log'}: settle_ns = {settle_ns:g} is not positive")
    shown_ns = max(SETTLE_READ_NS, settle_ns) * 1.25
    if held_times[0] > edge - 5e-9 or held_times[-1] < edge + shown_ns * 1e-9:
        raise PlotError(f"{folder / 'settle_hold.txt'}: the held run does not cover -5 to "
                        f"{shown_ns:.1f} ns around the step")

    # The marker must sit where the drawn held run leaves the band.
    crossing = last_crossing(held_times, [abs(value - settled) for value in held_diff], band, edge)
    if crossing is None or abs((crossing - edge) * 1e9 - settle_ns) > SETTLE_AGREEMENT_NS:
        found = "none" if crossing is None else f"{(crossing - edge) * 1e9:.3f} ns"
        raise PlotError(f"{folder}: settle_ns = {settle_ns:g} in post.log, but the held run leaves "
                        f"the band at {found}")
    text = caption("settle", corner, folder, "run.sp")

    # Normal run to the read instant, held run beyond it
    window = [(t - edge) * 1e9 for t in times]
    normal = [i for i, t in enumerate(window) if -5 <= t <= SETTLE_READ_NS]
    held_window = [(t - edge) * 1e9 for t in held_times]
    held_shown = [i for i, t in enumerate(held_window) if -5 <= t <= shown_ns]
    band_mv = band * 1e3
    figure, (whole, zoom) = new_figure(2, 1, sharex=True)
    whole.plot([window[i] for i in normal], [diff[i] for i in normal], linewidth=1.5, label="normal run")
    whole.plot([held_window[i] for i in held_shown], [held_diff[i] for i in held_shown], linewidth=1,
               linestyle="--", label="phases held from 1 ns before the read")
    whole.axhline(settled, color="gray", linewidth=0.5)
    whole.set_ylabel("outp - outn (V)")
    whole.set_title(f"Full-scale step at gain 2, {corner}: 0.1% settling in {settle_ns:.1f} ns")
    whole.legend(loc="lower right", fontsize=8)

    zoom.plot([window[i] for i in normal], [(diff[i] - settled) * 1e3 for i in normal], linewidth=1.5)
    zoom.plot([held_window[i] for i in held_shown], [(held_diff[i] - settled) * 1e3 for i in held_shown],
              linewidth=1, linestyle="--")
    zoom.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.2, label="0.1% band")
    zoom.axvline(SETTLE_READ_NS, color="gray", linewidth=1, linestyle=":",
                 label=f"ADC read at {SETTLE_READ_NS:g} ns")
    zoom.axvline(settle_ns, color="tab:red", linewidth=1, label=f"settled at {settle_ns:.1f} ns")
    zoom.set_xlim(-5, shown_ns)
    zoom.set_ylim(-8 * band_mv, 8 * band_mv)
    zoom.set_ylabel("error from settled value (mV)")
    zoom.set_xlabel(f"time from the amplify edge at {SETTLE_EDGE_NS:g} ns (ns)")
    zoom.legend(loc="upper right", fontsize=8)
    for axes in (whole, zoom):
        axes.grid(True, linewidth=0.3)
    finish(figure, text, target)


def plot_loop(run, corner, target):
    folder = run_folder(run, "loop", corner)
    log = folder / "post.log"
    margin = printed_value(log, "pm_deg", LOOP_CASES, LOOP_CASE)
    unity = printed_value(log, "unity_mhz", LOOP_CASES, LOOP_CASE) * 1e6
    freqs, mags, degrees = loop_curve(folder / LOOP_FILE)
    if min(freqs) <= 0 or min(mags) <= 0:
        raise PlotError(f"{folder / LOOP_FILE}: frequency or magnitude not positive")
    if not freqs[0] < unity < freqs[-1]:
        raise PlotError(f"{log}: unity_mhz = {unity / 1e6:g} lies outside the curve")
    text = caption("loop", corner, folder, "run.sp")

    figure, (gain, phase) = new_figure(2, 1, sharex=True)
    gain.semilogx(freqs, [20 * math.log10(mag) for mag in mags], linewidth=1)
    gain.axhline(0, color="gray", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(f"Differential loop, amplify phase, gain 2, {corner}: "
                   f"crossover {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
    phase.semilogx(freqs, degrees, linewidth=1)
    phase.axhline(-180, color="gray", linewidth=0.5)
    phase.plot([unity, unity], [-180, margin - 180], color="tab:red", linewidth=2,
               label=f"margin {margin:.1f} deg")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(loc="lower left", fontsize=8)
    for axes in (gain, phase):
        axes.axvline(unity, color="tab:red", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, text, target)


def plot_noise(run, corner, target):
    folder = run_folder(run, "noise_density", corner)
    rows = read_wrdata(folder / "noise_density.txt", 1)
    freqs, density = column(rows, 0), column(rows, 1)
    if min(freqs) <= 0 or min(density) <= 0:
        raise PlotError(f"{folder / 'noise_density.txt'}: frequency or density not positive")
    text = caption("noise_density", corner, folder, "run.sp")
    temp, _ = run_conditions(folder / "run.sp")
    total = printed_values(folder / "run.log", "amplify_uv")
    if len(total) != 1:
        raise PlotError(f"{folder / 'run.log'}: expected one value of amplify_uv, found {len(total)}")

    figure, axes = new_figure()
    axes.loglog(freqs, [value * 1e9 for value in density], linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/sqrt(Hz))")
    axes.set_title(f"Output noise density, amplify phase, gain 2, {temp:g} C: "
                   f"{total[0]:.0f} uV rms from {frequency_text(freqs[0])} to {frequency_text(freqs[-1])}")
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, text, target)


def cmsweep_offsets(folder):
    """Output common mode minus vcm of cycles 1 to 9, in mV, checked against the error that the
    measurement script printed."""
    levels = printed_values(folder / "run.log", "out_cm")
    errors = printed_values(folder / "post.log", "vocm_err_mv")
    count = len(CMSWEEP_LEVELS)
    if len(levels) != count or len(errors) != count:
        raise PlotError(f"{folder}: {len(levels)} values of out_cm in run.log and {len(errors)} of vocm_err_mv "
                        f"in post.log, expected {count} of each")
    offsets = [(level - CMSWEEP_VCM) * 1e3 for level in levels]
    for offset, error in zip(offsets, errors):
        if abs(abs(offset) - error) > 1e-3:
            raise PlotError(f"{folder}: out_cm and vocm_err_mv disagree ({offset:.4f} and {error:.4f} mV)")
    return offsets


def plot_cmsweep(run, target):
    offsets = {}
    netlists = set()
    for corner in CORNERS:
        folder = run_folder(run, "cmsweep", corner)
        offsets[corner] = cmsweep_offsets(folder)
        netlists.add(netlist_text(folder))
    if len(netlists) != 1:
        raise PlotError("the corners of the cmsweep run used different netlists")

    figure, panels = new_figure(1, 3, sharey=True)
    for axes, gain in zip(panels, (2, 1, 0.5)):
        cycles = [i for i, value in enumerate(CMSWEEP_GAINS) if value == gain]
        for corner in CORNERS:
            axes.plot([CMSWEEP_LEVELS[i] for i in cycles], [offsets[corner][i] for i in cycles],
                      marker="o", linewidth=1, label=corner)
        for limit in (-CMSWEEP_LIMIT_MV, CMSWEEP_LIMIT_MV):
            axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
        axes.axhline(0, color="gray", linewidth=0.5)
        axes.set_title(f"gain {gain:g}")
        axes.set_xlabel("pixel reset level at FD (V)")
        axes.set_xticks(sorted(set(CMSWEEP_LEVELS)))
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("output CM - 0.9 V (mV)")
    panels[0].set_ylim(-CMSWEEP_LIMIT_MV * 1.2, CMSWEEP_LIMIT_MV * 1.2)
    panels[-1].legend(loc="lower right", fontsize=8)
    figure.suptitle("Output common mode at the ADC's sampling edge over the pixel reset level, full-scale "
                    f"signal (limit {CMSWEEP_LIMIT_MV} mV)", fontsize=10)
    finish(figure, f"signoff sim, bench cmsweep, corners {', '.join(CORNERS)}. {netlists.pop()}", target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    for name in ("settle", "loop", "noise"):
        command = commands.add_parser(name)
        command.add_argument("run", help="signoff sim --out folder")
        command.add_argument("corner")
        command.add_argument("target")
    command = commands.add_parser("cmsweep")
    command.add_argument("run", help="signoff sim --out folder of a run at the five corners")
    command.add_argument("target")
    options = parser.parse_args(arguments)

    try:
        if options.plot == "settle":
            plot_settle(options.run, options.corner, options.target)
        elif options.plot == "loop":
            plot_loop(options.run, options.corner, options.target)
        elif options.plot == "noise":
            plot_noise(options.run, options.corner, options.target)
        else:
            plot_cmsweep(options.run, options.target)
    except PlotError as error:
        print(f"datasheet_plots {options.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
