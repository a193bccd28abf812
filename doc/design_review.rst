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
     - The rows detector_axis_error_i and detector_axis_error_q on ``lrr`` at every corner and seed
       at 600 MHz in CI; ``make long`` runs ``det_axis`` at 432 and 864 MHz at every corner and
       records the fitted axes in ``runs/long.txt``.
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
     - ``mm_trimdac`` measures the LSB, 1.2 mV at tt but 0.62 to 0.68 mV at slow_cold (``lrr``). The
       model case with both axes 0.97 LSB above a code and no comparator offset
       (``tests/test_trim_loop.py``) ends at codes 20 and 40 with 45.2 dB (model). ``lrr`` misses at
       slow_cold, partly through the DAC range there (design notes, LRR after trim short of 40 dB).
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
     - ``sideband_sense`` (``sideband``: with Q = +sin the 580 MHz tone reads above the 620 MHz one);
       ``mm_trimdac`` (code direction) and ``decision`` (detector sign).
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
     - The ``[[fault]]`` ``tests/faults/hrr_centre_path_open.patch`` opens group a's centre path in
       both networks, and ``hrr_mc`` then reads HRR3 31.8 and 31.9 dB on two seeds at tt (model),
       under the row's 40 dB.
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

The first whole circuit was reviewed again after it ran at typical, with its netlists, benches and
sign-off record, and again after the plan was revised. The findings DR10 to DR19 changed the plan as
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - Linearity was never budgeted: IM3 read -24.4 dBc at tt and -20.2 dBc at fast_hot, with the
       biquad's output already at -24.2 dBc and the driver swinging half its bias current.
     - IM3 rows
     - A budget a stage (biquad and networks -62 dBc, driver -54 dBc), biquad node scaling, the
       Gm-cell rule, the driver's levers, at most 18 mA.
     - ``biquad_im3`` and ``rf_im3`` (each stage alone at every corner, figures in the design
       notes); ``im3`` at every corner.
   * - DR11
     - CI took 84 minutes where it ran, and would pass its time limit on a machine half as fast.
     - Every landing
     - One instance a DAC bit and one capacitor a cap-bank bit; the start-up step's cause found; a
       larger step only with a paired run.
     - ``.ci/run`` prints each run's CPU minutes and simulated ns and the totals
       (``scripts/runtime.py``); the README keeps the table.
   * - DR12
     - The headroom check left out every device under a third of its overdrive as a switch, so a
       device deep in triode at a corner dropped out of the figure.
     - DC chain
     - The bench names its switches by role; every other conducting device is held.
     - ``op`` at every corner with ``benches/op_switches.txt``; ``tests/test_headroom.py``.
   * - DR13
     - The locked corners leave crossings out (slow, hot and low supply; fast and cold; fast, hot
       and low supply; passives against transistors).
     - Hidden failures
     - Each block's shortest bench once at each crossing, failures kept as rows or listed.
     - ``make crossed`` (``runs/crossed.txt``).
   * - DR14
     - Network path matching sets the mismatch HRR: sigma of 1 % on all 36 paths leaves about 47 dB
       at the worst of 20 seeds.
     - Mismatch HRR
     - Path sigma at most 1 %, switch included; DC mismatch benches; ``make mc`` against the model.
     - ``mm_network`` (row ``network_path_mismatch``), ``mm_driver``, ``mm_trimdac``,
       ``mm_comparator``, ``mm_offset`` and ``det_gain`` over 20 seeds at every corner;
       ``make mc`` (``runs/mc.txt``).
   * - DR15
     - The linearity fixes at the first Gm cost 19 to 23 mA against an 18 mA budget.
     - Supply current
     - A current table before redesign; Gm and capacitors lowered together where the node allows.
     - ``idd`` at every corner; the current tables in the design notes.
   * - DR16
     - The rules were sized at tt's drive, but im3 drove fast_hot 1.30 times full scale.
     - IM3 at fast_hot
     - The full-scale carrier at least -12.0 dBm at every corner; stage benches at each corner.
     - ``tx`` at every corner (row ``carrier_full_scale``).
   * - DR17
     - The CI budget did not close: im3 alone was 600 ns, and lrr adds 60 runs.
     - Every landing
     - The budget counted in simulated whole-IP ns, at half today's cost a ns.
     - The CI log's totals; the README's run-time table.
   * - DR18
     - Swapping the wires of two units gives the same circuit, so that planted layout fault passes
       LVS.
     - Fault check
     - Swap the p and n gate wires of one unit, so that it subtracts.
     - ``tests/faults/drv_array_gate_swap.patch`` in ``signoff/choir_drv_array.toml``, failing lvs.
   * - DR19
     - A crossing added as a corner of the main configuration runs every locked row there.
     - CI time
     - Crossing rows in a configuration of their own.
     - ``make crossed``; a failing crossing becomes a row of ``signoff/choir_crossed.toml`` or is
       listed in ``signoff/pending``.

