import math
import os
import shutil
import subprocess
import sys
import tomllib
import warnings
from pathlib import Path

import numpy as np
import pytest
from script_module import ROOT, load_script

model_bench, SCRIPT = load_script("model_bench")
ModelError = model_bench.ModelError


def row_limit(name):
    limits = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == name)["max"]


# FITS

def test_ekv_fit_recovers_a_known_law():
    vsg = np.linspace(0.55, 1.45, 60)
    current = 18e-6 * model_bench.ekv(vsg - 0.61, 0.075)
    scale, threshold, slope, error = model_bench.fit_ekv(vsg, current)
    assert scale == pytest.approx(18e-6, rel=0.02)
    assert threshold == pytest.approx(0.61, abs=2e-3)
    assert slope == pytest.approx(0.075, rel=0.02)
    assert error < 1e-3


def test_fits_raise_no_numerical_warnings():
    # The model check reads the bench's log line by line, so a warning printed there fails it.
    # The second stage as fitted at tt: the narrowing grid tries slopes at which the EKV shape underflows.
    vsg = np.linspace(0.69, 1.195, 102)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        scale, threshold, *_ = model_bench.fit_ekv(vsg, 3.14e-6 * model_bench.ekv(vsg - 0.612, 0.0388))
        model_bench.fit_capped_diode(np.linspace(0.4, 1.3, 181), capped_gate(np.linspace(0.4, 1.3, 181)))
        # The limit as fitted at ss_cold, whose gate sweep ends below the top of the threshold grid.
        ipass = np.linspace(1e-6, 18e-3, 300)
        height, knee, *_ = model_bench.fit_limit(ipass, model_bench.limit_law(ipass, 3.58e-6, 10.9e-3, 1.21e-3), 5e-3)
    assert height == pytest.approx(3.58e-6, rel=0.01) and knee == pytest.approx(10.9e-3, rel=0.005)
    assert scale == pytest.approx(3.14e-6, rel=0.02) and threshold == pytest.approx(0.612, abs=2e-3)


def capped_gate(vsg, scale=11e-6, ratio=2.9, cap=80e-6, standing=10e-6):
    diode = scale * model_bench.ekv(vsg - 0.59, 0.077)
    return diode + model_bench.capped(ratio * diode, cap) + standing


@pytest.mark.parametrize("ratio, cap", [(2.9, 80e-6), (1.2, 200e-6)])
def test_capped_diode_fit_recovers_both_diodes_the_cap_and_the_standing_current(ratio, cap):
    vsg = np.linspace(0.4, 1.3, 181)
    current = capped_gate(vsg, ratio=ratio, cap=cap)
    scale, threshold, slope, fitted_ratio, fitted_cap, constant, error = model_bench.fit_capped_diode(vsg, current)
    assert scale == pytest.approx(11e-6, rel=0.05)
    assert threshold == pytest.approx(0.59, abs=5e-3)
    assert fitted_ratio == pytest.approx(ratio, rel=0.05)
    assert fitted_cap == pytest.approx(cap, rel=0.05)
    assert constant == pytest.approx(10e-6, rel=0.05)
    assert error < 2e-3


def test_capped_diode_fit_of_a_plain_diode_finds_no_useful_second_part():
    vsg = np.linspace(0.4, 1.3, 181)
    current = 44e-6 * model_bench.ekv(vsg - 0.59, 0.077) + 19e-6
    scale, threshold, slope, ratio, cap, constant, error = model_bench.fit_capped_diode(vsg, current)
    diode = scale * model_bench.ekv(vsg - threshold, slope)
    total = diode + model_bench.capped(ratio * diode, cap) + constant
    assert total == pytest.approx(current, rel=3e-3)
    assert constant == pytest.approx(19e-6, rel=0.05)


def test_capped_diode_fit_refuses_bad_currents():
    with pytest.raises(ModelError, match="positive"):
        model_bench.fit_capped_diode(np.linspace(0.5, 1, 10), np.linspace(-1e-6, 1e-4, 10))
    with pytest.raises(ModelError, match="fewer than"):
        model_bench.fit_capped_diode(np.linspace(0.5, 1, 4), np.linspace(1e-6, 1e-4, 4))


def test_ekv_fit_refuses_a_current_that_is_not_positive():
    with pytest.raises(ModelError, match="positive"):
        model_bench.fit_ekv(np.linspace(0.5, 1, 10), np.linspace(-1e-6, 1e-4, 10))


