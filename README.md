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

Each array is built by the tiler from a recipe: the bitcells, one dummy row
and one dummy column on each side, a tap row under and over the dummy rows
and after every eight rows, the precharge row at the bottom, edge cells on
both sides and a P+ guard ring to VSS around it all. Every array has its
write drivers' row at the top, over the top tap row.

| block | rows x columns | use |
|---|---|---|
| array_2x2_5t | 2 x 2 | the bitcell bench |
| array_2x2_6t | 2 x 2 | the 6T peer in the same bench |
| array_16x2_5t | 16 x 2 | bit-line development on a 16-row column |
| array_8x8_5t | 8 x 8 | the pattern test and the write of 0 over 1 |
| array_8x8_6t | 8 x 8 | the peer's array area |
| array_16x16_5t | 16 x 16 | the largest shape |
| array_3x5_5t | 3 x 5 | an odd shape |
| array_3x5_5t_min | 3 x 5 | the odd shape with the minimum 5T (`sizing/bitcell_5t_min.toml`, a 4.130 um column), for the periphery at a narrow pitch |

The arrays are specified and signed off at 0.8 V and 27 C only. On the 16-row column a read of a 1 right after a write of 0 in the same column fails at -40 C, and at 0.72 V and 27 C at ss and sf. A read of a 0 right after its write there also misses the read margin at fs and -40 C, and at ss and 0.72 V.

| leaf cell | contents |
|---|---|
| bitcell_5t, bitcell_6t | the storage cells |
| strap_5t, strap_6t | tap rows: P+ taps beside every n column, N+ taps in the n wells, VDD and VSS rails |
| dummy_row_5t, dummy_row_6t | bitcells of the dummy rows: word lines on VSS, Q on VSS |
| dummy_col_5t, dummy_col_6t | bitcells of the dummy columns: word lines live, bit lines tied to the supply lines, Q on VSS |
| edge_side_5t, edge_side_6t | beside each bitcell row: the word lines carried over the guard ring to the array's edge |
| edge_tap_5t, edge_tap_6t | beside each tap row: the rails carried to the edge and VSS dropped onto the guard ring |
| precharge_5t, precharge_6t | the precharge row under each column: pfet_01v8 from VDD to BL (and BLB in the 6T), gate PCHG_B |
| precharge_fill_5t, precharge_fill_6t | the precharge row in the dummy columns: the contact of the PCHG_B poly bus |
| edge_precharge_5t, edge_precharge_6t | beside the precharge row: PCHG_B carried to the array's edge |
| write_driver_6t | the write driver of a 6T column over the top tap row: pulls BL or BLB low from WE and DIN |
| write_driver_fill_6t, edge_driver_6t | the driver row in the dummy columns and beside it: the WE line carried to the array's edge |
| blb_driver | the write driver of a 5T column over the top tap row: clamps BLB to VSS, and from WE and DIN raises BLB and pulls BL low for a 0 or holds BL high for a 1; fits every column from 3.910 um (the 6T's pitch) up |
| blb_driver_fill, edge_driver_5t | the 5T driver row in the dummy columns and beside it: the WE line carried to the array's edge |

## Set-up

The library needs Python 3.11 and the SKY130A process kit under `$PDK_ROOT`
with Magic, Netgen, ngspice (with libngspice) and `signoff` on the path. `make`
makes a virtual environment in `.venv` and installs the Python packages that
the project imports (klayout and numpy, pytest for the tests, and Optuna and
matplotlib for the sizer).

| command | what it does |
|---|---|
| `make` | builds the default views of the seven arrays (GDS in `build/gds`, SPICE in `build/spice`, LEF in `build/lef`, Verilog in `build/verilog`) |
| `make ARRAY=12x7` | builds one array of 12 rows and 7 columns (each from 2 to 16), array_12x7_5t, with its four views; `CELL=6t` takes the 6T and `SIZING=file` another sizing file |
| `make signoff ARRAY=12x7` | runs signoff's drc, lvs, pex and lef checks on that array alone (`signoff/array.toml`) |
| `make check` | builds, runs the tests and then the sign-off |
| `make sizer` | installs Optuna and matplotlib into `.venv` and runs the recorded search of the sizer |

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

Extraction cannot see a lost tap row, a dummy of the wrong kind or a missing
side of the guard ring, and Magic's latch-up rules see a lost tap row only
when it leaves a diffusion more than 15 um from a tap. The tap rule
(`python3 -m purl_tiles.rules.tap`) therefore reads each array's GDS against
its recipe and counts what the recipe names but the layout lacks. signoff
runs it as the bench `taps`, and the row `tap_rule` holds the count at 0.

## Benches

The bitcell bench (`purl_tiles/benches/bitcell.py`) measures the 5T cell's
hold, read-disturb, write, half-select and leakage figures on the extracted
array_2x2_5t, the same hold, read, write and leakage figures of the 6T peer on
the extracted array_2x2_6t, and the area of both leaf cells from their
boundaries in `build/gds`. It leaves the arrays' write drivers, idle with WE
low, out of its copy of each netlist and drives the bit lines itself. signoff
runs it once for each corner and Monte Carlo sample, and each run is one
ngspice process with one thread, in which each array's deck loads once and
`alter` sets its sources for each analysis (design note Bitcell bench).
`python3 benches/bitcell_cpu.py RUN` splits a run's CPU time between loads,
resets and analyses. The cycle times that
every bench uses are set once in `purl_tiles/benches/timing.py`.

The column bench (`benches/column.sp`, typed out by `benches/column.py`) is
a plain ngspice deck on the extracted array_16x2_5t. It reads a 0 from the
row farthest from the periphery with the other cells storing 1, and a 1 with
the others storing 0, and prints bl_swing_mv and bl_droop1_mv.

The driver, write_read and peer_write_read benches (`benches/driver.sp`,
`benches/write_read.sp` and `benches/peer_write_read.sp`, typed out by
`benches/write_column.py`) use the drivers drawn in the extracted array_16x2_5t
and array_8x8_6t. The driver bench runs back-to-back
writes at the widest WE and prints the BLB-high fraction, the driver's
delays and BLB's level in hold. The write_read benches write 0 and 1 into the row farthest from the
periphery and read each back one precharge interval later. At ss without
mismatch the write_read bench's post script (`purl_tiles/benches/recovery.py`,
deck `benches/write_recovery.sp`) also prints write_recovery_ns, the least
delay after WE falls from which the read returns the written value with the
read margin; no row limits it. Every write and read follows the cycle at the
array's ports in `timing.py`, whose check refuses a cycle that breaks a rule.

