# Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, on the 500 MHz word clock
`clk` unless stated. The slice is 16 DQs wide (parameter NDQ). One RDQS, one strobe delay code and
one Vref code serve every DQ, and the bit slip is kept per DQ.

| module | does |
|---|---|
| hs_ctrl | top: register port, burst sequencing and turnaround, 16 deserialisers, the FIFO |
| hs_regs | register file with range checks, shadows of DLY, VREF and SLIP, the applied codes |
| hs_train | delay sweep, slip step and Vref sweep on 4-word training reads, 16 checkers |
| hs_track | tracking after training: probe pairs at the delay window's edges less a guard, DLY moved one code |
| hs_idle | idle entry after the burst in flight, the wake time before the next command |
| hs_deser | q_k captured on rck_(k+2), moved to rck0, 4:16 with the bit slip |
| hs_rx_fifo | rck0 to clk, 5 words of 16 x 16 bits, Gray pointers, two-flop synchroniser |
| hs_prbs7_gen, hs_prbs7_chk | PRBS7 (x^7 + x^6 + 1), 16 bits a word, word[0] sent first; seeded or self-locking checker |

## Registers

The register port has a 5-bit `reg_addr`. A write takes effect on the clk edge that samples
`reg_we`. A refused write changes nothing and sets status[6], which the next accepted write clears.
Writes to STATUS2, STATUS, the reserved addresses 12 to 14 and every address above 16 are refused,
as are values with bits set above a register's field.

`reg_rdata` shows the register at `reg_addr` without a clock, STATUS among them. DLY, VREF and
SLIP read their shadows, so a read shows a code that tracking moved before it reaches `dly_code`.
CMD, TRAIN and IDLE read 0, as do the reserved addresses and those above 16. STATUS is also on the
`status` port.

| addr | register | bits | reset | refused when |
|---|---|---|---|---|
| 0 | CMD | [0] dir (0 write, 1 read), [8:1] length in words | 0 | length 0, training, idle entered or requested, a command already waiting |
| 1 | TRAIN | [0] start | 0 | start during training, idle or wake, or with a command waiting |
| 2 | IDLE | [0] 1 enters idle after the burst in flight, 0 leaves it | 0 | training |
| 3 | DLY | [7:0] strobe delay code | 96 | 192 to 255, training, idle or wake |
| 4 | VREF | [5:0] Vref code | 32 | training, idle or wake |
| 5 | TIMEOUT | [7:0] clocks a training burst may take from rd_cmd | 32 | below 16, training |
| 6 | TRACK | [0] tracking on, [5:1] guard g in codes, [15:6] interval in units of 64 clocks | 0x0408: off, g = 4, 1,024 clocks | g or interval 0, training, idle or wake |
| 7 | STATUS2 | [0] tracking lost, [1] tracking blocked (read only) | 0 | always |
| 8 to 11 | SLIP0 to SLIP3 | [4j+3:4j] bit slip of DQ 4n+j | 0 | training, idle or wake |
| 12 | TRIM_SEL | reserved: index over the 64 slicer trims | 0 | always |
| 13 | TRIM_DATA | reserved: the selected trim's 6-bit code | 0 | always |
| 14 | ZQ | reserved: driver calibration start, codes read back | 0 | always |
| 15 | ROOM | [6:0] codes that training keeps DLY from each end of the line | 16 | above 95, training |
| 16 | STATUS | the status word (read only) | | always |

TRIM_SEL, TRIM_DATA and ZQ belong to the per-slicer timing trims and the calibrated driver, which
are not built yet. Until they are, a write to them is refused and they read 0. TRIM_DATA will be
written into shadows as DLY is.

DLY, VREF and SLIP are written into shadows. The shadows reach `dly_code`, `vref_code` and the
deserialisers only on clocks with no burst in flight and the rck domain in reset, so a write during
a read lands after that read. Code writes are refused during training, so a failed training can
restore exactly the codes it started from, and during idle and the wake, so idle never moves a code.

## Status

