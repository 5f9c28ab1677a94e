# PCells placed with the wrong transformation

## What failed

In a small trial cell that was drawn to learn the flow, LVS found the cap_cmim plates and a ptap1 on nets of their own, and the extracted positions were nowhere near where the script had put them.

## Cause

`db.DTrans(x, y)` with whole numbers is read by the klayout module as a rotation code and a mirror flag, not as a displacement. The capacitor at (10, 0) was turned by 180 degrees about the origin and the tap at (-3, 0) by 90 degrees.

## Fix

layout/vco_core.py always builds the displacement as a vector, `db.DTrans(db.DVector(x, y))`, or with the mirror as `db.DTrans(db.DTrans.M90, db.DVector(-x, y))`.
