Design review findings
======================

The plan was read before any design work by reviewers who had only the specification and the plan. Each finding below gives the case that failed, its severity, what was changed, and the test or run that now covers it. Where the part that covers a finding is not built yet, that part is named and the finding stays on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PFD reset pulse through a gate, a delay cell and the kit flip-flop's reset path is 0.49 to 0.56 ns at tt and about 0.75 ns at slow, not 200 ps. With 5 % pump mismatch the static phase error reaches 30 to 45 ps.
     - high
     - Reset through a NAND2 and a delay sized to the flip-flops' minimum reset pulse. The pump's down sink is servoed to a replica of its up source, so mismatch stays within 2 % over the lock range.
     - Bench ``pfdcp`` at every corner and at both ends of the lock range (``reset_pulse_ps``, ``mismatch_pct``, ``phase_error_ps``), and the row with 8 mismatch samples.
   * - R2
     - Sampling up or dn 250 ps after ref lands on the normal reset pulse, so lock is never seen, and a leading fb is missed.
     - high
     - Two flip-flops sample fb on a delayed ref and ref on a delayed fb through the same kit-cell delay. window_fail is set when either reads 0.
     - Bench ``pfdcp``: window_fail clear in lock and at ±200 ps, set at ±300 ps (project rows). The logic bench case with the oscillator forced off after lock waits for the logic.
   * - R3
     - A 5.95 to 6.85 GHz band plan loses 6.56 GHz at slow once the wcs capacitors, ss junctions and extraction lower the tank.
     - high
     - Typical plan of 5.95 to 7.10 GHz, with estimated layout capacitance on the tank in the schematic.
     - Bench ``vco`` at slow on the extracted core gives 7.124 GHz (``f_high_ghz``, merged extraction), and bench ``core`` of signoff/vco_core.toml 6.937 GHz on Magic's extraction finger by finger, against 6.56 GHz (doc/core-extraction-slow.md).
   * - R4
     - The trim measures a chord while the loop runs on the local slope, so the trimmed bandwidth falls to 2.1 to 3.5 MHz.
     - high
     - Taps at 0.25, 0.5 and 0.75 of vdda, 1024-cycle counts, local slope within ±8 % of its half's chord, pump steps of 20 µA on 160 µA (10 µA on 80 µA before R16).
     - Bench ``vco`` prints ``slope_error_pct``. The model case with the band 88 MHz off waits for the model.
   * - R5
     - The varactors and pump switches load vctrl with 0.15 to 0.3 pF, so the ripple capacitor is really about 0.7 pF and the phase margin drops to 53 to 55°.
     - high
     - C2 drawn at 0.2 pF within a budget of 0.45 pF on vctrl, which the model uses.
     - Bench ``vco`` prints ``cvctrl_low_ff`` and ``cvctrl_high_ff``. The model's phase margin at slow waits for the model.
   * - R6
     - The whole transistor loop holds about 300 transistors, so 1 µs takes about 30 minutes a corner.
     - medium
     - A 20 ns slice at slow is timed first, and the two-run form is used where the full run would pass 30 minutes.
     - The timing note in doc/failures/loop-runtime.md and the CI wall time.
   * - R7
     - With a 75 MHz band-choice error and 180 to 200 MHz bands, 15 to 25 MHz is left for temperature drift after calibration.
     - medium
     - W/2 minus the choice error of at least 52 MHz, and drift at fixed band and vctrl of at most 50 MHz.
     - Bench ``vco`` prints ``drift_mhz`` and ``drift_margin_mhz`` at each process corner. The model run calibrated cold and ramped hot waits for the model.
   * - R8
     - The trim trips loss of lock and restarts the search, and a reference past an end band leaves the controller waiting for ever.
     - medium
     - Loss of lock is held in reset during the trim. The failure flag is set on an end band beyond half a band width and on an acquisition not locked 3 µs after closing.
     - The logic bench (not built yet).
   * - R9
     - A 40/60 duty at 3.2 GHz leaves the TSPC stage a 125 ps phase, its whole budget before slow edges.
     - medium
     - Duty of 50 ± 3 % at slow, and the TSPC stages take a 100 ps phase at slow.
     - Bench ``divider`` at slow, driven by the real CML to CMOS output at the top band (``duty_error_pct``, ``tspc_min_phase_ps``).
   * - R10
     - Leaving the reset delay out shortens the pulse and lowers the phase error, so that planted fault fails nothing.
     - medium
     - The planted pump faults take current out of the up source: two fingers of its base branch (``fault_pump_up_unit``), and the whole branch left at the first cut's 8 fingers after the pump was doubled, while the replica and the sink were doubled (``fault_pump_up_base``).
     - The fault entry ``fault_pump_up_base`` on static_phase_error. On a patched copy the ``pfdcp`` bench read 107 and 96 ps at tt (schematic, one ``signoff sim`` run). ``fault_pump_up_unit`` moved the error by only 18 ps (24.7 and 19.3 ps at tt) and stands as a listed miss.
   * - R11
     - With the varactor gate at the tank and its source and drain on vctrl, a band reaches only 39 to 56 MHz below its middle tap and up to 250 MHz above.
     - high
     - Varactors AC-coupled to the tank and biased so that their C-V is centred on the middle tap.
     - Bench ``vco`` prints ``reach_below_mhz`` and ``reach_above_mhz`` for every band at every corner.
   * - R12
     - With no stated direction, target plus half a step picks the band above the nearest.
     - medium
     - Band code up is frequency up, and a bit is kept when the count is at most the target plus half a step.
     - The logic bench and its planted comparison fault (not built yet).
   * - R13
     - With the bank switched in the tank Q fell to about 5.7, and the lowest bands barely started at slow.
     - medium
     - Loop gain of 2 or more in every band at slow, bank capacitors with Q of 20 or more, and 0.4 V differential peak at slow.
     - Bench ``vco`` prints ``loop_gain`` and ``amplitude_v`` for every band, on the extracted core. Bench ``core`` of signoff/vco_core.toml holds the drawn core to a loop gain of 2 and a 0.4 V swing on Magic's extraction (2.77 and 0.98 V at slow).
   * - R14
     - A CML latch with a current-source tail ran out of headroom at 1.14 V and failed to divide.
     - medium
     - A resistor tail or none, dividing with half the slow corner's tank swing.
     - Bench ``divider`` at slow, driven with half the swing that the real oscillator gives there (``divides_half_swing``).
   * - R15
     - The preset charges C1 through the series resistor and needs a stiff ladder, so the first count can be 50 MHz low.
     - low
     - Transmission gates tie vctrl and the R-C1 node to the tap through 2 kΩ or less.
     - The loop bench starts from the filter's own preset. The model's start-up run waits for the model.

