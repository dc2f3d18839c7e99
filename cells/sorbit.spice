* SORBIT converter

.subckt sorbit VDD VSS CLK EN BS
xbridge VDD VSS enb d db a b bridge
xreadout VDD VSS CLK EN a b d db BS enb readout

* estimated wire loads between bridge and readout
cwire_a a VSS 30f
cwire_b b VSS 30f
cwire_d d VSS 15f
cwire_db db VSS 15f
.ends sorbit
