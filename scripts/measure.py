#!/usr/bin/env python3

import math
import os
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10
REGULATING = (1.1, 1.3)     # VOUT window that shows the loop is closed and the regulator enabled
SETTLED_SPREAD = 5e-3       # peak-to-peak VOUT in a window called settled


class MeasureError(Exception):
    pass


# READER

def read_wrdata(path, minimum_rows=MINIMUM_ROWS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {column name in lower case: array}. A complex vector is written as
    two neighbouring columns of the same name (real, then imaginary) and comes
    back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file, so the simulation did not finish")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty file")
    header = [name.lower() for name in lines[0]]
    if _is_number(header[0]):
        raise MeasureError(f"{path.name}: no column names (set wr_vecnames before wrdata)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} values for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: a value is not a number") from None
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(rows)} points, fewer than {minimum_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: holds NaN or infinite values")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path.name}: column {name} is repeated")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(data, name, where=""):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"{where or 'data'}: no column {name} (has {', '.join(data)})") from None


def load(folder, file_name, names, minimum_rows=MINIMUM_ROWS):
    """The named columns of one wrdata file in the run folder, in order."""
    data = read_wrdata(Path(folder) / file_name, minimum_rows)
    return [column(data, name, file_name) for name in names]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORMS

def _check_time(time):
    if len(time) < 2:
        raise MeasureError("too few points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")


def _window(time, value, start, stop):
    """The samples from start to stop, with the two ends interpolated."""
    _check_time(time)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return times, values


def sample_at(time, value, at):
    _check_time(time)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def windowed_average(time, value, start, stop):
    times, values = _window(time, value, start, stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def peak(time, value, start, stop=None):
    return float(np.max(_window(time, value, start, time[-1] if stop is None else stop)[1]))


def trough(time, value, start, stop=None):
    return float(np.min(_window(time, value, start, time[-1] if stop is None else stop)[1]))


def spread(time, value, start, stop):
    """Peak-to-peak value in a window."""
    values = _window(time, value, start, stop)[1]
    return float(np.max(values) - np.min(values))


def undershoot(time, value, step, stop, reference=0.5e-6):
    """Average over the reference time before the step, less the lowest value from the step to stop."""
    return windowed_average(time, value, step - reference, step) - trough(time, value, step, stop)


def overshoot(time, value, step, stop, reference=0.5e-6):
    """Highest value from the step to stop, less the average over the reference time before the step."""
    return peak(time, value, step, stop) - windowed_average(time, value, step - reference, step)


def first_crossing(time, value, level, start=None, direction="rise"):
    """Time of the first crossing of level after start, interpolated, in the given direction (rise or fall)."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction}")
    times, values = _window(time, value, time[0] if start is None else start, time[-1])
    above = values >= level if direction == "rise" else values <= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(found):
        raise MeasureError(f"never {'rises' if direction == 'rise' else 'falls'} through {level:g}")
    index = found[0]
    return float(np.interp(level, *_ordered(values[index:index + 2], times[index:index + 2])))


def time_to_reach(time, value, level, start):
    """Time from start until value first reaches level from below, 0 if it is there already."""
    times, values = _window(time, value, start, time[-1])
    if values[0] >= level:
        return 0.0
    return first_crossing(times, values, level, start, "rise") - start


def settling_time(time, value, start, band, final_start):
    """Time from start after which value stays within band (a fraction) of its final value.

    The final value is the average from final_start to the end of the run. A value
    that leaves the band after final_start has not settled within the run.
    """
    final = windowed_average(time, value, final_start, time[-1])
    tolerance = band * abs(final)
    times, values = _window(time, value, start, time[-1])
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(values) - 1 or times[last + 1] >= final_start:
        raise MeasureError(f"never settles within {band:.0%} of {final:.4g} before {final_start:g} s")
    edge = final + math.copysign(tolerance, values[last] - final)
    return float(np.interp(edge, *_ordered(values[last:last + 2], times[last:last + 2]))) - start


def _ordered(values, times):
    return (values, times) if values[0] <= values[-1] else (values[::-1], times[::-1])


# FREQUENCY RESPONSE

def _log_interpolate(freq, quantity, at):
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), quantity))


def _check_frequencies(freq, values):
    if len(freq) < 2 or len(freq) != len(values):
        raise MeasureError("too few points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")


def rejection_curve(v_in, v_out):
    """Supply rejection 20 log10 |v_in / v_out| at every frequency of the sweep."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = 20 * np.log10(np.abs(v_in) / np.abs(v_out))
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("zero or invalid response")
    return ratio


def rejection_db(freq, v_in, v_out, at):
    """Supply rejection at one frequency, interpolated in log frequency."""
    return _log_interpolate(freq, rejection_curve(v_in, v_out), at)


def tian_loop_gain(v_inj, v_ret, i_probe):
    """Loop gain T from the two runs of Tian's method at one break.

    The break is a 0 V source vt from the loop input side INJ to the returned side
    RET, with a current source beside it that injects into RET (for example
    `iinj 0 RET ac 1`). v_inj and v_ret come from the voltage run (vt ac 1, current
    source ac 0), i_probe is i(vt) from the current run (vt ac 0, current source ac 1),
    which ngspice counts from INJ through vt to RET. T is near +A0 at low frequency
    for a negative feedback loop.
    """
    v_inj, v_ret, i_probe = (np.asarray(x, dtype=complex) for x in (v_inj, v_ret, i_probe))
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_ret / v_inj
        injected = -i_probe
        current_ratio = (1 - injected) / injected
        loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite (a zero probe voltage or current)")
    return loop_gain


def gain_and_phase(loop_gain):
    """|T| in dB and the phase of T in degrees, unwrapped from the lowest frequency."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero or not finite")
    return 20 * np.log10(np.abs(loop_gain)), np.degrees(np.unwrap(np.angle(loop_gain)))


def phase_margin(freq, loop_gain):
    """Crossover frequency and phase margin in degrees, 180 + phase of T where |T| = 1.

    The phase is unwrapped from the lowest frequency, where it must lie between
    -135 and +90 degrees. A negative feedback loop with one pole below the sweep
    starts between 0 and -90 degrees, and the same loop with its sign swapped
    starts beyond +90. Where |T| crosses 1 more than once, the crossing with the
    smallest margin is returned. A loop whose gain never crosses 1 has no margin
    and fails.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _check_frequencies(freq, loop_gain)
    gain_db, phase = gain_and_phase(loop_gain)
    if not -135 < phase[0] < 90:
        raise MeasureError(f"phase {phase[0]:.0f} deg at {freq[0]:g} Hz: not a negative feedback loop")
    log_freq = np.log10(freq)
    above = gain_db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not len(crossings):
        raise MeasureError("|T| never crosses 1")
    worst = None
    for index in crossings:
        pair = slice(index, index + 2)
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing = log_freq[index] + fraction * np.diff(log_freq[pair])[0]
        margin = 180 + phase[index] + fraction * np.diff(phase[pair])[0]
        if worst is None or margin < worst[1]:
            worst = (float(10 ** crossing), float(margin))
    return worst


def gain_margin(freq, loop_gain):
    """Gain margin in dB, -20 log10 |T| where the unwrapped phase of T passes -180 degrees.

    Where the phase passes -180 more than once, the smallest margin is returned. A loop
    whose phase never reaches -180 within the sweep has no margin to give and fails.
    """
    freq = np.asarray(freq, dtype=float)
    _check_frequencies(freq, loop_gain)
    gain_db, phase = gain_and_phase(loop_gain)
    below = phase <= -180
    crossings = np.nonzero(below[:-1] != below[1:])[0]
    if not len(crossings):
        raise MeasureError("the phase never passes -180 deg")
    margins = []
    for index in crossings:
        fraction = (phase[index] + 180) / (phase[index] - phase[index + 1])
        margins.append(-(gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index])))
    return float(min(margins))


