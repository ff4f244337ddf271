Column bench
============

The column bench (``benches/column.sp``) measures bit-line development on the extracted array_16x2_5t. It is a plain ngspice deck, typed out by ``benches/column.py`` from the array's port list and the cycle times, and signoff runs it at each corner on the extracted netlist.

The deck holds two copies of the array. In both, BLB and every WWL are held at 0 (the hold bias), RWL[15] rises at 1.0 ns with a 0.1 ns edge, and the other word lines stay low. Row 15 is the row farthest from the periphery, which will sit under row 0. BL of both columns is precharged to VDD and floats from the moment RWL starts to rise. Nodesets put every cell in its state, and the transient starts from the operating point.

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

Until the periphery rows are placed, BL is precharged by a switch of the bench's own (1 ohm closed), not by precharge_5t. The figures therefore leave out the precharge device's and the write driver's junctions on BL, and the pending list keeps a row for measuring them through the periphery.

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
     - -13.1
     - bl_swing (at least 100 mV), met
   * - ss
     - 800.0
     - -12.4
     - bl_swing, met
   * - fs
     - 604.3
     - -12.4
     - bl_swing_fs (stretch), met

A cell storing 0 discharges BL fully within 20 ns at tt and ss. At fs, the corner with the slowest nfet, BL has fallen by 604 mV. BL of the copy reading a 1 ends 12 to 13 mV above VDD, which is the charge that the rising RWL couples into the floating BL through the access devices' gate overlap. At 27 C the 15 cells storing 0 leak far too little in 20 ns to pull BL down.

The bench's patterns are the hard ones, by small amounts. With the other cells storing 0 instead of 1, bl_swing_mv at fs grows from 604.284 to 604.518 mV. With the other cells storing 1 instead of 0, bl_droop1_mv at fs falls from -12.3800 to -12.3801 mV, so more cells storing 0 droop BL further. At tt BL is fully discharged with either pattern. A test checks both orders at fs.

A second simulation checks the swing at fs. It builds one copy of the column by hand (BL precharged from a source through a switch, the same states) and reads BL off its vector at the strobe. It agrees with the deck's own measurement within 1 percent, with BL still moving at the strobe, so a wrong strobe time or a wrong edge would show.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - bl_swing_mv and bl_droop1_mv at tt, ss and fs
     - ``make views && signoff sim signoff/sram.toml column --corner CORNER``, at commit 6b0c425
   * - both patterns at fs, and the second simulation
     - ``python3 -m pytest tests/test_column.py`` (the deck with ``column.deck(swing_others=0, droop_others=1)`` on the extracted array_16x2_5t of ``signoff run signoff/sram.toml --only pex``), at commit 6b0c425
