// Per-pixel capacitor trim search against the reference current.

`timescale 1ns / 1ps

module trim_controller #(
    parameter int TARGET = 64,        // events per window at the right code
    parameter int SETTLE_CYCLES = 25  // pixel settling after each code change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       req,
    output logic [3:0] trim,
    output logic       reference_enable,
    output logic       done
);

  localparam int WINDOW_CYCLES = TARGET * 15;
  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES > SETTLE_CYCLES ? WINDOW_CYCLES : SETTLE_CYCLES);
  localparam int COUNT_WIDTH = $clog2(4 * TARGET + 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;
  localparam logic [COUNT_WIDTH-1:0] COUNT_TARGET = COUNT_WIDTH'(TARGET);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    DECIDE,
    DONE
  } state_t;

  // EVENT CAPTURE

  logic       req_toggle;
  logic [1:0] toggle_sync;
  logic       toggle_seen;
  logic       event_pulse;

  always_ff @(posedge req or negedge rst_n) begin
    if (!rst_n) req_toggle <= 1'b0;
    else req_toggle <= ~req_toggle;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      toggle_seen <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], req_toggle};
      toggle_seen <= toggle_sync[1];
    end
  end

  assign event_pulse = toggle_sync[1] ^ toggle_seen;

  // SEARCH STATE

  state_t                 state_q, state_d;
  logic [3:0]             code_q, code_d;
  logic [1:0]             bit_q, bit_d;                 // bit under test
  logic                   final_q, final_d;             // nearest-code window
  logic                   lower_kept_q, lower_kept_d;   // fourth window measured k
  logic [TIMER_WIDTH-1:0] timer_q, timer_d;
  logic [COUNT_WIDTH-1:0] count_q, count_d;
  logic [COUNT_WIDTH-1:0] fourth_count_q, fourth_count_d;

  function automatic logic [COUNT_WIDTH-1:0] target_error(input logic [COUNT_WIDTH-1:0] count);
    return (count > COUNT_TARGET) ? count - COUNT_TARGET : COUNT_TARGET - count;
  endfunction

  logic                   keep_bit;
  logic [3:0]             kept_code;
  logic [3:0]             lower_code;
  logic [COUNT_WIDTH-1:0] lower_error;
  logic [COUNT_WIDTH-1:0] upper_error;

  assign keep_bit = count_q > COUNT_TARGET;
  assign kept_code = keep_bit ? code_q : code_q & ~(4'd1 << bit_q);

  // Of k and k+1, the fifth window measured whichever the fourth did not.
  assign lower_code = lower_kept_q ? code_q - 4'd1 : code_q;
  assign lower_error = target_error(lower_kept_q ? fourth_count_q : count_q);
  assign upper_error = target_error(lower_kept_q ? count_q : fourth_count_q);

  // NEXT STATE

  always_comb begin
    state_d = state_q;
    code_d = code_q;
    bit_d = bit_q;
    final_d = final_q;
    lower_kept_d = lower_kept_q;
    timer_d = timer_q;
    count_d = count_q;
    fourth_count_d = fourth_count_q;

    if (start) begin
      state_d = SETTLE;
      code_d = 4'b1000;
      bit_d = 2'd3;
      final_d = 1'b0;
      timer_d = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    end else begin
      case (state_q)
        SETTLE: begin
          timer_d = timer_q - 1'b1;
          if (timer_q == '0) begin
            state_d = COUNT;
            timer_d = TIMER_WIDTH'(WINDOW_CYCLES - 1);
            count_d = '0;
          end
        end

        COUNT: begin
          timer_d = timer_q - 1'b1;
          if (event_pulse && count_q != COUNT_MAX) count_d = count_q + 1'b1;
          if (timer_q == '0) state_d = DECIDE;
        end

        DECIDE: begin
          state_d = SETTLE;
          timer_d = TIMER_WIDTH'(SETTLE_CYCLES - 1);
          if (final_q) begin
            state_d = DONE;
            code_d = (upper_error < lower_error) ? lower_code + 4'd1 : lower_code;
          end else if (bit_q != 2'd0) begin
            bit_d = bit_q - 1'b1;
            code_d = kept_code | (4'd1 << (bit_q - 1'b1));
          end else begin
            fourth_count_d = count_q;
            lower_kept_d = keep_bit;
            final_d = 1'b1;
            if (kept_code == 4'd15) begin
              state_d = DONE;
              code_d = 4'd15;
            end else begin
              code_d = keep_bit ? kept_code + 4'd1 : kept_code;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // REGISTERS

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= IDLE;
      code_q <= '0;
      bit_q <= '0;
      final_q <= 1'b0;
      lower_kept_q <= 1'b0;
      timer_q <= '0;
      count_q <= '0;
      fourth_count_q <= '0;
      reference_enable <= 1'b0;
      done <= 1'b0;
    end else begin
      state_q <= state_d;
      code_q <= code_d;
      bit_q <= bit_d;
      final_q <= final_d;
      lower_kept_q <= lower_kept_d;
      timer_q <= timer_d;
      count_q <= count_d;
      fourth_count_q <= fourth_count_d;
      reference_enable <= state_d != IDLE && state_d != DONE;
      done <= state_d == DONE;
    end
  end

  assign trim = code_q;

endmodule
