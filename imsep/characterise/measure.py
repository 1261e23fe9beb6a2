# ----------------------------------------------------------------------------
# measure.py               Crossings, slews, charges of sampled waves
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(RuntimeError):
    pass


EDGES = ("fall", "rise")


def _edge(edge: str) -> int:
    if edge not in EDGES:
        raise MeasureError(f"no edge {edge!r}, only rise or fall")
    return EDGES.index(edge)


def _checked(time, values) -> tuple[np.ndarray, np.ndarray]:
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"a wave needs matching time and value rows of two points or more, got {time.shape} and {values.shape}")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("a wave holds a value that is not a finite number")
    if (np.diff(time) < 0).any():
        raise MeasureError("wave time runs backwards")
    return time, values


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, values, level: float, edge: str) -> list[float]:
    """Times at which the wave passes the level in the edge's direction, by linear interpolation."""
    time, values = _checked(time, values)
    over = (values - level) * (1 if _edge(edge) else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return [float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1])) for k in at]


def crossing(time, values, level: float, edge: str, last: bool = False, after: float = -math.inf) -> float:
    found = [t for t in crossings(time, values, level, edge) if t >= after]
    if not found:
        raise MeasureError(f"the wave never {edge}s through {level:.4g} after {after:.4g} s")
    return found[-1] if last else found[0]


# ----------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------

def delay(time, source, output, vdd: float, source_edge: str, output_edge: str, pct: float) -> float:
    """From the source's crossing of pct of the swing to the output's last crossing, which may come first."""
    if not 0 < pct < 100:
        raise MeasureError(f"a delay threshold of {pct}% lies outside the swing")
    start = crossing(time, source, vdd * pct / 100, source_edge)
    return crossing(time, output, vdd * pct / 100, output_edge, last=True) - start


def slew(time, output, vdd: float, edge: str, lower_pct: float, upper_pct: float) -> float:
    """Time between the last crossings of the lower and upper thresholds."""
    if not 0 < lower_pct < upper_pct < 100:
        raise MeasureError(f"slew thresholds {lower_pct}% and {upper_pct}% are not in order inside the swing")
    low = crossing(time, output, vdd * lower_pct / 100, edge, last=True)
    high = crossing(time, output, vdd * upper_pct / 100, edge, last=True)
    return high - low if _edge(edge) else low - high


def settled(time, values, target: float, vdd: float, share: float = 0.02) -> None:
    """Raises unless the wave ends within share of the swing of its target."""
    time, values = _checked(time, values)
    if abs(values[-1] - target) > share * vdd:
        raise MeasureError(f"the wave ends at {values[-1]:.4g} V at {time[-1]:.4g} s, not within "
                           f"{100 * share:g}% of {target:.4g} V")


# ----------------------------------------------------------------------------
# Charge and capacitance
# ----------------------------------------------------------------------------

def delivered(time, current, start: float = -math.inf) -> float:
    """Charge a source delivers from start to the end, less its standing current at the end.

    ngspice gives a source's current from its positive node through the
    source, so a source that drives charge into the circuit shows negative.
    """
    time, current = _checked(time, current)
    if start > time[-1]:
        raise MeasureError(f"charge window starts at {start:.4g} s, after the wave ends at {time[-1]:.4g} s")
    keep = time >= start
    time, current = time[keep], current[keep] - current[-1]
    if time.size < 2:
        raise MeasureError("the charge window holds fewer than two points")
    return float(-np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def capacitance(charge: float, swing: float) -> float:
    if swing <= 0:
        raise MeasureError(f"a swing of {swing:.4g} V gives no capacitance")
    return abs(charge) / swing
