#!/usr/bin/env python3
"""Start-up time, amplitudes and LO duty cycle of the oscillator from the osc bench's raw file."""
import math
import os
import sys

import numpy as np

WINDOW = 100e-9
SHORTEST_RUN = 200e-9
CARRIER_RANGE = (50e6, 20e9)
BAND = 0.10
SETTLED_SPREAD = 0.03
SMALLEST_ENVELOPE = 1e-3
HYSTERESIS = 0.10
FREQUENCY_WINDOW = 20e-9
FREQUENCY_BAND = 10e-6
FINAL_DRIFT = 2e-6
NODES = ("en", "xg", "xd", "lo")
SOURCES = ("vdd", "viref")


class MeasureError(Exception):
    pass


def read_raw(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None

    plots, position = [], 0
    while position < len(data):
        if plots and not data.startswith(b"Title:", position):
            raise MeasureError(f"{path} has {len(data) - position} bytes past its declared data")
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path} is empty")
    return plots[0]


def read_plot(data, position, path):
    marker = data.find(b"Binary:\n", position)
    if not data.startswith(b"Title:", position) or marker < 0:
        raise MeasureError(f"{path} is not an ngspice binary raw file (set filetype=binary)")
    lines = data[position:marker].decode("ascii", errors="replace").split("\n")

    fields, names, listing = {}, [], False
    for line in lines:
        if listing:
            names.append(line)
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
            if value.strip():
                names.append(value)

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has a garbled header (variable or point count)") from None
    flags = fields.get("flags", "").lower().split()
    if count < 1 or points < 0 or "real" not in flags:
        raise MeasureError(f"{path} has a garbled header (flags '{fields.get('flags', '')}', {count} variables)")

    names = [line.split() for line in names if line.strip()]
    if len(names) != count or any(len(words) < 2 or words[0] != str(index) for index, words in enumerate(names)):
        raise MeasureError(f"{path} has a garbled header (variable list)")

    start = marker + len(b"Binary:\n")
    size = points * count * 8
    if len(data) - start < size:
        raise MeasureError(f"{path} is truncated, with {len(data) - start} bytes of data where {size} are declared")
    values = np.frombuffer(data, dtype="<f8", count=points * count, offset=start).reshape(points, count)
    return {words[1].lower(): values[:, index] for index, words in enumerate(names)}, start + size


def trace(plot, node, path):
    for name in (f"v({node})", node):
        if name in plot:
            return np.asarray(plot[name], dtype=float)
    raise MeasureError(f"{path} has no trace v({node}) (it holds {', '.join(plot)})")


def current(plot, source, path):
    name = f"i({source})"
    if name not in plot:
        raise MeasureError(f"{path} has no trace {name} (it holds {', '.join(plot)})")
    return np.asarray(plot[name], dtype=float)


def crossings(time, values, hysteresis):
    """Rising crossings of zero, each counted once the signal has gone from below -hysteresis to above it."""
    state = np.where(values > hysteresis, 1, np.where(values < -hysteresis, -1, 0))
    marked = np.flatnonzero(state)
    if marked.size < 2:
        return np.empty(0), np.empty(0, dtype=int)
    levels = state[marked]
    arrivals = marked[1:][(levels[1:] == 1) & (levels[:-1] == -1)]

    rising = np.flatnonzero((values[:-1] <= 0) & (values[1:] > 0))
    before = rising[np.searchsorted(rising, arrivals) - 1]
    fraction = -values[before] / (values[before + 1] - values[before])
    times = time[before] + fraction * (time[before + 1] - time[before])
    return times, before + 1


def cycle_swings(values, starts):
    """Peak-to-peak of each complete cycle between consecutive crossings."""
    if starts.size < 2:
        return np.empty(0)
    highs = np.maximum.reduceat(values, starts)[:-1]
    lows = np.minimum.reduceat(values, starts)[:-1]
    return highs - lows


def time_average(time, values):
    if time[-1] <= time[0]:
        return float(values.mean())
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def moving_mean(time, values, width):
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    # near either end, hold the mean of the last whole window rather than shrink it
    centre = np.clip(time, time[0] + width / 2, time[-1] - width / 2)
    left, right = centre - width / 2, centre + width / 2
    return (np.interp(right, time, area) - np.interp(left, time, area)) / width


