# Primitives

Every primitive is a Python function that takes sizes in µm and returns a `Primitive`: a `klayout.db` cell, its SPICE subcircuit text and its port boxes. Each device is drawn from the kit's layers and the design rules that `gwatta.kit` reads, and no kit PCell is used. A size off the 5 nm grid, or one that breaks a rule or the model's range, is refused with a `LayoutError` that names it.

```python
from gwatta.layout import cascode_stack, cmim_array, guard_ring, inverter, rppd, switch_array, via_strap

array = switch_array.draw("sg13_lv_nmos", fingers=20, width=10.0)
stack = cascode_stack.draw(lv_fingers=100, hv_fingers=200, width=10.0, lv_rows=2, hv_rows=4, spine=8.0)
ring = guard_ring.draw(inner_width=20.0, inner_height=12.0, kind="p")
driver = inverter.draw(fingers=120, width=10.0, rows=4)
feedback = rppd.draw(resistance=2000.0, width=2.0)
decap = cmim_array.draw(width=75.0, length=75.0, columns=4, rows=3)
strap = via_strap.draw("TopMetal1", "TopMetal2", current=100.0, length=20.0)
```

## switch_array

Fingers of `sg13_lv_nmos`, `sg13_hv_nmos` or `sg13_lv_pmos` share one Activ strip. Sources are the even diffusion columns and drains the odd ones. Every finger is strapped on poly and Metal1 at both ends, and the two gate straps are joined at both sides into one Metal1 ring. Each diffusion column carries a Metal1 and Metal2 strip, and Metal3 and Metal4 bars across the fingers collect the two nets.

| Argument | Meaning | Range |
|---|---|---|
| `model` | device | `sg13_lv_nmos`, `sg13_hv_nmos`, `sg13_lv_pmos` |
| `fingers` | finger count | 1 to 500 |
| `width` | finger width, µm | 1.0 to 10.0 |
| `length` | gate length, µm | the kit's minimum (0.13 lv, 0.45 hv) to 10 |
| `plate` | net raised to a TopMetal1 plate | `None`, `"s"`, `"d"` |
| `spine` | width of the Metal3 and Metal4 spines, µm | Mn.a (0.2) to 50, on grid |
| `comb` | with a plate, comb both nets into their spines as well | `False`, `True` |

With no plate, source bars comb into a spine on one side and drain bars into a spine on the other. With a plate, that net's bars rise through Metal5 and TopVia1 to a TopMetal1 plate over the row, and the other net's bars run into spines on both sides. The plate form carries the current out over the whole row, which the combed form cannot do at full size. With `comb=True` and a plate, both nets also comb into their spines as with no plate, which the inverter uses to reach its output column from the drains and its rings from the sources.

The model card states no longest gate, so 10 µm, the longest gate that the SG13G2 Process Specification measures (section 4, A.g2), is taken as the upper bound. A finger count, width, length or spine that is not a number, not finite, not whole where a count is meant, off the grid or out of its range is refused with a `LayoutError` that names the argument and its range.

| Port | Layer | Net |
|---|---|---|
| `g` | Metal1 | gate ring |
| `s`, `d` | Metal3 spine, or TopMetal1 plate for the plate net | source, drain |

The subcircuit has ports `d g s b`, with one device line of total width `fingers × width` and `ng = fingers`. The body of an nmos array is the substrate and that of a pmos array is its n-well, so a signed-off array sits inside a guard ring.

## guard_ring

A closed tap ring around the box from (0, 0) to (`inner_width`, `inner_height`), contacted all round and covered by Metal1. Kind `"p"` is a p+ substrate ring (pSD and the Substrate marker) tied to `vss`. Kind `"n"` is an n+ ring in an n-well that covers the inside too, tied to `vdd`. Rungs are tap bars across the inside at the given heights, which keep every n+ region of a tall group within the latch-up distance of a tie. The ring must be at least one contact and its enclosure wide (0.30 µm) and at most 10 µm, and is 0.6 µm wide by default. Its inside may be up to 2000 µm on a side.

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

## inverter

An inverter of `sg13_lv_nmos` and `sg13_lv_pmos` for the driver chain, both devices drawn by `switch_array` with the same finger width and gate length. The nmos rows sit in a p+ ring on the left and the pmos rows in an n+ ring and its n-well on the right, with a rung between rows as in `cascode_stack`, and the drains of both groups face each other across the 0.48 µm gap between the rings (NW.e plus NW.f).

In every row the sources rise through Metal5 and TopVia1 to a TopMetal1 plate over the row, and they also comb into the outer spine. The drains comb into the inner spine. The TopMetal1 plates of the nmos rows run on over a vss column, a stack of Metal3 to TopMetal2 over the left side of the p+ ring, where Via1 and Via2 tie it to the ring. The pmos plates run on over a vdd column that is tied to the right side of the n+ ring in the same way. The inner spines of both groups join one output column between the rings, which rises to a TopMetal2 stripe. The gate ring of every row lands through a column of Via1 on a Metal2 bus under the output column, and the bus leaves the bottom of the cell as the input. Every finger is thus strapped on poly and Metal1 at both ends, and every gate ring is fed from the side nearest the bus.

