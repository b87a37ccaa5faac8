import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The leaf cells come from the netlist that signoff gives; the top that wires them is the project's.
TOP = ROOT / "cells" / "stringtrim_ldo.spice"

# TAP TABLE
TARGET = 1.2
DEFAULT_CODE = 8
CODES = range(16)
LOWEST_ERROR_PCT = -3.0
STEP_PCT = 0.4

# TRIM CONDITIONS
TRIM_TEMP = 27.0
TRIM_VIN = 1.8
TRIM_LOAD = 100e-6
SAME_DRAW_TOLERANCE = 0.1e-3

# BENCH
VREF = 0.6
PIN_EDGE = 10e-9
LOAD_EDGE = 100e-9
VIN_RAMP = 5e-6
ENABLE_TIME = 1e-6
TIME_STEP = 100e-9

# SETTLING, EACH FROM THE START OF ITS STEP
WAKE_SETTLE = 40e-6
LINE_SETTLE = 20e-6
RELEASE_SETTLE = 15e-6
LIGHT_SETTLE = 25e-6
WINDOW = 5e-6

# TRIMMED SEQUENCE (VIN, load, settling time, checked)
# A point is only ever reached with VIN rising, because a falling VIN at 10 uA lifts the output and only the
# light load pulls it back. The release to 10 uA passes through 100 uA for the same reason.
SEQUENCE = (
    (1.5, 1e-3, WAKE_SETTLE, True),
    (1.8, 1e-3, LINE_SETTLE, True),
    (1.9, 1e-3, LINE_SETTLE, True),
    (1.5, 100e-6, RELEASE_SETTLE, False),
    (1.5, 10e-6, LIGHT_SETTLE, True),
    (1.8, 10e-6, LINE_SETTLE, True),
    (1.9, 10e-6, LINE_SETTLE, True),
)

# STANDALONE CORNERS (temperature, supply, passives)
CORNERS = {"tt": (27.0, 1.8, "nom"), "ss": (-20.0, 1.5, "high"), "ff": (85.0, 1.9, "low")}

MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)$")
MEASURE_HEAD = re.compile(r"^(\w+)\s*=")
ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)")
SIMULATOR_ERROR = re.compile(r"^error\b|failed!|timestep too small|aborted|no such vector|cannot recover",
                             re.IGNORECASE)


class SimulationError(Exception):
    pass


def gain(code):
    return 1 + (LOWEST_ERROR_PCT + STEP_PCT * code) / 100


def predicted(vout_default, code):
    return vout_default * gain(code) / gain(DEFAULT_CODE)


def pick_code(vout_default):
    """Code whose predicted output is nearest the target, and whether the error lies past the span."""
    if not (math.isfinite(vout_default) and vout_default > 0):
        raise ValueError(f"untrimmed output {vout_default} V can't be trimmed")
    code = min(CODES, key=lambda k: abs(predicted(vout_default, k) - TARGET))
    ideal = ((TARGET * gain(DEFAULT_CODE) / vout_default - 1) * 100 - LOWEST_ERROR_PCT) / STEP_PCT
    clamped = not CODES[0] - 0.5 <= ideal <= CODES[-1] + 0.5
    return code, clamped


def worst_error_pct(values):
    if not values:
        raise ValueError("no output to judge")
    return max(abs(value / TARGET - 1) * 100 for value in values)


