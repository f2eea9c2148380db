#!/usr/bin/env python3
"""Datasheet plots from the runs that make plots leaves in build/plots."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import oscmeas

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/plots.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = (0, 64, 127)
SUPPLIES = (1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32)
CELLS = ("pierce_amp", "trim_bank", "bias_mirror", "lo_buffer")
PUSHING_HEADER = "code supply_v offset_from_1.94ghz_hz"
PUSHING_REFERENCE = 1.94e9
LO_SPAN = 5e-9
TEMPERATURES = (-40, -20, 0, 25, 45, 65, 85)
SIZE = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


class PlotError(Exception):
    pass


def required(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing (make plots writes it)")
    return path


def run_folder(runs, out, bench, corner):
    folder = runs / out / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so the {bench} bench has not been run at {corner} (make plots)")
    return folder


def figures(path):
    """Lines 'name = number' that a run printed."""
    found = {}
    for line in required(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def figure(found, name, path):
    if name not in found or not np.isfinite(found[name]):
        raise PlotError(f"{path} prints no {name}")
    return found[name]


def corner_conditions(folder):
    text = required(folder / "run.sp").read_text()
    supply = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temperature = re.search(r"^\.temp (\S+)", text, re.M)
    if not supply or not temperature:
        raise PlotError(f"{folder / 'run.sp'} sets no vdd or temperature")
    return float(supply[1]), float(temperature[1])


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        return None
    return [line.split() for line in match[0].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def netlists(folder):
    """Which netlist each cell of a run came from, by matching its cells.spice against the sources."""
    cells = required(folder / "cells.spice").read_text()
    kinds = {}
    for name in CELLS:
        used = subcircuit(cells, name)
        if used is None:
            raise PlotError(f"{folder / 'cells.spice'} holds no {name}")
        reduced = ROOT / "build" / "pex" / f"{name}.spice"
        schematic = ROOT / "circuit" / f"{name}.spice"
        if reduced.is_file() and used == subcircuit(reduced.read_text(), name):
            kinds[name] = "extracted and reduced"
        elif used == subcircuit(required(schematic).read_text(), name):
            kinds[name] = "schematic"
        else:
            raise PlotError(f"{name} in {folder / 'cells.spice'} matches neither build/pex nor circuit/, "
                            "so the run is older than the netlists (make plots)")

    groups = {}
    for name, kind in kinds.items():
        groups.setdefault(kind, []).append(name)
    return ", ".join(f"{' and '.join(names)} {kind}" for kind, names in groups.items())


def save(fig, path, description):
    fig.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py", "Description": description})
    plt.close(fig)


def provenance(bench, corners, folders, netlist):
    parent = folders[0].parent
    where = parent.relative_to(ROOT) if parent.is_relative_to(ROOT) else parent
    names = [folder.name for folder in folders]
    where = f"{where}/{names[0]}" if len(names) == 1 else f"{where}/{{{','.join(names)}}}"
    return (f"{bench} bench at {corners}, signoff sim {CONFIG} --samples 0, in {where}; "
            f"{netlist}; drawn by tools/plots.py")


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6.5, ha="left", va="bottom", wrap=True)


# trim bench

def read_print(path, name, count):
    """A vector written by ngspice's print: index and value on each line, between page headers."""
    values, named = {}, False
    for line in required(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["Index"]:
            if words[1:] != [name]:
                raise PlotError(f"{path} prints {' '.join(words[1:])}, not {name}")
            named = True
        elif words and words[0].isdigit():
            if not named or len(words) != 2:
                raise PlotError(f"{path} has a garbled line '{line.strip()}'")
            try:
                value = float(words[1])
            except ValueError:
                raise PlotError(f"{path} has a garbled line '{line.strip()}'") from None
            if int(words[0]) in values:
                raise PlotError(f"{path} repeats index {words[0]}")
            values[int(words[0])] = value
    if sorted(values) != list(range(count)):
        raise PlotError(f"{path} holds {len(values)} values of {name}, not indices 0 to {count - 1}")
    result = np.array([values[index] for index in range(count)])
    if not np.all(np.isfinite(result)) or np.any(result <= 0):
        raise PlotError(f"{path} holds a value of {name} that is not a positive frequency")
    return result


def trim_runs(runs):
    results = {}
    for corner in CORNERS:
        folder = run_folder(runs, "trim", "trim", corner)
        frequency = read_print(folder / "trim_codes.txt", "fosc", 128)

        # the printed vector must be the one behind the run's own figures
        printed = figures(folder / "run.log")
        for code in CODES:
            given = figure(printed, f"f_code{code}_mhz", folder / "run.log")
            if abs(frequency[code] / 1e6 - given) > 0.01:
                raise PlotError(f"{folder / 'trim_codes.txt'} gives {frequency[code] / 1e6:.3f} MHz at code {code}, "
                                f"where run.log prints {given}")
        results[corner] = folder, frequency, corner_conditions(folder)

    netlist = {netlists(folder) for folder, _, _ in results.values()}
    if len(netlist) != 1:
        raise PlotError(f"the trim runs used different netlists ({'; '.join(sorted(netlist))})")
    return results, netlist.pop()


def plot_trim(trim, out):
    results, netlist = trim
    fig, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(128)
    for corner, (_, frequency, (supply, temperature)) in results.items():
        axes.plot(codes, frequency / 1e6, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner} ({supply:g} V, {temperature:g} C)")
    axes.set_xlim(0, 127)
    axes.set_xticks([0, 16, 32, 48, 64, 80, 96, 112, 127])
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillation frequency against trim code (trim bench, loop impedance)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    text = provenance("trim", ", ".join(CORNERS), [folder for folder, _, _ in results.values()], netlist)
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "freq_vs_code.png", text)


