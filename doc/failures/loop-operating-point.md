# Loop deck's operating point fails on a small change

The `loop` bench's capacitance run at tt stopped before its first time step: gmin stepping and source stepping both failed, with ngspice naming a node of the reference buffer. The deck differed from the phase run, which converged, only in a held vctrl 0.2 mV higher and in its reference held low.

Every loop deck converged only by source stepping, after both gmin methods failed. The TSPC stages of the divider have floating nodes while the tank is still, as in the divider bench, so the operating point was marginal and fell either way on small changes.

The loop decks now tie every node to ground through 1 TΩ (`.options rshunt=1e12`), as the divider bench does. The same capacitance deck then converged by source stepping. 1 pA per node is far below the devices' own leakage.
