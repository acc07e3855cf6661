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
model and are estimates. The lane's and the model's figures below were printed by `signoff sim` runs
of commit 5133fba, one bench at one corner each (2026-12-21, two threads a bench on a shared
machine); the RTL of the tracking mode came after it and leaves training as it was. The mux and
delay-line figures come from the clean-clone CI run of commit 8f52f21 pinned to two cores
(`taskset -c 0,1 bash .ci/run`, 2026-12-22), which did not finish inside CI's 7,200 s (see Run
budget); its lane runs at tt, ss and ff and its model run at tt printed the figures below again.
The slicer's resolve time and the ser, driver and channel figures come from `signoff sim` runs of
commit 525f337; those cells have not changed since. A transistor run proves no low error rate:
it gives the count of bits simulated. docs/datasheet.md carries every figure, the doubled-wire-load
study and the read window.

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
| read slack left / right of DQ 0, model, ps | 44.0 / 68.9 | 42.6 / 71.2 | 47.3 / 65.4 | |
| model against transistors, read slack left / right, % | 4.2 / 2.3 | 2.3 / 2.7 | 5.6 / 6.2 | 20 |
| trained margin at BER 1e-12, 16 DQs, with the supply term, model estimate, UI | 0.627 | 0.526 | 0.706 | 0.30 (0.40 stretch) |
| strobe path from the RDQS pad to the slicer's decision at the trained code, ps | 302 | 425 | 305 | |
| its move under a 10 mV supply step and 10 MHz, 100 MHz and 1 GHz sines, with the aperture's, ps/mV | 0.666 | 0.950 | 0.520 | 0.3 (missed, pending) |
| supply term a side at 10 mV, ps | 6.66 | 9.50 | 5.20 | 3 (missed, pending) |
| drift of the sampling instant after 2 % of supply and 20 C, ps | 12.8 | 14.7 | 12.8 | |
| margin after that drift with the trained codes held, model estimate, UI | 0.422 | 0.291 | 0.501 | 0.30 (missed at ss, pending) |
| idle return, word clocks, worst div2 state (model) | 22 | 22 | 22 | 32 |
| delay step largest / smallest, ps | 2.13 / 0.98 | 2.90 / 1.28 | 1.57 / 0.63 | 4, 0 |
| delay range, ps | 314 | 446 | 236 | 140 |
| StrongARM resolving 25 mV / aperture rising, falling, ps | 39.0 / 9.3, 12.6 | 53.3 / 12.7, 16.6 | 28.7 / 6.4, 9.5 | 60 at ss |
| mux UI spread over 30 mismatch seeds, static / PRBS, ps | | 0.89 / 1.37 | | 5 at ss |
| energy, data path and 1/8 of the strobe path, pJ/bit | 0.264 | 0.221 | 0.311 | 1.5 at tt (stretch) |

The margin sums the stages' random jitter from .noise, each DQ's transmit skew from eight mismatch
runs and the rck skew across the 16 DQs from a distributed slicer-clock wire over an assumed pitch,
and takes a bounded supply term off each side: the strobe path's and the slicers' measured move a mV
at the trained code times the project's stated 10 mV of supply noise (docs/model.md, Supply noise
and drift). The trained code centres the window of all
16 DQs, so DQ 0, the nearest to the rck buffer, is sampled 8 to 14 ps early of its own eye's centre.
The read slack compares like with like: DQ 0 of the lane's read burst on the transistors and on the
model's pad, each edge against the slicer aperture of its own direction. Both directions' aggressors
switch at the worst offset that a channel-only sweep finds at the corner.

The logic routes through the kit's OpenROAD flow (bench `flow`, flow/run.sh), which builds from
nothing in the bench's run folder every run. A clean run of this configuration (results/flow.txt,
hs_ctrl with 16 DQs and a six-word read FIFO, 25,103 cells after synthesis, four threads, outside
CI) routed with no violation, setup met by 29.7 ps at the slow corner and hold by 4.8 ps at the fast
corner, with a 5 % early and late derate and both library corners timed. With the tracking logic
(hs_track, `signoff sim` of 5bc5f89 on six threads) it routed with no violation again, setup met by
17 ps at the slow corner and hold by 1.1 ps at the fast corner. With the smaller training checkers
and read FIFO (20,157 cells after synthesis) and hold repair aimed 5 ps past zero, a clean run of
892656a on two threads (results/flow.txt) routed with no violation, setup met by 36.9 ps at the slow
corner and hold by 6.6 ps at the fast corner, in 7,584.7 CPU-seconds and 68 minutes.

## Run budget

