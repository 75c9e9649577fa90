# Figures of the steady and gate testbenches

import argparse
import os
import sys
from pathlib import Path

from gwatta import measure
from gwatta.measure import MeasureError


def room_line(figure, room, corner, k_half):
    """A comment line naming the device, pair, instant and corner that set a room figure."""
    pair = figure.split("_")[0]
    where = f"corner {corner}" + ("" if k_half is None else f", k_half {k_half:g}")
    return (f"# {figure} {room.value:.6g} V: {room.device} ({room.model}), abs(V{pair[1:]}) "
            f"{room.maximum - room.value:.6g} V against its {room.maximum:g} V maximum at "
            f"{room.instant * 1e9:.4f} ns, {where}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a pa_core testbench run")
    parser.add_argument("bench", choices=("steady", "gate", "stop"),
                        help="stop: a run that ends with the block parked, which gives the row 6 figures "
                             "over the whole run and the switch gates at its end")
    parser.add_argument("--run", type=Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--schematic", type=Path, default=Path("design/pa_core.spice"))
    args = parser.parse_args(argv)
    folder = args.run or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None or not folder.is_dir():
        print("post: no run folder (give --run or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    # read the deck as run, the schematic for the device list
    rooms = {}
    try:
        deck = (folder / "run.sp").read_text()
        schematic = args.schematic.read_text()
        raw = folder / ("gate.raw" if args.bench == "gate" else "steady.raw")
        if args.bench == "steady":
            figures, rooms = measure.steady_run(raw, deck, schematic)
        elif args.bench == "stop":
            figures, rooms = measure.stress_run(raw, deck, schematic)
            figures.update(measure.gate_end(raw, deck, schematic))
        else:
            figures = measure.gate_figures(raw, deck, schematic)
    except (MeasureError, OSError) as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    # Name what sets each room on lines that signoff keeps in the log and does not judge.
    corner = os.environ.get("SIGNOFF_CORNER") or "not given (SIGNOFF_CORNER unset)"
    k_half = measure.parameters(deck).get("k_half")
    for figure, room in rooms.items():
        print(room_line(figure, room, corner, k_half))
    return 0


if __name__ == "__main__":
    sys.exit(main())
