# Bandgap start-up overshoot

## What failed

The first bandgap start-up pulled the core's PMOS gate line vg down with a plain NMOS (0.5u/1u) until the diode-current sensor xqs released it. In scratch start-up decks the core current overshot its final value by 2 to 5 times (tt, slow and fast), vt followed to about 1.1 V, and both buffers charged their outputs after it. vbias_hi stayed near 1.1 V for microseconds, because only its 2 uA sink can discharge it.

## Cause

xqs senses the diode current at node a, which lags vg by several nanoseconds while a charges. By the time su fell, vg was already 100 to 150 mV below its final value. Node a also led node b while the current rose, so the core amplifier kept pulling vg down in the same direction.

## Fix

The pull on vg is now 4 x (I(xvr) - 4 I(xpcp)), where xpcp copies the core current from vg itself, so it fades out without delay as the core current passes about half its final value. xqs still decides when the pull may end, because it sees the diodes conduct. A 0.05 pF MOS capacitor on a makes a about as slow as b, so the amplifier no longer drives the overshoot. Larger capacitors on a removed the overshoot but left tails of 100 ns and more. In the same scratch decks the core current now overshoots by at most 6 %.

Note that the first proportional pull kept the start-up NMOS slightly on at 125 C (76 nA at a gate of 15 mV), which moved icp_ref x R by 1 %. The pull now goes through the switch xstsw, which su opens.
