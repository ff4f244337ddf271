Views
=====

A team that integrates an array gives a sizing file, a supply and a shape, and takes four views of the array: its GDS, its SPICE netlist, its LEF abstract and a behavioural Verilog model. ``make`` writes all four for each shipped array into build/gds, build/spice, build/lef and build/verilog. The LEF and Verilog views of the shipped arrays are also committed in views/lef and views/verilog, and signoff's rebuilt check requires them to equal what make has just built. The supply joins the inputs with the Liberty views, which are not built yet.

One array from the user's inputs
--------------------------------

``make ARRAY=RxC`` builds one array of R rows and C columns (``python3 -m purl_tiles.build build --array RxC``). ``CELL=6t`` takes the 6T in place of the 5T and ``SIZING=file`` another sizing file. The recipe is that of the shipped arrays (a tap row every 8 rows, one dummy row and column on each side, the precharge and driver rows, the guard ring). The array is named array_RxC_5t or array_RxC_6t. Another sizing file adds its name after the shipped file's stem, as array_3x5_5t_min has with bitcell_5t_min.toml, so that it never replaces a shipped array's views. Every leaf cell of such an array carries the same name in the GDS and in the SPICE netlist (bitcell_5t_min, dummy_row_5t_min, dummy_col_5t_min, strap_5t_min, precharge_5t_min, precharge_fill_5t_min, the three edge cells, blb_driver_min, blb_driver_fill_min and edge_driver_5t_min in array_3x5_5t_min), so that a shipped array and one of another sizing can be read into one layout or one deck. ``make signoff ARRAY=RxC`` runs signoff's drc, lvs, pex and lef checks on that array alone (signoff/array.toml).

.. list-table::
   :header-rows: 1

   * - input
     - refused with
   * - ARRAY=17x3 (a count outside 2 to 16)
     - ``build: ARRAY=17x3: rows and columns must each lie from 2 to 16``
   * - ARRAY=12by7
     - ``build: ARRAY=12by7 is not a shape of rows x columns, such as 12x7``
   * - CELL=7t
     - ``build: CELL=7t is not one of 5t, 6t``
   * - SIZING naming no file
     - ``build: SIZING=FILE is not a file``
   * - SIZING that does not parse, lacks a device or sizes one under the kit's minimum
     - the sizing reader's line, such as ``build: FILE: does not parse (...)``

The four views are written into a folder of their own under build/ and moved into place only when all four are made, so a refused input or a failed view leaves no partial view behind. tests/test_build.py holds each refusal with its message and a view that fails.

LEF abstract
------------

``purl_tiles/views/lef.py`` writes each array's abstract from its GDS and its recipe. The macro is CLASS BLOCK with ORIGIN 0 0 and SYMMETRY X Y, and its SIZE is the boundary box on 235/4 in the array's top cell. The header follows the kit's technology LEF (VERSION 5.7, BUSBITCHARS "[]", DIVIDERCHAR "/", DATABASE MICRONS 1000).

Every port of the array becomes a PIN whose PORT is the pin shape under the port's label, on the metal of that label.

.. list-table::
   :header-rows: 1

   * - ports
     - DIRECTION
     - USE
   * - RWL, WWL, WL, PCHG_B, WE, DIN
     - INPUT
     - SIGNAL
   * - BL, BLB
     - INOUT
     - SIGNAL
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND

The OBS holds the rest of li1, met1 and met2. Each layer is merged, then cut back by one spacing of that metal around every pin on it, so that a router can reach the pin, and the remainder is cut into rectangles in a fixed order. The file is therefore the same byte for byte from any build of the same layout. array_16x16_5t's abstract holds 5,314 rectangles in 207 kB. The writer refuses a GDS without the array's top cell, a top cell without a boundary, a port without a label, a label that names no port and a label with no pin shape under it.

With ``lef = "build/lef/{cell}.lef"`` in signoff/sram.toml, signoff's lef check passes on the eight arrays (24 items: size, pins and metal under no PIN or OBS). tests/test_lef.py compares the pins with the port list in both directions on array_3x5_5t, and the SIZE with the GDS boundary.

OpenROAD reads each LEF after the kit's sky130_fd_sc_hd__nom.tlef (tests/cases/place_macro.tcl, run as ``openroad -exit -no_init``). The script links a top with one instance of the array, initialises a floorplan 10 um larger than the macro on every side on site unithd, makes the routing tracks and places the instance with ``place_macro``. The placed box equals the LEF SIZE on all eight arrays, and check_placement reports nothing. OpenROAD warns that the arrays have no Liberty cell, and that it could align only two thirds of the met1 pins with its track grid (10 of 15 on array_3x5_5t). The DIN labels of array_3x5_5t lie 11.285 um above its BL labels, which is not a whole number of 0.34 um met1 tracks. Moving the DIN labels onto the track grid is left open.

Verilog model
-------------

``purl_tiles/views/verilog.py`` types out one behavioural model for each array, named as the array, with exactly the array's ports in their order and the buses as vectors (``inout [4:0] BL``). The cycle times are written into each model as real parameters from ``purl_tiles/benches/timing.py``, under ``timescale 1ns/1ps``. Every cell is one stored bit and starts as x.