def test_tanh_fit_recovers_bound_scale_and_offset():
    error = np.linspace(-0.2, 0.015, 108)
    current = 3.85e-6 * np.tanh((error - 0.003) / 0.078)
    bound, scale, offset, rms = model_bench.fit_tanh(error, current)
    assert bound == pytest.approx(3.85e-6, rel=0.02)
    assert scale == pytest.approx(0.078, rel=0.03)
    assert offset == pytest.approx(0.003, abs=5e-4)
    assert rms < 0.01


def test_tanh_fit_refuses_a_swapped_sign():
    error = np.linspace(-0.2, 0.02, 50)
    with pytest.raises(ModelError, match="wrong sign"):
        model_bench.fit_tanh(error, -4e-6 * np.tanh(error / 0.08))


def test_boost_fit_recovers_height_width_and_threshold():
    error = np.linspace(-0.2, 0.2, 201)
    current = model_bench.boost_law(error, 39e-6, 0.088, 0.6)
    height, width, threshold = model_bench.fit_boost(error, current)
    assert height == pytest.approx(39e-6, rel=0.03)
    assert width == pytest.approx(0.088, rel=0.03)
    assert threshold == pytest.approx(0.6, abs=0.01)


def test_limit_fit_recovers_height_threshold_and_width():
    ipass = np.linspace(2e-3, 20e-3, 181)
    current = model_bench.limit_law(ipass, 6.7e-6, 11.7e-3, 1.6e-3)
    height, threshold, width, error = model_bench.fit_limit(ipass, current, 5e-3)
    assert height == pytest.approx(6.7e-6, rel=0.01)
    assert threshold == pytest.approx(11.7e-3, rel=0.005)
    assert width == pytest.approx(1.6e-3, rel=0.02)
    assert error < 1e-3


def test_limit_fit_refuses_a_limit_that_never_acts_or_falls():
    ipass = np.linspace(2e-3, 20e-3, 181)
    with pytest.raises(ModelError, match="no current"):
        model_bench.fit_limit(ipass, np.full_like(ipass, 1e-12), 5e-3)
    with pytest.raises(ModelError, match="no current"):
        model_bench.fit_limit(ipass, -model_bench.limit_law(ipass, 6.7e-6, 11.7e-3, 1.6e-3), 5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_parameters_take_off_the_first_stage_and_refer_the_threshold_to_vref(order):
    # The gate sweep runs from the heaviest pass current down, the other order must give the same.
    ipass = np.linspace(30e-3, 1e-6, 400)[::order]
    held = -3.85e-6 + model_bench.limit_law(ipass, 6.7e-6, 12e-3, 1.5e-3)
    limit, error = model_bench.limit_parameters(ipass, held)
    assert limit["ilim"] == pytest.approx(6.7e-6, rel=0.01)
    assert limit["rlim"] == pytest.approx(0.6 / 12e-3, rel=0.005)
    assert limit["slim"] == pytest.approx(0.6 * 1.5e-3 / 12e-3, rel=0.02)
    assert error < 1e-3


@pytest.mark.parametrize("power", [2.0, 2.2])
def test_pass_fit_recovers_a_known_device(power):
    thermal = model_bench.thermal_voltage(27)
    vsg = np.linspace(0.6, 1.2, 40)
    current = model_bench.pass_law(vsg, 0.6, 1.4e-4, 0.58, 0.071, 0, 0.6, thermal, power)
    scale, threshold, slope, fitted_power, error = model_bench.fit_pass(vsg, current, 0.6, thermal)
    assert fitted_power == pytest.approx(power, abs=0.05)
    assert scale == pytest.approx(1.4e-4, rel=0.05)
    assert threshold == pytest.approx(0.58, abs=3e-3)
    assert slope == pytest.approx(0.071, rel=0.03)
    assert error < 2e-3


def test_pass_law_carries_nothing_without_drain_voltage():
    thermal = model_bench.thermal_voltage(27)
    assert model_bench.pass_law(1.0, 0.0, 1e-4, 0.5, 0.07, 0.08, 0.6, thermal) == pytest.approx(0, abs=1e-12)
    assert model_bench.pass_law(1.0, 0.6, 1e-4, 0.5, 0.07, 0.08, 0.6, thermal) > 0


def test_fits_refuse_too_few_or_bad_points():
    with pytest.raises(ModelError, match="fewer than"):
        model_bench.fit_tanh([0.0, 0.01], [0.0, 1e-7])
    with pytest.raises(ModelError, match="NaN"):
        model_bench.fit_ekv(np.linspace(0.5, 1, 10), np.array([1e-6] * 9 + [np.nan]))


def test_in_range_keeps_the_fitted_currents_only():
    x = np.arange(10.0)
    y = np.array([1, 2, 5, 10, 20, 50, 100, 200, 500, 1000]) * 1e-6
    kept_x, kept_y = model_bench.in_range(x, y, 2e-6, 200e-6, "sweep")
    assert list(kept_x) == [1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(ModelError, match="fewer than 6"):
        model_bench.in_range(x, y, 2e-6, 20e-6, "sweep")


def test_inverse_finds_the_argument_and_refuses_an_unreachable_target():
    assert model_bench.inverse(lambda v: v * v, 2.0, 0.0, 3.0) == pytest.approx(math.sqrt(2), rel=1e-9)
    with pytest.raises(ModelError):
        model_bench.inverse(lambda v: v, 5.0, 0.0, 3.0)


# FIGURE

def test_error_of_a_model_too_low_or_too_high_is_thirty_percent_and_fails_the_row():
    limit = row_limit("model_undershoot")
    low = model_bench.error_pct(0.7 * 0.121, 0.121, "undershoot")
    high = model_bench.error_pct(1.3 * 0.121, 0.121, "undershoot")
    assert low == pytest.approx(30, rel=1e-9) and high == pytest.approx(30, rel=1e-9)
    assert low > limit and high > limit
    assert model_bench.error_pct(0.110, 0.121, "undershoot") < limit


def test_error_is_relative_to_the_transistors():
    assert model_bench.error_pct(0.100, 0.130, "undershoot") == pytest.approx(23.0769, rel=1e-4)
    assert model_bench.error_pct(0.130, 0.100, "undershoot") == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.1, 0.0), (0.1, -0.02), (math.nan, 0.1), (0.1, math.inf)])
