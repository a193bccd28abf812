Design notes
============

Each entry is a design failure met while the blocks were first brought up, with its cause and
its fix. Figures come from schematic runs of the bench named, at the corner named.

Baseband filter
---------------

Biquad DC gain of -1 dB
   The first biquad read -0.98 dB at DC against the plan's 0 dB (``biquad_ac``, every corner). The
   cause is the output conductance of the transconductors: gm·ro of sg13_lv_nmos at these drain
   voltages is about 30 even at l = 2 um, and node 1 carries two cells, so each integrator leaks about
   Gm/30. The input transconductor is now its own cell, ``choir_gm_in``, with a smaller degeneration.
   The same losses still hold Q at code 15 near 0.67, which costs no peaking.

Carrier short at fast_hot
   With Gm1 about 11 % above Gm2 the biquad read 0 dB, and the whole IP gave -13.99 dBm at tt,
   -13.54 dBm at slow_cold and -15.42 dBm at fast_hot (``tx``), under the specification's -15 dBm at
   fast_hot. The plan's level budget had assumed -12 dBm. The losses are in the networks, whose switches
   were made smaller to keep the group-node corner high (see below), and in the coupling to the
   driver gates. The biquad now gains 1.5 dB: ``choir_gm_in`` runs its tails at 150 uA with a
   1.6 kohm degeneration (Gm1 about 1.3 times Gm2), and its loads are scaled with the tails. A
   full-scale input then moves each side of Gm1 by about two thirds of its bias, where a 100 uA cell
   at that Gm would have been cut off at the peaks. ``biquad_ac`` reads +1.57, +1.58 and +1.49 dB at
   tt, slow_cold and fast_hot, with the corners unchanged and the worst common-mode phase margin at
   86.8 deg (``stability``, fast_hot).

Common-mode loop pole on the load gates
   With every PMOS load of a transconductor on the common-mode control, about 1.4 pF hung on the
   shared load-gate net and put the loop's second pole near 10 MHz. The loads are now split: a fixed
   PMOS carries about 78 uA from its own bias, and only a small device (about 22 uA) sits on the
   control net. The worst phase margin is now 87 deg (``stability``, fast_hot).

Common-mode reference drifting with the supply
   The first reference, a divider from vdd trimmed by a mirrored current, read 0.64 to 0.76 V across
   the corners, because its 5 uA leg (w = 2 um) did not track the nb diode (w = 4 um). The reference is
   now one leg identical to the nb diode, a 2:1 PMOS mirror and a plain current into rppd, and reads
   0.68 to 0.70 V.

Loop-gain bench cross-coupling
   With shared bias and input nodes, the AC injection into one biquad copy of the stability bench
   reached the others and gave false margins of 2 to 6 deg. Each copy now has its own bias diode and
   source resistors.

Biquad past its linear range
   The whole IP read -24.4 dBc of IM3 at tt and -20.2 dBc at fast_hot (``im3``), and the biquad
   alone, driven with two tones of 0.165 V peak differential each (1.1 times full scale at the peak)
   into its three followers, read -20.6 dBc at tt, -22.2 dBc at slow_cold and -18.7 dBc at fast_hot
   (``biquad_im3``), against a stage budget of -62 dBc. Its cells ran at 0.23 to 0.24 V of tail
   current times degeneration, where the peak asks for about 1 V. Node 1 swung 2.9 dB above the
   output, and in the forward cells (Gm1, Gm3) gate and drain move in anti-phase, so at the peak the
   input device of Gm3 entered triode. The PMOS loads on the output node left saturation at the top
   peak (0.18 V of headroom at slow_cold).

   The biquad was rebuilt. Gm3 is a folded cell (``choir_gm_fwd``) whose input device runs at a
   constant current in a local loop, so its source copies its gate and the whole degeneration
   current is folded through NMOS mirrors into the output, and no device of the cell sees the output
   swing. Gm4 is rppd (3.6 kohm to vdd a side and 8.8 kohm across), which is exactly linear and
   carries half of Gm3's DC. A 1 kohm rppd across the input halved the swing at the Gm1 gates
   (widened later for the carrier at slow_cold), and node 1 now swings 8.7 dB below the output. The loads of Gm1 and Gm2 are five-eighths fixed and
   three-eighths under common-mode control, which keeps the common-mode loops at 53 deg or more.
   Each attempt, as ``biquad_im3`` at tt, slow_cold and fast_hot (schematic):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - IM3, dBc
      * - First cut
        - -20.6, -22.2, -18.7
      * - Folded Gm3, resistor Gm4, input shunt, split loads
        - -57.5, -57.4, -53.1
      * - Constant-current loop on the Gm3 input device
        - -60.3, -60.7, -56.1
      * - Gm2 tails at 80 uA
        - -62.9, -60.6, -57.5
      * - Faster Gm3 loop
        - -63.5, -60.3, -58.0

   The DC gain was then -0.87 dB at tt (-0.75 dB at slow_cold, -1.22 dB at fast_hot), 2.4 dB lower
   than the first cut, so the stages after it swing less. Q is 0.707 at tt, 0.655 at slow_cold and
   0.785 at fast_hot at code 0 (``biquad_ac``). The two biquads draw 3.3 mA. The remaining
   distortion was on the output node, where the products were 7 to 10 dB above those of node 1, and
   the stage missed its budget at slow_cold and fast_hot until the changes of the next entries.

Common mode at the crossed corners
   The common-mode reference was a mirrored current into rppd, which followed the sheet resistance
   and the temperature and read 0.56 to 0.84 V at the crossings of ``runs/crossed.toml``. The
   output loop had only 10 dB of gain, because the rppd legs of Gm4 load the output, and the output
   common mode read 0.61 V at slow_bcs and 0.81 V at fast_wcs, where ``stability`` found no
   operating point (``biquad_ac``, ``stability``, schematic). The reference is now the input common
   mode, taken at the midpoint of the input shunt (two 0.5 kohm halves), which the DAC holds at
   0.70 V at every supply. Two slow integrators compare the common-mode diode current with a fixed
   sink: one trims the fold current of Gm3, the other the bias of the fixed loads of Gm1, and the
   loads on the control nets stay the fast path.

Reference in standby
   With the input common mode on their gates, the error pairs stayed on through their tail leakage
   while en was low, node 1 rose to 0.75 V and the standby current to 50.8 uA at fast_hot
   (``standby``). A pass switch now cuts the reference from the input when nb falls, and a
   pull-down grounds it. An NMOS pass was too weak at 1.08 V and delayed start-up to 2,221 ns at
   slow_cold (``startup``, against 2,000 ns), and a PMOS pass brought it to 1,310 ns.

Cap-bank plates at fast_hot
   An off bottom plate rested at 0 V through its off switch, swung 0.15 V below ground with the
   output and turned the switch on, which cost 7 dB of IM3 at fast_hot. A long PMOS now holds each off
   plate at the DC of its own node.

Input transconductor distortion
   Gm1 ran at gm·R near 1, and its own IM3 was -63 dBc at fast_hot, the largest part of the
   biquad's total. Its pair is now 40 um wide at twice the tail current. At 80 um the input device
   reached the edge of saturation at fast_hot, where its threshold is low. With the integrators,
   keepers and this pair, ``biquad_im3`` reads -70.8 dBc at tt, -65.9 dBc at slow_cold and
   -66.1 dBc at fast_hot, within the -62 dBc budget, at 2.0 mA a biquad at tt (schematic).

Q over the capacitor corners
   Node 1 carried only MIM capacitance while the output's code-0 capacitance comes mostly from
   transistors, so Q at code 0 followed the MIM corner from 0.655 to 0.785. Node 1 now takes part of
   its capacitance from MOS gates.

