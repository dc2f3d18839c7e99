# int2: integrator gain 25 % low from body effect

## What was seen

The first transient ramp at tt gave d(OUTP - OUTN)/dt = 0.75 (INP - INN)/2 us, although the degeneration resistor (369 kohm) and the pair's 1/gm predicted 0.98.

## Cause

The input pair is nfet_01v8_lvt with its body at VSS, and its sources move with the input. The degenerated transconductance is then 1/(n R), with n = 1 + gmb/gm, which is about 1.25 here. Part of the loss was also the signal current lost to the PMOS folding sources when they were biased close to triode.

## Fix

The pair was widened to 20/0.5 and the degeneration resistor shortened from 370 um to 310 um (res_high_po, 0.35 um wide). The gain is now 0.99 at tt. Note that n moves with process and temperature, so it adds a few percent to the spread of the resistor and capacitor corners.

## Run

Scratch ngspice transient of the int2 schematic netlist at tt with a 0.1 V differential input step, and a DC sweep of the output currents with the outputs held at their common mode.
