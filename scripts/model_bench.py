#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOADSTEP_DECK = ROOT / "benches" / "loadstep.sp"
SHORT_DECK = ROOT / "benches" / "short.sp"
MODEL_SOURCE = ROOT / "model" / "ldo.va"
TOP_CELLS = ROOT / "cells" / "ldo.sp"
MODEL_NAME = "ldo_fit"

VOUT_NOMINAL = 1.2
REFERENCE = 0.6                # VREF of the block decks
LIGHT_LOAD = 50e-6
HEAVY_LOAD = 5e-3
FIT_MARGIN = (0.5, 1.5)        # the drive chain is fitted from half its lightest to 1.5 times its heaviest current
PAIR_FIT_MAX = 0.015           # the overshoot boost starts near 20 mV of error at FB
CAP_FREQUENCY = 1e6            # node capacitances are read here, near the loop crossover
LAMBDA_STEP = 0.1              # second drain voltage of the pass device sweep, below VOUT
N1_STEP = 0.1                  # second N1 level of the pair sweep
SWITCH_STEP = 0.05             # N1 below VIN in shutdown, to read the conductance of its switch
PASS_POWERS = np.linspace(1.5, 3.0, 31)
ENABLE_STEP = 0.2e-6
SWEEP_STEP = 0.005
GATE_SWEEP_START = 0.2         # the gate sweep stops GATE_SWEEP_HEADROOM below VIN
GATE_SWEEP_HEADROOM = 0.15
SINK_SWEEP_START = 0.1         # N1 is swept from here to VIN
PAIR_SWEEP = (0.4, 0.8)
PAIR_SWEEP_STEP = 0.002
LIMIT_FIT_MAX = 4.0            # the current limit is fitted up to this many times the heaviest load
LIMIT_LEAST = 0.1e-6           # a limit whose output stays below this never acts, far under the first stage's tail
RAMP_RUN = 6e-6
SIMULATION_TIMEOUT = 1800
FAILURE_SIGNS = ("error", "aborted", "timestep too small", "singular matrix", "too many iterations", "no convergence")


class ModelError(Exception):
    pass


# LAWS

def ekv(overdrive, slope, power=2.0):
    """EKV interpolation ln(1 + exp(overdrive/slope)) to the power 2, or to a fitted power."""
    return np.logaddexp(0.0, np.asarray(overdrive, dtype=float) / slope) ** power


def pass_law(vsg, vsd, scale, threshold, slope, lam, vds_fit, thermal, power=2.0):
    """Forward less reverse EKV current of the pass device, with its output conductance."""
    factor = slope / (2 * thermal)
    forward = ekv(vsg - threshold, slope, power)
    reverse = ekv(vsg - threshold - factor * vsd, slope, power)
    return scale * (forward - reverse) * (1 + lam * (vsd - vds_fit))


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


# FITS

def _refine(cost, ranges, rounds=3, points=25, polish=200):
    """Grid search that narrows around the best point, then a simplex polish of the two variables.

    The grid finds the valley of a smooth cost and the simplex follows it where the two
    variables trade against each other, as the threshold and slope of an EKV law do.
    """
    (low_a, high_a), (low_b, high_b) = ranges
    best = None
    for _ in range(rounds):
        grid_a = np.linspace(low_a, high_a, points)
        grid_b = np.linspace(low_b, high_b, points)
        for a in grid_a:
            for b in grid_b:
                value = cost(a, b)
                if np.isfinite(value[0]) and (best is None or value[0] < best[0]):
                    best = (value[0], a, b, value[1])
        if best is None:
            raise ModelError("no point of the fit grid gives a finite error")
        step_a, step_b = (high_a - low_a) / (points - 1), (high_b - low_b) / (points - 1)
        low_a, high_a = best[1] - 2 * step_a, best[1] + 2 * step_a
        low_b, high_b = best[2] - 2 * step_b, best[2] + 2 * step_b
    return _simplex(cost, best, step_a, step_b, polish)


