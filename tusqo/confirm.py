"""Sensors between the table values on their model codes, on transistors."""

import argparse
import csv
import multiprocessing
import os
import re
import sys
from pathlib import Path

from tusqo import agreement, curves, model, ports, trim

BETWEEN_PF = (1.6, 2.6, 3.3, 5.0, 6.5)
Q_MIN = 0.5
Q_MAX = 0.707
SETTLE_MAX_US = 1.5
FIELDS = ["cx_pf", "pad_pf", "code", "pm_deg", "q", "settle_us", "step_v"]
PAD_PF = round(model.CPAD * 1e12, 3)

# Runs that write a record: title, make target, configuration, what was extracted and a note
RUNS = {
    "confirm": ("Sensors between the table values", "make confirm", "signoff/confirm/confirm.toml",
                "every block extracted", ""),
    "confirm-macro": ("Sensors between the table values on the macro", "make confirm-macro",
                      "signoff/confirm/confirm_macro.toml",
                      "the readout extracted flat as one macro (every block and the top wiring)",
                      "Every run's log shows that ngspice simulated the extracted readout and ignored the "
                      "readout of `spice/tusqo.spice`, which the benches include after it."),
}


def sensors_to_run(ranges, ranges_no_pad=None):
    """Sensors and pads with their codes, keyed by (Cx in pF, pad in pF).

    The sensors between the table values and both edges of every code range take the bench's
    0.5 pF pads. Where the code ranges for no pad are given, both edges of each of those ranges
    run with no pad as well.
    """
    chosen = {}
    for value in BETWEEN_PF:
        farads = value * 1e-12
        codes = [code for code, low, high in ranges if low - 1e-15 <= farads <= high + 1e-15]
        if not codes:
            raise ports.PortError(f"{value} pF lies in no code range")
        chosen[(round(value, 2), PAD_PF)] = codes[0]
    for code, low, high in ranges:
        for edge in (low, high):
            chosen.setdefault((round(edge * 1e12, 3), PAD_PF), code)
    for code, low, high in ranges_no_pad or []:
        for edge in (low, high):
            chosen.setdefault((round(edge * 1e12, 3), 0.0), code)
    return dict(sorted(chosen.items()))


def misses(rows):
    """Rows whose Q leaves 0.5 to 0.707 or whose settling passes 1.5 us."""
    return [row for row in rows
            if not Q_MIN <= row["q"] <= Q_MAX or row["settle_us"] > SETTLE_MAX_US]


def parse_corners(text):
    """Corner names from a comma list, each a known corner and none twice."""
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or not all(names):
        raise ports.PortError(f"corner list {text!r} has an empty name")
    unknown = [name for name in names if name not in curves.CORNERS]
    if unknown:
        raise ports.PortError(f"unknown corners {', '.join(unknown)}; known: {', '.join(curves.CORNERS)}")
    if len(set(names)) != len(names):
        raise ports.PortError(f"corner list {text!r} names a corner twice")
    return tuple(names)


def corner_phrase(corners):
    if tuple(corners) == curves.CORNERS:
        return "the five corners"
    if len(corners) == 1:
        return f"{corners[0]} alone"
    return ", ".join(corners[:-1]) + f" and {corners[-1]}"


def check_extracted(cell, netlist, decks, logs):
    """Stop unless every run simulated the cell of the sign-off netlist and ignored each later copy.

    decks and logs map a run's name to its deck and to its ngspice log.
    """
    definition = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    ignored = re.compile(rf"redefinition of \.subckt {re.escape(cell)}, ignored", re.IGNORECASE)
    if not definition.search(Path(netlist).read_text()):
        raise ports.PortError(f"the sign-off netlist {netlist} does not define {cell}")
    for name, deck in decks.items():
        # Find every included file that defines the cell, in deck order
        defining = []
        for line in deck.splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                path = Path(words[1])
                if not path.is_file():
                    raise ports.PortError(f"{name}: included file {path} is missing")
                if definition.search(path.read_text()):
                    defining.append(path)
        if not defining or defining[0] != Path(netlist):
            raise ports.PortError(f"{name}: the deck defines {cell} first from "
                                  f"{defining[0] if defining else 'no file'}, not from {netlist}")

        # Check that ngspice ignored each later definition
        if name not in logs:
            raise ports.PortError(f"{name}: no ngspice log to check")
        found = len(ignored.findall(logs[name]))
        if found != len(defining) - 1:
            raise ports.PortError(f"{name}: ngspice ignored {found} later definitions of {cell}, not "
                                  f"{len(defining) - 1}, so the extracted {cell} may not be the one simulated")
        print(f"{name}: {cell} from {netlist}, {found} later definition ignored", flush=True)


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def model_settling(task):
    """The model's settling of one confirmed sensor on its code."""
    params, cx, code, pad = task
    return max(model.hold_start_settling(params, code, cx, pad))


