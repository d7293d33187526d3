# Track-and-hold schematic

import os
import sys

from sch import Sheet

P = dict(wsn="8u", wsp="16u", wdn="4u", wdp="8u", wp="2u", lp="1u", wm="3u", lm="1u", w5="20u", l5="1u",
         wt="6u", w6="20u", w7="20u", cc="20u", rz="29u", ch="25.8u")
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = v


def kohm(length):
    return 260 * float(length[:-1]) / 0.506 / 1e3


def ff(side):
    x = float(side[:-1])
    return 1.5 * x * x + 0.16 * x


s = Sheet()
ports = [("ipin", "vo"), ("opin", "out"), ("ipin", "fb"), ("ipin", "trk"), ("ipin", "trkb"),
         ("ipin", "vbn"), ("ipin", "vbc"), ("iopin", "vdd"), ("iopin", "vss")]
s.port_list(ports, -1400, -700)
s.text(-1400, -900, "Track-and-hold with unity-gain buffer", 0.4)
s.text(-1400, -850, "trk high: the TG tracks vo onto the 1 pF hold capacitor. trk low: hold.\n"
       "Half-size dummies on the hold node, driven by the opposite phase, take back the channel charge.\n"
       "Buffer: NMOS pair, PMOS mirror, PMOS common-source output, Miller Cc with nulling Rz, 15 + 50 uA.\nThe 50 uA sink sets the falling slew on 2 pF, which decides the 0.15 us settling of a 1 V fall.", 0.2)

# sampling switch
s.nmos("MS1", -1000, -300, "vo", "trk", "h", "vss", P["wsn"], "0.45u",
       note="sampling switch NMOS, Ron*Ch under 1 ns over 1.4 to 2.4 V at 3.0 V\nvo, h 1.4 to 2.4 V, no DC current")
s.pmos("MS2", -1000, 0, "vo", "trkb", "h", "vdd", P["wsp"], "0.45u",
       note="sampling switch PMOS, carries the upper half of the range\nno DC current")
s.nmos("MD1", -400, -300, "h", "trkb", "h", "vss", P["wdn"], "0.45u",
       note="dummy, half of MS1, takes back the NMOS channel charge")
s.pmos("MD2", -400, 0, "h", "trk", "h", "vdd", P["wdp"], "0.45u",
       note="dummy, half of MS2, takes back the PMOS channel charge")
s.cmim("CH", -700, 300, "h", "vss", P["ch"], P["ch"], note=f"{ff(P['ch']):.0f} fF hold capacitor")

# input pair and mirror
s.nmos("M2", 300, 0, "x", "h", "tail", "vss", P["wp"], P["lp"],
       note="non-inverting input on the hold node\nsmall W/L for overdrive 0.2 V: slew I/Cc over gm\ntail at vin - 1.0 V, 7.5 uA")
s.nmos("M1", 900, 0, "d1", "fb", "tail", "vss", P["wp"], P["lp"],
       note="inverting input fb, matched to M2, 7.5 uA")
s.pmos("M4", 300, -350, "x", "d1", "vdd", "vdd", P["wm"], P["lm"],
       note="mirror output, L=1u for gain\nx about vdd - 1.05 V, 7.5 uA")
s.pmos("M3", 900, -350, "d1", "d1", "vdd", "vdd", P["wm"], P["lm"],
       note="mirror diode, d1 about vdd - 1.05 V, 7.5 uA")
s.nmos("MT", 600, 350, "tail", "vbn", "vss", "vss", P["wt"], "2u",
       note="tail, 3 units on vbn, no cascode for input headroom\ntail 0.38 to 1.4 V, 15 uA")

# output stage
s.pmos("M5", 1600, -350, "out", "x", "vdd", "vdd", P["w5"], P["l5"],
       note="second stage, 6.7 times M4 for zero systematic offset\nout 1.4 to 2.4 V, 50 uA")
s.nmos("M7", 1600, 0, "out", "vbc", "n7", "vss", P["w7"], "1u",
       note="sink cascode, 10 units, keeps the sink current flat over the output range")
s.nmos("M6", 1600, 300, "n7", "vbn", "vss", "vss", P["w6"], "2u",
       note="sink, 10 units on vbn, n7 about 0.4 V, 50 uA")
s.rppd("RZ", 1200, -150, "x", "z", "0.5u", P["rz"],
       note=f"{kohm(P['rz']):.1f} kohm nulling resistor, puts the Miller zero\nin the left half-plane near p2")
s.cmim("CC", 1200, 150, "z", "out", P["cc"], P["cc"], note=f"{ff(P['cc']):.0f} fF Miller capacitor\nsets GBW = gm1/Cc, slew 15 uA/Cc")

s.cpara("Cw1", -1200, 300, "vo", "10f", note="vo wire")
s.cpara("Cw2", 2000, 300, "out", "10f", note="out wire to the pin")
s.cpara("Cw3", 2000, 600, "fb", "5f", note="fb wire")
s.write(os.path.join(os.path.dirname(__file__), "..", "th.sch"))
