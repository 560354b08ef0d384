"""Known-answer tests of model/measure.tcl, the model bench's measurements."""

import pathlib
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "model" / "measure.tcl"
CASES = ROOT / "tests" / "cases"


def measure(*args):
    result = subprocess.run(["tclsh", str(MEASURE), *map(str, args)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def write_wave(path, time, vout):
    with open(path, "w") as handle:
        handle.write("time vout\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.10e} {v:.10e}\n")
    return path


def settle_case(tmp_path, late_sign=1.0, final=0.01):
    # A large excursion after the enable edge at 1 us, then a late one of 30 mV that leaves
    # the 20 mV band from 3.1333 to 3.2333 us.
    time = numpy.arange(0, 6e-6 + 1e-13, 1e-9)
    points = [0, 1e-6, 1.1e-6, 2e-6, 2.5e-6, 3e-6, 3.2e-6, 3.3e-6, 6e-6]
    values = [0, 0, 0.59, 0.04, 0, 0, 0.03 * late_sign, 0, 0]
    return write_wave(tmp_path / "wave.dat", time, final + numpy.interp(time, points, values))


def test_settle_takes_the_last_exit(tmp_path):
    code, out, err = measure("settle", settle_case(tmp_path), "vout", 0.01, 1e-6)
    assert code == 0, err
    assert float(out) == pytest.approx(2.2333e-6, abs=2e-9)


def test_settle_sees_an_excursion_of_either_sign(tmp_path):
    code, out, err = measure("settle", settle_case(tmp_path, late_sign=-1.0), "vout", 0.01, 1e-6)
    assert code == 0, err
    assert float(out) == pytest.approx(2.2333e-6, abs=2e-9)


def test_settle_is_taken_about_the_final_value(tmp_path):
    # the whole run sits 30 mV off the final value it is given, so it never settles
    code, out, err = measure("settle", settle_case(tmp_path, final=0.04), "vout", 0.01, 1e-6)
    assert code == 0, err
    assert float(out) == pytest.approx(5e-6, abs=2e-9)


def test_settle_is_zero_inside_the_band(tmp_path):
    time = numpy.arange(0, 6e-6, 1e-9)
    path = write_wave(tmp_path / "wave.dat", time, 0.01 + 0.015 * numpy.sin(time * 1e6))
    code, out, err = measure("settle", path, "vout", 0.01, 1e-6)
    assert code == 0, err
    assert float(out) == 0.0


def test_crossing_interpolates_between_samples(tmp_path):
    # a ramp of 1 V/us sampled every 10 ns crosses 0.475 V at 0.475 us
    time = numpy.arange(0, 1e-6, 1e-8)
    code, out, err = measure("crossing", write_wave(tmp_path / "wave.dat", time, time * 1e6), "vout", 0.475, 0)
    assert code == 0, err
    assert float(out) == pytest.approx(0.475e-6, abs=1e-12)


def test_crossing_ignores_what_comes_before_t_from(tmp_path):
    # an early pulse to 0.6 V at 0.2 us, then the rise to 1 V from 0.5 to 0.7 us
    time = numpy.arange(0, 1e-6, 1e-9)
    vout = numpy.interp(time, [0, 0.15e-6, 0.2e-6, 0.25e-6, 0.5e-6, 0.7e-6, 1e-6], [0, 0, 0.6, 0, 0, 1, 1])
    path = write_wave(tmp_path / "wave.dat", time, vout)
    code, out, err = measure("crossing", path, "vout", 0.5, 0.3e-6)
    assert code == 0, err
    assert float(out) == pytest.approx(0.6e-6, abs=1e-11)
    code, out, err = measure("crossing", path, "vout", 0.5, 0)
    assert float(out) == pytest.approx(0.19167e-6, abs=1e-10)


def test_crossing_of_a_negative_level_falls(tmp_path):
    time = numpy.arange(0, 1e-6, 1e-9)
    vout = numpy.interp(time, [0, 0.2e-6, 0.4e-6, 0.6e-6, 1e-6], [0, 0.8, 0.8, -0.8, -0.8])
    code, out, err = measure("crossing", write_wave(tmp_path / "wave.dat", time, vout), "vout", -0.4, 0)
    assert code == 0, err
    assert float(out) == pytest.approx(0.55e-6, abs=1e-11)


def test_crossing_never_reached_fails(tmp_path):
    time = numpy.arange(0, 1e-6, 1e-9)
    code, out, err = measure("crossing", write_wave(tmp_path / "wave.dat", time, 0.3 * time * 1e6), "vout", 0.5, 0)
    assert code != 0 and out == ""


def test_waveform_that_cannot_be_read_fails(tmp_path):
    good = write_wave(tmp_path / "wave.dat", [0, 1e-9, 2e-9], [0, 0.1, 0.2])
    assert measure("settle", good, "vout", 0, 0)[0] == 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout\n0 0\n1e-9 nan-ish\n2e-9 0.2\n")
    short = tmp_path / "short.dat"
    short.write_text("time vout\n0 0\n1e-9\n2e-9 0.2\n")
    assert measure("settle", garbled, "vout", 0, 0)[0] != 0
    assert measure("settle", short, "vout", 0, 0)[0] != 0
    assert measure("settle", good, "vdiff", 0, 0)[0] != 0
    assert measure("settle", tmp_path / "missing.dat", "vout", 0, 0)[0] != 0


def parameters(path):
    code, out, err = measure("parameters", path)
    values = {}
    for line in out.splitlines():
        name, value = line.split()
        values[name] = float(value)
    return code, values, err


def test_parameters_from_the_block_runs():
    code, values, err = parameters(CASES / "model_blocks.out")
    assert code == 0, err
    # stage 1 at 12 and 18 dB from codes 4 and 5, stage 2 and the integrator per g2 from 0 and 5
    assert [values[f"a1_{i}"] for i in range(4)] == [1.01, 2.02, 3.93, 7.88]
    assert [values[f"fp1_{i}"] for i in range(4)] == [8.8e6, 7.7e6, 6.2e6, 4.4e6]
    assert (values["a2_0"], values["a2_1"]) == (0.998, 3.95)
    assert (values["tau_acq_0"], values["tau_acq_1"]) == (1.6e-7, 6.3e-7)
    assert (values["tau_rx_0"], values["tau_rx_1"]) == (5.3e-6, 2.1e-5)
    assert (values["fp_acq_0"], values["fp_rx_1"]) == (2.4e7, 5.1e6)
    # stage 1 holds a1 vin + kinj vsrv at v1: kinj = (0.03 x 7.88 - 0.0001) / 0.47
    assert values["kinj"] == pytest.approx(0.50277, abs=1e-5)
    assert values["a0_int"] == pytest.approx(1175.0, abs=0.01)
    assert values["swing_srv"] == 0.64 and values["step_rx"] == -2.5e-8


def test_parameters_with_a_figure_missing_or_unread_fail(tmp_path):
    text = (CASES / "model_blocks.out").read_text()
    for broken in (text.replace("tau_acq5 = 6.3e-07\n", ""),
                   text.replace("a1_rx4 = 3.93", "a1_rx4 = "),
                   text.replace("vsrv_dc = -0.47", "vsrv_dc = -0.47V")):
        path = tmp_path / "blocks.log"
        path.write_text(broken)
        code, values, _ = parameters(path)
        assert code != 0 and values == {}
    code, values, _ = parameters(tmp_path / "missing.log")
    assert code != 0


def write_start(path, names=("time", "vout", "v1", "vsrv", "vsum"), vsum_end=0.0):
    # pd falls at 20.5 ns after an early 0.6 V blip; the output then rises 1 V from 0.5 to
    # 0.7 us, so it reaches half of 8 x 4 x 30 mV (0.48 V) at 0.596 us, and falls back to
    # 0.5 V by 0.9 us. The summing nodes sit 20 mV apart until 0.6 us, go to 50 mV at
    # 0.65 us and come back to vsum_end at 0.7 us.
    time = numpy.arange(0, 1.2e-6, 2e-9)
    columns = {
        "time": time,
        "vout": numpy.interp(time, [0, 6e-9, 10e-9, 14e-9, 0.5e-6, 0.7e-6, 0.9e-6], [0, 0, 0.6, 0, 0, 1, 0.5]),
        "v1": numpy.interp(time, [0, 0.5e-6, 0.6e-6, 0.7e-6, 1.2e-6], [0, 0, -0.3, -0.2, -0.2]),
        "vsrv": numpy.interp(time, [0, 0.6e-6, 0.7e-6, 1.2e-6], [-0.1, -0.1, -0.2, -0.2]),
        "vsum": numpy.interp(time, [0, 0.6e-6, 0.65e-6, 0.7e-6, 1.2e-6], [0.02, 0.02, 0.05, vsum_end, vsum_end]),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in ("time", "vout", "v1", "vsrv", "vsum"))):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def test_start_state_once_the_summing_nodes_meet(tmp_path):
    code, out, err = measure("start", write_start(tmp_path / "start.dat"), 20.5e-9, 8, 4, 0.5, 0.03)
    assert code == 0, err
    values = {name: float(value) for name, value in (line.split() for line in out.splitlines())}
    # the summing nodes come within 5 mV at 0.695 us, where vout is 0.975 V, v1 -0.205 V,
    # vsrv -0.195 V and vsum 5 mV
    assert values["t_start"] == pytest.approx(0.695e-6 - 20.5e-9, abs=1e-12)
    assert values["start_v1"] == pytest.approx(0.205 / 0.24, abs=1e-6)
    assert values["start_vout"] == pytest.approx(0.975 / 0.96, abs=1e-6)
    # 0.2 V across the capacitors, against 8 x 30 mV / 0.5 settled
    assert values["start_vsrv"] == pytest.approx(0.2 * 0.5 / 0.24, abs=1e-6)


def test_start_state_with_the_summing_nodes_apart_fails(tmp_path):
    path = write_start(tmp_path / "start.dat", vsum_end=0.006)
    code, out, _ = measure("start", path, 20.5e-9, 8, 4, 0.5, 0.03)
    assert code != 0 and out == ""


def test_start_state_without_the_summing_nodes_fails(tmp_path):
    path = write_start(tmp_path / "start.dat", names=("time", "vout", "v1", "vsrv", "vsumn"))
    code, out, _ = measure("start", path, 20.5e-9, 8, 4, 0.5, 0.03)
    assert code != 0 and out == ""
