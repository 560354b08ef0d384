"""Known-answer tests of layout/merge_fingers.tcl on a small extracted cell."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.tcl"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def merge(source, folder):
    output = folder / "merged.spice"
    result = subprocess.run(["tclsh", str(SCRIPT), str(source), str(output)],
                            capture_output=True, text=True, timeout=60)
    return result, output


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith(("X", "R", "C")):
            continue
        nets = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=") for token in tokens[1:] if "=" in token)
        found[tokens[0]] = (nets, {key: float(value) for key, value in parameters.items()})
    return found


@pytest.fixture
def merged(tmp_path):
    result, output = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    return devices(output)


def test_fingers_of_both_orientations_merge_with_junctions_by_net(merged):
    nets, parameters = merged["X0"]
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "X1" not in merged
    # the finger's own width, two copies, and the kit's mult for the mismatch of both
    assert parameters["w"] == pytest.approx(1.0)
    assert parameters["l"] == pytest.approx(0.15)
    assert parameters["m"] == 2
    assert parameters["mult"] == 2
    assert "nf" not in parameters
    # net a: X0's drain (0.3) and X1's source (0.15); net b: X0's source and X1's drain;
    # each copy carries half
    assert parameters["ad"] * 2 == pytest.approx(0.45)
    assert parameters["as"] * 2 == pytest.approx(0.45)
    assert parameters["pd"] * 2 == pytest.approx(3.5)
    assert parameters["ps"] * 2 == pytest.approx(3.5)


def test_merged_device_takes_its_first_fingers_orientation(merged):
    nets, parameters = merged["X8"]
    assert nets[:4] == ["c", "vss", "b", "vss"]
    assert "X9" not in merged and "X10" not in merged
    assert parameters["w"] == pytest.approx(2.0)
    assert parameters["m"] == 3
    assert parameters["mult"] == 3
    # on c: X8's drain 0.1, X9's source 0.4, X10's drain 0.2; on b: 0.4, 0.1, 0.8
    assert parameters["ad"] * 3 == pytest.approx(0.7)
    assert parameters["as"] * 3 == pytest.approx(1.3)
    assert parameters["pd"] * 3 == pytest.approx(1000 + 3 + 2)
    assert parameters["ps"] * 3 == pytest.approx(3 + 1 + 6)


def test_series_pair_unequal_widths_and_lengths_stay_apart(merged):
    for name in ("X2", "X3", "X4", "X5", "X6", "X7"):
        nets, parameters = merged[name]
        assert "m" not in parameters and "mult" not in parameters, name
    assert merged["X4"][1]["w"] == pytest.approx(2.0)
    assert merged["X5"][1]["w"] == pytest.approx(1.0)
    assert merged["X7"][1]["l"] == pytest.approx(1.0)


def test_other_lines_are_kept_in_place(tmp_path):
    result, output = merge(CASE, tmp_path)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* parallel fingers merged")
    assert "R0 a b 1k" in lines
    assert "X11 a b vss sky130_fd_pr__res_high_po_0p35 l=2" in lines
    assert "Cw0 a vss 1.5e-15" in lines
    first_of_x8 = next(index for index, line in enumerate(lines) if line.startswith("X8 "))
    assert lines.index("R0 a b 1k") > first_of_x8
    assert "11 MOS fingers merged into 8 instances" in result.stdout


def test_missing_input_fails(tmp_path):
    result, output = merge(tmp_path / "none.spice", tmp_path)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 ps=1.3 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.3 w=wide l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.3 w=1 l=0.15 m=2",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 ps=1.3 w=1 l=0.15 mult=2",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.15 w=1 l=0.15 ps=1.3 x",
])
def test_garbled_mos_line_fails(tmp_path, line):
    source = tmp_path / "bad.spice"
    source.write_text(f".subckt bad a b g vss\n{line}\n.ends bad\n")
    result, output = merge(source, tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text(".subckt plain a b\nR0 a b 1k\n.ends plain\n")
    result, output = merge(source, tmp_path)
    assert result.returncode != 0
