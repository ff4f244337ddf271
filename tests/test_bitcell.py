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
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, netlist, sizing, tech, tiler
from purl_tiles.cells import edge
from purl_tiles.benches import bitcell, sweep, timing
from purl_tiles.benches import spice as spice_module
from purl_tiles.benches.flatten import flatten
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
    """The flat schematic netlists of array_2x2_5t, with CHANGES to the shipped
    sizing, and of array_2x2_6t."""
    sized = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    for name, change in changes.items():
        sized[name] = dataclasses.replace(sized[name], **change)
    peer = sizing.read(ROOT / "sizing" / "bitcell_6t.toml", netlist.BITCELL_6T.device_names)
    return (flatten(tiler.spice(tiler.RECIPES["array_2x2_5t"], sized, "test"), "array_2x2_5t")
            + flatten(tiler.spice(tiler.RECIPES["array_2x2_6t"], peer, "test"), "array_2x2_6t"))


def kit_bench(tmp_path, corner, **changes):
    return bitcell.Bench(str(kit_header(tmp_path, corner)), schematic(**changes), VDD, Ngspice(),
                         io.StringIO())


def peer_bench(tmp_path, corner, spice=None):
    return bitcell.PeerBench(str(kit_header(tmp_path, corner)), schematic(), VDD,
                             spice or Ngspice(), io.StringIO())


# The minimum cell of the plan's probes, with nfet_01v8 in the left column
MINIMUM = {"M1": {"w": 0.42, "type": "nfet_01v8"}, "M2": {"w": 0.42, "type": "nfet_01v8"},
           "M3": {"w": 0.42}, "M4": {"w": 0.84}, "M5": {"w": 0.42, "l": 0.15}}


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
    # array. With the 1.2 um wide M5 of sizing attempt 3 even this length still wrote at ss.
    bench = extracted_bench(tmp_path, "ss", extracted(M5={"w": 0.42, "l": 1.0}))
    figure = bench.write(0)
    assert figure > 50
    assert "read wrong" in bench.log.getvalue()


def write0_cycles_on_row_1(bench, cycles, qb=None):
    """Q and QB at the start and end of CYCLES back-to-back write-0 cycles on
    row 1, from the operating point or with QB started at QB volts."""
    edge, period = timing.EDGE_NS, timing.write_cycle_ns()
    high = timing.blb_high_ns() - 2 * edge
    rise = 1 + edge + timing.DATA_SETUP_NS
    pulses = {"bldrv": (VDD, 0, 1, high), "blb0": (0, VDD, 1, high),
              "rwl1": (0, VDD, rise, timing.WL_PULSE_NS - edge),
              "wwl1": (0, VDD, rise, timing.WL_PULSE_NS - edge)}
    bench.load(bench.state(1), [] if qb is None else [f".ic v(qb)={qb}"])
    bench._setup(bench.state(1), transient=True)
    # A PULSE each: a PWL of this many cycles would pass ngspice's command length
    for node, (first, second, delay, width) in pulses.items():
        bench.ng.command(f"alter @v{node}[pulse] = [ {first} {second} {delay * 1e-9:.9g} "
                         f"{edge * 1e-9:.9g} {edge * 1e-9:.9g} {width * 1e-9:.9g} "
                         f"{period * 1e-9:.9g} ]")
    bench.ng.command(f"tran 0.5n {cycles * period}n")
    q, qb = bench.ng.vector("q"), bench.ng.vector("qb")
    return (q[0], qb[0]), (q[-1], qb[-1])


def test_averaged_half_select_loses_a_1_that_100_cycles_keep(tmp_path, extracted):
    # Second review, case 1, on sizing attempt 3 with M5 at 0.84/0.20 um,
    # extracted, at fs in Monte Carlo sample 29. The cycle-averaged bench finds
    # no rest for QB at the shortest write cycle, so the 1 is lost. 100 such
    # cycles followed by a retention check with BLB at 0 still hold it. The
    # kit draws mismatch device by device in netlist order, so the sample that
    # shows the case moves whenever the array gains devices.
    attempt3 = extracted(M1={"w": 0.64, "l": 0.15, "type": "nfet_01v8"},
                         M2={"w": 0.64, "l": 0.15, "type": "nfet_01v8"},
                         M4={"w": 1.28, "l": 0.15}, M5={"w": 0.84, "l": 0.2})
    bench = extracted_bench(tmp_path, "fs", attempt3, seed=29)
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


