import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "bench" / "model"
sys.path.insert(0, str(ROOT / "model"))

import papshift_model as model  # noqa: E402

PS, MV, FS = 1e12, 1e3, 1e15

# TEST-MODE SCHEDULE of bench/testmode.sp, at the half swing of each source's ramp
DATA_START = 4.015e-9
CLOCK_START = 4.515e-9
RESET_RELEASE = 10.015e-9
TEST_TCLK = 2.03125e-9
ALIAS_DUTIES = (0.5, 0.4, 0.3)          # duties of bench/alias.sp in make alias-run

# APERTURE SWEEPS
WARM_UP = 2                        # cycles before the first one that counts
COARSE = np.linspace(-100e-12, 400e-12, 12)
FINE_SPAN = 30e-12
FINE_STEPS = 16

# NOISE
NOISE_BAND = (1e3, 1e11)           # Hz
BISECTIONS = 40


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Environment:
    workdir: Path
    header: Path
    netlist: Path
    vdd: float
    vddh: float


def environment(env=os.environ):
    """Paths and supplies that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH"]
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff sim or run")
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    supplies = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDH"):
        try:
            value = float(env[name])
        except ValueError:
            raise BenchError(f"{name} is {env[name]!r}") from None
        if not value > 0:
            raise BenchError(f"{name} is {value}")
        supplies.append(value)
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    return Environment(workdir, header, netlist, *supplies)


# DECKS

def includes(env):
    return [f".include {env.header}", f".include {env.netlist}",
            f".include {ROOT / 'bench' / 'drivers.inc'}", f".include {DECKS / 'sources.inc'}"]


def compose(template, env, params=None, tail=()):
    """One of the model's decks with the corner, the cells and the bench's own lines."""
    lines = Path(template).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    params = [f".param {name}={value!r}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], *includes(env), *params, *body, *tail, ".end", ""])


def top_level():
    """The papshift subcircuit of ip/papshift.sp, without its includes."""
    lines = (ROOT / "ip" / "papshift.sp").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt papshift")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends papshift")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError("ip/papshift.sp: no single papshift subcircuit")
    return lines[starts[0]:ends[0] + 1]


def adapt(deck, env):
    """A project deck from bench/ with the corner and the cells in place of its includes.

    The ip/ files give way to signoff's netlist, which holds pap_ls and pap_drv
    extracted and the other cells from their schematics.
    """
    deck = Path(deck)
    lines, cells = [], False
    for line in deck.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = match.group(1)
        if target.startswith("../ip/"):
            if not cells:
                lines += [f".include {env.header}", f".include {env.netlist}"]
                cells = True
            if target == "../ip/papshift.sp":
                lines += top_level()
        elif target == "drivers.inc":
            lines.append(f".include {ROOT / 'bench' / 'drivers.inc'}")
        else:
            raise BenchError(f"{deck}: unexpected include {target}")
    if not cells:
        raise BenchError(f"{deck}: includes no cell")
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(env, name, text):
    """Runs one deck with ngspice in the bench's folder and returns its log."""
    deck = env.workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=env.workdir,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    log = result.stdout + result.stderr
    (env.workdir / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {name}.log")
    return log


def measures(log, names, deck="deck"):
    """Values printed as 'name = number' for every name asked for; any other outcome fails."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([\w.]+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{deck}: {name} is {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is {value}")
        if name in found and found[name] != value:
            raise BenchError(f"{deck}: {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def run_deck(env, name, text, names):
    return measures(simulate(env, name, text), names, name)


# WAVEFORMS

def read_columns(path, count):
    """Time and count vectors of a wrdata file written with one scale and vector names."""
    path = Path(path)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count + 1 or data.shape[0] < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {count + 1} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite values or time not increasing")
    return [data[:, column] for column in range(count + 1)]


def crossings(time, values, level, rising):
    """Times at which values crosses level in one direction, interpolated."""
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def aperture_from(samples):
    """Instant after TCLK at which an SNS edge stops being taken, from (edge delay, taken) pairs.

    Edges crossing before the instant are taken and later ones are not, so the
    two sets must not overlap and the sweep must hold both.
    """
    taken = [delay for delay, new in samples if new]
    missed = [delay for delay, new in samples if not new]
    if not taken or not missed:
        raise BenchError(f"the sweep did not cross the aperture ({len(taken)} taken, {len(missed)} missed)")
    if max(taken) >= min(missed):
        raise BenchError("an edge was taken after one that was missed: decisions not monotonic")
    return (max(taken) + min(missed)) / 2


# BLOCK BENCHES

def run_path(env):
    names = ["tpd_rise_ps", "tpd_fall_ps", "dcd_ps", "skew_rise_ps", "skew_fall_ps"]
    return run_deck(env, "path", adapt(ROOT / "bench" / "path.sp", env), names)


def run_buffer(env):
    names = ["buf_d_rise", "buf_db_fall", "buf_d_fall", "buf_db_rise"]
    return run_deck(env, "buf", compose(DECKS / "buf.sp", env), names)


def run_latch(env):
    names = ["ls_pulldown_set", "ls_latch_set", "ls_pulldown_reset", "ls_latch_reset", "ls_kick_b", "ls_kick_a"]
    return run_deck(env, "ls", compose(DECKS / "ls.sp", env), names)


def run_driver(env):
    names = ["drv_hold_set", "drv_mid_set", "drv_last_set", "drv_hold_reset", "drv_mid_reset",
             "drv_last_reset", "slew_bb_fall", "slew_y_rise", "slew_m_fall", "slew_out_rise",
             "slew_y_fall", "slew_m_rise", "slew_out_fall"]
    return run_deck(env, "drv", compose(DECKS / "drv.sp", env), names)


def run_divider(env):
    names = ["div_delay_rise", "div_delay_fall", "sns_slope_rise", "sns_slope_fall", "source_rise", "source_fall"]
    return run_deck(env, "div", compose(DECKS / "div.sp", env), names)


def run_offset(env):
    """bench/offset.sp at this corner; its 1000 mV marks a ramp that never flipped BIT."""
    vos_mv = run_deck(env, "offset", adapt(ROOT / "bench" / "offset.sp", env), ["vos_mv"])["vos_mv"]
    if abs(vos_mv) >= 1e3:
        raise BenchError("offset: BIT did not turn from zero to one on the ramp")
    return vos_mv / MV


def aperture_source(targets, delays, vddh, first_clock):
    """PWL for the OUT source: edge j makes OUT cross vddh/2 targets[j] after TCLK edge j.

    Even edges rise and odd edges fall at OUT; the source inverts, and its
    input ramps take 30 ps.
    """
    points, level = [(0.0, vddh)], vddh
    for index, target in enumerate(targets):
        rising = index % 2 == 0
        start = first_clock + index * TEST_TCLK + target - delays[rising] - 15e-12
        if start <= points[-1][0]:
            raise BenchError("aperture source: edges out of order")
        points += [(start, level), (start + 30e-12, vddh - level)]
        level = vddh - level
    return "VOS outs 0 pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def sweep(env, name, targets, delays, shifts):
    """One aperture run; (edge delay, taken) pairs for rising and for falling SNS edges.

    An edge's delay is its SNS crossing of VREF plus the offset after TCLK,
    taken as OUT's crossing plus the divider's delay and the offset over SNS's
    slope. SNS itself is not read, because the kickback moves it and can make
    it cross twice when an edge arrives during a decision.
    """
    clock_start = 1e-9
    first_clock = clock_start + 15e-12 + 25e-12
    stop = clock_start + (len(targets) + 1) * TEST_TCLK
    out_targets = [target - shifts[index % 2 == 0] for index, target in enumerate(targets)]
    tail = [aperture_source(out_targets, delays, env.vddh, first_clock),
            f".tran 5p {stop:.6e}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.dat v(tclk) v(out) v(bit)", "quit", ".endc"]
    simulate(env, name, compose(DECKS / "aperture.sp", env,
                                {"tclk_start": clock_start, "tclk_period": TEST_TCLK}, tail))
    time, tclk, out, bit = read_columns(env.workdir / f"{name}.dat", 3)
    clocks = crossings(time, tclk, env.vdd / 2, True)
    if len(clocks) < len(targets):
        raise BenchError(f"{name}: {len(clocks)} TCLK edges for {len(targets)} cycles")
    edges = {True: crossings(time, out, env.vddh / 2, True), False: crossings(time, out, env.vddh / 2, False)}
    samples = {True: [], False: []}
    for index in range(WARM_UP, len(targets)):
        rising = index % 2 == 0
        clock = clocks[index]
        near = edges[rising][np.abs(edges[rising] - clock - out_targets[index]) < TEST_TCLK / 3]
        if len(near) != 1:
            raise BenchError(f"{name}: cycle {index} has {len(near)} OUT edges near its target")
        decision = np.interp(clock + 0.75 * TEST_TCLK, time, bit)
        if 0.1 * env.vdd < decision < 0.9 * env.vdd:
            raise BenchError(f"{name}: cycle {index} left BIT at {decision:.3f} V")
        samples[rising].append((near[0] - clock + shifts[rising], (decision > env.vdd / 2) == rising))
    return samples


def run_aperture(env, figures, source):
    """Coarse then fine sweep of SNS edges across TCLK's rising edge."""
    delays = {True: source["source_rise"], False: source["source_fall"]}
    shifts = {True: figures["div_delay_rise"] + figures["cmp_offset"] / figures["sns_slope_rise"],
              False: figures["div_delay_fall"] - figures["cmp_offset"] / figures["sns_slope_fall"]}
    far = TEST_TCLK / 2
    targets = [far] * WARM_UP + [value for value in COARSE for _ in range(2)]
    coarse = sweep(env, "aperture_coarse", targets, delays, shifts)
    centre = {rising: aperture_from(coarse[rising]) for rising in (True, False)}

    # the coarse run gives the real TCLK and source delays, so the fine edges land where asked
    placed = {rising: np.mean([delay for delay, _ in coarse[rising]]) - np.mean(COARSE)
              for rising in (True, False)}
    targets = [far] * WARM_UP
    for step in np.linspace(-FINE_SPAN, FINE_SPAN, FINE_STEPS):
        targets += [centre[True] + step - placed[True], centre[False] + step - placed[False]]
    fine = sweep(env, "aperture_fine", targets, delays, shifts)
    return aperture_from(fine[True]), aperture_from(fine[False])


NOISE_CASES = {
    # case: sources, swept source, node at its switching point
    "last": (["VA a 0 0", "VB b 0 0", "VFM xdrv.m 0 dc 0 ac 1"], "vfm", "out"),
    "mid": (["VA a 0 0", "VB b 0 0", "VFY xdrv.y 0 dc 0 ac 1"], "vfy", "xdrv.m"),
    "hold_set": (["VA a 0 0", "VB b 0 0", "VFB xdrv.bb 0 dc 0 ac 1", "VFM xdrv.m 0 {vddh}"], "vfb", "xdrv.y"),
    "hold_reset": (["VA a 0 dc 0 ac 1", "VB b 0 0", "VFM xdrv.m 0 0"], "va", "xdrv.y"),
    "binv": (["VA a 0 0", "VB b 0 dc 0 ac 1", "VFY xdrv.y 0 {vddh/2}"], "vb", "xdrv.bb"),
}


def noise_deck(env, case):
    """Holds one driver stage's input where its output sits at vddh/2, then runs .noise there.

    The hold's keeper makes the whole driver bistable at DC, so the stage's
    input is held from a source, and for the hold M stays where it is until Y
    has crossed, so the keeper opposes the edge.
    """
    sources, swept, node = NOISE_CASES[case]
    low, high = NOISE_BAND
    tail = sources + [
        ".control",
        "set lo = 0", f"set hi = {env.vddh!r}", f"set target = {env.vddh / 2!r}",
        f"repeat {BISECTIONS}",
        "  let middle = ($lo + $hi) / 2", '  set middle = "$&middle"',
        f"  alter {swept} dc = $middle", "  op",
        f"  if v({node}) < $target", "    set hi = $middle", "  else", "    set lo = $middle", "  end",
        "end",
        f"let switch_point = v({node})", "print switch_point",
        f"noise v({node}) {swept} dec 10 {low:g} {high:g}", "print onoise_total", "quit", ".endc"]
    return compose(DECKS / "noise.sp", env, tail=tail)


def run_noise(env):
    """rms noise of each driver stage at its switching point and of the comparator input."""
    noise = {}
    for case in NOISE_CASES:
        values = run_deck(env, f"noise_{case}", noise_deck(env, case), ["switch_point", "onoise_total"])
        if abs(values["switch_point"] - env.vddh / 2) > 1e-3:
            raise BenchError(f"noise_{case}: stage output at {values['switch_point']:.4f} V, not vddh/2")
        noise[f"noise_{case}"] = values["onoise_total"]

    # OUT is held from a source, so only the divider, the reference network and the comparator count
    low, high = NOISE_BAND
    tail = ["VA a 0 0", "VB b 0 0", "VFO out 0 dc {vddh/2} ac 1", ".control", "op",
            f"noise v(sns, xcmp.vri) vfo dec 10 {low:g} {high:g}", "print onoise_total", "quit", ".endc"]
    values = run_deck(env, "noise_cmp_in", compose(DECKS / "noise.sp", env, tail=tail), ["onoise_total"])
    noise["noise_cmp_in"] = values["onoise_total"]
    for name, value in noise.items():
        if not value > 0:
            raise BenchError(f"{name} is {value}, not a positive rms voltage")
    return noise


# MODEL FIGURES

def block_figures(env):
    path = run_path(env)
    figures = {**run_buffer(env), **run_latch(env), **run_driver(env)}
    source = run_divider(env)
    figures.update({name: value for name, value in source.items() if not name.startswith("source_")})
    figures["cmp_offset"] = run_offset(env)
    figures["cmp_aperture_rise"], figures["cmp_aperture_fall"] = run_aperture(env, figures, source)
    figures.update(run_noise(env))
    return model.figures_from(figures), path


def write_blocks(workdir, f):
    """The block figures that fed the model, by field name in SI units, as a record of the run."""
    path = Path(workdir) / "blocks.json"
    try:
        path.write_text(json.dumps(dataclasses.asdict(f), indent=1) + "\n")
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    return path


def report(f, path):
    """The model's figures as (name, value) pairs, in ps, mV and fs."""
    rows = [
        ("delay_rise_ps", model.delay_rise(f) * PS),
        ("delay_fall_ps", model.delay_fall(f) * PS),
        ("dcd_ps", model.dcd(f) * PS),
        ("path_delay_rise_ps", path["tpd_rise_ps"]),
        ("path_delay_fall_ps", path["tpd_fall_ps"]),
        ("path_dcd_ps", path["dcd_ps"]),
        ("dcd_error_ps", model.dcd(f) * PS - path["dcd_ps"]),
        ("skew_rise_ps", model.skew_rise(f) * PS),
        ("skew_fall_ps", model.skew_fall(f) * PS),
        ("path_skew_rise_ps", path["skew_rise_ps"]),
        ("path_skew_fall_ps", path["skew_fall_ps"]),

        # block figures
        ("buf_rise_ps", f.buf_d_rise * PS),
        ("buf_fall_ps", f.buf_db_rise * PS),
        ("pulldown_set_ps", f.ls_pulldown_set * PS),
        ("latch_set_ps", f.ls_latch_set * PS),
        ("pulldown_reset_ps", f.ls_pulldown_reset * PS),
        ("latch_reset_ps", f.ls_latch_reset * PS),
        ("kick_b_mv", f.ls_kick_b * MV),
        ("kick_a_mv", f.ls_kick_a * MV),
        ("drv_set_ps", (f.drv_hold_set + f.drv_mid_set + f.drv_last_set) * PS),
        ("drv_reset_ps", (f.drv_hold_reset + f.drv_mid_reset + f.drv_last_reset) * PS),
        ("div_delay_rise_ps", f.div_delay_rise * PS),
        ("div_delay_fall_ps", f.div_delay_fall * PS),
        ("sns_slope_rise_mv_per_ps", f.sns_slope_rise * MV / PS),
        ("sns_slope_fall_mv_per_ps", f.sns_slope_fall * MV / PS),
        ("cmp_offset_mv", f.cmp_offset * MV),
        ("aperture_rise_ps", f.cmp_aperture_rise * PS),
        ("aperture_fall_ps", f.cmp_aperture_fall * PS),
    ]

    # codes at the test-mode bench's phase
    for k in (64, 1024):
        tclk = model.equivalent_period(k)
        first = model.first_counted_edge(tclk, DATA_START, CLOCK_START, RESET_RELEASE)
        for duty in (0.5, 0.4):
            value = model.code(f, duty, k, tclk, first)
            error = model.code_error(value, model.out_high_time(f, duty), k)
            rows += [(f"code_k{k}_d{round(duty * 100)}", value),
                     (f"code_error_k{k}_d{round(duty * 100)}_lsb", error)]

    # quantization over the sampling phase
    codes = model.codes_over_phase(f, 0.5, 64, model.equivalent_period(64))
    errors = [model.code_error(value, model.out_high_time(f, 0.5), 64) for value in codes]
    rows += [("code_k64_d50_min", min(codes)), ("code_k64_d50_max", max(codes)),
             ("code_error_k64_d50_worst_lsb", model.worst(errors))]

    # aliased periods with 60 ps of DCD either way
    for tclk, label in ((1e-9, "t1ns"), (3e-9, "t3ns")):
        first = model.first_counted_edge(tclk, DATA_START, CLOCK_START, RESET_RELEASE)
        for dcd_value, sign in ((60e-12, "p60"), (-60e-12, "m60")):
            name = f"code_{label}_dcd_{sign}"
            codes = model.codes_over_phase(f, 0.5, 64, tclk, dcd_value=dcd_value)
            rows += [(name, model.code(f, 0.5, 64, tclk, first, dcd_value=dcd_value)),
                     (f"{name}_min", min(codes)), (f"{name}_max", max(codes))]

    # the transistor run of make alias-run, at the model's own DCD
    first = model.first_counted_edge(3e-9, DATA_START, CLOCK_START, RESET_RELEASE)
    for duty in ALIAS_DUTIES:
        rows.append((f"code_t3ns_d{round(duty * 100)}", model.code(f, duty, 64, 3e-9, first)))

    # TCLK stopped for 1 ns after the 32nd decision
    first = model.first_counted_edge(TEST_TCLK, DATA_START, CLOCK_START, RESET_RELEASE)
    paused = model.code(f, 0.5, 64, TEST_TCLK, first, pause=1e-9, pause_after=31)
    rows += [("code_pause", paused),
             ("code_error_pause_lsb", model.code_error(paused, model.out_high_time(f, 0.5), 64))]

    rows += [("jitter_est_drv_rise_fs", model.jitter_drv_rise(f) * FS),
             ("jitter_est_drv_fall_fs", model.jitter_drv_fall(f) * FS),
             ("jitter_est_cmp_in_fs", model.jitter_cmp_in(f) * FS),
             ("jitter_est_total_fs", model.jitter_total(f) * FS)]
    return rows


def main():
    try:
        env = environment()
        f, path = block_figures(env)
        write_blocks(env.workdir, f)
        rows = report(f, path)
    except (BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
