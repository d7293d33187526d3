* Stand-in for the schematic readout: 2 kOhm between its two pins
.subckt readout a b
r1 a b 2k
.ends readout
