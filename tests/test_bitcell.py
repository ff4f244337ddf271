"""Tests of the bitcell bench: its SNM against a hand calculation, its cases
that must fail, its leakage, write time, read disturb and half-select rest
against second simulations, and its failures.

The closed form. inv_q of tests/cases/ideal_inverters.spice holds Q at VDD
while QB is below a = trip_q and falls linearly to 0 at a + w; inv_qb does
the same for QB against Q with c = trip_qb. The slope is g = VDD / w. The
lobe of state 0 (Q low) has room P = c along Q and V = VDD - a - w along QB,
that of state 1 has room a along QB and VDD - c - w along Q. The largest
square in a lobe whose rooms are m <= M has the side m + (M - m) / (1 + g):
it fills the smaller room and reaches into the slope of the other inverter
until its far corner meets that slope.
"""

import dataclasses
import io
import math
import os
from pathlib import Path

import pytest

from purl_tiles import netlist, sizing, tiler
from purl_tiles.benches import bitcell, sweep, timing
from purl_tiles.benches.rewrite import flatten
from purl_tiles.benches.spice import Ngspice, SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD, W = 0.8, 0.1


def lobe(m, big):
    m, big = min(m, big), max(m, big)
    return m + (big - m) / (1 + VDD / W)


def closed_form(trip_q, trip_qb):
    """(SNM of state 0, SNM of state 1) in mV."""
    s0 = lobe(trip_qb, VDD - trip_q - W)
    s1 = lobe(trip_q, VDD - trip_qb - W)
    return 1000 * s0, 1000 * s1


def pwl_inverter(trip, x):
    if x <= trip:
        return VDD
    if x >= trip + W:
        return 0.0
    return VDD * (trip + W - x) / W


# CLOSED FORM, BY HAND
def test_closed_form_by_hand():
    # a = 0.2, c = 0.3: lobe 0 has rooms 0.3 and 0.5, lobe 1 has 0.2 and 0.4
    assert closed_form(0.2, 0.3) == pytest.approx((300 + 200 / 9, 200 + 200 / 9))
    assert closed_form(0.4, 0.3) == pytest.approx((300, 400))


# ROTATED-AXIS BUTTERFLY ON ANALYTIC CURVES
@pytest.mark.parametrize("trip_q, trip_qb", [(0.2, 0.3), (0.4, 0.3), (0.35, 0.35)])
def test_snm_from_curves_matches_the_closed_form(trip_q, trip_qb):
    x = [VDD * index / 1600 for index in range(1601)]
    f1 = [pwl_inverter(trip_q, value) for value in x]       # Q with QB gates at x
    f2 = [pwl_inverter(trip_qb, value) for value in x]      # QB with Q gates at x
    s0, s1 = bitcell.snm_from_curves(x, f1, f2)
    want0, want1 = closed_form(trip_q, trip_qb)
    assert 1000 * s0 == pytest.approx(want0, abs=0.5)
    assert 1000 * s1 == pytest.approx(want1, abs=0.5)


def test_a_lost_state_is_negative_and_the_other_kept():
    # inv_q falls before QB rises: only state 0 is left, and the lost state 1 gets
    # the negative of its closest approach, which is zero where the curves touch
    x = [VDD * index / 800 for index in range(801)]
    f1 = [pwl_inverter(-0.05, value) for value in x]
    f2 = [pwl_inverter(0.3, value) for value in x]
    s0, s1 = bitcell.snm_from_curves(x, f1, f2)
    assert s0 > 0.2 and s1 <= 0


@pytest.mark.parametrize("f1, message", [
    ([0.8, float("nan"), 0.0], "not a finite number"),
    ([0.8, 0.0], "points"),
])
def test_snm_from_garbled_curves_fails(f1, message):
    with pytest.raises((SpiceError, bitcell.BenchError), match=message):
        bitcell.snm_from_curves([0.0, 0.4, 0.8], f1, [0.8, 0.4, 0.0])


