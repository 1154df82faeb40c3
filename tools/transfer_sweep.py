import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import alias_table  # noqa: E402

LSB_PS = 2000 / 64
DCD_LIMIT_PS = 40
CODE_ERROR_LSB = 2
CORNERS = ["tt", "sf_cold", "ss_hot", "fs_hot", "ff_hot"]


class SweepError(Exception):
    pass


# RUN FOLDERS

def figures(path, names):
    """Values printed as 'name = number' in an ngspice log, each exactly once."""
    try:
        return alias_table.figures(path, names)
    except alias_table.TableError as error:
        raise SweepError(str(error)) from None


def runs(folder, bench):
    """{(corner, high_ps or None, sample or None): log} under a signoff --out folder."""
    pattern = re.compile(r"^(?P<corner>[a-z_]+?)(?P<supply>(_temp_-?[0-9.]+)?(_vddh_[0-9.]+)?)"
                         r"(_high_(?P<high>[0-9.]+)p)?(_sample_(?P<sample>\d+))?$")
    found = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
        match = pattern.match(log.parent.name)
        if not match or match.group("corner") not in CORNERS:
            raise SweepError(f"{log.parent}: not a corner, high time and sample that this sweep knows")
        if match.group("supply"):
            # row dcd_ss_vddh_max runs the path at another temperature and VDDH, where no test point runs
            if bench != "path" or match.group("high"):
                raise SweepError(f"{log.parent}: a temperature or VDDH of its own outside the path bench")
            continue
        high = float(match.group("high")) if match.group("high") else None
        sample = int(match.group("sample")) if match.group("sample") else None
        found[(match.group("corner"), high, sample)] = log
    if not found:
        raise SweepError(f"{folder}: no run of the {bench} bench")
    return found


# TRANSFER CURVE

def curve(folder):
    """{corner: [(high_ps, din_ps, out_ps), ...]} of the nominal sweep, by rising input.

    high_ps is the source's setting, din_ps the high time measured at DIN.
    """
    table = {}
    for (corner, high, sample), log in runs(folder, "transfer").items():
        if sample is not None or high is None:
            raise SweepError(f"{log}: the nominal sweep holds a mismatch sample or no high time")
        values = figures(log, ["in_ps", "out_ps"])
        table.setdefault(corner, []).append((high, values["in_ps"], values["out_ps"]))
    return {corner: sorted(points) for corner, points in table.items()}


# DIE SPREAD AT A TEST POINT

def fit(dcd, out):
    """out = a + b * dcd by least squares, and the rms of what is left."""
    dcd, out = np.asarray(dcd, float), np.asarray(out, float)
    if len(dcd) < 4 or np.ptp(dcd) == 0:
        raise SweepError(f"{len(dcd)} samples with a DCD spread of {np.ptp(dcd) if len(dcd) else 0} ps: too few to fit")
    slope, offset = np.polyfit(dcd, out, 1)
    residual = out - (offset + slope * dcd)
    return float(offset), float(slope), float(np.sqrt(np.mean(residual ** 2)))


def spread(transfer_folder, path_folder):
    """{(corner, high_ps): (offset, slope, rms, lowest, highest)} of OUT's high time for DCD within the row."""
    dcd = {}
    for (corner, high, sample), log in runs(path_folder, "path").items():
        if high is not None:
            raise SweepError(f"{log}: the path runs take no high time")
        if sample is None:
            continue  # the nominal run that signoff makes beside the samples
        dcd[(corner, sample)] = figures(log, ["dcd_ps"])["dcd_ps"]

    points = {}
    for (corner, high, sample), log in runs(transfer_folder, "transfer").items():
        if sample is None or high is None:
            raise SweepError(f"{log}: the test point runs must be mismatch samples at a high time")
        if (corner, sample) not in dcd:
            raise SweepError(f"{log}: no path run of sample {sample} at {corner}")
        points.setdefault((corner, high), []).append((dcd[(corner, sample)], figures(log, ["out_ps"])["out_ps"]))

    result = {}
    for key, pairs in sorted(points.items()):
        offset, slope, rms = fit(*zip(*pairs))
        ends = [offset + slope * DCD_LIMIT_PS, offset - slope * DCD_LIMIT_PS]
        result[key] = (offset, slope, rms, min(ends) - 3 * rms, max(ends) + 3 * rms)
    return result


