import tomllib
from pathlib import Path

from purl_tiles.benches import timing

ROOT = Path(__file__).resolve().parents[1]


def test_shortest_write_cycle_by_hand():
    # 0.5 setup, two 0.1 edges, 50 pulse, 1.0 hold, then 5 of precharge
    assert abs(timing.blb_high_ns() - 51.7) < 1e-9
    assert abs(timing.write_cycle_ns() - 56.7) < 1e-9
    assert abs(timing.blb_high_duty() - 51.7 / 56.7) < 1e-12


def test_halfselect_duty_row_lies_just_above_the_shortest_cycle():
    rows = tomllib.loads((ROOT / "signoff" / "sram.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "halfselect_duty")
    assert row["figure"] == "bitcell.halfselect_duty_max"
    assert timing.blb_high_duty() < row["min"] < timing.blb_high_duty() + 1e-4
