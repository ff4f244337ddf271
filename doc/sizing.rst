Bitcell sizing
==============

The 5T cell has no pull-down under QB. In the hold-1 state QB is held low only because M4 leaks more into BLB (at 0 V) than M5 and its drain junction leak into QB. Writing a 0 works the other way. M2 pulls Q low through BL, M4 lifts QB only to about VDD minus its threshold, and M5 must finish lifting QB once Q has fallen. M5 is therefore the device that trades hold-1 stability against the write of a 0. A stronger M5 (wider for its length, or shorter) writes faster but leaks more into QB in hold 1.

Every figure below was measured by the bitcell bench on the extracted array_2x2_5t, with the kit's five process corners at 0.8 V and 27 C and the kit's mismatch models. Since commit 92f19f1 the bench leaves the arrays' write drivers out (section Attempt 8).

Attempts
--------

Three sizings were carried through the whole specification. Each was run with the sizing file of the attempt copied over ``sizing/bitcell_5t.toml``.

.. list-table::
   :header-rows: 1

   * - attempt
     - M1, M2 (nfet_01v8)
     - M3 (pfet_01v8_hvt)
     - M4 (nfet_01v8_lvt)
     - M5 (pfet_01v8_hvt)
     - drawn W x H (um)
     - area (um2)
   * - 1
     - 0.42/0.15
     - 0.42/0.15
     - 0.84/0.15
     - 0.42/0.30
     - 4.130 x 1.030
     - 4.254
   * - 2
     - 0.84/0.15
     - 0.42/0.15
     - 1.68/0.15
     - 0.42/0.25
     - 4.970 x 0.980
     - 4.871
   * - 3
     - 0.64/0.15
     - 0.42/0.15
     - 1.28/0.15
     - 1.20/0.22
     - 5.350 x 0.960
     - 5.136

Sizes are W/L in um. M4 is drawn as two fingers of half its width. The cell width grows with the widths of M1 and M5, and the height is set by the two gate rows.

The worst figure of each row over the five corners (200 runs for the rows with 40 samples) is given below.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - attempt 1
     - attempt 2
     - attempt 3
   * - hold_snm0 (at least 60 mV)
     - 271.6 (sf)
     - 299.5 (sf)
     - 309.1 (fs)
   * - hold_snm1 (at least 60 mV)
     - 117.4 (fs)
     - 118.6 (fs)
     - 138.9 (fs)
   * - hold_snm0_mc (at most 0.1666666)
     - 0.1249 (fs)
     - 0.0707 (sf)
     - 0.0655 (fs)
   * - hold_snm1_mc (at most 0.1666666)
     - 0.1493 (sf)
     - 0.1680 (fs), missed
     - 0.0920 (fs)
   * - hold_snm0_mc_mean, hold_snm1_mc_mean (at least 0 mV)
     - 267.4, 121.3
     - 296.3, 121.7
     - 309.2, 138.9
   * - snm_crosscheck (at most 5 mV)
     - 0.013
     - 0.012
     - 0.012
   * - read_held0 (at least 0 mV)
     - 799.86 (sf, sample 26)
     - 799.91 (sf, sample 11)
     - 799.97 (sf, sample 14)
   * - read_held1 (at least 0 mV)
     - 791.4 (fs, sample 8)
     - 792.5 (fs, sample 27)
     - 794.8 (fs, sample 2)
   * - write_t0 (at most 50 ns)
     - 37 of 200 fail (33 at ss, 4 at fs, 1 at sf)
     - 15 of 200 fail (14 at ss, 1 at sf)
     - 5.72 ns (fs, sample 26)
   * - write_t1 (at most 50 ns)
     - 0.61 ns (fs, sample 8)
     - 0.26 ns (fs, sample 2)
     - 0.49 ns (fs, sample 2)
   * - halfselect_held1 (at least 0 mV)
     - 791.4 (fs, sample 8)
     - 792.5 (fs, sample 27)
     - 794.8 (fs, sample 2)
   * - halfselect_duty (at least 0.9119)
     - 0.954 (fs)
     - 0.917 (fs)
     - 0.975 (fs, sample 38)

A failed write prints the end of the observation window (98.3 ns). In every failed write 0 of the samples above, Q and QB crossed, but the read one precharge interval later did not return 0, because QB was still too low for M1 to pull BL under the read threshold by the strobe. In two samples of attempt 1 the retention check then lost the 0 as well.

Attempt 1 is the starting sizing. It missed write_t0 at ss in 33 of 40 samples and also without mismatch.

Attempt 2 doubled M1, M2 and M4 and shortened M5 to 0.25 um. The write improved but still failed in 14 samples at ss, and the spread of SNM1 at fs rose to 0.1680 of its mean.

Attempt 3 meets every row. The sweep below showed that at a fixed length a wider M5 raises SNM1 at fs and narrows its spread, while the write still finishes. We did not trace this to a model parameter (the kit bins the pfet by width). A width of 1.2 um at 0.22 um gave margin in both directions.

Leakage per addressed cell without mismatch is given below (the ratio row waits for the 6T).

.. list-table::
   :header-rows: 1

   * - attempt
     - leak_q0_pa at tt
     - leak_q1_pa at tt
   * - 1
     - 0.742
     - 0.0168
   * - 2
     - 1.596
     - 0.0735
   * - 3
     - 1.194
     - 0.0493

Sweeps
------

The sweep measures a few figures of one sizing over the same fixed seeds as signoff (sample N is seed N). Each line is one run of ``python3 -m purl_tiles.benches.sweep`` with the changes given against attempt 3, and the figures snm1@fs, write0@ss and halfselect_duty@fs over 40 samples. "Fails" counts the samples past the row's limit.

.. list-table::
   :header-rows: 1

   * - M1, M2 / M4
     - M5
     - SNM1 at fs, nominal (mV)
     - SNM1 sigma/mean at fs
     - write 0 fails at ss
     - least duty limit at fs
   * - 0.84 / 1.68
     - 0.42/0.25
     - 118.6
     - 0.1680
     - 14
     - 0.917
   * - 0.84 / 1.68
     - 0.55/0.25
     - 155.1
     - 0.0981
     - 30
     - 0.989
   * - 0.84 / 1.68
     - 0.64/0.25
     - 162.5
     - 0.0706
     - 32
     - 0.993
   * - 0.84 / 1.68
     - 0.84/0.20
     - 110.1
     - 0.1297
     - 0
     - 0.898
   * - 0.84 / 1.68
     - 0.84/0.22
     - 139.8
     - 0.1172
     - 0
     - 0.968
   * - 0.84 / 1.68
     - 1.00/0.22
     - 142.2
     - 0.0948
     - 0
     - 0.982
   * - 0.84 / 1.68
     - 1.20/0.22
     - 152.7
     - 0.0886
     - 0
     - 0.985
   * - 0.64 / 1.28
     - 0.84/0.20
     - 96.4
     - 0.1733
     - 0
     - 0.863
   * - 0.64 / 1.28
     - 0.84/0.22
     - 125.8
     - 0.1334
     - 1
     - 0.956
   * - 0.64 / 1.28
     - 1.00/0.21
     - 113.9
     - 0.1300
     - 0
     - 0.922
   * - 0.64 / 1.28
     - 1.00/0.22
     - 128.2
     - 0.1128
     - 0
     - 0.949
   * - 0.64 / 1.28
     - 1.20/0.22 (attempt 3)
     - 138.9
     - 0.0920
     - 0
     - 0.975
   * - 0.42 / 0.84
     - 1.20/0.22
     - 113.1
     - 0.1218
     - 2
     - 0.894

