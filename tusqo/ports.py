"""Port parameters of the core and its readout."""

import argparse
import dataclasses
import json
import math
import os
import re
import sys
import typing
from pathlib import Path

from tusqo.trim import (CODES, SUBCKT_CORE, Runner, TrimError, bench_deck, includes,
                        lp_from_environment, read_codes, signoff_paths)

NOISE_POINTS = 21
PAIR_POINTS = 33
STAGE_POINTS = 29
HOLD_POINTS = 9
PHASE_HZ = 1e6
DOUBLET_LIMIT_DEG = -math.degrees(math.atan(1 / math.sqrt(8)))

CORE_FIGURES = ["gmd_s", "gmo_s", "g1_s", "g2_s", "c1_f", "c2_f", "cc_f", "cin_f",
                "islew_up_a", "islew_down_a", "bank_r_ohm"]
PER_CODE = CORE_FIGURES + ["mirror_pole_hz"]
CORE_NAMES = ["vdd_v", "temp_c"] + CORE_FIGURES + ["gmd_phase_deg"]
RESET_NAMES = ["cc_reset_f"]
NOISE_NAMES = ([f"noise_freq_hz_{k}" for k in range(NOISE_POINTS)]
               + [f"noise_en_v_rthz_{k}" for k in range(NOISE_POINTS)])
LARGE_NAMES = ([f"pair_v_{k}" for k in range(PAIR_POINTS)] + [f"pair_i_a_{k}" for k in range(PAIR_POINTS)]
               + [f"stage_v_{k}" for k in range(STAGE_POINTS)] + [f"stage_i_a_{k}" for k in range(STAGE_POINTS)])
HOLD_NAMES = ([f"hold_level_v_{k}" for k in range(HOLD_POINTS)] + [f"hold_r_ohm_{k}" for k in range(HOLD_POINTS)]
              + ["hold_c_f", "buffer_slew_down_v_s", "buffer_slew_up_v_s"])
READOUT_NAMES = ["cf_f", "csens_chip_f", "cl_f", "rexc_ohm"]
BUFFER_NAMES = ["pm_deg", "ugf_mhz"]
CLOCK_NAMES = ["exc_delay_ns"]

POSITIVE = {"vdd_v", "cc_reset_f", "cf_f", "csens_chip_f", "cl_f", "rexc_ohm", "buffer_ugf_hz",
            "exc_delay_s", "hold_c_f", "buffer_slew_down_v_s", "buffer_slew_up_v_s"}
# Tables against a swept voltage: the voltage list, its current or resistance list, and how that must run
TABLES = {"pair": ("pair_v", "pair_i_a", PAIR_POINTS, "rising"),
          "stage": ("stage_v", "stage_i_a", STAGE_POINTS, "falling"),
          "hold": ("hold_level_v", "hold_r_ohm", HOLD_POINTS, "positive")}
ZERO_ALLOWED = {"bank_r_ohm"}
CORNER_LINE = re.compile(r"^\*\s*([A-Za-z]\w*)((?:\s+[A-Za-z_]\w*=\S+)*)\s*$")
CORE_INCLUDE = ".include $ROOT/spice/core.spice"
PARAM_LINE = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PortError(TrimError):
    pass


class PortRun(typing.NamedTuple):
    name: str
    bench: str
    values: dict
    figures: list


# Port runs: the bench in benches/, the .param values that the run sets, the figures it prints
# The pair and stage sweeps are the same at every code, so only the code 0 run's are read.
RUNS = {code: PortRun(f"ports_code{code}", "port_core.sp", {"code": code, "reset": 0},
                      CORE_NAMES + (LARGE_NAMES if code == 0 else []))
        for code in CODES}
