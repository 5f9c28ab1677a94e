# Bias core oscillation after the output mirror was split off

## What failed

When the output mirror gates were moved from the core's PMOS gate node onto a separate diode (c2), the core lost the large gate capacitance that had been its dominant pole. In the start-up transient of a scratch deck at tt the core oscillated with a period of about 16 ns and never settled.

## Cause

The Vgs/R loop (xn1, xn2, Rb and the PMOS mirror) has several poles of similar size once node c is light, and its phase margin was gone.

## Fix

An NMOS gate capacitor (xcb) was added on b, the high-impedance node of the loop. Once the output copy was changed to a voltage replica (xn3 over a quarter of Rb) the loop gain fell, and 0.2 pF was enough. A 1 uA current step into b now overshoots by at most 1 % (fast), against 20 % without the capacitor.
