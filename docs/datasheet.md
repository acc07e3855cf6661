# hue-strobe datasheet

hue-strobe is the host side of one data slice of an HBM-style memory interface. It sends and
receives 16 DQs at 8 Gb/s a pin over a 3 mm silicon interposer to a stacked DRAM, with one write
strobe (WDQS) and one read strobe (RDQS) for the slice. It is a pre-layout design on the ASAP7
predictive FinFET kit at 0.7 V. One DQ and both strobes are transistor-level SPICE; the full width
exists in the logic (hs_ctrl, 16 DQs) and in the real-number model.

The transmitter serialises a 16-bit word a 500 MHz clock in two stages: TSPC shift registers at
2 GHz make four streams, and a CML 4:1 mux selects them on overlapping quarter phases. cml2cmos and
an unterminated push-pull driver of about 40 ohm drive the pad. The receiver amplifies RDQS, delays
it by a trained code (192 codes, coarse taps with a 3-bit interpolator), divides it into quarter
phases and samples the pad with four StrongARM slicers against a trained Vref. The logic trains the
strobe delay, the word alignment and Vref by itself, and keeps the codes across idle.

## Ports

Analog side, one DQ and the slice's strobes:

| pin | direction | description |
|---|---|---|
| dq_h | inout | DQ pad, 150 fF of pad and ESD capacitance, tri-state driver |
| wdqs_t_h, wdqs_c_h | out | WDQS pads, driven through the same mux and driver as DQ |
| rdqs_t_h, rdqs_c_h | in | RDQS pads into strobe_amp |
| ck0, ck90, ck180, ck270 | in | 2 GHz quarter phases, CMOS |
| vdd, vss | supply | 0.7 V +- 5 % |

Logic side (hs_ctrl, NDQ = 16, all on the 500 MHz word clock `clk` unless stated):

| port | direction | width | description |
|---|---|---|---|
| clk, rst_n | in | 1 | word clock; asynchronous active-low reset with synchronous release |
| reg_we, reg_addr, reg_wdata | in | 1, 5, 16 | register write port |
| reg_rdata | out | 16 | the register at reg_addr, read without a clock |
| status | out | 16 | status register (also at address 16) |
| tx_word, tx_ready | in, out | 16 x 16, 1 | write data, taken on the clocks where tx_ready is high |
| rx_word, rx_valid | out | 16 x 16, 1 | read data at a fixed latency, rx_valid high for each word |
| tx_d, ld_sync_n | out | 16 x 16, 1 | words and load phase to each DQ's serialiser |
| oe, wdqs_e | out | 1, 4 | driver enable, WDQS cycle enables |
| pd, rx_en, div_rst | out | 1 | power-down, strobe amplifier enable, divider reset |
| dly_code, vref_code | out | 8, 6 | applied strobe delay and Vref codes |
| q, rck0 to rck270 | in | 16 x 4, 1 | slicer latches and the four receive phases (2 GHz) |
| rd_cmd | out | 1 | read command to the DRAM, one clock a burst |

## Registers

A write takes effect on the clk edge that samples reg_we. A refused write changes nothing and sets
status[6]. DLY, VREF and SLIP are written into shadows that reach the analog side only between
bursts, with the receive clock domain in reset. reg_rdata shows the register at reg_addr without a
clock (DLY, VREF and SLIP their shadows; CMD, TRAIN, IDLE and the reserved addresses read 0).

