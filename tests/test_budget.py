import csv
import math
import subprocess
import sys

import pytest
from script_module import load_script

budget, SCRIPT = load_script("budget")

BudgetError = budget.BudgetError
REFERENCE = 1.2010
LOAD_MV = -2.0
LINE_MV = 0.5
TEMPERATURE_MV = {-40.0: -0.4, 85.0: 1.2}
DIVIDER_SPREAD = 1.0
AMPLIFIER_SPREAD = 5.0


def where(corner, vdd, temp, iload, sample=None):
    text = f"{corner} iload={iload} temp={float(temp)} vdd={vdd}"
    return text if sample is None else f"{text} sample {sample}"


def write_values(path, rows, header=budget.HEADER):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([*row, "schematic"])
    return path


def alternating(spread, count):
    return [spread if index % 2 else -spread for index in range(count)]


def mismatch_rows(corner, centre=REFERENCE, count=30, phase=1):
    rows = [("budget_vout", where(corner, 1.8, 27, "1m"), f"{centre:.6g}", "V"),
            ("budget_amp_error", where(corner, 1.8, 27, "1m"), "0.1", "mV")]
    for index, (divider, amplifier) in enumerate(zip(alternating(DIVIDER_SPREAD, count),
                                                     alternating(phase * AMPLIFIER_SPREAD, count)), start=1):
        place = where(corner, 1.8, 27, "1m", index)
        rows += [("budget_vout_sampled", place, f"{centre + (divider + amplifier) / 1e3:.6g}", "V"),
                 ("budget_divider_error_sampled", place, f"{divider:g}", "mV"),
                 ("budget_amp_error_sampled", place, f"{amplifier:g}", "mV")]
    return rows


def sweep_output(vdd, temp, iload, shift=0.0):
    load_side = 0.5 if iload == "5m" else -0.5
    line_side = 0.5 if vdd == 1.98 else -0.5
    return REFERENCE + shift / 1e3 + (LOAD_MV * load_side + LINE_MV * line_side + TEMPERATURE_MV[temp]) / 1e3


def sweep_rows(corner, shift=0.0, skip=None):
    rows = []
    for iload in ("50u", "5m"):
        for temp in (-40, 85):
            for vdd in (1.62, 1.98):
                if (vdd, temp, iload) != skip:
                    rows.append(("budget_vout", where(corner, vdd, temp, iload),
                                 f"{sweep_output(vdd, temp, iload, shift):.6g}", "V"))
    return rows


def make_runs(folder, corners=budget.CORNERS, shifts=None):
    shifts = shifts or {}
    for corner in corners:
        write_values(folder / f"mismatch_{corner}" / "spec" / "values.csv", mismatch_rows(corner))
        write_values(folder / f"sweep_{corner}" / "spec" / "values.csv", sweep_rows(corner, shifts.get(corner, 0.0)))
    return folder


# READER

@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("5e-05", 50e-6), ("0.005", 5e-3), ("1m", 1e-3),
                                         ("-40.0", -40.0), ("1.8", 1.8)])
def test_numbers_with_and_without_suffix(text, value):
    assert budget.parse_number(text) == pytest.approx(value)


def test_place_with_conditions_and_sample():
    assert budget.parse_where("ss_cold iload=5m temp=-40.0 vdd=1.62 sample 7") == (
        "ss_cold", {"iload": pytest.approx(5e-3), "temp": -40.0, "vdd": 1.62}, 7)
    assert budget.parse_where("tt") == ("tt", {}, None)


def test_reader_keeps_budget_rows_only(tmp_path):
    path = write_values(tmp_path / "values.csv", [("vout_accuracy", "tt", "1.2", "V"),
                                                  ("budget_vout", where("tt", 1.8, 27, "1m"), "1.19992", "V")])
    (value,) = budget.read_values(path)
    assert (value.row, value.corner, value.sample, value.value) == ("budget_vout", "tt", None, 1.19992)


