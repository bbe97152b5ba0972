"""Delay, slew, charge and energy from sampled waveforms, at the library's thresholds."""

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.01  # of the swing, at the end of an edge's window


class MeasureError(Exception):
    pass


def crossing(time, values, level, rising, start=None, end=None):
    """The last time that values pass level in the given direction inside [start, end]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = np.ones(len(time), bool)
    if start is not None:
        inside &= time >= start
    if end is not None:
        inside &= time <= end
    index = np.flatnonzero(inside)
    if len(index) < 2:
        raise MeasureError("fewer than two samples in the window")
    times, samples = time[index], values[index]
    before, after = samples[:-1], samples[1:]
    if rising:
        passes = np.flatnonzero((before < level) & (after >= level))
    else:
        passes = np.flatnonzero((before > level) & (after <= level))
    if len(passes) == 0:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"no {direction} through {level:.4g} V between {times[0]:.4g} and {times[-1]:.4g} s")
    k = passes[-1]
    return float(times[k] + (level - samples[k]) * (times[k + 1] - times[k]) / (samples[k + 1] - samples[k]))


def edge(time, values, vdd, rising, start, end):
    """The 50% time and the 20 to 80% transition of one output edge inside [start, end]."""
    middle = crossing(time, values, DELAY_LEVEL * vdd, rising, start, end)
    low = crossing(time, values, SLEW_LOW * vdd, rising, start, end)
    high = crossing(time, values, SLEW_HIGH * vdd, rising, start, end)
    transition = high - low if rising else low - high
    if transition <= 0:
        raise MeasureError("the 20% and 80% crossings are out of order")
    return middle, transition


def settled(time, values, target, vdd, at):
    """Whether values stand within SETTLED of target at time at."""
    return abs(float(np.interp(at, time, values)) - target) <= SETTLED * vdd


def charge(time, current, start, end):
    """The integral of current over [start, end], trapezoidal, with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    currents = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    return float(np.sum((times[1:] - times[:-1]) * (currents[1:] + currents[:-1]) / 2))
