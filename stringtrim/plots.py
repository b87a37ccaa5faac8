import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from stringtrim import trim

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
TOP = ROOT / "cells" / "stringtrim_ldo.spice"

# RELEASE
# The load_step bench steps up again 5 us after its first release, before the output has settled, so a copy
# holds 10 uA for 300 us after that release.
RELEASE_EDGE = 200e-6
RELEASE_STOP = 500e-6
RELEASE_HOLD = (
    (r"200\.1u 10u 205u 10u .*\)$", "200.1u 10u)"),
    (r"tran 10n 320u", "tran 10n 500u"),
    (r"\nmeas tran before_settled [\s\S]*(?=\n\.endc)", ""),
)
SETTLED_WINDOW = 20e-6
# Recovery is drawn in the 1% band that the wake-up row uses, and printed for a 10 mV band as well.
BAND_FRACTION = 0.01
BAND_ABSOLUTE = 10e-3

# LINE STEP FIGURES, as the deck prints them
LINE_FIGURES = [f"line_{edge}_{load}_{side}_mv" for load in ("1ma", "10ua") for edge in ("up", "down")
                for side in ("rise", "dip")] + ["line_shift_1ma_mv", "line_shift_10ua_mv"]

# TRIM SPREAD
TRIM_CONFIG = "signoff/stringtrim_ldo.toml"
TRIM_CORNERS = ("tt", "ss", "ff")
TRIM_SAMPLES = 30
TRIMMED_PER_SAMPLE = sum(1 for step in trim.SEQUENCE if step[3])
BAND = (1.182, 1.218)
DRAWN = ("error_amp", "beta_ref", "trim_string", "pass_fet", "power_down")

# bench, extra parameters, vectors written out, edits (pattern, replacement), each matching once
RUNS = {
    "wakeup": ("wakeup", "", "v(VOUT) v(xdut.xcore.GATE) v(xdut.xcore.xamplifier.X) v(xdut.xcore.xamplifier.LAG)",
               ()),
    "load_step": ("load_step", "", "v(VOUT) v(loadset)", ()),
    "release": ("load_step", "", "v(VOUT) v(loadset)", RELEASE_HOLD),
    "line_step": ("line_step", "", "v(VOUT) v(input)", ()),
    "loop_10ua": ("loop_gain", ".param iload=1e-5", "loop_db loop_phase", ()),
    "loop_1ma": ("loop_gain", ".param iload=1e-3", "loop_db loop_phase", ()),
}


def edit(text, edits):
    """The text with each pattern replaced. A pattern that matches other than once is an error."""
    for pattern, replacement in edits:
        text, count = re.subn(f"(?m){pattern}", lambda match: replacement, text)
        if count != 1:
            raise ValueError(f"pattern {pattern!r} matched {count} times in the bench")
    return text


def deck(bench, parameters, vectors, output, extracted, edits=()):
    """The bench with its includes written in, every node saved, and its vectors written to a file."""
    path = ROOT / "benches" / f"{bench}.sp"
    text = edit(path.read_text(), edits)
    fixture = (path.parent / "fixture.spice").read_text()
    text = text.replace(".include fixture.spice\n", fixture)
    text = text.replace(".include cells/stringtrim_ldo.spice", f".include {TOP}")
    text = re.sub(r"(?m)^save .*\n", "", text)
    text = text.replace(".endc", f"wrdata {output} {vectors}\n.endc")
    # The last .param wins, so the run's own values go after the bench's defaults.
    text = text.replace(".control", f"{parameters}\n.control", 1)
    # A drawn cell comes in as extracted when its netlist is in the extracted folder.
    cells = [extracted / cell.name if extracted and (extracted / cell.name).exists() else cell
             for cell in sorted((ROOT / "cells").glob("*.spice")) if cell != TOP]
    leaves = "\n".join(f".include {cell}" for cell in cells)
    title, body = text.split("\n", 1)
    header = f".lib {LIBRARY} tt\n.option method=gear\n.temp 27\n.param vdd=1.8\n{leaves}\n"
    return f"{title}\n{header}{body}"


def run(name, work, extracted):
    """One run in its own folder. Returns the written vectors and the log."""
    bench, parameters, vectors, edits = RUNS[name]
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(bench, parameters, vectors, output, extracted, edits))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or not output.exists() or re.search(r"(?m)^\s*Error", log):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return numpy.loadtxt(output), log


# MEASUREMENTS

