# Margins over mismatch: header, seeds, table and command

import re
import shutil
from pathlib import Path

import pytest

from gwatta import bench, cli, measure, sizing
from gwatta.bench import ROOMS, RunError
from gwatta.studies import margins

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "pa_core.sizing.toml"
WELL = margins.WELL


# header
def test_header_without_a_seed_is_the_nominal_corner():
    corner = bench.corners()["ff_cold_high"]
    text = bench.header(corner, 0.6, "/models")
    print(text)
    assert text == ("* ff_cold_high, k_half 0.6\n"
                    ".lib /models/cornerMOSlv.lib mos_ff\n"
                    ".lib /models/cornerMOShv.lib mos_ff\n"
                    ".lib /models/cornerRES.lib res_bcs\n"
                    ".lib /models/cornerCAP.lib cap_bcs\n"
                    ".lib /models/cornerDIO.lib dio_ff\n"
                    ".temp -40\n"
                    ".param vdd=1.32\n"
                    ".param vdd_pa=1.65\n"
                    ".param supply_scale=1.1\n"
                    ".param k_half=0.6\n"
                    ".include cells.spice\n")


def test_header_with_a_seed_takes_the_mismatch_sections():
    corner = bench.corners()["ff_hot_high"]
    nominal = bench.header(corner, 0.6, "/models").splitlines()
    sampled = bench.header(corner, 0.6, "/models", seed=7).splitlines()
    print("\n".join(sampled))
    assert sampled[1:6] == [".lib /models/cornerMOSlv.lib mos_ff_mismatch",
                            ".lib /models/cornerMOShv.lib mos_ff_mismatch",
                            ".lib /models/cornerRES.lib res_bcs_mismatch",
                            ".lib /models/cornerCAP.lib cap_bcs_mismatch",
                            ".lib /models/cornerDIO.lib dio_ff"]
    assert sampled[6] == ".option seed=7"
    assert sampled[7:] == nominal[6:]
    assert bench.header(corner, 0.6, "/models", seed=0).count(".option seed=0") == 1


@pytest.mark.parametrize("seed", [-1, 1.5, True, "3"])
def test_header_refuses_a_seed_that_is_not_a_whole_number(seed):
    with pytest.raises(RunError):
        bench.header(bench.corners()["tt"], 0.0, "/models", seed=seed)


