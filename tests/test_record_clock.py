# ---------------------------------------------------------------------------
# test_record_clock.py    deck retiming and bounds of the clock record
# ---------------------------------------------------------------------------

import pytest

import record_clock

SEARCH = """search deck
.param vdd=1.2
XCLK CLK VSS pin v0=0 v1={vdd} v2=0 t1=2.5n t2=5n
XK0  KEY0  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XWE WE VSS pin
.tran 5p 7.5n
.meas tran t_clk   when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n
.meas tran t_close when v(lck)='0.5*vdd' fall=1 from=4.9n to=5.4n
.meas tran ml_min min par('v(ml) + (time > 4.5e-9 ? vdd : 0)') from=2.5n to=5.4n
.meas tran hit_early find v(match_hit) at=4.7n
.meas tran hit_late  find v(match_hit) at=7.45n
.end
"""

WRITE = """write deck
XCLK CLK VSS clock
XWE WE VSS pin v0={vdd} v1=0 v2=0 t1=10n t2=20n
XK0 KEY0 VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
.tran 20p 17.5n
.meas tran t_fall2 when v(clk)='0.5*vdd' fall=1 from=9.9n to=10.2n
.meas tran a0 find v(a0) at=12.4n
.meas tran late find v(match_a) at=17.45n
.end
"""

DROOP = """droop deck
VCLK CLKSRC VSS PWL(0 0 2.5n 0 2.55n {vdd} 12.6n {vdd} 12.65n 0 15.1n 0 15.15n {vdd} 25.2n {vdd})
RCLK CLKSRC CLK 50
XK0 KEY0 VSS pin v0={vdd} v1={vdd} v2=0 t1=1.25n t2=13.85n
.tran 20p 25.2n 0 50p
.meas tran t_clk when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n
.meas tran miss_ml_top max v(xpair.x1.ml) from=2.5n to=3.5n
.meas tran hit_m2_top  max v(xpair.x0.m2) from=15.1n to=16.1n
.meas tran miss_ml_min min v(xpair.x1.ml) from=3.0n to=12.5n
.meas tran hit_m2_min  min v(xpair.x0.m2) from=15.6n to=25.1n
.end
"""


def assert_edges(found, expected):
    assert [rising for _, rising in found] == [rising for _, rising in expected]
    assert [moment for moment, _ in found] == pytest.approx([moment for moment, _ in expected])


def line(text, start):
    found = [row for row in text.splitlines() if row.startswith(start)]
    assert len(found) == 1, start
    return found[0]


# ---------------------------------------------------------------------------
# Time literals
# ---------------------------------------------------------------------------

def test_time_literals():
    assert record_clock.parse_time("2.5n") == pytest.approx(2.5e-9)
    assert record_clock.parse_time("4.5e-9") == pytest.approx(4.5e-9)
    assert record_clock.parse_time("50p") == pytest.approx(50e-12)
    assert record_clock.format_time(17.45e-9) == "17.45n"
    with pytest.raises(ValueError):
        record_clock.parse_time("later")


# ---------------------------------------------------------------------------
# Deck rewriting
# ---------------------------------------------------------------------------

def test_short_high_moves_fall_anchored_times():
    text = record_clock.variant(SEARCH, "search deck, CLK high 1.5 ns", high=1.5)
    assert text.splitlines()[0] == "search deck, CLK high 1.5 ns"
    assert "PWL(0 0 2.5n 0 2.55n {vdd} 4n {vdd} 4.05n 0 6.5n 0 6.55n {vdd})" in text
    assert "from=2.3n to=2.8n" in line(text, ".meas tran t_clk")
    assert "from=3.9n to=4.4n" in line(text, ".meas tran t_close")
    assert "at=4.7n" in line(text, ".meas tran hit_early")
    assert "at=6.45n" in line(text, ".meas tran hit_late")
    assert "time > 4.5e-09" in line(text, ".meas tran ml_min")
    assert ".tran 5p 6.5n" in text
    assert "t1=1.25n t2=8n" in line(text, "XK0")
    assert "XCLK" not in text