| addr | name | bits | reset | refused when |
|---|---|---|---|---|
| 0 | CMD | [0] dir (1 read), [8:1] length in words | 0 | length 0, training, idle, a command already waiting |
| 1 | TRAIN | [0] start | 0 | training, idle or wake, a command waiting |
| 2 | IDLE | [0] enter (1) or leave (0) | 0 | training |
| 3 | DLY | [7:0] strobe delay code | 96 | 192 to 255, training, idle or wake |
| 4 | VREF | [5:0] Vref code | 32 | training, idle or wake |
| 5 | TIMEOUT | [7:0] clocks a training burst may take | 32 | below 16, training |
| 6 | TRACK | [0] tracking on, [5:1] guard g in codes, [15:6] interval in units of 64 clocks | 0x0408 (off, g 4, 1,024 clocks) | g or interval 0, training, idle or wake |
| 7 | STATUS2 | [0] tracking lost, [1] tracking blocked (read only) | 0 | always |
| 8 to 11 | SLIP0 to SLIP3 | [4j+3:4j] bit slip of DQ 4n+j | 0 | training, idle or wake |
| 12, 13 | TRIM_SEL, TRIM_DATA | reserved for the per-slicer trims, not built | 0 | always |
| 14 | ZQ | reserved for the driver calibration, not built | 0 | always |
| 15 | ROOM | [6:0] codes that training keeps DLY from each end of the line | 16 | above 95, training |
| 16 | STATUS | the status word (read only) | | always |

| status bit | meaning |
|---|---|
| 0 | busy |
| 1 | the last training passed |
| 2 | the last training failed |
| 5:3 | the step that failed (1 delay, 2 slip, 3 Vref) |
| 6 | the last write was refused |
| 7 | idle or waking |
| 8 | a read word missed its latency or the FIFO overflowed (sticky) |
| 15:9 | width in codes of the trained delay window, 127 when wider |

STATUS2[1] is set when a passing training finds no window that leaves ROOM codes on both sides of
DLY, or when tracking must move DLY past an end of the line. ROOM's reset value covers the largest
drift of the strobe path in codes at the three corners (about 10.3 codes at ff) plus the guard.

docs/logic.md gives every sequence edge by edge.

## Modes and timing

Timing is counted in word clocks (2 ns) at hs_ctrl's ports. Edge A accepts a command.

| mode | timing |
|---|---|
| write burst of L words | tx_word taken on edges A + 2 to A + L + 1; WDQS sends four preamble cycles, one cycle a bit pair, four postamble cycles; oe falls on edge A + L + 4 |
| read burst of L words | rd_cmd sampled on edge n; word k on rx_word at edge n + 11 + k (read latency 11 clocks, DRAM latency 4) |
| write to read | the read's command is accepted at the earliest on the edge after oe falls, and the DRAM drives DQ five clocks after oe falls |
| read to write | the write starts after the read's postamble has passed, edge n + 11 + L |
| training | 192 delay bursts, up to 16 slip bursts and 64 Vref bursts of 4 words; DLY at the earliest window's right edge less half the widest bounded window's width (docs/logic.md); each failing code after a passing one retried once, up to 8 retries; a window is a run of at least W - 2 codes, and DLY leaves ROOM codes to each end of the line; at most 10,080 word clocks at the reset TIMEOUT |
| tracking | off after reset; with TRACK[0] set, every interval a pair of 4-word training reads at DLY +- (W/2 - g) between bursts moves DLY one code towards the side that passes; probes are checked against the trained slips, so a probe in the next UI fails; a command waits at most TIMEOUT clocks behind a probe |
| idle | pd high, codes held, no training; with pd high the bias, mux, cml2cmos and driver of a DQ draw 0.45 uA (mux bench, ss, schematic), and ser16to4 is not in that figure (Energy and power) |
| return from idle | the wake takes 8 word clocks; the first of 64 error-free words arrives 21 word clocks after the edge that writes IDLE = 0, whichever state div2 held, with supply and junction near their values at training (model, every corner, CI run of e65e4c4) |

## Results

Schematic figures are transistor-level ngspice 45 runs of the pre-layout netlists, with junction
areas and the specification's wire loads; model figures come from the real-number model fed by block
runs at the same corner. Every figure in the two tables below was printed by the clean-clone CI run
of commit e65e4c4 on the 8-core machine with nothing else running (`bash .ci/run`, 2026-12-22,
README, Run budget); the "run" column of the block table says CI throughout. The doubled-wire-load figures further down come from `make kwire2` on older cells
(results/kwire2.md, which names its runs and commits) and, for the receive benches at ss, from `make
kwire2-ss` (results/kwire2_ss.md). A transistor run proves no low error rate, so each lane figure
gives the bits it simulated.

