import subprocess
import sys

import pytest
from script_module import load_script

model_check, SCRIPT = load_script("model_check")
CheckError = model_check.CheckError


def write_log(path, ratio):
    path.write_text(f"undershoot_error_pct = 10.47\nmirror_ratio = {ratio}\nbp = 2.2\n")
    return path


@pytest.mark.parametrize("ratio", [11.0, 9.7, 12.3])
def test_a_ratio_near_the_design_passes(tmp_path, ratio):
    assert model_check.check_mirror(model_check.figures(write_log(tmp_path / "command.log", ratio))) == ratio


@pytest.mark.parametrize("ratio", [5.5, 9.5, 12.5, 22.0])
def test_a_ratio_off_the_design_fails_on_either_side(tmp_path, ratio):
    with pytest.raises(CheckError, match="mirror ratio"):
        model_check.check_mirror(model_check.figures(write_log(tmp_path / "command.log", ratio)))


def test_missing_garbled_or_incomplete_logs_fail(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        model_check.figures(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("mirror_ratio = four\n")
    with pytest.raises(CheckError, match="not a number"):
        model_check.figures(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("undershoot_error_pct = 10.47\n")
    with pytest.raises(CheckError, match="no mirror ratio"):
        model_check.check_mirror(model_check.figures(tmp_path / "command.log"))


def test_command_prints_the_ratio_or_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(write_log(tmp_path / "good.log", 11.0))],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "mirror_ratio = 11\n"
    done = subprocess.run([sys.executable, str(SCRIPT), str(write_log(tmp_path / "bad.log", 1.96))],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "mirror ratio is 1.96" in done.stderr
