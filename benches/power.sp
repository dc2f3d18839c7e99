SORBIT supply power while converting

.include cells/int1.spice
.include cells/readout.spice
.include cells/sorbit.spice

.param tclock=2u
.param tenable=3.3u
.param skip=30
.param clocks=20
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam skip={skip}
.csparam clocks={clocks}
.csparam tfrom={tenable + skip * tclock}
.csparam tstop={tenable + (skip + clocks) * tclock}

* supply, clock and enable
.include benches/converter_stimulus.inc

xdut vdd 0 clk en bs sorbit

* The symmetric SR latch of the comparator has a metastable operating point,
* where it stays until the loop's first decisions: give it a state, as a die's
* mismatch does.
.nodeset v(xdut.xreadout.xcomparator.q)={vdd} v(xdut.xreadout.xcomparator.qb)=0

.include benches/bridge_start.inc

.control
set num_threads=1
save i(vsupply) v(vdd) v(bs) v(xdut.a)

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

* run past start-up, then average the supply current over whole clocks
tran 5n $&tstop 0 20n

* Integrate on the simulator's own time points: the avg measure misreads
* waveforms whose time step changes at edges.
let energy = integ(i(vsupply) * v(vdd))
meas tran energy_from find energy at=$&tfrom
meas tran energy_to find energy at=$&tstop
let power_uw = -1e6 * (energy_to - energy_from)/(tstop - tfrom)
echo "power_uw = $&power_uw"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