RUNS["reset"] = PortRun("ports_reset", "port_core.sp", {"code": 0, "reset": 1}, RESET_NAMES)
RUNS["noise"] = PortRun("ports_noise", "port_noise.sp", {"code": 0, "reset": 0}, NOISE_NAMES)
RUNS["readout"] = PortRun("ports_readout", "port_readout.sp", {}, READOUT_NAMES)
RUNS["hold"] = PortRun("ports_hold", "port_hold.sp", {}, HOLD_NAMES)
RUNS["clock"] = PortRun("ports_clktiming", "clktiming.sp", {}, CLOCK_NAMES)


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
    pair_v: list
    pair_i_a: list
    stage_v: list
    stage_i_a: list
    hold_level_v: list
    hold_r_ohm: list
    hold_c_f: float
    buffer_slew_down_v_s: float
    buffer_slew_up_v_s: float

    def validate(self):
        """Refuse a value that is missing, not a finite number, or not physical."""
        if not isinstance(self.corner, str) or not self.corner.strip():
            raise PortError(f"corner: {self.corner!r} is not a corner name")
        for key in ("vdd_v", "temp_c", "cc_reset_f", "cf_f", "csens_chip_f", "cl_f", "rexc_ohm",
                    "buffer_pm_deg", "buffer_ugf_hz", "exc_delay_s", "hold_c_f", "buffer_slew_down_v_s",
                    "buffer_slew_up_v_s"):
            check_number(key, getattr(self, key), key in POSITIVE)
        for table in TABLES.values():
            check_table(self, *table)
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


def check_list(key, values, length, zero_allowed=False, positive=True, what="codes"):
    if not isinstance(values, list):
        raise PortError(f"{key}: {values!r} is not a list")
    if length is not None and len(values) != length:
        raise PortError(f"{key}: {len(values)} entries, one for each of the {length} {what} is needed")
    for index, value in enumerate(values):
        check_number(key, value, positive, index, zero_allowed)


def check_table(params, x_key, y_key, length, kind):
    """A swept table: rising voltages that span both sides of the operating point, and its values."""
    x_values, y_values = getattr(params, x_key), getattr(params, y_key)
    check_list(x_key, x_values, length, positive=False, what="sweep points")
    check_list(y_key, y_values, length, positive=kind == "positive", what="sweep points")
    for k in range(1, length):
        if x_values[k] <= x_values[k - 1]:
            raise PortError(f"{x_key}: point {k} ({x_values[k]:g} V) does not rise above the one before")
    if not x_values[0] < 0.0 < x_values[-1]:
        raise PortError(f"{x_key}: the sweep from {x_values[0]:g} to {x_values[-1]:g} V does not span 0")
    # A current may flatten where the pair or the stage switches fully, but never turns back
    steps = [b - a for a, b in zip(y_values, y_values[1:])]
    if kind == "rising" and (any(step < 0.0 for step in steps) or y_values[-1] <= y_values[0]):
        raise PortError(f"{y_key}: the current does not rise with the voltage over the sweep")
    if kind == "falling" and (any(step > 0.0 for step in steps) or y_values[-1] >= y_values[0]):
        raise PortError(f"{y_key}: the current does not fall with the voltage over the sweep")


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

