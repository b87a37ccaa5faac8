import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DEVICES = ("pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt")
CORNERS = {"tt": 27, "ss": -20, "ff": 85}
LENGTHS = {
    "pfet_01v8": (0.15, 0.18, 0.25, 0.5, 1, 2, 4),
    "pfet_01v8_lvt": (0.35, 0.5, 1, 2, 4, 8),
    "nfet_01v8": (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8),
    "nfet_01v8_lvt": (0.15, 0.25, 0.5, 1, 2, 4, 8),
}
WIDTH = 4.0
VDS = 0.6
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gds_id", "cgg_per_w", "cgd_per_w", "vth")
FIELDS = ("gm", "gds", "cgg", "cgd", "vth")

DECK = """* gm/ID sweep of {device} at {corner}
.lib {library} {corner}
.temp {temp}
.param lsweep={length}
xdut d g s b sky130_fd_pr__{device} w={width} l={{lsweep}} ad={area} as={area} pd={perimeter} ps={perimeter}
vd d 0 {vd}
vg g 0 0
vs s 0 0
vb b 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{saves}
dc vg 0 {vgmax} {vgstep}
wrdata {output} {vectors}
.endc
.end
"""


def library():
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")


def sweep(device, corner, length, folder):
    """One ngspice run: |Vgs| from 0 to 1.8 V at |Vds| = VDS. Returns the table rows."""
    polarity = -1 if device.startswith("p") else 1
    instance = f"@m.xdut.msky130_fd_pr__{device}"
    names = ["vd#branch"] + [f"{instance}[{field}]" for field in FIELDS]
    stem = f"{device}_{corner}_{length}"
    output = folder / f"{stem}.dat"
    deck = DECK.format(device=device, corner=corner, library=library(), temp=CORNERS[corner], length=length,
                       width=WIDTH, area=WIDTH * 0.29, perimeter=2 * (WIDTH + 0.29), vd=polarity * VDS,
                       vgmax=polarity * 1.8, vgstep=polarity * 0.01, saves="save " + " ".join(names), output=output,
                       vectors=" ".join(names))
    (folder / f"{stem}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed for {stem}: {done.stdout[-400:]} {done.stderr[-400:]}")
    rows = []
    lines = output.read_text().split("\n")
    for line in lines[1:]:
        if not line.strip():
            continue
        numbers = [float(word) for word in line.split()]
        vgs, current, gm, gds, cgg, cgd, vth = numbers
        current = abs(current)
        if current < 1e-15:
            continue
        rows.append((length, abs(vgs), current / WIDTH, gm / current, gds / current, cgg / WIDTH,
                     abs(cgd) / WIDTH, abs(vth)))
    if len(rows) < 100:
        raise RuntimeError(f"sweep {stem} gave {len(rows)} rows")
    return rows


def build(folder, jobs):
    folder = Path(folder)
    runs = (folder / "runs").resolve()
    runs.mkdir(parents=True, exist_ok=True)
    (runs / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    tasks = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS[device]]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: sweep(*task, runs), tasks))
    tables = {}
    for (device, corner, _), rows in zip(tasks, results):
        tables.setdefault((device, corner), []).extend(rows)
    for (device, corner), rows in tables.items():
        with open(folder / f"{device}_{corner}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
    return sorted(tables)


def load(device, corner, folder="build/gmid"):
    with open(Path(folder) / f"{device}_{corner}.csv") as handle:
        return [dict(zip(COLUMNS, map(float, row))) for row in list(csv.reader(handle))[1:]]


def lookup(device, corner, length, gm_id, folder="build/gmid"):
    """The table row at this length where gm/ID falls through the given value, interpolated in Vgs.

    The search runs down from strong inversion, because leakage makes gm/ID rise again at the bottom of the sweep.
    """
    rows = [row for row in load(device, corner, folder) if abs(row["l_um"] - length) < 1e-9]
    if not rows:
        raise KeyError(f"{device} at {corner} has no length {length} um in the table")
    for low, high in reversed(list(zip(rows, rows[1:]))):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}
    raise ValueError(f"gm/ID of {gm_id} is outside the {device} {corner} table at L = {length} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables under build/gmid.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--show", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print one interpolated row of a built table")
    arguments = parser.parse_args(argv)
    if arguments.show:
        device, corner, length, gm_id = arguments.show
        row = lookup(device, corner, float(length), float(gm_id), arguments.out)
        print(" ".join(f"{key}={value:.4g}" for key, value in row.items()))
        return 0
    for device, corner in build(arguments.out, arguments.jobs):
        print(f"{arguments.out}/{device}_{corner}.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
