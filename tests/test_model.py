import math
from pathlib import Path

import numpy
import pytest

from stringtrim import model

CASES = Path(__file__).parent / "cases"


# EXTRACTED DEVICES

NETLIST = """\
.subckt error_amp VIN VSS INP INN GATE IBIAS EN ENB
X36 sd x VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.25
X59 VIN p GATE VIN sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X60 GATE p VIN VIN sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X61 VIN p GATE VIN sky130_fd_pr__pfet_01v8 w=10 l=1
.ends
.subckt other A B
X1 GATE p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1
.ends
"""


def test_fingers_with_swapped_drain_add_up():
    devices = model.find_devices(NETLIST, "error_amp", "sky130_fd_pr__pfet_01v8_lvt", "p", ("GATE", "VIN"), 20)
    assert devices == ["x59", "x60"]
    assert model.current_vectors("xamplifier", devices, "sky130_fd_pr__pfet_01v8_lvt")[0] == \
        "@m.xamplifier.x59.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_one_device_found_by_its_nets():
    assert model.find_devices(NETLIST, "error_amp", "sky130_fd_pr__nfet_01v8_lvt", "x", ("sd", "VSS"), 20) == ["x36"]


@pytest.mark.parametrize("gate, width", [("p", 10), ("x", 20), ("q", 20)])
def test_wrong_width_or_missing_device_fails(gate, width):
    with pytest.raises(model.FitError):
        model.find_devices(NETLIST, "error_amp", "sky130_fd_pr__pfet_01v8_lvt", gate, ("GATE", "VIN"), width)


# CLASS-AB LAW

def class_ab_sweep(i_idle=5e-6, x_idle=0.43, v_sink=0.05, floor=4e-6, v_source=0.025):
    x = numpy.linspace(0.3, 0.7, 401)
    sink, source = model.class_ab_currents(x, i_idle, x_idle, v_sink, floor, v_source)
    return x, sink, source


def test_class_ab_law_is_recovered():
    x, sink, source = class_ab_sweep()
    x_full = 0.43 + 0.05 * math.log(6)
    values = model.fit_class_ab(x, sink, source, 0.435, x_full)
    assert values["i_idle"] == pytest.approx(5e-6, rel=1e-3)
    assert values["x_idle"] == pytest.approx(0.43, abs=1e-4)
    assert values["v_sink"] == pytest.approx(0.05, rel=1e-2)
    assert values["sink_full"] == pytest.approx(30e-6, rel=1e-2)
    # The floor is read at full load, where the source still lies a little above it, so it comes out a little high
    # and the slope's e-fold a little short.
    assert values["i_source_floor"] == pytest.approx(4e-6, rel=1e-2)
    assert values["v_source"] == pytest.approx(0.025, rel=5e-2)


def test_class_ab_law_follows_a_doubled_idle():
    x, sink, source = class_ab_sweep(i_idle=10e-6, floor=8e-6)
    assert model.fit_class_ab(x, sink, source, 0.435, 0.52)["i_idle"] == pytest.approx(10e-6, rel=1e-3)


def test_class_ab_with_sink_and_source_swapped_fails():
    x, sink, source = class_ab_sweep()
    with pytest.raises(model.FitError):
        model.fit_class_ab(x, source, sink, 0.435, 0.52)


def test_class_ab_with_full_load_below_balance_fails():
    x, sink, source = class_ab_sweep()
    with pytest.raises(model.FitError):
        model.fit_class_ab(x, sink, source, 0.435, 0.40)


# FIRST STAGE

def first_stage_sweep(gm1=20e-6, i_tail=2e-6, offset=1e-3, middle=0.1e-6, span=0.3):
    vd = numpy.linspace(-span, span, 1201)
    return vd, i_tail * numpy.tanh(gm1 * (vd - offset) / i_tail) + middle


