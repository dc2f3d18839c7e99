SORBIT start-up from discharged nodes and after an enable cycle

.include cells/int1.spice
.include cells/readout.spice
.include cells/sorbit.spice

.param tramp=10u
.param tenable=13.3u
.param tdisable=45.3u
.param trestart=60.7u
.param tend=100u
.csparam tenable={tenable}
.csparam tdisable={tdisable}
.csparam trestart={trestart}
.csparam tend={tend}

* supply ramp from zero
vsupply vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})

* clock generator with 2 ns edges behind 1 kohm
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclock clock_source clk 1k

* enable after the ramp, off, then on again at an arbitrary clock phase
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd} {tdisable} {vdd} {tdisable+2n} 0
+ {trestart} 0 {trestart+2n} {vdd})
renable enable_source en 1k

xdut vdd 0 clk en bs sorbit

* decimator input as load
cdecimator bs 0 5f

.include benches/converter_options.inc

.control
set num_threads=1
save v(en) v(bs)
+ @m.xdut.xreadout.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xreadout.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xreadout.xbias.xmo2.msky130_fd_pr__nfet_01v8[id]

* start from every node at zero
echo "operating point: none, the run starts from every node at 0 V (uic)"
tran 5n $&tend 0 20n uic
let core = abs(@m.xdut.xreadout.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
let iref1 = abs(@m.xdut.xreadout.xbias.xmo1.msky130_fd_pr__nfet_01v8[id])
let iref2 = abs(@m.xdut.xreadout.xbias.xmo2.msky130_fd_pr__nfet_01v8[id])

* bias at zero before the first enable
meas tran core_off find core at=$&tenable
meas tran iref1_off find iref1 at=$&tenable
let off_na = 1e9 * (core_off + iref1_off)
echo "bias current before enable: $&off_na nA"

* settle after each enable: last time that a current lies 1 % off its value at the window's end
let settle_us = 0
let first_end = tdisable - 1n
let second_end = tend - 1n
meas tran core_first find core at=$&first_end
meas tran iref1_first find iref1 at=$&first_end
meas tran iref2_first find iref2 at=$&first_end
meas tran core_second find core at=$&second_end
meas tran iref1_second find iref1 at=$&second_end
meas tran iref2_second find iref2 at=$&second_end
if core_first lt 1e-7
  echo "bias did not start after the first enable"
  quit 1
end
if core_second lt 1e-7
  echo "bias did not start after the second enable"
  quit 1
end
let first = (time gt tenable) * (time lt tdisable)
let second = (time gt trestart) * (time lt tend)
let off_first = (abs(core - core_first) gt 0.01 * core_first) + (abs(iref1 - iref1_first) gt 0.01 * iref1_first) + (abs(iref2 - iref2_first) gt 0.01 * iref2_first)
let off_second = (abs(core - core_second) gt 0.01 * core_second) + (abs(iref1 - iref1_second) gt 0.01 * iref1_second) + (abs(iref2 - iref2_second) gt 0.01 * iref2_second)
let settle_first = 1e6 * (vecmax(first * (off_first gt 0) * time) - tenable)
let settle_second = 1e6 * (vecmax(second * (off_second gt 0) * time) - trestart)
echo "settle after the first enable: $&settle_first us, after the second: $&settle_second us"
let settle_us = settle_first
if settle_second gt settle_first
  let settle_us = settle_second
end
let iref1_ua = 1e6 * iref1_second
echo "iref1_ua = $&iref1_ua"
echo "settle_us = $&settle_us"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
