Block benches at the crossings
==============================

The three sign-off corners pair slow transistors with heat and fast transistors with cold, and move the kit's resistors, capacitors and bipolars with the transistors. Shifts that cancel at those corners can add up between them. Each block bench is therefore run once more, outside CI, at four crossings of the specification's ranges (supply 1.14 to 1.26 V, -40 to 125 °C).

Crossings
---------

=========  ===========  ======  ===========  ==========================
Crossing   Transistors  Supply  Temperature  Passives (res, cap, hbt)
=========  ===========  ======  ===========  ==========================
ss_cold    ss           1.14 V  -40 °C       wcs
ff_hot     ff           1.14 V  125 °C       bcs
ss_bcs     ss           1.14 V  125 °C       bcs
ff_wcs     ff           1.26 V  -40 °C       wcs
=========  ===========  ======  ===========  ==========================

ss_cold and ff_hot keep each process with its own passives and move temperature and supply to the other end. ss_bcs and ff_wcs keep the sign-off corner's temperature and supply and swap the passives.

Running the benches
-------------------

``make crossings`` runs the vco, divider, driver, bias and pfdcp benches at each crossing, one run at a time with one ngspice job, and writes the table to ``build/crossings/table.rst``. ``make crossings BENCHES="vco driver"`` runs some of the benches and still writes the whole table, in which a bench that has no run reads "not run". The target fails when a row is missed, a run fails or a bench has not been run.

Each run is ``signoff sim -j 1 scripts/crossings.toml BENCH --corner CROSSING``. signoff empties its own folder at the next run, so the log, figures and table of each run are copied to ``build/crossings/BENCH/CROSSING/``.

The configuration, ``scripts/crossings.toml``, is kept outside ``signoff/`` because CI signs off every configuration in that folder. It includes no locked file and has no fault. Its rows are the project's own block rows from ``signoff/fintank.toml``, with two changes for the pfdcp bench. Pump mismatch is judged on the nominal devices alone, without mismatch samples, and the reset pulse is held to the slow corner's 750 ps at every crossing. The locked block rows (tuning range, band overlap, reference spur and static phase error) are not judged here. The oscillator's figures for them are given below.

Results
-------

The first pass ran ``make crossings BENCHES="vco divider driver"``. Every figure below comes from the run ``signoff sim scripts/crossings.toml BLOCK --corner CROSSING`` on the schematic netlists (no extraction). The driver was run once more after ``-j 1`` was added to the script, and gave the same figures. The bias and pfdcp benches were not run in this pass because their circuits were being changed at the time.

=======  ========  =======================  ===========  ================  =======
Block    Crossing  Row                      Figure       Limit             Met
=======  ========  =======================  ===========  ================  =======
vco      ss_cold   vco_loop_gain            2.6203       at least 2        yes
vco      ss_cold   vco_amplitude            0.79148 V    at least 0.4 V    yes
vco      ss_cold   vco_reach_below          132.77 MHz   at least 140 MHz  no
vco      ss_cold   vco_reach_above          131.15 MHz   at least 140 MHz  no
vco      ss_cold   fixed_band_drift         5.7753 MHz   at most 50 MHz    yes
vco      ss_cold   fixed_band_drift_margin  122.87 MHz   at least 0 MHz    yes
vco      ff_hot    vco_loop_gain            2.2072       at least 2        yes
vco      ff_hot    vco_amplitude            0.73226 V    at least 0.4 V    yes
vco      ff_hot    vco_reach_below          131.48 MHz   at least 140 MHz  no
vco      ff_hot    vco_reach_above          136.33 MHz   at least 140 MHz  no
vco      ff_hot    fixed_band_drift         10.805 MHz   at most 50 MHz    yes
vco      ff_hot    fixed_band_drift_margin  105.25 MHz   at least 0 MHz    yes
vco      ss_bcs    vco_loop_gain            2.2057       at least 2        yes
vco      ss_bcs    vco_amplitude            0.77939 V    at least 0.4 V    yes
vco      ss_bcs    vco_reach_below          130.18 MHz   at least 140 MHz  no
vco      ss_bcs    vco_reach_above          144.52 MHz   at least 140 MHz  yes
vco      ss_bcs    fixed_band_drift         10.666 MHz   at most 50 MHz    yes
vco      ss_bcs    fixed_band_drift_margin  138.57 MHz   at least 0 MHz    yes
vco      ff_wcs    vco_loop_gain            2.619        at least 2        yes
vco      ff_wcs    vco_amplitude            0.76801 V    at least 0.4 V    yes
vco      ff_wcs    vco_reach_below          136.49 MHz   at least 140 MHz  no
vco      ff_wcs    vco_reach_above          153.73 MHz   at least 140 MHz  yes
vco      ff_wcs    fixed_band_drift         0.22101 MHz  at most 50 MHz    yes
vco      ff_wcs    fixed_band_drift_margin  168.56 MHz   at least 0 MHz    yes
divider  ss_cold   divider_half_swing       1            at least 1        yes
divider  ss_cold   divider_top_input        0            at least 1        no
divider  ss_cold   divider_typical_input    1            at least 1        yes
divider  ss_cold   converter_duty           2.8874 %     at most 3 %       yes
divider  ss_cold   tspc_phase               87.837 ps    at least 100 ps   no
divider  ss_cold   tspc_short_phase         1            at least 1        yes
divider  ss_cold   tspc_start               1            at least 1        yes
divider  ss_cold   divider_input_cap        41.322 fF    at most 50 fF     yes
divider  ff_hot    divider_half_swing       1            at least 1        yes
divider  ff_hot    divider_top_input        1            at least 1        yes
divider  ff_hot    divider_typical_input    1            at least 1        yes
divider  ff_hot    converter_duty           0.81355 %    at most 3 %       yes
divider  ff_hot    tspc_phase               109.82 ps    at least 100 ps   yes
divider  ff_hot    tspc_short_phase         1            at least 1        yes
divider  ff_hot    tspc_start               1            at least 1        yes
divider  ff_hot    divider_input_cap        39.268 fF    at most 50 fF     yes
divider  ss_bcs    divider_half_swing       1            at least 1        yes
divider  ss_bcs    divider_top_input        1            at least 1        yes
divider  ss_bcs    divider_typical_input    1            at least 1        yes
divider  ss_bcs    converter_duty           1.8304 %     at most 3 %       yes
divider  ss_bcs    tspc_phase               106.48 ps    at least 100 ps   yes
divider  ss_bcs    tspc_short_phase         1            at least 1        yes
divider  ss_bcs    tspc_start               1            at least 1        yes
divider  ss_bcs    divider_input_cap        37.926 fF    at most 50 fF     yes
divider  ff_wcs    divider_half_swing       1            at least 1        yes
divider  ff_wcs    divider_top_input        1            at least 1        yes
divider  ff_wcs    divider_typical_input    1            at least 1        yes
divider  ff_wcs    converter_duty           0.41648 %    at most 3 %       yes
divider  ff_wcs    tspc_phase               110.71 ps    at least 100 ps   yes
divider  ff_wcs    tspc_short_phase         1            at least 1        yes
divider  ff_wcs    tspc_start               1            at least 1        yes
divider  ff_wcs    divider_input_cap        43.556 fF    at most 50 fF     yes
driver   ss_cold   driver_swing             543.3 mV     at least 400 mV   yes
driver   ss_cold   driver_input_cap         41.831 fF    at most 50 fF     yes
driver   ff_hot    driver_swing             479.45 mV    at least 400 mV   yes
driver   ff_hot    driver_input_cap         40.62 fF     at most 50 fF     yes
driver   ss_bcs    driver_swing             452.1 mV     at least 400 mV   yes
driver   ss_bcs    driver_input_cap         38.45 fF     at most 50 fF     yes
driver   ff_wcs    driver_swing             581.17 mV    at least 400 mV   yes
driver   ff_wcs    driver_input_cap         44.406 fF    at most 50 fF     yes
bias     all four  every row                none         none              not run
pfdcp    all four  every row                none         none              not run
=======  ========  =======================  ===========  ================  =======