def test_error_refuses_a_missing_step_or_a_value_that_is_not_a_number(model, transistors):
    with pytest.raises(ModelError, match="current in the short"):
        model_bench.error_pct(model, transistors, "current in the short")


# WAVEFORMS AND TABLES

def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")


def test_ramp_slope_of_a_known_ramp():
    time = np.linspace(0, model_bench.RAMP_RUN, 3001)
    ramp = np.clip((time - 0.3e-6) * 1.5e6, 0, 1.05)
    top, rate = model_bench.ramp_slope(time, ramp)
    assert top == pytest.approx(1.05, rel=1e-3)
    assert rate == pytest.approx(1.5e6, rel=0.01)


def test_ramp_slope_refuses_a_ramp_that_never_ran():
    time = np.linspace(0, model_bench.RAMP_RUN, 100)
    with pytest.raises(ModelError, match="did not run"):
        model_bench.ramp_slope(time, np.full(100, 0.01))


def test_capacitance_of_a_known_admittance(tmp_path):
    frequency = 1e6
    current = -1j * 2 * math.pi * frequency * 2.3e-12 - 1e-8
    (tmp_path / "cap.txt").write_text(f"frequency frequency i(vn1) i(vn1)\n{frequency} 0 {current.real} {current.imag}\n")
    assert -model_bench.capacitance(tmp_path, "cap", "i(vn1)") == pytest.approx(2.3e-12, rel=1e-6)


def test_n1_swing_of_a_known_step():
    time = np.linspace(0, 14e-6, 1401)
    n1 = np.where((time > 4e-6) & (time < 9e-6), 1.1 - 0.55 * np.minimum((time - 4e-6) / 1e-6, 1), 1.1)
    assert model_bench.n1_swing(time, n1) == pytest.approx(0.55, rel=1e-3)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model_bench.table(tmp_path, "pair_sweep", ["v-sweep", "i(vn1)"])
    (tmp_path / "pair_sweep.txt").write_text("v-sweep i(vn1)\n" + "0.5 oops\n" * 20)
    with pytest.raises(ModelError, match="not a number"):
        model_bench.table(tmp_path, "pair_sweep", ["v-sweep", "i(vn1)"])
    write_table(tmp_path / "pair_sweep.txt", {"v-sweep": np.linspace(0.4, 0.8, 20), "i(vx)": np.zeros(20)})
    with pytest.raises(ModelError, match="no column"):
        model_bench.table(tmp_path, "pair_sweep", ["v-sweep", "i(vn1)"])


def test_enable_law_of_a_known_sweep():
    enable = np.linspace(0, 1.8, 3601)
    eni = 0.9 * (1 + np.tanh((enable - 0.72) / 0.02))
    trip, width = model_bench.enable_law(enable, eni, 1.8)
    assert trip == pytest.approx(0.72, abs=1e-3)
    assert width == pytest.approx(0.02, rel=0.02)
    with pytest.raises(ModelError, match="ENI"):
        model_bench.enable_law(enable, np.zeros_like(enable), 1.8)


