* int1 loop gain, differential and common mode
.include cells/int1.spice

* supplies and bias
vvdd VDD 0 {vdd}
vvss VSS 0 0
* bias cell, enabled, its IREF1 through a probe
xbias VDD VSS VDD IREF_BIAS IREF2 bias
vprobe_iref IREF IREF_BIAS 0
cwire_iref IREF VSS 10f
cwire_iref2 IREF2 VSS 10f

* chopper held in PH1
vph1 PH1 0 {vdd}
vph1b PH1B 0 0
vph2 PH2 0 0
vph2b PH2B 0 {vdd}

* bridge source impedance, 42 kohm at VDD/2 on each input
xrpt VDD INP VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrpb INP VSS VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrnt VDD INN VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrnb INN VSS VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1

* int1 as in cells/int1.spice, opened between the core and C1 for the probes
xcore VDD VSS INP INN OUTPA OUTNA IREF PH1 PH1B PH2 PH2B VDD VSS int1_core
xc1n OUTN INP sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP INN sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40

* differential loop probes at the core outputs, zero at DC
vtp OUTP OUTPA dc 0 ac 0
vtn OUTN OUTNA dc 0 ac 0
itp 0 OUTP dc 0 ac 0
itn 0 OUTN dc 0 ac 0

* common-mode loop probes across the CMFB link, zero at DC
* The CMFB loop closes inside the core, so it is opened at the link resistor between
* the sense node xcore.cms and the CMFB pair's gate xcore.cmg. A current across the
* link is a series voltage of I Rlink, and a current into xcore.cmg is the shunt
* injection of the same break. The sense network itself is R||C, so a break across
* its resistors would not be a plain series voltage.
icl xcore.cms xcore.cmg dc 0 ac 0
ich 0 xcore.cmg dc 0 ac 0

* next stages as load: int2, and the comparator's feedforward pair with its clock held low
xint2 VDD VSS OUTP OUTN Y2P Y2N IREF2 int2
xcomparator VDD VSS Y2N Y2P OUTN OUTP VSS VSS D DB BS comparator
cd D VSS 200f
cdb DB VSS 200f
cbs BS VSS 5f
* estimated wire load
cwp OUTP VSS 20f
cwn OUTN VSS 20f


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit

* check the operating point
op
let vg = (v(INP) + v(INN))/2
let vocm = (v(OUTP) + v(OUTN))/2
let vod = v(OUTP) - v(OUTN)
let vid = v(INP) - v(INN)
print vg vocm vod vid v(xcore.x1) v(xcore.y1) v(xcore.tail) v(xcore.fa) v(xcore.na)
let iref_ua = 1e6*i(vprobe_iref)
echo "iref_ua = $&iref_ua"
let opok = (abs(vg - v(VDD)/2) lt 0.02) & (abs(vocm - v(VDD)/2) lt 0.3) & (abs(vod) lt 0.05) & (iref_ua gt 0.5)
if opok
  echo operating point: converged with inputs and outputs near VDD/2
else
  echo operating point: FAILED
  quit 1
end

* differential loop, voltage then current injection
alter vtp acmag=1
alter vtn acmag=-1
ac dec 40 10 1g
let tvd = -(v(OUTPA) - v(OUTNA))/(v(OUTP) - v(OUTN))
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 40 10 1g
let iret = i(vtp) - i(vtn)
let tid = iret/(2 - iret)
let tdm = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)

* common-mode loop, voltage then current injection
alter itp acmag=0
alter itn acmag=0
alter icl acmag=1
ac dec 40 10 1g
let rlink = real(v(xcore.cmg)[0] - v(xcore.cms)[0])
let tvc = -v(xcore.cms)/(v(xcore.cms) + rlink)
alter icl acmag=0
alter ich acmag=1
ac dec 40 10 1g
let iret = (v(xcore.cmg) - v(xcore.cms))/ac3.rlink
let tic = iret/(1 - iret)
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
print ac3.rlink

* unity-gain frequencies and phase margins
let dm_db = db(ac2.tdm)
let cm_db = db(tcm)
let dm_pm = 180 + 180/pi*cph(ac2.tdm)
let cm_pm = 180 + 180/pi*cph(tcm)
wrdata int1_loop_ac.dat dm_db dm_pm cm_db cm_pm
meas ac ugf_dm when dm_db=0 fall=last
meas ac ugf_cm when cm_db=0 fall=last
meas ac phase_dm find dm_pm at=ugf_dm
meas ac phase_cm find cm_pm at=ugf_cm
meas ac gain_dm_db max dm_db
meas ac gain_cm_db max cm_db
let pm_dm = phase_dm - 360*floor((phase_dm + 180)/360)
let pm_cm = phase_cm - 360*floor((phase_cm + 180)/360)
if length(pm_dm) = 1 & length(pm_cm) = 1
  let ugf_dm_mhz = ugf_dm/1e6
  let ugf_cm_mhz = ugf_cm/1e6
  echo ugf_dm_mhz = $&ugf_dm_mhz
  echo ugf_cm_mhz = $&ugf_cm_mhz
  echo pm_dm_deg = $&pm_dm
  echo pm_cm_deg = $&pm_cm
else
  echo a phase-margin measure did not run
  quit 1
end

* CPU time of the run, for the sign-off's list of long simulations
shell /usr/bin/python3 $ROOT/benches/simulator_cpu.py
.endc
.end
