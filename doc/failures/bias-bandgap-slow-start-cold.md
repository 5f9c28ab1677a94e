# Bandgap start-up slow at ss and -40 C

## What failed

With the proportional start-up pull, icp_ref took 97 ns to come within 5 % at ss and -40 C in a scratch start-up deck, against 54 to 73 ns at the other corners. The buffers, which follow vt, could not then finish within the 100 ns budget.

## Cause

At -40 C the diodes need about 0.78 V. Up to about 70 % of the final core current, R2 alone can carry the current at a voltage below that, and in this range the core amplifier sees almost no difference between a and b. The pull ends near half the final current, so the core crossed this range on the amplifier alone, slowly.

## Fix

While su is high, xia and xib put about 1 uA each into a and b. The equal currents leave the core's balance unchanged and carry a and b up to the diodes' voltage. In the bench, icp_ref now settles in 80 ns at slow and -40 C and in 43 to 84 ns at the other corners it was run at.
