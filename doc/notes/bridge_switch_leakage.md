# DAC switch off-state leakage at fast_hot

With the PMOS switches and the header drawn at L = 0.15 um, the off PMOS switch of each DAC leg conducted 4.3 uA at ff, 1.98 V and 85 C, which is about 75 % of the DAC current. The leakage flows through the conducting NMOS switch, so it raised the apparent switch resistance (drop over DAC current) to 57 ohm and the header current by 3.6 uA. The cause is the drain-induced barrier lowering of the minimum-length pfet_01v8 in the ff model. At L = 0.18 um the same device leaks 14 nA, so the switches were redrawn at 120/0.18 and the header at 160/0.18. The bench was the bridge DC sweep in /tmp with A and B held at VDD/2, at fast_hot and 85 C.
