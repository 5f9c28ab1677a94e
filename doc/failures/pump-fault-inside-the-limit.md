# Planted pump fault stayed inside the phase error limit

## What failed

The fault `fault_pump_up_unit` left two of the sixteen 6/1 um fingers out of the up source's base branch, 20 uA of the 260 uA at code 5. The sign-off's fault stage found no item of static_phase_error that went from pass to fail. On a patched copy the `pfdcp` bench at tt (schematic, `signoff sim signoff/fintank.toml pfdcp --corner tt --samples 0`) read up 246.3 uA against down 266.8 uA at the low end and phase_error_ps = 24.7 and 19.3 ps at the two ends. The unpatched bench reads 6.9 and 1.7 ps there. The patch's own header claimed that the bench would read more than 30 ps.

## Cause

The servo holds the down sink to the replica, which keeps all its fingers, so a short up source shows as mismatch. The lock point moves until the extra up time makes up the missing charge, by about the reset overlap times (I_dn - I_up) / I_up. With the 260 to 280 ps overlap at tt and 8 % mismatch this is about 22 ps, and the bench measured a move of 18 ps at both ends. Added to the nominal error, that stays under 30 ps. The other corners were not run with this patch.

## Fix

The first fault stays in the sign-off as a listed miss, on the pending list with these figures. A second fault, `fault_pump_up_base` (tests/faults/pump_up_base.patch), is a larger slip of the same kind. It leaves the up source's base branch at the first cut's 8 fingers after the re-size that doubled every other part of the pump. At code 5 the up source then gives 185 uA against 267 uA down at the low end, and the estimate is about 120 ps. On a patched copy the bench at tt read phase_error_ps = 106.7 and 96.3 ps (schematic). The estimate takes the overlap at half the supply as the time that both branches conduct, and both patches read 10 to 20 % under it. The new fault was run at tt alone, not at slow or fast.
