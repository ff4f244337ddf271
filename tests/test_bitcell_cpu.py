import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bitcell_cpu                                      # noqa: E402


class Spice:
    def __init__(self):
        self.calls = []

    def load(self, deck):
        self.calls.append(("load", deck))

    def command(self, text):
        self.calls.append(("command", text))

    def vector(self, name):
        return [0.0]


def clock(steps):
    """A clock that moves by the next of STEPS at each call that ends."""
    times, now = iter(steps), [0.0]

    def read():
        value = now[0]
        now[0] += next(times, 0.0)
        return value
    return read


def test_each_call_is_charged_to_its_kind():
    # each call reads the clock twice: the step after the first read is its cost
    spice = Spice()
    tally = bitcell_cpu.Tally(spice, clock([0.5, 0, 0.25, 0, 2.0, 0, 0.125, 0, 1.0, 0]))
    tally.load("* deck")
    tally.command("reset")
    tally.command("tran 1n 10n")
    tally.command("alter vx dc = 0.1")
    tally.command("dc vx 0 0.8 0.1")
    assert tally.seconds == {"load": 0.5, "reset": 0.25, "analysis": 3.0, "other": 0.125}
    assert tally.counts == {"load": 1, "reset": 1, "analysis": 2, "other": 1}
    assert [call for call, _ in spice.calls] == ["load"] + ["command"] * 4


def test_a_load_forgets_the_circuit():
    tally = bitcell_cpu.Tally(Spice())
    tally.circuit = "bench"
    tally.load("* deck")
    assert tally.circuit is None


def test_an_empty_command_or_a_missing_run_fails(tmp_path):
    with pytest.raises(bitcell_cpu.CpuError, match="empty"):
        bitcell_cpu.kind("  ")
    (tmp_path / "header.spice").write_text("* header\n")
    assert bitcell_cpu.main([str(tmp_path)]) == 1
