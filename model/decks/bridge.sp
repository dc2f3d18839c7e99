SORBIT bridge resistances at the virtual grounds

.include "$header"
.include "$netlist"
.csparam xhigh_rs={sw_sky130_fd_pr__res_xhigh_po_rs}

* supply, A and B held at mid supply
vsupply vdd 0 {vdd}
va a 0 {vdd/2}
vb b 0 {vdd/2}

* enable and DAC inputs behind 1 kohm
venable enable_source 0 0
renable enable_source enb 1k
vd d_source 0 {vdd}
rd d_source d 1k
vdb db_source 0 0
rdb db_source db 1k

xbridge vdd 0 enb d db a b bridge


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
save all @r.xbridge.xrpa.rsky130_fd_pr__res_generic_po[i] @r.xbridge.xrpb.rsky130_fd_pr__res_generic_po[i]
+ @r.xbridge.xrna.rend1[i] @r.xbridge.xrnb.rend1[i] @r.xbridge.xrda2.rend1[i] @r.xbridge.xrdb2.rend1[i]

$analyses
.endc
.end
