"""Aucab's RF figures from simulated or measured waveforms, as the specification defines them.

    Pin   available power of the 50 ohm source:   Pin = Vemf^2 / (8 R_source)
    Pout  the 2.45 GHz fundamental in the load:    V1 = (2/T) * integral v(t) exp(-j w t) dt over whole
                                                   periods;  Pout = |V1|^2 / (2 R_load)
    Pdc   mean power from every supply source:     Pdc = sum over sources of mean(v_k(t) * i_k(t)),
                                                   over the same periods
    PAE   (Pout - Pin) / Pdc
    gain  transducer gain Pout / Pin, in dB
    the 12 dBm point   the available input power at which Pout = 12.0 dBm, interpolated between
                       drive steps at most 1 dB apart
    compression        small-signal gain less the gain at the 12 dBm point; negative is expansion

Powers carry their unit in the name (_w, _dbm); waveforms are numpy arrays of time in seconds.
Every function raises ValueError on input it can't use (empty, unequal lengths, not finite, time
not rising, a window shorter than one period): a figure is never made from bad data.
"""

import math

import numpy as np

F0_HZ = 2.45e9
R_LOAD_OHM = 50.0
R_SOURCE_OHM = 50.0
POUT_TARGET_DBM = 12.0
MAX_STEP_DB = 1.0


def dbm(power_w):
    if not power_w > 0 or not math.isfinite(power_w):
        raise ValueError(f"no power in dBm for {power_w!r} W")
    return 10.0 * math.log10(power_w / 1e-3)


def watts(power_dbm):
    if not math.isfinite(power_dbm):
        raise ValueError(f"no power in W for {power_dbm!r} dBm")
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


def available_w(emf_amplitude_v, r_source_ohm=R_SOURCE_OHM):
    """Available power of a source of EMF amplitude Vemf (peak) behind R: Vemf^2 / (8 R)."""
    if not math.isfinite(emf_amplitude_v) or r_source_ohm <= 0:
        raise ValueError("available power needs a finite amplitude and a positive source resistance")
    return emf_amplitude_v ** 2 / (8.0 * r_source_ohm)


def emf_for_dbm(power_dbm, r_source_ohm=R_SOURCE_OHM):
    """The EMF amplitude that makes a source of R available power P: sqrt(8 R P)."""
    return math.sqrt(8.0 * r_source_ohm * watts(power_dbm))


def _checked(time_s, *waves):
    time_s = np.asarray(time_s, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("a waveform needs at least two time points")
    if any(array.shape != time_s.shape for array in arrays):
        raise ValueError("time and values have unequal lengths")
    if not all(np.all(np.isfinite(array)) for array in (time_s, *arrays)):
        raise ValueError("a waveform holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time does not rise")
    return time_s, arrays


def whole_periods(start_s, stop_s, f0_hz=F0_HZ):
    """The window [stop - N T, stop] of the largest whole number N of periods that fits after start."""
    periods = math.floor((stop_s - start_s) * f0_hz + 1e-9)
    if periods < 1:
        raise ValueError(f"the window {start_s:.4g} s to {stop_s:.4g} s holds no whole period at {f0_hz:g} Hz")
    return stop_s - periods / f0_hz, stop_s


def _resampled(time_s, values, start_s, stop_s, points_per_period=64, f0_hz=F0_HZ):
    """The waveform linearly interpolated on a uniform grid over [start, stop), whole periods."""
    if start_s < time_s[0] - 1e-15 or stop_s > time_s[-1] + 1e-15:
        raise ValueError(f"the window {start_s:.6g} s to {stop_s:.6g} s lies outside the waveform "
                         f"({time_s[0]:.6g} s to {time_s[-1]:.6g} s)")
    count = int(round((stop_s - start_s) * f0_hz)) * points_per_period
    grid = start_s + (stop_s - start_s) * np.arange(count) / count
    return grid, np.interp(grid, time_s, values)


def fundamental_v(time_s, volts, start_s, stop_s, f0_hz=F0_HZ):
    """Complex amplitude (peak) of the component at f0, by a DFT over the whole periods in the window."""
    time_s, (volts,) = _checked(time_s, volts)
    start_s, stop_s = whole_periods(start_s, stop_s, f0_hz)
    grid, samples = _resampled(time_s, volts, start_s, stop_s, f0_hz=f0_hz)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * f0_hz * grid))


def mean_over(time_s, values, start_s, stop_s, f0_hz=F0_HZ):
    """Mean over the whole periods in the window (trapezoidal on a uniform grid)."""
    time_s, (values,) = _checked(time_s, values)
    start_s, stop_s = whole_periods(start_s, stop_s, f0_hz)
    _, samples = _resampled(time_s, values, start_s, stop_s, f0_hz=f0_hz)
    return float(np.mean(samples))


def pout_w(time_s, v_load, start_s, stop_s, r_load_ohm=R_LOAD_OHM, f0_hz=F0_HZ):
    """Power of the fundamental in the load: |V1|^2 / (2 R)."""
    return abs(fundamental_v(time_s, v_load, start_s, stop_s, f0_hz)) ** 2 / (2.0 * r_load_ohm)


def pdc_w(time_s, supplies, start_s, stop_s, f0_hz=F0_HZ):
    """Mean power delivered by every supply source: supplies maps a name to (volts, amps delivered).

    A source that delivers power has v * i > 0 here: give each current as the current leaving the
    source's positive terminal into the circuit (ngspice's i(V) is the opposite: negate it).
    """
    if not supplies:
        raise ValueError("PAE needs every supply source, and none was given")
    total = 0.0
    for name, (volts, amps) in supplies.items():
        time_checked, (volts, amps) = _checked(time_s, volts, amps)
        total += mean_over(time_checked, volts * amps, start_s, stop_s, f0_hz)
    return total


