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
     - pfet_01v8_lvt 1.0/0.35, nfet_01v8 1.0/0.15
     - inverter of DIN
   * - MP2, MN2
     - WEB, WE, VDD or VSS
     - pfet_01v8_lvt 1.0/0.35, nfet_01v8 1.0/0.15
     - inverter of WE
   * - MP3, MP4
     - X, WE or DINB, VDD
     - pfet_01v8_lvt 3.0/0.35 and 2.0/0.35
     - pull-ups of X
   * - MN3, MN4
     - X, WE, M and M, DINB, VSS
     - nfet_01v8 3.0/0.15 each
     - pull-down of X
   * - MP5A, MP5B
     - BLB, X, VDD
     - pfet_01v8_lvt 2.16/0.35 each
     - raise BLB for a write of 0
   * - MN5
     - BLB, X, VSS
     - nfet_01v8 3.0/0.15
     - clamp BLB to VSS at every other time
   * - MN6, MN7
     - BL, WE, N and N, DINB, VSS
     - nfet_01v8 2.0/0.15 each
     - pull BL down for a write of 0
   * - MP6, MP7
     - A, WEB, VDD and BL, DINB, A
     - pfet_01v8_lvt 1.0/0.35 each
     - hold BL at VDD for a write of 1

With WE low, BLB is clamped to VSS and BL is left to the precharge row. The pull-ups are pfet_01v8_lvt, because a pfet_01v8 at 0.8 V hardly turns on when cold. With pfet_01v8 pull-ups, BLB took 36 ns to reach half of VDD at ss and -40 C and never returned under 0.79 V between writes, so the next write of 1 wrote a 0 (write-timing plan review, V2). MP3 and MN5 are wide so that BLB returns to VSS soon after WE falls, which keeps the BLB-high fraction of back-to-back writes low. Its netlist gives every junction as an unshared end contact, which LVS does not compare; the extracted arrays carry the junctions as drawn.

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

The driver bench on the extracted array_16x2_5t, with its own blb_driver row, at the nominal points (times from the 50 percent point of WE):

.. list-table::
   :header-rows: 1

   * - corner
     - BLB-high fraction
     - to BLB at 90 percent, ns
     - to BL at 10 percent, ns
     - WE falling to BLB at 10 percent, ns
     - lowest BL in a write of 1, mV
   * - tt
     - 0.8619
     - 1.60
     - 2.03
     - 1.47
     - 785.5
   * - ss
     - 0.8642
     - 2.22
     - 2.99
     - 1.96
     - 784.3
   * - ff
     - 0.8600
     - 1.24
     - 1.46
     - 1.09
     - 786.7
   * - sf
     - 0.8618
     - 1.48
     - 1.33
     - 1.40
     - 783.2
   * - fs
     - 0.8664
     - 2.02
     - 3.87
     - 1.92
     - 787.3
   * - ss, -40 C
     - 0.8613
     - 3.68
     - 1.08
     - 2.93
     - 783.1
   * - sf, -40 C
     - 0.8660
     - 2.06
     - 0.37
     - 1.97
     - 781.0

Rows driver_blb_fraction (at most 0.9018), driver_blb_setup and driver_bl_setup (at most 7 ns) and driver_write1_bl (at least 700 mV) are met at every corner. The largest fraction, 0.8664 at fs, lies 0.092 under the least halfselect_duty_max of the shipped cell (0.9586, fs, sample 18). The drawn driver is slower than its schematic beside the array was (commit 9ecdb8f): BLB reaches 90 percent 0.10 to 0.23 ns later, and BL 10 percent up to 0.53 ns later at fs, because the extracted cell carries its wiring and the junctions of its drawn contacts. At -40 C BLB reaches 90 percent 3.68 ns after WE at ss (3.12 ns as a schematic), within the setup of 7 ns. The figures at 27 C come from ``.ci/run`` at commit 92f19f1, and those at -40 C from ``signoff sim signoff/sram.toml driver --corner CORNER --at temp=-40`` at the same commit.

