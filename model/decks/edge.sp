SORBIT int1 charge error of the DAC edges

.param tclock=2u
.csparam tclock={tclock}
.csparam supply={vdd}

.include "$header"
.include "$netlist"
.include "$root/benches/bench_bridge.inc"
.param mu=$mu

* supply
vsupply vdd 0 {vdd}

* CLK with 2 ns edges behind 1 kohm, enabled from the start
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 2n 2n {tclock/2 - 2n} {tclock})
rclock clock_source clk 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* clocks and bias as in the readout
xclkgen vdd 0 clk en ena enab ph1 ph1b ph2 ph2b clkc clkr clkgen
xbias vdd 0 ena iref1 iref2 bias
cwire_ph1 ph1 0 20f
cwire_ph2 ph2 0 20f
cwire_ph1b ph1b 0 20f
cwire_ph2b ph2b 0 20f
cwire_iref1 iref1 0 10f
cwire_iref2 iref2 0 10f
xmp0 iref2 iref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* D and DB from the comparator's output buffers, about 20 ns after CLK rises
vd d_source 0 pwl($d_points) td={d_delay}
vdb db_source 0 pwl($db_points) td={d_delay}
rd d_source d_in 1k
rdb db_source db_in 1k
xdrive_d d_in d vdd 0 dac_driver
xdrive_db db_in db vdd 0 dac_driver

* the comparator's two inverters from its flip-flop to D or DB
.subckt dac_driver in out vdd vss
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64
.ends
cwire_d d 0 15f
cwire_db db 0 15f

* bench bridge at mu
xbridge vdd 0 enab d db a b bench_bridge
cwire_a a 0 30f
cwire_b b 0 30f

* int1 with a current probe in series with each C1
xcore vdd 0 a b y1p y1n iref1 ph1 ph1b ph2 ph2b ena enab int1_core
vqn y1n qn 0
vqp y1p qp 0
xc1n qn a sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p qp b sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* next stages' inputs and wire load, the comparator clock as its tail and precharge load
xlp y1p 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xln y1n 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
cwire_y1p y1p 0 20f
cwire_y1n y1n 0 20f
cclkc clkc 0 15f
cclkr clkr 0 5f

* Start settled. A quiet run with CLK held low, D held and int1's output
* difference fed back at DC lets the bias and int1 settle in few time steps,
* and its last int1 nodes start the measurement with both lifted. The
* feedback is differential only, because resistors beside C1 also tied the
* common modes. clkgen's synchroniser starts set in both runs, so PH2 is on
* while CLK is low.
.param clock_delay=1 d_delay=1 gstart=30u
.param va={vdd/2} vb={vdd/2} ocm={vdd/2} x1={vdd - 0.6} x2={vdd - 0.6} y1=0.5 y2=0.5
gstart_a 0 a y1n y1p {gstart/2}
gstart_b 0 b y1p y1n {gstart/2}
.ic v(xclkgen.m1)={vdd} v(xclkgen.m1b)=0 v(xclkgen.q1)={vdd} v(xclkgen.q1b)=0 v(xclkgen.m2)={vdd} v(xclkgen.m2b)=0
.ic v(ena)={vdd} v(enab)=0
.ic v(a)={va} v(b)={vb} v(y1p)={ocm} v(y1n)={ocm}
.ic v(xcore.x1)={x1} v(xcore.x2)={x2} v(xcore.y1)={y1} v(xcore.y2)={y2}

.option reltol=3e-4 chgtol=1e-14

* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit

* quiet start
save v(a) v(b) v(y1p) v(y1n) v(ena) v(xcore.x1) v(xcore.x2) v(xcore.y1) v(xcore.y2)
tran 10n $quiet_stop 0 $quiet_step
let last = length(v(a)) - 1
let ena_quiet = v(ena)[last]
let vg_quiet = v(a)[last] - v(b)[last]
echo "ena_quiet = $$&ena_quiet"
echo "vg_quiet = $$&vg_quiet"
let start = (v(a)[last] + v(b)[last])/2
alterparam va = $$&start
alterparam vb = $$&start
let start = (v(y1p)[last] + v(y1n)[last])/2
alterparam ocm = $$&start
let start = v(xcore.x1)[last]
alterparam x1 = $$&start
let start = v(xcore.x2)[last]
alterparam x2 = $$&start
let start = v(xcore.y1)[last]
alterparam y1 = $$&start
let start = v(xcore.y2)[last]
alterparam y2 = $$&start
alterparam gstart = 0
alterparam clock_delay = $tfirst
alterparam d_delay = 0
destroy all
reset

save v(a) v(b) v(y1p) v(y1n) v(ph1) v(ph2) v(d) v(ena) vqn#branch vqp#branch

$analyses
.endc
.end
