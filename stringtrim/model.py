import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from stringtrim.trim import prepare

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "stringtrim_ldo.spice"
SOURCE = ROOT / "model" / "stringtrim_ldo.va"
MODULE = "stringtrim_ldo_model"

# CONDITIONS
VREF = 0.6
VOUT = 1.2
FULL_LOAD = 1e-3
LIGHT_LOAD = 10e-6
BIAS_LOWEST = 0.2e-6

# X SWEEP FOR THE CLASS-AB LAW, FINE ENOUGH FOR THE 1 MA POINT
X_LOW = 0.25
X_HIGH = 0.8
X_STEP = 2e-3
# FIRST STAGE SWEEP ABOUT VREF
# At ff the cascoded stage still rises by 5% of its peak slope 0.3 V from balance, so FB runs from 0 V to 1.2 V.
FB_SPAN = 0.6
FB_STEP = 0.5e-3
# The input's ripple is applied at the ripple row's frequency.
RIPPLE_FREQUENCY = 10e3
# GATE's capacitances are read where the loop crosses over at 1 mA.
GATE_FREQUENCY = 1e6
# Fed into the tap for its resistance, which includes the tap tree
TAP_CURRENT = 1e-9
# The string's capacitances are read where the loop crosses over at 1 mA.
STRING_FREQUENCY = 1e6
# Above a few MHz the class-AB stage's own poles show at X, so the lag network is fitted below.
LAG_FIT_TOP = 2e6
FLOOR_LOWEST = 10e-9
# The preset is fitted this far either side of the level where it carries nothing.
PRESET_SPAN = 0.25
# X falls well under its light-load level while the output bleeds down after a release.
REST_BELOW = 0.15
REST_ABOVE = 0.05
# Once GATE reaches VIN the current into X steps by up to 30 nA at ff, outside the class-AB law, so the rest law
# is fitted where GATE stays this far under VIN.
GATE_HEADROOM = 20e-3
# LAG SWEEP IN THE WAKE STATE
LAG_LOW = 0.2
LAG_STEP = 2e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
SIMULATOR_ERROR = re.compile(r"^error\b|failed!|timestep too small|aborted|no such vector|cannot recover|"
                             r"could not find|singular matrix", re.IGNORECASE)


STEPPED = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed", re.MULTILINE | re.IGNORECASE)
SEARCH_WARNING = re.compile(r"^Warning: singular matrix:\s+check nodes? \S+( and \S+)?$")


class FitError(Exception):
    pass


# EXTRACTED DEVICE NAMES

def find_devices(netlist, cell, model, gate, channel, width):
    """Instance names of the devices in a cell with the given model, gate and channel nets, whose W adds up.
    Extraction may split a device into fingers and swap its drain and source."""
    inside = False
    found = []
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(fields) < 6 or fields[5] != model:
            continue
        nets = [net.lower() for net in fields[1:4]]
        if nets[1] == gate.lower() and sorted([nets[0], nets[2]]) == sorted(net.lower() for net in channel):
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.append(head)
            total += float(sizes.get("w", "nan"))
    if not found or not math.isclose(total, width, rel_tol=1e-6):
        raise FitError(f"{cell}: devices {model} with gate {gate} between {channel[0]} and {channel[1]} "
                       f"add up to W {total:g} in {len(found)} fingers, expected W {width:g}")
    return found


def current_vectors(instance, devices, model):
    return [f"@m.{instance}.{device}.m{model}[id]" for device in devices]


# BLOCK DECKS
# Each deck wires the blocks as the top netlist does and forces the internal net under study.

def amplifier(extra=""):
    return "\n".join([
        "xpowerdown VIN 0 EN ENO ENB GATE power_down",
        "xreference VIN 0 ENO ENB IBIAS beta_ref",
        "vbiasprobe IBIASAMP IBIAS dc 0",
        "xamplifier VIN 0 VREF FB GATE IBIASAMP ENO ENB error_amp",
        "vsupply VIN 0 dc {vdd}",
        "venable EN 0 dc {vdd}",
        f"vreference VREF 0 dc {VREF}",
        extra,
    ])


def deck(title, header, netlist, body, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", body, ".control",
                      *control, ".endc", ".end", ""])


def operating_deck(header, netlist):
    """X forced from below idle to past full load, the pass device into a held VOUT, for the operating levels and
    the level of X where the lag ceiling raises WAKE."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
        "vx xamplifier.x 0 dc 0.5",
    ]))
    control = [
        f"dc vx {X_LOW} {X_HIGH} {X_STEP}",
        "wrdata operating.txt i(vout) v(GATE) i(vbiasprobe) v(xamplifier.lag) i(vx) v(xamplifier.wake)",
    ]
    return deck("model fit: operating levels", header, netlist, body, control)


def class_ab_deck(header, netlist, gate_light, sink, source):
    """X forced through the same range with GATE held at its 10 uA level, for the sink and source currents."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
        "vx xamplifier.x 0 dc 0.5",
        f"vgate GATE 0 dc {gate_light:.6f}",
    ]))
    control = [
        "save all " + " ".join(sink + source),
        f"dc vx {X_LOW} {X_HIGH} {X_STEP}",
        "wrdata class_ab.txt i(vbiasprobe) " + " ".join(sink + source),
    ]
    return deck("model fit: class-AB law", header, netlist, body, control)


