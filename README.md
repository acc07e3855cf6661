# hue-strobe

hue-strobe is the host-side data slice of an HBM-style memory PHY: 8 Gb/s per pin over a 3 mm
silicon-interposer line to a stacked DRAM, on the ASAP7 predictive FinFET kit at 0.7 V, pre-layout.
One DQ with its write strobe (WDQS) and read strobe (RDQS) is built in transistors. The
transmitter is a hybrid quarter-rate 16:1 multiplexer: full-swing TSPC shift registers form the
16:4 stage at 2 GHz, and a differential CML 4:1 stage selects on overlapping quarter phases. The
receiver delays the strobe, divides it into quarter phases, buffers each phase for the slicers of 16
DQs and slices the pad with four StrongARM comparators against a trained Vref. The logic
(hs_ctrl: register block, burst sequencer, training sequencer, idle controller, 4:16 deserialisers,
FIFO, PRBS7 generator and checkers) is RTL for 16 DQs. Real-number models of every analog block
and of the channel, fed by block runs at the same corner, let the logic train itself; the codes it
chooses are the codes the transistor lane runs at.

```
 hs_ctrl (RTL, 16 DQs) --tx_d--> ser16to4 --s0..s3--> cml_mux4 --> cml2cmos --> tx_driver --------- dq_h ---+
   regs, train, idle,   ld_sync_n  (tspc_dff, tx_ldmux,   ^ cml_bias                   (oe)                  |
   prbs7 gen/chk,                   tx_loadgen, tx_ckbuf) |                                                  |
   deser 4:16, fifo  --wdqs_e--> ser_strobe --s0,s2--> cml_mux4 --> 2x cml2cmos --> 2x tx_driver - wdqs_t/c_h-+
 ck0/90/180/270 (2 GHz, bench) --------------------------+                                                   |
                                                                                          interposer (bench model):
   <--q[3:0]-- 4x sr_latch <- 4x strongarm (dq_h against vref) <--- vref_dac <-vref_code   coupled RLGC, 3 mm,
                                  ^ rck0..rck270 (each with 15 more slicer clocks)          DQ + 2 aggressors,
           rck_buf x4 <- div2 <- dline (dl_buf, dl_dec, dl_sel, dl_pi) <- strobe_amp <-- rdqs_t/c_h   two strobe pairs
                          ^ div_rst   ^ dly_code                          ^ rx_en          |
                                                                    DRAM end (bench model): 40 ohm push-pull, 30 ps edges
```

## Results

Transistor figures come from the schematic (transistor level, pre-layout, ngspice 45) with junction
areas and the specification's wire loads; the margin and the idle figures come from the real-number
model and are estimates. Every figure below was printed by the clean-clone CI run of commit e65e4c4
beside a copy of the design documents, on the 8-core machine with nothing else running (`bash
.ci/run`, 2026-12-22, 22:13 to 22:45 UTC). It ended SIGNOFF OPEN: 44 of 48 spec items passed, the
four that did not are on the pending list, and the faults check caught all four planted faults. A
transistor run proves no low error rate: it gives the count of bits simulated. docs/datasheet.md
carries every figure, the doubled-wire-load study and the read window.

