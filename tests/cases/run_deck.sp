* run at tt, 1.8 V, 27 C
.option seed=1
.temp 27
.include cells.spice
vsupply vdd 0 {vdd}
xdut vdd 0 0 vdd 0 a b plain_bridge
va a 0 {vdd/2}
vb b 0 {vdd/2}
.control
op
.endc
.param vdd=1.8
.param rp=150k rn=140k rdac=200k
.param signoff_spare0=0
.end
