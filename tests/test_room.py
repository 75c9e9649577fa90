# Room of every MOS under its own type's maxima

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from conftest import run_ngspice
from gwatta import bench, measure
from gwatta.kit import Kit
from gwatta.measure import MeasureError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "room"
SOURCES = CASES / "room_sources.spice"
DEVICES = CASES / "room_devices.spice"
DECK = CASES / "room_steady.sp"
SCHEMATIC = REPO / "design" / "pa_core.spice"
STEADY = REPO / "benches" / "steady.sp"
POST = REPO / "benches" / "post.py"

# The specification's maxima by type, row 6, typed here rather than read from the kit
TABLE = {
    "sg13_lv_nmos": {"ds": 1.5, "gd": 1.6, "gs": 1.6, "gb": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_lv_pmos": {"ds": 1.5, "gd": 1.6, "gs": 1.6, "gb": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_hv_nmos": {"ds": 3.0, "gd": 3.0, "gs": 3.0, "gb": 3.0, "db": 1.6, "sb": 1.6},
}

# Rooms of room_devices.spice by hand, from the sources of room_sources.spice and
# room_steady.sp: d_a peaks at 1.501 V, d_b 1.45 V, d_c 1.2 V, d_h 2.9 V, g is 0.3 V and
# b_h 1.4 V. Per pair: (room, device, instant in ns). XMa sets gs and gb on a tie with XMb
# and XMc, being first; XMh's db is 1.5 V from d_h over b_h, 0.1 V of room.
BY_HAND = {
    "vds_room_v": (1.5 - 1.501, "XMa", 1.2),
    "vgd_room_v": (1.6 - 1.201, "XMa", 1.2),
    "vgs_room_v": (1.6 - 0.3, "XMa", 0.0),
    "vgb_room_v": (1.6 - 0.3, "XMa", 0.0),
    "vdb_room_v": (1.6 - 1.501, "XMa", 1.2),
    "vsb_room_v": (1.6 - 1.4, "XMh", 0.0),
}


# cases
def cell(*names):
    """room_devices.spice with only the device lines `names`, in that order."""
    lines = DEVICES.read_text().splitlines()
    devices = {line.split()[0]: line for line in lines if line.startswith("XM")}
    head = [line for line in lines if not line.startswith(("XM", ".ends"))]
    return "\n".join(head + [devices[name] for name in names] + [".ends pa_core"]) + "\n"


@pytest.fixture(scope="module")
def nodes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("room")
    return run_ngspice(folder, DECK.read_text(), SOURCES, "room.raw")


def spec_minimum(figure):
    low, _ = bench.spec_bounds()[figure]
    assert low is not None, f"the row of {figure} has no minimum"
    return low


def show(found):
    for figure, room in found.items():
        print(f"  {figure} {room.value:+.6f} V by {room.device} ({room.model}) at {room.instant * 1e9:.3f} ns")


# hand cases
def test_every_pair_by_hand(nodes):
    found = measure.room_devices(nodes, DECK.read_text(), DEVICES.read_text())
    show(found)
    assert list(found) == list(BY_HAND)
    for figure, (value, device, instant) in BY_HAND.items():
        assert found[figure].value == pytest.approx(value, abs=1e-9), figure
        assert found[figure].device == device, figure
        assert found[figure].instant == pytest.approx(instant * 1e-9, abs=1e-15), figure


def test_lv_past_its_maximum_fails_and_hv_within_passes(nodes):
    deck, minimum = DECK.read_text(), spec_minimum("vds_room_v")

    # XMa at 1.501 V of Vds, XMh at 2.9 V, each alone and then together
    alone = {name: measure.room_devices(nodes, deck, cell(name))["vds_room_v"] for name in ("XMa", "XMh")}
    both = measure.room_devices(nodes, deck, cell("XMh", "XMa"))["vds_room_v"]
    print(f"  XMa {alone['XMa'].value:+.6f} V, XMh {alone['XMh'].value:+.6f} V, "
          f"both {both.value:+.6f} V by {both.device}; the row's minimum is {minimum} V")
    assert alone["XMa"].value == pytest.approx(-0.001, abs=1e-9) and alone["XMa"].value < minimum
    assert alone["XMh"].value == pytest.approx(0.1, abs=1e-9) and alone["XMh"].value >= minimum
    assert (both.device, both.value) == ("XMa", alone["XMa"].value)


# The larger peak is not always the least room: XMh's 2.9 V leaves more room than XMb's 1.45 V.
ORDERS = {
    "lv least, lv first": (("XMb", "XMh"), "XMb", 0.05),
    "lv least, hv first": (("XMh", "XMb"), "XMb", 0.05),
    "hv least, lv first": (("XMc", "XMh"), "XMh", 0.1),
    "hv least, hv first": (("XMh", "XMc"), "XMh", 0.1),
}


@pytest.mark.parametrize("case", ORDERS)
def test_least_room_names_its_device(nodes, case):
    names, device, value = ORDERS[case]
    found = measure.room_devices(nodes, DECK.read_text(), cell(*names))["vds_room_v"]
    print(f"  {' then '.join(names)}: vds_room_v {found.value:+.6f} V by {found.device}")
    assert found.device == device
    assert found.value == pytest.approx(value, abs=1e-9)


# refusals
def test_model_without_maxima_fails(nodes):
    # rfnmos is the LVS name of an rf device; the kit states no maxima for it
    schematic = cell("XMa", "XMc").replace(".ends", "XMr d_c g vss vss rfnmos w=1u l=0.13u ng=1\n.ends")
    with pytest.raises(MeasureError, match=r"XMr is a rfnmos, which has no voltage maxima") as error:
        measure.room_devices(nodes, DECK.read_text(), schematic)
    print(f"  {error.value}")


def test_garbled_card_fails(nodes, tmp_path):
    # Copy both cards, the hv card's VDS_MAX made garbage: XMh has no maxima left.
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    target = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    target.mkdir(parents=True)
    shutil.copy(models / "sg13g2_moslv_parm.lib", target)
    text = (models / "sg13g2_moshv_parm.lib").read_text()
    assert "VDS_MAX = 3.0" in text
    (target / "sg13g2_moshv_parm.lib").write_text(text.replace("VDS_MAX = 3.0", "VDS_MAX = 3..0", 1))

    with pytest.raises(MeasureError, match=r"XMh is a sg13_hv_nmos, which has no voltage maxima.*VDS_MAX") as error:
        measure.room_devices(nodes, DECK.read_text(), cell("XMa", "XMh"), kit=Kit(pdk_root=tmp_path))
    print(f"  {error.value}")


def test_missing_node_fails(nodes):
    schematic = cell("XMa").replace("XMa d_a g", "XMa d_z g")
    with pytest.raises(MeasureError, match=r"no vector v\(xdut\.d_z\)") as error:
        measure.room_devices(nodes, DECK.read_text(), schematic)
    print(f"  {error.value}")


@pytest.mark.parametrize("damage", ["cut in half", "header garbled"])
def test_garbled_raw_fails(nodes, tmp_path, damage):
    data = nodes.read_bytes()
    raw = tmp_path / "room.raw"
    if damage == "cut in half":
        raw.write_bytes(data[:len(data) // 2])
    else:
        raw.write_bytes(data.replace(b"No. Variables:", b"No. Varia#les:", 1))
    with pytest.raises(MeasureError) as error:
        measure.room_devices(raw, DECK.read_text(), DEVICES.read_text())
    print(f"  {damage}: {error.value}")


def test_cell_without_mos_fails(nodes):
    with pytest.raises(MeasureError, match="subcircuit pa_core holds no MOS") as error:
        measure.room_devices(nodes, DECK.read_text(), cell())
    print(f"  {error.value}")


# second calculation on the steady bench
def mos_lines(schematic):
    """(name, model, drain, gate, source, bulk) of every MOS line of pa_core, read plainly."""
    found, inside = [], False
    for line in schematic.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        assert not words[0].startswith("+"), "a continued line, which this reading does not join"
        if words[0].lower() in (".subckt", ".ends"):
            inside = words[0].lower() == ".subckt" and words[1] == "pa_core"
        elif inside and "mos" in words[-1].lower():
            assert len(words) == 6, line
            found.append((words[0], words[-1].lower(), *words[1:5]))
    return found


def rooms_by_hand(vector, devices, table, sign=1):
    """Least room of each pair with the device that sets it, the first in the file on a tie."""
    terminals = {"ds": (2, 4), "gd": (3, 2), "gs": (3, 4), "gb": (3, 5), "db": (2, 5), "sb": (4, 5)}
    found = {}
    for pair, (first, second) in terminals.items():
        least = None
        for device in devices:
            peak = np.abs(vector(device[first]) - vector(device[second])).max()
            room = sign * (table[device[1]][pair] - peak)
            if least is None or room < least[0]:
                least = (room, device[0])
        found[f"v{pair}_room_v"] = least
    return found


@pytest.fixture(scope="module")
def steady_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steady")
    corner = bench.corners()["tt"]
    print(f"\n  steady bench at tt, k_half 0, in {folder}")
    bench.run_deck(folder, SCHEMATIC.read_text(), STEADY.read_text(), corner, 0.0, bench.models_folder())
    return folder


def test_rooms_of_the_steady_bench_by_hand(steady_run):
    deck, schematic = (steady_run / "run.sp").read_text(), SCHEMATIC.read_text()
    figures, found = measure.steady_run(steady_run / "steady.raw", deck, schematic)

    # the deck's nets of pa_core's ports
    ports = next(line.split()[2:] for line in schematic.splitlines() if line.startswith(".subckt pa_core"))
    outer = next(line.split()[1:-1] for line in deck.splitlines() if line.lower().startswith("xdut "))
    outside = dict(zip(ports, outer))
    raw = RawRead(steady_run / "steady.raw", verbose=False)
    traces = {name.lower(): name for name in raw.get_trace_names()}

    def vector(net):
        name = f"v({outside[net]})" if net in outside else f"v(xdut.{net})"
        return np.asarray(raw.get_trace(traces[name.lower()]).get_wave(0)).real

    # every MOS line against the typed table
    devices = mos_lines(schematic)
    print(f"  {len(devices)} MOS lines: {', '.join(sorted({device[1] for device in devices}))}")
    hand = rooms_by_hand(vector, devices, TABLE)
    for figure, (room, device) in hand.items():
        print(f"  {figure}: measured {figures[figure]:.9f} V by {found[figure].device}, "
              f"by hand {room:.9f} V by {device}")
        assert figures[figure] == pytest.approx(room, abs=1e-9)
        assert found[figure].device == device

    # check that the comparison tells a swapped sign, and hv maxima on every lv device
    flipped = rooms_by_hand(vector, devices, TABLE, sign=-1)
    as_hv = rooms_by_hand(vector, devices, {model: TABLE["sg13_hv_nmos"] for model in TABLE})
    for figure in hand:
        assert abs(figures[figure] - flipped[figure][0]) > 1e-3
    for pair in ("ds", "gd", "gs", "gb"):
        assert abs(figures[f"v{pair}_room_v"] - as_hv[f"v{pair}_room_v"][0]) > 1e-3


def test_post_names_what_sets_each_room(steady_run):
    environment = os.environ | {"SIGNOFF_CORNER": "tt"}
    run = subprocess.run([sys.executable, str(POST), "steady", "--run", str(steady_run), "--schematic",
                          str(SCHEMATIC)], capture_output=True, text=True, timeout=120, env=environment)
    print(run.stdout + run.stderr)
    assert run.returncode == 0 and not run.stderr

    # figures as name = number, then one comment line for each room figure
    figures = {}
    notes = {}
    for line in run.stdout.splitlines():
        if line.startswith("#"):
            match = re.fullmatch(r"# (v\w\w_room_v) (\S+) V: (\S+) \((\w+)\), abs\(V(\w\w)\) .* at (\S+) ns, "
                                 r"corner tt, k_half 0", line)
            assert match, line
            notes[match.group(1)] = match
        else:
            name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
            figures[name] = float(value)
    found = measure.room_devices(steady_run / "steady.raw", (steady_run / "run.sp").read_text(),
                                 SCHEMATIC.read_text())
    assert sorted(notes) == sorted(found)
    for figure, room in found.items():
        assert notes[figure].group(3) == room.device and notes[figure].group(5) == figure[1:3]
        assert float(notes[figure].group(6)) == pytest.approx(room.instant * 1e9, abs=1e-4)
        assert figures[figure] == pytest.approx(room.value, rel=1e-5)

    # each isolated well over its n-side, and the largest of them
    wells = [name for name in figures if re.fullmatch(r"well_\w+_over_nside_v", name)]
    print(f"  wells: {', '.join(wells)}")
    assert "well_xiso1_p_over_nside_v" in wells and len(wells) == 4
    assert figures["well_over_nside_v"] == max(figures[name] for name in wells)


def test_stress_run_gives_the_row_6_figures_of_the_steady_run(steady_run):
    deck, schematic = (steady_run / "run.sp").read_text(), SCHEMATIC.read_text()
    figures, _ = measure.steady_run(steady_run / "steady.raw", deck, schematic)
    stress, rooms = measure.stress_run(steady_run / "steady.raw", deck, schematic)
    print(f"{len(stress)} row 6 figures, least vgs room {stress['vgs_room_v']:.4f} V at {rooms['vgs_room_v'].device}")
    assert stress and all(stress[name] == figures[name] for name in stress)
    assert set(bench.ROOMS) <= set(stress) and set(bench.PEAKS) <= set(stress)
    assert "well_over_nside_v" in stress and "pout_dbm" not in stress
