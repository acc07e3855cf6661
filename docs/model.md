# Real-number model of the slice

The model stands for the analog side of the slice (transmitter, channel, DRAM end, strobe path,
slicers and Vref DAC) for all 16 DQs, so that hs_ctrl can train and run around it in Verilator.
Every block is a SystemVerilog file in `model/`. Nothing in it steps an analog solver: each block
works on edge times in ps, and a pad voltage is computed only at the instants that a slicer or
the DRAM samples it, as the superposition of measured edge responses. Training (272 bursts of
4 words on 16 DQs) and the idle test run in about 10 s.

The parameters come from block decks run at the corner by `characterise()` in
`benches/lib/model.py`, through signoff's header and netlist, and are written to `params.txt`
in the bench's own run folder with the channel tables beside it. `run()` builds the testbench
`model/tb_hs_slice.sv` (hs_ctrl and hs_slice_model) with Verilator in the same folder (C++ at -O0,
because the build costs more than the run), runs it, and hands the margin file to `model/budget.py`.
The model runs in Verilator only: Icarus does not take its packages.

## Blocks

| file | block | equations |
|---|---|---|
| hs_model_pkg.sv | parameters | `name value` pairs in SI units, tables as files named in it; PRBS7 as hs_prbs7_gen |
| hs_channel.sv | interposer | pad(t) = settled level + sum over own edges of r(t - t_j) or f(t - t_j) + sum over each neighbour's edges of +-x(t - t_j) |
| hs_tx_model.sv | ser16to4 to tx_driver | t = T(m) + 1750 ps + tx_delay + b UI + position[b mod 4] + rise or fall + short_run + skew[i] |
| hs_dram_model.sv | DRAM end | read bursts on rd_cmd, write bits latched 0.5 UI after each received WDQS edge |
| hs_strobe_model.sv | strobe_amp, dline, div2 | rck_k rises delay_k(code) after the RDQS crossing at the host pads, plus first_edge after a park |
| hs_slicer_model.sv | strongarm, sr_latch | q = pad(t_rck + skew[i] + aperture) > vref + offset[i][k], shown resolve after t_rck |
| hs_vref_model.sv | vref_dac | level[code], ready vref_settle after pd falls |

In the channel, r and f are the receiving pad's response to one rising or falling edge of the
line's own driver from a settled level, and x is the response of a quiet line to a rising edge of
one neighbour driven at the same end. Edge times count from the driver input's 50 % crossing for
writes and from the DRAM data ramp's centre for reads (the lane's convention). An edge older than
the table (1 ns) contributes its settled level. DQ i has DQ i - 1 and DQ i + 1 as aggressors, so
DQ 0 and DQ 15 have one neighbour each.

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
| slicer_aperture, slicer_resolve | strongarm and sr_latch clocked by a ramp as slow as rck0's 20-80 % edge, input 25 mV each side of vref |
| vref_level_c, vref_settle | the slicer bench's code sweep and enable run of vref_dac |
| slicer_offset_i_k | seeded draw (seed 0x5EED02) of sigma sqrt(2) x 20 mV / sqrt(12), the strongarm input pair's 12 fins: 8.2 mV |
| tx_skew_i | seeded draw (seed 0x5EED01) of sigma 1 ps, an assumed figure: no mismatch run of the transmit path is made for the model |
| rck_skew_i | zero: the other 15 DQs' slicer clocks are one lumped load, so no skew across DQs is measured |

## Timing budget

`budget.py` takes the margin burst, one 16-word read at the trained codes with seed 0x5A, in which
the slicer model logs every sample with the distance to the nearest earlier and later sampling
instant that would decide otherwise (0.25 ps steps, ISI, crosstalk, duty and phase errors,
offsets and Vref included). Over the data bits, left and right are the smallest of those
distances, each less Q x sigma_RJ with Q = 7.03 for BER 1e-12, and margin_ui = 2 x min(left,
right) / UI. A wrong decision leaves no margin.

sigma_RJ is the root sum of squares of four terms:

| term | source |
|---|---|
| tx_rj | tx_driver held at its switching point by a .dc sweep, input-referred noise from .noise over 1 MHz to 20 GHz, divided by the slope of its input edge (cml2cmos's output in the transmitter run) |
| strobe_rj | one delay-line stage in the same way, its input slope from a ramp through two stages, times the square root of 25 stages (the longest path) |
| other_rj | 0.5 ps, assumed: cml2cmos, the CML mux and serializer, strobe_amp, the selector, interpolator and div2 have no .noise figure, because the weak cross-coupled pairs in cml2cmos and strobe_amp leave no DC switching point to hold |
| supply_rj | 0.3 ps, assumed for supply noise |

The band's upper end is about 0.35 over the fastest 20-80 % edge. The margin is therefore an
estimate with that jitter, most of which (other_rj and supply_rj) is assumed rather than measured.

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
