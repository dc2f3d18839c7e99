# comparator: no model bin for a three-finger lvt device

## What was seen

The first transient with the comparator stopped at the start with `Fatal: Pclm = -0.323363 is not positive` for the feedforward pair (nfet_01v8_lvt, W = 6, L = 0.5, nf = 3). The AC bench had run, because the operating point does not check the parameters.

## Cause

With nf = 3 the model picks a bin whose parameters are out of range at this size. The same total width with nf = 1, or W = 4 with nf = 2, runs.

## Fix

Both pairs use the same 2/0.5 unit device, two for the main pair and three for the feedforward pair (`mult`), which also makes the 1.5 gm ratio a device count.

## Run

Scratch ngspice transient of the comparator at tt, then single-device transients of nfet_01v8_lvt at several W, L and nf.
