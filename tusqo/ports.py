"""Port parameters of the core and its readout."""

import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

from tusqo.trim import (CODES, SUBCKT_CORE, Runner, TrimError, bench_deck, includes,
                        read_codes, signoff_paths)

VREF = 1.4
STEP = 1.0
SLEW_STEP = 0.5
NOISE_PER_DECADE = 5
NOISE_START = 100e3
NOISE_STOP = 1e9
NOISE_POINTS = 21
DC_TOLERANCE = 0.05
AC_POINTS = 5
PHASE_HZ = 1e6
DOUBLET_LIMIT_DEG = -math.degrees(math.atan(1 / math.sqrt(8)))

CORE_FIGURES = ["gmd_s", "gmo_s", "g1_s", "g2_s", "c1_f", "c2_f", "cc_f", "cin_f",
                "islew_up_a", "islew_down_a", "bank_r_ohm"]
PER_CODE = CORE_FIGURES + ["mirror_pole_hz"]
CORE_NAMES = ["vdd_v", "temp_c"] + CORE_FIGURES + ["gmd_phase_deg"]
RESET_NAMES = ["cc_reset_f"]
NOISE_NAMES = ([f"noise_freq_hz_{k}" for k in range(NOISE_POINTS)]
               + [f"noise_en_v_rthz_{k}" for k in range(NOISE_POINTS)])
READOUT_NAMES = ["cf_f", "csens_chip_f", "cl_f", "rexc_ohm"]
BUFFER_NAMES = ["pm_deg", "ugf_mhz"]
CLOCK_NAMES = ["exc_delay_ns"]

POSITIVE = {"vdd_v", "cc_reset_f", "cf_f", "csens_chip_f", "cl_f", "rexc_ohm", "buffer_ugf_hz",
            "exc_delay_s"}
ZERO_ALLOWED = {"bank_r_ohm"}
CORNER_LINE = re.compile(r"^\*\s*(\S+)\s*$")


class PortError(TrimError):
    pass


# Parameter set

@dataclasses.dataclass
class Params:
    corner: str
    vdd_v: float
    temp_c: float
    gmd_s: list
    gmo_s: list
    g1_s: list
    g2_s: list
    c1_f: list
    c2_f: list
    cc_f: list
    cin_f: list
    islew_up_a: list
    islew_down_a: list
    bank_r_ohm: list
    mirror_pole_hz: list
    cc_reset_f: float
    noise_freq_hz: list
    noise_en_v_rthz: list
    cf_f: float
    csens_chip_f: float
    cl_f: float
    rexc_ohm: float
    buffer_pm_deg: float
    buffer_ugf_hz: float
    exc_delay_s: float

    def validate(self):
        """Refuse a value that is missing, not a finite number, or not physical."""
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise PortError(f"corner: {self.corner!r} is not a corner name")
        for key in ("vdd_v", "temp_c", "cc_reset_f", "cf_f", "csens_chip_f", "cl_f", "rexc_ohm",
                    "buffer_pm_deg", "buffer_ugf_hz", "exc_delay_s"):
            check_number(key, getattr(self, key), key in POSITIVE)
        for key in PER_CODE:
            check_list(key, getattr(self, key), len(CODES), key in ZERO_ALLOWED)
        check_list("noise_freq_hz", self.noise_freq_hz, None)
        check_list("noise_en_v_rthz", self.noise_en_v_rthz, None)
        if len(self.noise_freq_hz) < 2:
            raise PortError(f"noise_freq_hz: {len(self.noise_freq_hz)} points, at least 2 are needed")
        if len(self.noise_en_v_rthz) != len(self.noise_freq_hz):
            raise PortError(f"noise_en_v_rthz: {len(self.noise_en_v_rthz)} points against "
                            f"{len(self.noise_freq_hz)} in noise_freq_hz")
        for k in range(1, len(self.noise_freq_hz)):
            if self.noise_freq_hz[k] <= self.noise_freq_hz[k - 1]:
                raise PortError(f"noise_freq_hz: point {k} ({self.noise_freq_hz[k]:g} Hz) "
                                "does not rise above the one before")
        return self

    def save(self, path):
        self.validate()
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except OSError as error:
            raise PortError(f"{path}: cannot be read ({error.strerror})")
        except (ValueError, UnicodeDecodeError) as error:
            raise PortError(f"{path}: not a complete JSON file ({error})")
        if not isinstance(record, dict):
            raise PortError(f"{path}: holds no parameter object")
        keys = [field.name for field in dataclasses.fields(cls)]
        missing = [key for key in keys if key not in record]
        if missing:
            raise PortError(f"{path}: missing " + ", ".join(missing))
        unknown = [key for key in record if key not in keys]
        if unknown:
            raise PortError(f"{path}: unknown " + ", ".join(unknown))
        try:
            return cls(**record).validate()
        except PortError as error:
            raise PortError(f"{path}: {error}")


