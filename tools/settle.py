#!/usr/bin/env python3
"""Settling of the bias points and the frequency after a code change, from the code_change bench's raw file."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oscmeas import CARRIER_RANGE, HYSTERESIS, MeasureError, crossings, moving_mean, read_raw, trace

CODE_NODE = "c6"
NODES = ("xg", "xd", "lo", CODE_NODE)
WAIT = 256 * 20e-9
FINAL = 500e-9
BEFORE = 500e-9
WINDOW_CYCLES = 64
MEAN_BAND = 5e-3
FREQUENCY_BAND = 1e-6
SMALLEST_CODE_SWING = 0.1
SMALLEST_SWING = 1e-3
STEADY = 0.2

# twice the whole trim range, so no change of frequency can move a cycle this far
DISPLACED = 5e-3

# fitted stretch of each recovery, from half its largest error down to its band
FIT_TOP = 0.5
FIT_BOTTOM = 1.0
FIT_POINTS = 5


def area_until(time, values, points):
    """Integral of the piecewise-linear trace from its start to each point, exact between samples."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    slope = np.divide(values[index + 1] - values[index], step, out=np.zeros_like(step), where=step > 0)
    into = points - time[index]
    return area[index] + values[index] * into + 0.5 * slope * into ** 2


def refined_crossings(time, values, hysteresis):
    """Rising crossings from a cubic through the two samples either side, started from the linear estimate."""
    linear, after = crossings(time, values, hysteresis)
    if linear.size == 0:
        return linear
    index = np.clip(after - 1, 1, time.size - 3)[:, None] + np.arange(-1, 3)
    origin, scale = time[index[:, 1]], time[index[:, 2]] - time[index[:, 1]]
    into = (time[index] - origin[:, None]) / scale[:, None]
    coefficients = np.linalg.solve(np.stack([into ** 3, into ** 2, into, np.ones_like(into)], axis=2),
                                   values[index][..., None])[..., 0]
    position = (linear - origin) / scale
    for _ in range(4):
        value = ((coefficients[:, 0] * position + coefficients[:, 1]) * position + coefficients[:, 2]) * position
        slope = (3 * coefficients[:, 0] * position + 2 * coefficients[:, 1]) * position + coefficients[:, 2]
        position = position - (value + coefficients[:, 3]) / slope

    # keep the linear estimate where the cubic leaves the interval
    cubic = origin + position * scale
    inside = np.isfinite(cubic) & (position >= 0) & (position <= 1)
    return np.where(inside, cubic, linear)


