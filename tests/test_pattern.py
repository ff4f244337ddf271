import io
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from purl_tiles import tiler
from purl_tiles.benches import pattern, recovery, timing
from purl_tiles.benches.pattern import Operation

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import pattern_deck                                    # noqa: E402
from test_column import header                         # noqa: E402

CORNER = "tt"
CASE = replace(tiler.RECIPES["array_2x2_5t"], name="pattern_2x2")


# OPERATION LISTS
def test_the_committed_decks_are_the_generators_output():
    assert (ROOT / "benches" / "pattern.sp").read_text() == pattern_deck.bench_deck()
    assert (ROOT / "benches" / "pattern_full.sp").read_text() == pattern_deck.full_deck()
    assert (ROOT / "benches" / "write0_over1.sp").read_text() == pattern_deck.over1_deck()


def test_the_bench_runs_on_the_cell_and_shape_of_the_post_script():
    table = tomllib.loads((ROOT / "signoff" / "sram.toml").read_text())
    bench = next(entry for entry in table["bench"] if entry["name"] == "pattern")
    assert bench == {"name": "pattern", "deck": "benches/pattern.sp", "cell": pattern.CELL,
                     "post": "python3 -m purl_tiles.benches.pattern"}
    recipe = tiler.RECIPES[pattern.CELL]
    assert (recipe.rows, recipe.columns) == pattern.SHAPE


def test_the_write0_over1_bench_runs_its_own_list_on_the_same_array():
    table = tomllib.loads((ROOT / "signoff" / "sram.toml").read_text())
    bench = next(entry for entry in table["bench"] if entry["name"] == "write0_over1")
    assert bench == {"name": "write0_over1", "deck": "benches/write0_over1.sp",
                     "cell": pattern.CELL, "post": "python3 -m purl_tiles.benches.pattern over1"}
    row = next(entry for entry in table["spec"] if entry["name"] == "write0_over1_8x8")
    assert (row["figure"], row["max"], row["samples"], row["corners"]) == \
        ("write0_over1.errors_total", 0, 40, ["ss"])


def test_the_2x2_list_by_hand():
    W, R = "write", "read"
    expected = [
        # all 1, the checkerboard, its inverse and all 0
        (W, 0, (1, 1)), (R, 0, (1, 1)), (W, 1, (1, 1)), (R, 1, (1, 1)),
        (W, 0, (1, 0)), (R, 0, (1, 0)), (W, 1, (0, 1)), (R, 1, (0, 1)),
        (W, 0, (0, 1)), (R, 0, (0, 1)), (W, 1, (1, 0)), (R, 1, (1, 0)),
        (W, 0, (0, 0)), (R, 0, (0, 0)), (W, 1, (0, 0)), (R, 1, (0, 0)),
        # walking 1 in row 0, then in row 1
        (W, 0, (1, 0)), (R, 0, (1, 0)), (W, 0, (0, 1)), (R, 0, (0, 1)),
        (R, 0, (0, 1)), (R, 1, (0, 0)), (W, 0, (0, 0)),
        (W, 1, (1, 0)), (R, 1, (1, 0)), (W, 1, (0, 1)), (R, 1, (0, 1)),
        (R, 0, (0, 0)), (R, 1, (0, 1)), (W, 1, (0, 0))]
    found = pattern.operations(2, 2)
    assert [(op.kind, op.row, op.word) for op in found] == expected
    assert [op.group for op in found] == ["all1"] * 4 + ["checker"] * 8 + ["all0"] * 4 \
        + ["walk1"] * 14


def test_the_full_walk_on_2x2_by_hand():
    W, R = "write", "read"
    expected = [
        (W, 0, (0, 0)), (R, 0, (0, 0)), (W, 1, (0, 0)), (R, 1, (0, 0)),
        # each write in row 0 followed by a read of row 0, then of row 1
        (W, 0, (1, 0)), (R, 0, (1, 0)), (R, 1, (0, 0)),
        (W, 0, (0, 1)), (R, 0, (0, 1)), (R, 1, (0, 0)),
        (W, 0, (0, 0)), (R, 0, (0, 0)), (R, 1, (0, 0)),
        # in row 1 the written row is read first
        (W, 1, (1, 0)), (R, 1, (1, 0)), (R, 0, (0, 0)),
        (W, 1, (0, 1)), (R, 1, (0, 1)), (R, 0, (0, 0)),
        (W, 1, (0, 0)), (R, 1, (0, 0)), (R, 0, (0, 0))]
    found = pattern.full_walk(2, 2)
    assert [(op.kind, op.row, op.word) for op in found] == expected
    assert [op.group for op in found] == ["all0"] * 4 + ["walk1"] * 18


