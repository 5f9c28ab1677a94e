# Pump reference spread by mirror mismatch

## What failed

A 30-sample mismatch run of the bias operating point at tt (kit mismatch libraries, fixed seeds 1 to 30, scratch deck) gave a standard deviation of 2.3 % for icp_ref times the filter rppd, against the plus or minus 8 % that the trim budget allows for I_cp x R in total.

## Cause

The output branch copied the current of xn1, which works in weak inversion at about 3 uA a square. Its threshold mismatch alone gave 1.9 %, and the PMOS pair that feeds it a further 1.4 %.

## Fix

The output branch copies the current through Rb by voltage instead. xn3 is four copies of the follower xn2, over one segment of the four-segment Rb string, so its current is four times x over Rb and depends on transistor matching only through a difference of gate voltages. The same run now gives 1.0 %, of which the PMOS output mirror is the largest part.