def port_deck(bench_text, root, head_lines, values):
    """Deck of one run from a bench: the run's header and cells for the core, and its .param values."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise PortError("bench does not begin with a title line")
    out = [lines[0]] + head_lines
    found = set()
    for line in lines[1:]:
        stripped = line.strip()
        if stripped.lower() == ".end" or stripped == CORE_INCLUDE:
            continue
        match = PARAM_LINE.match(stripped)
        if match and match.group(1) in values:
            name = match.group(1)
            if name in found:
                raise PortError(f"bench sets .param {name} twice")
            found.add(name)
            out.append(f".param {name}={values[name]}")
            continue
        out.append(line.replace("$ROOT", str(root)))
    missing = [name for name in values if name not in found]
    if missing:
        raise PortError("bench has no .param line for " + ", ".join(missing))
    if not any(line.strip().lower() == ".control" for line in out):
        raise PortError("bench has no .control section")
    return "\n".join(out + [".end"]) + "\n"


def run_deck(root, head_lines, run):
    path = Path(root) / "benches" / run.bench
    try:
        return port_deck(path.read_text(), root, head_lines, run.values)
    except PortError as error:
        raise PortError(f"{path}: {error}")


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
    for name in ("pair", "stage"):
        x_key, y_key, length, _ = TABLES[name]
        values[x_key] = [results[0][f"{x_key}_{k}"] for k in range(length)]
        values[y_key] = [results[0][f"{y_key}_{k}"] for k in range(length)]
    hold = results["hold"]
    values["hold_level_v"] = [hold[f"hold_level_v_{k}"] for k in range(HOLD_POINTS)]
    values["hold_r_ohm"] = [hold[f"hold_r_ohm_{k}"] for k in range(HOLD_POINTS)]
    for key in ("hold_c_f", "buffer_slew_down_v_s", "buffer_slew_up_v_s"):
        values[key] = hold[key]
    return Params(**values).validate()


def mode_runs(lp):
    """Port runs with the power mode set on every deck that has the lp pin."""
    return {key: run if run.bench == "clktiming.sp" else run._replace(values={**run.values, "lp": lp})
            for key, run in RUNS.items()}


def measure(root, jobs, header_path, netlist_path, work, lp=0):
    """Run every port deck and the buffer and clock benches, and return the parameters."""
    root = Path(root)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PortError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    benches = root / "benches"
    needed = [header_path, netlist_path, spiceinit, root / "spice" / "core.spice",
              root / "spice" / "tusqo.spice", benches / "sens_load.inc", benches / "bufferloop.sp",
              benches / "codes.inc", benches / "trim_pins.inc"]
    needed += [benches / bench for bench in sorted({run.bench for run in RUNS.values()})]
    absent = [str(path) for path in needed if not Path(path).is_file()]
    if absent:
        raise PortError("missing inputs: " + ", ".join(absent))
    corner = corner_name(header_path)
    has_core = bool(SUBCKT_CORE.search(Path(netlist_path).read_text()))
    head = includes(header_path, netlist_path, has_core, root)
    code_1p = read_codes(benches / "codes.inc")["1p"]
    buffer_text = (benches / "bufferloop.sp").read_text()
    print(f"== port parameters at {corner}{' with lp high' if lp else ''} on {netlist_path}, core "
          f"{'from the netlist' if has_core else 'from its schematic levels'}", flush=True)

    # Run the port decks and the buffer bench
    tasks = [(key, run.name, run_deck(root, head, run), run.figures) for key, run in mode_runs(lp).items()]
    tasks.append(("buffer", "ports_bufferloop",
                  bench_deck(buffer_text, root, head, code_1p, [".param csens=1p", f".param lp={lp}"]),
                  BUFFER_NAMES))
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
                "rexc_ohm", "buffer_pm_deg", "buffer_ugf_hz", "exc_delay_s", "hold_c_f",
                "buffer_slew_down_v_s", "buffer_slew_up_v_s"):
        value = getattr(params, key)
        print(f"{key} = {value if isinstance(value, str) else format(value, '.5g')}", flush=True)
    for level, resistance in zip(params.hold_level_v, params.hold_r_ohm):
        print(f"hold switch at vref {level:+.1f} V: {resistance:8.1f} ohm", flush=True)
    for offset, current in zip(params.pair_v[::4], params.pair_i_a[::4]):
        print(f"pair at {offset:+.3f} V: {current * 1e6:+8.3f} uA", flush=True)
    for offset, current in zip(params.stage_v[::4], params.stage_i_a[::4]):
        print(f"stage at c1 {offset:+.3f} V: {current * 1e6:+8.3f} uA", flush=True)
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
        params = measure(Path.cwd(), args.jobs, header, netlist, work, lp_from_environment())
        params.save(work / "params.json")
    except TrimError as error:
        print(f"port measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    print_table(params)
    print(f"wrote {work / 'params.json'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