def integrated_noise(freq, density, start, stop):
    """RMS noise from start to stop of a density in V/sqrt(Hz).

    The density is taken as a power law between neighbouring points, as ngspice
    integrates it, so white and 1/f noise come out exact at any point spacing.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    _check_frequencies(freq, density)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("noise density is zero, negative or not finite")
    if stop <= start:
        raise MeasureError(f"empty band {start:g} to {stop:g} Hz")
    log_freq, log_power = np.log(freq), np.log(density ** 2)
    ends = [math.log(start), math.log(stop)]
    if ends[0] < log_freq[0] - 1e-9 or ends[1] > log_freq[-1] + 1e-9:
        raise MeasureError(f"band {start:g} to {stop:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (log_freq > ends[0]) & (log_freq < ends[1])
    points = np.concatenate(([ends[0]], log_freq[inside], [ends[1]]))
    powers = np.interp(points, log_freq, log_power)

    total = 0.0
    for index in range(len(points) - 1):
        width = points[index + 1] - points[index]
        exponent = (powers[index + 1] - powers[index]) / width + 1
        base = math.exp(powers[index] + points[index])
        if abs(exponent * width) < 1e-9:
            total += base * width
        else:
            total += base * math.expm1(exponent * width) / exponent
    return math.sqrt(total)


# BENCHES
# The times below follow the sources in benches/BENCH.sp.

def check_regulating(vout, what):
    low, high = REGULATING
    if not low <= vout <= high:
        raise MeasureError(f"VOUT is {vout:.4g} V {what}, so the regulator is not regulating")


def check_settled(time, vout, start, stop):
    moved = spread(time, vout, start, stop)
    if moved > SETTLED_SPREAD:
        raise MeasureError(f"VOUT moves by {moved * 1e3:.1f} mV from {start * 1e6:g} to {stop * 1e6:g} us, so it has not settled")


def edge_time(time, source, direction="rise"):
    """The 50 % point of the first edge of a two-level source."""
    middle = (np.min(source) + np.max(source)) / 2
    return first_crossing(time, source, middle, direction=direction)


FUNCTION_CHECKPOINTS = (5.5e-6, 10.5e-6, 15.5e-6, 28.5e-6)  # 50 uA, 5 mA, 50 uA, after the second wake
FUNCTION_SLEEP = (23.5e-6, 24e-6)


def bench_function(folder):
    time, vout = load(folder, "function.txt", ["time", "v(vout)"])
    sleeping = windowed_average(time, vout, *FUNCTION_SLEEP)
    if sleeping > 0.3:
        raise MeasureError(f"VOUT is still {sleeping:.3g} V at the end of sleep, so EN low did not turn the regulator off")
    figures = []
    for checkpoint in FUNCTION_CHECKPOINTS:
        check_settled(time, vout, checkpoint - 0.5e-6, checkpoint)
        figures.append(("vout", sample_at(time, vout, checkpoint)))
    return figures


DC_HALVES = (4.0e-6, 4.5e-6, 5.0e-6)
DC_DRIFT = 1e-3


def settled_vout(time, vout):
    """VOUT over the last half microsecond, refused if it still drifts against the half before."""
    first, middle, last = DC_HALVES
    value = windowed_average(time, vout, middle, last)
    drift = value - windowed_average(time, vout, first, middle)
    if abs(drift) > DC_DRIFT:
        raise MeasureError(f"VOUT drifts by {drift * 1e3:.2f} mV over the last 1 us, so it has not settled")
    return value


def bench_dc(folder):
    time, vout = load(folder, "dc.txt", ["time", "v(vout)"])
    return [("vout", settled_vout(time, vout))]


BUDGET_NOMINAL_RATIO = 0.5
BUDGET_NOMINAL_VOUT = 1.2


def bench_budget(folder):
    """VOUT and its error split at the amplifier input, from the settled end of the run.

    The divider error is the VOUT shift that the divider ratio alone makes with FB
    held at its nominal, 1.2 V (0.5 / ratio - 1), and the amplifier error is FB - VREF
    referred to VOUT through the nominal ratio. Both carry the sign of the VOUT shift,
    so with VREF at 0.6 V they add up to VOUT - 1.2 V to first order.
    """
    time, vout, feedback, reference = load(folder, "budget.txt", ["time", "v(vout)", "v(xdut.fb)", "v(vref)"])
    value = settled_vout(time, vout)
    check_regulating(value, "at the end of the run")
    _, middle, last = DC_HALVES
    tap = windowed_average(time, feedback, middle, last)
    ratio = tap / value
    input_error = tap - windowed_average(time, reference, middle, last)
    return [("vout", value),
            ("divider_error_mv", BUDGET_NOMINAL_VOUT * (BUDGET_NOMINAL_RATIO / ratio - 1) * 1e3),
            ("amp_error_mv", input_error / BUDGET_NOMINAL_RATIO * 1e3)]


WAKE_FINAL = 6e-6           # average from here to the end is the final value
WAKE_BAND = 0.02
WAKE_REACHED = 1.176        # 98 % of 1.2 V, after which a supply-ramp wake must not droop


def bench_wake(folder):
    time, enable, vout = load(folder, "wake_enable.txt", ["time", "v(ensrc)", "v(vout)"])
    edge = edge_time(time, enable)
    check_regulating(windowed_average(time, vout, WAKE_FINAL, time[-1]), "at the end of the wake run")
    figures = [("t_wake_us", settling_time(time, vout, edge, WAKE_BAND, WAKE_FINAL) * 1e6),
               ("vout_peak", peak(time, vout, edge))]

    time, vout = load(folder, "wake_supply.txt", ["time", "v(vout)"])
    check_regulating(windowed_average(time, vout, time[-1] - 1e-6, time[-1]), "at the end of the supply ramp run")
    figures.append(("vout_peak", peak(time, vout, time[0])))
    figures.append(("supply_low_v", low_after_reaching(time, vout, WAKE_REACHED)))
    return figures


def low_after_reaching(time, vout, level):
    """Lowest VOUT from its first rise through level to the end of the run."""
    return trough(time, vout, first_crossing(time, vout, level))


DIP_START = 6e-6            # VIN starts to fall, see benches/dip.sp


def bench_dip(folder):
    time, vout = load(folder, "dip.txt", ["time", "v(vout)"])
    check_settled(time, vout, DIP_START - 1e-6, DIP_START)
    check_regulating(windowed_average(time, vout, DIP_START - 1e-6, DIP_START), "before the dip")
    check_regulating(windowed_average(time, vout, time[-1] - 1e-6, time[-1]), "at the end of the dip run")
    return [("vout_peak", peak(time, vout, DIP_START)),
            ("vout_extreme", trough(time, vout, DIP_START)),
            ("vout_extreme", peak(time, vout, DIP_START))]


RECOVERY_SHORT = 5e-6       # the short closes, see benches/recovery.sp
RECOVERY_OPEN = 15e-6       # its resistance starts to rise


def bench_recovery(folder):
    figures = []
    for file_name, name in (("recovery_slow.txt", "peak_v"), ("recovery_fast.txt", "peak_at_once_v")):
        time, vout = load(folder, file_name, ["time", "v(vout)"])
        check_settled(time, vout, RECOVERY_SHORT - 1.1e-6, RECOVERY_SHORT - 0.1e-6)
        check_regulating(windowed_average(time, vout, RECOVERY_SHORT - 1.1e-6, RECOVERY_SHORT - 0.1e-6), f"before the short in {file_name}")
        check_regulating(windowed_average(time, vout, time[-1] - 1e-6, time[-1]), f"at the end of {file_name}")
        figures.append((name, peak(time, vout, RECOVERY_OPEN)))
    return figures


LOADSTEP_STEP = 4e-6
LOADSTEP_RELEASE = 9e-6
LOADSTEP_END = 14e-6
TURN = 1e-3                 # a reversal of VOUT smaller than this is solver noise, not a peak or a trough


def turning_point(time, value, start, kind="max"):
    """Time of the first maximum (or minimum) after start from which value reverses by more than TURN.

    A minimum that is never left by TURN is taken as the lowest point to the end of
    the run, so a signal that settles has its turning point where it settles. A
    maximum that is never left by TURN fails, because the signal is still rising.
    """
    if kind not in ("max", "min"):
        raise ValueError(f"kind {kind}")
    times, values = _window(time, value, start, time[-1])
    sign = 1 if kind == "max" else -1
    extreme = np.maximum.accumulate(sign * values)
    reversed_by = np.nonzero(extreme - sign * values > TURN)[0]
    if not len(reversed_by):
        if kind == "max":
            raise MeasureError(f"no peak after {start * 1e6:g} us, the signal is still rising at the end of the run")
        return float(times[np.argmin(values)])
    return float(times[np.argmax(sign * values[:reversed_by[0]])])


def ripple_after_peak(time, value, start, stop):
    """Peak-to-peak value from the first trough after the first peak past start to stop.

    The fall from the first peak is the response to the step, not ripple, so the window
    opens where that fall first turns.
    """
    first_peak = turning_point(time, value, start, "max")
    first_trough = turning_point(time, value, first_peak, "min")
    if first_trough >= stop:
        return 0.0
    return spread(time, value, first_trough, stop)


def bench_loadstep(folder):
    time, vout = load(folder, "loadstep.txt", ["time", "v(vout)"])
    for edge in (LOADSTEP_STEP, LOADSTEP_RELEASE):
        check_settled(time, vout, edge - 0.5e-6, edge)
        check_regulating(sample_at(time, vout, edge), f"at {edge * 1e6:g} us")
    return [("undershoot_mv", undershoot(time, vout, LOADSTEP_STEP, LOADSTEP_RELEASE) * 1e3),
            ("overshoot_mv", overshoot(time, vout, LOADSTEP_RELEASE, time[-1]) * 1e3),
            ("release_peak_v", peak(time, vout, LOADSTEP_RELEASE, time[-1])),
            ("release_ripple_mv", ripple_after_peak(time, vout, LOADSTEP_RELEASE, LOADSTEP_END) * 1e3)]


IQ_WINDOW = (6e-6, 8e-6)
IQ_FULL_LOAD = 5e-3
IQ_LOAD_TOLERANCE = 0.1     # the mirrored sink must carry its bench current within this fraction


def ground_current(folder, file_name):
    """Input current less load current, averaged over IQ_WINDOW, and the load current itself."""
    time, supply, load_current, vout = load(folder, file_name, ["time", "i(vsup)", "i(vload)", "v(vout)"])
    check_regulating(windowed_average(time, vout, *IQ_WINDOW), f"in the averaging window of {file_name}")
    drawn = -windowed_average(time, supply, *IQ_WINDOW)
    delivered = windowed_average(time, load_current, *IQ_WINDOW)
    return drawn - delivered, delivered


def bench_iq(folder):
    light, _ = ground_current(folder, "iq.txt")
    full, delivered = ground_current(folder, "iq_5m.txt")
    if abs(delivered - IQ_FULL_LOAD) > IQ_LOAD_TOLERANCE * IQ_FULL_LOAD:
        raise MeasureError(f"iq_5m.txt: the load carries {delivered * 1e3:.4g} mA, not 5 mA")
    return [("ignd_ua", light * 1e6), ("ignd_5m_ua", full * 1e6)]


SHUTDOWN_ON = (4.5e-6, 5e-6)
SHUTDOWN_WINDOW = (50e-6, 60e-6)


def bench_shutdown(folder):
    time, supply, vout = load(folder, "shutdown.txt", ["time", "i(vsup)", "v(vout)"])
    check_regulating(windowed_average(time, vout, *SHUTDOWN_ON), "before EN falls")
    left = windowed_average(time, vout, *SHUTDOWN_WINDOW)
    if left > 0.1:
        raise MeasureError(f"VOUT is still {left:.3g} V in the averaging window, so the regulator did not turn off")
    return [("isd_na", -windowed_average(time, supply, *SHUTDOWN_WINDOW) * 1e9)]


def bench_psrr(folder):
    check_no_transient_op(folder)
    (vout,) = load(folder, "psrr_op.txt", ["vout_op"], minimum_rows=1)
    check_regulating(float(vout[0]), "at the operating point")
    freq, v_in, v_out = load(folder, "psrr_ac.txt", ["frequency", "v(vin)", "v(vout)"])
    return [("psrr_10k_db", rejection_db(freq, v_in, v_out, 10e3)),
            ("psrr_1m_db", rejection_db(freq, v_in, v_out, 1e6))]


BIAS_FINAL = 1e-6          # IBAMP averaged over the last microsecond of a run is its nominal current
BIAS_WINDOW = (0.4e-6, 2e-6)  # a nominal outside this is a dead or runaway bias, not a corner
BIAS_DRIFT = 0.02           # largest change of IBAMP between the halves of the final microsecond


def bias_startup_time(time, current, start):
    """Time from start until IBAMP first reaches 90 % of the nominal current of the same run.

    The nominal is the average over the last microsecond. It must lie in BIAS_WINDOW and be
    settled, so that a core stuck at leakage or one still creeping up gives no time.
    """
    final_start = time[-1] - BIAS_FINAL
    if final_start <= start:
        raise MeasureError(f"the run ends {(time[-1] - start) * 1e6:.3g} us after the edge, too soon for a final current")
    nominal = windowed_average(time, current, final_start, time[-1])
    low, high = BIAS_WINDOW
    if not low <= nominal <= high:
        raise MeasureError(f"IBAMP ends at {nominal * 1e9:.4g} nA, outside {low * 1e6:g} to {high * 1e6:g} uA, so the bias is not running")
    middle = final_start + BIAS_FINAL / 2
    drift = windowed_average(time, current, middle, time[-1]) - windowed_average(time, current, final_start, middle)
    if abs(drift) > BIAS_DRIFT * nominal:
        raise MeasureError(f"IBAMP still moves by {drift * 1e9:.3g} nA over the last microsecond, so it has not settled")
    return time_to_reach(time, current, 0.9 * nominal, start)


def bench_startup(folder):
    time, enable, current = load(folder, "startup_enable.txt", ["time", "v(ensrc)", "i(vamp)"])
    figures = [("t_bias_us", bias_startup_time(time, current, edge_time(time, enable)) * 1e6)]

    time, supply, current = load(folder, "startup_supply.txt", ["time", "v(vin)", "i(vamp)"])
    supplied = first_crossing(time, supply, 0.9 * supply[-1], direction="rise")
    figures.append(("t_bias_us", bias_startup_time(time, current, supplied) * 1e6))
    return figures


DROPOUT_SETTLED = (5e-6, 6e-6)   # before VIN starts to fall
DROPOUT_REFERENCE = 1.62    # VIN of the reference output
DROPOUT_FALL = 0.02         # dropout is where VOUT is this fraction below the reference output
DROPOUT_LOAD = 5e-3


def dropout_point(vin, vout, reference=DROPOUT_REFERENCE, fall=DROPOUT_FALL):
    """VOUT at VIN = reference, and VIN and VOUT where VOUT has first fallen by fall below it.

    VIN must fall through the reference and on, in time order, as the dropout deck ramps it.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    index = np.arange(len(vin), dtype=float)
    try:
        at_reference = first_crossing(index, vin, reference, direction="fall")
    except MeasureError:
        raise MeasureError(f"VIN never falls through {reference:g} V") from None
    vout_reference = sample_at(index, vout, at_reference)
    level = (1 - fall) * vout_reference
    try:
        at_dropout = first_crossing(index, vout, level, start=at_reference, direction="fall")
    except MeasureError:
        raise MeasureError(f"VOUT never falls {fall:.0%} below {vout_reference:.4g} V, so the ramp ends before dropout") from None
    return vout_reference, sample_at(index, vin, at_dropout), level


