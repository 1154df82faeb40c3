import argparse
import csv
import importlib.util
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench" / "post"))

import bits  # noqa: E402
import papshift_model as model  # noqa: E402

CONFIG = ROOT / "signoff" / "papshift.toml"
STIM = ROOT / "bench" / "stim" / "prbs7_1g.json"
BENCHES = ("path", "model", "testmode", "whole")
TYPICAL = "tt"
PS = 1e12

# TEST-MODE CURVES
DUTY_RANGE = (0.3, 0.7)
STEPS_PER_LSB = 8
WINDOWS = (64, 1024)
PRINTED_DUTIES = (0.5, 0.4)        # codes that the model bench prints for each window

# PICTURES
SIZE = (8, 5)                      # inches, at DPI
DPI = 100
EYE_POINTS = 400                   # phase steps over two unit intervals


class PlotError(Exception):
    pass


def _load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL_BENCH = _load_model_bench()


# RECORDS

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is {value}")
    return value


def log_figures(path, names):
    """Values printed as 'name = number' in a run's log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise PlotError(f"{path}: {name} printed twice")
        found[name] = number(match.group(2), f"{path}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no value for {', '.join(missing)}")
    return found


def spec_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so {run} holds no run of the {bench} bench")
    return folder


def view(cells):
    """The netlists a run simulated, from the labels that signoff puts above each cell in cells.spice.

    Only subcircuits under a '* NAME' label are cells; an extracted cell's
    label goes on with ', extracted by'.
    """
    path = Path(cells)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    extracted, schematic = [], []
    for label, line in zip([""] + lines, lines):
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name = match.group(1)
        if re.fullmatch(rf"\*\s*{re.escape(name)},\s*extracted\b.*", label.strip()):
            extracted.append(name)
        elif re.fullmatch(rf"\*\s*{re.escape(name)}", label.strip()):
            schematic.append(name)
    if not extracted and not schematic:
        raise PlotError(f"{path}: no labelled cell")
    if not extracted:
        return "every cell schematic"
    names = extracted[0] if len(extracted) == 1 else ", ".join(extracted[:-1]) + " and " + extracted[-1]
    return f"{names} extracted" + (", the rest schematic" if schematic else "")


def common_view(places):
    """The one view of every place; places of different views are not one datasheet's records."""
    views = {view(Path(place) / "cells.spice") for place in places}
    if len(views) != 1:
        raise PlotError(f"the runs differ in their netlists: {'; '.join(sorted(views))}")
    return views.pop()


def spec_row(name, config=CONFIG):
    """A [[spec]] row of a configuration or of the files it includes."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{config}: {error}") from None
    for row in data.get("spec", []):
        if row.get("name") == name:
            return row
    if "include" in data:
        return spec_row(name, ROOT / data["include"])
    raise PlotError(f"{config}: no row {name}")


# DCD

def three_sigma(samples):
    """Mean, sigma and mean less and plus three sigma, with the sample sigma as signoff takes it."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise PlotError(f"three sigma needs two samples or more, not {values.size}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def dcd_bounds(values):
    """{corner: (low, high, samples)} of the dcd row in a values.csv."""
    path = Path(values)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: needs the columns row, where and value")
        for line in reader:
            if line["row"] != "dcd":
                continue
            match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", line["where"] or "")
            if not match:
                raise PlotError(f"{path}: dcd at {line['where']!r} is not a three-sigma bound")
            value = number(line["value"], f"{path}: dcd at {line['where']}")
            found.setdefault((match.group(1), int(match.group(2))), []).append(value)
    bounds = {}
    for (corner, count), pair in found.items():
        if len(pair) != 2 or corner in bounds:
            raise PlotError(f"{path}: dcd at {corner} has {len(pair)} bounds, not two of one sample count")
        bounds[corner] = (min(pair), max(pair), count)
    return bounds


def dcd_samples(folder, corner):
    """path.dcd_ps of every mismatch sample at a corner, in sample order."""
    places = {}
    for place in Path(folder).glob(f"{corner}_sample_*"):
        index = place.name.removeprefix(f"{corner}_sample_")
        if place.is_dir() and index.isdigit():
            places[int(index)] = place
    if not places:
        raise PlotError(f"{folder}: no dcd samples at {corner}")
    order = [places[index] for index in sorted(places)]
    return [log_figures(place / "run.log", ["dcd_ps"])["dcd_ps"] for place in order], order