A duty limit under 0.9119 means that some sample loses its 1 under back-to-back write-0 cycles in its column, which the row halfselect_duty does not allow.

Because attempt 3 was chosen on the seeds that signoff also uses, its write 0 at ss was run again over 400 samples. None failed, and the slowest took 4.59 ns (sample 174). The same run with M5 at 1.0/0.22 um failed one of 400 (sample 64, BL still at 0.423 V at the strobe).

Area
----

Row area_ratio holds bitcell_5t to at most 1.05 times bitcell_6t, which is 3.910 x 0.960 um (3.754 um2). The 5T may therefore cover 3.941 um2, or 4.105 um of width at the common height of 0.960 um.

Both cells are thin cells of one topology. From left to right they hold the left n column (M2 under M1), the left p column (M3), the gap with the Q and QB pads, the right p column (M5) and the right n column (M6 under M4 in the 6T, the two fingers of M4 in the 5T). Each dimension is a sum of rule values.

.. list-table::
   :header-rows: 1

   * - part of the width
     - rules
     - 6T (nm)
     - 5T (nm)
   * - cell edge to the left n column, with the RWL or WL pad on the edge
     - licon.14 plus half a licon
     - 275
     - 275
   * - left n column
     - width of M2 and M1
     - 420
     - w(M2)
   * - left n column to the left p column
     - difftap.9 plus difftap.8
     - 520
     - 520
   * - left p column
     - width of M3
     - 420
     - w(M3)
   * - pad gap between the p columns
     - licon.9 plus psdm.5a on each side, and a licon
     - 640
     - 640
   * - right p column
     - width of M5
     - 420
     - w(M5)
   * - right p column to the right n column
     - difftap.8 plus difftap.9 in the 6T, lvtn.9 where the lvt M4 faces the hvt M5
     - 520
     - 740
   * - right n column
     - one finger of M4 (half its width) in the 5T
     - 420
     - w(M4)/2
   * - right n column to the cell edge, with the WWL or WL pad on the edge
     - licon.14 plus half a licon
     - 275
     - 275

The height of both cells is two pad pitches, 2 x (270 + 210) = 960 nm, because the Q and QB pads stand one above the other in the pad gap and each keeps poly.2 to the pad of the cell mirrored across its edge. It stays at 960 nm while M5 is at most 0.235 um long and M1 and M3 are at most 0.15 um long.

At the kit minimum the 5T is 4.130 um wide, 220 nm more than the 6T, all of it from lvtn.9. Its area ratio is then 1.056, already over the row, before M5 is made wide enough to hold a 1 at fs and to finish a write of 0 at ss. M4 must be twice as wide as M2, so every nanometre of M2 costs two of cell width.

Attempts on area
~~~~~~~~~~~~~~~~

Five more sizings were carried through ``signoff run signoff/sram.toml``, each with its file in ``sizing/attempts`` copied over ``sizing/bitcell_5t.toml`` at the commit named in the table of runs. Attempt 4 is the area floor of the topology. Attempts 5 and 6 were chosen with the sweeps given after the results, attempt 7 with the sweeps of 400 samples in section Write yield, and attempt 8 after the precharge row joined the arrays (section Attempt 8). Attempts 3 to 7 ran on arrays without dummies or precharge row, attempt 8 on the arrays with both.

.. list-table::
   :header-rows: 1

   * - attempt
     - M1, M2
     - M4 (lvt)
     - M5
     - drawn W x H (um)
     - area (um2)
     - area_ratio
     - worst hold_snm1 (fs)
     - worst write_t0
     - least halfselect_duty (fs)
     - rows 1 to 3 and halfselect_duty
   * - 3
     - 0.64/0.15
     - 1.28/0.15
     - 1.20/0.22
     - 5.350 x 0.960
     - 5.136
     - 1.368
     - 138.9 mV
     - 5.72 ns (fs, sample 26)
     - 0.975 (sample 38)
     - all met
   * - 4
     - 0.42/0.15
     - 0.84/0.15
     - 0.42/0.22
     - 4.130 x 0.960
     - 3.965
     - 1.056
     - 50.7 mV
     - 98.3 ns, window end (ss, sample 22; 6 of 200 fail)
     - 0 (sample 10; 33 of 200 fail)
     - hold_snm1, hold_snm1_mc (0.376), read_held1, write_t0, write_t1, halfselect_held1 and halfselect_duty missed
   * - 5
     - 0.55/0.15
     - 1.10/0.15
     - 1.00/0.22
     - 4.970 x 0.960
     - 4.771
     - 1.271
     - 119.7 mV
     - 98.3 ns, window end (ss, sample 30; 1 of 200 fails)
     - 0.933 (sample 33)
     - write_t0 missed
   * - 6
     - 0.55/0.15
     - 1.10/0.15
     - 1.10/0.22
     - 5.070 x 0.960
     - 4.867
     - 1.297
     - 125.7 mV
     - 23.9 ns (fs, sample 15)
     - 0.963 (sample 32)
     - all met
   * - 7
     - 0.55/0.15
     - 1.10/0.15
     - 1.10/0.22
     - 5.070 x 0.980
     - 4.969
     - 1.324
     - 124.3 mV
     - 21.3 ns (fs, sample 15)
     - 0.962 (sample 22)
     - all met
   * - 8
     - 0.55/0.15 lvt
     - 1.10/0.15
     - 1.10/0.22
     - 5.290 x 0.960
     - 5.078
     - 1.353
     - 121.9 mV
     - 0.97 ns (fs, sample 29)
     - 0.959 (sample 18)
     - all met, with the precharge row in the arrays
   * - 9 (shipped)
     - M1 0.55/0.25 lvt, M2 0.55/0.20 lvt
     - 1.10/0.20
     - 2.00/0.22
     - 6.190 x 1.040
     - 6.438
     - 1.715
     - 137.6 mV
     - 0.61 ns (fs, sample 38)
     - 0.942 (sample 40)
     - all met, with write_read_16x2 and write0_over1_8x8

