import numpy as np
import pytest

from dawnquad import bench
from dawnquad.deck import BenchError


def bands(step=0.035):
    """Frequencies of binary-weighted bands: 1/f^2 grows by the same step a code."""
    return 1 / np.sqrt((1 + step * np.arange(bench.BANDS)) / 8.4e9 ** 2)


class Sweeps:
    """Stands in for the oscillator sweep, counting the points that it is asked for."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.points = 0

    def __call__(self, corner, points):
        self.points += len(points)
        return np.array([self.frequencies[band] for band, _ in points]), 1e-10


@pytest.mark.parametrize("bow", [0.0, 0.3])
def test_band_search_finds_the_nearest_band(monkeypatch, bow):
    frequencies = bands() * (1 - bow * 0.01 * np.sin(np.arange(bench.BANDS)))
    for target in np.linspace(frequencies[-1] * 0.98, frequencies[0] * 1.02, 97):
        sweeps = Sweeps(frequencies)
        monkeypatch.setattr(bench, "oscillator_sweep", sweeps)
        band, delay = bench.nearest_band(None, target, 0.6)
        assert band == int(np.argmin(np.abs(frequencies - target)))
        assert delay == 1e-10
        assert sweeps.points < bench.BANDS


def test_band_search_refuses_bands_out_of_order(monkeypatch):
    frequencies = bands()
    frequencies[[6, 7]] = frequencies[[7, 6]]
    monkeypatch.setattr(bench, "oscillator_sweep", Sweeps(frequencies))
    with pytest.raises(BenchError):
        bench.nearest_band(None, frequencies[6], 0.6)
