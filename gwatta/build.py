# Layout build

import argparse
import sys
from pathlib import Path

from gwatta.layout import cascode_stack
from gwatta.layout import inverter
from gwatta.layout import cmim_array
from gwatta.layout import rppd
from gwatta.layout import via_strap
from gwatta.layout.geometry import new_layout

PRIMITIVES = {
    "sw_lv_small": lambda layout: cascode_stack.ringed_array("sg13_lv_nmos", 4, 2.0, name="sw_lv_small", layout=layout),
    "sw_hv_small": lambda layout: cascode_stack.ringed_array("sg13_hv_nmos", 4, 2.0, name="sw_hv_small", layout=layout),
    "sw_pmos_small": lambda layout: cascode_stack.ringed_array("sg13_lv_pmos", 4, 2.0, name="sw_pmos_small", layout=layout),
    "cascode_full": lambda layout: cascode_stack.draw(100, 200, 10.0, lv_rows=2, hv_rows=4, spine=8.0,
                                                         name="cascode_full", layout=layout),
    "inv_small": lambda layout: inverter.draw(2, 2.0, name="inv_small", layout=layout),
    "inv_last": lambda layout: inverter.draw(120, 10.0, rows=4, spine=3.0, name="inv_last", layout=layout),
    "cmim_4": lambda layout: cmim_array.draw(10.0, 10.0, 2, 2, name="cmim_4", layout=layout),
    "cmim_decap": lambda layout: cmim_array.draw(75.0, 75.0, 5, 3, name="cmim_decap", layout=layout),
    "rppd_2k": lambda layout: rppd.draw(2000.0, 2.0, name="rppd_2k", layout=layout),
    "strap_1ma": lambda layout: via_strap.draw("Metal1", "Metal3", 1.0, 5.0, net="a", name="strap_1ma",
                                             layout=layout),
    "strap_100ma": lambda layout: via_strap.draw("TopMetal1", "TopMetal2", 100.0, 20.0, net="a",
                                                 name="strap_100ma", layout=layout),
}


def write(name, make, folder):
    layout = new_layout()
    primitive = make(layout)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    (folder / f"{name}.spice").write_text(primitive.spice)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gwatta.build")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    names = args.cells or list(PRIMITIVES)
    for name in names:
        if name not in PRIMITIVES:
            sys.exit(f"unknown cell {name}; known: {', '.join(PRIMITIVES)}")
        print(f"build {name}: {write(name, PRIMITIVES[name], folder)}", flush=True)


if __name__ == "__main__":
    main()
