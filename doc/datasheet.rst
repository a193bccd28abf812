Choir datasheet
===============

Choir is an I/Q upconverter for the 802.11af transmitter of a WLAN radio, in IHP SG13G2 on sg13_lv
devices at 1.2 V. You feed it differential baseband I and Q from the chip's DACs and an 8-phase LO,
and it gives a single-sideband carrier at fLO + fBB between 432 and 864 MHz into the PA driver. The
products at the third and fifth LO harmonics are cancelled by two stages of weighting (2:3:2 in the
mixer networks, 5:7:5 in the driver), so the LO is seen with weights of 10:29:41:29:10 over five
phases. Harmonic rejection needs no trim.

Each channel has a Gm-C biquad low-pass filter whose corner you set with ``bw[3:0]``. The LO
feedthrough is trimmed on chip: a sampling detector and a comparator watch the output, and the trim
logic (``choir_trim``) sets two 6-bit current DACs that inject DC into the I and Q basebands. You can
run a trim whenever you like, or load codes that you stored from an earlier trim.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - bbi_p, bbi_n, bbq_p, bbq_n
     - in
     - Baseband DAC outputs, each behind 500 ohm, common mode 0.70 V, full scale 0.3 V peak
       differential a channel. I = cos and Q = -sin give the carrier at fLO + fBB.
   * - lo0 ... lo315
     - in
     - Eight LO phases, lo(k*45) delayed by k*T/8, 0 to vdd, 50 % duty, 30 ps edges, each through
       50 ohm. The IP has no LO buffer of its own.
   * - iref
     - in
     - 20 uA into a diode-connected NMOS
   * - en
     - in
     - 1 powers the IP
   * - bw[3:0]
     - in
     - Biquad corner, code 0 = 24 MHz to code 15 = 3 MHz in equal capacitance steps
   * - rfp, rfn
     - out
     - Into 100 ohm differential in parallel with 1 pF
   * - clk, rst_n
     - in
     - 40 MHz trim clock, asynchronous active-low reset
   * - trim, load
     - in
     - A rising ``trim`` starts a trim. A rising ``load`` copies ``code_i_in`` and ``code_q_in``
       into the code registers.
   * - code_i_in[5:0], code_q_in[5:0]
     - in
     - Stored codes
   * - code_i[5:0], code_q[5:0], done
     - out
     - Trim codes (32 after reset) and trim finished

Operating conditions
--------------------

Every figure in this datasheet holds under these conditions. The rows of the specification use
LO 600 MHz and ``bw`` code 0 (24 MHz) unless they say otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - LO frequency
     - 432 to 864 MHz, edges of 30 ps (10 to 90 %)
   * - Baseband tone
     - up to the filter corner, full scale 0.3 V peak differential a channel
   * - Load
     - 100 ohm differential in parallel with 1 pF
   * - Reference current
     - 20 uA
   * - Trim clock
     - 40 MHz

The three corners that every row is judged at are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C,
resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C, resistors and capacitors bcs).

Modes
-----

Transmit
   With ``en`` high and no trim running, the IP transmits. The detector is unbiased and its mixer
   switches are open, so it does not load the output. The IP reaches its operating point within 2 us
   of the rising edge of ``en`` (1,480 ns at most at the three corners, and 1,746 ns at most at the
   crossings of the ranges).

Trim
   A rising edge of ``trim`` while ``en`` is high starts a trim. The logic lowers ``done``, enables
   the detector (``den``), sets both codes to 32 and runs a successive-approximation search on
   each code, the I code first and then the Q code, three times over. You must hold the basebands
   at their common mode while the trim runs, and the DAC codes change at the outputs as the search
   tries them. While ``den`` is high, a half-unit cell in each DAC lowers its output by half an LSB,
   so each trial is judged half an LSB below its code and the search ends within half an LSB of the
   null rather than up to one LSB below it. Each decision holds the
   detector output with the LO pair direct and then swapped, and compares the two samples in both
   input orders. The swap cancels the detector's offset, and the two orders tell a real difference
   from the comparator's offset. ``done`` rises when the
   search ends, and the codes then stay until the next trim, load or reset.

