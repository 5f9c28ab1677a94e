# Model bench's divider chain run has no operating point at slow

## What failed

In the clean-clone CI run after the pump, filter, detector and converter re-sizes, the model bench stopped at slow in its `chain` run (tank at the lock point through the whole divider chain to fb, with the detector's pins on fb). ngspice gave "Transient op failed, timestep too small" after gmin and source stepping had failed, with "trouble with node band0". The same run passed at slow before these changes, in a development run of the model bench on the first-cut pump, filter and converter.

## Cause

The PFD on fb has no operating point of its own at slow. Its reference input is held low by a kit buffer, so nothing settles the state of its two kit flip-flops and of the reset loop between them. The node that ngspice names (band0) is not involved.

The deck of the CI run was rerun alone in a scratch folder with the header, cell netlist and .spiceinit that signoff wrote for it. ngspice needs PDK=ihp-sg13g2 in the environment there, because the .spiceinit loads the compiled models through $PDK, and an unset or other PDK is why the earlier attempt to rerun a deck alone failed to load them. The operating point alone reproduced the failure in 87 s of CPU. With the PFD and the reference buffer taken out it converged at once by dynamic gmin stepping, with the converter and the TSPC divider still in the deck. A .nodeset or an .ic of 0 V on both flip-flop outputs (xpfd.qup, xpfd.qdn) also let it converge at once.

## Fix

The chain deck starts both flip-flops clear with `.ic v(xpfd.qup)=0 v(xpfd.qdn)=0`, as the detector run already does. The operating point is then solved with both outputs held at 0 V, and they are released for the transient. The circuit, the sizes and the measurement are unchanged. With ref low the first fb edge sets qdn, so the PFD is in the same state long before the 4 ns from which the delay is read.

| corner | divider delay before | divider delay with the .ic | run |
|---|---|---|---|
| tt | 639.2 ps | 639.2 ps | CI chain deck, scratch rerun with the .ic |
| slow | no operating point | 855.7 ps | CI chain deck, scratch rerun with the .ic |

Both figures come from the schematic with estimated wire loads, read by the bench's own divider_delay(). The figures of the whole model bench at slow, run with this fix, are in the failure note "Model bench near its 30-minute limit at tt".

The noise runs' own chain deck (chain_edges) holds the PFD too, with its outputs loaded by capacitors in place of the pump. Its operating point at slow converged without an initial condition in a scratch run, so it was left as it is.

## Fast corner

In the same CI run the model bench stopped at fast in its start-up oscillator run. That failure has its own note, "Start-up oscillator run stops at fast where the tank starts".
