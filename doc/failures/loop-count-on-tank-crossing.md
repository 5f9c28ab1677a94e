# Check run counts 33 and 31 where fb lands on a tank crossing

## What failed

On the extracted core at slow, run check_lag of the `loop` bench counted 32 32 32 33 32 31 32 32 32 32 tank cycles per fb cycle, so the bench printed count_errors = 2 and locked = 0, although run settling had locked and both check runs corrected with the right sign (`signoff sim signoff/fintank.toml loop --corner slow`, outside CI).

## Cause

The count, not the divider. The fb periods of that run were 4986 to 4999 ps and changed smoothly, with no step of a tank period (156 ps). Every fb edge fell within 0.1 to 2 ps of a tank zero crossing, because the chain's delay at this corner is close to a whole number of tank periods, and as the loop corrected, one fb edge moved from just after a crossing to just before it. The count then gave one cycle 33 edges and the next 31.

## Fix

fintank.loop.cycle_counts moves every fb edge by one common shift to the middle between tank crossings before it counts. One shift for all edges keeps the total, so a lost or extra cycle still reads 31 or 33. Recounted from the same run's waveforms, both check runs read 32 in every cycle, and the check runs at tt and fast of the clean-clone CI run read 32 in every cycle before and after the change. The unit tests hold an fb edge on a tank crossing and a real slip there.