def first_stage_deck(header, netlist, x_full, gate_full):
    """X, the lag node and GATE held at their full-load levels, FB swept. Holding the lag node keeps the lag preset
    and floor, which act when an input device starves, out of the current into X."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
        f"vx xamplifier.x 0 dc {x_full:.6f}",
        f"vlag xamplifier.lag 0 dc {x_full:.6f}",
        f"vgate GATE 0 dc {gate_full:.6f}",
    ]))
    control = [
        f"dc vfeedback {VREF - FB_SPAN} {VREF + FB_SPAN} {FB_STEP}",
        "wrdata first_stage.txt i(vx) i(vbiasprobe) v(xamplifier.wake)",
    ]
    return deck("model fit: first stage", header, netlist, body, control)


def admittance_deck(header, netlist, x_full, gate_full, x_light, gate_light):
    """The admittance of X with X and GATE at their full-load levels and then at their 10 uA levels, then that of
    GATE at its 10 uA level."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
        f"vx xamplifier.x 0 dc {x_full:.6f} ac 1",
        f"vgate GATE 0 dc {gate_full:.6f} ac 0",
    ]))
    control = [
        "ac dec 20 10 100meg",
        "wrdata x_admittance.txt i(vx)",
        f"alter vx dc={x_light:.6f}",
        f"alter vgate dc={gate_light:.6f}",
        "ac dec 20 10 100meg",
        "wrdata x_admittance_light.txt i(vx)",
        "alter vx acmag=0",
        "alter vgate acmag=1",
        "ac dec 20 10 100meg",
        "wrdata gate_admittance.txt i(vgate) i(vout) i(vx)",
    ]
    return deck("model fit: node admittances", header, netlist, body, control)


def supply_deck(header, netlist, x_light, vsd_light):
    """X held at its 10 uA level and GATE at its 10 uA drop below VIN, the input driven in AC at the ripple
    frequency, for the currents that the input's ripple drives into X and GATE."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
        f"vx xamplifier.x 0 dc {x_light:.6f}",
        f"vgate VIN GATE dc {vsd_light:.6f}",
    ])).replace("vsupply VIN 0 dc {vdd}", "vsupply VIN 0 dc {vdd} ac 1")
    control = [
        f"ac lin 1 {RIPPLE_FREQUENCY:g} {RIPPLE_FREQUENCY:g}",
        "let x_supply_a = real(i(vx))",
        "let gate_supply_a = real(i(vgate))",
        "let gate_supply_f = real(-imag(i(vgate))/(2*pi*frequency))",
        "print x_supply_a gate_supply_a gate_supply_f",
    ]
    return deck("model fit: input ripple into X and GATE", header, netlist, body, control)


def pass_deck(header, netlist, vdd):
    """The pass device into a held VOUT, and a second copy diode-connected, for the replica ratio."""
    body = "\n".join([
        "xheld VIN GATE OUT pass_fet",
        f"vout OUT 0 dc {VOUT}",
        "xdiode VIN GATE DRAIN pass_fet",
        "vdiode DRAIN GATE dc 0",
        "vgate GATE 0 dc {vdd}",
        "vsupply VIN 0 dc {vdd}",
    ])
    control = [
        f"dc vgate {vdd - 1.2:.4f} {vdd:.4f} 2m",
        "wrdata pass.txt i(vout) i(vdiode) i(vgate)",
    ]
    return deck("model fit: pass device and replica", header, netlist, body, control)


def wake_deck(header, netlist, sink):
    """FB at 0 V and VOUT at 0 V as at wake, with the lag node swept through its preset level."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        "vout VOUT 0 dc 0",
        "vfeedback FB 0 dc 0",
        "vlag xamplifier.lag 0 dc 0.5",
    ]))
    control = [
        "save all " + " ".join(sink),
        f"dc vlag {LAG_LOW} 0.9 {LAG_STEP}",
        "wrdata wake.txt i(vlag) v(xamplifier.x) i(vbiasprobe) " + " ".join(sink),
    ]
    return deck("model fit: wake sink and lag preset", header, netlist, body, control)


def start_deck(header, netlist):
    """The reference from an enable edge at 1 us, loaded by the amplifier."""
    body = amplifier("\n".join([
        "xpass VIN GATE VOUT pass_fet",
        f"vout VOUT 0 dc {VOUT}",
        f"vfeedback FB 0 dc {VREF}",
    ])).replace("venable EN 0 dc {vdd}", "venable EN 0 pwl(0 0 1u 0 1.01u {vdd})")
    control = ["tran 2n 6u", "wrdata start.txt i(vbiasprobe)"]
    return deck("model fit: reference start", header, netlist, body, control)


def string_deck(header, netlist, x_light, gate_light):
    """The string at code 8 from a held VOUT, its tap loaded by the amplifier input and fed from a current source,
    open and then with a small current, and then driven in AC from VOUT and from the source in turn."""
    body = amplifier("\n".join([
        "xstring VOUT 0 FB TRIM0 TRIM1 TRIM2 TRIM3 VIN trim_string",
        "vtrim0 TRIM0 0 dc 0",
        "vtrim1 TRIM1 0 dc 0",
        "vtrim2 TRIM2 0 dc 0",
        "vtrim3 TRIM3 0 dc {vdd}",
        f"vout VOUT 0 dc {VOUT} ac 1",
        "itap 0 FB dc 0 ac 0",
        f"vx xamplifier.x 0 dc {x_light:.6f}",
        f"vgate GATE 0 dc {gate_light:.6f}",
    ]))
    control = [
        "op",
        "let top_a = -i(vout)",
        "let open_v = v(FB)",
        "print top_a open_v",
        f"alter itap dc={TAP_CURRENT:g}",
        "op",
        "let fed_v = v(FB)",
        "print fed_v",
        "alter itap dc=0",
        f"ac lin 1 {STRING_FREQUENCY:g} {STRING_FREQUENCY:g}",
        "let transfer_real = real(v(FB))",
        "let transfer_imag = imag(v(FB))",
        "print transfer_real transfer_imag",
        "alter vout acmag=0",
        "alter itap acmag=1",
        f"ac lin 1 {STRING_FREQUENCY:g} {STRING_FREQUENCY:g}",
        "let impedance_real = real(v(FB))",
        "let impedance_imag = imag(v(FB))",
        "print impedance_real impedance_imag",
    ]
    return deck("model fit: string at code 8", header, netlist, body, control)


