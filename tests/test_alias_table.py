import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import alias_table  # noqa: E402


def test_codes_stand_beside_the_model_highest_duty_first():
    lines = alias_table.rows(alias_table.transistor_runs(CASES / "alias_runs"), CASES / "alias_model.log")
    assert lines == [(0.5, 997.5, 32, 32), (0.4, 797.6, 32, 0)]
    assert "| 0.4 | 797.6 | 32 | 0 |" in alias_table.table(lines)


def test_invalid_code_fails():
    with pytest.raises(alias_table.TableError, match="not valid"):
        alias_table.transistor_runs(CASES / "alias_invalid")


def test_no_runs_fail(tmp_path):
    with pytest.raises(alias_table.TableError, match="no run"):
        alias_table.transistor_runs(tmp_path)


def test_model_without_a_duty_fails():
    runs = alias_table.transistor_runs(CASES / "alias_runs")
    with pytest.raises(alias_table.TableError, match="code_t3ns_d40"):
        alias_table.rows(runs, CASES / "alias_model_short.log")


def test_script_exits_non_zero_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "alias_table.py"), str(CASES / "alias_runs"),
                             str(tmp_path / "command.log")], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""