def test_the_over1_list_on_2x2_by_hand():
    expected = [("write", 0, (0, 0)), ("read", 0, (0, 0)),
                ("write", 1, (0, 0)), ("read", 1, (0, 0))]
    found = pattern.over1(2, 2)
    assert [(op.kind, op.row, op.word) for op in found] == expected
    assert {op.group for op in found} == {"over1"}


def test_the_8x8_lists_count_as_planned():
    listed = pattern.operations(8, 8)
    # 4 backgrounds of 8 writes and 8 reads; per row 8 writes and reads, 8 reads, 1 write
    assert len(listed) == 64 + 8 * (16 + 8 + 1) == 264
    assert sum(op.kind == "read" for op in listed) == 32 + 8 * 16
    full = pattern.full_walk(8, 8)
    # all 0 written and read; 9 writes a row, each followed by 8 reads
    assert sum(op.kind == "write" for op in full) == 8 + 72
    assert sum(op.kind == "read" for op in full) == 8 + 576


def test_the_walk_reads_every_row_with_the_last_one_hot_word_in_place():
    listed = pattern.operations(8, 8)
    # Row 2's walk starts after the 64 background operations and two rows of 25
    start = 64 + 2 * 25
    reads = listed[start + 16:start + 24]
    assert [op.row for op in reads] == list(range(8))
    assert reads[2].word == (0,) * 7 + (1,)
    assert all(op.word == (0,) * 8 for index, op in enumerate(reads) if index != 2)
    assert listed[start + 24] == Operation("write", 2, (0,) * 8, "walk1")


# DECKS
def strobes(deck):
    return {name: float(at) for name, at in
            re.findall(r"(?m)^\.meas tran (\w+) find v\(bl\d\) at=(\S+)n$", deck)}


def test_each_read_is_strobed_as_the_write_read_bench_strobes():
    found = strobes(pattern_deck.bench_deck())
    # WE rises at 3 ns and falls 58.5 ns later, RWL rises 5 ns after that and
    # the strobe is 40 ns on; the next WE rises 6 ns after the strobe
    assert found["op1_bl0"] == 3 + 58.5 + 5 + 40 == 106.5
    assert found["op3_bl7"] == 106.5 + 6 + 58.5 + 5 + 40
    # Reads of the walk's every row follow each other by 5 ns of precharge
    first = 64 + 16
    assert found[f"op{first + 1}_bl0"] - found[f"op{first}_bl0"] == 45.0


def test_times_late_in_the_run_keep_the_picosecond():
    operations = pattern.operations(8, 8)
    _, scheduled, end = pattern_deck.schedule(operations, 8, 8, timing.WriteCycle(),
                                              timing.ReadCycle())
    found = strobes(pattern_deck.bench_deck())
    assert end > 10000
    assert len(found) == 2 * 8 * len(scheduled)
    for index, (rise, strobe) in scheduled.items():
        assert found[f"op{index}_bl5"] == pytest.approx(strobe, abs=1e-6)
        assert found[f"op{index}_pre5"] == pytest.approx(rise - 0.5, abs=1e-6)
    assert "13932.375n" in pattern_deck.bench_deck()


def test_the_least_step_stays_well_over_the_times_resolution():
    # With 0.5 ns the least step came within three ulps of the time at 8.42 us
    # and the run stopped there
    end = float(re.search(r"(?m)^\.tran 0\.05n (\S+)n ", pattern_deck.bench_deck())[1])
    assert 1e-11 * pattern_deck.MAX_STEP_NS * 1e-9 >= 10 * math.ulp(end * 1e-9)


def test_the_deck_follows_the_shape_of_an_odd_array():
    recipe = tiler.RECIPES["array_3x5_5t"]
    operations = pattern.operations(3, 5)
    deck = pattern_deck.deck(operations, "odd shape", recipe)
    instance = next(line for line in deck.splitlines() if line.startswith("Xarray "))
    assert instance.split()[1:-1] == [
        "bl0", "bl1", "bl2", "bl3", "bl4", "blb0", "blb1", "blb2", "blb3", "blb4",
        "rwl0", "rwl1", "rwl2", "wwl0", "wwl1", "wwl2", "pchg_b", "we",
        "din0", "din1", "din2", "din3", "din4", "vdd", "0"]
    assert instance.split()[-1] == "array_3x5_5t"
    assert len(strobes(deck)) == 2 * 5 * sum(op.kind == "read" for op in operations)
    assert deck.count("+ v(xarray.xr") == 15
    assert "v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vsup}" in deck


