import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from script_module import load_script

CASES = Path(__file__).resolve().parent / "cases" / "measure"

measure, SCRIPT = load_script("measure")

MeasureError = measure.MeasureError


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, series = [], []
    assert len({len(values) for values in columns.values()}) == 1
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            series += [values.real, values.imag]
        else:
            names.append(name)
            series.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*series)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    found = []
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found.append((name, float(value)))
    return found


# READER

def test_reader_real_and_complex_columns(tmp_path):
    freq = np.logspace(3, 6, 12)
    response = 1 / (1 + 1j * freq / 1e4)
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": freq, "v(vout)": response, "v(vin)": np.ones(12) + 0j})
    data = measure.read_wrdata(path)
    assert list(data) == ["frequency", "v(vout)", "v(vin)"]
    assert np.allclose(data["frequency"], freq)
    assert np.allclose(data["v(vout)"], response)
    assert np.iscomplexobj(data["v(vout)"]) and not np.iscomplexobj(data["frequency"])


def test_reader_takes_a_real_ngspice_file():
    data = measure.read_wrdata(CASES / "tian_loop.txt")
    assert list(data) == ["frequency", "vinj", "vret", "iprobe"]
    assert len(data["frequency"]) == 71
    assert data["vret"][0] == pytest.approx(-0.999001996 + 1.00130545e-05j)


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    (" 1.0 2.0\n 2.0 3.0\n", "no column names"),
    (" time v(vout)\n" + " 1e-6 1.2\n" * 5, "fewer than"),
    (" time v(vout)\n" + " 1e-6 1.2\n" * 11 + " 2e-6\n", "values for 2 columns"),
    (" time v(vout)\n" + " 1e-6 1.2\n" * 11 + " 2e-6 oops\n", "not a number"),
    (" time v(vout)\n" + " 1e-6 1.2\n" * 11 + " 2e-6 nan\n", "NaN"),
    (" time v(vout)\n" + " 1e-6 1.2\n" * 11 + " 2e-6 -inf\n", "NaN or infinite"),
    (" time v(a) v(a) v(a)\n" + " 1 2 3 4\n" * 11, "is repeated"),
])
def test_reader_fails_on_garbled_files(tmp_path, text, complaint):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=complaint):
        measure.read_wrdata(path)


def test_reader_fails_on_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")
    write_wrdata(tmp_path / "tran.txt", {"time": np.arange(12.0), "v(vout)": np.ones(12)})
    with pytest.raises(MeasureError, match="no column v\\(vin\\)"):
        measure.load(tmp_path, "tran.txt", ["time", "v(vin)"])


# WAVEFORMS

TIME = np.sort(np.concatenate((np.linspace(0, 10e-6, 2001), [3.3333e-6, 7.77e-6])))


def test_sample_and_average_of_a_ramp():
    ramp = 2 * TIME / 1e-6          # 2 V/us
    assert measure.sample_at(TIME, ramp, 2.5e-6) == pytest.approx(5.0)
    assert measure.windowed_average(TIME, ramp, 1e-6, 4e-6) == pytest.approx(5.0)
    assert measure.windowed_average(TIME, ramp, 1.0001e-6, 1.0003e-6) == pytest.approx(2.0004)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.sample_at(TIME, ramp, 11e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.windowed_average(TIME, ramp, 8e-6, 12e-6)
    with pytest.raises(MeasureError, match="empty window"):
        measure.windowed_average(TIME, ramp, 4e-6, 1e-6)


def test_average_weights_unequal_steps():
    time = np.array([0, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 10.0])
    value = np.where(time < 1.05, 0.0, 1.0)
    value[1] = 0.0
    assert measure.windowed_average(time, value, 1.1, 10.0) == pytest.approx(1.0)
    assert measure.windowed_average(time, value, 0.0, 1.0) == pytest.approx(0.0)


def bumps(first, second, base=1.2):
    """Two Gaussian excursions from base, at 3 us and 7 us."""
    return (base + first * np.exp(-((TIME - 3e-6) / 0.2e-6) ** 2)
            + second * np.exp(-((TIME - 7e-6) / 0.2e-6) ** 2))


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_peak_and_trough_pick_the_worst(first, second):
    assert measure.peak(TIME, bumps(first, second), 1e-6) == pytest.approx(1.5, abs=1e-4)
    assert measure.trough(TIME, bumps(-first, -second), 1e-6) == pytest.approx(0.9, abs=1e-4)
    assert measure.peak(TIME, bumps(first, second), 5e-6) == pytest.approx(1.2 + second, abs=1e-4)
    assert measure.spread(TIME, bumps(first, second), 1e-6, 9e-6) == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.25, 0.1), (0.1, 0.25)])
def test_undershoot_from_the_settled_level(first, second):
    # VOUT settles lower after the step, which must not count as undershoot.
    vout = bumps(-first, -second) - 0.05 * (TIME > 2e-6)
    assert measure.undershoot(TIME, vout, 2e-6, 9e-6) == pytest.approx(0.05 + 0.25, abs=1e-4)
    rise = bumps(first, second) + 0.05 * (TIME > 2e-6)
    assert measure.overshoot(TIME, rise, 2e-6, 9e-6) == pytest.approx(0.05 + 0.25, abs=1e-4)
    assert measure.undershoot(TIME, rise, 2e-6, 9e-6) < 0


def test_crossings_by_direction():
    pulse = np.interp(TIME, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [0, 0, 1, 1, 0, 0])
    assert measure.first_crossing(TIME, pulse, 0.25) == pytest.approx(2.25e-6)
    assert measure.first_crossing(TIME, pulse, 0.25, direction="fall") == pytest.approx(6.75e-6)
    assert measure.first_crossing(TIME, pulse, 0.75, start=2.9e-6, direction="fall") == pytest.approx(6.25e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure.first_crossing(TIME, pulse, 0.25, start=4e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure.first_crossing(TIME, pulse, 1.5)


def test_time_to_reach():
    pulse = np.interp(TIME, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [0, 0, 1, 1, 0, 0])
    assert measure.time_to_reach(TIME, pulse, 0.9, 1e-6) == pytest.approx(1.9e-6)
    assert measure.time_to_reach(TIME, pulse, 0.9, 4e-6) == 0.0
    with pytest.raises(MeasureError, match="never rises"):
        measure.time_to_reach(TIME, pulse, 0.9, 6.5e-6)


def test_settling_of_a_first_order_step():
    tau = 0.5e-6
    vout = np.where(TIME < 1e-6, 0.0, 1.2 * (1 - np.exp(-(TIME - 1e-6) / tau)))
    assert measure.settling_time(TIME, vout, 1e-6, 0.02, 8e-6) == pytest.approx(tau * math.log(50), rel=2e-3)
    assert measure.settling_time(TIME, vout, 1e-6, 0.04, 8e-6) == pytest.approx(tau * math.log(25), rel=2e-3)


@pytest.mark.parametrize("first, second, last", [(0.1, 0.04, (7e-6, 0.04)), (0.04, 0.1, (7e-6, 0.1)), (0.1, 0.01, (3e-6, 0.1))])
def test_settling_counts_the_last_excursion(first, second, last):
    # A bump of height h leaves the 2 % band of 1.2 V (24 mV) until 0.2 us sqrt(ln(h / 24 mV))
    # after its centre. A 10 mV bump never leaves it.
    centre, height = last
    settled = measure.settling_time(TIME, bumps(first, second), 1e-6, 0.02, 9e-6) + 1e-6
    assert settled == pytest.approx(centre + 0.2e-6 * math.sqrt(math.log(height / 0.024)), abs=5e-9)


def test_settling_fails_when_it_never_settles():
    ringing = 1.2 + 0.1 * np.sin(2 * np.pi * TIME / 1e-6)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(TIME, ringing, 1e-6, 0.02, 8e-6)


# FREQUENCY RESPONSE

def test_rejection_by_log_interpolation():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    gain_db = np.array([-60, -60, -40, -20, -20])   # 20 dB/decade between 10 kHz and 1 MHz
    v_in = np.full(5, 0.5 + 0.5j)
    v_out = v_in * 10 ** (gain_db / 20) * np.exp(1j * np.linspace(0, 2, 5))
    assert measure.rejection_db(freq, v_in, v_out, 1e4) == pytest.approx(60)
    assert measure.rejection_db(freq, v_in, v_out, 10 ** 5.5) == pytest.approx(30)
    assert measure.rejection_db(freq, v_in, v_out, 2e5) == pytest.approx(40 - 20 * math.log10(2))
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.rejection_db(freq, v_in, v_out, 2e7)
    with pytest.raises(MeasureError, match="zero"):
        measure.rejection_db(freq, v_in, v_out * np.array([1, 1, 0, 1, 1]), 1e4)


def two_pole(freq, gain=1000, first=1e3, second=1e6):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    # |T| = 1 where (1 + f^2/1e6)(1 + f^2/1e12) = 1e6, which is f = 786.2 kHz,
    # and there the margin is 180 - atan(786.2) - atan(0.7862) = 51.89 deg.
    freq = np.logspace(1, 9, 161)
    crossover, margin = measure.phase_margin(freq, two_pole(freq))
    assert crossover == pytest.approx(786.2e3, rel=2e-3)
    assert margin == pytest.approx(51.89, abs=0.05)


def test_phase_margin_with_the_dominant_pole_below_the_sweep():
    # The phase starts near -84 deg at 10 Hz. |T| = 1 where f^2 (1 + f^2 / 4e12) = 1e12,
    # which is f = 1 MHz sqrt(2 (sqrt 2 - 1)) = 910.2 kHz, and the margin there is 65.5 deg.
    freq = np.logspace(1, 9, 161)
    crossover, margin = measure.phase_margin(freq, two_pole(freq, gain=1e6, first=1, second=2e6))
    assert crossover == pytest.approx(1e6 * math.sqrt(2 * (math.sqrt(2) - 1)), rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.4551)), abs=0.1)