def read_measures(text, windows):
    """Values of the named measures in an ngspice log, each checked against its window."""
    errors = [line.strip() for line in text.splitlines() if SIMULATOR_ERROR.search(line.strip())]
    if errors:
        raise SimulationError("ngspice reported: " + " | ".join(errors[:5]))
    values = {}
    for line in text.splitlines():
        line = line.strip()
        head = MEASURE_HEAD.match(line)
        if not head or head[1] not in windows:
            continue
        name = head[1]
        try:
            value, start, stop = (float(field) for field in MEASURE.match(line).groups()[1:])
        except (AttributeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} is garbled: {line!r}")
        expected_start, expected_stop = windows[name]
        # ngspice reports the time point that closes the window, which may lie just past it.
        if not (abs(start - expected_start) <= TIME_STEP and abs(stop - expected_stop) <= TIME_STEP < stop - start):
            raise SimulationError(f"measure {name} ran from {start} to {stop} s, "
                                  f"not from {expected_start} to {expected_stop} s")
        if name in values and values[name] != value:
            raise SimulationError(f"measure {name} appears twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in windows if name not in values]
    if missing:
        raise SimulationError("measure missing from the ngspice log: " + ", ".join(missing))
    return values


def analysis_temperatures(text):
    return [float(match[1]) for match in map(ANALYSIS_TEMP.match, text.splitlines()) if match]


def check_temperatures(text, expected):
    used = analysis_temperatures(text)
    if len(used) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(used, expected)):
        raise SimulationError(f"ngspice ran its analyses at {used} C, expected {list(expected)} C")


# DECK

def segments(points):
    """Start and end of each segment. The first starts at 0 and wakes at ENABLE_TIME."""
    spans = []
    start = 0.0
    for index, (_, _, settle, _) in enumerate(points):
        end = (ENABLE_TIME if index == 0 else start) + settle
        spans.append((start, end))
        start = end
    return spans


def pwl(points):
    text = " ".join(f"{time:.9g} {value}" for time, value in points)
    return f"pwl({text})"


def tracking(level, spans, first):
    """Points that follow the supply level of each segment, from the first point on."""
    points = list(first)
    for index in range(1, len(spans)):
        start = spans[index][0]
        points += [(start, level(index - 1)), (start + VIN_RAMP, level(index))]
    points.append((spans[-1][1], level(len(spans) - 1)))
    return points


def bench(header, netlist, code, waveforms=False):
    """Deck body shared by every run, so each run draws the same mismatch."""
    spans = segments(SEQUENCE)
    count = len(SEQUENCE)
    vin = [f"{{bench_vin{i + 1}}}" for i in range(count)]
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        "* stringtrim_ldo trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        ".param " + " ".join(f"bench_bit{bit}={value}" for bit, value in enumerate(bits)),
        ".param " + " ".join(f"bench_vin{i + 1}={TRIM_VIN}" for i in range(count)),
        ".param " + " ".join(f"bench_load{i + 1}={TRIM_LOAD}" for i in range(count)),
        "",
        "xdut VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo",
        "",
        "* SUPPLY AND REFERENCE",
        "vsupply supply 0 " + pwl(tracking(lambda i: vin[i], spans, [(0, vin[0])])),
        "rsupply supply VIN 1",
        "vground VSS 0 0",
        f"vreference reference 0 {VREF}",
        "rreference reference VREF 10k",
        "",
        "* ENABLE AND TRIM",
        "venable enable 0 " + pwl(tracking(lambda i: vin[i], spans,
                                           [(0, 0), (ENABLE_TIME, 0), (ENABLE_TIME + PIN_EDGE, vin[0])])),
        "renable enable EN 1k",
    ]
    for bit in range(4):
        level = lambda i, bit=bit: f"{{bench_bit{bit}*bench_vin{i + 1}}}"
        lines += [f"vtrim{bit} trim{bit} 0 " + pwl(tracking(level, spans, [(0, 0), (PIN_EDGE, level(0))])),
                  f"rtrim{bit} trim{bit} TRIM{bit} 1k"]
    load = [(0, "{bench_load1}")]
    for index in range(1, count):
        start = spans[index][0]
        load += [(start, f"{{bench_load{index}}}"), (start + LOAD_EDGE, f"{{bench_load{index + 1}}}")]
    lines += [
        "",
        "* LOAD",
        "cload VOUT esr 10n",
        "resr esr 0 50m",
        "* load_set is the sink current in amps",
        "vload_set load_set 0 " + pwl(load),
        "* The sink fades out over the last 10 mV above 0 V, so it can never pull the output negative.",
        "bload VOUT 0 i=v(load_set)*tanh(max(v(VOUT),0)/10m)",
        "",
        "* THERMOMETER",
        "btemperature temperature 0 v=temper",
        "",
        ".save v(VOUT) v(temperature)" + (" v(VIN) v(load_set)" if waveforms else ""),
    ]
    return "\n".join(lines) + "\n"


