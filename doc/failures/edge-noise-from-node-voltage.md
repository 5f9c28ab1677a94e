# Edge path noise overstated at low offsets by the node voltage over its slew

## What failed

The `noise` functions took each edge stage's timing noise as the `.noise` voltage at its output, with the chain frozen at the stage's crossing, divided by the slew there. Below the node's pole that voltage is S_i/g_out², where g_out is the frozen output conductance, and it has little to do with how a slow current moves a switching edge. At slow the dividers and PFD gave 790 fs of the 1.396 ps jitter estimate, and 83 % of that variance came from offsets below half the reference, where the frozen voltage was read.

## Cause

A node that is switching integrates a slow noise current over its own edge, so its crossing has a timing noise density of S_i·(∂t/∂I)², and ∂t/∂I is set by the edge's duration and the node's capacitance, not by g_out. Over 10 kHz to 100 MHz the frozen voltage overstated this part by 2 to 33 times in power on 26 of the 29 stages in the run below. On the first three TSPC stages it understated it by 3.6 to 7 times, because their outputs take 60 to 80 ps from the start of their edge to mid-swing while the frozen node reads a low impedance.

## Fix

You now get each stage's low-offset part as S_i·(∂t/∂I)²:

- S_i is the noise current into the output, from a second `.noise` run at the same frozen point with the output held for AC by its 1 fH choke. A CCVS turns the current through the hold source into a voltage. A pair output (the divide-by-2) reads half the difference of its two currents.
- ∂t/∂I comes from two short transients restarted from the chain snapshot with `.ic` at every node of the chain, 60 ps before the stage's edge starts, with 0.5 µA stepped into the output one way and then the other. The edge starts where the output slews at a tenth of its rate at the crossing. The restart deck holds the divide-by-2 and the chain after it, with the tank and ibias_divider replayed from the snapshot by B sources, because the coil's currents are no node voltages and the bias cell's operating point took most of a restart's time.
- The white part above half the reference is still the output voltage over the slew. It comes from a different band of the same sources than the low-offset part, so the two add at every offset.

One whole-chain run checks the restarts. It steps +0.5 µA into the third TSPC stage's output and −0.5 µA into the dn flip-flop's slave node (xpfd.xdnff.net5), each from the start of its edge, and compares each crossing with the snapshot's. The slave's shift is taken less the shift of its flip-flop's clock nodes, which carry the first step. The bench fails if a shift differs from the prediction by more than 20 %. That is 44 % in the stage's noise power, well inside the factors that the former estimate was off, and wide enough for crossing reads of a few fs on shifts of 300 to 650 fs.

Unit tests in tests/test_noise_bench.py check S_i on a resistor ladder (single node and pair), ∂t/∂I on a current ramp of known slope, and the step check's tolerance and failures.

## Results

All figures come from `signoff sim signoff/fintank.toml model --corner slow` at commit 3baf89f, with the extracted oscillator core and every other block on its schematic. They are schematic figures, so treat them as estimates. The bias cell is the one in that commit.

| figure, slow | former estimate | this fix |
|---|---|---|
| dividers and PFD, through the loop, 10 kHz to 100 MHz | 790 fs | 416 fs |
| jitter estimate, all sources | 1.396 ps | 1.224 ps |
| low-offset part a reference edge, 10 kHz to 100 MHz (stage sum) | 809.8 fs | 301.6 fs |
| white part a reference edge (stage sum, unchanged) | 1002.4 fs | 1002.4 fs |

The 790 fs line is the former estimate shaped by the same run's loop, and 1.396 ps is the jitter estimate of the run listed in the results. The other sources in the same run were 120 fs (reference), 68 fs (oscillator), 670 fs (pump), 154 fs (resistor) and 913 fs (varactor biases).

| step check, slow | predicted | whole chain |
|---|---|---|
| +0.5 µA at tspc 3 | −314.9 fs | −314.7 fs |
| −0.5 µA at dn flop slave | +648.9 fs | +635.9 fs |

The restarts without a step land within 95 fs of the snapshot's crossings. The change adds about 2.3 CPU-minutes to the model bench at slow: 44 s of restarts, 76 s for the check run, and 16 s more in chain_noise.

## What is still open

The term is still above 400 fs, and above the 0.3 ps that the Architecture document's Budgets table allows it. No single stage dominates. Shaped by the loop, the largest are tspc 4 (134 fs), tspc 3 (126 fs) and the two flip-flops' slave nodes (124 and 123 fs). By group, the two PFD flip-flops give 291 fs, the TSPC stages and buffer 241 fs, the gates to the pump 158 fs, and the converter and divide-by-2 63 fs. These splits were computed offline from a development run of the same code at band 4, which gives 415 fs in all.

Faster PFD flip-flops are the proposed next step, because they are the largest group. With D tied high, a flip-flop with one precharged node and an output inverter would replace the kit cell's five switching nodes. If each side then came to the level of two TSPC stages (about 100 fs), the term would fall to about 330 fs. The reset path would then need its delay and the window detector remeasured, because the kit flip-flops set both today. Widening the pull-down stack of tspc 4 alone would bring the term to about 400 fs, if it doubled that stage's edge rate. A retiming flip-flop on fb clocked by div2_clk would remove the TSPC group, but fb crosses 645 ps after div2_clk at slow, 20 ps after a div2_clk edge, so the sampling edge must be chosen to clear the flip-flop's aperture at every corner. None of these was built or simulated.

The S_i of the crossing is applied over the whole edge from its start, where the driving devices carry less current and less noise, so the low-offset part is an upper estimate. The white part still reads the frozen voltage between half the reference and each node's pole.