CI must finish inside 7,200 s on a machine of two cores. The proof run of this revision is the
clean-clone CI of commit 8f52f21 beside a copy of the design documents, pinned to two cores
(`taskset -c 0,1 bash .ci/run`, started 2026-12-22 02:42 UTC), while other work used the machine's
other six cores. It had not finished after 7,200 s: by then it had run the set-up, the RTL and unit
tests and 10 of its 22 bench runs (the lane and the delay line at tt, ss and ff, the mux and the
slicer at ss, the model at tt), with the model at ss and ff under way, and its process tree had
spent 14,280.3 CPU-seconds. It was stopped at 04:43 UTC, 7,215 s after its start, so it printed no
verdict and no CPU total. Every bench run that finished met its rows with the figures of the
separate runs of the same circuits. From the separate runs named below, the rest needs about 14,000
CPU-seconds more, the flow's 7,584.7 among them on one thread, so the whole run would take about
14,000 s on two cores, about twice CI's limit (the run of 525f337 would have needed 17,000 to 18,000
s). `.ci/run` prints each bench run's CPU against its allotment (.ci/budget.py); the table gives
those shares, from that run where it reached the bench and from the named separate runs where it did
not.

| item | allotment | CPU-seconds | run |
|---|---|---|---|
| flow, one run | 1,800 | 7,584.7 | clean build of 892656a on two threads, 68 min, the machine loaded (results/flow.txt) |
| flow's planted fault | 600 | 354.6 | global routing redone on a patched copy of 892656a from that run's clock tree, one thread: route_violations 32,412 |
| lane, 3 corners | 3,300 | 6,902.2 (2,373.5 / 2,041.3 / 2,487.4) | 2-core CI run of 8f52f21 |
| model, 3 corners | 900 | 3,611.1 (1,197.3 / 1,157.9 / 1,221.9) | tt in the 2-core CI run; ss and ff in `signoff sim` of 89683b9, two runs at a time on two cores |
| dline, 3 corners | 1,500 | 4,401.8 (1,416.2 / 1,553.0 / 1,432.6) | 2-core CI run, with the decoder driven by sources, since taken back (about 3.5 % more without it) |
| mux (ss) | 400 | 237.7 | 2-core CI run |
| ser, 3 corners | 450 | 371.8 | `signoff sim` of 525f337, three at once on three cores |
| slicer, 3 corners | 450 | 85.6 at ss, tt and ff not reached | 2-core CI run (443.1 for three corners in `signoff sim` of 525f337) |
| driver, 3 corners | 150 | 49.0 | `signoff sim` of 525f337 |
| channel, logic | 150 | 17.2 + 150.4 | channel: the same; logic bench: `signoff sim` of 892656a |
| RTL and unit tests | 150 | 105.4 + 5.8 | tests/test_rtl.sh and the unit tests of eabd102 alone on one core (227.8 for the RTL tests of 5d78911 the same way) |

The planted Vref fault runs the model bench again at every corner, so the model's cost counts twice.
The flow alone is more than CI's limit on the one thread that a 2-core machine gives it: detailed
routing takes 6,901 of its CPU-seconds at about 100 ms of CPU a net a pass over 26,143 nets, and
its first two passes each route every net. The lane's decks are set by their devices and the
breakpoints of the clock phases' ramps (write deck 1,107 devices, about 990 CPU-seconds at tt; read
deck 983 devices, about 620), and the delay-line sweep by its definition (625 ps of strobe and a
park of 251 to 321 ps a code, 192 codes, 67,688 time points at tt).

This revision cut what it could without moving a figure beyond its tolerance, each attempt with its
measured saving in notes/failures.md:

| change | saving | figures |
|---|---|---|
| the read FIFO's write slot one-hot with an AND-OR read, and the training checkers' counts narrowed to what training reads | flow from 9,757 (four threads) to 7,584.7 (two threads), 25,511 cells to 20,157 | 0 violations, setup +36.9 ps at slow, hold +6.6 ps at fast |
| the model's supply runs as one deck of every disturbance after one quiet stretch, with the delay line held at the trained code, and the junction deck | model bench 1,695.9 to 1,291.6 at tt, 1,617.8 to 1,157.9 at ss, 1,753.8 to 1,221.9 at ff | codes equal, margin within 0.001 UI, sensitivity within 0.5 % |
| the mux seeds without the WDQS converters, with the WDQS mux's gates held by sources | mux 493.2 to 257.0 on one core | ui_spread_ps 1.389 to 1.367 ps |
| the RTL tests' Verilator builds unoptimised as one unit, sharing one run-time library | 227.8 to 105.4 | every test as before |

Not taken: the decoder driven by sources in the delay-line sweep (3.5 % of the sweep at ss, but it
hid the decoder's own settling from the sweep), breakpoint-free bench sources in the lane's write deck (21.5 % of that deck, but the
energy figure moved by 2.95 %), a cheaper Verilator build of the model (the simulation then took
longer than the build saved), and the Vref sweep as a .dc sweep.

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
to a copy of the project: the Vref string's bottom resistor typed 8270 ohm instead of 827 (the model's
margin falls to 0.197 UI at tt), serializer stream 1 retimed on ck90 instead of ck270 (ser_window),
the trial codes kept after a failed training (the logic bench), and the global router's layer
adjustment written as the share of tracks kept, which leaves M4 to M7 without tracks (flow_violations,
global routing redone on a patched copy from the clean run's clock tree). The CI run of 55a5535 caught
the first three and an earlier flow fault; the routing fault was caught in a run by hand (global
routing overflow 35,011, 464 CPU-seconds).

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
