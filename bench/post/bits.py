import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

STIM = Path(__file__).resolve().parents[1] / "stim"
MARGIN = 0.1                       # of vddh, either rail


class PostError(Exception):
    pass


# INPUTS

def read_wrdata(path):
    """Time and the first vector of an ngspice wrdata file.

    wrdata writes a time column before every vector, so a line holds x y pairs.
    Every line must hold the same pairs with one time, and time must not run back.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PostError(f"{path}:{number}: not a line of numbers") from None
        if len(values) % 2 or (rows and len(values) != len(rows[0])):
            raise PostError(f"{path}:{number}: {len(values)} columns, not x y pairs like line 1")
        if any(x != values[0] for x in values[0::2]):
            raise PostError(f"{path}:{number}: the x columns differ")
        rows.append(values)

    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def read_sidecar(path):
    """Bit grid (t0, period) and bits written by tools/prbs.py."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        t0, period, bits = float(record["t0"]), float(record["period"]), record["bits"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PostError(f"{path}: not a stimulus sidecar ({error})") from None
    if period <= 0 or not isinstance(bits, str) or not bits or set(bits) - {"0", "1"}:
        raise PostError(f"{path}: needs a positive period and a string of 0 and 1")
    return t0, period, np.array([int(bit) for bit in bits])


def supply(value):
    """VDDH from the option, else from SIGNOFF_VDDH."""
    if value is None:
        value = os.environ.get("SIGNOFF_VDDH")
    try:
        vddh = float(value)
    except (TypeError, ValueError):
        raise PostError(f"VDDH is {value!r}: give --vddh or set SIGNOFF_VDDH") from None
    if vddh <= 0:
        raise PostError(f"VDDH is {vddh}")
    return vddh


def data_file(value, name):
    if value:
        return Path(value)
    if "SIGNOFF_DIR" not in os.environ:
        raise PostError("give --data or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]) / name


# SLICING

def crossings(time, out, level):
    """Times of every crossing of level, by linear interpolation."""
    above = out > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = out[index], out[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def eye_latency(time, out, t0, period, bits, vddh):
    """Median delay from each source edge to OUT's vddh/2 crossing of the same order.

    OUT and the source both start low, so the n-th crossing after
    t0 - period/2 belongs to the n-th source edge, however many bits the path
    lags by. Sampling at mid-bit plus this delay puts every sample in the
    centre of OUT's own bit, as a bit-error tester aligned to the eye would.
    A lost or extra edge shifts the later pairs, which can only move the
    sampling point off the eye and add errors.
    """
    previous = np.concatenate(([0], bits[:-1]))
    edges = t0 + np.nonzero(bits != previous)[0] * period
    if len(edges) == 0:
        raise PostError("the source has no edge")
    times = crossings(time, out, vddh / 2)
    times = times[times > t0 - period / 2]
    if len(times) == 0:
        raise PostError("OUT never crosses vddh/2 after the idle lead-in")
    count = min(len(times), len(edges))
    return float(np.median(times[:count] - edges[:count]))


def count_errors(time, out, t0, period, bits, vddh, latency):
    """Bits of OUT that are not within 10 percent of vddh of their rail.

    OUT bit n is sampled at t0 + (n + 0.5) * period + latency, by default the
    eye-centred latency above. The path's delay is judged by its own rows.
    """
    samples = t0 + (np.arange(len(bits)) + 0.5) * period + latency
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise PostError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                        f"bits are sampled from {samples[0]:.4g} to {samples[-1]:.4g} s")
    level = np.interp(samples, time, out)
    wrong = np.abs(level - bits * vddh) > MARGIN * vddh
    return int(wrong.sum()), len(bits)


def run(main):
    try:
        main()
    except PostError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Count wrong bits of OUT in the whole-circuit bench.")
    parser.add_argument("--data", help="wrdata file of time and v(out) (default $SIGNOFF_DIR/whole.dat)")
    parser.add_argument("--stim", default=STIM / "prbs7_1g.json", help="sidecar of the PWL source")
    parser.add_argument("--vddh", help="output supply in V (default $SIGNOFF_VDDH)")
    parser.add_argument("--latency-ps", type=float, help="sampling offset after mid-bit (default: eye-centred)")
    args = parser.parse_args()

    time, out = read_wrdata(data_file(args.data, "whole.dat"))
    t0, period, bits = read_sidecar(args.stim)
    vddh = supply(args.vddh)
    if args.latency_ps is None:
        latency = eye_latency(time, out, t0, period, bits, vddh)
    else:
        latency = args.latency_ps * 1e-12
    errors, checked = count_errors(time, out, t0, period, bits, vddh, latency)
    print(f"bit_errors = {errors}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"bits_checked = {checked}")


if __name__ == "__main__":
    run(main)
