"""Synthetic osc bench waveforms, written in ngspice's binary raw format."""
import numpy as np

VDD = 1.2
EDGE = 100e-12


def write_raw(path, columns, title="synthetic oscillator"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode("ascii"))
        stream.write(np.ascontiguousarray(data).tobytes())
    return path


def enable_half(en_time):
    return en_time + EDGE / 2


def exponential(tau, begin):
    return lambda time: np.where(time > begin, 1 - np.exp(-np.clip(time - begin, 0, None) / tau), 0.0)


def logistic(centre, scale):
    return lambda time: 1 / (1 + np.exp(-(time - centre) / scale))


def squegging(depth, period, begin):
    return lambda time: np.where(time > begin, 1 + depth * np.sin(2 * np.pi * (time - begin) / period), 0.0)


def piecewise(times, levels):
    return lambda time: np.interp(time, times, levels, left=0.0)


def pulled(offset, tau, begin):
    """Integral of a fractional frequency offset that decays from offset with time constant tau."""
    return lambda time: offset * tau * -np.expm1(-np.clip(time - begin, 0, None) / tau)


def ramp(slope, begin):
    """Integral of a fractional frequency offset that grows by slope per second after begin."""
    return lambda time: 0.5 * slope * np.clip(time - begin, 0, None) ** 2


def square(carrier_phase, duty, sharpness=2.0):
    """Square-ish wave between -1 and 1 with straight edges, above zero for the share duty of each period."""
    position = np.mod(carrier_phase / (2 * np.pi), 1.0)
    triangle = 1 - 4 * np.abs(position - 0.5)
    return np.clip(sharpness * (triangle - (1 - 2 * duty)), -1, 1)


def oscillator(envelope, stop=3e-6, step=0.1e-9, carrier=250e6, en_time=10e-9, xg_amp=0.25, xd_amp=0.35,
               lo_pp=0.9, lo_ripple=0.0, phase=0.3, lo_duty=None, en_level=VDD, detune=None,
               supply_ma=1.5, iref_ua=20.0, lo_middle=VDD / 2):
    """XG and XD swing in antiphase about drifting bias points, and LO is a clipped copy about VDD/2.

    detune, if given, returns the time integral of the carrier's fractional frequency offset."""
    time = np.arange(0, stop + step / 2, step)
    en = en_level * np.clip((time - en_time) / EDGE, 0, 1)
    shape = envelope(time)
    drift = 0.0 if detune is None else detune(time)
    carrier_phase = 2 * np.pi * carrier * (time + drift) + phase

    # bias points settle after enable
    settle = np.where(time > en_time, 1 - np.exp(-np.clip(time - en_time, 0, None) / 80e-9), 0.0)
    xg = 0.45 + 0.10 * settle + xg_amp * shape * np.sin(carrier_phase)
    xd = 0.50 + 0.15 * settle - xd_amp * shape * np.sin(carrier_phase)

    # lo swing slowly modulated by lo_ripple
    swing = lo_pp * (1 + lo_ripple * np.sin(2 * np.pi * time / 80e-9))
    if lo_duty is None:
        wave = np.tanh(3 * np.sin(carrier_phase - 1.0)) / np.tanh(3)
    else:
        wave = square(carrier_phase - 1.0, lo_duty)
    lo = lo_middle + 0.5 * swing * shape * wave

    # supply and iref pin currents, on from the enable edge; ngspice counts current into a source
    on = np.clip((time - en_time) / EDGE, 0, 1)
    return {"time": time, "v(en)": en, "v(xg)": xg, "v(xd)": xd, "v(lo)": lo,
            "i(vdd)": -supply_ma * 1e-3 * on, "i(viref)": iref_ua * 1e-6 * on}
