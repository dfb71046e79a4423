"""The model's fit against synthetic curves with known parameters, tight enough to catch a factor of 2 or a swapped sign."""
import math

import numpy as np
import pytest

from model import fit

PIN = [-20, -15, -10, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
KNOWN = fit.Transfer(gain=4.6, expansion=6.0, vsat=1.7, smooth=2.1)


def test_amplitudes_and_powers():
    # 0 dBm available from 50 ohm: 0.632 V EMF, so 0.316 V across the matched input
    assert fit.input_amplitude_v(0.0) == pytest.approx(math.sqrt(0.4) / 2)
    # 1 V into 50 ohm is 10 mW
    assert fit.output_dbm(1.0) == pytest.approx(10.0)


def test_small_signal_gain_and_saturation_of_the_transfer():
    small = fit.input_amplitude_v(-40.0)
    assert KNOWN.fundamental(np.array([small]))[0] / small == pytest.approx(KNOWN.gain, rel=1e-3)
    assert KNOWN.fundamental(np.array([50.0]))[0] < 4 / math.pi * KNOWN.vsat * 1.001
    # odd: a negative drive gives the negative output
    assert KNOWN.instant(np.array([-0.2]))[0] == pytest.approx(-KNOWN.instant(np.array([0.2]))[0])


def test_expansion_raises_the_gain_before_saturation():
    flat = fit.Transfer(KNOWN.gain, 0.0, KNOWN.vsat, KNOWN.smooth)
    gains = KNOWN.pout_dbm(PIN) - np.array(PIN)
    assert gains.max() > gains[0] + 0.5
    assert (flat.pout_dbm(PIN) - np.array(PIN)).max() == pytest.approx(20 * math.log10(KNOWN.gain), abs=0.01)


def test_transfer_is_recovered():
    found, residuals = fit.fit_transfer(PIN, KNOWN.pout_dbm(PIN))
    assert np.abs(residuals).max() < 1e-3
    assert found.gain == pytest.approx(KNOWN.gain, rel=0.01)
    assert found.expansion == pytest.approx(KNOWN.expansion, rel=0.05)
    assert found.vsat == pytest.approx(KNOWN.vsat, rel=0.01)
    assert found.smooth == pytest.approx(KNOWN.smooth, rel=0.05)


def test_transfer_without_expansion_is_recovered():
    plain = fit.Transfer(5.0, 0.0, 2.0, 1.5)
    found, _ = fit.fit_transfer(PIN, plain.pout_dbm(PIN))
    assert found.expansion < 0.05
    assert found.gain == pytest.approx(5.0, rel=0.01)
    assert found.vsat == pytest.approx(2.0, rel=0.01)


def test_supply_is_recovered():
    known = fit.Supply(idle=4.8e-3, classb=0.02, knee=3.5)
    pdc = 3.3 * known.mean_a(KNOWN, fit.input_amplitude_v(PIN))
    found, residuals = fit.fit_supply(PIN, pdc, 3.3, 4.8e-3, KNOWN)
    assert np.abs(residuals).max() < 0.01
    assert found.classb == pytest.approx(0.02, rel=0.01)
    assert found.knee == pytest.approx(3.5, rel=0.02)


def test_idle_law():
    table = [2.6e-3 + 0.165e-3 * code for code in range(16)]
    table[5] += 2e-6
    offset, slope, worst = fit.fit_idle(table)
    assert offset == pytest.approx(2.6e-3, rel=1e-3)
    assert slope == pytest.approx(0.165e-3, rel=1e-3)
    assert worst == pytest.approx(2e-6, rel=0.2)
    with pytest.raises(ValueError, match="falls"):
        fit.fit_idle(table[::-1])


def test_exponent_both_ways():
    # gain rising as the square root of the current, from either end
    assert fit.exponent(4.0, 4.0 * math.sqrt(2), 4e-3, 8e-3) == pytest.approx(0.5)
    assert fit.exponent(4.0 * math.sqrt(2), 4.0, 8e-3, 4e-3) == pytest.approx(0.5)
    assert fit.exponent(4.0, 2.0, 4e-3, 8e-3) == pytest.approx(-1.0)


def test_scaled_model_reproduces_both_codes():
    idle0, idlelsb = 3.0e-3, 0.18e-3
    near = (KNOWN, fit.Supply(idle0 + 8 * idlelsb, 0.02, 3.0))
    far = (fit.Transfer(3.6, 14.0, 1.67, 1.2), fit.Supply(idle0, 0.021, 2.5))
    model = fit.scaled(near, far, 8, 0, idle0, idlelsb)
    transfer, supply = model.at_code(0)
    assert transfer.gain == pytest.approx(3.6)
    assert transfer.expansion == pytest.approx(14.0)
    assert transfer.vsat == pytest.approx(1.67)
    assert transfer.smooth == pytest.approx(1.2)
    assert supply.classb == pytest.approx(0.021)
    assert supply.knee == pytest.approx(2.5)
    assert model.at_code(8) == (KNOWN, near[1])
    card = model.card("aucab_model")
    assert card.startswith(".model aucab_model aucab_pa ") and "cref=8 " in card and "gain=4.6 " in card


def test_scaled_model_with_a_fit_on_its_bound():
    idle0, idlelsb = 3.0e-3, 0.18e-3
    near = (fit.Transfer(5.3, 59.0, 0.33, 0.5), fit.Supply(idle0 + 8 * idlelsb, 0.027, 168.0))
    far = (fit.Transfer(4.4, 55.0, 0.32, 0.5), fit.Supply(idle0, 0.025, 13.4))
    transfer, _ = fit.scaled(near, far, 8, 0, idle0, idlelsb).at_code(0)
    assert transfer.smooth == pytest.approx(0.5)
    assert transfer.gain == pytest.approx(4.4)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert fit.worst([0.1, -0.3, 0.2], ["a", "b", "c"]) == ("b", -0.3)
    assert fit.worst([0.2, 0.3, -0.1], ["a", "b", "c"]) == ("b", 0.3)
    assert fit.worst([-0.2, 0.1, 0.15], ["a", "b", "c"]) == ("a", -0.2)


@pytest.mark.parametrize("pin, pout, match", [
    (PIN[:4], KNOWN.pout_dbm(PIN[:4]), "at least 5"),
    (PIN, KNOWN.pout_dbm(PIN)[:-1], "pair up"),
    (PIN, np.where(np.arange(len(PIN)) == 6, np.nan, KNOWN.pout_dbm(PIN)), "not finite"),
    (PIN[::-1], KNOWN.pout_dbm(PIN)[::-1], "do not rise"),
    (PIN, ["12.0"] * 18 + ["twelve"], "could not convert|not finite"),
])
def test_missing_or_garbled_input_fails(pin, pout, match):
    with pytest.raises(ValueError, match=match):
        fit.fit_transfer(pin, pout)


def test_a_curve_that_no_transfer_fits_fails():
    # an output that falls as the drive rises
    with pytest.raises(ValueError, match="did not converge"):
        fit.fit_transfer(PIN, [10.0 - 0.8 * (p + 20) for p in PIN])
