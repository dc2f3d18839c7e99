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
C {sky130_stdcells/clkbuf_2.sym} -300 0 0 0 {name=XCKIN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -260 0 0 0 {name=l2 lab=ck}
T {input buffer} -380 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} -300 100 0 0 {name=XCKINV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 100 0 0 {name=l3 lab=ck}
C {lab_pin.sym} -260 100 0 0 {name=l4 lab=ckb}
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
C {lab_pin.sym} 390 -20 0 0 {name=l12 lab=enable}
C {sky130_stdcells/buf_2.sym} 600 0 0 0 {name=XENA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 0 0 0 {name=l13 lab=enable}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ENA}
C {sky130_stdcells/inv_2.sym} 600 100 0 0 {name=XENAB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 100 0 0 {name=l15 lab=enable}
C {lab_pin.sym} 640 100 0 0 {name=l16 lab=ENAB}
T {drives the bridge header gate} 520 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 0 250 0 0 {name=XGATE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 240 0 0 {name=l17 lab=ck}
C {lab_pin.sym} -90 260 0 0 {name=l18 lab=enable}
C {lab_pin.sym} 90 240 0 0 {name=l19 lab=gclk}
C {sky130_stdcells/dlclkp_1.sym} 0 400 0 0 {name=XGATE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 390 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} -90 410 0 0 {name=l21 lab=enable}
C {lab_pin.sym} 90 390 0 0 {name=l22 lab=gclkb}
C {sky130_stdcells/clkbuf_2.sym} 300 250 0 0 {name=XCLKC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 250 0 0 {name=l23 lab=gclk}
C {lab_pin.sym} 340 250 0 0 {name=l24 lab=CLKC}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 250 0 0 {name=XRD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 250 0 0 {name=l25 lab=gclk}
C {lab_pin.sym} 940 250 0 0 {name=l26 lab=rd1}
T {58 x clkdlybuf4s50: 20 ns at tt} 820 290 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 250 0 0 {name=XRD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 250 0 0 {name=l27 lab=rd1}
C {lab_pin.sym} 1060 250 0 0 {name=l28 lab=rd2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 250 0 0 {name=XRD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 250 0 0 {name=l29 lab=rd2}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=rd3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 250 0 0 {name=XRD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 250 0 0 {name=l31 lab=rd3}
C {lab_pin.sym} 1300 250 0 0 {name=l32 lab=rd4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 250 0 0 {name=XRD5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 250 0 0 {name=l33 lab=rd4}
C {lab_pin.sym} 1420 250 0 0 {name=l34 lab=rd5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 250 0 0 {name=XRD6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 250 0 0 {name=l35 lab=rd5}
C {lab_pin.sym} 1540 250 0 0 {name=l36 lab=rd6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 250 0 0 {name=XRD7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 250 0 0 {name=l37 lab=rd6}
C {lab_pin.sym} 1660 250 0 0 {name=l38 lab=rd7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 250 0 0 {name=XRD8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 250 0 0 {name=l39 lab=rd7}
C {lab_pin.sym} 1780 250 0 0 {name=l40 lab=rd8}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 250 0 0 {name=XRD9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 250 0 0 {name=l41 lab=rd8}
C {lab_pin.sym} 1900 250 0 0 {name=l42 lab=rd9}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 250 0 0 {name=XRD10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 250 0 0 {name=l43 lab=rd9}
C {lab_pin.sym} 2020 250 0 0 {name=l44 lab=rd10}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 330 0 0 {name=XRD11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 330 0 0 {name=l45 lab=rd10}
C {lab_pin.sym} 940 330 0 0 {name=l46 lab=rd11}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 330 0 0 {name=XRD12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 330 0 0 {name=l47 lab=rd11}
C {lab_pin.sym} 1060 330 0 0 {name=l48 lab=rd12}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 330 0 0 {name=XRD13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 330 0 0 {name=l49 lab=rd12}
C {lab_pin.sym} 1180 330 0 0 {name=l50 lab=rd13}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 330 0 0 {name=XRD14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=rd13}
C {lab_pin.sym} 1300 330 0 0 {name=l52 lab=rd14}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 330 0 0 {name=XRD15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 330 0 0 {name=l53 lab=rd14}
C {lab_pin.sym} 1420 330 0 0 {name=l54 lab=rd15}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 330 0 0 {name=XRD16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 330 0 0 {name=l55 lab=rd15}
C {lab_pin.sym} 1540 330 0 0 {name=l56 lab=rd16}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 330 0 0 {name=XRD17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 330 0 0 {name=l57 lab=rd16}
C {lab_pin.sym} 1660 330 0 0 {name=l58 lab=rd17}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 330 0 0 {name=XRD18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 330 0 0 {name=l59 lab=rd17}
C {lab_pin.sym} 1780 330 0 0 {name=l60 lab=rd18}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 330 0 0 {name=XRD19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 330 0 0 {name=l61 lab=rd18}
C {lab_pin.sym} 1900 330 0 0 {name=l62 lab=rd19}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 330 0 0 {name=XRD20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 330 0 0 {name=l63 lab=rd19}
C {lab_pin.sym} 2020 330 0 0 {name=l64 lab=rd20}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 410 0 0 {name=XRD21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 410 0 0 {name=l65 lab=rd20}
C {lab_pin.sym} 940 410 0 0 {name=l66 lab=rd21}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 410 0 0 {name=XRD22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 410 0 0 {name=l67 lab=rd21}
C {lab_pin.sym} 1060 410 0 0 {name=l68 lab=rd22}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 410 0 0 {name=XRD23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 410 0 0 {name=l69 lab=rd22}
C {lab_pin.sym} 1180 410 0 0 {name=l70 lab=rd23}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 410 0 0 {name=XRD24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 410 0 0 {name=l71 lab=rd23}
C {lab_pin.sym} 1300 410 0 0 {name=l72 lab=rd24}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 410 0 0 {name=XRD25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 410 0 0 {name=l73 lab=rd24}
C {lab_pin.sym} 1420 410 0 0 {name=l74 lab=rd25}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 410 0 0 {name=XRD26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 410 0 0 {name=l75 lab=rd25}
C {lab_pin.sym} 1540 410 0 0 {name=l76 lab=rd26}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 410 0 0 {name=XRD27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 410 0 0 {name=l77 lab=rd26}
C {lab_pin.sym} 1660 410 0 0 {name=l78 lab=rd27}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 410 0 0 {name=XRD28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 410 0 0 {name=l79 lab=rd27}
C {lab_pin.sym} 1780 410 0 0 {name=l80 lab=rd28}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 410 0 0 {name=XRD29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 410 0 0 {name=l81 lab=rd28}
C {lab_pin.sym} 1900 410 0 0 {name=l82 lab=rd29}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 410 0 0 {name=XRD30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 410 0 0 {name=l83 lab=rd29}
C {lab_pin.sym} 2020 410 0 0 {name=l84 lab=rd30}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 490 0 0 {name=XRD31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 490 0 0 {name=l85 lab=rd30}
C {lab_pin.sym} 940 490 0 0 {name=l86 lab=rd31}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 490 0 0 {name=XRD32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 490 0 0 {name=l87 lab=rd31}
C {lab_pin.sym} 1060 490 0 0 {name=l88 lab=rd32}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 490 0 0 {name=XRD33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 490 0 0 {name=l89 lab=rd32}
C {lab_pin.sym} 1180 490 0 0 {name=l90 lab=rd33}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 490 0 0 {name=XRD34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 490 0 0 {name=l91 lab=rd33}
C {lab_pin.sym} 1300 490 0 0 {name=l92 lab=rd34}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 490 0 0 {name=XRD35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 490 0 0 {name=l93 lab=rd34}
C {lab_pin.sym} 1420 490 0 0 {name=l94 lab=rd35}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 490 0 0 {name=XRD36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 490 0 0 {name=l95 lab=rd35}
C {lab_pin.sym} 1540 490 0 0 {name=l96 lab=rd36}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 490 0 0 {name=XRD37 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 490 0 0 {name=l97 lab=rd36}
C {lab_pin.sym} 1660 490 0 0 {name=l98 lab=rd37}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 490 0 0 {name=XRD38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 490 0 0 {name=l99 lab=rd37}
C {lab_pin.sym} 1780 490 0 0 {name=l100 lab=rd38}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 490 0 0 {name=XRD39 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 490 0 0 {name=l101 lab=rd38}
C {lab_pin.sym} 1900 490 0 0 {name=l102 lab=rd39}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 490 0 0 {name=XRD40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 490 0 0 {name=l103 lab=rd39}
C {lab_pin.sym} 2020 490 0 0 {name=l104 lab=rd40}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 570 0 0 {name=XRD41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 570 0 0 {name=l105 lab=rd40}
C {lab_pin.sym} 940 570 0 0 {name=l106 lab=rd41}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 570 0 0 {name=XRD42 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 570 0 0 {name=l107 lab=rd41}
C {lab_pin.sym} 1060 570 0 0 {name=l108 lab=rd42}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 570 0 0 {name=XRD43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 570 0 0 {name=l109 lab=rd42}
C {lab_pin.sym} 1180 570 0 0 {name=l110 lab=rd43}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 570 0 0 {name=XRD44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 570 0 0 {name=l111 lab=rd43}
C {lab_pin.sym} 1300 570 0 0 {name=l112 lab=rd44}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 570 0 0 {name=XRD45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 570 0 0 {name=l113 lab=rd44}
C {lab_pin.sym} 1420 570 0 0 {name=l114 lab=rd45}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 570 0 0 {name=XRD46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 570 0 0 {name=l115 lab=rd45}
C {lab_pin.sym} 1540 570 0 0 {name=l116 lab=rd46}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 570 0 0 {name=XRD47 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 570 0 0 {name=l117 lab=rd46}
C {lab_pin.sym} 1660 570 0 0 {name=l118 lab=rd47}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 570 0 0 {name=XRD48 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 570 0 0 {name=l119 lab=rd47}
C {lab_pin.sym} 1780 570 0 0 {name=l120 lab=rd48}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 570 0 0 {name=XRD49 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=rd48}
C {lab_pin.sym} 1900 570 0 0 {name=l122 lab=rd49}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 570 0 0 {name=XRD50 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 570 0 0 {name=l123 lab=rd49}
C {lab_pin.sym} 2020 570 0 0 {name=l124 lab=rd50}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 650 0 0 {name=XRD51 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 650 0 0 {name=l125 lab=rd50}
C {lab_pin.sym} 940 650 0 0 {name=l126 lab=rd51}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 650 0 0 {name=XRD52 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 650 0 0 {name=l127 lab=rd51}
C {lab_pin.sym} 1060 650 0 0 {name=l128 lab=rd52}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 650 0 0 {name=XRD53 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 650 0 0 {name=l129 lab=rd52}
C {lab_pin.sym} 1180 650 0 0 {name=l130 lab=rd53}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 650 0 0 {name=XRD54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 650 0 0 {name=l131 lab=rd53}
C {lab_pin.sym} 1300 650 0 0 {name=l132 lab=rd54}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 650 0 0 {name=XRD55 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 650 0 0 {name=l133 lab=rd54}
C {lab_pin.sym} 1420 650 0 0 {name=l134 lab=rd55}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 650 0 0 {name=XRD56 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 650 0 0 {name=l135 lab=rd55}
C {lab_pin.sym} 1540 650 0 0 {name=l136 lab=rd56}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 650 0 0 {name=XRD57 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 650 0 0 {name=l137 lab=rd56}
C {lab_pin.sym} 1660 650 0 0 {name=l138 lab=rd57}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 650 0 0 {name=XRD58 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 650 0 0 {name=l139 lab=rd57}
C {lab_pin.sym} 1780 650 0 0 {name=l140 lab=rd58}
C {sky130_stdcells/clkbuf_2.sym} 900 730 0 0 {name=XCLKR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 730 0 0 {name=l141 lab=rd58}
C {lab_pin.sym} 940 730 0 0 {name=l142 lab=CLKR}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=XG1B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l143 lab=gclk}
C {lab_pin.sym} 40 600 0 0 {name=l144 lab=gclk_n}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=XG2B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 800 0 0 {name=l145 lab=gclkb}
C {lab_pin.sym} 40 800 0 0 {name=l146 lab=gclkb_n}
C {sky130_stdcells/nor2_1.sym} 300 600 0 0 {name=XNOR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 580 0 0 {name=l147 lab=gclk_n}
C {lab_pin.sym} 240 620 0 0 {name=l148 lab=ph2_late}
C {lab_pin.sym} 360 600 0 0 {name=l149 lab=ph1_int}
C {sky130_stdcells/nor2_1.sym} 300 800 0 0 {name=XNOR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 780 0 0 {name=l150 lab=gclkb_n}
C {lab_pin.sym} 240 820 0 0 {name=l151 lab=ph1_late}
C {lab_pin.sym} 360 800 0 0 {name=l152 lab=ph2_int}
C {sky130_stdcells/buf_4.sym} 600 560 0 0 {name=XPH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 560 0 0 {name=l153 lab=ph1_int}
C {lab_pin.sym} 640 560 0 0 {name=l154 lab=PH1}
T {0.2 pF of chopper gates} 520 600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 600 640 0 0 {name=XPH1B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 640 0 0 {name=l155 lab=ph1_int}
C {lab_pin.sym} 640 640 0 0 {name=l156 lab=PH1B}
C {sky130_stdcells/buf_4.sym} 600 760 0 0 {name=XPH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 760 0 0 {name=l157 lab=ph2_int}
C {lab_pin.sym} 640 760 0 0 {name=l158 lab=PH2}
C {sky130_stdcells/inv_4.sym} 600 840 0 0 {name=XPH2B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 840 0 0 {name=l159 lab=ph2_int}
C {lab_pin.sym} 640 840 0 0 {name=l160 lab=PH2B}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 1000 0 0 {name=XD11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1000 0 0 {name=l161 lab=PH1}
C {lab_pin.sym} 940 1000 0 0 {name=l162 lab=ph1_late1}
T {12 x clkdlybuf4s50: 5 ns gap at tt} 820 1040 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 1000 0 0 {name=XD12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 1000 0 0 {name=l163 lab=ph1_late1}
C {lab_pin.sym} 1060 1000 0 0 {name=l164 lab=ph1_late2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 1000 0 0 {name=XD13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 1000 0 0 {name=l165 lab=ph1_late2}
C {lab_pin.sym} 1180 1000 0 0 {name=l166 lab=ph1_late3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 1000 0 0 {name=XD14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 1000 0 0 {name=l167 lab=ph1_late3}
C {lab_pin.sym} 1300 1000 0 0 {name=l168 lab=ph1_late4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 1000 0 0 {name=XD15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 1000 0 0 {name=l169 lab=ph1_late4}
C {lab_pin.sym} 1420 1000 0 0 {name=l170 lab=ph1_late5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 1000 0 0 {name=XD16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 1000 0 0 {name=l171 lab=ph1_late5}
C {lab_pin.sym} 1540 1000 0 0 {name=l172 lab=ph1_late6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 1000 0 0 {name=XD17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 1000 0 0 {name=l173 lab=ph1_late6}
C {lab_pin.sym} 1660 1000 0 0 {name=l174 lab=ph1_late7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 1000 0 0 {name=XD18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 1000 0 0 {name=l175 lab=ph1_late7}
C {lab_pin.sym} 1780 1000 0 0 {name=l176 lab=ph1_late8}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 1000 0 0 {name=XD19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 1000 0 0 {name=l177 lab=ph1_late8}
C {lab_pin.sym} 1900 1000 0 0 {name=l178 lab=ph1_late9}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 1000 0 0 {name=XD110 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1000 0 0 {name=l179 lab=ph1_late9}
C {lab_pin.sym} 2020 1000 0 0 {name=l180 lab=ph1_late10}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2100 1000 0 0 {name=XD111 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 1000 0 0 {name=l181 lab=ph1_late10}
C {lab_pin.sym} 2140 1000 0 0 {name=l182 lab=ph1_late11}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2220 1000 0 0 {name=XD112 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2180 1000 0 0 {name=l183 lab=ph1_late11}
C {lab_pin.sym} 2260 1000 0 0 {name=l184 lab=ph1_late}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 1100 0 0 {name=XD21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1100 0 0 {name=l185 lab=PH2}
C {lab_pin.sym} 940 1100 0 0 {name=l186 lab=ph2_late1}
T {12 x clkdlybuf4s50: 5 ns gap at tt} 820 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1020 1100 0 0 {name=XD22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 1100 0 0 {name=l187 lab=ph2_late1}
C {lab_pin.sym} 1060 1100 0 0 {name=l188 lab=ph2_late2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1140 1100 0 0 {name=XD23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 1100 0 0 {name=l189 lab=ph2_late2}
C {lab_pin.sym} 1180 1100 0 0 {name=l190 lab=ph2_late3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1260 1100 0 0 {name=XD24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 1100 0 0 {name=l191 lab=ph2_late3}
C {lab_pin.sym} 1300 1100 0 0 {name=l192 lab=ph2_late4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1380 1100 0 0 {name=XD25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 1100 0 0 {name=l193 lab=ph2_late4}
C {lab_pin.sym} 1420 1100 0 0 {name=l194 lab=ph2_late5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1500 1100 0 0 {name=XD26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 1100 0 0 {name=l195 lab=ph2_late5}
C {lab_pin.sym} 1540 1100 0 0 {name=l196 lab=ph2_late6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1620 1100 0 0 {name=XD27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1580 1100 0 0 {name=l197 lab=ph2_late6}
C {lab_pin.sym} 1660 1100 0 0 {name=l198 lab=ph2_late7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1740 1100 0 0 {name=XD28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1700 1100 0 0 {name=l199 lab=ph2_late7}
C {lab_pin.sym} 1780 1100 0 0 {name=l200 lab=ph2_late8}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1860 1100 0 0 {name=XD29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1820 1100 0 0 {name=l201 lab=ph2_late8}
C {lab_pin.sym} 1900 1100 0 0 {name=l202 lab=ph2_late9}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1980 1100 0 0 {name=XD210 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1100 0 0 {name=l203 lab=ph2_late9}
C {lab_pin.sym} 2020 1100 0 0 {name=l204 lab=ph2_late10}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2100 1100 0 0 {name=XD211 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 1100 0 0 {name=l205 lab=ph2_late10}
C {lab_pin.sym} 2140 1100 0 0 {name=l206 lab=ph2_late11}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2220 1100 0 0 {name=XD212 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2180 1100 0 0 {name=l207 lab=ph2_late11}
C {lab_pin.sym} 2260 1100 0 0 {name=l208 lab=ph2_late}
