import numpy as np
import pytest
from script_module import load_script

records, _ = load_script("records")
RecordError = records.RecordError


def synthetic_record(cycles=3, wake=1.0e-6, drawn_readout=5.5e-3, sleep=2e-9, step=5e-9):
    """VOUT, input current and load current of a regulator with a known answer in every cycle."""
    time = np.arange(0, cycles * records.PERIOD + step / 2, step)
    phase = np.mod(time, records.PERIOD)
    awake = (phase >= records.ENABLE_RISE) & (phase < 32e-6)
    rising = np.clip((phase - records.ENABLE_RISE) / wake, 0, 1)
    vout = np.where(awake, 1.2 * rising, 0.0)
    readout = (phase >= records.READOUT[0]) & (phase < records.READOUT[1])
    load = np.where(readout, 5e-3, np.where(awake, 50e-6, 0.0))
    vout = vout - np.where(readout, 0.1, 0.0)
    supply = -np.where(readout, drawn_readout, np.where(awake, 130e-6, sleep))
    return time, vout, supply, load


def test_charge_of_a_known_current():
    time = np.linspace(0, 1e-6, 101)
    assert records.charge(time, np.full(101, 2e-3), 0, 1e-6) == pytest.approx(2e-9, rel=1e-9)


def test_cycle_figures_of_a_known_record():
    time, vout, supply, load = synthetic_record()
    figures = records.cycle_figures(time, vout, supply, load, 1)
    readout = records.READOUT[1] - records.READOUT[0]
    awake = 27e-6 - readout
    assert figures["delivered"] == pytest.approx(5e-3 * readout + 50e-6 * awake, rel=1e-3)
    assert figures["drawn"] == pytest.approx(5.5e-3 * readout + 130e-6 * awake + 2e-9 * 73e-6, rel=1e-3)
    assert figures["wake"] == pytest.approx(0.98e-6, rel=0.01)
    assert figures["lowest"] == pytest.approx(1.1, abs=1e-6)
    assert figures["asleep"] == pytest.approx(2e-9, rel=1e-6)


def test_wake_time_tells_a_slow_wake_from_a_fast_one():
    for wake in (0.5e-6, 1.5e-6):
        time, vout, supply, load = synthetic_record(wake=wake)
        assert records.cycle_figures(time, vout, supply, load, 1)["wake"] == pytest.approx(0.98 * wake, rel=0.01)


def test_summary_skips_the_first_cycle_and_picks_the_worst_in_either_order():
    cycles = [{"drawn": 9e-9, "delivered": 1e-9, "wake": 3e-6, "lowest": 0.9, "asleep": 1e-9},
              {"drawn": 140e-9, "delivered": 105e-9, "wake": 1.0e-6, "lowest": 1.08, "asleep": 2e-9},
              {"drawn": 142e-9, "delivered": 105e-9, "wake": 1.2e-6, "lowest": 1.09, "asleep": 4e-9}]
    for order in (cycles, [cycles[0]] + cycles[:0:-1]):
        figures = records.summary(order)
        assert figures["charge_per_cycle_nc"] == pytest.approx(141.0)
        assert figures["average_current_ua"] == pytest.approx(1410.0)
        assert figures["wake_time_us"] == pytest.approx(1.2)
        assert figures["readout_trough_v"] == pytest.approx(1.08)
        assert figures["sleep_current_na"] == pytest.approx(3.0)
        assert figures["charge_spread_pct"] == pytest.approx(2 / 141 * 100)
        assert figures["delivered_per_cycle_nc"] == pytest.approx(105.0)
        assert figures["overhead_pct"] == pytest.approx((35 / 105 + 37 / 105) / 2 * 100)


def test_a_regulator_that_never_woke_fails():
    time, vout, supply, load = synthetic_record()
    with pytest.raises(RecordError, match="did not wake"):
        records.cycle_figures(time, vout * 0.2, supply, load, 1)


def test_a_record_that_gives_more_than_it_takes_fails():
    time, vout, supply, load = synthetic_record()
    with pytest.raises(RecordError, match="less than the load"):
        records.cycle_figures(time, vout, supply * 0.5, load, 1)


def test_summary_needs_two_cycles():
    with pytest.raises(RecordError, match="two cycles"):
        records.summary([{"drawn": 1.0, "delivered": 0.5, "wake": 1.0, "lowest": 1.1, "asleep": 0.0}])


def test_missing_short_or_garbled_records_fail(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        records.read_record(tmp_path, 2)
    time, vout, supply, load = synthetic_record(cycles=1, step=50e-9)
    lines = [" time v(vout) i(vsup) i(vload)"] + [f" {t:.8e} {v:.8e} {s:.8e} {l:.8e}"
                                                  for t, v, s, l in zip(time, vout, supply, load)]
    (tmp_path / "duty_cycle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="before 2 cycles"):
        records.read_record(tmp_path, 2)
    (tmp_path / "duty_cycle.txt").write_text("\n".join(lines[:50] + [" 1e-6 1.2 oops 0"] + lines[50:]) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        records.read_record(tmp_path, 1)


def test_datasheet_section_is_replaced_between_its_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{records.BEGIN}\nold\n{records.END}\n\n## After\n")
    records.write_datasheet(sheet, f"{records.BEGIN}\nnew\n{records.END}")
    assert sheet.read_text() == f"# Sheet\n\n{records.BEGIN}\nnew\n{records.END}\n\n## After\n"


@pytest.mark.parametrize("content", ["# Sheet\n", f"{records.END}\n{records.BEGIN}\n",
                                     f"{records.BEGIN}\n{records.END}\n{records.BEGIN}\n{records.END}\n"])
def test_datasheet_without_one_pair_of_markers_fails(tmp_path, content):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(content)
    with pytest.raises(RecordError, match="markers"):
        records.write_datasheet(sheet, "x")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(RecordError, match="not fitted"):
        records.fitted_run(tmp_path)
