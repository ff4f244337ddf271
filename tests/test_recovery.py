import io
import sys
from pathlib import Path

import pytest

from purl_tiles.benches import recovery, timing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import write_column                                    # noqa: E402
from test_write_column import run                      # noqa: E402

DELAYS = (2.0, 5.0, 20.0)
GOOD = (0.8, 400.0, 400.0)


def test_the_shipped_deck_is_the_generators_output():
    assert (ROOT / "benches" / "write_recovery.sp").read_text() == write_column.recovery_deck()


def test_the_least_delay_from_which_every_read_works():
    measured = {2.0: (0.8, 50.0, 400.0), 5.0: GOOD, 20.0: GOOD}
    assert recovery.recovery_ns(measured, 0.8, DELAYS) == 5.0
    # A miss at a longer delay moves the figure past it
    measured = {2.0: GOOD, 5.0: (0.8, 400.0, 50.0), 20.0: GOOD}
    assert recovery.recovery_ns(measured, 0.8, DELAYS) == 20.0


def test_a_read_just_past_the_margin_or_without_precharge_is_a_miss():
    margin = timing.READ_MARGIN_MV
    assert recovery.recovery_ns({2.0: (0.8, margin, margin), 5.0: GOOD, 20.0: GOOD},
                                0.8, DELAYS) == 2.0
    assert recovery.recovery_ns({2.0: (0.8, margin - 0.01, 400.0), 5.0: GOOD, 20.0: GOOD},
                                0.8, DELAYS) == 5.0
    assert recovery.recovery_ns({2.0: (0.719, 400.0, 400.0), 5.0: GOOD, 20.0: GOOD},
                                0.8, DELAYS) == 5.0
    assert recovery.recovery_ns({2.0: GOOD, 5.0: GOOD, 20.0: (0.8, 0.0, 400.0)},
                                0.8, DELAYS) == recovery.NOT_RECOVERED_NS


def test_a_missing_or_garbled_read_fails():
    with pytest.raises(recovery.RecoveryError, match="no read"):
        recovery.recovery_ns({2.0: GOOD, 5.0: GOOD}, 0.8, DELAYS)
    with pytest.raises(recovery.RecoveryError, match="gave"):
        recovery.recovery_ns({2.0: GOOD, 5.0: (0.8, float("nan"), 1.0), 20.0: GOOD},
                             0.8, DELAYS)
    with pytest.raises(recovery.RecoveryError, match="printed no"):
        recovery.parse("start0 = 0.8\nmargin0_0 = 400\n", (2.0,))
    with pytest.raises(recovery.RecoveryError, match="not a number"):
        recovery.parse("start0 = 0.8\nmargin0_0 = 4x0\nmargin1_0 = 1\n", (2.0,))


def test_the_post_script_prints_nothing_but_at_ss_without_mismatch(tmp_path):
    printed = io.StringIO()
    assert recovery.main({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)},
                         out=printed) == 0
    assert recovery.main({"SIGNOFF_CORNER": "ss", "SIGNOFF_SEED": "3",
                          "SIGNOFF_DIR": str(tmp_path)}, out=printed) == 0
    assert printed.getvalue() == ""


def test_the_post_script_fails_without_a_run_deck(tmp_path, capsys):
    assert recovery.main({"SIGNOFF_CORNER": "ss", "SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "write recovery failed" in capsys.readouterr().err


def test_the_read_at_the_cycles_precharge_matches_the_write_read_bench(extracted_column):
    found, _, _ = run(write_column.recovery_deck(delays=(timing.PRECHARGE_NS,)),
                      extracted_column)
    reference, _, _ = run(write_column.write_read_deck(), extracted_column)
    assert found["start0"] > recovery.PRECHARGED * 0.8
    # Column 1 was written to 0 only 10 ns before its write of 1 here, which
    # leaves its BL about 2 mV lower at the strobe than in the write_read bench
    assert found["margin0_0"] == pytest.approx(reference["margin0_1"], abs=1.0)
    assert found["margin1_0"] == pytest.approx(reference["margin1_1"], abs=5.0)
