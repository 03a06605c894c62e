"""Figures for the datasheet from loop-bench output.

    python3 model/plots.py settle RUN.phase OUT.png TITLE
    python3 model/plots.py tuning LOCKPOINT.txt OUT.png TITLE
    python3 model/plots.py phase_noise OSC.json PUMP.json KVCO_HZ_PER_V ICP_A N NETLIST OUT.png TITLE
"""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import lock  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402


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


def phase_noise(oscillator_path, pump_path, kvco, icp, n, netlist, out, title):
    import loop_model

    oscillator = noise.read_json(oscillator_path, "oscillator", ["offset_hz", "phase_noise_dbc"])
    pump = noise.read_json(pump_path, "pump", ["frequency_hz", "gated_a2_per_hz", "temp_c"])
    kvco, icp, n = float(kvco), float(icp), int(n)
    filt = loop_model.read_filter(netlist)
    frequency = noise.grid()
    gain = np.array([loop_model.open_loop(f, kvco, icp, n, filt) for f in frequency], dtype=complex)
    sources = noise.budget(frequency, gain, n, kvco, filt, oscillator, pump, float(pump["temp_c"]))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, density in sources.items():
        axes.semilogx(frequency, 10 * np.log10(density / 2), linewidth=1, label=name)
    total = sum(sources.values())
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="k", linewidth=1.5, label="total")
    axes.semilogx(oscillator["offset_hz"], oscillator["phase_noise_dbc"], "k:", linewidth=1, label="oscillator, free-running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(textwrap.fill(title, 70), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    commands = {"settle": (settle, 5), "tuning": (tuning, 5), "phase_noise": (phase_noise, 10)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != commands[sys.argv[1]][1]:
        raise SystemExit(__doc__)
    commands[sys.argv[1]][0](*sys.argv[2:])