def test_phase_margin_unwraps_past_minus_180():
    # A third pole takes the phase below -180 before the crossover: a negative margin.
    freq = np.logspace(1, 9, 401)
    loop = two_pole(freq, gain=1e5, first=1e3, second=1e5) / (1 + 1j * freq / 2e5)
    crossover, margin = measure.phase_margin(freq, loop)
    phase = -sum(math.degrees(math.atan(crossover / pole)) for pole in (1e3, 1e5, 2e5))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert margin < -30


def shaped_loop(freq, crossings):
    """A loop whose |T| is piecewise linear in log f through 0 dB at the given (frequency, phase) points."""
    log_freq = np.log10(freq)
    sign = 1
    gain_db = np.full_like(freq, 20.0)
    phase = np.zeros_like(freq)
    corners = [math.log10(point) for point, _ in crossings]
    for index, (point, angle) in enumerate(crossings):
        near = np.abs(log_freq - corners[index]) <= 0.05
        gain_db[near] = -sign * 200 * (log_freq[near] - corners[index])
        phase[near] = angle
        after = log_freq > corners[index] + 0.05
        gain_db[after] = -sign * 10
        sign = -sign
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("crossings, expected", [
    ([(1e5, -120.0), (1e6, -60.0), (1e7, -150.0)], (1e7, 30.0)),
    ([(1e5, -150.0), (1e6, -60.0), (1e7, -120.0)], (1e5, 30.0)),
])
def test_phase_margin_takes_the_worst_crossing(crossings, expected):
    freq = np.logspace(3, 9, 601)
    crossover, margin = measure.phase_margin(freq, shaped_loop(freq, crossings))
    assert crossover == pytest.approx(expected[0], rel=1e-3)
    assert margin == pytest.approx(expected[1], abs=1e-6)


def test_phase_margin_fails_without_crossover_or_with_positive_feedback():
    freq = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(freq, two_pole(freq, gain=0.5))
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(freq[:20], two_pole(freq[:20]))
    with pytest.raises(MeasureError, match="not a negative feedback"):
        measure.phase_margin(freq, -two_pole(freq))
    with pytest.raises(MeasureError, match="not a negative feedback"):
        measure.phase_margin(freq, -two_pole(freq, gain=1e6, first=1))
    with pytest.raises(MeasureError, match="rising"):
        measure.phase_margin(freq[::-1], two_pole(freq[::-1]))


def test_gain_margin_of_a_three_pole_loop():
    # Three equal poles reach -180 deg at sqrt(3) times the pole, where |T| = A / 8.
    freq = np.logspace(2, 9, 701)
    for gain, margin in ((4.0, 20 * math.log10(2)), (2.0, 20 * math.log10(4))):
        loop = gain / (1 + 1j * freq / 1e6) ** 3
        assert measure.gain_margin(freq, loop) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("first, last", [(-12.0, -6.0), (-6.0, -12.0)])
def test_gain_margin_takes_the_worst_crossing(first, last):
    # The phase passes -180 deg at 1 MHz, back at 10 MHz and again at 100 MHz.
    freq = np.logspace(5, 9, 401)
    log_freq = np.log10(freq)
    phase = np.interp(log_freq, [5, 6, 7, 8, 9], [-90, -180, -180, -180, -270])
    phase = np.where((log_freq > 6) & (log_freq < 7), -180 - 20 * np.sin(np.pi * (log_freq - 6)), phase)
    phase = np.where((log_freq >= 7) & (log_freq < 8), -180 + 20 * np.sin(np.pi * (log_freq - 7)), phase)
    gain_db = np.interp(log_freq, [5, 6, 7, 8, 9], [10, first, -30, last, -60])
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    assert measure.gain_margin(freq, loop) == pytest.approx(min(-first, -last, 30), abs=0.05)


def test_gain_margin_fails_without_a_phase_crossing():
    freq = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError, match="never passes -180"):
        measure.gain_margin(freq, two_pole(freq))
    with pytest.raises(MeasureError, match="rising"):
        measure.gain_margin(freq[::-1], two_pole(freq[::-1]))


def transconductor_runs(freq, transconductance, inj_admittance, ret_admittance):
    """Voltage-run and current-run results at a break between INJ (a transconductor's input, loaded by
    inj_admittance) and RET (its inverting output, loaded by ret_admittance). Its loop gain is gm/(Yinj + Yret)."""
    voltage_ratio = (transconductance + inj_admittance) / ret_admittance
    current_ratio = (transconductance + ret_admittance) / inj_admittance
    v_inj = (0.3 - 0.2j) * np.ones_like(freq)
    v_ret = -voltage_ratio * v_inj
    i_probe = -1 / (1 + current_ratio)
    return v_inj, v_ret, i_probe


def test_tian_loop_gain_of_an_ideal_transconductor():
    freq = np.logspace(2, 9, 50)
    s = 2j * np.pi * freq
    gm, inj_admittance, ret_admittance = 1e-3 / (1 + s / 2e8), 1e-5 + s * 2e-12, 2e-6 + s * 5e-12
    loop = measure.tian_loop_gain(*transconductor_runs(freq, gm, inj_admittance, ret_admittance))
    assert np.allclose(loop, gm / (inj_admittance + ret_admittance), rtol=1e-9)
    assert loop[0].real > 0


def test_tian_loop_gain_reduces_to_the_voltage_ratio_for_an_ideal_input():
    # Almost no current enters the INJ side, so T is the voltage run's -v(RET)/v(INJ).
    loop = measure.tian_loop_gain(np.array([1.0 + 0j]), np.array([-200.0 + 10j]), np.array([-1e-12 + 0j]))
    assert loop[0] == pytest.approx(200 - 10j, rel=1e-6)


def test_tian_loop_gain_fails_on_a_zero_probe():
    with pytest.raises(MeasureError, match="not finite"):
        measure.tian_loop_gain(np.array([0j]), np.array([1 + 0j]), np.array([-0.5 + 0j]))


def tian_case_loop(freq):
    """The loop gain that tian_loop.sp is built to have."""
    s = 2j * np.pi * freq
    forward = 1 / (1 / 1e6 + s * 159e-12)
    return 1e-3 * 10e-6 * forward / ((1 / 100e3 + s * 2e-12) + (1 / 100e3 + s * 10e-12))


def check_tian_case(folder):
    freq, v_inj, v_ret, i_probe = measure.load(folder, "tian_loop.txt", ["frequency", "vinj", "vret", "iprobe"])
    loop = measure.tian_loop_gain(v_inj, v_ret, i_probe)
    assert np.allclose(loop, tian_case_loop(freq), rtol=1e-4)
    crossover, margin = measure.phase_margin(freq, loop)
    assert crossover == pytest.approx(319.5e3, rel=1e-3)
    assert margin == pytest.approx(39.89, abs=0.05)
    # The voltage run alone reads 47.7 deg here, because the INJ side is loaded.
    assert measure.phase_margin(freq, -v_ret / v_inj)[1] == pytest.approx(47.73, abs=0.05)


def test_tian_against_a_stored_ngspice_run():
    check_tian_case(CASES)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tian_against_ngspice(tmp_path):
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    check_tian_case(tmp_path)


def test_integrated_noise_of_white_and_flicker_densities():
    # 100 nV/sqrt(Hz) white over 10 Hz to 100 kHz is sqrt(1e-14 * 99990) V, and a density of
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f) gives sqrt(1e-12 ln 1e4) V.
    for per_decade in (20, 3):
        freq = np.logspace(0, 7, 7 * per_decade + 1)
        white = np.full_like(freq, 100e-9)
        flicker = 1e-6 / np.sqrt(freq)
        assert measure.integrated_noise(freq, white, 10, 100e3) == pytest.approx(math.sqrt(1e-14 * 99990), rel=1e-9)
        assert measure.integrated_noise(freq, flicker, 10, 100e3) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)
    freq = np.logspace(0, 7, 141)
    both = np.sqrt(100e-9 ** 2 + 1e-12 / freq)
    assert measure.integrated_noise(freq, both, 10, 100e3) == pytest.approx(math.sqrt(1e-14 * 99990 + 1e-12 * math.log(1e4)), rel=1e-3)


def test_integrated_noise_between_sweep_points():
    freq = np.array([1.0, 100.0, 1e4, 1e6])
    white = np.full(4, 10e-9)
    assert measure.integrated_noise(freq, white, 30, 3e5) == pytest.approx(10e-9 * math.sqrt(3e5 - 30), rel=1e-9)


