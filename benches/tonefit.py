#!/usr/bin/env python3
"""Tone gain and harmonics of a transient, fitted over whole cycles with DC and slope removed.

Reads a table written by ngspice's wrdata (wr_singlescale, wr_vecnames): a header of names,
then one row a time point. The tone is fitted in the output and input columns by least
squares on 1, t, and the sine and cosine of each harmonic, over whole cycles of the window.
"""

import argparse
import math
import os
import sys

import numpy


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise ValueError(f"{path}: not a number: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows and header disagree")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise ValueError(f"no column {name} among {sorted(table)}")
    return table[name]


def fit_tone(time, signal, freq, harmonics):
    """Amplitudes of harmonics 1..harmonics, with a constant and a slope in the fit."""
    centre = time - time.mean()
    basis = [numpy.ones_like(time), centre]
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * freq * time
        basis += [numpy.sin(phase), numpy.cos(phase)]
    matrix = numpy.column_stack(basis)
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, signal, rcond=None)
    if rank != matrix.shape[1]:
        raise ValueError("window too short for the fit")
    return [math.hypot(coefficients[2 * k], coefficients[2 * k + 1]) for k in range(1, harmonics + 1)]


def window(table, args):
    time = column(table, args.time)
    if args.on:
        gate = column(table, args.on)
        above = numpy.nonzero(gate > gate.max() / 2)[0]
        if gate.max() <= 0 or len(above) == 0:
            raise ValueError(f"{args.on} never switches on")
        start = time[above[0]] + args.skip
    else:
        start = time[0] + args.skip
    stop = start + args.cycles / args.freq
    inside = (time >= start) & (time < stop)
    if stop > time[-1] or inside.sum() < 20 * args.cycles * args.harmonics:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not covered by the data")
    return inside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", required=True, help="wrdata table; relative to $SIGNOFF_DIR if set")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--out", required=True, help="output column (differential)")
    parser.add_argument("--in", dest="input", help="input column; without it only harmonics are given")
    parser.add_argument("--gain-db", type=float, default=0.0, help="nominal gain subtracted")
    parser.add_argument("--on", help="column whose rise starts the window")
    parser.add_argument("--skip", type=float, default=0.0, help="seconds from the start to the window")
    parser.add_argument("--cycles", type=int, default=2, help="whole cycles in the window")
    parser.add_argument("--harmonics", type=int, default=1, help="harmonics fitted (3 prints hd3_dbc)")
    parser.add_argument("--time", default="time")
    parser.add_argument("--name", default="gain_err_db", help="name of the gain figure")
    args = parser.parse_args(argv)
    if args.cycles < 1 or args.harmonics < 1 or args.freq <= 0:
        parser.error("cycles, harmonics and freq must be positive")

    path = args.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        table = read_table(path)
        inside = window(table, args)
        time = column(table, args.time)[inside]
        output = fit_tone(time, column(table, args.out)[inside], args.freq, args.harmonics)
        if output[0] <= 0:
            raise ValueError("no tone in the output")
        if args.input:
            reference = fit_tone(time, column(table, args.input)[inside], args.freq, 1)[0]
            if reference <= 0:
                raise ValueError("no tone in the input")
            print(f"{args.name} = {20 * math.log10(output[0] / reference) - args.gain_db:.4f}")
        if args.harmonics >= 3:
            print(f"hd3_dbc = {20 * math.log10(max(output[2], 1e-30) / output[0]):.2f}")
        if args.harmonics >= 2:
            print(f"hd2_dbc = {20 * math.log10(max(output[1], 1e-30) / output[0]):.2f}")
    except (OSError, ValueError) as error:
        print(f"tonefit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
