import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "post" / "whole.py"
STIMULUS = json.loads((ROOT / "bench" / "stim" / "prbs7_1g.json").read_text())
T0, PERIOD = STIMULUS["t0"], STIMULUS["period"]
BITS = [int(bit) for bit in STIMULUS["bits"]]
VDDH = 2.5
MIDDLE_EDGE = next(index for index in range(60, 127) if BITS[index] != BITS[index - 1])


def waveform(delay, shift=lambda index: 0.0, edge=80e-12, tail=3e-9):
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(BITS):
        if bit != level:
            middle = T0 + index * PERIOD + delay + shift(index)
            points += [(middle - edge / 2, level * VDDH), (middle + edge / 2, bit * VDDH)]
            level = bit
    points.append((T0 + len(BITS) * PERIOD + tail, level * VDDH))
    return np.array(points)


def write(path, wave):
    with open(path, "w") as file:
        for t, v in wave:
            file.write(f" {t:.8e}  {v:.8e} \n")
    return path


def run_post(data):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(Path(data).parent)
    env["SIGNOFF_VDDH"] = str(VDDH)
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(data)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# KNOWN ANSWERS

def test_clean_path(tmp_path):
    result = figures(run_post(write(tmp_path / "whole.dat", waveform(0.9e-9))))
    assert result["bit_errors"] == 0
    assert result["ddj_ps"] == pytest.approx(0, abs=0.05)
    assert result["late_ps"] == pytest.approx(0, abs=0.05)


def test_one_late_edge(tmp_path):
    wave = waveform(0.9e-9, lambda index: 20e-12 if index == MIDDLE_EDGE else 0.0)
    result = figures(run_post(write(tmp_path / "whole.dat", wave)))
    assert result["ddj_ps"] == pytest.approx(20, abs=0.5)
    assert result["late_ps"] == pytest.approx(20 * (1 - 1 / result["edges"]), abs=0.1)


def test_one_early_edge(tmp_path):
    wave = waveform(0.9e-9, lambda index: -20e-12 if index == MIDDLE_EDGE else 0.0)
    result = figures(run_post(write(tmp_path / "whole.dat", wave)))
    assert result["ddj_ps"] == pytest.approx(20, abs=0.5)
    assert result["late_ps"] == pytest.approx(20 / result["edges"], abs=0.1)


# BAD INPUTS

@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_backwards.dat", "missing.dat"])
def test_garbled_record(case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "late_ps" not in result.stdout


def test_stuck_output_fails(tmp_path):
    wave = np.array([(0.0, 0.0), (T0 + (len(BITS) + 3) * PERIOD, 0.0)])
    result = run_post(write(tmp_path / "whole.dat", wave))
    assert result.returncode != 0
    assert "late_ps" not in result.stdout
