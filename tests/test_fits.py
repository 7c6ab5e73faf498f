import numpy as np
import pytest

from dawnquad import fits
from dawnquad.deck import BenchError

FREF = 245e6
TARGET = fits.RATIO * FREF


class Corner:
    vdd = 1.2
    fref = FREF


def chain_table(before, after):
    """A tank at one frequency through the hold run's window and at another after it."""
    time = np.arange(0, fits.CHAIN_TIME, 2.5e-12)
    phase = np.where(time <= fits.HOLD_STOP, before * time,
                     before * fits.HOLD_STOP + after * (time - fits.HOLD_STOP))
    return {"time": time, "tank": np.sin(2 * np.pi * phase)}


@pytest.fixture
def chained(monkeypatch):
    volts = [0.45, 0.6, 0.75]
    gain = 250e6
    around = [TARGET - 40e6 + gain * (v - 0.6) for v in volts]
    runs = []

    def chain(corner, band):
        runs.append(band)
        return 0.75e-9, chain_table(TARGET - 40e6 + 30e6, TARGET + 200e6)

    def sweep(corner, band, volts):
        return TARGET - 40e6 + gain * (np.asarray(volts) - 0.6)

    monkeypatch.setattr(fits, "band_fit", lambda corner, target: (9, volts, around, gain, 55e-12))
    monkeypatch.setattr(fits, "divider_chain", chain)
    monkeypatch.setattr(fits, "band_frequencies", sweep)
    return runs


def test_chained_fit_takes_the_shift_over_the_hold_window_of_one_chain_run(chained):
    fit, delay = fits.chained_oscillator_fit(Corner(), FREF)
    assert chained == [9]
    assert delay == 0.75e-9
    # the tank after the hold run's window runs faster, and is left out
    assert fit.shift == pytest.approx(30e6, rel=1e-3)
    # vctrl puts the sweep 30 MHz under the target, which the whole loop adds
    assert fit.vctrl == pytest.approx(0.6 + 10e6 / 250e6, abs=1e-4)
    assert fit.volts == pytest.approx(fit.vctrl + np.array(sorted(fits.LOCK_OFFSETS)))
    assert fit.band == 9 and fit.buffer_delay == 55e-12


def test_chained_fit_needs_five_voltages(chained):
    with pytest.raises(BenchError):
        fits.chained_oscillator_fit(Corner(), FREF, offsets=(-0.1, 0.0, 0.1))
    assert chained == []
