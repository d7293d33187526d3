# Phase generator schematic

import os
import sys

from sch import Sheet

L = "0.45u"

# Size the delay stage
RLEN, CW = (sys.argv[1], sys.argv[2]) if len(sys.argv) > 2 else ("162u", "7.2u")
RNOTE = f"{260*float(RLEN[:-1])/0.506/1e3:.0f} kohm rppd"
CNOTE = f"{1.5*float(CW[:-1])**2+0.08*float(CW[:-1]):.0f} fF"
s = Sheet()
ports = [("ipin", "clk"), ("ipin", "nul"), ("opin", "rst"), ("opin", "rstb"), ("opin", "exc_p"), ("opin", "exc_pb"),
         ("opin", "ref_p"), ("opin", "ref_pb"), ("opin", "trk"), ("opin", "trkb"), ("iopin", "vdd"), ("iopin", "vss")]
s.port_list(ports, -1400, -900)
s.text(-1400, -1100, "Non-overlapping phase generator", 0.4)
s.text(-1400, -1050, "a = buffered clk, b = a delayed by D, c = b delayed by D, D about 13 ns.\n"
       "rst = a AND c, exc_p = b, trk = NOR(a, b), ref_p = nul AND NOT b.\n"
       "Every output: 2-input gate, then an inverter or an always-on TG of matched delay, then a driver sized to its load.", 0.2)

col = [0]


def inv(tag, x, y, a, y_, wn, wp, l=L, why="logic inverter"):
    s.nmos(f"MN{tag}", x, y + 80, y_, a, "vss", "vss", wn, l,
           note=f"{why}\nswings 0 to vdd, switching current only")
    s.pmos(f"MP{tag}", x, y - 80, y_, a, "vdd", "vdd", wp, l,
           note=f"{why}\nPMOS about 2.5x NMOS for a balanced threshold")


def nand2(tag, x, y, a, b, y_, wn, wp, why="NAND2"):
    s.pmos(f"MPA{tag}", x, y - 80, y_, a, "vdd", "vdd", wp, L, note=f"{why}, parallel pull-up")
    s.pmos(f"MPB{tag}", x + 400, y - 80, y_, b, "vdd", "vdd", wp, L, note=f"{why}, parallel pull-up")
    s.nmos(f"MNA{tag}", x, y + 80, y_, a, f"s{tag}", "vss", wn, L, note=f"{why}, upper stack device, 2x width for the stack")
    s.nmos(f"MNB{tag}", x, y + 240, f"s{tag}", b, "vss", "vss", wn, L, note=f"{why}, lower stack device")


def nor2(tag, x, y, a, b, y_, wn, wp, why="NOR2"):
    s.pmos(f"MPA{tag}", x, y - 240, f"s{tag}", a, "vdd", "vdd", wp, L, note=f"{why}, upper stack, 2x width for the stack")
    s.pmos(f"MPB{tag}", x, y - 80, y_, b, f"s{tag}", "vdd", wp, L, note=f"{why}, lower stack")
    s.nmos(f"MNA{tag}", x, y + 80, y_, a, "vss", "vss", wn, L, note=f"{why}, parallel pull-down")
    s.nmos(f"MNB{tag}", x + 400, y + 80, y_, b, "vss", "vss", wn, L, note=f"{why}, parallel pull-down")


def tg(tag, x, y, a, y_, wn, wp):
    s.nmos(f"MNT{tag}", x, y + 80, y_, "vdd", a, "vss", wn, L,
           note="always-on TG, matches the delay of the split inverter\ncarries switching current only")
    s.pmos(f"MPT{tag}", x, y - 80, y_, "vss", a, "vdd", wp, L, note="always-on TG, PMOS half")


# input buffer
inv("I1", -1000, -500, "clk", "clkn", "1u", "2.5u", why="input buffer, restores the 2 ns bench edge")
inv("I2", -1000, -100, "clkn", "a", "2u", "5u", why="input buffer, drives gates and the first delay stage")
s.cpara("Cwa", -1200, -100, "a", "10f", note="line a")

# delay stages: RC into a long-L inverter, then two restoring inverters. Each stage inverts,
# so each D sees one rising and one falling RC edge and the threshold of the long-L inverter
# cancels to first order.
y0 = 500
for k, (src, dst) in enumerate([("a", "m1"), ("m1", "b"), ("b", "m2"), ("m2", "c")]):
    x = -1000 + k * 1400
    s.rppd(f"RD{k}", x - 200, y0, src, f"r{k}", "0.5u", RLEN,
           note=f"{RNOTE}\nwith the cap, the delay element")
    s.cmim(f"CD{k}", x - 200, y0 + 250, f"r{k}", "vss", CW, CW, note=f"{CNOTE} delay cap")
    inv(f"DA{k}", x, y0, f"r{k}", f"q{k}", "0.3u", "0.75u", l="1u",
        why="slow-edge inverter, L=1u and minimum width limit shoot-through\nwhile its input ramps with the RC")
    inv(f"DB{k}", x + 450, y0, f"q{k}", f"u{k}", "1u", "2.5u", why="restoring inverter")
    inv(f"DC{k}", x + 900, y0, f"u{k}", dst, "2u", "5u", why="drives the next RC, Ron well under 60 kohm")
s.cpara("Cwb", 600, 900, "b", "10f", note="line b")
s.cpara("Cwc", 3400, 900, "c", "10f", note="line c")

# nul buffer
inv("NU", -1000, 1200, "nul", "nulb", "1u", "2.5u", why="nul inverter, static")

# output paths: gate, split, driver
outs = [
    ("RST", "nand", ("a", "c"), "rst", "rstb", ("0.5u", "1.25u")),
    ("EXC", "nand", ("b", "vdd"), "exc_p", "exc_pb", ("1u", "2.5u")),
    ("REF", "nor", ("b", "nulb"), "ref_p", "ref_pb", ("0.5u", "1.25u")),
    ("TRK", "nor", ("a", "b"), "trk", "trkb", ("0.3u", "0.75u")),
]
for j, (tag, kind, (ia, ib), out, outb, (wdn, wdp)) in enumerate(outs):
    y = 1800 + j * 900
    g = f"g{tag.lower()}"
    if kind == "nand":
        nand2(tag, -1000, y, ia, ib, g, "1u", "1.25u")
    else:
        nor2(tag, -1000, y, ia, ib, g, "0.5u", "2.5u")
    inv(f"S{tag}", 0, y, g, f"x{tag.lower()}", "0.5u", "1.25u", why="split inverter")
    tg(f"S{tag}", 450, y, g, f"y{tag.lower()}", "0.5u", "1.25u")
    # the inverted gate output drives the driver whose output must equal the gate output
    if kind == "nand":
        hi, lo = (out, outb)
    else:
        hi, lo = (outb, out)
    inv(f"D{tag}", 1000, y, f"y{tag.lower()}", hi, wdn, wdp, why="output driver, width scaled with the load\nedge under 5 ns")
    inv(f"E{tag}", 1450, y, f"x{tag.lower()}", lo, wdn, wdp, why="complement driver, same size")
    s.cpara(f"Cw{tag}1", 1900, y, out, "10f", note=f"{out} wire")
    s.cpara(f"Cw{tag}2", 2100, y, outb, "10f", note=f"{outb} wire")
s.write(os.path.join(os.path.dirname(__file__), "..", "clkgen.sch"))
