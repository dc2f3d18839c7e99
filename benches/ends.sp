SORBIT readout at the ends of the bitstream range

.include cells/int1.spice
.include cells/readout.spice

.param tclock=2u
.param tenable=3.3u
.param clocks=425
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam clocks={clocks}

.include benches/bench_bridge.inc

* supply, clock and enable
.include benches/converter_stimulus.inc

xbridge vdd 0 enb d db a b bench_bridge
xreadout vdd 0 clk en a b d db bs enb readout

* estimated wire loads between bridge and readout
cwire_a a 0 30f
cwire_b b 0 30f
cwire_d d 0 15f
cwire_db db 0 15f

* The comparator's symmetric SR latch and its flip-flop's output latch have
* metastable operating points, where they stay until a CLK edge before EN
* kicks them: give them a state, as a die's mismatch does. ngspice drops a
* nodeset once gmin stepping starts, so the transient's operating point holds
* these as initial conditions.
.ic v(xreadout.xcomparator.q)={vdd} v(xreadout.xcomparator.qb)=0 v(xreadout.xcomparator.dq)={vdd} v(xreadout.xcomparator.dqb)=0

.control
set num_threads=1
save v(clk) v(bs) v(a) v(b) v(d) v(db) v(xreadout.xcomparator.q)

* check the operating point, the second one after the bench bridge's
op
strcmp opcheck $curplot op2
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
rusage all
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
wrdata bitstream.dat v(clk) v(bs) v(a) v(b) v(d) v(db) v(xreadout.xcomparator.q)
.endc
.end
