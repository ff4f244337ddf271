Column periphery
================

The column periphery is precharge_5t, blb_driver, precharge_6t and write_driver_6t. The two precharge cells are drawn and placed (design note Arrays, section Precharge row). The two drivers are built as netlists from topology tables and sizing files (``sizing/blb_driver.toml``, ``sizing/write_driver_6t.toml``). Each is drawn and placed over the top tap row of its arrays (design note Arrays, sections Driver row of the 5T arrays and Driver row of the 6T arrays) and signed off inside them, and the benches use the drivers of the extracted arrays.

Write driver of the 5T column
-----------------------------

blb_driver takes WE, shared by the columns of an array, and the column's DIN. X is NAND(WE, DINB), which is low only while a 0 is written.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source
     - type, W/L um
     - role
   * - MP1, MN1
     - DINB, DIN, VDD or VSS
     - pfet_01v8_lvt 0.65/0.35, nfet_01v8_lvt 0.835/0.15
     - inverter of DIN
   * - MP2, MN2
     - WEB, WE, VDD or VSS
     - pfet_01v8_lvt 0.65/0.35, nfet_01v8_lvt 0.835/0.15
     - inverter of WE
   * - MP3, MP4
     - X, WE or DINB, VDD
     - pfet_01v8_lvt 0.65/0.35 each
     - pull-ups of X
   * - MN4, MN3
     - X, DINB, M and M, WE, VSS
     - nfet_01v8_lvt 0.835/0.15 each
     - pull-down of X
   * - MP5A, MP5B
     - BLB, X, VDD
     - pfet_01v8_lvt 0.65/0.35 each
     - raise BLB for a write of 0
   * - MN5A, MN5B
     - BLB, X, VSS
     - nfet_01v8_lvt 0.835/0.15 each
     - clamp BLB to VSS at every other time
   * - MN6A, MN7A and MN6B, MN7B
     - BL, WE, NA or NB and NA or NB, DINB, VSS
     - nfet_01v8_lvt 0.80/0.15 each
     - two stacks that pull BL down for a write of 0
   * - MP7, MP6
     - A, DINB, VDD and BL, WEB, A
     - pfet_01v8_lvt 0.65/0.35 each
     - hold BL at VDD for a write of 1

With WE low, BLB is clamped to VSS and BL is left to the precharge row. Every device is an lvt device. The pull-ups are pfet_01v8_lvt because a pfet_01v8 at 0.8 V hardly turns on when cold: with pfet_01v8 pull-ups, BLB took 36 ns to reach half of VDD at ss and -40 C and never returned under 0.79 V between writes, so the next write of 1 wrote a 0 (write-timing plan review, V2). The nfets are nfet_01v8_lvt because the cell stacks its devices in strips that fit a 3.910 um column (design note Arrays, section Driver row of the 5T arrays), and at those widths an nfet_01v8 is too weak at fs, where the kit's nfets are slowest. The narrow-width effect of the kit's models makes each strip's width count: at fs and -40 C an nfet_01v8_lvt 0.835/0.15 carries 7.24 uA with gate and drain at 0.8 V and one of 0.60/0.15 only 3.93 uA (``benches/nfet_lvt_width.sp`` and its output). The driver's netlist gives every junction as an unshared end contact, which LVS does not compare; the extracted arrays carry the junctions as drawn.

Study of the driver's topology and widths
-----------------------------------------

The previous driver (fifteen devices of 1.0 to 3.0 um, nfet_01v8 and pfet_01v8_lvt) did not fit a column under 5.070 um. We sized the new one with ``benches/driver_study.py``, which puts each candidate as a schematic on both columns of the extracted array_16x2_5t, whose drawn drivers it cuts out, and runs the driver bench at the five corners at 27 C and at ss, sf and fs at -40 C, with and without mismatch. Its candidate "before" is the previous driver, and the others are drawn in this cell's strips.

.. list-table::
   :header-rows: 1

   * - candidate
     - strips (p, left, right), um
     - what it changes
   * - plan
     - 0.85, 0.75, 0.60
     - the plan that went to review, with one BL pull-down stack
   * - two_stacks
     - 0.85, 0.835, 0.60
     - a second BL pull-down stack in the left strip
   * - two_nand
     - 0.85, 0.835, 0.60
     - and a second NAND pull-down, which the strips have no room for
   * - clamp_left
     - 0.85, 0.835, 0.60
     - and two more MN5 fingers as wide as the left strip
   * - rebalanced
     - 0.75, 0.70, 0.835
     - the right strip widest
   * - shipped
     - 0.65, 0.80, 0.835
     - the sizing file