| figure | tt | ss (0.665 V, 105 C) | ff (0.735 V, -10 C) | limit |
|---|---|---|---|---|
| codes from training on the model: delay / Vref / DQ 0 slip | 28 / 31 / 6 | 24 / 31 / 5 | 99 / 31 / 6 | |
| trained delay window, codes (model) | 59 | 39 | 81 | |
| write errors / bits, schematic | 0 / 256 | 0 / 256 | 0 / 256 | 0 |
| read errors / bits, schematic | 0 / 256 | 0 / 256 | 0 / 256 | 0 |
| rate at the DRAM-side pad, Gb/s | 8.000 | 8.000 | 8.000 | 8 |
| write eye at the DRAM-side pad, aggressors at their worst offset, UI | 0.806 | 0.720 | 0.848 | 0.65 at ss |
| worst aggressor offset, write / read, at the receiving pads, ps | -36.3 / -39.95 | -37.6 / -39.94 | -39.3 / -32.15 | |
| read eye at the host-side pad, aggressors at their worst offset, UI | 0.934 | 0.934 | 0.932 | |
| model against transistors, write / read eye, % | 0.99 / 0 | 5.28 / 0 | 0.24 / 0 | 20 |
| read slack left / right of DQ 0, schematic, ps | 45.89 / 67.37 | 43.54 / 69.36 | 50.07 / 61.55 | |
| read slack left / right of DQ 0, model, ps | 43.95 / 68.91 | 42.55 / 71.24 | 47.27 / 65.38 | |
| model against transistors, read slack left / right, % | 4.23 / 2.29 | 2.28 / 2.71 | 5.61 / 6.22 | 20 |
| model's sampling instant against the transistors' window centre, ps | -12.7 | -13.9 | -8.5 | |
| slicer aperture, rising / falling data edge, ps | 9.25 / 12.64 | 12.67 / 16.61 | 6.42 / 9.46 | |
| extra WDQS delay tolerated early / late, UI | 0.41 / 0.39 | 0.36 / 0.34 | 0.42 / 0.41 | |
| trained margin at BER 1e-12, 16 DQs, with the supply term, model estimate, UI | 0.627 | 0.525 | 0.706 | 0.30 (0.40 stretch) |
| margin left / right, ps, at sigma_RJ, ps, less the supply term, ps | 39.2 / 41.2 at 0.17, 6.66 | 33.3 / 32.8 at 0.37, 9.55 | 44.8 / 44.1 at 0.10, 5.21 | |
| return from idle, word clocks (model) | 21 | 21 | 21 | 32 |
| codes changed / trainings across idle (model) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |

The margin is a model estimate. It sums, in quadrature, the random jitter of every stage from .noise
at its switching point, takes the supply term (below) off each side as a bound, takes each DQ's transmit skew from eight
fixed-seed mismatch runs and the rck skew across the 16 DQs from a distributed slicer-clock wire over
an assumed 20 um DQ pitch (docs/model.md). The read slack compares like with like: DQ 0 of the lane's
read burst, on the transistors and on the model's pad, each bit's edges against its own slicer's
sampling instant, with the aperture of each edge's own direction.

Block figures (schematic):

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| mux UI spread, mean + 3 sigma over 30 mismatch seeds, static / PRBS, ps | | 0.89 / 1.37 (nominal 0.04 / 0.73) | | 5 at ss | CI |
| serializer stream distance from its mux window, ps | 145.2 | 151.6 | 140.4 | 90 at ss and ff | CI |
| driver pull-up / pull-down, ohm | 32.7 / 33.5 | 49.9 / 47.8 | 22.5 / 24.3 | 32 to 48 at tt | CI |
| driver 20-80 % edge at the DRAM-side pad / overshoot | 19.7 ps / 78 mV | 33.5 ps / 2 mV | 14.2 ps / 185 mV | 35 ps at ss | CI |
| delay step largest / smallest over rck0 and rck90, ps | 2.13 / 0.98 | 2.90 / 1.28 | 1.57 / 0.63 | 4, 0 | CI |
| delay range, ps | 314 | 446 | 236 | 140 | CI |
| div2 quadrature error / rck90 against rck0 at worst over the codes, ps | 0.62 / -1.25 | 0.34 / -1.46 | 0.78 / -1.07 | | CI |
| StrongARM and latch resolving 25 mV, ps | 39.0 | 53.3 | 28.7 | 60 at ss | CI |
| Vref DAC step largest, mV / output resistance, ohm / settling, ns | 4.57 / 1,916 / 4.2 | 4.30 / 2,651 / 6.6 | 4.83 / 1,382 / 2.6 | 5, 3,000, 10 | CI |
| interposer insertion loss at 4 GHz (bench model), dB | 2.00 | | | 2.0 | CI |