def test_first_stage_is_recovered():
    values = model.fit_first_stage(*first_stage_sweep())
    assert values["gm1"] == pytest.approx(20e-6, rel=1e-2)
    assert values["i_tail"] == pytest.approx(2e-6, rel=1e-3)
    assert values["v_offset"] == pytest.approx(1e-3, abs=1e-5)


def test_first_stage_sign_of_offset_is_kept():
    assert model.fit_first_stage(*first_stage_sweep(offset=-2e-3))["v_offset"] == pytest.approx(-2e-3, abs=1e-5)


def test_first_stage_sweep_in_either_order():
    vd, current = first_stage_sweep()
    assert model.fit_first_stage(vd[::-1], current[::-1])["gm1"] == pytest.approx(20e-6, rel=1e-2)


def test_first_stage_inverted_fails():
    vd, current = first_stage_sweep()
    with pytest.raises(model.FitError):
        model.fit_first_stage(vd, -current)


def test_first_stage_wide_tanh_is_recovered_over_the_whole_sweep():
    values = model.fit_first_stage(*first_stage_sweep(gm1=19e-6, i_tail=2.6e-6, span=model.FB_SPAN))
    assert values["gm1"] == pytest.approx(19e-6, rel=1e-2)
    assert values["i_tail"] == pytest.approx(2.6e-6, rel=1e-3)


def test_first_stage_without_plateau_fails():
    with pytest.raises(model.FitError):
        model.fit_first_stage(*first_stage_sweep(span=0.05))


# CURRENT INTO X AT BALANCE

def rest_sweep():
    x = numpy.arange(0.25, 0.8, 2e-3)
    return x, model.rest_current(x, 0.43, 30e-9, 0.12, -80e-9), numpy.full_like(x, 0.5)


def test_rest_known_answer():
    x, current, headroom = rest_sweep()
    values = model.fit_rest(x, current, 0.43, 0.52, headroom)
    assert values["i_rest"] == pytest.approx(30e-9, rel=1e-3)
    assert values["v_rest"] == pytest.approx(0.12, rel=1e-3)
    assert values["i_rest_offset"] == pytest.approx(-80e-9, rel=1e-3)


def test_rest_leaves_out_points_where_gate_reached_vin():
    x, current, headroom = rest_sweep()
    pinned = x < 0.37
    current[pinned] += 40e-9
    headroom[pinned] = 1e-3
    assert model.fit_rest(x, current, 0.43, 0.52, headroom)["v_rest"] == pytest.approx(0.12, rel=1e-3)
    with pytest.raises(model.FitError):
        model.fit_rest(x, current, 0.43, 0.52, numpy.full_like(x, 0.5))


def test_rest_with_garbled_or_unpaired_input_fails():
    x, current, headroom = rest_sweep()
    with pytest.raises(model.FitError):
        model.fit_rest(x, current, 0.43, 0.52, headroom[:-1])
    current[100] = numpy.nan
    with pytest.raises(model.FitError):
        model.fit_rest(x, current, 0.43, 0.52, headroom)


# LAG NETWORK

def test_lag_network_is_recovered():
    frequency = numpy.logspace(1, 8, 141)
    admittance = model.lag_admittance(frequency, 0.5e-6, 150e-15, 375e3, 10.9e-12)
    values = model.fit_lag(frequency, admittance)
    assert values["r_lag"] == pytest.approx(375e3, rel=1e-3)
    assert values["c_lag"] == pytest.approx(10.9e-12, rel=1e-3)
    assert values["g_x"] == pytest.approx(0.5e-6, rel=1e-2)
    assert values["c_x"] == pytest.approx(150e-15, rel=1e-2)


def test_lag_network_on_a_plain_resistor_fails():
    frequency = numpy.logspace(1, 8, 141)
    admittance = numpy.full(frequency.shape, 1e-6) + 0j
    admittance[::2] *= -1
    with pytest.raises(model.FitError):
        model.fit_lag(frequency, admittance)


# PASS DEVICE

