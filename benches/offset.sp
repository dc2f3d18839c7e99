* int1 residual offset, chopped, from the bridge impedance

.param duty=0.5
.param period=2u
.param settle=5
.param window=1
.csparam vdd={vdd}
.csparam t_avg={settle*period}
.csparam t_end={(settle+window)*period}

* supply
vvdd VDD 0 {vdd}
vvss VSS 0 0

* CLK with 2 ns edges behind 1 kohm, duty cycle at mid-edge
vclock clock_source 0 pulse(0 {vdd} {period/4} 2n 2n {duty*period-2n} {period})
rclock clock_source CLK 1k
venable enable_source 0 pwl(0 0 100n 0 102n {vdd})
renable enable_source EN 1k

* clocks and bias as in the readout
xclkgen VDD VSS CLK EN ENA ENAB PH1 PH1B PH2 PH2B CLKC CLKR clkgen
xbias VDD VSS ENA IREF IREF2 bias
cwire_ph1 PH1 VSS 20f
cwire_ph2 PH2 VSS 20f
cwire_ph1b PH1B VSS 20f
cwire_ph2b PH2B VSS 20f
cwire_iref IREF VSS 10f
* comparator clock as a StrongARM tail and precharge load
cclkc CLKC VSS 15f
cclkr CLKR VSS 5f
* Guide the operating point to the disabled clocks: without it, gmin stepping
* drives the gap resistors' kit model out of range.
.nodeset v(ENA)=0 v(ENAB)={vdd} v(CLKC)=0 v(CLKR)=0 v(PH1)=0 v(PH2)=0 v(PH1B)={vdd} v(PH2B)={vdd}
+ v(xclkgen.ph1b_late)={vdd} v(xclkgen.ph2b_late)={vdd} v(xclkgen.rdly)=0 v(xclkgen.en1)=0

* int2 bias input diode
xmp0 IREF2 IREF2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* bridge source impedance, 53.5 kohm at VDD/2 on each input (Rp, Rn and Rdac
* in parallel at tt)
* One resistor type on both inputs gives the bench no Thevenin difference of
* its own, and wide resistors keep its mismatch small, because A - B follows
* the output through int1's finite gain.
xrat A VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrab VSS A sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbt B VDD sky130_fd_pr__res_generic_po W=4 L=8880 m=1
xrbb VSS B sky130_fd_pr__res_generic_po W=4 L=8880 m=1
* bridge node capacitance and wiring
cbridge_a A VSS 200f
cbridge_b B VSS 200f
cwire_a A VSS 30f
cwire_b B VSS 30f

* int1 as in cells/int1.spice, opened at the core inputs for the current probes
vprobe_a A GA 0
vprobe_b B GB 0
xcore VDD VSS GA GB OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB int1_core
xc1n OUTN A sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP B sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* DC feedback, about 20 kohm beside each C1 for a 1.2 us time constant
xrfn OUTN A VSS sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1
xrfp OUTP B VSS sky130_fd_pr__res_high_po W=1 L=61 mult=1 m=1

* next stages' inputs and estimated wire load
xlp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xln OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
cwp OUTP VSS 20f
cwn OUTN VSS 20f

.option reltol=1e-5 klu

* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
save VDD A B OUTP OUTN ENA IREF vprobe_a#branch vprobe_b#branch

* check the operating point
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end
print v(ENA) v(IREF)

* enable, settle, then average over whole clocks
tran 1n $&t_end 0 30n
meas tran ena_start find v(ENA) at=$&t_avg
meas tran a_start find v(A) at=$&t_avg
meas tran b_start find v(B) at=$&t_avg
meas tran outp_start find v(OUTP) at=$&t_avg
meas tran outn_start find v(OUTN) at=$&t_avg
let vg = (a_start + b_start)/2
let vocm = (outp_start + outn_start)/2
print vg vocm
let biased = (abs(vg - vdd/2) lt 0.06) & (abs(vocm - vdd/2) lt 0.3) & (ena_start gt 0.9*vdd)
if biased
  echo enabled, inputs and outputs near VDD/2 when the average starts
else
  echo int1 is not biased when the average starts
  quit 1
end

* Integrate on the simulator's own time points, because the avg measure is
* several microvolts off where the time step changes at the chopper edges.
let vid_int = integ(v(A) - v(B))
let ia_int = integ(i(vprobe_a))
let ib_int = integ(i(vprobe_b))
meas tran vid_from find vid_int at=$&t_avg
meas tran vid_to find vid_int at=$&t_end
meas tran ia_from find ia_int at=$&t_avg
meas tran ia_to find ia_int at=$&t_end
meas tran ib_from find ib_int at=$&t_avg
meas tran ib_to find ib_int at=$&t_end
let vid_avg = (vid_to - vid_from)/(t_end - t_avg)
let ia_avg = (ia_to - ia_from)/(t_end - t_avg)
let ib_avg = (ib_to - ib_from)/(t_end - t_avg)
if length(vid_to) = 1 & length(ia_to) = 1 & length(ib_to) = 1
  let vid_uv = 1e6*vid_avg
  let pin_a_pa = 1e12*ia_avg
  let pin_b_pa = 1e12*ib_avg
  echo "vid_uv = $&vid_uv"
  echo "pin_a_pa = $&pin_a_pa"
  echo "pin_b_pa = $&pin_b_pa"
else
  echo the offset measures did not run
  quit 1
end

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