.. list-table::
   :header-rows: 1

   * - operation
     - at the ports
     - the model
   * - write
     - WE high, and RWL and WWL of the row high (WL in the 6T)
     - the row takes DIN as WE falls. While WE is high, BL follows DIN. In the 5T, BLB is high in a write of 0 and low otherwise, and in the 6T it is the complement of BL.
   * - read
     - WE low, PCHG_B high, the row's RWL (WL) high
     - BL is the wired AND of the rows read, so a stored 0 pulls it low. In the 5T, BLB stays low, and in the 6T it is the AND of the complements.
   * - precharge
     - PCHG_B low, WE low
     - BL is 1 (in the 6T, BL and BLB are both 1)
   * - idle
     - PCHG_B high, WE low, no RWL high
     - BL floats (z)

A row whose WWL is high in a pulse without its RWL, or whose word lines are x, is stored as x. With VDD not at 1 or VSS not at 0, the lines are x and every cell is lost.

Each broken rule prints a line that starts with ``timing: RULE:`` and ends with the instance and the time, and adds one to the integer ``violations`` and to ``violations_RULE``. A flag during a WE pulse, or as it falls, stores x in the rows that pulse writes, and a flag on one row stores x in that row. A time that equals its limit passes.

.. list-table::
   :header-rows: 1

   * - rule
     - origin
     - flagged when
     - limit
     - 6T
   * - we_width
     - second review, case 3
     - WE is high for longer than the limit
     - 58.5 ns
     - yes
   * - we_low
     - second review, case 3
     - WE is low between two pulses for less than the limit
     - 10 ns
     - yes
   * - din_setup
     - second review, case 3
     - DIN changes less than the limit before WE rises
     - 1 ns
     - yes
   * - we_hold
     - second review, case 3
     - WE falls with a word line high, or less than the limit after the later word line
     - 1 ns
     - yes
   * - w3_rwl_alone
     - W3
     - RWL is high while WE is high and the row's WWL is low, for longer than the skew
     - 0.5 ns
     - no
   * - w4_wwl_we_low
     - W4
     - WWL is high while WE is low
     - 0
     - no
   * - w4_we_setup
     - W4
     - a word line rises less than the limit after WE, or is already high as WE rises
     - 7 ns
     - yes
   * - w5_din_change
     - W5
     - DIN changes while WE is high, or less than the limit after WE falls
     - 1 ns
     - yes
   * - w9_pchg_we
     - W9
     - PCHG_B is low while WE is high, or rises less than the limit before WE
     - 1 ns
     - yes
   * - w9_pchg_read
     - W9
     - PCHG_B is low while a read word line (RWL, WL in the 6T) is high
     - 0
     - yes

W3 allows the 0.5 ns skew between RWL and WWL, because the benches' own cycle raises RWL that much before WWL. PCHG_B may fall together with WE, and may rise and fall together with RWL, as the benches drive it. In the 6T, WL serves as both word lines, so W3 cannot happen and WL high with WE low is a read. Edge rates, the precharge time and the read's strobe width are not checked. When a width limit passes while the signal is still high, the message gives the time so far (a 58.6 ns WE is reported as high for 58.501 ns).

tests/test_verilog.py runs the models with Icarus Verilog (``iverilog -g2012`` and ``vvp``) through the testbench tests/cases/verilog_player.v, which plays a file of port events that the test writes. Every cell of array_3x5_5t is written and read back without a flag. For each rule a case just inside its limit passes and one just past it is flagged, for the 5T and the 6T. Every model reads the pattern bench's list (``purl_tiles.benches.pattern.operations``) right with no flag, on the schedule that ``benches/pattern_deck.py`` types into the pattern deck, with BL strobed where the deck measures it. On array_8x8_5t this includes the 16 reads of the checkerboard and its inverse, which the transistors read right at all five corners (design note Pattern test). The testbench applies all events of one instant together, so only one order within an instant is run.

Yosys reads each model with ``read_verilog -sv FILE; hierarchy -check -top NAME; proc``. The checks stand inside ``ifndef SYNTHESIS``, which ``read_verilog`` defines, so Yosys takes the storage, the write at WE's fall and the bit lines, and warns of the tri-state BL and of a latch for each stored bit. That view is fit for reading the ports and the behaviour, not for synthesis. The view that Yosys reads is also run in Icarus with ``-DSYNTHESIS`` on the same list and reads it right.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - commit
   * - the lef and rebuilt checks of the eight arrays
     - ``make views && signoff run signoff/sram.toml --only lef,rebuilt``
     - de7cd33
   * - drc, lvs, pex and lef of one array alone
     - ``make ARRAY=12x7 && make signoff ARRAY=12x7``, and the same for ``ARRAY=5x3 CELL=6t``, ``ARRAY=16x16`` and ``ARRAY=2x2 SIZING=sizing/bitcell_5t_min.toml``
     - de7cd33
   * - OpenROAD's placement, Icarus Verilog's runs and Yosys's reads
     - tests/test_lef.py and tests/test_verilog.py
     - de7cd33
   * - the lef and rebuilt checks, the size of array_16x16_5t's abstract, and OpenROAD's alignment of array_3x5_5t's pins, with attempt 9
     - ``.ci/run`` on a fresh clone, and ``openroad -exit -no_init tests/cases/place_macro.tcl`` with TECH_LEF, ARRAY_LEF and ARRAY set
     - 623becf