M1 and M2 are nfet_01v8 in attempts 3 to 7 and nfet_01v8_lvt in attempts 8 and 9. M3 is 0.42/0.15 um in every attempt but 7, where it is 0.42/0.18 um. Attempt 3 is the earlier shipped sizing (section Attempts), run again at commit 0ad0dc9 with the same figures.

Attempt 4 has no hold-1 state left at fs in sample 10 and loses the 1 under write-0 traffic in its column in 33 of 200 runs. Its nominal hold_snm1 at fs is 50.7 mV. The narrow M5 leaks about as much as the minimum M4 can sink (7.6 fA against about 6.7 fA in the device probes), so the floor of the topology fails the rows before it fails row 5. Attempt 5 misses one write of a 0 at ss (sample 30), where BL is still at 0.53 V at the strobe of the read after the write. Attempt 6 gives M5 0.1 um more width and meets every row. It was shipped until the precharge row joined the arrays and is 0.269 um2 (5.2 percent) smaller than attempt 3. The planted single-width M4 still fails hold_snm1 on it (4.2 mV at fs, ``signoff sim signoff/sram.toml bitcell --corner fs --samples 0`` on a copy with the fault's patch applied, commit 912c33f).

The sweeps behind attempts 5 and 6 are given below, with the changes against attempt 3 and the counts of samples past a limit over 40 samples. A sweep measures only the three figures shown, so each chosen sizing was then carried through the whole sign-off.

.. list-table::
   :header-rows: 1

   * - M1, M2 / M4
     - M5
     - SNM1 at fs, nominal (mV)
     - SNM1 sigma/mean at fs
     - write 0 fails at ss
     - least duty limit at fs
   * - 0.42 / 0.84
     - 0.42/0.22
     - 50.7
     - 0.3756
     - 5
     - 0 (33 fail)
   * - 0.64 / 1.28
     - 0.90/0.22
     - 127.3
     - 0.1458
     - 2
     - 0.890 (1 fails)
   * - 0.55 / 1.10
     - 1.00/0.22
     - 119.7
     - 0.1212
     - 1
     - 0.933
   * - 0.60 / 1.20
     - 1.00/0.22
     - 124.7
     - 0.1250
     - 0
     - 0.938
   * - 0.55 / 1.10
     - 1.10/0.22
     - 125.7
     - 0.0967
     - 0
     - 0.963
   * - 0.50 / 1.00
     - 1.20/0.22
     - 124.6
     - 0.1327
     - 1
     - 0.943

The sizings at 0.60 / 1.20 with M5 1.0 um and at 0.55 / 1.10 with M5 1.1 um have the same drawn width (5.070 um), because M4 follows M2 and so a nanometre of M2 costs two of cell width. The second has the larger margins and was chosen. The 0.50 um column fails a write at the same width. M1 and M2 discharge BL in the read after a write, so a narrower column needs a still stronger M5.

A cell that meets rows 1 to 3 thus needs about 1.1 um of M5 at 0.22 um and M1 and M2 of about 0.55 um, 1.12 um more width than the floor of attempt 4.

Write yield over 400 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows hold every sample of 40 fixed seeds. A sweep of 400 samples of write 0 at ss and fs is a score, not a gate, and it shows how much margin each sizing keeps beyond those 40. A write that is missed prints the end of the window (98.3 ns).

.. list-table::
   :header-rows: 1

   * - sizing
     - drawn W x H (um)
     - write 0 missed at ss
     - write 0 missed at fs
     - slowest write 0 at fs that counts
   * - attempt 3
     - 5.350 x 0.960
     - 0 of 400
     - 0 of 400
     - 16.1 ns (fs, sample 174)
   * - attempt 6
     - 5.070 x 0.960
     - 1 of 400 (sample 306)
     - 2 of 400 (samples 122 and 306)
     - not printed (the sweep gives the largest figure, a miss)
   * - attempt 6 with M1 and M2 at 0.60 um, M4 at 1.20 um, M5 at 1.0/0.22 um
     - 5.070 x 0.960
     - 1 of 400 (sample 99)
     - 0 of 400
     - 10.8 ns (fs, sample 397)
   * - attempt 6 with M3 at 0.42/0.22 um
     - 5.070 x 0.980
     - 2 of 400 (one is sample 176)
     - 0 of 400
     - 9.9 ns (fs, sample 75)
   * - the two changes above together
     - 5.070 x 0.980
     - 3 of 400 (one is sample 72)
     - 0 of 400
     - 11.5 ns (fs, sample 75)
   * - attempt 7 (attempt 6 with M3 at 0.42/0.18 um)
     - 5.070 x 0.980
     - 1 of 400 (sample 306)
     - 0 of 400
     - 28.6 ns (fs, sample 122)

At fs the cell of attempt 6 is not written in samples 122 and 306 (Q and QB have not crossed when the word lines fall, or cross back after), so a weaker M3 (longer) or a stronger M2 (wider) removes these misses. At ss in sample 306 the write completes (crossing 9.8 ns after the word lines rise, and the retention check holds the 0), but BL is still at 0.667 V at the strobe of the read one precharge interval later, because M5 lifts QB slowly at ss and M1 then conducts weakly. A wider M5 helps there, which attempt 3 has and which costs width. M3 cannot be made longer than 0.15 um without lifting the QB pad row, because the pad row above the M1 and M3 gate line is set by licon.14 and poly.2, so every length of M3 over 0.15 um costs 20 nm of height. The pfet_01v8_hvt at 0.42 um changes smoothly from L = 0.15 to 0.25 um in the device probes, so attempt 7 does not sit on a broken bin.

Attempt 7 was carried through the whole sign-off and meets every row (table of attempts above). It is not shipped, because it is larger than attempt 6 and both meet rows 1 to 3 over the fixed seeds. These sweeps ran on the arrays before their precharge row. With the precharge row's load on BL, every recorded sizing misses writes of 0 at ss within 200 samples and the shipped one fails row write_t0 (design note Arrays, section The precharge row's load), which the pending list holds.

Attempt 8
~~~~~~~~~

