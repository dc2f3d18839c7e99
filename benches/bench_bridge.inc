* Bench bridge that sets the bitstream average to mu

* ngspice drops the temperature coefficient of the xhigh_po body, so every
* xhigh_po length here is scaled by the card's factor at the run temperature,
* and the trims that set mu are sized for the bridge ratio that follows. The
* readout then carries the DAC and bridge currents of the card at the hot and
* cold corners. A parameter cannot read the temperature inside a subcircuit,
* so a behavioural source reads it, and a generic_po probe reads Rp, at an
* operating point with the supply off. The lengths are then set with
* alterparam and the circuit is loaded again. The deck that includes this
* file must name its supply vsupply.
.param mu=0.85
.param card=1
.param ldown=4700
.param lup=4700
.csparam target={mu}
.csparam xhigh_rs={sw_sky130_fd_pr__res_xhigh_po_rs}
bthermometer thermometer 0 v=temper
rthermometer thermometer 0 1meg
vprobe probe 0 1
xprobe probe 0 sky130_fd_pr__res_generic_po w=1 l=2857.5

.control
set num_threads=1
alter vsupply dc=0
op
let celsius = v(thermometer)
let card = 1 + (-1.47e-3 - 5e-7*xhigh_rs)*(celsius - 25) + 2.7e-6*(celsius - 25)^2
echo "card_factor = $&card"

* Rn of 144.96 kohm at tt scales with the xhigh_po sheet, and Rdac is 1.4 Rn
let rp = -1/i(vprobe)
let rn = 144.96e3*xhigh_rs/2000*card
let bridge_mu = 0.5 + 0.7*(1 - rn/rp)
echo "bridge_mu = $&bridge_mu"

* Each trim adds Rdac / (2 |mu - bridge_mu|) of conductance to one side, with
* a w = 1 xhigh_po body of about 2119 ohm/um. The unused pair is 10 Mohm.
let rtrim = 100e3/abs(target - bridge_mu)
let ltrim = ((rtrim - 160)/2119 + 0.06)*card
let lfar = 4700*card
if target gt bridge_mu
  alterparam ldown = $&ltrim
  alterparam lup = $&lfar
else
  alterparam ldown = $&lfar
  alterparam lup = $&ltrim
end
alterparam card = $&card
reset
.endc

* the bridge cell's devices, xhigh_po lengths at the card's value
.subckt bench_bridge VDD VSS ENB D DB A B
XMH VDDB ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRPA A VDDB sky130_fd_pr__res_generic_po W=1 L=2857.5 m=1
XRNA VSS A VSS sky130_fd_pr__res_xhigh_po W=1.41 l={98.0*card} mult=1 m=1
XRNB B VDDB VSS sky130_fd_pr__res_xhigh_po W=1.41 l={98.0*card} mult=1 m=1
XRPB VSS B sky130_fd_pr__res_generic_po W=1 L=2857.5 m=1
XRDA1 DMA A VSS sky130_fd_pr__res_xhigh_po W=1.41 l={68.59*card} mult=1 m=1
XRDA2 SWA DMA VSS sky130_fd_pr__res_xhigh_po W=1.41 l={68.59*card} mult=1 m=1
XCDA DMA VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
XRDB1 DMB B VSS sky130_fd_pr__res_xhigh_po W=1.41 l={68.59*card} mult=1 m=1
XRDB2 SWB DMB VSS sky130_fd_pr__res_xhigh_po W=1.41 l={68.59*card} mult=1 m=1
XCDB DMB VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
* The DAC midpoints hang between two xhigh_po bodies. At ss and -40 C the
* supply-off operating point above diverged there (an overflow in the body's
* expression) before gmin stepping found it, so they start at ground.
.nodeset v(DMA)=0 v(DMB)=0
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
xtrim_a_down A VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown}
xtrim_b_up VDD B VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown}
xtrim_a_up VDD A VSS sky130_fd_pr__res_xhigh_po w=1 l={lup}
xtrim_b_down B VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={lup}
.ends bench_bridge
