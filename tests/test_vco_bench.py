"""Oscillator bench search tests"""

import numpy as np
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


def test_immediate_share_at_dc_leaves_out_the_slow_share():
    response = vco.VaractorResponse(share=0.9, tau_s=2e-9, slow_share=0.02, slow_tau_s=30e-6)
    varactor = response.varactor()
    assert varactor.immediate_share == pytest.approx(0.882)
    assert varactor.fast_share == pytest.approx(0.098)
    assert (varactor.tau_s, varactor.slow_share, varactor.slow_tau_s) == (2e-9, 0.02, 30e-6)


def test_lead_in_keeps_whole_cycles_before_the_step():
    period = 1 / 6.4e9
    middles = np.arange(2.0e-9, 3.5e-9, period)
    kept = middles[vco.lead_in(middles, np.full_like(middles, 6.4e9))]
    print(f"{len(kept)} cycles from {kept[0] * 1e9:.3f} to {kept[-1] * 1e9:.3f} ns")
    assert kept[0] - period / 2 >= vco.WINDOW_NS[0] * 1e-9
    assert kept[-1] + period / 2 <= vco.STEP_AT_NS * 1e-9
    assert len(kept) == 4