| figure | tt | ss (0.665 V, 105 C) | ff (0.735 V, -10 C) | limit |
|---|---|---|---|---|
| codes from hs_train on the model: delay / Vref / DQ 0 slip | 28 / 31 / 6 | 24 / 31 / 5 | 99 / 31 / 6 | |
| write errors / bits | 0 / 256 | 0 / 256 | 0 / 256 | 0 |
| read errors / bits (through hs_deser and hs_prbs7_chk at a fixed latency) | 0 / 256 | 0 / 256 | 0 / 256 | 0 |
| rate from DRAM-side pad transitions, Gb/s | 8.000 | 8.000 | 8.000 | 8 |
| write eye at the DRAM-side pad, aggressors at their worst offset, UI | 0.806 | 0.720 | 0.848 | 0.65 at ss |
| read eye at the host-side pad, aggressors at their worst offset, UI | 0.934 | 0.934 | 0.932 | |
| model against transistors, write / read eye, % | 0.99 / 0 | 5.28 / 0 | 0.24 / 0 | 20 |
| read slack left / right of DQ 0, transistors, ps | 45.9 / 67.4 | 43.5 / 69.4 | 50.1 / 61.6 | |
| model against transistors, read slack left / right, % | 4.2 / 2.3 | 2.3 / 2.7 | 5.6 / 6.2 | 20 |
| trained margin at BER 1e-12, 16 DQs, with the supply term, model estimate, UI | 0.627 | 0.525 | 0.706 | 0.30 (0.40 stretch) |
| strobe path from the RDQS pad to the slicer's decision at the trained code, ps | 302 | 425 | 305 | |
| its move under a 10 mV supply step and 10 MHz, 100 MHz and 1 GHz sines, with the aperture's, ps/mV | 0.666 | 0.955 | 0.521 | 0.3 (missed, pending) |
| supply term a side at 10 mV, ps | 6.66 | 9.55 | 5.21 | 3 (missed, pending) |
| drift of the sampling instant after 2 % of supply and 20 C, ps | 12.8 | 14.7 | 12.8 | |
| margin after that drift with the trained codes held, model estimate, UI | 0.422 | 0.291 | 0.500 | 0.30 (missed at ss, pending) |
| margin after that drift with tracking on (guard 4), model estimate, UI | 0.495 | 0.339 | 0.607 | |
| largest distance of a DQ's sampling point from its own window centre, model, ps | 12.87 | 14.63 | 9.13 | 3 (missed, pending) |
| idle return, word clocks, worst div2 state (model) | 21 | 21 | 21 | 32 |
| delay step largest / smallest, ps | 2.13 / 0.98 | 2.90 / 1.28 | 1.57 / 0.63 | 4, 0 |
| delay range, ps | 314 | 446 | 236 | 140 |
| StrongARM resolving 25 mV, ps | | 53.3 | | 60 at ss |
| mux UI spread over 30 mismatch seeds, ps | | 1.37 | | 5 at ss |
| energy, data path and 1/8 of the strobe path, pJ/bit | 0.264 | 0.221 | 0.311 | 1.5 at tt (stretch) |

The margin sums the stages' random jitter from .noise, each DQ's transmit skew from eight mismatch
runs and the rck skew across the 16 DQs from a distributed slicer-clock wire over an assumed pitch,
and takes a bounded supply term off each side: the strobe path's and the slicers' measured move a mV
at the trained code times the project's stated 10 mV of supply noise (docs/model.md, Supply noise
and drift). The trained code centres the window of all 16 DQs, so DQ 0, the nearest to the rck
buffer, is sampled 8 to 14 ps early of its own eye's centre. The margin with tracking takes the drift
as tracking leaves it: tracking moves DLY only when a probe W/2 - g codes away fails, so up to g + 1
codes of the drift stay. The drift rows cover 2 % of supply and 20 C from the training point only;
a larger move of the supply after training needs TRACK or a new training (datasheet, Supply noise
and drift). The read slack compares like with like: DQ 0 of the lane's read burst on
the transistors and on the model's pad, each edge against the slicer aperture of its own direction.
Both directions' aggressors switch at the worst offset that a channel-only sweep finds at the corner.

The logic routes through the kit's OpenROAD flow (bench `flow`, flow/run.sh), which builds from
nothing in the bench's run folder every run. In the CI run of e65e4c4 (hs_ctrl with 16 DQs, the
five-word read FIFO written on rck0 and the 5-bit register port, 17,092 cells after synthesis, six
threads) it routed with no violation, setup met by 32.5 ps at the slow corner and hold by 5.8 ps at
the fast corner, with a 5 % early and late derate and both library corners timed, in 2,921.0
CPU-seconds and 12 minutes. results/flow.txt keeps an earlier clean run outside CI (892656a, 20,157
cells, two threads).

