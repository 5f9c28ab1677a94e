# Edge-noise step check failed at fast after the clock buffers

## What failed

The clean-clone CI run of commit c5f7ca5 stopped the `model` bench at fast on its step check. A −0.5 µA step into dn_n moved the dn gate's crossing by +3.4 fs in the whole-chain run, where the restarts' sensitivity predicted −13.9 fs. The check allows 20 % of the prediction. Every model row at fast then had no value, and signoff/fintank.toml ended with an error.

## Cause

The PFD's matched clock buffers and the 4.5 µm dn gate stack made the dn gate fast, and at fast its shift for the step fell to 13.9 fs. The whole-chain run and the snapshot that it is compared with stepped at 3.1 ps, 50 steps a tank cycle. Their crossings then differed by a few femtoseconds of their own, as much as the stage's whole shift.

## Fix

The edge path's whole-chain and restart runs step at 1.6 ps, 100 steps a tank cycle. The same model bench (`signoff sim` at c5f7ca5 with the finer step, schematic blocks and the extracted core) then reads −13.8 fs for −14.0 fs at fast, −24.2 for −25.6 fs at tt and −54.9 for −53.9 fs at slow. The TSPC stage 3 check reads −72.8 for −72.4, −150.8 for −150.9 and −306.6 for −306.0 fs. The tolerance stays at 20 %.