Worst figure over the 40 runs of each candidate without mismatch (five corners at 27 C, three at -40 C), from ``benches/driver_study.txt``:

.. list-table::
   :header-rows: 1

   * - candidate
     - BLB-high fraction
     - BLB to 90%, ns
     - BL to 10%, ns
     - BLB back to 10%, ns
   * - before
     - 0.8699 (fs -40 C)
     - 3.13 (ss -40 C)
     - 7.41 (fs -40 C)
     - 2.74 (fs -40 C)
   * - plan
     - 0.8771 (fs -40 C)
     - 4.03 (fs -40 C)
     - 8.32 (fs -40 C)
     - 3.83 (fs -40 C)
   * - two_stacks
     - 0.8771 (fs -40 C)
     - 4.04 (fs -40 C)
     - 4.09 (fs -40 C)
     - 3.83 (fs -40 C)
   * - rebalanced
     - 0.8707 (sf -40 C)
     - 3.60 (ss -40 C)
     - 5.40 (fs -40 C)
     - 2.70 (ss -40 C)
   * - shipped
     - 0.8713 (sf -40 C)
     - 3.86 (ss -40 C)
     - 4.41 (fs -40 C)
     - 2.86 (ss -40 C)

BL in a write of 1 stays at 774.5 mV or more for every candidate. At 27 C every candidate meets the four driver rows. The rows bind at fs and -40 C, which no row of the specification names, and there the previous driver misses the 7 ns of BL's setup without mismatch. The worst of seeds 1 to 20 at fs, 27 C and -40 C, and at ss and sf at -40 C is in ``benches/driver_study_mc.txt``.

.. list-table::
   :header-rows: 1

   * - candidate
     - BLB-high fraction
     - BLB to 90%, ns
     - BL to 10%, ns
     - BLB back to 10%, ns
   * - before
     - 0.8865 (fs -40 C)
     - 3.50 (ss -40 C)
     - 9.49 (fs -40 C)
     - 3.83 (fs -40 C)
   * - plan
     - 0.9211 (fs -40 C)
     - 5.93 (fs -40 C)
     - 10.14 (fs -40 C)
     - 6.94 (fs -40 C)
   * - two_stacks
     - 0.9211 (fs -40 C)
     - 5.93 (fs -40 C)
     - 5.57 (fs -40 C)
     - 6.94 (fs -40 C)
   * - two_nand
     - 0.9085 (fs -40 C)
     - 3.90 (fs -40 C)
     - 6.63 (fs -40 C)
     - 5.43 (fs -40 C)
   * - clamp_left
     - 0.8720 (sf -40 C)
     - 7.49 (fs -40 C)
     - 6.54 (fs -40 C)
     - 2.80 (ss -40 C)
   * - rebalanced
     - 0.8863 (fs -40 C)
     - 4.33 (ss -40 C)
     - 7.71 (fs -40 C)
     - 3.88 (fs -40 C)
   * - shipped
     - 0.8870 (fs -40 C)
     - 4.52 (ss -40 C)
     - 6.02 (fs -40 C)
     - 3.90 (fs -40 C)

The review of the plan (design note Design review table, section Review of the driver at any column pitch) found that one 0.75 um BL stack misses BL's setup at fs in some mismatch samples, and that the study's cold figures had left out fs. A second stack in the left strip, which had room along the column, fixes the first. A second NAND pull-down or two more clamp fingers would speed BLB at fs and -40 C, but the strips have no room for the one and the other loads X until BLB rises later. Widening the right strip to 0.835 um at the p strip's cost does both: the nfets of the NAND and the clamp carry 1.85 times more there, while the narrower pfets still raise BLB within 3.9 ns at every corner.

write_driver_6t pulls one precharged line of a 6T column low while WE is high, BL through two nfet_01v8 (gates WE and DINB, 2.0 um each) for a 0 and BLB through two more (gates WE and DIN) for a 1. DINB comes from an inverter (pfet_01v8 and nfet_01v8, 1.0 um). The drawn cell's junctions differ from the unshared end contacts of its netlist, which LVS does not compare and the extracted array carries as drawn.

Write cycle at the array's ports
--------------------------------

