# Real-number model of the slice

The model stands for the analog side of the slice (transmitter, channel, DRAM end, strobe path,
slicers and Vref DAC) for all 16 DQs, so that hs_ctrl can train and run around it in Verilator.
Every block is a SystemVerilog file in `model/`. Nothing in it steps an analog solver: each block
works on edge times in ps, and a pad voltage is computed only at the instants that a slicer or
the DRAM samples it, as the superposition of measured edge responses. Training (272 bursts of
4 words on 16 DQs), the margin burst, a write burst and the idle test at both divider states run in
about 80 s with the C++ built at -O0 (about 10 s at -O1, which costs 100 s more to build).

The parameters come from block decks run at the corner by `characterise()` in
`benches/lib/model.py`, through signoff's header and netlist, and are written to `params.txt`
in the bench's own run folder with the channel tables beside it. `run()` builds the testbench
`model/tb_hs_slice.sv` (hs_ctrl and hs_slice_model) with Verilator (C++ at -O1, built once a run in the bench's own run folder), runs it, and hands the margin file to `model/budget.py`.
The model runs in Verilator only: Icarus does not take its packages.

## Blocks

| file | block | equations |
|---|---|---|
| hs_model_pkg.sv | parameters | `name value` pairs in SI units, tables as files named in it; PRBS7 as hs_prbs7_gen |
| hs_channel.sv | interposer | pad(t) = settled level + sum over own edges of r(t - t_j) or f(t - t_j) + sum over each neighbour's edges of +-x(t - t_j) |
| hs_tx_model.sv | ser16to4 to tx_driver | t = T(m) + 1750 ps + tx_delay + b UI + position[b mod 4] + rise or fall + short_run + skew[i] |
| hs_dram_model.sv | DRAM end | read bursts on rd_cmd, write bits latched 0.5 UI after each received WDQS edge |
| hs_strobe_model.sv | strobe_amp, dline, div2 | rck_k rises delay_k(code) after the RDQS crossing at the host pads, plus first_edge after a park |
| hs_slicer_model.sv | strongarm, sr_latch | a rising input is taken when it crosses vref + offset[i][k] before t_rck + skew[i] + aperture_rise, a falling one before t_rck + skew[i] + aperture_fall; shown resolve after t_rck |
| hs_vref_model.sv | vref_dac | level[code], ready vref_settle after pd falls |

In the channel, r and f are the receiving pad's response to one rising or falling edge of the
line's own driver from a settled level, and x is the response of a quiet line to a rising edge of
one neighbour driven at the same end. Edge times count from the driver input's 50 % crossing for
writes and from the DRAM data ramp's centre for reads (the lane's convention). An edge older than
the table (1 ns) contributes its settled level. DQ i has DQ i - 1 and DQ i + 1 as aggressors, so
DQ 0 and DQ 15 have one neighbour each. The transmitter's edges and output resistance and the DRAM's
40 ohm and 30 ps edges are not separate parameters: they are in these responses, which are measured
with tx_driver and dram_io themselves.

In the transmitter, tx_d is taken at the clk rise after hs_ctrl sets it, and only while oe and
ld_sync_n are high and pd is low. WDQS is built from wdqs_e (bit pair b of the word toggles when
wdqs_e[b/4] is set) with the same edge equation and reaches the DRAM wdqs_delay later.

The DRAM answers rd_cmd sampled at clk rise n with the first preamble rise of RDQS at T(n + 4),
8 UI of toggling preamble, `read_words` words of PRBS7 from seed `read_seed ^ i` on DQ i, and a
postamble of 32 UI. Writes are framed by their WDQS edges: a frame ends when no edge follows for
4 UI, and its first and last 8 edges are the preamble and postamble.

The divider follows div2's two flops. A rise of rdqs_t moves flop A (rck0, then rck180), a fall
copies it into flop B (rck90, then rck270). div_rst holds rck0 and rck90 low and rck180 and rck270
high and makes the next rise rck0. If the strobe starts again with no div_rst pulse since it last
stopped, flop A starts from `park_state` (plusarg `+div2_park=0|1`), because a parked divider can
hold either state.

## Parameters

