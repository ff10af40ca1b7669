"""Finger merging of extracted power devices."""

import argparse
import re
import sys
from pathlib import Path

from renflux.waveform import MeasureError, spice_number

DEVICE = re.compile(r"^(?P<name>X\S+)\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+(?P<body>\S+)\s+"
                    r"(?P<model>sky130_fd_pr__[np]fet\S*)\s+(?P<parameters>.*)$", re.IGNORECASE)
PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    """A netlist line that cannot be merged safely."""


def parameters(text, line):
    """The geometry of one extracted finger, which must name exactly ad, pd, as, ps, w and l."""
    values = {}
    for item in text.split():
        key, equals, value = item.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {item!r} in: {line}")
        try:
            values[key.lower()] = spice_number(value)
        except MeasureError as error:
            raise NetlistError(f"unreadable value {item!r} in: {line}") from error
    if sorted(values) != sorted(PARAMETERS):
        raise NetlistError(f"expected {', '.join(PARAMETERS)} in: {line}")
    return values


def merge_subcircuit(lines):
    """Merged device lines first, then every other line in its order."""
    devices = {}
    others = []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            others.append(line)
            continue
        values = parameters(match["parameters"], line.strip())
        drain, source = match["drain"], match["source"]
        first, second = sorted((drain, source))
        key = (match["model"], match["gate"], match["body"], values["l"], values["w"], first, second)
        device = devices.setdefault(key, {"name": match["name"], "width": 0.0, "fingers": 0,
                                          "area": [0.0, 0.0], "perimeter": [0.0, 0.0]})
        device["width"] += values["w"]
        device["fingers"] += 1

        # Sum each net's diffusion on its own side; a device with both
        # diffusions on one net keeps them apart as drain and source.
        drain_side = 0 if drain == first else 1
        source_side = 1 if drain == source else 1 - drain_side
        device["area"][drain_side] += values["ad"]
        device["area"][source_side] += values["as"]
        device["perimeter"][drain_side] += values["pd"]
        device["perimeter"][source_side] += values["ps"]

    merged = []
    for (model, gate, body, length, _, first, second), device in devices.items():
        merged.append(f"{device['name']} {first} {gate} {second} {body} {model} "
                      f"ad={device['area'][0]:.6g} pd={device['perimeter'][0]:.6g} "
                      f"as={device['area'][1]:.6g} ps={device['perimeter'][1]:.6g} "
                      f"w={device['width']:.6g} l={length:.6g} nf={device['fingers']}")
    return merged, others


def merge(text):
    """The netlist with the fingers of every subcircuit merged.

    Magic lists every finger of a drawn device as a transistor of its own, so
    the power pfets and combiner switches cost ngspice a hundred device
    evaluations at every iteration. Fingers with the same model, length,
    finger width, gate, body and pair of diffusion nets are one device, and
    are written back as one instance with its total width, its finger count
    and the diffusion areas and perimeters of each net summed.
    """
    out = []
    body = None
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".subckt"):
            if body is not None:
                raise NetlistError(f"nested subcircuit at: {line}")
            out.append(line)
            body = []
        elif stripped.startswith(".ends"):
            if body is None:
                raise NetlistError(f".ends without .subckt at: {line}")
            merged, others = merge_subcircuit(body)
            out += merged + others + [line]
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise NetlistError("the last subcircuit has no .ends")
    if not any(line.strip().lower().startswith(".subckt") for line in out):
        raise NetlistError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.fingers")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    count = sum(1 for line in text.splitlines() if DEVICE.match(line.strip()))
    kept = sum(1 for line in merged.splitlines() if DEVICE.match(line.strip()))
    print(f"fingers: {args.extracted} -> {args.merged}, {count} fingers into {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