# supply pushing

def read_pushing(path):
    lines = required(path).read_text().splitlines()
    if not lines or lines[0].strip() != PUSHING_HEADER:
        raise PlotError(f"{path} does not begin with '{PUSHING_HEADER}'")
    table = {}
    for line in lines[1:]:
        words = line.split()
        try:
            code, supply, offset = int(words[0]), float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise PlotError(f"{path} has a garbled line '{line.strip()}'") from None
        if len(words) != 3 or not np.isfinite(offset) or (code, supply) in table:
            raise PlotError(f"{path} has a garbled or repeated line '{line.strip()}'")
        table[code, supply] = PUSHING_REFERENCE + offset
    expected = {(code, supply) for code in CODES for supply in SUPPLIES}
    if set(table) != expected:
        raise PlotError(f"{path} holds {len(table)} points, not codes {CODES} at supplies {SUPPLIES}")
    return {code: np.array([table[code, supply] for supply in SUPPLIES]) for code in CODES}


def pushing_run(runs):
    folder = run_folder(runs, "tt", "pushing_sweep", "tt")
    sweep = read_pushing(folder / "pushing_sweep.txt")
    printed = figures(folder / "run.log")
    shifts = {}
    for code, frequency in sweep.items():
        shifts[code] = abs(frequency[-1] / frequency[0] - 1) * 1e6
        given = figure(printed, f"ppm_code{code}", folder / "run.log")
        if abs(shifts[code] - given) > 0.01:
            raise PlotError(f"{folder / 'pushing_sweep.txt'} gives {shifts[code]:.3f} ppm at code {code}, "
                            f"where run.log prints {given}")
    return folder, sweep, shifts, netlists(folder)


def plot_pushing(pushing, out):
    folder, sweep, shifts, netlist = pushing
    nominal = SUPPLIES.index(1.20)
    fig, axes = plt.subplots(figsize=SIZE)
    for code, colour in zip(CODES, ("tab:blue", "black", "tab:red")):
        frequency = sweep[code]
        axes.plot(SUPPLIES, (frequency / frequency[nominal] - 1) * 1e6, "o-", color=colour, markersize=4,
                  label=f"code {code}, {frequency[nominal] / 1e6:.2f} MHz at 1.2 V, "
                        f"{shifts[code]:.1f} ppm over the range")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency change from 1.2 V (ppm)")
    axes.set_title("Supply pushing at tt, 25 C (loop impedance, EN, code levels and load moved)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    text = provenance("pushing_sweep", "tt", [folder], netlist)
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "pushing.png", text)


# drift bench

