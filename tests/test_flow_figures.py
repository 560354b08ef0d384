"""Known-answer tests of the figures that flow/flow.tcl reads from a finished run."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow.tcl"
CASE = ROOT / "tests" / "cases" / "flow_run"
ROUTE = pathlib.Path("logs/sky130hd/rs_seq/base/5_2_route.json")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def read(folder):
    result = subprocess.run(["tclsh", SCRIPT, "--read", folder], capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def test_each_corner_and_the_router(run):
    status, figures, log = read(run)
    assert status == 0, log
    assert figures == {
        "setup_slack_slow_ns": pytest.approx(6.5486),
        "hold_slack_slow_ns": pytest.approx(0.6372),
        "setup_slack_fast_ns": pytest.approx(8.8808),
        "hold_slack_fast_ns": pytest.approx(-0.0217),
        "route_violations": 3,
    }
    assert list(figures) == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                             "hold_slack_fast_ns", "route_violations"]


def test_the_last_count_of_a_repeated_key_is_taken(run):
    route = run / ROUTE
    edit(route, '"detailedroute__antenna__violating__pins": 1,',
         '"detailedroute__antenna__violating__pins": 1,\n\t"detailedroute__antenna__violating__nets": 0,')
    assert read(run)[1]["route_violations"] == 2

    edit(route, '"detailedroute__antenna__violating__nets": 1,', '"detailedroute__antenna__violating__nets": 4,')
    edit(route, '"detailedroute__antenna__violating__nets": 0,', '"detailedroute__antenna__violating__nets": 1,')
    assert read(run)[1]["route_violations"] == 3


@pytest.mark.parametrize("name, old, new", [
    ("timing_slow.rpt", "setup_slack_ns = 6.5486", "setup_slack_ns = 6.5486\nsetup_slack_ns = 7.0"),
    ("timing_slow.rpt", "hold_slack_ns = 0.6372\n", ""),
    ("timing_fast.rpt", "setup_slack_ns = 8.8808", "setup_slack_ns = INF"),
    ("timing_fast.rpt", "setup_slack_ns = 8.8808", "setup_slack_ns = 1e+30"),
    ("timing_fast.rpt", "unclocked_registers = 0", "unclocked_registers = 3"),
    ("timing_slow.rpt", "registers = 32\n", "registers = 0\n"),
    (str(ROUTE), '"detailedroute__route__drc_errors": 2,', '"detailedroute__route__drc_errors": -1,'),
    (str(ROUTE), '"detailedroute__route__drc_errors": 2,', ""),
    (str(ROUTE), '"detailedroute__antenna__violating__nets": 1,', '"detailedroute__antenna__violating__nets": "x",'),
])
def test_a_garbled_figure_fails(run, name, old, new):
    edit(run / name, old, new)
    status, figures, log = read(run)
    assert status == 1, log
    assert figures == {}


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt", str(ROUTE)])
def test_a_missing_file_fails(run, name):
    (run / name).unlink()
    status, figures, log = read(run)
    assert status == 1, log
    assert "missing" in log or "metrics" in log
