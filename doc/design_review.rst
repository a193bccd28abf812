Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan. Each finding below was worked through a concrete failing case, and the plan was changed
to remove it. No requirement was eased. A second reading of the plan and the specification added
the cases R1 and R2. The last column names the bench or test that now covers each finding; a
finding whose run is not built yet says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A DC-coupled network puts the driver gate at the follower output, which needs the biquad
       output at 1.1 to 1.34 V, above what its PMOS loads allow. Transmission gates stop conducting
       mid-rail at slow_cold.
     - No carrier
     - Group nodes AC-coupled to the driver gates, gates biased from a replica, networks near
       0.35 V with NMOS-only switches, long-channel inputs, common mode 0.70 V.
     - ``op`` at every corner: the DC chain and Vds - Vdsat of every conducting transistor
       (``op.headroom_min_v``); ``tx`` at slow_cold.
   * - DR2
     - One follower shared by all groups modulates every group at 2fLO with one waveform that the
       5:7:5 sum cannot cancel (HRR3 42 dB at a follower impedance of 0.005 of a path).
     - HRR rows
     - One follower pair a group.
     - ``tx`` (``hrr3_db``, ``hrr5_db``) at every corner, and ``tx.follower_2flo_dbc`` at the
       group b follower output.
   * - DR3
     - A commutating detector mixer held by capacitance turns its axis by 40 to 90 deg, and the
       I-then-Q passes diverge.
     - LRR row
     - Sampling mixer with at least 1 pF on each output, sets moved 90 deg earlier, two passes,
       axis measured and fed to the model.
     - ``det_axis`` at every corner at 600 MHz in CI; ``make long`` runs it at 432 and 864 MHz at
       every corner and records the fitted axes in ``runs/long.txt``.
   * - DR4
     - One resistively loaded pair cannot give 30 dB at 1.2 V.
     - Detector gain
     - Two cascaded pairs of about 15 dB each.
     - ``det_gain`` at every corner: stage gains and load drops.
   * - DR5
     - A sign-only SAR ends up to one LSB from the null, so a 2 mV LSB leaves LRR below 40 dB in
       13 to 21 % of trims.
     - LRR row
     - LSB 1.1 mV at the networks (0.6 uA differential), range +-35 mV.
     - ``trimdac_dc`` measures the LSB; the model case with both axes 0.97 LSB above a code is not
       built yet.
   * - DR6
     - A CMFB in every transconductor doubles the loop gain on a shared node, a bench that breaks
       one loop reads T/(1+T), and integrating loops with offsets wind one cell's loads off.
     - Stability, start-up
     - One CMFB a node, driving every load on it.
     - ``stability`` broken at the shared load-gate net at codes 0 and 15; ``startup`` with the
       common-mode loop outputs preset to zero and to opposite rails.
   * - DR7
     - With Q = sin the carrier lands at fLO - fBB, and the DAC and detector signs are not tied to
       the sideband.
     - Carrier row
     - Q leads with I = cos, Q = -sin; DAC direction and detector sign stated.
     - ``sideband_sense`` (``tx`` with Q = +sin puts the 590 MHz tone above the 610 MHz one);
       ``trimdac_dc`` (code direction) and ``decision`` (detector sign).
   * - DR8
     - A start-up run with the LO on takes about 100 CPU minutes a corner, and the run count left
       out the seeds.
     - CI time
     - Start-up with the LO static in a legal state; one short transient a seed.
     - The whole-IP transient benches print ``cpu_s_per_ns``; the README records them and the CI
       total.
   * - DR9
     - Dropping one unit of one path leaves HRR3 at 36 to 48 dB, so that planted fault is not
       caught.
     - Fault check
     - Drop the whole 3-unit centre path of one group node.
     - Not built yet: the fault needs the model and ``hrr_mc``.
   * - R1
     - No bench takes a trim decision on transistors, so a reversed comparator or stuck order
       switches pass every row while both codes run to an end of their range (LRR near 14 dB).
     - LRR on silicon
     - A transistor bench that plays the logic's decision sequence through detector, holds and
       comparator in both orders, with leaks of both signs on both axes.
     - ``decision`` at every corner (``decision.wrong_decisions``).
   * - R2
     - ``en`` falling during a trim leaves the running search undefined, so the chip can transmit
       with a trial code although valid codes existed before the trim.
     - Wrong codes
     - ``en`` low during a trim aborts it: both codes and ``done`` return to their values from
       before the trim, and the logic goes idle with ``den`` low.
     - The Icarus testbench of ``choir_trim`` aborts at several points of both passes.
