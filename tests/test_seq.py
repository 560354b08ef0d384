"""Known-answer tests of rs_seq's Icarus benches (tb/rs_seq_tb.sv, tb/rs_seq_reset.sv)."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, target, rtl=None, model=None, root=ROOT):
    command = ["make", "-s", "-C", str(root), target, f"OUT={tmp_path / 'out'}"]
    if rtl:
        command.append(f"SEQ_RTL={rtl}")
    if model:
        command.append(f"SEQ_MODEL={model}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            figures[parts[0]] = int(parts[1])
    return result, figures


def patched_rtl(tmp_path, case):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "rs_seq.sv", tmp_path / "rtl" / "rs_seq.sv")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / case)], check=True)
    return tmp_path / "rtl" / "rs_seq.sv"


def model_at(tmp_path, level):
    text = (CASES / "rs_model_level.sv").read_text().replace("LEVEL = 25.0e-3", f"LEVEL = {level}")
    path = tmp_path / "rs_model_level.sv"
    path.write_text(text)
    return path


def test_reset_finds_nothing_unknown_in_the_design(tmp_path):
    result, figures = run_bench(tmp_path, "seq-reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"x_samples": 38400, "x_outputs": 0}


def test_reset_counts_the_lines_left_out_of_reset(tmp_path):
    # five bits in every phase of the five copies whose gate stays shut, and in the
    # power-up reset of the copy clocked with en high
    result, figures = run_bench(tmp_path, "seq-reset", rtl=patched_rtl(tmp_path, "seq_lines_unreset.patch"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["x_outputs"] == 105
    assert "unknown after the power-up reset, clock stopped low, en 1: g1[3] g1[2] g1[1] g1[0] g2" in result.stdout


def test_reset_fails_without_the_design(tmp_path):
    result, figures = run_bench(tmp_path, "seq-reset", rtl=tmp_path / "missing.sv")
    assert result.returncode != 0
    assert "x_outputs" not in figures


def test_reset_fails_on_a_garbled_design(tmp_path):
    garbled = tmp_path / "rs_seq.sv"
    garbled.write_text((ROOT / "rtl" / "rs_seq.sv").read_text()[:2000])
    result, figures = run_bench(tmp_path, "seq-reset", rtl=garbled)
    assert result.returncode != 0
    assert "x_outputs" not in figures


def test_bench_passes_the_design(tmp_path):
    result, figures = run_bench(tmp_path, "seq-tb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"checks": 39794, "failures": 0}, result.stdout


def test_bench_finds_gain_lines_a_clock_late(tmp_path):
    result, figures = run_bench(tmp_path, "seq-tb", rtl=patched_rtl(tmp_path, "seq_lines_late.patch"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == 172
    assert result.stdout.count("FAIL") == 172
    assert "FAIL 41.7863 us, change 5 to 2 in receive: g1 1000, g2 1 with code 2 on the input" in result.stdout
    assert "the gain lines moved in receive" in result.stdout


def test_bench_takes_the_worst_output_of_either_sign(tmp_path):
    # 19 settling checks; the start and tone checks fail on a flat output whatever its level
    for level, misses in (("25.0e-3", 19), ("-25.0e-3", 19), ("15.0e-3", 0)):
        result, figures = run_bench(tmp_path, "seq-tb", model=model_at(tmp_path, level))
        assert result.returncode == 0, result.stdout + result.stderr
        assert result.stdout.count("mV from zero after ready") == misses, level
        assert figures["failures"] == misses + 7, level
        if misses:
            assert "output 25.00 mV from zero after ready" in result.stdout


def test_bench_fails_without_the_model(tmp_path):
    copy = tmp_path / "project"
    for part in ("Makefile", "tb", "rtl"):
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            copy.mkdir(exist_ok=True)
            shutil.copy(source, copy / part)
    result, figures = run_bench(tmp_path, "seq-tb", root=copy)
    assert result.returncode != 0
    assert "checks" not in figures and "failures" not in figures
