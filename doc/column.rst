Column bench
============

The column bench (``benches/column.sp``) measures bit-line development on the extracted array_16x2_5t. It is a plain ngspice deck, typed out by ``benches/column.py`` from the array's port list and the cycle times, and signoff runs it at each corner on the extracted netlist.

The deck holds two copies of the array. In both, BLB and every WWL are held at 0 (the hold bias), RWL[15] rises at 1.0 ns with a 0.1 ns edge, and the other word lines stay low. Row 15 is the row farthest from the precharge row, which sits under row 0. The array's own precharge_5t holds BL of both columns at VDD until PCHG_B rises, together with RWL, and BL then floats. Nodesets put every cell in its state, and the transient starts from the operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - copy
     - definition
   * - bl_swing_mv
     - the cell of row 15 stores 0, the other 15 cells of column 0 store 1
     - VDD less BL, 20 ns after RWL crosses 50 percent
   * - bl_droop1_mv
     - the cell of row 15 stores 1, the other 15 cells store 0
     - the same, with a positive figure for a falling BL

The write driver (blb_driver) is not drawn yet, so its junctions on BL are not in the figures, and the pending list keeps a row for measuring them once it is placed.

Results
-------

.. list-table::
   :header-rows: 1

   * - corner
     - bl_swing_mv
     - bl_droop1_mv
     - row
   * - tt
     - 800.0
     - -66.5
     - bl_swing (at least 100 mV), met
   * - ss
     - 799.9
     - -58.7
     - bl_swing, met
   * - fs
     - 479.7
     - -73.7
     - bl_swing_fs (stretch), met

A cell storing 0 discharges BL fully within 20 ns at tt and ss. At fs, the corner with the slowest nfet, BL has fallen by 480 mV. BL of the copy reading a 1 ends 59 to 74 mV above VDD. That is the charge that PCHG_B and RWL couple into the floating BL as they rise, mostly through the gate overlap of the 4.32 um precharge device. The same kick starts the read of a 0 above VDD, so it costs swing too (604 mV at fs with an ideal precharge switch in place of precharge_5t, at commit 6b0c425). At 27 C the 15 cells storing 0 leak far too little in 20 ns to pull BL down.

With the other cells storing 0 instead of 1, bl_swing_mv at fs grows from 479.683 to 479.700 mV, so the bench's pattern for the swing is the hard one. For the droop it is not. With the other cells storing 1 instead of 0, bl_droop1_mv at fs is -73.6780 mV against -73.6787 mV, so more cells storing 0 do not droop BL further within 20 ns. The difference is under a thousandth of a millivolt, far below anything a sense margin would see, but the test that asks for it stays in, marked as a known failure, and the case is listed in the pending list. At tt BL is fully discharged with either pattern.

A second simulation checks the swing at fs. It builds one copy of the column by hand (the same PCHG_B and RWL edges, the same states) and reads BL off its vector at the strobe. It agrees with the deck's own measurement within 1 percent, with BL still moving at the strobe, so a wrong strobe time or a wrong edge would show.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - bl_swing_mv and bl_droop1_mv at tt, ss and fs
     - ``make views && signoff sim signoff/sram.toml column --corner CORNER``, at commit 61a68c4
   * - both patterns at fs, and the second simulation
     - ``python3 -m pytest tests/test_column.py`` (the deck with ``column.deck(swing_others=0, droop_others=1)`` on the extracted array_16x2_5t of ``signoff run signoff/sram.toml --only pex``), at commit 61a68c4
