SORBIT clock generator alone

* EN sequence: 1 and 2 with CLK running, 3 with CLK stopped high, 4 stopped low
.param sequence=2
.param tclock=2u
.param ten_on={sequence == 1 ? 5.37u : 0.37u}
.param ten_off={sequence == 1 ? 13.3u : sequence == 2 ? 12.4u : sequence == 3 ? 10.4u : 11.4u}
.param ten_again={sequence == 1 ? 16.71u : sequence == 2 ? 15.03u : 1}
.param tstop={sequence < 3 ? 24u : 14u}
.param pulses={sequence == 3 ? 5 : sequence == 4 ? 6 : 0}
.param thold={sequence == 3 ? 10u : 1}
.param tmeasure={sequence == 1 ? 10u : 8u}
.csparam sequence={sequence}
.csparam ten_on={ten_on}
.csparam ten_off={ten_off}
.csparam ten_again={ten_again}
.csparam tstop={tstop}
.csparam tmeasure={tmeasure}
.csparam vdd={vdd}

* supply
vsupply vdd 0 {vdd}

* CLK with 2 ns edges behind 1 kohm, held high by a step after its last pulse in sequence 3
vclock clock_source clock_hold pulse(0 {vdd} 0 2n 2n 998n {tclock} {pulses})
vhold clock_hold 0 pwl(0 0 {thold} 0 {thold+2n} {vdd})
rclock clock_source clk 1k

* EN with 2 ns edges behind 1 kohm
venable enable_source 0 pwl(0 0 {ten_on} 0 {ten_on+2n} {vdd} {ten_off} {vdd} {ten_off+2n} 0
+ {ten_again} 0 {ten_again+2n} {vdd})
renable enable_source en 1k

xdut vdd 0 clk en ena enab ph1 ph1b ph2 ph2b clkc clkr clkgen

* chopper gates, comparator clocks, bias and bridge header
cph1 ph1 0 0.2p
cph1b ph1b 0 0.2p
cph2 ph2 0 0.2p
cph2b ph2b 0 0.2p
cclkc clkc 0 50f
cclkr clkr 0 5f
cena ena 0 10f
cenab enab 0 0.3p

* The options of the converter resolve every latch decision (converter_options.md).
.include benches/converter_options.inc

.control
set num_threads=1
save i(vsupply) v(clk) v(en) v(ena) v(enab) v(ph1) v(ph1b) v(ph2) v(ph2b) v(clkc) v(clkr)

* operating point with EN low
op
strcmp opcheck $curplot op1
if $opcheck = 0
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end
let ena_op = v(ena)
let enab_op = v(enab)
if (ena_op gt 0.1*vdd) | (enab_op lt 0.9*vdd)
  echo "ENA is not cleared at the operating point"
  quit 1
end

tran 0.1n $&tstop 0 1n
let half = vdd/2
let failures = 0

* EN released on the second CLK rising edge, cleared at once. Each time
* starts negative, because a failed measure keeps the value it had.
let t_en_on = -1
let t_clk_second = -1
let t_ena_on = -1
let t_en_off = -1
let t_ena_off = -1
meas tran t_en_on when v(en)=$&half rise=1 td=$&ten_on
meas tran t_clk_second when v(clk)=$&half rise=2 td=$&ten_on
meas tran t_ena_on when v(ena)=$&half rise=1 td=$&ten_on
meas tran t_en_off when v(en)=$&half fall=1 td=$&ten_off
meas tran t_ena_off when v(ena)=$&half fall=1 td=$&ten_off
if (t_en_on lt 0) | (t_clk_second lt 0) | (t_ena_on lt 0) | (t_en_off lt 0) | (t_ena_off lt 0)
  echo "EN or ENA has an edge missing"
  quit 1
end
let ena_release_ns = 1e9*(t_ena_on - t_clk_second)
let ena_clear_ns = 1e9*(t_ena_off - t_en_off)
echo "ena_release_ns = $&ena_release_ns"
echo "ena_clear_ns = $&ena_clear_ns"
if (ena_release_ns lt 0) | (ena_release_ns gt 5) | (ena_clear_ns gt 2)
  echo "ENA is not released on the second CLK rising edge or not cleared within 2 ns"
  let failures = failures + 1
end
if sequence lt 3
  let t_clk_again = -1
  let t_ena_again = -1
  meas tran t_clk_again when v(clk)=$&half rise=2 td=$&ten_again
  meas tran t_ena_again when v(ena)=$&half rise=1 td=$&ten_again
  if (t_clk_again lt 0) | (t_ena_again lt 0)
    echo "ENA is not released after EN rises again"
    quit 1
  end
  let ena_again_ns = 1e9*(t_ena_again - t_clk_again)
  echo "ena_again_ns = $&ena_again_ns"
  if (ena_again_ns lt 0) | (ena_again_ns gt 5)
    echo "ENA is not released on the second CLK rising edge after EN rises again"
    let failures = failures + 1
  end
