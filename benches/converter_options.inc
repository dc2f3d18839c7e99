* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* The kit's dfxbp_1 needed trtol 0.5: at trtol 1 its slave latch flipped for
* 1.4 ns in about one clock of a hundred at fast_hot, and trtol 2 moved every
* falling D edge by 2 ns. The comparator's own flip-flop holds its output latch
* with 1 um PMOS devices, which the long steps at the CLKR edge no longer flip
* (doc/notes/comparator_retiming_flip_flop.md). With it, the ends run at
* fast_hot and mu 0.85 at trtol 1 gave every bit of trtol 0.5 and every D edge
* after the first within 3.4 ps, with 16 % fewer Newton iterations.
* doc/convergence.md holds the proof made at trtol 0.5, where halving chgtol
* and trtol moved the D edges by at most 3.4 ps and kept the first 30 bits and
* the sinc2 average at tt, -40 C and at fast_hot. Without the slight damping of
* the trapezoidal rule (xmu 0.45) the D edges moved by 0.5 ns. KLU is about
* 11 % faster.
.option chgtol=5e-16 trtol=1 xmu=0.45 klu
