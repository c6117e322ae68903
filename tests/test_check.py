# ---------------------------------------------------------------------------
# test_check.py    match figures of a whole-macro run
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from abecam import check, pattern, plan

VDD = 1.2
POST = pathlib.Path(__file__).resolve().parent.parent / "python" / "post_match.py"


def good_values(bench):
    """Measures of a run that does exactly what its plan says."""
    values = {"vdd_level": VDD}
    entries = bench.expected_entries()
    for word, entry in enumerate(entries):
        for bit in range(16):
            values[f"stored_w{word}_b{bit}"] = VDD * ((entry >> bit) & 1)
    for number, (_, key) in enumerate(bench.searches()):
        for bit in range(16):
            values[f"key_s{number}_b{bit}"] = VDD * ((key >> bit) & 1)
        for word, hit in enumerate(pattern.match_vector(entries, key)):
            values[f"match_s{number}_w{word}"] = VDD * hit
    return values


def log_text(values):
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items())


def test_clean_lookup_gives_zero_wrong_bits_and_64_cases():
    bench = plan.lookup()
    figures = check.evaluate(bench, good_values(bench))
    assert figures == {"wrong_bits": 0, "word_cases": 64, "stored_errors": 0,
                       "match_margin_frac": 0.5}


def test_each_wrong_match_bit_counts_once():
    bench = plan.lookup()
    values = good_values(bench)
    values["match_s0_w0"] = VDD - values["match_s0_w0"]
    values["match_s3_w9"] = VDD - values["match_s3_w9"]
    assert check.evaluate(bench, values)["wrong_bits"] == 2


def test_threshold_is_half_supply():
    bench = plan.columns()
    values = good_values(bench)
    assert values["match_s0_w0"] == VDD
    values["match_s0_w0"] = 0.55 * VDD
    assert check.evaluate(bench, values)["wrong_bits"] == 0
    values["match_s0_w0"] = 0.45 * VDD
    assert check.evaluate(bench, values)["wrong_bits"] == 1


@pytest.mark.parametrize("first, second", [(0.9, 0.2), (0.2, 0.9)])
def test_margin_is_the_worst_in_either_order(first, second):
    bench = plan.columns()
    values = good_values(bench)
    # word 0 hits on search 0, word 1 misses there
    values["match_s0_w0"] = first * VDD if first > 0.5 else (1 - first) * VDD
    values["match_s0_w1"] = second * VDD if second < 0.5 else (1 - second) * VDD
    margin = check.evaluate(bench, values)["match_margin_frac"]
    assert margin == pytest.approx(0.3, abs=1e-4)


def test_lost_write_shows_in_stored_errors_and_cases():
    bench = plan.lookup()
    values = good_values(bench)
    for bit in range(16):
        values[f"stored_w5_b{bit}"] = VDD - values[f"stored_w5_b{bit}"]
    figures = check.evaluate(bench, values)
    assert figures["stored_errors"] == 16
    assert figures["word_cases"] < 64


def test_wrong_key_on_the_pins_fails():
    bench = plan.lookup()
    values = good_values(bench)
    values["key_s1_b7"] = VDD - values["key_s1_b7"]
    with pytest.raises(check.CheckError):
        check.evaluate(bench, values)


def test_missing_measure_fails():
    bench = plan.lookup()
    values = good_values(bench)
    del values["match_s2_w4"]
    with pytest.raises(check.CheckError):
        check.evaluate(bench, values)


def test_failed_measure_fails():
    bench = plan.lookup()
    values = check.read_measures(log_text(good_values(bench)) + "\nmatch_s0_w3 = failed\n")
    with pytest.raises(check.CheckError):
        check.evaluate(bench, values)


def test_supply_out_of_range_fails():
    bench = plan.lookup()
    values = good_values(bench)
    values["vdd_level"] = 0.0
    with pytest.raises(check.CheckError):
        check.evaluate(bench, values)


def test_read_measures_parses_ngspice_lines():
    text = ("Measurements for Transient Analysis\n\n"
            "vdd_level           =  1.200000e+00\n"
            "match_s0_w1         =  4.2e-03 at=  3.0e-09\n"
            "junk line without value\n")
    values = check.read_measures(text)
    assert values["vdd_level"] == 1.2
    assert values["match_s0_w1"] == pytest.approx(4.2e-3)
    assert "junk" not in values


def run_post(tmp_path, text, bench="lookup", folder=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder:
        env["SIGNOFF_DIR"] = str(tmp_path)
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(POST), bench], capture_output=True,
                          text=True, env=env)


def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, log_text(good_values(plan.lookup())))
    assert result.returncode == 0
    assert "wrong_bits = 0" in result.stdout
    assert "word_cases = 64" in result.stdout


def test_post_fails_without_log(tmp_path):
    assert run_post(tmp_path, None).returncode != 0


def test_post_fails_on_garbled_log(tmp_path):
    assert run_post(tmp_path, "Error: simulation interrupted\n").returncode != 0


def test_post_fails_without_folder(tmp_path):
    assert run_post(tmp_path, "", folder=False).returncode != 0


def test_post_fails_on_unknown_bench(tmp_path):
    assert run_post(tmp_path, log_text(good_values(plan.lookup())), bench="nokit").returncode != 0
