Column periphery: device widths
===============================

The column periphery is precharge_5t, blb_driver, precharge_6t and write_driver_6t. The two precharge cells are drawn and placed (design note Arrays, section Precharge row), and the two drivers are not drawn yet. We sized the line drivers on the extracted array_16x2_5t, which has the longest column of the plan. Each drive is the array's own precharge row, or one device of the kit's 1.8 V set (pfet_01v8 or nfet_01v8, L = 0.15 um, fingers of at most 2.16 um, the width that fits in the n-well strip of a 5T column) on one line of column 0, beside the precharge row, which PCHG_B then holds off. The cells hold their states (row 15 a 0, the others 1), the word lines are low, and the line starts at the level it has before the drive. The gate switches with a 0.1 ns edge, and the times run from that edge.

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

Results
-------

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
- BLB carries the drains of the lvt M4 fingers and rises more slowly than BL. Even 4.32 um of pfet takes 1.88 ns to bring BLB to half of VDD at sf, against the 0.5 ns of data setup that the benches give with ideal 0.1 ns edges. WE and the data must therefore lead the word lines by about 2 ns more at the 50 percent points, or the write 0 starts with BLB still rising. This is the input to the restatement of the write timing at 50 percent points with a maximum edge and skew (write-timing review, W6), which changes the cycle time and the half-select duty, and so goes through review before it is built.
- The BL pull-down for a write 0 is easy. 1.68 um of nfet_01v8 brings BL to half of VDD in 0.71 ns at fs.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - commit
   * - every time above and in ``benches/periphery_study.txt`` (written by the command)
     - ``make views && signoff run signoff/sram.toml --only pex && python3 benches/periphery_study.py > benches/periphery_study.txt``
     - e7d9fac
