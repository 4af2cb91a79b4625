#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_cal.py   spectra of the three modes and estimate convergence
# ------------------------------------------------------------------------
"""Plots of the calibration runs, as small PNG files.

``spectra`` draws one record of each of the three modes (neither, swapping
alone, swapping and calibration) in dBFS, with no window, and marks its
third harmonic. ``convergence`` draws dc1 and dc2 against conversions from
the trace files of the learning runs, one line for each trace, with the
mismatch that each run applied.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sibpipe_enob  # noqa: E402

MODES = ("neither", "swapping alone", "swapping and calibration")


def dbfs(record):
    values = record.values
    spectrum = np.abs(np.fft.rfft(values)) / (len(values) / 2)
    return 20 * np.log10(np.maximum(spectrum / record.full_scale, 1e-12))


def read_trace(path):
    text = Path(path).read_text()
    header = re.search(r"run dc1 (\S+) dc2 (\S+)", text)
    if header is None:
        raise ValueError(f"{path}: no run mismatch in its header")
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows:
        raise ValueError(f"{path}: no trace lines")
    data = np.array([[float(field) for field in row] for row in rows])
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected conversion dc1 dc2 on each line")
    return float(header.group(1)), float(header.group(2)), data


def spectra(args, plt):
    fig, axes = plt.subplots(3, 1, figsize=(5.0, 6.0), dpi=100, sharex=True)
    for axis, path, mode in zip(axes, args.records, MODES):
        record = sibpipe_enob.read_record(Path(path))
        figures = sibpipe_enob.measure(record)
        level = dbfs(record)
        axis.plot(np.arange(1, len(level)), level[1:], linewidth=0.5)
        third = sibpipe_enob.harmonic_bin(record.signal_bin, 3, len(record.values))
        axis.plot([third], [level[third]], marker="v", color="tab:red", markersize=4)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(mode, fontsize=9)
        axis.text(0.98, 0.95, "SNDR %.1f dB\nSFDR %.1f dB\nHD3 %.1f dBc"
                  % (figures.sndr_db, figures.sfdr_db, figures.hd3_dbc),
                  transform=axis.transAxes, ha="right", va="top", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("bin (fs / %d)" % len(record.values))
    fig.suptitle(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)


def convergence(args, plt):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for path in args.traces:
        run1, run2, data = read_trace(path)
        label = "run %+.1f %% / %+.1f %%" % (100 * run1, 100 * run2)
        axis.plot(data[:, 0], 100 * data[:, 1], linewidth=1.0, label="dc1, " + label)
        axis.plot(data[:, 0], 100 * data[:, 2], linewidth=1.0, linestyle="--", label="dc2, " + label)
    axis.set_xlabel("conversions")
    axis.set_ylabel("estimate (%)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spectra_command = commands.add_parser("spectra")
    spectra_command.add_argument("records", nargs=3)
    spectra_command.add_argument("png")
    spectra_command.add_argument("--title", default="")
    convergence_command = commands.add_parser("convergence")
    convergence_command.add_argument("traces", nargs="+")
    convergence_command.add_argument("png")
    convergence_command.add_argument("--title", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if args.command == "spectra":
        spectra(args, plt)
    else:
        convergence(args, plt)


if __name__ == "__main__":
    main()
