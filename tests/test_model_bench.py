# ---------------------------------------------------------------------------
# test_model_bench.py    figures, charges and decks of the model bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LOG = """\
Doing analysis at TEMP = 27.000000
chain_ns            =  1.34793e-01
m2_ns               =  3.08305e-01
q1                  =   -1.77832e-14 from=  7.50000e-09 to=  1.25000e-08
"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_read_by_name():
    figures = model_bench.parse_figures(LOG, ["chain_ns", "m2_ns", "q1"])
    assert figures["chain_ns"] == pytest.approx(0.134793)
    assert figures["m2_ns"] == pytest.approx(0.308305)
    assert figures["q1"] == pytest.approx(-1.77832e-14)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="evl_ns"):
        model_bench.parse_figures(LOG, ["chain_ns", "evl_ns"])


@pytest.mark.parametrize("value", ["nan", "failed", "1.2.3"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError):
        model_bench.parse_figures(f"chain_ns = {value}\n", ["chain_ns"])


def test_empty_log_fails():
    with pytest.raises(BenchError):
        model_bench.parse_figures("", ["chain_ns"])


# ---------------------------------------------------------------------------
# Charges and error
# ---------------------------------------------------------------------------

RUNS = {"miss": 10.0, "segment2_miss": 50.0, "hit_first": 40.0, "hit_again": 46.0}


def test_word_charges_known_answer():
    charges = model_bench.word_charges(RUNS, c_m2_ff=20.0, vdd=1.0)
    assert charges == pytest.approx({"Q_WORD": 10.0, "Q_CHAIN": 20.0,
                                      "Q_ML": 10.0, "Q_LATCH": 6.0})


def test_word_charges_scale_m2_with_supply():
    charges = model_bench.word_charges(RUNS, c_m2_ff=20.0, vdd=2.0)
    assert charges["Q_CHAIN"] == pytest.approx(0.0)
    assert charges["Q_ML"] == pytest.approx(30.0)


def test_word_charges_hits_in_order():
    swapped = dict(RUNS, hit_first=46.0, hit_again=40.0)
    assert model_bench.word_charges(swapped, 20.0, 1.0)["Q_LATCH"] == pytest.approx(-6.0)


def test_error_against_the_reference():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(100 / 11)


def test_error_needs_a_positive_reference():
    with pytest.raises(BenchError):
        model_bench.error_pct(1.0, 0.0)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_flatten_names_of_the_drawn_word():
    text = ".save v(xw.xctrl.m1b) v(xw.m2)\n.ic v(xhit.xb0.d)={vdd}"
    assert model_bench.flatten_names(text) == ".save v(xw.xctrl_m1b) v(xw.m2)\n.ic v(xhit.xb0_d)={vdd}"


def test_flatten_names_of_the_drawn_pair():
    text = ".save v(xw.x0.xctrl.m1b) v(xw.x1.m2)\nIDRAW xw.x0.m2 VSS 1\n.ic v(xw.x1.xb15.db)=0"
    assert model_bench.flatten_names(text) == (
        ".save v(xw.x0_xctrl_m1b) v(xw.x1_m2)\nIDRAW xw.x0_m2 VSS 1\n.ic v(xw.x1_xb15_db)=0")


def test_assemble_replaces_includes_and_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include ../cells/cam_word.sp\n.param vdd=1.2\n"
                    ".param clk_ns=0.30 pre_rise_ns=0.10\n.save v(xw.xctrl.evl)\n.end\n")
    text = model_bench.assemble(deck, "/h.spice", "/n.spice", flat=True,
                                params={"clk_ns": 0.0778})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h.spice"
    assert lines[2] == ".include /n.spice"
    assert "../cells/cam_word.sp" not in text
    assert ".param vdd=1.2" not in text
    assert ".param clk_ns=0.0778 pre_rise_ns=0.10" in text
    assert "v(xw.xctrl_evl)" in text


def test_assemble_fails_on_unknown_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param clk_ns=0.30\n.end\n")
    with pytest.raises(BenchError):
        model_bench.assemble(deck, "h", "n", flat=False, params={"pre_rise_ns": 0.1})


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0
