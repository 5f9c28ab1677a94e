# Start-up run ends before the varactor biases settle

## What failed

The model bench's start-up step raised "still moving over the last 10 ns" at tt and slow: the tank's swing fell from 1.14 to 1.07 V between 70 and 90 ns, and the oscillator run ended at 105 ns (clean-clone .ci/run of the branch's first commit).

## Cause

The varactor gate biases come from the bias cell's buffers since the supply-independent reference. After pd falls they take 70 to 100 ns to come within 5 % and overshoot by about 4 % on the way (bias bench at tt: vbias_hi peaks at 1.052 V and ends at 1.011 V). The swing follows the varactors' bias, so with the stop 75 ns after release the settled window still held the swing moving.

## Fix

The oscillator run stops 115 ns after release, where the biases move by less than 0.5 % over the 10 ns window. The run costs more CPU in proportion, which the CI time row records. A faster buffer with a stronger pull-down for the overshoot would let the run end earlier; two changes of the boost amplifier's tail current moved the buffers' settled values by 40 to 80 mV, so they were not taken (scratch runs of the bias cell's start-up at tt).
