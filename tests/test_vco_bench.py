"""Oscillator bench search tests"""

import pytest

from benches import vco


class FakePoints:
    """Middle-tap frequencies of a made-up band ladder, recording which bands were simulated."""

    def __init__(self, middles):
        self.middles = middles
        self.simulated = []

    def key(self, band, vctrl, temp=None, vdd=None, vdda=None):
        return band

    def run(self, keys):
        self.simulated += keys
        return [(self.middles[band], 0.9, 6e-3) for band in keys]


LADDER = [6.00e9, 6.11e9, 6.22e9, 6.33e9, 6.45e9, 6.57e9, 6.69e9, 6.81e9]


@pytest.mark.parametrize("start, nearest, simulated", [
    (3, 4, [3, 4, 5]),
    (4, 4, [4, 3]),
    (0, 4, [0, 1, 2, 3, 4, 5]),
    (7, 4, [7, 6, 5, 4, 3]),
])
def test_nearest_band_walks_toward_the_target(start, nearest, simulated):
    print(f"start {start}: expect band {nearest}")
    points = FakePoints(LADDER)
    assert vco.nearest_band(points, start, 125.0, 1.14) == nearest
    assert points.simulated == simulated


def test_nearest_band_stops_at_the_ladder_ends():
    points = FakePoints([f + 1e9 for f in LADDER])
    assert vco.nearest_band(points, 3, 125.0, 1.14) == 0
    points = FakePoints([f - 1e9 for f in LADDER])
    assert vco.nearest_band(points, 3, 125.0, 1.14) == 7