```python
from gwatta import kit as kitdata
from gwatta.layout import inverter

stage = inverter.draw(fingers=120, width=10.0, rows=4, spine=3.0, name="inv_last")
sizes = inverter.plan(120, 10.0, inverter.RATIO, None, 4, 3.0, kitdata.default())
print(sizes.pmos_fingers, sizes.ratio)
```

| Argument | Meaning | Range |
|---|---|---|
| `fingers` | nmos finger count, split evenly over the rows | 1 to 10,000, a multiple of `rows` |
| `width` | finger width of both devices, µm | 1.0 to 10.0 |
| `ratio` | P/N, the pmos width over the nmos width | 0.25 to 4, default 1760/1200 (1.467) |
| `length` | gate length of both devices, µm | 0.13 (default) to 10.0 |
| `rows` | rows of each device | 1 to 20 |
| `spine` | width of the Metal3 and Metal4 spines beside each row, µm | 0.86 to 3.0 |

Sizes in µm must lie on the 5 nm grid. The default ratio is that of the last driver stage of `pa_core` (`XMp4` over `XMn4`, 1760 µm over 1200 µm). The pmos finger count of a row is the nmos finger count of a row times `ratio`, rounded half up, so that every row holds the same fingers. `inverter.plan` returns both counts and the drawn ratio, and the subcircuit states the drawn ratio in a comment line. Use `rows` to keep a large stage near square, and a wider `spine` to widen the three columns.

A row of one finger has no room for a plate's TopVia1 (two fingers are needed), so its sources reach the supply column only through the spine.

The following are refused with a `LayoutError` that names the argument:

- a finger or row count that is not a whole number, under 1 or over its limit, and fingers that do not split evenly into the rows
- a ratio that is not a finite positive number or lies outside 0.25 to 4, and a ratio so low that a row gets no pmos finger
- a width, length or spine that is not a finite number, lies off the grid or outside its range
- a row so long that a supply plate would pass the 30 µm above which a metal needs slits (Slt.c), which at 0.13 µm gates and a 1 µm spine means more than 53 fingers a row
- rows so short and so many that a TopMetal1 or TopMetal2 column would fall under the 2 µm that TM2.a and a TopVia2 need

The least spine, 0.86 µm, leaves a 2 µm TopMetal2 stripe for the output 1.64 µm (TM1.b) from each supply plate. The largest, 3 µm, keeps the output column and the gate bus under the 10 µm above which Mn.f asks for a wider space. Spacing between the TopMetal2 columns is 5 µm (TM2.bR) where a column is wider than 5 µm and the cell taller than 50 µm, and 2 µm (TM2.b) otherwise.

| Port | Layer | Net |
|---|---|---|
| `in` | Metal2, the tab of the gate bus below the cell | all gates |
| `out` | TopMetal2 stripe between the rings | all drains |
| `vdd` | TopMetal2 over the pmos rows and the vdd column | pmos sources and n-well |
| `vss` | TopMetal2 over the nmos rows and the vss column | nmos sources and substrate |

The subcircuit has ports `in out vdd vss`, a comment with the drawn P/N, and one line for each device type with the total width and `ng` equal to the finger count, for example `XMn out in vss vss sg13_lv_nmos w=1200u l=0.13u ng=120`. The body of the pmos is its n-well on `vdd`, and that of the nmos the substrate on `vss`.

### inv_small and inv_last

`inv_small` is the smallest stage, 2 nmos fingers of 2 µm at the ratio of the last stage. Its 2.93 pmos fingers round to 3, so its drawn P/N is 1.5. `inv_last` is the last driver stage of `pa_core`, 120 nmos fingers and 176 pmos fingers of 10 µm in 4 rows each, with 3 µm spines. Its 30 nmos fingers a row give exactly 44 pmos fingers a row, so its drawn P/N is that of the schematic (1.467).

| Cell | Size (µm) | Area (µm²) | Wiring (fF) |
|---|---|---|---|
| `inv_small` | 14.04 × 6.94 | 97.44 | 25.19 |
| `inv_last` | 57.23 × 54.24 | 3104.2 | 1913.7 |

Area and wiring are signoff's `CELL.area_um2` and `CELL.wiring_fF` from `make inverter`, which runs `signoff run signoff/inverter.toml`, a configuration with the corners and `[library]` settings of `signoff/primitives.toml`, the two cells and the benches `benches/inv_ron.sp` and `benches/inv_switch.sp`. The figures were first taken at commit 4a5e54d and the run was repeated with the committed configuration, with the same figures. Of the wiring of `inv_last`, 954 fF lies between `out` and `vdd` and 664 fF between `out` and `vss` (the sums of the `Cw` lines of `build/extracted/inv_last.spice` from `signoff extract`). That is about 5.5 fF a finger, close to the 5.9 fF a finger of `cascode_full` (1756 fF for 300 fingers), which has the same finger strips but no output column. Against the 2 pF load of the switching check below it is not small, so count it in the stage's load.

