import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "plots_run"
VALUES = RUN / "spec" / "values.csv"
SCRIPT = ROOT / "tools" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402

PERIOD = 1e-9
T0 = 2e-9
VDDH = 2.5
VIEW = "pap_ls and pap_drv extracted, the rest schematic"


# DCD STATISTICS

@pytest.mark.parametrize("samples", [[-4.0, -2.0, 0.0, 2.0], [2.0, 0.0, -2.0, -4.0]])
def test_mean_and_three_sigma_of_known_samples(samples):
    mean, sigma, low, high = plots.three_sigma(samples)
    assert mean == pytest.approx(-1.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    assert low == pytest.approx(-1.0 - 3 * math.sqrt(20 / 3))
    assert high == pytest.approx(-1.0 + 3 * math.sqrt(20 / 3))


def test_one_sample_has_no_sigma():
    with pytest.raises(plots.PlotError, match="two samples"):
        plots.three_sigma([3.0])


def test_dcd_samples_of_a_run_in_sample_order():
    dcd = plots.read_dcd(RUN, VALUES, ["tt"])
    tt = dcd["corners"]["tt"]
    assert tt["samples"] == [2.09575, -5.18299, -6.37236]
    assert tt["mean"] == pytest.approx(-3.1532, abs=1e-4)
    assert tt["low"] == pytest.approx(-16.90657, abs=1e-4)
    assert tt["high"] == pytest.approx(10.60017, abs=1e-4)
    assert dcd["view"] == VIEW


@pytest.mark.parametrize("values", [VALUES, CASES / "plots_values_swapped.csv"])
def test_bounds_read_in_either_order(values):
    low, high, count = plots.dcd_bounds(values)["tt"]
    assert (low, high, count) == (pytest.approx(-16.90657), pytest.approx(10.60017), 3)


# MISSING OR GARBLED INPUTS

def test_corner_without_samples_fails():
    with pytest.raises(plots.PlotError, match="no dcd samples at ss_hot"):
        plots.read_dcd(RUN, VALUES, ["tt", "ss_hot"])


def test_corner_without_bounds_fails():
    with pytest.raises(plots.PlotError, match="no dcd bounds at ff_hot"):
        plots.read_dcd(RUN, VALUES, ["ff_hot"])


def test_bounds_of_another_run_fail():
    with pytest.raises(plots.PlotError, match="not of one run"):
        plots.read_dcd(RUN, CASES / "plots_values_other_run.csv", ["tt"])


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "missing.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(plots.PlotError, match=name):
        plots.dcd_bounds(CASES / name)


@pytest.mark.parametrize("name, message", [("missing.json", "no such file"),
                                           ("plots_blocks_short.json", "cmp_aperture_fall"),
                                           ("wrdata_garbled.dat", "not JSON")])
def test_missing_or_garbled_blocks_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_blocks(CASES / name)


def test_blocks_that_do_not_give_the_printed_codes_fail():
    f = plots.read_blocks(RUN / "spec" / "model" / "tt" / "blocks.json")
    with pytest.raises(plots.PlotError, match="code_k1024_d40 = 410"):
        plots.check_printed_codes(f, CASES / "plots_command_other_run.log")


def test_testmode_log_without_code_fails():
    with pytest.raises(plots.PlotError, match="no value for code"):
        plots.testmode_points(CASES / "plots_testmode_no_code" / "spec" / "testmode")


def test_whole_record_with_a_bad_line_fails():
    with pytest.raises(plots.PlotError, match="whole.dat:3"):
        plots.read_eye(CASES / "plots_whole_garbled")


@pytest.mark.parametrize("arguments, message", [([], "give RUN"), (["{run}"], "values.csv: no such file")])
def test_script_draws_nothing_without_its_inputs(tmp_path, arguments, message):
    (tmp_path / "run").mkdir()
    arguments = [argument.format(run=tmp_path / "run") for argument in arguments]
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
    assert not list(tmp_path.glob("*.png"))


# TEST-MODE CODES

def test_codes_of_a_run():
    codes = plots.read_codes(RUN, RUN)
    assert codes["points"] == [(0.4, 25.0, pytest.approx(794.113e-12)), (0.5, 32.0, pytest.approx(997.84e-12))]
    duties, curve = codes["curves"][64]
    assert curve[np.argmin(np.abs(duties - 0.5))] == 32
    assert curve[np.argmin(np.abs(duties - 0.4))] == 25
    assert codes["view"] == VIEW


# EYE

def square_wave(pattern, delay, edge=60e-12, step=5e-12):
    """OUT with straight edges that cross VDDH/2 at each bit boundary plus delay, data from T0."""
    levels = [int(bit) * VDDH for bit in pattern]
    points = [(0.0, levels[0])]
    for index in range(1, len(pattern)):
        if levels[index] != levels[index - 1]:
            middle = T0 + index * PERIOD + delay
            points += [(middle - edge / 2, levels[index - 1]), (middle + edge / 2, levels[index])]
    stop = T0 + (len(pattern) + 3) * PERIOD
    points.append((stop, levels[-1]))
    time = np.arange(0, stop, step)
    return time, np.interp(time, *zip(*points))


PATTERN = "0110100111010010"
DELAY = 137e-12


def eye_crossings(phase, traces):
    return np.concatenate([plots.bits.crossings(phase, trace, VDDH / 2) for trace in traces])


def test_eye_centred_on_the_latency_crosses_half_a_bit_from_its_centre():
    time, out = square_wave(PATTERN, DELAY)
    bits = np.array([int(bit) for bit in PATTERN])
    latency = plots.bits.eye_latency(time, out, T0, PERIOD, bits, VDDH)
    assert latency == pytest.approx(DELAY, abs=1e-12)
    phase, traces = plots.eye(time, out, T0, PERIOD, len(PATTERN), latency)
    crossings = eye_crossings(phase, traces)
    assert len(crossings) >= 4
    assert np.abs(np.abs(crossings) - PERIOD / 2).max() < 1e-12
    assert (crossings < 0).any() and (crossings > 0).any()


def test_eye_without_latency_crosses_at_the_delay():
    time, out = square_wave(PATTERN, DELAY)
    phase, traces = plots.eye(time, out, T0, PERIOD, len(PATTERN), 0.0)
    crossings = eye_crossings(phase, traces)
    early, late = crossings[crossings < 0], crossings[crossings > 0]
    assert early == pytest.approx(np.full(len(early), DELAY - PERIOD / 2), abs=1e-12)
    assert late == pytest.approx(np.full(len(late), DELAY + PERIOD / 2), abs=1e-12)


def test_eye_beyond_the_record_fails():
    time, out = square_wave(PATTERN, DELAY)
    with pytest.raises(plots.PlotError, match="record spans"):
        plots.eye(time, out, T0, PERIOD, len(PATTERN) + 8, DELAY)


# RECORDS

def test_supply_from_a_deck_that_sets_it_twice_alike():
    assert plots.deck_parameter(CASES / "plots_whole_garbled" / "spec" / "whole" / "tt" / "run.sp", "vddh") == 2.5


def test_view_names_the_extracted_cells():
    assert plots.view(RUN / "spec" / "model" / "tt" / "cells.spice") == VIEW
    assert plots.view(CASES / "plots_cells_schematic" / "cells.spice") == "every cell schematic"


def test_runs_of_different_views_fail():
    with pytest.raises(plots.PlotError, match="differ"):
        plots.common_view([CASES / "plots_cells_schematic", RUN / "spec" / "model" / "tt"])
