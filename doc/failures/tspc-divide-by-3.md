# TSPC first stage dividing by 3 at short phases

## What failed

In a scratch deck clocking the TSPC alone from a 40 ps edge pulse through 100 ohm at the slow corner, a first stage with 1 um output pull-down devices divided by 3 instead of 2 with 90 ps phases, and by 2.4 or 3 at 80 ps.

## Cause

The output node of the nine-transistor stage is pulled low through two series NMOS while its clock is high. With 1 um devices it did not fall far enough within a short high phase, so the next evaluation saw the old state and a toggle was lost.

## Fix

The first stage's output pull-down devices are 1.5 um, with 2 um input latch and evaluation devices. The stage then divides by 2 with 90 ps phases at slow. The divider bench's TSPC run with 100 ps phases divides at slow, tt and fast.
