#!/usr/bin/env python3
"""Plot the demo's waveforms (ngspice wrdata columns) as a small PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_columns(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 6:
                raise ValueError(f"{path}: expected 6 columns, got {len(words)}: {line.strip()}")
            rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: no data")
    time = [row[0] * 1e9 for row in rows]
    return time, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows]


def main(source, target):
    time, col, outp, outn = read_columns(source)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time, col, label="col")
    axes.plot(time, outp, label="outp")
    axes.plot(time, outn, label="outn")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("WRAC at gain 2, tt, schematic netlists")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