def check_number(key, value, positive, index=None, zero_allowed=False):
    where = key if index is None else f"{key}[{index}]"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PortError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise PortError(f"{where}: {value!r} is not finite")
    if positive and zero_allowed and value < 0.0:
        raise PortError(f"{where}: {value!r} is negative")
    if positive and not zero_allowed and value <= 0.0:
        raise PortError(f"{where}: {value!r} is not positive")


def check_list(key, values, length, zero_allowed=False):
    if not isinstance(values, list):
        raise PortError(f"{key}: {values!r} is not a list")
    if length is not None and len(values) != length:
        raise PortError(f"{key}: {len(values)} entries, one for each of the {length} codes is needed")
    for index, value in enumerate(values):
        check_number(key, value, True, index, zero_allowed)


def mirror_pole_hz(phase_deg, frequency_hz=PHASE_HZ, index=None):
    """Pole of the doublet gmd (1 + s/2wm)/(1 + s/wm) that lags by phase_deg at frequency_hz."""
    where = "mirror_pole_hz" if index is None else f"mirror_pole_hz[{index}]"
    if not phase_deg < 0.0:
        raise PortError(f"{where}: gmd phase {phase_deg!r} deg at {frequency_hz:g} Hz is not a lag")
    tangent = math.tan(math.radians(phase_deg))
    if phase_deg <= DOUBLET_LIMIT_DEG or 8 * tangent * tangent >= 1.0:
        raise PortError(f"{where}: gmd phase {phase_deg:g} deg at {frequency_hz:g} Hz is at or beyond "
                        f"the doublet's largest lag of {DOUBLET_LIMIT_DEG:.2f} deg")

    # Take the small root of t x^2 + x + 2t = 0, written without cancellation
    ratio = -4 * tangent / (1 + math.sqrt(1 - 8 * tangent * tangent))
    return frequency_hz / ratio


# Deck text

def pin_lines(code, reset):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"vt{bit} t{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3)]
    if reset:
        return lines + ["vrst rst 0 {vdd}", "vrstb rstb 0 0"]
    return lines + ["vrst rst 0 0", "vrstb rstb 0 {vdd}"]


def core_lines():
    return [
        "* supply and bias feed",
        "vsup vdd 0 {vdd}",
        "ibias vdd ibias dc 5u",
        "xbias ibias vbn vbc vdd 0 bias",
        "",
        "* temperature of the run",
        "btemp temp_c 0 v=temper",
        "",
        "* DC loop that puts vo one step above inn",
        f"vloop vo loop {STEP:g}",
        "lloop loop inn 1g",
    ]


def dc_check_lines():
    return [
        "* Stop where the loop did not bring inn to vref",
        "let dc_error = 1",
        "op",
        f"let dc_error = abs(v(inn) - {VREF:g})",
        f"if dc_error > {DC_TOLERANCE:g}",
        '  echo "error: no DC operating point, inn is $&dc_error V from vref"',
        "  quit 1",
        "end",
    ]


