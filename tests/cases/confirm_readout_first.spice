* Stand-in for an extracted readout: 1 kOhm between its two pins
.subckt readout a b
r1 a b 1k
.ends readout
