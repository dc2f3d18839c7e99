* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* With chgtol 5e-16 and trtol 0.5 every decision comes within 1.8 ns of CLK.
* Halving both moves the D edges by at most 3.4 ps and keeps the first 30 bits
* and the sinc2 average at tt, -40 C and at fast_hot (doc/convergence.md).
* trtol 1 still flipped the retiming flip-flop's slave latch for 1.4 ns in
* about one clock of a hundred at fast_hot, and trtol 2 moved every falling D
* edge by 2 ns. Without the slight damping of the trapezoidal rule (xmu 0.45)
* the D edges moved by 0.5 ns. KLU is about 11 % faster.
.option chgtol=5e-16 trtol=0.5 xmu=0.45 klu
