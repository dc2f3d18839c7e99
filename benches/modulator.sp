SORBIT converter bitstream against its resistor ratio

.include cells/int1.spice
.include cells/readout.spice
.include cells/sorbit.spice

.param tclock=2u
.param tenable=3.3u
.param clocks=425
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam clocks={clocks}
.csparam tpower={tenable + 25 * tclock}
.csparam supply={vdd}

* supply, clock and enable
.include benches/converter_stimulus.inc

xdut vdd 0 clk en bs sorbit

* The comparator's symmetric SR latch and its flip-flop's output latch have
* metastable operating points, where they stay until a CLK edge before EN
* kicks them: give them a state, as a die's mismatch does. ngspice drops a
* nodeset once gmin stepping starts, so the transient's operating point holds
* these as initial conditions.
.ic v(xdut.xreadout.xcomparator.q)={vdd} v(xdut.xreadout.xcomparator.qb)=0 v(xdut.xreadout.xcomparator.dq)={vdd} v(xdut.xreadout.xcomparator.dqb)=0

.include benches/bridge_start.inc

.control
set num_threads=1
save v(clk) v(bs) v(xdut.a) v(xdut.b) v(xdut.d) v(xdut.db) v(xdut.xreadout.xcomparator.q) i(vsupply) v(xdut.xbridge.dma) v(xdut.xbridge.dmb)

* check the operating point
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end

* run the converter from the transient's own operating point, which the initial
* conditions hold off the bridge's false one
let tstop = tenable + clocks * tclock
tran 10n $&tstop 0 50n
let vbridge = max(max(abs(v(xdut.a)[0]), abs(v(xdut.xbridge.dma)[0])), abs(v(xdut.xbridge.dmb)[0]))
if vbridge gt 2.5
  echo "false operating point: a bridge node at $&vbridge V"
  quit 1
end
rusage all
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py

* supply power at the corner's own supply and temperature, after 25 warm-up clocks
let energy = integ(-i(vsupply) * supply)
meas tran energy_from find energy at=$&tpower
let last = length(time) - 1
let supply_power_uw = 1e6 * (energy[last] - energy_from)/(time[last] - tpower)
echo "supply_power_uw = $&supply_power_uw"
wrdata bitstream.dat v(clk) v(bs) v(xdut.a) v(xdut.b) v(xdut.d) v(xdut.db) v(xdut.xreadout.xcomparator.q)
.endc
.end
