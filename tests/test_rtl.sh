#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

out=${RTL_TEST_DIR:-build/dev/rtl/test}
mkdir -p "$out"
passed=0
failed=0

result() {
  if [ "$1" -eq 0 ]; then
    echo "PASS $2"
    passed=$((passed + 1))
  else
    echo "FAIL $2"
    failed=$((failed + 1))
  fi
}

# pass when the command exits zero and its log holds the text
expect_pass() {
  local name=$1 log=$2 text=$3
  shift 3
  "$@" > "$log" 2>&1 && grep -q -- "$text" "$log"
  result $? "$name"
}

# pass when the command exits non-zero and says why
expect_fail() {
  local name=$1 log=$2 text=$3
  shift 3
  if "$@" > "$log" 2>&1; then
    result 1 "$name (exited zero)"
  else
    grep -q -- "$text" "$log"
    result $? "$name"
  fi
}

# LINT
for module in hs_prbs7_gen hs_prbs7_chk hs_deser hs_regs hs_idle hs_track hs_rx_fifo; do
  verilator --lint-only -Wall "rtl/$module.sv" > "$out/lint_$module.log" 2>&1
  result $? "lint $module"
done
verilator --lint-only -Wall --top-module hs_train rtl/hs_train.sv rtl/hs_prbs7_chk.sv > "$out/lint_hs_train.log" 2>&1
result $? "lint hs_train"
ctrl_sources=(rtl/hs_ctrl.sv rtl/hs_regs.sv rtl/hs_idle.sv rtl/hs_train.sv rtl/hs_track.sv rtl/hs_rx_fifo.sv rtl/hs_deser.sv
  rtl/hs_prbs7_chk.sv)
verilator --lint-only -Wall --top-module hs_ctrl "${ctrl_sources[@]}" > "$out/lint_hs_ctrl.log" 2>&1
result $? "lint hs_ctrl"

# SYNTHESIS
yosys -p "read_slang ${ctrl_sources[*]}; hierarchy -top hs_ctrl; synth -top hs_ctrl" > "$out/yosys_hs_ctrl.log" 2>&1 \
  && ! grep -q "^ERROR" "$out/yosys_hs_ctrl.log"
result $? "yosys read_slang and synth of hs_ctrl"

# ICARUS
icarus() {
  local top=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -I tb -o "$out/$top.vvp" -s "$top" "$@" > "$out/$top.build.log" 2>&1 \
    && ! grep -q . "$out/$top.build.log"
}

icarus tb_prbs7 tb/tb_prbs7.sv rtl/hs_prbs7_gen.sv rtl/hs_prbs7_chk.sv
result $? "icarus build tb_prbs7"
expect_pass "icarus tb_prbs7" "$out/tb_prbs7.icarus.log" "PASS tb_prbs7" vvp -n "$out/tb_prbs7.vvp"

icarus tb_deser tb/tb_deser.sv rtl/hs_deser.sv
result $? "icarus build tb_deser"
expect_pass "icarus tb_deser" "$out/tb_deser.icarus.log" "PASS tb_deser" vvp -n "$out/tb_deser.vvp"

icarus tb_regs tb/tb_regs.sv rtl/hs_regs.sv
result $? "icarus build tb_regs"
expect_pass "icarus tb_regs" "$out/tb_regs.icarus.log" "PASS tb_regs" vvp -n "$out/tb_regs.vvp"

icarus tb_fifo tb/tb_fifo.sv rtl/hs_deser.sv rtl/hs_rx_fifo.sv
result $? "icarus build tb_fifo"
expect_pass "icarus tb_fifo" "$out/tb_fifo.icarus.log" "PASS tb_fifo" vvp -n "$out/tb_fifo.vvp"

icarus tb_write tb/tb_write.sv tb/slice_stub.sv "${ctrl_sources[@]}"
result $? "icarus build tb_write"
expect_pass "icarus tb_write" "$out/tb_write.icarus.log" "PASS tb_write" vvp -n "$out/tb_write.vvp"

icarus tb_ctrl tb/tb_ctrl.sv tb/slice_stub.sv "${ctrl_sources[@]}"
result $? "icarus build tb_ctrl"
expect_pass "icarus tb_ctrl" "$out/tb_ctrl.icarus.log" "PASS tb_ctrl" vvp -n "$out/tb_ctrl.vvp"

