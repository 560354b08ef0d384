"""Known-answer tests of the measurements in the bench includes (loop.spice, range_search.spice)."""

import cmath
import math
import pathlib
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_case(tmp_path, name, edit=None):
    text = (CASES / name).read_text().replace("ROOT/", f"{ROOT}/")
    if edit:
        text = edit(text)
    deck = tmp_path / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                figures.setdefault(parts[0].strip(), []).append(float(parts[1]))
            except ValueError:
                figures.setdefault(parts[0].strip(), []).append(None)
    return figures, result.stdout + result.stderr


def expected_margin(gain, poles, loading):
    """Phase margin of gain * loading / prod(1 + j f / p), found on a fine grid."""
    freq = numpy.logspace(1, 9, 400001)
    loop = gain * loading * numpy.prod([1 / (1 + 1j * freq / p) for p in poles], axis=0)
    unity = numpy.argmin(abs(abs(loop) - 1))
    return 180 + math.degrees(cmath.phase(loop[unity]))


def test_loop_margins_and_gain(tmp_path):
    figures, log = run_case(tmp_path, "loop_case.sp")
    # 10 k + 10 k to the source load the 1 k output: 20/21 of the amplifier reaches the divider
    loading = 20 / 21 * 0.5
    pm_dm = expected_margin(1000, [1e3, 1e6], loading)
    pm_cm = expected_margin(10, [1e5], loading)
    assert 55 < pm_dm < 75 and 95 < pm_cm < 110
    assert figures["pm_dm_deg"] == [pytest.approx(pm_dm, abs=0.5)], log
    assert figures["pm_cm_deg"] == [pytest.approx(pm_cm, abs=0.5)], log
    # a0 is the loaded gain: 1 k out into 10 k to the virtual ground at the gate
    a0 = 20 * math.log10(1000 / math.sqrt(2) * 10 / 11)
    assert figures["a0_db"] == [pytest.approx(a0, abs=0.1)], log
    assert figures["tail_vsd_mv"] == [pytest.approx(300.0, abs=0.01)], log


def test_loop_with_positive_feedback_reads_no_margin(tmp_path):
    # the differential amplifier's sign swapped: the loop is positive feedback at DC
    def swap(text):
        return text.replace("Ep ep 0 value={-V(d2) / 2", "Ep ep 0 value={V(d2) / 2").replace(
            "En en 0 value={V(d2) / 2", "En en 0 value={-V(d2) / 2")
    figures, log = run_case(tmp_path, "loop_case.sp", swap)
    margin = figures.get("pm_dm_deg", [None])[0]
    assert margin is None or margin < 0, log


def test_range_finds_each_edge_with_its_sign(tmp_path):
    # outputs differ by 4 (|v| - knee): 20 mV is reached 5 mV past each knee
    figures, log = run_case(tmp_path, "range_case.sp")
    assert figures["range_pos_mv"] == [pytest.approx(55.0, abs=2.0)], log
    assert figures["range_neg_mv"] == [pytest.approx(-85.0, abs=2.0)], log


def test_range_is_zero_for_an_offset_already_outside(tmp_path):
    def offset(text):
        return text.replace("Bp outp 0 V = 0.6", "Bp outp 0 V = 0.63")
    figures, log = run_case(tmp_path, "range_case.sp", offset)
    assert figures["range_pos_mv"] == [pytest.approx(0.0, abs=1e-9)], log
    assert figures["range_neg_mv"] == [pytest.approx(0.0, abs=1e-9)], log
