# int1: PMOS cascode in triode at fast_hot

With 4/0.5 lvt output PMOS devices, X1 sat at 1.70 V at fast_hot while the folding node was at 1.73 V, which left the PMOS cascode in triode (Vds 0.03 V). The first-stage gain collapsed, although the loop still read a phase margin. The cause is the low Vsg of a wide lvt device at 3 to 4 uA (0.3 to 0.4 V at ff, 85 C), which puts X above the folding node less its cascode saturation voltage.

The output PMOS is now 1/1 lvt x3 (and its replica 1/1), which raises Vsg to about 0.46 V at fast_hot and gives the cascode 0.17 V. A 1/2 device gave more margin but starved the class-AB stage at slow_cold (1.6 uA quiescent) and dropped the differential phase margin to 46 degrees, so it was not kept. The margin at fast_hot is still small. Runs: scratch int1_loop operating-point dumps at fast_hot and slow_cold.
