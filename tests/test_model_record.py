from pathlib import Path

import numpy
import pytest

from stringtrim import model_record

CASES = Path(__file__).parent / "cases"


def test_conditions_read_from_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include x.spice\n.option seed=1 method=gear\n.temp -20\n.param vdd=1.5\n")
    assert model_record.corner_conditions(header) == (-20.0, 1.5)


@pytest.mark.parametrize("text", ["", ".temp 27\n", ".temp 27\n.temp 85\n.param vdd=1.8\n"])
def test_header_without_one_temperature_and_supply_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(model_record.RecordError):
        model_record.corner_conditions(header)


def test_transistor_values_known_answer():
    wakes, margins = model_record.transistor_values(CASES / "model_values.csv")
    assert wakes["ss"] == [5.97, 0.55, 0.80, 1.90, 4.07, 5.38]
    assert margins["ff"] == {"1e-05": 65.6, "0.001": 63.3}


@pytest.mark.parametrize("case", ["model_values_short.csv", "model_values_garbled.csv", "absent.csv"])
def test_transistor_values_missing_or_garbled_fail(case):
    with pytest.raises(model_record.RecordError):
        model_record.transistor_values(CASES / case)


def test_worst_in_either_order():
    assert model_record.worst([3.07, 5.97]) == 5.97
    assert model_record.worst([5.97, 3.07]) == 5.97
    with pytest.raises(model_record.RecordError):
        model_record.worst([])


def settling(start=10e-6, tau=1e-6, stop=60e-6):
    time = numpy.linspace(0, stop, 60001)
    vout = numpy.where(time < start, 0.0, 1.2 * (1 - numpy.exp(-(time - start) / tau)))
    return time, vout


def test_settle_time_known_answer():
    time, vout = settling()
    # 1% of the final value is reached after ln(100) time constants
    assert model_record.settle_times(time, vout, [10e-6], [60e-6]) == pytest.approx([4.605e-6], rel=1e-3)


def test_settle_time_follows_the_time_constant():
    time, vout = settling(tau=2e-6)
    assert model_record.settle_times(time, vout, [10e-6], [60e-6]) == pytest.approx([9.21e-6], rel=1e-3)


def test_unsettled_wake_fails():
    time, vout = settling(tau=20e-6)
    with pytest.raises(model_record.RecordError):
        model_record.settle_times(time, vout, [10e-6], [60e-6])