def test_integrated_noise_fails_on_bad_spectra():
    freq = np.logspace(0, 7, 141)
    white = np.full_like(freq, 100e-9)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.integrated_noise(freq[20:], white[20:], 1, 100e3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.integrated_noise(freq[:80], white[:80], 10, 100e3)
    for bad in (0.0, -1e-9, np.nan):
        spoiled = white.copy()
        spoiled[50] = bad
        with pytest.raises(MeasureError, match="zero, negative or not finite"):
            measure.integrated_noise(freq, spoiled, 10, 100e3)
    with pytest.raises(MeasureError, match="rising"):
        measure.integrated_noise(freq[::-1], white, 10, 100e3)
    with pytest.raises(MeasureError, match="empty band"):
        measure.integrated_noise(freq, white, 100e3, 10)


# BENCHES

def step_response(time, start, tau, final=1.2):
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def enable_source(time, edge, low=0.3, high=1.0, rise=10e-9):
    return low + (high - low) * np.clip((time - edge + rise / 2) / rise, 0, 1)


def test_wake_bench(tmp_path):
    time = np.linspace(0, 7e-6, 3501)
    vout = step_response(time, 1.2e-6, 0.1e-6) + 0.05 * np.exp(-((time - 3e-6) / 0.1e-6) ** 2)
    write_wrdata(tmp_path / "wake_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6), "v(vout)": vout})
    time = np.linspace(0, 16e-6, 3201)
    vout = step_response(time, 5e-6, 1e-6) + 0.08 * np.exp(-((time - 13e-6) / 0.3e-6) ** 2)
    write_wrdata(tmp_path / "wake_supply.txt", {"time": time, "v(vsrc)": np.minimum(time / 10e-6, 1) * 1.8, "v(vout)": vout})
    result = measure.bench_wake(tmp_path)
    assert [name for name, _ in result] == ["t_wake_us", "vout_peak", "vout_peak", "supply_low_v"]
    # The 50 mV bump at 3 us keeps VOUT outside 24 mV until 3 us + 0.1 us sqrt(ln(50/24)).
    assert result[0][1] == pytest.approx(2.0 + 0.1 * math.sqrt(math.log(50 / 24)), abs=2e-3)
    assert result[1][1] == pytest.approx(1.25, abs=1e-4)
    assert result[2][1] == pytest.approx(1.28, abs=1e-3)
    # A monotonic rise has its lowest point after 98 % at the crossing itself.
    assert result[3][1] == pytest.approx(1.176, abs=1e-4)


@pytest.mark.parametrize("dips", [((9e-6, 0.3), (12e-6, 0.1)), ((9e-6, 0.1), (12e-6, 0.3))])
def test_wake_bench_takes_the_lowest_droop_after_reaching_98_percent(tmp_path, dips):
    time = np.linspace(0, 7e-6, 3501)
    write_wrdata(tmp_path / "wake_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6),
                                                "v(vout)": step_response(time, 1.2e-6, 0.1e-6)})
    time = np.linspace(0, 16e-6, 3201)
    vout = step_response(time, 5e-6, 0.3e-6)
    for at, depth in dips:
        vout = vout - depth * np.exp(-((time - at) / 0.3e-6) ** 2)
    write_wrdata(tmp_path / "wake_supply.txt", {"time": time, "v(vout)": vout})
    assert measure.bench_wake(tmp_path)[3] == ("supply_low_v", pytest.approx(0.9, abs=2e-3))


def test_wake_bench_fails_when_the_supply_ramp_never_reaches_98_percent(tmp_path):
    time = np.linspace(0, 7e-6, 3501)
    write_wrdata(tmp_path / "wake_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6),
                                                "v(vout)": step_response(time, 1.2e-6, 0.1e-6)})
    time = np.linspace(0, 16e-6, 3201)
    write_wrdata(tmp_path / "wake_supply.txt", {"time": time, "v(vout)": step_response(time, 5e-6, 0.3e-6, 1.17)})
    with pytest.raises(MeasureError, match="never rises through 1.176"):
        measure.bench_wake(tmp_path)


def dip_response(time, bumps):
    vout = step_response(time, 1.2e-6, 0.1e-6)
    for at, height in bumps:
        vout = vout + height * np.exp(-((time - at) / 0.2e-6) ** 2)
    return vout


@pytest.mark.parametrize("bumps", [((12.5e-6, 0.3), (15e-6, 0.1)), ((12.5e-6, 0.1), (15e-6, 0.3))])
def test_dip_bench_takes_the_highest_bump(tmp_path, bumps):
    time = np.linspace(0, 20e-6, 10001)
    write_wrdata(tmp_path / "dip.txt", {"time": time, "v(vout)": dip_response(time, bumps)})
    assert measure.bench_dip(tmp_path)[0] == ("vout_peak", pytest.approx(1.5, abs=1e-3))


@pytest.mark.parametrize("bumps", [((12.5e-6, -0.2), (15e-6, 0.1)), ((12.5e-6, 0.1), (15e-6, -0.2))])
def test_dip_bench_gives_the_lowest_and_highest_output_after_the_dip_starts(tmp_path, bumps):
    time = np.linspace(0, 20e-6, 10001)
    write_wrdata(tmp_path / "dip.txt", {"time": time, "v(vout)": dip_response(time, bumps)})
    assert measure.bench_dip(tmp_path)[1:] == [("vout_extreme", pytest.approx(1.0, abs=1e-3)),
                                               ("vout_extreme", pytest.approx(1.3, abs=1e-3))]


def test_dip_bench_ignores_the_wake_before_the_dip(tmp_path):
    time = np.linspace(0, 20e-6, 10001)
    write_wrdata(tmp_path / "dip.txt", {"time": time, "v(vout)": dip_response(time, ((2e-6, 0.4), (13e-6, 0.05)))})
    assert measure.bench_dip(tmp_path)[0] == ("vout_peak", pytest.approx(1.25, abs=1e-3))


def test_dip_bench_fails_on_a_dead_regulator(tmp_path):
    time = np.linspace(0, 20e-6, 10001)
    write_wrdata(tmp_path / "dip.txt", {"time": time, "v(vout)": 0 * time})
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_dip(tmp_path)


def test_dip_bench_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError, match="dip.txt: no such file"):
        measure.bench_dip(tmp_path)


def test_wake_bench_fails_on_a_dead_regulator(tmp_path):
    time = np.linspace(0, 7e-6, 3501)
    write_wrdata(tmp_path / "wake_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6), "v(vout)": 0 * time})
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_wake(tmp_path)


def test_wake_bench_fails_without_the_supply_run(tmp_path):
    time = np.linspace(0, 7e-6, 3501)
    write_wrdata(tmp_path / "wake_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6),
                                                "v(vout)": step_response(time, 1.2e-6, 0.25e-6)})
    with pytest.raises(MeasureError, match="wake_supply.txt: no such file"):
        measure.bench_wake(tmp_path)


def write_startup(folder, enable_current=None, supply_current=None):
    """The two startup runs: EN rising at 1 us in a 4 us run, and VIN ramping from 0.5 to 10.5 us in 14 us."""
    time = np.linspace(0, 4e-6, 4001)
    current = step_response(time, 1.1e-6, 0.1e-6, 1.0e-6) if enable_current is None else enable_current(time)
    write_wrdata(folder / "startup_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6), "i(vamp)": current})
    time = np.linspace(0, 14e-6, 2801)
    supply = 1.8 * np.clip((time - 0.5e-6) / 10e-6, 0, 1)
    current = step_response(time, 9.6e-6, 0.2e-6, 1.2e-6) if supply_current is None else supply_current(time)
    write_wrdata(folder / "startup_supply.txt", {"time": time, "v(vin)": supply, "i(vamp)": current})


def test_startup_bench(tmp_path):
    write_startup(tmp_path)
    (enable, ramp) = [value for _, value in measure.bench_startup(tmp_path)]
    # 90 % of 1 uA: 0.1 + 0.1 ln 10 us after the EN edge. The ramp run settles at 1.2 uA and
    # reaches 1.08 uA at 9.6 + 0.2 ln 10 us, 0.1 us after VIN passes 1.62 V at 9.5 us.
    assert enable == pytest.approx(0.1 + 0.1 * math.log(10), abs=2e-3)
    assert ramp == pytest.approx(0.1 + 0.2 * math.log(10), abs=2e-3)


@pytest.mark.parametrize("final", [0.45e-6, 0.63e-6, 0.89e-6, 1.07e-6, 1.36e-6, 1.9e-6])
def test_startup_nominal_follows_the_run(tmp_path, final):
    # The bias settles where its corner puts it, and is timed to 90 % of that.
    write_startup(tmp_path, lambda time: step_response(time, 1.1e-6, 0.1e-6, final),
                  lambda time: step_response(time, 9.6e-6, 0.2e-6, final))
    (enable, ramp) = [value for _, value in measure.bench_startup(tmp_path)]
    assert enable == pytest.approx(0.1 + 0.1 * math.log(10), abs=2e-3)
    assert ramp == pytest.approx(0.1 + 0.2 * math.log(10), abs=2e-3)


def plateau_then_rise(time, edge, plateau=0.7e-6, final=1.0e-6, release=1e-6):
    """A core that jumps to a plateau 0.1 us after the edge and leaves it for its final current release later."""
    current = step_response(time, edge + 0.1e-6, 0.02e-6, plateau)
    return current + step_response(time, edge + release, 0.1e-6, final - plateau)


@pytest.mark.parametrize("which", ["enable", "supply"])
def test_startup_bench_times_a_stall_below_90_percent(tmp_path, which):
    # 0.7 uA until 1 us after the edge, then 1 uA. The 90 % point is 0.1 ln 3 us into the second rise,
    # so the time exceeds the 1 us limit of the row.
    stalled = {"enable": lambda time: plateau_then_rise(time, 1e-6),
               "supply": lambda time: plateau_then_rise(time, 9.5e-6)}
    write_startup(tmp_path, **{f"{which}_current": stalled[which]})
    result = dict(zip(["enable", "supply"], [value for _, value in measure.bench_startup(tmp_path)]))
    assert result[which] == pytest.approx(1.0 + 0.1 * math.log(3), abs=2e-3)
    assert result[which] > 1.0
    other = "supply" if which == "enable" else "enable"
    assert result[other] < 0.7


@pytest.mark.parametrize("which", ["enable", "supply"])
def test_startup_bench_fails_on_a_core_still_creeping(tmp_path, which):
    # Stuck at 0.7 uA and creeping at 0.1 uA/us to the end of the run, so the last
    # microsecond is no final current.
    def creeping(time):
        return 0.7e-6 * (time > 1.2e-6) + 0.1 * np.clip(time - 1.2e-6, 0, None)
    write_startup(tmp_path, **{f"{which}_current": creeping})
    with pytest.raises(MeasureError, match="has not settled"):
        measure.bench_startup(tmp_path)


@pytest.mark.parametrize("which", ["enable", "supply"])
@pytest.mark.parametrize("level", [5e-9, 0.35e-6, 2.5e-6])
def test_startup_bench_fails_outside_the_nominal_window(tmp_path, which, level):
    # A core at leakage, one short of the window and a runaway, in either run.
    write_startup(tmp_path, **{f"{which}_current": lambda time: step_response(time, 1.1e-6, 0.1e-6, level)})
    with pytest.raises(MeasureError, match="outside 0.4 to 2 uA"):
        measure.bench_startup(tmp_path)


def test_startup_bench_fails_when_the_core_stays_off(tmp_path):
    write_startup(tmp_path, lambda time: np.full_like(time, 1e-12))
    with pytest.raises(MeasureError, match="not running"):
        measure.bench_startup(tmp_path)


def test_startup_bench_fails_on_a_run_too_short_for_a_final_current(tmp_path):
    time = np.linspace(0, 1.5e-6, 1501)
    write_wrdata(tmp_path / "startup_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6),
                                                   "i(vamp)": step_response(time, 1.05e-6, 0.05e-6, 1e-6)})
    with pytest.raises(MeasureError, match="too soon"):
        measure.bench_startup(tmp_path)