def test_sweep_refuses_a_sweep_cut_short(tmp_path):
    write_table(tmp_path / "pair_sweep.txt", {"v-sweep": np.linspace(0.4, 0.8, 201), "i(vn1)": np.zeros(201)})
    swept, _ = model_bench.sweep(tmp_path, "pair_sweep", ["i(vn1)"], 0.4, 0.8)
    assert swept[-1] == pytest.approx(0.8)
    write_table(tmp_path / "pair_sweep.txt", {"v-sweep": np.linspace(0.4, 0.7, 151), "i(vn1)": np.zeros(151)})
    with pytest.raises(ModelError, match="not 0.4 to 0.8"):
        model_bench.sweep(tmp_path, "pair_sweep", ["i(vn1)"], 0.4, 0.8)


def test_pair_parameters_recover_the_pair_conductance_and_boost():
    error = np.linspace(-0.2, 0.2, 201)
    shape = 3.85e-6 * np.tanh((error - 0.002) / 0.078) + model_bench.boost_law(error - 0.002, 39e-6, 0.088, 0.6)
    fitted, _ = model_bench.pair_parameters(error, shape, shape - 2e-8 * model_bench.N1_STEP)
    assert fitted["itail"] == pytest.approx(3.85e-6, rel=0.02)
    assert fitted["vlin"] == pytest.approx(0.078, rel=0.03)
    assert fitted["vos"] == pytest.approx(0.002, abs=5e-4)
    assert fitted["gout1"] == pytest.approx(2e-8, rel=0.01)
    assert fitted["iboost"] == pytest.approx(39e-6, rel=0.05)
    assert fitted["fboost"] == pytest.approx(0.6, abs=0.02)


def write_admittance(folder, name, **currents):
    frequency = model_bench.CAP_FREQUENCY
    names = " ".join(f"{column} {column}" for column in currents)
    values = " ".join(f"{value.real} {value.imag}" for value in currents.values())
    (folder / f"{name}.txt").write_text(f"frequency frequency {names}\n{frequency} 0 {values}\n")


def test_node_capacitances_of_known_admittances(tmp_path):
    omega = 2 * math.pi * model_bench.CAP_FREQUENCY
    write_admittance(tmp_path, "cap_n1", **{"i(vn1)": -1j * omega * 2.3e-12})
    write_admittance(tmp_path, "cap_miller", **{"i(vn1)": 1j * omega * 1.77e-12, "i(vout)": -1j * omega * 0.16e-12})
    write_admittance(tmp_path, "cap_gate", **{"i(vgate)": -3e-3 - 1j * omega * 1.84e-12})
    write_admittance(tmp_path, "cap_drain", **{"i(vdrain)": -1e-4 - 1j * omega * 0.4e-12})
    values = model_bench.node_capacitances(tmp_path)
    assert values["c1"] == pytest.approx(0.53e-12, rel=1e-6)
    assert values["cc"] == pytest.approx(1.77e-12, rel=1e-6)
    assert values["cg"] == pytest.approx(1.84e-12, rel=1e-6)
    assert values["cout"] == pytest.approx(0.56e-12, rel=1e-6)
    write_admittance(tmp_path, "cap_miller", **{"i(vn1)": -1j * omega * 1.77e-12, "i(vout)": -1j * omega * 0.16e-12})
    with pytest.raises(ModelError, match="wrong sign"):
        model_bench.node_capacitances(tmp_path)


@pytest.mark.parametrize("ratio", [14.06, 7.03])
def test_pass_and_gate_recover_the_mirror_ratio(ratio):
    # The pass device over the gate diodes at 5 mA: a first diode of 1/ratio and a second one
    # 2.9 times the first, capped at 80 uA.
    thermal = model_bench.thermal_voltage(27)
    vsg = np.linspace(0.2, 1.6, 281)
    ipass = model_bench.pass_law(vsg, 0.6, 1.4e-4, 0.58, 0.071, 0, 0.6, thermal, 2.2)
    ipass_low = model_bench.pass_law(vsg, 0.7, 1.4e-4, 0.58, 0.071, 0.09, 0.6, thermal, 2.2)
    diode = 1.4e-4 / ratio * model_bench.ekv(vsg - 0.58, 0.071, 2.2)
    diodes = diode + model_bench.capped(2.9 * diode, 80e-6)
    fitted, _, mirror, *_ = model_bench.pass_and_gate(vsg, diodes + 10e-6, ipass, ipass_low, 0.6, 60e-6, 5.01e-3, thermal)
    heavy = np.argmin(np.abs(ipass - 5.01e-3))
    assert mirror == pytest.approx(ipass[heavy] / diodes[heavy], rel=0.03)
    assert mirror < 0.9 * ratio