Every time is between 50 percent points of VDD, and the timing check in ``purl_tiles/benches/timing.py`` refuses a write or read that breaks a rule. The driver and write_read benches run at the limits of every rule.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - edge of WE, DIN, RWL, WWL and PCHG_B (10 to 90 percent)
     - at most 1.0 ns
   * - skew between RWL and WWL of a row
     - at most 0.5 ns
   * - DIN valid before WE rises
     - at least 1.0 ns
   * - WE rises before the earlier word line
     - at least 7.0 ns
   * - word lines high in a write
     - 50 ns
   * - WE falls after the later word line
     - at least 1.0 ns
   * - PCHG_B low between two WE pulses
     - at least 5.0 ns
   * - DIN held after WE falls
     - at least 1.0 ns
   * - WE high
     - at most 58.5 ns
   * - WE low between two pulses
     - at least 10.0 ns
   * - PCHG_B high before WE rises, and until WE has fallen
     - at least 1.0 ns
   * - read: RWL and PCHG_B rise together after WE (or the last word line) fell
     - at least 5.0 ns
   * - read: BL strobed after RWL rises, RWL and PCHG_B then fall
     - at least 40.0 ns

The setup of 7 ns was set for a first driver with pfet_01v8 pull-ups, whose BLB took 6.3 ns to 90 percent at sf. The shipped driver gets there in at most 3.1 ns, so a shorter setup is possible, but it has not been reviewed and the reviewed value stands.

The bitcell bench drives the bit lines itself, as the driver leaves them when the word lines rise. Its half-select figures keep the fraction 0.91182 of the shortest write cycle with ideal edges. The driver's own BLB-high fraction, the time BLB spends above VDD/10 in back-to-back writes of 0 at the widest WE and the shortest low time, is held at least 0.01 under that fraction by row driver_blb_fraction. The 0.01 allows for BLB's edges, in which time above VDD/10 understates what M4 passes into QB (write-timing plan review, V3).

Results of the write drivers
----------------------------

The driver bench on the extracted array_16x2_5t, with its own blb_driver row, at the nominal points (times from the 50 percent point of WE). The rows at 27 C are those of the shipped cell (attempt 9), and the rows at -40 C were run with attempt 8 in the column:

.. list-table::
   :header-rows: 1

   * - corner
     - BLB-high fraction
     - to BLB at 90 percent, ns
     - to BL at 10 percent, ns
     - WE falling to BLB at 10 percent, ns
     - lowest BL in a write of 1, mV
     - BLB in hold, mV
   * - tt
     - 0.8630
     - 1.93
     - 1.34
     - 1.56
     - 779.1
     - 0.008
   * - ss
     - 0.8661
     - 3.01
     - 2.30
     - 2.38
     - 777.3
     - 0.0004
   * - ff
     - 0.8614
     - 1.34
     - 0.82
     - 1.09
     - 781.2
     - 0.094
   * - sf
     - 0.8686
     - 2.19
     - 0.81
     - 1.85
     - 776.2
     - 0.00004
   * - fs
     - 0.8652
     - 2.53
     - 2.85
     - 2.02
     - 783.1
     - 0.987
   * - ss, -40 C
     - 0.8695
     - 4.33
     - 0.83
     - 3.31
     - 777.0
     - 0.000001
   * - sf, -40 C
     - 0.8760
     - 3.39
     - 0.37
     - 2.55
     - 774.7
     - 0.0000003
   * - fs, -40 C
     - 0.8660
     - 3.55
     - 4.55
     - 2.79
     - 782.9
     - 0.057

Rows driver_blb_fraction (at most 0.9018), driver_blb_setup and driver_bl_setup (at most 7 ns) and driver_write1_bl (at least 700 mV) are met at every corner. The largest fraction, 0.8686 at sf, lies 0.073 under the least halfselect_duty_max of the shipped cell (0.942, fs, sample 40). With attempt 8 in the column, the least duty limit was 0.9586 (fs, sample 18), and with mismatch (40 samples at each corner) the worst figures at 27 C were a fraction of 0.8724 (sf), BLB at 90 percent after 3.47 ns (ss), BL at 10 percent after 3.47 ns (fs) and BL at 776.5 mV in a write of 1 (sf), all within the rows. At -40 C they are 0.8910 (sf), 5.53 ns (ss), 7.19 ns (fs) and 773.0 mV (sf): BL misses its 7 ns setup in one sample at fs and -40 C, which no row names (the crossings study, in signoff/pending). At ss and sf and -40 C the precharge row does not restore BL in the 10 ns that WE is low (BL stands at 0.142 and 0.110 V as WE rises for the third write, against 0.834 V at fs), so the bench's BL fall there starts from a low BL (design review D1 and P2). The previous driver (commit 576bd25) had a fraction of 0.8664 (fs), BLB at 90 percent after 2.22 ns (ss) and BL at 10 percent after 3.87 ns (fs) at 27 C, and missed BL's setup at fs and -40 C without mismatch (7.87 ns). BLB's level in hold is the clamp against the leakage of MP5; it reaches 1.70 mV at fs with mismatch, and the hold rows of the bitcell bench, which drive BLB themselves, do not see it.

