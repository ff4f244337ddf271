import argparse
import io
import math
import multiprocessing
import os
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from . import bitcell

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["purl_tiles", "sizing", "signoff", "benches", "Makefile", "pyproject.toml"]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 0.8

# figure: (the name the bench prints, how to measure it)
FIGURES = {
    "snm0": ("snm0_mv", lambda bench: bench.butterfly()[0]),
    "snm1": ("snm1_mv", lambda bench: bench.butterfly()[1]),
    "read_held0": ("read_held0_mv", lambda bench: bench.read_disturb(0)[0]),
    "read_held1": ("read_held1_mv", lambda bench: bench.read_disturb(1)[0]),
    "write0": ("write0_ns", lambda bench: bench.write(0)),
    "write1": ("write1_ns", lambda bench: bench.write(1)),
    "halfselect_held1": ("halfselect_held1_mv", lambda bench: bench.halfselect()[0]),
    "halfselect_duty": ("halfselect_duty_max", lambda bench: bench.halfselect()[2]),
}
CONFIGURATIONS = ("signoff/sram.limits.toml", "signoff/sram.toml")


class SweepError(RuntimeError):
    pass


def bounds(printed, root=ROOT):
    """The tightest min and max that the configuration's rows put on every
    sample of bitcell.PRINTED at 0.8 V (stretch rows and statistics left out)."""
    bound = {}
    for name in CONFIGURATIONS:
        for row in tomllib.loads((root / name).read_text()).get("spec", []):
            if row.get("figure") != f"bitcell.{printed}" or row.get("stretch") \
                    or "at" in row or "statistic" in row:
                continue
            if "min" in row:
                bound["min"] = max(bound.get("min", -math.inf), row["min"])
            if "max" in row:
                bound["max"] = min(bound.get("max", math.inf), row["max"])
    if not bound:
        raise SweepError(f"no row of {', '.join(CONFIGURATIONS)} bounds bitcell.{printed}")
    return bound


# ARGUMENTS
def parse_change(text, table):
    """'M5.w=1.2' -> ('M5', 'w', 1.2), checked against the sizing TABLE."""
    name, dot, rest = text.partition(".")
    field, equals, value = rest.partition("=")
    if not dot or not equals or not value:
        raise SweepError(f"--set {text}: expected DEVICE.FIELD=VALUE")
    if name not in table:
        raise SweepError(f"--set {text}: no device {name} in the sizing file")
    if field not in ("type", "w", "l"):
        raise SweepError(f"--set {text}: the field must be type, w or l")
    if field == "type":
        return name, field, value
    try:
        return name, field, float(value)
    except ValueError:
        raise SweepError(f"--set {text}: {value} is not a number") from None


def parse_run(text):
    figure, at, corner = text.partition("@")
    if figure not in FIGURES:
        raise SweepError(f"{text}: unknown figure {figure} (one of {', '.join(FIGURES)})")
    if not at or corner not in CORNERS:
        raise SweepError(f"{text}: expected FIGURE@CORNER with a corner of {', '.join(CORNERS)}")
    return figure, corner


def sizing_text(table):
    lines = []
    for name, fields in table.items():
        values = ", ".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                           for key, value in fields.items())
        lines.append(f"{name} = {{ {values} }}")
    return "\n".join(lines) + "\n"


# MODELS
def kit_header(pdk_root, corner, seed):
    """The kit's models at CORNER, with the mismatch of SEED (none for seed 0)."""
    lib = f"{pdk_root}/sky130A/libs.tech/combined"
    return "\n".join([
        f"* sweep header: corner {corner}, seed {seed}",
        f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
        ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{corner}.spice",
        f".include {lib}/continuous/parameters_res_nom.spice",
        f".include {lib}/continuous/parameters_cap_nom.spice",
        f".include {lib}/continuous/models_global.spice",
        f".include {lib}/continuous/models_fet.spice",
        f".include {lib}/corners/{corner}.spice",
        f".option seed={max(seed, 1)} gmin=1e-15", ".temp 27", f".param vdd={VDD}", ""])