Second review
-------------

A second reading of the plan and the specification, after the first loop was built, gave three more cases. None was simulated by the review itself.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each corner is simulated at one temperature and supply. A band calibrated cold at high supply and held while the die warms at low supply can drift by about 54 MHz from the varactor threshold alone, which the 52 MHz left after band choice does not hold, yet every row passes.
     - high
     - The oscillator bench calibrates a band at −40 °C and 1.26 V and at 125 °C and 1.14 V, holds band and vctrl, and moves each to the other end. It prints the largest shift and the reach left in the control range after it.
     - Bench ``vco`` at every process corner (``drift_mhz`` at most 50, ``drift_margin_mhz`` at least 0, project rows ``fixed_band_drift`` and ``fixed_band_drift_margin``).
   * - S2
     - The first band-search count can open before the oscillator and dividers run. Missing fb edges make a band read low, so a bit that should be rejected is kept and the search ends a band too high.
     - high
     - The sequencer waits longer than the worst measured start-up time of bias, ladder, oscillator and dividers from supply ramp and pd release, and the model uses the same time.
     - The start-up bench and the logic (not built yet, on the pending list as ``startup_wait``).
   * - S3
     - The trim takes the side of the tuning curve from the last search count, which can belong to a rejected band. It then trims for the wrong half's slope and the bandwidth can pass 6 MHz.
     - high
     - The trim chooses the side from its own 1024-cycle count at the middle tap of the selected band.
     - Logic bench cases with the last search bit rejected and the lock point on each side (not built yet, on the pending list as ``trim_side``).

Review of the first loop
------------------------

