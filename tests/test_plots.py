# ---------------------------------------------------------------------------
# test_plots.py    record tables behind the datasheet plots
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import plots  # noqa: E402

RECORD = """\
# datasheet record

Made by `make record-datasheet`.

## Match delay, delay bench

| Point | match_delay_ns |
|---|---|
| ss_cold_temp_125.0_vdd_1.32 | 0.98 |
| ss_cold_temp_125.0_vdd_1.08 | 1.46 |
| tt_temp_27.0_vdd_1.2 | 0.878 |

## Search energy, energy bench

| Point | search_energy_pj |
|---|---|
| tt_vdd_1.32 | 1.7 |
| tt_vdd_1.08 | 1.1 |

## Race bench, 40 mismatch samples a corner

| Point | hold_min_frac | fall_max_frac | evl_after_m2_ns |
|---|---|---|---|
| ff_hot_sample_10 | 0.94 | 0.02 | 0.01 |
| ff_hot_sample_2 | 0.95 | 0.01 | 0.03 |
"""


def test_sections_by_title():
    found = plots.sections(RECORD)
    assert list(found) == ["Match delay, delay bench", "Search energy, energy bench",
                           "Race bench, 40 mismatch samples a corner"]
    assert found["Search energy, energy bench"][1] == {"Point": "tt_vdd_1.08",
                                                       "search_energy_pj": "1.1"}


def test_row_of_the_wrong_width_fails():
    with pytest.raises(ValueError):
        plots.sections(RECORD.replace("| tt_vdd_1.08 | 1.1 |", "| tt_vdd_1.08 | 1.1 | 3 |"))


@pytest.mark.parametrize("name, expected", [
    ("ss_cold_temp_-40.0_vdd_1.08", ("ss_cold", -40.0, 1.08, None)),
    ("tt_vdd_1.2", ("tt", None, 1.2, None)),
    ("fs_hot_sample_7", ("fs_hot", None, None, 7)),
])
def test_point_names(name, expected):
    assert plots.point(name) == expected


def test_unreadable_point_fails():
    with pytest.raises(ValueError):
        plots.point("tt temp 27")


def test_delay_curves_sorted_by_supply_in_either_order():
    rows = plots.sections(RECORD)["Match delay, delay bench"]
    curves = plots.delay_curves(rows)
    assert curves[("ss_cold", 125.0)] == [(1.08, 1.46), (1.32, 0.98)]
    assert plots.delay_curves(list(reversed(rows)))[("ss_cold", 125.0)] == [(1.08, 1.46), (1.32, 0.98)]


def test_energy_and_race_points():
    found = plots.sections(RECORD)
    assert plots.energy_curve(plots.table(found, "Search energy")) == [(1.08, 1.1), (1.32, 1.7)]
    race = plots.race_samples(plots.table(found, "Race bench"))
    assert race == {"ff_hot": [(2, 0.95, 0.01), (10, 0.94, 0.02)]}


def test_missing_section_or_number_fails():
    found = plots.sections(RECORD)
    with pytest.raises(KeyError):
        plots.table(found, "Droop")
    with pytest.raises(ValueError):
        plots.energy_curve([{"Point": "tt_vdd_1.2", "search_energy_pj": "failed"}])
    with pytest.raises(ValueError):
        plots.delay_curves([{"Point": "tt", "match_delay_ns": "0.9"}])
