import dataclasses
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "model" / "run.py"

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """
Measurements for Transient Analysis
buf_d_rise          =  1.998640e-10 targ=  1.220010e-08 trig=  1.200024e-08
buf_db_fall         =  1.979700e-10 targ=  1.219820e-08 trig=  1.200024e-08
switch_point = 1.2499381190e+00
"""


def fake_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    return bench.Environment(tmp_path, header, netlist, 1.2, 2.5)


# MEASURES

def test_measures_read_known_values():
    values = bench.measures(LOG, ["buf_d_rise", "buf_db_fall", "switch_point"])
    assert values["buf_d_rise"] == pytest.approx(199.864e-12)
    assert values["buf_db_fall"] == pytest.approx(197.97e-12)
    assert values["switch_point"] == pytest.approx(1.2499381190)


def test_missing_measure_fails():
    with pytest.raises(bench.BenchError, match="buf_d_fall"):
        bench.measures(LOG, ["buf_d_rise", "buf_d_fall"])


@pytest.mark.parametrize("text", ["failed", "nan", "1.2e-10x"])
def test_failed_or_garbled_measure_fails(text):
    with pytest.raises(bench.BenchError, match="dcd_ps"):
        bench.measures(f"dcd_ps              =   {text}\n", ["dcd_ps"])


def test_measure_printed_twice_with_two_values_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.measures("dcd_ps = 1.0\ndcd_ps = 2.0\n", ["dcd_ps"])


# CROSSINGS AND APERTURE

def test_crossings_of_a_triangle():
    time = np.linspace(0, 4e-9, 4001)
    values = np.interp(time, [0, 1e-9, 3e-9, 4e-9], [-1, 1, -1, 1])
    assert bench.crossings(time, values, 0.5, True) == pytest.approx([0.75e-9, 3.75e-9], abs=1e-15)
    assert bench.crossings(time, values, 0.5, False) == pytest.approx([1.5e-9], abs=1e-15)


def test_aperture_sits_between_the_last_taken_and_first_missed_edge():
    samples = [(90e-12, True), (100e-12, True), (110e-12, False), (120e-12, False)]
    assert bench.aperture_from(samples) == pytest.approx(105e-12)
    assert bench.aperture_from(samples[::-1]) == pytest.approx(105e-12)


@pytest.mark.parametrize("samples", [
    [(90e-12, True), (100e-12, True)],
    [(90e-12, False), (100e-12, False)],
    [(90e-12, True), (100e-12, False), (110e-12, True)],
    [],
])
def test_aperture_sweep_that_misses_or_reverses_fails(samples):
    with pytest.raises(bench.BenchError):
        bench.aperture_from(samples)


def test_aperture_source_places_each_edge():
    line = bench.aperture_source([100e-12, 200e-12], {True: 300e-12, False: 400e-12}, 2.5, 1e-9)
    times = [float(field) for field in line.split("(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(1e-9 + 100e-12 - 300e-12 - 15e-12)
    assert times[3] == pytest.approx(1e-9 + bench.TEST_TCLK + 200e-12 - 400e-12 - 15e-12)


def test_aperture_source_out_of_order_fails():
    with pytest.raises(bench.BenchError):
        bench.aperture_source([0.0, -2.5e-9], {True: 0.0, False: 0.0}, 2.5, 1e-9)


# WAVEFORM FILES

def test_columns_read_a_good_file():
    time, first, second = bench.read_columns(CASES / "wrdata_vecnames.dat", 2)
    assert time[-1] == pytest.approx(3e-12)
    assert second[1] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["wrdata_vecnames_garbled.dat", "wrdata_vecnames_backwards.dat", "missing.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / name, 2)


def test_wrong_column_count_fails():
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(CASES / "wrdata_vecnames.dat", 3)


# DECKS

def test_path_deck_takes_the_cells_from_signoff(tmp_path):
    text = bench.adapt(ROOT / "bench" / "path.sp", fake_environment(tmp_path))
    assert "../ip/" not in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert ".subckt papshift DIN EN TCLK VREF OUT BIT VDD VDDH VSS" in text
    assert text.splitlines()[0] == (ROOT / "bench" / "path.sp").read_text().splitlines()[0]


def test_deck_with_a_foreign_include_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unexpected include"):
        bench.adapt(CASES / "deck_foreign_include.sp", fake_environment(tmp_path))


def test_model_deck_keeps_its_title_and_ends_once(tmp_path):
    text = bench.compose(ROOT / "bench" / "model" / "buf.sp", fake_environment(tmp_path), {"tclk": 3e-9})
    lines = text.splitlines()
    assert lines[0].startswith("papshift model, pap_buf")
    assert ".param tclk=3e-09" in lines
    assert [line.lower() for line in lines].count(".end") == 1


# BLOCK FIGURES RECORD

def test_block_figures_are_recorded_by_name_in_si_units(tmp_path):
    names = [field.name for field in dataclasses.fields(bench.model.BlockFigures)]
    values = {name: (index + 1) * 1e-12 for index, name in enumerate(names)}
    values.update(buf_d_rise=199.864e-12, cmp_offset=-2.5e-3)
    path = bench.write_blocks(tmp_path, bench.model.BlockFigures(**values))
    assert path == tmp_path / "blocks.json"
    record = json.loads(path.read_text())
    assert list(record) == names
    assert record["buf_d_rise"] == 199.864e-12
    assert record["cmp_offset"] == -2.5e-3
    assert bench.model.figures_from(record) == bench.model.BlockFigures(**values)


def test_block_figures_into_a_missing_folder_fail(tmp_path):
    values = {field.name: 1e-12 for field in dataclasses.fields(bench.model.BlockFigures)}
    with pytest.raises(bench.BenchError, match="blocks.json"):
        bench.write_blocks(tmp_path / "missing", bench.model.BlockFigures(**values))


# ENVIRONMENT

def test_bench_outside_signoff_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env, cwd=tmp_path, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "2.5"}
    with pytest.raises(bench.BenchError, match="cells.spice"):
        bench.environment(env)


def test_garbled_supply_fails(tmp_path):
    env = fake_environment(tmp_path)
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(env.header),
              "SIGNOFF_NETLIST": str(env.netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "2.5V"}
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDDH"):
        bench.environment(values)