Baseband offset from the Gm1 tails
   A mismatch current of the Gm1 tails reaches the output divided by Gm2 (0.11 mS), so twice the
   tail current raised the untrimmed offset at the networks to 11 to 12 mV sigma, and one seed of
   20 reads 35.3 mV at slow_cold against the trim DAC's 35 mV (``mm_offset``, schematic). The tails
   are now 90 um / 2 um, which halves their mismatch current, and the worst seed read 28 mV at
   slow_cold (``mm_offset``, biquad alone before the input shunt below). They hold the least drain
   headroom of the whole IP at slow_cold, 98.5 mV (``op``, schematic).

Output node capacitance
   The output node carries 2.2 to 2.9 pF a side of its own (followers, fold devices, common-mode
   sense), and C2 = Q·Gm4/w0 then sets Gm4 near 0.5 mS. Gm and capacitors could not be lowered
   together on that node. Node 1 and the output now carry the same capacitance, each with one cap
   bank, and a fixed 2.9 pF on node 1 matches the output node's own capacitance.

Biquad two-tone bench after the input shunt
   ``biquad_im3`` drives a fixed 0.165 V a tone. With the wider input shunt of the next section the
   biquad's output is 1.9 dB higher, and the bench read -60.9 dBc at fast_hot, against -66.0 dBc
   before. At the previous output level (0.1334 V a tone in, ``--at tone=0.1334``) it reads
   -65.9 dBc (schematic). In the whole IP the two-tone row sets the output level, so the lower
   input is the one that counts.

Harmonic-rejection path
-----------------------

Switch capacitance on the group nodes
   With switches sized for an on-resistance under 5 % of a path, their capacitance put the group-node
   corner near 400 MHz and the carrier fell to -21 dBm (``rf_path``, tt). The unit switch went from
   10 um to 2.5 um (l = 0.2 um), which gained about 4 dB. The on-resistance is now 12 % of a path at
   tt and 26 % at slow_cold. It is in the 2:3:2 ratio like the paths, so HRR3 stays above 50 dB.

Follower gain into the networks
   On average the network loads each follower with about Ru/2.9, and with the body effect the pair's
   gain into the network was about 0.63 at 0.12 mA a side. The followers now run at 0.24 mA a side,
   which gained 1.4 dB and costs 1.44 mA in all.

Driver transconductance
   The driver input device is 8 um / 0.13 um, giving 1.22 mS at 100 uA instead of about 1 mS, to win
   back about 1 dB of carrier lost to the heavier group-node load.

Mirror error of the nb bias
   A 4 um / 1 um copy of the nb diode sinks 11.6 uA, not 10 uA, at a drain voltage of 0.7 V, so the
   driver units ran at 116 uA. The driver replica in ``choir_bias`` now sits under a cascode held at
   exactly nb, with the same cascode gate as the driver, and the units run at 100 uA.

Coupling capacitors charged by the operating point
   A bench whose operating point was taken with the baseband tone at its peak charged the coupling
   capacitors to an offset that decays over about 150 ns, and the image read -43 dBc. Every bench now
   starts each baseband side at its common mode and joins the tone at a zero crossing. The image is
   then below -75 dBc (``rf_path``, every corner).

Driver swinging past its bias
   The RF path alone (``rf_im3``: followers, networks, coupling, driver and load, fed two tones from
   2 kohm a side and set for -18 dBm a tone) read -45.5 dBc at tt, -54.0 dBc at slow_cold and
   -44.1 dBc at fast_hot. I and Q each carry half of every sideband, so at the envelope peak one
   channel's units carry the whole output current, and a unit swung about 1.3 times its bias, not
   half of it. The unit input pair now runs at 135 uA a side, near the zero of its third-order term
   at every corner, and the load is 400 ohm a side with a PMOS bleed under a common-mode loop that
   carries most of the DC. The driver's bias is the sum of a fixed mirror and a constant-gm current
   from a beta multiplier on rppd, which moves the unit current 0.74 and 1.31 times from tt at
   slow_cold and fast_hot. A beta multiplier alone moved it 0.62 and 1.49 times and read -51 dBc
   at slow_cold. The bleed at l = 0.13 um cost about 3 dB of IM3 through its output conductance and
   is now at l = 0.25 um. The cascode gate comes from a divider on vdd, which lifts the input
   device's drain to 0.46 V at fast_hot (at 0.36 V the driver read -52.6 dBc), and an enable device
   opens the divider, which would draw 11 uA with en low.

   .. list-table::
      :header-rows: 1

      * - ``rf_im3``, schematic
        - tt
        - slow_cold
        - fast_hot
      * - rfp - rfn, first circuit / now, dBc
        - -45.5 / -60.5
        - -54.0 / -52.5
        - -44.1 / -58.7
      * - group node, first circuit / now, dBc
        - -54.9 / -61.6
        - -52.6 / -55.0
        - -54.2 / -64.3
      * - follower output, first circuit / now, dBc
        - -58.2 / -65.2
        - -61.1 / -64.0
        - -56.2 / -66.7
      * - RF path current, first circuit / now, mA
        - 10.49 / 12.74
        - 9.99 / 9.76
        - 10.98 / 16.62

   Every tone read -18.0 +- 0.08 dBm. The driver meets its budget of -54 dBc at tt and fast_hot. At
   slow_cold the networks set the figure: with the network level at 0.29 to 0.32 V the switches are
   left with about 0.1 V of overdrive at the peaks. Switches of twice the width read -52.3 dBc there
   and cost 1.1 dB of carrier, and were not kept.

Gate coupling corner near the tone spacing
   The coupling capacitors and the 99 kohm gate-bias resistors put a corner at 1.6 MHz, close to the
   2.5 MHz spacing of the two tones, so the gate bias followed the envelope and took hundreds of ns
   to settle, which read as a -48 dBc image in the driver's own bench. With 20 kohm the image is
   -78 to -87 dBc.

Bias replica cascode in triode
   The cascode of the driver's bias replica had its drain on the diode node and fell into triode at
   fast_hot (-88 mV of Vds - Vdsat, ``op``), as did the sink cascode at slow_cold (-16 mV). The
   replica is now a diode-connected copy of the unit's input device, and both cascodes are gone. The
   least Vds - Vdsat of the whole IP is 122 mV at tt, 111 mV at slow_cold and 84 mV at fast_hot
   (``op``, schematic with the extracted array).

Carrier short at slow_cold
   The whole IP read -13.26 dBm at slow_cold against the -12 dBm of carrier_full_scale (-11.90 at tt,
   -11.17 at fast_hot, ``tx``), and -15.46 dBm at 864 MHz (``band``). A bench of the RF path that
   prints the gain of each stage (``rf_stages``, since folded into ``rf_path``) put the loss in the driver:

   .. list-table::
      :header-rows: 1

      * - Stage, dB (``rf_stages``, ``biquad_ac``, schematic)
        - tt
        - slow_cold
        - fast_hot
      * - biquad, DC
        - -0.73
        - -0.64
        - -1.03
      * - follower
        - -2.46
        - -2.27
        - -2.69
      * - network, upper sideband against baseband
        - -7.86
        - -8.19
        - -7.62
      * - coupling
        - -0.53
        - -0.48
        - -0.60
      * - driver, gate to rfp - rfn
        - +3.25
        - +1.96
        - +4.24
      * - RF path carrier, dBm
        - -11.12
        - -12.49
        - -10.20

   The constant-gm share of the driver bias holds gm against rppd, which is 10 % high at wcs, but
   the external 100 ohm sets most of the load, so the unit current fell to 0.74 of tt with no rise
   in load to match. The fixed mirror now carries 95 uA and the constant-gm part 50 uA at tt (65 and
   80 uA before), which gained 0.41 dB at slow_cold and cost 0.16 dB at fast_hot (``rf_stages``).
   The biquad's input shunt is now two 0.85 kohm halves, which pass 0.63 of the source swing to Gm1
   in place of 0.51, and the biquad gains +1.13, +1.29 and +0.85 dB at tt, slow_cold and fast_hot
   (``biquad_ac``). The two-tone row fixes the output level, so the shunt leaves the swing of every
   later stage unchanged there. The carrier reads -9.93, -10.97 and -9.47 dBm (``tx``) and
   -13.13 dBm at 864 MHz at slow_cold (``band``), IM3 -51.2 dBc at slow_cold (``im3``), and the
   supply 18.54 mA at the fast process (``idd``), on the schematic with the extracted array.

   The stage figures above came from a bench whose I tone stepped to its peak just after the
   operating point, where every other bench joins its tones at zero crossings. ``rf_path`` now
   prints the same stage gains with the I tone joining a quarter period later, and on the final
   circuit it reads as follows (``rf_path``, ``signoff sim`` at each corner, schematic with the
   extracted array). The driver's +2.36 dB at slow_cold is the +1.96 dB above plus the 0.41 dB
   that the fixed mirror gained.

   .. list-table::
      :header-rows: 1

      * - Stage, dB (``rf_path``)
        - tt
        - slow_cold
        - fast_hot
      * - follower
        - -2.48
        - -2.29
        - -2.71
      * - network, upper sideband against baseband
        - -7.86
        - -8.19
        - -7.62
      * - coupling
        - -0.53
        - -0.48
        - -0.60
      * - driver, gate to rfp - rfn
        - +3.35
        - +2.36
        - +4.07
      * - RF path carrier, dBm
        - -11.04
        - -12.12
        - -10.38