def bench_dropout(folder):
    time, vin, vout, load_current = load(folder, "dropout.txt", ["time", "v(vin)", "v(vout)", "i(vload)"])
    check_settled(time, vout, *DROPOUT_SETTLED)
    check_regulating(windowed_average(time, vout, *DROPOUT_SETTLED), "before VIN falls")
    delivered = windowed_average(time, load_current, *DROPOUT_SETTLED)
    if abs(delivered - DROPOUT_LOAD) > IQ_LOAD_TOLERANCE * DROPOUT_LOAD:
        raise MeasureError(f"the load carries {delivered * 1e3:.4g} mA, not 5 mA")
    start = DROPOUT_SETTLED[1]
    ramp = time >= start
    vout_reference, vin_dropout, vout_dropout = dropout_point(vin[ramp], vout[ramp])
    return [("vout_1v62", vout_reference), ("vin_dropout_v", vin_dropout),
            ("dropout_mv", (vin_dropout - vout_dropout) * 1e3)]


SHORT_WINDOW = (3e-6, 4e-6)     # EN rises at 0.2 us, see benches/short.sp
SHORT_DRIFT = 0.02          # largest change of the input current between the halves of the window
SHORT_RIPPLE = 0.05         # largest peak-to-peak current in the short, as a fraction of its average
SHORT_VOUT = 0.5            # a short that leaves VOUT above this is no short
SHORT_SHARE = 0.5           # the drive chain draws about a tenth of the pass current on top


