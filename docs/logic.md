# Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file. The modules built so far sit
on the data path of the lane bench: `hs_prbs7_gen` makes the transmit words, and `hs_deser` with
`hs_prbs7_chk` turns the four slicer decisions back into words and checks them.

## Built

| module | does |
|---|---|
| hs_prbs7_gen | PRBS7 (x^7 + x^6 + 1), 16 bits a word, word[0] sent first; a seed sends its bits 6 down to 0 first |
| hs_prbs7_chk | seeded mode (word alignment, lane and idle checks) and self-locking mode (strobe delay sweep) |
| hs_deser | q_k captured on rck_(k+2), moved to rck0, 4:16 with a bit slip 0..15; word k holds samples 16k + slip on, counted from the first rck rise after reset release |

The transistor lane runs `hs_prbs7_gen` in Icarus to make the words that the deck's transmit
sources carry, and replays the slicer decisions that ngspice produced (digitised at VDD/2, in
femtoseconds) into `hs_deser` and `hs_prbs7_chk` in Icarus (`tb/replay_read.sv`). Read errors are
the checker's count at a fixed latency: word 0 after reset release, with the slip that follows from
the strobe delay. No search over latency or slip is made.

## Burst commands (hs_ctrl, not built yet)

A mission burst is started by one register write, so that the host never has to guess when its
first word is taken. The rules below hold for hs_ctrl when it is built.

| field | bits | meaning |
|---|---|---|
| dir | 1 | 0 write, 1 read |
| length | 8 | burst length in words, 1 to 255 (0 is refused with a status flag) |

- A write command is accepted on the word clock after `reg_we`. The first `tx_word` is taken
  exactly 2 word clocks after the accepting edge, and one word each clock after that, `length`
  words in all. `tx_ready` is high on exactly those clocks.
- For a write, oe rises with the preamble word, WDQS carries a static word, a four-cycle
  preamble, one strobe cycle a bit pair for `length` words, and a four-cycle postamble, and oe
  falls one word after the postamble. The DRAM counts WDQS edges, so no edge is sent outside
  that frame.
- For a read, rx_en rises and div_rst and the rck-domain resets are released inside the static
  preamble. Read data appear on `rx_word` with `rx_valid` at a fixed latency from the command,
  stated with the FIFO. The rck and FIFO resets are asserted again only after the word clock has
  read the last word.
- A read command while oe is high, or a write command while a read is in flight, waits for the
  turnaround gap rather than overlapping the bursts.
