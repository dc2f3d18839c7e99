* Bridge of plain resistors for the replica tests
.subckt plain_bridge VDD VSS ENB D DB A B
rpa VDD A {rp}
rna A VSS {rn}
rnb VDD B {rn}
rpb B VSS {rp}
rda A D {rdac}
rdb B DB {rdac}
.ends plain_bridge
