import argparse
import importlib
import io
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KINDS = ("load", "reset", "analysis", "other")
ANALYSES = ("op", "dc", "tran", "ac", "noise")


class CpuError(RuntimeError):
    pass


def kind(command):
    """The part of a run that an ngspice command belongs to."""
    words = command.split()
    if not words:
        raise CpuError("an empty ngspice command")
    word = words[0].lower()
    if word == "reset":
        return "reset"
    return "analysis" if word in ANALYSES else "other"


class Tally:
    """Passes every call to SPICE and adds the process's CPU seconds of each to its kind."""

    def __init__(self, spice, clock=time.process_time):
        self.spice, self.clock = spice, clock
        self.seconds = dict.fromkeys(KINDS, 0.0)
        self.counts = dict.fromkeys(KINDS, 0)
        self.circuit = None

    def _timed(self, name, call, *args):
        start = self.clock()
        try:
            return call(*args)
        finally:
            self.seconds[name] += self.clock() - start
            self.counts[name] += 1

    def load(self, deck):
        self.circuit = None
        self._timed("load", self.spice.load, deck)

    def command(self, text):
        self._timed(kind(text), self.spice.command, text)

    def vector(self, name):
        return self.spice.vector(name)


def measure(run, vdd, seed, root=ROOT):
    """(status, Tally, total CPU s) of one bitcell bench run on the header and
    netlist of the signoff run folder RUN, with the package under ROOT."""
    run = Path(run)
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise CpuError(f"{run} has no {name}")
    sys.path.insert(0, str(root))
    bitcell = importlib.import_module("purl_tiles.benches.bitcell")
    spice = importlib.import_module("purl_tiles.benches.spice")
    if not Path(bitcell.__file__).resolve().is_relative_to(Path(root).resolve()):
        raise CpuError(f"purl_tiles came from {bitcell.__file__}, not from {root}")
    environ = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
               "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_VDD": str(vdd)}
    if seed:
        environ["SIGNOFF_SEED"] = str(seed)
    tally = Tally(spice.Ngspice())
    cwd = os.getcwd()
    os.chdir(ROOT)
    start = time.process_time()
    try:
        status = bitcell.main(environ, tally, io.StringIO(), io.StringIO())
    finally:
        os.chdir(cwd)
    return status, tally, time.process_time() - start


def report(status, tally, total):
    lines = [f"bench status {status}"]
    lines += [f"{name:8s} {tally.counts[name]:4d} calls {tally.seconds[name]:7.2f} s"
              for name in KINDS]
    lines.append(f"total    {total:7.2f} s CPU")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="CPU seconds of one bitcell bench run, split between deck loads, resets, "
                    "analyses and other ngspice commands, on a signoff run folder's header and "
                    "extracted netlist")
    parser.add_argument("run", help="a signoff run folder with header.spice and cells.spice")
    parser.add_argument("--vdd", type=float, default=0.8)
    parser.add_argument("--seed", type=int, default=0, help="the sample's seed, 0 for nominal")
    parser.add_argument("--root", default=str(ROOT),
                        help="the checkout whose purl_tiles runs (another commit's, to compare)")
    args = parser.parse_args(argv)
    try:
        status, tally, total = measure(args.run, args.vdd, args.seed, Path(args.root))
    except CpuError as error:
        print(f"bitcell_cpu: {error}", file=sys.stderr)
        return 1
    print(report(status, tally, total))
    return 0 if status == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