# RUNS
def copy_sources(folder):
    """A fresh copy of the sources in FOLDER, which is emptied first."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        elif source.exists():
            shutil.copy(source, folder / name)
    return folder


def prepare(folder, changes):
    """Copy the sources into FOLDER, apply CHANGES, build and extract."""
    copy_sources(folder)
    path = folder / "sizing" / "bitcell_5t.toml"
    table = tomllib.loads(path.read_text())
    for name, field, value in changes:
        table[name][field] = value
    path.write_text(sizing_text(table))
    for command in ([sys.executable, "-m", "purl_tiles.build", "build"],
                    ["signoff", "run", "signoff/sram.toml", "--only", "pex"]):
        try:
            run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SweepError(f"{command[0]} is not installed") from error
        if run.returncode != 0:
            raise SweepError(f"{' '.join(command)} failed:\n{run.stdout}{run.stderr}")
    netlist = folder / "build" / "signoff" / "sram" / "netlists" / "array_2x2_5t.spice"
    if not netlist.exists():
        raise SweepError(f"extraction made no {netlist}")
    return netlist


def sample(job):
    """One figure at one corner and seed, in its own folder and ngspice."""
    folder, netlist, pdk_root, figure, corner, seed = job
    run = Path(folder) / f"{figure}_{corner}_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    os.chdir(run)
    header = run / "header.spice"
    header.write_text(kit_header(pdk_root, corner, seed))
    log = io.StringIO()
    try:
        bench = bitcell.Bench(str(header), Path(netlist).read_text(), VDD, log=log)
        value = FIGURES[figure][1](bench)
    except Exception as error:   # reported by the parent, which fails the sweep
        return figure, corner, seed, None, f"{type(error).__name__}: {error}"
    (run / "bench.log").write_text(log.getvalue())
    return figure, corner, seed, value, None


def summary(values, bound=None):
    """Statistics of {seed: value} over the samples (seed 0 is the nominal point),
    with the number of samples past BOUND ({"min": x} or {"max": x})."""
    samples = {seed: value for seed, value in values.items() if seed}
    if 0 not in values or len(samples) < 2:
        raise SweepError("a summary needs the nominal point and two samples or more")
    if not all(math.isfinite(value) for value in values.values()):
        raise SweepError("a figure is not a finite number")
    mean = statistics.mean(samples.values())
    sigma = statistics.stdev(samples.values())
    low = min(samples, key=lambda seed: (samples[seed], seed))
    high = max(samples, key=lambda seed: (samples[seed], -seed))
    bound = bound or {}
    past = sum(1 for value in samples.values()
               if value < bound.get("min", -math.inf) or value > bound.get("max", math.inf))
    return {"nominal": values[0], "mean": mean, "sigma": sigma, "past": past,
            "ratio": sigma / mean if mean else math.inf,
            "min": samples[low], "min_seed": low, "max": samples[high], "max_seed": high}


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.benches.sweep",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="""Bitcell figures of a changed sizing over fixed mismatch seeds.

The project's sources are copied into build/sweep/TAG, the sizing changes
are written into the copy, the views are built and extracted there
(signoff run signoff/sram.toml --only pex), and each FIGURE@CORNER is
measured by the bitcell bench on the extracted array_2x2_5t without mismatch
(seed 0) and in samples 1 to SEEDS. One ngspice process, with one thread and
its own folder, runs each sample. Any failed build, extraction or sample
fails the sweep; nothing is skipped.

example:
  python3 -m purl_tiles.benches.sweep --set M5.w=1.2 --set M5.l=0.22 \\
      --seeds 40 snm1@fs write0@ss""")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.FIELD=VALUE")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--tag", default="sweep")
    parser.add_argument("runs", nargs="+", metavar="FIGURE@CORNER")
    args = parser.parse_args(argv)
    try:
        if args.seeds < 2 or args.jobs < 1:
            raise SweepError("--seeds must be 2 or more and --jobs 1 or more")
        table = tomllib.loads((ROOT / "sizing" / "bitcell_5t.toml").read_text())
        changes = [parse_change(text, table) for text in args.set]
        runs = [parse_run(text) for text in args.runs]
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SweepError("PDK_ROOT is not set")
        folder = ROOT / "build" / "sweep" / args.tag
        netlist = prepare(folder, changes)
        jobs = [(str(folder), str(netlist), pdk_root, figure, corner, seed)
                for figure, corner in runs for seed in range(args.seeds + 1)]
        with multiprocessing.Pool(args.jobs) as pool:
            results = pool.map(sample, jobs, chunksize=1)
        failed = [f"{figure}@{corner} seed {seed}: {error}"
                  for figure, corner, seed, _, error in results if error]
        if failed:
            raise SweepError("samples failed:\n" + "\n".join(failed))
        print(f"sizing changes: {' '.join(args.set) or 'none'}; seeds 1 to {args.seeds}", file=out)
        print(f"{'figure':24s} {'nominal':>9s} {'mean':>9s} {'sigma':>8s} {'s/mean':>7s} "
              f"{'min':>9s} {'seed':>4s} {'max':>9s} {'seed':>4s} {'past':>4s}", file=out)
        for figure, corner in runs:
            values = {seed: value for f, c, seed, value, _ in results
                      if (f, c) == (figure, corner)}
            row = summary(values, bounds(FIGURES[figure][0]))
            print(f"{figure + '@' + corner:24s} {row['nominal']:9.4g} {row['mean']:9.4g} "
                  f"{row['sigma']:8.3g} {row['ratio']:7.4f} {row['min']:9.4g} "
                  f"{row['min_seed']:4d} {row['max']:9.4g} {row['max_seed']:4d} {row['past']:4d}",
                  file=out)
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
