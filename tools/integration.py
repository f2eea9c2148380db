#!/usr/bin/env python3
"""Integrator's figures from the runs that make integration leaves in build/integration."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ("signoff/fbar_osc.limits.toml", "signoff/fbar_osc.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SLOW = ("ss_cold", "ss_hot")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# short name, figure, corners, sweep folder
PAD_ROWS = (
    ("negres", "negres.ratio", SLOW, "pad"),
    ("trim_range", "trim.range_ppm", CORNERS, "pad_trim"),
    ("trim_step", "trim.step_max_ppm", CORNERS, "pad_trim"),
    ("pushing", "pushing.ppm", CORNERS, "pad"),
    ("spur", "spur.margin_ohm", CORNERS, "pad"),
)
IREF_ROWS = (
    ("negres", "negres.ratio", SLOW, "iref"),
    ("pushing", "pushing.ppm", CORNERS, "iref"),
)
NOMINAL_IREF = 20e-6
PIN_CAPS = (
    ("cin_en_on_ff", "EN, macro enabled"),
    ("cin_en_off_ff", "EN, macro disabled"),
    ("cin_code6_low_ff", "CODE6 low, macro enabled"),
    ("cin_code6_high_ff", "CODE6 high, macro enabled"),
    ("cin_code0_low_ff", "CODE0 low, macro enabled"),
    ("cin_code0_high_ff", "CODE0 high, macro enabled"),
)
DISABLE_CORNER = "fast_hot_high"


class SummaryError(Exception):
    pass


def bars():
    found = {}
    for name in LIMITS:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found.setdefault(row["figure"], {k: row[k] for k in ("min", "max") if k in row})
    return found


def figures(path):
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SummaryError(f"cannot read {text} as a value")
    return float(match[1]) * PREFIXES.get(match[2], 1.0)


def swept(runs, folder, bench, parameter):
    """{value: {corner: figures}} for one bench's runs of a sweep."""
    base = runs / folder / "spec" / bench
    if not base.is_dir():
        raise SummaryError(f"{base} is missing (make integration writes it)")
    found = {}
    for run in sorted(base.iterdir()):
        match = re.fullmatch(rf"(.+)_{parameter}_(.+)", run.name)
        if match:
            found.setdefault(number(match[2]), {})[match[1]] = figures(run / "run.log")
    return found


def holds(value, bar):
    if value is None:
        return False
    if "min" in bar and value < bar["min"]:
        return False
    if "max" in bar and value > bar["max"]:
        return False
    return True


def worst(runs_at, name, corners, bar):
    """Worst figure over the corners and the corner that gives it; None where a run printed nothing."""
    values = []
    for corner in corners:
        value = runs_at.get(corner, {}).get(name)
        if value is None:
            return None, corner
        values.append((value, corner))
    return (min if "min" in bar else max)(values)


def shown(value):
    return "no figure" if value is None else f"{value:.5g}"


def limit_of(bar):
    return bar["min"] if "min" in bar else bar["max"]


def crossing(point, other, bar):
    """Sweep value where the worst figure meets the bar, linear between two runs."""
    (x0, y0), (x1, y1) = point, other
    if y0 is None or y1 is None or y0 == y1:
        return None
    return x0 + (limit_of(bar) - y0) * (x1 - x0) / (y1 - y0)


def bar_text(name, bar):
    return f"{name} {'>=' if 'min' in bar else '<='} {limit_of(bar):g}"


def sweep_table(name, corners, sweep, scale, unit):
    lines = [f"{name} at each {unit}, " + ", ".join(corners)]
    for value in sorted(sweep):
        cells = []
        for corner in corners:
            figure = sweep[value].get(corner, {}).get(name.split(".")[1])
            cells.append(shown(figure))
        lines.append(f"  {value / scale:g} {unit}: " + ", ".join(cells))
    return lines


def pad_line(short, name, corners, sweep, bar):
    figure = name.split(".")[1]
    points = [(value / 1e-15, *worst(sweep[value], figure, corners, bar)) for value in sorted(sweep)]
    passing = None
    for index, (cap, value, corner) in enumerate(points):
        if not holds(value, bar):
            break
        passing = index
    text = f"pad_cap_{short}_ff = "
    where = f"{bar_text(name, bar)} at {', '.join(corners)}"
    if passing is None:
        cap, value, corner = points[0]
        return text + f"none, fails at {cap:g} fF already ({shown(value)} at {corner}), {where}"
    cap, value, corner = points[passing]
    if passing == len(points) - 1:
        return text + f"{cap:g}, holds to the end of the sweep (worst {value:.5g} at {corner}), {where}"
    fail_cap, fail_value, fail_corner = points[passing + 1]
    limit = crossing((cap, value), (fail_cap, fail_value), bar)
    about = "" if limit is None else f", bar reached at about {limit:.0f} fF"
    return text + f"{cap:g}, fails at {fail_cap:g} fF ({shown(fail_value)} at {fail_corner}){about}, {where}"


