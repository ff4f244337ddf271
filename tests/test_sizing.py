import shutil
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, netlist, sizing, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SHIPPED = ROOT / "sizing" / "bitcell_5t.toml"
DEVICES = netlist.BITCELL_5T.device_names


def entry(kind, w, l):
    return {"type": kind, "w": w, "l": l}


def shipped_table():
    return {
        "M1": entry("nfet_01v8", 0.42, 0.15),
        "M2": entry("nfet_01v8", 0.42, 0.15),
        "M3": entry("pfet_01v8_hvt", 0.42, 0.15),
        "M4": entry("nfet_01v8_lvt", 0.84, 0.15),
        "M5": entry("pfet_01v8_hvt", 0.42, 0.30),
    }


def topology_breaks(sized):
    breaks = []
    if sized["M4"].type != "nfet_01v8_lvt":
        breaks.append(f"M4 is {sized['M4'].type}, not nfet_01v8_lvt")
    if sized["M4"].w_nm != 2 * sized["M2"].w_nm:
        breaks.append(f"M4 width {sized['M4'].w} is not twice M2 width {sized['M2'].w}")
    return breaks


# MINIMUM WIDTH AND LENGTH
@pytest.mark.parametrize("kind", sorted(tech.DEVICE_TYPES))
@pytest.mark.parametrize("key", ["w", "l"])
def test_under_minimum_fails(kind, key):
    _, _, w_min, l_min = tech.DEVICE_TYPES[kind]
    sizes = {"w": w_min, "l": l_min}
    minimum = sizes[key]
    sizes[key] -= 5
    table = {"M3": entry(kind, tech.um(sizes["w"]), tech.um(sizes["l"]))}
    with pytest.raises(sizing.SizingError) as error:
        sizing.check(table, ["M3"])
    assert "M3" in str(error.value)
    assert f"minimum of {tech.um(minimum):g} um" in str(error.value)


@pytest.mark.parametrize("kind", sorted(tech.DEVICE_TYPES))
def test_at_minimum_passes(kind):
    _, _, w_min, l_min = tech.DEVICE_TYPES[kind]
    sized = sizing.check({"M3": entry(kind, tech.um(w_min), tech.um(l_min))}, ["M3"])
    assert (sized["M3"].w_nm, sized["M3"].l_nm) == (w_min, l_min)


def test_minimum_message_names_limit():
    with pytest.raises(sizing.SizingError, match=r"M3 w = 0\.415 um .* 0\.42 um"):
        sizing.check({"M3": entry("pfet_01v8_hvt", 0.415, 0.15)}, ["M3"])


# BAD TABLES
def test_unknown_type_fails():
    table = shipped_table()
    table["M2"]["type"] = "nokit"
    with pytest.raises(sizing.SizingError, match=r"device M2 .*'nokit'"):
        sizing.check(table, DEVICES)


def test_missing_device_fails():
    table = shipped_table()
    del table["M5"]
    with pytest.raises(sizing.SizingError, match=r"device M5 is missing"):
        sizing.check(table, DEVICES)


def test_non_number_width_fails():
    table = shipped_table()
    table["M1"]["w"] = "0.42"
    with pytest.raises(sizing.SizingError, match=r"device M1 w .* not a number"):
        sizing.check(table, DEVICES)


@pytest.mark.parametrize("width", [0.422, 0.4205])
def test_off_grid_width_fails(width):
    table = shipped_table()
    table["M1"]["w"] = width
    with pytest.raises(sizing.SizingError, match=r"device M1 w .* off the 5 nm grid"):
        sizing.check(table, DEVICES)


