"""Tests of the flattener that lets the benches run on a schematic netlist."""

from pathlib import Path

import pytest

from purl_tiles.benches.flatten import flat_subckt, flatten
from purl_tiles.benches.rewrite import RewriteError

CASES = Path(__file__).resolve().parent / "cases"
HIERARCHY = (CASES / "hierarchy.spice").read_text()


def as_written(text):
    """TEXT from its .subckt line on, as the bench should receive it."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    return "\n".join(lines[start:]) + "\n"


def test_a_hierarchy_flattens_to_the_hand_written_result():
    expected = as_written((CASES / "hierarchy_flat.spice").read_text())
    assert flatten(HIERARCHY, "row") == expected
    assert flat_subckt(HIERARCHY, "row") == expected


@pytest.mark.parametrize("case, top", [("rewrite_array.spice", "column_2x1"),
                                       ("driver_column.spice", "driver_column"),
                                       ("ideal_array_2x2.spice", "array_2x2_5t")])
def test_a_flat_netlist_passes_unchanged(case, top):
    # Extracted arrays carry comments, continuations and capacitors; the ideal
    # array instantiates models that the netlist does not define
    text = (CASES / case).read_text()
    assert flat_subckt(text, top) == as_written(text)
    assert flat_subckt(HIERARCHY + text, top) == as_written(text)


@pytest.mark.parametrize("text, message", [
    (HIERARCHY[HIERARCHY.index(".subckt latch"):],
     "latch: Xinv1 instantiates inverter, which is neither a subcircuit of the netlist "
     "nor a device of the kit"),
    (HIERARCHY.replace("Xc1 BL[1] WL VDD VSS latch", "Xc1 BL[1] WL VDD latch"),
     "row: Xc1 joins 3 nets to the 4 ports of latch"),
    (HIERARCHY.replace("Xinv2 qb q vdd vss inverter", "Xinv2 BL WL VDD VSS latch"),
     "latch: Xinv2 instantiates latch, which contains it"),
    (HIERARCHY.replace(".ends row\n", ""), "subcircuit row has no .ends line"),
])
def test_a_hierarchy_that_cannot_be_flattened_fails(text, message):
    with pytest.raises(RewriteError, match=message):
        flat_subckt(text, "row")
