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
SCRIPT = ROOT / "bench" / "post" / "bits.py"
STIM = ROOT / "bench" / "stim" / "prbs7_1g.json"
VDDH = 2.5

STIMULUS = json.loads(STIM.read_text())
T0, PERIOD = STIMULUS["t0"], STIMULUS["period"]
BITS = [int(bit) for bit in STIMULUS["bits"]]


def waveform(bits, delay, high=VDDH, edge=80e-12, tail=3e-9):
    """OUT as straight edges that cross high/2 at each boundary plus delay."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            middle = T0 + index * PERIOD + delay
            points += [(middle - edge / 2, level * high), (middle + edge / 2, bit * high)]
            level = bit
    points.append((T0 + len(bits) * PERIOD + tail, level * high))
    return np.array(points)


def write(path, wave, extra_vector=False):
    with open(path, "w") as file:
        for t, v in wave:
            pair = f" {t:.8e}  {v:.8e} "
            file.write(pair + (pair if extra_vector else "") + "\n")
    return path


def run_post(data, vddh=str(VDDH), *options):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(Path(data).parent)
    if vddh is not None:
        env["SIGNOFF_VDDH"] = vddh
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(data), *options],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) if "." in value else int(value) for name, value in pairs}


# KNOWN ANSWERS

@pytest.mark.parametrize("delay", [0.05e-9, 0.30e-9, 0.50e-9])
def test_clean_path(tmp_path, delay):
    result = run_post(write(tmp_path / "whole.dat", waveform(BITS, delay)))
    found = figures(result)
    assert (found["bit_errors"], found["bits_checked"]) == (0, len(BITS))
    assert abs(found["latency_ps"] - delay * 1e12) < 1


def test_slow_path_sampled_in_its_eye(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.8e-9))
    assert figures(run_post(data))["bit_errors"] == 0
    assert figures(run_post(data, str(VDDH), "--latency-ps", "250"))["bit_errors"] > 30


def test_default_file_in_run_folder(tmp_path):
    write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDH="2.5")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env, cwd=ROOT, timeout=60)
    assert figures(result)["bit_errors"] == 0


def test_one_flipped_bit(tmp_path):
    sent = list(BITS)
    sent[60] ^= 1
    result = run_post(write(tmp_path / "whole.dat", waveform(sent, 0.3e-9)))
    assert figures(result)["bit_errors"] == 1


def test_stuck_low_fails_and_stuck_high_counts(tmp_path):
    low = run_post(write(tmp_path / "low.dat", waveform([0] * len(BITS), 0.3e-9)))
    assert low.returncode != 0 and "bit_errors" not in low.stdout
    assert "never crosses" in low.stderr
    high = write(tmp_path / "high.dat", waveform([1] * len(BITS), 0.3e-9))
    assert figures(run_post(high))["bit_errors"] == len(BITS) - sum(BITS)


def test_inverted_and_late_by_a_bit(tmp_path):
    inverted = write(tmp_path / "inverted.dat", waveform([1 - bit for bit in BITS], 0.3e-9))
    assert figures(run_post(inverted, str(VDDH), "--latency-ps", "300"))["bit_errors"] == len(BITS)
    # in-order pairing reads an inverted OUT as a shifted one, which still loses a third of the bits
    assert figures(run_post(inverted))["bit_errors"] > len(BITS) // 3
    late = write(tmp_path / "late.dat", waveform(BITS, 1.3e-9))
    assert figures(run_post(late, str(VDDH), "--latency-ps", "250"))["bit_errors"] > 30
    found = figures(run_post(late))
    assert found["bit_errors"] == 0 and abs(found["latency_ps"] - 1300) < 1


def test_rail_margin(tmp_path):
    short = write(tmp_path / "short.dat", waveform(BITS, 0.3e-9, high=0.85 * VDDH))
    assert figures(run_post(short))["bit_errors"] == sum(BITS)
    inside = write(tmp_path / "inside.dat", waveform(BITS, 0.3e-9, high=0.91 * VDDH))
    assert figures(run_post(inside))["bit_errors"] == 0


def test_low_rail_margin(tmp_path):
    wave = waveform(BITS, 0.3e-9)
    wave[:, 1] = 0.12 * VDDH + 0.88 * wave[:, 1]
    assert figures(run_post(write(tmp_path / "lifted.dat", wave)))["bit_errors"] == len(BITS) - sum(BITS)


def test_vddh_sets_the_rail(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    assert figures(run_post(data, "3.0"))["bit_errors"] == sum(BITS)
    assert figures(run_post(data, "2.7"))["bit_errors"] == 0


def test_second_vector_is_ignored(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9), extra_vector=True)
    assert figures(run_post(data))["bit_errors"] == 0


def test_latency_option(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    assert figures(run_post(data, str(VDDH), "--latency-ps", "-300"))["bit_errors"] > 30


# PATHS LATER THAN A BIT

def sidecar(path, bits):
    path.write_text(json.dumps({"t0": T0, "period": PERIOD, "bits": "".join(map(str, bits))}))
    return path


@pytest.mark.parametrize("delay", [1.7e-9, 2.4e-9])
def test_latency_over_a_bit(tmp_path, delay):
    found = figures(run_post(write(tmp_path / "whole.dat", waveform(BITS, delay))))
    assert found["bit_errors"] == 0
    assert abs(found["latency_ps"] - delay * 1e12) < 1


def test_one_bit_runs_in_the_majority(tmp_path):
    """Most edges start a one-bit run, where pairing with the latest edge gave the next one."""
    bits = [0] + [1, 0] * 20 + [1, 1, 0, 0, 1, 1, 1, 0] + [1, 0] * 10 + [0, 0]
    previous = [0] + bits[:-1]
    starts = [index for index in range(len(bits)) if bits[index] != previous[index]]
    single = sum(1 for index in starts if index + 1 < len(bits) and bits[index + 1] != bits[index])
    assert single > len(starts) / 2
    stim = sidecar(tmp_path / "stim.json", bits)
    found = figures(run_post(write(tmp_path / "whole.dat", waveform(bits, 1.2e-9)), str(VDDH), "--stim", str(stim)))
    assert found["bit_errors"] == 0 and abs(found["latency_ps"] - 1200) < 1
    late = figures(run_post(write(tmp_path / "late.dat", waveform(bits, 1.2e-9)), str(VDDH),
                            "--stim", str(stim), "--latency-ps", "200"))
    assert late["bit_errors"] > len(bits) // 3


def test_no_crossing_fails(tmp_path):
    flat = np.array([[0.0, 0.0], [T0 + (len(BITS) + 3) * PERIOD, 0.0]])
    result = run_post(write(tmp_path / "flat.dat", flat))
    assert result.returncode != 0 and "bit_errors" not in result.stdout


# BAD INPUTS

def test_truncated_record(tmp_path):
    wave = waveform(BITS, 0.3e-9)
    cut = wave[wave[:, 0] < T0 + (len(BITS) - 2) * PERIOD]
    result = run_post(write(tmp_path / "whole.dat", cut))
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_odd_columns.dat",
                                  "wrdata_split_time.dat", "wrdata_backwards.dat"])
def test_garbled_record(tmp_path, case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


def test_missing_or_empty_record(tmp_path):
    assert run_post(tmp_path / "whole.dat").returncode != 0
    (tmp_path / "empty.dat").write_text("")
    assert run_post(tmp_path / "empty.dat").returncode != 0


def test_nan_in_record(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    lines = data.read_text().splitlines()
    lines[40] = f" {float(lines[40].split()[0]):.8e}  nan "
    data.write_text("\n".join(lines) + "\n")
    assert run_post(data).returncode != 0


def test_missing_or_garbled_vddh(tmp_path):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    assert run_post(data, None).returncode != 0
    assert run_post(data, "2.5V").returncode != 0


@pytest.mark.parametrize("case", ["sidecar_bad_bits.json", "sidecar_no_period.json", "missing.json"])
def test_bad_sidecar(tmp_path, case):
    data = write(tmp_path / "whole.dat", waveform(BITS, 0.3e-9))
    assert run_post(data, str(VDDH), "--stim", str(CASES / case)).returncode != 0


# NGSPICE RECORD

def test_ngspice_wrdata(tmp_path):
    """The stimulus itself, written by ngspice at a vdd of 2.5 V, reads as every bit right."""
    assert shutil.which("ngspice"), "ngspice is needed to check its own wrdata format"
    deck = tmp_path / "wrdata.sp"
    deck.write_text("wrdata format\n.param vdd=2.5\n"
                    f".include {ROOT / 'bench' / 'stim' / 'prbs7_1g.inc'}\n"
                    "R1 DINSRC 0 1k\n.control\nset num_threads=1\ntran 10p 160n\n"
                    "wrdata whole.dat v(dinsrc) i(vdinsrc)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stderr
    assert len((tmp_path / "whole.dat").read_text().split("\n", 1)[0].split()) == 4

    result = figures(run_post(tmp_path / "whole.dat", "2.5", "--latency-ps", "0"))
    assert (result["bit_errors"], result["bits_checked"]) == (0, len(BITS))
