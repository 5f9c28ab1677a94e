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

The second pass ran ``make crossings`` for every bench after the vco, divider and driver benches were fed from the bias cell and the core's tail was degenerated (design review R20). Every figure below comes from the run ``signoff sim -j 1 scripts/crossings.toml BLOCK --corner CROSSING`` on the schematic netlists (no extraction), in a copy of the tree at commit "Bias bench: the power-down current is printed in uA as it stands". The bias bench was run again at that commit, after its power-down figure had been refused as unprinted in uA at ss_cold.

=======  ========  =======================  =============  ==================  =======================
Block    Crossing  Row                      Figure         Limit               Status
=======  ========  =======================  =============  ==================  =======================
vco      ss_cold   vco_loop_gain            2.5824         at least 2          met on the schematic
vco      ss_cold   vco_amplitude            0.7935 V       at least 0.4 V      met on the schematic
vco      ss_cold   vco_reach_below          131 MHz        at least 140 MHz    missed on the schematic
vco      ss_cold   vco_reach_above          129.71 MHz     at least 140 MHz    missed on the schematic
vco      ss_cold   fixed_band_drift         3.2124 MHz     at most 50 MHz      met on the schematic
vco      ss_cold   fixed_band_drift_margin  125.06 MHz     at least 0 MHz      met on the schematic
vco      ff_hot    vco_loop_gain            2.1935         at least 2          met on the schematic
vco      ff_hot    vco_amplitude            0.73374 V      at least 0.4 V      met on the schematic
vco      ff_hot    vco_reach_below          131.47 MHz     at least 140 MHz    missed on the schematic
vco      ff_hot    vco_reach_above          134.84 MHz     at least 140 MHz    missed on the schematic
vco      ff_hot    fixed_band_drift         10.787 MHz     at most 50 MHz      met on the schematic
vco      ff_hot    fixed_band_drift_margin  113.31 MHz     at least 0 MHz      met on the schematic
vco      ss_bcs    vco_loop_gain            none           at least 2          not measured
vco      ss_bcs    vco_amplitude            V              at least 0.4 V      not measured
vco      ss_bcs    vco_reach_below          MHz            at least 140 MHz    not measured
vco      ss_bcs    vco_reach_above          MHz            at least 140 MHz    not measured
vco      ss_bcs    fixed_band_drift         MHz            at most 50 MHz      not measured
vco      ss_bcs    fixed_band_drift_margin  MHz            at least 0 MHz      not measured
vco      ff_wcs    vco_loop_gain            2.2719         at least 2          met on the schematic
vco      ff_wcs    vco_amplitude            0.6376 V       at least 0.4 V      met on the schematic
vco      ff_wcs    vco_reach_below          152.59 MHz     at least 140 MHz    met on the schematic
vco      ff_wcs    vco_reach_above          158.72 MHz     at least 140 MHz    met on the schematic
vco      ff_wcs    fixed_band_drift         8.1179 MHz     at most 50 MHz      met on the schematic
vco      ff_wcs    fixed_band_drift_margin  151.77 MHz     at least 0 MHz      met on the schematic
divider  ss_cold   divider_half_swing       1              at least 1          met on the schematic
divider  ss_cold   divider_top_input        1              at least 1          met on the schematic
divider  ss_cold   divider_typical_input    1              at least 1          met on the schematic
divider  ss_cold   converter_duty           1.2239 %       at most 3 %         met on the schematic
divider  ss_cold   tspc_phase               105.79 ps      at least 100 ps     met on the schematic
divider  ss_cold   tspc_short_phase         1              at least 1          met on the schematic
divider  ss_cold   tspc_start               1              at least 1          met on the schematic
divider  ss_cold   divider_input_cap        41.193 fF      at most 50 fF       met on the schematic
divider  ff_hot    divider_half_swing       1              at least 1          met on the schematic
divider  ff_hot    divider_top_input        1              at least 1          met on the schematic
divider  ff_hot    divider_typical_input    1              at least 1          met on the schematic
divider  ff_hot    converter_duty           0.3229 %       at most 3 %         met on the schematic
divider  ff_hot    tspc_phase               111.39 ps      at least 100 ps     met on the schematic
divider  ff_hot    tspc_short_phase         1              at least 1          met on the schematic
divider  ff_hot    tspc_start               1              at least 1          met on the schematic
divider  ff_hot    divider_input_cap        38.699 fF      at most 50 fF       met on the schematic
divider  ss_bcs    divider_half_swing       1              at least 1          met on the schematic
divider  ss_bcs    divider_top_input        1              at least 1          met on the schematic
divider  ss_bcs    divider_typical_input    1              at least 1          met on the schematic
divider  ss_bcs    converter_duty           0.58875 %      at most 3 %         met on the schematic
divider  ss_bcs    tspc_phase               109.42 ps      at least 100 ps     met on the schematic
divider  ss_bcs    tspc_short_phase         1              at least 1          met on the schematic
divider  ss_bcs    tspc_start               1              at least 1          met on the schematic
divider  ss_bcs    divider_input_cap        37.98 fF       at most 50 fF       met on the schematic
divider  ff_wcs    divider_half_swing       1              at least 1          met on the schematic
divider  ff_wcs    divider_top_input        1              at least 1          met on the schematic
divider  ff_wcs    divider_typical_input    1              at least 1          met on the schematic
divider  ff_wcs    converter_duty           0.53043 %      at most 3 %         met on the schematic
divider  ff_wcs    tspc_phase               112.1 ps       at least 100 ps     met on the schematic
divider  ff_wcs    tspc_short_phase         1              at least 1          met on the schematic
divider  ff_wcs    tspc_start               1              at least 1          met on the schematic
divider  ff_wcs    divider_input_cap        43.062 fF      at most 50 fF       met on the schematic
driver   ss_cold   driver_swing             565.65 mV      at least 400 mV     met on the schematic
driver   ss_cold   driver_input_cap         42.113 fF      at most 50 fF       met on the schematic
driver   ff_hot    driver_swing             425.53 mV      at least 400 mV     met on the schematic
driver   ff_hot    driver_input_cap         39.66 fF       at most 50 fF       met on the schematic
driver   ss_bcs    driver_swing             477.98 mV      at least 400 mV     met on the schematic
driver   ss_bcs    driver_input_cap         38.851 fF      at most 50 fF       met on the schematic
driver   ff_wcs    driver_swing             526.88 mV      at least 400 mV     met on the schematic
driver   ff_wcs    driver_input_cap         43.541 fF      at most 50 fF       met on the schematic
bias     ss_cold   pump_reference_times_r   0.28181 V      0.2208 to 0.2592 V  missed on the schematic
bias     ss_cold   bias_startup             48.787 ns      at most 100 ns      met on the schematic
bias     ss_cold   bias_power_down          0.00010389 uA  at most 5 uA        met on the schematic
bias     ff_hot    pump_reference_times_r   0.17848 V      0.2208 to 0.2592 V  missed on the schematic
bias     ff_hot    bias_startup             60.624 ns      at most 100 ns      met on the schematic
bias     ff_hot    bias_power_down          3.7237 uA      at most 5 uA        met on the schematic
bias     ss_bcs    pump_reference_times_r   0.25268 V      0.2208 to 0.2592 V  met on the schematic
bias     ss_bcs    bias_startup             56.8 ns        at most 100 ns      met on the schematic
bias     ss_bcs    bias_power_down          0.38684 uA     at most 5 uA        met on the schematic
bias     ff_wcs    pump_reference_times_r   0.22538 V      0.2208 to 0.2592 V  met on the schematic
bias     ff_wcs    bias_startup             40.489 ns      at most 100 ns      met on the schematic
bias     ff_wcs    bias_power_down          0.0052549 uA   at most 5 uA        met on the schematic
pfdcp    ss_cold   pump_mismatch            0.1313 %       at most 2 %         met on the schematic
pfdcp    ss_cold   pfd_reset_pulse          360 ps         at most 750 ps      met on the schematic
pfdcp    ss_cold   window_clear_in_lock     0              at most 0           met on the schematic
pfdcp    ss_cold   window_clear_at_200ps    0              at most 0           met on the schematic
pfdcp    ss_cold   window_set_at_300ps      1              at least 1          met on the schematic
pfdcp    ss_cold   preset_settling          192.24 ns      at most 150 ns      missed on the schematic
pfdcp    ff_hot    pump_mismatch            0.10404 %      at most 2 %         met on the schematic
pfdcp    ff_hot    pfd_reset_pulse          240 ps         at most 750 ps      met on the schematic
pfdcp    ff_hot    window_clear_in_lock     0              at most 0           met on the schematic
pfdcp    ff_hot    window_clear_at_200ps    0              at most 0           met on the schematic
pfdcp    ff_hot    window_set_at_300ps      1              at least 1          met on the schematic
pfdcp    ff_hot    preset_settling          59.997 ns      at most 150 ns      met on the schematic
pfdcp    ss_bcs    pump_mismatch            0.41112 %      at most 2 %         met on the schematic
pfdcp    ss_bcs    pfd_reset_pulse          380 ps         at most 750 ps      met on the schematic
pfdcp    ss_bcs    window_clear_in_lock     0              at most 0           met on the schematic
pfdcp    ss_bcs    window_clear_at_200ps    1              at most 0           missed on the schematic
pfdcp    ss_bcs    window_set_at_300ps      1              at least 1          met on the schematic
pfdcp    ss_bcs    preset_settling          84.408 ns      at most 150 ns      met on the schematic
pfdcp    ff_wcs    pump_mismatch            0.11355 %      at most 2 %         met on the schematic
pfdcp    ff_wcs    pfd_reset_pulse          194.47 ps      at most 750 ps      met on the schematic
pfdcp    ff_wcs    window_clear_in_lock     0              at most 0           met on the schematic
pfdcp    ff_wcs    window_clear_at_200ps    0              at most 0           met on the schematic
pfdcp    ff_wcs    window_set_at_300ps      0              at least 1          missed on the schematic
pfdcp    ff_wcs    preset_settling          71.499 ns      at most 150 ns      met on the schematic
=======  ========  =======================  =============  ==================  =======================