def pae_pct(pout_watts, pin_watts, pdc_watts):
    """Power-added efficiency, %: (Pout - Pin) / Pdc."""
    if not all(map(math.isfinite, (pout_watts, pin_watts, pdc_watts))) or pdc_watts <= 0:
        raise ValueError(f"PAE needs finite powers and a positive Pdc (got {pdc_watts!r} W)")
    return 100.0 * (pout_watts - pin_watts) / pdc_watts


def gain_db(pout_dbm, pin_dbm):
    """Transducer gain, dB: Pout over the available input power."""
    return pout_dbm - pin_dbm


def _drive_steps(pin_dbm, pout_dbm, figure):
    pin_dbm = [float(value) for value in pin_dbm]
    pout_dbm = [float(value) for value in pout_dbm]
    if len(pin_dbm) != len(pout_dbm) or len(pin_dbm) < 2:
        raise ValueError(f"{figure} needs at least two drive steps, each with its output")
    if not all(map(math.isfinite, pin_dbm + pout_dbm)):
        raise ValueError("a drive step has no finite power")
    if any(later <= earlier for earlier, later in zip(pin_dbm, pin_dbm[1:])):
        raise ValueError("the drive steps do not rise")
    return pin_dbm, pout_dbm


def point_at(pin_dbm, pout_dbm, target_dbm=POUT_TARGET_DBM, max_step_db=MAX_STEP_DB):
    """The available input power at which Pout first reaches the target, interpolated in dB.

    The drive steps around the crossing must be at most max_step_db apart, so that the point is
    found, not guessed. Returns the input power in dBm.
    """
    pin_dbm, pout_dbm = _drive_steps(pin_dbm, pout_dbm, "the 12 dBm point")
    for step in range(len(pin_dbm) - 1):
        low, high = pout_dbm[step], pout_dbm[step + 1]
        if low <= target_dbm <= high and high > low:
            if pin_dbm[step + 1] - pin_dbm[step] > max_step_db + 1e-9:
                raise ValueError(f"the drive steps around {target_dbm} dBm out are "
                                 f"{pin_dbm[step + 1] - pin_dbm[step]:g} dB apart, more than {max_step_db} dB")
            share = (target_dbm - low) / (high - low)
            return pin_dbm[step] + share * (pin_dbm[step + 1] - pin_dbm[step])
    raise ValueError(f"the output never reaches {target_dbm} dBm (largest {max(pout_dbm):.3f} dBm)")


def value_at(pin_dbm, values, at_dbm):
    """A figure (PAE, gate voltage, ...) interpolated linearly at an input power between two steps."""
    pin_dbm = [float(value) for value in pin_dbm]
    values = [float(value) for value in values]
    if len(pin_dbm) != len(values) or not all(map(math.isfinite, pin_dbm + values)):
        raise ValueError("values and drive steps do not pair up, or one is not finite")
    if not pin_dbm[0] <= at_dbm <= pin_dbm[-1]:
        raise ValueError(f"{at_dbm} dBm lies outside the drive steps")
    return float(np.interp(at_dbm, pin_dbm, values))


def compression_db(small_signal_gain_db, gain_at_point_db):
    """Small-signal transducer gain less the gain at the 12 dBm point. Negative means expansion."""
    if not math.isfinite(small_signal_gain_db) or not math.isfinite(gain_at_point_db):
        raise ValueError("compression needs two finite gains")
    return small_signal_gain_db - gain_at_point_db


def expansion_db(small_signal_gain_db, gains_db):
    """The most that the gain rises above its small-signal value over the drive steps (0 if it never does)."""
    gains_db = [float(value) for value in gains_db]
    if not gains_db or not all(map(math.isfinite, gains_db)) or not math.isfinite(small_signal_gain_db):
        raise ValueError("expansion needs finite gains")
    return max(0.0, max(gains_db) - small_signal_gain_db)


def peak_abs(values):
    """The greatest magnitude, of either sign: for peak |Vgs|, |Vgd|."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a peak needs finite values")
    return float(max(values.max(), -values.min()))


def op1db_dbm(pin_dbm, pout_dbm, max_step_db=MAX_STEP_DB):
    """Output power where the transducer gain has fallen 1 dB below its small-signal value (the gain
    at the lowest drive step), past any expansion: the first such crossing, interpolated in dB."""
    pin_dbm, pout_dbm = _drive_steps(pin_dbm, pout_dbm, "OP1dB")
    gains = [gain_db(pout, pin) for pin, pout in zip(pin_dbm, pout_dbm)]
    target = gains[0] - 1.0
    for step in range(len(gains) - 1):
        high, low = gains[step], gains[step + 1]
        if high > target >= low:
            if pin_dbm[step + 1] - pin_dbm[step] > max_step_db + 1e-9:
                raise ValueError(f"the drive steps around the 1 dB compression point are "
                                 f"{pin_dbm[step + 1] - pin_dbm[step]:g} dB apart, more than {max_step_db} dB")
            share = (high - target) / (high - low)
            return pin_dbm[step] + share * (pin_dbm[step + 1] - pin_dbm[step]) + target
    raise ValueError(f"the gain never falls 1 dB below its small-signal {gains[0]:.3f} dB")
