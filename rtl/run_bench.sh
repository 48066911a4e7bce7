#!/bin/sh
# The sequencer's self-checking bench and reset test in Icarus. Prints the bench's
# figures (checks, failures, unknown_outputs); exits non-zero when Icarus fails to
# compile or run it, or when it ends without printing both figures.
set -eu
out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" rtl/sequencer.sv rtl/sequencer_tb.sv
vvp -n "$out/sequencer_tb.vvp" > "$out/bench.log"
cat "$out/bench.log"
grep -q '^failures = [0-9]' "$out/bench.log"
grep -q '^unknown_outputs = [0-9]' "$out/bench.log"
