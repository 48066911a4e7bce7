// Bielt self-test sequencer, in two forms: `sequencer`, the single channel's, and
// `sequencer_iq`, the I/Q pair's. Both are `sequencer_core` with its channel count.
//
// One test, started by TEST_EN rising: `ten` powers the rectifiers and comparators (and
// the pair's LO detector), which settle for SETTLE_CYCLES clock cycles with the tone off
// and no decision read (a rectifier's AC-coupled gates may start anywhere between the
// rails and reach their bias through the divider), then five steps of STEP_CYCLES clock
// cycles each -- the tone-off step (isolation switches open) and the four attenuation
// steps 0, -3, -6 and -9 dB (a0 puts in the 3 dB section, a1 the 6 dB section). The
// comparators decide on CLK's rising edge and their verdicts are sampled here on the
// falling edge, so their outputs have half a period to settle. Each step's bit, one a
// channel, is the majority of that channel's last three decisions. After the last step
// the test hardware is turned off and DONE, PASS and SIG hold the result while TEST_EN
// stays high.
//
//   each channel's bits  {b_off, b0, b1, b2, b3}
//   its rule             !b_off & b1 & (b0 >= b1 >= b2 >= b3)
//   sequencer:     SIG[4:0] = the channel's bits;  PASS = its rule
//   sequencer_iq:  SIG[9:0] = {I's bits, Q's bits}; PASS = both rules, and lo_ok high
//                  when each of the five steps ended
//
// lo_ok (the pair's LO detector: high while LO2 is present) is sampled with the
// verdicts, on the falling edge, and recorded at the end of each step: a part whose LO
// divider runs free with LO2 absent converts the test tone in both channels, and only
// lo_ok tells it from a good one.
//
// Reset: RST_N low or TEST_EN low asserts the reset asynchronously; it is released
// synchronously, two CLK rising edges after both are high. So a fall of TEST_EN clears
// DONE, PASS and SIG and turns `ten` and `tone` off even when CLK has stopped, and
// TEST_EN low in mid-run aborts to idle. The same two flops synchronise TEST_EN's rise.
`timescale 1ns / 10ps

module sequencer_core #(
    parameter int NCH = 1,  // channels, each with its own verdict and five bits
    parameter int STEP_CYCLES = 12,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             test_en,
    input  logic [NCH-1:0]   verdict,  // channel c's comparator on bit NCH-1-c (I first)
    input  logic             lo_ok,
    output logic             a0,
    output logic             a1,
    output logic             tone,
    output logic             ten,
    output logic             pass,
    output logic             done,
    output logic [5*NCH-1:0] sig  // channel c's bits on sig[5*(NCH-c)-1 -: 5]
);

  localparam int NSTEPS = 5;

  // Asynchronous assert, synchronous release; also the TEST_EN synchroniser.
  logic arst_n;
  logic [1:0] sync;
  assign arst_n = rst_n & test_en;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  logic run_n;  // low while the reset is held
  assign run_n = sync[1];

  // Verdicts and lo_ok sampled on the falling edge, half a period after the decisions.
  logic [NCH-1:0] v_q;
  logic lo_q;
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      v_q  <= '0;
      lo_q <= 1'b0;
    end else begin
      v_q  <= verdict;
      lo_q <= lo_ok;
    end

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd3,
    RUN    = 2'd1,
    HOLD   = 2'd2
  } state_t;

  localparam int CW = $clog2(SETTLE_CYCLES > STEP_CYCLES ? SETTLE_CYCLES : STEP_CYCLES);

  state_t state;
  logic [2:0] step;  // 0 tone off, 1..4 the attenuation steps
  logic [CW-1:0] cnt;  // cycle within the settling or the step
  logic lo_all;  // lo_ok was high at the end of every step so far
  logic step_end;  // the last cycle of a step: each channel's bit is decided
  assign step_end = (state == RUN) && (cnt == CW'(STEP_CYCLES - 1));

  function automatic logic pass_rule(input logic [4:0] s);
    // s = {b_off, b0, b1, b2, b3}
    return !s[4] && s[2] && (s[3] >= s[2]) && (s[2] >= s[1]) && (s[1] >= s[0]);
  endfunction

  // Each channel: its last decisions, its bits, and its rule on them.
  logic [5*NCH-1:0] sig_next;  // every channel's bits once this step's majority is in
  logic [NCH-1:0] rule_ok;
  for (genvar c = 0; c < NCH; c++) begin : ch
    logic v;  // this channel's sampled verdict
    logic [1:0] hist;  // the two decisions before the newest
    logic [3:0] bits;  // the bits decided so far (the newest four)
    logic maj;
    assign v = v_q[NCH-1-c];
    assign maj = (hist[1] & hist[0]) | (hist[1] & v) | (hist[0] & v);
    assign sig_next[5*(NCH-c)-1-:5] = {bits, maj};
    assign rule_ok[c] = pass_rule({bits, maj});
    always_ff @(posedge clk or negedge run_n)
      if (!run_n) begin
        hist <= 2'b00;
        bits <= 4'b0000;
      end else begin
        hist <= {hist[0], v};
        if (step_end) bits <= {bits[2:0], maj};
      end
  end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state  <= IDLE;
      step   <= 3'd0;
      cnt    <= '0;
      lo_all <= 1'b0;
      ten    <= 1'b0;
      tone   <= 1'b0;
      a0     <= 1'b0;
      a1     <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
      sig    <= '0;
    end else begin
      case (state)
        IDLE: begin  // first clock after the reset's release: power the test hardware
          state  <= SETTLE;
          step   <= 3'd0;
          cnt    <= '0;
          lo_all <= 1'b1;
          ten    <= 1'b1;
          tone   <= 1'b0;
          {a1, a0} <= 2'b00;
        end
        SETTLE:  // tone off, decisions ignored, while the detectors reach their bias
        if (cnt != CW'(SETTLE_CYCLES - 1)) cnt <= cnt + 1'b1;
        else begin
          state <= RUN;
          cnt   <= '0;
        end
        RUN:
        if (cnt != CW'(STEP_CYCLES - 1)) cnt <= cnt + 1'b1;
        else begin
          lo_all <= lo_all & lo_q;
          cnt    <= '0;
          if (step == 3'(NSTEPS - 1)) begin
            state <= HOLD;
            ten   <= 1'b0;
            tone  <= 1'b0;
            {a1, a0} <= 2'b00;
            done  <= 1'b1;
            sig   <= sig_next;
            pass  <= (&rule_ok) & lo_all & lo_q;
          end else begin
            step <= step + 3'd1;
            tone <= 1'b1;
            // step + 1 is the next step; attenuation steps 1..4 are 0/3/6/9 dB
            {a1, a0} <= 2'(step);
          end
        end
        default: ;  // HOLD: results stay until TEST_EN or RST_N falls
      endcase
    end

endmodule

// The single channel's form (bielt): one verdict, SIG[4:0]; no LO detector.
module sequencer #(
    parameter int STEP_CYCLES = 12,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       verdict,
    output logic       a0,
    output logic       a1,
    output logic       tone,
    output logic       ten,
    output logic       pass,
    output logic       done,
    output logic [4:0] sig
);
  sequencer_core #(
      .NCH(1),
      .STEP_CYCLES(STEP_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) core (
      .verdict(verdict),
      .lo_ok(1'b1),  // the single channel takes its LO at the pins: nothing to detect
      .*
  );
endmodule

// The I/Q pair's form (bielt_iq): the I and Q channels' verdicts and lo_ok;
// SIG[9:0] = {SIG_I, SIG_Q}, each {b_off, b0, b1, b2, b3}.
module sequencer_iq #(
    parameter int STEP_CYCLES = 12,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       verdict_i,
    input  logic       verdict_q,
    input  logic       lo_ok,
    output logic       a0,
    output logic       a1,
    output logic       tone,
    output logic       ten,
    output logic       pass,
    output logic       done,
    output logic [9:0] sig
);
  sequencer_core #(
      .NCH(2),
      .STEP_CYCLES(STEP_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) core (
      .verdict({verdict_i, verdict_q}),
      .*
  );
endmodule
