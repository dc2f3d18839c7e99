* Start of the converter's bridge with EN low

* The bridge's nodes sit between xhigh_po bodies, whose behavioural model
* overflowed in the first iteration of the operating point at fast_hot, 85 C,
* once each DAC resistor was split at a capacitor, and has a false operating
* point hundreds of volts away, which gmin stepping found at slow_cold. With EN
* low the bridge is off and they rest at VSS: the nodesets start the operating
* point there and the initial conditions hold the transient's there. The deck
* names the converter xdut.
.nodeset v(xdut.xbridge.dma)=0 v(xdut.xbridge.dmb)=0 v(xdut.a)=0 v(xdut.b)=0 v(xdut.xbridge.swa)=0 v(xdut.xbridge.swb)=0
.ic v(xdut.xbridge.dma)=0 v(xdut.xbridge.dmb)=0
