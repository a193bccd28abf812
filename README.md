# Choir

Choir is a two-stage harmonic-rejection I/Q upconverter with on-chip LO-feedthrough trim, for the
802.11af transmitter of a WLAN radio, in IHP SG13G2 on sg13_lv devices at 1.2 V. It turns differential
baseband I and Q into a single-sideband carrier between 432 and 864 MHz, with the products at the
third and fifth LO harmonics cancelled by the weighting of its mixer paths.

Each channel filters its baseband in a Gm-C biquad and drives one source-follower pair for each of
three mixer groups. A group sums three switch paths through rppd networks of 2:3:2 conductance on LO
phases 45 degrees apart. The driver weights the three group nodes of each channel with 5:7:5 unit
transconductor cells and sums I and Q at RF, so the effective LO weights are 10:29:41:29:10 over
five phases. A sampling detector, a StrongARM comparator and two 6-bit current DACs trim the LO
feedthrough under a synthesisable sequencer.

```
 bbi_p/n -500R-> biquad I -> 3 follower pairs -> 2:3:2 rppd + NMOS switches -> 3 group nodes --+
                  ^ trim DAC I                   ^ lo0..lo315 (8 phases)                         |
 bbq_p/n -500R-> biquad Q -> 3 follower pairs -> 2:3:2 rppd + NMOS switches -> 3 group nodes --+
                  ^ trim DAC Q                                                                   | cap_cmim
                                               replica bias -rppd-> driver gates 5:7:5 (I, Q) <--+
                                                                     +-> rfp/rfn -> 100R || 1 pF
 code_i, code_q <- choir_trim <- comparator <- T/H A,B <- RC <- 2 x 15 dB <- sampling mixer <- 100 fF <- rfp/rfn
```

## Results

The figures below come from schematic simulations of the whole IP at transistor level, with the
driver array as its drawn layout's capacitance-only extraction and every other block with junction
areas from the kit's models and estimated wire loads. They come from one `.ci/run` in a fresh clone
of commit 1913f2d (the CI check run, `signoff run signoff/choir.toml`). The rows of the model come
last, and say so.

| Row | Bench | Specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_tt, function: carrier at fLO+fBB, dBm | tx | >= -15 | -9.95 | -10.98 | -9.48 |
| carrier_full_scale, dBm | tx | >= -12.0 | -9.95 | -10.98 | -9.48 |
| hrr3, dB | tx | >= 45 | 53.8 | 54.1 | 53.5 |
| hrr5, dB | tx | >= 45 | 73.1 | 73.2 | 71.0 |
| hrr3_stretch, dB | tx | >= 55 (stretch) | 53.8 (missed) | 54.1 (missed) | 53.5 (missed) |
| fundamental_band at 432 MHz, dBm | band | >= -15 | -9.01 | -10.01 | -8.58 |
| fundamental_band at 864 MHz, dBm | band | >= -15 | -11.99 | -13.16 | -11.36 |
| im3, dBc | im3 | <= -45 | -57.9 | -51.3 | -57.6 |
| im3_level (both tones), dBm | im3 | -18.5 to -17.5 | -17.96, -18.14 | -17.94, -18.18 | -17.95, -18.07 |
| supply_current (1.2 V, 27 C), mA | idd | <= 20 | 16.8 | 15.3 | 18.5 |
| stability (least phase margin), deg | stability | >= 45 | 60.8 | 58.2 | 58.8 |
| startup, ns | startup | <= 2000 | 1288 | 1145 | 1480 |
| startup_rails, ns | startup_rails | <= 2000 | 1421 | 1413 | 1251 |
| sideband_sense (Q sign flipped), dB | sideband | >= 20 | +42.5 | | |
| dc_headroom, V | op | >= 0 | 0.118 | 0.083 | 0.065 |
| standby_current (en low), uA | standby | <= 1 | 0.059 | 0.013 | 1.98 (missed) |
| detector_gain, dB | det_gain | >= 30 | 34.4 | 36.9 | 31.6 |
| trim_decisions (wrong of two, each axis) | decision | 0 | 0, 0 | 0, 0 | 0, 0 |
| logic_bench, logic_reset: failures, unknown outputs | logic (Icarus) | 0, 0 | 0, 0 | | |
| logic_routed, logic_setup_slack, logic_hold_slack (slow and fast library corners, 5 % derate) | flow (routed layout) | 0, >= 0 ns, >= 0 ns | 0, 17.98 ns, 0.146 ns | | |

