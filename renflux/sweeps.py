"""Load and Ip sweeps of the loss model, checked at transistor points."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from renflux import rectifier
from renflux.cputime import TimeError, run_seconds
from renflux.model import Load, ModelError, Parameters, Source, net_current, solve
from renflux.waveform import MeasureError, cycle_bounds, mean, read_wrdata, whole_cycles

CORNERS = ("tt", "slow", "fast")
NOMINAL_IP = 300e-6
NOMINAL_RREC = 12e3
LOADS = (5e3, 7.5e3, 9e3, 12e3, 15e3, 20e3, 30e3, 40e3, 100e3, 1e6, 10e6)
CURRENTS = (100e-6, 150e-6, 200e-6, 300e-6, 450e-6, 600e-6, 800e-6, 1000e-6)

# Transistor points at the ends and the middle of each sweep. The open load,
# 1 mA and both middle points are clamped.
LOAD_POINTS = (5e3, 30e3, 10e6)
CURRENT_POINTS = (100e-6, 450e-6, 1000e-6)

# A transistor run starts Crec at the model's output, but at most at 1.55 V,
# below the clamp. A run started there charges Crec for as many cycles as the
# model takes to reach its output (1 mV short of it), plus two, and then
# measures three.
START_CAP_V = 1.55
SETTLE_CYCLES = 2
MEASURED_CYCLES = 3
MARGIN_CYCLES = 2
MAX_CYCLES = 40
APPROACH_STEPS = 24
APPROACH_SHORT_V = 1e-3

FIELDS = ("corner", "sweep", "rrec", "ip", "vrec_v", "pce_pct", "vce_pct", "active", "clamped", "vrec_top_v",
          "clamp_onset_v", "clamp_release_v", "start_v", "cycles", "settle", "model_ms", "failure")
LOSSES = ("switch", "pfet", "combiner", "wire", "diode", "turn_on", "gate_charge", "quiescent", "clamp")


def sweep_points():
    """(sweep, rrec, ip) of every model point: load at the nominal Ip, Ip at the nominal load."""
    return ([("load", rrec, NOMINAL_IP) for rrec in LOADS] +
            [("ip", NOMINAL_RREC, ip) for ip in CURRENTS])


def transistor_points():
    return ([("load", rrec, NOMINAL_IP) for rrec in LOAD_POINTS] +
            [("ip", NOMINAL_RREC, ip) for ip in CURRENT_POINTS])


def point_name(corner, sweep, rrec, ip):
    return f"{corner}_{sweep}_{rrec / 1e3:g}k_{ip * 1e6:g}u"


def approach_seconds(parameters, source, load, start_v, target_v):
    """Time that the model's mean net current takes to charge Crec from start_v to target_v.

    The steps close in on the target geometrically, because an unclamped
    output approaches its own level exponentially.
    """
    distances = np.geomspace(target_v - start_v, APPROACH_SHORT_V, APPROACH_STEPS + 1)
    voltages = target_v - distances
    currents = np.array([net_current(parameters, source, load, voltage)[0] for voltage in voltages])
    if np.any(currents <= 0):
        low = voltages[np.argmin(currents)]
        raise ModelError(f"the model's output does not rise through {low:.4g} V on its way to {target_v:.4g} V")
    return float(np.trapezoid(load.crec / currents, voltages))


def run_plan(parameters, source, load, vrec):
    """Start, length and settling of the transistor run at one point, in whole cycles."""
    start = min(vrec, START_CAP_V)
    if vrec - start <= APPROACH_SHORT_V:
        return {"start_v": start, "cycles": SETTLE_CYCLES + MEASURED_CYCLES, "settle": SETTLE_CYCLES}
    reach = approach_seconds(parameters, source, load, start, vrec) * source.freq
    settle = min(math.ceil(reach) + MARGIN_CYCLES, MAX_CYCLES - MEASURED_CYCLES)
    return {"start_v": start, "cycles": settle + MEASURED_CYCLES, "settle": settle}


def model_rows(parameters, corner):
    """The model at every sweep point. A point it cannot solve keeps its reason."""
    checked = set(transistor_points())
    rows = []
    for sweep, rrec, ip in sweep_points():
        row = {"corner": corner, "sweep": sweep, "rrec": rrec, "ip": ip, "failure": "",
               "clamp_onset_v": parameters.clamp_onset_v, "clamp_release_v": parameters.clamp_release_v}
        started = time.perf_counter()
        try:
            result = solve(parameters, Source(ip=ip), Load(rrec=rrec))
            row.update({name: result[name] for name in ("vrec_v", "pce_pct", "vce_pct", "active", "clamped",
                                                        "vrec_top_v")})
            row.update({f"loss_{name}_pct": result["losses_pct"][name] for name in LOSSES})
        except ModelError as error:
            row["failure"] = str(error)
        row["model_ms"] = (time.perf_counter() - started) * 1e3
        if (sweep, rrec, ip) in checked and not row["failure"]:
            try:
                row.update(run_plan(parameters, Source(ip=ip), Load(rrec=rrec), row["vrec_v"]))
            except ModelError as error:
                row["failure"] = f"run plan: {error}"
        rows.append(row)
        if row["failure"]:
            state = row["failure"]
        else:
            state = (f"PCE {row['pce_pct']:.2f}%, VCE {row['vce_pct']:.2f}%, {row['vrec_v']:.3f} V"
                     + (", clamped" if row["clamped"] else ""))
            if "cycles" in row:
                state += f", transistors from {row['start_v']:.3f} V for {row['cycles']} cycles"
        print(f"sweeps: model {point_name(corner, sweep, rrec, ip)}: {state}", file=sys.stderr)
    return rows


def write_rows(path, rows):
    names = list(FIELDS) + [f"loss_{name}_pct" for name in LOSSES]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, restval="")
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    """Model rows from a CSV written by write_rows, numbers as floats."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or any(name not in rows[0] for name in FIELDS):
        raise MeasureError(f"{path}: not a model sweep table")
    for row in rows:
        for name, value in row.items():
            if name in ("corner", "sweep", "failure") or value == "":
                continue
            try:
                row[name] = float(value)
            except ValueError as error:
                raise MeasureError(f"{path}: garbled value {value!r} under {name}") from error
    return rows


