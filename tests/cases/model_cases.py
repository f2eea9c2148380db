"""Parameter files for the real-number model with answers known in closed form."""
import math

F_REF = 1.945e9
LX, CX, RS, C0 = 187e-9, 37e-15, 1.87, 0.7e-12
# swing at XD where the large-signal transconductance falls to zero
SWING_ZERO = 0.5


def admittance(conductance, capacitance):
    """(re, im) of g + jwc at the characterisation frequency"""
    return conductance, 2 * math.pi * F_REF * capacitance


def write_params(path, c1=0.55e-12, c2=0.50e-12, gm=0.0, buffer_c=1e-15, skip=(), twice=(),
                 short=(), swings=(0.125, 0.25, 0.375, 0.5)):
    """Lossless bench network with pure capacitances: no wires, no pads, the amplifier an
    ideal transconductance from XG to XD that falls linearly to zero at SWING_ZERO on XD.
    buffer_c sits on XD beside c2."""
    amp = [*admittance(0.0, c1 / 2), 0.0, 0.0, gm, 0.0, *admittance(0.0, c2 / 2 - buffer_c)]
    lines = {
        "f_ref": [F_REF],
        "supply": [1.2],
        "kelvin": [298.15],
        "resonator": [LX, CX, RS, C0, 0.0, 0.0, 0.0],
        "wiring": [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        "amp": amp,
        "amp_op": [0.5, 0.5, 0.7],
        "amp_noise": [1e-24, 1e-22],
        "buffer": [*admittance(0.0, buffer_c), 0.6],
    }
    text = []
    for key, values in lines.items():
        if key in skip:
            continue
        if key in short:
            values = values[:-1]
        for _ in range(2 if key in twice else 1):
            text.append(key + " " + " ".join(repr(value) for value in values))
    for row, swing in enumerate(swings):
        values = [swing, amp[0], amp[1], gm * (1 - swing / SWING_ZERO), 0.0]
        if "swing" in short and row == 0:
            values = values[:-1]
        text.append("swing " + " ".join(repr(value) for value in values))
    bank = [*admittance(0.0, c1 / 2), 0.0, 0.0, 0.0, 0.0, *admittance(0.0, c2 / 2)]
    for code in range(128):
        if "bank" in skip and code == 77:
            continue
        text.append(f"bank {code} " + " ".join(repr(value) for value in bank))
    path.write_text("\n".join(text) + "\n")
    return path


def pulled_frequency(c1, c2):
    """series resonance pulled by C0 in parallel with the series pair"""
    cs = c1 * c2 / (c1 + c2)
    return 1 / (2 * math.pi * math.sqrt(LX * CX)) * math.sqrt(1 + CX / (C0 + cs))


def running_point(c1, c2, gm):
    """(f, k) at which k gm makes -Re Zc equal to Rs: the series pair carries
    -k gm / (w^2 c1 c2) in series, and C0 lies across it"""
    f, k = pulled_frequency(c1, c2), 0.5
    for _ in range(100):
        residual = _residual(f, k, c1, c2, gm)
        step_f, step_k = 1.0, 1e-6
        jacobian = [[(a - b) / step_f for a, b in zip(_residual(f + step_f, k, c1, c2, gm), residual)],
                    [(a - b) / step_k for a, b in zip(_residual(f, k + step_k, c1, c2, gm), residual)]]
        (a, c), (b, d) = jacobian
        det = a * d - b * c
        df = (residual[0] * d - b * residual[1]) / det
        dk = (a * residual[1] - residual[0] * c) / det
        f = f - df
        k = k / 2 if k - dk <= 0 else (k + 1) / 2 if k - dk > 1 else k - dk
        if abs(df) < 1e-4 and abs(dk) < 1e-12:
            return f, k
    raise RuntimeError("no running point")


def _residual(f, k, c1, c2, gm):
    w = 2 * math.pi * f
    series = complex(-k * gm / (w * w * c1 * c2), -1 / (w * c1 * c2 / (c1 + c2)))
    static = complex(0, -1 / (w * C0))
    zc = series * static / (series + static)
    return zc.real + RS, zc.imag + w * LX - 1 / (w * CX)
