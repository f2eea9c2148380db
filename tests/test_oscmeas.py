import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import enable_half, exponential, logistic, oscillator, piecewise, pulled, ramp, squegging, write_raw

PROGRAM = Path(__file__).resolve().parents[1] / "tools" / "oscmeas.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(path, **environment):
    done = subprocess.run([sys.executable, str(PROGRAM), str(path)], capture_output=True, text=True,
                          env={**{key: value for key, value in os.environ.items()
                                  if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}, **environment})
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("note:"):
            notes.append(line)
        else:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures, notes


def measure(tmp_path, columns, name="osc.raw", **environment):
    done, figures, notes = run(write_raw(tmp_path / name, columns), **environment)
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"t_start_us", "t_10ppm_us", "start_energy_pj", "res_amp_v", "out_pp_v", "lo_cycles",
                            "lo_high_v", "lo_low_v", "lo_duty_pct"}
    return figures, notes


def rising_count(carrier, phase, stop, offset=1.0):
    first = math.ceil(((stop - 100e-9) * carrier * 2 * math.pi - offset + phase) / (2 * math.pi))
    last = math.floor((stop * carrier * 2 * math.pi - offset + phase) / (2 * math.pi))
    return last - first + 1

BEGIN = enable_half(10e-9)


# start-up


@pytest.mark.parametrize("envelope, settled", [
    (exponential(150e-9, BEGIN), 150e-9 * math.log(10)),
    (logistic(BEGIN + 400e-9, 40e-9), 400e-9 + 40e-9 * math.log(9)),
], ids=["exponential", "logistic"])
def test_startup_time(tmp_path, envelope, settled):
    figures, notes = measure(tmp_path, oscillator(envelope))
    assert figures["t_start_us"] == pytest.approx(settled * 1e6, rel=0.02)
    assert figures["res_amp_v"] == pytest.approx(0.25, rel=0.01)
    assert not notes


# start-up energy


@pytest.mark.parametrize("supply_ma, iref_ua", [(1.5, 20.0), (3.0, 0.0), (0.5, 200.0)])
def test_start_energy(tmp_path, supply_ma, iref_ua):
    columns = oscillator(exponential(150e-9, BEGIN), supply_ma=supply_ma, iref_ua=iref_ua)
    figures, _ = measure(tmp_path, columns)
    drawn = supply_ma * 1e-3 + iref_ua * 1e-6
    assert figures["start_energy_pj"] == pytest.approx(1.2 * drawn * 150e-9 * math.log(10) * 1e12, rel=0.02)


def test_start_energy_of_an_unsettled_run_is_a_lower_bound(tmp_path):
    figures, notes = measure(tmp_path, oscillator(exponential(150e-9, BEGIN), stop=300e-9))
    assert figures["start_energy_pj"] == pytest.approx(1.2 * 1.52e-3 * (300e-9 - BEGIN) * 1e12, rel=0.01)
    assert any("start_energy_pj is a lower bound" in note for note in notes)


# frequency within 10 ppm of its final value


@pytest.mark.parametrize("offset", [2000e-6, -2000e-6], ids=["from_above", "from_below"])
def test_frequency_settling(tmp_path, offset):
    # 2000 ppm decaying at 150 ns falls to 10 ppm after 150 ns ln 200; each 20 ns window is stamped at its end
    columns = oscillator(exponential(30e-9, BEGIN), stop=2e-6, step=0.02e-9, detune=pulled(offset, 150e-9, BEGIN))
    figures, notes = measure(tmp_path, columns)
    assert figures["t_10ppm_us"] == pytest.approx((150e-9 * math.log(200) + 10e-9) * 1e6, rel=0.02)
    assert not notes


def test_frequency_settling_follows_the_time_constant(tmp_path):
    columns = oscillator(exponential(30e-9, BEGIN), stop=2e-6, step=0.02e-9, detune=pulled(2000e-6, 75e-9, BEGIN))
    figures, _ = measure(tmp_path, columns)
    assert figures["t_10ppm_us"] == pytest.approx((75e-9 * math.log(200) + 10e-9) * 1e6, rel=0.03)


def test_frequency_still_moving_gives_the_lower_bound(tmp_path):
    # 1 ppm per 10 ns leaves 10 ppm of drift across the last 100 ns
    columns = oscillator(exponential(30e-9, BEGIN), stop=1.5e-6, step=0.02e-9, detune=ramp(100.0, BEGIN))
    figures, notes = measure(tmp_path, columns)
    assert figures["t_10ppm_us"] == pytest.approx(1.5 - BEGIN * 1e6, rel=1e-3)
    assert any("t_10ppm_us" in note and "still moves" in note for note in notes)


