# Start-up oscillator run stops at fast where the tank starts

## What failed

In the clean-clone CI run the model bench stopped at fast in startup_oscillator with "Timestep too small; time = 5.39e-08, trouble with node tankp", just as the tank swing began to grow. The run used the trap method with a 5 ps maximum step, the setting that passes at tt and slow (failure note "Start-up deck stops where the tank starts").

## Cause

Not found in full. The deck of the CI run was rerun alone at fast, stopped at 70 ns, in a scratch folder, with the header, cell netlist and .spiceinit that signoff wrote for it. It stopped at 53.97 ns with a 5 ps maximum step, and raising the transient iteration limit (itl4=100) did not move that point. A 2 ps maximum step and the gear method each got past it. The CPU below is the user time of each scratch run.

| setting, fast, to 70 ns | result | time points | CPU |
|---|---|---|---|
| trap, 5 ps maximum step (the CI run, to 150 ns) | stops at 53.90 ns | 11326 | not timed alone |
| trap, 5 ps, itl4=100 | stops at 53.97 ns | 11337 | 52 s |
| trap, 2 ps | runs through | 38467 | 193 s |
| gear, 5 ps | runs through | 24143 | 149 s |

## Gear at 5 ps, tried first

The model bench was first run at all three corners with gear and a 5 ps maximum step, and it completed at each of them. At fast it agreed with the 2 ps trap run. The cycle amplitude reached 1 %, 10 %, 50 % and 90 % of its final value between 0.06 and 0.21 ns later, fb's free-running rate read 175.43 against 175.38 MHz, and fb start came 0.1 ns earlier.

At slow it did not agree. The same deck was run to 150 ns with trap at 2 ps, with gear at 5 ps (in the model bench) and with trap at 5 ps (in the CI run):

| figure at slow | trap, 2 ps | gear, 5 ps | trap, 5 ps |
|---|---|---|---|
| tank start | 48.77 ns | 48.91 ns | 48.81 ns |
| fb start | 42.33 ns | 43.90 ns | 42.35 ns |
| fb free-running before the tank | 80.37 MHz | 76.52 MHz | 80.77 MHz |
| settled swing | 706.0 mV | 703.7 mV | 704.9 mV |
| settled tank frequency | 6.3075 GHz | 6.2902 GHz | 6.2971 GHz |
| time points | 75713 | 48461 | 40281 |

Gear damps the free-running divider and read its rate 4.8 % low and fb start 1.6 ns late, so it was dropped.

## Fix

The oscillator run keeps trap and takes a 2 ps maximum step in place of 5 ps at every corner. The preset run is unchanged. The oscillator circuit, the supply ramp and the start-up criteria are unchanged. The shorter step costs most in the quiet span between pd falling and the tank starting, since the running tank already holds the step near 2 ps. The trap run at slow took 428 s of wall time for 75713 time points, on a machine that other runs shared.

The bench's start-up figure at tt, slow and fast is set by the preset run (121, 155 and 95 ns), not by the tank or fb, which start 23 to 49 ns after release. The figures of the model bench runs with the 2 ps run are in "Model bench near its 30-minute limit at tt".
