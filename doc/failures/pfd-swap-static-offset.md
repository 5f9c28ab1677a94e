# Loop settles outside the lock window after the PFD swap

## What failed

The `loop` bench in its full form at tt, with the PFD on transistors and only the pump and filter behavioural, gave locked = 0. The phase error fell from 302 ps and settled at about +72 ps (fb behind ref), still creeping up by 0.3 ps a cycle at the end of 60 cycles, against the 50 ps window. vctrl was still (0.37 mV over the last 20 cycles). Every earlier swap (bias, coil and core, driver, the three dividers) had locked with the last 20 offsets within 38 ps.

## Cause

The behavioural pump switched its source on the PFD's up output and its sink on dn. The PFD's outputs are not simultaneous. In a short run of the same deck, with fb 302 ps behind ref:

| edge | time after its input edge |
|---|---|
| ref to upb falling | 353 ps |
| ref to up rising | 394 ps |
| fb to dn rising | 373 ps |
| up falling to dn falling | 54 ps |
| up falling to upb rising | 30 ps |

With equal currents keyed on up and dn, the pulse widths balance with fb 75 ps behind ref, which the loop found. The transistor pump keys its source switch on upb and its sink switch on dn. On those edges the widths balance with fb about 4 ps behind.

The PFD's up trails upb by 30 to 41 ps, although upb is meant to switch with up. up drives only the pump's dump switch, so this moves charge between the idle branch and vctrl rather than the lock point. It is reported to the PFD's designer as found.

## Fix

The behavioural pump now keys its source on upb and its sink on dn, as the transistor pump does. The PFD swap was run again with this stand-in (see the swap record in the loop bench's report).
