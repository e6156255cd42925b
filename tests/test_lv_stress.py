import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from script_module import load_script

CASES = Path(__file__).resolve().parent / "cases" / "lv_stress"

lv_stress, SCRIPT = load_script("lv_stress")


def pair_names(worst):
    return tuple(lv_stress.TERMINALS[index] for index in worst.pair)


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_cli(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_known_answer():
    worst, devices, _ = lv_stress.measure(CASES / "known")
    assert worst.value == pytest.approx(1.27, abs=1e-9)
    assert worst.device.path == "xdut.xsense"
    assert pair_names(worst) == ("d", "b")
    assert worst.time == pytest.approx(1e-6)
    assert [device.path for device in devices] == [
        "xdut.xamp.xin1", "xdut.xamp.xin2", "xdut.xamp.xbias.xm1", "xdut.xsense"]


def test_known_answer_command_line():
    result = run_cli(CASES / "known")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "lv_max_v = 1.270000"
    assert "xdut.xsense" in lines[1] and "=" not in lines[1]


def test_nested_names_from_ngspice():
    worst, devices, per_device = lv_stress.measure(CASES / "ngspice")
    assert worst.value == pytest.approx(1.35, abs=2e-3)
    assert worst.device.path == "xdut.xa.xin.xm1"
    assert per_device["xdut.xb.xin.xm1"] == pytest.approx(0.6, abs=2e-3)
    assert devices[3].nodes == ["xdut.xb.xin.n2", "xdut.half", "xdut.xb.xin.n1", "xdut.half"]


# WORST PICK IN BOTH ORDERS

@pytest.mark.parametrize("raw, device, pair, time", [
    ("worst_first.raw", "xfirst", ("d", "g"), 0.0),
    ("worst_last.raw", "xlast", ("s", "b"), 2e-6),
])
def test_worst_device_pair_and_time(raw, device, pair, time):
    worst, _, per_device = lv_stress.measure(CASES / "order", raw)
    assert worst.value == pytest.approx(1.1, abs=1e-9)
    assert worst.device.path == device
    assert pair_names(worst) == pair
    assert worst.time == pytest.approx(time)
    assert sorted(per_device.values()) == pytest.approx([1.0, 1.1])


@pytest.mark.parametrize("raw, device", [
    ("worst_first.raw", "xfirst"),
    ("worst_last.raw", "xlast"),
])
def test_netlist_order_does_not_matter(tmp_path, raw, device):
    folder = copy_case("order", tmp_path)
    deck = folder / "run.sp"
    lines = deck.read_text().splitlines()
    deck.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    worst, _, _ = lv_stress.measure(folder, raw)
    assert worst.device.path == device
    assert worst.value == pytest.approx(1.1, abs=1e-9)


# INPUTS THAT MUST FAIL

def remove(file):
    return lambda folder: (folder / file).unlink()


def replace(file, old, new):
    return lambda folder: edit(folder / file, old, new)


def truncate(file, lines):
    def apply(folder):
        text = (folder / file).read_text().splitlines()
        (folder / file).write_text("\n".join(text[:-lines]) + "\n")
    return apply


BROKEN = {
    "deck missing": [remove("run.sp")],
    "cells missing": [remove("cells.spice")],
    "raw missing": [remove("stress.raw")],
    "raw truncated": [truncate("stress.raw", 3)],
    "raw value not a number": [replace("stress.raw", "\t7.100000000000000e-01", "\t7.1e-01x")],
    "raw value not finite": [replace("stress.raw", "\t7.100000000000000e-01", "\tnan")],
    "raw point misnumbered": [replace("stress.raw", " 3\t1.5", " 4\t1.5")],
    "raw binary": [replace("stress.raw", "Values:", "Binary:")],
    "raw lacks a node": [replace("stress.raw", "v(xdut.sense)", "v(xdut.sensor)")],
    "raw has no transient": [replace("stress.raw", "Plotname: Transient Analysis",
                                     "Plotname: AC Analysis")],
    "line cannot be parsed": [replace("cells.spice", "xtail tail", "%tail tail")],
    "instance without subcircuit": [replace("cells.spice", "xmirror x x VIN VIN sg13_hv_pmos",
                                            "xmirror")],
    "subcircuit undefined": [replace("run.sp", "GATE amp", "GATE amplifier")],
    "port count wrong": [replace("run.sp", "xdiv VOUT FB VSS divider", "xdiv VOUT FB divider")],
    "ends missing": [replace("cells.spice", ".ends divider", "")],
    "no lv device": [replace("cells.spice", "sg13_lv_", "sg13_hv_"),
                     replace("run.sp", "sg13_lv_", "sg13_hv_")],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_input_fails(tmp_path, name):
    folder = copy_case("known", tmp_path)
    for change in BROKEN[name]:
        change(folder)
    with pytest.raises(lv_stress.StressError):
        lv_stress.measure(folder)
    result = run_cli(folder)
    assert result.returncode != 0
    assert "lv_max_v" not in result.stdout
    assert result.stderr.strip()


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lv_stress.main([]) != 0
    assert "lv_max_v" not in capsys.readouterr().out
