Pattern test
============

The pattern bench (``benches/pattern.sp``) writes and reads the extracted array_8x8_5t through its own ports, with its precharge row and blb_driver row in place, on the cycle of ``purl_tiles/benches/timing.py``. A write raises WE with DIN, then the row's RWL and WWL, as the write_read bench does. A read raises the row's RWL and PCHG_B together one precharge interval (5 ns) after WE or the last read strobe fell, and every BL is strobed 40 ns later. The deck is typed out by ``benches/pattern_deck.py`` from the operation list in ``purl_tiles/benches/pattern.py``, and signoff runs it at each corner. The post script (``python3 -m purl_tiles.benches.pattern``) reads the deck's measures from the run's log and prints the figures.

Operation list
--------------

Every cell starts at 0 from the deck's nodesets.

.. list-table::
   :header-rows: 1

   * - group
     - operations
     - count on the 8x8
   * - all 1, checkerboard, inverse checkerboard, all 0
     - each row written and then read right after its write
     - 64
   * - walking 1, on the all-0 background
     - for each row: each one-hot word written and the row read right after it, then every row read once with the row's last one-hot word in place, then the row written back to 0
     - 200

That is 264 operations and 1280 bits read. The checkerboard counts with its inverse in errors_checker.

A bit is read right when BL at the strobe lies on the written value's side of VDD/2 by at least the read margin (100 mV), and BL stood at 0.9 of VDD or more as RWL rose, the criterion of the write-recovery bench. Without the second condition a read of 0 right after a write of 0 passes when the precharge has left BL low. At 0.8 V the lowest BL as RWL rises is 0.810 V (fs), so the condition decides no bit there, and at 0.6 V it fails 1019 of the 1280 bits.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - errors_all0, errors_all1, errors_checker, errors_walk1
     - bits of the group's reads not read right
   * - errors_total
     - the sum of the four
   * - margin_mv
     - the least margin of any bit read against VDD/2, negative for a wrong value

The post script names the worst bit and every wrong bit with its operation, row and column in its log. A run whose log lacks a measure, prints one twice, prints one that no read asks for or a value that is not a number, or shows an error of ngspice, prints no figure and fails.

Timing and step limit
---------------------

Before the list was set, a deck of 20 operations (10 writes, 10 reads) on the extracted 8x8 took 21.3 CPU s at tt and 22.0 s at ss under ``/usr/bin/time ngspice -b``, 1.07 and 1.10 s an operation, with the 0.5 ns step limit of the other decks. This probe deck was typed out by ``pattern_deck.deck`` and is not kept. 264 operations then take about 290 s a corner, inside the 300 s a run that six runs need to fit 30 CPU minutes, so the whole list was kept.

With 0.5 ns the 13.9 us run stopped on "Timestep too small" at 8.42 us at tt, ss and ff. ngspice's least step is 1e-11 of the step limit, which at 8.4 us is three ulps of the time, and we take that to be the cause (reasoned, not shown). The pattern deck therefore uses a step limit of 2 ns. In probes that are not kept, the 1280 strobed levels of runs at 1 ns and at 2 ns agreed within 4 mV at tt, and on the hand-written 2x2 the low levels moved by up to 10 mV against 0.5 ns. These are far from VDD/2. A test fails if the deck grows long enough that the least step comes within ten ulps of the end time.

Results
-------

.. list-table::
   :header-rows: 1

   * - corner
     - errors (all 0, all 1, checker, walking 1)
     - errors_total
     - margin_mv
     - worst bit (operation, row, column)
     - ngspice analysis time
   * - tt
     - 0, 0, 0, 0
     - 0
     - 404.9
     - 94, 1, 2 (walking 1, a 1)
     - 479 s
   * - ss
     - 0, 0, 0, 0
     - 0
     - 408.1
     - 121, 2, 3 (walking 1, a 1)
     - 470 s
   * - ff
     - 0, 0, 0, 0
     - 0
     - 386.1
     - 94, 1, 2 (walking 1, a 1)
     - 492 s
   * - sf
     - 0, 0, 0, 0
     - 0
     - 407.0
     - 31, 7, 3 (checkerboard, a 1)
     - 469 s
   * - fs
     - 0, 0, 0, 0
     - 0
     - 374.1
     - 242, 7, 1 (walking 1, a 1)
     - 497 s
   * - tt at 0.6 V
     - 64, 0, 64, 952
     - 1080
     - -326.8
     - 112, 7, 4 (walking 1, a 0)
     - 443 s

