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
CELLS = ("ota", "ccbank", "bias", "scnet", "th", "clkgen")
Q_TARGET = 0.55
Q_LOW = 0.5
Q_HIGH = 0.707
SENSITIVITY_LIMIT = 0.05
CC_STEP = 0.05
TIMEOUT_S = 900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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
    """Largest relative move of the settling time over the Cc steps that were run."""
    if settle_nominal <= 0.0:
        raise ValueError(f"settling time {settle_nominal} is not positive")
    moves = [abs(value - settle_nominal) / settle_nominal
             for value in (settle_plus, settle_minus) if value is not None]
    if not moves:
        raise ValueError("no Cc step was run")
    return max(moves)


def choose_code(rows):
    """Pick the code with Q nearest the target inside the window, preferring stable settling.

    rows: dicts with code, q (None where no Q exists), settle_us and sensitivity.
    Returns (row, stable) or raises TrimError when no code has Q inside the window.
    """
    candidates = [row for row in rows
                  if row["q"] is not None and Q_LOW <= row["q"] <= Q_HIGH]
    if not candidates:
        raise TrimError("no code has its pole Q between %.3f and %.3f" % (Q_LOW, Q_HIGH))
    stable = [row for row in candidates if row["sensitivity"] < SENSITIVITY_LIMIT]
    pool = stable or candidates
    best = min(pool, key=lambda row: (abs(row["q"] - Q_TARGET), row["settle_us"], row["code"]))
    return best, bool(stable)


# Deck text

def cap_cmim_size(farads):
    """Side of a square cap_cmim (1.5 fF/um2 and 0.04 fF/um of edge) for a capacitance."""
    femto = farads * 1e15
    side_um = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * femto)) / (2 * 1.5)
    return side_um * 1e-6


def header(root, pdk_root, cells):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=3.3",
        ".option method=gear reltol=1e-4",
    ]
    lines += [f".include {root / 'build' / 'netlist' / (cell + '.spice')}" for cell in cells]
    return "\n".join(lines) + "\n"


def bench_deck(bench_text, root, head, code, extra_lines):
    """Turn a project bench into a trim deck with one code for every sensor."""
    lines = bench_text.splitlines()
    title, body = lines[0], lines[1:]
    out = [title, head.rstrip("\n")]
    replaced = False
    for line in body:
        if line.strip().lower() == ".end":
            continue
        if line.strip() == ".include $ROOT/benches/codes.inc":
            out.append(f".param code_1p={code} code_4p={code} code_8p={code}")
            replaced = True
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