def core_port_deck(head_lines, code, reset=False):
    """Small-signal and slew figures at the core's ports for one code."""
    cc_name = "cc_reset_f" if reset else "cc_f"
    phase = "reset branch in" if reset else f"code {code}"
    lines = [f"Core port parameters, {phase}"] + head_lines + [""] + core_lines() + [
        f"vinp inp 0 {VREF:g}",
        "",
        "* AC holds and drives of inn, c1 and vo",
        "vac_inn ac_inn 0 dc 0 ac 0",
        "cac_inn ac_inn inn 1",
        "vac_c1 ac_c1 0 dc 0 ac 0",
        "cac_c1 ac_c1 c1 1",
        "vac_vo ac_vo 0 dc 0 ac 0",
        "cac_vo ac_vo vo 1",
        "",
        "* DC holds of c1 and vo, open until the operating point is known",
        "vhold_c1 hold_c1 0 0",
        "rhold_c1 hold_c1 c1 1e12",
        "vhold_vo hold_vo 0 0",
        "rhold_vo hold_vo vo 1e12",
        "",
        "* trim and mode pins",
    ] + pin_lines(code, reset) + [
        "",
        "xcore inp inn c1 vo t0 t1 t2 rst rstb vbn vbc vdd 0 core",
        f".nodeset v(inn)={VREF:g} v(vo)={VREF + STEP:g}",
        "",
        "* Give the open reset branch a DC path",
        ".option rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "",
    ] + dc_check_lines() + [
        "let vdd_v = v(vdd)",
        "let temp_c = v(temp_c)",
        'echo "vdd_v = $&vdd_v"',
        'echo "temp_c = $&temp_c"',
        "",
        "* Drive inn with c1 and vo held",
        "alter @vac_inn[acmag]=1",
        "ac dec 1 1k 10meg",
        "",
        "* Stop where the sweep lacks the points read below",
        "let points = length(frequency)",
        f"if points <> {AC_POINTS}",
        f'  echo "error: $&points AC points, {AC_POINTS} expected"',
        "  quit 1",
        "end",
        "",
        "* Read gmd, its phase at 1 MHz and Cin",
        "let omega = 2*pi*frequency[3]",
        "let gmd_s = real(i(vac_c1)[0])",
        "let gmd_phase_deg = 180/pi*ph(i(vac_c1)[3])",
        "let cin_f = -imag(i(vac_inn)[3])/omega",
        'echo "gmd_s = $&gmd_s"',
        'echo "gmd_phase_deg = $&gmd_phase_deg"',
        'echo "cin_f = $&cin_f"',
        "",
        "* Drive c1 with inn and vo held",
        "alter @vac_inn[acmag]=0",
        "alter @vac_c1[acmag]=1",
        "ac dec 1 1k 10meg",
        "let omega = 2*pi*frequency[3]",
        "let gmo_s = -real(i(vac_vo)[0])",
        "let g1_s = -real(i(vac_c1)[0])",
        "let cc = imag(i(vac_vo)[3])/omega",
        "let c1_f = -imag(i(vac_c1)[3])/omega - cc",
        "set cc = $&cc",
        'echo "gmo_s = $&gmo_s"',
        'echo "g1_s = $&g1_s"',
        f'echo "{cc_name} = $&cc"',
        'echo "c1_f = $&c1_f"',
        "",
        "* Take the bank's series resistance from the rise of Re Y11",
        "let omega_high = 2*pi*frequency[4]",
        "let bank_r_ohm = (real(i(vac_c1)[0]) - real(i(vac_c1)[4]))/(omega_high*omega_high*cc*cc)",
        'echo "bank_r_ohm = $&bank_r_ohm"',
        "",
        "* Drive vo with inn and c1 held",
        "alter @vac_c1[acmag]=0",
        "alter @vac_vo[acmag]=1",
        "ac dec 1 1k 10meg",
        "let omega = 2*pi*frequency[3]",
        "let g2_s = -real(i(vac_vo)[0])",
        "let c2_f = -imag(i(vac_vo)[3])/omega - $cc",
        'echo "g2_s = $&g2_s"',
        'echo "c2_f = $&c2_f"',
        "",
        "* Hold c1 and vo where they sit",
        "op",
        "let c1_op = v(c1)",
        "let vo_op = v(vo)",
        "alter vhold_c1 dc = c1_op",
        "alter vhold_vo dc = vo_op",
        "alter rhold_c1 = 1",
        "alter rhold_vo = 1",
        "",
        "* Step inn up and down through the loop source",
        f"alter vloop dc = {STEP - SLEW_STEP:g}",
        "op",
        "let islew_up_a = i(vhold_c1)",
        'echo "islew_up_a = $&islew_up_a"',
        f"alter vloop dc = {STEP + SLEW_STEP:g}",
        "op",
        "let islew_down_a = -i(vhold_c1)",
        'echo "islew_down_a = $&islew_down_a"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(head_lines):
    """Input-referred noise density of the core on code 0, open loop at AC."""
    indices = " ".join(str(k) for k in range(NOISE_POINTS))
    lines = ["Core input noise"] + head_lines + [""] + core_lines() + [
        f"vinp inp 0 dc {VREF:g} ac 1",
        "cac_inn inn 0 1",
        "cload vo 0 2p",
        "",
        "* trim and mode pins",
    ] + pin_lines(0, False) + [
        "",
        "xcore inp inn c1 vo t0 t1 t2 rst rstb vbn vbc vdd 0 core",
        f".nodeset v(inn)={VREF:g} v(vo)={VREF + STEP:g}",
        "",
        "* Use the sparse solver, since KLU refuses .noise",
        ".option rshunt=1e12 sparse",
        "",
        ".control",
        "set num_threads=1",
        "",
    ] + dc_check_lines() + [
        "",
        "* Refer the output noise to inp",
        f"noise v(vo) vinp dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot previous",
        "let points = length(frequency)",
        f"if points <> {NOISE_POINTS}",
        f'  echo "error: $&points noise points, {NOISE_POINTS} expected"',
        "  quit 1",
        "end",
        f"foreach k {indices}",
        "  let noise_freq = frequency[$k]",
        "  let noise_density = inoise_spectrum[$k]",
        '  echo "noise_freq_hz_$k = $&noise_freq"',
        '  echo "noise_en_v_rthz_$k = $&noise_density"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readout_deck(head_lines, root):
    """Cf, the chip's own loads on sens and on vo, and the driver at exc, from a second readout."""
    lines = ["Readout loads on sens and vo"] + head_lines + [
        f".include {root / 'spice' / 'tusqo.spice'}",
        f".include {root / 'benches' / 'sens_load.inc'}",
        "",
        "* Give the bank's open reset branch a DC path",
        ".option rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Stop where the inductor did not tie sens to vo",
        "let load_error = 1",
        "op",
        "let load_error = abs(v(load_vo_amp) - v(load_sens))",
        "if load_error > 1m",
        '  echo "error: no DC operating point, vo and sens differ by $&load_error V"',
        "  quit 1",
        "end",
        "",
        "* Drive vo with sens held",
        "alter @vload_net_ac[acmag]=1",
        "ac dec 1 1k 1meg",
        "let omega = 2*pi*frequency[3]",
        "let cf_f = imag(i(vload_sens_ac)[3])/omega",
        "let cl_f = imag(-i(vload_net_ac)[3] - i(vload_core)[3])/omega - cf_f",
        "set cf_f = $&cf_f",
        'echo "cf_f = $&cf_f"',
        'echo "cl_f = $&cl_f"',
        "",
        "* Drive sens with vo held",
        "alter @vload_net_ac[acmag]=0",
        "alter @vload_sens_ac[acmag]=1",
        "ac dec 1 1k 1meg",
        "let omega = 2*pi*frequency[3]",
        "let csens_chip_f = -imag(i(vload_sens_ac)[3])/omega - $cf_f",
        'echo "csens_chip_f = $&csens_chip_f"',
        "",
        "* Drive exc with sens and vo held",
        "alter @vload_sens_ac[acmag]=0",
        "alter @vload_exc_ac[acmag]=1",
        "ac dec 1 1k 1meg",
        "let rexc_ohm = -1/real(i(vload_exc_ac)[3])",
        'echo "rexc_ohm = $&rexc_ohm"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_deck(bench_text, head_lines):
    """Turn the phase generator bench into a deck on the run's header and cells."""
    lines = bench_text.splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise PortError("clock bench has no .control section")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0]] + head_lines + body + [".end"]) + "\n"