end

* break before make: PH1 and PH2 never both above 10 % of VDD
let both = (v(ph1) gt 0.1*vdd) * (v(ph2) gt 0.1*vdd)
let overlap = vecmax(both)
echo "phase_overlap = $&overlap"
if overlap gt 0
  let failures = failures + 1
end

* Count the edges of each clock at 10, 50 and 90 % of VDD: a runt crosses
* fewer of them. Then measure every whole pulse (high, or low for PH1B and
* PH2B); only the pulse that EN cuts may end early, within 100 ns of EN falling.
let min_pulse_ns = 1e3
let cut_pulses = 0
let points = length(v(clk))
foreach name ph1 ph2 clkc clkr ph1b ph2b
  let inverted = 0
  strcmp first $name ph1b
  strcmp second $name ph2b
  if ($first = 0) | ($second = 0)
    let inverted = 1
  end
  let active = v($name)
  if inverted
    let active = vdd - v($name)
  end
  let edges_10 = 0
  let edges_50 = 0
  let edges_90 = 0
  let level = 0.1
  while level lt 1
    let high = active gt level*vdd
    let steps = high[1,points-1] - high[0,points-2]
    let starts = floor(mean(steps gt 0)*(points-1) + 0.5)
    let ends = floor(mean(steps lt 0)*(points-1) + 0.5)
    if level lt 0.2
      let edges_10 = starts + ends
    end
    if (level gt 0.2) & (level lt 0.8)
      let edges_50 = starts + ends
      let pulses = ends
    end
    if level gt 0.8
      let edges_90 = starts + ends
    end
    let level = level + 0.4
  end
  if (edges_10 ne edges_50) | (edges_90 ne edges_50)
    echo "$name has a runt: $&edges_10, $&edges_50 and $&edges_90 edges at 10, 50 and 90 % of VDD"
    let failures = failures + 1
  end
  let k = 1
  while k le pulses
    let t_start = -1
    let t_end = -1
    if inverted
      meas tran t_start when v($name)=$&half fall=$&k
      meas tran t_end when v($name)=$&half rise=$&k
    else
      meas tran t_start when v($name)=$&half rise=$&k
      meas tran t_end when v($name)=$&half fall=$&k
    end
    if (t_start lt 0) | (t_end lt 0)
      echo "$name has a pulse edge missing"
      quit 1
    end
    let width_ns = 1e9*(t_end - t_start)
    let after_en = t_end - t_en_off
    if (after_en gt 0) & (after_en lt 100n)
      let cut_pulses = cut_pulses + 1
    else
      if width_ns lt min_pulse_ns
        let min_pulse_ns = width_ns
      end
    end
    let k = k + 1
  end
end
echo "min_pulse_ns = $&min_pulse_ns"
echo "cut_pulses = $&cut_pulses"
if min_pulse_ns lt 975
  let failures = failures + 1
end

* every analog clock off with EN low, CLK running or stopped
let off_from = t_en_off + 100n
let off_to = ten_again
if off_to gt tstop
  let off_to = tstop
end
let ph1_off = vdd
let ph2_off = vdd
let clkc_off = vdd
let clkr_off = vdd
let ena_off = vdd
let ph1b_off = 0
let ph2b_off = 0
let enab_off = 0
meas tran ph1_off max v(ph1) from=$&off_from to=$&off_to
meas tran ph2_off max v(ph2) from=$&off_from to=$&off_to
meas tran clkc_off max v(clkc) from=$&off_from to=$&off_to
meas tran clkr_off max v(clkr) from=$&off_from to=$&off_to
meas tran ena_off max v(ena) from=$&off_from to=$&off_to
meas tran ph1b_off min v(ph1b) from=$&off_from to=$&off_to
meas tran ph2b_off min v(ph2b) from=$&off_from to=$&off_to
meas tran enab_off min v(enab) from=$&off_from to=$&off_to
let off_high_v = ph1_off
if ph2_off gt off_high_v
  let off_high_v = ph2_off
end
if clkc_off gt off_high_v
  let off_high_v = clkc_off
end
if clkr_off gt off_high_v
  let off_high_v = clkr_off
end
if ena_off gt off_high_v
  let off_high_v = ena_off
end
let off_low_v = ph1b_off
if ph2b_off lt off_low_v
  let off_low_v = ph2b_off
end
if enab_off lt off_low_v
  let off_low_v = enab_off
end
echo "off_high_v = $&off_high_v"
echo "off_low_v = $&off_low_v"
if (off_high_v gt 0.1*vdd) | (off_low_v lt 0.9*vdd)
  echo "an analog clock or ENAB is not in its off state with EN low"
  let failures = failures + 1
end

