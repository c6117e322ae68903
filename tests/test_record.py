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


def pulldown_tree(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells" / "cam_xor.sp").write_text(
        "XPDN M2 C TAIL VSS sg13_lv_nmos w=0.30u l=0.13u\nXRD  RM VSS RMX VSS sg13_lv_nmos w=0.30u l=0.13u\n"
        "XTSN SL DB C VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    (tmp_path / "cells" / "ml_ctrl.sp").write_text(
        "XRPDA RM VDD RPDA VSS sg13_lv_nmos w=0.30u l=0.13u\nXRN2 RMX M1B VSS VSS sg13_lv_nmos w=1.40u l=0.13u\n")
    (tmp_path / "layout" / "bit_cells.py").write_text("DEVICE_W   = 0.30\nSTORE_N_W  = 0.30\n")
    (tmp_path / "layout" / "ml_ctrl.py").write_text("RPD_W      = 0.30\n")
    return tmp_path


def test_set_pulldown_moves_only_the_pull_downs(tmp_path):
    tree = pulldown_tree(tmp_path)
    record.set_pulldown(tree, "0.40")
    xor = (tree / "cells" / "cam_xor.sp").read_text()
    assert xor.count("w=0.40u") == 2 and "XTSN SL DB C VSS sg13_lv_nmos w=0.15u" in xor
    ctrl = (tree / "cells" / "ml_ctrl.sp").read_text()
    assert "XRPDA RM VDD RPDA VSS sg13_lv_nmos w=0.40u" in ctrl and "w=1.40u" in ctrl
    assert "DEVICE_W   = 0.40" in (tree / "layout" / "bit_cells.py").read_text()
    assert "STORE_N_W  = 0.30" in (tree / "layout" / "bit_cells.py").read_text()
    assert "RPD_W      = 0.40" in (tree / "layout" / "ml_ctrl.py").read_text()


def test_set_pulldown_fails_without_its_devices(tmp_path):
    tree = pulldown_tree(tmp_path)
    (tree / "layout" / "ml_ctrl.py").write_text("WIDTH = 10.6\n")
    with pytest.raises(ValueError):
        record.set_pulldown(tree, "0.40")