Both cells pass with `parasitics = "rc"`, so they need no `[[cell]]` entry. Their DRC, LVS and extraction took 12.1 s on eight cores and 17.9 s held to two cores (`taskset -c 0,1 signoff run signoff/inverter.toml --only drc,lvs,pex`). The whole run of `make inverter`, with the two benches below at three corners, takes about 2.5 minutes on eight cores, so it runs outside CI, and CI signs off the two cells in `signoff/primitives.toml` without the benches.

### Hand checks

On-resistance of `inv_last` with the output held 0.1 V from one rail and the input at the other, once on the extracted netlist and once on the bare devices of the schematic:

| Corner | nmos, extracted (Ω) | nmos, bare (Ω) | Ratio | pmos, extracted (Ω) | pmos, bare (Ω) | Ratio |
|---|---|---|---|---|---|---|
| tt | 0.751 | 0.547 | 1.374 | 1.425 | 1.241 | 1.149 |
| ss | 1.039 | 0.840 | 1.237 | 2.025 | 1.844 | 1.098 |
| ff | 0.639 | 0.430 | 1.486 | 1.005 | 0.818 | 1.228 |

The wiring adds about 0.2 Ω to each path, which weighs most on the nmos at ff. Summing the power in the extracted resistors of the nmos path at tt (an ngspice operating point of the extracted netlist, run once during the design and not kept) puts 0.080 Ω on the vss side and 0.135 Ω on the output side. Of the latter, 0.060 Ω lies in the resistors that join the `out` port node, at its label in the middle of the stripe, to the rest of the stripe. A parent that contacts the stripe along its length should see less of it. During the design, with the same bench, a stage that combed both nets into spines without plates measured 0.855 Ω for the nmos at tt (ratio 1.56), which is why the sources rise to plates. The same combed stage in 8 rows of half the length measured nearly the ratios of 4 rows (1.357 against 1.361 at ss), so the length of the rows is not what limits it.

Switching at tt with 20 ps input edges, `inv_last` into 2 pF and `inv_small` into 20 fF, from 50 % of the input to 50 % of the output, and from 10 % to 90 % of the output for the edges:

| Figure | `inv_last`, extracted (ps) | `inv_last`, schematic (ps) | `inv_small`, extracted (ps) | `inv_small`, schematic (ps) |
|---|---|---|---|---|
| delay, output falling | 16.35 | 11.86 | 26.41 | 19.08 |
| delay, output rising | 21.07 | 15.26 | 33.35 | 23.36 |
| fall time | 14.33 | 8.48 | | |
| rise time | 24.13 | 15.22 | | |

At every corner the output settles within 1 µV of its rail after each edge, which the configuration holds to 0.06 V. The extracted figures are from `make inverter` and the schematic figures from `signoff sim signoff/inverter.toml switch --schematic --corner tt`. The 2 pF and 20 fF loads are ideal capacitors of the bench.

## rppd_serpentine

An rppd resistor (unsalicided p+ GatPoly) of a given value and width, folded into straight legs that bends join at alternate ends. Each free end carries a head with a row of contacts under a Metal1 terminal. GatPoly runs through body and heads, PolyRes marks the body, SalBlock covers the body and stops 0.2 µm short of the contacts (Rppd.c), and one pSD and one EXTBlock rectangle enclose all the poly by 0.18 µm (Rppd.b, Rppd.d). A p+ substrate strip on the left ties the model's third terminal (bn) to `vss`.

```python
from gwatta.layout import rppd

resistor = rppd.draw(2000.0, 2.0)          # near square, 3 legs
print(rppd.plan(2000.0, 2.0).value)        # 1999.51 ohm, the drawn value
```

| Argument | Meaning | Range |
|---|---|---|
| `resistance` | target value at tt, Ω | finite, from one 0.5 µm leg with its heads (99.6 Ω at 2 µm) |
| `width` | poly width, µm | 0.5 (Rppd.a) or more, on the 5 nm grid |
| `legs` | leg count | whole number, 1 or more, while each leg stays 0.5 µm or longer (Rppd.e) |
| `max_leg` | longest leg, µm, in place of `legs` | 0.5 or more, on grid |

With `legs` the resistor gets that many legs. With `max_leg` it gets the fewest legs that keep every leg at or under that length. With neither, the leg count whose outline is closest to square is taken. The leg length is solved from the model and rounded to the 5 nm grid, and `rppd.plan()` returns the legs, the leg length, the space between legs and the value that the model gives for the drawn sizes. Legs stand 0.18 µm apart (Gat.b) for one or two legs. From three legs on they stand 0.4 µm apart (Sal.c plus Sal.d), because a bend's SalBlock then passes beside the head of the neighbouring leg.

The sheet resistance, head resistance and bend correction are read from the kit's model files when the resistor is sized, never typed in. The value is the model's own formula, with l one leg's length and b the bend count:

R = rsh_rppd × leff / (weff + xw) + 2 × rzspec / w, where leff = (b + 1) × l + (2 / kappa × weff + ps) × b and weff = w + 0.006 µm.

