import math
from pathlib import Path

import pytest

from purl_tiles import build, netlist, sizing, tech
from purl_tiles.benches import bitcell, timing
from purl_tiles.sizer import batch, cases, deck, evaluate, front, rows, screen, space

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"
# Attempt 8, a point of the recorded search's space, and the shipped attempt
# 9, whose 2.0 um M5 lies outside it
ATTEMPT8 = space.Point("nfet_01v8_lvt", 550, 150, 150, 150, 150, 220, 420, 1100)
SHIPPED = space.Point("nfet_01v8_lvt", 550, 250, 200, 150, 200, 220, 420, 2000)


# TIER 1
def test_the_minimum_cell_with_an_lvt_left_column_is_the_hand_sum_wide():
    # The 6T peer's 3.910 um, plus lvtn.9 over the well spacings on the
    # right (lvt M4 against hvt M5) and on the left (lvt M1 and M2 against hvt M3)
    extra = tech.LVT_HVT_FET_SPACE - (tech.NDIFF_NWELL_SPACE + tech.NWELL_PDIFF_ENCLOSURE)
    assert extra == 220
    low = space.Point("nfet_01v8_lvt", 420, 150, 150, 150, 150, 150, 420, 420)
    assert space.geometry(low) == (3910 + 2 * extra, 960)
    assert space.geometry(dict_point(low, left_type="nfet_01v8")) == (3910 + extra, 960)


def test_attempt_8_is_a_point_of_the_space():
    sized = sizing.read(ROOT / "sizing" / "attempts" / "bitcell_5t_attempt8.toml",
                        netlist.BITCELL_5T.polarities)
    assert space.from_sizing(sized) == ATTEMPT8
    assert space.area_um2(ATTEMPT8) == pytest.approx(5.29 * 0.96)


def test_the_shipped_sizing_lies_outside_the_space_by_the_width_of_m5():
    sized = build.read_sizings(ROOT)["bitcell_5t"]
    with pytest.raises(space.SpaceError, match="w5 = 2000 nm lies outside 420 to 1200 nm"):
        space.from_sizing(sized)
    assert SHIPPED.sizing() == sized
    assert space.area_um2(SHIPPED) == pytest.approx(6.19 * 1.04)


def dict_point(point, **changes):
    return space.Point(**{**point.as_dict(), **changes})


@pytest.mark.parametrize("changes, message", [
    ({"w_left": 415}, "outside"), ({"w_left": 845}, "outside"), ({"l5": 355}, "outside"),
    ({"w3": 1205}, "outside"), ({"l1": 152}, "off the 5 nm grid"),
    ({"left_type": "nfet_nokit"}, "not one of"), ({"w5": 0.5}, "whole number")])
def test_a_point_off_the_space_is_refused(changes, message):
    with pytest.raises(space.SpaceError, match=message):
        dict_point(ATTEMPT8, **changes).check()


def test_the_points_devices_hold_m4_as_drawn_and_as_the_schematic_gives_it():
    devices = ATTEMPT8.devices()
    assert ("nfet_01v8_lvt", 1100, 150) in devices and ("nfet_01v8_lvt", 550, 150) in devices


# GRID SCREEN
def test_the_grid_screen_refuses_the_broken_hvt_bin_and_accepts_a_shorter_length(tmp_path):
    broken, good = ("pfet_01v8_hvt", 420, 400), ("pfet_01v8_hvt", 420, 300)
    verdicts = screen.screen([broken, good], str(tmp_path))
    assert verdicts[broken] is not None and "jumps" in verdicts[broken]
    assert verdicts[good] is None


def _table(on, off, near_on, near_off):
    point, near = ("nfet_01v8", 500, 200), ("nfet_01v8", 505, 200)
    return point, {"tt": {point: (on, off), near: (near_on, near_off)}}


