#!/usr/bin/env python3
"""Block simulations, parameters and runs of the fbar_osc real-number model at one corner."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CODES = 128
AGREEMENT_CODES = (0, 64, 127)
SIGNAL_NETS = {"XG", "XD", "XGA", "XDA", "XGB", "XDB", "XDF"}
BIAS_NETS = {"VBP", "VCP", "RD", "VBN", "VBS", "VBB"}
BLOCK_PORTS = {
    "pierce_amp": ("XGA", "XDA"),
    "trim_bank": ("XGB", "XDB"),
    "lo_buffer": ("XDF",),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODEL_FIELDS = ("f_op", "f_run", "compression", "r_negative", "t_grow", "amplitude_resonator",
                "amplitude_xd", "lo_pp", "arm_current", "phase_noise_dbc")
MODEL_SOURCES = ("model/rf.sv", "model/fbar_osc.sv")
F_REF = 1.945e9
# swings of the large-signal drive at XD, as shares of the supply
SWING_SHARES = (0.15, 0.2, 0.25, 0.28, 0.31, 0.34, 0.37, 0.4, 0.44)
# largest change of y21 between the two halves of the drive's record
SWING_SETTLED = 5e-3
# largest share by which a swing at XD may miss its drive
SWING_DRIVE = 0.05
LANES = 41
LANE = re.compile(r"resonator +([-+]\d+) ppm  behaviour \d  code +\d+ +[-+]\d+\.\d+ ppm"
                  r"  reference +\d+ +[-+]\d+\.\d+ ppm  best +\d+ +[-+]\d+\.\d+ ppm"
                  r"(  miss)?(  wrong code)?")


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def value_of(fields, key, line):
    for field in fields:
        name, _, value = field.partition("=")
        if name.lower() == key and value:
            return spice_number(value)
    raise BenchError(f"no {key}= in {line!r}")


def read_wiring(path):
    """Estimated wire loads of the top level, placed into the model's network."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None

    resistors, capacitors, bias, blocks = {}, {}, [], {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if not fields[0].lower().startswith("x"):
            raise BenchError(f"unexpected element at the top level: {line!r}")
        model = fields[-2] if "=" in fields[-1] else fields[-1]
        if model in ("Rparasitic", "cparasitic"):
            nets = frozenset(fields[1:3])
            if model == "Rparasitic":
                if not nets <= SIGNAL_NETS:
                    raise BenchError(f"wire resistor off the signal path: {line!r}")
                resistors[nets] = value_of(fields[4:], "r", line)
            elif nets <= SIGNAL_NETS | {"VSS"}:
                capacitors[nets] = value_of(fields[4:], "c", line)
            elif len(nets & BIAS_NETS) == 1 and "VSS" in nets:
                bias.append(line)
            else:
                raise BenchError(f"wire capacitor the model does not place: {line!r}")
        else:
            blocks[model] = fields[1:-1]

    for block, ports in BLOCK_PORTS.items():
        if block not in blocks or tuple(blocks[block][:len(ports)]) != ports:
            raise BenchError(f"{block} is not on {' '.join(ports)} at the top level")

    def pair(table, first, second, name):
        try:
            values = (table[frozenset(first)], table[frozenset(second)])
        except KeyError:
            raise BenchError(f"top level lacks the {name}") from None
        if values[0] != values[1]:
            raise BenchError(f"the model takes one {name} for both sides, not {values}")
        return values[0]

    wiring = {
        "r_pad": pair(resistors, ("XG", "XGA"), ("XD", "XDA"), "pad wire resistance"),
        "r_bank": pair(resistors, ("XGA", "XGB"), ("XDA", "XDB"), "bank wire resistance"),
        "r_buffer": resistors.get(frozenset(("XDA", "XDF"))),
        "c_pad": pair(capacitors, ("XG", "VSS"), ("XD", "VSS"), "pad wire capacitance"),
        "c_bank": pair(capacitors, ("XGB", "VSS"), ("XDB", "VSS"), "bank wire capacitance"),
        "c_gd": capacitors.get(frozenset(("XGA", "XDA"))),
        "c_buffer": capacitors.get(frozenset(("XDF", "VSS"))),
    }
    missing = [name for name, value in wiring.items() if value is None]
    if missing:
        raise BenchError(f"top level lacks {', '.join(missing)}")
    if len(resistors) != 5 or len(capacitors) != 6:
        raise BenchError("top level has signal wiring the model does not place")
    return wiring, bias


def read_resonator(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".param":
            for field in fields[1:]:
                name, _, value = field.partition("=")
                values[name.lower()] = spice_number(value)
        elif fields and fields[0].lower() == "xpadg":
            if len(fields) < 5 or fields[3] != "cparasitic":
                raise BenchError(f"pad of unexpected form: {line!r}")
            given = next((field.partition("=")[2] for field in fields[4:]
                          if field.partition("=")[0].lower() == "c"), "")
            reference = re.fullmatch(r"\{(\w+)\}", given)
            if reference:
                if reference.group(1).lower() not in values:
                    raise BenchError(f"pad capacitance {given} names no .param above it: {line!r}")
                values["cpad"] = values[reference.group(1).lower()]
            else:
                values["cpad"] = value_of(fields[4:], "c", line)
    names = ("lx", "cx", "rs", "c0", "lwire", "rwire", "cpad")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def figures(text, names, deck):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{deck} printed {', '.join(bad)} as {found[bad[0]]}")
    return found


def bank_rows(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "bank":
            continue
        if len(fields) != 10:
            raise BenchError(f"model_bank: short row {line!r}")
        try:
            code = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"model_bank: garbled row {line!r}") from None
        if code in rows or not 0 <= code < CODES or not all(map(math.isfinite, values)):
            raise BenchError(f"model_bank: bad row {line!r}")
        rows[code] = values
    if len(rows) != CODES:
        raise BenchError(f"model_bank printed {len(rows)} of {CODES} codes")
    return rows


def model_rows(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "model":
            continue
        if len(fields) != 2 + len(MODEL_FIELDS):
            raise BenchError(f"model: short row {line!r}")
        try:
            values = [float(field) for field in fields[2:]]
            rows[int(fields[1])] = dict(zip(MODEL_FIELDS, values))
        except ValueError:
            raise BenchError(f"model: garbled row {line!r}") from None
    missing = [code for code in AGREEMENT_CODES if code not in rows]
    if missing:
        raise BenchError(f"model printed no row for code {missing[0]}")
    return rows


def agreement_ppm(model, transistors):
    """Worst frequency error of the model against the transistors over the common codes."""
    if not transistors or set(model) != set(transistors):
        raise BenchError("model and transistor codes differ")
    return max(abs(model[code] / transistors[code] - 1.0) * 1e6 for code in transistors)


def run(command, directory, label):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    log = Path(directory) / f"{label}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label} exited {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))]
    if errors:
        raise BenchError(f"{label}: {errors[0].strip()}")
    return result.stdout


def deck(name, directory, header, netlist):
    body = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    text = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    path = Path(directory) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return run(["ngspice", "-b", path.name], directory, name)


def spiceinit(directory):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    if len(lines) == 3:
        raise BenchError(f"no compiled models in {osdi}")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def rppd_noise_share(raw, total, netlist):
    """Share of a port's noise power made by the amplifier's rppd resistors."""
    sys.path.insert(0, str(ROOT / "tools"))
    import oscmeas

    names = rppd_instances(netlist)
    plot = oscmeas.read_raw(raw)
    vectors = {name.lower(): values for name, values in plot.items()}
    power = 0.0
    for name in names:
        key = f"onoise_n.xamp.{name.lower()}.nr1"
        if key not in vectors:
            raise BenchError(f"{raw} has no noise from rppd {name}")
        power += float(vectors[key][0]) ** 2
    return power / total


def rppd_instances(netlist):
    names, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "pierce_amp"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and "rppd" in fields:
            names.append(fields[0])
    if not names:
        raise BenchError("pierce_amp holds no rppd")
    return names


def fundamental(time, values, frequency):
    """Phasor X of x = Re(X exp(jwt)) over the whole periods that end at the last sample."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise BenchError("fundamental: time and values of unequal length or out of order")
    periods = math.floor((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise BenchError("fundamental: record shorter than one period")
    start = time[-1] - periods / frequency
    grid = np.append(start, time[time > start])
    wave = np.interp(grid, time, values)
    product = wave * np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * complex(np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2.0)) * frequency / periods


def large_signal(time, vg, vd, ig, id_, amp):
    """y11 and y21 of the amplifier under the drive: the port currents less the
    small-signal y12 and y22 parts, over the drive at XG."""
    y12 = complex(amp["y12_re"], amp["y12_im"])
    y22 = complex(amp["y22_re"], amp["y22_im"])
    phasors = [fundamental(time, wave, F_REF) for wave in (vg, vd, ig, id_)]
    if abs(phasors[0]) == 0.0:
        raise BenchError("model_swing: no drive at XG")
    return (abs(phasors[1]), (phasors[2] - y12 * phasors[1]) / phasors[0],
            (phasors[3] - y22 * phasors[1]) / phasors[0])


def swing_rows(plot, amp, drives):
    """Rows of the swing table, each checked against its drive at XD and settled over
    the two halves of its record."""
    vectors = {name.lower(): np.asarray(values) for name, values in plot.items()}
    if "time" not in vectors:
        raise BenchError("model_swing: no time in the record")
    time = vectors["time"]
    middle = 0.5 * (time[0] + time[-1])
    rows = []
    for copy, drive in enumerate(drives, 1):
        names = (f"v(xg{copy})", f"v(xd{copy})", f"i(v.xs{copy}.vg)", f"i(v.xs{copy}.vd)")
        missing = [name for name in names if name not in vectors]
        if missing:
            raise BenchError(f"model_swing: no {missing[0]} in the record")
        # port currents into the amplifier
        waves = (vectors[names[0]], vectors[names[1]], -vectors[names[2]], -vectors[names[3]])
        halves = []
        for part in (time <= middle, time >= middle):
            halves.append(large_signal(time[part], *(wave[part] for wave in waves), amp))
        change = abs(halves[1][2] - halves[0][2]) / abs(halves[1][2])
        if change > SWING_SETTLED:
            raise BenchError(f"model_swing: swing {copy} not settled, y21 moved {change:.2%} "
                             "between the halves of its record")
        if abs(halves[1][0] / drive - 1.0) > SWING_DRIVE:
            raise BenchError(f"model_swing: swing {copy} is {halves[1][0]:.4f} V at XD, "
                             f"driven at {drive:.4f} V")
        rows.append(halves[1])
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchError("model_swing: swings at XD do not rise copy by copy")
    return rows


def write_params(path, supply, kelvin, resonator, wiring, amp, noise, buffer, bank, swing):
    lines = [
        "f_ref 1.945e9",
        f"supply {supply!r}",
        f"kelvin {kelvin!r}",
        "resonator " + " ".join(repr(resonator[name]) for name in
                                ("lx", "cx", "rs", "c0", "lwire", "rwire", "cpad")),
        "wiring " + " ".join(repr(wiring[name]) for name in
                             ("r_pad", "r_bank", "r_buffer", "c_pad", "c_bank", "c_gd", "c_buffer")),
        "amp " + " ".join(repr(amp[f"y{entry}_{part}"]) for entry in ("11", "12", "21", "22")
                          for part in ("re", "im")),
        "amp_op " + " ".join(repr(amp[name]) for name in ("vxg", "vxd", "vbb")),
        f"amp_noise {noise[0]!r} {noise[1]!r}",
        f"buffer {buffer['buffer_re']!r} {buffer['buffer_im']!r} {buffer['buffer_gain']!r}",
    ]
    lines += [f"swing {xd!r} {y11.real!r} {y11.imag!r} {y21.real!r} {y21.imag!r}"
              for xd, y11, y21 in swing]
    lines += [f"bank {code} " + " ".join(repr(value) for value in bank[code]) for code in range(CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(directory, top, extra=()):
    sources = [str(ROOT / source) for source in MODEL_SOURCES + tuple(extra)]
    run(["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp"] + sources, directory, f"{top}_build")


def characterise(directory, header, netlist, supply, kelvin):
    """Block simulations at the corner, written as the model's parameter file."""
    wiring, bias = read_wiring(ROOT / "circuit/fbar_osc.spice")
    resonator = read_resonator(ROOT / "bench/resonator.inc")
    spiceinit(directory)

    # the kit scales its wire-load elements with the corner, pads included
    scale = figures(deck("model_wiring", directory, header, netlist),
                    ["cparasitic_scale", "rparasitic_scale"], "model_wiring")
    for name in wiring:
        wiring[name] *= scale["cparasitic_scale" if name.startswith("c_") else "rparasitic_scale"]
    resonator["cpad"] *= scale["cparasitic_scale"]

    (directory / "wiring.inc").write_text(
        "\n".join(line.replace("VSS", "0").lower() for line in bias) + "\n")

    # pierce_amp with its bias
    amp_names = ["vxg", "vxd", "vbb"] + [
        f"y{entry}_{part}" for entry in ("11", "12", "21", "22") for part in ("re", "im")]
    output = deck("model_amp", directory, header, netlist)
    amp = figures(output, amp_names + ["noise_xg", "noise_xd"], "model_amp")
    noise = (amp["noise_xg"], amp["noise_xd"])
    if min(noise) <= 0.0:
        raise BenchError("model_amp: a port is silent in .noise")
    shares = [rppd_noise_share(directory / f"noise_{port}.raw", total, netlist)
              for port, total in zip(("xg", "xd"), noise)]
    if min(shares) <= 0.0:
        raise BenchError("model_amp: the rppd resistors make no noise")

    # trim_bank and lo_buffer at the amplifier's operating point
    (directory / "operating_point.inc").write_text(
        f".param vxg={amp['vxg']!r} vxd={amp['vxd']!r}\n")
    bank = bank_rows(deck("model_bank", directory, header, netlist))
    buffer = figures(deck("model_buffer", directory, header, netlist),
                     ["buffer_re", "buffer_im", "buffer_gain"], "model_buffer")

    # the amplifier's large-signal admittance at swings on XD in shares of the supply
    drives = [share * supply for share in SWING_SHARES]
    (directory / "swing.inc").write_text(".param " + " ".join(
        f"swing{copy}={drive!r}" for copy, drive in enumerate(drives, 1)) + "\n")
    deck("model_swing", directory, header, netlist)
    sys.path.insert(0, str(ROOT / "tools"))
    import oscmeas
    try:
        plot = oscmeas.read_raw(directory / "model_swing.raw")
    except oscmeas.MeasureError as error:
        raise BenchError(f"model_swing: {error}") from None
    swing = swing_rows(plot, amp, drives)
    write_params(directory / "model.params", supply, kelvin, resonator, wiring, amp, noise,
                 buffer, bank, swing)
    return shares


def missed_lanes(output, misses, wrong_codes):
    """Resonators of the lanes that trimmed outside the limit or off the trim rule's code."""
    lanes = {}
    for line in output.splitlines():
        if not line.startswith("resonator "):
            continue
        match = LANE.fullmatch(line.rstrip())
        if not match:
            raise BenchError(f"sar_bench: garbled lane {line!r}")
        resonator = int(match.group(1))
        if resonator in lanes:
            raise BenchError(f"sar_bench: resonator {resonator:+d} ppm reported twice")
        lanes[resonator] = (match.group(2) is not None, match.group(3) is not None)
    if len(lanes) < LANES:
        raise BenchError(f"sar_bench reported {len(lanes)} resonators, not {LANES} or more")
    if sum(miss for miss, _ in lanes.values()) != misses:
        raise BenchError(f"sar_bench: lanes marked miss disagree with misses = {misses}")
    if sum(wrong for _, wrong in lanes.values()) != wrong_codes:
        raise BenchError("sar_bench: lanes marked wrong code disagree with "
                         f"wrong_codes = {wrong_codes}")
    return sorted(resonator for resonator, flags in lanes.items() if any(flags))


def lanes_line(name, resonators):
    """A list in a form that is not a figure, since every 'name = number' line is one."""
    return f"{name}: " + (" ".join(f"{resonator:+d}" for resonator in resonators) or "none")


def trim_run(directory, supply):
    """The controller trimming the model over the resonator spread."""
    compile_model(directory, "sar_bench", ("rtl/trim_sar.sv", "bench/sar_bench.sv"))
    output = run(["vvp", "-n", "sar_bench.vvp", f"+vdd={supply!r}"], directory, "sar_bench")
    result = figures(output, ["failures", "misses", "wrong_codes", "trim_error_ppm"], "sar_bench")
    missed = missed_lanes(output, int(result["misses"]), int(result["wrong_codes"]))
    return result, missed, output


def main(mode):
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})") from None

    shares = characterise(directory, header, netlist, supply, kelvin)

    if mode == "sar":
        result, missed, output = trim_run(directory, supply)
        for line in output.splitlines():
            if line.startswith(("check failed", "resonator ")):
                print(line)
        print(f"failures = {int(result['failures'])}")
        print(f"misses = {int(result['misses'])}")
        print(f"wrong_codes = {int(result['wrong_codes'])}")
        print(lanes_line("missed_lanes", missed))
        return

    # whole macro on transistors
    (directory / "macro.inc").write_text(
        "".join(f".include {ROOT / name}\n" for name in
                ("circuit/fbar_osc.spice", "bench/resonator.inc", "bench/drive.inc")))
    macro = figures(deck("model_macro", directory, header, netlist),
                    [f"f_code{code}" for code in AGREEMENT_CODES], "model_macro")
    transistors = {code: macro[f"f_code{code}"] for code in AGREEMENT_CODES}

    # the model, then the trim on its running frequency
    compile_model(directory, "model_tb", ("bench/model_tb.sv",))
    rows = model_rows(run(["vvp", "-n", "model_tb.vvp", f"+vdd={supply!r}"], directory, "model_tb"))
    model = {code: rows[code]["f_op"] for code in AGREEMENT_CODES}
    trim, missed, _ = trim_run(directory, supply)

    print(f"agree_ppm = {agreement_ppm(model, transistors):.4f}")
    print(f"trim_error_ppm = {trim['trim_error_ppm']:.3f}")
    print(lanes_line("trim_missed_lanes", missed))
    print(f"phase_noise_dbc = {max(rows[code]['phase_noise_dbc'] for code in AGREEMENT_CODES):.2f}")
    print(f"trim_misses = {int(trim['misses'])}")
    print(f"trim_check_failures = {int(trim['failures'])}")
    print(f"trim_wrong_codes = {int(trim['wrong_codes'])}")
    for code in AGREEMENT_CODES:
        row = rows[code]
        print(f"f_op_code{code}_mhz = {row['f_op'] / 1e6:.6f}")
        print(f"f_run_code{code}_mhz = {row['f_run'] / 1e6:.6f}")
        print(f"transistors_code{code}_mhz = {transistors[code] / 1e6:.6f}")
    print(f"running_range_ppm = {(rows[0]['f_run'] / rows[127]['f_run'] - 1) * 1e6:.1f}")
    print(f"resonator_amplitude_v = {min(rows[code]['amplitude_resonator'] for code in AGREEMENT_CODES):.4f}")
    print(f"lo_pp_v = {min(rows[code]['lo_pp'] for code in AGREEMENT_CODES):.4f}")
    print(f"rppd_noise_xg_pct = {shares[0] * 100:.2f}")
    print(f"rppd_noise_xd_pct = {shares[1] * 100:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "sar"):
        print("usage: model_bench.py model|sar", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
