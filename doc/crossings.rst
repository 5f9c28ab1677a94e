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

ss_cold and ff_hot keep each process with its own passives and move temperature and supply to the other end. The static phase error's sample row at ff_hot runs with the supply at 1.26 V, so that ff also meets 125 °C at the supply's high end. ss_bcs and ff_wcs keep the sign-off corner's temperature and supply and swap the passives.

Running the benches
-------------------

``make crossings`` runs the model, vco, divider, driver, bias and pfdcp benches at each crossing, one run at a time with one ngspice job, and writes the table to ``build/crossings/table.rst``. ``make crossings BENCHES="vco driver"`` runs some of the benches and still writes the whole table, in which a bench that has no run reads "not run". The target fails when a row is missed, a run fails or a bench has not been run.

Each run is ``signoff sim -j JOBS scripts/crossings.toml BENCH --corner CROSSING``, with ``--samples 0`` at a crossing that no row with mismatch samples names. signoff's ``--corner`` takes the place of each row's corners, so at ss_cold and ff_hot both sample rows run, and the table judges each row only at the crossing that it names. ``make crossings JOBS=8`` runs the samples eight side by side, each with one ngspice run at a time (JOBS is 1 by default). signoff empties its own folder at the next run, so the log, figures and table of each run are copied to ``build/crossings/BENCH/CROSSING/``. To run several benches side by side, give each process its own copy of the configuration with another ``name`` (``scripts/crossings.py --config COPY``), so that the runs do not share a folder.

The configuration, ``scripts/crossings.toml``, is kept outside ``signoff/`` because CI signs off every configuration in that folder. It includes no locked file and has no fault. Its rows are the project's own block rows from ``signoff/fintank.toml``, with these changes for the pfdcp bench. Pump mismatch is judged on the nominal devices alone, without mismatch samples, and the reset pulse is held to the slow corner's 750 ps at every crossing. The static phase error, a locked row, is judged here in the project's words: on nominal devices at every crossing (``static_phase_error``), and with 8 mismatch samples at ss_cold (``static_phase_error_mismatch_cold``) and at ff_hot with the supply at 1.26 V (``static_phase_error_mismatch_hot``). These two are where supply and temperature pull the detector's start paths furthest apart. The other locked block rows (tuning range, band overlap and reference spur) are not judged here. The oscillator's figures for them are given below.

Results
-------

The runs below were made on the quiet bias cell, with its varactor-bias filters, and on the drawn core. The oscillator core comes from its extracted layout (Magic, capacitance only, fingers merged) in the vco, model and pfdcp benches, and every other block from its schematic. Signoff's wording "on the schematic" in the run logs names the blocks it netlisted from schematics. The table between the markers is written by ``scripts/crossings.py --table-only`` from the records in ``build/crossings/`` and copied here. Its pfdcp lines come from the records of commit c5f7ca5. The records of the other benches' runs are no longer kept, so their lines were read back from the table as it stood, and the whole table was rewritten with the script's own ``rst_table``.

The runs come from three states of the bias cell, which differ only in its start-up parts:

