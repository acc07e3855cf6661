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

## Open
- **Delay line step backwards at ss.** The dline bench at ss gives a smallest step of -4.96 ps (largest 3.61 ps); tt and ff are monotonic. Cause not yet found; the monotonic row stands on the pending list.
