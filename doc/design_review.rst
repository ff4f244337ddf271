Design review table
===================

The design review of the first plan gives ten serious and thirteen minor cases in its sections Serious findings and Minor findings.
Each case is listed here with the fix the project carries and the test or run that covers it.
At present bitcell_5t, bitcell_6t, their tap rows, dummies and edge cells and the guard ring are built into the seven arrays of the plan and into array_3x5_5t_min, signoff passes DRC, LVS and extraction (pex) of every array and the tap rule, and the bitcell bench meets every hold, read, write and half-select row of the 5T and every peer row of the 6T on the extracted 2x2 arrays (Bitcell sizing, sections Attempts and The 6T peer, and the design note Arrays give the runs). The column periphery, the precharge rows and the two write drivers, is drawn, placed in every array and signed off inside them (design note Column periphery, and design note Arrays, sections Driver row of the 5T arrays and Driver row of the 6T arrays).
An entry marked open names the part that will cover the case once that part is built.
Cases A1 and A2, at the end of the table, were found by the project's own runs and not by a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A row written with 0 and read 5 ns later returns 1, because M5 needs about 1 us to finish lifting QB.
     - serious
     - A write counts only when a read of the same row one precharge interval later returns the written value with 100 mV of swing and the retention check holds it. The pattern test reads each row right after writing it, and the sizer uses the same criterion.
     - Rows write_t0 and write_t1 of the bitcell bench, and its test in which the starting cell's M5 drawn 1.0 um long fails write_t0 at ss through its read. With the 1.2 um wide M5 of sizing attempt 3 even a 1.0 um length still wrote at ss. The same mechanism returned when the precharge row loaded BL: attempts 3 to 7 then miss the read after a write of 0 at ss, and attempt 8 meets it with an lvt M1 and M2 (design note Bitcell sizing, section Attempt 8). On the 16-row column and the 8x8 array attempt 8 misses it at ss with mismatch, and the shipped attempt 9 meets it there (case A1). The pattern bench reads each row one precharge interval after its write on the extracted array_8x8_5t, and at the five corners it reads every bit right (design note Pattern test).
   * - R2
     - A single dummy cell with its word lines tied to VSS, placed in a dummy column, shorts every live RWL and WWL to VSS.
     - serious
     - Dummy rows tie their word lines to VSS. Dummy columns pass them through live and keep the access drains off the bit lines. The tap rule checks which variant sits where.
     - LVS of the seven arrays, which all hold dummy rows and columns (design note Arrays), the array netlist tests, which find no dummy access drain on a live bit line and every dummy-row word gate on VSS, and the tap rule's tests, in which a row dummy placed in a dummy column and a column dummy placed in a dummy row are each found by place.
   * - R3
     - The planted single-width M4 fault is refused by the sizing check, so it never builds, and when built it is caught only with a short M5.
     - serious
     - The sizing reader checks device types, minimum sizes, missing devices and parse errors, but no longer the rule that M4 is lvt at twice the width of M2. That rule belongs to the sizer and to a test of the shipped sizing. A fault that escapes stays listed as a miss.
     - The sizing tests, which build a single-width nfet_01v8 M4 and hold the shipped sizing to the M4 rule, and the fault "right access single width", which fails hold_snm1 (29.2 mV at fs on sizing attempt 3, 4.2 mV at fs on attempt 6 and 0.0000006 mV at fs on attempt 8). On the shipped attempt 9 the fault meets hold_snm1 (78.0 mV at fs) and fails row 1 through hold_snm1_mc at fs (0.4280 against at most 1/6), and a second fault entry fails halfselect_duty_nominal at fs (0.8326). Open is the sizer with its recorded cases.
   * - R4
     - A command bench with no cell cannot run in kind analog, so a separate area bench would leave area_ratio failing.
     - serious
     - The bitcell bench holds both 2x2 arrays and reads the boundaries of both leaf cells.
     - Row area_ratio, printed by the bitcell bench from the boundaries of bitcell_5t and bitcell_6t at every corner and sample (1.715, not met), and the test that compares both areas with the bitcell pitch of their arrays.
   * - R5
     - Swapping BL and BLB in the leaf's subcircuit line reaches no signed-off block, because arrays were written flat and netgen matches ports by name.
     - serious
     - The array netlist instantiates the leaf subcircuits by position, so the swap puts BL on the lvt drain of M4.
     - The fault "BL and BLB swapped", which fails LVS of array_2x2_5t, and the array netlist test, which shows BL[0] moving from the drain of M2 to that of M4.
   * - R6
     - A bench started from .ic shows a held 1 on a minimum cell at fs that in fact flips after 9.6 ms.
     - serious
     - Benches start from an operating point. Every held figure ends with a retention check, which is a DC solution from the end state with the word lines low. read_bump_mv gives the disturb margin during the pulse.
     - The bitcell bench (rows read_held0, read_held1, write_t0, write_t1 and halfselect_held1, all met) and its test on the minimum cell at fs, which fails hold_snm1 and read_held1 as it must.
   * - R7
     - Mismatch is drawn once when the models load and survives alterparam and reset, so the sizer's Monte Carlo has no spread.
     - serious
     - Each corner deck holds one copy of the cell per sample, and the sizer checks that the copies differ. The margins carry a guard band from schematic against extracted figures.
     - Open. The sizer, its test that fails on equal copies, and its recorded cases.
   * - R8
     - Holding BLB high for the whole time WE is high removes the hold-1 margin of the other cells in the column.
     - serious
     - The BLB driver acts only inside the write pulse of the selected row. Row halfselect_held1 checks a hold-1 cell after back-to-back write-0 cycles on another row.
     - Row halfselect_held1 (met) and the project row halfselect_duty. blb_driver raises BLB only while WE is high and DIN is low, and row driver_blb_fraction holds its BLB-high fraction at the widest WE under the fraction that the half-select bench uses. The driver is drawn and placed in every 5T array (commit dce05ba).
   * - R9
     - The planned runs add up to 88 CPU minutes, and ten pattern runs with a classic walking 1 on an 8x8 take about 125 CPU minutes alone.
     - serious
     - The budget is 90 CPU minutes with simulations in parallel. One bitcell bench run does a whole sample. The CI pattern list has about 250 operations timed on the extracted 8x8, the 0.6 V pattern runs at tt only, and the full walking 1 runs outside CI.
     - The CI script logs its CPU and wall time and the time of each signoff check. With the dummies and the precharge row in the arrays, the seven arrays signed off and the column bench, ``.ci/run`` on a fresh clone of commit 4b0f8f6 took 669 s of wall time and 59.7 CPU minutes on 8 cores (tests 109 s, spec 423 s, faults 125 s). A Monte Carlo run of the bitcell bench costs 15.2 CPU seconds, ten of them in the sixteen loads of its decks (design note Arrays). This leaves about 30 CPU minutes for the pattern bench and the write-then-read row of the 16x2 column, so the bench's deck count must come down before they arrive. The budget is judged again as each bench arrives. With both write drivers drawn in the arrays and the write_read Monte Carlo, ``.ci/run`` on a fresh clone of commit dce05ba took 92.2 CPU minutes of user time and 2.0 of system time with the faults stage stopped after 17 s by a fault that did not build. The bitcell bench now leaves the drivers out of its decks (design note Bitcell sizing, section Attempt 8), and at commit 92f19f1 ``.ci/run`` took 879 s of wall time and 79.9 CPU minutes (77.9 user and 2.0 system; tests 162 s, spec 559 s, faults 144 s). About 10 CPU minutes are left for the pattern bench, so the bench's deck count must still come down before it arrives. With the driver drawn across the column and array_3x5_5t_min signed off, ``.ci/run`` on a fresh clone of commit f827a62 took 874 s of wall time and 74.5 CPU minutes (72.6 user and 1.9 system; tests 196 s, spec 511 s, faults 154 s). With the bitcell bench at one load an array and the pattern bench in, ``.ci/run`` on a fresh clone of commit c932341 took 825 s of wall time and 73.5 CPU minutes (71.6 user and 1.8 system; tests 239 s, spec 509 s, faults 66 s). With attempt 9 and the write0_over1 bench, ``.ci/run`` on a fresh clone of commit 623becf took 2074 s of wall time and 174.0 CPU minutes (171.1 user and 2.9 system; tests 743 s, spec 1195 s, faults 107 s) on a slower machine, on which attempt 8's pattern run at tt took 504 s against 249 s at commit c932341. Of the 174 minutes, the 40 write0_over1 runs took 24.1, the six pattern runs 47.8 and the 200 write_read runs 23.8. The other work took 150 minutes there against 64 at commit 6647536, so the new bench costs about 10 CPU minutes on the machine of the earlier runs and brings CI to about 74 there. On the slower machine CI is over the 90 CPU minutes of the budget with or without the new bench. With the fault right_access_single_width judged through hold_snm1_mc, whose 200 bitcell runs the faults stage takes one at a time, ``.ci/run`` on a fresh clone of commit 9226a1c took 2417 s of wall time and 121.3 CPU minutes (118.4 user and 3.0 system; tests 252 s, spec 687 s, faults 1467 s, of which that fault took 1463 s).
   * - R10
     - At minimum sizes a thin-cell 5T is 1.20 times the 6T, and 2.4 times with the long M5 of the first probe.
     - serious
     - The area budget of the plan (the architecture plan, Area budget) folds M4 into two gate slots, keeps M5 short enough (about 0.36 um) for a one-gate column and saves 0.07 um more of width by placement. The sizer holds the drawn ratio, and three recorded topologies come before area_ratio may stand unmet.
     - Row area_ratio stands unmet after three recorded attempts and an analysis (Bitcell sizing, section Area). The peer is 3.910 x 0.960 um (3.754 um2), so the 5T budget is 3.941 um2. The floor of the thin cell is 4.130 x 0.960 um (ratio 1.056), all of the excess from lvtn.9, and that floor fails hold_snm1 at fs. Attempt 6 (5.070 x 0.960 um, 4.867 um2, ratio 1.297) met every other row until the precharge row loaded BL. Attempt 8, with an lvt left column, met every other row with the precharge row in place (5.290 x 0.960 um, 5.078 um2, ratio 1.353). The shipped attempt 9, with longer lvt M1, M2 and M4 and a 2.0 um M5, also reads back a 0 written over a 1 on the 16-row column and the 8x8 array at ss (6.190 x 1.040 um, 6.438 um2, ratio 1.715). Arrangements that keep M4 away from the hvt columns, merge the pad gap with the lvtn.9 gap or fold M5 have higher floors, because Q or QB must then cross a column for which 0.96 um leaves no routing track. The lvt-to-hvt spacing is drawn only where an lvt gate faces an hvt gate, with a test that a 5T with an nfet_01v8 M4 is 220 nm narrower.
   * - m1
     - The specification's wording on BLB contradicts the paper's write description and would make the leaky state hold 1.
     - minor
     - We follow Section II.C of the 5T bitcell paper, which raises BLB to write 0. The datasheet names every state physically.
     - Open. The datasheet.
   * - m2
     - A BLB clamp that returns before WWL falls rewrites a fresh 0 as 1 within a nanosecond.
     - minor
     - BL and BLB hold their write levels until both word lines are low, in the driver and in every bench.
     - The bitcell bench holds BL and BLB at their write levels until 1 ns after both word lines are low. blb_driver clamps BLB again only after WE falls, at least 1 ns after the later word line, and the write_read bench runs that at the limits of the cycle, through the driver drawn in array_16x2_5t. The pattern bench writes through the same driver on array_8x8_5t and reads every row right after its write without a wrong bit at the five corners.
   * - m3
     - A periphery that clamps BLB low turns a 6T read into a write.
     - minor
     - The 6T arrays get their own precharge of both lines and a differential write driver.
     - The bitcell bench reads the 6T with both bit lines precharged, writes it differentially and never clamps BLB (peer rows, all met at the five corners). precharge_6t precharges both lines in every 6T array. write_driver_6t pulls one precharged line low. It is drawn and placed in every 6T array, and the stretch row peer_write_read writes and reads row 7 of array_8x8_6t through it (met).
   * - m4
     - The supply current of a 2x2 array is mostly its dummies and periphery, not the addressed cells.
     - minor
     - Leakage is taken per addressed cell from zero-volt sources that the bench inserts.
     - The bitcell bench prints leak_q0_pa, leak_q1_pa and the 6T's peer_leak_pa, and its tests compare them and leak_ratio_q1 with simulations of each cell on its own.
   * - m5
     - A failed write prints no figure, and a missing sample does not clearly count as a failure.
     - minor
     - The write figure is the last crossing, or the end of the observation window when the write does not hold.
     - Rows write_t0 and write_t1, and the bench's tests, in which a crashed run, garbled output and a missing measurement print no figure.
   * - m6
     - sigma/mean over the absolute mean passes a negative mean with a small sigma.
     - minor
     - A second row per state bounds the mean at 0 or more, and the limit 0.1666666 keeps the bound strict.
     - Rows hold_snm0_mc_mean and hold_snm1_mc_mean of the locked limits, both met by the bitcell bench.
   * - m7
     - A row with samples and no corners list runs at tt only.
     - minor
     - Every Monte Carlo row lists all five corners.
     - The locked limits, where every row with samples lists tt, ss, ff, sf and fs.
   * - m8
     - A signed snm_gap can pass its maximum by going negative.
     - minor
     - snm_gap_mv is the larger absolute difference of the two methods.
     - Row snm_crosscheck (met) and the test of both methods against a hand calculation on two ideal inverters.
   * - m9
     - The fs corner has the slowest nfet, but bl_swing names only tt and ss.
     - minor
     - A stretch row measures bl_swing at fs too.
     - The column bench prints bl_swing_mv at fs for the stretch row bl_swing_fs (604 mV, met, design note Column bench). Open is its measurement through precharge_5t.
   * - m10
     - The default gmin of 1e-12 puts 0.8 pA on every junction, as much as the leakage of M4.
     - minor
     - gmin is 1e-15 in every bench, and every netlist carries junction areas.
     - The signoff configuration sets gmin=1e-15 for every run, and the netlists of bitcell_5t and array_2x2_5t carry ad, as, pd and ps.
   * - m11
     - A lone leaf cell without taps fails Magic's nwell.4, LU.2 and LU.3.
     - minor
     - Leaf cells are DRC-checked only inside the arrays, in all four orientations. Every array places its bitcells and dummies in R0, MX, MY and R180, its tap rows both ways up, and its edge cells on both sides.
     - DRC of the seven arrays, and the note in the README.
   * - m12
     - At 0.6 V and fs a written 0 returns to 1, and BL moves only 25 to 44 mV in 20 ns.
     - minor
     - The 0.6 V stretch rows are measured and printed, and the pattern bench scales its read window with the supply.
     - The bitcell bench prints the low_* stretch rows. At 0.6 V the shipped cell meets all of them but low_write0, which it misses at every corner. The pattern bench does not scale its read window. It uses the one cycle of timing.py at every supply, and at 0.6 V and tt it reads 1080 of 1280 bits wrong (stretch row pattern_0v6, listed), because the precharge does not restore BL in 5 ns and a write of 0 over a stored 1 fails (design note Pattern test).
   * - m13
     - With M1 at 0.84 um the 5T leaks 2.3 times as much as the 6T at tt, against a limit of 0.5.
     - minor
     - Left to the sizer, and the stretch row prints the ratio.
     - Open. The sizer. Row leak_hold1_vs_6t is printed and met only at fs. With the shipped attempt 9, whose lvt M1 is off with VDD across it in hold 1, the means of 40 samples run from 0.21 at fs to 10.39 at ss (Bitcell sizing, section Attempt 9).
   * - A1
     - Attempt 8 reads 67 of 2560 bits written 0 over 1 in array_8x8_5t as 1 at ss with mismatch.
     - serious
     - Attempt 9 draws M1 0.25 um long, M2 and M4 0.20 um long and M5 2.0 um wide.
     - Row write0_over1_8x8, met.
   * - A2
     - array_3x5_5t_min gave nine leaf cells the shipped cells' names with other contents.
     - serious
     - The leaf cells of another sizing carry its name.
     - Tests of one content for each cell and subcircuit name.