The oscillator's figures for the locked rows, from the same vco runs, are listed below. The specification asks for 6.24 to 6.56 GHz at every corner with at least 20 % overlap between adjacent bands. Every crossing covers that range. lock_band is the band whose middle-tap frequency is nearest 6.4 GHz. The smallest margin is at ss_bcs, where the lowest band starts at 6.172 GHz, 68 MHz below the bottom of the range.

========  ===============  ================  ===========  =========
Crossing  f_low_ghz (GHz)  f_high_ghz (GHz)  overlap_pct  lock_band
========  ===============  ================  ===========  =========
ss_cold   5.874            7.104             59.96        3
ff_hot    6.025            7.070             68.24        3
ss_bcs    6.172            7.283             66.51        1
ff_wcs    5.717            6.919             66.79        5
========  ===============  ================  ===========  =========

Failures
--------

The divider chain misses the 8.9 GHz input at ss_cold (divides_max = 0, shortest TSPC phase 87.8 ps), as it did in earlier runs at slow with -40 °C. A converter with a wider tail and a self-biased inverter of twice the width met every divider row at tt, slow, fast and all four crossings on a scratch copy of the circuits, for about 0.1 mW more converter power at tt. That converter is now in circuits/cml2cmos.sp, and the crossing is kept as the divider rows divider_top_input_cold and tspc_phase_cold, judged at slow with -40 °C in every sign-off run. ``signoff sim signoff/fintank.toml divider --corner slow --at temp=-40`` then gave divides_max = 1 and a shortest TSPC phase of 105.9 ps (schematic). The vco and divider benches were not run again at the other crossings with it. The case and the trials are in "Divider chain misses 8.9 GHz at slow process and -40 C".

The oscillator misses the 140 MHz reach rows in band 0 at every crossing and in band 1 at three of them, as it does at tt and slow, where the rows are already pending. See "Oscillator band reach short of 140 MHz at the crossings".

Earlier runs outside this pass
------------------------------

The bias bench was run at two crossings before this configuration existed, with ``signoff sim signoff/fintank.toml bias`` and ``--at`` (schematic). The pump reference times rppd (icp_r_v, 0.2208 to 0.2592 V) read 0.2836 V at slow with -40 °C and 0.1795 V at fast with 125 °C and 1.14 V, 17 % above and 26 % below the 0.2427 V read at tt. These are the ss_cold and ff_hot crossings, and both figures are outside the row. The product follows the gate voltage of the reference device, whose process and temperature shifts cancel only at the sign-off corners. The case is listed, not fixed, in "Pump reference times rppd at the corner crossings".

Scratch sweeps of the phase window flip-flops showed the window failing at ss_bcs (window_fail raised at every offset from 100 to 400 ps either way) and about 390 ps wide at ff_wcs, while ss_cold and ff_hot kept it at 230 to 250 ps. Those were not pfdcp bench runs. They are in "Phase window from kit cells spreads with the corner", and the pfdcp bench is expected to miss its window rows at these two crossings.