# ONE READ, ONE EQUILIBRIUM
@pytest.mark.parametrize("bl, value", [(0.299, 0), (0.301, None), (0.499, None), (0.501, 1)])
def test_a_read_needs_the_margin_on_either_side_of_half_vdd(bl, value):
    assert timing.READ_MARGIN_MV == 100
    assert bitcell.read_value(bl, VDD) == value


def test_last_crossing_is_the_last_of_several():
    times = [0, 1, 2, 3, 4, 5]
    assert bitcell.last_crossing(times, [1, -1, 1, 1, -1, -1], 0) == pytest.approx(3.5)
    assert bitcell.last_crossing(times, [-1, 1, -1, -1, -1, -1], 0) == pytest.approx(1.5)
    assert bitcell.last_crossing(times, [1, 1, 1, 1, 1, 1], 0) is None


def test_first_equilibrium_takes_the_first_of_two_and_stops_at_the_flip():
    x = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    current = [1.0, -1.0, 1.0, -1.0, 1.0, -1.0]
    assert bitcell.first_equilibrium(x, current) == pytest.approx(0.05)
    assert bitcell.first_equilibrium(x, [1.0, 1.0, 1.0, -1.0, 1.0, -1.0]) == pytest.approx(0.25)
    assert bitcell.first_equilibrium(x, [1.0, 1.0, 1.0, -1.0, 1.0, -1.0], end=3) is None


def test_duty_limit_is_where_the_averaged_current_loses_its_zero():
    x = [0.0, 0.1, 0.2, 0.3]
    # phase A pushes QB up by 3, phase B pulls it down by 1 past x = 0.05:
    # the average has a zero while 3d - (1 - d) < 0, so for d < 0.25
    phase_a = [3.0, 3.0, 3.0, 3.0]
    phase_b = [1.0, -1.0, -1.0, -1.0]
    limit = bitcell.duty_limit(x, phase_a, phase_b)
    assert limit == pytest.approx(0.25, abs=1e-6)
    # the other order: phase B alone pushes up, and no duty keeps a rest
    assert bitcell.duty_limit(x, phase_b, phase_a) == 1.0
    assert bitcell.duty_limit(x, phase_a, phase_a) == 0.0


# IDEAL INVERTERS THROUGH NGSPICE
def ideal_bench(tmp_path, trip_q, trip_qb):
    header = tmp_path / "header.spice"
    header.write_text(f".param trip_q={trip_q} trip_qb={trip_qb}\n"
                      f".include {CASES / 'ideal_inverters.spice'}\n")
    array = (CASES / "ideal_array_2x2.spice").read_text()
    return bitcell.Bench(str(header), array, VDD, Ngspice(), io.StringIO())


@pytest.mark.parametrize("trip_q, trip_qb, smaller", [(0.2, 0.3, 1), (0.4, 0.3, 0)])
def test_butterfly_and_flip_search_match_the_closed_form(tmp_path, trip_q, trip_qb, smaller):
    bench = ideal_bench(tmp_path, trip_q, trip_qb)
    want0, want1 = closed_form(trip_q, trip_qb)
    snm0, snm1 = bench.butterfly()
    assert snm0 == pytest.approx(want0, abs=2)
    assert snm1 == pytest.approx(want1, abs=2)
    assert bench.flip_search(0) == pytest.approx(want0, abs=2)
    assert bench.flip_search(1) == pytest.approx(want1, abs=2)
    assert (snm0, snm1)[smaller] < (snm0, snm1)[1 - smaller]