## Run budget

The budget's unit is the CPU-second of a clean-clone CI on an otherwise idle machine, since the same
benches cost up to twice as much on a loaded one. Two such runs stand here, both beside a copy of the
design documents on an 8-core machine with nothing else running (`bash .ci/run`):

- commit e65e4c4, started 2026-12-22 22:13 UTC: 11,891.0 CPU-seconds in 1,870 s of wall time (31
  minutes), against the budget's 14,000 CPU-seconds and 35 minutes;
- commit 520d0bb, started 2026-12-23 09:20 UTC: 29,453.2 CPU-seconds in 4,656 s (78 minutes), over
  both, though inside CI's 7,200 s. It ended SIGNOFF OPEN with the same four open rows, and the
  sign-off figures that the figure table at the head of this README prints came out as the e65e4c4
  run's. Between the two commits only documents changed, yet every item took 1.75 to 2.7 times its
  CPU: the channel bench, numpy alone, took 16.8 CPU-seconds against 8.0, and on the same machine
  afterwards, idle (load 0.00), `signoff sim` of the channel and driver benches at tt took 17.4 and
  16.0. The machine of the second run thus did about half the work a CPU-second that the first run's
  did, so the two runs' CPU-seconds are not one unit, and which of them the budget's 14,000 means is
  not settled here (signoff/pending, run_budget).

`.ci/run` prints each bench run's CPU against its allotment (.ci/budget.py):

| item | allotment | e65e4c4, CPU-seconds | 520d0bb, CPU-seconds |
|---|---|---|---|
| flow, one run | 3,000 | 2,921.0 (six threads, 12 min) | 7,702.7 |
| flow's planted fault | 300 | 138.0 | 366.4 |
| lane, 3 corners | 4,000 | 3,521.6 (1,193.7 / 1,003.8 / 1,324.1) | 7,941.6 (2,688.4 / 2,282.9 / 2,970.3) |
| model, 3 corners | 1,900 | 1,644.4 (519.0 / 518.9 / 606.5) | 4,099.7 (1,327.9 / 1,357.7 / 1,414.1) |
| Vref fault, tt alone | 650 | 506.0 | 1,367.1 |
| dline, 3 corners | 2,650 | 2,320.6 (760.4 / 779.7 / 780.5) | 6,059.1 (1,963.4 / 2,051.8 / 2,043.9) |
| mux (ss), ser, slicer, driver | 200, 150, 200, 150 | 126.6, 126.4, 162.5, 19.8 | 277.3, 315.4, 379.0, 45.1 |
| trim | 300 | not built | not built |
| channel and logic | 150 | 111.0 (8.0 + 103.0) | 257.2 (16.8 + 240.4) |
| the other planted faults | 250 | 177.4 | 419.6 |
| RTL and unit tests | 100 | 98.4 | 172.4 |
| total | 14,000 | 11,891.0 (11,873.7 in the items, 17.3 in sign-off's own work and set-up) | 29,453.2 (29,402.6 in the items, 50.6 in sign-off's own work and set-up) |

