* int1 residual offset, chopped, with resistive feedback
.include cells/int1.spice

.param duty=0.5
.param hold=0
.param period=2u
.param gap=5n
.param edge=1n
.param settle=30
.param window=10

* supplies and bias
vvdd VDD 0 {vdd}
vvss VSS 0 0
* 2 uA sink standing in for the bias cell's IREF1
iref IREF VSS 2u

* chopper phases, PH1 while CLK is high, 5 ns apart at mid-edge
* hold=1 keeps the chopper in PH1 for the raw offset.
vph1 PH1 0 pulse({vdd} {vdd*hold} {duty*period-gap} {edge} {edge} {(1-duty)*period+gap-edge} {period})
vph1b PH1B 0 pulse(0 {vdd*(1-hold)} {duty*period-gap} {edge} {edge} {(1-duty)*period+gap-edge} {period})
vph2 PH2 0 pulse(0 {vdd*(1-hold)} {duty*period} {edge} {edge} {(1-duty)*period-gap-edge} {period})
vph2b PH2B 0 pulse({vdd} {vdd*hold} {duty*period} {edge} {edge} {(1-duty)*period-gap-edge} {period})

* bridge source impedance, 42 kohm at VDD/2 on each input
xrpt VDD INP VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrpb INP VSS VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrnt VDD INN VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1
xrnb INN VSS VSS sky130_fd_pr__res_high_po W=1 L=257 mult=1 m=1

xint1 VDD VSS INP INN OUTP OUTN IREF PH1 PH1B PH2 PH2B VDD VSS int1

* DC feedback, about 100 kohm beside each C1
xrfn OUTN INP VSS sky130_fd_pr__res_high_po W=1 L=307 mult=1 m=1
xrfp OUTP INN VSS sky130_fd_pr__res_high_po W=1 L=307 mult=1 m=1

* next stages' inputs and estimated wire load
xlp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xln OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
cwp OUTP VSS 20f
cwn OUTN VSS 20f

.csparam t_avg = {settle*period}
.csparam t_end = {(settle+window)*period}
.option reltol=1e-5
.control
set num_threads=1
set noaskquit

* check the operating point
op
let vg = (v(INP) + v(INN))/2
let vocm = (v(OUTP) + v(OUTN))/2
print vg vocm v(INP)-v(INN) v(OUTP)-v(OUTN)
let opok = (abs(vg - v(VDD)/2) lt 0.02) & (abs(vocm - v(VDD)/2) lt 0.3)
if opok
  echo operating point: converged with inputs and outputs near VDD/2
else
  echo operating point: FAILED
  quit 1
end

* settle, then average the virtual-ground difference over whole clocks
tran 2n $&t_end 0 2n
let vid = v(INP) - v(INN)
meas tran vid_avg avg vid from=$&t_avg to=$&t_end
let vod = v(OUTP) - v(OUTN)
meas tran vod_avg avg vod from=$&t_avg to=$&t_end
if length(vid_avg) = 1
  let offset_uv = abs(vid_avg)*1e6
  echo offset_uv = $&offset_uv
else
  echo the offset measure did not run
  quit 1
end
.endc
.end
