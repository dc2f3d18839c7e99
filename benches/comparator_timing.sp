comparator decision to DAC edge timing over the input level

.param tclock=2u
.param half={vdd/2}
.csparam tclock={tclock}
.csparam half={vdd/2}

* supply
vsupply vdd 0 {vdd}

* clock generator with 2 ns edges behind 1 kohm, enable before the first edge
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 998n {tclock})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
renable enable_source en 1k

xclkgen vdd 0 clk en ena enab ph1 ph1b ph2 ph2b clkc clkr clkgen

* chopper gate load of int1 and wire, estimated
cph1 ph1 0 100f
cph1b ph1b 0 100f
cph2 ph2 0 100f
cph2b ph2b 0 100f

* Main input, one level a clock, set 300 ns after CLK rises. Clocks 0 to 4
* start the enable and the clock gates at -300 mV. From clock 5 each test
* level of 1, 10 and 300 mV (odd clocks) follows a clock at 300 mV of the
* other sign, so that D toggles on every test clock.
vmain_p main_source_p 0 pwl(0 {half-0.15}
+ 9.3u {half-0.15} 9.305u {half+0.0005}
+ 11.3u {half+0.0005} 11.305u {half+0.15}
+ 13.3u {half+0.15} 13.305u {half-0.0005}
+ 15.3u {half-0.0005} 15.305u {half-0.15}
+ 17.3u {half-0.15} 17.305u {half+0.005}
+ 19.3u {half+0.005} 19.305u {half+0.15}
+ 21.3u {half+0.15} 21.305u {half-0.005}
+ 23.3u {half-0.005} 23.305u {half-0.15}
+ 25.3u {half-0.15} 25.305u {half+0.15}
+ 29.3u {half+0.15} 29.305u {half-0.15})
vmain_n main_source_n 0 pwl(0 {half+0.15}
+ 9.3u {half+0.15} 9.305u {half-0.0005}
+ 11.3u {half-0.0005} 11.305u {half-0.15}
+ 13.3u {half-0.15} 13.305u {half+0.0005}
+ 15.3u {half+0.0005} 15.305u {half+0.15}
+ 17.3u {half+0.15} 17.305u {half-0.005}
+ 19.3u {half-0.005} 19.305u {half-0.15}
+ 21.3u {half-0.15} 21.305u {half+0.005}
+ 23.3u {half+0.005} 23.305u {half+0.15}
+ 25.3u {half+0.15} 25.305u {half-0.15}
+ 29.3u {half-0.15} 29.305u {half+0.15})

* int2 output as source: about 5 kohm into its 10 pF C2
xrmain_p main_source_p inp 0 sky130_fd_pr__res_high_po W=1 L=15 mult=1 m=1
xrmain_n main_source_n inn 0 sky130_fd_pr__res_high_po W=1 L=15 mult=1 m=1
xc2p inp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5 MF=6 m=6
xc2n inn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5 MF=6 m=6

* feedforward input at zero, int1 output through 5 kohm
vff ff_source 0 {half}
xrff_p ff_source ffp 0 sky130_fd_pr__res_high_po W=1 L=15 mult=1 m=1
xrff_n ff_source ffn 0 sky130_fd_pr__res_high_po W=1 L=15 mult=1 m=1

xcomparator vdd 0 inp inn ffp ffn clkc clkr d db bs comparator

* DAC switches of the bridge as load, virtual grounds held at mid supply
xbridge vdd 0 enab d db a b bridge
va a 0 {half}
vb b 0 {half}

* wire and decimator loads as in the converter
cwire_d d 0 15f
cwire_db db 0 15f
cdecimator bs 0 5f

* The symmetric SR latch has a metastable operating point: give it a state.
* The DAC midpoints sit between two xhigh_po bodies, whose behavioural model
* overflows at the operating point of ff, 85 C, 1.62 V without a start near them.
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd} v(xbridge.dma)={half} v(xbridge.dmb)={half}

* Tight charge tolerance and trtol 1 resolve the StrongARM and the flip-flop's
* master latch, which a long step otherwise holds near balance. With the
* default reltol, halving the tolerances moved a D crossing by up to 14 ps.
.option chgtol=1e-15 trtol=1 reltol=1e-4


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
save v(clk) v(d) v(xbridge.swa) v(xbridge.swb)

