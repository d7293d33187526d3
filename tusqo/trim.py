"""Trim code search for the compensation bank."""

import argparse
import concurrent.futures
import csv
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

SENSORS = {"1p": 1e-12, "4p": 4e-12, "8p": 8e-12}
CODES = range(8)
Q_WINDOW = (0.5, 0.707)
Q_LOW = 0.515
Q_HIGH = 0.686
SENSITIVITY_LIMIT = 0.05
CC_STEP = 0.05
CC_FREQUENCY = 100e3
TIMEOUT_S = 900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CODE_LINE = re.compile(r"^\.param\s+code_(?:lp_)?(\w+)\s*=\s*(\S+)\s*$")
SUBCKT_CORE = re.compile(r"^\.subckt\s+core\s", re.IGNORECASE | re.MULTILINE)


class TrimError(RuntimeError):
    pass


# Measurements

def q_from_pm(pm_deg):
    """Closed-loop pole Q of a two-pole loop from its phase margin."""
    if not math.isfinite(pm_deg) or pm_deg <= 0.0 or pm_deg >= 90.0:
        raise ValueError(f"phase margin {pm_deg} deg is outside the two-pole range (0, 90)")
    pm = math.radians(pm_deg)
    return math.sqrt(math.cos(pm)) / math.sin(pm)


def parse_figures(text, names):
    """Read `name = number` lines; every name asked for must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TrimError(f"figure {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise TrimError(f"figure {match.group(1)} is not finite: {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError("missing figures: " + ", ".join(missing))
    return found


def sensitivity(settle_nominal, settle_plus, settle_minus):
    """Larger relative move of the settling time for +5 % and for -5 % of Cc."""
    values = (settle_nominal, settle_plus, settle_minus)
    if any(value is None or not math.isfinite(value) or value <= 0.0 for value in values):
        raise ValueError(f"settling times {values} are not all positive")
    return max(abs(settle_plus - settle_nominal), abs(settle_minus - settle_nominal)) / settle_nominal


def qualifies(row):
    """A code qualifies with Q inside the window and settling that holds for +-5 % of Cc."""
    return (row["q"] is not None and Q_LOW <= row["q"] <= Q_HIGH
            and row["sensitivity"] is not None and row["sensitivity"] < SENSITIVITY_LIMIT)


def choose_code(rows):
    """Pick the fastest qualifying code; the lower code wins a tie."""
    candidates = [row for row in rows if qualifies(row)]
    if not candidates:
        raise TrimError("no code has Q in %.3f to %.3f with settling that moves under %d %% "
                        "for +-%d %% of Cc" % (Q_LOW, Q_HIGH, 100 * SENSITIVITY_LIMIT, 100 * CC_STEP))
    return min(candidates, key=lambda row: (row["settle_us"], row["code"]))


def window_code(rows):
    """The code whose Q lies nearest the middle of the pole Q window, for a sensor the trim's rule leaves out."""
    inside = [row for row in rows if row["q"] is not None and Q_WINDOW[0] <= row["q"] <= Q_WINDOW[1]]
    if not inside:
        raise TrimError(f"no code has Q in {Q_WINDOW[0]} to {Q_WINDOW[1]}")
    middle = sum(Q_WINDOW) / 2
    return min(inside, key=lambda row: (abs(row["q"] - middle), row["code"]))


