int1 low-frequency differential gain with its choppers running

.include cells/int1.spice

.param tclock=2u
.param level=0.2
.param step_clock=18
.param settle_clocks=6
.param window_clocks=4
.param tstep={1u + (step_clock + 0.25)*tclock}
.csparam tclock={tclock}
.csparam level={level}
.csparam step_clock={step_clock}
.csparam settle_clocks={settle_clocks}
.csparam window_clocks={window_clocks}
.csparam supply={vdd}
.csparam tstop={tstep + (settle_clocks + window_clocks)*tclock + 10n}

* supply
vsupply vdd 0 {vdd}

* clock generator with 2 ns edges behind 1 kohm, enable before the first edge
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n {tclock})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
renable enable_source en 1k

* clocks and bias as in the readout
xclkgen vdd 0 clk en ena enab ph1 ph1b ph2 ph2b clkc clkr clkgen
xbias vdd 0 ena iref1 iref2 bias

* bridge source impedance, 53.5 kohm at mid supply on each input
xrpt vdd inp 0 sky130_fd_pr__res_high_po W=1 L=327 mult=1 m=1
xrpb inp 0 0 sky130_fd_pr__res_high_po W=1 L=327 mult=1 m=1
xrnt vdd inn 0 sky130_fd_pr__res_high_po W=1 L=327 mult=1 m=1
xrnb inn 0 0 sky130_fd_pr__res_high_po W=1 L=327 mult=1 m=1

xint1 vdd 0 inp inn outp outn iref1 ph1 ph1b ph2 ph2b ena enab int1

* DC servo of the bench: it holds the output difference at the level, first
* positive, then negative, by a current through 330 kohm into each input, and
* draws nothing from the outputs, so that int1 is loaded as in the converter.
* Its loop settles with a time constant of about 1 us.
vlevel level 0 pwl(0 {level} {tstep} {level} {tstep+5n} {-level})
eservo_p servo_p 0 value={vdd/2 - 10*(v(outp) - v(outn) - v(level))}
eservo_n servo_n 0 value={vdd/2 + 10*(v(outp) - v(outn) - v(level))}
xrfp servo_p inp 0 sky130_fd_pr__res_high_po W=1 L=1000 mult=1 m=1
xrfn servo_n inn 0 sky130_fd_pr__res_high_po W=1 L=1000 mult=1 m=1

* next stages as load: int2, and the comparator's feedforward pair with its clock held low
xint2 vdd 0 outp outn y2p y2n iref2 int2
xcomparator vdd 0 y2n y2p outn outp 0 0 d db bs comparator
cd d 0 200f
cdb db 0 200f
cbs bs 0 5f

* wire loads as in the readout
cwire_y1p outp 0 20f
cwire_y1n outn 0 20f
cwire_ph1 ph1 0 20f
cwire_ph2 ph2 0 20f
cwire_ph1b ph1b 0 20f
cwire_ph2b ph2b 0 20f
cwire_iref1 iref1 0 10f
cwire_iref2 iref2 0 10f

* The symmetric SR latch has a metastable operating point: give it a state.
* Both chopper phases are off with EN low. Without these nodesets gmin
* stepping took an xhigh_po gap resistor of clkgen out of range at tt.
.nodeset v(xcomparator.q)={vdd} v(xcomparator.qb)=0
.nodeset v(ph1b)={vdd} v(ph2b)={vdd} v(xclkgen.ph1b_late)={vdd} v(xclkgen.ph2b_late)={vdd}

* The averages of A - B are a few microvolts against chopper spikes of
* millivolts. With the default reltol they moved by up to 20 uV, and with
* reltol 1e-4 they agree with half that tolerance within 0.15 uV.
.option reltol=1e-4 chgtol=1e-15


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
save v(ena) v(inp) v(inn) v(outp) v(outn) v(ph1) v(ph2)

* operating point with EN low
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end

* Average A - B and the output over each clock, from a quarter period after
* CLK rises, so that every average holds each chopper edge once. Each level
* is averaged over the last clocks before the step and before the end.
tran 5n $&tstop 0 20n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
setplot const
let vin_level = 0*vector(2)
let vout_level = 0*vector(2)
setplot tran1
let clocks = step_clock + settle_clocks + window_clocks
let clock = 2
while clock lt clocks
  let tfrom = 1u + (clock + 0.25)*tclock
  let tto = tfrom + tclock
  let vin_clock = 0
  let vout_clock = 0
  meas tran vin_clock avg vin from=$&tfrom to=$&tto
  meas tran vout_clock avg vout from=$&tfrom to=$&tto
  if vout_clock = 0
    echo "a measure failed in clock $&clock"
    quit 1
  end
  let vin_uv = 1e6*vin_clock
  echo "clock $&clock: A - B $&vin_uv uV, output $&vout_clock V"
  let window = -1
  if (clock ge step_clock - window_clocks) & (clock lt step_clock)
    let window = 0
  end
  if clock ge clocks - window_clocks
    let window = 1
  end
  if window ge 0
    let target = level*(1 - 2*window)
    if abs(vout_clock - target) gt 0.01
      echo "the output did not settle at the level in clock $&clock"
      quit 1
    end
    let const.vin_level[window] = const.vin_level[window] + vin_clock/window_clocks
    let const.vout_level[window] = const.vout_level[window] + vout_clock/window_clocks
  end
  let clock = clock + 1
end

* the choppers must have run
meas tran ph1_high max v(ph1) from=$&tfrom to=$&tto
meas tran ph2_low min v(ph2) from=$&tfrom to=$&tto
if (ph1_high lt 0.9*supply) | (ph2_low gt 0.1*supply)
  echo "the choppers did not run"
  quit 1
end

* gain from the differences between the two levels
setplot const
let vin_difference = vin_level[0] - vin_level[1]
let vout_difference = vout_level[0] - vout_level[1]
let vin_difference_uv = 1e6*vin_difference
echo "level_difference_v = $&vout_difference"
echo "vin_difference_uv = $&vin_difference_uv"

* A negative gain is a regenerative leak: its size is judged like a loss,
* and its sign is printed.
if (vin_difference = 0) | (vout_difference lt 0.9*2*level)
  echo "A - B or the output did not move between the levels: the gain is undecided"
  quit 1
end
let gain_sign = 1
if vin_difference lt 0
  let gain_sign = -1
end
let gain_db = 20*log10(abs(vout_difference/vin_difference))
echo "gain_sign = $&gain_sign"
echo "gain_db = $&gain_db"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
