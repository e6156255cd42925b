#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "records" / "duty_cycle.sp"
DATASHEET = ROOT / "doc" / "datasheet.md"
FIT_RUN = Path("build/records/fit")
RECORD_RUN = Path("build/records/duty_cycle")
FIT_COMMAND = ["signoff", "sim", "signoff/ldo.toml", "model", "--corner", "tt", "--out", str(FIT_RUN)]
COMMAND = "make model-records"
BEGIN = "<!-- duty-cycle record begin: written by scripts/records.py -->"
END = "<!-- duty-cycle record end -->"

PERIOD = 100e-6
CYCLES = 10
ENABLE_RISE = 5e-6          # within each cycle, see benches/records/duty_cycle.sp
READOUT = (8e-6, 29e-6)     # 5 mA from the start of the rising edge to the start of the falling one
SLEEP = (60e-6, 100e-6)     # long after EN falls at 32 us and VOUT has drained
WAKE_BAND = 0.02
WAKE_FINAL = 0.5e-6         # VOUT averaged over this time before the readout is the woken level


class RecordError(Exception):
    pass


# MEASUREMENTS

def charge(time, current, start, stop):
    """Charge carried by a current over a window, in coulombs."""
    return measure.windowed_average(time, current, start, stop) * (stop - start)


def wake_time(time, vout, edge, final_stop):
    """Time from the EN edge until VOUT stays within WAKE_BAND of its level just before final_stop."""
    final = measure.windowed_average(time, vout, final_stop - WAKE_FINAL, final_stop)
    if not measure.REGULATING[0] <= final <= measure.REGULATING[1]:
        raise RecordError(f"VOUT is {final:.3g} V before the readout, so the regulator did not wake")
    times, values = measure._window(time, vout, edge, final_stop)
    outside = np.nonzero(np.abs(values - final) > WAKE_BAND * final)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise RecordError("VOUT is still outside the band at the readout")
    return float(times[last + 1] - edge)


def cycle_figures(time, vout, supply, load, cycle):
    """Charge drawn from VIN and delivered to the load in one cycle, the wake time and the readout trough."""
    start = cycle * PERIOD
    try:
        drawn = -charge(time, supply, start, start + PERIOD)
        delivered = charge(time, load, start, start + PERIOD)
        woken = wake_time(time, vout, start + ENABLE_RISE, start + READOUT[0])
        lowest = measure.trough(time, vout, start + READOUT[0], start + READOUT[1] + 1e-6)
        asleep = -measure.windowed_average(time, supply, start + SLEEP[0], start + SLEEP[1])
    except measure.MeasureError as error:
        raise RecordError(f"cycle {cycle + 1}: {error}") from None
    if drawn <= delivered:
        raise RecordError(f"cycle {cycle + 1}: VIN delivers {drawn:.3g} C, less than the load's {delivered:.3g} C")
    return {"drawn": drawn, "delivered": delivered, "wake": woken, "lowest": lowest, "asleep": asleep}


def summary(cycles):
    """Figures of the record: the cycles after the first, which starts from a cold output."""
    if len(cycles) < 2:
        raise RecordError("a record needs at least two cycles")
    later = cycles[1:]
    drawn = np.array([cycle["drawn"] for cycle in later])
    return {
        "charge_per_cycle_nc": float(np.mean(drawn)) * 1e9,
        "charge_spread_pct": float((drawn.max() - drawn.min()) / np.mean(drawn)) * 100,
        "delivered_per_cycle_nc": float(np.mean([cycle["delivered"] for cycle in later])) * 1e9,
        "average_current_ua": float(np.mean(drawn)) / PERIOD * 1e6,
        "overhead_pct": float(np.mean([(cycle["drawn"] - cycle["delivered"]) / cycle["delivered"]
                                       for cycle in later])) * 100,
        "wake_time_us": max(cycle["wake"] for cycle in later) * 1e6,
        "readout_trough_v": min(cycle["lowest"] for cycle in later),
        "sleep_current_na": float(np.mean([cycle["asleep"] for cycle in later])) * 1e9,
    }