def test_ekv_pass_is_recovered():
    ut = 0.02585
    vsg = numpy.linspace(0.3, 1.2, 181)
    vsd = numpy.concatenate([numpy.full_like(vsg, 0.6), vsg])
    vsg = numpy.concatenate([vsg, vsg])
    current = model.ekv(vsg, vsd, 2e-3, 0.45, 1.4, 0.2, 0.03, ut)
    values = model.fit_pass(vsg, vsd, current, ut)
    assert values["is_pass"] == pytest.approx(2e-3, rel=1e-2)
    assert values["vt_pass"] == pytest.approx(0.45, abs=2e-3)
    assert values["n_pass"] == pytest.approx(1.4, rel=1e-2)
    assert values["lambda_pass"] == pytest.approx(0.2, rel=2e-2)
    assert values["sigma_pass"] == pytest.approx(0.03, abs=2e-3)


def test_ekv_current_rises_with_drain_voltage():
    low, high = model.ekv(numpy.array([0.8, 0.8]), numpy.array([0.1, 0.6]), 1e-3, 0.45, 1.3, 0.2, 0.03, 0.02585)
    assert 0 < low < high


def test_replica_ratio_known_answer():
    replica = numpy.logspace(-7, -4, 31)
    assert model.fit_ratio(replica * 40, replica) == pytest.approx(40)
    assert model.fit_ratio(replica * 20, replica) == pytest.approx(20)


def test_replica_ratio_out_of_range_fails():
    with pytest.raises(model.FitError):
        model.fit_ratio(numpy.full(10, 1e-9), numpy.full(10, 1e-11))


# STRING, REFERENCE AND FLOOR

def string_tap(r_top=600e3, r_bottom=590e3, r_tree=300e3, c_ff=0.58e-12, c_fb=0.72e-12):
    """What the string deck prints for a string with a tap tree, from its node equations."""
    omega = 2 * math.pi * model.STRING_FREQUENCY
    open_level = 1.2 * r_bottom / (r_top + r_bottom)
    r_tap = r_tree + r_top * r_bottom / (r_top + r_bottom)
    source = 1 / r_tap
    admittance = source + 1j * omega * (c_ff + c_fb)
    transfer = (source * r_bottom / (r_top + r_bottom) + 1j * omega * c_ff) / admittance
    return 1.2 / (r_top + r_bottom), open_level, open_level + model.TAP_CURRENT * r_tap, transfer, 1 / admittance


def test_string_known_answer():
    values = model.fit_string(*string_tap())
    assert values["beta"] == pytest.approx(590 / 1190)
    assert values["r_string"] == pytest.approx(1.19e6)
    assert values["r_tree"] == pytest.approx(300e3, rel=1e-6)
    assert values["c_ff"] == pytest.approx(0.58e-12)
    assert values["c_fb"] == pytest.approx(0.72e-12)


def test_string_feedforward_and_tap_capacitances_not_swapped():
    values = model.fit_string(*string_tap(c_ff=0.2e-12, c_fb=1.1e-12))
    assert values["c_ff"] == pytest.approx(0.2e-12)
    assert values["c_fb"] == pytest.approx(1.1e-12)


@pytest.mark.parametrize("change", [
    {"top": -1e-6},
    {"open_level": 0.1},
    {"fed_level": 0.5},
    {"transfer": -0.5 + 0j},
])
def test_string_impossible_values_fail(change):
    names = ("top", "open_level", "fed_level", "transfer", "impedance")
    arguments = dict(zip(names, string_tap()))
    arguments.update(change)
    with pytest.raises(model.FitError):
        model.fit_string(**arguments)


def test_reference_start_known_answer():
    time = numpy.linspace(0, 6e-6, 6001)
    current = numpy.where(time < 1e-6, 0.0, 0.5e-6 * (1 - numpy.exp(-(time - 1e-6) / 0.2e-6)))
    assert model.fit_start(time, current) == pytest.approx(0.2e-6, rel=1e-2)


