import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from purl_tiles import tiler                             # noqa: E402
from purl_tiles.benches import pattern, timing           # noqa: E402
from purl_tiles.benches.waves import Wave, write_cycle   # noqa: E402

RECIPE = tiler.RECIPES[pattern.CELL]
START_NS = 3.0
# A run lasts some 15 us, so times are written to the picosecond
DIGITS = 9
# ngspice's least step is 1e-11 of the step limit, which with the 0.5 ns of
# the shorter decks is three ulps of the time past 7.6 us. With 0.5 ns the
# bench stopped on "Timestep too small" at 8.42 us at tt, ss and ff, so the
# limit is 2 ns here
MAX_STEP_NS = 2.0
PAIRS_PER_LINE = 6


def net(port):
    """The deck's node for an array port: BL[3] is bl3, VSS is ground."""
    return "0" if port == "VSS" else re.sub(r"\[(\d+)\]", r"\1", port.lower())


def schedule(operations, rows, columns, cycle, read):
    """The input waves and (RWL's rise, the strobe) of each read, every
    operation starting as soon as the cycle rules allow after the one before."""
    names = ["pchg_b", "we", *(f"din{c}" for c in range(columns)),
             *(f"{line}{r}" for r in range(rows) for line in ("rwl", "wwl"))]
    waves = {name: Wave(0, cycle.edge) for name in names}
    strobes = {}
    next_write = next_read = START_NS
    for index, operation in enumerate(operations):
        if operation.kind == "write":
            for column, bit in enumerate(operation.word):
                waves[f"din{column}"].to(next_write - cycle.din_setup, bit)
            lines = {"pchg_b": waves["pchg_b"], "we": waves["we"],
                     "rwl": waves[f"rwl{operation.row}"], "wwl": waves[f"wwl{operation.row}"]}
            we_fall = write_cycle(lines, next_write, cycle)
            next_write, next_read = we_fall + cycle.we_low, we_fall + read.precharge
        else:
            rise = next_read
            strobe = rise + read.strobe
            waves["pchg_b"].to(rise, 1).to(strobe, 0)
            waves[f"rwl{operation.row}"].to(rise, 1).to(strobe, 0)
            strobes[index] = (rise, strobe)
            next_write = strobe + read.precharge + read.pchg_lead
            next_read = strobe + read.precharge
    return waves, strobes, next_read


def source(wave, name):
    """WAVE's source line, its PWL pairs broken over continuation lines."""
    head, _, points = wave.source(name, name, DIGITS).partition("PWL(")
    words = points.rstrip(")").split()
    pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
    chunks = [" ".join(pairs[i:i + PAIRS_PER_LINE]) for i in range(0, len(pairs), PAIRS_PER_LINE)]
    lines = [f"{head}PWL({chunks[0]}"] + [f"+ {chunk}" for chunk in chunks[1:]]
    lines[-1] += ")"
    return lines


def deck(operations, title, recipe=RECIPE, cycle=timing.WriteCycle(), read=timing.ReadCycle(),
         start=0):
    """A deck that runs OPERATIONS on RECIPE's array through its own
    precharge and blb_driver rows, and measures every bit line as RWL rises
    and at the strobe of every read. Every cell starts at START."""
    timing.check_write(cycle)
    timing.check_read(read)
    waves, strobes, end = schedule(operations, recipe.rows, recipe.columns, cycle, read)
    lines = [f"* {title}",
             "* Written by benches/pattern_deck.py from the operation list of",
             "* purl_tiles.benches.pattern and the cycle times.",
             ".param vsup={vdd}", "Vdd vdd 0 {vsup}"]
    for name, wave in waves.items():
        lines += source(wave, name)
    ports = tiler.array_ports(recipe)
    lines.append("Xarray " + " ".join(net(port) for port in ports) + f" {recipe.name}")
    high, low = "{vsup}", "0"
    q, qb = (high, low) if start else (low, high)
    lines.append(".nodeset")
    for row in range(recipe.rows):
        for column in range(recipe.columns):
            cell = f"xarray.xr{row}c{column}"
            lines.append(f"+ v({cell}.q)={q} v({cell}.qb)={qb}")
    lines.append(".save " + " ".join(f"v(bl{c})" for c in range(recipe.columns)))
    lines.append(f".tran 0.05n {end:.{DIGITS}g}n 0 {MAX_STEP_NS:g}n")
    for index, (rise, strobe) in strobes.items():
        for column in range(recipe.columns):
            lines.append(f".meas tran {pattern.start_name(index, column)} find v(bl{column}) "
                         f"at={rise - cycle.edge / 2:.{DIGITS}g}n")
            lines.append(f".meas tran {pattern.measure_name(index, column)} find v(bl{column}) "
                         f"at={strobe:.{DIGITS}g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def bench_deck():
    operations = pattern.operations(RECIPE.rows, RECIPE.columns)
    return deck(operations, f"pattern bench: {len(operations)} operations on {RECIPE.name}")


def full_deck():
    operations = pattern.full_walk(RECIPE.rows, RECIPE.columns)
    return deck(operations, f"full walking 1: {len(operations)} operations on {RECIPE.name}")


def over1_deck():
    operations = pattern.over1(RECIPE.rows, RECIPE.columns)
    return deck(operations, f"write 0 over 1: {len(operations)} operations on {RECIPE.name}",
                start=1)


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "pattern.sp").write_text(bench_deck())
    (here / "pattern_full.sp").write_text(full_deck())
    (here / "write0_over1.sp").write_text(over1_deck())
