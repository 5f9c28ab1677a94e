# Varactor slow share missing from the loop model

## What failed

The loop model took a vctrl step in two parts, a share that moves the tank at once and a rest that follows with one time constant. No bench put figures into it, so the model, loop and stability benches all ran with the defaults of 0.81 and 5 ns. Since the bias cell was redesigned, each varactor bias pin sits on a 10 pF cmim behind a 2.4 Mohm rhigh, and a third, slow part of the step was not modelled at all.

## Cause

A vctrl step couples into the varactor gate nodes through the varactors, and the gates then settle to their bias pins through the core's 2 kohm feeds in about 2 ns. The charge that leaves the gates lands on the pins, which move with the step by a few mV per volt. While the pins hold that move, they take back part of the step's frequency change, and their filters give it back over tens of microseconds. Between the filters' corner and the varactor's fast pole, which is where the loop's crossover lies, the oscillator gain is therefore lower than the tuning curve's slope by that share.

## Fix

The oscillator gain in the model is now

K(s) = K [immediate + (1 − immediate − slow) / (1 + s tau) + slow / (1 + s tau_slow)]

so the gain is K at DC, (1 − slow) K between 1/tau_slow and 1/tau, and immediate × K far above.

| change | where |
|---|---|
| The two control step runs also write v(vbias_hi) and v(vbias_lo). Each pin's move per volt of step is their difference, averaged over the run's last nanosecond. | benches/vco.py, varactor_delay() |
| Two runs of 3 ns step one pin each by 10 mV through a source in series with the core's pin. Their cycle frequencies are compared with the lead-in of the control step runs, which is the same deck up to the step, for the tank's gain to each pin. | benches/vco.py, varactor_delay() |
| One AC run sweeps each pin's impedance from 100 Hz to 1 MHz with the core's gates on it, and a single-pole fit gives its R, C and R·C. | benches/vco.py, pin_deck() and fintank/tank.py, pin_time_constant() |
| The slow share is the pins' part (each move times its gain, summed) over the change at DC (the settled change less that part). Its time constant is the pins' own, weighted by each pin's part. | fintank/tank.py, slow_share() and slow_time_constant() |
| The vco bench prints `varactor_slow_share` and `varactor_slow_tau_us` beside `varactor_share` and `varactor_tau_ns`, as figure lines with no row. | benches/vco.py |
| `Varactor` gains `slow_share` and `slow_tau_s`. A parameter file without them reads as having no slow share. | fintank/model/parameters.py |
| The linear view, the step response and the noise model use K(s) above. The edge model has a state for the pins, which follows vctrl with tau_slow once start-up has ended. During start-up it follows with tau, because the bias cell joins each pin to its buffer until its timer runs out. | fintank/model/linear.py, fintank/model/edge.py |
| `measure_blocks()` runs the vco bench's varactor_delay() at its own lock point and puts the three shares and both time constants into the parameters. The model, loop and stability benches all take them. | benches/model.py |

Note that `varactor_share` in the vco bench is the share of the change reached once the fast part has settled. The model's immediate share is a share of the change at DC, that is varactor_share × (1 − slow share).

## Results

Every figure comes from the schematic bias cell with the extracted core (capacitance only, fingers merged) at slow, with the code of commit 4461c57. The vco bench was run as `signoff sim signoff/fintank.toml vco --corner slow`. The model and stability benches were run through a scratch configuration that includes signoff/fintank.toml and runs the same commands with FINTANK_JOBS=2 instead of 3, so their logs are under build/signoff/fintank_two.sim.model_two and build/signoff/fintank_two.sim.stability_two.

| figure | vco bench | model bench |
|---|---|---|
| band and vctrl | 2, 0.6524 V | 3, 0.5021 V |
| share once the fast part has settled | 0.901 | 0.872 |
| tau | 2.20 ns | 1.97 ns |
| vbias_hi move, tank gain to it | 22.75 mV/V, −447.8 MHz/V | 28.14 mV/V, −526.7 MHz/V |
| vbias_lo move, tank gain to it | 4.66 mV/V, −89.7 MHz/V | 7.01 mV/V, −236.4 MHz/V |
| vbias_hi R, C, R·C | 2.879 Mohm, 12.89 pF, 37.1 us | 2.873 Mohm, 13.10 pF, 37.6 us |
| vbias_lo R, C, R·C | 2.865 Mohm, 13.41 pF, 38.4 us | 2.865 Mohm, 13.42 pF, 38.4 us |
| slow share | 1.76 % | 1.94 % |
| slow time constant | 37.2 us | 37.7 us |
| immediate share at DC | 0.885 | 0.855 |

The pins' time constant is about 1.5 times the 24 us of the nominal 2.4 Mohm and 10 pF, because the filter reads 2.87 Mohm at slow and the gates add about 3 pF to each cmim.

The table below gives the model's bandwidth and phase margin after trim on the same blocks of that model bench run. The defaults and the measured shares without the slow share were put into the run's own parameter files, and the controller's power-up was run again on each. The trimmed band and code and the lock time (4.455 us nominal) were the same in all three.

| case | band, code | defaults 0.81 and 5 ns | measured, no slow share | measured |
|---|---|---|---|---|
| nominal | 2, 6 | 4.799 MHz, 62.98° | 4.814 MHz, 64.13° | 4.726 MHz, 64.27° |
| above | 2, 2 | 4.635 MHz, 63.27° | 4.649 MHz, 64.39° | 4.565 MHz, 64.50° |
| below | 2, 6 | 4.259 MHz, 63.84° | 4.270 MHz, 64.88° | 4.192 MHz, 64.96° |
| band3 | 3, 2 | 5.069 MHz, 62.47° | 5.087 MHz, 63.68° | 4.995 MHz, 63.84° |
| band4 | 4, 1 | 3.796 MHz, 64.34° | 3.804 MHz, 65.27° | 3.735 MHz, 65.31° |
| stability, design rule | 3, 0 | 4.131 MHz, 64.00° | 4.141 MHz, 65.01° | 4.065 MHz, 65.08° |

The slow share lowers every bandwidth by about 1.8 % and moves the phase margin by less than 0.2°. The measured tau and immediate share gain 0.9 to 1.2° of phase margin over the defaults. Before the bias cell was redesigned, the clean-clone CI run of commit 43656a5 gave 5.07 MHz and 64.8° at slow, nominal, with the defaults.

The model bench measures the varactor at its own lock point (band 3), while the controller trims in band 2. The vco bench, which locks in band 2, reads a slow share of 1.76 % there against 1.94 % in band 3.

| bench at slow | added runs | added CPU | whole bench |
|---|---|---|---|
| vco | pin_hi, pin_lo, pin_impedance | 14.8 s | 12.83 CPU-minutes |
| model | step_up, step_down, pin_hi, pin_lo, pin_impedance | 89.4 s | 35.30 CPU-minutes |
| stability | the same five | 110.9 s | 5.58 CPU-minutes |

Another bench ran on the machine beside these runs, so the CPU times may read long. The loop bench takes the same five runs through `measure_blocks()`, and was not run.
