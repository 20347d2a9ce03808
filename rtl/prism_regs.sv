// Register block on the reference clock.
module prism_regs #(
  parameter logic [7:0] BIAS_WAIT_RESET = 8'd75
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic [2:0] state,
  input  logic [5:0] band,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_done,
  input  logic       cal_fail,
  output logic       relock,
  output logic       restart,          // one reference cycle, on the write itself
  output logic [7:0] bias_wait
);

  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] STATUS    = 4'h1;
  localparam logic [3:0] BAND      = 4'h2;
  localparam logic [3:0] BIAS_WAIT = 4'h3;

  assign restart = reg_we & (reg_addr == CONTROL) & reg_wdata[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      relock    <= 1'b1;
      bias_wait <= BIAS_WAIT_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        CONTROL:   relock    <= reg_wdata[0];
        BIAS_WAIT: bias_wait <= reg_wdata;
        default: ;
      endcase
    end

  // READ
  always_comb
    case (reg_addr)
      CONTROL:   reg_rdata = {7'd0, relock};
      STATUS:    reg_rdata = {1'b0, state, cal_fail, cal_done, lol, lock};
      BAND:      reg_rdata = {2'd0, band};
      BIAS_WAIT: reg_rdata = bias_wait;
      default:   reg_rdata = 8'd0;
    endcase

endmodule
