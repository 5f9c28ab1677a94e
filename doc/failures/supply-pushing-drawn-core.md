# Supply pushing of the drawn core over 50 MHz/V at slow

## What failed

The `vco` bench reads supply_pushing as |df/dvdda| at the lock point, with vdda moved 60 mV each way on the core, the coil and the bias cell, and the project's row allows 50 MHz/V. Every bench of signoff/fintank.toml simulates the core's extraction with its parallel fingers merged (build/extracted/vco_core_merged.spice), and there the row reads 9.6, 13.4 and 14.7 MHz/V at tt, slow and fast (clean-clone CI run of commit d6a300e).

The drawn core as Magic extracts it, finger by finger, was run the same way, with the bias cell on transistors and band and vctrl held at the lock point. It pushes more at every corner, and at slow it misses the 50 MHz/V row. In the vco bench's point deck at slow, with band 1 and band 4 at vctrl = 0.584 V, the merged netlist pushes about half as much as the netlist finger by finger. These runs were made outside the sign-off, and their figures are not kept in the project.

## Cause

Not shown. The merged netlist also runs about 3 % higher in frequency, because the kit's RF model carries more gate capacitance on lone fingers than on one device of many fingers. Whether the same model term moves more with the supply on lone fingers was not examined.

## Status

Not fixed, and no attempt on the circuit is recorded. The `core` bench of signoff/vco_core.toml runs the netlist finger by finger but does not measure the pushing. The vdda noise densities of the `model` bench (vdda_noise_limit_nv) rest on the merged netlist's pushing, so the drawn core allows less vdda noise than they give. The row stands on the pending list as `supply_pushing_drawn_core`.
