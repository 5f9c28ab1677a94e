Fintank datasheet
=================

Fintank is an integer-N charge-pump PLL on IHP SG13G2 that multiplies a 200 MHz reference by 32 to a 6.4 GHz differential clock. It is made for the forwarded clock of a die-to-die link on a chiplet SoC. The oscillator is an LC tank whose negative resistance comes from a capacitively source-coupled pair. The pair's split tails are joined by a cmim capacitor, so its gain is band-pass and it cannot latch at DC. A 3-bit cmim bank selects one of eight bands, and MOS varactors on vctrl tune within the band. A small controller starts the loop, picks the band, trims the loop bandwidth and watches lock.

You integrate two parts. The analog top ``pll_top`` (circuits/pll_top.sp) holds every analog block as a hand-written SPICE subcircuit of kit devices, with an estimated wire load on every net between blocks. The controller ``pll_ctrl`` (rtl/) is synthesisable SystemVerilog clocked by the reference.

::

   ref 200 MHz ─► PFD ─up/dn─► CP ─icp─► loop filter ─vctrl─► VCO core + coil ─► CML driver ─► clk_p/clk_n 6.4 GHz
                  ▲ │window_fail ▲ cp_code[3:0] ▲ preset[1:0]          ▲ band[2:0]      │
                  │ ▼            │ cp_en        │                      │                ▼
                  │ pll_ctrl: sequencer, band search, trim, lock detector, registers
                  │              ▲ fb, both edges counted
                  └── fb 200 MHz ◄── TSPC ÷16 ◄── CML→CMOS ◄── CML ÷2 ◄── tank
   bias cell: bandgap, every reference current, the varactor biases and the preset ladder, powered down by pd

The tank drives the CML divide-by-2 and the CML output driver, each AC-coupled. The divide-by-2 feeds a CML to CMOS converter and four TSPC divide-by-2 stages, whose output fb returns to the tri-state PFD at 200 MHz. The PFD drives one charge pump with a 4-bit current trim into a series-RC loop filter of rppd and cmim with a small ripple capacitor. The PFD also measures a phase window and raises window_fail when fb leads or lags the reference by more than about 240 ps. The bias cell holds a current-mode bandgap of the kit's HBTs. It gives the pump reference as the bandgap voltage over rppd, so that icp_ref times the filter's resistor follows a resistor ratio, the Vgs/R currents of the oscillator, divider and driver, and the ladder of preset taps. The two varactor gate biases come from the bandgap through two buffers and then through passive filters of 2.4 MΩ into 10 pF, whose corner near 6.5 kHz keeps the buffers' and the bandgap's noise far below the loop bandwidth. A timer bypasses the filters for about 250 ns after pd falls, so that the biases start within 100 ns.

Only the oscillator core is drawn, and the coil lies outside it. The figures assume the pi model of circuits/coil.sp (1.2 nH differential, Q of 11 at 6.4 GHz with its shunt losses, centre tap on vdda), and a coil that you place must match it. Every other block is a schematic with estimated wire loads, so it needs its layout and a new extraction before tape-out.

Figures in this datasheet
-------------------------

Every figure comes from one run, the clean-clone .ci/run of commit 43656a5 ("Datasheet: the window and preset mended after the crossing runs", 2026-12-25, with an empty HOME), on the bandgap-fed biases. In that run signoff/fintank.toml met 57 of its 58 spec items, with vco_reach_above open on the pending list, and signoff/vco_core.toml ended SIGNOFF PASS. Each figure names its source:

- *model* is the loop model fitted at that corner by the ``model`` bench to block runs of the same corner.
- *extracted layout* is a bench that holds the oscillator core. It simulates Magic's extraction of the drawn core (capacitance only) with parallel fingers merged, and every other block as its schematic with estimated wire loads.
- *extracted layout, finger by finger* is the ``core`` bench of signoff/vco_core.toml, on Magic's extraction as written.
- *schematic* is a block's own figure from a bench of its schematic with estimated wire loads. Where such a bench also holds the core, to drive the block or to read the oscillator gain, the core is its extracted layout.

The generated tables below predate the quiet bias cell, which holds 60 MOSFETs and filters the varactor biases at 6.5 kHz, and the PFD's precharged detector flip-flops with their matched clock buffers, whose bench now runs at the acquisition code 7 with fb from the divider's output inverter. The figures of the current design at tt, slow and fast are in the README's Results, from the clean-clone CI run of commit 53945f4 with 16 mismatch samples at slow, and at the crossings in `Block benches at the crossings <crossings.rst>`_. With it the jitter estimate is 0.651, 0.781 and 0.490 ps at tt, slow and fast, the varactor biases give 8 to 12 fs of it, and the supply pushing is 9.6 to 14.7 MHz/V on the netlist with merged fingers (the drawn core pushes more, see Supplies and operating range).

.. begin generated run

The tables marked as generated were written by scripts/datasheet_tables.py from the clean-clone .ci/run of commit 43656a5 ("Datasheet: the window and preset mended after the crossing runs"), 2026-12-25, with an empty HOME.

.. end generated run

To regenerate them from another run, give its signoff folder and name::

   .venv/bin/python scripts/datasheet_tables.py --run PATH/build/signoff --name "the run's name"

Pins and supplies
-----------------

The IP's ports are those of ``pll_top`` and ``pll_ctrl`` together.

.. list-table:: Ports of the IP
   :header-rows: 1
   :widths: 22 10 12 56

   * - Port
     - Direction
     - Part
     - Function
   * - vdda
     - supply
     - pll_top
     - 1.2 V analog supply of the oscillator core and the coil's centre tap, the charge pump, the loop filter's preset gates and the bias cell
   * - vddd
     - supply
     - pll_top
     - 1.2 V supply of the CML divide-by-2, the converter, the TSPC divider, the PFD and the CML driver
   * - vss
     - ground
     - pll_top
     - the one ground of both supplies
   * - ref
     - input
     - both
     - 200 MHz CMOS reference. It clocks the PFD and the controller. In ``pll_ctrl`` the port is the escaped identifier ``\ref``, because ``ref`` is a SystemVerilog keyword.
   * - rst_n
     - input
     - pll_ctrl
     - asynchronous reset, active low, released on the second ref edge through a two-flop synchroniser
   * - clk_p, clk_n
     - output
     - pll_top
     - 6.4 GHz differential CML clock
   * - locked
     - output
     - pll_ctrl
     - phase lock, from the lock detector
   * - ready
     - output
     - pll_ctrl
     - lock after the bandwidth trim. Qualify the clock with ready.
   * - cal_fail
     - output
     - pll_ctrl
     - calibration failed and the sequencer stopped
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - pll_ctrl
     - register address, write data and write enable, synchronous to ref
   * - reg_rdata[7:0]
     - output
     - pll_ctrl
     - register read data, one ref cycle after the address

