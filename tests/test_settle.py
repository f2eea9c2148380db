import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from code_change import code_change, exponential, none, piecewise
from synthetic import write_raw

PROGRAM = Path(__file__).resolve().parents[1] / "tools" / "settle.py"
FIGURES = {"t_change_us", "t_switch_ns", "displaced_cycles",
           "xg_before_v", "xg_final_v", "xg_step_v", "t_xg_settle_ns", "tau_xg_ns", "xg_fit_step_v", "xg_overshoot_v",
           "xd_before_v", "xd_final_v", "xd_step_v", "t_xd_settle_ns", "tau_xd_ns", "xd_fit_step_v", "xd_overshoot_v",
           "f_before_mhz", "f_after_mhz", "f_step_ppm", "f_error_max_ppm", "t_freq_settle_ns", "tau_freq_ns",
           "f_fit_step_ppm", "f_overshoot_ppm", "lo_missing_cycles", "t_settle_ns", "wait_margin_ns"}
F_BEFORE, F_AFTER = 1948.07e6, 1945.33e6
JUMP = F_BEFORE / F_AFTER - 1
CHANGE = 2e-6 + 50e-12


def run(path, **environment):
    done = subprocess.run([sys.executable, str(PROGRAM), str(path)], capture_output=True, text=True,
                          env={**{key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}, **environment})
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("note:"):
            notes.append(line)
        else:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures, notes


def measure(tmp_path, columns, name="code_change.raw"):
    done, figures, notes = run(write_raw(tmp_path / name, columns))
    assert done.returncode == 0, done.stderr
    return figures, notes


def settle_ns(step, tau, band):
    return tau * math.log(abs(step) / band) * 1e9


# known recoveries

@pytest.fixture(scope="module")
def msb(tmp_path_factory):
    columns = code_change(xg=(0.50, 0.49, exponential(-0.20, 150e-9)), xd=(0.55, 0.56, exponential(-0.15, 80e-9)),
                          frequency=exponential(JUMP, 200e-9))
    return measure(tmp_path_factory.mktemp("msb"), columns)


def test_change_time(msb):
    figures, notes = msb
    assert set(figures) == FIGURES
    assert not notes
    assert figures["t_change_us"] == pytest.approx(CHANGE * 1e6, abs=1e-5)
    assert figures["t_switch_ns"] == 0
    assert figures["displaced_cycles"] == 0


@pytest.mark.parametrize("node, before, final, step, tau", [("xg", 0.50, 0.49, -0.20, 150e-9),
                                                            ("xd", 0.55, 0.56, -0.15, 80e-9)])
def test_bias_point_recovery(msb, node, before, final, step, tau):
    figures, _ = msb
    assert figures[f"{node}_before_v"] == pytest.approx(before, abs=2e-4)
    assert figures[f"{node}_final_v"] == pytest.approx(final, abs=2e-4)
    assert figures[f"{node}_step_v"] == pytest.approx(step, rel=0.02)
    assert figures[f"{node}_fit_step_v"] == pytest.approx(step, rel=0.01)
    assert figures[f"{node}_overshoot_v"] == pytest.approx(0, abs=2e-4)
    assert figures[f"t_{node}_settle_ns"] == pytest.approx(settle_ns(step, tau, 5e-3), rel=0.01)
    assert figures[f"tau_{node}_ns"] == pytest.approx(tau * 1e9, rel=0.01)


def test_frequency_settle(msb):
    figures, _ = msb
    assert figures["f_before_mhz"] == pytest.approx(F_BEFORE / 1e6, abs=1e-4)
    assert figures["f_after_mhz"] == pytest.approx(F_AFTER / 1e6, abs=1e-4)
    assert figures["f_step_ppm"] == pytest.approx((F_AFTER / F_BEFORE - 1) * 1e6, abs=0.1)
    assert figures["t_freq_settle_ns"] == pytest.approx(settle_ns(JUMP, 200e-9, 1e-6), rel=0.01)
    assert figures["tau_freq_ns"] == pytest.approx(200, rel=0.01)
    assert figures["f_fit_step_ppm"] == pytest.approx(JUMP * 1e6, rel=0.01)

    # the first window of 64 cycles starts within a cycle of the change
    window = 64 / F_AFTER
    first = JUMP * 200e-9 / window * (1 - math.exp(-window / 200e-9))
    assert figures["f_error_max_ppm"] == pytest.approx(first * 1e6, rel=0.01)
    assert figures["f_overshoot_ppm"] == pytest.approx(0, abs=0.1)