| parameter | from |
|---|---|
| channel_{read,write}_{rise,fall,coupled} | read and write channel decks: interposer, dram_io drivers at the DRAM end, tx_driver (fed by an inverter of cml2cmos's output size) at the host end, released drivers as the far end's load, 1 ps steps |
| channel_read_delay, channel_write_delay | 50 % crossing of the victim's rising response |
| rdqs_channel_delay, wdqs_channel_delay | the strobe pairs in the same decks, differential crossing |
| tx_delay, tx_position_p, tx_rise, tx_fall, tx_short_run | lane_tx with 3 words of PRBS7 (seed 0x35): driver input crossings against the mux slots, least-squares fit |
| strobe_code_m, strobe_delay_k_m, strobe_first_edge | strobe_amp, dline and div2 behind the RDQS pair (and rck_buf with the other 15 DQs' slicer clocks where the tree has them), four slicers as rck's load, codes 0, 48, 96, 144 and 191 in one deck, each after a park with div2 reset and released, delay from the third cycle on; other codes are interpolated |
| slicer_aperture_rise, slicer_aperture_fall, slicer_resolve | the slicer bench's own decks (its timing function): four strongarm and sr_latch pairs clocked through div2's output stage and rck_buf with the other DQs' slicer clocks, the Vref DAC at the code nearest VDD/2; the resolve time with the input 25 mV each side of vref, each aperture from full-swing data edges of its direction swept against rck's 50 % point to a bracket of 0.5 ps or less, in decks that hold vref at the DAC's level behind its output resistance and output capacitors (the resolve deck too, since the model takes no kickback) |
| vref_level_c, vref_settle | the slicer bench's code sweep and enable run of vref_dac |
| slicer_offset_i_k | seeded draw (seed 0x5EED02) of sigma sqrt(2) x 20 mV / sqrt(12), the strongarm input pair's 12 fins: 8.2 mV |
| tx_skew_i | seeded draw (seed 0x5EED01) of sigma tx_skew_sigma |
| tx_skew_sigma, tx_mismatch_delay_r | sample sigma of the transmit delay over 8 mismatch runs of cml_bias, cml_mux4, cml2cmos and tx_driver, flattened so that every device has its own delvtrand (20 mV / sqrt(nfin), generator seeded with 0x5EED03 and run r). The streams are static (1010), the phases come from 100 ohm sources with 25 ps edges and carry the mux bench's lumped clock pins, and the host pad drives the interposer. A run's delay is the mean from 8 UI boundaries to the host pad's 50 % crossings |
| rck_skew_i | rck_buf driving the 16 DQs' slicer clocks along a wire of 16 segments (below), rck's 50 % rise at DQ i less that at DQ 0 |

### Slicer clock wire

Each rck phase runs from its rck_buf past the 16 DQs. The characterisation deck places the buffer one
pitch before DQ 0 and gives every DQ one segment of wire and one slicer's clocked devices
(`benches/spice/rck_tap.spice`, the tail and the four precharge devices with 0.3 fF a fanout of wire
capacitance, times kcap and kwire). The buffer's input ramps in 30 ps through 100 ohm.

The segment resistance is taken from the ASAP7 platform of the OpenROAD flow on this machine. Its
`setRC.tcl` gives M7 1.25311E-02 kohm/um at the layer's minimum width of 0.032 um (tech LEF). We
assume the following, because there is no floorplan yet:

- the DQs' slicers are placed at a pitch of 20 um along the wire,
- rck runs on M7 drawn four minimum widths wide (0.128 um), so a segment is 62.7 ohm times kres.

The skew scales with the wire's resistance. With the deck run alone at tt and only the width changed,
DQ 15's rck rises 78.6 ps after DQ 0's at M7's minimum width, 41.0 ps at twice it and 22.0 ps at four
times. Note that the wire's capacitance is the specification's estimate (1.5 fF a DQ) and not the
kit's per-length figure, which would give about 2.9 fF for 20 um of minimum-width M7.

The other decks still lump the wire. The strobe path's characterisation deck, the dline and slicer
benches and the lane's read deck load each rck with rck_buf and the other 15 slicers' clocked devices
on one node with no wire resistance (`rck_dummies`), so the strobe delay that the model takes is the
delay to that lumped node, and the transistor read deck has no skew across DQs. The model adds
rck_skew_i to it for DQ i. Training picks one strobe code for all 16 DQs, so the spread of rck_skew
narrows the common window.

## Timing budget

`budget.py` takes the margin burst, one 16-word read at the trained codes with seed 0x5A, in which
the slicer model logs every sample with the distance to the nearest earlier and later sampling
instant that would decide otherwise (0.25 ps steps, ISI, crosstalk, duty and phase errors,
offsets and Vref included). Over the data bits, left and right are the smallest of those
distances, each less Q x sigma_RJ with Q = 7.03 for BER 1e-12 and less the supply term psij, and
margin_ui = 2 x min(left, right) / UI. A wrong decision leaves no margin.

sigma_RJ is the root sum of squares of three terms:

| term | source |
|---|---|
| tx_rj | tx_driver held at its switching point by a .dc sweep, input-referred noise from .noise over 1 MHz to 20 GHz, divided by the slope of its input edge (cml2cmos's output in the transmitter run) |
| strobe_rj | one delay-line stage in the same way, its input slope from a ramp through two stages, times the square root of 25 stages (the longest path) |
| other_rj | root sum of squares of the stage terms of the CML mux, cml2cmos, strobe_amp, the selector, interpolator, div2 and rck_buf, each the stage's input-referred noise at its switching point over the slope of its input edge (below) |

The band's upper end is about 0.35 over the fastest 20-80 % edge.

cml2cmos, strobe_amp, dl_pi and div2 hold their nodes with weak cross-coupled pairs, which leave no DC
switching point. For the .noise runs alone, each is copied into the deck with the gates of its keepers
taken to held nodes. The pairs of cml2cmos, strobe_amp and dl_pi are held at mid-supply, where their
two nodes cross together. div2's are held at the levels they have before rck0 rises. The keepers
still load their nodes and add their channel noise, but their loop is open.

other_rj is taken stage by stage. Each inverting stage, with any transmission gate ahead of it, is
driven at its own input by the swept source and loaded by its next stage, and the gates after that
load are held, so that the .dc sweep sees the gain of one stage. Its input-referred noise is divided
by the slope of its own input edge. The slopes come from the transmit mismatch runs (ck90, and oa and
xa inside cml2cmos) and from one transient of the receive path: RDQS through the read channel into
strobe_amp, and a clock through delay stages, both selectors at code 0, the interpolator, div2
(released from reset) and rck_buf into the lumped slicer clocks.

| block | stages (input, output) |
|---|---|
| cml_mux4 and cml2cmos | ck90 to oa (ck270 its complement, ck0 high, ck180 low, branch 0 sending 1 and branch 1 sending 0), oa to xa, xa to out |
| strobe_amp | RDQS true (40 ohm, its complement on the other input) to a1, a1 to a2, a2 to a3, a3 to out |
| dl_sel | tap to m4 (the restoring inverter between the gate levels), m4 to out |
| dl_pi | both inputs to z, z to out |
| div2 and rck_buf | ck to a_qb (ckb its complement), a_qb to rck0's output, rck_buf's two inverters |

One .noise run through several stages in series fails. Above the chain's bandwidth the rolled-off
gain inflates the input-referred noise (41 mV at the tap through the selector and the interpolator at
tt, against 2.9 mV and 1.7 mV for the two alone), and the .dc sweep through the selector,
interpolator, div2 and rck_buf did not converge. tx_rj and strobe_rj are still taken over whole cells
(tx_driver and dl_buf). The serializer has no term, because ser16to4's flops settle each mux input
2 UI before its window and the phases time every edge. The margin is an estimate with this jitter
and with the supply term below.

## Per-DQ centring

budget.py also takes, for each DQ, half of its worst right distance less its worst left one from
the margin file: how far that DQ's sampling point sits from its own window centre, positive when early.
The largest over the 16 DQs is printed as `deskew_err_ps`. The budget report of the model bench at tt, on
the tree committed as 2ac22c9 before the bench printed the figure itself, gave 12.87 ps, DQ 0 early and DQ 15 9.7 ps late, the rck skew along the slicer-clock wire. The model
applies no per-DQ trim yet, so the project row stays open.

## Supply noise and drift

The specification states no supply noise, so the project takes 10 mV peak on the slice's supply,
bounded. The strobe path is unmatched: its delay from the RDQS pad to the slicer's decision moves with
the supply, while the data's path from the DRAM does not. After training, the model bench runs the
strobe path at the trained delay code (the read channel from the DRAM's drivers, which sit on a quiet
supply of their own, strobe_amp, the delay line, div2, rck_buf and the slicers as loads) in two decks.
The supply deck runs every disturbance in turn after one quiet stretch, which is the reference for all
of them:

| stretch | the slice's supply | strobe edges |
|---|---|---|
| quiet | VDD | 12, and the path's delay rounded up to an even count |
| sine_1ghz | 10 mV at 1 GHz from a zero crossing for two periods, then VDD while the path recovers | 16, and the path's delay as above |
| step | a 10 mV step | 16 |
| sine_10mhz | 10 mV at 10 MHz about its crest (under 0.01 mV from the crest over the edges) | 8 |
| sine_100mhz | 10 mV at 100 MHz from its crest to past its trough | 48 |

In these counts the path's delay is taken as 0.4 ns plus 3 ps a code (times kwire), more than the path
takes at any corner.

The hot deck runs 16 edges at VDD with the junction at the corner's temperature + 20 C and is held
against the quiet stretch's pairings at the same places after the park. Both decks hold the delay line
at the trained code, so the decoder gives way to its outputs tied to the rails, and the delay stages
past those whose taps share a level-2 node of either selector tree with a selected tap are left out
(two stages stay as load), with their leaves on vss.

Each delay is an rck rise less the RDQS crossing at the host pad that starts it, with rck's 50 %
point on the supply of the moment. The first two pairings of each phase after the park are dropped,
and so is the last, which comes after the strobe has stopped and reads up to 0.4 ps off the one before
it. A pairing belongs to the stretch in which its rck rises. The step counts as settled from its
eighth edge, since the path follows it within two edges at tt and ss. The supply is a PWL on one
10 ps grid in both decks, because the 3 ps time step moves this path's delay by up to a few ps and
decks on different grids disagree by about 1.4 ps. The 100 MHz sine
enters at its crest from the 10 MHz crest, within 0.01 mV of it, and runs to its trough, so its
largest deviation is taken at both without the rest of its period. The slicers' aperture is swept again
with the slice's supply at VDD - 10 mV and VDD + 10 mV (Vref following the supply, since the DAC's
string hangs from it) and at the junction + 20 C: 8 points a direction over +-4 ps, then 6 inside
each bracket, with the rck timing of each round taken from the deck before it.

| figure | meaning |
|---|---|
| supply_ps_per_mv | (largest path deviation over the four disturbed stretches + largest aperture move at +-10 mV) / 10 mV |
| psij_ps | supply_ps_per_mv x 10 mV, taken off each side of the margin |
| strobe_path_ps | the quiet stretch's mean delay over the phases, at the hot deck's places, plus the mean of the two apertures |
| drift_ps | (settled step sensitivity + aperture sensitivity) x 2 % of VDD, plus the hot deck's shift and the aperture's shift at + 20 C |
| margin_drift_ui | 2 x (min(left, right) - drift_ps) / UI, with psij and the random jitter already taken off |
| margin_track_ui | 2 x (min(left, right) - min(drift_ps, (g + 1) x step)) / UI, with g the TRACK register's guard after reset (4 codes) and step rck0's delay a code at the trained code, from the strobe delays measured on either side of it |

The junction's effect at - 20 C is taken as the mirror of + 20 C, and the drift is the sum of the
supply's and the junction's magnitudes, so either sign of either is covered.

With tracking on, DLY moves one code a probe pair once a probe W / 2 - g codes from it fails, and stops
when both pass, so the sampling point rests up to g + 1 codes from where training put it. The margin
with tracking takes that residue in place of the whole drift. It is a bound from the tracking rule,
not a run of tracking on the model under drift; the logic bench runs that case at tt with 13 ps of
extra RDQS delay (docs/logic.md).

The terms at three corners, from the model bench of the clean-clone CI run of commit 55a5535 (block
decks on the schematic, margin from the model):

| figure | tt | ss | ff |
|---|---|---|---|
| tx_skew_sigma, 8 runs, ps | 0.83 | 1.02 | 0.61 |
| rck_skew_15 (DQ 15 against DQ 0), ps | 22.0 | 28.4 | 17.3 |
| cml_mux4 and cml2cmos, ps | 0.061 | 0.121 | 0.037 |
| strobe_amp, ps | 0.092 | 0.150 | 0.066 |
| dl_sel, ps | 0.081 | 0.201 | 0.042 |
| dl_pi, ps | 0.077 | 0.204 | 0.036 |
| div2 and rck_buf, ps | 0.039 | 0.086 | 0.021 |
| other_rj, ps | 0.162 | 0.355 | 0.096 |
| sigma_rj, ps | 0.344 | 0.478 | 0.316 |
| deterministic left / right, ps | 48.00 / 51.25 | 45.00 / 48.25 | 51.25 / 52.50 |
| margin_ui | 0.729 | 0.666 | 0.785 |

Each block's figure is the root sum of squares of its stages. The stage figures are written to
`params.txt` as STAGE_rj with STAGE_input_noise and the input edge's EDGE_slope.

## Idle test

After training and the margin burst, the testbench sends a 16-word read, writes IDLE=1 while it is
in flight, waits 200 clocks in idle, and writes IDLE=0. It then sends 8 reads of 16 words and
holds every rx_word against the mission seed's word at its place in the burst.
idle_return_cycles counts from the clk edge that takes the IDLE=0 write to the first of 64
error-free words with no later error, worst over both divider park states. idle_code_changes
counts the strobe-delay, Vref and slip codes that differ across idle, and idle_retrains the
training runs started (or rd_cmd pulses that the testbench did not ask for).

## Bench controls

| control | meaning |
|---|---|
| +params=FILE | the parameter file |
| +read_seed=HEX | mission read seed (default 5A) |
| +dram_mute=1 | the DRAM never answers |
| +div2_park=0, 1 | divider state held when the strobe stops |
| u_dram.read_seed, u_dram.read_words | seed and length of the next read, set by a bench between bursts (training uses 7F and 4) |
| u_dram.mission_seed | the +read_seed value, which the testbench's mission reads use |
| u_dram.write_words[k], write_count, write_frames, write_frame_errors | received write words (NDQ x 16 bits each) and their framing |