@pytest.mark.parametrize("first, second", [(1.0, 1.0), (1.0, 0.5)])
def test_the_screen_refuses_a_step_just_past_each_factor_in_either_order(first, second):
    for ratio, refused in ((screen.ON_RATIO * 0.999, False), (screen.ON_RATIO * 1.001, True)):
        on = (1.0, ratio) if first == second else (ratio, 1.0)
        point, table = _table(on[0], 1.0, on[1], 1.0)
        assert (screen.judge(point, table) is not None) == refused
    for ratio, refused in ((screen.OFF_RATIO * 0.999, False), (screen.OFF_RATIO * 1.001, True)):
        off = (1.0, ratio) if first == second else (ratio, 1.0)
        point, table = _table(1.0, off[0], 1.0, off[1])
        assert (screen.judge(point, table) is not None) == refused


def test_the_screen_refuses_a_model_that_fails_and_fails_without_a_measurement():
    point, table = _table(1.0, 1.0, 1.0, 1.0)
    near = ("nfet_01v8", 505, 200)
    assert "fails" in screen.judge(point, {"tt": {point: (1.0, 1.0), near: None}})
    assert "no current" in screen.judge(point, {"tt": {point: (1.0, 1.0), near: (0.0, 1.0)}})
    with pytest.raises(screen.ScreenError):
        screen.judge(point, {})
    with pytest.raises(screen.ScreenError):
        screen.judge(point, {"tt": {near: (1.0, 1.0)}})


# ROWS
def test_the_rows_come_from_the_configuration():
    found, statistics = rows.load(ROOT)
    names = {row.name for row in found}
    assert {"hold_snm0", "hold_snm1", "read_held0", "read_held1", "write_t0", "write_t1",
            "halfselect_held1", "halfselect_duty", "write_read_16x2"} <= names
    assert {stat.name for stat in statistics} >= {"hold_snm1_mc", "hold_snm1_mc_mean"}


def test_a_figure_just_past_a_row_violates_it():
    found, _ = rows.load(ROOT)
    by_name = {row.name: row for row in found}
    assert by_name["write_read_16x2"].met(100.0)
    assert not by_name["write_read_16x2"].met(99.99)
    assert by_name["write_t0"].met(50.0) and not by_name["write_t0"].met(50.01)
    assert by_name["halfselect_duty"].met(0.9119) and not by_name["halfselect_duty"].met(0.9118)
    with pytest.raises(rows.RowError):
        by_name["write_t0"].violation(math.nan)


def test_the_worst_corner_sets_the_violation_in_either_order():
    found, _ = rows.load(ROOT)
    row = [r for r in found if r.name == "hold_snm1"]
    for order in (("tt", "fs"), ("fs", "tt")):
        figures = {corner: {"snm1_mv": {"tt": 200.0, "fs": 50.0}[corner]} for corner in order}
        assert rows.violations(row, figures)["hold_snm1"] == pytest.approx(0.1)


# TIER 3
def _copies(values, figure="margin_mv"):
    return {"ss": [{figure: value} for value in values]}


def _spread(mean, sigma):
    """Twenty values of exactly MEAN and SIGMA."""
    base = [-1.0, 1.0] * 10
    scale = sigma / evaluate.statistics.stdev(base)
    return [mean + value * scale for value in base]


def test_tier_3_asks_a_margin_in_sigma_of_a_worst_sample_row():
    found, _ = rows.load(ROOT)
    row = [r for r in found if r.name == "halfselect_duty"]
    # Mean 0.95 and sigma 0.0127: 3 sigma leaves 0.9119
    for sigma, passed in ((0.01266, True), (0.01271, False)):
        values = _spread(0.95, sigma)
        assert evaluate.judge_copies(row, [], _copies(values, "halfselect_duty_max"))[0] == passed


def test_tier_3_takes_the_sigma_of_write_read_16x2_on_the_reads_delay():
    found, _ = rows.load(ROOT)
    row = [r for r in found if r.name == "write_read_16x2"]
    # Every margin met, the read's delay 10 ns with a sigma just under and just
    # over 10 ns: 3 sigma lands either side of the 40 ns strobe
    for sigma, passed in ((9.99, True), (10.01, False)):
        cells = [{"margin_mv": 414.0, "read0_ns": value} for value in _spread(10.0, sigma)]
        assert evaluate.judge_copies(row, [], {"ss": cells})[0] == passed