* check the operating point
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end
let vswitch = v(xbridge.swa)
if abs(vswitch) gt 2.5
  echo "false operating point: SWA at $&vswitch V"
  quit 1
end

* Delays after CLK of D and of the switch node that D drives, test by test,
* first at the deck's tolerances, then at half of them. Rising D is on even
* tests.
setplot const
let delay_d = vector(12)
let delay_switch = vector(12)
let pass = 0
while pass lt 2
  if pass = 1
    option chgtol=5e-16 reltol=5e-5
  end
  tran 2n 32.5u 0 10n

  let test = 0
  while test lt 6
    let clock = 5 + 2*test
    let tfrom = 1u + clock*tclock - 100n
    let tbefore = tfrom - 50n
    let tafter = tfrom + 1u
    let rising = 2*floor(test/2) eq test

    * D must hold the other level before the test clock and toggle on it
    let d_before = -1
    let d_after = -1
    meas tran d_before find v(d) at=$&tbefore
    meas tran d_after find v(d) at=$&tafter
    if rising
      let toggled = (d_before lt 0.1*half) & (d_after gt 1.9*half)
    else
      let toggled = (d_before gt 1.9*half) & (d_after lt 0.1*half)
    end
    if toggled = 0
      echo "D did not toggle on test clock $&clock: $&d_before V before, $&d_after V after"
      quit 1
    end

    * Crossings of half supply after CLK rises, as delays: a measure keeps
    * seven digits, too few for an absolute time
    let t_d = 0
    let t_switch = 0
    meas tran t_d trig v(clk) val=$&half rise=1 td=$&tfrom targ v(d) val=$&half cross=1 td=$&tfrom
    meas tran t_switch trig v(clk) val=$&half rise=1 td=$&tfrom targ v(xbridge.swb) val=$&half cross=1 td=$&tfrom
    if (t_d le 0) | (t_switch le 0) | (t_d gt 200n) | (t_switch gt 200n)
      echo "a crossing measure failed on test clock $&clock"
      quit 1
    end
    let index = 6*pass + test
    let const.delay_d[index] = t_d
    let const.delay_switch[index] = t_switch
    let d_ns = 1e9*t_d
    let switch_ns = 1e9*t_switch
    echo "pass $&pass, clock $&clock: D crosses $&d_ns ns after CLK, the switch node $&switch_ns ns"
    let test = test + 1
  end
  let pass = pass + 1
end

* spread over the inputs for each edge direction, first pass
setplot const
let d_rise = vector(3)
let d_fall = vector(3)
let switch_rise = vector(3)
let switch_fall = vector(3)
let shift = vector(6)
let test = 0
while test lt 3
  let d_rise[test] = delay_d[2*test]
  let d_fall[test] = delay_d[2*test + 1]
  let switch_fall[test] = delay_switch[2*test]
  let switch_rise[test] = delay_switch[2*test + 1]
  let test = test + 1
end
let test = 0
while test lt 6
  let shift[test] = abs(delay_d[test + 6] - delay_d[test])
  let test = test + 1
end
let d_rise_spread_ps = 1e12*(vecmax(d_rise) - vecmin(d_rise))
let d_fall_spread_ps = 1e12*(vecmax(d_fall) - vecmin(d_fall))
let switch_rise_spread_ps = 1e12*(vecmax(switch_rise) - vecmin(switch_rise))
let switch_fall_spread_ps = 1e12*(vecmax(switch_fall) - vecmin(switch_fall))
let rise_after_fall_ps = 1e12*(mean(d_rise) - mean(d_fall))
let tolerance_shift_ps = 1e12*vecmax(shift)
let d_spread_ps = d_rise_spread_ps
if d_fall_spread_ps gt d_rise_spread_ps
  let d_spread_ps = d_fall_spread_ps
end
echo "d_rise_spread_ps = $&d_rise_spread_ps"
echo "d_fall_spread_ps = $&d_fall_spread_ps"
echo "switch_rise_spread_ps = $&switch_rise_spread_ps"
echo "switch_fall_spread_ps = $&switch_fall_spread_ps"
echo "rise_after_fall_ps = $&rise_after_fall_ps"
echo "tolerance_shift_ps = $&tolerance_shift_ps"
if tolerance_shift_ps gt 5
  echo "halving the tolerances moved a crossing by more than 5 ps: the spread is undecided"
  quit 1
end
echo "d_spread_ps = $&d_spread_ps"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