def test_long_high_moves_the_other_way():
    text = record_clock.variant(SEARCH, "search deck", high=3.5)
    assert "from=5.9n to=6.4n" in line(text, ".meas tran t_close")
    assert "at=8.45n" in line(text, ".meas tran hit_late")
    assert ".tran 5p 8.5n" in text


def test_short_low_keeps_setup_after_a_prior_evaluation():
    text = record_clock.variant(SEARCH, "search deck", low=1.0, prior=True)
    assert ("PWL(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd} "
            "7n {vdd} 7.05n 0 8n 0 8.05n {vdd})") in text
    assert "t1=3.5n" in line(text, "XK0")
    assert "from=4.3n to=4.8n" in line(text, ".meas tran t_clk")
    assert "at=6.7n" in line(text, ".meas tran hit_early")
    assert "at=7.95n" in line(text, ".meas tran hit_late")
    roomy = record_clock.variant(SEARCH, "search deck", low=2.5, prior=True)
    assert "t1=4.75n" in line(roomy, "XK0")


def test_clock_subcircuit_deck_with_short_lows():
    text = record_clock.variant(WRITE, "write deck", low=1.25)
    assert ("PWL(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 6.25n 0 6.3n {vdd} "
            "8.75n {vdd} 8.8n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 "
            "13.75n 0 13.8n {vdd})") in text
    assert "t1=8.75n t2=16.25n" in line(text, "XWE")
    assert "t1=8.75n t2=12.5n" in line(text, "XK0")
    assert "from=8.65n to=8.95n" in line(text, ".meas tran t_fall2")
    assert "at=9.9n" in line(text, ".meas tran a0")
    assert "at=13.7n" in line(text, ".meas tran late")
    assert ".tran 20p 13.75n" in text


def test_low_under_setup_fails():
    with pytest.raises(ValueError):
        record_clock.variant(WRITE, "write deck", low=0.75)


def test_missing_clock_fails():
    with pytest.raises(ValueError):
        record_clock.variant(SEARCH.replace("XCLK CLK", "XREF REF"), "search deck", high=2.0)


def test_missing_measure_fails():
    bare = "\n".join(row for row in SEARCH.splitlines() if not row.startswith(".meas"))
    with pytest.raises(ValueError):
        record_clock.variant(bare, "search deck", high=2.0)
    with pytest.raises(ValueError):
        record_clock.droop_probes(DROOP.replace("hit_m2_top", "hit_m2_peak"), [5.0])


def test_missing_tran_fails():
    with pytest.raises(ValueError):
        record_clock.variant(SEARCH.replace(".tran 5p 7.5n", ""), "search deck", high=2.0)


def test_short_search_run_ends_at_the_next_rise():
    short = (SEARCH.replace("t1=2.5n t2=5n", "t1=1.5n t2=4n")
             .replace(".tran 5p 7.5n", ".tran 5p 6.5n"))
    assert_edges(record_clock.clock_edges(short),
                 [(0.0, False), (1.5e-9, True), (4e-9, False), (6.5e-9, True)])
    text = record_clock.variant(short, "search deck", high=1.5)
    assert "PWL(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0 5.5n 0 5.55n {vdd})" in text
    assert ".tran 5p 5.5n" in text


def test_pwl_clock_edges():
    assert_edges(record_clock.pwl_edges("0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 4n 0"),
                 [(0.0, False), (1e-9, True), (3e-9, False)])
    assert_edges(record_clock.clock_edges(DROOP),
                 [(0.0, False), (2.5e-9, True), (12.6e-9, False), (15.1e-9, True)])


def test_garbled_pwl_clock_fails():
    for points in ("0 0 1n", "0 0 1n 0 1.05n 1.2", "0 {vdd} 1n {vdd} 1.05n 0"):
        with pytest.raises(ValueError):
            record_clock.pwl_edges(points)


def test_pwl_clock_is_replaced_once():
    text = record_clock.variant(DROOP, "droop deck", high=5.0)
    assert "CLKSRC" not in text
    assert text.count("VCLK CLK_SRC VSS PWL(") == 1
    assert text.count("RCLK CLK_SRC CLK 50") == 1