"CI" is the 2-core CI run above; "sim" is `signoff sim` of the same commit, one bench at every
corner (the delay line at ff alone).

## Supply noise and drift

The strobe path is unmatched: from the RDQS pad to the slicer's decision it is several hundred ps of
CMOS on the slice's supply, while the data come from the DRAM on its own. The model bench measures
that path at the trained code, with the DRAM's drivers on a quiet supply, under a 10 mV step and
10 mV sines at 10 MHz, 100 MHz and 1 GHz, and the slicers' apertures at VDD +- 10 mV and at the
junction + 20 C (docs/model.md, Supply noise and drift). The margin takes the move times the stated
10 mV off each side. Figures from the model bench in the CI run of e65e4c4, the decks on the schematic and the margin
from the model:

| figure | tt | ss (0.665 V, 105 C) | ff (0.735 V, -10 C) | target |
|---|---|---|---|---|
| trained delay code | 28 | 24 | 99 | |
| strobe path, RDQS pad to the slicer's decision, ps | 302 | 425 | 305 | |
| largest path move, step / 1 GHz / 100 MHz / 10 MHz, ps | 5.50 / 4.95 / 6.11 / 5.48 | 8.38 / 6.76 / 8.86 / 8.33 | 4.66 / 3.86 / 4.81 / 4.65 | |
| aperture move at +- 10 mV, ps | 0.55 | 0.69 | 0.40 | |
| sensitivity, ps/mV | 0.666 | 0.955 | 0.521 | 0.3 (missed) |
| supply term a side at 10 mV, ps | 6.66 | 9.55 | 5.21 | 3 (missed) |
| trained margin with the term, UI | 0.627 | 0.525 | 0.706 | 0.30 (0.40 stretch) |
| drift after 2 % of supply and 20 C, ps | 12.8 | 14.7 | 12.8 | |
| margin after the drift, codes held, UI | 0.422 | 0.291 | 0.500 | 0.30 (missed at ss) |
| delay step at the trained code, ps | 1.65 | 2.33 | 1.23 | |
| margin after the drift with tracking on (guard 4 codes), UI | 0.495 | 0.339 | 0.607 | |

With the codes held, reads are shown error-free only within 2 % of supply and 20 C of the training
point. A move of the supply across its whole range after training makes reads fail (slow corner
trained at 0.665 V and 105 C, read at 0.735 V and -10 C), so where the supply can move that far,
TRACK must be set or the slice trained again.

Taking the earliest delay window moved tt's code from 104 to 28 and its path from 415 to 302 ps,
0.76 to 0.67 ps a mV. Two regulators for the strobe path alone (strobe_ldo, 0.58 V from a stated
quiet reference, `make supply-path`, results/supply_path.md and results/supply_path_parked_load.md)
bring the path to 0.054 to 0.160 ps a mV at tt and ss, at 118 to 589 uA of standing current, but
its delay then drifts 3.7 to 10.1 ps over a read burst as the regulator's load changes, so neither is
wired into the slice. After training, the tracking mode (TRACK register) moves DLY one code at a time
from probes near the window's edges, and training leaves ROOM codes (16 after reset) between DLY and
each end of the line so that those moves stay possible. Tracking moves DLY only once a probe W/2 - g
codes away fails, so up to g + 1 codes of a drift stay (6.1 to 11.7 ps at the guard of 4), and the
model's margin after the drift with tracking on takes that much in place of the whole drift. In the
logic bench on the model, DLY followed 13 ps of extra RDQS delay at tt from 28 to 24 within 12 probe
pairs and a 64-word read there had no errors; on the ideal slice, trained with the window cut by code
0, it followed 40 codes of drift from DLY 63 to 27 with every read error-free (docs/logic.md).