Loading stored codes
   A rising edge of ``load`` while ``en`` is high and no trim runs copies ``code_i_in`` and
   ``code_q_in`` into the code registers and raises ``done``. You can store the codes of a trim and
   load them after a reset, which skips the trim. Stored codes keep the trimmed LRR only near the
   supply and temperature of their trim, so trim again after either has moved.

Power-down
   With ``en`` low, every current of the IP is off, rfp and rfn sit at vdd through the loads, and the
   logic keeps its codes. A ``trim`` or ``load`` while ``en`` is low is ignored.

Abort
   If ``en`` falls while a trim runs, the trim is aborted: both codes and ``done`` return to their
   values from before the trim and the detector is switched off. A ``trim`` or ``load`` during a trim
   is ignored.

Reset
   ``rst_n`` low sets both codes to 32 and ``done`` low. The trim logic has no reset synchroniser, so
   you must release ``rst_n`` on the rising edge of ``clk``, within 5 ns after it. Hold ``rst_n`` low
   for at least one period of ``clk`` after power-up.

Trim timing
-----------

``en``, ``trim`` and ``load`` pass two synchronising registers, so the logic acts on them 2 to 3
periods of ``clk`` after their rising edge. ``code_i_in`` and ``code_q_in`` must be stable from the
rising edge of ``load`` until 4 periods (100 ns) after it. One trim makes 36 decisions (6 bits, two
codes, three passes), and ``done`` rises 63.4 us after ``trim``. Each decision runs as follows, in
periods of the 40 MHz ``clk`` counted from the edge that puts out the trial code:

.. list-table::
   :header-rows: 1

   * - Period
     - Event
   * - 0
     - Trial code out, ``swap`` low, both holds tracking
   * - 40
     - ``hold_a`` rises and holds the direct sample (1 us of settling)
   * - 41
     - ``swap`` rises
   * - 61
     - ``hold_b`` rises and holds the swapped sample (0.5 us after the swap)
   * - 62 to 64
     - First compare, ``cmp_clk`` high for two periods, result read at 64
   * - 64
     - ``cmp_swap`` rises and swaps the comparator's inputs
   * - 66 to 68
     - Second compare, result read at 68
   * - 69
     - Bit kept or cleared, holds released, next trial code out (its period 0)

A decision takes 69 periods (1.725 us). The first decision of a trim waits 40 periods more, so the
detector settles for 2 us before its first sample. A bit is cleared only when the two compares agree
that the trial is too high. Two compares that disagree mean a difference within the comparator's
offset, and the bit is kept as tried.

Performance
-----------