The two parts meet on the nets below. ``pll_top`` names each bit of a bus as a pin of its own.

.. list-table:: Nets between pll_top and pll_ctrl
   :header-rows: 1
   :widths: 26 18 14 42

   * - pll_top pins
     - pll_ctrl port
     - Driven by
     - Function
   * - fb
     - fb
     - pll_top
     - divided clock, 200 MHz in lock. The controller counts both of its edges.
   * - window_fail
     - window_fail
     - pll_top
     - phase window flag, asynchronous to ref and synchronised in the controller
   * - band0, band1, band2
     - band[2:0]
     - pll_ctrl
     - bank code, 0 the lowest frequency (every bank capacitor switched in)
   * - cp_code0 to cp_code3
     - cp_code[3:0]
     - pll_ctrl
     - pump current, 160 µA + 20 µA × code
   * - cp_en
     - cp_en
     - pll_ctrl
     - pump enable. Low turns both pump branches off and opens the loop.
   * - preset0, preset1
     - preset[1:0]
     - pll_ctrl
     - vctrl preset to a ladder tap at 0.25 (01), 0.5 (10) or 0.75 (11) of vdda, none at 00
   * - pd
     - pd
     - pll_ctrl
     - bias cell power-down, high during reset

Supplies and operating range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both supplies are 1.2 V ± 5 %, and the IP is specified from −40 to 125 °C. Its rows are checked at three corners:

.. list-table:: Corners
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Transistors
     - Resistors, capacitors and bipolars
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 °C
   * - slow
     - ss
     - wcs
     - 1.14 V
     - 125 °C
   * - fast
     - ff
     - bcs
     - 1.26 V
     - −40 °C

The oscillator's varactor gates are biased from the bias cell's bandgap through 2.4 MΩ and 10 pF filters, and the core is pushed by 9.6, 13.4 and 14.7 MHz/V of vdda at tt, slow and fast (vco bench, clean-clone CI run of commit 3800507, extracted core with merged fingers). The drawn core, extracted finger by finger, pushes more, and misses the project's 50 MHz/V row at slow. On the merged netlist's pushing the jitter row holds while white noise on vdda above the loop bandwidth stays below 1.6 µV/√Hz, the least figure of the model bench over the corners and crossings (1615 nV/√Hz at ss_bcs, model bench at commit a5f3df7 on the former detector; 3181 nV/√Hz at slow, model bench in the clean-clone CI run of commit 3800507). The drawn core allows less, in inverse proportion to its pushing, and no allowance is given for it.

``pll_ctrl`` has no supply port; its cells run on the digital supply of the block that places them. The project places and routes it through OpenROAD-flow-scripts on the kit's platform (flow/run.sh), where it takes 3,527 cells and 58,649 µm² of cell area on a die of about 401 µm square, and meets setup and hold at the kit's slow and fast Liberty with a 5 % derate (rows ``flow_*``). If you synthesise it with your own flow, constrain it as flow/pll_ctrl.sdc does: ref at 200 MHz, fb at 250 MHz, each Gray count's path into its synchroniser's first stage within one fb period, and the synchronised reset's release into fb's registers within one fb period.

Reference input
~~~~~~~~~~~~~~~

ref must be a 200 MHz CMOS clock at vddd levels. The benches drive it through the kit's sg13g2_buf_4. The jitter estimate takes it as a clean source with a phase noise of −130 dBc/Hz at 10 kHz and a floor of −150 dBc/Hz. A noisier reference raises the reference term of the jitter budget.

Clock output
~~~~~~~~~~~~

clk_p and clk_n come from a CML driver with rppd loads, AC-coupled from the tank. Its swing is specified into 150 fF per side (row ``driver_swing``), and the closed-loop benches load each output with 150 fF.

Start-up sequence
-----------------

The controller runs the whole start-up by itself after reset, and you only need to wait for ready. Each step below is one or more states of the sequencer. The lengths are those of the register defaults, counted in reference cycles of 5 ns.

.. list-table:: Start-up sequence
   :header-rows: 1
   :widths: 16 18 48 18

   * - Step
     - State
     - What happens
     - Length
   * - Reset
     - POWER_DOWN
     - rst_n low sets pd high, cp_en low, preset 00, band 0 and pump code 0. The release is synchronised to ref.
     - 2 cycles after rst_n rises
   * - Power-up
     - POWER_DOWN
     - pd falls, which starts the bias cell, and vctrl is preset to the middle tap.
     - 1 cycle
   * - Start-up wait
     - STARTUP
     - The tank starts and vctrl settles on the middle tap.
     - startup_wait × 4 cycles, 400 ns
   * - Running check
     - BAND_SETTLE, BAND_COUNT
     - fb is counted in band 0. A count more than 24 below the target, or above the target plus top_margin, means that the tank has not started. The controller then waits one more start-up interval and counts again, at most twice, before it sets cal_fail.
     - 136 cycles
   * - Band search
     - BAND_SETTLE, BAND_COUNT
     - Binary over three bits, band 4 first. A bit is kept when its count is at most the target plus half_step. Band 4's count must exceed band 0's by more than 6, because a free-running divider does not follow the band.
     - 3 × 136 cycles
   * - Acquisition
     - CLOSE
     - The preset is released, and the pump is enabled at acquire_code. If the search ended on band 0 or 7 with the target more than half_width beyond its count, cal_fail is set instead.
     - until lock, at most 600 cycles (3 µs)
   * - Lock
     - CLOSE
     - locked asserts after 32 cycles without window_fail and a 128-cycle count within one of the target.
     - 
   * - Trim
     - TRIM_MID_SETTLE to TRIM_CODE
     - The loop opens and locked falls. fb is counted for 1024 cycles at the middle tap, and again at the low tap (count above the target) or the high tap. The pump code whose (8 + code) times the count difference lies nearest trim_target is chosen.
     - 2 × (preset_settle + 1024) + 16 cycles
   * - Relock
     - RELOCK
     - The loop closes at the trimmed code. cal_fail is set if it has not locked after 600 cycles.
     - until lock
   * - Ready
     - READY
     - ready and locked assert, and the lock detector watches for loss of lock.
     - 

