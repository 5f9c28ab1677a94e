# Taps joined to vss only through the substrate

## What failed

LVS of the oscillator core (`signoff run signoff/vco_core.toml --only lvs`) failed although the netlists matched: the degeneration resistors and the mirror's diode reached the rest of vss only through the substrate.

## Cause

The tap row under the degeneration resistors and the two taps beside the diode were tied to the devices they serve but not to the labelled vss by metal. The check refuses a net that is whole only through the well or substrate.

## Fix

Each tail's tap column rises on Metal2 to the lowest vss line of the control bundle, and the diode's taps join the pair's tap ring on Metal1. Every tap in the core now reaches the vss pin through metal.
