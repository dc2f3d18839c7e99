# int2: output common mode pulled low by the current sources

## What was seen

With the common-mode feedback acting on the NMOS sinks only, the output common mode at tt fell from 0.87 V to 0.57 V as the PMOS cascode bias was raised to give the folding sources more headroom.

## Cause

The sense pairs must stay linear over the full output swing (0.55 V on each side), so their transconductance is low. The loop's transconductance is the controlled current divided by the linear range, which was 2 uA / 0.55 V, or 3.6 uS. The PMOS sources lose a few percent of their current as their drain voltage falls, and each 0.1 uA of error moved the common mode by about 30 mV.

## Fix

The control is split between both current sources. The reference side of the NMOS sense half drives the PMOS folding sources (4.5 uA each) through a diode, and the reference side of the PMOS sense half drives the NMOS sinks (2 uA each). The current sources use L = 4 instead of L = 2. The output common mode is now 0.895 V at tt (target 0.9 V), 0.803 V at slow_cold (0.81 V) and 0.994 V at fast_hot (0.99 V).

## Run

Scratch ngspice operating point of the int2 schematic netlist at tt with a sweep of the PMOS cascode bias device, and `signoff sim signoff/sorbit.toml int2_loop` at tt, slow_cold and fast_hot for the final values.
