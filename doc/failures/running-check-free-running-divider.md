# Running check passes the free-running divider at fast

## What failed

The model bench's start-up runs on the extracted core (clean-clone CI run at commit "merge_fingers: number each group where it is made, and read the model list once") measured fb free-running at 108.0, 80.3 and 175.4 MHz before the tank starts at tt, slow and fast. Over 128 reference cycles on both edges, 175.4 MHz counts 224.5. The sequencer rejected only counts below the target minus 32 (224) or above the target plus top_margin (280), so a free-running divider at fast passed as a running tank. In the logic bench on the loop model, with the tank held off past the whole search (start-up of 4 us at fast), the controller kept every search bit and stopped on band 7 with cal_fail and no retry. With a start-up of 1.2 us it locked without retrying, because band 4's count already saw the tank. The logic bench had typed in 235 MHz (count 301), which the top limit rejects, so it never ran this path.

## Cause

The running check assumed that the divider free-runs above every band (the plan's 7.2 to 7.8 GHz at the oscillator). On transistors it free-runs below band 0 at every corner, and at fast only 17 counts below the typed-in band 0.

## Fix

The low limit is now the target minus 24 (5.8 GHz at the oscillator), about halfway between the fastest free-running rate (224.5) and band 0's bottom at slow on the extracted core (5.98 GHz, count 239). The target minus 16 was tried first. It rejected band 0 of the logic bench's typed-in corners at tt and slow (237.8 and 233.8 counts), so the power-up cases there ended in cal_fail, and it would still reject 5.98 GHz (239). The first search count, in band 4, must also exceed band 0's count by more than 6. A free-running divider does not follow the band, so this rejects one whose rate lies inside the limits (case free_running_at_target, at 200 MHz). Either rejection waits one more start-up interval and counts band 0 again, within the same two retries.