Row write_read_16x2 is met with the shipped cell (attempt 9). Row 15 of both columns is written through the array's own blb_driver row and read back twice, so that each column takes a 0 and a 1 against its old value, with the other cells of column 0 storing 1 and those of column 1 storing 0. The smallest read margin over the 40 samples is 393.8 mV at fs (sample 37), 409.3 mV at ff, 419.5 mV at sf, 421.3 mV at ss and 421.4 mV at tt.

Attempt 8 missed the row at ss in 6 of 40 samples (``.ci/run`` at commit 6647536). A write of 0 left QB near 0.54 V when the word lines fell, and M1 then could not pull the 16-row BL under VDD/2 within the 40 ns strobe, though the same cell passed write_t0 on the 2x2 array's short BL. This is the case that the second review's case 2 foresaw, and attempt 9 answers it (design note Bitcell sizing, section Attempt 9).

The kit draws mismatch device by device in netlist order, so each new driver moved the samples that fail. Over 200 samples at ss, which compare the rates better than 40, attempt 8 gave:

.. list-table::
   :header-rows: 1

   * - driver
     - under 100 mV
     - old value read
     - worst
   * - previous (commit 576bd25)
     - 46
     - 34
     - -223.8 mV
   * - drawn across the column (commit f827a62)
     - 31
     - 20
     - -278.3 mV

Attempts on write_read_16x2
---------------------------

Each attempt changes one sizing of attempt 8, is built and extracted in a copy of the sources, and runs write_read at ss over the 40 samples, with blb_driver as a schematic beside the array (commit 3e5ed08, before the driver was drawn). The two that meet it also ran the bitcell bench at fs over the 40 samples.

.. list-table::
   :header-rows: 1

   * - sizing
     - samples of 40 under 100 mV at ss
     - worst at ss
     - at fs
   * - attempt 8 (M5 1.1/0.22 um)
     - 4
     - -263.5 mV (sample 36)
     - every row met
   * - M5 0.21 um long
     - 2
     - -129.4 mV (sample 3)
     - not run
   * - M5 1.2 um wide (0.1 um wider cell)
     - 5
     - -274.9 mV (sample 33)
     - not run
   * - M1 and M2 0.64 um, M4 1.28 um (0.18 um wider cell)
     - 8
     - -265.7 mV (sample 21)
     - not run
   * - M5 0.205 um long
     - 0
     - 417.9 mV
     - halfselect_held1 lost in some samples, least halfselect_duty_max 0.9055 (sample 27)
   * - M5 0.20 um long
     - 0
     - 418.5 mV (sample 10)
     - halfselect_held1 lost in 5 samples, least halfselect_duty_max 0.8946 (sample 18)

A stronger M5 finishes the write of 0 at ss, where it is slowest, but lets QB of a hold-1 cell rise at fs, where it is fastest, under back-to-back writes of 0 in its column. No length of M5 meets both at these widths. The half-select bench still uses the fraction 0.91182 of the old ideal cycle. With the driver and the reviewed timing the fraction is at most 0.8664 at 27 C with the drawn driver, or 0.8764 with the margin for BLB's edges, and at fs, the only corner at which its half-select was run, the 0.205 um M5 keeps a least duty limit of 0.9055, above that. Taking the driver's fraction in the bench would however ease halfselect_held1 and halfselect_duty, so the bench keeps 0.91182. The shipped attempt 9 keeps M5 at 0.22 um and lifts QB with a wider M5 and longer lvt devices instead (design note Bitcell sizing, section Attempt 9).

