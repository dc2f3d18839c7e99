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
C {sky130_stdcells/inv_1.sym} -300 0 0 0 {name=XCKINV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -260 0 0 0 {name=l2 lab=ckb}
T {input buffer} -380 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -300 100 0 0 {name=XCKIN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 100 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} -260 100 0 0 {name=l4 lab=ck}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=XSYNC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -90 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -90 20 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 90 -20 0 0 {name=l8 lab=sync1}
T {EN low clears at once, EN high is released on CLK} -80 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=XSYNC2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -20 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 210 0 0 0 {name=l10 lab=sync1}
C {lab_pin.sym} 210 20 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 390 -20 0 0 {name=l12 lab=ENA}
C {sky130_stdcells/inv_1.sym} 600 100 0 0 {name=XENAB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 100 0 0 {name=l13 lab=ENA}
C {lab_pin.sym} 640 100 0 0 {name=l14 lab=ENAB}
T {inv_1: 0.3 pF header gate, edge time not critical} 520 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 0 250 0 0 {name=XGATE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 240 0 0 {name=l15 lab=ck}
C {lab_pin.sym} -90 260 0 0 {name=l16 lab=ENA}
C {lab_pin.sym} 90 240 0 0 {name=l17 lab=gated_ck}
C {sky130_stdcells/dlclkp_1.sym} 0 400 0 0 {name=XGATE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 390 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} -90 410 0 0 {name=l19 lab=ENA}
C {lab_pin.sym} 90 390 0 0 {name=l20 lab=gated_ckb}
C {sky130_stdcells/and2_1.sym} 0 1000 0 0 {name=XANDC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 980 0 0 {name=l48 lab=gated_ck}
C {lab_pin.sym} -60 1020 0 0 {name=l49 lab=ENA}
C {lab_pin.sym} 60 1000 0 0 {name=l50 lab=CLKC}
T {A clock gate keeps its last state while its clock input stops high, so ENA gates both gated clocks again. With EN low every analog clock is then low whatever CLK does.} -80 1040 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 1000 0 0 {name=XANDB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 980 0 0 {name=l51 lab=gated_ckb}
C {lab_pin.sym} 240 1020 0 0 {name=l52 lab=ENA}
C {lab_pin.sym} 360 1000 0 0 {name=l53 lab=gclkb}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=RDLY W=0.35 L=161 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l21 lab=CLKC}
C {lab_pin.sym} 400 280 0 0 {name=l22 lab=rdly}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=VSS}
T {high_po 0.35/161: 161 k, RC 33 ns for 22 ns at tt. high_po, not xhigh_po: its tc (+0.5e-3/K) is simulated, and its plain body keeps gmin stepping in range with EN low} 430 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 380 0 0 {name=CDLY W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 350 0 0 {name=l24 lab=rdly}
C {lab_pin.sym} 400 410 0 0 {name=l25 lab=VSS}
T {mim 10/10: 206 fF, buffer input and wiring negligible} 430 390 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 600 300 0 0 {name=XCLKR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 300 0 0 {name=l26 lab=rdly}
C {lab_pin.sym} 640 300 0 0 {name=l27 lab=CLKR}
T {buf_1: 0.52/0.79 first stage keeps the crowbar on the slow RC edge small} 520 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 600 0 0 {name=XNAND1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=l28 lab=CLKC}
C {lab_pin.sym} -60 620 0 0 {name=l29 lab=ph2b_late}
C {lab_pin.sym} 60 600 0 0 {name=l30 lab=PH1B}
T {PH1 may rise only once PH2B has been high for the gap} -80 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 600 0 0 {name=XPH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 600 0 0 {name=l31 lab=PH1B}
C {lab_pin.sym} 340 600 0 0 {name=l32 lab=PH1}
T {inv_2: 0.2 pF of chopper gates} 220 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 800 0 0 {name=XNAND2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 780 0 0 {name=l33 lab=gclkb}
C {lab_pin.sym} -60 820 0 0 {name=l34 lab=ph1b_late}
C {lab_pin.sym} 60 800 0 0 {name=l35 lab=PH2B}
C {sky130_stdcells/inv_2.sym} 300 800 0 0 {name=XPH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 800 0 0 {name=l36 lab=PH2B}
C {lab_pin.sym} 340 800 0 0 {name=l37 lab=PH2}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RGAP1 W=0.35 L=35.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l38 lab=PH1B}
C {lab_pin.sym} 600 630 0 0 {name=l39 lab=ph1b_late}
C {lab_pin.sym} 580 600 0 0 {name=l40 lab=VSS}
T {high_po 0.35/35.3: 36 k, RC 3.7 ns plus nand2_1 edge into 0.2 pF gives the gap} 630 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CGAP1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l41 lab=ph1b_late}
C {lab_pin.sym} 600 730 0 0 {name=l42 lab=VSS}
T {mim 7/7: 102 fF, nand input negligible} 630 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RGAP2 W=0.35 L=35.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l43 lab=PH2B}
C {lab_pin.sym} 600 830 0 0 {name=l44 lab=ph2b_late}
C {lab_pin.sym} 580 800 0 0 {name=l45 lab=VSS}
T {high_po 0.35/35.3: 36 k, RC 3.7 ns plus nand2_1 edge into 0.2 pF gives the gap} 630 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CGAP2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l46 lab=ph2b_late}
C {lab_pin.sym} 600 930 0 0 {name=l47 lab=VSS}
T {mim 7/7: 102 fF, nand input negligible} 630 910 0 0 0.2 0.2 {}
