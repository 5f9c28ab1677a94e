# Pump mismatch read on a second DC solution

## What failed

The `pfdcp` bench read the pump mismatch from one DC sweep that walked vctrl and dn through four points (both switches on at each end of the range, then up alone at each end). At fast, in the run of commit cf1e40c, mismatch samples 3 and 7 gave 1.90 % at most, against 2 %. In sample 7 up alone at the low end carried 68 uA, where every other sample carried about 315 uA.

## Cause

In some mismatch draws the pump's DC equations have a second solution at that point, and the sweep carries each point's solution into the next, so one step onto the low-current branch stays there. Which of the pump's loops holds that solution was not traced. A transient started from the same point settles to 315 uA, so the 68 uA solution is not one that the pump reaches in operation.

## Fix

The bench now drives vctrl and dn with piecewise-linear sources in one transient. Each of the four points is held for 200 ns after a 100 ns move, and the current is the mean over the last 50 ns of each hold (`meas tran ... avg`).

## Result

`signoff sim signoff/fintank.toml pfdcp --corner fast` at commit 4241996 gave 0.090 to 0.104 % on the nominal devices and 0.002 to 0.534 % over the eight mismatch samples, each with its up source near 315 uA. The crossings gave 0.118 % at ff_hot, 0.670 % at ss_bcs, 0.118 % at ff_wcs and 0.410 % at ss_cold on the nominal devices.