(The lane, model and dline columns give tt / ss / ff.) Against the idle-machine CI of 7000596 (15,092
CPU-seconds, 2,455 s) the run of e65e4c4 saved 1,338 CPU-seconds
on the Vref fault, which now reruns the model bench at tt alone (the project row margin_tt), and 625
on the flow, whose read path now holds each word once (a five-word FIFO at an 11-clock latency,
17,092 cells after the flow's synthesis against 20,157 in the run of 892656a); Verilator's precompiled headers are deleted
after each build. The flow is listed first among the benches, but in the run of e65e4c4 signoff started the bench
runs in the order in which the rows first name them, and the locked rows name the lane, mux, delay line,
slicer, model and logic first, so the flow started 13.5 minutes into the sign-off stage and ended it
at 25.6 minutes, before the faults check's 4 minutes.

A machine of two cores is not yet shown to finish inside CI's 7,200 s: the flow takes one thread
there, and no pinned run of this revision was made (signoff/pending, run_budget).

## Decks

Each lane deck carries one burst of 16 words (256 bits, two PRBS7 periods from a fixed seed) after
at least 16 UI of the opposite direction's traffic, the turnaround and the preamble. Bits count
from the burst's first data bit, and every bit is compared.

| deck | holds | leaves out |
|---|---|---|
| write | the whole transmitter (ser16to4, ser_strobe, CML bias and muxes, cml2cmos, tx_driver for DQ and WDQS); the four slicers as the pad's load, slicer clocks at the levels div2 holds in reset | the strobe path (strobe_amp, dline, div2, rck_buf), which is parked and in reset during writes; vref_dac, which loads no pad and is static while the slicers are held, so a source at its level for the trained code behind 2 kohm (its output resistance, 1.4 to 2.6 kohm over the corners) stands for it |
| read | the whole receiver (strobe_amp, dline, div2, four rck_buf with 15 dummy slicer clocks each, vref_dac, slicers, latches); tx_driver for the write traffic and its release, fed by a bench inverter sized as cml2cmos's output stage | ser16to4, ser_strobe, the CML stage and the WDQS path |

The aggressors switch with patterns derived from the victim's, so that both push each victim edge
late or both early. Their offset against the victim is the worst that a sweep of the channel alone
(bench models, 17 offsets over one UI) finds at the corner, one sweep a direction: the write's from
the host end with the corner's driver resistance, the read's from the DRAM end with its 40 ohm
drivers. The model's read waves take the read offset too. The
write eye with quiet neighbours is a make target (`make quiet-eye`, result in
`results/quiet_eye_ss.txt`).

The delay-line bench's sweep deck holds strobe_amp, dline, div2, the four rck_buf and the slicer and
dummies on rck0 and rck90, with the whole delay line and its decoder. It leaves out the slicers and
dummies on rck180 and rck270, which their rck_buf isolates from div2.

## Training and the model

Bench `model` characterises the blocks at the corner (transmitter delay and UI positions, driver
resistance and edges, pad-to-pad edge responses of the channel, strobe-path delay at five codes,
slicer aperture and resolve time, Vref at every code, each stage's random jitter from .noise, the
transmit skew from mismatch runs and the rck skew along the slicer-clock wire), writes the parameter
file, and runs hs_ctrl on the real-number model of 16 DQs in Verilator: training from reset, a read
and a write at the trained codes, and the idle test with div2 parked in each state.
`model/budget.py` turns the trained code's sampling instants into the margin at BER 1e-12. Bench
`lane` does the same, running every characterisation deck again in its own run folder, and then
runs the transistor decks at the strobe delay code, Vref code and DQ 0's bit slip that hs_train
chose. The model's equations, parameters and assumptions are in docs/model.md, and the logic's
registers, sequences and latencies in docs/logic.md.

The margin is a model estimate. Its random jitter sums, in quadrature, every stage's jitter from
.noise at its switching point, and the supply term, measured on the strobe path at the trained code,
comes off each side as a bound. Each DQ's transmit skew is drawn
with the sigma of eight mismatch runs of the DQ path, each slicer's offset with 8.2 mV sigma (20 mV
over the root of the input pair's 12 fins, both devices) from fixed seeds, and each DQ's rck skew
comes from the slicer-clock wire over an assumed 20 um DQ pitch.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the project's machines (it is
not part of this repository and the project needs it). `signoff run signoff/hue_strobe.toml` runs
every bench at every corner that its rows name and compares each figure with the specification's
limits. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every miss
is on the list in `signoff/pending`, which CI prints with the run.

Four planted faults are listed as [[fault]] entries, each a patch in tests/faults/ that signoff applies
to a copy of the project. The faults check of the CI run of e65e4c4 caught all four:

