#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_spectrum.py   spectrum of a code record as a small PNG
# ------------------------------------------------------------------------
"""Plots the spectrum of a coherent code record, with no window, in dBFS."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sibpipe_enob  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = sibpipe_enob.read_record(Path(args.record))
    figures = sibpipe_enob.measure(record)
    values = record.values
    count = len(values)

    # full-scale sine as 0 dBFS
    spectrum = np.abs(np.fft.rfft(values)) / (count / 2)
    dbfs = 20 * np.log10(np.maximum(spectrum / record.full_scale, 1e-12))

    fig, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.stem(np.arange(1, len(dbfs)), dbfs[1:], basefmt=" ", markerfmt=".", bottom=-110)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("bin (fs / %d)" % count)
    axis.set_ylabel("dBFS")
    axis.set_title(args.title, fontsize=9)
    axis.text(0.98, 0.60, "SNDR %.1f dB\nSFDR %.1f dB\nENOB %.2f bit"
              % (figures.sndr_db, figures.sfdr_db, figures.enob_bits),
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