What sets HRR3
   HRR3 reads 53.6 dB on ``rf_path`` at tt. One change a run, on the RF path alone: switches of
   twice the width 53.8 dB, no group-node wire and plate capacitance 52.9 dB, ideal followers through
   50 ohm 52.6 dB, the LO through 1 ohm (no edge loading or pin imbalance) 53.6 dB, no dummy switches
   53.2 dB, and the baseband at half scale 56.2 dB. None of the named effects moves it by more than
   1 dB, and only the level does. Each channel's double-sideband signal, cubed, falls on 3fLO - fBB,
   where the I and Q parts add, so part of the product is third-order distortion of the chain at
   full scale. HRR3 stays under the stretch row's 55 dB.

Driver array layout
-------------------

The array is one row of 37 slots at a 3.4 um pitch: a dummy, 17 units, a centre dummy, 17 units and
a dummy. Every group's centroid is the centre slot, each group spans both halves, and the I and Q
groups alternate but for one pair on each side, which the odd group sizes force. The twelve gate
buses run the whole row and every unit's risers cross the whole bundle, so every unit sees the same
gate wiring and only the via picks the bus. ``signoff run signoff/choir_drv_array.toml`` passes
DRC, LVS and the row ``channel_gm`` at every corner (extracted layout).

Gate buses too close
   At 0.25 um spacing each gate net carried 58 to 62 fF, 24 fF of it to each neighbour (I to Q, and
   ia_p to ia_n), from 125 um of parallel Metal2 (``signoff extract``). At 1.0 um spacing, with the
   vss bus one gap away, the gate nets carry 28.7 to 34.1 fF and at most 6.9 fF to a neighbour.

Extraction a finger at a time
   Magic writes one transistor a finger, 444 devices where the schematic has 136, which made a 20 ns
   transient of the array 3.4 times slower and the whole-IP operating point 1.5 times slower. The
   whole-IP benches simulate the extraction with each transistor's fingers merged into one device of
   ng fingers with its junction areas summed (``scripts/merge_fingers.py``). That netlist gives the
   cascodes about 2.4 fF less drain capacitance than Magic's and reads about 1 % more
   transconductance in ``drv_array``.

LO-feedthrough trim
-------------------

Detector mixer level
   NMOS sampling switches at the level of the gain pairs' inputs (0.6 to 0.7 V) have about 4 kohm at
   slow_cold. The mixer now works at 0.28 V, and PMOS followers lift its outputs to 0.67 V for the
   NMOS pairs.

Detector gain per stage
   The first stages gave about 10 dB each. Wider pairs (96 um and 64 um at l = 1 um) and longer rppd
   loads brought them to 16.0 and 15.2 dB at tt (``det_gain``). The sum was 31.2 dB at tt and 33.6 dB
   at slow_cold, but 28.2 dB at fast_hot, under the specification's 30 dB. The gain of a resistively
   loaded pair is gm/Id times the load drop, and at fast_hot both fall (the pair at 85 C, the drop
   with bcs resistors). The tails now run at 50 uA instead of 100 uA, which moves the pairs deeper
   into weak inversion, and the loads are 2.3 times longer, so each drop is 0.45 V instead of 0.40 V.
   The detector reads 34.5 dB at tt, 36.9 dB at slow_cold and 31.7 dB at fast_hot (``det_gain``,
   schematic), the tail of the second stage keeps 126 mV of Vds - Vdsat at slow_cold, and the input
   offset is 3.5 mV at 3 sigma (20 seeds, fast_hot) against the plan's 4 mV.

Detector offset
   The first detector had 5.1 mV of input offset (3 sigma, 20 mismatch samples of the gain stages and
   followers). Larger followers and pairs and long PMOS mirrors bring it to 3.5 mV, inside the plan's
   4 mV.

Comparator hysteresis
   The first comparator ended in a NAND SR latch, which loaded the two StrongARM outputs differently
   with the stored state and gave 1 to 6 mV of hysteresis. Two equal inverters now buffer the outputs
   into a NOR latch, and forward and reverse input ramps agree within 0.27 mV.

Comparator start
   An early latch skew left the operating point metastable (out at 0.56 V at slow_cold). The latch is
   skewed toward out high and carries a nodeset, and both the operating point and a supply ramp start
   with out high at every corner.

Comparator offset
   The offset was 4.6 mV sigma over 20 seeds at tt (``mm_comparator``), about 14 mV at 3 sigma
   against the plan's 10 mV. A larger input pair (9.6 to 48 um2) and latch (0.9 to 8 um2) had moved
   sigma only from 5.1 to 4.0 mV. Runs of 20 seeds at tt showed where it comes from: longer
   precharge devices left sigma at 4.5 mV, and a latch of four times the area raised it to 5.9 mV,
   while a pair of the same area at l = 0.5 um (twice the gm) lowered it to 3.8 mV. The offset is
   set by the latch, referred to the input through the pair's gm. A pair of 288 um / 0.5 um with the
   latch NMOS at 8 um / 0.5 um read 2.3, 1.8 and 2.7 mV sigma at tt, slow_cold and fast_hot, 7.9 mV
   at 3 sigma at the worst corner, but failed the decision run (next entry). The pair is now
   96 um / 0.5 um, the first cut's gate area, with the smaller latch, and read 3.6, 2.3 and
   4.4 mV sigma at tt, slow_cold and fast_hot, 12.8 mV at 3 sigma at fast_hot (``mm_comparator``
   with its inputs at 0.79 V, schematic).

   The clocked tail was 4 um / 0.13 um, which put the pair in strong inversion and left little gain
   ahead of the latch. At 0.5 um / 2 um (about 7 uA) the pair integrates near weak inversion, and
   with the inputs at 0.79 V the offset fell to 1.42, 1.42 and 1.28 mV sigma at tt, slow_cold and
   fast_hot with the same gate area, so the charge shared at the swap stays as it was. A
   1 um / 0.5 um tail gave 3.1 mV sigma at tt, and a 0.3 um / 5 um tail did not resolve within
   28 ns at slow_cold. The comparator now decides a 0.1 mV input in 8.4, 11.5 and 8.7 ns, within
   the 50 ns of a compare (20 seeds a corner, schematic).