def read_codes(path):
    """Codes of the three sensors from a code file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"code file {path} is missing")
    codes = {}
    for line in path.read_text().splitlines():
        match = CODE_LINE.match(line.strip())
        if not match:
            continue
        sensor, value = match.groups()
        if not value.isdigit() or int(value) not in CODES:
            raise TrimError(f"code file {path}: code_{sensor} = {value!r} is not a code 0 to 7")
        codes[sensor] = int(value)
    missing = [sensor for sensor in SENSORS if sensor not in codes]
    if missing:
        raise TrimError(f"code file {path} has no code for " + ", ".join(missing))
    return codes


def codes_changed(picked, committed):
    """Count the sensors whose pick differs from the committed code, or that got none."""
    return sum(1 for sensor in SENSORS if picked.get(sensor) != committed[sensor])


# Deck text

def cap_cmim_size(farads):
    """Side of a square cap_cmim (1.5 fF/um2 and 0.04 fF/um of edge) for a capacitance."""
    femto = farads * 1e15
    side_um = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * femto)) / (2 * 1.5)
    return side_um * 1e-6


def includes(header_path, netlist_path, has_core, root):
    lines = [f".include {header_path}", f".include {netlist_path}"]
    if not has_core:
        lines.append(f".include {root / 'spice' / 'core.spice'}")
    return lines


def bench_deck(bench_text, root, head_lines, code, extra_lines):
    """Turn a project bench into a trim deck with one code for every sensor."""
    lines = bench_text.splitlines()
    title, body = lines[0], lines[1:]
    out = [title] + head_lines
    replaced = False
    for line in body:
        stripped = line.strip()
        if stripped.lower() == ".end" or stripped == ".include $ROOT/spice/core.spice":
            continue
        if stripped == ".include $ROOT/benches/codes.inc":
            out.append(f".param code_1p={code} code_4p={code} code_8p={code}")
            replaced = True
            continue
        if stripped == ".include $ROOT/benches/codes_lp.inc":
            out.append(f".param code_lp_1p={code} code_lp_4p={code} code_lp_8p={code}")
            continue
        out.append(line.replace("$ROOT", str(root)))
    if not replaced:
        raise TrimError("bench does not include $ROOT/benches/codes.inc")
    controls = [i for i, line in enumerate(out) if line.strip().lower() == ".control"]
    if not controls:
        raise TrimError("bench has no .control section")
    control = controls[0]
    out[control:control] = extra_lines + [""]
    out.append(".end")
    return "\n".join(out) + "\n"


def port_cc_deck(head_lines, code, lp=0):
    """Cc at the core's ports: AC drive on c1 with vo held, from the imaginary current into vo."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join(["Compensation capacitance at the core ports"] + head_lines + [
        "vsup vdd 0 {vdd}",
        "ibias vdd ibias dc 5u",
        f"vlp lp 0 {{{lp}*vdd}}",
        "xbias ibias vbn vbc lp vdd 0 bias",
        "vinp inp 0 1.4",
        "vinn inn 0 1.4",
        "vc1 c1 0 dc 2.3 ac 1",
        "vvo vo 0 dc 1.9",
        f"vt0 t0 0 {{{bits[0]}*vdd}}",
        f"vt1 t1 0 {{{bits[1]}*vdd}}",
        f"vt2 t2 0 {{{bits[2]}*vdd}}",
        "vrst rst 0 0",
        "vrstb rstb 0 {vdd}",
        "xcore inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd 0 core",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CC_FREQUENCY:g} {CC_FREQUENCY:g}",
        f"let cc_ff = imag(i(vvo))/(2*pi*{CC_FREQUENCY:g})*1e15",
        'echo "cc_ff = $&cc_ff"',
        ".endc",
        ".end",
    ]) + "\n"


def plus_step_lines(cc_farads):
    side = cap_cmim_size(CC_STEP * cc_farads)
    return ["* Add 5 % of Cc across the core with a bench capacitor",
            f"xcc_plus xdut.xreadout.c1 xdut.vo cap_cmim w={side:.4e} l={side:.4e} m=1"]


def minus_step_lines(cc_farads):
    # A plain negative capacitor stalls the transient, so -5 % of Cc is a positive capacitor
    # from each node to a grounded source that mirrors the other node across it
    value = CC_STEP * cc_farads
    return ["* Take 5 % of Cc off with a negative capacitor of two controlled sources",
            "bminus_c1 minus_c1 0 v=2*v(xdut.xreadout.c1)-v(xdut.vo)",
            f"cminus_c1 xdut.xreadout.c1 minus_c1 {value:.4e}",
            "bminus_vo minus_vo 0 v=2*v(xdut.vo)-v(xdut.xreadout.c1)",
            f"cminus_vo xdut.vo minus_vo {value:.4e}"]


# Runs

def lp_from_environment():
    """Power mode of a command bench run: signoff sets SIGNOFF_LP from --at lp=0 or lp=1."""
    text = os.environ.get("SIGNOFF_LP")
    if text is None:
        return 0
    try:
        level = float(text)
    except ValueError:
        raise TrimError(f"SIGNOFF_LP = {text!r} is not 0 or 1")
    if level not in (0.0, 1.0):
        raise TrimError(f"SIGNOFF_LP = {text!r} is not 0 or 1")
    return int(level)