def test_startup_bench_fails_on_missing_or_garbled_files(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_supply.txt").unlink()
    with pytest.raises(MeasureError, match="startup_supply.txt: no such file"):
        measure.bench_startup(tmp_path)
    write_startup(tmp_path)
    lines = (tmp_path / "startup_enable.txt").read_text().splitlines()
    lines[2000] = " " + " ".join(lines[2000].split()[:2])
    (tmp_path / "startup_enable.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="startup_enable.txt:2001: 2 values for 3 columns"):
        measure.bench_startup(tmp_path)
    time = np.linspace(0, 4e-6, 4001)
    write_wrdata(tmp_path / "startup_enable.txt", {"time": time, "v(ensrc)": enable_source(time, 1e-6),
                                                   "v(nominal)": np.ones_like(time)})
    with pytest.raises(MeasureError, match="no column i\\(vamp\\)"):
        measure.bench_startup(tmp_path)


def test_psrr_bench(tmp_path):
    freq = np.logspace(3, 8, 101)
    v_in = np.ones_like(freq) * (1 + 0j)
    v_out = 10 ** (-50 / 20) * (1 + 1j * freq / 1e5)     # 50 dB, falling 20 dB/decade above 100 kHz
    write_run_log(tmp_path)
    write_wrdata(tmp_path / "psrr_op.txt", {"vsrc": [1.8], "vout_op": [1.199]})
    write_wrdata(tmp_path / "psrr_ac.txt", {"frequency": freq, "v(vin)": v_in, "v(vout)": v_out})
    (low, high) = [value for _, value in measure.bench_psrr(tmp_path)]
    assert low == pytest.approx(50 - 10 * math.log10(1.01), abs=1e-3)
    assert high == pytest.approx(50 - 10 * math.log10(101), abs=2e-2)
    write_run_log(tmp_path, transient_op=True)
    with pytest.raises(MeasureError, match="transient fallback"):
        measure.bench_psrr(tmp_path)


def test_psrr_bench_fails_off_the_regulating_point(tmp_path):
    freq = np.logspace(3, 8, 101)
    write_run_log(tmp_path)
    write_wrdata(tmp_path / "psrr_op.txt", {"vsrc": [1.8], "vout_op": [0.02]})
    write_wrdata(tmp_path / "psrr_ac.txt", {"frequency": freq, "v(vin)": freq * 0 + 1j, "v(vout)": freq * 0 + 1e-3j})
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_psrr(tmp_path)


def write_iq(folder, file_name, load_current, ground, vout=1.2):
    time = np.linspace(0, 8e-6, 801)
    load = np.full_like(time, load_current)
    supply = -(load + ground + 0.02 * ground * np.sin(2 * np.pi * time / 1e-6))
    write_wrdata(folder / file_name, {"time": time, "i(vsup)": supply, "i(vload)": load, "v(vout)": vout + 0 * time})


def test_iq_bench(tmp_path):
    write_iq(tmp_path, "iq.txt", 52e-6, 47e-6)
    write_iq(tmp_path, "iq_5m.txt", 5.01e-3, 1.7e-3)
    assert measure.bench_iq(tmp_path) == [("ignd_ua", pytest.approx(47.0, abs=1e-3)),
                                          ("ignd_5m_ua", pytest.approx(1700.0, abs=0.05))]


def test_iq_bench_fails_on_swapped_or_missing_full_load(tmp_path):
    write_iq(tmp_path, "iq.txt", 52e-6, 47e-6)
    with pytest.raises(MeasureError, match="iq_5m.txt: no such file"):
        measure.bench_iq(tmp_path)
    write_iq(tmp_path, "iq_5m.txt", 52e-6, 47e-6)
    with pytest.raises(MeasureError, match="not 5 mA"):
        measure.bench_iq(tmp_path)
    write_iq(tmp_path, "iq_5m.txt", 5.01e-3, 1.7e-3, vout=0.9)
    with pytest.raises(MeasureError, match="iq_5m.txt, so the regulator is not regulating"):
        measure.bench_iq(tmp_path)


def test_shutdown_bench(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vout = np.where(time < 5e-6, 1.2, 1.2 * np.exp(-(time - 5e-6) / 1e-6))
    supply = -np.where(time < 5e-6, 100e-6, 3e-9 + 1e-6 * np.exp(-(time - 5e-6) / 2e-6))
    write_wrdata(tmp_path / "shutdown.txt", {"time": time, "i(vsup)": supply, "v(vout)": vout})
    assert measure.bench_shutdown(tmp_path) == [("isd_na", pytest.approx(3.0, abs=1e-3))]
    write_wrdata(tmp_path / "shutdown.txt", {"time": time, "i(vsup)": supply, "v(vout)": 0 * time})
    with pytest.raises(MeasureError, match="before EN falls"):
        measure.bench_shutdown(tmp_path)


def test_function_bench(tmp_path):
    time = np.linspace(0, 29e-6, 5801)
    vout = np.interp(time, [0, 1e-6, 2e-6, 6e-6, 7e-6, 11e-6, 12e-6, 13e-6, 16e-6, 17e-6, 24e-6, 25e-6, 29e-6],
                     [0, 0, 1.2, 1.2, 1.19, 1.19, 1.21, 1.2, 1.2, 0.0, 0.0, 1.201, 1.201])
    write_wrdata(tmp_path / "function.txt", {"time": time, "v(vout)": vout})
    assert [value for _, value in measure.bench_function(tmp_path)] == pytest.approx([1.2, 1.19, 1.2, 1.201])


def test_function_bench_fails_when_unsettled_or_never_asleep(tmp_path):
    time = np.linspace(0, 29e-6, 5801)
    vout = 1.2 + 0.01 * np.sin(2 * np.pi * time / 0.3e-6) * (time > 15e-6)
    write_wrdata(tmp_path / "function.txt", {"time": time, "v(vout)": vout})
    with pytest.raises(MeasureError, match="EN low did not turn"):
        measure.bench_function(tmp_path)
    vout = np.where((time > 17e-6) & (time < 24.5e-6), 0.0, vout)
    write_wrdata(tmp_path / "function.txt", {"time": time, "v(vout)": vout})
    with pytest.raises(MeasureError, match="has not settled"):
        measure.bench_function(tmp_path)


def test_dc_bench(tmp_path):
    time = np.linspace(0, 5e-6, 1001)
    write_wrdata(tmp_path / "dc.txt", {"time": time, "v(vout)": step_response(time, 0.5e-6, 0.3e-6, 1.21)})
    assert measure.bench_dc(tmp_path) == [("vout", pytest.approx(1.21, abs=1e-5))]
    write_wrdata(tmp_path / "dc.txt", {"time": time, "v(vout)": step_response(time, 0.5e-6, 2e-6, 1.21)})
    with pytest.raises(MeasureError, match="drifts"):
        measure.bench_dc(tmp_path)


def write_budget(folder, vout, feedback, reference, tau=0.3e-6):
    time = np.linspace(0, 5e-6, 1001)
    response = step_response(time, 0.5e-6, tau, 1.0)
    write_wrdata(folder / "budget.txt", {"time": time, "v(vout)": vout * response,
                                         "v(xdut.fb)": feedback * response, "v(vref)": np.full(1001, reference)})


@pytest.mark.parametrize("vout, feedback, reference, divider, amplifier", [
    (1.21, 0.600, 0.599, 10.0, 2.0),
    (1.19, 0.598, 0.600, -6.020067, -4.0),
    (1.20, 0.600, 0.600, 0.0, 0.0),
])
def test_budget_bench_splits_the_error(tmp_path, vout, feedback, reference, divider, amplifier):
    write_budget(tmp_path, vout, feedback, reference)
    assert measure.bench_budget(tmp_path) == [("vout", pytest.approx(vout, abs=1e-5)),
                                              ("divider_error_mv", pytest.approx(divider, abs=2e-3)),
                                              ("amp_error_mv", pytest.approx(amplifier, abs=2e-3))]


def test_budget_bench_fails_unsettled_off_or_incomplete(tmp_path):
    write_budget(tmp_path, 1.2, 0.6, 0.6, tau=2e-6)
    with pytest.raises(MeasureError, match="drifts"):
        measure.bench_budget(tmp_path)
    write_budget(tmp_path, 0.5, 0.25, 0.6)
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_budget(tmp_path)
    time = np.linspace(0, 5e-6, 1001)
    write_wrdata(tmp_path / "budget.txt", {"time": time, "v(vout)": np.full(1001, 1.2), "v(vref)": np.full(1001, 0.6)})
    with pytest.raises(MeasureError, match="no column v\\(xdut.fb\\)"):
        measure.bench_budget(tmp_path)
    (tmp_path / "budget.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        measure.bench_budget(tmp_path)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_loadstep_bench(tmp_path, first, second):
    time = np.linspace(0, 14e-6, 2801)
    dips = first * np.exp(-((time - 5e-6) / 0.1e-6) ** 2) + second * np.exp(-((time - 7e-6) / 0.1e-6) ** 2)
    vout = 1.2 - 0.003 * ((time > 4e-6) & (time < 10e-6)) - dips + 0.15 * np.exp(-((time - 10.5e-6) / 0.1e-6) ** 2)
    write_wrdata(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    assert measure.bench_loadstep(tmp_path) == [("undershoot_mv", pytest.approx(203, abs=0.5)),
                                                ("overshoot_mv", pytest.approx(153, abs=0.5)),
                                                ("release_peak_v", pytest.approx(1.35, abs=1e-3)),
                                                ("release_ripple_mv", pytest.approx(0, abs=1e-6))]


@pytest.mark.parametrize("earlier, release", [(0.25, 0.1), (0.1, 0.25)])
def test_loadstep_release_peak_starts_at_the_release(tmp_path, earlier, release):
    # Overshoots at wake (2 us) and after the step (6 us) come before the release at 9 us.
    time = np.linspace(0, 14e-6, 2801)
    vout = (1.2 + earlier * np.exp(-((time - 2e-6) / 0.1e-6) ** 2)
            + 0.8 * earlier * np.exp(-((time - 6e-6) / 0.1e-6) ** 2)
            + release * np.exp(-((time - 10.5e-6) / 0.1e-6) ** 2))
    write_wrdata(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    assert dict(measure.bench_loadstep(tmp_path))["release_peak_v"] == pytest.approx(1.2 + release, abs=1e-3)


def test_loadstep_bench_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError, match="loadstep.txt: no such file"):
        measure.bench_loadstep(tmp_path)


def write_run_log(folder, transient_op=False):
    """An ngspice log, with the lines of the transient fallback if asked."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed"]
    if transient_op:
        lines += ["Note: Transient op started", "Note: Transient op finished successfully"]
    (folder / "run.log").write_text("\n".join(lines + ["No. of Data Rows : 1"]) + "\n")


def release_run(time, peak=0.06, ring=0.004, bump=0.0, dip=0.0, noise=0.2e-3):
    """VOUT through the release: an optional bump at 9.3 us, the peak at 10 us, a dip at 10.4 us and 5 MHz ring from 10.5 us.

    The noise is a 0.2 mV, 100 MHz wiggle over the whole run, below TURN.
    """
    ringing = ring * np.sin(2 * np.pi * 5e6 * (time - 10.5e-6)) * (time > 10.5e-6)
    return (1.2 + bump * np.exp(-((time - 9.3e-6) / 0.05e-6) ** 2) + peak * np.exp(-((time - 10e-6) / 0.15e-6) ** 2)
            - dip * np.exp(-((time - 10.4e-6) / 0.05e-6) ** 2) + ringing + noise * np.sin(2 * np.pi * 1e8 * time))


def write_release(folder, stop=14e-6, **options):
    time = np.linspace(0, stop, round(stop / 2e-9) + 1)
    write_wrdata(folder / "loadstep.txt", {"time": time, "v(vout)": release_run(time, **options)})


@pytest.mark.parametrize("ring", [0.004, 0.008])
def test_release_ripple_after_the_first_peak(tmp_path, ring):
    # The fall from the 60 mV peak is the response, so only the ring counts, at twice its amplitude.
    write_release(tmp_path, ring=ring)
    assert dict(measure.bench_loadstep(tmp_path))["release_ripple_mv"] == pytest.approx(2 * ring * 1e3, abs=0.5)


def test_release_ripple_counts_an_undershoot_after_the_peak(tmp_path):
    write_release(tmp_path, ring=0.0, dip=0.006)
    assert dict(measure.bench_loadstep(tmp_path))["release_ripple_mv"] == pytest.approx(6, abs=0.5)


def test_release_ripple_starts_at_the_first_peak_not_the_highest(tmp_path):
    # A 10 mV bump before the 40 mV peak is the first peak, so the whole later peak is ripple.
    write_release(tmp_path, peak=0.04, ring=0.0, bump=0.01)
    assert dict(measure.bench_loadstep(tmp_path))["release_ripple_mv"] == pytest.approx(40, abs=0.5)
    write_release(tmp_path, peak=0.04, ring=0.0, bump=0.0)
    assert dict(measure.bench_loadstep(tmp_path))["release_ripple_mv"] == pytest.approx(0, abs=0.5)


def test_release_ripple_fails_on_a_short_run_or_a_rising_output(tmp_path):
    write_release(tmp_path, stop=12e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.bench_loadstep(tmp_path)
    time = np.linspace(0, 14e-6, 7001)
    vout = 1.2 + 0.01 * np.clip(time - 9e-6, 0, None) / 1e-6
    with pytest.raises(MeasureError, match="no peak after 9 us"):
        measure.ripple_after_peak(time, vout, 9e-6, 14e-6)


def test_release_ripple_fails_on_garbled_input(tmp_path):
    write_release(tmp_path)
    lines = (tmp_path / "loadstep.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e+00", "e+0x", 1)
    (tmp_path / "loadstep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="loadstep.txt:5001: a value is not a number"):
        measure.bench_loadstep(tmp_path)
    time = np.linspace(0, 14e-6, 7001)
    write_wrdata(tmp_path / "loadstep.txt", {"time": time, "v(out)": release_run(time)})
    with pytest.raises(MeasureError, match="no column v\\(vout\\)"):
        measure.bench_loadstep(tmp_path)


def write_loop_case(folder, vout_op=1.2):
    """Loop runs whose transconductor has two poles, so each loop passes -180 deg below 1 GHz.

    The first pole moves up with the load, so every load has its own margins. Returns the
    phase and gain margins of each break and load, from the loop gain itself.
    """
    freq = np.logspace(2, 9, 141)
    s = 2j * np.pi * freq
    margins = {}
    write_run_log(folder)
    for index, load in enumerate(measure.LOOP_LOADS):
        write_wrdata(folder / f"loop_op_{load}.txt", {"vout_op": [vout_op]})
        for point, pole in (("vout", 10e6 * (1 + index / 4)), ("fb", 33e6)):
            gm = 5e-3 / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * 8 * pole)))
            v_inj, v_ret, i_probe = transconductor_runs(freq, gm, 1e-9 + s * 1e-13, 1e-7 + s * 2e-11)
            write_wrdata(folder / f"loop_{point}_{load}.txt", {"frequency": freq, "vinj": v_inj, "vret": v_ret, "iprobe": i_probe})
            loop = gm / (1.01e-7 + s * 2.01e-11)
            margins[point, load] = measure.phase_margin(freq, loop)[1], measure.gain_margin(freq, loop)
    return margins


def test_loop_bench_prints_every_load_and_break(tmp_path):
    margins = write_loop_case(tmp_path)
    result = measure.bench_loop(tmp_path)
    order = [(point, load) for load in measure.LOOP_LOADS for point in ("fb", "vout")]
    phase = [margins[key][0] for key in order]
    gain = [margins[key][1] for key in order]
    assert len(measure.LOOP_LOADS) >= 10
    assert [value for name, value in result if name == "pm_deg"] == pytest.approx(phase, abs=1e-6)
    assert [value for name, value in result if name == "gm_db"] == pytest.approx(gain, abs=1e-6)
    assert len(set(round(value, 3) for value in phase)) == len(measure.LOOP_LOADS) + 1
    assert len(set(round(value, 3) for value in gain)) == len(measure.LOOP_LOADS) + 1


def test_loop_bench_gain_margin_of_a_known_loop(tmp_path):
    # Poles at 0.8 kHz, 10 MHz and 80 MHz and a gain of 5e4: the phase passes -180 deg near 28 MHz,
    # where |T| is about 0.45, so the margin is near 7 dB. The reference is found on a fine grid.
    write_loop_case(tmp_path)
    result = [value for name, value in measure.bench_loop(tmp_path) if name == "gm_db"]
    freq = np.logspace(6, 9, 300001)
    s = 2j * np.pi * freq
    loop = 5e-3 / ((1 + s / (2 * np.pi * 10e6)) * (1 + s / (2 * np.pi * 80e6))) / (1.01e-7 + s * 2.01e-11)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.nonzero(phase <= -180)[0][0]
    expected = -20 * np.log10(np.abs(loop[index]))
    assert 5 < expected < 9
    assert result[1] == pytest.approx(expected, abs=0.1)


def test_loop_bench_fails_where_the_phase_never_reaches_minus_180(tmp_path):
    write_loop_case(tmp_path)
    freq = np.logspace(2, 7, 101)
    s = 2j * np.pi * freq
    gm = 1e-5 / (1 + s / (2 * np.pi * 5e6))
    v_inj, v_ret, i_probe = transconductor_runs(freq, gm, 1e-9 + s * 1e-13, 1e-7 + s * 2e-11)
    write_wrdata(tmp_path / "loop_vout_350u.txt", {"frequency": freq, "vinj": v_inj, "vret": v_ret, "iprobe": i_probe})
    with pytest.raises(MeasureError, match="loop_vout_350u.txt: the phase never passes -180"):
        measure.bench_loop(tmp_path)


def test_loop_bench_checks_the_operating_point(tmp_path):
    write_loop_case(tmp_path, vout_op=0.0)
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_loop(tmp_path)
    write_loop_case(tmp_path)
    write_run_log(tmp_path, transient_op=True)
    with pytest.raises(MeasureError, match="transient fallback"):
        measure.bench_loop(tmp_path)
    with pytest.raises(MeasureError, match="run.log: no such file"):
        measure.bench_loop(tmp_path / "empty")


@pytest.mark.parametrize("missing", ["loop_op_600u.txt", "loop_fb_5m.txt", "loop_vout_50u.txt"])
def test_loop_bench_fails_on_a_missing_load(tmp_path, missing):
    write_loop_case(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing}: no such file"):
        measure.bench_loop(tmp_path)


def dropout_run(time, knee=0.25, bump=None, vdd=1.8):
    """VIN at vdd to 3 us, at 1.98 V from 4 to 6 us, then falling at 10 mV/us, and a VOUT of 1.2 V that follows VIN less knee below it."""
    vin = np.interp(time, [0, 3e-6, 4e-6, 6e-6, 84e-6, 86e-6], [vdd, vdd, 1.98, 1.98, 1.2, 1.2])
    vout = np.minimum(step_response(time, 1.2e-6, 0.1e-6), vin - knee)
    if bump is not None:
        at, depth = bump
        vout = vout - depth * np.exp(-((time - at) / 0.3e-6) ** 2)
    return vin, vout


def write_dropout(folder, knee=0.25, bump=None, load=5.01e-3, vdd=1.8):
    time = np.linspace(0, 86e-6, 8601)
    vin, vout = dropout_run(time, knee, bump, vdd)
    write_wrdata(folder / "dropout.txt", {"time": time, "v(vin)": vin, "v(vout)": vout, "i(vload)": np.full_like(time, load)})


@pytest.mark.parametrize("knee, vdd", [(0.25, 1.8), (0.12, 1.8), (0.25, 1.62)])
def test_dropout_bench(tmp_path, knee, vdd):
    # VOUT reaches 2 % below 1.2 V, 1.176 V, where VIN is 1.176 V + knee. A wake at 1.62 V
    # comes before the ramp and is no reference.
    write_dropout(tmp_path, knee, vdd=vdd)
    assert measure.bench_dropout(tmp_path) == [("vout_1v62", pytest.approx(1.2, abs=1e-6)),
                                               ("vin_dropout_v", pytest.approx(1.176 + knee, abs=1e-6)),
                                               ("dropout_mv", pytest.approx(knee * 1e3, abs=1e-3))]


def test_dropout_takes_the_reference_at_1v62():
    time = np.linspace(0, 86e-6, 8601)
    vin, vout = dropout_run(time)
    vout = vout - 0.01 * (1.98 - vin)         # 10 mV/V of line regulation: 1.1964 V at 1.62 V
    reference, vin_dropout, vout_dropout = measure.dropout_point(vin, vout)
    assert reference == pytest.approx(1.2 - 0.0036, abs=1e-6)
    assert vout_dropout == pytest.approx(0.98 * reference, abs=1e-9)
    # On the knee VOUT = 1.01 VIN - 0.2698 V, so the 2 % level is met at VIN = (level + 0.2698 V) / 1.01.
    assert vin_dropout == pytest.approx((vout_dropout + 0.2698) / 1.01, abs=1e-6)
    assert vin_dropout - vout_dropout == pytest.approx(0.2555, abs=1e-4)


@pytest.mark.parametrize("bump", [(3e-6, 0.1), (20e-6, 0.1)])
def test_dropout_ignores_dips_before_1v62(tmp_path, bump):
    # A 100 mV dip at wake or at VIN = 1.84 V falls below 1.176 V before VIN reaches 1.62 V.
    write_dropout(tmp_path, 0.25, bump)
    assert dict(measure.bench_dropout(tmp_path))["dropout_mv"] == pytest.approx(250, abs=1e-3)


def test_dropout_takes_the_first_fall_after_1v62(tmp_path):
    # A 40 mV dip at 45 us (VIN = 1.59 V) crosses the level before the knee does.
    write_dropout(tmp_path, 0.25, (45e-6, 0.04))
    vin_dropout = dict(measure.bench_dropout(tmp_path))["vin_dropout_v"]
    assert 1.59 < vin_dropout < 1.60


def test_dropout_bench_fails_without_dropout_or_on_a_rising_supply(tmp_path):
    write_dropout(tmp_path, knee=-0.1)
    with pytest.raises(MeasureError, match="ramp ends before dropout"):
        measure.bench_dropout(tmp_path)
    time = np.linspace(0, 86e-6, 8601)
    vin, vout = dropout_run(time)
    with pytest.raises(MeasureError, match="never falls through 1.62"):
        measure.dropout_point(vin[::-1], vout[::-1])


def test_dropout_bench_fails_on_a_wrong_load_or_a_dead_regulator(tmp_path):
    write_dropout(tmp_path, load=1e-3)
    with pytest.raises(MeasureError, match="not 5 mA"):
        measure.bench_dropout(tmp_path)
    time = np.linspace(0, 86e-6, 8601)
    write_wrdata(tmp_path / "dropout.txt", {"time": time, "v(vin)": np.full_like(time, 1.8),
                                            "v(vout)": 0 * time, "i(vload)": 0 * time})
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_dropout(tmp_path)


def test_dropout_bench_fails_on_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError, match="dropout.txt: no such file"):
        measure.bench_dropout(tmp_path)
    time = np.linspace(0, 86e-6, 8601)
    write_wrdata(tmp_path / "dropout.txt", {"time": time, "v(vout)": 1.2 + 0 * time})
    with pytest.raises(MeasureError, match="no column v\\(vin\\)"):
        measure.bench_dropout(tmp_path)


def write_short(folder, drawn=18.8e-3, share=0.76, vout=None, tau=0.2e-6, edge=0.2e-6):
    time = np.linspace(0, 4e-6, 2001)
    supply = -step_response(time, edge + 0.1e-6, tau, drawn)
    shorted = share * -supply
    held = shorted * 1.0 if vout is None else np.full_like(time, vout)
    write_wrdata(folder / "short.txt", {"time": time, "v(ensrc)": enable_source(time, edge), "v(vout)": held,
                                        "i(vsup)": supply, "i(vshort)": shorted})


@pytest.mark.parametrize("drawn, share", [(18.8e-3, 0.76), (9.4e-3, 0.6)])
def test_short_bench(tmp_path, drawn, share):
    write_short(tmp_path, drawn, share)
    assert measure.bench_short(tmp_path) == [("ishort_ma", pytest.approx(drawn * 1e3, rel=1e-5)),
                                             ("short_ma", pytest.approx(share * drawn * 1e3, rel=1e-5))]


def test_short_bench_fails_on_a_limit_cycle(tmp_path):
    # 0.5 mA of ripple at 2 MHz on 14 mA averages out in each half of the window, but swings by 1 mA.
    write_short(tmp_path)
    data = measure.read_wrdata(tmp_path / "short.txt")
    time = data["time"]
    cycle = 0.5e-3 * np.sin(2 * np.pi * time / 0.5e-6) * (time > 2e-6)
    write_wrdata(tmp_path / "short.txt", {"time": time, "v(ensrc)": data["v(ensrc)"], "v(vout)": data["v(vout)"],
                                          "i(vsup)": data["i(vsup)"] - cycle, "i(vshort)": data["i(vshort)"] + cycle})
    with pytest.raises(MeasureError, match="limit loop has not settled"):
        measure.bench_short(tmp_path)


def test_short_bench_fails_when_unsettled_or_not_shorted(tmp_path):
    write_short(tmp_path, tau=1.5e-6)
    with pytest.raises(MeasureError, match="has not settled"):
        measure.bench_short(tmp_path)
    write_short(tmp_path, drawn=1.1e-3, vout=1.2)
    with pytest.raises(MeasureError, match="not shorted"):
        measure.bench_short(tmp_path)
    write_short(tmp_path, share=0.3)
    with pytest.raises(MeasureError, match="flows in the short"):
        measure.bench_short(tmp_path)
    write_short(tmp_path, edge=3.5e-6)
    with pytest.raises(MeasureError, match="does not rise before"):
        measure.bench_short(tmp_path)


def test_short_bench_fails_on_reversed_current_or_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="short.txt: no such file"):
        measure.bench_short(tmp_path)
    write_short(tmp_path, drawn=-18.8e-3, share=-0.76)
    with pytest.raises(MeasureError, match="nothing is drawn"):
        measure.bench_short(tmp_path)


LIMIT_SLOPE = 300.0         # V/A of VOUT fall once the load passes the limit


def limit_run(time, knee=10e-3, droop=0.0, dip=None, ripple=0.0, start=5e-3):
    """The limit deck's run: 5 mA from the wake, ramped to 20 mA from 6 to 36 us.

    VOUT droops by droop V/A with the load, falls LIMIT_SLOPE V/A faster past the knee
    and stops at 0.25 V. The load carries its ramp up to 1.15 times the knee.
    """
    asked = np.interp(time, [0, 6e-6, 36e-6, 40e-6], [start, start, 20e-3, 20e-3])
    delivered = np.minimum(asked, 1.15 * knee) * (1 + ripple * np.sin(2 * np.pi * time / 0.2e-6) * (time > 37e-6))
    vout = step_response(time, 0.3e-6, 0.1e-6) - droop * (asked - start) - LIMIT_SLOPE * np.clip(asked - knee, 0, None)
    if dip is not None:
        at, depth = dip
        vout = vout - depth * np.exp(-((time - at) / 0.2e-6) ** 2)
    return delivered, np.maximum(vout, 0.25)


def write_limit(folder, **options):
    time = np.linspace(0, 40e-6, 8001)
    delivered, vout = limit_run(time, **options)
    write_wrdata(folder / "limit.txt", {"time": time, "v(vout)": vout, "i(vload)": delivered, "i(vsup)": -(delivered + 80e-6)})


@pytest.mark.parametrize("knee", [8e-3, 12e-3])
def test_limit_bench(tmp_path, knee):
    # VOUT reaches 1.14 V 60 mV / 300 V/A = 0.2 mA past the knee, and the hold carries 1.15 times the knee.
    write_limit(tmp_path, knee=knee)
    assert measure.bench_limit(tmp_path) == [("knee_ma", pytest.approx(knee * 1e3 + 0.2, abs=2e-3)),
                                             ("limited_ma", pytest.approx(1.15 * knee * 1e3, rel=1e-6)),
                                             ("vout_limited", pytest.approx(0.25, abs=1e-9))]


def test_limit_bench_counts_the_droop_before_the_knee():
    # With 2 V/A of droop VOUT meets 1.14 V where 2 (x - 5 mA) + 300 (x - 10 mA) = 0.06 V.
    time = np.linspace(0, 40e-6, 8001)
    delivered, vout = limit_run(time, knee=10e-3, droop=2.0)
    knee, crossing = measure.knee_point(time, vout, delivered, 6e-6, 1.2)
    assert knee == pytest.approx((0.06 + 2 * 5e-3 + 300 * 10e-3) / 302, abs=2e-6)
    assert crossing == pytest.approx(6e-6 + (knee - 5e-3) / 15e-3 * 30e-6, abs=1e-9)


# A 100 mV dip at 14 us falls through 1.14 V 0.2 us sqrt(ln(100 / 60)) earlier, at 8.93 mA on the
# 0.5 mA/us ramp, before the knee at 12 mA. One at 3 us lies in the wake, and one of 40 mV stays above 1.14 V.
DIP_CROSSING = 14e-6 - 0.2e-6 * math.sqrt(math.log(0.1 / 0.06))


@pytest.mark.parametrize("dip, knee", [((14e-6, 0.1), 5e-3 + (DIP_CROSSING - 6e-6) * 500.0),
                                       ((3e-6, 0.1), 12.2e-3), ((14e-6, 0.04), 12.2e-3)])
def test_limit_bench_takes_the_first_fall_after_the_ramp_starts(tmp_path, dip, knee):
    write_limit(tmp_path, knee=12e-3, dip=dip)
    assert dict(measure.bench_limit(tmp_path))["knee_ma"] == pytest.approx(knee * 1e3, abs=2e-3)


def test_limit_bench_fails_without_a_knee(tmp_path):
    write_limit(tmp_path, knee=30e-3)
    with pytest.raises(MeasureError, match="ramp ends below the limit"):
        measure.bench_limit(tmp_path)


def test_limit_bench_fails_on_a_limit_cycle(tmp_path):
    write_limit(tmp_path, ripple=0.1)
    with pytest.raises(MeasureError, match="limit loop has not settled"):
        measure.bench_limit(tmp_path)


def test_limit_bench_fails_on_a_wrong_start_or_a_dead_regulator(tmp_path):
    write_limit(tmp_path, start=1e-3)
    with pytest.raises(MeasureError, match="not 5 mA"):
        measure.bench_limit(tmp_path)
    time = np.linspace(0, 40e-6, 8001)
    write_wrdata(tmp_path / "limit.txt", {"time": time, "v(vout)": 0 * time, "i(vload)": 0 * time, "i(vsup)": 0 * time})
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_limit(tmp_path)
    vout = 1.2 + 0.01 * np.sin(2 * np.pi * time / 0.3e-6)
    write_wrdata(tmp_path / "limit.txt", {"time": time, "v(vout)": vout, "i(vload)": 0 * time + 5e-3, "i(vsup)": 0 * time})
    with pytest.raises(MeasureError, match="has not settled"):
        measure.bench_limit(tmp_path)


def test_limit_bench_fails_on_a_missing_file_column_or_value(tmp_path):
    with pytest.raises(MeasureError, match="limit.txt: no such file"):
        measure.bench_limit(tmp_path)
    time = np.linspace(0, 40e-6, 8001)
    write_wrdata(tmp_path / "limit.txt", {"time": time, "v(vout)": 1.2 + 0 * time})
    with pytest.raises(MeasureError, match="no column i\\(vload\\)"):
        measure.bench_limit(tmp_path)
    write_limit(tmp_path)
    lines = (tmp_path / "limit.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e-0", "x-0", 1)
    (tmp_path / "limit.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="limit.txt:4001: a value is not a number"):
        measure.bench_limit(tmp_path)


def test_limit_bench_stops_the_run_early_in_the_hold(tmp_path):
    time = np.linspace(0, 37e-6, 7401)
    delivered, vout = limit_run(time)
    write_wrdata(tmp_path / "limit.txt", {"time": time, "v(vout)": vout, "i(vload)": delivered, "i(vsup)": -delivered})
    with pytest.raises(MeasureError, match="outside the run"):
        measure.bench_limit(tmp_path)


def write_noise(folder, vout_op=1.2, white=200e-9, flicker=2e-6):
    freq = np.logspace(0, 7, 141)
    density = np.sqrt(white ** 2 + flicker ** 2 / freq)
    write_wrdata(folder / "noise_op.txt", {"vsrc": [1.8], "vout_op": [vout_op]})
    write_wrdata(folder / "noise.txt", {"frequency": freq, "onoise_spectrum": density, "inoise_spectrum": density / 2})


def test_noise_bench(tmp_path):
    write_noise(tmp_path)
    result = dict(measure.bench_noise(tmp_path))
    assert result["density_100hz_nv"] == pytest.approx(math.sqrt(4e-14 + 4e-12 / 100) * 1e9, rel=1e-6)
    assert result["density_10khz_nv"] == pytest.approx(math.sqrt(4e-14 + 4e-12 / 1e4) * 1e9, rel=1e-6)
    total = math.sqrt(4e-14 * 99990 + 4e-12 * math.log(1e4))
    assert result["noise_uvrms"] == pytest.approx(total * 1e6, rel=1e-3)


def test_noise_bench_reads_the_output_column(tmp_path):
    # The input-referred column is half the output one, and must not be taken.
    write_noise(tmp_path, white=100e-9, flicker=0)
    assert dict(measure.bench_noise(tmp_path))["noise_uvrms"] == pytest.approx(0.1 * math.sqrt(99990), rel=1e-6)


def test_noise_bench_fails_off_the_regulating_point_or_without_files(tmp_path):
    with pytest.raises(MeasureError, match="noise_op.txt: no such file"):
        measure.bench_noise(tmp_path)
    write_noise(tmp_path, vout_op=0.01)
    with pytest.raises(MeasureError, match="not regulating"):
        measure.bench_noise(tmp_path)
    write_noise(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError, match="noise.txt: no such file"):
        measure.bench_noise(tmp_path)


# COMMAND LINE

def test_command_line_prints_figures(tmp_path):
    write_loop_case(tmp_path)
    result = run_cli("loop", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == ["pm_deg", "gm_db", "crossover_mhz"] * 2 * len(measure.LOOP_LOADS)


def test_command_line_fails_loudly(tmp_path):
    result = run_cli("iq", folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iq.txt: no such file" in result.stderr
    assert run_cli("iq").returncode == 2
    assert run_cli("nonsense", str(tmp_path)).returncode == 2


def write_lockout(folder, falling=1.50, rising=1.56, current=2.2e-6, released_at_top=True, extra_turn=None):
    """The DC sweeps of the lockout deck: RUN at VIN above the threshold of each direction, 0 below."""
    down = np.round(np.arange(1.65, 1.4495, -1e-3), 6)
    up = down[::-1]
    run_down = np.where(down > falling, down, 0.0)
    run_up = np.where(up >= rising, up, 0.0)
    if extra_turn is not None:
        run_down[np.abs(down - extra_turn) < 1.5e-3] = 0.0
    write_wrdata(folder / "lockout_down.txt", {"v-sweep": down, "v(vin_ramp)": down, "v(run_ramp)": run_down})
    write_wrdata(folder / "lockout_up.txt", {"v-sweep": up, "v(vin_ramp)": up, "v(run_ramp)": run_up})
    write_wrdata(folder / "lockout_current.txt", {"vrsrc": [0.6], "v(vin_ramp)": [1.8],
                                                  "v(run_ramp)": [1.8 if released_at_top else 0.0], "i(vsense_ramp)": [current]})


@pytest.mark.parametrize("falling, rising", [(1.50, 1.56), (1.49, 1.59)])
def test_lockout_bench(tmp_path, falling, rising):
    write_lockout(tmp_path, falling, rising)
    result = dict(measure.bench_lockout(tmp_path))
    # RUN turns between the last point above the threshold and the first below, half a step off.
    assert result["falling_v"] == pytest.approx(falling + 0.5e-3, abs=0.6e-3)
    assert result["rising_v"] == pytest.approx(rising - 0.5e-3, abs=0.6e-3)
    assert result["hysteresis_mv"] == pytest.approx((rising - falling) * 1e3 - 1, abs=1.2)
    assert result["i_ua"] == pytest.approx(2.2, rel=1e-6)


def test_lockout_bench_fails_on_swapped_sweeps_or_a_second_turn(tmp_path):
    write_lockout(tmp_path)
    down, up = tmp_path / "lockout_down.txt", tmp_path / "lockout_up.txt"
    down_text, up_text = down.read_text(), up.read_text()
    down.write_text(up_text)
    up.write_text(down_text)
    with pytest.raises(MeasureError, match="RUN starts low at VIN = 1.45 V"):
        measure.bench_lockout(tmp_path)
    write_lockout(tmp_path, extra_turn=1.60)
    with pytest.raises(MeasureError, match="RUN turns 3 times"):
        measure.bench_lockout(tmp_path)


def test_lockout_bench_fails_when_a_threshold_is_outside_the_sweep(tmp_path):
    write_lockout(tmp_path, rising=1.70)
    with pytest.raises(MeasureError, match="lockout_up.txt: RUN never rises"):
        measure.bench_lockout(tmp_path)
    write_lockout(tmp_path, falling=1.40)
    with pytest.raises(MeasureError, match="lockout_down.txt: RUN never falls"):
        measure.bench_lockout(tmp_path)


def test_lockout_bench_fails_when_the_lock_never_releases(tmp_path):
    write_lockout(tmp_path, released_at_top=False)
    with pytest.raises(MeasureError, match="lock never released"):
        measure.bench_lockout(tmp_path)


def test_lockout_bench_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="lockout_current.txt: no such file"):
        measure.bench_lockout(tmp_path)
    write_lockout(tmp_path)
    (tmp_path / "lockout_up.txt").unlink()
    with pytest.raises(MeasureError, match="lockout_up.txt: no such file"):
        measure.bench_lockout(tmp_path)
    write_lockout(tmp_path)
    (tmp_path / "lockout_down.txt").write_text(" v-sweep v(vin_ramp) v(run_ramp)\n 1.65 1.65\n")
    with pytest.raises(MeasureError, match="lockout_down.txt:2: 2 values for 3 columns"):
        measure.bench_lockout(tmp_path)


def write_lockout_hold(folder, held=0.0, released=True):
    time = np.linspace(0, 12e-6, 2401)
    ramp = np.interp(time, [0, 1e-6, 11e-6], [0, 0, 1.8])
    run = np.where(ramp > 1.56, ramp, 0.0) if released else np.zeros_like(time)
    write_wrdata(folder / "lockout_hold.txt", {"time": time, "v(vin_low)": np.full_like(time, 1.1),
                                               "v(run_low)": np.full_like(time, held),
                                               "v(vin_supply)": ramp, "v(run_supply)": run})


def test_lockout_hold_bench(tmp_path):
    write_lockout_hold(tmp_path, held=0.05)
    assert measure.bench_lockout_hold(tmp_path) == [("hold_max_v", pytest.approx(0.05))]
    write_lockout_hold(tmp_path, held=0.2)
    with pytest.raises(MeasureError, match="at VIN = 1.1 V in the hold at low VIN, so the lock does not hold"):
        measure.bench_lockout_hold(tmp_path)


def test_lockout_hold_bench_fails_on_an_early_release_on_the_ramp(tmp_path):
    write_lockout_hold(tmp_path)
    data = measure.read_wrdata(tmp_path / "lockout_hold.txt")
    ramp = data["v(vin_supply)"]
    run = np.where(ramp > 1.2, ramp, 0.0)
    write_wrdata(tmp_path / "lockout_hold.txt", {"time": data["time"], "v(vin_low)": data["v(vin_low)"],
                                                 "v(run_low)": data["v(run_low)"], "v(vin_supply)": ramp, "v(run_supply)": run})
    with pytest.raises(MeasureError, match="in the supply ramp, so the lock does not hold"):
        measure.bench_lockout_hold(tmp_path)


def test_lockout_hold_bench_fails_when_the_ramp_never_releases(tmp_path):
    write_lockout_hold(tmp_path, released=False)
    with pytest.raises(MeasureError, match="never rises on the supply ramp"):
        measure.bench_lockout_hold(tmp_path)


def write_lockout_wake(folder, released=1.15e-6, bias_final=1e-6):
    """EN at 1 us, IBUV ramping to its final current by 1.1 us with a spike at the edge, RUN at released."""
    time = np.linspace(0, 3e-6, 3001)
    enable = np.where(time < 1e-6, 0.0, 1.0)
    bias = np.where(time < 1e-6, 0.0, bias_final * np.clip((time - 1e-6) / 0.1e-6, 0, 1))
    bias[(time > 1.005e-6) & (time < 1.015e-6)] = 2 * bias_final
    write_wrdata(folder / "lockout_wake.txt", {"time": time, "v(ensrc)": enable,
                                               "v(run)": np.where(time < released, 0.0, 1.62), "i(vbias)": bias})


def test_lockout_wake_bench_times_the_release_from_the_settled_bias(tmp_path):
    # The spike at the enable edge passes 90 % at once; the ramp reaches it at 1.09 us.
    write_lockout_wake(tmp_path, bias_final=0.25e-6)
    assert measure.bench_lockout_wake(tmp_path) == [("t_release_us", pytest.approx(0.06, abs=5e-3))]
    write_lockout_wake(tmp_path, released=1.05e-6)
    assert measure.bench_lockout_wake(tmp_path) == [("t_release_us", pytest.approx(-0.04, abs=5e-3))]
    write_lockout_wake(tmp_path, released=1.29e-6)
    assert measure.bench_lockout_wake(tmp_path) == [("t_release_us", pytest.approx(0.2, abs=5e-3))]


def test_lockout_wake_bench_fails_on_a_dead_bias_or_a_missing_file(tmp_path):
    write_lockout_wake(tmp_path, bias_final=0.02e-6)
    with pytest.raises(MeasureError, match="bias is not running"):
        measure.bench_lockout_wake(tmp_path)
    (tmp_path / "lockout_wake.txt").unlink()
    with pytest.raises(MeasureError, match="lockout_wake.txt: no such file"):
        measure.bench_lockout_wake(tmp_path)


def recovery_response(time, peak):
    """Regulating from 2 us, shorted from 5 to 15 us, then back with a bump of the given height near 15.5 us."""
    vout = step_response(time, 0.5e-6, 0.2e-6)
    vout = np.where((time > 5e-6) & (time < 15e-6), 0.01, vout)
    return vout + (peak - 1.2) * np.exp(-((time - 15.5e-6) / 0.1e-6) ** 2)


@pytest.mark.parametrize("peaks", [(1.30, 1.35), (1.35, 1.30)])
def test_recovery_bench_keeps_the_two_releases_apart(tmp_path, peaks):
    time = np.linspace(0, 25e-6, 12501)
    write_wrdata(tmp_path / "recovery_slow.txt", {"time": time, "v(vout)": recovery_response(time, peaks[0])})
    write_wrdata(tmp_path / "recovery_fast.txt", {"time": time, "v(vout)": recovery_response(time, peaks[1])})
    assert measure.bench_recovery(tmp_path) == [("peak_v", pytest.approx(peaks[0], abs=1e-3)),
                                                ("peak_at_once_v", pytest.approx(peaks[1], abs=1e-3))]


def test_recovery_bench_ignores_the_wake_before_the_short(tmp_path):
    time = np.linspace(0, 25e-6, 12501)
    vout = recovery_response(time, 1.25) + 0.2 * np.exp(-((time - 1.5e-6) / 0.2e-6) ** 2)
    for name in ("recovery_slow.txt", "recovery_fast.txt"):
        write_wrdata(tmp_path / name, {"time": time, "v(vout)": vout})
    assert measure.bench_recovery(tmp_path)[0] == ("peak_v", pytest.approx(1.25, abs=1e-3))


def test_recovery_bench_fails_when_the_output_stays_shorted(tmp_path):
    time = np.linspace(0, 25e-6, 12501)
    vout = np.where(time > 5e-6, 0.01, step_response(time, 0.5e-6, 0.2e-6))
    for name in ("recovery_slow.txt", "recovery_fast.txt"):
        write_wrdata(tmp_path / name, {"time": time, "v(vout)": vout})
    with pytest.raises(MeasureError, match="at the end of recovery_slow.txt"):
        measure.bench_recovery(tmp_path)


def test_recovery_bench_fails_without_the_fast_release(tmp_path):
    time = np.linspace(0, 25e-6, 12501)
    write_wrdata(tmp_path / "recovery_slow.txt", {"time": time, "v(vout)": recovery_response(time, 1.3)})
    with pytest.raises(MeasureError, match="recovery_fast.txt: no such file"):
        measure.bench_recovery(tmp_path)


def write_release_loop_case(folder, offsets=(20.0, 30.0, 40.0)):
    """The loop_release runs, one two-pole loop per hold whose second pole falls as the hold grows."""
    freq = np.logspace(2, 9, 141)
    s = 2j * np.pi * freq
    margins = {}
    write_run_log(folder)
    for index, (hold, offset) in enumerate(zip(measure.LOOP_HOLDS, offsets)):
        write_wrdata(folder / f"loop_op_{hold}.txt", {"vout_op": [1.2], "offset_mv": [offset], "path_vsg": [0.5]})
        for point, pole in (("vout", 10e6 / (1 + index)), ("fb", 33e6)):
            gm = 5e-3 / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * 8 * pole)))
            v_inj, v_ret, i_probe = transconductor_runs(freq, gm, 1e-9 + s * 1e-13, 1e-7 + s * 2e-11)
            write_wrdata(folder / f"loop_{point}_{hold}.txt", {"frequency": freq, "vinj": v_inj, "vret": v_ret, "iprobe": i_probe})
            loop = gm / (1.01e-7 + s * 2.01e-11)
            margins[point, hold] = measure.phase_margin(freq, loop)[1], measure.gain_margin(freq, loop)
    return margins


def test_loop_release_bench_prints_every_hold_and_break(tmp_path):
    margins = write_release_loop_case(tmp_path)
    result = measure.bench_loop_release(tmp_path)
    order = [(point, hold) for hold in measure.LOOP_HOLDS for point in ("fb", "vout")]
    assert [value for name, value in result if name == "gm_db"] == pytest.approx([margins[key][1] for key in order], abs=1e-6)
    assert [value for name, value in result if name == "pm_deg"] == pytest.approx([margins[key][0] for key in order], abs=1e-6)
    assert [value for name, value in result if name == "fb_offset_mv"] == [20.0, 30.0, 40.0]
    # The falling pole lowers the VOUT break's gain margin hold by hold.
    vout_gain = [margins["vout", hold][1] for hold in measure.LOOP_HOLDS]
    assert vout_gain[0] > vout_gain[1] > vout_gain[2]


def test_loop_release_bench_refuses_a_hold_short_of_the_trip_point(tmp_path):
    write_release_loop_case(tmp_path, offsets=(10.0, 15.0, 18.0))
    with pytest.raises(MeasureError, match="only 18.0 mV above VREF"):
        measure.bench_loop_release(tmp_path)


def test_loop_release_bench_fails_on_a_missing_hold(tmp_path):
    write_release_loop_case(tmp_path)
    (tmp_path / "loop_fb_1.5u.txt").unlink()
    with pytest.raises(MeasureError, match="loop_fb_1.5u.txt: no such file"):
        measure.bench_loop_release(tmp_path)


def test_loop_release_bench_refuses_a_transient_operating_point(tmp_path):
    write_release_loop_case(tmp_path)
    write_run_log(tmp_path, transient_op=True)
    with pytest.raises(MeasureError, match="transient fallback"):
        measure.bench_loop_release(tmp_path)
