Arrays
======

The tiler (``purl_tiles/tiler.py``) builds every array from a recipe. A recipe names the shape (2 to 16 rows and columns), the tap pitch and the leaf cells of one bitcell. From the bottom up, an array holds the precharge row, a tap row, a dummy row, the bitcell rows with a tap row after every tap pitch, a dummy row and a tap row, and in the 6T arrays the write drivers' row. Each row has a dummy column on both sides, and edge cells close the rows on the left and right. A P+ guard ring to VSS runs around the whole array. Rows alternate in mirroring from the bottom dummy row up, and columns from the left dummy column, so that neighbours share the contacts on their common edge.

Dummies
-------

The dummies are the bitcell drawn by the same geometry code, with metal ties added, so they abut the bitcell exactly and look the same to lithography.

.. list-table::
   :header-rows: 1

   * - cell
     - where it sits
     - ties
   * - dummy_row_5t, dummy_row_6t
     - the bottom and top rows, corners included
     - Each word line drops to the VSS line through a via1. Q drops to VSS through an mcon.
   * - dummy_col_5t, dummy_col_6t
     - the left and right columns of the bitcell rows
     - The word lines pass through live. The BL line joins the VSS line beside it. The BLB line joins VDD_R in the 5T and VSS_R in the 6T. Q drops to VSS.

A dummy row thus loads every live BL and BLB with two access drains, one at each end of the column, and a dummy column loads every live word line with one more set of access gates at each end. No dummy access drain reaches a live bit line, and no dummy row touches a live word line (design review R2). The corners belong to the dummy rows, whose word lines are not live.

Q is tied to VSS in every dummy, so each dummy holds a 0 and its QB sits at VDD. A dummy with a free state gave the bitcell bench twelve more bistable cells with no known state. ngspice then failed to find the operating point from the nodesets and fell back to source stepping, which lost the addressed cell's stored 0. A dummy that stores 0 is also the worst case for a read of a 1, because its access device leaks BL towards VSS.

Tap rows
--------

A tap row (strap_5t, strap_6t) carries an N+ tap across each n well and a P+ tap beside each n column, with the VDD and VSS rails on met2. In the 6T the right P+ tap sits under the VSS_R line. The 5T has no VSS line on its right, so the right P+ tap reaches the VSS rail through li under the BLB line and a via stack on the cell edge, shared with the mirrored neighbour. Each p channel between two n wells thus has its own taps in every tap row. Magic's latch-up reach cannot cross an n well, which its rules grow through in steps narrower than a well, so without these taps the M4 columns of the 5T were tapped only from the ends of the array.

Magic grows the taps by squares, and each column has its own taps, so the reach that counts is the vertical one. With the tap pitch P, P + 1 bitcell rows (one a dummy) lie between two tap rows, and a diffusion in the middle of them lies (P + 1) x 0.480 um from the nearer tap row's edge. The farther tap of a tap row lies 0.955 um inside its edge. The recipe refuses a pitch whose reach exceeds 15 um, so 28 rows is the largest pitch (14.875 um) and 29 rows is refused (15.355 um). Every shipped recipe uses a pitch of 8.

Precharge row
-------------

The precharge row sits under the bottom tap row, in the n-well strips that the tap row taps. precharge_5t holds one pfet_01v8 diffusion across the n-well strip of its column (2.16 um wide, all the strip allows) with two PCHG_B gates, whose drains share the BL contact row and whose sources sit on VDD_L and VDD_R. precharge_6t holds six such gates, three on BL and three on BLB, on one diffusion 1.48 um wide whose end contact rows sit on BL and BLB. With two gates on each line it restored BL to VDD - 10 mV in 5.125 ns at sf on the extracted array_8x8_6t, over the 5 ns precharge time, and with four on each line in 3.125 ns, but the read of a 0 at fs then kept only 104.4 mV of margin (peer_write_read). Three on each line give 3.925 ns and 150.6 mV (``benches/periphery_study_6t.txt``, written by ``python3 benches/periphery_study.py --peer --netlist build/signoff/sram/netlists/array_8x8_6t.spice``). The gates join a poly stub beside the diffusion, which runs down to a poly bus along the bottom of the row. The bus is contacted up to the met2 line PCHG_B only in the fillers of the dummy columns (precharge_fill_5t, precharge_fill_6t), where no met1 line runs, and the edge cells beside the row carry the line to the array's edge. The dummy columns get no precharge device, because their bit lines are tied to the supplies. The row's psdm runs down into the guard ring's, since two psdm areas 5 nm apart would break psdm.1.

