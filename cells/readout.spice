* SORBIT readout

.subckt readout VDD VSS CLK EN A B D DB BS ENB

* clocks and enable
xclkgen VDD VSS CLK EN ena ENB ph1 ph1b ph2 ph2b clkc clkr clkgen
xbias VDD VSS ena iref1 iref2 bias

* loop filter
xint1 VDD VSS A B y1p y1n iref1 ph1 ph1b ph2 ph2b ena ENB int1
xint2 VDD VSS y1p y1n y2p y2n iref2 int2

* quantizer, inputs crossed for negative feedback: D = 1 raises y1 and y2
xcomparator VDD VSS y2n y2p y1n y1p clkc clkr D DB BS comparator

* estimated wire loads between blocks
cwire_y1p y1p VSS 20f
cwire_y1n y1n VSS 20f
cwire_y2p y2p VSS 15f
cwire_y2n y2n VSS 15f
cwire_ph1 ph1 VSS 20f
cwire_ph2 ph2 VSS 20f
cwire_ph1b ph1b VSS 20f
cwire_ph2b ph2b VSS 20f
cwire_iref1 iref1 VSS 10f
cwire_iref2 iref2 VSS 10f
.ends readout
