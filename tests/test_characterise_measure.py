# ----------------------------------------------------------------------------
# test_characterise_measure.py  Crossings, slews and charges of hand-built waves
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from imsep.characterise.measure import MeasureError, capacitance, crossing, crossings, delay, delivered, settled, slew

VDD  = 1.2
NS   = 1e-9
UA   = 1e-6
MA   = 1e-3
TIME = np.linspace(0, 6 * NS, 601)


def near(expected, rel=1e-9):
    """Relative match only: pytest's default absolute 1e-12 would swallow pC and fF."""
    return pytest.approx(expected, rel=rel, abs=1e-24)


def wave(*points):
    """A piecewise straight wave through (ns, value) corners, sampled every 10 ps."""
    corners, values = zip(*points)
    return TIME, np.interp(TIME, np.array(corners) * NS, values)


# Two rising edges, the first fast and the second slow, and the reverse
FAST_SLOW = wave((0, 0), (1, VDD), (2, VDD), (3, 0), (4, 0), (6, VDD))
SLOW_FAST = wave((0, 0), (2, VDD), (3, VDD), (4, 0), (5, 0), (6, VDD))


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    time, values = wave((0, 0), (1, VDD), (2, VDD))
    assert crossings(time, values, 0.3, "rise") == near([0.25 * NS])
    assert crossings(time, values, 0.3, "fall") == []


def test_crossings_in_each_sense():
    time, values = FAST_SLOW
    assert crossings(time, values, 0.3, "rise") == near([0.25 * NS, 4.5 * NS])
    assert crossings(time, values, 0.3, "fall") == near([2.75 * NS])


@pytest.mark.parametrize("shape, first, last", [(FAST_SLOW, 0.5, 5.0), (SLOW_FAST, 1.0, 5.5)])
def test_first_and_last_crossing(shape, first, last):
    time, values = shape
    assert crossing(time, values, 0.6, "rise") == near(first * NS)
    assert crossing(time, values, 0.6, "rise", last=True) == near(last * NS)


@pytest.mark.parametrize("shape, first, last", [(FAST_SLOW, 0.5, 5.0), (SLOW_FAST, 1.0, 5.5)])
def test_first_and_last_crossing_mirrored(shape, first, last):
    time, values = shape
    assert crossing(time, VDD - values, 0.6, "fall") == near(first * NS)
    assert crossing(time, VDD - values, 0.6, "fall", last=True) == near(last * NS)


def test_crossing_after():
    time, values = FAST_SLOW
    assert crossing(time, values, 0.6, "rise", after=1 * NS) == near(5 * NS)
    with pytest.raises(MeasureError, match="never rises"):
        crossing(time, values, 0.6, "rise", after=5.1 * NS)


def test_level_just_below_the_top_is_crossed():
    time, values = wave((0, 0), (1, VDD), (2, VDD))
    assert crossing(time, values, VDD - 1e-6, "rise") == near((1 - 1e-6 / VDD) * NS)


def test_level_just_above_the_top_raises():
    time, values = wave((0, 0), (1, VDD), (2, VDD))
    with pytest.raises(MeasureError, match="never rises"):
        crossing(time, values, VDD + 1e-6, "rise")


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def test_delay_source_rising_output_falling():
    time, source = wave((0, 0), (1, 0), (2, VDD), (5, VDD))
    _, output = wave((0, 0), (0.5, VDD), (2, VDD), (4, 0), (5, 0))
    assert delay(time, source, output, VDD, "rise", "fall", 50) == near(1.5 * NS)
    assert delay(time, source, output, VDD, "rise", "rise", 50) == near(-1.25 * NS)


def test_delay_source_falling_output_rising():
    time, source = wave((0, VDD), (1, VDD), (3, 0), (5, 0))
    _, output = wave((0, 0), (2, 0), (3, VDD), (5, VDD))
    assert delay(time, source, output, VDD, "fall", "rise", 50) == near(0.5 * NS)
    assert delay(time, source, output, VDD, "fall", "rise", 20) == near(-0.4 * NS)


