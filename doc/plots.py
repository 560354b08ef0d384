"""Datasheet curves from one sign-off run: python3 doc/plots.py [RUN] (default build/signoff/reckon_servo)."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_lowrc"]
WAKE_CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_cold_lowrc": "tab:green"}


def blocks(path):
    """Split a file of appended wrdata sweeps into one array per sweep (the scale restarts)."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        sys.exit(f"{path}: no sweep in it")
    starts = [0] + [i for i in range(1, len(data)) if data[i, 0] < data[i - 1, 0]] + [len(data)]
    return [data[a:b] for a, b in zip(starts, starts[1:])]


def gain_curves(run, out):
    sweeps = blocks(run / "spec" / "hp" / "tt" / "hp_curves.dat")
    if len(sweeps) != 6:
        sys.exit(f"hp_curves.dat at tt holds {len(sweeps)} sweeps, not 6")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, sweep in enumerate(sweeps):
        ax.semilogx(sweep[:, 0], sweep[:, 1], label=f"code {code} ({6 * code} dB)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(-10, 35)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="lower center", ncol=3)
    ax.set_title("Receive gain, tt (stage 1 extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "gain_vs_frequency.png")


def corner_table(run):
    rows = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], []).append(row)
    return rows


def hp_corners(run, out):
    values = corner_table(run).get("hp_corner", [])
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        figures = [float(row["value"]) for row in values if row["where"] == corner]
        if len(figures) != 6:
            sys.exit(f"hp_corner at {corner}: {len(figures)} values, not 6")
        ax.plot(range(6), figures, "o-", color=COLOURS[corner], label=corner)
    ax.axhspan(10, 22, color="0.9", zorder=0)
    ax.set_xlabel("gain code")
    ax.set_ylabel("receive high-pass corner (kHz)")
    ax.set_ylim(8, 24)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("High-pass corner at each code (limit 10 to 22 kHz shaded)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "hp_corner.png")


def wake(run, out):
    fig, (full, zoom) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in WAKE_CORNERS:
        path = run / "spec" / "wake" / corner / "wake.dat"
        with open(path) as handle:
            names = handle.readline().split()
        if names != ["time", "vout", "final", "ready"]:
            sys.exit(f"wake.dat at {corner}: columns {names}, not time vout final ready")
        data = numpy.loadtxt(path, ndmin=2, skiprows=1)
        time_us = (data[:, 0] - 1e-6) * 1e6
        final_mv = data[0, 2] * 1e3
        full.plot(time_us, data[:, 1] * 1e3, color=COLOURS[corner], linewidth=0.8, label=corner)
        zoom.plot(time_us, (data[:, 1] - data[0, 2]) * 1e3, color=COLOURS[corner], linewidth=0.8, label=corner)
    zoom.axhspan(-20, 20, color="0.9", zorder=0)
    zoom.set_ylim(-60, 60)
    for ax in (full, zoom):
        ax.axvline(4, color="0.5", linewidth=0.6, linestyle="--")
        ax.set_xlim(-0.5, 7.5)
        ax.set_xlabel("time after the enable edge (us)")
        ax.grid(True, linewidth=0.3)
        ax.legend(fontsize=7)
    full.set_ylabel("differential output (mV)")
    zoom.set_ylabel("output less its final value (mV)")
    full.set_title("Wake-up at 30 dB, 30 mV input offset", fontsize=9)
    zoom.set_title("Settling into 20 mV (shaded)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "wake_30db.png")


def main():
    run = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "reckon_servo"
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)
    gain_curves(run, out)
    hp_corners(run, out)
    wake(run, out)


if __name__ == "__main__":
    main()