Driver row of the 6T arrays
---------------------------

write_driver_6t sits over the top tap row of every 6T array, one per column, with write_driver_fill_6t in the dummy columns and edge_driver_6t beside it. It is drawn like a standard cell, with vertical gates. From the bottom, MP1 (the DIN inverter's pfet, 1.0 um) sits in the n-well strip that the tap row below taps, MN1 (1.0 um) sits over it on the same DIN gate, and the chain of MN2 to MN5 (2.0 um each, one diffusion) runs across the column, from the BL contact under the BL line to the BLB contact under the BLB line. The chain's DINB and DIN gates are contacted under the chain and its two WE gates over it, on the met2 line WE, which the edge cells carry to the array's edge. BL, BLB, VDD_R, VSS and VSS_R come up from the tap row on their met1 lines. DINB runs on met1 from the inverter to its chain gate, and DIN on met1 from the inverter's gate to the chain's, where it is labelled DIN[c]. The chain's contacts on BL and BLB carry an mcon on every other licon, because mcons on every licon would stand 0.17 um apart (mcon.2). The WE pads keep the same distance from the ring as the PCHG_B bus of the precharge row.

Driver row of the 5T arrays
---------------------------

blb_driver sits over the top tap row of every 5T array, one per column, with blb_driver_fill (the WE line only) in the dummy columns and edge_driver_5t beside it. It is drawn like the bitcell, with its gates running across the column and its eighteen devices stacked along it in three diffusion strips. Every device has the width of its strip, so the strips fit a 3.910 um column (the 6T peer's pitch) and every wider one, and the device sizes do not change with the column. The row is 6.690 um high.

.. list-table::
   :header-rows: 1

   * - strip
     - place
     - devices, from the bottom
   * - left n strip (0.800 um)
     - 0.275 um from the left edge, under the BL line
     - the BL pull-down stacks MN6A/MN7A and MN7B/MN6B, on one shared VSS contact, with a BL contact at each end
   * - p strip (0.650 um)
     - in the column's n well, 0.520 um from the left strip and at least 0.595 um from the right one
     - MP5A and MP5B on one BLB contact, the NAND's MP3 and MP4 on the X contact, MP7 and MP6 to BL; after a break, MP2 and MP1
   * - right n strip (0.835 um)
     - 0.235 um from the right edge, under the BLB line
     - MN5A and MN5B on the BLB contact, the NAND's MN3 and MN4; after a break, MN2 and MN1

The gate rows run across the strips where one signal serves several of them: X over MP5 and MN5, WE over MN6A, MP3 and MN3, DINB over MN7A, MP4 and MN4, WE over MP2 and MN2, DIN over MP1 and MN1. MN7B shares MP7's DINB row, and MN6B has a WE row of its own over the left strip alone. Contact rows lie 0.340 um from the gate rows beside them, a little more than the contacted pitch needs, so that a gate's pad in a gap keeps li.3 to a contact's li that crosses the same gap.

.. list-table::
   :header-rows: 1

   * - net
     - where it runs
   * - WE
     - the met2 line across the row; a met1 line on the left edge, shared with the mirrored neighbour, carries it to the three WE pads on that edge
   * - X
     - from the NAND's contacts in li to a met1 line in the right gap, down to the pad of the X bar that joins MP5 and MN5's two gate rows
   * - DINB
     - from the inverter's contacts at the top down the same met1 track to the pad of the bar that joins the two DINB rows
   * - WEB
     - in li from the inverter's contacts down the right gap to MP6's pad
   * - DIN
     - its pad in the left gap, where DIN[c] is labelled on met1
   * - BL, BLB
     - the column's lines, up to the contacts of the strips under them; p's BL contact joins BL in li across the left gap
   * - VDD
     - VDD_L and VDD_R end on a met1 bar at the bottom, from which one line runs up the p strip
   * - VSS
     - the column's VSS line up to the left strip's VSS contact, and a line on the right edge, shared with the neighbour, for the right strip's; a met2 strap joins the two

The p strip's n well joins the n-well strip of the tap row below, whose N+ tap taps it, and both n strips stand in the substrate that the tap row's P+ taps reach, so the row needs no taps of its own. Every device of the row is an lvt device under one lvtn mark across the cell. The p strip's psdm runs up into the guard ring's, as the precharge row's does at the bottom. blb_driver_fill carries only the WE line, and the shapes that the driver shares across an edge (the WE pads and line on the left, the VSS line and strap on the right) face nothing in it.

The strips and gaps fill a 3.910 um column exactly: 0.275 + 0.800 + 0.520 + 0.650 + 0.595 + 0.835 + 0.235 um. A column 5 nm narrower is refused (``tests/test_blb_driver.py``). In a wider column the p strip stands in the middle of the column's n well, and the gaps take the rest. DRC and LVS pass for all eight arrays with the shipped cell (5.290 um), and in copies with the cell of the planted single-width M4 (3.910 um), the minimum 5T (4.130 um), the same with an lvt left column (4.350 um), the cell with M5 0.42 um wide and 1.0 um long (4.610 um), sizing attempt 3 with M5 0.84/0.20 um (4.990 um) and a cell with M1 and M2 0.84 um, M4 1.68 um and M5 1.20 um (5.970 um). array_3x5_5t_min, built from the minimum 5T (``sizing/bitcell_5t_min.toml``, 4.130 um), is signed off with the other arrays, so signoff checks the driver row at an odd column count and a narrow column in every run.

The row costs 35.39 um2 a column on the shipped 5.290 um column, 44 percent of the 79.77 um2 of the driver it replaces (two rows of standard-cell bands, 15.080 um high, which fitted no column under 5.070 um). On a 3.910 um column it costs 26.16 um2. The row's height is set by the p strip, which holds eight gates of 0.35 um and a break. In array_16x16_5t a bit costs 11.83 um2, against 14.99 um2 with the driver it replaces and 9.30 um2 with no driver row (commit dce05ba).

Edges and guard ring
--------------------

.. list-table::
   :header-rows: 1

   * - part
     - contents
     - size
   * - edge_side_5t, edge_side_6t
     - beside each bitcell row, the met2 word lines carried over the guard ring to the array's edge, where they are labelled
     - 0.695 um wide
   * - edge_tap_5t, edge_tap_6t
     - beside each tap row, the VDD and VSS rails carried to the edge, a via1 and a met1 bar from the VSS rail onto the ring, and the row's psdm band joined to the ring's
     - 0.695 um wide
   * - guard ring
     - a P+ tap 0.25 um wide with licons, li, mcons and met1 all the way round, in psdm 0.125 um past the tap on both sides
     - drawn for any size, as the cell ARRAY_ring
   * - margin
     - between the outer tap rows and the ring's top and bottom sides
     - 0.505 um

The side edges are set by the word-line pads, which hang over the core's edge. The pad's licon keeps licon.9 (0.11 um to psdm) to the ring's implant, so the ring's tap starts 0.320 um from the core. The top and bottom are set by difftap.11 from the outer tap rows' n wells and met1.2 from the ends of the met1 lines, 0.130 um. The corners of the ring lie beside the outer tap rows, whose edge_tap cells close the corners of the core. The n wells end at the outer edge of the outer tap rows, where the ring keeps its spacing from them.

The tap rule
------------

R-C extraction cannot see a lost tap row, a dummy of the wrong kind or a missing side of the guard ring, and Magic's latch-up rules see a lost tap row only when a diffusion then lies more than 15 um from a tap. A 16-row array without its middle tap row still has every diffusion within 9.6 um of a tap. The tap rule (``purl_tiles/rules/tap.py``) therefore compares each array's GDS with its recipe.

The rule takes what belongs where from the recipe alone (row and column labels, tap rows and the cell kind of each place), never from the tiler's floorplan, so a fault in the drawing code cannot change what the rule expects. It groups the array's instances into rows by their boundary boxes and lines the rows up with the recipe's from the bottom, at the least count of differing cells. A lost tap row thus gives one finding even though every row above it has moved down. Each of the ring's four sides must be covered by tap, carry licons no more than one licon pitch apart, and be on the net labelled VSS (KLayout's LayoutToNetlist from tap up to met2).

signoff runs the rule as the bench ``taps`` over the eight arrays (no corners, because it reads layout only), and the row ``tap_rule`` holds the count of findings at 0. The fault ``tap_row_missing`` leaves out the tap row under row 8 of array_16x16_5t in a copy of the tiler, and must fail that row.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - array
     - W x H (um)
     - area (um2)
     - area per bit (um2)
     - tap rows
   * - array_2x2_5t
     - 26.150 x 16.600
     - 434.09
     - 108.52
     - 2
   * - array_2x2_6t
     - 17.030 x 17.450
     - 297.17
     - 74.29
     - 2
   * - array_16x2_5t
     - 26.150 x 32.780
     - 857.20
     - 26.79
     - 3
   * - array_8x8_5t
     - 63.290 x 22.840
     - 1445.54
     - 22.59
     - 2
   * - array_8x8_6t
     - 40.490 x 23.210
     - 939.77
     - 14.68
     - 2
   * - array_16x16_5t
     - 112.810 x 32.780
     - 3697.91
     - 14.44
     - 3
   * - array_3x5_5t
     - 44.720 x 17.640
     - 788.86
     - 52.59
     - 2
   * - array_3x5_5t_min
     - 30.300 x 17.340
     - 525.40
     - 35.03
     - 2

The areas are the figures CELL.area_um2 of signoff's LVS. Each dimension is the sum of the leaf boundaries, two edge columns of 0.695 um and two margins of 0.505 um (tests/test_tiler.py compares 3x5, 16x16 and the 6T 2x2 with a hand calculation). The precharge row is 1.500 um high in the 5T arrays and 3.220 um in the 6T arrays, and the driver row 6.690 um in the 5T arrays and 6.140 um in the 6T arrays. With dummies, tap rows, precharge and driver rows, edges and ring a 5T bit costs 108.52 um2 in a 2x2 and 14.44 um2 in a 16x16, against the bitcell's own 6.438 um2 (attempt 9). With attempt 8 (5.078 um2) they were 91.78 and 11.83 um2, with the 15.080 um driver row that this one replaces 139.08 and 14.99 um2, and before any driver row was placed (commit dce05ba) 54.06 and 9.30 um2. array_3x5_5t_min is built from the minimum 5T (4.130 x 0.980 um). The 6T areas include the driver row since commit 3e5ed08 and the six-gate precharge row since the commit that follows it. With neither they were 177.96 and 656.34 um2.

Bitcell rows on the new 2x2 arrays
----------------------------------

The bitcell bench now measures the addressed cell with a dummy row at each end of its column and a dummy column at each end of its row. The worst figure of each row before (the arrays without dummies, commit 7597cba) and after (commit acbf778) is given below. At the same commit the bench's read and write transients took larger largest steps (5 ns in the 10 us read pulse and 0.2 ns in the write, where the solver still takes its own small steps at the edges), which cut the CPU time of a Monte Carlo run on the new arrays from 21.5 s to 15.2 s. Ten of the 15.2 s are the sixteen loads of the deck, one for each analysis, each of which expands the kit's binned models for every device of the array.

.. list-table::
   :header-rows: 1

   * - row
     - before
     - after
   * - hold_snm0
     - 298.86 mV (fs)
     - 298.86 mV (fs)
   * - hold_snm1
     - 125.70 mV (fs)
     - 125.70 mV (fs)
   * - hold_snm0_mc (sigma/mean)
     - 0.0656 (fs)
     - 0.0770 (fs)
   * - hold_snm0_mc_mean
     - 294.09 mV (fs)
     - 298.79 mV (fs)
   * - hold_snm1_mc (sigma/mean)
     - 0.0967 (fs)
     - 0.1092 (fs)
   * - hold_snm1_mc_mean
     - 126.34 mV (fs)
     - 123.74 mV (fs)
   * - snm_crosscheck
     - 0.0134 mV (sf)
     - 0.0134 mV (sf)
   * - read_held0
     - 799.96 mV (sf, sample 14)
     - 799.97 mV (sf, sample 30)
   * - read_held1
     - 793.00 mV (fs, sample 32)
     - 793.93 mV (fs, sample 28)
   * - write_t0
     - 23.92 ns (fs, sample 15)
     - 12.32 ns (fs, sample 13)
   * - write_t1
     - 0.538 ns (fs, sample 32)
     - 0.541 ns (fs, sample 35)
   * - halfselect_held1
     - 793.00 mV (fs, sample 32)
     - 793.93 mV (fs, sample 28)
   * - halfselect_duty
     - 0.9634 (fs, sample 32)
     - 0.9609 (fs, sample 10)
   * - peer_write0 (stretch)
     - 11.82 ns (fs)
     - 11.90 ns (fs)
   * - leak_hold1_vs_6t, mean (stretch)
     - 1.888 (ss)
     - 2.272 (ss)

The nominal hold figures do not move, because the dummies hold fixed states and draw nothing from the addressed cell's nodes at DC. The Monte Carlo figures are a new draw. The kit draws mismatch for each device instance as the netlist loads, so the same seed gives the addressed cell other values once the dummies stand in the netlist, and the worst samples change. The peer's write at fs is 0.08 ns slower, from the two dummy access drains on each bit line. Every row is still met.

The precharge row's load
~~~~~~~~~~~~~~~~~~~~~~~~

With the precharge row in place, precharge_5t's two 2.16 um drains and their gate overlap hang on every BL, held off by PCHG_B in the bitcell bench. That load cost attempt 6 of the 5T its read after a write of 0 at ss. Row write_t0 failed in one of its 200 runs (ss, sample 13, at commit 61a68c4). The write itself completes 2.6 ns after the word lines rise and the retention check holds the 0, but BL is still at 0.588 V at the strobe of the read one precharge interval later, where it must be under VDD/2 less the read margin. QB has only been lifted to about VDD less the lvt threshold by M4, M5 is slow at ss, and M1 therefore conducts weakly, which a heavier BL makes too slow (design review R1). Every other row still held (hold_snm1 125.70 mV at fs, write_t1 0.469 ns at fs sample 2, read_held1 794.68 mV at fs sample 39, halfselect_duty 0.967 at fs sample 39).

No recorded sizing keeps the read after a write 0 at ss with this load. Sweeps of 200 samples with the precharge row:

.. list-table::
   :header-rows: 1

   * - sizing
     - write 0 missed at ss
     - write 0 missed at fs
   * - attempt 6
     - 8 of 200 (sample 13 among them)
     - 0 of 200
   * - attempt 3
     - 5 of 200 (sample 2 among them)
     - 0 of 200
   * - attempt 7
     - 11 of 200
     - 1 of 200
   * - attempt 6 with M5 at 1.2/0.22 um
     - 9 of 200
     - 3 of 200
   * - attempt 8 (M1 and M2 lvt, shipped)
     - 0 of 200
     - 0 of 200

Before the precharge row, attempt 6 missed one of 400 at ss and attempt 3 none (design note Bitcell sizing, section Write yield). The 16-row column carries more BL still, so the case will be worse there (the write-then-read row of the second review). The fix belongs to the cell and its read path. Attempt 8 draws M1 and M2 as lvt devices, misses no write of 0 in 200 samples at ss or fs with the precharge row, and meets every row of the 2x2 array, at 220 nm more width and about ten times the hold-1 leakage (design note Bitcell sizing, section Attempt 8). On the 16-row column and the 8x8 array it still misses the read after a write of 0 at ss with mismatch, which the shipped attempt 9 meets (design note Bitcell sizing, section Attempt 9).

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - commit
   * - DRC, LVS, extraction, the tap rule, the rows after and the faults
     - ``make views && signoff run signoff/sram.toml``
     - acbf778
   * - the rows of attempt 6 with the precharge row
     - ``make views && signoff run signoff/sram.toml``
     - 61a68c4
   * - sizes (LVS area_um2, with attempt 8 and the driver rows), and the 15.080 um driver row's
     - ``.ci/run`` on a fresh clone
     - 92f19f1
   * - DRC, LVS and extraction of the eight arrays with the driver drawn across the column, and the sizes with it
     - ``make views && signoff run signoff/sram.toml --only drc,lvs,pex``
     - f827a62
   * - sizes (LVS area_um2) with attempt 9, and DRC, LVS and extraction of the eight arrays with it
     - ``.ci/run`` on a fresh clone
     - 623becf
   * - DRC and LVS of the eight arrays with the driver at 3.910, 4.130, 4.350, 4.610, 4.990 and 5.970 um columns
     - ``python3 -m purl_tiles.build build && signoff run signoff/sram.toml --only drc,lvs`` in copies with ``sizing/bitcell_5t.toml`` replaced (by ``tests/cases/m4_single_width.toml`` for 3.910 um)
     - f827a62
   * - the sweeps of 200 samples with the precharge row
     - ``python3 -m purl_tiles.benches.sweep --tag TAG --seeds 200 --set DEVICE.FIELD=VALUE ... write0@ss write0@fs``
     - 61a68c4
   * - the rows before
     - ``make views && signoff run signoff/sram.toml --only pex,spec``
     - 7597cba
   * - CPU of one Monte Carlo run of the bitcell bench
     - the bench's ``measure`` on the extracted array_2x2_5t at tt, sample 1, under Python's process timer on an idle machine, with and without the largest steps
     - acbf778