def bench_short(folder):
    time, enable, vout, supply, shorted = load(folder, "short.txt", ["time", "v(ensrc)", "v(vout)", "i(vsup)", "i(vshort)"])
    start, stop = SHORT_WINDOW
    if edge_time(time, enable) >= start:
        raise MeasureError("EN does not rise before the averaging window")
    middle = (start + stop) / 2
    first, second = -windowed_average(time, supply, start, middle), -windowed_average(time, supply, middle, stop)
    drawn = (first + second) / 2
    if drawn <= 0:
        raise MeasureError(f"the input current is {drawn * 1e3:.4g} mA, so nothing is drawn from VIN")
    if abs(second - first) > SHORT_DRIFT * drawn:
        raise MeasureError(f"the input current moves from {first * 1e3:.4g} to {second * 1e3:.4g} mA, so it has not settled")
    held = windowed_average(time, vout, start, stop)
    if held > SHORT_VOUT:
        raise MeasureError(f"VOUT is {held:.3g} V, so the output is not shorted")
    carried = windowed_average(time, shorted, start, stop)
    if carried < SHORT_SHARE * drawn:
        raise MeasureError(f"less than {SHORT_SHARE:.0%} of the input current flows in the short")
    swing = spread(time, shorted, start, stop)
    if swing > SHORT_RIPPLE * carried:
        raise MeasureError(f"the current in the short swings by {swing * 1e3:.3g} mA, so the limit loop has not settled")
    return [("ishort_ma", drawn * 1e3), ("short_ma", carried * 1e3)]


