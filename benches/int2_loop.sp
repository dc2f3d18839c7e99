int2 common-mode loop with C2 and the comparator load

* supplies and bias
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}
vgnd vss 0 0

* bias cell, enabled, its IREF2 through a probe
xbias vdd vss vdd iref1 iref_bias bias
vprobe_iref iref iref_bias 0
cwire_iref iref vss 10f
* int1's bias input diode on IREF1
xmpref iref1 iref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* int1 output common mode through its output resistance
vcm cm vss {vdd/2}
rsp cm inp 20k
rsn cm inn 20k

* device under test, comparator with its clocks held low
xdut vdd vss inp inn outp outn iref int2
xcmp vddc vss outp outn cm cm vss vss d db bs comparator
cdp d vss 60f
cdn db vss 60f

* loop probe at the sense feed resistors RSP and RSN, zero DC
* A current source across each resistor is a series voltage of I times R.
isp outp xdut.sp dc 0 ac 0
isn outn xdut.sn dc 0 ac 0
iinjp vss xdut.sp dc 0 ac 0
iinjn vss xdut.sn dc 0 ac 0

.control
set num_threads=1

* check the operating point
op
let cm_out = (v(outp) + v(outn))/2
let iref_ua = 1e6*i(vprobe_iref)
echo "iref_ua = $&iref_ua"
let op_ok = abs(cm_out - v(cm)) lt 0.15 and abs(v(outp) - v(outn)) lt 0.05 and iref_ua gt 0.5
echo "op_outp_v = $&v(outp)"
echo "op_outn_v = $&v(outn)"
let supply_ua = -vsup#branch*1e6
echo "op_int2_supply_ua = $&supply_ua"
if op_ok
  echo "op_status = 1"
else
  echo "op_status = 0"
  quit 1
end

* voltage injection, common mode on both sides
alter isp acmag = 1
alter isn acmag = 1
ac dec 40 1 100meg
let vb = (v(xdut.sp) + v(xdut.sn))/2
let va = (v(outp) + v(outn))/2
let rs = real(vb[0] - va[0])
let v1 = vb/(-rs)
let i1 = ((va - vb)/rs + 1)/(-rs)
let rs_kohm = rs/1e3
echo "probe_r_kohm = $&rs_kohm"

* current injection, common mode into both sense nodes
alter isp acmag = 0
alter isn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1 100meg
let v2 = (v(xdut.sp) + v(xdut.sn))/2
let i2 = ((v(outp) + v(outn))/2 - v2)/ac1.rs

* return ratio from both injections
let t = ac1.v1*(i2 - ac1.v1)/(ac1.v1*ac1.v1 - v2*ac1.i1)
let tmag = mag(t)
let tph = cph(t)*180/pi
let ugf = -1
let ph_ugf = 999
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
meas ac t_dc_db find vdb(t) at=10
if ugf lt 0 or ph_ugf gt 900
  echo "unity-gain frequency not found"
  quit 1
end
let pm = 180 + ph_ugf
let ugf_khz = ugf/1e3
echo "ugf_khz = $&ugf_khz"
echo "pm_cm_deg = $&pm"
echo "t_dc_db = $&t_dc_db"

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
