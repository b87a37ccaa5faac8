from pathlib import Path

import pytest

from stringtrim import macro_loop

CASES = Path(__file__).parent / "cases"


def opened(case="macro_extracted.spice"):
    return macro_loop.open_macro((CASES / case).read_text())


def test_feedback_opened_at_the_pair_gates_only():
    netlist, _ = opened()
    lines = netlist.splitlines()
    assert lines[0] == (".subckt stringtrim_core VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 xcore_FB "
                        "fb_amplifier")
    moved = [line.split()[0] for line in lines if " fb_amplifier " in f" {line} " and not line.startswith(".")]
    assert moved == ["X0", "X1", "X2", "X3"]
    # the reference side, the dummies and the string keep their nets
    assert sum(" VREF " in line for line in lines[1:]) == 4
    assert any(line.startswith("X52 xcore_FB xcore_xstring_tap8") for line in lines)


def test_gate_to_feedback_capacitance_known_answer():
    # 0.35 fF written GATE first and 0.15 fF written FB first, the capacitors to VSS left out
    _, coupling = opened()
    assert coupling == pytest.approx(0.5e-15, rel=1e-9)


def test_capacitance_in_both_orders():
    lines = ["C0 a b 2e-15", "C1 b a 1f", "C2 a c 5f"]
    assert macro_loop.capacitance(lines, "a", "b") == (pytest.approx(3e-15), 2)
    assert macro_loop.capacitance(lines, "b", "a") == (pytest.approx(3e-15), 2)


@pytest.mark.parametrize("case", ["macro_extracted_garbled.spice", "macro_extracted_three_units.spice"])
def test_garbled_or_short_netlist_fails(case):
    with pytest.raises(macro_loop.MacroError):
        opened(case)


def test_netlist_without_the_macro_fails():
    with pytest.raises(macro_loop.MacroError):
        macro_loop.open_macro(".subckt other A B\n.ends\n")
