"""Shared fixture: the extracted array_2x2_5t of a sizing, made in a copy.

The extracted netlist is never committed. extracted(changes) copies the
project's sources into a temporary folder, writes CHANGES ({device: {field:
value}}) into the copy's sizing file, builds the views there and runs the
project's extraction (`signoff run signoff/sram.toml --only pex`), then
returns the extracted netlist of array_2x2_5t. A missing tool or a failed
step fails the test.
"""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["purl_tiles", "sizing", "signoff", "Makefile", "pyproject.toml"]


def toml_line(name, fields):
    values = ", ".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                       for key, value in fields.items())
    return f"{name} = {{ {values} }}"


def write_sizing(path, changes):
    table = tomllib.loads(path.read_text())
    for name, change in changes.items():
        table[name] = {**table[name], **change}
    path.write_text("\n".join(toml_line(name, fields) for name, fields in table.items()) + "\n")


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    made = {}

    def extract(**changes):
        key = repr(sorted((name, sorted(change.items())) for name, change in changes.items()))
        if key in made:
            return made[key]
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not installed: the extracted netlist cannot be made")
        copy = tmp_path_factory.mktemp("extracted")
        for name in SOURCES:
            source = ROOT / name
            if source.is_dir():
                shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
            elif source.exists():
                shutil.copy(source, copy / name)
        write_sizing(copy / "sizing" / "bitcell_5t.toml", changes)
        for command in ([sys.executable, "-m", "purl_tiles.build", "build"],
                        ["signoff", "run", "signoff/sram.toml", "--only", "pex"]):
            run = subprocess.run(command, cwd=copy, capture_output=True, text=True)
            if run.returncode != 0 and command[0] != "signoff":
                pytest.fail(f"{' '.join(command)} failed:\n{run.stdout}{run.stderr}")
        path = copy / "build" / "signoff" / "sram" / "netlists" / "array_2x2_5t.spice"
        if not path.exists():
            pytest.fail(f"extraction made no netlist:\n{run.stdout}{run.stderr}")
        made[key] = path.read_text()
        return made[key]

    return extract