| fault | caught by |
|---|---|
| the Vref string's bottom resistor typed 8270 ohm instead of 827 | margin_tt, the model's margin at tt: 0.074 UI |
| serializer stream 1 retimed on ck90 instead of ck270 | ser_window: -28.0 ps at ss, -18.0 ps at ff |
| the trial codes kept after a failed training | logic_bench: 15 failures |
| the global router's layer adjustment written as the share of tracks kept, which leaves M4 to M7 without tracks | flow_violations: 22,203, global routing redone on the patched copy from the clean run's clock tree |

## Use

On a fresh machine, from the repository root:

```
make lane     # the lane at tt: characterisation, training on the model, write and read decks, figures
make test     # RTL tests, measurement tests, then signoff run on the whole configuration
```

`make setup` (called by both) makes a Python virtual environment in `.venv` with numpy, scipy,
matplotlib and pytest. ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD, a C++ compiler and
signoff must be on the PATH, with the kit under $PDK_ROOT and its OpenROAD flow under
$FLOW_HOME; `.ci/run` installs what is missing from the distribution and then runs `make test`,
printing the CPU total and each bench's share. Other targets:

| target | does |
|---|---|
| `make blocks CORNER=ss` | every block bench at one corner |
| `make rtl`, `make unit` | the RTL tests, the measurement tests |
| `make quiet-eye` | the write eye at ss with quiet neighbours, recorded in `results/` |
| `make crossed` | each block bench once at the crossed corners, recorded in `docs/crossed_corners.md` |
| `make model-params` | the tt parameter file that the logic bench reads, `tests/cases/model_params_tt/` |
| `make training-trace` | every training burst's verdict of the logic bench's first training, `results/training_trace_tt.txt` |
| `make kwire2`, `make kwire2-record KWIRE1_RUN=...` | every bench at tt, ss and ff with every wire load doubled, recorded beside a sign-off run in `results/kwire2.md` |
| `make read-window READ_RUN=...` | the lane's read deck at ss stepped away from the trained delay code until errors appear, beside the model's bathtub, `results/read_window_ss.txt` |
| `make dline-seeds` | the delay line's coarse-boundary steps at ss over fixed mismatch seeds, `results/dline_seeds_ss.md` |
| `make flow`, `make layout-plot` | hs_ctrl through the kit's OpenROAD flow and its timing at the slow and fast corners (`results/flow.txt`), and the layout picture |
| `make plots` | the committed pictures in `docs/img/`, the eyes taken from a sign-off run (PLOT_RUN) |

## Layout of the repository

| folder | holds |
|---|---|
| cells/tx, cells/rx | one SPICE subcircuit a block; parents (ser16to4, ser_strobe, dline) only instance leaves |
| cells/lane | lane_tx and lane_rx, the two halves of the lane as the decks instance them |
| channel | bench models of the interposer and the DRAM end (not IP) |
| benches | command benches run by signoff; `benches/spice` holds bench-side loads (the 15 other slicers' clocks), `benches/standin` the behavioural receiver that brought the lane bench up |
| rtl, tb | synthesisable SystemVerilog and its testbenches, including the logic bench and the read replay |
| model | real-number models of the analog blocks and the channel, their testbench, the timing budget |
| flow | the OpenROAD flow script for the logic: configuration, constraints, final timing, figures |
| signoff | the configuration, the locked limits and the pending list |
| results | records of the make targets, each naming its generator and run |
| tests | unit tests of the measurement code, the RTL tests, test inputs (tests/cases) and the planted faults (tests/faults) |
| doc, docs | the design review, the review table, the datasheet, channel, logic and model notes, crossed corners, pictures |
| results | recorded results of make targets kept out of CI |
| notes | design failures met on the way, with cause and fix |
| tests | RTL test script, measurement unit tests, test inputs written here (`tests/cases`) |
