# Design failures

Each entry: what failed, its cause, and the fix.

## Lane bench
- **Stand-in receiver divided by four.** The behavioural strobe path's matched delay line halved the comparator's swing, so the flip-flops' 0.35 V threshold sat on the top of the wave and missed every other edge. Fixed by driving the line with twice the swing.
- **A replay that passed was reported as failed.** The check for a failed Icarus run matched "error" inside `rd_errors = 0`. It now looks for lines that start with error or fatal, or that contain `error:`.
- **Dotted figure names were not read.** signoff adds the bench's name itself and skips a line such as `lane.wr_errors = 0`, so the benches print bare names.
- **Three of the four transmit streams never moved.** The lane deck named its phase nets ck0, ck1, ck2 and ck3, so only ck0 reached ser16to4 and the other phase inputs floated. The pad sat at 0.09 V. The phase sources now drive ck0, ck90, ck180 and ck270.