def signoff_paths(error, run):
    """Header, netlist and run folder that signoff gives a command bench, or an error naming the run."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise error(f"{name} is not set; run {run}")
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


class Runner:
    """Bounded pool of ngspice runs, one run folder per worker."""

    def __init__(self, root, base, jobs, spiceinit):
        self.folders = queue.Queue()
        for index in range(jobs):
            folder = base / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(root))
        self.lock = threading.Lock()
        self.done = 0
        self.total = 0

    def run(self, name, deck, names):
        folder = self.folders.get()
        try:
            (folder / f"{name}.sp").write_text(deck)
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                        env=self.environment, capture_output=True,
                                        text=True, timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise TrimError(f"{name}: ngspice ran longer than {TIMEOUT_S} s in {folder}")
            log = result.stdout + result.stderr
            (folder / f"{name}.log").write_text(log)
            if result.returncode != 0:
                raise TrimError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
            try:
                figures = parse_figures(log, names)
            except TrimError as error:
                raise TrimError(f"{name}: {error}, see {folder / (name + '.log')}")
        finally:
            self.folders.put(folder)
        with self.lock:
            self.done += 1
            shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
            print(f"[{self.done}/{self.total}] {name}: {shown}", flush=True)
        return figures

    def run_all(self, jobs, tasks):
        """Run (key, name, deck, names) tasks; fail on the first error after all stop."""
        self.total += len(tasks)
        results, errors = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(self.run, name, deck, names): key
                       for key, name, deck, names in tasks}
            for future in concurrent.futures.as_completed(futures):
                if future.cancelled():
                    continue
                try:
                    results[futures[future]] = future.result()
                except TrimError as error:
                    errors.append(str(error))
                    for other in futures:
                        other.cancel()
        if errors:
            raise TrimError("; ".join(errors))
        return results


def search(root, jobs, header_path, netlist_path, work, lp=0):
    """Measure every code on the netlist given, and pick each sensor's code."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrimError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    needed = [header_path, netlist_path, spiceinit, root / "spice" / "core.spice",
              root / "spice" / "tusqo.spice"]
    absent = [str(path) for path in needed if not Path(path).is_file()]
    if absent:
        raise TrimError("missing inputs: " + ", ".join(absent))
    has_core = bool(SUBCKT_CORE.search(Path(netlist_path).read_text()))
    head = includes(header_path, netlist_path, has_core, root)
    loopgain_text = (root / "benches" / "loopgain.sp").read_text()
    conversion_text = (root / "benches" / "conversion.sp").read_text()
    runner = Runner(root, work, jobs, spiceinit)
    mode = [f".param lp={lp}"]
    print(f"== trim search{' with lp high' if lp else ''} on {netlist_path}, core "
          f"{'from the netlist' if has_core else 'from its schematic levels'}", flush=True)

    # Measure Cc of every code at the core's ports
    print("== compensation capacitance of each code", flush=True)
    tasks = [(code, f"cc_code{code}", port_cc_deck(head, code, lp), ["cc_ff"]) for code in CODES]
    bank = {code: figures["cc_ff"] * 1e-15 for code, figures in runner.run_all(jobs, tasks).items()}
    for code in CODES:
        if bank[code] <= 0.0:
            raise TrimError(f"code {code} reads Cc = {bank[code]:.4g} F, not positive")
        if code and bank[code] <= bank[code - 1]:
            raise TrimError(f"Cc does not rise from code {code - 1} to {code}")

    # Take the loop gain of every code
    print("== loop gain of every code", flush=True)
    tasks = []
    for sensor in SENSORS:
        for code in CODES:
            tasks.append(((sensor, code), f"loopgain_{sensor}_code{code}",
                          bench_deck(loopgain_text, root, head, code, [f".param csens={sensor}"] + mode),
                          ["pm_deg", "ugf_mhz"]))
    loops = runner.run_all(jobs, tasks)

    table = []
    for sensor in SENSORS:
        for code in CODES:
            loop = loops[(sensor, code)]
            try:
                q = q_from_pm(loop["pm_deg"])
            except ValueError:
                q = None
            table.append({"sensor": sensor, "code": code, "cc_pf": bank[code] * 1e12,
                          "pm_deg": loop["pm_deg"], "ugf_mhz": loop["ugf_mhz"], "q": q,
                          "settle_us": None, "settle_plus_us": None, "settle_minus_us": None,
                          "sensitivity": None, "step_v": None, "chosen": False})

    # Run the conversions of the codes inside the Q window, nominal and with Cc stepped
    print("== conversions of the codes inside the Q window", flush=True)
    tasks = []
    for row in table:
        if row["q"] is None or not Q_LOW <= row["q"] <= Q_HIGH:
            continue
        sensor, code = row["sensor"], row["code"]
        sensor_line = f".param csens={sensor}"
        steps = {"nominal": [], "plus": plus_step_lines(bank[code]),
                 "minus": minus_step_lines(bank[code])}
        for step, lines in steps.items():
            tasks.append(((sensor, code, step), f"conversion_{sensor}_code{code}_{step}",
                          bench_deck(conversion_text, root, head, code, [sensor_line] + mode + lines),
                          ["settle_us", "step_v"]))
    conversions = runner.run_all(jobs, tasks)
    for row in table:
        key = (row["sensor"], row["code"])
        if key + ("nominal",) not in conversions:
            continue
        row["settle_us"] = conversions[key + ("nominal",)]["settle_us"]
        row["settle_plus_us"] = conversions[key + ("plus",)]["settle_us"]
        row["settle_minus_us"] = conversions[key + ("minus",)]["settle_us"]
        row["step_v"] = conversions[key + ("nominal",)]["step_v"]
        row["sensitivity"] = sensitivity(row["settle_us"], row["settle_plus_us"],
                                         row["settle_minus_us"])

    # Choose each sensor's code
    picked = {}
    for sensor in SENSORS:
        try:
            best = choose_code([row for row in table if row["sensor"] == sensor])
        except TrimError as error:
            print(f"{sensor}: {error}", flush=True)
            continue
        best["chosen"] = True
        picked[sensor] = best
    return table, picked