- bias: commit 88ed0a3, the final cell with the low-current guard (`Bias cell's bandgap held at low current in decks that start from DC <failures/bias-latch-held-at-low-current.md>`_).
- vco: commit f3fcf13, before the guard.
- model: commit a5f3df7, pfdcp: commit 4241996 (ss_cold at c089f31, with the bench's 2 ps oscillator step), divider and driver: commits a5f3df7 and b4fc5a7, which differ in the bias cell's start-up alone. All are before the guard, and the model runs include the TSPC's lighter stage 4.

The guard adds two devices that carry 1 to 2.5 µA in operation and a third that carries none, and takes out a power-down switch. In a DC run of the cell alone the running point (a, vg, the latch, vbias_hi and the pump reference) is the same to four digits with and without it, so the vco, model and pfdcp figures are taken to stand for the final cell. They were not rerun on it.

The PFD was changed twice after these runs. It took precharged detector flip-flops, a one-buffer reset delay and 4 µm gate stacks (`Detector start mismatch missed the static phase error at slow <failures/pfd-start-mismatch-at-slow.md>`_), and then matched clock buffers ahead of both flip-flops, a 4.5 µm dn gate stack and no PMOS dummy on dn_n (`Detector start paths drifted apart at ss, 1.14 V and −40 °C <failures/pfd-start-paths-over-supply-and-temperature.md>`_). The pfdcp bench was rerun at the four crossings on the present detector at commit c5f7ca5 (``scripts/crossings.py --benches pfdcp --jobs 8``), and every pfdcp row is met there. On nominal devices the static phase error is at most 12.97 ps (ff_wcs, 0.3 V). With 8 mismatch samples it is at most 23.20 ps at ss_cold and 16.98 ps at ff_hot with the supply at 1.26 V. Pump mismatch reads 0.12 to 0.79 %, both pulses are on together for 180 to 340 ps, the window flags are as required, the preset settles in 60.1 to 107.6 ns, and the reference spur is at worst −54.8 dBc (ss_bcs, 0.3 V below the supply). The model bench was not rerun at the crossings on either change of the detector.

.. begin crossings table

=======  ========  ================================  ==============  ==================  =======================
Block    Crossing  Row                               Figure          Limit               Status
=======  ========  ================================  ==============  ==================  =======================
model    ss_cold   bandwidth_case                    5.055 MHz       3 to 6 MHz          met on the schematic
model    ss_cold   phase_margin_case                 66.025 deg      at least 55 deg     met on the schematic
model    ss_cold   ramp_headroom                     83.826 mV       at least 0 mV       met on the schematic
model    ff_hot    bandwidth_case                    4.9176 MHz      3 to 6 MHz          met on the schematic
model    ff_hot    phase_margin_case                 62.245 deg      at least 55 deg     met on the schematic
model    ff_hot    ramp_headroom                     134.26 mV       at least 0 mV       met on the schematic
model    ss_bcs    bandwidth_case                    4.0686 MHz      3 to 6 MHz          met on the schematic
model    ss_bcs    phase_margin_case                 62.46 deg       at least 55 deg     met on the schematic
model    ss_bcs    ramp_headroom                     70.954 mV       at least 0 mV       met on the schematic
model    ff_wcs    bandwidth_case                    3.4223 MHz      3 to 6 MHz          met on the schematic
model    ff_wcs    phase_margin_case                 63.536 deg      at least 55 deg     met on the schematic
model    ff_wcs    ramp_headroom                     193.47 mV       at least 0 mV       met on the schematic
vco      ss_cold   vco_loop_gain                     2.7481          at least 2          met on the schematic
vco      ss_cold   vco_amplitude                     0.81106 V       at least 0.4 V      met on the schematic
vco      ss_cold   vco_reach_below                   198.07 MHz      at least 140 MHz    met on the schematic
vco      ss_cold   vco_reach_above                   136.97 MHz      at least 140 MHz    missed on the schematic
vco      ss_cold   fixed_band_drift                  20.794 MHz      at most 50 MHz      met on the schematic
vco      ss_cold   supply_pushing                    37.283 MHz/V    at most 50 MHz/V    met on the schematic
vco      ss_cold   fixed_band_drift_margin           86.014 MHz      at least 0 MHz      met on the schematic
vco      ff_hot    vco_loop_gain                     2.3133          at least 2          met on the schematic
vco      ff_hot    vco_amplitude                     0.79313 V       at least 0.4 V      met on the schematic
vco      ff_hot    vco_reach_below                   156.75 MHz      at least 140 MHz    met on the schematic
vco      ff_hot    vco_reach_above                   178.15 MHz      at least 140 MHz    met on the schematic
vco      ff_hot    fixed_band_drift                  8.8336 MHz      at most 50 MHz      met on the schematic
vco      ff_hot    supply_pushing                    4.7002 MHz/V    at most 50 MHz/V    met on the schematic
vco      ff_hot    fixed_band_drift_margin           162.83 MHz      at least 0 MHz      met on the schematic
vco      ss_bcs    vco_loop_gain                     2.7896          at least 2          met on the schematic
vco      ss_bcs    vco_amplitude                     1.0591 V        at least 0.4 V      met on the schematic
vco      ss_bcs    vco_reach_below                   174.61 MHz      at least 140 MHz    met on the schematic
vco      ss_bcs    vco_reach_above                   134.03 MHz      at least 140 MHz    missed on the schematic
vco      ss_bcs    fixed_band_drift                  24.386 MHz      at most 50 MHz      met on the schematic
vco      ss_bcs    supply_pushing                    36.349 MHz/V    at most 50 MHz/V    met on the schematic
vco      ss_bcs    fixed_band_drift_margin           134.07 MHz      at least 0 MHz      met on the schematic
vco      ff_wcs    vco_loop_gain                     2.4047          at least 2          met on the schematic
vco      ff_wcs    vco_amplitude                     0.68089 V       at least 0.4 V      met on the schematic
vco      ff_wcs    vco_reach_below                   214.06 MHz      at least 140 MHz    met on the schematic
vco      ff_wcs    vco_reach_above                   185.54 MHz      at least 140 MHz    met on the schematic
vco      ff_wcs    fixed_band_drift                  6.326 MHz       at most 50 MHz      met on the schematic
vco      ff_wcs    supply_pushing                    10.331 MHz/V    at most 50 MHz/V    met on the schematic
vco      ff_wcs    fixed_band_drift_margin           124.13 MHz      at least 0 MHz      met on the schematic
divider  ss_cold   divider_half_swing                1               at least 1          met on the schematic
divider  ss_cold   divider_top_input                 1               at least 1          met on the schematic
divider  ss_cold   divider_typical_input             1               at least 1          met on the schematic
divider  ss_cold   converter_duty                    1.274 %         at most 3 %         met on the schematic
divider  ss_cold   tspc_phase                        105.73 ps       at least 100 ps     met on the schematic
divider  ss_cold   tspc_short_phase                  1               at least 1          met on the schematic
divider  ss_cold   tspc_start                        1               at least 1          met on the schematic
divider  ss_cold   divider_input_cap                 41.154 fF       at most 50 fF       met on the schematic
divider  ff_hot    divider_half_swing                1               at least 1          met on the schematic
divider  ff_hot    divider_top_input                 1               at least 1          met on the schematic
divider  ff_hot    divider_typical_input             1               at least 1          met on the schematic
divider  ff_hot    converter_duty                    0.38752 %       at most 3 %         met on the schematic
divider  ff_hot    tspc_phase                        111.38 ps       at least 100 ps     met on the schematic
divider  ff_hot    tspc_short_phase                  1               at least 1          met on the schematic
divider  ff_hot    tspc_start                        1               at least 1          met on the schematic
divider  ff_hot    divider_input_cap                 38.763 fF       at most 50 fF       met on the schematic
divider  ss_bcs    divider_half_swing                1               at least 1          met on the schematic
divider  ss_bcs    divider_top_input                 1               at least 1          met on the schematic
divider  ss_bcs    divider_typical_input             1               at least 1          met on the schematic
divider  ss_bcs    converter_duty                    0.63031 %       at most 3 %         met on the schematic
divider  ss_bcs    tspc_phase                        109.43 ps       at least 100 ps     met on the schematic
divider  ss_bcs    tspc_short_phase                  1               at least 1          met on the schematic
divider  ss_bcs    tspc_start                        1               at least 1          met on the schematic
divider  ss_bcs    divider_input_cap                 37.978 fF       at most 50 fF       met on the schematic
divider  ff_wcs    divider_half_swing                1               at least 1          met on the schematic
divider  ff_wcs    divider_top_input                 1               at least 1          met on the schematic
divider  ff_wcs    divider_typical_input             1               at least 1          met on the schematic
divider  ff_wcs    converter_duty                    0.70325 %       at most 3 %         met on the schematic
divider  ff_wcs    tspc_phase                        111.84 ps       at least 100 ps     met on the schematic
divider  ff_wcs    tspc_short_phase                  1               at least 1          met on the schematic
divider  ff_wcs    tspc_start                        1               at least 1          met on the schematic
divider  ff_wcs    divider_input_cap                 43.111 fF       at most 50 fF       met on the schematic
driver   ss_cold   driver_swing                      570.81 mV       at least 400 mV     met on the schematic
driver   ss_cold   driver_input_cap                  42.179 fF       at most 50 fF       met on the schematic
driver   ff_hot    driver_swing                      431.02 mV       at least 400 mV     met on the schematic
driver   ff_hot    driver_input_cap                  39.756 fF       at most 50 fF       met on the schematic
driver   ss_bcs    driver_swing                      482.8 mV        at least 400 mV     met on the schematic
driver   ss_bcs    driver_input_cap                  38.928 fF       at most 50 fF       met on the schematic
driver   ff_wcs    driver_swing                      532.21 mV       at least 400 mV     met on the schematic
driver   ff_wcs    driver_input_cap                  43.626 fF       at most 50 fF       met on the schematic
bias     ss_cold   pump_reference_times_r            0.24614 V       0.2208 to 0.2592 V  met on the schematic
bias     ss_cold   bias_startup                      76.356 ns       at most 100 ns      met on the schematic
bias     ss_cold   varactor_bias_hi_pushing          0.0099093 V/V   at most 0.03 V/V    met on the schematic
bias     ss_cold   varactor_bias_lo_pushing          0.011557 V/V    at most 0.03 V/V    met on the schematic
bias     ss_cold   bias_power_down                   0.00051084 uA   at most 5 uA        met on the schematic
bias     ff_hot    pump_reference_times_r            0.24829 V       0.2208 to 0.2592 V  met on the schematic
bias     ff_hot    bias_startup                      68.664 ns       at most 100 ns      met on the schematic
bias     ff_hot    varactor_bias_hi_pushing          0.0036256 V/V   at most 0.03 V/V    met on the schematic
bias     ff_hot    varactor_bias_lo_pushing          0.00013765 V/V  at most 0.03 V/V    met on the schematic
bias     ff_hot    bias_power_down                   4.7017 uA       at most 5 uA        met on the schematic
bias     ss_bcs    pump_reference_times_r            0.2461 V        0.2208 to 0.2592 V  met on the schematic
bias     ss_bcs    bias_startup                      77.626 ns       at most 100 ns      met on the schematic
bias     ss_bcs    varactor_bias_hi_pushing          0.0075632 V/V   at most 0.03 V/V    met on the schematic
bias     ss_bcs    varactor_bias_lo_pushing          0.002536 V/V    at most 0.03 V/V    met on the schematic
bias     ss_bcs    bias_power_down                   0.52378 uA      at most 5 uA        met on the schematic
bias     ff_wcs    pump_reference_times_r            0.24667 V       0.2208 to 0.2592 V  met on the schematic
bias     ff_wcs    bias_startup                      69.585 ns       at most 100 ns      met on the schematic
bias     ff_wcs    varactor_bias_hi_pushing          0.018825 V/V    at most 0.03 V/V    met on the schematic
bias     ff_wcs    varactor_bias_lo_pushing          0.0069113 V/V   at most 0.03 V/V    met on the schematic
bias     ff_wcs    bias_power_down                   0.014202 uA     at most 5 uA        met on the schematic
pfdcp    ss_cold   static_phase_error                8.0268 ps       at most 30 ps       met on the schematic
pfdcp    ss_cold   static_phase_error_mismatch_cold  23.198 ps       at most 30 ps       met on the schematic
pfdcp    ss_cold   pump_mismatch                     0.34436 %       at most 2 %         met on the schematic
pfdcp    ss_cold   pfd_reset_pulse                   340 ps          at most 750 ps      met on the schematic
pfdcp    ss_cold   window_clear_in_lock              0               at most 0           met on the schematic
pfdcp    ss_cold   window_clear_at_200ps             0               at most 0           met on the schematic
pfdcp    ss_cold   window_set_at_300ps               1               at least 1          met on the schematic
pfdcp    ss_cold   preset_settling                   107.57 ns       at most 150 ns      met on the schematic
pfdcp    ff_hot    static_phase_error                7.5171 ps       at most 30 ps       met on the schematic
pfdcp    ff_hot    static_phase_error_mismatch_hot   16.983 ps       at most 30 ps       met on the schematic
pfdcp    ff_hot    pump_mismatch                     0.1582 %        at most 2 %         met on the schematic
pfdcp    ff_hot    pfd_reset_pulse                   230 ps          at most 750 ps      met on the schematic
pfdcp    ff_hot    window_clear_in_lock              0               at most 0           met on the schematic
pfdcp    ff_hot    window_clear_at_200ps             0               at most 0           met on the schematic
pfdcp    ff_hot    window_set_at_300ps               1               at least 1          met on the schematic
pfdcp    ff_hot    preset_settling                   60.06 ns        at most 150 ns      met on the schematic
pfdcp    ss_bcs    static_phase_error                4.5097 ps       at most 30 ps       met on the schematic
pfdcp    ss_bcs    pump_mismatch                     0.78908 %       at most 2 %         met on the schematic
pfdcp    ss_bcs    pfd_reset_pulse                   340 ps          at most 750 ps      met on the schematic
pfdcp    ss_bcs    window_clear_in_lock              0               at most 0           met on the schematic
pfdcp    ss_bcs    window_clear_at_200ps             0               at most 0           met on the schematic
pfdcp    ss_bcs    window_set_at_300ps               1               at least 1          met on the schematic
pfdcp    ss_bcs    preset_settling                   75.079 ns       at most 150 ns      met on the schematic
pfdcp    ff_wcs    static_phase_error                12.968 ps       at most 30 ps       met on the schematic
pfdcp    ff_wcs    pump_mismatch                     0.11817 %       at most 2 %         met on the schematic
pfdcp    ff_wcs    pfd_reset_pulse                   180 ps          at most 750 ps      met on the schematic
pfdcp    ff_wcs    window_clear_in_lock              0               at most 0           met on the schematic
pfdcp    ff_wcs    window_clear_at_200ps             0               at most 0           met on the schematic
pfdcp    ff_wcs    window_set_at_300ps               1               at least 1          met on the schematic
pfdcp    ff_wcs    preset_settling                   71.552 ns       at most 150 ns      met on the schematic
=======  ========  ================================  ==============  ==================  =======================

.. end crossings table

The model bench gives the loop after trim at each crossing as below, from its linear view at the trimmed code (bandwidth, phase margin) and its noise model (jitter from 10 kHz to 100 MHz). The case rows of the table above are the forced bands and the 88 MHz band-error cases.

.. list-table:: Loop after trim at the crossings (model bench, fitted on the extracted core and the block schematics)
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz)
     - Phase margin (°)
     - Pump code
     - Jitter (ps)
     - Pump, dividers and PFD, resistor, reference (fs)
     - White vdda noise for 1.5 ps (nV/√Hz)
     - Start-up (ns)
   * - ss_cold
     - 4.79
     - 66.3
     - 6
     - 0.567
     - 454, 305, 80, 116
     - 1669
     - 169
   * - ff_hot
     - 4.80
     - 62.3
     - 3
     - 0.527
     - 429, 247, 115, 120
     - 5333
     - 95
   * - ss_bcs
     - 4.70
     - 62.7
     - 4
     - 0.675
     - 525, 387, 110, 118
     - 1615
     - 109
   * - ff_wcs
     - 5.19
     - 63.9
     - 3
     - 0.475
     - 420, 148, 97, 121
     - 30542
     - 135

