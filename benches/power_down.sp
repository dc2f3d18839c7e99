SORBIT supply current with EN low

.include cells/int1.spice
.include cells/readout.spice
.include cells/sorbit.spice

.param tclock=2u
.param tenable=3.3u
.param clocks_on=10
.param trestart=31u
.param tend=37.1u
.csparam tdisable={1u + clocks_on*tclock + 0.5u}
.csparam stopped_from={1u + clocks_on*tclock + 0.5u + 3*tclock}
.csparam stopped_to={1u + clocks_on*tclock + 0.5u + 4*tclock}
.csparam on_from={1u + clocks_on*tclock + 0.5u - 2*tclock}
.csparam running_from={trestart + tclock}
.csparam running_to={trestart + 3*tclock}
.csparam trestart={trestart}
.csparam tend={tend}
.csparam vdd={vdd}

* supply
vsupply vdd 0 {vdd}

* CLK with 2 ns edges behind 1 kohm: clocks_on pulses, stopped low, then running again
* EN falls 1.5 us after CLK stops low, while the gate on the inverted clock
* still holds its enable.
vclock clock_source clock_restart pulse(0 {vdd} 1u 2n 2n 998n {tclock} {clocks_on})
vrestart clock_restart 0 pulse(0 {vdd} {trestart} 2n 2n 998n {tclock})
rclock clock_source clk 1k

* enable at an arbitrary clock phase, off after clocks_on clocks
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd} {1u + clocks_on*tclock + 0.5u} {vdd}
+ {1u + clocks_on*tclock + 0.5u + 2n} 0)
renable enable_source en 1k

xdut vdd 0 clk en bs sorbit

.include benches/bridge_start.inc

* decimator input as load
cdecimator bs 0 5f

* Give the comparator's SR latch a state, as a die's mismatch does.
.nodeset v(xdut.xreadout.xcomparator.q)={vdd} v(xdut.xreadout.xcomparator.qb)=0

.include benches/converter_options.inc

.control
set num_threads=1
save i(vsupply) v(clk) v(en) v(xdut.a) v(xdut.xreadout.ena)
+ v(xdut.xreadout.ph1) v(xdut.xreadout.ph1b) v(xdut.xreadout.ph2) v(xdut.xreadout.ph2b)
+ v(xdut.xreadout.clkc) v(xdut.xreadout.clkr)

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

* enable, run, disable with CLK stopped low, then restart CLK
tran 5n $&tend 0 20n

* Average on the simulator's own time points: the avg measure misreads
* waveforms whose time step changes at edges.
let charge = integ(i(vsupply))

* check that the converter ran while enabled
meas tran charge_on_from find charge at=$&on_from
meas tran charge_on_to find charge at=$&tdisable
let on_current = (charge_on_to - charge_on_from)/(tdisable - on_from)
let on_ua = -1e6*on_current
echo "enabled supply current: $&on_ua uA"
if on_ua lt 20
  echo "the converter did not start"
  quit 1
end

* average the supply current three clocks after EN falls, CLK stopped, then running
meas tran charge_stopped_from find charge at=$&stopped_from
meas tran charge_stopped_to find charge at=$&stopped_to
meas tran charge_running_from find charge at=$&running_from
meas tran charge_running_to find charge at=$&running_to
let stopped_current = (charge_stopped_to - charge_stopped_from)/(stopped_to - stopped_from)
let running_current = (charge_running_to - charge_running_from)/(running_to - running_from)
let stopped_ua = -1e6*stopped_current
let running_ua = -1e6*running_current
echo "off current with CLK stopped low: $&stopped_ua uA, with CLK running: $&running_ua uA"
let off_current_ua = stopped_ua
if running_ua gt stopped_ua
  let off_current_ua = running_ua
end

* check that every analog clock is off, CLK stopped and running
meas tran ph1_max max v(xdut.xreadout.ph1) from=$&stopped_from to=$&tend
meas tran ph2_max max v(xdut.xreadout.ph2) from=$&stopped_from to=$&tend
meas tran clkc_max max v(xdut.xreadout.clkc) from=$&stopped_from to=$&tend
meas tran clkr_max max v(xdut.xreadout.clkr) from=$&stopped_from to=$&tend
meas tran ph1b_min min v(xdut.xreadout.ph1b) from=$&stopped_from to=$&tend
meas tran ph2b_min min v(xdut.xreadout.ph2b) from=$&stopped_from to=$&tend
meas tran ena_max max v(xdut.xreadout.ena) from=$&stopped_from to=$&tend
let high_max = ph1_max
if ph2_max gt high_max
  let high_max = ph2_max
end
if clkc_max gt high_max
  let high_max = clkc_max
end
if clkr_max gt high_max
  let high_max = clkr_max
end
let low_min = ph1b_min
if ph2b_min lt low_min
  let low_min = ph2b_min
end
if (high_max gt 0.1*vdd) | (low_min lt 0.9*vdd) | (ena_max gt 0.1*vdd)
  echo "an analog clock is not in its off state with EN low"
  quit 1
end
echo "analog clocks off with EN low: PH1, PH2, CLKC and CLKR low, PH1B and PH2B high"
echo "off_current_ua = $&off_current_ua"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