Comparator input level
   The offset bench held the comparator's inputs at 0.79 V, but the detector's outputs sit at
   0.74 V at tt and 0.64 V at slow_cold, and with the detector's own mismatch they spread from 0.58
   to 0.73 V at slow_cold, since their level is the supply less the stage-2 load drop. At 0.64 V
   the offset is 2.95 mV sigma at slow_cold (7.7 mV with the old tail), and at 0.58 V about 15 mV
   sigma with either tail, because the NMOS pair barely conducts. ``mm_comparator`` now takes the
   input level from a detector of its own in trim mode, with its own mismatch draw, and searches a
   window of +-100 mV. It read 11.8 mV sigma, 35 mV at 3 sigma, at slow_cold (20 seeds,
   schematic), so the comparator_offset row stays open. A detector output level raised well above
   0.6 V at slow_cold, or a comparator with a PMOS input pair, would close it.

   The search then simulated the whole detector in each of its steps only to hold that level. The
   bench is now two decks run one after the other by ``scripts/chain.tcl``: the detector's
   operating point prints the level, and the search runs on the comparator alone at that level,
   10 CPU s a seed in place of 50. The levels are the same seed by seed, but the comparator now
   draws its mismatch first, so its offsets are other draws of the same statistics: 21.6 mV at
   3 sigma at slow_cold (sigma 7.1 mV), 4.5 mV at tt and 3.7 mV at fast_hot (20 seeds a corner,
   ``signoff sim``, schematic), against 41, 5.1 and 3.3 mV on the earlier draws. Below 0.6 V the
   offset is so steep in the level that 20 seeds do not pin its spread down: seed 12, at 0.579 V,
   read -54.6 mV on one draw and +22.6 mV on the other. The row stays open either way.

Swapped compare lost to charge sharing
   With the 288 um pair, four of four decisions came out wrong at tt and fast_hot (``decision``):
   both compares gave the same answer. Between the two compares the comparator swaps its inputs,
   and each input's gate, still charged to one held sample, is connected to the other sample's hold
   capacitor. The comparator's input takes 0.13 pF precharging and 0.59 pF comparing (96 um pair,
   tt), against 1 pF of hold capacitance, and the larger pair took more than the hold capacitor, so
   the swapped difference kept its sign. The hold capacitors are now 4 pF, and with the 96 um pair the
   decisions are all right at tt, with 13.2 to 13.8 mV held (``decision``, schematic). Note that
   ``choir_trim`` raises ``cmp_swap`` on the edge that lowers ``cmp_clk``, so the swap meets the pair
   with its full channel charge. A swap held back until the precharge has ended may let a larger
   pair work; it has not been tried.

Comparator input switches at the lowest level
   With its inputs at the detector's own level the comparator read 21.6 mV at 3 sigma at
   slow_cold, and the seeds that read worst were those whose level fell near 0.58 V. There the
   input switches (1 um NMOS, 2 um PMOS) have 1.08 V less the level on the NMOS gate and the level
   itself on the PMOS gate, both near the threshold, and ``mm_comparator`` read 34 kohm on the
   direct switch at 0.594 V (slow_cold, seed 1). The pair's gates are kicked when the clock pulls
   the tail node down, and they settle back through the two switches, whose resistance near the
   threshold differs by tens of percent from seed to seed. The switches are now 4 um NMOS and
   16 um PMOS, and ``mm_comparator`` prints the direct switch's resistance at the level
   (``input_switch_kohm``): at most 4.1 kohm at slow_cold. The offset's sigma is 0.97, 0.85 and
   0.97 mV at tt, slow_cold and fast_hot, and the row reads at most 3.2 mV at 3 sigma about the
   mean (20 seeds a corner, schematic). With 8 um PMOS it was 4.6 mV at slow_cold, set by the two lowest levels.

   A tail biased from a diode and a 100 kohm resistor on the clock, which keeps the pair's current
   independent of the level, was tried first. It held the tail node at the pair's Vgs after the
   decision, so oa stopped near 0.55 V and the output stage did not register the decision within
   28 ns at slow_cold.

Detector axis one LO phase later
   The code's leak reaches rfp/rfn 66.8 deg after the lo0 fundamental at tt (path lag of the lrr
   fit), while the detector's I axis sat at 40.0 deg and its Q axis at 130.1 deg, 29.4 and 24.3 deg
   off the directions in which the codes move the leak. The first capacitor pair of every set now
   samples on the same LO phase as the second (I direct on lo315, swapped on lo135; Q direct on
   lo45, swapped on lo225), which turns each axis by about 20 deg and raises the set's conversion by
   0.7 dB, since both pairs sample the same instant. With the shared switches of the next entry,
   ``lrr_det`` reads the I axis at 62.3, 68.6 and 58.6 deg at tt, slow_cold and fast_hot, against
   path lags of 66.8, 69.1 and 65.0 deg (``det_path``), and the Q axis 90.2 to 90.3 deg later
   (schematic). Halving the gate drivers' inverters turned the axis only 0.7 deg further and was
   not kept.

   ``det_path`` reads the path lag at the band edges: 54.1 and 83.8 deg at tt, 55.6 and 86.9 deg at
   slow_cold, 53.2 and 81.2 deg at fast_hot (432 and 864 MHz, schematic). The leak turns 30 deg
   from 432 to 864 MHz and the axis about 14 deg (``make long`` before this change), so the axis
   errors at 864 MHz are the largest. ``make long`` on the moved sets reads the I axes at 54.0 and
   68.5 deg at tt, 59.8 and 80.3 deg at slow_cold and 51.0 and 63.4 deg at fast_hot, and the Q axes
   within 1.2 deg of them (``det_axis``, 2 mV tone, schematic): errors of -0.1 and -15.3, +4.2 and
   -6.6, and -2.2 and -17.8 deg against the path lags, inside the 24 deg that three passes need.
   ``det_axis`` reads about 2.4 deg earlier than ``lrr_det`` at 600 MHz, and the code moves the leak
   about 2.6 deg past the path lag, so the two offsets roughly cancel in these errors.

   The odd LO pins now drive four NAND inputs each and the even pins none. Each even pin carries a
   dummy of four NAND inputs, NMOS and PMOS with their drains on the rails as the disabled NANDs'
   drains are, so nothing leaks through them. ``det_gain`` prints each pin's load with den low,
   the capacitance at 100 MHz averaged over the pin at 0, vdd/2 and vdd: 11.80 fF on the even pins
   and 11.67 fF on the odd ones at tt, a spread of 1.0 % (1.1 % at slow_cold, 1.0 % at fast_hot,
   schematic). Over 20 mismatch seeds the spread reaches 4.7 %, from the gate capacitance of the
   inputs themselves.

Direct and swapped offsets
   A - B carries half the difference between the mixer's offsets in the direct and swapped orders,
   and the lrr fit read it up to 13 mV. With the tone of ``lrr_det`` set to zero, so that only the
   offsets remain, it read 8.4 mV sigma at slow_cold on the I set (5 seeds, up to 13.2 mV). The
   direct and swapped orders used separate switch pairs and gate drivers, so each order carried the
   charge injection of its own switches: at 600 MHz a difference of 0.01 fC a cycle is already
   1 mV at the detector output. Each role's switch pair is now shared by both orders: a NAND2 takes
   the direct phase's NAND or the swapped one's and drives the switches, and the orders differ
   only in which of its inputs moves. This halves the sampling switches to 16. A buffer of two
   inverters after the NAND2, to give both orders the same gate edge as well, turned the axis
   17 deg later at tt and 29 deg at slow_cold and was dropped. With the tone at zero the difference
   at A - B now reads at most 2.9 mV at slow_cold, 2.0 mV at tt and 1.5 mV at fast_hot on either set
   (5 seeds a corner, schematic); 20 seeds have not been run. The lrr fit, whose 10 mV tone also
   carries any difference between the two orders' conversion into its offsets, read 0.6, 2.7 and
   0.2 mV on the worse set at tt, slow_cold and fast_hot without mismatch.

   The NAND2's PMOS are 1.5 um: at 2 um the detector drew 6.5 nA more with den low at fast_hot
   than before (``det_gain``, idd_off_ua 0.3134 against 0.3069 uA); it now draws 0.2875 uA. The
   detector's current in trim is unchanged (147.8 uA at tt), its gain reads 34.4, 36.9 and
   31.6 dB at tt, slow_cold and fast_hot, and its input offset 3.1 mV at 3 sigma at the worst
   corner (``det_gain``, 20 seeds a corner, schematic).

