# ---------------------------------------------------------------------------
# test_bist_bench.py    sequencer bench output and reset test
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

import bist_bench
from bist_bench import BenchError

SCRIPT = pathlib.Path(bist_bench.__file__)

RUN_LOG = """\
VCD info: dumpfile not opened
error: 385.10 ns: CB_DONE rose in cycle 35, the pair's last check in 36
sequence_cycles = 68
cb_done_cycle = 35
failures = 1
bist_tb.sv:275: $finish called at 385100 (1ps)
"""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_counts_of_a_run_are_read():
    figures = bist_bench.read_figures(RUN_LOG, ["failures"])
    assert figures == {"sequence_cycles": 68, "cb_done_cycle": 35, "failures": 1}


def test_missing_count_fails():
    text = RUN_LOG.replace("failures = 1\n", "")
    with pytest.raises(BenchError, match="failures is missing"):
        bist_bench.read_figures(text, ["failures"])


def test_empty_output_fails():
    with pytest.raises(BenchError):
        bist_bench.read_figures("", ["reset_unknowns"])


@pytest.mark.parametrize("value", ["x", "1x", "-1", "2.5", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        bist_bench.read_figures(f"failures = {value}\n", ["failures"])


def test_count_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        bist_bench.read_figures("failures = 0\nfailures = 3\n", ["failures"])


def test_each_uncaught_fault_adds_one():
    planted = {"word 5": 0, "word 12": 7, "dead": 2}
    assert bist_bench.total_failures(3, planted) == 5
    assert bist_bench.total_failures(0, {"word 5": 0, "dead": 0}) == 0


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

def run_script(tmp_path, path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=path)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=SCRIPT.parent.parent,
                          env=environment, capture_output=True, text=True)


def test_missing_simulator_fails_without_figures(tmp_path):
    result = run_script(tmp_path, str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "reset_unknowns =" not in result.stdout


def test_clean_run_passes(tmp_path):
    result = run_script(tmp_path, os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    figures = bist_bench.read_figures(result.stdout, ["failures", "reset_unknowns"])
    assert figures == {"failures": 0, "reset_unknowns": 0,
                       "sequence_cycles": 69, "cb_done_cycle": 37}


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def test_register_left_out_of_reset_is_counted(tmp_path):
    source = bist_bench.SEQUENCER.read_text()
    reset_line = "      key           <= 16'h0000;\n"
    assert source.count(reset_line) == 1
    patched = tmp_path / "abecam_bist.sv"
    patched.write_text(source.replace(reset_line, ""))

    # 16 KEY bits at each of the four counts of the first reset
    assert bist_bench.run_reset(tmp_path / "patched", patched) == 64
    assert bist_bench.run_reset(tmp_path / "clean") == 0
