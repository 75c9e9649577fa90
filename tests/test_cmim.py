# MIM capacitor array

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from spicelib import RawRead

from conftest import run_ngspice
from gwatta import build, kit as kitdata
from gwatta.kit import Kit, KitError
from gwatta.layout import cmim_array
from gwatta.layout.geometry import LayoutError, new_layout

ROOT = Path(__file__).resolve().parent.parent
WIP = ROOT / "build" / "wip" / "test_cmim"
CAP = "libs.tech/ngspice/models"
FREQUENCY = 1e6

# SG13G2 Process Specification, section 2.12: specific area and perimeter capacitance
SPEC_AREA = 1.5e-15
SPEC_PERIMETER = 40e-18


@pytest.fixture(scope="module")
def kit():
    return kitdata.default()


def region(cell, kit, name, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# unit count and plate straps
STRAPS = [("TopMetal1", "Metal5"), ("TopMetal2", "Metal5"), ("TopMetal1", "Metal4"), ("TopMetal2", "Metal4")]


@pytest.mark.parametrize("top_metal, bottom_metal", STRAPS)
def test_units_and_straps(kit, top_metal, bottom_metal):
    array = cmim_array.draw(12.0, 8.0, 3, 2, top_metal, bottom_metal)
    units = list(region(array.cell, kit, "MIM").each())
    print(f"{top_metal} over {bottom_metal}: {len(units)} MIM units")
    assert len(units) == 6
    for unit in units:
        box = unit.bbox()
        assert (box.width(), box.height()) == (12000, 8000)

    # check the Vmim cuts on every unit
    cuts = region(array.cell, kit, "Vmim")
    for unit in units:
        inside = cuts & db.Region(unit)
        assert not inside.is_empty() and (inside ^ cuts.interacting(db.Region(unit))).is_empty()

    # check each strap is one shape over every unit
    for metal in (top_metal, bottom_metal):
        strap = region(array.cell, kit, metal)
        print(f"  {metal}: {strap.count()} shape")
        assert strap.count() == 1
        for unit in units:
            if metal in ("TopMetal1", "Metal5"):
                assert (db.Region(unit) - strap).is_empty(), f"{metal} leaves part of {unit.bbox()} uncovered"

    # check the plates between a unit and its strap
    if top_metal == "TopMetal2":
        plates = list(region(array.cell, kit, "TopMetal1").each())
        landed = region(array.cell, kit, "TopVia2") & region(array.cell, kit, "TopMetal2")
        assert len(plates) == 6
        assert all(not (landed & db.Region(plate)).is_empty() for plate in plates)
    if bottom_metal == "Metal4":
        plates = list(region(array.cell, kit, "Metal5").each())
        landed = region(array.cell, kit, "Via4") & region(array.cell, kit, "Metal4")
        assert len(plates) == 6
        assert all(not (landed & db.Region(plate)).is_empty() for plate in plates)

    # check the pins and that no PWell block turns a unit into an rfcmim
    assert array.ports["top"].layer == top_metal and array.ports["bottom"].layer == bottom_metal
    assert region(array.cell, kit, "PWell", "block").is_empty()
    assert array.spice.count(f" top bottom {cmim_array.DEVICE} w=12u l=8u") == 6


def test_schematics_match_the_build():
    for name in ("cmim_4", "cmim_decap"):
        built = build.PRIMITIVES[name](new_layout()).spice
        drawn = re.findall(r"^X\S+ (.*)$", built, re.M)
        written = re.findall(r"^X\S+ (.*)$", (ROOT / "design" / f"{name}.spice").read_text(), re.M)
        print(f"{name}: {len(written)} units in design/{name}.spice")
        assert sorted(drawn) == sorted(written)


# unit size against the rule limits
@pytest.mark.parametrize("arguments", [
    dict(width=1.14, length=1.145),
    dict(width=75.0, length=75.0),
    dict(width=1.14, length=4934.0),
    dict(width=1.78, length=2.24, rows=2, top_metal="TopMetal2"),
    dict(width=1.78, length=1.78, rows=1, top_metal="TopMetal2"),
])
def test_takes_the_limits(kit, arguments):
    arguments = {"columns": 2, "rows": 1} | arguments
    print(f"draw {arguments}")
    array = cmim_array.draw(**arguments)
    assert region(array.cell, kit, "MIM").count() == arguments["columns"] * arguments["rows"]


@pytest.mark.parametrize("arguments, words", [
    (dict(width=1.135, length=10.0), "unit width = 1.135 um; it must be at least 1.14"),
    (dict(width=10.0, length=1.135), "unit length = 1.135 um; it must be at least 1.14"),
    (dict(width=1.14, length=1.14), r"under 1.3 um2 \(MIM.f\)"),
    (dict(width=75.0, length=75.005), r"over 5625 um2 \(MIM.g\)"),
    (dict(width=1.14, length=4934.215), r"over 5625 um2 \(MIM.g\)"),
    (dict(width=1.775, length=2.24, rows=2, top_metal="TopMetal2"), "under 1.78 um, the narrowest"),
    (dict(width=1.78, length=2.235, rows=2, top_metal="TopMetal2"), "under 2.24 um, the shortest"),
    (dict(width=1.78, length=1.775, rows=1, top_metal="TopMetal2"), "under 1.78 um, the shortest"),
])
def test_refuses_sizes_outside_the_rules(arguments, words):
    arguments = {"columns": 2, "rows": 1} | arguments
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        cmim_array.draw(**arguments)


def test_total_area_within_the_chip_recommendation(kit):
    budget = kit.rule("Mim_gR")
    units = math.floor(budget / 5625)
    print(f"MIM.gR {budget} um2: {units} units of 75 x 75 um fit")
    cmim_array.check(75.0, 75.0, units, 1, kit=kit)
    with pytest.raises(LayoutError, match="MIM.gR"):
        cmim_array.check(75.0, 75.0, units + 1, 1, kit=kit)


@pytest.mark.parametrize("arguments, words", [
    (dict(columns=2.5), "columns = 2.5; it must be a whole number"),
    (dict(columns=0), "columns = 0; it must be at least 1"),
    (dict(rows=-1), "rows = -1; it must be at least 1"),
    (dict(rows=True), "rows = True; it must be a whole number"),
    (dict(rows="2"), "rows = '2'; it must be a whole number"),
    (dict(width=float("nan")), "unit width = nan; it must be a finite number"),
    (dict(length=float("inf")), "unit length = inf; it must be a finite number"),
    (dict(width="10"), "unit width = '10'; it must be a number"),
    (dict(width=10.002), "off the 0.005 um grid"),
    (dict(top_metal="Metal3"), "top_metal = 'Metal3'; it must be one of TopMetal1, TopMetal2"),
    (dict(bottom_metal="TopMetal1"), "bottom_metal = 'TopMetal1'; it must be one of Metal5, Metal4"),
])
def test_refuses_bad_arguments(arguments, words):
    arguments = {"width": 10.0, "length": 10.0, "columns": 2, "rows": 2} | arguments
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=re.escape(words) if "(" not in words else words):
        cmim_array.draw(**arguments)