Axis bench at a small tone
   ``det_axis`` drove a 10 mV peak tone. It now drives 2 mV, about three LSB steps at rfp - rfn.
   At tt it reads the I axis at 59.7 deg and the Q axis at 58.8 deg after the lo90 fundamental,
   about 2.6 deg earlier than ``lrr_det``, with 22.5 dB of gain (``det_axis``, schematic). The gap
   to the lrr fit's 28.3 dB is mostly that A - B is taken from lpp alone, half the differential
   output, and not compression. The run took 830 s on a machine shared with other runs; the
   circuit has 175 transistors against 183 before, and ``decision`` ran 16 % faster than on the
   earlier circuit under the same load (next entry).

Decision at the code's own phase
   ``decision`` put a 1 mV leak at 22.5 and 112.5 deg, where the circuit's leak arrives 65 to
   69 deg after the lo0 fundamental. It now puts 0.57 mV, the smaller end of one LSB's step at
   rfp - rfn (1.05 to 1.3 mV at the networks through the path's 0.545 V/V), at 67 and 247 deg for
   I and 157 and 337 deg for Q. Every decision is right at tt, slow_cold and fast_hot, with 8.6 to
   9.2, 9.0 to 9.7 and 7.0 to 7.3 mV held at A - B (``decision``, schematic). The circuit with its
   sets on adjacent phases held 4.9 to 5.4 mV there at tt, its axis 27 deg off. On the same loaded
   machine a run took 350 to 368 s at tt against 429 to 433 s for that circuit.

Trim started against an old Q code
   A trim set the I code to 32 but kept the Q code from before it, so after a load of 0 or 63 the
   first I search ran against a Q error of 32 LSB, and two passes at the detector's axis error left
   a fifth of it. ``choir_trim`` now starts both codes at 32 and runs three passes of I then Q,
   about 63 us at 40 MHz. ``den`` also switches the half-unit cell of each DAC, so every trial is
   judged below its code during a trim and the final codes apply without it. The logic bench runs
   trims after loads of (0, 63) and (63, 0), checks both codes at 32 at the start and three Q
   searches a trim, and aborts in both searches of the third pass and right after a reset with
   ``done`` low: 0 failures and no unknown output (``logic``). The routed logic keeps 0 violations
   and 17.98 ns of setup and 0.146 ns of hold slack (``flow``, routed layout).

Half-unit cell worth a quarter LSB
   The fit reads each group's step with ``den`` high against low at code 32: -0.216 mV against an
   LSB of 0.863 mV at the networks, a quarter of an LSB and not a half (``lrr``, tt, no mismatch,
   model fitted to schematic block runs). A code bit moves its unit's current from one output to
   the other, which is two units of differential current, while the half-unit cell adds half a
   unit to one output only. A whole unit switched onto one output gives the half LSB.

Trim DAC step at the networks
   The first DAC copied the nb diode (4 um / 1 um) into a 1 um / 1 um NMOS whose drain sat at vdd
   less the PMOS diode's Vsg. At its own drain voltage its share of the reference was 0.97 at tt,
   0.78 at slow_cold and 1.16 at fast_hot. The narrow-width effect alone gives 0.81, 0.71 and 0.91
   at the nb diode's Vds, and the drain, at 0.59 to 0.98 V against nb's 0.29 to 0.41 V, adds the
   rest through the output conductance. The LSB current read 0.128, 0.103 and 0.153 uA (``mm_trimdac``, schematic), and the LSB at the
   networks 0.86, 0.68 and 1.01 mV against the plan's 1.05 to 1.3 mV. The transresistance from node 1
   to the networks, by contrast, holds at 6.6 to 6.7 mV per uA at all three corners.

   The copy is now an exact twin of the nb diode (XM1, 4 um / 1 um, 10 uA) under a cascode (XM95)
   whose gate is two NMOS diodes above ground: a long one (XM100) near the nb diode's Vgs and one
   (XM99) near the cascode's Vgs. They carry 2.2 to 2.9 uA from a leg of their own on nb (XM96 to
   XM98), so the bias needs no start-up. XM1's drain then sits 0 to 31 mV under nb and its current
   within 1.7 % of 10 uA at the three corners (``op``, schematic). The PMOS diode has 111 unit widths, so a unit carries about 90 nA. A code
   step moves a unit from outn to outp, which changes the difference by two units' currents, while
   the half-unit cell adds to outn alone. At half a unit's current (1 um / 16 um) it gave 0.25 LSB,
   so it is now a unit (1 um / 8 um).

   ``mm_trimdac`` now runs the DAC into the biquad, the channel's three follower pairs and the I
   networks, and reads each group at codes 0 and 63 in LO states B and C, whose mean loads every
   group as the running LO does. Nominal figures (schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - LSB current, uA
        - LSB at the networks, mV
        - Range at the networks, mV
        - Half cell, LSB
      * - tt
        - 0.179
        - 1.201
        - +-37.8
        - 0.500
      * - slow_cold
        - 0.176
        - 1.172
        - +-36.9
        - 0.500
      * - fast_hot
        - 0.181
        - 1.202
        - +-37.9
        - 0.487

   Over 20 mismatch seeds at each corner the LSB at the networks reads 1.110 to 1.259 mV at tt,
   1.073 to 1.236 mV at slow_cold and 1.122 to 1.249 mV at fast_hot, the range at least +-33.8 mV,
   the half cell 0.478 to 0.511 LSB and the least step 0.679 LSB (slow_cold seed 11). Sigma is
   2.7 to 3.5 % of the LSB.

   The DAC current stays within 1.5 % over the five crossings as well, but the transresistance
   follows the rppd corner through the degeneration of Gm2, and the LSB at the networks reads
   1.035 mV at slow_bcs and 1.381 mV at fast_wcs (``signoff sim runs/crossed.toml mm_trimdac``,
   schematic). Both crossings miss the 1.05 to 1.3 mV window, whose 1.24:1 span is narrower than the
   rppd's 1.3:1. A unit that follows 1/R of an rppd needs a stable voltage across that resistor, and
   the cell's only reference, the nb diode's Vgs, moves from 0.29 to 0.41 V over the corners.

   The cascode and its bias cost headroom: the least Vds - Vdsat of the whole IP is now in the DAC,
   83 mV at slow_cold (XM95) and 65 mV at fast_hot (XM100, a diode), against 98 and 87 mV before
   (``op``, schematic). Start-up at slow_cold reads 1,145 ns against 1,136 ns before (``startup``,
   schematic), and the untrimmed baseband offset at the networks stays at most 22.4 mV over five
   seeds at slow_cold (``mm_offset``, schematic). The wider copy also leaks more with ``en`` low: ``standby``
   reads 1.994 uA at fast_hot against 1.91 uA before (schematic), 42 nA more a DAC. In a run of one
   DAC with nb at 0 V at fast_hot, XM1 passes 24 nA through the cascode (the 1 um copy passed
   12 nA), and the bias leg 29 nA (XM96 and its mirror XM98), while the units carry 15 nA
   mirrored from XM2. A weak pull-up on pb gated by nb cut the DAC from 84 to 76 nA, short of the
   43 nA of the first DAC, so it was not kept. Since XM1's leak follows its width, the DAC needs a
   power-down switch of its own, driven from an nb sense as in the followers, to return to the
   earlier standby current. This has not been done.

Power-down
----------

Standby leakage at fast_hot
   With en low the IP drew 45.5 uA at fast_hot (``standby``). A bench that sums each device's
   current with en low (``standby_leak``) found 7.9 uA a biquad through the Gm4 resistors into the
   Gm3 fold, 2.7 uA a follower pair through its sinks, 3.1 uA in each Gm3 and 2.0 uA in the driver
   load. Long-channel lv NMOS leak 15 to 26 nA/um at 85 C with their gates at 0 V, more than
   short ones, and PMOS mirrors copy the leakage of their reference sinks. The power-down now uses
   PMOS head switches at l = 0.5 um where the current is common mode or the headroom is spare,
   short-channel footers under the references that turn off, pull-ups on the PMOS bias nets and
   node 1 pulled to ground. Each attempt, as ``standby`` at fast_hot (schematic):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - uA
      * - No power switch
        - 45.5
      * - First cut of heads, footers and pull-ups
        - 3.74
      * - Head switch on the Gm3 feedback and fold in place of pull-ups on its loop nodes
        - 2.57
      * - Detector footers on den, buffered head gates
        - 1.88
      * - Stacked nb detectors, the Gm1 trim device through its footer
        - 1.68
      * - Wider fold, Gm4 and detector heads, for headroom and detector gain
        - 1.93

   The standby current is 0.054 uA at tt and 0.013 uA at slow_cold, and 0.12, 1.74 and 1.92 uA at
   the crossings slow_hot_low, fast_hot_low and fast_wcs. At ff and 85 C an lv PMOS at l = 0.5 um
   leaks 0.25 nA/um and an lv NMOS 23 to 26 nA/um, and what must stay sums to about 1.9 uA: the
   driver stacks that hold rfp and rfn at vdd through the loads (0.34 uA), about 1,000 um of l = 1 um
   PMOS load a biquad, the head switches sized for transmit, the detector's gate drivers and the
   bias. The 1 uA row stays open. An hv power switch leaks about 20 times less.

   The op headroom, the start-up times and the transmit moved little: 122.6, 113.6 and 85.0 mV
   (``op``), start-up within 1,536 ns (``startup_rails``, slow_cold, 200 ns slower than before), and
   -11.93 dBm, 55.33 dB and 73.12 dB of carrier, HRR3 and HRR5 at tt (``tx``), all before the
   carrier change of the previous section.

Comparator latch at its metastable point
   The ``standby`` operating point found the comparator's SR latch at its metastable point, drawing
   113 uA at fast_hot. The bench now reads the supply after a 3 ns transient, in which the latch
   falls to one side.

Pull-ups on the Gm3 loop nodes
   Pull-ups that held the Gm3 loop nodes off leaked 0.27 uA a side through the input and mirror
   devices, and without them the operating point did not converge. A head switch on the fold
   replaced them.

Footers under the output common-mode sink and the detector
   A 4 um footer under the sink of the driver's common-mode loop moved rfp by 13 mV at tt (``op``),
   and narrow detector footers cost 0.3 to 0.4 dB of detector gain (``det_gain``). The footers are
   40 um and 80 um wide, and the detector gain is within 0.05 dB of its value before. A Gm3 fold head
   of 200 um took 27 mV of headroom from the fold input device at slow_cold; at 400 um the whole IP
   keeps 113.6 mV (``op``).

Simulation
----------

Trim logic reset at the start of a run
   The first transmit runs read an LO feedthrough of -15 dBc. The benches released ``rst_n`` at 2 ns,
   before the first clock edge at 5 ns, and the asynchronous reset of ``choir_trim`` saw no falling
   edge, so the codes stayed unknown and the bridges drove the DAC switches to mid-rail. The benches
   now hold ``rst_n`` low across the first clock edge, and the LO feedthrough reads -62 dBc (``tx``,
   tt).

Transient step and run time
   The whole IP takes about 1,000 PSP transistors, three times the harmonic-rejection path alone, and
   ran at 6.6 CPU s per simulated ns with a 5 ps step limit. With a 20 ps limit it runs at 4.9 s/ns,
   and the carrier, HRR3, HRR5 and image move by less than 0.03 dB (``tx``, tt, both runs on the same
   netlist). The XSPICE devices of the trim logic would also cut trtol to 1 for the whole circuit;
   ``set xtrtol=7`` keeps the usual factor, which took a 20 ns run from 237 s to 175 s.

Trim logic after a reset of the simulator
   A bench that changes a parameter with ``alterparam`` and ``reset`` and runs a second transient
   stalled in its second run: ngspice's d_cosim does not come back from the reset (a 6 ns test of
   ``im3`` slept with no CPU time). The start-up runs are therefore two decks, one from zero and one
   with the loops preset to opposite rails, and the ``im3`` bench, which needs a reset to set its
   tone level, drives the analog top with the mid-scale codes that the logic holds after its own
   reset.

