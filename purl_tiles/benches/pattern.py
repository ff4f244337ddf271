import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import recovery, timing

CELL = "array_8x8_5t"
SHAPE = (8, 8)                  # rows and columns of CELL
GROUPS = ("all0", "all1", "checker", "walk1", "over1")
FULL_DECK = "benches/pattern_full.sp"
# ngspice prints BL to ten digits, so margins are kept to the nanovolt and a
# level printed exactly at the read margin is not taken for one a hair under it
DIGITS_MV = 6
# BL must stand above this fraction of VDD as RWL rises, or the read counts
# as wrong: a BL still low from a write of 0 would pass a read of 0 unread
PRECHARGED = recovery.PRECHARGED


class PatternError(RuntimeError):
    pass


@dataclass(frozen=True)
class Operation:
    kind: str           # write or read
    row: int
    word: tuple         # the bits written, or the bits the read must return, by column
    group: str          # the figure that counts the read's errors


@dataclass(frozen=True)
class Bit:
    index: int          # the read's place in the operation list
    row: int
    column: int
    group: str
    value: int          # the bit the read must return
    margin: float       # mV on the right side of VDD/2, negative for a wrong value
    start: float        # BL in volts as RWL rises
    precharged: bool    # BL stood above PRECHARGED of VDD as RWL rose


# OPERATION LISTS
class _Array:
    """The list being built, with the word each row holds; every cell starts
    at START, as the decks set it."""

    def __init__(self, rows, columns, start=0):
        self.stored = [(start,) * columns for _ in range(rows)]
        self.operations = []

    def write(self, group, row, word):
        self.stored[row] = tuple(word)
        self.operations.append(Operation("write", row, tuple(word), group))

    def read(self, group, row):
        self.operations.append(Operation("read", row, self.stored[row], group))


def _checker(row, column):
    return (row + column + 1) % 2


BACKGROUNDS = (
    ("all1", lambda row, column: 1),
    ("checker", _checker),
    ("checker", lambda row, column: 1 - _checker(row, column)),
    ("all0", lambda row, column: 0),
)


def one_hot(columns, column):
    return tuple(int(c == column) for c in range(columns))


def operations(rows, columns):
    """The bench's list: all 1, the checkerboard, its inverse and all 0, each
    row read right after it is written; then on the all-0 background, for
    each row, every one-hot word written and read back, every row read once,
    and the row written back to 0."""
    array = _Array(rows, columns)
    for group, value in BACKGROUNDS:
        for row in range(rows):
            array.write(group, row, [value(row, column) for column in range(columns)])
            array.read(group, row)
    for row in range(rows):
        for column in range(columns):
            array.write("walk1", row, one_hot(columns, column))
            array.read("walk1", row)
        for other in range(rows):
            array.read("walk1", other)
        array.write("walk1", row, (0,) * columns)
    return array.operations


def full_walk(rows, columns):
    """The full walking 1: all 0 written and read row by row, then every
    one-hot word of every row and the row's return to 0, each write followed
    by a read of that row and then of every other row."""
    array = _Array(rows, columns)
    for row in range(rows):
        array.write("all0", row, (0,) * columns)
        array.read("all0", row)
    for row in range(rows):
        words = [one_hot(columns, column) for column in range(columns)] + [(0,) * columns]
        for word in words:
            array.write("walk1", row, word)
            for other in [row] + [other for other in range(rows) if other != row]:
                array.read("walk1", other)
    return array.operations


def over1(rows, columns):
    """Every cell at 1, then each row written 0 and read right after."""
    array = _Array(rows, columns, start=1)
    for row in range(rows):
        array.write("over1", row, (0,) * columns)
        array.read("over1", row)
    return array.operations


# The lists that a post script judges, by the command that names them
LISTS = {"bench": operations, "over1": over1}


def measure_name(index, column):
    """The measure of BL at the strobe of read INDEX."""
    return f"op{index}_bl{column}"


def start_name(index, column):
    """The measure of BL as RWL rises for read INDEX."""
    return f"op{index}_pre{column}"


# JUDGING
def _level(printed, name):
    values = printed.pop(name, [])
    if len(values) != 1:
        raise PatternError(f"ngspice printed {name} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise PatternError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise PatternError(f"{name} = {values[0]} is not a level")
    return value


def parse(output, operations):
    """{(index, column): (BL as RWL rises, BL at the strobe) in volts} for
    every read of OPERATIONS, from ngspice's printed measures."""
    printed = {}
    for line in output.splitlines():
        match = re.match(r"\s*(op\d+_(?:bl|pre)\d+)\s*=\s*(\S*)", line, re.I)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])
    volts = {}
    for index, operation in enumerate(operations):
        if operation.kind != "read":
            continue
        for column in range(len(operation.word)):
            volts[(index, column)] = (_level(printed, start_name(index, column)),
                                      _level(printed, measure_name(index, column)))
    if printed:
        raise PatternError(f"the run measured {sorted(printed)[0]}, which no read of the list "
                           "asks for")
    return volts


