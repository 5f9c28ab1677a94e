# Preset ladder slower than 0.15 us

## What failed

The bias bench closes the middle tap onto an empty 14 pF cmim through a 2 kohm rppd, the preset gate allowed for the loop filter. The filter node comes within 1 % of the tap in 229 ns at tt, 279 ns at slow and 185 ns at fast, against a target of 0.15 us. To within 5 % it takes about 150 ns at tt.

## Cause

The ladder (4 x 1.5 kohm of rppd, 200 uA) leaves 1.5 kohm at the middle tap, in series with the gate. The time constant is about 3.5 kohm x 14 pF, or 49 ns. The gate alone, from an ideal tap, needs 129 ns to reach 1 %, so the target leaves room for only about 0.33 kohm at the tap.

## Status

Not fixed. A ladder stiff enough for 1 % in 0.15 us through 2 kohm gates would draw about 0.9 mA (1.1 mW). The ladder as built already takes the bias cell to 0.69 mW at tt, over its 0.5 mW budget. Two cheaper routes remain: a preset gate of 0.5 kohm or less on the R-C1 node, which carries no varactor budget, or buffered taps. For the loop, the first frequency count starts 0.2 us after the preset and lasts 0.64 us, so the residual error it sees is under 1 mV.