Hold rst_n low until vdda and vddd are within their range, and pull it low again after any excursion below it. The bias cell starts within 100 ns of pd falling at every corner and crossing, and its start-up timer runs from that edge. With pd already low through a supply ramp slower than about 100 ns, or a dip, the bandgap still recovers (within 3 µs after ramps up to 1 µs, in runs of the cell alone), but its timer may have run out first, and the varactor biases then settle through their filters over up to about 100 µs. Keep pd high for at least 20 ns: in runs of the cell alone, pulses of 20 and 100 ns were followed by a full restart at tt, slow and fast, while a 5 ns pulse at fast left the varactor biases 4 to 7 % off for microseconds.

Each search count covers 128 reference cycles and counts both edges of fb, so 6.4 GHz reads 256 and one count is 25 MHz at the oscillator. The ``model`` bench runs the RTL in Icarus around the loop model fitted at each corner, from power-up to ready. The lock time runs from the release of rst_n to the first lock, and the trim time from the first lock to ready, so ready follows the release of rst_n by their sum. The other logic runs of the bench force the chosen band 88 MHz above or below 6.4 GHz, or into another band that reaches 6.4 GHz, and their times are given as a range.

.. begin generated timing

.. list-table:: Start-up, lock and trim, model with the RTL (generated from the model bench's log at each corner)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - slow
     - fast
   * - Start-up from the supply ramp and pd release (ns)
     - 121
     - 151
     - 95
   * - fb before the tank starts, free-running divider (MHz)
     - 106.5
     - 79.7
     - 175.5
   * - Band chosen by the search
     - 2
     - 3
     - 0
   * - Pump code chosen by the trim
     - 2
     - 2
     - 5
   * - Lock time from power-up (µs)
     - 3.815
     - 3.815
     - 3.815
   * - Trim time, from lock to ready (µs)
     - 11.400
     - 11.400
     - 11.400
   * - Lock time, power-up and every forced case (µs)
     - 3.815 to 4.455
     - 3.815 to 4.455
     - 3.815 to 4.455
   * - Trim time, power-up and every forced case (µs)
     - 11.400 to 12.040
     - 11.400 to 12.040
     - 11.400 to 12.040

.. end generated timing

The start-up time is taken from a transistor run of the bias cell, filter, core and dividers from the supply ramp and pd's release until the tank swings, fb runs at the tank's rate over 32 and vctrl has settled on the middle tap. It is held to half of the 400 ns wait (row ``startup_within_wait``).

Register map
------------

Registers are 8 bits wide and reset by rst_n. A write takes effect on the next ref edge, and reg_rdata returns the addressed register one cycle after reg_addr is set. The 12-bit fields span two addresses, the low byte first, with bits 11:8 in the low nibble of the second.

.. list-table:: Registers
   :header-rows: 1
   :widths: 8 20 12 10 12 38

   * - Addr
     - Field
     - Bits
     - Access
     - Reset
     - Function
   * - 0
     - restart_enable
     - 0
     - rw
     - 1
     - restart the search after a loss of lock
   * - 0
     - start
     - 1
     - w
     - 0
     - write 1 to start over from the start-up wait with the bias kept on. It clears itself and reads 0.
   * - 1
     - locked, ready, cal_fail
     - 0, 1, 2
     - ro
     - 0
     - status, as on the output ports
   * - 1
     - state
     - 7:4
     - ro
     - 0
     - sequencer state (table below)
   * - 2
     - band
     - 2:0
     - ro
     - 0
     - band in use
   * - 2
     - retries
     - 6:4
     - ro
     - 0
     - running checks repeated since the last start
   * - 3
     - cp_code
     - 3:0
     - ro
     - 0
     - pump code in use
   * - 4
     - startup_wait
     - 7:0
     - rw
     - 20
     - start-up wait in units of 4 reference cycles (400 ns)
   * - 5, 6
     - target
     - 11:0
     - rw
     - 256
     - fb edges over 128 reference cycles at the wanted frequency
   * - 7
     - half_step
     - 7:0
     - rw
     - 2
     - counts above the target for which a search bit is kept
   * - 8
     - half_width
     - 7:0
     - rw
     - 5
     - counts by which an end band may miss the target before cal_fail
   * - 9
     - top_margin
     - 7:0
     - rw
     - 24
     - counts above the target that the running check accepts
   * - A
     - acquire_code
     - 3:0
     - rw
     - 7
     - pump code for the first lock
   * - B
     - preset_settle
     - 7:0
     - rw
     - 40
     - reference cycles of settling after each trim preset
   * - C, D
     - trim_target
     - 11:0
     - rw
     - 677
     - (8 + code) times the count difference that the trim aims at, 300 µA × 470 MHz/V in units of 20 µA and 3.125 MHz per quarter of 1.2 V
   * - E, F
     - last_count
     - 11:0
     - ro
     - 0
     - the last count of the search or the trim

The search and trim registers are set for 6.4 GHz from 200 MHz. Keep their defaults unless you change the reference. A second reference rate is later work.

.. list-table:: Sequencer states (register 1, bits 7:4)
   :header-rows: 1
   :widths: 10 30 60

   * - Value
     - State
     - Meaning
   * - 0
     - POWER_DOWN
     - in reset
   * - 1
     - STARTUP
     - start-up wait
   * - 2, 3
     - BAND_SETTLE, BAND_COUNT
     - running check or band search
   * - 4
     - RETRY_WAIT
     - another start-up interval after a failed running check
   * - 5
     - CLOSE
     - acquisition
   * - 6 to 10
     - TRIM_MID_SETTLE, TRIM_MID_COUNT, TRIM_SIDE_SETTLE, TRIM_SIDE_COUNT, TRIM_CODE
     - bandwidth trim, loop open
   * - 11
     - RELOCK
     - closed at the trimmed code
   * - 12
     - READY
     - locked after the trim
   * - 13
     - LOST
     - lock lost with restart disabled
   * - 14
     - FAILED
     - cal_fail set, sequencer stopped

Results
-------

The first table gives every row of the specification at each corner, and the second the rows that the design adds. A cell holds the figure nearest the limit over that corner's runs, mismatch samples included, or both ends where the row has two limits. Status is the run's verdict. The run's own table reads "met on the schematic" for every row of signoff/fintank.toml, because that configuration is of kind models. The Source column names the netlist that each bench really simulates. A row marked "open" stands on the pending list (Open items).

.. begin generated spec_rows

.. list-table:: Rows of the specification (generated from values.csv and table.md of both configurations)
   :header-rows: 1
   :widths: 34 12 9 9 9 15 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - ``tuning_low``: lowest frequency of the lowest band, at the low end of the control range
     - at most 6.24 GHz
     - 6.061
     - 5.958
     - 6.163
     - extracted layout (``vco``)
     - met
   * - ``tuning_high``: highest frequency of the highest band, at the high end of the control range
     - at least 6.56 GHz
     - 7.249
     - 7.174
     - 7.321
     - extracted layout (``vco``)
     - met
   * - ``band_overlap``: least overlap of two adjacent bands, as a share of the narrower band
     - at least 20 %
     - 71.58
     - 66.09
     - 76.78
     - extracted layout (``vco``)
     - met
   * - ``reference_spur``: detector, pump and filter in lock, with the oscillator gain of the band in use
     - at most −40 dBc
     - −74.65
     - −76.24
     - −71.08
     - schematic (``pfdcp``)
     - met
   * - ``static_phase_error``: magnitude of the reference-to-feedback offset in lock, before trim
     - at most 30 ps
     - 5.8
     - 6.551
     - 3.451
     - schematic (``pfdcp``)
     - met
   * - ``static_phase_error_mismatch``: transistors, with pump and detector mismatch: every sample must hold
     - at most 30 ps
     - 16.84
     - 12.57
     - 12.22
     - schematic (``pfdcp``)
     - met
   * - ``bandwidth``: open-loop unity-gain frequency after trim
     - 3 to 6 MHz
     - 5.202
     - 5.069
     - 5.225
     - model (``model``)
     - met
   * - ``phase_margin``: after trim
     - at least 55°
     - 64
     - 64.75
     - 61.49
     - model (``model``)
     - met
   * - ``jitter``: integrated random jitter from 10 kHz to 100 MHz, an estimate from .noise and the impulse sensitivity function
     - at most 1.5 ps
     - 1.121
     - 1.396
     - 0.8858
     - model (``model``)
     - met
   * - ``jitter_stretch``: stretch goal
     - at most 1.2 ps
     - 1.121
     - 1.396
     - 0.8858
     - model (``model``)
     - missed (stretch)
   * - ``lock_time``: from power-up, band search included
     - at most 6 µs
     - 3.815
     - 3.815
     - 3.815
     - model (``model``)
     - met
   * - ``trim_time``: bandwidth trim after lock, reported
     - reported
     - 11.4
     - 11.4
     - 11.4
     - model (``model``)
     - measured (stretch)
   * - ``lock_typical``: closed loop reaches and holds lock from preset codes with a phase error
     - at least 1
     - 1
     - 
     - 
     - extracted layout (``loop``)
     - met
   * - ``lock_every_corner``: closed loop reaches and holds lock from preset codes with a phase error
     - at least 1
     - 1
     - 1
     - 1
     - extracted layout (``loop``)
     - met
   * - ``model_agreement``: response of the closed loop to a reference phase step
     - at most 20 %
     - 3.834
     - 8.441
     - 3.482
     - model against extracted layout (``loop``)
     - met
   * - ``power``: all supplies of the locked loop
     - at most 30 mW
     - 14.22
     - 
     - 
     - extracted layout (``loop``)
     - met
   * - ``power_stretch``: stretch goal, with the jitter row met
     - at most 20 mW
     - 14.22
     - 
     - 
     - extracted layout (``loop``)
     - met (stretch)
   * - ``logic_bench``: self-checking bench of the logic closed around the loop model
     - at most 0
     - 0
     - 
     - 
     - RTL around the model (``logic``)
     - met
   * - ``logic_calibration_failure``: a case where calibration can't succeed raises its status flag
     - at least 1
     - 1
     - 
     - 
     - RTL around the model (``logic``)
     - met
   * - ``logic_reset``: outputs that are unknown after reset
     - at most 0
     - 0
     - 
     - 
     - RTL around the model (``logic``)
     - met
   * - ``flow_setup_slow``: routed logic, slow corner, 5 % derate
     - at least 0 ns
     - 0.18
     - 
     - 
     - routed layout (OpenROAD flow, RC extracted by OpenRCX) (``flow``)
     - met
   * - ``flow_hold_slow``: routed logic, slow corner, 5 % derate
     - at least 0 ns
     - 0.14
     - 
     - 
     - routed layout (OpenROAD flow, RC extracted by OpenRCX) (``flow``)
     - met
   * - ``flow_setup_fast``: routed logic, fast corner, 5 % derate
     - at least 0 ns
     - 2.63
     - 
     - 
     - routed layout (OpenROAD flow, RC extracted by OpenRCX) (``flow``)
     - met
   * - ``flow_hold_fast``: routed logic, fast corner, 5 % derate
     - at least 0 ns
     - 0.05
     - 
     - 
     - routed layout (OpenROAD flow, RC extracted by OpenRCX) (``flow``)
     - met
   * - ``flow_routing``: router violations after detailed routing
     - at most 0
     - 0
     - 
     - 
     - routed layout (OpenROAD flow, RC extracted by OpenRCX) (``flow``)
     - met
   * - ``core_tuning_high``: highest frequency of the highest band, at the high end of the control range, with the coil's pi model outside the cell
     - at least 6.56 GHz
     - 7.024
     - 6.974
     - 7.074
     - extracted layout, finger by finger (``core``)
     - met

.. end generated spec_rows

The five flow rows come from the controller's routed layout, and stand under tt because the specification runs the flow once; each row's name gives its Liberty corner: the ``flow`` bench runs flow/run.sh through OpenROAD-flow-scripts and reads the worst slack at each Liberty corner, on the RC that OpenRCX extracts, with the 5 % derate, and the detailed router's violations. The flow's LVS is not run, because its ``make lvs`` fails as installed. The ``pfdcp`` bench takes the oscillator gain for the spur from the extracted core, and every other figure of it from the PFD, pump and filter schematics. The ``logic`` bench runs the RTL in Icarus through cocotb around the loop model with typed-in parameter sets of each corner, so its lock and trim times differ from the ``model`` bench's, which come from the fit of the run.

.. begin generated design_rows

.. list-table:: Rows of the design (generated from values.csv and table.md of signoff/fintank.toml)
   :header-rows: 1
   :widths: 34 12 9 9 9 15 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - ``design_phase_margin``: linear view at the design rule's pump code, on the blocks measured at the corner
     - at least 55°
     - 64.61
     - 65.84
     - 61.71
     - model (``stability``)
     - met
   * - ``vco_loop_gain``: small-signal loop gain at start-up in every band, middle tap
     - at least 2
     - 2.696
     - 2.251
     - 2.949
     - extracted layout (``vco``)
     - met
   * - ``vco_amplitude``: tank swing, differential peak, every band
     - at least 0.4 V
     - 0.8497
     - 0.791
     - 0.8775
     - extracted layout (``vco``)
     - met
   * - ``vco_reach_below``: every band reaches half a 280 MHz band width below its middle-tap frequency
     - at least 140 MHz
     - 203
     - 181.8
     - 222.6
     - extracted layout (``vco``)
     - met
   * - ``vco_reach_above``: every band reaches half a 280 MHz band width above its middle-tap frequency
     - at least 140 MHz
     - 150.4
     - 136.6
     - 170.7
     - extracted layout (``vco``)
     - missed, open
   * - ``fixed_band_drift``: largest shift at fixed band and vctrl from -40 C to 125 C at any pair of supply ends (1.14 V, 1.26 V), the lock band held where its middle tap is 88 MHz off
     - at most 50 MHz
     - 10.07
     - 17
     - 7.292
     - extracted layout (``vco``)
     - met
   * - ``supply_pushing``: \|df/dvdda\| at fixed band and vctrl at the lock point, vdda moved 60 mV each way on the core, coil and bias cell
     - at most 50 MHz/V
     - 32.12
     - 46.75
     - 19.3
     - extracted layout (``vco``)
     - met
   * - ``varactor_delay``: time constant of the varactor's delayed share, from a 20 mV control step each way at the lock point (design review T2)
     - at most 5 ns
     - 1.929
     - 2.109
     - 1.494
     - extracted layout (``vco``)
     - met
   * - ``fixed_band_drift_margin``: reach left past 6.4 GHz after calibrating at one end of temperature and supply and moving to the other
     - at least 0 MHz
     - 88.86
     - 95.3
     - 226.8
     - extracted layout (``vco``)
     - met
   * - ``divider_half_swing``: the chain divides by 32 with half the tank swing that the oscillator gives at this corner
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``divider``)
     - met
   * - ``divider_top_input``: the chain divides by 32 at 8.9 GHz input
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``divider``)
     - met
   * - ``divider_top_input_cold``: the chain divides by 32 at 8.9 GHz input at slow devices, 1.14 V and -40 C
     - at least 1
     - 
     - 1 at −40 °C
     - 
     - schematic (``divider``)
     - met
   * - ``tspc_phase_cold``: shortest high or low time at a TSPC input at slow devices, 1.14 V and -40 C
     - at least 100 ps
     - 
     - 105.8 at −40 °C
     - 
     - schematic (``divider``)
     - met
   * - ``divider_typical_input``: the chain divides by 32 at 6.4 GHz input
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``divider``)
     - met
   * - ``converter_duty``: CML to CMOS duty cycle within 50 +- 3 %
     - at most 3 %
     - 0.5247
     - 0.5662
     - 0.8675
     - schematic (``divider``)
     - met
   * - ``tspc_phase``: shortest high or low time at a TSPC input
     - at least 100 ps
     - 111.7
     - 109.7
     - 111.6
     - schematic (``divider``)
     - met
   * - ``tspc_short_phase``: the TSPC stages divide with 100 ps phases
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``divider``)
     - met
   * - ``tspc_start``: the TSPC divider starts from seeded random power-up states
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``divider``)
     - met
   * - ``divider_input_cap``: tank load of the CML divide-by-2 input, per side
     - at most 50 fF
     - 40.73
     - 38.88
     - 42.02
     - schematic (``divider``)
     - met
   * - ``pump_reference_times_r``: pump reference times the loop filter's rppd, 0.24 V +- 8 %
     - 0.2208 to 0.2592 V
     - 0.2399
     - 0.24
     - 0.2391
     - schematic (``bias``)
     - met
   * - ``bias_startup``: every output within 5 % after a 20 ns supply ramp or pd falling
     - at most 100 ns
     - 98.46
     - 98.95
     - 77.23
     - schematic (``bias``)
     - met
   * - ``bias_power_down``: supply current with pd high
     - at most 5 µA
     - 0.03416
     - 0.4547
     - 0.006756
     - schematic (``bias``)
     - met
   * - ``driver_swing``: differential peak-to-peak into 150 fF per side at 6.4 and 7.1 GHz
     - at least 400 mV
     - 533.7
     - 448.2
     - 578.5
     - schematic (``driver``)
     - met
   * - ``driver_input_cap``: tank load of the driver input, per side
     - at most 50 fF
     - 41.6
     - 39.16
     - 43.35
     - schematic (``driver``)
     - met
   * - ``pump_mismatch``: up against down current at each end of the lock range, every mismatch sample
     - at most 2 %
     - 0.4993
     - 0.7458
     - 0.5334
     - schematic (``pfdcp``)
     - met
   * - ``pfd_reset_pulse_typical``: PFD reset pulse at typical
     - at most 550 ps
     - 270
     - 
     - 
     - schematic (``pfdcp``)
     - met
   * - ``pfd_reset_pulse_slow``: PFD reset pulse at slow
     - at most 750 ps
     - 
     - 380
     - 
     - schematic (``pfdcp``)
     - met
   * - ``window_clear_in_lock``: window_fail stays low over 32 locked cycles
     - at most 0
     - 0
     - 0
     - 0
     - schematic (``pfdcp``)
     - met
   * - ``window_clear_at_200ps``: window_fail stays low with fb 200 ps behind or ahead
     - at most 0
     - 0
     - 0
     - 0
     - schematic (``pfdcp``)
     - met
   * - ``window_set_at_300ps``: window_fail is set with fb 300 ps behind or ahead
     - at least 1
     - 1
     - 1
     - 1
     - schematic (``pfdcp``)
     - met
   * - ``preset_settling``: vctrl and the R-C1 node within 1 % of the real ladder's high tap from 0.3 V and then of its low tap, the slower of the two
     - at most 150 ns
     - 73.01
     - 98.49
     - 54.41
     - schematic (``pfdcp``)
     - met
   * - ``bandwidth_case``: after trim with the chosen band 88 MHz above and below 6.4 GHz, and in every other band that reaches it
     - 3 to 6 MHz
     - 3.294 to 5.053
     - 3.757 to 4.868
     - 3.73 to 5.508
     - model (``model``)
     - met
   * - ``phase_margin_case``: after trim, the same cases
     - at least 55°
     - 64.03
     - 65.05
     - 61.19
     - model (``model``)
     - met
   * - ``ramp_headroom``: calibrated with the band 88 MHz off at one temperature end and ramped to the other, vctrl stays inside 0.3 V to vdd - 0.3 V
     - at least 0 mV
     - 139.8
     - 104.1
     - 188.5
     - model (``model``)
     - met
   * - ``ramp_offset``: the same cases, ref-to-fb offset stays inside the window that keeps window_fail low
     - at most 200 ps
     - 1.623
     - 2.802
     - 0.1025
     - model (``model``)
     - met
   * - ``startup_within_wait``: start-up from supply ramp and pd release, against half the controller's 400 ns wait
     - at most 200 ns
     - 121
     - 151
     - 95
     - extracted layout (``model``)
     - met

