Bitcell bench
=============

The bitcell bench (``python3 -m purl_tiles.benches.bitcell``) prints the hold, read, write, half-select and leakage figures of the addressed cell of array_2x2_5t and of the 6T peer in array_2x2_6t, on the extracted netlists that signoff gives it. Each array is rewritten so that the addressed cell's loop is broken (gates on Q move to QIN, gates on QB to QBIN), and each array's rewritten netlist is loaded once a run into one deck that holds every source its analyses use. Between analyses the bench moves those sources with ``alter``.

One deck an array
-----------------

.. list-table::
   :header-rows: 1

   * - element
     - what the bench sets
   * - bias sources of BL (through the precharge switch), BLB, the word lines and PCHG_B
     - a DC value for an operating point or a DC sweep, and a PWL for a transient, whose first point is also its DC value
   * - QIN and QBIN, sources from Q and QB to the gate inputs
     - open loop (both gates from the sweep source X, for the butterfly), closed loop with the noise source VN times a sign (the flip search and every transient), or the retention check's continuation from the end state
   * - the forcing switch from QB to the source VF
     - on for the half-select's two forced-QB sweeps, off otherwise
   * - ``.nodeset`` of Q and QB of all four cells
     - parameters, set with ``alterparam`` and applied with ``reset``

The gate inputs are sources floating from Q and QB, as the closed loop was before. In a transient the gates' charge then flows from Q and QB as in the cell. Sources from ground in their place made the write of 0 at tt 26 percent faster (0.114 against 0.154 ns), because QB lost the gate load of its inverter. With the loop replaced by zero-volt sources the write crossings agree to 1e-6 (tests/test_bitcell.py).

An operating point after a transient starts from the deck's ``.nodeset``, not from the transient's end state (design review S3). Each analysis therefore names the state it starts from. Where that differs from the ``.nodeset`` in force, the bench sets the parameters and resets the circuit. A reset keeps the sample's mismatch (the hold-1 leakage of a sample is the same in every digit after it), and it drops every ``alter``, so the bench sets every source again before each analysis. A source that had a PWL in an earlier transient gets a constant PWL in a later one.

The forcing switch is 1 kOhm when on. The half-select's currents are femtoamps, and the current through a 1 Ohm switch comes from a drop that double precision leaves 1e-16 A of rounding in. At 1 kOhm the forced currents agree with a voltage source on QB within 1.5e-18 A up to 0.3 V at ss. Off, the switch is 1e18 Ohm and its source follows QB's held level, so it leaves at most 1 aA on QB.

The analyses of a run are grouped by the state they start from: those from state 1 (the hold-1 leakage, the butterfly, the flip search of state 1, the two half-select sweeps, the read of a stored 1 and the write of 0), then those from state 0 (the hold-0 leakage, the flip search of state 0, the read of a stored 0 and the write of 1), then the five retention checks, each from its own end state. A write and its read-back stay in one transient. A Monte Carlo run then takes one load and six resets of the 5T's deck and one load and one reset of the 6T's, against sixteen loads before. Each leakage operating point is the first analysis after a load or reset, as each was the first of its own deck before.

Cost
----

The split of a run's CPU time comes from ``benches/bitcell_cpu.py``, which passes every ngspice call through a timer. It was run on the header and extracted netlists of ``signoff sim signoff/sram.toml bitcell --corner tt --samples 2`` (commit 525758d), once with the bench of commit 525758d (``--root`` a checkout of it) and once with that of commit b13bb6e.