The tables give the last recorded sign-off figures. They come from the CI check run of commit
1913f2d (``signoff run signoff/choir.toml`` in a fresh clone). "Extracted array" means a
whole-IP run at transistor level in which the driver array is its drawn layout's capacitance-only
extraction and every other block is its schematic with estimated wire loads. "Schematic" means a run
of the blocks alone from their schematics. "Model" means the real-number model with every parameter
fitted to block runs at the run's own corner and seed.
The margin is the distance from the limit, and a negative margin is a miss. For im3_level it is the
distance of the nearer tone to the nearer edge of the window.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 14 14 14 12

   * - Row (bench)
     - Limit
     - Unit
     - tt (margin)
     - slow_cold (margin)
     - fast_hot (margin)
     - Source
   * - function_tt: carrier at fLO + fBB (tx)
     - >= -15
     - dBm
     - -9.95 (5.05)
     -
     -
     - extracted array
   * - function: carrier at fLO + fBB (tx)
     - >= -15
     - dBm
     - -9.95 (5.05)
     - -10.98 (4.02)
     - -9.48 (5.52)
     - extracted array
   * - hrr3 at 3fLO - fBB (tx)
     - >= 45
     - dB
     - 53.8 (8.8)
     - 54.1 (9.1)
     - 53.5 (8.5)
     - extracted array
   * - hrr5 at 5fLO + fBB (tx)
     - >= 45
     - dB
     - 73.1 (28.1)
     - 73.2 (28.2)
     - 71.0 (26.0)
     - extracted array
   * - hrr3_stretch (tx), stretch
     - >= 55
     - dB
     - 53.8 (-1.2)
     - 54.1 (-0.9)
     - 53.5 (-1.5)
     - extracted array
   * - fundamental_band at LO 432 MHz (band)
     - >= -15
     - dBm
     - -9.01 (5.99)
     - -10.01 (4.99)
     - -8.58 (6.42)
     - extracted array
   * - fundamental_band at LO 864 MHz (band)
     - >= -15
     - dBm
     - -11.99 (3.01)
     - -13.16 (1.84)
     - -11.36 (3.64)
     - extracted array
   * - im3, tones at 10 and 12.5 MHz (im3)
     - <= -45
     - dBc
     - -57.9 (12.9)
     - -51.3 (6.3)
     - -57.6 (12.6)
     - extracted array
   * - im3_level, both tones (im3)
     - -18.5 to -17.5
     - dBm
     - -17.96, -18.14 (0.36)
     - -17.94, -18.18 (0.32)
     - -17.95, -18.07 (0.43)
     - extracted array
   * - supply_current at 1.2 V and 27 C (idd)
     - <= 20
     - mA
     - 16.8 (3.2)
     - 15.3 (4.7)
     - 18.5 (1.5)
     - extracted array
   * - stability, least phase margin (stability)
     - >= 45
     - deg
     - 60.8 (15.8)
     - 58.2 (13.2)
     - 58.8 (13.8)
     - schematic
   * - startup (startup)
     - <= 2000
     - ns
     - 1288 (712)
     - 1145 (855)
     - 1480 (520)
     - extracted array
   * - logic_routed, routing violations (flow)
     - <= 0
     -
     - 0 (0)
     -
     -
     - routed layout
   * - logic_setup_slack, slow and fast corners, 5 % derate (flow)
     - >= 0
     - ns
     - 17.98 (17.98)
     -
     -
     - routed layout
   * - logic_hold_slack, slow and fast corners, 5 % derate (flow)
     - >= 0
     - ns
     - 0.146 (0.146)
     -
     -
     - routed layout
   * - hrr3_mismatch, hrr5_mismatch, worst of 20 seeds (hrr_mc)
     - >= 40
     - dB
     - 68.8 (28.8), 79.6 (39.6)
     -
     -
     - model
   * - lrr after trim, worst of 20 seeds (lrr)
     - >= 40
     - dB
     - 51.7 (11.7)
     - 50.8 (10.8)
     - 50.0 (10.0)
     - model
   * - lrr_untrimmed, range over 20 seeds (lrr)
     - printed
     - dB
     - 20.5 to 47.3
     - 19.9 to 57.0
     - 21.4 to 44.2
     - model
   * - lrr_transistors, seed 11 with the model's codes (lrr_tx), stretch
     - >= 40
     - dB
     - 53.0 (13.0)
     -
     -
     - extracted array
   * - model_agreement of the carrier (agree)
     - <= 1
     - dB
     - 0.53 (0.47)
     - 0.43 (0.57)
     - 0.74 (0.26)
     - model against transistors
   * - logic_bench, logic_reset (logic)
     - 0 failures
     -
     - 0, 0 (0)
     -
     -
     - Icarus

The three rows of the trim logic come from the ``flow`` bench, which takes
``choir_trim`` through the stock OpenROAD flow to a routed layout and times it at the library's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners. Their one column is the single run. The worst setup
check is the recovery of the reset at the slow corner, and the worst hold check is at the fast
corner. ``lrr_tx`` runs the model's trim at tt seed 11, the seed with the lowest untrimmed LRR, and
then the whole IP on transistors with its codes loaded through ``load``; the model gives 59.8 dB at
those codes, so it is about 7 dB optimistic there. The model's HRR carries the mismatch of
the paths and groups and the linear poles, but not what sets the transistors' own HRR3, so its
figures are far above those of ``tx`` and give the mismatch share only.

Rows of the project
~~~~~~~~~~~~~~~~~~~

