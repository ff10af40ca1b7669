"""Print rectifier figures from a testbench's waveform file."""

import argparse
import sys

from renflux import rectifier
from renflux.waveform import MeasureError, print_figures, read_wrdata, spice_number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.measure")
    parser.add_argument("bench", choices=["efficiency", "startup", "quiescent"])
    parser.add_argument("data")
    parser.add_argument("--rrec", default="12k")
    parser.add_argument("--crec", default="10u")
    parser.add_argument("--freq", default="120")
    parser.add_argument("--settle", type=int, default=2, help="whole cycles before measuring")
    args = parser.parse_args(argv)

    try:
        freq = spice_number(args.freq)
        if args.bench == "quiescent":
            data = read_wrdata(args.data, ["i(vddc)"])
            figures = rectifier.quiescent(data, freq, args.settle)
        else:
            rrec, crec = spice_number(args.rrec), spice_number(args.crec)
            data = read_wrdata(args.data, rectifier.WAVEFORM_VECTORS)
            if args.bench == "efficiency":
                figures = rectifier.efficiency(data, rrec, crec, freq, args.settle, outputs=True)
            else:
                figures = rectifier.startup(data, rrec, crec, freq)
        print_figures(figures)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
