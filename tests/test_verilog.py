import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from purl_tiles import tiler
from purl_tiles.benches import pattern, timing
from purl_tiles.benches.waves import write_cycle
from purl_tiles.views import verilog

ROOT = Path(__file__).resolve().parents[1]
PLAYER = ROOT / "tests" / "cases" / "verilog_player.v"
VIEWS = ROOT / "views" / "verilog"
sys.path.insert(0, str(ROOT / "benches"))
import pattern_deck                                    # noqa: E402

PORTS = {"pchg_b": "PCHG_B", "we": "WE", "din": "DIN", "rwl": "RWL", "wwl": "WWL"}
LEVELS = {0: 0, 1: 1, "x": 2, "z": 3}


# TOOLS
def tool(name, path=None):
    found = shutil.which(name, path=path)
    if found is None:
        pytest.fail(f"{name} is not installed or not on PATH, and the Verilog tests need it")
    return found


def test_a_missing_tool_fails_the_test_with_its_name(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="iverilog is not installed"):
        tool("iverilog", path=str(tmp_path))


# EVENTS AND RUNS
class Line:
    """One port's events, with the to() of purl_tiles.benches.waves.Wave."""

    def __init__(self, events, port, index=0):
        self.events, self.port, self.index = events, port, index

    def to(self, at, level):
        self.events.set(at, self.port, self.index, level)
        return self


class Events:
    def __init__(self):
        self.items = []

    def set(self, at, port, index, level):
        self.items.append((round(at * 1000), 1, len(self.items), port, index, LEVELS[level]))

    def strobe(self, at, label):
        # a strobe samples BL before the other events of its instant
        self.items.append((round(at * 1000), 0, len(self.items), "STROBE", label, 0))

    def text(self):
        return "".join(f"{at} {port} {index} {value}\n"
                       for at, _, _, port, index, value in sorted(self.items))


@dataclass
class Run:
    reads: dict         # label: (BL, BLB) as printed, BL[C-1] first
    counts: dict        # rule: count, with violations
    flags: list         # the model's "timing:" lines
    output: str


