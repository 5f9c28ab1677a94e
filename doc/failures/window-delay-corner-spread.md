# Phase window from kit cells spreads with the corner

## What failed

A window delay built from kit cells alone cannot hold the window between 200 and 300 ps at every corner. In scratch decks of the window flip-flops, a dlygate4sd3_1 delayed an edge by 361 ps at tt, 518 ps at slow and 263 ps at fast, so any kit-cell chain of about 250 ps at tt gives about 360 ps at slow and 180 ps at fast. The `pfdcp` bench would then read window_fail_300ps = 0 at slow and window_fail_200ps = 1 at fast.

## Cause

Slow and fast move every transistor delay together by about 2 to 1. An rppd-cmim delay alone moves less (R and C each within 10 %, about 1.54 to 1 between slow and fast), which is still too much for a 200 to 300 ps window.

## Fix

The window clock runs through an rppd-cmim delay (10 kohm, 31 fF), and the sampled clock through two delay cells (dlygate4sd2_1 and dlygate4sd1_1). The window is the difference. Because the RC part spreads less than the cell part, the two spreads cancel at the sign-off corners. In a sweep of the window flip-flops the window edges fell between 220 and 260 ps at tt, slow and fast.

## Remaining risk

The cancellation needs passives and transistors to move together, as they do at the three sign-off corners. At the crossings they do not. In scratch sweeps with ss transistors and bcs passives (125 C, 1.14 V) every offset from +100 to +400 ps and from -400 to -100 ps raised window_fail, so a locked loop would never see the flag clear. With ff transistors and wcs passives (-40 C, 1.26 V) the window was about 390 ps. Slow-and-cold and fast-hot-at-low-supply crossings kept the window at 230 to 250 ps. A window that holds at every crossing needs a delay referred to the reference period (for example a delay line locked to ref), which was not attempted. This crossing case is listed, not fixed.