After the model and the trim logic ran, the signal path and the trim were reviewed again against
the recorded runs, and a last reading of the revised plan hunted faults between its parts by
reading and arithmetic. The findings DR20 to DR33 changed the plan as below. DR20 to DR23 concern
harmonic rejection across the band and are not built yet; each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - Group b carries seven driver units behind 1.4 pF and groups a and c five behind 1.0 pF, so
       at 1.78 GHz the group responses differ (0.422 at -63.5 deg against 0.388 at -66.0 deg at tt)
       and the second stage cancels a per-group third harmonic by about 26 dB, not 48. HRR3 sits
       at 53.5 to 54.3 dB at every corner.
     - Stretch row
     - Equal capacitance on the three group nodes of a channel at every corner.
     - Not built yet (``signoff/pending``, review_dr20).
   * - DR21
     - The cascode gate line shared by every unit might modulate every group alike.
     - None found
     - None. A paired ``rf_path`` run with 25 pF more on vcas moved HRR3 by 0.4 dB and HRR5 by
       0.2 dB, so vcas stays.
     - The paired ``rf_path`` run (design notes).
   * - DR22
     - The drawn array's gate buses couple I into Q: the image reads -42 dBc with the extracted
       array against -85 dBc with the schematic array (``rf_path`` at tt).
     - Image, HRR3
     - Every bus shielded by vss, and each group's p and n buses with the same neighbours.
     - Not built yet (``signoff/pending``, review_dr22).
   * - DR23
     - HRR at 432 and 864 MHz is read only at the carrier tolerance of ``band``, which moves the
       products by up to 4 dB.
     - Main promise
     - HRR3 and HRR5 at the band edges at the tolerance of ``tx``, as rows at every corner.
     - Not built yet (``signoff/pending``, review_dr23).
   * - DR24
     - The trim DAC's reference copy (1 um / 1 um) sat about 0.2 V under the nb diode's drain and
       carried 0.71 of its share at slow_cold, so the LSB at the networks was 0.62 to 0.68 mV and
       the range of about +-20 mV missed offsets of -27 mV.
     - LRR row
     - An exact twin of the nb diode under a cascode biased from its own leg, and 1.05 to 1.3 mV at
       the networks as a project row.
     - ``mm_trimdac`` (rows dac_lsb_networks and dac_half_step, 20 seeds at every corner);
       ``signoff sim runs/crossed.toml mm_trimdac`` at the crossings; ``lrr`` at slow_cold.
   * - DR25
     - A bit is cleared only when both orders say too high, so the comparator's offset and the
       detector's direct-against-swapped offset leave a one-sided error of 1.1 to 1.3 mV an axis at
       the networks at slow_cold.
     - LRR row
     - Each held to a third of one LSB's step at A - B (about 4 mV) at every corner.
     - ``mm_comparator`` (row comparator_offset, 4 mV at 3 sigma, at the detector's own level);
       ``lrr`` (row detector_offset_split).
   * - DR26
     - The fit read the leak in one frozen LO state, which loads two groups of a channel through
       crossed paths and leaves the third open: the fitted leak turned by about 2.5 deg and read
       1.1 dB low.
     - Model 1 to 2 dB optimistic
     - The mean of two frozen states, which together load every group as the running LO does; the
       fit fails where a channel's three group steps differ by more than 1 %.
     - ``lrr_top`` and ``scripts/lrr.py``; ``tests/test_lrr_fit.py``.
   * - DR27
     - A trim set the I code to 32 and kept the old Q code, so after a load of 0 or 63 the first
       pass ran against a Q error of 32 LSB.
     - LRR after a load
     - Both codes start at 32.
     - ``logic`` (trims after loads of (0, 63) and (63, 0)); ``lrr`` on the model.
   * - DR28
     - The detector's I axis sat 21 to 32 deg from the direction in which the code moves the leak,
       and two passes left tan^3 of the error on the other axis.
     - LRR row
     - The first capacitor pair of each set samples one LO phase later, and three passes.
     - ``lrr`` (rows detector_axis_error_i and detector_axis_error_q, 20 seeds at every corner);
       ``det_path`` and ``make long`` at the band edges.
   * - DR29
     - With a third of an LSB of one-sided offset a sign-only SAR ends up to 4/3 LSB from the null,
       42.0 to 40.1 dB over the LSB window.
     - LRR margin
     - Each trial judged half an LSB below its code by a half-unit cell that ``den`` switches on.
     - ``tests/test_trim_loop.py`` (one-sided offsets of a third of an LSB); ``mm_trimdac`` (row
       dac_half_step); ``lrr``.
   * - DR30
     - A tenfold decoupling of vcas from its 17 kohm divider would settle in 2.2 us at slow_cold.
     - Start-up
     - None needed, since the paired run of DR21 showed that vcas does not set HRR3.
     - ``startup`` at every corner.
   * - DR31
     - Moving one capacitor of every set puts both of a set's capacitors on pins of one parity, 12 fF
       between odd and even LO pins, 0.6 ps of skew.
     - HRR rows
     - A dummy of four NAND inputs on each even pin.
     - ``det_gain`` prints each pin's load and their spread (1.0 to 1.1 % without mismatch);
       ``tx`` HRR at every corner.
   * - DR32
     - Three passes at 30 deg of axis error leave 6.4 % of the error, about 39 dB at a band edge.
     - LRR at the band edges
     - Axis error at most 24 deg at 432 and 864 MHz, or a fourth pass.
     - ``make long`` (axes at 432 and 864 MHz at every corner, ``runs/long.txt``) against ``det_path``
       (the leak's lag there): errors of -18 to +4 deg; ``tests/test_trim_loop.py`` trims an ideal
       plant on those axes with the leak 24 deg to either side. No ``lrr`` run is fitted at the
       band edges (``signoff/pending``, review_dr3_band_edges).
   * - DR33
     - The new rows did not fit the CI budget.
     - Landings
     - Cuts named before the new runs: six operating points in place of eleven in ``lrr_top``, the
       DAC bench in two decks, and the axis rows taken from ``lrr`` in place of ``det_axis``.
     - The CI log's run-time table (``scripts/runtime.py``); ``signoff/pending`` (ci_time).
