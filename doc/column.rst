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

The array's own blb_driver row sits on BL and BLB with WE and DIN at 0, as it is between writes: its clamp holds BLB at VSS, its BL devices are off, and their junctions load BL (design note Arrays, section Driver row of the 5T arrays).

A run that cannot be trusted prints no figure. Three tests in ``tests/test_column.py`` run the deck on an extracted netlist whose precharge row and PCHG_B port are taken out, on a deck whose BL node is not connected to the array, and on a deck that names a subcircuit no netlist holds. In each ngspice stops with an error (the array's port count, no vector for BL, an unknown subcircuit), the bench's run fails and no figure is read.

Results
-------

With the shipped cell (attempt 9, whose M1 and M2 are lvt devices 0.25 and 0.20 um long) and the placed blb_driver:

.. list-table::
   :header-rows: 1

   * - corner
     - bl_swing_mv
     - bl_droop1_mv
     - row
   * - tt
     - 799.99
     - -68.9
     - bl_swing (at least 100 mV), met
   * - ss
     - 800.00
     - -62.1
     - bl_swing, met
   * - fs
     - 799.44
     - -46.4
     - bl_swing_fs (stretch), met

A cell storing 0 discharges BL within 1 mV of VSS within 20 ns at every corner. With attempt 8 (lvt M1 and M2 0.15 um long) the figures were 799.99, 800.00 and 799.09 mV, and the droops -52.1, -47.3 and -35.6 mV (commit 92f19f1). Before blb_driver was placed (commit 9ecdb8f) they were 800.0, 800.0 and 799.98 mV, and the droops -71.5, -63.4 and -79.5 mV. With attempt 6 (nfet_01v8 in the left column) BL had fallen by only 480 mV at fs (commit 61a68c4), and by 604 mV with an ideal precharge switch in place of precharge_5t (commit 6b0c425). BL of the copy reading a 1 ends 46 to 69 mV above VDD. That is the charge that PCHG_B and RWL couple into the floating BL as they rise, mostly through the gate overlap of the 4.32 um precharge device, and the same kick starts the read of a 0 above VDD. With attempt 8 BL ended 36 to 52 mV above VDD. We take the difference to come from the longer channel of attempt 9's 0.20 um M2, whose charge the rise of RWL couples into BL (reasoned, not shown). At 27 C the 15 cells storing 0 leak far too little in 20 ns to pull BL down.

The patterns make no difference that the figures can show. With the other cells storing 0 instead of 1, bl_swing_mv at fs is 799.437 mV either way, because BL has reached VSS. With attempt 6, whose BL was still moving, the swing grew from 479.683 to 479.700 mV. With the other cells storing 1 instead of 0, bl_droop1_mv at fs is -46.4138 mV against -46.4143 mV, so more cells storing 0 do not droop BL further within 20 ns. Both tests that ask for the growth stay in, marked as known failures, and the cases are listed in the pending list.

A second simulation checks the swing at fs. It is one copy of the column written out in tests/test_column.py (the same PCHG_B and RWL edges, the same states), with BL read off its vector. It agrees with the deck's own measurement within 1 percent at the bench's strobe, where BL is at VSS, and 2 ns after RWL rises, where BL has fallen by 285.5 mV and is still moving, so a wrong strobe time or a wrong edge would show.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - bl_swing_mv and bl_droop1_mv at tt, ss and fs
     - ``.ci/run`` on a fresh clone, at commit 623becf (attempt 9) and at commit 92f19f1 (attempt 8)
   * - both patterns at fs, and the swing 2 ns after RWL
     - the decks of ``column.deck()``, ``column.deck(swing_others=0, droop_others=1)`` and ``column.deck(after_ns=2.0)`` run by ``run_deck`` of tests/test_column.py on the extracted array_16x2_5t of ``signoff run signoff/sram.toml --only drc,lvs,pex``, at commit 623becf
