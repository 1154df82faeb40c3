import math
from dataclasses import dataclass, fields

TEST_PERIOD = 2e-9                 # test-mode data period; one LSB is TEST_PERIOD / K
POSITIVE = ("buf_", "ls_pulldown", "ls_latch", "drv_", "slew_", "sns_slope")   # figures that are never zero or less


class ModelError(ValueError):
    pass


# BLOCK FIGURES

@dataclass(frozen=True)
class BlockFigures:
    """Figures of every block at one corner, in s, V and V/s.

    Delays run between half-swing crossings: vdd/2 on DIN, D and DB, vddh/2 on
    A, B, the driver's inner nodes and OUT, vddh/16 on SNS. Slews and slopes
    are magnitudes at those crossings.
    """

    # pap_buf
    buf_d_rise: float              # DIN rising to D rising
    buf_db_fall: float             # DIN rising to DB falling
    buf_d_fall: float              # DIN falling to D falling
    buf_db_rise: float             # DIN falling to DB rising

    # pap_ls
    ls_pulldown_set: float         # D rising to A falling
    ls_latch_set: float            # A falling to B rising
    ls_pulldown_reset: float       # DB rising to B falling
    ls_latch_reset: float          # B falling to A rising
    ls_kick_b: float               # net step on B while D rises, carried for the notes
    ls_kick_a: float               # net step on A while DB rises, carried for the notes

    # pap_drv
    drv_hold_set: float            # B rising to Y rising, through the B inverter
    drv_mid_set: float             # Y rising to M falling
    drv_last_set: float            # M falling to OUT rising
    drv_hold_reset: float          # A rising to Y falling
    drv_mid_reset: float           # Y falling to M rising
    drv_last_reset: float          # M rising to OUT falling
    slew_bb_fall: float
    slew_y_rise: float
    slew_m_fall: float
    slew_out_rise: float
    slew_y_fall: float
    slew_m_rise: float
    slew_out_fall: float
    noise_binv: float              # rms at BB, the B inverter at its switching point
    noise_hold_set: float          # rms at Y, set stack at its switching point
    noise_hold_reset: float        # rms at Y, reset stack at its switching point
    noise_mid: float               # rms at M
    noise_last: float              # rms at OUT

    # pap_div
    div_delay_rise: float          # OUT rising at vddh/2 to SNS rising at vddh/16
    div_delay_fall: float
    sns_slope_rise: float
    sns_slope_fall: float

    # pap_cmp
    cmp_offset: float              # SNS less VREF at which BIT turns to one
    cmp_aperture_rise: float       # TCLK rising to the instant a rising SNS is taken
    cmp_aperture_fall: float
    noise_cmp_in: float            # rms of SNS less VRI, divider and reference network

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
            if field.name.startswith(POSITIVE) and value <= 0:
                raise ModelError(f"{field.name} is {value}, it must be positive")
            if field.name.startswith("noise_") and value < 0:
                raise ModelError(f"{field.name} is {value}, a noise voltage is never negative")


def figures_from(mapping):
    """BlockFigures from a mapping of names to numbers or numeric strings.

    Every field must be present exactly once, and no other name may appear.
    """
    names = [field.name for field in fields(BlockFigures)]
    missing = [name for name in names if name not in mapping]
    unknown = [name for name in mapping if name not in names]
    if missing or unknown:
        raise ModelError(f"block figures: missing {missing}, unknown {unknown}")
    values = {}
    for name in names:
        value = mapping[name]
        if isinstance(value, str):
            try:
                value = float(value)
            except ValueError:
                raise ModelError(f"{name} is {value!r}, not a number") from None
        values[name] = value
    return BlockFigures(**values)


# PATH DELAY

def delay_rise(f):
    """DIN rising to OUT rising: D rises, MN1 pulls A down, MP2 raises B, the hold sets OUT."""
    return (f.buf_d_rise + f.ls_pulldown_set + f.ls_latch_set
            + f.drv_hold_set + f.drv_mid_set + f.drv_last_set)


def delay_fall(f):
    """DIN falling to OUT falling: DB rises, MN2 pulls B down, MP1 raises A, the hold resets OUT."""
    return (f.buf_db_rise + f.ls_pulldown_reset + f.ls_latch_reset
            + f.drv_hold_reset + f.drv_mid_reset + f.drv_last_reset)


def dcd(f):
    """OUT high time less DIN high time."""
    return delay_fall(f) - delay_rise(f)


def skew_rise(f):
    """D rising to DB falling."""
    return f.buf_db_fall - f.buf_d_rise


def skew_fall(f):
    """D falling to DB rising."""
    return f.buf_db_rise - f.buf_d_fall


def out_high_time(f, duty, period=TEST_PERIOD, dcd_value=None):
    """OUT's high time at vddh/2 for an input of the given duty; dcd_value replaces the model's DCD."""
    return duty * period + (dcd(f) if dcd_value is None else dcd_value)