With the precharge row in the arrays, BL carries the drains and gate overlap of the 4.32 um precharge device, and every sizing up to attempt 7 misses writes of 0 at ss within the fixed seeds. The write completes, but the read one precharge interval later is too slow. M4 lifts QB only to about VDD less the lvt threshold, M5 is slow at ss, and M1 therefore conducts weakly (design review R1, design note Arrays, section The precharge row's load). Attempt 8 draws M1 and M2 as nfet_01v8_lvt. With QB at about VDD less the lvt threshold an lvt M1 still conducts well, and the lvt M2 also pulls Q down faster in the write. Over 200 samples with the precharge row it misses no write of 0 at ss or fs (slowest 0.58 ns at ss and 1.04 ns at fs), where attempt 6 misses 8 at ss and attempt 3 misses 5.

The lvt left column costs lvtn.9 on the left gap as well (0.74 um from the lvt gates to the hvt M3 against 0.52 um), so the cell is 220 nm wider, 5.290 x 0.960 um and an area ratio of 1.353. It costs leakage too. In hold 1 the lvt M1 is off with VDD across it, and the means of leak_ratio_q1 rise to 11.79 at tt, 10.79 at ss, 7.75 at ff, 6.95 at sf and 0.28 at fs, against 1.01, 2.15, 0.22, 0.56 and 0.05 with attempt 6 on the same arrays. Row leak_hold1_vs_6t is a stretch row, and rows 1 to 3 are the specification's, so attempt 8 was shipped as the smallest attempt that met rows 1 to 3 with the precharge row in place, until the read after a write of 0 on the 16-row column and on the 8x8 array replaced it (section Attempt 9). Every planted fault is caught on it (right access single width fails hold_snm1 at 0.0000006 mV at fs).

With blb_driver placed in the 5T arrays (commit dce05ba) array_2x2_5t gained 30 devices, and a Monte Carlo run of the bitcell bench took 20.6 CPU seconds against 14.9 before, because each of its sixteen deck loads sets up every device's mismatch. The bench therefore leaves the write drivers of both arrays out of its copy of the netlist (``without_drivers`` in ``purl_tiles/benches/rewrite.py``, commit 92f19f1): with WE low they reach the cell only through the bit lines, which the bench drives itself. It checks that it took out exactly the driver's devices for each column, 15 for each column of array_2x2_5t at that commit (18 with the driver drawn across the column, commit f827a62) and 6 for each of array_2x2_6t. With the drivers in and out, every nominal figure of the bench at the five corners agrees within 0.03 percent, but for the 6T's leakage at ss (1.7 percent, 0.1 fA) and snm_gap_mv at ss (0.0001 mV) (``signoff sim signoff/sram.toml bitcell --samples 0`` against ``.ci/run`` at commit dce05ba). A Monte Carlo run now takes 16.0 CPU seconds (fs, sample 1, under Python's process timer). The kit draws mismatch device by device in netlist order, so without the drivers the 5T's samples are those of the arrays before the driver row, and the least halfselect_duty_max is again 0.9586 (fs, sample 18). The 6T's samples changed with its own driver's, and the means of leak_ratio_q1 are 10.75 at tt, 10.67 at ss, 6.92 at ff, 6.40 at sf and 0.24 at fs (``.ci/run`` at commit 92f19f1). Every row of the bitcell bench stays met.

Attempt 9
~~~~~~~~~

Attempt 8 passes write_t0 on the 2x2 array's short bit line, but at ss with mismatch it misses write_read_16x2 on the 16-row column and write0_over1_8x8 on the 8x8 array, where it reads 67 of 2560 bits written 0 over 1 as 1 (``signoff sim signoff/sram.toml write0_over1 --corner ss --samples 40`` at commit 1725d9b). When the word lines fall, M4 (a source follower, whose current falls to about 1 nA with QB at 0.35 V at ss) and the slow hvt M5 have lifted QB only to about 0.5 V. In the read that follows, Q rises to about 0.2 V (in two failing samples of the sizings below, probed with QB and Q saved), so M2 (gate at VDD, source at Q) and M1 (gate at QB) both work near their threshold, and BL is not low enough at the strobe.

The kit's lvt nfet carries more at a low gate when it is longer, and attempt 9 takes that lever on three devices. The currents below are channel currents of one 0.55 um device at ss, from a probe that is not kept, but where another source or corner is named.

- M1 at 0.25 um. With its gate at 0.54 V it carries 145 nA against 50 nA at 0.15 um (the device probes), and it lifts the cell to 1.040 um.
- M2 at 0.20 um. With its gate at VDD and Q at 0.2 V it carries 152 nA against 83 nA. It shares the left column with M1 and costs no height beside a 0.25 um M1.
- M4 at 0.20 um, the same length in the right column's gate slots. As a follower with QB at 0.35 V it carries 1.5 nA against 0.96 nA, so QB stands higher when the word lines fall. With QB near 0 at fs it leaks as much into BLB (7.5 against 7.4 fA), so the hold-1 state keeps its sink.
- M5 at 2.0/0.22 um, which lifts QB after M4 has stopped. It costs 0.9 um of width.

Other sizings were tried at ss over the 40 samples, each built and extracted in a copy of the sources with only the sizing file changed. Of those no larger than attempt 9, every one with M2 and M4 at 0.15 um, with M1 at 0.20 um, with M2 and M4 at 0.20 um and M5 under 2.0 um, or with M1, M2 and M4 at 0.25 um and M5 under 1.6 um misses write_read_16x2 or write0_over1_8x8, and M1 alone at 0.30 um does not make up for a 1.1 um M5. With M1, M2 and M4 all at 0.25 um and M5 at 1.6 um (6.137 um2) both rows are met over the fixed samples, but with seed 7717 the array read one bit written 0 over 1 as 1 in its first 43 samples at ss, where attempt 9 reads all 6400 bits of 100 samples with the right value (design note Pattern test). Attempt 9 is the smallest sizing tried that meets every row over the fixed samples and reads no bit wrong over that second seed.

On its own arrays (``.ci/run`` at commit 623becf) attempt 9 meets every row of the specification and of the project at the five corners with 40 samples, but area_ratio (1.715), which stays out of reach. Its worst figures are hold_snm1 137.6 mV (fs), hold_snm1_mc 0.1085 (fs), write_t0 0.61 ns (fs, sample 38), halfselect_duty 0.942 (fs, sample 40) and write_read_16x2 393.8 mV (fs, sample 37). The means of leak_ratio_q1 are 5.53 at tt, 10.39 at ss, 2.04 at ff, 1.97 at sf and 0.21 at fs, against 10.75, 10.67, 6.92, 6.40 and 0.24 with attempt 8, because the longer M1 leaks less.

The planted fault right access single width fails row 1 on this cell through its Monte Carlo part. With M4 a standard nfet at M2's width, hold_snm1_mc at fs is 0.4280 (at most 1/6), with a mean SNM1 of 74.3 mV, a sigma of 31.8 mV and a least sample of -0.16 mV. The nominal part is met (SNM1 at fs 78.0 mV against 137.6 mV without the fault), because the 2.0 um M5 leaks less into QB than the 1.1 um M5 of attempt 8. The faulted cell also loses its 1 under write-0 traffic in its column at fs without mismatch (halfselect_duty_max 0.8326 against at least 0.9119), so the fault's second entry fails the nominal row halfselect_duty_nominal.