def pin_currents(pin, value, corners):
    found = [pin.get(value, {}).get(corner, {}).get("iref_pin_ua") for corner in corners]
    if None in found:
        return "pin current not printed"
    return f"{min(found):.4g} to {max(found):.4g} uA into the pin"


def iref_line(short, name, corners, sweep, pin, bar):
    figure = name.split(".")[1]
    values = sorted(sweep)
    points = [(value / 1e-6, *worst(sweep[value], figure, corners, bar)) for value in values]
    currents = [point[0] for point in points]
    nominal = min(range(len(points)), key=lambda index: abs(currents[index] - NOMINAL_IREF / 1e-6))
    text = f"iref_range_{short}_ua = "
    where = f"{bar_text(name, bar)} at {', '.join(corners)}"
    if not holds(points[nominal][1], bar):
        return text + f"none, fails at {currents[nominal]:g} uA ({shown(points[nominal][1])} at {points[nominal][2]}), {where}"
    low = nominal
    while low > 0 and holds(points[low - 1][1], bar):
        low -= 1
    high = nominal
    while high < len(points) - 1 and holds(points[high + 1][1], bar):
        high += 1
    ends = []
    for edge, beyond, side in ((low, low - 1, "low"), (high, high + 1, "high")):
        held = f"{side} end {currents[edge]:g} uA set, {pin_currents(pin, values[edge], corners)}"
        if beyond < 0 or beyond >= len(points):
            ends.append(f"{held}, the sweep's end")
            continue
        limit = crossing(points[edge][:2], points[beyond][:2], bar)
        about = "" if limit is None else f", bar at about {limit:.1f} uA"
        ends.append(f"{held}, fails at {currents[beyond]:g} uA ({shown(points[beyond][1])} at {points[beyond][2]}){about}")
    return text + f"{currents[low]:g} to {currents[high]:g} ({'; '.join(ends)}), {where}"


def summary(runs):
    limits = bars()
    lines = []
    tables = []

    # pad and esd capacitance
    for short, name, corners, folder in PAD_ROWS:
        sweep = swept(runs, folder, name.split(".")[0], "cpad")
        lines.append(pad_line(short, name, corners, sweep, limits[name]))
        tables += sweep_table(name, corners, sweep, 1e-15, "fF")

    # iref pin and range
    pin = swept(runs, "iref", "iref_pin", "reference_current")
    nominal = min(pin, key=lambda value: abs(value - NOMINAL_IREF))
    for corner in CORNERS:
        found = pin[nominal].get(corner, {})
        volts = found.get("iref_pin_v")
        current = found.get("iref_pin_ua")
        if volts is None or current is None:
            lines.append(f"iref_pin_v_{corner} = no figure")
        else:
            lines.append(f"iref_pin_v_{corner} = {volts:.4g} V at {current:.4g} uA into the pin, enabled, operating point")
    tables += sweep_table("iref_pin.iref_pin_v", CORNERS, pin, 1e-6, "uA")
    tables += sweep_table("iref_pin.iref_pin_ua", CORNERS, pin, 1e-6, "uA")
    for short, name, corners, folder in IREF_ROWS:
        sweep = swept(runs, folder, name.split(".")[0], "reference_current")
        lines.append(iref_line(short, name, corners, sweep, pin, limits[name]))
        tables += sweep_table(name, corners, sweep, 1e-6, "uA")

    # input capacitance
    found = figures(runs / "pin_cap" / "spec" / "pin_cap" / "tt" / "run.log")
    for name, words in PIN_CAPS:
        value = found.get(name)
        lines.append(f"{name} = " + ("no figure" if value is None else f"{value:.3g} fF, {words}, tt, 1 MHz"))

    # disabled current
    found = figures(runs / "disable" / "spec" / "disable" / DISABLE_CORNER / "run.log")
    value = found.get("idd_off_ua")
    bar = limits["disable.idd_off_ua"]
    lines.append("idd_off_ua_fast_hot_high = " + (
        "no figure" if value is None else
        f"{value:.3g} uA, ff 85 C 1.32 V, {'meets' if holds(value, bar) else 'misses'} {bar_text('disable.idd_off_ua', bar)}"))
    return lines, tables


def main():
    if len(sys.argv) != 2:
        raise SummaryError("usage: integration.py RUNS")
    runs = Path(sys.argv[1])
    lines, tables = summary(runs)
    (runs / "summary.txt").write_text("\n".join(lines) + "\n")
    (runs / "sweeps.txt").write_text("\n".join(tables) + "\n")
    print("\n".join(lines))
    if any("no figure" in line for line in lines + tables):
        raise SummaryError("some runs printed no figure; their logs are under " + str(runs))


if __name__ == "__main__":
    try:
        main()
    except SummaryError as error:
        sys.exit(f"integration: {error}")