# ONE DECK A RUN
def test_a_write_of_0_is_held_from_its_own_end_state(tmp_path):
    # The deck loads with the cell storing 1, and the retention check of the
    # write of 0 must start from the written state, not from that nodeset
    bench = kit_bench(tmp_path, "tt")
    written = bench.write_transient(0)
    assert bench.nodeset["q"] == 0.8
    held = bench.held(0, *written.end)
    assert held > 700
    assert bench.nodeset["q"] == pytest.approx(written.end[0]) and bench.nodeset["q"] < 0.1
    assert (bench.loads, bench.resets) == (1, 1)


def test_a_flip_forced_during_the_read_is_not_held(tmp_path):
    copy = tmp_path / "array_2x2_5t.spice"
    copy.write_text(schematic())
    fault = ROOT / "tests" / "faults" / "bitcell_read_flip.patch"
    patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    bench = bitcell.Bench(str(kit_header(tmp_path, "tt")), copy.read_text(), VDD, Ngspice(),
                          io.StringIO())
    held1, _ = bench.read_disturb(1)
    assert held1 < 0
    # the same bench reads a stored 0 and keeps it, since the extra device pulls Q low
    held0, _ = bench.read_disturb(0)
    assert held0 > 0


def test_the_loop_sources_load_the_cell_as_its_own_gates_do(tmp_path):
    # The loop's sources replaced by zero-volt sources give back the plain
    # cell, whose gates are charged from Q and QB
    bench = kit_bench(tmp_path, "tt")
    plain = kit_bench(tmp_path, "tt")
    deck = plain.deck

    def shorted(nodeset, extra=()):
        lines = [line for line in deck(nodeset, extra).splitlines()
                 if not line.startswith(("Bq ", "Bqb "))]
        return "\n".join(lines[:-1] + ["Vqshort qin q 0", "Vqbshort qbin qb 0", ".end"])
    plain.deck = shorted
    for value in (0, 1):
        assert bench.write_transient(value).crossing == pytest.approx(
            plain.write_transient(value).crossing, rel=1e-6)


def test_a_reset_keeps_the_samples_mismatch(tmp_path):
    (tmp_path / "nominal").mkdir()
    nominal = kit_bench(tmp_path / "nominal", "tt").leakage(1)
    bench = bitcell.Bench(str(kit_header(tmp_path, "tt", seed=3)), schematic(), VDD, Ngspice(),
                          io.StringIO())
    first = bench.leakage(1)
    bench.leakage(0)
    assert bench.resets == 1
    assert bench.leakage(1) == first
    assert bench.resets == 2 and bench.loads == 1
    assert first != pytest.approx(nominal, rel=1e-3)


def test_figures_do_not_hang_on_the_order_of_analyses(tmp_path):
    fresh = kit_bench(tmp_path, "tt").write(1)
    bench = kit_bench(tmp_path, "tt")
    bench.butterfly()
    bench.halfselect_rest()
    bench.read_transient(0)
    assert bench.write(1) == fresh


def test_flip_searches_in_either_order(tmp_path):
    first = ideal_bench(tmp_path, 0.2, 0.3)
    searches = first.flip_search(0), first.flip_search(1)
    second = ideal_bench(tmp_path, 0.2, 0.3)
    assert (second.flip_search(1), second.flip_search(0)) == searches[::-1]


def test_a_monte_carlo_run_loads_each_deck_once(tmp_path):
    header = str(kit_header(tmp_path, "tt", seed=5))
    log = io.StringIO()
    bench = bitcell.Bench(header, schematic(), VDD, Ngspice(), log)
    peer = bitcell.PeerBench(header, schematic(), VDD, Ngspice(), log)
    figures = dict(bitcell.measure(bench, peer, (1.0, 1.0, 1.0), nominal=False, log=log))
    assert (bench.loads, peer.loads) == (1, 1)
    assert (bench.resets, peer.resets) == (6, 1)
    assert figures["read_held0_mv"] > 0 and figures["read_held1_mv"] > 0
    assert figures["write0_ns"] < 50 and figures["write1_ns"] < 50


def test_a_continuation_that_stops_short_fails(tmp_path):
    bench = bitcell.Bench("header.spice", schematic(), VDD, FakeSpice(values=[1.0, 0.5]),
                          io.StringIO())
    with pytest.raises(bitcell.BenchError, match="continuation ended"):
        bench.retention(0.8, 0.0, {cell: (VDD, 0.0) for cell in bitcell.OTHERS})