def test_cycles_gained_at_the_higher_frequency(msb):
    figures, _ = msb
    settled = figures["t_freq_settle_ns"] * 1e-9
    gained = JUMP * F_AFTER * 200e-9 * (1 - math.exp(-settled / 200e-9))
    assert figures["lo_missing_cycles"] == pytest.approx(-gained, abs=0.02)


def test_wait_margin(msb):
    figures, _ = msb
    assert figures["t_settle_ns"] == figures["t_freq_settle_ns"]
    assert figures["wait_margin_ns"] == pytest.approx(5120 - figures["t_freq_settle_ns"], abs=0.11)


def test_distorted_drain_at_the_bench_step(tmp_path):
    columns = code_change(step=5e-12, frequency=exponential(JUMP, 200e-9), harmonic=0.08)
    figures, _ = measure(tmp_path, columns)
    assert figures["f_after_mhz"] == pytest.approx(F_AFTER / 1e6, abs=1e-4)
    assert figures["t_freq_settle_ns"] == pytest.approx(settle_ns(JUMP, 200e-9, 1e-6), rel=0.005)


# signs and the worst of three

@pytest.mark.parametrize("step", [0.12, -0.12])
def test_step_sign(tmp_path, step):
    columns = code_change(xg=(0.5, 0.5, exponential(step, 100e-9)), xd=(0.55, 0.55, exponential(-step / 2, 50e-9)),
                          frequency=exponential(-JUMP / 2, 150e-9), rise=1e-12)
    figures, _ = measure(tmp_path, columns)
    assert figures["xg_step_v"] == pytest.approx(step, rel=0.02)
    assert figures["xd_step_v"] == pytest.approx(-step / 2, rel=0.02)
    assert figures["f_error_max_ppm"] < -600