def test_pass_and_gate_recover_the_gate_diodes():
    thermal = model_bench.thermal_voltage(27)
    vsg = np.linspace(0.2, 1.6, 281)
    ipass = model_bench.pass_law(vsg, 0.6, 1.4e-4, 0.58, 0.071, 0, 0.6, thermal, 2.2)
    ipass_low = model_bench.pass_law(vsg, 0.7, 1.4e-4, 0.58, 0.071, 0.09, 0.6, thermal, 2.2)
    diode = 1.2e-5 * model_bench.ekv(vsg - 0.58, 0.071)
    gate = diode + model_bench.capped(2.9 * diode, 80e-6) + 10e-6
    fitted, *_ = model_bench.pass_and_gate(vsg, gate, ipass, ipass_low, 0.6, 60e-6, 5.01e-3, thermal)
    assert fitted["lambda"] == pytest.approx(0.09, rel=0.05)
    assert fitted["ipu"] == pytest.approx(10e-6, rel=0.1)
    assert fitted["icap"] == pytest.approx(80e-6, rel=0.1)
    assert fitted["rb"] == pytest.approx(2.9, rel=0.1)


def chain_sweep():
    vn1 = np.linspace(0.1, 1.8, 341)
    isink = 18e-6 * model_bench.ekv(1.8 - vn1 - 0.606, 0.075)
    held = 364e-6 - isink
    supply = -(1.76e-3 + 0.26 * isink)
    buffer = 0.52 - 0.034 * np.log1p(isink / 40e-6)
    return vn1, held, supply, buffer


def test_drive_chain_recovers_the_stage_and_its_own_current():
    vn1, held, supply, buffer = chain_sweep()
    fitted, error = model_bench.drive_chain(vn1, held, supply, buffer, 0.76, 1.8, (17e-6, 1.9e-3))
    assert fitted["is2"] == pytest.approx(18e-6, rel=0.01)
    assert fitted["vt2"] == pytest.approx(0.606, abs=1e-3)
    assert fitted["kvin"] == pytest.approx(0.26, rel=1e-3)
    assert error < 1e-3


@pytest.mark.parametrize("gain", [0.76, 0.5])
def test_drive_chain_refers_the_buffer_shift_to_vout(gain):
    vn1, held, supply, buffer = chain_sweep()
    fitted, _ = model_bench.drive_chain(vn1, held, supply, buffer, gain, 1.8, (17e-6, 1.9e-3))
    assert fitted["xs"] == pytest.approx(0.034 / gain, rel=0.02)
    assert fitted["ix"] == pytest.approx(40e-6, rel=0.05)


def test_buffer_tracking_is_the_slope_of_the_shift_against_n1():
    # Well above threshold isink = k (vdd - vn1 - vt2)^2 with k = is2 / vs2^2, so the slope is xs 2 sqrt(k isink) / (isink + ix).
    chain = {"is2": 4e-10, "vt2": 0.3, "vs2": 0.002, "xs": 0.03, "ix": 40e-6}
    isink = 1e-4 * 0.6 ** 2
    expected = 0.03 * 2 * math.sqrt(isink * 1e-4) / (isink + 40e-6)
    assert model_bench.buffer_tracking(chain, 1.8, 0.9) == pytest.approx(expected, rel=1e-3)
    assert model_bench.buffer_tracking({**chain, "xs": 0.0}, 1.8, 0.9) == 0.0


def test_node_capacitances_take_the_tracking_out_of_n1(tmp_path):
    omega = 2 * math.pi * model_bench.CAP_FREQUENCY
    write_admittance(tmp_path, "cap_n1", **{"i(vn1)": -1j * omega * 2.3e-12})
    write_admittance(tmp_path, "cap_miller", **{"i(vn1)": 1j * omega * 1.77e-12, "i(vout)": -1j * omega * 0.16e-12})
    write_admittance(tmp_path, "cap_gate", **{"i(vgate)": -1j * omega * 1.84e-12})
    write_admittance(tmp_path, "cap_drain", **{"i(vdrain)": -1j * omega * 0.4e-12})
    values = model_bench.node_capacitances(tmp_path, tracking=0.25)
    assert values["c1"] == pytest.approx(2.3e-12 - 0.75 * 1.77e-12, rel=1e-6)
    assert values["cc"] == pytest.approx(1.77e-12, rel=1e-6)


def test_drive_chain_refuses_a_buffer_out_of_range():
    vn1, held, supply, buffer = chain_sweep()
    with pytest.raises(ModelError, match="not following VOUT"):
        model_bench.drive_chain(vn1, held, supply, buffer, 0.02, 1.8, (17e-6, 1.9e-3))
    with pytest.raises(ModelError, match="rises with the sink current"):
        model_bench.drive_chain(vn1, held, supply, 1.04 - buffer, 0.76, 1.8, (17e-6, 1.9e-3))