The peer's stretch row peer_write_read is met. Row 7 of array_8x8_6t, written through the array's own write_driver_6t and read back through precharge_6t 5 ns after WE falls, gives at least 150.6 mV of differential margin (fs), and 372.7 mV or more at the other corners (``signoff sim signoff/sram.toml peer_write_read --corner CORNER``). With the driver as a schematic beside the array (commit ba6cfb1) the figures were 251.4 and 387.7 mV, and with the placed driver and the four-gate precharge_6t 185.4 and 366.2 mV (commit 3e5ed08). The placed driver's junctions and the wider precharge load BL and BLB, which slows the read at fs, the corner of the slowest nfet. precharge_6t now restores BL to VDD - 10 mV in 3.925 ns at sf on the 8-row 6T column (design note Arrays, section Precharge row).

Floorplan of the drivers
------------------------

A 5T column is narrow and the driver row's height is free, so blb_driver is drawn like the bitcell, with its gates running across the column and its devices stacked along it in three diffusion strips: an n strip under the BL line, a p strip in the column's n well and an n strip under the BLB line (design note Arrays, section Driver row of the 5T arrays). Each strip sets one width for its devices, and the strips fill a 3.910 um column, the 6T peer's pitch. The p strip's eight gates of 0.35 um set the row's height of 6.690 um. The previous driver, drawn as two rows of standard-cell bands with vertical gates across the column, was 15.080 um high and fitted no column under 5.070 um, because the lines that passed its lower row bounded it. We planned once to leave out MP6 and MP7 and the WE inverter, which the review of that plan found to fail at -40 C (design note Design review table, section Review of a write driver without the BL pull-up), so the driver keeps its BL pull-up.

Device widths
-------------

We sized the line drivers on the extracted array_16x2_5t, which has the longest column of the plan. Each drive is the array's own precharge row, or one device of the kit's 1.8 V set (pfet_01v8 or nfet_01v8, L = 0.15 um, fingers of at most 2.16 um, the width that fits in the n-well strip of a 5T column) on one line of column 0, beside the precharge row, which PCHG_B then holds off. The cells hold their states (row 15 a 0, the others 1), the word lines are low, and the line starts at the level it has before the drive. The gate switches with a 0.1 ns edge, and the times run from that edge.

.. list-table::
   :header-rows: 1

   * - drive
     - device
     - line and start
     - what it must meet
   * - precharge row
     - precharge_5t (4.32 um of pfet_01v8)
     - BL from 0 (after a write 0)
     - BL within 10 mV of VDD within the precharge time of 5 ns, before the read after a write
   * - raise BLB
     - pfet_01v8 from VDD
     - BLB from 0 (the hold clamp)
     - BLB at VDD before the word lines rise for a write 0 (0.5 ns of data setup in the benches today)
   * - pull BL down
     - nfet_01v8 to VSS
     - BL from VDD (precharged)
     - BL at 0 before the word lines rise for a write 0

Results of the width study
--------------------------

The placed precharge row, in ns from the fall of PCHG_B, with the cells of attempt 8 in the column:

.. list-table::
   :header-rows: 1

   * - corner
     - to 50 percent
     - to VDD - 10 mV
   * - tt
     - 0.57
     - 1.68
   * - ss
     - 1.27
     - 3.58
   * - ff
     - 0.30
     - 0.88
   * - sf
     - 1.50
     - 4.88
   * - fs
     - 0.31
     - 0.83

The drivers at their slowest corner, in ns from the gate's edge (every corner is in ``benches/periphery_study.txt``):

.. list-table::
   :header-rows: 1

   * - drive (slowest corner)
     - W = 0.84 um
     - 1.68 um
     - 2.52 um
     - 4.32 um
   * - raise BLB (sf), to 50 percent
     - 7.41
     - 4.18
     - 2.69
     - 1.88
   * - raise BLB (sf), to VDD - 10 mV
     - not within 11 ns
     - not within 11 ns
     - 8.68
     - 6.08
   * - pull BL down (fs), to 50 percent
     - 2.03
     - 0.71
     - 0.62
     - 0.34
   * - pull BL down (fs), to 10 mV
     - 5.78
     - 1.88
     - 1.63
     - 0.78

Note that the kit's sf corner has the slowest pfet and fs the slowest nfet (the architecture plan, section The 5T bitcell). The times do not fall smoothly with width between 1.68 and 2.52 um, because 2.52 um is drawn as two fingers of 1.26 um, which fall in another of the kit's width bins than one finger of 1.68 um.

