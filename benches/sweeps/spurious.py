#!/usr/bin/env python3
"""Spurious tones in a large-signal run (R25): at each drive step of a large deck, the power in
v(load) away from 2.45 GHz and its harmonics, against the whole, from the run's own waveform. An
oscillation that K below 1 allows would show here as a tone off the harmonics.

The default folder is the macro_large run of the last `signoff run signoff/aucab_macro.toml`
(ss_hot, 3.6 V, the macro's own extraction on the package).

    python3 benches/sweeps/spurious.py [FOLDER]
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1].parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import rawfile  # noqa: E402
import trimmed  # noqa: E402
from aucab import rf  # noqa: E402

DEFAULT = ROOT / "build/signoff/aucab_macro/spec/macro_large/ss_hot_vdd_3.6"
HARMONICS = 16          # every harmonic up to 39 GHz is signal, not spur
POINTS_PER_PERIOD = 256  # uniform resampling: 627 GHz, far over the deck's own time step


def spur_db(time_s, volts, start, stop, f0=rf.F0_HZ):
    """(power off the harmonics over the whole, both up to 40 GHz, in dB; the frequency of the
    largest bin off the harmonics)."""
    start, stop = rf.whole_periods(start, stop, f0)
    n = POINTS_PER_PERIOD * int(round((stop - start) * f0))
    grid = np.linspace(start, stop, n, endpoint=False)
    x = np.interp(grid, time_s, volts)
    x = (x - x.mean()) * np.hanning(n)
    power = np.abs(np.fft.rfft(x)) ** 2
    freq = np.fft.rfftfreq(n, grid[1] - grid[0])
    bin_hz = freq[1]
    signal = np.zeros_like(power, bool)
    for k in range(1, HARMONICS + 1):
        signal |= np.abs(freq - k * f0) <= 2.5 * bin_hz  # the Hann window's main lobe
    # Above the 16th harmonic the largest bins (near 250 GHz) are the solver's time-step ripple
    # and the resampling's error; the rows read K only from 0.5 to 20 GHz.
    band = freq < (HARMONICS + 0.5) * f0
    spur = power[band & ~signal]
    return 10 * np.log10(spur.sum() / power[band].sum()), freq[band & ~signal][np.argmax(spur)]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT
    wave = rawfile.read(folder / "large.raw")
    params = trimmed.deck_params((folder / "large.sp").read_text())
    print(f"{folder}: v(load), power up to 40 GHz off 2.45 GHz and its first {HARMONICS} harmonics")
    print("| available dBm | off-harmonic power | largest off-harmonic bin |")
    print("|---|---|---|")
    for pin_dbm, start, stop in trimmed.staircase(wave, params, trimmed.LARGE_STEPS_DBM):
        ratio_db, at_hz = spur_db(wave["time"], wave["v(load)"], start, stop)
        print(f"| {pin_dbm} | {ratio_db:.1f} dB | {at_hz / 1e9:.2f} GHz |")


if __name__ == "__main__":
    main()