def test_the_over1_deck_starts_every_cell_at_1():
    deck = pattern_deck.over1_deck()
    starts = re.findall(r"(?m)^\+ v\(xarray\.xr(\d)c(\d)\.q\)=(\S+) v\(xarray\.xr\1c\2\.qb\)=(\S+)$",
                        deck)
    assert len(starts) == 64
    assert {(q, qb) for _, _, q, qb in starts} == {("{vsup}", "0")}
    # Eight writes of all 0, each read 5 ns after WE falls and strobed 40 ns on
    assert len(strobes(deck)) == 2 * 8 * 8
    assert strobes(deck)["op1_bl0"] == 3 + 58.5 + 5 + 40
    assert deck.count("Vdin") == 8 and "Vdin3 din3 0 PWL(0n 0)" in deck


# COUNTING
ONE, ZERO = Operation("read", 0, (1,), "all1"), Operation("read", 0, (0,), "all0")


def figures(reads, levels, vdd=0.8, starts=None):
    starts = starts or [vdd] * len(levels)
    volts = {(index, 0): (start, level) for index, (start, level)
             in enumerate(zip(starts, levels))}
    return pattern.figures(pattern.bits(reads, volts, vdd))


def test_the_least_margin_is_the_same_in_both_orders():
    assert figures([ONE, ONE], [0.55, 0.75])["margin_mv"] == pytest.approx(150.0)
    assert figures([ONE, ONE], [0.75, 0.55])["margin_mv"] == pytest.approx(150.0)
    assert figures([ZERO, ONE], [0.2, 0.7])["margin_mv"] == pytest.approx(200.0)
    assert figures([ONE, ZERO], [0.7, 0.2])["margin_mv"] == pytest.approx(200.0)


def test_a_read_at_the_margin_passes_and_one_just_past_it_is_an_error():
    at = timing.READ_MARGIN_MV / 1000
    assert figures([ONE], [0.4 + at])["errors_all1"] == 0
    assert figures([ONE], [0.4 + at - 1e-6])["errors_all1"] == 1
    assert figures([ZERO], [0.4 - at])["errors_all0"] == 0
    assert figures([ZERO], [0.4 - at + 1e-6])["errors_all0"] == 1
    # At 0.6 V the threshold is 300 mV
    assert figures([ZERO], [0.3 - at], vdd=0.6)["errors_all0"] == 0
    assert figures([ZERO], [0.3 - at + 1e-6], vdd=0.6)["errors_all0"] == 1


def test_a_wrong_or_undecided_value_is_an_error_with_a_signed_margin():
    found = figures([ONE, ZERO, ONE], [0.1, 0.1, 0.4])
    assert found["errors_all1"] == 2 and found["errors_all0"] == 0
    assert found["errors_total"] == 2
    assert found["margin_mv"] == pytest.approx(-300.0)


def test_a_read_from_a_bl_not_precharged_is_an_error():
    # A read of 0 that BL, still low from a write, passes unread
    least = pattern.PRECHARGED * 0.8
    assert figures([ZERO], [0.1], starts=[least])["errors_all0"] == 0
    assert figures([ZERO], [0.1], starts=[least - 1e-6])["errors_all0"] == 1
    found = figures([ZERO, ONE], [0.1, 0.8], starts=[0.8, 0.5])
    assert (found["errors_all0"], found["errors_all1"]) == (0, 1)
    assert found["margin_mv"] == pytest.approx(300.0)
    found = figures([ONE, ZERO], [0.8, 0.1], starts=[0.5, 0.8])
    assert (found["errors_all0"], found["errors_all1"]) == (0, 1)


def test_each_group_counts_its_own_errors():
    reads = [Operation("read", 0, (1, 0), group) for group in pattern.GROUPS]
    levels = {(0, 0): 0.8, (0, 1): 0.8, (1, 0): 0.0, (1, 1): 0.0,
              (2, 0): 0.8, (2, 1): 0.0, (3, 0): 0.0, (3, 1): 0.8, (4, 0): 0.8, (4, 1): 0.8}
    volts = {place: (0.8, level) for place, level in levels.items()}
    found = pattern.figures(pattern.bits(reads, volts, 0.8))
    assert found == {"errors_all0": 1, "errors_all1": 1, "errors_checker": 0,
                     "errors_walk1": 2, "errors_over1": 1, "errors_total": 5,
                     "margin_mv": -400.0}