| bit | meaning |
|---|---|
| 0 | busy: a burst in flight, a command waiting, training, the clock after training, or the wake |
| 1 | trained: the last training passed |
| 2 | the last training failed |
| 5:3 | step that failed: 1 delay, 2 slip, 3 Vref (4 is kept for the per-slicer step) |
| 6 | the last write was refused |
| 7 | idle: requested, entered or waking (also the wake after reset) |
| 8 | a read word was missing at its fixed latency, or the FIFO overflowed (sticky until reset) |
| 15:9 | width in codes of the widest bounded delay window of the last passing training (W), 127 when wider |

STATUS2 (address 7) holds the flags that do not fit in `status`. Its other bits read 0 and are
kept for the per-slicer step's DQ and phase and the driver calibration's done and failed flags.

| bit | meaning |
|---|---|
| 0 | tracking lost: both probes of a pair failed |
| 1 | tracking blocked: a passing training found no window that leaves ROOM codes on both sides of DLY, or a pair asked for a move that tracking cannot make |

Both bits are sticky and are cleared by an accepted write to DLY or TRACK, a training start or reset.

ROOM is the drift that tracking must be able to follow, in codes at the corner, plus the guard.
The strobe path drifts by 12.8, 14.7 and 12.8 ps at tt, ss and ff for 2 % of supply and 20 C
(model bench at commit 5133fba), about 8, 6.3 and 10.3 codes of the delay line at 1.64, 2.33 and
1.24 ps a code. The largest plus the guard of 4 codes is 14.3, which the reset value of 16 rounds up.

## Write burst

A CMD write with dir 0 is accepted on the edge that samples it (edge A) when the slice is free.
Edges are counted from A, and each row gives the outputs after that edge.

| edge | oe | wdqs_e | tx_d | tx_ready |
|---|---|---|---|---|
| A + 1 | 1 | 1100 (static half, four preamble cycles) | 0 | 1 |
| A + 1 + j, j = 1..L | 1 | 1111 (one strobe cycle a bit pair) | word j - 1 | 1 until edge A + L + 1 |
| A + L + 2 | 1 | 0011 (four postamble cycles) | 0 | 0 |
| A + L + 3 | 1 | 0000 | 0 | 0 |
| A + L + 4 | 0 | 0000 | 0 | 0 |

`tx_word` is taken on edges A + 2 to A + L + 1, exactly the L clocks on which `tx_ready` is high.
Bit j of wdqs_e enables the two strobe cycles of 2 GHz cycle j of the word. The DRAM counts
8 + 16 L + 8 WDQS edges a burst. `ld_sync_n` rises on the first clk edge after reset and stays
high, which fixes the serialiser's load phase.

## Read burst

The DRAM bench samples rd_cmd on clk edge n and answers after RL = 4 word clocks. The first toggling
preamble rise of RDQS leaves it at T(n+4). RDQS is parked (rdqs_t low) before that, and the word
clock from T(n+3) to T(n+4) is the static preamble. After 8 UI of toggling preamble, bit b of the
burst leaves at T(n+4) + (8 + b) UI, edge-aligned with RDQS, then 32 UI of postamble, then parked.
DQ i sends PRBS7 from seed SEED ^ i, seeded at the burst's first bit. Training reads use
SEED = 7'h7F (TRAIN_SEED of hs_train) and 4 words.

| edge | hs_ctrl |
|---|---|
| n - 1 | rd_cmd rises for one clock |
| n + 3 | rx_en rises, div_rst and the rck-domain and FIFO resets are released (inside the static preamble) |
| n + 11 + k | rx_word holds word k and rx_valid is high for one clock (mission reads) |
| n + 11 + L | rx_en falls, div_rst and the rck-domain and FIFO resets are asserted again |

The read latency is therefore 11 clocks from the edge that samples rd_cmd to the edge that presents
word 0. It holds for a strobe path delay (pads to rck0) below about 3 ns, beyond the 1.125 ns up to
which the slips reach the first data bit (Receive path). A word still missing from
the FIFO at its edge leaves rx_valid low and sets status[8]. The resets are asserted only after clk
has read the last word, and at least 9 + L clocks after edge n, when the postamble has reached rck
for any strobe delay below 3 ns.

