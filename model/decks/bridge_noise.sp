SORBIT bridge noise at the virtual grounds

.include "$header"
.include "$netlist"
.csparam supply={vdd}

* supply, A and B held at mid supply for DC only
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
lholda mid a 1meg
lholdb mid b 1meg

* enable and DAC inputs behind 1 kohm
venable enable_source 0 0
renable enable_source enb 1k
vd d_source 0 {vdd}
rd d_source d 1k
vdb db_source 0 0
rdb db_source db 1k

xbridge vdd 0 enb d db a b bridge

* a current source across each xhigh_po body, for its transfer to A - B
ibody_rna xbridge.xrna.t1 xbridge.xrna.t2 dc 0 ac 0
ibody_rnb xbridge.xrnb.t1 xbridge.xrnb.t2 dc 0 ac 0
ibody_rda1 xbridge.xrda1.t1 xbridge.xrda1.t2 dc 0 ac 0
ibody_rda2 xbridge.xrda2.t1 xbridge.xrda2.t2 dc 0 ac 0
ibody_rdb1 xbridge.xrdb1.t1 xbridge.xrdb1.t2 dc 0 ac 0
ibody_rdb2 xbridge.xrdb2.t1 xbridge.xrdb2.t2 dc 0 ac 0

* input of the .noise analysis, tied to nothing
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k


* 1 Tohm from every node to ground: no node floats while gmin stepping looks for
* the operating point, where the xhigh_po body expressions otherwise overflowed.
* It loads no node by more than a picoampere a volt.
.option rshunt=1e12
.control
set num_threads=1
set noaskquit
set filetype=ascii

$analyses
.endc
.end
