"""Figures of Aucab's bias: start-up and wake settling, settled means, and the replica follower
loop's phase margin.

    settle time    from the start of the supply ramp, the time after which the drain current stays
                   within 5 % of its final value (the mean over the last tenth of the run)
    wake time      from en's rise, the later of the drain current within 5 % of its final value and
                   the CS gate within 5 mV of its final value
    settled mean   the mean over the second half of a window, once it is within a stated drift of
                   the first half's
    phase margin   180 deg plus the phase of the loop gain T(f) where |T| first falls through 1

Times in seconds, frequencies in Hz, phases in degrees. Bad input raises ValueError.
"""

import math

import numpy as np


def _checked(axis, values, what):
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or axis.size < 2 or values.shape != axis.shape:
        raise ValueError(f"{what} needs two equal-length arrays of at least two points")
    if not np.all(np.isfinite(axis)) or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: a value is not finite")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{what}: the axis does not rise")
    return axis, values


def settle_s(time_s, values, start_s=0.0, tolerance=0.05, final_share=0.1, band=None):
    """The time from start_s after which the values stay within `tolerance` of their final value, or
    within `band` of it (in the values' own unit) where a band is given. A run that ends outside the
    band, or whose final value is zero against a relative tolerance, has not settled: ValueError."""
    time_s, values = _checked(time_s, values, "settling")
    values = values.astype(float)
    tail = time_s >= time_s[-1] - final_share * (time_s[-1] - time_s[0])
    final = float(np.mean(values[tail]))
    if band is None:
        if final == 0:
            raise ValueError("the final value is zero: nothing started")
        band = tolerance * abs(final)
    outside = np.abs(values - final) > band
    if np.any(outside[tail]):
        raise ValueError("the values are still outside the band at the end of the run: not settled")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(time_s[last + 1] - start_s)


def wake_s(time_s, drain_a, gate_v, en_rise_s, tolerance=0.05, gate_band_v=0.005):
    """From en's rise, the time after which the drain current stays within `tolerance` of its final
    value and the gate within `gate_band_v` of its own (finals: the last tenth of the record after
    the rise)."""
    time_s, drain_a = _checked(time_s, drain_a, "wake")
    _, gate_v = _checked(time_s, gate_v, "wake")
    after = time_s >= en_rise_s
    if after.sum() < 2 or time_s[0] > en_rise_s:
        raise ValueError("the record does not span en's rise")
    drain = settle_s(time_s[after], drain_a[after], en_rise_s, tolerance=tolerance)
    gate = settle_s(time_s[after], gate_v[after], en_rise_s, band=gate_band_v)
    return max(drain, gate)


def settled_mean(time_s, values, start_s, stop_s, drift):
    """The mean over the second half of [start_s, stop_s], once it lies within `drift` (in the values'
    unit) of the first half's: a figure read while the circuit still moves raises ValueError."""
    time_s, values = _checked(time_s, values, "settled mean")
    middle = (start_s + stop_s) / 2

    def mean(low, high):
        inside = (time_s >= low) & (time_s <= high)
        if inside.sum() < 2:
            raise ValueError(f"no points from {low:.6g} to {high:.6g} s")
        t, v = time_s[inside], values[inside]
        return float(((v[1:] + v[:-1]) * np.diff(t)).sum() / 2 / (t[-1] - t[0]))

    early, late = mean(start_s, middle), mean(middle, stop_s)
    if abs(late - early) > drift:
        raise ValueError(f"still moving: {early:.6g} then {late:.6g} over the two halves of the window")
    return late


def phase_margin_deg(freq_hz, loop_gain):
    """180 + phase of T at the first frequency where |T| falls through 1 (interpolated in log f).
    The loop gain is T = -(return)/(injected), so a stable negative-feedback loop starts near 0 deg.
    A loop whose gain never crosses 1 in the sweep has no phase margin to report: ValueError."""
    freq_hz, loop_gain = _checked(freq_hz, loop_gain, "phase margin")
    loop_gain = loop_gain.astype(complex)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain starts at {magnitude[0]:.3g}, not above 1: no crossover in the sweep")
    for index in range(len(freq_hz) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            low, high = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
            share = low / (low - high)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + (crossing - 360.0 * round(phase[0] / 360.0))
    raise ValueError("the loop gain never falls through 1 in the sweep")
