* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* With chgtol 1e-15 and trtol 1 every decision comes within 1.4 ns of CLK and
* the D edges and bits do not move when both are halved (doc/convergence.md).
* trtol 2 moved the falling D edges by 2 ns, and without the slight damping of
* the trapezoidal rule (xmu 0.45) they moved by 0.5 ns. KLU is about 11 % faster.
.option chgtol=1e-15 trtol=1 xmu=0.45 klu
