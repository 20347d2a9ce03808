// Start-up sequencer: bias wait, band search, loop release, relock and calibration failure.
module prism_sequencer #(
  parameter int EDGE_WIDTH = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [EDGE_WIDTH-1:0] edges,
  input  logic [7:0]            bias_wait,
  input  logic                  relock,
  input  logic                  restart,
  input  logic                  rail_event,
  input  logic                  stup,
  input  logic                  stdn,
  input  logic                  top,
  input  logic                  bottom,
  output logic [2:0]            state,
  output logic                  bias_en,
  output logic                  bias_fast,
  output logic                  div_rst,          // divider reset: high from reset until the first search starts
  output logic [5:0]            band,
  output logic                  preset,
  output logic                  loop_en,
  output logic                  lol,
  output logic                  cal_done,
  output logic                  cal_fail,
  output logic                  lock_run
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] BRACKET = 3'd3;
  localparam logic [2:0] LOOP    = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  localparam int SETTLE_CYCLES = 4;
  localparam int TRIAL_CYCLES  = 36;
  localparam int TARGET_COUNT  = 96;

  logic [7:0] timer;
  logic [5:0] phase;
  logic [8:0] count, total, held_count, low_count, high_count;
  logic [2:0] trial;
  logic [5:0] found, trial_bit;
  logic       kept_last, kept, trial_end;
  logic       restarting, start_search, out_of_range, nearer_high;

  function automatic logic [8:0] distance(input logic [8:0] value);
    return (value > 9'(TARGET_COUNT)) ? value - 9'(TARGET_COUNT) : 9'(TARGET_COUNT) - value;
  endfunction

  // TRIAL COUNT
  assign total     = count + ((phase >= 6'(SETTLE_CYCLES)) ? 9'(edges) : 9'd0);
  assign trial_end = (phase == 6'(TRIAL_CYCLES - 1));
  assign kept      = (total <= 9'(TARGET_COUNT));
  assign trial_bit = 6'b100000 >> trial;

  // BRACKET CHOICE
  assign low_count   = kept_last ? held_count : total;
  assign high_count  = kept_last ? total : held_count;
  assign nearer_high = (found != 6'd63) && (distance(high_count) < distance(low_count));

  // LOOP EXITS
  assign restarting   = restart & ((state == LOOP) | (state == FAIL));
  assign out_of_range = ((band == 6'd0) & bottom & stdn) | ((band == 6'd63) & top & stup);
  assign start_search = restarting
                      | ((state == BIAS) & (timer >= bias_wait))
                      | ((state == LOOP) & rail_event & ~out_of_range & relock);
  assign lock_run     = (state == LOOP) & ~restarting;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      bias_en    <= 1'b0;
      bias_fast  <= 1'b0;
      div_rst    <= 1'b1;
      band       <= 6'd0;
      preset     <= 1'b1;
      loop_en    <= 1'b0;
      lol        <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      timer      <= 8'd0;
      phase      <= 6'd0;
      count      <= 9'd0;
      trial      <= 3'd0;
      found      <= 6'd0;
      held_count <= 9'd0;
      kept_last  <= 1'b0;
    end else if (start_search) begin
      state     <= SEARCH;
      bias_fast <= 1'b0;
      div_rst   <= 1'b0;
      band      <= 6'd32;
      preset    <= 1'b1;
      loop_en   <= 1'b0;
      cal_done  <= 1'b0;
      phase     <= 6'd0;
      count     <= 9'd0;
      trial     <= 3'd0;
      found     <= 6'd0;
      if (restarting) begin
        lol      <= 1'b0;
        cal_fail <= 1'b0;
      end else if (state == LOOP) begin
        lol <= 1'b1;
      end
    end else begin
      case (state)
        IDLE: begin
          state     <= BIAS;
          bias_en   <= 1'b1;
          bias_fast <= 1'b1;
          timer     <= 8'd1;
        end

        BIAS:
          timer <= timer + 1'b1;

        SEARCH, BRACKET:
          if (!trial_end) begin
            phase <= phase + 1'b1;
            count <= total;
          end else begin
            phase <= 6'd0;
            count <= 9'd0;
            if (state == SEARCH) begin
              trial <= trial + 1'b1;
              if (trial != 3'd5) begin
                found <= kept ? (found | trial_bit) : found;
                band  <= (kept ? (found | trial_bit) : found) | (trial_bit >> 1);
              end else begin
                // the other bracketing band, or band 63 once more
                found      <= kept ? (found | 6'd1) : found;
                held_count <= total;
                kept_last  <= kept;
                state      <= BRACKET;
                band       <= kept ? ((found == 6'd62) ? 6'd63 : found + 6'd2) : found;
              end
            end else begin
              state    <= LOOP;
              band     <= nearer_high ? found + 6'd1 : found;
              preset   <= 1'b0;
              loop_en  <= 1'b1;
              cal_done <= 1'b1;
            end
          end

        LOOP:
          if (rail_event) begin
            lol <= 1'b1;
            if (out_of_range) begin
              cal_fail <= 1'b1;
              state    <= FAIL;
            end
          end

        default: ;
      endcase
    end

endmodule