# model card reader
def test_model_card_against_the_process_specification(kit):
    typical = kit.cmim_model("typ")
    print(f"{typical.where}: CJ {typical.area:g} F/um2, CJSW {typical.perimeter:g} F/um")
    assert typical.area == pytest.approx(SPEC_AREA, rel=1e-9)
    assert typical.perimeter == pytest.approx(SPEC_PERIMETER, rel=1e-9)
    for corner, scale in (("bcs", 0.9), ("wcs", 1.1)):
        assert kit.cmim_model(corner).area == pytest.approx(scale * typical.area, rel=1e-9)


@pytest.fixture
def copy(tmp_path, kit):
    """The kit's capacitor corner and model files alone in a copy; returns (pdk_root, models folder)."""
    folder = tmp_path / kit.name / CAP
    folder.mkdir(parents=True)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(kit.root / CAP / name, folder / name)
    return tmp_path, folder


def garble(path, pattern, new):
    text = path.read_text()
    changed, count = re.subn(pattern, new, text, count=1)
    assert count == 1, f"{pattern} not in {path}"
    path.write_text(changed)


@pytest.mark.parametrize("file, pattern, new, words", [
    ("capacitors_mod.lib", r"CJSW=40E-18", "", "has no CJSW"),
    ("capacitors_mod.lib", r"CJ=cap_carea", "CJ=cap_area", "'cap_area' is not a number"),
    ("capacitors_mod.lib", r"CJSW=40E-18", "CJSW=4O", "'4O' is not a number"),
    ("capacitors_mod.lib", r"\.model cmim_core", ".model cmim_kern", "no .model cmim_core"),
    ("cornerCAP.lib", r"(\.LIB cap_typ\s*\n\.param cap_carea = )1\.5E-15", r"\g<1>1.5E-15*", "not a number"),
    ("cornerCAP.lib", r"(\.LIB cap_typ\s*\n\.param cap_carea = )1\.5E-15", r"\g<1>-1.5E-15", "must be positive"),
])
def test_garbled_model_fails(copy, file, pattern, new, words):
    root, folder = copy
    garble(folder / file, pattern, new)
    print(f"{file}: {pattern} -> {new!r}")
    with pytest.raises(KitError, match=re.escape(words)):
        Kit(pdk_root=root).cmim_model("typ")


def test_missing_model_file_fails(copy):
    root, folder = copy
    (folder / "capacitors_mod.lib").unlink()
    with pytest.raises(KitError, match="kit file missing: .*capacitors_mod.lib"):
        Kit(pdk_root=root).cmim_model("typ")


# capacitance by ngspice
def ac_deck(kit, cell_file, cell):
    path, section = kit.corner_lib("cap", "typ")
    return (f"* {cell} at {FREQUENCY:g} Hz, bottom grounded\n"
            f".lib {path} {section}\n"
            f".include {Path(cell_file).name}\n"
            f"Xdut top 0 {cell}\n"
            f"Vtop top 0 dc 0 ac 1\n"
            f".control\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"write ac.raw\n"
            f".endc\n.end\n")