def test_delay_takes_the_first_source_and_last_output_crossing():
    time, source = FAST_SLOW
    _, output = SLOW_FAST
    assert delay(time, source, output, VDD, "rise", "rise", 50) == near(5.5 * NS - 0.5 * NS)
    assert delay(time, output, source, VDD, "rise", "rise", 50) == near(5.0 * NS - 1.0 * NS)


def test_negative_delay():
    time, source = wave((0, 0), (1.5, 0), (2.5, VDD), (4, VDD))
    _, output = wave((0, VDD), (1, VDD), (2, 0), (4, 0))
    assert delay(time, source, output, VDD, "rise", "fall", 50) == near(-0.5 * NS)


def test_delay_of_an_exponential():
    tau = 0.1 * NS
    time = np.linspace(0, 20 * tau, 20001)
    source = np.where(time > 0, VDD, 0.0)
    output = VDD * np.exp(-time / tau)
    step = time[1]
    assert delay(time, source, output, VDD, "rise", "fall", 50) == near(tau * math.log(2) - step / 2, rel=1e-4)


@pytest.mark.parametrize("pct", [0, 100, -5, 150])
def test_delay_threshold_outside_the_swing_raises(pct):
    time, values = FAST_SLOW
    with pytest.raises(MeasureError, match="outside the swing"):
        delay(time, values, values, VDD, "rise", "rise", pct)


# ----------------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------------

def test_slew_of_a_rising_ramp():
    time, values = wave((0, 0), (1, 0), (2, VDD), (3, VDD))
    assert slew(time, values, VDD, "rise", 20, 80) == near(0.6 * NS)
    assert slew(time, values, VDD, "rise", 10, 90) == near(0.8 * NS)


def test_slew_of_a_falling_edge_is_positive():
    time, values = wave((0, 0), (0.5, VDD), (2, VDD), (4, 0), (5, 0))
    assert slew(time, values, VDD, "fall", 20, 80) == near(1.2 * NS)
    assert slew(time, values, VDD, "rise", 20, 80) == near(0.3 * NS)


@pytest.mark.parametrize("shape, expected", [(FAST_SLOW, 1.2), (SLOW_FAST, 0.6)])
def test_slew_of_the_last_edge(shape, expected):
    time, values = shape
    assert slew(time, values, VDD, "rise", 20, 80) == near(expected * NS)
    assert slew(time, VDD - values, VDD, "fall", 20, 80) == near(expected * NS)


@pytest.mark.parametrize("edge, form", [("rise", lambda x: 1 - np.exp(-x)), ("fall", lambda x: np.exp(-x))])
def test_slew_of_an_exponential(edge, form):
    tau = 0.1 * NS
    time = np.linspace(0, 20 * tau, 20001)
    assert slew(time, VDD * form(time / tau), VDD, edge, 20, 80) == near(tau * math.log(4), rel=1e-4)


@pytest.mark.parametrize("lower, upper", [(80, 20), (50, 50), (0, 80), (20, 100)])
def test_slew_thresholds_out_of_order_raise(lower, upper):
    time, values = FAST_SLOW
    with pytest.raises(MeasureError, match="not in order"):
        slew(time, values, VDD, "rise", lower, upper)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, end", [(VDD, VDD - 0.019 * VDD), (0.0, 0.019 * VDD), (VDD, VDD + 0.019 * VDD)])
def test_settled_just_inside(target, end):
    time, values = wave((0, VDD - target), (1, end))
    settled(time, values, target, VDD)


@pytest.mark.parametrize("target, end", [(VDD, VDD - 0.021 * VDD), (0.0, 0.021 * VDD), (0.0, -0.021 * VDD)])
def test_settled_just_outside_raises(target, end):
    time, values = wave((0, VDD - target), (1, end))
    with pytest.raises(MeasureError, match="not within 2%"):
        settled(time, values, target, VDD)


