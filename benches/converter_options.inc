* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* With chgtol 5e-16 and trtol 0.5 every decision comes within 1.4 ns of CLK and
* the D edges and bits do not move when both are halved (doc/convergence.md).
* trtol 1 still flipped the retiming flip-flop's slave latch for 1.4 ns in
* about one clock of a hundred at fast_hot, and trtol 2 moved every falling D
* edge by 2 ns. Without the slight damping of the trapezoidal rule (xmu 0.45)
* the D edges moved by 0.5 ns. KLU is about 11 % faster.
.option chgtol=5e-16 trtol=0.5 xmu=0.45 klu