def test_file_written_by_ngspice(tmp_path):
    deck = tmp_path / "ngspice_startup.sp"
    deck.write_text((CASES / "ngspice_startup.sp").read_text())
    made = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    done, figures, _ = run(tmp_path / "ngspice_startup.raw")
    assert done.returncode == 0, done.stderr
    assert figures["t_start_us"] == pytest.approx(30e-3 * math.log(10), rel=0.02)
    assert figures["start_energy_pj"] == pytest.approx(1.2 * 1.52e-3 * 30e-9 * math.log(10) * 1e12, rel=0.02)
    assert figures["res_amp_v"] == pytest.approx(0.2, rel=0.01)
    assert figures["out_pp_v"] == pytest.approx(0.9, rel=0.01)
    assert figures["lo_cycles"] == 13
    assert figures["lo_high_v"] == pytest.approx(1.05, abs=0.005)
    assert figures["lo_low_v"] == pytest.approx(0.15, abs=0.005)
    assert figures["lo_duty_pct"] == pytest.approx(50, abs=0.5)


def test_overshoot_counts_the_last_entry(tmp_path):
    envelope = piecewise([BEGIN, BEGIN + 300e-9, BEGIN + 600e-9], [0.0, 1.3, 1.0])
    figures, _ = measure(tmp_path, oscillator(envelope))
    assert figures["t_start_us"] == pytest.approx(0.500, rel=0.02)


def test_dropout_restarts_the_count(tmp_path):
    envelope = piecewise([BEGIN, BEGIN + 20e-9, 500e-9, 501e-9, 700e-9, 701e-9], [0, 1, 1, 0, 0, 1])
    figures, _ = measure(tmp_path, oscillator(envelope))
    assert figures["t_start_us"] == pytest.approx(0.701 - BEGIN * 1e6, abs=0.005)


def test_enable_edge_moves_the_start(tmp_path):
    envelope = exponential(100e-9, 60e-9)
    early, _ = measure(tmp_path, oscillator(envelope, en_time=10e-9), "early.raw")
    late, _ = measure(tmp_path, oscillator(envelope, en_time=40e-9), "late.raw")
    assert early["t_start_us"] - late["t_start_us"] == pytest.approx(0.030, abs=1e-4)


def test_no_oscillation_gives_the_lower_bound(tmp_path):
    figures, notes = measure(tmp_path, oscillator(lambda time: np.zeros_like(time)))
    assert figures["t_start_us"] == pytest.approx(3.0 - BEGIN * 1e6, abs=1e-4)
    assert figures["res_amp_v"] == 0
    assert any("lower bound" in note and "swings only" in note for note in notes)


@pytest.mark.parametrize("envelope", [logistic(2.9e-6, 100e-9), squegging(0.2, 300e-9, BEGIN)],
                         ids=["growing", "squegging"])
def test_unsettled_envelope_gives_the_lower_bound(tmp_path, envelope):
    figures, notes = measure(tmp_path, oscillator(envelope))
    assert figures["t_start_us"] == pytest.approx(3.0 - BEGIN * 1e6, abs=1e-4)
    assert any("lower bound" in note and "spreads" in note for note in notes)


# amplitudes and cycles

@pytest.mark.parametrize("xg_amp, xd_amp, smaller", [(0.15, 0.40, 0.15), (0.45, 0.20, 0.20)])
def test_resonator_amplitude_is_the_smaller_terminal(tmp_path, xg_amp, xd_amp, smaller):
    columns = oscillator(exponential(100e-9, BEGIN), stop=1e-6, xg_amp=xg_amp, xd_amp=xd_amp)
    figures, _ = measure(tmp_path, columns)
    assert figures["res_amp_v"] == pytest.approx(smaller, rel=0.01)


def test_trace_order_does_not_matter(tmp_path):
    columns = oscillator(exponential(120e-9, BEGIN), stop=1e-6, xg_amp=0.2, xd_amp=0.3)
    shuffled = {name: columns[name] for name in ("time", "i(viref)", "v(lo)", "v(xd)", "i(vdd)", "v(en)", "v(xg)")}
    assert measure(tmp_path, columns, "plain.raw") == measure(tmp_path, shuffled, "shuffled.raw")


def test_lo_swing_and_cycles_at_the_carrier(tmp_path):
    carrier, phase, stop = 1.9425e9, 0.3, 320e-9
    columns = oscillator(exponential(10e-9, BEGIN), stop=stop, step=5e-12, carrier=carrier,
                         lo_pp=0.9, lo_ripple=0.1, phase=phase)
    figures, _ = measure(tmp_path, columns)
    assert figures["out_pp_v"] == pytest.approx(0.81, rel=0.01)
    assert figures["lo_cycles"] == rising_count(carrier, phase, stop)
    assert figures["lo_cycles"] in (194, 195)


def test_lo_levels_are_the_worst_cycle(tmp_path):
    # a 10% ripple on 0.8 V about 0.5 V: highs from 0.86 to 0.94 V, lows from 0.06 to 0.14 V
    columns = oscillator(exponential(10e-9, BEGIN), stop=320e-9, step=5e-12, carrier=1.9425e9,
                         lo_pp=0.8, lo_ripple=0.1, lo_middle=0.5)
    figures, _ = measure(tmp_path, columns)
    assert figures["lo_high_v"] == pytest.approx(0.86, abs=0.003)
    assert figures["lo_low_v"] == pytest.approx(0.14, abs=0.003)