# RUNS

def simulate(folder, stem, text, stepping=False):
    """Run one deck and return its log. A non-zero exit or an error line fails. With stepping, a singular matrix
    that gmin or source stepping then got past is taken as the operating point's search, not as a failure."""
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if SIMULATOR_ERROR.search(line.strip())]
    if stepping and STEPPED.search(log):
        errors = [line for line in errors if not SEARCH_WARNING.match(line)]
    if done.returncode != 0 or errors:
        raise FitError(f"ngspice failed on {stem} ({' | '.join(errors[:3]) or f'exit {done.returncode}'}), "
                       f"see {folder / stem}.log")
    return log


def table(path, columns):
    """Columns of a wrdata file: the scale, then each vector's values (real, or real and imaginary)."""
    if not path.exists():
        raise FitError(f"no data in {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    return data


def printed_values(log, name):
    """Every value printed under a name, in order."""
    return [float(match[2]) for match in map(PRINTED.match, (line.strip() for line in log.splitlines()))
            if match and match[1] == name]


def printed(log, name):
    values = printed_values(log, name)
    if len(values) != 1:
        raise FitError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def check_bias(current):
    lowest = float(numpy.min(numpy.abs(current)))
    if lowest < BIAS_LOWEST:
        raise FitError(f"reference current fell to {lowest * 1e6:.3f} uA, so the reference did not start")


# FITS

def crossing(x, y, level, what="the curve"):
    """x where y first crosses level, by linear interpolation."""
    above = numpy.asarray(y) >= level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    if change.size == 0:
        raise FitError(f"{what} never crosses {level:.4g}")
    i = change[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def class_ab_currents(x, i_idle, x_idle, v_sink, i_source_floor, v_source):
    u = numpy.asarray(x) - x_idle
    return i_idle * numpy.exp(u / v_sink), i_source_floor + (i_idle - i_source_floor) * numpy.exp(-u / v_source)


def fit_class_ab(x, sink, source, x_light, x_full):
    """Sink and source are equal to the idle at balance. The sink is an exponential of X through the 1 mA point.
    The source falls to a floor, which it nears at full load, with the slope that it has at 10 uA."""
    x, sink, source = (numpy.asarray(value) for value in (x, sink, source))
    x_idle = crossing(x, sink - source, 0.0, "sink less source")
    i_idle = float(numpy.interp(x_idle, x, sink))
    sink_full = float(numpy.interp(x_full, x, sink))
    floor = float(numpy.interp(x_full, x, source))
    if not (x_full > x_idle and sink_full > i_idle > floor > 0):
        raise FitError(f"at full load the sink is {sink_full * 1e6:.3g} uA and the source {floor * 1e6:.3g} uA "
                       f"against {i_idle * 1e6:.3g} uA at balance, so the sink did not rise and the source fall")
    source_light = float(numpy.interp(x_light, x, source))
    slope = -float(numpy.interp(x_light, x, numpy.gradient(source, x)))
    if not (slope > 0 and source_light > floor):
        raise FitError(f"at 10 uA the source is {source_light * 1e6:.3g} uA and falls by {slope * 1e6:.3g} uS, "
                       f"so it does not fall toward its floor of {floor * 1e6:.3g} uA")
    return {"i_idle": i_idle, "x_idle": x_idle, "v_sink": (x_full - x_idle) / math.log(sink_full / i_idle),
            "i_source_floor": floor, "v_source": (source_light - floor) / slope, "sink_full": sink_full,
            "source_light": source_light}


def fit_first_stage(vd, current):
    """Tail current, offset and transconductance of the output current against the input difference, as a tanh."""
    from scipy.optimize import least_squares

    order = numpy.argsort(vd)
    vd = numpy.asarray(vd)[order]
    current = numpy.asarray(current)[order]
    ends = max(3, len(vd) // 20)
    low = float(numpy.mean(current[:ends]))
    high = float(numpy.mean(current[-ends:]))
    i_tail = (high - low) / 2
    if not i_tail > 0:
        raise FitError("the first stage's output current does not rise with the input difference")
    middle = (high + low) / 2
    v_offset = crossing(vd, current, middle, "the first stage's output current")
    slope = numpy.gradient(current, vd)
    gm1 = float(numpy.interp(v_offset, vd, slope))
    # No plateau means the sweep was too narrow to find the tail.
    if abs(numpy.mean(slope[:ends])) > 0.05 * gm1 or abs(numpy.mean(slope[-ends:])) > 0.05 * gm1:
        raise FitError("the first stage does not saturate within the sweep")

    def residual(values):
        gm, tail, offset, level = values
        return (tail * numpy.tanh(gm * (vd - offset) / tail) + level - current) / i_tail

    result = least_squares(residual, [gm1, i_tail, v_offset, middle], x_scale=[gm1, i_tail, 1e-3, i_tail])
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    if not result.success or worst > 0.1:
        raise FitError(f"a tanh fits the first stage only to {worst * 100:.1f}% of its tail current")
    gm1, i_tail, v_offset, middle = (float(value) for value in result.x)
    return {"gm1": gm1, "i_tail": i_tail, "v_offset": v_offset, "i_middle": middle, "first_fit_error": worst}


def rest_current(x, x_rest, i_rest, v_rest, i_rest_offset):
    return i_rest * numpy.exp(-(numpy.asarray(x) - x_rest) / v_rest) + i_rest_offset


def fit_rest(x, current, x_light, x_full, headroom):
    """The current into X at balance against X, from well under the light-load level to past full load, as an
    exponential that falls as X rises. Its slope is the output conductance of X. Headroom is VIN less GATE, and
    points where GATE has reached VIN are left out."""
    from scipy.optimize import least_squares

    x, current, headroom = numpy.asarray(x), numpy.asarray(current), numpy.asarray(headroom)
    if not (x.shape == current.shape == headroom.shape and numpy.all(numpy.isfinite(current))
            and numpy.all(numpy.isfinite(headroom))):
        raise FitError("the sweep of X, its current and GATE's headroom do not pair up as numbers")
    use = (x >= x_light - REST_BELOW) & (x <= x_full + REST_ABOVE) & (headroom > GATE_HEADROOM)
    if numpy.count_nonzero(use) < 10:
        raise FitError("too few points of X lie about the load range")
    x, current = x[use], current[use]
    scale = float(numpy.max(numpy.abs(current)))
    if not scale > 0:
        raise FitError("no current flows into X at balance")

    def residual(values):
        i_rest, v_rest, offset = values
        return (rest_current(x, x_light, i_rest * scale, v_rest, offset * scale) - current) / scale

    result = least_squares(residual, [1.0, 0.05, 0.0], bounds=([0, 1e-3, -5], [10, 1, 5]))
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    if not result.success or worst > 0.15:
        raise FitError(f"an exponential fits the current into X at balance only to {worst * 100:.1f}% of its largest")
    i_rest, v_rest, offset = result.x
    return {"x_rest": float(x_light), "i_rest": float(i_rest * scale), "v_rest": float(v_rest),
            "i_rest_offset": float(offset * scale)}


def fit_node_capacitance(frequency, admittance, r_lag, c_lag):
    """X's own capacitance, with the lag network already known, from the admittance where the loop crosses over."""
    frequency, admittance = numpy.asarray(frequency), numpy.asarray(admittance)
    at = numpy.argmin(numpy.abs(frequency - GATE_FREQUENCY))
    own = admittance[at] - lag_admittance(frequency[at], 0.0, 0.0, r_lag, c_lag)
    c_x = float(own.imag / (2 * math.pi * frequency[at]))
    if not c_x > 0:
        raise FitError(f"X shows {c_x * 1e15:.1f} fF of its own beside the lag network")
    return c_x


def lag_admittance(frequency, g_x, c_x, r_lag, c_lag):
    s = 2j * math.pi * numpy.asarray(frequency)
    return g_x + s * c_x + s * c_lag / (1 + s * c_lag * r_lag)


def fit_lag(frequency, admittance):
    """g_x, c_x, R_lag and C_lag from the admittance of X, fitted on the relative complex error."""
    from scipy.optimize import least_squares

    use = numpy.asarray(frequency) <= LAG_FIT_TOP
    frequency = numpy.asarray(frequency)[use]
    admittance = numpy.asarray(admittance)[use]
    high = admittance[frequency >= 0.3 * frequency.max()]
    low = admittance[frequency <= 3 * frequency.min()]
    r_guess = 1 / max(float(numpy.median(high.real)), 1e-12)
    c_x_guess = max(float(numpy.median(high.imag / (2 * math.pi * frequency[frequency >= 0.3 * frequency.max()]))),
                    1e-16)
    c_lag_guess = max(float(numpy.median(low.imag / (2 * math.pi * frequency[frequency <= 3 * frequency.min()]))),
                      1e-15)
    g_guess = max(float(numpy.min(admittance.real)), 1e-12)
    start = numpy.log([g_guess, c_x_guess, r_guess, c_lag_guess])

    def residual(logs):
        error = (lag_admittance(frequency, *numpy.exp(logs)) - admittance) / numpy.abs(admittance)
        return numpy.concatenate([error.real, error.imag])

    result = least_squares(residual, start, method="lm", max_nfev=2000)
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    g_x, c_x, r_lag, c_lag = (float(value) for value in numpy.exp(result.x))
    if not result.success or worst > 0.1:
        raise FitError(f"the lag network fits the admittance of X only to {worst * 100:.1f}%")
    return {"g_x": g_x, "c_x": c_x, "r_lag": r_lag, "c_lag": c_lag, "lag_fit_error": worst}


def ekv(vsg, vsd, is_pass, vt_pass, n_pass, lambda_pass, sigma_pass, ut):
    def f(z):
        return numpy.logaddexp(0, z / 2) ** 2
    vsg, vsd = numpy.asarray(vsg), numpy.asarray(vsd)
    vp = (vsg - vt_pass + sigma_pass * vsd) / n_pass
    return is_pass * (f(vp / ut) - f((vp - vsd) / ut)) * (1 + lambda_pass * vsd)


def fit_pass(vsg, vsd, current, ut):
    """EKV specific current, threshold, slope, channel-length modulation and drain-induced threshold shift, on the
    log of the current from 5 uA to 10 mA, the pass device's range from a light load to the wake ramp."""
    from scipy.optimize import least_squares

    vsg, vsd, current = (numpy.asarray(value) for value in (vsg, vsd, current))
    use = (current > 0.5 * LIGHT_LOAD) & (current < 10 * FULL_LOAD)
    if numpy.count_nonzero(use) < 10:
        raise FitError("too few points of the pass device lie between 5 uA and 10 mA")
    vsg, vsd, current = vsg[use], vsd[use], current[use]

    def residual(values):
        is_pass, vt_pass, n_pass, lambda_pass, sigma_pass = values
        return numpy.log(ekv(vsg, vsd, math.exp(is_pass), vt_pass, n_pass, lambda_pass, sigma_pass, ut)) \
            - numpy.log(current)

    result = least_squares(residual, [math.log(1e-3), 0.5, 1.3, 0.1, 0.0],
                           bounds=([math.log(1e-7), 0.0, 1.0, 0.0, 0.0], [math.log(1.0), 1.2, 3.0, 2.0, 0.5]))
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    if not result.success or worst > 0.15:
        raise FitError(f"the EKV law fits the pass device only to {worst * 100:.1f}% of its current")
    is_pass, vt_pass, n_pass, lambda_pass, sigma_pass = result.x
    return {"is_pass": math.exp(is_pass), "vt_pass": float(vt_pass), "n_pass": float(n_pass),
            "lambda_pass": float(lambda_pass), "sigma_pass": float(sigma_pass), "pass_fit_error": worst}


def fit_ratio(pass_current, replica_current):
    """Pass to replica current, both diode-connected, over the load range."""
    pass_current, replica_current = numpy.asarray(pass_current), numpy.asarray(replica_current)
    use = (pass_current > LIGHT_LOAD) & (pass_current < FULL_LOAD)
    if numpy.count_nonzero(use) < 3:
        raise FitError("too few points of the diode-connected pass lie between 10 uA and 1 mA")
    ratio = pass_current[use] / replica_current[use]
    return float(numpy.median(ratio))


def fit_string(top, open_level, fed_level, transfer, impedance):
    """String ratio and resistance from the open tap, the tap's resistance with the tap tree from a small current
    fed into it, and the feed-forward and tap capacitances from its AC transfer from VOUT and its AC impedance."""
    beta = open_level / VOUT
    if not (0.3 < beta < 0.7 and top > 0):
        raise FitError(f"the tap rests at {open_level:.4f} V with VOUT at {VOUT} V and the string carries {top:.3g} A")
    r_string = VOUT / top
    r_tap = (fed_level - open_level) / TAP_CURRENT
    r_tree = r_tap - r_string * beta * (1 - beta)
    if r_tree < -0.05 * r_tap:
        raise FitError(f"the tap shows {r_tap:.4g} Ohm, less than the string's own {r_string * beta * (1 - beta):.4g}")
    omega = 2 * math.pi * STRING_FREQUENCY
    admittance = 1 / impedance
    c_node = admittance.imag / omega
    c_ff = (transfer * admittance).imag / omega
    if not (0 <= c_ff < c_node):
        raise FitError(f"the tap shows {c_node * 1e15:.1f} fF in all and {c_ff * 1e15:.1f} fF to VOUT")
    return {"beta": beta, "r_string": r_string, "r_tree": max(r_tree, 0.0), "c_ff": c_ff, "c_fb": c_node - c_ff}


def fit_detector(vd, wake, vdd, stage):
    """The share of the tail current steered to one side, tanh(gm1 (vd - offset) / i_tail), at which the saturation
    detector raises WAKE through half of VIN, the mean of the two sides."""
    order = numpy.argsort(vd)
    vd, wake = numpy.asarray(vd)[order], numpy.asarray(wake)[order]
    high = wake > vdd / 2
    if not (high[0] and high[-1] and not high[len(vd) // 2]):
        raise FitError("WAKE is not high at both ends of the input sweep and low at its middle")
    middle = len(vd) // 2
    low_side = crossing(vd[:middle + 1][::-1], wake[:middle + 1][::-1], vdd / 2, "WAKE on the FB side")
    high_side = crossing(vd[middle:], wake[middle:], vdd / 2, "WAKE on the VREF side")
    shares = [abs(math.tanh(stage["gm1"] * (side - stage["v_offset"]) / stage["i_tail"]))
              for side in (low_side, high_side)]
    return sum(shares) / 2


def preset_current(lag, lag_preset, preset_feed, preset_copy, v_copy, preset_switch, preset_up, v_up):
    """Current into the lag node while WAKE is high: the feed and the follower push it up, the sink copy pulls it
    down through the switch, which limits the copy's current."""
    copy = preset_copy * numpy.exp((numpy.asarray(lag) - lag_preset) / v_copy)
    copy = copy * preset_switch / (copy + preset_switch)
    return preset_feed + preset_up * numpy.exp((lag_preset - numpy.asarray(lag)) / v_up) - copy


def fit_preset(lag, current):
    """The preset's current into the lag node at wake, within PRESET_SPAN of the level where it is zero, as the sink
    copy's diode joined through its switch against the feed and the VBN follower. The law must fall through the
    whole span, or the preset would let the lag node run away."""
    from scipy.optimize import least_squares

    lag, current = numpy.asarray(lag), numpy.asarray(current)
    if not (numpy.all(numpy.isfinite(lag)) and numpy.all(numpy.isfinite(current))):
        raise FitError("the lag sweep or the preset's current holds a value that is not a number")
    order = numpy.argsort(lag)
    lag, current = lag[order], current[order]
    level = crossing(lag, -current, 0.0, "the preset's current")
    use = numpy.abs(lag - level) <= PRESET_SPAN
    if numpy.count_nonzero(use) < 10:
        raise FitError("too few points of the lag sweep lie about the preset's level")
    lag, current = lag[use], current[use]
    scale = float(numpy.max(numpy.abs(current)))
    units = numpy.array([scale, scale, 1, scale, scale, 1])

    def residual(values):
        return (preset_current(lag, level, *(values * units)) - current) / scale

    result = least_squares(residual, [0.3, 0.3, 0.04, 1.0, 0.01, 0.05],
                           bounds=([0, 0, 5e-3, 0, 0, 5e-3], [10, 10, 0.5, 10, 10, 0.5]))
    feed, copy, v_copy, switch, up, v_up = (float(value) for value in result.x * units)
    span = numpy.linspace(lag.min(), lag.max(), 101)
    fitted = preset_current(span, level, feed, copy, v_copy, switch, up, v_up)
    if not numpy.all(numpy.diff(fitted) < 0):
        raise FitError("the preset's current does not fall as the lag node rises")
    worst = float(numpy.max(numpy.abs(residual(result.x))))
    if not result.success or worst > 0.1:
        raise FitError(f"the sink copy and its feed fit the preset's current only to {worst * 100:.1f}% of its "
                       f"largest")
    return {"lag_preset": float(level), "preset_feed": feed, "preset_copy": copy, "v_copy": v_copy,
            "preset_switch": switch, "preset_up": up, "v_up": v_up, "preset_fit_error": worst}


def fit_ceiling(x, wake, vdd, x_full):
    """The level of X where the lag ceiling raises WAKE through half of VIN, and the X swing per unit of the tanh
    that it rises along, from its 10% and 90% crossings. WAKE must be low at full load."""
    x, wake = numpy.asarray(x), numpy.asarray(wake)
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(wake))):
        raise FitError("the sweep of X or WAKE holds a value that is not a number")
    order = numpy.argsort(x)
    x, wake = x[order], wake[order]
    above = x >= x_full
    if not (above.any() and wake[above][0] < 0.1 * vdd and wake[-1] > 0.9 * vdd):
        raise FitError("WAKE is not low at full load and high at the top of the sweep of X")
    x, wake = x[above], wake[above]
    low = crossing(x, wake, 0.1 * vdd, "WAKE over full load")
    middle = crossing(x, wake, 0.5 * vdd, "WAKE over full load")
    high = crossing(x, wake, 0.9 * vdd, "WAKE over full load")
    return {"x_ceiling": float(middle), "v_ceiling": float((high - low) / (2 * math.atanh(0.8)))}


def fit_start(time, current, edge=1e-6):
    """Time constant of the reference start, from the time after the edge when the current comes within 10% of
    its final value and stays there, as the startup bench measures it."""
    time, current = numpy.asarray(time), numpy.abs(numpy.asarray(current))
    final = float(numpy.mean(current[time >= time.max() - 0.5e-6]))
    if not final > BIAS_LOWEST:
        raise FitError(f"the reference reached only {final * 1e6:.3f} uA")
    outside = numpy.flatnonzero((time >= edge) & (numpy.abs(current - final) > 0.1 * final))
    if outside.size == 0 or outside[-1] + 1 >= time.size:
        raise FitError("the reference current never leaves or never returns within 10% of its final value")
    return (time[outside[-1] + 1] - edge) / math.log(10)


def fit_floor(lag, x, r_lag):
    """Floor follower current through R_lag while X is held below the lag node, as an exponential of the lag node."""
    lag, x = numpy.asarray(lag), numpy.asarray(x)
    current = (lag - x) / r_lag
    use = current > FLOOR_LOWEST
    if numpy.count_nonzero(use) < 5:
        raise FitError("the floor follower carries under 10 nA everywhere in the sweep of X")
    slope, intercept = numpy.polyfit(lag[use], numpy.log(current[use]), 1)
    if not slope < 0:
        raise FitError("the floor current does not fall as the lag node rises")
    lowest = float(lag[use].min())
    return {"lag_floor": lowest, "i_floor": float(math.exp(intercept + slope * lowest)), "v_floor": -1 / slope}


# FIT AT ONE CORNER

def fit(folder, header, netlist, vdd, temp):
    text = Path(netlist).read_text()
    sink = current_vectors("xamplifier", find_devices(text, "error_amp", "sky130_fd_pr__nfet_01v8_lvt", "x",
                                                      ("sd", "VSS"), 20), "sky130_fd_pr__nfet_01v8_lvt")
    source = current_vectors("xamplifier", find_devices(text, "error_amp", "sky130_fd_pr__pfet_01v8_lvt", "p",
                                                        ("GATE", "VIN"), 20), "sky130_fd_pr__pfet_01v8_lvt")
    ut = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    values = {}

    simulate(folder, "operating", operating_deck(header, netlist))
    data = table(folder / "operating.txt", 12)
    check_bias(data[:, 5])
    x, load, gate, lag_sweep, x_current = data[:, 0], data[:, 1], data[:, 3], data[:, 7], data[:, 9]
    x_light = crossing(x, load, LIGHT_LOAD, "the pass current")
    x_full = crossing(x, load, FULL_LOAD, "the pass current")
    gate_light = float(numpy.interp(x_light, x, gate))
    gate_full = float(numpy.interp(x_full, x, gate))
    values.update({"x_light": x_light, "x_full": x_full, "gate_light": gate_light, "gate_full": gate_full})
    values.update(fit_ceiling(x, data[:, 11], vdd, x_full))

    simulate(folder, "class_ab", class_ab_deck(header, netlist, gate_light, sink, source))
    data = table(folder / "class_ab.txt", 2 * (1 + len(sink) + len(source)))
    check_bias(data[:, 1])
    # Each finger's drain current, whichever terminal the extraction took as its drain
    sink_current = numpy.abs(data[:, 3:3 + 2 * len(sink):2]).sum(axis=1)
    source_current = numpy.abs(data[:, 3 + 2 * len(sink)::2]).sum(axis=1)
    values.update(fit_class_ab(data[:, 0], sink_current, source_current, x_light, x_full))

    simulate(folder, "first_stage", first_stage_deck(header, netlist, x_full, gate_full))
    data = table(folder / "first_stage.txt", 6)
    check_bias(data[:, 3])
    values.update(fit_first_stage(VREF - data[:, 0], data[:, 1]))
    values["t_detect"] = fit_detector(VREF - data[:, 0], data[:, 5], vdd, values)

    simulate(folder, "admittance", admittance_deck(header, netlist, x_full, gate_full, x_light, gate_light))
    data = table(folder / "x_admittance.txt", 3)
    # The source's current flows out of X, so the admittance is its negative. The lag network is taken at full
    # load, where the lag floor is off. X's own capacitance is taken at 10 uA, where a load step starts.
    values.update(fit_lag(data[:, 0], -(data[:, 1] + 1j * data[:, 2])))
    data = table(folder / "x_admittance_light.txt", 3)
    values["c_x"] = fit_node_capacitance(data[:, 0], -(data[:, 1] + 1j * data[:, 2]), values["r_lag"],
                                         values["c_lag"])
    # The current into X at balance, less the first stage's share at its offset and the lag branch's, is what X's
    # own conductance carries. The lag branch carries the floor follower's current when X is held low.
    balance = values["i_tail"] * math.tanh(-values["gm1"] * values["v_offset"] / values["i_tail"])
    values.update(fit_rest(x, x_current - balance - (lag_sweep - x) / values["r_lag"], x_light, x_full,
                           vdd - gate))
    data = table(folder / "gate_admittance.txt", 9)
    omega = 2 * math.pi * data[:, 0]
    at = numpy.argmin(numpy.abs(data[:, 0] - GATE_FREQUENCY))
    low = 0
    gate_conductance = float(-data[low, 1])
    c_total = float(-data[at, 2] / omega[at])
    values["c_gd"] = float(abs(data[at, 5]) / omega[at])
    # The sink's gate to drain capacitance couples X to GATE. X's own admittance was taken with GATE held.
    values["c_xg"] = float(abs(data[at, 8]) / omega[at])
    values["c_gate"] = c_total - values["c_gd"] - values["c_xg"]
    values["c_x"] -= values["c_xg"]
    if not (values["c_gate"] > 0 and values["c_x"] > 0):
        raise FitError(f"GATE shows {c_total * 1e15:.1f} fF in all, with {values['c_gd'] * 1e15:.1f} fF to VOUT and "
                       f"{values['c_xg'] * 1e15:.1f} fF to X, which X's {values['c_x'] * 1e15:.1f} fF can't hold")

    simulate(folder, "pass", pass_deck(header, netlist, vdd))
    data = table(folder / "pass.txt", 6)
    vsg = vdd - data[:, 0]
    held, diode, gate_current = data[:, 1], data[:, 3], data[:, 5]
    replica = (gate_current - diode) / 2
    values.update(fit_pass(numpy.concatenate([vsg, vsg]), numpy.concatenate([numpy.full_like(vsg, vdd - VOUT), vsg]),
                           numpy.concatenate([held, diode]), ut))
    values["ratio"] = fit_ratio(diode, replica)
    # Beyond the replica, GATE's conductance is the class-AB stage's output conductance, put on the source device.
    order = numpy.argsort(vsg)
    replica_gm = float(numpy.interp(vdd - gate_light, vsg[order], numpy.gradient(replica[order], vsg[order])))
    if not gate_conductance > replica_gm:
        raise FitError(f"GATE shows {gate_conductance * 1e6:.3g} uS, less than the replica's {replica_gm * 1e6:.3g} uS")
    values["lambda_source"] = (gate_conductance - replica_gm) / values["source_light"]
    values["vsd_light"] = vdd - gate_light

    # With X held and GATE following VIN, the current out of X and the current from VIN into GATE, per volt
    log = simulate(folder, "supply", supply_deck(header, netlist, x_light, values["vsd_light"]))
    values["x_supply"] = printed(log, "x_supply_a")
    values["gate_supply"] = printed(log, "gate_supply_a")
    # The ripple's current into GATE also leads it by a capacitance, through the bias stacks that follow VIN.
    values["c_gate_supply"] = printed(log, "gate_supply_f")
    values["vin_fit"] = vdd

    simulate(folder, "wake", wake_deck(header, netlist, sink))
    data = table(folder / "wake.txt", 2 * (3 + len(sink)))
    check_bias(data[:, 5])
    lag, lag_current, x_wake = data[:, 0], data[:, 1], data[:, 3]
    # The currents that R_lag carries from X and the floor follower carries from VIN are taken out, leaving the
    # preset's own.
    values.update(fit_floor(lag_sweep, x, values["r_lag"]))
    floor = values["i_floor"] * numpy.exp((values["lag_floor"] - lag) / values["v_floor"])
    values.update(fit_preset(lag, lag_current - (x_wake - lag) / values["r_lag"] - floor))
    rest = crossing(lag, lag_current, 0.0, "the lag node's current at wake")
    values["i_limit"] = float(numpy.interp(rest, lag, numpy.abs(data[:, 7::2]).sum(axis=1)))

    simulate(folder, "start", start_deck(header, netlist))
    data = table(folder / "start.txt", 2)
    values["t_start"] = fit_start(data[:, 0], data[:, 1])

    log = simulate(folder, "string", string_deck(header, netlist, values["x_light"], gate_light))
    values.update(fit_string(printed(log, "top_a"), printed(log, "open_v"), printed(log, "fed_v"),
                             complex(printed(log, "transfer_real"), printed(log, "transfer_imag")),
                             complex(printed(log, "impedance_real"), printed(log, "impedance_imag"))))
    return values


# MODEL PARAMETERS AND DECKS

PARAMETERS = ("gm1", "i_tail", "v_offset", "x_rest", "i_rest", "v_rest", "i_rest_offset", "c_x", "r_lag", "c_lag",
              "t_detect", "x_ceiling", "v_ceiling", "lag_preset", "preset_feed", "preset_copy", "v_copy",
              "preset_switch", "preset_up", "v_up", "lag_floor", "i_floor", "v_floor",
              "i_idle", "x_idle", "v_sink", "i_source_floor", "v_source", "i_limit", "lambda_source", "vsd_light",
              "x_supply", "gate_supply", "c_gate_supply", "vin_fit", "c_gate", "c_gd", "c_xg",
              "is_pass", "vt_pass", "n_pass", "lambda_pass", "sigma_pass", "ratio",
              "beta", "r_string", "r_tree", "c_ff", "c_fb", "t_start")


def model_card(values, name="stringtrim_ldo_fit"):
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise FitError("parameters missing from the fit: " + ", ".join(missing))
    fields = " ".join(f"{key}={values[key]:.6g}" for key in PARAMETERS)
    return f".model {name} {MODULE} {fields}"


def model_cells(values):
    """The top netlist's two subcircuits, with the model in place of the blocks."""
    return "\n".join([
        model_card(values),
        ".subckt stringtrim_ldo VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3",
        "xcore VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB FB stringtrim_core",
        ".ends stringtrim_ldo",
        ".subckt stringtrim_core VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP",
        "nregulator VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP stringtrim_ldo_fit",
        ".ends stringtrim_core",
    ])


def bench_deck(bench, header_lines, cells):
    """A deck of benches/ with its fixture written in and the given cells in place of the top netlist."""
    path = ROOT / "benches" / f"{bench}.sp"
    text = path.read_text()
    text = text.replace(".include fixture.spice\n", (path.parent / "fixture.spice").read_text())
    if ".include cells/stringtrim_ldo.spice" not in text:
        raise FitError(f"{path} does not include the top netlist")
    text = text.replace(".include cells/stringtrim_ldo.spice", cells)
    title, body = text.split("\n", 1)
    return f"{title}\n" + "\n".join(header_lines) + f"\n{body}"


def compile_model(folder):
    target = folder / "stringtrim_ldo.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise FitError(f"openvaf failed on {SOURCE}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def undershoots(log):
    values = printed_values(log, "undershoot_mv")
    if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
        raise FitError(f"load_step printed {values} for its undershoots, expected three positive values")
    return values


def error_pct(model, transistors):
    if not (len(model) == len(transistors) and transistors and all(value > 0 for value in transistors)):
        raise ValueError("undershoots of the model and the transistors must pair up and be positive")
    return [abs(a / b - 1) * 100 for a, b in zip(model, transistors)]


def worst_error_pct(model, transistors):
    return max(error_pct(model, transistors))


def compare_load_step(folder, header, netlist, osdi, values, vdd, temp):
    transistors = bench_deck("load_step", [f".include {header}", f".include {netlist}"], f".include {TOP}")
    transistor_log = simulate(folder, "load_step_transistors", transistors)
    model = bench_deck("load_step", [f".temp {temp:g}", f".param vdd={vdd}", ".option method=gear"],
                       model_cells(values))
    model_log = simulate(folder, "load_step_model", model.replace(".control", f".control\npre_osdi {osdi}", 1))
    return undershoots(model_log), undershoots(transistor_log)


def report(values, model, transistors):
    for key in PARAMETERS:
        print(f"model: {key} = {values[key]:.6g}", file=sys.stderr)
    for a, b, error in zip(model, transistors, error_pct(model, transistors)):
        print(f"undershoot_model_mv = {a:.3f}")
        print(f"undershoot_transistors_mv = {b:.3f}")
        print(f"undershoot_error_pct = {error:.2f}", flush=True)


def run_corner(folder, header, netlist, vdd, temp):
    prepare(folder)
    osdi = compile_model(folder)
    values = fit(folder, header, netlist, vdd, temp)
    model, transistors = compare_load_step(folder, header, netlist, osdi, values, vdd, temp)
    report(values, model, transistors)
    (folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    return values, model, transistors


def signoff():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise FitError("run under signoff, with " + ", ".join(missing) + " set")
    run_corner(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
               Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_TEMP"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stringtrim.model",
                                     description="Fit the stringtrim_ldo model at one corner under signoff and "
                                                 "compare its load step with the transistors.")
    parser.parse_args(argv)
    try:
        signoff()
    except (FitError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