Supply-current measure
   The first ``idd`` deck read its ``.meas`` results as vectors in its control block, where they do
   not exist, so it printed no current. The averages are now taken with the control-language
   ``meas`` command. The transmit current is 12.1 mA at tt (``idd``).

Start-up run time
   With the LO frozen the start-up run still took about 0.65 CPU s per simulated ns (1,615 s for
   2.5 us at tt, on a loaded machine). The frozen LO was a pulse source with equal levels, and ngspice
   still sets a breakpoint at every one of its edges, so the run took a short step after each of
   19 breakpoints a nanosecond. A frozen LO now delays its first edge by a second. The same run takes
   109 s (0.044 CPU s per simulated ns) and settles at 1,074 ns, against 1,075 ns before
   (``startup``, tt).

Decision run stopped at 2.175 us
   The ``decision`` deck stopped with "timestep too small" at 2.175 us at every corner. Every edge of
   its 25 ns sequence falls on an LO edge at 600 MHz, and at 2.175 us the two breakpoints differ by a
   rounding error. A deck of the comparator alone with the same sources stopped at the same instant,
   and ran to its end without the LO sources or with the sequence 0.37 ns late. The sequence sources
   of the deck now start 0.37 ns late. No solver setting changed.

Headroom check hid devices in triode
   The operating-point script left out every device whose Vds was under a third of its overdrive, as
   a switch. A saturated device that falls deep into triode at a corner then drops out of the figure.
   The script now takes a list of the circuit's switches by their role (``benches/op_switches.txt``),
   fails when a pattern of the list names no device, and holds every other conducting transistor to
   Vds - Vdsat >= 0.

Two-tone level set from a half-scale tone
   The ``im3`` bench set its tones from the gain of a single tone at half scale, which compresses less
   than two tones at -18 dBm each, and the tones landed 0.1 to 1 dB under the level. The gain run now
   uses one tone of the square root of three times the expected tone amplitude, which compresses as
   each of two tones does to third order, over 20 carrier periods (85 ns in place of 150 ns). The
   two-tone run then checks both tones, and when one is more than 0.35 dB off it runs once more with
   each tone corrected.