def test_settled_uses_the_share():
    time, values = wave((0, 0), (1, VDD * 0.95))
    settled(time, values, VDD, VDD, share=0.051)
    with pytest.raises(MeasureError):
        settled(time, values, VDD, VDD, share=0.049)


# ----------------------------------------------------------------------------
# Charge and capacitance
# ----------------------------------------------------------------------------

# -1 mA for 1 ns on a standing 2 uA, on straight 0.1 ns edges
PULSE = wave((0, 0), (0.95, 0), (1.05, -MA), (1.95, -MA), (2.05, 0), (6, 0))
STANDING = 2 * UA


def test_delivered_pulse_less_standing_current():
    time, current = PULSE
    assert delivered(time, current + STANDING) == near(1e-12)


def test_delivered_sign():
    time, current = PULSE
    assert delivered(time, -current + STANDING) == near(-1e-12)


def test_delivered_from_start():
    time, current = PULSE
    assert delivered(time, current + STANDING, start=1.495 * NS) == near(0.5e-12)
    assert delivered(time, current + STANDING, start=3 * NS) == near(0)


def test_delivered_window_after_the_end_raises():
    time, current = PULSE
    with pytest.raises(MeasureError, match="after the wave ends"):
        delivered(time, current, start=6.01 * NS)
    with pytest.raises(MeasureError, match="fewer than two points"):
        delivered(time, current, start=time[-1])


def test_capacitance():
    assert capacitance(1.2e-15, 1.2) == near(1e-15)
    assert capacitance(-1.2e-15, 1.2) == near(1e-15)


@pytest.mark.parametrize("swing", [0.0, -1.2])
def test_capacitance_without_a_swing_raises(swing):
    with pytest.raises(MeasureError, match="no capacitance"):
        capacitance(1e-15, swing)


# ----------------------------------------------------------------------------
# Garbled waves
# ----------------------------------------------------------------------------

GOOD_TIME  = [0.0, 1 * NS, 2 * NS]
GOOD_WAVE  = [0.0, VDD, VDD]
GARBLED = {
    "nan value":       (GOOD_TIME, [0.0, math.nan, VDD]),
    "inf value":       (GOOD_TIME, [0.0, math.inf, VDD]),
    "inf time":        ([0.0, 1 * NS, math.inf], GOOD_WAVE),
    "time backwards":  ([0.0, 2 * NS, 1 * NS], GOOD_WAVE),
    "short values":    (GOOD_TIME, GOOD_WAVE[:2]),
    "one point":       ([0.0], [0.0]),
    "no points":       ([], []),
    "rows of rows":    ([GOOD_TIME], [GOOD_WAVE]),
}
MEASURES = {
    "crossings":    lambda t, v: crossings(t, v, 0.6, "rise"),
    "crossing":     lambda t, v: crossing(t, v, 0.6, "rise"),
    "delay":        lambda t, v: delay(t, v, v, VDD, "rise", "rise", 50),
    "slew":         lambda t, v: slew(t, v, VDD, "rise", 20, 80),
    "settled":      lambda t, v: settled(t, v, VDD, VDD),
    "delivered":    lambda t, v: delivered(t, v),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_garbled_wave_raises(measure, garble):
    with pytest.raises(MeasureError):
        MEASURES[measure](*GARBLED[garble])


def test_good_wave_passes_every_measure():
    for measure in MEASURES.values():
        measure(GOOD_TIME, GOOD_WAVE)


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_unknown_edge_raises(edge):
    with pytest.raises(MeasureError, match="only rise or fall"):
        crossings(GOOD_TIME, GOOD_WAVE, 0.6, edge)
    with pytest.raises(MeasureError, match="only rise or fall"):
        slew(GOOD_TIME, GOOD_WAVE, VDD, edge, 20, 80)
