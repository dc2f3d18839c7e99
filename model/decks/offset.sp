SORBIT int1 residual offset of one mismatch sample at each temperature

.param period=2u
.param settle=5
.param window=1
.csparam t_avg={settle*period}
.csparam t_end={(settle+window)*period}
.csparam supply={vdd}

.include "$header"
.include "$netlist"

* supply
vvdd VDD 0 {vdd}

* CLK with 2 ns edges behind 1 kohm, enable before the first edge
vclock clock_source 0 pulse(0 {vdd} {period/4} 2n 2n {0.5*period-2n} {period})
rclock clock_source CLK 1k
venable enable_source 0 pwl(0 0 100n 0 102n {vdd})
renable enable_source EN 1k

* clocks and bias as in the readout
xclkgen VDD 0 CLK EN ENA ENAB PH1 PH1B PH2 PH2B CLKC CLKR clkgen
xbias VDD 0 ENA IREF IREF2 bias
cwire_ph1 PH1 0 20f
cwire_ph2 PH2 0 20f
cwire_ph1b PH1B 0 20f
cwire_ph2b PH2B 0 20f
cwire_iref IREF 0 10f
cclkc CLKC 0 15f
cclkr CLKR 0 5f
.nodeset v(ENA)=0 v(ENAB)={vdd} v(CLKC)=0 v(CLKR)=0 v(PH1)=0 v(PH2)=0 v(PH1B)={vdd} v(PH2B)={vdd}
+ v(xclkgen.ph1b_late)={vdd} v(xclkgen.ph2b_late)={vdd} v(xclkgen.rdly)=0 v(xclkgen.en1)=0

* int2 bias input diode
xmp0 IREF2 IREF2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* bridge source impedance, 53.5 kohm at mid supply on each input
* One wide resistor type on both inputs keeps the bench's own mismatch small.
xrat A VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrab 0 A sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbt B VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbb 0 B sky130_fd_pr__res_generic_po W=4 L=8880 m=1
cbridge_a A 0 230f
cbridge_b B 0 230f

* int1, opened at the core inputs for the pin current probes
vprobe_a A GA 0
vprobe_b B GB 0
xcore VDD 0 GA GB OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB int1_core
xc1n OUTN A sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP B sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* DC feedback, about 20 kohm beside each C1 for a 1.2 us time constant
xrfn OUTN A 0 sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1
xrfp OUTP B 0 sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1

* next stages' inputs and wire load
xlp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xln OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
cwp OUTP 0 20f
cwn OUTN 0 20f

.option reltol=1e-5 klu

* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
save VDD A B OUTP OUTN ENA vprobe_a#branch vprobe_b#branch

$analyses
.endc
.end