Rows pattern_all0, pattern_all1, pattern_checker and pattern_walk1 are met at the five corners with the shipped cell (attempt 9). The analysis times are those of the machine that ran ``.ci/run`` at commit 623becf, on which the same deck with attempt 8 took 504 s at tt (``signoff sim signoff/sram.toml pattern --corner tt --samples 0`` at commit 1725d9b). The runs of commit c932341 took 216 to 262 s on the machine of that time.

Every corner at 0.8 V reads every bit right. The least margin is taken by a read of 1, whose BL droops by the leakage of the column's other cells and starts the read above VDD from the charge that PCHG_B and RWL couple in.

At 0.6 V (stretch row pattern_0v6, tt) the array fails 1080 of its 1280 bits. Nearly every read of 0 is wrong, for two reasons. The 5 ns of precharge does not restore BL at 0.6 V. After a write of 0 BL still stands at 0.19 V as RWL rises, so 1019 bits are read from a BL under 0.9 of VDD, seven reads of 1 among them. The write of 0 over a stored 1 also fails, as low_write0 shows on the 2x2 array. The other 61 wrong bits are reads of 0 from a precharged BL in the walking 1, from row 1 on, which return the 1 that the cell kept when all 0 was written over it. The least margin is -326.8 mV (operation 112, row 7, column 4, expecting 0). The row stays listed with low_vdd in the pending list.

Full walking 1
--------------

The full walking 1 writes all 0 row by row and reads each row back, then for each row writes every one-hot word and the row's return to 0, and after each of these writes reads that row and then every other row: 80 writes and 584 reads. It runs outside CI on a run folder of the pattern bench, with that run's models, extracted cells and ngspice settings (``python3 -m purl_tiles.benches.pattern full --run FOLDER``).

.. list-table::
   :header-rows: 1

   * - corner
     - errors_all0 and errors_walk1
     - margin_mv
     - worst bit (operation, row, column)
     - CPU
   * - tt
     - 0 and 0
     - 404.9
     - 116, 1, 2 (a 1)
     - 904 s
   * - ss
     - 0 and 0
     - 408.1
     - 206, 2, 3 (a 1)
     - 864 s

At 0.8 V the full walking 1 reads every bit right at tt and ss with the shipped cell (attempt 9). It costs about as much as a run of the CI list, and it is not part of CI. Attempt 8 also read every bit right (399.3 and 400.5 mV at commit dfaa7dd, in 322 and 305 s on the machine of that time).

Write of 0 over 1 with mismatch
-------------------------------

The pattern rows run without mismatch. A write of 0 over a stored 1 is the operation that mismatch makes hardest, because M4 and the hvt M5 lift QB slowly and M1, whose gate is QB, must then discharge BL within the strobe. The write0_over1 bench (``benches/write0_over1.sp``, typed out by ``benches/pattern_deck.py``) runs that case on the extracted array_8x8_5t with its precharge and driver rows. Every cell starts at 1 from the deck's nodesets, and each row in turn is written all 0 and read one precharge interval after WE falls, on the cycle and with the read criterion of the pattern bench. That is 8 writes, 8 reads and 64 bits a run. The post script (``python3 -m purl_tiles.benches.pattern over1``) prints errors_over1, errors_total and margin_mv.

Row write0_over1_8x8 holds errors_total at 0 in each of the 40 samples at ss. The other four corners run outside CI, because each would add 40 runs of about 36 s (24.1 CPU minutes at ss in ``.ci/run`` at commit 623becf).

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - bits not read right
     - least margin (mV)
   * - ss
     - 40
     - 0 of 2560
     - 337.4 (sample 18)
   * - tt
     - 40
     - 0 of 2560
     - 400.9 (sample 4)
   * - ff
     - 40
     - 0 of 2560
     - 368.6 (sample 5)
   * - sf
     - 40
     - 0 of 2560
     - 413.6 (sample 15)
   * - fs
     - 40
     - 0 of 2560
     - 374.2 (sample 14)
   * - ss, seed 7717
     - 100
     - 1 of 6400, read as 0
     - 87.0 (sample 77170041)

