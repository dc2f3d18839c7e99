v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ENB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=DB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MH L=0.18 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 0 {name=l1 lab=VDDB}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -180 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -400 0 0 {name=l4 lab=VDD}
T {160/0.18: under 1 mV at 25 uA, L 0.18 for off leakage at ff 85 C} -160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RPA W=1 L=2857.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=VDDB}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=A}
T {generic_po 1/2857.5: R0 = 145 k at 20 C} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=RNA W=1.41 L=98.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=A}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=VSS}
T {xhigh_po 1.41/98: R0 = 145 k, one body to keep the transient cheap} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=RNB W=1.41 L=98.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l30 lab=VDDB}
C {lab_pin.sym} 600 30 0 0 {name=l31 lab=B}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=VSS}
T {xhigh_po 1.41/98: R0 = 145 k, one body to keep the transient cheap} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 0 0 0 {name=RPB W=1 L=2857.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l45 lab=B}
C {lab_pin.sym} 900 30 0 0 {name=l46 lab=VSS}
T {generic_po 1/2857.5: R0 = 145 k at 20 C} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=RDA1 W=1.41 L=68.59 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l55 lab=A}
C {lab_pin.sym} 1200 30 0 0 {name=l56 lab=DMA}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=VSS}
T {xhigh_po 1.41/68.59: half of Rdac, 10 nm short of 137.2/2, because two more heads outweigh the 59 nm of body that the split loses} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 240 0 0 {name=RDA2 W=1.41 L=68.59 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 210 0 0 {name=l58 lab=DMA}
C {lab_pin.sym} 1200 270 0 0 {name=l59 lab=SWA}
C {lab_pin.sym} 1180 240 0 0 {name=l60 lab=VSS}
T {xhigh_po 1.41/68.59: other half, switch side} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=CDA model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l61 lab=DMA}
C {lab_pin.sym} 1200 150 0 0 {name=l62 lab=VSS}
T {MIM 31.5/31.5: 2 pF, tau = C Rdac/4 of 101 ns at tt and 131 ns at slow_cold, so int1 follows the DAC edge and its tail is below 1e-6 at the next clock; bottom plate c1 on VSS} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 0 0 0 {name=RDB1 W=1.41 L=68.59 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l76 lab=B}
C {lab_pin.sym} 1500 30 0 0 {name=l77 lab=DMB}
C {lab_pin.sym} 1480 0 0 0 {name=l78 lab=VSS}
T {xhigh_po 1.41/68.59: half of Rdac, 10 nm short of 137.2/2, because two more heads outweigh the 59 nm of body that the split loses} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 240 0 0 {name=RDB2 W=1.41 L=68.59 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 210 0 0 {name=l79 lab=DMB}
C {lab_pin.sym} 1500 270 0 0 {name=l80 lab=SWB}
C {lab_pin.sym} 1480 240 0 0 {name=l81 lab=VSS}
T {xhigh_po 1.41/68.59: other half, switch side} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 120 0 0 {name=CDB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 90 0 0 {name=l82 lab=DMB}
C {lab_pin.sym} 1500 150 0 0 {name=l83 lab=VSS}
T {MIM 31.5/31.5: 2 pF, tau = C Rdac/4 of 101 ns at tt and 131 ns at slow_cold, so int1 follows the DAC edge and its tail is below 1e-6 at the next clock; bottom plate c1 on VSS} 1540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA L=0.18 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l97 lab=SWA}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=DB}
C {lab_pin.sym} 1820 -30 0 0 {name=l99 lab=VDDB}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=VDD}
T {120/0.18: 45 ohm at ss 1.62 V, L 0.18 for off leakage at ff 85 C} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MNA L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l101 lab=SWA}
C {lab_pin.sym} 1780 120 0 0 {name=l102 lab=DB}
C {lab_pin.sym} 1820 150 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 120 0 0 {name=l104 lab=VSS}
T {30/0.15: 40 ohm at ss 1.62 V 85 C} 1840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPB L=0.18 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l105 lab=SWB}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=D}
C {lab_pin.sym} 2120 -30 0 0 {name=l107 lab=VDDB}
C {lab_pin.sym} 2120 0 0 0 {name=l108 lab=VDD}
T {120/0.18: 45 ohm at ss 1.62 V, L 0.18 for off leakage at ff 85 C} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=MNB L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l109 lab=SWB}
C {lab_pin.sym} 2080 120 0 0 {name=l110 lab=D}
C {lab_pin.sym} 2120 150 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 120 0 0 {name=l112 lab=VSS}
T {30/0.15: 40 ohm at ss 1.62 V 85 C} 2140 110 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=CA m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l113 lab=A}
C {lab_pin.sym} 2400 30 0 0 {name=l114 lab=VSS}
T {estimated wire load: route to int1, Rp poly to substrate} 2430 -10 0 0 0.2 0.2 {}
C {capa.sym} 2400 120 0 0 {name=CB m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 90 0 0 {name=l115 lab=B}
C {lab_pin.sym} 2400 150 0 0 {name=l116 lab=VSS}
T {estimated wire load: route to int1, Rp poly to substrate} 2430 110 0 0 0.2 0.2 {}