The first loop was read as a designer reads it at a design review: its netlists, the logs of a whole sign-off run on a clean clone, and the per-cycle records of the loop bench, with short transient runs on copies of its decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With the core's 0.66 to 0.89 pF and the pump's 0.2 pF on vctrl, R = 12 kΩ and C1 = 14 pF put the pole near 12 MHz, and the phase margin at the codes the loop chose is 52.7 to 55°.
     - high
     - R = 6 kΩ, C1 = 28 pF and I_cp = 160 µA + 20 µA × code, with twice the pump's units and switches, twice the PFD's output drivers and a 40 µA pump reference. The preset ladder is 4 × 0.75 kΩ at 400 µA, so that C1 still presets within 150 ns. Reviewed (below) and built.
     - Benches ``pfdcp``, ``bias`` and ``loop`` on the re-sized blocks. The model bench that will read the margin at every corner is not in CI yet (pending ``phase_margin``).
   * - R17
     - ``make lock`` exits 1 until model_agreement has a value.
     - low
     - Not mended yet. ``make lock`` exits 1 while model_agreement has no value.
     - ``make lock`` in a clean clone, once the loop bench compares with the model.
   * - R18
     - The full transistor run is judged over cycles 40 to 60 and the fitted run over 80 to 100, which explains most of 41.4 against 15.5 ps.
     - medium
     - The full form now runs 100 cycles and is judged over cycles 80 to 100, as the settling run is. At slow it locked with 31.0 ps, and the runs at tt and fast were stopped unfinished (pending ``r18_full_runs``, doc/loop-full-runs.md).
     - ``make lock-full`` at the three corners, outside CI.
   * - R19
     - The bands chosen at 6.4 GHz have slope errors of 9.5 to 11.6 %.
     - medium
     - The trim measures the slope of the half that holds the lock point, so the error that remains is the local slope against that chord.
     - The model bench's trim cases in every band that 6.4 GHz can fall in, not in CI yet.
   * - R20, R25
     - The block benches take ideal reference currents, where the bias cell gives 86.4 µA at slow and the pump's reference −12 % and +10 %. With 86.4 µA the core's start-up gain at slow is 1.94 to 2.02.
     - medium
     - The noise runs and the ``vco``, ``divider`` and ``driver`` benches take their references from the bias cell's transistors. The core's tail is a 52:1 mirror degenerated by 28 Ω a side, which holds it at 2.4 to 2.8 mA over corners and temperature, since the bias cell's current falls by a quarter from −40 to 125 °C and a plain mirror moved the tank 62 MHz at fixed band and vctrl. The ``pfdcp`` bench now takes its pump reference and the core's currents and biases from the bias cell too.
     - Benches ``vco``, ``divider``, ``driver`` and ``pfdcp`` at every corner (``loop_gain`` 2.10 at slow, ``drift_mhz`` 3.2 to 11.2, ``swing_mvppd`` 448 at slow).
   * - R21
     - CI used about 170 CPU-minutes before the model, logic and start-up runs were added.
     - high
     - .ci/run prints its wall and CPU time and runs five benches at a time. The pfdcp mismatch samples run only what their rows judge, the model bench holds its middle taps at the measured tap, and the loop bench fits its own band only. On the extracted core the clean-clone run of 2026-12-23 took 609 CPU-minutes and 6182 s. The filter fault now fails the short ``stability`` bench instead of the whole model bench, and CI runs both configurations side by side, ten PLL benches at a time (pending ``r21_ci_time``).
     - The CI log.
   * - R22
     - window_fail is asynchronous to the controller's clock.
     - medium
     - A two-flop synchroniser in the controller. The model raises window_fail with a window and a delay given as parameters.
     - Bench ``logic`` (typed-in window and delay). The measured window at each corner waits for the model bench.
   * - R23
     - The settling run's offsets move in steps of exactly 10 ps.
     - low
     - The settling run reads fb's edges from the fitted oscillator's smooth state (fintank.loop.smooth_edges, tested), and the check runs from the tank crossing that makes each edge.
     - Bench ``loop``, ``comparison_resolution_pct``.
   * - R24
     - The varactor gates are biased from vdda, so the core pushes by about −410 to −450 MHz/V of supply, and the drift row checks only the pair of temperature and supply ends that cancel.
     - high
     - The varactor gates take vbias_hi and vbias_lo from the bias cell's bandgap through low-dropout buffers (review of the supply-independent reference, below). The drift row judges all four pairs of temperature and supply ends.
     - Bench ``vco`` at every corner, rows ``supply_pushing`` and ``fixed_band_drift``, and the planted fault ``fault_varactor_bias_from_supply``.
   * - R26
     - Before the tank starts, the free-running CML ÷2 makes fb read 108.0, 80.3 and 175.4 MHz at tt, slow and fast (138 to 224.5 counts), so an early count reads low.
     - medium
     - The sequencer waits a start-up time, then checks in band 0 that the oscillator runs, and retries twice (R29).
     - Bench ``logic``, cases ``late_startup_tt``, ``late_startup_slow`` and ``late_startup_fast``, and the ``model`` bench's start-up runs.
   * - R27
     - At slow the two ten-cycle transistor runs drift the same way by 80 to 140 ps.
     - medium
     - The check runs start from the settled state of the settling run, with the reference's first edge on fb's first edge, hold two cycles and print their own drift (doc/failures/check-runs-pump-start-up-transient.md). The verdict now judges the common drift (R30). In the clean-clone run of 2026-12-23 the drift common to both runs was 5.3 ps at tt, 2.5 ps at slow and 0.1 ps at fast, against their ±100 ps steps.
     - Bench ``loop``, the check runs.