@pytest.mark.parametrize("rows, header, complaint", [
    ([], ["row", "place", "value", "unit", "netlist"], "header"),
    ([("budget_vout", "tt", "abc", "V")], budget.HEADER, "could not convert|not a number"),
    ([("budget_vout", "tt", "nan", "V")], budget.HEADER, "is nan"),
    ([("budget_vout", "tt at 1.8 V", "1.2", "V")], budget.HEADER, "cannot read the place"),
    ([("budget_vout", "tt vdd=high", "1.2", "V")], budget.HEADER, "not a number"),
    ([("budget_vout", "tt", "1.2", "mV")], budget.HEADER, "not V"),
    ([("vout_accuracy", "tt", "1.2", "V")], budget.HEADER, "no budget rows"),
])
def test_reader_fails_on_garbled_files(tmp_path, rows, header, complaint):
    path = write_values(tmp_path / "values.csv", rows, header)
    with pytest.raises(BudgetError, match=complaint):
        budget.read_values(path)


def test_reader_fails_on_missing_empty_or_short_files(tmp_path):
    with pytest.raises(BudgetError, match="no such file"):
        budget.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(BudgetError, match="empty"):
        budget.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text(",".join(budget.HEADER) + "\nbudget_vout,tt,1.2\n")
    with pytest.raises(BudgetError, match="3 fields"):
        budget.read_values(tmp_path / "values.csv")


# CONTRIBUTIONS

def test_three_sigma_uses_the_sample_deviation():
    assert budget.three_sigma(alternating(1.0, 30)) == pytest.approx(3 * math.sqrt(30 / 29))
    with pytest.raises(BudgetError):
        budget.three_sigma([1.0])


@pytest.mark.parametrize("differences, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0),
                                                   ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_keeps_the_sign_of_the_largest(differences, expected):
    assert budget.worst(differences) == expected


def grid_with(changes):
    grid = {(vdd, temp, load): REFERENCE for vdd in budget.SUPPLIES for temp in budget.TEMPERATURES
            for load in budget.LOADS}
    grid.update(changes)
    return grid


@pytest.mark.parametrize("first, second, expected", [(1.1990, 1.1995, -2e-3), (1.1995, 1.1990, -2e-3)])
def test_load_regulation_takes_the_worst_pair(first, second, expected):
    grid = grid_with({(1.62, -40.0, 5e-3): first, (1.98, 85.0, 5e-3): second,
                      (1.62, 85.0, 5e-3): 1.2005, (1.98, -40.0, 5e-3): 1.2005})
    grid[1.62, -40.0, 50e-6] = grid[1.98, 85.0, 50e-6] = 1.2010
    grid[1.62, 85.0, 50e-6] = grid[1.98, -40.0, 50e-6] = 1.2010
    assert budget.load_regulation(grid) == pytest.approx(expected)


@pytest.mark.parametrize("first, second, expected", [(1.2030, 1.2015, 2e-3), (1.2015, 1.2030, 2e-3)])
def test_line_regulation_is_high_supply_less_low(first, second, expected):
    grid = grid_with({(1.98, -40.0, 50e-6): first, (1.98, 85.0, 5e-3): second})
    assert budget.line_regulation(grid) == pytest.approx(expected)


@pytest.mark.parametrize("cold, hot, expected", [(-0.4, 1.2, 1.2), (1.2, -0.4, 1.2), (-1.6, 0.4, -1.6)])
def test_temperature_shift_is_the_mean_over_supply_and_load(cold, hot, expected):
    grid = {key: sweep_output(key[0], key[1], "5m" if key[2] == 5e-3 else "50u")
            for key in grid_with({})}
    for key in grid:
        grid[key] += ((cold if key[1] == -40.0 else hot) - TEMPERATURE_MV[key[1]]) / 1e3
    assert budget.temperature_and_process(grid, REFERENCE) * 1e3 == pytest.approx(expected, abs=1e-6)


# WHOLE BUDGET

def test_budget_known_answers(tmp_path):
    results = budget.budget(make_runs(tmp_path, shifts={"ff_hot": 3.0}))
    divider = 3 * DIVIDER_SPREAD * math.sqrt(30 / 29)
    amplifier = 3 * AMPLIFIER_SPREAD * math.sqrt(30 / 29)
    tt = results["tt"]["contributions"]
    assert tt["divider"] == pytest.approx(divider, rel=1e-6)
    assert tt["amplifier"] == pytest.approx(amplifier, rel=1e-6)
    assert tt["systematic"] == pytest.approx(1.0, abs=1e-3)
    assert tt["load"] == pytest.approx(LOAD_MV, abs=1e-3)
    assert tt["line"] == pytest.approx(LINE_MV, abs=1e-3)
    assert tt["temperature"] == pytest.approx(1.2, abs=1e-3)
    assert results["ff_hot"]["contributions"]["temperature"] == pytest.approx(4.2, abs=1e-3)
    terms = [divider, amplifier, 1.0, 2.0, 0.5, 1.2]
    assert results["tt"]["worst_case"] == pytest.approx(sum(terms), abs=5e-3)
    assert results["tt"]["rss"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), abs=5e-3)
    assert results["ff_hot"]["worst_case"] == pytest.approx(sum(terms) + 3.0, abs=5e-3)
    assert results["tt"]["vout_three_sigma"] == pytest.approx(divider + amplifier, rel=1e-3)
    assert results["tt"]["sweep_deviation"] == pytest.approx(1.0 + 1.2 + 1.0 + 0.25, abs=1e-3)


