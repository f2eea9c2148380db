import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import write_raw

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import runfreq  # noqa: E402

F0 = 1.944e9


def run(*arguments, cwd=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(TOOLS / "runfreq.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=cwd)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def ringing(path, frequency, stop=1.2e-6, step=5e-12, drift_ppm=30.0, tau=150e-9, offset_slope=0.0,
            ramp_ppm_per_us=0.0):
    """xg and xd in antiphase, frequency settling from drift_ppm above its final value."""
    time = np.arange(0, stop + step / 2, step)
    excess = drift_ppm * 1e-6 * tau * (1 - np.exp(-time / tau))
    excess += 0.5 * ramp_ppm_per_us * 1e-6 / 1e-6 * time ** 2
    phase = 2 * np.pi * frequency * (time + excess) + 0.4
    offset = 0.05 + offset_slope * time
    xg = 0.50 + offset + 0.30 * np.sin(phase) + 0.02 * np.sin(2 * phase)
    xd = 0.55 - 0.33 * np.sin(phase)
    return write_raw(path, {"time": time, "v(xg)": xg, "v(xd)": xd})


def test_settled_frequency_known_answer(tmp_path):
    long = ringing(tmp_path / "a.raw", F0 * (1 - 312e-6))
    short = ringing(tmp_path / "b.raw", F0 * (1 - 78e-6), step=2.5e-12)
    done, figures = run(long, 5e-12, short, 2.5e-12)
    assert done.returncode == 0, done.stderr
    assert figures["f_5ps_mhz"] * 1e6 == pytest.approx(F0 * (1 - 312e-6), rel=0.1e-6)
    assert figures["f_2p5ps_mhz"] * 1e6 == pytest.approx(F0 * (1 - 78e-6), rel=0.1e-6)
    assert figures["f_running_mhz"] * 1e6 == pytest.approx(F0, rel=0.2e-6)
    assert figures["trap_offset_ppm"] == pytest.approx(-78.0, abs=0.3)
    # 30 ppm settling at 150 ns falls under 0.5 ppm a window after about 0.4 us
    assert 0.3 < figures["settled_5ps_us"] < 0.6


def test_order_of_runs_does_not_matter(tmp_path):
    long = ringing(tmp_path / "a.raw", F0 * (1 - 312e-6))
    short = ringing(tmp_path / "b.raw", F0 * (1 - 78e-6), step=2.5e-12)
    first, forward = run(long, 5e-12, short, 2.5e-12)
    second, backward = run(short, 2.5e-12, long, 5e-12)
    assert first.returncode == 0 and second.returncode == 0
    assert forward["f_running_mhz"] == backward["f_running_mhz"]


def test_extrapolation_sign_and_ratio():
    assert runfreq.extrapolated(5e-12, 99.0, 2.5e-12, 99.75) == pytest.approx(100.0)
    assert runfreq.extrapolated(4e-12, 84.0, 1e-12, 99.0) == pytest.approx(100.0)
    with pytest.raises(runfreq.MeasureError):
        runfreq.extrapolated(2.5e-12, 99.75, 5e-12, 99.0)


def test_moving_offset_cancels(tmp_path):
    path = ringing(tmp_path / "a.raw", F0, offset_slope=4e3)
    plot = runfreq.read_raw(path)
    frequency, _, _ = runfreq.settled_frequency(plot["time"], plot["v(xg)"] - plot["v(xd)"])
    assert frequency == pytest.approx(F0, rel=0.1e-6)


def test_half_frequency_is_seen(tmp_path):
    path = ringing(tmp_path / "a.raw", F0 / 2)
    plot = runfreq.read_raw(path)
    frequency, _, _ = runfreq.settled_frequency(plot["time"], plot["v(xg)"] - plot["v(xd)"])
    assert frequency == pytest.approx(F0 / 2, rel=0.1e-6)


def test_drifting_frequency_fails(tmp_path):
    long = ringing(tmp_path / "a.raw", F0, ramp_ppm_per_us=40.0)
    short = ringing(tmp_path / "b.raw", F0, step=2.5e-12)
    done, _ = run(long, 5e-12, short, 2.5e-12)
    assert done.returncode == 1
    assert "not settled" in done.stderr


def test_flat_trace_fails(tmp_path):
    time = np.arange(0, 1e-6, 5e-12)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(xg)": 0.5 + 0 * time, "v(xd)": 0.6 + 0 * time})
    short = ringing(tmp_path / "b.raw", F0, step=2.5e-12)
    done, _ = run(path, 5e-12, short, 2.5e-12)
    assert done.returncode == 1
    assert "no oscillation" in done.stderr


@pytest.mark.parametrize("case", ["missing", "truncated", "no_xd", "same_step", "bad_step", "arguments"])
def test_bad_input_fails(tmp_path, case):
    good = ringing(tmp_path / "good.raw", F0)
    short = ringing(tmp_path / "short.raw", F0, step=2.5e-12)
    if case == "missing":
        done, _ = run(tmp_path / "none.raw", 5e-12, short, 2.5e-12)
    elif case == "truncated":
        data = good.read_bytes()
        (tmp_path / "cut.raw").write_bytes(data[: len(data) - 800])
        done, _ = run(tmp_path / "cut.raw", 5e-12, short, 2.5e-12)
    elif case == "no_xd":
        time = np.arange(0, 1e-6, 5e-12)
        path = write_raw(tmp_path / "a.raw", {"time": time, "v(xg)": np.sin(2 * np.pi * F0 * time)})
        done, _ = run(path, 5e-12, short, 2.5e-12)
    elif case == "same_step":
        done, _ = run(good, 5e-12, short, 5e-12)
    elif case == "bad_step":
        done, _ = run(good, "5ps", short, 2.5e-12)
    else:
        done, _ = run(good, 5e-12, short)
    assert done.returncode in (1, 2)
    assert done.stdout == ""
    assert done.stderr


def test_linear_lc_extrapolates_to_its_analytic_frequency(tmp_path):
    shutil.copy(CASES / "lc_ring.sp", tmp_path)
    spice = subprocess.run(["ngspice", "-b", "lc_ring.sp"], capture_output=True, text=True, cwd=tmp_path)
    assert spice.returncode == 0, spice.stderr
    done, figures = run("lc_5ps.raw", 5e-12, "lc_2p5ps.raw", 2.5e-12, cwd=tmp_path)
    assert done.returncode == 0, done.stderr

    inductance, capacitance, resistance = 187e-9, 35.84e-15, 1.9
    analytic = math.sqrt(1 / (inductance * capacitance) - (resistance / (2 * inductance)) ** 2) / (2 * math.pi)
    omega = 2 * math.pi * analytic
    # the trapezoidal rule's own shift, (w h)^2 / 12, as a check of the two runs
    assert figures["f_5ps_mhz"] * 1e6 / analytic - 1 == pytest.approx(-(omega * 5e-12) ** 2 / 12, rel=0.05)
    assert figures["f_2p5ps_mhz"] * 1e6 / analytic - 1 == pytest.approx(-(omega * 2.5e-12) ** 2 / 12, rel=0.05)
    assert abs(figures["f_running_mhz"] * 1e6 / analytic - 1) < 2e-6