* gaps, delays and power over one clock with every clock running
if sequence lt 3
  let t_rise = tmeasure - 10n
  let t_fall = tmeasure + 0.5u
  let t_clk_r = -1
  let t_clkc_r = -1
  let t_clkr_r = -1
  let t_ph2_f = -1
  let t_ph2b_r = -1
  let t_ph1_r = -1
  let t_ph1b_f = -1
  let t_clk_f = -1
  let t_clkr_f = -1
  let t_ph1_f = -1
  let t_ph1b_r = -1
  let t_ph2_r = -1
  let t_ph2b_f = -1
  meas tran t_clk_r when v(clk)=$&half rise=1 td=$&t_rise
  meas tran t_clkc_r when v(clkc)=$&half rise=1 td=$&t_rise
  meas tran t_clkr_r when v(clkr)=$&half rise=1 td=$&t_rise
  meas tran t_ph2_f when v(ph2)=$&half fall=1 td=$&t_rise
  meas tran t_ph2b_r when v(ph2b)=$&half rise=1 td=$&t_rise
  meas tran t_ph1_r when v(ph1)=$&half rise=1 td=$&t_rise
  meas tran t_ph1b_f when v(ph1b)=$&half fall=1 td=$&t_rise
  meas tran t_clk_f when v(clk)=$&half fall=1 td=$&t_fall
  meas tran t_clkr_f when v(clkr)=$&half fall=1 td=$&t_fall
  meas tran t_ph1_f when v(ph1)=$&half fall=1 td=$&t_fall
  meas tran t_ph1b_r when v(ph1b)=$&half rise=1 td=$&t_fall
  meas tran t_ph2_r when v(ph2)=$&half rise=1 td=$&t_fall
  meas tran t_ph2b_f when v(ph2b)=$&half fall=1 td=$&t_fall
  let earliest = t_clk_r
  foreach edge t_clkc_r t_clkr_r t_ph2_f t_ph2b_r t_ph1_r t_ph1b_f t_clk_f t_clkr_f t_ph1_f t_ph1b_r t_ph2_r t_ph2b_f
    if $edge lt earliest
      let earliest = $edge
    end
  end
  if earliest lt 0
    echo "a clock has an edge missing in the measured clock"
    quit 1
  end
  let clkc_delay_ns = 1e9*(t_clkc_r - t_clk_r)
  let clkr_delay_ns = 1e9*(t_clkr_r - t_clk_r)
  let clkr_fall_ns = 1e9*(t_clkr_f - t_clk_f)
  let gap12_ns = 1e9*(t_ph2_r - t_ph1_f)
  let gap21_ns = 1e9*(t_ph1_r - t_ph2_f)

  * break before make from the later turn-off edge of a phase to the earlier turn-on edge of the other
  let off1 = t_ph1_f
  if t_ph1b_r gt off1
    let off1 = t_ph1b_r
  end
  let on2 = t_ph2_r
  if t_ph2b_f lt on2
    let on2 = t_ph2b_f
  end
  let off2 = t_ph2_f
  if t_ph2b_r gt off2
    let off2 = t_ph2b_r
  end
  let on1 = t_ph1_r
  if t_ph1b_f lt on1
    let on1 = t_ph1b_f
  end
  let bbm12_ns = 1e9*(on2 - off1)
  let bbm21_ns = 1e9*(on1 - off2)

  * lag of each phase behind its complement
  let lags = vector(4)
  let lags[0] = 1e9*(t_ph1_r - t_ph1b_f)
  let lags[1] = 1e9*(t_ph1_f - t_ph1b_r)
  let lags[2] = 1e9*(t_ph2_r - t_ph2b_f)
  let lags[3] = 1e9*(t_ph2_f - t_ph2b_r)
  let lag_min_ns = vecmin(lags)
  let lag_max_ns = vecmax(lags)
  echo "gap12_ns = $&gap12_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "bbm12_ns = $&bbm12_ns"
  echo "bbm21_ns = $&bbm21_ns"
  echo "clkc_delay_ns = $&clkc_delay_ns"
  echo "clkr_delay_ns = $&clkr_delay_ns"
  echo "clkr_fall_ns = $&clkr_fall_ns"
  echo "lag_min_ns = $&lag_min_ns"
  echo "lag_max_ns = $&lag_max_ns"

  if sequence = 2
    * Average on the simulator's own time points over three whole clocks,
    * with every clock running.
    let power_from = tmeasure - 2u
    let power_to = tmeasure + 4u
    let charge = integ(i(vsupply))
    meas tran charge_from find charge at=$&power_from
    meas tran charge_to find charge at=$&power_to
    let power_uw = -1e6*vdd*(charge_to - charge_from)/(power_to - power_from)
    echo "power_uw = $&power_uw"
  end
end

echo "failures = $&failures"
if failures gt 0
  quit 1
end
.endc
.end
