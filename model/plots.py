"""Figures for the datasheet from loop-bench output.

    python3 model/plots.py settle RUN.phase OUT.png TITLE
    python3 model/plots.py tuning LOCKPOINT.txt OUT.png TITLE
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lock  # noqa: E402
import measure  # noqa: E402


def curve(x, y, xlabel, ylabel, title, out, band=None):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(x, y, marker=".", linewidth=1)
    if band:
        axes.axhspan(*band, color="0.9")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def settle(path, out, title):
    table = measure.read_table(path, 2)
    curve(table[:, 0] * 1e9, table[:, 1] * 1e12, "time (ns)", "phase error at the PFD (ps)", title, out, (-10, 10))


def tuning(path, out, title):
    time, (tank, vd) = lock.waves(path, 2)
    settled = time >= 10e-9
    control, freq = measure.frequency_curve(time[settled], tank[settled], vd[settled], cycles=20)
    curve(control, freq / 1e9, "Vd = vp - vn (V)", "frequency (GHz)", title, out)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("settle", "tuning"):
        raise SystemExit(__doc__)
    {"settle": settle, "tuning": tuning}[sys.argv[1]](*sys.argv[2:])
