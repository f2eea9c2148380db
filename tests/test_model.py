import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model_cases import (C0, CX, LX, RS, SWING_ZERO, _residual, pulled_frequency, running_point,
                         write_params)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def simulate(directory, top, sources, *arguments, defines=()):
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", "run.vvp",
                            *[f"-D{define}" for define in defines],
                            *[str(ROOT / source) for source in sources]],
                           cwd=directory, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", "run.vvp", *arguments], cwd=directory,
                          capture_output=True, text=True)


def model_rows(directory):
    done = simulate(directory, "model_tb", model_bench.MODEL_SOURCES + ("bench/model_tb.sv",), "+vdd=1.2")
    return done, (model_bench.model_rows(done.stdout) if done.returncode == 0 else None)


def operating_frequency(c1, c2, gm):
    f0, f1 = pulled_frequency(c1, c2), pulled_frequency(c1, c2) * (1 + 1e-5)
    for _ in range(50):
        x0, x1 = _residual(f0, 1.0, c1, c2, gm)[1], _residual(f1, 1.0, c1, c2, gm)[1]
        f0, f1 = f1, f1 - x1 * (f1 - f0) / (x1 - x0)
        if abs(f1 - f0) < 1e-4:
            break
    return f1


def test_capacitive_network_pulls_as_the_formula(tmp_path):
    write_params(tmp_path / "model.params", c1=0.55e-12, c2=0.50e-12, gm=8e-3)
    done, rows = model_rows(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = operating_frequency(0.55e-12, 0.50e-12, 8e-3)
    assert rows[64]["f_op"] == pytest.approx(expected, rel=1e-8)
    # the series pair's negative resistance raises it above the plain pulling formula
    assert rows[64]["f_op"] > pulled_frequency(0.55e-12, 0.50e-12) * (1 + 1e-4)


def test_series_pair_sets_the_frequency_not_its_sum(tmp_path):
    write_params(tmp_path / "model.params", c1=1.0e-12, c2=0.25e-12, gm=8e-3)
    done, rows = model_rows(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert rows[0]["f_op"] == pytest.approx(operating_frequency(1.0e-12, 0.25e-12, 8e-3), rel=1e-8)


def test_running_point_compresses_gm_to_the_loss(tmp_path):
    write_params(tmp_path / "model.params", c1=0.55e-12, c2=0.50e-12, gm=8e-3)
    done, rows = model_rows(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    f, k = running_point(0.55e-12, 0.50e-12, 8e-3)
    assert rows[127]["f_run"] == pytest.approx(f, rel=1e-8)
    assert rows[127]["compression"] == pytest.approx(k, rel=1e-5)
    # the transconductance falls linearly with the swing at XD
    assert rows[127]["amplitude_xd"] == pytest.approx(SWING_ZERO * (1 - k), rel=1e-5)
    assert rows[127]["f_run"] < rows[127]["f_op"]
    w = 2 * math.pi * rows[127]["f_op"]
    assert rows[127]["t_grow"] == pytest.approx(2 * LX / (rows[127]["r_negative"] - RS), rel=1e-6)
    assert rows[127]["r_negative"] > RS


def test_wrong_sign_of_gm_has_no_start_up(tmp_path):
    write_params(tmp_path / "model.params", gm=-8e-3)
    done, _ = model_rows(tmp_path)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr


def test_running_point_beyond_the_swing_table_fails(tmp_path):
    # the table ends at a swing where the transconductance still exceeds the loss
    write_params(tmp_path / "model.params", gm=8e-3, swings=(0.05, 0.1))
    done, _ = model_rows(tmp_path)
    assert "FATAL" in done.stdout + done.stderr


@pytest.mark.parametrize("fault", [{"skip": ("amp",)}, {"skip": ("bank",)}, {"twice": ("wiring",)},
                                   {"short": ("resonator",)}, {"swings": (0.25,)},
                                   {"swings": (0.25, 0.125, 0.375)}, {"short": ("swing",)}])
def test_incomplete_parameters_fail(tmp_path, fault):
    write_params(tmp_path / "model.params", gm=8e-3, **fault)
    done, _ = model_rows(tmp_path)
    assert "FATAL" in done.stdout + done.stderr


def test_missing_parameter_file_fails(tmp_path):
    done, _ = model_rows(tmp_path)
    assert "FATAL" in done.stdout + done.stderr


@pytest.mark.parametrize("timebase, expected", [(0.0, 0.0), (2.0, -2.0), (-2.0, 2.0)])
def test_reciprocal_count_of_the_test_pin(tmp_path, timebase, expected):
    period = 32.987  # ns of the divided pin: lo at 64 / 32.987 ns
    done = simulate(tmp_path, "counter_tb", ("bench/sar_bench.sv", "tests/cases/counter_tb.sv"),
                    f"+period={period * 1000}", defines=[f"TIMEBASE_PPM={timebase}"])
    assert done.returncode == 0, done.stderr
    measured = float(done.stdout.split("measured = ")[1].split()[0])
    true = 64 / (period * 1e-9)
    assert (measured / true - 1) * 1e6 == pytest.approx(expected, abs=0.3)


def test_spice_numbers():
    assert model_bench.spice_number("8f") == pytest.approx(8e-15)
    assert model_bench.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert model_bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model_bench.spice_number("20") == 20.0
    for text in ("8ff", "", "f", "1..2"):
        with pytest.raises(model_bench.BenchError):
            model_bench.spice_number(text)


def test_top_level_wiring_is_placed():
    wiring, bias = model_bench.read_wiring(ROOT / "circuit/fbar_osc.spice")
    assert wiring["c_pad"] == pytest.approx(8e-15)
    assert wiring["c_bank"] == pytest.approx(6e-15)
    assert wiring["c_gd"] == pytest.approx(2e-15)
    assert wiring["r_pad"] == pytest.approx(0.3)
    assert wiring["r_buffer"] == pytest.approx(0.5)
    assert len(bias) == 6


def top_level(tmp_path, old, new):
    text = (ROOT / "circuit/fbar_osc.spice").read_text()
    assert old in text
    path = tmp_path / "fbar_osc.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("xcpd XD VSS cparasitic c=8f", "xcpd XD VSS cparasitic c=9f"),
    ("xcgd XGA XDA cparasitic c=2f", "* gone"),
    ("xcf XDF VSS cparasitic c=3f", "xcf XDF VSS cparasitic c=3f\nxcx XDF XG cparasitic c=1f\nxcy XDF VSS cparasitic c=1f"),
    ("xrwf XDA XDF Rparasitic r=0.5", "xrwf XDA XDF Rparasitic r=0.5\nxrx VBB XDF Rparasitic r=1"),
    ("xbank XGB XDB", "xbank XGA XDB"),
    ("xcpg XG VSS cparasitic c=8f", "xcpg XG VSS cparasitic c=8q"),
])
def test_wiring_the_model_cannot_place_fails(tmp_path, old, new):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_wiring(top_level(tmp_path, old, new))


def test_resonator_values():
    values = model_bench.read_resonator(ROOT / "bench/resonator.inc")
    assert values == pytest.approx({"lx": LX, "cx": CX, "rs": RS, "c0": C0, "lwire": 0.5e-9,
                                    "rwire": 0.2, "cpad": 50e-15})


RESONATOR_TEXT = """.param lx=187n cx=37f rs=1.87 c0=0.7p
.param lwire=0.5n rwire=0.2
.param pads=80f
.subckt fbar_load xg xd ma mb vss
xpadg xg vss cparasitic c={pad}
.ends fbar_load
"""


@pytest.mark.parametrize("pad, expected", [("c={pads}", 80e-15), ("c=65f", 65e-15)])
def test_resonator_pad_as_value_or_parameter(tmp_path, pad, expected):
    path = tmp_path / "resonator.inc"
    path.write_text(RESONATOR_TEXT.replace("c={pad}", pad))
    assert model_bench.read_resonator(path)["cpad"] == pytest.approx(expected)


def test_resonator_pad_naming_an_unknown_parameter(tmp_path):
    path = tmp_path / "resonator.inc"
    path.write_text(RESONATOR_TEXT.replace("c={pad}", "c={padding}"))
    with pytest.raises(model_bench.BenchError, match="names no .param"):
        model_bench.read_resonator(path)


def test_figures_parse_and_refuse():
    text = "Doing analysis\nvxg = 5.16e-01\nf_code0 = 1.948e9\n"
    assert model_bench.figures(text, ["vxg", "f_code0"], "deck") == {"vxg": 0.516, "f_code0": 1.948e9}
    for bad in ("vxg = 5.16e-01\n", "vxg = 0.5\nf_code0 = garbage\n", "vxg = nan\nf_code0 = 1\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.figures(bad, ["vxg", "f_code0"], "deck")


def bank_text(codes, width=10):
    return "\n".join(f"bank {code} " + " ".join(["1e-5"] * (width - 2)) for code in codes)


def test_bank_rows():
    assert len(model_bench.bank_rows(bank_text(range(128)))) == 128
    for bad in (bank_text(range(127)), bank_text(list(range(128)) + [5]), bank_text(range(128), 9),
                bank_text(range(128)).replace("bank 9 1e-5", "bank 9 x")):
        with pytest.raises(model_bench.BenchError):
            model_bench.bank_rows(bad)


def test_agreement_takes_the_worst_code_either_way():
    transistors = {0: 1948.0e6, 64: 1945.0e6, 127: 1943.0e6}
    low_first = {0: 1948.0e6 * (1 - 12e-6), 64: 1945.0e6 * (1 + 3e-6), 127: 1943.0e6}
    high_first = {0: 1948.0e6, 64: 1945.0e6 * (1 - 3e-6), 127: 1943.0e6 * (1 + 12e-6)}
    assert model_bench.agreement_ppm(low_first, transistors) == pytest.approx(12.0, rel=1e-9)
    assert model_bench.agreement_ppm(high_first, transistors) == pytest.approx(12.0, rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_ppm({0: 1.0, 64: 1.0}, transistors)


REVERSED = (CASES / "sar_bench_reversed.log").read_text()
REVERSED_ACCEPTED = {-350, -225, -100, -25, 300}


def test_missed_lanes_of_a_reversed_offset():
    missed = model_bench.missed_lanes(REVERSED, misses=0, wrong_codes=36)
    assert missed == sorted(set(range(-500, 501, 25)) - REVERSED_ACCEPTED)
    backwards = "\n".join(reversed(REVERSED.splitlines()))
    assert model_bench.missed_lanes(backwards, misses=0, wrong_codes=36) == missed


def test_missed_lanes_take_the_limit_too():
    line = next(line for line in REVERSED.splitlines() if line.startswith("resonator  -350 ppm"))
    text = REVERSED.replace(line, line + "  miss")
    missed = model_bench.missed_lanes(text, misses=1, wrong_codes=36)
    assert -350 in missed and len(missed) == 37


@pytest.mark.parametrize("change", ["garbled", "dropped", "twice", "misses", "wrong_codes"])
def test_missed_lanes_refuse(change):
    lines = REVERSED.splitlines()
    lanes = [index for index, line in enumerate(lines) if line.startswith("resonator ")]
    misses, wrong_codes = 0, 36
    if change == "garbled":
        lines[lanes[3]] = lines[lanes[3]].replace("  best ", "  best x")
    elif change == "dropped":
        del lines[lanes[3]]
    elif change == "twice":
        lines[lanes[4]] = lines[lanes[3]]
    elif change == "misses":
        misses = 1
    else:
        wrong_codes = 35
    with pytest.raises(model_bench.BenchError):
        model_bench.missed_lanes("\n".join(lines), misses, wrong_codes)


def test_lanes_line_is_not_a_figure():
    line = model_bench.lanes_line("trim_missed_lanes", [-500, -25, 0, 125])
    assert line == "trim_missed_lanes: -500 -25 +0 +125"
    assert model_bench.lanes_line("trim_missed_lanes", []) == "trim_missed_lanes: none"
    assert not model_bench.FIGURE.match(line)


def reference_table(directory, ppm, timebase=1.0):
    """Runs code_reference on running frequencies given in ppm from the target, by code."""
    (directory / "table.txt").write_text("".join(f"{code} {value}\n" for code, value in ppm.items()))
    done = simulate(directory, "code_reference_tb", ("bench/sar_bench.sv",
                                                      "tests/cases/code_reference_tb.sv"),
                    defines=[f"TIMEBASE_PPM={timebase}"])
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        return None
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    accepted = next(line for line in done.stdout.splitlines() if line.startswith("accepted"))
    return (float(values["resolution_ppm"]), int(values["reference"]), int(values["best"]),
            [int(code) for code in accepted.split()[1:]])


def falling(**placed):
    """17.4 ppm steps through code 51 at -8 ppm, with some codes placed apart."""
    table = {code: (51 - code) * 17.4 - 8.0 for code in range(128)}
    table.update({int(code[1:]): value for code, value in placed.items()})
    return table


@pytest.mark.parametrize("timebase", [1.0, -1.0])
def test_reference_is_the_last_code_above_the_threshold(tmp_path, timebase):
    # threshold at -8.7 ppm: code 51 lies 0.7 ppm above it, inside the 1.2 ppm resolution
    resolution, reference, best, accepted = reference_table(tmp_path, falling(c50=7.0), timebase)
    assert resolution == pytest.approx(1.2004, abs=1e-6)
    assert (reference, best, accepted) == (51, 50, [50, 51])


def test_best_code_either_side(tmp_path):
    assert reference_table(tmp_path, falling(c50=7.0, c51=-7.5))[1:3] == (51, 50)
    assert reference_table(tmp_path, falling(c50=7.5, c51=-7.0))[1:3] == (51, 51)


@pytest.mark.parametrize("placed, accepted", [
    ({"c51": -5.0, "c52": -9.85}, [51, 52]),
    ({"c51": -5.0, "c52": -9.95}, [51]),
    ({"c51": -7.55}, [50, 51]),
    ({"c51": -7.45}, [51]),
])
def test_neighbours_within_the_resolution(tmp_path, placed, accepted):
    assert reference_table(tmp_path, falling(**placed))[3] == accepted


@pytest.mark.parametrize("cut", ["missing", "garbled"])
def test_reference_without_every_code_fails(tmp_path, cut):
    table = falling()
    if cut == "missing":
        del table[90]
    else:
        table[90] = "x"
    assert reference_table(tmp_path, table) is None


def known_wave(time, phasor, frequency=model_bench.F_REF):
    """Re(X exp(jwt)) with a second harmonic and an offset beside it"""
    w = 2 * math.pi * frequency
    return ((phasor * np.exp(1j * w * time)).real + 0.4 + 0.05 * np.cos(2 * w * time + 0.2))


def uneven_time(periods=20.37, points=4001):
    steps = 1.0 + 0.5 * np.sin(np.arange(points - 1))
    return np.concatenate(([0.0], np.cumsum(steps))) * periods / model_bench.F_REF / steps.sum()


def test_fundamental_of_a_known_wave():
    time = uneven_time()
    phasor = model_bench.fundamental(time, known_wave(time, 0.3 * np.exp(-0.7j)), model_bench.F_REF)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-0.7, abs=1e-4)


@pytest.mark.parametrize("time, values", [(np.array([0.0, 1e-12]), np.array([0.0, 1.0])),
                                          (np.linspace(0, 1e-8, 50), np.zeros(49)),
                                          (np.linspace(1e-8, 0, 50), np.zeros(50))])
def test_fundamental_refuses(time, values):
    with pytest.raises(model_bench.BenchError):
        model_bench.fundamental(time, values, model_bench.F_REF)


AMP = {"y12_re": -2.5e-5, "y12_im": -4.9e-4, "y22_re": 1.0e-3, "y22_im": 3.2e-3}
Y11, Y21 = complex(3.0e-4, 2.8e-3), complex(3.9e-3, -4.8e-4)


def driven_plot(swings, drift=0.0):
    """Ports of each copy driven at XD and at 0.966 of it near antiphase, with currents
    from Y11 and Y21 and the small-signal y12 and y22; drift grows y21 over the record"""
    time = uneven_time(periods=190.0, points=40001)
    y12, y22 = complex(AMP["y12_re"], AMP["y12_im"]), complex(AMP["y22_re"], AMP["y22_im"])
    plot = {"time": time}
    for copy, swing in enumerate(swings, 1):
        vd, vg = swing, -0.966 * swing * np.exp(0.24j)
        y21 = Y21 * (1 + drift * time / time[-1])
        plot[f"v(xg{copy})"] = known_wave(time, vg)
        plot[f"v(xd{copy})"] = known_wave(time, vd)
        # the deck records the current out of each port, through its source
        plot[f"i(v.xs{copy}.vg)"] = -known_wave(time, Y11 * vg + y12 * vd)
        plot[f"i(v.xs{copy}.vd)"] = -(((y21 * vg + y22 * vd) * np.exp(2j * math.pi * model_bench.F_REF * time)).real)
    return plot


SWINGS = (0.18, 0.24, 0.3, 0.336, 0.372, 0.408, 0.444, 0.48, 0.528)


def test_swing_rows_recover_the_admittance():
    rows = model_bench.swing_rows(driven_plot(SWINGS), AMP, SWINGS)
    assert [row[0] for row in rows] == pytest.approx(SWINGS, rel=1e-4)
    for _, y11, y21 in rows:
        assert abs(y11 / Y11 - 1) < 1e-4
        assert abs(y21 / Y21 - 1) < 1e-4


@pytest.mark.parametrize("change", ["missing", "unsettled", "swapped", "no time", "off its drive"])
def test_swing_rows_refuse(change):
    swings = SWINGS[::-1] if change == "swapped" else SWINGS
    plot = driven_plot(swings, drift=0.02 if change == "unsettled" else 0.0)
    if change == "missing":
        del plot["i(v.xs4.vd)"]
    if change == "no time":
        del plot["time"]
    drives = [swing * (1.1 if change == "off its drive" else 1.0) for swing in swings]
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_rows(plot, AMP, drives)


def test_swing_rows_of_a_linear_two_port_in_ngspice(tmp_path):
    """The drive of model_swing in ngspice, on rg, cg, gm, rd and cd of known admittance:
    catches a sign of the source currents or a wrong scale of the fundamental."""
    drives = [share * 1.2 for share in model_bench.SWING_SHARES]
    (tmp_path / "swing.inc").write_text(".param " + " ".join(
        f"swing{copy}={drive!r}" for copy, drive in enumerate(drives, 1)) + "\n")
    (tmp_path / "swing_linear.sp").write_text((CASES / "swing_linear.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "swing_linear.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    sys.path.insert(0, str(ROOT / "tools"))
    import oscmeas
    w = 2 * math.pi * model_bench.F_REF
    amp = {"y12_re": 0.0, "y12_im": 0.0, "y22_re": 1e-3, "y22_im": w * 250e-15}
    rows = model_bench.swing_rows(oscmeas.read_raw(tmp_path / "model_swing.raw"), amp, drives)
    for (swing, y11, y21), drive in zip(rows, drives):
        assert abs(swing / drive - 1) < 0.01
        assert abs(y11 / complex(0.5e-3, w * 200e-15) - 1) < 1e-3
        assert abs(y21 / 4e-3 - 1) < 1e-3