def test_the_reads_delay_by_hand():
    from purl_tiles.sizer import analyses
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    # The level is 0.3 V, VDD/2 less the read margin. BL passes it a third
    # of the way from 2 to 3 ns, or before the read starts, or never
    falling = [0.8, 0.8, 0.4, 0.1, 0.0]
    assert analyses.read_delay(times, falling, 1.0) == pytest.approx(1.0 + 1 / 3)
    early = [0.8, 0.2, 0.1, 0.1, 0.1]
    assert analyses.read_delay(times, early, 2.0) == 2.0
    slow = [0.8, 0.8, 0.75, 0.7, 0.65]
    assert analyses.read_delay(times, slow, 1.0) == 3.0


def test_tier_3_refuses_any_copy_that_misses_a_two_valued_row():
    found, _ = rows.load(ROOT)
    row = [r for r in found if r.name == "write_t0"]
    assert evaluate.judge_copies(row, [], _copies([1.0, 2.0, 1.5], "write0_ns"))[0]
    for values in ([1.0, 98.3, 1.5], [98.3, 1.0, 1.5]):
        passed, _, reasons = evaluate.judge_copies(row, [], _copies(values, "write0_ns"))
        assert not passed and "1 of 3" in reasons[0]


def test_the_copy_check_fails_on_copies_that_are_equal():
    cells = [{"snm0_mv": 90.0, "snm1_mv": 100.0}, {"snm0_mv": 91.0, "snm1_mv": 100.0}]
    with pytest.raises(evaluate.EvaluateError, match="equal snm1_mv"):
        evaluate.check_copies(cells)
    evaluate.check_copies([{"snm0_mv": 90.0, "snm1_mv": 100.0},
                           {"snm0_mv": 91.0, "snm1_mv": 100.001}])


def test_the_copy_check_fails_on_a_deck_without_mismatch(tmp_path):
    peer = build.read_sizings(ROOT)["bitcell_6t"]
    entries = [deck.Entry(ATTEMPT8.key(), ATTEMPT8.sizing())] * 2
    text = deck.deck(entries, peer, 2, faults=False)
    cells, _ = batch.run_one(evaluate.analyses.measure, "tt", 0, text, (2, 0, 2), str(tmp_path))
    with pytest.raises(evaluate.EvaluateError, match="no mismatch"):
        evaluate.check_copies(cells)