Other topologies
~~~~~~~~~~~~~~~~

Three other arrangements were worked through from the rule values. None was drawn, because each has an area floor above that of the thin cell.

- M4 at the left edge, with the M1 and M2 column between it and the hvt columns. This removes lvtn.9, and the p column of M5 ends the cell against its mirrored neighbour (135 nm to the edge). The RWL pad then has to stand in the gap between M4 and the M1 and M2 column, 750 nm wide (poly.8 endcap of M4, poly.2, half a pad, licon.14 and half a licon). QB has to reach M4 from the M1 and M3 gate line through a second pad in the same gap, and the li from that pad to the middle contact of M4 has to clear the li of the RWL pad, which lifts that contact to 580 nm and the cell to 1.010 um. The floor is 4.000 x 1.010 um (4.040 um2), a ratio of 1.076.
- The pad gap merged with the lvtn.9 gap, so that M3 and M5 stand side by side (270 nm apart) and the pads sit in one 795 nm gap before M4 (lvtn.9 would allow 740 nm, but the pads keep licon.9 to M5 and poly.2 to the endcaps of M4). This saves 315 nm of width, but Q must then cross the column of M5 between its VDD and QB contacts. There is no room for an li track there, and both met2 tracks that 0.960 um allows carry the word lines (a line with a via1 on it needs 260 nm plus 140 nm of space). Crossing in poly under M3 instead needs a pad in the 520 nm gap between the n and p columns, where a pad needs 595 nm, and lifts the cell to at least 0.940 um with a 0.15 um M5. No sizing that holds a 1 at fs fits.
- M5 folded into both gate slots of its column. The kit bins pfet_01v8_hvt by finger width, so two 0.42 um fingers at 0.22 um leak as two narrow devices (7.6 fA each at fs, against 1.8 fA for one 0.84 um device in the device probes), and the QB contact between the fingers, which must reach the QB pad under the VDD contact on the top edge, lifts the cell to at least 1.080 um.

Row area_ratio therefore stands unmet. Its best figure among the attempts that met rows 1 to 3 on the arrays without periphery is 1.297 (attempt 6), with the precharge row in place 1.353 (attempt 8), and with the read after a write of 0 on the 16-row column and the 8x8 array 1.715 (attempt 9, shipped). The limit stays at 1.05.

The 6T peer
-----------

The peer is the 6T cell that row area_ratio compares the 5T with. It is drawn by the same thin-cell code as bitcell_5t (one n column on each side, two p columns in one n-well strip, the Q and QB pads between the p columns). The right n column holds M6 in the lower gate slot, where its gate shares the Q line of M5, and M4 in the upper slot. Both access gates reach one met2 word line WL.

Every device is at the kit minimum (0.42/0.15 um, nfet_01v8 pull-downs and access devices, pfet_01v8_hvt pull-ups), and no peer row fails there, so no device was made larger. The drawn cell is 3.910 x 0.960 um (3.754 um2). Its width and height are the sums of rule values given in the test of the cell geometry.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - peer_snm0 and peer_snm1 (at least 60 mV)
     - 345.0
     - 347.9
     - 341.7
     - 236.3
     - 271.8
   * - peer_read_held0 and peer_read_held1 (at least 0 mV)
     - 800.0
     - 800.0
     - 800.0
     - 800.0
     - 800.0
   * - peer_write0 (at most 50 ns)
     - 0.56
     - 1.74
     - 0.27
     - 0.17
     - 11.82
   * - peer_write1 (at most 50 ns)
     - 0.57
     - 1.75
     - 0.28
     - 0.17
     - 11.81

Both states give the same SNM because the extracted cell is symmetric in its devices and the parasitics are capacitances only. The peer's read holds both bit lines at VDD through the 10 us word-line pulse. This is the hardest case of a read with both lines precharged, because a line that floats can only fall and so eases the disturb. The write is slowest at fs, which has the slowest nfet. The peer's hold, read and write figures are taken at the nominal points only, because no row reads them in a Monte Carlo sample.

The leakage ratio row (leak_hold1_vs_6t, a stretch row) compares the 5T storing 1 with the mean of both 6T states in the same sample. Means over 40 samples with the 5T of attempt 3 are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - leak_q1_pa, 5T storing 1
     - 0.088
     - 0.032
     - 0.426
     - 0.727
     - 0.017
   * - peer_leak_pa, 6T
     - 0.093
     - 0.008
     - 0.886
     - 1.924
     - 0.273
   * - leak_ratio_q1 (at most 0.5)
     - 1.98
     - 4.34
     - 0.96
     - 0.93
     - 0.07

The row is met only at fs. At ss the peer's minimum nfets leak very little, while the 5T's lvt M4 still carries the leakage of the M5 pull-up and of its drain junction. With attempt 6 the means of leak_ratio_q1 were 0.958 at tt, 1.888 at ss, 0.210 at ff, 0.560 at sf and 0.046 at fs (the run of attempts 4 to 6), so the row was met at ff and fs. With the shipped attempt 8 it is met only at fs (section Attempt 8).

Sizer
-----

The sizer (``python3 -m purl_tiles.sizer``) searches the sizing of bitcell_5t for the least drawn area and the least hold-1 leakage that meet the rows of the bitcell bench and the two project rows that the arrays add (halfselect_duty and write_read_16x2). Unlike the sections above, its tiers 2 and 3 measure schematic figures on a model of the column, and tier 4 measures the candidate's own extracted arrays.

Search space
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - variable
     - range (every value on the 5 nm grid)
   * - type of the left column (M1 and M2)
     - nfet_01v8 or nfet_01v8_lvt
   * - width of the left column (M4 is twice as wide, drawn as two fingers of this width)
     - 0.42 to 0.84 um
   * - length of M1, M2, M3, M4 and M5, each
     - 0.15 to 0.35 um
   * - width of M3 and of M5
     - 0.42 to 1.2 um

The two objectives are the drawn boundary area of bitcell_5t, which the geometry code gives without a simulation, and leak_ratio_q1 at tt without mismatch. Optuna's NSGA-II sampler (Optuna 5.1.0) drives the search in generations of 16 trials with a fixed seed. The first generation starts from attempts 6, 7 and 8 and from attempt 8 with a 0.25 um M1 (the lever of the device probe on the pull-down at a low gate). Every row is passed to Optuna as a constraint with its violation scaled (100 mV, 50 ns or 0.1 of the duty limit), so that a trial that misses a row still returns its area and leakage.

Tiers
~~~~~

