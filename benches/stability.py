"""Loop stability bench"""

import sys

from benches import model
from fintank import loop, spice
from fintank.model import linear


def main():
    corner = spice.corner()

    # Measure what the linear view takes, as the model bench does
    parameters, measured = model.measure_blocks(corner, spice.workers(), linear=True)
    band = measured.band

    # Take the pump code that the loop's design rule gives at the lock point
    _, kvco = linear.lock_point(parameters, band)
    code = loop.pump_code(kvco)
    model.log(f"stability: {kvco / 1e6:.0f} MHz/V in band {band} gives pump code {code} by the design rule")
    _, kvco, crossover, margin = model.linear_view(parameters, band, code, "design rule")

    model.log("stability: every figure comes from the linear view on runs filter, pump, core_load, the varactor's "
              f"step_up, step_down, pin_hi, pin_lo and pin_impedance, and the curve runs of band {band}")
    spice.report("r_kohm", parameters.filter.r_ohm / 1e3)
    spice.report("code", code)
    spice.report("bandwidth_mhz", crossover / 1e6)
    spice.report("phase_margin_deg", margin)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