HRR3 and HRR5 are the carrier at 610 MHz over the products at 1790 and 3010 MHz, with a 10 MHz
full-scale tone. The supply current is the larger of transmit and trim at 1.2 V and 27 C. The
mismatch rows run 20 fixed seeds at every corner (schematic):

| Row | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| network_path_mismatch: RMS path error, worst seed, % | mm_network | <= 1 | 0.27 | 0.40 | 0.27 |
| driver_group_mismatch: worst group error, % | mm_driver | <= 5 | 1.82 | 2.09 | 1.28 |
| dac_monotonic: least step, LSB | mm_trimdac | >= 0 | 0.71 | 0.68 | 0.74 |
| dac_lsb_networks: LSB at the networks, range over seeds, mV | mm_trimdac | 1.05 to 1.3 | 1.11 to 1.26 | 1.07 to 1.24 | 1.12 to 1.25 |
| dac_half_step: half-unit cell, range over seeds, LSB | mm_trimdac | 0.4 to 0.6 | 0.487 to 0.509 | 0.486 to 0.511 | 0.478 to 0.494 |
| detector_offset, mV at 3 sigma about the mean | det_gain | <= 4 | -2.5 to 3.0 | -2.5 to 3.1 | -2.6 to 3.1 |
| comparator_offset at the detector's output level, mV at 3 sigma about the mean | mm_comparator | <= 4 | -3.2 to 2.6 | -2.7 to 2.4 | -3.2 to 2.7 |
| baseband_offset: larger of I and Q, worst seed, mV | mm_offset | <= 35 | 24.6 | 27.1 | 21.8 |
| detector_axis_error_i, range over seeds, deg | lrr (detector run) | -15 to 15 | -5.1 to -3.9 | -1.6 to 0.5 | -6.9 to -6.0 |
| detector_axis_error_q, range over seeds, deg | lrr (detector run) | -15 to 15 | -4.4 to -3.4 | -0.9 to 1.0 | -6.3 to -5.8 |
| detector_offset_split: direct against swapped at A - B, worst seed, LSB | lrr (detector run) | <= 0.333 | 0.15 | 0.31 | 0.14 |

The axis errors are the detector's axes, from the detector's own run in each `lrr` run, against the
direction in which each code moves the leak at rfp/rfn, from the whole IP's operating points in the
same run. The offset split is half the difference of the detector's direct and swapped offsets at
A - B over the step that one LSB makes there (19 to 28 mV at A - B).

The rows of the model come from `model/choir_rf.sv` and `model/choir_trim_loop.sv`, with every
parameter fitted to block runs at the run's own corner and seed (model figures):

| Row | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| hrr3_mismatch, worst of 20 seeds, dB | hrr_mc | >= 40 | 68.8 | | |
| hrr5_mismatch, worst of 20 seeds, dB | hrr_mc | >= 40 | 79.6 | | |
| model_agreement: carrier, model against its own transistor run, dB | agree | <= 1 | 0.53 | 0.43 | 0.74 |
| lrr after trim, worst of 20 seeds, dB | lrr | >= 40 | 51.7 | 50.8 | 50.0 |
| lrr_untrimmed, range over 20 seeds, dB | lrr | printed | 20.5 to 47.3 | 19.9 to 57.0 | 21.4 to 44.2 |
| lrr_transistors: seed 11, model's codes on transistors, dB | lrr_tx (extracted array) | >= 40 (stretch) | 53.0 | | |

The model's HRR is far above the transistors' (72.9 dB HRR3 at tt without mismatch against 53.8 on
`tx`), because it carries the path and group mismatch and the linear poles but not what sets the
transistors' own HRR3, so `hrr_mc` gives the mismatch share only. The trim runs three passes from
both codes at 32, with each trial judged half an LSB below its code, and ends at least 50.0 dB
below the carrier on every seed at every corner (model). `lrr_tx` runs the model's trim at tt seed
11, the seed with the lowest untrimmed LRR, and then the whole IP on transistors with the codes
(51, 44) loaded through `load`: 53.0 dB, against 59.8 dB that the model gives at those codes. Part
of the transistors' leak does not come from the baseband offsets that the model carries, and
`signoff/pending` lists it (lrr_model_gap).

