import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from purl_tiles import netlist, sizing, tech           # noqa: E402
from purl_tiles.benches import rewrite, sweep          # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import write_column                                    # noqa: E402

CORNERS = (("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27), ("ss", -40),
           ("sf", -40), ("fs", -40))
FIGURES = ("blb_high_fraction", "blb_rise_ns", "bl_fall_ns", "blb_fall_ns", "bl_write1_mv")
LVT_P, N, LVT_N = "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

# The driver before this study: nfet_01v8, the NAND pull-down from X through
# MN3 (WE), the BL pull-up from VDD through MP6 (WEB), MN5 in one finger
BEFORE = netlist.periphery("blb_driver", (
    ("MP1", "DINB", "DIN", "VDD", "VDD"), ("MN1", "DINB", "DIN", "VSS", "VSS"),
    ("MP2", "WEB", "WE", "VDD", "VDD"), ("MN2", "WEB", "WE", "VSS", "VSS"),
    ("MP3", "X", "WE", "VDD", "VDD"), ("MP4", "X", "DINB", "VDD", "VDD"),
    ("MN3", "X", "WE", "M", "VSS"), ("MN4", "M", "DINB", "VSS", "VSS"),
    ("MP5A", "BLB", "X", "VDD", "VDD"), ("MP5B", "BLB", "X", "VDD", "VDD"),
    ("MN5", "BLB", "X", "VSS", "VSS"),
    ("MN6", "BL", "WE", "N", "VSS"), ("MN7", "N", "DINB", "VSS", "VSS"),
    ("MP6", "A", "WEB", "VDD", "VDD"), ("MP7", "BL", "DINB", "A", "VDD"),
))
BEFORE_SIZES = {
    "MP1": (LVT_P, 1.0), "MN1": (N, 1.0), "MP2": (LVT_P, 1.0), "MN2": (N, 1.0),
    "MP3": (LVT_P, 3.0), "MP4": (LVT_P, 2.0), "MN3": (N, 3.0), "MN4": (N, 3.0),
    "MP5A": (LVT_P, 2.16), "MP5B": (LVT_P, 2.16), "MN5": (N, 3.0),
    "MN6": (N, 2.0), "MN7": (N, 2.0), "MP6": (LVT_P, 1.0), "MP7": (LVT_P, 1.0),
}
LEFT = ("MN6A", "MN7A", "MN6B", "MN7B")


def before():
    return BEFORE, {name: (kind, w, 0.35 if kind == LVT_P else 0.15, 1)
                    for name, (kind, w) in BEFORE_SIZES.items()}


def strips(p, left, right, fingers=None, left_out=()):
    """The drawn topology with every pfet as wide as the p strip, the BL
    pull-down stacks as the left n strip and the other nfets as the right
    one, all nfets nfet_01v8_lvt. FINGERS gives devices drawn as parallel
    fingers of the given widths; LEFT_OUT names devices taken out."""
    devices = tuple(device for device in netlist.BLB_DRIVER.devices
                    if device.name not in left_out)
    sized = {}
    for device in devices:
        if device.polarity == "p":
            sized[device.name] = (LVT_P, p, 0.35, 1)
        else:
            sized[device.name] = (LVT_N, left if device.name in LEFT else right, 0.15, 1)
    for name, widths in (fingers or {}).items():
        kind, _, length, _ = sized[name]
        sized[name] = (kind, sum(widths), length, tuple(widths))
    topology = netlist.Topology(netlist.BLB_DRIVER.name, netlist.BLB_DRIVER.ports, devices)
    return topology, sized


def shipped():
    """The drawn driver's sizing file."""
    sized = sizing.read(ROOT / "sizing" / "blb_driver.toml", netlist.BLB_DRIVER.polarities,
                        tech.MODELS)
    return netlist.BLB_DRIVER, {name: (size.type, size.w, size.l, 1)
                                for name, size in sized.items()}


ONE_STACK = ("MN6B", "MN7B")


def candidates():
    return {
        "before": before(),
        "plan": strips(0.85, 0.75, 0.6, left_out=ONE_STACK),
        "two_stacks": strips(0.85, 0.835, 0.6),
        "two_nand": strips(0.85, 0.835, 0.6, {"MN3": (0.6, 0.6), "MN4": (0.6, 0.6)}),
        "clamp_left": strips(0.85, 0.835, 0.6, {"MN5A": (0.6, 0.835), "MN5B": (0.6, 0.835)}),
        "rebalanced": strips(0.75, 0.7, 0.835),
        "shipped": shipped(),
    }


def subckt(topology, sized):
    """The driver's subcircuit, each device as its fingers in parallel: a
    count of equal fingers, or a tuple of their widths."""
    lines = [f".subckt blb_driver {' '.join(topology.ports)}"]
    for device in topology.devices:
        kind, width, length, fingers = sized[device.name]
        widths = fingers if isinstance(fingers, tuple) else (round(width / fingers, 3),) * fingers
        for index, finger_width in enumerate(widths):
            finger = sizing.Device(device.name, kind, finger_width, length)
            line = netlist.device_line(device, finger)
            lines.append(line.replace(f"X{device.name} ", f"X{device.name}_{index} ", 1))
    lines.append(".ends blb_driver")
    return "\n".join(lines)


def deck(array, topology, sized, corner, temp, pdk_root, seed=0):
    """The driver bench's deck with the schematic driver on both columns of
    the cut array, at CORNER and TEMP with the mismatch of SEED."""
    header = sweep.kit_header(pdk_root, corner, seed).replace(".temp 27", f".temp {temp}")
    body = write_column.driver_deck().splitlines()
    xarray = next(index for index, line in enumerate(body) if line.startswith("Xarray"))
    drivers = ["Xdriver0 bl0 blb0 we din0 vdd 0 blb_driver",
               "Xdriver1 bl1 blb1 we din1 vdd 0 blb_driver"]
    body = body[:xarray + 1] + drivers + body[xarray + 1:]
    # The extracted netlist names a cell's inner nets as Magic flattens them
    body = [re.sub(r"xarray\.(xr\d+c\d+)\.", r"xarray.\1_",
                   line.replace("{vdd}", str(sweep.VDD))) for line in body]
    return "\n".join([body[0], header, array, subckt(topology, sized), *body[1:]]) + "\n"


def figures(output):
    """The bench's figures from ngspice's output; a figure it did not print is None."""
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        values[name] = float(found.group(1)) if found else None
    return values


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return figures(result.stdout)


def worst(runs):
    """The worst of each figure over RUNS: the least BL level in a write of
    1, the largest of the others; None where any run lacks the figure."""
    result = {}
    for figure in FIGURES:
        found = [values[figure] for values in runs]
        if not found or None in found:
            result[figure] = None
        else:
            result[figure] = (min if figure == "bl_write1_mv" else max)(found)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/driver_study.py",
        description="Study of the 5T column driver's topology and widths: each candidate "
                    "as a schematic beside the extracted array_16x2_5t, whose drawn drivers "
                    "are cut out, in the driver bench at the five corners at 27 C and at ss, "
                    "sf and fs at -40 C. Prints the worst of each driver figure over the "
                    "mismatch seeds, or the nominal figure without them.")
    parser.add_argument("--netlist", default="build/signoff/sram/netlists/array_16x2_5t.spice",
                        help="the extracted array_16x2_5t (signoff run ... --only pex)")
    parser.add_argument("--only", nargs="*", help="candidates to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, default=0,
                        help="mismatch samples (seeds 1 to N) for each run; 0 for none")
    parser.add_argument("--corners", nargs="*", metavar="CORNER:TEMP",
                        help="corners and temperatures (default: all eight)")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("driver study: PDK_ROOT is not set", file=sys.stderr)
        return 1
    array, cut, _ = rewrite.without_drivers(Path(args.netlist).read_text())
    chosen = {name: value for name, value in candidates().items()
              if not args.only or name in args.only}
    corners = CORNERS if not args.corners else [
        (text.split(":")[0], int(text.split(":")[1])) for text in args.corners]
    seeds = list(range(1, args.seeds + 1)) or [0]
    jobs = [(name, corner, temp, seed) for name in chosen for corner, temp in corners
            for seed in seeds]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(
            lambda job: run(deck(array, *chosen[job[0]], job[1], job[2], pdk_root, job[3])),
            jobs))
    groups = {}
    for (name, corner, temp, seed), values in zip(jobs, results):
        groups.setdefault((name, corner, temp), []).append(values)
    print(f"# written by python3 benches/driver_study.py from {args.netlist}, "
          f"{cut} devices of the drawn drivers cut, "
          + (f"worst of seeds 1 to {args.seeds}" if args.seeds else "no mismatch"))
    print(f"{'candidate':10s} {'corner':8s} " + " ".join(f"{f:>17s}" for f in FIGURES))
    failed = False
    for (name, corner, temp), runs in groups.items():
        values = worst(runs)
        failed |= None in values.values()
        shown = [f"{values[f]:17.4f}" if values[f] is not None else f"{'failed':>17s}"
                 for f in FIGURES]
        print(f"{name:10s} {corner + ' ' + str(temp):8s} " + " ".join(shown))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
