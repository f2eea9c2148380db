import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def printed(tmp_path):
    deck = tmp_path / "ngspice_print.sp"
    deck.write_text((CASES / "ngspice_print.sp").read_text())
    made = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    return tmp_path / "print_fosc.txt"


# vector from ngspice's print

def test_print_across_page_breaks(printed):
    assert "\f" in printed.read_text()
    values = plots.read_print(printed, "fosc", 128)
    assert values == pytest.approx(1.948e9 - 40e3 * np.arange(128), rel=1e-6)


def test_print_of_another_vector(printed):
    with pytest.raises(plots.PlotError, match="prints fosc, not frequency"):
        plots.read_print(printed, "frequency", 128)


def test_print_with_a_value_missing(printed):
    lines = [line for line in printed.read_text().splitlines() if not line.startswith("77\t")]
    printed.write_text("\n".join(lines))
    with pytest.raises(plots.PlotError, match="not indices 0 to 127"):
        plots.read_print(printed, "fosc", 128)


def test_print_with_a_garbled_value(printed):
    printed.write_text(printed.read_text().replace("\n5\t", "\n5\tx", 1))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_print(printed, "fosc", 128)


def test_print_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_print(tmp_path / "print_fosc.txt", "fosc", 128)


# supply sweep

@pytest.fixture
def sweep(tmp_path):
    path = tmp_path / "pushing_sweep.txt"
    path.write_text((CASES / "pushing_sweep.txt").read_text())
    return path


def test_sweep_is_read_by_code_and_supply(sweep):
    table = plots.read_pushing(sweep)
    assert table[0][0] == pytest.approx(1948.05381e6, abs=1)
    assert table[127][-1] == pytest.approx(1943.02358e6, abs=1)
    assert abs(table[0][-1] / table[0][0] - 1) * 1e6 == pytest.approx(18.33, abs=0.01)


@pytest.mark.parametrize("old, new, reason", [
    ("64 1.20 5.32617E+06\n", "", "not codes"),
    ("64 1.20 5.32617E+06", "64 1.20 5.32617E+06 7", "garbled"),
    ("64 1.20 5.32617E+06", "64 1.20 nan", "garbled"),
    ("64 1.20 5.32617E+06", "64 1.16 5.32617E+06", "repeated"),
    ("code supply_v", "code supply", "does not begin"),
])
def test_broken_sweep(sweep, old, new, reason):
    sweep.write_text(sweep.read_text().replace(old, new, 1))
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_pushing(sweep)


# drift bench

@pytest.fixture
def drift_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "drift_run.log").read_text())
    return path


def test_drift_is_read_by_code_and_temperature(drift_log):
    frequency = plots.read_drift(drift_log)
    assert sorted(frequency) == [0, 64, 127]
    assert frequency[0][0] == pytest.approx(1948.1871e6, abs=1)
    assert frequency[0][6] == pytest.approx(1948.1871e6 - 240e3, abs=1)
    assert frequency[127][6] == pytest.approx(1943.0797e6 - 480e3, abs=1)


@pytest.mark.parametrize("old, new, reason", [
    ("code 64 at 45 C: 1.9 GHz + 45169.8 kHz\n", "", "holds no code 64 at 45 C"),
    ("code 64 at 45 C: 1.9 GHz + 45169.8 kHz", "code 64 at 45 C: 1.9 GHz + 45x169 kHz", "garbled"),
    ("code 64 at 45 C: 1.9 GHz + 45169.8 kHz", "code 64 at 45 C: 1.9 GHz + 45169.8", "garbled"),
    ("code 0 at 25 C: 1.9 GHz + 48067.1 kHz", "code 0 at -20 C: 1.9 GHz + 48067.1 kHz", "repeats code 0 at -20 C"),
])
def test_broken_drift(drift_log, old, new, reason):
    text = drift_log.read_text()
    assert old in text
    drift_log.write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_drift(drift_log)


def test_drift_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_drift(tmp_path / "run.log")
