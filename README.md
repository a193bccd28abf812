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

RESULTS_TABLE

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

The project needs the machine's EDA tools on PATH: ngspice 45, xschem, Icarus Verilog, GNU make,
Python 3 and the sign-off command `signoff`, with the IHP kit in `$PDK_ROOT/ihp-sg13g2`. `signoff`
is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, this runs the whole IP at the typical corner and prints its figures:

    make main

and this runs the tests and the sign-off, the same as CI:

    bash .ci/run

`make test` runs the tests alone, `make sim BENCH=band CORNER=fast_hot` one bench at one corner, and
`make netlists` rebuilds the netlists from the schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | `choir_analog` and `choir` (hand-written levels), `choir_logic` (the trim logic in ngspice) |
| `rtl/` | `choir_trim`, the trim sequencer |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | measurement scripts around ngspice's Fourier tables and operating points |
| `signoff/` | the sign-off configuration, its locked limits and the list of open items |
| `tests/` | tests of the measurement scripts and of the trim logic, with their cases |
| `doc/` | design review, design notes |
