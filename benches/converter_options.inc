* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* The retiming flip-flop is six NAND gates that each take CLKR directly, so no
* latch inside it can move before CLKR does, and trtol 1 resolves every
* decision (the kit's dfxbp_1, with its own clock buffer, needed trtol 0.5).
* Halving chgtol and trtol keeps the first 30 bits, the D edges and the sinc2
* average at tt, -40 C and at fast_hot (doc/convergence.md). trtol 2 moved
* every falling D edge of the kit flip-flop by 2 ns. Without the slight damping
* of the trapezoidal rule (xmu 0.45) the D edges moved by 0.5 ns. KLU is about
* 11 % faster.
.option chgtol=5e-16 trtol=1 xmu=0.45 klu