.. end generated design_rows

Three rows of the design are missed. They are the reach of the low bands below and above their middle tap, and the ramp headroom at slow, and their reasons are given under Open items. The tuning range and band overlap of the specification still hold, and so does the drift margin after calibration. ``supply_pushing`` is met on the netlist with merged fingers (Supplies and operating range). ``preset_settling`` takes the high tap from 0.3 V and then the low tap. The middle tap, which the controller presets before the band search and before the trim's first count, settles more slowly than either and misses 150 ns at ss, 1.14 V and −40 °C, within the trim's default preset_settle wait of 200 ns.

Closed loop on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole loop on transistors would take too long to settle within CI, so the ``loop`` bench runs two runs in its place at each corner. Run settling starts 300 ps away from lock with the oscillator and dividers fitted at that corner and every other block on transistors. Runs check_lag and check_lead then put every block on transistors for ten reference cycles from the settled state, with fb 100 ps behind or ahead. ``locked = 1`` needs the offset within 50 ps over the last 20 cycles of run settling, 32 tank cycles in every fb cycle of both check runs, a correction of the right sign, and check runs that stay within 50 ps of the settled offset. In the run named above, run settling came within 50 ps after 20, 23 and 19 reference cycles at tt, slow and fast.

.. image:: plots/lock_tt.png
   :alt: Lock transient at tt, run settling of the loop bench

