"""Tests of the bench's netlist rewriting and flattening."""

from pathlib import Path

import pytest

from purl_tiles import netlist, sizing, tiler
from purl_tiles.benches.flatten import flatten
from purl_tiles.benches.rewrite import RewriteError, rewrite, without_drivers

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "rewrite_array.spice").read_text()


def devices(text):
    """{name: (drain, gate, source, bulk)} of the device lines, continuations joined."""
    joined = text.replace("\n+", " ")
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm":
            found[words[0]] = tuple(words[1:5])
    return found


def test_gates_on_the_cell_move_and_nothing_else():
    before, after = devices(CASE), devices(rewrite(CASE, cell="xr0c0", column=0))
    assert set(before) == set(after)
    expected = dict(before)
    # row 0: gates on Q to QIN and on QB to QBIN; the cell's supply and
    # bit-line terminals to the bench's own nets
    expected["X0"] = ("xr0c0_q", "RWL[0]", "BL_CELL", "VSS_CELL")
    expected["X1"] = ("VSS_CELL", "QBIN", "xr0c0_q", "VSS_CELL")
    expected["X2"] = ("VDD_CELL", "QBIN", "xr0c0_q", "VDD_CELL")
    expected["X3"] = ("xr0c0_qb", "QIN", "VDD_CELL", "VDD_CELL")
    expected["X4"] = ("xr0c0_qb", "WWL[0]", "BLB_CELL", "VSS_CELL")
    expected["X5"] = ("BLB_CELL", "WWL[0]", "xr0c0_qb", "VSS_CELL")
    assert after == expected


def test_other_lines_are_kept_as_written():
    out = rewrite(CASE, cell="xr0c0", column=0).splitlines()
    for line in CASE.splitlines():
        if line.startswith(("C", "*")) or line.split()[:1] in (["M7"], ["X8"]):
            assert line in out


def test_the_bench_subcircuit_has_the_new_ports_in_order():
    header = rewrite(CASE).splitlines()[1].split()
    assert header[:2] == [".subckt", "column_2x1_bench"]
    assert header[-8:] == ["QIN", "QBIN", "VDD_CELL", "VSS_CELL", "BL_CELL", "BLB_CELL",
                           "xr0c0_q", "xr0c0_qb"]


def test_the_other_row_is_addressed_by_name():
    after = devices(rewrite(CASE, cell="xr1c0", column=0))
    assert after["M7"] == ("xr1c0_q", "QBIN", "VSS_CELL", "VSS_CELL")
    assert after["X1"] == ("VSS", "xr0c0_qb", "xr0c0_q", "VSS")


def test_extracted_array_keeps_its_device_count(extracted):
    text = extracted()
    before, after = devices(text), devices(rewrite(text))
    # cells and dummies, the precharge row and the two blb_driver cells of 18 devices
    assert len(before) == len(after) == 96 + 4 + 2 * 18
    moved = [name for name in before if before[name] != after[name]]
    touching = [name for name, pins in before.items()
                if {"xr0c0_q", "xr0c0_qb"} & {pin.lower() for pin in pins}]
    assert sorted(moved) == sorted(touching)


@pytest.mark.parametrize("cell, message", [("xr5c5", "net xr5c5_q not found"),
                                           ("xr0c1", "net xr0c1_q not found")])
def test_a_netlist_without_the_named_nets_fails(cell, message):
    with pytest.raises(RewriteError, match=message):
        rewrite(CASE, cell=cell, column=0)


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .subckt line"),
    (".subckt a BL[0] BLB[0] VDD VSS\nX0 q g s b m\n", "no .ends line"),
    (CASE.replace(" VDD VSS\n", " VSS\n", 1), "lacks VDD"),
    (CASE.replace("X0 xr0c0_q RWL[0] BL[0] VSS", "X0 xr0c0_q RWL[0] w=1"), "parameter stands"),
    ("+ w=1\n" + CASE, "continuation line with nothing"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(RewriteError, match=message):
        rewrite(text)


def test_flatten_names_inner_nets_as_magic_does():
    sized = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    flat = flatten(tiler.spice(tiler.RECIPES["array_2x2_5t"], sized, "test"), "array_2x2_5t")
    found = devices(flat)
    # cells and dummies, two precharge fingers a column, and 18 devices of each column's blb_driver
    assert len(found) == 16 * 5 + 2 * 2 + 2 * 18
    assert found["xr1c0_xm2"] == ("BL[0]", "RWL[1]", "xr1c0_q", "VSS")
    assert found["xr0c1_xm4"] == ("BLB[1]", "WWL[0]", "xr0c1_qb", "VSS")
    assert flat.splitlines()[0].split()[2:] == tiler.array_ports(tiler.RECIPES["array_2x2_5t"])


@pytest.mark.parametrize("text, message", [
    (".subckt top x\nR1 x 0 1\n.ends top\n", "cannot flatten"),
    (".subckt a x\n.ends a\n", "no subcircuit top"),
    (".subckt leaf p q\nR1 p q 1\n.ends leaf\n.subckt top x\nX1 x leaf\n.ends top\n",
     "2 ports|1 nets"),
    (".subckt top x\nX1 x y m\n", "no .ends line"),
])
def test_flatten_fails_on_what_it_cannot_read(text, message):
    with pytest.raises(RewriteError, match=message):
        flatten(text, "top")


# WRITE DRIVERS
DRIVER_CASE = (ROOT / "tests" / "cases" / "driver_column.spice").read_text()


def test_the_driver_and_the_capacitors_of_its_inner_nets_go():
    text, cut, columns = without_drivers(DRIVER_CASE)
    assert (cut, columns) == (3, 1)
    assert set(devices(text)) == {"X0", "X1", "X2", "X3", "X4"}
    capacitors = {line.split()[0] for line in text.splitlines() if line.startswith("Cw")}
    # Cw0 and Cw3 join ports; Cw1 and Cw2 touch the driver's inner nets
    assert capacitors == {"Cw0", "Cw3"}
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["BL[0]", "BLB[0]", "RWL[0]", "WWL[0]", "WE", "DIN[0]", "VDD",
                                  "VSS"]


def test_the_shipped_arrays_lose_exactly_their_drivers():
    cell5 = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    cell6 = sizing.read(ROOT / "sizing" / "bitcell_6t.toml", netlist.BITCELL_6T.device_names)
    for recipe, sized, driver in (("array_2x2_5t", cell5, netlist.BLB_DRIVER),
                                  ("array_2x2_6t", cell6, netlist.WRITE_DRIVER_6T)):
        flat = flatten(tiler.spice(tiler.RECIPES[recipe], sized, "test"), recipe)
        text, cut, columns = without_drivers(flat)
        assert (cut, columns) == (2 * len(driver.devices), 2)
        assert len(devices(flat)) - len(devices(text)) == cut
        assert not any(name.startswith("xrwc") for name in devices(text))


def test_a_netlist_without_we_or_din_keeps_every_line():
    text, cut, columns = without_drivers(CASE)
    assert (cut, columns) == (0, 0)
    assert devices(text) == devices(CASE)


@pytest.mark.parametrize("text", [DRIVER_CASE + DRIVER_CASE,
                                  DRIVER_CASE.replace(".ends driver_column\n", "")])
def test_a_garbled_netlist_fails_the_cut(text):
    with pytest.raises(RewriteError, match="exactly one"):
        without_drivers(text)