def _simplex(cost, start, step_a, step_b, iterations):
    """Nelder-Mead on a two-variable cost from a grid point, for a fixed number of steps."""
    def evaluate(point):
        value = cost(*point)
        return (value[0] if np.isfinite(value[0]) else np.inf, value[1])

    points = [np.array(start[1:3]), np.array(start[1:3]) + (step_a, 0), np.array(start[1:3]) + (0, step_b)]
    values = [evaluate(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(3), key=lambda index: values[index][0])
        points, values = [points[index] for index in order], [values[index] for index in order]
        centre = (points[0] + points[1]) / 2
        reflected = centre + (centre - points[2])
        reflected_value = evaluate(reflected)
        if reflected_value[0] < values[0][0]:
            expanded = centre + 2 * (centre - points[2])
            expanded_value = evaluate(expanded)
            points[2], values[2] = ((expanded, expanded_value) if expanded_value[0] < reflected_value[0]
                                    else (reflected, reflected_value))
        elif reflected_value[0] < values[1][0]:
            points[2], values[2] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (points[2] - centre)
            contracted_value = evaluate(contracted)
            if contracted_value[0] < values[2][0]:
                points[2], values[2] = contracted, contracted_value
            else:
                points = [points[0]] + [points[0] + 0.5 * (point - points[0]) for point in points[1:]]
                values = [values[0]] + [evaluate(point) for point in points[1:]]
    index = min(range(3), key=lambda item: values[item][0])
    if values[index][0] >= start[0]:
        return start
    return (values[index][0], float(points[index][0]), float(points[index][1]), values[index][1])


def _log_scale(shape, current):
    """The scale of a positive shape that best fits current on relative error, with that rms error.

    A shape that underflows to zero somewhere, far from its threshold, gives an infinite error.
    """
    if not np.all(shape > 0):
        return (np.inf, None)
    scale = math.exp(float(np.mean(np.log(current) - np.log(shape))))
    with np.errstate(over="ignore", invalid="ignore"):
        return float(np.sqrt(np.mean((scale * shape / current - 1) ** 2))), scale


def _linear_scale(shape, current):
    """The least-squares scale of a shape to current, with the rms error left.

    A shape that is zero everywhere, far from its threshold, gives an infinite error.
    """
    norm = float(shape @ shape)
    if not norm > 0:
        return (np.inf, None)
    scale = float(shape @ current) / norm
    return float(np.sqrt(np.mean((scale * shape - current) ** 2))), scale


def _checked(x, y, name, least=6):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < least:
        raise ModelError(f"{name}: {len(x)} points, fewer than {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: holds NaN or infinite values")
    return x, y


def fit_ekv(voltage, current):
    """Fit current = scale * ekv(voltage - threshold, slope) on relative error.

    Returns (scale, threshold, slope, rms relative error).
    """
    voltage, current = _checked(voltage, current, "EKV fit")
    if np.any(current <= 0):
        raise ModelError("EKV fit: the current must be positive")

    def cost(threshold, slope):
        return _log_scale(ekv(voltage - threshold, slope), current)

    span = float(voltage.max() - voltage.min())
    error, threshold, slope, scale = _refine(cost, [(voltage.min() - span, voltage.max()), (0.01, 0.3)])
    return scale, threshold, slope, error


def _line_search(cost, grid, polish):
    """The lowest cost over a grid of one variable, narrowed by a golden section between the best
    point's neighbours. cost returns (error, payload). Returns (error, point, payload)."""
    values = [cost(point) for point in grid]
    index = min(range(len(grid)), key=lambda item: values[item][0])
    best = (values[index][0], grid[index], values[index][1])
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(polish):
        left, right = high - golden * (high - low), low + golden * (high - low)
        value_left, value_right = cost(left), cost(right)
        for point, value in ((left, value_left), (right, value_right)):
            if value[0] < best[0]:
                best = (value[0], point, value[1])
        if value_left[0] < value_right[0]:
            high = right
        else:
            low = left
    return best


def capped(current, cap):
    """Smooth minimum of a current and its cap, as the model's second gate diode."""
    ratio = np.asarray(current, dtype=float) / cap
    with np.errstate(over="ignore", divide="ignore"):
        return np.where(ratio > 1, cap * (1 + ratio ** -4.0) ** -0.25, ratio * cap * (1 + ratio ** 4.0) ** -0.25)


def fit_capped_diode(voltage, current, knees=40, polish=20):
    """Fit current = a F + b capped(F, Fk) + constant, F = ekv(voltage - threshold, slope), on relative error.

    The gate node is fed by a diode and by a second diode of the same law whose current is capped.
    For a threshold, slope and knee Fk the law is linear in a, b and the constant, so these come
    from least squares, the knee from a scan over the range of F that a golden section then
    narrows, and the threshold and slope from the narrowing grid.
    Returns (scale a, threshold, slope, ratio b / a, cap b Fk, constant, rms relative error).
    """
    voltage, current = _checked(voltage, current, "capped diode fit")
    if np.any(current <= 0):
        raise ModelError("capped diode fit: the current must be positive")

    def at_knee(shape, knee):
        basis = np.column_stack((shape, capped(shape, knee), np.ones_like(shape))) / current[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(current), rcond=None)
        if coefficients[0] <= 0 or coefficients[1] < 0 or coefficients[2] < 0:
            return (np.inf, None)
        return (float(np.sqrt(np.mean((basis @ coefficients - 1) ** 2))), (*coefficients, knee))

    def cost(threshold, slope):
        shape = ekv(voltage - threshold, slope)
        if not np.all(shape > 0):
            return (np.inf, None)
        grid = np.log(np.geomspace(shape.min(), shape.max(), knees))
        error, _, payload = _line_search(lambda point: at_knee(shape, math.exp(point)), grid, polish)
        return (error, payload) if np.isfinite(error) else (np.inf, None)

    span = float(voltage.max() - voltage.min())
    error, threshold, slope, (scale, second, constant, knee) = _refine(
        cost, [(voltage.min() - span, voltage.max()), (0.01, 0.3)])
    return scale, threshold, slope, second / scale, second * knee, constant, error


def fit_buffer_shift(isink, x, points=200, polish=30):
    """Fit x = x0 - shift * ln(1 + isink / knee) on the buffer output against the sink current.

    For a knee the law is linear in x0 and the shift, so the knee comes from a scan over
    the sink range that a golden section narrows. Returns (shift, knee, rms in volts).
    """
    isink, x = _checked(isink, x, "buffer shift fit")
    if np.any(isink < 0):
        raise ModelError("buffer shift fit: the sink current must not be negative")
    top = float(isink.max())
    if top <= 0:
        raise ModelError("buffer shift fit: the second stage sinks nothing")

    def at_knee(log_knee):
        basis = np.column_stack((np.ones_like(x), -np.log1p(isink / math.exp(log_knee))))
        coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
        return float(np.sqrt(np.mean((basis @ coefficients - x) ** 2))), float(coefficients[1])

    grid = np.log(np.geomspace(top * 1e-4, top * 1e2, points))
    rms, log_knee, shift = _line_search(at_knee, grid, polish)
    if shift < 0:
        raise ModelError("buffer shift fit: the buffer output rises with the sink current")
    return shift, math.exp(log_knee), rms


def fit_tanh(error, current):
    """Fit current = bound * tanh((error - offset) / scale). Returns (bound, scale, offset, rms error / bound)."""
    error, current = _checked(error, current, "tanh fit")

    def cost(offset, scale):
        return _linear_scale(np.tanh((error - offset) / scale), current)

    width = float(np.max(np.abs(error)))
    rms, offset, scale, bound = _refine(cost, [(-0.1 * width, 0.1 * width), (0.002, width)])
    if bound <= 0:
        raise ModelError("tanh fit: the current falls as the error rises, so the sweep has the wrong sign")
    return bound, scale, offset, rms / bound


def boost_law(error, height, width, threshold):
    """Mirrored excess of the boost pair's VREF side over its threshold, as in the circuit."""
    tipped = 0.5 * (1 + np.tanh(np.asarray(error, dtype=float) / width)) - threshold
    return height * 0.005 * np.logaddexp(0.0, tipped / 0.005) / (1 - threshold)


def fit_boost(error, current):
    """Fit the overshoot boost. Returns (height, width, threshold fraction)."""
    error, current = _checked(error, current, "boost fit")

    def cost(width, threshold):
        shape = boost_law(error, 1.0, width, threshold)
        if not np.any(shape > 0):
            return (np.inf, None)
        return _linear_scale(shape, current)

    _, width, threshold, height = _refine(cost, [(0.005, 0.3), (0.5, 0.95)])
    return max(height, 0.0), width, threshold


def limit_law(ipass, height, threshold, width):
    """Current of the limit into N1, a tanh of the replica's sense voltage against VREF."""
    return height * 0.5 * (1 + np.tanh((np.asarray(ipass, dtype=float) - threshold) / width))


def fit_limit(ipass, current, heavy):
    """Fit the current limit's output against the pass current. Returns (height, threshold, width, rms / height)."""
    ipass, current = _checked(ipass, current, "current limit fit")
    if current.max() < LIMIT_LEAST:
        raise ModelError(f"current limit fit: the limit puts no current into N1, at most {current.max() * 1e6:.3g} uA")

    def cost(threshold, width):
        return _linear_scale(limit_law(ipass, 1.0, threshold, width), current)

    rms, threshold, width, height = _refine(cost, [(0.2 * heavy, LIMIT_FIT_MAX * heavy), (0.01 * heavy, heavy)])
    if height <= 0:
        raise ModelError("current limit fit: the output falls as the pass current rises")
    return height, threshold, width, rms / height


def fit_pass(vsg, current, vsd, thermal):
    """Fit the pass device's EKV law at one drain voltage, with its power.

    The short hv device departs from the square law, and the undershoot integrates the
    difference between the load and the pass current, so a 1 % error in this law moves
    the undershoot by several percent. Returns (scale, threshold, slope, power, rms).
    """
    vsg, current = _checked(vsg, current, "pass device fit")
    if np.any(current <= 0):
        raise ModelError("pass device fit: the current must be positive")
    span = float(vsg.max() - vsg.min())
    best = None
    for power in PASS_POWERS:
        def cost(threshold, slope):
            shape = pass_law(vsg, vsd, 1.0, threshold, slope, 0.0, vsd, thermal, power)
            if np.any(shape <= 0):
                return (np.inf, None)
            return _log_scale(shape, current)

        error, threshold, slope, scale = _refine(cost, [(vsg.min() - span, vsg.max()), (0.01, 0.3)])
        if best is None or error < best[4]:
            best = (scale, threshold, slope, float(power), error)
    return best


def inverse(function, target, low, high):
    """The argument in [low, high] where a rising function reaches target, by bisection."""
    if not function(low) <= target <= function(high):
        raise ModelError(f"{target:.4g} lies outside {function(low):.4g} to {function(high):.4g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def in_range(x, y, low, high, name):
    keep = (y >= low) & (y <= high)
    if np.count_nonzero(keep) < 6:
        raise ModelError(f"{name}: fewer than 6 points from {low:.3g} to {high:.3g} A")
    return x[keep], y[keep]


# FIGURE

def error_pct(model, transistors, what):
    """Absolute relative error of a figure of the model against the transistors', in percent."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise ModelError(f"a {what} is not a number")
    if transistors <= 0:
        raise ModelError(f"the transistors' {what} is {transistors:.3g}, so there is nothing to compare")
    return abs(model - transistors) / transistors * 100


# DECKS

def block_deck(header, netlist, vdd, vgate, vn1, control):
    return f"""Bostrel blocks for the model fit
.include {header}
.include {netlist}
.include {TOP_CELLS}

* BIAS
* N1 and GATE are held from outside, which opens the loop at both stages.
vsup vin 0 {vdd}
ven en 0 dc {vdd} pulse(0 {vdd} {ENABLE_STEP} 10n 10n 1 2)
vref vref 0 {REFERENCE}
xcore vin 0 en vref vout drain tap fb ldo_core
vfb fb 0 dc {REFERENCE} ac 0
vout vout 0 dc {VOUT_NOMINAL} ac 0
vdrain drain 0 dc {VOUT_NOMINAL} ac 0
vgate xcore.gate 0 dc {vgate} ac 0
vn1 xcore.n1 0 dc {vn1} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def first_control(vdd):
    low = VOUT_NOMINAL - LAMBDA_STEP
    gate = gate_sweep(vdd)
    return f"""op
wrdata quiescent.txt i(vsup) i(vgate) i(vdrain) i(vout) v(tap)
{gate}
wrdata gate_sweep.txt i(vgate) i(vdrain)
alter vdrain dc={low}
{gate}
wrdata gate_sweep_low.txt i(vdrain)
alter vdrain dc={VOUT_NOMINAL}
dc ven 0 {vdd} {SWEEP_STEP}
wrdata enable_sweep.txt v(xcore.eni)
tran 5n {RAMP_RUN}
wrdata ramp.txt v(xcore.ramp)
alter ven dc=0
alter vout dc=0
alter vdrain dc=0
alter vgate dc={vdd}
alter vn1 dc={vdd}
op
wrdata shutdown.txt i(vsup) i(vn1) i(vgate)
alter vn1 dc={vdd - SWITCH_STEP}
op
wrdata switch.txt i(vn1)"""


def gate_sweep_stop(vdd):
    return round(vdd - GATE_SWEEP_HEADROOM, 3)


def gate_sweep(vdd):
    return f"dc vgate {GATE_SWEEP_START} {gate_sweep_stop(vdd)} {SWEEP_STEP}"


def second_control(vdd, vn1):
    pair = f"dc vfb {PAIR_SWEEP[0]} {PAIR_SWEEP[1]} {PAIR_SWEEP_STEP}"
    gate = gate_sweep(vdd)
    return f"""dc vn1 {SINK_SWEEP_START} {vdd} {SWEEP_STEP}
wrdata sink_sweep.txt i(vgate) i(vsup) v(xcore.xamp.x)
alter vn1 dc={vn1}
{pair}
wrdata pair_sweep.txt i(vn1)
alter vn1 dc={vn1 + N1_STEP:.4f}
{pair}
wrdata pair_sweep_high.txt i(vn1)
alter vn1 dc={vn1}
{admittances()}
{gate}
wrdata limit_sweep_regulating.txt i(vdrain) i(vn1)
alter vout dc=0
alter vdrain dc=0
alter vfb dc=0
{gate}
wrdata limit_sweep.txt i(vdrain) i(vn1)"""


ADMITTANCES = (("vn1", "cap_n1", "i(vn1)"), ("vout", "cap_miller", "i(vn1) i(vout) v(xcore.xamp.x)"),
               ("vgate", "cap_gate", "i(vgate)"), ("vdrain", "cap_drain", "i(vdrain)"))


def admittances():
    """One AC point for each held node in turn, the others at AC ground."""
    lines = []
    for source, name, currents in ADMITTANCES:
        lines += [f"alter {source} ac=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"wrdata {name}.txt {currents}", f"alter {source} ac=0"]
    return "\n".join(lines)


def replace_once(text, old, new, where=LOADSTEP_DECK.name):
    if text.count(old) != 1:
        raise ModelError(f"{where}: expected exactly one '{old.strip()}'")
    return text.replace(old, new)


def regulator_deck(bench, transistors, header, netlist, card, where=LOADSTEP_DECK.name):
    """A system bench with the corner's header, and the transistors or the model as its regulator."""
    lines = [line for line in bench.splitlines() if not line.lower().startswith((".lib", ".include"))]
    text = "\n".join(lines[:1] + [f".include {header}"]
                     + ([f".include {netlist}", f".include {TOP_CELLS}"] if transistors else [f".include {card}"])
                     + lines[1:]) + "\n"
    text = replace_once(text, ".param vdd=1.8\n", "", where)
    if not transistors:
        text = replace_once(text, "xdut vin 0 en vref vout ldo\n", f"ndut vin 0 en vref vout {MODEL_NAME}\n", where)
    return text


def step_deck(bench, transistors, header, netlist, card):
    """The load step bench itself, with the transistors or the model as its regulator."""
    text = regulator_deck(bench, transistors, header, netlist, card)
    probe = "v(xdut.xcore.n1)" if transistors else "v(ndut#n1)"
    name = "step_transistors" if transistors else "step_model"
    text = replace_once(text, ".save v(vout)", f".save v(vout) {probe}")
    text = replace_once(text, "wrdata loadstep.txt v(vout)", f"wrdata {name}.txt v(vout) {probe}")
    return name, text


# RUNS

def simulate(folder, name, text):
    # A file left from an earlier run must never stand in for this one's output.
    for output in set(re.findall(r"^\s*wrdata\s+(\S+)", text, re.MULTILINE)) | {f"{name}.log"}:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATION_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {SIMULATION_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines() if any(sign in line.lower() for sign in FAILURE_SIGNS)]
    if done.returncode != 0 or failed:
        raise ModelError(f"{name}: ngspice failed ({failed[0].strip() if failed else 'exit ' + str(done.returncode)}), "
                         f"see {name}.log")


def table(folder, name, columns, minimum_rows=measure.MINIMUM_ROWS):
    try:
        return measure.load(folder, f"{name}.txt", columns, minimum_rows)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def sweep(folder, name, columns, first, last):
    """A DC sweep's columns, refused unless the sweep ran from first to last."""
    values = table(folder, name, ["v-sweep"] + columns)
    swept = values[0]
    if abs(swept[0] - first) > 1e-6 or abs(swept[-1] - last) > 1e-6:
        raise ModelError(f"{name}: swept {swept[0]:.4g} to {swept[-1]:.4g} V, not {first:.4g} to {last:.4g} V")
    return values


def enable_law(enable, eni, vdd):
    """Trip point and width of the enable, from ENI against EN: the tanh that the model uses."""
    try:
        low = measure.first_crossing(enable, eni, 0.1 * vdd, direction="rise")
        trip = measure.first_crossing(enable, eni, 0.5 * vdd, direction="rise")
        high = measure.first_crossing(enable, eni, 0.9 * vdd, direction="rise")
    except measure.MeasureError as error:
        raise ModelError(f"enable sweep: ENI {error}") from None
    return trip, max((high - low) / (2 * math.atanh(0.8)), 1e-3)


def ramp_slope(time, ramp):
    """Final level of RAMP and its slope between 20 and 80 % of that level."""
    try:
        top = measure.windowed_average(time, ramp, RAMP_RUN - 0.5e-6, RAMP_RUN)
        if top < 0.3:
            raise ModelError(f"RAMP ends at {top:.3g} V, so the soft start did not run")
        rise = measure.first_crossing(time, ramp, 0.8 * top) - measure.first_crossing(time, ramp, 0.2 * top)
    except measure.MeasureError as error:
        raise ModelError(f"ramp: {error}") from None
    return top, 0.6 * top / rise


def capacitance(folder, name, column_name):
    (frequency, current) = table(folder, name, ["frequency", column_name], minimum_rows=1)
    return float(np.imag(current[0])) / (2 * math.pi * float(np.real(frequency[0])))


def pass_and_gate(vsg, iup, ipass, ipass_low, vsd, light, heavy, thermal):
    """Pass device law with its output conductance, and the gate diodes with the standing current.

    The mirror ratio is the pass current over the gate diodes' at the heavy load, where the
    second diode is near its cap.
    """
    x, y = in_range(vsg, ipass, FIT_MARGIN[0] * light, FIT_MARGIN[1] * heavy, "pass device sweep")
    isp, vtp, vsp, bp, pass_error = fit_pass(x, y, vsd, thermal)

    def fitted_pass(vsg_, vsd_=vsd):
        return float(pass_law(vsg_, vsd_, isp, vtp, vsp, 0, vsd, thermal, bp))

    heavy_vsg = inverse(fitted_pass, heavy, 0.0, float(vsg.max()))
    light_vsg = inverse(fitted_pass, light, 0.0, float(vsg.max()))
    index = int(np.argmin(np.abs(vsg - heavy_vsg)))
    law_ratio = fitted_pass(vsg[index], vsd + LAMBDA_STEP) / fitted_pass(vsg[index])
    lam = float((ipass_low[index] / ipass[index] / law_ratio - 1) / LAMBDA_STEP)

    order = np.argsort(vsg)
    iup_light = float(np.interp(light_vsg, vsg[order], iup[order]))
    iup_heavy = float(np.interp(heavy_vsg, vsg[order], iup[order]))
    x, y = in_range(vsg, iup, FIT_MARGIN[0] * iup_light, FIT_MARGIN[1] * iup_heavy, "gate sweep")
    isd, vtd, vsd_slope, rb, icap, ipu, gate_error = fit_capped_diode(x, y)
    diode = float(isd * ekv(heavy_vsg - vtd, vsd_slope))
    mirror = fitted_pass(heavy_vsg) / (diode + float(capped(rb * diode, icap)))
    parameters = {"isp": isp, "vtp": vtp, "vsp": vsp, "bp": bp, "lambda": lam, "vds_fit": vsd,
                  "isd": isd, "vtd": vtd, "vsd": vsd_slope, "rb": rb, "icap": icap, "ipu": ipu}
    return parameters, (iup_light, iup_heavy), mirror, pass_error, gate_error, fitted_pass


def drive_chain(vn1, held, supply, buffer, buffer_gain, vdd, sink_range):
    """EKV law of the second stage into GATE, its own supply current per unit sink current, and the
    shift of the buffer output as the stage's tracking copy raises the follower current.

    The shift is referred to VOUT through the buffer's gain, because the model drives Cc from VOUT.
    """
    off_index = int(np.argmax(vn1))
    isink = held[off_index] - held
    own = -(supply - supply[off_index])
    x, y = in_range(vdd - vn1, isink, *sink_range, "second stage sweep")
    is2, vt2, vs2, sink_error = fit_ekv(x, y)
    keep = (isink >= sink_range[0]) & (isink <= sink_range[1])
    kvin = float(np.sum(own[keep] * isink[keep]) / np.sum(isink[keep] ** 2))
    if not 0.2 < buffer_gain < 1.2:
        raise ModelError(f"the buffer gain reads {buffer_gain:.3g}, so the buffer is not following VOUT")
    shift, knee, _ = fit_buffer_shift(np.maximum(isink[keep], 0.0), buffer[keep])
    return {"is2": is2, "vt2": vt2, "vs2": vs2, "kvin": kvin, "xs": shift / buffer_gain, "ix": knee}, sink_error


def pair_parameters(error, pair, pair_high):
    """Tanh of the pair bounded by the tail, the N1 output conductance and the boost above its threshold."""
    calm = error <= PAIR_FIT_MAX
    itail, vlin, vos, pair_error = fit_tanh(error[calm], pair[calm])
    near = np.abs(error - vos) < 0.01
    # A small negative reading is sweep noise, and a negative conductance at N1 has no meaning here.
    gout1 = max(0.0, float(np.mean(pair[near] - pair_high[near]) / N1_STEP))
    iboost, sboost, fboost = fit_boost(error - vos, pair - itail * np.tanh((error - vos) / vlin))
    return {"itail": itail, "vlin": vlin, "vos": vos, "gout1": gout1,
            "iboost": iboost, "sboost": sboost, "fboost": fboost}, pair_error


def limit_parameters(ipass, held):
    """The current limit from the current into the held N1 against the pass current, VOUT shorted.

    The first stage's share of that current does not move with GATE, so the current at the
    lightest pass current is taken off.
    """
    output = held - held[int(np.argmin(ipass))]
    keep = ipass <= LIMIT_FIT_MAX * HEAVY_LOAD
    height, threshold, width, error = fit_limit(ipass[keep], output[keep], HEAVY_LOAD)
    return {"ilim": height, "rlim": REFERENCE / threshold, "slim": REFERENCE * width / threshold}, error


def buffer_tracking(chain, vdd, vn1, step=1e-4):
    """How far the model's buffer output follows N1 at the held point, from the fitted stage and shift.

    The model drives Cc with VOUT less xs ln(1 + isink / ix), and isink falls as N1 rises, so the
    buffer output rises with N1 and the result is positive.
    """
    def shift(level):
        isink = chain["is2"] * float(ekv(vdd - level - chain["vt2"], chain["vs2"]))
        return chain["xs"] * math.log1p(isink / chain["ix"])
    return (shift(vn1 - step) - shift(vn1 + step)) / (2 * step)


def node_capacitances(folder, tracking=0.0):
    """Capacitances of the held nodes from their 1 MHz admittances. Cc is the transfer from VOUT to N1.

    The buffer output moves with N1 by the fraction tracking of Cc's swing, through the copy of the
    second-stage current in its follower, so N1 alone sees c1 plus (1 - tracking) of Cc.
    """
    c_self = -capacitance(folder, "cap_n1", "i(vn1)")
    c_miller = capacitance(folder, "cap_miller", "i(vn1)")
    c_fbc = -capacitance(folder, "cap_miller", "i(vout)")
    c_gate = -capacitance(folder, "cap_gate", "i(vgate)")
    c_drain = -capacitance(folder, "cap_drain", "i(vdrain)")
    values = {"c1": c_self - c_miller * (1 - tracking), "cc": c_miller, "cg": c_gate, "cout": c_drain + c_fbc}
    for name, value in values.items():
        if value <= 0:
            raise ModelError(f"{name} reads {value * 1e12:.3g} pF, so an admittance has the wrong sign")
    return values


def fit(folder, header, netlist, vdd, temp):
    """Every parameter of the model, from block simulations at this corner."""
    thermal = thermal_voltage(temp)
    vsd = vdd - VOUT_NOMINAL

    # PASS DEVICE, GATE NODE, ENABLE, SOFT START AND SUPPLY
    simulate(folder, "blocks_gate", block_deck(header, netlist, vdd, vdd - 0.8, vdd, first_control(vdd)))
    (supply, up, drain, divider, tap) = table(folder, "quiescent",
                                              ["i(vsup)", "i(vgate)", "i(vdrain)", "i(vout)", "v(tap)"], 1)
    rdiv = VOUT_NOMINAL / float(-divider[0])
    light, heavy = LIGHT_LOAD + VOUT_NOMINAL / rdiv, HEAVY_LOAD + VOUT_NOMINAL / rdiv
    gate_range = (GATE_SWEEP_START, gate_sweep_stop(vdd))
    vgate, iup, ipass = sweep(folder, "gate_sweep", ["i(vgate)", "i(vdrain)"], *gate_range)
    _, ipass_low = sweep(folder, "gate_sweep_low", ["i(vdrain)"], *gate_range)
    parameters, (iup_light, iup_heavy), mirror, pass_error, gate_error, fitted_pass = pass_and_gate(
        vdd - vgate, iup, ipass, ipass_low, vsd, light, heavy, thermal)

    enable, eni = sweep(folder, "enable_sweep", ["v(xcore.eni)"], 0.0, vdd)
    en_trip, en_width = enable_law(enable, eni, vdd)
    time, ramp = table(folder, "ramp", ["time", "v(xcore.ramp)"])
    ramp_top, ramp_rate = ramp_slope(time, ramp)
    # In shutdown N1 and GATE sit at VIN, so what their sources deliver comes from VIN in the regulator.
    off = -sum(table(folder, "shutdown", ["i(vsup)", "i(vn1)", "i(vgate)"], 1))
    (switch,) = table(folder, "switch", ["i(vn1)"], 1)
    parameters.update(en_trip=en_trip, en_width=en_width, ratio=float(tap[0]) / VOUT_NOMINAL, rdiv=rdiv,
                      iq=float(-supply[0] - up[0] - drain[0]), ioff=float(off[0]),
                      goff=float(switch[0]) / SWITCH_STEP, ramp_top=ramp_top, ramp_rate=ramp_rate)

    # SECOND STAGE, INPUT PAIR AND NODE CAPACITANCES
    vgate_mid = vdd - inverse(fitted_pass, math.sqrt(light * heavy), 0.0, vdd)
    simulate(folder, "blocks_pair", block_deck(header, netlist, vdd, vgate_mid, vdd,
                                               second_control(vdd, vdd / 2)))
    vn1, held, supply, buffer = sweep(folder, "sink_sweep", ["i(vgate)", "i(vsup)", "v(xcore.xamp.x)"],
                                      SINK_SWEEP_START, vdd)
    (buffer_ac,) = table(folder, "cap_miller", ["v(xcore.xamp.x)"], minimum_rows=1)
    chain, sink_error = drive_chain(vn1, held, supply, buffer, float(np.real(buffer_ac[0])), vdd,
                                    (FIT_MARGIN[0] * iup_light, FIT_MARGIN[1] * iup_heavy))
    vfb, pair = sweep(folder, "pair_sweep", ["i(vn1)"], *PAIR_SWEEP)
    _, pair_high = sweep(folder, "pair_sweep_high", ["i(vn1)"], *PAIR_SWEEP)
    pair_fit, pair_error = pair_parameters(vfb - REFERENCE, pair, pair_high)
    parameters.update(chain, **pair_fit, vn1_fit=vdd / 2,
                      **node_capacitances(folder, buffer_tracking(chain, vdd, vdd / 2)))
    if parameters["goff"] <= 0:
        raise ModelError("the shutdown switch on N1 conducts nothing")

    # CURRENT LIMIT
    # The model takes the limit as fitted in the short. The fit with VOUT and the pass drain at 1.2 V
    # shows how far the drain hold keeps the replica in step.
    limit, limit_error = limit_parameters(*sweep(folder, "limit_sweep", ["i(vdrain)", "i(vn1)"], *gate_range)[1:])
    regulating, _ = limit_parameters(*sweep(folder, "limit_sweep_regulating", ["i(vdrain)", "i(vn1)"], *gate_range)[1:])
    parameters.update(limit)
    quality = {"pass": pass_error, "gate": gate_error, "sink": sink_error, "pair": pair_error, "mirror": mirror,
               "limit": limit_error, "rlim_regulating": regulating["rlim"]}
    return parameters, quality


def model_parameters(source=MODEL_SOURCE):
    """Names of the parameters that the Verilog-A model declares."""
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE)
    if not names:
        raise ModelError(f"{Path(source).name}: declares no parameter")
    return names


def model_card(parameters, source=MODEL_SOURCE):
    """The fitted card, refused unless it sets every parameter of the model and nothing else."""
    declared = model_parameters(source)
    missing = [name for name in declared if name not in parameters]
    unknown = [name for name in parameters if name not in declared]
    if missing or unknown:
        raise ModelError(f"the fitted card leaves out {', '.join(missing) or 'nothing'} "
                         f"and sets unknown {', '.join(unknown) or 'nothing'}")
    body = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model {MODEL_NAME} ldo {body}\n"


def n1_swing(time, n1):
    """N1 settled before the step, less its lowest value during the step."""
    return measure.undershoot(time, n1, measure.LOADSTEP_STEP, measure.LOADSTEP_RELEASE)


def step_results(time, vout, n1, name):
    """Undershoot and N1 swing of one step run, refused unless the regulator holds VOUT before the step."""
    try:
        measure.check_settled(time, vout, measure.LOADSTEP_STEP - 0.5e-6, measure.LOADSTEP_STEP)
        measure.check_regulating(measure.sample_at(time, vout, measure.LOADSTEP_STEP), "before the step")
        return (measure.undershoot(time, vout, measure.LOADSTEP_STEP, measure.LOADSTEP_RELEASE),
                n1_swing(time, n1))
    except measure.MeasureError as error:
        raise ModelError(f"{name}: {error}") from None


def short_results(folder):
    """Current into the short and from VIN of one short run, refused unless the run is a settled short."""
    try:
        figures = dict(measure.bench_short(folder))
    except measure.MeasureError as error:
        raise ModelError(f"{folder.name}: {error}") from None
    return figures["short_ma"] * 1e-3, figures["ishort_ma"] * 1e-3


def comparison(transistors, model, parameters, quality):
    """The figures of the bench from the step and short runs, each (undershoot, N1 swing, current in
    the short, current from VIN in the short), and the fit."""
    (under_t, swing_t, short_t, drawn_t), (under_m, swing_m, short_m, drawn_m) = transistors, model
    return [("undershoot_error_pct", error_pct(under_m, under_t, "undershoot")),
            ("undershoot_model_mv", under_m * 1e3), ("undershoot_transistors_mv", under_t * 1e3),
            ("n1_swing_model_mv", swing_m * 1e3), ("n1_swing_transistors_mv", swing_t * 1e3),
            ("short_error_pct", error_pct(short_m, short_t, "current in the short")),
            ("short_model_ma", short_m * 1e3), ("short_transistors_ma", short_t * 1e3),
            ("ishort_model_ma", drawn_m * 1e3), ("ishort_transistors_ma", drawn_t * 1e3),
            ("itail_ua", parameters["itail"] * 1e6), ("vlin_mv", parameters["vlin"] * 1e3),
            ("cc_pf", parameters["cc"] * 1e12), ("c1_pf", parameters["c1"] * 1e12),
            ("cg_pf", parameters["cg"] * 1e12), ("is2_ua", parameters["is2"] * 1e6),
            ("vt2_v", parameters["vt2"]), ("vs2_mv", parameters["vs2"] * 1e3),
            ("ipu_ua", parameters["ipu"] * 1e6), ("isp_ma", parameters["isp"] * 1e3),
            ("vtp_v", parameters["vtp"]), ("bp", parameters["bp"]), ("mirror_ratio", quality["mirror"]),
            ("iboost_ua", parameters["iboost"] * 1e6), ("gout1_ns", parameters["gout1"] * 1e9),
            ("ilim_ua", parameters["ilim"] * 1e6), ("rlim_ohm", parameters["rlim"]),
            ("rlim_regulating_ohm", quality["rlim_regulating"]), ("slim_mv", parameters["slim"] * 1e3),
            ("sink_fit_error_pct", quality["sink"] * 100), ("pass_fit_error_pct", quality["pass"] * 100),
            ("limit_fit_error_pct", quality["limit"] * 100)]


def run(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist, LOADSTEP_DECK, SHORT_DECK, TOP_CELLS, MODEL_SOURCE):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must hold the corner's supply and temperature") from None

    parameters, quality = fit(folder, header, netlist, vdd, temp)
    card = folder.resolve() / "model_card.sp"
    card.write_text(model_card(parameters))

    step_bench, short_bench = LOADSTEP_DECK.read_text(), SHORT_DECK.read_text()
    results = {}
    for transistors in (True, False):
        name, text = step_deck(step_bench, transistors, header, netlist, card)
        simulate(folder, name, text)
        probe = "v(xdut.xcore.n1)" if transistors else "v(ndut#n1)"
        time, vout, n1 = table(folder, name, ["time", "v(vout)", probe])

        # The short bench writes short.txt, so each regulator runs it in a folder of its own.
        shorted = folder / name.replace("step", "short")
        shorted.mkdir(exist_ok=True)
        simulate(shorted, "short", regulator_deck(short_bench, transistors, header, netlist, card, SHORT_DECK.name))
        results[transistors] = step_results(time, vout, n1, name) + short_results(shorted)
    return comparison(results[True], results[False], parameters, quality)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("error: model: SIGNOFF_DIR must name the run folder", file=sys.stderr)
        return 2
    try:
        figures = measure.check_finite(run(Path(folder)))
    except (ModelError, measure.MeasureError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
