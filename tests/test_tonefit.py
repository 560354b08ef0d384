"""Known-answer tests of benches/tonefit.py, the func and hd3 benches' measurement."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TONEFIT = ROOT / "benches" / "tonefit.py"
FREQ = 500e3


def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def tone_run(tmp_path, gain, phase=0.3, third=0.0, offset=0.2, slope=2e3, t_on=2e-6):
    time = numpy.arange(0, 12e-6, 2e-9)
    ready = (time >= t_on).astype(float) * 1.8
    vin = 30e-3 + 5e-3 * (ready > 0) * numpy.sin(2 * math.pi * FREQ * time)
    tone = numpy.sin(2 * math.pi * FREQ * time + phase) + third * numpy.sin(6 * math.pi * FREQ * time)
    vout = offset + slope * (time - t_on) * 1e-3 + gain * 5e-3 * (ready > 0) * tone
    return write_table(tmp_path / "run.dat", {"time": time, "vout": vout, "vin": vin, "ready": ready})


def run(path, *extra):
    command = [sys.executable, str(TONEFIT), "--file", str(path), "--freq", str(FREQ), "--out", "vout", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_gain_of_known_tone(tmp_path):
    path = tone_run(tmp_path, gain=10 ** (29.7 / 20))
    code, figures, _ = run(path, "--in", "vin", "--on", "ready", "--skip", "1e-6", "--cycles", "3", "--gain-db", "30")
    assert code == 0
    assert figures["gain_err_db"] == pytest.approx(-0.3, abs=0.01)


def test_half_gain_reads_six_db_low(tmp_path):
    path = tone_run(tmp_path, gain=10 ** (30 / 20) / 2)
    code, figures, _ = run(path, "--in", "vin", "--on", "ready", "--skip", "1e-6", "--cycles", "3", "--gain-db", "30")
    assert code == 0
    assert figures["gain_err_db"] == pytest.approx(-6.02, abs=0.01)


def test_output_and_input_swapped_reads_negative(tmp_path):
    path = tone_run(tmp_path, gain=10 ** (30 / 20))
    command = [sys.executable, str(TONEFIT), "--file", str(path), "--freq", str(FREQ), "--out", "vin",
               "--in", "vout", "--on", "ready", "--skip", "1e-6", "--cycles", "3"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(-30.0, abs=0.01)


def test_slope_and_offset_do_not_move_the_gain(tmp_path):
    path = tone_run(tmp_path, gain=1.0, offset=0.5, slope=5e4)
    code, figures, _ = run(path, "--in", "vin", "--on", "ready", "--skip", "1e-6", "--cycles", "3")
    assert code == 0
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)


def test_window_starts_at_the_rise_of_ready(tmp_path):
    # before ready the output carries a tone twice as large; a window taken from the start
    # of the run instead of the rise of ready would read it
    path = tone_run(tmp_path, gain=1.0, t_on=4e-6)
    table = numpy.loadtxt(path, skiprows=1)
    early = table[:, 0] < 4e-6
    table[early, 1] += 10e-3 * numpy.sin(2 * math.pi * FREQ * table[early, 0])
    write_table(path, {"time": table[:, 0], "vout": table[:, 1], "vin": table[:, 2], "ready": table[:, 3]})
    code, figures, _ = run(path, "--in", "vin", "--on", "ready", "--skip", "0.5e-6", "--cycles", "3")
    assert code == 0
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)


def test_third_harmonic(tmp_path):
    path = tone_run(tmp_path, gain=1.0, third=10 ** (-40 / 20))
    code, figures, _ = run(path, "--on", "ready", "--skip", "1e-6", "--cycles", "3", "--harmonics", "3")
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert "gain_err_db" not in figures


def test_missing_column_fails(tmp_path):
    path = tone_run(tmp_path, gain=1.0)
    code, figures, error = run(path, "--in", "vsig", "--on", "ready", "--skip", "1e-6")
    assert code != 0 and not figures and "vsig" in error


def test_garbled_row_fails(tmp_path):
    path = tone_run(tmp_path, gain=1.0)
    with open(path, "a") as handle:
        handle.write("1.2e-5 0.1 nonsense 1.8\n")
    code, figures, _ = run(path, "--in", "vin", "--on", "ready")
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.dat", "--in", "vin")
    assert code != 0 and not figures


def test_window_past_the_data_fails(tmp_path):
    path = tone_run(tmp_path, gain=1.0)
    code, figures, error = run(path, "--in", "vin", "--on", "ready", "--skip", "1e-6", "--cycles", "9")
    assert code != 0 and not figures and "window" in error


def test_gate_that_never_rises_fails(tmp_path):
    path = tone_run(tmp_path, gain=1.0, t_on=20e-6)
    code, figures, _ = run(path, "--in", "vin", "--on", "ready")
    assert code != 0 and not figures
