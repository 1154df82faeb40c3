import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "post" / "ddj.py"
STIM = ROOT / "bench" / "stim" / "prbs7_2g.json"
VDDH = 2.5

STIMULUS = json.loads(STIM.read_text())
T0, PERIOD = STIMULUS["t0"], STIMULUS["period"]
BITS = [int(bit) for bit in STIMULUS["bits"]]
WINDOW_EDGES = sum(1 for a, b in zip(BITS[:127], BITS[1:128]) if a != b)
MIDDLE_EDGE = next(index for index in range(60, 127) if BITS[index] != BITS[index - 1])


def waveform(bits, delay, shift=lambda index, bit, run: 0.0, edge=60e-12, tail=2e-9):
    """OUT as straight edges crossing vddh/2 at each boundary plus delay plus shift."""
    points = [(0.0, 0.0)]
    level, run = 0, 0
    for index, bit in enumerate(bits):
        if bit != level:
            middle = T0 + index * PERIOD + delay + shift(index, bit, run)
            points += [(middle - edge / 2, level * VDDH), (middle + edge / 2, bit * VDDH)]
            level, run = bit, 0
        run += 1
    points.append((T0 + len(bits) * PERIOD + tail, level * VDDH))
    return np.array(points)


def write(path, wave):
    with open(path, "w") as file:
        for t, v in wave:
            file.write(f" {t:.8e}  {v:.8e} \n")
    return path


def run_post(data, *options, vddh=str(VDDH)):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(Path(data).parent)
    if vddh is not None:
        env["SIGNOFF_VDDH"] = vddh
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(data), *options],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# KNOWN ANSWERS

@pytest.mark.parametrize("delay", [0.1e-9, 0.35e-9, 0.6e-9])
def test_clean_edges(tmp_path, delay):
    result = figures(run_post(write(tmp_path / "prbs2g.dat", waveform(BITS, delay))))
    assert result["ddj_ps"] == pytest.approx(0, abs=0.05)
    assert result["edges"] == WINDOW_EDGES == 64


def test_duty_cycle_distortion_counts(tmp_path):
    wave = waveform(BITS, 0.35e-9, lambda index, bit, run: 7e-12 if bit else -7e-12)
    assert figures(run_post(write(tmp_path / "prbs2g.dat", wave)))["ddj_ps"] == pytest.approx(14, abs=0.5)


def test_run_length_pattern(tmp_path):
    wave = waveform(BITS, 0.35e-9, lambda index, bit, run: 7e-12 if run >= 3 else -7e-12)
    assert figures(run_post(write(tmp_path / "prbs2g.dat", wave)))["ddj_ps"] == pytest.approx(14, abs=0.5)


@pytest.mark.parametrize("late", [9e-12, -9e-12])
def test_one_edge_off(tmp_path, late):
    wave = waveform(BITS, 0.35e-9, lambda index, bit, run: late if index == MIDDLE_EDGE else 0.0)
    assert figures(run_post(write(tmp_path / "prbs2g.dat", wave)))["ddj_ps"] == pytest.approx(9, abs=0.5)


def test_lead_in_edge_is_not_counted(tmp_path):
    wave = waveform(BITS, 0.35e-9, lambda index, bit, run: 30e-12 if index == 0 else 0.0)
    assert figures(run_post(write(tmp_path / "prbs2g.dat", wave)))["ddj_ps"] == pytest.approx(0, abs=0.05)


# WRONG WAVEFORMS

def test_inverted_output_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    wave[:, 1] = VDDH - wave[:, 1]
    result = run_post(write(tmp_path / "prbs2g.dat", wave))
    assert result.returncode != 0
    assert "ddj_ps" not in result.stdout


def test_swapped_edges_fail(tmp_path):
    wave = waveform([1 - bit for bit in BITS], 0.35e-9)   # low lead-in, then rising where the source falls
    assert run_post(write(tmp_path / "prbs2g.dat", wave)).returncode != 0


def test_flipped_bit_fails(tmp_path):
    sent = list(BITS)
    sent[70] ^= 1
    assert run_post(write(tmp_path / "prbs2g.dat", waveform(sent, 0.35e-9))).returncode != 0


