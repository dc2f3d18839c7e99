v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=FFP}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=FFN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=CLKC}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=CLKR}
C {opin.sym} -400 -280 0 0 {name=p9 lab=D}
C {opin.sym} -400 -240 0 0 {name=p10 lab=DB}
C {opin.sym} -400 -200 0 0 {name=p11 lab=BS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=TL}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {2/0.5 x2 lvt: main pair, y2} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 sig_type=std_logic lab=X2}
C {lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 230 0 0 {name=l7 sig_type=std_logic lab=TL}
C {lab_pin.sym} 320 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2/0.5 x2 lvt: main pair, y2} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M1F L=0.5 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=FFP}
C {lab_pin.sym} 620 230 0 0 {name=l11 sig_type=std_logic lab=TL}
C {lab_pin.sym} 620 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2/0.5 x3 lvt: 1.5 x main gm, y1} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M2F L=0.5 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 880 200 0 0 {name=l14 sig_type=std_logic lab=FFN}
C {lab_pin.sym} 920 230 0 0 {name=l15 sig_type=std_logic lab=TL}
C {lab_pin.sym} 920 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2/0.5 x3 lvt: 1.5 x main gm, y1} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l17 sig_type=std_logic lab=TL}
C {lab_pin.sym} 430 400 0 0 {name=l18 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 470 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {4/0.15: tail switch} 490 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 30 0 0 {name=l23 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2/0.15: latch} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 sig_type=std_logic lab=OP}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=ON}
C {lab_pin.sym} 320 30 0 0 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 320 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {2/0.15: latch} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l29 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 -200 0 0 {name=l30 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 -230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {2/0.15: latch} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l33 sig_type=std_logic lab=OP}
C {lab_pin.sym} 280 -200 0 0 {name=l34 sig_type=std_logic lab=ON}
C {lab_pin.sym} 320 -230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {2/0.15: latch} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l37 sig_type=std_logic lab=ON}
C {lab_pin.sym} 580 -200 0 0 {name=l38 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 620 -230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {1/0.15: precharge} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l41 sig_type=std_logic lab=OP}
C {lab_pin.sym} 780 -200 0 0 {name=l42 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 820 -230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {1/0.15: precharge} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l45 sig_type=std_logic lab=X1}
C {lab_pin.sym} 980 -200 0 0 {name=l46 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1020 -230 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {1/0.15: precharge} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l49 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1220 -230 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {1/0.15: precharge} 1240 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1350 -200 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 -200 0 0 {name=l53 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1390 -200 0 0 {name=l54 sig_type=std_logic lab=RN}
T {state-independent load on ON, OP} 1290 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1350 0 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 0 0 0 {name=l55 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1390 0 0 0 {name=l56 sig_type=std_logic lab=RP}
C {sky130_stdcells/nand2_1.sym} 1600 -200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -220 0 0 {name=l57 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1540 -180 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 -200 0 0 {name=l59 sig_type=std_logic lab=Q}
T {hold the decision} 1540 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1600 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -20 0 0 {name=l60 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1540 20 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l62 sig_type=std_logic lab=QB}
T {retime on CLKR in one six-NAND flip-flop: only SETB and RESETB move DQ and DQB, and both take CLKR directly} 1800 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l89 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1780 700 0 0 {name=l90 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 1820 670 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 700 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {0.65/0.15: one gate load} 1840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 850 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 880 0 0 {name=l93 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1780 850 0 0 {name=l94 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 820 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 850 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {0.65/0.15: as above} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l97 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1780 1200 0 0 {name=l98 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 1820 1230 0 0 {name=l99 sig_type=std_logic lab=DIN_STACK1}
C {lab_pin.sym} 1820 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {0.65/0.15: two in series, one gate load} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 0 {name=l101 sig_type=std_logic lab=DIN_STACK1}
C {lab_pin.sym} 1780 1350 0 0 {name=l102 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 1380 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1350 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {0.65/0.15: as above} 1840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 730 0 0 {name=l105 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2180 700 0 0 {name=l106 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2220 670 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 700 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {0.65/0.15: drives DQ and RESETB} 2240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 850 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 880 0 0 {name=l109 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2180 850 0 0 {name=l110 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 2220 820 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 850 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {0.65/0.15: holds SETB high while CLKR is low} 2240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l113 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2180 1200 0 0 {name=l114 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2220 1230 0 0 {name=l115 sig_type=std_logic lab=SETB_STACK1}
C {lab_pin.sym} 2220 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {0.65/0.15: two in series} 2240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1350 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 0 {name=l117 sig_type=std_logic lab=SETB_STACK1}
C {lab_pin.sym} 2180 1350 0 0 {name=l118 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 2220 1380 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1350 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {0.65/0.15: CLKR at the foot, source at VSS} 2240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 730 0 0 {name=l121 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 2580 700 0 0 {name=l122 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 2620 670 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 700 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {0.65/0.15: as SETB} 2640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 850 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 880 0 0 {name=l125 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 2580 850 0 0 {name=l126 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2620 820 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 850 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {0.65/0.15: as SETB} 2640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=M21 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 0 {name=l129 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 2580 1000 0 0 {name=l130 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 2620 970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {0.65/0.15: holds RESETB high while CLKR is low} 2640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l133 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 2580 1200 0 0 {name=l134 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 2620 1230 0 0 {name=l135 sig_type=std_logic lab=RESETB_STACK1}
C {lab_pin.sym} 2620 1200 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {1/0.15: three in series, falls as fast as SETB} 2640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1350 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1320 0 0 {name=l137 sig_type=std_logic lab=RESETB_STACK1}
C {lab_pin.sym} 2580 1350 0 0 {name=l138 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2620 1380 0 0 {name=l139 sig_type=std_logic lab=RESETB_STACK2}
C {lab_pin.sym} 2620 1350 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {1/0.15: as above} 2640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l141 sig_type=std_logic lab=RESETB_STACK2}
C {lab_pin.sym} 2580 1500 0 0 {name=l142 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 2620 1530 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1500 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {1/0.15: CLKR at the foot, source at VSS} 2640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=M25 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 730 0 0 {name=l145 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 2980 700 0 0 {name=l146 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3020 670 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 700 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {0.65/0.15: the only load on the latch's Q} 3040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 850 0 0 {name=M26 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 880 0 0 {name=l149 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 2980 850 0 0 {name=l150 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 3020 820 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 850 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {0.65/0.15: one gate load} 3040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M27 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l153 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 2980 1200 0 0 {name=l154 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3020 1230 0 0 {name=l155 sig_type=std_logic lab=DINB_STACK1}
C {lab_pin.sym} 3020 1200 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {0.65/0.15: the only load on the latch's Q} 3040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1350 0 0 {name=M28 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1320 0 0 {name=l157 sig_type=std_logic lab=DINB_STACK1}
C {lab_pin.sym} 2980 1350 0 0 {name=l158 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 3020 1380 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1350 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {0.65/0.15: two in series} 3040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 700 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 730 0 0 {name=l161 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 3380 700 0 0 {name=l162 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 3420 670 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 700 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {0.65/0.15: sets DQ} 3440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 850 0 0 {name=M30 L=1 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 880 0 0 {name=l165 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 3380 850 0 0 {name=l166 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3420 820 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 850 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {0.65/1: weak hold, so that one long solver step cannot flip the latch} 3440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1200 0 0 {name=M31 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l169 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 3380 1200 0 0 {name=l170 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 3420 1230 0 0 {name=l171 sig_type=std_logic lab=DQ_STACK1}
C {lab_pin.sym} 3420 1200 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {0.65/0.15: output latch, two gate loads} 3440 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1350 0 0 {name=M32 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1320 0 0 {name=l173 sig_type=std_logic lab=DQ_STACK1}
C {lab_pin.sym} 3380 1350 0 0 {name=l174 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3420 1380 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 1350 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {0.65/0.15: pulls DQ down once DQB rises} 3440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 700 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 730 0 0 {name=l177 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3780 700 0 0 {name=l178 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 3820 670 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 700 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {0.65/0.15: mirror of DQ} 3840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 850 0 0 {name=M34 L=1 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 880 0 0 {name=l181 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3780 850 0 0 {name=l182 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 3820 820 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 850 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {0.65/1: mirror of DQ} 3840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1200 0 0 {name=M35 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 0 {name=l185 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3780 1200 0 0 {name=l186 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 3820 1230 0 0 {name=l187 sig_type=std_logic lab=DQB_STACK1}
C {lab_pin.sym} 3820 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {0.65/0.15: mirror of DQ} 3840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1350 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1320 0 0 {name=l189 sig_type=std_logic lab=DQB_STACK1}
C {lab_pin.sym} 3780 1350 0 0 {name=l190 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 3820 1380 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 1350 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {0.65/0.15: mirror of DQ} 3840 1340 0 0 0.2 0.2 {}
T {DAC drivers, matched and sized as buf_4 with an hvt PMOS: each first stage also drives one bitstream inverter} 1800 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 1800 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l193 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1780 1800 0 0 {name=l69 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1820 1770 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1800 0 0 {name=l195 sig_type=std_logic lab=VDD}
T {1/0.15: first stage, as buf_4} 1840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M38 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l196 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1780 2000 0 0 {name=l197 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1820 2030 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2000 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {0.65/0.15: as buf_4} 1840 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 1800 0 0 {name=M39 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 1830 0 0 {name=l200 sig_type=std_logic lab=D}
C {lab_pin.sym} 2180 1800 0 0 {name=l201 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2220 1770 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1800 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {4/0.15, 4 fingers: DAC switch gates, as buf_4} 2240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=M40 L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=l204 sig_type=std_logic lab=D}
C {lab_pin.sym} 2180 2000 0 0 {name=l205 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2220 2030 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2000 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {2.6/0.15, 4 fingers: as buf_4} 2240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 1800 0 0 {name=M41 L=0.15 W=0.79 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2620 1830 0 0 {name=l208 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2580 1800 0 0 {name=l209 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2620 1770 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1800 0 0 {name=l211 sig_type=std_logic lab=VDD}
T {0.79/0.15: bitstream, as buf_1} 2640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2000 0 0 {name=M42 L=0.15 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 0 {name=l212 sig_type=std_logic lab=BS}
C {lab_pin.sym} 2580 2000 0 0 {name=l213 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2620 2030 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2000 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {0.52/0.15: as buf_1} 2640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1800 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 1830 0 0 {name=l216 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 2980 1800 0 0 {name=l217 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3020 1770 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 1800 0 0 {name=l219 sig_type=std_logic lab=VDD}
T {1/0.15: first stage, as buf_4} 3040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2000 0 0 {name=M44 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l220 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 2980 2000 0 0 {name=l221 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 3020 2030 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 2000 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {0.65/0.15: as buf_4} 3040 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1800 0 0 {name=M45 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3420 1830 0 0 {name=l224 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3380 1800 0 0 {name=l225 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 3420 1770 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 1800 0 0 {name=l227 sig_type=std_logic lab=VDD}
T {4/0.15, 4 fingers: DAC switch gates, as buf_4} 3440 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2000 0 0 {name=M46 L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1970 0 0 {name=l228 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3380 2000 0 0 {name=l229 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 3420 2030 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 2000 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {2.6/0.15, 4 fingers: as buf_4} 3440 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3800 1800 0 0 {name=M47 L=0.15 W=0.79 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3820 1830 0 0 {name=l232 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 3780 1800 0 0 {name=l233 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 3820 1770 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 1800 0 0 {name=l235 sig_type=std_logic lab=VDD}
T {0.79/0.15: matches the load of BS} 3840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 2000 0 0 {name=M48 L=0.15 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1970 0 0 {name=l236 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 3780 2000 0 0 {name=l237 sig_type=std_logic lab=DBN}
C {lab_pin.sym} 3820 2030 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 2000 0 0 {name=l239 sig_type=std_logic lab=VSS}
T {0.52/0.15: as above} 3840 1990 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -30 0 0 {name=l77 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2600 30 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wire load} 2630 -10 0 0 0.2 0.2 {}
C {capa.sym} 2750 0 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -30 0 0 {name=l79 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2750 30 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load} 2780 -10 0 0 0.2 0.2 {}
C {capa.sym} 2900 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 -30 0 0 {name=l81 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2900 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {estimated wire load} 2930 -10 0 0 0.2 0.2 {}
C {capa.sym} 3050 0 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -30 0 0 {name=l83 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3050 30 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {estimated wire load} 3080 -10 0 0 0.2 0.2 {}
C {capa.sym} 2600 300 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 270 0 0 {name=l85 sig_type=std_logic lab=D}
C {lab_pin.sym} 2600 330 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {estimated wire load} 2630 290 0 0 0.2 0.2 {}
C {capa.sym} 2750 300 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 270 0 0 {name=l87 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2750 330 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {estimated wire load} 2780 290 0 0 0.2 0.2 {}