def window(end):
    return (end - WINDOW, end)


def analysis(temp, stop, measures, waveform=None):
    """Control lines for one transient. measures maps a name to (vector, window)."""
    # ngspice honours both a later .temp card and option temp, but a reset brings back the last .temp card,
    # so the temperature is set again before every transient and read back from the log.
    lines = [f"option temp={temp}", f"tran {TIME_STEP:.9g} {stop:.9g}"]
    for name, (vector, (start, end)) in measures.items():
        lines.append(f"meas tran {name} avg {vector} from={start:.9g} to={end:.9g}")
    if waveform:
        lines.append(f"wrdata {waveform} v(VOUT) v(VIN) v(load_set)")
    return lines


def trim_point(tag, waveform=None):
    """The trim point reuses the first segment of the sequence, whose levels start at the trim point."""
    end = segments(SEQUENCE)[0][1]
    measures = {f"vout_{tag}": ("v(VOUT)", window(end)), f"temp_{tag}": ("v(temperature)", window(end))}
    return analysis(TRIM_TEMP, end, measures, waveform and f"{waveform}_{tag}.txt"), measures


def measure_control(waveform=None):
    lines, named = trim_point("untrimmed", waveform=waveform)
    return lines, named, [TRIM_TEMP]


def apply_control(code, corner_temp, waveform=None):
    """Reset before every transient, so the check at code 8 also proves that a reset keeps the draw."""
    recheck, named = trim_point("recheck", waveform=waveform)
    lines = ["reset"] + recheck
    lines += [f"alterparam bench_bit{bit}={(code >> bit) & 1}" for bit in range(4)]
    trimmed, more = trim_point("trimmed", waveform=waveform)
    lines += ["reset"] + trimmed
    named.update(more)
    for index, (vin, load, _, _) in enumerate(SEQUENCE):
        lines += [f"alterparam bench_vin{index + 1}={vin}", f"alterparam bench_load{index + 1}={load}"]
    spans = segments(SEQUENCE)
    checks = {f"vout_check{index + 1}": ("v(VOUT)", window(end))
              for index, ((_, end), step) in enumerate(zip(spans, SEQUENCE)) if step[3]}
    checks["temp_checks"] = ("v(temperature)", (ENABLE_TIME, spans[-1][1]))
    lines += ["reset"] + analysis(corner_temp, spans[-1][1], checks, waveform and f"{waveform}_checks.txt")
    named.update(checks)
    return lines, named, [TRIM_TEMP, TRIM_TEMP, corner_temp]


def deck(body, control):
    return body + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


# RUNS

def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    wanted = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    have = init.read_text().splitlines() if init.exists() else []
    init.write_text("\n".join(have + [line for line in wanted if line not in have]) + "\n")


def read_run(log, measures, temperatures):
    values = read_measures(log, {name: span for name, (_, span) in measures.items()})
    check_temperatures(log, temperatures)
    thermometers = [name for name in measures if name.startswith("temp_")]
    for name, expected in zip(thermometers, temperatures):
        if abs(values[name] - expected) > 1e-6:
            raise SimulationError(f"{name} read {values[name]} C, expected {expected} C")
    return values


def simulate(folder, stem, text, measures, temperatures):
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    if done.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if SIMULATOR_ERROR.search(line.strip())]
        raise SimulationError(f"ngspice exited with {done.returncode} ({' | '.join(errors[:3]) or 'no error line'}), "
                              f"see {folder / stem}.log")
    try:
        return read_run(log, measures, temperatures)
    except SimulationError as error:
        raise SimulationError(f"{error} (in {folder / stem}.log)") from None


def report_code(untrimmed):
    code, clamped = pick_code(untrimmed)
    print(f"vout_untrimmed = {untrimmed:.6f}")
    if clamped:
        print(f"trim: {untrimmed:.6f} V at code {DEFAULT_CODE} lies past the tap span, clamped to code {code}",
              file=sys.stderr)
    print(f"trim_code = {code}")
    print(f"trim_clamped = {int(clamped)}", flush=True)
    return code


