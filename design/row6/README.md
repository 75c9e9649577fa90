# Row 6 attempts

These files record the design points of the row 6 study (`doc/row6_study.md`), each as written by the command in its first lines. They are kept for reference and are not made again. The code that wrote them left the tree when attempt 4 became `pa_core`, and commit 17f0e83 is the last one that holds it (`git show 17f0e83:gwatta/sizing.py` for attempts 1 to 3, `git show 17f0e83:gwatta/studies/attempt4.py` for attempt 4). The schematic and benches of attempts 2 and 4 are those of `design/pa_core.spice`, `benches/steady.sp` and `benches/gate.sp` at that commit.

| File | Holds |
|---|---|
| `attempt1.sizing.toml`, `attempt1.spice` | Attempt 1: the plan's first cascode (lv under hv, both bulks on vss), sized for drain efficiency |
| `attempt2_start.sizing.toml`, `attempt2.sizing.toml` | Attempt 2: the same stack traded against the row 6 peaks; its start point and its result |
| `attempt3.sizing.toml` | Attempt 3: attempt 2 with the cascode gate following its drain |
| `attempt4_start.toml`, `attempt4.toml` | Attempt 4: three sg13_lv_nmos a half, the upper two in isolated p-wells; its start and its result, which `pa_core` now uses |

The knobs of `attempt4.toml` are the start of `make sizing`, and `design/pa_core.sizing.toml` holds them with the figures of the current benches.
