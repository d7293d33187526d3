"""Model settling against the sensor, and the code ranges."""

import argparse
import csv
import multiprocessing
import sys
from pathlib import Path

import numpy as np

from tusqo import model, ports, trim

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CURVE_STEP_PF = 0.25
RANGE_STEP_PF = 0.1
EDGE_TOLERANCE_PF = 0.01


def load_corner(runs, corner):
    path = Path(runs) / corner / "params.json"
    if not path.is_file():
        raise ports.PortError(f"no parameters at {path}: run make model first")
    return ports.Params.load(path)


def settling_row(task):
    """Worse-start settling of every code for one sensor at one corner."""
    params, cx = task
    cases = [(code, start, 1.0) for code in trim.CODES for start in (0.0, model.VSTEP)]
    times = model.settling_times(params, cx, cases)
    return [max(times[2 * code], times[2 * code + 1]) for code in trim.CODES]


def pick(task):
    """The model's code and rule for one sensor and pad, or None where no code has Q in the window."""
    params, cx, pad = task
    try:
        choice, _, rule = model.choose(params, cx, pad)
    except trim.TrimError:
        return None
    return choice["code"], rule


def grid(step_pf):
    count = int(round((model.CX_MAX - model.CX_MIN) * 1e12 / step_pf)) + 1
    return np.linspace(model.CX_MIN, model.CX_MAX, count)


def code_ranges(pool, params, step_pf, pad=model.CPAD):
    """Runs of sensors that take the same code, with each edge found to EDGE_TOLERANCE_PF."""
    sensors = list(grid(step_pf))
    picks = pool.map(pick, [(params, cx, pad) for cx in sensors])
    print("picks on the grid: " + ", ".join(f"{cx * 1e12:.1f}p {choice}" for cx, choice in zip(sensors, picks)),
          flush=True)

    # Bisect each change of code between grid points
    edges = []
    for index in range(len(sensors) - 1):
        if picks[index] == picks[index + 1]:
            continue
        low, high = sensors[index], sensors[index + 1]
        while (high - low) * 1e12 > EDGE_TOLERANCE_PF:
            middle = (low + high) / 2
            if pick((params, middle, pad)) == picks[index]:
                low = middle
            else:
                high = middle
        edges.append((index, low, high))

    # Collect the runs between edges
    ranges, start, choice = [], sensors[0], picks[0]
    for index, low, high in edges:
        ranges.append((choice, start, low))
        start, choice = high, picks[index + 1]
    ranges.append((choice, start, sensors[-1]))
    return [(None, None, low, high) if choice is None else (choice[0], choice[1], low, high)
            for choice, low, high in ranges]


def write_ranges(path, ranges, source, pad=model.CPAD):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by make curves from {source}, {pad * 1e12:g} pF from each plate to ground\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "rule", "cx_low_pf", "cx_high_pf"])
        for code, rule, low, high in ranges:
            writer.writerow(["none" if code is None else code, rule or "none",
                             f"{low * 1e12:.3f}", f"{high * 1e12:.3f}"])


def read_ranges(path):
    """Code ranges as (code, low, high) in farads; a sensor range without a code is refused."""
    path = Path(path)
    if not path.is_file():
        raise ports.PortError(f"code range file {path} is missing: run make curves")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    ranges = []
    for record in csv.DictReader(lines):
        try:
            code = int(record["code"])
            low, high = float(record["cx_low_pf"]) * 1e-12, float(record["cx_high_pf"]) * 1e-12
            rule = record["rule"]
        except (KeyError, TypeError, ValueError):
            raise ports.PortError(f"code range file {path}: unreadable row {record}")
        if code not in trim.CODES or rule not in ("trim", "window") or not model.CX_MIN <= low <= high <= model.CX_MAX:
            raise ports.PortError(f"code range file {path}: row {record} is out of range")
        ranges.append((code, low, high))
    if not ranges:
        raise ports.PortError(f"code range file {path} holds no range")
    return ranges