LIMIT_REFERENCE = (5e-6, 6e-6)  # the load holds 5 mA, and its ramp starts at the end, see benches/limit.sp
LIMIT_HOLD = (38e-6, 40e-6)     # the load asks for 20 mA, well past the limit
LIMIT_START_LOAD = 5e-3
LIMIT_FALL = 0.05           # the knee is where VOUT has fallen this fraction below its value before the ramp
LIMIT_RIPPLE = 0.05         # largest peak-to-peak load current in the hold, as a fraction of its average


def knee_point(time, vout, load_current, start, reference, fall=LIMIT_FALL):
    """Load current and time where VOUT first falls by fall below reference after start."""
    level = (1 - fall) * reference
    try:
        crossing = first_crossing(time, vout, level, start=start, direction="fall")
    except MeasureError:
        raise MeasureError(f"VOUT never falls {fall:.0%} below {reference:.4g} V, so the ramp ends below the limit") from None
    return sample_at(time, load_current, crossing), crossing


def bench_limit(folder):
    time, vout, load_current = load(folder, "limit.txt", ["time", "v(vout)", "i(vload)"])
    check_settled(time, vout, *LIMIT_REFERENCE)
    reference = windowed_average(time, vout, *LIMIT_REFERENCE)
    check_regulating(reference, "before the load ramp")
    delivered = windowed_average(time, load_current, *LIMIT_REFERENCE)
    if abs(delivered - LIMIT_START_LOAD) > IQ_LOAD_TOLERANCE * LIMIT_START_LOAD:
        raise MeasureError(f"the load carries {delivered * 1e3:.4g} mA before the ramp, not 5 mA")
    knee, _ = knee_point(time, vout, load_current, LIMIT_REFERENCE[1], reference)
    limited = windowed_average(time, load_current, *LIMIT_HOLD)
    swing = spread(time, load_current, *LIMIT_HOLD)
    if swing > LIMIT_RIPPLE * limited:
        raise MeasureError(f"the limited current swings by {swing * 1e3:.3g} mA, so the limit loop has not settled")
    return [("knee_ma", knee * 1e3), ("limited_ma", limited * 1e3),
            ("vout_limited", windowed_average(time, vout, *LIMIT_HOLD))]


