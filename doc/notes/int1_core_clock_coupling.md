# Chopper phase coupled into one input of the drawn core

The first sign-off run of the converter on the extracted int1 core failed the offset row in every mismatch sample: about 320 uV against 50 uV, where the schematic core read 13.2 uV at worst. The offset bench showed A - B of about 75 uV and about 2.26 nA flowing from A into the core's INP pin and out of INN, 240 uV across the bridge's 53.5 kohm. The same current is why the modulator and ends runs of that commit read errors of 3e-4 to 5e-4 of mu: (2k + 1) V / (2 VDD) with V = 320 uV is 3.4e-4.

The extracted netlist held 3.1 fF between PH2 and GP and 0.32 fF between PH2 and GN. The PH2 and GP tracks of the routing channel lay side by side, because the channel orders its tracks by the place of their terminals, and both nets have their terminals at the input chopper. Each PH2 edge put its charge into GP alone, and the input chopper, switching on the same clock, carried it to the same virtual ground every time, so a capacitive coupling became a DC input current. In copies of one sample's deck, deleting the ten couplings between the chopper phases and INP, INN, GP or GN brought the pin current to 20 pA and A - B to 8 uV, and setting PH2 to GP equal to PH2 to GN alone brought the offset to about 25 uV.

The layout script now gives the chopper inputs (GP, GN, INP, INN) the tracks next to the NMOS row and puts PH1 and PH2 at the far end of their group. The extracted couplings of PH2 are then 0.27 fF to GP and 0.29 fF to GN, DRC and LVS are clean, and the phase margins moved by less than 0.3 degrees. Three mismatch samples of the offset bench read 8.0 to 11.8 uV, and 1.3 to 16.3 uV at the duty-cycle limits (`signoff sim signoff/sorbit.toml offset --corner tt --samples 3`, extracted core).

The sensitivity is about 0.8 nA, or 43 uV of offset, for each femtofarad of unequal coupling from a chopper phase to the two inputs, so the routing of these nets must stay mirrored to a fraction of a femtofarad.
