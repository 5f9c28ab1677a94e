# Lock detector keeps locked through a 20 MHz oscillator step

## What failed

The `frequency_step` case of the logic bench powers the controller up on the loop model at tt, waits for ready, and then moves the oscillator 20 MHz off (frequency_offset_hz of the model). locked stayed high for the 2000 reference cycles that the case watches, so the case fails. The largest fb offset after the step was 101 ps, and window_fail never rose.

## Cause

The closed loop corrects the step. With I_cp = 260 uA (code 5), 550 MHz/V, C1 = 28 pF and R = 6 kohm, the natural frequency is about 2 MHz and the damping about 1, so a 20 MHz step at the oscillator leaves a peak phase error of about 110 ps at the PFD. That is inside the 250 ps window. A 20 MHz error is also 0.8 of a count over 128 reference cycles, below the two counts that drop lock. Neither loss-of-lock rule can see a step that the loop follows.

## Fix

The case now holds the oscillator off, as a stuck varactor or a failed pump would: the plant keeps vctrl where it was (the model's pump is held off) and adds the 20 MHz. fb then walks 15.6 ps a reference cycle against the reference, window_fail rises once the offset passes the window, and locked drops. The model also holds vctrl within the supplies now, so a band that cannot reach the target ends with vctrl at a rail instead of a lock point below ground.
