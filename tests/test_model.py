import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import papshift_model as model  # noqa: E402

PS = 1e-12
PERIOD = model.TEST_PERIOD


def ideal(**changes):
    """Figures with equal rising and falling paths, no divider delay, no offset and no aperture."""
    values = {field.name: 100 * PS for field in dataclasses.fields(model.BlockFigures)}
    values.update(ls_kick_b=-0.1, ls_kick_a=-0.1, div_delay_rise=0.0, div_delay_fall=0.0,
                  cmp_offset=0.0, cmp_aperture_rise=0.0, cmp_aperture_fall=0.0)
    for name in values:
        if name.startswith(("slew_", "sns_slope")):
            values[name] = 2.4e-3 / PS
        elif name.startswith("noise_"):
            values[name] = 1e-3
    values.update(changes)
    return model.BlockFigures(**values)


def centred(f, k):
    """First edge half an LSB into the sampled span, so no edge sits on a boundary."""
    start, _ = model.sampled_window(f, 0.5)
    return start + model.lsb(k) / 2


# PATH DELAY

def test_delays_add_up_along_each_edge():
    f = ideal(buf_d_rise=200 * PS, drv_last_reset=150 * PS)
    assert model.delay_rise(f) == pytest.approx(700 * PS)
    assert model.delay_fall(f) == pytest.approx(650 * PS)


def test_a_slower_falling_path_gives_positive_dcd():
    assert model.dcd(ideal(buf_db_rise=110 * PS)) == pytest.approx(10 * PS)
    assert model.dcd(ideal(ls_latch_set=110 * PS)) == pytest.approx(-10 * PS)


def test_skews_follow_the_buffer_edges():
    f = ideal(buf_db_fall=103 * PS, buf_db_rise=96 * PS)
    assert model.skew_rise(f) == pytest.approx(3 * PS)
    assert model.skew_fall(f) == pytest.approx(-4 * PS)


# CODES, EQUIVALENT TIME

@pytest.mark.parametrize("k, duty, expected", [(64, 0.5, 32), (64, 0.4, 26), (1024, 0.5, 512), (1024, 0.4, 410)])
def test_ideal_input_gives_exact_codes(k, duty, expected):
    f = ideal()
    tclk = model.equivalent_period(k)
    assert model.code(f, duty, k, tclk, centred(f, k)) == expected


def test_equivalent_period_is_one_lsb_longer():
    assert model.equivalent_period(64) == pytest.approx(2.03125e-9)
    assert model.lsb(1024) == pytest.approx(1.953125e-12)


@pytest.mark.parametrize("dcd_value, expected", [(60 * PS, 34), (-60 * PS, 30)])
def test_dcd_moves_the_code_its_own_way(dcd_value, expected):
    f = ideal()
    tclk = model.equivalent_period(64)
    assert model.code(f, 0.5, 64, tclk, centred(f, 64), dcd_value=dcd_value) == expected


def test_codes_over_phase_stay_within_one_lsb_of_the_high_time():
    f = ideal(drv_last_reset=120 * PS)
    high = model.out_high_time(f, 0.4) / model.lsb(64)
    codes = model.codes_over_phase(f, 0.4, 64, model.equivalent_period(64))
    assert set(codes) <= {math.floor(high), math.ceil(high)}
    assert all(abs(model.code_error(code, model.out_high_time(f, 0.4), 64)) < 1 for code in codes)


def test_positive_offset_shortens_the_sampled_span():
    # 9.6 mV over 2.4 mV/ps is 4 ps on each edge, so the span loses 8 ps, about 4 LSB at K = 1024
    f = ideal()
    first = centred(f, 1024)
    tclk = model.equivalent_period(1024)
    assert model.code(ideal(cmp_offset=9.6e-3), 0.5, 1024, tclk, first) == 508
    assert model.code(ideal(cmp_offset=-9.6e-3), 0.5, 1024, tclk, first) == 516


def test_later_falling_aperture_shortens_the_span():
    start, high = model.sampled_window(ideal(cmp_aperture_rise=100 * PS, cmp_aperture_fall=130 * PS), 0.5)
    assert start == pytest.approx(500 * PS)
    assert high == pytest.approx(970 * PS)


# CODES, ALIASED AND PAUSED

@pytest.mark.parametrize("tclk", [1e-9, 3e-9])
@pytest.mark.parametrize("dcd_value, allowed", [(60 * PS, {32, 64}), (-60 * PS, {0, 32})])
def test_whole_nanosecond_periods_read_few_codes(tclk, dcd_value, allowed):
    codes = model.codes_over_phase(ideal(), 0.5, 64, tclk, dcd_value=dcd_value)
    assert set(codes) == allowed
    assert codes.count(32) > len(codes) / 2