class Model:
    """A model compiled with the player, once, and run on event lists."""

    def __init__(self, recipe, folder, source=None, defines=()):
        self.recipe = recipe
        self.six_t = verilog.kind(recipe) == "6t"
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if source is None:
            source = verilog.write(recipe, self.folder / f"{recipe.name}.v")
        command = [tool("iverilog"), "-g2012", f"-DARRAY={recipe.name}",
                   f"-DROWS={recipe.rows}", f"-DCOLUMNS={recipe.columns}",
                   *(["-DSIX_T"] if self.six_t else []), *defines,
                   "-o", str(self.folder / "sim"), str(source), str(PLAYER)]
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode:
            pytest.fail(f"iverilog failed on {source}:\n{compiled.stdout}{compiled.stderr}")
        self.runs = 0

    def run(self, events):
        self.runs += 1
        path = self.folder / f"events{self.runs}.txt"
        path.write_text(events.text() if isinstance(events, Events) else events)
        result = subprocess.run([tool("vvp"), "-n", str(self.folder / "sim"), f"+events={path}"],
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode or "player: done" not in output:
            pytest.fail(f"the player did not finish:\n{output}")
        reads, counts, flags = {}, {}, []
        for line in output.splitlines():
            words = line.split()
            if line.startswith("read "):
                reads[int(words[2])] = (words[3], words[4])
            elif line.startswith("count "):
                counts[words[1]] = int(words[2])
            elif line.startswith("timing:"):
                flags.append(line)
        return Run(reads, counts, flags, output)


def word_text(word):
    """A word as the player prints BL, column C-1 first."""
    return "".join(str(bit) for bit in reversed(word))


def power_up(events, recipe, din):
    for port, level in (("VDD", 1), ("VSS", 0), ("WE", 0), ("PCHG_B", 0)):
        events.set(0.0, port, 0, level)
    for row in range(recipe.rows):
        for port in ("RWL", "WWL"):
            events.set(0.0, port, row, 0)
    for column, bit in enumerate(din):
        events.set(0.0, "DIN", column, bit)


def pattern_events(recipe, operations):
    """The pattern bench's schedule of OPERATIONS (purl_tiles.benches.pattern),
    from the waves that benches/pattern_deck.py types into its deck, at 50
    percent points; each read is strobed where the deck measures BL."""
    waves, strobes, _ = pattern_deck.schedule(operations, recipe.rows, recipe.columns,
                                              timing.WriteCycle(), timing.ReadCycle())
    events = Events()
    events.set(0.0, "VDD", 0, 1)
    events.set(0.0, "VSS", 0, 0)
    for name, wave in waves.items():
        match = re.fullmatch(r"([a-z_]+?)(\d*)", name)
        port, index = PORTS[match[1]], int(match[2] or 0)
        if port == "WWL" and verilog.kind(recipe) == "6t":
            continue
        events.set(0.0, port, index, wave.points[0][1])
        for start, end in zip(wave.points[1::2], wave.points[2::2]):
            events.set((start[0] + end[0]) / 2, port, index, end[1])
    for index, (_, strobe) in strobes.items():
        events.strobe(strobe, index)
    return events


def check_reads(run, operations, six_t, groups=pattern.GROUPS):
    wrong = []
    for index, operation in enumerate(operations):
        if operation.kind != "read" or operation.group not in groups:
            continue
        bl, blb = run.reads[index]
        if bl != word_text(operation.word):
            wrong.append((index, operation.row, operation.group, "BL", bl))
        expected_blb = (word_text([1 - bit for bit in operation.word]) if six_t
                        else "0" * len(operation.word))
        if blb != expected_blb:
            wrong.append((index, operation.row, operation.group, "BLB", blb))
    return wrong


@pytest.fixture(scope="module")
def model_3x5(tmp_path_factory):
    return Model(tiler.RECIPES["array_3x5_5t"], tmp_path_factory.mktemp("array_3x5_5t"))


@pytest.fixture(scope="module")
def model_2x2_6t(tmp_path_factory):
    return Model(tiler.RECIPES["array_2x2_6t"], tmp_path_factory.mktemp("array_2x2_6t"))


# GENERATOR
def test_ports_follow_array_ports_as_vectors():
    text = verilog.model(tiler.RECIPES["array_3x5_5t"])
    assert "module array_3x5_5t (BL, BLB, RWL, WWL, PCHG_B, WE, DIN, VDD, VSS);" in text
    for line in ("inout [4:0] BL;", "inout [4:0] BLB;", "input [2:0] RWL;", "input [2:0] WWL;",
                 "input PCHG_B;", "input WE;", "input [4:0] DIN;", "inout VDD;", "inout VSS;"):
        assert f"\n  {line}\n" in text
    six = verilog.model(tiler.RECIPES["array_2x2_6t"])
    assert "module array_2x2_6t (BL, BLB, WL, PCHG_B, WE, DIN, VDD, VSS);" in six
    assert "\n  input [1:0] WL;\n" in six and "RWL;" not in six


@pytest.mark.parametrize("name", tiler.RECIPES)
def test_every_bus_matches_array_ports(name):
    recipe = tiler.RECIPES[name]
    expected = []
    for bus, width in verilog.buses(recipe):
        expected += [f"{bus}[{i}]" for i in range(width)] if width else [bus]
    assert expected == tiler.array_ports(recipe)


def test_the_first_line_is_one_sentence_and_the_second_names_the_generator():
    lines = verilog.model(tiler.RECIPES["array_8x8_6t"]).splitlines()
    assert re.fullmatch(r"// [A-Z][^.]*\.", lines[0])
    assert "purl_tiles/views/verilog.py" in lines[1]
    assert lines[2] == "`timescale 1ns/1ps"


def test_the_times_are_timing_py_written_as_real_parameters():
    text = verilog.model(tiler.RECIPES["array_3x5_5t"])
    values = {name: float(value) for name, value in
              re.findall(r"localparam real (\w+) = ([0-9.]+);", text)}
    assert values["WE_MAX_NS"] == timing.we_max_ns() == 58.5
    assert values["WE_LOW_NS"] == timing.WE_LOW_NS
    assert values["DIN_SETUP_NS"] == timing.DIN_SETUP_NS
    assert values["DIN_HOLD_NS"] == timing.DIN_HOLD_NS
    assert values["WE_SETUP_NS"] == timing.WE_SETUP_NS
    assert values["WE_HOLD_NS"] == timing.WE_HOLD_NS
    assert values["WL_SKEW_NS"] == timing.WL_SKEW_NS
    assert values["PCHG_LEAD_NS"] == timing.PCHG_LEAD_NS
    # no other time stands in the checks
    checks = re.sub(r'"[^"]*"', "", text.split("// TIMING CHECKS")[1])
    assert not re.search(r"(?<![\w.])\d+\.\d*[1-9]", checks)


def test_a_changed_cycle_time_reaches_the_model(monkeypatch):
    monkeypatch.setattr(timing, "WE_LOW_NS", 12.5)
    assert "localparam real WE_LOW_NS = 12.5;" in verilog.model(tiler.RECIPES["array_2x2_5t"])


@pytest.mark.parametrize("value", [float("nan"), -1.0, "10", None])
def test_a_garbled_cycle_time_is_refused(monkeypatch, value):
    monkeypatch.setattr(timing, "DIN_HOLD_NS", value)
    with pytest.raises(verilog.VerilogError, match="DIN_HOLD_NS = .* is not a time"):
        verilog.model(tiler.RECIPES["array_2x2_5t"])


def test_the_6t_model_has_no_w3_or_w4_wwl_check():
    six = verilog.model(tiler.RECIPES["array_2x2_6t"])
    assert "w3_rwl_alone" not in six and "w4_wwl_we_low" not in six
    assert [rule.name for rule in verilog.rules(tiler.RECIPES["array_2x2_6t"])] == [
        "we_width", "we_low", "din_setup", "we_hold", "w4_we_setup", "w5_din_change",
        "w9_pchg_we", "w9_pchg_read"]


def test_a_recipe_without_a_driver_row_is_refused():
    leaves = replace(tiler.LEAVES_5T, driver=None)
    recipe = tiler.Recipe("array_2x2_nodriver", rows=2, columns=2, tap_pitch=8, leaves=leaves)
    with pytest.raises(verilog.VerilogError, match="no write driver row"):
        verilog.model(recipe)


def test_a_recipe_with_other_word_lines_is_refused():
    leaves = replace(tiler.LEAVES_5T, pins=("BL", "BLB", "RWL", "VDD", "VSS"))
    recipe = tiler.Recipe("array_2x2_odd", rows=2, columns=2, tap_pitch=8, leaves=leaves)
    with pytest.raises(verilog.VerilogError, match="no model for word lines RWL"):
        verilog.model(recipe)


def test_a_user_recipe_gets_its_own_model():
    recipe = tiler.Recipe("array_12x7_5t", rows=12, columns=7, tap_pitch=8)
    text = verilog.model(recipe)
    assert "module array_12x7_5t (" in text and "input [11:0] RWL;" in text


# COMMAND AND COMMITTED VIEWS
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "purl_tiles.views.verilog", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_the_command_writes_the_model(tmp_path):
    out = tmp_path / "model.v"
    result = command("array_3x5_5t", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == verilog.model(tiler.RECIPES["array_3x5_5t"])


def test_the_command_refuses_an_unknown_array_with_one_line(tmp_path):
    result = command("array_9x9_5t", str(tmp_path / "model.v"))
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [result.stderr.strip()]
    assert "no array named array_9x9_5t" in result.stderr
    assert not (tmp_path / "model.v").exists()


def test_the_command_gives_its_usage():
    result = command("--help")
    assert result.returncode == 0
    assert "RECIPE_NAME" in result.stdout and "OUT" in result.stdout


@pytest.mark.parametrize("name", tiler.RECIPES)
def test_the_committed_view_is_the_generators_output(name):
    path = VIEWS / f"{name}.v"
    assert path.is_file(), f"{path} is missing"
    assert path.read_text() == verilog.model(tiler.RECIPES[name])


# YOSYS
@pytest.mark.parametrize("name", tiler.RECIPES)
def test_yosys_reads_and_elaborates_every_committed_view(name):
    path = VIEWS / f"{name}.v"
    result = subprocess.run([tool("yosys"), "-q", "-p",
                             f"read_verilog -sv {path}; hierarchy -check -top {name}; proc"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "ERROR" not in output, output
    messages = [line for line in output.splitlines()
                if line.strip() and "Latch inferred" not in line
                and "limited support for tri-state" not in line]
    assert messages == []


def test_yosys_without_the_guard_refuses_the_checks():
    path = VIEWS / "array_3x5_5t.v"
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog -sv -nosynthesis {path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "ERROR" in result.stdout + result.stderr


# LEGAL CYCLES
@pytest.mark.parametrize("name", tiler.RECIPES)
def test_the_pattern_list_reads_back_right_with_no_flag(name, tmp_path):
    recipe = tiler.RECIPES[name]
    model = Model(recipe, tmp_path)
    operations = pattern.operations(recipe.rows, recipe.columns)
    run = model.run(pattern_events(recipe, operations))
    assert run.flags == [] and run.counts["violations"] == 0
    assert len(run.reads) == sum(operation.kind == "read" for operation in operations)
    assert check_reads(run, operations, model.six_t) == []


def test_every_cell_of_array_3x5_5t_is_written_and_read_both_ways(model_3x5):
    recipe = model_3x5.recipe
    operations = pattern.operations(recipe.rows, recipe.columns)
    groups = {operation.group for operation in operations if operation.kind == "read"}
    assert groups == {"all0", "all1", "checker", "walk1"}
    run = model_3x5.run(pattern_events(recipe, operations))
    assert run.counts["violations"] == 0
    # every cell read as 0 and as 1 in the checkerboard and its inverse
    seen = {(row, column, bit) for index, operation in enumerate(operations)
            if operation.kind == "read" and operation.group == "checker"
            for row, column, bit in [(operation.row, c, b)
                                     for c, b in enumerate(operation.word)]}
    assert len(seen) == 2 * recipe.rows * recipe.columns
    assert check_reads(run, operations, False) == []


def test_the_full_walking_1_reads_back_right(model_3x5):
    recipe = model_3x5.recipe
    operations = pattern.full_walk(recipe.rows, recipe.columns)
    run = model_3x5.run(pattern_events(recipe, operations))
    assert run.counts["violations"] == 0
    assert check_reads(run, operations, False) == []


def test_the_yosys_view_reads_the_pattern_list_right_in_icarus(tmp_path):
    recipe = tiler.RECIPES["array_3x5_5t"]
    model = Model(recipe, tmp_path, defines=["-DSYNTHESIS"])
    operations = pattern.operations(recipe.rows, recipe.columns)
    run = model.run(pattern_events(recipe, operations))
    assert run.counts == {}
    assert check_reads(run, operations, False) == []


def test_cells_start_as_x_and_an_unpowered_array_reads_x(model_3x5):
    recipe = model_3x5.recipe
    events = Events()
    power_up(events, recipe, [0] * recipe.columns)
    events.set(10.0, "PCHG_B", 0, 1)
    events.set(10.0, "RWL", 1, 1)
    events.strobe(50.0, 0)
    events.set(50.0, "RWL", 1, 0)
    events.set(50.0, "PCHG_B", 0, 0)
    events.strobe(60.0, 1)
    events.set(70.0, "VDD", 0, 0)
    events.strobe(80.0, 2)
    run = model_3x5.run(events)
    assert run.reads[0] == ("xxxxx", "00000")
    assert run.reads[1] == ("11111", "00000")      # precharged
    assert run.reads[2] == ("xxxxx", "xxxxx")


# THE CASE WRITE
# Row 0 is written with A by the benches' own write_cycle, then row 1 with B
# by the case's cycle, then row 1, row 0 and row 1 again are read.
A = (1, 0, 1, 0, 1)
B = (0, 1, 1, 0, 0)


@dataclass(frozen=True)
class Cycle:
    """The case write, its times in ns from its WE rise, or from WE's fall
    for the ones marked so, and its first read's."""
    gap: float = 2 * timing.WE_LOW_NS                  # WE low before it
    din_lead: float = timing.DIN_SETUP_NS
    pchg_lead: float = timing.PCHG_LEAD_NS
    rwl_rise: float = timing.WE_SETUP_NS
    wwl_rise: float = timing.WE_SETUP_NS + timing.WL_SKEW_NS
    rwl_fall: float = timing.WE_SETUP_NS + timing.WL_PULSE_NS
    wwl_fall: float = timing.WE_SETUP_NS + timing.WL_SKEW_NS + timing.WL_PULSE_NS
    we_width: float = None                   # the later word line's fall and the hold
    din_change: float = None                 # a change of DIN[0] in the pulse
    pchg_early: float = 0.0                  # PCHG_B down before WE falls
    din_hold: float = timing.DIN_HOLD_NS     # from WE's fall
    read_pchg_lag: float = 0.0               # PCHG_B up after RWL in the read
    read_pchg_early: float = 0.0             # PCHG_B down before RWL falls
    wwl_in_read: bool = False                # WWL[1] with RWL[1] in the read
    we_in_read: bool = False                 # a WE pulse inside the read of row 0


def case_events(recipe, cycle):
    """The events of CYCLE on RECIPE's array; reads 1, 2 and 3 are of rows 1, 0 and 1."""
    six_t = verilog.kind(recipe) == "6t"
    columns = recipe.columns
    a, b = A[:columns], B[:columns]
    events = Events()
    power_up(events, recipe, a)
    lines = {"we": Line(events, "WE"), "pchg_b": Line(events, "PCHG_B"),
             "rwl": Line(events, "RWL", 0)}
    if not six_t:
        lines["wwl"] = Line(events, "WWL", 0)
    written = timing.WriteCycle()
    fall_a = write_cycle(lines, 3.0, written)
    # DIN leaves A for the inverse of B, so that every bit changes for B
    for column, bit in enumerate(b):
        events.set(fall_a + written.din_hold, "DIN", column, 1 - bit)

    at = fall_a + cycle.gap
    for column, bit in enumerate(b):
        events.set(at - cycle.din_lead, "DIN", column, bit)
    events.set(at - cycle.pchg_lead, "PCHG_B", 0, 1)
    events.set(at, "WE", 0, 1)
    rises = [("RWL", cycle.rwl_rise, cycle.rwl_fall)]
    if not six_t:
        rises.append(("WWL", cycle.wwl_rise, cycle.wwl_fall))
    for port, rise, fall in rises:
        events.set(at + rise, port, 1, 1)
        events.set(at + fall, port, 1, 0)
    width = cycle.we_width
    if width is None:
        width = max(fall for _, _, fall in rises) + timing.WE_HOLD_NS
    fall = at + width
    if cycle.din_change is not None:
        events.set(at + cycle.din_change, "DIN", 0, 1 - b[0])
    events.set(fall, "WE", 0, 0)
    events.set(fall - cycle.pchg_early, "PCHG_B", 0, 0)
    for column, bit in enumerate(b):
        if cycle.din_change is None or column:
            events.set(fall + cycle.din_hold, "DIN", column, 1 - bit)

    read = timing.ReadCycle()
    start = fall + read.precharge
    for label, row in ((1, 1), (2, 0), (3, 1)):
        strobe = start + read.strobe
        events.set(start + cycle.read_pchg_lag if label == 1 else start, "PCHG_B", 0, 1)
        events.set(start, "RWL", row, 1)
        if label == 1 and cycle.wwl_in_read and not six_t:
            events.set(start, "WWL", row, 1)
            events.set(strobe, "WWL", row, 0)
        if label == 2 and cycle.we_in_read:
            events.set(start + 10.0, "WE", 0, 1)
            events.set(start + 30.0, "WE", 0, 0)
        events.strobe(strobe, label)
        events.set(strobe, "RWL", row, 0)
        events.set(strobe - cycle.read_pchg_early if label == 1 else strobe, "PCHG_B", 0, 0)
        start = strobe + read.precharge
    return events


RULE_CASES = [
    # name, cycle, rules flagged, reads 1 to 3 (B, A, x for a row of x, 1 for precharged)
    ("legal", Cycle(), set(), "BAB"),
    ("we_width 58.5 ns", Cycle(we_width=58.5), set(), "BAB"),
    ("we_width 58.6 ns", Cycle(we_width=58.6), {"we_width"}, "xAx"),
    ("we_low 10.0 ns", Cycle(gap=10.0), set(), "BAB"),
    ("we_low 9.9 ns", Cycle(gap=9.9), {"we_low"}, "xAx"),
    ("din_setup 1.0 ns", Cycle(din_lead=1.0), set(), "BAB"),
    ("din_setup 0.9 ns", Cycle(din_lead=0.9), {"din_setup"}, "xAx"),
    ("din_setup 0 ns", Cycle(din_lead=0.0), {"din_setup"}, "xAx"),
    ("we_hold 1.0 ns after WWL", Cycle(we_width=58.5), set(), "BAB"),
    ("we_hold 0.9 ns after WWL", Cycle(we_width=58.4), {"we_hold"}, "xAx"),
    ("we_hold 1.0 ns after a later RWL", Cycle(rwl_fall=57.5, wwl_fall=57.0, we_width=58.5),
     set(), "BAB"),
    ("we_hold 0.9 ns after a later RWL", Cycle(rwl_fall=57.5, wwl_fall=57.0, we_width=58.4),
     {"we_hold"}, "xAx"),
    ("we_hold with WWL high", Cycle(we_width=57.4), {"we_hold", "w4_wwl_we_low"}, "xAx"),
    ("w3 RWL 0.5 ns ahead of WWL", Cycle(wwl_rise=7.5), set(), "BAB"),
    ("w3 RWL 0.6 ns ahead of WWL", Cycle(wwl_rise=7.6), {"w3_rwl_alone"}, "xAx"),
    ("w3 RWL 0.5 ns behind WWL", Cycle(rwl_fall=57.5, wwl_fall=57.0), set(), "BAB"),
    ("w3 WE in a read", Cycle(we_in_read=True), {"w3_rwl_alone", "w4_we_setup", "we_hold"},
     "BxB"),
    ("w4 WWL with the setup", Cycle(rwl_rise=7.0, wwl_rise=7.0), set(), "BAB"),
    ("w4 WWL in a read", Cycle(wwl_in_read=True), {"w4_wwl_we_low"}, "xAx"),
    ("w4 WWL 0.1 ns before WE", Cycle(wwl_rise=-0.1), {"w4_wwl_we_low", "w4_we_setup"}, "xAx"),
    ("w4 setup 7.0 ns", Cycle(rwl_rise=7.0, wwl_rise=7.5), set(), "BAB"),
    ("w4 setup 6.9 ns", Cycle(rwl_rise=6.9, wwl_rise=7.4), {"w4_we_setup"}, "xAx"),
    ("w4 setup 6.9 ns to an earlier WWL", Cycle(rwl_rise=7.0, wwl_rise=6.9), {"w4_we_setup"},
     "xAx"),
    ("w5 DIN held 1.0 ns", Cycle(din_hold=1.0), set(), "BAB"),
    ("w5 DIN held 0.9 ns", Cycle(din_hold=0.9), {"w5_din_change"}, "xAx"),
    ("w5 DIN changed with WE high", Cycle(din_change=30.0), {"w5_din_change"}, "xAx"),
    ("w9 PCHG_B 1.0 ns ahead of WE", Cycle(pchg_lead=1.0), set(), "BAB"),
    ("w9 PCHG_B 0.9 ns ahead of WE", Cycle(pchg_lead=0.9), {"w9_pchg_we"}, "xAx"),
    ("w9 PCHG_B 0.1 ns after WE", Cycle(pchg_lead=-0.1), {"w9_pchg_we"}, "xAx"),
    ("w9 PCHG_B falling with WE", Cycle(pchg_early=0.0), set(), "BAB"),
    ("w9 PCHG_B falling 0.1 ns before WE", Cycle(pchg_early=0.1), {"w9_pchg_we"}, "xAx"),
    ("w9 PCHG_B rising with RWL", Cycle(read_pchg_lag=0.0), set(), "BAB"),
    ("w9 PCHG_B 0.1 ns after RWL", Cycle(read_pchg_lag=0.1), {"w9_pchg_read"}, "xAx"),
    ("w9 PCHG_B falling with RWL", Cycle(read_pchg_early=0.0), set(), "BAB"),
    ("w9 PCHG_B falling 0.1 ns before RWL", Cycle(read_pchg_early=0.1), {"w9_pchg_read"},
     "1Ax"),
]

# In the 6T, WL follows the RWL times, so its hold counts from WL's fall
RULE_CASES_6T = [
    ("legal", Cycle(), set(), "BAB"),
    ("we_width 58.5 ns", Cycle(we_width=58.5), set(), "BAB"),
    ("we_width 58.6 ns", Cycle(we_width=58.6), {"we_width"}, "xAx"),
    ("we_low 10.0 ns", Cycle(gap=10.0), set(), "BAB"),
    ("we_low 9.9 ns", Cycle(gap=9.9), {"we_low"}, "xAx"),
    ("din_setup 1.0 ns", Cycle(din_lead=1.0), set(), "BAB"),
    ("din_setup 0.9 ns", Cycle(din_lead=0.9), {"din_setup"}, "xAx"),
    ("we_hold 1.0 ns", Cycle(we_width=58.0), set(), "BAB"),
    ("we_hold 0.9 ns", Cycle(we_width=57.9), {"we_hold"}, "xAx"),
    # PCHG_B falls with WE, so under WL too
    ("we_hold with WL high", Cycle(we_width=56.9), {"we_hold", "w9_pchg_read"}, "xAx"),
    ("WE in a read", Cycle(we_in_read=True), {"w4_we_setup", "we_hold"}, "BxB"),
    ("w4 setup 7.0 ns", Cycle(rwl_rise=7.0), set(), "BAB"),
    ("w4 setup 6.9 ns", Cycle(rwl_rise=6.9), {"w4_we_setup"}, "xAx"),
    ("w5 DIN held 1.0 ns", Cycle(din_hold=1.0), set(), "BAB"),
    ("w5 DIN held 0.9 ns", Cycle(din_hold=0.9), {"w5_din_change"}, "xAx"),
    ("w5 DIN changed with WE high", Cycle(din_change=30.0), {"w5_din_change"}, "xAx"),
    ("w9 PCHG_B 1.0 ns ahead of WE", Cycle(pchg_lead=1.0), set(), "BAB"),
    ("w9 PCHG_B 0.9 ns ahead of WE", Cycle(pchg_lead=0.9), {"w9_pchg_we"}, "xAx"),
    ("w9 PCHG_B falling 0.1 ns before WE", Cycle(pchg_early=0.1), {"w9_pchg_we"}, "xAx"),
    ("w9 PCHG_B 0.1 ns after WL", Cycle(read_pchg_lag=0.1), {"w9_pchg_read"}, "xAx"),
    ("w9 PCHG_B falling 0.1 ns before WL", Cycle(read_pchg_early=0.1), {"w9_pchg_read"},
     "1Ax"),
]


def expected_reads(letters, columns, six_t):
    words = {"A": word_text(A[:columns]), "B": word_text(B[:columns]),
             "x": "x" * columns, "1": "1" * columns}
    result = {}
    for label, letter in enumerate(letters, start=1):
        bl = words[letter]
        if not six_t:
            blb = "0" * columns
        elif letter in "AB":
            blb = "".join("1" if bit == "0" else "0" for bit in bl)
        else:
            blb = bl
        result[label] = (bl, blb)
    return result


def check_case(model, cycle, rules, letters):
    run = model.run(case_events(model.recipe, cycle))
    flagged = {name for name, count in run.counts.items()
               if count and name != "violations"}
    assert flagged == rules, run.output
    assert run.counts["violations"] == sum(count for name, count in run.counts.items()
                                           if name != "violations")
    for rule in rules:
        assert any(line.startswith(f"timing: {rule}: ") for line in run.flags), run.output
    assert len(run.flags) == run.counts["violations"]
    assert run.reads == expected_reads(letters, model.recipe.columns, model.six_t), run.output


@pytest.mark.parametrize("name, cycle, rules, letters", RULE_CASES,
                         ids=[case[0] for case in RULE_CASES])
def test_each_rule_just_inside_and_just_past_its_limit(model_3x5, name, cycle, rules, letters):
    check_case(model_3x5, cycle, rules, letters)


@pytest.mark.parametrize("name, cycle, rules, letters", RULE_CASES_6T,
                         ids=[case[0] for case in RULE_CASES_6T])
def test_each_6t_rule_just_inside_and_just_past_its_limit(model_2x2_6t, name, cycle, rules,
                                                          letters):
    check_case(model_2x2_6t, cycle, rules, letters)


def test_every_rule_has_a_case_past_its_limit():
    past = set().union(*(rules for _, _, rules, _ in RULE_CASES))
    assert past == {rule.name for rule in verilog.RULES}
    past_6t = set().union(*(rules for _, _, rules, _ in RULE_CASES_6T))
    assert past_6t == {rule.name for rule in verilog.rules(tiler.RECIPES["array_2x2_6t"])}


def test_a_we_held_high_is_flagged_before_it_falls(model_3x5):
    recipe = model_3x5.recipe
    events = Events()
    power_up(events, recipe, A)
    events.set(2.0, "PCHG_B", 0, 1)
    events.set(3.0, "WE", 0, 1)
    events.set(1000.0, "END", 0, 0)
    run = model_3x5.run(events)
    assert run.counts["we_width"] == 1 and run.counts["violations"] == 1
    assert run.flags[0].startswith("timing: we_width: WE high for 58.501 ns, over 58.5 ns")


def test_a_garbled_event_line_stops_the_player(model_3x5):
    output = subprocess.run(
        [tool("vvp"), "-n", str(model_3x5.folder / "sim"), f"+events={PLAYER}"],
        capture_output=True, text=True).stdout
    assert "player: line 1 of the events is not time, port, index and value" in output
    assert "player: done" not in output


# THE MODEL AGAINST THE TRANSISTORS
def test_the_checkerboard_of_the_pattern_bench_reads_back_right_in_array_8x8_5t(tmp_path):
    recipe = tiler.RECIPES[pattern.CELL]
    assert (recipe.rows, recipe.columns) == pattern.SHAPE
    model = Model(recipe, tmp_path, source=VIEWS / f"{recipe.name}.v")
    operations = pattern.operations(recipe.rows, recipe.columns)
    run = model.run(pattern_events(recipe, operations))
    assert run.counts["violations"] == 0
    checker = [index for index, operation in enumerate(operations)
               if operation.kind == "read" and operation.group == "checker"]
    assert len(checker) == 2 * recipe.rows
    assert check_reads(run, operations, False, groups=("checker",)) == []
    assert check_reads(run, operations, False) == []
    # the strobes are the deck's own
    deck = pattern_deck.bench_deck()
    _, strobes, _ = pattern_deck.schedule(operations, recipe.rows, recipe.columns,
                                          timing.WriteCycle(), timing.ReadCycle())
    for index in checker:
        strobe = strobes[index][1]
        assert f"{pattern.measure_name(index, 0)} find v(bl0) at={strobe:.9g}n" in deck
