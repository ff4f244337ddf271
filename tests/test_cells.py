import dataclasses
from pathlib import Path

import pytest

from purl_tiles import netlist, sizing, tech
from purl_tiles.cells import bitcell_5t, bitcell_6t

ROOT = Path(__file__).resolve().parents[1]

# Rule sums of the thin cell, written out from the rule values
EDGE_TO_NDIFF = tech.LICON_SIZE // 2 + tech.POLY_LICON_DIFF_SPACE      # licon.14 to the edge pad
N_TO_P = tech.NDIFF_NWELL_SPACE + tech.NWELL_PDIFF_ENCLOSURE           # across the well edge
PAD_GAP = 2 * tech.POLY_LICON_PDIFF_SPACE + tech.LICON_SIZE            # the pads between the p columns
PAD = tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE


def read(name):
    return sizing.read(ROOT / "sizing" / f"{name}.toml", netlist.TOPOLOGIES[name].polarities)


def test_6t_size_is_the_sum_of_its_rules():
    sized = read("bitcell_6t")
    w = {name: sized[name].w_nm for name in sized}
    width = (EDGE_TO_NDIFF + w["M2"] + N_TO_P + w["M3"] + PAD_GAP + w["M5"] + N_TO_P + w["M4"]
             + EDGE_TO_NDIFF)
    # Two pads stacked in the gap, each sharing poly.2 across the cell edge
    height = 2 * (PAD + tech.POLY_SPACE)
    geometry = bitcell_6t.geometry(sized)
    assert (geometry.width, geometry.height) == (width, height)
    assert (width, height) == (3910, 960)


def test_5t_size_is_the_sum_of_its_rules():
    sized = read("bitcell_5t")
    w = {name: sized[name].w_nm for name in sized}
    l = {name: sized[name].l_nm for name in sized}
    # lvt M1 and M2 face the hvt M3, and lvt M4 faces the hvt M5
    width = (EDGE_TO_NDIFF + w["M2"] + tech.LVT_HVT_FET_SPACE + w["M3"] + PAD_GAP + w["M5"]
             + tech.LVT_HVT_FET_SPACE + w["M4"] // 2 + EDGE_TO_NDIFF)
    # The long M1 raises the QB gate row: from the RWL pad, shared with the
    # mirrored neighbour across the bottom edge, poly.2 to M1's gate, then
    # licon.11 and half a licon of the contact row on the top edge, rounded
    # up to 10 nm so that the mirrored cells stay on the grid
    pad_long = tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE_END
    height = ((pad_long + tech.POLY_SPACE) // 2 + pad_long // 2 + tech.POLY_SPACE + l["M1"]
              + tech.LICON_GATE_SPACE + tech.LICON_SIZE // 2)
    height = -(-height // 10) * 10
    geometry = bitcell_5t.geometry(sized)
    assert (geometry.width, geometry.height) == (width, height)
    assert (width, height) == (6190, 1040)


def test_5t_with_a_standard_m4_drops_the_lvt_spacing():
    sized = read("bitcell_5t")
    standard = dict(sized, M4=dataclasses.replace(sized["M4"], type="nfet_01v8"))
    lvt, plain = bitcell_5t.geometry(sized), bitcell_5t.geometry(standard)
    assert lvt.width - plain.width == tech.LVT_HVT_FET_SPACE - N_TO_P == 220
    assert plain.height == lvt.height


def test_6t_shipped_at_the_kit_minimum():
    # Bitcell sizing, section The 6T peer: every peer row holds at the minimum
    for device in read("bitcell_6t").values():
        _, _, w_min, l_min = tech.DEVICE_TYPES[device.type]
        assert (device.w_nm, device.l_nm) == (w_min, l_min), device.name


@pytest.mark.parametrize("pair, change", [(("M2", "M1"), {"w": 0.5}),
                                          (("M6", "M4"), {"w": 0.5}),
                                          (("M6", "M4"), {"type": "nfet_01v8_lvt"})])
def test_6t_column_pairs_must_agree(pair, change):
    sized = read("bitcell_6t")
    sized[pair[1]] = dataclasses.replace(sized[pair[1]], **change)
    with pytest.raises(ValueError, match=f"{pair[0]} and {pair[1]}"):
        bitcell_6t.geometry(sized)
