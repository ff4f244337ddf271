from pathlib import Path

import pytest

from purl_tiles import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
EXPECTED = Path(__file__).resolve().parent / "cases" / "bitcell_5t.spice"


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


def test_bitcell_subckt_matches_hand_netlist():
    sized = sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)
    written = tokens(netlist.subckt(netlist.BITCELL_5T, sized))
    expected = tokens(EXPECTED.read_text())
    assert len(written) == len(expected)
    for index, (got, want) in enumerate(zip(written, expected)):
        assert matches(got, want), f"token {index}: {got!r} != {want!r}"
