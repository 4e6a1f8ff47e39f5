# ------------------------------------------------------------------------------
# test_cosim.py    d_cosim paths and runs without their sequencer
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import time

import pytest

from raktia import blocks, cosim, frames, model, offset

ROOT      = blocks.ROOT
VVP       = ROOT / "build/logic/offset_sequencer.vvp"
CHECK     = ROOT / "tests/logic/check_spice.py"
TESTBENCH = ROOT / "tests/logic/offset_sequencer_tb.spice"

LOAD_FAILURES = [
    "/tmp/clonex/raktia/build/logic/offset_sequencer.vvp: Unable to open input file.",
    "./cosim1472:1: syntax error",
    "d_cosim failed to load simulation binary ivlng.",
    "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
]


def offset_run(records, folder, log_line="", **options):
    records.transient_record(folder / "offset.raw", frames.OFFSET,
                             records.channel_levels(47, [0, 6]), **options)
    records.ngspice_log(folder, line=log_line)


def assert_fails(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "=" not in result.stdout
    for word in words:
        assert word in result.stderr


# ------------------------------------------------------------------------------
# Offset bench
# ------------------------------------------------------------------------------

def test_offset_passes_with_sequencer(records, tmp_path):
    offset_run(records, tmp_path)
    result = records.run_module("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert records.figures_of(result.stdout)["gain_mohm"] == pytest.approx(47, abs=0.01)


@pytest.mark.parametrize("line", LOAD_FAILURES)
def test_offset_fails_on_load_failure(records, tmp_path, line):
    offset_run(records, tmp_path, log_line=line)
    assert_fails(records.run_module("offset", tmp_path), "run.log", "did not load")


def test_offset_fails_without_log(records, tmp_path):
    offset_run(records, tmp_path)
    (tmp_path / "run.log").unlink()
    assert_fails(records.run_module("offset", tmp_path), "run.log", "no such file")


def test_offset_fails_when_sample_never_toggles(records, tmp_path):
    offset_run(records, tmp_path, frames_run=0)
    assert_fails(records.run_module("offset", tmp_path), "offset.raw", "never crosses")


def test_offset_fails_when_sequencer_stops(records, tmp_path):
    offset_run(records, tmp_path, frames_run=1)
    assert_fails(records.run_module("offset", tmp_path), "offset.raw", "2 times, 5 expected")


def test_offset_fails_without_sample_vector(records, tmp_path):
    offset_run(records, tmp_path, drop=["v(sample)"])
    assert_fails(records.run_module("offset", tmp_path), "offset.raw", "no vector v(sample)")


# ------------------------------------------------------------------------------
# Model's transistor channel
# ------------------------------------------------------------------------------

def channel_gain(records, folder, monkeypatch, frames_run=None):
    records.transient_record(folder / "channel.raw", model.CHANNEL_TIMING,
                             records.channel_levels(47, [-6, 0, 6]), frames_run=frames_run)
    monkeypatch.setattr(blocks, "simulate", lambda *arguments: "")
    gain, _ = model.transistor_gain(folder, "header.spice", "cells.spice", 1.8)
    return gain


def test_model_channel_passes_with_sequencer(records, tmp_path, monkeypatch):
    assert channel_gain(records, tmp_path, monkeypatch) == pytest.approx(47, abs=0.01)


def test_model_channel_fails_when_sample_never_toggles(records, tmp_path, monkeypatch):
    with pytest.raises(cosim.CosimError, match="never crosses"):
        channel_gain(records, tmp_path, monkeypatch, frames_run=0)


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def test_sim_args_copied_under_lowercase_name(tmp_path):
    source = tmp_path / "CloneX/Build/Offset_Sequencer.vvp"
    source.parent.mkdir(parents=True)
    source.write_text("#! vvp\n")
    run = tmp_path / "Run"
    run.mkdir()
    line = cosim.localise(f'+ sim_args=["{source}"]', run)
    assert line == '+ sim_args=["./offset_sequencer.vvp"]'
    assert (run / "offset_sequencer.vvp").read_text() == "#! vvp\n"


def test_sim_args_missing_file(tmp_path):
    with pytest.raises(cosim.CosimError, match="no such file"):
        cosim.localise(f'+ sim_args=["{tmp_path}/none.vvp"]', tmp_path)


# ------------------------------------------------------------------------------
# ngspice and the logic check
# ------------------------------------------------------------------------------

def check_spice(*arguments):
    return subprocess.run([sys.executable, str(CHECK), "--cosim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_ngspice_stopped_at_load_failure(tmp_path):
    # ngspice can hang once vvp fails to open its file, so the run must end at
    # that line and not at the time-out
    deck = TESTBENCH.read_text().replace("@VVP@", "missing.vvp").replace("@DATA@", "phases.txt")
    (tmp_path / "tb.spice").write_text(deck)
    start = time.monotonic()
    result = cosim.run_ngspice(["ngspice", "-b", "tb.spice"], tmp_path, tmp_path / "tb.log", 60)
    assert "Unable to open input file" in result.failure
    assert not result.timed_out
    assert time.monotonic() - start < 20
    with pytest.raises(cosim.CosimError, match="did not load"):
        cosim.check_log(tmp_path / "tb.log")


def test_check_spice_under_capitals(tmp_path):
    assert VVP.is_file(), "run make setup first"
    source = tmp_path / "CloneX/Offset_Sequencer.vvp"
    source.parent.mkdir()
    source.write_bytes(VVP.read_bytes())
    result = check_spice("--netlist", source, "--run-dir", tmp_path / "RunDir")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "check_spice: PASS" in result.stdout


def test_check_spice_without_vvp(tmp_path):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    result = check_spice("--netlist", tmp_path / "none.vvp", "--run-dir", tmp_path / "run")
    assert result.returncode == 1
    assert "none.vvp not found" in result.stderr