rsh_rppd comes from the section `res_typ` of the corner library, and kappa, weff, leff and rzspec from the subcircuit `rppd`. xw comes from its card `res_rppd`, and note that the r3_cmc model applies it in µm. A missing or unreadable figure, or a leff or weff written in another form, stops the sizing with a `KitError` that names the file and line.

These sizes are refused with a `LayoutError` that names the argument:

- a width under 0.5 µm or off the grid
- a value that is not a finite positive number, or too small for one 0.5 µm leg with its heads
- a leg count that is not a whole number of at least 1, or so large that the legs fall under 0.5 µm
- a `max_leg` under 0.5 µm, or one that no leg count can meet
- `legs` and `max_leg` given together

| Port | Layer | Net |
|---|---|---|
| `plus` | Metal1 | head of the first leg |
| `minus` | Metal1 | head of the last leg |
| `vss` | Metal1 | p+ substrate strip, the resistor's bn |

The subcircuit is `.subckt NAME plus minus vss` with one line `rppd w=… l=… b=… ps=…`, where l is the length of one leg, as the kit's PCell states it. Magic measures the centre line of the whole body (18.865 µm for `rppd_2k`), and signoff's extraction turns it back into that leg length with the schematic's b and ps, so the extracted netlist of `rppd_2k` carries `l=3.355u w=2u b=2 ps=0.4u`, the same as the schematic. The kit's KLayout LVS deck reports l = 5.355 µm for the same layout (one leg plus w), which the model turns into 2775 Ω. Write the leg length in your schematics, not the deck's figure.

### rppd_2k

`rppd_2k` is the 2 kΩ feedback resistor of the driver chain, 2 µm wide in three legs of 3.355 µm, 7.85 µm by 7.76 µm (60.9 µm²). A width of 2 µm is what the SG13G2 Process Specification (section 2.8) recommends for precision resistors. At the specification's 1.2 mA/µm it may carry 2.4 mA, about four times the idle current of the last feedback resistor of each half (1.1 mA for both halves at tt, as the row 6 study gives it). The signoff run gives the cell 5.5 fF of wiring capacitance (`rppd_2k.wiring_fF`), which is small beside the gates that it biases. `signoff run signoff/primitives.toml` passes the cell with the entry `parasitics = "c"`, because Magic's resistance extraction fails on cells with no MOS.

The driver chain in `design/pa_core.spice` writes its feedback resistors as `rppd w=1u l=3.5u b=1`. With ps at the model's default of 0.18 µm, the formula above gives 2194.08 Ω for that line at tt, which is 9.7 % over 2 kΩ.

### Hand checks

The drawn value of `rppd_2k` by hand, from the model's formula at tt (260 Ω/sq, kappa 1.85, rzspec 35 Ω·µm, xw 0.006 µm):

| Quantity | Figure |
|---|---|
| weff = 2 + 0.006 µm | 2.006 µm |
| one bend, 2 / 1.85 × 2.006 + 0.4 µm | 2.5686 µm |
| leff = 3 × 3.355 + 2 × 2.5686 µm | 15.2023 µm |
| squares, 15.2023 / 2.012 | 7.5558 |
| body, 260 Ω × 7.5558 | 1964.51 Ω |
| heads, 2 × 35 / 2 | 35.00 Ω |
| total | 1999.51 Ω |

`test_extracted_rppd_2k_at_tt` in `tests/test_rppd.py` builds the GDS, runs `signoff extract` on a private configuration, and forces 10 µA into `plus` of the extracted netlist in ngspice at tt and 27 °C. The test holds the result within 2 % of the hand value.

| Netlist | Resistance at tt (Ω) | Source |
|---|---|---|
| hand value | 1999.51 | `rppd.plan(2000.0, 2.0).value` |
| extracted (`build/extracted/rppd_2k.spice`) | 1999.51 | `build/venv/bin/python -m pytest tests/test_rppd.py -k extracted -s` |
| schematic (`design/rppd_2k.spice`) | 1999.51 | the same test |
| extracted, signoff's own run | 1999.51 | `signoff run signoff/primitives.toml`, row `rppd_2k` of the bench `rdc` (`benches/rppd_dc.sp`) |

## cmim_array

An array of `cap_cmim` units, the kit's MIM capacitor. Each unit is a MIM rectangle on Metal5, which is its bottom plate, with Vmim cuts (0.42 µm at 0.42 µm space, 0.36 µm inside the MIM edge by MIM.d) up to TopMetal1 on its top plate. The units sit in columns and rows at the MIM space (0.6 µm, MIM.b) unless a strap needs more room. No PWell block is drawn, since that would make a unit a `cap_rfcmim`.

```python
from gwatta.layout import cmim_array

decap = cmim_array.draw(width=75.0, length=75.0, columns=4, rows=3)
print(cmim_array.capacitance(75.0, 75.0, 4, 3) * 1e12, "pF")
```

| Argument | Meaning | Range |
|---|---|---|
| `width`, `length` | unit size, µm | 1.14 or more each (MIM.a), and an area of 1.3 to 5625 µm² (MIM.f, MIM.g) |
| `columns`, `rows` | unit count | whole numbers of 1 or more, with at most 174,800 µm² of MIM in all (MIM.gR) |
| `top_metal` | strap of the top plates | `"TopMetal1"` (default) or `"TopMetal2"` |
| `bottom_metal` | strap of the bottom plates | `"Metal5"` (default) or `"Metal4"` |

