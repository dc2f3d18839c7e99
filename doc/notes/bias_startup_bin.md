# Start-up device with no valid model at slow_cold

The start-up pull-up was first drawn as pfet_01v8 0.42/20 with its gate on the inverted enable. That leg drew 0.5 uA at tt, a tenth of the budget, and the device has no valid model at ss (fatal BSIM4 parameter check, Pclm negative in bin 41) at -40 and 85 C. The pull-up is now a 0.5/20 device whose gate is the core's NMOS gate node, in series with an enable switch. It is fully on only while the core is off, and it draws 57 nA once the core runs. The runs were the operating-point bench of the bias at slow_cold and a bin survey of pfet_01v8 sizes, both in /tmp.
