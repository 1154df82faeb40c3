import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import transfer_sweep as sweep  # noqa: E402


def log(folder, bench, name, **values):
    path = folder / "spec" / bench / name / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key:<20}=  {value:.5e}\n" for key, value in values.items()))
    return path


def die_runs(tmp_path, corner, slope, offset, dcds):
    """Path runs with the given DCDs and transfer runs where OUT = offset + slope * DCD."""
    for number, dcd in enumerate(dcds, 30001):
        log(tmp_path / "dcd", "path", f"{corner}_sample_{number}", dcd_ps=dcd)
        log(tmp_path / "points", "transfer", f"{corner}_high_800p_sample_{number}",
            in_ps=800, out_ps=offset + slope * dcd)


DCDS = [-12.0, -7.5, -3.0, 0.0, 2.5, 6.0, 9.0, 14.0]


# KNOWN ANSWERS

def test_fit_and_bounds(tmp_path):
    die_runs(tmp_path, "tt", 1.0, 780.0, DCDS)
    result = sweep.spread(tmp_path / "points", tmp_path / "dcd")
    offset, slope, rms, lowest, highest = result[("tt", 800.0)]
    assert abs(offset - 780) < 1e-6 and abs(slope - 1) < 1e-9 and rms < 1e-6
    assert abs(lowest - 740) < 1e-6 and abs(highest - 820) < 1e-6


def test_steep_curve_doubles_the_spread(tmp_path):
    die_runs(tmp_path, "ss_hot", 2.0, 700.0, DCDS)
    _, slope, _, lowest, highest = sweep.spread(tmp_path / "points", tmp_path / "dcd")[("ss_hot", 800.0)]
    assert abs(slope - 2) < 1e-9 and abs(highest - lowest - 160) < 1e-6


def test_falling_slope_keeps_bounds_ordered(tmp_path):
    die_runs(tmp_path, "fs_hot", -1.5, 800.0, DCDS)
    _, _, _, lowest, highest = sweep.spread(tmp_path / "points", tmp_path / "dcd")[("fs_hot", 800.0)]
    assert abs(lowest - 740) < 1e-6 and abs(highest - 860) < 1e-6


def test_window_counts_code_error():
    assert sweep.window(740, 820) == (22, 28)
    assert sweep.window(960, 1040) == (29, 35)


def test_report_takes_the_widest_corner_in_both_orders(tmp_path):
    for first, second in (("tt", "ss_hot"), ("ss_hot", "tt")):
        folder = tmp_path / first
        die_runs(folder, first, 1.0, 780.0, DCDS)
        die_runs(folder, second, 1.0, 700.0, DCDS)
        for corner in (first, second):
            for high in (600, 800, 1000):
                log(folder / "nominal", "transfer", f"{corner}_high_{high}p", in_ps=high, out_ps=high - 20)
        text = sweep.report(folder / "nominal", folder / "points", folder / "dcd")
        assert "| 800 | 20 to 28 |" in text, text
        assert "| 1000 | 29 to 35 |" in text, text


def test_curve_sorted_by_input(tmp_path):
    for high in (1000, 600, 800):
        log(tmp_path, "transfer", f"sf_cold_high_{high}p", in_ps=high, out_ps=high - 30)
    assert [din for _, din, _ in sweep.curve(tmp_path)["sf_cold"]] == [600, 800, 1000]
    assert [high for high, _, _ in sweep.curve(tmp_path)["sf_cold"]] == [600.0, 800.0, 1000.0]


# BAD INPUTS

def test_missing_folder_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.curve(tmp_path / "none")


def test_garbled_value_fails(tmp_path):
    path = log(tmp_path, "transfer", "tt_high_800p", in_ps=800, out_ps=700)
    path.write_text(path.read_text().replace("7.00000e+02", "seven"))
    with pytest.raises(sweep.SweepError, match="seven"):
        sweep.curve(tmp_path)


def test_missing_figure_fails(tmp_path):
    path = log(tmp_path, "transfer", "tt_high_800p", in_ps=800)
    with pytest.raises(sweep.SweepError, match="out_ps"):
        sweep.curve(tmp_path)


def test_unknown_corner_fails(tmp_path):
    log(tmp_path, "transfer", "nokit_high_800p", in_ps=800, out_ps=700)
    with pytest.raises(sweep.SweepError):
        sweep.curve(tmp_path)


def test_nominal_path_run_is_left_out(tmp_path):
    die_runs(tmp_path, "tt", 1.0, 780.0, DCDS)
    log(tmp_path / "dcd", "path", "tt", dcd_ps=500.0)
    assert abs(sweep.spread(tmp_path / "points", tmp_path / "dcd")[("tt", 800.0)][1] - 1) < 1e-9


def test_path_runs_at_other_supplies_are_left_out(tmp_path):
    die_runs(tmp_path, "ss_hot", 2.0, 700.0, DCDS)
    log(tmp_path / "dcd", "path", "ss_hot_temp_-20_vddh_2.75_sample_30001", dcd_ps=500.0)
    log(tmp_path / "dcd", "path", "ss_hot_temp_85_vddh_2.75_sample_30002", dcd_ps=-500.0)
    assert abs(sweep.spread(tmp_path / "points", tmp_path / "dcd")[("ss_hot", 800.0)][1] - 2) < 1e-9


def test_transfer_run_at_other_supply_fails(tmp_path):
    log(tmp_path, "transfer", "tt_vddh_2.75_high_800p", in_ps=800, out_ps=700)
    with pytest.raises(sweep.SweepError, match="VDDH"):
        sweep.curve(tmp_path)


def test_garbled_supply_fails(tmp_path):
    die_runs(tmp_path, "tt", 1.0, 780.0, DCDS)
    log(tmp_path / "dcd", "path", "tt_temp_hot_sample_30001", dcd_ps=0.0)
    with pytest.raises(sweep.SweepError, match="not a corner"):
        sweep.spread(tmp_path / "points", tmp_path / "dcd")


def test_sample_without_dcd_run_fails(tmp_path):
    die_runs(tmp_path, "tt", 1.0, 780.0, DCDS)
    (tmp_path / "dcd" / "spec" / "path" / "tt_sample_30001" / "run.log").unlink()
    with pytest.raises(sweep.SweepError, match="30001"):
        sweep.spread(tmp_path / "points", tmp_path / "dcd")


def test_command_fails_on_bad_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "transfer_sweep.py"), str(tmp_path / "a"),
                             str(tmp_path / "b"), str(tmp_path / "c")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not result.stdout
