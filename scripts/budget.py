#!/usr/bin/env python3

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
NOMINAL_VOUT = 1.2
ALLOWED_MV = 36.0
CENTRE = {"vdd": 1.8, "temp": 27.0, "iload": 1e-3}
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 85.0)
LOADS = (50e-6, 5e-3)
HEADER = ["row", "where", "value", "unit", "netlist"]
UNITS = {"budget_vout": "V", "budget_divider_error": "mV", "budget_amp_error": "mV",
         "budget_vout_sampled": "V", "budget_divider_error_sampled": "mV", "budget_amp_error_sampled": "mV"}
WHERE = re.compile(r"(?P<corner>[a-z][a-z0-9_]*)(?P<conditions>(?: [a-z_]+=[^ ]+)*)(?: sample (?P<sample>[0-9]+))?")
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpk]?)")
SUFFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

CONTRIBUTIONS = (
    ("divider", "divider ratio mismatch, 3 sigma"),
    ("amplifier", "amplifier offset, 3 sigma"),
    ("systematic", "systematic offset, tt centre point"),
    ("load", "load regulation, 5 mA against 50 uA"),
    ("line", "line regulation, 1.98 V against 1.62 V"),
    ("temperature", "temperature and process"),
)


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: dict
    sample: int | None
    value: float


# READER

def parse_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise BudgetError(f"{text!r} is not a number")
    try:
        return float(match[1]) * SUFFIX[match[2]]
    except ValueError:
        raise BudgetError(f"{text!r} is not a number") from None


def parse_where(text):
    match = WHERE.fullmatch(text.strip())
    if not match:
        raise BudgetError(f"cannot read the place {text!r}")
    conditions = {}
    for pair in match["conditions"].split():
        name, _, value = pair.partition("=")
        if name in conditions:
            raise BudgetError(f"{name} is given twice in {text!r}")
        conditions[name] = parse_number(value)
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], conditions, sample


