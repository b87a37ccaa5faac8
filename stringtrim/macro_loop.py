import argparse
import os
import re
import sys
from pathlib import Path

from stringtrim.model import FitError, bench_deck, printed, simulate
from stringtrim.trim import prepare

# INPUT PAIR UNIT
# The pair's devices on FB are found by their size and by their own well, which is TAIL and not VIN.
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
PAIR_SIZE = {"w": 4.0, "l": 1.0}
PAIR_UNITS = 4
# PASS UNIT, whose gates are GATE
PASS_MODEL = "sky130_fd_pr__pfet_01v8"
PASS_SIZE = {"w": 6.0, "l": 0.25}
PASS_UNITS_LEAST = 40

CELL = "stringtrim_ldo"
OPENED = "stringtrim_core"
AMPLIFIER_SIDE = "fb_amplifier"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MacroError(Exception):
    pass


def subcircuit(text, cell):
    """The lines of one subcircuit, continuations joined, from .subckt to .ends."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise MacroError(f"the netlist holds {len(start)} subcircuits named {cell}, expected one")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise MacroError(f"subcircuit {cell} has no .ends")
    return lines[start[0]:end + 1]


def mos(line):
    """(name, drain, gate, source, body, model, sizes) of a MOS line, or None for another element."""
    words = line.split()
    if not words or words[0][0] not in "xXmM" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
        return None
    if "fet" not in words[5]:
        return None
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            continue
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


def sized(device, model, size):
    return device[5] == model and all(abs(device[6].get(key, -1) - value) < 1e-6 for key, value in size.items())


def feedback_net(lines, reference):
    """FB: the one gate net of the pair's units other than the reference input, with exactly PAIR_UNITS units."""
    gates = {}
    for device in filter(None, map(mos, lines)):
        name, drain, gate, source, body, model, sizes = device
        if sized(device, PAIR_MODEL, PAIR_SIZE) and body != "VIN" and gate != body:
            gates.setdefault(gate, []).append(name)
    candidates = {net: names for net, names in gates.items() if net != reference}
    if len(candidates) != 1:
        raise MacroError(f"pair units by gate net: {sorted((net, len(names)) for net, names in gates.items())}, "
                         f"expected one net besides {reference}")
    net, names = candidates.popitem()
    if len(names) != PAIR_UNITS:
        raise MacroError(f"{len(names)} pair units on {net}, expected {PAIR_UNITS}")
    return net, names


def gate_net(lines):
    gates = {}
    for device in filter(None, map(mos, lines)):
        if sized(device, PASS_MODEL, PASS_SIZE) and device[1] != device[2]:
            gates.setdefault(device[2], []).append(device[0])
    nets = [net for net, names in gates.items() if len(names) >= PASS_UNITS_LEAST]
    if len(nets) != 1:
        raise MacroError(f"pass units by gate net: {sorted((net, len(names)) for net, names in gates.items())}, "
                         f"expected one net with at least {PASS_UNITS_LEAST}")
    return nets[0]


def capacitance(lines, a, b):
    """Sum of the extracted capacitors between nets a and b, in farads."""
    total, found = 0.0, 0
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC" or {words[1], words[2]} != {a, b}:
            continue
        match = re.fullmatch(rf"({NUMBER})([fpnum]?)(?:[fF])?", words[3])
        if not match:
            raise MacroError(f"capacitor value not read: {line}")
        total += float(match[1]) * SCALE[match[2]]
        found += 1
    return total, found


def open_macro(text, reference="VREF"):
    """The extracted macro as the loop-gain bench's core: FB opened at the pair's gates, the string's side brought
    out as FBSTRING and the amplifier's side as FBAMP. Returns the netlist and the GATE-to-FB capacitance."""
    lines = subcircuit(text, CELL)
    feedback, pair = feedback_net(lines, reference)
    gate = gate_net(lines)
    coupling, _ = capacitance(lines, gate, feedback)
    opened = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            opened.append(" ".join([".subckt", OPENED] + words[2:] + [feedback, AMPLIFIER_SIDE]))
        elif words[0] in pair:
            words[2] = AMPLIFIER_SIDE
            opened.append(" ".join(words))
        else:
            opened.append(line)
    return "\n".join(opened) + "\n", coupling


def run(folder, header, netlist, load):
    prepare(folder)
    text = Path(netlist).read_text()
    opened, coupling = open_macro(text)
    # The rest of the extracted netlist (the kit's subcircuits, if any) stays as written.
    (folder / "macro_opened.spice").write_text(text + "\n" + opened)
    deck = bench_deck("loop_gain", [f".include {header}"], f".include {folder / 'macro_opened.spice'}")
    deck, count = re.subn(r"(?m)^(\.param .*\biload=)\S+", rf"\g<1>{load:g}", deck)
    if count != 1:
        raise MacroError("the loop_gain deck has no .param line with iload")
    log = simulate(folder, "loop_gain_macro", deck)
    print(f"pm_deg = {printed(log, 'pm_deg'):.3f}")
    print(f"f_c_khz = {printed(log, 'f_c_khz'):.3f}")
    print(f"gate_fb_ff = {coupling * 1e15:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stringtrim.macro_loop",
                                     description="Loop gain of the extracted macro, with FB opened at the input "
                                                 "pair's gates, at one corner and load under signoff.")
    parser.parse_args(argv)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_ILOAD")
    missing = [name for name in names if name not in os.environ]
    try:
        if missing:
            raise MacroError("run under signoff, with " + ", ".join(missing) + " set")
        run(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_ILOAD"]))
    except (MacroError, FitError, ValueError) as error:
        print(f"macro_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
