# Phase generator schematic

import os

from sch import Sheet

L = "0.45u"

# Size the delay element as the layout draws it
# Each resistor is four 23.5 um rppd strips in series, the height of the two
# inverter rows, under a 10 um cap_cmim whose bottom plate is on vss. The
# capacitor's side sets D. At 10 um the clktiming bench reads a least gap of
# 11.1 ns at ff_cold on this sheet and 12.1 ns on the extracted layout, whose
# wiring adds 9 to 14 fF to each RC node.
STRIPS = 4
STRIP_L = 23.5
CAP_SIDE = 10.0
R_KOHM = STRIPS * 260 * STRIP_L / 0.506 / 1e3
C_FF = 1.5 * CAP_SIDE ** 2
RNOTE = f"one of {STRIPS} strips, {R_KOHM:.0f} kohm in all at typical"
CNOTE = f"about {C_FF:.0f} fF delay cap, RC about {R_KOHM * C_FF / 1e3:.1f} ns"

s = Sheet()
ports = [("ipin", "clk"), ("ipin", "nul"), ("opin", "rst"), ("opin", "rstb"), ("opin", "exc_p"), ("opin", "exc_pb"),
         ("opin", "ref_p"), ("opin", "ref_pb"), ("opin", "trk"), ("opin", "trkb"), ("iopin", "vdd"), ("iopin", "vss")]
s.port_list(ports, -1400, -900)
s.text(-1400, -1100, "Non-overlapping phase generator", 0.4)
s.text(-1400, -1050, "a = buffered clk, b = a delayed by D, c = b delayed by D.\n"
       "D is about 11 ns at ff_cold, 14 ns at tt and 17.5 ns at ss_hot, the least gaps of the clktiming bench on this sheet.\n"
       "rst = a AND c, exc_p = b, trk = NOR(a, b), ref_p = nul AND NOT b.\n"
       "Each output goes through a 2-input gate, then an inverter or an always-on TG of matched delay, then a driver sized to its load.\n"
       "Every node swings 0 to vdd. The cell draws only switching current, about 1.3 uA from vdd at 200 kHz and tt.\n"
       "The layout draws these devices and no more, and its extraction takes the place of wire loads.", 0.2)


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

# delay stages: RC into a long-L inverter, then two restoring inverters. Each stage inverts,
# so each D sees one rising and one falling RC edge and the threshold of the long-L inverter
# cancels to first order.
y0 = 500
for k, (src, dst) in enumerate([("a", "m1"), ("m1", "b"), ("b", "m2"), ("m2", "c")]):
    x = -1000 + k * 1400
    nodes = [src] + [f"r{k}s{j}" for j in range(1, STRIPS)] + [f"r{k}"]
    for j in range(STRIPS):
        s.rppd(f"RD{k}{j}", x - 200 + 200 * j, y0 - 300, nodes[j], nodes[j + 1], "0.5u", f"{STRIP_L}u",
               note=RNOTE if j == STRIPS - 1 else None)
    s.cmim(f"CD{k}", x - 200, y0 + 250, f"r{k}", "vss", f"{CAP_SIDE}u", f"{CAP_SIDE}u",
           note=f"{CNOTE}\ntop plate on the RC node, bottom plate on vss")
    inv(f"DA{k}", x, y0, f"r{k}", f"q{k}", "0.3u", "0.75u", l="1u",
        why="slow-edge inverter, L=1u and minimum width limit shoot-through\nwhile its input ramps with the RC")
    inv(f"DB{k}", x + 450, y0, f"q{k}", f"u{k}", "1u", "2.5u", why="restoring inverter")
    inv(f"DC{k}", x + 900, y0, f"u{k}", dst, "2u", "5u", why=f"drives the next RC, Ron well under its {R_KOHM:.0f} kohm")

# nul buffer
inv("NU", -1000, 1200, "nul", "nulb", "1u", "2.5u", why="nul inverter, static")

# output paths: gate, split, driver
outs = [
    ("RST", "nand", ("a", "c"), "rst", "rstb", ("0.5u", "1.25u")),
    ("EXC", "nand", ("b", "vdd"), "exc_p", "exc_pb", ("1u", "2.5u")),
    ("REF", "nor", ("b", "nulb"), "ref_p", "ref_pb", ("0.5u", "1.25u")),
    ("TRK", "nor", ("a", "b"), "trk", "trkb", ("0.5u", "1.25u")),
]
DRIVER_NOTE = {"TRK": "output driver, 0.5u as the other small drivers, since a 0.3u hv NMOS\n"
                      "at L=0.45u puts its contacts too close to its gate contacts"}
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
    why = DRIVER_NOTE.get(tag, "output driver, width scaled with the load\nedge under 5 ns")
    inv(f"D{tag}", 1000, y, f"y{tag.lower()}", hi, wdn, wdp, why=why)
    inv(f"E{tag}", 1450, y, f"x{tag.lower()}", lo, wdn, wdp, why="complement driver, same size")
s.write(os.path.join(os.path.dirname(__file__), "..", "clkgen.sch"))