The plot shows run settling at tt in the clean-clone CI run of commit 3800507, drawn by scripts/plot_lock.py from the bench's lock.csv. The vctrl means are taken over each reference cycle.

Band map
--------

The ``vco`` bench sweeps every band over the control range, 0.3 V to vdd − 0.3 V, with the oscillator loaded by the divider and the driver. The middle tap below is the middle point of that sweep, at half the supply. The controller's own middle tap comes from the bias cell's ladder, which the ``model`` bench's filter run puts within 3 mV of it.

.. begin generated band_map

.. list-table:: Band map in GHz (generated from tuning.csv of the vco bench at each corner)
   :header-rows: 1
   :widths: 8 10 16 10 16 10 16

   * - Band
     - tt middle tap
     - tt range
     - slow middle tap
     - slow range
     - fast middle tap
     - fast range
   * - 0
     - 6.264
     - 6.061 to 6.415
     - 6.139
     - 5.958 to 6.276
     - 6.386
     - 6.163 to 6.556
   * - 1
     - 6.357
     - 6.146 to 6.512
     - 6.239
     - 6.049 to 6.380
     - 6.471
     - 6.241 to 6.647
   * - 2
     - 6.460
     - 6.241 to 6.620
     - 6.349
     - 6.151 to 6.495
     - 6.566
     - 6.327 to 6.747
   * - 3
     - 6.566
     - 6.338 to 6.731
     - 6.463
     - 6.256 to 6.614
     - 6.663
     - 6.415 to 6.850
   * - 4
     - 6.683
     - 6.445 to 6.854
     - 6.590
     - 6.372 to 6.746
     - 6.770
     - 6.513 to 6.962
   * - 5
     - 6.797
     - 6.548 to 6.973
     - 6.713
     - 6.485 to 6.875
     - 6.873
     - 6.605 to 7.071
   * - 6
     - 6.929
     - 6.669 to 7.111
     - 6.856
     - 6.617 to 7.024
     - 6.992
     - 6.713 to 7.197
   * - 7
     - 7.060
     - 6.788 to 7.249
     - 7.000
     - 6.749 to 7.174
     - 7.110
     - 6.819 to 7.321
   * - Control range (V)
     - 0.60
     - 0.30 to 0.90
     - 0.57
     - 0.30 to 0.84
     - 0.63
     - 0.30 to 0.96
   * - 6.4 GHz
     - nearest: band 1
     - within bands 0, 1, 2, 3
     - nearest: band 2
     - within bands 2, 3, 4
     - nearest: band 0
     - within bands 0, 1, 2