These rows hold the blocks to the budgets of the design. The mismatch rows run 20 fixed seeds at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 14 14 14 12

   * - Row (bench)
     - Limit
     - Unit
     - tt (margin)
     - slow_cold (margin)
     - fast_hot (margin)
     - Source
   * - carrier_full_scale (tx)
     - >= -12
     - dBm
     - -9.95 (2.05)
     - -10.98 (1.02)
     - -9.48 (2.52)
     - extracted array
   * - sideband_sense, Q sign flipped (sideband)
     - >= 20
     - dB
     - 42.5 (22.5)
     -
     -
     - extracted array
   * - dc_headroom, least Vds - Vdsat (op)
     - >= 0
     - V
     - 0.118 (0.118)
     - 0.083 (0.083)
     - 0.065 (0.065)
     - extracted array
   * - startup_rails, loops preset to opposite rails (startup_rails)
     - <= 2000
     - ns
     - 1421 (579)
     - 1413 (587)
     - 1251 (749)
     - extracted array
   * - standby_current, en low (standby)
     - <= 1
     - uA
     - 0.059 (0.941)
     - 0.013 (0.987)
     - 1.98 (-0.98)
     - extracted array
   * - detector_gain (det_gain)
     - >= 30
     - dB
     - 34.4 (4.4)
     - 36.9 (6.9)
     - 31.6 (1.6)
     - schematic
   * - trim_decisions, wrong of two on each axis (decision)
     - 0
     -
     - 0, 0 (0)
     - 0, 0 (0)
     - 0, 0 (0)
     - schematic
   * - detector_axis_error_i, worst seed (lrr)
     - -15 to 15
     - deg
     - -5.1 (9.9)
     - -1.6 (13.4)
     - -6.9 (8.1)
     - schematic
   * - detector_axis_error_q, worst seed (lrr)
     - -15 to 15
     - deg
     - -4.4 (10.6)
     - 1.0 (14.0)
     - -6.3 (8.7)
     - schematic
   * - detector_offset_split, worst seed (lrr)
     - <= 0.333
     - LSB
     - 0.15 (0.18)
     - 0.31 (0.03)
     - 0.14 (0.19)
     - schematic
   * - network_path_mismatch, RMS path error, worst seed (mm_network)
     - <= 1
     - %
     - 0.27 (0.73)
     - 0.40 (0.60)
     - 0.27 (0.73)
     - schematic
   * - driver_group_mismatch, worst group error (mm_driver)
     - <= 5
     - %
     - 1.82 (3.18)
     - 2.09 (2.91)
     - 1.28 (3.72)
     - schematic
   * - dac_monotonic, least step (mm_trimdac)
     - >= 0
     - LSB
     - 0.71 (0.71)
     - 0.68 (0.68)
     - 0.74 (0.74)
     - schematic
   * - dac_lsb_networks, range over seeds (mm_trimdac)
     - 1.05 to 1.3
     - mV
     - 1.11 to 1.26 (0.04)
     - 1.07 to 1.24 (0.02)
     - 1.12 to 1.25 (0.05)
     - schematic
   * - dac_half_step, range over seeds (mm_trimdac)
     - 0.4 to 0.6
     - LSB
     - 0.487 to 0.509 (0.087)
     - 0.486 to 0.511 (0.086)
     - 0.478 to 0.494 (0.078)
     - schematic
   * - detector_offset, 3 sigma about the mean (det_gain)
     - <= 4
     - mV
     - 3.0 (1.0)
     - 3.1 (0.9)
     - 3.1 (0.9)
     - schematic
   * - comparator_offset, 3 sigma about the mean (mm_comparator)
     - <= 4
     - mV
     - 3.2 (0.8)
     - 2.7 (1.3)
     - 3.2 (0.8)
     - schematic
   * - baseband_offset, worst seed (mm_offset)
     - <= 35
     - mV
     - 24.6 (10.4)
     - 27.1 (7.9)
     - 21.8 (13.2)
     - schematic

The offsets are the larger end of the 3-sigma range about the mean. The axis errors and the offset
split come from the detector's own run inside each ``lrr`` run, against the whole IP's operating
points of the same run. The offset split is half the difference of the detector's direct and swapped
offsets at A - B, over the step that one LSB makes there (19 to 28 mV).

