// Self-checking bench of the self-test sequencer (Icarus), in either form: NCH = 1, the
// single channel's `sequencer`, or NCH = 2, the I/Q pair's `sequencer_iq`.
//
// A behavioural stand-in for the analog loop turns each step's tone level into each
// channel's comparator verdict: the level at the rectifier is the tone (dB, relative to the
// screen level that puts the 0 dB step 8 dB above the threshold) less the step's
// attenuation plus a gain error; the verdict is 1 when it clears the threshold, and 0
// in the tone-off step unless the detector is stuck, or still settling (it then reads 1
// for a set number of cycles after `ten` rises, as a rectifier whose gates start at a
// rail does). Each channel has its own gain error and faults. The verdicts change just
// after CLK's rising edge, as the comparators' do. The pair's LO detector is a level,
// high while `ten` is high and LO2 is present, that the bench may drop for one step; it
// moves 3 ns after a CLK edge. Each case checks SIG, PASS and DONE against the pass
// rule, every case of the single channel runs in both forms with the channels alike,
// and the pair adds the cases that set its channels apart or take its LO away, and the input orders of the design review (TEST_EN and RST_N
// near a CLK edge, power-up with RST_N high, TEST_EN low in mid-run, the clock stopped
// as TEST_EN falls). It powers up with RST_N low, or with +rst_n_high with RST_N high
// from the start, so that TEST_EN low alone must reset it; either way every register
// starts unknown. It prints `checks = N`, `failures = N` and `unknown_outputs = N`: the
// checks made, those missed, and the output samples that were X or Z after the reset
// was first asserted.
`timescale 1ns / 10ps

// Run on the RTL, or with GATE_LEVEL defined on the synthesised netlist (rtl/run_bench.sh),
// whose settling and step lengths are fixed at synthesis to the RTL's defaults; the
// bench's own SETTLE and STEP must then be those defaults.
module sequencer_tb #(
    parameter int NCH = 1,
    parameter int SETTLE = 32,
    parameter int STEP = 12
);
  localparam int NS = 5 * NCH;  // SIG's width
  logic clk = 1'b0, clk_on = 1'b1;
  logic rst_n, test_en;  // unknown at power-up
  logic [NCH-1:0] verdict = '0;  // channel c's on bit NCH-1-c, I first
  logic lo_ok = 1'b0;
  logic a0, a1, tone, ten, pass, done;
  logic [NS-1:0] sig;
  int failures = 0, unknowns = 0, checks = 0;
  bit watch = 1'b0;

  if (NCH == 1) begin : one
`ifdef GATE_LEVEL
    sequencer dut (
`else
    sequencer #(.STEP_CYCLES(STEP), .SETTLE_CYCLES(SETTLE)) dut (
`endif
        .clk, .rst_n, .test_en, .verdict(verdict[0]), .a0, .a1, .tone, .ten, .pass, .done, .sig);
  end else begin : two
`ifdef GATE_LEVEL
    sequencer_iq dut (
`else
    sequencer_iq #(.STEP_CYCLES(STEP), .SETTLE_CYCLES(SETTLE)) dut (