# Runs

def corner_name(header_path):
    """Corner of the run, from the title line of the sign-off header."""
    text = Path(header_path).read_text()
    first = text.splitlines()[0] if text else ""
    match = CORNER_LINE.match(first)
    if not match:
        raise PortError(f"header {header_path} does not begin with its corner name: {first!r}")
    return match.group(1)


def assemble(corner, results):
    """Parameter set from the figures of every run."""
    codes = [results[code] for code in CODES]
    values = {"corner": corner, "vdd_v": codes[0]["vdd_v"], "temp_c": codes[0]["temp_c"]}
    for key in CORE_FIGURES:
        values[key] = [figures[key] for figures in codes]
    values["mirror_pole_hz"] = [mirror_pole_hz(figures["gmd_phase_deg"], PHASE_HZ, code)
                                for code, figures in zip(CODES, codes)]
    values["cc_reset_f"] = results["reset"]["cc_reset_f"]
    noise = results["noise"]
    values["noise_freq_hz"] = [noise[f"noise_freq_hz_{k}"] for k in range(NOISE_POINTS)]
    values["noise_en_v_rthz"] = [noise[f"noise_en_v_rthz_{k}"] for k in range(NOISE_POINTS)]
    for key in READOUT_NAMES:
        values[key] = results["readout"][key]
    values["buffer_pm_deg"] = results["buffer"]["pm_deg"]
    values["buffer_ugf_hz"] = results["buffer"]["ugf_mhz"] * 1e6
    values["exc_delay_s"] = results["clock"]["exc_delay_ns"] * 1e-9
    return Params(**values).validate()