def bits(operations, volts, vdd):
    """Every bit read, with its margin against VDD/2."""
    found = []
    for index, operation in enumerate(operations):
        if operation.kind != "read":
            continue
        for column, value in enumerate(operation.word):
            start, level = volts[(index, column)]
            margin = 1000 * (level - vdd / 2) if value else 1000 * (vdd / 2 - level)
            found.append(Bit(index, operation.row, column, operation.group, value,
                             round(margin, DIGITS_MV), start, start >= PRECHARGED * vdd))
    if not found:
        raise PatternError("the list holds no read")
    return found


def is_error(bit):
    return not bit.margin >= timing.READ_MARGIN_MV or not bit.precharged


def figures(read):
    """errors_GROUP for each group read, errors_total and margin_mv."""
    groups = [group for group in GROUPS if any(bit.group == group for bit in read)]
    values = {f"errors_{group}": sum(1 for bit in read if bit.group == group and is_error(bit))
              for group in groups}
    values["errors_total"] = sum(values.values())
    values["margin_mv"] = min(bit.margin for bit in read)
    return values


def describe(bit):
    return (f"{bit.group}, operation {bit.index}, row {bit.row}, column {bit.column}, "
            f"expects {bit.value}, margin {bit.margin:.1f} mV, BL {bit.start:.3f} V as RWL rises"
            + ("" if bit.precharged else " (not precharged)"))


def judge(output, operations, vdd, out, log):
    """Print the figures of a run's output on OUT, and the worst read and
    every wrong one on LOG."""
    read = bits(operations, parse(output, operations), vdd)
    values = figures(read)
    worst = min(read, key=lambda bit: bit.margin)
    print(f"worst read: {describe(worst)}", file=log)
    for bit in read:
        if is_error(bit):
            print(f"wrong read: {describe(bit)}", file=log)
    for name, value in values.items():
        print(f"{name} = {value:g}", file=out)


# RUNS
# Lines of ngspice's output that void a run
CRASH = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error", re.I | re.M)


def check_run(output):
    crash = CRASH.search(output)
    if crash:
        line = output[output.rfind("\n", 0, crash.start()) + 1:].split("\n", 1)[0]
        raise PatternError(f"ngspice failed: {line.strip()}")


def post(environ, out, log, shape=SHAPE, listing="bench"):
    """The bench's post script: the figures of the run in SIGNOFF_DIR on an
    array of SHAPE, which ran the list LISTING."""
    try:
        output = (Path(environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
        vdd = float(environ["SIGNOFF_VDD"])
        check_run(output)
        judge(output, LISTS[listing](*shape), vdd, out, log)
    except (PatternError, OSError, KeyError, ValueError) as error:
        print(f"pattern bench failed: {error}", file=log)
        return 1
    return 0


def run_vdd(run_deck):
    """The supply that a signoff run deck sets."""
    values = set(re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", run_deck))
    if len(values) != 1:
        raise PatternError(f"the run deck sets vdd to {sorted(values) or 'nothing'}")
    return float(values.pop())


def startup(folder):
    """The folder of the ngspice start-up file of the signoff run in FOLDER."""
    for parent in Path(folder).resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise PatternError(f"no signoff run above {folder} holds spice/.spiceinit")


def full(folder, deck_path, out, log):
    """The full walking 1 on the models, cells and ngspice settings of the
    signoff run in FOLDER."""
    try:
        folder = Path(folder)
        run_deck = (folder / "run.sp").read_text()
        body = Path(deck_path).read_text()
        deck = recovery.deck_from_run(run_deck, body, folder, title="* full walking 1")
        output = recovery.run(deck, folder / "full", name="full",
                              environ={"SPICE_USERINIT_DIR": str(startup(folder))})
        check_run((folder / "full" / "full.log").read_text(errors="replace"))
        judge(output, full_walk(*SHAPE), run_vdd(run_deck), out, log)
    except (PatternError, recovery.RecoveryError, OSError, ValueError) as error:
        print(f"full walking 1 failed: {error}", file=log)
        return 1
    return 0


def main(argv=None, environ=None, out=None, log=None):
    environ = os.environ if environ is None else environ
    out, log = out or sys.stdout, log or sys.stderr
    parser = argparse.ArgumentParser(prog="python3 -m purl_tiles.benches.pattern")
    commands = parser.add_subparsers(dest="command")
    walk = commands.add_parser("full", help="the full walking 1 on a signoff run's models "
                                            "and cells")
    walk.add_argument("--run", required=True, help="a run folder of the pattern bench")
    walk.add_argument("--deck", default=FULL_DECK)
    commands.add_parser("over1", help="the post script of the write0_over1 bench: every row "
                                      "written 0 over 1 and read right after")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if arguments.command == "full":
        return full(arguments.run, arguments.deck, out, log)
    if arguments.command == "over1":
        return post(environ, out, log, listing="over1")
    return post(environ, out, log)


if __name__ == "__main__":
    sys.exit(main())