# CASES AND THE FRONT
def test_a_garbled_or_missing_case_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="cannot read"):
        cases.read(tmp_path / "trial_9999.toml")
    (tmp_path / "bad.toml").write_text("trial = [\n")
    with pytest.raises(cases.CaseError, match="does not parse"):
        cases.read(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text("trial = 1\ntier = 2\n")
    with pytest.raises(cases.CaseError, match="no point"):
        cases.read(tmp_path / "short.toml")
    with pytest.raises(cases.CaseError, match="no case files"):
        cases.read_all(tmp_path / "none")


def test_a_case_is_written_and_read_back(tmp_path):
    case = {"trial": 3, "tier": 2, "area_um2": 5.0784, "point": ATTEMPT8.as_dict(),
            "nominal": {"tt": {"snm1_mv": 251.2}}}
    cases.write(tmp_path / "trial_0003.toml", case, "test")
    found = cases.read(tmp_path / "trial_0003.toml")
    assert found["point"] == ATTEMPT8 and found["nominal"]["tt"]["snm1_mv"] == 251.2


def _case(trial, area, leak, tier=2):
    return {"trial": trial, "tier": tier, "area_um2": area, "point": ATTEMPT8,
            "nominal": {"tt": {"leak_ratio_q1": leak}}}


def test_the_front_is_the_same_in_either_order():
    a, b, c = _case(1, 4.5, 2.0), _case(2, 5.0, 1.0), _case(3, 5.0, 2.5)
    for order in ([a, b, c], [c, b, a]):
        assert [case["trial"] for case in front.pareto(order)] == [1, 2]
    assert front.pareto([_case(4, 4.0, 0.5, tier=1), b]) == [b]


# SHIPPING
def _shipped(trial, area, leak, misses=6, failed=()):
    return {"trial": trial, "area_um2": area,
            "signoff": {"failed": list(failed), "write_read_misses_ss": misses,
                        "leak_ratio_q1_tt": leak}}


REFERENCE = _shipped(0, 5.0784, 10.75, 6, ("area_ratio", "write_read_16x2"))
PROJECT = front.project_rows(ROOT)


def test_rows_1_to_3_and_the_project_rows_are_the_configurations():
    found, _ = rows.load(ROOT)
    names = {row.name for row in found} | {"hold_snm0_mc", "hold_snm0_mc_mean", "hold_snm1_mc",
                                           "hold_snm1_mc_mean", "snm_crosscheck"}
    assert set(front.ROWS_1_TO_3) <= names
    assert "write_read_16x2" in PROJECT and "halfselect_duty" in PROJECT


def test_the_choice_is_the_same_in_either_order():
    a, b = _shipped(1, 4.9, 3.0), _shipped(2, 5.0, 2.0)
    for order in ([a, b], [b, a]):
        assert front.choose(order, REFERENCE, PROJECT)["trial"] == 2


def test_a_candidate_just_past_a_row_is_not_chosen():
    low_leak = _shipped(1, 4.9, 1.0, failed=("halfselect_duty",))
    more_misses = _shipped(2, 4.9, 1.5, misses=7)
    larger = _shipped(3, 5.0785, 1.8)
    rows_1_to_3 = _shipped(4, 4.9, 1.9, failed=("read_held1",))
    kept = _shipped(5, 5.0784, 2.0, misses=6)
    found = [low_leak, more_misses, larger, rows_1_to_3, kept]
    assert front.choose(found, REFERENCE, PROJECT)["trial"] == 5
    assert front.qualifies(low_leak, REFERENCE, PROJECT) == [
        "misses halfselect_duty, which the shipped sizing meets"]
    assert front.choose(found[:4], REFERENCE, PROJECT) is None


def test_a_garbled_signoff_report_fails(tmp_path):
    from purl_tiles.sizer import extract
    with pytest.raises(extract.ExtractError, match="no signoff report"):
        extract.outcome(tmp_path)


# SECOND SIMULATIONS
def test_the_sizers_hold_snm_against_the_bitcell_bench_on_the_schematic(tmp_path, monkeypatch):
    peer = build.read_sizings(ROOT)["bitcell_6t"]
    text = deck.deck([deck.Entry(SHIPPED.key(), SHIPPED.sizing())], peer, 1)
    cells, _ = batch.run_one(evaluate.analyses.measure, "tt", 0, text, (1, 1, 1),
                             str(tmp_path / "sizer"))
    monkeypatch.chdir(tmp_path)
    (tmp_path / "header.spice").write_text(batch.header("tt"))
    netlist = (ROOT / "build" / "spice" / "array_2x2_5t.spice").read_text()
    snm0, snm1 = bitcell.Bench(str(tmp_path / "header.spice"), netlist, batch.VDD).butterfly()
    assert cells[0]["snm0_mv"] == pytest.approx(snm0, abs=1.0)
    assert cells[0]["snm1_mv"] == pytest.approx(snm1, abs=1.0)


def test_the_sizers_write_time_against_the_write_read_deck_on_the_extracted_column(
        tmp_path, extracted_column):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "tests"))
    import write_column
    from test_write_column import run

    peer = build.read_sizings(ROOT)["bitcell_6t"]
    text = deck.deck([deck.Entry(SHIPPED.key(), SHIPPED.sizing())], peer, 1)
    cells, _ = batch.run_one(evaluate.analyses.measure, "tt", 0, text, (1, 1, 1),
                             str(tmp_path))
    _, times, spice = run(write_column.write_read_deck(), extracted_column)
    q, qb = spice.vector("xarray.xr15c0_q"), spice.vector("xarray.xr15c0_qb")
    # The first write of row 15 in column 0 is a 0: WWL crosses 50 percent
    # 7.5 ns after WE, which rises at START_NS
    wl_mid = write_column.START_NS + timing.WE_SETUP_NS + timing.WL_SKEW_NS
    end = next(index for index, t in enumerate(times) if t > wl_mid + timing.WL_PULSE_NS)
    crossing = bitcell.last_crossing(times[:end], [a - b for a, b in zip(q[:end], qb[:end])],
                                     wl_mid - 1.0)
    extracted = crossing - wl_mid
    print(f"write of 0 at tt: sizer {cells[0]['write0_ns']:.4f} ns, extracted {extracted:.4f} ns")
    assert 0 < extracted < 5
    assert cells[0]["write0_ns"] == pytest.approx(extracted, rel=0.15)


