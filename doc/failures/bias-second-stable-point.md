# Bias cell held at a second stable point when cold

## What failed

An early bias cell had cascoded PMOS mirrors, a cascode bias fed from the core current, and a start-up that pulled the PMOS gate node (c) down. Its operating point, run from a scratch deck over process, supply and temperature crossings, settled at a wrong state at tt and -40 C, 1.2 V: the start-up stayed on (su at 1.11 V), x sat at 0.25 V, and each 100 uA output gave about 380 uA. A variant with a resistor-drop cascode bias also stuck, at tt and 125 C and at ss, -40 C, 1.14 V. The three sign-off corners themselves were clean, so the bias bench alone would not have shown it.

## Cause

The start-up sink on c could pull c down to x, which starves the follower xn2 (its drain is c), so x never rose far enough to turn the start-up off. A cascode bias that follows the core current collapses with it, which puts the mirror in triode and has the same effect.

## Fix

The core mirror is no longer cascoded, and the start-up only lifts b, the gate of xn2. Lifting b can only raise x, so no state with the start-up on is self-consistent. The operating point and the start-up transient were rerun at eleven combinations of process (tt, ss, ff), resistor corner, temperature (-40, 27, 125 C) and supply (1.14 to 1.26 V), and every one reached the working point with su below 20 mV.
