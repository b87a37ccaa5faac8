from pathlib import Path

import numpy
import pytest

from stringtrim import plots

CASES = Path(__file__).parent / "cases"
US = 1e-6


def waveform(points, step=0.01):
    """VOUT through the given (us, V) corners on a 10 ns grid, up to 400 us."""
    time = numpy.arange(0, 400 + step / 2, step) * US
    corners = numpy.array(points, dtype=float)
    return time, numpy.interp(time, corners[:, 0] * US, corners[:, 1])


# A release at 200 us from 1.200 V: up to 1.230 V in 1 us, down at 1 mV/us to 1.210 V at 221 us.
RELEASE = [(0, 1.200), (200, 1.200), (201, 1.230), (221, 1.210), (400, 1.210)]


# LINE STEP FIGURES

def test_line_figures_are_read():
    values = plots.printed((CASES / "line_step.log").read_text(), plots.LINE_FIGURES)
    assert values["line_up_1ma_rise_mv"] == 4.0
    assert values["line_down_1ma_dip_mv"] == 3.7
    assert values["line_shift_1ma_mv"] == 3.1
    assert values["line_shift_10ua_mv"] == -2.6
    assert len(values) == len(plots.LINE_FIGURES) == 10


@pytest.mark.parametrize("case", ["line_step_missing", "line_step_garbled", "line_step_nan", "line_step_repeated"])
def test_bad_line_log_fails(case):
    with pytest.raises(ValueError):
        plots.printed((CASES / f"{case}.log").read_text(), plots.LINE_FIGURES)


def test_empty_line_log_fails():
    with pytest.raises(ValueError):
        plots.printed("", plots.LINE_FIGURES)


# RELEASE

def test_release_known_answer():
    time, vout = waveform(RELEASE)
    figures = plots.release(time, vout, 200 * US, 400 * US)
    assert figures["before"] == pytest.approx(1.200, abs=1e-9)
    assert figures["overshoot"] == pytest.approx(0.030, abs=1e-6)
    assert figures["peak_time"] == pytest.approx(201 * US, abs=1e-9)
    assert figures["settled"] == pytest.approx(1.210, abs=1e-9)
    # 1% of 1.210 V is 12.1 mV, left at 1.2221 V, 7.9 us after the peak
    band, recovery = figures["band_1pct"]
    assert band == pytest.approx(0.0121, abs=1e-9)
    assert recovery == pytest.approx(8.9 * US, abs=0.02 * US)
    band, recovery = figures["band_10mv"]
    assert band == 0.010
    assert recovery == pytest.approx(11.0 * US, abs=0.02 * US)


def test_release_from_a_later_edge():
    shifted = [(time + 30, value) for time, value in RELEASE[1:-1]]
    time, vout = waveform([(0, 1.200)] + shifted + [(400, 1.210)])
    figures = plots.release(time, vout, 230 * US, 400 * US)
    assert figures["band_1pct"][1] == pytest.approx(8.9 * US, abs=0.02 * US)