With the defaults, TopMetal1 is one sheet over every unit, reaching 0.06 µm past the outer MIM edges so that it encloses the outer cuts by TV1.d, and Metal5 is one sheet that runs 2 µm beyond the array on every side. With `top_metal="TopMetal2"`, each unit gets its own TopMetal1 plate, the units move 1.76 µm apart to keep TM1.b between the plates, and a TopMetal2 bar of at most 20 µm along each row lands on every plate through TopVia2. The bars join a 10 µm TopMetal2 spine at the right. With `bottom_metal="Metal4"`, each unit gets its own Metal5 plate, the units move 2.7 µm apart, and a column of Via4 on both sides of every unit drops to Metal4 bars that join a 10 µm Metal4 bus below the array. The Via4 columns keep 0.81 µm (MIM.c plus the Metal5 space) off the MIM, as the kit's Magic rules ask. TopMetal2 and Metal4 need slits above 30 µm (Slt.c), which is why their straps stay narrower. The kit's rules exempt Metal5 and TopMetal1 over a MIM from slits.

A size off the 5 nm grid, a count that is not a whole positive number, a value that is not a finite number and an unknown strap metal are refused with a `LayoutError`. So are a unit under 1.14 µm on a side, under 1.3 µm² or over 5625 µm², and an array with more MIM than the kit recommends for a whole chip. The TopMetal2 strap also needs units at least 1.78 µm wide, so that a TopVia2 lands on each plate, and at least 1.78 µm long in one row or 2.24 µm long in more rows, so that the bars keep the TopMetal2 space.

| Port | Layer | Net |
|---|---|---|
| `top` | TopMetal1 sheet, or the TopMetal2 spine | top plates |
| `bottom` | Metal5 rim along the bottom side, or the Metal4 bus | bottom plates |

The subcircuit has ports `top bottom` and one line `XCk top bottom cap_cmim w=..u l=..u` for each unit, top plate first. Magic extracts every unit as its own `cap_cmim`, so the schematics in `design/` list the units one by one.

### Model

The kit's `cap_cmim` puts 55 mΩ in series with a `cmim_core` capacitor, whose card gives `C = CJ·w·l + 2·CJSW·(w + l)` with w and l in µm. `cmim_array.model()` reads CJ and CJSW from the card in the section of the kit's capacitor corner file, resolving `cap_carea` there, and fails with a `KitError` that names the file and line when a figure is missing or is not a number. At `cap_typ` it reads 1.5 fF/µm² and 40 aF/µm, the specific area and perimeter capacitance of the SG13G2 Process Specification, section 2.12. The bcs and wcs sections scale the area term by 0.9 and 1.1. The card's temperature terms have no effect at tt, whose 27 °C is the card's TNOM. The card sets no range of w and l, so the design rules alone bound the unit.

### cmim_4 and cmim_decap

`cmim_4` is four 10 × 10 µm units in 2 columns and 2 rows, 605 µm². `cmim_decap` decouples vdd from vss inside `pa_core`. It takes the largest unit that MIM.g allows, 75 × 75 µm (8.4495 pF), to keep the unit count and the extraction time down, and fifteen of them in 5 columns and 3 rows give 126.7 pF in units (126.9 pF with the wiring at tt) in 381.4 × 230.2 µm (87,798 µm²). Fifteen units keep 100 pF at the MIM's bcs corner (114.2 pF), which takes about 10 % off, so the block holds at least 100 pF of decoupling at every corner. The shape stays near square, which keeps the Metal5 spreading path short, and the bottom port runs along the longer side. In Magic's resistance extraction of `cmim_decap` (the `Rw` lines of `build/extracted/cmim_decap.spice`, written by the second command under Hand checks), the wiring from the `top` port to the farthest piece of the top plates is 13 mΩ, and from the `bottom` port to the farthest piece of the bottom plates 59 mΩ. Both are small against the 0.70 Ω reactance of 126.9 pF at 1.8 GHz. Note that its 84,375 µm² of MIM is 48 % of the 174,800 µm² that the kit recommends for a whole chip (MIM.gR).

Both cells pass with `parasitics = "rc"`, so they need no `[[cell]]` entry. Their signoff run (DRC, LVS, extraction and an AC bench of the two cells) took 10.8 s when held to two cores.

### Hand checks

One unit of 20 × 7.5 µm at tt, as an AC run of one `cap_cmim` at 1 MHz with its bottom plate grounded:

| Term | Capacitance (fF) |
|---|---|
| area, CJ·w·l | 225.0000 |
| perimeter, 2·CJSW·(w + l) | 2.2000 |
| by hand | 227.2000 |
| by the Process Specification's 1.5 fF/µm² and 40 aF/µm | 227.2000 |
| ngspice | 227.2000 |

The test holds the ngspice figure within 1 % of both hand figures. Command: `build/venv/bin/python -m pytest tests/test_cmim.py -k unit_capacitance -s`.

