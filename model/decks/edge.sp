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
vclock clock_source 0 pulse(0 {vdd} $tfirst 2n 2n {tclock/2 - 2n} {tclock})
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
vd d_source 0 pwl($d_points)
vdb db_source 0 pwl($db_points)
rd d_source d_in 1k
rdb db_source db_in 1k
xdrive_d d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_4
xdrive_db db_in 0 0 vdd vdd db sky130_fd_sc_hd__buf_4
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

* The integrator has no DC path: start it at mid supply.
.ic v(y1p)={vdd/2} v(y1n)={vdd/2}

.option reltol=3e-4 chgtol=1e-15
.control
set num_threads=1
set noaskquit
save v(a) v(b) v(y1p) v(y1n) v(ph1) v(ph2) v(d) vqn#branch vqp#branch

$analyses
.endc
.end