The varactor biases give 6 to 15 fs and the oscillator 50 to 74 fs at every crossing. Every crossing meets the jitter row of 1.5 ps and the 1.2 ps stretch row.

The oscillator's figures for the locked rows, from the same vco runs, are listed below. The specification asks for 6.24 to 6.56 GHz at every corner with at least 20 % overlap between adjacent bands. lock_band is the band whose middle-tap frequency is nearest 6.4 GHz.

========  ===============  ================  ===========  =========  =====================  ===================
Crossing  f_low_ghz (GHz)  f_high_ghz (GHz)  overlap_pct  lock_band  varactor_slow_share    varactor_tau_ns
========  ===============  ================  ===========  =========  =====================  ===================
ss_cold   5.948            7.188             67.34        2          1.93 %                 2.08
ff_hot    6.167            7.248             73.46        1          2.62 %                 1.35
ss_bcs    6.263            7.327             69.63        0          2.23 %                 1.34
ff_wcs    5.846            7.143             74.29        3          2.29 %                 1.90
========  ===============  ================  ===========  =========  =====================  ===================

Failures
--------

Every bias, divider, driver and pfdcp row is met at all four crossings, and so is every model row. The bias start-up reads 68.7 to 77.6 ns against 100 ns, and the supply pushing 4.7 to 37.3 MHz/V against 50 on the netlist with merged fingers, where the bias cell before the bandgap read 75.3 and 89.6 MHz/V at ss_bcs and ss_cold. The drawn core, extracted finger by finger, pushes more, and misses the row at slow. preset_settling takes vctrl and the R-C1 node to within 1 % of the high tap from 0.3 V and then of the low tap, and reads 107.6 ns at ss_cold. The middle tap, which the controller presets before the band search and before the trim's first count, settles more slowly and misses 150 ns at ss_cold, within the trim's default preset_settle wait of 200 ns. The model and pfdcp benches ran to the end at ss_cold. The pfdcp bench first stopped there in its oscillator run on "Timestep too small" at the bandgap's HBT, and ran through at the vco bench's 2 ps step (`pfdcp bench's oscillator run stopped at ss_cold <failures/pfdcp-kvco-step-ss-cold.md>`_).

The oscillator misses two rows at the slow-transistor crossings:

- At ss_bcs band 0 starts at 6.263 GHz, above the 6.24 GHz that the tuning range asks for. The bcs passives take capacitance from the tank while the slow devices run hot. 6.4 GHz still lies inside band 0, 137 MHz above its lowest frequency (`Lowest band starts above 6.24 GHz at ss_bcs <failures/vco-band0-low-end-ss-bcs.md>`_).
- The lowest band reaches 137.0 MHz above its middle tap at ss_cold and 134.0 MHz at ss_bcs, against 140 MHz, as at slow, where the row is pending (`Oscillator band reach short of 140 MHz at the crossings <failures/vco-reach-at-crossings.md>`_).

Both come from the band plan, which sits about 0.3 GHz above the need. Centring it with more fixed tank capacitance and re-centred varactors is the next step of the plan. These misses are listed under ``crossings`` in signoff/pending.
