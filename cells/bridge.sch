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
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RPA1 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=VDDB}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=pa1}
T {generic_po 1/571.5: R0/5 unit, 29 k at 20 C} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 80 0 0 {name=RPA2 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=l7 lab=pa1}
C {lab_pin.sym} 0 110 0 0 {name=l8 lab=pa2}
C {sky130_fd_pr/res_generic_po.sym} 0 160 0 0 {name=RPA3 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=pa2}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=pa3}
C {sky130_fd_pr/res_generic_po.sym} 0 240 0 0 {name=RPA4 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l11 lab=pa3}
C {lab_pin.sym} 0 270 0 0 {name=l12 lab=pa4}
C {sky130_fd_pr/res_generic_po.sym} 0 320 0 0 {name=RPA5 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l13 lab=pa4}
C {lab_pin.sym} 0 350 0 0 {name=l14 lab=A}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=RNA1 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=A}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=na1}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=VSS}
T {xhigh_po 1.41/19.6: R0/5 unit, 29 k} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 80 0 0 {name=RNA2 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 50 0 0 {name=l18 lab=na1}
C {lab_pin.sym} 300 110 0 0 {name=l19 lab=na2}
C {lab_pin.sym} 280 80 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 160 0 0 {name=RNA3 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 0 {name=l21 lab=na2}
C {lab_pin.sym} 300 190 0 0 {name=l22 lab=na3}
C {lab_pin.sym} 280 160 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 240 0 0 {name=RNA4 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 210 0 0 {name=l24 lab=na3}
C {lab_pin.sym} 300 270 0 0 {name=l25 lab=na4}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 320 0 0 {name=RNA5 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 290 0 0 {name=l27 lab=na4}
C {lab_pin.sym} 300 350 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 280 320 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=RNB1 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l30 lab=VDDB}
C {lab_pin.sym} 600 30 0 0 {name=l31 lab=nb1}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=VSS}
T {xhigh_po 1.41/19.6: R0/5 unit, 29 k} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 80 0 0 {name=RNB2 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 50 0 0 {name=l33 lab=nb1}
C {lab_pin.sym} 600 110 0 0 {name=l34 lab=nb2}
C {lab_pin.sym} 580 80 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 160 0 0 {name=RNB3 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 130 0 0 {name=l36 lab=nb2}
C {lab_pin.sym} 600 190 0 0 {name=l37 lab=nb3}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 240 0 0 {name=RNB4 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 210 0 0 {name=l39 lab=nb3}
C {lab_pin.sym} 600 270 0 0 {name=l40 lab=nb4}
C {lab_pin.sym} 580 240 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 320 0 0 {name=RNB5 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l42 lab=nb4}
C {lab_pin.sym} 600 350 0 0 {name=l43 lab=B}
C {lab_pin.sym} 580 320 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 900 0 0 0 {name=RPB1 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l45 lab=B}
C {lab_pin.sym} 900 30 0 0 {name=l46 lab=pb1}
T {generic_po 1/571.5: R0/5 unit, 29 k at 20 C} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 80 0 0 {name=RPB2 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 50 0 0 {name=l47 lab=pb1}
C {lab_pin.sym} 900 110 0 0 {name=l48 lab=pb2}
C {sky130_fd_pr/res_generic_po.sym} 900 160 0 0 {name=RPB3 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 130 0 0 {name=l49 lab=pb2}
C {lab_pin.sym} 900 190 0 0 {name=l50 lab=pb3}
C {sky130_fd_pr/res_generic_po.sym} 900 240 0 0 {name=RPB4 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 210 0 0 {name=l51 lab=pb3}
C {lab_pin.sym} 900 270 0 0 {name=l52 lab=pb4}
C {sky130_fd_pr/res_generic_po.sym} 900 320 0 0 {name=RPB5 W=1 L=571.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 290 0 0 {name=l53 lab=pb4}
C {lab_pin.sym} 900 350 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=RDA1 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l55 lab=A}
C {lab_pin.sym} 1200 30 0 0 {name=l56 lab=da1}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=VSS}
T {7 units: Rdac = 1.4 R0 with heads} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 80 0 0 {name=RDA2 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 50 0 0 {name=l58 lab=da1}
C {lab_pin.sym} 1200 110 0 0 {name=l59 lab=da2}
C {lab_pin.sym} 1180 80 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 160 0 0 {name=RDA3 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 130 0 0 {name=l61 lab=da2}
C {lab_pin.sym} 1200 190 0 0 {name=l62 lab=da3}
C {lab_pin.sym} 1180 160 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 240 0 0 {name=RDA4 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 210 0 0 {name=l64 lab=da3}
C {lab_pin.sym} 1200 270 0 0 {name=l65 lab=da4}
C {lab_pin.sym} 1180 240 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 320 0 0 {name=RDA5 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 290 0 0 {name=l67 lab=da4}
C {lab_pin.sym} 1200 350 0 0 {name=l68 lab=da5}
C {lab_pin.sym} 1180 320 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 400 0 0 {name=RDA6 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l70 lab=da5}
C {lab_pin.sym} 1200 430 0 0 {name=l71 lab=da6}
C {lab_pin.sym} 1180 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 480 0 0 {name=RDA7 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 450 0 0 {name=l73 lab=da6}
C {lab_pin.sym} 1200 510 0 0 {name=l74 lab=SWA}
C {lab_pin.sym} 1180 480 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 0 0 0 {name=RDB1 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l76 lab=B}
C {lab_pin.sym} 1500 30 0 0 {name=l77 lab=db1}
C {lab_pin.sym} 1480 0 0 0 {name=l78 lab=VSS}
T {7 units: Rdac = 1.4 R0 with heads} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 80 0 0 {name=RDB2 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 50 0 0 {name=l79 lab=db1}
C {lab_pin.sym} 1500 110 0 0 {name=l80 lab=db2}
C {lab_pin.sym} 1480 80 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 160 0 0 {name=RDB3 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 130 0 0 {name=l82 lab=db2}
C {lab_pin.sym} 1500 190 0 0 {name=l83 lab=db3}
C {lab_pin.sym} 1480 160 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 240 0 0 {name=RDB4 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 210 0 0 {name=l85 lab=db3}
C {lab_pin.sym} 1500 270 0 0 {name=l86 lab=db4}
C {lab_pin.sym} 1480 240 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 320 0 0 {name=RDB5 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 290 0 0 {name=l88 lab=db4}
C {lab_pin.sym} 1500 350 0 0 {name=l89 lab=db5}
C {lab_pin.sym} 1480 320 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 400 0 0 {name=RDB6 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l91 lab=db5}
C {lab_pin.sym} 1500 430 0 0 {name=l92 lab=db6}
C {lab_pin.sym} 1480 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 480 0 0 {name=RDB7 W=1.41 L=19.6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 450 0 0 {name=l94 lab=db6}
C {lab_pin.sym} 1500 510 0 0 {name=l95 lab=SWB}
C {lab_pin.sym} 1480 480 0 0 {name=l96 lab=VSS}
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
