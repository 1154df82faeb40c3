import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


ROWS = [{"name": "dcd", "min": -40, "max": 40, "unit": "ps", "statistic": "3sigma"},
        {"name": "power", "max": 3, "unit": "mW"}]


def test_one_value_per_corner(tmp_path):
    values = results_table.read_values(write(tmp_path / "v.csv", ["power,tt,2.354,mW,schematic"]))
    text = results_table.table(ROWS, values)
    assert "| power | <= 3 mW | 2.354 |" in text


def test_three_sigma_bounds_in_both_orders(tmp_path):
    for order in (["-31.5", "5.9"], ["5.9", "-31.5"]):
        lines = [f'dcd,"ss_hot, 3sigma of 16 samples",{v},ps,schematic' for v in order]
        values = results_table.read_values(write(tmp_path / "v.csv", lines))
        row = results_table.table(ROWS, values).splitlines()[2]
        assert row.split(" | ")[4] == "-31.5 to 5.9 (3 sigma)"


def test_samples_spread_in_both_orders(tmp_path):
    rows = [{"name": "hold", "max": 0.1, "unit": "V"}]
    for order in (["0.004", "0.009", "0.006"], ["0.009", "0.006", "0.004"]):
        lines = [f"hold,sf_cold ramp=1u sample {n},{v},V,schematic" for n, v in enumerate(order, 1)]
        text = results_table.table(rows, results_table.read_values(write(tmp_path / "v.csv", lines)))
        assert "| hold (ramp=1u) | <= 0.1 V |  | 0.004 to 0.009 (3 samples) |" in text


def test_at_values_get_their_own_line(tmp_path):
    rows = [{"name": "code_error", "min": -2, "max": 2, "unit": "LSB"}]
    lines = ["code_error,tt duty=0.5,0.1,LSB,schematic", "code_error,tt duty=0.4,-0.5,LSB,schematic"]
    text = results_table.table(rows, results_table.read_values(write(tmp_path / "v.csv", lines)))
    assert "| code_error (duty=0.4) | >= -2 and <= 2 LSB | -0.5 |" in text
    assert "| code_error (duty=0.5) | >= -2 and <= 2 LSB | 0.1 |" in text


@pytest.mark.parametrize("line", ["power,nokit,1,mW,schematic", "power,tt,abc,mW,schematic",
                                  "power,tt sample x,1,mW,schematic", 'power,"tt, odd",1,mW,schematic'])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path / "v.csv", [line]))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(tmp_path / "none.csv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and not result.stdout


def test_one_bound_alone_fails(tmp_path):
    values = results_table.read_values(write(tmp_path / "v.csv", ['dcd,"tt, 3sigma of 16 samples",5,ps,schematic']))
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS, values)
