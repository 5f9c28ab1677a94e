# Bandgap amplifier offset with the supply

## What failed

With short loads (2u/1u and 1u/0.5u PMOS) in the core amplifier, icp_ref x R rose by 2 % and the push of both outputs reached 0.025 to 0.04 V/V at 125 C (scratch operating points).

## Cause

The loads sat at a different Vsg from the core's PMOS units, so oa and vg were 50 mV apart and the amplifier needed 3 mV of input offset. The core multiplies that offset by R2/R1, about 7.6. The offset grew with the supply, because a start-up bleed into the amplifier's tail was supplied from vdda.

## Fix

The loads are three units of the core's own 2u/2u device at the core's current per unit, so oa sits at vg. The bleed was removed. The offset is now at most 0.35 mV (tt, slow, fast and ff at 125 C), and icp_ref x R is within 0.2381 to 0.2409 V at every corner.
