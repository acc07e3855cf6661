# Design failures

Each entry: what failed, its cause, and the fix.

## Lane bench
- **Stand-in receiver divided by four.** The behavioural strobe path's matched delay line halved the comparator's swing, so the flip-flops' 0.35 V threshold sat on the top of the wave and missed every other edge. Fixed by driving the line with twice the swing.
- **A replay that passed was reported as failed.** The check for a failed Icarus run matched "error" inside `rd_errors = 0`. It now looks for lines that start with error or fatal, or that contain `error:`.
- **Dotted figure names were not read.** signoff adds the bench's name itself and skips a line such as `lane.wr_errors = 0`, so the benches print bare names.
- **Three of the four transmit streams never moved.** The lane deck named its phase nets ck0, ck1, ck2 and ck3, so only ck0 reached ser16to4 and the other phase inputs floated. The pad sat at 0.09 V. The phase sources now drive ck0, ck90, ck180 and ck270.

## Slicer, Vref DAC and pad driver
- **Slicer too slow at ss (75 ps with all-rvt devices).** The q-fall path takes two NAND delays behind a slow StrongARM output, and the tail turned on late. An lvt tail, lvt regeneration and latch devices, a 24-fin tail, a 12-fin pair and skewed NAND sizes bring it to 52 ps.
- **Vref DAC operating point went to NaN with slvt pass gates (tt).** lvt pass gates of 10 and 20 fins converge.
- **Vref DAC operating point failed at ff (-10 C).** NAND3 stack nodes of the decoders float between two off devices. A 10 Mohm resistor from each stack node to vss (under 1 uA in all) lets the solver converge; a decoder without floating stack nodes would be cleaner.
- **Repeated operating points with alter hung for some DAC codes.** The DAC is characterised in one transient, 6 ns a code.

## CML stage
- **No operating point in the mux bench.** The flops' dynamic nodes float at DC. The benches use rshunt (0.7 nA a node); the lane decks start from zero (uic) instead.
- **Alternate UIs skewed by 2.1 ps.** The pair's complement gate came from a 2-fin inverter and dipped at turn-on while the true gate was held by the flop. Both pair gates now come from equal 4+4 drivers (0.04 ps).
- **Crossings moved 5.4 ps with the data at ss.** With the turn-on switch at the bottom of the stack the tail first discharged both branch nodes. The turn-on switch is now on top (3.4 ps).
- **Swing 0.304 V at ss with a 38 ps rise.** An rvt 40-fin pair and 60-fin switches carried too much branch charge. An slvt 24-fin pair and 40-fin switches keep the drop at 61 mV or less.
- **cml2cmos duty error of 1.5 ps at ss.** The output rose faster than it fell into its load. A 5-fin output nmos gives 0.1 ps at every corner.

## Channel bench
- **Pulse check 6 % off at the peak.** A trapezoid pulse with 10 ps edges cut at 40 GHz rang in the IFFT. Raised-cosine edges with their exact spectrum give 0.43 %.
- **Line delay read 18.9 ps.** Between 50 ohm ports each end's 50 % level shifts on a 48 ohm line. Measured from the source's midpoint it is 21.3 ps, equal to the S21 group delay.

## Logic tests
- **A testbench passed on unknown outputs.** rst_n was initialised low where it was declared, so the flops never saw a falling edge. Checks now require `=== 1`, and rst_n is driven from the initial block.
- **Verilator shifted the slicer samples.** A delayed non-blocking assignment stalled the whole process; each slicer is now its own process.
- **Icarus 13 crashed** on a queue passed as a task argument and on a string array built by concatenation. Fixed-count task arguments and hand-counted fields avoid both.
- **The replay's burst check raced the reset** at the falling edge of rst_n; it now runs in the event loop before the reset is applied.

## TSPC serializer
- **tspc_dff had no DC solution at ff.** qb floats while ck is low. A clocked keeper on qb (pull-up while ck is low, pull-down gated by the first stage) makes it static without fighting stage 3.
- **The serializer deck's DC solve still failed at ff** with several flops on shared nets; rshunt of 1e10 was fragile and 1e9 passes every case. The lane decks skip the operating point (uic) and start from zero.
- **Clock-to-q of 44 ps at ss with all-rvt devices.** With 25 ps edges through 100 ohm the rvt feet were barely on at the 50 % point. lvt clocked feet give 33 ps; they conduct only while ck is high.
- **Stream 3 one cycle ahead.** Retimed straight onto ck90 it would take the register's next value; a ck180 flop ahead of it keeps all four streams on one register cycle.

## Lane bench, transistor bring-up
- **The lane's operating point failed** once the transmitter was transistors (gmin and source stepping both failed on the dynamic TSPC nodes). The lane decks start from zero (uic); supplies, bias, Vref and ld_sync_n settle well before the first compared bit.
- **KLU runs stopped at 5 ns of a 9.5 ns transient and exited 0** with no message. The decks use the default sparse solver, and every raw file is held to its planned end time.
- **The transmitter delay came out 21 ps short.** Its delay is close to a whole UI, so pairing each pad crossing with the nearest nominal slot picked the wrong bit. Crossings are now paired with bits in order, and the count must equal the bits sent.
- **A full WDQS serializer doubled the transmitter's device count.** WDQS only ever sends 1010 or 0000 in a 2 GHz cycle, so ser_strobe keeps one 4-bit register of cycle enables with the same retiming flops, buffer and phase loads.


## Strobe path and delay line
- **Delay line step backwards at ss (-4.96 ps).** Code 0 was measured on the first edge after a park, 12.4 ps late, and the step row read rck0 alone. The bench now measures every code on the third cycle of a short burst after the same park and reset, on rck0 and rck90, and prints first_edge_ps.
- **Coarse-boundary steps backwards at ss (-1.25 and -1.32 ps on rck0, -1.47 ps on rck90).** Each coarse step handed the edge to other selector and interpolator hardware while the unselected branches carried live edges. First redesign attempt, kept: even-tap and odd-tap trees with one path a tap, a static decoder (dl_dec) for the even tree's index, and a zig-zag fine code so that only the 1/8-weight input changes tap at a coarse step. Every step now lies between +0.60 and +3.09 ps at tt, ss and ff.
- **Tap delay grew to 21.3 ps at ss** with the clock-net wire loads at 0.3 fF a fanout (mean step 2.67 ps, over the 2.5 ps budget). dl_buf inverters went from 4 to 5 fins: 19.3 ps at ss, range 237 ps at ff.
- **div2 divided by three at ss** once its latch nodes carried their wire load: each master missed its first write because its gate was the slave node that only a 1-fin keeper lifts. Smaller output inverters, wider keepers and doubling every device all failed. The masters are now written by clocked pull-up pairs gated by the slave node that falls, so every write is driven by an actively pulled node. Quadrature at ss went from 4.6 to 2.06 ps.
- **Code 191 read 0.88 ps late on rck90 at ff.** Its measured edge had no rise behind it in the line. The sweep runs one more strobe cycle after the last code.
- **Quadrature at ss still 2.06 ps (budget 2 ps), -3.68 ps at worst over the codes.** The falling path through the tap trees is faster than the rising one. A smaller slave tail in div2 only shifts rck90 by a constant, so it was not taken. Open, not a locked row.

- **div2 divided by four at ss with every wire load doubled** (kwire = 2). Each latch of the four-latch divider was written on one side only, and a 1-fin keeper moved its other node, which reached about 0.28 V within the strobe's high time, so the next master lost the state. lvt writes, doubled writes and wider keepers either failed or skipped the first cycle after a park. div2 is now two clocked-CMOS latches in a ring: both nodes of each latch are driven by a clocked inverter, and each latch has a half cycle to settle, enough for the short first pulse after a park (86 ps at ss with doubled wires). Quadrature at ss went from 2.06 to 1.61 ps with the nominal wire loads.
- **The delay-line bench could not measure ss with doubled wires.** Calibrate's 900 ps park was shorter than the code-191 path (983 ps to dout), and the output rise was read from the previous strobe cycle once tap 0 to dout exceeded a period, so the sweep moved the weights 250 ps early. The park is now 1.3 ns and the output rise is taken after its interpolator input's rise.
- **Largest delay step 4.085 ps at ss with doubled wires** (limit 4 ps): the tap delay grows from 19.3 to 25.7 ps. Quadrature there is -16.2 ps, because the tap trees and interpolator take 11 ps off the strobe's high time. Attempts judged on codes 0 and 47 to 57 at ss with kwire 2 (the full bench's worst step lies there): unary interpolator units with lvt n stacks, 4.000 ps but rck90 20 ps off quadrature; the same with lvt enables only, 4.546 ps; stronger interpolator output drivers, 4.039 and 4.099 ps; 6-fin delay stages, 3.715 ps but the range at ff about 224.9 ps, under the 225 ps the architecture asks. Kept: 6-fin delay stages with 3-fin tap drivers, whose faster edges keep the high time through the tap trees, and a 4-fin pull-down on the ck output: 3.656 ps in the full bench at ss with kwire 2, range 235.6 ps at ff, every dline row met at tt, ss and ff. The line is 5 to 8 ps faster at code 0 and its power 7.7 % higher at tt (806 against 749 uW for the strobe path).
- **rck90 sat 16.2 ps from quadrature at ss with doubled wires.** The tap driver's rise (47 ps, 20 to 80 %) and the tree's transmission gates (78 ps) are slower than the falls, and the interpolator's x node does not reach ground within a half period. Attempts (rck90 less rck0 at code 0, ss, kwire 2; -12.85 ps before): a 3-fin tap driver p, +26.1 ps; a 1-fin tap driver n and 1-fin selector outputs, div2 miscounts; unary interpolator units with lvt n stacks, +20.9 ps; stronger interpolator drivers, -6.1 and -10.7 ps; 3-fin tap drivers, -2.6 ps but +2.2 ps at kwire 1. Every change moves kwire 1 by half to three quarters of what it moves kwire 2, so the kept sizing centres kwire 1 and leaves -7.41 ps at worst over the codes at kwire 2 (full bench). Open, not a locked row.
- **rck90 against rck0 -2.77 ps at worst over the codes at ss** (2 ps budget), from the line's duty. Attempts on the ck and ckb drivers of the interpolator: +3.43, +1.71, +6.18 and +0.34 ps at code 0. The kept change above gives -1.465 ps at worst over the codes at ss, -1.25 at tt and -1.07 at ff, and div2's own error at ss falls from 1.61 to 0.34 ps.
- **Steps with mismatch seeds leave 0 to 4 ps at ss** (4.730 ps, seed 4, rck0 120 to 121; -0.320 ps, seed 2, rck90 79 to 80; make dline-seeds). Attempts judged on those seeds' codes (118 to 122 and 78 to 81, the same draws scaled by fins): 6-fin delay stages, 4.480 / 4.783 / -0.482 ps (rck0 120 to 121, 121 to 122, rck90 79 to 80); 3-fin tap drivers, 4.527 / 4.838 / -0.066 ps; both with the 4-fin ck pull-down (kept), 4.290 / 4.568 / -0.240 ps; with every selector gate at 3 fins as well, 4.436 / 4.715 / -0.250 ps. The whole seeds run with the kept change gives -0.237 to 4.376 ps over the 5 seeds (results/dline_seeds_ss.md). Open, not a locked row.