# FAILURES: a run that can't be judged prints no figure
def complete_log(operations, vdd=0.8):
    lines = ["Circuit: * pattern", "", "  Measurements for Transient Analysis", ""]
    for index, operation in enumerate(operations):
        if operation.kind == "read":
            for column, bit in enumerate(operation.word):
                lines.append(f"{pattern.start_name(index, column)} = {vdd:e}")
                lines.append(f"{pattern.measure_name(index, column)} = {vdd * bit:e}")
    return "\n".join(lines) + "\n"


def post(folder, text, vdd="0.8"):
    if text is not None:
        (folder / "run.log").write_text(text)
    out, log = io.StringIO(), io.StringIO()
    status = pattern.post({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}, out, log,
                          shape=(2, 2))
    return status, out.getvalue(), log.getvalue()


def test_a_complete_log_gives_every_figure(tmp_path):
    status, out, log = post(tmp_path, complete_log(pattern.operations(2, 2)))
    assert status == 0
    assert out.splitlines() == ["errors_all0 = 0", "errors_all1 = 0", "errors_checker = 0",
                                "errors_walk1 = 0", "errors_total = 0", "margin_mv = 400"]
    assert log.startswith("worst read: ")


GOOD = complete_log(pattern.operations(2, 2))


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("op28_bl1 = 8.000000e-01\n", ""), "op28_bl1 0 times"),
    (GOOD.replace("op28_pre1 = 8.000000e-01\n", ""), "op28_pre1 0 times"),
    (GOOD.replace("op28_bl1 = 8.000000e-01", "op28_bl1 = 8.0000x0e-01"), "not a number"),
    (GOOD.replace("op28_bl1 = 8.000000e-01", "op28_bl1 = failed"), "not a number"),
    (GOOD.replace("op28_bl1 = 8.000000e-01", "op28_bl1 = nan"), "not a level"),
    (GOOD + "op28_bl1 = 8.000000e-01\n", "op28_bl1 2 times"),
    (GOOD + "op29_bl0 = 0.000000e+00\n", "op29_bl0, which no read"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n", "ngspice failed"),
    (GOOD.replace("Circuit:", "Error: unknown subckt: xarray\nCircuit:"), "ngspice failed"),
    (None, "run.log"),
])
def test_a_broken_run_fails_and_prints_no_figure(tmp_path, text, message):
    status, out, log = post(tmp_path, text)
    assert status == 1
    assert out == ""
    assert "pattern bench failed" in log and message in log


def test_the_over1_post_script_counts_its_own_list(tmp_path):
    operations = pattern.over1(2, 2)
    text = complete_log(operations).replace("op3_bl1 = 0.000000e+00", "op3_bl1 = 3.500000e-01")
    (tmp_path / "run.log").write_text(text)
    out, log = io.StringIO(), io.StringIO()
    status = pattern.post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.8"}, out, log,
                          shape=(2, 2), listing="over1")
    assert status == 0, log.getvalue()
    assert out.getvalue().splitlines() == ["errors_over1 = 1", "errors_total = 1",
                                           "margin_mv = 50"]
    assert "operation 3, row 1, column 1" in log.getvalue()
    # The bench's own list does not fit this log
    status, out, log = post(tmp_path, None)
    assert (status, out) == (1, "")


def test_the_over1_post_script_fails_on_a_broken_run(tmp_path):
    text = complete_log(pattern.over1(2, 2)).replace("op1_pre0 = 8.000000e-01\n", "")
    (tmp_path / "run.log").write_text(text)
    out, log = io.StringIO(), io.StringIO()
    status = pattern.post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.8"}, out, log,
                          shape=(2, 2), listing="over1")
    assert (status, out.getvalue()) == (1, "")
    assert "op1_pre0 0 times" in log.getvalue()


def test_a_run_without_its_supply_fails(tmp_path):
    status, out, log = post(tmp_path, GOOD, vdd="")
    assert (status, out) == (1, "")


