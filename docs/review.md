# Review table

Each finding of the design reviews (doc/design_review.rst) is shown by a test or a run. Figures
come from the schematic (transistor level, pre-layout, ngspice 45) or from the real-number model,
as marked, from the run named beside them. In the rows R to P, "CI run" is the clean-clone `.ci/run`
of commit 202b0f0 (`signoff run signoff/hue_strobe.toml`), and those figures predate the later
circuit changes (the delay line's stages and the SR latch, rows D6 and D7) and the read deck's changes of
the rows M. The rows D and M name their own runs; "2-core CI run of 525f337" and "2-core CI run of 8f52f21"
are clean-clone CI runs pinned to two cores that did not finish inside 7,200 s (README, Run budget).

## Plan review

| # | finding | test or run | result |
|---|---|---|---|
| R1 | stream changes inside its own mux window | ser bench, `ser.window_margin_ps` at ss and ff (own row ser_window, >= 90 ps) | 151.6 ps at ss, 140.4 ps at ff, 0 stream bit errors (ser bench, schematic) |
| R2 | ck0 load imbalance skews the UI | mux bench at ss through 100 ohm sources with the lane's phase loads: `mux.ui_spread_nominal_ps` beside `mux.ui_spread_ps` | nominal 0.056 ps, mean + 3 sigma 0.897 ps over 30 seeds at ss (mux bench, schematic) |
| R3 | PRBS7 hides word alignment | tb_prbs7; tb_ctrl with per-DQ first-bit offsets; logic bench case "random bit offset found by the slip step"; lane read errors at a fixed latency | passes in `tests/test_rtl.sh` and the logic bench (model) |
| R4 | four slicers captured on one rck | tb_deser (every slip, two start offsets); lane read through hs_deser | passes in `tests/test_rtl.sh`; lane as R5 |
| R5 | read bursts lose their first bits | lane read deck: parked strobe, static and toggling preamble, bits counted from the first data bit | 0 read errors in 256 bits at tt, ss and ff, 16 words delivered (CI run) |
| R6 | div2 phase lost at restarts | model idle test with div2 parked in each state (`model.idle_return_cycles`); logic bench idle cases | 22 word clocks at both states, codes unchanged, no retraining, at tt, ss and ff (model bench) |
| R7 | turnaround and burst starts never compared | lane decks: at least 16 UI of the opposite direction's traffic, turnaround and preamble before the burst | as R5 |
| R8 | WDQS unused by the DRAM bench | lane write analysis latches dq_d on the received WDQS + 0.5 UI; the WDQS delay scan of the same run | 0 errors with a quarter UI extra, 69 of 256 with half a UI at tt; error-free from -0.41 to +0.39 UI at tt (lane, schematic) |
| R9 | delay line short at ff, no step headroom at ss | dline bench at every corner | range 321 / 462 / 237 ps at tt / ss / ff, mean step 2.42 ps at ss (dline, schematic) |
| R10 | margin ignores the trained point | `model/budget.py`: left and right from the trained code's own sampling instants; tests/test_model_budget.py | margin, left, right and the codes printed at every corner (model bench) |
| R11 | aggressors never at their worst | aggressors derived from the victim, at the worst offset of a channel sweep (L4); `make quiet-eye` | write eye at ss 0.720 UI with aggressors at the worst offset (CI run); 0.772 UI with quiet neighbours (`make quiet-eye`, schematic, a run before the last cell changes) |
| R12 | rate row fails at random | rate by slope (P5) | as P5 |
| S1 | WDQS framing | `lane.wr_strobe_edge_errors`, missing and extra edges counted apart (own row wdqs_frame) | 0 missing and 0 extra WDQS edges at tt, ss and ff (CI run) |
| S2 | read postamble too short for the last word | 16-cycle postamble; the FIFO slot takes each word on the rck0 rise that assembles it (P2); resets only after the last word is read | tb_fifo; logic bench reads at slips 1 and 15; lane reads deliver 16 words |
| S3 | no burst command | CMD register; tb_write (1, 3 and 255 words, waiting command, idle refusal) | passes in `tests/test_rtl.sh` |

## Review of the first lane

| # | finding | test or run | result |
|---|---|---|---|
| L1 | step row read rck0 only | dline bench: steps on rck0 and rck90, signed extremes over both; tests/test_dline_measure.py (+3 and -5 in both orders, on either phase) | largest step 2.12 / 2.95 / 1.59 ps at tt / ss / ff (dline, schematic, CI run) |
| L2 | code 0 taken on the first edge after a park | every code on the third cycle after a park with div2 reset; `first_edge_ps` and `sweep_settle_ps` printed | third edge within 0.24 ps of steady toggling at ss; first edge after a park 5.7 ps late at ss (dline, schematic, CI run) |
| L3 | steps backwards at coarse boundaries at ss | even and odd tap trees with a zig-zag fine code, first attempt; `make dline-seeds` at ss over fixed mismatch seeds | smallest step +0.94 / +1.15 / +0.60 ps at tt / ss / ff, on rck90 (dline, schematic, before the divider change); at ss with 5 seeds -0.320 to 4.730 ps before the stages were resized (1.332 to 2.936 ps without mismatch), -0.237 to 4.376 ps after (results/dline_seeds_ss.md, schematic): open with mismatch, on the pending list |
| L4 | write aggressors not at their worst | channel-only sweep of 17 offsets at the corner's driver resistance; decks at the worst; `wr_aggressor_offset_ps` | worst offset -36.3 / -37.6 / -39.4 ps at tt / ss / ff; write eye at it 0.806 / 0.720 / 0.850 UI (CI run) |
| L5 | no transistor read margin | `rd_slack_left_ps`, `rd_slack_right_ps` on transistors and on the model; tests of read_slack | 52.0 / 69.2 ps on transistors, 48.3 / 73.5 ps on the model at tt for DQ 0, which the 16-DQ training centres early; every corner in the datasheet (CI run) |
| L6 | ff read at a code training cannot choose | the lane decks take dly_code, vref_code and DQ 0's slip from hs_train on the model | delay code 100 / 21 / 96, Vref 31, slip 5 / 5 / 6 at tt / ss / ff; 0 errors in 256 bits each way at every corner (CI run) |
| L7 | slicer row taken with a fast clock | slicer bench clocked through div2 and rck_buf with the 16-DQ load | 55.9 ps at ss with a 43 ps rck edge (slicer, schematic, CI run) |
| L8 | driver impedance held only at 25 C | driver bench at every corner, overshoot printed | pull-up / pull-down 32.7 / 33.5, 49.9 / 47.8, 22.5 / 24.3 ohm at tt / ss / ff; overshoot 73, 2, 185 mV (driver, schematic) |
| L9 | CML swing under 0.30 V at ss with kres 0.8 | mux bench at ss with `--at kres=0.8` and at ff with `--at kres=1.2` | settled swing 307 mV at ss kres 0.8, 463 mV at ff kres 1.2 (mux, schematic) |
| L10 | cml2cmos has no power-down | pd input; mux bench wake deck prints idle currents | one converter 0.025 uA at tt with pd high (was 143 uA); one DQ's bias, mux, cml2cmos and driver 0.110 uA (mux, schematic; ser16to4 not in it) |
| L11 | mux bench lighter than the lane | lane phase loads (17.8-18.0 fF a phase at ss); PRBS streams beside static | PRBS crossing shift 3.89 ps, PRBS bit spread 1.40 ps at ss (mux, schematic) |
| L12 | netlist and bench hygiene | vref_dac without bleed resistors; 0.3 fF a fanout on the strobe path's clock nets; no extra dl_buf in the dline bench; write deck holds rck180 and rck270 high | netlists read; benches run |
| L13 | measurement code untested | tests/test_lane_measure.py, test_dline_measure.py, test_slicer_measure.py, test_tx_measure.py, test_model_*.py, test_ci_budget.py | pass in `make unit`; a missing preamble edge and an extra postamble edge count 2 |
| L14 | CI too heavy for a 2-core machine | `.ci/run` prints its CPU total and each bench's share | 14,000 CPU-seconds in a CI run alone on the machine (16,308 on a shared one), above the budget; see the README, run budget, and the pending list |
| L15 | a cited test that does not exist | the design review cites the WDQS delay scan of the lane write deck | done |
| L16 | energy leaves out standing power | `tx_standing_mw` and `rx_standing_mw` printed beside `energy_pj_bit`; `slice_write_mw` and `slice_read_mw` for the whole slice | 1.008 mW and 0.190 mW at tt; whole slice 31.5 mW writing, 13.2 mW reading (lane, schematic, CI run) |

## Review of the logic, model and run-budget plan

| # | finding | test or run | result |
|---|---|---|---|
| P1 | run budget does not close on 2 cores | one 256-bit burst a direction; read deck with tx_driver alone; characterisation shared through a cache (removed under M1); `.ci/run` prints CPU | 14,000 CPU-seconds (CI run alone on the machine), still above; see the README, run budget |
| P2 | last word of a read never reaches the FIFO | tb_fifo (slips 1 and 15, then 0..15); logic bench reads at slips 1 and 15 and at delay codes 0 and 191 | pass (Icarus, Verilator, logic bench on the model) |
| P3 | strobe path drives one DQ | rck_buf a phase; dline, slicer and lane benches load each phase with 15 dummy slicer clocks on a 16-fanout wire | every dline and slicer row met with the full load; the model's rck skew across the DQs comes from a distributed slicer-clock wire (D4) |
| P4 | writes during a burst move codes; TIMEOUT unbounded | logic bench cases "DLY written during a read" and "TIMEOUT below 16 refused"; assertion on dly_code | pass (logic bench, model) |
| P5 | rate has no pairs in a 128-bit burst | rate by least-squares slope; tests with edge trains of 8.0, 8.02 and 7.9 Gb/s | 8.000 Gb/s at tt, ss and ff (CI run) |

## Review after the doubled-wire-load study

| # | finding | test or run | result |
|---|---|---|---|
| D1 | div2 divides by four at ss with doubled wire loads | dline bench at ss with `--at kwire=2` | divides by two from the first strobe rise at every code after the redesign (dline, schematic, ss, kwire = 2); every dline row met at tt, ss and ff with nominal loads (CI run) |
| D2 | delay step and quadrature at ss with doubled wire loads | `make kwire2`, results/kwire2.md | 4.085 ps largest step (limit 4), -16.2 ps quadrature and 60.7 ps slicer resolve (limit 60) at ss; the lane error-free at every corner; step and resolve mended under D6 and D7, quadrature open (kwire2_quadrature) |
| D6 | delay step and quadrature with doubled wire loads, quadrature over the codes at ss | dline bench at ss with `--at kwire=2`, and at tt, ss and ff | after the resize 3.656 ps largest step and -7.41 ps quadrature at ss with doubled loads, -1.465 ps over the codes at ss with nominal loads (dline, schematic, one run each); quadrature at kwire = 2 stays open |
| D7 | slicer resolve with doubled wire loads | slicer bench at ss with `--at kwire=2`, and at tt, ss and ff | 57.55 ps at ss with doubled loads, 53.31 ps with nominal loads (slicer, schematic) |
| D3 | Vref step at ff with the passives at 1.2 | `make crossed CROSSED_BENCHES=slicer` | 4.92 mV (was 5.03) |
| D4 | model terms assumed | model bench at every corner | transmit skew from 8 mismatch runs, rck skew 22.0 ps across the DQs at tt, stage jitter from .noise; the supply term measured at the trained code (M3) |
| D5 | hs_deser sample 1 setup at the slow library corner | tests/test_rtl.sh; the flow bench | 57 RTL tests pass; in the CI run of 55a5535 setup is met by 20.1 ps at the slow corner and hold by 1.7 ps at the fast corner, with the 5 % derate |

## Review of the built slice

| # | finding | test or run | result |
|---|---|---|---|
| M1 | benches share results through a cache | the cache is gone; each bench runs its own decks and builds its Verilator binary in its own run folder; CI run: the model bench's CPU at each corner | model bench 1,197.3 CPU-seconds at tt in the 2-core CI run of 8f52f21, and 1,157.9 / 1,221.9 at ss / ff (`signoff sim` of 89683b9), each with its own characterisation and supply decks and Verilator build; the lane runs the characterisation decks again, 2,373.5 / 2,041.3 / 2,487.4 CPU-seconds in the same CI run |
| M2 | the flow keeps a routed layout; the layout fault never reroutes | flow/run.sh builds from nothing in the run folder; the routing-adjustment fault redoes global routing on a patched copy from the clean run's clock tree | clean build: 0 route violations, setup +29.7 ps at slow, hold +4.8 ps at fast, 9,757 CPU-seconds (f281abe, four threads), and at 892656a 0 violations, setup +36.9 ps, hold +6.6 ps, 7,584.7 CPU-seconds (results/flow.txt, two threads); layout fault on a patched copy by hand: flow_violations 35,011 (global routing's overflow), 464 CPU-seconds; at 892656a 32,412, 354.6 CPU-seconds on one thread; the faults check of the 2-core CI run was not reached in the session |
| M3 | supply jitter assumed | model bench at every corner: the strobe path at the trained code under a 10 mV step and 10 MHz, 100 MHz and 1 GHz sines, the slicers' apertures at VDD +- 10 mV and + 20 C, the term taken off each side (tests/test_model_supply.py); training takes the earliest delay window (tb_ctrl cases); a tracking mode (tb_ctrl cases, logic bench); `make supply-path` for two standalone regulators | `signoff sim` of 5133fba at each corner: 0.666 / 0.950 / 0.520 ps/mV at tt / ss / ff (target 0.3, missed, pending), supply term 6.66 / 9.50 / 5.20 ps a side, strobe path 302 / 425 / 305 ps at codes 28 / 24 / 99, margin 0.627 / 0.526 / 0.706 UI, after drift with the codes held 0.422 / 0.291 / 0.501 UI (ss missed, pending); the regulators reach 0.054 to 0.160 ps/mV at tt and ss but drift 3.7 to 10.1 ps over a read burst and are not wired in |
| M4 | read sampling instant from an ideal-ramp aperture | slicer bench: rising and falling apertures on a 0.5 ps grid with the real rck (tests/test_slicer_measure.py); the same function in the model's characterisation; `make read-window` at ss | apertures rising / falling 9.39 / 12.49, 12.45 / 16.53 and 6.53 / 9.34 ps at tt / ss / ff (2-core CI run of 525f337); read window at ss (results/read_window_ss.txt, 5 decks): DQ 0 passes -42.45 to +67.23 ps and fails at -44.72 and +69.45 ps, the model's DQ 0 edges are -42.32 and +71.32 ps, so the left edge is within the 2.3 ps code step and the right one 1.87 ps beyond the first failing code |
| M5 | nothing holds the read model to the transistors | lane: the model's DQ 0 pad measured by the lane's read-slack code, project rows read_slack_left_err and read_slack_right_err (20 %) | read_slack_left_err / right_err 4.23 / 2.29 % at tt, 2.28 / 2.71 % at ss, 5.61 / 6.22 % at ff, all met (2-core CI run of 8f52f21); center_err_ps -12.7 / -13.9 / -8.5 |
| M6 | delay-line steps with mismatch, step types not seeded | not in this revision (architecture, section 10) | open (dline_steps_mismatch) |
| M7 | strobe-path mismatch never reaches quadrature or the margin | not in this revision (architecture, section 10) | open |
| M8 | pad driver's fall lags its rise | not in this revision (architecture, section 10) | open |
| M9 | duty cycle with mismatch checked nowhere | not in this revision (architecture, section 10) | open |
| M10 | idle current leaves out the running phases | not in this revision (architecture, section 10) | open |
| M11 | the energy's phase term near zero | lane: each phase source's charge a cycle at its node times the supply, WDQS clock pins at one eighth; tests/test_lane_energy.py | 0.264 / 0.221 / 0.311 pJ/bit at tt / ss / ff (0.259 / 0.216 / 0.304 with the term at the pins); whole slice writing 32.2 mW at tt (2-core CI run of 525f337) |
| M12 | mux spread on static streams only | mux bench at ss: 30 seeds, one deck each of static and PRBS streams holding every 3-bit history | static 0.89 ps, PRBS 1.37 ps, ui_spread_ps 1.37 ps (limit 5), nominal 0.04 / 0.73 ps, 30 seeds, 237.7 CPU-seconds (2-core CI run of 8f52f21) |
| M13 | records mix runs and name pending rows that are not there | this table, the README and the datasheet name each figure's run; every open item is a row of signoff/pending | the figures below each name their run; pending rows and documents agree |
| M14 | read aggressors at a benign offset | lane: a channel-only sweep with the DRAM end driving, the read deck and the model's read waves at its worst offset | worst read offset -39.95 / -39.94 / -32.15 ps at tt / ss / ff; read eye 0.934 / 0.934 / 0.932 UI (was 0.982 at offset 0); 0 read errors in 256 bits at every corner (2-core CI run of 8f52f21) |