# STEP RUNS

def step_waveform(level, dip, swing):
    time = np.linspace(0, 14e-6, 1401)
    inside = (time > 4e-6) & (time < 9e-6)
    vout = level - np.where(inside, dip * np.exp(-np.maximum(time - 4.1e-6, 0) / 0.3e-6), 0)
    n1 = 1.1 - np.where(inside, swing * np.minimum((time - 4e-6) / 1e-6, 1), 0)
    return time, vout, n1


def test_step_results_and_comparison_keep_model_and_transistors_apart():
    transistors = model_bench.step_results(*step_waveform(1.2, 0.121, 0.57), "step_transistors")
    model = model_bench.step_results(*step_waveform(1.2, 0.108, 0.55), "step_model")
    assert transistors == pytest.approx((0.121, 0.57), rel=0.01)
    parameters = {name: 1.0 for name in ("itail", "vlin", "cc", "c1", "cg", "is2", "vt2", "vs2", "ipu", "isp",
                                         "vtp", "bp", "iboost", "gout1", "ilim", "rlim", "slim")}
    figures = dict(model_bench.comparison(transistors + (11.9e-3, 13.1e-3), model + (12.5e-3, 13.6e-3), parameters,
                                          {"sink": 0.004, "pass": 0.002, "mirror": 3.9, "limit": 0.001, "rlim_regulating": 50.0}))
    assert figures["short_error_pct"] == pytest.approx(100 * 0.6 / 11.9, rel=1e-6)
    assert figures["short_model_ma"] == pytest.approx(12.5) and figures["short_transistors_ma"] == pytest.approx(11.9)
    assert figures["ishort_model_ma"] == pytest.approx(13.6) and figures["ishort_transistors_ma"] == pytest.approx(13.1)
    assert figures["undershoot_error_pct"] == pytest.approx(100 * 13 / 121, rel=0.01)
    assert figures["undershoot_model_mv"] == pytest.approx(108, rel=0.01)
    assert figures["undershoot_transistors_mv"] == pytest.approx(121, rel=0.01)
    assert figures["n1_swing_model_mv"] == pytest.approx(550, rel=0.01)
    assert figures["n1_swing_transistors_mv"] == pytest.approx(570, rel=0.01)
    assert figures["mirror_ratio"] == 3.9


def test_step_results_refuse_a_regulator_off_target():
    with pytest.raises(ModelError, match="step_model"):
        model_bench.step_results(*step_waveform(0.9, 0.11, 0.55), "step_model")


def fake_ngspice(folder, monkeypatch, *lines):
    """An ngspice on PATH that prints the given lines, writes nothing and exits 0."""
    tools = folder / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + "exit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_simulate_fails_on_a_failed_analysis_that_exits_cleanly(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted")
    with pytest.raises(ModelError, match="Timestep too small"):
        model_bench.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_simulate_deletes_an_old_output_before_its_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "a run that writes nothing")
    (tmp_path / "limit_sweep.txt").write_text("v-sweep i(vdrain) i(vn1)\n")
    (tmp_path / "other.txt").write_text("kept\n")
    model_bench.simulate(tmp_path, "deck", "* deck\n.control\n  wrdata limit_sweep.txt i(vdrain) i(vn1)\n.endc\n.end\n")
    assert not (tmp_path / "limit_sweep.txt").exists()
    assert (tmp_path / "other.txt").read_text() == "kept\n"
    with pytest.raises(ModelError, match="limit_sweep.txt: no such file"):
        model_bench.table(tmp_path, "limit_sweep", ["i(vn1)"])


# DECKS

def test_step_decks_keep_the_loadstep_bench_and_swap_only_the_regulator():
    bench = model_bench.LOADSTEP_DECK.read_text()
    name, transistors = model_bench.step_deck(bench, True, "/h/header.spice", "/h/cells.spice", "/h/card.sp")
    assert name == "step_transistors"
    assert ".include /h/cells.spice" in transistors and "xdut vin 0 en vref vout ldo" in transistors
    assert "v(xdut.xcore.n1)" in transistors
    name, model = model_bench.step_deck(bench, False, "/h/header.spice", "/h/cells.spice", "/h/card.sp")
    assert name == "step_model"
    assert ".include /h/card.sp" in model and "cells.spice" not in model
    assert f"ndut vin 0 en vref vout {model_bench.MODEL_NAME}" in model and "xdut" not in model
    for deck in (transistors, model):
        assert ".param vdd=" not in deck
        assert "iref 0 nref pwl(0 {ilight/20} 4u {ilight/20} 5u {iheavy/20} 9u" in deck
        assert "xcl vout 0 cap_cmim w=182.6u l=182.6u" in deck
        assert not any(line.lower().startswith(".lib") for line in deck.splitlines())