def record(runs, out, model_runs=None, jobs=8, corners=curves.CORNERS, run="confirm"):
    """Write the confirmation of the corners that ran as one document, with the model beside it where given."""
    if run not in RUNS:
        raise ports.PortError(f"unknown run {run!r}; known: {', '.join(RUNS)}")
    if not corners:
        raise ports.PortError("no corners to record")
    title, target, config, extraction, note = RUNS[run]
    lines = [f"# {title}",
             "",
             f"Written by `{target}` from the run folders of `signoff sim {config} "
             f"confirm` at {corner_phrase(corners)}. Each sensor runs on the code of its range (chosen by the "
             "model at tt) in `benches/code_ranges.csv` with 0.5 pF from each plate to ground, or in "
             f"`benches/code_ranges_no_pad.csv` with no pad, on transistors with {extraction}: "
             "the loop-gain bench for the phase margin and the pole Q, and the conversion bench for the "
             f"settling. A miss is a Q outside {Q_MIN} to {Q_MAX} or a settling above {SETTLE_MAX_US} us.",
             ""]
    if note:
        lines += [note, ""]
    if model_runs:
        lines += ["The model's settling of each sensor on the same code comes from the parameters of the "
                  f"model bench's runs in `{model_runs}`, with its error against the transistors.", ""]
    for corner in corners:
        path = Path(runs) / corner / "confirm.csv"
        if not path.is_file():
            raise ports.PortError(f"no confirmation at {path}: the run at {corner} failed or is missing")
        with open(path) as handle:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
        if not rows or set(rows[0]) != set(FIELDS):
            raise ports.PortError(f"{path} does not hold the confirmation's columns")

        # Predict the same sensors with the corner's parameters
        predicted = [None] * len(rows)
        if model_runs:
            params = curves.load_corner(model_runs, corner)
            with multiprocessing.get_context("fork").Pool(jobs) as pool:
                predicted = pool.map(model_settling, [(params, row["cx_pf"] * 1e-12, int(row["code"]),
                                                       row["pad_pf"] * 1e-12) for row in rows])

        header = "| Cx (pF) | pad (pF) | code | phase margin (°) | Q | settling (us) | held step (V) |"
        rule = "|---|---|---|---|---|---|---|"
        if model_runs:
            header += " model settling (us) | model error |"
            rule += "---|---|"
        lines += [f"## {corner}", "", header, rule]
        for row, settle in zip(rows, predicted):
            line = (f"| {row['cx_pf']:.3f} | {row['pad_pf']:.1f} | {int(row['code'])} | {row['pm_deg']:.2f} "
                    f"| {row['q']:.3f} "
                    f"| {row['settle_us']:.4f} | {row['step_v']:.4f} |")
            if settle is not None:
                error = 100 * (settle * 1e6 - row["settle_us"]) / row["settle_us"]
                line += f" {settle * 1e6:.4f} | {error:+.1f} % |"
            lines.append(line)
        missed = misses(rows)
        lines += ["", f"Misses: {len(missed)}." if missed else "Misses: none.", ""]
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.confirm", description=__doc__)
    parser.add_argument("--ranges", default="benches/code_ranges.csv")
    parser.add_argument("--ranges-no-pad", default="benches/code_ranges_no_pad.csv")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--record", nargs=2, metavar=("RUNS", "OUT"),
                        help="write the confirmation of the corners under RUNS to the document OUT")
    parser.add_argument("--model-runs", help="model bench folder with CORNER/params.json, for the record")
    parser.add_argument("--corners", default=",".join(curves.CORNERS),
                        help="corners that ran, with commas between them, for the record")
    parser.add_argument("--run", default="confirm", choices=sorted(RUNS),
                        help="the run that wrote the folders, which names the record's title and configuration")
    parser.add_argument("--extracted", metavar="CELL",
                        help="stop unless every run simulated CELL from the sign-off netlist")
    parser.add_argument("--model", action="store_true",
                        help="measure the model's parameters at the corner and hold its settling to the transistors")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = Path.cwd()
    if args.record:
        try:
            record(*args.record, model_runs=args.model_runs, jobs=args.jobs, corners=parse_corners(args.corners),
                   run=args.run)
        except (ports.PortError, ValueError, KeyError) as error:
            print(f"confirmation record failed: {error}", file=sys.stderr, flush=True)
            return 1
        return 0
    try:
        header, netlist, work = trim.signoff_paths(ports.PortError, "make confirm")
        sensors = sensors_to_run(curves.read_ranges(root / args.ranges),
                                 curves.read_ranges(root / args.ranges_no_pad))
        spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        has_core = bool(trim.SUBCKT_CORE.search(netlist.read_text()))
        head = trim.includes(header, netlist, has_core, root)

        # Run each sensor on its code
        tasks = []
        for (value, pad), code in sensors.items():
            tasks += agreement.sensor_tasks(root, head, (value, pad), f"{value:g}p_pad{pad:g}p",
                                            value * 1e-12, code, pad * 1e-12)
        runner = trim.Runner(root, work, args.jobs, spiceinit)
        results = runner.run_all(args.jobs, tasks)

        # Measure the model's parameters on the same netlist
        if args.model:
            params = ports.measure(root, args.jobs, header, netlist, work / "ports")
            params.save(work / "params.json")
            print(f"wrote {work / 'params.json'}", flush=True)

        # Check which readout the runs simulated
        if args.extracted:
            decks = {name: deck for _, name, deck, _ in tasks}
            logs = {}
            for name in decks:
                found = sorted(work.glob(f"worker*/{name}.log"))
                if len(found) == 1:
                    logs[name] = found[0].read_text()
            check_extracted(args.extracted, netlist, decks, logs)
    except (ports.PortError, trim.TrimError, ValueError) as error:
        print(f"confirmation failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Report every sensor and the misses
    rows = []
    print(" Cx/pF  pad/pF  code  PM/deg      Q  settle/us  step/V", flush=True)
    for (value, pad), code in sensors.items():
        loop, conversion = results[((value, pad), "loopgain")], results[((value, pad), "conversion")]
        rows.append({"cx_pf": value, "pad_pf": pad, "code": code, "pm_deg": loop["pm_deg"], "q": loop["q"],
                     "settle_us": conversion["settle_us"], "step_v": conversion["step_v"]})
        print(f"{value:6.3f}  {pad:6.1f}  {code:4d}  {loop['pm_deg']:6.2f}  {loop['q']:5.3f}"
              f"  {conversion['settle_us']:9.4f}  {conversion['step_v']:6.4f}", flush=True)
    write_rows(work / "confirm.csv", rows)

    # Set the model's settling beside the transistors'
    if args.model:
        with multiprocessing.get_context("fork").Pool(args.jobs) as pool:
            predicted = pool.map(model_settling, [(params, row["cx_pf"] * 1e-12, row["code"],
                                                   row["pad_pf"] * 1e-12) for row in rows])
        errors = {}
        print(" Cx/pF  pad/pF  code  model/us  transistor/us  error/%", flush=True)
        for row, settle in zip(rows, predicted):
            key = f"{row['cx_pf']:g} pF with {row['pad_pf']:g} pF pads on code {row['code']}"
            errors[key] = agreement.relative_error(settle * 1e6, row["settle_us"])
            print(f"{row['cx_pf']:6.3f}  {row['pad_pf']:6.1f}  {row['code']:4d}  {settle * 1e6:8.4f}"
                  f"  {row['settle_us']:13.4f}  {100 * errors[key]:7.2f}", flush=True)
        worst, error = agreement.worst_error(errors)
        print(f"worst model settling error: {worst}", flush=True)
        print(f"model_error_pct = {100 * error:.3f}", flush=True)
    for row in misses(rows):
        print(f"miss: {row['cx_pf']} pF with {row['pad_pf']} pF pads on code {row['code']}: Q {row['q']:.3f}, "
              f"settling {row['settle_us']:.3f} us", flush=True)
    print(f"q_min = {min(row['q'] for row in rows):.4f}", flush=True)
    print(f"q_max = {max(row['q'] for row in rows):.4f}", flush=True)
    print(f"settle_max_us = {max(row['settle_us'] for row in rows):.4f}", flush=True)
    print(f"confirm_misses = {len(misses(rows))}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
