# int2: mirror ratios set by finger count

## What was seen

The first operating point of int2 at tt put both outputs at 3 mV. The input-pair tails carried 4.5 uA instead of 2.5 uA, so they took the whole folding current and the PMOS cascodes were cut off.

## Cause

The mirrors were ratioed by finger count (IREF diode W = 16, nf = 8 against a W = 2, nf = 1 copy). In the kit's pfet_01v8_lvt model a W = 2, nf = 1 device biased from that diode carries 0.40 uA instead of 0.25 uA, so ratios built from `nf` are not the device ratios. The NMOS side showed a smaller error of the same kind.

## Fix

Every ratioed current source is now drawn as a unit device (PMOS 2/4, NMOS 1/4) repeated with `mult`, so a mirror's ratio is set by the count of identical devices. With this change the tail current is 2.52 uA and the output common mode is 0.895 V at tt.

## Run

Scratch ngspice operating point of the int2 schematic netlist at tt, 1.8 V, 27 C, with a 2 uA sink at IREF and both inputs at 0.9 V.