.. end generated band_map

The search picks the band whose middle tap lies nearest 6.4 GHz, and the loop then pulls vctrl within that band. The neighbouring bands also reach 6.4 GHz at every corner. The band map comes from the netlist with merged fingers, which runs about 3 % above the drawn core extracted finger by finger (at tt in the run named above band 7 tops out at 7.249 GHz on it and at 7.024 GHz on the drawn core), so a chip tunes about 3 % lower than the table shows and the search settles on a higher band code than it suggests.

.. image:: plots/tuning_tt.png
   :alt: Tuning curves at tt on the extracted core, vco bench

The tuning curves at tt are drawn by scripts/plot_tuning.py from tuning.csv of the ``vco`` bench in the clean-clone CI run of commit 3800507.

Jitter budget
-------------

The jitter figures are estimates, not a transient noise run, because ngspice has no periodic noise analysis and its devices are silent in transient. The ``model`` bench takes each source's phase noise at the lock point from ``.noise`` runs at the cycle's bias points. The oscillator's comes through its impulse sensitivity function, measured from small charge kicks in one transient. The pump's includes its reference current from the bias cell. The dividers and PFD are taken stage by stage along the edge path. Each stage's noise current into its output, from a ``.noise`` run at the instant it crosses, is multiplied by the shift of its crossing for a small current step into the same node, and its white part above 100 MHz is its output noise over its slew. A check run confirms the shift at the third TSPC stage and at the dn flip-flop's output within 20 %. The pump's term is split into its own noise and its reference current's by a second run with a noiseless reference. The closed loop of the model's linear view shapes each source, which is then integrated from 10 kHz to 100 MHz.

.. begin generated jitter