def transistor_point(folder, rrec, settle=SETTLE_CYCLES):
    """PCE, VCE and output of one efficiency run after settle cycles, with the output's drift and range."""
    found = sorted(Path(folder).rglob("efficiency.dat"))
    if len(found) != 1:
        raise MeasureError(f"{folder}: expected one efficiency.dat, found {len(found)}")
    data = read_wrdata(found[0], rectifier.VECTORS)
    count = whole_cycles(data["time"], 120.0, rectifier.PHASE_DEG) - settle
    if count < 1:
        raise MeasureError(f"{found[0]}: no whole cycle after settling {settle} cycles")
    cycles = cycle_bounds(120.0, settle, count, rectifier.PHASE_DEG)
    start, stop = cycles[0][0], cycles[-1][1]

    # Take PCE and VCE alone, because a passive point may leave a switch
    # without forward charge, which the efficiency testbench's figures refuse
    pce, vce = rectifier.power_figures(data, rrec, 10e-6, start, stop)
    figures = {"pce_pct": pce, "vce_pct": vce, "cycles": count}
    first = mean(data["time"], data["v(vrec)"], *cycles[0])
    last = mean(data["time"], data["v(vrec)"], *cycles[-1])
    figures["vrec_v"] = mean(data["time"], data["v(vrec)"], start, stop)
    figures["drift_pct"] = 100 * (last - first) / figures["vrec_v"]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    figures["vrec_max_v"] = float(np.max(data["v(vrec)"][inside]))
    figures["vrec_min_v"] = float(np.min(data["v(vrec)"][inside]))
    pulses = [rectifier.gate_pulses(data, switch, *cycle) for switch in range(2) for cycle in cycles]
    figures["gate_pulses_min"] = min(pulses)
    figures["gate_pulses_max"] = max(pulses)
    try:
        figures["seconds"] = run_seconds(found[0].parent / "run.log")
    except (TimeError, OSError):
        figures["seconds"] = float("nan")
    return figures


def model_at(rows, corner, sweep, rrec, ip):
    for row in rows:
        if (row["corner"], row["sweep"]) == (corner, sweep) and np.isclose(row["rrec"], rrec) \
                and np.isclose(row["ip"], ip):
            return row
    raise MeasureError(f"the model sweep holds no point {point_name(corner, sweep, rrec, ip)}")