CI over its time
   The CI check run took 83 minutes and 523 CPU minutes, against the plan's 60 minutes. Two causes
   were found. A whole-IP run costs 4.9 CPU s a simulated ns alone and 7.8 s/ns with eight runs
   sharing the machine (``tx``, tt), and the LO edges set that cost, not the step limit: with a 40 ps
   limit and a 25 ns shorter settle, ``tx`` ran at 5.0 s/ns against 4.9 s/ns, and HRR5 moved by
   0.38 dB and HRR3 by 0.11 dB, so neither change was kept. An LO of tanh edges, which sets no
   breakpoints, ran about 15 % slower over the first 30 ns. Second, ``signoff`` starts runs in the
   order of the rows, the specification's first, so the three 25-minute ``decision`` runs started
   last and ran alone for the last 15 minutes.

   The sideband check is now a bench of its own, a 20 MHz tone over a 50 ns period (100 ns and about
   10 CPU minutes, ``sideband``, tt), in place of a 200 ns ``tx`` run of 16 to 26 CPU minutes. The
   ``idd`` run averages over 30 ns of transmit and 20 ns of trim, 135 ns in place of 160 ns, which
   moved the transmit current by 0.006 mA and the trim current by 0.10 mA, which stays 0.7 mA under
   the transmit one (``idd``, tt). The ``decision`` bench runs each axis as a run of its own, the
   second case still starting from the held state of the first, so its six runs of 1.1 us fill the
   end of a CI run.

   The relative tolerance had been 1e-4 for every run. At the default 1e-3 a ``tx`` run at tt took
   2.7 in place of 4.9 CPU s a simulated ns, and its carrier and image moved by 0.016 and 0.02 dB,
   but HRR3 moved by 0.18 dB and HRR5 by 0.68 dB. The products far below the carrier need the tighter
   tolerance, so ``tx`` and ``im3`` keep 1e-4. The runs that read a carrier, a current or a held
   voltage take 1e-3, each after a paired run: ``band`` (the carrier at 864 MHz moved by 0.011 dB at
   slow_cold, at 1.8 times the speed), ``idd`` (under 0.005 mA at tt), ``sideband`` and
   ``decision`` (held differences within 0.03 mV and the same decisions at tt, at about twice the
   speed).

   With these changes the CI check run took 61 minutes and 451 CPU minutes (longest run
   34.5 CPU minutes). ``mm_comparator`` took 110 CPU minutes of it, because it now simulates the
   detector that sets the comparator's input level in every step of its search, about 2 CPU minutes
   a seed. Its search now ends at 0.1 mV (11 steps of a +-100 mV window) and each step runs 30 ns
   with a 50 ps step limit, 28 ns after the clock as before. That takes 0.8 CPU minutes a seed, and
   every seed's offset stays within 0.06 mV of the earlier run at each corner (``mm_comparator``,
   20 seeds a corner, schematic).

   Where a whole-IP run spends its time was then measured on the first 10 ns of ``tx`` at tt with
   ngspice's own counters. Device evaluation takes 85 % of it, at about 200 time points a simulated
   ns: some 13 steps of 3 ps across each 37.5 ps LO ramp, and 17 more while the nodes settle after
   it, every 208 ps. Without the detector and comparator (218 of 853 devices, idle in transmit) the
   run took 17 % less time over the same time points. The cost is set by the device count and the
   LO edges, and none of the following halved it without moving a figure by more than 0.1 dB, so
   none was kept (paired runs against the CI check run's figures, schematic with the extracted
   array):

   * Trapezoidal integration for ``tx``: 10 % faster at tt, and HRR5 moved by 0.29 dB.
   * ``tx`` with 40 ns of settling in place of 100 ns, with trapezoidal integration: HRR5 moved by
     0.67 dB at slow_cold, and the LO leak read -51 dBc in place of -73 dBc at tt, because the
     coupling capacitors' transient had not decayed.
   * The default relative tolerance for ``im3``: 2.0 in place of 4.6 CPU s a simulated ns, with both
     tones within 0.002 dB, but IM3 moved by 1.0, 0.10 and 0.73 dB at tt, slow_cold and fast_hot.
   * The default relative tolerance with a 40 ps step limit for ``det_axis``: about half the time,
     but the axes moved by 1.4 degrees at slow_cold. Its 10 mV tone is small beside the 0.7 V node
     levels that a relative tolerance follows.

   Three changes were kept. ``mm_comparator`` searches on the comparator alone at the level from
   the detector's operating point (Comparator input level), 0.12 in place of 0.8 CPU minutes a seed.
   ``band`` settles for 50 ns in place of 100 ns ahead of its period, and its carrier moved by 0.009,
   0.012 and 0.014 dB (fast_hot and slow_cold at 864 MHz, tt at 432 MHz). ``det_axis`` takes a
   40 ps step limit at the usual tolerance, which moved the axes by at most 0.07 degrees, the gains
   by at most 0.016 dB and the offsets by at most 0.006 mV at tt, slow_cold and fast_hot. Those runs
   took 781 to 816 CPU s against 974 to 1000 s in the CI check run, which ran beside seven others, so
   the saving is smaller than that comparison suggests.

   The CI check run of 61a9f87, which also runs the model's rows and the flow, took 59 minutes and
   416 CPU minutes, its longest run 33.2 CPU minutes (``im3``). The transistor benches took about
   280 CPU minutes of it, from 413, and the model's runs 134 (``lrr`` 108, ``agree`` 18, ``hrr_mc`` 8).
   Both are still over the plan's budget on the slower machine, about twice this one's time.

   The trim's new rows were counted before they landed: ``lrr_tx`` adds about 17 CPU minutes and
   the networks in ``mm_trimdac`` about 9. Against them, ``lrr_top`` takes six whole-IP operating
   points in place of eleven (LRR run time), and the detector's axis rows come from the detector
   run inside every ``lrr`` run, against the direction in which the codes move the leak, so the
   settled ``det_axis`` run (about 34 CPU minutes a CI) is now a design bench and runs at the band
   edges in ``make long``. The CI check run of 1913f2d took 58 minutes and 390 CPU minutes in 513
   ngspice runs, its longest run 32.3 CPU minutes (``im3``): ``im3`` 95, ``lrr`` 88, ``tx`` 41,
   ``band`` 34, ``decision`` 29, ``agree`` 18, ``lrr_tx`` 17, ``idd`` 16 and ``mm_trimdac`` 15 CPU
   minutes. That is about the time of the two runs before it with two more rows' runs, and still
   8 minutes over the plan's 50 minutes on eight cores. The 120 ns detector run of ``lrr`` (about
   a minute of each run, 60 runs a CI) is the largest piece that no row's tolerance holds fixed.

LRR run time
   One ``lrr`` run at tt took 114 s of analysis: 44 s of whole-IP operating points and AC in
   ``lrr_top``, 66 s of the 120 ns detector run in ``lrr_det`` and 4.5 s of ``mm_comparator``. Every
   operating point of the whole IP from scratch fails its first Newton run and goes on to dynamic
   gmin stepping, about 440 iterations at 7 to 9 ms each. The following were tried on the same
   netlist and none was kept:

   * One dc sweep of an index source decoded by B sources into the LO state, the codes and ``den``,
     so that each point starts from the last one: a step from code 32 to 33 failed even with 400
     Newton iterations. The 12 points took 39 s as a sweep. With the sources ramped between the
     points in steps of a tenth, eight transitions still fell back to gmin stepping, and the sweep
     took 36 s, against about 33 s for 11 separate operating points.
   * A shunt of 1e9 ohm in place of 1e12 ohm, or the sparse solver in place of KLU: the same gmin
     stepping, and the shunt moved a network offset by 17 uV.
   * ``lrr_det`` without its 40 ps step limit: 78 s against 61 s, and the axes moved by 0.07 deg.
   * A geometric extrapolation of each step's settling from the last three LO periods: the axes
     moved by 0.3 to 1.8 deg against 40 ns steps, since the sampled difference settles in more
     than one mode.

   ``.option noopiter`` skips the first Newton run and takes each operating point from 543 to 442
   iterations with the same solution to 1e-15 V, and two of the four AC runs are gone, since one
   run reads the path at 600 MHz and the source resistance at 1 MHz. The new fit also needs three
   more operating points (code 63, and codes 0 and 63 in the second LO state), so ``lrr_top`` costs
   what it did. Against 40 ns steps, the 15 ns steps of ``lrr_det`` read the axes 0.18 and 0.25 deg
   high and the swapped offsets 1.0 and 0.53 mV high at A - B (tt, no mismatch), so the detector's
   offset split that ``lrr`` prints is mostly the run's own settling.

   Every bit of a DAC drives the same node, so each bit's step is its current source's share of
   the full-scale step. ``lrr_top`` now reads the six bit currents of each DAC at code 32 and no
   longer steps the single bits: six operating points in place of eleven. On seeds 1 to 3 at tt
   the trim ends at the same codes, the trimmed LRR moves by at most 0.04 dB and the untrimmed by
   0.003 dB, and code 32 agrees with the MSB's share within 0.1 uV (``lrr``, model fitted to
   schematic block runs); ``lrr_top`` takes 28 to 33 s in place of 37 to 47 s.

