# int1: common-mode loop not opened at the core outputs

The first int1_loop bench opened both loops with probes between the core outputs and C1. The common-mode loop gain it measured peaked at -28 dB, so no unity-gain frequency was found. The CMFB sense resistors sit inside int1_core on the output nodes, so the CMFB loop closes inside the core, and the probes at the ports opened only the weak path through C1 and the input common mode.

The common-mode loop is now opened at the CMFB sense node. A current source across each sense resistor is a series voltage of I times Rsense, and a current into xcore.cms is the shunt injection, so Tian's two runs are made at that break with zero DC. Rsense is read from the voltage-injection run at 10 Hz, where the CMFB pair's gate draws no current. The differential loop is still opened at the core outputs. After the change the bench reads pm_cm_deg 70 to 74 at the three corners (`signoff sim -j 2 signoff/sorbit.toml int1_loop --corner tt,slow_cold,fast_hot`).
