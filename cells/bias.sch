v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=IREF1}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=IREF2}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -70 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -280 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDD}
T {2/4: 0.5 uA, long L for mirror match} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 220 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=VDD}
T {2/4: matched to MP1} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
T {2/4: weak inversion at 0.5 uA} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=VSS}
T {4 x 2/4: K = 4, gm = ln K / R} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB1 W=0.69 L=60.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=nr}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=r1}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=VSS}
T {high_po 0.69/60 x 4: 115 k, modelled TC, no false op} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RB2 W=0.69 L=60.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l28 lab=r1}
C {lab_pin.sym} 600 130 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RB3 W=0.69 L=60.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l31 lab=r2}
C {lab_pin.sym} 600 230 0 0 {name=l32 lab=r3}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RB4 W=0.69 L=60.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l34 lab=r3}
C {lab_pin.sym} 600 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MO1 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=IREF1}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=VSS}
T {4 x 2/4: 2 uA to int1} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MO2 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l41 lab=IREF2}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1120 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l44 lab=VSS}
T {4 x 2/4: 2 uA to int2} 1140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l45 lab=se}
C {lab_pin.sym} -220 300 0 0 {name=l46 lab=enb}
C {lab_pin.sym} -180 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -180 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=st}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=se}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=VDD}
T {0.5/20: weak, nearly off once nb is up} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l53 lab=st}
C {lab_pin.sym} 180 300 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 220 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l56 lab=VSS}
T {2/4: holds st low once running} 240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 380 300 0 0 {name=l58 lab=st}
C {lab_pin.sym} 420 330 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 420 300 0 0 {name=l60 lab=VSS}
T {0.42/1: kicks pb down, nb up} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l61 lab=nb}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 20 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 220 470 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 220 500 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MOFFS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l69 lab=st}
C {lab_pin.sym} 380 500 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 420 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=VSS}
