# Loop bench past its 40 minutes with the model fit

## What failed

With the model fit and the comparison added, `signoff sim signoff/fintank.toml loop --corner tt` stopped twice at the bench's 40-minute limit. The machine was shared with other benches throughout, at a load of 3 to 20 on 8 cores.

| attempt | open-loop runs | capacitance | settling | check runs | model fit |
|---|---|---|---|---|---|
| fit after the check runs, check runs 62 ns | 8 min | 3 min | 12 min | 12.4 min side by side | stopped after 4 min, not finished |
| fit beside the bench's own runs, check runs 88 ns | 10.5 min | 3.5 min | 9 min | stopped after 16 min, not finished | 10 min on one slot, done before the check runs |

The same bench, with the fit beside its own runs, took 41 minutes when it was run directly with signoff's environment and no time limit. Its check runs took 13 minutes. In the clean-clone CI run, with eight benches at once, the bench gave no figure at tt.

## Cause

The check runs are the longest part. They are 25 ns longer than before, because the pump needs five held cycles to recover from its start-up pulse (check-runs-pump-start-up-transient.md). Each of them ran at about 9 to 11 s of wall time per simulated nanosecond under this load, against about 5 s on an idle machine.

The model fit repeated every block run of the model bench, about 10 CPU minutes at tt. Most of it was of no use to the comparison: the middle-tap runs of all eight bands and the tuning curves of two or three bands, where the check runs stay in one band.

## Fix

The comparison now fits the model with `measure_blocks(corner, slots, band=...)` of the model bench. With a band given, it runs the filter and that band's five tuning-curve points, and no middle tap. The detector, chain, pump and core_load runs and every fit function are the model bench's own, at the lock point of the same curve. The tuning it returns (`BandTuning`) holds that band alone and raises on any other band, instead of borrowing a shape. The model bench's own path is unchanged.

The bench's own runs were reordered so that the second slot does work on the longest path:

- The band search measures two bands at a time (`paired_band_search`), so eight bands take two rounds of two runs instead of three single runs. It returns the same band as the bisection for any tuning that rises with the band code.
- The model fit starts on the second slot as soon as the band is known, beside the slope and phase runs.
- Run capacitance_fitted goes to the second slot behind the model fit, beside run capacitance.
- The check runs stop 0.5 ns after the last compared reference edge instead of half a period after it.

A failed fit or comparison prints no `model_error_pct`, so the model_agreement row fails, and the lock figures still stand.

Nothing else was cut. The settling run keeps its 100 cycles, because its last 20 are judged and the full form is to be judged over the same cycles (design review R18). The check runs keep their start-up allowance and five held cycles, and the capacitance run keeps its step time, because the figures depend on them.

## Measured after the fix

`FINTANK_JOBS=2 signoff sim signoff/fintank.toml loop --corner tt` (schematic, every block on transistors), run once to completion from a worktree, took 34 min 07 s of wall time and 56 CPU minutes. Other benches shared the machine at a load of 4 to 8 on 8 cores. The times come from the run files of that run.

| phase | slot | wall time |
|---|---|---|
| band search, runs band2 and band5, then band3 and band4 | both | 2.5 min |
| runs slope and phase | first | 4.2 min |
| model fit (filter, curve_b3_0 to curve_b3_4, detector, chain, pump, core_load) | second | 5.0 min (detector 2.9 min) |
| run capacitance | first | 2.8 min |
| run capacitance_fitted | second | 0.4 min |
| runs settling_phase and settling | first | 0.4 and 9.6 min |
| runs check_lag and check_lead, side by side | both | 14.5 min |

The model fit ended 2 minutes before run capacitance did, so it is off the longest path. Its figures match those of the whole model fit in the log of an earlier attempt at tt, which stopped at the limit: band 3 reaches 6.4 GHz at 0.6193 V with 570 MHz/V, reset overlap 267.8 ps, divider delay 639.2 ps, core load 793.5 fF.

| figure | value |
|---|---|
| locked | 1 |
| power_mw | 14.106 |
| start_offset_ps | 306.33 |
| lock_offset_ps | 12.184 |
| vctrl_drift_mv | 3.018 |
| count_errors | 0 |
| correction_vctrl_mv | 42.537 |
| correction_offset_ps | 173.84 |
| check_drift_lag_ps | -87.044 |
| check_drift_lead_ps | 86.795 |
| check_common_drift_ps | -0.125 |
| model_error_pct | 2.987 |
| comparison_resolution_pct | 0.131 |

## Status

The bench finished within its 40 minutes at tt in this run, but it has not been run under the load of a clean-clone CI run, where eight benches share 8 cores. The settling run and the check runs now take 24 of its 34 minutes and run at about 10 s per simulated nanosecond of a check run under this load. Slow and fast were not run.