## Doubled wire loads

The receive benches at ss on this revision's circuits (`make kwire2-ss` at a20396f, results/kwire2_ss.md,
schematic runs and the model fed by them): the lane passes every row (write eye 0.712 UI, read slack
29.5 / 78.1 ps, 0 errors in 256 bits each way), the delay line's steps are 1.89 to 3.66 ps and rck90
sits 7.41 ps from quadrature, the StrongARM resolves 25 mV in 57.6 ps, and the model's margin with the
supply term is 0.232 UI against the specification's 0.30 (0.526 at kwire = 1): the strobe path grows
from 425 to 539 ps and moves 1.19 ps a mV, and the window narrows from 39 to 22 codes. The miss is on
the pending list. The study of every bench at every corner below is older.

With every wire load doubled (kwire = 2), as a stand-in for layout, every bench was rerun at each
corner (`make kwire2`, schematic, results/kwire2.md beside the clean-clone CI run of 202b0f0, whose
figures are the kwire 1 columns; the lane at tt ran its two
decks side by side, the other runs one simulator at a time). The lane still carries PRBS7 both ways
with 0 errors in 256 bits at every corner, and two locked rows are missed at ss. The study predates
the delay-line and latch resizes below, the read deck's aggressors at their worst offset, the
rising and falling apertures and the six-word read FIFO, and it has not been rerun since, so its
read slack belongs to the earlier read deck.

| figure | tt, kwire 1 / 2 | ss, kwire 1 / 2 | ff, kwire 1 / 2 | limit |
|---|---|---|---|---|
| write eye at the DRAM-side pad, UI | 0.806 / 0.802 | 0.720 / 0.712 | 0.850 / 0.846 | 0.65 at ss |
| read slack left / right of DQ 0, ps | 52.0 / 69.2, 45.0 / 76.1 | 45.4 / 75.1, 29.3 / 79.8 | 55.6 / 63.4, 51.5 / 70.8 | |
| trained margin, model estimate, UI | 0.740 / 0.640 | 0.649 / 0.370 | 0.796 / 0.731 | 0.30 (0.40 stretch) |
| delay step largest, ps | 2.12 / 2.54 | 2.95 / **4.09** | 1.59 / 1.85 | 4 |
| delay range, ps | 321 / 409 | 462 / 613 | 237 / 287 | 140 |
| StrongARM resolving 25 mV, ps | 40.7 / 43.7 | 55.9 / **60.7** | 29.8 / 31.4 | 60 at ss |
| mux UI spread, ps | | 0.90 / 0.98 | | 5 at ss |
| serializer window margin, ps | 145.1 / 146.8 | 151.6 / 154.3 | 140.4 / 141.4 | 90 at ss and ff |
| driver 20-80 % edge, ps | 19.7 / 19.7 | 33.5 / 33.6 | 14.2 / 14.2 | 35 at ss |
| return from idle, word clocks (model) | 22 / 22 | 22 / 22 | 22 / 22 | 32 |
| energy, pJ/bit | 0.259 / 0.265 | 0.216 / 0.223 | 0.304 / 0.310 | 1.5 at tt |

The delay line's taps slow from 19.3 to 25.7 ps at ss, so its largest step reaches 4.09 ps, and the
tap trees take 11 ps off the strobe's high time, so rck90 sits 16 ps from quadrature there. The
trained margin at ss falls by 0.28 UI to 0.370 UI, still above 0.30. The two misses stand on the
pending list; the divider, which divided by four at ss with doubled wires, was redesigned for this
study (doc/design_review.rst, D1).