Second review of the plan
-------------------------

A second review of the plan gives three cases. We ran the shortest simulation that shows each where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - case
     - finding
     - status
     - fix
     - covered by
   * - 1
     - A hold-1 cell under sustained write-0 traffic in its column loses its 1 over milliseconds, but a bench of a few cycles barely moves QB, and a retention check that solves with BLB at 0 restores the 1. The review's own example (the starting cell with M5 at 0.42/0.35 um, fs) has a duty limit of 1.0 on our extracted cell, so it keeps its 1 even with BLB held high, and its numbers do not carry over. The mechanism does. On attempt 3 with M5 at 0.84/0.20 um, at fs in sample 21, 100 write-0 cycles leave QB under 100 mV and the retention check holds the 1, while the cell has no rest state at the shortest cycle.
     - fixed
     - The bench solves QB for its cycle-averaged current at the shortest write cycle (56.7 ns, BLB high for 51.7 ns) and starts the retention check from that rest state. It also prints the largest BLB-high fraction that keeps a rest state (halfselect_duty_max), and the project row halfselect_duty holds it above the shortest cycle's 0.91182 at every corner and sample.
     - Row halfselect_held1 and the project row halfselect_duty. The test on the M5 at 0.84/0.20 um cell (test_averaged_half_select_loses_a_1_that_100_cycles_keep, commit b7c7f5d), the duty-limit test against a hand calculation, and the sweep of the review's example (``python3 -m purl_tiles.benches.sweep --set M1.w=0.42 --set M2.w=0.42 --set M4.w=0.84 --set M5.w=0.42 --set M5.l=0.35 --seeds 2 halfselect_duty@fs``, commit b7c7f5d).
   * - 2
     - The read after a write had no interval or strobe, a 100 mV drop of BL still reads as 1 against VDD/2, and a 16-row column gives a weak write far less swing than the 2x2 array, so array_16x16_5t could return the old value with every row met.
     - fixed, row missed
     - One set of cycle times serves every bench and view (5 ns precharge, strobe 40 ns after RWL), and a read returns a value only with BL at least 100 mV on the right side of VDD/2. The write-then-read on array_16x2_5t at all five corners is a project row.
     - Rows write_t0 and write_t1 and the read-margin test, and row write_read_16x2 through the driver and precharge on the extracted array_16x2_5t. That row is missed. At ss four of 40 samples read the old value after a write of 0 (worst -263.5 mV, sample 36), although the same cell meets write_t0 on the 2x2 array (design note Column periphery, section Results of the write drivers).
   * - 3
     - The drivers act while WE is high, so WE held as a level with DIN at 0 keeps BLB at VDD, and WE dropped just before the word lines lets the clamp return while WWL is high and turns a fresh 0 into a 1.
     - fixed in the timing and the Verilog model, datasheet not built yet
     - WE is a pulse. With the cycle restated at 50 percent points it is at most 58.5 ns wide with at least 10 ns low between pulses, DIN is valid 1 ns before it rises, and it falls at least 1 ns after both word lines are low. The timing check refuses a cycle that breaks a rule, and the datasheet and the Verilog model are on the pending list.
     - The timing check and its tests, the driver bench (rows driver_*) and write_read_16x2. The Verilog model flags every rule of the cycle and the further checks of the write-timing review (W3 to W5 and W9), each with a test just inside and just past it (design note Views). Open is the pending row purl:view:datasheet.

