"""The RF extractors against signals with known answers, tight enough to catch a factor of 2 or a swapped sign."""
import math

import numpy as np
import pytest

from aucab import rf

F0 = rf.F0_HZ
T = 1.0 / F0


def wave(amplitude, periods=20.5, dc=0.0, phase=0.3, third=0.0, points=4001):
    time = np.linspace(0.0, periods * T, points)
    values = dc + amplitude * np.cos(2 * math.pi * F0 * time + phase) + third * np.cos(6 * math.pi * F0 * time)
    return time, values


def test_available_power_of_a_50_ohm_source():
    # 0.8944 V EMF amplitude behind 50 ohm makes 2 mW (+3 dBm) available: V^2 / (8 R).
    assert rf.available_w(math.sqrt(8 * 50 * 2e-3)) == pytest.approx(2e-3, rel=1e-9)
    assert rf.dbm(rf.available_w(rf.emf_for_dbm(3.0))) == pytest.approx(3.0, abs=1e-9)
    assert rf.available_w(1.0) == pytest.approx(1.0 / 400)  # not V^2/(2R), not V^2/(4R)


def test_fundamental_power_of_a_known_sine_with_dc_and_harmonic():
    # 1.26 V peak in 50 ohm is 15.88 mW (12.01 dBm); DC and a third harmonic must not count.
    time, volts = wave(1.26, dc=0.7, third=0.4)
    power = rf.pout_w(time, volts, 2 * T, time[-1])
    assert power == pytest.approx(1.26 ** 2 / 100, rel=2e-3)
    assert rf.dbm(power) == pytest.approx(12.006, abs=0.01)


def test_window_is_cut_to_whole_periods():
    # A window of 18.3 periods would leak the large DC into the fundamental; whole periods don't.
    time, volts = wave(0.1, dc=2.0)
    start, stop = rf.whole_periods(2.2 * T, 20.5 * T)
    assert (stop - start) * F0 == pytest.approx(18.0)
    assert abs(rf.fundamental_v(time, volts, 2.2 * T, 20.5 * T)) == pytest.approx(0.1, rel=2e-3)


def test_pdc_counts_every_supply_and_its_sign():
    time = np.linspace(0, 10 * T, 1001)
    feed = (np.full_like(time, 3.3), np.full_like(time, 20e-3) + 5e-3 * np.cos(2 * math.pi * F0 * time))
    vdd = (np.full_like(time, 3.3), np.full_like(time, 0.6e-3))
    assert rf.pdc_w(time, {"feed": feed}, 0, time[-1]) == pytest.approx(66e-3, rel=1e-6)
    assert rf.pdc_w(time, {"feed": feed, "vdd": vdd}, 0, time[-1]) == pytest.approx(66e-3 + 1.98e-3, rel=1e-6)
    with pytest.raises(ValueError):
        rf.pdc_w(time, {}, 0, time[-1])


def test_pae_known_answer():
    # 15.85 mW out, 2 mW in, 66 mW from the supplies: (15.85 - 2) / 66 = 20.98 %.
    assert rf.pae_pct(15.85e-3, 2e-3, 66e-3) == pytest.approx(20.985, abs=1e-3)
    assert rf.pae_pct(2e-3, 15.85e-3, 66e-3) < 0  # Pin and Pout swapped gives another sign
    with pytest.raises(ValueError):
        rf.pae_pct(15e-3, 1e-3, 0.0)


def test_point_at_12_dbm_interpolates():
    pin = [-20, -10, -3, -2, -1, 0, 1, 2, 3]
    pout = [p + 10.0 for p in pin]  # 10 dB of gain: the 12 dBm point is +2 dBm in
    assert rf.point_at(pin, pout) == pytest.approx(2.0)
    pout = [p + 10.0 - (0.5 if p > 0 else 0) for p in pin]
    assert rf.point_at(pin, pout) == pytest.approx(2.5)  # between 2 dBm (11.5 out) and 3 dBm (12.5 out)


