import subprocess
import sys
from pathlib import Path

import pytest

PROGRAM = Path(__file__).resolve().parents[1] / "tools" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(route, *timing, corners=None):
    command = [sys.executable, str(PROGRAM), "--route", str(route)]
    if corners:
        command += ["--corners", corners]
    done = subprocess.run(command + [str(path) for path in timing], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_slack_from_its_own_corner(order):
    timing = [CASES / "timing_slow.txt", CASES / "timing_fast.txt"][::order]
    done, figures = run(CASES / "route_clean.json", *timing)
    assert done.returncode == 0, done.stderr
    assert figures == {"route_violations": 0, "setup_slack_ns": 14.546, "hold_slack_ns": 0.129}
    assert "setup slack at the slow corner, worst hold slack at the fast corner" in done.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slacks_keep_their_sign(order):
    timing = [CASES / "timing_slow_hold_miss.txt", CASES / "timing_fast_setup_miss.txt"][::order]
    done, figures = run(CASES / "route_three.json", *timing)
    assert done.returncode == 0, done.stderr
    assert figures == {"route_violations": 3, "setup_slack_ns": -0.42, "hold_slack_ns": -0.015}
    assert "setup slack at the fast corner, worst hold slack at the slow corner" in done.stdout


def test_final_route_count_not_an_iteration():
    done, figures = run(CASES / "route_three.json", CASES / "timing_slow.txt", CASES / "timing_fast.txt")
    assert done.returncode == 0, done.stderr
    assert figures["route_violations"] == 3


def test_missing_route_metrics(tmp_path):
    done, figures = run(tmp_path / "5_2_route.json", CASES / "timing_slow.txt", CASES / "timing_fast.txt")
    assert done.returncode != 0
    assert figures == {}


def test_missing_timing_report(tmp_path):
    done, figures = run(CASES / "route_clean.json", CASES / "timing_slow.txt", tmp_path / "timing_fast.txt")
    assert done.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1.5'),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": null'),
    ('"detailedroute__route__drc_errors": 0,', ''),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": 0'),
])
def test_garbled_route_metrics(tmp_path, old, new):
    route = edited(tmp_path, "route_clean.json", old, new)
    done, figures = run(route, CASES / "timing_slow.txt", CASES / "timing_fast.txt")
    assert done.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns 0.1289\n", ""),
    ("setup_slack_ns 15.2904\n", ""),
    ("setup_slack_ns 15.2904", "setup_slack_ns INF"),
    ("setup_slack_ns 15.2904", "setup_slack_ns nan"),
    ("hold_slack_ns 0.1289", "hold_slack_ns 0.12.89"),
    ("hold_slack_ns 0.1289", "hold_slack_ns = 0.1289"),
    ("hold_slack_ns 0.1289\n", "hold_slack_ns 0.1289\nhold_slack_ns 0.5\n"),
    ("hold_slack_ns 0.1289\n", "hold_slack_ns 0.1289\nrecovery_slack_ns 0.5\n"),
    ("corner fast", "corner slow"),
    ("corner fast\n", ""),
])
def test_garbled_timing_report(tmp_path, old, new):
    fast = edited(tmp_path, "timing_fast.txt", old, new)
    done, figures = run(CASES / "route_clean.json", CASES / "timing_slow.txt", fast)
    assert done.returncode != 0
    assert figures == {}


def test_a_corner_left_out():
    done, figures = run(CASES / "route_clean.json", CASES / "timing_slow.txt")
    assert done.returncode != 0
    assert figures == {}


def test_a_corner_given_twice():
    done, figures = run(CASES / "route_clean.json", CASES / "timing_slow.txt", CASES / "timing_slow.txt",
                        CASES / "timing_fast.txt")
    assert done.returncode != 0
    assert figures == {}