The arrays, as an AC run at 1 MHz of Magic's extracted netlist (`build/extracted/CELL.spice` from `signoff extract`) at tt, driven at `top` with `bottom` grounded. The wiring is the sum of the extracted capacitors from the top net to the bottom net and the substrate, which are both at AC ground in this run.

| Cell | Units by the model (fF) | Wiring (fF) | Sum (fF) | ngspice (fF) |
|---|---|---|---|---|
| `cmim_4` | 606.40 | 7.50 | 613.90 | 613.90 |
| `cmim_decap` | 126,742.50 | 136.49 | 126,878.99 | 126,878.99 |

The test holds the ngspice figure within 1 % of the sum, and the wiring under 2 % of the units. The wiring is 1.2 % of the units in `cmim_4` and 0.11 % in `cmim_decap`. Command: `build/venv/bin/python -m pytest tests/test_cmim.py -k after_extraction -s`, which builds each cell, extracts it with `signoff extract` on a configuration of its own under `build/wip/test_cmim/` and runs ngspice.

## via_strap

A metal strap that carries a given DC current from one metal up to another, for example from Metal1 to Metal3 or from TopMetal1 to TopMetal2. A run of the lower metal, `length` µm long, ends in a square via landing where every metal and cut layer between the two is stacked, and a run of the upper metal of the same length leaves the landing on the far side. Each metal is as wide as its current limit needs, and each via layer has as many cuts as its per-cut limit needs, so the strap is the narrowest one that meets the kit's limits.

```python
from gwatta.layout import via_strap

strap = via_strap.draw("Metal1", "Metal3", current=1.0, length=5.0)
print(via_strap.width_for("TopMetal1", 100.0), "um,", via_strap.cuts_for("TopVia2", 100.0), "cuts")
```

### Current limits

`Kit.current_limit(layer)` reads the table of the SG13G2 Process Specification, section 2.15 Maximum Current Densities, from the kit's copy of that document. The figures hold for 11 years at 105 °C.

| Layer | Limit | Unit | Source parameter |
|---|---|---|---|
| Metal1 | 0.36, for w = 0.16 to 0.36 µm | mA | IMAXM1 |
| Metal1 | 1, for w > 0.36 µm | mA/µm | JMAXM1 |
| Metal2 to Metal5 | 0.6, for w = 0.2 to 0.3 µm | mA | IMAXM2 to IMAXM5 |
| Metal2 to Metal5 | 2, for w > 0.3 µm | mA/µm | JMAXM2 to JMAXM5 |
| TopMetal1 | 15 | mA/µm | JMAXM6 |
| TopMetal2 | 16 | mA/µm | JMAXM7 |
| Cont | 0.3 | mA per cut | JMAXCNT |
| Via1 to Via4 | 0.4 | mA per cut | JMAXVIA1 to JMAXVIA4 |
| TopVia1 | 1.4 | mA per cut | JMAXTVIA1 |
| TopVia2 | 10 | mA per cut | JMAXTVIA2 |

The SG13G2 Layout Rules document has no current-density figure. In its text, read with pypdf, current appears only in the names of the probe layers, in the antenna rules (gate leakage as the failure criterion) and in the latch-up section, and no rule carries a unit of mA. The technology LEF gives a DCCURRENTDENSITY AVERAGE for every metal and for Via1 to TopVia2, but none for Cont, and states no unit for its cut figures. Each LEF figure equals the specification's, so the LEF's cut figures are per cut. Read per µm² of cut instead, the LEF's 10 for TopVia2 would allow 8.1 mA in a 0.9 µm cut, not the 10 mA per via of the specification. `current_limit` cross-checks the LEF wherever it has a figure, and fails with a `KitError` that names both sources when they disagree or when the specification's unit is neither per µm nor per cut. A missing document, a missing section, a row that cannot be parsed or a value that is not a positive number also fails with a `KitError` that names the file, the section and the row. No default is ever taken.

### Sizing

`width_for(layer, current_ma)` gives the narrowest width on the 5 nm grid at which a metal carries the current. Up to the narrow-line current (0.36 mA on Metal1, 0.6 mA on Metal2 to Metal5), the width is the layer's minimum width rule (M1.a, Mn.a). Above it, the width is the current over the limit in mA/µm, rounded up to the grid and above the narrow range. TopMetal1 and TopMetal2 never go under TM1.a (1.64 µm) and TM2.a (2 µm). `cuts_for(via, current_ma)` gives the cut count, the current over the per-cut limit rounded up. Both functions are meant for the strap check too.

The cuts of each via layer form a near-square array, centred in the landing, that holds exactly that count. The sizes and spaces are read by each cut's own rule names (V1 for Via1, Vn for Via2 to Via4, TV1 and TV2 for the top vias). Arrays of more than 3 rows and more than 3 columns take the wider array space (V1.b1, Vn.b1) in both directions. Every metal of the landing encloses Via1 to Via4 by the endcap enclosure (V1.c1, Vn.c1, 0.05 µm) on every side, TopVia1 by 0.42 µm (TV1.d) and TopVia2 by 0.5 µm (TV2.c, TV2.d). The landing is as wide as the widest metal of the stack or the largest array, whichever is more, and is large enough for the minimum area of Metal1 to Metal5 (M1.d, Mn.d).