The pattern bench (`benches/pattern.sp`, typed out by `benches/pattern_deck.py`)
runs 264 operations on the extracted array_8x8_5t through its own precharge
and driver rows: all 1, the checkerboard, its inverse and all 0, each row read
right after its write, and a walking 1. Its post script
(`python3 -m purl_tiles.benches.pattern`) prints errors_all0, errors_all1,
errors_checker, errors_walk1, errors_total and margin_mv. The full walking 1,
which reads every row after every write, runs outside CI on a run folder of
the bench:

    python3 -m purl_tiles.benches.pattern full --run build/signoff/sram/spec/pattern/tt

The design note Pattern test gives the list, the runs and their figures.

The write0_over1 bench (`benches/write0_over1.sp`, typed out by the same
generator) starts every cell of the extracted array_8x8_5t at 1, writes all 0
into each row in turn and reads the row one precharge interval after WE
falls. Its post script (`python3 -m purl_tiles.benches.pattern over1`) judges
each bit as the pattern bench does, and the project row write0_over1_8x8
allows no wrong bit over the 40 mismatch samples at ss.

While sizing, the sweep measures a few of these figures for a changed sizing
file over the same fixed seeds, without touching the shipped file:

    python3 -m purl_tiles.benches.sweep --set M5.w=1.0 --set M5.l=0.22 snm1@fs write0@ss

The sizings tried so far and their figures are in the design note Bitcell
sizing, section Attempts.

## Sizer

The sizer (`purl_tiles/sizer`) searches the 5T cell's sizing for the least
drawn area and hold-1 leakage that meet the rows, on Optuna's NSGA-II sampler
with a fixed seed and number of trials. It judges a trial in tiers, cheapest
first: the geometry code and a screen of the kit's bins, nominal figures at
the five corners on the cell with a lumped 16-row column, mismatch copies,
and the candidate's own extracted arrays. Every trial is kept as a case in
`tests/cases/sizer`. `python3 -m purl_tiles.sizer --help` lists its commands
(search, copies, extract, signoff, front); the design note Bitcell sizing,
section Sizer, gives the recorded run and its front.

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
| `purl_tiles/primitives/` | transistor, contacts, shapes and the guard ring |
| `purl_tiles/cells/` | one module per cell |
| `purl_tiles/tiler.py` | recipes, arrays and array netlists |
| `purl_tiles/netlist.py` | topology tables and the SPICE writer |
| `purl_tiles/sizing.py` | the sizing reader |
| `purl_tiles/benches/` | the bitcell bench, netlist flattening and rewriting, cycle times and the waves that follow them, the write recovery, the pattern bench's list and post script, and the sizing sweep |
| `purl_tiles/sizer/` | the sizer: its space, grid screen, batch decks, tiers, cases and front |
| `purl_tiles/rules/` | the tap rule |
| `sizing/` | sizing files, and in `sizing/attempts` the earlier sizings kept to repeat their runs |
| `signoff/` | `sram.toml`, the locked `sram.limits.toml` and `pending` |
| `tests/` | tests, `tests/cases` (own inputs), `tests/faults` (planted bugs) |
| `doc/` | design notes and the project's design review |
