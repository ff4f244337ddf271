import multiprocessing
import os
import tempfile
import time
from pathlib import Path

from purl_tiles.benches import sweep
from purl_tiles.benches.bitcell import BenchError
from purl_tiles.benches.spice import Ngspice, SpiceError

CORNERS = sweep.CORNERS
VDD = sweep.VDD


class BatchError(RuntimeError):
    pass


def header(corner, seed=0):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BatchError("PDK_ROOT is not set")
    return sweep.kit_header(pdk_root, corner, seed)


def _job(job):
    """One deck in this worker's ngspice: its folder, load and analyses."""
    function, corner, seed, deck, argument, folder = job
    folder = Path(folder).resolve()
    Path(folder).mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    path = Path(folder) / "header.spice"
    path.write_text(header(corner, seed))
    ng = Ngspice()
    try:
        text = deck.replace("{header}", f".include {path}")
        Path(folder, "deck.sp").write_text(text)
        start = time.process_time()
        ng.load(text)
        value = function(ng, argument)
        Path(folder, "cpu_s").write_text(f"{time.process_time() - start:.2f}\n")
        return value, None
    except (SpiceError, BatchError, BenchError, ValueError, ArithmeticError) as error:
        return None, f"{type(error).__name__}: {error}"


def run(jobs, workers=None, folder=None):
    """Run each (function, corner, seed, deck, argument) in a worker of its own
    ngspice, one thread each, with its own run folder. FUNCTION(ngspice,
    ARGUMENT) runs the analyses on the loaded deck and returns the figures.
    Returns the results in order; any failed job raises BatchError."""
    workers = workers or os.cpu_count()
    base = Path(folder or tempfile.mkdtemp(prefix="sizer_"))
    full = [(*job, str(base / f"job{index}")) for index, job in enumerate(jobs)]
    with multiprocessing.get_context("fork").Pool(workers, maxtasksperchild=1) as pool:
        results = pool.map(_job, full, chunksize=1)
    failed = [f"job {index} ({jobs[index][1]}): {error}"
              for index, (_, error) in enumerate(results) if error]
    if failed:
        raise BatchError("runs failed:\n" + "\n".join(failed))
    return [value for value, _ in results]


def run_one(function, corner, seed, deck, argument, folder):
    value, error = _job((function, corner, seed, deck, argument, folder))
    if error:
        raise BatchError(error)
    return value
