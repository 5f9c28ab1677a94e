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

``make crossings`` runs the model, vco, divider, driver, bias and pfdcp benches at each crossing, one run at a time with one ngspice job, and writes the table to ``build/crossings/table.rst``. ``make crossings BENCHES="vco driver"`` runs some of the benches and still writes the whole table, in which a bench that has no run reads "not run". The target fails when a row is missed, a run fails or a bench has not been run.

Each run is ``signoff sim -j 1 scripts/crossings.toml BENCH --corner CROSSING``. signoff empties its own folder at the next run, so the log, figures and table of each run are copied to ``build/crossings/BENCH/CROSSING/``. To run several benches side by side, give each process its own copy of the configuration with another ``name`` (``scripts/crossings.py --config COPY``), so that the runs do not share a folder.

The configuration, ``scripts/crossings.toml``, is kept outside ``signoff/`` because CI signs off every configuration in that folder. It includes no locked file and has no fault. Its rows are the project's own block rows from ``signoff/fintank.toml``, with two changes for the pfdcp bench. Pump mismatch is judged on the nominal devices alone, without mismatch samples, and the reset pulse is held to the slow corner's 750 ps at every crossing. The locked block rows (tuning range, band overlap, reference spur and static phase error) are not judged here. The oscillator's figures for them are given below.

Results
-------

These runs were made on the final bias cell, with its bandgap references and the reference filter, and on the drawn core. The oscillator core comes from its extracted layout (Magic, capacitance only, fingers merged) in the vco and model benches, and every other block from its schematic. Signoff's wording "on the schematic" in the run logs names the blocks it netlisted from schematics.

