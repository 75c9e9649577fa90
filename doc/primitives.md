# Primitives

Every primitive is a Python function that takes sizes in µm and returns a `Primitive`: a `klayout.db` cell, its SPICE subcircuit text and its port boxes. Each device is drawn from the kit's layers and the design rules that `gwatta.kit` reads, and no kit PCell is used. A size off the 5 nm grid, or one that breaks a rule or the model's range, is refused with a `LayoutError` that names it.

```python
from gwatta.layout import cascode_stack, guard_ring, switch_array

array = switch_array.draw("sg13_lv_nmos", fingers=20, width=10.0)
stack = cascode_stack.draw(lv_fingers=100, hv_fingers=200, width=10.0, lv_rows=2, hv_rows=4, spine=8.0)
ring = guard_ring.draw(inner_width=20.0, inner_height=12.0, kind="p")
```

## switch_array

Fingers of `sg13_lv_nmos`, `sg13_hv_nmos` or `sg13_lv_pmos` share one Activ strip. Sources are the even diffusion columns and drains the odd ones. Every finger is strapped on poly and Metal1 at both ends, and the two gate straps are joined at both sides into one Metal1 ring. Each diffusion column carries a Metal1 and Metal2 strip, and Metal3 and Metal4 bars across the fingers collect the two nets.

| Argument | Meaning | Range |
|---|---|---|
| `model` | device | `sg13_lv_nmos`, `sg13_hv_nmos`, `sg13_lv_pmos` |
| `fingers` | finger count | 1 or more |
| `width` | finger width, µm | 1.0 to 10.0 |
| `length` | gate length, µm | the kit's minimum (0.13 lv, 0.45 hv) or more |
| `plate` | net raised to a TopMetal1 plate | `None`, `"s"`, `"d"` |
| `spine` | width of the Metal3 and Metal4 spines, µm | on grid |

With no plate, source bars comb into a spine on one side and drain bars into a spine on the other. With a plate, that net's bars rise through Metal5 and TopVia1 to a TopMetal1 plate over the row, and the other net's bars run into spines on both sides. The plate form carries the current out over the whole row, which the combed form cannot do at full size.

| Port | Layer | Net |
|---|---|---|
| `g` | Metal1 | gate ring |
| `s`, `d` | Metal3 spine, or TopMetal1 plate for the plate net | source, drain |

The subcircuit has ports `d g s b`, with one device line of total width `fingers × width` and `ng = fingers`. The body of an nmos array is the substrate and that of a pmos array is its n-well, so a signed-off array sits inside a guard ring.

## guard_ring

A closed tap ring around the box from (0, 0) to (`inner_width`, `inner_height`), contacted all round and covered by Metal1. Kind `"p"` is a p+ substrate ring (pSD and the Substrate marker) tied to `vss`. Kind `"n"` is an n+ ring in an n-well that covers the inside too, tied to `vdd`. Rungs are tap bars across the inside at the given heights, which keep every n+ region of a tall group within the latch-up distance of a tie. The ring must be at least one contact and its enclosure wide (0.30 µm), and is 0.6 µm wide by default.

## cascode_stack

`sg13_lv_nmos` common-source rows sit between `sg13_hv_nmos` common-gate rows, all inside one p+ ring with a rung between rows. The lv sources rise to one TopMetal1 plate. The hv drains rise to TopMetal1 plates that TopMetal2 stripes join, since TopMetal2 wider than 30 µm would need a slit. The node x stays on Metal3 and Metal4 and leaves every row at both sides, and the lv rows are placed in the middle, so x runs at most half the stack. ThickGateOx covers the hv rows only.

| Port | Layer | Net |
|---|---|---|
| `d` | TopMetal2 | hv drain |
| `g_cg` | Metal1 | hv gates (common gate) |
| `x` | Metal3 | cascode node |
| `g_cs` | Metal1 | lv gates (common source) |
| `s` | TopMetal1 | lv source |
| `vss` | Metal1 | guard ring |

## Signed-off cells

`signoff/primitives.toml` holds one cell of each kind that is drawn, built by `python3 -m gwatta.build` into `build/gds`, with a schematic written by hand in `design/`. `make` runs DRC, LVS and extraction with resistance on each.

| Cell | Contents | Area (µm²) |
|---|---|---|
| `sw_lv_small` | 4 × 2 µm `sg13_lv_nmos` in a p+ ring | 43.0 |
| `sw_hv_small` | 4 × 2 µm `sg13_hv_nmos` in a p+ ring | 56.4 |
| `sw_pmos_small` | 4 × 2 µm `sg13_lv_pmos` in an n+ ring | 48.8 |
| `cascode_full` | 100 × 10 µm lv in 2 rows under 200 × 10 µm hv in 4 rows, 8 µm spines | 4996 |

The bench `benches/ron.sp` measures the on-resistance of `cascode_full` with the lv gate at vdd, the hv gate at 1.5 vdd and 0.1 V on the drain, once on the extracted netlist and once on the bare devices. The primitives' own limit holds the ratio of the two at 1.25 or less, so that the wiring adds at most a quarter to the devices' on-resistance.

| Corner | Extracted (Ω) | Bare devices (Ω) | lv share, extracted (Ω) | Ratio |
|---|---|---|---|---|
| tt | 2.160 | 1.849 | 0.783 | 1.168 |
| ss | 3.496 | 3.183 | 1.083 | 1.098 |
| ff | 1.573 | 1.264 | 0.665 | 1.245 |

Figures from `signoff sim signoff/primitives.toml ron` and the same with `--schematic`, run at commit f5488f2. The bare lv share at tt, 0.611 Ω for 1000 µm, agrees with the 621 Ω·µm that the plan gives for `sg13_lv_nmos` at a gate voltage of 1.2 V.

The ratio at ff has little margin. Most of the remaining wiring resistance of the lv rows sits in the vias where the Metal3 bars cross the Metal2 strips (20 Ω a cut, two or three cuts at each crossing) and in the diffusion contacts, so a lower figure needs more cuts per finger rather than wider metal. The strap widths have not yet been checked against the kit's current density, which comes with the strap check.