A trial stops at the first tier it fails, and every trial is written as a case in ``tests/cases/sizer`` with its sizing, the last tier it passed, the reason it was refused, its drawn width and height, its figures at the five corners, the hold SNM of state 1 of the planted single-width fault for its sizing, and the generation, deck and place it was simulated in.

1. Geometry and grid screen. The geometry code gives the cell's width and height or refuses a cell that cannot be drawn. The grid screen then runs the on-current (|VGS| = |VDS| = 0.8 V) and off-current (VGS = 0) of every device size of the trial, as the schematic gives it and as it is drawn (M4 once at twice the left width and once as a finger), and of its neighbours one grid step (5 nm) away in W and in L, at the five corners. A size is refused where a step moves the on-current by more than 1.25 times or the off-current by more than 2 times at any corner, or where the model fails. This refuses pfet_01v8_hvt at W = 0.42 um and L = 0.4 um, where the on-current at ss jumps 20 times against W = 0.425 um, and accepts L = 0.3 um (test). The kit's bin edges make some single points jump too: nfet_01v8_lvt at W = 0.42 um between L = 0.18 and 0.185 um (1.28 times at ss), and pfet_01v8_hvt between L = 0.15 and 0.155 um at some widths.
2. Nominal figures at the five corners on the schematic cell with a lumped 16-row column. The column holds the addressed cell, the access devices of the 15 other cells of BL and BLB (storing 1, the hard case for reading a 0), precharge_5t as the geometry code draws it for the cell's width, the column's blb_driver from its sizing file, and the wire of BL and BLB as capacitors to VSS (7.57 and 6.63 fF, the coupling of the extracted array_16x2_5t, scaled with the cell's height). The cell carries the wiring of Q and QB as capacitors to VSS (0.585 and 0.778 fF, what extraction gives a cell of the shipped array_16x2_5t, scaled with the cell's width). The write of each value goes through the driver with the cycle of ``timing.py`` and is read back one precharge interval after WE falls, so that write_t0, write_t1 and write_read_16x2 are all judged on the 16-row column (design review S1). The hold SNM of both states comes from the butterfly, the read disturb from the DC solution with RWL high and BL held at VDD followed by the retention check, the half-select duty limit and held level from the forced-QB sweeps of the bitcell bench, and the hold-1 leakage from a continuation into state 1.
3. Mismatch copies. Each corner's decks hold eight copies of the candidate each, and deck k draws its mismatch with seed 1001 + k, so a copy is known by its deck and place (design review m16). The sizer checks that the copies of a deck differ (no two within 1e-6 of each other in either hold SNM) before it scores them. A row on a figure that takes two values (a held level, a write time) passes only when no copy misses it. A continuous row judged on the worst sample passes only when its mean less 3 sigma meets the limit. The margin of write_read_16x2 saturates near 415 mV once BL is discharged, so its sigma is taken on the read's delay after the write of 0 instead (RWL at 50 percent to BL at VDD/2 less the read margin), whose mean plus 3 sigma must lie within the 40 ns strobe. The search itself runs the first stage of this tier on every trial that passes tier 2: 24 copies at ss (seed 2001), the corner where the shipped cells fail. The full tier takes 240 copies a corner, at ss, fs, sf, tt and ff in that order, and stops at the first corner that fails.
4. The candidate's arrays built from its sizing in a copy of the sources, extracted by signoff, and run through ``signoff sim signoff/sram.toml bitcell write_read --samples 0``: the read after a write on the extracted 16-row column at the five corners, the write recovery at ss, and the guard band of each schematic figure (extracted less schematic). A sizing is shipped only after a whole ``signoff run`` of its copy.

The plan put every trial of a generation into one deck a corner. A deck's trials share every analysis's steps, so a trial that is hard to solve slows the others, and with the planted fault's loop closed a deck of seven trials took 145 s against about 25 s for the same trials in decks of their own (fs, schematic, while the sizer was written at commit 5448770). The fault's cell now keeps its loop open on the sweep node, and the sizer puts four trials in a deck a corner, which loads the models once for every four trials and fills the eight cores.

A DC analysis that follows a transient in the same load finds every cell leaking about 10 fA more when the transient was the load's first analysis (the 6T peer at ss: 18 fA against 6.6 fA in a deck of its own). The DC analyses therefore come first in every deck.

The recorded search
~~~~~~~~~~~~~~~~~~~

``python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1`` (``make sizer``), run on the sources of commit 5448770, wrote the 320 cases in ``tests/cases/sizer``. It took 2952 s of wall time and 20370 s of CPU time on eight cores, about 390 trials an hour (56 a CPU hour).