Known limits
~~~~~~~~~~~~

Note these before you use the figures above:

* With ``en`` low, the IP draws up to 1.98 uA at fast_hot (1.80 and 1.98 uA at the crossings
  fast_hot_low and fast_wcs), against 1 uA. It is the off current of the lv devices that transmit
  needs at ff and 85 C.
* HRR3 is about 54 dB at every corner, short of the 55 dB stretch goal.
* The trim DAC's LSB at the networks follows the rppd corner, and reads 1.035 mV at slow_bcs and
  1.38 mV at fast_wcs, outside its 1.05 to 1.3 mV window at those two crossings (range +-32.6 and
  +-43.5 mV).
* The LRR after a trim comes from the model. On transistors, at tt seed 11 with the model's codes,
  it reads 53.0 dB where the model gives 59.8 dB, so expect the trimmed LRR on silicon some
  7 dB below the model's figures.
* At 864 MHz the detector's axis sits up to 18 deg from the leak's direction (``make long`` and
  ``det_path``, schematic), against 7 deg at 600 MHz, so three passes leave more of one axis's
  error on the other there. The trimmed LRR at the band edges has not been run on the model.
* At the crossing slow_hot_low (ss, 1.08 V, 85 C) two rows sit close to their limits. The carrier
  at LO 864 MHz is close to -15 dBm (the schematic meets the specification, and the extracted array
  can fall below it), and IM3 at -18 dBm a tone is close to -45 dBc.

Curves
------

Carrier against LO frequency
   The carrier at fLO + fBB at LO 432, 600 and 864 MHz at each corner, with a full-scale tone (10 MHz
   at 600 MHz in tx, 12 MHz at the band edges in band). Extracted array, CI check run of 1913f2d.

   .. image:: carrier_lo.png

Harmonic rejection
   HRR3 and HRR5 at LO 600 MHz with a 10 MHz tone at each corner (extracted array, CI check run of
   1913f2d), and at tt over five fixed mismatch seeds (``make mc``, recorded in ``runs/mc.txt`` on the
   circuit before the trim DAC and detector changed), where the carrier read -10.19 to -9.71 dBm and
   the untrimmed LO leak -34 to -21 dBc.

   .. image:: rejection.png

LO leak before and after a trim
   The carrier over the LO leak of each of the 20 mismatch seeds at every corner, before a trim and
   after it (model fitted to schematic block runs at each corner and seed, CI check run of 1913f2d).
   On transistors, tt seed 11 with the model's codes reads 53.0 dB against the model's 59.8 dB
   (``lrr_tx``).

   .. image:: lrr.png

Standby current
   The supply current with ``en`` low at the three corners (CI check run of 1913f2d) and at the five
   crossings of the ranges that the corners leave out (``make crossed``, recorded in
   ``runs/crossed.txt``).
   Extracted array. Bars above the limit are drawn red.

   .. image:: standby.png

Start-up time
   From the rising edge of ``en`` to every bias and common-mode node within 1 % of its final value,
   at the same eight conditions. Extracted array.

   .. image:: startup.png

The plots are drawn by ``python3 scripts/plots.py`` from ``doc/datasheet_values.csv`` and the
records in ``runs/``. Each value there names its run and whether it comes from the model, the
schematic or the extracted array, and the script stops without drawing if a value is missing. A
curve of the model is added as rows with source "model" in a values file of its own, passed with
``--values``.

Layout
------

The driver's 5:7:5 input array (``choir_drv_array``, 34 units) is drawn in common centroid, with a
dummy unit at both ends of every row and the I and Q groups interleaved. It is 125.8 um by 37.8 um
and passes DRC and LVS. Its transconductance into its load at 864 MHz, on its extraction, is 20.7,
21.9 and 19.0 mS a side at tt, slow_cold and fast_hot against 12.1 mS (CI check run of 1913f2d).

.. image:: choir_drv_array.png

The trim logic routes on a die of 150 um by 150 um with 55 registers and about 370 other cells, 102 of
them buffers that the flow added, and with no routing violation (``signoff sim signoff/choir.toml flow``).
