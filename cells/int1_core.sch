v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IREF}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PH1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PH2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PH2B}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ENA}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ENAB}
T {reference and bias} 0 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPREF L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {8/2 lvt x2: IREF diode, weak inversion like MPA} 40 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {8/2 lvt: 1 uA into the NMOS reference} 440 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNREF L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS reference, 1 uA} 840 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPCN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {8/2 lvt: 1 uA into the VCN diode} 1240 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNCN L=6 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1620 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.6/6: VCN, sinks at 0.2 V} 1640 40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNCP L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPCP L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 170 0 0 {name=l28 sig_type=std_logic lab=RCP}
T {12/1 lvt: VCP diode at the cascodes' current density, from RCP} 440 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPAB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 200 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 820 170 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {8/2 lvt: 1 uA into the class-AB NMOS replica} 840 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNR2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l33 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 1220 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 170 0 0 {name=l35 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 1220 230 0 0 {name=l36 sig_type=std_logic lab=NR}
T {replica of MABN} 1240 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MNR1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1620 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 170 0 0 {name=l39 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1620 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {replica of MON, 1/3} 1640 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNAB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=VBPAB}
C {lab_pin.sym} 20 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l45 sig_type=std_logic lab=VBPAB}
C {lab_pin.sym} 420 400 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l47 sig_type=std_logic lab=VBPAB}
C {lab_pin.sym} 420 370 0 0 {name=l48 sig_type=std_logic lab=PR}
T {replica of MABP} 440 440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPR1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l49 sig_type=std_logic lab=PR}
C {lab_pin.sym} 820 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l51 sig_type=std_logic lab=PR}
C {lab_pin.sym} 820 370 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {replica of MOP, 1/3} 840 440 0 0 0 0.2 0.2 {}
T {input chopper} 0 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSI1 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l53 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 830 0 0 {name=l56 sig_type=std_logic lab=GP}
T {8/0.35 lvt: about 1 kohm at 0.81 V} 40 840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MSI2 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l57 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 420 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l59 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 830 0 0 {name=l60 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MSI3 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 820 800 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 770 0 0 {name=l63 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 830 0 0 {name=l64 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MSI4 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l65 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1220 800 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 770 0 0 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 830 0 0 {name=l68 sig_type=std_logic lab=GP}
T {input pair and tail} 0 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M1 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l69 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1170 0 0 {name=l71 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 1230 0 0 {name=l72 sig_type=std_logic lab=TAIL}
T {40/2 lvt: gm 115 uS at 5 uA, four times the area of 20/1 for offset} 40 1240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M2 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l73 sig_type=std_logic lab=GN}
C {lab_pin.sym} 420 1200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1170 0 0 {name=l75 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 1230 0 0 {name=l76 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MT L=2 W=2 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1170 0 0 {name=l79 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 1230 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {2/2 x11: 10 uA pair and 1 uA cascode bias} 840 1240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MCA L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l81 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 1220 1200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1220 1230 0 0 {name=l84 sig_type=std_logic lab=DA}
T {10/0.5 lvt: shields the pair from cascode mismatch} 1240 1240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MCB L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l85 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 1620 1200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1170 0 0 {name=l87 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1620 1230 0 0 {name=l88 sig_type=std_logic lab=DB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPCI L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l89 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1400 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l91 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 20 1370 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {8/2 lvt: 1 uA into the pair cascode bias} 40 1440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MNCI L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l93 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 420 1400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1370 0 0 {name=l95 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 420 1430 0 0 {name=l96 sig_type=std_logic lab=TAIL}
T {0.5/4 lvt: pair drains 0.2 V above the tail} 440 1440 0 0 0 0.2 0.2 {}
T {folding sources} 0 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPA L=3 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l97 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1800 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l99 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 1770 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {8/3 lvt x6: 4.1 uA fixed share, weak inversion; the CMFB sources carry the rest} 40 1840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MPB L=3 W=8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l101 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 1800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1830 0 0 {name=l103 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 1770 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MPCA L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l105 sig_type=std_logic lab=DS}
C {lab_pin.sym} 820 1800 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1830 0 0 {name=l107 sig_type=std_logic lab=FA}
C {lab_pin.sym} 820 1770 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {8/2 lvt x2: 2 uA under CMFB control, weak inversion like MPA} 840 1840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MPCB L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l109 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1220 1800 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l111 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1220 1770 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {output chopper at the PMOS cascode drains} 0 2110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MSF1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l113 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 2200 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l115 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 20 2170 0 0 {name=l116 sig_type=std_logic lab=X1}
T {2/0.35 lvt: carries the 2 uA branch} 40 2240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=MSF2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2200 0 0 {name=l117 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 420 2200 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2230 0 0 {name=l119 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 420 2170 0 0 {name=l120 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2200 0 0 {name=MSF3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2200 0 0 {name=l121 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 820 2200 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2230 0 0 {name=l123 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 820 2170 0 0 {name=l124 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MSF4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 2200 0 0 {name=l125 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1220 2200 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2230 0 0 {name=l127 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 1220 2170 0 0 {name=l128 sig_type=std_logic lab=X1}
T {output chopper at the NMOS cascode drains} 0 2510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MSN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l129 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 2600 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2570 0 0 {name=l131 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 20 2630 0 0 {name=l132 sig_type=std_logic lab=Y1}
T {2/0.15: carries the 2 uA branch} 40 2640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MSN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2600 0 0 {name=l133 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 420 2600 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2570 0 0 {name=l135 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 420 2630 0 0 {name=l136 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MSN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2600 0 0 {name=l137 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 820 2600 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2570 0 0 {name=l139 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 820 2630 0 0 {name=l140 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MSN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2600 0 0 {name=l141 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1220 2600 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2570 0 0 {name=l143 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1220 2630 0 0 {name=l144 sig_type=std_logic lab=Y1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MNA L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2600 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 2600 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2570 0 0 {name=l147 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1620 2630 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {2/2 x2: 2 uA branch sink} 1640 2640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNB L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l149 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 2800 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2770 0 0 {name=l151 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 2830 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {output branch OUTP} 0 3110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MPC1 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l153 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 3200 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3230 0 0 {name=l155 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 20 3170 0 0 {name=l156 sig_type=std_logic lab=FA}
T {24/1 lvt cascode: Vdsat 0.1 V at fast_hot} 40 3240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3200 0 0 {name=MABP1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 3200 0 0 {name=l157 sig_type=std_logic lab=VBPAB}
C {lab_pin.sym} 420 3200 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3230 0 0 {name=l159 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 420 3170 0 0 {name=l160 sig_type=std_logic lab=X1}
T {8/1 lvt: class-AB control, area for its offset at the chopper nodes} 440 3240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3200 0 0 {name=MABN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 3200 0 0 {name=l161 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 820 3200 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3170 0 0 {name=l163 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 3230 0 0 {name=l164 sig_type=std_logic lab=Y1}
T {4/2 lvt: class-AB control, area for its offset at the chopper nodes} 840 3240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 3200 0 0 {name=l165 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 3200 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3170 0 0 {name=l167 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1220 3230 0 0 {name=l168 sig_type=std_logic lab=NA}
T {4/1 cascode: Vdsat 0.1 V at fast_hot} 1240 3240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3200 0 0 {name=MOP1 L=2 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 3200 0 0 {name=l169 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 3200 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3230 0 0 {name=l171 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 3170 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {2/2 lvt x3: 3.4 uA quiescent at tt, sources 10 uA, area for its offset at the chopper nodes} 1640 3240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MON1 L=1 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 3400 0 0 {name=l173 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 3400 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3370 0 0 {name=l175 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 3430 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {4/1 lvt x3: 3.4 uA quiescent at tt, sinks 10 uA, area for its offset at the chopper nodes} 40 3440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3400 0 0 {name=CCX1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3370 0 0 {name=l177 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 3430 0 0 {name=l178 sig_type=std_logic lab=ZX1}
T {Miller 1.1 pF to each gate} 440 3440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3400 0 0 {name=CCY1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=l179 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 3430 0 0 {name=l180 sig_type=std_logic lab=ZY1}
C {sky130_fd_pr/res_high_po.sym} 1200 3400 0 0 {name=RZX1 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3370 0 0 {name=l181 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1200 3430 0 0 {name=l182 sig_type=std_logic lab=ZX1}
C {lab_pin.sym} 1180 3400 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {about 50 kohm: zero nulling} 1240 3440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3400 0 0 {name=RZY1 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3370 0 0 {name=l184 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1600 3430 0 0 {name=l185 sig_type=std_logic lab=ZY1}
C {lab_pin.sym} 1580 3400 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {about 25 kohm: zero nulling} 1640 3440 0 0 0 0.2 0.2 {}
T {output branch OUTN} 0 3710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3800 0 0 {name=MPC2 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 3800 0 0 {name=l187 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 3800 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3830 0 0 {name=l189 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 20 3770 0 0 {name=l190 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3800 0 0 {name=MABP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 3800 0 0 {name=l191 sig_type=std_logic lab=VBPAB}
C {lab_pin.sym} 420 3800 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3830 0 0 {name=l193 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 420 3770 0 0 {name=l194 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3800 0 0 {name=MABN2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 3800 0 0 {name=l195 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 820 3800 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3770 0 0 {name=l197 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 3830 0 0 {name=l198 sig_type=std_logic lab=Y2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 3800 0 0 {name=l199 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 3800 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3770 0 0 {name=l201 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1220 3830 0 0 {name=l202 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3800 0 0 {name=MOP2 L=2 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 3800 0 0 {name=l203 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620 3800 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3830 0 0 {name=l205 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 3770 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4000 0 0 {name=MON2 L=1 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 4000 0 0 {name=l207 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 20 4000 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3970 0 0 {name=l209 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 4030 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4000 0 0 {name=CCX2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3970 0 0 {name=l211 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 4030 0 0 {name=l212 sig_type=std_logic lab=ZX2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 4000 0 0 {name=CCY2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3970 0 0 {name=l213 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 4030 0 0 {name=l214 sig_type=std_logic lab=ZY2}
C {sky130_fd_pr/res_high_po.sym} 1200 4000 0 0 {name=RZX2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3970 0 0 {name=l215 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1200 4030 0 0 {name=l216 sig_type=std_logic lab=ZX2}
C {lab_pin.sym} 1180 4000 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 4000 0 0 {name=RZY2 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3970 0 0 {name=l218 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1600 4030 0 0 {name=l219 sig_type=std_logic lab=ZY2}
C {lab_pin.sym} 1580 4000 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {common-mode feedback} 0 4310 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 4400 0 0 {name=RS1 W=0.35 L=2340.36 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4370 0 0 {name=l221 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 4430 0 0 {name=l222 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -20 4400 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {0.35/2339 xhigh_po, about 17 Mohm, drawn as one serpentine of 60 runs: output CM sense} 40 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 4400 0 0 {name=RS2 W=0.35 L=2340.36 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 4370 0 0 {name=l224 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 4430 0 0 {name=l225 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 380 4400 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 4400 0 0 {name=RD1 W=0.35 L=544 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 4370 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 4430 0 0 {name=l228 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 4400 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {about 500 kohm: VDD/2 reference} 840 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 4400 0 0 {name=RD2 W=0.35 L=544 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4370 0 0 {name=l230 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1200 4430 0 0 {name=l231 sig_type=std_logic lab=DIVF}
C {lab_pin.sym} 1180 4400 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 4400 0 0 {name=MCS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 4400 0 0 {name=l233 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 1620 4400 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 4370 0 0 {name=l235 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1620 4430 0 0 {name=l236 sig_type=std_logic lab=CT}
T {4/1 lvt: CMFB pair, 1 uA each} 1640 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4600 0 0 {name=MCR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 4600 0 0 {name=l237 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 4600 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4570 0 0 {name=l239 sig_type=std_logic lab=DR}
C {lab_pin.sym} 20 4630 0 0 {name=l240 sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 400 4600 0 0 {name=MCT L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 4600 0 0 {name=l241 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 4600 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4570 0 0 {name=l243 sig_type=std_logic lab=CT}
C {lab_pin.sym} 420 4630 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {2/2 x4: 4 uA, so the CMFB spans the bias mirrors' mismatch at slow_cold} 440 4640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4600 0 0 {name=MPS L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 4600 0 0 {name=l245 sig_type=std_logic lab=DS}
C {lab_pin.sym} 820 4600 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 4630 0 0 {name=l247 sig_type=std_logic lab=DS}
C {lab_pin.sym} 820 4570 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {sense diode, mirrored x2 into each folding node} 840 4640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4600 0 0 {name=MPR L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 4600 0 0 {name=l249 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1220 4600 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4630 0 0 {name=l251 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1220 4570 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {power-down with EN low} 2400 4300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4400 0 0 {name=MEND L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 4400 0 0 {name=l900 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 2420 4400 0 0 {name=l901 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 4370 0 0 {name=l902 sig_type=std_logic lab=DIVF}
C {lab_pin.sym} 2420 4430 0 0 {name=l903 sig_type=std_logic lab=VSS}
T {1/0.15: opens the VDD/2 divider with EN low, 2 kohm against 545 kohm} 2440 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 4400 0 0 {name=MEIR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 4400 0 0 {name=l904 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 2820 4400 0 0 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 4370 0 0 {name=l906 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 4430 0 0 {name=l907 sig_type=std_logic lab=IREF}
T {1/0.15: IREF to VDD with EN low, every PMOS mirror off} 2840 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4400 0 0 {name=MEBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 4400 0 0 {name=l908 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 3220 4400 0 0 {name=l909 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 4370 0 0 {name=l910 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3220 4430 0 0 {name=l911 sig_type=std_logic lab=VSS}
T {1/0.15: VBN to VSS with EN low, every NMOS source off} 3240 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 4400 0 0 {name=MEX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 4400 0 0 {name=l912 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 3620 4400 0 0 {name=l913 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 4370 0 0 {name=l914 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 4430 0 0 {name=l915 sig_type=std_logic lab=X1}
T {0.42/0.15: output PMOS gate high with EN low} 3640 4440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4600 0 0 {name=MEX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 4600 0 0 {name=l916 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 2420 4600 0 0 {name=l917 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 4570 0 0 {name=l918 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 4630 0 0 {name=l919 sig_type=std_logic lab=X2}
T {0.42/0.15: output PMOS gate high with EN low} 2440 4640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 4600 0 0 {name=MEY1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 4600 0 0 {name=l920 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 2820 4600 0 0 {name=l921 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 4570 0 0 {name=l922 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2820 4630 0 0 {name=l923 sig_type=std_logic lab=VSS}
T {0.42/0.15: output NMOS gate low with EN low} 2840 4640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4600 0 0 {name=MEY2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 4600 0 0 {name=l924 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 3220 4600 0 0 {name=l925 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 4570 0 0 {name=l926 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 3220 4630 0 0 {name=l927 sig_type=std_logic lab=VSS}
T {0.42/0.15: output NMOS gate low with EN low} 3240 4640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4800 0 0 {name=MEVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 4800 0 0 {name=l928 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 2420 4800 0 0 {name=l929 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 4770 0 0 {name=l930 sig_type=std_logic lab=VBNAB}
C {lab_pin.sym} 2420 4830 0 0 {name=l931 sig_type=std_logic lab=VSS}
T {0.42/0.15: class-AB NMOS gates low with EN low, no current to sink} 2440 4840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 4800 0 0 {name=MEVP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 4800 0 0 {name=l932 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 2820 4800 0 0 {name=l933 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 4770 0 0 {name=l934 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 4830 0 0 {name=l935 sig_type=std_logic lab=VBPAB}
T {0.42/0.15: class-AB PMOS gates high with EN low, no current to source} 2840 4840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4800 0 0 {name=MENA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 4800 0 0 {name=l936 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 3220 4800 0 0 {name=l937 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 4770 0 0 {name=l938 sig_type=std_logic lab=NA}
C {lab_pin.sym} 3220 4830 0 0 {name=l939 sig_type=std_logic lab=VSS}
T {0.42/0.15: NA held at VSS with EN low, no current to sink} 3240 4840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 4800 0 0 {name=MENB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 4800 0 0 {name=l940 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 3620 4800 0 0 {name=l941 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 4770 0 0 {name=l942 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 4830 0 0 {name=l943 sig_type=std_logic lab=VSS}
T {0.42/0.15: NB held at VSS with EN low, no current to sink} 3640 4840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 5200 0 0 {name=RCP W=0.35 L=204 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5170 0 0 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 5230 0 0 {name=l902 sig_type=std_logic lab=RCP}
C {lab_pin.sym} -20 5200 0 0 {name=l903 sig_type=std_logic lab=VSS}
T {about 200 kohm: VCP offset of 0.2 V at tt from a PTAT current, so the folding sources keep about twice their Vdsat} 40 5240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 5200 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 5170 0 0 {name=l904 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 400 5230 0 0 {name=l905 sig_type=std_logic lab=OUTP}
T {0.1 pF: bypasses the sense above 100 kHz, bottom plate on the output} 440 5240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5200 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 5170 0 0 {name=l906 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 800 5230 0 0 {name=l907 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 1200 5200 0 0 {name=RLINK W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5170 0 0 {name=l908 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 1200 5230 0 0 {name=l909 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1180 5200 0 0 {name=l910 sig_type=std_logic lab=VSS}
T {about 4 kohm link: the common-mode loop is probed across it} 1240 5240 0 0 0 0.2 0.2 {}
