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

RESULTS_TABLE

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