def test_glitch_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    middle = T0 + 6.5 * PERIOD + 0.35e-9       # inside the run of seven ones
    glitch = [[middle - 40e-12, VDDH], [middle - 20e-12, 0.0], [middle + 20e-12, 0.0], [middle + 40e-12, VDDH]]
    wave = np.vstack((wave, glitch))
    wave = wave[np.argsort(wave[:, 0], kind="stable")]
    assert run_post(write(tmp_path / "prbs2g.dat", wave)).returncode != 0


def test_edge_a_bit_late_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9, lambda index, bit, run: 0.3e-9 if index == MIDDLE_EDGE else 0.0)
    assert run_post(write(tmp_path / "prbs2g.dat", wave)).returncode != 0


def test_glitch_after_last_edge_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    middle = T0 + 127.3 * PERIOD + 0.35e-9
    glitch = [[middle - 20e-12, VDDH], [middle, 0.0], [middle + 20e-12, VDDH]]
    wave = np.vstack((wave, glitch))
    wave = wave[np.argsort(wave[:, 0], kind="stable")]
    result = run_post(write(tmp_path / "prbs2g.dat", wave))
    assert result.returncode != 0
    assert "in the window" in result.stderr


def test_lead_in_is_not_looked_at(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    start_up = [[0.0, VDDH], [5e-9, VDDH], [5.1e-9, 0.0]]
    wave = np.vstack((start_up, wave[1:]))
    assert figures(run_post(write(tmp_path / "prbs2g.dat", wave)))["ddj_ps"] == pytest.approx(0, abs=0.05)


def test_high_at_first_bit_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    wave = np.vstack(([[0.0, VDDH], [T0 - 0.1e-9, VDDH], [T0, 0.0]], wave[wave[:, 0] > T0]))
    result = run_post(write(tmp_path / "prbs2g.dat", wave))
    assert result.returncode != 0
    assert "not low" in result.stderr


def test_stuck_output_fails(tmp_path):
    wave = np.array([[0.0, 0.0], [T0 + 140 * PERIOD, 0.0]])
    assert run_post(write(tmp_path / "prbs2g.dat", wave)).returncode != 0


def test_truncated_record_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    cut = wave[wave[:, 0] < T0 + 120 * PERIOD]
    assert run_post(write(tmp_path / "prbs2g.dat", cut)).returncode != 0


def test_record_ending_inside_window_fails(tmp_path):
    wave = waveform(BITS, 0.35e-9)
    cut = wave[wave[:, 0] < T0 + 128.0 * PERIOD]
    result = run_post(write(tmp_path / "prbs2g.dat", cut))
    assert result.returncode != 0
    assert "record ends" in result.stderr


# BAD INPUTS

@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_odd_columns.dat",
                                  "wrdata_split_time.dat", "wrdata_backwards.dat", "missing.dat"])
def test_garbled_record(case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "ddj_ps" not in result.stdout


def test_missing_vddh_and_short_sidecar(tmp_path):
    data = write(tmp_path / "prbs2g.dat", waveform(BITS, 0.35e-9))
    assert run_post(data, vddh=None).returncode != 0
    assert run_post(data, "--stim", str(CASES / "sidecar_bad_bits.json")).returncode != 0
    short = tmp_path / "short.json"
    short.write_text(json.dumps(dict(STIMULUS, bits=STIMULUS["bits"][:120])))
    assert run_post(data, "--stim", str(short)).returncode != 0


# NGSPICE RECORD

def test_ngspice_source(tmp_path):
    """The 2 Gb/s stimulus itself, written by ngspice at a vdd of 2.5 V, has no DDJ."""
    assert shutil.which("ngspice"), "ngspice is needed to check its own wrdata format"
    deck = tmp_path / "source.sp"
    deck.write_text("source edges\n.param vdd=2.5\n"
                    f".include {ROOT / 'bench' / 'stim' / 'prbs7_2g.inc'}\n"
                    "R1 DINSRC 0 1k\n.control\nset num_threads=1\ntran 5p 90n\n"
                    "wrdata prbs2g.dat v(dinsrc)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stderr

    result = figures(run_post(tmp_path / "prbs2g.dat"))
    assert result["ddj_ps"] == pytest.approx(0, abs=0.5)
    assert result["edges"] == 64
