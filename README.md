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

Every figure below is from a schematic simulation of the whole IP (or of the block named) at
transistor level, with junction areas from the kit's models and estimated wire loads. They come from
one `signoff run signoff/choir.toml` in a fresh clone of the repository (the CI check run), except
the supply current, which was measured by `signoff sim` of the `idd` bench at each corner after its
measure was mended. No figure here comes from the model or from an extracted layout: neither exists
yet.

| Row | Bench | Specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_tt, function: carrier at fLO+fBB | tx | >= -15 dBm | -12.66 | -12.25 | -14.23 |
| hrr3 | tx | >= 45 dB | 52.6 | 52.5 | 53.8 |
| hrr5 | tx | >= 45 dB | 71.0 | 68.8 | 70.8 |
| hrr3_stretch | tx | >= 55 dB (stretch) | 52.6 | 52.5 | 53.8 |
| fundamental_band at 432 MHz | band | >= -15 dBm | -11.71 | -11.29 | -13.35 |
| fundamental_band at 864 MHz | band | >= -15 dBm | -14.87 | -14.69 | -16.27 |
| im3 | im3 | <= -45 dBc | -24.4 | -27.1 | -20.2 |
| im3_level (both tones) | im3 | -18.5 to -17.5 dBm | -18.38, -18.59 | -18.27, -18.56 | -19.18, -19.46 |
| supply_current (1.2 V, 27 C) | idd | <= 20 mA | 12.1 | 11.9 | 12.4 |
| stability (least phase margin) | stability | >= 45 deg | 87.5 | 88.6 | 86.8 |
| startup | startup | <= 2000 ns | 1075 | 1306 | 850 |
| startup_rails | startup_rails | <= 2000 ns | 1047 | 1302 | 788 |
| sideband_sense (Q sign flipped) | tx | >= 20 dB | +63.4 | | |
| dc_headroom | op | >= 0 V | +0.022 | -0.128 | -0.088 |
| standby_current (en low) | standby | <= 1 uA | 0.63 | 0.06 | 22.3 |
| detector_gain | det_gain | >= 30 dB | 31.2 | 33.6 | 28.2 |
| trim_decisions (wrong of four) | decision | 0 | 0, run stopped | 0, run stopped | 0, run stopped |
| detector axis, I and Q, 600 MHz (deg after lo0, lo90) | det_axis | printed | 39.1, 39.3 | 43.8, 43.9 | 35.9, 36.1 |

HRR3 and HRR5 are the carrier at 610 MHz over the products at 1790 and 3010 MHz, with a 10 MHz
full-scale tone. The `decision` runs stop with "timestep too small" at 2.175 us at every corner, and
the four decisions that each printed before the stop are all right; the row counts as failed. The 864 MHz carrier
misses at fast_hot, and the two-tone rows miss everywhere; the
reasons, with every other open item, are in `signoff/pending`, which CI prints. The design notes in
`doc/design_notes.rst` give the causes of the failures met so far, and `doc/design_review.rst` maps
each finding of the plan's review to the bench that covers it. The rows of the real-number model
(mismatch HRR, LRR, model agreement), the logic's sign-off rows and the drawn driver array are not
built yet.

### Run time

Each transient bench prints its CPU seconds per simulated nanosecond (design review DR8). In the CI
check run, with eight runs at once on eight cores:

| Bench | Simulated | CPU s/ns |
|---|---|---|
| tx (600 MHz) | 200 ns | 3.6 to 3.7 |
| band (432 / 864 MHz) | 183 ns | 2.8 to 3.0 / 4.8 |
| im3 | 150 ns + 450 ns | 3.3 to 3.8 |
| idd | 160 ns | 4.6 (from `signoff sim`, three corners at once) |
| startup | 2.5 us, LO frozen | 0.65 |

The CI check run took 84 minutes in all (550 CPU minutes). The `im3` runs take about 35 CPU minutes
each and the start-up runs about 27, so the whole run is well over the 30 minutes that CI aims at.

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

The project needs the machine's EDA tools on PATH: ngspice 45, xschem, Magic, Icarus Verilog, GNU
make, Python 3 and the sign-off command `signoff`, with the IHP kit in `$PDK_ROOT/ihp-sg13g2`. `signoff`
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

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | the Magic script that draws the driver array (`choir_drv_array`) |
| `spice/` | `choir_analog` and `choir` (hand-written levels), `choir_logic` (the trim logic in ngspice) |
| `rtl/` | `choir_trim`, the trim sequencer |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | measurement scripts around ngspice's Fourier tables and operating points, the run-time table, the finger merge of the extracted array and the layout picture |
| `signoff/` | the sign-off configurations (the whole IP, the drawn array), the locked limits and the list of open items |
| `runs/` | configurations and records of the runs too long for CI |
| `tests/` | tests of the measurement scripts and of the trim logic, their cases, and the planted faults |
| `doc/` | design review, design notes, the picture of the drawn array |