The study ran on the cells of commit de31135. Both misses were then mended (doc/design_review.rst, D6
and D7), and the benches that found them were rerun on the new cells, one run each, schematic:

| figure, ss with kwire = 2 | before | after | limit |
|---|---|---|---|
| delay step largest, ps (dline bench) | 4.085 | 3.656 | 4 |
| rck90 against rck0 at worst over the codes, ps (dline bench) | -16.2 | -7.41 | |
| StrongARM and latch resolving 25 mV, ps (slicer bench) | 60.73 | 57.55 | 60 at ss |

The delay line has 6-fin stages, 3-fin tap drivers and a 4-fin pull-down on the interpolator's ck
output, and the SR latch has 10-fin input pull-ups. The other figures of the table above were not
rerun on the new cells. rck90 stays 7.4 ps from quadrature at ss with doubled wires, on the pending
list.

![margins at kwire = 2](img/kwire2_margins.png)

## Read window at ss

The lane's read deck was rerun at ss with the strobe delay code stepped away from the trained code 24
until errors appeared (`make read-window`, results/read_window_ss.txt, schematic, 5 decks of 256 bits
each, 3,286 CPU-seconds). Its inputs were the lane and delay-line benches' `signoff sim` runs at ss of
commit 525f337, whose figures equal those of the CI run of the same commit. Offsets are the delay
line's rck0 delay at each code less that at code 24, and the model's edges are DQ 0's in the lane's
own read burst, measured by the same read-slack code on the model's pad with the same apertures.

| | left | right |
|---|---|---|
| last passing code, offset | 6, -42.45 ps | 53, +67.23 ps |
| first failing code, offset (errors in 256 bits) | 5, -44.72 ps (20) | 54, +69.45 ps (36) |
| model, DQ 0 of the lane's burst, its edges | -42.32 ps | +71.32 ps |
| model, DQ 0 of the lane's burst, at 1/256 | -41.05 ps | +70.05 ps |
| model, all 16 DQs, at 1e-12 (the margin) | -41.89 ps | +41.64 ps |

DQ 0 passes 110 ps of sampling offset (0.88 UI) on transistors. The code step is 2.3 ps here, so each
transistor edge is known only to lie between its last passing and first failing code. The model's
left edge lies 0.13 ps inside the last passing code, and its right edge 1.87 ps beyond the first
failing code, so the model is up to 4.1 ps optimistic on the late side. The trained margin is
narrower than DQ 0's own window because it covers the rck skew across all 16 DQs, and its late edge
stays 25.6 ps inside the transistors' last passing code. The read deck's aggressors sit at their
worst offset (-39.94 ps), where the earlier window, with the aggressors at offset 0 and one aperture
for both edge directions, passed -46.1 to +67.2 ps.

![bathtub at ss](img/bathtub_ss.png)

## Energy and power

| mode | figure | tt | ss | ff |
|---|---|---|---|---|
| write | energy, one DQ with 1/8 of the WDQS path, pJ/bit | 0.264 | 0.221 | 0.311 |
| write | whole slice, 16 DQs at 8 Gb/s, mW | 32.2 | 26.7 | 38.5 |
| read | energy, one DQ with 1/8 of the RDQS path, pJ/bit | 0.039 | 0.032 | 0.050 |
| read | whole slice, 16 DQs at 8 Gb/s, mW | 13.9 | 11.0 | 18.2 |
| write | receiver standing power, one DQ and the RDQS path, mW | 0.19 | 0.14 | 0.26 |
| read | transmitter standing power, one DQ and the WDQS path, mW | 1.08 | 0.84 | 1.45 |

The write energy counts one DQ's transmit path, the energy that the phase sources deliver for its
clock pins and one eighth of the WDQS path with its own clock pins. A phase source's energy is the
charge it delivers a cycle at its own node, ahead of its 100 ohm resistor, times the supply, as a
clock driver would draw it. The table's figures come from the lane decks of the 2-core CI run named
above. The read energy counts the slicers, latches, Vref DAC
and one eighth of the RDQS path. The slice's power in a mode is 16 DQs of the active direction, the
other direction's standing power for 16 DQs, and both strobe paths once. In idle, with pd high and
the phases static, the bias, mux, cml2cmos and driver of one DQ draw 0.45 uA (mux bench, ss,
schematic, the same CI run). ser16to4 is not in that figure. Its TSPC stages conduct whenever a phase
is held high, so its idle current is small only with all four phases held low, and it is larger with
the phases running. The receiver's idle current is not measured.

