Design review
=============

The plan was reviewed twice before circuit work, by reading: once against ordinary operation,
limits, mode changes and the budgets, and once more for burst framing and control. Each finding
below is a failing case worked through the plan, with the fix taken into the design and the test or
run that covers it. Results of those runs are in docs/review.md.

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
     - lane write analysis; strobe-skew test (tests/strobe_skew)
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
       last word is out. The FIFO side of the rule waits for hs_rx_fifo.
     - lane read replay stops with an error when a burst delivers fewer words than it compares;
       hs_rx_fifo is on the pending list
   * - S3
     - hs_ctrl has no command input: when a burst starts, which way and how long are guesses, so
       the first word is lost or the host drives against the DRAM.
     - high
     - A command register with direction and length in words, and a stated start latency
       (docs/logic.md, burst commands).
     - not built yet: hs_ctrl is on the pending list