def measure(root, jobs, header_path, netlist_path, work):
    """Run every port deck and the buffer and clock benches, and return the parameters."""
    root = Path(root)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PortError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    benches = root / "benches"
    needed = [header_path, netlist_path, spiceinit, root / "spice" / "core.spice",
              root / "spice" / "tusqo.spice", benches / "sens_load.inc", benches / "bufferloop.sp",
              benches / "clktiming.sp", benches / "codes.inc", benches / "trim_pins.inc"]
    absent = [str(path) for path in needed if not Path(path).is_file()]
    if absent:
        raise PortError("missing inputs: " + ", ".join(absent))
    corner = corner_name(header_path)
    has_core = bool(SUBCKT_CORE.search(Path(netlist_path).read_text()))
    head = includes(header_path, netlist_path, has_core, root)
    code_1p = read_codes(benches / "codes.inc")["1p"]
    buffer_text = (benches / "bufferloop.sp").read_text()
    clock_text = (benches / "clktiming.sp").read_text()
    print(f"== port parameters at {corner} on {netlist_path}, core "
          f"{'from the netlist' if has_core else 'from its schematic levels'}", flush=True)

    # Run the port decks and the two benches
    tasks = [(code, f"ports_code{code}", core_port_deck(head, code), CORE_NAMES) for code in CODES]
    tasks += [
        ("reset", "ports_reset", core_port_deck(head, 0, reset=True), RESET_NAMES),
        ("noise", "ports_noise", noise_deck(head), NOISE_NAMES),
        ("readout", "ports_readout", readout_deck(head, root), READOUT_NAMES),
        ("buffer", "ports_bufferloop",
         bench_deck(buffer_text, root, head, code_1p, [".param csens=1p"]), BUFFER_NAMES),
        ("clock", "ports_clktiming", clock_deck(clock_text, head), CLOCK_NAMES),
    ]
    runner = Runner(root, Path(work), jobs, spiceinit)
    return assemble(corner, runner.run_all(jobs, tasks))


def print_table(params):
    print("code  gmd/uS  gmo/uS   g1/nS   g2/nS  c1/fF  c2/fF  cc/fF  cin/fF  up/uA  down/uA"
          "  fm/MHz  Rbank/ohm", flush=True)
    for code in CODES:
        print(f"{code:4d} {params.gmd_s[code] * 1e6:7.2f} {params.gmo_s[code] * 1e6:7.2f}"
              f" {params.g1_s[code] * 1e9:7.2f} {params.g2_s[code] * 1e9:7.2f}"
              f" {params.c1_f[code] * 1e15:6.1f} {params.c2_f[code] * 1e15:6.1f}"
              f" {params.cc_f[code] * 1e15:6.1f} {params.cin_f[code] * 1e15:7.1f}"
              f" {params.islew_up_a[code] * 1e6:6.2f} {params.islew_down_a[code] * 1e6:8.2f}"
              f" {params.mirror_pole_hz[code] * 1e-6:7.2f} {params.bank_r_ohm[code]:10.1f}",
              flush=True)
    for key in ("corner", "vdd_v", "temp_c", "cc_reset_f", "cf_f", "csens_chip_f", "cl_f",
                "rexc_ohm", "buffer_pm_deg", "buffer_ugf_hz", "exc_delay_s"):
        value = getattr(params, key)
        print(f"{key} = {value if isinstance(value, str) else format(value, '.5g')}", flush=True)
    for frequency, density in zip(params.noise_freq_hz, params.noise_en_v_rthz):
        print(f"noise at {frequency:10.4g} Hz: {density * 1e9:8.3f} nV/rtHz", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.ports", description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                        help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        header, netlist, work = signoff_paths(
            PortError, "the port measurement through signoff, as the model bench does "
                       "(make model, or signoff sim signoff/tusqo.toml model --corner tt)")
        params = measure(Path.cwd(), args.jobs, header, netlist, work)
        params.save(work / "params.json")
    except TrimError as error:
        print(f"port measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    print_table(params)
    print(f"wrote {work / 'params.json'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