Review of the write-timing plan
-------------------------------

The fixes for cases 1 to 3 change the plan's operation, so they went to a reviewer who had no part in them and got only the specification and the plan of the change. The plan gave the one set of cycle times, WE as a pulse of at most 51.7 ns that falls only after both word lines are low, and the cycle-averaged half-select bench with its duty row. The reviewer ran schematic ngspice on the shipped cell netlist at 27 C and at the hotter and colder points named below, and reasoned the rest. The figures are the reviewer's, from schematic runs, not from the signed-off extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - status
   * - W1
     - The flipped state (QB at VDD) is an equilibrium at every duty, so a duty limit taken as the largest fraction with any equilibrium is 1.0 even for a broken cell.
     - serious
     - Track only the rest of the hold-1 branch, below the point where Q falls under QB.
     - Already handled. The bench takes the first stable rest before the flip and the duty limit on that branch only. The equilibrium and duty-limit tests cover it, and the case-1 test shows a lost cell with a limit of 0.863.
   * - W2
     - The duty limit falls with temperature. At fs it is 0.993 at 27 C, 0.944 at 85 C and 0.798 at 125 C, where a transient of back-to-back write-0 cycles flipped the cell after about 250 us. The specification's corners are all at 27 C.
     - serious
     - Run half-select at fs at the datasheet's top temperature, and rate the duty limit or a longer WE low time for it (13.1 ns at fs and 125 C).
     - Open. The pending rows purl:study:crossings and purl:view:datasheet.
   * - W3
     - WE high during a read (RWL only, DIN at 0) drives BL low and writes 0 into a stored 1 through M2, 2 to 9 ns after RWL rises at tt, ss, ff and sf.
     - serious
     - The Verilog model flags RWL high while WE is high and WWL low, and the datasheet allows WE only around a write.
     - Fixed. The Verilog model flags it, and tests/test_verilog.py holds a case just inside and one just past the rule for the 5T and the 6T (design note Views, section Verilog model).
   * - W4
     - WWL high while WE is low gives the write-1 bias through the clamp and the precharged BL. A stored 0 became 1 within 0.2 ns at all five corners.
     - serious
     - The Verilog model flags WWL high while WE is low and a WE setup under 0.5 ns.
     - Fixed. The Verilog model flags it, and tests/test_verilog.py holds a case just inside and one just past the rule for the 5T and the 6T (design note Views, section Verilog model).
   * - W5
     - DIN changing while WE and WWL are high is an early release. BL at VDD and BLB at 0 for 0.3 ns before WWL falls rewrote a fresh 0 as 1 at all five corners.
     - serious
     - The Verilog model flags DIN changing while WE is high, and the datasheet says so.
     - Fixed. The Verilog model flags it, and tests/test_verilog.py holds a case just inside and one just past the rule for the 5T and the 6T (design note Views, section Verilog model).
   * - W6
     - The 51.7 ns maximum leaves no slack for slower word-line edges or skew between RWL and WWL, so the word line would have to be shorter than the 50 ns at which the write rows are met.
     - serious
     - State every time at 50% points with a maximum edge and skew, and size the WE maximum and the bench's duty for them (52.6 ns and 0.91319 for 1 ns edges).
     - Fixed after review (section Review of the write driver and the cycle at 50 percent points). Every time at the ports is given at 50 percent points with edges of at most 1 ns and a skew of at most 0.5 ns, WE leads the word lines by 7 ns and is at most 58.5 ns wide, and the timing check refuses a WE one edge wider.
   * - W7
     - The bench's BLB-high fraction comes from the WE numbers, but the driver's rise and fall delays will differ.
     - minor
     - Take the fraction from the driver's simulated output at the widest WE.
     - Fixed as a bound. The driver bench measures the fraction at the widest WE on the extracted column (0.8654 at most, fs, as a schematic beside the array at commit ba6cfb1; 0.8664 with the drawn driver at commit 92f19f1), and row driver_blb_fraction holds it with 0.01 of margin under the 0.91182 that the half-select bench keeps. The bench does not take the smaller measured fraction, because that would ease halfselect_held1 and halfselect_duty.
   * - W8
     - At ss and -40 C, gmin of 1e-15 puts about 0.8 fA on QB's junctions, more than the device currents, and the hold-1 rest vanishes. It is present at gmin 1e-18.
     - minor
     - Repeat the hold and half-select solutions at cold corners at a lower gmin and require agreement.
     - Open. The pending row purl:study:crossings.
   * - W9
     - PCHG_B is free while WE is high, so precharge can fight the BL driver, and the read cycle has no RWL width or precharge time after a read.
     - minor
     - Give the read cycle, and flag PCHG_B low while WE is high or while RWL is high after release.
     - The read cycle is given and checked (timing check), and the Verilog model flags both cases (rules w9_pchg_we and w9_pchg_read, design note Views). Open is the datasheet, in the pending row purl:view:datasheet.
   * - W10
     - The read rule (BL at least 100 mV from VDD/2) differs from the write figure's 100 mV of BL swing and from bl_swing (100 mV drop in 20 ns).
     - minor
     - Let the stricter rule govern every bench.
     - Already handled for the write rows, whose read-back uses the stricter rule (BL at most 0.3 V for a 0 at 0.8 V). bl_swing is a locked row of its own figure and is kept as written.

