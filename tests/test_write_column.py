import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from purl_tiles.benches import timing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import write_column                                    # noqa: E402
from test_column import Ngspice, flat_names, header    # noqa: E402

SHIPPED = timing.WriteCycle()
CORNER = "tt"


def test_shipped_decks_are_the_generators_output():
    assert (ROOT / "benches" / "write_read.sp").read_text() == write_column.write_read_deck()
    assert (ROOT / "benches" / "driver.sp").read_text() == write_column.driver_deck()
    assert (ROOT / "benches" / "peer_write_read.sp").read_text() == \
        write_column.peer_write_read_deck()


# TIMING CHECK
def test_the_shipped_cycle_is_accepted_with_the_widest_we_by_hand():
    # 7 setup, 0.5 skew, 50 word line, 1 hold
    assert timing.check_write(SHIPPED).we_width == pytest.approx(58.5)
    assert timing.we_max_ns() == pytest.approx(58.5)


@pytest.mark.parametrize("field, value", [
    ("edge", 1.01), ("skew", 0.51), ("setup", 6.99), ("din_setup", 0.99), ("hold", 0.99),
    ("din_hold", 0.99), ("we_low", 9.99), ("pchg_lead", 0.99)])
def test_a_cycle_just_past_a_rule_is_refused(field, value):
    with pytest.raises(timing.TimingError, match=field):
        timing.check_write(replace(SHIPPED, **{field: value}))


@pytest.mark.parametrize("field, value", [
    ("edge", 1.01), ("precharge", 4.99), ("strobe", 39.99), ("pchg_lead", 0.99)])
def test_a_read_just_past_a_rule_is_refused(field, value):
    read = replace(timing.ReadCycle(), **{field: value})
    with pytest.raises(timing.TimingError, match=field):
        timing.check_read(read)
    with pytest.raises(timing.TimingError, match=field):
        write_column.write_read_deck(read=read)


def test_the_shipped_read_is_accepted():
    assert timing.check_read(timing.ReadCycle()).precharge == timing.PRECHARGE_NS


def test_a_we_one_edge_wider_is_refused_by_both_benches():
    wider = replace(SHIPPED, wl_pulse=SHIPPED.wl_pulse + timing.MAX_EDGE_NS)
    for deck in (write_column.write_read_deck, write_column.driver_deck):
        with pytest.raises(timing.TimingError, match="we_width 59.5"):
            deck(wider)


def test_a_write_without_a_precharge_between_pulses_is_refused():
    # PCHG_B rises 1 ns before WE, so 5.99 ns of WE low leaves 4.99 ns of precharge
    with pytest.raises(timing.TimingError, match="precharge 4.99"):
        timing.check_write(replace(SHIPPED, we_low=9.99, pchg_lead=5.0))


def test_a_longer_setup_is_refused_as_a_wider_we():
    with pytest.raises(timing.TimingError, match="we_width"):
        timing.check_write(replace(SHIPPED, setup=8.0))


@pytest.mark.parametrize("value", ["7", None, float("nan"), -1.0, True])
def test_a_garbled_time_is_refused(value):
    with pytest.raises(timing.TimingError, match="is not a time"):
        timing.check_write(replace(SHIPPED, setup=value))
    with pytest.raises(timing.TimingError, match="is not a time"):
        timing.check_read(replace(timing.ReadCycle(), strobe=value))


# ROWS
def rows():
    table = tomllib.loads((ROOT / "signoff" / "sram.toml").read_text())
    return {row["name"]: row for row in table["spec"]}


def test_driver_fraction_row_lies_a_margin_under_the_half_select_fraction():
    limit = rows()["driver_blb_fraction"]["max"]
    assert timing.blb_high_duty() - timing.FRACTION_MARGIN - 1e-4 < limit
    assert limit <= timing.blb_high_duty() - timing.FRACTION_MARGIN


def test_driver_and_write_read_rows_follow_the_cycle_times():
    assert rows()["driver_blb_setup"]["max"] == timing.WE_SETUP_NS
    assert rows()["driver_bl_setup"]["max"] == timing.WE_SETUP_NS
    assert rows()["write_read_16x2"]["min"] == timing.READ_MARGIN_MV


# SECOND SIMULATIONS
def run(deck, netlist):
    """The deck's measurements and its vectors, from one ngspice run."""
    lines = flat_names(deck).splitlines()
    spice = Ngspice()
    spice.load("\n".join([lines[0], header(CORNER), netlist, *lines[1:]]))
    start = len(spice.lines)
    spice.command("run")
    found = {}
    for line in spice.lines[start:]:
        name, _, value = line.replace("stdout", "").partition("=")
        try:
            found[name.strip()] = float(value.split()[0])
        except (IndexError, ValueError):
            continue
    times = [1e9 * t for t in spice.vector("time")]
    return found, times, spice


def at_time(times, values, when):
    after = next(index for index, t in enumerate(times) if t >= when)
    t0, t1 = times[after - 1], times[after]
    return values[after - 1] + (values[after] - values[after - 1]) * (when - t0) / (t1 - t0)


def test_blb_high_fraction_matches_the_blb_vector(extracted_column):
    found, times, spice = run(write_column.driver_deck(), extracted_column)
    blb = spice.vector("blb0")
    period = SHIPPED.we_width + SHIPPED.we_low
    last = write_column.START_NS + (write_column.CYCLES - 1) * period - SHIPPED.pchg_lead
    high = sum(t1 - t0 for t0, t1, v in zip(times, times[1:], blb)
               if t0 >= last and v > 0.08)
    assert 0.8 < high / period < 1.0
    assert found["blb_high_fraction"] == pytest.approx(high / period, abs=0.002)


def test_blb_hold_level_matches_the_blb_vector(extracted_column):
    found, times, spice = run(write_column.driver_deck(), extracted_column)
    level = at_time(times, spice.vector("blb0"), write_column.HOLD_NS)
    assert write_column.HOLD_NS < write_column.START_NS - SHIPPED.pchg_lead
    assert found["blb_hold_mv"] == pytest.approx(1000 * level, abs=0.05)
    assert 0 <= found["blb_hold_mv"] < 20


def test_write_read_margins_match_the_bl_vectors(extracted_column):
    found, times, spice = run(write_column.write_read_deck(), extracted_column)
    bl = {column: spice.vector(f"bl{column}") for column in (0, 1)}
    # Strobes: WE falls 58.5 ns after it rises, the read follows 5 ns later and
    # is strobed 40 ns on, and the next write starts 6 ns after that strobe
    first = write_column.START_NS + 58.5 + 5 + 40
    second = first + 6 + 58.5 + 5 + 40
    values = {(0, 1): 0, (1, 1): 1, (0, 2): 1, (1, 2): 0}
    margins = []
    for (column, number), value in values.items():
        strobe = first if number == 1 else second
        level = at_time(times, bl[column], strobe)
        margin = 1000 * (level - 0.4) if value else 1000 * (0.4 - level)
        assert found[f"margin{column}_{number}"] == pytest.approx(margin, abs=2.0)
        margins.append(margin)
    assert found["margin_mv"] == pytest.approx(min(margins), abs=2.0)
    assert min(margins) > timing.READ_MARGIN_MV