def enable_time(time, enable):
    final = time_average(*last_window(time, enable))
    if final <= 0:
        raise MeasureError("v(en) never rises")
    threshold = 0.5 * final
    edges = np.flatnonzero((enable[:-1] < threshold) & (enable[1:] >= threshold))
    if edges.size == 0:
        raise MeasureError("v(en) has no rising edge through half its final level")
    index = edges[0]
    fraction = (threshold - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_window(time, values):
    keep = time >= time[-1] - WINDOW
    return time[keep], values[keep]


def swings_about(time, values, level):
    """Per-cycle peak-to-peak of values, with cycles taken from crossings of level."""
    offset = values - level
    half_range = 0.5 * (offset.max() - offset.min())
    _, starts = crossings(time, offset, HYSTERESIS * half_range)
    return cycle_swings(values, starts)


def carrier_period(time, resonator):
    window_time, window = last_window(time, resonator)
    offset = window - time_average(window_time, window)
    rough = 0.5 * (offset.max() - offset.min())
    if rough < SMALLEST_ENVELOPE:
        return None, f"the resonator swings only {rough * 1e3:.3f} mV in the last 100 ns"
    times, _ = crossings(window_time, offset, HYSTERESIS * rough)
    if times.size < 3:
        return None, "the resonator completes fewer than two cycles in the last 100 ns"
    period = float(np.median(np.diff(times)))
    low, high = CARRIER_RANGE
    if not 1 / high <= period <= 1 / low:
        return None, f"the resonator swings outside {low / 1e6:g} MHz to {high / 1e9:g} GHz in the last 100 ns"
    return period, None


def carrier_cycles(time, resonator, period):
    """The resonator about its moving mean, and its rising crossings as times and sample indices."""
    offset = resonator - moving_mean(time, resonator, period)
    window = time >= time[-1] - WINDOW
    rough = 0.5 * (offset[window].max() - offset[window].min())
    starts_at, starts = crossings(time, offset, HYSTERESIS * rough)
    return offset, starts_at, starts


def settling_time(time, resonator):
    """Time after which the per-cycle envelope stays within the band, or None and the reason."""
    period, reason = carrier_period(time, resonator)
    if period is None:
        return None, reason

    offset, starts_at, starts = carrier_cycles(time, resonator, period)
    envelope = 0.5 * cycle_swings(offset, starts)
    if envelope.size < 2:
        return None, "the resonator completes too few cycles"
    begins, ends = starts_at[:-1], starts_at[1:]
    middles = 0.5 * (begins + ends)

    # final value and whether it holds
    tail = middles >= time[-1] - WINDOW
    final = float(envelope[tail].mean()) if tail.any() else 0.0
    if final < SMALLEST_ENVELOPE:
        return None, f"the final envelope is only {final * 1e3:.3f} mV"
    spread = float(envelope[tail].max() - envelope[tail].min()) / final
    if spread > SETTLED_SPREAD:
        return None, f"the envelope still spreads {spread * 100:.1f}% over the last 100 ns"

    # cycles outside the band, or of the wrong length
    length = ends - begins
    irregular = (length < 0.5 * period) | (length > 1.5 * period)
    bad = irregular | (np.abs(envelope - final) > BAND * final)
    if not bad.any():
        return begins[0], None
    last = np.flatnonzero(bad)[-1]
    if last == bad.size - 1:
        return None, "the last cycle is outside the band"
    if irregular[last]:
        return begins[last + 1], None

    # interpolate the band edge between the last bad cycle and the next
    edge = final * (1 + BAND) if envelope[last] > final else final * (1 - BAND)
    fraction = (envelope[last] - edge) / (envelope[last] - envelope[last + 1])
    return middles[last] + fraction * (middles[last + 1] - middles[last]), None


def frequency_settling(time, resonator):
    """Time after which the mean frequency of every 20 ns window stays within 10 ppm of the last 100 ns.

    Relative to the run's own final frequency, so the integration method's fixed offset cancels."""
    period, reason = carrier_period(time, resonator)
    if period is None:
        return None, reason
    _, rises, _ = carrier_cycles(time, resonator, period)

    def mean_frequency(first, last):
        return (last - first) / (rises[last] - rises[first])

    # final frequency, and whether it still moves
    tail = np.flatnonzero(rises >= time[-1] - WINDOW)
    if tail.size < 5:
        return None, "the resonator completes too few cycles in the last 100 ns"
    middle = tail[tail.size // 2]
    final = mean_frequency(tail[0], tail[-1])
    drift = abs(mean_frequency(middle, tail[-1]) / mean_frequency(tail[0], middle) - 1)
    if drift > FINAL_DRIFT:
        return None, f"the frequency still moves {drift * 1e6:.1f} ppm across the last 100 ns"

    # sliding windows of whole cycles, each stamped at its end
    span = max(1, int(round(FREQUENCY_WINDOW / period)))
    if rises.size <= span:
        return None, "the resonator completes fewer cycles than one frequency window"
    frequency = span / (rises[span:] - rises[:-span])
    bad = np.abs(frequency / final - 1) > FREQUENCY_BAND
    if not bad.any():
        return rises[span], None
    last = np.flatnonzero(bad)[-1]
    if last == bad.size - 1:
        return None, "the last frequency window is outside 10 ppm"
    return rises[span + last + 1], None


def supply_level(given, time, enable):
    if given is None:
        # the osc bench drives EN to the supply through a resistor into gates
        return time_average(*last_window(time, enable))
    try:
        level = float(given)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is '{given}', not a voltage") from None
    if not math.isfinite(level) or level <= 0:
        raise MeasureError(f"SIGNOFF_VDD is '{given}', not a positive voltage")
    return level


def duty_cycle(time, values, threshold):
    """Mean share of each period above threshold, periods from rising crossing to rising crossing."""
    offset = values - threshold
    hysteresis = HYSTERESIS * 0.5 * (values.max() - values.min())
    rises, _ = crossings(time, offset, hysteresis)
    falls, _ = crossings(time, -offset, hysteresis)
    if rises.size < 2:
        return None
    following = np.searchsorted(falls, rises[:-1], side="right")
    if following[-1] >= falls.size or np.any(falls[following] >= rises[1:]):
        raise MeasureError("v(lo) has rising and falling crossings of half the supply out of turn")
    return float(np.mean((falls[following] - rises[:-1]) / np.diff(rises)))


def measure(path, given_supply=None):
    plot = read_raw(path)
    if "time" not in plot:
        raise MeasureError(f"{path} holds no transient (no time scale)")
    time = np.asarray(plot["time"], dtype=float)
    traces = {node: trace(plot, node, path) for node in NODES}
    currents = {source: current(plot, source, path) for source in SOURCES}

    for name, values in (("time", time), *((f"v({node})", values) for node, values in traces.items()),
                         *((f"i({source})", values) for source, values in currents.items())):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds non-finite values")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has a garbled time scale")

    enabled = enable_time(time, traces["en"])
    if time[-1] - enabled < SHORTEST_RUN:
        raise MeasureError(f"the run ends {(time[-1] - enabled) * 1e9:.1f} ns after EN, "
                           f"shorter than {SHORTEST_RUN * 1e9:.0f} ns")

    notes = []
    settled, reason = settling_time(time, traces["xg"] - traces["xd"])
    if settled is None:
        start = time[-1] - enabled
        notes.append(f"t_start_us is the whole run after EN and only a lower bound, because {reason}")
    else:
        start = settled - enabled

    # energy drawn from EN to the settled envelope, the iref pin counted at the supply
    supply = supply_level(given_supply, time, traces["en"])
    drawn = currents["viref"] - currents["vdd"]
    keep = (time >= enabled) & (time <= enabled + start)
    energy = supply * float(np.sum(0.5 * (drawn[keep][1:] + drawn[keep][:-1]) * np.diff(time[keep])))
    if settled is None:
        notes.append("start_energy_pj is a lower bound, as t_start_us is")

    # frequency within 10 ppm of the run's own final value
    steady, reason = frequency_settling(time, traces["xg"] - traces["xd"])
    if steady is None:
        within = time[-1] - enabled
        notes.append(f"t_10ppm_us is the whole run after EN and only a lower bound, because {reason}")
    else:
        within = steady - enabled

    # resonator amplitude
    amplitudes = []
    for node in ("xg", "xd"):
        window_time, window = last_window(time, traces[node])
        swings = swings_about(window_time, window, time_average(window_time, window))
        if swings.size == 0:
            notes.append(f"v({node}) completes no cycle in the last 100 ns")
            amplitudes.append(0.0)
        else:
            amplitudes.append(0.5 * float(swings.mean()))

    # buffer output
    window_time, window = last_window(time, traces["lo"])
    middle = 0.5 * (window.max() + window.min())
    swings = swings_about(window_time, window, middle)
    if swings.size == 0:
        notes.append("v(lo) completes no cycle in the last 100 ns")
    half_range = 0.5 * (window.max() - window.min())
    cycles, starts = crossings(window_time, window - middle, HYSTERESIS * half_range)

    # lo levels, the lowest high and the highest low of any whole cycle
    if starts.size >= 2:
        lo_high = float(np.maximum.reduceat(window, starts)[:-1].min())
        lo_low = float(np.minimum.reduceat(window, starts)[:-1].max())
    else:
        lo_high = lo_low = middle

    # share of each period above half the supply
    half_supply = 0.5 * supply
    duty = duty_cycle(window_time, window, half_supply)
    if duty is None:
        duty = time_average(window_time, (window > half_supply).astype(float))
        notes.append(f"v(lo) completes no period about half the supply ({half_supply:.3f} V) in the last 100 ns, "
                     "so lo_duty_pct is the share of that time above it")

    lines = [f"t_start_us = {start * 1e6:.4f}",
             f"t_10ppm_us = {within * 1e6:.4f}",
             f"start_energy_pj = {energy * 1e12:.3f}",
             f"res_amp_v = {min(amplitudes):.4f}",
             f"out_pp_v = {float(swings.min()) if swings.size else 0.0:.4f}",
             f"lo_cycles = {cycles.size:d}",
             f"lo_high_v = {lo_high:.4f}",
             f"lo_low_v = {lo_low:.4f}",
             f"lo_duty_pct = {duty * 100:.2f}"]
    return lines + [f"note: {note}" for note in notes]


def main(argv):
    if len(argv) != 2:
        print("usage: oscmeas.py FILE", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        lines = measure(path, os.environ.get("SIGNOFF_VDD"))
    except MeasureError as error:
        print(f"oscmeas: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