def test_even_period_samples_one_phase():
    codes = model.codes_over_phase(ideal(), 0.4, 64, 2e-9)
    assert set(codes) == {0, 64}


def test_pause_changes_the_code():
    f = ideal()
    tclk = model.equivalent_period(64)
    first = centred(f, 64)
    plain = model.code(f, 0.5, 64, tclk, first)
    paused = model.code(f, 0.5, 64, tclk, first, pause=1e-9, pause_after=31)
    assert plain == 32
    assert paused in (0, 64)


def test_pause_of_one_data_period_leaves_the_code():
    f = ideal()
    tclk = model.equivalent_period(64)
    first = centred(f, 64)
    assert model.code(f, 0.4, 64, tclk, first, pause=PERIOD, pause_after=20) == model.code(f, 0.4, 64, tclk, first)


def test_first_counted_edge_follows_the_reset_release():
    assert model.first_counted_edge(2.03125e-9, 4.015e-9, 4.515e-9, 10.015e-9) == pytest.approx(8.625e-9)
    assert model.first_counted_edge(3e-9, 4.015e-9, 4.515e-9, 10.015e-9) == pytest.approx(9.5e-9)


# WORST

def test_worst_keeps_sign_in_both_orders():
    assert model.worst([0.3, -0.8]) == -0.8
    assert model.worst([-0.8, 0.3]) == -0.8
    assert model.worst([0.9, -0.2]) == 0.9
    assert model.worst([-0.2, 0.9]) == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])


# JITTER ESTIMATES

def test_stage_jitter_is_noise_over_slew():
    assert model.stage_jitter(1e-3, 10e-3 / PS) == pytest.approx(0.1 * PS)


def test_driver_jitter_adds_stages_in_quadrature():
    f = ideal(noise_binv=3e-3, noise_hold_set=4e-3, noise_mid=0.0, noise_last=0.0,
              slew_bb_fall=10e-3 / PS, slew_y_rise=10e-3 / PS)
    assert model.jitter_drv_rise(f) == pytest.approx(0.5 * PS)


def test_comparator_jitter_takes_the_slower_edge():
    f = ideal(noise_cmp_in=1.2e-3, sns_slope_rise=2.4e-3 / PS, sns_slope_fall=1.2e-3 / PS)
    assert model.jitter_cmp_in(f) == pytest.approx(1 * PS)


# BAD FIGURES

def mapping():
    return {field.name: getattr(ideal(), field.name) for field in dataclasses.fields(model.BlockFigures)}


def test_mapping_of_good_figures_builds():
    assert model.figures_from(mapping()) == ideal()


def test_missing_figure_fails():
    figures = mapping()
    del figures["ls_latch_reset"]
    with pytest.raises(model.ModelError, match="ls_latch_reset"):
        model.figures_from(figures)


def test_unknown_figure_fails():
    figures = mapping()
    figures["ls_latch_resset"] = 1e-10
    with pytest.raises(model.ModelError, match="ls_latch_resset"):
        model.figures_from(figures)


@pytest.mark.parametrize("value", ["2.7e-10ps", "", "failed", float("nan"), float("inf"), None, True])
def test_garbled_figure_fails(value):
    figures = mapping()
    figures["drv_mid_set"] = value
    with pytest.raises(model.ModelError, match="drv_mid_set"):
        model.figures_from(figures)


@pytest.mark.parametrize("name", ["buf_d_rise", "slew_out_rise", "sns_slope_fall", "ls_latch_set"])
def test_negative_delay_or_slew_fails(name):
    with pytest.raises(model.ModelError, match=name):
        ideal(**{name: -1e-12})


def test_negative_noise_fails():
    with pytest.raises(model.ModelError, match="noise_last"):
        ideal(noise_last=-1e-4)


@pytest.mark.parametrize("k", [48, 1, 0, 64.0, True])
def test_k_must_be_a_power_of_two(k):
    with pytest.raises(model.ModelError):
        model.lsb(k)


@pytest.mark.parametrize("duty", [1.2, -0.1, "0.5", None])
def test_duty_outside_zero_to_one_fails(duty):
    with pytest.raises(model.ModelError, match="duty"):
        model.code(ideal(), duty, 64, model.equivalent_period(64), 0.0)


def test_pause_outside_the_window_fails():
    f = ideal()
    with pytest.raises(model.ModelError):
        model.code(f, 0.5, 64, model.equivalent_period(64), 0.0, pause=1e-9, pause_after=63)
