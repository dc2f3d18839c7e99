SORBIT int1 large-signal transfer with the choppers held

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

* virtual grounds driven from mid supply through the bridge impedance, A ramped
* from zero each way, slowly enough to be static
vmid mid 0 {vdd/2}
vsweep sa mid pwl(0 0 $ramp $span)
xrsa sa A sky130_fd_pr__res_generic_po W=4 L=4440 m=1
xrsb mid B sky130_fd_pr__res_generic_po W=4 L=4440 m=1

* C1 at DC: the output difference held at zero, the differential current
* through the probe, the common mode left to the CMFB
vtie OUTP OUTN 0
xcore VDD 0 A B OUTP OUTN IREF PH1 PH1B PH2 PH2B VDD 0 int1_core

* next stages as load
xint2 VDD 0 OUTP OUTN Y2P Y2N IREF2 int2
xcomparator VDD 0 Y2N Y2P OUTN OUTP 0 0 D DB BS comparator
cd D 0 200f
cdb DB 0 200f
.nodeset v(xcomparator.q)={vdd} v(xcomparator.qb)=0


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit

$analyses
.endc
.end