def test_droop_probes_at_high_times():
    text = record_clock.droop_probes(record_clock.variant(DROOP, "droop deck", high=20.1), [4.0])
    assert ("PWL(0 0 2.5n 0 2.55n {vdd} 22.6n {vdd} 22.65n 0 25.1n 0 25.15n {vdd})") in text
    assert "t1=1.25n t2=23.85n" in line(text, "XK0")
    assert "from=3n to=22.5n" in line(text, ".meas tran miss_ml_min")
    assert "from=25.1n to=26.1n" in line(text, ".meas tran hit_m2_top")
    assert "from=25.6n to=35.1n" in line(text, ".meas tran hit_m2_min")
    assert "v(xpair.x1.ml) from=3n to=6.5n" in line(text, ".meas tran ml_min_4p0")
    assert "v(xpair.x0.m2) from=25.6n to=29.1n" in line(text, ".meas tran m2_min_4p0")
    assert "at=29.1n" in line(text, ".meas tran hit_4p0_frac")
    assert "at=6.5n" in line(text, ".meas tran miss_4p0_frac")
    assert "(max(vdd, hit_m2_top) - m2_min_4p0)*1e3" in line(text, ".meas tran m2_droop_4p0_mv")
    assert ".tran 20p 35.2n 0 50p" in text
    assert text.rstrip().endswith(".end")


def test_droop_probes_run_to_the_last_high_time():
    text = record_clock.droop_probes(record_clock.variant(DROOP, "droop deck", high=20.1),
                                     [4.0, 20.0])
    assert ".tran 20p 45.2n 0 50p" in text
    assert "at=45.1n" in line(text, ".meas tran hit_20p0_frac")


def test_droop_probes_need_two_evaluations():
    single = DROOP.replace(" 15.1n 0 15.15n {vdd} 25.2n {vdd})", " 25.2n 0)")
    with pytest.raises(ValueError):
        record_clock.droop_probes(single, [4.0])


# ---------------------------------------------------------------------------
# Figures and bounds
# ---------------------------------------------------------------------------

def test_failed_measure_is_left_out():
    values = record_clock.measures("t_ml = failed\nmatch_errors        =  0.00000e+00\n")
    assert values == {"match_errors": 0.0}


def test_judge_needs_every_figure():
    passed, shown, reasons = record_clock.judge({"errors": 0.0}, record_clock.WRITE_RULES)
    assert not passed and "no wl_end_to_clk_ns" in reasons
    passed, _, reasons = record_clock.judge({"errors": 0.0, "wl_end_to_clk_ns": 0.15},
                                            record_clock.WRITE_RULES)
    assert not passed and "below" in reasons
    passed, shown, _ = record_clock.judge({"errors": 0.0, "wl_end_to_clk_ns": 0.6},
                                          record_clock.WRITE_RULES)
    assert passed and "wl_end_to_clk_ns 0.6" in shown


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        record_clock.runs(tmp_path, "clock_high_2_search")
    rows, verdicts = record_clock.rows_of(tmp_path, "clock_high_2_search",
                                          record_clock.SEARCH_RULES, "2")
    assert verdicts == [False] and rows[0][-1].startswith("fails")


def test_least_and_greatest_in_both_orders():
    points = [(1.5, False), (1.75, False), (2.0, True), (2.25, True), (2.5, True)]
    assert record_clock.least_passing(points) == 2.0
    assert record_clock.least_passing(points[::-1]) == 2.0
    droop = [(2.5, True), (5.0, True), (7.5, False), (10.0, False)]
    assert record_clock.greatest_passing(droop) == 5.0
    assert record_clock.greatest_passing(droop[::-1]) == 5.0
    assert record_clock.first_failing(droop[::-1]) == 7.5


def test_a_gap_stops_the_bound():
    points = [(1.5, True), (1.75, False), (2.0, True), (2.5, True)]
    assert record_clock.least_passing(points) == 2.0
    assert record_clock.greatest_passing(points) == 1.5


def test_no_passing_point_is_no_bound():
    points = [(1.5, False), (2.0, False)]
    assert record_clock.least_passing(points) is None
    assert record_clock.greatest_passing(points[::-1]) is None
    assert record_clock.first_failing([(2.5, True)]) is None
    assert record_clock.bound_text(None, "high time").startswith("none")


# ---------------------------------------------------------------------------
# Bounds with mismatch
# ---------------------------------------------------------------------------