# THE KIT'S DEVICES
def kit_header(tmp_path, corner, seed=0):
    """The kit's models at CORNER (mismatch of SEED, none for 0) in tmp_path/header.spice."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the kit's models cannot be found")
    header = tmp_path / "header.spice"
    header.write_text(sweep.kit_header(pdk_root, corner, seed))
    return header


def schematic(**changes):
    """The flat schematic netlist of array_2x2_5t, with CHANGES to the shipped sizing."""
    sized = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    for name, change in changes.items():
        sized[name] = dataclasses.replace(sized[name], **change)
    return flatten(tiler.spice(tiler.RECIPES["array_2x2_5t"], sized, "test"), "array_2x2_5t")


def kit_bench(tmp_path, corner, **changes):
    return bitcell.Bench(str(kit_header(tmp_path, corner)), schematic(**changes), VDD, Ngspice(),
                         io.StringIO())


MINIMUM = {"M1": {"w": 0.42}, "M2": {"w": 0.42}, "M3": {"w": 0.42},
           "M4": {"w": 0.84}, "M5": {"w": 0.42, "l": 0.15}}


def test_minimum_cell_at_fs_fails_hold_and_read_of_a_1(tmp_path):
    bench = kit_bench(tmp_path, "fs", **MINIMUM)
    _, snm1 = bench.butterfly()
    held1, _ = bench.read_disturb(1)
    assert snm1 < 60
    assert held1 <= 0


def extracted_bench(tmp_path, corner, text, seed=0):
    return bitcell.Bench(str(kit_header(tmp_path, corner, seed)), text, VDD, Ngspice(),
                         io.StringIO())


def test_long_m5_at_ss_fails_write_0_through_its_read(tmp_path, extracted):
    # The starting cell's M5 (0.42 um wide) drawn 1.0 um long, on the extracted
    # array. At the shipped width of 1.2 um even this length still writes at ss.
    bench = extracted_bench(tmp_path, "ss", extracted(M5={"w": 0.42, "l": 1.0}))
    figure = bench.write(0)
    assert figure > 50
    assert "read wrong" in bench.log.getvalue()


def write0_cycles_on_row_1(bench, cycles, qb=None):
    """Q and QB at the start and end of CYCLES back-to-back write-0 cycles on
    row 1, from the operating point or with QB started at QB volts."""
    edge, period = timing.EDGE_NS, timing.write_cycle_ns()
    high = timing.blb_high_ns() - 2 * edge
    word = f"PULSE(0 {VDD} {1 + edge + timing.DATA_SETUP_NS}n {edge}n {edge}n " \
           f"{timing.WL_PULSE_NS - edge}n {period}n)"
    sources = {"bldrv": f"PULSE({VDD} 0 1n {edge}n {edge}n {high}n {period}n)",
               "blb0": f"PULSE(0 {VDD} 1n {edge}n {edge}n {high}n {period}n)",
               "rwl1": word, "wwl1": word}
    bench._deck(f"{cycles} write-0 cycles on row 1", sources, bench.closed(), bench.state(1),
                [] if qb is None else [f".ic v(qb)={qb}"])
    bench.ng.command(f"tran 0.5n {cycles * period}n")
    q, qb = bench.ng.vector("q"), bench.ng.vector("qb")
    return (q[0], qb[0]), (q[-1], qb[-1])


def test_averaged_half_select_loses_a_1_that_100_cycles_keep(tmp_path, extracted):
    # Second review, case 1, on a cell with M5 at 0.84/0.20 um, extracted, at fs
    # in Monte Carlo sample 21. The cycle-averaged bench finds no rest for QB
    # at the shortest write cycle, so the 1 is lost. 100 such cycles followed
    # by a retention check with BLB at 0 still hold it.
    bench = extracted_bench(tmp_path, "fs", extracted(M5={"w": 0.84, "l": 0.2}), seed=21)
    held, _, duty_max = bench.halfselect()
    assert duty_max < timing.blb_high_duty()
    assert held < 0

    _, (q, qb) = write0_cycles_on_row_1(bench, 100)
    assert qb < 0.1
    assert bench.held(1, q, qb, bench._others_end()) > 0


def test_shipped_cell_at_tt_writes_both_values(tmp_path):
    bench = kit_bench(tmp_path, "tt")
    assert bench.write(0) < 50 and bench.write(1) < 50
    assert "read wrong" not in bench.log.getvalue()


def standalone_leakage(tmp_path, stored):
    """Second simulation: the leaf cell alone at the hold bias, in pA."""
    spice = standalone(tmp_path, {}, stored, ["op"])
    assert (spice.vector("xcell.q")[0] > spice.vector("xcell.qb")[0]) == bool(stored)
    return -1e12 * (spice.vector("i(vdd)")[0] + spice.vector("i(vbl)")[0])


@pytest.mark.parametrize("stored", [0, 1])
def test_leakage_matches_the_cell_alone(tmp_path, stored):
    bench = kit_bench(tmp_path, "tt")
    alone = standalone_leakage(tmp_path, stored)
    assert alone > 0
    assert bench.leakage(stored) == pytest.approx(alone, rel=0.10)


# SECOND SIMULATIONS OF THE TIMED FIGURES
def standalone(tmp_path, sources, stored, analysis):
    """The leaf cell alone under SOURCES, from STORED, after ANALYSIS; returns ngspice."""
    header = kit_header(tmp_path, "tt")
    sized = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    bias = {"bl": VDD, "blb": 0, "rwl": 0, "wwl": 0, **sources}
    q, qb = (VDD, 0.0) if stored else (0.0, VDD)
    deck = ["* standalone bitcell_5t", f".include {header}", ".option abstol=1e-15",
            netlist.subckt(netlist.BITCELL_5T, sized),
            "Xcell bl blb rwl wwl vdd 0 bitcell_5t", f"Vdd vdd 0 {VDD}"]
    deck += [f"V{node} {node} 0 {value}" for node, value in bias.items()]
    deck += [f".nodeset v(xcell.q)={q} v(xcell.qb)={qb}", ".end"]
    spice = Ngspice()
    spice.load("\n".join(deck))
    for line in analysis:
        spice.command(line)
    return spice


@pytest.mark.parametrize("value", [0, 1])
def test_write_time_matches_a_crossing_measured_by_ngspice(tmp_path, value):
    # The same write pulse on the cell alone, with the crossing taken by .meas
    edge = timing.EDGE_NS
    t_wl = 1.0 + edge + timing.DATA_SETUP_NS
    t_fall = t_wl + timing.WL_PULSE_NS
    t_release = t_fall + edge + timing.DATA_HOLD_NS
    bl_level, blb_level = (0.0, VDD) if value == 0 else (VDD, 0.0)
    word = f"PWL(0 0 {t_wl}n 0 {t_wl + edge}n {VDD} {t_fall}n {VDD} {t_fall + edge}n 0)"
    sources = {"bl": f"PWL(0 {VDD} 1n {VDD} {1 + edge}n {bl_level} {t_release}n {bl_level} "
                     f"{t_release + edge}n {VDD})",
               "blb": f"PWL(0 0 1n 0 {1 + edge}n {blb_level} {t_release}n {blb_level} "
                      f"{t_release + edge}n 0)",
               "rwl": word, "wwl": word}
    spice = standalone(tmp_path, sources, 1 - value,
                       [f"tran 0.05n {t_release + 5}n",
                        "meas tran tcross when v(xcell.q)=v(xcell.qb) cross=last"])
    alone = 1e9 * spice.vector("tcross")[0] - (t_wl + edge / 2)
    bench = kit_bench(tmp_path, "tt")
    assert bench.write(value) == pytest.approx(alone, rel=0.10)


def test_read_disturb_matches_a_long_transient(tmp_path):
    # A 10 us read of a stored 0, then 1 ms with the word lines low in place
    # of the retention check. The highest rise of Q comes from a short run.
    edge, start = timing.EDGE_NS, 1.0
    stop = start + edge + timing.READ_DISTURB_NS
    rwl = f"PWL(0 0 {start}n 0 {start + edge}n {VDD} {stop}n {VDD} {stop + edge}n 0)"
    spice = standalone(tmp_path, {"rwl": rwl}, 0,
                       [f"tran 1n {stop + 20}n 0 1n"])
    q = spice.vector("xcell.q")
    bump = 1000 * (max(q) - q[0])
    spice = standalone(tmp_path, {"rwl": rwl}, 0, ["tran 1n 1000000n 0 1000n"])
    held = 1000 * (spice.vector("xcell.qb")[-1] - spice.vector("xcell.q")[-1])
    bench_held, bench_bump = kit_bench(tmp_path, "tt").read_disturb(0)
    assert bench_held == pytest.approx(held, abs=10)
    assert bench_bump == pytest.approx(bump, rel=0.10)


def test_half_select_rest_matches_the_drift_of_a_transient(tmp_path):
    # Started 40 mV under and over the bench's rest value, the real cycles
    # move QB towards it from both sides.
    bench = kit_bench(tmp_path, "tt")
    held, qb_rest, _ = bench.halfselect()
    assert held > 0
    rest = qb_rest / 1000
    (_, start), (_, end) = write0_cycles_on_row_1(bench, 200, rest - 0.04)
    assert end > start
    (_, start), (_, end) = write0_cycles_on_row_1(bench, 200, rest + 0.04)
    assert end < start


# FAILURES
class FakeSpice:
    """Stands in for ngspice: every vector is VALUES, or the named step fails."""

    def __init__(self, values=None, fail_on=None):
        self.values, self.fail_on = values, fail_on

    def load(self, deck):
        if self.fail_on == "load":
            raise SpiceError("ngspice exited with status 1 during loading the deck")

    def command(self, text):
        if self.fail_on == "command":
            raise SpiceError(f"{text}: doAnalyses: TRAN: Timestep too small")

    def vector(self, name):
        if self.values is None:
            raise SpiceError(f"no vector {name} in the current plot")
        from purl_tiles.benches.spice import checked
        return checked(name, self.values)


def environ(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic())
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(cells), "SIGNOFF_VDD": "0.8", "SIGNOFF_SEED": "3"}


@pytest.mark.parametrize("fake", [FakeSpice(values=[0.1, float("nan"), 0.3]),
                                  FakeSpice(values=None),
                                  FakeSpice(values=[0.1, 0.2], fail_on="command"),
                                  FakeSpice(values=[0.1, 0.2], fail_on="load")],
                         ids=["garbled", "missing", "crashed analysis", "crashed load"])
def test_a_failed_run_prints_no_figure(tmp_path, fake):
    out, log = io.StringIO(), io.StringIO()
    cwd = os.getcwd()
    try:
        assert bitcell.main(environ(tmp_path), fake, out, log) == 1
    finally:
        os.chdir(cwd)
    assert out.getvalue() == ""
    assert "bitcell bench failed" in log.getvalue()


@pytest.mark.parametrize("key", ["SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_a_missing_setting_fails(tmp_path, key):
    settings = environ(tmp_path)
    del settings[key]
    out, log = io.StringIO(), io.StringIO()
    assert bitcell.main(settings, FakeSpice(values=[0.0]), out, log) == 1
    assert out.getvalue() == "" and key in log.getvalue()


def test_a_netlist_without_the_cell_fails(tmp_path):
    settings = environ(tmp_path)
    Path(settings["SIGNOFF_NETLIST"]).write_text(
        schematic().replace("xr0c0_q", "xr9c9_q"))
    out, log = io.StringIO(), io.StringIO()
    cwd = os.getcwd()
    try:
        assert bitcell.main(settings, FakeSpice(values=[0.0]), out, log) == 1
    finally:
        os.chdir(cwd)
    assert out.getvalue() == "" and "xr0c0_q" in log.getvalue()
