#!/bin/sh
# The sequencer's self-checking bench and reset test in Icarus, on the RTL and on the
# netlist that Yosys synthesises from it onto the kit's sky130_fd_sc_hd cells (typical
# Liberty; the cells' functional Verilog models, zero delay), each powered up twice:
# with RST_N low, and with RST_N high (+rst_n_high) so that TEST_EN low alone resets.
#
#   sh rtl/run_bench.sh        the single channel's form, `sequencer` (bielt)
#   sh rtl/run_bench.sh iq     the I/Q pair's form, `sequencer_iq` (bielt_iq)
#
# Prints each run's figures (checks, failures, unknown_outputs) under rtl_, rtl_rsth_,
# gate_ and gate_rsth_, then their sums as checks, failures and unknown_outputs. Exits
# non-zero when Yosys or Icarus fails, or when a run ends without printing its figures.
set -eu
case "${1:-}" in
  '') top=sequencer nch=1 ;;
  iq) top=sequencer_iq nch=2 ;;
  *) echo "logic: the form is the single channel's (no argument) or iq, not '$1'" >&2; exit 2 ;;
esac
out="${SIGNOFF_DIR:-build/rtl/$top}"
mkdir -p "$out"
: "${PDK_ROOT:?the kit's PDK folder}"
hd="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
lib="$hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# the RTL
iverilog -g2012 -Wall -s sequencer_tb -Psequencer_tb.NCH=$nch -o "$out/sequencer_tb.vvp" \
  rtl/sequencer.sv rtl/sequencer_tb.sv
vvp -n "$out/sequencer_tb.vvp" > "$out/rtl.log"
vvp -n "$out/sequencer_tb.vvp" +rst_n_high > "$out/rtl_rsth.log"

# the synthesised netlist
yosys -q -l "$out/synth.log" -p "read_slang rtl/sequencer.sv; synth -flatten -top $top; \
  dfflibmap -liberty $lib; abc -liberty $lib; hilomap -hicell sky130_fd_sc_hd__conb_1 HI \
  -locell sky130_fd_sc_hd__conb_1 LO; opt_clean; stat; write_verilog -noattr $out/sequencer_gl.v"
# a netlist still holding a generic gate or flop is not the kit's cells
if grep -q '\\\$_' "$out/sequencer_gl.v"; then
  echo "logic: the synthesised netlist holds unmapped cells" >&2
  exit 1
fi
iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_tb -Psequencer_tb.NCH=$nch \
  -o "$out/sequencer_gl_tb.vvp" \
  "$hd/verilog/primitives.v" "$hd/verilog/sky130_fd_sc_hd.v" "$out/sequencer_gl.v" rtl/sequencer_tb.sv
vvp -n "$out/sequencer_gl_tb.vvp" > "$out/gate.log"
vvp -n "$out/sequencer_gl_tb.vvp" +rst_n_high > "$out/gate_rsth.log"

total_checks=0 total_failures=0 total_unknown=0
for run in rtl rtl_rsth gate gate_rsth; do
  log="$out/$run.log"
  grep -v '^\(checks\|failures\|unknown_outputs\) = ' "$log" | sed "s/^/$run: /"
  for figure in checks failures unknown_outputs; do
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
    case "$value" in
      ''|*[!0-9]*) echo "logic: the $run run printed no $figure" >&2; exit 1 ;;
    esac
    echo "${run}_$figure = $value"
    case $figure in
      checks) total_checks=$((total_checks + value)) ;;
      failures) total_failures=$((total_failures + value)) ;;
      unknown_outputs) total_unknown=$((total_unknown + value)) ;;
    esac
  done
done
echo "checks = $total_checks"
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