| Argument | Meaning | Range |
|---|---|---|
| `bottom` | lower metal | `Metal1` to `TopMetal1` |
| `top` | upper metal | above `bottom`, up to `TopMetal2` |
| `current` | DC current, mA | above 0, finite |
| `length` | length of each run, µm | above 0, on grid |
| `max_width` | widest metal and landing allowed, µm | above 0, on grid, at most 30 (Slt.c); 30 by default |
| `net` | one net name for both ends | `None` (ports `a` and `b`), or a plain name |

An unknown metal name, a `bottom` that is not below `top`, and a current, length or maximum width that is not a finite number above 0 are refused with a `LayoutError`. So is a current that needs more room than the strap has. A metal wider than `max_width` is refused with the layer, the current, its limit and the room (for example, Metal1 needs 30.005 µm for 30.001 mA, and the strap has room for 30 µm). An array whose landing would be larger than `max_width` is refused with the via, the cut count and the landing it needs. The default maximum is Slt.c, the widest metal that needs no slit. A kit figure that is missing or garbled ends the draw with the kit's `KitError`.

| Port | Layer | Place |
|---|---|---|
| `a` | `bottom` | free end of the lower run |
| `b` | `top` | free end of the upper run |

With `net=None` both ends are labelled `a` and `b`, and the subcircuit is `.subckt NAME a b` with no device. With `net` given, both ends are labelled with that one net and the subcircuit has that single port. The port records keep the names `a` and `b`, so that a router finds both ends either way.

### Sign-off

The strap is a wire, and sign-off's LVS does not accept it as a cell of its own. With ports `a` and `b`, the run of `signoff run` fails LVS with "the schematic holds no device", and extraction stops with "the ports a and b are shorted". A metal resistor marker (Metal3.res) over part of a run does not split the net, because Magic extracts the kit's metal resistors as ideal resistors, which sign-off treats as wire ("1 nets in the layout, 2 in the schematic"). The signed-off cells therefore take the form that a chip team gives a feed-through wire: one net with two pin shapes, labelled alike (`net="a"`). In that form DRC and extraction pass, and LVS still fails with "the schematic holds no device". The test `test_one_net_from_a_to_b` in `tests/test_via_strap.py`, which traces the drawn metal and cuts from `a` to `b` as one net, stands in for LVS of the cell alone. LVS of a strap is meaningful in the cell that uses it, where sign-off flattens the layout.

| Cell | Stack | Current | Metal widths | Cuts | Area (µm²) |
|---|---|---|---|---|---|
| `strap_1ma` | Metal1 to Metal3, 5 µm runs | 1 mA | Metal1 1.0 µm, Metal2 landing 1.0 µm, Metal3 0.5 µm | Via1 3, Via2 3 | 11.0 |
| `strap_100ma` | TopMetal1 to TopMetal2, 20 µm runs | 100 mA | TopMetal1 6.67 µm, TopMetal2 6.25 µm, landing 7.78 µm | TopVia2 10 | 371.7 |

`strap_1ma` sits exactly on a Metal1 step, so its 1.0 µm carries the full 1 mA. `strap_100ma` uses the top metals because 100 mA would need 50 µm of Metal5, over the slit limit. Both cells pass Magic's extraction with `parasitics = "rc"`. Their extracted netlists hold only the wiring capacitance (1.33 fF and 6.31 fF to the substrate), since a cell with one port has no path for a resistance.

### Hand checks

Widths and cut counts of the two cells, measured on the GDS that `gwatta.build` writes. The narrowest width is taken across the strap at every stretch along it. Command: `build/venv/bin/python -m pytest tests/test_via_strap.py -k signed_off -s`.

| Cell | Layer | Drawn | Needed by the limit |
|---|---|---|---|
| `strap_1ma` | Metal1 | 1.0 µm | 1.0 µm (1 mA at 1 mA/µm) |
| `strap_1ma` | Metal2 | 1.0 µm | 0.5 µm (1 mA at 2 mA/µm) |
| `strap_1ma` | Metal3 | 0.5 µm | 0.5 µm |
| `strap_1ma` | Via1, Via2 | 3 cuts each | 3 (1 mA at 0.4 mA a cut) |
| `strap_100ma` | TopMetal1 | 6.67 µm | 6.67 µm (100 mA at 15 mA/µm) |
| `strap_100ma` | TopMetal2 | 6.25 µm | 6.25 µm (100 mA at 16 mA/µm) |
| `strap_100ma` | TopVia2 | 10 cuts | 10 (100 mA at 10 mA a cut) |

The steps are checked on both sides in the same way. Just under a step the strap keeps its width or count, and just over it one more grid step of width or one more cut is drawn (for example, Metal1 is 0.16 µm at 0.359 mA and 0.365 µm at 0.361 mA, and TopVia2 has 10 cuts at 99.99 mA and 11 at 100.01 mA). Command: `build/venv/bin/python -m pytest tests/test_via_strap.py -k "step" -s`.

## Signed-off cells