def compare(rows, points_folder):
    """Model less transistors at every transistor point, with the failures kept."""
    results = []
    for corner in CORNERS:
        for sweep, rrec, ip in transistor_points():
            name = point_name(corner, sweep, rrec, ip)
            entry = {"name": name, "corner": corner, "sweep": sweep, "rrec": rrec, "ip": ip}
            model = model_at(rows, corner, sweep, rrec, ip)
            entry["model"] = model
            settle = int(model["settle"]) if model.get("settle", "") != "" else SETTLE_CYCLES
            try:
                entry["transistors"] = transistor_point(Path(points_folder) / name, rrec, settle)
            except MeasureError as error:
                entry["failure"] = f"transistor run: {error}"
            if model["failure"]:
                entry["failure"] = (entry.get("failure", "") + f" model: {model['failure']}").strip()
            if "failure" not in entry:
                entry["pce_error_pts"] = model["pce_pct"] - entry["transistors"]["pce_pct"]
                entry["vce_error_pts"] = model["vce_pct"] - entry["transistors"]["vce_pct"]
                entry["vrec_error_pct"] = 100 * (model["vrec_v"] / entry["transistors"]["vrec_v"] - 1)
                entry["vrec_error_mv"] = 1e3 * (model["vrec_v"] - entry["transistors"]["vrec_v"])
            results.append(entry)
    return results


def record_text(results, command):
    """The comparison as a TOML record."""
    lines = ["# Loss model sweeps against transistor points",
             f"# Generated by `{command}` (renflux/sweeps.py). Do not edit.",
             "# model: renflux/model.py with its parameters from the block testbenches of",
             "# `signoff sim signoff/renflux.toml model --corner C`; transistors: benches/efficiency.sp",
             "# with the extracted cells, started at the model's output but at most 1.55 V, and",
             "# measured over the run's last cycles.", ""]
    for entry in results:
        lines += ["[[point]]", f'name = "{entry["name"]}"', f'corner = "{entry["corner"]}"',
                  f'sweep = "{entry["sweep"]}"', f"rrec_ohm = {entry['rrec']:g}", f"ip_ua = {entry['ip'] * 1e6:g}"]
        model = entry["model"]
        if not model["failure"]:
            lines += [f"model_pce_pct = {model['pce_pct']:.3f}", f"model_vce_pct = {model['vce_pct']:.3f}",
                      f"model_vrec_v = {model['vrec_v']:.4f}", f"model_vrec_top_v = {model['vrec_top_v']:.4f}",
                      f"model_active = {int(model['active'])}", f"model_clamped = {int(model['clamped'])}",
                      f"model_loss_clamp_pct = {model['loss_clamp_pct']:.3f}",
                      f"clamp_onset_v = {model['clamp_onset_v']:.4f}",
                      f"clamp_release_v = {model['clamp_release_v']:.4f}"]
            if model.get("cycles", "") != "":
                lines += [f"run_start_v = {model['start_v']:.4f}", f"run_cycles = {int(model['cycles'])}",
                          f"run_settle_cycles = {int(model['settle'])}"]
        lines.append(f"model_ms = {model['model_ms']:.0f}")
        if "transistors" in entry:
            found = entry["transistors"]
            lines += [f"transistor_pce_pct = {found['pce_pct']:.3f}", f"transistor_vce_pct = {found['vce_pct']:.3f}",
                      f"transistor_vrec_v = {found['vrec_v']:.4f}",
                      f"transistor_vrec_range_v = [{found['vrec_min_v']:.4f}, {found['vrec_max_v']:.4f}]",
                      f"transistor_drift_pct = {found['drift_pct']:.3f}",
                      f"transistor_measured_cycles = {found['cycles']}",
                      f"transistor_gate_pulses = [{found['gate_pulses_min']:g}, {found['gate_pulses_max']:g}]",
                      f"transistor_s = {found['seconds']:.0f}"]
        if "failure" in entry:
            lines.append(f'failure = "{entry["failure"]}"')
        else:
            lines += [f"pce_error_pts = {entry['pce_error_pts']:.3f}", f"vce_error_pts = {entry['vce_error_pts']:.3f}",
                      f"vrec_error_pct = {entry['vrec_error_pct']:.2f}", f"vrec_error_mv = {entry['vrec_error_mv']:.1f}"]
        lines.append("")
    return "\n".join(lines)