The reviewer found these parts sound. Releasing BL and BLB at or after the 50% fall of WWL kept a fresh 0 at all five corners, so the 1.0 ns hold is margin. The cycle-averaged QB agreed with long transients within 9 mV (0.206 V predicted and 0.198 V settled at fs and 85 C). Write-1 traffic, read cycles, the 5 ns gap and a floating BL during idle keep BLB low or give the hold bias.

Review of the write driver and the cycle at 50 percent points
-------------------------------------------------------------

The fix of W6 and W7 changes the write cycle, so its plan went to a reviewer who had no part in it and got only the specification and the plan. The plan gave a first blb_driver with pfet_01v8 pull-ups of 1.0 um on X, a 2.0 um clamp, the cycle at 50 percent points with a WE setup of 7 ns and a low time of 10 ns, and the BLB-high fraction as time above VDD/10. The reviewer typed the driver out as a schematic beside the extracted array_16x2_5t and ran it at 0.8 V and 1 ns edges at the five corners at 27 C and at ss and sf at -40 C, together with DC runs of the cell. V4 and V5 were reasoned. The figures below are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - status
   * - V1
     - At sf the first driver held BLB above VDD/10 for 66.1 ns of the 68.5 ns cycle (fraction 0.965), above the least duty limit of the cell (0.959). X rose through the 1 um MP3 only once WE had fallen below VDD less the pfet threshold, so BLB took 8.9 ns to fall to VDD/10.
     - serious
     - Widen the pull-ups of X or give the clamp a fast gate, state the junctions, and set the low time from the measured fraction with a margin.
     - Fixed. MP3 is 3.0 um and MP4 2.0 um, MN3 to MN5 are 3.0 um, and the pull-ups are lvt (V2). BLB now falls to VDD/10 within 1.81 ns of WE (ss), and the largest fraction is 0.8654 (fs; 0.8664 once drawn, commit 92f19f1). The netlist gives every junction as an unshared end contact.
   * - V2
     - At ss and at sf and -40 C the first driver's pfet_01v8 pull-ups hardly conducted. BLB took 36 ns (ss) to reach half of VDD and never fell under 0.79 V between pulses, so a following write of 1 wrote a 0.
     - serious
     - Use pfet_01v8_lvt in the driver, and run ss at -40 C again.
     - Fixed. Every pfet of blb_driver is pfet_01v8_lvt, 0.35 um long. At ss and -40 C the driver bench, with the driver as a schematic (commit ba6cfb1), gives a fraction of 0.8614, BLB at 90 percent 3.12 ns after WE and at VDD/10 2.58 ns after WE falls, and at sf and -40 C 0.8654, 1.85 ns and 1.75 ns. The other blocks at cold corners stay with the crossings study.
   * - V3
     - Time above VDD/10 understates what M4 passes into QB when QB rests above about 0.1 V. Weighted by M4's current, the fraction at sf was 0.967 to 0.973 against 0.965.
     - minor
     - Weight the fraction by M4's current, or add 0.01.
     - Fixed with the margin. Row driver_blb_fraction holds the measured fraction at least 0.01 under the half-select bench's 0.91182.
   * - V4
     - DIN could change up to 0.5 ns after WE rose, which W5 meant to flag.
     - minor
     - Require DIN valid before WE rises.
     - Fixed. DIN is valid 1 ns before WE rises, the benches change it then, and the timing check refuses less.
   * - V5
     - The cycle had no read rules, so a read inside a WE pulse broke no rule.
     - minor
     - Give the read cycle and check it.
     - Fixed. A read starts at least 5 ns after WE or the last word line fell, with RWL and PCHG_B rising together, and BL is strobed 40 ns later. The timing check covers it.