# BAD FILES
def test_garbled_file_fails():
    with pytest.raises(sizing.SizingError, match="does not parse"):
        sizing.read(CASES / "garbled.toml", DEVICES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read(tmp_path / "absent.toml", DEVICES)


# SINGLE-WIDTH M4
def test_single_width_m4_reads_and_builds(tmp_path):
    case = CASES / "m4_single_width.toml"
    sized = sizing.read(case, DEVICES)
    assert (sized["M4"].type, sized["M4"].w_nm) == ("nfet_01v8", 420)

    root = tmp_path / "root"
    shutil.copytree(ROOT / "sizing", root / "sizing")
    shutil.copy(case, root / "sizing" / "bitcell_5t.toml")
    out = tmp_path / "out"
    build.build(out=out, root=root)

    for name in ("bitcell_5t", "strap_5t", "array_2x2_5t"):
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        assert layout.cell(name) is not None


# TOPOLOGY RULE
@pytest.mark.parametrize("path", [SHIPPED, ROOT / "sizing" / "bitcell_5t_min.toml"])
def test_shipped_m4_is_lvt_at_twice_m2(path):
    sized = sizing.read(path, DEVICES)
    assert topology_breaks(sized) == []


def test_rule_reports_m4_at_m2_width():
    table = shipped_table()
    table["M4"]["w"] = table["M2"]["w"]
    breaks = topology_breaks(sizing.check(table, DEVICES))
    assert len(breaks) == 1 and "twice" in breaks[0]


# POLARITY
def test_pfet_in_an_nfet_place_fails():
    table = shipped_table()
    table["M1"] = entry("pfet_01v8_hvt", 0.42, 0.15)
    with pytest.raises(sizing.SizingError, match="M1.*n-channel"):
        sizing.check(table, netlist.BITCELL_5T.polarities)


def test_nfet_in_a_pfet_place_fails():
    table = shipped_table()
    table["M3"] = entry("nfet_01v8", 0.42, 0.15)
    with pytest.raises(sizing.SizingError, match="M3.*p-channel"):
        sizing.check(table, netlist.BITCELL_5T.polarities)


def test_shipped_polarities_pass():
    assert set(sizing.check(shipped_table(), netlist.BITCELL_5T.polarities)) == set(DEVICES)


# THE 6T PEER
PEER = ROOT / "sizing" / "bitcell_6t.toml"


def peer_table():
    table = {name: entry("nfet_01v8", 0.42, 0.15) for name in ("M1", "M2", "M4", "M6")}
    table.update({name: entry("pfet_01v8_hvt", 0.42, 0.15) for name in ("M3", "M5")})
    return table


def test_shipped_peer_reads_with_its_polarities():
    sized = sizing.read(PEER, netlist.BITCELL_6T.polarities)
    assert sorted(sized) == ["M1", "M2", "M3", "M4", "M5", "M6"]


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("M6"), "device M6 is missing"),
    (lambda table: table.update(M6=entry("pfet_01v8_hvt", 0.42, 0.15)), "M6.*n-channel"),
    (lambda table: table.update(M5=entry("nfet_01v8", 0.42, 0.15)), "M5.*p-channel"),
    (lambda table: table.update(M4=entry("nokit", 0.42, 0.15)), "M4 .*'nokit'"),
    (lambda table: table.update(M6=entry("nfet_01v8", 0.415, 0.15)), "M6 w = 0.415 um"),
])
def test_a_bad_peer_table_fails(change, message):
    table = peer_table()
    change(table)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(table, netlist.BITCELL_6T.polarities)


def test_a_garbled_peer_file_fails():
    with pytest.raises(sizing.SizingError, match="does not parse"):
        sizing.read(CASES / "garbled.toml", netlist.BITCELL_6T.polarities)


# PERIPHERY
def test_a_bitcell_refuses_a_periphery_device():
    table = shipped_table()
    table["M3"] = entry("pfet_01v8", 0.42, 0.15)
    with pytest.raises(sizing.SizingError, match="not one of"):
        sizing.check(table, DEVICES)


def test_the_periphery_takes_its_own_types_and_their_minimum_length():
    devices = {"MP": "p"}
    sized = sizing.check({"MP": entry("pfet_01v8_lvt", 1.0, 0.35)}, devices, types=tech.MODELS)
    assert sized["MP"].model == "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(sizing.SizingError, match="under the pfet_01v8_lvt minimum"):
        sizing.check({"MP": entry("pfet_01v8_lvt", 1.0, 0.345)}, devices, types=tech.MODELS)
    with pytest.raises(sizing.SizingError, match="not one of"):
        sizing.check({"MP": entry("pfet_nokit", 1.0, 0.35)}, devices, types=tech.MODELS)


@pytest.mark.parametrize("module", ["blb_driver", "write_driver_6t"])
def test_shipped_driver_sizings_read(module):
    from importlib import import_module
    from purl_tiles.cells import driver
    cell = import_module(f"purl_tiles.cells.{module}")
    sized = driver.read_sizing(cell.TOPOLOGY, cell.SIZING, ROOT)
    assert set(sized) == set(cell.TOPOLOGY.device_names)