def read_dcd(run, values, corners):
    """Samples and statistics at each corner, with the view of their runs.

    The samples must be those that values.csv's bounds were taken from, so
    their count and their bounds must agree with it.
    """
    bounds = dcd_bounds(values)
    folder = spec_folder(run, "path")
    corners_read, places = {}, []
    for corner in corners:
        if corner not in bounds:
            raise PlotError(f"{values}: no dcd bounds at {corner}")
        samples, sample_places = dcd_samples(folder, corner)
        low, high, count = bounds[corner]
        if len(samples) != count:
            raise PlotError(f"{folder}: {len(samples)} dcd samples at {corner}, {values} names {count}")
        mean, sigma, lower, upper = three_sigma(samples)
        if not (math.isclose(lower, low, rel_tol=1e-4, abs_tol=1e-3)
                and math.isclose(upper, high, rel_tol=1e-4, abs_tol=1e-3)):
            raise PlotError(f"dcd at {corner}: the samples give {lower:.4g} to {upper:.4g} ps, "
                            f"{values} {low:.4g} to {high:.4g} ps, so they are not of one run")
        corners_read[corner] = {"samples": samples, "mean": mean, "sigma": sigma, "low": lower, "high": upper}
        places += sample_places
    return {"corners": corners_read, "view": common_view(places)}


# TEST-MODE CODES

def read_blocks(path):
    """BlockFigures from the model bench's blocks.json."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        mapping = json.loads(path.read_text())
    except ValueError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(mapping, dict):
        raise PlotError(f"{path}: not an object of block figures")
    try:
        return model.figures_from(mapping)
    except model.ModelError as error:
        raise PlotError(f"{path}: {error}") from None


def model_codes(f, duties, k):
    """The model's code for each duty, at the sampling phase of bench/testmode.sp."""
    tclk = model.equivalent_period(k)
    first = model.first_counted_edge(tclk, MODEL_BENCH.DATA_START, MODEL_BENCH.CLOCK_START,
                                     MODEL_BENCH.RESET_RELEASE)
    try:
        return np.array([model.code(f, float(duty), k, tclk, first) for duty in duties])
    except model.ModelError as error:
        raise PlotError(f"model: {error}") from None


def duties(k):
    low, high = DUTY_RANGE
    return np.linspace(low, high, round((high - low) * k * STEPS_PER_LSB) + 1)


def printed_name(k, duty):
    return f"code_k{k}_d{round(duty * 100)}"


def check_printed_codes(f, log):
    """The model must give again the codes that its bench printed from the same figures."""
    names = [printed_name(k, duty) for k in WINDOWS for duty in PRINTED_DUTIES]
    printed = log_figures(log, names)
    for k in WINDOWS:
        for duty in PRINTED_DUTIES:
            value = int(model_codes(f, [duty], k)[0])
            if value != printed[printed_name(k, duty)]:
                raise PlotError(f"{log}: {printed_name(k, duty)} = {printed[printed_name(k, duty)]:g}, "
                                f"the model gives {value} from blocks.json")


def testmode_points(folder):
    """(duty, code, OUT high time in s) of every testmode run at tt, lowest duty first."""
    places = sorted(Path(folder).glob(f"{TYPICAL}_duty_*"))
    if not places:
        raise PlotError(f"{folder}: no run of the testmode bench at {TYPICAL}")
    points = []
    for place in places:
        duty = number(place.name.removeprefix(f"{TYPICAL}_duty_"), f"{place}: duty")
        values = log_figures(place / "run.log", ["code", "valid", "between", "high_ps"])
        if values["valid"] != 1 or values["between"] != 0:
            raise PlotError(f"{place / 'run.log'}: CODE not valid, or a bit between the rails")
        points.append((duty, values["code"], values["high_ps"] / PS))
    return sorted(points), places


