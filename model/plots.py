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


def settle(path, out, title):
    table = measure.read_table(path, 2)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(table[:, 0] * 1e9, table[:, 1] * 1e12, marker=".", linewidth=1)
    axes.axhspan(-10, 10, color="0.9")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error at the PFD (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def tuning(path, out, title):
    time, (tank, vd) = lock.waves(path, 2)
    settled = time >= 10e-9
    control, freq = measure.frequency_curve(time[settled], tank[settled], vd[settled], cycles=20)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(control, freq / 1e9, marker=".", linewidth=1)
    axes.set_xlabel("Vd = vp - vn (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("settle", "tuning"):
        raise SystemExit(__doc__)
    {"settle": settle, "tuning": tuning}[sys.argv[1]](*sys.argv[2:])