def test_a_pwl_in_a_dc_analysis_is_refused(tmp_path):
    bench = bitcell.Bench("header.spice", schematic(), VDD, FakeSpice(values=[0.0]),
                          io.StringIO())
    with pytest.raises(bitcell.BenchError, match="PWL source in a DC analysis"):
        bench._setup(bench.state(1), {"rwl0": [(0, 0), (1, VDD)]})


def standalone_leakage(tmp_path, stored, name="bitcell_5t"):
    """Second simulation: the leaf cell alone at the hold bias, in pA, drawn
    from every source that sits at VDD."""
    spice = standalone(tmp_path, {}, stored, ["op"], name)
    assert (spice.vector("xcell.q")[0] > spice.vector("xcell.qb")[0]) == bool(stored)
    at_vdd = ["i(vdd)"] + [f"i(v{node})" for node, value in HOLD_ALONE[name].items()
                           if value == VDD]
    return -1e12 * sum(spice.vector(name)[0] for name in at_vdd)


@pytest.mark.parametrize("stored", [0, 1])
def test_leakage_matches_the_cell_alone(tmp_path, stored):
    bench = kit_bench(tmp_path, "tt")
    alone = standalone_leakage(tmp_path, stored)
    assert alone > 0
    assert bench.leakage(stored) == pytest.approx(alone, rel=0.10)


def test_leak_ratio_matches_both_cells_alone(tmp_path):
    peer = [standalone_leakage(tmp_path, stored, "bitcell_6t") for stored in (0, 1)]
    alone = standalone_leakage(tmp_path, 1) / (sum(peer) / 2)
    bench = kit_bench(tmp_path, "tt").leakage(1)
    peer_bench_ = peer_bench(tmp_path, "tt")
    mean = (peer_bench_.leakage(0) + peer_bench_.leakage(1)) / 2
    assert min(peer) > 0
    assert bench / mean == pytest.approx(alone, rel=0.10)


# SECOND SIMULATIONS OF THE TIMED FIGURES
HOLD_ALONE = {"bitcell_5t": {"bl": VDD, "blb": 0, "rwl": 0, "wwl": 0},
              "bitcell_6t": {"bl": VDD, "blb": VDD, "wl": 0}}


def standalone(tmp_path, sources, stored, analysis, name="bitcell_5t"):
    """The leaf cell NAME alone under SOURCES, from STORED, after ANALYSIS; returns ngspice."""
    header = kit_header(tmp_path, "tt")
    topology = netlist.TOPOLOGIES[name]
    sized = sizing.read(ROOT / "sizing" / f"{name}.toml", topology.device_names)
    bias = {**HOLD_ALONE[name], **sources}
    q, qb = (VDD, 0.0) if stored else (0.0, VDD)
    pins = " ".join(pin.lower() if pin not in ("VDD", "VSS") else {"VDD": "vdd", "VSS": "0"}[pin]
                    for pin in topology.ports)
    deck = [f"* standalone {name}", f".include {header}", ".option abstol=1e-15",
            netlist.subckt(topology, sized), f"Xcell {pins} {name}", f"Vdd vdd 0 {VDD}"]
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


class Recorder:
    """Passes every call to ngspice and keeps each deck with the commands run on it."""

    def __init__(self, spice):
        self.spice, self.runs = spice, []

    def load(self, deck):
        self.runs.append((deck, []))
        self.spice.load(deck)

    def command(self, text):
        self.runs[-1][1].append(text)
        self.spice.command(text)

    def vector(self, name):
        return self.spice.vector(name)


@pytest.mark.parametrize("corner", ["tt", "fs"])
def test_peer_write_time_matches_a_meas_on_the_same_deck(tmp_path, corner):
    # fs has the slowest nfet, where the peer's write takes about 12 ns. The
    # write's deck and every command the bench gave it are replayed.
    recorder = Recorder(Ngspice())
    bench = peer_bench(tmp_path, corner, recorder)
    written = bench.write_transient(0)
    figure = bench.write_time(0, written, held=1.0)
    [(deck, commands)] = recorder.runs
    spice = Ngspice()
    spice.load(deck)
    for command in commands:
        spice.command(command)
    t_wl = 1.0 + timing.EDGE_NS + timing.DATA_SETUP_NS
    spice.command(f"meas tran tcross when v(q)=v(qb) cross=last from={t_wl}n")
    assert figure < 50
    assert figure == pytest.approx(1e9 * spice.vector("tcross")[0] - (t_wl + timing.EDGE_NS / 2),
                                   abs=0.01)