def test_the_full_walk_fails_without_a_run_folder(tmp_path):
    out, log = io.StringIO(), io.StringIO()
    assert pattern.main(["full", "--run", str(tmp_path)], out=out, log=log) == 1
    assert out.getvalue() == "" and "run.sp" in log.getvalue()


def test_the_full_walk_fails_without_the_runs_ngspice_settings(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=0.8\n.include cells.spice\n"
                                     ".end\n")
    out, log = io.StringIO(), io.StringIO()
    assert pattern.main(["full", "--run", str(tmp_path)], out=out, log=log) == 1
    assert out.getvalue() == "" and ".spiceinit" in log.getvalue()


def test_a_run_deck_with_two_supplies_is_refused():
    with pytest.raises(pattern.PatternError, match="vdd"):
        pattern.run_vdd(".param vdd=0.8\n.param vdd=0.6\n")
    assert pattern.run_vdd(".param vdd=0.6\n.param vsup={vdd}\n.param vdd=0.6\n") == 0.6


# SIMULATIONS ON THE HAND-WRITTEN 2X2 ARRAY
def leaves():
    """bitcell_5t, precharge_5t and blb_driver as make writes them."""
    spice = ROOT / "build" / "spice"
    try:
        array = (spice / "array_2x2_5t.spice").read_text()
        texts = [(spice / name).read_text() for name in ("bitcell_5t.spice", "blb_driver.spice")]
    except OSError as error:
        pytest.fail(f"the leaf netlists are not built (make views): {error}")
    charge = re.search(r"(?ms)^\.subckt precharge_5t .*?^\.ends precharge_5t$", array)
    if not charge:
        pytest.fail("build/spice/array_2x2_5t.spice holds no precharge_5t")
    return "\n".join(texts + [charge[0]])


def simulate(folder, case, deck):
    """DECK on the array CASE in FOLDER, with ngspice's output as run.log."""
    lines = deck.splitlines()
    text = "\n".join([lines[0], header(CORNER), leaves(), case, *lines[1:]]) + "\n"
    try:
        recovery.run(text, folder, name="run")
    except recovery.RecoveryError as error:
        pytest.fail(f"ngspice failed: {error}")
    return (folder / "run.log").read_text()


def bench_2x2():
    return pattern_deck.deck(pattern.operations(2, 2), "pattern bench on the 2x2 case", CASE)


def over1_2x2():
    return pattern_deck.deck(pattern.over1(2, 2), "write 0 over 1 on the 2x2 case", CASE,
                             start=1)


def judged(folder, listing="bench"):
    out, log = io.StringIO(), io.StringIO()
    status = pattern.post({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "0.8"}, out, log,
                          shape=(2, 2), listing=listing)
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in out.getvalue().splitlines())}
    return status, values, log.getvalue()


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    simulate(folder, (CASES / "pattern_2x2.spice").read_text(), bench_2x2())
    return folder


def test_the_2x2_case_reads_every_bit_right(clean_run):
    status, values, log = judged(clean_run)
    assert status == 0, log
    assert values["errors_total"] == 0
    assert values["margin_mv"] > timing.READ_MARGIN_MV
    assert "wrong read" not in log


def patched_case(folder, fault):
    """The 2x2 case with the planted bug FAULT applied, in a copy under FOLDER."""
    copy = folder / "copy"
    (copy / "tests" / "cases").mkdir(parents=True)
    (copy / "tests" / "cases" / "pattern_2x2.spice").write_text(
        (CASES / "pattern_2x2.spice").read_text())
    try:
        patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / fault)],
                                 cwd=copy, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("patch is not installed")
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return (copy / "tests" / "cases" / "pattern_2x2.spice").read_text()


def test_a_cell_stuck_at_0_gives_exactly_its_reads_of_1(tmp_path):
    case = patched_case(tmp_path, "pattern_stuck0.patch")
    assert "bitcell_stuck0" in case

    simulate(tmp_path, case, bench_2x2())
    status, values, log = judged(tmp_path)
    assert status == 0, log
    # r1c0 must return 1 in the all-1 read of row 1 (operation 3), the
    # inverse checkerboard's read of row 1 (11) and the walk's read of row 1
    # after the one-hot word at column 0 (24)
    assert values["errors_all1"] == 1
    assert values["errors_checker"] == 1
    assert values["errors_all0"] == 0
    assert values["errors_walk1"] == 1
    assert values["errors_total"] == 3
    wrong = [line for line in log.splitlines() if line.startswith("wrong read:")]
    assert [re.search(r"operation (\d+), row (\d), column (\d)", line).groups()
            for line in wrong] == [("3", "1", "0"), ("11", "1", "0"), ("24", "1", "0")]
    assert values["margin_mv"] < -200