A command written while a burst is in flight, or during the wake, waits and is accepted on the edge
on which its burst starts, so bursts never overlap. A read after a write starts at the earliest on
the edge after oe falls, and the DRAM drives DQ from T(n+3), five clocks after oe falls. A write after a read
starts after the read's resets, when the postamble has passed.

## Receive path

hs_deser counts rck rises from the release of its reset: sample e is taken on rise e, counting rck0,
rck90, rck180, rck270 in turn. The first data bit is sample 8 - floor(d / UI), where d is the strobe
path delay, so it lies between samples 3 and 7 across the corners, and the slips 0 to 15 reach it
for d from 0 up to 9 UI (1.125 ns). With slip s, word k holds samples 16k + s to 16k + s + 15. It
is complete on hs_deser's `word` output for rck0 rise 10 + 4k at every slip and is not registered
there.

The samples enter hs_deser's history already shifted by the slip's low two bits: each nibble is
taken from the cycle entering and the one before it, which waits in a 4-bit register. A word is
then a 4:1 selection of the history by the slip's high two bits, and the path from the history
into a FIFO slot, which has one rck0 period, is shorter than the old one into hs_deser's word
register. The fine selection sits on the history's input, behind the capture registers.

The FIFO's write side runs on rck0. It counts rck0 rises as hs_deser does and on rise 10 + 4k
writes word k straight from the deserialisers' history into its slot, so a read word is held twice,
in its slot and in rx_word. A burst of L words gives 4L + 10 rck0 rises, so the last word is taken
on rise 4L + 6, rise 22 of 26 for a training burst. 17 postamble edges would still deliver it and
16 would not (tb_fifo). The write pointer crosses to clk through two flops in Gray code.

The FIFO holds five words. Counted from edge n, the edge that samples rd_cmd, the first strobe rise
reaches rck0 at 8 ns + d, so word k is written at 13 ns + d + 2k ns and read at edge n + 11 + k,
22 ns + 2k ns. Word k + 5 is written into the same slot at 23 ns + d + 2k ns, at least one word
clock after that read, so five slots serve every d from 0 up. A written word is readable at most
three clocks later (its pointer passes the two synchroniser flops on the next clk edges, and the
first may resolve a clock late), so 11 clocks hold for d below about 3 ns less the pointer's
clock-to-output, and 10 clocks would hold only below about 1 ns. The pointers count through the
binary values 0 to 4 and 11 to 15, whose Gray codes form a cycle of ten with one bit changing at
each step.

tb_fifo reads 8-word bursts at the fixed latency with d of 0 and 1.12 ns at slips 0 and 15, and
with 3.12 ns, which stands for 1.12 ns with the synchroniser resolving a clock late (its flops never
go metastable in simulation). It also reads 4-word bursts at the fixed latency at every slip with
d of 0 and 1.12 ns. Five words left unread come out whole afterwards, and a sixth sets overflow.
With four slots the 8-word reads at d = 0 lose words, and at 10 clocks the 3.12 ns reads miss a
word. The 11-clock reads pass up to d of 5 ns in simulation.

The write side keeps the slot that the next word's rck0 rise writes as a one-hot register and its
complement, set only in the cycle before that rise, so each stored bit takes new data or keeps its
own through a single AND-OR gate. The slots are clocked by rck0, four times the rate of the
divided clock that wrote them before, but only while a read's strobe runs. The read side selects a
word by an AND-OR over one-hot selects decoded from the read pointer.

With hs_deser's word register and one slot gone, synthesis of hs_ctrl in tests/test_rtl.sh (Yosys
synth, generic cells) gives 3,166 flops and 15,602 cells, against 3,743 and 18,395 with the word
register and six slots at 12 clocks.

## Training

Training starts with a write of TRAIN = 1 and uses only 4-word reads. Every code change happens on a
clock with the rck domain in reset, between bursts.

