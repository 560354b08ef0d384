"""Known-answer tests of benches/wake_bench.tcl's figures, read from a finished run's folder
(final.log, wake.log, wake.dat), and of model/deck.tcl's flattening of includes."""

import os
import pathlib
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "wake_bench.tcl"
VDD = 1.8


def read(folder, mode="wake", vdd=VDD, environment=None):
    result = subprocess.run(["tclsh", str(BENCH), "--read", str(folder), mode, str(vdd)],
                            capture_output=True, text=True, timeout=60,
                            env={**os.environ, **(environment or {})})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def settling(time, final, late_sign=1.0, late_at=3.2e-6):
    # As tests/test_model_measure.py's case: a large excursion after the enable edge at 1 us,
    # then a late one of 30 mV peaking at late_at, which leaves the 20 mV band 66.7 ns before
    # the peak and comes back 33.3 ns after it (2.2333 us after the edge for a peak at 3.2 us).
    points = [0, 1e-6, 1.1e-6, 2e-6, 2.5e-6, late_at - 0.2e-6, late_at, late_at + 0.1e-6, 8.5e-6]
    values = [-final, -final, 0.59, 0.04, 0, 0, 0.03 * late_sign, 0, 0]
    return final + numpy.interp(time, points, values)


def write_run(folder, channels, tail3=None, ready_at=4.5e-6, drop=(), logs=True):
    """channels: {tag: (final, wave)}, tag "" for one channel or "_i", "_q" for the pair."""
    folder.mkdir(exist_ok=True)
    time = numpy.arange(0, 8.5e-6 + 1e-13, 1e-9)
    columns = {"time": time}
    for tag, (final, wave) in channels.items():
        columns[f"vout{tag}"] = wave(time, final)
    for tag, (final, wave) in channels.items():
        columns[f"final{tag}"] = numpy.full_like(time, final)
    # ready: a 1 ns edge from 0 to vdd at ready_at, so it crosses vdd/2 0.5 ns later
    columns["ready"] = numpy.interp(time, [0, ready_at, ready_at + 1e-9, 9e-6], [0, 0, VDD, VDD])
    names = [name for name in columns if name not in drop]
    with open(folder / "wake.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    if logs:
        tail3 = tail3 or {tag: 250.0 + 10 * index for index, tag in enumerate(channels)}
        (folder / "final.log").write_text(
            "Note: Compatibility modes selected: hs a\n"
            + "".join(f"vout{tag}_final = {final}\n" for tag, (final, _) in channels.items()))
        (folder / "wake.log").write_text(
            "Initial Transient Solution\n"
            + "".join(f"tail3{tag}_vsd_min_mv = {value}\n" for tag, value in tail3.items())
            + ("pad_droop_mv = 12.5\n" if len(channels) > 1 else ""))
    return folder


def test_one_channel_takes_the_last_exit(tmp_path):
    run = write_run(tmp_path / "run", {"": (0.03, settling)})
    code, figures, err = read(run)
    assert code == 0, err
    assert figures["t_wake_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["final_mv"] == pytest.approx(30.0, abs=1e-9)
    assert figures["t_ready_us"] == pytest.approx(3.5005, abs=1e-6)
    assert figures["tail3_vsd_min_mv"] == 250.0
    assert list(figures) == ["final_mv", "t_wake_us", "t_ready_us", "tail3_vsd_min_mv"]


def test_one_channel_sees_an_excursion_of_either_sign(tmp_path):
    run = write_run(tmp_path / "run", {"": (-0.03, lambda t, f: settling(t, f, late_sign=-1.0))})
    code, figures, err = read(run, "wake0")
    assert code == 0, err
    assert figures["t_wake_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["final_mv"] == pytest.approx(-30.0, abs=1e-9)


def test_settling_is_taken_about_the_operating_point(tmp_path):
    # the output settles at 30 mV, but the operating point says -30 mV: never within 20 mV
    run = write_run(tmp_path / "run", {"": (0.03, settling)})
    (run / "final.log").write_text("vout_final = -0.03\n")
    code, figures, err = read(run)
    assert code == 0, err
    assert figures["t_wake_us"] == pytest.approx(7.5, abs=0.002)


def test_pair_takes_the_later_channel(tmp_path):
    # I leaves the band last at 3.2333 us, Q at 2.7333 us; then the other way round
    early = lambda t, f: settling(t, f, late_sign=-1.0, late_at=2.7e-6)
    run = write_run(tmp_path / "run", {"_i": (0.03, settling), "_q": (-0.025, early)})
    code, figures, err = read(run, "iq")
    assert code == 0, err
    assert figures["t_wake_i_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["t_wake_q_us"] == pytest.approx(1.7333, abs=0.002)
    assert figures["t_wake_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["final_i_mv"] == pytest.approx(30.0, abs=1e-9)
    assert figures["final_q_mv"] == pytest.approx(-25.0, abs=1e-9)
    assert figures["tail3_vsd_min_mv"] == 250.0 and figures["pad_droop_mv"] == 12.5
    assert figures["t_ready_us"] == pytest.approx(3.5005, abs=1e-6)

    run = write_run(tmp_path / "swapped", {"_i": (0.03, early), "_q": (-0.025, settling)},
                    tail3={"_i": 260.0, "_q": 240.0})
    code, figures, err = read(run, "iq")
    assert code == 0, err
    assert figures["t_wake_i_us"] == pytest.approx(1.7333, abs=0.002)
    assert figures["t_wake_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["tail3_vsd_min_mv"] == 240.0


def test_ready_at_half_the_supply(tmp_path):
    # at 1.62 V a ramp of 1.62 V over 1 us from 4 us crosses 0.81 V at 4.5 us
    run = write_run(tmp_path / "run", {"": (0.03, settling)})
    text = (run / "wake.dat").read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        row[3] = f"{numpy.interp(float(row[0]), [0, 4e-6, 5e-6, 9e-6], [0, 0, 1.62, 1.62]):.10e}"
    (run / "wake.dat").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    code, figures, err = read(run, vdd=1.62)
    assert code == 0, err
    assert figures["t_ready_us"] == pytest.approx(3.5, abs=1e-6)


def test_output_that_never_leaves_its_final_value_fails(tmp_path):
    run = write_run(tmp_path / "run", {"": (0.03, lambda t, f: f + 0.01 * numpy.sin(t * 1e6))})
    code, figures, _ = read(run)
    assert code != 0 and figures == {}
    # one channel of the pair that stays put fails the pair
    run = write_run(tmp_path / "pair", {"_i": (0.03, settling), "_q": (0.0, lambda t, f: 0 * t)})
    code, figures, _ = read(run, "iq")
    assert code != 0 and figures == {}


def test_ready_that_never_rises_fails(tmp_path):
    run = write_run(tmp_path / "run", {"": (0.03, settling)}, ready_at=9e-6)
    code, figures, _ = read(run)
    assert code != 0 and figures == {}


@pytest.mark.parametrize("damage", [
    lambda run: (run / "final.log").unlink(),
    lambda run: (run / "wake.dat").unlink(),
    lambda run: (run / "final.log").write_text("vout_finl = 0.03\n"),
    lambda run: (run / "final.log").write_text("vout_final = 0.03V\n"),
    lambda run: (run / "wake.log").write_text("Initial Transient Solution\n"),
    lambda run: (run / "wake.log").write_text(
        (run / "wake.log").read_text() + "Error: no such vector xdut.xcore.xsv.tail\n"),
    lambda run: (run / "wake.log").write_text(
        (run / "wake.log").read_text() + "doAnalyses: TRAN:  Timestep too small\n"),
    lambda run: (run / "wake.log").write_text("/tmp/checkout/build/rs_seq.vvp: "
        "Unable to open input file.\n" + (run / "wake.log").read_text()),
    lambda run: (run / "wake.log").write_text((run / "wake.log").read_text() + "Instance: aseq   "
        "Message: Warning: mismatched XSPICE/co-simulator input counts: 14/0.\n"),
    lambda run: (run / "wake.dat").write_text(
        (run / "wake.dat").read_text().replace("e-09 ", "e-09 x", 1)),
])
def test_a_run_missing_or_garbled_fails(tmp_path, damage):
    run = write_run(tmp_path / "run", {"": (0.03, settling)})
    assert read(run)[0] == 0
    damage(run)
    code, figures, _ = read(run)
    assert code != 0 and figures == {}


def test_a_missing_column_or_figure_of_the_pair_fails(tmp_path):
    channels = {"_i": (0.03, settling), "_q": (-0.03, settling)}
    run = write_run(tmp_path / "run", channels, drop=("vout_q",))
    assert read(run, "iq")[0] != 0
    run = write_run(tmp_path / "good", channels)
    assert read(run, "iq")[0] == 0
    (run / "final.log").write_text("vout_i_final = 0.03\n")
    assert read(run, "iq")[0] != 0
    # one channel's run read as the pair's, and an unknown mode
    run = write_run(tmp_path / "one", {"": (0.03, settling)})
    assert read(run, "iq")[0] != 0
    assert read(run, "wake1")[0] != 0


def test_flatten_copies_includes_with_the_root_spelled_out(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("R1 a b 1k\n.model seq d_cosim sim_args=[\"$ROOT/build/rs_seq.vvp\"]\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f"* outer\n.include {inner}\nC1 b 0 1p\n")
    script = tmp_path / "flatten.tcl"
    script.write_text(f"source {ROOT / 'model' / 'deck.tcl'}\nputs -nonewline [deck::flatten {outer}]\n")
    result = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if line] == [
        "* outer", f"* .include {inner}", "R1 a b 1k",
        f".model seq d_cosim sim_args=[\"{ROOT}/build/rs_seq.vvp\"]", "C1 b 0 1p"]
    outer.write_text(f".include {tmp_path / 'missing.spice'}\n")
    result = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# The wake after a short power-down (mode rewake): en rises at 1 us, falls at 6 us and rises
# again t_sleep later; each time in power-down has a folder of its own.
SLEEPS = {"clock": 62.5e-9, "500ns": 0.5e-6, "2us": 2e-6}
T_OFF = 6e-6


def rewake_wave(time, final, t_back, late_at):
    # the first wake as settling() gives it, back at final before 6 us; then a swing after
    # the second edge and a 30 mV bump peaking late_at after it, which leaves the band 66.7 ns
    # before its peak and returns 33.3 ns after it
    first = settling(numpy.minimum(time, T_OFF - 0.1e-6), final)
    second = numpy.interp(time - t_back, [0, 0.1e-6, 0.5e-6, late_at - 0.2e-6, late_at,
                                          late_at + 0.1e-6, 20e-6],
                          [0, 0.4, 0, 0, 0.03, 0, 0])
    return numpy.where(time < t_back, first, final + second)


def write_rewake(folder, final=0.03, late={"clock": 1.5e-6, "500ns": 2.2e-6, "2us": 3.0e-6},
                 ready_falls=True, waves=None, sleeps=SLEEPS):
    folder.mkdir(exist_ok=True)
    (folder / "final.log").write_text(f"vout_final = {final}\n")
    for index, (label, t_sleep) in enumerate(sleeps.items()):
        t_back = T_OFF + t_sleep
        time = numpy.arange(0, t_back + 7.5e-6 + 1e-13, 1e-9)
        wave = waves[label] if waves and label in waves else \
            (lambda t, f: rewake_wave(t, f, t_back, late[label]))
        # ready up 3.637 us after each edge, down at the second clock edge after en falls
        down = T_OFF + 0.135e-6 if ready_falls else 30e-6
        ready = numpy.interp(time, [0, 4.637e-6, 4.638e-6, down, down + 1e-9,
                                    t_back + 3.637e-6, t_back + 3.638e-6, 30e-6],
                             [0, 0, VDD, VDD, 0, 0, VDD, VDD])
        run = folder / label
        run.mkdir(exist_ok=True)
        with open(run / "rewake.dat", "w") as handle:
            handle.write("time vout final ready\n")
            for row in zip(time, wave(time, final), numpy.full_like(time, final), ready):
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
        (run / "rewake.log").write_text(f"tail3_vsd_min_mv = {200.0 + index}\n"
                                        f"sum3_max_mv = {700.0 + index}\n"
                                        f"c3_kept_pct = {60.0 - 20 * index}\n"
                                        f"x3_end_mv = {1.0 + index}\n")
    return folder


def test_rewake_times_each_second_wake_from_its_own_edge(tmp_path):
    run = write_rewake(tmp_path / "run")
    code, figures, err = read(run, "rewake")
    assert code == 0, err
    assert figures["final_mv"] == pytest.approx(30.0, abs=1e-9)
    # each last exit is 33.3 ns after its bump's peak, itself late_at after the second edge
    assert figures["t_wake_clock_us"] == pytest.approx(1.5333, abs=0.002)
    assert figures["t_wake_500ns_us"] == pytest.approx(2.2333, abs=0.002)
    assert figures["t_wake_2us_us"] == pytest.approx(3.0333, abs=0.002)
    assert figures["t_ready_500ns_us"] == pytest.approx(3.6375, abs=1e-5)
    assert figures["tail3_vsd_min_500ns_mv"] == 201.0
    assert figures["sum3_max_2us_mv"] == 702.0
    assert figures["c3_kept_clock_pct"] == 60.0 and figures["c3_kept_2us_pct"] == 20.0
    assert figures["x3_end_500ns_mv"] == 2.0
    # the same bumps the other way round
    run = write_rewake(tmp_path / "swapped", late={"clock": 3.0e-6, "500ns": 2.2e-6, "2us": 1.5e-6})
    code, figures, err = read(run, "rewake")
    assert code == 0, err
    assert figures["t_wake_clock_us"] == pytest.approx(3.0333, abs=0.002)
    assert figures["t_wake_2us_us"] == pytest.approx(1.5333, abs=0.002)


def test_rewake_that_never_settles_reads_the_whole_run(tmp_path):
    # 170 mV off from the second edge to the end: the figure is the run's 7.5 us past the edge
    t_back = T_OFF + SLEEPS["500ns"]
    stuck = lambda t, f: numpy.where(t < t_back, rewake_wave(t, f, t_back, 2e-6), f - 0.17)
    run = write_rewake(tmp_path / "run", waves={"500ns": stuck})
    code, figures, err = read(run, "rewake")
    assert code == 0, err
    assert figures["t_wake_500ns_us"] == pytest.approx(7.5, abs=0.002)
    assert figures["t_wake_clock_us"] == pytest.approx(1.5333, abs=0.002)


def test_rewake_whose_first_wake_is_unusable_fails(tmp_path):
    # first wake never out of the band, or still out of it when en falls
    t_back = T_OFF + SLEEPS["2us"]
    still = lambda t, f: numpy.where(t < t_back, f, rewake_wave(t, f, t_back, 2e-6))
    run = write_rewake(tmp_path / "still", waves={"2us": still})
    assert read(run, "rewake")[0] != 0
    late = lambda t, f: numpy.where(t < T_OFF, f + 0.1, rewake_wave(t, f, t_back, 2e-6))
    run = write_rewake(tmp_path / "late", waves={"2us": late})
    assert read(run, "rewake")[0] != 0


def test_rewake_without_a_power_down_fails(tmp_path):
    run = write_rewake(tmp_path / "run", ready_falls=False)
    code, figures, _ = read(run, "rewake")
    assert code != 0 and figures == {}


@pytest.mark.parametrize("damage", [
    lambda run: (run / "final.log").unlink(),
    lambda run: (run / "clock" / "rewake.dat").unlink(),
    lambda run: (run / "2us" / "rewake.log").write_text("tail3_vsd_min_mv = 200\n"),
    lambda run: (run / "clock" / "rewake.log").write_text(
        (run / "clock" / "rewake.log").read_text().replace("c3_kept_pct", "c3_kept")),
    lambda run: (run / "500ns" / "rewake.log").write_text(
        (run / "500ns" / "rewake.log").read_text() + "doAnalyses: TRAN:  Timestep too small\n"),
    lambda run: (run / "500ns" / "rewake.dat").write_text(
        (run / "500ns" / "rewake.dat").read_text().replace("e-09 ", "e-09 x", 1)),
])
def test_rewake_missing_or_garbled_fails(tmp_path, damage):
    run = write_rewake(tmp_path / "run")
    assert read(run, "rewake")[0] == 0
    damage(run)
    code, figures, _ = read(run, "rewake")
    assert code != 0 and figures == {}


def test_rewake_takes_its_times_from_rewake_sleeps(tmp_path):
    # a record run's own times in power-down: 5 us with its bump 2.6 us after the second edge
    run = write_rewake(tmp_path / "run", late={"5us": 2.6e-6}, sleeps={"5us": 5e-6})
    code, figures, err = read(run, "rewake", environment={"REWAKE_SLEEPS": "5us 5e-6"})
    assert code == 0, err
    assert figures["t_wake_5us_us"] == pytest.approx(2.6333, abs=0.002)
    assert "t_wake_500ns_us" not in figures
    # without it the bench looks for its own three folders, which this run lacks
    assert read(run, "rewake")[0] != 0
    for garbled in ["5us", "5us 5e-6 1us", "5us -1e-6", "5 us 5e-6", "5us x"]:
        assert read(run, "rewake", environment={"REWAKE_SLEEPS": garbled})[0] != 0
