"""Known-answer tests of model/records.py, the measurements of the model's long records."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORDS = ROOT / "model" / "records.py"
FREQ = 200e3


def write_record(path, error_sign=1.0, late_blip=0.0, names=("time", "vout", "en", "code", "ready")):
    """en rises at 10 us at code 5, the code goes to 2 at 210 us and en falls at 410 us.
    Code 5: 5 mV DC, a tone 0.5 dB short of 30 dB, and an error of 0.3 V decaying over 1 us,
    which leaves the 20 mV band at ln(15) us. Code 2: -3 mV DC, a tone 0.1 dB short of 12 dB,
    and 50 mV decaying over 2 us, which leaves the band at 2 ln(2.5) us."""
    time = numpy.arange(0, 450e-6, 10e-9)
    en = ((time >= 10e-6) & (time < 410e-6)).astype(float)
    code = numpy.where(time < 210e-6, 5, 2)
    tone = numpy.sin(2 * math.pi * FREQ * time + 0.4)
    first = (time >= 10e-6) & (time < 210e-6)
    second = (time >= 210e-6) & (time < 410e-6)
    vout = numpy.zeros_like(time)
    vout[first] = (5e-3 + 5e-3 * 10 ** (29.5 / 20) * tone[first]
                   + error_sign * 0.3 * numpy.exp(-(time[first] - 10e-6) / 1e-6))
    vout[second] = (-3e-3 + 5e-3 * 10 ** (11.9 / 20) * tone[second]
                    + 0.05 * numpy.exp(-(time[second] - 210e-6) / 2e-6))
    # a blip of 30 mV at 100 us in the first segment, if asked
    vout += late_blip * ((time >= 100e-6) & (time < 100.5e-6))
    columns = {"time": time, "vout": vout, "en": en, "code": code, "ready": en}
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(f"{row[0]:.8e} {row[1]:.8e} {int(row[2])} {int(row[3])} {int(row[4])}\n")
    return path


def run(path, *extra):
    command = [sys.executable, str(RECORDS), str(path), "--tone", str(FREQ), "--tone-amplitude", "5e-3", *extra]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("| ") and not line.startswith("| start"):
            rows.append([float(cell) for cell in line.strip("| ").split(" | ")])
    return result.returncode, rows, result.stderr


def test_settling_offset_and_gain_per_segment(tmp_path):
    code, rows, err = run(write_record(tmp_path / "record.dat"))
    assert code == 0, err
    assert len(rows) == 2
    start, segment_code, settle, offset, gain_err = rows[0]
    assert (start, segment_code) == (10, 5)
    assert settle == pytest.approx(math.log(15), abs=0.011)
    assert offset == pytest.approx(5.0, abs=0.01)
    assert gain_err == pytest.approx(-0.5, abs=0.002)
    start, segment_code, settle, offset, gain_err = rows[1]
    assert (start, segment_code) == (210, 2)
    assert settle == pytest.approx(2 * math.log(2.5), abs=0.011)
    assert offset == pytest.approx(-3.0, abs=0.01)
    assert gain_err == pytest.approx(-0.1, abs=0.002)


def test_settling_of_a_negative_error_and_a_late_exit(tmp_path):
    code, rows, err = run(write_record(tmp_path / "record.dat", error_sign=-1.0))
    assert code == 0, err
    assert rows[0][2] == pytest.approx(math.log(15), abs=0.011)
    # a late 30 mV blip is the last exit, whatever came before it
    code, rows, err = run(write_record(tmp_path / "record.dat", late_blip=0.03))
    assert code == 0, err
    assert rows[0][2] == pytest.approx(90.49, abs=0.011)
    assert rows[1][2] == pytest.approx(2 * math.log(2.5), abs=0.011)


def test_record_that_cannot_be_read_fails(tmp_path):
    path = write_record(tmp_path / "record.dat", names=("time", "vout", "enable", "code", "ready"))
    code, rows, _ = run(path)
    assert code != 0 and rows == []
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout en code ready\n0 0 0 0 0\n1e-8 x 1 5 0\n")
    assert run(garbled)[0] != 0
    assert run(tmp_path / "missing.dat")[0] != 0
    # a steady window longer than half a segment leaves nothing to settle in
    assert run(write_record(tmp_path / "record.dat"), "--steady", "150e-6")[0] != 0