.. list-table::
   :header-rows: 1

   * - outcome
     - trials
   * - refused by the grid screen (pfet_01v8_hvt at L = 0.15 to 0.185 um and some widths, nfet_01v8 at L = 0.185 um, nfet_01v8_lvt at W = 0.42 um and L = 0.18 um)
     - 22
   * - refused at tier 2 by write_t0 and write_read_16x2, the read after the write of 0 (all at ss, 14 of them at sf and 7 at tt too)
     - 49
   * - refused at tier 2 by halfselect_duty and halfselect_held1 (at fs), two of them by hold_snm1 too
     - 13
   * - refused by the screen of tier 3 (24 copies at ss), every one by the read after the write of 0 (one of them only by the read's delay with its sigma margin)
     - 57
   * - passed the screen of tier 3
     - 179

The screen refuses the three attempts that keep today's topology: attempt 6 and attempt 7 miss the write of 0 in 4 of 24 copies at ss, and attempt 8, the shipped cell of that time, in 2 of 24 (cases trial_0000 to trial_0002). The lever of the device probe (attempt 8 with M1 0.25 um long, trial_0003) passes the screen at 5.502 um2 and leak_ratio_q1 7.54.

.. image:: sizer_front.png

The plot (``python3 -m purl_tiles.sizer front --plot doc/sizer_front.png`` at commit 5448770) gives every simulated trial by its area and its nominal leak_ratio_q1 at tt, marked by the last tier it passed. The dashed line is the shipped cell's 5.078 um2. The front of the trials that passed the screen is below. The widths and heights are in um, and a point's name gives the left column's type, then the left width, L1 to L5, W3 and W5 in nm.

.. list-table::
   :header-rows: 1

   * - trial
     - point
     - cell
     - area (um2)
     - leak_ratio_q1 at tt
     - SNM1 at fs (mV)
     - least duty limit
     - fault SNM1 at fs (mV)
   * - 217
     - svt_530_210_275_215_255_195_445_835
     - 4.790 x 1.070
     - 5.1253
     - 3.20
     - 84.1
     - 0.9257
     - 32.1
   * - 319
     - svt_535_185_260_200_160_200_470_1035
     - 5.025 x 1.020
     - 5.1255
     - 2.27
     - 98.9
     - 0.9558
     - 0.0
   * - 314
     - svt_535_185_250_200_160_200_555_1035
     - 5.110 x 1.010
     - 5.1611
     - 2.27
     - 98.3
     - 0.9544
     - 0.0
   * - 302
     - svt_530_185_275_215_255_195_555_835
     - 4.900 x 1.070
     - 5.2430
     - 2.06
     - 84.1
     - 0.9252
     - 32.1
   * - 250
     - svt_730_185_250_200_160_195_555_990
     - 5.455 x 1.010
     - 5.5095
     - 0.875
     - 106.0
     - 0.9670
     - 0.0
   * - 288
     - svt_730_185_250_200_215_200_555_1035
     - 5.500 x 1.010
     - 5.5550
     - 0.874
     - 113.5
     - 0.9724
     - 0.2
   * - 259
     - svt_730_185_260_215_190_200_445_1035
     - 5.390 x 1.040
     - 5.6056
     - 0.874
     - 113.5
     - 0.9728
     - 0.0
   * - 229
     - svt_730_185_260_200_255_200_445_1035
     - 5.390 x 1.070
     - 5.7673
     - 0.874
     - 113.5
     - 0.9718
     - 23.4
   * - 317
     - svt_775_185_260_200_255_200_445_1025
     - 5.470 x 1.070
     - 5.8529
     - 0.714
     - 115.8
     - 0.9738
     - 19.4
   * - 308
     - svt_775_185_320_200_255_200_445_1035
     - 5.480 x 1.080
     - 5.9184
     - 0.714
     - 116.4
     - 0.9750
     - 20.0
   * - 297
     - svt_775_185_310_285_255_200_470_1025
     - 5.495 x 1.160
     - 6.3742
     - 0.714
     - 113.7
     - 0.9710
     - 16.9

Every point of the front has an nfet_01v8 left column, a long access device M2 (0.25 to 0.32 um) and an M1 of 0.185 to 0.21 um, which lifts the cell to 1.01 to 1.16 um. The planted single-width fault stays under 60 mV of hold SNM1 at fs on every point, so hold_snm1 would still catch it. The leakage falls by a factor of 5 to 22 against attempt 8 (16.04 in its case), but no point of the front reaches the shipped cell's 5.078 um2.

Tiers 3 and 4 on the front
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m purl_tiles.sizer copies CASE --copies 240 --seed 1001`` and ``python3 -m purl_tiles.sizer extract CASE`` ran on the three smallest distinct points, on the sources of commit 5448770.

.. list-table::
   :header-rows: 1

   * - trial
     - tier 3 at ss (240 copies)
     - write_read_16x2 extracted, nominal (mV)
     - guard band, extracted less schematic
     - write recovery at ss (ns)
   * - 319
     - copy 9 misses the write of 0 (-39.9 mV)
     - 402.4 (fs) to 421.2 (sf)
     - SNM1 -17.9 mV at fs and -16.3 mV at ss, SNM0 -16.2 mV at sf, duty limit -0.030 at fs, leak_ratio_q1 +0.016 at tt
     - 5
   * - 217
     - one copy misses the write of 0
     - 402.5 (fs) to 421.0 (sf)
     - SNM1 -6.7 mV at fs, SNM0 -19.7 mV at sf, duty limit -0.018 at fs; the extracted duty limit at fs is 0.9073, under the row's 0.9119
     - 5
   * - 250
     - one copy misses the write of 0
     - 403.8 (fs) to 422.1 (sf)
     - SNM1 -16.3 mV at fs, SNM0 -6.0 mV at sf, duty limit -0.021 at fs
     - 5

The write times of the guard band differ by definition (the bitcell bench writes with 0.1 ns edges on the 2x2 array's short bit line, tier 2 through the driver with 1 ns edges), so they are not a band, and the schematic gives about 0.5 ns more for the write of 1. A write recovery of 5 ns is the least delay of the recovery deck at which BL is precharged to 90 percent, so each of these cells recovers as soon as BL does, as attempt 8 does (5 ns, ``signoff sim signoff/sram.toml write_read --corner ss,tt --samples 0`` at commit 5448770).

Tier 3 of trial 319 was run again with seed 5001 (design review S4). Again one copy of 240 misses the write of 0 at ss (copy 19, 23.3 mV), against copy 9 with seed 1001.

Trial 319 was then run on its own extracted arrays with 40 samples at ss and fs (``signoff sim signoff/sram.toml write_read --corner ss --samples 40`` and ``bitcell --corner fs,ss --samples 40`` in the sizer's copy of the sources). write_read_16x2 misses 2 of 40 samples at ss (-128.7 mV, sample 8), against 6 of 40 for attempt 8. At fs it loses the held 1 under back-to-back write-0 cycles in 11 of 40 samples (halfselect_held1 -800 mV, halfselect_duty down to 0.7373 in sample 5), and the sigma over mean of SNM1 is 0.1943 against 1/6. The mean of leak_ratio_q1 at ss is 3.08. Tier 3 stopped at ss, where the copy missed, so it never reached fs, and the guard band of the duty limit at fs (-0.03) lies under the margin that tier 2 leaves (0.9558 against 0.9119).

The shipped sizing
~~~~~~~~~~~~~~~~~~

The rule for a new sizing was a point of the front that, after extraction at the five corners and 40 seeds, meets rows 1 to 3 and every project row that attempt 8 meets, misses write_read_16x2 in no more samples at ss than attempt 8, and is no larger than 5.078 um2, with the least hold-1 leakage. No point qualified, so attempt 8 stayed until attempt 9 replaced it. Attempt 9 was not found by the sizer but by the runs of section Attempt 9, and its 2.0 um M5 lies outside the sizer's space (M5 at most 1.2 um wide), which the pending list holds. Every point of the front is larger than 5.078 um2, by 0.9 percent for trials 217 and 319. The three attempts at or under that area (6, 7 and 8) fail the screen of tier 3 at ss. Trial 319 would also miss halfselect_held1, halfselect_duty and hold_snm1_mc at fs, which attempt 8 meets.

Two weaknesses of the sizer were found on the way, and both make the schematic tiers kinder than extraction.

- The schematic draws M4 as one device of twice the left width, and the layout as two fingers of the left width. With two fingers in the lumped deck at ss, attempt 8's SNM1 falls from 247.9 to 239.1 mV and the delay of the read after the write of 0 rises from 5.42 to 6.71 ns, and trial 319's SNM1 falls from 240.4 to 224.9 mV (a deck of each sizing at ss without mismatch, at commit 5448770). This is about the guard band that tier 4 measures for SNM1.
- Tier 3's copies miss the write of 0 at ss less often than signoff's samples: attempt 8 misses in 1 of 40 copies (seed 1001) and 2 of 24 (seed 2001) against 6 of 40 samples extracted, and trial 319 in 1 of 240 against 2 of 40.

A next search should write M4 as the layout draws it and carry the measured guard band of SNM1 and of the duty limit into tier 2.

Still open
----------

- Row area_ratio is missed. The shipped cell (attempt 9) is 6.438 um2 against a 5T budget of 3.941 um2, a ratio of 1.715. The floor of the thin-cell topology is 1.056 and fails the hold rows, and the other topologies of section Area have higher floors. No sizing under 6.438 um2 that was tried reads back every 0 written over a 1 at ss over both the fixed samples and the samples of seed 7717 (section Attempt 9).
- The shipped cell's lvt M1 leaks in hold 1, and the mean of leak_ratio_q1 is 10.39 at ss and 5.53 at tt (section Attempt 9). The sizer's front leaks 5 to 20 times less, but its smallest point misses the half-select rows at fs after extraction (section Sizer), and no point of it was run on the 8x8 array.
- At 0.6 V the cell misses the stretch row low_write0 at every corner. At ss and sf the cell is not written while the word lines are high, and at tt, ff and fs the read 40 ns after RWL leaves BL at 0.50 to 0.57 V.
- The sizer's space does not hold the shipped cell (section Attempt 9), which stands in the pending list. The planted single-width M4 meets hold_snm1 on the shipped cell and fails row 1 through hold_snm1_mc at fs (0.4280).

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - commit
   * - attempt 3, every row and the fault
     - ``make && signoff run signoff/sram.toml``
     - 283b583
   * - attempts 1 and 2
     - ``cp sizing/attempts/bitcell_5t_attemptN.toml sizing/bitcell_5t.toml && make && signoff run signoff/sram.toml --only pex,spec``
     - 956ac59
   * - sweeps
     - ``python3 -m purl_tiles.benches.sweep --tag TAG --set DEVICE.FIELD=VALUE ... snm1@fs write0@ss halfselect_duty@fs``, and ``--seeds 400 write0@ss`` for the two runs of 400 samples
     - b7c7f5d
   * - the 6T peer, area_ratio and the leakage ratio
     - ``make && signoff run signoff/sram.toml``
     - 0ad0dc9
   * - attempts 4, 5 and 6
     - ``cp sizing/attempts/bitcell_5t_attemptN.toml sizing/bitcell_5t.toml && make && signoff run signoff/sram.toml``
     - 6f1f17f
   * - sweeps of section Area
     - ``python3 -m purl_tiles.benches.sweep --tag TAG --set DEVICE.FIELD=VALUE ... snm1@fs write0@ss halfselect_duty@fs``
     - a23f93a
   * - sweeps of 400 samples (section Write yield)
     - ``python3 -m purl_tiles.benches.sweep --tag TAG --seeds 400 --set DEVICE.FIELD=VALUE ... write0@ss write0@fs``
     - 978e409
   * - attempt 7
     - ``cp sizing/attempts/bitcell_5t_attempt7.toml sizing/bitcell_5t.toml && make && signoff run signoff/sram.toml``
     - 978e409
   * - attempt 8
     - ``cp sizing/attempts/bitcell_5t_attempt8.toml sizing/bitcell_5t.toml && make && signoff run signoff/sram.toml``
     - 90eb870
   * - attempt 6 on the arrays with the precharge row
     - ``make && signoff run signoff/sram.toml``
     - 61a68c4
   * - sweep of 200 samples of attempt 8 with the precharge row
     - ``python3 -m purl_tiles.benches.sweep --tag TAG --seeds 200 --set M1.type=nfet_01v8_lvt --set M2.type=nfet_01v8_lvt write0@ss write0@fs``
     - 4b0f8f6
   * - attempt 8 on the 8x8 array (write0_over1_8x8)
     - ``signoff sim signoff/sram.toml write0_over1 --corner ss --samples 40``
     - 1725d9b
   * - the sizings tried for attempt 9
     - ``signoff sim signoff/sram.toml write_read write0_over1 --corner ss --samples 40`` in copies of the sources with ``sizing/bitcell_5t.toml`` changed
     - 1725d9b
   * - the sizings of attempt 9 and of 6.137 um2 with a second seed
     - ``signoff sim signoff/sram.toml write0_over1 --corner ss --samples 100 --seed 7717`` in the same copies
     - 1725d9b
   * - attempt 9, every row, and the faults
     - ``.ci/run`` on a fresh clone
     - 623becf
   * - the single-width M4 on attempt 9 (hold_snm1 and halfselect_duty_max at the five corners)
     - ``.ci/run`` on a fresh clone, the run folders of the two faults under build/signoff/sram/faults
     - 623becf
   * - the single-width M4 on attempt 9 (hold_snm1_mc, its mean, sigma and least sample at fs)
     - ``make views && signoff sim signoff/sram.toml bitcell --corner fs --samples 40`` in a copy with tests/faults/right_access_single_width.patch applied
     - 87dbcfd
   * - the single-width M4 on attempt 9 (hold_snm1_mc at the five corners, 0.4280 at fs)
     - ``.ci/run`` on a fresh clone, the run folder of the fault right_access_single_width under build/signoff/sram/faults
     - 9226a1c
   * - the currents of one device (section Attempt 9)
     - ngspice operating points of one nfet_01v8_lvt, 0.55 um wide, with the kit's sky130.lib.spice at ss and fs, not kept
     - none
   * - the sizer's search (section Sizer)
     - ``python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1``
     - 5448770
   * - tiers 3 and 4 of the front, and trial 319 again with a second seed
     - ``python3 -m purl_tiles.sizer copies tests/cases/sizer/trial_0319.toml --copies 240 --seed 1001`` (and ``--seed 5001 --corners ss``), ``python3 -m purl_tiles.sizer extract tests/cases/sizer/trial_0319.toml``, the same for trials 217 and 250
     - 5448770
   * - trial 319 with 40 samples on its extracted arrays
     - ``signoff sim signoff/sram.toml write_read --corner ss --samples 40`` and ``signoff sim signoff/sram.toml bitcell --corner fs,ss --samples 40`` in build/sizer/extract_trial_0319
     - 5448770
   * - the front's table and plot
     - ``python3 -m purl_tiles.sizer front --plot doc/sizer_front.png``
     - 5448770

The drawn sizes come from the boundary layer of build/gds/bitcell_5t.gds after ``make`` with each sizing. The per-corner counts of failed writes and the least duty limit of attempts 1 and 2 were read from the runs' logs under build/signoff/sram/spec/bitcell.
