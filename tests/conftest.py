"""Shared fixture: the extracted array_2x2_5t of a sizing, made in a copy.

The extracted netlist is never committed. extracted(changes) copies the
project's sources into a temporary folder, writes CHANGES ({device: {field:
value}}) into the copy's sizing file, builds the views there and runs the
project's extraction (`signoff run signoff/sram.toml --only pex`), then
returns the extracted netlist of array_2x2_5t. A missing tool or a failed
step fails the test.
"""

import pytest

from purl_tiles.benches import sweep


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    made = {}

    def extract(**changes):
        key = repr(sorted((name, sorted(change.items())) for name, change in changes.items()))
        if key not in made:
            flat = [(name, field, value) for name, change in changes.items()
                    for field, value in change.items()]
            try:
                netlist = sweep.prepare(tmp_path_factory.mktemp("extracted") / "copy", flat)
            except sweep.SweepError as error:
                pytest.fail(f"the extracted netlist cannot be made: {error}")
            made[key] = netlist.read_text()
        return made[key]

    return extract
