# Figures of the steady and gate testbenches

import argparse
import os
import sys
from pathlib import Path

from gwatta import measure
from gwatta.measure import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a pa_core testbench run")
    parser.add_argument("bench", choices=("steady", "gate"))
    parser.add_argument("--run", type=Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--schematic", type=Path, default=Path("design/pa_core.spice"))
    args = parser.parse_args(argv)
    folder = args.run or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None or not folder.is_dir():
        print("post: no run folder (give --run or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    # read the deck as run, the schematic for the device list
    try:
        deck = (folder / "run.sp").read_text()
        schematic = args.schematic.read_text()
        figures = measure.steady_figures if args.bench == "steady" else measure.gate_figures
        figures = figures(folder / f"{args.bench}.raw", deck, schematic)
    except (MeasureError, OSError) as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