.. list-table:: Jitter from 10 kHz to 100 MHz by source (generated from the model bench's log at each corner)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Source
     - tt
     - slow
     - fast
   * - Reference (fs rms)
     - 122
     - 120
     - 125
   * - Oscillator (fs rms)
     - 58
     - 68
     - 50
   * - Charge pump and its reference current (fs rms)
     - 589
     - 670
     - 386
   * - Loop filter resistor (fs rms)
     - 125
     - 154
     - 78
   * - Varactor biases (fs rms)
     - 822
     - 913
     - 736
   * - Dividers and PFD (fs rms)
     - 447
     - 790
     - 265
   * - All sources together, the jitter row (fs rms)
     - 1121
     - 1396
     - 886
   * - Dividers and PFD, one reference edge, unfiltered (fs rms)
     - 600
     - 1002
     - 365
   * - Oscillator L(1 MHz) (dBc/Hz)
     - −111.7
     - −110.4
     - −113.0
   * - Supply pushing at the lock point (MHz/V)
     - −28
     - −37
     - −28
   * - White vdda noise that keeps the jitter at 1.5 ps (nV/√Hz)
     - 2274
     - 933
     - 2754

.. end generated jitter

The sources add in power, so the total is less than their sum. The divider chain's noise, multiplied by 32 in the loop, dominates up to about 2 MHz and the pump's above it. The jitter row assumes a clean vdda. The supply pushing comes from the tank of the netlist with merged fingers moved 60 mV each way on vdda at the lock point, and the last line of the table is the white vdda density that brings the jitter to the 1.5 ps limit at that pushing with the other sources as they are. The drawn core pushes more and allows less (Supplies and operating range).

.. image:: plots/noise_slow.png
   :alt: Phase noise by source at slow, model bench

The phase noise by source at slow, the worst corner, is drawn by scripts/plot_noise.py from phase_noise.csv of the ``model`` bench in the clean-clone CI run of commit 53945f4, on the quiet bias cell and the precharged detector flip-flops with their clock buffers. There the divider chain leads up to about 300 kHz and the pump above it.

Power
-----

The locked loop, every block on transistors with the extracted core, draws the power on the last line of the table from all supplies. The specification's row is judged at tt alone. The other lines are each block's own bench, which feeds that block from a supply of its own.

.. begin generated power

.. list-table:: Power in mW by block (generated from the benches' logs at each corner)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Block and condition
     - tt
     - slow
     - fast
   * - Oscillator core and coil (vdda), each band at the middle tap
     - 6.49 to 6.54
     - 5.83 to 5.89
     - 7.14 to 7.19
   * - CML divide-by-2 (vddd), 6.4 GHz input
     - 1.65
     - 1.20
     - 2.09
   * - CML to CMOS converter (vddd)
     - 0.73
     - 0.58
     - 0.93
   * - TSPC divide-by-16 (vddd)
     - 0.15
     - 0.13
     - 0.17
   * - PFD (vddd) and charge pump (vdda) in lock at code 5, both ends of the control range
     - 2.13 to 2.15
     - 1.75 to 1.78
     - 2.55 to 2.57
   * - Bias cell (vdda), pd low
     - 1.09
     - 0.89
     - 1.30
   * - CML driver (vddd), 6.4 GHz into 150 fF a side
     - 2.89
     - 2.27
     - 3.43
   * - Locked loop, every supply (run check_lag)
     - 14.22
     - 11.92
     - 16.55

.. end generated power

The ``pfdcp`` bench feeds the pump an ideal reference current instead of the bias cell's, so its line leaves out the bias cell's pump reference (Open items). The loop filter has no bench of its own that measures its supply current, and the controller's power is not estimated: its flow gives cells and area, and no run gives its switching activity. The oscillator line holds the coil's losses. The block lines are taken under their own benches' conditions, so their sum need not match the locked loop.

Loss of lock and restart
------------------------

Once ready is high, the lock detector drops locked and ready when window_fail is seen in 4 of 32 reference cycles, or when a 128-cycle count lies two or more counts from the target. What follows depends on restart_enable (register 0, bit 0, set at reset).

With restart enabled, the controller opens the loop at once. It turns the pump off, presets vctrl to the middle tap and starts the search again from the running check in band 0, with the bias kept on and without the start-up wait. The search steps the output through other bands, band 0 and band 4 among them, for about 4 µs before the loop locks again. This follows from the lock times of the start-up table less the 400 ns start-up wait, which a restart skips. The run has no case that times a restart from lock. The trim then runs again with the loop open, and ready returns at its end. Treat the clock as unusable until ready is high again.

With restart disabled, the sequencer stops in state LOST. The loop stays closed at its band and code, ready stays low, and locked follows the lock detector. You can then write start (register 0, bit 1) to run the whole start-up sequence again. rst_n does the same and also powers the bias cell down.

The ``logic`` bench covers the detection. With the oscillator forced 20 MHz off after ready and vctrl held, locked fell 22 reference cycles after the step.

The drawn oscillator core
-------------------------

.. image:: plots/vco_core_layout.png
   :alt: Oscillator core layout

The picture is drawn from the GDS of the core by layout/plot_vco_core.py. The core is 114.0 × 150.4 µm and is drawn by layout/vco_core.py from the kit's own PCells. The outp half lies on the left and is mirrored for outn about the vertical axis. The cross-coupled pair sits in the middle inside a substrate tie ring, with the source coupling capacitor on the axis between the split tails. The bank, the varactors and the varactor bias lie above the pair. The tank nets run on TopMetal1 and TopMetal2 from the outp and outn pins at the top edge, where the coil lands. vctrl and the band lines cross the core in one bundle with vss lines on both sides of each. The extraction puts about 50 fF of wiring on each tank net and 52 fF on vctrl.

signoff/vco_core.toml judges the drawn cell. It runs the kit's KLayout DRC deck, LVS by Magic and netgen against circuits/vco_core.sp, and the ``core`` bench on Magic's extraction with the coil, divider, driver and bias cell as schematics around it.

.. begin generated core_checks

.. list-table:: Checks of the drawn core (generated from report.json of signoff/vco_core.toml)
   :header-rows: 1
   :widths: 26 10 64

   * - Check
     - Status
     - Result
   * - DRC, the kit's KLayout deck
     - pass
     - vco_core: pass, no violation (density rules run only on cells with density = true; antenna rules are not run)
   * - LVS, Magic and netgen
     - pass
     - vco_core: pass, 58 devices and 11 ports match; vco_core/port_order: pass, as the configuration's ports
   * - Extraction, capacitance only
     - pass
     - vco_core: pass, 833.7 fF and 0 resistors of wiring in build/signoff/vco_core/netlists/vco_core.spice (wire resistance is extracted only where parasitics = "rc")
   * - Planted layout fault
     - pass
     - fault_coupling_capacitor_layout: pass, caught by lvs
   * - Area (µm²)
     - recorded
     - 16967

.. end generated core_checks

The specification's row on the core alone, ``core_tuning_high``, is in the first results table. Its start-up loop gain and swing are below.

.. begin generated core_rows

.. list-table:: Rows of the drawn core (generated from values.csv and table.md of signoff/vco_core.toml)
   :header-rows: 1
   :widths: 34 12 9 9 9 15 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - ``core_loop_gain``: small-signal loop gain at start-up, lowest over the bands, middle tap
     - at least 2
     - 3.285
     - 2.665
     - 3.698
     - extracted layout, finger by finger (``core``)
     - met
   * - ``core_amplitude``: tank swing, differential peak, in the end bands at both ends of the control range
     - at least 0.4 V
     - 1.055
     - 0.9684
     - 1.104
     - extracted layout, finger by finger (``core``)
     - met

.. end generated core_rows

The benches of signoff/fintank.toml simulate a copy of the extraction in which parallel fingers are merged into one device, because the extraction as written runs ten to a hundred times slower. The merged netlist runs about 2.7 % higher in frequency at slow, because the kit's RF model carries more gate capacitance on lone fingers. The shift of every oscillator figure at slow from the schematic to the extracted core is given in `Extraction shift of the oscillator at slow <core-extraction-slow.md>`_.

Open items
----------

The run named above left these items open: the spec row ``vco_reach_above`` and the listed miss ``fault_pump_up_unit``. The release run of the same commit (README Release run) refused exactly these two, and ended SIGNOFF FAIL for the PLL with 57 of 58 spec items and 4 of 5 faults, and SIGNOFF PASS for the drawn core. Each is on the pending list (signoff/pending) with its reason, and CI prints that list after every run.

- With the varactors re-centred on the bandgap-fed biases, every band reaches 140 MHz below its middle tap at tt, slow and fast, and above it everywhere but band 0 at slow, which reaches 136.6 MHz in the run named above (``vco`` bench, extracted core; row ``vco_reach_above`` stays pending). The figures of the earlier release run were 123.2 MHz below and 130.7 MHz above at slow. Of four recorded attempts on scratch copies of the bias cell, a higher vt reached 143.1 MHz at slow but pushed the frequency by 53.1 MHz/V against the 50 allowed, and the same with a cascoded output mirror reached 143.2 MHz at 41.5 MHz/V but started in 100.09 ns at tt against 100. None was kept (`Oscillator band reach short of 140 MHz at the crossings <failures/vco-reach-at-crossings.md>`_).
- The plan's oscillator gain of at most 650 MHz/V and local slope within 8 % of its half's chord are missed. In the run named above the upper bands reach 1014, 1020 and 1040 MHz/V at tt, slow and fast, and the slope error is 20.7 to 28.5 %; at the lock point the gain is 636, 656 and 647 MHz/V. The model and the loop bench fit the measured curves, and the bandwidth and phase margin rows hold.
- The core loads vctrl with 340 to 1135 fF over the control range in the run named above, against the plan's 450 fF. The model and the loop bench fit the measured load. Scratch copies of the extracted core at slow with the MOS varactors scaled down meet 450 fF only at 0.4 times their size, where band 0 reaches 82 MHz above its middle tap and starts at 6.254 GHz (`Capacitance on vctrl over 0.3 pF <failures/vco-vctrl-capacitance-over-budget.md>`_).
- The oscillator core and the bias cell draw 6.5 and 1.09 mW at tt in the run named above, more than the plan's 2.4 and 0.5 mW, while the locked loop stays inside the specification's 30 mW. The core's current is set by its start-up loop gain at slow. A scratch copy of the extracted core at the plan's power reads a gain of 1.31 in band 0 against the plan's 2, and a wider or narrower pair does not recover it (`Oscillator core and bias cell over their power budget <failures/vco-core-power-over-budget.md>`_). The bias cell's preset ladder takes 0.47 mW of its 1.09, and three scratch attempts on the cell reached 0.979 mW at best (`Bias cell power over the plan's 0.5 mW <failures/bias-power-over-budget.md>`_).
- The ramp rows hold on the bandgap-fed biases: the model bench reads a ramp headroom of 139.8 and 104.1 mV at tt and slow (commit d45f836). In the earlier release run vctrl fell 16.5 mV below the control range at slow (`Ramp headroom lost at slow on the extracted core <failures/ramp-headroom-extracted-slow.md>`_).
- The varactor gates are biased from the bias cell's bandgap, so the supply pushing row holds at tt, slow and fast on the netlist with merged fingers. With the quiet bias cell it also holds there at the four crossings, at 4.7 to 37.3 MHz/V (Block benches at the crossings). The drawn core, extracted finger by finger, misses the row at slow (`Supply pushing of the drawn core over 50 MHz/V at slow <failures/supply-pushing-drawn-core.md>`_, pending ``supply_pushing_drawn_core``).
- The ``pfdcp``, ``vco``, ``divider`` and ``driver`` benches take their reference currents and biases from the bias cell.
- Each block bench and the model bench were run at four crossings of the supply and temperature ranges on the extracted core and the quiet bias cell, and every bias, divider, driver, pfdcp and model row is met there. The pfdcp bench was rerun there on the PFD's clock buffers, where the static phase error holds 30 ps with 8 mismatch samples at ss, 1.14 V and −40 °C and at ff, 1.26 V and 125 °C, and the model bench was not. The oscillator misses two rows at the slow-transistor crossings: band 0 starts at 6.263 GHz at ss_bcs, and the lowest band reaches 137.0 and 134.0 MHz above its middle tap at ss_cold and ss_bcs against 140 (`Block benches at the crossings <crossings.rst>`_). Both come from the band plan, which sits about 0.3 GHz above the need. Those runs are not part of CI or of the release run.
- The whole loop on transistors, outside CI and on the schematic core, locked at slow over 100 cycles. The runs at tt and fast were stopped unfinished, and the cause of run settling's zero-charge offset is not shown (`Full-form loop runs <loop-full-runs.md>`_).
- The sign-off takes longer than its budget of 180 CPU-minutes with the flow bench in, which a two-core machine would finish within CI's 120 minutes. The run named above took 364.1 CPU-minutes and 3847 s of wall time on 8 cores. The clean-clone run of commit 3800507 on the current design took 357.5 CPU-minutes and 3579 s on the same machine with nothing else running, the best figure so far, and its pfdcp and loop benches took more than half of it. The README's Sign-off time gives the table by bench and corner and the cuts that were made, and `Sign-off over the two-core budget <failures/ci-time-two-cores.md>`_ records the attempts.
- One planted fault, two fingers left out of the pump's up source, stays inside the 30 ps limit of the static phase error, and is kept as a listed miss. The fault that leaves the whole up base branch short is caught.
