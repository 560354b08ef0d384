#!/usr/bin/env python3
"""Settling, residual offset and tone gain of the model's long records (rs_model_records.sv)."""

import argparse
import math
import pathlib
import sys

import numpy

TOLERANCE = 0.02


def read_record(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    columns = dict(zip(names, data.T))
    for name in ("time", "vout", "en", "code"):
        if name not in columns:
            raise ValueError(f"{path}: no column {name}")
    return columns


def segments(columns):
    """Spans with en high and one code, each from its en rise or code change to the next."""
    time, en, code = columns["time"], columns["en"] > 0.5, columns["code"]
    starts = numpy.flatnonzero(en[1:] & (~en[:-1] | (code[1:] != code[:-1]))) + 1
    spans = []
    for start in starts:
        later = numpy.flatnonzero(~en[start:] | (code[start:] != code[start]))
        end = start + later[0] if len(later) else len(time)
        spans.append((start, end))
    return spans


def steady_fit(time, vout, frequency):
    """Least-squares DC and tone at frequency (0 for DC alone); returns the fitted waveform,
    the DC and the tone's amplitude."""
    basis = [numpy.ones_like(time)]
    if frequency > 0:
        basis += [numpy.cos(2 * math.pi * frequency * time), numpy.sin(2 * math.pi * frequency * time)]
    matrix = numpy.column_stack(basis)
    weights, *_ = numpy.linalg.lstsq(matrix, vout, rcond=None)
    amplitude = math.hypot(*weights[1:]) if frequency > 0 else 0.0
    return weights, amplitude


def measure(columns, frequency=0.0, amplitude_in=0.0, steady=40e-6):
    """Per segment: settling (the last time that the output is more than 20 mV from the
    DC and tone fitted over the segment's last `steady` seconds), that DC, and the tone gain
    less 6 dB per code."""
    time, vout = columns["time"], columns["vout"]
    rows = []
    for start, end in segments(columns):
        t0, t1 = time[start], time[end - 1]
        if t1 - t0 < 2 * steady:
            raise ValueError(f"segment at {t0:.6g} s is shorter than twice the steady window")
        window = slice(start, end)
        tail = time[window] >= t1 - steady
        weights, amplitude = steady_fit(time[window][tail], vout[window][tail], frequency)
        basis = [numpy.ones_like(time[window])]
        if frequency > 0:
            phase = 2 * math.pi * frequency * time[window]
            basis += [numpy.cos(phase), numpy.sin(phase)]
        fitted = numpy.column_stack(basis) @ weights
        outside = numpy.flatnonzero(abs(vout[window] - fitted) > TOLERANCE)
        settle = time[window][outside[-1]] - t0 if len(outside) else 0.0
        code = int(round(columns["code"][start]))
        row = {"start_us": t0 * 1e6, "code": code, "settle_us": settle * 1e6, "offset_mv": weights[0] * 1e3}
        if frequency > 0:
            row["gain_err_db"] = 20 * math.log10(amplitude / amplitude_in) - 6 * min(code, 5)
        rows.append(row)
    if not rows:
        raise ValueError("no segment with en high")
    return rows


def table(rows):
    names = list(rows[0])
    heads = {"start_us": "start (us)", "code": "code", "settle_us": "settling (us)",
             "offset_mv": "offset (mV)", "gain_err_db": "gain - 6 dB x code (dB)"}
    lines = ["| " + " | ".join(heads[name] for name in names) + " |", "|" + "---|" * len(names)]
    for row in rows:
        cells = [str(row[name]) if name == "code" else f"{row[name]:.4g}" for name in names]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(records, labels, path, span):
    """Each record's output for span seconds after the start of each segment, one panel a
    segment, the records overlaid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    starts = [start for start, _ in segments(records[0])]
    columns_count = min(3, len(starts))
    rows_count = math.ceil(len(starts) / columns_count)
    figure, axes = pyplot.subplots(rows_count, columns_count, figsize=(2.6 * columns_count, 2.0 * rows_count),
                                   sharey=True, squeeze=False)
    for axis, index in zip(axes.flat, range(len(starts))):
        for columns, label in zip(records, labels):
            start = segments(columns)[index][0]
            time = columns["time"] - columns["time"][start]
            shown = (time >= -0.5e-6) & (time <= span)
            axis.plot(time[shown] * 1e6, columns["vout"][shown], linewidth=0.8, label=label)
        start = records[0]["time"][starts[index]]
        axis.set_title(f"code {int(records[0]['code'][starts[index]])} from {start * 1e6:.0f} us", fontsize=8)
        axis.set_xlabel("time after en or the code change (us)", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("vout (V)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+")
    parser.add_argument("--tone", type=float, default=0.0, help="tone frequency, Hz (0: none)")
    parser.add_argument("--tone-amplitude", type=float, default=0.0, help="tone amplitude at the input, V")
    parser.add_argument("--steady", type=float, default=40e-6, help="fitted window at each segment's end, s")
    parser.add_argument("--plot", help="PNG of each segment's start, the records overlaid")
    parser.add_argument("--span", type=float, default=6e-6, help="time shown after each segment's start, s")
    args = parser.parse_args()
    if args.tone > 0 and args.tone_amplitude <= 0:
        parser.error("--tone needs --tone-amplitude")
    try:
        records = [read_record(path) for path in args.records]
        for path, columns in zip(args.records, records):
            print(f"{path}\n")
            print(table(measure(columns, args.tone, args.tone_amplitude, args.steady)) + "\n")
    except (OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if args.plot:
        labels = [pathlib.Path(path).stem.split("_", 1)[-1] for path in args.records]
        plot(records, labels, args.plot, args.span)
    return 0


if __name__ == "__main__":
    sys.exit(main())