def test_every_mismatch_section_is_in_the_kit():
    models = bench.models_folder()
    for corner in bench.corners().values():
        for line in bench.header(corner, 0.0, models, seed=1).splitlines():
            if line.startswith(".lib "):
                _, path, section = line.split()
                sections = re.findall(r"^\s*\.lib\s+(\S+)", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
                print(f"  {corner['name']}: {Path(path).name} {section}")
                assert section in sections


# seeds
DEVICE = """* one lv nmos
Vd d 0 0.1
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.control
op
print i(Vd)
.endc
.end
"""


def drain_current(folder, seed):
    """Drain current of one small lv nmos at ff_cold_high as ngspice prints it, with the mismatch of `seed`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* no cells\n")
    text = bench.header(bench.corners()["ff_cold_high"], 0.6, bench.models_folder(), seed) + DEVICE.split("\n", 1)[1]
    found = re.findall(r"^i\(vd\)\s*=\s*(\S+)", bench.ngspice(folder, text), re.MULTILINE)
    assert len(found) == 1, f"no drain current in {folder}/run.log"
    print(f"  {margins.label(seed)}: i(vd) = {found[0]}")
    return found[0]


def test_a_seed_draws_its_own_mismatch_and_repeats_it(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    first = drain_current(tmp_path / "first", 1)
    second = drain_current(tmp_path / "second", 2)
    again = drain_current(tmp_path / "again", 1)
    assert again == first
    assert abs(float(second) / float(first) - 1) > 1e-4


# table
def run_figures(room=0.05, device="XMcs_p", well=0.02, wells=None, instant=1e-9):
    rooms = {figure: measure.Room(room, device, "sg13_lv_nmos", 1.5, instant) for figure in ROOMS}
    wells = wells or {"well_xiso1_p_over_nside_v": well, "well_xiso2_n_over_nside_v": well / 2}
    return {"rooms": rooms, "wells": {WELL: max(wells.values()), **wells}}


def found_of(nominal, *samples, corners=margins.FAST):
    found = {}
    for corner in corners:
        found[(corner, None)] = nominal
        for index, figures in enumerate(samples):
            found[(corner, 1 + index)] = figures
    return found


def row(text, corner, figure):
    lines = [line for line in text.splitlines() if line.startswith(f"| {corner} | {figure} |")]
    assert len(lines) == 1, f"no single row of {figure} at {corner}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_table_picks_the_least_room_in_either_order():
    for order in ((0.03, 0.01, 0.02), (0.01, 0.03, 0.02), (0.02, 0.03, 0.01)):
        samples = [run_figures(room=value, device=f"XM{index}") for index, value in enumerate(order)]
        text = margins.table(found_of(run_figures(room=0.04), *samples))
        print(text)
        least = order.index(0.01)
        for corner in margins.FAST:
            for figure in ROOMS:
                cells = row(text, corner, figure)
                assert cells[3:7] == ["0.0400", "0.0100", f"XM{least}", str(1 + least)]
                assert cells[8] == "0.0200"


def test_table_picks_the_largest_well_in_either_order():
    for order in ((0.05, 0.09, 0.07), (0.09, 0.05, 0.07), (0.07, 0.05, 0.09)):
        samples = [run_figures(wells={"well_xiso1_p_over_nside_v": value, "well_xiso2_p_over_nside_v": value - 0.01})
                   for value in order]
        text = margins.table(found_of(run_figures(well=0.06), *samples))
        print(text)
        largest = order.index(0.09)
        cells = row(text, "ff_hot_high", WELL)
        assert cells[3:7] == ["0.0600", "0.0900", "xiso1_p", str(1 + largest)]
        assert cells[8] == "0.0700"


def test_table_names_the_well_that_sets_the_largest_peak():
    wells = {"well_xiso1_p_over_nside_v": 0.01, "well_xiso2_n_over_nside_v": 0.03}
    text = margins.table(found_of(run_figures(), run_figures(wells=wells)))
    assert row(text, "ff_cold_high", WELL)[4:6] == ["0.0300", "xiso2_n"]


def test_table_sets_a_room_below_zero_in_bold():
    text = margins.table(found_of(run_figures(room=0.0), run_figures(room=-0.001), run_figures(room=0.0),
                                          run_figures(room=0.0)))
    print(text)
    cells = row(text, "ff_cold_high", "vgs_room_v")
    assert cells[3] == "0.0000" and cells[4] == "**-0.0010**" and cells[8] == "0.0000"


def test_table_sets_a_well_above_its_allowance_in_bold():
    text = margins.table(found_of(run_figures(well=0.1), run_figures(well=0.1001), run_figures(well=0.1),
                                          run_figures(well=0.1)))
    print(text)
    cells = row(text, "ff_cold_high", WELL)
    assert cells[3] == "0.1000" and cells[4] == "**0.1001**" and cells[8] == "0.1000"


def test_table_refuses_a_missing_figure():
    broken = run_figures()
    del broken["rooms"]["vds_room_v"]
    with pytest.raises(RunError, match="seed 2 has no vds_room_v"):
        margins.table(found_of(run_figures(), run_figures(), broken))
    broken = run_figures()
    del broken["wells"][WELL]
    with pytest.raises(RunError, match=f"nominal has no {WELL}"):
        margins.table(found_of(broken, run_figures()))


def test_table_refuses_a_corner_without_its_nominal_run_or_samples():
    with pytest.raises(RunError, match="no nominal run"):
        margins.table({("ff_cold_high", 1): run_figures()})
    with pytest.raises(RunError, match="no sampled run"):
        margins.table({("ff_cold_high", None): run_figures()})
    with pytest.raises(RunError):
        margins.table({})


# figures of one run
def rooms_of(value=0.05):
    return {figure: measure.Room(value, "XMcs_p", "sg13_lv_nmos", 1.5, 1e-9) for figure in ROOMS}


def test_a_run_without_a_figure_fails():
    with pytest.raises(RunError, match=WELL):
        margins.collect(rooms_of(), {"idle_ma": 0.0})
    rooms = rooms_of()
    del rooms["vsb_room_v"]
    with pytest.raises(RunError, match="vsb_room_v"):
        margins.collect(rooms, {WELL: 0.01})
    with pytest.raises(RunError, match="vgs_room_v"):
        margins.collect(rooms_of() | {"vgs_room_v": measure.Room(float("nan"), "XM", "sg13_lv_nmos", 1.5, 0.0)},
                        {WELL: 0.01})


def test_a_run_keeps_its_rooms_and_wells():
    found = margins.collect(rooms_of(), {WELL: 0.02, "well_xiso1_p_over_nside_v": 0.02, "idle_ma": 0.0})
    assert set(found["rooms"]) == set(ROOMS)
    assert found["wells"] == {WELL: 0.02, "well_xiso1_p_over_nside_v": 0.02}


# runs, with ngspice and the raw reader replaced
@pytest.fixture
def fake_runs(monkeypatch):
    """bench.simulate and measure.room_devices replaced: seeds listed in `failing` fail, those in
    `idling` draw 5 mA before any drive. Each run leaves a steady.raw."""
    settings = {"failing": set(), "idling": set()}

    def simulate(folder, cells, deck, corner, k_half, models, seed=None):
        if seed in settings["failing"]:
            raise RunError(f"ngspice failed in {folder} (exit 1)")
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "steady.raw").write_text("raw")
        (Path(folder) / "run.sp").write_text(bench.header(corner, k_half, models, seed))
        return {"idle_ma": 5.0 if seed in settings["idling"] else 0.0, WELL: 0.02,
                "well_xiso1_p_over_nside_v": 0.02}

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(measure, "room_devices", lambda raw, deck, cells: rooms_of())
    return settings


def test_run_gives_the_nominal_run_and_every_sample(fake_runs, tmp_path):
    knobs, _ = sizing.load(SIZING)
    found = margins.run(knobs, 2, 5, 1, tmp_path, corners=("ff_cold_high",))
    print(sorted(found, key=str))
    assert set(found) == {("ff_cold_high", None), ("ff_cold_high", 5), ("ff_cold_high", 6)}
    assert (tmp_path / "ff_cold_high_seed_6" / "steady.raw").is_file()
    assert ".option seed=6" in (tmp_path / "ff_cold_high_seed_6" / "run.sp").read_text()


def test_run_removes_the_raw_files_only_on_request(fake_runs, tmp_path):
    knobs, _ = sizing.load(SIZING)
    margins.run(knobs, 1, 1, 1, tmp_path, corners=("ff_cold_high",), keep=False)
    assert not list(tmp_path.glob("*/steady.raw")) and len(list(tmp_path.glob("*/run.sp"))) == 2


def test_a_failed_sample_fails_the_run(fake_runs, tmp_path):
    knobs, _ = sizing.load(SIZING)
    fake_runs["failing"].add(2)
    with pytest.raises(RunError, match="ff_hot_high, seed 2 failed: ngspice failed"):
        margins.run(knobs, 2, 1, 1, tmp_path, corners=("ff_hot_high",))


def test_a_sample_that_idles_above_the_limit_fails_the_run(fake_runs, tmp_path):
    knobs, _ = sizing.load(SIZING)
    fake_runs["idling"].add(1)
    with pytest.raises(RunError, match="seed 1 failed: .*false operating point"):
        margins.run(knobs, 1, 1, 1, tmp_path, corners=("ff_hot_high",))


@pytest.mark.parametrize("samples, seed", [(0, 1), (-2, 1), (1.5, 1), (1, -1)])
def test_run_refuses_a_bad_sample_count_or_seed(fake_runs, tmp_path, samples, seed):
    knobs, _ = sizing.load(SIZING)
    with pytest.raises(RunError, match="samples" if samples != 1 else "seed"):
        margins.run(knobs, samples, seed, 1, tmp_path)
    assert not list(tmp_path.iterdir())


# command
@pytest.fixture
def no_runs(monkeypatch):
    def reached(args):
        raise AssertionError(f"gwatta {args.command} started with {vars(args)}")

    monkeypatch.setattr(cli, "mismatch_margins", reached)


@pytest.mark.parametrize("arguments, message", [
    (["--samples", "0"], "--samples 0 is below 1"),
    (["--samples", "1001"], "--samples 1001 is above 1000"),
    (["--seed", "-1"], "--seed -1 is below 0"),
    (["--jobs", "0"], "--jobs 0 is below 1"),
    (["--jobs", "65"], "--jobs 65 is above 64"),
    (["--table", ""], "--table is empty"),
    (["--table", "{folder}"], "--table {folder} is a folder"),
    (["--work", ""], "--work is empty"),
    (["--work", "{file}"], "--work {file} is a file"),
])
def test_a_bad_value_ends_with_exit_code_2_and_names_it(no_runs, capsys, tmp_path, arguments, message):
    names = {"folder": tmp_path, "file": tmp_path / "taken.txt"}
    names["file"].write_text("taken\n")
    arguments = ["margins", "--sizing", str(SIZING)] + [word.format(**names) for word in arguments]
    code = cli.main(arguments)
    error = capsys.readouterr().err.strip().splitlines()[-1]
    print(f"  gwatta {' '.join(arguments)}: exit {code}, {error}")
    assert code == 2
    assert error == f"gwatta margins: {message.format(**names)}"


def test_a_missing_sizing_file_ends_with_exit_code_2(no_runs, capsys, tmp_path):
    code = cli.main(["margins", "--sizing", str(tmp_path / "absent.toml")])
    print(f"  exit {code}")
    assert code == 2 and "--sizing" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, expected", [
    (["--samples", "1", "--seed", "0", "--jobs", "1"], {"samples": 1, "seed": 0, "jobs": 1}),
    (["--samples", "1000", "--jobs", "64"], {"samples": 1000, "jobs": 64}),
    (["--table", "{folder}/table.md", "--work", "{folder}/runs"], {"table": "{folder}/table.md"}),
])
def test_values_just_inside_the_bounds_pass_the_check(tmp_path, arguments, expected):
    arguments = ["margins", "--sizing", str(SIZING)] + [word.format(folder=tmp_path) for word in arguments]
    args = cli.command_line().parse_args(arguments)
    cli.check(args)
    print(f"  gwatta {' '.join(arguments)}: passes")
    for key, value in expected.items():
        assert getattr(args, key) == (value.format(folder=tmp_path) if isinstance(value, str) else value), key


def test_the_defaults_pass_the_check(monkeypatch):
    monkeypatch.chdir(ROOT)
    args = cli.command_line().parse_args(["margins"])
    print(f"  gwatta margins with its defaults: {vars(args)}")
    cli.check(args)
    assert (args.samples, args.seed, args.jobs, args.work, args.table) == (20, 1, 4, "build/margins", None)
