# Model bench's divider chain run has no operating point at slow

## What failed

In the clean-clone CI run after the pump, filter, detector and converter re-sizes, the model bench stopped at slow in its `chain` run (tank at the lock point through the whole divider chain to fb, with the detector's pins on fb). ngspice gave "Transient op failed, timestep too small" after gmin and source stepping had failed, with "trouble with node band0". The same run passed at slow before these changes, in a development run of the model bench on the first-cut pump, filter and converter.

## Cause

Not found. The deck differs from the earlier one in the converter (wider tail and self-biased inverter), the PFD's re-sized drivers and the bias cell's stiffer ladder. The run was not repeated outside signoff, because ngspice alone did not load the kit's compiled models in that folder.

## Status

Not fixed. Every model row and fault_filter_resistor are pending with this reason. A transient without an operating point (uic) or an operating point with the TSPC's floating nodes set by .nodeset are the fixes to try first.

## Fast corner

In the same CI run the model bench stopped at fast in its start-up oscillator run, with "Timestep too small" at 53.9 ns, on node tankp, as the tank began to grow. This is the trap recorded in "Start-up deck stops where the tank starts", seen here for the first time at fast with the 5 ps maximum step. The tt run of the same CI run completed up to its noise runs.
