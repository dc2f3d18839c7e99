* Converter transient options

* A long implicit step holds the StrongARM and the flip-flop latches near their
* balance points, or flips a latch within one step before its clock has moved.
* The kit's dfxbp_1 needed trtol 0.5: at trtol 1 its slave latch flipped for
* 1.4 ns in about one clock of a hundred at fast_hot, and trtol 2 moved every
* falling D edge by 2 ns. The comparator's own flip-flop holds its output latch
* with weak 1 um PMOS devices, which the long steps at the CLKR edge no longer
* flip (doc/notes/comparator_retiming_flip_flop.md), so trtol 1 resolves every
* decision. Halving chgtol and trtol moves the D edges by at most 6 ps and
* keeps the first 30 bits and the sinc2 average at tt, -40 C and at fast_hot
* (doc/convergence.md). Without the slight damping of the trapezoidal rule
* (xmu 0.45) the D edges moved by 0.5 ns. KLU is about 11 % faster.
.option chgtol=5e-16 trtol=1 xmu=0.45 klu

* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