@pytest.mark.parametrize("levels, peak, settled", [
    ([-0.20, 0.10, 0.0], -0.20, 290.0),
    ([-0.10, 0.20, 0.0], 0.20, 295.0),
], ids=["dip", "overshoot"])
def test_largest_excursion_and_last_exit(tmp_path, levels, peak, settled):
    deviation = piecewise([0.0, 100e-9, 300e-9], levels)
    figures, _ = measure(tmp_path, code_change(xg=(0.5, 0.5, deviation), rise=1e-12))
    assert figures["xg_step_v"] == pytest.approx(peak, rel=0.01)
    assert figures["t_xg_settle_ns"] == pytest.approx(settled, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_against_the_fitted_step(tmp_path, sign):
    def deviation(since):
        return sign * (-0.2 * np.exp(-since / 40e-9) + 0.01 * np.exp(-since / 300e-9))

    figures, _ = measure(tmp_path, code_change(xd=(0.55, 0.55, deviation), rise=1e-12))
    grid = np.linspace(0, 2e-6, 20001)
    assert figures["xd_fit_step_v"] * sign < -0.15
    assert figures["xd_overshoot_v"] == pytest.approx(sign * (sign * deviation(grid)).max(), rel=0.02)
    assert figures["xd_overshoot_v"] * sign > 0.003


@pytest.mark.parametrize("taus, slowest", [
    ((400e-9, 50e-9, 20e-9), "t_xg_settle_ns"),
    ((50e-9, 400e-9, 20e-9), "t_xd_settle_ns"),
    ((50e-9, 20e-9, 300e-9), "t_freq_settle_ns"),
], ids=["xg", "xd", "frequency"])
def test_longest_settle_sets_the_margin(tmp_path, taus, slowest):
    xg_tau, xd_tau, f_tau = taus
    columns = code_change(xg=(0.5, 0.5, exponential(-0.2, xg_tau)), xd=(0.55, 0.55, exponential(-0.2, xd_tau)),
                          frequency=exponential(JUMP, f_tau))
    figures, _ = measure(tmp_path, columns)
    times = [figures[name] for name in ("t_xg_settle_ns", "t_xd_settle_ns", "t_freq_settle_ns")]
    assert figures[slowest] == max(times)
    assert figures["t_settle_ns"] == figures[slowest]
    assert figures["wait_margin_ns"] == pytest.approx(5120 - figures[slowest], abs=0.11)


def test_falling_code_bit(tmp_path):
    columns = code_change(xg=(0.5, 0.5, exponential(0.2, 150e-9)), frequency=exponential(JUMP, 200e-9),
                          code_fall=True)
    figures, _ = measure(tmp_path, columns)
    assert figures["t_change_us"] == pytest.approx(CHANGE * 1e6, abs=1e-5)
    assert figures["t_xg_settle_ns"] == pytest.approx(settle_ns(0.2, 150e-9, 5e-3), rel=0.01)


# displaced crossings at the switching

def test_displaced_cycles_end_the_switching(tmp_path):
    columns = code_change(frequency=exponential(JUMP, 200e-9), glitch=(2e-9, 0.01))
    figures, _ = measure(tmp_path, columns)
    assert figures["displaced_cycles"] == 2
    assert 2.0 < figures["t_switch_ns"] < 2.0 + 3 / F_AFTER * 1e9
    window, start = 64 / F_AFTER, figures["t_switch_ns"] * 1e-9
    first = JUMP * math.exp(-start / 200e-9) * 200e-9 / window * (1 - math.exp(-window / 200e-9))
    assert figures["f_error_max_ppm"] == pytest.approx(first * 1e6, rel=0.01)
    assert figures["t_freq_settle_ns"] == pytest.approx(settle_ns(JUMP, 200e-9, 1e-6), rel=0.01)


# lo stopped through the step

def test_lo_stopped_loses_its_cycles(tmp_path):
    columns = code_change(frequency=exponential(JUMP, 200e-9), lo_stop=(5e-9, 30e-9))
    figures, _ = measure(tmp_path, columns)
    settled = figures["t_freq_settle_ns"] * 1e-9
    gained = JUMP * F_AFTER * 200e-9 * (1 - math.exp(-settled / 200e-9))
    assert figures["lo_missing_cycles"] == pytest.approx(30e-9 * F_AFTER - gained, abs=1.0)


def test_no_fit_without_a_recovery(tmp_path):
    figures, notes = measure(tmp_path, code_change(frequency=exponential(JUMP, 200e-9)))
    assert "tau_xg_ns" not in figures and "tau_xd_ns" not in figures
    assert figures["xg_step_v"] == pytest.approx(0, abs=1e-4)
    assert any(note.startswith("note: tau_xg_ns, xg_fit_step_v") and "not given" in note for note in notes)


def test_relative_path_is_read_from_the_run_folder(tmp_path):
    write_raw(tmp_path / "code_change.raw", code_change(frequency=exponential(JUMP, 200e-9)))
    done, figures, _ = run("code_change.raw", SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["t_freq_settle_ns"] > 0


# broken input

@pytest.fixture(scope="module")
def good_columns():
    return code_change(xg=(0.5, 0.49, exponential(-0.2, 150e-9)), frequency=exponential(JUMP, 200e-9))


def refused(path, reason):
    done, figures, _ = run(path)
    assert done.returncode != 0
    assert not figures
    assert reason in done.stderr


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.raw", "cannot read")


def test_truncated_file(tmp_path, good_columns):
    path = write_raw(tmp_path / "code_change.raw", good_columns)
    path.write_bytes(path.read_bytes()[:-100])
    refused(path, "truncated")


def test_garbled_header(tmp_path, good_columns):
    path = write_raw(tmp_path / "code_change.raw", good_columns)
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Points: x", 1))
    refused(path, "garbled")


def test_missing_code_bit(tmp_path, good_columns):
    columns = dict(good_columns)
    del columns["v(c6)"]
    refused(write_raw(tmp_path / "code_change.raw", columns), "no trace v(c6)")


def test_code_bit_that_never_moves(tmp_path, good_columns):
    columns = dict(good_columns, **{"v(c6)": np.zeros_like(good_columns["time"])})
    refused(write_raw(tmp_path / "code_change.raw", columns), "does not change")


def test_non_finite_value(tmp_path, good_columns):
    columns = dict(good_columns, **{"v(xg)": good_columns["v(xg)"].copy()})
    columns["v(xg)"][4321] = np.inf
    refused(write_raw(tmp_path / "code_change.raw", columns), "v(xg) holds non-finite")


@pytest.mark.parametrize("xg_tau, f_tau, what", [(1500e-9, 200e-9, "cycle mean of v(xg)"),
                                                 (100e-9, 600e-9, "frequency")], ids=["xg", "frequency"])
def test_run_that_ends_before_the_settle(tmp_path, xg_tau, f_tau, what):
    columns = code_change(xg=(0.5, 0.5, exponential(-0.2, xg_tau)), frequency=exponential(JUMP, f_tau))
    refused(write_raw(tmp_path / "code_change.raw", columns), f"{what} still moves")


def test_change_too_close_to_the_end(tmp_path):
    columns = code_change(stop=2.6e-6, frequency=exponential(JUMP, 200e-9))
    refused(write_raw(tmp_path / "code_change.raw", columns), "leaves less than")


def test_no_oscillation(tmp_path, good_columns):
    columns = dict(good_columns, **{"v(xd)": np.full_like(good_columns["time"], 0.55)})
    refused(write_raw(tmp_path / "code_change.raw", columns), "swings only")