1. Delay: codes 0 to 191, one burst each, every DQ at slip 15 with a self-locking checker. Words 0
   to 2 then hold data bits for every first-bit position, and word 3 may hold postamble bits, so
   the checker locks on word 0, compares words 1 and 2, and word 3 must only arrive. A code passes
   when every DQ locks with no error. A code that fails right after a passing one is tried once
   more before it ends the run, so a single lost or corrupted burst cannot split a window, while a
   real right edge fails twice. Up to 8 such retries are made in one training, and after that a
   failing code counts at once. W is the width of the widest run of passing codes with a failing
   code on each side, and if no such run is 8 codes or wider, step 1 fails.
   The strobe path's delay grows with the code and moves with the supply, so DLY is taken in the
   earliest window, at R - floor(W / 2) with R the window's last passing code. A window is a run
   with a failing code on each side that is at least W - 2 codes wide, or the run that starts at
   code 0 and ends in a failing code, when R - floor(W / 2) is at least 0. A run that reaches
   code 191 has no known right edge and is never a window. For a bounded window R - floor(W / 2)
   always lies inside the run once W is 8 or more, so no other rule is needed. Tracking needs room
   on both sides of DLY, so DLY is R - floor(W / 2) of the earliest window for which that code
   lies at least ROOM codes above code 0 and at least ROOM codes below code 191. When no window
   leaves that room, DLY is taken from the earliest window all the same, and STATUS2[1] is set.
   W is known only at
   the sweep's end, so hs_train keeps the run from code 0 and up to four bounded runs in sweep
   order, drops a kept run as soon as a wider one rules it out, and chooses on the clock after
   the last delay burst.
2. Slip: at DLY, slips 0 to 15, one burst each with seeded checkers. Each DQ keeps the first slip
   whose word 0 equals its seeded word. The step ends as soon as every DQ has a slip. A DQ with none
   fails step 2.
3. Vref: codes 0 to 63, one seeded burst each, all four words compared. VREF is the centre of the
   widest run that passes on every DQ, and the DAC's ends may bound it. No passing code fails step 3.

A burst fails its code when its last word has not been read TIMEOUT clocks after the edge that
raised rd_cmd. A burst takes at most TIMEOUT + 2 clocks from one rd_cmd to the next (the end of the
burst, one clock in which hs_train takes the result and sets the next codes, then the next rd_cmd).
We state the overhead as G = 4 clocks, which leaves room for the steps' changeovers, so training
ends, passed or failed, within (192 + 8 + 16 + 64) x (TIMEOUT + G) clocks, 10,080 at the reset
TIMEOUT, where 8 is step 1's retries. With the DRAM mute no code passes, so nothing is retried,
every delay burst times out and step 1 ends after 192 x (TIMEOUT + 2) + 3 clocks. When the bursts
arrive, one takes about 16 clocks.

A passing training writes DLY, VREF and every SLIP into both the shadows and the applied codes and
sets status[15:9]. A failing one sets status[2] and status[5:3], leaves the shadows as they were,
and the applied codes return to them on the third edge after the result.

A verdict needs only whether any compared bit failed and how many bits were compared, so
hs_train's 16 checkers keep an error flag and a 7-bit bit count, both saturating, where the lane's
checker keeps a 16-bit error count and a 32-bit bit count. The verdicts are the same, since no
count reaches its limit within a burst and a saturated count never equals 16, 32 or 64. This took
synthesis of hs_ctrl in tests/test_rtl.sh from 18,792 to 12,250 generic cells and from 4,371 to
3,731 flops, for the flow's run time.

## Tracking

The strobe path is unmatched CMOS, so after training a drift of the supply or of the junction
temperature moves the sampling instant through the window. Tracking probes the window near both edges between bursts
and moves DLY one code towards the side that still passes. Probing at DLY + 1 and DLY - 1 would see
nothing until the drift had used up the margin, so each probe sits W / 2 - g codes from DLY, with
W the trained window's width (W / 2 rounded down) and g the guard in TRACK.

