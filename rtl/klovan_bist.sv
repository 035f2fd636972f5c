// ----------------------------------------------------------------------------
// klovan_bist.sv: KLOVAN self-test sequencer
// ----------------------------------------------------------------------------

module klovan_bist #(
  parameter int unsigned OFF_CYCLES  = 16,   // power-down before and after the test
  parameter int unsigned WAIT_CYCLES = 384,  // 256 us at 1.5 MHz: the 200 us start-up limit and 28 %
  parameter int unsigned GAP_CYCLES  = 32    // between the two samples of one channel
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bist_start,
  input  logic pd_in,
  input  logic sel_in,
  input  logic win_a_hi,
  input  logic win_a_lo,
  input  logic win_b_hi,
  input  logic win_b_lo,
  output logic pd,
  output logic sel,
  output logic bist_busy,
  output logic bist_done,
  output logic bist_pass_a,
  output logic bist_pass_b
);

  localparam int unsigned WIDTH = $clog2(WAIT_CYCLES + GAP_CYCLES);

  // last count of each step
  localparam logic [WIDTH-1:0] OFF_END    = WIDTH'(OFF_CYCLES - 1);
  localparam logic [WIDTH-1:0] SAMPLE_ONE = WIDTH'(WAIT_CYCLES - 1);
  localparam logic [WIDTH-1:0] SAMPLE_TWO = WIDTH'(WAIT_CYCLES + GAP_CYCLES - 1);

  typedef enum logic [2:0] {IDLE, OFF, RUN_A, RUN_B, DONE} state_t;

  state_t             state;
  logic [WIDTH-1:0]   count;
  logic [1:0]         reset_sync;
  logic [2:0]         start_sync;
  logic [1:0]         a_hi_sync, a_lo_sync, b_hi_sync, b_lo_sync;
  logic               first_ok;
  logic               rst_int_n;
  logic               start_rise;
  logic               a_active_ok, b_active_ok, sample_ok;
  logic               pd_test, sel_test;

  // reset: asserted at once, released on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_int_n = reset_sync[1];

  // start request and window flags come from outside the clock domain
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      start_sync <= '0;
      a_hi_sync  <= '0;
      a_lo_sync  <= '0;
      b_hi_sync  <= '0;
      b_lo_sync  <= '0;
    end else begin
      start_sync <= {start_sync[1:0], bist_start};
      a_hi_sync  <= {a_hi_sync[0], win_a_hi};
      a_lo_sync  <= {a_lo_sync[0], win_a_lo};
      b_hi_sync  <= {b_hi_sync[0], win_b_hi};
      b_lo_sync  <= {b_lo_sync[0], win_b_lo};
    end

  assign start_rise = start_sync[1] && !start_sync[2];

  // own output in window, other output clamped
  assign a_active_ok = !a_hi_sync[1] && !a_lo_sync[1] &&  b_hi_sync[1] && !b_lo_sync[1];
  assign b_active_ok = !b_hi_sync[1] && !b_lo_sync[1] &&  a_hi_sync[1] && !a_lo_sync[1];
  assign sample_ok   = (state == RUN_B) ? b_active_ok : a_active_ok;

  // sequence
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      state       <= IDLE;
      count       <= '0;
      first_ok    <= 1'b0;
      bist_done   <= 1'b0;
      bist_pass_a <= 1'b0;
      bist_pass_b <= 1'b0;
    end else begin
      if (state != IDLE)
        count <= count + 1'b1;

      case (state)
        IDLE:
          if (start_rise) begin
            state       <= OFF;
            count       <= '0;
            bist_done   <= 1'b0;
            bist_pass_a <= 1'b0;
            bist_pass_b <= 1'b0;
          end

        OFF:
          if (count == OFF_END) begin
            state <= RUN_A;
            count <= '0;
          end

        RUN_A, RUN_B: begin
          if (count == SAMPLE_ONE)
            first_ok <= sample_ok;
          if (count == SAMPLE_TWO) begin
            count <= '0;
            if (state == RUN_A) begin
              bist_pass_a <= first_ok && sample_ok;
              state       <= RUN_B;
            end else begin
              bist_pass_b <= first_ok && sample_ok;
              state       <= DONE;
            end
          end
        end

        DONE:
          if (count == OFF_END) begin
            state     <= IDLE;
            count     <= '0;
            bist_done <= 1'b1;
          end

        default:
          state <= IDLE;
      endcase
    end

  // Registered, because a decoded state can glitch between two states, and
  // a pulse on pd would restart the channel under test.
  always_ff @(posedge clk or negedge rst_int_n)
    if (!rst_int_n) begin
      bist_busy <= 1'b0;
      pd_test   <= 1'b1;
      sel_test  <= 1'b0;
    end else begin
      bist_busy <= (state != IDLE) || start_rise;
      pd_test   <= !(state == RUN_A || state == RUN_B);
      sel_test  <= (state == RUN_B);
    end

  // the macro's pd and sel follow the chip outside a test
  assign pd  = bist_busy ? pd_test  : pd_in;
  assign sel = bist_busy ? sel_test : sel_in;

endmodule