# RESET
icarus tb_reset tb/tb_reset.sv "${ctrl_sources[@]}"
result $? "icarus build tb_reset"
expect_pass "icarus tb_reset" "$out/tb_reset.icarus.log" "reset_unknowns = 0" vvp -n "$out/tb_reset.vvp"
mkdir -p "$out/reset_fault"
sed 's/^      tx_d           <= .0;$//' rtl/hs_ctrl.sv > "$out/reset_fault/hs_ctrl.sv"
! cmp -s rtl/hs_ctrl.sv "$out/reset_fault/hs_ctrl.sv"
result $? "reset test copy without tx_d's reset differs from hs_ctrl"
iverilog -g2012 -Wno-timescale -o "$out/tb_reset_fault.vvp" -s tb_reset tb/tb_reset.sv \
  "$out/reset_fault/hs_ctrl.sv" "${ctrl_sources[@]:1}" > "$out/tb_reset_fault.build.log" 2>&1
result $? "icarus build tb_reset on the copy"
vvp -n "$out/tb_reset_fault.vvp" > "$out/tb_reset_fault.log" 2>&1
[ $? -ne 0 ] && grep -q "reset_unknowns = 1" "$out/tb_reset_fault.log" && grep -q "unknown output tx_d" "$out/tb_reset_fault.log"
result $? "reset test finds tx_d unknown when its reset is left out"