.. list-table::
   :header-rows: 1

   * - run
     - bench
     - loads
     - resets
     - analyses
     - total CPU
   * - tt, sample 1
     - sixteen decks (525758d)
     - 16, 8.49 s
     - none
     - 4.13 s
     - 12.65 s
   * - tt, sample 1
     - one deck an array (b13bb6e)
     - 2, 1.14 s
     - 7, 1.62 s
     - 4.07 s
     - 7.01 s
   * - tt, sample 2
     - sixteen decks (525758d)
     - 16, 8.33 s
     - none
     - 4.08 s
     - 12.48 s
   * - tt, sample 2
     - one deck an array (b13bb6e)
     - 2, 1.27 s
     - 7, 1.69 s
     - 4.08 s
     - 7.15 s
   * - tt, nominal
     - sixteen decks (525758d)
     - 27, 15.94 s
     - none
     - 9.37 s
     - 25.41 s
   * - tt, nominal
     - one deck an array (b13bb6e)
     - 2, 1.17 s
     - 11, 2.79 s
     - 9.21 s
     - 13.32 s

A load in the bench's own process takes 0.44 to 0.61 s, not the 2.4 s of a bare model load in a new ngspice process (design review m15), so the sixteen loads were two thirds of a Monte Carlo run. A reset of the 5T's deck takes about 0.23 s, because it sets up every device again.

The specification's plan was one deck holding both arrays. A probe at commit 525758d, not kept in the repository, loaded both rewritten arrays into one deck. Its load took 0.90 s and a reset 0.53 s, and the butterfly sweep took 1.24 s against 0.55 s with the 5T alone, because the 6T's devices are solved in every analysis of the 5T. A run would have cost about 13 s, more than sixteen decks. The bench therefore loads one deck an array. Mismatch is drawn device by device in deck order as each deck loads, so the 5T's draws are those of the sixteen decks: the figures of both samples above agree in every printed digit, and the 6T's leakage within 0.05 percent.

Agreement with the sixteen decks
--------------------------------

With ``signoff sim signoff/sram.toml bitcell --corner tt,ss,ff,sf,fs --samples 0`` and ``--corner tt --at vdd=0.6`` at commits 525758d and b13bb6e, on the same extracted netlists, every figure at every corner agrees within 0.002 percent but for these.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - sixteen decks
     - one deck an array
     - why
   * - peer_leak_pa
     - ss
     - 0.0062001 pA
     - 0.0062363 pA
     - The 6T's leakage at ss is 6 fA, a few times the solver's current tolerance (abstol 1 fA), and the operating point's last iterate moves by 0.04 fA with the loop's sources. The other corners move by 0.002 to 0.1 percent.
   * - leak_ratio_q1
     - ss
     - 11.301
     - 11.236
     - the same, through the 6T's leakage
   * - snm_gap_mv
     - ss
     - 0.0066733 mV
     - 0.0066363 mV
     - a change of 0.00004 mV, far under the flip search's last bisection step of 0.008 mV

Five nominal runs took 3 min 59 s of user CPU with sixteen decks and 2 min 11 s with one deck an array. A run of ``signoff sim signoff/sram.toml bitcell --corner tt --samples 4``, which also runs the nominal point and the nominal point at 0.6 V, took 1 min 40 s of user CPU at commit 525758d and 56 s at commit b13bb6e, with the same 5T figures in every printed digit.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - the split of a run's CPU
     - ``python3 benches/bitcell_cpu.py RUN --seed N`` (and ``--root`` a checkout of 525758d) on RUN = build/signoff/sram.sim.bitcell/spec/bitcell/tt_sample_1, tt_sample_2 and tt of ``signoff sim signoff/sram.toml bitcell --corner tt --samples 2``, at commit b13bb6e
   * - the agreement at five corners and at 0.6 V
     - ``signoff sim signoff/sram.toml bitcell --corner tt,ss,ff,sf,fs --samples 0`` and ``--corner tt --at vdd=0.6 --samples 0``, at commits 525758d and b13bb6e
   * - a Monte Carlo run of four samples at tt
     - ``signoff sim signoff/sram.toml bitcell --corner tt --samples 4``, at commits 525758d and b13bb6e
   * - the write of 0 with sources from ground
     - the bench of commit b13bb6e with its loop sources written from ground, a probe not kept, on the extracted array_2x2_5t at tt