LOCKOUT_HOLD_VIN = 1.4           # below this VIN the lock must hold whatever the bias does
LOCKOUT_HELD = 0.1               # highest RUN allowed there
LOCKOUT_BIAS = (0.1e-6, 2e-6)    # a final IBUV outside this is a dead or runaway bias


def sweep_threshold(vin, run, direction, file_name):
    """VIN where RUN crosses half of VIN in a DC sweep, which must happen once and the given way."""
    if len(vin) < 2:
        raise MeasureError(f"{file_name}: the sweep has {len(vin)} points")
    high = run > vin / 2
    turns = np.nonzero(high[:-1] != high[1:])[0]
    expected_start = direction == "fall"
    if high[0] != expected_start:
        raise MeasureError(f"{file_name}: RUN starts {'high' if high[0] else 'low'} at VIN = {vin[0]:.3g} V, "
                           f"so the sweep cannot see it {'fall' if direction == 'fall' else 'rise'}")
    if len(turns) == 0:
        raise MeasureError(f"{file_name}: RUN never {'falls' if direction == 'fall' else 'rises'} between "
                           f"{vin[0]:.3g} and {vin[-1]:.3g} V")
    if len(turns) > 1:
        raise MeasureError(f"{file_name}: RUN turns {len(turns)} times, at VIN = "
                           + ", ".join(f"{vin[index]:.4g}" for index in turns) + " V")
    index = turns[0]
    margin = run[index:index + 2] - vin[index:index + 2] / 2
    return float(np.interp(0.0, *_ordered(margin, vin[index:index + 2])))