def read_codes(model_run, testmode_run):
    place = spec_folder(model_run, "model") / TYPICAL
    f = read_blocks(place / "blocks.json")
    check_printed_codes(f, place / "command.log")
    points, places = testmode_points(spec_folder(testmode_run, "testmode"))
    curves = {k: (duties(k), model_codes(f, duties(k), k)) for k in WINDOWS}
    return {"curves": curves, "points": points, "view": common_view([place, *places])}


# EYE

def deck_parameter(deck, name):
    """A .param of a run's deck; every line that sets it must give the same number."""
    deck = Path(deck)
    if not deck.is_file():
        raise PlotError(f"{deck}: no such file")
    values = set()
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(rf"\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            values.add(number(match.group(1), f"{deck}: {name}"))
    if len(values) != 1:
        raise PlotError(f"{deck}: {name} is set {len(values)} ways, not one")
    return values.pop()


def eye(time, out, t0, period, count, latency, points=EYE_POINTS):
    """OUT over two unit intervals around each other bit's centre, on one phase grid.

    Bit n's centre lies at t0 + (n + 0.5) * period + latency, where
    bench/post/bits.py samples it, and is phase 0. The spans take bits 0, 2,
    4 and so on, so together they cover the data once.
    """
    phase = np.linspace(-period, period, points + 1)
    centres = t0 + (2 * np.arange(count // 2) + 0.5) * period + latency
    if len(centres) == 0:
        raise PlotError(f"{count} bits, too few for an eye")
    times = centres[:, None] + phase[None, :]
    if times[0, 0] < time[0] or times[-1, -1] > time[-1]:
        raise PlotError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                        f"the eye needs {times[0, 0]:.4g} to {times[-1, -1]:.4g} s")
    return phase, np.interp(times, time, out)


def read_eye(whole_run, stim=STIM):
    place = spec_folder(whole_run, "whole") / TYPICAL
    vddh = deck_parameter(place / "run.sp", "vddh")
    try:
        time, out = bits.read_wrdata(place / "whole.dat")
        t0, period, pattern = bits.read_sidecar(stim)
    except bits.PostError as error:
        raise PlotError(str(error)) from None
    latency = bits.eye_latency(time, out, t0, period, pattern, vddh)
    phase, traces = eye(time, out, t0, period, len(pattern), latency)
    return {"phase": phase, "traces": traces, "vddh": vddh, "latency": latency, "period": period,
            "view": common_view([place])}


# PICTURES

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib not found; install it with python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw_dcd(plt, dcd, row):
    corners = list(dcd["corners"])
    counts = {len(figures["samples"]) for figures in dcd["corners"].values()}
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(corners):
        figures = dcd["corners"][corner]
        spread = np.linspace(-0.12, 0.12, len(figures["samples"]))
        axes.plot(index + spread, figures["samples"], "o", color="C0", markersize=4,
                  label="mismatch sample" if index == 0 else None)
        axes.errorbar(index + 0.3, figures["mean"], yerr=3 * figures["sigma"], fmt="s", color="C1",
                      capsize=5, label="mean and mean -/+ 3 sigma" if index == 0 else None)
    limits = [row[key] for key in ("min", "max") if key in row]
    label = f"limits {' and '.join(f'{value:g}' for value in limits)} ps"
    for position, limit in enumerate(limits):
        axes.axhline(limit, color="C3", linestyle="--", label=label if position == 0 else None)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_xlabel("corner")
    axes.set_ylabel("DCD, OUT high time less DIN high time (ps)")
    count = f"{counts.pop()} mismatch samples" if len(counts) == 1 else "mismatch samples"
    axes.set_title(f"DCD of 1010 at 1 Gb/s, {count} at each corner\n{dcd['view']}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=3, fontsize="small")
    figure.tight_layout()
    return figure


def draw_codes(plt, codes):
    figure, axes = plt.subplots(2, len(WINDOWS), figsize=SIZE, sharex=True)
    for column, k in enumerate(WINDOWS):
        top, bottom = axes[0, column], axes[1, column]
        duty, curve = codes["curves"][k]
        top.plot(duty, curve, color="C0", drawstyle="steps-post", label="model")
        top.plot(duty, duty * k, color="0.4", linestyle="--", label="duty x K")
        bottom.plot(duty, curve - duty * k, color="C0", linewidth=0.8)
        bottom.axhline(0, color="0.4", linestyle="--")
        if k == 64:
            measured, code, high = (np.array(values) for values in zip(*codes["points"]))
            high = high / model.lsb(k)
            top.plot(measured, code, "o", color="C3", label="transistors")
            top.plot(measured, high, "x", color="C2", label="OUT high time, transistors")
            bottom.plot(measured, code - measured * k, "o", color="C3")
            bottom.plot(measured, high - measured * k, "x", color="C2")
        top.set_title(f"K = {k}", fontsize="medium")
        top.set_ylabel("code (LSB)")
        bottom.set_ylabel("code less duty x K (LSB)")
        bottom.set_xlabel("input duty")
        top.grid(True, alpha=0.3)
        bottom.grid(True, alpha=0.3)
    axes[0, 0].legend(loc="upper left", fontsize="small")
    figure.suptitle(f"Test-mode code at {TYPICAL}, model from the block figures, "
                    f"{model.TEST_PERIOD * 1e9:g} ns data period\n{codes['view']}", fontsize="medium")
    figure.tight_layout()
    return figure


def draw_eye(plt, eye_record):
    phase = eye_record["phase"] * PS
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(phase, eye_record["traces"].T, color="C0", linewidth=0.5, alpha=0.4)
    axes.axhline(eye_record["vddh"] / 2, color="C3", linestyle="--",
                 label=f"vddh/2 = {eye_record['vddh'] / 2:g} V")
    axes.set_xlim(phase[0], phase[-1])
    axes.set_xlabel(f"time from the eye centre (ps), which lies "
                    f"{(eye_record['latency'] + eye_record['period'] / 2) * PS:.0f} ps after the source's bit boundary")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"OUT eye at {TYPICAL}, PRBS7 at {1e-9 / eye_record['period']:g} Gb/s into 150 fF\n"
                   f"{eye_record['view']}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right", fontsize="small")
    return figure


def save(plt, figures, folder):
    """Writes every picture beside its target first and renames them only when all are written.

    A failure part way would otherwise leave pictures of two runs in the folder.
    """
    temporaries = {}
    try:
        for name, figure in figures.items():
            handle, temporaries[name] = tempfile.mkstemp(suffix=".png", dir=folder)
            os.close(handle)
            figure.savefig(temporaries[name], dpi=DPI)
            os.chmod(temporaries[name], 0o644)
        for name, temporary in temporaries.items():
            os.replace(temporary, Path(folder) / name)
    finally:
        for figure in figures.values():
            plt.close(figure)
        for temporary in temporaries.values():
            if os.path.exists(temporary):
                os.remove(temporary)
    return [Path(folder) / name for name in figures]


# COMMAND LINE

def bench_runs(args):
    runs = {}
    for bench in BENCHES:
        run = getattr(args, bench) or args.run
        if not run:
            raise PlotError(f"no run of the {bench} bench: give RUN or --{bench}")
        runs[bench] = Path(run)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's DCD, code and eye plots from one signoff run.")
    parser.add_argument("run", nargs="?", help="signoff run folder that holds every bench, for example build/signoff/papshift")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for dcd.png, codes.png and eye.png")
    for bench in BENCHES:
        parser.add_argument(f"--{bench}", help=f"run folder of the {bench} bench, in place of RUN")
    parser.add_argument("--corners", help="corners of the DCD plot, with commas between them (default the dcd row's)")
    args = parser.parse_args(argv)

    try:
        runs = bench_runs(args)
        row = spec_row("dcd")
        corners = args.corners.split(",") if args.corners else row.get("corners", [])
        if not corners:
            raise PlotError("no corners for the DCD plot")
        dcd = read_dcd(runs["path"], runs["path"] / "spec" / "values.csv", corners)
        codes = read_codes(runs["model"], runs["testmode"])
        eye_record = read_eye(runs["whole"])

        if not args.out.is_dir():
            raise PlotError(f"{args.out}: no such folder")
        plt = pyplot()
        figures = {"dcd.png": draw_dcd(plt, dcd, row), "codes.png": draw_codes(plt, codes),
                   "eye.png": draw_eye(plt, eye_record)}
        written = save(plt, figures, args.out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
