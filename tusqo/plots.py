"""Datasheet conversion and loop-gain curves over the corners."""

import argparse
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from tusqo.trim import SUBCKT_CORE, includes

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SENSORS = ("1p", "4p", "8p")
BENCHES = {"conversion": ["v(out)", "v(clk)"], "loopgain": ["loop_mag", "loop_phase"]}
SOURCE = "signoff sim signoff/plots/plots.toml plots"

BLOCKS = ("bias", "clkgen", "core", "scnet", "th")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic\s*$", re.MULTILINE)

# Read the settled value where the conversion bench reads it
FINAL_TIME = 14.98e-6
WINDOW_NS = (-50, 1000)


class PlotError(RuntimeError):
    pass


def plot_deck(bench_text, root, head_lines, csens, saves):
    """Bench text with the run's header and cells, one sensor and a wrdata of the saved vectors."""
    lines = bench_text.splitlines()
    out = [lines[0]] + head_lines
    for line in lines[1:]:
        if line.strip() == ".include $ROOT/spice/core.spice":
            continue
        if re.match(r"^\.param csens=", line.strip()):
            line = f".param csens={csens}"
        if line.strip().lower() == ".endc":
            out.append(f"wrdata plot.dat {' '.join(saves)}")
        out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def view_name(netlist_text):
    """Name of the view that a sign-off netlist holds: which blocks are extracted."""
    extracted = sorted(set(EXTRACTED.findall(netlist_text)) & set(BLOCKS))
    if len(extracted) == len(BLOCKS):
        return "every block extracted"
    if extracted:
        return "extracted " + ", ".join(extracted)
    return "schematic"


def run(deck, folder, saves):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "plot.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(Path.cwd()))
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    (folder / "plot.log").write_text(result.stdout + result.stderr)
    data = folder / "plot.dat"
    if result.returncode != 0 or not data.exists():
        raise PlotError(f"ngspice failed in {folder}, see plot.log")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * len(saves):
        raise PlotError(f"unexpected columns in {data}")
    return table


def simulate(data_root):
    """Run both benches for every sensor at the signoff run's corner and store the waveforms."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise PlotError(f"{name} is not set; run the plots through signoff (make plots)")

    # Take the corner's models and the cells from the signoff run
    root = Path.cwd()
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = netlist.read_text()
    has_core = bool(SUBCKT_CORE.search(netlist_text))
    head = includes(os.environ["SIGNOFF_HEADER"], netlist, has_core, root)
    label = {"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
             "view": view_name(netlist_text)}

    # Clear the corner's data, so a failed run leaves none
    folder = Path(data_root) / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Run each bench for each sensor
    written = 0
    for bench, saves in BENCHES.items():
        text = (root / "benches" / f"{bench}.sp").read_text()
        for csens in SENSORS:
            print(f"{bench} at {corner}, {csens} sensor", flush=True)
            table = run(plot_deck(text, root, head, csens, saves), work / f"{bench}_{csens}", saves)
            if bench == "conversion":
                columns = {"time": table[:, 0], "out": table[:, 1], "clk": table[:, 3]}
            else:
                columns = {"frequency": table[:, 0], "magnitude": table[:, 1], "phase": table[:, 3]}
            path = folder / f"{bench}_{csens}.npz"
            np.savez(path, **columns, **label)
            print(f"wrote {path}", flush=True)
            written += 1
    print(f"plots_written = {written}")


def load(data_root):
    """Every corner's waveforms by bench, sensor and corner; a missing file is an error."""
    paths = {(bench, csens, corner): Path(data_root) / corner / f"{bench}_{csens}.npz"
             for bench in BENCHES for csens in SENSORS for corner in CORNERS}
    missing = [f"corner {corner} ({Path(data_root) / corner})" for corner in CORNERS
               if not (Path(data_root) / corner).is_dir()]
    missing += [str(path) for path in paths.values() if path.parent.is_dir() and not path.is_file()]
    if missing:
        raise PlotError("missing waveform data (run make plots): " + ", ".join(missing))
    data = {}
    for key, path in paths.items():
        with np.load(path) as stored:
            data[key] = {name: stored[name] for name in stored.files}
        if str(data[key]["corner"]) != key[2]:
            raise PlotError(f"{path} holds corner {data[key]['corner']}, not {key[2]}")
    views = {str(entry["view"]) for entry in data.values()}
    if len(views) != 1:
        raise PlotError(f"the corners were run on different views: {', '.join(sorted(views))}")
    return data, views.pop()


