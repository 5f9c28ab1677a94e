# Start-up deck stops where the tank starts

## What failed

The start-up deck (benches/startup.py, at tt) was run with the trap method and no maximum step, so that ngspice could take long steps while nothing moves. It stopped with "timestep too small" at 59.7 ns, just as the tank swing began to grow, on a node of the CML divide-by-2. A maximum step of 20 ps and of 10 ps stopped the same way between 58 and 62 ns, on the tank, on vctrl or on a band pin. Setting `xmu=0.45` did not help. With pll_top in place of the bench's own instances, the same happened at 20 ps, 10 ps and 0.1 ns. The gear method with a 0.1 ns maximum step ran through, but its damping held the tank at zero for the whole 100 ns, so the tank never started.

## Cause

Not found. Each failure came after the step had grown to tens of picoseconds during the quiet span after pd falls, and the tank then grew by three decades within a few nanoseconds. The tank starts from the divide-by-2's own switching, which couples into it through the input capacitors, so coarse steps also blur the seed that starts it.

## Fix

The bench uses the trap method with a 5 ps maximum step. Once the tank runs, the truncation error holds the step near 2 ps anyway, so the maximum only costs time in the 20 to 30 ns between pd falling and the tank starting. A 3 ps run at tt gave the reference figures that the 5 ps run is compared with.