# DESIGN REVIEW S1
def test_tier_3_refuses_attempt_8_which_fails_write_read_16x2_at_ss(tmp_path):
    # Deck 0 of the recorded check of attempt 8 at ss (seed 1001): its copy 3
    # reads the old value after a write of 0, as signoff's samples do
    found, statistics = rows.load(ROOT)
    jobs = evaluate._deck_jobs([ATTEMPT8] * evaluate.COPY_DECK_CELLS, "ss", 1001,
                               evaluate.peer_sizing(ROOT), False, evaluate.COPY_DECK_CELLS)
    cells, _ = batch.run_one(*jobs[0], str(tmp_path))
    evaluate.check_copies(cells)
    assert cells[3]["margin_mv"] < 0
    passed, _, reasons = evaluate.judge_copies(found, statistics, {"ss": cells})
    assert not passed
    assert "write_read_16x2@ss: 1 of 8 copies miss" in reasons


# REPLAYS OF RECORDED CASES
REPLAYS = (("trial_0002.toml", "fs", "snm1_mv"),             # attempt 8
           ("trial_0319.toml", "tt", "leak_ratio_q1"),       # a point of the front
           ("trial_0005.toml", "ss", "write0_margin_mv"))    # refused at tier 2


def test_three_recorded_cases_replay(tmp_path):
    recorded = [cases.read(CASES / name) for name, _, _ in REPLAYS]
    for case in recorded:
        width, height = space.geometry(case["point"])
        assert (width, height) == (case["width_nm"], case["height_nm"])
        assert space.area_um2(case["point"]) == pytest.approx(case["area_um2"], rel=1e-12)
    assert recorded[2]["tier"] == 1 and "write_read_16x2" in recorded[2]["refused"]
    peer = evaluate.peer_sizing(ROOT)
    for case, (name, corner, figure) in zip(recorded, REPLAYS):
        text = deck.deck([deck.Entry(case["point"].key(), case["point"].sizing())], peer, 1)
        cells, _ = batch.run_one(evaluate.analyses.measure, corner, 0, text, (1, 1, 1),
                                 str(tmp_path / name))
        assert cells[0][figure] == pytest.approx(case["nominal"][corner][figure], rel=1e-3), name


def test_the_lines_that_signoff_sim_prints_are_read_and_a_garbled_one_fails():
    from purl_tiles.sizer import extract
    text = ("write_read ss: margin0_1=418.05, margin_mv=418.05, write_recovery_ns=5\n"
            "bitcell tt vdd=0.6: snm0_mv=1\nNot a sign-off.\n")
    found = extract.printed(text)
    assert found == {"write_read": {"ss": {"margin0_1": 418.05, "margin_mv": 418.05,
                                           "write_recovery_ns": 5.0}}}
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.printed("write_read ss: margin_mv=4x8\n")
    with pytest.raises(extract.ExtractError, match="unparsed"):
        extract.printed("write_read ss: margin_mv=418, garbled\n")


def test_the_guard_band_is_extracted_less_schematic():
    from purl_tiles.sizer import extract
    band = extract.guard_band({"fs": {"snm1_mv": 139.0}, "tt": {"snm1_mv": 251.0}},
                              {"fs": {"snm1_mv": 132.0}, "tt": {"snm1_mv": 251.5}})
    assert band["snm1_mv"] == {"fs": -7.0, "tt": 0.5}