Tracking is off after reset. With TRACK[0] set it acts only while status[1] shows a passing
training. hs_track counts interval x 64 clocks from the last pair's result, then asks for a pair
once the slice is free: no burst in flight, no command waiting or being written, no training and
neither idle nor the wake.

1. Late probe: a 4-word training read at DLY + (W / 2 - g), clamped to 191.
2. Early probe: the same at DLY - (W / 2 - g), clamped to 0. A g of W / 2 or more puts both at DLY.
3. The result on the clock after the early probe's burst, then the interval count starts again.

| late probe | early probe | result |
|---|---|---|
| passes | passes | nothing moves |
| fails | passes | DLY down one code |
| passes | fails | DLY up one code |
| fails | fails | STATUS2[0] set, DLY kept |

A probe is judged as a code of step 3 is, by hs_train's 16 checkers seeded at the trained slips:
all four words of every DQ must equal the training seed's words. Only the delay code changes for a
probe, and VREF and the slips stay trained. A probe in the trained window therefore passes, and a
probe in the next UI's window fails, because there every DQ's first bit sits one slip away. Step
1's self-locking rule would pass it there and let tracking walk DLY one UI off. The probe's code
reaches `dly_code` on the edge that starts its burst, with the rck domain in reset, and `dly_code`
returns to DLY's shadow on the first edge after the burst. A move goes into DLY's shadow and
reaches `dly_code` under the shadow rules, and DLY stays within 0 to 191.

Some moves cannot be made. A pair sets STATUS2[1] when DLY is 0 and the late probe fails, or when
DLY is 191 and the early probe fails. A probe clamped at an end of the line does not set it: it then
lies inside a window cut by that end, nearer DLY than the edge less the guard, and training leaves
ROOM codes on both sides of DLY (Training, step 1). On the model at tt (W 60, probes 26 codes out,
DLY 28) a drift of 13 ps takes DLY to 24 with the early probe clamped at code 0, STATUS2 clear and
every read error-free.

Commands come first. A probe starts only on an edge with no command waiting or written, and a
command written as a probe is due starts on that edge instead. A command written while a probe burst
is in flight waits for that burst alone, and the pair's second probe waits behind it. A command
therefore starts at most TIMEOUT clocks after the edge that wrote it, 32 at the reset value: the
probe started at the latest on the edge before the write, ends at the latest TIMEOUT - 1 clocks
after the write, and the command starts on the next edge. With the DRAM answering, the probe ends
after its fourth word, 14 clocks after it started on tb_ctrl's ideal slice, so at the reset interval of
1,024 clocks the probes hold the slice about 3 % of the time.

An accepted write to DLY or TRACK, or a training start, restarts the interval count, drops a pair
in progress and clears STATUS2. A probe burst already in flight then runs to its end and its
verdict is not used. Idle also drops a pair in progress, so idle never moves a code. TRACK is
refused during training, idle and the wake, as the code registers are.

## Idle

IDLE = 1 is taken at once, refuses further commands, and lets the burst in flight (and a command that
was already waiting) finish. With the slice free, pd rises. rx_en is low and div_rst and the rck
resets are asserted, as between any two bursts. The codes stay in hs_regs, and idle never starts a
training.

IDLE = 0 lowers pd on the edge that writes it (edge W). A command written in the wake waits, and
the first one is accepted on edge W + WAKE. WAKE = 8 word clocks (16 ns) covers the budgets of
architecture section 2 for cml_bias (awake within 10 ns of pd falling) and vref_dac (settled within
10 ns), rounded up with margin. The slice also runs the wake after reset. Every read starts with the
release of div_rst inside its static preamble, so the first rdqs_t rise starts rck0 whatever state
div2 held when the strobe stopped. A read written right after IDLE = 0 presents its first word on
edge W + 8 + 1 + 11 = W + 20.

## Assertions

tb/hs_ctrl_assert.sv is bound into hs_ctrl by the logic bench and by the Verilator build of tb_ctrl,
and counts every failure. The Icarus build of tb_ctrl runs without it.

