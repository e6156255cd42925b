import math
import subprocess
import sys

import klayout.db as db
import pytest
from script_module import load_script

kit_rules, SCRIPT = load_script("kit_rules")

# Layer numbers of the kit's layer map, kept apart from the script's own
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def new_layout(top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top)


def draw(layout, cell, layer, *boxes):
    index = layout.layer(*layer)
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))


def draw_tie(layout, cell, box):
    draw(layout, cell, ACTIV, box)
    draw(layout, cell, PSD, box)


def result(results, name):
    found = [item for item in results if item.name == name]
    assert len(found) == 1
    return found[0]


def wide_counts(layout, cell):
    return {item.name: len(item.violations) for item in kit_rules.wide_lines(layout, cell)}


def lines(metal, left_width, right_width, gap, left_run=5.0, right_run=5.0):
    """Two vertical lines side by side, bottoms aligned."""
    layout, cell = new_layout()
    draw(layout, cell, METALS[metal], (0, 0, left_width, left_run),
         (left_width + gap, 0, left_width + gap + right_width, right_run))
    return layout, cell


def farthest(summary):
    words = summary.split()
    return float(words[words.index("point") + 1])


def clean_layout():
    layout, cell = new_layout()
    draw_tie(layout, cell, (0, 0, 1, 1))
    draw(layout, cell, ACTIV, (3, 0, 4, 1))
    draw(layout, cell, METALS["Metal2"], (0, 5, 0.4, 10), (0.65, 5, 0.85, 10))
    return layout, cell


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# LU.B

@pytest.mark.parametrize("reach, violations", [(20.1, 1), (19.9, 0)])
def test_latchup_far_edge(reach, violations):
    layout, cell = new_layout()
    draw_tie(layout, cell, (0, 0, 1, 1))
    draw(layout, cell, ACTIV, (10, 0, 1 + reach, 1))
    latchup = kit_rules.latchup(layout, cell)
    assert len(latchup.violations) == violations
    assert farthest(latchup.summary) == pytest.approx(reach, abs=0.002)


@pytest.mark.parametrize("reach, violations", [(20.1, 1), (19.9, 0)])
def test_latchup_diagonal_is_euclidean(reach, violations):
    layout, cell = new_layout()
    draw_tie(layout, cell, (0, 0, 1, 1))
    corner = 1 + round(reach / math.sqrt(2), 3)
    draw(layout, cell, ACTIV, (11, 11, corner, corner))
    latchup = kit_rules.latchup(layout, cell)
    assert len(latchup.violations) == violations
    assert farthest(latchup.summary) == pytest.approx(reach, abs=0.002)


@pytest.mark.parametrize("size, reach, violations", [(60, 29.0, 1), (40, 19.0, 0)])
def test_latchup_inside_tie_ring(size, reach, violations):
    layout, cell = new_layout()
    outer = db.Region(db.DBox(0, 0, size, size).to_itype(layout.dbu))
    ring = outer - db.Region(db.DBox(1, 1, size - 1, size - 1).to_itype(layout.dbu))
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(ring)
    middle = size / 2
    draw(layout, cell, ACTIV, (middle - 1, middle - 1, middle + 1, middle + 1))
    latchup = kit_rules.latchup(layout, cell)
    assert len(latchup.violations) == violations
    assert farthest(latchup.summary) == pytest.approx(reach, abs=0.002)


def test_latchup_ignores_n_plus_in_nwell_and_p_plus_in_nwell_is_no_tie():
    layout, cell = new_layout()
    draw(layout, cell, NWELL, (-1, -1, 2, 2), (40, -1, 80, 2))
    draw_tie(layout, cell, (0, 0, 1, 1))
    draw(layout, cell, ACTIV, (60, 0, 61, 1), (70, 0, 71, 1))
    draw(layout, cell, ACTIV, (5, 0, 6, 1))
    latchup = kit_rules.latchup(layout, cell)
    assert latchup.violations[0].startswith("(5.000, 0.000) to (6.000, 1.000)")
    assert len(latchup.violations) == 1
    assert "substrate ties 0" in latchup.summary