Row write_read_16x2 is not met. Row 15 of both columns is written through the array's own blb_driver row and read back twice, so that each column takes a 0 and a 1 against its old value, with the other cells of column 0 storing 1 and those of column 1 storing 0. The smallest read margin over the 40 samples is 394.9 mV at fs, 408.7 mV at ff, 414.4 mV at sf and 416.4 mV at tt. At ss eleven samples stay under 100 mV, and eight of them read the old value after a write of 0 (samples 29 at -160.8 mV, 7 at -150.3 mV, 37 at -132.3 mV, 12 at -121.6 mV, 30, 18, 34 and 3); the next smallest is 101.9 mV (sample 25). In sample 29 the write of 0 into column 1 leaves QB of the written cell at 0.54 V when the word lines fall and 0.60 V when the read starts, because M4 lifts it only to about VDD less the lvt threshold at ss and M5 finishes the job slowly. M1 then cannot pull the 16-row BL under VDD/2 within the 40 ns strobe, and BL ends at 0.561 V (``.ci/run`` at commit 92f19f1, and the run's deck with measurements of QB added). With blb_driver as a schematic beside the array (commit 9ecdb8f) four samples at ss failed, the worst sample 36 at -263.5 mV with QB at 0.53 V. The placed driver's extracted netlist changes the order in which the kit draws mismatch, so other samples fail now, and its BLB rises 0.23 ns later at ss. The same cell passes write_t0 on the 2x2 array, whose short BL the weak 0 still discharges. This is the case that the second review's case 2 foresaw, and it calls for a sizing attempt judged by this row.

Attempts on write_read_16x2
---------------------------

Each attempt changes one sizing of bitcell_5t, is built and extracted in a copy of the sources, and runs write_read at ss over the 40 samples, with blb_driver as a schematic beside the array (commit 3e5ed08, before the driver was drawn). The two that meet it also ran the bitcell bench at fs over the 40 samples.

.. list-table::
   :header-rows: 1

   * - sizing
     - samples of 40 under 100 mV at ss
     - worst at ss
     - at fs
   * - shipped (M5 1.1/0.22 um)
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

A stronger M5 finishes the write of 0 at ss, where it is slowest, but lets QB of a hold-1 cell rise at fs, where it is fastest, under back-to-back writes of 0 in its column. No length of M5 meets both at these widths. The half-select bench still uses the fraction 0.91182 of the old ideal cycle. With the driver and the reviewed timing the fraction is at most 0.8664 at 27 C with the drawn driver, or 0.8764 with the margin for BLB's edges, and at fs, the only corner at which its half-select was run, the 0.205 um M5 keeps a least duty limit of 0.9055, above that. Taking the driver's fraction in the bench would however ease halfselect_held1 and halfselect_duty, so the bench keeps 0.91182 and the row stays missed.

The peer's stretch row peer_write_read is met. Row 7 of array_8x8_6t, written through the array's own write_driver_6t and read back through precharge_6t 5 ns after WE falls, gives at least 150.6 mV of differential margin (fs), and 372.7 mV or more at the other corners (``signoff sim signoff/sram.toml peer_write_read --corner CORNER``). With the driver as a schematic beside the array (commit ba6cfb1) the figures were 251.4 and 387.7 mV, and with the placed driver and the four-gate precharge_6t 185.4 and 366.2 mV (commit 3e5ed08). The placed driver's junctions and the wider precharge load BL and BLB, which slows the read at fs, the corner of the slowest nfet. precharge_6t now restores BL to VDD - 10 mV in 3.925 ns at sf on the 8-row 6T column (design note Arrays, section Precharge row).

Floorplan of the drivers
------------------------

In the orientation of a standard cell, with vertical gates, one contacted gate pitch of 0.39 um leaves room for the li and met1 of both the gate contact and the neighbouring diffusion contact. A 5T column is 5.29 um wide, so a row holds at most thirteen columns of contacts and gates, or fewer with a diffusion break. The eight pfets of blb_driver alone need nineteen, in three diffusions about 7.4 um long together. The driver is therefore drawn as two rows of bands over the top tap row: the lower row holds the DIN and WE inverters and the NAND, each gate on one column through its p and n bands, and the upper row the BL stack and the BLB drive (design note Arrays, section Driver row of the 5T arrays). The tap row's n-well strip and its VDD, VSS, BL and BLB lines end on the row's lower edge, so the bands are free to take their own wells, rails and lines. The row is 15.080 um high, and the lines that pass the lower row bound it to columns of 5.070 um or wider. We planned to leave out MP6 and MP7 and with them the WE inverter, which leaves eleven devices. At 27 C every read after a write of 1 kept at least 426.9 mV of margin in samples 1 to 8 at tt, ss and fs without them. The review of that plan found it fails at -40 C (design note Design review table, section Review of a write driver without the BL pull-up), so the driver keeps its fifteen devices.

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

The placed precharge row, in ns from the fall of PCHG_B, with the shipped cells (attempt 8) in the column:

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