# duty cycle of lo

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_lo_duty_cycle(tmp_path, duty):
    figures, notes = measure(tmp_path, oscillator(exponential(20e-9, BEGIN), stop=600e-9, lo_duty=duty))
    assert figures["lo_duty_pct"] == pytest.approx(duty * 100, abs=0.2)
    assert not notes


# LO is centred on 0.6 V with 0.45 V amplitude and edges of slope 2 on the triangle, so a
# threshold of 0.5 V lengthens the high share by (0.1 / 0.45) / (2 * 2)
DUTY_AT_1V0 = 0.3 + (0.1 / 0.45) / 4


def test_duty_threshold_is_half_of_signoff_vdd(tmp_path):
    columns = oscillator(exponential(20e-9, BEGIN), stop=600e-9, lo_duty=0.3)
    nominal, _ = measure(tmp_path, columns, "nominal.raw", SIGNOFF_VDD="1.2")
    low, _ = measure(tmp_path, columns, "low.raw", SIGNOFF_VDD="1.0")
    assert nominal["lo_duty_pct"] == pytest.approx(30, abs=0.2)
    assert low["lo_duty_pct"] == pytest.approx(DUTY_AT_1V0 * 100, abs=0.2)


def test_duty_threshold_without_signoff_vdd_follows_en(tmp_path):
    columns = oscillator(exponential(20e-9, BEGIN), stop=600e-9, lo_duty=0.3, en_level=1.0)
    figures, _ = measure(tmp_path, columns)
    assert figures["lo_duty_pct"] == pytest.approx(DUTY_AT_1V0 * 100, abs=0.2)


@pytest.mark.parametrize("supply, share", [("2.4", 0), ("0.2", 100)])
def test_lo_that_never_crosses_half_the_supply(tmp_path, supply, share):
    columns = oscillator(exponential(20e-9, BEGIN), stop=600e-9, lo_duty=0.3)
    figures, notes = measure(tmp_path, columns, SIGNOFF_VDD=supply)
    assert figures["lo_duty_pct"] == share
    assert any("no period about half the supply" in note for note in notes)


def test_relative_path_is_read_from_the_run_folder(tmp_path):
    write_raw(tmp_path / "osc.raw", oscillator(exponential(100e-9, BEGIN), stop=1e-6))
    done, figures, _ = run("osc.raw", SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures["t_start_us"] > 0


# broken input

@pytest.fixture
def good_file(tmp_path):
    return write_raw(tmp_path / "osc.raw", oscillator(exponential(50e-9, BEGIN), stop=400e-9))


def refused(path, reason, **environment):
    done, figures, _ = run(path, **environment)
    assert done.returncode != 0
    assert not figures
    assert reason in done.stderr


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.raw", "cannot read")


def test_truncated_file(good_file):
    data = good_file.read_bytes()
    good_file.write_bytes(data[:-100])
    refused(good_file, "truncated")


def test_garbled_point_count(good_file):
    data = good_file.read_bytes()
    good_file.write_bytes(data.replace(b"No. Points:", b"No. Points: x", 1))
    refused(good_file, "garbled")


def test_garbled_variable_list(good_file):
    data = good_file.read_bytes()
    good_file.write_bytes(data.replace(b"\t2\tv(xg)", b"\t7\tv(xg)", 1))
    refused(good_file, "garbled")


def test_header_without_data_marker(good_file):
    data = good_file.read_bytes()
    good_file.write_bytes(data.replace(b"Binary:\n", b"Binery:\n", 1))
    refused(good_file, "not an ngspice binary raw file")


def test_bytes_past_the_data(good_file):
    good_file.write_bytes(good_file.read_bytes() + b"\0" * 40)
    refused(good_file, "past its declared data")


def test_missing_trace(tmp_path):
    columns = oscillator(exponential(50e-9, BEGIN), stop=400e-9)
    del columns["v(lo)"]
    refused(write_raw(tmp_path / "osc.raw", columns), "no trace v(lo)")


@pytest.mark.parametrize("source", ["vdd", "viref"])
def test_missing_current(tmp_path, source):
    columns = oscillator(exponential(50e-9, BEGIN), stop=400e-9)
    del columns[f"i({source})"]
    refused(write_raw(tmp_path / "osc.raw", columns), f"no trace i({source})")


def test_short_run(tmp_path):
    columns = oscillator(exponential(50e-9, BEGIN), stop=180e-9)
    refused(write_raw(tmp_path / "osc.raw", columns), "shorter than 200 ns")


def test_non_finite_value(tmp_path):
    columns = oscillator(exponential(50e-9, BEGIN), stop=400e-9)
    columns["v(xd)"][1234] = np.nan
    refused(write_raw(tmp_path / "osc.raw", columns), "v(xd) holds non-finite")


@pytest.mark.parametrize("supply", ["abc", "", "1.2 V", "0", "-1.2", "nan"])
def test_garbled_supply(good_file, supply):
    refused(good_file, "SIGNOFF_VDD", SIGNOFF_VDD=supply)
