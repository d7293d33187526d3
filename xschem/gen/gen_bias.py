# Bias cell schematic

import os
from sch import Sheet

s = Sheet()
s.port_list([("ipin", "ibias"), ("opin", "vbn"), ("opin", "vbc"), ("iopin", "vdd"), ("iopin", "vss")], -600, -400)
s.text(-600, -560, "Cascoded NMOS bias mirror", 0.4)
s.text(-600, -510, "Master: 5 uA pin current through M2 (cascode) and M1 (unit). Gate line vbn copies 5 uA per w=2u l=2u unit.\n"
       "Cascode line vbc: replica M5 at the cascode current density over R1 puts every unit drain at about 0.4 V.\n"
       "Total 10 uA: 5 uA feed, 2.5 uA in M3/M4, 2.5 uA in M6/M5/R1.", 0.2)

s.nmos("M2", -300, -200, "ibias", "vbc", "d1", "vss", "2u", "1u",
       note="master cascode, same size as a unit cascode\nVGS about 0.8 V, d1 = vbc - VGS = 0.4 V, 5 uA")
s.nmos("M1", -300, 0, "d1", "vbn", "vss", "vss", "2u", "2u",
       note="master unit, L=2u for matching and output resistance\nvbn about 0.75 V at tt, VDS = 0.4 V like every sink, 5 uA")
s.rppd("R2", -500, -100, "ibias", "vbn", "0.5u", "38u",
       note="20 kohm, isolates the diode node from the gate line\nand with C1 filters kickback, no DC current")
s.cmim("C1", -500, 150, "vbn", "vss", "25u", "25u", note="0.94 pF gate line reservoir")

s.pmos("M4", 200, -350, "pg", "pg", "vdd", "vdd", "2u", "4u",
       note="PMOS diode for the vbc branch, long L against VDS mismatch with M6\nVSG about 1.0 V, 2.5 uA")
s.nmos("M3", 200, -100, "pg", "vbn", "vss", "vss", "1u", "2u",
       note="half unit on vbn: 2.5 uA into M4")

s.pmos("M6", 700, -350, "vbc", "pg", "vdd", "vdd", "2u", "4u",
       note="copies 2.5 uA into the replica, vbc about 1.2 V")
s.nmos("M5", 700, -100, "vbc", "vbc", "vx", "vss", "1u", "1u",
       note="cascode replica, half the width at half the current\nsource at vx gives the body effect of a real cascode, 2.5 uA")
s.rppd("R1", 720, 100, "vx", "vss", "0.5u", "275u",
       note="141 kohm rppd, 2.5 uA x 141 kohm = 0.36 V at vx, plus M5 body shift\nsets the drain of every unit sink")
s.cmim("C2", 500, 150, "vbc", "vss", "25u", "25u", note="0.94 pF gate line reservoir")

s.cpara("Cw1", -700, 150, "vbn", "20f", note="vbn wire to every block")
s.cpara("Cw2", -700, 300, "vbc", "20f", note="vbc wire to every block")
s.write(os.path.join(os.path.dirname(__file__), "..", "bias.sch"))
