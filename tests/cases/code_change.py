"""Synthetic code_change bench waveforms: the code bit rises, the bias points step and recover, the frequency settles."""
import numpy as np

from synthetic import VDD, write_raw

EDGE = 100e-12


def exponential(step, tau):
    return lambda since: step * np.exp(-since / tau)


def piecewise(times, levels):
    return lambda since: np.interp(since, times, levels, right=levels[-1])


def none(since):
    return np.zeros_like(since)


def code_change(stop=5.5e-6, step=10e-12, change=2e-6, f_before=1948.07e6, f_after=1945.33e6, frequency=None,
                xg=(0.50, 0.50, none), xd=(0.55, 0.55, none), xg_amp=0.30, xd_amp=0.33, lo_pp=0.9,
                lo_stop=None, phase=0.4, code_fall=False, rise=1e-9, glitch=None, harmonic=0.0):
    """xg and xd are (before, final, deviation from final after the change), reached in a ramp of rise;
    frequency is the relative deviation from f_after after the change, by default a jump to f_after;
    glitch (delay, fraction) moves the crossings of one carrier period early by that fraction of a cycle;
    harmonic is a second harmonic on xd, at its steepest curvature where xd crosses its mean."""
    time = np.arange(0, stop + step / 2, step)
    edge = np.clip((time - change) / EDGE, 0, 1)
    code = VDD * (1 - edge if code_fall else edge)
    middle = change + EDGE / 2
    since = np.clip(time - middle, 0, None)
    later = time >= middle

    # bias points
    means = {}
    for node, (before, final, deviation) in (("xg", xg), ("xd", xd)):
        means[node] = before + (final + deviation(since) - before) * np.clip(since / rise, 0, 1)

    # phase, the integral of the frequency
    if frequency is None:
        frequency = exponential(f_before / f_after - 1, 1e-30)
    instant = np.where(later, f_after * (1 + frequency(since)), f_before)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (instant[1:] + instant[:-1]) * np.diff(time))))
    carrier = 2 * np.pi * cycles + phase
    if glitch is not None:
        delay, fraction = glitch
        moved = (time >= middle + delay) & (time < middle + delay + 1 / f_after)
        carrier = carrier + 2 * np.pi * fraction * moved

    # lo, a clipped copy held low while stopped
    lo = VDD / 2 + 0.5 * lo_pp * np.tanh(3 * np.sin(carrier - 1.0)) / np.tanh(3)
    if lo_stop is not None:
        begin, length = lo_stop
        lo = np.where((time >= middle + begin) & (time < middle + begin + length), VDD / 2 - 0.5 * lo_pp, lo)

    return {"time": time, "v(en)": VDD * np.clip((time - 10e-9) / EDGE, 0, 1),
            "v(xg)": means["xg"] + xg_amp * np.sin(carrier),
            "v(xd)": means["xd"] - xd_amp * np.sin(carrier) + harmonic * np.cos(2 * carrier),
            "v(lo)": lo, "v(c6)": code}