The reviewer found these parts sound. The 7 ns setup covered BLB's rise to 90 percent (6.2 ns at sf with the first driver). A write of 1 right after a write of 0 found BLB under 2 mV when WWL rose. A read 5 ns after a write of 0 returned 0 at sf, fs and ss on the nominal cell, and the retention check held. The precharge brought BL to 0.733 V or more within 5 ns, and the driver's load on BL did not change a read at ss.

After the fixes we kept the reviewed times. The lvt driver reaches its write levels within 3.34 ns (BL at fs), so a shorter setup would do, but it has not been reviewed. The Monte Carlo run of write_read_16x2 then found what the reviewer's nominal runs could not: four samples at ss read the old value after a write of 0 (second review, case 2, above).

Review of a write driver without the BL pull-up
-----------------------------------------------

To fit blb_driver into a 5T column we planned to leave out its BL pull-up for a write of 1 (MP6 and MP7) and the WE inverter that only drives it, leaving BL to float at the precharged level while a 1 is written. The plan went to a reviewer who had no part in it and got only the specification, the plan, the driver's netlist and the two decks that exercise it. The reviewer ran write_read beside the extracted array_16x2_5t with both drivers at the five corners at 27 C, at ss and sf at -40 C, and in Monte Carlo samples 1 to 8 at tt, ss, sf and fs, together with decks that write twice without a precharge between and DC retention checks. The figures are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - status
   * - D1
     - At sf and -40 C a write of 1 into a stored 0 pulled the floating BL from 0.80 V to 0.265 V as the cell flipped, the 5 ns precharge left it at 0.262 V, and both reads after a write of 1 returned 0 (-131.8 and -262.5 mV, and -211 mV at ss and -40 C). The fifteen-device driver read them at 410.2 mV or more. The precharge row needs 96 ns (sf) and 59 ns (ss) at -40 C to bring BL from 0 V to 90 percent of VDD, against 4.5 ns at sf and 27 C.
     - serious
     - Keep a BL pull-up gated by WE, or make the precharge row restore BL when cold.
     - The plan is dropped and blb_driver keeps MP6 and MP7. The slow precharge at -40 C stands for the shipped design as well: after a write of 0 leaves BL at 0 V, a read of a 1 in another row 5 ns later cannot be right when cold. It is reasoned from D1 and not run, and it is listed with the crossings study.
   * - D2
     - At sf and 27 C, the corner the plan's check left out, BL drooped to 0.159 V (samples 5 and 7) and pulled Q of the written cell to 0.144 V while RWL was high. Every cell still ended in 1 (least read margin 388.6 mV).
     - minor
     - Check sf, and report Q during the write and its retention.
     - Dropped with the plan.
   * - D3
     - The cycle did not require PCHG_B to go low between two writes. Without a precharge, BL sat at -19 mV through a write of 1 at tt, and only the BL pull-up kept Q up.
     - minor at 27 C, serious at -40 C
     - Require a least PCHG_B low time between writes.
     - Fixed. PCHG_B must be low for at least 5 ns between two WE pulses, and the timing check refuses less. The time needed when cold belongs to the crossings study.
   * - D4
     - Leaving out four of fifteen devices leaves eleven, not ten.
     - minor
     - Correct the count.
     - Corrected in the design note Column periphery.