What follows for the design:

- precharge_5t has all the width that the n-well strip gives, two fingers of 2.16 um. Drawn and extracted, with its own junctions and wiring, it restores BL within 10 mV of VDD in 4.88 ns at sf, 0.12 ns inside the 5 ns precharge time. The margin is thin. With the cells of attempt 6 in the column it took 5.18 ns (commit 61a68c4), and before the row was drawn the same width as a bare device took 4.73 ns (commit 9cf2782). A wider precharge would need a wider n-well strip or a second row.
- BLB carries the drains of the lvt M4 fingers and rises more slowly than BL. Even 4.32 um of pfet_01v8 takes 1.88 ns to bring BLB to half of VDD at sf, against the 0.5 ns of data setup that the bitcell bench gives with ideal 0.1 ns edges. This was the input to the write cycle at the array's ports (section Write cycle at the array's ports), in which WE leads the word lines by 7 ns.
- The BL pull-down for a write 0 is easy. 1.68 um of nfet_01v8 brings BL to half of VDD in 0.71 ns at fs.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - commit
   * - every time of the section Device widths and in ``benches/periphery_study.txt`` (written by the command)
     - ``make views && signoff run signoff/sram.toml --only pex && python3 benches/periphery_study.py > benches/periphery_study.txt``
     - e7d9fac
   * - the driver bench at the five corners, write_read_16x2 over 40 samples and peer_write_read
     - ``signoff run signoff/sram.toml`` (its report's spec/values.csv and each run's log)
     - ba6cfb1
   * - the driver bench at -40 C
     - ``signoff sim signoff/sram.toml driver --corner ss --at temp=-40`` (and sf)
     - ba6cfb1
   * - the nodes of ss sample 36
     - that run's deck, rerun with ngspice and the start-up file that signoff writes, with measures of Q and QB of row 15 added
     - ba6cfb1
   * - the write_read decks without MP6 and MP7, at 27 C
     - the decks of ``signoff run signoff/sram.toml`` for samples 1 to 8 at tt, ss and fs, with the lines of XMP6 and XMP7 removed, rerun with ngspice and the start-up file that signoff writes
     - 3e5ed08
   * - the attempts on write_read_16x2
     - in a copy with the one sizing changed, ``make views && signoff sim signoff/sram.toml write_read --corner ss --samples 40``, and for the last two ``signoff sim signoff/sram.toml bitcell --corner fs --samples 40``
     - 3e5ed08
   * - peer_write_read through the placed write_driver_6t
     - ``signoff run signoff/sram.toml``
     - 3e5ed08
   * - the study of the driver's topology and widths, ``benches/driver_study.txt`` and ``benches/driver_study_mc.txt`` (written by the commands)
     - ``make views && signoff run signoff/sram.toml --only pex``, then ``python3 benches/driver_study.py --jobs 7 > benches/driver_study.txt`` and ``python3 benches/driver_study.py --jobs 7 --seeds 20 --corners fs:27 fs:-40 ss:-40 sf:-40 > benches/driver_study_mc.txt``
     - f827a62
   * - the on-current of nfet_01v8_lvt against its width, ``benches/nfet_lvt_width.txt``
     - ``ngspice -b`` on ``benches/nfet_lvt_width.sp`` with $PDK_ROOT replaced by its value
     - f827a62
   * - the driver bench of the shipped driver, nominal and with 40 samples
     - ``signoff sim signoff/sram.toml driver``, and with ``--corner CORNER --samples 40``, each also with ``--at temp=-40`` at ss, sf and fs
     - f827a62
   * - the previous driver at fs and -40 C
     - ``signoff sim signoff/sram.toml driver --corner fs --at temp=-40``
     - 576bd25
   * - BL as WE rises at -40 C
     - the deck of ``signoff sim signoff/sram.toml driver --corner CORNER --at temp=-40``, rerun with ngspice and the start-up file that signoff writes, with a measure of v(bl0) at each rise of WE added
     - f827a62
   * - write_read_16x2 over 40 samples, and over 200 at ss
     - ``signoff sim signoff/sram.toml write_read --samples 40``, and ``--corner ss --samples 200``
     - f827a62, and 576bd25 for the previous driver
   * - the driver bench at 27 C and write_read_16x2 over 40 samples, with attempt 9
     - ``.ci/run`` on a fresh clone (its report's spec/values.csv and each run's log)
     - 623becf
