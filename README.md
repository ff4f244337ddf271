# purl-tiles

purl-tiles draws and signs off low-voltage SRAM tiles in SKY130 for
microcontroller teams who want dense, low-leakage memory without the
foundry's bitcell rules. The first release is built around an asymmetric 5T
bitcell (single-ended read on RWL, differential write with RWL and WWL, no
right pull-down, a double-width LVT right access device and HVT pull-ups),
with our own 6T cell as the peer.

Every layout is drawn with klayout.db from a sizing file in `sizing/`, and
every netlist is written from a topology table, never from the layout. Each
cell has its own module in `purl_tiles/cells/` and its own GDS. Both
bitcells are thin cells drawn by the same geometry code
(`purl_tiles/cells/thin_cell.py`), so that the area ratio of the two compares
like with like. The tiler places the leaf cells into arrays, and the arrays
are the blocks that are signed off.

| block | contents |
|---|---|
| array_2x2_5t | four bitcell_5t and their tap rows (strap_5t) |
| array_2x2_6t | four bitcell_6t, the 6T peer, and their tap rows (strap_6t) |

## Set-up

The library needs Python 3.11 and the SKY130A process kit under `$PDK_ROOT`
with Magic, Netgen, ngspice (with libngspice) and `signoff` on the path. `make`
makes a virtual environment in `.venv` and installs the Python packages that
the project imports (klayout and numpy, and pytest for the tests).

| command | what it does |
|---|---|
| `make` | builds the default views (GDS in `build/gds`, SPICE in `build/spice`) |
| `make check` | builds, runs the tests and then the sign-off |

`make check` is the test command that CI runs (`.ci/run`).

## Sign-off

The project needs the `signoff` tool: `make check` runs
`signoff run signoff/sram.toml`, which runs DRC, LVS, extraction, the
specification rows, the locked limits and the planted faults on what `make`
has just built. Only a last line of `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which lists every row that is not met yet and every part of the
specification that is not built yet.

`signoff/sram.limits.toml` is an unchanged copy of the locked limits and is
never edited here.

## Benches

The bitcell bench (`purl_tiles/benches/bitcell.py`) measures the 5T cell's
hold, read-disturb, write, half-select and leakage figures on the extracted
array_2x2_5t, the same hold, read, write and leakage figures of the 6T peer on
the extracted array_2x2_6t, and the area of both leaf cells from their
boundaries in `build/gds`. signoff runs it once for each corner and Monte
Carlo sample, and each run is one ngspice process with one thread. The cycle times that
every bench uses are set once in `purl_tiles/benches/timing.py`.

While sizing, the sweep measures a few of these figures for a changed sizing
file over the same fixed seeds, without touching the shipped file:

    python3 -m purl_tiles.benches.sweep --set M5.w=1.0 --set M5.l=0.22 snm1@fs write0@ss

The sizings tried so far and their figures are in the design note Bitcell
sizing, section Attempts.

## Leaf cells and DRC

Leaf cells carry no taps. Magic's full rules flag nwell.4, LU.2 and LU.3 on
any lone cell without taps, so leaf cells are DRC-checked inside the
signed-off arrays and never alone. The arrays place every leaf in all four
orientations (as drawn, mirrored in X, mirrored in Y and rotated by 180
degrees), so each abutment that a larger array can form is checked.

## Layout of the repository

| path | contents |
|---|---|
| `purl_tiles/tech.py` | layers and rule values, each with its rule name |
| `purl_tiles/primitives/` | transistor, contacts and shapes |
| `purl_tiles/cells/` | one module per cell |
| `purl_tiles/tiler.py` | recipes, arrays and array netlists |
| `purl_tiles/netlist.py` | topology tables and the SPICE writer |
| `purl_tiles/sizing.py` | the sizing reader |
| `purl_tiles/benches/` | the bitcell bench, netlist rewriting, cycle times and the sizing sweep |
| `sizing/` | sizing files, and in `sizing/attempts` the earlier sizings kept to repeat their runs |
| `signoff/` | `sram.toml`, the locked `sram.limits.toml` and `pending` |
| `tests/` | tests, `tests/cases` (own inputs), `tests/faults` (planted bugs) |
| `doc/` | design notes and the project's design review |