def bench_lockout(folder):
    vin, run, supply = load(folder, "lockout_current.txt", ["v(vin_ramp)", "v(run_ramp)", "i(vsense_ramp)"], minimum_rows=1)
    if run[0] < vin[0] / 2:
        raise MeasureError(f"RUN is low at VIN = {vin[0]:.3g} V with EN high, so the lock never released")
    figures = []
    for file_name, direction, name in (("lockout_down.txt", "fall", "falling_v"), ("lockout_up.txt", "rise", "rising_v")):
        sweep_vin, sweep_run = load(folder, file_name, ["v(vin_ramp)", "v(run_ramp)"])
        figures.append((name, sweep_threshold(sweep_vin, sweep_run, direction, file_name)))
    hysteresis = (figures[1][1] - figures[0][1]) * 1e3
    return figures + [("hysteresis_mv", hysteresis), ("i_ua", float(supply[0]) * 1e6)]


def held_level(vin, run, what):
    """Highest RUN while VIN is below LOCKOUT_HOLD_VIN, refused if it passes LOCKOUT_HELD there."""
    low = vin < LOCKOUT_HOLD_VIN
    if not np.any(low):
        raise MeasureError(f"VIN never lies below {LOCKOUT_HOLD_VIN:g} V in {what}")
    released = low & (run > LOCKOUT_HELD)
    if np.any(released):
        raise MeasureError(f"RUN is high at VIN = {vin[released][0]:.3g} V in {what}, so the lock does not hold")
    return float(np.max(run[low]))


def bench_lockout_hold(folder):
    _, vin_low, run_low, vin_ramp, run_ramp = load(folder, "lockout_hold.txt", ["time", "v(vin_low)", "v(run_low)", "v(vin_supply)", "v(run_supply)"])
    if np.max(run_ramp) < np.max(vin_ramp) / 2:
        raise MeasureError("RUN never rises on the supply ramp, so the lock never released")
    return [("hold_max_v", max(held_level(vin_low, run_low, "the hold at low VIN"), held_level(vin_ramp, run_ramp, "the supply ramp")))]


def bias_good_time(time, current, start):
    """Time from start after which IBUV stays at 90 % of its final current or more.

    The final current is the average over the last BIAS_FINAL and must lie in LOCKOUT_BIAS.
    The enable edge couples a spike into IBUV that can pass 90 % early, so the last
    crossing counts, not the first.
    """
    final = windowed_average(time, current, time[-1] - BIAS_FINAL, time[-1])
    low, high = LOCKOUT_BIAS
    if not low <= final <= high:
        raise MeasureError(f"IBUV ends at {final * 1e9:.4g} nA, outside {low * 1e6:g} to {high * 1e6:g} uA, so the bias is not running")
    times, values = _window(time, current, start, time[-1])
    short = np.nonzero(values < 0.9 * final)[0]
    if len(short) == 0:
        return 0.0
    last = short[-1]
    if last == len(values) - 1:
        raise MeasureError("IBUV ends below 90 % of its final current")
    return float(np.interp(0.9 * final, values[last:last + 2], times[last:last + 2])) - start


def bench_lockout_wake(folder):
    time, enable, run, bias = load(folder, "lockout_wake.txt", ["time", "v(ensrc)", "v(run)", "i(vbias)"])
    edge = edge_time(time, enable)
    good = edge + bias_good_time(time, bias, edge)
    released = first_crossing(time, run, np.max(run) / 2, start=edge)
    return [("t_release_us", (released - good) * 1e6)]


NOISE_BAND = (10.0, 100e3)
NOISE_SPOTS = ((100.0, "density_100hz_nv"), (10e3, "density_10khz_nv"))


def bench_noise(folder):
    (vout,) = load(folder, "noise_op.txt", ["vout_op"], minimum_rows=1)
    check_regulating(float(vout[0]), "at the operating point")
    freq, density = load(folder, "noise.txt", ["frequency", "onoise_spectrum"])
    total = integrated_noise(freq, density, *NOISE_BAND)
    figures = [(name, math.exp(_log_interpolate(freq, np.log(density), at)) * 1e9) for at, name in NOISE_SPOTS]
    return figures + [("noise_uvrms", total * 1e6)]