Every run was made at commit d45f836 ("Bias cell: the buffers' error amplifiers regulate to vt through a 0.5 MHz filter"), whose bias cell is the final one, except the pfdcp run at ss_cold. That run was made at commit 12ab9da, whose bias cell also had the start-up sense node and su in its nodeset, with Gear integration (a copy of the configuration with ``[spice]`` ``options = "method=gear"``). Without those two changes its mismatch run failed its operating point and its kvco run stopped on "Timestep too small" at the bandgap's HBTs. The nodeset terms were later taken out, because they stopped runs at the sign-off corners (`Sense node in the bias cell's nodeset stopped the runs at fast and slow <failures/bias-nodeset-sense-node.md>`_). The other crossings ran with the default trapezoidal integration.

.. begin crossings table

=======  ========  =======================  =============  ==================  =======================
Block    Crossing  Row                      Figure         Limit               Status
=======  ========  =======================  =============  ==================  =======================
model    ss_cold   bandwidth_case           MHz            3 to 6 MHz          not measured
model    ss_cold   phase_margin_case        deg            at least 55 deg     not measured
model    ss_cold   ramp_headroom            mV             at least 0 mV       not measured
model    ff_hot    bandwidth_case           5.3735 MHz     3 to 6 MHz          met
model    ff_hot    phase_margin_case        60.386 deg     at least 55 deg     met
model    ff_hot    ramp_headroom            149.88 mV      at least 0 mV       met
model    ss_bcs    every row                none           none                not run
model    ff_wcs    every row                none           none                not run
vco      ss_cold   vco_loop_gain            2.7445         at least 2          met
vco      ss_cold   vco_amplitude            0.80409 V      at least 0.4 V      met
vco      ss_cold   vco_reach_below          200.75 MHz     at least 140 MHz    met
vco      ss_cold   vco_reach_above          136.32 MHz     at least 140 MHz    missed
vco      ss_cold   fixed_band_drift         17.077 MHz     at most 50 MHz      met
vco      ss_cold   supply_pushing           89.6 MHz/V     at most 50 MHz/V    missed
vco      ss_cold   fixed_band_drift_margin  95.299 MHz     at least 0 MHz      met
vco      ff_hot    vco_loop_gain            2.3029         at least 2          met
vco      ff_hot    vco_amplitude            0.78377 V      at least 0.4 V      met
vco      ff_hot    vco_reach_below          166.63 MHz     at least 140 MHz    met
vco      ff_hot    vco_reach_above          175.65 MHz     at least 140 MHz    met
vco      ff_hot    fixed_band_drift         10.835 MHz     at most 50 MHz      met
vco      ff_hot    supply_pushing           14.537 MHz/V   at most 50 MHz/V    met
vco      ff_hot    fixed_band_drift_margin  226.8 MHz      at least 0 MHz      met
vco      ss_bcs    vco_loop_gain            2.7723         at least 2          met
vco      ss_bcs    vco_amplitude            1.0444 V       at least 0.4 V      met
vco      ss_bcs    vco_reach_below          176.91 MHz     at least 140 MHz    met
vco      ss_bcs    vco_reach_above          132.69 MHz     at least 140 MHz    missed
vco      ss_bcs    fixed_band_drift         26.553 MHz     at most 50 MHz      met
vco      ss_bcs    supply_pushing           75.314 MHz/V   at most 50 MHz/V    missed
vco      ss_bcs    fixed_band_drift_margin  131.52 MHz     at least 0 MHz      met
vco      ff_wcs    vco_loop_gain            2.4183         at least 2          met
vco      ff_wcs    vco_amplitude            0.67503 V      at least 0.4 V      met
vco      ff_wcs    vco_reach_below          228.39 MHz     at least 140 MHz    met
vco      ff_wcs    vco_reach_above          179.89 MHz     at least 140 MHz    met
vco      ff_wcs    fixed_band_drift         5.1599 MHz     at most 50 MHz      met
vco      ff_wcs    supply_pushing           3.4907 MHz/V   at most 50 MHz/V    met
vco      ff_wcs    fixed_band_drift_margin  147.88 MHz     at least 0 MHz      met
divider  ss_cold   divider_half_swing       1              at least 1          met
divider  ss_cold   divider_top_input        1              at least 1          met
divider  ss_cold   divider_typical_input    1              at least 1          met
divider  ss_cold   converter_duty           1.2748 %       at most 3 %         met
divider  ss_cold   tspc_phase               105.77 ps      at least 100 ps     met
divider  ss_cold   tspc_short_phase         1              at least 1          met
divider  ss_cold   tspc_start               1              at least 1          met
divider  ss_cold   divider_input_cap        41.193 fF      at most 50 fF       met
divider  ff_hot    divider_half_swing       1              at least 1          met
divider  ff_hot    divider_top_input        1              at least 1          met
divider  ff_hot    divider_typical_input    1              at least 1          met
divider  ff_hot    converter_duty           0.37557 %      at most 3 %         met
divider  ff_hot    tspc_phase               111.34 ps      at least 100 ps     met
divider  ff_hot    tspc_short_phase         1              at least 1          met
divider  ff_hot    tspc_start               1              at least 1          met
divider  ff_hot    divider_input_cap        38.699 fF      at most 50 fF       met
divider  ss_bcs    divider_half_swing       1              at least 1          met
divider  ss_bcs    divider_top_input        1              at least 1          met
divider  ss_bcs    divider_typical_input    1              at least 1          met
divider  ss_bcs    converter_duty           0.64346 %      at most 3 %         met
divider  ss_bcs    tspc_phase               109.42 ps      at least 100 ps     met
divider  ss_bcs    tspc_short_phase         1              at least 1          met
divider  ss_bcs    tspc_start               1              at least 1          met
divider  ss_bcs    divider_input_cap        37.98 fF       at most 50 fF       met
divider  ff_wcs    divider_half_swing       1              at least 1          met
divider  ff_wcs    divider_top_input        1              at least 1          met
divider  ff_wcs    divider_typical_input    1              at least 1          met
divider  ff_wcs    converter_duty           0.69359 %      at most 3 %         met
divider  ff_wcs    tspc_phase               111.88 ps      at least 100 ps     met
divider  ff_wcs    tspc_short_phase         1              at least 1          met
divider  ff_wcs    tspc_start               1              at least 1          met
divider  ff_wcs    divider_input_cap        43.062 fF      at most 50 fF       met
driver   ss_cold   driver_swing             565.65 mV      at least 400 mV     met
driver   ss_cold   driver_input_cap         42.113 fF      at most 50 fF       met
driver   ff_hot    driver_swing             425.53 mV      at least 400 mV     met
driver   ff_hot    driver_input_cap         39.66 fF       at most 50 fF       met
driver   ss_bcs    driver_swing             477.98 mV      at least 400 mV     met
driver   ss_bcs    driver_input_cap         38.851 fF      at most 50 fF       met
driver   ff_wcs    driver_swing             526.81 mV      at least 400 mV     met
driver   ff_wcs    driver_input_cap         43.541 fF      at most 50 fF       met
bias     ss_cold   pump_reference_times_r   0.24016 V      0.2208 to 0.2592 V  met
bias     ss_cold   bias_startup             107.11 ns      at most 100 ns      missed
bias     ss_cold   bias_power_down          0.00016759 uA  at most 5 uA        met
bias     ff_hot    pump_reference_times_r   0.24036 V      0.2208 to 0.2592 V  met
bias     ff_hot    bias_startup             79.998 ns      at most 100 ns      met
bias     ff_hot    bias_power_down          4.4755 uA      at most 5 uA        met
bias     ss_bcs    pump_reference_times_r   0.2382 V       0.2208 to 0.2592 V  met
bias     ss_bcs    bias_startup             100.09 ns      at most 100 ns      missed
bias     ss_bcs    bias_power_down          0.45797 uA     at most 5 uA        met
bias     ff_wcs    pump_reference_times_r   0.24089 V      0.2208 to 0.2592 V  met
bias     ff_wcs    bias_startup             88.445 ns      at most 100 ns      met
bias     ff_wcs    bias_power_down          0.0067551 uA   at most 5 uA        met
pfdcp    ss_cold   pump_mismatch            0.11172 %      at most 2 %         met
pfdcp    ss_cold   pfd_reset_pulse          370 ps         at most 750 ps      met
pfdcp    ss_cold   window_clear_in_lock     0              at most 0           met
pfdcp    ss_cold   window_clear_at_200ps    0              at most 0           met
pfdcp    ss_cold   window_set_at_300ps      1              at least 1          met
pfdcp    ss_cold   preset_settling          193.24 ns      at most 150 ns      missed
pfdcp    ff_hot    pump_mismatch            0.080155 %     at most 2 %         met
pfdcp    ff_hot    pfd_reset_pulse          240 ps         at most 750 ps      met
pfdcp    ff_hot    window_clear_in_lock     0              at most 0           met
pfdcp    ff_hot    window_clear_at_200ps    0              at most 0           met
pfdcp    ff_hot    window_set_at_300ps      1              at least 1          met
pfdcp    ff_hot    preset_settling          60.497 ns      at most 150 ns      met
pfdcp    ss_bcs    pump_mismatch            0.50185 %      at most 2 %         met
pfdcp    ss_bcs    pfd_reset_pulse          380 ps         at most 750 ps      met
pfdcp    ss_bcs    window_clear_in_lock     0              at most 0           met
pfdcp    ss_bcs    window_clear_at_200ps    1              at most 0           missed
pfdcp    ss_bcs    window_set_at_300ps      1              at least 1          met
pfdcp    ss_bcs    preset_settling          84.908 ns      at most 150 ns      met
pfdcp    ff_wcs    pump_mismatch            0.11981 %      at most 2 %         met
pfdcp    ff_wcs    pfd_reset_pulse          190 ps         at most 750 ps      met
pfdcp    ff_wcs    window_clear_in_lock     0              at most 0           met
pfdcp    ff_wcs    window_clear_at_200ps    0              at most 0           met
pfdcp    ff_wcs    window_set_at_300ps      0              at least 1          missed
pfdcp    ff_wcs    preset_settling          71.999 ns      at most 150 ns      met
=======  ========  =======================  =============  ==================  =======================

.. end crossings table

The model bench gives the loop's bandwidth and phase margin after trim at ss_cold and ff_hot as below. The case rows are the forced bands and the 88 MHz band-error cases, whose least and greatest figures the table above gives.

.. list-table:: Loop after trim at the crossings (model bench, model fitted on the extracted core and the block schematics)
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz)
     - Phase margin (°)
     - Pump code
     - Jitter estimate (ps)
     - Start-up (ns)
   * - ff_hot
     - 5.46
     - 60.3
     - 4
     - 1.00
     - 70
   * - ss_cold
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured

The oscillator's figures for the locked rows, from the same vco runs, are listed below. The specification asks for 6.24 to 6.56 GHz at every corner with at least 20 % overlap between adjacent bands. lock_band is the band whose middle-tap frequency is nearest 6.4 GHz.

========  ===============  ================  ===========  =========
Crossing  f_low_ghz (GHz)  f_high_ghz (GHz)  overlap_pct  lock_band
========  ===============  ================  ===========  =========
ss_cold   5.951            7.195             67.45        2
ff_hot    6.173            7.265             73.89        1
ss_bcs    6.270            7.338             69.62        0
ff_wcs    5.848            7.158             74.78        3
========  ===============  ================  ===========  =========

Failures
--------

Every divider and driver row is met at all four crossings, and so is the pump reference times rppd, which the Vgs/R reference of the earlier pass missed at ss_cold and ff_hot. The bandgap holds icp_r_v between 0.2382 and 0.2409 V.

The oscillator misses three rows at the slow-transistor crossings:

- At ss_bcs, band 0 starts at 6.270 GHz, above the 6.24 GHz that the tuning range asks for. The bcs passives take capacitance from the tank while the slow devices run hot. 6.4 GHz still lies inside band 0, 130 MHz above its lowest frequency.
- The lowest band reaches 136.3 MHz above its middle tap at ss_cold and 132.7 MHz at ss_bcs, against 140 MHz, as at slow, where the row is pending (`Oscillator band reach short of 140 MHz at the crossings <failures/vco-reach-at-crossings.md>`_).
- The supply pushing reads 89.6 MHz/V at ss_cold and 75.3 MHz/V at ss_bcs, against 50 MHz/V, where the sign-off corners read 19 to 47 MHz/V. The frequency falls as vdda rises. The bias bench moves vbias_hi by 19 to 24 mV/V at these crossings, and at ss_cold the low supply end of the row, 1.08 V, leaves vbias_hi about 50 mV of headroom. How the pushing splits between the biases and the core's own capacitances was not measured.

The bias cell's start-up misses 100 ns at ss_cold (107.1 ns, vbias_hi) and at ss_bcs (100.1 ns, vbias_lo). See `Varactor bias start-up past 100 ns at slow devices and -40 C <failures/bias-start-up-ss-cold.md>`_, which records seven attempts.

The table above comes from runs before two later fixes in the pfdcp bench's blocks, which were measured afterwards as follows.

- The phase window was the excess of an rppd-cmim delay over a chain of kit delay cells, and the two spreads cancelled only where the passives moved with the transistors. At ss_bcs window_fail rose with fb 200 ps off, and at ff_wcs it stayed low with fb 300 ps off. The window is now an rppd into an NMOS gate capacitor, whose oxide spreads about half as much as the rppd. In a scratch deck of the window its edges lie between 216 and 278 ps at tt, slow, fast and the four crossings, and the pfdcp bench meets both window rows at ss_bcs and ff_wcs (`Phase window from kit cells spreads with the corner <failures/window-delay-corner-spread.md>`_, section "Attempts at the crossings").
- The preset settled in 193 ns at ss_cold, against the project's 150 ns row. The kit's PMOS model gives the high tap's 48 um single-finger switch a small share of the current of narrower fingers. In two 8 um fingers of 16 um in all, the bench's preset deck at ss_cold reads 107.6 ns, and the pfdcp bench reads 75.0, 60.4 and 71.9 ns at ss_bcs, ff_hot and ff_wcs and 98.5 ns at slow (`Preset settling and a vco bench run at the crossings <failures/crossing-preset-and-vco-time-step.md>`_). The pfdcp bench itself now stops at ss_cold in its kvco_1 run, on "Timestep too small" at the bias cell's sense HBT, so the ss_cold figure is from the preset deck run by hand.

Band 0's low end at ss_bcs has three scratch attempts on the low varactor segment, none in the design (`Lowest band starts above 6.24 GHz at ss_bcs <failures/vco-band0-low-end-ss-bcs.md>`_).

The model bench at ss_cold gave no figure. Its oscillator runs stop on "Timestep too small" at the bias cell's sense HBTs (xqs0) or its core HBT (xq1) 30 fs to 1.1 ns in, at -40 °C with the sense HBTs saturated. Five whole runs stopped: with the default settings (curve run of band 2), with the sense node and su in the nodeset (middle-tap run of band 1), with Gear integration (curve run of band 2), with both (middle-tap run of band 5), and with gmin of 1e-15 (a copy of the configuration with ``[spice]`` ``options = "gmin=1e-15"``, at commit 7e3f005, whose bias cell is the final one; middle-tap run of band 4, 30 fs in, at xqs0). In scratch copies of the stopped decks of the earlier runs, gmin of 1e-15 or a first step of 0.1 ps had run through, so the stop moves from deck to deck with such settings. The bandwidth and phase margin after trim at ss_cold are therefore not measured. A start-up sense that does not saturate, for example one latched and released by pd, is the fix that these point to.

These misses are listed under ``crossings`` in signoff/pending.