@pytest.mark.parametrize("phase, correlation, spread", [(1, 1.0, 18.0), (-1, -1.0, 12.0)])
def test_sample_spread_follows_the_correlation(tmp_path, phase, correlation, spread):
    make_runs(tmp_path)
    write_values(tmp_path / "mismatch_tt" / "spec" / "values.csv", mismatch_rows("tt", phase=phase))
    results = budget.budget(tmp_path)["tt"]
    assert results["correlation"] == pytest.approx(correlation)
    assert results["vout_three_sigma"] == pytest.approx(spread * math.sqrt(30 / 29), rel=1e-3)


@pytest.mark.parametrize("shifts, expected", [({"ss_cold": 3.0, "ff_hot": -1.0}, "ss_cold"),
                                              ({"ss_cold": -1.0, "ff_hot": 3.0}, "ff_hot")])
def test_worst_corner_in_both_orders(tmp_path, shifts, expected):
    results = budget.budget(make_runs(tmp_path, shifts=shifts))
    assert budget.worst_corner(results, "worst_case") == expected
    assert budget.worst_corner(results, "rss") == expected


def test_budget_fails_on_incomplete_runs(tmp_path):
    make_runs(tmp_path)
    write_values(tmp_path / "sweep_ss_cold" / "spec" / "values.csv", sweep_rows("ss_cold", skip=(1.98, 85, "5m")))
    with pytest.raises(BudgetError, match="7 points of the sweep"):
        budget.budget(tmp_path)

    make_runs(tmp_path)
    write_values(tmp_path / "mismatch_ff_hot" / "spec" / "values.csv", mismatch_rows("ff_hot", count=29))
    with pytest.raises(BudgetError, match="29 samples"):
        budget.budget(tmp_path)

    make_runs(tmp_path)
    rows = [row for row in mismatch_rows("tt") if row[0] != "budget_vout"]
    write_values(tmp_path / "mismatch_tt" / "spec" / "values.csv", rows)
    with pytest.raises(BudgetError, match="0 values at the centre point"):
        budget.budget(tmp_path)

    make_runs(tmp_path)
    rows = sweep_rows("tt") + [("budget_vout", where("tt", 1.8, 27, "1m"), "1.2", "V")]
    write_values(tmp_path / "sweep_tt" / "spec" / "values.csv", rows)
    with pytest.raises(BudgetError, match="not a point of the sweep"):
        budget.budget(tmp_path)

    make_runs(tmp_path)
    (tmp_path / "sweep_ff_hot" / "spec" / "values.csv").unlink()
    with pytest.raises(BudgetError, match="no such file"):
        budget.budget(tmp_path)


# COMMAND LINE

def test_command_line_prints_the_table(tmp_path):
    make_runs(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| amplifier offset, 3 sigma | 15.26 | 15.26 | 15.26 |" in result.stdout
    assert "| load regulation, 5 mA against 50 uA | -2.00 | -2.00 | -2.00 |" in result.stdout
    assert "within the 36 mV allowed" in result.stdout


def test_command_line_fails_loudly(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""
