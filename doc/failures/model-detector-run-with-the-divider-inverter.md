# Model bench's detector run with fb from the divider's inverter

## What failed

When the pfdcp bench's clocks began to drive fb through an inverter of the divider's output size and the detector flip-flops became precharged stages, the model bench, which takes the same clocks and PFD, failed at slow four times:

1. Commit 91d1736: the detector run ended on "Timestep too small" at vbench, at 91 ns, the run's last point and a ref edge.
2. Commit 98a9cd1: the same run reached its end, but ngspice wrote the 91 ns point twice, and the bench stopped on "time does not increase".
3. Commit 8873424: "lead side: window_fail never rose". No programmed lead up to 300 ps raised the flag at slow.
4. Commit a4dd048, in a signoff sim of the model bench at slow: jitter 1.979 ps against 1.5, with 1328 fs from the dn flip-flop's stage.

## Cause

1. The PWL source drove the inverter's gates straight, and its corner met the run's end on a ref edge.
2. A run that ends on a source's breakpoint gets its last point twice from ngspice.
3. fb now reaches the PFD's pins later than ref through its kit buffer, so a programmed lead is shorter at the pins, and the window's lead edge at slow lay past the bench's 300 ps grid.
4. The precharged flip-flop's armed node floats on its capacitance from the clock's rise. In the frozen .noise run of the stage it took the low-offset noise of a node that is never reset, where the circuit charges it again every cycle.

## Fix

1. A kit inverter drives the output inverter, as stage 4's output does in the divider. The failing deck then ran to its end.
2. fintank/spice.py's table keeps the later of two rows at one time, with a unit test.
3. The window grid runs to 350 ps, with coarse offsets at 225 to 325 ps.
4. The armed node is held with the clock in the flip-flop's stage runs, and the step check moved from the dn flip-flop to the dn gate, whose input crosses.
