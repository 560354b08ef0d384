"""The command benches' deck writer (model/deck.tcl) from a checkout whose path has capitals.

ngspice lowercases a d_cosim model's sim_args, so a deck that names build/rs_seq.vvp by an
absolute path through such a checkout loses the sequencer: Icarus cannot open the file, the
bridges see no ports and the outputs never move. The checkout here holds copies of the
writer, its measurements, the sequencer's include and the compiled sequencer (make seq).
"""

import os
import pathlib
import shutil
import signal
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VVP = ROOT / "build" / "rs_seq.vvp"
FILES = ["model/deck.tcl", "model/measure.tcl", "benches/include/sequencer.spice"]
CLOCK = 62.5e-9


def checkout(tmp_path, vvp=True):
    assert VVP.is_file(), f"{VVP} is missing: run make seq"
    root = tmp_path / "CheckOut" / "Reckon"
    for name in FILES + (["build/rs_seq.vvp"] if vvp else []):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def run_deck(tmp_path, root):
    """Writes and runs a wake of rs_seq alone in a run folder with capitals."""
    folder = tmp_path / "CheckOut" / "RunFolder"
    folder.mkdir()
    script = tmp_path / "wake.tcl"
    script.write_text(
        f"source {{{root / 'model' / 'deck.tcl'}}}\n"
        f"cd {{{folder}}}\n"
        "deck::spiceinit\n"
        "deck::write seq {rs_seq from a checkout with capitals} "
        f"{{t_en 100n gain_code 2 acq_code 3}} {{{CASES / 'seq_wake.spice'}}}\n"
        "dict for {name value} [deck::run seq] {puts \"$name = $value\"}\n")
    environment = {"SIGNOFF_HEADER": str(CASES / "seq_header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "seq_netlist.spice")}
    # ngspice can hang once Icarus has failed to open its file: the whole group is killed
    process = subprocess.Popen(["tclsh", str(script)], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True,
                               env={**os.environ, **environment})
    try:
        stdout, stderr = process.communicate(timeout=15)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        stderr += "\nthe deck timed out after 15 s\n"
    result = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    log = folder / "seq.log"
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures, log.read_text() if log.exists() else ""


def test_the_sequencer_wakes_from_a_checkout_with_capitals(tmp_path):
    result, figures, log = run_deck(tmp_path, checkout(tmp_path))
    assert "unable to open input file" not in log.lower(), log
    assert "mismatched xspice/co-simulator" not in log.lower(), log
    assert result.returncode == 0, result.stderr + log

    # rst_n rises at 20 ns and en at 100 ns; the clock crosses vdd/2 at 10.5 ns + k 62.5 ns,
    # and en takes two edges to synchronise, so the wake is the edge at 260.5 ns, plus the
    # clock gate's 1 ns and the bridge's half edge
    assert figures["pd_before"] == pytest.approx(1.8, abs=0.01)
    assert figures["t_pd"] == pytest.approx(262e-9, abs=2e-9)
    assert figures["t_g1_2"] == pytest.approx(figures["t_pd"], abs=1e-9)
    assert figures["t_ready"] - figures["t_pd"] == pytest.approx(3 * CLOCK, abs=1e-9)


def test_a_missing_sequencer_fails_the_deck(tmp_path):
    result, figures, _ = run_deck(tmp_path, checkout(tmp_path, vvp=False))
    assert result.returncode != 0 and figures == {}
    assert "rs_seq.vvp" in result.stderr


def test_a_sequencer_file_with_capitals_fails_the_deck(tmp_path):
    root = checkout(tmp_path)
    (root / "build" / "rs_seq.vvp").rename(root / "build" / "Rs_Seq.vvp")
    include = root / "benches" / "include" / "sequencer.spice"
    include.write_text(include.read_text().replace("rs_seq.vvp", "Rs_Seq.vvp"))
    result, figures, _ = run_deck(tmp_path, root)
    assert result.returncode != 0 and figures == {}
    assert "lowercase" in result.stderr