The shipped cell (attempt 9) reads every bit of the fixed samples right at every corner, with BL at the strobe no higher than 63 mV at ss. A second seed of 100 samples at ss, a score and not a gate, finds one bit whose BL stands at 0.313 V at the strobe, on the right side of VDD/2 but inside the read margin. We take the tail to come from samples in which QB is still near 0.5 V when the word lines fall, as in the failing samples of attempt 8 and of the sizings tried (design note Bitcell sizing, section Attempt 9). Attempt 9's sample was not probed.

Second simulation
-----------------

A plain deck in tests/test_pattern.py writes the checkerboard's row 1 into the hand-written 2x2 array (tests/cases/pattern_2x2.spice, four bitcell_5t with their precharge_5t and blb_driver) and reads it back with its own ``.meas``. Its two margins agree with those of the pattern bench's read of the same row within 1 mV. The same 2x2 array with one cell stuck at 0 (tests/faults/pattern_stuck0.patch) gives exactly the three wrong reads that the list holds for that cell's reads of 1 (operations 3, 11 and 24), which the test names one by one. On the write0_over1 list the 2x2 reads every bit right, and with one cell stuck at 1 (tests/faults/pattern_stuck1.patch) exactly that cell's one read of 0 (operation 3) is wrong. The comparison runs on the 2x2, not on the extracted 8x8.

Cost
----

In ``.ci/run`` at commit c932341 the six pattern runs took 216 to 262 s of ngspice analysis time each, 1426 s (23.8 CPU minutes) in all, with eight runs sharing the eight cores. The 20-operation probe had predicted about 290 s a run at 0.5 ns. The whole of ``.ci/run`` took 825 s of wall time and 73.5 CPU minutes (71.6 user and 1.8 system), under the 80 of the plan (design review m14).

The write0_over1 bench adds 40 runs at ss of 36 s each. In ``.ci/run`` at commit 623becf they took 24.1 CPU minutes of 174 (14 percent), the six pattern runs 47.8 and the tests 12.4. That machine is slower than the one of commit c932341. Attempt 8's pattern run at tt took 504 s on it against 249 s there. The design review's budget row (R9) gives the split.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - the pattern rows at the five corners and at 0.6 V, the least margins and the BL levels as RWL rises
     - ``.ci/run`` on a fresh clone, at commit c932341 (the post script's log and the run logs of build/signoff/sram/spec/pattern)
   * - the time of an operation, the stop at 8.42 us and the step limits of 1 and 2 ns
     - probe decks typed out by ``pattern_deck.deck`` while the bench was written, not kept, on the extracted array_8x8_5t of the sources of commit aca7c4c
   * - the full walking 1 at tt and ss
     - ``python3 -m purl_tiles.benches.pattern full --run build/signoff/sram.sim.pattern/spec/pattern/tt`` (and ``ss``) on the run folders of ``signoff sim signoff/sram.toml pattern --corner tt,ss,ff,sf,fs --samples 0``, under ``/usr/bin/time``, at commit dfaa7dd
   * - the full walking 1 at tt and ss with attempt 9
     - ``python3 -m purl_tiles.benches.pattern full --run build/signoff/sram/spec/pattern/tt`` (and ``ss``) on the run folders of ``.ci/run`` at commit 623becf, under ``/usr/bin/time -v``
   * - the plain deck and the stuck cell
     - tests/test_pattern.py, at commit c932341
   * - the pattern rows with attempt 9, write0_over1_8x8 at ss and the cost of both benches
     - ``.ci/run`` on a fresh clone, at commit 623becf (the post scripts' logs and the run logs of build/signoff/sram/spec)
   * - write0_over1 at tt, ff, sf and fs
     - ``signoff sim signoff/sram.toml write0_over1 --corner tt,ff,sf,fs --samples 40`` in a copy of the sources of commit 1725d9b with the sizing of attempt 9, which commit 623becf ships
   * - write0_over1 with a second seed
     - ``signoff sim signoff/sram.toml write0_over1 --corner ss --samples 100 --seed 7717``, in the same copy
   * - attempt 8 on write0_over1 at ss
     - ``signoff sim signoff/sram.toml write0_over1 --corner ss --samples 40``, at commit 1725d9b
   * - the stuck cell on the write0_over1 list
     - tests/test_pattern.py, at commit 1725d9b