`signoff/primitives.toml` holds one cell of each kind that is drawn, built by `python3 -m gwatta.build` into `build/gds`, with a schematic written by hand in `design/`. `make` runs DRC, LVS and extraction on each, with wire resistance on every cell but `rppd_2k`, whose extraction keeps capacitance only because Magic's resistance extraction needs a MOS to anchor on.

| Cell | Contents | Area (µm²) |
|---|---|---|
| `sw_lv_small` | 4 × 2 µm `sg13_lv_nmos` in a p+ ring | 43.0 |
| `sw_hv_small` | 4 × 2 µm `sg13_hv_nmos` in a p+ ring | 56.4 |
| `sw_pmos_small` | 4 × 2 µm `sg13_lv_pmos` in an n+ ring | 48.8 |
| `cascode_full` | 100 × 10 µm lv in 2 rows under 200 × 10 µm hv in 4 rows, 8 µm spines | 4996 |
| `inv_small` | 2 × 2 µm nmos, 3 × 2 µm pmos (P/N 1.5) | 97.4 |
| `inv_last` | 120 × 10 µm nmos, 176 × 10 µm pmos in 4 rows each, the last driver stage of `pa_core` | 3104 |
| `rppd_2k` | 2 kΩ rppd, 2 µm wide, 3 legs and 2 bends, with a p+ tie | 60.9 |
| `cmim_4` | 2 × 2 units of 10 × 10 µm | 605.2 |
| `cmim_decap` | 5 × 3 units of 75 × 75 µm, 126.7 pF | 87798 |
| `strap_1ma` | Metal1 to Metal3 at 1 mA, 5 µm runs | 11.0 |
| `strap_100ma` | TopMetal1 to TopMetal2 at 100 mA, 20 µm runs | 371.7 |

Areas are signoff's `CELL.area_um2` from `signoff run signoff/primitives.toml`. The two straps end OPEN in LVS, on the `tool:` rows of `signoff/pending`, because signoff's LVS refuses a cell whose schematic holds no device (see "via_strap"). Every other cell passes DRC, LVS and extraction.

Two more benches hold the passive cells to their design values. `benches/rppd_dc.sp` forces 10 µA into `rppd_2k`, and its row holds 1960 to 2040 Ω at tt, because the resistor's corners move the value by about 10 %. `benches/cmim_cap.sp` drives both arrays at 1 MHz with the bottom plates grounded, and its row holds `cmim_decap` at 100 pF or more at every corner. `cmim_4` is reported only.

| Figure | tt | ss (wcs) | ff (bcs) |
|---|---|---|---|
| `rppd_2k`, Ω | 1999.5 | not run | not run |
| `cmim_decap`, pF | 126.88 | 139.59 | 114.20 |
| `cmim_4`, fF | 613.9 | 674.1 | 553.8 |

Figures from `signoff sim signoff/primitives.toml cap --corner CORNER` and `signoff run signoff/primitives.toml`.

### Pictures

The pictures are generated by `make pictures`, which builds the cells and runs `tools/render.py`. It draws each GDS with KLayout and the kit's layer properties, with the marker layers (Substrate, PolyRes, EXTBlock, TEXT) hidden.

| Cell | Picture |
|---|---|
| `inv_small` | ![inv_small](pictures/inv_small.png) |
| `inv_last` | ![inv_last](pictures/inv_last.png) |
| `rppd_2k` | ![rppd_2k](pictures/rppd_2k.png) |
| `cmim_4` | ![cmim_4](pictures/cmim_4.png) |
| `cmim_decap` | ![cmim_decap](pictures/cmim_decap.png) |
| `strap_1ma` | ![strap_1ma](pictures/strap_1ma.png) |
| `strap_100ma` | ![strap_100ma](pictures/strap_100ma.png) |

The bench `benches/ron.sp` measures the on-resistance of `cascode_full` with the lv gate at vdd, the hv gate at 1.5 vdd and 0.1 V on the drain, once on the extracted netlist and once on the bare devices. The primitives' own limit holds the ratio of the two at 1.25 or less, so that the wiring adds at most a quarter to the devices' on-resistance.

| Corner | Extracted (Ω) | Bare devices (Ω) | lv share, extracted (Ω) | Ratio |
|---|---|---|---|---|
| tt | 2.160 | 1.849 | 0.783 | 1.168 |
| ss | 3.496 | 3.183 | 1.083 | 1.098 |
| ff | 1.573 | 1.264 | 0.665 | 1.245 |

Figures from `signoff sim signoff/primitives.toml ron` and the same with `--schematic`, run at commit f5488f2. The bare lv share at tt, 0.611 Ω for 1000 µm, agrees with the 621 Ω·µm that the plan gives for `sg13_lv_nmos` at a gate voltage of 1.2 V.

The ratio at ff has little margin. Most of the remaining wiring resistance of the lv rows sits in the vias where the Metal3 bars cross the Metal2 strips (20 Ω a cut, two or three cuts at each crossing) and in the diffusion contacts, so a lower figure needs more cuts per finger rather than wider metal. The strap widths have not yet been checked against the kit's current density, which comes with the strap check.
