from pathlib import Path

import pytest

from stringtrim import trim

CASES = Path(__file__).parent / "cases"
DEFAULT_OUTPUT = 1.2 * 1.002


def untrimmed_for(ideal_code):
    """Output at code 8 whose exact correction is the given fractional code."""
    return DEFAULT_OUTPUT / (1 + (-3.0 + 0.4 * ideal_code) / 100)


# CODE PICK

@pytest.mark.parametrize("untrimmed, code", [
    (DEFAULT_OUTPUT * 1.012, 5),
    (DEFAULT_OUTPUT * 0.988, 11),
    (DEFAULT_OUTPUT, 8),
    (untrimmed_for(0.6), 1),
    (untrimmed_for(14.4), 14),
])
def test_known_error_gives_known_code(untrimmed, code):
    assert trim.pick_code(untrimmed) == (code, False)


def test_predicted_output_spans_the_tap_table():
    assert trim.predicted(DEFAULT_OUTPUT, 0) == pytest.approx(1.164, abs=1e-9)
    assert trim.predicted(DEFAULT_OUTPUT, 15) == pytest.approx(1.236, abs=1e-9)


@pytest.mark.parametrize("ideal, result", [
    (-0.4, (0, False)),
    (-0.6, (0, True)),
    (-20, (0, True)),
    (15.4, (15, False)),
    (15.6, (15, True)),
    (30, (15, True)),
])
def test_span_ends_clamp(ideal, result):
    assert trim.pick_code(untrimmed_for(ideal)) == result


def test_clamp_is_reported(capsys):
    assert trim.report_code(DEFAULT_OUTPUT * 1.05) == 0
    output = capsys.readouterr()
    assert output.out == f"vout_untrimmed = {DEFAULT_OUTPUT * 1.05:.6f}\ntrim_code = 0\ntrim_clamped = 1\n"
    assert "clamped to code 0" in output.err


@pytest.mark.parametrize("untrimmed", [0.0, -1.2, float("nan")])
def test_unusable_output_is_refused(untrimmed):
    with pytest.raises(ValueError):
        trim.pick_code(untrimmed)


# WORST ERROR

@pytest.mark.parametrize("values, worst", [((1.195, 1.209), 0.75), ((1.19, 1.203), 0.8333333)])
def test_worst_error_in_both_orders(values, worst):
    assert trim.worst_error_pct(values) == pytest.approx(worst)
    assert trim.worst_error_pct(values[::-1]) == pytest.approx(worst)


# DECK

def test_code_bits_reach_the_pins_lowest_first():
    assert ".param bench_bit0=1 bench_bit1=0 bench_bit2=1 bench_bit3=0" in trim.bench("h", "n", 5)
    lines, _, temperatures = trim.apply_control(5, 85.0)
    assert [line for line in lines if "bench_bit" in line] == [
        "alterparam bench_bit0=1", "alterparam bench_bit1=0", "alterparam bench_bit2=1", "alterparam bench_bit3=0"]
    assert temperatures == [27.0, 27.0, 85.0]


# SIMULATOR OUTPUT

def test_log_is_read():
    _, measures, temperatures = trim.measure_control()
    values = trim.read_run((CASES / "trim_measure.log").read_text(), measures, temperatures)
    assert values == {"vout_untrimmed": 1.234282, "temp_untrimmed": 27.0}


@pytest.mark.parametrize("case, message", [
    ("trim_measure_missing.log", "missing.*vout_untrimmed"),
    ("trim_measure_cut.log", "vout_untrimmed is garbled"),
    ("trim_measure_nan.log", "vout_untrimmed is garbled"),
    ("trim_measure_repeated.log", "vout_untrimmed appears twice"),
    ("trim_measure_aborted.log", "Timestep too small"),
    ("trim_measure_window.log", "vout_untrimmed ran from"),
])
def test_bad_log_fails(case, message):
    _, measures, temperatures = trim.measure_control()
    with pytest.raises(trim.SimulationError, match=message):
        trim.read_run((CASES / case).read_text(), measures, temperatures)


def test_wrong_temperature_fails():
    _, measures, temperatures = trim.apply_control(5, 85.0)
    with pytest.raises(trim.SimulationError, match=r"analyses at \[27.0, 27.0, 27.0\] C"):
        trim.read_run((CASES / "trim_apply_temperature.log").read_text(), measures, temperatures)


@pytest.mark.parametrize("recheck, kept", [(1.20009, True), (1.19991, True), (1.20011, False), (1.19989, False)])
def test_draw_must_be_kept(recheck, kept):
    if kept:
        trim.check_same_draw(1.2, recheck)
    else:
        with pytest.raises(trim.SimulationError, match="mismatch draw was not kept"):
            trim.check_same_draw(1.2, recheck)
