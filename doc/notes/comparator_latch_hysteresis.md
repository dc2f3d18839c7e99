# comparator: decisions held over by the set-reset latch

## What was seen

At slow_cold, inputs of -1 mV after a +300 mV decision, and feedforward-weighted inputs of -2 to -3 mV after a positive decision, were decided as positive. Every wrong decision repeated the previous one.

## Cause

The StrongARM outputs drove the NAND set-reset latch directly. The input capacitance of a NAND input depends on the state of its other input, which is the latch's held output, so the two StrongARM outputs saw unequal loads that favoured the previous decision.

## Fix

Each StrongARM output now drives a buf_1, and the buffers drive the NAND latch, so the load on both outputs is the same whatever the held state. The retiming uses one dfxtp_1 for each latch output, so D and DB come through identical paths and both latch outputs carry the same load.

## Run

Scratch ngspice transient of the comparator schematic netlist at slow_cold (ss, 1.62 V, -40 C) with main inputs of 1, 10 and 300 mV of each sign and four feedforward cases.
