v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=ENA}
C {opin.sym} -600 -200 0 0 {name=p6 lab=ENAB}
C {opin.sym} -600 -160 0 0 {name=p7 lab=PH1}
C {opin.sym} -600 -120 0 0 {name=p8 lab=PH1B}
C {opin.sym} -600 -80 0 0 {name=p9 lab=PH2}
C {opin.sym} -600 -40 0 0 {name=p10 lab=PH2B}
C {opin.sym} -600 0 0 0 {name=p11 lab=CLKC}
C {opin.sym} -600 40 0 0 {name=p12 lab=CLKR}
T {inverted clock: the only clock node, both edges of every stage come from it} -80 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCKN L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {1.3/0.15 nf 2: ckb drives 14 gates and its wire, about 25 fF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MCKP L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {2/0.15 hvt nf 2: ckb drives 14 gates and its wire, about 25 fF} 440 40 0 0 0.2 0.2 {}
T {synchroniser, first master: set by EN while CLK is low, cleared by EN low. Masters are set through NMOS on ckb, slaves through PMOS on ckb, so one node opens one and closes the other} -80 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=m1b}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=s1n}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {0.42/0.15: minimum, static logic} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS1NH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=m1b}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=s1n}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
T {0.42/0.15: minimum, static logic} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS1NE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=s1n}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=VSS}
T {0.42/0.15: minimum, static logic} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=MS1PE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1220 330 0 0 {name=l23 lab=m1b}
C {lab_pin.sym} 1220 300 0 0 {name=l24 lab=VDD}
T {1/0.15 hvt: EN low clears the master at once} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 300 0 0 {name=MS1PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1620 330 0 0 {name=l27 lab=s1p}
C {lab_pin.sym} 1620 300 0 0 {name=l28 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 300 0 0 {name=MS1PH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l29 lab=s1p}
C {lab_pin.sym} 1980 300 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 2020 330 0 0 {name=l31 lab=m1b}
C {lab_pin.sym} 2020 300 0 0 {name=l32 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS1IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 2380 300 0 0 {name=l34 lab=m1b}
C {lab_pin.sym} 2420 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l36 lab=VSS}
T {0.42/0.15: minimum, static logic} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 300 0 0 {name=MS1IP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=m1b}
C {lab_pin.sym} 2820 330 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 2820 300 0 0 {name=l40 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2840 340 0 0 0.2 0.2 {}
T {synchroniser, first slave: set by the master while CLK is high, cleared with it. The data is EN itself, so no stage ever has to take a 0 while EN is high} -80 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MQ1NM L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=m1b}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
T {0.65/0.15: the master's clear clears the slave at once} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MQ1NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=t1n}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
T {0.42/0.15: minimum, static logic} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MQ1NH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=t1n}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=q1b}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VSS}
T {0.42/0.15: minimum, static logic} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=MQ1PM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=m1b}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=t1p}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 600 0 0 {name=MQ1PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=t1p}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 600 0 0 {name=MQ1PH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=t1p}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MQ1IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l65 lab=q1b}
C {lab_pin.sym} 2380 600 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 2420 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l68 lab=VSS}
T {0.42/0.15: minimum, static logic} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 600 0 0 {name=MQ1IP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 2820 630 0 0 {name=l71 lab=q1b}
C {lab_pin.sym} 2820 600 0 0 {name=l72 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2840 640 0 0 0.2 0.2 {}
T {synchroniser, second master: set by the first slave while CLK is low, cleared with it} -80 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS2NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=m2b}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=s2n}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
T {0.42/0.15: minimum, static logic} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS2NH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=m2b}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=s2n}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=VSS}
T {0.42/0.15: minimum, static logic} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS2NQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=s2n}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=VSS}
T {0.42/0.15: minimum, static logic} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=MS2PQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=m2b}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=VDD}
T {1/0.15 hvt: the slave's clear clears the master at once} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 900 0 0 {name=MS2PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=s2p}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 900 0 0 {name=MS2PH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=s2p}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=m2}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=m2b}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MS2IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l97 lab=m2}
C {lab_pin.sym} 2380 900 0 0 {name=l98 lab=m2b}
C {lab_pin.sym} 2420 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l100 lab=VSS}
T {0.42/0.15: minimum, static logic} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 900 0 0 {name=MS2IP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l102 lab=m2b}
C {lab_pin.sym} 2820 930 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 2820 900 0 0 {name=l104 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2840 940 0 0 0.2 0.2 {}
T {synchroniser, second slave: ENA rises on the second CLK rising edge after EN, ENAB is its keeper} -80 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MENNM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l105 lab=ENA}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=m2b}
C {lab_pin.sym} 20 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l108 lab=VSS}
T {1/0.15: clears ENA and its 20 fF within a gate delay} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MENNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l109 lab=ENA}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 420 1230 0 0 {name=l111 lab=t2n}
C {lab_pin.sym} 420 1200 0 0 {name=l112 lab=VSS}
T {0.42/0.15: minimum, static logic} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MENNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l113 lab=t2n}
C {lab_pin.sym} 780 1200 0 0 {name=l114 lab=ENAB}
C {lab_pin.sym} 820 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l116 lab=VSS}
T {0.42/0.15: minimum, static logic} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=MENPM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=m2b}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=t2p}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=VDD}
T {1/0.15 hvt: ENA rises within a nanosecond of CLK into its 20 fF} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1200 0 0 {name=MENPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l121 lab=t2p}
C {lab_pin.sym} 1580 1200 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 1620 1230 0 0 {name=l123 lab=ENA}
C {lab_pin.sym} 1620 1200 0 0 {name=l124 lab=VDD}
T {1/0.15 hvt: ENA rises within a nanosecond of CLK into its 20 fF} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1200 0 0 {name=MENPH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l125 lab=t2p}
C {lab_pin.sym} 1980 1200 0 0 {name=l126 lab=ENAB}
C {lab_pin.sym} 2020 1230 0 0 {name=l127 lab=ENA}
C {lab_pin.sym} 2020 1200 0 0 {name=l128 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MENBN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l129 lab=ENAB}
C {lab_pin.sym} 2380 1200 0 0 {name=l130 lab=ENA}
C {lab_pin.sym} 2420 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l132 lab=VSS}
T {0.65/0.15 as inv_1: 0.3 pF header gate, edge time not critical} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1200 0 0 {name=MENBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 2780 1200 0 0 {name=l134 lab=ENA}
C {lab_pin.sym} 2820 1230 0 0 {name=l135 lab=ENAB}
C {lab_pin.sym} 2820 1200 0 0 {name=l136 lab=VDD}
T {1/0.15 hvt as inv_1: 0.3 pF header gate, edge time not critical} 2840 1240 0 0 0.2 0.2 {}
T {clock gate on CLK: ENA taken while CLK is low, so CLKC starts on a whole pulse; ENA low clears it} -80 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MG1NC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l137 lab=en1b}
C {lab_pin.sym} -20 1500 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 20 1530 0 0 {name=l139 lab=g1n}
C {lab_pin.sym} 20 1500 0 0 {name=l140 lab=VSS}
T {0.42/0.15: minimum, static logic} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MG1NH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l141 lab=en1b}
C {lab_pin.sym} 380 1500 0 0 {name=l142 lab=en1}
C {lab_pin.sym} 420 1530 0 0 {name=l143 lab=g1n}
C {lab_pin.sym} 420 1500 0 0 {name=l144 lab=VSS}
T {0.42/0.15: minimum, static logic} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MG1NE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l145 lab=g1n}
C {lab_pin.sym} 780 1500 0 0 {name=l146 lab=ENA}
C {lab_pin.sym} 820 1530 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l148 lab=VSS}
T {0.42/0.15: minimum, static logic} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1500 0 0 {name=MG1PE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l150 lab=ENA}
C {lab_pin.sym} 1220 1530 0 0 {name=l151 lab=en1b}
C {lab_pin.sym} 1220 1500 0 0 {name=l152 lab=VDD}
T {0.42/0.15 hvt: ENA low stops CLKC at once} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1500 0 0 {name=MG1PC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l154 lab=ckb}
C {lab_pin.sym} 1620 1530 0 0 {name=l155 lab=g1p}
C {lab_pin.sym} 1620 1500 0 0 {name=l156 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1500 0 0 {name=MG1PH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l157 lab=g1p}
C {lab_pin.sym} 1980 1500 0 0 {name=l158 lab=en1}
C {lab_pin.sym} 2020 1530 0 0 {name=l159 lab=en1b}
C {lab_pin.sym} 2020 1500 0 0 {name=l160 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MG1IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l161 lab=en1}
C {lab_pin.sym} 2380 1500 0 0 {name=l162 lab=en1b}
C {lab_pin.sym} 2420 1530 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 1500 0 0 {name=l164 lab=VSS}
T {0.42/0.15: minimum, static logic} 2440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1500 0 0 {name=MG1IP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2780 1500 0 0 {name=l166 lab=en1b}
C {lab_pin.sym} 2820 1530 0 0 {name=l167 lab=en1}
C {lab_pin.sym} 2820 1500 0 0 {name=l168 lab=VDD}
T {0.42/0.15 hvt: minimum, static logic} 2840 1540 0 0 0.2 0.2 {}
T {CLKC: CLK gated by en1} -80 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MCCN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l169 lab=CLKC}
C {lab_pin.sym} -20 1800 0 0 {name=l170 lab=ckb}
C {lab_pin.sym} 20 1830 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=VSS}
T {0.65/0.15: comparator tail and precharge gates, RC and NAND, about 25 fF} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MCEN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l173 lab=CLKC}
C {lab_pin.sym} 380 1800 0 0 {name=l174 lab=en1b}
C {lab_pin.sym} 420 1830 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l176 lab=VSS}
T {0.65/0.15: ENA low ends CLKC at once} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1800 0 0 {name=MCEP L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l178 lab=en1b}
C {lab_pin.sym} 820 1830 0 0 {name=l179 lab=cp}
C {lab_pin.sym} 820 1800 0 0 {name=l180 lab=VDD}
T {2/0.15 hvt nf 2: two in series pull up as one of 1 um} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1800 0 0 {name=MCCP L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l181 lab=cp}
C {lab_pin.sym} 1180 1800 0 0 {name=l182 lab=ckb}
C {lab_pin.sym} 1220 1830 0 0 {name=l183 lab=CLKC}
C {lab_pin.sym} 1220 1800 0 0 {name=l184 lab=VDD}
T {2/0.15 hvt nf 2: two in series pull up as one of 1 um} 1240 1840 0 0 0.2 0.2 {}
T {PH1B and PH1: PH1 may rise only once PH2B has been high for the gap} -80 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MA1NC L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l185 lab=PH1B}
C {lab_pin.sym} -20 2100 0 0 {name=l186 lab=CLKC}
C {lab_pin.sym} 20 2130 0 0 {name=l187 lab=a1n}
C {lab_pin.sym} 20 2100 0 0 {name=l188 lab=VSS}
T {0.65/0.15 as nand2_1: edge into 0.2 pF sets half the gap} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MA1NL L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l189 lab=a1n}
C {lab_pin.sym} 380 2100 0 0 {name=l190 lab=ph2b_late}
C {lab_pin.sym} 420 2130 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 420 2100 0 0 {name=l192 lab=VSS}
T {0.65/0.15 as nand2_1: edge into 0.2 pF sets half the gap} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2100 0 0 {name=MA1PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 780 2100 0 0 {name=l194 lab=CLKC}
C {lab_pin.sym} 820 2130 0 0 {name=l195 lab=PH1B}
C {lab_pin.sym} 820 2100 0 0 {name=l196 lab=VDD}
T {1/0.15 hvt as nand2_1: 0.2 pF of chopper gates} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2100 0 0 {name=MA1PL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l198 lab=ph2b_late}
C {lab_pin.sym} 1220 2130 0 0 {name=l199 lab=PH1B}
C {lab_pin.sym} 1220 2100 0 0 {name=l200 lab=VDD}
T {1/0.15 hvt as nand2_1: 0.2 pF of chopper gates} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MD1N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l201 lab=PH1}
C {lab_pin.sym} 1580 2100 0 0 {name=l202 lab=PH1B}
C {lab_pin.sym} 1620 2130 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1620 2100 0 0 {name=l204 lab=VSS}
T {1.3/0.15 nf 2 as inv_2: 0.2 pF of chopper gates} 1640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2100 0 0 {name=MD1P L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1980 2100 0 0 {name=l206 lab=PH1B}
C {lab_pin.sym} 2020 2130 0 0 {name=l207 lab=PH1}
C {lab_pin.sym} 2020 2100 0 0 {name=l208 lab=VDD}
T {2/0.15 hvt nf 2 as inv_2: 0.2 pF of chopper gates} 2040 2140 0 0 0.2 0.2 {}
T {PH2B and PH2: the gate on the inverted clock needs no latch, because ENA rises only while CLK is high} -80 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MA2NC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l209 lab=PH2B}
C {lab_pin.sym} -20 2400 0 0 {name=l210 lab=ckb}
C {lab_pin.sym} 20 2430 0 0 {name=l211 lab=a2n}
C {lab_pin.sym} 20 2400 0 0 {name=l212 lab=VSS}
T {1/0.15: three in series pull down like nand2_1's two of 0.65} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MA2NE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l213 lab=a2n}
C {lab_pin.sym} 380 2400 0 0 {name=l214 lab=ENA}
C {lab_pin.sym} 420 2430 0 0 {name=l215 lab=a2m}
C {lab_pin.sym} 420 2400 0 0 {name=l216 lab=VSS}
T {1/0.15: three in series pull down like nand2_1's two of 0.65} 440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MA2NL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l217 lab=a2m}
C {lab_pin.sym} 780 2400 0 0 {name=l218 lab=ph1b_late}
C {lab_pin.sym} 820 2430 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l220 lab=VSS}
T {1/0.15: three in series pull down like nand2_1's two of 0.65} 840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2400 0 0 {name=MA2PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l222 lab=ckb}
C {lab_pin.sym} 1220 2430 0 0 {name=l223 lab=PH2B}
C {lab_pin.sym} 1220 2400 0 0 {name=l224 lab=VDD}
T {1/0.15 hvt as nand2_1: 0.2 pF of chopper gates} 1240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2400 0 0 {name=MA2PE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l226 lab=ENA}
C {lab_pin.sym} 1620 2430 0 0 {name=l227 lab=PH2B}
C {lab_pin.sym} 1620 2400 0 0 {name=l228 lab=VDD}
T {1/0.15 hvt: ENA low ends PH2 at once} 1640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2400 0 0 {name=MA2PL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l230 lab=ph1b_late}
C {lab_pin.sym} 2020 2430 0 0 {name=l231 lab=PH2B}
C {lab_pin.sym} 2020 2400 0 0 {name=l232 lab=VDD}
T {1/0.15 hvt as nand2_1: 0.2 pF of chopper gates} 2040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MD2N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l233 lab=PH2}
C {lab_pin.sym} 2380 2400 0 0 {name=l234 lab=PH2B}
C {lab_pin.sym} 2420 2430 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 2420 2400 0 0 {name=l236 lab=VSS}
T {1.3/0.15 nf 2 as inv_2: 0.2 pF of chopper gates} 2440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 2400 0 0 {name=MD2P L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 2780 2400 0 0 {name=l238 lab=PH2B}
C {lab_pin.sym} 2820 2430 0 0 {name=l239 lab=PH2}
C {lab_pin.sym} 2820 2400 0 0 {name=l240 lab=VDD}
T {2/0.15 hvt nf 2 as inv_2: 0.2 pF of chopper gates} 2840 2440 0 0 0.2 0.2 {}
T {CLKR buffer: CLKC through the RC delay} -80 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MR1N L=0.15 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l241 lab=rdlyb}
C {lab_pin.sym} -20 2700 0 0 {name=l242 lab=rdly}
C {lab_pin.sym} 20 2730 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l244 lab=VSS}
T {0.52/0.15 as buf_1: small first stage keeps the crowbar on the slow RC edge low} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2700 0 0 {name=MR1P L=0.15 W=0.79 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 380 2700 0 0 {name=l246 lab=rdly}
C {lab_pin.sym} 420 2730 0 0 {name=l247 lab=rdlyb}
C {lab_pin.sym} 420 2700 0 0 {name=l248 lab=VDD}
T {0.79/0.15 hvt as buf_1: its threshold sets the delay} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=MR2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l249 lab=CLKR}
C {lab_pin.sym} 780 2700 0 0 {name=l250 lab=rdlyb}
C {lab_pin.sym} 820 2730 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 820 2700 0 0 {name=l252 lab=VSS}
T {0.42/0.15: one flip-flop clock pin; a small gate keeps the first stage quick} 840 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2700 0 0 {name=MR2P L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=l254 lab=rdlyb}
C {lab_pin.sym} 1220 2730 0 0 {name=l255 lab=CLKR}
C {lab_pin.sym} 1220 2700 0 0 {name=l256 lab=VDD}
T {0.64/0.15 hvt: one flip-flop clock pin; a small gate keeps the first stage quick} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=RDLY W=0.35 L=161 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 3000 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 0 2970 0 0 {name=l258 lab=CLKC}
C {lab_pin.sym} 0 3030 0 0 {name=l259 lab=rdly}
T {high_po 0.35/161: 161 k, RC 33 ns for 22 ns at tt. high_po, not xhigh_po: its tc (+0.5e-3/K) is simulated, and its plain body keeps gmin stepping in range with EN low} 30 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3000 0 0 {name=CDLY W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l260 lab=rdly}
C {lab_pin.sym} 400 3030 0 0 {name=l261 lab=VSS}
T {mim 10/10: 206 fF, buffer input and wiring negligible} 430 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3000 0 0 {name=RGAP1 W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3000 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 800 2970 0 0 {name=l263 lab=PH1B}
C {lab_pin.sym} 800 3030 0 0 {name=l264 lab=ph1b_late}
T {high_po 0.35/46: 47 k, RC 4.8 ns; with the NAND3 edge into 0.2 pF a gap of 7.5 ns at tt} 830 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=CGAP1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l265 lab=ph1b_late}
C {lab_pin.sym} 1200 3030 0 0 {name=l266 lab=VSS}
T {mim 7/7: 102 fF, NAND input negligible} 1230 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=RGAP2 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1580 3000 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1600 2970 0 0 {name=l268 lab=PH2B}
C {lab_pin.sym} 1600 3030 0 0 {name=l269 lab=ph2b_late}
T {high_po 0.35/38: 39 k, RC 4.0 ns; with the NAND2 edge into 0.2 pF a gap of 7.6 ns at tt} 1630 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3000 0 0 {name=CGAP2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=l270 lab=ph2b_late}
C {lab_pin.sym} 2000 3030 0 0 {name=l271 lab=VSS}
T {mim 7/7: 102 fF, NAND input negligible} 2030 3040 0 0 0.2 0.2 {}
C {capa.sym} 0 3300 0 0 {name=CWCKB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3270 0 0 {name=l272 lab=ckb}
C {lab_pin.sym} 0 3330 0 0 {name=l273 lab=VSS}
T {estimated wire load} 30 3290 0 0 0.2 0.2 {}
C {capa.sym} 400 3300 0 0 {name=CWM1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 3270 0 0 {name=l274 lab=m1b}
C {lab_pin.sym} 400 3330 0 0 {name=l275 lab=VSS}
T {estimated wire load} 430 3290 0 0 0.2 0.2 {}
C {capa.sym} 800 3300 0 0 {name=CWQ1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 3270 0 0 {name=l276 lab=q1}
C {lab_pin.sym} 800 3330 0 0 {name=l277 lab=VSS}
T {estimated wire load} 830 3290 0 0 0.2 0.2 {}
C {capa.sym} 1200 3300 0 0 {name=CWM2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 3270 0 0 {name=l278 lab=m2b}
C {lab_pin.sym} 1200 3330 0 0 {name=l279 lab=VSS}
T {estimated wire load} 1230 3290 0 0 0.2 0.2 {}
C {capa.sym} 1600 3300 0 0 {name=CWEN1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 3270 0 0 {name=l280 lab=en1b}
C {lab_pin.sym} 1600 3330 0 0 {name=l281 lab=VSS}
T {estimated wire load} 1630 3290 0 0 0.2 0.2 {}