def window(lowest_ps, highest_ps):
    """Codes that a die with OUT's high time in this range can read, with the code error row counted."""
    low = math.ceil(lowest_ps / LSB_PS - CODE_ERROR_LSB)
    high = math.floor(highest_ps / LSB_PS + CODE_ERROR_LSB)
    if low > high:
        raise SweepError(f"an empty window from {lowest_ps} to {highest_ps} ps")
    return low, high


# REPORT

def report(nominal, transfer_folder, path_folder):
    lines = []
    table = curve(nominal)
    corners = [corner for corner in CORNERS if corner in table]
    lines.append("| DIN high, set (ps) | " + " | ".join(f"{corner} DIN / OUT" for corner in corners) + " |")
    lines.append("|---" * (len(corners) + 1) + "|")
    highs = sorted({high for points in table.values() for high, _, _ in points})
    for high in highs:
        cells = []
        for corner in corners:
            near = [(din, out) for setting, din, out in table[corner] if setting == high]
            cells.append(f"{near[0][0]:.0f} / {near[0][1]:.0f}" if near else "")
        lines.append(f"| {high:.0f} | " + " | ".join(cells) + " |")

    lines.append("")
    lines.append("| test point (ps) | corner | OUT at DCD 0 (ps) | ps per ps of DCD | rms left (ps) | OUT for DCD within 40 ps (ps) | codes |")
    lines.append("|---|---|---|---|---|---|---|")
    windows = {}
    for (corner, high), (offset, slope, rms, lowest, highest) in spread(transfer_folder, path_folder).items():
        low, top = window(lowest, highest)
        windows.setdefault(high, []).append((low, top))
        lines.append(f"| {high:.0f} | {corner} | {offset:.1f} | {slope:.2f} | {rms:.1f} | {lowest:.0f} to {highest:.0f} | {low} to {top} |")

    # the 50 % point reads OUT's high time of 1000 ps plus DCD, which the dcd row bounds
    windows.setdefault(1000.0, []).append(window(1000 - DCD_LIMIT_PS, 1000 + DCD_LIMIT_PS))

    lines.append("")
    lines.append("| test point (ps) | accept window (codes) |")
    lines.append("|---|---|")
    for high, ranges in sorted(windows.items(), reverse=True):
        lines.append(f"| {high:.0f} | {min(low for low, _ in ranges)} to {max(top for _, top in ranges)} |")
    return "\n".join(lines)


def plot(nominal, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, points in curve(nominal).items():
        _, din, out = zip(*points)
        axes.plot(din, out, marker="o", markersize=3, label=corner)
    axes.plot([400, 1200], [400, 1200], color="grey", linewidth=0.5)
    axes.set_xlabel("DIN high time in a 2 ns period (ps)")
    axes.set_ylabel("OUT high time at VDDH/2 (ps)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="OUT's high time against DIN's, and the tester's accept windows.")
    parser.add_argument("nominal", help="signoff --out folder of the nominal transfer sweep")
    parser.add_argument("points", help="signoff --out folder of the transfer bench's mismatch samples at the test points")
    parser.add_argument("dcd", help="signoff --out folder of the path bench's mismatch samples, same seed")
    parser.add_argument("--plot", help="PNG of the nominal transfer curves")
    args = parser.parse_args()
    try:
        print(report(args.nominal, args.points, args.dcd))
        if args.plot:
            plot(args.nominal, args.plot)
    except SweepError as error:
        print(f"transfer_sweep.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
