* Bench bridge that sets the bitstream average to mu

* ngspice drops the temperature coefficient of the xhigh_po body, so every
* xhigh_po length here is scaled by the card's factor at the run temperature.
* The readout then carries the DAC and bridge currents of the card at the hot
* and cold corners.
.param card={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper - 25) + 2.7e-6*(temper - 25)**2}

* Trim resistors move the bridge ratio to mu: each adds Rdac / (2 |mu - 1/2|)
* of conductance to one side, with a w = 1 xhigh_po body of about 2119 ohm/um.
* The pair on the unused side stays at about 10 Mohm.
.param mu=0.85
.param target={mu}
.param rtrim={100k / abs(target - 0.5)}
.param ltrim={(rtrim - 160) / 2119 + 0.06}
.param lfar=4700
.param ldown={target > 0.5 ? ltrim : lfar}
.param lup={target > 0.5 ? lfar : ltrim}

* the bridge cell's devices, xhigh_po lengths at the card's value
.subckt bench_bridge VDD VSS ENB D DB A B
XMH VDDB ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRPA A VDDB sky130_fd_pr__res_generic_po W=1 L=2857.5 m=1
XRNA VSS A VSS sky130_fd_pr__res_xhigh_po W=1.41 l={98.0*card} mult=1 m=1
XRNB B VDDB VSS sky130_fd_pr__res_xhigh_po W=1.41 l={98.0*card} mult=1 m=1
XRPB VSS B sky130_fd_pr__res_generic_po W=1 L=2857.5 m=1
XRDA SWA A VSS sky130_fd_pr__res_xhigh_po W=1.41 l={137.2*card} mult=1 m=1
XRDB SWB B VSS sky130_fd_pr__res_xhigh_po W=1.41 l={137.2*card} mult=1 m=1
XMPA SWA DB VDDB VDD sky130_fd_pr__pfet_01v8 L=0.18 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA SWA DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB SWB D VDDB VDD sky130_fd_pr__pfet_01v8 L=0.18 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB SWB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
CA A VSS 200f m=1
CB B VSS 200f m=1
xtrim_a_down A VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown*card}
xtrim_b_up VDD B VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown*card}
xtrim_a_up VDD A VSS sky130_fd_pr__res_xhigh_po w=1 l={lup*card}
xtrim_b_down B VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={lup*card}
.ends bench_bridge
