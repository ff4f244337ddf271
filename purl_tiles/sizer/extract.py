import csv
import re
import subprocess
import sys
from pathlib import Path

from purl_tiles.benches import sweep

CONFIG = "signoff/sram.toml"
# Figures that the schematic tier and the extracted benches both print
GUARDED = ("snm0_mv", "snm1_mv", "write0_ns", "write1_ns", "halfselect_duty_max",
           "leak_ratio_q1")


class ExtractError(RuntimeError):
    pass


def prepare(point, folder):
    """A copy of the sources in FOLDER with POINT as the shipped 5T sizing, built."""
    folder = sweep.copy_sources(folder)
    (folder / "sizing" / "bitcell_5t.toml").write_text(
        "# Sizing of the 5T bitcell, written by python3 -m purl_tiles.sizer\n" + point.toml())
    _run([sys.executable, "-m", "purl_tiles.build", "build"], folder)
    return folder


def _run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ExtractError(f"{command[0]} is not installed") from error
    if result.returncode != 0:
        raise ExtractError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}"
                           f"{result.stderr[-2000:]}")
    return result.stdout


def printed(output):
    """{bench: {corner: {figure: value}}} from the lines that signoff sim prints."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) (\w+): (\w+=.*)$", line.strip())
        if not match:
            continue
        bench, corner, text = match.groups()
        figures = {}
        for part in text.split(", "):
            name, equals, value = part.partition("=")
            if not equals:
                raise ExtractError(f"unparsed figure {part!r} in {line!r}")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ExtractError(f"{name} = {value} is not a number in {line!r}") from None
        found.setdefault(bench, {})[corner] = figures
    return found


def simulate(folder, benches, corners=None, samples=0, jobs=8, out="sim"):
    command = ["signoff", "sim", CONFIG, *benches, "--samples", str(samples), "-j", str(jobs),
               "--out", str(Path(folder) / "build" / out)]
    if corners:
        command += ["--corner", ",".join(corners)]
    # signoff sim exits with 1 where a row is missed; a run that ended prints its closing line
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ExtractError("signoff is not installed") from error
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise ExtractError(f"{' '.join(command)} did not finish:\n{result.stdout[-3000:]}"
                           f"{result.stderr[-2000:]}")
    return result.stdout


def samples(folder, row, out="sim"):
    """{corner: [value of each sample]} of ROW from the values that signoff sim left."""
    path = Path(folder) / "build" / out / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise ExtractError(f"{path}: {error.strerror}") from error
    found = {}
    for entry in rows:
        if entry.get("row") != row:
            continue
        corner = entry["where"].split()[0]
        found.setdefault(corner, []).append(float(entry["value"]))
    if not found:
        raise ExtractError(f"{path} holds no values of {row}")
    return found


def guard_band(schematic, extracted):
    """{figure: {corner: extracted less schematic}} for the figures both print."""
    band = {}
    for name in GUARDED:
        for corner, figures in extracted.items():
            if name in figures and corner in schematic:
                band.setdefault(name, {})[corner] = figures[name] - schematic[corner][name]
    return band


def outcome(folder, name="sram"):
    """What a whole signoff run in FOLDER gave: the rows it failed, the
    samples of write_read_16x2 at ss under its limit, and the mean of
    leak_ratio_q1 at tt."""
    base = Path(folder) / "build" / "signoff" / name
    try:
        import json
        report = json.loads((base / "report.json").read_text())
        items = report["checks"]["spec"]["items"]
        values = list(csv.DictReader((base / "spec" / "values.csv").open()))
    except (OSError, KeyError, ValueError) as error:
        raise ExtractError(f"{base}: no signoff report to read ({error})") from error
    failed = sorted(item["name"] for item in items if item["status"] != "pass")
    write_read = [float(entry["value"]) for entry in values
                  if entry["row"] == "write_read_16x2" and entry["where"].startswith("ss sample")]
    leak = [float(entry["value"]) for entry in values
            if entry["row"] == "leak_hold1_vs_6t" and entry["where"].startswith("tt, mean")]
    if not write_read or len(leak) != 1:
        raise ExtractError(f"{base}: values of write_read_16x2 at ss or of leak_hold1_vs_6t "
                           f"at tt are missing")
    return {"failed": failed, "write_read_misses_ss": sum(1 for v in write_read if v < 100.0),
            "write_read_samples_ss": len(write_read), "write_read_worst_ss": min(write_read),
            "leak_ratio_q1_tt": leak[0], "verdict": report.get("verdict", "")}
