# hue-strobe

hue-strobe is the host-side data slice of an HBM-style memory PHY: 8 Gb/s per pin over a 3 mm
silicon-interposer line to a stacked DRAM, on the ASAP7 predictive FinFET kit at 0.7 V, pre-layout.
One DQ with its write strobe (WDQS) and read strobe (RDQS) is built in transistors. The
transmitter is a hybrid quarter-rate 16:1 multiplexer: full-swing TSPC shift registers form the
16:4 stage at 2 GHz, and a differential CML 4:1 stage selects on overlapping quarter phases. The
receiver delays the strobe, divides it into quarter phases and slices the pad with four StrongARM
comparators against a Vref. The 4:16 deserialiser, PRBS7 generator and checker are RTL.

```
 tx_d[15:0] ---> ser16to4 --s0..s3--> cml_mux4 --> cml2cmos --> tx_driver ----------------- dq_h ---+
 (500 MHz)    (tspc_dff, tx_ldmux,      ^ cml_bias                            (oe)                   |
               tx_loadgen, tx_ckbuf)    |                                                            |
 strobe enables -> ser_strobe --s0,s2-> cml_mux4 --> 2x cml2cmos --> 2x tx_driver --- wdqs_t/c_h ---+
 ck0/90/180/270 (2 GHz, bench) ----------+                                                           |
                                                                                         interposer (bench model):
 q[3:0] -> hs_deser (RTL) <- 4x sr_latch <- 4x strongarm (dq_h against vref) <--- vref_dac    coupled RLGC, 3 mm,
                                                 ^ rck0..rck270                               DQ + 2 aggressors,
                                 div2 <- dline (dl_buf, dl_sel, dl_pi) <- strobe_amp <-- rdqs_t/c_h   two strobe pairs
                                                                                              |
                                                                   DRAM end (bench model): 40 ohm push-pull, 30 ps edges
```

## Results

All figures below come from the schematic (transistor level, pre-layout, ngspice 45) with
junction areas and estimated wire loads, from `signoff sim signoff/hue_strobe.toml lane --corner C`
runs of this revision's lane bench. The lane bench characterises the strobe path, the Vref DAC and
the transmitter at the corner, then runs the write deck and the read deck. Each deck carries two
bursts of 144 bits (9 words of PRBS7 from a fixed seed) after at least 16 UI of the opposite
direction's traffic, the turnaround and the preamble; every bit is compared. Aggressors switch with
patterns derived from the victim's. A transistor run proves no low error rate: it gives the count
of bits simulated. The codes come from a stand-in computed from the corner's own runs (see below),
not yet from the training logic on the model.

| figure | tt | ss (0.665 V, 105 C) | ff (0.735 V, -10 C) | limit |
|---|---|---|---|---|
| write errors / bits (DRAM latches on its WDQS edges + 0.5 UI) | 0 / 288 | 0 / 288 | 0 / 288 | 0, >= 254 bits |
| read errors / bits (through hs_deser and hs_prbs7_chk at a fixed latency) | 0 / 288 | 0 / 288 | 0 / 288 | 0, >= 254 bits |
| rate from DRAM-side pad transitions, Gb/s | 8.000 | 8.000 | 8.000 | >= 8 |
| write eye at the DRAM-side pad, UI | 0.844 | 0.760 | 0.880 | >= 0.65 at ss |
| write eye with quiet neighbours, UI | | 0.784 | | |
| read eye at the host-side pad, UI | 0.982 | 0.980 | 0.980 | |
| WDQS edges outside the frame | 0 | 0 | 0 | 0 (project row) |
| extra WDQS delay tolerated early / late, UI | 0.42 / 0.41 | 0.39 / 0.36 | 0.44 / 0.42 | |
| energy, data path + 1/8 strobe path, pJ/bit | 0.259 | 0.215 | 0.305 | <= 1.5 at tt (stretch) |
| strobe delay code / Vref code / bit slip (stand-in) | 42 / 31 / 6 | 40 / 33 / 5 | 9 / 31 / 7 | |

Block benches (schematic, `signoff sim signoff/hue_strobe.toml BENCH --corner C`):

| figure | value | limit |
|---|---|---|
| mux UI spread, mean + 3 sigma over 30 mismatch seeds, ss | 0.94 ps (nominal 0.03 ps) | <= 5 ps |
| serializer stream distance from its mux window, ss / ff | 151.6 / 140.4 ps | >= 90 ps (project row) |
| StrongARM + latch resolving 25 mV, ss | 52.1 ps | <= 60 ps |
| pad driver pull-up / pull-down at tt | 32.7 / 33.5 ohm | 40 ohm +- 20 % (project rows) |
| pad driver 20-80 % edge at the DRAM-side pad, ss | 33.5 ps | <= 35 ps (project row) |
| interposer insertion loss at 4 GHz (bench model) | 2.000 dB | 2.0 dB |
| strobe delay line step, largest / smallest, tt / ss / ff | 2.28 / 0.85, 3.61 / -4.96, 2.16 / 0.42 ps | <= 4 ps, >= 0 (smallest misses at ss, pending) |
| strobe delay line range, tt / ss / ff | 317 / 451 / 233 ps | >= 140 ps |

The write eye's energy counts the transmit DQ path and one eighth of the WDQS path; the read
energy counts the slicers, latches and Vref DAC and one eighth of the strobe amplifier, delay line
and divider (the transmit serializer keeps clocking during reads and is not counted there). The
phase clocks come from the bench and their drivers are not counted.

### Codes in the lane

Until the training logic runs on the model, the lane takes its strobe delay code, Vref code and
bit slip from a stand-in. It measures the strobe path delay (host pads to rck edges) at five codes
and picks the code that puts the sampling point half a UI after the strobe edge, a whole number of
UIs later (a 5 ps StrongARM aperture assumed). The Vref code is the one nearest VDD/2 from a sweep
of the DAC. The bit slip follows from the whole UIs of strobe delay. The read comparison is made at
that fixed latency with no search.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the project's machines (it is
not part of this repository and the project needs it). `signoff run signoff/hue_strobe.toml` runs
every bench at every corner that its rows name and compares each figure with the specification's
limits. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every miss
is on the list in `signoff/pending`, which CI prints with the run.

## Use

On a fresh machine, from the repository root:

```
make lane     # the transistor lane at tt: characterisation, write and read decks, its figures
make test     # RTL tests, measurement tests, then signoff run on the whole configuration
```

`make setup` (called by both) makes a Python virtual environment in `.venv` with numpy, scipy,
matplotlib and pytest. ngspice 45, Icarus Verilog, Verilator and signoff must be on the PATH;
`.ci/run` installs what is missing and then runs `make test`. Other targets: `make blocks` runs
every block bench at one corner (`CORNER=ss`), `make rtl` and `make unit` run the tests alone, and
`make plots` remakes the committed pictures in `docs/img/`.

## Layout of the repository

| folder | holds |
|---|---|
| cells/tx, cells/rx | one SPICE subcircuit a block; parents (ser16to4, ser_strobe, dline) only instance leaves |
| cells/lane | lane_tx and lane_rx, the two halves of the lane as the decks instance them |
| channel | bench models of the interposer and the DRAM end (not IP) |
| benches | command benches run by signoff; `benches/standin` holds the behavioural receiver used to bring the lane bench up |
| rtl, tb | synthesisable SystemVerilog and its testbenches, including the read replay |
| signoff | the configuration, the locked limits and the pending list |
| doc, docs | the design review, the review table, channel and logic notes, pictures |
| notes | design failures met on the way, with cause and fix |
| tests | RTL test script, measurement unit tests, test inputs written here (`tests/cases`) |
