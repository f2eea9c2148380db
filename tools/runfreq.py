#!/usr/bin/env python3
"""Running frequency of the oscillator from two transients at steps h and h/2, with the
trapezoidal method's error extrapolated out."""
import os
import sys

import numpy as np

from oscmeas import MeasureError, read_raw, trace

WINDOW = 50e-9
AGREEMENT_PPM = 0.5
CARRIER_RANGE = (0.5e9, 5e9)
SMALLEST_SWING = 1e-3


def edges(time, values, rising):
    """Interpolated crossings of zero in one direction."""
    if rising:
        found = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        found = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    fraction = -values[found] / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def span_frequency(times):
    if times.size < 3:
        raise MeasureError("fewer than three crossings in a window")
    return (times.size - 1) / (times[-1] - times[0])


def frequency_between(rising, falling, start, stop):
    """Mean of the rising-edge and falling-edge figures, so that a slowly moving offset
    of the difference cancels to first order."""
    ups = rising[(rising >= start) & (rising < stop)]
    downs = falling[(falling >= start) & (falling < stop)]
    return 0.5 * (span_frequency(ups) + span_frequency(downs))


def settled_frequency(time, difference):
    """Frequency over the last two 50 ns windows, and the start of the first window after
    which every two consecutive windows agree within 0.5 ppm."""
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    swing = difference.max() - difference.min()
    if not swing > SMALLEST_SWING:
        raise MeasureError(f"no oscillation (swing {swing:.3g} V)")
    centred = difference - np.mean(difference[time >= time[-1] - WINDOW])
    rising = edges(time, centred, True)
    falling = edges(time, centred, False)

    count = int((time[-1] - time[0]) // WINDOW)
    if count < 2:
        raise MeasureError(f"run of {(time[-1] - time[0]) * 1e9:.0f} ns holds fewer than two windows")
    starts = time[0] + WINDOW * np.arange(count)
    windows = np.array([frequency_between(rising, falling, start, start + WINDOW) for start in starts])
    if not CARRIER_RANGE[0] < windows[-1] < CARRIER_RANGE[1]:
        raise MeasureError(f"last window at {windows[-1] / 1e9:.4g} GHz, outside the carrier range")

    apart = np.abs(np.diff(windows)) / windows[1:] * 1e6
    first = count - 1
    while first > 0 and apart[first - 1] < AGREEMENT_PPM:
        first -= 1
    if first == count - 1:
        raise MeasureError(f"the last two windows differ by {apart[-1]:.2f} ppm, not settled")
    frequency = frequency_between(rising, falling, starts[-2], starts[-1] + WINDOW)
    return frequency, starts[first], windows


def extrapolated(step_long, frequency_long, step_short, frequency_short):
    """Richardson on an error that grows as the square of the step."""
    if not step_long > step_short > 0:
        raise MeasureError("steps must be given longest first and be positive")
    ratio = (step_long / step_short) ** 2
    return (ratio * frequency_short - frequency_long) / (ratio - 1.0)


def measure(runs):
    figures, results = [], []
    for path, step in runs:
        plot = read_raw(path)
        time = trace(plot, "time", path)
        difference = trace(plot, "xg", path) - trace(plot, "xd", path)
        frequency, settled, windows = settled_frequency(time, difference)
        results.append((step, frequency))
        label = f"{step * 1e12:g}".replace(".", "p")
        figures += [f"f_{label}ps_mhz = {frequency / 1e6:.6f}",
                    f"settled_{label}ps_us = {settled * 1e6:.3f}",
                    f"steps_{label}ps = {time.size - 1}",
                    f"window_spread_{label}ps_ppm = {np.ptp(windows[-4:]) / frequency * 1e6:.3f}"]
    results.sort(reverse=True)
    (step_long, frequency_long), (step_short, frequency_short) = results
    running = extrapolated(step_long, frequency_long, step_short, frequency_short)
    figures += [f"f_running_mhz = {running / 1e6:.6f}",
                f"trap_offset_ppm = {(frequency_short / running - 1) * 1e6:.2f}"]
    return figures


def main(argv):
    if len(argv) != 5:
        print("usage: runfreq.py RAW STEP RAW STEP", file=sys.stderr)
        return 2
    runs = []
    try:
        for path, step in zip(argv[1::2], argv[2::2]):
            if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
                path = os.path.join(os.environ["SIGNOFF_DIR"], path)
            try:
                runs.append((path, float(step)))
            except ValueError:
                raise MeasureError(f"step '{step}' is not a number in seconds") from None
        if runs[0][1] == runs[1][1]:
            raise MeasureError("the two runs have the same step")
        print("\n".join(measure(runs)))
    except MeasureError as error:
        print(f"runfreq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
