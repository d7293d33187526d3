# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

## Open bank units floated at the cold corner
At ss, 3.0 V and −40 °C with code 0, the operating point failed in both gmin and source stepping, and the transient started from a state with vo at 0 V. The plate of an open bank unit had no DC path except junction leakage, which is tiny when cold. Each open unit's plate is now parked on c1 by a small PMOS (1 um / 0.4 um) whose gate is the unit's trim bit, so an open unit holds no charge and adds about 1 fF to c1.

## The reset branch node floats in the amplify phase
The node between Crst and Rz has no DC path while the reset switch is open, which is intended, since Crst must keep its charge so that the branch rejoins without a kick. ngspice reports a singular matrix at that node and recovers by gmin stepping. It was seen in one mismatch sample at ss_cold. The benches that start in the amplify phase therefore set an initial guess for that node.

## The hand formula for Cc is about 25 % low
The Cc formula of the seed lecture (section "Basic Two-Stage Op Amp") gave 0.84, 0.45 and 0.26 pF for Q = 0.55 with 1, 4 and 8 pF sensors. In the AC runs every code came out with a Q 10 to 14 % higher than predicted, because the formula leaves out the 70 fF on c1, the parasitics on vo and the switch resistance in series with each unit. C0 and Cu were sized from the AC runs, which need about 1.25 times the hand value.

## A parameter named ln breaks the kit models
A scratch deck with `.param ln=...` stopped the MOS models, since ngspice reads `ln` as the logarithm. No project deck uses that name.

## The shell's PDK variable picked the wrong xschem set-up
With PDK set to another kit in the environment, `make netlist` loaded that kit's xschemrc and wrote netlists in which every device was missing. The Makefile now sets PDK itself and deletes a netlist whose build failed, so a broken netlist never counts as up to date.
