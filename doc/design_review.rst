Design review
=============

The plan was reviewed twice before circuit work, by reading: once against ordinary operation,
limits, mode changes and the budgets, and once more for burst framing and control. The first lane
was then reviewed by reading its netlists, benches and the raw files of a clean-clone CI run, with
short runs of single blocks and decks (rows L). The plan for the logic, the model and the run budget
was reviewed by reading before any of it was built (rows P). The doubled-wire-load study, the
model's measured terms and the logic's flow found more (rows D), each run before its fix. The built
slice was then reviewed by reading its netlists, benches, records and the raw files of a clean-clone
CI run, with short runs of single blocks (rows M). Each finding below is a failing case,
with the fix taken into the design and the test or run that covers it. Results of those runs are in
docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Stream k retimed on ck_k changes 10-35 ps after branch k opens: stale bits, runts and
       0.1-0.3 UI of jitter.
     - high
     - Stream k retimed on ck_(k+2); stream 3 takes one more flop on ck180 so that all four
       streams carry the same register cycle.
     - ser bench: ser.window_margin_ps at ss and ff (own row, >= 90 ps)
   * - R2
     - ck0 carries about 16 fF more than the other phases; through the source impedance UI 0 and
       3 move by about 1.1 ps.
     - medium
     - Local buffer on ck0 inside ser16to4; two flop-clock loads on every phase net.
     - mux bench: nominal spread printed beside mean + 3 sigma
   * - R3
     - A self-locking PRBS7 check passes at all 16 bit offsets, so word alignment is unknown.
     - high
     - Seeded burst start; training finds the bit slip; lane compares at a fixed latency.
     - tb_prbs7 offset case; lane rd_errors through hs_deser at a fixed latency
   * - R4
     - Four slicers captured on one rck leave an 80 ps common window.
     - high
     - q_k captured on rck_(k+2), then moved to rck0.
     - tb_deser; lane read errors
   * - R5
     - Strobe path delay above UI/2 and a strobe that only toggles with data: the first bits
       get no edge and the last word is never assembled.
     - high
     - Parked RDQS, static and toggling preamble, postamble; div2 starts on the first rdqs_t rise.
     - lane read deck: two bursts, bits counted from the first data bit
   * - R6
     - div2 phase lost at idle exit and at strobe restarts.
     - high
     - One start procedure: div2 and rck resets released inside the static preamble; codes change
       only with the strobe parked.
     - lane read deck releases div2 in each burst's static preamble; idle case with the model
       (not built yet)
   * - R7
     - Decks that start from DC never compare turnaround and burst starts.
     - high
     - Each deck runs at least 16 UI of the opposite direction's traffic, the turnaround and the
       preamble before each burst.
     - lane write and read decks
   * - R8
     - The DRAM bench samples at the eye centre, so a strobe-to-data skew fault passes.
     - high
     - The DRAM bench latches dq_d on its received WDQS after 0.5 UI.
     - lane write analysis; the WDQS delay scan of the lane write deck (errors against extra
       WDQS delay at the DRAM)
   * - R9
     - Delay line too short at ff and no step headroom at ss.
     - medium
     - 24 taps of 11-20 ps, codes 0..191.
     - dline bench at every corner
   * - R10
     - Margin as tR - tL ignores where training put the sampling point.
     - medium
     - margin_ui = 2 x min(left, right).
     - model bench (not built yet)
   * - R11
     - Independent aggressors rarely push an edge from both sides.
     - medium
     - Aggressor patterns derived from the victim: both push each edge late or both early.
     - lane eye with aggressors (and without, at ss)
   * - R12
     - A rate from edge timing carries pattern jitter and prints 8.000 only half the time.
     - low
     - The combined pattern repeats every 127 UI; rate from each transition and its copy 127 UI
       later.
     - lane rate_gbps at every corner
   * - S1
     - WDQS toggles whenever the phases run and only oe gates it, so the DRAM latches old bits
       before d0 or extra bits after the last, while a bench that counts from a known first bit
       still reads 0 errors.
     - high
     - WDQS has its own ser16to4 fed with strobe words: parked low between bursts, a four-cycle
       preamble, one cycle a bit pair, a four-cycle postamble. The DRAM bench finds the first bit
       by counting WDQS edges.
     - lane.wr_strobe_edge_errors (own row wdqs_frame, every corner) and lane.wr_errors
   * - S2
     - A read postamble of 4 strobe cycles ends at the last rck0 edge, so the last word never
       reaches the 4:16 stage, and a reset at park erases it.
     - high
     - Read postamble of 16 strobe cycles (two rck/4 words); rck resets asserted only after the
       last word is out. hs_rx_fifo takes each word on the edge that assembles it (the wclk edge then, the rck0 rise
       since N7).
     - lane read replay stops with an error when a burst delivers fewer words than it compares;
       tb_fifo; logic bench reads at slips 1 and 15
   * - S3
     - hs_ctrl has no command input: when a burst starts, which way and how long are guesses, so
       the first word is lost or the host drives against the DRAM.
     - high
     - A command register with direction and length in words, and a stated start latency
       (docs/logic.md, burst commands).
     - tb_write (1, 3 and 255 words, a waiting command, a refusal in idle)
   * - L1
     - The delay-line step row read rck0 only. rck90, the falling-edge path of slicers 1 and 3,
       stepped 4.02-5.21 ps at 15 codes at ss while the bench printed 3.61 ps.
     - high
     - Steps measured on rck0 and rck90; max and min are the signed extremes over both.
     - dline bench; tests/test_dline_measure.py (steps +3 and -5 in both orders)
   * - L2
     - Code 0 was measured on the first edge after power-up, 12.4 ps late, which showed as a -4.96
       ps step at ss.
     - medium
     - Every code measured on a steady toggling strobe after the same preamble; first_edge_ps
       printed.
     - dline bench at every corner
   * - L3
     - The delay line stepped backwards at coarse boundaries at ss (31 to 32 by -1.25 ps, 159 to
       160 by -1.32 ps, rck90 -1.47 ps).
     - high
     - A circuit fix of the selector and interpolator, each attempt recorded in notes/failures.md.
     - dline bench at every corner
   * - L4
     - Write aggressors started at the victim's host-pad time, but their DRAM-end drivers add 35
       ps, so the decks never ran the worst alignment (channel alone: 0.932 UI at the worst offset
       against 0.988 UI as run).
     - high
     - The worst offset from a channel-only sweep at the corner's driver impedance; the decks run
       at it.
     - lane prints wr_aggressor_offset_ps and the eye at it
   * - L5
     - The read was compared at one code and no transistor read margin existed.
     - medium
     - rd_slack_left_ps and rd_slack_right_ps from the read deck's sampling instants against the
       pad's vref crossings; the model prints the same.
     - lane and model at every corner
   * - L6
     - At ff the stand-in read at a code that training could not choose.
     - high
     - Codes from hs_train on the model.
     - lane at ff with the model's codes
   * - L7
     - The slicer row was taken with a 20 ps clock edge where the lane's rck rises in 51-54 ps at
       ss.
     - medium
     - The slicer bench is clocked through div2's output stage and rck_buf with the 16-DQ load.
     - slicer bench at ss
   * - L8
     - The driver impedance was held only at 25 C; at ff the DRAM pad overshoots to 0.92 V and
       -0.18 V.
     - medium
     - Resistance and overshoot printed at every corner; impedance calibration is later work.
     - driver bench at every corner
   * - L9
     - CML swing fell to 0.275 V at ss with kres 0.8 because the enable device drops 54-78 mV.
     - medium
     - Bias and enable devices resized so that the swing holds 0.30 V.
     - mux bench at ss with kres 0.8 and at ff with kres 1.2
   * - L10
     - cml2cmos had no power-down and drew 143 uA each with both inputs at vdd.
     - low
     - A pd input on cml2cmos.
     - idle current printed by the transmitter benches
   * - L11
     - The mux bench carried one flop and one mux on each phase, lighter than the lane's 16.2-16.6
       fF, and static streams hid 3.4 ps of data-dependent crossing shift.
     - medium
     - Lane phase loads in the mux bench; PRBS streams beside static.
     - mux bench at ss
   * - L12
     - 32 bleed resistors inside vref_dac, strobe-path clock nets at 0.15 fF instead of 0.3 fF a
       fanout, an extra dl_buf on outb in the dline bench and slicer clocks held in the wrong state
       in the write deck.
     - low
     - Solver aids moved to benches; clock-net loads; bench loads as in the lane.
     - netlist read; dline, slicer and lane benches
   * - L13
     - Measurement code had no tests, and WDQS edge errors counted the net difference, so a missing
       and an extra edge gave 0.
     - medium
     - Each figure's arithmetic in a tested function; missing and extra edges counted apart.
     - tests/ (pytest)
   * - L14
     - CI took about 21,000 CPU-seconds, about 10,500 s on 2 cores against a limit of 7,200 s.
     - high
     - The run budget of the architecture: one burst a direction, a lighter read deck, a 3 ps sweep
       step.
     - .ci/run prints its CPU total and each bench's share
   * - L15
     - A cited strobe-skew test did not exist.
     - low
     - Cite the WDQS delay scan that was run.
     - review table
   * - L16
     - The energy figure left out the standing power of the direction not in use.
     - low
     - Standing power printed beside the energy; whole-slice power in the datasheet.
     - lane at tt
   * - P1
     - The run budget did not close on 2 cores even with the WDQS path and the sweep step cut.
     - high
     - One 256-bit burst a direction; the read deck with tx_driver alone for the turnaround; a
       budget per item.
     - .ci/run prints the CPU total and each bench's share
   * - P2
     - With 4 words, 8 preamble and 32 postamble edges only one wclk edge follows the last bit, so
       a registered slip stage and FIFO write lose the last word and every training burst times
       out.
     - high
     - The FIFO takes each word on the edge that assembles it (the rck0 rise since N7).
     - logic bench and tb_fifo: last word at slips 1 and 15
   * - P3
     - Each rck phase drives 16 StrongARM clocks in the slice, while the benches loaded it with
       one.
     - high
     - rck_buf a phase; benches load it with 15 transistor dummies on a 16-fanout wire.
     - dline, slicer and lane benches
   * - P4
     - A DLY write during a read stepped the delay line mid-burst, and TIMEOUT = 0 failed every
       code.
     - medium
     - Shadow copies applied only while the rck domain is in reset; TIMEOUT below 16 refused.
     - logic bench cases
   * - P5
     - A rate from pairs 127 UI apart has no pairs in a 128-bit burst.
     - low
     - Rate from the least-squares slope of transition time against UI index.
     - tests/test_lane_measure.py; lane rate_gbps
   * - D1
     - With every wire load doubled, div2 divides the delayed strobe by four at ss: a latch node
       lifted only by a 1-fin keeper reaches 0.28 V within the strobe's high time.
     - high
     - div2 as two clocked-CMOS latches in a ring, every node driven both ways, a half cycle to
       settle.
     - dline bench at ss with --at kwire=2 (make kwire2); dline bench at every corner
   * - D2
     - With every wire load doubled, the largest delay step at ss is 4.085 ps, rck90 sits
       16.2 ps from quadrature and the StrongARM resolves 25 mV in 60.7 ps.
     - medium
     - The step and the resolve time are mended under D6 and D7. rck90's distance from quadrature
       with doubled loads stays open (kwire2_quadrature in signoff/pending).
     - make kwire2 (results/kwire2.md)
   * - D3
     - The Vref DAC step is 5.03 mV at ff with resistors and capacitors at 1.2.
     - low
     - String step 18.2 ohm with wider ends: 4.92 mV there.
     - make crossed (docs/crossed_corners.md)
   * - D4
     - The model takes no rck skew across the 16 DQs and assumes the transmit skew and most of
       the random jitter.
     - medium
     - Distributed slicer-clock wire, mismatch runs of the DQ path and stage-by-stage .noise in
       the characterisation; the supply term is measured at the trained code (M3).
     - model bench at every corner (tests/test_model_terms.py)
   * - D5
     - Sample 1 of hs_deser moves from rck270 to rck0 in 125 ps, less than a flop and an
       inverter at the slow library corner.
     - medium
     - Sample 1 passes through an rck90 register.
     - tests/test_rtl.sh; make flow
   * - D6
     - With every wire load doubled the delay line's largest step reaches 4.085 ps at ss and rck90
       sits 16.2 ps from quadrature; with nominal loads rck90 is -2.77 ps from rck0 at worst over the
       codes at ss.
     - medium
     - 6-fin delay stages, 3-fin tap drivers and a 4-fin pull-down on the interpolator's ck output.
     - dline bench at tt, ss and ff, and at ss with ``--at kwire=2``
   * - D7
     - With every wire load doubled the StrongARM and its latch resolve 25 mV in 60.73 ps at ss.
     - medium
     - The SR latch's input pull-ups from 6 to 10 fins.
     - slicer bench at tt, ss and ff, and at ss with ``--at kwire=2``
   * - M1
     - The lane and model benches share every characterisation deck and the Verilator binary
       through a cache under build/, so the model bench's ss and ff rows were computed on the lane
       bench's simulations, and entries outlive the run.
     - high
     - The cache is removed. Each bench runs every deck it needs and builds its binary in its own
       run folder, and the deck builder both use is a module of its own (no import circle).
     - CI run: the model bench's CPU at each corner covers its own characterisation
   * - M2
     - The flow keeps a routed layout when a hash of some of its inputs matches, and the layout
       fault only drops a final-timing corner on a copy of it.
     - high
     - The flow builds from nothing in its run folder every run. The layout fault is a slip in
       flow/config.mk (the global router's layer adjustment written as the share of tracks kept),
       redone from the clean run's clock tree, which the fault's build hands to the patched copy.
     - faults check of the CI run (flow_violations on the patched copy)
   * - M3
     - The margin's supply jitter is an assumed 0.3 ps, while the strobe path at tt's trained code
       moves about 0.76 ps a mV.
     - high
     - The model bench runs the strobe path at the trained code under a 10 mV step and 10 MHz,
       100 MHz and 1 GHz sines and the slicers at VDD +- 10 mV and + 20 C, and the budget takes
       the move times 10 mV off each side; training takes the earliest delay window, and a
       tracking mode moves DLY after training. The sensitivity, 0.67 / 0.95 / 0.52 ps a mV at
       tt / ss / ff, stays above 0.3 and is pending; the ss margin after drift with the codes held,
       0.291 UI, is pending.
     - model bench at every corner; tb_ctrl and logic bench cases; make supply-path
   * - M4
     - The lane and the model take one aperture from an ideal step on a 2 ps grid, 13 ps at ss,
       where the slicer bench with the real rck gives 13.0 ps rising and 17.1 ps falling.
     - medium
     - Rising and falling apertures from one large-signal search on a 0.5 ps grid with the real rck,
       each used for its own edge direction in the model, the budget, the lane and the read window.
     - slicer bench at every corner; make read-window at ss
   * - M5
     - Nothing holds the model's read timing to the transistors': the read-eye row compares the
       host pad alone.
     - medium
     - The lane measures the model's DQ 0 pad with its own read-slack code and the same aperture
       rule; project rows read_slack_left_err and read_slack_right_err (20 %).
     - lane at tt, ss and ff
   * - M6
     - Delay-line steps with mismatch leave 0 to 4 ps, and most step types were never seeded.
     - medium
     - Not in this revision: taken by the per-DQ deskew work of the architecture, section 10.
     - open (dline_steps_mismatch in signoff/pending)
   * - M7
     - The shared strobe path's mismatch never reaches quadrature or the margin.
     - medium
     - Not in this revision: taken by the per-DQ deskew work of the architecture, section 10.
     - open
   * - M8
     - The pad driver's falling edge lags its rising edge by about 21 ps at ss.
     - medium
     - Not in this revision: taken by the calibrated-driver work of the architecture, section 10.
     - open
   * - M9
     - Duty cycle with mismatch is checked nowhere, and the model drops each DQ's duty error.
     - medium
     - Not in this revision: taken by the calibrated-driver work of the architecture, section 10.
     - open
   * - M10
     - The idle-current figure leaves out the phases, which keep the serializers running in idle.
     - medium
     - Not in this revision: taken by the calibrated-driver work of the architecture, section 10,
       which states the idle power with the phases running.
     - open
   * - M11
     - The energy's phase term integrates v(ck) i(vck) after the source resistor, so the charge put
       into the clock pins returns on the fall: 1.9 uW for four phases.
     - medium
     - Each phase source's energy is the charge it delivers at its node a cycle times the supply,
       and the WDQS path's clock pins, brought out through probes, count at one eighth.
     - lane at tt (energy_pj_bit); tests/test_lane_energy.py
   * - M12
     - The mux seeds run static streams only, and the nominal PRBS spread at ss (1.40 ps) is above
       the reported mean + 3 sigma (0.90 ps).
     - medium
     - Each of the 30 seeds runs one deck of static and PRBS streams holding every 3-bit history
       on each position; ui_spread_ps is the larger of the two spreads.
     - mux bench at ss
   * - M13
     - The review table and datasheet mix runs and name pending rows that are not on the list.
     - medium
     - Every figure names the run that made it, and every open item in the documents is a row
       of signoff/pending.
     - docs/review.md, the datasheet
   * - M14
     - The read deck's aggressors switch at offset 0, a benign point: the read eye is 0.982 UI
       with one crossing at every corner.
     - medium
     - A channel-only sweep with the DRAM end driving finds the worst read offset at the corner,
       and the read deck and the model's read waves run there.
     - lane at every corner (rd_aggressor_offset_ps, rd_eye_ui)

The work after the built slice (the supply term, the earliest delay window and tracking) was read
again, with a clean-clone CI run on an otherwise idle machine at hand and the training cases run in
Icarus on the logic's own ideal slice (rows N). The plan for the per-slicer trims and a quiet strobe
path was then read before any of it was built (rows T; that reading numbered them S1 to S5, which
the burst-framing rows already use, so T5 is its S5). Rows T1 to T4 belong to the trims and the
strobe path, which are later work.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - One failing burst inside a window moves DLY to the window's edge or one UI later and
       training still passes: windows 1-35 and 63-98 give DLY 2 instead of 17 with the burst at
       code 20 lost; windows 0-2, 30-64 and 93-127 give 110 instead of 47 with code 30 lost.
     - high
     - A failing code after a passing one is retried once; a run counts as a window only if it
       is at least W - 2 codes wide; DLY comes from the earliest such window.
     - logic bench, ideal-slice cases "one lost step-1 burst inside the earliest window" and "at a
       window's first code"
   * - N2
     - With a window cut by code 0, training gives DLY 1; as the strobe slows tracking sits at 0
       with STATUS2 clear, errors start at 20 codes and at 36-40 codes the probes walk DLY into the
       next UI, where every read has about 1,000 bit errors while the probes pass.
     - high
     - Training keeps DLY ROOM codes (register 15) from each end of the line; probes are checked
       by seeded checkers at the trained slips; STATUS2[1] flags a training without room and a move
       that cannot be made.
     - logic bench, ideal-slice cases "drift from a window cut by code 0" with ROOM 16 and ROOM 0;
       model.margin_track_ui
   * - N3
     - The strobe path's quadrature with mismatch is reported from uncommitted data with a spread
       that ten seeds barely allow, and mapped to the margin one for one.
     - high
     - Not in this revision: the record of the strobe path's mismatch, carried as q/2 a side.
     - open
   * - N4
     - The strobe-path regulator's loop gain is too low to pay for the path it adds.
     - medium
     - Not in this revision: a shorter path first, then a quiet reference.
     - open (supply_ps_per_mv)
   * - N5
     - The Vref fault reruns the whole model bench at three corners, 1,844 CPU-seconds, where tt
       alone shows the catch.
     - medium
     - A project row, margin_tt, on model.margin_ui at tt alone names the fault; the locked margin
       row still runs at every corner.
     - the faults check; the fault's share in .ci/budget.py's print
   * - N6
     - The run budget was measured on loaded machines.
     - medium
     - The budget's reference is a clean-clone CI on an otherwise idle machine, with its
       allotments in .ci/budget.py.
     - README, Run budget
   * - N7
     - Each read word is held three times: 2,048 of 3,743 flops hold read data, for a latency that
       serves a 4 ns strobe path where the slips serve 1.125 ns.
     - medium
     - A five-word FIFO written on rck0 straight from the deserialiser at an 11-clock latency;
       hs_deser's word register removed.
     - tb_fifo at slips 0 and 15 and strobe delays of 0, 1.12 and 3.12 ns; the flow's cell count
       and CPU
   * - N8
     - The flow is the configuration's last bench and ends the run; each Verilator build leaves
       two precompiled headers of about 78 MB in the build tree that signoff copies for each fault.
     - low
     - The flow is listed first; precompiled headers are deleted after each build.
     - the CI run's wall time
   * - T5
     - The run budget does not close with the trims, and the work items were too large.
     - medium
     - Allotments summing to 14,000 CPU-seconds and 35 minutes on 8 cores; the work split into
       the training and CI repairs, the strobe path's mismatch record, and the trims.
     - README, Run budget; .ci/budget.py's print against the allotments
