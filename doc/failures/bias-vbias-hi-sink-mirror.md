# vbias_hi spread from its sink mirror

## What failed

At the passive crossings, vbias_hi moved by -18 and +18 mV from its target while vbias_lo moved by less than 5 mV (scratch operating points at ss with bcs passives at 125 C and ff with wcs passives at -40 C).

## Cause

The 0.37 V between the outputs is the sink current times Rf. The sink copied its diode xnb at a Vds of 0.6 V against the diode's 0.35 V, and the ratio moved by 2.4 % between those corners.

## Fix

The sink is a low-voltage cascode: xsinkh works at the Vds of xnb under xsinkhc, whose gate nk stands one Vgs above nb. The bench gives -1 and +11 mV at those crossings.