def read_record(folder, cycles):
    try:
        time, vout, supply, load = measure.load(folder, "duty_cycle.txt", ["time", "v(vout)", "i(vsup)", "i(vload)"])
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    if time[-1] < cycles * PERIOD * (1 - 1e-6):
        raise RecordError(f"the record ends at {time[-1] * 1e6:.4g} us, before {cycles} cycles")
    return [cycle_figures(time, vout, supply, load, cycle) for cycle in range(cycles)]


# RUNS

def run_deck(folder, transistors, header, netlist, card, cycles):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = model_bench.regulator_deck(DECK.read_text(), transistors, header, netlist, card, DECK.name)
        if cycles != CYCLES:
            text = model_bench.replace_once(text, "tran 5n 1m", f"tran 5n {cycles * PERIOD:g}", DECK.name)
            text = model_bench.replace_once(text, "ge 0.999m", f"ge {cycles * PERIOD * 0.999:g}", DECK.name)
        model_bench.simulate(folder, "duty_cycle", text)
    except model_bench.ModelError as error:
        raise RecordError(str(error)) from None
    return read_record(folder, cycles)


def fitted_run(fit_folder):
    """Header, netlist, model card and ngspice start-up folder of the fit run."""
    run = fit_folder / "spec" / "model" / "tt"
    files = [run / name for name in ("header.spice", "cells.spice", "model_card.sp")] + [fit_folder / "spice"]
    for path in files[:3] + [files[3] / ".spiceinit"]:
        if not path.is_file():
            raise RecordError(f"{path}: no such file, so the model was not fitted")
    return files


def table(model, transistors):
    rows = [("Charge drawn from VIN per cycle", "nC", "charge_per_cycle_nc", 2),
            ("Charge delivered to the load per cycle", "nC", "delivered_per_cycle_nc", 2),
            ("Average input current", "uA", "average_current_ua", 1),
            ("Charge beyond the load's", "%", "overhead_pct", 1),
            ("Wake time, EN to 2 % of VOUT", "us", "wake_time_us", 2),
            ("Lowest VOUT in the readout", "V", "readout_trough_v", 3),
            ("Input current asleep", "nA", "sleep_current_na", 2)]
    lines = ["| Figure | Unit | Model, cycles 2 to 10 | Transistors, cycle 2 |", "|---|---|---|---|"]
    for label, unit, key, digits in rows:
        lines.append(f"| {label} | {unit} | {model[key]:.{digits}f} | {transistors[key]:.{digits}f} |")
    return "\n".join(lines)


def section(model, transistors):
    return f"""{BEGIN}
The record was made by `{COMMAND}`, which fits the model at tt (`{' '.join(FIT_COMMAND)}`, extracted error amplifier) and runs `benches/records/duty_cycle.sp` on it for ten cycles of 100 us. Each cycle wakes the regulator at 5 us, draws 5 mA from 8 to 29 us with 1 us edges, and puts it to sleep at 32 us. The same deck ran two cycles on the transistors for comparison. The charge spread between model cycles was {model['charge_spread_pct']:.2f} %.

{table(model, transistors)}
{END}"""


def write_datasheet(path, text):
    content = path.read_text() if path.is_file() else ""
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise RecordError(f"{path.name}: needs exactly one pair of duty-cycle record markers")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + text + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty-cycle record on the fitted model")
    parser.add_argument("--skip-fit", action="store_true", help="reuse the fit in build/records/fit")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.skip_fit:
            done = subprocess.run(FIT_COMMAND, cwd=ROOT, capture_output=True, text=True)
            print(done.stdout.strip())
            if done.returncode != 0:
                raise RecordError(f"the model fit failed: {done.stderr.strip()}")
        header, netlist, card, startup = fitted_run(ROOT / FIT_RUN)
        os.environ["SPICE_USERINIT_DIR"] = str(startup)
        model = summary(run_deck(ROOT / RECORD_RUN / "model", False, header, netlist, card, CYCLES))
        transistors = summary(run_deck(ROOT / RECORD_RUN / "transistors", True, header, netlist, card, 2))
        for name, value in model.items():
            if not math.isfinite(value) or not math.isfinite(transistors[name]):
                raise RecordError(f"{name} is not a number")
        write_datasheet(DATASHEET, section(model, transistors))
    except RecordError as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    for name in model:
        print(f"{name} = {model[name]:.6g} (model), {transistors[name]:.6g} (transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
