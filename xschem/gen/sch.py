# xschem sheet writer

import os
import sys

PR = "sg13g2_pr/"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.n = 0
        self.ports = []

    def _lab(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")

    def port(self, kind, net, x, y):
        self.n += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")

    def port_list(self, ports, x, y):
        """Place (kind, net) ports in a column downwards from (x, y), 20 units apart."""
        for i, (kind, net) in enumerate(ports):
            self.port(kind, net, x, y + 20 * i)

    def text(self, x, y, s, size=0.2):
        s = s.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, note=None):
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        self.lines.append(
            f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        if kind == "n":
            self._lab(x + 20, y - 30, d)
            self._lab(x + 20, y + 30, s)
        else:
            self._lab(x + 20, y - 30, s)
            self._lab(x + 20, y + 30, d)
        self._lab(x - 20, y, g)
        self._lab(x + 20, y, b)
        self.lines.append(f"C {{{PR}annotate_fet_params.sym}} {x + 60} {y - 60} 0 0 {{name=annot_{name} ref={name}}}")
        if note:
            self.text(x + 190, y - 60, note, 0.15)

    def nmos(self, *a, **k):
        self.mos("n", *a, **k)

    def pmos(self, *a, **k):
        self.mos("p", *a, **k)

    def cmim(self, name, x, y, top, bot, w, l, note=None):
        self.lines.append(f"C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self._lab(x, y - 30, top)
        self._lab(x, y + 30, bot)
        if note:
            self.text(x + 110, y - 30, note, 0.15)

    def rppd(self, name, x, y, p, m, w, l, b=0, note=None):
        self.lines.append(
            f"C {{{PR}rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b={b} m=1}}")
        self._lab(x, y - 30, p)
        self._lab(x, y + 30, m)
        if note:
            self.text(x + 110, y - 30, note, 0.15)

    def cpara(self, name, x, y, net, c, note=None):
        self.lines.append(f"C {{{PR}cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self._lab(x, y - 30, net)
        self._lab(x, y + 30, "vss")
        if note:
            self.text(x + 60, y - 30, note, 0.15)

    def write(self, path):
        script = os.path.basename(sys.argv[0])
        self.text(-1400, -1000, f"Typed out by xschem/gen/{script}. Change the script, not this sheet.", 0.3)
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
