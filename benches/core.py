"""Drawn oscillator core bench"""

from concurrent.futures import ThreadPoolExecutor

from benches import vco
from fintank import spice


def main():
    corner = spice.corner()
    points = vco.Points(corner)
    low, high = vco.control_points(corner.vdd)[[0, -1]]
    top, bottom = max(vco.BANDS), min(vco.BANDS)
    print(f"core: corner {corner.name}, bands {bottom} and {top} at {low:.2f} and {high:.2f} V", flush=True)

    # Start the loop gain run beside the points, since it is the longest
    # The end bands bound the gain, band 0 with the whole bank in and band 7 with none, and a run of
    # every band takes over ten minutes on this netlist. The vco bench reads every band.
    with ThreadPoolExecutor(1) as background:
        print(f"core: loop gain of bands {bottom} and {top} at the middle tap", flush=True)
        ac = background.submit(vco.loop_gains, corner, (bottom, top), False)

        # Tune the end bands across the control range
        ends = [(band, vctrl) for band in (bottom, top) for vctrl in (low, high)]
        found = dict(zip(ends, points.run([points.key(band, vctrl) for band, vctrl in ends])))
        for (band, vctrl), (frequency, swing, _) in found.items():
            print(f"core: band {band} at {vctrl:.2f} V gives {frequency / 1e9:.4f} GHz, {swing:.3f} V", flush=True)
        gains, _ = ac.result()
        for band, gain in zip((bottom, top), gains):
            print(f"core: band {band} has a loop gain of {gain:.3f} (run ac)", flush=True)

    spice.report("f_high_ghz", found[(top, high)][0] / 1e9)
    spice.report("f_low_ghz", found[(bottom, low)][0] / 1e9)
    spice.report("range_bottom_mhz", (found[(bottom, high)][0] - found[(bottom, low)][0]) / 1e6)
    spice.report("range_top_mhz", (found[(top, high)][0] - found[(top, low)][0]) / 1e6)
    spice.report("amplitude_v", min(swing for _, swing, _ in found.values()))
    spice.report("loop_gain", min(gains))


if __name__ == "__main__":
    main()