`endif
        .clk, .rst_n, .test_en, .verdict_i(verdict[1]), .verdict_q(verdict[0]), .lo_ok, .a0, .a1,
        .tone, .ten, .pass, .done, .sig);
  end

  always #10 if (clk_on) clk = ~clk;  // 50 MHz while running

  // Stand-in for tone, attenuator, mixers, rectifiers, comparators and the LO detector.
  real tone_db = 0.0;  // tone relative to the screen level
  real gain_db[NCH];  // each channel's gain error
  bit stuck_hi[NCH], dead[NCH];
  int unsettled = 0;  // cycles after `ten` rises during which the detectors read 1
  int since_ten = 0;
  bit lo_present = 1'b1;  // LO2 at the pins
  int lo_drop_step = -1;  // the step (0 tone off .. 4) in which lo_ok drops, or none
  int lo_late = 0;  // cycles after `ten` rises before lo_ok rises
  int cur_step;  // the step running, counted from the tone-off step's first cycle
  real level;
  initial
    for (int c = 0; c < NCH; c++) begin
      gain_db[c] = 0.0;
      stuck_hi[c] = 1'b0;
      dead[c] = 1'b0;
    end
  always @(posedge clk) begin
    for (int c = 0; c < NCH; c++) begin
      level = tone_db + gain_db[c] - 3.0 * (2 * a1 + a0) + 8.0;  // dB above the threshold
      verdict[NCH-1-c] <= #0.5 stuck_hi[c] ? 1'b1 : (ten && since_ten < unsettled) ? 1'b1 :
          (dead[c] || !tone || !ten) ? 1'b0 : (level > 0.0);
    end
    cur_step = (since_ten - 1 - SETTLE) / STEP;
    lo_ok <= #3 ten && lo_present && since_ten >= lo_late &&
        !(since_ten > SETTLE && cur_step == lo_drop_step);
    since_ten <= ten ? since_ten + 1 : 0;
  end

  // Cycles from TEST_EN's rise to DONE, with a margin: the synchroniser and the first
  // clock (3), the settling and the five steps, and 6 more.
  int run_cycles;
  initial run_cycles = 3 + SETTLE + 5 * STEP + 6;

  // Any X or Z on an output after the reset was first asserted.
  always @(clk or a0 or a1 or tone or ten or pass or done or sig)
    // (a reduction is X on any X or Z bit; Icarus mis-reads $isunknown of a concatenation)
    if (watch && (^{a0, a1, tone, ten, pass, done, sig}) === 1'bx) begin
      if (unknowns == 0) $display("first unknown output at %0t", $time);
      unknowns++;
    end

  task automatic check(input string what, input logic cond);
    checks++;
    if (!cond) begin
      failures++;
      $display("MISS %s at %0t: sig=%b pass=%b done=%b ten=%b tone=%b", what, $time, sig, pass, done,
               ten, tone);
    end
  endtask

  task automatic run_test(input string what, input logic [NS-1:0] want_sig, input logic want_pass);
    @(negedge clk);
    test_en = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1;
    check({what, ": done"}, done === 1'b1);
    check({what, ": sig"}, sig === want_sig);
    check({what, ": pass"}, pass === want_pass);
    check({what, ": test hardware off"}, ten === 1'b0 && tone === 1'b0);
    @(negedge clk);
    test_en = 1'b0;
    #1;
    check({what, ": cleared at TEST_EN fall"}, done === 1'b0 && pass === 1'b0 && sig === '0);
    repeat (3) @(posedge clk);
  endtask

  bit rst_n_high;
  initial begin
    // Power-up: every register unknown, RST_N and TEST_EN unknown for the first 10 ps,
    // then TEST_EN low and RST_N low (released before TEST_EN rises) or, with
    // +rst_n_high, high from then on. Either low asserts the reset: every output must
    // be known from 0.1 ns on, before any CLK edge, and cleared.
    rst_n_high = $test$plusargs("rst_n_high");
    $display("%0s form, power-up with RST_N %0s", NCH == 1 ? "single" : "pair",
             rst_n_high ? "high" : "low");
    #0.01 rst_n = rst_n_high;
    test_en = 1'b0;
    #0.09 watch = 1'b1;
    check("power-up: cleared before the first CLK edge",
          {a0, a1, tone, ten, pass, done, sig} === '0);
    // CLK runs with TEST_EN low: the synchroniser holds the reset, `ten` stays low
    repeat (4) @(posedge clk);
    #1 check("power-up: held idle while TEST_EN is low",
             {a0, a1, tone, ten, pass, done, sig} === '0);
    #55 rst_n = 1'b1;
    // the first run from power-up: the synchroniser's release turns `ten` on
    @(negedge clk);
    test_en = 1'b1;
    repeat (3) @(posedge clk);
    #1 check("power-up: ten on after the synchroniser", ten === 1'b1 && done === 1'b0);
    @(negedge clk);
    test_en = 1'b0;
    #1 check("power-up: cleared at TEST_EN fall", ten === 1'b0 && done === 1'b0);
    repeat (3) @(posedge clk);
    // every channel alike (each channel's bits the same)
    // tone at the screen level: 0 and -3 dB above the threshold, -9 dB below
    run_test("screen level", {NCH{5'b01110}}, 1'b1);
    tone_db = 6.0;
    run_test("6 dB above", {NCH{5'b01111}}, 1'b1);
    tone_db = -10.0;
    run_test("10 dB low", {NCH{5'b00000}}, 1'b0);
    tone_db = 0.0;
    for (int c = 0; c < NCH; c++) gain_db[c] = -6.0;
    run_test("gain loss 6 dB", {NCH{5'b01000}}, 1'b0);
    for (int c = 0; c < NCH; c++) gain_db[c] = 0.0;
    for (int c = 0; c < NCH; c++) stuck_hi[c] = 1'b1;
    run_test("detector stuck high", {NCH{5'b11111}}, 1'b0);
    for (int c = 0; c < NCH; c++) stuck_hi[c] = 1'b0;
    for (int c = 0; c < NCH; c++) dead[c] = 1'b1;
    run_test("no IF", {NCH{5'b00000}}, 1'b0);
    for (int c = 0; c < NCH; c++) dead[c] = 1'b0;
    // the detector reads 1 through all but the last cycle of the settling: not read
    unsettled = SETTLE;
    run_test("detector settling", {NCH{5'b01110}}, 1'b1);
    // still reading 1 through the tone-off step's decisions: flagged
    unsettled = SETTLE + STEP + 1;
    run_test("detector unsettled into the tone-off step", {NCH{5'b11110}}, 1'b0);
    unsettled = 0;

    if (NCH == 2) begin
      // the channels apart: SIG = {I's bits, Q's bits}
      gain_db[0] = 6.0;
      run_test("I 6 dB above, Q at the screen level", {5'b01111, 5'b01110}, 1'b1);
      gain_db[0] = 0.0;
      gain_db[1] = 6.0;
      run_test("Q 6 dB above, I at the screen level", {5'b01110, 5'b01111}, 1'b1);
      gain_db[1] = -6.0;
      run_test("Q's gain 6 dB low", {5'b01110, 5'b01000}, 1'b0);
      gain_db[1] = 0.0;
      gain_db[0] = -6.0;
      run_test("I's gain 6 dB low", {5'b01000, 5'b01110}, 1'b0);
      gain_db[0] = 0.0;
      dead[0] = 1'b1;
      run_test("no IF in I", {5'b00000, 5'b01110}, 1'b0);
      dead[0] = 1'b0;
      dead[1] = 1'b1;
      run_test("no IF in Q", {5'b01110, 5'b00000}, 1'b0);
      dead[1] = 1'b0;
      stuck_hi[1] = 1'b1;
      run_test("Q's detector stuck high", {5'b01110, 5'b11111}, 1'b0);
      stuck_hi[1] = 1'b0;
      // the LO: both channels convert (a divider running free), but lo_ok is low
      lo_present = 1'b0;
      run_test("LO2 absent, both channels converting", {2{5'b01110}}, 1'b0);
      lo_present = 1'b1;
      // lo_ok low in one step only: the tone-off step, then the last step
      lo_drop_step = 0;
      run_test("lo_ok low in the tone-off step", {2{5'b01110}}, 1'b0);
      lo_drop_step = 4;
      run_test("lo_ok low in the last step", {2{5'b01110}}, 1'b0);
      lo_drop_step = -1;
      // lo_ok slow to rise, but high before the settling ends: not read until then
      lo_late = SETTLE - 2;
      run_test("lo_ok rising within the settling", {2{5'b01110}}, 1'b1);
      lo_late = 0;
    end

    // TEST_EN rising 0.2 ns before a CLK edge, then 0.2 ns after one
    @(posedge clk);
    #19.8 test_en = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1 check("TEST_EN just before an edge", done === 1'b1 && pass === 1'b1);
    test_en = 1'b0;
    @(posedge clk);
    #0.2 test_en = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1 check("TEST_EN just after an edge", done === 1'b1 && pass === 1'b1);
    test_en = 1'b0;
    repeat (3) @(posedge clk);

    // TEST_EN low in mid-run aborts to idle at once
    test_en = 1'b1;
    repeat (run_cycles / 2) @(posedge clk);
    #3 check("mid-run: running", ten === 1'b1);
    test_en = 1'b0;
    #0.5 check("mid-run abort", ten === 1'b0 && tone === 1'b0 && done === 1'b0);
    repeat (3) @(posedge clk);

    // RST_N low in mid-run, released before TEST_EN falls: no second run starts
    // until the release is synchronised, and it then runs to the end.
    test_en = 1'b1;
    repeat (run_cycles / 2) @(posedge clk);
    rst_n = 1'b0;
    #0.5 check("RST_N abort", ten === 1'b0 && done === 1'b0);
    #40 rst_n = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1 check("run after RST_N release", done === 1'b1 && pass === 1'b1);
    test_en = 1'b0;
    repeat (3) @(posedge clk);

    // The clock stops as TEST_EN falls after a passing test, the mixer then fails, and
    // TEST_EN rises with the clock restarted: the old result must not be read.
    test_en = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1 check("stopped clock: first run passes", done === 1'b1 && pass === 1'b1);
    @(negedge clk);
    clk_on = 1'b0;
    test_en = 1'b0;
    #1 check("stopped clock: cleared with no clock", done === 1'b0 && pass === 1'b0 && sig === '0);
    #500 dead[0] = 1'b1;
    test_en = 1'b1;
    #1 check("stopped clock: nothing stale at TEST_EN rise", done === 1'b0 && pass === 1'b0);
    clk_on = 1'b1;
    repeat (run_cycles) @(posedge clk);
    #1 check("stopped clock: the new run reads the failure", done === 1'b1 && pass === 1'b0);
    test_en = 1'b0;
    dead[0] = 1'b0;

    // The clock stops in mid-run: the test hardware turns off when TEST_EN falls.
    repeat (3) @(posedge clk);
    test_en = 1'b1;
    repeat (run_cycles / 2) @(posedge clk);
    clk_on = 1'b0;
    #15 test_en = 1'b0;
    #1 check("stopped mid-run: test hardware off", ten === 1'b0 && tone === 1'b0);
    clk_on = 1'b1;

    repeat (5) @(posedge clk);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end
endmodule
