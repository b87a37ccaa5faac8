import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
TOP = ROOT / "cells" / "stringtrim_ldo.spice"

# bench, extra parameters, vectors written out
RUNS = {
    "wakeup": ("wakeup", "", "v(VOUT) v(xdut.xcore.GATE) v(xdut.xcore.xamplifier.X) v(xdut.xcore.xamplifier.LAG)"),
    "load_step": ("load_step", "", "v(VOUT) v(loadset)"),
    "loop_10ua": ("loop_gain", ".param iload=1e-5", "loop_db loop_phase"),
    "loop_1ma": ("loop_gain", ".param iload=1e-3", "loop_db loop_phase"),
}


def deck(bench, parameters, vectors, output, extracted):
    """The bench with its includes written in, every node saved, and its vectors written to a file."""
    path = ROOT / "benches" / f"{bench}.sp"
    text = path.read_text()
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


def run(name, folder, extracted):
    bench, parameters, vectors = RUNS[name]
    output = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(deck(bench, parameters, vectors, output, extracted))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.exists() or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return numpy.loadtxt(output)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/plots.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", type=Path, help="folder of extracted cell netlists, from signoff extract")
    arguments = parser.parse_args(argv)
    extracted = arguments.extracted.resolve() if arguments.extracted else None
    view = "extracted core" if extracted else "schematic"
    work = ROOT / "build" / "plots"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        data = dict(zip(RUNS, pool.map(lambda name: run(name, work, extracted), RUNS)))
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    draw(data, out, view)
    return 0


if __name__ == "__main__":
    sys.exit(main())
