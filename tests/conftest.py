import pytest

from purl_tiles.benches import sweep


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """extracted(**changes): the extracted array_2x2_5t of the shipped sizing
    with CHANGES ({device: {field: value}}), built and extracted in a copy of
    the sources. A missing tool or a failed step fails the test."""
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


@pytest.fixture(scope="session")
def extracted_column(tmp_path_factory):
    """The extracted array_16x2_5t of the shipped sizing, made in a copy."""
    try:
        netlist = sweep.prepare(tmp_path_factory.mktemp("column") / "copy", [])
    except sweep.SweepError as error:
        pytest.fail(f"the extracted netlist cannot be made: {error}")
    return (netlist.parent / "array_16x2_5t.spice").read_text()
