Design review table
===================

The design review of the first plan gives ten serious and thirteen minor cases in its sections Serious findings and Minor findings.
Each case is listed here with the fix the project carries and the test or run that covers it.
At present bitcell_5t, strap_5t and array_2x2_5t are built, and signoff passes DRC, LVS and extraction (pex) of array_2x2_5t.
An entry marked open names the part that will cover the case once that part is built.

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
     - Open. The bitcell bench (rows write_t0 and write_t1), its test with a long M5 that must fail write_t0, and the pattern bench.
   * - R2
     - A single dummy cell with its word lines tied to VSS, placed in a dummy column, shorts every live RWL and WWL to VSS.
     - serious
     - Dummy rows tie their word lines to VSS. Dummy columns pass them through live and keep the access drains off the bit lines. The tap rule checks which variant sits where.
     - Open. The dummy cells, LVS of every array that holds them, and a tap rule test with the wrong variant placed. array_2x2_5t has no dummies yet.
   * - R3
     - The planted single-width M4 fault is refused by the sizing check, so it never builds, and when built it is caught only with a short M5.
     - serious
     - The sizing reader checks device types, minimum sizes, missing devices and parse errors, but no longer the rule that M4 is lvt at twice the width of M2. That rule belongs to the sizer and to a test of the shipped sizing. A fault that escapes stays listed as a miss.
     - The sizing tests, which build a single-width nfet_01v8 M4 and hold the shipped sizing to the M4 rule. Open are the fault "right access single width" (row hold_snm1) and the sizer with its recorded cases.
   * - R4
     - A command bench with no cell cannot run in kind analog, so a separate area bench would leave area_ratio failing.
     - serious
     - The bitcell bench holds both 2x2 arrays and reads the boundaries of both leaf cells.
     - Open. The bitcell bench (row area_ratio).
   * - R5
     - Swapping BL and BLB in the leaf's subcircuit line reaches no signed-off block, because arrays were written flat and netgen matches ports by name.
     - serious
     - The array netlist instantiates the leaf subcircuits by position, so the swap puts BL on the lvt drain of M4.
     - The fault "BL and BLB swapped", which fails LVS of array_2x2_5t, and the array netlist test, which shows BL[0] moving from the drain of M2 to that of M4.
   * - R6
     - A bench started from .ic shows a held 1 on a minimum cell at fs that in fact flips after 9.6 ms.
     - serious
     - Benches start from an operating point. Every held figure ends with a retention check, which is a DC solution from the end state with the word lines low. read_bump_mv gives the disturb margin during the pulse.
     - Open. The bitcell bench (rows read_held0, read_held1, write_t0, write_t1 and halfselect_held1) and its test on the minimum cell at fs, which must fail.
   * - R7
     - Mismatch is drawn once when the models load and survives alterparam and reset, so the sizer's Monte Carlo has no spread.
     - serious
     - Each corner deck holds one copy of the cell per sample, and the sizer checks that the copies differ. The margins carry a guard band from schematic against extracted figures.
     - Open. The sizer, its test that fails on equal copies, and its recorded cases.
   * - R8
     - Holding BLB high for the whole time WE is high removes the hold-1 margin of the other cells in the column.
     - serious
     - The BLB driver acts only inside the write pulse of the selected row. Row halfselect_held1 checks a hold-1 cell after back-to-back write-0 cycles on another row.
     - Open. The BLB driver and the bitcell bench (row halfselect_held1).
   * - R9
     - The planned runs add up to 88 CPU minutes, and ten pattern runs with a classic walking 1 on an 8x8 take about 125 CPU minutes alone.
     - serious
     - The budget is 90 CPU minutes with simulations in parallel. One bitcell bench run does a whole sample. The CI pattern list has about 250 operations timed on the extracted 8x8, the 0.6 V pattern runs at tt only, and the full walking 1 runs outside CI.
     - The CI script logs its CPU and wall time and the time of each signoff check. The budget is judged again as each bench arrives.
   * - R10
     - At minimum sizes a thin-cell 5T is 1.20 times the 6T, and 2.4 times with the long M5 of the first probe.
     - serious
     - The area budget of the plan (the architecture plan, Area budget) folds M4 into two gate slots, keeps M5 short enough (about 0.36 um) for a one-gate column and saves 0.07 um more of width by placement. The sizer holds the drawn ratio, and three recorded topologies come before area_ratio may stand unmet.
     - Open. The bitcell bench (row area_ratio) once bitcell_6t is built. Attempt 1 of the three is bitcell_5t as drawn with the starting sizing (M4 in two fingers, M5 0.30 um long). It is 4.130 um wide and 1.030 um tall (4.254 um2) against a 5T budget of 2.94 um2.
   * - m1
     - The specification's wording on BLB contradicts the paper's write description and would make the leaky state hold 1.
     - minor
     - We follow Section II.C of the 5T bitcell paper, which raises BLB to write 0. The datasheet names every state physically.
     - Open. The datasheet.
   * - m2
     - A BLB clamp that returns before WWL falls rewrites a fresh 0 as 1 within a nanosecond.
     - minor
     - BL and BLB hold their write levels until both word lines are low, in the driver and in every bench.
     - Open. The BLB driver and the bitcell and pattern benches.
   * - m3
     - A periphery that clamps BLB low turns a 6T read into a write.
     - minor
     - The 6T arrays get their own precharge of both lines and a differential write driver.
     - Open. precharge_6t, write_driver_6t and the peer rows.
   * - m4
     - The supply current of a 2x2 array is mostly its dummies and periphery, not the addressed cells.
     - minor
     - Leakage is taken per addressed cell from zero-volt sources that the bench inserts.
     - Open. The bitcell bench (row leak_hold1_vs_6t) and the comparison with a simulation of the cell on its own.
   * - m5
     - A failed write prints no figure, and a missing sample does not clearly count as a failure.
     - minor
     - The write figure is the last crossing, or the end of the observation window when the write does not hold.
     - Open. The bitcell bench (rows write_t0 and write_t1).
   * - m6
     - sigma/mean over the absolute mean passes a negative mean with a small sigma.
     - minor
     - A second row per state bounds the mean at 0 or more, and the limit 0.1666666 keeps the bound strict.
     - Open. The bitcell bench. Rows hold_snm0_mc_mean and hold_snm1_mc_mean are in the locked limits.
   * - m7
     - A row with samples and no corners list runs at tt only.
     - minor
     - Every Monte Carlo row lists all five corners.
     - The locked limits, where every row with samples lists tt, ss, ff, sf and fs.
   * - m8
     - A signed snm_gap can pass its maximum by going negative.
     - minor
     - snm_gap_mv is the larger absolute difference of the two methods.
     - Open. The bitcell bench (row snm_crosscheck) and the cross-check test against a hand calculation.
   * - m9
     - The fs corner has the slowest nfet, but bl_swing names only tt and ss.
     - minor
     - A stretch row measures bl_swing at fs too.
     - Open. The column bench (row bl_swing_fs).
   * - m10
     - The default gmin of 1e-12 puts 0.8 pA on every junction, as much as the leakage of M4.
     - minor
     - gmin is 1e-15 in every bench, and every netlist carries junction areas.
     - The signoff configuration sets gmin=1e-15, and the netlists of bitcell_5t and array_2x2_5t carry ad, as, pd and ps. The benches that use gmin are open.
   * - m11
     - A lone leaf cell without taps fails Magic's nwell.4, LU.2 and LU.3.
     - minor
     - Leaf cells are DRC-checked only inside the arrays, in all four orientations. array_2x2_5t places bitcell_5t in R0, MX, MY and R180.
     - DRC of array_2x2_5t, and the note in the README.
   * - m12
     - At 0.6 V and fs a written 0 returns to 1, and BL moves only 25 to 44 mV in 20 ns.
     - minor
     - The 0.6 V stretch rows are measured and printed, and the pattern bench scales its read window with the supply.
     - Open. The bitcell bench (the low_* rows) and the pattern bench (row pattern_0v6).
   * - m13
     - With M1 at 0.84 um the 5T leaks 2.3 times as much as the 6T at tt, against a limit of 0.5.
     - minor
     - Left to the sizer, and the stretch row prints the ratio.
     - Open. The sizer and the bitcell bench (row leak_hold1_vs_6t).

Second review of the plan
-------------------------

The cases from a second review of the plan are entered below as they are worked.

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - status
     - covered by