# TEST MODE

def lsb(k, period=TEST_PERIOD):
    """One code step: the data period over the window length K."""
    if isinstance(k, bool) or not isinstance(k, int) or k < 2 or k & (k - 1):
        raise ModelError(f"K is {k!r}, it must be a power of two from 2")
    return period / k


def equivalent_period(k, period=TEST_PERIOD):
    """TCLK period that moves the sampling phase by one LSB from each decision to the next."""
    return period + lsb(k, period)


def sampled_window(f, duty, period=TEST_PERIOD, dcd_value=None):
    """Start after DIN's rising crossing and length of the span in which a TCLK edge reads a one.

    SNS crosses VREF plus the offset later than OUT crosses vddh/2 by the
    divider's delay, and by the offset over SNS's slope on the rising edge; on
    the falling edge the offset makes the crossing earlier. The comparator takes
    SNS one aperture after TCLK rises, so the span opens an aperture earlier.
    """
    if isinstance(duty, bool) or not isinstance(duty, (int, float)) or not 0 <= duty <= 1:
        raise ModelError(f"duty is {duty!r}, not a fraction from 0 to 1")
    rise = delay_rise(f)
    fall = rise + out_high_time(f, duty, period, dcd_value)
    start = rise + f.div_delay_rise + f.cmp_offset / f.sns_slope_rise - f.cmp_aperture_rise
    end = fall + f.div_delay_fall - f.cmp_offset / f.sns_slope_fall - f.cmp_aperture_fall
    return start, end - start


def clock_edges(k, tclk, first, pause=0.0, pause_after=None):
    """TCLK rising edges whose decisions one window sums; the clock stops for pause after edge pause_after."""
    lsb(k)
    if not tclk > 0 or pause < 0:
        raise ModelError(f"TCLK period {tclk!r} and pause {pause!r}")
    if pause and not (isinstance(pause_after, int) and 0 <= pause_after < k - 1):
        raise ModelError(f"a pause needs an edge inside the window to follow, not {pause_after!r}")
    edges = []
    for index in range(k):
        stopped = pause if pause and index > pause_after else 0.0
        edges.append(first + index * tclk + stopped)
    return edges


def code(f, duty, k, tclk, first, pause=0.0, pause_after=None, period=TEST_PERIOD, dcd_value=None):
    """Decisions of one window that fall in OUT's high time.

    An edge reads a one when its phase past the start of the sampled span,
    taken over the data period, is shorter than the span.
    """
    start, high = sampled_window(f, duty, period, dcd_value)
    return sum((edge - start) % period < high
               for edge in clock_edges(k, tclk, first, pause, pause_after))


def code_error(code_value, high, k, period=TEST_PERIOD):
    """Code less OUT's high time, in LSB."""
    return code_value - high / lsb(k, period)


def codes_over_phase(f, duty, k, tclk, steps=256, period=TEST_PERIOD, **options):
    """Codes with the first counted edge at each of steps phases over one data period."""
    return [code(f, duty, k, tclk, step * period / steps, period=period, **options)
            for step in range(steps)]


def worst(values):
    """The value farthest from zero, with its sign; of two equal magnitudes the first wins."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst of")
    return max(values, key=abs)


def first_counted_edge(tclk, data_start, clock_start, reset_release):
    """First summed TCLK edge after DIN's first rising crossing.

    The counter sums the decisions of the K edges from the second TCLK rising
    edge after TRST_N rises.
    """
    count = math.floor((reset_release - clock_start) / tclk) + 2
    return clock_start + max(count, 0) * tclk - data_start


# JITTER ESTIMATES
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so each stage's noise comes from .noise at its switching point.

def stage_jitter(noise, slew):
    """A stage's rms timing noise: its output noise over its edge's slew at the switching point."""
    return noise / slew


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def jitter_drv_rise(f):
    """Set edge of the driver: B inverter, set stack, mid and last stages."""
    return rss([stage_jitter(f.noise_binv, f.slew_bb_fall),
                stage_jitter(f.noise_hold_set, f.slew_y_rise),
                stage_jitter(f.noise_mid, f.slew_m_fall),
                stage_jitter(f.noise_last, f.slew_out_rise)])


def jitter_drv_fall(f):
    """Reset edge of the driver: reset stack, mid and last stages."""
    return rss([stage_jitter(f.noise_hold_reset, f.slew_y_fall),
                stage_jitter(f.noise_mid, f.slew_m_rise),
                stage_jitter(f.noise_last, f.slew_out_fall)])


def jitter_cmp_in(f):
    """Comparator input: noise of SNS against VRI over the slower SNS edge."""
    return stage_jitter(f.noise_cmp_in, min(f.sns_slope_rise, f.sns_slope_fall))


def jitter_total(f):
    """Worse driver edge and the comparator input together."""
    return rss([max(jitter_drv_rise(f), jitter_drv_fall(f)), jitter_cmp_in(f)])