## Review of the supply, training and run-budget work

"CI run of e65e4c4" is the clean-clone `.ci/run` on the 8-core machine with nothing else running
(README, Run budget). The logic bench figures come from it; its ideal-slice runs are tb_ctrl,
which tests/test_rtl.sh also runs in Icarus and Verilator.

| # | finding | test or run | result |
|---|---|---|---|
| N1 | one failing burst moves DLY to a window's edge or a UI later | logic bench, ideal-slice cases "one lost step-1 burst inside the earliest window" (windows 1-35 and 63-98, code 20 lost once) and "one lost step-1 burst at a window's first code" (windows 0-2, 30-64 and 93-127, code 30 lost once) | DLY 17 and 47, the clean results, RTL simulation; the retry and the W - 2 rule, 8 retries in the training bound of 10,080 clocks |
| N2 | tracking has no room below a low code, says nothing, and walks one UI off | logic bench, ideal-slice cases "drift from a window cut by code 0" with ROOM 16 and ROOM 0 (R = 18, W = 35, the strobe slowed 4 codes a step to 40) | ROOM 16: trained DLY 63, followed to 27, every 8-word read error-free, STATUS2 clear; ROOM 0: DLY 1 held at 0, STATUS2[1] from 8 codes, first bit errors at 20 codes, DLY never in the next UI's window (RTL simulation); on the model the margin with tracking after the drift is 0.495 / 0.339 / 0.607 UI at tt / ss / ff against 0.422 / 0.291 / 0.500 with the codes held (CI run of e65e4c4, model estimate) |
| N3 | strobe-path quadrature with mismatch from uncommitted data | not in this revision | open |
| N4 | the strobe-path regulator's loop gain too low | not in this revision | open (supply_ps_per_mv, psij) |
| N5 | the Vref fault reruns the model at three corners | project row margin_tt on model.margin_ui at tt, named by the fault | caught at 0.074 UI at tt in 506.0 CPU-seconds, against 1,844 for three corners before (CI run of e65e4c4) |
| N6 | the run budget measured on loaded machines | a clean-clone CI on an otherwise idle machine; .ci/budget.py prints each bench against its allotment | 11,891.0 CPU-seconds and 1,870 s, every bench within its allotment (CI run of e65e4c4) |
| N7 | each read word held three times | tb_fifo at slips 0 and 15 and strobe delays of 0, 1.12 and 3.12 ns, every slip at 0 and 1.12 ns, five words held and a sixth as overflow; the flow | tb_fifo passes in tests/test_rtl.sh; the flow 17,092 cells after synthesis (20,157 in the run of 892656a), 0 violations, setup +32.5 ps at slow, hold +5.8 ps at fast, 2,921.0 CPU-seconds (CI run of e65e4c4) |
| N8 | the flow starts last; precompiled headers in the build tree | the flow listed first; headers deleted after each Verilator build | the flow still started 13.5 minutes into the sign-off stage, because in this run signoff started the bench runs in the order in which the rows first name them (from the run folders' times); the whole run took 1,870 s, inside the 35 minutes aimed at |

## Review of the plan for trims and a quiet strobe path

| # | finding | test or run | result |
|---|---|---|---|
| T1 to T4 | step 1 blind to each slicer's edges, the line's range, the trim's width, the quiet reference | not in this revision | open (deskew_err, supply_ps_per_mv) |
| T5 | the run budget does not close with the trims | allotments summing to 14,000 CPU-seconds in .ci/budget.py, 35 minutes aimed at | 11,891.0 CPU-seconds and 31 minutes before the trims (CI run of e65e4c4), 2,109 CPU-seconds under the total; a 2-core machine not shown (run_budget) |

## Planted faults

Each fault is a patch in tests/faults/, applied by signoff's faults check to a copy of the project.
The figures are from the faults check of the CI run of e65e4c4.

| fault | slip | row it moves | run |
|---|---|---|---|
| vref_string_bottom_digit | the Vref string's bottom resistor typed 8270 ohm instead of 827 | margin_tt (model at tt): 0.074 UI against 0.627 | model bench at tt on a patched copy, model estimate |
| ser_stream1_ck90 | serializer stream 1 retimed on ck90 instead of ck270 | ser_window: -28.0 ps at ss, -18.0 ps at ff | ser bench on a patched copy, schematic |
| codes_kept_after_failed_training | the register block loads the trial codes on every end of training | logic_bench: 15 failures | logic bench on a patched copy |
| routing_adjustment_as_share_kept | ROUTING_LAYER_ADJUSTMENT written as the share of tracks kept (1.0), so global routing holds back every track on M4 to M7 | flow_violations: 22,203 | flow bench on a patched copy: global routing redone from the clock tree of the same run's clean flow, 138.0 CPU-seconds |

## Notes on R8

The DRAM bench samples 0.5 UI after each received WDQS edge, so a quarter UI more puts the sample
0.75 UI into the bit, inside an eye about 0.8 UI wide. The scan in the lane run shows where errors
start on each side (`wr_strobe_early_ui`, `wr_strobe_late_ui`) and the errors at a quarter and a
half UI (`wr_errors_strobe_quarter_late`, `wr_errors_strobe_half_late`). A bench that sampled at the
eye centre would print no errors at any shift.
