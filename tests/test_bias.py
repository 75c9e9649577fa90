# Bias of the upper gates with one supply missing

import re

import numpy as np
import pytest
from spicelib import RawRead

from gwatta import bench, design, starts

SCHEMATIC = bench.SCHEMATIC.read_text()
DECK = bench.STEADY.read_text()
MAXIMUM = 1.6


def ohms(stem):
    length = float(design.read_sizes(SCHEMATIC, {stem})[stem]["l"].rstrip("u"))
    return design.RPPD_OHM_PER_UM * length + design.RPPD_HEAD_OHM


def operating_point(folder, deck, corner):
    text = re.sub(r"^tran .*$", "op", deck, flags=re.MULTILINE).replace("write steady.raw", "write bias.raw")
    bench.run_deck(folder, SCHEMATIC, text, bench.corners()[corner], 0.0, bench.models_folder())
    raw = RawRead(folder / "bias.raw", verbose=False)
    return {name.lower(): float(np.real(raw.get_trace(name).get_wave(0))[0]) for name in raw.get_trace_names()}


def top_gate_pairs(nodes, half):
    gate, drain, source = (nodes[f"v(xdut.vcg2_{half})"], nodes[f"v(drain_{half})"], nodes[f"v(xdut.x2_{half})"])
    return {"gs": gate - source, "gd": gate - drain, "gb": gate - source, "ds": drain - source}


def hand_top_gate(vcas_filtered, centre_tap):
    """The top gate's DC level from the divider of XRcg2 (from vcas_f) and XRfl (from ct)."""
    upper, floor = ohms("XRcg2"), ohms("XRfl")
    return (vcas_filtered * floor + centre_tap * upper) / (upper + floor)


@pytest.mark.parametrize("missing", ["vcas", "supply"])
def test_top_gate_holds_its_pairs_with_one_supply_missing(tmp_path, missing):
    corner = bench.corners()["ff_cold_high"]
    deck = starts.source(DECK, "Vcas", "0") if missing == "vcas" else starts.source(DECK, "Vpa", "0")
    nodes = operating_point(tmp_path, deck, "ff_cold_high")

    # vcas_f sits under vcas by the drop of XRcas and the bond wire, which carry the dividers'
    # current to vss and to ct.
    vcas = 0.0 if missing == "vcas" else float(re.search(r"vcas_nom=(\S+)", DECK).group(1)) * corner["params"][
        "supply_scale"]
    supply = 0.0 if missing == "supply" else corner["params"]["vdd_pa"]
    assert nodes["v(xdut.vcas_f)"] == pytest.approx(hand_vcas_filtered(vcas, supply), abs=0.02)
    expected = hand_top_gate(nodes["v(xdut.vcas_f)"], nodes["v(ct)"])
    assert nodes["v(ct)"] == pytest.approx(0.0 if missing == "supply" else corner["params"]["vdd_pa"], abs=1e-3)
    for half in "pn":
        gate = nodes[f"v(xdut.vcg2_{half})"]
        pairs = top_gate_pairs(nodes, half)
        print(f"{missing} at 0 V, half {half}: top gate {gate:.4f} V (hand {expected:.4f} V), "
              + ", ".join(f"v{pair} {value:+.4f} V" for pair, value in pairs.items()))
        assert gate == pytest.approx(expected, abs=0.01)
        assert all(abs(value) < MAXIMUM for value in pairs.values())


def hand_vcas_filtered(vcas, centre_tap):
    """vcas_f from vcas through XRcas and the bond wire, loaded by the vcg1 divider to vss and by
    both top-gate dividers to ct."""
    divider = ohms("XRg1a") + ohms("XRg1b")
    tops = (ohms("XRcg2") + ohms("XRfl")) / 2
    sizes = design.read_sizes(SCHEMATIC, {"XRcas"})["XRcas"]
    width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
    series = (design.RPPD_OHM_PER_UM * length + design.RPPD_HEAD_OHM) / width + 2 * 3.14159265 * 1.8e9 * 1e-9 / 50
    conductance = 1 / divider + 1 / tops
    return (vcas / series + centre_tap / tops) / (1 / series + conductance)


def test_hand_calculation_of_the_top_gate():
    upper, floor = ohms("XRcg2"), ohms("XRfl")
    assert hand_top_gate(2.0, 0.0) == pytest.approx(2.0 * floor / (upper + floor))
    assert hand_top_gate(0.0, 1.65) == pytest.approx(1.65 * upper / (upper + floor))
    assert hand_top_gate(1.8, 1.8) == pytest.approx(1.8)
    assert hand_vcas_filtered(0.0, 0.0) == 0.0 and 0.0 < hand_vcas_filtered(0.0, 1.65) < 0.2
    assert 0.9 * 2.0 < hand_vcas_filtered(2.0, 0.0) < 2.0