def measured_capacitance(raw_path):
    """Capacitance seen from the top port, in F: the source's current over j omega for 1 V."""
    raw = RawRead(raw_path, verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    key = next((names[name] for name in ("i(vtop)", "vtop#branch") if name in names), None)
    if key is None:
        pytest.fail(f"{raw_path} holds no current of Vtop; it holds {', '.join(names.values())}")
    current = np.asarray(raw.get_trace(key).get_wave(0))[0]
    return -current.imag / (2 * math.pi * FREQUENCY)


def test_unit_capacitance_by_hand_and_ngspice(kit, tmp_path):
    width, length = 20.0, 7.5
    unit = cmim_array.draw(width, length, 1, 1, name="cmim_unit")
    cell_file = tmp_path / "cell" / "cmim_unit.spice"
    cell_file.parent.mkdir()
    cell_file.write_text(unit.spice)

    typical = kit.cmim_model("typ")
    by_hand = typical.area * width * length + 2 * typical.perimeter * (width + length)
    run = tmp_path / "run"
    run.mkdir()
    simulated = measured_capacitance(run_ngspice(run, ac_deck(kit, cell_file, "cmim_unit"), cell_file, "ac.raw"))
    print(f"{width} x {length} um unit: area term {typical.area * width * length * 1e15:.4f} fF, "
          f"perimeter term {2 * typical.perimeter * (width + length) * 1e15:.4f} fF")
    print(f"  by hand {by_hand * 1e15:.4f} fF, model() {typical.capacitance(width, length) * 1e15:.4f} fF, "
          f"ngspice {simulated * 1e15:.4f} fF")
    by_specification = SPEC_AREA * width * length + 2 * SPEC_PERIMETER * (width + length)
    print(f"  by the process specification's figures {by_specification * 1e15:.4f} fF")
    assert typical.capacitance(width, length) == pytest.approx(by_hand, rel=1e-12)
    assert simulated == pytest.approx(by_hand, rel=0.01)
    assert simulated == pytest.approx(by_specification, rel=0.01)


def signoff_extract(cell):
    """Build the cell and extract it with signoff on a configuration of its own; the netlist's path."""
    environment = os.environ | {"PATH": f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"}
    for tool in ("signoff", "magic", "netgen", "klayout", "ngspice"):
        if shutil.which(tool, path=environment["PATH"]) is None:
            pytest.fail(f"{tool} is not on PATH")
    WIP.mkdir(parents=True, exist_ok=True)
    build.write(cell, build.PRIMITIVES[cell], WIP)
    config = WIP / f"{cell}.toml"
    config.write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n'
        + "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "{name}"\nvdd = {vdd}\ntemp = {temp}\n'
                  f'res = "{spread}"\ncap = "{spread}"\n'
                  for name, vdd, temp, spread in (("tt", 1.2, 27, "typ"), ("ss", 1.08, 125, "wcs"),
                                                  ("ff", 1.32, -40, "bcs")))
        + f'\n[library]\ncells = ["{cell}"]\nlayout = "{WIP.relative_to(ROOT)}/{{cell}}.gds"\n'
          f'schematic = "design/{{cell}}.spice"\nparasitics = "rc"\n')
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=600)
    print(f"  signoff extract {cell}: exit {run.returncode}")
    if run.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract {cell} failed with exit {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return netlist


def wiring_capacitance(netlist, port="top"):
    """Sum of the extracted capacitors from a piece of the port's net to any other net, in F."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C":
            on_port = [word == port or word.startswith(f"{port}__") for word in words[1:3]]
            if sum(on_port) == 1:
                total += float(words[3])
    return total


@pytest.mark.parametrize("cell, width, length, units", [("cmim_4", 10.0, 10.0, 4), ("cmim_decap", 75.0, 75.0, 15)])
def test_array_capacitance_after_extraction(kit, tmp_path, cell, width, length, units):
    netlist = signoff_extract(cell)
    devices = re.findall(rf"^X\S+ .* {cmim_array.DEVICE} (.*)$", netlist.read_text(), re.M | re.I)
    print(f"  {len(devices)} extracted {cmim_array.DEVICE}: {sorted(set(devices))}")
    assert len(devices) == units
    assert all(sorted(device.split()) == sorted([f"w={width:g}u", f"l={length:g}u"]) for device in devices)

    # compare the AC run with the units plus the top net's wiring
    run = tmp_path / "run"
    run.mkdir()
    simulated = measured_capacitance(run_ngspice(run, ac_deck(kit, netlist, cell), netlist, "ac.raw"))
    unit_sum = cmim_array.capacitance(width, length, units, 1, kit)
    wiring = wiring_capacitance(netlist)
    error = simulated / (unit_sum + wiring) - 1
    print(f"  units {unit_sum * 1e15:.2f} fF + wiring {wiring * 1e15:.2f} fF = {(unit_sum + wiring) * 1e15:.2f} fF; "
          f"ngspice {simulated * 1e15:.2f} fF ({100 * error:+.3f} %)")
    assert abs(error) < 0.01
    assert wiring / unit_sum < 0.02
