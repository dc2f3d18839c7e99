SORBIT converter bitstream against its resistor ratio

.include cells/int1.spice
.include cells/readout.spice
.include cells/sorbit.spice

.param tclock=2u
.param tenable=3.3u
.param clocks=460
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam clocks={clocks}

* supply
vsupply vdd 0 {vdd}

* clock generator with 2 ns edges behind 1 kohm
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n {tclock})
rclock clock_source clk 1k

* enable at an arbitrary clock phase
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source en 1k

xdut vdd 0 clk en bs sorbit

* decimator input as load
cdecimator bs 0 5f

* replica bridges with virtual grounds held at mid supply
xreplica_high vdd 0 0 vdd 0 ah bh bridge
xreplica_low vdd 0 0 0 vdd al bl bridge
vah ah 0 {vdd/2}
vbh bh 0 {vdd/2}
val al 0 {vdd/2}
vbl bl 0 {vdd/2}

* Damp the trapezoidal rule slightly (xmu 0.45): undamped, its point-to-point
* ringing after a long step across the internal CLKR edge flips the retiming
* flip-flop's master latch. Gear integration keeps the kit flip-flops from
* capturing for tens of clocks. The charge tolerance of 0.1 pC (against 18 pC
* of DAC charge a clock) halves the time steps at the edges.
.option chgtol=1e-13 xmu=0.45

* The symmetric SR latch of the comparator has a metastable operating point,
* where it stays until the loop's first decisions: give it a state, as a die's
* mismatch does.
.nodeset v(xdut.xreadout.xcomparator.q)={vdd} v(xdut.xreadout.xcomparator.qb)=0

.control
set num_threads=1
save v(clk) v(bs) i(vah) i(vbh) i(val) i(vbl) v(xdut.a) v(xdut.b) v(xdut.d) v(xdut.db) v(xdut.xreadout.xcomparator.q)

* check the operating point
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end
let vbridge = v(xdut.a)
if abs(vbridge) gt 2.5
  echo "false operating point: A at $&vbridge V"
  quit 1
end

* run the converter
let tstop = tenable + clocks * tclock
tran 10n $&tstop 0 50n
wrdata bitstream.dat v(clk) v(bs) v(xdut.a) v(xdut.b) v(xdut.d) v(xdut.db) v(xdut.xreadout.xcomparator.q)
wrdata replica.dat i(vah) i(vbh) i(val) i(vbl)
.endc
.end
