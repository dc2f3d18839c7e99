* SORBIT first integrator

.subckt int1 VDD VSS INP INN OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB
xcore VDD VSS INP INN OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB int1_core

* integrating capacitors, 60 pF a side
* The kit's MIM plate is at most 30 x 30 um, so each side is 40 plates of 1.5 pF.
xc1n OUTN INP sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
xc1p OUTP INN sky130_fd_pr__cap_mim_m3_1 W=29.85 L=24.85 MF=40 m=40
.ends int1