def corner_label(entry):
    return f"{entry['corner']}, {float(entry['vdd']):.1f} V, {float(entry['temp']):.0f} C"


def third_fall(entry):
    """Time of the clock's third falling crossing of half the supply, as the conversion bench measures it."""
    half = float(entry["vdd"]) / 2
    clk, time = entry["clk"], entry["time"]
    falls = np.nonzero((clk[:-1] >= half) & (clk[1:] < half))[0]
    if len(falls) < 3:
        raise PlotError(f"fewer than three falling clocks at {entry['corner']}")
    index = falls[2]
    return time[index] + (half - clk[index]) * (time[index + 1] - time[index]) / (clk[index + 1] - clk[index])


def save(figure, path):
    """Write the figure as a palette PNG, which keeps line plots small."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def draw_conversion(plt, data, view, path):
    figure, axes = plt.subplots(2, 2, figsize=(8.4, 6.4))
    whole, panels = axes[0, 0], [axes[0, 1], axes[1, 0], axes[1, 1]]

    # Draw the whole waveform at tt
    for csens in SENSORS:
        entry = data[("conversion", csens, "tt")]
        whole.plot(entry["time"] * 1e6, entry["out"], label=f"{csens}F sensor")
    whole.set_title(f"whole run at {corner_label(data[('conversion', '1p', 'tt')])}", fontsize=10)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("out (V)")
    whole.legend(fontsize=8)

    # Draw the third conversion's error per sensor, one line per corner
    for axis, csens in zip(panels, SENSORS):
        for corner in CORNERS:
            entry = data[("conversion", csens, corner)]
            time, out = entry["time"], entry["out"]
            after_ns = (time - third_fall(entry)) * 1e9
            window = (after_ns > WINDOW_NS[0]) & (after_ns < WINDOW_NS[1])
            error_mv = (out[window] - np.interp(FINAL_TIME, time, out)) * 1e3
            axis.plot(after_ns[window], error_mv, label=corner_label(entry))
        axis.axhspan(-1, 1, color="grey", alpha=0.2)
        axis.set_ylim(-10, 10)
        axis.set_title(f"{csens}F sensor, third conversion", fontsize=10)
        axis.set_xlabel("time after the falling clock (ns)")
        axis.set_ylabel("out error (mV)")
    panels[0].legend(fontsize=7)

    # Label the figure with the run
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Conversion over the corners {', '.join(CORNERS)} ({view})", fontsize=11)
    figure.text(0.5, 0.01, f"{SOURCE}; error against out at {FINAL_TIME * 1e6:g} us, grey band ±1 mV",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    plt.close(figure)


def draw_loopgain(plt, data, view, path):
    figure, axes = plt.subplots(2, len(SENSORS), figsize=(9.6, 5.6), sharex=True, sharey="row")

    # Draw magnitude and phase per sensor, one line per corner
    for column, csens in enumerate(SENSORS):
        magnitude, phase = axes[0, column], axes[1, column]
        for corner in CORNERS:
            entry = data[("loopgain", csens, corner)]
            magnitude.semilogx(entry["frequency"], 20 * np.log10(entry["magnitude"]), label=corner_label(entry))
            phase.semilogx(entry["frequency"], entry["phase"])
        magnitude.set_title(f"{csens}F sensor", fontsize=10)
        phase.set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 0].legend(fontsize=7)

    # Label the figure with the run
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Amplify-phase loop gain over the corners {', '.join(CORNERS)} ({view})", fontsize=11)
    figure.text(0.5, 0.01, SOURCE, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    plt.close(figure)


def merge(data_root, out):
    """Draw both figures from every corner's stored waveforms."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"reading {len(CORNERS)} corners from {data_root}", flush=True)
    data, view = load(data_root)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("conversion_corners.png", draw_conversion), ("loopgain_corners.png", draw_loopgain)):
        draw(plt, data, view, out / name)
        print(f"wrote {out / name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--data", help="folder for the waveforms, one subfolder per corner (run by signoff)")
    mode.add_argument("--merge", help="folder of every corner's waveforms to draw")
    parser.add_argument("--out", default="doc/plots", help="folder for the figures (with --merge)")
    args = parser.parse_args(argv)

    try:
        if args.data:
            simulate(args.data)
        else:
            merge(args.merge, args.out)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