# VERILATOR
# The C++ is compiled unoptimised and as one unit, since each binary runs for a few seconds at most,
# and the first build's run-time library (verilated.o and its kin) is linked into the others.
runtime=()
verilated() {
  local top=$1 status
  shift
  local make_flags="OPT_FAST=-O0 OPT_GLOBAL=-O0 VM_PARALLEL_BUILDS=0"
  if [ ${#runtime[@]} -gt 0 ]; then
    make_flags+=" VM_GLOBAL_FAST= VM_GLOBAL_SLOW="
  fi
  verilator --binary --timing --no-sched-zero-delay --build-jobs "${RTL_BUILD_JOBS:-2}" -Itb --top-module "$top" \
    -Mdir "$out/verilator_$top" -o "$top" -MAKEFLAGS "$make_flags" "${runtime[@]}" "$@" \
    > "$out/$top.verilator.build.log" 2>&1
  status=$?
  if [ $status -eq 0 ] && [ ${#runtime[@]} -eq 0 ]; then
    runtime=("$(cd "$out/verilator_$top" && pwd)"/verilated{,_threads,_timing}.o)
  fi
  return $status
}

verilated tb_prbs7 tb/tb_prbs7.sv rtl/hs_prbs7_gen.sv rtl/hs_prbs7_chk.sv
result $? "verilator build tb_prbs7"
expect_pass "verilator tb_prbs7" "$out/tb_prbs7.verilator.log" "PASS tb_prbs7" "$out/verilator_tb_prbs7/tb_prbs7"

verilated tb_deser tb/tb_deser.sv rtl/hs_deser.sv
result $? "verilator build tb_deser"
expect_pass "verilator tb_deser" "$out/tb_deser.verilator.log" "PASS tb_deser" "$out/verilator_tb_deser/tb_deser"

for top in tb_regs tb_fifo; do
  case $top in
    tb_regs) sources=(tb/tb_regs.sv rtl/hs_regs.sv) ;;
    tb_fifo) sources=(tb/tb_fifo.sv rtl/hs_deser.sv rtl/hs_rx_fifo.sv) ;;
  esac
  verilated "$top" "${sources[@]}"
  result $? "verilator build $top"
  expect_pass "verilator $top" "$out/$top.verilator.log" "PASS $top" "$out/verilator_$top/$top"
done
verilated tb_write tb/tb_write.sv tb/slice_stub.sv "${ctrl_sources[@]}"
result $? "verilator build tb_write"
expect_pass "verilator tb_write" "$out/tb_write.verilator.log" "PASS tb_write" "$out/verilator_tb_write/tb_write"
# tb_ctrl counts the bound assertions' failures in this build
verilated tb_ctrl --assert tb/tb_ctrl.sv tb/slice_stub.sv tb/hs_ctrl_assert.sv "${ctrl_sources[@]}"
result $? "verilator build tb_ctrl with the assertions"
expect_pass "verilator tb_ctrl" "$out/tb_ctrl.verilator.log" "PASS tb_ctrl" "$out/verilator_tb_ctrl/tb_ctrl"
expect_pass "verilator tb_ctrl with bit offsets per DQ" "$out/tb_ctrl_offsets.verilator.log" "PASS tb_ctrl" \
  "$out/verilator_tb_ctrl/tb_ctrl" +offset_seed=3

# TRANSMIT WORDS
icarus gen_words tb/gen_words.sv rtl/hs_prbs7_gen.sv
result $? "icarus build gen_words"
vvp -n "$out/gen_words.vvp" +seed=7f +words=128 +out="$out/words_7f.txt" > "$out/gen_words.log" 2>&1
result $? "gen_words runs"
[ "$(wc -l < "$out/words_7f.txt")" -eq 128 ] && [ "$(sed -n 1p "$out/words_7f.txt")" = 207f ] \
  && [ "$(sed -n 128p "$out/words_7f.txt")" = 207f ] && [ "$(sed -n 127p "$out/words_7f.txt")" != 207f ]
result $? "gen_words count, first word 207f, period 127 words"
python3 tests/cases/replay_events.py words 7f 128 | cmp -s - "$out/words_7f.txt"
result $? "gen_words equals the bit-serial reference, seed 7f"
vvp -n "$out/gen_words.vvp" +seed=5a +words=300 +out="$out/words_5a.txt" > "$out/gen_words_5a.log" 2>&1 \
  && python3 tests/cases/replay_events.py words 5a 300 | cmp -s - "$out/words_5a.txt"
result $? "gen_words equals the bit-serial reference, seed 5a"
expect_fail "gen_words without +out" "$out/gen_words_no_out.log" "+out=<file> missing" \
  vvp -n "$out/gen_words.vvp" +seed=7f +words=4
expect_fail "gen_words with seed 0" "$out/gen_words_zero.log" "is not 1..7f" \
  vvp -n "$out/gen_words.vvp" +seed=0 +words=4 +out="$out/words_0.txt"

# READ REPLAY
events=tests/cases/replay_events.txt
python3 tests/cases/replay_events.py events | cmp -s - "$events"
result $? "replay events file matches its generator"
python3 tests/cases/replay_events.py expected > "$out/replay_expected.txt"

icarus replay_read tb/replay_read.sv rtl/hs_deser.sv rtl/hs_prbs7_chk.sv
result $? "icarus build replay_read"
replay() {
  vvp -n "$out/replay_read.vvp" "$@"
}

replay +events="$events" +slip=7 +first=0 +words=7 +seed=5a > "$out/replay.log" 2>&1 \
  && grep -E '^(word|rd_)' "$out/replay.log" | cmp -s - "$out/replay_expected.txt"
result $? "replay words and three injected errors in 224 bits"

verilated replay_read tb/replay_read.sv rtl/hs_deser.sv rtl/hs_prbs7_chk.sv \
  && "$out/verilator_replay_read/replay_read" +events="$events" +slip=7 +first=0 +words=7 +seed=5a \
    > "$out/replay.verilator.log" 2>&1 \
  && grep -E '^(word|rd_)' "$out/replay.verilator.log" | cmp -s - "$out/replay_expected.txt"
result $? "verilator replay matches"

replay +events="$events" +slip=8 +first=0 +words=7 +seed=5a > "$out/replay_slip8.log" 2>&1 \
  && errors=$(sed -n 's/^rd_errors = //p' "$out/replay_slip8.log") && [ "$errors" -gt 50 ]
result $? "replay at the wrong slip fails the seeded check"

expect_fail "replay without an events file" "$out/replay_missing.log" "cannot open" \
  replay +events="$out/absent.txt" +slip=7 +first=0 +words=7 +seed=5a
sed '40s/.*/12x4000 0101 0011 1/' "$events" > "$out/garbled.txt"
expect_fail "replay on a garbled line" "$out/replay_garbled.log" "cannot be parsed" \
  replay +events="$out/garbled.txt" +slip=7 +first=0 +words=7 +seed=5a
sed '40s/ [01]$//' "$events" > "$out/short_line.txt"
expect_fail "replay on a line with three fields" "$out/replay_short_line.log" "cannot be parsed" \
  replay +events="$out/short_line.txt" +slip=7 +first=0 +words=7 +seed=5a
sed '40s/^[0-9]*/1000000/' "$events" > "$out/backwards.txt"
expect_fail "replay on times that do not increase" "$out/replay_backwards.log" "does not increase" \
  replay +events="$out/backwards.txt" +slip=7 +first=0 +words=7 +seed=5a
head -n 200 "$events" > "$out/truncated.txt"
expect_fail "replay on a truncated burst" "$out/replay_truncated.log" "needed" \
  replay +events="$out/truncated.txt" +slip=7 +first=0 +words=7 +seed=5a
expect_fail "replay asking for more words than a burst holds" "$out/replay_long.log" "needed" \
  replay +events="$events" +slip=7 +first=0 +words=8 +seed=5a

# precompiled headers serve only the builds
find "$out" -name "*.gch" -delete

echo "rtl: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
