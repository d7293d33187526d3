"""Trim code for a measured sensor."""

import argparse
import sys
from pathlib import Path

from tusqo import model, ports, trim

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUN_FOLDERS = ("build/signoff/tusqo.sim.model/spec/model/{corner}",
               "build/signoff/tusqo/spec/model/{corner}")
RUN_FOLDERS_LP = ("build/signoff/tusqo.sim.model_lp/spec/model/{corner}_lp_1.0",)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def parse_capacitance(text):
    """Farads from a number with an optional f, p or n suffix (2.6p, 2.6e-12)."""
    value = text.strip().lower()
    if value.endswith("pf") or value.endswith("ff") or value.endswith("nf"):
        value = value[:-1]
    scale = 1.0
    if value and value[-1] in SUFFIXES:
        scale = SUFFIXES[value[-1]]
        value = value[:-1]
    try:
        farads = float(value) * scale
    except ValueError:
        raise ValueError(f"capacitance {text!r} is not a number such as 2.6p")
    return farads


def find_params(root, corner, lp=False):
    """Newest parameter file of a model run at the corner, in the power mode asked for."""
    folders = RUN_FOLDERS_LP if lp else RUN_FOLDERS
    found = [root / pattern.format(corner=corner) / "params.json" for pattern in folders]
    found = [path for path in found if path.is_file()]
    if not found:
        target = "make model-lp" if lp else "make model"
        command = f"signoff sim signoff/tusqo.toml model --corner {corner}{' --at lp=1' if lp else ''}"
        raise ports.PortError(
            f"no model parameters{' with lp high' if lp else ''} for corner {corner}: "
            f"run the model bench there first ({target}, or {command})")
    return max(found, key=lambda path: path.stat().st_mtime)


def report(chooser, params, cx, sources, pad=model.CPAD, lp=False):
    """Print the code chosen at tt and the predictions at the corner of the parameters."""
    pick, rows, rule = model.choose(chooser, cx, pad)
    code = pick["code"]
    prediction = model.predict(params, code, cx, pad)
    mode = "lp high (tails and sinks at a third)" if lp else "lp low (full power)"
    print(f"sensor {cx * 1e12:.3f} pF, {mode}, code chosen at {chooser.corner} from {sources[0]}")
    print(f"pads assumed: {pad * 1e12:.3f} pF from sens to ground and {pad * 1e12:.3f} pF from exc to ground")
    print("code  Cc/pF  PM/deg  Q_pm  Q_pair  settle/us  move/%")
    for row in rows:
        q = "  none" if row["q"] is None else f"{row['q']:.3f}"
        mark = " <" if row["code"] == code else ""
        print(f"{row['code']:4d}  {chooser.cc_f[row['code']] * 1e12:5.3f}  {row['pm_deg']:6.2f}  {q}"
              f"  {row['q_pair']:6.3f}  {row['settle_us']:9.4f}  {100 * row['sensitivity']:6.2f}{mark}")
    print()
    if rule != "trim":
        print("No code passes the trim's rule (Q in 0.515 to 0.686, settling moving under 5 % for "
              "+-5 % of Cc) for this sensor. The code below has its Q nearest the middle of 0.5 to 0.707, "
              "and its settling can move by more than 5 % with Cc.")
    print(f"code = {code}  (t2 t1 t0 = {code >> 2 & 1} {code >> 1 & 1} {code & 1}), chosen by the {rule} rule")
    print(f"vexl = {model.vexl_for_step(cx, nul=False):.4f} V for a 1 V step with nul low and vexh 2.0 V")
    try:
        print(f"vexl_nul = {model.vexl_for_step(cx, nul=True):.4f} V for a 1 V step with nul high")
    except ValueError as error:
        print(f"nul high: {error}")
    print(f"predictions at {params.corner} ({params.vdd_v:g} V, {params.temp_c:g} C) from {sources[1]}:")
    print(f"settle_us = {prediction.settle_s * 1e6:.4f}")
    print(f"pm_deg = {prediction.pm_deg:.2f}")
    print(f"q_pm = {prediction.q_pm:.3f}")
    print(f"q_pair = {prediction.q_pair:.3f}")
    print(f"gain_error_pct = {100 * prediction.gain_error:.4f}")
    print(f"noise_mv = {prediction.noise_total_v * 1e3:.3f}  (estimate from the .noise-based model)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.code", description=__doc__)
    parser.add_argument("cx", help="measured sensor capacitance, 1p to 8p")
    parser.add_argument("--pad", default="0.5p",
                        help="measured capacitance of each sensor plate to ground, 0 to 0.5p (default 0.5p)")
    parser.add_argument("--corner", default="tt", choices=CORNERS,
                        help="corner of the predictions; the code is always chosen at tt")
    parser.add_argument("--params", help="tt parameter file of a model run, in place of the newest one")
    parser.add_argument("--corner-params", help="parameter file of the corner, in place of the newest one")
    parser.add_argument("--lp", action="store_true",
                        help="low-power mode: parameters measured with lp high (make model-lp)")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        cx = parse_capacitance(args.cx)
        if not model.CX_MIN <= cx <= model.CX_MAX:
            raise ValueError(f"Cx = {cx * 1e12:.3g} pF is outside the range of 1 to 8 pF "
                             "that the bank covers")
        pad = parse_capacitance(args.pad)
        model.check_pad(pad)
        chooser_path = Path(args.params) if args.params else find_params(root, "tt", args.lp)
        chooser = ports.Params.load(chooser_path)
        if args.corner_params:
            path = Path(args.corner_params)
        elif args.corner == "tt":
            path = chooser_path
        else:
            path = find_params(root, args.corner, args.lp)
        params = ports.Params.load(path)
        report(chooser, params, cx, (chooser_path, path), pad, args.lp)
    except (ValueError, ports.PortError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