def check_same_draw(untrimmed, recheck):
    if not abs(recheck - untrimmed) <= SAME_DRAW_TOLERANCE:
        raise SimulationError(f"code {DEFAULT_CODE} read {untrimmed:.6f} V, then {recheck:.6f} V in the second run, "
                              f"so the mismatch draw was not kept")


def trim(folder, header, netlist, corner_temp, waveforms=False):
    prepare(folder)
    body = bench(header, netlist, DEFAULT_CODE, waveforms)
    waveform = "waveform" if waveforms else None

    control, measures, temperatures = measure_control(waveform)
    first = simulate(folder, "trim_measure", deck(body, control), measures, temperatures)
    untrimmed = first["vout_untrimmed"]
    code = report_code(untrimmed)

    control, measures, temperatures = apply_control(code, corner_temp, waveform)
    second = simulate(folder, "trim_apply", deck(body, control), measures, temperatures)
    check_same_draw(untrimmed, second["vout_recheck"])
    print(f"trim: code {code} gives {second['vout_trimmed']:.6f} V at {TRIM_TEMP:g} C, "
          f"{predicted(untrimmed, code):.6f} V predicted", file=sys.stderr)

    outputs = []
    for index, (vin, load, _, checked) in enumerate(SEQUENCE):
        if not checked:
            continue
        value = second[f"vout_check{index + 1}"]
        outputs.append(value)
        print(f"trim: {vin:g} V in, {load * 1e6:g} uA, {corner_temp:g} C: {value:.6f} V", file=sys.stderr)
        print(f"vout_trimmed = {value:.6f}")
    print(f"vout_trimmed_error_pct = {worst_error_pct(outputs):.4f}", flush=True)


def model_lines(corner):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    passives = CORNERS[corner][2]
    if passives == "nom":
        return [f".lib {library} {corner}_mm"]
    # The kit has no mismatch section with off-nominal passives, so the section is copied with the
    # resistor and capacitor parameter files swapped.
    section = library.read_text().split(f"\n.lib {corner}_mm\n", 1)[1].split(f"\n.endl {corner}_mm", 1)[0]
    lines = []
    for line in section.splitlines():
        line = line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        lines.append(line)
    return lines


def standalone(seed, corner, waveforms, extracted=None):
    folder = ROOT / "build" / "trim" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    temp, vdd, _ = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text("\n".join(model_lines(corner) + [f".option seed={seed} method=gear", f".temp {temp:g}",
                                                       f".param vdd={vdd}"]) + "\n")
    if not TOP.exists():
        raise SimulationError(f"no top netlist at {TOP}")
    # A drawn cell comes in as extracted when its netlist is in the extracted folder.
    cells = [extracted / cell.name if extracted and (extracted / cell.name).exists() else cell
             for cell in sorted((ROOT / "cells").glob("*.spice")) if cell != TOP]
    netlist = folder / "netlist.spice"
    text = "\n".join(line for cell in cells for line in cell.read_text().splitlines() if line.strip() != ".end")
    netlist.write_text(text + "\n")
    trim(folder, header, netlist, temp, waveforms)


def signoff():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SimulationError("give --seed, or run under signoff with " + ", ".join(missing) + " set")
    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED')}",
          file=sys.stderr)
    trim(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
         Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_TEMP"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stringtrim.trim",
                                     description="Trim one mismatch instance of stringtrim_ldo.")
    parser.add_argument("--seed", type=int, help="mismatch seed; without it, signoff's environment is read")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--waveforms", action="store_true", help="write VOUT, VIN and the load as text")
    parser.add_argument("--extracted", type=Path, help="folder of extracted cell netlists, from signoff extract")
    arguments = parser.parse_args(argv)
    try:
        if arguments.seed is None:
            signoff()
        else:
            extracted = arguments.extracted.resolve() if arguments.extracted else None
            standalone(arguments.seed, arguments.corner, arguments.waveforms, extracted)
    except (SimulationError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
