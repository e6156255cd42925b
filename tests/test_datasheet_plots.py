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


# CURRENT LIMIT

def write_wrdata(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(columns)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_limit(folder, stop=40e-6, limit=11.8e-3):
    # Woken at 1 us, the load asks 5 mA and ramps to 20 mA from 6 to 36 us as in benches/limit.sp.
    # Past the limit VOUT falls by 0.475 V a mA of unmet demand, down to 0.25 V.
    time = np.linspace(0, stop, round(stop / 0.1e-6) + 1)
    awake = time >= 1e-6
    asked = np.interp(time, [0, 6e-6, 36e-6, 40e-6], [5e-3, 5e-3, 20e-3, 20e-3])
    vout = np.where(awake, np.clip(1.2 - 475 * (asked - limit), 0.25, 1.2), 0)
    load_current = np.where(awake, np.minimum(asked, limit), 0)
    write_wrdata(folder / "limit.txt", {"time": time, "v(vout)": vout, "i(vload)": load_current, "i(vsup)": -1.1 * load_current})


def write_short(folder, short=11.87e-3, vout=0.0119):
    # EN rises at 0.2 us, and VOUT sits at 0.3 V until the window of the measurement opens at 3 us.
    time = np.linspace(0, 4e-6, 201)
    enabled = time >= 0.2e-6
    write_wrdata(folder / "short.txt", {
        "time": time,
        "v(ensrc)": np.where(enabled, 1.0, 0.3),
        "v(vout)": np.where(time >= 3e-6, vout, np.where(enabled, 0.3, 0)),
        "i(vsup)": np.where(enabled, -1.1 * short, 0),
        "i(vshort)": np.where(enabled, short, 0),
    })


def test_limit_curve_holds_the_ramp_alone(tmp_path):
    write_limit(tmp_path)
    current, vout = plots.limit_curve(tmp_path)
    assert len(current) == len(vout) == 301      # 6 to 36 us at 0.1 us
    assert current[0] == pytest.approx(5.0, abs=1e-6)
    assert current[-1] == pytest.approx(11.8, abs=1e-6)
    assert vout[0] == pytest.approx(1.2, abs=1e-9)
    assert vout[-1] == pytest.approx(0.25, abs=1e-9)
    assert np.all(np.diff(current) >= 0)


def test_limit_curve_of_a_short_or_garbled_run_fails(tmp_path):
    write_limit(tmp_path, stop=30e-6)
    with pytest.raises(plots.PlotError, match="not over the whole ramp"):
        plots.limit_curve(tmp_path)
    (tmp_path / "limit.txt").write_text((tmp_path / "limit.txt").read_text().replace("i(vload)", "i(vsink)"))
    with pytest.raises(plots.measure.MeasureError, match="no column i"):
        plots.limit_curve(tmp_path)


def test_limit_run_passes_its_own_measurement(tmp_path):
    # The knee sits at the limit, since VOUT falls 5 % with 0.13 mA of unmet demand.
    write_limit(tmp_path)
    figures = dict(plots.checked("limit", tmp_path))
    assert figures["knee_ma"] == pytest.approx(11.8, abs=0.01)
    assert figures["limited_ma"] == pytest.approx(11.8, abs=1e-6)
    assert figures["vout_limited"] == pytest.approx(0.25, abs=1e-6)


def test_short_point_averages_vout_over_the_window(tmp_path):
    write_short(tmp_path)
    short_ma, vout = plots.short_point(tmp_path)
    assert short_ma == pytest.approx(11.87, abs=1e-6)
    assert vout == pytest.approx(0.0119, abs=1e-9)
    (tmp_path / "short.txt").unlink()
    with pytest.raises(plots.PlotError, match="short.txt: no such file"):
        plots.short_point(tmp_path)


def test_limit_plot_needs_the_short_runs(tmp_path):
    for corner in plots.CORNERS:
        write_limit(tmp_path / "limit" / "spec" / "limit" / corner)
    with pytest.raises(plots.PlotError, match="short/spec/short/tt: no such run"):
        plots.plot_limit(None, tmp_path)


# COMMAND LINE

def test_unknown_plot_is_refused(capsys):
    assert plots.main(["build/datasheet"]) == 2
    assert plots.main(["build/datasheet", "doc/datasheet", "limit", "curve"]) == 2
    assert "usage" in capsys.readouterr().err
