# Supply current drift after an EN cycle

In the bias start-up transient, the supply current after EN returns high differs from its value before the cycle, although every node voltage and every drain current agree to better than 0.1 %. At tt it reads 4.32 uA 1 us after EN rises and creeps back towards 5.03 uA over several hundred microseconds (4.90 uA at 340 us). While EN is low it reads -0.17 uA at tt and up to -0.32 uA at the ss crossing, which no static current can explain. The cause has not been found. The charge drawn from the supply does not balance the drain currents, so it points at charge stored in a device model rather than at the circuit. Until it is understood, take the bias power from the operating point or from the transient before any EN cycle, and treat a supply-current figure measured shortly after an EN cycle with care. The run was the bias start-up bench in /tmp at tt, extended to 400 us.
