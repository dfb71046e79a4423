"""Settling and phase margin against signals with known answers."""
import math

import numpy as np
import pytest

from aucab import bias


def test_settle_time_of_a_known_exponential():
    # i(t) = 4 mA (1 - exp(-t / 2 us)): within 5 % after 2 us x ln(20) = 5.99 us.
    time = np.linspace(0, 60e-6, 60001)
    current = 4e-3 * (1 - np.exp(-time / 2e-6))
    assert bias.settle_s(time, current) == pytest.approx(2e-6 * math.log(20), rel=2e-3)
    assert bias.settle_s(time + 1e-6, current, start_s=1e-6) == pytest.approx(2e-6 * math.log(20), rel=2e-3)


def test_settle_time_counts_the_last_exit_from_the_band():
    time = np.linspace(0, 60e-6, 60001)
    ringing = 4e-3 * (1 + 0.5 * np.exp(-time / 3e-6) * np.cos(2 * math.pi * time / 4e-6))
    first_entry = time[np.nonzero(np.abs(ringing / 4e-3 - 1) <= 0.05)[0][0]]
    assert bias.settle_s(time, ringing) > first_entry + 2e-6


def test_settle_time_refuses_an_unsettled_or_dead_run():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError, match="not settled"):
        bias.settle_s(time, 1e-3 * np.sin(2 * math.pi * time / 1e-6))
    with pytest.raises(ValueError, match="nothing started"):
        bias.settle_s(time, np.zeros_like(time))
    with pytest.raises(ValueError):
        bias.settle_s(time[::-1], np.ones_like(time))


def loop(freq, dc_gain, poles):
    s = 1j * freq
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


def test_phase_margin_of_two_pole_loops():
    freq = np.logspace(2, 10, 4001)
    # one pole far below crossover, the second at the crossover frequency itself: 45 deg
    single = loop(freq, 1000.0, [1e3])
    crossover = freq[np.argmin(np.abs(np.abs(single) - 1))]
    gain = loop(freq, 1000.0 * math.sqrt(2), [1e3, crossover])
    assert bias.phase_margin_deg(freq, gain) == pytest.approx(45.0, abs=1.0)
    # the second pole ten times higher: about 84 deg
    assert bias.phase_margin_deg(freq, loop(freq, 1000.0, [1e3, 10 * crossover])) == pytest.approx(84.3, abs=1.0)


def test_phase_margin_of_a_three_pole_loop_is_smaller_than_of_two():
    freq = np.logspace(2, 10, 4001)
    two = bias.phase_margin_deg(freq, loop(freq, 1e3, [1e3, 3e6]))
    three = bias.phase_margin_deg(freq, loop(freq, 1e3, [1e3, 3e6, 3e6]))
    assert three < two - 10


def test_phase_margin_refuses_a_loop_with_no_crossover():
    freq = np.logspace(2, 6, 100)
    with pytest.raises(ValueError, match="no crossover|never falls"):
        bias.phase_margin_deg(freq, loop(freq, 0.5, [1e3]))
    with pytest.raises(ValueError, match="never falls"):
        bias.phase_margin_deg(freq, loop(freq, 1e6, [1e3]))


def test_settle_time_in_an_absolute_band():
    # v(t) = 0.8 V (1 - exp(-t / 100 ns)): within 5 mV of 0.8 V after 100 ns x ln(160) = 507.5 ns.
    time = np.linspace(0, 3e-6, 30001)
    gate = 0.8 * (1 - np.exp(-time / 100e-9))
    assert bias.settle_s(time, gate, band=5e-3) == pytest.approx(100e-9 * math.log(160), rel=2e-3)
    # the same signal against a relative 5 %: 100 ns x ln(20)
    assert bias.settle_s(time, gate) == pytest.approx(100e-9 * math.log(20), rel=2e-3)


def test_wake_time_is_the_later_of_drain_and_gate():
    # en rises at 2 us; the drain settles within 5 % after 0.6 us, the gate within 5 mV after 1.1 us
    time = np.linspace(0, 12e-6, 120001)
    since = np.clip(time - 2e-6, 0, None)
    drain = 4e-3 * (1 - np.exp(-since / (0.6e-6 / math.log(20))))
    gate = 0.8 * (1 - np.exp(-since / (1.1e-6 / math.log(160))))
    assert bias.wake_s(time, drain, gate, 2e-6) == pytest.approx(1.1e-6, rel=2e-3)
    # swapped: the drain now the slower one
    drain_slow = 4e-3 * (1 - np.exp(-since / (1.5e-6 / math.log(20))))
    assert bias.wake_s(time, drain_slow, gate, 2e-6) == pytest.approx(1.5e-6, rel=2e-3)
    # what happened before en's rise does not count
    drain_noisy = drain + np.where(time < 2e-6, 1e-3 * np.sin(time * 1e7), 0)
    assert bias.wake_s(time, drain_noisy, gate, 2e-6) == pytest.approx(1.1e-6, rel=2e-3)


def test_wake_time_refuses_a_dead_part_or_a_record_without_the_rise():
    time = np.linspace(0, 12e-6, 1201)
    gate = np.full_like(time, 0.8)
    with pytest.raises(ValueError, match="nothing started"):
        bias.wake_s(time, np.zeros_like(time), gate, 2e-6)
    with pytest.raises(ValueError, match="span"):
        bias.wake_s(time, np.full_like(time, 4e-3), gate, 20e-6)
    with pytest.raises(ValueError, match="not finite"):
        bias.wake_s(time, np.full_like(time, np.nan), gate, 2e-6)


def test_settled_mean_reads_the_second_half_and_refuses_a_moving_value():
    time = np.linspace(0, 4e-6, 4001)
    # 3 nA of leakage with 0.2 nA decaying away: settled within 10 nA, read over the second half
    leak = 3e-9 + 0.2e-9 * np.exp(-time / 1e-6)
    expected = 3e-9 + 0.2e-9 * (np.exp(-2) - np.exp(-4)) / 2
    assert bias.settled_mean(time, leak, 0, 4e-6, drift=10e-9) == pytest.approx(expected, rel=1e-3)
    # a current still ramping by 1 uA over the window is not a figure
    ramp = 1e-6 * time / 4e-6
    with pytest.raises(ValueError, match="still moving"):
        bias.settled_mean(time, ramp, 0, 4e-6, drift=10e-9)
    # the same ramp read the other way round
    with pytest.raises(ValueError, match="still moving"):
        bias.settled_mean(time, ramp[::-1], 0, 4e-6, drift=10e-9)
    with pytest.raises(ValueError, match="no points"):
        bias.settled_mean(time, leak, 5e-6, 6e-6, drift=10e-9)
    with pytest.raises(ValueError):
        bias.settled_mean(time[:-1], leak, 0, 4e-6, drift=10e-9)
