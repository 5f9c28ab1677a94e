# CML to CMOS converter without gain at 4.45 GHz in the slow corner

## What failed

The first converters fed the divider's outputs, AC-coupled, into inverters held at their threshold by a feedback resistor, once directly and once after a resistor-loaded differential stage. In scratch chain decks at the slow corner both converted 3.2 GHz, but at 8.9 GHz input (4.45 GHz at the converter) the clock to the TSPC never crossed half the supply and fb stopped. The inverter's input swing (0.37 V peak to peak) came out no larger. A scratch AC run of a 1.5 um / 3 um inverter at its threshold in the slow corner, loaded by a copy of itself, gave a gain of 10.9 at 100 MHz, 1.21 at 3.2 GHz and 1.09 at 4.45 GHz with 44 uA through it.

## Cause

At its threshold in the slow corner both devices of an inverter sit near weak inversion, so its gain-bandwidth is only about 4 GHz. A chain of inverters works at 4.45 GHz only when each one is driven close to rail to rail with sharp edges, which neither the divider (0.4 V a side) nor a resistor-loaded stage within the power budget could give.

## Fix

The converter now starts with a differential pair and a PMOS mirror load, whose output swings to within 0.15 V of both rails at 4.45 GHz. It is AC-coupled to one inverter held at its threshold, which removes the amplifier's DC offset from the duty cycle, and an output inverter drives the TSPC. The divider bench divides 8.9 GHz at slow, tt and fast.
