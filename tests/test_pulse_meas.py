import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD, VDDH = 1.2, 2.5


def measures(deck):
    """The .meas lines of a bench deck, and the window of its .tran."""
    text = (ROOT / "bench" / deck).read_text()
    lines = [line for line in text.splitlines() if line.startswith(".meas")]
    params = [line for line in text.splitlines() if line.startswith(".param")]
    assert lines, f"{deck} has no .meas line"
    return params, lines


def pwl(name, node, level, edges):
    """A PWL source on node with 10 ps edges at the given (rise, fall) mid-points."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise - 5e-12:.4e} 0", f"{rise + 5e-12:.4e} {level}",
                   f"{fall - 5e-12:.4e} {level}", f"{fall + 5e-12:.4e} 0"]
    return f"{name} {node} 0 pwl({' '.join(points)})\nR{name} {node} 0 1meg"


def run(tmp_path, deck, din, out, stop, out_level=VDDH):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to run the deck's own measurements")
    deck_params, lines = measures(deck)
    text = "\n".join([f"{deck} measurements on known pulses", f".param vdd={VDD} vddh={VDDH}",
                      *deck_params, pwl("VDIN", "din", VDD, din), pwl("VOUT", "out", out_level, out),
                      f".tran 1p {stop}", *lines, ".end", ""])
    path = tmp_path / "meas.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


# PULSE BENCH

def test_pulse_loss_known(tmp_path):
    found = run(tmp_path, "pulse.sp", [(8.0e-9, 8.5e-9)], [(8.6e-9, 9.05e-9)], "11n")
    assert abs(found["in_ps"] - 500) < 2 and abs(found["out_ps"] - 450) < 2
    assert abs(found["loss_ps"] - 50) < 2


def test_pulse_stretched_reads_negative(tmp_path):
    found = run(tmp_path, "pulse.sp", [(8.0e-9, 8.5e-9)], [(8.6e-9, 9.3e-9)], "11n")
    assert abs(found["loss_ps"] + 200) < 2


def test_pulse_lost_reads_whole_width(tmp_path):
    found = run(tmp_path, "pulse.sp", [(8.0e-9, 8.5e-9)], [], "11n")
    assert found["out_ps"] == 0
    assert abs(found["loss_ps"] - 500) < 2


def test_pulse_half_swing_is_lost(tmp_path):
    """OUT that peaks just below vddh/2 has not reached the segment."""
    found = run(tmp_path, "pulse.sp", [(8.0e-9, 8.5e-9)], [(8.6e-9, 9.05e-9)], "11n", out_level=0.48 * VDDH)
    assert found["out_ps"] == 0 and abs(found["loss_ps"] - 500) < 2
    assert abs(found["peak_v"] - 0.48 * VDDH) < 0.01


# TRANSFER BENCH

def test_transfer_window_is_one_period(tmp_path):
    din = [(t, t + 0.8e-9) for t in (4e-9, 6e-9, 8e-9, 10e-9, 12e-9)]
    out = [(t + 0.9e-9, t + 1.6e-9) for t in (4e-9, 6e-9, 8e-9, 10e-9, 12e-9)]
    found = run(tmp_path, "transfer.sp", din, out, "14n")
    assert abs(found["in_ps"] - 800) < 2 and abs(found["out_ps"] - 700) < 2
    assert abs(found["loss_ps"] - 100) < 2


def test_transfer_edge_across_window_end(tmp_path):
    """A late OUT pulse that spans the window's end still counts its whole high time."""
    din = [(t, t + 0.8e-9) for t in (4e-9, 6e-9, 8e-9, 10e-9, 12e-9)]
    out = [(t + 1.5e-9, t + 2.2e-9) for t in (2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9)]
    found = run(tmp_path, "transfer.sp", din, out, "14.5n")
    assert abs(found["out_ps"] - 700) < 2


def test_missing_out_prints_no_loss(tmp_path):
    """Without an OUT vector the measurement fails, so the row has no figure rather than a zero."""
    _, lines = measures("pulse.sp")
    path = tmp_path / "missing.sp"
    path.write_text("\n".join(["pulse.sp without OUT", f".param vdd={VDD} vddh={VDDH} width=500p",
                               pwl("VDIN", "din", VDD, [(8.0e-9, 8.5e-9)]), ".tran 1p 11n", *lines, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    assert "loss_ps" not in found and "out_ps" not in found
