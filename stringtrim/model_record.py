import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy

from stringtrim import model

ROOT = model.ROOT
CORNERS = ("tt", "ss", "ff")
LOADS = {"1e-05": "10 uA", "0.001": "1 mA"}
WAKES = 6

# RIPPLE SWEEP AND DUTY CYCLE, ON THE MODEL ONLY
RIPPLE_VIN = 1.5
RIPPLE_LOAD = 1e-3
RIPPLE_POINTS = (100, 1e4, 3e4, 1e5, 1e6, 1e7)
DUTY_PERIOD = 250e-6
DUTY_AWAKE = 100e-6
DUTY_CYCLES = 4
DUTY_LOAD = 1e-3
DUTY_EDGE = 10e-9
SETTLE_BAND = 0.01
SETTLE_WINDOW = 10e-6

class RecordError(Exception):
    pass


# READING THE SIGNOFF RUN

def corner_conditions(header):
    """Temperature and supply from a run's header, as signoff wrote it."""
    text = Path(header).read_text() if Path(header).exists() else ""
    temps = re.findall(rf"(?m)^\.temp\s+({model.NUMBER})\s*$", text)
    supplies = re.findall(rf"(?m)^\.param\s+vdd\s*=\s*({model.NUMBER})\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise RecordError(f"{header} gives {len(temps)} temperatures and {len(supplies)} supplies, expected one each")
    return float(temps[0]), float(supplies[0])


def transistor_values(path):
    """Wake times and phase margins of each corner from signoff's values file."""
    if not Path(path).exists():
        raise RecordError(f"no values file at {path}")
    wakes = {corner: [] for corner in CORNERS}
    margins = {corner: {} for corner in CORNERS}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise RecordError(f"{path} has no row, where and value columns")
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: value {row['value']!r} of row {row['row']} is not a number") from None
        where = row["where"].split()
        if not where or where[0] not in CORNERS or not math.isfinite(value):
            raise RecordError(f"{path}: row {row['row']} at {row['where']!r} can't be read")
        if row["row"] == "wakeup" and len(where) == 1:
            wakes[where[0]].append(value)
        elif row["row"] == "phase_margin" and len(where) == 2 and where[1].startswith("iload="):
            margins[where[0]][where[1].split("=", 1)[1]] = value
    for corner in CORNERS:
        if len(wakes[corner]) != WAKES or set(margins[corner]) != set(LOADS):
            raise RecordError(f"{path}: at {corner} there are {len(wakes[corner])} wakes and phase margins at "
                              f"{sorted(margins[corner])}, expected {WAKES} wakes and margins at {sorted(LOADS)}")
    return wakes, margins


# MODEL DECKS

def model_deck(bench, values, temp, vdd, osdi, parameters=""):
    """A bench with the model in place of the blocks. Lines that probe the blocks' inner nets are left out."""
    text = model.bench_deck(bench, [f".temp {temp:g}", f".param vdd={vdd}", ".option method=gear"],
                            model.model_cells(values))
    kept = [line for line in text.splitlines() if "xdut.xcore." not in line]
    text = "\n".join(kept) + "\n"
    return text.replace(".control", f"{parameters}\n.control\npre_osdi {osdi}", 1)


def ripple_deck(header_lines, cells, output, osdi=None):
    """The psrr bench's circuit at RIPPLE_VIN, swept from 100 Hz to 10 MHz."""
    body = model.bench_deck("psrr", header_lines + [f".param vdd={RIPPLE_VIN}"], cells)
    body = body.split(".control", 1)[0].replace("vloadset loadset 0 dc 1m", f"vloadset loadset 0 dc {RIPPLE_LOAD}")
    load = [f"pre_osdi {osdi}"] if osdi else []
    return body + "\n".join([".control", *load, "ac dec 20 100 10meg", "let rejection_db = -20*log10(vm(VOUT))",
                             f"wrdata {output} rejection_db", ".endc", ".end", ""])


def duty_deck(values, temp, vdd, osdi):
    """EN high for DUTY_AWAKE in every DUTY_PERIOD, the load drawing 1 mA while awake and nothing while asleep."""
    points = [(0.0, 0.0)]
    for cycle in range(DUTY_CYCLES):
        start = cycle * DUTY_PERIOD + DUTY_EDGE
        stop = start + DUTY_AWAKE
        points += [(start, 0.0), (start + DUTY_EDGE, 1.0), (stop, 1.0), (stop + DUTY_EDGE, 0.0)]
    enable = " ".join(f"{time:.9g} {{{level}*vdd}}" for time, level in points)
    load = " ".join(f"{time:.9g} {level * DUTY_LOAD:g}" for time, level in points)
    body = model.bench_deck("iq", [f".temp {temp:g}", f".param vdd={vdd}", ".option method=gear"],
                            model.model_cells(values))
    body = body.split(".control", 1)[0]
    body = re.sub(r"(?m)^venable .*$", f"venable enable 0 pwl({enable})", body)
    body = re.sub(r"(?m)^vloadset .*$", f"vloadset loadset 0 pwl({load})", body)
    stop = DUTY_CYCLES * DUTY_PERIOD
    return body + "\n".join([".control", f"pre_osdi {osdi}", f"tran 20n {stop:.9g}",
                             "wrdata duty.txt v(VOUT) v(EN) i(vsupply)", ".endc", ".end", ""])


def settle_times(time, vout, wakes, ends):
    """Time after each wake until VOUT stays within 1% of its mean over the last 10 us before the next sleep."""
    time, vout = numpy.asarray(time), numpy.asarray(vout)
    results = []
    for start, stop in zip(wakes, ends):
        window = (time >= stop - SETTLE_WINDOW) & (time <= stop)
        inside = (time >= start) & (time <= stop)
        if not window.any() or not inside.any():
            raise RecordError(f"no samples between {start} and {stop} s")
        final = float(numpy.mean(vout[window]))
        outside = numpy.flatnonzero(inside & (numpy.abs(vout - final) > SETTLE_BAND * final))
        if outside.size == 0:
            results.append(0.0)
            continue
        last = outside[-1]
        if time[last] >= stop - SETTLE_WINDOW:
            raise RecordError(f"the wake at {start * 1e6:g} us has not settled by {stop * 1e6:g} us")
        results.append(float(time[last + 1] - start))
    return results


def worst(values):
    if not values:
        raise RecordError("no values to pick the worst of")
    return max(values)


def run_model(folder, stem, text):
    """The model's operating point with EN high is found by gmin or source stepping, as SPICE falls back to."""
    try:
        return model.simulate(folder, stem, text, stepping=True)
    except model.FitError as error:
        raise RecordError(str(error)) from None


def record_corner(run, corner):
    """Model figures at one corner, from the parameters that the model bench fitted there."""
    source = (run / "spec" / "model" / corner).resolve()
    parameters = source / "parameters.json"
    if not parameters.exists():
        raise RecordError(f"no fitted parameters at {parameters}")
    values = json.loads(parameters.read_text())
    temp, vdd = corner_conditions(source / "header.spice")
    log = (source / "command.log").read_text() if (source / "command.log").exists() else ""
    folder = (run / "record" / corner).resolve()
    model.prepare(folder)
    try:
        osdi = model.compile_model(folder)
    except model.FitError as error:
        raise RecordError(str(error)) from None

    figures = {"undershoot_model": model.printed_values(log, "undershoot_model_mv"),
               "undershoot_transistors": model.printed_values(log, "undershoot_transistors_mv")}
    if len(figures["undershoot_model"]) != 3 or len(figures["undershoot_transistors"]) != 3:
        raise RecordError(f"{source / 'command.log'} does not hold three undershoots of each")
    wake_log = run_model(folder, "wakeup", model_deck("wakeup", values, temp, vdd, osdi))
    figures["wake_model"] = model.printed_values(wake_log, "t_settle_us")
    if len(figures["wake_model"]) != WAKES:
        raise RecordError(f"the model's wakeup printed {len(figures['wake_model'])} wake times, expected {WAKES}")
    figures["margin_model"] = {}
    for load in LOADS:
        loop_log = run_model(folder, f"loop_gain_{load}", model_deck("loop_gain", values, temp, vdd, osdi,
                                                                       f".param iload={load}"))
        margin = model.printed_values(loop_log, "pm_deg")
        if len(margin) != 1:
            raise RecordError(f"the model's loop gain at {load} A printed {len(margin)} margins")
        figures["margin_model"][load] = margin[0]

    run_model(folder, "ripple", ripple_deck([f".temp {temp:g}", ".option method=gear"], model.model_cells(values),
                                            "ripple.txt", osdi))
    figures["ripple"] = model.table(folder / "ripple.txt", 2)
    # The same sweep on the transistors shows where the model's ripple paths hold.
    run_model(folder, "ripple_transistors",
              ripple_deck([f".include {source / 'header.spice'}", f".include {source / 'cells.spice'}"],
                          f".include {model.TOP}", "ripple_transistors.txt"))
    figures["ripple_transistors"] = model.table(folder / "ripple_transistors.txt", 2)
    run_model(folder, "duty", duty_deck(values, temp, vdd, osdi))
    figures["duty"] = model.table(folder / "duty.txt", 6)
    return figures


def table_lines(figures, wakes, margins):
    lines = ["| Corner | Undershoot, model (mV) | Undershoot, transistors (mV) | Worst error (%) | "
             "Wake, model (us) | Wake, transistors (us) | Margin at 10 uA, model and transistors (deg) | "
             "Margin at 1 mA, model and transistors (deg) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = figures[corner]
        error = model.worst_error_pct(found["undershoot_model"], found["undershoot_transistors"])
        cells = [corner,
                 ", ".join(f"{value:.1f}" for value in found["undershoot_model"]),
                 ", ".join(f"{value:.1f}" for value in found["undershoot_transistors"]),
                 f"{error:.1f}",
                 f"{worst(found['wake_model']):.2f}",
                 f"{worst(wakes[corner]):.2f}"]
        for load in LOADS:
            cells.append(f"{found['margin_model'][load]:.1f}, {margins[corner][load]:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def draw(figures, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = figures[corner]["ripple_transistors"]
        axis.semilogx(data[:, 0], data[:, 1], color=colour, label=f"{corner}, extracted blocks")
        data = figures[corner]["ripple"]
        axis.semilogx(data[:, 0], data[:, 1], color=colour, linestyle="--", label=f"{corner}, model")
    axis.axhline(36, color="0.5", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ripple rejection (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Ripple rejection at {RIPPLE_VIN} V in and 1 mA, extracted blocks and Verilog-A model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "ripple_rejection.png", dpi=80)

    data = figures["tt"]["duty"]
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(data[:, 0] * 1e6, data[:, 1], label="VOUT")
    axes[0].plot(data[:, 0] * 1e6, data[:, 3], label="EN", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(data[:, 0] * 1e6, -data[:, 5] * 1e3)
    axes[1].set_ylabel("input current (mA)")
    axes[1].set_xlabel("time (us), 1 mA while awake")
    figure.suptitle("Sleep and wake, 100 us in every 250 us, tt, Verilog-A model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "model_duty_cycle.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stringtrim.model_record",
                                     description="Run the fitted model beside a signoff sim of the transistors.")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim with the model, wakeup and "
                                               "loop_gain benches at tt, ss and ff")
    parser.add_argument("--plots", type=Path, help="folder for the model's plots")
    arguments = parser.parse_args(argv)
    try:
        wakes, margins = transistor_values(arguments.run / "spec" / "values.csv")
        figures = {corner: record_corner(arguments.run, corner) for corner in CORNERS}
        for corner in CORNERS:
            data = figures[corner]["duty"]
            starts = [cycle * DUTY_PERIOD + DUTY_EDGE for cycle in range(DUTY_CYCLES)]
            times = settle_times(data[:, 0], data[:, 1], starts, [start + DUTY_AWAKE for start in starts])
            at_10k = float(numpy.interp(1e4, figures[corner]["ripple"][:, 0], figures[corner]["ripple"][:, 1]))
            print(f"model {corner}: ripple rejection {at_10k:.1f} dB at 10 kHz, lowest "
                  f"{figures[corner]['ripple'][:, 1].min():.1f} dB from 100 Hz to 10 MHz; "
                  f"duty cycle wakes to 1% in " + ", ".join(f"{value * 1e6:.2f}" for value in times) + " us")
        for corner in CORNERS:
            check = figures[corner]
            for frequency in RIPPLE_POINTS:
                print(f"ripple rejection at {frequency:g} Hz, {corner}: model "
                      f"{numpy.interp(frequency, check['ripple'][:, 0], check['ripple'][:, 1]):.1f} dB, extracted "
                      f"blocks {numpy.interp(frequency, *check['ripple_transistors'].T):.1f} dB")
        print("\n".join(table_lines(figures, wakes, margins)))
        if arguments.plots:
            draw(figures, arguments.plots)
    except (RecordError, model.FitError, ValueError) as error:
        print(f"model_record: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
