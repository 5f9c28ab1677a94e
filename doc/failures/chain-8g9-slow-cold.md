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

## Status

Listed, not fixed. At this crossing the chain divides the tank's band 7 frequency and 6.4 GHz, and the TSPC alone divides 100 ps phases (tspc_divides_100ps = 1). A converter with more gain at 4.45 GHz, at a cost in power, is the likely remedy and was not tried. The low end of the oscillator's range was not run at this crossing.
