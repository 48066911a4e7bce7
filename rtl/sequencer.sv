// Bielt self-test sequencer.
//
// One test, started by TEST_EN rising: `ten` powers the rectifier and comparator, which
// settle for SETTLE_CYCLES clock cycles with the tone off and no decision read (the
// rectifier's AC-coupled gates may start anywhere between the rails and reach their
// bias through the divider), then five steps of STEP_CYCLES clock cycles each -- the
// tone-off step (isolation switches open) and the four attenuation steps 0, -3, -6 and
// -9 dB (a0 puts in the 3 dB section, a1 the 6 dB section). The comparator decides on
// CLK's rising edge and
// its verdict is sampled here on the falling edge, so its output has half a period to
// settle. Each step's bit is the majority of its last three decisions. After the last
// step the test hardware is turned off and DONE, PASS and SIG hold the result while
// TEST_EN stays high.
//
//   SIG = {b_off, b0, b1, b2, b3}   (sig[4] .. sig[0])
//   PASS = !b_off & b1 & (b0 >= b1 >= b2 >= b3)
//
// Reset: RST_N low or TEST_EN low asserts the reset asynchronously; it is released
// synchronously, two CLK rising edges after both are high. So a fall of TEST_EN clears
// DONE, PASS and SIG and turns `ten` and `tone` off even when CLK has stopped, and
// TEST_EN low in mid-run aborts to idle. The same two flops synchronise TEST_EN's rise.
`timescale 1ns / 10ps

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

  // Verdict sampled on the falling edge, half a period after the comparator's decision.
  logic v_q;
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) v_q <= 1'b0;
    else v_q <= verdict;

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
  logic [1:0] hist;  // the two decisions before the newest
  logic [4:0] bits;  // {b_off, b0, b1, b2, b3} as they are decided

  logic maj;
  assign maj = (hist[1] & hist[0]) | (hist[1] & v_q) | (hist[0] & v_q);

  function automatic logic pass_rule(input logic [4:0] s);
    // s = {b_off, b0, b1, b2, b3}
    return !s[4] && s[2] && (s[3] >= s[2]) && (s[2] >= s[1]) && (s[1] >= s[0]);
  endfunction

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state <= IDLE;
      step  <= 3'd0;
      cnt   <= '0;
      hist  <= 2'b00;
      bits  <= 5'b00000;
      ten   <= 1'b0;
      tone  <= 1'b0;
      a0    <= 1'b0;
      a1    <= 1'b0;
      done  <= 1'b0;
      pass  <= 1'b0;
      sig   <= 5'b00000;
    end else begin
      hist <= {hist[0], v_q};
      case (state)
        IDLE: begin  // first clock after the reset's release: power the test hardware
          state <= SETTLE;
          step  <= 3'd0;
          cnt   <= '0;
          ten   <= 1'b1;
          tone  <= 1'b0;
          {a1, a0} <= 2'b00;
        end
        SETTLE:  // tone off, decisions ignored, while the rectifier reaches its bias
        if (cnt != CW'(SETTLE_CYCLES - 1)) cnt <= cnt + 1'b1;
        else begin
          state <= RUN;
          cnt   <= '0;
        end
        RUN:
        if (cnt != CW'(STEP_CYCLES - 1)) cnt <= cnt + 1'b1;
        else begin
          bits <= {bits[3:0], maj};
          cnt  <= '0;
          if (step == 3'(NSTEPS - 1)) begin
            state <= HOLD;
            ten   <= 1'b0;
            tone  <= 1'b0;
            {a1, a0} <= 2'b00;
            done  <= 1'b1;
            sig   <= {bits[3:0], maj};
            pass  <= pass_rule({bits[3:0], maj});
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