def test_peer_at_tt_writes_and_reads_back_both_values(tmp_path):
    bench = peer_bench(tmp_path, "tt")
    assert bench.write(0) < 50 and bench.write(1) < 50
    assert "read wrong" not in bench.log.getvalue()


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
    """Settings of a bench run in TMP_PATH, whose build/gds holds the leaves."""
    build.build(tmp_path / "build", root=ROOT)
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic())
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(cells), "SIGNOFF_VDD": "0.8", "SIGNOFF_SEED": "3"}


def run_main(tmp_path, settings, fake):
    """bitcell.main from TMP_PATH as the project root; (status, printed, log)."""
    out, log = io.StringIO(), io.StringIO()
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        status = bitcell.main(settings, fake, out, log)
    finally:
        os.chdir(cwd)
    return status, out.getvalue(), log.getvalue()


@pytest.mark.parametrize("fake", [FakeSpice(values=[0.1, float("nan"), 0.3]),
                                  FakeSpice(values=None),
                                  FakeSpice(values=[0.1, 0.2], fail_on="command"),
                                  FakeSpice(values=[0.1, 0.2], fail_on="load")],
                         ids=["garbled", "missing", "crashed analysis", "crashed load"])
def test_a_failed_run_prints_no_figure(tmp_path, fake):
    status, out, log = run_main(tmp_path, environ(tmp_path), fake)
    assert status == 1 and out == ""
    assert "bitcell bench failed" in log


@pytest.mark.parametrize("key", ["SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_a_missing_setting_fails(tmp_path, key):
    settings = environ(tmp_path)
    del settings[key]
    status, out, log = run_main(tmp_path, settings, FakeSpice(values=[0.0]))
    assert status == 1 and out == "" and key in log


@pytest.mark.parametrize("array", ["array_2x2_5t", "array_2x2_6t"])
def test_a_netlist_without_the_addressed_cell_fails(tmp_path, array):
    settings = environ(tmp_path)
    text = schematic()
    start = text.index(f".subckt {array}")
    end = text.index(".ends", start)
    text = text[:start] + text[start:end].replace("xr0c0_q", "xr9c9_q") + text[end:]
    Path(settings["SIGNOFF_NETLIST"]).write_text(text)
    status, out, log = run_main(tmp_path, settings, FakeSpice(values=[0.0]))
    assert status == 1 and out == "" and "xr0c0_q" in log and array in log


def test_a_netlist_without_the_6t_array_fails(tmp_path):
    settings = environ(tmp_path)
    text = schematic()
    Path(settings["SIGNOFF_NETLIST"]).write_text(text[:text.index(".subckt array_2x2_6t")])
    status, out, log = run_main(tmp_path, settings, FakeSpice(values=[0.0]))
    assert status == 1 and out == "" and "no subcircuit array_2x2_6t" in log


@pytest.mark.parametrize("leaf", ["bitcell_5t", "bitcell_6t"])
def test_a_missing_leaf_gds_fails(tmp_path, leaf):
    settings = environ(tmp_path)
    (tmp_path / "build" / "gds" / f"{leaf}.gds").unlink()
    status, out, log = run_main(tmp_path, settings, FakeSpice(values=[0.0]))
    assert status == 1 and out == "" and leaf in log


# AREA
def leaf_gds(path, name, width, height, boxes=1):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for index in range(boxes):
        cell.shapes(layout.layer(*tech.BOUNDARY)).insert(
            db.Box(index, 0, tech.nm(width) + index, tech.nm(height)))
    layout.write(str(path))


@pytest.mark.parametrize("size_5t, size_6t, ratio", [
    ((4.0, 1.0), (2.0, 1.0), 2.0),      # 5T larger: 4.0 um2 over 2.0 um2
    ((2.0, 0.5), (2.0, 1.0), 0.5),      # 5T smaller: 1.0 um2 over 2.0 um2
])
def test_area_ratio_by_hand_in_both_orders(tmp_path, size_5t, size_6t, ratio):
    leaf_gds(tmp_path / "bitcell_5t.gds", "bitcell_5t", *size_5t)
    leaf_gds(tmp_path / "bitcell_6t.gds", "bitcell_6t", *size_6t)
    area_5t, area_6t, got = bitcell.areas(tmp_path)
    assert (area_5t, area_6t) == pytest.approx((size_5t[0] * size_5t[1], size_6t[0] * size_6t[1]))
    assert got == pytest.approx(ratio)
    assert (got > 1) == (area_5t > area_6t)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot be read"), ("garbled", "cannot be read"),
    ("other cell", "no cell bitcell_5t"), ("two boxes", "2 boundary shapes")])
