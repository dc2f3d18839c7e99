SORBIT int1 input noise with the bridge impedance

.include "$header"
.include "$netlist"
.csparam supply={vdd}

* supply, bias cell enabled
vsupply VDD 0 {vdd}
xbias VDD 0 VDD IREF IREF2 bias
xmp0 IREF2 IREF2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
cwire_iref IREF 0 10f

* chopper phases held behind 1 kohm
vph1 ph1_source 0 {vdd}
vph1b ph1b_source 0 0
vph2 ph2_source 0 0
vph2b ph2b_source 0 {vdd}
rph1 ph1_source PH1 1k
rph1b ph1b_source PH1B 1k
rph2 ph2_source PH2 1k
rph2b ph2b_source PH2B 1k

* bridge source impedance, 53.5 kohm at mid supply on each input
xrat SA VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrab 0 SA sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbt B VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbb 0 B sky130_fd_pr__res_generic_po W=4 L=8880 m=1
cbridge_a SA 0 230f
cbridge_b B 0 230f

* input of the .noise analysis, in series with the A side
vsignal SA A dc 0 ac 1

* int1 with C1
xcore VDD 0 A B OUTP OUTN IREF PH1 PH1B PH2 PH2B VDD 0 int1_core
xc1n OUTN A sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP B sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* DC feedback of about 20 Mohm, 130 Hz with C1, so C1 integrates at 1 kHz
xrfn OUTN A 0 sky130_fd_pr__res_high_po W=1 L=61000 mult=1 m=1
xrfp OUTP B 0 sky130_fd_pr__res_high_po W=1 L=61000 mult=1 m=1

* next stages as load
xint2 VDD 0 OUTP OUTN Y2P Y2N IREF2 int2
xcomparator VDD 0 Y2N Y2P OUTN OUTP 0 0 D DB BS comparator
cd D 0 200f
cdb DB 0 200f
cwp OUTP 0 20f
cwn OUTN 0 20f
.nodeset v(xcomparator.q)={vdd} v(xcomparator.qb)=0

* With its DC feedback int1 has a second operating point, outputs near VSS and
* inputs pulled low through the feedback, which the operating point at
* slow_cold, -40 C found: start it with every input and output at mid supply.
.nodeset v(A)={vdd/2} v(B)={vdd/2} v(SA)={vdd/2} v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(xcore.cms)={vdd/2} v(xcore.cmg)={vdd/2}


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
set filetype=ascii

$analyses
.endc
.end
