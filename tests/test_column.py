import os
import re
import sys
from pathlib import Path

import pytest

from purl_tiles import tiler
from purl_tiles.benches import sweep, timing
from purl_tiles.benches.spice import Ngspice, SpiceError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import column  # noqa: E402

CORNER = "fs"     # the slowest nfet, where BL is still moving at the strobe


def header(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the kit's models cannot be found")
    return sweep.kit_header(pdk_root, corner, 0)


def flat_names(deck):
    """Inner nets as Magic names them in the flat extracted netlist."""
    return re.sub(r"\.xr(\w+?)c(\w+?)\.(qb|q)\)", r".xr\1c\2_\3)", deck)


def run_deck(deck, netlist, corner=CORNER):
    """The deck's measurements, as ngspice prints them."""
    lines = deck.splitlines()
    text = "\n".join([lines[0], header(corner), netlist, *lines[1:]])
    spice = Ngspice()
    spice.load(text)
    start = len(spice.lines)
    spice.command("run")
    found = {}
    for line in spice.lines[start:]:
        match = re.match(r"(?:stdout\s+)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_shipped_deck_is_the_generators_output():
    assert (ROOT / "benches" / "column.sp").read_text() == column.deck()


# At the bench's strobe BL has reached VSS at every corner, so the second
# simulation is also made 2 ns after RWL, where BL is still moving and a wrong
# strobe or edge would show
@pytest.mark.parametrize("after_ns", [column.SWING_AFTER_NS, 2.0])
def test_bl_swing_matches_a_second_simulation(extracted_column, after_ns):
    # One copy of the column, written here, with the drop read off the BL vector
    bench = run_deck(flat_names(column.deck(after_ns=after_ns)),
                     extracted_column)["bl_swing_mv"]

    edge, start = timing.EDGE_NS, column.START_NS
    strobe = start + edge / 2 + after_ns
    nets = {"BL[0]": "bl", "BL[1]": "bl1", "BLB[0]": "0", "BLB[1]": "0", "PCHG_B": "release",
            "WE": "0", "DIN[0]": "0", "DIN[1]": "0", "VDD": "vdd", "VSS": "0"}
    rows = column.RECIPE.rows
    nets.update({f"RWL[{r}]": ("rwl" if r == rows - 1 else "0") for r in range(rows)})
    nets.update({f"WWL[{r}]": "0" for r in range(rows)})
    ports = " ".join(nets[port] for port in tiler.array_ports(column.RECIPE))
    states = [f"v(xcol.xr{r}c0_q)={0 if r == rows - 1 else 0.8} "
              f"v(xcol.xr{r}c0_qb)={0.8 if r == rows - 1 else 0}" for r in range(rows)]
    deck = "\n".join([
        "* second simulation of the column",
        header(CORNER), extracted_column,
        "Vvdd vdd 0 0.8",
        f"Vrelease release 0 PWL(0 0 {start}n 0 {start + edge}n 0.8)",
        f"Vrwl rwl 0 PWL(0 0 {start}n 0 {start + edge}n 0.8)",
        f"Xcol {ports} {column.RECIPE.name}",
        ".nodeset " + " ".join(states),
        ".end"])
    spice = Ngspice()
    spice.load(deck)
    spice.command(f"tran 0.05n {strobe + 1}n 0 0.05n")
    times = [1e9 * t for t in spice.vector("time")]
    bl = spice.vector("bl")
    after = next(index for index, t in enumerate(times) if t >= strobe)
    t0, t1 = times[after - 1], times[after]
    at_strobe = bl[after - 1] + (bl[after] - bl[after - 1]) * (strobe - t0) / (t1 - t0)
    alone = 1000 * (0.8 - at_strobe)
    if after_ns != column.SWING_AFTER_NS:
        assert 100 < alone < 790       # BL still moving: a point that can see the timing
    assert bench == pytest.approx(alone, rel=0.01)


@pytest.fixture(scope="module")
def both_patterns(extracted_column):
    shipped = run_deck(flat_names(column.deck()), extracted_column)
    flipped = run_deck(flat_names(column.deck(swing_others=0, droop_others=1)), extracted_column)
    return shipped, flipped


@pytest.mark.xfail(strict=True, reason="missed, listed in signoff/pending as "
                                       "purl:test:swing_pattern: at fs the read of 0 takes BL "
                                       "to 0.6 mV within 20 ns with either pattern, so "
                                       "bl_swing_mv is 799.437 mV both ways")
def test_a_read_of_0_swings_further_with_the_others_storing_0(both_patterns):
    # The other cells storing 0 leak BL down through their access devices
    shipped, flipped = both_patterns
    assert flipped["bl_swing_mv"] > shipped["bl_swing_mv"]


@pytest.mark.xfail(strict=True, reason="missed, listed in signoff/pending as "
                                       "purl:test:droop_pattern: at fs the droop of the "
                                       "shipped pattern is 0.0005 mV smaller than with the "
                                       "other cells storing 1")
def test_a_read_of_1_droops_further_with_the_others_storing_0(both_patterns):
    shipped, flipped = both_patterns
    assert shipped["bl_droop1_mv"] > flipped["bl_droop1_mv"]


@pytest.mark.parametrize("figure", ["bl_swing_mv", "bl_droop1_mv"])
def test_deck_prints_each_figure_once(figure):
    assert column.deck().count(f".meas tran {figure} ") == 1


# FAILURES: each voids the run, so no figure is printed
def without_periphery(netlist):
    """The extracted array with its precharge row taken out: its pfet_01v8
    devices and the PCHG_B port."""
    lines = [line for line in netlist.splitlines() if "sky130_fd_pr__pfet_01v8 " not in line]
    lines = [line.replace(" PCHG_B ", " ") if line.startswith(".subckt") else line
             for line in lines]
    return "\n".join(lines)


def assert_void(deck, netlist):
    with pytest.raises(SpiceError):
        figures = run_deck(deck, netlist)
        pytest.fail(f"the run printed {sorted(figures)}")


def test_a_netlist_without_the_periphery_voids_the_run(extracted_column):
    bare = without_periphery(extracted_column)
    assert "PCHG_B" not in bare.splitlines()[1] and bare != extracted_column
    assert_void(flat_names(column.deck()), bare)


def test_a_deck_without_its_bl_node_voids_the_run(extracted_column):
    # BL of the copy reading 0 is not connected, so its measurement has no vector
    deck = flat_names(column.deck()).replace("Xswing blswing0 ", "Xswing blswingx ", 1)
    assert deck != flat_names(column.deck())
    assert_void(deck, extracted_column)


def test_a_crashed_run_voids_the_run(extracted_column):
    # The copy reading 0 names a subcircuit that no netlist holds
    deck = flat_names(column.deck()).replace(" array_16x2_5t\nXdroop", " array_16x2_none\nXdroop", 1)
    assert deck != flat_names(column.deck())
    assert_void(deck, extracted_column)
