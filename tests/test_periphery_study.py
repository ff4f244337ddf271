import os
import sys
from pathlib import Path

import pytest

from purl_tiles import tiler
from purl_tiles.benches import sweep
from purl_tiles.benches.spice import Ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import periphery_study as study  # noqa: E402

START = study.START_NS
BAND = study.SETTLE_MV / 1000


# HALF AND SETTLING TIMES
def test_half_time_interpolates_the_crossing():
    times = [0.0, START, START + 1.0, START + 2.0]
    assert study.half_ns(times, [0.0, 0.0, 0.2, 0.6], 0.4) == pytest.approx(1.5)
    assert study.half_ns(times, [0.8, 0.8, 0.6, 0.2], 0.4) == pytest.approx(1.5)


def test_half_time_ignores_crossings_before_the_edge():
    times = [0.0, 0.5, START, START + 1.0]
    assert study.half_ns(times, [0.0, 0.8, 0.8, 0.8], 0.4) is None


@pytest.mark.parametrize("end, settled", [(0.8 - BAND + 1e-6, True), (0.8 - BAND - 1e-6, False)])
def test_settling_band_edge(end, settled):
    times = [START, START + 1.0, START + 2.0]
    found = study.settle_ns(times, [0.0, 0.5, end], 0.8, True)
    assert (found == pytest.approx(2.0)) if settled else found is None


def test_settling_takes_the_last_entry_into_the_band():
    times = [START + t for t in (0.0, 1.0, 2.0, 3.0, 4.0)]
    values = [0.0, 0.795, 0.7, 0.795, 0.799]
    assert study.settle_ns(times, values, 0.8, True) == pytest.approx(3.0)


def test_fingers_split_wide_devices():
    assert study.fingers(0.84) == [0.84]
    assert study.fingers(4.32) == [2.16, 2.16]
    assert study.fingers(2.52) == pytest.approx([1.26, 1.26])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        study.main(["--netlist", str(tmp_path / "none.spice")])


# SECOND MEASUREMENT
def test_half_time_matches_a_meas_on_the_same_deck(extracted):
    # The pull-down of a 2x2 column at tt: the study's reading of the BL
    # vector against ngspice's own .meas of the same transient
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the kit's models cannot be found")
    text, node = study.deck(extracted(), sweep.kit_header(pdk_root, "tt", 0), "pull BL down",
                            1.68, 0.8, tiler.RECIPES["array_2x2_5t"])
    spice = Ngspice()
    spice.load(text)
    spice.command(f"tran 0.01n {study.END_NS}n 0 0.05n")
    times = [1e9 * t for t in spice.vector("time")]
    half = study.half_ns(times, spice.vector(node), 0.4)
    spice.command(f"meas tran tfall when v({node})=0.4 fall=1 from={START}n")
    assert 0.05 < half < 5
    assert half == pytest.approx(1e9 * spice.vector("tfall")[0] - START, abs=0.005)


def test_peer_deck_holds_the_6t_column_precharged_and_its_drivers_off():
    text, node = study.deck("* netlist", "* header", "precharge row", None, 0.8, study.PEER)
    assert node == "bl"
    assert "Vblb blb 0 0.8" in text.splitlines()
    array = next(line for line in text.splitlines() if line.startswith("Xarray_8x8_6t"))
    nets = dict(zip(tiler.array_ports(study.PEER), array.split()[1:-1]))
    assert nets["BL[0]"] == "bl" and nets["BLB[0]"] == "blb" and nets["PCHG_B"] == "gate"
    assert nets["WE"] == "0" and all(nets[f"DIN[{c}]"] == "0" for c in range(8))
    assert {nets[f"WL[{r}]"] for r in range(8)} == {"0"}
    assert nets["BLB[3]"] == "vdd"
