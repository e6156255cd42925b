from pathlib import Path

import pytest
from script_module import load_script

RUNS = Path(__file__).resolve().parent / "cases" / "crossings" / "runs"

crossings, _ = load_script("crossings")


def test_figures_from_meas_print_and_vector_lines():
    figures = crossings.read_figures(RUNS / "spec" / "bias" / "tt" / "run.log")
    assert figures == {"iamp": [1.000413e-06], "vsupply": [1.8], "ipeak": [1.939726e-06], "vin_at_90": [1.236742, 1.236742],
                       "ibamp_ua": [1.000413], "t_bias_enable_us": [7.717e-03], "v(xamp.n1)": [0.9058819]}


def test_system_bench_takes_its_post_figures_in_order():
    figures, errors = crossings.collect(RUNS, "startup", "tt")
    assert figures == {"t_bias_us": [0.0127641, 0.0]}
    assert errors == []


def test_failed_runs_keep_their_reasons():
    figures, errors = crossings.collect(RUNS, "startup", "ss_cold_low")
    assert figures == {}
    assert errors == ["error: startup: IBAMP ends at 3 nA, outside 0.4 to 2 uA, so the bias is not running"]
    assert crossings.collect(RUNS, "startup", "ff_hot_low") == ({}, ["no run folder"])
    figures, errors = crossings.collect(RUNS, "bias", "ss_cold_low")
    assert "ipeak" not in figures and figures["vsupply"] == [1.62]
    assert errors == ["Error: measure  ipeak  max(MAX) : out of interval"]


def test_table_marks_every_missing_figure():
    corners = ["tt", "ss_cold_low", "ff_hot_low"]
    results = {(bench, corner): crossings.collect(RUNS, bench, corner) for bench in ("bias", "startup") for corner in corners}
    markdown, failures = crossings.table(results, ["bias", "startup"], corners)
    lines = markdown.splitlines()
    assert lines[0] == "| Bench | Figure | tt | ss_cold_low | ff_hot_low |"
    assert "| bias | ipeak | 1.9397e-06 | failed | failed |" in lines
    assert "| bias | ibamp_ua | 1.0004 | 0.69123 | failed |" in lines
    assert "| startup | t_bias_us | 0.012764 / 0 | failed | failed |" in lines
    assert "| bias | vin_at_90 | 1.2367 / 1.2367 | failed | failed |" in lines
    assert len(lines) == 2 + 7 + 1
    assert failures == ["bias at ss_cold_low: Error: measure  ipeak  max(MAX) : out of interval",
                        "bias at ff_hot_low: no run folder",
                        "startup at ss_cold_low: error: startup: IBAMP ends at 3 nA, outside 0.4 to 2 uA, so the bias is not running",
                        "startup at ff_hot_low: no run folder"]


def test_unknown_corner_or_bench_is_refused(capsys):
    # Both names are refused before signoff is started.
    assert crossings.main(["--corner", "tt,nocorner", "--bench", "bias"]) == 2
    assert crossings.main(["--corner", "tt", "--bench", "nobench"]) == 2
    assert "unknown corner or bench" in capsys.readouterr().err


def test_block_decks_lose_only_their_temperature(tmp_path):
    crossings.copy_block_decks(tmp_path)
    original = (crossings.ROOT / "benches" / "blocks" / "bias.sp").read_text().splitlines()
    copy = (tmp_path / "bias.sp").read_text().splitlines()
    assert ".temp 27" in original
    assert copy == [line for line in original if line != ".temp 27"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bias.sp", "current_limit.sp", "enable.sp", "error_amp.sp", "soft_start.sp"]


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert crossings.main(["--corner", "tt", "--bench", "bias"]) == 1
    assert "signoff is not installed" in capsys.readouterr().err