| property | checked |
|---|---|
| dly_code, vref_code and every slip change only when div_rst was asserted on this and the previous edge | every clock |
| training ends within (192 + 8 + 16 + 64) x (TIMEOUT + G) clocks | every clock of training |
| after a failed training, codes and shadows equal their values at TRAIN = 1 | the fourth edge after the result |
| DLY, VREF and SLIP hold from the accepted IDLE = 1 to the first read after the wake, and that read starts with them applied | every clock of that span |
| DLY's shadow moves only by a DLY write, a passing training's result, or one code on a probe pair's result clock | every clock |
| no probe starts while a command waits or is written, and a command behind a probe starts within TIMEOUT clocks of its write | every probe start, every clock a command waits |
| with tracking off there is no probe request, no move and no training read outside training | every clock |

## Verification

| test | run by | shows |
|---|---|---|
| tb_regs | tests/test_rtl.sh, Icarus and Verilator | ranges, refusals by state, flag cleared by the next accepted write, shadows applied only on apply, training's trial and loaded codes, TRACK's and ROOM's fields and refusals, the read port at every address with STATUS at 16, writes to 12 to 14 and 16 to 31 refused, tracking's steps clamped at 0 and 191, a probe's code applied alone |
| tb_fifo | tests/test_rtl.sh, Icarus and Verilator | hs_deser into hs_rx_fifo, 4-word bursts with 8 preamble and 32 postamble edges: all four words at every slip 0 to 15 (1 and 15 first), and the margin in postamble edges; reads at the fixed latency, 8 words at slips 0 and 15 with strobe path delays of 0, 1.12 and 3.12 ns and 4 words at every slip with 0 and 1.12 ns; five words held unread, and a sixth reported as overflow |
| tb_write | tests/test_rtl.sh, Icarus and Verilator | write framing for 1, 3 and 255 words, a write waiting for a read, commands refused in idle, the wake |
| tb_ctrl | tests/test_rtl.sh, Icarus and Verilator | every register read back at reset and as written, with the reserved addresses and DLY = 192 refused, then training on an ideal slice (tb/slice_stub.sv) with known eye edges, reads at the fixed latency, a DLY write during a read, a training that cannot pass, bounded windows of 5 codes failing step 1, the delay code chosen in five sweeps, two of them with one step-1 burst unanswered, and tracking (both below); again with per-DQ bit offsets, in Verilator with the assertions bound |
| tb_reset | tests/test_rtl.sh and the logic bench, Icarus | no output of hs_ctrl is x or z during reset or for 40 clocks after it, with every data input unknown, and reg_rdata known at each address after it; a copy without tx_d's reset is caught |
| lint, synthesis | tests/test_rtl.sh | `verilator --lint-only -Wall` of every module and of hs_ctrl, and `yosys` read_slang, hierarchy and synth of hs_ctrl |
| logic bench | `signoff sim signoff/hue_strobe.toml logic` | the cases below, around the real-number model |

tb_ctrl opens each case with `begin_case`, which prints `case N: name`, and ends with the lines
`checks = N`, `failures = N` and `cases = N`. It moves the stub's strobe delay at code 0 to place
the windows of step 1.

| passing delay codes | DLY | window | shows |
|---|---|---|---|
| 0-2, 30-64, 93-127, 155-189 | 47 | 35 | an earliest run too short for R - floor(W / 2), so the next window |
| 0-32, 60-94, 123-157, 185-191, ROOM 16 | 77 | 35 | the earliest window, cut by code 0, gives 32 - 17 = 15, short of the room, so the next window |
| the same, ROOM 15 | 15 | 35 | the earliest window cut by code 0 |
| 1-35, 63-98, 126-160, 188-191 | 17 | 36 | a run reaching code 191 left out, and the earliest window narrower than the widest, 35 - 18 |
| 1-35, 63-98, ..., the burst at code 20 unanswered once | 17 | 36 | the retry passes, so the run is not split |
| 0-2, 30-64, 93-127, ..., the burst at code 30 unanswered once | 47 | 35 | no retry after a failing code, so the run is 31-64, still at least W - 2 wide, 64 - 17 |
| 0-2, 30-64, 93-127, 155-189, ROOM 80 | 110 | 35 | 47 is too low, 110 within 80 to 111 |
| the same, ROOM 95 | 47 | 35 | no window within 95 to 96, so the earliest, with STATUS2[1] set |

