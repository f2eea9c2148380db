import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import integration

AT_LEAST = {"min": 2400}
AT_MOST = {"max": 50}


def runs_at(**figures):
    return {corner: {"range_ppm": value} for corner, value in figures.items()}


# worst over the corners

@pytest.mark.parametrize("first, second", [(2500, 2450), (2450, 2500)])
def test_worst_of_a_lower_bar_is_the_smallest(first, second):
    value, corner = integration.worst(runs_at(tt=first, ff_cold=second), "range_ppm", ("tt", "ff_cold"), AT_LEAST)
    assert value == 2450
    assert corner == ("ff_cold" if second == 2450 else "tt")


@pytest.mark.parametrize("first, second", [(12.0, 31.0), (31.0, 12.0)])
def test_worst_of_an_upper_bar_is_the_largest(first, second):
    runs = {"tt": {"ppm": first}, "ss_cold": {"ppm": second}}
    value, corner = integration.worst(runs, "ppm", ("tt", "ss_cold"), AT_MOST)
    assert value == 31.0
    assert corner == ("ss_cold" if second == 31.0 else "tt")


def test_worst_with_a_corner_missing_is_none():
    assert integration.worst(runs_at(tt=2500), "range_ppm", ("tt", "ff_cold"), AT_LEAST) == (None, "ff_cold")


# pad sweep

def pad_sweep(values):
    return {cap * 1e-15: runs_at(tt=2600, ff_cold=value) for cap, value in values.items()}


def test_pad_line_finds_the_last_holding_point_and_the_crossing():
    sweep = pad_sweep({50: 2500, 100: 2420, 150: 2340})
    line = integration.pad_line("trim_range", "trim.range_ppm", ("tt", "ff_cold"), sweep, AT_LEAST)
    assert line.startswith("pad_cap_trim_range_ff = 100, fails at 150 fF (2340 at ff_cold)")
    assert "bar reached at about 112 fF" in line


def test_pad_line_reads_the_sweep_in_order_of_capacitance():
    sweep = pad_sweep({150: 2340, 50: 2500, 100: 2420})
    line = integration.pad_line("trim_range", "trim.range_ppm", ("tt", "ff_cold"), sweep, AT_LEAST)
    assert line.startswith("pad_cap_trim_range_ff = 100, fails at 150 fF")


def test_pad_line_of_an_upper_bar():
    sweep = {cap * 1e-15: {"tt": {"ppm": value}} for cap, value in {50: 20.0, 100: 40.0, 150: 60.0}.items()}
    line = integration.pad_line("pushing", "pushing.ppm", ("tt",), sweep, AT_MOST)
    assert line.startswith("pad_cap_pushing_ff = 100, fails at 150 fF (60 at tt), bar reached at about 125 fF")


def test_pad_line_that_holds_throughout():
    line = integration.pad_line("trim_range", "trim.range_ppm", ("tt", "ff_cold"),
                                pad_sweep({50: 2500, 100: 2450}), AT_LEAST)
    assert line.startswith("pad_cap_trim_range_ff = 100, holds to the end of the sweep (worst 2450 at ff_cold)")


def test_pad_line_that_fails_at_once():
    line = integration.pad_line("trim_range", "trim.range_ppm", ("tt", "ff_cold"),
                                pad_sweep({50: 2300, 100: 2200}), AT_LEAST)
    assert line.startswith("pad_cap_trim_range_ff = none, fails at 50 fF already (2300 at ff_cold)")


def test_pad_line_with_a_run_missing_stops_there():
    sweep = pad_sweep({50: 2500, 100: 2450})
    del sweep[100e-15]["ff_cold"]
    line = integration.pad_line("trim_range", "trim.range_ppm", ("tt", "ff_cold"), sweep, AT_LEAST)
    assert "fails at 100 fF (no figure at ff_cold)" in line


# iref sweep

def iref_sweep(values):
    return {current * 1e-6: {"ss_hot": {"ratio": value}} for current, value in values.items()}


def test_iref_line_finds_both_ends():
    sweep = iref_sweep({14: 2.6, 16: 2.9, 18: 3.1, 20: 3.4, 22: 3.6})
    pin = {current * 1e-6: {"ss_hot": {"iref_pin_ua": current}} for current in (14, 16, 18, 20, 22)}
    line = integration.iref_line("negres", "negres.ratio", ("ss_hot",), sweep, pin, {"min": 3.0})
    assert line.startswith("iref_range_negres_ua = 18 to 22 (")
    assert "low end 18 uA set, 18 to 18 uA into the pin, fails at 16 uA (2.9 at ss_hot), bar at about 17.0 uA" in line
    assert "high end 22 uA set, 22 to 22 uA into the pin, the sweep's end" in line


def test_iref_line_that_fails_at_the_nominal_current():
    sweep = {current * 1e-6: {"tt": {"ppm": value}} for current, value in {18: 40.0, 20: 55.0, 22: 70.0}.items()}
    line = integration.iref_line("pushing", "pushing.ppm", ("tt",), sweep, {}, AT_MOST)
    assert line.startswith("iref_range_pushing_ua = none, fails at 20 uA (55 at tt)")


# reading the runs

def test_sweep_folders_are_read_by_value_and_corner(tmp_path):
    for name, text in (("tt_cpad_50f", "range_ppm = 2600\n"), ("ff_cold_cpad_100f", "range_ppm = 2380\n")):
        folder = tmp_path / "pad_trim" / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    found = integration.swept(tmp_path, "pad_trim", "trim", "cpad")
    assert {round(value * 1e15): runs for value, runs in found.items()} == {
        50: {"tt": {"range_ppm": 2600.0}}, 100: {"ff_cold": {"range_ppm": 2380.0}}}


def test_sweep_folder_missing(tmp_path):
    with pytest.raises(integration.SummaryError, match="missing"):
        integration.swept(tmp_path, "pad_trim", "trim", "cpad")


def test_garbled_sweep_value(tmp_path):
    (tmp_path / "pad" / "spec" / "spur" / "tt_cpad_5x0f").mkdir(parents=True)
    with pytest.raises(integration.SummaryError, match="cannot read 5x0f"):
        integration.swept(tmp_path, "pad", "spur", "cpad")


def test_summary_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(integration.SummaryError, match="missing"):
        integration.summary(tmp_path)
