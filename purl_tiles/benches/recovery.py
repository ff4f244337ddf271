import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import timing

# Delays from WE falling to RWL rising, in ns. Under PRECHARGE_NS the deck
# breaks the read rule on purpose: the figure asks how soon a read works.
DELAYS_NS = (2.0, 3.0, 5.0, 8.0, 12.0, 20.0, 35.0, 60.0)
PRECHARGED = 0.9                # BL must stand above this fraction of VDD as RWL rises
NOT_RECOVERED_NS = 100.0        # printed where no delay of the list recovers


class RecoveryError(RuntimeError):
    pass


def recovery_ns(measured, vdd, delays=DELAYS_NS):
    """The least delay of DELAYS from which on every read returns its written
    value with the read margin. MEASURED maps each delay to (BL of column 0
    as RWL rises, margin of column 0 in mV, margin of column 1 in mV); a read
    whose BL was not precharged counts as a miss."""
    if set(measured) != set(delays):
        missing = sorted(set(delays) - set(measured))
        raise RecoveryError(f"no read at the delays {missing}")
    passed = []
    for delay in delays:
        values = measured[delay]
        if len(values) != 3 or not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise RecoveryError(f"the read at {delay:g} ns gave {values!r}")
        start, margin0, margin1 = values
        passed.append(start >= PRECHARGED * vdd
                      and min(margin0, margin1) >= timing.READ_MARGIN_MV)
    least = NOT_RECOVERED_NS
    for delay, ok in reversed(list(zip(delays, passed))):
        if not ok:
            break
        least = delay
    return least


def parse(output, delays=DELAYS_NS):
    """{delay: (start, margin0, margin1)} from ngspice's printed measures."""
    values = {}
    for index, delay in enumerate(delays):
        found = []
        for name in (f"start{index}", f"margin0_{index}", f"margin1_{index}"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M | re.I)
            if not match:
                raise RecoveryError(f"ngspice printed no {name}")
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise RecoveryError(f"{name} = {match.group(1)} is not a number") from None
        values[delay] = tuple(found)
    return values


def run(deck, folder, name="recovery", environ=None):
    """Run DECK with ngspice in FOLDER as NAME.sp, with ENVIRON added to the
    process's environment; its output, or RecoveryError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True,
                                env={**os.environ, **(environ or {}), "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise RecoveryError("ngspice is not installed") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecoveryError(f"ngspice exited with {result.returncode}")
    return result.stdout


def deck_from_run(run_deck, body, folder, title="* write recovery"):
    """BODY on the run's own models and cells under TITLE: the run deck's
    lines up to its cells' include, then BODY past its own title lines. A
    relative include is taken from FOLDER, the run's own."""
    lines = []
    for line in run_deck.splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {Path(folder).resolve() / words[1].strip()}"
        lines.append(line)
    cut = next((index for index, line in enumerate(lines)
                if line.strip().lower().startswith(".include")
                and Path(line.split(maxsplit=1)[1].strip()).name == "cells.spice"), None)
    if cut is None:
        raise RecoveryError("the run deck includes no cells.spice")
    own = [line for line in body.splitlines() if not line.startswith("*")]
    # Extraction flattens the cells, so their inner nets are named as the run deck names them
    if re.search(r"xarray\.xr\d+c\d+_q", run_deck):
        own = [re.sub(r"xarray\.(xr\d+c\d+)\.", r"xarray.\1_", line) for line in own]
    return "\n".join([title, *lines[1:cut + 1], *own]) + "\n"


def main(environ=None, out=None, log=None, body_path=None):
    """Post script of the write_read bench: at ss without mismatch, the write
    recovery of row 15 on the run's own netlist; elsewhere nothing."""
    environ = os.environ if environ is None else environ
    out, log = out or sys.stdout, log or sys.stderr
    if environ.get("SIGNOFF_CORNER") != "ss" or environ.get("SIGNOFF_SEED"):
        return 0
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        run_deck = (folder / "run.sp").read_text()
        body = Path(body_path or "benches/write_recovery.sp").read_text()
        vdd = float(environ.get("SIGNOFF_VDD", "0.8"))
        output = run(deck_from_run(run_deck, body, folder), folder / "recovery")
        value = recovery_ns(parse(output), vdd)
    except (RecoveryError, OSError, KeyError, ValueError) as error:
        print(f"write recovery failed: {error}", file=log)
        return 1
    print(f"write_recovery_ns = {value:g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
