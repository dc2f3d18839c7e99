* int1_core in the extracted form, cut down to one device of each kind
.subckt int1_core VDD VSS INP INN OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB
X0 x1 net_n48_n30_76 VSS sky130_fd_pr__res_high_po w=1 l=25
X1 net_n48_n30_76 zx1 VSS sky130_fd_pr__res_high_po w=1 l=25
X2 OUTP zx1 sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X3 dp1 PH1B x1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X4 VSS y1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X5 da gp tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X6 x1 vbnab y1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 vbnab vbnab nr VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X8 OUTP net_n67_875_n39_76 VSS sky130_fd_pr__res_high_po_0p35 l=34
X9 net_n67_875_n39_76 cms VSS sky130_fd_pr__res_high_po_0p35 l=34
X10 ds cms
+ ct VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X11 y1 PH2 dn2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X12 x2 ENA VDD VDD sky130_fd_pr__pfet_01v8 ad='int((nf+1)/2) * W/nf * 0.29' w=0.42 l=0.15
Rfloat0 net_0_6_n13_63 0 1e15
Cw0 ENA IREF 8.8922e-16
.ends

.subckt int2 VDD VSS INP INN OUTP OUTN IREF
X0 OUTP x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