## Logic

The logic passes its bench (0 failures in 55 cases, 13 on the model with the committed tt parameters
and 21 in each of two runs on the ideal slice, 0 unknown outputs after reset), and the kit's OpenROAD
flow routes hs_ctrl with 16 DQs, the five-word read FIFO and the 5-bit register port (17,092 cells
after synthesis) with no violation, setup met by 32.5 ps at the slow corner and hold by 5.8 ps at the
fast corner, with a 5 % early and late derate, in 2,921.0 CPU-seconds on six threads (both from the
clean-clone CI run of e65e4c4). Earlier runs of larger logic: the kit's OpenROAD flow took hs_ctrl with 16 DQs and a
six-word read FIFO (25,103 cells after synthesis, 50 % utilisation) from a clean build to a routed
layout (flow/run.sh, a run of commit f281abe on four threads outside CI): no route
violation, and with RCX parasitics and a 5 % early and late derate setup is met by 29.7 ps at the
slow corner (169.8 ps at fast) and hold by 4.8 ps at the fast corner (28.3 ps at slow). The run
cost 9,757 CPU-seconds and 50 minutes, 38 of them in detailed routing. With the training checkers'
counts cut to a flag and a 7-bit count and the read FIFO's selects made one-hot (20,157 cells after
synthesis), a clean run of 892656a on two threads (results/flow.txt) routed with no violation, setup
met by 36.9 ps at the slow corner (179.8 ps at fast) and hold by 6.6 ps at the fast corner (20.5 ps
at slow), in 7,584.7 CPU-seconds and 68 minutes, 59 of them in detailed routing. That run streamed
no GDS, so the layout picture is still the f281abe run's. The 2-core CI run of 525f337
did not reach the flow bench in the session's time.

![logic layout](img/logic_layout.png)

## Pictures

| picture | from |
|---|---|
| img/channel_loss.png | the interposer bench model's insertion loss (`make plots`) |
| img/eye_write_tt.png, _ss, _ff and img/eye_read_tt.png, _ss, _ff | the lane decks of the CI run above, schematic, 256 bits each |
| img/write_strobe_scan_tt.png | write errors against extra WDQS delay, the same tt run |
| img/training_tt.png | every training burst's verdict against its code, logic bench on the tt model parameters (model) |
| img/bathtub_ss.png | the model's bathtub at the trained code against the transistor read decks at ss |
| img/kwire2_margins.png | each margin's change at kwire = 2, from the study on the older cells |
| img/logic_layout.png | the routed logic from the GDS of the f281abe run on four threads |

## What is not claimed

- A transistor run of 256 bits a direction shows no errors in those bits and nothing about a low
  error rate. Rates from the model are estimates with the noise and jitter stated above.
- The channel and the DRAM end are the project's own bench models, and no compliance with a
  standard is claimed.
- The design is pre-layout. Wire loads are the specification's estimates, and doubling them stands
  in for layout. The rck skew across the DQs rests on an assumed pitch (20 um) and wire width (four
  minimum widths on M7), and the lane and block decks lump the other 15 slicer clocks on one node.
- The specification gives no supply noise. The project states 10 mV peak on the slice's supply, and
  the margin's supply term is the strobe path's measured move at the trained code times that figure;
  a different supply would move the term in proportion.
- The driver's resistance is set at tt; without calibration it leaves 40 ohm +- 20 % at the other
  corners (22.5 to 49.9 ohm).
- The CI run on two cores did not finish inside 7,200 s, so no sign-off verdict of this revision is
  quoted here, and the flow's figures come from a run outside CI.
- Open items, each with its figure, are listed in signoff/pending.