def write_table(path, table):
    fields = ["sensor", "code", "cc_pf", "pm_deg", "ugf_mhz", "q", "settle_us",
              "settle_plus_us", "settle_minus_us", "sensitivity_pct", "step_v", "chosen"]

    def number(value, digits):
        return "" if value is None else f"{value:.{digits}f}"

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in table:
            sensitivity_pct = None if row["sensitivity"] is None else 100 * row["sensitivity"]
            writer.writerow([row["sensor"], row["code"], number(row["cc_pf"], 4),
                             number(row["pm_deg"], 2), number(row["ugf_mhz"], 3),
                             number(row["q"], 4), number(row["settle_us"], 4),
                             number(row["settle_plus_us"], 4), number(row["settle_minus_us"], 4),
                             number(sensitivity_pct, 2), number(row["step_v"], 5),
                             int(row["chosen"])])


def print_summary(table):
    print("sensor code  Cc/pF  PM/deg     Q  settle/us  move/%", flush=True)
    for row in table:
        q = "  none" if row["q"] is None else f"{row['q']:6.3f}"
        settle = "         -" if row["settle_us"] is None else f"{row['settle_us']:10.4f}"
        move = "      -" if row["sensitivity"] is None else f"{100 * row['sensitivity']:7.2f}"
        mark = " <" if row["chosen"] else ""
        print(f"{row['sensor']:>6} {row['code']:4d} {row['cc_pf']:6.3f} {row['pm_deg']:7.2f}"
              f" {q} {settle} {move}{mark}", flush=True)


def write_codes(path, command, picked, lp=0):
    """Code file of the picks; with lp high its parameters are the low-power table's."""
    prefix = "code_lp_" if lp else "code_"
    lines = [f"* written by {command}"]
    for sensor, row in picked.items():
        settling = "not run" if row["settle_us"] is None else f"{row['settle_us']:.3f} us"
        rule = ", window rule" if row.get("rule") == "window" else ""
        lines.append(f"* {sensor}: Q {row['q']:.3f}, PM {row['pm_deg']:.1f} deg, "
                     f"settling {settling} at tt{' with lp high' if lp else ''}{rule}")
    for sensor, row in picked.items():
        lines.append(f".param {prefix}{sensor}={row['code']}")
    Path(path).write_text("\n".join(lines) + "\n")


def with_window_codes(table, picked):
    """The trim's picks, and for a sensor that no code qualifies for, the code of the window rule."""
    chosen = dict(picked)
    for sensor in SENSORS:
        if sensor in picked:
            continue
        try:
            row = window_code([row for row in table if row["sensor"] == sensor])
        except TrimError as error:
            print(f"{sensor}: {error}", flush=True)
            continue
        chosen[sensor] = dict(row, rule="window")
        print(f"{sensor}: window rule, code {row['code']} with Q {row['q']:.3f}", flush=True)
    return {sensor: chosen[sensor] for sensor in SENSORS if sensor in chosen}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.trim", description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                        help="ngspice runs at a time")
    parser.add_argument("--codes", default="benches/codes.inc", help="committed code file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = Path.cwd()
    try:
        header, netlist, work = signoff_paths(
            TrimError, "the trim through signoff (make codes, or signoff sim signoff/tusqo.toml trim --corner tt)")
        lp = lp_from_environment()
        committed = read_codes(root / args.codes)
        table, picked = search(root, args.jobs, header, netlist, work, lp)
    except TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Report the picks against the committed codes
    write_table(work / "table.csv", table)
    print_summary(table)
    chosen = with_window_codes(table, picked)
    if len(chosen) == len(SENSORS):
        write_codes(work / "codes.inc", "make codes-lp" if lp else "make codes", chosen, lp)
        print(f"wrote {work / 'codes.inc'}", flush=True)
    for sensor in SENSORS:
        pick = picked[sensor]["code"] if sensor in picked else "none"
        print(f"{sensor}: picked code {pick}, committed code {committed[sensor]}", flush=True)
    print(f"codes_changed = {codes_changed({s: r['code'] for s, r in picked.items()}, committed)}",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