## Slicer and Vref DAC
- **Vref DAC without its bleed resistors had no operating point at ff -10 C.** The decoder stack nodes float between two off devices. A 10 Gohm rshunt in the slicer bench's decks is the solver aid now; the cell carries none. The lane decks start from zero and need none.
- **Vref step 5.06 mV at ff.** The header's share of the string shrinks at ff with kres 0.8. String step 18.6 ohm with 634 and 814 ohm ends brings it to 4.94 mV.
- **Vref step 5.03 mV at ff with kres and kcap at 1.2** (crossed corners). With the passives high the resistors' share of the string grows against the header's. String step 18.2 ohm with 647 and 827 ohm ends (total unchanged): 4.92 mV there, 4.57 mV at tt.
- **Driver resistance leaves 40 ohm +- 20 % away from tt** (22.5 to 49.9 ohm over the corners and crossings). Second attempt, a copy with doubled output devices and a 22 ohm series resistor: 25.1 to 43.8 ohm, the edge at ss 29.2 ps. Third attempt, four times the devices and 30 ohm: 27.5 to 43.8 ohm. The resistor alone spans 0.8 to 1.2 of its value, exactly the window's 1.5 ratio, so any device share widens the spread past it, and only calibration can hold the window. Neither copy was taken, because neither holds the window and both would move every lane figure. Open, not a locked row.
- **StrongARM and latch resolved 25 mV in 60.73 ps at ss with every wire load doubled** (limit 60 ps). Half of it is the SR latch: the StrongARM output crosses mid-supply at 31.0 ps, the latch's first gate at 47.3 ps, q at 60.73 ps. Screened on the slicer bench's resolve deck at ss with kwire 2: 10-fin regeneration nmos 62.16 ps, 6-fin cross-coupled pmos 62.30 ps, 10-fin latch nmos 62.24 ps, a 64/16-fin rck_buf 60.54 ps (its edge from 63 to 49 ps), 2-fin output precharge with the dummies to match 60.15 ps. Kept: the latch's input pull-ups from 6 to 10 fins, 57.55 ps there (41.65 at tt, 30.07 at ff), and 39.04 / 53.31 / 28.66 ps at kwire 1; no clocked device changed, so the load on rck is the same.
- **Aperture sweep fell beside the sampling point** when div2 became slower, because the sweep was placed from an assumed div2 delay. The sweeps are now placed from the rck edges measured in the resolve deck.

## Transmitter
- **cml2cmos power-down, first cut, still drew 25.6 uA.** The pulled-up diode node fed the input pair into the output pull-down. A pmos supply switch for each mirror, no mirror-gate pull-ups: 0.025 uA at tt.
- **Mirror supply switches of 16 fins raised the converter's duty error to 1.1 ps at tt.** 40 fins: 0.55 ps at tt, 0.64 ps at ss.
- **CML swing 0.287 V at ss with kres 0.8 after the enable device went from 8 to 64 fins.** The mux tail had 29 mV of drain left, so the replica loop raised nbias and the reference current fell. Wider tails, a smaller Rref and slvt tails gave 0.289-0.297 V. The data pairs at 40 fins (replica pair 5) give 0.307 V settled and 0.321 V at DC.
- **The old swing figure** (peak-to-peak of outp in a 1010 run) understated the settled swing and counted clock feedthrough spikes. The mux bench prints the settled swing at UI middles that end a run of three equal bits, and the DC swing.
- **The mux bench's wake deck stopped with "Timestep too small" at ff with kres 1.2.** That deck alone uses gear integration, stated in the deck.

## Lane bench
- **Reads delivered 12 of 16 words at tt** with the first divider carrying its wire loads: div2 rose three times every 2 ns. The clocked pull-up divider above mends it.
- **One burst a direction.** The two 144-bit bursts and the WDQS path in the read deck cost about 14,200 CPU-seconds over three corners. The decks now carry one 256-bit burst a direction, and the read deck keeps tx_driver alone, fed by a bench inverter, for the turnaround.

## Model and logic
- **The model's testbench hung** because TRAIN was written while hs_ctrl was still waking, and TRAIN is refused then. The testbench waits for status[6] to fall, checks status[5], and fails after 200,000 clocks.
- **Verilator stopped on an edge scheduled in the past.** The transmitter placed bit 0 of a word 200 ps before the clock that took it. Bit 0's mux slot is now 1750 ps after that clock, and every scheduled edge in the past fails with a message.
- **One WDQS edge too many on every model run.** The DRAM's WDQS block woke at time zero with no change of level. An edge counts only on a change of level.
- **Characterisation decks stopped at their stop time at ff** ("Timestep too small", a last step of about 1e-24 s after 3,500 steps of 1 ps). Every characterisation deck stops half a step past a whole step.
- **.noise found no switching point in cml2cmos or strobe_amp.** Their weak cross-coupled pairs are bistable there. The random jitter of tx_driver and dl_buf is taken from input-referred noise over their input edge's slope; the rest is assumed and stated.
- **hs_train swept the delay at slip 8,** where word 0 is data only for first-bit positions up to 8. It sweeps at slip 15.
- **A failed training restored the codes one clock after busy fell.** busy also covers the clock after training.
- **Characterisation decks at ff with doubled wires stopped on their last time point** (Timestep too small, a step of 1e-24 s), and a stop half a step or two and a half steps past the last time read only moved the failure. The decks now run 20 steps past the last time read, and a collapse there does not fail the run.
- **A code's first-edge figure depended on the thread count,** because the strobe decks split their codes over as many decks as threads (2.320 against 2.414 ps at tt). The grouping is fixed at three decks, so the lane and model benches share each deck through the characterisation cache.
- **.noise of the keeper stages.** With .nodeset on the closed loop the latch fell to a rail and the figures were meaningless (25.5 mV, 1.27e4 V), and one run over a whole chain inflated the input-referred noise (41 mV through selector and interpolator against 2.9 and 1.7 mV alone) or did not converge. Each inverting stage is now run alone from a copy with its keepers' gates held, over the slope of its own input edge.
- **The rck wire at minimum width on M7 put DQ 15 78.6 ps behind DQ 0.** The wire is taken four minimum widths wide (22.0 ps at tt, 28.4 ps at ss), an assumption stated in docs/model.md.
- **The logic bench's Verilator build took 3.5 minutes** because loops with constant bounds unrolled with inlined PRBS functions. Variable loop bounds and -O0 bring it to 41 s.