def range_code(ranges, cx):
    """Code of the range that holds a sensor, or of the nearest range across a gap of the bisection."""
    return min(ranges, key=lambda entry: max(entry[1] - cx, cx - entry[2], 0.0))[0]


def plot(path, curves, ranges):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(3.0 * len(curves), 3.2), sharey=True, dpi=90)
    for axis, (corner, (sensors, table)) in zip(np.atleast_1d(axes), curves.items()):
        for code in trim.CODES:
            axis.plot(sensors * 1e12, table[:, code] * 1e6, linewidth=0.8, label=f"code {code}")

        # Mark the code each sensor takes
        taken = [table[index, range_code(ranges, cx)] for index, cx in enumerate(sensors)]
        axis.plot(sensors * 1e12, np.array(taken) * 1e6, color="black", linewidth=2.0)
        axis.set_title(corner)
        axis.set_xlabel("Cx / pF")
        axis.set_ylim(0.0, 1.6)
        axis.axhline(1.5, color="red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    np.atleast_1d(axes)[0].set_ylabel("0.1 % settling / us (model)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.canvas.draw()

    # Store with a small palette to keep the file small
    from PIL import Image
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.curves", description=__doc__)
    parser.add_argument("--runs", required=True, help="model bench folder with CORNER/params.json")
    parser.add_argument("--ranges", required=True, help="code range file to write, from tt")
    parser.add_argument("--ranges-no-pad", required=True, help="code range file for no pad to write, from tt")
    parser.add_argument("--out", required=True, help="plot folder")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        params = {corner: load_corner(args.runs, corner) for corner in CORNERS}
        with multiprocessing.get_context("fork").Pool(args.jobs) as pool:
            # Find the code ranges at tt
            print("== code ranges at tt", flush=True)
            ranges = code_ranges(pool, params["tt"], RANGE_STEP_PF)
            write_ranges(args.ranges, ranges, Path(args.runs) / "tt" / "params.json")
            for code, rule, low, high in ranges:
                print(f"code {code} ({rule} rule): {low * 1e12:.2f} to {high * 1e12:.2f} pF", flush=True)

            # Find the code ranges at tt for a sensor with no pad
            print("== code ranges at tt with no pad", flush=True)
            no_pad = code_ranges(pool, params["tt"], RANGE_STEP_PF, pad=0.0)
            write_ranges(args.ranges_no_pad, no_pad, Path(args.runs) / "tt" / "params.json", pad=0.0)
            for code, rule, low, high in no_pad:
                print(f"code {code} ({rule} rule): {low * 1e12:.2f} to {high * 1e12:.2f} pF", flush=True)

            # Take the settling of every code over the sensors at each corner
            curves = {}
            sensors = grid(CURVE_STEP_PF)
            for corner in CORNERS:
                print(f"== settling over Cx at {corner}", flush=True)
                table = np.array(pool.map(settling_row, [(params[corner], cx) for cx in sensors]))
                curves[corner] = (sensors, table)
                coded = [(code, low, high) for code, _, low, high in ranges if code is not None]
                on_code = [table[index, range_code(coded, cx)] for index, cx in enumerate(sensors)]
                print(f"{corner}: settling on the tt codes {min(on_code) * 1e6:.3f} to "
                      f"{max(on_code) * 1e6:.3f} us", flush=True)
    except (ports.PortError, ValueError) as error:
        print(f"curves failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Write the curves and their plot
    out = Path(args.out)
    with open(out / "settling_vs_cx.csv", "w", newline="") as handle:
        handle.write(f"# written by make curves from {args.runs}, model settling in us\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "cx_pf"] + [f"code{code}" for code in trim.CODES])
        for corner, (sensors, table) in curves.items():
            for cx, row in zip(sensors, table):
                writer.writerow([corner, f"{cx * 1e12:.2f}"] + [f"{value * 1e6:.4f}" for value in row])
    plot(out / "settling_vs_cx.png", curves, [(code, low, high) for code, _, low, high in ranges
                                              if code is not None])
    print(f"wrote {out / 'settling_vs_cx.png'} and {out / 'settling_vs_cx.csv'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