Review of the changed plan
--------------------------

The filter and pump re-size, the supply-independent varactor bias and the start-up rule were read before they were built by a fresh reviewer who had only the specification and the changed plan. It worked the cases with a loop calculation and five short ngspice runs on the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A gate bias taken as a current times an rppd ratio follows the reference's Vgs: 0.95 V at tt, 0.93 to 1.09 V at slow and 1.06 to 1.21 V at ss and −40 °C. At 1.14 V the device that feeds the string is left 0.05 to 0.21 V, and below zero when cold, so it leaves saturation and the supply pushing returns.
     - high
     - Keep the string's top near 0.78 V and re-centre the varactors, or derive the biases from a replica of the varactor's threshold.
     - Built otherwise: the biases come from a bandgap through low-dropout buffers, vbias_hi near 1.0 V, and the varactors are re-centred for it (review of the supply-independent reference).
   * - T2
     - The current-fed string shows the gates 9.5 to 47.5 kΩ instead of the supply's 0 Ω, so the varactor's delayed share slows. At 30 ns the margin falls to 52.9° (fast, trim low, 1.5 pF on vctrl).
     - high
     - Decouple each tap with a cmim ten times the gate node's capacitance, or buffer it, so the delayed share stays within 10 ns.
     - Buffered, and since the quiet bias cell each pin holds 10 pF behind its filter. Bench ``vco`` fits a 20 mV control step each way at the lock point (``varactor_share``, ``varactor_tau_ns``, ``varactor_slow_share``), and the model bench measures the same figures at its own lock point and runs the loop with them (R34).
   * - T3
     - The bias's drift over temperature depends on the reference's current density: 78, 0 or 65 MHz over −40 to 125 °C against 50 MHz, by the choice of device and current.
     - medium
     - Choose the density so that the bias follows the varactor threshold's −0.85 mV/K.
     - The reference falls 0.45 mV/K, which scratch runs of the tank at fixed band and vctrl gave as the slope that cancels its drift. Bench ``vco``, row ``fixed_band_drift`` over four pairs of ends.
   * - T4
     - A running check at band 7's top plus a step reads 7.30 GHz at fast (count 292), so a free-running divider at 7.2 GHz (count 288) passes as a running oscillator.
     - medium
     - The running check counts at band 0, whose top plus a step lies about 32 counts below the free-running rate.
     - Bench ``logic``, early-count case.
   * - T5
     - A stuck fb counts 0, so every bit is kept and the search ends on band 7 with the flag and no retry.
     - medium
     - A count below band 0's lowest middle-tap frequency less a step is also taken as an oscillator that is not running.
     - Bench ``logic``, no-fb case.
   * - T6
     - Each retry costs 0.84 µs, so three retries pass 6 µs of lock time.
     - low
     - Retries are capped at two, and the lock time with retries is stated.
     - Bench ``logic``, early-count case.
   * - T7
     - The trim assumes the taps a fixed quarter of 1.2 V apart (±5 % with the supply) and a 1024-cycle count resolves ±2 of about 43 counts (±4.7 %), so the crossover spans 3.10 to 5.30 MHz and the least margin is 57.0°.
     - low
     - Not mended. The model bench is to read the margin over the trim's spread.
     - Not covered yet.
   * - T8
     - The closed-loop −3 dB bandwidth (6.48 MHz) is wider than the open-loop crossover (4.07 MHz).
     - medium
     - None needed. The specification's row is the open-loop unity-gain frequency, which fintank.model.linear computes.
     - The bandwidth row, once the model bench is in CI.
   * - T9
     - During acquisition at code 15 the pump's idle-branch buffer must take up to 460 µA.
     - low
     - Class-AB output stage that carries 500 µA either way at slow, and 3 pF on idle for the charge of a short pulse.
     - Scratch runs of the ``pfdcp`` lock deck at code 15 with fb 300 ps ahead and behind at every corner (doc/failures/pump-idle-buffer-acquisition-current.md). No bench row.