def change_time(time, code):
    before, after = float(code[0]), float(code[-1])
    if abs(after - before) < SMALLEST_CODE_SWING:
        raise MeasureError(f"v({CODE_NODE}) does not change (from {before:.3f} to {after:.3f} V)")
    threshold = 0.5 * (before + after)
    side = np.sign(code - threshold)
    index = np.flatnonzero(side != side[0])[0] - 1
    fraction = (threshold - code[index]) / (code[index + 1] - code[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def carrier_cycles(time, drain):
    """Interpolated rising crossings of XD about its mean over one carrier period."""
    tail = time >= time[-1] - FINAL
    offset = drain[tail] - drain[tail].mean()
    rough = 0.5 * (offset.max() - offset.min())
    if rough < SMALLEST_SWING:
        raise MeasureError(f"v(xd) swings only {rough * 1e3:.3f} mV over the last {FINAL * 1e9:.0f} ns")
    times, _ = crossings(time[tail], offset, HYSTERESIS * rough)
    if times.size < 3:
        raise MeasureError(f"v(xd) completes fewer than two cycles over the last {FINAL * 1e9:.0f} ns")
    period = float(np.median(np.diff(times)))
    low, high = CARRIER_RANGE
    if not 1 / high <= period <= 1 / low:
        raise MeasureError(f"v(xd) swings outside {low / 1e6:g} MHz to {high / 1e9:g} GHz at the end of the run")

    # linear crossings beat against the 5 ps time step by 0.5 ppm over 64 cycles, cubic ones by 0.01 ppm.
    # the moving mean is held within half a period of either end, which moves the crossings there
    offset = drain - moving_mean(time, drain, period)
    times = refined_crossings(time, offset, HYSTERESIS * rough)
    times = times[(times > time[0] + period) & (times < time[-1] - period)]
    return times, period


def span_frequency(times, begin, end):
    inside = times[(times >= begin) & (times <= end)]
    if inside.size < 3:
        raise MeasureError(f"v(xd) completes fewer than two cycles from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settle_time(stamps, values, final, band, change, what):
    """Change to the last point outside the band, interpolated to the band's edge."""
    error = values - final
    bad = np.abs(error) > band
    if not bad.any():
        return stamps[0] - change
    last = np.flatnonzero(bad)[-1]
    if last == bad.size - 1:
        raise MeasureError(f"the run ends before {what} settles")
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return stamps[last] + fraction * (stamps[last + 1] - stamps[last]) - change


def check_steady(values, final, band, what):
    """The tail must stay well inside the band, or the final value is still moving and every figure is off."""
    spread = float(np.abs(values - final).max())
    if spread > STEADY * band:
        raise MeasureError(f"{what} still moves by {spread / band:.2f} of its band over the last "
                           f"{FINAL * 1e9:.0f} ns, more than {STEADY:g}")


def peak_error(values, final):
    error = values - final
    return float(error[np.argmax(np.abs(error))])


def overshoot(values, final, first):
    """Largest error of the sign opposite to the first error, zero if there is none."""
    opposite = -np.sign(first) * (values - final)
    return float(-np.sign(first) * max(opposite.max(), 0.0))


def time_constant(stamps, values, final, band, change):
    """Exponential fitted to the recovery from FIT_TOP of its largest error down to its band, as its
    time constant and its value extrapolated back to the change."""
    error = values - final
    size = np.abs(error)
    top, bottom = FIT_TOP * size.max(), FIT_BOTTOM * band
    if top <= bottom:
        return None, None, "its largest error is within the fitted band"
    begin = np.flatnonzero(size >= top)[-1] + 1
    below = np.flatnonzero(size[begin:] <= bottom)
    end = begin + below[0] if below.size else size.size
    if end - begin < FIT_POINTS:
        return None, None, f"only {end - begin} points lie in the fitted stretch"
    if np.any(np.sign(error[begin:end]) != np.sign(error[begin])):
        return None, None, "the error changes sign in the fitted stretch"
    slope, intercept = np.polyfit(stamps[begin:end] - change, np.log(size[begin:end]), 1)
    if slope >= 0:
        return None, None, "the error does not fall in the fitted stretch"
    return -1 / slope, np.sign(error[begin]) * np.exp(intercept), None


def lo_cycles_lost(time, lo, frequency, begin, end):
    """LO cycles against the final frequency, counted from rising crossings with their fractions."""
    tail = time >= time[-1] - FINAL
    middle = 0.5 * (lo[tail].max() + lo[tail].min())
    half = 0.5 * (lo[tail].max() - lo[tail].min())
    if half < SMALLEST_SWING:
        raise MeasureError(f"v(lo) swings only {2 * half * 1e3:.3f} mV over the last {FINAL * 1e9:.0f} ns")
    times, _ = crossings(time, lo - middle, HYSTERESIS * half)
    if times.size < 2 or times[0] > begin or times[-1] < end:
        raise MeasureError("v(lo) does not run through the settle")
    phase = np.interp([begin, end], times, np.arange(times.size))
    return frequency * (end - begin) - (phase[1] - phase[0])


def recovery(name, stamps, values, final, band, scale, change, everything, regular):
    """Largest error, fitted time constant and step, overshoot against the fitted step, and settle."""
    settled = settle_time(stamps[everything], values[everything], final, band, change, name)
    tau, step, reason = time_constant(stamps[regular], values[regular], final, band, change)
    figures = {"step": f"{peak_error(values[everything], final) * scale:.4g}"}
    if tau is not None:
        figures["tau"] = f"{tau * 1e9:.1f}"
        figures["fit_step"] = f"{step * scale:.4g}"
        figures["overshoot"] = f"{overshoot(values[regular], final, step) * scale:.4g}"
    return settled, figures, reason


def measure(path):
    plot = read_raw(path)
    if "time" not in plot:
        raise MeasureError(f"{path} holds no transient (no time scale)")
    time = np.asarray(plot["time"], dtype=float)
    traces = {node: trace(plot, node, path) for node in NODES}
    for name, values in (("time", time), *((f"v({node})", values) for node, values in traces.items())):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds non-finite values")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has a garbled time scale")

    change = change_time(time, traces[CODE_NODE])
    if change - BEFORE < time[0] or change > time[-1] - FINAL - BEFORE:
        raise MeasureError(f"the code changes at {change * 1e9:.1f} ns, which leaves less than "
                           f"{BEFORE * 1e9:.0f} ns before it or {(FINAL + BEFORE) * 1e9:.0f} ns after it")
    notes = []

    # cycles of the carrier, and the switching stretch of displaced ones
    times, _ = carrier_cycles(time, traces["xd"])
    before = span_frequency(times, change - BEFORE, change)
    final = span_frequency(times, time[-1] - FINAL, time[-1])
    begins, ends = times[:-1], times[1:]
    middles = 0.5 * (begins + ends)
    after = begins >= change
    displaced = after & (np.abs((ends - begins) * final - 1) > DISPLACED)
    switched = float(ends[displaced][-1]) if displaced.any() else change
    regular = begins >= switched
    if regular.sum() < 2 * WINDOW_CYCLES:
        raise MeasureError("v(xd) completes too few regular cycles after the code change")
    lines = [f"t_change_us = {change * 1e6:.5f}",
             f"t_switch_ns = {(switched - change) * 1e9:.2f}",
             f"displaced_cycles = {int(displaced.sum())}"]

    # cycle means of the bias points
    settles = []
    for node in ("xg", "xd"):
        trace_values = traces[node]
        cycle_mean = (area_until(time, trace_values, ends) - area_until(time, trace_values, begins)) / (ends - begins)
        tail = begins >= time[-1] - FINAL
        lead = (begins >= change - BEFORE) & (ends <= change)
        if not lead.any() or not tail.any():
            raise MeasureError("v(xd) completes no cycle before the change or at the end of the run")
        level = float(np.average(cycle_mean[tail], weights=(ends - begins)[tail]))
        start = float(np.average(cycle_mean[lead], weights=(ends - begins)[lead]))
        check_steady(cycle_mean[tail], level, MEAN_BAND, f"the cycle mean of v({node})")
        settled, figures, reason = recovery(f"the cycle mean of v({node})", middles, cycle_mean, level,
                                            MEAN_BAND, 1.0, change, after, regular)
        settles.append(settled)
        lines += [f"{node}_before_v = {start:.4f}",
                  f"{node}_final_v = {level:.4f}",
                  f"{node}_step_v = {figures['step']}",
                  f"t_{node}_settle_ns = {settled * 1e9:.1f}"]
        if reason:
            notes.append(f"tau_{node}_ns, {node}_fit_step_v and {node}_overshoot_v are not given, because {reason}")
        else:
            lines += [f"tau_{node}_ns = {figures['tau']}",
                      f"{node}_fit_step_v = {figures['fit_step']}",
                      f"{node}_overshoot_v = {figures['overshoot']}"]

    # frequency over windows of whole regular cycles
    first = np.flatnonzero(times >= switched)[0]
    starts, stops = times[first:-WINDOW_CYCLES], times[first + WINDOW_CYCLES:]
    relative = WINDOW_CYCLES / (stops - starts) / final - 1
    centres = 0.5 * (starts + stops)
    check_steady(relative[starts >= time[-1] - FINAL], 0.0, FREQUENCY_BAND, "the frequency")
    everything = np.ones(relative.size, dtype=bool)
    settled, figures, reason = recovery("the frequency", centres, relative, 0.0, FREQUENCY_BAND, 1e6, change,
                                        everything, everything)
    settles.append(settled)
    lines += [f"f_before_mhz = {before / 1e6:.5f}",
              f"f_after_mhz = {final / 1e6:.5f}",
              f"f_step_ppm = {(final / before - 1) * 1e6:.2f}",
              f"f_error_max_ppm = {figures['step']}",
              f"t_freq_settle_ns = {settled * 1e9:.1f}"]
    if reason:
        notes.append(f"tau_freq_ns, f_fit_step_ppm and f_overshoot_ppm are not given, because {reason}")
    else:
        lines += [f"tau_freq_ns = {figures['tau']}",
                  f"f_fit_step_ppm = {figures['fit_step']}",
                  f"f_overshoot_ppm = {figures['overshoot']}"]

    # count through the settle and the wait
    lost = lo_cycles_lost(time, traces["lo"], final, change, change + settled)
    longest = max(settles)
    lines += [f"lo_missing_cycles = {lost:.3f}",
              f"t_settle_ns = {longest * 1e9:.1f}",
              f"wait_margin_ns = {(WAIT - longest) * 1e9:.1f}"]
    return lines + [f"note: {note}" for note in notes]


def main(argv):
    if len(argv) != 2:
        print("usage: settle.py FILE", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        lines = measure(path)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
