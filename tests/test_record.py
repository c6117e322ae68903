# ---------------------------------------------------------------------------
# test_record.py    measures read by the record sweeps
# ---------------------------------------------------------------------------

import pytest

import record

LOG = """
Measurements for Transient Analysis

t_clk               =  2.52510e-09
match_delay_ns      =  1.08458e+00
evl_after_m2_ns     =  -4.6398e-02
"""


def test_measures_known_values():
    values = record.measures(LOG)
    assert values["match_delay_ns"] == pytest.approx(1.08458)
    assert values["t_clk"] == pytest.approx(2.5251e-9)
    assert values["evl_after_m2_ns"] == pytest.approx(-0.046398)


def test_garbled_measure_fails():
    with pytest.raises(ValueError):
        record.measures("droop_mv = failed\n")


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "delay" / "ss_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG)
    with pytest.raises(KeyError):
        record.collect(tmp_path, "delay", ["droop_mv"])
    assert record.collect(tmp_path, "delay", ["match_delay_ns"]) == [("ss_cold", [pytest.approx(1.08458)])]


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.collect(tmp_path, "delay", ["match_delay_ns"])


def test_netlist_names_the_drawn_leaf(tmp_path):
    config = tmp_path / record.CONFIG
    config.parent.mkdir(parents=True)
    config.write_text('[[cell]]\nname = "cam_pair"\nlayout = "build/gds/cam_pair.gds"\n'
                      '[[cell]]\nname = "sl_driver"\n')
    assert record.netlist(tmp_path) == "extracted cam_pair"
    config.write_text('[[cell]]\nname = "cam_pair"\n')
    assert record.netlist(tmp_path) == "schematic cells"


def test_netlist_needs_its_configuration(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.netlist(tmp_path)
