import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from script_module import ROOT, load_script

CASES = Path(__file__).resolve().parent / "cases" / "measure"

plots, SCRIPT = load_script("datasheet_plots")


def recipe(target):
    """The command lines of one Makefile target."""
    lines = (ROOT / "Makefile").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(rf"{re.escape(target)}:(?!\s*export)", line))
    commands = []
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        commands.append(line.strip())
    return commands


# RUNS

def test_every_run_is_made_by_the_makefile():
    commands = recipe("datasheet-runs")
    simulations = [command for command in commands if command.startswith("signoff sim")]
    assert sorted(simulations) == sorted(plots.RUNS.values())


def test_every_run_has_its_own_folder():
    for name, command in plots.RUNS.items():
        assert command.endswith(f"--out build/datasheet/{name}")
        assert re.search(r" -j [12] ", command), "at most two simulations at once"
    assert len(set(plots.RUNS.values())) == len(plots.RUNS)


def test_every_plot_names_known_runs(tmp_path):
    # With no runs at all, each plot fails on its first folder rather than drawing nothing.
    for name, plot in plots.PLOTS.items():
        with pytest.raises(plots.PlotError, match="no such run"):
            plot(None, tmp_path)


# RUN CHECKS

def test_a_broken_run_fails(tmp_path):
    folder = tmp_path / "short" / "spec" / "short" / "tt"
    folder.mkdir(parents=True)
    assert plots.run_folder(tmp_path, "short", "short", "tt") == folder
    with pytest.raises(plots.PlotError, match="short.txt: no such file"):
        plots.checked("short", folder)


def test_figure_value_by_name_and_order():
    figures = [("vout_peak", 1.22), ("t_wake_us", 0.9), ("vout_peak", 1.25)]
    assert plots.figure_value(figures, "vout_peak") == 1.22
    assert plots.figure_value(figures, "vout_peak", 1) == 1.25
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.figure_value(figures, "vout_peak", 2)
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.figure_value(figures, "dropout_mv")


def test_loop_curve_of_a_stored_ngspice_run(tmp_path):
    # The stored Tian case crosses over at 319.5 kHz with 39.89 deg, as in test_measure.py.
    shutil.copy(CASES / "tian_loop.txt", tmp_path / "loop_vout_1m.txt")
    freq, gain_db, phase, margin, gain_margin = plots.loop_curve(tmp_path, "1m")
    assert margin == pytest.approx(39.89, abs=0.05)
    assert gain_margin is None
    assert gain_db[0] > 20 > gain_db[-1]
    assert -90 < phase[0] < 0
    with pytest.raises(plots.measure.MeasureError, match="loop_vout_5m.txt: no such file"):
        plots.loop_curve(tmp_path, "5m")


def test_loop_curve_gives_the_gain_margin(tmp_path):
    # Three equal poles at 1 MHz with a gain of 4 pass -180 deg at 1.73 MHz with |T| = 0.5,
    # read here at the loop deck's 20 points a decade.
    freq = np.logspace(3, 9, 121)
    loop = 4.0 / (1 + 1j * freq / 1e6) ** 3
    lines = [" frequency vinj vinj vret vret iprobe iprobe"]
    for point, value in zip(freq, loop):
        # An ideal INJ side takes no probe current, so T is -v(RET)/v(INJ).
        lines.append(f" {point:.10e} 1 0 {-value.real:.10e} {-value.imag:.10e} -1e-15 0")
    (tmp_path / "loop_vout_5m.txt").write_text("\n".join(lines) + "\n")
    gain_margin = plots.loop_curve(tmp_path, "5m")[4]
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.05)