The two cases with a lost burst are checked to within one code. Before the retry and the W - 2
rule they trained at codes 1 and 110 (Icarus, tb_ctrl on this stub).

tb_ctrl's tracking cases run on the first windows above (DLY 47, W 35) with g = 4 and 64 clocks
between pairs, so the probes sit 13 codes either side of DLY. Raising the stub's delay at code 0 by
2 ps moves every window down one code. After a drift of k codes the window is 30 - k to 64 - k,
both probes pass for 43 - k <= DLY <= 51 - k, and tracking stops at the nearer end of that range,
within g of the centre 47 - k. Each result below is checked exactly, in Icarus and Verilator.

| case | checked | result |
|---|---|---|
| tracking off, 64 clocks between pairs set | no burst and no move in 1,000 clocks | none, DLY 47 |
| on, no drift | three pairs, probe codes late then early | 60, 34 each pair, DLY 47 |
| drift of 2 to 12 codes in steps of 2, four pairs each | DLY after each step | 47, 47, 45, 43, 41, 39 |
| drift back to 10, 8, 6, 4, 2, 0 codes | DLY after each step | 39, 39, 39, 39, 41, 43 |
| 8-word read written on the edge after a late probe starts | clocks from its write to its start, errors, latency, its code | 14 (bound 32), error-free at the fixed latency, DLY 43 |
| read written on the edge on which a probe was due | the read starts on its writing edge, then the late probe | 0 clocks, late probe at 56 after it |
| the stub mute: both probes fail | a write written behind the late probe, STATUS2, DLY | started 32 clocks after its write, STATUS2[0] set, DLY 43 kept, still set after the stub answers again |
| DLY = 55 written while a probe runs | the probe's verdict dropped, STATUS2 cleared, 55 applied after the burst, DLY after six pairs | no pair result, 51 |
| training with tracking on | the same result, then tracking resumes | DLY 47, W 35, DLY 47 after a pair |

Two drift cases start from a window cut by code 0. With the stub's delay at code 0 at 68.5 ps the
passing codes are 0-18, 46-80, 109-143 and 171-191 (R = 18, W = 35). hs_ctrl is reset, TRACK is
set as above, ROOM written and training run. The stub's delay then grows by 8 ps (4 codes) a step
up to 40 codes, with five pairs and an 8-word read after each step. Every read must be error-free
or have STATUS2[1] set.

| ROOM | trained DLY | DLY after 0, 4, 8, ..., 40 codes of drift | reads | STATUS2 |
|---|---|---|---|---|
| 16 (reset) | 63 | 63, 63, 59, 55, 51, 47, 43, 39, 35, 31, 27 | error-free | 0 throughout |
| 0 | 1 | 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0 | error-free up to 16 codes, errors from 20 codes, where code 0 no longer passes | [1] from 8 codes (DLY at 0 with its late probe failing), [0] from 20 codes |