def write_runs(folder, bench, logs):
    for point, text in logs.items():
        run = folder / "spec" / bench / point
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_worst_over_samples_in_both_orders():
    low = {"errors": 0.0, "wl_end_to_clk_ns": 0.31}
    high = {"errors": 2.0, "wl_end_to_clk_ns": 0.62}
    for runs in ([low, high], [high, low]):
        assert record_clock.worst(runs, record_clock.WRITE_RULES) == {
            "errors": 2.0, "wl_end_to_clk_ns": 0.31}


def test_worst_leaves_out_a_figure_missing_in_one_sample():
    runs = [{"errors": 0.0, "wl_end_to_clk_ns": 0.6}, {"errors": 0.0}]
    found = record_clock.worst(runs, record_clock.WRITE_RULES)
    assert found == {"errors": 0.0}
    passed, _, reasons = record_clock.judge(found, record_clock.WRITE_RULES)
    assert not passed and "no wl_end_to_clk_ns" in reasons


def test_samples_grouped_by_point():
    found = [("ss_cold_temp_-40.0_sample_1", {"a": 1.0}), ("ss_cold_temp_125.0_sample_1", {"a": 2.0}),
             ("ss_cold_temp_-40.0_sample_12", {"a": 3.0})]
    assert record_clock.by_point(found) == {
        "ss_cold_temp_-40.0": [{"a": 1.0}, {"a": 3.0}], "ss_cold_temp_125.0": [{"a": 2.0}]}


def test_droop_rules_judge_m2_and_both_match_bits():
    rules = record_clock.droop_rules(20.0)
    good = {"m2_droop_20p0_mv": 53.5, "hit_20p0_frac": 1.0, "miss_20p0_frac": 0.0}
    assert record_clock.judge(good, rules)[0]
    for name, value in (("m2_droop_20p0_mv", 121.0), ("hit_20p0_frac", 0.4),
                        ("miss_20p0_frac", 0.6)):
        assert not record_clock.judge({**good, name: value}, rules)[0]


def test_sampled_bound_fails_on_one_bad_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(record_clock, "SAMPLES", 2)
    write_runs(tmp_path, "clock_high_2p5_write_hold", {
        "ss_cold_temp_125.0_sample_1": "errors = 0\nwl_end_to_clk_ns = 0.36\n",
        "ss_cold_temp_125.0_sample_2": "errors = 0\nwl_end_to_clk_ns = 0.28\n"})
    rows, passed = record_clock.sampled_rows(
        [("Least CLK high", 2.5, tmp_path, "clock_high_2p5_write_hold", record_clock.WRITE_RULES)])
    assert not passed
    assert "wl_end_to_clk_ns 0.28" in rows[0][5] and rows[0][-1].startswith("fails")


def test_sampled_bound_needs_every_sample_and_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(record_clock, "SAMPLES", 2)
    write_runs(tmp_path, "clock_low_1_search", {"ss_cold_temp_-40.0_sample_1": "match_errors = 0\n"})
    rows, passed = record_clock.sampled_rows(
        [("Least CLK low", 1.0, tmp_path, "clock_low_1_search", record_clock.SEARCH_RULES)])
    assert not passed and "1 of 2 samples" in rows[0][-1]
    rows, passed = record_clock.sampled_rows(
        [("Least CLK low", 1.0, tmp_path, "clock_low_1_write_hold", record_clock.WRITE_RULES)])
    assert not passed and rows[0][-1].startswith("fails: no runs")


def test_sampled_bound_passes_when_every_sample_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(record_clock, "SAMPLES", 2)
    write_runs(tmp_path, "clock_low_1_search", {
        "ss_cold_temp_-40.0_sample_1": "match_errors = 0\n",
        "ss_cold_temp_-40.0_sample_2": "match_errors = 0\n"})
    rows, passed = record_clock.sampled_rows(
        [("Least CLK low", 1.0, tmp_path, "clock_low_1_search", record_clock.SEARCH_RULES)])
    assert passed and rows == [["Least CLK low", "1", "clock_low_1_search", "ss_cold_temp_-40.0",
                                "2", "match_errors 0", "passes"]]
