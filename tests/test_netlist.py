from pathlib import Path

import pytest

from purl_tiles import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def tokens(text):
    words = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        for word in line.split():
            key, equals, value = word.partition("=")
            words += [key + equals, value] if equals else [word]
        words.append("\n")
    return words


def matches(got, want):
    try:
        return float(got) == pytest.approx(float(want), rel=1e-9)
    except ValueError:
        return got == want


@pytest.mark.parametrize("name", ["bitcell_5t", "bitcell_6t"])
def test_bitcell_subckt_matches_hand_netlist(name):
    topology = netlist.TOPOLOGIES[name]
    sized = sizing.read(ROOT / "sizing" / f"{name}.toml", topology.device_names)
    written = tokens(netlist.subckt(topology, sized))
    expected = tokens((CASES / f"{name}.spice").read_text())
    assert len(written) == len(expected)
    for index, (got, want) in enumerate(zip(written, expected)):
        assert matches(got, want), f"token {index}: {got!r} != {want!r}"