The reviewer found the re-sized filter sound (zero 0.95 MHz, pole 21 to 25 MHz, crossover 4.07 MHz and 61.8° of margin with the sampling delay and the varactor's delayed share), as well as the doubled pump's headroom, the preset with the larger C1, the trim's own middle-tap count and the window_fail synchroniser.

Review of the controller, model and drawn core
----------------------------------------------

The landed project was run whole on a clean clone and read as a designer reads it: the controller, the model and its fitted parameters, the noise runs, the loop bench's per-cycle records and logs at three corners, and the core's layout plot. A textbook charge-pump loop computed from each corner's fitted parameters reproduced the model's bandwidth and phase margin. One fresh reviewer then read the controller, the model and the benches against the run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The whole sign-off took about 240 CPU-minutes, so a two-core machine needs more than CI's 120 minutes before the flow bench is added. The loop bench alone measured 67 and 75 CPU-minutes at slow and tt on this machine.
     - high
     - Each bench prints its runs' CPU time and .ci/run tables it by bench and corner. Runs, cycles and points that judged nothing were cut in every large bench, with every row, corner, sample and fault kept (README, Sign-off time). One BLAS thread a process stopped idle threads from spinning.
     - .ci/run's closing line and its CPU table on a clean clone. Still over the budget: 357.5 CPU-minutes in the clean-clone .ci/run of commit 3800507 named in the README, 364.1 in that of 43656a5, 367.6 to 553.2 in earlier runs of nearly the same design on the bandgap-fed bias cell, and 201.6 before it, the flow bench included, against 180 (pending ``r28_ci_time``).
   * - R29
     - The start-up runs measure fb free-running at 108.0, 80.3 and 175.4 MHz at tt, slow and fast. At fast that counts 224.5, which passed the running check's lower limit of target − 32, so a late tank ended the search on band 7 with cal_fail and no retry.
     - medium
     - The lower limit is target − 24 (5.8 GHz), and band 4's count must exceed band 0's by more than 6, because a free-running divider does not follow the band. Either rejection waits a start-up interval and retries, at most twice.
     - Bench ``logic``, cases ``late_startup_*`` and ``no_fb_*`` at each corner's measured free-running rate, ``free_running_old_limit``, ``free_running_at_target`` and ``startup_beyond_retries_fast``.
   * - R30
     - ``locked = 1`` needed no count error and a right-sign difference of the two check runs, so a drift common to both runs dropped out.
     - medium
     - The verdict also needs the common drift and each check run's last offset within 50 ps of the settled offset (fintank.loop.check_verdict, tested). The bench prints ``check_common_drift_ps``, ``check_end_lag_ps`` and ``check_end_lead_ps``.
     - Bench ``loop`` at every corner.
   * - R31
     - The divider and PFD term took each edge node's noise with every other node free, so upstream noise was counted again downstream, and it stopped at the flip-flops' clock pins. No vdda noise was stated.
     - medium
     - Each of 29 stages from the divide-by-2 to the pump's switch gates is taken with its own inputs held for AC, through the flip-flops' Q and the PFD's drivers on both sides. The common reset path stays out because its delay ends the up and dn pulses together. The bench measures the supply pushing and prints the white vdda density for which the jitter row holds.
     - Bench ``model`` at every corner, with the stage table in its log (``jitter_ps``, ``supply_pushing_mhz_per_v``, ``vdda_noise_limit_nv``).
   * - R32
     - The ramp cases force the band 88 MHz off, where the controller's half step and the measured band steps leave at most about 75 MHz at slow.
     - low
     - The 88 MHz cases stay the row. The model bench also runs both ramps with the band as far off as half_step and the widest measured band step allow, and prints them as ``search_ramp_headroom_mv`` and ``search_ramp_offset_ps``.
     - Bench ``model`` at every corner.
   * - R33
     - The varactor gates follow vdda, so the core pushes by about −400 MHz/V, and the pump reference is a Vgs/R current whose product with R reads 0.282 V at ss_cold and 0.178 V at ff_hot.
     - high
     - The bias cell holds a current-mode bandgap of npn13G2. icp_ref is 21 units of its mirror, so icp_ref times the filter's rppd is a resistor ratio times a flat voltage. The varactor biases come from it through buffers, with a temperature slope of −0.45 mV/K that follows the varactor's threshold.
     - Bench ``bias`` at every corner and crossing (``icp_r_v``), bench ``vco`` (``supply_pushing``), and the model bench at ss_cold and ff_hot on the drawn core (``make crossings``).

Review of the supply-independent reference
------------------------------------------

The changed plan for the bias cell and the core's varactors was read before it was built by one fresh reviewer who had only the specification, the architecture and the changed plan. It worked the cases on a stand-in bias cell of its own in short ngspice runs, so its figures are the stand-in's, not the built cell's.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Buffers that can pull their outputs down only through their feedback strings overshoot to the supply at start-up and need 0.3 to 6.5 µs to settle, so the band search would start on a wrong bias.
     - high
     - Each buffer has a fast boost amplifier that pulls up while the output is low and a limited pull-down that acts while it is high, and pd clamps every gate (doc/failures/bias-varactor-buffer-start-up.md). Every output, both biases included, settles within 5 % in 97.6, 96.2 and 83.3 ns at tt, slow and fast.
     - Bench ``bias``, row ``bias_startup`` over all six outputs. It misses at ss_cold (103.5 ns, listed under ``crossings``).
   * - U2
     - A stand-in's bias noise of 0.7 µV/√Hz at 1 MHz gives 6 to 12 ps of jitter through Kvco, against the 0.2 ps budget of the bias.
     - high
     - The built cell's noise is measured, not assumed: the noise bench steps each bias for its gain into the tank and takes both outputs, weighted by their gains, in one .noise run. The result is the source ``bias`` of the jitter estimate. It read 1654 fs at slow with the buffers regulating straight to the bandgap, so the buffers' error amplifiers now take vt through a 0.5 MHz RC filter, bypassed during start-up (doc/failures/bias-reference-noise-jitter.md).
     - Bench ``model``, the ``bias`` line of the jitter budget and ``jitter_ps`` at every corner.
   * - U3
     - The bias cell's supply rejection had no budget, and a stand-in gives 20 to 47 mV/V, which alone would use up the 50 MHz/V of pushing.
     - medium
     - The buffers regulate from vt with a low-impedance gate drive. The bias bench prints ``vbias_hi_push_v_per_v`` and ``vbias_lo_push_v_per_v``, 1.5 to 21 mV/V at tt, slow and fast.
     - Bench ``bias``, and row ``supply_pushing`` of bench ``vco`` at every corner.
   * - U4
     - vbias_hi is highest at −40 °C, where it leaves 46 to 50 mV of headroom at 1.08 V, and a bias written directly as I × R follows the supply by 0.5 V/V.
     - medium
     - The PMOS pass device regulates in triode at that drop, and the bench's pushing figure is taken ±60 mV about each corner's supply.
     - Bench ``bias`` at ss_cold (``vbias_hi_push_v_per_v`` 0.019, vdda down to 1.08 V).
   * - U5
     - The re-centred varactors raise the slope error over the plan's 8 %, on which the trim's bandwidth spread rests.
     - medium
     - None in the core. The model trims on the measured curves, and its forced cases read the bandwidth at the chosen band 88 MHz above and below the target and in every other band.
     - Bench ``model``, rows ``bandwidth_case`` and ``phase_margin_case`` at every corner and at ss_cold and ff_hot. The plan's slope budget stays on the pending list (``kvco_budget``).
   * - U6
     - The bandgap and buffers add simulation time to every deck that holds the bias cell.
     - low
     - None. The CPU time is measured by bench.
     - .ci/run's CPU table (pending ``r28_ci_time``).
   * - U7
     - A temperature-flat current would move icp_ref times R by the rppd's own 3 % over temperature.
     - low
     - The flat quantity is the bandgap voltage, and icp_ref is that voltage over rppd, so it tracks the filter's rppd.
     - Bench ``bias`` (``icp_r_v`` 0.239 to 0.240 V at tt, slow, fast, ss_cold and ff_hot).

The reviewer found sound the bandgap's headroom at 1.08 V, the MOS decoupling capacitor's density at the bias levels, the −0.45 mV/K slope at every process corner, the small effect of icp_ref's noise, which is common to up and down, and the buffer's loop stability with almost no load.


Review of the quiet bias cell
-----------------------------

The landed project was run on a clean clone and read as a designer reads it: the bias cell, the core's varactor feeds, the noise bench and the model bench's log at slow. The findings below (R34 to R38) changed the plan's bias row, its jitter line and the sign-off's time budget. R37, the band plan, is taken up with the band-plan work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Most of the varactor-bias noise bypassed the 0.5 MHz reference filter: vbias_hi was vt plus a mirror of the bandgap current across a 98.6 kΩ string, and carried 287 nV/√Hz at 1 MHz at slow. The bias term was 913 fs of the 1396 fs at slow, so the 1.2 ps stretch row was missed.
     - high
     - Each varactor bias reaches its pins through 2.4 MΩ of rhigh into 10 pF (a corner near 6.5 kHz), bypassed while the start-up timer runs, and the buffers regulate to vt itself. The pins hold a slow share of a control step (1.8 to 1.9 % at slow, 37 µs), which the vco bench prints and the model takes (doc/failures/varactor-slow-share-unmodelled.md). The model bench at slow read the bias term as 10 fs and the jitter as 0.730 ps (commit "Noise: the pump's term split ...").
     - Bench ``model``: the bias line of the jitter by source and ``jitter_ps`` at every corner. Bench ``vco``: ``varactor_tau_ns``, ``varactor_slow_share``.
   * - R35
     - The divider and PFD term divided a frozen node's noise voltage by its slew, which overstates the low-offset part by 2.6 to 4.6 times in power on an inverter at slow. 83 % of the 790 fs at slow came from that part.
     - high
     - Each edge stage's low-offset noise is its noise current into the held output node times the square of its timing sensitivity, read from ±0.5 µA steps restarted from the same snapshot. The white part is kept. The term read 411 fs at slow (doc/failures/edge-noise-from-node-voltage.md), and 390 fs after the TSPC's stage 4 was redrawn with a 2 µm pull-down and lighter clocked devices (doc/failures/edge-noise-dividers-over-400-fs.md).
     - Bench ``model``: the stage table with both terms, and the step check at the third TSPC stage and the dn flip-flop's output, which fails the bench beyond 20 %.
   * - R36
     - bias_startup was met by 1 to 1.5 ns at tt and slow and missed at ss_cold (107.1 ns), and three fixes failed on it alone.
     - medium
     - The buffers became plain error amplifiers into PMOS pass devices, joined to their pins by switches while the timer runs and loaded by pull-downs that fade with the timer node. The row then read 66.7 to 81.7 ns at the corners and 70.6 to 79.1 ns at the crossings (scratch bias runs, doc/failures/bias-start-up-ss-cold.md). With the low-current guard of R38 the row reads 64.2 to 82.5 ns at the corners and 68.7 to 77.6 ns at the crossings (scratch bias runs, doc/failures/bias-latch-held-at-low-current.md).
     - Bench ``bias``, row ``bias_startup`` at every corner and crossing.
   * - R38
     - The cell held 125 MOSFETs, 133 resistors and 14 HBTs, so an oscillator point took 2.3 times as long as with its outputs held, and its start-up sense HBTs stayed saturated and stopped the model and pfdcp benches at ss_cold.
     - medium
     - 60 MOSFETs, 15 resistors (every string one rppd) and 10 HBTs. The start-up is a latch that a copy of the core current sets, so no start-up device carries current in operation. The clean-clone CI run of commit cf1e40c found the whole loop at slow started from DC with the latch set and the bandgap at 0.13 V, so the pump ran at a small part of its current and the loop did not lock. A guard beside the latch now pulls vg down while the bandgap's a node is below 0.21 to 0.41 V, and carries nothing above it (doc/failures/bias-latch-held-at-low-current.md). One oscillator point at slow took 7.5 CPU-seconds against 13.1 with the former cell, each run alone.
     - The CPU table of .ci/run on a clean clone, the model and pfdcp benches at ss_cold (doc/crossings.rst), and bench ``loop`` at slow (``lock_every_corner``).

The changed cell was read before it went into a whole run by one fresh reviewer who had only the specification, the plan and the cell. It ran the cell alone on the kit's models at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With pd low through a supply ramp of 0.4 µs or more, or after a 1 µs dip to 0.6 V, the bandgap stayed at 10 to 45 % of its current, where its HBTs are off and both strings alone hold a = b, and the latch had already set.
     - high
     - A 2 mV offset in the bandgap amplifier pulls vg down wherever a = b, so the reference recovers after ramps up to 1 µs and after the dip. After slower ramps the varactor biases follow a late reference through their filters, so the datasheet asks that pd be held high until vdda is within its range and asserted again after any excursion below it (doc/failures/bias-start-up-slow-supply-ramp.md).
     - Bench ``bias``: the 20 ns ramp and the pd release at every corner and crossing. The slow-ramp and dip cases were run in scratch decks only and are not a bench.
   * - V2
     - The bypass timer starts from pd or the ramp, not from a good reference, so a late reference leaves the biases settling through their filters.
     - medium
     - Not changed: a timer started by the latch made the 20 ns ramp miss bias_startup (attempt 2 of the note above). Covered by the pd rule of V1.
     - As V1.
   * - V3
     - The buffers had 21 to 47° of phase margin, and a current step rang at 90 MHz.
     - medium
     - 15.6 kΩ of rppd in series with each Miller capacitor: 62 to 86° at tt, slow at 1.08 V, fast, ss_cold and ff_hot, 31 to 48° while the bypass is closed (doc/failures/bias-buffer-phase-margin.md).
     - Loop-gain runs in scratch decks, and the start-up transients of bench ``bias``.
   * - V4
     - The filter capacitors hold about 4 % of a control step by the reviewer's estimate, which would read the trim's slope low.
     - medium
     - Measured: 1.8 to 1.9 % at slow. The trim counts for 5 µs against the 37 µs time constant, so it reads the gain that the loop sees at its bandwidth, and the model takes the slow share.
     - Bench ``vco`` (``varactor_slow_share``) and bench ``model``, whose trim and bandwidth rows run on it.
   * - V5
     - The cell draws 0.69 mW of its own at tt against the plan's 0.5 mW, 0.48 mW of it in the preset ladder.
     - low
     - Not changed in this step. The ladder could run only while a preset is applied, which needs the preset pins in the cell.
     - Pending ``block_power_budget``.

The reviewer found sound the start-up from a 20 ns ramp and from pd at every corner and crossing (82 ns at most at 1.14 V), the power-down current (4.6 µA at ff_hot, 4.9 µA at ff, 125 °C and 1.26 V, against 5 µA), the headroom at 1.08 V, the supply sensitivity of both biases (at most 22.7 and 10.6 mV/V), icp_ref times rppd within 0.8 % of its typical value, the filters' corners (2.8 to 8.4 kHz), the bias noise at the pins (2.2 nV/√Hz at 1 MHz at slow) and the device count.


Static phase error with detector mismatch
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - One mismatch sample at slow read 32.3 ps, because the kit flip-flops' 290 ps clock-to-Q set the pulse starts.
     - high
     - Precharged flip-flops, a one-buffer reset delay and 4 µm gate stacks.
     - Bench ``pfdcp``, 16 samples at slow.
   * - R41
     - Eight samples at ss_cold read 34.6 ps: the start paths drifted 32 ps apart over supply and temperature.
     - high
     - Matched clock buffers, a 4.5 µm dn gate stack, no PMOS dummy.
     - Crossings, 8 samples at ss_cold and ff_hot.

Figures against the drawn core
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - Pushing, band map and preset figures omitted their netlist and taps. The drawn core pushes more and tunes 3 % lower, and the middle tap misses 150 ns at ss_cold.
     - medium
     - The documents name them.
     - Pending ``supply_pushing_drawn_core``, ``crossings``.