def test_reference_that_never_starts_fails():
    time = numpy.linspace(0, 6e-6, 601)
    with pytest.raises(model.FitError):
        model.fit_start(time, numpy.full_like(time, 1e-12))


def test_floor_known_answer():
    lag = numpy.linspace(0.3, 0.5, 41)
    current = 0.2e-6 * numpy.exp((0.3 - lag) / 0.05)
    values = model.fit_floor(lag, lag - current * 400e3, 400e3)
    assert values["v_floor"] == pytest.approx(0.05, rel=1e-3)
    assert values["i_floor"] == pytest.approx(0.2e-6, rel=1e-3)
    assert values["lag_floor"] == pytest.approx(0.3)


def test_floor_absent_fails():
    lag = numpy.linspace(0.3, 0.5, 41)
    with pytest.raises(model.FitError):
        model.fit_floor(lag, lag, 400e3)


# COMPARISON

def test_error_known_answer():
    assert model.error_pct([44.0, 20.0], [40.0, 40.0]) == pytest.approx([10.0, 50.0])


def test_error_is_symmetric_in_sign():
    assert model.error_pct([36.0], [40.0]) == pytest.approx([10.0])


def test_worst_error_in_either_order():
    assert model.worst_error_pct([44.0, 20.0], [40.0, 40.0]) == pytest.approx(50.0)
    assert model.worst_error_pct([20.0, 44.0], [40.0, 40.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("values, reference", [([], []), ([40.0], [40.0, 30.0]), ([40.0], [0.0])])
def test_error_of_unpaired_or_zero_values_fails(values, reference):
    with pytest.raises(ValueError):
        model.error_pct(values, reference)


def test_undershoots_read_from_a_log():
    log = (CASES / "model_load_step.log").read_text()
    assert model.undershoots(log) == [27.331, 40.933, 26.819]


@pytest.mark.parametrize("case", ["model_load_step_missing.log", "model_load_step_garbled.log"])
def test_undershoots_missing_or_garbled_fail(case):
    with pytest.raises(model.FitError):
        model.undershoots((CASES / case).read_text())


def test_printed_values_in_order():
    text = "t_settle_us = 3.07\nother = 1\nt_settle_us = 0.55\n"
    assert model.printed_values(text, "t_settle_us") == [3.07, 0.55]


def test_printed_value_must_appear_once():
    assert model.printed("top_a = 1.0e-06\n", "top_a") == 1e-6
    with pytest.raises(model.FitError):
        model.printed("top_a = 1.0e-06\ntop_a = 2.0e-06\n", "top_a")
    with pytest.raises(model.FitError):
        model.printed("bottom_a = 1.0e-06\n", "top_a")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.1 2.0\n0.2 nan\n")
    with pytest.raises(model.FitError):
        model.table(path, 2)
    path.write_text("0.1 2.0\n0.2 x\n")
    with pytest.raises(model.FitError):
        model.table(path, 2)
    with pytest.raises(model.FitError):
        model.table(tmp_path / "absent.txt", 2)


def test_model_card_needs_every_parameter():
    with pytest.raises(model.FitError):
        model.model_card({"gm1": 1e-5})
    card = model.model_card({key: 1.0 for key in model.PARAMETERS})
    assert card.startswith(".model stringtrim_ldo_fit stringtrim_ldo_model gm1=1 ")


# LAG PRESET

# The feed balances the limited copy less the follower at lag_preset, so the current is zero there.
PRESET = {"lag_preset": 0.64, "preset_feed": 3.6e-6 * 11 / 14.6 - 0.13e-6, "preset_copy": 3.6e-6, "v_copy": 0.042,
          "preset_switch": 11e-6, "preset_up": 0.13e-6, "v_up": 0.057}


def preset_sweep():
    lag = numpy.linspace(0.2, 0.9, 351)
    return lag, model.preset_current(lag, *PRESET.values())


def test_preset_known_answer():
    values = model.fit_preset(*preset_sweep())
    assert values["lag_preset"] == pytest.approx(0.64, abs=1e-4)
    for key in ("preset_feed", "preset_copy", "v_copy", "preset_switch", "preset_up", "v_up"):
        assert values[key] == pytest.approx(PRESET[key], rel=2e-2), key


def test_preset_sweep_in_either_order():
    lag, current = preset_sweep()
    assert model.fit_preset(lag[::-1], current[::-1])["v_copy"] == pytest.approx(PRESET["v_copy"], rel=2e-2)


def test_preset_that_pushes_the_lag_node_away_fails():
    lag = numpy.linspace(0.2, 0.9, 351)
    with pytest.raises(model.FitError):
        model.fit_preset(lag, 20e-6 * (lag - 0.5))


def test_preset_that_never_crosses_zero_fails():
    lag, current = preset_sweep()
    with pytest.raises(model.FitError):
        model.fit_preset(lag, current + 20e-6)


def test_preset_with_garbled_current_fails():
    lag, current = preset_sweep()
    current[100] = numpy.nan
    with pytest.raises(model.FitError):
        model.fit_preset(lag, current)


def test_preset_that_the_law_cannot_describe_fails():
    lag = numpy.linspace(0.2, 0.9, 351)
    with pytest.raises(model.FitError):
        model.fit_preset(lag, -10e-6 * numpy.sign(lag - 0.5) * (1 + 0.5 * numpy.sin(80 * lag)))


# LAG CEILING

def ceiling_sweep(level=0.62, width=8e-3):
    x = numpy.arange(0.25, 0.8, 2e-3)
    return x, 0.9 * (1 + numpy.tanh((x - level) / width))


def test_ceiling_known_answer():
    values = model.fit_ceiling(*ceiling_sweep(), 1.8, 0.55)
    assert values["x_ceiling"] == pytest.approx(0.62, abs=2e-4)
    assert values["v_ceiling"] == pytest.approx(8e-3, rel=2e-2)


def test_ceiling_sweep_in_either_order():
    x, wake = ceiling_sweep(level=0.66, width=12e-3)
    values = model.fit_ceiling(x[::-1], wake[::-1], 1.8, 0.55)
    assert values["x_ceiling"] == pytest.approx(0.66, abs=2e-4)
    assert values["v_ceiling"] == pytest.approx(12e-3, rel=2e-2)


def test_ceiling_high_at_full_load_fails():
    with pytest.raises(model.FitError):
        model.fit_ceiling(*ceiling_sweep(level=0.5), 1.8, 0.55)


def test_ceiling_that_never_trips_fails():
    x, _ = ceiling_sweep()
    with pytest.raises(model.FitError):
        model.fit_ceiling(x, numpy.zeros_like(x), 1.8, 0.55)


def test_ceiling_with_garbled_wake_fails():
    x, wake = ceiling_sweep()
    wake[200] = numpy.nan
    with pytest.raises(model.FitError):
        model.fit_ceiling(x, wake, 1.8, 0.55)


# SATURATION DETECTOR

STAGE = {"gm1": 20e-6, "i_tail": 2e-6, "v_offset": 1e-3}


def detector_sweep(trip=0.06):
    vd = numpy.linspace(-0.3, 0.3, 1201)
    wake = numpy.where(numpy.abs(vd - 1e-3) > trip, 1.8, 0.0)
    return vd, wake


def test_detector_known_answer():
    vd, wake = detector_sweep()
    assert model.fit_detector(vd, wake, 1.8, STAGE) == pytest.approx(math.tanh(20e-6 * 0.06 / 2e-6), abs=2e-3)


def test_detector_sweep_in_either_order():
    vd, wake = detector_sweep(trip=0.1)
    assert model.fit_detector(vd[::-1], wake[::-1], 1.8, STAGE) == pytest.approx(math.tanh(1.0), abs=2e-3)


def test_detector_that_never_trips_fails():
    vd, _ = detector_sweep()
    with pytest.raises(model.FitError):
        model.fit_detector(vd, numpy.zeros_like(vd), 1.8, STAGE)