def test_point_at_takes_the_first_crossing_in_either_order_of_bumps():
    pin = [0, 1, 2, 3, 4]
    assert rf.point_at(pin, [11, 12.5, 11.5, 12.2, 13]) == pytest.approx(0 + 1 / 1.5)
    assert rf.point_at(pin, [11, 11.5, 12.5, 11.8, 13]) == pytest.approx(1.5)


def test_point_at_refuses_coarse_steps_and_a_missed_target():
    with pytest.raises(ValueError, match="apart"):
        rf.point_at([-10, 0, 4], [0, 10, 14])
    with pytest.raises(ValueError, match="never reaches"):
        rf.point_at([0, 1, 2], [9, 10, 11])
    with pytest.raises(ValueError, match="do not rise"):
        rf.point_at([1, 0, 2], [10, 11, 12])


def test_op1db_after_expansion():
    pin = [-20, -4, -3, -2, -1, 0, 1, 2]
    gain = [10.0, 10.5, 10.8, 10.4, 9.6, 8.6, 8.0, 7.0]
    # 9.0 dB is crossed between -1 dBm (9.6) and 0 dBm (8.6): at -0.4 dBm in, 8.6 dBm out
    assert rf.op1db_dbm(pin, [p + g for p, g in zip(pin, gain)]) == pytest.approx(-0.4 + 9.0)


def test_op1db_refuses_coarse_steps_and_no_compression():
    with pytest.raises(ValueError, match="apart"):
        rf.op1db_dbm([-20, -10, 0], [-10, 0, 8])
    with pytest.raises(ValueError, match="never falls"):
        rf.op1db_dbm([-20, -10, -9], [-10, 0, 0.5])


def test_compression_and_its_sign():
    assert rf.compression_db(10.0, 9.4) == pytest.approx(0.6)
    # R11: the adaptive bias raises the gain at 12 dBm above the small-signal gain: negative is expansion.
    assert rf.compression_db(10.0, 10.3) == pytest.approx(-0.3)


def test_expansion_picks_the_largest_rise_in_both_orders():
    assert rf.expansion_db(10.0, [10.0, 10.2, 10.5, 10.1]) == pytest.approx(0.5)
    assert rf.expansion_db(10.0, [10.1, 10.5, 10.2, 10.0]) == pytest.approx(0.5)
    assert rf.expansion_db(10.0, [9.9, 9.5]) == 0.0


def test_peak_abs_in_both_orders():
    assert rf.peak_abs([0.5, -1.9, 1.2]) == pytest.approx(1.9)
    assert rf.peak_abs([1.9, -0.5, -1.2]) == pytest.approx(1.9)


def test_value_at_interpolates_and_refuses_outside():
    assert rf.value_at([0, 1, 2], [20.0, 22.0, 30.0], 1.5) == pytest.approx(26.0)
    with pytest.raises(ValueError):
        rf.value_at([0, 1, 2], [20.0, 22.0, 30.0], 2.5)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "backwards", "window"])
def test_garbled_waveforms_fail(bad):
    time, volts = wave(1.0)
    start, stop = 2 * T, time[-1]
    if bad == "nan":
        volts = volts.copy()
        volts[100] = np.nan
    elif bad == "short":
        time, volts = time[:1], volts[:1]
    elif bad == "unequal":
        volts = volts[:-3]
    elif bad == "backwards":
        time = time[::-1]
    elif bad == "window":
        start, stop = time[-1] - 0.5 * T, time[-1]
    with pytest.raises(ValueError):
        rf.pout_w(time, volts, start, stop)


def test_window_outside_the_waveform_fails():
    time, volts = wave(1.0)
    with pytest.raises(ValueError, match="outside"):
        rf.pout_w(time, volts, 2 * T, time[-1] + 5 * T)


def test_dbm_of_nothing_fails():
    with pytest.raises(ValueError):
        rf.dbm(0.0)
    with pytest.raises(ValueError):
        rf.dbm(float("nan"))