def bank_deck(head, code):
    """Cc as the AC current into vo for a drive on c1, both held at mid-range DC levels."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return f"""Compensation bank capacitance
{head}
vsup vdd 0 {{vdd}}
vc1 c1 0 dc 2.3 ac 1
vvo vo 0 dc 1.9
vt0 t0 0 {{{bits[0]}*vdd}}
vt1 t1 0 {{{bits[1]}*vdd}}
vt2 t2 0 {{{bits[2]}*vdd}}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
xbank c1 vo t0 t1 t2 rst rstb vdd 0 ccbank
.control
set num_threads=1
ac lin 1 100k 100k
let cc_ff = abs(imag(i(vvo)))/(2*pi*100e3)*1e15
echo "cc_ff = $&cc_ff"
.endc
.end
"""


# Runs

class Runner:
    """Bounded pool of ngspice runs, one run folder per worker."""

    def __init__(self, root, jobs, spiceinit):
        self.folders = queue.Queue()
        for index in range(jobs):
            folder = root / "build" / "trim" / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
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


def search(root, jobs, out_path, command):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrimError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    needed = [root / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    needed += [root / "spice" / "core.spice", root / "spice" / "tusqo.spice", spiceinit]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise TrimError("missing inputs: " + ", ".join(absent))
    head = header(root, pdk_root, CELLS)
    loopgain_text = (root / "benches" / "loopgain.sp").read_text()
    conversion_text = (root / "benches" / "conversion.sp").read_text()
    runner = Runner(root, jobs, spiceinit)

    # Measure the bank capacitance of every code
    print("== bank capacitance of each code", flush=True)
    tasks = [(code, f"bank_code{code}", bank_deck(head, code), ["cc_ff"]) for code in CODES]
    bank = {code: figures["cc_ff"] * 1e-15 for code, figures in runner.run_all(jobs, tasks).items()}
    for code in CODES:
        if code and bank[code] <= bank[code - 1]:
            raise TrimError(f"bank capacitance does not rise from code {code - 1} to {code}")

    # Run loop gain and conversions with the nominal and stepped bank
    print("== loop gain and conversions", flush=True)
    tasks = []
    for sensor in SENSORS:
        sensor_line = f".param csens={sensor}"
        for code in CODES:
            tasks.append(((sensor, code, "loop"), f"loopgain_{sensor}_code{code}",
                          bench_deck(loopgain_text, root, head, code, [sensor_line]),
                          ["pm_deg", "ugf_mhz"]))
            tasks.append(((sensor, code, "nominal"), f"conversion_{sensor}_code{code}",
                          bench_deck(conversion_text, root, head, code, [sensor_line]),
                          ["settle_us", "step_v", "power_mw"]))

            # Add 5 percent of Cc across the core with a bench capacitor
            plus = CC_STEP * bank[code]
            side = cap_cmim_size(plus)
            plus_line = (f"xcc_step xdut.xreadout.c1 xdut.vo cap_cmim w={side:.4e} l={side:.4e} m=1")
            tasks.append(((sensor, code, "plus"), f"conversion_{sensor}_code{code}_plus",
                          bench_deck(conversion_text, root, head, code, [sensor_line, plus_line]),
                          ["settle_us"]))

            # Take 5 percent off as the next lower code plus a bench capacitor.
            # Code 0 has no lower code and a negative bench capacitor stalls the
            # transient, so code 0 is judged on the +5% step alone.
            if code:
                rest = (1 - CC_STEP) * bank[code] - bank[code - 1]
                if rest <= 0:
                    raise TrimError(f"unit capacitor of code {code} is below 5% of Cc")
                side = cap_cmim_size(rest)
                minus_line = (f"xcc_step xdut.xreadout.c1 xdut.vo cap_cmim w={side:.4e} l={side:.4e} m=1")
                tasks.append(((sensor, code, "minus"), f"conversion_{sensor}_code{code}_minus",
                              bench_deck(conversion_text, root, head, code - 1,
                                         [sensor_line, minus_line]),
                              ["settle_us"]))
    results = runner.run_all(jobs, tasks)

    # Tabulate every code
    table = []
    for sensor in SENSORS:
        for code in CODES:
            loop = results[(sensor, code, "loop")]
            nominal = results[(sensor, code, "nominal")]
            plus = results[(sensor, code, "plus")]["settle_us"]
            minus = results[(sensor, code, "minus")]["settle_us"] if code else None
            try:
                q = q_from_pm(loop["pm_deg"])
            except ValueError:
                q = None
            table.append({
                "sensor": sensor, "code": code, "cc_pf": bank[code] * 1e12,
                "pm_deg": loop["pm_deg"], "ugf_mhz": loop["ugf_mhz"], "q": q,
                "settle_us": nominal["settle_us"], "settle_plus_us": plus,
                "settle_minus_us": minus,
                "sensitivity": sensitivity(nominal["settle_us"], plus, minus),
                "step_v": nominal["step_v"], "power_mw": nominal["power_mw"],
                "chosen": False, "stable": False,
            })

    # Choose each sensor's code
    chosen, failures = {}, []
    for sensor in SENSORS:
        rows = [row for row in table if row["sensor"] == sensor]
        try:
            best, stable = choose_code(rows)
        except TrimError as error:
            failures.append(f"{sensor}: {error}")
            continue
        best["chosen"] = True
        best["stable"] = stable
        chosen[sensor] = best

    write_table(root / "build" / "trim" / "table.csv", table)
    print_summary(table, chosen)
    if failures:
        raise TrimError("; ".join(failures) + f"; {out_path} left as it was")
    write_codes(out_path, command, chosen)
    print(f"wrote {out_path} and {root / 'build' / 'trim' / 'table.csv'}", flush=True)


def write_table(path, table):
    fields = ["sensor", "code", "cc_pf", "pm_deg", "ugf_mhz", "q", "settle_us",
              "settle_plus_us", "settle_minus_us", "sensitivity_pct", "step_v",
              "power_mw", "chosen"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in table:
            writer.writerow([
                row["sensor"], row["code"], f"{row['cc_pf']:.4f}", f"{row['pm_deg']:.2f}",
                f"{row['ugf_mhz']:.3f}", "" if row["q"] is None else f"{row['q']:.4f}",
                f"{row['settle_us']:.4f}", f"{row['settle_plus_us']:.4f}",
                "" if row["settle_minus_us"] is None else f"{row['settle_minus_us']:.4f}",
                f"{100 * row['sensitivity']:.2f}", f"{row['step_v']:.5f}",
                f"{row['power_mw']:.4f}", int(row["chosen"]),
            ])


def print_summary(table, chosen):
    print("sensor code  Cc/pF  PM/deg     Q  settle/us  move/%", flush=True)
    for row in table:
        q = "  none" if row["q"] is None else f"{row['q']:6.3f}"
        mark = " <" if row["chosen"] else ""
        print(f"{row['sensor']:>6} {row['code']:4d} {row['cc_pf']:6.3f} {row['pm_deg']:7.2f}"
              f" {q} {row['settle_us']:10.4f} {100 * row['sensitivity']:7.2f}{mark}", flush=True)
    for sensor, row in chosen.items():
        note = "" if row["stable"] else ", no code in the Q window holds settling within 5%"
        print(f"{sensor}: code {row['code']}, Q {row['q']:.3f}, PM {row['pm_deg']:.1f} deg, "
              f"settling {row['settle_us']:.3f} us{note}", flush=True)


def write_codes(path, command, chosen):
    lines = [f"* written by {command}"]
    for sensor, row in chosen.items():
        lines.append(f"* {sensor}: Q {row['q']:.3f}, PM {row['pm_deg']:.1f} deg, "
                     f"settling {row['settle_us']:.3f} us at tt")
    for sensor, row in chosen.items():
        lines.append(f".param code_{sensor}={row['code']}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.trim", description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--out", default="benches/codes.inc", help="code file to write")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = Path.cwd()
    command = "python3 -m tusqo.trim --jobs %d --out %s" % (args.jobs, args.out)
    try:
        search(root, args.jobs, root / args.out, command)
    except TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