def test_step_deck_fails_on_a_bench_it_cannot_place_the_model_in():
    bench = model_bench.LOADSTEP_DECK.read_text().replace("xdut vin 0 en vref vout ldo", "xreg vin 0 en vref vout ldo")
    with pytest.raises(ModelError, match="exactly one"):
        model_bench.step_deck(bench, False, "h", "n", "c")


def test_model_card_lists_every_parameter(tmp_path):
    source = tmp_path / "ldo.va"
    source.write_text("    parameter real itail = 4e-6 from (0:inf);\n    parameter real lambda = 0.1;\n")
    card = model_bench.model_card({"itail": 3.85e-6, "lambda": 0.088}, source)
    assert card == f".model {model_bench.MODEL_NAME} ldo itail=3.85e-06 lambda=0.088\n"


def test_model_card_refuses_a_parameter_left_out_or_unknown():
    declared = model_bench.model_parameters()
    assert {"ilim", "rlim", "slim", "itail", "isp", "ramp_rate"} <= set(declared)
    assert len(declared) == len(set(declared)) > 40
    full = {name: 1.0 for name in declared}
    assert model_bench.model_card(full).count("=") == len(declared)
    with pytest.raises(ModelError, match="leaves out rlim and sets unknown nothing"):
        model_bench.model_card({name: 1.0 for name in declared if name != "rlim"})
    with pytest.raises(ModelError, match="sets unknown ilimit"):
        model_bench.model_card({**full, "ilimit": 1.0})


def test_model_parameters_refuse_a_source_without_parameters(tmp_path):
    source = tmp_path / "ldo.va"
    source.write_text("module ldo(VIN, VSS);\nendmodule\n")
    with pytest.raises(ModelError, match="declares no parameter"):
        model_bench.model_parameters(source)


def test_short_results_read_the_short_bench_and_refuse_a_missing_run(tmp_path):
    time = np.linspace(0, 4e-6, 2001)
    enable = np.where(time > 0.2e-6, 1.0, 0.3)
    lines = [" time v(ensrc) v(vout) i(vsup) i(vshort)"]
    lines += [f" {point:.6e} {level:.3f} 0.0119 -0.0131 0.0119" for point, level in zip(time, enable)]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    assert model_bench.short_results(tmp_path) == pytest.approx((11.9e-3, 13.1e-3), rel=1e-6)
    with pytest.raises(ModelError, match="short.txt: no such file"):
        model_bench.short_results(tmp_path / "none")


# COMMAND

