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
C {sky130_stdcells/dfxbp_1.sym} 1900 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1810 -210 0 0 {name=l63 sig_type=std_logic lab=CLKR}
C {lab_pin.sym} 1810 -190 0 0 {name=l64 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1990 -210 0 0 {name=l65 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 1990 -190 0 0 {name=l68 sig_type=std_logic lab=DQB}
T {retime on CLKR in one flip-flop: an undecided latch then still gives complementary D and DB} 1840 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 2200 -200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 -200 0 0 {name=l69 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 2240 -200 0 0 {name=l70 sig_type=std_logic lab=D}
T {DAC drive} 2140 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 2200 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 0 0 0 {name=l71 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 2240 0 0 0 {name=l72 sig_type=std_logic lab=DB}
T {DAC drive} 2140 40 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2200 200 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 200 0 0 {name=l73 sig_type=std_logic lab=DQ}
C {lab_pin.sym} 2240 200 0 0 {name=l74 sig_type=std_logic lab=BS}
T {bitstream} 2140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2200 400 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 400 0 0 {name=l75 sig_type=std_logic lab=DQB}
C {lab_pin.sym} 2240 400 0 0 {name=l76 sig_type=std_logic lab=BSB}
T {matches the load on DQ} 2140 440 0 0 0.2 0.2 {}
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