def plot(rows, results, folder):
    """PCE, VCE and VREC against load and against Ip: model lines, transistor points and the clamp.

    Squares mark the points that the model clamps, and a dotted line the
    first of them. The last panel shows VREC near the clamp, with each
    corner's band from release to onset shaded, the model's ripple top
    dashed and the transistors' range over their measured cycles as bars.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
    written = []
    for sweep, axis, scale, label in (("load", "rrec", 1e-3, "Rrec (kOhm)"), ("ip", "ip", 1e6, "Ip (uA)")):
        figure, grid = pyplot.subplots(2, 2, figsize=(9, 6.4), dpi=100)
        panels = list(grid.flat)
        for corner in CORNERS:
            line = [row for row in rows if row["corner"] == corner and row["sweep"] == sweep and not row["failure"]]
            if not line:
                continue
            points = [entry for entry in results if entry["corner"] == corner and entry["sweep"] == sweep
                      and "transistors" in entry]
            clamped = [row for row in line if row["clamped"]]
            colour = colours[corner]
            for index, (panel, name) in enumerate(zip(panels, ("pce_pct", "vce_pct", "vrec_v", "vrec_v"))):
                first = index == 0
                panel.plot([row[axis] * scale for row in line], [row[name] for row in line], color=colour,
                           label=f"{corner} model" if first else None)
                panel.plot([row[axis] * scale for row in clamped], [row[name] for row in clamped], "s",
                           mfc="none", color=colour, markersize=5, label=f"{corner} clamped" if first else None)
                panel.plot([entry[axis] * scale for entry in points],
                           [entry["transistors"][name] for entry in points], "o", color=colour,
                           label=f"{corner} transistors" if first else None)
                if clamped:
                    panel.axvline(clamped[0][axis] * scale, color=colour, linestyle=":", linewidth=1)

            # VREC near the clamp
            near = panels[3]
            near.axhspan(line[0]["clamp_release_v"], line[0]["clamp_onset_v"], color=colour, alpha=0.2,
                         label=f"{corner} band")
            near.plot([row[axis] * scale for row in line], [row["vrec_top_v"] for row in line], "--",
                      color=colour, linewidth=1, label=f"{corner} model top")
            for entry in points:
                found = entry["transistors"]
                near.vlines(entry[axis] * scale, found["vrec_min_v"], found["vrec_max_v"], color=colour)
        titles = ("PCE (%)", "VCE (%)", "VREC (V)", "VREC near the clamp (V)")
        for panel, title in zip(panels, titles):
            panel.set_xlabel(label)
            panel.set_ylabel(title)
            panel.grid(True, alpha=0.3)
            if sweep == "load":
                panel.set_xscale("log")
        bands = [row for row in rows if row["sweep"] == sweep and not row["failure"]]
        if bands:
            low = min(row["clamp_release_v"] for row in bands)
            high = max(row["clamp_onset_v"] for row in bands)
            panels[3].set_ylim(low - 0.06, high + 0.02)
        panels[0].legend(fontsize=6)
        panels[3].legend(fontsize=6, loc="lower right")
        figure.tight_layout()
        path = Path(folder) / f"sweep_{sweep}.png"
        figure.savefig(path)
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    model_command = commands.add_parser("model", help="run the model over both sweeps at one corner")
    model_command.add_argument("parameters")
    model_command.add_argument("corner", choices=CORNERS)
    model_command.add_argument("out")
    commands.add_parser("points", help="list the transistor points, one a line")
    start_command = commands.add_parser("start", help="start voltage and cycles of one transistor run")
    start_command.add_argument("table")
    start_command.add_argument("name")
    compare_command = commands.add_parser("compare", help="compare, record and plot")
    compare_command.add_argument("tables", nargs="+")
    compare_command.add_argument("--points", required=True)
    compare_command.add_argument("--record", required=True)
    compare_command.add_argument("--plots")
    args = parser.parse_args(argv)

    try:
        if args.command == "model":
            parameters = Parameters.from_json(Path(args.parameters).read_text())
            write_rows(args.out, model_rows(parameters, args.corner))
        elif args.command == "points":
            for corner in CORNERS:
                for sweep, rrec, ip in transistor_points():
                    print(f"{point_name(corner, sweep, rrec, ip)} {corner} {rrec:g} {ip:g}")
        elif args.command == "start":
            for row in read_rows(args.table):
                if point_name(row["corner"], row["sweep"], row["rrec"], row["ip"]) == args.name:
                    if row["failure"]:
                        raise MeasureError(f"the model has no output at {args.name}: {row['failure']}")
                    if row.get("cycles", "") == "":
                        raise MeasureError(f"{args.name} is not a transistor point")
                    print(f"{row['start_v']:.4f} {int(row['cycles'])}")
                    return 0
            raise MeasureError(f"no model point {args.name}")
        else:
            rows = [row for table in args.tables for row in read_rows(table)]
            results = compare(rows, args.points)
            Path(args.record).write_text(record_text(results, "make sweeps"))
            for entry in results:
                state = entry.get("failure") or (f"PCE error {entry['pce_error_pts']:+.2f} pts, "
                                                 f"VCE error {entry['vce_error_pts']:+.2f} pts")
                print(f"sweeps: {entry['name']}: {state}")
            if args.plots:
                for path in plot(rows, results, args.plots):
                    print(f"sweeps: wrote {path}")
    except (MeasureError, OSError) as error:
        print(f"sweeps: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
