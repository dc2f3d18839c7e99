int1 with its choppers held in one phase, for the saturation margins

.include "$header"
.include "$netlist"

* supply, enable and the chopper phase, from the deck's own sources
vvdd VDD 0 {vdd}
$enable
vph1 PH1 0 {$ph1*vdd}
vph1b PH1B 0 {(1-$ph1)*vdd}
vph2 PH2 0 {(1-$ph1)*vdd}
vph2b PH2B 0 {$ph1*vdd}

* bias cell, its int1 current through a probe
xbias VDD 0 ENA IREF_BIAS IREF2 bias
viref IREF IREF_BIAS 0
* int2 bias input diode
xmp0 IREF2 IREF2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* bridge source impedance, 53.5 kohm at VDD/2 on each input
xrat A VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrab 0 A sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbt B VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbb 0 B sky130_fd_pr__res_generic_po W=4 L=8880 m=1

* int1 as in cells/int1.spice
xcore VDD 0 A B OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB int1_core
xc1n OUTN A sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP B sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* DC feedback, about 20 kohm beside each C1
xrfn OUTN A 0 sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1
xrfp OUTP B 0 sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1

$nodesets

* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
$analysis
quit 0
.endc
.end