def test_the_2x2_case_takes_a_0_over_a_1_in_every_cell(tmp_path):
    simulate(tmp_path, (CASES / "pattern_2x2.spice").read_text(), over1_2x2())
    status, values, log = judged(tmp_path, "over1")
    assert status == 0, log
    assert values["errors_over1"] == values["errors_total"] == 0
    assert values["margin_mv"] > timing.READ_MARGIN_MV


def test_a_cell_stuck_at_1_gives_exactly_its_read_of_0(tmp_path):
    case = patched_case(tmp_path, "pattern_stuck1.patch")
    assert "bitcell_stuck1" in case
    simulate(tmp_path, case, over1_2x2())
    status, values, log = judged(tmp_path, "over1")
    assert status == 0, log
    # r1c0 keeps its 1 through the write of row 1 (operation 2) and is read at 3
    assert values["errors_over1"] == values["errors_total"] == 1
    wrong = [line for line in log.splitlines() if line.startswith("wrong read:")]
    assert [re.search(r"operation (\d+), row (\d), column (\d)", line).groups()
            for line in wrong] == [("3", "1", "0")]
    assert values["margin_mv"] < -200


def test_the_checkerboard_read_matches_a_plain_deck(clean_run, tmp_path):
    # The checkerboard written into row 1 (0 in column 0, 1 in column 1), which
    # held 1 1 while row 0 held 1 0, and read back: WE rises at 3 ns, the word
    # lines at 10 and 10.5 ns for 50 ns, WE falls at 61.5 ns, RWL and PCHG_B
    # rise at 66.5 ns and BL is strobed at 106.5 ns, with 1.25 ns ramps and the
    # bench's step limit
    deck = "\n".join([
        "* checkerboard row written and read back",
        "Vdd vdd 0 0.8",
        "Vwe we 0 PWL(0 0 2.375n 0 3.625n 0.8 60.875n 0.8 62.125n 0)",
        "Vpchg pchg_b 0 PWL(0 0 1.375n 0 2.625n 0.8 60.875n 0.8 62.125n 0 65.875n 0 "
        "67.125n 0.8 105.875n 0.8 107.125n 0)",
        "Vdin1 din1 0 PWL(0 0 1.375n 0 2.625n 0.8)",
        "Vrwl rwl1 0 PWL(0 0 9.375n 0 10.625n 0.8 59.375n 0.8 60.625n 0 65.875n 0 "
        "67.125n 0.8 105.875n 0.8 107.125n 0)",
        "Vwwl wwl1 0 PWL(0 0 9.875n 0 11.125n 0.8 59.875n 0.8 61.125n 0)",
        "Xarray bl0 bl1 blb0 blb1 0 rwl1 0 wwl1 pchg_b we 0 din1 vdd 0 pattern_2x2",
        ".nodeset v(xarray.xr0c0.q)=0.8 v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)=0 "
        "v(xarray.xr0c1.qb)=0.8 v(xarray.xr1c0.q)=0.8 v(xarray.xr1c0.qb)=0 "
        "v(xarray.xr1c1.q)=0.8 v(xarray.xr1c1.qb)=0",
        f".tran 0.05n 108n 0 {pattern_deck.MAX_STEP_NS:g}n",
        ".meas tran low find v(bl0) at=106.5n",
        ".meas tran high find v(bl1) at=106.5n",
        ".end"])
    output = simulate(tmp_path, (CASES / "pattern_2x2.spice").read_text(), deck)
    levels = {name: float(value) for name, value in
              re.findall(r"(?m)^(low|high)\s*=\s*(\S+)", output)}
    plain = (1000 * (0.4 - levels["low"]), 1000 * (levels["high"] - 0.4))

    operations = pattern.operations(2, 2)
    assert operations[7] == Operation("read", 1, (0, 1), "checker")
    read = pattern.bits(operations, pattern.parse((clean_run / "run.log").read_text(),
                                                  operations), 0.8)
    bench = [bit.margin for bit in read if bit.index == 7]
    assert plain[0] > 200 and plain[1] > 200
    assert bench == [pytest.approx(plain[0], abs=1.0), pytest.approx(plain[1], abs=1.0)]
