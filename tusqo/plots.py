"""Datasheet plots from the project benches at the typical corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tusqo.trim import SUBCKT_CORE, TrimError, includes

SENSORS = ("1p", "4p", "8p")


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
        raise TrimError(f"ngspice failed in {folder}, see plot.log")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * len(saves):
        raise TrimError(f"unexpected columns in {data}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Take the corner's models and the cells from the signoff run
    root = Path.cwd()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"{name} is not set; run the plots through signoff (make plots)", file=sys.stderr)
            return 1
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ["SIGNOFF_DIR"])
    head = includes(os.environ["SIGNOFF_HEADER"], netlist, bool(SUBCKT_CORE.search(netlist.read_text())), root)
    view = "extracted core" if SUBCKT_CORE.search(netlist.read_text()) else "schematic"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Run the conversion for each sensor
    conversion = (root / "benches" / "conversion.sp").read_text()
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    for csens in SENSORS:
        print(f"conversion at tt, {csens} sensor", flush=True)
        table = run(plot_deck(conversion, root, head, csens, ["v(out)"]),
                    work / f"conversion_{csens}", ["v(out)"])
        time_us, out_v = table[:, 0] * 1e6, table[:, 1]
        whole.plot(time_us, out_v, label=f"{csens}F sensor")
        final = np.interp(14.98, time_us, out_v)
        window = (time_us > 12.45) & (time_us < 13.5)
        zoom.plot((time_us[window] - 12.5) * 1e3, (out_v[window] - final) * 1e3, label=f"{csens}F sensor")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("out (V)")
    whole.set_title(f"Conversions at tt, 3.3 V, 27 C ({view})")
    whole.legend()
    zoom.axhspan(-1, 1, color="grey", alpha=0.2)
    zoom.set_ylim(-10, 10)
    zoom.set_xlabel("time after the falling clock of the third conversion (ns)")
    zoom.set_ylabel("out error (mV)")
    for axis in (whole, zoom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "conversion_tt.png", dpi=90)

    # Run the amplify-phase loop gain for each sensor
    loopgain = (root / "benches" / "loopgain.sp").read_text()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for csens in SENSORS:
        print(f"loop gain at tt, {csens} sensor", flush=True)
        table = run(plot_deck(loopgain, root, head, csens, ["loop_mag", "loop_phase"]),
                    work / f"loopgain_{csens}", ["loop_mag", "loop_phase"])
        magnitude.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), label=f"{csens}F sensor")
        phase.semilogx(table[:, 0], table[:, 3])
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"Amplify-phase loop gain at tt ({view})")
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loopgain_tt.png", dpi=90)
    print(f"wrote {out / 'conversion_tt.png'} and {out / 'loopgain_tt.png'}")
    print("plots_written = 2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