@pytest.mark.parametrize("block", [(46, 21), (7, 21)])
def test_latchup_skips_activ_under_pwell_block_or_nsd_block(block):
    layout, cell = new_layout()
    draw_tie(layout, cell, (0, 0, 1, 1))
    draw(layout, cell, ACTIV, (3, 0, 4, 1), (30, 0, 31, 1))
    draw(layout, cell, block, (29, -1, 32, 2))
    latchup = kit_rules.latchup(layout, cell)
    assert latchup.violations == []
    assert "N+ areas 1," in latchup.summary


def test_latchup_counts_every_instance_of_a_subcell():
    layout, top = new_layout()
    device = layout.create_cell("device")
    draw(layout, device, ACTIV, (0, 0, 1, 1))
    draw_tie(layout, top, (0, 0, 1, 1))
    for x in (30000, 50000):
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(x, 0))))
    assert len(kit_rules.latchup(layout, top).violations) == 2


def test_latchup_needs_n_plus():
    layout, cell = new_layout()
    draw_tie(layout, cell, (0, 0, 1, 1))
    with pytest.raises(kit_rules.LayoutError, match="N\\+"):
        kit_rules.latchup(layout, cell)


# WIDE-LINE SPACING

@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal_n_space_beside_wide_line(metal, gap, violations):
    number = metal[-1]
    counts = wide_counts(*lines(metal, 0.4, 0.2, gap))
    assert counts.pop(f"M{number}.e") == violations
    assert set(counts.values()) == {0}


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_wide_line(gap, violations):
    counts = wide_counts(*lines("Metal1", 0.31, 0.16, gap))
    assert counts.pop("M1.e") == violations
    assert set(counts.values()) == {0}


@pytest.mark.parametrize("metal, width, rule, violations",
                         [("Metal2", 0.40, "M2.e", 1), ("Metal2", 0.38, "M2.e", 0),
                          ("Metal1", 0.31, "M1.e", 1), ("Metal1", 0.29, "M1.e", 0)])
def test_width_bound(metal, width, rule, violations):
    counts = wide_counts(*lines(metal, width, width, 0.21))
    assert counts[rule] == violations


@pytest.mark.parametrize("run, violations", [(1.1, 1), (0.9, 0)])
def test_run_bound(run, violations):
    counts = wide_counts(*lines("Metal2", 0.4, 0.2, 0.23, right_run=run))
    assert counts["M2.e"] == violations


@pytest.mark.parametrize("left, right", [(0.4, 0.2), (0.2, 0.4)])
def test_wide_line_on_either_side(left, right):
    layout, cell = lines("Metal2", left, right, 0.23, left_run=5.0, right_run=2.0)
    item = result(kit_rules.wide_lines(layout, cell), "M2.e")
    assert len(item.violations) == 1
    assert "space 0.230 um" in item.violations[0]
    assert item.violations[0].startswith(f"({left:.3f}, 0.000) to ({left + 0.23:.3f}, 2.000)")


def test_two_wide_lines_count_once():
    counts = wide_counts(*lines("Metal2", 0.5, 0.5, 0.23))
    assert counts["M2.e"] == 1


def test_notch_of_one_wide_shape():
    layout, cell = new_layout()
    draw(layout, cell, METALS["Metal2"], (0, 0, 0.4, 5), (0.63, 0, 0.83, 5), (0, 5, 0.83, 5.3))
    assert wide_counts(layout, cell)["M2.e"] == 1


def test_stub_on_wide_side_leaves_one_violation():
    layout, cell = new_layout()
    draw(layout, cell, METALS["Metal2"], (0, 0, 5, 0.4), (2, 0.4, 2.2, 0.5), (0, 0.63, 5, 0.83))
    item = result(kit_rules.wide_lines(layout, cell), "M2.e")
    assert len(item.violations) == 1
    assert "space 0.230 um" in item.violations[0]


def test_narrow_branch_of_wide_line_is_no_space():
    layout, cell = new_layout()
    draw(layout, cell, METALS["Metal2"], (0, 0, 0.4, 5), (0.1, 5, 0.3, 8), (0.4, 2, 3, 2.2))
    assert set(wide_counts(layout, cell).values()) == {0}


@pytest.mark.parametrize("width, run, gap, violations", [(10.1, 10.1, 0.55, 1), (10.1, 10.1, 0.65, 0),
                                                         (9.9, 12.0, 0.55, 0), (10.1, 9.9, 0.55, 0)])
