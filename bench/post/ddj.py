import argparse

import numpy as np

from bits import STIM, PostError, crossings, data_file, read_sidecar, read_wrdata, run, supply

PERIOD_BITS = 127


def source_edges(t0, period, bits):
    """Bit boundaries where the source changes level, low before the first bit."""
    previous = np.concatenate(([0], bits[:-1]))
    boundary = np.nonzero(bits != previous)[0]
    return boundary, t0 + boundary * period


def measure_ddj(time, out, t0, period, bits, vddh):
    """Data-dependent jitter of OUT's vddh/2 crossings, in seconds, and the edges it covers."""
    residual = edge_residuals(time, out, t0, period, bits, vddh)
    return residual.max() - residual.min(), len(residual)


def edge_residuals(time, out, t0, period, bits, vddh):
    """Each measured edge's delay less the mean delay, in seconds.

    Every edge into bits 1 to 127, one full PRBS7 period, is measured against
    its own bit boundary on the source grid. The mean delay over these edges
    is removed and DDJ is the peak-to-peak spread of what is left. Rising and
    falling edges share the one mean, so duty-cycle distortion is part of DDJ.
    The first edge leaves the idle lead-in and is used only to line up OUT's
    crossings with the source edges. Both start low, so their edges alternate
    alike. OUT must be low half a bit before t0, and what it does earlier
    (enable, start-up) is not looked at.
    """
    if len(bits) <= PERIOD_BITS:
        raise PostError(f"the sidecar has {len(bits)} bits, DDJ needs {PERIOD_BITS + 1}")
    boundary, expected = source_edges(t0, period, bits[:PERIOD_BITS + 1])
    start = t0 - period / 2
    if time[0] > start or np.interp(start, time, out) > vddh / 2:
        raise PostError("OUT is not low half a bit before the first bit")
    times = crossings(time, out, vddh / 2)
    times = times[times > start]
    if len(times) < len(expected):
        raise PostError(f"OUT crosses vddh/2 {len(times)} times, the source has {len(expected)} edges")

    window = boundary > 0
    delay = times[:len(expected)] - expected
    mean = delay[window].mean()
    residual = delay[window] - mean
    if np.any(np.abs(residual) >= period / 2):
        raise PostError("an OUT edge is nearer another bit boundary than its own")

    first, last = t0 + 0.5 * period + mean, t0 + (PERIOD_BITS + 0.5) * period + mean
    if time[-1] < last:
        raise PostError(f"record ends at {time[-1]:.4g} s, the window at {last:.4g} s")
    inside = np.count_nonzero((times > first) & (times < last))
    if inside != np.count_nonzero(window):
        raise PostError(f"{inside} crossings in the window, the source has {np.count_nonzero(window)} edges")

    return residual


def main():
    parser = argparse.ArgumentParser(description="Data-dependent jitter of OUT in the 2 Gb/s bench.")
    parser.add_argument("--data", help="wrdata file of time and v(out) (default $SIGNOFF_DIR/prbs2g.dat)")
    parser.add_argument("--stim", default=STIM / "prbs7_2g.json", help="sidecar of the PWL source")
    parser.add_argument("--vddh", help="output supply in V (default $SIGNOFF_VDDH)")
    args = parser.parse_args()

    time, out = read_wrdata(data_file(args.data, "prbs2g.dat"))
    t0, period, bits = read_sidecar(args.stim)
    ddj, edges = measure_ddj(time, out, t0, period, bits, supply(args.vddh))
    print(f"ddj_ps = {ddj * 1e12:.2f}")
    print(f"edges = {edges}")


if __name__ == "__main__":
    run(main)
