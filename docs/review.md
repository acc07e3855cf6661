# Review table

Each finding of the design review (doc/design_review.rst) is shown by a test or a run. Figures
below come from the schematic (transistor level, pre-layout, ngspice 45), from the run named
beside them.

| # | finding | test or run | result |
|---|---|---|---|
| R1 | stream changes inside its own mux window | ser bench, `ser.window_margin_ps` at ss and ff (own row ser_window, >= 90 ps) | 151.6 ps at ss, 140.4 ps at ff; 0 stream bit errors (ser bench) |
| R2 | ck0 load imbalance skews the UI | mux bench at ss through 100 ohm sources: `mux.ui_spread_nominal_ps` beside `mux.ui_spread_ps` (mean + 3 sigma, 30 seeds) | nominal 0.03 ps, mean + 3 sigma 0.94 ps at ss (mux bench, 30 seeds) |
| R3 | PRBS7 hides word alignment | tb_prbs7 (self-locking passes at all 16 offsets, seeded mode fails at 1..15); lane read errors through hs_deser at a fixed latency, no search | passes in `tests/test_rtl.sh`; lane as R5 |
| R4 | four slicers captured on one rck | tb_deser (every slip, two start offsets, two latch delays); lane read through hs_deser | passes in `tests/test_rtl.sh`; lane as R5 |
| R5 | read bursts lose their first bits | lane read deck: two bursts, parked strobe, static and toggling preamble, bits counted from the first data bit | 0 read errors in 288 bits at tt, ss and ff (lane runs) |
| R6 | div2 phase lost at restarts | lane read deck releases div2 inside each burst's static preamble, twice; the idle case needs the model | lane part as R5; idle part not yet: the model bench builds it |
| R7 | turnaround and burst starts never compared | lane write and read decks: 16 UI or more of the opposite direction's traffic, turnaround and preamble before each burst | 0 errors both ways at tt, ss and ff (lane runs) |
| R8 | WDQS unused by the DRAM bench | lane write analysis latches dq_d on the received WDQS edges + 0.5 UI, counting edges; the same run scans extra WDQS delay | 0 errors with a quarter UI extra, 74 of 288 with half a UI at tt, ss and ff; error-free from -0.42 to +0.41 UI at tt, -0.39 to +0.36 UI at ss (lane runs) |
| R9 | delay line short at ff, no step headroom at ss | dline bench at every corner | range 317 / 451 / 233 ps at tt / ss / ff; largest step 2.28 / 3.61 / 2.16 ps; smallest step +0.85 ps at tt and +0.42 ps at ff but -4.96 ps at ss (dline bench, clean-clone signoff run): the step backwards at ss is open, on the pending list |
| R10 | margin ignores the trained point | not yet: the model bench and the budget build it | not yet |
| R11 | aggressors never at their worst | lane: aggressors derived from the victim (both push each edge late or both early); at ss the write eye is also run with quiet neighbours | write eye at ss 0.760 UI with aggressors, 0.784 UI with quiet neighbours (lane run at ss) |
| R12 | rate row fails at random | lane `rate_gbps` from each DRAM-side transition and its copy 127 UI later, every corner | 8.000 Gb/s at tt, ss and ff (lane runs) |
| S1 | WDQS framing (second review) | lane `wr_strobe_edge_errors`: WDQS edges counted at the DRAM against preamble + burst + postamble (own row wdqs_frame) | 0 edges outside the frame in both write bursts at tt, ss and ff (lane runs) |
| S2 | read postamble too short for the last word | 16-cycle read postamble; the replay stops with an error when a burst delivers fewer words than it compares | every read burst delivered its 9 words at tt, ss and ff (lane runs) |
| S3 | no burst command | rule written in docs/logic.md; hs_ctrl not built | not yet: on the pending list |

## Notes on R8

The review asked for a write run with WDQS a quarter UI late to show errors. The DRAM bench
samples 0.5 UI after each received WDQS edge, so a quarter UI more puts the sample 0.75 UI into
the bit, inside an eye that is about 0.9 UI wide at tt. The scan in the lane run shows where
errors start on each side (`wr_strobe_early_ui`, `wr_strobe_late_ui`) and the errors at a quarter
and a half UI (`wr_errors_strobe_quarter_late`, `wr_errors_strobe_half_late`). A bench that
sampled at the eye centre would print no errors at any shift.
