# Check runs drifted with the pump's start-up transient

## What failed

The two check runs of the `loop` bench are meant to start in lock, one with fb behind and one ahead. Started at tt from the state at the end of run settling (vctrl 604.9 mV, R-C1 node 606.0 mV) with fb 100 ps behind and ahead, and released half a period before the first compared edge, both runs moved the same way. Their offsets changed by −103.7 and +52.6 ps over ten cycles, so −25.5 ps in common. In the first compared cycle the mean of vctrl rose by 20.9 mV in the lagging run and by 5.9 mV in the leading one, where the step alone gives about ±6 mV. At slow the same runs had drifted 80 to 140 ps the other way (review item R27).

## Cause

A scratch copy of the leading run at tt with a 0 V source in series with the pump output, and the hold kept on for 60 ns, showed the charge that the pump delivers in each cycle:

- The operating point left the PFD's up flip-flop set, so 133.6 µA flowed into the hold from the start. fb toggles before the first reference edge, so the PFD's first pulse lasts nanoseconds and moved 248 fC.
- In the following cycles the pump delivered +7.6, +7.1, +4.0, −0.7, −6.0, −10.7 and −13.6 fC against about −13.4 fC for the offset. It took about seven cycles to recover from that first pulse.

With the hold released after that first pulse, the recovery fell into the compared cycles as a common up charge of about 18 fC per cycle. The settling run does not show it, because it lasts 100 cycles.

With the PFD's flip-flops reset at the operating point (`.ic` on qup and qdn), the pump carried 8 pA at the start and the first pulse moved −212 fC. The charge per cycle then differed from its settled value by +8.4, −1.2, −5.8, −6.2, −4.3, −2.0, −0.2 and +0.5 fC, so the recovery is over after about six cycles.

## Fix

The check runs now start with the PFD's flip-flops reset at the operating point, with vctrl held and the R-C1 node set to their values at the end of run settling, and with fb placed 100 ps either side of the offset at which run settling ended. The pump runs into the held vctrl for five more reference cycles before the hold is released, which adds 25 ns to each run. The bench prints each run's own drift and the drift that the two have in common.

## Later: the long first pulse removed at its source

The long first pulse came from reference edges that the PFD saw before fb's first edge, because the reference's pulse source started up to a period early. fb's first rising edge is already a regular one (4.62 ns at slow and 4.09 ns at tt in run phase, with the tank at full swing by 2 ns). The reference now starts exactly offset ahead of that edge, so the first PFD pulse is an ordinary one, and the hold lasts two cycles instead of five. Both check runs at slow were rerun from the same decks with the hold released 20 ns earlier and stopped 20 ns earlier. The odd half of the step response agreed within 0.5 ps with the five-cycle hold (100.2 and 9.9 ps at cycles 0 and 10 against 99.9 and 9.8 ps), and the runs started at +113.1 and −86.7 ps, against +113.4 and −86.6 ps placed, where the five held cycles had let them drift 7 ps. Their common drift was −25.2 ps against −22.6 ps, and each ended within 35 ps of the settled offset. Each check run took 815 to 829 CPU-seconds in place of 1066 to 1073.