With ROOM 0, DLY stays at 0. Judged by step 1's self-locking rule, the probes walked DLY into the
next UI's window (DLY 6 at 36 codes and 12 at 40, where every read had about 1,000 bit errors),
and the case fails on that (Icarus, a copy of hs_train with step 1's rule for probes).

The logic bench (benches/logic.py) builds tb/logic_bench.sv with the model in Verilator and runs it
twice: with the DRAM answering, and mute (+dram_mute=1). It reads the model's parameters from
tests/cases/model_params_tt/params.txt, a committed copy of a parameter file that the model's
characterisation wrote at tt (its first line names the command that made it), and fails when that
file is missing. It prints `failures` (failed checks and assertion failures of
both runs), `cases` and `reset_unknowns` (from tb_reset in Icarus).

| case | checks |
|---|---|
| training from reset | passed, window of 8 codes or more, DLY and window equal to the rule applied to the bench's own record of the delay sweep, within the bound, 64 words error-free at the fixed latency |
| TIMEOUT below 16 | 0 and 15 refused with the old value kept, 16 accepted |
| DLY written during a read | delay code held while the strobe runs, 128 words error-free, the new code applied after the burst |
| last word at slips 1 and 15 | all four words at the fixed latency and equal to the burst shifted by the slip error, then at delay codes 0 and 191 all four words arrive |
| random bit offset | every DQ set 1 to 15 bits off its trained slip fails the seeded compare, retraining finds slips that read error-free |
| idle, div2 parked in either state | IDLE = 1 during a read, the read finishes error-free, pd high in idle, codes kept, 64 error-free words within 32 clocks of IDLE = 0, no retraining |
| write burst | the DRAM model receives the 16 words, its WDQS frame counted right |
| tracking after a drift | TRACK on with g = 4 and 64 clocks between pairs: with no drift the probes sit at DLY + (W / 2 - g) and DLY - (W / 2 - g) and nothing moves; with RDQS arriving 13 ps later, the strobe path's drift at tt for 2 % of supply and 20 C (architecture section 10), DLY moves down and holds over three more pairs, 64 words read error-free at it, and a training at the moved point passes codes whose run ends exactly at the late probe's code; then the first training's codes are written back |
| training that cannot pass | from codes other than the reset values: the DRAM mute (step 1 fails by its time-outs), slicer offsets beyond the Vref range (every burst arrives, no bounded window, step 1 fails), the DRAM answering from another seed (step 2 fails); every code unchanged |

## Results

From `python3 benches/logic.py` (with SIGNOFF_DIR set) on the merged logic of this revision (the
11-clock read path, the retry and ROOM rules and the 5-bit register port), on the committed tt
parameter file. Every figure comes from RTL simulation around the real-number model, except
reset_unknowns, which comes from the RTL alone in Icarus. The same run also builds tb_ctrl on the
ideal slice and runs it twice (as is and with per-DQ bit offsets), 21 cases a run. It took 97.7
CPU-seconds on a machine running the flow beside it.

| figure | value |
|---|---|
| failures (checks and assertions, every run) | 0 (70 checks on the model, 756 on the ideal slice) |
| cases | 55 (13 on the model, 21 in each of the two ideal-slice runs) |
| reset_unknowns | 0 |
| training from reset | passed in 4,243 clocks (bound 10,080): delay code 28, Vref code 31, every slip 6, window 59 codes, the same codes as before the retry and ROOM rules |
| 64-word read at the trained codes | 0 errors in 16,384 bits, every word at the fixed latency |
| idle return, both div2 park states | first of 64 error-free words 20 clocks after the edge that wrote IDLE = 0 |
| training with the DRAM mute | failed in step 1 after 6,531 clocks, every code unchanged |
| tracking, RDQS 13 ps later | DLY 28 to 24 within 12 pairs (W 60 from the retraining of the bit-offset case, so the probes sit 26 codes from DLY), held over 3 more; 64 words error-free at 24; the training at the moved point passes 0-50, 67-126 and 144-191 and gives DLY 20, so the late probe at 50 sits on the last passing code and DLY is g = 4 codes above the new R - W / 2 |

`make training-trace` reruns the logic bench with +trace and writes every training burst's verdict
into results/training_trace_tt.txt: the delay sweep on the committed tt parameters passes codes 0 to
57, 75 to 133 and 152 to 191. It fails between them, where some DQ's sampling point crosses a bit
boundary (the 16 DQs' rck skew widens these bands). W is 59 codes and R is 57, so DLY is 28. The
centre of the widest bounded run, the rule before, gave 104 on the same sweep. Every Vref code
passes on the model at tt, because the read eye's vertical opening is wider than the DAC's range, so
VREF lands on the DAC's middle code. docs/img/training_tt.png draws both sweeps.