DAC bench with the networks attached
   With the followers and the I networks in the same deck as its 64 codes, ``mm_trimdac`` took 35 s
   a run, 60 runs a CI. The codes now run into the biquad alone, and a second deck of the chain
   reads the networks at codes 0, 63 and 32; that deck draws its own mismatch sample. Each
   operating point of either deck also failed its first Newton run, and ``.option noopiter`` takes
   the first deck from 23.4 to 13.0 s with every figure the same to ten digits (tt, no mismatch).
   The bench now takes 21 s (``mm_trimdac``, schematic). The same option took ``mm_driver`` from 4.3
   to 1.1 s and ``mm_offset`` from 1.4 to 1.0 s with the same figures; it made ``mm_network``
   slower and is not used there.

Model
-----

The real-number model (``model/choir_rf.sv`` for the signal path, ``model/choir_trim_loop.sv`` for
the trim loop around ``choir_trim``) takes every parameter from block runs at the corner and seed of
its own run. Its figures are model figures fitted to schematic block runs.

Carrier through the followers in the static AC
   The first model read -14.2 dBm against -9.96 dBm on ``tx`` at tt. Its AC run drove the follower
   gates at RF, so the follower's own output pole (about 415 MHz with the network) sat in the
   carrier's path, where in operation the follower carries only the baseband. The network and
   coupling are now taken as driver gate over follower output at each tone, and the follower at
   the baseband.

Follower loaded by the network
   The model then read 1.26 dB high at tt and 1.09 dB at slow_cold. At baseband the follower's
   output impedance (about 450 ohm differential) is loaded by the network's input impedance, the
   group node's RF impedance translated down by the switches, which the static AC left out. The
   fit now takes open-circuit gain and output impedance from lone followers and the network's input
   impedance at the carrier from sense sources, and ``agree`` reads 0.55, 0.43 and 0.75 dB at tt,
   slow_cold and fast_hot against the model_agreement row's 1 dB.

Operating points of a cut network
   With the centre path cut (the planted fault), the island between off switches defeated gmin and
   source stepping, and ngspice ran past 5 minutes in a transient operating point. The block decks
   of the model carry ``.option rshunt=1e12``. No figure moved by more than 1 uV or 0.01 dB.

Model HRR against the transistors
   ``hrr_mc`` reads HRR3 68.8 to 77.8 dB and HRR5 79.6 to 88.1 dB over 20 seeds at tt, and 72.9 and
   84.3 dB without mismatch, where ``tx`` reads 53.8 and 72.9 dB on transistors and ``make mc``
   53.4 to 54.3 and 71.6 to 73.0 dB over five seeds. The model carries the path and group
   mismatch and the linear poles, but not what sets the transistors' own HRR3: LO edges against
   the switch thresholds, switching charge, the followers' 2fLO and the driver's third-order term
   are the candidates. Its mismatch term stays at least 15 dB below that residue, which would move
   HRR3 by at most 1.4 dB, in line with the 0.9 dB spread of the five transistor seeds. The same
   seed draws differently in another circuit, so the model's seeds cannot be matched to those of
   ``runs/mc.txt`` one by one.

LRR after trim short of 40 dB
   ``lrr`` reads 31.0 dB at slow_cold (seed 17), 37.0 dB at tt and 37.1 dB at fast_hot, worst of
   20 seeds, with 3, 1 and 3 seeds under 40 dB (model, CI check run of 61a9f87). Three causes were
   found. The DAC LSB at
   the networks is 0.62 to 0.68 mV at slow_cold, so its range of about +-20 mV misses untrimmed
   offsets of up to -27 mV, and the codes stop at 63. A code's leak reaches rfp/rfn 65 to 69 deg after
   the lo0 fundamental, because of the group-node pole (about 41 deg at 600 MHz) and the output pole,
   while the detector's I axis sits at 36 to 45 deg, so each pass leaves about tan^2 of the 21 to
   32 deg error on the other axis. And the mixer's direct and swapped offsets differ by up to 13 mV
   at A - B, about one LSB at the output, which no row covers. On the model, a third pass in
   ``choir_trim`` takes tt seed 2 from 37.0 to 55.1 dB, and the detector sets one LO phase later
   to 52.1 dB. Both change the design and are not applied yet.

   Fixed by the entries above: the DAC's exact reference copy under a cascode (LSB at the
   networks 1.12 to 1.25 mV, range at least +-33.8 mV), the half-unit cell, both codes from 32
   and three passes, the sets one LO phase later (axis errors -6.9 to +1.0 deg) and shared switch
   pairs for the direct and swapped orders. Over 20 seeds a corner the trimmed LRR now reads
   51.7 dB at tt, 50.8 dB at slow_cold and 50.0 dB at fast_hot at the worst seed, from 19.9 to
   57.0 dB untrimmed (``signoff sim signoff/choir.toml lrr --samples 20``, model fitted to
   schematic block runs).

Model against the transistors after a trim
   ``lrr_tx`` runs the model's trim at tt seed 11, whose untrimmed LRR was the lowest of the 20
   (20.5 dB), and then the whole IP on transistors at the same seed with the trimmed codes copied
   in through ``load``, 230 ns with the Fourier window over the last 100 ns. The whole-IP benches
   now take the stored codes and a load pulse from parameters, off unless a bench sets them, and
   the deck reads the codes back from the logic's outputs at the end; ``scripts/lrr.py`` fails the
   run if they differ from the model's. The seed's mismatch is drawn from the run's own header with
   the kit's mismatch sections and seed 11, as a sample of that seed has it, and ``lrr_top`` read
   every figure the same as in sample 11 of the 20-seed run. With the detector from before its
   sets moved, the model's trim ended at codes 50 and 44 with 49.6 dB and the transistors read
   43.4 dB with those codes (carrier -10.22 dBm), 6.2 dB below the model. With the final detector
   the trim ends at codes 51 and 44, where the model gives 59.8 dB and the transistors 53.0 dB
   (carrier -10.21 dBm), 6.8 dB below the model (``lrr_tx``, CI check run of 1913f2d, schematic
   with the extracted array). Part of the leak on transistors does not come from the baseband
   offsets that the model carries; it has not been found yet and stays in ``signoff/pending``.

Leak fitted in a frozen LO state
   ``lrr_top`` read every code with lo180 to lo315 high, which loads two groups of a channel through
   crossed paths and leaves the third open, where the running LO loads each group half of every
   period. The fit now also reads codes 0 and 63 with lo0, lo45, lo270 and lo315 high, which loads
   the groups the other way round, and scales each group's offset, bit steps and half-unit step by
   the mean of its two full-scale steps over the first one. At tt without mismatch the factors are
   1.095 for the groups left open in the first state and 0.920 for the loaded ones, and the six
   full-scale steps agree within 0.001 % once scaled (54.36 mV, an LSB of 0.863 mV at the
   networks). The fit fails when a channel's three group full-scale steps differ by more than 1 %.
   It prints each axis error (-26.8 and -26.7 deg), the LSB at the networks, one LSB's step at
   A - B (10.97 mV) and the detector's direct-against-swapped offset there (0.65 mV), all from the
   model fitted to schematic block runs (``lrr``, tt, no mismatch). Over five seeds at tt the
   group steps differ by at most 0.075 %, the axis errors read -27.3 to -26.5 deg, and with three
   passes the trimmed LRR reads 51.3 to 59.8 dB from 20.4 to 36.4 dB untrimmed (``lrr``,
   ``--samples 5``, model fitted to schematic block runs).

Trim logic through the stock flow
   With 0.1 ns of clock uncertainty on hold as well as setup and a 0.2 ns hold margin, the clock
   tree step found 86 hold misses (worst -0.37 ns at the fast corner) and hold repair stopped at its
   buffer limit (RSZ-0060). Hold compares one edge, so the uncertainty is now 0.2 ns for setup and
   0.05 ns for hold, with a 0.15 ns hold margin, and hold slack reads 0.144 ns at the fast corner.
   The platform's tracks miss the cells' pin grid, and pin access took most of the routing time.
   Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a 0.3 layer adjustment took the
   flow from 319 to about 170 s with the same slack within 0.02 ns (``flow``, routed layout).