def test_dip_is_no_overshoot():
    time, vout = waveform([(time, 2.4 - value) for time, value in RELEASE])
    figures = plots.release(time, vout, 200 * US, 400 * US)
    assert figures["overshoot"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settled"] == pytest.approx(1.190, abs=1e-9)
    # 1% of 1.190 V is 11.9 mV, so the exit comes 8.1 us after the trough
    assert figures["band_1pct"][1] == pytest.approx(9.1 * US, abs=0.02 * US)
    assert figures["band_10mv"][1] == pytest.approx(11.0 * US, abs=0.02 * US)


def test_output_inside_the_band_recovers_at_once():
    time, vout = waveform([(0, 1.210), (200, 1.210), (201, 1.215), (206, 1.210), (400, 1.210)])
    figures = plots.release(time, vout, 200 * US, 400 * US)
    assert figures["overshoot"] == pytest.approx(0.005, abs=1e-6)
    assert figures["band_1pct"][1] == 0.0
    assert figures["band_10mv"][1] == 0.0


@pytest.mark.parametrize("first, second", [(0.030, 0.020), (0.020, 0.030)])
def test_highest_peak_and_last_exit_in_either_order(first, second):
    points = [(0, 1.200), (200, 1.200), (201, 1.210 + first), (211, 1.210), (230, 1.210), (231, 1.210 + second),
              (241, 1.210), (400, 1.210)]
    time, vout = waveform(points)
    figures = plots.release(time, vout, 200 * US, 400 * US)
    assert figures["overshoot"] == pytest.approx(0.010 + max(first, second), abs=1e-6)
    assert figures["peak_time"] == pytest.approx((201 if first > second else 231) * US, abs=1e-9)
    # the second bump leaves the 10 mV band last, at a third or two thirds of its 10 us fall
    exit_time = 231 + 10 * (1 - 0.010 / second)
    assert figures["band_10mv"][1] == pytest.approx((exit_time - 200) * US, abs=0.02 * US)


@pytest.mark.parametrize("stop, window", [(215, 5), (400, 20)])
def test_unsettled_output_fails(stop, window):
    # still falling at 1 mV/us at 215 us, and drifting at 0.2 mV/us up to 400 us
    time, vout = waveform([(0, 1.200), (200, 1.200), (201, 1.230), (221, 1.210), (222, 1.230), (400, 1.190)])
    with pytest.raises(ValueError, match="not settled"):
        plots.release(time, vout, 200 * US, stop * US, window=window * US)


@pytest.mark.parametrize("edge, stop", [(-1 * US, 400 * US), (200 * US, 500 * US), (390 * US, 400 * US)])
def test_edge_or_window_outside_the_record_fails(edge, stop):
    time, vout = waveform(RELEASE)
    with pytest.raises(ValueError):
        plots.release(time, vout, edge, stop)


def test_garbled_waveform_fails():
    time, vout = waveform(RELEASE)
    broken = vout.copy()
    broken[30000] = numpy.nan
    with pytest.raises(ValueError):
        plots.release(time, broken, 200 * US, 400 * US)
    with pytest.raises(ValueError):
        plots.release(time, vout[:-1], 200 * US, 400 * US)
    with pytest.raises(ValueError):
        plots.release(time[::-1], vout, 200 * US, 400 * US)
    with pytest.raises(ValueError):
        plots.release([], [], 200 * US, 400 * US)


def test_release_copy_holds_the_light_load():
    text = plots.edit((plots.ROOT / "benches" / "load_step.sp").read_text(), plots.RELEASE_HOLD)
    assert "200u 1m 200.1u 10u)\n" in text
    assert "205.1u" not in text
    assert "tran 10n 500u\n" in text
    assert "meas " not in text and "print " not in text


@pytest.mark.parametrize("pattern", [r"tran 10n 999u", r"^\.end"])
def test_edit_that_misses_or_repeats_fails(pattern):
    with pytest.raises(ValueError):
        plots.edit("tran 10n 320u\n.endc\n.end\n", [(pattern, "")])


# TRIM LOGS

def test_trim_logs_are_read():
    outputs = plots.read_trim_logs(CASES / "trim_runs", corners=("tt",), samples=2, trimmed=3)
    assert outputs["tt"] == [(1.205749, [1.196637, 1.196637, 1.202205]), (1.186773, [1.203058, 1.199414, 1.201])]


@pytest.mark.parametrize("corners, samples, trimmed", [(("tt", "ss"), 2, 3), (("tt",), 3, 3), (("tt",), 2, 2),
                                                       (("tt",), 2, 4)])
def test_missing_corner_sample_or_value_fails(corners, samples, trimmed):
    with pytest.raises((ValueError, FileNotFoundError)):
        plots.read_trim_logs(CASES / "trim_runs", corners=corners, samples=samples, trimmed=trimmed)


def test_garbled_trim_log_fails():
    with pytest.raises(ValueError):
        plots.read_trim_logs(CASES / "trim_runs_garbled", corners=("tt",), samples=1, trimmed=3)


def test_extracted_runs_pass():
    plots.check_extracted(CASES / "trim_runs", corners=("tt",), samples=2)


def test_schematic_cell_fails():
    with pytest.raises(ValueError, match="beta_ref"):
        plots.check_extracted(CASES / "trim_runs_schematic", corners=("tt",), samples=2)


def test_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        plots.check_extracted(CASES / "trim_runs", corners=("tt",), samples=3)