@pytest.mark.parametrize("metal, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
def test_wide_and_long(metal, rule, width, run, gap, violations):
    layout, cell = lines(metal, width, 1.0, gap, left_run=20.0, right_run=run)
    counts = wide_counts(layout, cell)
    assert counts.pop(rule) == violations
    assert set(counts.values()) == {0}


@pytest.mark.parametrize("width, run, gap, violations",
                         [(5.1, 51, 4.9, 1), (5.1, 51, 5.1, 0), (4.9, 51, 4.9, 0), (5.1, 49, 4.9, 0)])
def test_topmetal2(width, run, gap, violations):
    layout, cell = lines("TopMetal2", width, 2.0, gap, left_run=60.0, right_run=run)
    counts = wide_counts(layout, cell)
    assert counts.pop("TM2.bR") == violations
    assert set(counts.values()) == {0}


def test_topmetal2_under_ind_is_not_wide():
    layout, cell = lines("TopMetal2", 5.1, 2.0, 4.9, left_run=60.0, right_run=51)
    draw(layout, cell, IND, (-1, -1, 6, 61))
    assert wide_counts(layout, cell)["TM2.bR"] == 0


def test_wide_lines_need_metal():
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, (0, 0, 1, 1))
    with pytest.raises(kit_rules.LayoutError, match="Metal1"):
        kit_rules.wide_lines(layout, cell)


# COMMAND LINE

def test_cli_clean(tmp_path):
    layout, _ = clean_layout()
    layout.write(str(tmp_path / "clean.gds"))
    run = run_cli(str(tmp_path / "clean.gds"), "--top", "case")
    assert run.returncode == 0, run.stderr
    names = [line.split()[0] for line in run.stdout.splitlines() if " violations = 0 " in line]
    assert names == ["LU.b"] + [rule.name for rule in kit_rules.WIDE_RULES]
    assert run.stdout.splitlines()[-1] == "kit rules PASS"


def test_cli_violation(tmp_path):
    layout, cell = clean_layout()
    draw(layout, cell, ACTIV, (30, 0, 31, 1))
    draw(layout, cell, METALS["Metal4"], (0, 20, 0.4, 25), (0.63, 20, 0.83, 25))
    layout.write(str(tmp_path / "bad.gds"))
    run = run_cli(str(tmp_path / "bad.gds"))
    assert run.returncode == 1
    output = run.stdout.splitlines()
    assert output[0].startswith("LU.b violations = 1 ")
    assert output[1].startswith("  at (30.000, 0.000) to (31.000, 1.000) um")
    assert any(line.startswith("M4.e violations = 1 ") for line in output)
    assert "  at (0.400, 20.000) to (0.630, 25.000) um: space 0.230 um" in run.stdout
    assert output[-1] == "kit rules FAIL"


def test_cli_missing_file(tmp_path):
    run = run_cli(str(tmp_path / "none.gds"))
    assert run.returncode == 2
    assert "no such file" in run.stderr
    assert "violations" not in run.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58"])
def test_cli_unreadable_file(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    run = run_cli(str(path))
    assert run.returncode != 0
    assert "violations" not in run.stdout


def test_cli_missing_top_cell(tmp_path):
    layout, _ = clean_layout()
    layout.write(str(tmp_path / "clean.gds"))
    run = run_cli(str(tmp_path / "clean.gds"), "--top", "error_amp")
    assert run.returncode == 2
    assert "no cell named error_amp" in run.stderr


def test_cli_two_top_cells_need_a_name(tmp_path):
    layout, _ = clean_layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    assert run_cli(str(tmp_path / "two.gds")).returncode == 2
    assert run_cli(str(tmp_path / "two.gds"), "--top", "case").returncode == 0


@pytest.mark.parametrize("layers", [(), ("metal",), ("activ",)])
def test_cli_layout_without_needed_layers(tmp_path, layers):
    layout, cell = new_layout()
    if "metal" in layers:
        draw(layout, cell, METALS["Metal2"], (0, 5, 0.4, 10))
    if "activ" in layers:
        draw_tie(layout, cell, (0, 0, 1, 1))
        draw(layout, cell, ACTIV, (3, 0, 4, 1))
    draw(layout, cell, (189, 4), (0, 0, 10, 10))
    layout.write(str(tmp_path / "sparse.gds"))
    run = run_cli(str(tmp_path / "sparse.gds"))
    assert run.returncode == 2
    assert "cannot be measured" in run.stderr
