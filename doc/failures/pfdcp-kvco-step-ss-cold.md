# pfdcp bench's oscillator run stopped at ss_cold

## What failed

`.venv/bin/python scripts/crossings.py --config build/crossings1.toml --benches pfdcp --corners ss_cold` at commit 4241996 stopped in the bench's oscillator run kvco_1 (band 3 at 0.67 V) with "Timestep too small" at the bandgap's diode HBT xq1, 1.52 ns into the run. The same kvco run had stopped at the former cell's sense HBT (xqs0) at 1.19 ns. The other crossings and the sign-off corners ran to the end.

## Cause

The bias cell's nodes hold still through the run (a copy of the deck that writes them shows a, b, e and vg flat to 0.1 uV up to the stop). The stop comes from the step control as the tank grows, with trapezoidal integration at the bench's 3 ps maximum step. The vco and model benches had already gone to 2 ps for the same kind of stop at the cold and hot ends.

## Fix

The kvco runs take the vco bench's 2 ps step. In a copy of the stopped deck, 2 ps ran to the end (12 CPU-s), as did Gear integration, xmu of 0.4 and chgtol of 1e-16 at 3 ps, while rshunt of 1e12 stopped at 1.36 ns on outp. Only the step was taken, since it is the setting the other oscillator decks use.

## Result

The pfdcp bench at ss_cold then ran to the end: pump mismatch 0.410 %, reset pulse 360 ps, both window rows met, preset settling 107.6 ns (record in build/crossings/pfdcp/ss_cold, schematic of every block with the extracted core).