Review of the sizer, the driver pair cell and the bench at one load a sample
----------------------------------------------------------------------------

The third review of the plan (main at 576bd25) gives five serious and five minor cases. The column driver's issue answers S5 and m18, the sizer answers S1, S2, S4, m16 and m17, and the bitcell bench at one load an array with the pattern bench answers S3, m14 and m15.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - status
     - covered by
   * - S5
     - A pair driver drawn over two column pitches leaves one column of every odd-column array without a driver.
     - serious
     - Does not arise. The driver is drawn for one column and fits every column from 3.910 um, the 6T peer's pitch, so no pair cell is built and every live column has its own driver (design note Arrays, section Driver row of the 5T arrays).
     - array_3x5_5t_min, built from the minimum 5T on a 4.130 um column, which signoff checks with DRC, LVS, pex and the tap rule in every run. The tap rule's tests find a driver over each of its five live columns and a driver row one short at either end.
   * - m18
     - The bitcell bench accepts only 15 driver devices a 5T column, so a new driver voids every bitcell row.
     - minor
     - Fixed. The bench takes the count from the driver's topology, now 18 devices a column.
     - The bench's test, which refuses 35 and 37 driver devices in the two columns of array_2x2_5t, and the rewrite tests, which count 36 devices cut from the shipped and the extracted array.
   * - S1
     - The shipped sizing passes tiers 2 and 3 when their read-back uses the 2x2 array's short bit line, yet fails write_read_16x2 at ss in 8 of 40 samples.
     - serious
     - Fixed. Tiers 2 and 3 write each value through the column's blb_driver and read it back one precharge interval after WE falls on a lumped 16-row column, and write_t0, write_t1 and write_read_16x2 are constraints of every trial (Bitcell sizing, section Sizer). Attempt 8 passes tier 2, as its extracted column does without mismatch (414 mV at ss on the lumped column, 418 mV extracted). Tier 3 refuses it: copy 3 of deck 0 (seed 1001) reads the old value at ss (-102.9 mV).
     - tests/test_sizer.py, which rebuilds that deck and finds tier 3 refusing attempt 8. The recorded search, whose screen of tier 3 refuses attempt 8 with 2 of 24 copies missing at ss (case trial_0002).
   * - S2
     - An lvt left column pays lvtn.9 against M3 (0.22 um of width) as well as the height of a longer M1, and the cost of a cell in cycle time is not measured.
     - serious
     - Fixed. Tier 1 prices the left column's type through the geometry code. The write_read bench prints write_recovery_ns at ss without mismatch (post script), and tier 4 prints it for each candidate.
     - The test of the tier-1 width of the minimum cell with an lvt left column against the hand sum (4.350 um), and tests/test_recovery.py, which also compares the recovery deck's read at 5 ns with the write_read bench on the extracted column.
   * - S4
     - Tier 3's copies are other draws than signoff's, and at a 2 percent failure rate a sizing passes 40 copies 45 percent of the time and then fails sign-off.
     - serious
     - Fixed. Tier 3 runs 240 copies a corner; a two-valued row passes only with no copy missing, a continuous row only with mean less 3 sigma inside its limit (the read's delay for write_read_16x2). Tier 4 measures the guard band of each candidate, and a sizing is shipped only after a whole signoff run.
     - Tier 3 of trial 319 at ss with seeds 1001 and 5001: one copy of 240 misses with either (copies 9 and 19), against 2 of 40 samples of signoff on its extracted arrays (Bitcell sizing, section Sizer, which lists this optimism of the copies as open).
   * - S3
     - After a transient wrote 0, an operating point in the same load returned the deck's .nodeset, so a bench at one load a sample that moves its sources with alter would report held states that were never held.
     - serious
     - Fixed. Each write and its read-back stay in one transient. Every analysis names the state it starts from, and where that differs from the .nodeset in force the bench sets the .nodeset's parameters with alterparam and applies them with reset, which keeps the sample's mismatch (design note Bitcell bench).
     - tests/test_bitcell.py: on a deck loaded with the cell storing 1, the write of 0 is held as 0 (more than 700 mV) from its own end state, and a read flip planted by tests/faults/bitcell_read_flip.patch gives a negative read_held1 while read_held0 stays positive.
   * - m14
     - The CPU table fitted only because other lines were padded. The bench's analyses alone cost 4.9 s a sample, and the 0.6 V runs had no line.
     - minor
     - Measured. A Monte Carlo run of the bitcell bench takes 7.0 CPU seconds, 4.1 of them in its analyses (tt, design note Bitcell bench), and the six pattern runs take 23.8 CPU minutes of ngspice analysis time. ``.ci/run`` on a fresh clone of commit c932341 took 73.5 CPU minutes with both, under the 80 of the table, which is about 39 minutes of wall time on two cores (estimated from the measured CPU, design note Pattern test).
     - The CPU and wall time that ``.ci/run`` logs.
   * - m15
     - A bare model load takes 2.4 s, so sixteen loads cannot cost only 10 of a sample's 15 CPU seconds.
     - minor
     - Measured before the bench was rewritten. In the bench's own process a load took 0.44 to 0.61 s, and the sixteen loads took 8.49 of a Monte Carlo run's 12.65 CPU seconds, the analyses 4.13 (tt, sample 1, commit 525758d). With one deck an array the run takes 7.01 s: two loads 1.14 s, seven resets 1.62 s and the analyses 4.07 s (commit b13bb6e).
     - ``benches/bitcell_cpu.py`` and its tests (design note Bitcell bench, section Cost).
   * - m16
     - Mismatch draws follow the deck's order, so a trial's tier-3 figures depend on its place in the batch.
     - minor
     - Fixed. A case records its generation, deck and place for tier 2 and the seed of its first deck for tier 3, whose decks hold copies of one sizing only, eight to a deck with seeds counting up from it.
     - The replay test of three recorded cases, and the S1 test, which rebuilds deck 0 of seed 1001 and finds the failing copy in place 3 as recorded.
   * - m17
     - Optuna's pruners serve single-objective studies only.
     - minor
     - Fixed. Every row is a constraint of the trial (Trial.set_constraint), with the screen of tier 3 as one more. Only trials that the geometry or the grid screen refuses, or whose figures cannot be read, are told to Optuna as failed.
     - The recorded search: of 320 trials, 298 were told with their area, leakage and constraints and 22 as failed by the grid screen (tests/cases/sizer).

Review of the driver at any column pitch
----------------------------------------

The plan for the new blb_driver changes the devices and the layout of the column's write driver, so it went to a reviewer who had no part in it and got only the specification and the plan. The plan was the fifteen devices of the previous driver with every nfet made nfet_01v8_lvt, MN5 in two fingers, two series stacks reordered, and widths from three strips that fit a 3.910 um column (p 0.85, left n 0.75, right n 0.60 um), with the study's nominal figures. The reviewer ran the driver alone with lumped loads (BL 30 fF with a precharge pfet, BLB 20 fF) at 0.8 V, at the five corners, at -40, 85 and 125 C, and with 60 mismatch copies in one deck. Its lumped times were about twice the study's, so it scaled them by the study's nominal figures. The figures in the table are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - P1
     - At fs and 27 C with mismatch, BL reached 10 percent over the 7 ns of driver_bl_setup in 4 of 60 copies (worst 8.46 ns, scaled), with a single 0.75 um BL pull-down stack. The study was nominal only.
     - serious
     - Draw a second BL pull-down stack in the left strip, which holds only the first along the column.
     - Fixed. MN6B and MN7B stand in the left strip on the first stack's VSS contact, MN7B on MP7's DINB row and MN6B on a WE row of its own. The study prints the worst of 20 seeds, and the driver bench on the drawn driver was run with 40 samples at the five corners (design note Column periphery, section Results of the write drivers).
   * - P2
     - The study left out fs at -40 C, where both the nfets are slowest and the plan's BL fall, BLB rise and BLB-high fraction missed with mismatch (BL to 10 percent over 7 ns in 54 of 60 copies, fraction up to 0.939). At ss and sf at -40 C the bench times a BL that the precharge row has not restored in the 10 ns that WE is low.
     - serious
     - Add fs at -40 C with mismatch to the study. Measure each write from a BL at VDD, or treat a BL that is not restored as a failure of its own.
     - Fixed in the study and the sizing: fs at -40 C is among its corners, and the right strip is widened to 0.835 um at the p strip's cost, so that the NAND's pull-down and the clamp carry 1.85 times more. At fs the pfets are fastest and the precharge row restores BL. At ss and sf at -40 C it does not, which is the cold precharge of review D1, listed with the crossings study, so the bench's BL fall there is no figure of the pull-down.
   * - q1
     - BLB rests higher in hold with lvt pull-ups against a narrower clamp (1.71 mV at fs and 27 C, 13.5 mV at fs and 125 C, nominal), and QB of a hold-1 cell follows it. The bitcell bench holds BLB at 0.
     - minor
     - Print BLB's hold level in the driver bench, and say whether the hold rows see it.
     - The driver bench prints blb_hold_mv at every corner. The hold-1 rows of the bitcell bench do not see it, and the level at the hot corners belongs to the crossings study.
   * - q2
     - At fs and 125 C, BL did not fall to 10 percent in a write of 0 with an lvt precharge pfet (139 mV).
     - minor
     - Name the precharge pfet's type and run the write of 0 at fs hot once.
     - precharge_5t is pfet_01v8, not lvt. fs at 125 C is listed with the crossings study.
   * - q3
     - Reasoned: blb_driver_fill, drawn for the previous two-row driver, would not abut the new row.
     - minor
     - Redraw the filler at the new row's height and wells.
     - Not a failure. The filler is drawn from the driver's geometry and carries only the WE line, and DRC passes for every array, at 3.910 um and five other pitches.

The reviewer found these parts sound: the device sizes lie in smooth bins of the kit's models at every corner, the BLB-high fraction and BLB's rise at fs and 27 C with mismatch, BL in a write of 1 at every temperature, the reordered stacks (a write of 1 right after a write of 0 glitched BLB by 2.8 mV against 160 mV before), the cell's width at 3.910 um, the latch-up reach and the odd column counts.

Review of the bitcell bench at one load an array
------------------------------------------------

The plan for the bitcell bench at one load a sample went to a reviewer who had no part in it and got only the specification and the plan. The plan gave the measured split of a sample's CPU time, chose one deck for each array over one deck for both, and described the deck's sources, the .nodeset parameters and the order of the analyses. The reviewer ran short ngspice decks on a schematic 5T at tt and found seven serious and six minor cases. The plan's choice of one deck an array and its cost estimate stood.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - status
     - covered by
   * - T1
     - Loop sources from ground charge the gates themselves, so QB loses the gate load of its inverter. The reviewer's write of 0 came 28 percent early.
     - serious
     - Fixed. The sources float from Q and QB, as the closed loop did before. With sources from ground the bench's write of 0 at tt on the extracted array came out 26 percent early (0.114 against 0.154 ns), and with floating sources every nominal figure of the five corners agrees with the sixteen decks (design note Bitcell bench).
     - The test that replaces the loop's sources by zero-volt sources and finds the same write crossings within 1e-6.
   * - T2
     - An option set by a command is lost at reset, so gmin would return to 1e-12 after the first reset.
     - serious
     - Does not arise. Every option stands on an ``.option`` line of the deck or of signoff's header, and the bench sets none by command.
     - The test in which the hold-1 leakage of a Monte Carlo sample is the same in every digit after two resets.
   * - T3
     - A seed given by ``set rndseed`` draws again at reset.
     - serious
     - Does not arise. The seed is signoff's ``.option seed`` in the header, which the deck includes.
     - The same test, and the Monte Carlo runs at tt of both benches, whose 5T figures agree in every printed digit.
   * - T4
     - A DC sweep that stops at a fold leaves its source at the failing value, and a continuation that stopped short would give a held state that was never held.
     - serious
     - Does not arise. Any error line of ngspice voids the run, and a retention check whose continuation does not end at lam = 0 fails.
     - The test of a continuation that stops at lam = 0.5, and the tests in which a crashed analysis prints no figure.
   * - T5
     - Values set by alter last until the next reset, so an analysis could run with an earlier one's mode, switch or PWL.
     - serious
     - Fixed. Every source is set before every analysis, and a source that had a PWL in an earlier transient gets a constant PWL in a later one.
     - The test in which a write of 1 after the butterfly, the half-select sweeps and a read gives the figure of a fresh deck, and the test of the constant PWL.
   * - T6
     - The half-select figure comes from DC sweeps and a cycle-averaged equilibrium, not from a transient of write cycles.
     - serious
     - Not changed here. The cycle-averaged method has been the bench's since the second review (case 1), with the BLB-high fraction of the shortest cycle.
     - The tests in which the rest matches the drift of 200-cycle transients from both sides, and in which 100 cycles keep a 1 that the averaged bench loses.
   * - T7
     - A flip search run under the other state's .nodeset prints 0.
     - serious
     - Does not arise. Each search names its own state, whose .nodeset the bench applies before it.
     - The test that runs the two searches of the hand-written cell in both orders.
   * - T8
     - Both decks load with the sample's seed, so the 6T's devices take the same sequence of draws as the 5T's, and the two arrays' mismatch may be linked within a sample.
     - minor
     - Open. This held for the sixteen decks as well, and the bench uses the seed that signoff gives, as the specification asks. The link was not measured.
     - None yet.
   * - T9
     - 200 samples at 6.9 s exceed the bench's line of 20 CPU minutes, and two loads a sample depart from the specification's one.
     - minor
     - Measured. A Monte Carlo run takes 7.0 s and a nominal run 13.3 s (tt), so the bench's 200 samples, 5 nominal runs and 5 runs at 0.6 V take about 25 CPU minutes. The departure is recorded in the design note Bitcell bench.
     - The CPU time that ``.ci/run`` logs (design review R9).
   * - T10
     - The write-recovery time is missing from the plan.
     - minor
     - Does not arise. The write recovery is printed by the write_read bench's post script, not by the bitcell bench.
     - tests/test_recovery.py.
   * - T11
     - A transient starts from a PWL's first point while an operating point uses the DC value.
     - minor
     - Does not arise. The bench sets each PWL source's DC value to its first point.
     - The test of the alter commands for a PWL source.
   * - T12
     - A DC source on every bias node would hold BL during the read-back.
     - minor
     - Does not arise. BL is driven through the precharge switch, which opens as the read starts, and BL then floats.
     - The write tests, which read back 0 and 1 with the read margin.
   * - T13
     - The plan's tests drop the long M5 of R1 and the minimum cell at fs of R6.
     - minor
     - Both tests stay and pass on the new bench.
     - tests/test_bitcell.py.