LOOP_LOADS = ("50u", "100u", "200u", "300u", "350u", "450u", "600u", "800u", "1m", "2m", "3.5m", "5m")  # as in benches/loop.sp
LOOP_BREAKS = ("fb", "vout")


def check_no_transient_op(folder):
    """Refuse a run whose ngspice log shows an operating point found only by the transient fallback."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if "Transient op" in path.read_text(errors="replace"):
        raise MeasureError("an operating point converged only by ngspice's transient fallback, see run.log")


def bench_loop(folder):
    """pm_deg, gm_db and crossover_mhz for every load of LOOP_LOADS and both breaks, by load, then break name.

    The loop deck writes, for each break and load, loop_<break>_<load>.txt (for
    example loop_vout_50u.txt) with the complex columns vinj and vret (v(INJ) and
    v(RET) from the voltage run) and iprobe (i(vt) from the current run), and for
    each load loop_op_<load>.txt with vout_op, VOUT at the operating point.
    """
    folder = Path(folder)
    check_no_transient_op(folder)
    figures = []
    for load_name in LOOP_LOADS:
        (vout,) = load(folder, f"loop_op_{load_name}.txt", ["vout_op"], minimum_rows=1)
        check_regulating(float(vout[0]), f"at the operating point for {load_name}A")
        for point in LOOP_BREAKS:
            file_name = f"loop_{point}_{load_name}.txt"
            freq, v_inj, v_ret, i_probe = load(folder, file_name, ["frequency", "vinj", "vret", "iprobe"])
            loop_gain = tian_loop_gain(v_inj, v_ret, i_probe)
            try:
                crossover, margin = phase_margin(freq, loop_gain)
                figures += [("pm_deg", margin), ("gm_db", gain_margin(freq, loop_gain)), ("crossover_mhz", crossover / 1e6)]
            except MeasureError as error:
                raise MeasureError(f"{file_name}: {error}") from None
    return figures


LOOP_HOLDS = ("1u", "1.5u", "2u")
HOLD_PAST_TRIP_MV = 25      # FB above VREF at the largest hold, beyond the boost's trip point at every corner


def bench_loop_release(folder):
    """pm_deg, gm_db and fb_offset_mv for every hold of LOOP_HOLDS and both breaks, by hold, then break name.

    The deck writes the same Tian files as the loop bench, named by the DC sink on N1
    instead of the load, and loop_op_<hold>.txt with vout_op, offset_mv (FB less VREF)
    and path_vsg. A run whose largest hold leaves FB short of the trip point measured
    the plain loop, and is refused.
    """
    folder = Path(folder)
    check_no_transient_op(folder)
    figures = []
    for hold in LOOP_HOLDS:
        vout, offset, _ = load(folder, f"loop_op_{hold}.txt", ["vout_op", "offset_mv", "path_vsg"], minimum_rows=1)
        check_regulating(float(vout[0]), f"at the operating point for a hold of {hold}A")
        figures.append(("fb_offset_mv", float(offset[0])))
        for point in LOOP_BREAKS:
            file_name = f"loop_{point}_{hold}.txt"
            freq, v_inj, v_ret, i_probe = load(folder, file_name, ["frequency", "vinj", "vret", "iprobe"])
            loop_gain = tian_loop_gain(v_inj, v_ret, i_probe)
            try:
                figures += [("pm_deg", phase_margin(freq, loop_gain)[1]), ("gm_db", gain_margin(freq, loop_gain))]
            except MeasureError as error:
                raise MeasureError(f"{file_name}: {error}") from None
    if figures[-(1 + 2 * len(LOOP_BREAKS))][1] < HOLD_PAST_TRIP_MV:
        raise MeasureError(f"FB is only {figures[-(1 + 2 * len(LOOP_BREAKS))][1]:.1f} mV above VREF at the largest hold, "
                           f"short of {HOLD_PAST_TRIP_MV} mV, so the boost may not conduct")
    return figures


BENCHES = {
    "function": bench_function,
    "dc": bench_dc,
    "budget": bench_budget,
    "wake": bench_wake,
    "dip": bench_dip,
    "loadstep": bench_loadstep,
    "iq": bench_iq,
    "shutdown": bench_shutdown,
    "psrr": bench_psrr,
    "startup": bench_startup,
    "loop": bench_loop,
    "loop_release": bench_loop_release,
    "dropout": bench_dropout,
    "short": bench_short,
    "recovery": bench_recovery,
    "limit": bench_limit,
    "noise": bench_noise,
    "lockout": bench_lockout,
    "lockout_wake": bench_lockout_wake,
    "lockout_hold": bench_lockout_hold,
}


def check_finite(figures):
    """The printed figures, refused if any is not a number."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2 or argv[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [run folder, default $SIGNOFF_DIR]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = check_finite(BENCHES[argv[0]](Path(folder)))
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