## Logic flow
- **Setup miss rck270 to rck0 in hs_deser** (capture of sample 1 into the rck0 register: 125 ps against 80.5 + 17.7 + 35.7 ps at the slow corner with the derate). Sample 1 now passes through an rck90 register; the samples entering the history on each rck0 rise are unchanged (tests/test_rtl.sh and the logic bench).
- **CTS crashed** in the clock-inverter repair when wclk was generated on the inverter after the divider register. The generated clock now sits on the register's own QN pin with -invert.
- **The flow costs far more than the run budget allows.** At 52 % utilisation detailed routing took 7,671 CPU-seconds (1 h 24 min on two threads), with 6,453 violations after its first iteration; pin access ran twice (884 and 913 CPU-seconds). The flow is a make target until it fits.
- **The flow's cost, attempts.** One empty site each side of every cell (placement density 0.75 to make room) took pin access from about 900 to 21-28 CPU-seconds in each of global and detailed routing, because each cell is then analysed alone. Global routing steered off M2 and M3 (layer adjustment 0.65 and 0.55) cut the router's first iteration on the same placement from 2,395 to 1,552 CPU-seconds and from 6,509 to 5,026 violations; a stronger setting (0.75 and 0.65) gave fewer violations but no less CPU. Lower utilisation or density (40 %, 0.50 or 0.60) gained nothing in the router and stretched the 500 ps deserialiser paths (-75 ps of setup after the tree's repair at density 0.50). A clean run with the padding and the steering costs 5,126 CPU-seconds (router 4,303 over four iterations: 5,266, 314, 102 and 0 violations) and meets every flow row, hold at the fast corner by only 1.7 ps on the tx_word to tx_d path. The router's first two iterations cost 1,550 to 2,500 CPU-seconds each in every run, so this design's floor with these levers is about 4,500.

## Benches and records
- **A partial crossed-corner rerun dropped the other benches' lines** from docs/crossed_corners.md. A rerun of some benches now keeps the other benches' lines as they stand.
- **The read-window decks run outside signoff did not load the BSIM-CMG model.** benches/read_window.py points ngspice at the run's own start-up file.

## Run budget
- **A CI run spent 14,000 CPU-seconds against 12,000** before the logic's flow was in it (clean-clone run of de31135). Kept: the lane write deck's Vref DAC, static while the slicers are held and loading no pad, stands as a source at its code's level behind 2 kohm; 125.2 against 156.6 CPU-seconds over the deck's first 8 ns at tt with the same 2,692 time points, and every lane figure at tt unchanged in its printed digits. Kept: the delay-line sweep leaves out the slicers and dummies behind rck180's and rck270's rck_buf, which isolates them from div2; over codes 0 to 23 at tt 199.5 against 212.1 CPU-seconds with every delay within 0.0001 ps. Calibration still loads every phase, so div2's phase error is measured as before.
- **A larger time step with a tighter truncation tolerance** in the delay-line sweep (codes 0 to 23 at tt): a 10 ps largest step with trtol 1 or 2 saved 17 to 27 % but gave steps from -0.77 to 4.32 ps against 1.05 to 2.03 ps, and a 20 ps step with trtol 1 stopped on a collapsed time step. Not taken.
- **Shorter parks for codes whose change is easy** (the sweep's schedule on the tt calibration): every one of the 191 code changes needs a park of 256.26 to 256.37 ps, set by div2's reset after the code's last rck rise and its release before the next, so no code can have a shorter one.

## Transmit block benches, data spread and run budget
- **The mux seeds ran static streams only (M12).** The 30 seeds ran 1010 streams, and the nominal PRBS spread at ss (1.403 ps) stood above the reported mean + 3 sigma (0.8972 ps; mux bench at ss, 292.4 CPU-seconds, schematic). Each seed now runs one deck: two settling periods and one measured period of 1010 streams, a handover period, then ten periods in which stream k carries PRBS7 from its own seed. Ten periods is the fewest in which PRBS7 streams hold all eight 3-bit histories at every position, both on the serial neighbours (bits i-1, i, i+1) and on the stream's own (bits i-4, i, i+4); an exhaustive search over the seeds found no set for eight or nine. One serial PRBS7 needs 15 or 16 periods for the same. The bench checks the histories before it simulates.
- **The last static period read the streams' changes for the first PRBS bits.** Stream k changes about two UI before its window, so with PRBS from period 4 the static widths of period 3 moved by 1.7 ps (nominal spread 1.69 ps against 0.05 ps). The static spread is taken on period 2, and period 3 is a handover that neither spread reads.
- **A plain mean over a short pattern weighs the histories unequally.** A crossing after two equal bits comes 3.3 to 3.9 ps later at ss, so a position that holds more of them looks late. The PRBS widths take each position's mean over the four crossing histories (bits i-2, i-1, i) with equal weight. Nominal PRBS spread at ss in a 2 ps run: 0.729 ps balanced, 0.886 ps plain, against 1.403 ps plain over the old 16 periods of one PRBS7.
- **The combined deck at 2 ps cost 24.5 to 25.9 CPU-seconds a seed** (4,154 time points), about 780 for the bench. Attempts on the nominal and seeds 1 and 2 at ss (CPU-seconds a deck; the machine's load rose from about 3 to 9 on 8 cores over these runs, so the CPU figures compare only roughly and the time points are the firmer measure): a 5 ps largest step, 2,011 points, 13.0 to 14.5; 7 ps, 1,633 points, 12.6 to 14.7; 10 ps, 1,326 points, 10.2 to 11.2. A straight line between saved points moved the spreads by up to 0.03 ps even at 2 ps, and more at larger steps, so crossings now come from a cubic through two points either side. With it the static and PRBS spreads at 5 ps lie within 0.035 ps of the 2 ps run, at 7 ps within 0.09 ps, at 10 ps within 0.10 ps. The whole bench with every deck at 7 ps gave ui_spread_static_ps 0.9018 (0.8972 in the old static bench at 2 ps), ui_spread_prbs_ps 1.389 and 639.3 CPU-seconds at ss; with the seeds at 10 ps and the nominal deck at 2 ps it gave 1.044, 1.452 and 584.6 CPU-seconds, the static figure 0.14 ps off. Both ran with the machine loaded to 7 to 10 on 8 cores: an old seed deck (static, 2 ps, 1,294 time points), about 8.3 seconds apart in the idle baseline run, took 14.2 and 15.2 CPU-seconds right after the second run, so these runs cost about 1.7 to 1.8 times what they would alone, about 330 and 360 CPU-seconds. Kept: 7 ps for the seeds and 2 ps for the nominal deck (below), which ran 713.4 CPU-seconds at ss with the load at 6 to 7 (ui_spread_static_ps 0.9018, ui_spread_prbs_ps 1.389, ui_spread_ps 1.389, nominal 0.0548 and 0.7281 ps). At the same slowdown that is about 400 CPU-seconds alone, on the allotment, and no run on an idle machine has shown it under. The KLU solver took 15.6 against 13.0 CPU-seconds for seed 1 at 5 ps; saving only outp and outn gave 17.5 against 22.2 in one order and 15.1 against 13.0 in the other under load, no measurable change. Neither was taken.
- **cml2cmos duty error read 1.30 ps at 7 ps against 0.88 ps at 2 ps** on the same deck and window, because the converter's output edges are sharper than the CML ones. The nominal deck keeps a 2 ps step (0.8761 ps in the bench at ss). Its window now spans the static and handover periods, where the old deck had four static periods (0.645 ps); a 2 ps run over those two periods gives 0.876 ps.
- **The settled swing depends on the next bit.** At mid-UI the two neighbouring branches each leak through one off slvt switch and steer that current by their own data, so the high level of outp reads 663.7 mV or 622 to 625 mV by the bit that follows (nominal deck at ss). swing_min_mv takes the median over the runs of three equal bits, and the ten-period pattern gives 334 mV at ss against 352.4 mV from the old 16 periods. The L9 record at ss with kres 0.8 (307 mV) was made on the old pattern and needs a rerun.
- **The ser bench cost 233.3 CPU-seconds at tt under load** (a 1 ps largest step, 11,544 time points, 11.0 ns). Attempts at tt, window margin / clock to q / ld setup / ld width against the 1 ps run (145.100 / 23.775 / 817.273 / 503.092 ps): 2 ps, 6,014 points, 137.1 CPU-seconds, within 0.08 ps; 3 ps, 4,171 points, 98.4, within 0.20 ps; 5 ps, 2,766 points, 83.5, up to 1.07 ps off. At ss the 3 ps run gave 151.648 / 32.258 / 846.863 / 503.571 ps against 151.570 / 32.107 / 846.662 / 503.544 ps at 1 ps, 125.7 against 312.9 CPU-seconds under load. Kept: 3 ps.
- **The ser bench with the 3 ps step** ran 135.1, 136.4 and 137.2 CPU-seconds at tt, ss and ff with the machine loaded to about 9 on 8 cores, the tt run sharing its core for about 25 s with one mux deck (window margin 145.2, 151.6 and 140.4 ps, no bit errors), against 233.3 at tt with 1 ps under the same load and 150 to 185 a corner before on an idle machine.
- **The delay-line sweep costs 1,100 to 1,200 CPU-seconds a corner unloaded against an allotment of 500.** The time a code takes is fixed by its definition. rck0 follows strobe rises 1 and 3 after div2's reset, so the third cycle holds the first rck0 and rck90 edges that are not the first after a park: five half periods, 625 ps, from a code's first edge to its measured fall. At ss the calibration deck's third cycle is still 0.11 ps (rck0) and 0.32 ps (rck90) from its fifth at code 191, so no cycle can go. The park is 250.8 ps at tt and 321.2 ps at ss, set at every coarse change by code3, which feeds both the even tree's decoder and the interpolator's weights: the fall must have left the interpolator before code3 moves, and the next rise must not reach the taps before it has settled. A park counted over the bits that change alone is no shorter, and div2's reset alone would need 199.2 and 232.2 ps. Device evaluation is 91 % of the analysis time, at 3.8 Newton iterations a time point.
- **Cheaper numerics for the delay-line sweep, attempts.** Each attempt ran one sweep deck over codes 28 to 35 at tt and was compared with the bench's own 3 ps step (3,276 time points, 12,401 Newton iterations). Two other runs shared the core, so iterations, not CPU-seconds, show the saving. A 4 ps largest step gave 10,207 iterations (18 % fewer), moved every delay 0.94 to 1.38 ps later and moved the steps by up to 0.15 ps. A 6 ps step, over codes 0 to 5, 29 to 34 and 186 to 191, gave 30 % fewer iterations, moved the delays 2.0 to 14.8 ps later and moved the steps by -0.34 to +0.60 ps. Strobe, reset and code sources as B sources on pwl(time), so that their corners set no breakpoints, gave 2,799 time points and 10,993 iterations (11 % fewer), moved the delays 0.03 to 0.21 ps later and moved the steps by up to 0.10 ps. abstol 1e-9 and vntol 1e-4 gave 0.3 % and 1.8 % fewer iterations. None was taken. Each moves the steps by more than the 0.03 ps that a 1 ps step moves them (the kit and tool notes, Budget facts), and together they would bring the sweep to about 800 CPU-seconds a corner with the 4 ps step and about 700 with the 6 ps step, not 500.
## Logic flow, budget and clean build
- **The read FIFO was larger than the read needs.** Each word waits 10 ns less the strobe path delay between its wclk write and its read at the fixed latency, so at most five of its eight words were ever held. Six words keep one word clock of margin; tb_fifo reads 8-word bursts at the fixed latency with strobe path delays of 0 and 1 ns at slips 1 and 15, and a four-word FIFO fails there. 512 flops fewer; synthesis gives 25,103 instances.
- **The flow read a kept layout.** flow/run.sh reused build/flow when a hash of some inputs matched. It now builds from nothing in its own run folder every time, and its only handover is the clock-tree stage it leaves for the layout fault, which a patched copy takes up once.
- **The flow's thread count came from a fixed NUM_CORES = 2**, which under signoff on two cores put three threads on two cores. It now comes from the process's affinity. `nproc` gave 1 under signoff with three cores, because signoff sets OMP_NUM_THREADS=1 and nproc follows it, so run.sh counts the affinity in Python.
- **The layout fault's first slips did not reach global routing.** A top routing layer of M4 stopped the clock-layer setting with ODB-0137 (an error, no catch). A top signal layer of M3 set again in global_route.tcl left the wiring on M4 and M5 with no overflow. This design's route uses 22.65 % of its tracks, so only a capacity cut on several layers overflows it. The fault now holds back every track on M4 to M7 (ROUTING_LAYER_ADJUSTMENT read as the share kept).
- **A failing global route ran 30 extra passes a round.** With the stock 30 a round, the fault's route ran over 5 minutes and began a second round; the clean route needs none, so the flow now allows 5.
- **The flow still costs several times its allotment of 1,800 CPU-seconds.** A clean run of the six-word FIFO configuration with two threads (signoff sim flow at tt, affinity of three cores, with single-thread tests and the layout-fault runs on the third core for about half of its first hour) spent 190 CPU-seconds to placement, 220 in the clock tree, 247 in global routing, 3,360 in detailed routing's first iteration (28.5 minutes of wall time, 4,974 violations after it, against 5,266 for the eight-word FIFO in the earlier record) and 4,048 in its second (34 minutes, 270 violations). It was stopped in the third iteration, at about 8,500 CPU-seconds and 76 minutes, before any timing figure. The router's first iteration alone is twice the allotment, so the levers tried so far (padding, steering off M2 and M3, a smaller FIFO) cannot close it; the flow stays on the pending list.
## Read aperture and read slack
- **One aperture from an ideal ramp.** The lane and the model took a single aperture from a 25 mV step under a ramp clock on a 2 ps grid, while the slicer bench with the real rck found the falling edge sampled about 4 ps later than the rising one. The model's characterisation now runs the slicer bench's own timing decks, and each direction is bracketed to 0.5 ps or less: 9.39 ps rising and 12.49 ps falling at tt, 12.45 and 16.53 ps at ss (slicer bench, schematic).
- **Two points in the last round left the falling bracket at 0.56 ps** at tt, because the measured edge offsets spread a little past their planned spacing. The last round takes four points a direction (0.29 ps planned).
- **A third sweep deck cost too much.** With it the slicer bench had spent 141.0 CPU-seconds at tt before its offset decks, against 150 a corner. The Vref DAC's devices were four fifths of every sweep deck (the last one took 23.2 CPU-seconds with the DAC and 4.9 without). The sweep decks now hold vref at the DAC's level behind its output resistance and output capacitors, and the resolve deck, which gives the kickback, keeps the DAC. With the DAC the finest deck at tt took the same eight decisions, with q's crossings within 0.02 ps. The bench now takes 103.0 CPU-seconds at tt (140.1 before) and 126.7 at ss.
- **Nothing held the model's read slack to the transistors.** The model measured its slack from every sampling instant to the nearest vref crossings, not bit by bit. It is now measured by the lane's own read-slack function on the model's DQ 0 pad, with the same burst, the same slicer for each bit (the slip plus n-th rck rise) and the same aperture rule. Lane bench at tt, schematic, one thread: 46.36 / 72.49 ps on the model against 50.82 / 67.59 ps on transistors, 8.8 % left and 7.2 % right, center_err_ps -12.84, 3,220.3 CPU-seconds from an empty characterisation cache. ss and ff were not run.
- **The planted Vref-string fault stopped the model bench instead of failing its margin.** With the string's bottom resistor ten times too large, the DAC's code nearest VDD/2 sits near 0.57 V at tt; the sweep placed each full-swing data ramp by its middle, so its crossing of vref landed about 7 ps from the offset asked for, the refining decks' points fell outside the 10 ps brackets, and the bench stopped on an aperture bracketed to 10.01 ps (CI run of 4aecf49, faults stage). Each ramp is now moved so that its crossing of vref lands at the offset asked for. With the fault the model bench prints margin_ui 0.197 at tt (signoff sim of the patched copy, 1,163.5 CPU-seconds); without it the slicer bench at tt gives apertures of 9.25 / 12.64 ps against 9.39 / 12.49 ps before, inside both runs' 0.29 ps brackets.
## Lane and model benches without shared results
- **The model bench took its figures from the lane bench's runs.** The characterisation cache under build/ served the model bench's ss and ff decks and the Verilator binary from the lane bench's simulations, and it outlived the run. The cache is gone: each bench runs every deck it needs and builds its binary in its own run folder. The deck builder both benches use moved to benches/lib/lane_deck.py, so benches/lib/model.py no longer imports lane.py.
- **Per-deck CPU before the cuts, lane at tt** (97a4da5, both cores of a 2-core affinity, two ngspice runs at once, CPU from each run's own rusage): characterisation 442 CPU-seconds, of which the transmitter deck 147, the three strobe-path decks 153, the noise decks 47, the transmit mismatch runs 44, the channel decks 26, the Vref DAC 21, the slicer 3 and the rck wire 1. The write aggressor sweep took 127 (17 decks of 7 to 8). The ss split was not measured.
- **Strobe-path decks at a 5 ps largest step in place of 3 ps** (codes 0 and 144 at tt): 18 % less CPU, but every phase delay moved by 0.8 to 1.2 ps at code 0 and by 6.6 to 7.2 ps at code 144. Not taken.
- **Aggressor sweeps by superposition.** The channel alone is linear and rests at 0 V with its sources low, so one run with the victim alone and one with the aggressors alone give every offset's waves as a sum, the aggressors' run delayed by the offset. At tt the write sweep's 17 eyes agree with the 17 decks' within 0.002 UI, the worst offset is the same (-36.30 ps at the pad, lead within 0.004 ps) and so is the eye (0.944 UI); 15.2 CPU-seconds against 127. The read sweep that M14 adds costs the same two runs.
- **The transmitter's characterisation deck starts its words in the first load slot** in place of the second: 3,280 time points against 3,776 (13 % fewer, about 20 CPU-seconds at tt), with the fitted delay, UI positions, edge terms and WDQS offset within 0.0001 ps and the input slope within 0.0002 %.
- **One strobe-path deck for the five codes** in place of three: 7,136 time points against 8,262 (14 % fewer, about 20 CPU-seconds at tt), because the settling ahead of the first code is paid once. Every phase delay and rck edge within 0.0001 ps; the first-edge penalty moves by up to 0.25 ps at code 48 and its mean over the codes by 0.08 ps.
- **The phase sources' energy taken at their own nodes still nearly cancelled.** With the source's voltage times its current at the source node, the four phases came to about 2 uW at tt (write deck of this branch), because the bench source's 25 ps ramps are slow against the pins' RC of a few ps, and the charge that goes in on the rise comes back on the fall while the source is still high. The energy is now the charge each source delivers at its node times the supply, as a clock driver draws it, split between the DQ path's and the WDQS path's pins by a probe on the WDQS path's phase pins; 13.0 to 13.2 fC a cycle for each phase at tt. The write energy goes from 0.2588 to 0.2641 pJ/bit at tt.
- **The read deck at a 10 ps largest step in place of 5 ps** (tt, the baseline's deck and codes): 9,236 time points against 11,639 (21 % fewer; 57 % of the 5 ps run's steps sit at its largest step) but 933 CPU-seconds against 664 with more runs on the cores, no errors and an eye of 0.978 against 0.982 UI, but the read slack moved from 51.7 / 68.9 ps to 57.7 / 55.7 ps, because the strobe path's delay at the trained code moves with the step as the strobe-path decks' did. Not taken.
- **Per-deck CPU before the cuts, the lane decks at tt:** the write deck 1,047 and the read deck 664 CPU-seconds (15,935 and 11,639 time points), run beside each other and beside this branch's other runs on the same two cores, so both are high by up to the 40 % that the run-budget notes give; the whole bench printed cpu_s = 2,447.8 before it stopped on the missing matplotlib of the shell's python (the strobe-scan plot), with every deck done.
- **The read deck's aggressors sat at offset 0,** where the read eye was 0.982 UI with one crossing. A channel-only sweep from the DRAM end (its 40 ohm drivers, the host end released) now picks the worst offset by the write's rule: at tt -39.95 ps at the DRAM pads (the sources 39.06 ps ahead), a channel eye of 0.932 UI, and in the read deck an eye of 0.934 UI with no errors and a read slack of 48.35 / 66.16 ps against 51.73 / 68.95 ps at offset 0 (the bench's own measurement code on the lane run of this branch at tt). The model's read waves take the same offset: its read slack goes from 47.62 / 74.06 to 44.92 / 70.86 ps, and its read eye matches the transistors' to 0.0 %.

## Run budget on two cores
- **The flow alone is five times its allotment.** A clean run of the six-word configuration on four threads (results/flow.txt) spent 9,757 CPU-seconds and 50 minutes, 38 of them in detailed routing (four iterations: 2,850, 224, 59 and 0 violations), against 1,800 CPU-seconds and 15 minutes on two threads. On a 2-core machine the flow takes one thread, so it alone needs about 2.7 hours there, more than CI's 7,200 s. Levers not yet tried: the logic's size beyond the FIFO (the 16 deserialisers and checkers), routing layers and density on the six-word netlist, hierarchical hardening of one DQ's logic.
- **The lane and model benches cost twice and four times their allotments without the cache.** In the 2-core CI run of 525f337 the lane took 2,910.6 CPU-seconds at tt and 2,370.9 at ss (one ngspice run at a time, as the pool now takes the affinity less one), against about 1,100 a corner; the model bench took 1,179.9 at tt in a run of make model-params on two cores, against about 300. The write deck alone is about 1,000 to 1,100 CPU-seconds at tt.
- **The delay-line sweep stays at its cost.** dline at ss took 2,100.7 CPU-seconds alone on one core of a loaded machine (signoff sim of 525f337), against 500.
- **The RTL tests took 238.6 CPU-seconds** in the same CI run (57 tests, Icarus and Verilator builds), against 150 for the RTL and unit tests together; the unit tests took 6.3.
## Training took a late delay window
- **Step 1 skipped the earliest window whenever code 0 passed.** DLY was the centre of the widest run with a failing code on each side, so on the committed tt parameters (sweep passing codes 0-57, 75-133 and 152-191) it trained at code 104 (logic bench at tt, model, 154.6 CPU-seconds), a UI of strobe-path delay more than needed, and the strobe path is unmatched CMOS whose delay moves with the supply. hs_train now keeps R, the last code of the first passing run that a failing code ends, and takes R - floor(W / 2) when that is at least 0, the widest bounded run's centre otherwise. The same bench now trains at code 28 with the window still 59 codes (158.5 CPU-seconds). Synthesis of hs_train alone grows from 11,174 to 11,291 generic cells, 9 flops of them.
- **The exact cases cost RTL test time.** tb_ctrl's two new trainings (the window cut by code 0, and a run reaching code 191 beside a wider later window) take its Icarus run from 19.3 to 43.4 CPU-seconds and the RTL tests to 262.7 CPU-seconds (tests/test_rtl.sh on two cores, measured with time), further over the 150 allotted to the RTL and unit tests. The Verilator runs take under a second.
- **The logic bench's CPU is twice the documented figure, before this change too.** It printed cpu_s 154.6 on the old rule and 153.4 on the new one, each with an Icarus run of tb_ctrl on the same two cores for part of the time, and 158.5 on the new one alone on them, against 70.7 in the results before. The Verilator build alone took 53.5 s of wall time.
## Supply noise on the strobe path
- **The supply term was a constant.** The budget took 0.3 ps of assumed random jitter from the supply. The model bench now runs the strobe path at the trained code under a 10 mV step and 10 mV sines at 1 GHz, 100 MHz and 10 MHz, and the slicers' apertures at VDD +- 10 mV and + 20 C, and takes sensitivity x 10 mV off each side (docs/model.md, Supply noise and drift).
- **The first supply decks compared pairings still in flight.** A pairing counted as quiet by its RDQS edge's time, while its rck rose 400 ps later, after the step: at tt code 104 phase 3's second quiet pairing read 409.35 ps against 415.42 ps for the first. A pairing now counts by its rck rise, with 24 quiet edges ahead of the disturbance.
- **Decks on different time grids disagree by about 1.4 ps.** A deck started at the 10 MHz crest read 408.01 ps on phase 0 where the step deck, settled at the same +10 mV, read 409.38 ps (tt, code 104), with each steady to 0.01 ps. The path's delay moves with the 3 ps time step (see the strobe-path step note above), and the PWL supplies set different breakpoints. Every supply deck's source now sits on one 10 ps grid, the 10 MHz and junction decks are held against a quiet deck of the same length, and at tt code 28 the step and the 10 MHz crest then agree: 5.52 and 5.53 ps.
- **The moved apertures did not bracket.** The sweep decks placed the data edges by the corner's own rck timing, which moves with the supply by about 1 ps, so the refining points fell outside the brackets (rising aperture bracketed to 1.15 ps). Each round now takes its rck timing from the deck before it. At points 0.16 ps apart a falling-edge decision turned back once at tt + 20 C (kept at 12.75 ps, took the new level at 12.92 ps), so the moved apertures take the bracket between the latest new and the earliest old decision either way round, still within 0.5 ps.
- **Attempt 1 on the path: the earliest window.** Training now centres the earliest delay window (logic notes above): at tt the code goes from 104 to 28 and the strobe path from 415 to 302 ps (quiet deck plus the mean aperture), and the sensitivity to 0.67 ps/mV (0.61 ps/mV of path at 100 MHz, 0.055 of aperture), against the target of 0.3 (signoff sim model at tt of this branch, schematic; the ss and ff figures are in the README). The unregulated path would need to be under about 150 ps.
- **The supply runs cost about 1,070 CPU-seconds at tt,** mostly the 100 MHz deck (357, 104 edges) and the step (186), on top of about 1,100 for the characterisation.
## Tracking after training
- **The status word had no free bit for tracking lost.** All 16 bits of `status` are taken, so hs_ctrl gains the read port that architecture section 10 plans: `reg_rdata` shows the register at `reg_addr`, and STATUS2 at address 7 holds tracking lost in bit 0. TRACK takes address 6. The 4-bit address stays, since the deskew registers that need the fifth bit are not built.
- **Icarus warns on a constant part select of reg_addr inside always_comb**, and tests/test_rtl.sh takes any Icarus build message as a failed build. The read port's slip group is now a net of its own.
- **The mute case moved DLY up once.** The case muted the stub after any probe had started, which could be the early probe of a pair whose late probe had passed; a late pass with an early fail is a correct move up. The case now waits for a pair's result and catches the edge that starts the next late probe.
- **A mutation that let probes go before waiting commands went unseen at first.** A command written behind a probe starts at the burst's end, before the second probe asks, so no case reached an edge where both wanted the slice. tb_ctrl now writes a read on the edge on which a probe is due. With the mutation (a copy of hs_ctrl that gives the probe priority, Verilator build of tb_ctrl with the assertions) the read then waits 16 clocks and the assertion fires once. A second copy that steps DLY by two codes and ignores TRACK[0] fires the move assertion twice and the disabled-mode assertions 60 times.
- **RTL test CPU.** tests/test_rtl.sh under `time` on two cores: 295.6 CPU-seconds (277.6 user, 18.0 system, 57 tests) on a clean export of a20396f, 335.1 (316.3 user, 18.7 system, 58 tests) with tracking, mostly tb_ctrl's tracking cases in Icarus (about 14,000 more clocks, one training among them) and the Verilator build of tb_ctrl with the assertions bound. The first baseline run was taken while hs_ctrl was being edited, so its Verilator build of tb_ctrl failed and its CPU was low, and it was rerun on the export. Synthesis of hs_ctrl in the same test grows from 18,749 to 18,792 generic cells, 4,324 to 4,371 flops of them.

## Strobe path against supply noise
- **The strobe path on the slice's supply misses 0.3 ps a mV everywhere.** make supply-path runs the strobe-path deck of the model's characterisation (DRAM drivers on their own quiet supply, the channel, strobe_amp, dline, div2, rck_buf with the dummies, four slicers as loads) with the slice's supply quiet, under a 10 mV sine at 1 GHz, under a 10 mV sine at 100 MHz over one period, and under a 10 mV step down, and takes the largest change of each edge's delay against the quiet deck. Worst case over the three, schematic: 0.640 ps/mV at code 30 (294.7 ps) and 0.856 ps/mV at code 105 (417.8 ps) at tt, 0.945 and 1.283 ps/mV at ss (425.2 and 600.0 ps). The step and the 100 MHz sine agree within 3 %; the 1 GHz sine gives 10 to 50 % less, because the path's delay spans a third to half of its period. Runs: tt at 0b95326 (2,654.7 CPU-seconds), ss at 7bf14ed (2,888.2 CPU-seconds), results/supply_path.md.
- **First regulator, a five-transistor amplifier on the pass gate.** Ngspice operating-point and AC runs of the cell alone with 200 pF and a DC load at ss (not kept): with an slvt input pair and an rvt mirror the stack did not fit in 0.665 V (mirror node at 0.21 V, the pair in triode) and out sat at 0.537 V at 1.5 mA with 200 pass fins. The pass gate is now driven through a diode mirror (25 to 1), the pair is rvt so that its tail sits near 0.22 V, and the mirror slvt. With 1,000 pass fins and no bleed out rose to 0.66 V at 50 uA of load at ss, from the pass device's leakage; a 4-fin bleed (about 70 uA) holds it at 0.636 V with no load. AC rejection at 1.2 mA: 38 dB at 1 GHz, 19.5 dB at 100 MHz and 15 dB at 1 MHz at ss, 38, 23 and 22 dB at tt.
- **The regulator's rejection first read 17 dB at 1 GHz** at tt, against 38 dB from the AC run, because the peak of the regulated node's change against the quiet deck held the path's own ripple at the strobe's harmonics, moved by the noise's timing shift. The rejection is now the change's amplitude at the noise frequency over whole periods, and for the step the change averaged over one rck period: 43.4 dB at 1 GHz on the same decks.
- **The first ss run lost an rck rise** (rck270 rose 22 times for 23 crossings) at code 105 on the regulated supply, where the path takes about 0.72 ns and the deck ended 0.6 ns after the last strobe edge. 2,643.9 CPU-seconds gave no record. The time after the last edge now grows by 4 ps a code.
- **Attempt 1, strobe_ldo at 0.58 V from a quiet bench reference, 200 pF of bench decoupling (scaled by kcap).** Worst case 0.094 and 0.126 ps/mV at codes 30 and 105 at tt, 0.145 and 0.197 ps/mV at ss, all within 0.3 ps a mV. Rejection 43 to 47 dB at 1 GHz (37.6 dB at ss code 105), 24 to 25 dB at 100 MHz, 20 to 23 dB for the step. Standing current 146 to 147 uA in a burst and 118 uA parked at tt, 120 to 121 and 100 uA at ss; the path draws 0.77 to 0.78 mA at tt and 0.69 to 0.70 mA at ss, so the slice's supply gives 0.65 mW against 0.78 mW on the bare supply at tt. The path is slower on 0.585 V: 393.7 and 549.7 ps at tt, 513.9 and 720.3 ps at ss, and the line still spans a UI at ss (rck0 424.4 ps at code 0 and 941.4 ps at code 191, 517.0 ps against 446.4 ps on the bare supply). It fails elsewhere: out sits 7 mV higher while the strobe is parked (0.5925 against 0.5851 V at tt), so over a read burst each phase's delay drifts by 10.3 and 13.3 ps at tt and 15.3 and 20.1 ps at ss, against 0.2 to 0.4 ps on the bare supply. The loop's gain is too low to hold out when the path's 0.4 to 0.6 mA starts with the burst. Same runs as above.
- **The regulated rows' load current held the decoupling's charge.** The probe on vsp sat between the regulator and the 200 pF, so load mA on the regulated rows of results/supply_path.md and on the ss rows of results/supply_path_parked_load.md is the regulator's output current, the decoupling's charging included (about 0.2 mA for a 1 mV/ns drift at ss). The standing currents, taken as the regulator's input less its output, are not affected. The decoupling now sits ahead of the probe; the tt rows of results/supply_path_parked_load.md were made that way.
- **The first regulated runs named the wrong commit or none.** The tt part of results/supply_path.md ran at 0b95326, before runs recorded their commit, and the ss part of results/supply_path_parked_load.md ran at 6a6853a but names 43f8a4f, because the bench read the commit after its decks, when 43f8a4f had been made (it moved only the decoupling ahead of the probe). The bench now reads the commit before its decks.
- **Attempt 2, a stacked error amplifier and a parked load in strobe_ldo.** The pair and the mirror became stacks of two, and a 1.1 kohm resistor behind a 32-fin switch on div2's reset draws about the running path's current from out while the strobe is parked. In cell-alone transient runs (not kept) a 50 uA to 1.5 mA load step moved out by 19.5 mV at ss and 9 mV at tt with the stacks, against 25 and 14 mV before. Strobe-path decks (make supply-path with SUPPLY_PATH_SUPPLIES=ldo, results/supply_path_parked_load.md, schematic): worst case 0.054 and 0.074 ps/mV at codes 30 and 105 at tt, 0.123 and 0.160 ps/mV at ss; rejection 34 to 44 dB at 1 GHz, 24.5 to 28 dB at 100 MHz, 19 to 28 dB for the step. The drift over a burst falls to 3.68 and 4.83 ps at tt and 7.65 and 10.12 ps at ss, still far above the bare supply's 0.2 to 0.4 ps: out still sits 1.7 mV (tt) and 3.5 mV (ss) higher while parked, and the loop takes several nanoseconds to settle after the burst starts. The cost is the parked load: the regulator draws 589 uA at tt and 479 uA at ss while the strobe is parked, against 118 and 100 uA in attempt 1, and 118 to 127 uA in a burst. Delays 397.2 and 554.4 ps at tt, 518.8 and 726.9 ps at ss; at ss the line spans 524.5 ps (rck0 432.8 ps at code 0, 957.3 ps at code 191). 1,572.8 CPU-seconds at ss and 1,359.4 at tt.
- **Not yet run on the regulated supply:** ff, the delay-line sweep (steps between 0 and 4 ps at 0.58 V, where a tap is slower), the first-edge penalty, duty and quadrature, the slicers' resolve time with rck at 0.58 V against their 0.665 to 0.735 V supply (their precharge devices see about 80 mV of gate drive left at ss when rck is high), and the lane, model and delay-line benches, which all keep the strobe path on the slice's supply.
- **With every wire load doubled the ss margin falls below the specification's 0.30 once the supply is in it.** `make kwire2-ss` at a20396f: margin 0.232 UI at ss (0.526 at kwire = 1), supply term 11.9 ps a side (strobe path 539 ps, 1.19 ps/mV), window 22 codes against 39, and -0.051 UI after drift with the codes held. Before this revision the same study gave 0.370 UI with 0.3 ps of assumed supply jitter. Not restored: the supply sensitivity is the term, and the regulators above are not wired in.

## Mux bench and RTL tests in the run budget
- **Half of each mux seed deck was the WDQS path.** A seed deck held 288 devices over 1,633 time points, 141 of the devices in the WDQS path, which the bench needs only for the load its mux's switches put on the phases. Its two cml2cmos and their driver inputs (64 devices) load wp and wn alone, the two ser_strobe flops hold their data through a burst, and the WDQS mux's 24 gate inverters sit on that static data. They are now left out, lumped as clock pins (three on every phase) and replaced by sources at their levels. The data sources' edges went from 30 to 25 ps, so that their corners fall on the phase sources' corners and add no breakpoints. A seed deck now holds 170 devices over 1,419 time points, and the nominal deck 170 over 4,014 against 288 over 4,154. Mux bench at ss on one core, schematic: ui_spread_ps 1.367 against 1.389 (static 0.8886 against 0.9018, PRBS 1.367 against 1.389, largest seed 1.194 against 1.223), cpu_s 257.0 against 493.2 in the run just before it (b7ecb15 against 5d78911). An earlier run of 5d78911 on the same core took 583.1, so the machine's load moves these figures by up to a fifth. The phase loads read 17.88 / 18.06 fF against 17.81 / 18.02, the nominal static spread 0.0365 against 0.0548 ps, the delay 23.15 against 23.16 ps, the converter's duty error 0.8786 against 0.8761 ps and the tail 358.4 against 358.2 uA. The other nominal and wake figures print as before.
- **The WDQS mux sent 1000, not 1010.** The flop for its s2 took 0, while ser_strobe feeds s0 and s2 from one register. It now sends 1010. On seeds 1 and 2 alone the fix moved the static and PRBS spreads by -0.026 to -0.007 ps. Leaving out the converters moved them by under 0.0001 ps, the lumped flops and held gates by -0.006 to +0.015 ps, and the 25 ps data edges moved the PRBS spreads by -0.026 and -0.008 ps and the static ones not at all.
- **One settling period is too few for the static spread.** With one period the static spread, read on period 1, gave 1.688 and 1.966 ps on seeds 1 and 2 against 0.474 and 0.600 ps, with the PRBS spreads unchanged, for 1,537 against 1,633 time points. Not taken.
- **The Verilator builds were two thirds of the RTL tests' CPU.** tests/test_rtl.sh alone on one core took 227.8 CPU-seconds (58 tests): 163.0 in the seven Verilator builds (tb_ctrl 40.6, tb_prbs7 32.0, tb_write 27.8), 43.5 in Icarus's run of tb_ctrl and 15.4 in yosys. Each build compiled Verilator's run-time library at -Os (about 14 CPU-seconds), and tb_ctrl's C++ was compiled file by file behind a precompiled header for a binary that runs for 0.6 s. The builds now compile at -O0 as one unit, and every build after the first links the first one's run-time library. With the library shared, tb_ctrl's build took 32.1 CPU-seconds as before, 27.0 as one unit at -Os and 7.4 as one unit at -O0, and its run 0.6 against 1.9. The script then took 105.4 CPU-seconds (45.4 in the builds, 36.0 in Icarus's tb_ctrl, 14.5 in yosys) with the same 58 passes, and the unit tests 5.8. The small builds now take 2.7 to 4.5 CPU-seconds each, so one build serving several testbenches through plusargs could save only part of that; it was not tried.
## Logic flow against its 1,800 CPU-seconds
- **The training checkers carried counts that no verdict reads.** Each of hs_train's 16 checkers kept a 16-bit error count and a 32-bit bit count with their adders, 57 flops and 571 generic cells a checker, where a verdict asks only whether a compared bit failed and whether 16, 32 or 64 bits were compared. hs_prbs7_chk now takes the two widths as parameters (16 and 32 by default, as the lane's replay reads them) and hs_train instances it with an error flag and a 7-bit count: 17 flops and 177 generic cells a checker, hs_ctrl from 18,792 to 12,250 generic cells and from 4,371 to 3,731 flops (tests/test_rtl.sh), and from 25,511 to 21,726 kit cells in the flow's synthesis with 2,196 tie cells instead of 2,836. RTL tests 58 of 58 and the logic bench (cpu_s 158.2) pass.
- **The read FIFO's enables and read mux took 5,768 kit cells for 1,536 flops.** The slot decode sat in every bit's enable. The FIFO now keeps the write slot one-hot with its complement in registers, so that each bit keeps or takes data through one AND-OR gate, and reads through an AND-OR over one-hot selects: 4,001 kit cells against 7,304 in a Yosys mapping with hierarchy kept. The flow's own synthesis, whose speed script maps the keep-or-take gate as OAI22 and an inverter, gains less: 20,157 cells against 21,726. RTL tests 58 of 58 and the logic bench (cpu_s 150.4) pass.
- **A grid without M2 rails (not taken).** On a two-DQ copy of the logic (NDQ = 2 through the flow's top parameter, 6,411 nets, one thread), followpins on M1 alone with M1 to M5 vias cut the router's V1 shapes from 157,382 to 17,726, but its first iteration ran at the same pace (half its workers in 3:36 against 3:38, 144 against 143 violations).
- **The router's own schedule (not taken).** The stock schedule rips up every net again in iterations 1 and 2. A schedule run through detailed_route -single_step_dr and drt::step_dr, iteration 0 and then the stock repair iterations around violations, gave the same first iteration on the two-DQ copy (545 CPU-seconds, 908 violations) and a first repair iteration (eight maze passes a worker) that had done only 30 % of its workers after 5 minutes with 555 violations left, slower than a stock pass. In the full run below the stock iteration 2, also a full rip-up, took 827 CPU-seconds against 3,002 for iteration 1, so the later iterations spend their time where violations are, and their cost follows the violations that iteration 0 leaves.
- **Global routing without the extra M2 and M3 holdback (not taken).** On the same two-DQ tree the router's first iteration took 616 CPU-seconds and left 1,131 violations (M2 end-of-line keep-out 399) against 545 and 908 with it, with 53,121 vias against 51,118, so the holdback does not force via stacks.
- **Two empty sites each side of every cell (not taken).** On the two-DQ copy at placement density 0.85 the router's first iteration took 501 CPU-seconds and left 861 violations against 545 and 908 with one site, a saving of about 8 % that was not tried on the whole logic.
- **A cell-count configuration, not finished.** ABC's area script, ABC's buffers removed at the floorplan and no port buffers (ABC_AREA, REMOVE_ABC_BUFFERS, DONT_BUFFER_PORTS) gave 18,766 cells after synthesis and 20,360 instances at placement against 20,157 and 24,257. Its clean run on one thread was stopped at global routing for lack of time, so neither its router cost nor its timing is known.
- **The flow with the smaller checkers and FIFO is still four times its allotment.** A clean run of 892656a on two threads (results/flow.txt; a scratch copy with two threads forced, since the thread rule gives one thread on two cores; the machine loaded to about 9 on 8 cores) met every flow row: 0 route violations, setup +36.9 ps at slow, hold +6.6 ps at fast with hold repair aimed 5 ps past zero. It cost 7,584.7 CPU-seconds and 68 minutes against 1,800 and 15: 514 to the end of global routing (synthesis 60, floorplan 37, placement 96, clock tree 109, global routing 213), detailed routing 6,901 (iterations 0 to 4: 2,598, 3,002, 827, 326 and 3 CPU-seconds, 3,853, 278, 105, 1 and 0 violations), fill and report 89, final timing about 80. The router had 26,143 nets against 32,249 in the last CI run's flow (six threads), whose first two iterations took 2,917 and 3,744 CPU-seconds with 5,009 violations after the first. The layout fault redone from this run's clock tree on a patched copy, one thread, stopped global routing with overflow 32,412 (flow_violations fails) in 354.6 CPU-seconds. The router's first two passes, each a route of every net at about 100 ms of CPU a net, are now the floor: after the other stages' 600 or so, the allotment leaves room for two such passes over about 6,000 nets.
## Model bench supply decks and characterisation within the run budget
- **Six supply decks paid six settlings and five quiet references.** Each deck ran 2.4 ns from a zero start and its own quiet edges. One deck now runs a quiet stretch, the 1 GHz sine for two periods and the path's recovery, the step, the 10 MHz crest and the 100 MHz sine from its crest to past its trough, all on the one 10 ps supply grid and against the one quiet stretch; the junction deck stays apart. Full delay line, tt code 28, stretches of 24, 16, 24, 16 and 48 edges: path deviations 4.931 / 5.524 / 5.524 / 6.111 ps (1 GHz, step, 10 MHz, 100 MHz) against 4.931 / 5.524 / 5.531 / 6.111 from the six decks, settled step -0.5494 against -0.5488 ps/mV, junction 0.2163 against 0.2164 ps/C, quiet delay 290.941 against 290.958 ps. 12,648 + 3,078 time points against 30,348; 323.4 + 62.8 CPU-seconds against 705.2 (step 139.3, 1 GHz 104.7, 100 MHz 248.7, 10 MHz 69.0, quiet 73.8, junction 69.7; signoff sim model at tt of 5d78911).
- **Shorter stretches.** The path follows the step within two edges at tt and ss (old step decks), and the quiet pairings and the 10 MHz crest are steady to 0.001 ps. Quiet 12 edges and the path's delay, step 16 (settled from its eighth edge), 10 MHz 8: 10,668 time points, 291.9 CPU-seconds, every figure above within 0.0001 ps. The 1 GHz sine keeps two periods.
- **The last pairing of each phase reads up to 0.4 ps off the one before it** (strobe-path characterisation at tt, code 191, rck270: 559.000 against 559.401 ps), because it comes after the strobe has stopped. The supply decks drop it; in the old decks it fell on the quiet and junction decks alike and cancelled. Not taken for the strobe-path characterisation: with 12 edges in place of 16 its delay would be that last pairing alone, so the lane's and the model's delays would move by up to 0.2 ps.
- **The delay line held at the trained code in the supply decks.** The decoder gives way to its outputs tied to the rails, and the stages past the selected taps' level-2 groups (all but ten stages at code 28) are left out with their leaves on vss (16 of the 26 stages at code 28). Same 10,668 time points, 227.2 against 291.9 CPU-seconds (tt, the bench run below against the full line's run). Moves at tt: step 5.524 to 5.496 ps, 10 MHz 5.524 to 5.478, 1 GHz 4.931 to 4.948, 100 MHz 6.111 to 6.110, quiet delay 290.941 to 290.889 ps; what it leaves out is the unselected taps' coupling through the selectors' off gates. At ss (code 24) the deck gives 8.383 / 6.757 / 8.333 / 8.861 ps (step, 1 GHz, 10 MHz, 100 MHz) against 8.378 / 6.751 / 8.330 / 8.811 from the six decks; the full line was not run there, so the 0.05 ps on the 100 MHz sine is not split between the two changes.
- **The model's slicer resolve deck carried the Vref DAC for a kickback the model does not take.** It now holds vref behind the DAC's output resistance and capacitors, as the sweep decks do: 10.5 against 33.4 CPU-seconds at tt and 8.7 against 25.5 at ss, slicer_resolve 39.0455 against 39.0433 ps at tt and 53.334 against 53.307 ps at ss, every other parameter unchanged in params.txt. The slicer bench keeps the DAC.
- **The Vref code sweep as a .dc sweep** of one source through B-source bits took 63.3 CPU-seconds against 29.5 for the transient (levels within 10.4 uV). Not taken.
- **The model bench after these changes** (signoff sim model of this branch, one ngspice run at a time on two cores): 1,291.6 CPU-seconds at tt against 1,695.9 and 1,157.9 at ss against 1,617.8 from the same commit before them. Trained codes equal (28 / 31 / slip 6 at tt, 24 / 31 / 5 at ss); margin_ui 0.6266 and 0.6266 at tt, 0.5253 against 0.5261 at ss; supply_ps_per_mv 0.6656 against 0.6657 and 0.9551 against 0.9501; margin_drift_ui 0.4222 against 0.4217 and 0.2905 against 0.2914; strobe_path_ps 301.8 against 301.9 and 425.1 and 425.1. At ff (code 99) 1,221.9 against 1,753.8 CPU-seconds: codes 99 / 31 / 6 in both, margin_ui 0.7055 against 0.7056, supply_ps_per_mv 0.5209 against 0.5201, margin_drift_ui 0.5001 against 0.5009, strobe_path_ps 304.6 against 304.7; the two supply decks 279.1 CPU-seconds against 787.4 for the six, the slicer resolve deck 12.1 against 41.1. Every row kept its verdict at each corner, and the model's read slack (rd_slack_*_ps_model) did not move. The bench is still over its allotment: the strobe-path and transmitter characterisation decks (216 and 189 CPU-seconds at tt) are the lane's too and were left as they are, and the Verilator build of the model costs about 210 CPU-seconds.
- **The Verilator build at -O0** took 71 against 213 CPU-seconds, but training, the margin burst and the idle test then took 289.6 against 23.8. One compile unit (VM_PARALLEL_BUILDS=0) took 249 CPU-seconds, and the runtime library at -O0 with the design's code at -O1 took 206 (training and the rest 22.1). None was taken: the design's own code at -O1 is most of the build.
## Delay-line sweep against its allotment
- **Where the sweep's CPU goes.** The dline bench at tt on 5d78911 (`signoff sim`, core 4 alone for most of the run, shared with short test decks for about its first ten minutes) spent 1,565.3 CPU-seconds: 58.9 in calibration and 1,506.1 in the sweep. The sweep deck runs 169.5 ns in 67,688 time points against 56,507 at its 3 ps largest step, 22.2 ms a point. 74 % of the points lie in the bursts (five half periods a code) and 26 % in the parks. 74 % of the steps are at 3 ps; 16,924 of the 17,547 shorter ones lie within 15 ps after one of the sources' 3,485 breakpoints (18 a code), so the breakpoints add 17 % to the points. Of the deck's 614 devices dl_buf holds 208, dl_sel 172, dl_pi 70, dl_dec 44, div2 38, strobe_amp 34, the slicers 22, rck_buf 16 and the dummies 10.
- **Decoder left out of the sweep deck, kept.** dl_dec moves only in the parks, and its outputs drive only the even tree's select buffers. The sweep deck now flattens xdl, drops dl_dec's 44 devices and its wire loads, and drives the four outputs through 100 ohm from sources that move on code3's ramps, so the sources add no breakpoint. Mismatch seeds draw for the decoder as before, so every other device keeps its shift. A decoder deck (6.5 CPU-seconds at tt) steps dl_dec through every coarse code at the corner and fails on a wrong index. Against 5d78911 at tt every rck0 and rck90 delay lies within 0.001 ps, every printed figure within 0.0003 ps, with the same 67,688 time points. The bench printed 1,571.8 CPU-seconds at tt (42.0 in calibration, 1,522.9 in the sweep, 6.5 in the decoder deck), no less than before: the machine's load was about 1 on 8 cores when the first run started and about 8 during the second, and the same calibration deck took 58.9 and 42.0 CPU-seconds in them. At ss against 5d78911 (both runs alone on core 4) every delay lies within 0.004 ps, max_step_ps 2.901 against 2.899, min_step_ps 1.279 and range_ps 446.0 unchanged, rck90_skew_ps -1.461 against -1.465, with the same 72,194 time points; the bench took 1,544.4 CPU-seconds against 1,591.8 (sweep 1,477.1 against 1,531.2, 3.5 % less; decoder deck 7.8). With 570 devices for 614 at the same time points the sweep's device work falls by 7 %; back-to-back runs of a five-code sweep deck with and without the decoder on the same core spread by 15 % under the machine's load, too much to show it.
- **The decoder settles after the sweep's code allowance.** The decoder deck at tt sees esel3 cross mid-supply 113.9 ps after code3's ramp starts at the carry from index 7 to 8 (coarse 14 to 15), and esel2 83.7 ps after it from index 3 to 4; at ss the latest crossing is 164.7 ps. The schedule gives 80 ps (CODE_SETTLE) for code lines, decoder, selects and weights, and 93.4 ps from code3's ramp to the next rise reaching the lowest reconnected even tap at every move of the even index. At ss it is the same 80 ps plus the largest tap step. In the sweep of 5d78911 the first rises after the parks at codes 56 and 120 therefore passed the even tree while its selects moved. With the sources on code3's ramp the delays at those codes, measured on the third cycle, moved by no more than 0.001 ps at tt and 0.001 ps at ss, so the figures did not depend on it. Open, not a figure; the park was not lengthened.
- **Levers left.** The sweep stays about three times its allotment of 500 CPU-seconds a corner. The third cycle after a park is still 0.11 and 0.32 ps from steady at ss, so no cycle can go, and the park is already shorter than the decoder needs. Holding the select buffers and the interpolator's weight logic from sources (58 devices, 9 %) changes the impedance that holds nets coupled to the taps and to x, and was not tried. Shortening the line to the taps a group of codes reaches would leave the taps beyond them static, which changes what couples into the trees. The numerics tried before moved the steps beyond the tolerance.
## Lane decks against the run budget
- **What the decks cost at tt** (signoff sim lane at tt of 5d78911, one core shared with a second lane run, cpu_s = 2,567.2): the write deck 987.7 CPU-seconds for 1,107 transistors (ser16to4 601, ser_strobe 224, the CML stages, converters and drivers 238, the four slicers 44) over 15,964 time points in 41.1 ns; the read deck 616.9 for 983 transistors (dline 494, vref_dac 285, slicers and latches 76, div2 38, strobe_amp 34, rck_buf and dummies 36, tx_driver and the bench inverter 20) over 12,854 points in 45.3 ns; the four aggressor-sweep decks 31.8 together (7,806 to 8,263 points over 33.5 ns, near the 5 ps step's floor). In the write burst the deck took 427 points a nanosecond against 200 at the 5 ps largest step, because the corners of the four phases' 25 ps ramps and of the aggressors' 5 ps ramps set about 34 breakpoints a nanosecond, and each cuts the next step to a tenth.
- **Attempt 1, the write deck's bench waves from B sources on pwl(time)** (the phases, word pins, ld_sync_n, the DRAM's data and strobe, the aggressors; the enables left plain). A first cut ran away: pwl in a B source extrapolates its last segment, so ld_sync_n climbed to 25 V and the transmitter stopped; a far point holding the last level mends it. In the bench (signoff sim lane at tt of 0362d3b, same core sharing) the write deck took 775.0 CPU-seconds and 12,630 time points against 987.7 and 15,964 (21 % less), cpu_s 2,441.5, and every lane figure printed the same digits except the write energy: 0.2719 against 0.2641 pJ/bit (+2.95 %, over the 2 % allowed), slice_write_mw 33.09 against 32.15. The supplies' energy over the burst is unchanged (48.40 and 143.18 pJ against 48.39 and 143.17), but the phase sources' charge went from 0.29 to 0.52 to 0.96 pJ a phase, because with the step at 5 ps across their 25 ps ramps the current into the 100 ohm and pin RC rings from step to step, and phase_energy counts only the delivering part. Not kept.
- **The read deck from B sources moved its strobe path.** Over the read deck's first 10 ns at tt (hand runs of the deck with codes 28 and 32): all bench waves from B sources gave 2,460 time points and 81.5 CPU-seconds against 2,747 and 103.1, but every rck edge came 0.80 to 1.47 ps later, about 2 % of the read slack. With the strobe sources left plain (data, aggressors and the inverter's input from B sources) it gave 2,610 points and 97.9 CPU-seconds, with rck up to 0.74 ps later. Neither was taken.
- **Not cut.** The aggressor sweeps are already near their step's floor. The read postamble (16 strobe cycles) must bring rck0 rise 71 after div2's release, where the last word is checked, through the strobe path before div2's reset, so a shorter one gains about 2 % of the read deck against a corner whose trained code sits late. Levers left for the write deck: phase sources kept plain with the other waves from B sources (the phases set 32 of the 34 breakpoints a nanosecond, so the gain is small), or a phase energy that does not depend on the time grid, checked against the present figure before any deck change.
- **Attempt 2, the same with the four phases left as plain pulse sources,** run by hand from the run folder of attempt 1 (its write deck with the phase lines of 5d78911's deck, alone on one core): 14,500 time points against 15,964 (9 % fewer), 881.7 CPU-seconds against 987.7, the write energy 0.2641 pJ/bit as before (from the bench's own energy code on the raw file), and the DRAM-side DQ and WDQS crossings within -0.25 to +0.08 ps of 5d78911's. Not yet in the bench: it needs a signoff run at tt against 5d78911 before it is taken.
## Run budget, the 2-core CI of 8f52f21
- **CI still does not finish on two cores.** The clean-clone run pinned to two cores had run 10 of its 22 bench runs after 7,200 s (14,280.3 CPU-seconds) and was stopped with the model bench at ss and ff under way. The lane took 6,902.2 CPU-seconds at three corners and the delay-line sweep 4,401.8, against 8,630.7 and 6,202.6 in the run of 525f337; the mux bench 237.7 against 626.9. The whole run would still need about 14,000 s. The flow alone (7,584.7 CPU-seconds on two threads) is more than CI's limit on one thread.
- **Hardening one DQ's logic and placing it 16 times cost less but not enough, and missed two rows.** Each DQ's deserialiser, six-word read FIFO slice, word registers and training checker went into a block hardened once through the flow's BLOCKS mechanism, with its slow and fast views used by the top, which placed the 16 slices in two rows of eight. A clean run on two threads took 5,594.9 CPU-seconds against 7,584.7 for the flat flow: the block 790.3 (its detailed routing 591.6), the top to global routing 340.1 and its detailed routing 4,324.7 over four passes for 5,143 nets, at about 330 ms a net a pass. Route violations 0 and 0, but setup -186.1 ps in the block at slow (the checker's path to its verdict crosses the block and its half-period port budgets left it no time) and hold -0.9 ps in the top at fast. Not taken into the flow bench; the top's own logic (registers, training, tracking: 6,110 instances) and its router cost are what keep it over 1,800.
- **The decoder held by sources in the delay-line sweep was taken back.** It saved about 3.5 % of the sweep at ss (1,531.2 to 1,477.1 CPU-seconds) with every delay within 0.004 ps, but it cost a netlist flattener and a decoder deck of their own, and it hid from the sweep what the decoder check found: dl_dec's slowest output crosses 113.9 ps after a code change at tt and 164.7 ps at ss, past the 80 ps that the park schedule allows the code lines, decoder and selects. The sweep runs the whole line again, so that settling stays in the deck; the park schedule against it is still open.

## Model build within the run budget
- **The model's Verilator build cost 232 CPU-seconds in every lane, model and Vref-fault run.** Verilator unrolled each loop over the 16 DQs, so the slicer model alone came out as four copies of about 20,000 lines and the build as 212,000 lines of C++. With `--unroll-count 1` and the run-time library unoptimised it makes 80,000 lines in 84 CPU-seconds on one core, and the training run at tt's committed parameters of the 2-core CI of 8f52f21 took 21.8 against 26.0 seconds with a byte-identical margin file and log. Unoptimised per-cycle code as well (-O0 throughout) built in 44 seconds but ran the training in 267, so the per-cycle code stays at -O1. The model bench at tt then printed the same figures (dly_code 28, margin_ui 0.6266, margin_drift_ui 0.4222) in 1,128.8 CPU-seconds against 1,197.3 in the CI run, with the machine's load moving either figure by several per cent.

## Per-DQ deskew and strobe-path mismatch, first attempts (not merged)
- **Training step 4 grew the logic past its setup slack.** DESKEW0..7, TRIMRATIO, STATUS2's deskew fields, a 3-bit failed step and each DQ's edge counts in step 1 (about 400 flops) took the flow to 23,806 cells and 4,146 flops. A clean flow run of that RTL on two threads routed with 0 violations and hold slack +10.8 ps at fast, but setup slack -0.6 ps at slow, in 8,488.8 CPU-seconds against 7,584.7. The failing path was not yet read. The RTL tests tb_regs and tb_ctrl pass on it; the logic bench's new cases and docs/logic.md are not done. Kept on its own branch until the path is fixed.
- **The shared strobe path's quadrature error with mismatch uses up the ss margin.** `make dline-seeds` over every fine-step type (codes 8c+3 to 8c+8 at coarse positions 5, 12 and 19) with 10 fixed seeds at ss (2,453 CPU-seconds, schematic) gave rck90's quadrature error a mean of -2.16 ps and a sigma of 11.12 ps (+8.7 to -15.5 ps over the seeds, -1.26 ps without mismatch), and the duty error 1.39 ps mean and 1.09 ps sigma. Taken as mean + 3 sigma, the quadrature term is 34.3 ps a side, against about 33 ps left on each side of the ss margin today (model bench at ss of 115464a). The steps with mismatch spread from -0.480 ps (3-unit steps) to 4.952 ps (7-unit steps). One attempt, dl_pi's weighted units at 2 fins a unit and dl_sel's output inverter at 4 fins, kept every locked delay-line row without mismatch at ss (largest step 3.213 ps, range 446.1 ps) but was not run on the seeds. The model does not yet take these terms: it needs the logic bench's committed parameters regenerated with their cells' hash first.

## Read path with each word held once
- **The first cut put hs_deser's 16:1 slip selection straight in front of the FIFO slots** on rck0, so the slot replaced hs_deser's word register but the selection now fed five slots through their AND-OR write. OpenSTA on a Yosys mapping of hs_ctrl to the kit's slow-corner RVT cells (ideal clocks, no wires, no derate, no buffering; not the flow) had the history-to-slot path arrive at 479 ps in the 500 ps period (slack -11.3 ps), against 435 ps (+24.5 ps) for the old history-to-word path on the same mapping. The samples now enter the history shifted by slip[1:0], so the slot needs a 4:1 selection by slip[3:2]: 286 ps (+151.5 ps), and the path from early1 (rck90) through the new input selection keeps +131.3 ps. Words, rises and every test are unchanged by it (tb_deser at every slip).

## Tracking that never walks off
- **A clamped probe counted as a move that cannot be made.** The first cut of STATUS2[1] also set it when a probe's code was clamped at an end of the line. On the model at tt (W 59, guard 4) the probes sit 26 codes from DLY 28, so after 13 ps of drift DLY 24 puts the early probe at code 0 while every read stays error-free, and the logic bench's tracking case ended with STATUS2[1] set. A clamped probe lies inside a window cut by that end, nearer DLY than the edge less the guard, and ROOM keeps DLY itself clear of the end, so the clamp is no longer counted. With ROOM 0 on the ideal slice the flag now rises at 8 codes of drift, when DLY reaches 0 with its late probe failing, ahead of the first bit errors at 20 codes.

## The flow listed first still started late
- **Listing the flow first among the benches did not start it first.** In the clean-clone CI of e65e4c4 (8 cores, nothing else running) the first eight bench runs started together with the sign-off stage: the lane at three corners, the delay line at three, the mux and the slicer at ss. The model at tt, ss and ff, the logic bench and then the flow followed as cores came free, so the flow started 13.5 minutes in and ended the stage at 25.6 minutes. The order matches the order in which the configuration's rows first name each bench and corner, and the locked rows name the lane, mux, delay line, slicer, model and logic before the flow. The run still took 1,870 s in all, inside the 35 minutes aimed at; no other order was tried, since that would need a second whole run.
