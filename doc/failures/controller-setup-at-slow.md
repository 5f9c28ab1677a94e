# Controller setup slack at the slow corner

## What failed

The first run of flow/run.sh on the controller (OpenROAD-flow-scripts, ihp-sg13g2, 200 MHz ref, 5 % derate) routed clean and met hold at both corners and setup at fast, but missed setup at slow by 4.13 ns. The worst path ran from the second stage of the fall counter's Gray synchroniser to cp_code: Gray to binary, the sum of the two counters, the count's subtraction, the comparison with the keep limit, the band and count that the search ends with, the end bands' reach, and the state's update, 8.8 ns of logic in a 5 ns cycle at 1.08 V and 125 °C.

## Cause

The RTL took a whole count decision in one ref cycle, from the synchronised Gray values to the sequencer's registers, and added margins to the count and to the target inside the comparisons.

## Fix

Six steps, each run through the whole flow at the same seed:

| step | slow setup slack (ns) |
|---|---|
| none | −4.13 |
| the sum of the two counters registered in fb_counter; the count registered in the sequencer, with every gate one cycle longer in the timer so that it still spans exactly 128 or 1024 cycles; no adder on the count's side of a comparison | −0.62 |
| the search limits and the end bands' reach registered from the registers and kept_count | −0.13 |
| the trim's distance of each code from the trim target registered, and judged a cycle later | −0.16 |
| every judgement of the count (limits, band and count that the search ends with, reach, side and slope) registered, and the gates two cycles longer in the timer | −0.02, on the lock detector's far count |
| the lock detector's far count judged from its register in the cycle after the gate | +0.18, with hold +0.14 at slow and +0.05 at fast, setup +2.63 at fast and no routing violation |

The sum's register adds the same cycle to both samples of a count, so it drops out of the difference. A count's samples now fall two to three cycles later after a preset or band change, which lets the preset settle that much longer before a trim count. In the logic bench's 20 cases the band, cal_fail and retries are those of the RTL before the change; the pump code is too, except in last_bit_rejected_lock_above_middle, which now trims to code 5 where it trimmed to 6, both inside the case's checks. Lock and trim times moved by the added cycles (3.775 to 3.815 µs and 12.015 to 12.040 µs at tt). The band-search fault (tests/faults/band_search_comparison.patch, regenerated against the new lines) still fails 11 of the 20 cases.