def run_bench(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_command_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_bench(environment)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


def test_command_with_a_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    (tmp_path / "header.spice").write_text("* tt\n")
    done = run_bench(environment)
    assert done.returncode == 1 and "cells.spice: no such file" in done.stderr
    assert done.stdout == ""


# MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(folder / "ldo.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


CARD = {"isp": 1.4e-4, "vtp": 0.58, "vsp": 0.071, "bp": 2.2, "lambda": 0.09, "vds_fit": 0.6,
        "isd": 1.2e-5, "vtd": 0.587, "vsd": 0.077, "rb": 2.9, "icap": 80e-6, "ipu": 10e-6, "is2": 18e-6, "vt2": 0.606, "vs2": 0.075,
        "kvin": 0.26, "iq": 23e-6, "ioff": 1e-10, "rdiv": 120e3, "itail": 3.85e-6, "vlin": 0.078, "vos": 0.0,
        "gout1": 0.0, "vn1_fit": 0.9}


def run_model(folder, enable, load, vin=1.8, **changes):
    card = " ".join(f"{name}={value:g}" for name, value in {**CARD, **changes}.items())
    deck = folder / "dc.sp"
    deck.write_text(f"""model at one load
.option method=gear reltol=1e-4
.model ldo_test ldo {card}
vsup vin 0 {vin}
ven en 0 {enable}
vref vref 0 0.6
nreg vin 0 en vref vout ldo_test
rload vout 0 {1.2 / load:g}
.control
pre_osdi {folder / 'ldo.osdi'}
op
print v(vout) i(vsup) v(nreg#gate) v(nreg#n1)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = value
    wanted = ("v(vout)", "i(vsup)", "v(nreg#gate)", "v(nreg#n1)")
    assert all(name in values for name in wanted), done.stdout + done.stderr
    return {name: float(values[name]) for name in wanted}


def test_model_regulates_at_twice_the_reference_plus_its_offset(compiled):
    assert run_model(compiled, 1.8, 1e-3, vos=0.004)["v(vout)"] == pytest.approx(2 * 0.604, abs=1e-4)
    assert run_model(compiled, 1.8, 1e-3, vos=-0.004)["v(vout)"] == pytest.approx(2 * 0.596, abs=1e-4)


def test_model_pair_balances_its_output_conductance(compiled):
    point = run_model(compiled, 1.8, 1e-3, gout1=1e-7, vn1_fit=0.3)
    error = 0.5 * point["v(vout)"] - 0.6
    assert CARD["itail"] * np.tanh(error / CARD["vlin"]) == pytest.approx(1e-7 * (point["v(nreg#n1)"] - 0.3), rel=1e-3)
    assert error > 1e-3


@pytest.mark.parametrize("vin", [1.8, 1.35])
def test_model_currents_follow_the_fitted_laws(compiled, vin):
    thermal = model_bench.thermal_voltage(27)
    load = 1e-3
    point = run_model(compiled, 1.8, load, vin=vin)
    vout, vsg, vsg2 = point["v(vout)"], vin - point["v(nreg#gate)"], vin - point["v(nreg#n1)"]
    ipass = model_bench.pass_law(vsg, vin - vout, CARD["isp"], CARD["vtp"], CARD["vsp"], CARD["lambda"],
                                 CARD["vds_fit"], thermal, CARD["bp"])
    assert ipass == pytest.approx(vout / (1.2 / load) + vout / CARD["rdiv"], rel=1e-3)
    diode = CARD["isd"] * model_bench.ekv(vsg - CARD["vtd"], CARD["vsd"])
    iup = diode + model_bench.capped(CARD["rb"] * diode, CARD["icap"]) + CARD["ipu"]
    isink = CARD["is2"] * model_bench.ekv(vsg2 - CARD["vt2"], CARD["vs2"])
    assert iup == pytest.approx(isink, rel=1e-3)
    supply = ipass + iup + CARD["iq"] + CARD["kvin"] * isink + CARD["ioff"]
    assert -point["i(vsup)"] == pytest.approx(supply, rel=1e-3)


def test_model_sleeps_with_its_leakage(compiled):
    point = run_model(compiled, 0.0, 1e-3, ioff=5e-9)
    assert point["v(vout)"] < 0.01
    assert -point["i(vsup)"] == pytest.approx(5e-9, rel=0.05)


def test_model_n1_follows_vout_through_cc_and_the_pair(compiled):
    card = " ".join(f"{name}={value:g}" for name, value in {**CARD, "gout1": 1e-7, "c1": 0.53e-12,
                                                              "cc": 1.77e-12}.items())
    deck = compiled / "ac.sp"
    deck.write_text(f"""model N1 against a driven VOUT
.option method=gear reltol=1e-4
.model ldo_test ldo {card}
vsup vin 0 1.8
ven en 0 1.8
vref vref 0 0.6
nreg vin 0 en vref vout ldo_test
vout vout 0 dc 1.2 ac 1
.control
pre_osdi {compiled / 'ldo.osdi'}
ac lin 1 1meg 1meg
print real(v(nreg#n1)) imag(v(nreg#n1))
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=compiled, capture_output=True, text=True)
    values = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.startswith(("real(", "imag(")))
    assert len(values) == 2, done.stdout + done.stderr
    response = float(values["real(v(nreg#n1))"]) + 1j * float(values["imag(v(nreg#n1))"])
    omega = 2 * math.pi * 1e6
    transconductance = CARD["itail"] / CARD["vlin"] * 0.5
    expected = (1j * omega * 1.77e-12 + transconductance) / (1j * omega * 2.3e-12 + 1e-7)
    assert response == pytest.approx(expected, rel=0.01)


def test_model_limit_holds_a_short_where_its_output_meets_the_tail(compiled):
    limit = {"ilim": 6.7e-6, "rlim": 50.0, "slim": 0.08}
    shorted = run_model(compiled, 1.8, 1.2, **limit)
    ipass = shorted["v(vout)"] / 1.0 + shorted["v(vout)"] / CARD["rdiv"]
    expected = (0.6 + limit["slim"] * math.atanh(2 * CARD["itail"] / limit["ilim"] - 1)) / limit["rlim"]
    assert ipass == pytest.approx(expected, rel=2e-3)
    assert shorted["v(vout)"] < 0.02
    unlimited = run_model(compiled, 1.8, 1.2, **{**limit, "ilim": 0.0})
    assert unlimited["v(vout)"] > 2 * shorted["v(vout)"]
