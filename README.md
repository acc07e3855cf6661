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

All transistor figures come from the schematic (transistor level, pre-layout, ngspice 45) with
junction areas and estimated wire loads; the margin and the idle figures come from the real-number
model and are estimates. Every figure below was printed by the clean-clone CI run of 2026-12-20 on
this revision's circuits, benches, logic and model (`.ci/run`, `signoff run
signoff/hue_strobe.toml`), bench `lane` or `model` at each corner, unless another run is named. Its verdict was SIGNOFF OPEN: every locked row is met except
the five flow rows, which stand on the pending list. A transistor run proves no low error rate: it
gives the count of bits simulated.

| figure | tt | ss (0.665 V, 105 C) | ff (0.735 V, -10 C) | limit |
|---|---|---|---|---|
| codes from hs_train on the model: delay / Vref / DQ 0 slip | 103 / 31 / 5 | 77 / 31 / 4 | 99 / 31 / 6 | |
| trained delay window, codes (model) | 72 | 50 | 96 | |
| write errors / bits (DRAM latches on its WDQS edges + 0.5 UI) | 0 / 256 | 0 / 256 | 0 / 256 | 0, >= 254 bits |
| read errors / bits (through hs_deser and hs_prbs7_chk at a fixed latency) | 0 / 256 | 0 / 256 | 0 / 256 | 0, >= 254 bits |
| rate from DRAM-side pad transitions (slope), Gb/s | 8.000 | 8.000 | 8.000 | >= 8 |
| write aggressor offset, worst of the channel sweep, ps | -36.3 | -37.6 | -39.4 | |
| write eye at the DRAM-side pad at that offset, UI | 0.806 | 0.720 | 0.848 | >= 0.65 at ss |
| write eye, model, UI (error against transistors) | 0.814 (0.99 %) | 0.758 (5.3 %) | 0.848 (0 %) | <= 20 % |
| read eye at the host-side pad, UI (model error) | 0.982 (0.20 %) | 0.982 (0.20 %) | 0.982 (0.20 %) | <= 20 % |
| read slack left / right, transistors, ps | 63.5 / 57.5 | 62.3 / 58.0 | 64.6 / 54.8 | |
| read slack left / right, model, ps | 60.2 / 61.8 | 58.7 / 61.0 | 60.6 / 61.7 | |
| model sampling point against the transistor eye's centre, ps | -0.30 | -1.43 | +0.95 | |
| WDQS edges missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project row) |
| extra WDQS delay tolerated early / late, UI | 0.41 / 0.39 | 0.36 / 0.34 | 0.42 / 0.41 | |
| trained margin at BER 1e-12, model estimate, UI | 0.878 | 0.845 | 0.894 | >= 0.30 (0.40 stretch) |
| margin left / right after Q x sigma_RJ, ps (sigma_RJ) | 54.9 / 56.9 (0.59) | 52.8 / 56.1 (0.60) | 55.9 / 56.4 (0.58) | |
| idle return, word clocks, worst div2 state (model) | 22 | 22 | 22 | <= 32 |
| codes changed / trainings started across idle (model) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| energy, data path + 1/8 strobe path, pJ/bit | 0.259 | 0.216 | 0.304 | <= 1.5 at tt (stretch) |
| standing power beside it: transmitter in reads / receiver in writes, mW | 1.01 / 0.19 | 0.77 / 0.14 | 1.37 / 0.26 | |

The eyes at tt and the WDQS delay scan are in docs/img (`make plots`, a lane run at tt of this
revision, schematic, 256 bits each way, with the same codes and figures as the CI run). The write
eye with quiet neighbours at ss is 0.772 UI (`make quiet-eye`, schematic, recorded in
`results/quiet_eye_ss.txt` by a run of 18:41 UTC that came before the last cell changes of this
revision; it was not rerun). The write energy counts the transmit DQ path, one eighth of the WDQS
path and the energy the phase sources deliver into the IP's clock pins; the read energy counts the
slicers, latches, Vref DAC and one eighth of the strobe path.

Block benches (schematic, same CI run, `signoff sim signoff/hue_strobe.toml BENCH --corner C` makes
each alone):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| mux UI spread, mean + 3 sigma over 30 mismatch seeds | | 0.90 ps (nominal 0.06) | | <= 5 ps at ss |
| mux PRBS crossing shift / PRBS bit spread, nominal | | 3.89 / 1.40 ps | | |
| CML swing, settled | | 352 mV (307 mV with kres 0.8, `--at kres=0.8`) | | >= 300 mV (budget) |
| serializer stream distance from its mux window | 145.1 ps | 151.6 ps | 140.4 ps | >= 90 ps at ss, ff (project row) |
| StrongARM + latch resolving 25 mV, clocked through div2 and rck_buf | 40.7 ps | 55.6 ps | 29.8 ps | <= 60 ps at ss |
| slicer aperture after rck 50 % / offset sigma (computed) | 10.8 ps / 8.2 mV | 13.6 ps / 8.2 mV | 7.9 ps / 8.2 mV | |
| Vref DAC step, largest / output resistance / settling | 4.67 mV / 1.9 kohm / 4.2 ns | 4.39 mV / 2.7 kohm / 6.6 ns | 4.94 mV / 1.4 kohm / 2.6 ns | 5 mV, 3 kohm, 10 ns (project rows) |
| delay line step on rck0 and rck90, largest / smallest | 2.16 / 0.94 ps | 3.09 / 1.15 ps | 1.57 / 0.60 ps | <= 4 ps, >= 0 |
| delay line range / mean step | 321 ps / 1.68 ps | 462 ps / 2.42 ps | 237 ps / 1.24 ps | >= 140 ps |
| first edge after a park, late by | 2.2 ps | 11.0 ps | 0.9 ps | |
| div2 quadrature error / strobe_amp duty error | 0.30 / 0.59 ps | 2.06 / 1.02 ps | 0.61 / 0.31 ps | 2 ps (budget; missed at ss) |
| pad driver pull-up / pull-down | 32.7 / 33.5 ohm | 49.9 / 47.8 ohm | 22.5 / 24.3 ohm | 40 ohm +- 20 % at tt (project rows) |
| pad driver 20-80 % edge at the DRAM-side pad / overshoot | 19.7 ps / 78 mV | 33.5 ps / 2 mV | 14.2 ps / 185 mV | <= 35 ps at ss (project row) |
| interposer insertion loss at 4 GHz (bench model) | 2.000 dB | | | 2.0 dB |
| logic bench on the model (tt parameter file): failures / cases / unknown outputs after reset | 0 / 12 / 0 | | | 0, >= 3, 0 |

The crossed corners (slow and cold, fast and hot at the low supply, each process corner with the
passives at the other end, typical at both temperature ends) are recorded in
docs/crossed_corners.md. The delay line, slicer, serializer and mux keep their rows there except
the Vref step at ff with kres and kcap at 1.2 (5.03 mV). The driver's resistance leaves 40 ohm
+- 20 % at several crossings (22.5 to 49.9 ohm), as it does at ss and ff; impedance calibration is
later work. Both stand on the pending list.

## Run budget

The clean-clone CI run of this revision spent 12,944 CPU-seconds (user and system of every child),
944 above the 12,000 that a 2-core machine needs to finish inside 7,200 s with some room. Each bench
run's share, from `benches/timed.py`:

| bench | tt | ss | ff |
|---|---|---|---|
| lane (model characterisation, training, channel sweep, two decks) | 2,012 | 1,760 | 2,158 |
| model (characterisation, training, budget) | 572 | 496 | 611 |
| dline | 1,285 | 1,304 | 1,305 |
| mux | | 350 | |
| ser | 145 | 168 | 135 |
| slicer | 104 | 150 | 110 |
| driver, channel, logic | 8 / 13 / 66 | 8 | 8 |

The RTL and unit tests took about 170 CPU-seconds more. The lane decks were cut from two 144-bit
bursts a direction to one of 256 bits, and the read deck leaves the serializer, CML stage and WDQS
path out (the lane bench was about 4,700 CPU-seconds a corner before). Two items keep the total
above the budget. The delay-line sweep measures each code on the third strobe cycle after a park
(1,300 CPU-seconds a corner against 800 planned), because the second cycle still sits 1.9 ps from
steady toggling at ss. The lane and model benches each characterise the blocks at the corner
(450 to 600 CPU-seconds), because benches share no results.

## Decks

Each lane deck carries one burst of 16 words (256 bits, two PRBS7 periods from a fixed seed) after
at least 16 UI of the opposite direction's traffic, the turnaround and the preamble. Bits count
from the burst's first data bit, and every bit is compared.

| deck | holds | leaves out |
|---|---|---|
| write | the whole transmitter (ser16to4, ser_strobe, CML bias and muxes, cml2cmos, tx_driver for DQ and WDQS); vref_dac and the four slicers with their latches as the pad's load, slicer clocks at the levels div2 holds in reset | the strobe path (strobe_amp, dline, div2, rck_buf), which is parked and in reset during writes |
| read | the whole receiver (strobe_amp, dline, div2, four rck_buf with 15 dummy slicer clocks each, vref_dac, slicers, latches); tx_driver for the write traffic and its release, fed by a bench inverter sized as cml2cmos's output stage | ser16to4, ser_strobe, the CML stage and the WDQS path |

The aggressors switch with patterns derived from the victim's, so that both push each victim edge
late or both early. Their offset against the victim is the worst that a sweep of the channel alone
(bench models, the corner's driver resistance, 17 offsets over one UI) finds at the corner. The
write eye with quiet neighbours is a make target (`make quiet-eye`, result in
`results/quiet_eye_ss.txt`).

## Training and the model

Bench `model` characterises the blocks at the corner (transmitter delay and UI positions, driver
resistance and edges, pad-to-pad edge responses of the channel, strobe-path delay at five codes,
slicer aperture and resolve time, Vref at every code, random jitter from .noise where a switching
point exists), writes the parameter file, and runs hs_ctrl on the real-number model of 16 DQs in
Verilator: training from reset, a read and a write at the trained codes, and the idle test with
div2 parked in each state. `model/budget.py` turns the trained code's sampling instants into the
margin at BER 1e-12. Bench `lane` does the same and then runs the transistor decks at the strobe
delay code, Vref code and DQ 0's bit slip that hs_train chose. The model's equations, parameters and
assumed jitter are in docs/model.md, and the logic's registers, sequences and latencies in
docs/logic.md.

The margin is a model estimate. Its random jitter sums, in quadrature, tx_driver's and the delay
line stage's jitter from .noise, 0.5 ps assumed for the other stages of both paths (cml2cmos and
strobe_amp give .noise no switching point) and 0.3 ps of assumed supply noise. Each DQ's transmit
skew is drawn with an assumed 1 ps sigma and each slicer's offset with 8.2 mV sigma (20 mV over the
root of the input pair's 12 fins, both devices) from fixed seeds.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the project's machines (it is
not part of this repository and the project needs it). `signoff run signoff/hue_strobe.toml` runs
every bench at every corner that its rows name and compares each figure with the specification's
limits. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every miss
is on the list in `signoff/pending`, which CI prints with the run.

## Use

On a fresh machine, from the repository root:

```
make lane     # the lane at tt: characterisation, training on the model, write and read decks, figures
make test     # RTL tests, measurement tests, then signoff run on the whole configuration
```

`make setup` (called by both) makes a Python virtual environment in `.venv` with numpy, scipy,
matplotlib and pytest. ngspice 45, Icarus Verilog, Verilator, Yosys, a C++ compiler and signoff
must be on the PATH; `.ci/run` installs what is missing from the distribution and then runs
`make test`, printing the CPU total and each bench's share. Other targets:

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
