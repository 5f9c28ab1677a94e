# Divider chain misses 8.9 GHz at slow process and -40 C

## What failed

At the crossing of slow process with -40 C and 1.14 V, the divider bench (`signoff sim signoff/fintank.toml divider --corner slow --at temp=-40`, schematic) gave divides_max = 0. The tank's own frequency (7.20 GHz) and 6.4 GHz divided, with duty_error_pct 2.98 and tspc_min_phase_ps 87.9. At 8.9 GHz the converter's output was high for 133 ps and low for 88 ps (60 % duty), and the TSPC's first stage divided it by 4. The same bench passes at slow (125 C), tt, fast, and fast with 125 C and 1.14 V.

## Cause

At 4.45 GHz the self-biased inverter's output swings only 0.33 to 0.80 V in this crossing, so the output inverter's duty follows the balance of its PMOS and NMOS, which shifts with temperature. The first TSPC stage, which takes 90 ps phases at 125 C, needs more when cold at 1.14 V.

## Attempts

Each was a scratch chain deck at this crossing with 0.24 V a side at 8.9 GHz.

| change | duty | shortest phase | result |
|---|---|---|---|
| none | 60.1 % | 88 ps | fb every 64 input cycles |
| 3 um / 6 um self-biased inverter, 6 um coupling square, 0.5 um tail | 56.8 to 58.7 % | 91 to 96 ps | fb every 48 or 64 input cycles |
| output PMOS 6 um instead of 8 um | 42.3 % | 95 ps | no steady division, and 45.7 % at slow |
| second AC-coupled self-biased inverter before the output | 51.4 % | 107 ps | first TSPC stage glitches, also at slow |

## Crossings pass

The `make crossings` pass (divider bench, schematic, `signoff sim scripts/crossings.toml divider --corner ss_cold`) gave the same miss at ss_cold (ss, 1.14 V, -40 C, wcs passives), with divides_max = 0 and tspc_min_phase_ps = 87.8 and every other divider row met. The other three crossings met every divider row.

Three more converter changes were tried at ss_cold, each as the whole divider bench on a scratch copy of the circuits. The first line is the crossings run itself.

| change | divides_max | shortest phase | duty error | converter power |
|---|---|---|---|---|
| none | 0 | 87.8 ps | 2.89 % | 0.44 mW |
| tail rppd w=2u (about 125 ohm) | 0 | 96.3 ps | 2.73 % | 0.49 mW |
| tail w=2u, input pair 6 um | 1 | 101.3 ps | 2.81 % | 0.56 mW |
| tail w=2u, self-biased inverter 4 um / 8 um (ng=2) | 1 | 106.0 ps | 1.22 % | 0.53 mW |

## Fix

The last change (xtail w=2u, xinvert_n w=4u ng=2, xinvert_p w=8u ng=2) met every divider row at tt, slow, fast and all four crossings in the same trial, with a duty error of at most 1.22 % (0.48 % at tt, 1.18 % before). Its cost is converter power, 0.74 mW at tt against 0.63 mW (0.57 against 0.48 mW at slow, 0.97 against 0.82 mW at fast), and twice the self-biased inverter's gate load on the 37 fF coupling capacitor. The change is not in circuits/ yet, and the loop, model and pfdcp benches have not been run with it.

## Status

Fixed. The last change above is now in circuits/cml2cmos.sp, and the crossing is kept as two rows of the divider bench at slow with `at = {temp = -40}` (divider_top_input_cold and tspc_phase_cold). `signoff sim signoff/fintank.toml divider --corner slow --at temp=-40` then gave divides_max = 1, tspc_min_phase_ps = 105.9 and a duty error of 1.22 %, with every divider row met.