def printed(log, names):
    """The named figures that a deck printed as name = number, each exactly once."""
    values = {}
    for line in log.splitlines():
        head = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not head or head[1] not in names:
            continue
        try:
            value = float(head[2])
        except ValueError:
            raise ValueError(f"figure {head[1]} is garbled: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {head[1]} is not a number: {line!r}")
        if head[1] in values:
            raise ValueError(f"figure {head[1]} printed twice")
        values[head[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("figures missing from the log: " + ", ".join(missing))
    return values


def printed_values(log, name):
    """Every value printed under one name, in order. A garbled value fails."""
    values = []
    for line in log.splitlines():
        head = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not head or head[1] != name:
            continue
        try:
            values.append(float(head[2]))
        except ValueError:
            raise ValueError(f"figure {name} is garbled: {line!r}") from None
    return values


def release(time, vout, edge, stop, window=SETTLED_WINDOW, fraction=BAND_FRACTION, absolute=BAND_ABSOLUTE):
    """Overshoot after a load release and the time to stay within each band of the settled level.

    The settled level is the mean over the last window before stop. It must itself lie within a tenth of the
    narrower band, or the output has not settled and no recovery time is given."""
    time = numpy.asarray(time, dtype=float)
    vout = numpy.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or len(time) < 2:
        raise ValueError("time and VOUT must be vectors of one length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(vout))):
        raise ValueError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not (time[0] < edge < stop - window and stop <= time[-1]):
        raise ValueError(f"the record from {time[0]} to {time[-1]} s does not hold the edge at {edge} s "
                         f"and the window up to {stop} s")
    before = float(numpy.interp(edge, time, vout))
    after = (time >= edge) & (time <= stop)
    peak_index = numpy.flatnonzero(after)[numpy.argmax(vout[after])]

    tail = (time >= stop - window) & (time <= stop)
    settled = float(numpy.trapezoid(vout[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    bands = {"band_1pct": fraction * settled, "band_10mv": absolute}
    drift = float(numpy.max(numpy.abs(vout[tail] - settled)))
    if drift > min(bands.values()) / 10:
        raise ValueError(f"VOUT moves {drift * 1e3:.2f} mV about its mean over the last {window * 1e6:g} us, "
                         f"so it has not settled by {stop * 1e6:g} us")

    figures = {"before": before, "peak": float(vout[peak_index]), "peak_time": float(time[peak_index]),
               "overshoot": float(vout[peak_index]) - before, "settled": settled}
    for name, band in bands.items():
        outside = numpy.flatnonzero(after & (numpy.abs(vout - settled) > band))
        if len(outside) == 0:
            figures[name] = (band, 0.0)
            continue
        last = outside[-1]
        # The crossing back into the band lies between the last sample outside and the next one.
        error = numpy.abs(vout[last:last + 2] - settled)
        share = (error[0] - band) / (error[0] - error[1])
        crossing = time[last] + share * (time[last + 1] - time[last])
        figures[name] = (band, float(crossing) - edge)
    return figures


def read_trim_logs(folder, corners=TRIM_CORNERS, samples=TRIM_SAMPLES, trimmed=TRIMMED_PER_SAMPLE):
    """Untrimmed and trimmed outputs by corner and sample, from the trim command's log of each run. signoff's values
    file keeps one copy of equal values within a sample, which the trim often prints now that line regulation is
    under a microvolt, so the logs are read instead."""
    outputs = {}
    for corner in corners:
        outputs[corner] = []
        for sample in range(1, samples + 1):
            path = Path(folder) / f"{corner}_sample_{sample}" / "command.log"
            log = path.read_text()
            untrimmed = printed_values(log, "vout_untrimmed")
            values = printed_values(log, "vout_trimmed")
            if len(untrimmed) != 1 or len(values) != trimmed:
                raise ValueError(f"{path} prints {len(untrimmed)} untrimmed and {len(values)} trimmed outputs, "
                                 f"not 1 and {trimmed}")
            if not all(math.isfinite(value) and value > 0 for value in untrimmed + values):
                raise ValueError(f"{path} prints an output that is not a positive number")
            outputs[corner].append((untrimmed[0], values))
    return outputs


def check_extracted(folder, corners=TRIM_CORNERS, samples=TRIM_SAMPLES, cells=DRAWN):
    """Each run's cells file must bring in every drawn cell as extracted."""
    for corner in corners:
        for sample in range(1, samples + 1):
            path = Path(folder) / f"{corner}_sample_{sample}" / "cells.spice"
            heads = set(path.read_text().splitlines())
            flat = [cell for cell in cells if f"* {cell}, extracted by Magic" not in heads]
            if flat:
                raise ValueError(f"{path} does not hold {', '.join(flat)} as extracted")


def run_trim(work, jobs, extracted):
    """Trim every sample at each corner with signoff sim, and read what it leaves."""
    out = work / "trim"
    command = ["signoff", "sim", TRIM_CONFIG, "trim", "--corner", ",".join(TRIM_CORNERS),
               "--samples", str(TRIM_SAMPLES), "-j", str(jobs), "--out", str(out)]
    if not extracted:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}, see {work / 'trim.log'}")
    outputs = read_trim_logs(out / "spec" / "trim")
    if extracted:
        check_extracted(out / "spec" / "trim")
    return outputs


def draw(data, folder, view):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # The first wake from a long power-down, and the re-wake at 31 us after a 1 us sleep
    wake = data["wakeup"]
    settled = wake[numpy.searchsorted(wake[:, 0], 29e-6), 1]
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.5), sharex="col", sharey="row")
    for column, (start, stop, title) in enumerate(((0, 10, "from power-down"), (29, 40, "after a 1 us sleep"))):
        axes[0, column].plot(wake[:, 0] * 1e6, wake[:, 1], label="VOUT")
        axes[0, column].axhspan(settled * 0.99, settled * 1.01, color="0.85", label="1% band")
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].plot(wake[:, 0] * 1e6, wake[:, 3], label="GATE")
        axes[1, column].plot(wake[:, 0] * 1e6, wake[:, 5], label="amplifier output X")
        axes[1, column].plot(wake[:, 0] * 1e6, wake[:, 7], label="lag node")
        axes[1, column].set_xlim(start, stop)
        axes[1, column].set_xlabel("time (us), 1 mA load")
    axes[0, 0].set_ylabel("V")
    axes[1, 0].set_ylabel("V")
    axes[0, 0].legend(loc="lower right", fontsize=8)
    axes[1, 1].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Wake-up, tt, 1.8 V, 27 C, {view}")
    figure.tight_layout()
    figure.savefig(folder / "wakeup.png", dpi=80)

    step = data["load_step"]
    figure, axes = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(step[:, 0] * 1e6, step[:, 1] * 1e3)
    axes[0].set_ylabel("VOUT (mV)")
    axes[1].plot(step[:, 0] * 1e6, step[:, 3] * 1e3)
    axes[1].set_ylabel("load (mA)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_xlim(140, 320)
    axes[0].set_ylim(1150, 1250)
    figure.suptitle(f"Load steps of 10 uA to 1 mA, tt, 1.8 V, 27 C, {view}")
    figure.tight_layout()
    figure.savefig(folder / "load_step.png", dpi=80)

    figure, axes = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, label in (("loop_10ua", "10 uA"), ("loop_1ma", "1 mA")):
        loop = data[name]
        axes[0].semilogx(loop[:, 0], loop[:, 1], label=label)
        axes[1].semilogx(loop[:, 0], loop[:, 3], label=label)
    axes[0].axhline(0, color="0.5", linewidth=0.8)
    axes[1].axhline(-180, color="0.5", linewidth=0.8)
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("phase (degrees)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend()
    figure.suptitle(f"Loop gain by Tian's method, tt, 1.8 V, 27 C, {view}")
    figure.tight_layout()
    figure.savefig(folder / "loop_gain.png", dpi=80)


def draw_line_step(step, folder, view):
    from matplotlib import pyplot

    windows = ((30, 140, "1 mA"), (240, 480, "10 uA"))
    shown = numpy.any([(step[:, 0] >= start * 1e-6) & (step[:, 0] < stop * 1e-6) for start, stop, _ in windows], axis=0)
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.5), sharex="col", sharey="row")
    for column, (start, stop, load) in enumerate(windows):
        axes[0, column].plot(step[:, 0] * 1e6, step[:, 1] * 1e3)
        axes[0, column].set_title(load, fontsize=9)
        axes[1, column].plot(step[:, 0] * 1e6, step[:, 3])
        axes[1, column].set_xlim(start, stop)
        axes[1, column].set_xlabel("time (us)")
    axes[0, 0].set_ylim(step[shown, 1].min() * 1e3 - 2, step[shown, 1].max() * 1e3 + 2)
    axes[0, 0].set_ylabel("VOUT (mV)")
    axes[1, 0].set_ylabel("VIN (V)")
    figure.suptitle(f"Line steps of 1.5 to 1.9 V with 10 us edges, tt, 27 C, {view}")
    figure.tight_layout()
    figure.savefig(folder / "line_step.png", dpi=80)


def draw_release(step, figures, folder, view):
    from matplotlib import pyplot

    edge = RELEASE_EDGE * 1e6
    band, recovery = figures["band_1pct"]
    narrow = figures["band_10mv"][0]
    settled = figures["settled"] * 1e3
    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    axis.axhspan(settled - band * 1e3, settled + band * 1e3, color="0.85", label="1% band")
    for sign in (1, -1):
        axis.axhline(settled + sign * narrow * 1e3, color="0.5", linestyle="--", linewidth=0.8,
                     label="10 mV band" if sign > 0 else None)
    axis.plot(step[:, 0] * 1e6, step[:, 1] * 1e3, label="VOUT")
    axis.axhline(figures["before"] * 1e3, color="C1", linewidth=0.8, label="VOUT before the release")
    peak = figures["peak_time"] * 1e6
    axis.annotate("", xy=(peak, figures["peak"] * 1e3), xytext=(peak, figures["before"] * 1e3),
                  arrowprops={"arrowstyle": "<->", "color": "C3"})
    axis.text(peak + 1, (figures["peak"] + figures["before"]) * 500, f"overshoot {figures['overshoot'] * 1e3:.1f} mV",
              color="C3", fontsize=8, va="center")
    axis.axvline(edge + recovery * 1e6, color="C2", linewidth=0.8)
    axis.text(edge + recovery * 1e6 + 1, settled - band * 1e3 - 3, f"within 1% after {recovery * 1e6:.1f} us",
              color="C2", fontsize=8, va="top")
    axis.set_xlim(edge - 5, edge + max(3 * recovery * 1e6, 40))
    axis.set_ylim(settled - 2 * band * 1e3, figures["peak"] * 1e3 + 5)
    axis.set_xlabel("time (us), load 1 mA to 10 uA at 200 us")
    axis.set_ylabel("VOUT (mV)")
    axis.legend(loc="upper right", fontsize=7)
    figure.suptitle(f"Release from 1 mA to 10 uA, tt, 1.8 V, 27 C, {view}", fontsize=10)
    figure.tight_layout()
    figure.savefig(folder / "release.png", dpi=80)


def draw_trim(outputs, folder, view):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(outputs), figsize=(9, 3.8), sharey=True)
    for axis, (corner, samples) in zip(axes, outputs.items()):
        temp, _, passives = trim.CORNERS[corner]
        numbers = numpy.arange(1, len(samples) + 1)
        axis.axhspan(*BAND, color="0.85", label="specification")
        axis.plot(numbers, [untrimmed for untrimmed, _ in samples], "o", markersize=4, label="code 8")
        for number, (_, trimmed) in zip(numbers, samples):
            axis.plot([number] * len(trimmed), trimmed, "_", color="C1", markersize=5,
                      label="trimmed" if number == 1 else None)
        axis.set_title(f"{corner}, {passives} resistors, trimmed output at {temp:g} C", fontsize=9)
        axis.set_xlabel("mismatch sample")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="lower left", fontsize=7)
    figure.suptitle("Output at code 8 (27 C, 1.8 V, 100 uA) and after trim (1.5 to 1.9 V, 10 uA and 1 mA, "
                    f"corner temperature), {view}", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "trim_spread.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/plots.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", type=Path, help="folder of extracted cell netlists, from signoff extract")
    arguments = parser.parse_args(argv)
    extracted = arguments.extracted.resolve() if arguments.extracted else None
    view = "extracted blocks" if extracted else "schematic"
    work = ROOT / "build" / "plots"
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = dict(zip(RUNS, pool.map(lambda name: run(name, work, extracted), RUNS)))
    data = {name: waveform for name, (waveform, _) in runs.items()}

    line = printed(runs["line_step"][1], LINE_FIGURES)
    for name in LINE_FIGURES:
        print(f"{name} = {line[name]:.3f}")
    held = data["release"]
    figures = release(held[:, 0], held[:, 1], RELEASE_EDGE, RELEASE_STOP)
    print(f"release_overshoot_mv = {figures['overshoot'] * 1e3:.3f}")
    print(f"release_recovery_us = {figures['band_1pct'][1] * 1e6:.3f}")
    print(f"release_recovery_10mv_us = {figures['band_10mv'][1] * 1e6:.3f}")

    outputs = run_trim(work, arguments.jobs, extracted)
    for corner, samples in outputs.items():
        untrimmed = [value for value, _ in samples]
        trimmed = [value for _, values in samples for value in values]
        print(f"trim {corner}: code 8 {min(untrimmed):.4f} to {max(untrimmed):.4f} V, "
              f"trimmed {min(trimmed):.4f} to {max(trimmed):.4f} V, {len(samples)} samples")

    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    draw(data, out, view)
    draw_line_step(data["line_step"], out, view)
    draw_release(held, figures, out, view)
    draw_trim(outputs, out, view)
    return 0


if __name__ == "__main__":
    sys.exit(main())