`make mc` runs `tx` at tt over five fixed seeds (`runs/mc.txt`, circuit before the trim DAC and
detector changed): the carrier reads -10.19 to -9.71 dBm, HRR3 53.4 to 54.3 dB and HRR5 71.6 to
73.0 dB, against 53.8 and 72.9 dB without mismatch, and the untrimmed LO leak -34 to -21 dBc.

At the five crossings of the specification's ranges that the locked corners leave out (`make
crossed`, recorded in `runs/crossed.txt`), the biquad holds both common modes within 14 mV of 0.70 V,
the loops keep 57 deg of margin, the DAC stays monotonic, the detector keeps 30.7 dB, the comparator
resolves its inputs at the detector's level with its input switch under 1.6 kohm, every transistor
stays saturated (24 mV of Vds - Vdsat at least, at fast_hot_low), the RF path gives its weakest
carrier at LO 600 MHz, -13.5 dBm, at slow_hot_low, and the IP starts within 1,746 ns. Two figures miss there
(schematic): the standby current at fast_hot_low and fast_wcs (1.80 and 1.98 uA), and the trim
DAC's LSB at the networks at slow_bcs and fast_wcs (1.035 and 1.38 mV against 1.05 to 1.3 mV),
since the rppd corner moves the transresistance to the networks while the DAC's current holds
within 1.5 %.

The drawn driver array passes its own sign-off (`signoff/choir_drv_array.toml`): no DRC error, an
LVS match, and the row channel_gm on its extraction: 20.7, 21.9 and 19.0 mS a side at tt, slow_cold
and fast_hot against 12.1 mS (CI check run). The array is 125.8 um by 37.8 um
(`doc/choir_drv_array.png`). All four planted faults are caught in the CI check run: the inverted
common-mode sense (stability), group a's centre path left open (hrr3_mismatch, model), the SAR
keeping the wrong half on a disagreeing pair (logic_bench) and one driver unit's gate wires swapped
(LVS of the array). Every row that misses, and every part not built yet, stands in
`signoff/pending` with its reason, and CI prints it. The design notes in `doc/design_notes.rst`
give the cause and fix of each failure met, with the figures of each stage alone, and
`doc/design_review.rst` maps each finding of the plan's review to the bench that covers it.

### Run time

Every deck prints its CPU time and every transient its simulated ns, and `.ci/run` prints a table of
both for every run (`scripts/runtime.py`). In the CI check run, with eight runs at once on eight cores:

| Bench | Runs | Simulated a run | CPU minutes a run | CPU s/ns |
|---|---|---|---|---|
| im3 | 3 | 535 ns | 31.1 to 32.3 | 3.5 to 3.6 |
| lrr (model, with its block runs) | 60 | six operating points and four AC runs of the whole IP, a 120 ns detector run, Icarus | 0.87 to 2.09 | |
| tx | 3 | 200 ns | 13.5 to 13.8 | 4.1 |
| band (432 / 864 MHz) | 6 | 133 ns | 4.3 to 7.1 | 2.0 to 3.2 |
| decision | 6 | 1.1 us, detector and comparator | 4.6 to 5.0 | |
| agree (model and a short transistor run) | 3 | 133 ns | 5.8 to 6.1 | |
| lrr_tx (model's trim, then the whole IP) | 1 | the lrr runs, then 230 ns | 17.3 | |
| idd | 3 | 135 ns | 5.1 to 5.2 | 2.3 |
| mm_trimdac (64 codes, then the networks) | 60 | | 0.16 to 0.38 | |
| hrr_mc and its centre-path fault (model, with its block deck) | 40 | | 0.3 to 0.6 | |
| startup, startup_rails | 6 | 2.5 us, LO frozen | 1.3 to 1.5 | 0.03 |
| sideband | 1 | 100 ns | 4.2 | 2.5 |
| mm_comparator | 60 | an operating point, then 11 short runs of the comparator alone | 0.06 to 0.12 | |
| other DC and AC benches, with 20 seeds a corner for the mismatch rows | about 260 | | under 0.6 | |

The CI check run took 58 minutes, 390 CPU minutes in 513 ngspice runs, and its longest run
32.3 CPU minutes (`im3`). The new runs, `lrr_tx` (17 CPU minutes) and the networks in `mm_trimdac`
(9 more), were paid for before they landed: `lrr_top` reads each DAC bit's step from its current
and needs six operating points in place of eleven (`lrr` 88 CPU minutes, from 108), and the detector
axis rows come from the `lrr` runs, so `det_axis` (34 CPU minutes) is now a design bench. That is
still over the plan's 50 minutes on eight cores, and `signoff/pending` lists it (design notes, CI
over its time).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| bbi_p, bbi_n, bbq_p, bbq_n | in | baseband DAC outputs, each behind 500 ohm, common mode 0.70 V, full scale 0.3 V peak differential a channel; I = cos, Q = -sin gives the carrier at fLO + fBB |
| lo0 ... lo315 | in | eight LO phases, lo(k*45) delayed k*T/8, 0 to vdd, 50 % duty, 30 ps edges, each through 50 ohm |
| iref | in | 20 uA from the bench into a diode-connected NMOS |
| en | in | 1 powers the IP |
| bw[3:0] | in | biquad corner, code 0 = 24 MHz to code 15 = 3 MHz |
| rfp, rfn | out | into 100 ohm differential in parallel with 1 pF |
| clk, rst_n | in | 40 MHz trim clock, asynchronous active-low reset |
| trim, load | in | a rising trim starts a trim; a rising load copies code_i_in and code_q_in into the code registers |
| code_i_in[5:0], code_q_in[5:0] | in | stored codes |
| code_i[5:0], code_q[5:0], done | out | trim codes (32 after reset) and trim finished |

Pulling `en` low during a trim aborts it: both codes and `done` return to their values from before
the trim, and the detector is switched off. A `trim` while `en` is low, and a `trim` or `load` during
a trim, are ignored.

## Running it

The project needs the machine's EDA tools on PATH: ngspice 45, xschem, Magic, Icarus Verilog,
OpenROAD with its flow scripts in `$FLOW_HOME`, Tcl, GNU make, Python 3 and the sign-off command
`signoff`, with the IHP kit in `$PDK_ROOT/ihp-sg13g2`. `scripts/plots.py` also needs matplotlib. `signoff`
is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, this runs the whole IP at the typical corner and prints its figures:

    make main

and this runs the tests and the sign-off, the same as CI:

    bash .ci/run

`make test` runs the tests alone, `make sim BENCH=band CORNER=fast_hot` one bench at one corner,
`make netlists` rebuilds the netlists from the schematics and `make layout` draws the driver array
and extracts it. Three targets run what CI has no time for and record it in `runs/`:

| Target | Runs | Record |
|---|---|---|
| `make crossed` | each block's shortest bench at the five crossings of the specification's ranges that the locked corners leave out (`runs/crossed.toml`) | `runs/crossed.txt` |
| `make mc` | `tx` at tt over five fixed mismatch seeds | `runs/mc.txt` |
| `make long` | the detector axis at 432 and 864 MHz at every corner | `runs/long.txt` |

`make long` reads the detector's I axes at 54.0 and 68.5 deg at tt, 59.8 and 80.3 deg at slow_cold
and 51.0 and 63.4 deg at fast_hot at 432 and 864 MHz (`det_axis`, 2 mV tone, schematic), against
path lags of 54.1 and 83.8, 55.6 and 86.9, and 53.2 and 81.2 deg there (`det_path`, schematic):
the axis errors reach -18 deg at 864 MHz, inside the 24 deg that three passes need at the band
edges.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | the Magic script that draws the driver array (`choir_drv_array`) |
| `spice/` | `choir_analog` and `choir` (hand-written levels), `choir_logic` (the trim logic in ngspice) |
| `rtl/` | `choir_trim`, the trim sequencer |
| `flow/` | the trim logic's settings, timing constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | measurement scripts around ngspice's Fourier tables and operating points, the run-time table, the finger merge of the extracted array, the layout picture, and the Tcl chain that runs the decks of a command bench in order |
| `signoff/` | the sign-off configurations (the whole IP, the drawn array), the locked limits and the list of open items |
| `runs/` | configurations and records of the runs too long for CI |
| `tests/` | tests of the measurement scripts and of the trim logic, their cases, and the planted faults |
| `doc/` | the datasheet (`doc/datasheet.rst`) with its plots, the design review, the design notes, the picture of the drawn array |
