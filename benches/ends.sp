SORBIT readout at the ends of the bitstream range

.include cells/int1.spice
.include cells/readout.spice

.param mu=0.85
.param tclock=2u
.param tenable=3.3u
.param clocks=460
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam clocks={clocks}

* trim resistors that move the bridge ratio to mu: each adds Rdac / (2 |mu - 1/2|)
* of conductance to one side, with a w = 1 xhigh_po body of about 2119 ohm/um.
* The pair on the unused side stays at about 10 Mohm, which the replicas include.
.param target={mu}
.param rtrim={100k / abs(target - 0.5)}
.param ltrim={(rtrim - 160) / 2119 + 0.06}
.param lfar=4700
.param ldown={target > 0.5 ? ltrim : lfar}
.param lup={target > 0.5 ? lfar : ltrim}

.subckt bench_bridge VDD VSS ENB D DB A B
xbridge VDD VSS ENB D DB A B bridge
xtrim_a_down A VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown}
xtrim_b_up VDD B VSS sky130_fd_pr__res_xhigh_po w=1 l={ldown}
xtrim_a_up VDD A VSS sky130_fd_pr__res_xhigh_po w=1 l={lup}
xtrim_b_down B VSS VSS sky130_fd_pr__res_xhigh_po w=1 l={lup}
.ends bench_bridge

* supply, clock and enable
.include benches/converter_stimulus.inc

xbridge vdd 0 enb d db a b bench_bridge
xreadout vdd 0 clk en a b d db bs enb readout

* estimated wire loads between bridge and readout
cwire_a a 0 30f
cwire_b b 0 30f
cwire_d d 0 15f
cwire_db db 0 15f

* replica bridges with virtual grounds held at mid supply
xreplica_high vdd 0 0 vdd 0 ah bh bench_bridge
xreplica_low vdd 0 0 0 vdd al bl bench_bridge
vah ah 0 {vdd/2}
vbh bh 0 {vdd/2}
val al 0 {vdd/2}
vbl bl 0 {vdd/2}

* The symmetric SR latch of the comparator has a metastable operating point,
* where it stays until the loop's first decisions: give it a state, as a die's
* mismatch does.
.nodeset v(xreadout.xcomparator.q)={vdd} v(xreadout.xcomparator.qb)=0

.control
set num_threads=1
save v(clk) v(bs) i(vah) i(vbh) i(val) i(vbl) v(a) v(b) v(d) v(db) v(xreadout.xcomparator.q)

* check the operating point
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end
let vbridge = v(a)
if abs(vbridge) gt 2.5
  echo "false operating point: A at $&vbridge V"
  quit 1
end

* run the readout
let tstop = tenable + clocks * tclock
tran 10n $&tstop 0 50n
wrdata bitstream.dat v(clk) v(bs) v(a) v(b) v(d) v(db) v(xreadout.xcomparator.q)
wrdata replica.dat i(vah) i(vbh) i(val) i(vbl)
.endc
.end