def test_a_bad_leaf_gds_fails(tmp_path, case, message):
    path = tmp_path / "bitcell_5t.gds"
    if case == "garbled":
        path.write_bytes(b"not a layout")
    elif case == "other cell":
        leaf_gds(path, "bitcell_6t", 1.0, 1.0)
    elif case == "two boxes":
        leaf_gds(path, "bitcell_5t", 1.0, 1.0, boxes=2)
    with pytest.raises(bitcell.BenchError, match=message):
        bitcell.leaf_area_um2(path, "bitcell_5t")


def test_leaf_areas_match_the_array_pitch(tmp_path):
    # The pitch of each bitcell in its array, from the array's outline less
    # its edge columns, margins, tap rows and precharge row, over the cells
    # with their dummies
    build.build(tmp_path, root=ROOT)
    area_5t, area_6t, _ = bitcell.areas(tmp_path / "gds")
    for recipe, area in ((tiler.RECIPES["array_2x2_5t"], area_5t),
                         (tiler.RECIPES["array_2x2_6t"], area_6t)):
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{recipe.name}.gds"))
        boundary = layout.layer(*tech.BOUNDARY)
        outline = layout.cell(recipe.name).dbbox_per_layer(boundary)
        strap = layout.cell(recipe.strap.NAME).dbbox_per_layer(boundary)
        side = layout.cell(recipe.leaves.edge.SIDE).dbbox_per_layer(boundary)
        charge = layout.cell(recipe.leaves.precharge.NAME).dbbox_per_layer(boundary)
        taps = len(recipe.tap_rows()) * strap.height() + 2 * tech.um(edge.MARGIN) \
            + charge.height()
        if recipe.leaves.driver is not None:
            taps += layout.cell(recipe.leaves.driver.NAME).dbbox_per_layer(boundary).height()
        pitch = ((outline.width() - 2 * side.width()) / (recipe.columns + 2)) \
            * ((outline.height() - taps) / (recipe.rows + 2))
        assert area == pytest.approx(pitch, abs=1e-9)


@pytest.mark.parametrize("change, found", [("drop", 35), ("add", 37)])
def test_a_driver_of_the_wrong_size_is_refused(change, found):
    # The bench leaves the array's write drivers out and counts what it took
    flat = schematic()
    lines = flat.splitlines()
    if change == "drop":
        lines.remove(next(line for line in lines if line.lower().startswith("xrwc0_xmp6 ")))
    else:
        at = lines.index(next(line for line in lines if line.lower().startswith("xrwc0_xmp6 ")))
        lines.insert(at, "xextra xrwc0_web WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    with pytest.raises(bitcell.BenchError, match=f"{found} devices of its write drivers found, "
                                                 f"expected 36"):
        bitcell.Bench("header.spice", "\n".join(lines) + "\n", VDD, None, io.StringIO())


class Commands(FakeSpice):
    """A stand-in for ngspice that keeps every command."""

    def __init__(self):
        super().__init__(values=[0.0])
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_a_pwl_starts_at_its_dc_value_and_a_later_transient_holds_it_constant(tmp_path):
    spice = Commands()
    bench = bitcell.Bench("header.spice", schematic(), VDD, spice, io.StringIO())
    bench._setup(bench.state(1), {"rwl0": [(0, 0.3), (1, VDD)]}, transient=True)
    assert "alter @vrwl0[pwl] = [ 0 0.3 1e-09 0.8 ]" in spice.commands
    assert spice.commands[spice.commands.index("alter @vrwl0[pwl] = [ 0 0.3 1e-09 0.8 ]") + 1] \
        == "alter vrwl0 dc = 0.3"
    spice.commands.clear()
    bench._setup(bench.state(1), transient=True)
    assert "alter @vrwl0[pwl] = [ 0 0 1 0 ]" in spice.commands
    assert not any(command.startswith("alter @vwwl0[pwl]") for command in spice.commands)


def test_a_command_too_long_for_ngspice_is_refused():
    # The PWL of a long transient, such as 80 points, passes the length at which ngspice cuts
    points = " ".join(f"{1e-9 * (k + 0.123):.9g} {VDD * (k % 2):.9g}" for k in range(80))
    spice = Ngspice()
    with pytest.raises(SpiceError, match="characters"):
        spice.command(f"alter @vrwl0[pwl] = [ {points} ]")
    longest = "echo " + "x" * (spice_module.COMMAND_CHARACTERS - 5)
    spice.command(longest)
    with pytest.raises(SpiceError, match="characters"):
        spice.command(longest + "x")