The oscillator's figures for the locked rows, from the same vco runs, are listed below. The specification asks for 6.24 to 6.56 GHz at every corner with at least 20 % overlap between adjacent bands. Every crossing that ran covers that range. lock_band is the band whose middle-tap frequency is nearest 6.4 GHz. The ss_bcs run stopped before it printed these figures.

========  ===============  ================  ===========  =========
Crossing  f_low_ghz (GHz)  f_high_ghz (GHz)  overlap_pct  lock_band
========  ===============  ================  ===========  =========
ss_cold   5.873            7.102             59.46        3
ff_hot    6.024            7.069             68.04        3
ss_bcs    not printed      not printed       not printed  not printed
ff_wcs    5.728            6.972             69.26        5
========  ===============  ================  ===========  =========

Failures
--------

Every divider and driver row is met at all four crossings, including the 8.9 GHz input at ss_cold that the first pass missed before the converter was mended. The divider rows divider_top_input_cold and tspc_phase_cold keep that case in every sign-off run.

The oscillator misses the 140 MHz reach rows in its lowest bands at ss_cold and ff_hot, as it does at tt and slow, where the rows are already pending. See "Oscillator band reach short of 140 MHz at the crossings". At ss_bcs the vco bench stopped in its cold drift point (band 2 at -40 °C and 1.26 V) with "Timestep too small" on node outp at 0.70 ns, as the tank started. That bench therefore gave no figure at ss_bcs.

The pump reference times rppd (icp_r_v, 0.2208 to 0.2592 V) reads 0.2818 V at ss_cold and 0.1785 V at ff_hot, 17 % above and 26 % below its value at tt. The product follows the gate voltage of the reference device, whose process and temperature shifts cancel only at the sign-off corners. The trim sets the pump code from the measured oscillator gain, so I_cp × Kvco is restored, but the zero and the pole move with R alone. The case is listed, not fixed, in "Pump reference times rppd at the corner crossings".

The phase window is the excess of an rppd-cmim delay over a chain of kit delay cells, and the two spreads cancel only where the passives move with the transistors. At ss_bcs window_fail rises with fb 200 ps off, and at ff_wcs it stays low with fb 300 ps off. Both are pfdcp bench misses of the window rows, as the scratch sweeps in "Phase window from kit cells spreads with the corner" foresaw. The preset settles in 192 ns at ss_cold, against the project's 150 ns row and within the controller's 200 ns preset wait (register B).

These misses are listed under ``crossings`` in signoff/pending.
