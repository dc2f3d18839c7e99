* Converter transient options

* Damp the trapezoidal rule slightly (xmu 0.45): undamped, its point-to-point
* ringing after a long step across the internal CLKR edge flips the retiming
* flip-flop's master latch. Gear integration keeps the kit flip-flops from
* capturing for tens of clocks. The charge tolerance of 0.1 pC (against 18 pC
* of DAC charge a clock) halves the time steps at the edges.
.option chgtol=1e-13 xmu=0.45