def read_values(path):
    """Every budget row of one values.csv that signoff sim wrote."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file, so the run did not finish")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise BudgetError(f"{path}: empty file")
    if lines[0] != HEADER:
        raise BudgetError(f"{path}: header is {','.join(lines[0])}, not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise BudgetError(f"{path}:{number}: {len(fields)} fields for {len(HEADER)}")
        row, where, text, unit, _ = fields
        if row not in UNITS:
            continue
        if unit != UNITS[row]:
            raise BudgetError(f"{path}:{number}: {row} is in {unit!r}, not {UNITS[row]}")
        try:
            value = float(text)
            corner, conditions, sample = parse_where(where)
        except (ValueError, BudgetError) as error:
            raise BudgetError(f"{path}:{number}: {error}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {row} is {text}")
        values.append(Value(row, corner, conditions, sample, value))
    if not values:
        raise BudgetError(f"{path}: no budget rows")
    return values


# SELECTION

def same_conditions(conditions, wanted):
    return set(conditions) == set(wanted) and all(math.isclose(conditions[name], wanted[name], rel_tol=1e-6)
                                                  for name in wanted)


def centre_value(values, row, corner):
    found = [value.value for value in values
             if value.row == row and value.corner == corner and value.sample is None
             and same_conditions(value.conditions, CENTRE)]
    if len(found) != 1:
        raise BudgetError(f"{row} at {corner}: {len(found)} values at the centre point without mismatch, not 1")
    return found[0]


def samples(values, row, corner, count=SAMPLES):
    found = {}
    for value in values:
        if value.row == row and value.corner == corner and value.sample is not None:
            if not same_conditions(value.conditions, CENTRE):
                raise BudgetError(f"{row} at {corner}: sample {value.sample} is not at the centre point")
            if value.sample in found:
                raise BudgetError(f"{row} at {corner}: sample {value.sample} is repeated")
            found[value.sample] = value.value
    if sorted(found) != list(range(1, count + 1)):
        raise BudgetError(f"{row} at {corner}: {len(found)} samples, not samples 1 to {count}")
    return np.array([found[index] for index in sorted(found)])


def sweep(values, corner):
    """VOUT without mismatch at each (vdd, temp, iload) of the sweep, in volts."""
    grid = {}
    for value in values:
        if value.row != "budget_vout" or value.corner != corner or value.sample is not None:
            continue
        key = _grid_key(value.conditions)
        if key is None:
            raise BudgetError(f"budget_vout at {corner}: {value.conditions} is not a point of the sweep")
        if key in grid:
            raise BudgetError(f"budget_vout at {corner}: {value.conditions} is repeated")
        grid[key] = value.value
    wanted = len(SUPPLIES) * len(TEMPERATURES) * len(LOADS)
    if len(grid) != wanted:
        raise BudgetError(f"budget_vout at {corner}: {len(grid)} points of the sweep, not {wanted}")
    return grid


def _grid_key(conditions):
    if set(conditions) != {"vdd", "temp", "iload"}:
        return None
    key = []
    for name, levels in (("vdd", SUPPLIES), ("temp", TEMPERATURES), ("iload", LOADS)):
        matched = [level for level in levels if math.isclose(conditions[name], level, rel_tol=1e-6)]
        if not matched:
            return None
        key.append(matched[0])
    return tuple(key)


# CONTRIBUTIONS

def three_sigma(numbers):
    if len(numbers) < 2:
        raise BudgetError("fewer than two samples")
    return 3 * float(np.std(numbers, ddof=1))


def worst(differences):
    """The difference of largest magnitude, with its sign."""
    if not differences:
        raise BudgetError("nothing to compare")
    return max(differences, key=abs)


def load_regulation(grid):
    low, high = LOADS
    return worst([grid[vdd, temp, high] - grid[vdd, temp, low] for vdd in SUPPLIES for temp in TEMPERATURES])


def line_regulation(grid):
    low, high = SUPPLIES
    return worst([grid[high, temp, load] - grid[low, temp, load] for temp in TEMPERATURES for load in LOADS])


def temperature_and_process(grid, reference):
    """Worst shift from the reference of the mean over supply and load at one temperature.

    The mean over the four supply and load extremes takes out load and line regulation, so
    what is left is the temperature and process shift at this corner.
    """
    shifts = []
    for temp in TEMPERATURES:
        middle = np.mean([grid[vdd, temp, load] for vdd in SUPPLIES for load in LOADS])
        shifts.append(float(middle) - reference)
    return worst(shifts)


def corner_budget(mismatch, swept, corner, reference, count=SAMPLES):
    """Each contribution at one corner in mV, signed where it has a sign, and the two sums."""
    grid = sweep(swept, corner)
    divider = samples(mismatch, "budget_divider_error_sampled", corner, count)
    amplifier = samples(mismatch, "budget_amp_error_sampled", corner, count)
    contributions = {
        "divider": three_sigma(divider),
        "amplifier": three_sigma(amplifier),
        "systematic": (reference - NOMINAL_VOUT) * 1e3,
        "load": load_regulation(grid) * 1e3,
        "line": line_regulation(grid) * 1e3,
        "temperature": temperature_and_process(grid, reference) * 1e3,
    }
    magnitudes = [abs(value) for value in contributions.values()]
    outputs = samples(mismatch, "budget_vout_sampled", corner, count)
    deviations = [(value - NOMINAL_VOUT) * 1e3 for value in grid.values()]
    return {
        "contributions": contributions,
        "worst_case": sum(magnitudes),
        "rss": math.sqrt(sum(value ** 2 for value in magnitudes)),
        "vout_three_sigma": three_sigma(outputs * 1e3),
        "correlation": float(np.corrcoef(divider, amplifier)[0, 1]),
        "centre": centre_value(mismatch, "budget_vout", corner),
        "sweep_deviation": worst(deviations),
    }


def budget(folder, corners=CORNERS, count=SAMPLES):
    if "tt" not in corners:
        raise BudgetError("the systematic offset is taken at tt, so tt must be among the corners")
    folder = Path(folder)
    mismatch = {corner: read_values(folder / f"mismatch_{corner}" / "spec" / "values.csv") for corner in corners}
    swept = {corner: read_values(folder / f"sweep_{corner}" / "spec" / "values.csv") for corner in corners}
    reference = centre_value(mismatch["tt"], "budget_vout", "tt")
    return {corner: corner_budget(mismatch[corner], swept[corner], corner, reference, count) for corner in corners}


def worst_corner(results, key):
    """The corner with the largest figure, the first listed on a tie."""
    return max(results, key=lambda corner: results[corner][key])


# REPORT

def report(results):
    corners = list(results)
    lines = ["| Contribution (mV) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label in CONTRIBUTIONS:
        style = ".2f" if key in ("divider", "amplifier") else "+.2f"
        lines.append(f"| {label} | " + " | ".join(format(results[corner]["contributions"][key], style)
                                                  for corner in corners) + " |")
    for key, label in (("worst_case", "worst-case sum"), ("rss", "root-sum-square")):
        lines.append(f"| {label} | " + " | ".join(f"{results[corner][key]:.2f}" for corner in corners) + " |")
    lines.append("")
    for key, label in (("worst_case", "worst-case sum"), ("rss", "root-sum-square")):
        corner = worst_corner(results, key)
        verdict = "within" if results[corner][key] <= ALLOWED_MV else "over"
        lines.append(f"{label}: {results[corner][key]:.2f} mV at {corner}, {verdict} the {ALLOWED_MV:g} mV allowed")
    lines.append("")
    lines.append("| Check | " + " | ".join(corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    lines.append("| VOUT 3 sigma of the samples (mV) | " + " | ".join(
        f"{results[corner]['vout_three_sigma']:.2f}" for corner in corners) + " |")
    lines.append("| correlation of the divider and amplifier samples | " + " | ".join(
        f"{results[corner]['correlation']:+.2f}" for corner in corners) + " |")
    lines.append("| VOUT at the centre point without mismatch (V) | " + " | ".join(
        f"{results[corner]['centre']:.5f}" for corner in corners) + " |")
    lines.append("| largest VOUT error of the sweep without mismatch (mV) | " + " | ".join(
        f"{results[corner]['sweep_deviation']:+.2f}" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output voltage error budget from the runs of make budget.")
    parser.add_argument("folder", nargs="?", default="build/budget")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    try:
        results = budget(arguments.folder, count=arguments.samples)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
