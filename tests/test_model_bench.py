import math
import os
import shutil
import subprocess
import sys
import tomllib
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
    scale, threshold, slope, constant, error = model_bench.fit_ekv(vsg, current)
    assert scale == pytest.approx(18e-6, rel=0.02)
    assert threshold == pytest.approx(0.61, abs=2e-3)
    assert slope == pytest.approx(0.075, rel=0.02)
    assert constant == 0.0 and error < 1e-3


def test_ekv_fit_with_a_standing_current():
    vsg = np.linspace(0.4, 1.2, 60)
    current = 44e-6 * model_bench.ekv(vsg - 0.59, 0.077) + 19e-6
    scale, threshold, slope, constant, _ = model_bench.fit_ekv(vsg, current, offset=True)
    assert constant == pytest.approx(19e-6, rel=0.03)
    assert scale == pytest.approx(44e-6, rel=0.05)
    assert threshold == pytest.approx(0.59, abs=5e-3)


def test_ekv_fit_refuses_a_current_that_is_not_positive():
    with pytest.raises(ModelError, match="positive"):
        model_bench.fit_ekv(np.linspace(0.5, 1, 10), np.linspace(-1e-6, 1e-4, 10))


def test_tanh_fit_recovers_bound_scale_and_offset():
    error = np.linspace(-0.2, 0.02, 111)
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


def test_pass_fit_recovers_a_known_device():
    thermal = model_bench.thermal_voltage(27)
    vsg = np.linspace(0.6, 1.2, 40)
    current = model_bench.pass_law(vsg, 0.6, 1.4e-4, 0.58, 0.071, 0, 0.6, thermal)
    scale, threshold, slope, error = model_bench.fit_pass(vsg, current, 0.6, thermal)
    assert scale == pytest.approx(1.4e-4, rel=0.03)
    assert threshold == pytest.approx(0.58, abs=3e-3)
    assert slope == pytest.approx(0.071, rel=0.03)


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
    low = model_bench.undershoot_error_pct(0.7 * 0.121, 0.121)
    high = model_bench.undershoot_error_pct(1.3 * 0.121, 0.121)
    assert low == pytest.approx(30, rel=1e-9) and high == pytest.approx(30, rel=1e-9)
    assert low > limit and high > limit
    assert model_bench.undershoot_error_pct(0.110, 0.121) < limit


def test_error_is_relative_to_the_transistors():
    assert model_bench.undershoot_error_pct(0.100, 0.130) == pytest.approx(23.0769, rel=1e-4)
    assert model_bench.undershoot_error_pct(0.130, 0.100) == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.1, 0.0), (0.1, -0.02), (math.nan, 0.1), (0.1, math.inf)])
def test_error_refuses_a_missing_step_or_a_value_that_is_not_a_number(model, transistors):
    with pytest.raises(ModelError):
        model_bench.undershoot_error_pct(model, transistors)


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


def test_enable_trip_of_a_known_sweep():
    enable = np.linspace(0, 1.8, 361)
    eni = np.where(enable > 0.72, 1.8, 0.0)
    assert model_bench.enable_trip(enable, eni, 1.8) == pytest.approx(0.72, abs=0.006)
    with pytest.raises(ModelError, match="ENI"):
        model_bench.enable_trip(enable, np.zeros_like(enable), 1.8)


# DECKS

def test_step_decks_keep_the_loadstep_bench_and_swap_only_the_regulator():
    bench = model_bench.LOADSTEP_DECK.read_text()
    name, transistors = model_bench.step_deck(bench, True, "/h/header.spice", "/h/cells.spice", "/h/card.sp")
    assert name == "step_transistors"
    assert ".include /h/cells.spice" in transistors and "xdut vin 0 en vref vout ldo" in transistors
    assert "v(xdut.xcore.xamp.n1)" in transistors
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


def test_model_card_lists_every_parameter():
    card = model_bench.model_card({"itail": 3.85e-6, "lambda": 0.088})
    assert card == f".model {model_bench.MODEL_NAME} ldo itail=3.85e-06 lambda=0.088\n"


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


def run_model(folder, enable, load, card=""):
    deck = folder / "dc.sp"
    deck.write_text(f"""model at one load
.model ldo_test ldo {card}
vsup vin 0 1.8
ven en 0 {enable}
vref vref 0 0.6
nreg vin 0 en vref vout ldo_test
rload vout 0 {1.2 / load:g}
.control
pre_osdi {folder / 'ldo.osdi'}
op
print v(vout) i(vsup)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("v(vout)", "i(vsup)"):
            values[name.strip()] = float(value)
    assert len(values) == 2, done.stdout + done.stderr
    return values["v(vout)"], -values["i(vsup)"]


def test_model_regulates_at_twice_the_reference_plus_its_offset(compiled):
    vout, _ = run_model(compiled, 1.8, 1e-3, "vos=0.004")
    assert vout == pytest.approx(2 * 0.604, abs=2e-3)
    vout, _ = run_model(compiled, 1.8, 1e-3, "vos=-0.004")
    assert vout == pytest.approx(2 * 0.596, abs=2e-3)


def test_model_draws_its_load_and_quiescent_current_and_sleeps(compiled):
    vout, supply = run_model(compiled, 1.8, 1e-3, "iq=30e-6 kvin=0")
    assert vout == pytest.approx(1.2, abs=3e-3)
    sink = supply - 1e-3 - vout / 120e3 - 30e-6
    assert 1e-3 / 4 * 0.5 < sink < 1e-3 / 4 * 2, "the gate diode current is about a quarter of the pass current"
    vout, supply = run_model(compiled, 0.0, 1e-3, "ioff=5e-9")
    assert vout < 0.01 and supply < 1e-7
