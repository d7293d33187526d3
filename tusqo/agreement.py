"""Settling model against the transistors at one corner."""

import argparse
import os
import sys
from pathlib import Path

from tusqo import model, ports, trim

CASES = (
    ("1p", 1e-12, "1p"),
    ("4p", 4e-12, "4p"),
    ("8p", 8e-12, "8p"),
    ("8p_on_1p_code", 8e-12, "1p"),
)

# Sensors at code-range edges of the confirmation, where a ring of the step lies near the
# edge of the band, each with 0.5 pF pads on the code it ran there
EDGES = (
    ("edge_2.113p_code3", 2.113e-12, 3),
    ("edge_3.219p_code2", 3.219e-12, 2),
    ("edge_3.3p_code2", 3.3e-12, 2),
)


class AgreementError(RuntimeError):
    pass


def relative_error(predicted, simulated):
    """Error of a prediction relative to the transistor figure."""
    if not simulated > 0.0:
        raise AgreementError(f"transistor settling {simulated} is not positive")
    return abs(predicted - simulated) / simulated


def worst_error(errors):
    """Largest relative error and the case that gives it."""
    if not errors:
        raise AgreementError("no case was compared")
    case = max(errors, key=lambda name: (errors[name], name))
    return case, errors[case]


def model_codes(params, committed):
    """The model's codes for the table sensors, and how many differ from the code table."""
    picks = {}
    for sensor, farads in trim.SENSORS.items():
        try:
            pick, _, rule = model.choose(params, farads)
        except trim.TrimError as error:
            print(f"model: {sensor}: {error}", flush=True)
            continue
        if rule != "trim":
            print(f"model: {sensor}: no code passes the trim's rule", flush=True)
            continue
        picks[sensor] = pick["code"]
    return picks, trim.codes_changed(picks, committed)


def sensor_tasks(root, head, key, label, farads, code, pad=model.CPAD, lp=0):
    """Conversion and loop-gain runs of one sensor and pad on one code, for trim.Runner."""
    sensor_line = [f".param csens={farads:g}", f".param pad={pad:g}", f".param lp={lp}"]
    conversion_text = (root / "benches" / "conversion.sp").read_text()
    loopgain_text = (root / "benches" / "loopgain.sp").read_text()
    return [((key, "conversion"), f"conversion_{label}",
             trim.bench_deck(conversion_text, root, head, code, sensor_line), ["settle_us", "step_v"]),
            ((key, "loopgain"), f"loopgain_{label}",
             trim.bench_deck(loopgain_text, root, head, code, sensor_line), ["pm_deg", "q"])]


def transistor_runs(root, runner, jobs, head, committed, lp=0):
    """Conversion and loop gain of every case, and the conversion of every edge, on the sign-off netlist."""
    tasks = []
    for name, farads, code_of in CASES:
        tasks += sensor_tasks(root, head, name, name, farads, committed[code_of], lp=lp)
    for name, farads, code in EDGES:
        tasks += sensor_tasks(root, head, name, name, farads, code, lp=lp)[:1]
    return runner.run_all(jobs, tasks)


def code_file(root, lp):
    """Code table of the mode: the low-power table where the trim with lp high wrote one."""
    low_power = root / "benches" / "codes_lp.inc"
    if lp and low_power.is_file():
        return low_power
    return root / "benches" / "codes.inc"


def compare(root, jobs, header_path, netlist_path, work, lp=0):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AgreementError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    codes = code_file(root, lp)
    committed = trim.read_codes(codes)
    print(f"== code table {codes.relative_to(root)}{', lp high' if lp else ''}", flush=True)

    # Measure the parameters at the core's ports and on the readout
    print("== model parameters from the port runs", flush=True)
    params = ports.measure(root, jobs, header_path, netlist_path, work / "ports", lp)
    params.save(work / "params.json")
    print(f"wrote {work / 'params.json'}", flush=True)

    # Predict every case
    print("== model predictions", flush=True)
    predictions = {}
    for name, farads, code_of in CASES:
        predictions[name] = model.predict(params, committed[code_of], farads)

    # Simulate the same cases on transistors
    print("== transistor conversions and loop gains", flush=True)
    has_core = bool(trim.SUBCKT_CORE.search(Path(netlist_path).read_text()))
    head = trim.includes(header_path, netlist_path, has_core, root)
    runner = trim.Runner(root, work / "runs", jobs, spiceinit)
    simulated = transistor_runs(root, runner, jobs, head, committed, lp)

    # Compare settling and phase margin
    print("case            code  settle model/us  transistor/us  error/%  "
          "PM model/deg  loop-gain/deg  Q_pm  Q_pair", flush=True)
    errors = {}
    for name, farads, code_of in CASES:
        prediction = predictions[name]
        conversion = simulated[(name, "conversion")]
        loop = simulated[(name, "loopgain")]
        errors[name] = relative_error(prediction.settle_s * 1e6, conversion["settle_us"])
        print(f"{name:15s} {committed[code_of]:4d}  {prediction.settle_s * 1e6:15.4f}"
              f"  {conversion['settle_us']:13.4f}  {100 * errors[name]:7.2f}"
              f"  {prediction.pm_deg:12.2f}  {loop['pm_deg']:13.2f}"
              f"  {prediction.q_pm:.3f}  {prediction.q_pair:.3f}", flush=True)
    for name, _, _ in CASES:
        print(f"pm_model_{name}_deg = {predictions[name].pm_deg:.3f}", flush=True)
        print(f"pm_loopgain_{name}_deg = {simulated[(name, 'loopgain')]['pm_deg']:.3f}", flush=True)

    # Compare settling at the range edges
    print("edge                code  settle model/us  transistor/us  error/%", flush=True)
    edge_errors = {}
    for name, farads, code in EDGES:
        predicted = max(model.hold_start_settling(params, code, farads))
        transistor = simulated[(name, "conversion")]["settle_us"]
        edge_errors[name] = relative_error(predicted * 1e6, transistor)
        print(f"{name:19s} {code:4d}  {predicted * 1e6:15.4f}  {transistor:13.4f}  {100 * edge_errors[name]:7.2f}",
              flush=True)

    # Choose the table sensors' codes with the model
    print("== model code choice for the table sensors", flush=True)
    picks, changed = model_codes(params, committed)
    for sensor in trim.SENSORS:
        print(f"{sensor}: model code {picks.get(sensor, 'none')}, code table {committed[sensor]}",
              flush=True)

    case, error = worst_error(errors)
    print(f"worst settling error: {case}", flush=True)
    print(f"settle_error_pct = {100 * error:.3f}", flush=True)
    edge, edge_error = worst_error(edge_errors)
    print(f"worst settling error at the range edges: {edge}", flush=True)
    print(f"edge_error_pct = {100 * edge_error:.3f}", flush=True)
    print(f"model_codes_changed = {changed}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tusqo.agreement", description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        header, netlist, work = trim.signoff_paths(
            AgreementError, "the model bench through signoff (make model, or signoff sim "
                            "signoff/tusqo.toml model --corner tt)")
        compare(Path.cwd(), args.jobs, header, netlist, work, trim.lp_from_environment())
    except (AgreementError, trim.TrimError, ports.PortError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
