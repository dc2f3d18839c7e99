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
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=IREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MP0 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2/4 x8 lvt: IREF diode, 2 uA} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -630 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2/4 lvt: 0.25 uA to NB} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MN0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 -370 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1/4 lvt: NMOS bias diode} 340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l13 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 -630 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {2/4 lvt: 0.25 uA to VNC} 640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MNB L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 620 -370 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {0.42/10 lvt: NMOS cascode bias, weak diode} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MPB L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l21 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 880 -600 0 0 {name=l22 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 920 -630 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {0.42/6 lvt: PMOS cascode bias, weak diode} 940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MN5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l25 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 -370 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1/4 lvt: 0.25 uA from VPC} 940 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MI1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l31 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {20/0.5 lvt: 2.5 uA, 1/gm small beside RD} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MI2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l33 sig_type=std_logic lab=FB}
C {lab_pin.sym} 280 0 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l35 sig_type=std_logic lab=SB}
C {lab_pin.sym} 320 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {20/0.5 lvt: 2.5 uA, 1/gm small beside RD} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1A L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l37 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1/4 x10 lvt: tail 2.5 uA} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MN1B L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 280 200 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1/4 x10 lvt: tail 2.5 uA} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 100 0 0 {name=RD W=0.35 L=310 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 70 0 0 {name=l45 sig_type=std_logic lab=SA}
C {lab_pin.sym} 150 130 0 0 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 130 100 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {high_po 0.35/310: sets G2, lowest tc and spread of the poly types} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1A L=4 W=2 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l48 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 -300 0 0 {name=l49 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 -330 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {2/4 x18 lvt: 4.5 uA source, CMFB} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP1B L=4 W=2 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l52 sig_type=std_logic lab=FB}
C {lab_pin.sym} 280 -300 0 0 {name=l53 sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 -330 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {2/4 x18 lvt: 4.5 uA source, CMFB} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP3A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l56 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -200 0 0 {name=l57 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 20 -230 0 0 {name=l58 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 -200 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {4/1 lvt: cascode, 2 uA} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP3B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 -200 0 0 {name=l61 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 320 -230 0 0 {name=l62 sig_type=std_logic lab=FB}
C {lab_pin.sym} 320 -200 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {4/1 lvt: cascode, 2 uA} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN3A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l64 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 400 0 0 {name=l65 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 20 430 0 0 {name=l66 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {4/1 lvt: cascode, 2 uA} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MN3B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l68 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 400 0 0 {name=l69 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 320 430 0 0 {name=l70 sig_type=std_logic lab=CB}
C {lab_pin.sym} 320 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {4/1 lvt: cascode, 2 uA} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MN2A L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l72 sig_type=std_logic lab=CA}
C {lab_pin.sym} -20 500 0 0 {name=l73 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 20 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {2/4 x4 lvt: sink 2 uA, CMFB} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MN2B L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l76 sig_type=std_logic lab=CB}
C {lab_pin.sym} 280 500 0 0 {name=l77 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 320 530 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {2/4 x4 lvt: sink 2 uA, CMFB} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=XC2P model=cap_mim_m3_1 W=30 L=27.5 MF=6 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l80 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 30 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {6 x 30/27.5 mim: C2 = 10 pF} 730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=XC2N model=cap_mim_m3_1 W=30 L=27.5 MF=6 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 30 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {6 x 30/27.5 mim: C2 = 10 pF} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MV1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 -600 0 0 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 -630 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -600 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {0.42/20 lvt: VDD/2 divider} 1240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MV2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -430 0 0 {name=l90 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 -400 0 0 {name=l91 sig_type=std_logic lab=VCM}
T {0.42/20 lvt: own well, VDD/2 divider} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l93 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 30 0 0 {name=l94 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 0 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {4/1 lvt: CM sense} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MR1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l96 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1480 0 0 0 {name=l97 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 30 0 0 {name=l98 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1520 0 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {4/1 lvt: CM reference} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l101 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 30 0 0 {name=l102 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1820 0 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {4/1 lvt: CM sense} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MR2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l104 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2080 0 0 0 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 30 0 0 {name=l106 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2120 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {4/1 lvt: CM reference} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 100 0 0 {name=RC1 W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 70 0 0 {name=l108 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1350 130 0 0 {name=l109 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1330 100 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {high_po 0.35/2200: linear to 0.55 V} 1380 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1950 100 0 0 {name=RC2 W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 70 0 0 {name=l111 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1950 130 0 0 {name=l112 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1930 100 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {high_po 0.35/2200: linear to 0.55 V} 1980 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MT1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l114 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1180 200 0 0 {name=l115 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 230 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {1/4 lvt: tail 0.25 uA} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MT2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l118 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1480 200 0 0 {name=l119 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 230 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {1/4 lvt: tail 0.25 uA} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MT3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l122 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1780 200 0 0 {name=l123 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 230 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {1/4 lvt: tail 0.25 uA} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MT4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l126 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2080 200 0 0 {name=l127 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 230 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {1/4 lvt: tail 0.25 uA} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPR L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l130 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1180 -200 0 0 {name=l131 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 -230 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {2/4 x2 lvt: 0.5 uA, 1/9 of a source} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MQ1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l135 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 470 0 0 {name=l136 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1220 500 0 0 {name=l137 sig_type=std_logic lab=VDD}
T {8/1 lvt: CM sense} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MQR1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l138 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1480 500 0 0 {name=l139 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 470 0 0 {name=l140 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1520 500 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {8/1 lvt: CM reference} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MQ2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=l143 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 470 0 0 {name=l144 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1820 500 0 0 {name=l145 sig_type=std_logic lab=VDD}
T {8/1 lvt: CM sense} 1840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=MQR2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l146 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 2080 500 0 0 {name=l147 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 470 0 0 {name=l148 sig_type=std_logic lab=U4}
C {lab_pin.sym} 2120 500 0 0 {name=l149 sig_type=std_logic lab=VDD}
T {8/1 lvt: CM reference} 2140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 400 0 0 {name=RC3 W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 370 0 0 {name=l150 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1350 430 0 0 {name=l151 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1330 400 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {high_po 0.35/2200: linear to 0.55 V} 1380 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1950 400 0 0 {name=RC4 W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 370 0 0 {name=l153 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1950 430 0 0 {name=l154 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1930 400 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {high_po 0.35/2200: linear to 0.55 V} 1980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MU1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l156 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1180 300 0 0 {name=l157 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 270 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {2/4 lvt: tail 0.25 uA} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MU2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l160 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1480 300 0 0 {name=l161 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1520 270 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 300 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {2/4 lvt: tail 0.25 uA} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MU3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l164 sig_type=std_logic lab=U3}
C {lab_pin.sym} 1780 300 0 0 {name=l165 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1820 270 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {2/4 lvt: tail 0.25 uA} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MU4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l168 sig_type=std_logic lab=U4}
C {lab_pin.sym} 2080 300 0 0 {name=l169 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 270 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 300 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {2/4 lvt: tail 0.25 uA} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=MD L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l172 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1480 700 0 0 {name=l173 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1520 730 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {2/4 lvt: 0.5 uA, 1/4 of a sink} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RSP W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l176 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1800 730 0 0 {name=l177 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1780 700 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {high_po 0.35/10: sense feed, CM loop break} 1830 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=RSN W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 0 {name=l179 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2000 730 0 0 {name=l180 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1980 700 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {high_po 0.35/10: sense feed, CM loop break} 2030 690 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l182 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 30 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {estimated wire load} 2430 -10 0 0 0.2 0.2 {}
C {capa.sym} 2550 0 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2550 -30 0 0 {name=l184 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2550 30 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {estimated wire load} 2580 -10 0 0 0.2 0.2 {}
C {capa.sym} 2700 0 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -30 0 0 {name=l186 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2700 30 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {estimated wire load} 2730 -10 0 0 0.2 0.2 {}
C {capa.sym} 2850 0 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 -30 0 0 {name=l188 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2850 30 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {estimated wire load} 2880 -10 0 0 0.2 0.2 {}