def read_drift(path):
    """Frequency at each code and temperature from the lines 'code C at T C: 1.9 GHz + X kHz' of a drift run."""
    found = {}
    for line in required(path).read_text(errors="replace").splitlines():
        if not line.startswith("code ") or " at " not in line:
            continue
        match = re.fullmatch(r"code (\d+) at (-?\d+) C: 1\.9 GHz \+ (\S+) kHz", line.strip())
        if not match:
            raise PlotError(f"{path} has a garbled line '{line.strip()}'")
        try:
            offset = float(match[3])
        except ValueError:
            raise PlotError(f"{path} has a garbled line '{line.strip()}'") from None
        key = (int(match[1]), int(match[2]))
        if key in found:
            raise PlotError(f"{path} repeats code {key[0]} at {key[1]} C")
        found[key] = 1.9e9 + offset * 1e3
    missing = [f"code {code} at {celsius} C" for code in CODES for celsius in TEMPERATURES
               if (code, celsius) not in found]
    if missing:
        raise PlotError(f"{path} holds no {', '.join(missing)}")
    return {code: np.array([found[code, celsius] for celsius in TEMPERATURES]) for code in CODES}


def drift_run(runs):
    folder = run_folder(runs, "tt", "drift", "tt")
    return {"folder": folder, "frequency": read_drift(folder / "run.log"), "netlist": netlists(folder)}


def plot_drift(drift, out):
    fig, axes = plt.subplots(figsize=SIZE)
    reference = TEMPERATURES.index(25)
    for code, colour in zip(CODES, ("tab:blue", "black", "tab:red")):
        frequency = drift["frequency"][code]
        shift = (frequency / frequency[reference] - 1) * 1e6
        spread = (frequency.max() / frequency.min() - 1) * 1e6
        axes.plot(TEMPERATURES, shift, marker="o", color=colour,
                  label=f"code {code}, {frequency[reference] / 1e6:.2f} MHz at 25 C, {spread:.0f} ppm over the range")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency from its value at 25 C (ppm)")
    axes.set_title("Circuit drift at tt, 1.2 V, resonator held constant (drift bench)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    text = provenance("drift", "tt", [drift["folder"]], drift["netlist"]) + "; operating-point frequency"
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "drift.png", text)


# disable bench

def disable_run(runs):
    folder = run_folder(runs, "tt", "disable", "tt")
    raw = required(folder / "disable.raw")
    try:
        plot = oscmeas.read_raw(raw)
        time = np.asarray(plot["time"], dtype=float)
        traces = {node: oscmeas.trace(plot, node, raw) for node in ("en", "xg", "xd", "lo", "xdut.vbp", "xdut.vbn")}
    except (oscmeas.MeasureError, KeyError) as error:
        raise PlotError(f"{raw}: {error}") from None
    measured = figures(folder / "run.log")
    figure(measured, "t_lo_low_ns", folder / "run.log")
    return {"folder": folder, "time": time, "traces": traces, "measured": measured, "netlist": netlists(folder)}


def plot_enable(disable, out):
    time, traces = disable["time"] * 1e9, disable["traces"]
    fig, panels = plt.subplots(3, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    groups = ((("en", "EN", "grey"), ("xdut.vbp", "VBP", "tab:green"), ("xdut.vbn", "VBN", "tab:purple")),
              (("xg", "XG", "tab:blue"), ("xd", "XD", "tab:red")),
              (("lo", "LO", "black"),))
    for axes, group in zip(panels, groups):
        for node, label, colour in group:
            axes.plot(time, traces[node], color=colour, linewidth=0.6 if node in ("xg", "xd", "lo") else 1.2,
                      label=label)
        axes.set_ylabel("voltage (V)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="upper right", ncol=3)
    panels[-1].set_xlim(0, time[-1])
    panels[-1].set_xlabel("time (ns)")
    panels[0].set_title(f"Enable and disable at tt, code 0 (disable bench); LO low "
                        f"{disable['measured']['t_lo_low_ns']:.1f} ns after EN falls", fontsize=9)
    text = provenance("disable", "tt", [disable["folder"]], disable["netlist"])
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, out / "enable_disable.png", text)


# osc bench

def envelope(time, values, period):
    """Half the peak-to-peak about the moving mean over each carrier period, on a grid of 1/20 period."""
    offset = values - oscmeas.moving_mean(time, values, period)
    grid = np.arange(time[0], time[-1], period / 20)
    windows = np.lib.stride_tricks.sliding_window_view(np.interp(grid, time, offset), 20)
    amplitude = 0.5 * (windows.max(axis=1) - windows.min(axis=1))
    return grid[:amplitude.size] + period / 2, amplitude


def osc_run(runs):
    folder = run_folder(runs, "tt", "osc", "tt")
    raw = required(folder / "osc.raw")
    try:
        plot = oscmeas.read_raw(raw)
        time = np.asarray(plot["time"], dtype=float)
        traces = {node: oscmeas.trace(plot, node, raw) for node in oscmeas.NODES}
        enabled = oscmeas.enable_time(time, traces["en"])
    except (oscmeas.MeasureError, KeyError) as error:
        raise PlotError(f"{raw}: {error}") from None
    period, reason = oscmeas.carrier_period(time, traces["xg"] - traces["xd"])
    if period is None:
        raise PlotError(f"{raw}: {reason}")

    measured = figures(folder / "post.log")
    for name in ("t_start_us", "res_amp_v", "out_pp_v", "lo_cycles", "lo_duty_pct"):
        figure(measured, name, folder / "post.log")
    supply, _ = corner_conditions(folder)
    return {"folder": folder, "time": time, "traces": traces, "enabled": enabled, "period": period,
            "measured": measured, "supply": supply, "netlist": netlists(folder)}


def plot_startup(osc, out):
    time, traces, measured, period = osc["time"], osc["traces"], osc["measured"], osc["period"]
    settled = osc["enabled"] + measured["t_start_us"] * 1e-6

    fig, axes = plt.subplots(figsize=SIZE)
    for values, label, colour in ((traces["xg"], "XG", "tab:blue"), (traces["xd"], "XD", "tab:red"),
                                  (traces["xg"] - traces["xd"], "XG - XD", "black")):
        middles, amplitude = envelope(time, values, period)
        axes.plot(middles * 1e6, amplitude, color=colour, linewidth=1.0, label=label)

    # band about the final envelope of XG - XD, as oscmeas takes it
    final = float(amplitude[middles >= time[-1] - oscmeas.WINDOW].mean())
    band = oscmeas.BAND
    axes.axhspan(final * (1 - band), final * (1 + band), color="grey", alpha=0.2,
                 label=f"{band * 100:.0f}% band of XG - XD")
    axes.axvline(osc["enabled"] * 1e6, color="grey", linestyle=":", linewidth=1.0)
    axes.axvline(settled * 1e6, color="grey", linestyle="--", linewidth=1.0,
                 label=f"t_start {measured['t_start_us']:.2f} us after EN")
    axes.set_xlim(0, time[-1] * 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("zero-to-peak amplitude (V)")
    axes.set_title("Start-up envelope at tt, code 127, from EN at 10 ns (osc bench)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    text = provenance("osc", "tt", [osc["folder"]], osc["netlist"]) + "; envelopes from osc.raw, t_start from tools/oscmeas.py"
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "startup.png", text)


def plot_lo(osc, out):
    time, traces, measured, supply = osc["time"], osc["traces"], osc["measured"], osc["supply"]
    keep = time >= time[-1] - LO_SPAN

    fig, axes = plt.subplots(figsize=SIZE)
    shown = time[keep] * 1e9
    axes.plot(shown, traces["lo"][keep], color="black", linewidth=1.2, label="LO")
    axes.plot(shown, traces["xd"][keep], color="tab:red", linewidth=1.0, label="XD")
    axes.axhline(supply / 2, color="grey", linestyle="--", linewidth=1.0, label=f"half the supply ({supply / 2:g} V)")
    axes.set_xlim(shown[0], shown[-1])
    axes.set_ylim(0, supply * 1.1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"LO at tt, code 127, into 100 fF: duty cycle {measured['lo_duty_pct']:.1f}%, "
                   f"{measured['out_pp_v']:.3f} V peak-to-peak (osc bench)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=3)
    text = provenance("osc", "tt", [osc["folder"]], osc["netlist"]) + "; duty cycle and swing from tools/oscmeas.py"
    footer(fig, text)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "lo_waveform.png", text)


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py RUNS OUT", file=sys.stderr)
        return 2
    runs, out = Path(argv[1]).resolve(), Path(argv[2])

    # every run is read before any picture is written
    try:
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
        trim = trim_runs(runs)
        pushing = pushing_run(runs)
        osc = osc_run(runs)
        drift = drift_run(runs)
        disable = disable_run(runs)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plot_trim(trim, out)
    plot_pushing(pushing, out)
    plot_startup(osc, out)
    plot_lo(osc, out)
    plot_drift(drift, out)
    plot_enable(disable, out)

    for corner, (_, frequency, _) in trim[0].items():
        print(f"{corner}: " + ", ".join(f"code {code} {frequency[code] / 1e6:.3f} MHz" for code in CODES))
    print("pushing at tt: " + ", ".join(f"code {code} {shift:.2f} ppm" for code, shift in pushing[2].items()))
    print(f"lo_duty_pct at tt: {osc['measured']['lo_duty_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
